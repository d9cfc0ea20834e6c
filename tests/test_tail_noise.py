"""Tail-current noise term tests"""

import types

import numpy as np
import pytest

from model import loop as loopmodel
from model import noise
from scripts import noise_runs
from scripts.fits import MODES, Fitted

GROUP_SHARES = {"bias": 0.6, "reference": 0.1, "filter": 0.1, "mirror": 0.2, "flicker": 0.05,
                "switches": 0.0, "pair": 0.0}


def odd_loop():
    return loopmodel.Loop(n=24, icp_up=150e-6, icp_down=150e-6, reset=80e-12, leak=0.0,
                          filter=loopmodel.Filter(r1=3.5e3, c1=87e-12, c2=2.9e-12, r3=1.26e3, c3=2.1e-12),
                          tuning=loopmodel.Tuning(v0=0.55, f0=5.76e9, k1=880e6, k2=0.0, k3=0.0))


def write_tail(path, total=1e-20, shares=GROUP_SHARES, frequency=None):
    """A tail deck spectrum file whose parts are fixed shares of a flat total."""
    frequency = noise.offsets(10) if frequency is None else frequency
    names = ["total", *shares]
    columns = [frequency, np.full_like(frequency, total)] + [np.full_like(frequency, total * share)
                                                             for share in shares.values()]
    with open(path, "w") as handle:
        handle.write(" frequency " + " ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.12e")


def printed(change=629437.0, current=100e-6):
    return {"tail_freq_change_hz": change, "tail_push_current_a": current, "tail_dc_a": 11.2e-3}


# pushing

def test_pushing_counts_both_tails_and_both_steps():
    print("checking the tail pushing against a known frequency change")
    assert noise_runs.tail_pushing(629437.0, 100e-6) == pytest.approx(1.5736e9, rel=1e-4)
    assert noise_runs.tail_pushing(-500e3, 100e-6) == pytest.approx(-1.25e9, rel=1e-9)
    with pytest.raises(noise_runs.SimulationFailed):
        noise_runs.tail_pushing(629437.0, 0.0)
    with pytest.raises(noise_runs.SimulationFailed):
        noise_runs.tail_pushing(629437.0, -100e-6)


def test_tail_term_known_answer():
    print("checking the free-running tail term and its loop shaping")
    level = noise.frequency_noise(1.5736e9, (820e-12) ** 2, 1e6)
    assert noise.dbc(level) == pytest.approx(-120.79, abs=0.01)

    # the same shaping as the core: high-passed by the loop
    frequency = np.array([1e3, 1e8])
    terms = noise.output_terms(odd_loop(), frequency, {"tail": np.full(2, 1e-12)})
    assert terms["tail"][0] < 1e-16
    assert terms["tail"][1] == pytest.approx(1e-12, rel=0.02)


# deck results

def test_tail_run_gives_pushing_spectrum_and_parts(tmp_path):
    print("checking that a tail run gives its pushing, its noise at three offsets and each part at 1 MHz")
    path = tmp_path / "tail_noise.dat"
    write_tail(path)
    result = noise_runs.tail_result(printed(), path, 12.0)
    figures = noise_runs.tail_figures(result)
    assert figures["tail_push_mhz_per_ma"] == pytest.approx(1.5736, rel=1e-4)
    assert figures["tail_dc_ma"] == pytest.approx(11.2, rel=1e-9)
    for label in ("100k", "1m", "10m"):
        assert figures[f"tail_noise_{label}_pa"] == pytest.approx(100.0, rel=1e-6)
    assert figures["tail_bias_1m_pa"] == pytest.approx(100 * np.sqrt(0.6), rel=1e-6)
    assert figures["tail_mirror_1m_pa"] == pytest.approx(100 * np.sqrt(0.2), rel=1e-6)
    assert figures["tail_run_s"] == 12.0


