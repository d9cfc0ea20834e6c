"""Tests of the runs from the pump's top"""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import loop, sequence  # noqa: E402
from scripts import rail  # noqa: E402
from scripts.spice import SimulationFailed  # noqa: E402

REF_PERIOD = 1 / 240e6


def clock_edges(period, count, start=0.0):
    return start + period * np.arange(count)


def slow_even_loop(**changes):
    lf = loop.Filter(r1=2.1e3, c1=220e-12, c2=2.76e-12, r3=110.0, c3=5.6e-12)
    tuning = loop.Tuning(v0=0.577, f0=7.68e9, k1=1.3e9, k2=0.0, k3=0.0)
    base = dict(n=32, icp_up=195e-6, icp_down=195e-6, reset=180e-12, leak=0.0, filter=lf, tuning=tuning)
    return loop.Loop(**(base | changes))


# Divider chain and detector

def test_chain_ratio_counts_oscillator_cycles_per_feedback_period():
    print("checking the chain ratio on edges of a divide-by-32 and a divide-by-31 chain")
    osc = clock_edges(1 / 8.97e9, 600)
    assert rail.chain_ratio(osc, osc[::32]) == pytest.approx(32.0, abs=1e-9)
    assert rail.chain_ratio(osc, osc[::31]) == pytest.approx(31.0, abs=1e-9)


def test_chain_ratio_needs_two_feedback_edges():
    with pytest.raises(ValueError):
        rail.chain_ratio(clock_edges(1e-10, 100), [1e-9])


def test_feedback_ratio_says_which_side_is_fast():
    ref = clock_edges(REF_PERIOD, 10)
    fast = clock_edges(32 / 8.97e9, 12)
    assert rail.feedback_ratio(ref, fast) == pytest.approx(8.97e9 / 32 / 240e6, rel=1e-9)
    assert rail.feedback_ratio(fast, ref) == pytest.approx(240e6 * 32 / 8.97e9, rel=1e-9)


def test_slips_and_whole_beats():
    print("checking the slips of a feedback 1/6 faster than the reference")
    ref = clock_edges(REF_PERIOD, 16, start=50e-12)
    fb = clock_edges(REF_PERIOD * 6 / 7, 19)
    slips = rail.slip_cycles(ref, fb)
    assert list(slips) == [5, 11]
    assert rail.beat_window(ref, fb) == (0, 12)


def test_beat_window_needs_a_slip():
    ref = clock_edges(REF_PERIOD, 8)
    with pytest.raises(ValueError):
        rail.beat_window(ref, ref + 10e-12)


# Rates and charges

def test_on_time_of_a_pulse_train():
    print("checking the on time of a pulse train with 50 ps edges, high for a quarter of each 4 ns")
    times = np.concatenate([4e-9 * k + np.array([0.0, 50e-12, 1.05e-9, 1.1e-9]) for k in range(11)])
    levels = np.tile([0.0, 1.0, 1.0, 0.0], 11)
    t = np.linspace(0, 40e-9, 16001)
    high = np.interp(t, times, levels)
    assert rail.on_time(t, high, 0.5, 2e-9, 38e-9) == pytest.approx(9 * 1.05e-9, abs=1e-15)
    assert rail.on_time(t, 1 - high, 0.5, 2e-9, 38e-9) == pytest.approx(36e-9 - 9 * 1.05e-9, abs=1e-15)
    ramp = np.clip(t / 10e-9, 0, 1)
    assert rail.on_time(t, ramp, 0.25, 0.0, 20e-9) == pytest.approx(17.5e-9, abs=1e-15)


def test_on_time_outside_the_record_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        rail.on_time(t, t, 0.5, 0.0, 2e-9)


def test_pulse_widths():
    t = np.linspace(0, 10e-9, 10001)
    level = ((t > 1e-9) & (t < 4e-9)) | ((t > 6e-9) & (t < 6.5e-9))
    widths = rail.pulse_widths(t, level.astype(float), 0.5)
    assert 1e12 * widths == pytest.approx([3000.0, 500.0], abs=1.0)
    with pytest.raises(ValueError):
        rail.pulse_widths(t, np.zeros_like(t), 0.5)


