#!/usr/bin/env python3
"""Spremo loop runs from the pump's top"""

import argparse
import re
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import loop as loopmodel  # noqa: E402
from model import sequence  # noqa: E402
from scripts import measure  # noqa: E402
from scripts.fits import (CONTROL_WINDOW, FIT_BENCHES, FIT_OVERRIDES, MODES, PUMP_LABELS, fit_modes,  # noqa: E402
                          label_volts)
from scripts.spice import (Setting, SimulationFailed, bench_text, characterise_blocks, figure,  # noqa: E402
                           print_figures, read_log, run_deck, run_parallel)

EVEN = next(mode for mode in MODES if mode.name == "even")
# The pump's top: the sources lose their current within about 10 mV of vdd12, where a band that is too slow
# leaves vctrl.
TOP_BELOW_SUPPLY = 0.01
RAIL_CODE = 0
OPERATING_POINT_NUDGES = (0.5e-3, -0.5e-3, 1e-3, -1e-3)

# Two starts at code 0: the reference begins just after the first feedback edge, so the detector starts in
# its down state, or it runs freely from 1 ns, ahead of the first feedback edge, so the detector starts in
# its up state. The target code has the first start and more cycles, because its frequency offset is smaller
# and one beat lasts longer.
STARTS = {"feedback": {"ref_lag": 50e-12, "ref_free": 0, "ref_cycles": 18},
          "free": {"ref_free": 1, "ref_cycles": 16}}
TARGET_START = {"ref_lag": 50e-12, "ref_free": 0, "ref_cycles": 26}

NODES = {"ref": "v(ref)", "fb": "v(xpll.fb)", "vctrl": "v(xpll.vctrl)", "cpout": "v(xpll.cpout)",
         "mid": "v(xpll.xlf.mid)", "oscp": "v(xpll.ap)", "oscn": "v(xpll.an)", "up": "v(xpll.up)",
         "dn": "v(xpll.dn)", "nb": "v(xpll.xcp.nb)", "vrep": "v(xpll.xcp.vrep)", "dump": "v(xpll.xcp.dump)",
         "tap": "v(xpll.xcp.hn)"}

# vctrl and the pump node carry ripple at the oscillator frequency, so they are read as a mean over
# whole oscillator cycles.
AVERAGED_CYCLES = 5
FEEDBACK_LEVEL = 0.5
UP_STATE_LEAST = 3
AGREEMENT = 0.3


def say(text):
    print(f"rail: {text}", flush=True)


# Edges and the divider chain

@dataclass(frozen=True)
class Edges:
    ref: np.ndarray
    fb: np.ndarray
    osc: np.ndarray


def run_edges(data, vdd):
    t = data["time"]
    return Edges(ref=measure.crossings(t, data[NODES["ref"]], 0.5 * vdd, "rise"),
                 fb=measure.crossings(t, data[NODES["fb"]], FEEDBACK_LEVEL, "rise"),
                 osc=measure.crossings(t, data[NODES["oscp"]] - data[NODES["oscn"]], 0.0, "rise"))


