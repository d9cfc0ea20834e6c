#!/usr/bin/env python3
"""Spremo phase-noise and jitter estimate"""

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402
from scripts import measure  # noqa: E402
from scripts.fits import MODES, Fitted, loop_parameters  # noqa: E402
from scripts.spice import (SimulationFailed, add_corner_options, bench_text, characterise_blocks,  # noqa: E402
                           figure, print_figures, run_deck, run_parallel, setting_from)

REFERENCE_HZ = 240e6

# kicked transient
KICKS = 24
KICK_CYCLES = 10
KICK_STEP = 7
KICK_CHARGE = 10e-15
KICK_START = 6e-9
KICK_CENTRE = 7e-12
KICK_RESIDUAL = 20e-15
HARMONICS = 4

# bias points and sensitivity runs
HOLD_POINTS = 8
PUSH_STEP = 10e-3
BIAS_SHIFT = 10e-3
BIAS_NODES = 4

# tail-current runs
TAIL_PUSH = 100e-6
TAIL_GROUPS = ("bias", "reference", "filter", "mirror", "flicker", "switches", "pair")
TAIL_OFFSETS = {"100k": 1e5, "1m": 1e6, "10m": 1e7}

BLOCKS_NEEDED = ("vco_tune", "cp", "lf_ac", "pfd", "bias", "vco_cin")
OUTPUT_SOURCES = ("oscillator", "bias_resistors", "tail", "ldo", "pump", "filter", "reference", "divider")
FREE_SOURCES = ("oscillator", "bias_resistors", "tail")


def say(text):
    print(f"noise: {text}", flush=True)


def timed_run(setting, name, bench, overrides):
    start = time.monotonic()
    figures, folder = run_deck(setting, name, bench_text(bench), overrides)
    return figures, folder, time.monotonic() - start


def read_spectrum(path, name):
    data = measure.read_wrdata(path, [name])
    return data["frequency"], data[name]


# Oscillator

def kick_sensitivity(path, fguess):
    """Phase per unit charge at each kick's phase, from the kicked transient."""
    data = measure.read_wrdata(path, ["v(ap)", "v(an)", "v(bp)", "v(bn)"])
    t = data["time"]
    differential = data["v(ap)"] - data["v(an)"]
    rise = measure.crossings(t, differential, 0.0, "rise")
    fall = measure.crossings(t, differential, 0.0, "fall")
    kick_period = (KICK_CYCLES + KICK_STEP / KICKS) / fguess
    kicks = KICK_START + KICK_CENTRE + kick_period * np.arange(KICKS)
    kicked = rise[rise > KICK_START]
    if len(kicked) < 2:
        raise SimulationFailed("the kicked transient has no oscillator cycles after the first kick")
    period = float(np.mean(np.diff(kicked)))
    results = noise.phase_steps(rise, fall, kicks, period)

    # Drop kicks whose crossings the fit does not follow, and fail if too few remain.
    good = results[:, 2] < KICK_RESIDUAL
    if good.sum() < 20:
        raise SimulationFailed(f"only {good.sum()} of {KICKS} kicks gave a clean phase step")
    sensitivity = noise.sensitivity_from_steps(results[good, 1], period, KICK_CHARGE)
    return results[good, 0], sensitivity, period, holds(data, rise)


def holds(data, rise):
    """Tank voltages at evenly spread points of the last whole cycle before the first kick."""
    before = rise[rise < KICK_START - 20e-12]
    if len(before) < 2:
        raise SimulationFailed("no whole oscillator cycle before the first kick")
    start, end = before[-2], before[-1]
    values = {}
    for point in range(HOLD_POINTS):
        when = start + (end - start) * point / HOLD_POINTS
        for node in ("ap", "an", "bp", "bn"):
            values[f"hold{point}_{node}"] = float(np.interp(when, data["time"], data[f"v({node})"]))
    return values


