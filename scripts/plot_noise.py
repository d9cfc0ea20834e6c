#!/usr/bin/env python3
"""Spremo phase-noise plot"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SOURCES = ("oscillator", "bias_resistors", "tail", "ldo", "pump", "filter", "reference", "divider", "total")
LABELS = {"oscillator": "oscillator core and tank", "bias_resistors": "varactor bias resistors",
          "tail": "tail current", "ldo": "regulator", "pump": "pump and PFD", "filter": "filter resistors",
          "reference": "reference (assumed)", "divider": "dividers", "total": "total"}


def read_spectra(path):
    """Columns of one mode's CSV by name, each checked to be numeric and finite."""
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3:
        raise ValueError(f"{path}: fewer than two rows of data")
    header, body = rows[0], rows[1:]
    needed = ["offset_hz"] + [f"{name}_dbc" for name in SOURCES]
    missing = [name for name in needed if name not in header]
    if missing:
        raise ValueError(f"{path}: missing columns {', '.join(missing)}")
    try:
        values = np.array([[float(field) for field in row] for row in body])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if values.shape[1] != len(header) or not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: ragged or non-finite data")
    return {name: values[:, index] for index, name in enumerate(header)}


def main():
    parser = argparse.ArgumentParser(description="Phase noise by source for each mode")
    parser.add_argument("folder", help="folder holding noise_odd.csv and noise_even.csv")
    parser.add_argument("--out", default="doc/plots/phase_noise.png")
    arguments = parser.parse_args()

    folder = Path(arguments.folder)
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for axis, mode in zip(axes, ("odd", "even")):
        print(f"plot_noise: reading {mode} mode", flush=True)
        spectra = read_spectra(folder / f"noise_{mode}.csv")
        for name in SOURCES:
            style = {"color": "black", "linewidth": 2} if name == "total" else {"linewidth": 1}
            axis.semilogx(spectra["offset_hz"], spectra[f"{name}_dbc"], label=LABELS[name], **style)
        axis.set_title(f"{mode} mode, estimate")
        axis.set_xlabel("offset (Hz)")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("L at the output (dBc/Hz)")
    axes[0].set_ylim(-180, -60)
    axes[1].legend(fontsize=6, loc="upper right")
    figure.tight_layout()

    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=110)
    print(f"plot_noise: wrote {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
