"""Transient decks run with a step-control retry."""

import pytest

from jerlo import spicerun
from jerlo.spicerun import RunError

DECK = """Jerlo test deck
Vdd vdd_src 0 {vdd}
Xdut vdd 0 out jerlo_channel
.include ip/jerlo_channel.spice
.control
op
tran 0.2u 3m 0 2u uic
.endc
.end
"""


def test_compose_puts_header_cells_and_channel_after_title(tmp_path):
    print("composing a deck")
    lines = spicerun.compose(DECK, "/run/header.spice", "/run/cells.spice", tmp_path).splitlines()
    assert lines[0] == "Jerlo test deck"
    assert lines.index('.include "/run/header.spice"') < lines.index('.include "/run/cells.spice"')
    assert f'.include "{tmp_path / "ip/jerlo_channel.spice"}"' in lines


def test_compose_points_the_array_top_at_the_project(tmp_path):
    deck = DECK.replace(".include ip/jerlo_channel.spice", ".include ip/jerlo_channel.spice\n.include ip/jerlo_array4.spice")
    lines = spicerun.compose(deck, "/run/header.spice", "/run/cells.spice", tmp_path).splitlines()
    print("array deck includes:", [line for line in lines if line.startswith(".include")])
    assert f'.include "{tmp_path / "ip/jerlo_array4.spice"}"' in lines
    assert ".include ip/jerlo_array4.spice" not in lines
    assert lines.index(f'.include "{tmp_path / "ip/jerlo_channel.spice"}"') < lines.index(f'.include "{tmp_path / "ip/jerlo_array4.spice"}"')


def test_compose_refuses_deck_without_channel_or_title(tmp_path):
    with pytest.raises(RunError, match="does not include"):
        spicerun.compose("Title\nR1 a 0 1\n.end\n", "h", "n", tmp_path)
    with pytest.raises(RunError, match="title"):
        spicerun.compose(".include ip/jerlo_channel.spice\n.end\n", "h", "n", tmp_path)


def test_smaller_steps_scales_given_or_default_maximum():
    assert "tran 2e-07 0.003 0 4e-07 uic" in spicerun.smaller_steps(DECK, 0.2)
    assert "tran 2e-05 0.3 0 1e-05" in spicerun.smaller_steps("tran 20u 300m\n", 0.5)
    assert "tran 1e-06 0.0068 0 2.5e-06" in spicerun.smaller_steps("tran 1u 6.8m 0 5u\n", 0.5)


def test_smaller_steps_refuses_garbled_time():
    with pytest.raises(RunError, match="unreadable"):
        spicerun.smaller_steps("tran 1x 3m\n", 0.5)


def test_with_option_goes_ahead_of_control():
    text = spicerun.with_option(DECK, "method=trap")
    assert text.index(".option method=trap") < text.index(".control")


@pytest.mark.parametrize("log", [
    "Doing analysis at TEMP = 27\nNote: Transient op started\n",
    "Doing analysis at TEMP = 27\ndoAnalyses: TRAN:  Timestep too small; time = 1e-3\n",
    "Error: unknown subckt\n",
    "Circuit: deck\n",
])
def test_check_log_refuses_fallback_errors_and_no_analysis(log):
    with pytest.raises(RunError):
        spicerun.check_log(log)


def test_retries_try_other_steps_before_the_trapezoidal_method():
    gear = [factor for option, factor in spicerun.RETRIES if option is None]
    trap = [factor for option, factor in spicerun.RETRIES if option == "method=trap"]
    assert spicerun.RETRIES[0] == (None, 1.0)
    assert len(set(gear)) == len(gear) == 13 and len(set(trap)) == len(trap) == 6
    assert [option for option, _ in spicerun.RETRIES].index("method=trap") == len(gear)
    assert all(option in (None, "method=trap") for option, _ in spicerun.RETRIES)
    assert trap[:3] == [0.1, 0.14, 0.5]


