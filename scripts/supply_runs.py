"""Spremo supply, spur, margin, overlap and lock-time runs"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import loop as loopmodel  # noqa: E402
from model import sequence, supply  # noqa: E402
from scripts.fits import WINDOW_LABELS, label_volts  # noqa: E402
from scripts.spice import SimulationFailed, bench_text, figure, run_deck  # noqa: E402

MODES = ("odd", "even")
FREQUENCY_HZ = {"odd": 5.76e9, "even": 7.68e9}
SUPPLY_RIPPLE_V = 0.02
RIPPLE_LABELS = ("037", "055", "073")
LDO_RIPPLES = ("ldo_ripple_mv", "ldo_ripple_high_mv", "ldo_ripple_low_mv")
BANK_CODES = range(8)


def say(text):
    print(f"supply: {text}", flush=True)


# Inputs from the block benches

def window_points(tune, mode):
    volts = np.array([label_volts(label) for label in WINDOW_LABELS])
    hertz = np.array([1e9 * figure(tune, f"{mode}_window_v{label}_freq_ghz") for label in WINDOW_LABELS])
    return volts, hertz


def pump_gain(blocks, mode):
    """PFD and pump gain in amperes from the charge per cycle at -5 and +5 ps."""
    pfd = blocks["pfd"]
    return supply.charge_gain(1e-15 * figure(pfd, f"cp_charge_fc_{mode}_m5"),
                              1e-15 * figure(pfd, f"cp_charge_fc_{mode}_p5"))


def lock_kvco(fitted):
    loop = fitted.loop
    return float(loop.tuning.gain(loop.lock_voltage()))


def hold_frequencies(tune, mode):
    """Every code's frequency at the hold voltage, measured where the tuning bench ran the code."""
    measured = {code: 1e9 * tune[f"{mode}_c{code}_v055_freq_ghz"] for code in BANK_CODES
                if f"{mode}_c{code}_v055_freq_ghz" in tune}
    return sequence.bank_frequencies(measured)


# Figures of each row

def margin_figures(blocks, fitted, mode):
    volts, hertz = window_points(blocks["vco_tune"], mode)
    kvcos = supply.segment_gains(volts, hertz)
    gain = pump_gain(blocks, mode)
    margin = supply.window_phase_margin(fitted.loop, gain, kvcos)
    kvco = lock_kvco(fitted)
    return {f"{mode}_pm_deg": margin, f"{mode}_pump_gain_ua": 1e6 * gain,
            f"{mode}_kvco_window_min_mhz_per_v": 1e-6 * float(np.min(kvcos)),
            f"{mode}_kvco_window_max_mhz_per_v": 1e-6 * float(np.max(kvcos)),
            f"{mode}_crossover_lock_mhz": 1e-6 * loopmodel.crossover(supply.with_gain(fitted.loop, gain), kvco)}


def overlap_figures(blocks):
    tune = blocks["vco_tune"]
    edges = {code: (figure(tune, f"odd_c{code}_v030_freq_ghz"), figure(tune, f"odd_c{code}_v080_freq_ghz"))
             for code in BANK_CODES}
    return {"odd_overlap_pct": supply.band_overlap(edges)}


def spur_figures(spur, fitted, mode):
    ripple = 1e-6 * figure(spur, f"cp_spur_vctrl_uv_{mode}")
    return {f"{mode}_spur_dbc": supply.reference_spur_dbc(lock_kvco(fitted), ripple),
            f"{mode}_vctrl_ripple_240_uv": 1e6 * ripple}


def ripple_figures(blocks, fitted, mode, charges, pushing):
    """Peak jitter for the vdd12 ripple, from each path's own bench, with its terms."""
    vdd10 = 1e-3 * max(figure(blocks["ldo"], name) for name in LDO_RIPPLES)
    gain = pump_gain(blocks, mode)
    kvco = lock_kvco(fitted)
    closed, error = supply.transfers(supply.with_gain(fitted.loop, gain), kvco)
    f_out = FREQUENCY_HZ[mode]
    charge = 1e-15 * max(abs(figure(charges, f"cp_ripple_fc_{mode}_v{label}")) for label in RIPPLE_LABELS)
    chain = blocks["div_chain"]

    # The pushing bench steps vdd12 with the regulator on, so its vdd12 figure holds the regulator's
    # static line term through vdd10 as well. Take that term out, since the transient bench's vdd10
    # ripple carries it at 1 MHz.
    push_vdd10 = 1e6 * figure(pushing, f"{mode}_push_vdd10_fast_mhz_per_v")
    line = 1e-3 * figure(pushing, f"{mode}_vdd10_mv_per_v")
    push_vdd12 = 1e6 * figure(pushing, f"{mode}_push_vdd12_fast_mhz_per_v") - push_vdd10 * line

    terms = {
        "push_vdd10": supply.pushing_jitter(push_vdd10, vdd10, f_out, error),
        "push_vdd12": supply.pushing_jitter(push_vdd12, SUPPLY_RIPPLE_V, f_out, error),
        "pump": supply.charge_jitter(charge, gain, closed),
        "divider": supply.divider_jitter(1e-12 * figure(chain, f"outbuf_delay_{mode}_ps_per_v"),
                                         1e-12 * figure(chain, f"chain_delay_{mode}_ps_per_v"), vdd10, closed),
    }

    # Add the peaks, since no bench gives the phase of the vdd10 ripple against the vdd12 ripple.
    figures = {f"{mode}_ripple_jitter_ps": 1e12 * sum(terms.values()), f"{mode}_ripple_vdd10_mv": 1e3 * vdd10,
               f"{mode}_ripple_charge_fc": 1e15 * charge}
    figures |= {f"{mode}_ripple_{name}_ps": 1e12 * value for name, value in terms.items()}
    return figures


