"""Spremo lock runs"""

import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import loop as loopmodel  # noqa: E402
from scripts import measure  # noqa: E402
from scripts.fits import (FIT_BENCHES, MODES, REFERENCE_HZ, fit_figures, fit_modes, lock_voltage,  # noqa: E402
                          searched_overrides)
from scripts.search_runs import searched_codes  # noqa: E402
from scripts.spice import (WORKERS, SimulationFailed, bench_text, block_figures,  # noqa: E402
                           characterise_blocks, figure, print_figures, run_deck, run_parallel, say)

STEP_S = 200e-12
OPERATING_POINT_NUDGES = (0.5e-3, -0.5e-3, 1e-3, -1e-3, 1.5e-3, -1.5e-3)
REFERENCE_EDGE_S = 20e-12
STEPS_PER_CYCLE = 50

# Settling run
# The filter zero (R1 C1, 300 to 460 ns over the corners) leaves a slow tail, so the length comes from the
# model. With the oscillator gain at 0.9 of its fit, the model's last 20 cycles and the run's static offset
# must stay 4 ps inside the 20 ps row at every corner. With the single-mirror oscillator tail 0.65 us leaves
# 5.6 ps at fast in odd mode, and 0.6 us 3.0 ps.
SETTLE_S = 0.65e-6
SETTLED_CYCLES = 20
SETTLE_LIMIT_S = 20e-12
SLOW_GAIN = 0.9

# The oscillator gives its phase divided by the ratio, so the feedback edge needs no oscillator cycle
# resolved and the coarse step follows the reference cycle. Around each feedback edge, and in the short start
# run that measures the oscillator's own frequency, the step stays at 40 a cycle of the oscillator.
SETTLE_STEPS_PER_CYCLE = 200
FINE_STEPS_PER_CYCLE = 40

# Ten-cycle and swap runs
TEN_CYCLES = 10
LEAD_CYCLES = 3
AVERAGED_CYCLES = 5
TEN_CYCLE_STEPS_S = (200e-12, 300e-12, 400e-12, 600e-12, 800e-12)
LEAST_CORRECTION_V = 1e-3

# The reference meets the first three feedback edges, because the divider chain's first period is irregular and
# the second edge's late reference takes the swing's charge off C2 and C3. The run ends itself after the ten
# cycles, and its stop time only bounds a run whose chain gives no edge.
MET_EDGES = 3
TRIM_EDGE = 2
TRIM_LIMIT_S = 0.25 / REFERENCE_HZ
WINDOW_CYCLES = 12
ONE_START_LIMIT_S = 8e-9 + (MET_EDGES + LEAD_CYCLES + TEN_CYCLES + 2) / REFERENCE_HZ
PERIOD_AGREEMENT_S = 0.05e-12


def settings_of(mode, code=None):
    values = {"mode_even": mode.even, "icp_even": mode.icp_even, "ratio": mode.ratio, "div_sel_8": mode.div_sel_8}
    if code is not None:
        values["band"] = code
    return values


def oscillator_settings(fitted, tuning=None):
    """Parameters of the behavioural oscillator and dividers for one fitted mode."""
    tuning = tuning or fitted.loop.tuning
    return {"v0": tuning.v0, "f0": tuning.f0, "k1": tuning.k1, "k2": tuning.k2, "k3": tuning.k3,
            "leak": fitted.loop.leak, "cin": fitted.cin, "div_delay": fitted.delay}


def time_step(mode, steps=STEPS_PER_CYCLE):
    return 1 / (steps * mode.ratio * REFERENCE_HZ)


def nudges_of(voltage):
    return [{"v_start": voltage + step} for step in OPERATING_POINT_NUDGES]


# Settling run