def test_trap_early_keeps_every_try_and_moves_the_passing_ones_second():
    assert len(spicerun.TRAP_EARLY) == len(spicerun.RETRIES) and set(spicerun.TRAP_EARLY) == set(spicerun.RETRIES)
    assert spicerun.TRAP_EARLY[0] == (None, 1.0)
    assert spicerun.TRAP_EARLY[1:5] == ((None, 0.1), (None, 0.2), ("method=trap", 0.1), ("method=trap", 0.06))
    assert [option for option, _ in spicerun.TRAP_EARLY[5:9]] == ["method=trap"] * 4
    assert all(option is None for option, _ in spicerun.TRAP_EARLY[9:])


def test_run_retries_with_the_stop_time_and_gives_up_after_the_last(tmp_path, monkeypatch, capsys):
    calls = []

    def stopped(folder, name, text):
        calls.append(text)
        return 1, "Circuit: deck\ndoAnalyses: TRAN:  Timestep too small; time = 0.00168033, timestep = 1e-18\n"

    monkeypatch.setattr(spicerun, "simulate", stopped)
    with pytest.raises(RunError):
        spicerun.run(tmp_path, DECK, retries=((None, 1.0), ("method=trap", 0.5)))
    assert len(calls) == 2 and ".option method=trap" in calls[1]
    assert "timestep too small at 0.00168033 s, retrying with method=trap" in capsys.readouterr().err


def test_main_without_sign_off_environment_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert spicerun.main([str(tmp_path / "deck.sp")]) == 2


def test_op_deck_solves_alone_at_the_given_tolerance():
    text = spicerun.op_deck(DECK, "1e-3")
    assert ".option vntol=1e-3" in text
    assert "wrnodev op.ic" in text and "tran" not in text


OP_IC = """* Intermediate Transient Solution
.ic v(vdd_src) = 1.2
.ic v(vdd) = 1.19999
.ic v(out) = 0.2731
.ic v(n.xdut.xm1.nsg13_hv_pmos#gp) = 0.27
"""


def test_initial_state_leaves_out_driven_and_internal_nodes():
    lines = spicerun.initial_state(OP_IC, DECK)
    assert ".ic v(vdd)=1.19999 v(out)=0.2731" in lines
    assert "vdd_src" not in lines and "#gp" not in lines
    assert ".nodeset v(vdd)=1.19999" in spicerun.initial_state(OP_IC, DECK, ".nodeset")


def test_zero_state_starts_every_start_value_at_zero():
    lines = spicerun.zero_state(OP_IC, DECK)
    assert ".ic v(vdd)=0 v(out)=0" in lines
    assert "1.19999" not in lines and "0.2731" not in lines and "vdd_src" not in lines


def test_zero_state_refuses_garbled_point():
    with pytest.raises(RunError, match="unreadable"):
        spicerun.zero_state(OP_IC + ".ic v(out) 0.27\n", DECK)


def test_initial_state_refuses_garbled_nan_or_empty_point():
    with pytest.raises(RunError, match="unreadable"):
        spicerun.initial_state(OP_IC + ".ic v(out) 0.27\n", DECK)
    with pytest.raises(RunError, match="nan"):
        spicerun.initial_state(".ic v(out) = -nan\n", DECK)
    with pytest.raises(RunError, match="no node"):
        spicerun.initial_state(".ic v(vdd_src) = 1.2\n", DECK)


