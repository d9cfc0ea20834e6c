#!/usr/bin/env python3
"""Spremo tuning and lock plots"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts import measure  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
LABELS = ("030", "035", "040", "045", "050", "055", "060", "065", "070", "075", "080")


def figures_of(log):
    values = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def tuning_plot(run, out):
    """Frequency against vctrl at codes 0, 3 and 7 and over the window at the chosen code, from the model bench."""
    values = figures_of(run / "vco_tune" / "run.log")
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for axis, mode, target in zip(axes, ("odd", "even"), (5.76, 7.68)):
        for code in (0, 3, 7):
            volts = [0.30, 0.55, 0.80]
            hertz = [values[f"{mode}_c{code}_v{label}_freq_ghz"] for label in ("030", "055", "080")]
            axis.plot(volts, hertz, "o--", label=f"code {code}")
        code = int(values[f"{mode}_target_code"])
        window = [values[f"{mode}_window_v{label}_freq_ghz"] for label in LABELS]
        axis.plot([int(label) / 100 for label in LABELS], window, "k-", label=f"code {code}, window")
        axis.axhline(target, color="grey", linewidth=0.8)
        axis.set_title(f"{mode} mode")
        axis.set_xlabel("vctrl (V)")
        axis.set_ylabel("frequency (GHz)")
        axis.legend(fontsize=7)
    figure.suptitle("Oscillator tuning, transistors with the extracted tank switch, typical corner\n"
                    "(scripts/plots.py from the model bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "tuning_tt.png")
    plt.close(figure)


def lock_plot(run, out):
    """Control voltage and phase error of both settling runs."""
    figure, axes = plt.subplots(2, 2, figsize=(8, 5), dpi=100)
    for column, mode in enumerate(("odd", "even")):
        data = measure.read_wrdata(run / f"settle_{mode}" / "settle.dat", ["v(vctrl)"])
        comparison = np.loadtxt(run / f"settle_{mode}" / "comparison.csv", delimiter=",", skiprows=1, ndmin=2)
        t = data["time"]
        axes[0, column].plot(1e9 * t, data["v(vctrl)"], linewidth=0.6)
        axes[0, column].set_title(f"{mode} mode settling run")
        axes[0, column].set_xlabel("time (ns)")
        axes[0, column].set_ylabel("vctrl (V)")
        axes[1, column].plot(comparison[:, 0], comparison[:, 1], ".-", markersize=2, linewidth=0.6, label="settling run")
        axes[1, column].plot(comparison[:, 0], comparison[:, 2], "-", linewidth=0.8, label="model")
        axes[1, column].legend(fontsize=7)
        axes[1, column].set_xlabel("reference cycle")
        axes[1, column].set_ylabel("phase error (ps)")
    figure.suptitle("Settling run at typical: behavioural oscillator and dividers, transistor loop, and the model\n(scripts/plots.py from the loop bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "lock_tt.png")
    plt.close(figure)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plots.py LOOP_RUN_FOLDER MODEL_RUN_FOLDER OUT_FOLDER")
    loop_run, model_run, out = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])
    out.mkdir(parents=True, exist_ok=True)
    print(f"plots: tuning curves from {model_run}")
    tuning_plot(model_run, out)
    print(f"plots: lock transient from {loop_run}")
    lock_plot(loop_run, out)
    print(f"plots: written to {out}")


if __name__ == "__main__":
    main()
