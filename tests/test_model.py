"""Loop model tests"""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy import signal
from scipy.linalg import expm

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import loop  # noqa: E402

# The planned filter and loops, given in full so no test leans on a default.
FILTER = loop.Filter(r1=4.4e3, c1=87e-12, c2=1.74e-12, r3=6.6e3, c3=0.4e-12)


def odd_mode(**changes):
    pll = loop.Loop(n=24, icp_up=200e-6, icp_down=200e-6, reset=0.0, leak=0.0, filter=FILTER,
                    tuning=loop.Tuning(v0=0.55, f0=5.76e9, k1=518e6, k2=0.0, k3=0.0))
    return replace(pll, **changes)


def even_mode(**changes):
    pll = loop.Loop(n=32, icp_up=112.5e-6, icp_down=112.5e-6, reset=0.0, leak=0.0, filter=FILTER,
                    tuning=loop.Tuning(v0=0.55, f0=7.68e9, k1=1.23e9, k2=0.0, k3=0.0))
    return replace(pll, **changes)


def state_space_impedance(lf, s):
    """vctrl over pump current from the filter's nodal equations, C (sI - A)^-1 B."""
    a = np.array([
        [-1 / (lf.r1 * lf.c1), 1 / (lf.r1 * lf.c1), 0.0],
        [1 / (lf.r1 * lf.c2), -(1 / lf.r1 + 1 / lf.r3) / lf.c2, 1 / (lf.r3 * lf.c2)],
        [0.0, 1 / (lf.r3 * lf.c3), -1 / (lf.r3 * lf.c3)],
    ])
    b = np.array([0.0, 1 / lf.c2, 0.0])
    return np.linalg.solve(s * np.eye(3) - a, b)[2]


# linear loop

def test_filter_impedance_matches_nodal_equations():
    lf = FILTER
    for frequency in (1e5, 3e6, 60e6):
        s = 2j * np.pi * frequency
        assert loop.filter_impedance(lf, s) == pytest.approx(state_space_impedance(lf, s), rel=1e-9)


def test_crossover_and_phase_margin_odd():
    odd = odd_mode()
    crossover = loop.crossover(odd)
    margin = loop.phase_margin(odd)
    print(f"odd crossover {crossover / 1e6:.3f} MHz, phase margin {margin:.2f} deg")

    # Icp R1 Kvco / (2 pi N f) = 1 puts crossover near 3 MHz
    assert crossover == pytest.approx(200e-6 * 4.4e3 * 518e6 / (2 * np.pi * 24), rel=0.05)

    # phase from the filter's nodal equations, the pump integrator and the half-period delay
    s = 2j * np.pi * crossover
    phase = (np.angle(state_space_impedance(odd.filter, s) / s, deg=True)
             - 360 * crossover / (2 * odd.fref))
    assert margin == pytest.approx(180 + phase, abs=0.01)
    assert 60 < margin < 72


def test_even_mode_has_the_same_loop_gain():
    odd, even = odd_mode(), even_mode()
    frequencies = np.logspace(5, 7.5, 30)
    ratio = (np.abs(loop.open_loop_gain(even, 2j * np.pi * frequencies))
             / np.abs(loop.open_loop_gain(odd, 2j * np.pi * frequencies)))
    assert ratio == pytest.approx(np.ones(30), rel=0.005)
    assert loop.crossover(even) == pytest.approx(loop.crossover(odd), rel=0.005)
    assert loop.phase_margin(even) == pytest.approx(loop.phase_margin(odd), abs=0.2)


def test_phase_margin_falls_at_high_gain():
    odd = odd_mode()
    assert loop.phase_margin(odd, kvco=1.7 * 518e6) < loop.phase_margin(odd)
    assert loop.crossover(odd, kvco=1.7 * 518e6) > 1.5 * loop.crossover(odd)


@pytest.mark.parametrize("k2", [0.6e9, -0.6e9])
def test_worst_phase_margin_picks_high_gain_end(k2):
    # Kvco rises towards one end of the window, whichever sign k2 has.
    tuning = loop.Tuning(v0=0.55, f0=5.76e9, k1=518e6, k2=k2, k3=0.0)
    odd = odd_mode(tuning=tuning)
    window = np.linspace(0.30, 0.80, 11)
    gains = tuning.gain(window)
    expected = loop.phase_margin(odd, kvco=gains.max())
    assert loop.worst_phase_margin(odd, window) == pytest.approx(expected, abs=1e-9)
    assert loop.worst_phase_margin(odd, window[::-1]) == pytest.approx(expected, abs=1e-9)
    assert expected < loop.phase_margin(odd) - 1


