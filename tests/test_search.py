"""Band search run tests"""

import sys
from types import SimpleNamespace
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import sequence  # noqa: E402
from scripts import search_runs  # noqa: E402
from scripts.fits import MODES  # noqa: E402
from scripts.spice import Setting, SimulationFailed  # noqa: E402

ODD, EVEN = MODES
CLOCK_NS = 1e9 * sequence.CLOCK_S


def table(counts):
    """count_of for a bank whose counts do not change between windows."""
    return lambda window, code: counts[code]


def falling(best, step=4, at_best=242):
    """Counts falling by `step` a code, with `at_best` at code `best`."""
    return [at_best + step * (best - code) for code in range(8)]


# Search steps

def test_search_steps_find_every_code():
    print("checking the search at every code of a bank four counts a code apart")
    for best in range(8):
        outcome = sequence.search_steps(table(falling(best, at_best=241)))
        assert outcome.code == best
        assert not outcome.failed
        assert len(outcome.windows) == 4


def test_search_steps_follow_the_logic_path():
    print("checking the trial codes of one search")
    outcome = sequence.search_steps(table(falling(3, at_best=241)))
    assert outcome.windows == ((4, 237), (2, 245), (3, 241), (4, 237))
    assert outcome.code == 3


def test_a_count_on_the_target_drops_the_bit():
    print("checking that a count of exactly 240 drops its bit, as the logic does")
    counts = falling(3, at_best=240)
    outcome = sequence.search_steps(table(counts))
    assert [code for code, _ in outcome.windows] == [4, 2, 3, 2]
    assert outcome.code == 3


def test_neighbour_wins_only_when_nearer_both_ways_round():
    print("checking the fourth window against the third, each nearer in turn")
    counts = falling(3, at_best=243)
    counts[4] = 239
    assert sequence.search_steps(table(counts)).code == 4
    counts[4] = 236
    assert sequence.search_steps(table(counts)).code == 3
    counts[4] = 237
    assert sequence.search_steps(table(counts)).code == 3


def test_top_code_takes_code_six_as_neighbour():
    counts = falling(7, at_best=243)
    outcome = sequence.search_steps(table(counts))
    assert outcome.windows[-1][0] == 6
    assert outcome.code == 7


def test_search_steps_fail_beyond_the_bank():
    print("checking that a bank that never reaches the target fails calibration")
    assert sequence.search_steps(table([260 + 4 * (7 - code) for code in range(8)])).failed
    assert sequence.search_steps(table([200 + 4 * (7 - code) for code in range(8)])).failed


def test_search_steps_read_each_window():
    print("checking that the window index reaches the count")
    calls = []

    def count_of(window, code):
        calls.append((window, code))
        return falling(3, at_best=241)[code] + (20 if window == 0 else 0)

    outcome = sequence.search_steps(count_of)
    assert [window for window, _ in calls] == [0, 1, 2, 3]
    assert outcome.windows[0] == (4, 257)
    assert outcome.code == 4


# Start run

def test_start_times_follow_the_sequencer():
    times = search_runs.start_times()
    assert 1e9 * times["ldo_at"] == pytest.approx((search_runs.START_CYCLES + 120) * CLOCK_NS, abs=1e-6)
    assert 1e9 * times["vco_at"] == pytest.approx((search_runs.START_CYCLES + 420) * CLOCK_NS, abs=1e-6)
    assert 1e9 * times["first_mid"] == pytest.approx((search_runs.START_CYCLES + 480 + 30 + 120) * CLOCK_NS, abs=1e-6)
    assert 1e9 * times["window_step"] == pytest.approx(275 * CLOCK_NS, abs=1e-6)
    assert times["tstop"] > times["first_mid"] + 3 * times["window_step"]


def start_log(windows=4, nodes=("vctrl", "vdd10", "xvco.xcore_a.varp3"), hints=("xbias.vref",), skip=None):
    lines = ["Circuit: band search start"]
    for window in range(windows):
        for index, node in enumerate(nodes):
            if (window, node) != skip:
                lines.append(f"state {window} {node} {0.5 + 0.1 * window + 0.01 * index:.6g}")
        for node in hints:
            if (window, node) != skip:
                lines.append(f"hint {window} {node} {0.2 + 0.1 * window:.6g}")
    return "\n".join(lines) + "\n"


