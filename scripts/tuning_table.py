#!/usr/bin/env python3
"""Oscillator tuning table for the logic bench."""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from scripts.spice import SimulationFailed, read_log  # noqa: E402

CORNER_TEMPERATURES = {"tt": 27.0, "slow": 125.0, "fast": -40.0, "slowcold": -40.0, "fasthot": 125.0}
MODES = ("odd", "even")
CODES = range(8)
GRID_CODES = (0, 3, 7)
GRID_LABELS = ("030", "055", "080")
WINDOW_LABELS = ("030", "035", "040", "045", "050", "055", "060", "065", "070", "075", "080")
TARGET_GHZ = {"odd": 5.76, "even": 7.68}
HOLD_LABEL = "055"
HEADER = "mode,code,vctrl_v,freq_ghz,source,drift_ppm_per_k,corner,temperature_c"


class TableError(Exception):
    pass


def read_figures(path):
    """Return every `name = number` figure of a run log, which fails on any error or failed measure."""
    try:
        return read_log(Path(path).read_text(), str(path))
    except SimulationFailed as exc:
        raise TableError(str(exc)) from None


def frequency(figures, name, path):
    if name not in figures:
        raise TableError(f"{path}: figure {name} is missing")
    value = figures[name]
    # The bench prints 0 when it found no oscillation
    if not value > 0.0:
        raise TableError(f"{path}: figure {name} is {value}, no oscillation was measured")
    return value


def measured_points(figures, path):
    """Measured frequencies by (mode, code, label) and the target code of each mode."""
    points = {}
    targets = {}
    for mode in MODES:
        for code in GRID_CODES:
            for label in GRID_LABELS:
                points[mode, code, label] = frequency(figures, f"{mode}_c{code}_v{label}_freq_ghz", path)
        name = f"{mode}_target_code"
        if name not in figures:
            raise TableError(f"{path}: figure {name} is missing")
        target = figures[name]
        if target != int(target) or not 0 <= target <= 7:
            raise TableError(f"{path}: {name} is {target}, not a code from 0 to 7")
        targets[mode] = int(target)
        for label in WINDOW_LABELS:
            points[mode, int(target), label] = frequency(figures, f"{mode}_window_v{label}_freq_ghz", path)
    return points, targets


def code_column(points, mode, label):
    """Frequencies of all codes at one coarse voltage, with 1/f^2 linear in code between measured codes."""
    known = sorted(code for (m, code, lab) in points if m == mode and lab == label)
    column = {}
    for code in CODES:
        if code in known:
            column[code] = points[mode, code, label]
            continue
        below = max(c for c in known if c < code)
        above = min(c for c in known if c > code)
        weight = (code - below) / (above - below)
        inverse = (1 - weight) / points[mode, below, label] ** 2 + weight / points[mode, above, label] ** 2
        column[code] = 1.0 / math.sqrt(inverse)
    return column


def build_rows(points, targets):
    """One row for each mode, code and window voltage."""
    rows = []
    for mode in MODES:
        target = targets[mode]
        shape = {label: points[mode, target, label] for label in WINDOW_LABELS}
        if not shape["030"] < shape["055"] < shape["080"]:
            raise TableError(f"{mode} mode: the fine sweep at code {target} does not rise over the window")
        columns = {label: code_column(points, mode, label) for label in GRID_LABELS}
        for code in CODES:
            for label in WINDOW_LABELS:
                if (mode, code, label) in points:
                    rows.append((mode, code, int(label) / 100, points[mode, code, label], "measured"))
                    continue

                # Take the shape between coarse voltages from the fine sweep of the target code
                low, high = ("030", "055") if int(label) < 55 else ("055", "080")
                fraction = (shape[label] - shape[low]) / (shape[high] - shape[low])
                value = columns[low][code] + fraction * (columns[high][code] - columns[low][code])
                rows.append((mode, code, int(label) / 100, value, "interpolated"))
    return rows


