"""Waveform measurement tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"


def write(path, text):
    path.write_text(text)
    return path


def generated(tmp_path, deck, output):
    """Run a generator deck of tests/cases with ngspice in tmp_path and return the file it writes."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the waveform reader cannot be tested on its own output")
    shutil.copy(CASES / deck, tmp_path / deck)
    done = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    path = tmp_path / output
    assert path.is_file(), f"{deck} wrote no {output}"
    return path


def trapezoid_clock(t, period, delay, edge, high):
    """Clock rising at delay + k period with linear edges, 50% duty."""
    phase = np.mod(t - delay + edge / 2, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return high * (rising - falling)


# wrdata files

def test_read_wrdata_from_ngspice(tmp_path):
    vectors = measure.read_wrdata(generated(tmp_path, "wrdata_rc.sp", "wrdata_rc.txt"), names=("v(in)", "v(out)"))
    assert list(vectors) == ["time", "v(in)", "v(out)"]
    rise = measure.crossings(vectors["time"], vectors["v(in)"], 0.5, "rise")
    fall = measure.crossings(vectors["time"], vectors["v(in)"], 0.5, "fall")
    assert rise == pytest.approx([0.125e-9], abs=1e-15)
    assert fall == pytest.approx([0.625e-9], abs=1e-15)


def test_read_wrdata_values(tmp_path):
    path = write(tmp_path / "a.txt", " time v(a) i(vdd) \n 0 1.5 -2e-3 \n 1e-9 2.5 -4e-3 \n")
    vectors = measure.read_wrdata(path)
    assert vectors["v(a)"] == pytest.approx([1.5, 2.5])
    assert vectors["i(vdd)"] == pytest.approx([-2e-3, -4e-3])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_read_wrdata_missing_column(tmp_path):
    path = write(tmp_path / "a.txt", "time v(a)\n0 1\n1e-9 2\n")
    with pytest.raises(KeyError):
        measure.read_wrdata(path, names=("v(a)", "v(b)"))


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n",
    "time v(a)\n0 1\n1e-9 two\n",
    "time v(a)\n0 1\n1e-9\n",
    "time v(a)\n0 1\n\n2e-9 3\n",
    "time v(a)\n0 1\n1e-9 nan\n",
    "time\n0\n1e-9\n",
])
def test_read_wrdata_garbled(tmp_path, text):
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path / "a.txt", text))


@pytest.mark.parametrize("times", [("0", "2e-9", "1e-9"), ("1e-9", "0", "2e-9")])
def test_read_wrdata_time_must_not_fall(tmp_path, times):
    text = "time v(a)\n" + "".join(f"{value} 1\n" for value in times)
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path / "a.txt", text))


def test_read_wrdata_repeated_time_keeps_later_row(tmp_path):
    text = "time v(a)\n0 1\n1e-9 2\n1e-9 3\n2e-9 4\n"
    vectors = measure.read_wrdata(write(tmp_path / "a.txt", text))
    assert list(vectors["time"]) == [0, 1e-9, 2e-9]
    assert list(vectors["v(a)"]) == [1, 3, 4]


# crossings

def test_crossings_of_sine():
    frequency = 1e9
    t = np.arange(0, 10e-9, 1 / (50 * frequency))
    v = np.sin(2 * np.pi * frequency * t - 0.3)
    rise = measure.crossings(t, v, 0.0, "rise")
    fall = measure.crossings(t, v, 0.0, "fall")
    first_rise = 0.3 / (2 * np.pi * frequency)
    assert len(rise) == 10
    assert rise == pytest.approx(first_rise + np.arange(10) / frequency, abs=0.2e-12)
    assert fall[0] == pytest.approx(first_rise + 0.5 / frequency, abs=0.2e-12)


def test_crossings_level_and_bad_edge():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75])
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.25, "up")
    with pytest.raises(ValueError):
        measure.crossings(t, v[:2], 0.25, "rise")


# phase errors

