"""Behavioural oscillator and divider tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scripts import spice  # noqa: E402

OSDI = ROOT / "build" / "osdi" / "spremo_vco_va.osdi"


def check_run(tmp_path, steps):
    """Figures of the behavioural check deck at `steps` time steps a cycle."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not OSDI.exists():
        pytest.fail(f"{OSDI} is missing: run make build first")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{OSDI}'\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    deck = (ROOT / "benches" / "behavioural_check.sp").read_text().replace(".param steps=20", f".param steps={steps}")
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return spice.read_log(done.stdout + done.stderr, "behavioural check")


@pytest.mark.parametrize("steps", [20, 40])
def test_oscillator_follows_its_fit(tmp_path, steps):
    print(f"checking the behavioural oscillator against its fit at {steps} steps a cycle")
    figures = check_run(tmp_path, steps)

    # frequency before and after the control step, within 0.5 MHz
    assert abs(figures["behav_freq_a_ghz"] - figures["behav_fit_a_ghz"]) < 0.5e-3
    assert abs(figures["behav_freq_b_ghz"] - figures["behav_fit_b_ghz"]) < 0.5e-3
    assert figures["behav_freq_b_ghz"] - figures["behav_freq_a_ghz"] > 0.1

    # amplitude held from the first cycle
    assert abs(figures["behav_start_amp_v"] - 0.8) < 4e-3
    assert abs(figures["behav_end_amp_v"] - 0.8) < 4e-3


@pytest.mark.parametrize("steps", [20, 40])
def test_divider_counts_and_delays(tmp_path, steps):
    print(f"checking the behavioural divider's ratio and delay at {steps} steps a cycle")
    figures = check_run(tmp_path, steps)
    assert abs(figures["behav_div_ratio"] - 24) < 0.01

    # The slicer fires at the first time point after the crossing, so the delay reads up to 2.5 ps long.
    assert -0.5 < figures["behav_div_delay_ps"] - 150 < 2.5


def test_missing_model_fails(tmp_path):
    print("checking that a run without the oscillator model fails")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    (tmp_path / "run.sp").write_text((ROOT / "benches" / "behavioural_check.sp").read_text())
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    with pytest.raises(spice.SimulationFailed):
        spice.read_log(done.stdout + done.stderr, "behavioural check without its model")
