"""Design rules on the schematic netlists."""

import os
from pathlib import Path

import pytest

from jerlo import netlist
from jerlo.netlist import NetlistError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
IP = sorted((ROOT / "ip").glob("*.spice"))
STDCELL = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


@pytest.fixture(scope="module")
def design():
    # Read the kit's standard cells beside the blocks, so the sequencer's cells are known with their ports.
    print(f"reading {len(IP)} netlists and {STDCELL}")
    assert STDCELL.is_file(), f"no standard cell netlist at {STDCELL}"
    return netlist.read(IP + [STDCELL])


def test_every_block_is_there(design):
    for name in ["jerlo_channel", "jerlo_channel_open", "jerlo_channel_core", "jerlo_ota", "jerlo_bias", "jerlo_bias_tap", "jerlo_bias_diodes", "jerlo_pseudores",
                 "jerlo_settle", "jerlo_settle_ctl", "jerlo_follower", "jerlo_hold", "jerlo_inject", "jerlo_mim",
                 "jerlo_seq"]:
        assert name in design


def test_mim_devices_within_the_kit_limit(design):
    assert netlist.mim_faults(design) == []


def test_only_kit_devices_and_own_cells(design):
    assert netlist.element_faults(design) == []


def test_input_nodes_see_thick_oxide_only(design):
    assert netlist.thin_oxide_faults(design, "jerlo_channel_core", {"ninp", "ninn"}) == []


def test_oversized_mim_is_found():
    faults = netlist.mim_faults(netlist.read([CASES / "oversized_mim.spice"]))
    assert len(faults) == 3
    assert "xc1" in faults[0] and "6667" in faults[0]
    assert "ccore1" in faults[1] and "6400" in faults[1]
    assert "oversized_input.xcin1" in faults[2] and "6667" in faults[2]


def test_input_nodes_carry_eight_mim_cells(design):
    flat = netlist.flatten(design, "jerlo_channel_core")
    on_inputs = [(path, model) for path, model, nodes, _ in flat
                 if model in netlist.MIM_MODELS and {"ninp", "ninn"} & set(nodes)]
    print(f"{len(on_inputs)} capacitors on ninp and ninn")
    assert len(on_inputs) == 8
    assert all(model == netlist.MIM_CELL for _, model in on_inputs)


def test_ideal_elements_are_found():
    faults = netlist.element_faults(netlist.read([CASES / "ideal_elements.spice"]))
    assert any("vjoin" in fault for fault in faults)
    assert any("ebuffer" in fault for fault in faults)
    assert any("m= on the own subcircuit" in fault for fault in faults)
    assert any("2 nodes" in fault for fault in faults)
    assert any("unknown model nokit_nmos" in fault for fault in faults)
    assert any("ideal.cbare: cmim_core outside jerlo_mim" in fault for fault in faults)
    assert len(faults) == 6


def test_thin_oxide_on_input_is_found_through_hierarchy():
    design = netlist.read([CASES / "thin_on_input.spice"])
    faults = netlist.thin_oxide_faults(design, "top", {"ninp"})
    assert sorted(faults) == ["xm3: sg13_lv_pmos on ninp", "xs1.xm1: sg13_lv_nmos on ninp"]


def test_unterminated_subcircuit_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        netlist.read([CASES / "unterminated.spice"])


def test_missing_top_fails():
    with pytest.raises(NetlistError, match="no subcircuit"):
        netlist.thin_oxide_faults({}, "jerlo_channel", {"ninp"})


@pytest.mark.parametrize("text, value", [("5p", 5e-12), ("57.735u", 57.735e-6), ("1meg", 1e6), ("2", 2.0),
                                         ("1e-3", 1e-3), ("10f", 1e-14)])
def test_numbers(text, value):
    assert netlist.number(text) == pytest.approx(value)


def test_garbled_number_fails():
    with pytest.raises(NetlistError):
        netlist.number("u5")


def test_mim_values_at_typical():
    assert netlist.mim_capacitance({"w": "57.735u", "l": "57.735u"}) == pytest.approx(5.00924e-12, rel=1e-5)
    assert netlist.mim_capacitance({"w": "8.12", "l": "8.12"}, netlist.MIM_CORE) == pytest.approx(100.2e-15, rel=1e-3)
    assert netlist.mim_capacitance({"w": "8.12u", "l": "8.12u"}, netlist.MIM_CELL) == pytest.approx(100.2e-15, rel=1e-3)


def test_gain_capacitor_ratio_is_100(design):
    flat = netlist.flatten(design, "jerlo_channel_core")
    cin = sum(netlist.mim_capacitance(p, m) for _, m, n, p in flat if m == netlist.MIM_CELL and set(n) == {"ninn", "inn"})
    cf = sum(netlist.mim_capacitance(p, m) for _, m, n, p in flat if m == netlist.MIM_CELL and set(n) == {"ninn", "out"})
    assert cin / cf == pytest.approx(100, rel=1e-3)


def test_braced_expression_is_one_parameter():
    subcircuits = netlist.parse(".subckt cell a b\nC1 a b cmim_core w={w*1e6} scale={1 + (x - 1)/sqrt(w)}\n.ends\n")
    instance = subcircuits["cell"].instances[0]
    assert instance.model == netlist.MIM_CORE
    assert instance.nodes == ["a", "b"]
    assert instance.params["scale"] == "{1 + (x - 1)/sqrt(w)}"
