"""Noise model tests"""

import numpy as np
import pytest

from model import loop as loopmodel
from model import noise


def odd_loop():
    return loopmodel.Loop(n=24, icp_up=150e-6, icp_down=150e-6, reset=80e-12, leak=0.0,
                          filter=loopmodel.Filter(r1=3.5e3, c1=87e-12, c2=2.9e-12, r3=1.26e3, c3=2.1e-12),
                          tuning=loopmodel.Tuning(v0=0.55, f0=5.76e9, k1=880e6, k2=0.0, k3=0.0))


# units

def test_dbc_and_back():
    assert noise.dbc(1e-12) == pytest.approx(-120.0, abs=1e-9)
    assert np.isclose(noise.from_dbc(-155.0), 10**-15.5, rtol=1e-12, atol=0)


def test_dbc_rejects_zero_and_nan():
    with pytest.raises(ValueError):
        noise.dbc(0.0)
    with pytest.raises(ValueError):
        noise.dbc(np.nan)


def test_figure_of_merit_known_answer():
    fom = noise.figure_of_merit(1e-12, 5.76e9, 8e-3)
    assert fom == pytest.approx(120 + 20 * np.log10(5760) - 10 * np.log10(8), abs=1e-6)
    assert fom == pytest.approx(186.178, abs=1e-3)


# integration

def test_flat_phase_noise_integrates_to_known_jitter():
    frequency = noise.offsets()
    jitter = noise.rms_jitter(frequency, np.full_like(frequency, 1e-12), 5.76e9)
    expected = np.sqrt(2e-12 * (1e8 - 1e4)) / (2 * np.pi * 5.76e9)
    assert 1e12 * jitter == pytest.approx(1e12 * expected, abs=1e-4)
    assert 1e12 * jitter == pytest.approx(0.3907, abs=1e-3)


def test_one_over_f_squared_integrates_exactly():
    frequency = np.array([1e4, 1e5, 1e6, 1e7, 1e8])
    level = 1e-12 * (1e6 / frequency) ** 2
    expected = np.sqrt(2 * 1e-12 * 1e12 * (1 / 1e4 - 1 / 1e8)) / (2 * np.pi * 7.68e9)
    assert 1e12 * noise.rms_jitter(frequency, level, 7.68e9) == pytest.approx(1e12 * expected, abs=1e-5)


def test_jitter_needs_the_whole_band():
    frequency = np.logspace(5, 8, 31)
    with pytest.raises(ValueError):
        noise.rms_jitter(frequency, np.full_like(frequency, 1e-12), 5.76e9)


def test_garbled_spectrum_fails():
    frequency = noise.offsets()
    density = np.full_like(frequency, 1e-16)
    density[3] = np.nan
    with pytest.raises(ValueError):
        noise.interpolate_spectrum(frequency, density, frequency)
    with pytest.raises(ValueError):
        noise.interpolate_spectrum(frequency[::-1], np.full_like(frequency, 1e-16), frequency)
    with pytest.raises(ValueError):
        noise.interpolate_spectrum(frequency[:10], density[:10], frequency)


# oscillator

def test_sensitivity_fit_recovers_a_known_isf():
    rng = np.random.default_rng(1)
    phases = rng.uniform(0, 1, 24)
    true = 0.7e12 * np.cos(2 * np.pi * phases) - 0.2e12 * np.sin(4 * np.pi * phases) + 0.05e12
    coefficients = noise.fit_sensitivity(phases, true, harmonics=4)
    grid = np.linspace(0, 1, 50, endpoint=False)
    expected = 0.7e12 * np.cos(2 * np.pi * grid) - 0.2e12 * np.sin(4 * np.pi * grid) + 0.05e12
    assert np.allclose(noise.evaluate_sensitivity(coefficients, grid), expected, rtol=0, atol=1e6)


def test_known_isf_gives_known_phase_noise():
    coefficients = np.array([0.0, 1e12, 0.0])
    effective = noise.effective_sensitivity(coefficients, np.arange(8) / 8, np.full(8, 1e-22))
    assert effective == pytest.approx(50.0, rel=1e-6)
    ssb = noise.white_current_phase_noise(effective, 1e6)
    assert noise.dbc(ssb) == pytest.approx(10 * np.log10(50 / (2 * (2 * np.pi * 1e6) ** 2)), abs=1e-6)
    assert noise.dbc(ssb) == pytest.approx(-121.98, abs=0.01)


def test_cyclostationary_noise_weights_the_isf():
    coefficients = np.array([0.0, 1e12, 0.0])
    points = np.arange(64) / 64
    densities = 1e-22 * (1 + np.cos(4 * np.pi * points))
    effective = noise.effective_sensitivity(coefficients, points, densities)
    assert effective == pytest.approx(0.75 * 1e24 * 1e-22, rel=0.01)

    # noise only where the ISF is small gives much less
    quiet = 1e-22 * (1 - np.cos(4 * np.pi * points))
    assert noise.effective_sensitivity(coefficients, points, quiet) == pytest.approx(0.25 * 1e2, rel=0.02)