def oscillator(setting, mode, fitted):
    """Free-running phase noise of the core and tank, and of the varactor bias resistors, with the
    oscillator's frequency sensitivities."""
    loop = fitted.loop
    vtune = float(loop.lock_voltage())
    fguess = mode.ratio * REFERENCE_HZ
    settings = {"mode": mode.even, "code": fitted.code, "vtune": vtune, "fguess": fguess}

    # kick the running oscillator
    isf, folder, isf_time = timed_run(setting, f"noise_isf_{mode.name}", "vco_isf",
                                      settings | {"kick_charge": KICK_CHARGE, "kick_start": KICK_START,
                                                  "kicks": KICKS, "kick_cycles": KICK_CYCLES,
                                                  "kick_step": KICK_STEP})
    phases, sensitivity, period, hold_values = kick_sensitivity(folder / "isf.dat", fguess)
    coefficients = noise.fit_sensitivity(phases, sensitivity, HARMONICS)
    say(f"{mode.name}: {len(phases)} kicks, rms sensitivity {1e-12 * np.sqrt(np.mean(sensitivity**2)):.3f} rad/pC")

    # device noise at the held points and the frequency sensitivities
    printed, folder, noise_time = timed_run(setting, f"noise_vco_{mode.name}", "vco_noise",
                                            settings | {"fnoise": 1 / period, "push_step": PUSH_STEP,
                                                        "bias_shift": BIAS_SHIFT} | hold_values)
    densities = [figure(printed, f"vco_hold{point}_noise_a2_per_hz") for point in range(HOLD_POINTS)]
    effective = noise.effective_sensitivity(coefficients, np.arange(HOLD_POINTS) / HOLD_POINTS, densities)
    reference = figure(printed, "vco_case0_freq_hz")
    push = (figure(printed, "vco_case1_freq_hz") - reference) / figure(printed, "vco_push_step_v")
    shift = figure(printed, "vco_case2_varp3_v") - figure(printed, "vco_case0_varp3_v")
    if not 0.2 * BIAS_SHIFT < abs(shift) < 5 * BIAS_SHIFT:
        raise SimulationFailed(f"the bias-node current moved the node by {1e3 * shift:.3f} mV, "
                               f"not about {1e3 * BIAS_SHIFT:.0f} mV")
    bias_gain = (figure(printed, "vco_case2_freq_hz") - reference) / shift

    node_frequency, node_density = read_spectrum(folder / "varp3_noise.dat", "varp3_density")
    gain = measure.read_wrdata(folder / "varp3_gain.dat", ["varp3_real", "varp3_imag"])
    return {
        "frequency": 1 / period,
        "power": 1e-3 * figure(isf, "isf_power_mw"),
        "amplitude": figure(isf, "isf_amp_v"),
        "effective": effective,
        "push": push,
        "bias_gain": bias_gain,
        "node": (node_frequency, node_density),
        "node_gain": (gain["frequency"], gain["varp3_real"] + 1j * gain["varp3_imag"]),
        "kicks": len(phases),
        "times": (isf_time, noise_time),
    }


def bench_pushing(pushing, mode):
    """Pushing from vdd10 at DC and above the bias nodes' corner (Hz/V) from the pushing bench's figures.

    None stands for no pushing run, and then the noise deck's own vdd10 step serves. A pushing run that
    lacks either figure fails.
    """
    if pushing is None:
        return None
    names = (f"{mode.name}_push_vdd10_mhz_per_v", f"{mode.name}_push_vdd10_fast_mhz_per_v")
    return tuple(1e6 * figure(pushing, name) for name in names)


def oscillator_spectra(osc, offsets, pushing=None):
    """Free-running L(f) of the core and tank, of the bias resistors, and the pushing against offset.

    pushing is the DC and fast pushing from the pushing bench, or None to take both from the
    oscillator noise deck's own vdd10 step.
    """
    core = noise.white_current_phase_noise(osc["effective"], offsets)

    # Each of the four large bias resistors moves only its own node, so each carries a quarter of the gain.
    node_density = noise.interpolate_spectrum(*osc["node"], offsets, "bias node noise")
    bias = BIAS_NODES * noise.frequency_noise(osc["bias_gain"] / BIAS_NODES, node_density, offsets)

    # Above the bias nodes' corner only the fast part of the pushing remains.
    gain_frequency, node_gain = osc["node_gain"]
    log = np.log(offsets)
    gain = (np.interp(log, np.log(gain_frequency), node_gain.real)
            + 1j * np.interp(log, np.log(gain_frequency), node_gain.imag))
    push, fast = pushing if pushing else (osc["push"], osc["push"] - osc["bias_gain"])
    return core, bias, fast + (push - fast) * gain


