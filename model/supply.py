"""Spremo margin, spur and supply figures"""

from dataclasses import replace

import numpy as np

from model import loop as loopmodel

REFERENCE_HZ = 240e6
RIPPLE_HZ = 1e6
CHARGE_OFFSET_S = 5e-12


def require_finite(name, *values):
    for value in values:
        if not np.all(np.isfinite(value)):
            raise ValueError(f"{name} is not a finite number")


# PFD and pump gain

def charge_gain(charge_early, charge_late, offset=CHARGE_OFFSET_S):
    """Net charge per cycle per unit of phase error, in amperes, from the points at -offset and +offset."""
    require_finite("the charge per cycle", charge_early, charge_late)
    gain = (charge_late - charge_early) / (2 * offset)
    if gain <= 0:
        raise ValueError(f"the pump delivers {gain:.3g} A per unit of phase error, which gives no negative feedback")
    return gain


def with_gain(loop, gain):
    """The loop with its pump current replaced by the measured PFD and pump gain."""
    return replace(loop, icp_up=gain, icp_down=gain)


# Phase margin over the window

def segment_gains(volts, hertz):
    """Kvco over each pair of adjacent window points."""
    volts = np.asarray(volts, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    require_finite("a window point", volts, hertz)
    if volts.size < 2 or volts.shape != hertz.shape:
        raise ValueError("the window needs at least two points with one frequency each")
    if np.any(np.diff(volts) <= 0):
        raise ValueError("the window's control voltages must rise")
    return np.diff(hertz) / np.diff(volts)


def window_phase_margin(loop, gain, kvcos):
    """Least phase margin over the Kvco values, with the pump current replaced by the PFD and pump gain."""
    measured = with_gain(loop, gain)
    return min(loopmodel.phase_margin(measured, kvco=kvco) for kvco in kvcos)


# Band overlap

def band_overlap(edges):
    """Least overlap of adjacent bank codes as a percentage of the step.

    edges maps each code to its frequencies at the two ends of the control window. The step between
    two codes is the distance between the centres of their ranges, and the overlap is the frequency
    range that both cover, negative where they leave a gap.
    """
    codes = sorted(edges)
    if len(codes) < 2 or codes != list(range(codes[0], codes[0] + len(codes))):
        raise ValueError(f"the overlap needs consecutive bank codes, got {codes}")
    ranges = np.array([sorted(edges[code]) for code in codes], dtype=float)
    require_finite("a band edge", ranges)
    if np.any(ranges <= 0):
        raise ValueError("a band edge shows no oscillation")
    centres = ranges.mean(axis=1)
    steps = np.diff(centres)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("the band centres do not move one way with the code")

    shares = []
    for low, high, step in zip(ranges[:-1], ranges[1:], np.abs(steps)):
        shared = min(low[1], high[1]) - max(low[0], high[0])
        shares.append(100 * shared / step)
    return float(min(shares))


# Reference spur

def reference_spur_dbc(kvco, ripple, fref=REFERENCE_HZ):
    """Sideband of a control ripple of `ripple` volts peak at fref, by narrowband FM."""
    require_finite("the spur inputs", kvco, ripple)
    if kvco <= 0 or ripple <= 0:
        raise ValueError("the spur needs a positive Kvco and a positive control ripple")
    return 20 * np.log10(kvco * ripple / (2 * fref))


# Supply ripple

def transfers(loop, kvco, frequency=RIPPLE_HZ):
    """Closed-loop transfer H = T/(1 + T) and error transfer 1/(1 + T) at one frequency."""
    gain = loopmodel.open_loop_gain(loop, 2j * np.pi * frequency, kvco)
    return complex(gain / (1 + gain)), complex(1 / (1 + gain))


def pushing_jitter(pushing, ripple, f_out, error_transfer, frequency=RIPPLE_HZ):
    """Peak output time deviation from frequency pushing of `pushing` Hz/V by `ripple` volts peak.

    The oscillator's phase deviation is pushing * ripple / frequency radians, of which the loop leaves
    the error transfer's share.
    """
    require_finite("the pushing inputs", pushing, ripple)
    return abs(pushing * ripple) / (2 * np.pi * frequency * f_out) * abs(error_transfer)


def charge_jitter(charge, gain, closed_transfer):
    """Peak output time deviation from a net pump charge modulation of `charge` coulombs peak a cycle."""
    require_finite("the charge modulation", charge)
    if gain <= 0:
        raise ValueError("the PFD and pump gain must be positive")
    return abs(charge) / gain * abs(closed_transfer)


def divider_jitter(output_sensitivity, feedback_sensitivity, ripple, closed_transfer):
    """Peak output time deviation from the divider delays' supply sensitivities in s/V.

    The loop moves the oscillator's edges by -H times the feedback path's delay change, and the output
    clock adds its own path's change, so the prescalers that both paths share cancel inside the loop
    bandwidth: |d_out - H d_fb| times the ripple.
    """
    require_finite("the divider sensitivities", output_sensitivity, feedback_sensitivity, ripple)
    return abs((output_sensitivity - closed_transfer * feedback_sensitivity) * ripple)
