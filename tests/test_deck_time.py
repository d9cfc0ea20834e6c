"""Spremo deck wall time tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts import deck_time  # noqa: E402


def run_folder(folder, deck_time_s, log_time_s):
    (folder / "run.sp").write_text("title\n.end\n")
    (folder / "run.log").write_text("x = 1\n")
    os.utime(folder / "run.sp", (deck_time_s, deck_time_s))
    os.utime(folder / "run.log", (log_time_s, log_time_s))


def test_wall_time_runs_from_deck_to_log(tmp_path):
    print("checking that the wall time runs from the deck's writing to the log's last line")
    run_folder(tmp_path, 1000.0, 1123.5)
    assert deck_time.wall_seconds(tmp_path) == pytest.approx(123.5, abs=1e-3)


def test_log_older_than_deck_fails(tmp_path):
    print("checking that a log older than its deck fails, as a swapped pair would")
    run_folder(tmp_path, 1123.5, 1000.0)
    with pytest.raises(ValueError):
        deck_time.wall_seconds(tmp_path)


def test_missing_log_fails(tmp_path):
    print("checking that a folder without a log fails")
    (tmp_path / "run.sp").write_text("title\n.end\n")
    with pytest.raises(OSError):
        deck_time.wall_seconds(tmp_path)


def test_script_prints_the_figure_or_fails(tmp_path):
    print("checking the script against a run folder with and without a log")
    script = ROOT / "scripts" / "deck_time.py"
    run_folder(tmp_path, 1000.0, 1095.6)
    done = subprocess.run([sys.executable, str(script)], env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.strip() == "wall_s = 96"
    (tmp_path / "run.log").unlink()
    done = subprocess.run([sys.executable, str(script)], env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode == 1