def settling_run(setting, mode, fitted, steps=SETTLE_STEPS_PER_CYCLE, fine=FINE_STEPS_PER_CYCLE, length=SETTLE_S):
    """Behavioural oscillator and divider around the transistor loop, stepped by 200 ps.

    steps is the number of time steps a reference cycle, and fine the number an oscillator cycle around
    each feedback edge.
    """
    loop = fitted.loop
    deck = bench_text("loop_settle")
    v_start = float(loop.lock_voltage())
    period = 1 / REFERENCE_HZ
    params = settings_of(mode) | oscillator_settings(fitted) | {"v_start": v_start, "tstep": period / steps,
                                                                "fine_step": time_step(mode, fine)}

    # Find the first feedback edge and the oscillator's simulated frequency with the pump off and no reference.
    pre = params | {"cp_on": 0, "ref_delay": 20e-9, "tstop": 2 * period, "record_oscillator": 1,
                    "tstep": time_step(mode, fine)}
    _, folder = run_deck(setting, f"settle_{mode.name}_start", deck, pre, nudges=nudges_of(v_start))
    data = measure.read_wrdata(folder / "settle.dat", ["v(fb)", "v(oscp)", "v(oscn)"])
    fb_edges = measure.crossings(data["time"], data["v(fb)"], 0.5, "rise")
    osc_edges = measure.crossings(data["time"], data["v(oscp)"] - data["v(oscn)"], 0.0, "rise")
    if len(fb_edges) == 0 or len(osc_edges) < mode.ratio:
        raise SimulationFailed(f"settling start run in {mode.name} mode gave no feedback edge")
    simulated = measure.mean_frequency(osc_edges[osc_edges < fb_edges[0]])
    scale = float(loop.tuning.frequency(v_start)) / simulated

    # Step the loop by 200 ps: the reference starts that far ahead of the first feedback edge. The phase
    # detector idles until then, so the pump stays on from the operating point and adds no start transient.
    # The scaled oscillator reaches each count sooner by the scale, so the edge is moved to match.
    first_ref = (fb_edges[0] - fitted.delay) / scale + fitted.delay - STEP_S
    run = params | oscillator_settings(fitted, loop.tuning.scaled(scale)) | {
        "ref_delay": first_ref - REFERENCE_EDGE_S, "tstop": length, "record_oscillator": 0}
    _, folder = run_deck(setting, f"settle_{mode.name}", deck, run, nudges=nudges_of(v_start))
    return settle_figures(setting, loop, folder / "settle.dat", first_ref) | {"oscillator_scale": scale}, folder


def settle_figures(setting, loop, path, first_ref):
    """Final phase error of a settling run, its largest difference from the model, and its margin."""
    data = measure.read_wrdata(path, ["v(ref)", "v(fb)", "v(vctrl)", "v(cpout)", "v(xlf.mid)"])
    t = data["time"]
    errors = measure.phase_errors(t, data["v(ref)"], data["v(fb)"], 0.5 * setting.vdd, 0.5)
    if len(errors) < 2 * SETTLED_CYCLES:
        raise SimulationFailed(f"settling run has {len(errors)} reference cycles")

    # Start the model from the filter's node voltages just ahead of the stepped reference edge.
    start_time = first_ref - 0.1e-9
    z_start = [float(np.interp(start_time, t, data[name])) for name in ("v(xlf.mid)", "v(cpout)", "v(vctrl)")]
    model_errors = loopmodel.simulate(loop, z_start, errors[0], len(errors) + 1).errors[:len(errors)]
    np.savetxt(path.parent / "comparison.csv", np.column_stack([np.arange(len(errors)), 1e12 * errors, 1e12 * model_errors]),
               delimiter=",", header="cycle,measured_ps,model_ps", comments="", fmt=["%d", "%.4f", "%.4f"])

    # Take the run's static offset as its mean departure from the model over the last 20 cycles, because
    # the model already carries the offset of the measured charge curve and the leak, and at the run's end
    # the mean error itself is mostly the tail that the model figure counts.
    slow = model_settle_phase(loop, len(errors))
    offset = float(np.mean(errors[-SETTLED_CYCLES:] - model_errors[-SETTLED_CYCLES:]))
    return {
        "settle_phase_ps": 1e12 * measure.settle_phase(errors, SETTLED_CYCLES),
        "settle_step_ps": 1e12 * errors[0],
        "model_error_pct": measure.model_error_pct(errors, model_errors, errors[0]),
        "settle_vctrl_v": float(np.mean(data["v(vctrl)"][t > t[-1] - 20e-9])),
        "settle_offset_ps": 1e12 * offset,
        "settle_model_slow_gain_ps": 1e12 * slow,
        "settle_margin_ps": 1e12 * settle_margin(slow, offset),
    }


