"""Behavioural oscillator and divider tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scripts import measure, spice  # noqa: E402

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


# Divided-phase divider

DIVIDED_DECK = """Spremo divided-phase divider check
.include behavioural/dividers.sp
.param ratio={ratio} count0={count0} delay=400p
vtune vctrl 0 {vctrl}
nosc vctrl tp tn div vco
.model vco spremo_vco_va v0=0.55 f0=5.76e9 k1=518e6 amp=0.8 ratio={ratio} count0={count0}
+ resolution=0.1p fine_from={fine_from} fine_to={fine_to} fine_step={fine_step}
xdivider div fb spremo_div_phase delay=400p vhigh=1.0 trise=40p
cw_fb fb 0 5f
.options method=trap
.tran {step} 30n
.control
set wr_singlescale
set wr_vecnames
run
wrdata divided.dat v(fb)
.endc
.end
"""


def divided_run(tmp_path, ratio, count0, steps, vctrl=0.45, fine=(0.0, 0.0, 1.0)):
    """Time points and rising feedback edges of the divided-phase divider at `steps` time steps a reference cycle."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not OSDI.exists():
        pytest.fail(f"{OSDI} is missing: run make build first")
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{OSDI}'\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    deck = DIVIDED_DECK.format(ratio=ratio, count0=count0, vctrl=vctrl, step=1 / (steps * 240e6),
                               fine_from=fine[0], fine_to=fine[1], fine_step=fine[2])
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    spice.read_log(done.stdout + done.stderr, "divided-phase divider check")
    data = measure.read_wrdata(tmp_path / "divided.dat", ["v(fb)"])
    return data["time"], measure.crossings(data["time"], data["v(fb)"], 0.5, "rise")


def divided_edges(tmp_path, ratio, count0, steps, vctrl=0.45):
    return divided_run(tmp_path, ratio, count0, steps, vctrl)[1]


@pytest.mark.parametrize("ratio, count0, first", [(24, 1, 24), (32, 1, 32), (24, 5, 20)])
@pytest.mark.parametrize("steps", [50, 100])
def test_divided_phase_edges_follow_the_counted_crossing(tmp_path, ratio, count0, first, steps):
    print(f"checking the divided-phase divider by {ratio} from count {count0} at {steps} steps a reference cycle")
    edges = divided_edges(tmp_path, ratio, count0, steps)

    # The phase starts at zero, so rising crossing k of the oscillator falls at (k - 0.25)/f.
    frequency = 5.76e9 + 518e6 * (0.45 - 0.55)
    expected = (first - 0.25 + ratio * np.arange(len(edges))) / frequency + 400e-12
    print(f"{len(edges)} edges, largest difference {1e12 * np.max(np.abs(edges - expected)):.3f} ps")
    assert len(edges) == int((30e-9 - expected[0]) * frequency / ratio) + 1
    assert 1e12 * edges == pytest.approx(1e12 * expected, abs=0.2)


def test_divided_phase_edges_move_with_the_control(tmp_path):
    print("checking that the divided-phase divider follows the oscillator's frequency")
    low = divided_edges(tmp_path / "low", 24, 1, 100, vctrl=0.45)
    high = divided_edges(tmp_path / "high", 24, 1, 100, vctrl=0.65)
    assert 1e12 * np.mean(np.diff(low)) == pytest.approx(1e12 * 24 / (5.76e9 - 51.8e6), abs=0.2)
    assert 1e12 * np.mean(np.diff(high)) == pytest.approx(1e12 * 24 / (5.76e9 + 51.8e6), abs=0.2)


def test_divided_phase_holds_a_fine_step_after_each_crossing(tmp_path):
    print("checking the fine step from 200 to 500 ps after each counted crossing")
    t, edges = divided_run(tmp_path, 24, 1, 50, fine=(200e-12, 500e-12, 2e-12))
    crossings = edges - 400e-12
    steps = np.diff(t)
    inside = np.zeros(len(steps), dtype=bool)
    for crossing in crossings:
        inside |= (t[:-1] >= crossing + 200e-12) & (t[1:] <= crossing + 500e-12)

    # fine inside the window, coarse well outside it
    print(f"largest step {1e12 * steps[inside].max():.2f} ps inside, {1e12 * steps[~inside].max():.2f} ps outside")
    assert np.sum(inside) >= len(crossings) * 140
    assert 1e12 * steps[inside].max() <= 2.0 + 1e-3
    assert 1e12 * steps[~inside].max() > 40.0
