"""Spremo lock sequence"""

from dataclasses import dataclass, replace

import numpy as np

from model import loop as loopmodel

CLOCK_S = 2 / 240e6

# sequencer steps in clk_120 cycles from the rise of bias_en
# vctrl_hold rises with bias_en, so the loop filter and the oscillator's bias filters charge through
# power-up, and falls at the end of the search.
LDO_EN = 120
VCO_EN = 420
CP_EN = 480
HOLD_EN = 0
SEARCH_WINDOWS = 4
WINDOW_SETTLE = 30
WINDOW_COUNT = 240
WINDOW_DRAIN = 5
DETECT = 240

HOLD_V = 0.55
START_PHASES = (-0.75, -0.25, 0.25, 0.75)

# settled as the lock rows judge it, within 20 ps over the last 20 cycles or more
SETTLED_S = 20e-12
SETTLED_CYCLES = 20


def search_end():
    return CP_EN + SEARCH_WINDOWS * (WINDOW_SETTLE + WINDOW_COUNT + WINDOW_DRAIN)


# Start-up slots

def check_slots(bias_start, ldo_start, oscillator_start):
    """Raise unless the bias, the regulator and the oscillator settle before the next step starts."""
    slots = (("bias", bias_start, LDO_EN), ("regulator", ldo_start, VCO_EN - LDO_EN),
             ("oscillator", oscillator_start, CP_EN - VCO_EN))
    for name, start, cycles in slots:
        if not np.isfinite(start) or start <= 0:
            raise ValueError(f"the {name} start time {start} s is not a measured time")
        if start > cycles * CLOCK_S:
            slot = cycles * CLOCK_S
            raise ValueError(f"the {name} takes {start * 1e9:.0f} ns against its slot of {slot * 1e9:.0f} ns")


# Band search

def bank_frequencies(measured):
    """Frequency of codes 0 to 7 from those measured, with 1/f^2 fitted as linear in the code for the rest."""
    codes = np.array(sorted(measured), dtype=float)
    hertz = np.array([measured[code] for code in sorted(measured)], dtype=float)
    if codes.size < 2 or not np.all(np.isfinite(hertz)) or np.any(hertz <= 0):
        raise ValueError("the bank fit needs a positive frequency at two codes or more")
    slope, intercept = np.polyfit(codes, hertz**-2.0, 1)
    fitted = (intercept + slope * np.arange(8)) ** -0.5
    return np.array([measured.get(code, fitted[code]) for code in range(8)], dtype=float)


def count(frequency, ratio):
    """fb_cal edges in one counting window, for an oscillator at `frequency`."""
    return int(np.floor(frequency / (2 * ratio) * WINDOW_COUNT * CLOCK_S))


FIRST_BAND = 4


@dataclass(frozen=True)
class Search:
    """The band search's outcome: the kept code, each window's code and count, and whether it fails."""
    code: int
    windows: tuple
    failed: bool


def search_steps(count_of):
    """The control logic's band search, with count_of(window, code) giving each window's count.

    Three windows of successive approximation keep a bit while the count is above the target. The fourth
    counts the neighbour that the third window points to, and the nearer count wins, the third window's
    code on a tie. Calibration fails where the kept miss, doubled, exceeds the two windows' spread by more
    than two counts.
    """
    band, mask = FIRST_BAND, 4
    windows = []
    for window in range(3):
        result = int(count_of(window, band))
        windows.append((band, result))
        keep = result > WINDOW_COUNT
        decided = band if keep else band & ~mask
        if window < 2:
            band = decided | (mask >> 1)
            mask >>= 1
        elif not keep:
            partner = decided
        else:
            partner = 6 if band == 7 else band + 1
    trial_band, trial_count = windows[-1]
    result = int(count_of(3, partner))
    windows.append((partner, result))
    trial_miss = abs(trial_count - WINDOW_COUNT)
    partner_miss = abs(result - WINDOW_COUNT)
    take_partner = partner_miss < trial_miss
    chosen_miss = partner_miss if take_partner else trial_miss
    failed = 2 * chosen_miss > abs(trial_count - result) + 2
    return Search(partner if take_partner else trial_band, tuple(windows), failed)


