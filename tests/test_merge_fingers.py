"""Finger merging tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402

NETLIST = """* extracted
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.2p ps=1.5u w=2u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.3p ps=2u
+ w=3u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.5u pre_layout=0
X4 a b cap_cmim l=10u w=10u
C0 a vss 2.5f
C1 vss a 1.5f
C2 a b 0.4f
C3 b b 1f
.ends
"""


def devices(text):
    return [line for line in text.splitlines() if line[:1] in "XC"]


def mos(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    words = line.split()
    return words[1:6], merge_fingers.parameters(words[6:])


def test_parallel_fingers_join_in_either_orientation():
    merged = merge_fingers.merge(NETLIST)
    nodes, found = mos(merged, "X0")
    assert nodes == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert merge_fingers.value(found["w"]) * 1e6 == pytest.approx(7.0, abs=1e-9)
    assert found["ng"] == "3"

    # X1 is turned round, so its source area counts on the drain side a
    assert merge_fingers.value(found["ad"]) * 1e12 == pytest.approx(0.68 + 0.2 + 0.1, abs=1e-9)
    assert merge_fingers.value(found["as"]) * 1e12 == pytest.approx(0.38 + 0.38 + 0.3, abs=1e-9)
    assert merge_fingers.value(found["pd"]) * 1e6 == pytest.approx(4.68 + 1.5 + 1.0, abs=1e-9)
    assert merge_fingers.value(found["ps"]) * 1e6 == pytest.approx(2.38 + 2.38 + 2.0, abs=1e-9)
    assert found["pre_layout"] == "0"


def test_other_length_and_other_devices_stay_apart():
    merged = merge_fingers.merge(NETLIST)
    _, found = mos(merged, "X3")
    assert merge_fingers.value(found["l"]) * 1e6 == pytest.approx(0.5, abs=1e-9)
    assert found["ng"] == "1"
    assert "X4 a b cap_cmim l=10u w=10u" in merged
    assert len([line for line in devices(merged) if line.startswith("X")]) == 3


def test_thick_oxide_capacitor_fingers_join_and_bent_resistors_pass():
    netlist = """* extracted
.subckt cell rail vdd vss
X0 vss rail vss vss sg13_hv_nmos ad=2.375p pd=12.88u as=839p ps=5.03m w=12.5u l=10u pre_layout=0
X1 vss rail vss vss sg13_hv_nmos ad=2.375p pd=12.88u as=0 ps=0 w=12.5u l=10u pre_layout=0
X2 rail vdd vss rppd l=48u w=0.5u b=79 ps=0.18u
.ends
"""
    merged = merge_fingers.merge(netlist)
    nodes, found = mos(merged, "X0")
    assert nodes == ["vss", "rail", "vss", "vss", "sg13_hv_nmos"]
    assert merge_fingers.value(found["w"]) * 1e6 == pytest.approx(25.0, abs=1e-9)
    assert found["ng"] == "2"
    assert "X2 rail vdd vss rppd l=48u w=0.5u b=79 ps=0.18u" in merged
    assert len(devices(merged)) == 2


def test_capacitors_sum_by_node_pair_and_shorted_ones_drop():
    merged = merge_fingers.merge(NETLIST)
    capacitors = {tuple(sorted(line.split()[1:3])): float(line.split()[3]) * 1e15
                  for line in devices(merged) if line.startswith("C")}
    assert capacitors[("a", "vss")] == pytest.approx(4.0, abs=1e-9)
    assert capacitors[("a", "b")] == pytest.approx(0.4, abs=1e-9)
    assert ("b", "b") not in capacitors
    assert len(capacitors) == 2


def test_values_with_prefixes():
    assert merge_fingers.value("2.5f") * 1e15 == pytest.approx(2.5, abs=1e-12)
    assert merge_fingers.value("3meg") == pytest.approx(3e6, abs=1e-6)
    assert merge_fingers.value("1e-15") * 1e15 == pytest.approx(1.0, abs=1e-12)
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.value("2.5x")


@pytest.mark.parametrize("broken", [
    NETLIST.replace("C2 a b 0.4f", "C2 a b"),
    NETLIST.replace(" w=2u l=0.13u pre_layout=0\nX1", " l=0.13u pre_layout=0\nX1"),
    NETLIST.replace("ad=0.68p", "ad=0.68p m=2"),
    NETLIST.replace(".ends\n", ""),
    "+ w=1u\n" + NETLIST,
])
def test_garbled_netlists_fail(broken):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(broken)


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(NETLIST)
    out = tmp_path / "cell.merged.spice"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(source), str(out)],
                            capture_output=True, text=True, check=True)
    assert "has 9 devices and capacitors" in result.stdout
    assert len(devices(out.read_text())) == 5