def test_windows_are_read_in_order():
    windows = search_runs.read_windows(start_log())
    assert windows[0].state == {"vctrl": 0.5, "vdd10": 0.51, "xvco.xcore_a.varp3": 0.52}
    assert windows[3].state["xvco.xcore_a.varp3"] == pytest.approx(0.82, abs=1e-9)
    assert windows[2].hint == {"xbias.vref": pytest.approx(0.4, abs=1e-9)}


def test_missing_or_garbled_windows_fail():
    print("checking that a missing node, a garbled line, no supply or an empty log fails")
    with pytest.raises(SimulationFailed):
        search_runs.read_windows(start_log(skip=(2, "vctrl")))
    with pytest.raises(SimulationFailed):
        search_runs.read_windows(start_log(skip=(1, "xbias.vref")))
    with pytest.raises(SimulationFailed):
        search_runs.read_windows(start_log() + "state 1 vctrl\n")
    with pytest.raises(SimulationFailed):
        search_runs.read_windows(start_log(nodes=("vctrl", "xvco.xcore_a.varp3")))
    with pytest.raises(SimulationFailed):
        search_runs.read_windows(start_log(nodes=("vdd10", "xvco.xcore_a.varp3")))
    with pytest.raises(SimulationFailed):
        search_runs.read_windows("Circuit: band search start\n")


WINDOW = search_runs.Window({"vdd10": 1.0, "xvco.xcore_b.varp1": 0.3, "vctrl": 0.55, "xvco.xswitch.damptap": 0.45,
                             "xvco.xswitch.dampbias": 0.44}, {"vref": 0.5, "xbias.va": 0.8, "xldo.gate": 0.1})


def test_start_lines_force_slow_oscillator_nodes_only():
    assert search_runs.start_lines(WINDOW) == [".ic v(xvco.xcore_b.varp1)=0.3 v(xvco.xswitch.dampbias)=0.44"]
    assert search_runs.start_lines(WINDOW, guess=True) == [
        ".ic v(xvco.xcore_b.varp1)=0.3 v(xvco.xswitch.dampbias)=0.44",
        ".nodeset v(vref)=0.5 v(xbias.va)=0.8 v(xldo.gate)=0.1"]
    assert search_runs.start_lines(WINDOW, hold_bandgap=True) == [
        ".ic v(xbias.va)=0.8 v(xvco.xcore_b.varp1)=0.3 v(xvco.xswitch.dampbias)=0.44"]
    assert search_runs.start_lines(WINDOW, settled=True) == []
    assert search_runs.start_lines(WINDOW, hold_bandgap=True, settled=True) == [".ic v(xbias.va)=0.8"]
    with pytest.raises(SimulationFailed):
        search_runs.start_lines(search_runs.Window({"vdd10": 1.0, "vctrl": 0.55}, {}))


# Searches over windows

def windows_at(levels):
    return [search_runs.Window({"vctrl": level, "vdd10": 1.0 + 0.001 * index}, {}) for index, level in enumerate(levels)]


def test_cold_search_reads_each_window_state(monkeypatch):
    print("checking that each window runs at its own state and the settled search at the settled bias")
    runs = []

    def frequency(setting, mode, code, window, name, settled=False):
        runs.append((code, window, name, settled))
        shift = 0.0 if settled else 0.04 * (0.9 - window.state["vctrl"])
        return mode.ratio * 240e6 * (1 + 0.018 * (3 - code) + 0.0005 + shift)

    monkeypatch.setattr(search_runs, "window_frequency", frequency)
    windows = windows_at((0.30, 0.31, 0.32, 0.33))
    cold = search_runs.band_search(None, ODD, windows, "cold")
    assert [window.state["vctrl"] for _, window, _, _ in runs] == [0.30, 0.31, 0.32, 0.33]
    assert cold.code == 4
    assert runs[0][2] == "search_cold_odd_w0"
    runs.clear()
    settled = search_runs.band_search(None, ODD, windows, "settled", settled=True)
    assert settled.code == 3
    assert all(window is windows[-1] and flag for _, window, _, flag in runs)
    assert len(runs) == len({code for code, _, _, _ in runs})