def test_phase_margin_needs_positive_gain():
    with pytest.raises(ValueError):
        loop.phase_margin(odd_mode(), kvco=-100e6)


# filter state equations

def test_filter_dynamics_matches_matrix_exponential():
    dynamics = loop.FilterDynamics(FILTER)
    z = np.array([0.50, 0.62, 0.57])
    current = 200e-6
    dt = 1.3e-9
    augmented = np.zeros((4, 4))
    augmented[:3, :3] = dynamics.a
    augmented[:3, 3] = dynamics.b * current
    expected = (expm(augmented * dt) @ np.append(z, 1.0))[:3]
    assert dynamics.state(z, current, dt)[0] == pytest.approx(expected, abs=1e-12)


def test_filter_holds_charge():
    lf = FILTER
    dynamics = loop.FilterDynamics(lf)
    z = dynamics.state(np.full(3, 0.55), 100e-6, 1e-9)[0]
    charge = lf.c1 * z[0] + lf.c2 * z[1] + lf.c3 * z[2]
    total = lf.c1 + lf.c2 + lf.c3
    assert charge == pytest.approx(0.55 * total + 100e-6 * 1e-9, rel=1e-9)
    settled = dynamics.state(z, 0.0, 50e-6)[0]
    assert settled == pytest.approx(np.full(3, charge / total), abs=1e-9)


# cycle model

def test_tuning_lock_voltage():
    tuning = loop.Tuning(v0=0.55, f0=5.70e9, k1=518e6, k2=-200e6, k3=-400e6)
    voltage = tuning.voltage_for(5.76e9)
    assert tuning.frequency(voltage) == pytest.approx(5.76e9, rel=1e-12)
    assert 0.55 < voltage < 0.8


def test_locked_loop_stays_locked():
    errors, vctrl = loop.phase_step_response(odd_mode(), 0.0, 30)
    assert np.max(np.abs(errors)) < 1e-16
    assert vctrl == pytest.approx(np.full(30, 0.55), abs=1e-12)


@pytest.mark.parametrize("mode", [odd_mode, even_mode])
def test_small_step_matches_sampled_linear_loop(mode):
    pll = mode()
    errors, _ = loop.phase_step_response(pll, 5e-12, 240)
    linear = loop.sampled_phase_step(pll, 5e-12, 240)
    assert 1e12 * errors[0] == pytest.approx(5.0, abs=1e-6)
    assert np.max(np.abs(errors - linear)) < 0.01 * 5e-12


def test_step_follows_continuous_loop_and_dominant_pole():
    odd = odd_mode()
    errors, _ = loop.phase_step_response(odd, 5e-12, 240)
    continuous = loop.continuous_phase_step(odd, 5e-12, 240)
    assert np.max(np.abs(errors - continuous)) < 0.1 * 5e-12

    # overshoot then a tail that decays at the slowest closed-loop pole
    assert errors.min() < -0.05 * 5e-12
    pole = loop.dominant_pole(odd)
    assert abs(pole.imag) < 1e-6 * abs(pole.real)
    rate = np.log(errors[200] / errors[120]) / (80 * odd.period)
    assert rate == pytest.approx(pole.real, rel=0.03)


def test_even_mode_step_matches_odd_mode():
    odd, _ = loop.phase_step_response(odd_mode(), 200e-12, 240)
    even, _ = loop.phase_step_response(even_mode(), 200e-12, 240)
    assert np.max(np.abs(odd - even)) < 0.01 * 200e-12


def test_large_step_settles():
    errors, vctrl = loop.phase_step_response(odd_mode(), 200e-12, 240)
    assert np.max(np.abs(errors[-20:])) < 20e-12
    assert np.max(vctrl) > 0.55