def test_frequency_noise_known_answer():
    assert noise.dbc(noise.frequency_noise(1e8, 1e-16, 1e6)) == pytest.approx(-123.01, abs=0.01)
    assert noise.frequency_noise(-1e8, 1e-16, 1e6) == noise.frequency_noise(1e8, 1e-16, 1e6)


def edge_train(period, steps, kicks, drift=0.0):
    """Rising and falling crossings of an oscillator stepped in time by steps[k] after kicks[k]."""
    count = int(kicks[-1] / period) + 30
    index = np.arange(2 * count)
    ideal = 0.5 * period * index + drift * index**2
    shift = np.zeros_like(ideal)
    for kick, step in zip(kicks, steps):
        shift[ideal > kick] += step
    times = ideal + shift
    return times[0::2], times[1::2]


def test_phase_steps_recover_size_sign_and_phase():
    period = 173.6e-12
    kicks = 6e-9 + np.arange(20) * (10 + 7 / 20) * period + 0.1 * period
    steps = 1e-13 * np.cos(np.arange(20))
    rise, fall = edge_train(period, steps, kicks, drift=2e-19)
    results = noise.phase_steps(rise, fall, kicks, period)
    assert np.allclose(1e15 * results[:, 1], 1e15 * steps, atol=0.5)
    assert np.all(results[:, 2] < 1e-15)
    assert 0.0 <= results[0, 0] < 1.0

    # A later edge is a phase lag.
    sensitivity = noise.sensitivity_from_steps(results[:, 1], period, 10e-15)
    assert np.sign(sensitivity[0]) == -np.sign(steps[0])
    assert sensitivity[0] == pytest.approx(-2 * np.pi * steps[0] / period / 10e-15, rel=0.01)


def test_phase_steps_fail_without_crossings():
    with pytest.raises(ValueError):
        noise.phase_steps(np.array([1e-9, 2e-9]), np.array([1.5e-9]), np.array([1.2e-9]), 1e-9)


def test_fit_rejects_mismatched_or_too_few_kicks():
    with pytest.raises(ValueError):
        noise.fit_sensitivity(np.linspace(0, 1, 24), np.zeros(23))
    with pytest.raises(ValueError):
        noise.fit_sensitivity(np.linspace(0, 1, 8), np.zeros(8), harmonics=4)


# loop

def test_transfers_at_the_band_ends():
    loop = odd_loop()
    assert noise.input_transfer(loop, 1e3) == pytest.approx(24**2, rel=0.01)
    assert noise.oscillator_transfer(loop, 1e3) < 1e-4
    assert noise.oscillator_transfer(loop, 1e8) == pytest.approx(1.0, abs=0.02)
    assert noise.pump_transfer(loop, 1e3) == pytest.approx((2 * np.pi * 24 / 150e-6) ** 2, rel=0.01)


def test_output_terms_scale_each_source():
    loop = odd_loop()
    frequency = np.array([1e3, 1e8])
    terms = noise.output_terms(loop, frequency, {"filter": np.full(2, 1e-16), "pump": np.full(2, 1e-22),
                                                 "reference": np.full(2, 1e-15)})

    # Far above the loop bandwidth a vctrl noise acts as on a free oscillator.
    free = noise.frequency_noise(880e6, 1e-16, 1e8)
    assert np.isclose(terms["filter"][1], free * noise.oscillator_transfer(loop, 1e8), rtol=1e-9, atol=0)
    assert np.isclose(terms["pump"][0], 0.5 * 1e-22 * (2 * np.pi * 24 / 150e-6) ** 2, rtol=0.01, atol=0)
    assert np.isclose(terms["reference"][0], 576e-15, rtol=0.01, atol=0)
    with pytest.raises(ValueError):
        noise.output_terms(loop, frequency, {"mystery": np.ones(2)})


def test_reference_assumption():
    assert noise.dbc(noise.reference_noise(1e4)) == pytest.approx(-140.0, abs=1e-9)
    assert noise.dbc(noise.reference_noise(1e8)) == pytest.approx(-155.0, abs=0.01)


def test_edge_jitter_phase_noise():
    assert noise.dbc(noise.edge_phase_noise(1e-12, 240e6)) == pytest.approx(
        10 * np.log10((2 * np.pi * 240e6) ** 2 * 1e-24 / 240e6), abs=1e-9)
    assert noise.dbc(noise.edge_phase_noise(1e-12, 240e6)) == pytest.approx(-140.24, abs=0.01)


# runner pieces

