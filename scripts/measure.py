"""Spremo waveform measurements"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


def read_wrdata(path, names=()):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty file")

    # header of vector names, time first
    header = lines[0].split()
    if len(header) < 2:
        raise ValueError(f"{path}: header names fewer than two vectors")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated vector name in the header")

    # rows of numbers, every one complete
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(value) for value in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    if not rows:
        raise ValueError(f"{path}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: value that is not finite")

    # Time must never fall. ngspice writes a breakpoint's time twice, so the later of two equal rows is kept.
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise ValueError(f"{path}: time falls between rows")
    data = data[np.append(steps > 0, True)]

    vectors = {name: data[:, column] for column, name in enumerate(header)}
    missing = [name for name in names if name not in vectors]
    if missing:
        raise KeyError(f"{path}: missing vectors {', '.join(missing)}")
    return vectors


def read_raw(path):
    """Vectors of an ngspice ASCII raw file of real values, by name, time first."""
    path = Path(path)
    lines = path.read_text().splitlines()

    # header up to the variable list
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path}: not an ngspice ASCII raw file") from None
    names = [line.split()[1] for line in lines[start:start + count] if len(line.split()) >= 3]
    if len(names) != count or values_at != start + count or count < 2:
        raise ValueError(f"{path}: variable list does not match its count")
    if names[0] != "time" or len(set(names)) != count:
        raise ValueError(f"{path}: time is not the first vector, or a name repeats")

    # point blocks: an index and time, then one value a line
    fields = " ".join(lines[values_at + 1:]).split()
    if len(fields) != points * (count + 1):
        raise ValueError(f"{path}: {len(fields)} numbers where {points} points of {count} vectors need {points * (count + 1)}")
    try:
        table = np.array(fields, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if np.any(table[:, 0] != np.arange(points)):
        raise ValueError(f"{path}: point indices out of order")
    data = table[:, 1:]
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: value that is not finite")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise ValueError(f"{path}: time falls between points")
    data = data[np.append(steps > 0, True)]
    return {name: data[:, column] for column, name in enumerate(names)}


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level on the given edge, interpolated between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("time and value vectors differ in shape")
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def phase_errors(t, ref, fb, level_ref, level_fb):
    """Each fb rising edge minus the nearest ref rising edge, positive when fb lags."""
    ref_edges = crossings(t, ref, level_ref, "rise")
    fb_edges = crossings(t, fb, level_fb, "rise")
    if len(ref_edges) < 2:
        raise ValueError("fewer than two reference edges")
    if len(fb_edges) == 0:
        raise ValueError("no feedback edge")

    # Drop fb edges beyond half a period outside the reference record, since their nearest edge is missing.
    half_period = 0.5 * np.median(np.diff(ref_edges))
    inside = (fb_edges >= ref_edges[0] - half_period) & (fb_edges <= ref_edges[-1] + half_period)
    fb_edges = fb_edges[inside]
    if len(fb_edges) == 0:
        raise ValueError("no feedback edge inside the reference record")

    nearest = np.abs(fb_edges[:, None] - ref_edges[None, :]).argmin(axis=1)
    return fb_edges - ref_edges[nearest]


def settle_phase(errors, last=20):
    """Largest magnitude of the phase error over the last reference cycles."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < last:
        raise ValueError(f"{len(errors)} cycles where {last} are needed")
    if not np.all(np.isfinite(errors[-last:])):
        raise ValueError("phase error that is not finite")
    return float(np.max(np.abs(errors[-last:])))


def count_errors(t, osc_diff, t_fb_edges, n):
    """Largest |oscillator cycles in one divided cycle - n| over consecutive fb rising edges.

    Each divided cycle's length is divided by the mean oscillator period inside it and rounded, so a
    feedback edge that drifts across an oscillator crossing as the divider delay settles is not taken
    for a lost or extra cycle, while a divider that drops or adds an edge still shows.
    """
    t = np.asarray(t, dtype=float)
    t_fb_edges = np.asarray(t_fb_edges, dtype=float)
    if len(t_fb_edges) < 2:
        raise ValueError("fewer than two feedback edges")
    if t_fb_edges[0] < t[0] or t_fb_edges[-1] > t[-1]:
        raise ValueError("feedback edges outside the oscillator record")
    osc_edges = crossings(t, osc_diff, 0.0, "rise")
    errors = []
    for start, end in zip(t_fb_edges[:-1], t_fb_edges[1:]):
        inside = osc_edges[(osc_edges >= start) & (osc_edges < end)]
        if len(inside) < 2:
            raise ValueError(f"fewer than two oscillator cycles between feedback edges at {start} and {end} s")
        period = (inside[-1] - inside[0]) / (len(inside) - 1)
        errors.append(abs(round((end - start) / period) - n))
    return int(max(errors))


