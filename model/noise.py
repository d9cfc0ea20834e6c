"""Spremo phase-noise estimate"""

import numpy as np

from model import loop as loopmodel

JITTER_BAND = (1e4, 1e8)

# The reference is assumed at -140 dBc/Hz at 10 kHz, falling 20 dB a decade to a -155 dBc/Hz floor.
REFERENCE_CORNER_HZ = 1e4
REFERENCE_AT_CORNER_DBC = -140.0
REFERENCE_FLOOR_DBC = -155.0


def dbc(ssb):
    """Single-sideband phase noise in dBc/Hz from its value in 1/Hz."""
    ssb = np.asarray(ssb, dtype=float)
    if np.any(ssb <= 0) or not np.all(np.isfinite(ssb)):
        raise ValueError("phase noise must be positive and finite to be given in dBc/Hz")
    return 10 * np.log10(ssb)


def from_dbc(level):
    return 10 ** (np.asarray(level, dtype=float) / 10)


def offsets(points_per_decade=40, band=JITTER_BAND):
    decades = np.log10(band[1]) - np.log10(band[0])
    return np.logspace(np.log10(band[0]), np.log10(band[1]), int(round(decades * points_per_decade)) + 1)


def check_spectrum(frequency, density, name):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError(f"{name}: frequency and density differ in shape or hold fewer than two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError(f"{name}: value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError(f"{name}: frequencies must be positive and rise")
    if np.any(density < 0):
        raise ValueError(f"{name}: negative density")
    return frequency, density


def interpolate_spectrum(frequency, density, at, name="spectrum"):
    """Density at the given frequencies, linear in log-log between points, never extrapolated."""
    frequency, density = check_spectrum(frequency, density, name)
    at = np.asarray(at, dtype=float)
    if at.min() < frequency[0] * (1 - 1e-9) or at.max() > frequency[-1] * (1 + 1e-9):
        raise ValueError(f"{name}: covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not the band asked for")
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(floor)))


# Integration

def band_power(frequency, density, low, high):
    """Integral of a density over low to high, each interval taken as a power law between its end points."""
    frequency, density = check_spectrum(frequency, density, "density")
    if not frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9):
        raise ValueError(f"{low:.3g} to {high:.3g} Hz is not inside the spectrum")
    edges = np.concatenate(([low], frequency[(frequency > low) & (frequency < high)], [high]))
    values = interpolate_spectrum(frequency, density, np.clip(edges, frequency[0], frequency[-1]))
    total = 0.0
    for f1, f2, s1, s2 in zip(edges[:-1], edges[1:], values[:-1], values[1:]):
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = np.log(s2 / s1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * np.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return float(total)


def rms_jitter(frequency, ssb, carrier, band=JITTER_BAND):
    """RMS jitter in seconds from single-sideband phase noise L (1/Hz) over the band, the phase spectrum being 2 L."""
    frequency, ssb = check_spectrum(frequency, ssb, "phase noise")
    if carrier <= 0:
        raise ValueError(f"carrier {carrier} Hz is not positive")
    if frequency[0] > band[0] * (1 + 1e-6) or frequency[-1] < band[1] * (1 - 1e-6):
        raise ValueError("phase noise does not cover the integration band")
    return float(np.sqrt(band_power(frequency, 2 * ssb, *band)) / (2 * np.pi * carrier))


# Oscillator

def fit_sensitivity(phases, sensitivity, harmonics=4):
    """Fourier coefficients (a0, a1, b1, a2, b2, ...) of the phase sensitivity against the cycle phase (0 to 1)."""
    phases = np.asarray(phases, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if phases.shape != sensitivity.shape or phases.ndim != 1:
        raise ValueError("phases and sensitivities differ in shape")
    if phases.size < 2 * harmonics + 3:
        raise ValueError(f"{phases.size} kicks are too few for {harmonics} harmonics")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(sensitivity))):
        raise ValueError("kick result that is not finite")
    return np.linalg.lstsq(sensitivity_basis(phases, harmonics), sensitivity, rcond=None)[0]


def sensitivity_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * n * phases), np.sin(2 * np.pi * n * phases)]
    return np.column_stack(columns)