# Tail current

def tail_pushing(change, current):
    """Hz per ampere of the two tails' summed current, from runs with each tail moved by -current and +current."""
    if not current > 0:
        raise SimulationFailed(f"tail step {current} A is not positive")
    return change / (4 * current)


def tail_result(printed, path, run_time):
    """Pushing, summed tail-current noise and its parts from the tail deck's figures and spectra."""
    data = measure.read_wrdata(path, ("total",) + TAIL_GROUPS)
    frequency, total = noise.check_spectrum(data["frequency"], data["total"], "tail current noise")

    # The bias is what is left when the named devices are taken out, so a part above the total is an error.
    named = sum(data[name] for name in TAIL_GROUPS if name not in ("bias", "flicker"))
    if np.any(named > total * (1 + 1e-6)) or np.any(data["flicker"] > data["mirror"] * (1 + 1e-6)):
        raise SimulationFailed(f"{path}: a part of the tail noise exceeds the whole")
    return {
        "push": tail_pushing(figure(printed, "tail_freq_change_hz"), figure(printed, "tail_push_current_a")),
        "spectrum": (frequency, total),
        "groups": {name: np.maximum(data[name], 0.0) for name in TAIL_GROUPS},
        "current": figure(printed, "tail_dc_a"),
        "time": run_time,
    }


def tail(setting, mode, fitted, lock=True):
    """Tail pushing and noise at the fitted lock point, or at the deck's own band code and voltage."""
    overrides = {"mode": mode.even, "push_current": TAIL_PUSH}
    if lock:
        overrides |= {f"code_{mode.name}": fitted.code, f"vtune_{mode.name}": float(fitted.loop.lock_voltage())}
    printed, folder, run_time = timed_run(setting, f"noise_tail_{mode.name}", "vco_tail_noise", overrides)
    return tail_result(printed, folder / "tail_noise.dat", run_time)


def tail_figures(result):
    """Pushing, current and noise densities of the tail run, in MHz/mA, mA and pA per root hertz."""
    frequency, total = result["spectrum"]
    figures = {"tail_push_mhz_per_ma": 1e-9 * result["push"], "tail_dc_ma": 1e3 * result["current"]}
    for label, offset in TAIL_OFFSETS.items():
        at = np.array([offset])
        figures[f"tail_noise_{label}_pa"] = 1e12 * float(np.sqrt(noise.interpolate_spectrum(frequency, total, at)[0]))
    for name, density in result["groups"].items():
        part = noise.interpolate_spectrum(frequency, density, np.array([1e6]), name)[0]
        figures[f"tail_{name}_1m_pa"] = 1e12 * float(np.sqrt(part))
    figures["tail_run_s"] = result["time"]
    return figures


# Pump, filter, regulator and dividers

def pump_and_filter(setting, mode, fitted):
    loop = fitted.loop
    overrides = {"even": mode.icp_even, "vlock": float(loop.lock_voltage()), "cin": fitted.cin}
    _, folder, run_time = timed_run(setting, f"noise_cp_{mode.name}", "cp_noise", overrides)
    return {"on": read_spectrum(folder / "cp_on.dat", "cp_on_density"),
            "off": read_spectrum(folder / "cp_off.dat", "cp_off_density"),
            "filter": read_spectrum(folder / "lf_noise.dat", "lf_density"),
            "time": run_time}


def regulator(setting):
    _, folder, run_time = timed_run(setting, "noise_ldo", "ldo_noise", {})
    return {"spectrum": read_spectrum(folder / "ldo_noise.dat", "ldo_density"), "time": run_time}


