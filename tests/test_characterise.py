"""Characterisation script tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scripts import characterise  # noqa: E402

ODD = characterise.MODES[0]
EVEN = characterise.MODES[1]


def pump_bench(up_odd, down_odd):
    figures = {}
    for label, up, down in zip(characterise.PUMP_LABELS, up_odd, down_odd):
        figures[f"cp_up_ua_odd_{label}"] = up
        figures[f"cp_dn_ua_odd_{label}"] = down
    return figures


# figures

def test_figure_lines_are_parsed_and_others_ignored():
    lines = ["vco_kvco = 7.1e8", "  pfd_reset_ps = -83.5  ", "ta = 1 at=2", "Doing analysis at TEMP = 27", "x = nan"]
    parsed = {match[1]: float(match[2]) for line in lines if (match := characterise.FIGURE.match(line))}
    assert parsed == {"vco_kvco": 7.1e8, "pfd_reset_ps": -83.5}


def test_missing_figure_fails():
    with pytest.raises(characterise.SimulationFailed):
        characterise.figure({"a": 1.0}, "b")


def test_figure_that_is_not_finite_fails():
    with pytest.raises(characterise.SimulationFailed):
        characterise.figure({"a": float("nan")}, "a")


@pytest.mark.parametrize("line", ["Error: no such vector v(x)", "doAnalyses: TRAN:  Timestep too small",
                                  "Error on line 12 : unknown subckt"])
def test_ngspice_failures_are_recognised(line):
    assert characterise.FAILURE.search(line)


def test_failed_measure_is_not_a_failure_line_but_is_named():
    line = "meas tran tb when vd=0 rise=21 failed!"
    match = characterise.FAILED_MEASURE.match(line)
    assert match and (match[1] or match[2]) == "tb"


# pump and charge curve

def test_pump_current_interpolates_over_vctrl():
    bench = pump_bench((200.0, 180.0, 160.0), (190.0, 170.0, 150.0))
    assert characterise.pump_current(bench, ODD, "up", 0.55) == pytest.approx(180e-6)
    assert characterise.pump_current(bench, ODD, "up", 0.425) == pytest.approx(190e-6)
    assert characterise.pump_current(bench, ODD, "dn", 0.675) == pytest.approx(160e-6)


def test_pump_current_of_missing_mode_fails():
    bench = pump_bench((200.0, 180.0, 160.0), (190.0, 170.0, 150.0))
    with pytest.raises(characterise.SimulationFailed):
        characterise.pump_current(bench, EVEN, "up", 0.55)


def test_charge_curve_keeps_sign_and_order():
    labels = {-400: "m400", -5: "m5", 0: "0", 5: "p5", 400: "p400"}
    printed = {}
    for error in characterise.CHARGE_ERRORS_PS:
        label = labels.get(error, f"m{-error}" if error < 0 else f"p{error}")
        printed[f"cp_charge_fc_odd_{label}"] = 0.15 * error + 1.0
    errors, charges = characterise.charge_curve({"pfd": printed, "cp": {}}, ODD)
    assert np.all(np.diff(errors) > 0)
    assert errors[0] == pytest.approx(-400e-12) and errors[-1] == pytest.approx(400e-12)
    assert charges[0] == pytest.approx(-59e-15) and charges[-1] == pytest.approx(61e-15)


def test_block_figures_carry_their_bench_name():
    blocks = {name: {} for name in characterise.BLOCK_BENCHES}
    blocks["bias"] = {"vref_v": 0.5}
    blocks["ldo"] = {"vref_v": 0.51, "ldo_ripple_mv": 0.2}
    merged = characterise.block_figures(blocks)
    assert merged == {"bias_vref_v": 0.5, "ldo_vref_v": 0.51, "ldo_ripple_mv": 0.2}
