#!/usr/bin/env python3
"""Spremo band search from a cold enable"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import sequence  # noqa: E402
from scripts.fits import MODES  # noqa: E402
from scripts.spice import (SimulationFailed, add_corner_options, bench_text, figure, print_figures,  # noqa: E402
                           run_deck, run_parallel, say, setting_from)

# bias_en rises a few cycles into the start run, so that its operating point has every block off
START_CYCLES = 5
EDGE_S = 10e-9
WINDOWS = 4
LINE = re.compile(r"^(state|hint) ([0-3]) (\S+) ([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")

# The window deck drives vdd10 and the held vctrl at their start-run values, and forces every slow
# node of the oscillator but the damping ladder's tap, which the ladder sets within nanoseconds.
SUPPLY = "vdd10"
CONTROL = "vctrl"
OSCILLATOR = "xvco."
UNFORCED = ("xvco.xswitch.damptap",)

# Slow nodes reported for each window
REPORTED = {"main_channel": "xvco.xcore_a.varp3", "low_channel": "xvco.xcore_a.varp1",
            "dampbias": "xvco.xswitch.dampbias", "vctrl": "vctrl"}

# Newton's search for the operating point can fail on the bandgap's bipolar. A window that finds no start
# is run again, each time with a different start taken from the start run: the bias and regulator nodes as
# a guess, the bandgap's nodes held, or more gmin steps. Each attempt is (its label, guess, bandgap held,
# gmin steps).
START_FAILURE = re.compile(r"operating point could not be simulated|transient op failed|initial timepoint", re.I)
ATTEMPTS = (("no guess", False, False, 10),
            ("the bias as a guess", True, False, 10),
            ("the bandgap held", False, True, 10),
            ("the bias as a guess and 200 gmin steps", True, False, 200))
BANDGAP = "xbias."


@dataclass(frozen=True)
class Window:
    """The start run's slow-node voltages and bias node voltages in one count window."""
    state: dict
    hint: dict


# Start run

def start_times():
    """The start run's enable times and window middles, from the sequencer's cycle counts."""
    clock = sequence.CLOCK_S

    def at(cycles):
        return (START_CYCLES + cycles) * clock

    step = (sequence.WINDOW_SETTLE + sequence.WINDOW_COUNT + sequence.WINDOW_DRAIN) * clock
    first_mid = at(sequence.CP_EN + sequence.WINDOW_SETTLE + sequence.WINDOW_COUNT / 2)
    return {"bias_at": at(0), "ldo_at": at(sequence.LDO_EN), "vco_at": at(sequence.VCO_EN),
            "cp_at": at(sequence.CP_EN), "hold_at": at(sequence.HOLD_EN), "edge": EDGE_S,
            "first_mid": first_mid, "window_step": step, "tstop": first_mid + (WINDOWS - 1) * step + 100e-9}


def read_windows(log):
    """Each count window's node voltages from the start run's log, in window order."""
    values = {kind: [{} for _ in range(WINDOWS)] for kind in ("state", "hint")}
    for line in log.splitlines():
        if line.startswith(("state", "hint")):
            match = LINE.match(line.strip())
            if not match:
                raise SimulationFailed(f"garbled start line {line.strip()!r}")
            values[match[1]][int(match[2])][match[3]] = float(match[4])
    for kind, windows in values.items():
        nodes = set(windows[0])
        if not nodes or any(set(window) != nodes for window in windows):
            raise SimulationFailed(f"the start run did not print every {kind} node in every window")
    missing = [node for node in (SUPPLY, CONTROL) if node not in values["state"][0]]
    if missing:
        raise SimulationFailed(f"the start run printed no {', '.join(missing)}")
    return [Window(state, hint) for state, hint in zip(values["state"], values["hint"])]


def start_windows(setting, mode):
    """Node voltages at the middle of each count window after a cold enable."""
    _, folder = run_deck(setting, f"search_start_{mode.name}", bench_text("search_start"),
                         start_times() | {"mode": mode.even})
    return read_windows((folder / "run.log").read_text())


# Count windows

