"""Supply, spur, margin and overlap tests"""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import loop, supply  # noqa: E402
from scripts import supply_runs  # noqa: E402
from scripts.spice import SimulationFailed  # noqa: E402

# A second-order filter: R3 and C3 are kept far out of the band so the answer stays closed-form.
R1, C1, C2 = 4.4e3, 87e-12, 1.74e-12
FILTER = loop.Filter(r1=R1, c1=C1, c2=C2, r3=1.0, c3=1e-18)
ICP = 147e-6
N = 24
SPREAD = 1 + C1 / C2
ZERO = 1 / (R1 * C1)
CROSSOVER = ZERO * np.sqrt(SPREAD)
KVCO = N * CROSSOVER**2 * (C1 + C2) / (ICP * np.sqrt(SPREAD))


def known_loop():
    return loop.Loop(n=N, icp_up=1e-3, icp_down=1e-3, reset=0.0, fref=240e6, leak=0.0, filter=FILTER,
                     tuning=loop.Tuning(v0=0.55, f0=5.76e9, k1=KVCO, k2=0.0, k3=0.0))


def known_margin():
    """Margin at the geometric mean of zero and pole, less the half-period sampling delay."""
    peak = np.degrees(np.arctan(np.sqrt(SPREAD)) - np.arctan(1 / np.sqrt(SPREAD)))
    return peak - np.degrees(CROSSOVER / 240e6 / 2)


# PFD and pump gain

def test_charge_gain_from_slope():
    print("checking the pump gain from the charge at -5 and +5 ps")
    assert 1e6 * supply.charge_gain(-0.735e-15, 0.735e-15) == pytest.approx(147.0, abs=0.01)
    assert 1e6 * supply.charge_gain(0.1e-15, 1.57e-15) == pytest.approx(147.0, abs=0.01)


def test_charge_gain_rejects_swapped_and_garbled_points():
    with pytest.raises(ValueError):
        supply.charge_gain(0.735e-15, -0.735e-15)
    with pytest.raises(ValueError):
        supply.charge_gain(float("nan"), 0.735e-15)


# Phase margin

def test_phase_margin_of_known_loop():
    margin = supply.window_phase_margin(known_loop(), ICP, [KVCO])
    print(f"margin {margin:.3f} deg against {known_margin():.3f} deg")
    assert margin == pytest.approx(known_margin(), abs=0.05)


def test_phase_margin_takes_the_worst_gain_in_either_order():
    low = supply.window_phase_margin(known_loop(), ICP, [KVCO / 4])
    assert low < known_margin() - 5
    assert supply.window_phase_margin(known_loop(), ICP, [KVCO, KVCO / 4]) == pytest.approx(low, abs=1e-9)
    assert supply.window_phase_margin(known_loop(), ICP, [KVCO / 4, KVCO]) == pytest.approx(low, abs=1e-9)


def test_phase_margin_uses_the_pump_gain_not_the_loop_current():
    doubled = supply.window_phase_margin(known_loop(), 2 * ICP, [KVCO])
    assert abs(doubled - known_margin()) > 2


def test_phase_margin_rejects_negative_gain():
    with pytest.raises(ValueError):
        supply.window_phase_margin(known_loop(), ICP, [KVCO, -KVCO])


def test_segment_gains():
    volts = np.linspace(0.30, 0.80, 11)
    hertz = 5.5e9 + 880e6 * volts + 400e6 * (volts - 0.55) ** 2
    gains = supply.segment_gains(volts, hertz)
    assert gains.size == 10
    assert 1e-6 * gains[0] == pytest.approx(880 - 400 * 0.45, abs=0.01)
    assert 1e-6 * gains[-1] == pytest.approx(880 + 400 * 0.45, abs=0.01)


def test_segment_gains_reject_garbled_points():
    volts = np.linspace(0.30, 0.80, 11)
    with pytest.raises(ValueError):
        supply.segment_gains(volts[::-1], 5.5e9 + 880e6 * volts)
    with pytest.raises(ValueError):
        supply.segment_gains(volts, np.full(10, 5.7e9))
    with pytest.raises(ValueError):
        supply.segment_gains(volts, np.where(volts > 0.5, np.nan, 5.7e9))


# Band overlap

def made_up_bank():
    """Centres 100 MHz apart with a 250 MHz range, except codes 3 and 4, whose ranges share 30 MHz."""
    edges = {}
    for code in range(8):
        centre = 6.2e9 - 100e6 * code - (120e6 if code >= 4 else 0.0)
        edges[code] = (1e-9 * (centre - 125e6), 1e-9 * (centre + 125e6))
    return edges