def dividers(setting):
    printed, folder, run_time = timed_run(setting, "noise_div", "div_noise", {})
    slope = 1e12 * figure(printed, "div_slope_v_per_ps")
    if slope <= 0:
        raise SimulationFailed(f"the converter edge slope {slope} V/s is not positive")
    return {"spectrum": read_spectrum(folder / "div_noise.dat", "div_density"), "slope": slope,
            "jitter": 1e-3 * figure(printed, "div_noise_rms_mv") / slope, "time": run_time}


# Whole estimate

def mode_estimate(setting, mode, fitted, osc, pump, ldo, divider, tail_run, bench_push=None):
    loop = fitted.loop
    offsets = noise.offsets()
    core, bias, pushing = oscillator_spectra(osc, offsets, bench_push)
    tail_density = noise.interpolate_spectrum(*tail_run["spectrum"], offsets, "tail current noise")
    tail_term = noise.frequency_noise(tail_run["push"], tail_density, offsets)
    duty = loop.reset * loop.fref
    if not 0 < duty < 1:
        raise SimulationFailed(f"pump on-time {1e12 * loop.reset:.1f} ps gives no duty cycle")
    pump_density = (duty * noise.interpolate_spectrum(*pump["on"], offsets, "pump on")
                    + (1 - duty) * noise.interpolate_spectrum(*pump["off"], offsets, "pump off"))
    sources = {
        "oscillator": core,
        "bias_resistors": bias,
        "tail": tail_term,
        "ldo": noise.frequency_noise(np.abs(pushing), noise.interpolate_spectrum(*ldo["spectrum"], offsets, "ldo"),
                                     offsets),
        "pump": pump_density,
        "filter": noise.interpolate_spectrum(*pump["filter"], offsets, "filter"),
        "reference": noise.reference_noise(offsets),
        "divider": noise.switching_phase_noise(*divider["spectrum"], divider["slope"], loop.fref, offsets),
    }
    terms = noise.output_terms(loop, offsets, sources)
    carrier = loop.n * loop.fref
    jitter = noise.jitter_by_source(offsets, terms, carrier)

    # write the spectra for the plot
    total = np.sum(list(terms.values()), axis=0)
    free = {"oscillator": core, "bias_resistors": bias, "tail": tail_term}
    columns = [offsets] + [noise.dbc(free[name]) for name in FREE_SOURCES] + [
        noise.dbc(terms[name]) for name in OUTPUT_SOURCES]
    header = ",".join(["offset_hz"] + [f"free_{name}_dbc" for name in FREE_SOURCES]
                      + [f"{name}_dbc" for name in OUTPUT_SOURCES]) + ",total_dbc"
    np.savetxt(setting.folder / f"noise_{mode.name}.csv", np.column_stack(columns + [noise.dbc(total)]),
               delimiter=",", header=header, comments="", fmt="%.6g")

    # figures, with the FoM over every free-running oscillator term and also without the tail
    def at_1mhz(spectrum):
        return float(np.interp(6.0, np.log10(offsets), spectrum))

    free_1mhz = at_1mhz(core + bias + tail_term)
    variance = sum(jitter[name] ** 2 for name in OUTPUT_SOURCES)
    figures = {
        "jitter_ps": 1e12 * jitter["total"],
        "jitter_without_tail_ps": 1e12 * np.sqrt(max(jitter["total"] ** 2 - jitter["tail"] ** 2, 0.0)),
        "fom_db": noise.figure_of_merit(free_1mhz, osc["frequency"], osc["power"]),
        "fom_without_tail_db": noise.figure_of_merit(at_1mhz(core + bias), osc["frequency"], osc["power"]),
        "vco_l1m_dbc": float(noise.dbc(at_1mhz(core))),
        "bias_l1m_dbc": float(noise.dbc(at_1mhz(bias))),
        "tail_l1m_dbc": float(noise.dbc(at_1mhz(tail_term))),
        "free_l1m_dbc": float(noise.dbc(free_1mhz)),
        "vco_freq_ghz": 1e-9 * osc["frequency"],
        "vco_amp_v": osc["amplitude"],
        "vco_power_mw": 1e3 * osc["power"],
        "vco_code": fitted.code,
        "vco_vctrl_v": float(loop.lock_voltage()),
        "push_mhz_per_v": 1e-6 * (bench_push[0] if bench_push else osc["push"]),
        "push_fast_mhz_per_v": 1e-6 * (bench_push[1] if bench_push else osc["push"] - osc["bias_gain"]),
        "push_from_bench": int(bench_push is not None),
        "bias_node_mhz_per_v": 1e-6 * osc["bias_gain"],
        "kicks": osc["kicks"],
        "divider_edge_fs": 1e15 * divider["jitter"],
        "isf_run_s": osc["times"][0],
        "vco_noise_run_s": osc["times"][1],
        "cp_noise_run_s": pump["time"],
    }
    figures |= tail_figures(tail_run)
    for name in OUTPUT_SOURCES:
        figures[f"jitter_{name}_ps"] = 1e12 * jitter[name]
        figures[f"share_{name}_pct"] = 100 * jitter[name] ** 2 / variance
    return {f"{mode.name}_{name}": value for name, value in figures.items()}