def runner():
    from scripts import noise_runs
    return noise_runs


def free_oscillator(bias_gain, node_gain):
    frequency = noise.offsets(10)
    return {"effective": 50.0, "push": -900e6, "bias_gain": bias_gain,
            "node": (frequency, np.full_like(frequency, 1e-16)),
            "node_gain": (frequency, np.full(frequency.shape, node_gain, dtype=complex))}


def test_bias_resistors_share_the_node_gain():
    runs = runner()
    offsets = np.array([1e6])
    core, bias, pushing = runs.oscillator_spectra(free_oscillator(-850e6, 1.0), offsets)
    assert np.isclose(bias[0], (850e6) ** 2 * 1e-16 / (8 * 1e12), rtol=1e-9, atol=0)
    assert np.isclose(core[0], 50 / (2 * (2 * np.pi * 1e6) ** 2), rtol=1e-9, atol=0)
    assert 1e-6 * pushing[0].real == pytest.approx(-900.0, abs=1e-6)

    # above the bias nodes' corner only the fast part is left
    _, _, fast = runs.oscillator_spectra(free_oscillator(-850e6, 0.0), offsets)
    assert 1e-6 * fast[0].real == pytest.approx(-50.0, abs=1e-6)

    # the pushing bench's figures take the place of the deck's own
    _, _, bench = runs.oscillator_spectra(free_oscillator(-850e6, 0.0), offsets, (-15e6, -12e6))
    assert 1e-6 * bench[0].real == pytest.approx(-12.0, abs=1e-6)


def test_pushing_bench_figures_are_read_or_fail():
    print("checking that the pushing bench's figures are read in Hz/V, and that a partial run fails")
    runs = runner()
    odd, even = runs.MODES
    assert runs.bench_pushing(None, odd) is None
    figures = {"odd_push_vdd10_mhz_per_v": -15.0, "odd_push_vdd10_fast_mhz_per_v": -12.0,
               "even_push_vdd10_mhz_per_v": -40.0, "even_push_vdd10_fast_mhz_per_v": -31.0}
    assert runs.bench_pushing(figures, odd) == (pytest.approx(-15e6, abs=1), pytest.approx(-12e6, abs=1))
    assert runs.bench_pushing(figures, even) == (pytest.approx(-40e6, abs=1), pytest.approx(-31e6, abs=1))
    with pytest.raises(runs.SimulationFailed):
        runs.bench_pushing({"odd_push_vdd10_mhz_per_v": -15.0}, odd)


def write_kicked(path, frequency, sensitivity):
    """An oscillator waveform whose phase steps by sensitivity(phase) times the kick charge at each kick."""
    runs = runner()
    kick_period = (runs.KICK_CYCLES + runs.KICK_STEP / runs.KICKS) / frequency
    kicks = runs.KICK_START + runs.KICK_CENTRE + kick_period * np.arange(runs.KICKS)
    t = np.arange(0.0, kicks[-1] + 0.99 * kick_period, 0.5e-12)
    phase = 2 * np.pi * frequency * t
    for kick in kicks:
        cycle = (frequency * kick) % 1.0
        phase = phase + np.where(t > kick, sensitivity(cycle) * runs.KICK_CHARGE, 0.0)
    ap, an = 0.35 * np.sin(phase), -0.35 * np.sin(phase)
    rows = np.column_stack([t, ap, an, -an, -ap])
    with open(path, "w") as handle:
        handle.write(" time v(ap) v(an) v(bp) v(bn)\n")
        np.savetxt(handle, rows, fmt="%.12e")


def test_kicked_waveform_gives_back_its_sensitivity(tmp_path):
    runs = runner()
    path = tmp_path / "isf.dat"
    write_kicked(path, 5.76e9, lambda cycle: 0.6e12 * np.cos(2 * np.pi * cycle))
    phases, sensitivity, period, holds = runs.kick_sensitivity(path, 5.76e9)
    assert len(phases) == runs.KICKS
    assert 1e12 * period == pytest.approx(1e12 / 5.76e9, abs=1e-3)
    assert np.allclose(1e-12 * sensitivity, 0.6 * np.cos(2 * np.pi * phases), atol=0.01)

    # the first held point sits on the rising crossing, the third near the positive peak
    assert holds["hold0_ap"] == pytest.approx(0.0, abs=0.01)
    assert holds["hold2_ap"] == pytest.approx(0.35, abs=0.01)
    assert holds["hold2_bn"] == pytest.approx(-0.35, abs=0.01)


def test_garbled_kicked_waveform_fails(tmp_path):
    runs = runner()
    path = tmp_path / "isf.dat"
    path.write_text(" time v(ap) v(an) v(bp) v(bn)\n0 0.1 0.2 0.3\n")
    with pytest.raises(ValueError):
        runs.kick_sensitivity(path, 5.76e9)
    with pytest.raises(FileNotFoundError):
        runs.kick_sensitivity(tmp_path / "missing.dat", 5.76e9)