def model_settle_phase(loop, cycles, gain=SLOW_GAIN, pump=1.0):
    """The model's largest phase error over the last 20 of `cycles` after the 200 ps step from lock.

    gain scales the oscillator gain about the lock voltage and pump scales the pump's current and charges.
    """
    if cycles < 2 * SETTLED_CYCLES:
        raise ValueError(f"{cycles} reference cycles where {2 * SETTLED_CYCLES} are needed")
    lock = float(loop.lock_voltage())
    changed = replace(loop.pump_scaled(pump), tuning=loop.tuning.gain_scaled(gain, lock))
    errors = loopmodel.simulate(changed, np.full(3, lock), STEP_S, cycles + 1).errors[:cycles]
    if len(errors) < cycles:
        raise ValueError(f"the model gave {len(errors)} of {cycles} feedback edges")
    return measure.settle_phase(errors, SETTLED_CYCLES)


def settle_margin(model_phase, offset):
    """The row's limit less the model's settling figure and the run's static offset of either sign."""
    if not (np.isfinite(model_phase) and np.isfinite(offset)) or model_phase < 0:
        raise ValueError(f"settling figure {model_phase} or offset {offset} is not usable")
    return SETTLE_LIMIT_S - model_phase - abs(offset)


# One-start lock runs

@dataclass(frozen=True)
class OwnState:
    """The oscillator's own frequency and the model's tuning, from whole cycles before the lead edges."""
    tuning: loopmodel.Tuning
    period: float
    offset: float
    vctrl: float
    lock: float


def window_edges(t, osc, first, last, cycles):
    """The oscillator's rising crossings from first to last, which must span the given whole cycles."""
    edges = measure.crossings(t, osc, 0.0, "rise")
    inside = edges[(edges > first - 0.5e-12) & (edges < last + 0.5e-12)]
    if len(inside) != cycles + 1:
        raise SimulationFailed(f"the timing window holds {len(inside)} oscillator edges where {cycles + 1} are needed")
    return inside


def own_state(data, mode, fitted, nodes, printed):
    """Offset from the tuning fit, own period and own lock voltage over the window the run timed itself by.

    The deck times the oscillator over whole cycles before the last feedback edge it meets, with the pump on
    and the phase detector held idle by the reference edges on the feedback edges, and runs the reference
    at N times that period. The same window read from the record must give the same period.
    """
    missing = [nodes[name] for name in ("oscp", "oscn", "vctrl") if nodes[name] not in data]
    if missing:
        raise SimulationFailed(f"the lock run saved no {', '.join(missing)}")
    t = data["time"]
    osc = data[nodes["oscp"]] - data[nodes["oscn"]]
    edges = window_edges(t, osc, figure(printed, "window_first"), figure(printed, "window_last"), WINDOW_CYCLES)
    frequency = measure.mean_frequency(edges)
    vctrl = measure.cycle_mean(t, data[nodes["vctrl"]], edges, edges[-1], WINDOW_CYCLES)
    period = mode.ratio / frequency
    if abs(period - figure(printed, "own_period")) > PERIOD_AGREEMENT_S:
        raise SimulationFailed(f"the run set a reference period of {1e12 * figure(printed, 'own_period'):.3f} ps "
                               f"where its record gives {1e12 * period:.3f} ps")
    offset = frequency - float(fitted.loop.tuning.frequency(vctrl))
    tuning = fitted.loop.tuning.shifted(offset)
    return OwnState(tuning=tuning, period=period, offset=offset, vctrl=vctrl, lock=lock_voltage(tuning, mode))