def test_overlap_of_made_up_bank():
    print("checking the overlap of a made-up bank in both code orders")
    assert supply.band_overlap(made_up_bank()) == pytest.approx(100 * 30e6 / 220e6, abs=1e-6)


def test_overlap_in_both_code_orders():
    edges = made_up_bank()
    reversed_codes = {7 - code: pair for code, pair in edges.items()}
    swapped_ends = {code: pair[::-1] for code, pair in edges.items()}
    expected = supply.band_overlap(edges)
    assert supply.band_overlap(reversed_codes) == pytest.approx(expected, abs=1e-9)
    assert supply.band_overlap(swapped_ends) == pytest.approx(expected, abs=1e-9)


def test_overlap_is_negative_for_a_gap():
    edges = {0: (5.9, 6.0), 1: (5.7, 5.8)}
    assert supply.band_overlap(edges) == pytest.approx(-50.0, abs=1e-6)


def test_overlap_rejects_missing_or_garbled_codes():
    edges = made_up_bank()
    with pytest.raises(ValueError):
        supply.band_overlap({code: pair for code, pair in edges.items() if code != 4})
    with pytest.raises(ValueError):
        supply.band_overlap(edges | {5: (0.0, 0.0)})
    with pytest.raises(ValueError):
        supply.band_overlap(edges | {5: edges[2]})
    with pytest.raises(SimulationFailed):
        supply_runs.overlap_figures({"vco_tune": {f"odd_c{code}_v030_freq_ghz": 5.7 for code in range(8)}})


# Reference spur

def test_spur_of_known_ripple():
    print("checking the spur of a known control ripple")
    assert supply.reference_spur_dbc(1e9, 0.48e-3) == pytest.approx(-60.0, abs=1e-6)
    assert supply.reference_spur_dbc(1e9, 0.96e-3) == pytest.approx(-60.0 + 20 * np.log10(2), abs=1e-6)


def test_spur_rejects_zero_and_garbled_ripple():
    with pytest.raises(ValueError):
        supply.reference_spur_dbc(1e9, 0.0)
    with pytest.raises(ValueError):
        supply.reference_spur_dbc(float("nan"), 1e-3)


# Supply ripple

def test_transfers_at_crossover():
    closed, error = supply.transfers(supply.with_gain(known_loop(), ICP), KVCO, CROSSOVER / (2 * np.pi))
    margin = np.radians(known_margin())
    assert closed + error == pytest.approx(1.0, abs=1e-12)
    assert abs(closed) == pytest.approx(1 / (2 * np.sin(margin / 2)), abs=1e-6)
    assert abs(error) == pytest.approx(1 / (2 * np.sin(margin / 2)), abs=1e-6)


def test_transfers_far_from_crossover():
    closed, error = supply.transfers(supply.with_gain(known_loop(), ICP), KVCO, 1e3)
    assert abs(closed) == pytest.approx(1.0, abs=1e-3)
    assert abs(error) < 1e-3


def test_pushing_through_known_transfer():
    print("checking pushing of 15 MHz/V by 0.4 mV at 1 MHz through an error transfer of 0.5")
    jitter = supply.pushing_jitter(15e6, 0.4e-3, 5.76e9, 0.5)
    assert 1e12 * jitter == pytest.approx(15e6 * 0.4e-3 / (2 * np.pi * 1e6 * 5.76e9) * 0.5 * 1e12, abs=1e-6)
    assert 1e12 * jitter == pytest.approx(0.0829, abs=1e-4)
    assert supply.pushing_jitter(-15e6, 0.4e-3, 5.76e9, 0.5) == pytest.approx(jitter, abs=1e-20)


def test_charge_through_known_transfer():
    assert 1e12 * supply.charge_jitter(0.1e-15, 147e-6, 1.2) == pytest.approx(0.8163, abs=1e-4)
    with pytest.raises(ValueError):
        supply.charge_jitter(0.1e-15, -147e-6, 1.2)


