"""Characterisation script tests"""

import re
import shutil
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import loop as loopmodel  # noqa: E402
from scripts import characterise, fits, lockruns, spice  # noqa: E402

ODD, EVEN = fits.MODES
PERIOD = 1 / 240e6


# Synthetic block figures

def synthetic_blocks(up=(150.0, 140.0, 130.0), down=(120.0, 110.0, 100.0), odd_lock=0.60, even_lock=0.45,
                     pump_bias_ua=25.0):
    """Block figures whose odd mode locks at odd_lock and even mode at even_lock."""
    tune = {"odd_target_code": 3, "even_target_code": 2}
    for label in fits.WINDOW_LABELS:
        volts = int(label) / 100
        tune[f"odd_window_v{label}_freq_ghz"] = 5.76 + 0.8 * (volts - odd_lock)
        tune[f"even_window_v{label}_freq_ghz"] = 7.68 + 2.0 * (volts - even_lock)
        tune[f"odd_window_v{label}_leak_ua"] = -2.0 * volts
        tune[f"even_window_v{label}_leak_ua"] = 3.0 * volts
    cp, cin = {}, {}
    for index, label in enumerate(fits.PUMP_LABELS):
        cp[f"cp_up_ua_odd_{label}"] = up[index]
        cp[f"cp_dn_ua_odd_{label}"] = down[index]
        cp[f"cp_up_ua_even_{label}"] = up[index] / 2
        cp[f"cp_dn_ua_even_{label}"] = down[index] / 2
        cin[f"odd_cin_v{label}_pf"] = 1.0 + index
        cin[f"even_cin_v{label}_pf"] = 2.0 + index
    pfd = {"pfd_reset_ps": 84.0}
    for label in ("m400", "m200", "m100", "m50", "m20", "m10", "m5", "0", "p5", "p10", "p20", "p50", "p100", "p200", "p400"):
        error = -int(label[1:]) if label[0] == "m" else int(label.lstrip("p"))
        pfd[f"cp_charge_fc_odd_{label}"] = 0.15 * error + 1.0
        pfd[f"cp_charge_fc_even_{label}"] = 0.08 * error - 0.5
    lf = {"lf_r1_ohm": 3500.0, "lf_c1_pf": 145.0, "lf_c2_pf": 2.9, "lf_r3_ohm": 1260.0, "lf_c3_pf": 0.3}
    chain = {"chain_delay_odd_ps": 420.0, "chain_delay_even_ps": 455.0}
    bias = {"isnk_cp_ua": pump_bias_ua, "isnk_vco_a_ua": 50.0}
    return {"vco_tune": tune, "cp": cp, "pfd": pfd, "lf_ac": lf, "vco_cin": cin, "div_chain": chain, "bias": bias}


# Figures and logs

def test_figure_lines_are_parsed_and_others_ignored():
    log = "\n".join(["vco_kvco = 7.1e8", "  pfd_reset_ps = -83.5  ", "ta = 1 at=2", "Doing analysis at TEMP = 27"])
    assert spice.read_log(log, "test") == {"vco_kvco": 7.1e8, "pfd_reset_ps": -83.5}


@pytest.mark.parametrize("line", ["pfd_reset_ps = 8.3e-", "pfd_reset_ps = 1.2.3", "pfd_reset_ps = nan",
                                  "pfd_reset_ps = -inf", "pfd_reset_ps ="])
def test_garbled_figure_line_fails(line):
    with pytest.raises(spice.SimulationFailed, match="pfd_reset_ps"):
        spice.read_log(f"cp_up_ua = 140\n{line}\n", "test")


def test_missing_figure_fails():
    with pytest.raises(spice.SimulationFailed):
        spice.figure({"a": 1.0}, "b")


def test_figure_that_is_not_finite_fails():
    with pytest.raises(spice.SimulationFailed):
        spice.figure({"a": float("nan")}, "a")


@pytest.mark.parametrize("line", ["Error: no such vector v(x)", "doAnalyses: TRAN:  Timestep too small",
                                  "Error on line 12 : unknown subckt"])
def test_ngspice_failures_fail_the_log(line):
    with pytest.raises(spice.SimulationFailed):
        spice.read_log(f"a = 1\n{line}\n", "test")


FAILED_LOG = """Error: measure  tb  when(WHEN) : out of interval
 meas tran tb when vd=0 rise=21 failed!
ta = 1e-09
tb = 2e-09
period = 1e-09
"""


