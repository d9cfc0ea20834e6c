#!/usr/bin/env python3
"""Spremo block characterisation and lock runs"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop as loopmodel  # noqa: E402
from scripts import measure  # noqa: E402

WORKERS = 3
REFERENCE_HZ = 240e6

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"unable to open|could not find|undefined parameter|no such vector|"
                     r"too (few|many) parameters|is not a valid|unknown subckt|unknown model", re.I)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed)", re.I)


class SimulationFailed(RuntimeError):
    pass


@dataclass(frozen=True)
class Setting:
    """Everything a run needs to know about the corner it simulates."""
    corner: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float


@dataclass(frozen=True)
class Mode:
    name: str
    even: int
    ratio: int
    icp_even: int
    div_sel_8: int


MODES = (Mode("odd", 0, 24, 0, 0), Mode("even", 1, 32, 1, 1))


def say(text):
    print(f"characterise: {text}", flush=True)


# Deck composition and ngspice

def compose(setting, deck, overrides=None):
    """The bench deck behind the corner's models and cells, with parameter overrides last."""
    lines = deck.splitlines()
    title, body = lines[0], lines[1:]
    text = [title, f".include {setting.header}", f".include {setting.netlist}", *body]
    if overrides:
        end = next((index for index, line in enumerate(text) if line.strip().lower() == ".end"), len(text))
        text[end:end] = [f".param {name}={value}" for name, value in overrides.items()]
    return "\n".join(text) + "\n"


OPERATING_POINT = re.compile(r"operating point could not be simulated|transient op failed", re.I)


def run_deck(setting, name, deck, overrides=None, nudges=()):
    """Run one deck in its own folder and return its printed figures, less those of failed measures.

    Newton's search for the operating point of the whole PLL is chaotic: a start voltage 0.5 mV away
    can converge where the first did not. Each override set in nudges is tried in turn after such a
    failure, and the run says so.
    """
    folder = setting.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    say(f"{name} started at {setting.corner}")
    for attempt, nudge in enumerate([{}, *nudges]):
        (folder / "run.sp").write_text(compose(setting, deck, (overrides or {}) | nudge))
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / "run.log").write_text(log)
        if not OPERATING_POINT.search(log) or attempt == len(nudges):
            break
        say(f"{name} found no operating point at {setting.corner}, retried with {nudges[attempt]}")

    # reject a run that ngspice did not finish cleanly
    problems = [line.strip() for line in log.splitlines() if FAILURE.search(line) and not FAILED_MEASURE.match(line)]
    if done.returncode != 0 or problems:
        reason = problems[0] if problems else f"exit status {done.returncode}"
        raise SimulationFailed(f"{name} at {setting.corner}: {reason} (log {folder / 'run.log'})")

    # A failed measure keeps its old value, so its name is not trusted anywhere in the log.
    failed = {(match[1] or match[2]).lower() for line in log.splitlines() if (match := FAILED_MEASURE.match(line))}
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match[1].lower() not in failed:
            figures[match[1].lower()] = float(match[2])
    say(f"{name} finished at {setting.corner}")
    return figures, folder


