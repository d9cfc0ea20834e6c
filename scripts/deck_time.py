#!/usr/bin/env python3
"""Spremo deck wall time"""

import os
import re
import sys
from pathlib import Path

ELAPSED = re.compile(r"^\s*Total elapsed time \(seconds\)\s*=\s*([0-9.eE+-]+)\s*$")


def elapsed_seconds(log):
    """The wall time that ngspice's `rusage elapsed` printed last in a run log."""
    values = []
    for line in log.splitlines():
        match = ELAPSED.match(line)
        if match:
            try:
                values.append(float(match[1]))
            except ValueError:
                raise ValueError(f"garbled elapsed-time line {line.strip()!r}") from None
    if not values:
        raise ValueError("the run log holds no elapsed time")
    return values[-1]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        seconds = elapsed_seconds((folder / "run.log").read_text())
    except (OSError, ValueError) as failure:
        print(f"deck_time: {failure}", file=sys.stderr)
        return 1
    print(f"wall_s = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