def test_bias_moving_between_windows_fails_calibration(monkeypatch):
    print("checking that counts which move between windows fail the logic's calibration check")
    monkeypatch.setattr(search_runs, "window_frequency", lambda setting, mode, code, window, name, settled=False:
                        mode.ratio * 240e6 * (1 + 0.018 * (3 - code) + 0.0005 + 0.04 * (0.9 - window.state["vctrl"])))
    with pytest.raises(SimulationFailed):
        search_runs.band_search(None, ODD, windows_at((0.0, 0.3, 0.6, 0.9)), "cold")


def test_failed_calibration_fails_the_run(monkeypatch):
    monkeypatch.setattr(search_runs, "window_frequency",
                        lambda setting, mode, code, window, name, settled=False: 1.1 * mode.ratio * 240e6)
    with pytest.raises(SimulationFailed):
        search_runs.band_search(None, EVEN, windows_at((0.5,) * 4), "settled", settled=True)


def test_code_shift_is_the_distance_both_ways_round():
    print("checking the code shift with the cold code above and then below the settled code")
    low = sequence.Search(3, ((4, 238), (2, 244), (3, 241), (4, 238)), False)
    high = sequence.Search(5, ((4, 241), (6, 236), (5, 239), (4, 241)), False)
    figures = search_runs.search_figures({"odd": high, "even": low}, {"odd": low, "even": high})
    assert figures["odd_code_shift"] == 2
    assert figures["even_code_shift"] == 2
    assert figures["odd_code"] == 5 and figures["odd_settled_code"] == 3
    assert figures["even_w1_count"] == 244 and figures["even_settled_w1_count"] == 236
    same = search_runs.search_figures({"odd": low}, {"odd": low})
    assert same["odd_code_shift"] == 0


def test_window_retries_only_a_failed_start(monkeypatch, tmp_path):
    print("checking that a window without a start is run again with guesses, and any other failure is not")
    setting = Setting("tt", tmp_path / "h", tmp_path / "n", tmp_path, 1.2)
    decks = []

    def fake_run(setting, name, deck, overrides=None, nudges=(), may_fail=()):
        decks.append((deck, overrides))
        folder = setting.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        if len(decks) < failures:
            (folder / "run.log").write_text(log)
            raise SimulationFailed("measure first failed")
        return {"window_freq_ghz": 5.76}, folder

    monkeypatch.setattr(search_runs, "run_deck", fake_run)
    failures, log = 3, "Error: Transient op failed, timestep too small\n"
    hertz = search_runs.window_frequency(setting, ODD, 3, WINDOW, "search_cold_odd_w0")
    assert hertz == pytest.approx(5.76e9, abs=1.0)
    assert ".nodeset" not in decks[0][0] and ".nodeset" in decks[1][0]
    assert ".ic v(xbias.va)=0.8 v(xvco" not in decks[1][0] and ".ic v(xbias.va)=0.8 v(xvco" in decks[2][0]
    assert decks[0][1] == {"mode": 0, "code": 3, "vtune": 0.55, "supply": 1.0, "gmin_steps": 10}

    decks.clear()
    failures, log = 3, "Error: measure first failed\n"
    with pytest.raises(SimulationFailed):
        search_runs.window_frequency(setting, ODD, 3, WINDOW, "search_cold_odd_w1")
    assert len(decks) == 1

    decks.clear()
    failures, log = 10, "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble\n"
    with pytest.raises(SimulationFailed):
        search_runs.window_frequency(setting, ODD, 3, WINDOW, "search_cold_odd_w2")
    assert len(decks) == len(search_runs.ATTEMPTS)


def test_searched_codes_feed_the_benches(monkeypatch):
    print("checking that the searched codes become bench parameters and the figures are named search_*")
    monkeypatch.setattr(search_runs, "run_searches", lambda setting: {"odd_code": 2, "even_code": 5, "odd_w0_count": 238})
    codes, figures = search_runs.searched_codes(SimpleNamespace(corner="tt"))
    assert codes == {"odd_code": 2, "even_code": 5}
    assert figures == {"search_odd_code": 2, "search_even_code": 5, "search_odd_w0_count": 238}