def chain_ratio(osc_edges, fb_edges):
    """Oscillator cycles per feedback period, from the oscillator edges between the first and last feedback edge."""
    osc_edges = np.asarray(osc_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < 2:
        raise ValueError("fewer than two feedback edges")
    inside = osc_edges[(osc_edges >= fb_edges[0]) & (osc_edges <= fb_edges[-1])]
    if inside.size < 2:
        raise ValueError("no oscillator edges between the feedback edges")
    return measure.mean_frequency(inside) / measure.mean_frequency(fb_edges)


def feedback_ratio(ref_edges, fb_edges):
    """Feedback over reference frequency, above 1 when the feedback runs fast."""
    return measure.mean_frequency(fb_edges) / measure.mean_frequency(ref_edges)


def slip_cycles(ref_edges, fb_edges):
    """Indices k of the reference cycles from edge k to edge k + 1 that hold other than one feedback edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < 2 or np.any(np.diff(ref_edges) <= 0):
        raise ValueError("fewer than two reference edges, or edges out of order")
    counts = np.histogram(np.asarray(fb_edges, dtype=float), bins=ref_edges)[0]
    return np.nonzero(counts != 1)[0]


def beat_window(ref_edges, fb_edges):
    """Reference edges that start and end the run's whole beats.

    The run starts its reference just after a feedback edge, so each beat of the detector's frequency offset
    starts at edge 0 or just after a slip, where the pulse is short again.
    """
    slips = slip_cycles(ref_edges, fb_edges)
    if slips.size == 0:
        raise ValueError("the run holds no slip, so no whole beat of the detector")
    return 0, int(slips[-1] + 1)


# Rates and charges

def level_at(t, v, when):
    return float(np.interp(when, t, v))


def control_mean(t, v, osc_edges, when):
    """Mean over the whole oscillator cycles that end before `when`."""
    return measure.cycle_mean(t, v, osc_edges, when, AVERAGED_CYCLES)


def on_time(t, v, level, start, end):
    """Time that v spends above level between start and end, with the crossings interpolated."""
    times, values = measure.window_samples(t, v, start, end)
    values = values - level
    spans = np.diff(times)
    both = (values[:-1] >= 0) & (values[1:] >= 0)
    total = np.sum(spans[both])

    # add the part above the level of each span that crosses it
    crossing = (values[:-1] >= 0) != (values[1:] >= 0)
    share = values[:-1][crossing] / (values[:-1][crossing] - values[1:][crossing])
    above_first = values[:-1][crossing] >= 0
    total += np.sum(np.where(above_first, share, 1 - share) * spans[crossing])
    return float(total)


def pulse_widths(t, v, level):
    """Width of every whole pulse above level, from each rising crossing to the falling crossing after it."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    widths = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if not widths:
        raise ValueError("no whole pulse in the record")
    return np.array(widths)


def edge_bracket(ref_edges, fb_edges, dn_rises, dn_falls, end, settle=0.7e-9):
    """Largest delay after the last reference edge of a feedback edge that the detector lost, and the least
    delay above it of one that started a down state.

    A lost edge raises no down pulse within `settle`; a kept one raises a down pulse that lasts longer than
    `settle`, which tells it from the short down pulse of a reset. Edges within twice `settle` of the record's end
    are left out.
    """
    lost, kept = [], []
    for edge in np.asarray(fb_edges, dtype=float):
        before = ref_edges[ref_edges <= edge]
        if before.size == 0 or edge + 2 * settle > end:
            continue
        delay = edge - before[-1]
        rises = dn_rises[(dn_rises > edge) & (dn_rises < edge + settle)]
        if rises.size == 0:
            lost.append(delay)
            continue
        falls = dn_falls[dn_falls > rises[0]]
        if (falls[0] if falls.size else end) - rises[0] > settle:
            kept.append(delay)
    if not lost:
        raise ValueError("the detector lost no feedback edge")
    above = [delay for delay in kept if delay > max(lost)]
    if not above:
        raise ValueError("no kept feedback edge came later after its reference edge than the lost ones")
    return max(lost), min(above)


@dataclass(frozen=True)
class Capacitors:
    """The filter's capacitors by node: C1 on its own node, C2 on the pump node, C3 and the varactor gates on vctrl."""
    c1: float
    c2: float
    c3: float

    @property
    def total(self):
        return self.c1 + self.c2 + self.c3


def filter_charge(capacitors, start, end):
    """Charge into the filter between two states given as (C1 node, pump node, vctrl)."""
    moved = np.asarray(end, dtype=float) - np.asarray(start, dtype=float)
    return capacitors.c1 * moved[0] + capacitors.c2 * moved[1] + capacitors.c3 * moved[2]


def up_current(charges, up_times):
    """Up current from the charge and up time of cycles in the detector's up state, as their least-squares slope.

    Each such cycle has the same short down pulse of the reset, which the intercept takes.
    """
    charges = np.asarray(charges, dtype=float)
    up_times = np.asarray(up_times, dtype=float)
    if charges.shape != up_times.shape or charges.size < UP_STATE_LEAST:
        raise ValueError(f"the up current needs {UP_STATE_LEAST} cycles or more in the up state")
    if np.ptp(up_times) <= 0:
        raise ValueError("the up-state cycles have one up time, which gives no slope")
    slope, _ = np.polyfit(up_times, charges, 1)
    return float(slope)


def period_points(t, osc_edges, vctrl, fb_edges):
    """Mean vctrl and oscillator frequency over the whole oscillator cycles of each feedback period."""
    volts, hertz = [], []
    for start, end in zip(fb_edges[:-1], fb_edges[1:]):
        inside = osc_edges[(osc_edges >= start) & (osc_edges <= end)]
        if inside.size < 3:
            raise ValueError(f"fewer than three oscillator edges in the feedback period at {start} s")
        volts.append(measure.cycle_mean(t, vctrl, inside, inside[-1], inside.size - 1))
        hertz.append(measure.mean_frequency(inside))
    return np.array(volts), np.array(hertz)


def own_tuning(volts, hertz):
    """Cubic through the run's own points. Above the control window the frequency bends over, so a line would
    miss the beat of the detector by more than the comparison allows."""
    try:
        return loopmodel.Tuning.fit(volts, hertz)
    except ValueError as failure:
        raise ValueError(f"the run's own oscillator points give no tuning: {failure}") from None


# One run's figures

@dataclass(frozen=True)
class RunState:
    """What the model needs from a run: its first reference edge and the state there, the first feedback
    edge against it, the window's reference edges and the filter at them, and the oscillator's own points."""
    edges: Edges
    first: int
    start: np.ndarray
    e0: float
    window: tuple
    window_states: tuple
    volts: np.ndarray
    hertz: np.ndarray


def filter_state(t, data, osc_edges, when):
    return np.array([level_at(t, data[NODES["mid"]], when), control_mean(t, data[NODES["cpout"]], osc_edges, when),
                     control_mean(t, data[NODES["vctrl"]], osc_edges, when)])


def run_state(data, vdd, ref_free):
    """Start, window and own points of one run. The free start is read over every reference cycle it ran."""
    t = data["time"]
    edges = run_edges(data, vdd)
    if edges.ref.size < 4 or edges.fb.size < 4:
        raise SimulationFailed("the run has fewer than four reference or feedback edges")
    window = (0, edges.ref.size - 1) if ref_free else beat_window(edges.ref, edges.fb)

    # Start the model at the last reference edge before the first feedback edge, or at the first reference
    # edge when the feedback came first. The detector stays in its up state until then in either case.
    first = max(0, int(np.searchsorted(edges.ref, edges.fb[0])) - 1)
    if window[0] < first:
        raise SimulationFailed("the run's window starts before the detector has seen a feedback edge")
    volts, hertz = period_points(t, edges.osc, data[NODES["vctrl"]], edges.fb)
    return RunState(edges=edges, first=first, start=filter_state(t, data, edges.osc, edges.ref[first]),
                    e0=float(edges.fb[0] - edges.ref[first]), window=window,
                    window_states=tuple(filter_state(t, data, edges.osc, edges.ref[index]) for index in window),
                    volts=volts, hertz=hertz)


def run_figures(data, vdd, state, capacitors, icp, ref_free):
    """Chain check, pull-out rates, detector duty and the pump's state over the run's window."""
    t = data["time"]
    edges = state.edges
    begin, end = (edges.ref[index] for index in state.window)
    span = end - begin
    before, after = state.window_states
    charge = filter_charge(capacitors, before, after)
    down = on_time(t, data[NODES["dn"]], 0.5 * vdd, begin, end)
    if down <= 0:
        raise SimulationFailed("the detector gave no down pulse in the run's window")
    up = on_time(t, data[NODES["up"]], 0.5 * vdd, begin, end)
    inside = (t >= begin) & (t <= end)
    ratio = feedback_ratio(edges.ref, edges.fb)
    t_window = t[inside]
    widths = pulse_widths(t_window, data[NODES["dn"]][inside], 0.5 * vdd)
    period = span / (state.window[1] - state.window[0])
    lost, kept = edge_bracket(edges.ref, edges.fb, measure.crossings(t, data[NODES["dn"]], 0.5 * vdd, "rise"),
                              measure.crossings(t, data[NODES["dn"]], 0.5 * vdd, "fall"), t[-1])
    figures = {
        "chain_ratio": chain_ratio(edges.osc, edges.fb),
        "count_error": measure.count_errors(t, data[NODES["oscp"]] - data[NODES["oscn"]], edges.fb, EVEN.ratio),
        "feedback_over_reference": ratio,
        "feedback_faster": float(ratio > 1),
        "oscillator_start_ghz": 1e-9 * state.hertz[0],
        "oscillator_end_ghz": 1e-9 * state.hertz[-1],
        "first_fb_ns": 1e9 * edges.fb[0],
        "first_ref_ns": 1e9 * edges.ref[0],
        "window_start_ns": 1e9 * begin,
        "window_end_ns": 1e9 * end,
        "window_slips": float(slip_cycles(edges.ref[state.window[0]:state.window[1] + 1], edges.fb).size),
        "mid_start_v": before[0],
        "vctrl_start_v": before[2],
        "vctrl_end_v": after[2],
        "mid_rate_mv_per_ns": 1e-6 * (after[0] - before[0]) / span,
        "vctrl_rate_mv_per_ns": 1e-6 * (after[2] - before[2]) / span,
        "cpout_rate_mv_per_ns": 1e-6 * (after[1] - before[1]) / span,
        "icp_over_c1_mv_per_ns": 1e-6 * icp / capacitors.c1,
        "dn_duty": down / span,
        "up_duty": up / span,
        "filter_current_ua": 1e6 * charge / span,
        "filter_rate_mv_per_ns": 1e-6 * charge / span / capacitors.total,
        "dn_pulse_max_ns": 1e9 * float(np.max(widths)),
        "detector_reach": float(np.max(widths)) / period,
        "lost_fb_max_ps": 1e12 * lost,
        "kept_fb_min_ps": 1e12 * kept,
        "down_current_ua": -1e6 * charge / down,
        "icp_bench_ua": 1e6 * icp,
        "nb_mean_v": float(np.mean(data[NODES["nb"]][inside])),
        "vrep_mean_v": float(np.mean(data[NODES["vrep"]][inside])),
        "dump_mean_v": float(np.mean(data[NODES["dump"]][inside])),
        "tap_gate_max_v": float(np.max(data[NODES["tap"]])),
    }
    figures["mid_rate_over_icp_c1"] = -figures["mid_rate_mv_per_ns"] / figures["icp_over_c1_mv_per_ns"]
    figures["filter_current_over_icp"] = -figures["filter_current_ua"] / figures["icp_bench_ua"]
    if ref_free:
        figures |= up_state_figures(t, data, vdd, state, capacitors)
    return figures


def up_state_figures(t, data, vdd, state, capacitors):
    """The free start's cycles in the detector's up state: how many there are and the up current at the top.

    Each cycle is read between points 1 ns ahead of its reference edges, where no pulse is on.
    """
    edges = state.edges
    charges, up_times, spans = [], [], []
    for begin, end in zip(edges.ref[state.first + 1:-1], edges.ref[state.first + 2:]):
        start, stop = begin - 1e-9, end - 1e-9
        up = on_time(t, data[NODES["up"]], 0.5 * vdd, start, stop)
        down = on_time(t, data[NODES["dn"]], 0.5 * vdd, start, stop)
        if up < 2 * down:
            break
        charges.append(filter_charge(capacitors, filter_state(t, data, edges.osc, start),
                                     filter_state(t, data, edges.osc, stop)))
        up_times.append(up)
        spans.append((start, stop))
    current = up_current(charges, up_times)
    first, last = spans[0][0], spans[-1][1]
    moved = level_at(t, data[NODES["mid"]], last) - level_at(t, data[NODES["mid"]], first)
    return {"up_state_cycles": float(len(charges)), "up_current_top_ua": 1e6 * current,
            "up_state_mid_rate_mv_per_ns": 1e-6 * moved / (last - first)}


# Model

def compliance(cp, vdd):
    """Pump currents of the even setting over the control window from the pump bench, beyond it to the supply.

    The sources have no headroom at the supply, so their current falls to zero there; the sinks keep the
    current of the window's top edge, as the run from the pump's top shows.
    """
    volts = [label_volts(label) for label in PUMP_LABELS]
    up = [1e-6 * figure(cp, f"cp_up_ua_even_{label}") for label in PUMP_LABELS]
    down = [1e-6 * figure(cp, f"cp_dn_ua_even_{label}") for label in PUMP_LABELS]
    return loopmodel.PumpCompliance(volts=(*volts, vdd), up=(*up, 0.0), down=(*down, down[-1]))


def model_window(loop, state):
    """The model's filter at the ends of the run's window, from the run's start and the oscillator's own points."""
    model = replace(loop, tuning=own_tuning(state.volts, state.hertz))
    begin, end = (index - state.first for index in state.window)
    before, after = sequence.filter_at_edges(model, state.start, state.e0, (begin, end))
    return before, after, (end - begin) * model.period


def comparison(name, loop, state, measured):
    """The model's mean filter current and node rates over one run's window, beside the run's, and their ratios.

    The mean current is judged, because the nodes at the window's ends sit on the beat's sawtooth of the drop
    across R1, which moves their rates and not the charge.
    """
    before, after, span = model_window(loop, state)
    lf = loop.filter
    current = filter_charge(Capacitors(c1=lf.c1, c2=lf.c2, c3=lf.c3), before, after) / span
    run_current = 1e-6 * measured["filter_current_ua"]
    ratio = current / run_current
    verdict = "within" if abs(ratio - 1) <= AGREEMENT else "more than"
    say(f"{name} run: the model's mean pump current is {ratio:.3f} times the run's, {verdict} "
        f"{100 * AGREEMENT:.0f}% of it")
    mid = (after[0] - before[0]) / span
    vctrl = (after[2] - before[2]) / span
    return {f"{name}_model_current_ua": 1e6 * current, f"{name}_run_current_ua": 1e6 * run_current,
            f"{name}_model_over_run_current": ratio,
            f"{name}_model_mid_rate_mv_per_ns": 1e-6 * mid,
            f"{name}_model_over_run_mid": 1e-6 * mid / measured["mid_rate_mv_per_ns"],
            f"{name}_model_vctrl_rate_mv_per_ns": 1e-6 * vctrl,
            f"{name}_model_over_run_vctrl": 1e-6 * vctrl / measured["vctrl_rate_mv_per_ns"]}


def tuning_above(window, state, edge, points=8, clearance=0.01):
    """The target code's tuning: the window's fit up to its edge, then the run's own cubic over the span that
    the run covers above the edge."""
    own = own_tuning(state.volts, state.hertz)
    low, high = max(float(np.min(state.volts)), edge + clearance), float(np.max(state.volts))
    if high - low < 0.1:
        raise SimulationFailed(f"the target-code run covers only {low:.3f} to {high:.3f} V above the control window")
    volts = np.linspace(low, high, points)
    return sequence.RailTuning(window=window, edge=edge, volts=tuple(volts), hertz=tuple(own.frequency(volts)))


# Runs

def header_vdd(header):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.]+)", Path(header).read_text(), re.M)
    if not match:
        raise SimulationFailed(f"{header} sets no vdd")
    return float(match[1])