def test_pump_mismatch_sets_static_offset():
    # Up 3% strong with a 100 ps reset: dn must stay on longer by 100 ps x 6/200.
    pll = odd_mode(icp_up=206e-6, icp_down=200e-6, reset=100e-12)
    errors, _ = loop.phase_step_response(pll, 0.0, 600)
    assert 1e12 * errors[-1] == pytest.approx(-100 * 6 / 200, abs=0.15)
    swapped = odd_mode(icp_up=200e-6, icp_down=206e-6, reset=100e-12)
    errors, _ = loop.phase_step_response(swapped, 0.0, 600)
    assert 1e12 * errors[-1] == pytest.approx(100 * 6 / 206, abs=0.15)


# ten-cycle correction

@pytest.mark.parametrize("error", [20e-12, -35e-12])
def test_ten_cycle_correction_sign_and_size(error):
    odd = odd_mode()
    start = loop.Start(v_c1=0.55, v_in=0.55, v_ctrl=0.55, error=error)
    correction = loop.ten_cycle_correction(odd, start)
    assert np.sign(correction) == np.sign(error)

    # each cycle's pump charge, spread by the filter's impulse response to t = 10 T
    trajectory = loop.simulate(odd, np.full(3, 0.55), error, 10)
    lf = odd.filter
    series = [lf.r1 * lf.c1, 1.0]
    output = [lf.r3 * lf.c3, 1.0]
    admittance = np.polyadd(np.polyadd(
        np.polymul([lf.c2, 0.0], np.polymul(series, output)),
        np.polymul([lf.c1, 0.0], output)),
        np.polymul([lf.c3, 0.0], series))
    impedance = signal.lti(series, admittance)
    pulses = trajectory.errors[:10]
    lags = 10 * odd.period - trajectory.ref_edges[:10] - pulses / 2
    times = np.linspace(0.0, lags.max(), 20001)
    _, response = signal.impulse(impedance, T=times)
    expected = np.sum(odd.icp * pulses * np.interp(lags, times, response))
    print(f"correction {correction * 1e3:.4f} mV, impulse estimate {expected * 1e3:.4f} mV")
    assert correction == pytest.approx(expected, rel=0.02)


def test_ten_cycle_correction_from_filter_offset():
    # With no phase error, charge moves from C2 into C1 and vctrl follows v_in down.
    odd = odd_mode()
    start = loop.Start(v_c1=0.50, v_in=0.60, v_ctrl=0.60, error=0.0)
    assert loop.ten_cycle_correction(odd, start) < -0.03


# measured charge curve

ERRORS = np.array([-400, -200, -100, -50, -20, -10, -5, 0, 5, 10, 20, 50, 100, 200, 400]) * 1e-12


def test_ideal_charge_curve_changes_nothing():
    odd = odd_mode(reset=80e-12)
    curve = odd_mode(reset=80e-12, charge_errors=tuple(ERRORS),
                          charges=tuple(odd.icp * ERRORS))
    plain = loop.phase_step_response(odd, 150e-12, 60)[0]
    measured = loop.phase_step_response(curve, 150e-12, 60)[0]
    assert measured == pytest.approx(plain, abs=1e-15)


@pytest.mark.parametrize("extra", [2e-15, -2e-15])
def test_extra_charge_sets_offset_of_opposite_sign(extra):
    odd = odd_mode()
    curve = odd_mode(charge_errors=tuple(ERRORS), charges=tuple(odd.icp * ERRORS + extra))
    errors, _ = loop.phase_step_response(curve, 50e-12, 400)
    print(f"extra charge {extra * 1e15:+.0f} fC settles at {errors[-1] * 1e12:+.2f} ps")
    assert errors[-1] == pytest.approx(-extra / odd.icp, rel=0.05)


def test_steeper_curve_near_zero_speeds_the_small_step():
    odd = odd_mode()
    steep = np.where(np.abs(ERRORS) <= 20e-12, 2 * odd.icp * ERRORS, odd.icp * ERRORS)
    curve = odd_mode(charge_errors=tuple(ERRORS), charges=tuple(steep))
    plain = loop.phase_step_response(odd, 10e-12, 12)[0]
    faster = loop.phase_step_response(curve, 10e-12, 12)[0]
    assert faster[6] < plain[6]