def test_tail_run_reads_a_falling_spectrum_at_its_offsets(tmp_path):
    path = tmp_path / "tail_noise.dat"
    frequency = noise.offsets(10)
    falling = 1e-16 * (1e4 / frequency) ** 2
    with open(path, "w") as handle:
        handle.write(" frequency total bias reference filter mirror flicker switches pair\n")
        rows = np.column_stack([frequency, falling, falling] + [np.zeros_like(frequency)] * 6)
        np.savetxt(handle, rows, fmt="%.12e")
    figures = noise_runs.tail_figures(noise_runs.tail_result(printed(), path, 1.0))

    # 10 nA at 10 kHz falling as 1/f gives 1 nA, 100 pA and 10 pA
    assert figures["tail_noise_100k_pa"] == pytest.approx(1000.0, rel=1e-6)
    assert figures["tail_noise_1m_pa"] == pytest.approx(100.0, rel=1e-6)
    assert figures["tail_noise_10m_pa"] == pytest.approx(10.0, rel=1e-6)


def test_garbled_tail_run_fails(tmp_path):
    print("checking that a tail run with a missing, garbled or oversized part fails")
    path = tmp_path / "tail_noise.dat"
    write_tail(path, shares={name: share for name, share in GROUP_SHARES.items() if name != "mirror"})
    with pytest.raises(KeyError):
        noise_runs.tail_result(printed(), path, 1.0)

    write_tail(path, shares=GROUP_SHARES | {"filter": 0.9})
    with pytest.raises(noise_runs.SimulationFailed):
        noise_runs.tail_result(printed(), path, 1.0)

    path.write_text(" frequency total bias reference filter mirror flicker switches pair\n1e4 x 0 0 0 0 0 0 0\n")
    with pytest.raises(ValueError):
        noise_runs.tail_result(printed(), path, 1.0)

    write_tail(path)
    with pytest.raises(noise_runs.SimulationFailed):
        noise_runs.tail_result({"tail_freq_change_hz": 1e5, "tail_dc_a": 1e-3}, path, 1.0)
    with pytest.raises(FileNotFoundError):
        noise_runs.tail_result(printed(), tmp_path / "missing.dat", 1.0)


# whole estimate

def flat(level, frequency):
    return frequency, np.full_like(frequency, level)


def test_tail_term_enters_the_fom_jitter_and_spectra(tmp_path):
    print("checking that the tail term appears in the spectra, the jitter and the FoM")
    frequency = noise.offsets(10)
    mode = MODES[0]
    fitted = Fitted(3, odd_loop(), None, 1e-12)
    setting = types.SimpleNamespace(folder=tmp_path)

    # a core of -120 dBc/Hz at 1 MHz, and a tail term of the same level
    effective = 1e-12 * 2 * (2 * np.pi * 1e6) ** 2
    osc = {"frequency": 5.76e9, "power": 10e-3, "amplitude": 0.8, "effective": effective, "push": -470e6,
           "bias_gain": -530e6, "node": flat(1e-40, frequency),
           "node_gain": (frequency, np.ones(frequency.size, complex)), "kicks": 24, "times": (1.0, 1.0)}
    pump = {"on": flat(1e-26, frequency), "off": flat(1e-28, frequency), "filter": flat(1e-20, frequency), "time": 1.0}
    ldo = {"spectrum": flat(1e-20, frequency)}
    divider = {"spectrum": flat(1e-16, np.logspace(3, 10, 71)), "slope": 5e9, "jitter": 1e-13}
    path = tmp_path / "tail_noise.dat"
    push = 1.5e9
    write_tail(path, total=2e-12 * 1e12 / push**2)
    tail_run = noise_runs.tail_result(printed(change=4 * 100e-6 * push), path, 1.0)

    figures = noise_runs.mode_estimate(setting, mode, fitted, osc, pump, ldo, divider, tail_run, (-470e6, 2e6))
    assert figures["odd_vco_l1m_dbc"] == pytest.approx(-120.0, abs=0.01)
    assert figures["odd_tail_l1m_dbc"] == pytest.approx(-120.0, abs=0.01)
    assert figures["odd_fom_without_tail_db"] - figures["odd_fom_db"] == pytest.approx(10 * np.log10(2), abs=0.05)
    assert figures["odd_jitter_tail_ps"] > 0
    assert figures["odd_jitter_ps"] > figures["odd_jitter_without_tail_ps"]

    header = (tmp_path / "noise_odd.csv").read_text().splitlines()[0].split(",")
    assert "free_tail_dbc" in header and "tail_dbc" in header
    assert header.index("free_tail_dbc") < header.index("oscillator_dbc")
