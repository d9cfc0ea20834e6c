#!/usr/bin/env python3
"""Spremo model bench"""

import argparse
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from scripts.fits import fit_modes  # noqa: E402
from scripts.noise_runs import noise_figures  # noqa: E402
from scripts.spice import (BLOCK_BENCHES, SimulationFailed, add_corner_options, block_figures,  # noqa: E402
                           print_figures, run_block, run_parallel, setting_from)
from scripts.supply_runs import RIPPLE_PARTS, independent_jobs, independent_runs, spur_run, supply_figures  # noqa: E402

ROWS = ("odd_jitter_ps", "even_jitter_ps", "odd_spur_dbc", "even_spur_dbc", "odd_ripple_jitter_ps",
        "even_ripple_jitter_ps", "odd_pm_deg", "even_pm_deg", "odd_overlap_pct", "odd_lock_time_us",
        "even_lock_time_us", "odd_fom_db", "even_fom_db")


# Run the model bench's first pool wide and below the loop bench's priority. Under CI the loop bench's
# settling runs are the longest path, and a lone model bench, as a planted fault runs it, then fills the machine.
MODEL_WORKERS = 8
MODEL_NICENESS = 10


def say(text):
    print(f"modelbench: {text}", flush=True)


def guarded_noise(setting, blocks, fitted):
    """The noise figures, or the reason the model could not make them from its simulations."""
    try:
        return noise_figures(setting, blocks, fitted), None
    except ValueError as failure:
        return None, f"noise: {failure}"


def model_bench(setting):
    """Print every model figure at this corner, and each row's figure that the model could not make.

    A failed simulation raises. A row whose figure the model cannot make, such as a search that fails,
    is named and left unprinted, so that the row itself fails and the others are still judged.
    """
    start = time.monotonic()

    # Run the block benches and the decks that need no fit in one pool.
    say(f"block benches and supply decks started at {setting.corner}")
    jobs = [(name, run_block, (setting, name)) for name in BLOCK_BENCHES] + independent_jobs(setting)
    results = run_parallel(jobs, workers=MODEL_WORKERS)
    blocks = {name: results[name] for name in BLOCK_BENCHES}
    runs = independent_runs(results)
    fitted = fit_modes(blocks)
    print_figures(block_figures(blocks))

    # Run the spur deck and the noise decks, which need the fitted lock voltages, side by side.
    say(f"spur and noise decks started at {setting.corner}")
    late = run_parallel([("cp_spur", spur_run, (setting, fitted)),
                         ("noise", guarded_noise, (setting, blocks, fitted))])
    runs["cp_spur"] = late["cp_spur"]

    # supply, spur, margin, overlap and lock time
    figures, failures = supply_figures(setting, blocks, fitted, runs)

    # noise and figure of merit
    noise_printed, noise_failure = late["noise"]
    if noise_failure:
        failures.append(noise_failure)
    else:
        figures |= noise_printed

    print_figures(figures)
    failures += [f"no {name} was made" for name in ROWS if name not in figures]
    for failure in failures:
        say(f"unmade figure: {failure}")
    say(f"model bench finished at {setting.corner} in {time.monotonic() - start:.0f} s")
    return failures


def main():
    parser = argparse.ArgumentParser(description="Spremo model bench")
    add_corner_options(parser)
    arguments = parser.parse_args()
    setting = setting_from(parser, arguments)

    os.nice(MODEL_NICENESS)
    try:
        model_bench(setting)
    except (SimulationFailed, ValueError, KeyError, OSError) as failure:
        print(f"modelbench: simulation failed: {failure}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
