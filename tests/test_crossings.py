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
STOPPED = """Circuit: jerlo settle control block bench
Warning: singular matrix:  check node xctl_a.timer
doAnalyses: TRAN:  Timestep too small; time = 0.00241203, timestep = 1.25e-20: trouble with node "vdd_a"
run simulation(s) aborted
"""
CONFIG = """
[[corner]]
name = "slow_cold"
[[corner]]
name = "fast_hot_low"

[[bench]]
name = "bias"
deck = "benches/block_bias.sp"
[[bench]]
name = "hold_r"
deck = "benches/hold_r.sp"

[[spec]]
name = "bias_current"
figure = "bias.idd_ua"
min = 0.94
max = 1.56
unit = "uA"

[[spec]]
name = "hold_resistance_low"
figure = "hold_r.r_hold_gohm"
min = 1
unit = "GOhm"
corners = ["slow_cold"]
"""


def write_run(spec, bench, corner, log, post=None):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    if post is not None:
        (folder / "post.log").write_text(post)


def write_config(folder, text=CONFIG):
    path = folder / "crossings.toml"
    path.write_text(text)
    return path


def channel_cells(channel):
    """Every block that the channel instantiates."""
    names = {word for line in channel.splitlines() if line.startswith("X") for word in line.split()[1:]
             if word.startswith("jerlo_")}
    return sorted(names - {"jerlo_channel_open", "jerlo_channel_core"})


def test_figures_known():
    found = crossings.figures(LOG)
    print(found)
    assert found == {"vbn_v": pytest.approx(0.34995), "idd_ua": pytest.approx(1.267202)}


def test_gather_reads_post_and_flags_transient_start(tmp_path):
    write_run(tmp_path, "bias", "slow_cold", LOG)
    write_run(tmp_path, "pseudores_r", "slow_cold", "Note: Transient op started\n", post="r_ohm = 4.5858e+13\n")
    table, fallbacks, failures = crossings.gather(tmp_path, ["bias", "pseudores_r"], ["slow_cold"])
    assert table["slow_cold"]["pseudores_r"]["r_ohm"] == pytest.approx(4.5858e13)
    assert fallbacks == ["pseudores_r at slow_cold"]
    assert failures == []


def test_clean_runs_pass(tmp_path):
    write_run(tmp_path, "bias", "slow_cold", LOG)
    write_run(tmp_path, "bias", "fast_hot_low", LOG)
    write_run(tmp_path, "hold_r", "slow_cold", "", post="r_hold_gohm = 1.5032\n")
    config = write_config(tmp_path)
    assert crossings.main([str(tmp_path), "--config", str(config)]) == 0


def test_transient_start_fails(tmp_path):
    write_run(tmp_path, "bias", "slow_cold", LOG + "Note: Transient op started\n")
    write_run(tmp_path, "bias", "fast_hot_low", LOG)
    write_run(tmp_path, "hold_r", "slow_cold", "", post="r_hold_gohm = 1.5032\n")
    config = write_config(tmp_path)
    assert crossings.main([str(tmp_path), "--config", str(config)]) == 1


def test_bench_run_at_some_corners_only(tmp_path):
    write_run(tmp_path, "bias", "slow_cold", LOG)
    table, _, _ = crossings.gather(tmp_path, ["bias"], ["slow_cold", "fast_hot_low"])
    assert table == {"slow_cold": {"bias": crossings.figures(LOG)}, "fast_hot_low": {}}


def test_bench_that_never_ran_fails(tmp_path):
    write_run(tmp_path, "bias", "slow_cold", LOG)
    with pytest.raises(CrossingError, match="bench settle ran at none"):
        crossings.gather(tmp_path, ["bias", "settle"], ["slow_cold"])


def test_run_folder_without_log_is_listed(tmp_path):
    (tmp_path / "bias" / "slow_cold").mkdir(parents=True)
    table, _, failures = crossings.gather(tmp_path, ["bias"], ["slow_cold"])
    assert table == {"slow_cold": {}}
    assert failures == ["bias at slow_cold: no run.log"]


def test_log_without_figures_is_listed(tmp_path):
    write_run(tmp_path, "bias", "slow_cold", "Error: no such vector vbn\n")
    _, _, failures = crossings.gather(tmp_path, ["bias"], ["slow_cold"])
    assert failures == ["bias at slow_cold: Error: no such vector vbn"]


def test_stopped_transient_names_its_reason_and_fails(tmp_path):
    write_run(tmp_path, "bias", "slow_cold", LOG)
    write_run(tmp_path, "bias", "fast_hot_low", STOPPED)
    write_run(tmp_path, "hold_r", "slow_cold", "", post="r_hold_gohm = 1.5032\n")
    table, fallbacks, failures = crossings.gather(tmp_path, ["bias", "hold_r"], ["slow_cold", "fast_hot_low"])
    print(failures)
    assert failures == ['bias at fast_hot_low: doAnalyses: TRAN:  Timestep too small; time = 0.00241203, '
                        'timestep = 1.25e-20: trouble with node "vdd_a"']
    _, _, rows = crossings.load_config(write_config(tmp_path))
    text, failed = crossings.report(table, fallbacks, rows, failures)
    print(text)
    assert failed
    assert "bias_current (0.94 to 1.56 uA): slow_cold 1.2672, fast_hot_low missing" in text
    assert "rows without a figure: bias_current at fast_hot_low" in text


def test_garbled_log_fails(tmp_path):
    write_run(tmp_path, "bias", "slow_cold", "vbn_v = 0.3x\nidd_ua = \x00\x01\n")
    write_run(tmp_path, "bias", "fast_hot_low", LOG)
    write_run(tmp_path, "hold_r", "slow_cold", "", post="r_hold_gohm = 1.5032\n")
    assert crossings.main([str(tmp_path), "--config", str(write_config(tmp_path))]) == 1


