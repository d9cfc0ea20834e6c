#!/usr/bin/env python3
"""Spremo model bench"""

import argparse
import os
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from scripts.fits import FIT_BENCHES, fit_modes, searched_overrides  # noqa: E402
from scripts.search_runs import searched_codes  # noqa: E402
from scripts.noise_runs import noise_figures  # noqa: E402
from scripts.spice import (SimulationFailed, add_corner_options, block_figures, print_figures,  # noqa: E402
                           run_block, run_parallel, setting_from)
from scripts.supply_runs import independent_jobs, independent_runs, spur_run, supply_figures  # noqa: E402

LIMITS = ROOT / "signoff" / "spremo.limits.toml"

# Model figures by the group of decks that makes them. The margin group holds the loop fit, which
# every corner runs.
GROUPS = {
    "margin": ("odd_pm_deg", "even_pm_deg", "odd_crossover_lock_mhz", "even_crossover_lock_mhz"),
    "overlap": ("odd_overlap_pct",),
    "noise": ("odd_jitter_ps", "even_jitter_ps", "odd_fom_db", "even_fom_db"),
    "spur": ("odd_spur_dbc", "even_spur_dbc"),
    "ripple": ("odd_ripple_jitter_ps", "even_ripple_jitter_ps"),
    "lock_time": ("odd_lock_time_us", "even_lock_time_us"),
}

# Run the model bench's first pool wide and below the loop bench's priority. Under CI the loop bench's
# ten-cycle runs are the longest path, and a lone model bench, as a planted fault runs it, then fills the machine.
# On a shared machine SPREMO_WORKERS caps every pool, and the spur deck then runs ahead of the noise decks
# rather than beside them.
SHARED = "SPREMO_WORKERS" in os.environ
MODEL_WORKERS = int(os.environ["SPREMO_WORKERS"]) if SHARED else 8
MODEL_NICENESS = 10


def say(text):
    print(f"modelbench: {text}", flush=True)


# Rows and decks of a corner

def corner_rows(corner, limits=LIMITS):
    """The model figures that the locked rows judge at this corner."""
    text = tomllib.loads(Path(limits).read_text())
    corners = [entry["name"] for entry in text.get("corner", [])]
    if corner not in corners:
        raise ValueError(f"{limits} has no corner {corner}")
    rows = []
    for row in text.get("spec", []):
        bench, _, name = row["figure"].partition(".")
        if bench == "model" and corner in row.get("corners", corners) and name not in rows:
            rows.append(name)
    return tuple(rows)


def groups_of(rows):
    """The figure groups that make the given rows; a row that no group makes is an error."""
    groups = {group for group, names in GROUPS.items() if set(names) & set(rows)}
    unknown = [row for row in rows if not any(row in names for names in GROUPS.values())]
    if unknown:
        raise ValueError(f"no model figure group makes {', '.join(unknown)}")
    return groups | {"margin"}


def block_plan(groups, codes):
    """Each block bench that the groups read, with its parameter overrides.

    The tuning bench sweeps its window at the searched codes, every code as well where the groups read them.
    """
    overrides = searched_overrides(codes)
    plan = {name: overrides.get(name) for name in FIT_BENCHES}
    if {"overlap", "lock_time"} & groups:
        plan["vco_tune"] = dict(codes)
    if "ripple" in groups:
        plan["div_chain"] = None
        plan["ldo"] = None
    if "lock_time" in groups:
        plan["vco_amplitude"] = None
    return plan


def guarded_noise(setting, blocks, fitted, runs):
    """The noise figures, or the reason the model could not make them from its simulations."""
    pushing, reason = runs["vco_push"]
    if reason:
        return None, reason
    try:
        return noise_figures(setting, blocks, fitted, pushing), None
    except ValueError as failure:
        return None, f"noise: {failure}"


def model_bench(setting):
    """Print the model figures that this corner's rows read, and each row's figure that it could not make.

    A failed simulation raises. A row whose figure the model cannot make, such as a search that fails,
    is named and left unprinted, so that the row itself fails and the others are still judged.
    """
    start = time.monotonic()
    rows = corner_rows(setting.corner)
    groups = groups_of(rows)
    say(f"rows at {setting.corner}: {', '.join(rows)}")
    say(f"figure groups at {setting.corner}: {', '.join(sorted(groups))}")

    # Search from a cold enable, then run the block benches and the decks that need no fit in one pool.
    codes, searched = searched_codes(setting)
    print_figures(searched)
    plan = block_plan(groups, codes)
    jobs = [(name, run_block, (setting, name, overrides)) for name, overrides in plan.items()]
    jobs += independent_jobs(setting, groups, codes)
    results = run_parallel(jobs, workers=MODEL_WORKERS)
    blocks = {name: results[name] for name in plan}
    runs = independent_runs(results)
    fitted = fit_modes(blocks)
    print_figures(block_figures(blocks))

    # Run the spur deck and the noise decks, which need the fitted lock voltages, side by side.
    late = []
    if "spur" in groups:
        late.append(("cp_spur", spur_run, (setting, fitted)))
    if "noise" in groups:
        late.append(("noise", guarded_noise, (setting, blocks, fitted, runs)))
    if late:
        runs |= run_parallel(late, workers=1 if SHARED else len(late))

    # supply, spur, margin, overlap and lock time
    figures, failures = supply_figures(blocks, fitted, runs, groups)

    # noise and figure of merit
    if "noise" in groups:
        noise_printed, noise_failure = runs["noise"]
        if noise_failure:
            failures.append(noise_failure)
        else:
            figures |= noise_printed

    print_figures(figures)
    failures += [f"no {name} was made" for name in rows if name not in figures]
    for failure in failures:
        say(f"unmade figure: {failure}")
    wall = time.monotonic() - start
    print_figures({"model_wall_s": round(wall)})
    say(f"model bench finished at {setting.corner} in {wall:.0f} s")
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