def start_lines(window, guess=False, hold_bandgap=False, settled=False):
    """The .ic line that starts the oscillator's slow nodes at a window's state, and the attempt's guesses.

    With settled=True no slow node is held, so every node but those the attempt holds starts from the
    settled bias.
    """
    forced = {} if settled else {node: value for node, value in window.state.items()
                                 if node.startswith(OSCILLATOR) and node not in UNFORCED}
    if not forced and not settled:
        raise SimulationFailed("a window state holds no oscillator node to force")
    if hold_bandgap:
        forced |= {node: value for node, value in window.hint.items() if node.startswith(BANDGAP)}
    lines = []
    if forced:
        lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(forced.items())))
    if guess:
        lines.append(".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(window.hint.items())))
    return lines


def window_frequency(setting, mode, code, window, name, settled=False):
    """Tank frequency of one count window at a bank code, from the window's state or the settled bias."""
    levels = {"mode": mode.even, "code": code, "vtune": window.state[CONTROL], "supply": window.state[SUPPLY]}
    for attempt, (_, guess, hold_bandgap, gmin_steps) in enumerate(ATTEMPTS):
        lines = "\n".join(start_lines(window, guess, hold_bandgap, settled))
        deck = bench_text("search_window").replace("\n.control", f"\n{lines}\n.control", 1)
        try:
            figures, _ = run_deck(setting, name, deck, levels | {"gmin_steps": gmin_steps})
            return 1e9 * figure(figures, "window_freq_ghz")
        except SimulationFailed:
            log = setting.folder / name / "run.log"
            if attempt == len(ATTEMPTS) - 1 or not log.exists() or not START_FAILURE.search(log.read_text()):
                raise
            say(f"{name} found no start at {setting.corner}, retried with {ATTEMPTS[attempt + 1][0]}")


def band_search(setting, mode, windows, label, settled=False):
    """The control logic's search over count windows run on transistors.

    Each window starts from its own state, or with settled=True from the settled bias, with vdd10, vctrl
    and the bias guesses of the last window.
    """
    measured = {}

    def count_of(index, code):
        key = (0 if settled else index, code)
        if key not in measured:
            window = windows[-1] if settled else windows[index]
            measured[key] = window_frequency(setting, mode, code, window, f"search_{label}_{mode.name}_w{index}", settled)
        return sequence.count(measured[key], mode.ratio)

    outcome = sequence.search_steps(count_of)
    if outcome.failed:
        raise SimulationFailed(f"{mode.name} mode: the {label} search fails calibration at code {outcome.code} "
                               f"with windows {outcome.windows}")
    return outcome


def both_starts(setting):
    """Each mode's start run, side by side."""
    return run_parallel([(mode.name, start_windows, (setting, mode)) for mode in MODES], workers=len(MODES))


# Figures

def search_figures(cold, settled=None, windows=None):
    """Printed figures of both modes' searches: codes, counts and, with the settled search, the code shift."""
    figures = {}
    for name, outcome in cold.items():
        figures[f"{name}_code"] = outcome.code
        for window, (code, count) in enumerate(outcome.windows):
            figures[f"{name}_w{window}_code"] = code
            figures[f"{name}_w{window}_count"] = count
        if settled:
            figures[f"{name}_settled_code"] = settled[name].code
            figures[f"{name}_code_shift"] = abs(outcome.code - settled[name].code)
            for window, (_, count) in enumerate(settled[name].windows):
                figures[f"{name}_settled_w{window}_count"] = count
        for index, window in enumerate((windows or {}).get(name, ())):
            for label, node in REPORTED.items():
                figures[f"{name}_w{index}_{label}_v"] = window.state[node]
    return figures


def run_searches(setting, settled=False):
    """Both modes' searches after a cold enable, and with the settled bias when asked, side by side."""
    windows = both_starts(setting)
    jobs = [(("cold", mode.name), band_search, (setting, mode, windows[mode.name], "cold")) for mode in MODES]
    if settled:
        jobs += [(("settled", mode.name), band_search, (setting, mode, windows[mode.name], "settled", True))
                 for mode in MODES]
    results = run_parallel(jobs, workers=len(jobs))
    cold = {mode.name: results[("cold", mode.name)] for mode in MODES}
    chosen = {mode.name: results[("settled", mode.name)] for mode in MODES} if settled else None
    return search_figures(cold, chosen, windows)


def searched_codes(setting):
    """Each mode's code from the search after a cold enable, as parameters of the tuning and pushing
    benches, and the search's figures under search_*."""
    searched = run_searches(setting)
    codes = {f"{mode.name}_code": int(searched[f"{mode.name}_code"]) for mode in MODES}
    say(f"the cold search picks code {codes['odd_code']} in odd mode and {codes['even_code']} in even mode")
    return codes, {f"search_{key}": value for key, value in searched.items()}


def main():
    parser = argparse.ArgumentParser(description="Spremo band search after a cold enable and with the settled bias")
    add_corner_options(parser)
    setting = setting_from(parser, parser.parse_args())
    try:
        print_figures(run_searches(setting, settled=True))
    except (SimulationFailed, ValueError, OSError) as failure:
        print(f"search: simulation failed: {failure}", file=sys.stderr, flush=True)
        return 1
    say(f"band search finished at {setting.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
