"""Datasheet plot readers and figures."""

import math
import shutil
from pathlib import Path

import matplotlib
import numpy as np
import pytest
from PIL import Image

matplotlib.use("Agg")

from jerlo import plots
from jerlo.measure import MeasureError

CASE = Path(__file__).parent / "cases" / "plots_run"


def copy_case(tmp_path, name="run"):
    """The case tree with a finished command.log in each run folder, as signoff leaves it."""
    root = tmp_path / name
    shutil.copytree(CASE, root)
    for data in root.glob("spec/*/*/*.dat"):
        bench = data.parent.parent.name
        (data.parent / "command.log").write_text(f"spicerun: running\n{bench}: reading {data.parent}\nfigure = 1.5\n")
    return root


def synthetic_loop(gain=1000.0, pole=1.0, delay_hz=1910.0):
    """A one-pole loop with a pure delay: its unity crossing is exactly pole * sqrt(gain^2 - 1)."""
    freq = np.logspace(-1, 5, 241)
    loop = gain / (1 + 1j * freq / pole) * np.exp(-1j * freq / delay_hz)
    crossing = pole * math.sqrt(gain ** 2 - 1)
    margin = 180 - math.degrees(math.atan(crossing / pole)) - math.degrees(crossing / delay_hz)
    return freq, loop, crossing, margin


# run folders

@pytest.mark.parametrize("suffix", ["", "spec"])
def test_run_folder_from_either_root(tmp_path, suffix):
    root = copy_case(tmp_path)
    roots = plots.spec_roots([root / suffix] if suffix else [root])
    folder = plots.run_folder(roots, "ac", plots.point_name("tt", "120p"))
    assert folder == root / "spec" / "ac" / "tt_cload_120p"


@pytest.mark.parametrize("log", [None, "spicerun: running\n", "spicerun: running\nac: reading here\n",
                                 "ac: reading here\ngain_db = 40\nspicerun: running\nac: reading here\n"])
def test_unfinished_run_fails(tmp_path, log):
    root = copy_case(tmp_path)
    folder = root / "spec" / "ac" / "tt_cload_120p"
    (folder / "command.log").unlink()
    if log is not None:
        (folder / "command.log").write_text(log)
    with pytest.raises(plots.PlotError, match="command.log"):
        plots.run_folder(plots.spec_roots([root]), "ac", "tt_cload_120p")


def test_point_names_follow_signoff():
    assert plots.point_name("tt", "120p") == "tt_cload_120p"
    assert plots.point_name("slow") == "slow"
    assert plots.point_name("tt", seed=7) == "tt_sample_7"


def test_missing_root_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="nokit_runs"):
        plots.spec_roots([tmp_path / "nokit_runs"])


def test_missing_point_fails():
    with pytest.raises(plots.PlotError, match="fast_cload_10p"):
        plots.run_folder(plots.spec_roots([CASE]), "ac", plots.point_name("fast", "10p"))


def test_point_in_two_roots_fails(tmp_path):
    roots = plots.spec_roots([copy_case(tmp_path, "one"), copy_case(tmp_path, "two")])
    with pytest.raises(plots.PlotError, match="more than one root"):
        plots.run_folder(roots, "ac", "tt_cload_120p")


def test_samples_sorted_by_seed(tmp_path):
    for seed in (10, 2, 1):
        folder = tmp_path / "cmrr" / f"tt_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"cmrr: reading {folder}\ncmrr_db = 70\n")
    (tmp_path / "cmrr" / "tt").mkdir()
    found = plots.sample_folders([tmp_path], "cmrr", "tt")
    assert list(found) == [1, 2, 10]


def test_no_samples_fails(tmp_path):
    (tmp_path / "cmrr" / "tt").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="no mismatch runs"):
        plots.sample_folders([tmp_path], "cmrr", "tt")


def test_view_names_the_extracted_ota(tmp_path):
    assert plots.view(CASE / "spec" / "ac" / "tt_cload_120p") == "schematic with the extracted OTA"
    (tmp_path / "cells.spice").write_text("* The cells of bench ac\n* jerlo_ota\n.subckt jerlo_ota a b\n")
    assert plots.view(tmp_path) == "schematic"


def test_unknown_view_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="cells.spice"):
        plots.view(tmp_path)
    (tmp_path / "cells.spice").write_text("* The cells of bench ac\n* jerlo_bias\n")
    with pytest.raises(plots.PlotError, match="no jerlo_ota"):
        plots.view(tmp_path)


def test_limits_from_the_specification():
    assert plots.limit("cmrr.cmrr_db", "min") == 46
    assert plots.limit("loop.pm_deg", "min") == 55