def test_missing_or_garbled_config_fails(tmp_path):
    write_run(tmp_path, "bias", "slow_cold", LOG)
    assert crossings.main([str(tmp_path), "--config", str(tmp_path / "absent.toml")]) == 1
    garbled = write_config(tmp_path, "[[corner]\nname = slow_cold\n")
    assert crossings.main([str(tmp_path), "--config", str(garbled)]) == 1
    with pytest.raises(CrossingError, match="which no bench prints"):
        crossings.load_config(write_config(tmp_path, CONFIG.replace("hold_r.r_hold_gohm", "hold.r_hold_gohm")))
    with pytest.raises(CrossingError, match="has no limit"):
        crossings.load_config(write_config(tmp_path, CONFIG.replace("min = 1\n", "")))


def test_worst_of_a_lower_limit_in_both_orders():
    row = {"name": "hold_resistance_low", "min": 1.0}
    assert crossings.worst(row, {"slow_cold": 1.50, "fast_hot_low": 1.57}) == ("slow_cold", 1.50)
    assert crossings.worst(row, {"fast_hot_low": 1.57, "slow_cold": 1.50}) == ("slow_cold", 1.50)


def test_worst_of_an_upper_limit_in_both_orders():
    row = {"name": "precharge_ron", "max": 0.4}
    assert crossings.worst(row, {"slow_cold": 1.68, "fast_hot_low": 0.67}) == ("slow_cold", 1.68)
    assert crossings.worst(row, {"fast_hot_low": 0.67, "slow_cold": 1.68}) == ("slow_cold", 1.68)


def test_worst_of_a_window_takes_the_nearer_limit_and_sign():
    row = {"name": "ota_offset", "min": -1.2, "max": 1.2}
    assert crossings.worst(row, {"slow_cold": -0.9, "fast_hot_low": 0.5}) == ("slow_cold", -0.9)
    assert crossings.worst(row, {"slow_cold": 0.5, "fast_hot_low": -0.9}) == ("fast_hot_low", -0.9)
    assert crossings.headroom(row, -0.9) == pytest.approx(0.3)
    assert crossings.headroom(row, 1.5) == pytest.approx(-0.3)


def test_worst_without_values_fails():
    with pytest.raises(CrossingError, match="no value"):
        crossings.worst({"name": "follower_error", "max": 5}, {})


def test_report_lists_a_row_at_its_own_crossings():
    table = {"slow_cold": {"hold_r": {"r_hold_gohm": 1.5032}}, "fast_hot_low": {}}
    row = {"name": "hold_resistance_low", "figure": "hold_r.r_hold_gohm", "min": 1, "unit": "GOhm",
           "corners": ["slow_cold"]}
    text, failed = crossings.report(table, [], [row])
    print(text)
    assert "  hold_resistance_low (at least 1 GOhm): slow_cold 1.5032; worst 1.5032 at slow_cold" in text
    assert not failed


def test_hold_over_tau_known_answer_and_short_hold_fails():
    table = {"slow_cold": {"settle_ctl": {"hold_min_us": 600.0}, "hold_r": {"tau_with_cf_us": 150.0}},
             "fast_hot_low": {"settle_ctl": {"hold_min_us": 400.0}, "hold_r": {"tau_with_cf_us": 160.0}}}
    ratios, missing = crossings.hold_ratios(table)
    assert ratios == pytest.approx({"slow_cold": 4.0, "fast_hot_low": 2.5})
    assert missing == []
    text, failed = crossings.report(table, [])
    assert "hold over R_hold Cf (at least 3): slow_cold 4, fast_hot_low 2.5" in text
    assert "hold shorter than three R_hold Cf at: fast_hot_low" in text
    assert failed


def test_hold_over_tau_passes_in_either_order():
    for order in (("a", "b"), ("b", "a")):
        values = {"a": (900.0, 150.0), "b": (460.0, 150.0)}
        table = {name: {"settle_ctl": {"hold_min_us": values[name][0]}, "hold_r": {"tau_with_cf_us": values[name][1]}}
                 for name in order}
        text, failed = crossings.report(table, [])
        assert not failed
        assert "b 3.07" in text


def test_hold_over_tau_with_one_figure_missing_fails():
    table = {"slow_cold": {"settle_ctl": {"hold_min_us": 600.0}}}
    ratios, missing = crossings.hold_ratios(table)
    assert missing == ["slow_cold"]
    text, failed = crossings.report(table, [])
    assert failed and "hold over R_hold Cf at slow_cold" in text


def test_hold_over_tau_rejects_a_garbled_tau():
    with pytest.raises(CrossingError):
        crossings.hold_ratios({"x": {"settle_ctl": {"hold_min_us": 600.0}, "hold_r": {"tau_with_cf_us": -1.0}}})


def test_project_config_names_every_block_and_row():
    config = tomllib.loads((ROOT / "benches" / "crossings.toml").read_text())
    corners, benches, rows = crossings.load_config(ROOT / "benches" / "crossings.toml")
    channel = (ROOT / "ip" / "jerlo_channel.spice").read_text()
    print(f"{len(corners)} crossings, {len(benches)} benches, {len(rows)} rows")
    assert all(row.get("about") for row in rows)
    assert all(cell in config["library"]["cells"] for cell in channel_cells(channel))
    assert "jerlo.crossings build/signoff/crossings/spec --config benches/crossings.toml" in (
        ROOT / "Makefile").read_text()