def pump_top(setting):
    return setting.vdd - TOP_BELOW_SUPPLY


def rail_deck(setting, name, code, start):
    overrides = {"band": code, "v_start": pump_top(setting)} | start
    nudges = [{"v_start": pump_top(setting) + step} for step in OPERATING_POINT_NUDGES]
    printed, folder = run_deck(setting, name, bench_text("loop_rail"), overrides, nudges=nudges)
    names = [NODES[node] for node in NODES]
    return printed, measure.read_wrdata(folder / "run.dat", names)


def read_rail(setting, name):
    """A finished run's printed figures and record, failing when it was never run."""
    folder = setting.folder / name
    if not (folder / "run.log").is_file() or not (folder / "run.dat").is_file():
        raise SimulationFailed(f"no run {name} in {setting.folder}: run make rail-pullout first")
    printed = read_log((folder / "run.log").read_text(), f"{name} (log {folder / 'run.log'})")
    return printed, measure.read_wrdata(folder / "run.dat", [NODES[node] for node in NODES])


def capacitors_of(blocks, vctrl):
    lf = blocks["lf_ac"]
    volts = [label_volts(label) for label in PUMP_LABELS]
    cin = np.interp(vctrl, volts, [figure(blocks["vco_cin"], f"even_cin_v{label}_pf") for label in PUMP_LABELS])
    return Capacitors(c1=1e-12 * figure(lf, "lf_c1_pf"), c2=1e-12 * figure(lf, "lf_c2_pf"),
                      c3=1e-12 * (figure(lf, "lf_c3_pf") + cin))


