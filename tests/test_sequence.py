"""Lock sequence tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import loop, sequence  # noqa: E402

TARGET = 5.76e9
STEP = 0.018
STARTS = (0.4e-6, 0.6e-6, 0.1e-6)


def bank(best, offset=0.0005):
    """Frequencies at the hold voltage falling 1.8% a code, with code `best` just above the target."""
    return TARGET * (1 + offset + STEP * (best - np.arange(8)))


def odd_loop(shift=0.0):
    lf = loop.Filter(r1=3.5e3, c1=87e-12, c2=2.9e-12, r3=1.26e3, c3=2.1e-12)
    tuning = loop.Tuning(v0=0.55, f0=TARGET + shift, k1=880e6, k2=0.0, k3=0.0)
    return loop.Loop(n=24, icp_up=147e-6, icp_down=147e-6, reset=80e-12, leak=0.0, filter=lf, tuning=tuning)


# Start-up slots

def test_slots_accept_starts_inside():
    sequence.check_slots(*STARTS)


def test_slots_reject_late_or_garbled_starts():
    print("checking that a late or garbled start fails its slot")
    with pytest.raises(ValueError):
        sequence.check_slots(1.1e-6, 0.6e-6, 0.1e-6)
    with pytest.raises(ValueError):
        sequence.check_slots(0.4e-6, 2.6e-6, 0.1e-6)
    with pytest.raises(ValueError):
        sequence.check_slots(0.4e-6, 0.6e-6, 0.6e-6)
    with pytest.raises(ValueError):
        sequence.check_slots(0.4e-6, float("nan"), 0.1e-6)
    with pytest.raises(ValueError):
        sequence.check_slots(0.4e-6, -0.6e-6, 0.1e-6)


# Band search

def test_counts():
    assert sequence.count(TARGET, 24) == 240
    assert sequence.count(TARGET * 0.999, 24) == 239
    assert sequence.count(7.68e9 * 1.005, 32) == 241


def test_search_finds_every_code():
    print("checking the search from a made-up bank with the target at each code")
    for best in range(8):
        assert sequence.search(bank(best), 24) == best


def test_neighbour_window_keeps_the_nearer_code():
    frequencies = bank(3, offset=0.012)
    frequencies[4] = TARGET * 0.997
    assert sequence.search(frequencies, 24) == 4
    frequencies[4] = TARGET * 0.985
    assert sequence.search(frequencies, 24) == 3


def test_search_fails_beyond_the_bank():
    with pytest.raises(ValueError):
        sequence.search(bank(7) * 1.05, 24)
    with pytest.raises(ValueError):
        sequence.search(bank(0) * 0.95, 24)


def test_search_rejects_garbled_banks():
    with pytest.raises(ValueError):
        sequence.search(bank(3)[::-1], 24)
    with pytest.raises(ValueError):
        sequence.search(bank(3)[:7], 24)
    frequencies = bank(3)
    frequencies[5] = np.nan
    with pytest.raises(ValueError):
        sequence.search(frequencies, 24)


def test_bank_fit_fills_unmeasured_codes():
    ideal = (1 / TARGET**2 * (0.85 + 0.04 * np.arange(8))) ** -0.5
    measured = {0: ideal[0], 3: ideal[3], 7: ideal[7]}
    filled = sequence.bank_frequencies(measured)
    assert 1e-6 * filled == pytest.approx(1e-6 * ideal, abs=1e-3)
    with pytest.raises(ValueError):
        sequence.bank_frequencies({3: ideal[3]})
    with pytest.raises(ValueError):
        sequence.bank_frequencies({0: ideal[0], 3: -ideal[3]})


# Lock time

def test_search_ends_after_four_windows():
    assert 1e6 * sequence.search_end() * sequence.CLOCK_S == pytest.approx(13.0 + 20 / 120, abs=1e-9)


def test_lock_time_adds_settling_to_the_sequence():
    print("checking the lock time of a made-up sequence")
    total, code, settle = sequence.lock_time(odd_loop(), bank(3, offset=0.004), STARTS)
    assert code == 3
    assert 1e6 * (total - settle) == pytest.approx(15.0 + 20 / 120, abs=1e-9)
    assert 0.05e-6 < settle < 2e-6


def test_settling_grows_with_the_start_offset():
    near = sequence.settle_time(odd_loop(shift=0.001 * TARGET), 1200)
    far = sequence.settle_time(odd_loop(shift=0.008 * TARGET), 1200)
    print(f"settling {1e9 * near:.0f} ns from 0.1% and {1e9 * far:.0f} ns from 0.8%")
    assert far > near


def test_lock_time_fails_when_the_loop_does_not_settle():
    with pytest.raises(ValueError):
        sequence.settle_time(odd_loop(shift=0.008 * TARGET), 30)


def test_lock_time_fails_on_a_late_start():
    with pytest.raises(ValueError):
        sequence.lock_time(odd_loop(), bank(3), (0.4e-6, 2.6e-6, 0.1e-6))


def test_lock_time_accepts_a_code_within_one_count_of_the_nearest(monkeypatch):
    print("checking the search's code against the nearest code, both ways round")
    frequencies = bank(3, offset=0.0092)
    misses = [abs(sequence.count(frequency, 24) - 240) for frequency in frequencies]
    assert abs(misses[3] - misses[4]) <= 1
    for picked in (3, 4):
        monkeypatch.setattr(sequence, "search", lambda frequencies, ratio, picked=picked: picked)
        total, code, _ = sequence.lock_time(odd_loop(), frequencies, STARTS)
        assert code == picked


def test_lock_time_rejects_a_code_that_misses_by_more(monkeypatch):
    frequencies = bank(3, offset=0.004)
    monkeypatch.setattr(sequence, "search", lambda frequencies, ratio: 4)
    with pytest.raises(ValueError):
        sequence.lock_time(odd_loop(), frequencies, STARTS)