def lock_figures(blocks, fitted, mode, start):
    starts = (1e-9 * figure(start, "start_bias_settle_ns"), 1e-9 * figure(start, "start_ldo_settle_ns"),
              1e-9 * figure(blocks["vco_amplitude"], f"{mode}_startup_ns"))
    frequencies = hold_frequencies(blocks["vco_tune"], mode)
    total, code, settle = sequence.lock_time(fitted.loop, frequencies, starts)
    return {f"{mode}_lock_time_us": 1e6 * total, f"{mode}_search_code": code, f"{mode}_settle_us": 1e6 * settle}


# Runs

def guarded_deck(setting, name, deck, overrides=None):
    """Run one deck and return its figures, or the reason it gave none."""
    try:
        figures, _ = run_deck(setting, name, bench_text(deck), overrides)
        return figures, None
    except (SimulationFailed, OSError) as failure:
        return None, f"{name}: {failure}"


# Decks that need nothing from the block benches, so they can share the block benches' pool, by the
# figure group that reads them. The pump ripple deck runs once a mode, side by side, since it is the
# longest of the pool.
RIPPLE_PARTS = {"cp_ripple_odd": {"ripple_mode": 0}, "cp_ripple_even": {"ripple_mode": 1}}
DECK_GROUPS = {"vco_push": ("ripple", "noise"), "supply_start": ("lock_time",), "cp_ripple": ("ripple",)}


def independent_jobs(setting, groups, codes):
    """Jobs for the pushing, start and pump ripple decks that the figure groups read.

    The pushing deck runs at the codes that the search picked, where the loop locks.
    """
    jobs = []
    for name, readers in DECK_GROUPS.items():
        if not set(readers) & set(groups):
            continue
        if name == "cp_ripple":
            jobs += [(part, guarded_deck, (setting, part, name, overrides)) for part, overrides in RIPPLE_PARTS.items()]
        elif name == "vco_push":
            jobs.append((name, guarded_deck, (setting, name, name, dict(codes))))
        else:
            jobs.append((name, guarded_deck, (setting, name, name)))
    return jobs


def independent_runs(results):
    """The results of the independent jobs by deck name, with the pump ripple parts joined."""
    runs = {name: results[name] for name in DECK_GROUPS if name in results}
    parts = [results[part] for part in RIPPLE_PARTS if part in results]
    if not parts:
        return runs
    if len(parts) != len(RIPPLE_PARTS):
        raise SimulationFailed("the pump ripple deck ran in only one mode")
    reasons = [reason for _, reason in parts if reason]
    if reasons:
        runs["cp_ripple"] = (None, "; ".join(reasons))
    else:
        runs["cp_ripple"] = ({name: value for figures, _ in parts for name, value in figures.items()}, None)
    return runs


def spur_run(setting, fitted):
    """The spur deck at each mode's lock voltage and oscillator load."""
    spur = {"vhold_odd": fitted["odd"].loop.lock_voltage(), "vhold_even": fitted["even"].loop.lock_voltage(),
            "cin_odd": fitted["odd"].cin, "cin_even": fitted["even"].cin}
    return guarded_deck(setting, "cp_spur", "cp_spur", spur)


def attempt(failures, name, function, *arguments):
    """Run one figure group, recording a model failure instead of stopping the others.

    A failed simulation or a figure that a bench did not print still stops the bench.
    """
    try:
        return function(*arguments)
    except (ValueError, KeyError) as failure:
        failures.append(f"{name}: {failure}")
        say(f"{name} failed: {failure}")
        return {}


def run_figures(runs, name):
    """One deck's figures from the runs, failing where it failed or was never run."""
    if name not in runs:
        raise SimulationFailed(f"the {name} deck was not run")
    figures, reason = runs[name]
    if reason:
        raise SimulationFailed(reason)
    return figures


def supply_figures(blocks, fitted, runs, groups):
    """The margin, overlap, spur, ripple and lock-time figures of the given groups, and the failures met.

    runs holds the results of the start, spur, pump ripple and pushing decks that the groups read.
    """
    failures = []
    figures = {}
    if "overlap" in groups:
        figures |= attempt(failures, "overlap", overlap_figures, blocks)
    if "lock_time" in groups:
        start = run_figures(runs, "supply_start")
        figures |= {name: value for name, value in start.items() if name.startswith("start_")}
    for mode in MODES:
        if "margin" in groups:
            figures |= attempt(failures, f"{mode} phase margin", margin_figures, blocks, fitted[mode], mode)
        if "lock_time" in groups:
            figures |= attempt(failures, f"{mode} lock time", lock_figures, blocks, fitted[mode], mode, start)
        if "spur" in groups:
            figures |= attempt(failures, f"{mode} spur", spur_figures, run_figures(runs, "cp_spur"), fitted[mode], mode)
        if "ripple" in groups:
            figures |= attempt(failures, f"{mode} supply ripple", ripple_figures, blocks, fitted[mode], mode,
                               run_figures(runs, "cp_ripple"), run_figures(runs, "vco_push"))
    return figures, failures