def bench_text(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


def run_parallel(jobs):
    """Run (key, function, arguments) jobs on the worker pool and return their results by key."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(function, *arguments): key for key, function, arguments in jobs}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
    return results


# Block benches

BLOCK_BENCHES = ("vco_tune", "div_chain", "cp", "lf_ac", "pfd", "bias", "ldo", "coil_ac",
                 "tank_switch_ac", "vco_amplitude", "vco_cin", "div_sweep", "outbuf")


def characterise_blocks(setting):
    """Run every block bench once at this corner and return the figures of each."""
    jobs = [(name, run_deck, (setting, name, bench_text(name))) for name in BLOCK_BENCHES]
    return {name: figures for name, (figures, _) in run_parallel(jobs).items()}


def build_tables(setting):
    """Build the gm/ID and delay tables of this corner from the same models."""
    folder = setting.folder / "tables"
    say(f"gm/ID tables started at {setting.corner}")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "gmid.py"), "--header", str(setting.header),
                           "--corner", setting.corner, "--out", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    (setting.folder / "tables.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationFailed(f"gm/ID tables at {setting.corner}: exit status {done.returncode}")
    say(f"gm/ID tables finished at {setting.corner}")


# Fits

def figure(figures, name):
    try:
        value = figures[name]
    except KeyError:
        raise SimulationFailed(f"the bench printed no {name}") from None
    if not np.isfinite(value):
        raise SimulationFailed(f"{name} is not finite")
    return value


WINDOW_LABELS = ("030", "035", "040", "045", "050", "055", "060", "065", "070", "075", "080")


def tuning_points(tune, mode):
    """The control sweep at the bank code that holds the mode's target, from the tuning bench."""
    code = int(figure(tune, f"{mode.name}_target_code"))
    volts = np.array([int(label) / 100 for label in WINDOW_LABELS])
    hertz = np.array([1e9 * figure(tune, f"{mode.name}_window_v{label}_freq_ghz") for label in WINDOW_LABELS])
    if np.any(hertz <= 0):
        raise SimulationFailed(f"the tuning bench found no oscillation in {mode.name} mode at code {code}")
    return code, volts, hertz


PUMP_LABELS = ("030", "055", "080")


def pump_current(cp, mode, side, vctrl):
    """Pump current of one side at vctrl, interpolated over the pump bench's control points."""
    volts = [int(label) / 100 for label in PUMP_LABELS]
    amps = [1e-6 * figure(cp, f"cp_{side}_ua_{mode.name}_{label}") for label in PUMP_LABELS]
    return float(np.interp(vctrl, volts, amps))


CHARGE_ERRORS_PS = (-400, -200, -100, -50, -20, -10, -5, 0, 5, 10, 20, 50, 100, 200, 400)


def charge_curve(blocks, mode):
    """Net pump charge per reference cycle against phase error, from the PFD and pump benches."""
    printed = blocks["pfd"] | blocks["cp"]
    labels = [f"m{-error}" if error < 0 else f"p{error}" if error > 0 else "0" for error in CHARGE_ERRORS_PS]
    charges = [1e-15 * figure(printed, f"cp_charge_fc_{mode.name}_{label}") for label in labels]
    return tuple(1e-12 * error for error in CHARGE_ERRORS_PS), tuple(charges)


def loop_parameters(blocks, mode):
    """The loop model of one mode from the measured pump, filter, PFD and oscillator."""
    code, volts, hertz = tuning_points(blocks["vco_tune"], mode)
    fit = measure.fit_tuning(volts, hertz)
    lf = blocks["lf_ac"]
    lock = float(loopmodel.Tuning(fit.v0, fit.f0, fit.k1, fit.k2, fit.k3).voltage_for(mode.ratio * REFERENCE_HZ))
    loop = loopmodel.Loop(
        n=mode.ratio,
        icp_up=pump_current(blocks["cp"], mode, "up", lock),
        icp_down=pump_current(blocks["cp"], mode, "dn", lock),
        reset=1e-12 * figure(blocks["pfd"], "pfd_reset_ps"),
        filter=loopmodel.Filter(r1=figure(lf, "lf_r1_ohm"), c1=1e-12 * figure(lf, "lf_c1_pf"),
                                c2=1e-12 * figure(lf, "lf_c2_pf"), r3=figure(lf, "lf_r3_ohm"),
                                c3=1e-12 * figure(lf, "lf_c3_pf")),
        tuning=loopmodel.Tuning(v0=fit.v0, f0=fit.f0, k1=fit.k1, k2=fit.k2, k3=fit.k3),
    )
    errors, charges = charge_curve(blocks, mode)
    leak = 1e-6 * np.interp(lock, volts, [figure(blocks["vco_tune"], f"{mode.name}_window_v{label}_leak_ua")
                                          for label in WINDOW_LABELS])
    cin = 1e-12 * np.interp(lock, [int(label) / 100 for label in PUMP_LABELS],
                            [figure(blocks["vco_cin"], f"{mode.name}_cin_v{label}_pf") for label in PUMP_LABELS])

    # The varactor gates sit on vctrl beside the filter's C3.
    loop = replace(loop, charge_errors=errors, charges=charges, leak=float(leak),
                   filter=replace(loop.filter, c3=loop.filter.c3 + float(cin)))
    return code, loop, float(cin)


def chain_delay(blocks, mode):
    return 1e-12 * figure(blocks["div_chain"], f"chain_delay_{mode.name}_ps")


# Lock runs

STEP_S = 200e-12
OPERATING_POINT_NUDGES = (0.5e-3, -0.5e-3, 1e-3)
WAVEFORMS = {"loop_tencycle": "tencycle.dat", "loop_swap_dividers": "swap.dat", "loop_swap_oscillator": "swap.dat"}
AVERAGED_CYCLES = 5
SETTLE_S = 1e-6
REFERENCE_EDGE_S = 20e-12


def settings_of(mode, code=None):
    values = {"mode_even": mode.even, "icp_even": mode.icp_even, "ratio": mode.ratio, "div_sel_8": mode.div_sel_8}
    if code is not None:
        values["band"] = code
    return values


def settling_run(setting, mode, fitted):
    """Behavioural oscillator and dividers around the transistor loop, stepped by 200 ps."""
    loop = fitted.loop
    deck = bench_text("loop_settle")
    v_start = float(loop.lock_voltage())
    tuning = loop.tuning
    frequency = mode.ratio * REFERENCE_HZ
    period = 1 / REFERENCE_HZ
    params = settings_of(mode) | {"v0": tuning.v0, "f0": tuning.f0, "k1": tuning.k1, "k2": tuning.k2, "k3": tuning.k3,
                                  "leak": loop.leak, "cin": fitted.cin, "div_delay": fitted.delay, "v_start": v_start,
                                  "tstep": 1 / (50 * frequency)}

    # Find the first feedback edge and the oscillator's simulated frequency with the pump off and no reference.
    pre = params | {"cp_on": 0, "ref_delay": 20e-9, "tstop": 2 * period}
    nudges = [{"v_start": v_start + step} for step in OPERATING_POINT_NUDGES]
    _, folder = run_deck(setting, f"settle_{mode.name}_start", deck, pre, nudges=nudges)
    data = measure.read_wrdata(folder / "settle.dat", ["v(fb)", "v(oscp)", "v(oscn)"])
    fb_edges = measure.crossings(data["time"], data["v(fb)"], 0.5, "rise")
    osc_edges = measure.crossings(data["time"], data["v(oscp)"] - data["v(oscn)"], 0.0, "rise")
    if len(fb_edges) == 0 or len(osc_edges) < mode.ratio:
        raise SimulationFailed(f"settling start run in {mode.name} mode gave no feedback edge")
    simulated = measure.mean_frequency(osc_edges[osc_edges < fb_edges[0]])
    scale = float(tuning.frequency(v_start)) / simulated

    # Step the loop by 200 ps: the reference starts that far ahead of the first feedback edge. The phase
    # detector idles until then, so the pump stays on from the operating point and adds no start transient.
    first_ref = fb_edges[0] - STEP_S
    run = params | {"f0": tuning.f0 * scale, "k1": tuning.k1 * scale, "k2": tuning.k2 * scale, "k3": tuning.k3 * scale,
                    "ref_delay": first_ref - REFERENCE_EDGE_S, "tstop": SETTLE_S}
    _, folder = run_deck(setting, f"settle_{mode.name}", deck, run, nudges=nudges)
    return settle_figures(setting, loop, folder / "settle.dat", first_ref) | {"oscillator_scale": scale}, folder


def settle_figures(setting, loop, path, first_ref):
    """Final phase error of a settling run, and its largest difference from the model."""
    data = measure.read_wrdata(path, ["v(ref)", "v(fb)", "v(vctrl)", "v(cpout)", "v(xlf.mid)"])
    t = data["time"]
    errors = measure.phase_errors(t, data["v(ref)"], data["v(fb)"], 0.5 * setting.vdd, 0.5)

    # Start the model from the filter's node voltages just ahead of the stepped reference edge.
    start_time = first_ref - 0.1e-9
    z_start = [float(np.interp(start_time, t, data[name])) for name in ("v(xlf.mid)", "v(cpout)", "v(vctrl)")]
    model_errors = loopmodel.simulate(loop, z_start, errors[0], len(errors) + 1).errors[:len(errors)]
    np.savetxt(path.parent / "comparison.csv", np.column_stack([np.arange(len(errors)), 1e12 * errors, 1e12 * model_errors]),
               delimiter=",", header="cycle,measured_ps,model_ps", comments="", fmt=["%d", "%.4f", "%.4f"])
    return {
        "settle_phase_ps": 1e12 * measure.settle_phase(errors),
        "settle_step_ps": 1e12 * errors[0],
        "model_error_pct": measure.model_error_pct(errors, model_errors, errors[0]),
        "settle_vctrl_v": float(np.mean(data["v(vctrl)"][t > t[-1] - 20e-9])),
    }


TOP_NODES = {"fb": "v(xpll.fb)", "vctrl": "v(xpll.vctrl)", "cpout": "v(xpll.cpout)", "mid": "v(xpll.xlf.mid)",
             "oscp": "v(xpll.ap)", "oscn": "v(xpll.an)"}


def ten_cycle_run(setting, mode, fitted, v_start):
    """The whole PLL on transistors for ten reference cycles, started in lock with a 200 ps step."""
    params = settings_of(mode, fitted.code) | {"v_start": v_start}
    return stepped_run(setting, mode, fitted, "loop_tencycle", f"tencycle_{mode.name}", params, TOP_NODES)


def stepped_run(setting, mode, fitted, bench, name, params, nodes):
    """Ten reference cycles of a transistor loop, started in lock with a 200 ps step."""
    deck = bench_text(bench)
    period = 1 / REFERENCE_HZ
    params = params | {"tstep": 1 / (50 * mode.ratio * REFERENCE_HZ)}

    # Find the first feedback edge of the open-loop start, with no reference and the pump off.
    pre = params | {"cp_on": 0, "ref_delay": 1.0, "tstop": 1.5 * period}
    nudges = [{"v_start": params["v_start"] + step} for step in OPERATING_POINT_NUDGES]
    _, folder = run_deck(setting, f"{name}_start", deck, pre, nudges=nudges)
    data = measure.read_wrdata(folder / WAVEFORMS[bench], [nodes["fb"]])
    fb_edges = measure.crossings(data["time"], data[nodes["fb"]], 0.5, "rise")
    if len(fb_edges) == 0:
        raise SimulationFailed(f"{name} start run gave no feedback edge")

    # Start the reference 200 ps ahead of that edge, with the pump on from the operating point.
    first_ref = fb_edges[0] - STEP_S
    run = params | {"tstop": first_ref + 10 * period + 1.5e-9, "ref_delay": first_ref - REFERENCE_EDGE_S}
    _, folder = run_deck(setting, name, deck, run, nudges=nudges)
    return ten_cycle_figures(setting, mode, fitted.loop, folder / WAVEFORMS[bench], first_ref, nodes), folder


SWAP_NODES = {
    "loop_swap_dividers": {"fb": "v(fb)", "vctrl": "v(vctrl)", "cpout": "v(cpout)", "mid": "v(xlf.mid)",
                           "oscp": "v(oscp)", "oscn": "v(oscn)"},
    "loop_swap_oscillator": {"fb": "v(fb)", "vctrl": "v(vctrl)", "cpout": "v(cpout)", "mid": "v(xlf.mid)",
                             "oscp": "v(ap)", "oscn": "v(an)"},
}


def swap_run(setting, mode, fitted, bench):
    """Ten cycles with one behavioural block swapped for its transistors, started in lock."""
    loop = fitted.loop
    tuning = loop.tuning
    params = settings_of(mode, fitted.code) | {
        "v_start": float(loop.lock_voltage()), "v0": tuning.v0, "f0": tuning.f0, "k1": tuning.k1, "k2": tuning.k2,
        "k3": tuning.k3, "leak": loop.leak, "cin": fitted.cin, "div_delay": fitted.delay}
    return stepped_run(setting, mode, fitted, bench, f"{bench[5:]}_{mode.name}", params, SWAP_NODES[bench])


def ten_cycle_figures(setting, mode, loop, path, first_ref, nodes):
    """Count, correction against the model, and power of ten reference cycles after a step."""
    period = 1 / REFERENCE_HZ
    names = ["v(ref)", "i(vdd12)", *nodes.values()]
    data = measure.read_wrdata(path, names)
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(ref)"], 0.5 * setting.vdd, "rise")
    fb_edges = measure.crossings(t, data[nodes["fb"]], 0.5, "rise")
    fb_edges = fb_edges[fb_edges > first_ref - 0.5 * period]
    if len(ref_edges) < 10 or len(fb_edges) < 11:
        raise SimulationFailed(f"ten-cycle run in {mode.name} mode has too few edges")

    # count oscillator cycles in each divided cycle
    osc = data[nodes["oscp"]] - data[nodes["oscn"]]
    count_error = measure.count_errors(t, osc, fb_edges[:11], mode.ratio)

    # Average the control nodes over whole oscillator cycles, since the varactor gates put tens of
    # millivolts of ripple at the oscillator frequency and its harmonics on vctrl.
    osc_edges = measure.crossings(t, osc, 0.0, "rise")
    start_time = first_ref - 0.1e-9
    end_time = ref_edges[0] + 10 * period - 0.1e-9

    def mean(node, until):
        return measure.cycle_mean(t, data[nodes[node]], osc_edges, until, AVERAGED_CYCLES)

    # Shift the model's tuning by the transistor oscillator's mean offset from the fit over the ten
    # cycles, since its supply and bias in the PLL differ a little from the tuning bench's.
    offsets = []
    for cycle in range(10):
        inside = osc_edges[(osc_edges >= ref_edges[0] + cycle * period) & (osc_edges < ref_edges[0] + (cycle + 1) * period)]
        frequency = measure.mean_frequency(inside)
        voltage = measure.cycle_mean(t, data[nodes["vctrl"]], inside, inside[-1], len(inside) - 1)
        offsets.append(frequency - float(loop.tuning.frequency(voltage)))
    shift = float(np.mean(offsets))
    model = replace(loop, tuning=replace(loop.tuning, f0=loop.tuning.f0 + shift))
    v_ctrl = mean("vctrl", start_time)

    # compare the control-voltage correction with the model's
    start = loopmodel.Start(v_c1=mean("mid", start_time), v_in=mean("cpout", start_time),
                            v_ctrl=v_ctrl, error=float(fb_edges[0] - ref_edges[0]))
    measured = mean("vctrl", end_time) - v_ctrl
    predicted = loopmodel.ten_cycle_correction(model, start)
    power = measure.supply_power(t, data["i(vdd12)"], setting.vdd, ref_edges[0], ref_edges[0] + 10 * period)
    return {
        "count_error": count_error,
        "correction_ratio": measure.correction_ratio(measured, predicted),
        "correction_mv": 1e3 * measured,
        "model_correction_mv": 1e3 * predicted,
        "tencycle_step_ps": 1e12 * start.error,
        "tuning_offset_mhz": 1e-6 * shift,
        "power_mw": 1e3 * power,
    }


# Bench loop

def print_figures(figures, prefix=""):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}", flush=True)