def evaluate_sensitivity(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    harmonics = (len(coefficients) - 1) // 2
    return sensitivity_basis(phases, harmonics) @ np.asarray(coefficients)


def effective_sensitivity(coefficients, point_phases, point_densities, samples=720):
    """Cycle mean of h(phase)^2 S(phase) in rad^2/Hz, with h in rad/C and S the noise current in A^2/Hz.

    S between the points where the noise was simulated is interpolated around the cycle.
    """
    point_phases = np.asarray(point_phases, dtype=float) % 1.0
    point_densities = np.asarray(point_densities, dtype=float)
    if point_phases.shape != point_densities.shape or point_phases.size < 2:
        raise ValueError("noise points and densities differ in shape or are fewer than two")
    if np.any(point_densities < 0) or not np.all(np.isfinite(point_densities)):
        raise ValueError("noise density that is negative or not finite")
    order = np.argsort(point_phases)
    grid = (np.arange(samples) + 0.5) / samples
    density = np.interp(grid, point_phases[order], point_densities[order], period=1.0)
    return float(np.mean(evaluate_sensitivity(coefficients, grid) ** 2 * density))


def white_current_phase_noise(effective, frequency):
    """L(f) in 1/Hz of the free-running oscillator from the effective sensitivity of its white current noise."""
    frequency = np.asarray(frequency, dtype=float)
    return effective / (2 * (2 * np.pi * frequency) ** 2)


def frequency_noise(gain, density, frequency):
    """L(f) in 1/Hz from a noise density that moves the frequency by gain.

    The density is in V^2/Hz for a gain in Hz/V, or in A^2/Hz for a gain in Hz/A, as for the tail current.
    """
    frequency = np.asarray(frequency, dtype=float)
    return np.abs(gain) ** 2 * np.asarray(density, dtype=float) / (2 * frequency**2)


def figure_of_merit(ssb_1mhz, carrier, power):
    """Oscillator FoM in dB from L at a 1 MHz offset (1/Hz), the carrier (Hz) and its own power (W)."""
    if power <= 0 or carrier <= 0:
        raise ValueError("carrier and power must be positive")
    return float(-dbc(ssb_1mhz) + 20 * np.log10(carrier / 1e6) - 10 * np.log10(power / 1e-3))


# Loop transfers

def loop_gain(loop, frequency, kvco=None):
    return loopmodel.open_loop_gain(loop, 2j * np.pi * np.asarray(frequency, dtype=float), kvco)


def kvco_at_lock(loop):
    return float(loop.tuning.gain(loop.lock_voltage()))


def oscillator_transfer(loop, frequency):
    """|phi_out / phi_osc|^2: the loop's high-pass on the oscillator's own phase noise."""
    return np.abs(1 / (1 + loop_gain(loop, frequency))) ** 2


def input_transfer(loop, frequency):
    """|phi_out / phi_in|^2 for a phase at the PFD input, reference or feedback."""
    gain = loop_gain(loop, frequency)
    return np.abs(loop.n * gain / (1 + gain)) ** 2


def pump_transfer(loop, frequency):
    """|phi_out / i_pump|^2 in rad^2/A^2."""
    return (2 * np.pi / loop.icp) ** 2 * input_transfer(loop, frequency)


def control_transfer(loop, frequency):
    """|phi_out / v_ctrl|^2 in rad^2/V^2 for a noise voltage on vctrl with the loop open."""
    frequency = np.asarray(frequency, dtype=float)
    return (kvco_at_lock(loop) / frequency) ** 2 * oscillator_transfer(loop, frequency)


def reference_noise(frequency):
    """Assumed L(f) of the 240 MHz reference in 1/Hz."""
    frequency = np.asarray(frequency, dtype=float)
    floor = from_dbc(REFERENCE_FLOOR_DBC)
    excess = from_dbc(REFERENCE_AT_CORNER_DBC) - floor
    return floor + excess * (REFERENCE_CORNER_HZ / frequency) ** 2


def switching_phase_noise(frequency, voltage_density, slope, rate, at):
    """L in 1/Hz at the PFD from the noise (V^2/Hz) on the switching node of an edge train at `rate`.

    Noise below half the rate moves the edges as it is, through the node's slope (V/s). Noise above it
    is sampled once an edge and folds into a white floor.
    """
    if slope <= 0 or rate <= 0:
        raise ValueError("slope and rate must be positive")
    timing = interpolate_spectrum(frequency, voltage_density, at, "switching node noise") / slope**2
    folded = band_power(frequency, voltage_density, 0.5 * rate, np.asarray(frequency)[-1]) / slope**2
    return 0.5 * (2 * np.pi * rate) ** 2 * (timing + 2 * folded / rate)


def edge_phase_noise(edge_jitter, rate):
    """L in 1/Hz at the PFD of an edge train at `rate` whose edges carry independent rms jitter (s)."""
    return 0.5 * (2 * np.pi * rate) ** 2 * 2 * edge_jitter**2 / rate


# Source terms at the output

def output_terms(loop, frequency, sources):
    """L(f) at the output in 1/Hz, by source.

    sources holds any of:
      oscillator, bias_resistors, tail: L of the free-running oscillator (1/Hz)
      ldo: L of the free-running oscillator from supply noise (1/Hz)
      pump: noise current at the pump output (A^2/Hz), scaled to its on-time
      filter: noise voltage on vctrl with the loop open (V^2/Hz)
      reference, divider: L at the PFD input (1/Hz)
    """
    frequency = np.asarray(frequency, dtype=float)
    terms = {}
    for name, density in sources.items():
        density = np.asarray(density, dtype=float)
        if density.shape != frequency.shape:
            raise ValueError(f"{name}: density and offsets differ in shape")
        if name in ("oscillator", "bias_resistors", "tail", "ldo"):
            terms[name] = density * oscillator_transfer(loop, frequency)
        elif name == "pump":
            terms[name] = 0.5 * density * pump_transfer(loop, frequency)
        elif name == "filter":
            terms[name] = 0.5 * density * control_transfer(loop, frequency)
        elif name in ("reference", "divider"):
            terms[name] = density * input_transfer(loop, frequency)
        else:
            raise ValueError(f"no transfer for a source named {name}")
    return terms


def jitter_by_source(frequency, terms, carrier):
    """RMS jitter in seconds of each term and of their sum."""
    jitter = {name: rms_jitter(frequency, ssb, carrier) for name, ssb in terms.items()}
    jitter["total"] = rms_jitter(frequency, np.sum(list(terms.values()), axis=0), carrier)
    return jitter


# Kicked transient

def phase_steps(rise, fall, kick_times, period, settle=4.5, guard=10e-12):
    """Cycle phase (0 to 1 from a rising crossing) and timing step (s) of each kick, and the fit residual.

    The crossings on either side of a kick are fitted with one quadratic in time, a rise-fall offset and
    a step after the kick, so a slow frequency drift does not read as a step. Crossings closer than
    guard before the kick centre, or within settle periods after it, are left out.
    """
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    kick_times = np.sort(np.asarray(kick_times, dtype=float))
    if rise.size < 4 or fall.size < 4:
        raise ValueError("too few oscillator crossings")
    if period <= 0:
        raise ValueError("period must be positive")
    edges = np.concatenate([rise, fall])
    falling = np.concatenate([np.zeros(rise.size), np.ones(fall.size)])
    order = np.argsort(edges)
    edges, falling = edges[order], falling[order]

    results = []
    for index, kick in enumerate(kick_times):
        end = kick_times[index + 1] - guard if index + 1 < len(kick_times) else kick + 10 * period
        before = (edges > kick - 5 * period) & (edges < kick - guard)
        after = (edges > kick + settle * period) & (edges < end)
        if before.sum() < 6 or after.sum() < 6:
            raise ValueError(f"kick at {kick:.4g} s has too few crossings around it")
        # Count half periods by position in the sorted crossings, since rounding the time is
        # ambiguous for a kick a quarter period from a crossing.
        chosen = before | after
        times = edges[chosen]
        count = np.nonzero(chosen)[0] - np.nonzero(before)[0][-1]
        design = np.column_stack([np.ones_like(count), count, count**2, falling[chosen], after[chosen].astype(float)])
        solution = np.linalg.lstsq(design, times, rcond=None)[0]
        residual = float(np.sqrt(np.mean((times - design @ solution) ** 2)))
        earlier = rise[rise < kick - guard]
        if earlier.size == 0:
            raise ValueError(f"kick at {kick:.4g} s comes before the first rising crossing")
        phase = ((kick - earlier[-1]) / period) % 1.0
        results.append((phase, solution[4], residual))
    return np.array(results)


def sensitivity_from_steps(steps, period, charge):
    """Phase per unit charge (rad/C) from timing steps: a later edge is a phase lag."""
    if charge == 0:
        raise ValueError("kick charge must not be zero")
    return -2 * np.pi * np.asarray(steps, dtype=float) / period / charge
