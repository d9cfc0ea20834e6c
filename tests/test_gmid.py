"""gm/ID table reading"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts.gmid import (TABLE_COLUMNS, TableError, delay_rows, device_rows, kit_osdi_dir, lookup,  # noqa: E402
                          parse_figures, read_wrdata, table_path)


def write_table(directory, rows, device="nmos", corner="tt", vds=0.5):
    path = table_path(directory, device, corner, vds)
    lines = [",".join(TABLE_COLUMNS)]
    for row in rows:
        lines.append(",".join(str(row.get(key, 1.0)) for key in TABLE_COLUMNS))
    path.write_text("\n".join(lines) + "\n")
    return path


def peaked_rows(length=0.13):
    # gm/ID rises to 25 at 0.3 V, then falls by 10 per volt
    rows = []
    for k in range(13):
        vgs = k * 0.1
        gm_id = 25 * vgs / 0.3 if vgs < 0.3 else 25 - 10 * (vgs - 0.3)
        rows.append({"l_um": length, "vgs": round(vgs, 3), "gm_id": gm_id, "id_w": 100 * vgs, "ft": 1e9 * k})
    return rows


# Lookup

def test_lookup_returns_strong_inversion_row(tmp_path):
    write_table(tmp_path, peaked_rows())
    row = lookup("nmos", "tt", 0.13, 20, tables=tmp_path)
    assert row["vgs"] == pytest.approx(0.8)
    assert row["id_w"] == pytest.approx(80)


def test_lookup_ignores_row_order_and_other_lengths(tmp_path):
    rows = list(reversed(peaked_rows())) + [dict(row, id_w=-1.0, l_um=0.3) for row in peaked_rows()]
    write_table(tmp_path, rows)
    assert lookup("nmos", "tt", 0.13, 12, tables=tmp_path)["vgs"] == pytest.approx(1.2)
    assert lookup("nmos", "tt", 0.3, 12, tables=tmp_path)["id_w"] == -1.0


def test_lookup_picks_nearer_of_two_neighbours(tmp_path):
    write_table(tmp_path, peaked_rows())
    assert lookup("nmos", "tt", 0.13, 19.6, tables=tmp_path)["vgs"] == pytest.approx(0.8)
    assert lookup("nmos", "tt", 0.13, 19.4, tables=tmp_path)["vgs"] == pytest.approx(0.9)


def test_lookup_refuses_gm_id_above_peak(tmp_path):
    write_table(tmp_path, peaked_rows())
    with pytest.raises(TableError):
        lookup("nmos", "tt", 0.13, 30, tables=tmp_path)


def test_lookup_missing_table_fails(tmp_path):
    with pytest.raises(TableError):
        lookup("pmos", "slow", 0.13, 10, tables=tmp_path)


def test_lookup_missing_length_fails(tmp_path):
    write_table(tmp_path, peaked_rows())
    with pytest.raises(TableError):
        lookup("nmos", "tt", 0.5, 10, tables=tmp_path)


def test_lookup_garbled_table_fails(tmp_path):
    path = write_table(tmp_path, peaked_rows())
    path.write_text(path.read_text().replace("0.13,0.5", "0.13,x.5"))
    with pytest.raises(TableError):
        lookup("nmos", "tt", 0.13, 10, tables=tmp_path)


def test_lookup_table_without_columns_fails(tmp_path):
    table_path(tmp_path, "nmos", "tt", 0.5).write_text("vgs,id\n0.5,1e-3\n")
    with pytest.raises(TableError):
        lookup("nmos", "tt", 0.13, 10, tables=tmp_path)


# Sweep output

def test_device_rows_known_values():
    suffix = "_l0p13_vds0p5"
    columns = {"v-sweep": [0.0, -0.6], "ids" + suffix: [-1e-9, -200e-6], "gm" + suffix: [-2e-8, -2e-3],
               "gds" + suffix: [1e-10, 1e-4], "cgg" + suffix: [4e-15, 3e-15], "cgsol" + suffix: [1e-15, 1e-15],
               "cgdol" + suffix: [1e-15, 1e-15], "vth" + suffix: [-0.42, -0.42]}
    rows = device_rows(columns, 0.13, 0.5)
    assert rows[1]["vgs"] == pytest.approx(0.6)
    assert rows[1]["id_w"] == pytest.approx(20.0)
    assert rows[1]["gm_id"] == pytest.approx(10.0)
    assert rows[1]["gm_gds"] == pytest.approx(20.0)
    assert rows[1]["ft"] == pytest.approx(2e-3 / (2 * math.pi * 5e-15))
    assert rows[1]["cgg_w"] == pytest.approx(5e-10)
    assert rows[1]["vth"] == pytest.approx(0.42)
    assert rows[0]["gm_id"] == pytest.approx(20.0)


def test_read_wrdata_known_file(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep  gm_a  ids_a\n 0.0 1e-3 2e-3\n 0.1 3e-3 4e-3\n")
    columns = read_wrdata(path)
    assert columns["v-sweep"] == [0.0, 0.1]
    assert columns["ids_a"] == [2e-3, 4e-3]


def test_read_wrdata_short_row_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep  gm_a  ids_a\n 0.0 1e-3\n")
    with pytest.raises(TableError):
        read_wrdata(path)


def test_read_wrdata_empty_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("")
    with pytest.raises(TableError):
        read_wrdata(path)


# Delay measures

LOG = """
fall_w1_v1          =  1.2e-10 targ=  1.8e-09 trig=  1.68e-09
rise_w1_v1          =  0.9e-10 targ=  1.27e-09 trig=  1.16e-09
charge_w1_v1        =  6.0e-15 from=  1.6e-09 to=  2.05e-09
"""


def test_parse_figures_reads_measure_lines():
    figures = parse_figures(LOG + "Note: no figure here\n")
    assert sorted(figures) == ["charge_w1_v1", "fall_w1_v1", "rise_w1_v1"]
    assert 1e12 * figures["fall_w1_v1"] == pytest.approx(120.0, abs=1e-6)
    assert 1e12 * figures["rise_w1_v1"] == pytest.approx(90.0, abs=1e-6)
    assert 1e15 * figures["charge_w1_v1"] == pytest.approx(6.0, abs=1e-6)


def test_delay_rows_separate_rise_and_fall(monkeypatch):
    monkeypatch.setattr("scripts.gmid.INVERTER_WN_UM", (1.0,))
    rows = delay_rows(parse_figures(LOG), [1.0])
    assert rows[0]["rise_ps"] == pytest.approx(90.0)
    assert rows[0]["fall_ps"] == pytest.approx(120.0)
    assert rows[0]["cin_ff"] == pytest.approx(6.0)
    assert rows[0]["wp_um"] == pytest.approx(2.0)


def test_delay_rows_missing_measure_fails(monkeypatch):
    monkeypatch.setattr("scripts.gmid.INVERTER_WN_UM", (1.0,))
    with pytest.raises(TableError):
        delay_rows(parse_figures(LOG.replace("rise_w1_v1", "rise_failed")), [1.0])


# Kit location

def test_osdi_folder_from_header():
    header = ".lib /kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
    assert kit_osdi_dir(header) == Path("/kit/libs.tech/ngspice/osdi")


def test_header_without_models_fails():
    with pytest.raises(TableError):
        kit_osdi_dir(".temp 27\n")