def block_figures(blocks):
    """Every block figure under its bench's name."""
    merged = {}
    for bench in BLOCK_BENCHES:
        for name, value in blocks[bench].items():
            merged[name if name.startswith(f"{bench}_") else f"{bench}_{name}"] = value
    return merged


@dataclass(frozen=True)
class Fitted:
    """One mode's loop as the block benches measured it."""
    code: int
    loop: loopmodel.Loop
    delay: float
    cin: float


def fit_modes(blocks):
    """Each mode's loop from the block figures, by mode name."""
    fitted = {}
    for mode in MODES:
        code, loop, cin = loop_parameters(blocks, mode)
        fitted[mode.name] = Fitted(code, loop, chain_delay(blocks, mode), cin)
    return fitted


def loop_bench(setting):
    build_tables(setting)
    blocks = characterise_blocks(setting)
    print_figures(block_figures(blocks))

    # fit the loop of each mode
    fitted = fit_modes(blocks)
    for mode in MODES:
        code, loop, cin = fitted[mode.name].code, fitted[mode.name].loop, fitted[mode.name].cin
        print_figures({"band_code": code, "kvco_mhz_per_v": 1e-6 * float(loop.tuning.gain(loop.lock_voltage())),
                       "vctrl_lock_v": float(loop.lock_voltage()), "icp_ua": 1e6 * loop.icp,
                       "leak_ua": 1e6 * loop.leak, "cin_pf": 1e12 * cin,
                       "crossover_mhz": 1e-6 * loopmodel.crossover(loop), "phase_margin_deg": loopmodel.phase_margin(loop),
                       "chain_delay_ps": 1e12 * fitted[mode.name].delay}, f"{mode.name}_")

    # settling runs
    settled = run_parallel([(mode.name, settling_run, (setting, mode, fitted[mode.name])) for mode in MODES])
    for mode in MODES:
        print_figures(settled[mode.name][0], f"{mode.name}_")

    # ten-cycle runs on transistors
    tencycle = run_parallel([(mode.name, ten_cycle_run, (setting, mode, fitted[mode.name],
                                                         settled[mode.name][0]["settle_vctrl_v"])) for mode in MODES])
    for mode in MODES:
        print_figures(tencycle[mode.name][0], f"{mode.name}_")