def ten_cycle_step(model, v_lock):
    """The smallest phase step whose ten-cycle correction in the model reaches the least correction."""
    for step in TEN_CYCLE_STEPS_S:
        correction = loopmodel.ten_cycle_correction(model, loopmodel.Start(v_lock, v_lock, v_lock, step), TEN_CYCLES)
        if correction >= LEAST_CORRECTION_V:
            return step
    raise SimulationFailed(f"no phase step up to {1e12 * TEN_CYCLE_STEPS_S[-1]:.0f} ps corrects by "
                           f"{1e3 * LEAST_CORRECTION_V:.0f} mV in the model")


def one_start_run(setting, mode, fitted, bench, name, params, nodes):
    """Ten reference cycles of a transistor loop after a phase step, from one start at the fitted lock voltage.

    The pump is on from the operating point, and a reference edge meets each of the first feedback edges,
    so the phase detector never starts on a lone feedback edge and the loop stays open while the swing
    builds up. One of them comes late by the time the pump needs to take off the filter's fast nodes the
    charge that the swing pushed onto them, so that the filter is at rest. The deck then times the
    oscillator over whole cycles, runs lead_cycles reference edges at N times that period from the next
    feedback edge and steps the reference ahead. The model takes its offset from the same window, never
    from the judged cycles, and runs at the run's reference period.
    """
    v_start = float(fitted.loop.lock_voltage())
    step = ten_cycle_step(fitted.loop, v_start)
    lf = fitted.loop.filter
    run = params | {"v_start": v_start, "tstep": time_step(mode), "tstop": ONE_START_LIMIT_S, "ratio": mode.ratio,
                    "met_edges": MET_EDGES, "trim_edge": TRIM_EDGE, "lead_cycles": LEAD_CYCLES,
                    "ten_cycles": TEN_CYCLES, "window_cycles": WINDOW_CYCLES, "ref_step": step,
                    "ref_edge": REFERENCE_EDGE_S, "trim_c2": lf.c2, "trim_c3": lf.c3, "pump_down": fitted.loop.icp_down,
                    "trim_limit": TRIM_LIMIT_S}
    printed, folder = run_deck(setting, name, bench_text(bench), run, nudges=nudges_of(v_start))
    trim = figure(printed, "trim_delay")
    if trim >= TRIM_LIMIT_S:
        raise SimulationFailed(f"the filter's start charge in {mode.name} mode needs the reference more than "
                               f"{1e12 * TRIM_LIMIT_S:.0f} ps late")

    # Read the oscillator's own state and run the model at the run's reference period.
    path = folder / "run.dat"
    data = measure.read_wrdata(path, [nodes["vctrl"], nodes["oscp"], nodes["oscn"]])
    own = own_state(data, mode, fitted, nodes, printed)
    model = replace(fitted.loop, tuning=own.tuning, fref=1 / own.period)
    first_ref = figure(printed, "step_delay") + REFERENCE_EDGE_S
    figures = ten_cycle_figures(setting, mode, model, path, first_ref, nodes)
    if abs(figures["model_correction_mv"]) < 1e3 * LEAST_CORRECTION_V:
        raise SimulationFailed(f"the model corrects a {1e12 * step:.0f} ps step in {mode.name} mode by only "
                               f"{figures['model_correction_mv']:.2f} mV at the run's own state")

    # Give vctrl at the step against the lock voltage of the run's own reference period.
    return figures | {"intended_step_ps": 1e12 * step, "start_trim_ps": 1e12 * trim, "own_lock_v": own.lock,
                      "tuning_offset_mhz": 1e-6 * own.offset,
                      "reference_offset_ppm": 1e6 * (1 / (own.period * REFERENCE_HZ) - 1),
                      "start_vctrl_offset_mv": 1e3 * (figures["start_vctrl_v"] - float(model.lock_voltage()))}, folder


