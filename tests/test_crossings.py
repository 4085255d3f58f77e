"""Figures gathered from the crossing runs."""

import tomllib
from pathlib import Path

import pytest

from jerlo import crossings
from jerlo.crossings import CrossingError

ROOT = Path(__file__).resolve().parent.parent
LOG = """Circuit: * run at ss, 1.08 v, 0 c
vbn_v = 3.4995000000e-01
idd_avg             =  -1.26720e-06 from=  1.00000e-04 to=  2.00000e-04
idd_ua = 1.2672020000e+00
"""


def write_run(spec, bench, corner, log, post=None):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    if post is not None:
        (folder / "post.log").write_text(post)


def test_figures_known():
    found = crossings.figures(LOG)
    print(found)
    assert found == {"vbn_v": pytest.approx(0.34995), "idd_ua": pytest.approx(1.267202)}


def test_gather_reads_post_and_flags_transient_start(tmp_path):
    write_run(tmp_path, "bias", "slow_cold", LOG)
    write_run(tmp_path, "pseudores_r", "slow_cold", "Note: Transient op started\n", post="r_ohm = 4.5858e+13\n")
    table, fallbacks = crossings.gather(tmp_path, ["bias", "pseudores_r"], ["slow_cold"])
    assert table["slow_cold"]["pseudores_r"]["r_ohm"] == pytest.approx(4.5858e13)
    assert fallbacks == ["pseudores_r at slow_cold"]
    assert crossings.main([str(tmp_path), "--benches", "bias,pseudores_r", "--corners", "slow_cold"]) == 1


def test_clean_runs_pass(tmp_path):
    write_run(tmp_path, "bias", "slow_cold", LOG)
    assert crossings.main([str(tmp_path), "--benches", "bias", "--corners", "slow_cold"]) == 0


def test_bench_run_at_some_corners_only(tmp_path):
    write_run(tmp_path, "bias", "slow_cold", LOG)
    table, _ = crossings.gather(tmp_path, ["bias"], ["slow_cold", "fast_hot_low"])
    assert table == {"slow_cold": {"bias": crossings.figures(LOG)}, "fast_hot_low": {}}


def test_bench_that_never_ran_fails(tmp_path):
    write_run(tmp_path, "bias", "slow_cold", LOG)
    with pytest.raises(CrossingError, match="bench settle ran at none"):
        crossings.gather(tmp_path, ["bias", "settle"], ["slow_cold"])


def test_run_folder_without_log_fails(tmp_path):
    (tmp_path / "bias" / "slow_cold").mkdir(parents=True)
    with pytest.raises(CrossingError, match="no run.log"):
        crossings.gather(tmp_path, ["bias"], ["slow_cold"])


def test_log_without_figures_fails(tmp_path):
    write_run(tmp_path, "bias", "slow_cold", "Error: no such vector vbn\n")
    with pytest.raises(CrossingError, match="no figure"):
        crossings.gather(tmp_path, ["bias"], ["slow_cold"])


def test_makefile_names_every_crossing_and_bench():
    config = tomllib.loads((ROOT / "benches" / "crossings.toml").read_text())
    makefile = (ROOT / "Makefile").read_text()
    corners = [corner["name"] for corner in config["corner"]]
    benches = [bench["name"] for bench in config["bench"]]
    print(f"{len(corners)} crossings, {len(benches)} benches")
    assert f"CROSSINGS := {' '.join(corners)}" in makefile
    assert f"CROSSING_BENCHES := {' '.join(benches)}" in makefile
    assert all(row.get("about") for row in config["spec"])