def test_edge_bracket_of_lost_feedback_edges():
    print("checking the bracket of a detector that loses feedback edges within 0.55 ns of a reference edge")
    ref = clock_edges(REF_PERIOD, 12, start=1e-9)
    fb = 1e-9 + np.array([0.05, 3.6, 7.1, 10.6, 14.1, 17.6, 21.1, 24.6, 28.1, 31.6, 35.1, 38.6]) * 1e-9
    delays = fb - ref[np.searchsorted(ref, fb, side="right") - 1]
    lost = (delays > 0.1e-9) & (delays < 0.55e-9)
    rises = fb[~lost] + 0.3e-9
    falls = np.array([ref[ref > rise][0] + 0.4e-9 if np.any(ref > rise) else 60e-9 for rise in rises])
    lost_max, kept_min = rail.edge_bracket(ref, fb, rises, falls, 60e-9)
    assert 1e12 * lost_max == pytest.approx(1e12 * np.max(delays[lost]), abs=1e-6)
    assert 1e12 * kept_min == pytest.approx(1e12 * np.min(delays[~lost & (delays > lost_max)]), abs=1e-6)
    assert lost_max < 0.55e-9 < kept_min
    with pytest.raises(ValueError):
        rail.edge_bracket(ref, fb, fb + 0.3e-9, fb + 2e-9, 60e-9)


def test_filter_charge_by_node():
    capacitors = rail.Capacitors(c1=200e-12, c2=3e-12, c3=6e-12)
    charge = rail.filter_charge(capacitors, (1.13, 1.12, 1.11), (1.12, 1.00, 1.03))
    assert 1e15 * charge == pytest.approx(-2000 - 360 - 480, abs=1e-6)


def test_up_current_from_up_state_cycles():
    print("checking the up current from cycles whose charge rises by 9 uA times the up time")
    up_times = np.array([3.2e-9, 2.1e-9, 1.5e-9, 0.9e-9])
    charges = 9e-6 * up_times - 50e-15
    assert 1e6 * rail.up_current(charges, up_times) == pytest.approx(9.0, abs=1e-9)
    assert 1e6 * rail.up_current(-charges, up_times) == pytest.approx(-9.0, abs=1e-9)


def test_up_current_needs_varied_cycles():
    with pytest.raises(ValueError):
        rail.up_current([1e-15, 2e-15], [1e-9, 2e-9])
    with pytest.raises(ValueError):
        rail.up_current([1e-15, 2e-15, 3e-15], [1e-9, 1e-9, 1e-9])


def test_period_points_and_own_tuning():
    print("checking the oscillator points of a record whose frequency follows vctrl")
    t = np.linspace(0, 20e-9, 200001)
    vctrl = 1.13 - 5e6 * t
    frequency = 8.5e9 + 0.4e9 * (vctrl - 1.0)
    phase = np.cumsum(frequency) * (t[1] - t[0])
    osc = np.sin(2 * np.pi * phase)
    osc_edges = rail.measure.crossings(t, osc, 0.0, "rise")
    fb_edges = osc_edges[::32]
    volts, hertz = rail.period_points(t, osc_edges, vctrl, fb_edges)
    assert len(volts) == len(fb_edges) - 1
    assert np.all(np.diff(volts) < 0)
    tuning = rail.own_tuning(volts, hertz)
    assert tuning.k1 == pytest.approx(0.4e9, rel=0.02)
    assert float(tuning.frequency(1.1)) == pytest.approx(8.54e9, rel=1e-4)


def test_own_tuning_needs_a_moving_vctrl():
    with pytest.raises(ValueError):
        rail.own_tuning([1.1, 1.1], [8.9e9, 8.9e9])


def test_tuning_above_the_window_from_the_run():
    window = loop.Tuning(v0=0.55, f0=7.64e9, k1=1.2e9, k2=0.0, k3=-4e9)
    volts = np.linspace(1.12, 0.83, 20)
    hertz = 8.06e9 - 0.6e9 * (volts - 1.05) ** 2
    state = rail.RunState(edges=None, first=0, start=None, e0=0.0, window=(0, 1), window_states=(),
                          volts=volts, hertz=hertz)
    tuning = rail.tuning_above(window, state, 0.8)
    assert min(tuning.volts) == pytest.approx(0.83, abs=1e-9)
    assert float(tuning.frequency(1.05)) == pytest.approx(8.06e9, rel=2e-4)
    assert float(tuning.frequency(0.6)) == pytest.approx(float(window.frequency(0.6)), rel=1e-12)
    narrow = rail.RunState(edges=None, first=0, start=None, e0=0.0, window=(0, 1), window_states=(),
                           volts=np.linspace(0.85, 0.81, 5), hertz=np.linspace(8.0e9, 7.98e9, 5))
    with pytest.raises(SimulationFailed):
        rail.tuning_above(window, narrow, 0.8)