@pytest.mark.parametrize("lag", [30e-12, -45e-12])
def test_phase_errors_sign_and_size(lag):
    period = 1 / 240e6
    t = np.arange(0, 20 * period, 2e-12)
    ref = trapezoid_clock(t, period, 1e-9, 40e-12, 1.2)
    fb = trapezoid_clock(t, period, 1e-9 + lag, 80e-12, 1.0)
    errors = measure.phase_errors(t, ref, fb, 0.6, 0.5)
    assert len(errors) == 20
    assert errors == pytest.approx(np.full(20, lag), abs=0.5e-12)


def test_phase_errors_use_each_level():
    period = 1 / 240e6
    t = np.arange(0, 10 * period, 1e-12)
    ref = trapezoid_clock(t, period, 1e-9, 40e-12, 1.2)
    fb = trapezoid_clock(t, period, 1e-9, 200e-12, 1.0)
    errors = measure.phase_errors(t, ref, fb, 0.6, 0.5)
    assert errors == pytest.approx(np.zeros(len(errors)), abs=0.5e-12)
    swapped = measure.phase_errors(t, ref, fb, 0.5, 0.6)
    assert np.all(swapped > 10e-12)


def test_phase_errors_without_edges():
    t = np.linspace(0, 1e-8, 1000)
    ref = trapezoid_clock(t, 1 / 240e6, 1e-9, 40e-12, 1.2)
    with pytest.raises(ValueError):
        measure.phase_errors(t, ref, np.zeros_like(t), 0.6, 0.5)
    with pytest.raises(ValueError):
        measure.phase_errors(t, np.zeros_like(t), ref, 0.6, 0.5)


# settling

@pytest.mark.parametrize("tail", [[5e-12, -7e-12], [-7e-12, 5e-12]])
def test_settle_phase_picks_largest(tail):
    errors = np.concatenate(([200e-12, -150e-12], np.full(18, 1e-12), tail))
    assert 1e12 * measure.settle_phase(errors) == pytest.approx(7.0, abs=1e-9)


def test_settle_phase_needs_twenty_cycles():
    with pytest.raises(ValueError):
        measure.settle_phase(np.zeros(19))
    with pytest.raises(ValueError):
        measure.settle_phase(np.full(20, np.nan))


# cycle counts

def counted_oscillator(periods):
    """Sine at 5.76 GHz and fb edges after the given oscillator cycle counts."""
    frequency = 5.76e9
    t = np.arange(0, (sum(periods) + 2) / frequency, 1 / (50 * frequency))
    osc = 0.4 * np.sin(2 * np.pi * frequency * t + 1.0)
    first_rise = (2 * np.pi - 1.0) / (2 * np.pi * frequency)
    counts = np.concatenate(([0], np.cumsum(periods)))
    fb_edges = first_rise + (counts + 0.3) / frequency
    return t, osc, fb_edges


def test_count_errors_exact_division():
    t, osc, fb_edges = counted_oscillator([24, 24, 24, 24])
    assert measure.count_errors(t, osc, fb_edges, 24) == 0
    assert measure.count_errors(t, osc, fb_edges, 32) == 8


@pytest.mark.parametrize("periods", [[24, 23, 26, 24], [24, 26, 23, 24]])
def test_count_errors_picks_worst(periods):
    t, osc, fb_edges = counted_oscillator(periods)
    assert measure.count_errors(t, osc, fb_edges, 24) == 2


def test_count_errors_ignores_feedback_edge_drifting_across_a_crossing():
    # The divider delay shrinks by 0.3 of a cycle from the first edge to the second and the first edge
    # lands just past a crossing, which puts one fewer crossing between them while the divider counts 24.
    t, osc, fb_edges = counted_oscillator([24, 24, 24])
    frequency = 5.76e9
    shifted = fb_edges + np.array([0.75, 0.45, 0.45, 0.45]) / frequency
    crossings_between = np.diff(np.searchsorted(measure.crossings(t, osc, 0.0, "rise"), shifted))
    assert list(crossings_between) == [23, 24, 24]
    assert measure.count_errors(t, osc, shifted, 24) == 0