def ten_cycle_figures(setting, mode, model, path, first_ref, nodes, lead_cycles=LEAD_CYCLES):
    """Count, slips, lead and stepped phase errors, correction against the model, and power of ten cycles."""
    period = model.period
    names = ["v(ref)", "i(vdd12)", *nodes.values()]
    data = measure.read_wrdata(path, names)
    t = data["time"]
    all_ref_edges = measure.crossings(t, data["v(ref)"], 0.5 * setting.vdd, "rise")
    all_fb_edges = measure.crossings(t, data[nodes["fb"]], 0.5, "rise")
    ref_edges = all_ref_edges[all_ref_edges > first_ref - 0.5 * period]
    fb_edges = all_fb_edges[all_fb_edges > first_ref - 0.5 * period]
    if len(ref_edges) < TEN_CYCLES or len(fb_edges) < TEN_CYCLES + 1:
        raise SimulationFailed(f"ten-cycle run in {mode.name} mode has too few edges")

    # Pair the lead edges with their feedback edges, which must lie within half a period.
    lead_from = first_ref - (lead_cycles + 0.5) * period
    lead_ref = all_ref_edges[(all_ref_edges > lead_from) & (all_ref_edges < first_ref - 0.5 * period)]
    if len(lead_ref) != lead_cycles:
        raise SimulationFailed(f"ten-cycle run in {mode.name} mode has {len(lead_ref)} lead edges where "
                               f"{lead_cycles} were run")
    lead_fb = all_fb_edges[(all_fb_edges > lead_from - 0.5 * period) & (all_fb_edges < first_ref - 0.5 * period)]
    lead_phase = measure.lead_phase(lead_ref, lead_fb, period)

    # count oscillator cycles in each divided cycle, and reference against feedback edges
    osc = data[nodes["oscp"]] - data[nodes["oscn"]]
    count_error = measure.count_errors(t, osc, fb_edges[:TEN_CYCLES + 1], mode.ratio)
    end_time = ref_edges[0] + TEN_CYCLES * period - 0.1e-9
    slips = measure.slip_count(ref_edges[ref_edges < end_time], fb_edges[fb_edges < end_time + 0.5 * period])

    # Average the control nodes over whole oscillator cycles, since the varactor gates put tens of
    # millivolts of ripple at the oscillator frequency and its harmonics on vctrl.
    osc_edges = measure.crossings(t, osc, 0.0, "rise")
    start_time = first_ref - 0.1e-9

    def mean(node, until):
        return measure.cycle_mean(t, data[nodes[node]], osc_edges, until, AVERAGED_CYCLES)

    start = loopmodel.Start(v_c1=mean("mid", start_time), v_in=mean("cpout", start_time),
                            v_ctrl=mean("vctrl", start_time), error=float(fb_edges[0] - ref_edges[0]))

    # compare each cycle's phase error and the control-voltage correction with the model
    trajectory = loopmodel.simulate(model, [start.v_c1, start.v_in, start.v_ctrl], start.error, TEN_CYCLES)
    measured_errors = fb_edges[:TEN_CYCLES] - ref_edges[:TEN_CYCLES]
    phase_difference = np.max(np.abs(measured_errors - trajectory.errors[:TEN_CYCLES]))
    np.savetxt(path.parent / "comparison.csv",
               np.column_stack([np.arange(TEN_CYCLES), 1e12 * measured_errors, 1e12 * trajectory.errors[:TEN_CYCLES]]),
               delimiter=",", header="cycle,measured_ps,model_ps", comments="", fmt=["%d", "%.4f", "%.4f"])
    measured = mean("vctrl", end_time) - start.v_ctrl
    predicted = trajectory.final.z[2] - start.v_ctrl
    power = measure.supply_power(t, data["i(vdd12)"], setting.vdd, ref_edges[0], ref_edges[0] + TEN_CYCLES * period)
    return {
        "count_error": count_error,
        "slip_count": slips,
        "correction_ratio": measure.correction_ratio(measured, predicted),
        "correction_sign": float(np.sign(measured) * np.sign(start.error)),
        "correction_mv": 1e3 * measured,
        "model_correction_mv": 1e3 * predicted,
        "lead_phase_ps": 1e12 * lead_phase,
        "tencycle_step_ps": 1e12 * start.error,
        "tencycle_model_difference_ps": 1e12 * phase_difference,
        "power_mw": 1e3 * power,
        "start_vctrl_v": start.v_ctrl,
        "start_filter_spread_mv": 1e3 * (start.v_ctrl - start.v_c1),
    }