def pullout(setting):
    """Both starts at code 0 from the pump's top, with the pump bench's current and the filter beside them."""
    blocks = characterise_blocks(setting, ("cp", "lf_ac", "vco_cin"), FIT_OVERRIDES)
    jobs = [(name, rail_deck, (setting, f"rail_{name}", RAIL_CODE, start)) for name, start in STARTS.items()]
    results = run_parallel(jobs, workers=len(jobs))
    capacitors = capacitors_of(blocks, pump_top(setting))
    icp = 1e-6 * figure(blocks["cp"], "cp_dn_ua_even_080")
    figures = {"c1_pf": 1e12 * capacitors.c1, "c2_pf": 1e12 * capacitors.c2,
               "c3_with_oscillator_pf": 1e12 * capacitors.c3}
    for name, start in STARTS.items():
        _, data = results[name]
        state = run_state(data, setting.vdd, start["ref_free"])
        figures |= {f"{name}_{key}": value for key, value in
                    run_figures(data, setting.vdd, state, capacitors, icp, start["ref_free"]).items()}
    return figures


def recovery(setting):
    """The model against the runs from the pump's top, and its recovery to lock at the target code."""
    blocks = characterise_blocks(setting, FIT_BENCHES, FIT_OVERRIDES)
    fitted = fit_modes(blocks)["even"]
    capacitors = capacitors_of(blocks, pump_top(setting))
    icp = 1e-6 * figure(blocks["cp"], "cp_dn_ua_even_080")

    # Measure the code-0 runs again from their records. The detector's blind time is taken from the run that
    # starts on the feedback, half way between the latest lost and the earliest kept feedback edge.
    runs = {}
    for name, start in STARTS.items():
        _, data = read_rail(setting, f"rail_{name}")
        state = run_state(data, setting.vdd, start["ref_free"])
        runs[name] = state, run_figures(data, setting.vdd, state, capacitors, icp, start["ref_free"])
    bracket = runs["feedback"][1]
    blind = 0.5e-12 * (bracket["lost_fb_max_ps"] + bracket["kept_fb_min_ps"])
    loop = replace(fitted.loop, compliance=compliance(blocks["cp"], setting.vdd), blind=blind)
    say(f"target code {fitted.code}, lock at {float(loop.lock_voltage()):.4f} V, detector blind for "
        f"{1e12 * blind:.0f} ps")
    figures = {"target_code": fitted.code, "lock_v": float(loop.lock_voltage()), "detector_blind_ps": 1e12 * blind}

    # the target code's own run from the top, which also gives its tuning above the window
    _, data = rail_deck(setting, "rail_target", fitted.code, TARGET_START)
    state = run_state(data, setting.vdd, 0)
    runs["target"] = state, run_figures(data, setting.vdd, state, capacitors, icp, 0)
    figures |= {f"target_{key}": value for key, value in runs["target"][1].items()}
    # Compare the model with each run, and the model as the lock-time figures use it (its pump fixed at the
    # lock voltage's current, an ideal detector) and with an ideal detector alone.
    for name, (state, measured) in runs.items():
        figures |= comparison(name, loop, state, measured)
        for label, changed in (("fixed", fitted.loop), ("ideal", replace(loop, blind=0.0))):
            other = comparison(f"{name}_{label}", changed, state, measured)
            figures[f"{name}_{label}_over_run_current"] = other[f"{name}_{label}_model_over_run_current"]

    # recovery to lock from the top in the model
    tuning = tuning_above(loop.tuning, runs["target"][0], CONTROL_WINDOW[1])
    result = sequence.rail_recovery(replace(loop, tuning=tuning), pump_top(setting))
    figures |= {"top_frequency_ghz": 1e-9 * float(tuning.frequency(pump_top(setting))),
                "recovery_settle_us": 1e6 * result.settle, "recovery_worst_phase": result.phase,
                "recovery_mid_rate_mv_per_ns": 1e-6 * result.mid_rate,
                "recovery_vctrl_rate_mv_per_ns": 1e-6 * result.vctrl_rate}
    figures |= {f"recovery_settle_phase{index}_us": 1e6 * settle for index, settle in enumerate(result.settles)}
    for name in ("feedback", "target"):
        run_mid = runs[name][1]["mid_rate_mv_per_ns"]
        figures[f"{name}_mid_rate_mv_per_ns"] = run_mid
        figures[f"recovery_over_{name}_mid"] = 1e-6 * result.mid_rate / run_mid
    return figures


COMMANDS = {"pullout": pullout, "recovery": recovery}


def main():
    parser = argparse.ArgumentParser(description="Spremo loop runs from the pump's top")
    parser.add_argument("command", choices=sorted(COMMANDS))
    parser.add_argument("--corner", required=True)
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--dir", required=True)
    arguments = parser.parse_args()
    setting = Setting(arguments.corner, Path(arguments.header).resolve(), Path(arguments.netlist).resolve(),
                      Path(arguments.dir).resolve(), header_vdd(arguments.header))
    start = time.monotonic()
    try:
        figures = COMMANDS[arguments.command](setting)
    except (SimulationFailed, ValueError, KeyError, OSError) as failure:
        print(f"rail: simulation failed: {failure}", file=sys.stderr, flush=True)
        return 1
    print_figures(figures)
    say(f"{arguments.command} finished at {setting.corner} in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
