"""Spremo deck wall time tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts import deck_time  # noqa: E402


def test_elapsed_time_is_the_last_printed():
    print("checking that the last elapsed time of a log is read in seconds")
    log = "Total analysis time (seconds) = 3.5\nTotal elapsed time (seconds) = 12.25 \nx = 1\n" \
          "Total elapsed time (seconds) = 40.5\n"
    assert deck_time.elapsed_seconds(log) == pytest.approx(40.5, abs=1e-9)
    assert deck_time.elapsed_seconds("Total elapsed time (seconds) = 7\n") == pytest.approx(7.0, abs=1e-9)


@pytest.mark.parametrize("log", ["", "Total analysis time (seconds) = 3.5\n", "Total elapsed time (seconds) = 1.2.3\n"])
def test_missing_or_garbled_elapsed_time_fails(log):
    print("checking that a log without a readable elapsed time fails")
    with pytest.raises(ValueError):
        deck_time.elapsed_seconds(log)


def test_script_prints_the_figure_or_fails(tmp_path):
    print("checking the script against a run folder with and without a log")
    script = ROOT / "scripts" / "deck_time.py"
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 95.6\n")
    done = subprocess.run([sys.executable, str(script)], env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.strip() == "wall_s = 96"
    (tmp_path / "run.log").unlink()
    done = subprocess.run([sys.executable, str(script)], env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode == 1