def test_nominal_swaps_mismatch_libraries_and_drops_the_draw(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.lib /kit/cornerCAP.lib cap_typ_mismatch\n.temp 27\n")
    deck = spicerun.compose(DECK, header, "/run/cells.spice", tmp_path)
    text = spicerun.nominal(deck, header)
    written = (tmp_path / "header_nominal.spice").read_text()
    assert "mos_tt\n" in written and "cap_typ\n" in written and "_mismatch" not in written
    assert f'.include "{tmp_path / "header_nominal.spice"}"' in text
    assert text.index(".param jerlo_mim_draw=0") < text.index(".control")


def test_nominal_of_a_nominal_run_is_none(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n")
    assert spicerun.nominal(spicerun.compose(DECK, header, "n", tmp_path), header) is None


def test_schematic_puts_the_drawn_cell_back(tmp_path):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "cell_a.spice").write_text("* a\n.subckt cell_a x y\nR1 x y 1k\n.ends cell_a\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cell_a, extracted by Magic\n.subckt cell_a x y\nC0 x y 1f\n.ends\n"
                       ".subckt cell_b x\nR2 x 0 1\n.ends cell_b\n")
    deck = f'title\n.include "{netlist}"\n.control\n.endc\n'
    drawn = spicerun.schematic(deck, netlist, tmp_path)
    text = (tmp_path / "cells_schematic.spice").read_text()
    assert str(tmp_path / "cells_schematic.spice") in drawn
    assert "R1 x y 1k" in text and "C0 x y 1f" not in text and "R2 x 0 1" in text


def test_schematic_puts_back_a_cell_extracted_by_the_project(tmp_path):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "cell_a.spice").write_text("* a\n.subckt cell_a x y\nR1 x y 1k\n.ends cell_a\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cell_a, extracted by the project\n.subckt cell_a x y\nX0 x y 0 0 sg13_lv_nmos w=2u l=1u ng=2\n.ends\n")
    spicerun.schematic(f'title\n.include "{netlist}"\n.control\n.endc\n', netlist, tmp_path)
    text = (tmp_path / "cells_schematic.spice").read_text()
    assert "R1 x y 1k" in text and "ng=2" not in text
    assert "* cell_a, schematic in place of its extraction" in text


def test_schematic_of_a_netlist_with_nothing_extracted_is_none(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cell_b x\nR2 x 0 1\n.ends cell_b\n")
    assert spicerun.schematic("title\n", netlist, tmp_path) is None


def test_schematic_without_its_source_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cell_a, extracted by Magic\n.subckt cell_a x y\nC0 x y 1f\n.ends\n")
    with pytest.raises(RunError):
        spicerun.schematic("title\n", netlist, tmp_path)


def test_compose_block_puts_header_and_cells_after_title():
    lines = spicerun.compose_block("Block\nX1 a b cell\n.control\n.endc\n.end\n", "/h.spice", "/n.spice").splitlines()
    assert lines[:4] == ["Block", '.include "/h.spice"', '.include "/n.spice"', "X1 a b cell"]


def test_compose_block_refuses_channel_deck_and_missing_title():
    with pytest.raises(RunError):
        spicerun.compose_block("Title\n.include ip/jerlo_channel.spice\n.end\n", "h", "n")
    with pytest.raises(RunError):
        spicerun.compose_block("* no title\n.end\n", "h", "n")


def test_shunted_point_tries_source_stepping_alone_first(monkeypatch, tmp_path):
    decks = []

    def fake_newton(folder, deck, tolerance, name):
        decks.append(deck)
        if len(decks) == 1:
            raise RunError("no point")
        return "point"

    monkeypatch.setattr(spicerun, "newton", fake_newton)
    assert spicerun.shunted_newton(tmp_path, "title\n.control\nop\n.endc\n", "3e-3", "op_shunted") == "point"
    print(decks)
    assert ".option gminsteps=0" in decks[0] and "gminsteps" not in decks[1]


def test_channel_point_is_tiled_on_every_core():
    point = ("* solution\n.ic v(vdd) = 1.2\n.ic v(out) = 0.28\n.ic v(xdut.vbp) = 0.7\n.ic v(vcm) = 0.27\n"
             ".ic v(xdut.xcore.ninp) = 0.27\n.ic v(xdut.xtap.vbn_mid) = 0.9\n.ic v(xdut.xbias.vcm_gate) = 0.6\n")
    tiled = spicerun.tiled(point)
    print(tiled)
    names = [line.split("(")[1].split(")")[0] for line in tiled.splitlines()]
    assert names.count("vdd") == 1 and names.count("vcm") == 1 and names.count("xdut.xbias.vcm_gate") == 1
    assert [f"out{k}" for k in range(4)] == [name for name in names if name.startswith("out")]
    assert "xdut.vbp3" in names and "xdut.vbp" not in names
    assert "xdut.xcore2.ninp" in names and "xdut.xtap0.vbn_mid" in names
    assert ".ic v(xdut.xcore3.ninp) = 0.27" in tiled.splitlines()


def test_nothing_to_tile_fails():
    with pytest.raises(RunError, match="no node"):
        spicerun.tiled("* nothing solved\n")