def test_divider_paths_cancel_inside_the_loop_in_either_order():
    print("checking the shared prescaler delay against the loop's transfer")
    assert 1e12 * supply.divider_jitter(-1e-9, -1e-9, 0.4e-3, 1.0) == pytest.approx(0.0, abs=1e-9)
    assert 1e12 * supply.divider_jitter(-1e-9, -2e-9, 0.4e-3, 0.0) == pytest.approx(0.4, abs=1e-6)
    assert 1e12 * supply.divider_jitter(-1e-9, -2e-9, 0.4e-3, 0.5) == pytest.approx(0.0, abs=1e-9)
    assert 1e12 * supply.divider_jitter(-2e-9, -1e-9, 0.4e-3, 0.5) == pytest.approx(0.6, abs=1e-6)
    assert 1e12 * supply.divider_jitter(-1e-9, -1e-9, 0.4e-3, 1j) == pytest.approx(0.4 * 2**0.5, abs=1e-6)
    with pytest.raises(ValueError):
        supply.divider_jitter(float("nan"), -1e-9, 0.4e-3, 1.0)


# Ripple figures from printed figures

def printed_inputs():
    blocks = {
        "ldo": {"ldo_ripple_mv": 0.3, "ldo_ripple_high_mv": 0.4, "ldo_ripple_low_mv": 0.2},
        "pfd": {"cp_charge_fc_odd_m5": -0.735, "cp_charge_fc_odd_p5": 0.735},
        "div_chain": {"chain_delay_odd_ps_per_v": 300.0, "outbuf_delay_odd_ps_per_v": -100.0},
    }
    charges = {"cp_ripple_fc_odd_v037": 0.01, "cp_ripple_fc_odd_v055": -0.03, "cp_ripple_fc_odd_v073": 0.02}
    pushing = {"odd_push_vdd10_fast_mhz_per_v": 15.0, "odd_vdd10_mv_per_v": 2.0,
               "odd_push_vdd12_fast_mhz_per_v": 15.0 * 2.0e-3 + 5.0}
    return blocks, charges, pushing


def test_ripple_figures_add_each_path():
    print("checking the ripple terms from printed figures")
    blocks, charges, pushing = printed_inputs()
    fitted = SimpleNamespace(loop=known_loop())
    figures = supply_runs.ripple_figures(blocks, fitted, "odd", charges, pushing)
    closed, error = supply.transfers(supply.with_gain(known_loop(), ICP), KVCO)
    expected = {
        "push_vdd10": 15e6 * 0.4e-3 / (2 * np.pi * 1e6 * 5.76e9) * abs(error),
        "push_vdd12": 5e6 * 0.02 / (2 * np.pi * 1e6 * 5.76e9) * abs(error),
        "pump": 0.03e-15 / ICP * abs(closed),
        "divider": abs(-100e-12 - closed * 300e-12) * 0.4e-3,
    }
    for name, value in expected.items():
        assert figures[f"odd_ripple_{name}_ps"] == pytest.approx(1e12 * value, abs=1e-5)
    assert figures["odd_ripple_jitter_ps"] == pytest.approx(1e12 * sum(expected.values()), abs=1e-5)


def test_ripple_figures_fail_on_a_missing_path():
    blocks, charges, pushing = printed_inputs()
    fitted = SimpleNamespace(loop=known_loop())
    del pushing["odd_vdd10_mv_per_v"]
    with pytest.raises(SimulationFailed):
        supply_runs.ripple_figures(blocks, fitted, "odd", charges, pushing)
    blocks, charges, pushing = printed_inputs()
    charges["cp_ripple_fc_odd_v055"] = float("nan")
    with pytest.raises(SimulationFailed):
        supply_runs.ripple_figures(blocks, fitted, "odd", charges, pushing)


# Model bench

def fake_pool(modelbench, monkeypatch, calls, noise=None, cp_spur=({}, None)):
    """Replace the model bench's simulations with canned results, recording each job's key and arguments."""
    push = {"odd_push_vdd10_mhz_per_v": -15.0, "odd_push_vdd10_fast_mhz_per_v": -12.0}

    def pool(jobs, workers=3):
        results = {}
        for key, function, arguments in jobs:
            calls[key] = arguments
            if key == "noise":
                results[key] = noise if noise is not None else function(*arguments)
            elif key == "cp_spur":
                results[key] = cp_spur
            elif key == "vco_push":
                results[key] = (push, None)
            elif key in ("supply_start", *modelbench_ripple_parts()):
                results[key] = ({}, None)
            else:
                results[key] = {}
        return results

    monkeypatch.setattr(modelbench, "run_parallel", pool)
    monkeypatch.setattr(modelbench, "fit_modes", lambda blocks: {})
    monkeypatch.setattr(modelbench, "searched_codes", lambda setting: (dict(CODES), {"search_odd_code": 3}))
    return push


CODES = {"odd_code": 3, "even_code": 5}


