#!/usr/bin/env python3
"""Run the control logic bench and its reset test."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RESET_RESULT = re.compile(r"reset test: (\d+) samples, (\d+) unknown outputs")


class RunError(Exception):
    pass


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise RunError(f"no SystemVerilog sources in {ROOT / 'rtl'}")
    return files


def run_bench(build, test_filter):
    """Run the cocotb cases in Icarus and return the checks and the number of crashed cases."""
    from cocotb_tools.runner import get_results, get_runner

    results = build / "checks.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    print("building the bench in Icarus", flush=True)
    runner.build(sources=sources(), hdl_toplevel="spremo_ctrl", build_dir=build, timescale=("1ps", "1fs"),
                 always=True)
    print("running the bench cases", flush=True)
    environment = {"LOGIC_RESULTS": str(results), "PYTHONPATH": os.pathsep.join([str(HERE), os.environ.get("PYTHONPATH", "")])}
    xml = runner.test(test_module="bench", hdl_toplevel="spremo_ctrl", build_dir=build, test_dir=build,
                      extra_env=environment, test_filter=test_filter, seed=1)
    cases, crashed = get_results(xml)
    if cases == 0:
        raise RunError("the bench ran no case")
    if not results.exists():
        raise RunError(f"the bench wrote no checks to {results}")
    checks = [json.loads(line) for line in results.read_text().splitlines()]
    return checks, cases, crashed


def run_reset_test(build):
    """Compile and run the reset test, and return the number of unknown outputs."""
    build.mkdir(parents=True, exist_ok=True)
    image = build / "reset_test.vvp"
    print("building the reset test in Icarus", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(HERE / "reset_test.sv"),
                               *map(str, sources())], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RunError(f"iverilog failed on the reset test:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    print(run.stdout, end="", flush=True)
    match = RESET_RESULT.search(run.stdout)
    if run.returncode != 0 or not match:
        raise RunError(f"the reset test did not finish:\n{run.stderr}")
    if int(match.group(1)) == 0:
        raise RunError("the reset test took no sample")
    return int(match.group(2))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build" / "logic"), help="build folder")
    parser.add_argument("--case", help="run only the cases whose name matches this regular expression")
    args = parser.parse_args(argv)
    build = Path(args.build).resolve()
    started = time.time()

    try:
        unknown = run_reset_test(build / "reset")
        checks, cases, crashed = run_bench(build / "bench", args.case)
    except (RunError, OSError, subprocess.SubprocessError) as exc:
        print(f"logic bench: {exc}", file=sys.stderr)
        return 1

    # Summarise by case
    print(f"\n{'case':<28} {'checks':>6} {'failed':>6}")
    summary = {}
    for check in checks:
        entry = summary.setdefault(check["case"], [0, 0])
        entry[0] += 1
        entry[1] += 0 if check["passed"] else 1
    for case, (count, failed) in summary.items():
        print(f"{case:<28} {count:>6} {failed:>6}")
    failures = sum(1 for check in checks if not check["passed"]) + crashed
    if crashed:
        print(f"{crashed} of {cases} cases stopped on an error, each counted as a failure")
    print(f"failures = {failures}")
    print(f"checks = {len(checks)}")
    print(f"unknown_outputs = {unknown}")
    print(f"wall_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