TOP_NODES = {"fb": "v(xpll.fb)", "vctrl": "v(xpll.vctrl)", "cpout": "v(xpll.cpout)", "mid": "v(xpll.xlf.mid)",
             "oscp": "v(xpll.ap)", "oscn": "v(xpll.an)"}


def ten_cycle_run(setting, mode, fitted):
    """The whole PLL on transistors for ten reference cycles after a phase step, from one start."""
    params = settings_of(mode, fitted.code)
    return one_start_run(setting, mode, fitted, "loop_tencycle", f"tencycle_{mode.name}", params, TOP_NODES)


# Swap runs

SWAPS = {
    "loop_swap_dividers": {"fb": "v(fb)", "vctrl": "v(vctrl)", "cpout": "v(cpout)", "mid": "v(xlf.mid)",
                           "oscp": "v(oscp)", "oscn": "v(oscn)"},
    "loop_swap_oscillator": {"fb": "v(fb)", "vctrl": "v(vctrl)", "cpout": "v(cpout)", "mid": "v(xlf.mid)",
                             "oscp": "v(ap)", "oscn": "v(an)"},
}


def swap_run(setting, mode, fitted, bench):
    """Ten cycles with one behavioural block swapped for its transistors, from one start."""
    params = settings_of(mode, fitted.code) | oscillator_settings(fitted)
    return one_start_run(setting, mode, fitted, bench, f"{bench[5:]}_{mode.name}", params, SWAPS[bench])


# Benches

def loop_bench(setting):
    start = time.monotonic()

    # Search from a cold enable, then run only the block benches that the fits read, with the tuning window
    # at the searched codes, since the model bench runs every block bench itself.
    codes, searched = searched_codes(setting)
    print_figures(searched)
    blocks = characterise_blocks(setting, FIT_BENCHES, searched_overrides(codes))
    print_figures(block_figures(blocks))

    # fit the loop of each mode
    fitted = fit_modes(blocks)
    for mode in MODES:
        print_figures(fit_figures(fitted[mode.name]), f"{mode.name}_")

    # Start all four lock runs at once, since the ten-cycle runs are the longest and would otherwise wait
    # for a worker.
    jobs = [(("tencycle", mode.name), ten_cycle_run, (setting, mode, fitted[mode.name])) for mode in MODES]
    jobs += [(("settle", mode.name), settling_run, (setting, mode, fitted[mode.name])) for mode in MODES]
    results = run_parallel(jobs, workers=max(WORKERS, len(jobs)))
    for mode in MODES:
        print_figures(results[("settle", mode.name)][0], f"{mode.name}_")
        print_figures(results[("tencycle", mode.name)][0], f"{mode.name}_")
    wall = time.monotonic() - start
    print_figures({"loop_wall_s": round(wall)})
    say(f"loop bench finished at {setting.corner} in {wall:.0f} s")


def swap_bench(setting):
    """The loop with the transistor dividers and then the transistor oscillator swapped in, one at a time."""
    codes, _ = searched_codes(setting)
    fitted = fit_modes(characterise_blocks(setting, FIT_BENCHES, searched_overrides(codes)))
    jobs = [((bench, mode.name), swap_run, (setting, mode, fitted[mode.name], bench)) for bench in SWAPS for mode in MODES]
    results = run_parallel(jobs)
    for bench in SWAPS:
        for mode in MODES:
            print_figures(results[(bench, mode.name)][0], f"{bench[5:]}_{mode.name}_")