def test_band_power_of_a_power_law():
    frequency = np.logspace(3, 9, 61)
    assert noise.band_power(frequency, 1e-16 * np.ones_like(frequency), 1e4, 1e8) == pytest.approx(
        1e-16 * (1e8 - 1e4), rel=1e-9)
    assert noise.band_power(frequency, 1e-4 / frequency, 1e4, 1e8) == pytest.approx(1e-4 * np.log(1e4), rel=1e-9)
    with pytest.raises(ValueError):
        noise.band_power(frequency, np.ones_like(frequency), 1e2, 1e8)


def test_white_switching_noise_folds_to_the_edge_jitter():
    frequency = np.logspace(4, 10, 61)
    slope = 5e9
    density = np.full_like(frequency, 1e-16)
    jitter = np.sqrt(1e-16 * (1e10 - 1e4)) / slope
    folded = noise.switching_phase_noise(frequency, density, slope, 240e6, np.array([1e5, 1e7]))
    assert np.allclose(folded, noise.edge_phase_noise(jitter, 240e6), rtol=1e-3, atol=0)

    # slow noise stays at its own offset
    slow = np.where(frequency < 1e6, 1e-12, 1e-20)
    low, high = noise.switching_phase_noise(frequency, slow, slope, 240e6, np.array([1e4, 1e8]))
    assert low / high > 1e6


def test_phase_steps_at_a_quarter_period_from_a_crossing():
    period = 173.6e-12
    kicks = (35 + 10 * np.arange(8) + 0.75) * period
    kicks[::2] -= 0.5 * period
    steps = np.full(8, 2e-13)
    rise, fall = edge_train(period, steps, kicks)

    # a few attoseconds of numerical noise put crossings either side of a half-period boundary
    rng = np.random.default_rng(3)
    rise = rise + 1e-17 * rng.standard_normal(rise.size)
    fall = fall + 1e-17 * rng.standard_normal(fall.size)
    results = noise.phase_steps(rise, fall, kicks, period)
    assert np.allclose(1e15 * results[:, 1], 200.0, atol=0.5)


def test_plot_reader_rejects_a_missing_column(tmp_path):
    from scripts import plot_noise
    path = tmp_path / "noise_odd.csv"
    path.write_text("offset_hz,total_dbc\n10000,-90\n100000,-100\n")
    with pytest.raises(ValueError):
        plot_noise.read_spectra(path)
    columns = ["offset_hz"] + [f"{name}_dbc" for name in plot_noise.SOURCES]
    count = len(plot_noise.SOURCES)
    path.write_text(",".join(columns) + "\n" + ",".join(["1e4"] + ["-100"] * count) + "\n"
                    + ",".join(["1e5"] + ["nan"] * count) + "\n")
    with pytest.raises(ValueError):
        plot_noise.read_spectra(path)


def test_divider_run_gives_slope_jitter_and_spectrum(tmp_path, monkeypatch):
    runs = runner()
    frequency = np.logspace(3, 10, 8)
    with open(tmp_path / "div_noise.dat", "w") as handle:
        handle.write(" frequency div_density\n")
        np.savetxt(handle, np.column_stack([frequency, 2e-16 * np.ones_like(frequency)]), fmt="%.12e")
    printed = {"div_slope_v_per_ps": 0.004, "div_noise_rms_mv": 0.6}
    monkeypatch.setattr(runs, "timed_run", lambda setting, name, bench, overrides: (printed, tmp_path, 1.0))
    divider = runs.dividers(None)

    # 4 mV/ps and 0.6 mV give 150 fs on each edge
    assert 1e-9 * divider["slope"] == pytest.approx(4.0, abs=1e-12)
    assert 1e15 * divider["jitter"] == pytest.approx(150.0, abs=1e-9)
    assert np.array_equal(divider["spectrum"][0], frequency)
    assert np.allclose(divider["spectrum"][1], 2e-16, rtol=1e-12, atol=0)

    # Its white floor above half the reference rate folds in, twice over for the two sidebands.
    offsets = np.array([1e6])
    folded = noise.switching_phase_noise(*divider["spectrum"], divider["slope"], 240e6, offsets)
    timing = 2e-16 / divider["slope"] ** 2
    fold = 2e-16 * (1e10 - 120e6) / divider["slope"] ** 2
    expected = 0.5 * (2 * np.pi * 240e6) ** 2 * (timing + 2 * fold / 240e6)
    assert np.allclose(folded, expected, rtol=1e-9, atol=0)

    # a slope that is not positive fails
    printed["div_slope_v_per_ps"] = 0.0
    with pytest.raises(runs.SimulationFailed):
        runs.dividers(None)