def modelbench_ripple_parts():
    from scripts import supply_runs
    return tuple(supply_runs.RIPPLE_PARTS)


def test_corner_rows_follow_the_locked_limits():
    print("checking that each corner's model rows come from the locked limits")
    from scripts import modelbench
    fast = modelbench.corner_rows("fast")
    assert set(fast) == {"odd_overlap_pct", "odd_pm_deg", "even_pm_deg"}
    tt = modelbench.corner_rows("tt")
    assert {"odd_crossover_lock_mhz", "even_crossover_lock_mhz", "odd_fom_db"} <= set(tt)
    assert "odd_jitter_ps" not in tt
    slow = modelbench.corner_rows("slow")
    assert {"odd_jitter_ps", "even_ripple_jitter_ps", "odd_spur_dbc", "even_lock_time_us"} <= set(slow)
    assert "odd_crossover_lock_mhz" not in slow
    assert modelbench.groups_of(fast) == {"margin", "overlap"}
    assert modelbench.groups_of(tt) == {"margin", "overlap", "noise"}
    assert modelbench.groups_of(slow) == set(modelbench.GROUPS)
    with pytest.raises(ValueError):
        modelbench.corner_rows("nocorner")


def test_corner_rows_of_a_garbled_limits_file_fail(tmp_path):
    print("checking that a limits file without the corner, or unreadable, fails")
    from scripts import modelbench
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\n[[spec]]\nname = "x"\nfigure = "model.odd_unknown"\n')
    with pytest.raises(ValueError):
        modelbench.groups_of(modelbench.corner_rows("tt", limits))
    limits.write_text("[[corner]\nname = tt")
    with pytest.raises(ValueError):
        modelbench.corner_rows("tt", limits)
    with pytest.raises(OSError):
        modelbench.corner_rows("tt", tmp_path / "missing.toml")


def test_block_plan_runs_whole_benches_only_where_a_group_reads_them():
    print("checking which block benches each corner's groups run, and at what scope")
    from scripts import modelbench
    from scripts.fits import FIT_BENCHES, FIT_OVERRIDES
    fast = modelbench.block_plan({"margin"}, CODES)
    assert set(fast) == set(FIT_BENCHES)
    assert fast["vco_tune"] == {"vco_scope": 0, "odd_code": 3, "even_code": 5}
    assert fast["div_chain"] == FIT_OVERRIDES["div_chain"]
    overlap = modelbench.block_plan({"margin", "overlap"}, CODES)
    assert overlap["vco_tune"] == CODES and overlap["div_chain"] == FIT_OVERRIDES["div_chain"]
    slow = modelbench.block_plan(set(modelbench.GROUPS), CODES)
    assert set(slow) == set(FIT_BENCHES) | {"ldo", "vco_amplitude"}
    assert slow["div_chain"] is None and slow["vco_tune"] == CODES and slow["cp"] == FIT_OVERRIDES["cp"]
    assert FIT_OVERRIDES["vco_tune"] == {"vco_scope": 0}


def test_model_bench_fails_on_any_missing_row(monkeypatch, capsys):
    print("checking that the model bench names every row it could not make")
    from scripts import modelbench
    calls = {}
    fake_pool(modelbench, monkeypatch, calls)
    rows = modelbench.corner_rows("slow")
    made = {name: 1.0 for name in rows if name != "odd_spur_dbc"}
    monkeypatch.setattr(modelbench, "noise_figures", lambda setting, blocks, fitted, pushing: {})
    monkeypatch.setattr(modelbench, "supply_figures", lambda blocks, fitted, runs, groups: (made, ["cp_spur: no deck"]))
    setting = SimpleNamespace(corner="slow")
    failures = modelbench.model_bench(setting)
    printed = capsys.readouterr().out
    assert "odd_jitter_ps = 1" in printed
    assert failures == ["cp_spur: no deck", "no odd_spur_dbc was made"]

    monkeypatch.setattr(modelbench, "supply_figures",
                        lambda blocks, fitted, runs, groups: ({name: 1.0 for name in rows}, []))
    assert modelbench.model_bench(setting) == []


def test_model_bench_runs_only_the_decks_of_its_corner(monkeypatch):
    print("checking that the fast corner runs no noise, spur, ripple or start deck")
    from scripts import modelbench
    calls = {}
    fake_pool(modelbench, monkeypatch, calls)
    rows = modelbench.corner_rows("fast")
    monkeypatch.setattr(modelbench, "supply_figures",
                        lambda blocks, fitted, runs, groups: ({name: 1.0 for name in rows}, []))
    assert modelbench.model_bench(SimpleNamespace(corner="fast")) == []
    assert set(calls) == set(modelbench.block_plan({"margin", "overlap"}, CODES))


