"""Operating points between the corners."""

import shutil
from pathlib import Path

import pytest

from jerlo import points
from jerlo.points import PointError

CASE = Path(__file__).parent / "cases" / "points_tt"


@pytest.fixture
def folder(tmp_path):
    copy = tmp_path / "tt_temp_35.0_vdd_1.2"
    shutil.copytree(CASE, copy)
    return copy


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# known answer

def test_known_point(folder):
    point = points.read_point(folder)
    figures = points.derived(point)
    assert point["vntol"] == "1e-3"
    assert figures["ninp_vcm"] == pytest.approx(-4.0e-3, abs=1e-9)
    assert figures["ninn_out"] == pytest.approx(-6.5e-3, abs=1e-9)
    assert figures["out_vcm"] == pytest.approx(3.0e-3, abs=1e-9)
    assert figures["offset"] == pytest.approx(0.5e-3, abs=1e-9)
    assert figures["tail_vsd"] == pytest.approx(0.47, abs=1e-6)
    assert point["vbp"] == pytest.approx(260e-9)
    assert point["reference_p"] == pytest.approx(11e-9)
    assert point["reference_n"] == pytest.approx(12e-9)
    assert point["idd"] == pytest.approx(5.6e-6)
    assert points.failures(point) == []


def test_input_node_past_limit_fails(folder):
    replace(folder / "op.ic", "xdut.xcore.ninp) = 0.276", "xdut.xcore.ninp) = 0.2695")
    assert points.failures(points.read_point(folder)) == ["ninp", "offset"]


def test_out_far_from_vcm_fails(folder):
    replace(folder / "op.ic", "v(out) = 0.283", "v(out) = 0.305")
    assert "out" in points.failures(points.read_point(folder))


def test_reference_at_twice_design_fails(folder):
    replace(folder / "currents.txt", "xrps_n.xnref.nsg13_lv_nmos[ids] = 1.2e-08",
            "xrps_n.xnref.nsg13_lv_nmos[ids] = 2e-08")
    assert points.failures(points.read_point(folder)) == ["reference_n"]


def test_tail_out_of_saturation_fails(folder):
    replace(folder / "op.ic", "tail) = 0.72999", "tail) = 1.15")
    assert points.failures(points.read_point(folder)) == ["tail"]


def test_last_newton_tolerance_is_taken(folder):
    with (folder / "command.log").open("a") as log:
        log.write("spicerun: op: operating point by Newton at vntol=1e-2 from a 1e-14 S shunt\n")
    assert points.read_point(folder)["vntol"] == "1e-2"


# worst-case pick

def test_worst_in_both_orders(folder, tmp_path):
    other = tmp_path / "fast_temp_0.0_vdd_1.2"
    shutil.copytree(folder, other)
    replace(other / "op.ic", "xdut.xcore.ninn) = 0.2765", "xdut.xcore.ninn) = 0.2735")
    replace(other / "op.ic", "xdut.xcore.ninp) = 0.276", "xdut.xcore.ninp) = 0.278")
    rows = [(path.name, points.read_point(path)) for path in (folder, other)]
    for ordered in (rows, rows[::-1]):
        assert points.worst(ordered, "ninn_out")[0] == other.name
        assert points.worst(ordered, "ninp_vcm")[0] == folder.name


def test_worst_of_nothing_fails():
    with pytest.raises(PointError):
        points.worst([], "out_vcm")


# missing and garbled input

def test_missing_folder_fails(tmp_path):
    with pytest.raises(PointError, match="no such folder"):
        points.read_point(tmp_path / "absent")
    assert points.main([str(tmp_path / "absent")]) == 2


@pytest.mark.parametrize("name", ["command.log", "op.ic", "currents.txt", "op.dat"])
def test_missing_file_fails(folder, name):
    (folder / name).unlink()
    with pytest.raises(PointError, match="no such file"):
        points.read_point(folder)


def test_empty_file_fails(folder):
    (folder / "currents.txt").write_text("\n")
    with pytest.raises(PointError, match="empty"):
        points.read_point(folder)


@pytest.mark.parametrize("name, line, match", [
    ("run.log", "Note: Transient op started\n", "Transient op in run.log"),
    ("op.ic", ".ic v(xdut.xcore.ninp = 0.27\n", "unparsed line"),
    ("command.log", "Traceback (most recent call last):\n", "unparsed line"),
    ("command.log", "spicerun: ngspice exited with 1\n", "exited with 1"),
])
def test_added_bad_line_fails(folder, name, line, match):
    with (folder / name).open("a") as handle:
        handle.write(line)
    with pytest.raises(PointError, match=match):
        points.read_point(folder)


@pytest.mark.parametrize("name, old, new, match", [
    ("op.ic", "v(vcm) = 0.28", "v(vcm) = nan", "not finite"),
    ("op.ic", ".ic v(xdut.xcore.xota.tail) = 0.72999\n", "", "xota.tail"),
    ("command.log", "spicerun: op: operating point by Newton at vntol=1e-3 from a 1e-16 S shunt\n", "",
     "no operating point by Newton"),
    ("currents.txt", "[ids] = 2.6e-07", "[ids] = 2.6e-0x", "no number"),
    ("command.log", "Newton at vntol=1e-3", "Newton at vntol=5e-2", "unknown tolerance"),
])
def test_edited_line_fails(folder, name, old, new, match):
    replace(folder / name, old, new)
    with pytest.raises(PointError, match=match):
        points.read_point(folder)


# command line

def test_main_passes_and_counts(folder, capsys):
    assert points.main([str(folder.parent), "--count", "1"]) == 0
    assert "1 of 1 points pass" in capsys.readouterr().out
    assert points.main([str(folder.parent), "--count", "2"]) == 1


def test_main_fails_on_a_bad_point(folder, tmp_path, capsys):
    other = tmp_path / "slow_temp_70.0_vdd_1.2"
    shutil.copytree(folder, other)
    (other / "op.ic").unlink()
    assert points.main([str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert "1 of 2 points pass" in output
    assert "FAIL" in output


def test_empty_bench_folder_fails(tmp_path):
    (tmp_path / "op").mkdir()
    assert points.main([str(tmp_path / "op")]) == 2