def test_pulse_charge_known_answer():
    # up 210 uA and down 190 uA with an 80 ps reset, in fC
    pump = odd_mode(icp_up=210e-6, icp_down=190e-6, reset=80e-12)
    assert 1e15 * loop.pulse_charge(pump, 50e-12) == pytest.approx(210 * 0.13 - 190 * 0.08, abs=1e-9)
    assert 1e15 * loop.pulse_charge(pump, -50e-12) == pytest.approx(210 * 0.08 - 190 * 0.13, abs=1e-9)
    assert 1e15 * loop.pulse_charge(pump, 0.0) == pytest.approx((210 - 190) * 0.08, abs=1e-9)


def one_sided_curve(side):
    """Charge curve of a pump twice as strong on the given side of zero error."""
    icp = odd_mode().icp
    charges = np.where(np.sign(ERRORS) == side, 2 * icp * ERRORS, icp * ERRORS)
    return odd_mode(charge_errors=tuple(ERRORS), charges=tuple(charges))


def test_charge_correction_known_answer_on_both_sides():
    # twice the down charge when feedback leads, in fC
    leading = one_sided_curve(-1)
    assert 1e15 * loop.charge_correction(leading, -50e-12) == pytest.approx(-10.0, abs=1e-9)
    assert 1e15 * loop.charge_correction(leading, 50e-12) == pytest.approx(0.0, abs=1e-9)
    assert 1e15 * loop.charge_correction(leading, -30e-12) == pytest.approx(-6.0, abs=1e-9)

    # the end of the curve holds beyond it
    assert 1e15 * loop.charge_correction(leading, -500e-12) == pytest.approx(-80.0, abs=1e-9)

    # twice the up charge when feedback lags
    lagging = one_sided_curve(1)
    assert 1e15 * loop.charge_correction(lagging, 50e-12) == pytest.approx(10.0, abs=1e-9)
    assert 1e15 * loop.charge_correction(lagging, -50e-12) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("step", [-60e-12, 60e-12])
def test_one_sided_charge_curve_acts_as_that_side_of_the_pump(step):
    # A curve twice as steep on the step's side is a pump with that current doubled. The plain pump
    # stays 21 ps away, so the correction taken from the wrong side of the curve cannot pass.
    side = np.sign(step)
    icp = odd_mode().icp
    curve = one_sided_curve(side)
    pump = odd_mode(icp_up=2 * icp if side > 0 else icp, icp_down=2 * icp if side < 0 else icp)
    measured = loop.phase_step_response(curve, step, 30)[0]
    expected = loop.phase_step_response(pump, step, 30)[0]
    plain = loop.phase_step_response(odd_mode(), step, 30)[0]
    print(f"step {1e12 * step:+.0f} ps: largest difference {1e12 * np.max(np.abs(measured - expected)):.3f} ps, "
          f"from the plain pump {1e12 * np.max(np.abs(measured - plain)):.1f} ps")
    assert np.allclose(1e12 * measured, 1e12 * expected, rtol=0, atol=0.2)
    assert np.max(np.abs(1e12 * (measured - plain))) > 10


@pytest.mark.parametrize("leak", [1e-6, -1e-6])
def test_leak_into_vctrl_sets_offset_of_same_sign(leak):
    # The pump must take back the leak's charge every cycle, Icp e = -leak T, so a leak that adds charge makes fb lead.
    odd = odd_mode(leak=leak)
    errors, _ = loop.phase_step_response(odd, 0.0, 600)
    print(f"leak {leak * 1e6:+.1f} uA settles at {errors[-1] * 1e12:+.2f} ps")
    assert errors[-1] == pytest.approx(-leak * odd.period / odd.icp, rel=0.05)


def test_leak_charges_the_filter():
    lf = FILTER
    dynamics = loop.FilterDynamics(lf, leak=2e-6)
    z = dynamics.state(np.full(3, 0.5), 0.0, 1e-6)[0] - 0.5
    assert 1e15 * (lf.c1 * z[0] + lf.c2 * z[1] + lf.c3 * z[2]) == pytest.approx(2000.0, abs=2e-3)
    assert z[2] > z[1] > z[0] > 0


# tuning fit

