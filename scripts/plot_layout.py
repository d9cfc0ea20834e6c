"""Layout picture"""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS cell as a PNG with the kit's layer colours")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args()
    if not arguments.gds.is_file():
        sys.exit(f"plot_layout: no layout at {arguments.gds}")

    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = round(arguments.width * box.height() / box.width())
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), arguments.width, height)
    print(f"plot_layout: wrote {arguments.png}, {box.width():.1f} by {box.height():.1f} um", flush=True)


if __name__ == "__main__":
    main()