def swap_bench(setting):
    """The loop with the transistor dividers and then the transistor oscillator swapped in, one at a time."""
    fitted = fit_modes(characterise_blocks(setting))
    jobs = [((bench, mode.name), swap_run, (setting, mode, fitted[mode.name], bench))
            for bench in SWAP_NODES for mode in MODES]
    results = run_parallel(jobs)
    for bench in SWAP_NODES:
        for mode in MODES:
            print_figures(results[(bench, mode.name)][0], f"{bench[5:]}_{mode.name}_")


def main():
    parser = argparse.ArgumentParser(description="Spremo block characterisation and lock runs")
    parser.add_argument("bench", choices=["loop", "blocks", "swaps"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    arguments = parser.parse_args()
    missing = [name for name in ("corner", "header", "netlist", "dir", "vdd") if getattr(arguments, name) is None]
    if missing:
        parser.error(f"no {', '.join(missing)}: run under signoff or give them as options")
    setting = Setting(arguments.corner, Path(arguments.header).resolve(), Path(arguments.netlist).resolve(),
                      Path(arguments.dir).resolve(), float(arguments.vdd))

    try:
        if arguments.bench == "loop":
            loop_bench(setting)
        elif arguments.bench == "swaps":
            swap_bench(setting)
        else:
            print_figures(block_figures(characterise_blocks(setting)))
    except (SimulationFailed, ValueError, KeyError, OSError) as failure:
        print(f"characterise: simulation failed: {failure}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