def test_count_errors_needs_edges_inside_record():
    t, osc, fb_edges = counted_oscillator([24, 24])
    with pytest.raises(ValueError):
        measure.count_errors(t, osc, fb_edges[:1], 24)
    with pytest.raises(ValueError):
        measure.count_errors(t, osc, fb_edges + 1e-9, 24)


# slips

def test_slip_count_in_lock():
    ref = 1e-9 + np.arange(10) / 240e6
    assert measure.slip_count(ref, ref + 150e-12) == 0
    assert measure.slip_count(ref, ref - 1.5e-9) == 0


@pytest.mark.parametrize("index", [0, 4, 9])
def test_slip_count_sees_a_missing_edge(index):
    ref = 1e-9 + np.arange(10) / 240e6
    assert measure.slip_count(ref, np.delete(ref + 150e-12, index)) == 1


def test_slip_count_sees_an_extra_edge_and_a_runaway():
    ref = 1e-9 + np.arange(10) / 240e6
    extra = np.sort(np.append(ref + 150e-12, ref[5] + 1e-9))
    assert measure.slip_count(ref, extra) == 1
    fast = 1e-9 + np.arange(12) / (1.2 * 240e6)
    assert measure.slip_count(ref, fast) >= 2


def test_slip_count_rejects_bad_edges():
    with pytest.raises(ValueError):
        measure.slip_count([1e-9], [1e-9])
    with pytest.raises(ValueError):
        measure.slip_count([2e-9, 1e-9, 3e-9], [1e-9])


# ASCII raw files

RAW = """Title: test
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 3
Variables:
	0	time	time
	1	v(a)	voltage
	2	i(v1)	current
Values:
 0	0.000000e+00
	1.5e-01
	-2.0e-03

 1	1.0e-09
	2.5e-01
	-4.0e-03

 2	2.0e-09
	3.5e-01
	-6.0e-03
"""


def test_read_raw_from_ngspice(tmp_path):
    vectors = measure.read_raw(generated(tmp_path, "raw_rc.sp", "raw_rc.raw"))
    assert list(vectors) == ["time", "v(in)", "v(out)", "i(vin)", "v(xrc.mid)"]
    rise = measure.crossings(vectors["time"], vectors["v(in)"], 0.5, "rise")
    assert rise == pytest.approx([0.125e-9], abs=1e-15)
    # R1 and R2 are equal, so the inner node sits halfway between input and output
    middle = 0.5 * (vectors["v(in)"] + vectors["v(out)"])
    assert vectors["v(xrc.mid)"] == pytest.approx(middle, abs=1e-6)


def test_read_raw_values(tmp_path):
    vectors = measure.read_raw(write(tmp_path / "a.raw", RAW))
    assert list(vectors) == ["time", "v(a)", "i(v1)"]
    assert vectors["time"] == pytest.approx([0.0, 1e-9, 2e-9], abs=1e-18)
    assert vectors["v(a)"] == pytest.approx([0.15, 0.25, 0.35], abs=1e-12)
    assert vectors["i(v1)"] == pytest.approx([-2e-3, -4e-3, -6e-3], abs=1e-12)


@pytest.mark.parametrize("change", [
    ("No. Points: 3", "No. Points: 4"),
    ("No. Variables: 3", "No. Variables: 2"),
    ("\t2.5e-01", "\tx"),
    ("\t-6.0e-03\n", ""),
    (" 1\t1.0e-09", " 5\t1.0e-09"),
    ("\t0\ttime\ttime", "\t0\tv(b)\tvoltage"),
    ("Values:", "Binary:"),
])
def test_read_raw_garbled(tmp_path, change):
    text = RAW.replace(change[0].encode().decode("unicode_escape"), change[1].encode().decode("unicode_escape"), 1)
    assert text != RAW
    with pytest.raises(ValueError):
        measure.read_raw(write(tmp_path / "a.raw", text))


# correction and model agreement