# readers

def test_read_ac_known():
    freq, response = plots.read_ac(CASE / "spec" / "ac" / "tt_cload_120p")
    assert freq == pytest.approx([1, 10, 100, 1000])
    assert response == pytest.approx([50 - 50j, 100, -100j, -3 - 4j])


def test_read_tstep_sign():
    time, offset, tester = plots.read_tstep(CASE / "spec" / "tstep" / "tt")
    assert time == pytest.approx([0, 1e-3, 2e-3])
    assert offset == pytest.approx([0.02, -0.1, -0.099])
    assert tester == pytest.approx([0.1, 0.1, 0.099])


def test_read_noise_known():
    freq, density = plots.read_noise(CASE / "spec" / "noise" / "tt")
    assert freq == pytest.approx([1, 10, 200])
    assert density == pytest.approx([2e-7, 1e-7, 5e-8])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="ac.dat"):
        plots.read_ac(tmp_path)
    with pytest.raises(MeasureError, match="loop_voltage.dat"):
        plots.read_loop(tmp_path)
    with pytest.raises(MeasureError, match="startup.dat"):
        plots.read_startup(tmp_path)


def test_garbled_line_fails(tmp_path):
    root = copy_case(tmp_path)
    path = root / "spec" / "ac" / "tt_cload_120p" / "ac.dat"
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace("1.0000000000e+02", "1.0000000000e+0x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="ac.dat:3"):
        plots.read_ac(path.parent)


def test_startup_needs_the_supply(tmp_path):
    (tmp_path / "startup.dat").write_text(" time v(out) v(vcm) i(vdd)\n 0 0 0 0\n 1e-6 0.1 0.1 -1e-6\n")
    with pytest.raises(MeasureError, match=r"v\(vdd\)"):
        plots.read_startup(tmp_path)


def write_ecg(path, **changes):
    time = np.arange(0, 60, 1 / 250)
    vin = 1e-3 * np.sin(2 * np.pi * 1.2 * time)
    arrays = {"t": time, "vin": vin, "vout": 0.28 + 100 * vin, "f": np.linspace(0, 125, 257),
              "psd_out": np.full(257, 1e-12)}
    arrays.update(changes)
    arrays = {name: value for name, value in arrays.items() if value is not None}
    np.savez(path, **arrays)
    return path


def test_read_ecg_known(tmp_path):
    record = plots.read_ecg(write_ecg(tmp_path / "ecg.npz"))
    assert record["t"][-1] == pytest.approx(60 - 1 / 250)
    assert np.max(record["vout"]) == pytest.approx(0.38, rel=1e-3)


@pytest.mark.parametrize("changes, message", [
    ({"psd_out": None}, "psd_out"),
    ({"vout": np.zeros(10)}, "differ in length"),
    ({"f": np.full(257, np.nan)}, "not finite"),
])
def test_bad_ecg_fails(tmp_path, changes, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_ecg(write_ecg(tmp_path / "ecg.npz", **changes))


def test_missing_or_garbled_ecg_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_ecg(tmp_path / "ecg.npz")
    (tmp_path / "ecg.npz").write_bytes(b"not an archive")
    with pytest.raises(plots.PlotError, match="unreadable"):
        plots.read_ecg(tmp_path / "ecg.npz")


# figures

def test_unity_crossing_known():
    freq, loop, crossing, margin = synthetic_loop()
    found, found_margin = plots.unity_crossing(freq, loop)
    assert found == pytest.approx(crossing, rel=0.01)
    assert found_margin == pytest.approx(margin, abs=0.5)
    assert 40 < margin < 80


def test_unity_crossing_takes_the_least_margin():
    freq = np.logspace(0, 5, 501)
    # a resonance at 5 kHz lifts the gain back above unity after the first crossing near 1 kHz
    resonance = 1 / (1 + 1j * freq / (10 * 5e3) - (freq / 5e3) ** 2)
    loop = 1e3 / (1 + 1j * freq) * resonance
    assert np.count_nonzero(np.diff(np.abs(loop) >= 1)) == 3
    found, margin = plots.unity_crossing(freq, loop)
    assert found > 4e3
    assert margin == pytest.approx(plots.measure.phase_margin(freq, loop))
    assert margin < 45


def test_loop_marker_on_the_crossing(tmp_path):
    freq, loop, crossing, margin = synthetic_loop()
    markers = plots.plot_loop([("tt", "120p", freq, loop)], tmp_path / "loop.png", "synthetic", 55)
    (label, at, phase), = markers
    assert label == "tt, 120pF"
    assert at == pytest.approx(crossing, rel=0.01)
    assert phase == pytest.approx(margin - 180, abs=0.5)


def test_positive_feedback_has_no_marker(tmp_path):
    freq, loop, crossing, margin = synthetic_loop()
    with pytest.raises(MeasureError, match="not negative feedback"):
        plots.plot_loop([("tt", "120p", freq, -loop)], tmp_path / "loop.png", "synthetic", 55)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_either_order(order):
    values = dict(list({1: 72.0, 2: 70.1, 3: 73.2, 4: 71.0}.items())[::order])
    assert plots.worst_sample(values) == (2, 70.1)


def test_gain_plot_writes_a_small_png(tmp_path):
    freq = np.logspace(-6, 7, 261)
    s = 1j * freq
    response = 100 * (s / 0.04) / (1 + s / 0.04) / (1 + s / 25e3)
    out = tmp_path / "gain.png"
    plots.plot_gain([("tt", "120p", freq, response), ("slow", "10p", freq, response)], out, "synthetic")
    image = matplotlib.image.imread(out)
    assert image.shape[:2] == (400, 600)
    assert out.stat().st_size < plots.LARGEST_PNG
    with Image.open(out) as written:
        assert written.text["Software"].startswith("generated by make plots")
        assert written.text["Source"] == "synthetic"


def test_ecg_plot_writes_a_png(tmp_path):
    record = plots.read_ecg(write_ecg(tmp_path / "ecg.npz"))
    plots.plot_ecg(record, tmp_path / "ecg.png", "synthetic")
    assert matplotlib.image.imread(tmp_path / "ecg.png").shape[:2] == (400, 600)


def test_missing_layout_picture_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="ota_layout.png"):
        plots.plot_layout(tmp_path / "ota_layout.png", tmp_path / "out.png", "none")


def test_main_fails_naming_the_missing_run(tmp_path, capsys):
    root = copy_case(tmp_path)
    assert plots.main(["--runs", str(root), "--out", str(tmp_path), "--only", "gain"]) == 1
    assert "tt_cload_10p" in capsys.readouterr().err
    assert not (tmp_path / "gain.png").exists()


def test_tstep_expected_level_sign_and_edge(tmp_path):
    edge = 4.658e-3
    time = np.sort(np.concatenate([np.linspace(0, 6.8e-3, 681), [edge]]))
    # drop the tester port at the edge, so that a read after it would give 0 V
    tester = np.where(time <= edge, 0.1, 0.0)
    offset = np.where(time <= edge, 0.001, -0.1)
    levels = plots.plot_tstep([("tt", time, offset, tester)], edge, 2e-3, tmp_path / "tstep.png", "synthetic")
    assert levels["tt"] == pytest.approx(-0.1)
    levels = plots.plot_tstep([("tt", time, offset, tester)], edge, 2e-3, tmp_path / "tstep.png", "synthetic", 0.5)
    assert levels["tt"] == pytest.approx(-0.05)


def test_other_plots_write_pngs(tmp_path):
    time = np.linspace(0, 3e-3, 301)
    rise = 1 - np.exp(-time / 3e-4)
    plots.plot_startup([(corner, time, 0.28 * rise, 0.28 * rise, np.minimum(time / 1e-5, 1) * 1.2)
                        for corner in plots.CORNERS], tmp_path / "startup.png", "synthetic")
    plots.plot_cmrr({seed: 70 + seed / 10 for seed in range(1, 31)}, 46, tmp_path / "cmrr.png", "synthetic")
    freq = np.logspace(0, 2.3, 47)
    plots.plot_noise([("tt", freq, 1e-7 / np.sqrt(freq), 2.7e-6)], tmp_path / "noise.png", "synthetic")
    plots.plot_layout(tmp_path / "cmrr.png", tmp_path / "layout.png", "synthetic")
    for name in ("startup", "cmrr", "noise", "layout"):
        assert matplotlib.image.imread(tmp_path / f"{name}.png").shape[:2] == (400, 600)


def test_caption_names_view_and_sources(tmp_path):
    root = copy_case(tmp_path)
    folders = [root / "spec" / "ac" / "tt_cload_120p", root / "spec" / "tstep" / "tt"]
    assert plots.source_caption(folders) == (f"schematic with the extracted OTA, read from {root / 'spec' / 'ac'}, "
                                      f"{root / 'spec' / 'tstep'}")
    (folders[1] / "cells.spice").write_text("* The cells of bench tstep\n* jerlo_ota\n")
    with pytest.raises(plots.PlotError, match="mix views"):
        plots.source_caption(folders)
