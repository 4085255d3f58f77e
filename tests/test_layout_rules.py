"""Known answers for the latch-up and wide-line spacing figures, on layouts drawn here."""

import math

import klayout.db as db
import pytest

from jerlo import layout_rules
from jerlo.layout_rules import ACTIV, METAL1, METAL2, METAL3, NWELL, PSD, TOPMETAL2


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top)), (PSD, (left - 0.1, bottom - 0.1, right + 0.1, top + 0.1))]


def figures(path):
    _, lu, spacing = layout_rules.measure(path)
    return lu, spacing


def test_latch_up_met(tmp_path):
    print("N+ strip ending 14 um from the tie")
    path = write_gds(tmp_path / "met.gds", tie(0, 0, 1, 1) + [(ACTIV, (5, 0, 15, 1))])
    lu, _ = figures(path)
    assert lu["worst_um"] == pytest.approx(14.0, abs=0.002)
    assert lu["beyond"] == 0


def test_latch_up_broken(tmp_path):
    print("N+ strip ending 29 um from the tie, a near one, and an n-well tie far off")
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (5, 0, 30, 1)), (ACTIV, (3, 3, 4, 4)),
                                (ACTIV, (100, 0, 101, 1)), (NWELL, (99, -1, 102, 2))]
    lu, _ = figures(write_gds(tmp_path / "broken.gds", shapes))
    assert lu["n_areas"] == 2
    assert lu["worst_um"] == pytest.approx(29.0, abs=0.002)
    assert lu["beyond"] == 1


def test_latch_up_diagonal(tmp_path):
    print("N+ square diagonally off the tie")
    path = write_gds(tmp_path / "diagonal.gds", tie(0, 0, 1, 1) + [(ACTIV, (20, 20, 21, 21))])
    lu, _ = figures(path)
    assert lu["worst_um"] == pytest.approx(20 * math.sqrt(2), abs=0.005)
    assert lu["beyond"] == 1


def test_latch_up_without_tie(tmp_path):
    print("N+ with no substrate tie at all")
    lu, _ = figures(write_gds(tmp_path / "untied.gds", [(ACTIV, (0, 0, 2, 1))]))
    assert lu["worst_um"] == math.inf
    assert lu["beyond"] == 1


def test_wide_metal2_too_close(tmp_path):
    print("Metal2 line 0.2 um beside a 0.5 um wide line over 5 um")
    path = write_gds(tmp_path / "m2.gds", [(METAL2, (0, 0, 5, 0.5)), (METAL2, (0, 0.7, 5, 0.9))])
    _, spacing = figures(path)
    assert spacing["M2.e"] == {"violations": 1, "smallest_um": pytest.approx(0.2)}
    assert spacing["M3.e"] == {"violations": 0, "smallest_um": None}


def test_wide_metal2_short_run(tmp_path):
    print("the same space over a run of 0.8 um")
    path = write_gds(tmp_path / "run.gds", [(METAL2, (0, 0, 5, 0.5)), (METAL2, (0, 0.7, 0.8, 0.9))])
    _, spacing = figures(path)
    assert spacing["M2.e"]["violations"] == 0


def test_narrow_lines_not_judged(tmp_path):
    print("two 0.3 um Metal2 lines 0.21 um apart")
    path = write_gds(tmp_path / "narrow.gds", [(METAL2, (0, 0, 5, 0.3)), (METAL2, (0, 0.51, 5, 0.81))])
    _, spacing = figures(path)
    assert spacing["M2.e"] == {"violations": 0, "smallest_um": None}


def test_wide_metal1(tmp_path):
    print("Metal1 line 0.2 um beside a 0.4 um wide line")
    path = write_gds(tmp_path / "m1.gds", [(METAL1, (0, 0, 5, 0.4)), (METAL1, (0, 0.6, 5, 0.8))])
    _, spacing = figures(path)
    assert spacing["M1.e"] == {"violations": 1, "smallest_um": pytest.approx(0.2)}


def test_very_wide_metal3(tmp_path):
    print("Metal3 line 0.5 um beside a 12 um wide line over 20 um")
    path = write_gds(tmp_path / "m3.gds", [(METAL3, (0, 0, 20, 12)), (METAL3, (0, 12.5, 20, 12.8))])
    _, spacing = figures(path)
    assert spacing["M3.f"] == {"violations": 1, "smallest_um": pytest.approx(0.5)}
    assert spacing["M3.e"] == {"violations": 0, "smallest_um": pytest.approx(0.5)}


def test_wide_topmetal2(tmp_path):
    print("TopMetal2 line 4 um beside a 6 um wide line over 60 um")
    path = write_gds(tmp_path / "tm2.gds", [(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 10, 60, 12))])
    _, spacing = figures(path)
    assert spacing["TM2.bR"] == {"violations": 1, "smallest_um": pytest.approx(4.0)}


def test_clean_layout(tmp_path, capsys):
    print("a layout that meets every rule")
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (5, 0, 15, 1)), (METAL2, (0, 0, 5, 0.5)), (METAL2, (0, 0.8, 5, 1.0)),
                                (TOPMETAL2, (0, 20, 60, 26)), (TOPMETAL2, (0, 31, 60, 33))]
    path = write_gds(tmp_path / "clean.gds", shapes)
    assert layout_rules.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "lu_b_worst_um = 14.000" in out
    assert "lu_b_beyond = 0" in out
    assert "m2_e_violations = 0" in out
    assert "m2_e_smallest_um = 0.300" in out
    assert "tm2_br_smallest_um = 5.000" in out
    assert "tm2_br_violations = 0" in out


def test_missing_gds_fails(tmp_path, capsys):
    print("a GDS that is not there")
    assert layout_rules.main([str(tmp_path / "absent.gds")]) != 0
    assert "cannot read" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path, capsys):
    print("a GDS of text, and one cut short")
    text = tmp_path / "text.gds"
    text.write_text("not a stream\n")
    assert layout_rules.main([str(text)]) != 0
    whole = write_gds(tmp_path / "whole.gds", tie(0, 0, 1, 1))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[:40])
    assert layout_rules.main([str(cut)]) != 0
    assert "cannot read" in capsys.readouterr().err