def test_correction_ratio():
    assert measure.correction_ratio(4e-3, 2e-3) == pytest.approx(2.0)
    assert measure.correction_ratio(1e-3, 2e-3) == pytest.approx(0.5)
    assert measure.correction_ratio(-1e-3, 2e-3) == pytest.approx(-0.5)
    for model in (0.0, np.nan, np.inf):
        with pytest.raises(ValueError):
            measure.correction_ratio(1e-3, model)
    with pytest.raises(ValueError):
        measure.correction_ratio(np.nan, 1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_model_error_pct_picks_worst(order):
    model = np.array([200e-12, 100e-12, 50e-12, 0.0])
    measured = model + np.array([10e-12, -30e-12, 5e-12, 0.0])[::order]
    assert measure.model_error_pct(measured, model, 200e-12) == pytest.approx(15.0)
    assert measure.model_error_pct(measured, model, -200e-12) == pytest.approx(15.0)


def test_model_error_pct_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.model_error_pct(np.zeros(3), np.zeros(4), 200e-12)
    with pytest.raises(ValueError):
        measure.model_error_pct([], [], 200e-12)
    with pytest.raises(ValueError):
        measure.model_error_pct(np.zeros(3), np.zeros(3), 0.0)


# supply power

def test_supply_power_constant_and_sign():
    t = np.linspace(0, 10e-9, 101)
    assert measure.supply_power(t, np.full(101, -10e-3), 1.2, 1e-9, 9e-9) == pytest.approx(12e-3)
    assert measure.supply_power(t, np.full(101, 10e-3), 1.2, 1e-9, 9e-9) == pytest.approx(-12e-3)


def test_supply_power_window_interpolated():
    t = np.array([0.0, 4e-9, 10e-9])
    current = np.array([0.0, -8e-3, -20e-3])
    # current is -2 mA/ns everywhere, so its mean over 1 to 3 ns is -4 mA
    assert measure.supply_power(t, current, 1.0, 1e-9, 3e-9) == pytest.approx(4e-3)
    with pytest.raises(ValueError):
        measure.supply_power(t, current, 1.0, 5e-9, 11e-9)
    with pytest.raises(ValueError):
        measure.supply_power(t, current, 1.0, 3e-9, 1e-9)


# delay fit

def test_fit_delay_pairs_every_ratio_edge():
    input_edges = 0.3e-9 + np.arange(200) / 5.76e9
    output_edges = input_edges[2::24] + 150e-12
    fit = measure.fit_delay(input_edges, output_edges, 24, first_input=2)
    assert fit.delay == pytest.approx(150e-12, abs=1e-16)
    assert fit.spread == pytest.approx(0.0, abs=1e-16)
    assert fit.count == len(output_edges)
    shifted = measure.fit_delay(input_edges, output_edges, 24, first_input=1)
    assert shifted.delay == pytest.approx(150e-12 + 1 / 5.76e9, abs=1e-16)


def test_fit_delay_rejects_early_output():
    input_edges = np.arange(100) * 100e-12
    with pytest.raises(ValueError):
        measure.fit_delay(input_edges, input_edges[::24] - 1e-12, 24)
    with pytest.raises(ValueError):
        measure.fit_delay(input_edges, input_edges[::24] + 50e-12, 24, first_input=200)


def test_mean_frequency():
    assert measure.mean_frequency(np.arange(25) / 5.76e9) == pytest.approx(5.76e9)
    with pytest.raises(ValueError):
        measure.mean_frequency([1e-9])


# cycle mean

def test_cycle_mean_removes_ripple_at_the_oscillator_frequency():
    frequency = 5.76e9
    t = np.linspace(0, 4e-9, 40001)
    ripple = 0.06 * np.sin(2 * np.pi * frequency * t) + 0.03 * np.sin(4 * np.pi * frequency * t + 0.4)
    v = 0.55 + 2e6 * t + ripple
    edges = measure.crossings(t, np.sin(2 * np.pi * frequency * t), 0.0, "rise")
    mean = measure.cycle_mean(t, v, edges, 3.9e-9, 5)
    window = edges[edges <= 3.9e-9][-6:]
    assert mean == pytest.approx(0.55 + 2e6 * 0.5 * (window[0] + window[-1]), abs=2e-4)


@pytest.mark.parametrize("cycles", [10, 3])
def test_cycle_mean_of_a_ramp_is_its_value_at_the_window_centre(cycles):
    # A steep ramp moves 17 mV a cycle, so a window one cycle short or late misses by 8.7 mV.
    period = 1 / 5.76e9
    slope = 1e8
    edges = np.arange(31) * period
    t = np.linspace(0, 30 * period, 30001)
    v = 0.4 + slope * t
    mean = measure.cycle_mean(t, v, edges, edges[20], cycles)
    expected = 0.4 + slope * (20 - 0.5 * cycles) * period
    print(f"{cycles} cycles: mean {1e3 * mean:.4f} mV, expected {1e3 * expected:.4f} mV")
    assert 1e3 * mean == pytest.approx(1e3 * expected, abs=1e-3)

    # an end between edges takes the last edge before it
    between = measure.cycle_mean(t, v, edges, edges[20] + 0.6 * period, cycles)
    assert 1e3 * between == pytest.approx(1e3 * expected, abs=1e-3)


def test_cycle_mean_weights_unequal_cycles_by_their_length():
    # Two cycles of 1 and 3 ns at 0 V and 1 V average to 0.75 V, not to the 0.5 V of a mean of cycle means.
    edges = np.array([0.0, 1e-9, 4e-9])
    t = np.linspace(0, 4e-9, 4001)
    v = np.where(t < 1e-9, 0.0, 1.0)
    assert measure.cycle_mean(t, v, edges, 4e-9, 2) == pytest.approx(0.75, abs=2e-3)


def test_cycle_mean_needs_enough_cycles():
    t = np.linspace(0, 1e-9, 1001)
    edges = np.array([0.2e-9, 0.4e-9])
    with pytest.raises(ValueError):
        measure.cycle_mean(t, np.ones_like(t), edges, 0.9e-9, 5)

    # exactly one edge more than the cycles is enough
    edges = np.array([0.1e-9, 0.3e-9, 0.5e-9])
    assert measure.cycle_mean(t, 1e9 * t, edges, 0.9e-9, 2) == pytest.approx(0.3, abs=1e-9)
    with pytest.raises(ValueError):
        measure.cycle_mean(t, 1e9 * t, edges, 0.9e-9, 3)

# lead cycles before a step

def test_lead_phase_known_answer():
    period = 1 / 240e6
    ref = 3e-9 + period * np.arange(3)
    fb = ref + np.array([1.5e-12, -4.0e-12, 2.5e-12])
    assert 1e12 * measure.lead_phase(ref, fb, period) == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("order", [(7.0, -2.0), (-2.0, 7.0), (-7.0, 2.0)])
def test_lead_phase_picks_worst_in_either_order(order):
    period = 1 / 240e6
    ref = 2e-9 + period * np.arange(2)
    fb = ref + 1e-12 * np.array(order)
    assert 1e12 * measure.lead_phase(ref, fb, period) == pytest.approx(7.0, abs=1e-6)


def test_lead_phase_pairs_each_edge_with_its_own():
    # Each reference edge takes the feedback edge within half a period of it, never its neighbour's.
    period = 1 / 240e6
    ref = 2e-9 + period * np.arange(3)
    fb = np.concatenate(([1.9e-9], ref[1:] + 3e-12))
    assert 1e12 * measure.lead_phase(ref, fb, period) == pytest.approx(100.0, abs=1e-6)
    with pytest.raises(ValueError, match="0 feedback edges"):
        measure.lead_phase(ref, fb[1:], period)


def test_lead_phase_rejects_extra_and_unordered_edges():
    period = 1 / 240e6
    ref = 2e-9 + period * np.arange(3)
    with pytest.raises(ValueError, match="2 feedback edges"):
        measure.lead_phase(ref, np.sort(np.concatenate((ref, [ref[1] + 1e-9]))), period)
    with pytest.raises(ValueError, match="rise"):
        measure.lead_phase(ref[::-1], ref, period)
    with pytest.raises(ValueError, match="rise"):
        measure.lead_phase(ref, ref[::-1], period)
    with pytest.raises(ValueError, match="no reference"):
        measure.lead_phase([], ref, period)
    with pytest.raises(ValueError, match="period"):
        measure.lead_phase(ref, ref, 0.0)