def search(frequencies, ratio):
    """Code chosen by the band search from each code's frequency at the hold voltage.

    frequencies holds the oscillator frequency for codes 0 to 7, falling as the code rises, since each bank
    bit adds capacitance.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != (8,) or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError("the search needs a positive frequency for each of the eight codes")
    if np.any(np.diff(frequencies) >= 0):
        raise ValueError("the oscillator frequency does not fall with the bank code")
    counts = [count(frequency, ratio) for frequency in frequencies]
    outcome = search_steps(lambda window, code: counts[code])
    if outcome.failed:
        raise ValueError(f"calibration fails: code {outcome.code} counts {counts[outcome.code]} against {WINDOW_COUNT}")
    return outcome.code


def nearest_code(frequencies, target):
    return int(np.argmin(np.abs(np.asarray(frequencies, dtype=float) - target)))


# Loop settling

def settle_time(loop, cycles):
    """Time from the release of vctrl at the hold voltage until the phase error stays within SETTLED_S.

    The loop starts with every filter node at the hold voltage and the worst of several first phase
    errors, since the divider's phase at release is not known.
    """
    times = []
    for phase in START_PHASES:
        trajectory = loopmodel.simulate(loop, np.full(3, HOLD_V), phase * loop.period, cycles)
        errors = trajectory.errors
        outside = np.nonzero(np.abs(errors) > SETTLED_S)[0]
        if outside.size and outside[-1] >= errors.size - SETTLED_CYCLES:
            raise ValueError(f"the loop has not settled within {cycles} reference cycles")
        last = outside[-1] + 1 if outside.size else 0
        times.append(trajectory.ref_edges[last] - trajectory.ref_edges[0])
    return float(max(times))


# Simulate settling for 20 us, the lock-time limit, so that a slow loop still gives a figure to judge.
SETTLE_CYCLES = 4800


def lock_time(loop, frequencies, starts, cycles=SETTLE_CYCLES):
    """Time from enable until `locked` rises, with the search, the loop and the detector in turn.

    loop is tuned at the code that the tuning bench chose; frequencies are every code's frequency at
    the hold voltage, and starts the bias, regulator and oscillator start times.
    """
    check_slots(*starts)
    target = loop.n * loop.fref
    code = search(frequencies, loop.n)

    # Accept a code other than the nearest only where its count misses the target by at most one more,
    # since each count is floored and can lose up to one.
    best = nearest_code(frequencies, target)
    miss = abs(count(frequencies[code], loop.n) - WINDOW_COUNT)
    nearest_miss = abs(count(frequencies[best], loop.n) - WINDOW_COUNT)
    if miss - nearest_miss > 1:
        raise ValueError(f"the search picks code {code} where code {best} is nearest")

    # move the tuning fit to the chosen code's frequency at the hold voltage
    shift = frequencies[code] - float(loop.tuning.frequency(HOLD_V))
    chosen = replace(loop, tuning=loop.tuning.shifted(shift))
    settle = settle_time(chosen, cycles)
    return search_end() * CLOCK_S + settle + DETECT * CLOCK_S, code, settle


# Recovery from the pump's top

@dataclass(frozen=True)
class RailTuning:
    """The window's cubic up to its top edge, then straight lines through the points measured above it.

    The cubic turns over above the window (at slow in even mode its gain falls below zero by 1.0 V), so it
    is never read beyond the edge.
    """
    window: loopmodel.Tuning
    edge: float
    volts: tuple
    hertz: tuple

    def __post_init__(self):
        volts = np.asarray(self.volts, dtype=float)
        hertz = np.asarray(self.hertz, dtype=float)
        if volts.ndim != 1 or volts.size == 0 or hertz.shape != volts.shape:
            raise ValueError("the tuning above the window needs one frequency for each voltage")
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(hertz))) or np.any(hertz <= 0):
            raise ValueError("the tuning above the window needs finite positive frequencies")
        if volts[0] <= self.edge or np.any(np.diff(volts) <= 0):
            raise ValueError("the voltages above the window must rise from above its edge")

    def frequency(self, vctrl):
        vctrl = np.asarray(vctrl, dtype=float)
        inside = self.window.frequency(np.minimum(vctrl, self.edge))
        above = np.interp(vctrl, (self.edge, *self.volts), (float(self.window.frequency(self.edge)), *self.hertz))
        return np.where(vctrl > self.edge, above, inside)

    def voltage_for(self, frequency):
        return self.window.voltage_for(frequency)


def nearest_errors(trajectory):
    """Each reference edge's nearest feedback edge less the edge, which stays true across cycle slips."""
    ref_edges = trajectory.ref_edges
    fb_edges = trajectory.fb_edges
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise ValueError("the run has no reference or no feedback edge")
    after = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
    before = after - 1 if fb_edges.size > 1 else after
    early, late = fb_edges[before] - ref_edges, fb_edges[after] - ref_edges
    return np.where(np.abs(early) < np.abs(late), early, late)


def filter_at_edges(loop, z_start, e0, edges):
    """Filter nodes (C1 node, pump node, vctrl) just before each given reference edge, counted from 0."""
    return np.array([loopmodel.simulate(loop, z_start, e0, edge).final.z for edge in edges])


PULLOUT_S = 1e-6


@dataclass(frozen=True)
class Recovery:
    settle: float
    phase: float
    mid_rate: float
    vctrl_rate: float
    settles: tuple


def rail_recovery(loop, v_top, cycles=SETTLE_CYCLES):
    """Settling with every filter node started at v_top, the worst of the start phases, and the pull-out rate
    of the C1 node and vctrl over the first microsecond from that phase's start.

    Settling counts from the first reference edge until the phase error to the nearest feedback edge stays
    within SETTLED_S, as the lock rows judge it.
    """
    settles = []
    for phase in START_PHASES:
        trajectory = loopmodel.simulate(loop, np.full(3, v_top), phase * loop.period, cycles)
        errors = nearest_errors(trajectory)
        outside = np.nonzero(np.abs(errors) > SETTLED_S)[0]
        if outside.size and outside[-1] >= errors.size - SETTLED_CYCLES:
            raise ValueError(f"the loop from {v_top:.3f} V has not settled within {cycles} reference cycles")
        last = outside[-1] + 1 if outside.size else 0
        settles.append(float(trajectory.ref_edges[last] - trajectory.ref_edges[0]))

    # pull-out over the first microsecond of the slowest start
    worst = int(np.argmax(settles))
    e0 = START_PHASES[worst] * loop.period
    first = loopmodel.simulate(loop, np.full(3, v_top), e0, int(round(PULLOUT_S * loop.fref)))
    span = first.final.time - min(0.0, e0)
    moved = first.final.z - v_top
    return Recovery(settle=settles[worst], phase=START_PHASES[worst], mid_rate=moved[0] / span,
                    vctrl_rate=moved[2] / span, settles=tuple(settles))
