#!/usr/bin/env python3
"""Spremo deck wall time"""

import os
import sys
from pathlib import Path


def wall_seconds(folder):
    """Seconds from the writing of a run's deck to the last line of its log.

    ngspice's own `rusage` prints the elapsed time only with every other resource, and not at all once
    the constant plot is current, so the files' times are read instead.
    """
    deck, log = Path(folder) / "run.sp", Path(folder) / "run.log"
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    if seconds < 0:
        raise ValueError(f"{log} is older than {deck}")
    return seconds


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        seconds = wall_seconds(folder)
    except (OSError, ValueError) as failure:
        print(f"deck_time: {failure}", file=sys.stderr)
        return 1
    print(f"wall_s = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
