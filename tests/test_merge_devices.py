"""Merging the parallel fingers of an extracted netlist."""

import pytest

from jerlo import merge_devices
from jerlo.merge_devices import MergeError

NETLIST = """* cell, extracted by Magic
.subckt cell d g s vdd vss
X0 d g s vss sg13_lv_nmos ad=2p pd=10u as=1p ps=5u w=1u l=8u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=3p pd=12u as=4p ps=14u w=1u l=8u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=2p pd=10u as=1p ps=5u w=1u l=8u pre_layout=0
X3 d vss s vss sg13_lv_nmos ad=2p pd=10u as=1p ps=5u w=1u l=8u pre_layout=0
X4 d g s vss sg13_lv_nmos ad=2p pd=10u as=1p ps=5u w=1u l=4u pre_layout=0
X5 d g s vdd sg13_lv_pmos ad=2p pd=10u as=1p ps=5u w=2u l=8u pre_layout=0
X6 g vdd cap_cmim l=10u w=10u
C0 d vss 1.5e-15
.ends cell
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def field(line, name):
    return float(dict(word.split("=") for word in line.split()[6:])[name])


def test_three_fingers_become_one_device():
    merged, fingers, count = merge_devices.merge(NETLIST)
    found = devices(merged)
    print(merged)
    assert (fingers, count) == (6, 4)
    assert sorted(found) == ["X0", "X3", "X4", "X5", "X6"]
    first = found["X0"]
    assert first.split()[1:6] == ["d", "g", "s", "vss", "sg13_lv_nmos"]
    assert field(first, "w") == pytest.approx(3e-6)
    assert field(first, "ng") == 3


def test_a_reversed_finger_adds_its_source_area_to_the_drain():
    found = devices(merge_devices.merge(NETLIST)[0])
    # X1 runs from s to d, so its as is on d and its ad on s
    assert field(found["X0"], "ad") == pytest.approx(2e-12 + 4e-12 + 2e-12)
    assert field(found["X0"], "as") == pytest.approx(1e-12 + 3e-12 + 1e-12)
    assert field(found["X0"], "pd") == pytest.approx(10e-6 + 14e-6 + 10e-6)
    assert field(found["X0"], "ps") == pytest.approx(5e-6 + 12e-6 + 5e-6)


def test_other_gate_length_or_model_stays_apart_and_other_lines_stay():
    merged = merge_devices.merge(NETLIST)[0]
    found = devices(merged)
    assert field(found["X3"], "ng") == 1 and field(found["X4"], "ng") == 1 and field(found["X5"], "ng") == 1
    assert "X6 g vdd cap_cmim l=10u w=10u" in merged
    assert "C0 d vss 1.5e-15" in merged
    assert merged.splitlines()[0] == "* cell, extracted by Magic"


def test_finger_without_junction_areas_fails():
    with pytest.raises(MergeError, match="X1 has no"):
        merge_devices.merge(NETLIST.replace("ad=3p pd=12u as=4p ps=14u ", ""))


def test_garbled_value_fails():
    with pytest.raises(MergeError, match="cannot read"):
        merge_devices.merge(NETLIST.replace("w=1u l=4u", "w=1x l=4u"))


def test_netlist_without_subcircuit_fails():
    with pytest.raises(MergeError, match="no .subckt"):
        merge_devices.merge("* nothing\nX0 d g s b sg13_lv_nmos w=1u l=1u\n")
    with pytest.raises(MergeError, match="no .ends"):
        merge_devices.merge(NETLIST.replace(".ends cell\n", ""))


def test_command_writes_the_marker_and_fails_on_a_missing_file(tmp_path, capsys):
    source, target = tmp_path / "cell.spice", tmp_path / "out" / "cell_merged.spice"
    source.write_text(NETLIST)
    assert merge_devices.main([str(source), str(target)]) == 0
    lines = target.read_text().splitlines()
    assert lines[0] == "* cell, extracted by Magic" and merge_devices.MARKER in lines[1]
    assert merge_devices.main([str(tmp_path / "missing.spice"), str(target)]) == 1
    assert "merge_devices:" in capsys.readouterr().err