def drift_by_mode(points, other_points, temperature, other_temperature):
    """Mean drift over the coarse grid in ppm/K, with its smallest and largest point."""
    drift = {}
    for mode in MODES:
        values = []
        for code in GRID_CODES:
            for label in GRID_LABELS:
                ratio = other_points[mode, code, label] / points[mode, code, label]
                values.append((ratio - 1.0) / (other_temperature - temperature) * 1e6)
        drift[mode] = (sum(values) / len(values), min(values), max(values))
    return drift


def nearest_codes(rows):
    """Code of each mode whose frequency at mid window is nearest the mode's target, as the band search picks."""
    nearest = {}
    for mode in MODES:
        held = {code: freq for m, code, vctrl, freq, _ in rows if m == mode and f"{round(100 * vctrl):03d}" == HOLD_LABEL}
        nearest[mode] = min(held, key=lambda code: abs(held[code] - TARGET_GHZ[mode]))
    return nearest


def compare_codes(rows, targets, corner):
    """Print the table's nearest code beside the bench's target code and return the modes that differ."""
    nearest = nearest_codes(rows)
    differ = []
    for mode in MODES:
        verdict = "agree" if nearest[mode] == targets[mode] else "DIFFER"
        print(f"corner {corner}, {mode} mode: tuning bench target code {targets[mode]}, "
              f"table's nearest code at 0.55 V {nearest[mode]}, {verdict}")
        if verdict != "agree":
            differ.append(mode)
    return differ


def write_table(path, rows, corner, temperature, drift, drift_corner):
    source = f"corner {corner}"
    if drift_corner:
        source += f", drift against corner {drift_corner}"
    lines = [f"# generated by scripts/tuning_table.py from the oscillator tuning bench log of {source}; do not edit", HEADER]
    for mode, code, vctrl, freq, origin in rows:
        drift_text = f"{drift[mode][0]:.2f}" if drift else ""
        lines.append(f"{mode},{code},{vctrl:.2f},{freq:.6f},{origin},{drift_text},{corner},{temperature:g}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the logic bench's tuning table from a tuning bench log.")
    parser.add_argument("log", help="run log of benches/vco_tune.sp")
    parser.add_argument("corner", choices=sorted(CORNER_TEMPERATURES))
    parser.add_argument("--drift-log", help="run log of the same process at the other temperature")
    parser.add_argument("--drift-corner", choices=sorted(CORNER_TEMPERATURES))
    parser.add_argument("--output", help="table path (default tests/cases/tuning_CORNER.csv)")
    args = parser.parse_args(argv)
    if bool(args.drift_log) != bool(args.drift_corner):
        parser.error("--drift-log and --drift-corner go together")

    output = Path(args.output or Path(__file__).resolve().parent.parent / "tests" / "cases" / f"tuning_{args.corner}.csv")
    temperature = CORNER_TEMPERATURES[args.corner]
    try:
        # Read the corner's own log
        print(f"reading {args.log} for corner {args.corner}")
        points, targets = measured_points(read_figures(args.log), args.log)
        print(f"target codes: odd {targets['odd']}, even {targets['even']}")
        rows = build_rows(points, targets)

        # Read the partner log for the drift
        drift = None
        if args.drift_log:
            other_temperature = CORNER_TEMPERATURES[args.drift_corner]
            if other_temperature == temperature:
                raise TableError(f"corners {args.corner} and {args.drift_corner} run at the same temperature")
            print(f"reading {args.drift_log} for corner {args.drift_corner}")
            other_points, _ = measured_points(read_figures(args.drift_log), args.drift_log)
            drift = drift_by_mode(points, other_points, temperature, other_temperature)
            for mode in MODES:
                mean, low, high = drift[mode]
                print(f"{mode} mode drift: mean {mean:.1f} ppm/K, points from {low:.1f} to {high:.1f} ppm/K")
        else:
            print("no drift log given, the table carries no drift")
    except (OSError, TableError) as exc:
        print(f"tuning_table: {exc}", file=sys.stderr)
        return 1

    write_table(output, rows, args.corner, temperature, drift, args.drift_corner)
    print(f"wrote {len(rows)} rows to {output}")

    # Compare the written table's band codes with the bench's
    differ = compare_codes(rows, targets, args.corner)
    if differ:
        print(f"tuning_table: the table's nearest code differs from the bench's in {' and '.join(differ)} mode",
              file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