def test_tuning_fit_recovers_cubic():
    vctrl = np.linspace(0.3, 0.8, 11)
    d = vctrl - 0.55
    frequency = 5.76e9 + 518e6 * d - 300e6 * d**2 - 900e6 * d**3
    fit = loop.Tuning.fit(vctrl, frequency)
    assert fit.v0 == pytest.approx(0.55, abs=1e-12)
    assert fit.f0 == pytest.approx(5.76e9, abs=1e3)
    assert fit.k1 == pytest.approx(518e6, abs=1e3)
    assert fit.k2 == pytest.approx(-300e6, abs=1e3)
    assert fit.k3 == pytest.approx(-900e6, abs=1e3)
    assert fit.gain(0.75) == pytest.approx(518e6 - 600e6 * 0.2 - 2700e6 * 0.04, abs=1e3)
    assert fit.frequency(0.3) == pytest.approx(frequency[0], abs=1e3)


def test_tuning_fit_needs_four_finite_points():
    with pytest.raises(ValueError):
        loop.Tuning.fit([0.3, 0.5, 0.7], [5.6e9, 5.7e9, 5.8e9])
    with pytest.raises(ValueError):
        loop.Tuning.fit([0.3, 0.4, 0.5, 0.6], [5.6e9, 5.7e9, np.nan, 5.8e9])
    with pytest.raises(ValueError):
        loop.Tuning.fit([0.3, 0.4, 0.5, 0.6], [5.6e9, 5.7e9, 5.8e9])


def test_tuning_scaled_and_shifted():
    tuning = loop.Tuning(v0=0.55, f0=5.70e9, k1=518e6, k2=-200e6, k3=-400e6)
    for vctrl in (0.3, 0.55, 0.8):
        assert tuning.scaled(1.002).frequency(vctrl) == pytest.approx(1.002 * tuning.frequency(vctrl), abs=1.0)
        assert tuning.shifted(-40e6).frequency(vctrl) == pytest.approx(tuning.frequency(vctrl) - 40e6, abs=1.0)
    assert tuning.shifted(-40e6).gain(0.7) == pytest.approx(tuning.gain(0.7), abs=1.0)


def test_tuning_gain_scaled_about_a_voltage():
    tuning = loop.Tuning(v0=0.55, f0=5.70e9, k1=518e6, k2=-200e6, k3=-400e6)
    slow = tuning.gain_scaled(0.9, 0.62)
    print(f"gain at 0.62 V {tuning.gain(0.62) / 1e6:.1f} MHz/V scaled to {slow.gain(0.62) / 1e6:.1f} MHz/V")

    # frequency held at the voltage, gain scaled everywhere
    assert slow.frequency(0.62) == pytest.approx(tuning.frequency(0.62), abs=1.0)
    for vctrl in (0.3, 0.55, 0.8):
        assert slow.gain(vctrl) == pytest.approx(0.9 * tuning.gain(vctrl), abs=1e3)
        deviation = tuning.frequency(vctrl) - tuning.frequency(0.62)
        assert slow.frequency(vctrl) - slow.frequency(0.62) == pytest.approx(0.9 * deviation, abs=1.0)


def test_pump_scaled_scales_currents_and_charges():
    pll = odd_mode(icp_up=210e-6, icp_down=190e-6, charge_errors=(-10e-12, 0.0, 10e-12),
                   charges=(-2.2e-15, 0.1e-15, 2.0e-15))
    larger = pll.pump_scaled(1.22)
    assert 1e6 * larger.icp_up == pytest.approx(1.22 * 210, abs=1e-6)
    assert 1e6 * larger.icp_down == pytest.approx(1.22 * 190, abs=1e-6)
    assert np.array(larger.charges) * 1e15 == pytest.approx([-2.684, 0.122, 2.44], abs=1e-9)
    assert larger.charge_errors == pll.charge_errors

    # the correction to the ideal pulses scales with the pump
    correction = loop.charge_correction(pll, 4e-12)
    assert 1e15 * loop.charge_correction(larger, 4e-12) == pytest.approx(1.22e15 * correction, abs=1e-6)


def test_model_has_no_default_values():
    with pytest.raises(TypeError):
        loop.Filter()
    with pytest.raises(TypeError):
        loop.Tuning()
    with pytest.raises(TypeError):
        loop.Loop(n=24, icp_up=1e-4, icp_down=1e-4, reset=0.0, filter=FILTER,
                  tuning=loop.Tuning(v0=0.55, f0=5.76e9, k1=518e6, k2=0.0, k3=0.0))