def noise_figures(setting, blocks, fitted, pushing=None):
    """Jitter and FoM estimates of both modes, by source, from the noise decks at this corner.

    pushing holds the pushing bench's figures, or None where it was not run.
    """
    jobs = [("ldo", regulator, (setting,)), ("divider", dividers, (setting,))]
    for mode in MODES:
        jobs.append((("oscillator", mode.name), oscillator, (setting, mode, fitted[mode.name])))
        jobs.append((("pump", mode.name), pump_and_filter, (setting, mode, fitted[mode.name])))

    # Queue the tail decks last, so that they fill the pool behind the long kicked transients.
    for mode in MODES:
        jobs.append((("tail", mode.name), tail, (setting, mode, fitted[mode.name])))
    results = run_parallel(jobs)

    figures = {"ldo_noise_run_s": results["ldo"]["time"], "div_noise_run_s": results["divider"]["time"]}
    for mode in MODES:
        figures |= mode_estimate(setting, mode, fitted[mode.name], results[("oscillator", mode.name)],
                                 results[("pump", mode.name)], results["ldo"], results["divider"],
                                 results[("tail", mode.name)], bench_pushing(pushing, mode))
    return figures


def main():
    parser = argparse.ArgumentParser(description="Spremo phase-noise and jitter estimate")
    add_corner_options(parser)
    parser.add_argument("--blocks", help="block figures saved by an earlier run (JSON), to skip the block benches")
    parser.add_argument("--tail", action="store_true",
                        help="run the tail deck alone in both modes, at the deck's own band codes and voltages")
    arguments = parser.parse_args()
    setting = setting_from(parser, arguments)
    setting.folder.mkdir(parents=True, exist_ok=True)

    try:
        if arguments.tail:
            say(f"tail decks started at {setting.corner}, at the deck's own band codes and control voltages")
            results = run_parallel([(mode.name, tail, (setting, mode, None, False)) for mode in MODES])
            for mode in MODES:
                print_figures(tail_figures(results[mode.name]), prefix=f"{mode.name}_")
            return 0

        # Run or reload the block benches that the loop fit needs. The divider delay plays no part in
        # the noise, so the divider chain is not run and the fit carries no delay.
        if arguments.blocks:
            say(f"block figures from {arguments.blocks}")
            blocks = json.loads(Path(arguments.blocks).read_text())
        else:
            blocks = characterise_blocks(setting, BLOCKS_NEEDED)
            (setting.folder / "blocks.json").write_text(json.dumps(blocks, indent=1))
        fitted = {}
        for mode in MODES:
            code, loop, cin = loop_parameters(blocks, mode)
            fitted[mode.name] = Fitted(code, loop, None, cin)

        say(f"noise decks started at {setting.corner}")
        print_figures(noise_figures(setting, blocks, fitted))
    except (SimulationFailed, ValueError, KeyError, OSError) as failure:
        print(f"noise: failed: {failure}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