def test_model_bench_passes_the_pushing_run_to_the_noise_estimate(monkeypatch):
    print("checking that the noise estimate receives the pushing bench's own figures")
    from scripts import modelbench
    calls = {}
    push = fake_pool(modelbench, monkeypatch, calls)
    received = {}

    def noise(setting, blocks, fitted, pushing):
        received["pushing"] = pushing
        return {"odd_fom_db": 180.0, "even_fom_db": 180.0}

    monkeypatch.setattr(modelbench, "noise_figures", noise)
    rows = [name for name in modelbench.corner_rows("tt") if "fom" not in name]
    monkeypatch.setattr(modelbench, "supply_figures",
                        lambda blocks, fitted, runs, groups: ({name: 1.0 for name in rows}, []))
    assert modelbench.model_bench(SimpleNamespace(corner="tt")) == []
    assert received["pushing"] is push
    assert "vco_push" in calls and "cp_spur" not in calls
    assert calls["vco_push"][-1] == CODES and calls["vco_tune"][-1]["odd_code"] == 3


def test_model_bench_reports_a_failed_noise_run(monkeypatch, capsys):
    print("checking that a failed noise run fails the model bench")
    from scripts import modelbench
    fake_pool(modelbench, monkeypatch, {}, noise=(None, "noise: no oscillation"))
    rows = modelbench.corner_rows("slow")
    supplied = {name: 1.0 for name in rows if "jitter_ps" not in name and "fom" not in name}
    supplied |= {"odd_ripple_jitter_ps": 0.1, "even_ripple_jitter_ps": 0.1}
    monkeypatch.setattr(modelbench, "supply_figures", lambda blocks, fitted, runs, groups: (supplied, []))
    failures = modelbench.model_bench(SimpleNamespace(corner="slow"))
    assert failures[0] == "noise: no oscillation"
    assert "no odd_jitter_ps was made" in failures and "no even_jitter_ps was made" in failures


def test_ripple_parts_join_or_fail():
    print("checking that the pump ripple deck's two mode parts are joined, and that a failed part fails the deck")
    from scripts import supply_runs
    results = {"vco_push": ({"odd_push_code": 4.0}, None), "supply_start": ({"start_ldo_settle_ns": 1900.0}, None),
               "cp_ripple_odd": ({"cp_ripple_fc_odd_v037": -0.17}, None),
               "cp_ripple_even": ({"cp_ripple_fc_even_v037": -0.13}, None)}
    runs = supply_runs.independent_runs(results)
    assert runs["cp_ripple"] == ({"cp_ripple_fc_odd_v037": -0.17, "cp_ripple_fc_even_v037": -0.13}, None)
    assert runs["vco_push"] == results["vco_push"]

    results["cp_ripple_even"] = (None, "cp_ripple_even: ngspice error")
    figures, reason = supply_runs.independent_runs(results)["cp_ripple"]
    assert figures is None and "cp_ripple_even" in reason

    del results["cp_ripple_even"]
    with pytest.raises(supply_runs.SimulationFailed):
        supply_runs.independent_runs(results)


def test_independent_jobs_follow_the_groups():
    print("checking that the pushing, start and ripple decks run only for the groups that read them")
    from scripts import supply_runs
    setting = SimpleNamespace(corner="tt")
    assert [key for key, _, _ in supply_runs.independent_jobs(setting, {"margin", "overlap"}, CODES)] == []
    assert [key for key, _, _ in supply_runs.independent_jobs(setting, {"margin", "noise"}, CODES)] == ["vco_push"]
    jobs = supply_runs.independent_jobs(setting, {"ripple", "lock_time"}, CODES)
    assert [key for key, _, _ in jobs] == ["vco_push", "supply_start", "cp_ripple_odd", "cp_ripple_even"]
    assert jobs[0][2][-1] == CODES and len(jobs[1][2]) == 3


def test_supply_figures_fail_on_a_deck_that_was_not_run():
    print("checking that a group whose deck did not run fails")
    from scripts import supply_runs
    with pytest.raises(supply_runs.SimulationFailed):
        supply_runs.supply_figures({}, {}, {}, {"spur"})
    with pytest.raises(supply_runs.SimulationFailed):
        supply_runs.supply_figures({}, {}, {"cp_spur": (None, "cp_spur: ngspice error")}, {"spur"})
