"""Spremo ngspice runs"""

import concurrent.futures
import os
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# CI runs three simulations a corner. Set SPREMO_WORKERS to run fewer on a smaller share of the machine.
WORKERS = int(os.environ.get("SPREMO_WORKERS", "3"))

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"unable to open|could not find|undefined parameter|no such vector|"
                     r"too (few|many) parameters|is not a valid|unknown subckt|unknown model", re.I)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed)", re.I)
FIGURE_LIKE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
OPERATING_POINT = re.compile(r"operating point could not be simulated|transient op failed", re.I)


class SimulationFailed(RuntimeError):
    pass


@dataclass(frozen=True)
class Setting:
    """Everything a run needs to know about the corner it simulates."""
    corner: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float


def say(text):
    print(f"characterise: {text}", flush=True)


# Deck composition

def compose(setting, deck, overrides=None):
    """The bench deck behind the corner's models and cells, with parameter overrides last."""
    lines = deck.splitlines()
    title, body = lines[0], lines[1:]
    text = [title, f".include {setting.header}", f".include {setting.netlist}", *body]
    if overrides:
        end = next((index for index, line in enumerate(text) if line.strip().lower() == ".end"), len(text))
        text[end:end] = [f".param {name}={value}" for name, value in overrides.items()]
    return "\n".join(text) + "\n"


def bench_text(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


# Log reading

def read_log(log, where, may_fail=()):
    """Printed figures of a finished ngspice log.

    Any error line fails the run. A failed measure fails it too unless its name is in may_fail, and
    then no figure of that name is returned, because ngspice keeps a failed measure's old value.
    """
    allowed = {name.lower() for name in may_fail}
    lines = log.splitlines()

    # name every failed measure
    failed = set()
    for line in lines:
        match = FAILED_MEASURE.match(line)
        if match:
            failed.add((match[1] or match[2]).lower())
    unexpected = sorted(failed - allowed)
    if unexpected:
        raise SimulationFailed(f"{where}: measure {', '.join(unexpected)} failed")

    # reject any other error line
    problems = [line.strip() for line in lines if FAILURE.search(line) and not FAILED_MEASURE.match(line)]
    if problems:
        raise SimulationFailed(f"{where}: {problems[0]}")

    # read figures, and refuse a figure line whose value is not a number
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            if FIGURE_LIKE.match(line):
                raise SimulationFailed(f"{where}: garbled figure line {line.strip()!r}")
            continue
        if match[1].lower() not in failed:
            figures[match[1].lower()] = float(match[2])
    return figures


def run_deck(setting, name, deck, overrides=None, nudges=(), may_fail=()):
    """Run one deck in its own folder and return its printed figures and the folder.

    Newton's search for the operating point of the whole PLL is chaotic: a start voltage 0.5 mV away
    can converge where the first did not. Each override set in nudges is tried in turn after such a
    failure, and the run says so.
    """
    folder = setting.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    say(f"{name} started at {setting.corner}")
    start = time.monotonic()
    for attempt, nudge in enumerate([{}, *nudges]):
        (folder / "run.sp").write_text(compose(setting, deck, (overrides or {}) | nudge))
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / "run.log").write_text(log)
        if not OPERATING_POINT.search(log) or attempt == len(nudges):
            break
        say(f"{name} found no operating point at {setting.corner}, retried with {nudges[attempt]}")

    where = f"{name} at {setting.corner} (log {folder / 'run.log'})"
    figures = read_log(log, where, may_fail)
    if done.returncode != 0:
        raise SimulationFailed(f"{where}: exit status {done.returncode}")
    say(f"{name} finished at {setting.corner} in {time.monotonic() - start:.0f} s")
    return figures, folder


def run_parallel(jobs, workers=WORKERS):
    """Run (key, function, arguments) jobs on a pool of workers and return their results by key."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(function, *arguments): key for key, function, arguments in jobs}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
    return results


def figure(figures, name):
    try:
        value = figures[name]
    except KeyError:
        raise SimulationFailed(f"the bench printed no {name}") from None
    if not np.isfinite(value):
        raise SimulationFailed(f"{name} is not finite")
    return value


def add_corner_options(parser):
    """Options for the corner's header, netlist, folder and supply, defaulting to signoff's variables."""
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))


def setting_from(parser, arguments):
    missing = [name for name in ("corner", "header", "netlist", "dir", "vdd") if getattr(arguments, name) is None]
    if missing:
        parser.error(f"no {', '.join(missing)}: run under signoff or give them as options")
    return Setting(arguments.corner, Path(arguments.header).resolve(), Path(arguments.netlist).resolve(),
                   Path(arguments.dir).resolve(), float(arguments.vdd))


def print_figures(figures, prefix=""):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}", flush=True)


# Block benches

# Each block bench with the measures that it may fail and still give its figures.
BLOCK_BENCHES = {
    "vco_tune": (),
    "div_chain": (),
    "cp": (),
    "lf_ac": (),
    "pfd": (),
    "bias": (),
    "ldo": (),
    "coil_ac": (),
    "tank_switch_ac": (),
    "vco_amplitude": (),
    "vco_cin": (),
    "div_sweep": (),
    "outbuf": (),
}


def run_block(setting, name, overrides=None):
    if name not in BLOCK_BENCHES:
        raise SimulationFailed(f"no block bench {name}: choose from {', '.join(BLOCK_BENCHES)}")
    figures, _ = run_deck(setting, name, bench_text(name), overrides, may_fail=BLOCK_BENCHES[name])
    return figures


def characterise_blocks(setting, names=None, overrides=None):
    """Run the block benches once at this corner and return the figures of each.

    overrides maps a bench's name to the parameters it runs with, such as a narrower sweep.
    """
    overrides = overrides or {}
    jobs = [(name, run_block, (setting, name, overrides.get(name))) for name in (names or BLOCK_BENCHES)]
    return run_parallel(jobs)


def block_figures(blocks):
    """Every block figure under its bench's name."""
    merged = {}
    for bench, printed in blocks.items():
        for name, value in printed.items():
            merged[name if name.startswith(f"{bench}_") else f"{bench}_{name}"] = value
    return merged