# Inputs

def test_compliance_from_the_pump_bench():
    cp = {f"cp_{side}_ua_even_{label}": value for side, values in (("up", (198, 197, 192)), ("dn", (197, 196, 193)))
          for label, value in zip(("030", "055", "080"), values)}
    table = rail.compliance(cp, 1.14)
    up, down = table.currents(1.13)
    assert 1e6 * up == pytest.approx(192 / 34, abs=1e-6)
    assert 1e6 * down == pytest.approx(193.0, abs=1e-9)
    assert 1e6 * table.currents(0.55)[0] == pytest.approx(197.0, abs=1e-9)
    del cp["cp_dn_ua_even_080"]
    with pytest.raises(SimulationFailed):
        rail.compliance(cp, 1.14)


def test_header_vdd(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.temp 125\n.param vdd=1.14\n")
    assert rail.header_vdd(header) == pytest.approx(1.14, abs=1e-12)
    header.write_text("* slow\n.temp 125\n")
    with pytest.raises(SimulationFailed):
        rail.header_vdd(header)


def test_missing_run_fails(tmp_path):
    setting = rail.Setting("slow", tmp_path / "h", tmp_path / "n", tmp_path, 1.14)
    with pytest.raises(SimulationFailed):
        rail.read_rail(setting, "rail_feedback")


# Model pieces

def test_pump_compliance_table():
    table = loop.PumpCompliance(volts=(0.3, 0.8, 1.2), up=(200e-6, 190e-6, 0.0), down=(200e-6, 192e-6, 192e-6))
    assert 1e6 * table.currents(1.0)[0] == pytest.approx(95.0, abs=1e-9)
    assert 1e6 * table.currents(1.5)[0] == pytest.approx(0.0, abs=1e-12)
    assert 1e6 * table.scaled(2.0).currents(0.3)[1] == pytest.approx(400.0, abs=1e-9)
    with pytest.raises(ValueError):
        loop.PumpCompliance(volts=(0.8, 0.3), up=(1e-4, 1e-4), down=(1e-4, 1e-4))
    with pytest.raises(ValueError):
        loop.PumpCompliance(volts=(0.3, 0.8), up=(1e-4, -1e-4), down=(1e-4, 1e-4))
    with pytest.raises(ValueError):
        loop.PumpCompliance(volts=(0.3, 0.8), up=(1e-4,), down=(1e-4, 1e-4))


def test_pump_current_follows_the_pump_node():
    table = loop.PumpCompliance(volts=(0.8, 1.14), up=(190e-6, 0.0), down=(192e-6, 192e-6))
    pll = slow_even_loop(compliance=table)
    state = loop.LoopState(time=0.0, z=np.array([1.0, 1.14, 1.0]), cycles=0.0, up=True)
    assert 1e6 * loop.pump_current(pll, state) == pytest.approx(0.0, abs=1e-9)
    state.z[1] = 0.8
    state.down = True
    assert 1e6 * loop.pump_current(pll, state) == pytest.approx(-2.0, abs=1e-9)
    assert 1e6 * loop.pump_current(slow_even_loop(), state) == pytest.approx(0.0, abs=1e-9)


def test_blind_detector_loses_a_late_feedback_edge():
    print("checking that a feedback edge 0.3 ns after a reset ends the down state is lost only with a blind time")
    pll = slow_even_loop(tuning=loop.Tuning(v0=0.577, f0=8.4e9, k1=0.0, k2=0.0, k3=0.0))
    e0 = 0.3e-9 - 32 / 8.4e9
    seen = loop.simulate(pll, np.full(3, 1.0), e0, 2)
    blind = loop.simulate(replace(pll, blind=0.5e-9), np.full(3, 1.0), e0, 2)
    assert 1e12 * seen.fb_edges == pytest.approx(1e12 * blind.fb_edges, abs=1e-3)

    # the lost edge's down pulse from 0.3 ns to the next reference edge
    capacitors = rail.Capacitors(c1=220e-12, c2=2.76e-12, c3=5.6e-12)
    charge = rail.filter_charge(capacitors, seen.final.z, blind.final.z)
    assert 1e15 * charge == pytest.approx(1e15 * 195e-6 * (REF_PERIOD - 0.3e-9), rel=0.05)
    assert loop.Loop.__dataclass_fields__["blind"].default == 0.0


def test_rail_tuning_never_reads_the_cubic_above_the_window():
    window = loop.Tuning(v0=0.55, f0=7.64e9, k1=1.2e9, k2=0.0, k3=-4e9)
    tuning = sequence.RailTuning(window=window, edge=0.8, volts=(0.95, 1.13), hertz=(8.10e9, 8.15e9))
    assert float(tuning.frequency(0.55)) == pytest.approx(7.64e9, rel=1e-12)
    assert float(tuning.frequency(0.95)) == pytest.approx(8.10e9, rel=1e-12)
    assert float(tuning.frequency(1.2)) == pytest.approx(8.15e9, rel=1e-12)
    edge = float(window.frequency(0.8))
    assert float(tuning.frequency(0.875)) == pytest.approx(0.5 * (edge + 8.10e9), rel=1e-12)
    assert tuning.frequency(np.array([0.5, 1.0])).shape == (2,)
    with pytest.raises(ValueError):
        sequence.RailTuning(window=window, edge=0.8, volts=(0.75, 1.13), hertz=(8.0e9, 8.15e9))
    with pytest.raises(ValueError):
        sequence.RailTuning(window=window, edge=0.8, volts=(1.13, 0.95), hertz=(8.15e9, 8.1e9))


def test_nearest_errors_across_a_slip():
    ref = clock_edges(REF_PERIOD, 4)
    fb = np.array([-0.2e-9, 3.9e-9, 7.5e-9, 8.3e-9, 12.4e-9])
    trajectory = loop.Trajectory(ref_edges=ref, fb_edges=fb, vctrl_at_ref=np.zeros(4), final=None)
    errors = sequence.nearest_errors(trajectory)
    expected = [-0.2e-9, 3.9e-9 - REF_PERIOD, 8.3e-9 - 2 * REF_PERIOD, 12.4e-9 - 3 * REF_PERIOD]
    assert 1e12 * errors == pytest.approx(1e12 * np.array(expected), abs=1e-6)


def test_pullout_from_the_top_is_about_half_the_pump_current():
    print("checking that the model pulls the C1 node down at about half of Icp over C1 from the top")
    table = loop.PumpCompliance(volts=(0.3, 0.8, 1.14), up=(195e-6, 195e-6, 0.0), down=(195e-6, 195e-6, 195e-6))
    pll = slow_even_loop(compliance=table)
    z = np.full(3, 1.13)
    before, after = sequence.filter_at_edges(pll, z, -50e-12, (0, 40))
    rate = (after[0] - before[0]) / (40 * pll.period)
    full = 195e-6 / (220e-12 + 2.76e-12 + 5.6e-12)
    assert -rate / full == pytest.approx(0.5, abs=0.1)


def test_compliance_keeps_the_up_state_at_the_top():
    print("checking that the up state at the top moves vctrl up without the compliance and not with it")
    table = loop.PumpCompliance(volts=(0.3, 0.8, 1.14), up=(195e-6, 195e-6, 0.0), down=(195e-6, 195e-6, 195e-6))
    z = np.full(3, 1.13)
    ideal = sequence.filter_at_edges(slow_even_loop(), z, 3.2e-9, (3,))[0]
    limited = sequence.filter_at_edges(slow_even_loop(compliance=table), z, 3.2e-9, (3,))[0]
    assert ideal[0] > 1.13 + 1e-3
    assert limited[0] < 1.13


def test_rail_recovery_settles_and_pulls_down():
    table = loop.PumpCompliance(volts=(0.3, 0.8, 1.14), up=(195e-6, 195e-6, 0.0), down=(195e-6, 195e-6, 195e-6))
    pll = slow_even_loop(compliance=table, tuning=loop.Tuning(v0=0.577, f0=7.68e9, k1=0.8e9, k2=0.0, k3=0.0))
    result = sequence.rail_recovery(pll, 1.13, cycles=1200)
    print(f"recovery from the top settles in {1e6 * result.settle:.2f} us, "
          f"C1 node at {1e-6 * result.mid_rate:.3f} mV/ns")
    assert 0.5e-6 < result.settle < 4e-6
    assert result.mid_rate < 0 and result.vctrl_rate < 0
    assert len(result.settles) == len(sequence.START_PHASES)
    with pytest.raises(ValueError):
        sequence.rail_recovery(pll, 1.13, cycles=60)