def slip_count(ref_edges, fb_edges):
    """Feedback edges missing or extra against one for each reference edge.

    Each reference edge owns the window of one reference period centred on it, and every window
    must hold exactly one feedback edge.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(ref_edges) < 2:
        raise ValueError("fewer than two reference edges")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(fb_edges) <= 0):
        raise ValueError("edge times must rise")
    half = 0.5 * np.median(np.diff(ref_edges))
    bounds = np.concatenate(([ref_edges[0] - half], 0.5 * (ref_edges[1:] + ref_edges[:-1]), [ref_edges[-1] + half]))
    counts = np.histogram(fb_edges, bins=bounds)[0]
    return int(np.sum(np.abs(counts - 1)))


def lead_phase(ref_edges, fb_edges, period):
    """Largest |fb - ref| over reference edges that must each own exactly one feedback edge within half a period."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(ref_edges) == 0:
        raise ValueError("no reference edge")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(fb_edges) <= 0):
        raise ValueError("edge times must rise")
    if not np.isfinite(period) or period <= 0.0:
        raise ValueError(f"period {period} is not a positive time")
    errors = []
    for edge in ref_edges:
        near = fb_edges[np.abs(fb_edges - edge) < 0.5 * period]
        if len(near) != 1:
            raise ValueError(f"{len(near)} feedback edges within half a period of the reference edge at {edge} s")
        errors.append(near[0] - edge)
    return float(np.max(np.abs(errors)))


def correction_ratio(measured_delta, model_delta):
    """Measured over modelled change of vctrl, negative when of the wrong sign."""
    if not np.isfinite(model_delta) or model_delta == 0.0:
        raise ValueError(f"model correction {model_delta} gives no ratio")
    if not np.isfinite(measured_delta):
        raise ValueError(f"measured correction {measured_delta} is not finite")
    return measured_delta / model_delta


def model_error_pct(measured_errors, model_errors, step):
    """Largest difference between measured and modelled phase errors, as a share of the step in %."""
    measured_errors = np.asarray(measured_errors, dtype=float)
    model_errors = np.asarray(model_errors, dtype=float)
    if measured_errors.shape != model_errors.shape or measured_errors.size == 0:
        raise ValueError("measured and model errors differ in length or are empty")
    if not np.isfinite(step) or step == 0.0:
        raise ValueError(f"step {step} gives no share")
    difference = np.abs(measured_errors - model_errors)
    if not np.all(np.isfinite(difference)):
        raise ValueError("phase error that is not finite")
    return float(100.0 * np.max(difference) / abs(step))


def window_samples(t, v, start, end):
    """The record's times and values from start to end, with both ends interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not t[0] <= start < end <= t[-1]:
        raise ValueError(f"window {start} to {end} is not inside the record {t[0]} to {t[-1]}")
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    return times, np.interp(times, t, v)


def supply_power(t, i_supply, vdd, t_from, t_to):
    """Average power drawn from a supply whose ngspice current i(vsource) is negative when it delivers."""
    times, currents = window_samples(t, i_supply, t_from, t_to)
    charge = np.sum(0.5 * (currents[1:] + currents[:-1]) * np.diff(times))
    return float(-vdd * charge / (t_to - t_from))


def cycle_mean(t, v, edges, t_end, cycles):
    """Mean of v over the last whole oscillator cycles that end before t_end, so the ripple at the
    oscillator frequency and its harmonics averages out."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    edges = np.asarray(edges, dtype=float)
    before = edges[edges <= t_end]
    if len(before) < cycles + 1:
        raise ValueError(f"fewer than {cycles} oscillator cycles before {t_end} s")
    start, end = before[-cycles - 1], before[-1]
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.interp(times, t, v)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (end - start))


def mean_frequency(edges):
    """Average frequency from a run of edges of one kind."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise ValueError("fewer than two edges")
    return (len(edges) - 1) / (edges[-1] - edges[0])


@dataclass(frozen=True)
class DelayFit:
    delay: float
    spread: float
    count: int


def fit_delay(input_edges, output_edges, ratio, first_input=0):
    """Delay from the input edge that triggers each output edge, counting ratio input edges per output edge.

    Output edge k pairs with input edge first_input + k ratio. The delay is their mean
    difference (the least-squares constant) and the spread its peak-to-peak variation.
    """
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    paired = first_input + ratio * np.arange(len(output_edges))
    usable = paired < len(input_edges)
    if not np.any(usable):
        raise ValueError("no output edge has its input edge in the record")
    delays = output_edges[usable] - input_edges[paired[usable]]
    if np.any(delays <= 0):
        raise ValueError("an output edge comes before the input edge that triggers it")
    return DelayFit(delay=float(np.mean(delays)), spread=float(np.ptp(delays)), count=int(np.sum(usable)))
