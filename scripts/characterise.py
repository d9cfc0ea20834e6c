#!/usr/bin/env python3
"""Spremo characterisation entry point"""

import argparse
import importlib
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from scripts.spice import (BLOCK_BENCHES, SimulationFailed, add_corner_options, block_figures,  # noqa: E402
                           characterise_blocks, print_figures, say, setting_from)

# Bench name to the module and function that run it at one corner. A function takes a Setting and
# raises when a simulation fails; a list it returns names figures it could not make.
BENCHES = {
    "loop": ("scripts.lockruns", "loop_bench"),
    "swaps": ("scripts.lockruns", "swap_bench"),
    "blocks": ("scripts.characterise", "blocks_bench"),
    "model": ("scripts.modelbench", "model_bench"),
}

# Benches whose unmade figures fail only their own rows, so the run still ends well.
ROW_FAILURES_ONLY = ("model",)

# Set SPREMO_BLOCK to a block bench's name, or to several separated by commas, to run them alone in
# place of any other bench.
BLOCK_VARIABLE = "SPREMO_BLOCK"


def blocks_bench(setting):
    print_figures(block_figures(characterise_blocks(setting)))


def single_block(setting, names):
    """The named block benches alone, given as one name or a comma-separated list."""
    chosen = [name.strip() for name in names.split(",") if name.strip()]
    unknown = [name for name in chosen if name not in BLOCK_BENCHES]
    if unknown or not chosen:
        raise SimulationFailed(f"{BLOCK_VARIABLE}={names} names no block bench: choose from {', '.join(BLOCK_BENCHES)}")
    say(f"{BLOCK_VARIABLE} is set, so only the block benches {', '.join(chosen)} run")
    print_figures(block_figures(characterise_blocks(setting, chosen)))


def bench_function(name):
    module, function = BENCHES[name]
    return getattr(importlib.import_module(module), function)


def main():
    parser = argparse.ArgumentParser(description="Spremo block characterisation and lock runs")
    parser.add_argument("bench", choices=sorted(BENCHES))
    add_corner_options(parser)
    arguments = parser.parse_args()
    setting = setting_from(parser, arguments)

    if arguments.bench == "model":
        os.nice(importlib.import_module("scripts.modelbench").MODEL_NICENESS)
    try:
        block = os.environ.get(BLOCK_VARIABLE)
        if block:
            failures = single_block(setting, block)
        else:
            failures = bench_function(arguments.bench)(setting)
    except (SimulationFailed, ValueError, KeyError, OSError) as failure:
        print(f"characterise: simulation failed: {failure}", file=sys.stderr, flush=True)
        return 1

    # A figure that the model could not make leaves its row unmeasured, which fails that row alone.
    if failures and arguments.bench in ROW_FAILURES_ONLY and not block:
        return 0
    for failure in failures or ():
        print(f"characterise: simulation failed: {failure}", file=sys.stderr, flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