def test_failed_measure_fails_the_run_with_its_name():
    with pytest.raises(spice.SimulationFailed, match="tb"):
        spice.read_log(FAILED_LOG, "test")


def test_allowed_failed_measure_drops_only_its_own_figure():
    assert spice.read_log(FAILED_LOG, "test", may_fail=("TB",)) == {"ta": 1e-9, "period": 1e-9}


def test_failed_deck_measure_is_named():
    log = "Error: measure  leak  when(WHEN) : out of interval\n .meas tran leak when v(a)=2 rise=1 failed!\n"
    with pytest.raises(spice.SimulationFailed, match="leak"):
        spice.read_log(log, "test", may_fail=("other",))


# ngspice runs

RC_DECK = """Failed measure test
v1 a 0 sin(0 1 1e9)
r1 a 0 1k
.tran 10p 3n
.control
run
meas tran peak max v(a)
meas tran never when v(a)=2 rise=1
print peak
.endc
.end
"""


@pytest.fixture
def rc_setting(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return spice.Setting("tt", header, netlist, tmp_path / "runs", 1.2)


def test_run_deck_fails_on_a_failed_measure(rc_setting):
    with pytest.raises(spice.SimulationFailed, match="never"):
        spice.run_deck(rc_setting, "rc", RC_DECK)


def test_run_deck_accepts_a_listed_failed_measure(rc_setting, capsys):
    figures, folder = spice.run_deck(rc_setting, "rc", RC_DECK, may_fail=("never",))
    assert figures == {"peak": pytest.approx(1.0, abs=2e-3)}
    assert (folder / "run.log").exists()
    assert "rc finished at tt in" in capsys.readouterr().out


# Dispatch

def test_every_bench_resolves_to_a_function():
    for name in characterise.BENCHES:
        assert callable(characterise.bench_function(name))


def test_unknown_single_block_fails(rc_setting):
    with pytest.raises(spice.SimulationFailed, match="nokit_bench"):
        characterise.single_block(rc_setting, "nokit_bench")
    with pytest.raises(spice.SimulationFailed, match="nokit_bench"):
        characterise.single_block(rc_setting, "bias,nokit_bench")
    with pytest.raises(spice.SimulationFailed):
        characterise.single_block(rc_setting, " , ")


def test_block_list_runs_each_named_bench(rc_setting, monkeypatch, capsys):
    print("checking that a comma-separated block list runs exactly those benches")
    ran = []
    monkeypatch.setattr(characterise, "characterise_blocks",
                        lambda setting, names: ran.extend(names) or {name: {"x": 1.0} for name in names})
    characterise.single_block(rc_setting, "bias, coil_ac")
    assert ran == ["bias", "coil_ac"]
    assert "bias_x = 1" in capsys.readouterr().out


def test_block_figures_carry_their_bench_name():
    blocks = {"bias": {"vref_v": 0.5}, "ldo": {"vref_v": 0.51, "ldo_ripple_mv": 0.2}, "cp": {}}
    assert spice.block_figures(blocks) == {"bias_vref_v": 0.5, "ldo_vref_v": 0.51, "ldo_ripple_mv": 0.2}


# Fits

def test_pump_current_interpolates_over_vctrl():
    cp = synthetic_blocks(up=(200.0, 180.0, 160.0), down=(190.0, 170.0, 150.0))["cp"]
    assert 1e6 * fits.pump_current(cp, ODD, "up", 0.55) == pytest.approx(180.0, abs=1e-9)
    assert 1e6 * fits.pump_current(cp, ODD, "up", 0.425) == pytest.approx(190.0, abs=1e-9)
    assert 1e6 * fits.pump_current(cp, ODD, "dn", 0.675) == pytest.approx(160.0, abs=1e-9)


def test_pump_current_of_missing_mode_fails():
    cp = {name: value for name, value in synthetic_blocks()["cp"].items() if "_odd_" in name}
    with pytest.raises(spice.SimulationFailed):
        fits.pump_current(cp, EVEN, "up", 0.55)


def test_charge_curve_keeps_sign_order_and_unit():
    errors, charges = fits.charge_curve(synthetic_blocks(), ODD)
    assert np.all(np.diff(errors) > 0)
    assert 1e12 * errors[0] == pytest.approx(-400.0, abs=1e-9)
    assert 1e12 * errors[-1] == pytest.approx(400.0, abs=1e-9)
    assert 1e15 * charges[0] == pytest.approx(-59.0, abs=1e-9)
    assert 1e15 * charges[-1] == pytest.approx(61.0, abs=1e-9)
    assert 1e15 * charges[fits.CHARGE_ERRORS_PS.index(-5)] == pytest.approx(0.25, abs=1e-9)


@pytest.mark.parametrize("up, down", [((150.0, 140.0, 130.0), (120.0, 110.0, 100.0)),
                                      ((120.0, 110.0, 100.0), (150.0, 140.0, 130.0))])
def test_loop_parameters_known_answer(up, down):
    code, loop, cin = fits.loop_parameters(synthetic_blocks(up=up, down=down), ODD)
    assert code == 3
    assert loop.n == 24
    assert float(loop.lock_voltage()) == pytest.approx(0.60, abs=1e-9)
    assert 1e-6 * float(loop.tuning.gain(0.60)) == pytest.approx(800.0, abs=1e-6)

    # pump currents at 0.60 V, a fifth of the way from 0.55 to 0.80 V, each on its own side
    assert 1e6 * loop.icp_up == pytest.approx(up[1] + 0.2 * (up[2] - up[1]), abs=1e-9)
    assert 1e6 * loop.icp_down == pytest.approx(down[1] + 0.2 * (down[2] - down[1]), abs=1e-9)
    assert 1e12 * loop.reset == pytest.approx(84.0, abs=1e-9)
    assert 1e6 * loop.leak == pytest.approx(-1.2, abs=1e-9)

    # filter in ohms and farads, with the varactor load on C3
    assert 1e12 * cin == pytest.approx(2.2, abs=1e-9)
    assert loop.filter.r1 == pytest.approx(3500.0, abs=1e-9)
    assert loop.filter.r3 == pytest.approx(1260.0, abs=1e-9)
    assert 1e12 * loop.filter.c1 == pytest.approx(145.0, abs=1e-9)
    assert 1e12 * loop.filter.c2 == pytest.approx(2.9, abs=1e-9)
    assert 1e12 * loop.filter.c3 == pytest.approx(2.5, abs=1e-9)
    assert 1e15 * loop.charges[0] == pytest.approx(-59.0, abs=1e-9)


def test_loop_parameters_even_mode():
    code, loop, cin = fits.loop_parameters(synthetic_blocks(), EVEN)
    assert (code, loop.n) == (2, 32)
    assert float(loop.lock_voltage()) == pytest.approx(0.45, abs=1e-9)
    # 0.45 V lies 0.6 of the way from 0.30 to 0.55 V
    assert 1e6 * loop.icp_up == pytest.approx(72.0, abs=1e-9)
    assert 1e6 * loop.icp_down == pytest.approx(57.0, abs=1e-9)
    assert 1e6 * loop.leak == pytest.approx(1.35, abs=1e-9)
    assert 1e12 * cin == pytest.approx(2.6, abs=1e-9)


@pytest.mark.parametrize("mode", fits.MODES)
@pytest.mark.parametrize("bias_ua, scale", [(37.5, 1.5), (20.0, 0.8)])
def test_pump_follows_the_bias_block_current(mode, bias_ua, scale):
    print(f"checking that {bias_ua} uA from the bias block scales the {mode.name} pump by {scale}")
    _, bench, _ = fits.loop_parameters(synthetic_blocks(), mode)
    _, loop, _ = fits.loop_parameters(synthetic_blocks(pump_bias_ua=bias_ua), mode)
    assert loop.icp_up == pytest.approx(scale * bench.icp_up, rel=1e-12)
    assert loop.icp_down == pytest.approx(scale * bench.icp_down, rel=1e-12)
    assert np.allclose(loop.charges, scale * np.array(bench.charges), rtol=1e-12, atol=0)
    assert loop.charge_errors == bench.charge_errors
    assert (loop.reset, loop.leak, loop.filter, loop.tuning) == (bench.reset, bench.leak, bench.filter, bench.tuning)


@pytest.mark.parametrize("bias_ua", [0.0, -25.0, float("nan")])
def test_unusable_pump_bias_fails(bias_ua):
    with pytest.raises(spice.SimulationFailed, match="isnk_cp_ua|bias"):
        fits.loop_parameters(synthetic_blocks(pump_bias_ua=bias_ua), ODD)


def test_fit_without_the_bias_bench_fails():
    blocks = synthetic_blocks()
    del blocks["bias"]["isnk_cp_ua"]
    with pytest.raises(spice.SimulationFailed, match="isnk_cp_ua"):
        fits.loop_parameters(blocks, ODD)
    del blocks["bias"]
    with pytest.raises(spice.SimulationFailed, match="bias bench"):
        fits.loop_parameters(blocks, ODD)


@pytest.mark.parametrize("bench", ["cp", "pfd"])
def test_pump_benches_bias_the_pump_at_the_fit_current(bench):
    print(f"checking that the {bench} bench feeds the pump diode {1e6 * fits.PUMP_BENCH_BIAS:.0f} uA")
    text = (Path(__file__).resolve().parents[1] / "benches" / f"{bench}.sp").read_text()
    currents = re.findall(r"^ibias\s+ibs\s+0\s+\{?(?:enable\*)?([\d.]+)u\}?\s*$", text, re.M)
    assert currents and all(float(current) * 1e-6 == pytest.approx(fits.PUMP_BENCH_BIAS) for current in currents)


@pytest.mark.parametrize("odd_lock", [0.25, 0.85])
def test_lock_voltage_outside_the_window_fails(odd_lock):
    with pytest.raises(spice.SimulationFailed, match="window"):
        fits.loop_parameters(synthetic_blocks(odd_lock=odd_lock), ODD)


def test_fit_modes_and_figures():
    fitted = fits.fit_modes(synthetic_blocks())
    assert 1e12 * fitted["odd"].delay == pytest.approx(420.0, abs=1e-9)
    assert 1e12 * fitted["even"].delay == pytest.approx(455.0, abs=1e-9)
    printed = fits.fit_figures(fitted["odd"])
    assert printed["vctrl_lock_v"] == pytest.approx(0.60, abs=1e-9)
    assert printed["kvco_mhz_per_v"] == pytest.approx(800.0, abs=1e-6)
    assert printed["icp_ua"] == pytest.approx(0.5 * (138.0 + 108.0), abs=1e-9)
    assert printed["leak_ua"] == pytest.approx(-1.2, abs=1e-9)
    assert printed["cin_pf"] == pytest.approx(2.2, abs=1e-9)
    assert printed["chain_delay_ps"] == pytest.approx(420.0, abs=1e-9)


def test_fit_fails_on_a_missing_block_figure():
    blocks = synthetic_blocks()
    del blocks["vco_tune"]["odd_window_v060_leak_ua"]
    with pytest.raises(spice.SimulationFailed, match="leak"):
        fits.loop_parameters(blocks, ODD)


# Lock runs on synthetic waveforms

def clock(t, edges, high, edge=30e-12):
    """Square wave that rises at each edge time with a linear edge and stays high for half a period."""
    v = np.zeros_like(t)
    for start in edges:
        rise = np.clip((t - start + edge / 2) / edge, 0, 1)
        fall = np.clip((t - start - PERIOD / 2 + edge / 2) / edge, 0, 1)
        v += high * (rise - fall)
    return v


def write_wrdata(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")
    return path


def test_settle_figures_known_answer(tmp_path):
    vdd = 1.14
    first_ref = 2e-9
    cycles = 60
    t = np.arange(0, first_ref + (cycles + 0.5) * PERIOD, 2e-12)
    errors = 200e-12 * np.exp(-np.arange(cycles) / 6.0) - 3e-12 * (np.arange(cycles) < 50)
    ref_edges = first_ref + PERIOD * np.arange(cycles)
    vctrl = 0.55 + 0.01 * (t > 100e-9)
    path = write_wrdata(tmp_path / "settle.dat", {
        "time": t, "v(ref)": clock(t, ref_edges, vdd), "v(fb)": clock(t, ref_edges + errors, 1.0),
        "v(vctrl)": vctrl, "v(cpout)": vctrl + 0.004, "v(xlf.mid)": vctrl - 0.003})
    setting = spice.Setting("tt", Path("h"), Path("n"), tmp_path, vdd)
    loop = odd_loop()
    printed = lockruns.settle_figures(setting, loop, path, first_ref)
    assert printed["settle_step_ps"] == pytest.approx(197.0, abs=0.05)
    assert printed["settle_phase_ps"] == pytest.approx(3.0 - 200 * np.exp(-49 / 6.0), abs=0.02)
    assert printed["settle_vctrl_v"] == pytest.approx(0.56, abs=1e-9)
    model = loopmodel.simulate(loop, [0.547, 0.554, 0.55], errors[0], cycles + 1).errors[:cycles]
    expected = 100 * np.max(np.abs(errors - model)) / errors[0]
    assert printed["model_error_pct"] == pytest.approx(expected, abs=0.05)

    # offset from the model over the last 20 cycles, ten of them 3 ps early, and the margin left beside it
    offset = 1e12 * np.mean(errors[-20:] - model[-20:])
    assert 1e12 * np.mean(errors[-20:]) == pytest.approx(200 * np.mean(np.exp(-np.arange(40, 60) / 6.0)) - 1.5, abs=1e-6)
    assert printed["settle_offset_ps"] == pytest.approx(offset, abs=1e-6)
    slow = 1e12 * lockruns.model_settle_phase(loop, cycles)
    assert printed["settle_model_slow_gain_ps"] == pytest.approx(slow, abs=1e-6)
    assert printed["settle_margin_ps"] == pytest.approx(20.0 - slow - abs(offset), abs=1e-6)


def test_settle_figures_missing_vector_fails(tmp_path):
    t = np.arange(0, 60 * PERIOD, 2e-12)
    path = write_wrdata(tmp_path / "settle.dat", {"time": t, "v(ref)": t, "v(fb)": t, "v(vctrl)": t, "v(cpout)": t})
    setting = spice.Setting("tt", Path("h"), Path("n"), tmp_path, 1.2)
    with pytest.raises(KeyError, match="xlf.mid"):
        lockruns.settle_figures(setting, odd_loop(), path, 2e-9)


def test_model_settle_phase_scales_gain_about_lock():
    loop = odd_loop(leak=0.0)
    cycles = 140
    nominal = lockruns.model_settle_phase(loop, cycles, gain=1.0)
    slow = lockruns.model_settle_phase(loop, cycles)
    print(f"model settling figure {1e12 * nominal:.2f} ps at the fitted gain, {1e12 * slow:.2f} ps at 0.9 of it")

    # By hand: the linear fit locks at v0, so 0.9 of the gain is 0.9 of k1 with f0 kept.
    by_hand = replace(loop, tuning=loopmodel.Tuning(v0=0.55, f0=5.76e9, k1=0.9 * 880e6, k2=0.0, k3=0.0))
    errors = loopmodel.simulate(by_hand, np.full(3, 0.55), 200e-12, cycles + 1).errors[:cycles]
    assert 1e12 * slow == pytest.approx(1e12 * np.max(np.abs(errors[-20:])), abs=1e-6)

    # less gain leaves more of the tail, and only the product of gain and pump counts
    assert 1e12 * (slow - nominal) > 1.0
    assert 1e12 * lockruns.model_settle_phase(loop, cycles, gain=0.9, pump=1 / 0.9) == pytest.approx(1e12 * nominal, abs=1e-3)
    assert 1e12 * (lockruns.model_settle_phase(loop, cycles, gain=1.0, pump=1.22) - nominal) < -1.0


def test_model_settle_phase_needs_forty_cycles():
    with pytest.raises(ValueError, match="39"):
        lockruns.model_settle_phase(odd_loop(), 39)


@pytest.mark.parametrize("offset", [3.5e-12, -3.5e-12])
def test_settle_margin_takes_either_offset(offset):
    assert 1e12 * lockruns.settle_margin(11.0e-12, offset) == pytest.approx(5.5, abs=1e-9)


def test_settle_margin_refuses_unusable_figures():
    with pytest.raises(ValueError):
        lockruns.settle_margin(np.nan, 1e-12)
    with pytest.raises(ValueError):
        lockruns.settle_margin(-1e-12, 1e-12)
    with pytest.raises(ValueError):
        lockruns.settle_margin(5e-12, np.inf)


def odd_loop(**changes):
    loop = loopmodel.Loop(n=24, icp_up=150e-6, icp_down=140e-6, reset=80e-12, leak=-0.5e-6,
                          filter=loopmodel.Filter(r1=3500.0, c1=145e-12, c2=2.9e-12, r3=1260.0, c3=2.5e-12),
                          tuning=loopmodel.Tuning(v0=0.55, f0=5.76e9, k1=880e6, k2=0.0, k3=0.0))
    return replace(loop, **changes)


# filter nodes at the step (mid, cpout, vctrl), apart so that a mix-up shows
START = (0.5497, 0.5503, 0.55)


def ten_cycle_waveforms(path, vdd, step, perturbation, correction, supply_ma, drop=None, mode=ODD, lead=3,
                        lead_errors=None, drop_lead_ref=None, drop_lead_fb=None):
    """A ten-cycle record whose feedback follows the model but for one perturbed cycle.

    The reference runs lead edges on the feedback's grid, off by lead_errors, and then jumps ahead by step.
    """
    frequency = mode.ratio * 240e6
    loop = odd_loop(n=mode.ratio, tuning=loopmodel.Tuning(v0=0.55, f0=frequency, k1=2e9, k2=0.0, k3=0.0))
    first_ref = 3e-9 + (lead + 1) * PERIOD
    model_errors = loopmodel.simulate(loop, START[:3], step, 12).errors[:12]
    fb_edges = first_ref + PERIOD * np.arange(12) + model_errors
    fb_edges[4] += perturbation
    if drop is not None:
        fb_edges = np.delete(fb_edges, drop)
    ref_edges = first_ref + PERIOD * np.arange(12)

    # one met edge and the lead edges before the step
    grid = first_ref + step + PERIOD * np.arange(-lead - 1, 0)
    errors = np.zeros(lead + 1) if lead_errors is None else np.concatenate(([0.0], lead_errors))
    lead_ref, lead_fb = grid - errors, grid
    if drop_lead_ref is not None:
        lead_ref = np.delete(lead_ref, 1 + drop_lead_ref)
    if drop_lead_fb is not None:
        lead_fb = np.delete(lead_fb, 1 + drop_lead_fb)
    ref_edges = np.concatenate((lead_ref, ref_edges))
    fb_edges = np.concatenate((lead_fb, fb_edges))

    t = np.arange(0, first_ref + 11.5 * PERIOD, 1 / (50 * frequency))
    osc = 0.4 * np.sin(2 * np.pi * frequency * t)
    vctrl = START[2] + correction * (t > first_ref + 2e-9)
    nodes = lockruns.TOP_NODES
    write_wrdata(path, {
        "time": t, "v(ref)": clock(t, ref_edges, vdd), "i(vdd12)": np.full_like(t, -1e-3 * supply_ma),
        nodes["fb"]: clock(t, fb_edges, 1.0), nodes["vctrl"]: vctrl, nodes["cpout"]: np.full_like(t, START[1]),
        nodes["mid"]: np.full_like(t, START[0]), nodes["oscp"]: osc / 2, nodes["oscn"]: -osc / 2})
    return loop, first_ref


@pytest.mark.parametrize("mode, vdd, supply_ma, step, lead", [(ODD, 1.14, 15.0, 300e-12, 1),
                                                              (EVEN, 1.26, 12.0, 300e-12, 2),
                                                              (ODD, 1.2, 14.0, -400e-12, 3)])
def test_ten_cycle_figures_known_answer(tmp_path, mode, vdd, supply_ma, step, lead):
    path = tmp_path / "run.dat"
    correction = 2e-3 * np.sign(step)
    lead_errors = 1e-12 * np.array([2.0, -6.0, 4.0])[:lead]
    loop, first_ref = ten_cycle_waveforms(path, vdd, step, 3e-12, correction, supply_ma, mode=mode, lead=lead,
                                          lead_errors=lead_errors)
    setting = spice.Setting("tt", Path("h"), Path("n"), tmp_path, vdd)
    printed = lockruns.ten_cycle_figures(setting, mode, loop, path, first_ref, lockruns.TOP_NODES, lead_cycles=lead)
    predicted = loopmodel.ten_cycle_correction(loop, loopmodel.Start(*START, step))
    assert abs(predicted) > 1e-3
    assert printed["count_error"] == 0
    assert printed["slip_count"] == 0
    assert printed["lead_phase_ps"] == pytest.approx(1e12 * np.max(np.abs(lead_errors)), abs=0.05)
    assert printed["tencycle_step_ps"] == pytest.approx(1e12 * step, abs=0.05)
    assert printed["tencycle_model_difference_ps"] == pytest.approx(3.0, abs=0.05)
    assert printed["correction_mv"] == pytest.approx(1e3 * correction, abs=1e-6)
    assert printed["model_correction_mv"] == pytest.approx(1e3 * predicted, abs=5e-3)
    assert printed["correction_ratio"] == pytest.approx(correction / predicted, abs=1e-3)
    assert printed["correction_sign"] == 1
    assert printed["power_mw"] == pytest.approx(vdd * supply_ma, abs=1e-6)
    assert printed["start_vctrl_v"] == pytest.approx(START[2], abs=1e-9)
    assert printed["start_filter_spread_mv"] == pytest.approx(1e3 * (START[2] - START[0]), abs=1e-6)


def test_ten_cycle_figures_wrong_way_correction(tmp_path):
    path = tmp_path / "run.dat"
    loop, first_ref = ten_cycle_waveforms(path, 1.2, 300e-12, 0.0, -1.5e-3, 15.0)
    setting = spice.Setting("tt", Path("h"), Path("n"), tmp_path, 1.2)
    printed = lockruns.ten_cycle_figures(setting, ODD, loop, path, first_ref, lockruns.TOP_NODES)
    assert printed["correction_sign"] == -1
    assert printed["correction_ratio"] < 0
    assert printed["tencycle_model_difference_ps"] == pytest.approx(0.0, abs=0.05)
    assert printed["lead_phase_ps"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("mode", [ODD, EVEN])
def test_ten_cycle_figures_count_a_dropped_edge(tmp_path, mode):
    path = tmp_path / "run.dat"
    loop, first_ref = ten_cycle_waveforms(path, 1.2, 300e-12, 0.0, 2e-3, 15.0, drop=6, mode=mode)
    setting = spice.Setting("tt", Path("h"), Path("n"), tmp_path, 1.2)
    printed = lockruns.ten_cycle_figures(setting, mode, loop, path, first_ref, lockruns.TOP_NODES)
    assert printed["count_error"] == mode.ratio
    assert printed["slip_count"] == 1


def test_ten_cycle_figures_fail_without_their_lead_edges(tmp_path):
    path = tmp_path / "run.dat"
    loop, first_ref = ten_cycle_waveforms(path, 1.2, 300e-12, 0.0, 2e-3, 15.0, drop_lead_ref=1)
    setting = spice.Setting("tt", Path("h"), Path("n"), tmp_path, 1.2)
    with pytest.raises(spice.SimulationFailed, match="2 lead edges where 3"):
        lockruns.ten_cycle_figures(setting, ODD, loop, path, first_ref, lockruns.TOP_NODES)


def test_ten_cycle_figures_fail_on_a_lead_edge_without_feedback(tmp_path):
    path = tmp_path / "run.dat"
    loop, first_ref = ten_cycle_waveforms(path, 1.2, 300e-12, 0.0, 2e-3, 15.0, drop_lead_fb=2)
    setting = spice.Setting("tt", Path("h"), Path("n"), tmp_path, 1.2)
    with pytest.raises(ValueError, match="0 feedback edges"):
        lockruns.ten_cycle_figures(setting, ODD, loop, path, first_ref, lockruns.TOP_NODES)


@pytest.mark.parametrize("icp", [150e-6, 6e-6])
def test_ten_cycle_step_reaches_the_least_correction(icp):
    loop = odd_loop(icp_up=icp, icp_down=icp)
    step = lockruns.ten_cycle_step(loop, 0.55)
    if icp < 10e-6:
        assert step > lockruns.TEN_CYCLE_STEPS_S[0]
    correction = loopmodel.ten_cycle_correction(loop, loopmodel.Start(0.55, 0.55, 0.55, step))
    assert correction >= lockruns.LEAST_CORRECTION_V
    smaller = [value for value in lockruns.TEN_CYCLE_STEPS_S if value < step]
    for value in smaller:
        assert loopmodel.ten_cycle_correction(loop, loopmodel.Start(0.55, 0.55, 0.55, value)) < lockruns.LEAST_CORRECTION_V


def test_ten_cycle_step_fails_on_a_weak_loop():
    with pytest.raises(spice.SimulationFailed):
        lockruns.ten_cycle_step(odd_loop(icp_up=1e-6, icp_down=1e-6), 0.55)


# Own state of a one-start run

def own_record(frequency, vctrl=0.61, ripple=0.02):
    """Oscillator and control voltage of a run, with ripple at twice the oscillator frequency on vctrl."""
    t = np.arange(0, 10e-9, 1 / (60 * frequency))
    swing = np.sin(2 * np.pi * frequency * (t - 0.3e-12))
    nodes = lockruns.TOP_NODES
    data = {"time": t, nodes["oscp"]: 0.35 * swing, nodes["oscn"]: -0.35 * swing,
            nodes["vctrl"]: vctrl + ripple * np.cos(4 * np.pi * frequency * t)}
    edges = 0.3e-12 + np.arange(1, 200) / frequency
    window = edges[(edges > 5e-9)][:lockruns.WINDOW_CYCLES + 1]
    printed = {"window_first": window[0], "window_last": window[-1],
               "own_period": ODD.ratio * (window[-1] - window[0]) / lockruns.WINDOW_CYCLES}
    return data, printed


def test_own_state_known_answer():
    # The oscillator runs 3 MHz above a fit of 800 MHz/V through 5.76 GHz at 0.60 V.
    fitted = fits.fit_modes(synthetic_blocks())["odd"]
    frequency = 5.768e9 + 3e6
    data, printed = own_record(frequency)
    own = lockruns.own_state(data, ODD, fitted, lockruns.TOP_NODES, printed)
    assert 1e-6 * own.offset == pytest.approx(3.0, abs=1e-3)
    assert own.vctrl == pytest.approx(0.61, abs=1e-5)
    assert 1e12 * own.period == pytest.approx(1e12 * 24 / frequency, abs=1e-4)
    assert 1e3 * own.lock == pytest.approx(600.0 - 3.0 / 0.8, abs=1e-3)
    assert 1e-9 * float(own.tuning.frequency(0.61)) == pytest.approx(1e-9 * frequency, abs=1e-6)


def test_own_state_fails_when_the_run_set_another_period():
    fitted = fits.fit_modes(synthetic_blocks())["odd"]
    data, printed = own_record(5.77e9)
    printed["own_period"] += 0.2e-12
    with pytest.raises(spice.SimulationFailed, match="reference period"):
        lockruns.own_state(data, ODD, fitted, lockruns.TOP_NODES, printed)


def test_own_state_fails_on_a_window_of_other_length_or_a_missing_record():
    fitted = fits.fit_modes(synthetic_blocks())["odd"]
    data, printed = own_record(5.77e9)
    shorter = printed | {"window_last": printed["window_last"] - 1 / 5.77e9}
    with pytest.raises(spice.SimulationFailed, match="12 oscillator edges where 13"):
        lockruns.own_state(data, ODD, fitted, lockruns.TOP_NODES, shorter)
    with pytest.raises(spice.SimulationFailed, match="own_period"):
        lockruns.own_state(data, ODD, fitted, lockruns.TOP_NODES, {"window_first": printed["window_first"],
                                                                    "window_last": printed["window_last"]})
    del data[lockruns.TOP_NODES["vctrl"]]
    with pytest.raises(spice.SimulationFailed, match="vctrl"):
        lockruns.own_state(data, ODD, fitted, lockruns.TOP_NODES, printed)


@pytest.mark.parametrize("bench", ["loop_tencycle", *lockruns.SWAPS])
def test_one_start_decks_declare_what_the_run_sets_and_reads(bench):
    text = spice.bench_text(bench)
    declared = set()
    for line in text.splitlines():
        if line.startswith(".param"):
            declared |= {item.split("=")[0] for item in line.split()[1:]}
    for name in ("v_start", "tstep", "tstop", "ratio", "met_edges", "trim_edge", "lead_cycles", "ten_cycles",
                 "window_cycles", "ref_step", "ref_edge", "trim_c2", "trim_c3", "pump_down", "trim_limit"):
        assert name in declared, f"{bench} declares no {name}"
    printed = [line.split()[1:] for line in text.splitlines() if line.startswith("print ")]
    for name in ("window_first", "window_last", "trim_delay", "own_period", "step_delay"):
        assert f"meas tran {name} " in text or any(name in line for line in printed), f"{bench} prints no {name}"
    nodes = lockruns.SWAPS.get(bench, lockruns.TOP_NODES)
    for node in nodes.values():
        assert node in text.split("wrdata run.dat", 1)[1].splitlines()[0], f"{bench} writes no {node}"
