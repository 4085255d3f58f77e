"""Wire loads from the routed block's SPEF."""

import shutil
from pathlib import Path

import pytest

from jerlo import wire_caps
from jerlo.wire_caps import WireCapError

CASES = Path(__file__).parent / "cases" / "wire_caps"


@pytest.fixture
def cases(tmp_path):
    copy = tmp_path / "wire_caps"
    shutil.copytree(CASES, copy)
    return copy


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# known answers

def test_spef_caps_in_farads():
    caps = wire_caps.read_spef((CASES / "block.spef").read_text())
    assert caps == {"_000_": pytest.approx(1.5e-15), "count_0_": pytest.approx(0.2e-15),
                    "clk": pytest.approx(4e-15)}


def test_femtofarad_unit(cases):
    replace(cases / "block.spef", "*C_UNIT 1 PF", "*C_UNIT 1 FF")
    caps = wire_caps.read_spef((cases / "block.spef").read_text())
    assert caps["clk"] == pytest.approx(0.004e-15)


def test_caps_added_inside_the_subcircuit(tmp_path, capsys):
    output = tmp_path / "loaded.spice"
    status = wire_caps.main([str(CASES / "block.spef"), str(CASES / "block.spice"), str(output),
                             "--subckt", "block"])
    assert status == 0
    lines = output.read_text().splitlines()
    ends = lines.index(".ENDS block")
    assert lines[ends - 3:ends] == ["XCw__000_ _000_ VSS cparasitic c=1.5f", "XCw_clk clk VSS cparasitic c=4f",
                                    "XCw_count_0_ count_0_ VSS cparasitic c=0.2f"]
    assert "3 wire loads added" in capsys.readouterr().out


def test_spice_names():
    assert wire_caps.spice_name("count\\[12\\]") == "count_12_"
    assert wire_caps.spice_name("clknet_2_1__leaf_clk") == "clknet_2_1__leaf_clk"


# missing and garbled input

def test_missing_spef_fails(tmp_path):
    status = wire_caps.main([str(tmp_path / "none.spef"), str(CASES / "block.spice"), str(tmp_path / "out.spice"),
                             "--subckt", "block"])
    assert status == 1
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("old, new, message", [
    ("*C_UNIT 1 PF\n", "", "0 \\*C_UNIT lines"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 KF", "unknown capacitance unit"),
    ("*D_NET *1 0.0015", "*D_NET *1 1,5", "unreadable capacitance"),
    ("*D_NET *1 0.0015", "*D_NET *1 -0.0015", "not a positive number"),
    ("*D_NET *1 0.0015", "*D_NET *9 0.0015", "not in the name map"),
    ("*3 clk", "*3 count[0]", "two SPEF nets map to count_0_"),
])
def test_garbled_spef_fails(cases, old, new, message):
    replace(cases / "block.spef", old, new)
    with pytest.raises(WireCapError, match=message):
        wire_caps.read_spef((cases / "block.spef").read_text())


def test_spef_without_nets_fails():
    with pytest.raises(WireCapError, match="no \\*D_NET"):
        wire_caps.read_spef("*C_UNIT 1 PF\n")


def test_net_without_cap_fails(cases):
    replace(cases / "block.spice", "X1 _000_ count_0_", "X1 _000_ stray")
    caps = wire_caps.read_spef((cases / "block.spef").read_text())
    with pytest.raises(WireCapError, match="no SPEF capacitance for stray"):
        wire_caps.add_caps((cases / "block.spice").read_text(), caps, "block", "VSS", ["VDD", "VSS"])


def test_spef_net_missing_from_netlist_fails(cases):
    replace(cases / "block.spef", "*3 clk\n", "*3 clk\n*4 spare\n")
    replace(cases / "block.spef", "*D_NET *3 0.004", "*D_NET *4 0.001\n*END\n\n*D_NET *3 0.004")
    caps = wire_caps.read_spef((cases / "block.spef").read_text())
    with pytest.raises(WireCapError, match="SPEF nets not in block: spare"):
        wire_caps.add_caps((cases / "block.spice").read_text(), caps, "block", "VSS", ["VDD", "VSS"])


def test_unterminated_subcircuit_fails(cases):
    replace(cases / "block.spice", ".ENDS block\n", "")
    caps = wire_caps.read_spef((cases / "block.spef").read_text())
    with pytest.raises(WireCapError, match="no complete subcircuit block"):
        wire_caps.add_caps((cases / "block.spice").read_text(), caps, "block", "VSS", ["VDD", "VSS"])
