"""Known answers for the bench figures, from files written as the decks write them."""

import argparse
import math

import numpy as np
import pytest

from jerlo import post
from jerlo.measure import MeasureError


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = " " + " ".join(names) + "\n" + "\n".join(" " + " ".join(f"{value:.10e}" for value in row) for row in rows)
    path.write_text(text + "\n")


def arguments(**values):
    defaults = dict(edge=4.658e-3, delay=2e-3, ratio=1.0, input=1e-3, step_at=300e-6, kick_at=1.5e-3, kick=50e-3)
    defaults.update(values)
    return argparse.Namespace(**defaults)


def test_op_supply_current(tmp_path):
    time = np.linspace(0, 2e-3, 201)
    write_table(tmp_path / "op.dat", {"time": time, "v(out)": np.full_like(time, 0.28),
                                      "v(vcm)": np.full_like(time, 0.28), "i(Vdd)": np.full_like(time, -5.6e-6)})
    assert post.op(tmp_path, arguments())["idd_ua"] == pytest.approx(5.6)


def test_op_wrong_sign_fails(tmp_path):
    time = np.linspace(0, 2e-3, 201)
    write_table(tmp_path / "op.dat", {"time": time, "v(out)": time, "v(vcm)": time, "i(Vdd)": np.full_like(time, 5.6e-6)})
    with pytest.raises(MeasureError, match="wired wrong"):
        post.op(tmp_path, arguments())


def test_ac_figures(tmp_path):
    freq = np.logspace(-6, 7, 261)
    s = 1j * freq
    response = 100 * (s / 0.13) / (1 + s / 0.13) / (1 + s / 18e3)
    write_table(tmp_path / "ac.dat", {"frequency": freq, "real(v(out))": response.real, "imag(v(out))": response.imag})
    figures = post.ac(tmp_path, arguments())
    assert figures["gain_db"] == pytest.approx(40, abs=0.01)
    assert figures["f_low_hz"] == pytest.approx(0.13, rel=0.01)
    assert figures["f_high_hz"] == pytest.approx(18e3, rel=0.01)


def array_ac_files(path, gains_db, leak_db):
    # each driven channel at its gain, the others a fixed level below at 10 Hz and 6 dB higher at 50 Hz
    freq = np.array([10.0, 20.0, 30.0, 40.0, 50.0])
    for driven, gain in enumerate(gains_db):
        columns = {"frequency": freq}
        for channel in range(4):
            level = gain if channel == driven else gain + leak_db[channel] + 6 * np.log2(freq / 10) / np.log2(5)
            magnitude = 10 ** (np.full_like(freq, level) / 20) if np.ndim(level) == 0 else 10 ** (level / 20)
            response = magnitude * np.exp(-1j * freq / 1e4)
            columns[f"real(v(out{channel}))"] = response.real
            columns[f"imag(v(out{channel}))"] = response.imag
        write_table(path / f"array_ac_{driven}.dat", columns)


def test_array_ac_figures(tmp_path):
    array_ac_files(tmp_path, [40.0, 40.2, 39.9, 39.7], [-160, -150, -100, -170])
    figures = post.array_ac(tmp_path, arguments())
    print(figures)
    assert figures["gain0_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["gain_worst_db"] == pytest.approx(39.7, abs=1e-6)
    assert figures["gain_spread_db"] == pytest.approx(0.5, abs=1e-6)
    assert figures["crosstalk_db"] == pytest.approx(-94.0, abs=1e-6)


@pytest.mark.parametrize("gains, worst", [([40.3, 40.0, 40.0, 39.8], 40.3), ([39.8, 40.0, 40.0, 40.3], 40.3),
                                          ([40.1, 39.6, 40.0, 40.0], 39.6), ([40.0, 40.0, 39.6, 40.1], 39.6)])
def test_array_ac_worst_gain_either_order(tmp_path, gains, worst):
    array_ac_files(tmp_path, gains, [-160] * 4)
    assert post.array_ac(tmp_path, arguments())["gain_worst_db"] == pytest.approx(worst, abs=1e-6)


def test_array_ac_missing_channel_fails(tmp_path):
    array_ac_files(tmp_path, [40.0] * 4, [-160] * 4)
    (tmp_path / "array_ac_2.dat").unlink()
    with pytest.raises(MeasureError, match="array_ac_2.dat"):
        post.array_ac(tmp_path, arguments())


def test_array_ac_garbled_file_fails(tmp_path):
    array_ac_files(tmp_path, [40.0] * 4, [-160] * 4)
    (tmp_path / "array_ac_1.dat").write_text(" frequency real(v(out0))\n 10 abc\n")
    with pytest.raises(MeasureError):
        post.array_ac(tmp_path, arguments())


def array_op_files(path, offsets_mv=(1.0, -3.0, 2.0, 0.5), idd=-20.5e-6, vbn=(250e-9,) * 4):
    # the supply draws 30 uA over the first 150 us, which the average must leave out
    time = np.linspace(0, 400e-6, 201)
    columns = {"time": time, "i(Vdd)": np.where(time < 150e-6, -30e-6, idd), "v(vcm)": np.full_like(time, 0.27)}
    for channel, offset in enumerate(offsets_mv):
        columns[f"v(out{channel})"] = np.full_like(time, 0.27 + offset * 1e-3)
    for channel, current in enumerate(vbn):
        columns[f"vbn{channel}"] = np.full_like(time, current)
    write_table(path / "array_op.dat", columns)


def test_array_op_known(tmp_path):
    array_op_files(tmp_path)
    figures = post.array_op(tmp_path, arguments())
    assert figures["idd_ua"] == pytest.approx(20.5, rel=1e-3)
    assert figures["vbn2_na"] == pytest.approx(250, rel=1e-6)
    assert figures["out_offset_worst_mv"] == pytest.approx(-3.0, rel=1e-6)


@pytest.mark.parametrize("offsets, worst", [((4.0, -1.0, 0.0, 2.0), 4.0), ((2.0, 0.0, -1.0, 4.0), 4.0),
                                            ((-4.0, 1.0, 0.0, 2.0), -4.0), ((2.0, 0.0, 1.0, -4.0), -4.0)])
def test_array_op_worst_offset_either_order(tmp_path, offsets, worst):
    array_op_files(tmp_path, offsets_mv=offsets)
    assert post.array_op(tmp_path, arguments())["out_offset_worst_mv"] == pytest.approx(worst, rel=1e-6)


def test_array_op_wrong_sign_fails(tmp_path):
    array_op_files(tmp_path, idd=20.5e-6)
    with pytest.raises(MeasureError, match="wired wrong"):
        post.array_op(tmp_path, arguments())


def test_array_op_unbiased_core_fails(tmp_path):
    array_op_files(tmp_path, vbn=(250e-9, 250e-9, 0.0, 250e-9))
    with pytest.raises(MeasureError, match="core 2"):
        post.array_op(tmp_path, arguments())


def test_array_op_missing_column_fails(tmp_path):
    array_op_files(tmp_path, vbn=(250e-9,) * 3)
    with pytest.raises(MeasureError, match="vbn3"):
        post.array_op(tmp_path, arguments())


def array_startup_files(path, taus=None, stuck=None, start=0.0, vps_final=10e-9):
    # every waveform rises from 0 V as 1 - exp(-t / tau) towards its final value
    time = np.linspace(0, 2e-3, 20001)
    finals = {"vcm": 0.27, "idd": -20.5e-6, "vbp": -260e-9}
    for channel in range(4):
        finals.update({f"out{channel}": 0.272, f"vbn{channel}": 260e-9, f"vps{channel}": vps_final})
    taus = {name: 20e-6 for name in finals} | (taus or {})
    columns = {"time": time, "v(vdd)": np.where(time < 10e-6, 1.2 * time / 10e-6, 1.2)}
    for name, final in finals.items():
        wave = final * (1 - np.exp(-time / taus[name])) + start
        if name == stuck:
            wave = np.full_like(time, 0.9 * final)
        vector = {"vcm": "v(vcm)", "idd": "i(Vdd)"}.get(name, f"v({name})" if name.startswith("out") else name)
        columns[vector] = wave
    columns.update({f"{name}_final": np.full_like(time, final) for name, final in finals.items()})
    write_table(path / "array_startup.dat", columns)


def test_array_startup_takes_the_slowest(tmp_path):
    array_startup_files(tmp_path, {"out1": 100e-6, "vbn2": 150e-6, "vbp": 60e-6})
    figures = post.array_startup(tmp_path, arguments())
    assert figures["settle_us"] == pytest.approx(150 * math.log(50), rel=0.01)
    assert figures["bias2_us"] == pytest.approx(150 * math.log(50), rel=0.01)
    assert figures["out_us"] == pytest.approx(100 * math.log(27.2), rel=0.01)
    assert figures["out1_us"] == pytest.approx(100 * math.log(27.2), rel=0.01)
    assert figures["vbp_us"] == pytest.approx(60 * math.log(50), rel=0.01)
    assert figures["bias0_us"] == pytest.approx(20 * math.log(50), rel=0.01)


@pytest.mark.parametrize("slow, other", [("vps0", "vps3"), ("vps3", "vps0"), ("out0", "out3"), ("out3", "out0")])
def test_array_startup_slowest_either_channel(tmp_path, slow, other):
    array_startup_files(tmp_path, {slow: 200e-6, other: 100e-6})
    tolerance = 10e-3 / 0.272 if slow.startswith("out") else 0.02
    assert post.array_startup(tmp_path, arguments())["settle_us"] == pytest.approx(
        200 * math.log(1 / tolerance), rel=0.01)


def test_array_startup_stuck_bias_fails(tmp_path):
    array_startup_files(tmp_path, stuck="vbn1")
    with pytest.raises(MeasureError, match="vbn1: the waveform ends"):
        post.array_startup(tmp_path, arguments())


def test_array_startup_not_from_zero_fails(tmp_path):
    array_startup_files(tmp_path, start=0.1)
    with pytest.raises(MeasureError, match="0 V"):
        post.array_startup(tmp_path, arguments())


def test_array_startup_unbiased_line_fails(tmp_path):
    array_startup_files(tmp_path, vps_final=0.0)
    with pytest.raises(MeasureError, match="not biased"):
        post.array_startup(tmp_path, arguments())


def test_array_startup_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        post.array_startup(tmp_path, arguments())


def array_tstep_files(path, errors_pct=(0.5, -1.2, 0.3, 0.8), release=0.6005e-3, stuck=None, edge=4.7005e-3,
                      vdd=1.2, vcm=0.27):
    time = np.linspace(0, 6.8e-3, 6801)
    columns = {"time": time, "v(vcm)": np.full_like(time, vcm), "v(vtest)": np.full_like(time, 0.38),
               "v(vdd)": np.full_like(time, vdd), "v(inj)": np.where(time < edge, 0.0, vdd)}
    for channel, error in enumerate(errors_pct):
        step = -(0.38 - vcm) * (1 + error / 100)
        columns[f"v(out{channel})"] = np.where(time < edge, vcm + 0.001 * channel, vcm + 0.001 * channel + step)
        end = 6.0e-3 if channel == stuck else release + 1e-6 * channel
        columns[f"v(settle{channel})"] = np.where((time > 50e-6) & (time < end), vdd, 0.0)
    write_table(path / "array_tstep.dat", columns)


def test_array_tstep_known(tmp_path):
    array_tstep_files(tmp_path)
    figures = post.array_tstep(tmp_path, arguments(edge=None))
    assert figures["err_pct"] == pytest.approx(-1.2, abs=1e-6)
    assert figures["err3_pct"] == pytest.approx(0.8, abs=1e-6)
    assert figures["tester_step_mv"] == pytest.approx(110, rel=1e-6)
    assert figures["out_offset_mv"] == pytest.approx(3, rel=1e-6)
    assert figures["inj_edge_ms"] == pytest.approx(4.7, abs=1e-3)
    assert figures["release_to_edge_ms"] == pytest.approx(4.097, abs=2e-3)


@pytest.mark.parametrize("errors, worst", [((3.0, -1.0, 0.0, 0.0), 3.0), ((0.0, 0.0, -1.0, 3.0), 3.0),
                                           ((-3.0, 1.0, 0.0, 0.0), -3.0), ((0.0, 0.0, 1.0, -3.0), -3.0)])
def test_array_tstep_worst_either_order(tmp_path, errors, worst):
    array_tstep_files(tmp_path, errors_pct=errors)
    assert post.array_tstep(tmp_path, arguments(edge=None))["err_pct"] == pytest.approx(worst, abs=1e-6)


def test_array_tstep_step_of_the_wrong_sign(tmp_path):
    array_tstep_files(tmp_path, errors_pct=(0.0, -200.0, 0.0, 0.0))
    assert post.array_tstep(tmp_path, arguments(edge=None))["err_pct"] == pytest.approx(-200, rel=1e-6)


def test_array_tstep_with_one_settle_held_fails(tmp_path):
    array_tstep_files(tmp_path, stuck=2)
    with pytest.raises(MeasureError, match="settle2 never fell"):
        post.array_tstep(tmp_path, arguments(edge=None))


def test_array_tstep_without_an_inj_edge_fails(tmp_path):
    array_tstep_files(tmp_path, edge=7e-3)
    with pytest.raises(MeasureError, match="rising crossing"):
        post.array_tstep(tmp_path, arguments(edge=None))


def test_array_tstep_garbled_file_fails(tmp_path):
    array_tstep_files(tmp_path)
    lines = (tmp_path / "array_tstep.dat").read_text().splitlines()
    (tmp_path / "array_tstep.dat").write_text("\n".join(lines[:100] + [lines[100][:40]] + lines[101:]) + "\n")
    with pytest.raises(MeasureError, match="fields"):
        post.array_tstep(tmp_path, arguments(edge=None))


SETTLE = dict(step_at=50e-6, release=350e-6)


def settle_record(path, bumps, hold_end=1.0e-3, end=1.7e-3, swing=-0.28, columns=None):
    """OUT1 to OUT3 at rest with one 20 us bump each, OUT0 railed between the step and settle0."""
    time = np.linspace(0, end, int(end / 0.5e-6) + 1)
    vcm = np.full_like(time, 0.28)
    table = {"time": time, "v(vcm)": vcm,
             "v(out0)": vcm + np.where((time > 60e-6) & (time < 250e-6), swing, 0.0),
             "v(xdut.xcore0.hold)": np.where((time > 250e-6) & (time < hold_end), 1.2, 0.0)}
    for channel in range(1, 4):
        at, size = bumps.get(channel, (1e-3, 0.0))
        table[f"v(out{channel})"] = vcm + 1e-3 * channel + np.where(np.abs(time - at) < 10e-6, size, 0.0)
    write_table(path / "array_settle.dat", {name: table[name] for name in (columns or table)})


def test_array_settle_known(tmp_path):
    settle_record(tmp_path, {1: (300e-6, 0.4e-3), 2: (900e-6, -0.7e-3), 3: (1.5e-3, 5e-3)})
    figures = post.array_settle(tmp_path, arguments(**SETTLE))
    assert figures["isolation_mv"] == pytest.approx(0.7, abs=1e-6)
    assert figures["change1_mv"] == pytest.approx(0.4, abs=1e-6)
    assert figures["change2_mv"] == pytest.approx(-0.7, abs=1e-6)
    assert figures["change3_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["hold_us"] == pytest.approx(650, abs=1)
    assert figures["out0_swing_mv"] == pytest.approx(280, abs=1e-6)


def test_array_settle_ignores_what_comes_before_the_step(tmp_path):
    settle_record(tmp_path, {1: (20e-6, 3e-3), 3: (1.1e-3, -0.2e-3)})
    figures = post.array_settle(tmp_path, arguments(**SETTLE))
    assert figures["isolation_mv"] == pytest.approx(0.2, abs=1e-6)
    assert figures["change3_mv"] == pytest.approx(-0.2, abs=1e-6)


@pytest.mark.parametrize("bumps", [{1: (400e-6, -1.3e-3), 3: (700e-6, 0.6e-3)},
                                   {1: (400e-6, 0.6e-3), 3: (700e-6, -1.3e-3)}])
def test_array_settle_worst_channel_either_order(tmp_path, bumps):
    settle_record(tmp_path, bumps)
    assert post.array_settle(tmp_path, arguments(**SETTLE))["isolation_mv"] == pytest.approx(1.3, abs=1e-6)


def test_array_settle_without_the_hold_falling_fails(tmp_path):
    settle_record(tmp_path, {}, hold_end=2e-3)
    with pytest.raises(MeasureError, match="no falling crossing"):
        post.array_settle(tmp_path, arguments(**SETTLE))


def test_array_settle_ending_too_soon_after_the_hold_fails(tmp_path):
    settle_record(tmp_path, {}, hold_end=1.6e-3)
    with pytest.raises(MeasureError, match="after the hold"):
        post.array_settle(tmp_path, arguments(**SETTLE))


def test_array_settle_without_a_railed_out0_fails(tmp_path):
    settle_record(tmp_path, {}, swing=0.05)
    with pytest.raises(MeasureError, match="never railed"):
        post.array_settle(tmp_path, arguments(**SETTLE))


def test_array_settle_without_the_hold_column_fails(tmp_path):
    settle_record(tmp_path, {}, columns=["time", "v(vcm)", "v(out0)", "v(out1)", "v(out2)", "v(out3)"])
    with pytest.raises(MeasureError, match="hold"):
        post.array_settle(tmp_path, arguments(**SETTLE))


def test_array_settle_garbled_record_fails(tmp_path):
    (tmp_path / "array_settle.dat").write_text(" time v(vcm) v(out0)\n 0 0.28 nan\n 1e-6 0.28 0.28\n")
    with pytest.raises(MeasureError):
        post.array_settle(tmp_path, arguments(**SETTLE))


MUX = dict(kick_at=300e-6, slot=125e-6, rounds=8)


def mux_record(path, per_visit, rounds=8, headroom=0.05, carried=True, columns=None):
    """Each idle OUT kicked 0.5 V for 5 us as its gate closes, then left per_visit away for good."""
    start, slot = MUX["kick_at"], MUX["slot"]
    time = np.linspace(0, start + 4 * rounds * slot + 10e-6, int((start + 4 * rounds * slot + 10e-6) / 0.1e-6) + 1)
    vcm = np.full_like(time, 0.28)
    vdd = np.full_like(time, 1.2)
    slot_index = np.floor((time - start) / slot)
    outs = [vdd - headroom]
    for channel in range(1, 4):
        own = np.maximum(0, np.floor((slot_index - channel) / 4) + 1) * (slot_index >= channel)
        within = time - start - slot_index * slot
        kick = np.where((slot_index >= 0) & (slot_index % 4 == channel) & (within > 0.5e-6) & (within < 5.5e-6),
                        0.5, 0.0)
        outs.append(vcm + 2e-3 * channel + own * per_visit.get(channel, 0.0) + kick)

    # the capacitor follows the OUT of its slot and holds it through the 1 us gap
    holder = np.mod(np.floor((time - start - 0.5e-6) / slot), 4).astype(int)
    sample = np.choose(holder, outs) if carried else outs[1]
    table = {"time": time, "v(vcm)": vcm, "v(vdd)": vdd, "v(sample)": sample,
             **{f"v(out{channel})": out for channel, out in enumerate(outs)}}
    write_table(path / "array_mux.dat", {name: table[name] for name in (columns or table)})


def test_array_mux_known(tmp_path):
    mux_record(tmp_path, {1: 20e-6, 2: -50e-6, 3: 10e-6})
    figures = post.array_mux(tmp_path, arguments(**MUX))
    assert figures["deviation_mv"] == pytest.approx(-0.4, abs=1e-6)
    assert figures["first_round_mv"] == pytest.approx(-0.05, abs=1e-6)
    assert figures["last_round_mv"] == pytest.approx(-0.4, abs=1e-6)
    assert figures["last_step_uv"] == pytest.approx(-50, abs=1e-3)
    assert figures["rest2_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["out0_headroom_mv"] == pytest.approx(50, abs=1e-6)
    assert figures["arrival_mv"] == pytest.approx(1200 - 50 - 280 - 2 - 0.02, abs=1e-6)


@pytest.mark.parametrize("per_visit, worst", [({1: 90e-6, 3: -30e-6}, 0.72), ({1: -30e-6, 3: 90e-6}, 0.72),
                                              ({1: -90e-6, 3: 30e-6}, -0.72), ({1: 30e-6, 3: -90e-6}, -0.72)])
def test_array_mux_worst_channel_either_order(tmp_path, per_visit, worst):
    mux_record(tmp_path, per_visit)
    assert post.array_mux(tmp_path, arguments(**MUX))["deviation_mv"] == pytest.approx(worst, abs=1e-6)


def test_array_mux_short_record_fails(tmp_path):
    mux_record(tmp_path, {1: 10e-6}, rounds=7)
    with pytest.raises(MeasureError, match="before the last slot"):
        post.array_mux(tmp_path, arguments(**MUX))


def test_array_mux_without_an_overloaded_out0_fails(tmp_path):
    mux_record(tmp_path, {1: 10e-6}, headroom=0.4)
    with pytest.raises(MeasureError, match="not overloaded"):
        post.array_mux(tmp_path, arguments(**MUX))


def test_array_mux_capacitor_that_never_reaches_out0_fails(tmp_path):
    mux_record(tmp_path, {1: 10e-6}, carried=False)
    with pytest.raises(MeasureError, match="never sampled OUT0"):
        post.array_mux(tmp_path, arguments(**MUX))


def test_array_mux_single_round_fails(tmp_path):
    mux_record(tmp_path, {1: 10e-6})
    with pytest.raises(MeasureError, match="no trend"):
        post.array_mux(tmp_path, arguments(**dict(MUX, rounds=1)))


def test_array_mux_without_the_sample_column_fails(tmp_path):
    mux_record(tmp_path, {}, columns=["time", "v(vcm)", "v(vdd)", "v(out0)", "v(out1)", "v(out2)", "v(out3)"])
    with pytest.raises(MeasureError, match="v\\(sample\\)"):
        post.array_mux(tmp_path, arguments(**MUX))


def test_array_mux_garbled_record_fails(tmp_path):
    (tmp_path / "array_mux.dat").write_text(" time v(vcm) v(vdd)\n 0 0.28 1.2\n 1e-6 0.28\n")
    with pytest.raises(MeasureError, match="fields"):
        post.array_mux(tmp_path, arguments(**MUX))


def test_noise_missing_column_fails(tmp_path):
    freq = np.logspace(0, 2.3, 47)
    write_table(tmp_path / "noise.dat", {"frequency": freq, "onoise_spectrum": np.ones_like(freq)})
    with pytest.raises(MeasureError, match="inoise_spectrum"):
        post.noise(tmp_path, arguments())


def sampled_noise_file(path, freq, onoise, inoise):
    write_table(path / "sampled_noise.dat", {"frequency": freq, "inoise_spectrum": inoise, "onoise_spectrum": onoise})


def test_sampled_noise_white(tmp_path):
    # 1 uV/sqrt(Hz) at OUT over 1 Hz to 1 MHz is 1000 uVrms, and 10 nV/sqrt(Hz) at the input is a gain of 100
    freq = np.logspace(0, 6, 121)
    sampled_noise_file(tmp_path, freq, np.full_like(freq, 1e-6), np.full_like(freq, 1e-8))
    figures = post.sampled_noise(tmp_path, arguments())
    assert figures["out_uvrms"] == pytest.approx(1000, rel=0.01)
    assert figures["out_inband_uvrms"] == pytest.approx(math.sqrt(199), rel=0.01)
    assert figures["gain_db"] == pytest.approx(40, abs=0.01)
    assert figures["in_equiv_uvrms"] == pytest.approx(10, rel=0.01)
    assert figures["in_inband_uvrms"] == pytest.approx(0.01 * math.sqrt(199), rel=0.01)
    assert figures["ratio"] == pytest.approx(10 / (0.01 * math.sqrt(199)), rel=0.01)


def test_sampled_noise_ratio_with_a_band_edge(tmp_path):
    # 100 nV/sqrt(Hz) at the input behind a gain of 100 with one pole at 25 kHz
    freq = np.logspace(0, 6, 241)
    inoise = np.full_like(freq, 1e-7)
    onoise = 100 * inoise / np.sqrt(1 + (freq / 25e3) ** 2)
    sampled_noise_file(tmp_path, freq, onoise, inoise)
    figures = post.sampled_noise(tmp_path, arguments())
    in_equiv = 1e-7 * math.sqrt(25e3 * (math.atan(1e6 / 25e3) - math.atan(1 / 25e3)))
    assert figures["in_equiv_uvrms"] == pytest.approx(in_equiv * 1e6, rel=0.01)
    assert figures["ratio"] == pytest.approx(in_equiv / (1e-7 * math.sqrt(199)), rel=0.01)


def test_sampled_noise_short_sweep_fails(tmp_path):
    freq = np.logspace(0, 5, 101)
    sampled_noise_file(tmp_path, freq, np.full_like(freq, 1e-6), np.full_like(freq, 1e-8))
    with pytest.raises(MeasureError, match="not inside the sweep"):
        post.sampled_noise(tmp_path, arguments())


def test_sampled_noise_missing_column_fails(tmp_path):
    freq = np.logspace(0, 6, 121)
    write_table(tmp_path / "sampled_noise.dat", {"frequency": freq, "inoise_spectrum": np.ones_like(freq)})
    with pytest.raises(MeasureError, match="onoise_spectrum"):
        post.sampled_noise(tmp_path, arguments())


def staircase_file(path, stair_v, shape, stairs=80):
    # stairs every 100 us from 100 us with 1 us edges, OUT a function of the differential input
    corners = [0.0] + [time for index in range(1, stairs + 1) for time in (index * 1e-4, index * 1e-4 + 1e-6)]
    levels = [0.0] + [stair_v * level for index in range(1, stairs + 1) for level in (index - 1, index)]
    time = np.linspace(0, (stairs + 1) * 1e-4, (stairs + 1) * 200 + 1)
    differential = np.interp(time, corners, levels)
    write_table(path / "input_range.dat", {"time": time, "v(out)": shape(differential),
                                           "v(inp)": differential / 2, "v(inn)": -differential / 2})


def soft_clip(knee_pos, knee_neg):
    # tanh whose slope falls 1 % at the knee of either side
    scale_pos, scale_neg = (knee / math.acosh(1 / math.sqrt(0.99)) for knee in (knee_pos, knee_neg))
    return lambda x: 0.28 + np.where(x >= 0, 100 * scale_pos * np.tanh(x / scale_pos),
                                     100 * scale_neg * np.tanh(x / scale_neg))


@pytest.mark.parametrize("stair_v, name, knee", [(1.5e-4, "range_pos_mv", 9e-3), (-5e-5, "range_neg_mv", -2e-3)])
def test_input_range_soft_clip(tmp_path, stair_v, name, knee):
    staircase_file(tmp_path, stair_v, soft_clip(9e-3, -2e-3))
    figures = post.input_range(tmp_path, arguments(first_edge=1e-4, stair=1e-4, stairs=80))
    side = name.split("_")[1]
    assert figures[name] == pytest.approx(knee * 1e3, rel=0.02)
    assert figures[f"out_{side}_v"] == pytest.approx(float(soft_clip(9e-3, -2e-3)(knee)), abs=2e-3)
    assert figures["gain_db"] == pytest.approx(40, abs=0.01)
    assert figures["out_rest_v"] == pytest.approx(0.28)


@pytest.mark.parametrize("stair_v, name, knee", [(1.5e-4, "range_pos_mv", 7.7e-3), (-5e-5, "range_neg_mv", -2.2e-3)])
def test_input_range_hard_clip(tmp_path, stair_v, name, knee):
    staircase_file(tmp_path, stair_v, lambda x: 0.28 + 100 * np.clip(x, -2.2e-3, 7.7e-3))
    figures = post.input_range(tmp_path, arguments(first_edge=1e-4, stair=1e-4, stairs=80))
    assert figures[name] == pytest.approx(knee * 1e3, abs=abs(stair_v) * 1e3)


def test_input_range_never_compressing_fails(tmp_path):
    staircase_file(tmp_path, 1.5e-4, lambda x: 0.28 + 100 * x)
    with pytest.raises(MeasureError, match="never falls"):
        post.input_range(tmp_path, arguments(first_edge=1e-4, stair=1e-4, stairs=80))


def test_input_range_short_record_fails(tmp_path):
    staircase_file(tmp_path, 1.5e-4, soft_clip(9e-3, -2e-3), stairs=60)
    with pytest.raises(MeasureError, match="before the last stair"):
        post.input_range(tmp_path, arguments(first_edge=1e-4, stair=1e-4, stairs=80))


def test_input_range_garbled_file_fails(tmp_path):
    staircase_file(tmp_path, 1.5e-4, soft_clip(9e-3, -2e-3))
    lines = (tmp_path / "input_range.dat").read_text().splitlines()
    lines[4000] = lines[4000].replace("e-0", "x-0", 1)
    (tmp_path / "input_range.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.input_range(tmp_path, arguments(first_edge=1e-4, stair=1e-4, stairs=80))


def test_input_range_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        post.input_range(tmp_path, arguments(first_edge=1e-4, stair=1e-4, stairs=80))


def test_input_range_missing_column_fails(tmp_path):
    time = np.linspace(0, 8.1e-3, 8101)
    write_table(tmp_path / "input_range.dat", {"time": time, "v(out)": np.full_like(time, 0.28),
                                               "v(inp)": np.zeros_like(time)})
    with pytest.raises(MeasureError, match="v\\(inn\\)"):
        post.input_range(tmp_path, arguments(first_edge=1e-4, stair=1e-4, stairs=80))


CM_RAMP_AT = 1.7e-3


def cm_record(path, cm_v, knee, gain=0.5, sign=1.0, settle=True, rest=1.5e-3, columns=None):
    # both pads ramp by cm_v at 20 V/s from 1.7 ms, and OUT - VCM moves by gain times the common
    # mode beyond knee, in the direction of sign; settle is high from 0.1 to 0.2 ms
    time = np.linspace(0, CM_RAMP_AT + abs(cm_v) / 20 + 1e-3, 4001)
    common = np.clip((time - CM_RAMP_AT) * 20, 0, abs(cm_v)) * np.sign(cm_v)
    vcm = np.full_like(time, 0.27)
    out = vcm + rest + sign * gain * np.maximum(0, np.abs(common) - abs(knee))
    high = (time > 0.1e-3) & (time < 0.2e-3) if settle else np.zeros_like(time, dtype=bool)
    table = {"time": time, "v(out)": out, "v(vcm)": vcm, "v(inp)": common, "v(inn)": common,
             "v(settle)": np.where(high, 1.2, 0.0), "v(vdd)": np.full_like(time, 1.2)}
    for name in columns or []:
        del table[name]
    write_table(path / "cm_range.dat", table)


def test_cm_range_upward_known(tmp_path):
    cm_record(tmp_path, 0.3, knee=0.08, gain=0.5)
    figures = post.cm_range(tmp_path, arguments(ramp_at=CM_RAMP_AT))
    assert figures["cm_up_mv"] == pytest.approx(100.0, abs=0.2)
    assert figures["out_shift_mv"] == pytest.approx(10.0, abs=0.2)
    assert figures["rest_mv"] == pytest.approx(1.5, abs=1e-6)
    assert figures["ramp_mv"] == pytest.approx(300.0, abs=1e-3)
    assert figures["release_to_ramp_ms"] == pytest.approx(1.5, abs=0.01)


def test_cm_range_downward_keeps_its_sign(tmp_path):
    cm_record(tmp_path, -0.5, knee=0.33, gain=1.0)
    figures = post.cm_range(tmp_path, arguments(ramp_at=CM_RAMP_AT))
    assert "cm_up_mv" not in figures
    assert figures["cm_down_mv"] == pytest.approx(-340.0, abs=0.2)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_cm_range_either_way_out_moves(tmp_path, sign):
    cm_record(tmp_path, 0.3, knee=0.12, gain=0.25, sign=sign)
    figures = post.cm_range(tmp_path, arguments(ramp_at=CM_RAMP_AT))
    assert figures["cm_up_mv"] == pytest.approx(160.0, abs=0.2)
    assert figures["out_shift_mv"] == pytest.approx(10.0 * sign, abs=0.2)


def test_cm_range_reads_the_rest_before_the_ramp(tmp_path):
    cm_record(tmp_path, 0.3, knee=0.08, rest=-40e-3)
    figures = post.cm_range(tmp_path, arguments(ramp_at=CM_RAMP_AT))
    assert figures["rest_mv"] == pytest.approx(-40.0, abs=1e-6)
    assert figures["cm_up_mv"] == pytest.approx(100.0, abs=0.2)


def test_cm_range_without_a_settle_fails(tmp_path):
    cm_record(tmp_path, 0.3, knee=0.08, settle=False)
    with pytest.raises(MeasureError, match="settle never fell"):
        post.cm_range(tmp_path, arguments(ramp_at=CM_RAMP_AT))


def test_cm_range_ramp_too_short_fails(tmp_path):
    cm_record(tmp_path, 0.05, knee=0.08)
    with pytest.raises(MeasureError, match="too short"):
        post.cm_range(tmp_path, arguments(ramp_at=CM_RAMP_AT))


def test_cm_range_without_a_ramp_fails(tmp_path):
    cm_record(tmp_path, 0.0, knee=0.08)
    with pytest.raises(MeasureError, match="moves by only"):
        post.cm_range(tmp_path, arguments(ramp_at=CM_RAMP_AT))


def test_cm_range_ramp_outside_the_record_fails(tmp_path):
    cm_record(tmp_path, 0.3, knee=0.08)
    with pytest.raises(MeasureError, match="does not hold"):
        post.cm_range(tmp_path, arguments(ramp_at=1.0))


def test_cm_range_missing_column_fails(tmp_path):
    cm_record(tmp_path, 0.3, knee=0.08, columns=["v(settle)"])
    with pytest.raises(MeasureError, match="v\\(settle\\)"):
        post.cm_range(tmp_path, arguments(ramp_at=CM_RAMP_AT))


def test_cm_range_garbled_record_fails(tmp_path):
    cm_record(tmp_path, 0.3, knee=0.08)
    lines = (tmp_path / "cm_range.dat").read_text().splitlines()
    lines[2000] = lines[2000].replace("e-0", "x-0", 1)
    (tmp_path / "cm_range.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.cm_range(tmp_path, arguments(ramp_at=CM_RAMP_AT))


def test_cm_range_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        post.cm_range(tmp_path, arguments(ramp_at=CM_RAMP_AT))


@pytest.mark.parametrize("common, expected", [(0.01, 100 / 0.02), (0.02, 100 / 0.04)])
def test_cmrr_known(tmp_path, common, expected):
    freq = np.array([49.0, 50.0, 51.0])
    write_table(tmp_path / "cmrr_differential.dat", {"frequency": freq, "real(v(out))": np.full(3, 100.0),
                                                     "imag(v(out))": np.zeros(3)})
    write_table(tmp_path / "cmrr_common.dat", {"frequency": freq, "real(v(out))": np.full(3, common),
                                               "imag(v(out))": np.zeros(3)})
    assert post.cmrr(tmp_path, arguments())["cmrr_db"] == pytest.approx(20 * math.log10(expected))


def test_cmrr_without_50_hz_fails(tmp_path):
    freq = np.array([10.0, 20.0, 30.0])
    for name in ("cmrr_differential.dat", "cmrr_common.dat"):
        write_table(tmp_path / name, {"frequency": freq, "real(v(out))": np.ones(3), "imag(v(out))": np.zeros(3)})
    with pytest.raises(MeasureError, match="50 Hz"):
        post.cmrr(tmp_path, arguments())


def psrr_files(path, differential, supply, freq=(50.0, 100.0, 1000.0)):
    freq = np.array(freq)
    for name, response in (("psrr_differential.dat", differential), ("psrr_supply.dat", supply)):
        values = np.broadcast_to(np.asarray(response, dtype=complex), freq.shape)
        write_table(path / name, {"frequency": freq, "real(v(out))": values.real, "imag(v(out))": values.imag})


def test_psrr_known(tmp_path):
    # supply gain 0.05 at 50 Hz, 0.2 at 1 kHz, both with a phase
    psrr_files(tmp_path, [-100.0, -100.0, 100j], [0.03 + 0.04j, 0.1, 0.12 - 0.16j])
    figures = post.psrr(tmp_path, arguments())
    assert figures["psrr_50hz_db"] == pytest.approx(66.0206, abs=0.01)
    assert figures["psrr_1khz_db"] == pytest.approx(53.9794, abs=0.01)
    assert figures["ad_50hz_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["supply_gain_1khz_db"] == pytest.approx(-13.9794, abs=0.01)


@pytest.mark.parametrize("missing", [50.0, 1000.0])
def test_psrr_without_point_fails(tmp_path, missing):
    freq = [hz for hz in (50.0, 100.0, 1000.0) if hz != missing]
    psrr_files(tmp_path, 100.0, 0.05, freq=freq)
    with pytest.raises(MeasureError, match=f"no point at {missing:g} Hz"):
        post.psrr(tmp_path, arguments())


def test_psrr_missing_file_fails(tmp_path):
    psrr_files(tmp_path, 100.0, 0.05)
    (tmp_path / "psrr_supply.dat").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        post.psrr(tmp_path, arguments())


def test_psrr_missing_column_fails(tmp_path):
    psrr_files(tmp_path, 100.0, 0.05)
    freq = np.array([50.0, 100.0, 1000.0])
    write_table(tmp_path / "psrr_differential.dat", {"frequency": freq, "real(v(out))": np.full(3, 100.0)})
    with pytest.raises(MeasureError, match="imag"):
        post.psrr(tmp_path, arguments())


def test_psrr_zero_supply_gain_fails(tmp_path):
    psrr_files(tmp_path, 100.0, 0.0)
    with pytest.raises(MeasureError, match="exactly zero"):
        post.psrr(tmp_path, arguments())


def tstep_files(path, vcm, vtest, step):
    time = np.linspace(0, 6.8e-3, 6801)
    out = np.where(time < 4.658e-3, vcm, vcm + step)
    write_table(path / "tstep.dat", {"time": time, "v(out)": out, "v(vcm)": np.full_like(time, vcm),
                                     "v(vtest)": np.full_like(time, vtest)})


def test_tstep_from_port_voltages(tmp_path):
    tstep_files(tmp_path, 0.28, 0.38, -0.1)
    figures = post.tstep(tmp_path, arguments())
    assert figures["err_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["out_offset_mv"] == pytest.approx(0, abs=1e-6)


def test_tstep_with_vcm_shifted_by_75_mv(tmp_path):
    # the tester's step shrinks to 25 mV, and the output step with it
    tstep_files(tmp_path, 0.355, 0.38, -0.025)
    assert post.tstep(tmp_path, arguments())["err_pct"] == pytest.approx(0, abs=1e-6)
    tstep_files(tmp_path, 0.355, 0.38, -0.1)
    assert post.tstep(tmp_path, arguments())["err_pct"] == pytest.approx(300, rel=1e-6)


def logic_files(path, edge, release, vdd=1.2, vcm=0.28, step=-0.1):
    time = np.linspace(0, 6.8e-3, 6801)
    out = np.where(time < edge, vcm + 0.002, vcm + 0.002 + step)
    settle = np.where((time > 50e-6) & (time < release), vdd, 0.0)
    write_table(path / "tstep.dat", {"time": time, "v(out)": out, "v(vcm)": np.full_like(time, vcm),
                                     "v(vtest)": np.full_like(time, vcm + 0.1), "v(vdd)": np.full_like(time, vdd),
                                     "v(inj)": np.where(time < edge, 0.0, vdd), "v(settle)": settle})


def test_tstep_logic_finds_the_inj_edge(tmp_path):
    logic_files(tmp_path, edge=4.7005e-3, release=0.6005e-3)
    figures = post.tstep_logic(tmp_path, arguments(edge=None))
    assert figures["inj_edge_ms"] == pytest.approx(4.7, abs=1e-3)
    assert figures["release_to_edge_ms"] == pytest.approx(4.1, abs=2e-3)
    assert figures["err_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["out_offset_mv"] == pytest.approx(2, rel=1e-6)


def test_tstep_logic_step_of_the_wrong_sign(tmp_path):
    logic_files(tmp_path, edge=4.7005e-3, release=0.6005e-3, step=0.1)
    assert post.tstep_logic(tmp_path, arguments(edge=None))["err_pct"] == pytest.approx(-200, rel=1e-6)


def test_tstep_logic_without_an_inj_edge_fails(tmp_path):
    logic_files(tmp_path, edge=7e-3, release=0.6005e-3)
    with pytest.raises(MeasureError, match="rising crossing"):
        post.tstep_logic(tmp_path, arguments(edge=None))


def test_tstep_logic_with_settle_still_high_fails(tmp_path):
    logic_files(tmp_path, edge=4.7005e-3, release=6.0e-3)
    with pytest.raises(MeasureError, match="settle never fell"):
        post.tstep_logic(tmp_path, arguments(edge=None))


def test_tstep_logic_without_the_inj_column_fails(tmp_path):
    tstep_files(tmp_path, 0.28, 0.38, -0.1)
    with pytest.raises(MeasureError):
        post.tstep_logic(tmp_path, arguments(edge=None))


def test_tran_gain(tmp_path):
    time = np.linspace(0, 0.3, 15001)
    out = 0.28 + 0.1 * np.sin(2 * np.pi * 10 * time) + 0.004 * np.sin(2 * np.pi * 50 * time)
    write_table(tmp_path / "tran.dat", {"time": time, "v(out)": out})
    figures = post.tran(tmp_path, arguments())
    assert figures["gain_db"] == pytest.approx(40, abs=0.01)
    assert figures["cm50_out_mv"] == pytest.approx(4, rel=0.01)


def test_distortion_known(tmp_path):
    time = np.linspace(0, 0.3, 15001)
    out = 0.28 + 0.15 * np.sin(2 * np.pi * 10 * time) + 0.0015 * np.sin(2 * np.pi * 30 * time)
    write_table(tmp_path / "tran.dat", {"time": time, "v(out)": out})
    figures = post.distortion(tmp_path, arguments(input=1.5e-3))
    assert figures["thd_pct"] == pytest.approx(1.0, rel=0.01)
    assert figures["out_vpp"] == pytest.approx(0.3, rel=1e-3)


def test_startup_takes_the_slowest(tmp_path):
    time = np.linspace(0, 3e-3, 3001)
    out = 0.28 * (1 - np.exp(-time / 50e-6))
    vcm = 0.28 * (1 - np.exp(-time / 150e-6))
    idd = -5.6e-6 * (1 - np.exp(-time / 20e-6))
    write_table(tmp_path / "startup.dat", {"time": time, "v(out)": out, "v(vcm)": vcm, "i(Vdd)": idd,
                                           "out_final": np.full_like(time, 0.28), "vcm_final": np.full_like(time, 0.28),
                                           "idd_final": np.full_like(time, -5.6e-6)})
    figures = post.startup(tmp_path, arguments())
    assert figures["settle_us"] == pytest.approx(150 * math.log(50), rel=0.01)
    assert figures["out_us"] == pytest.approx(50 * math.log(28), rel=0.01)


def test_startup_stuck_output_fails(tmp_path):
    time = np.linspace(0, 3e-3, 3001)
    flat = np.full_like(time, 0.28)
    write_table(tmp_path / "startup.dat", {"time": time, "v(out)": np.full_like(time, 0.9), "v(vcm)": flat,
                                           "i(Vdd)": np.full_like(time, -5.6e-6), "out_final": flat,
                                           "vcm_final": flat, "idd_final": np.full_like(time, -5.6e-6)})
    with pytest.raises(MeasureError, match="ends"):
        post.startup(tmp_path, arguments())


def test_main_reports_a_failure(tmp_path, capsys):
    assert post.main(["tran", "--dir", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_pseudores_from_admittance(tmp_path):
    freq = np.array([1e-3, 1e-2, 1e-1])
    write_table(tmp_path / "pseudores.dat", {"frequency": freq, "real(yb)": np.full_like(freq, 1 / 4.3e13),
                                             "imag(yb)": 2 * np.pi * freq * 10e-15})
    figures = post.pseudores(tmp_path, arguments())
    assert figures["r_ohm"] == pytest.approx(4.3e13)
    assert figures["f_low_with_cf_hz"] == pytest.approx(1 / (2 * math.pi * 4.3e13 * 100.2e-15))


def test_pseudores_garbled_file_fails(tmp_path):
    (tmp_path / "pseudores.dat").write_text(" frequency real(yb) imag(yb)\n 1e-3 2e-14 x\n 1e-2 2e-14 1e-16\n")
    with pytest.raises(MeasureError):
        post.pseudores(tmp_path, arguments())


def test_recovery_reads_one_run(tmp_path):
    time = np.concatenate([np.linspace(0, 10e-3, 10001), np.linspace(11e-3, 1.0, 200)])
    vcm = np.full_like(time, 0.27)
    out = vcm + np.where(time <= 1.5e-3, 0.001, np.where(time <= 6.6e-3, 0.2, 0.02 + 0.01 * time))
    write_table(tmp_path / "recovery.dat", {"time": time, "v(out)": out, "v(vcm)": vcm})
    figures = post.recovery(tmp_path, arguments(step_at=1.5e-3, release=2.6e-3))
    assert figures["rest_mv"] == pytest.approx(1.0)
    assert figures["after_4ms_mv"] == pytest.approx(200.0)
    assert figures["end_mv"] == pytest.approx(30.0)
    assert figures["walk_mv"] == pytest.approx(-170.0)


def test_recovery_keeps_the_sign(tmp_path):
    time = np.linspace(0, 1.0, 100001)
    vcm = np.full_like(time, 0.27)
    write_table(tmp_path / "recovery.dat", {"time": time, "v(out)": vcm - np.where(time <= 1.5e-3, 0.0, 0.05),
                                           "v(vcm)": vcm})
    figures = post.recovery(tmp_path, arguments(step_at=1.5e-3, release=2.6e-3))
    assert figures["after_4ms_mv"] == pytest.approx(-50.0)
    assert figures["walk_mv"] == pytest.approx(0.0, abs=1e-9)


def test_recovery_too_short_fails(tmp_path):
    time = np.linspace(0, 0.1, 101)
    write_table(tmp_path / "recovery.dat", {"time": time, "v(out)": time, "v(vcm)": time})
    with pytest.raises(MeasureError, match="before its last check"):
        post.recovery(tmp_path, arguments(step_at=1.5e-3, release=2.6e-3))


KICKS = dict(kick_at=3.15e-3, period=200e-6, kicks=10, quiet=5, window=60e-6)


def kick_record(path, per_kick, background=0.0, kick_level=0.88, kicks=10):
    """OUT - VCM that ramps by background a period and moves by per_kick after each 90 us kick."""
    first, period = KICKS["kick_at"], KICKS["period"]
    time = np.linspace(0, first + kicks * period, 103001)
    vcm = np.full_like(time, 0.28)
    offset = 1e-3 + background * time / period
    connected = np.zeros_like(time, dtype=bool)
    for start in first + period * np.arange(kicks):
        offset += per_kick * (time >= start + 90e-6)
        connected |= (time >= start) & (time < start + 90e-6)
    out = vcm + np.where(connected, offset + 0.3, offset)
    sample = np.where(connected, out, kick_level)
    write_table(path / "mux_kick.dat", {"time": time, "v(out)": out, "v(vcm)": vcm, "v(sample)": sample})


@pytest.mark.parametrize("per_kick", [-3e-6, 1.5e-6])
def test_mux_kick_drift_keeps_its_sign(tmp_path, per_kick):
    kick_record(tmp_path, per_kick)
    figures = post.mux_kick(tmp_path, arguments(**KICKS))
    assert figures["drift_uv"] == pytest.approx(per_kick * 1e6, rel=0.02)
    assert figures["walk_uv"] == pytest.approx(10 * per_kick * 1e6, rel=0.01)
    assert figures["rest_mv"] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("background", [-0.8e-6, 0.5e-6])
def test_mux_kick_prints_the_quiet_slope_beside_the_drift(tmp_path, background):
    kick_record(tmp_path, 2e-6, background=background)
    figures = post.mux_kick(tmp_path, arguments(**KICKS))
    assert figures["quiet_slope_uv"] == pytest.approx(background * 1e6, rel=0.01)
    assert figures["drift_uv"] == pytest.approx((2e-6 + background) * 1e6, rel=0.02)


def test_mux_kick_reads_the_arrival_level(tmp_path):
    kick_record(tmp_path, 0.0, kick_level=0.0)
    figures = post.mux_kick(tmp_path, arguments(**KICKS))
    assert figures["arrival_mv"] == pytest.approx(-281.0, abs=0.01)
    assert figures["drift_uv"] == pytest.approx(0.0, abs=1e-6)


def test_mux_kick_short_record_fails(tmp_path):
    kick_record(tmp_path, 1e-6, kicks=9)
    with pytest.raises(MeasureError, match="before the reading after the last kick"):
        post.mux_kick(tmp_path, arguments(**KICKS))


def test_mux_kick_without_room_for_the_quiet_periods_fails(tmp_path):
    kick_record(tmp_path, 1e-6)
    with pytest.raises(MeasureError, match="quiet periods do not fit"):
        post.mux_kick(tmp_path, arguments(**dict(KICKS, quiet=16)))


def test_mux_kick_without_the_sample_column_fails(tmp_path):
    time = np.linspace(0, 5.15e-3, 101)
    write_table(tmp_path / "mux_kick.dat", {"time": time, "v(out)": time, "v(vcm)": time})
    with pytest.raises(MeasureError, match="v\\(sample\\)"):
        post.mux_kick(tmp_path, arguments(**KICKS))


def test_mux_kick_garbled_record_fails(tmp_path):
    (tmp_path / "mux_kick.dat").write_text(" time v(out) v(vcm) v(sample)\n 0 0.28 0.28\n 1e-6 0.28 0.28 0.28\n")
    with pytest.raises(MeasureError, match="fields"):
        post.mux_kick(tmp_path, arguments(**KICKS))


def test_recovery_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.recovery(tmp_path, arguments(step_at=1.5e-3, release=2.6e-3))


def test_hold_path_from_admittance(tmp_path):
    freq = np.array([1e-3, 1e-2, 1e-1])
    write_table(tmp_path / "hold.dat", {"frequency": freq, "real(yb)": np.full_like(freq, 1 / 1.5e9),
                                        "imag(yb)": 2 * np.pi * freq * 5e-15})
    figures = post.hold(tmp_path, arguments())
    assert figures["r_hold_gohm"] == pytest.approx(1.5)
    assert figures["tau_with_cf_us"] == pytest.approx(1.5e9 * 100.2e-15 * 1e6)


def test_hold_path_with_negative_conductance_fails(tmp_path):
    freq = np.array([1e-3, 1e-2])
    write_table(tmp_path / "hold.dat", {"frequency": freq, "real(yb)": np.full_like(freq, -1e-9),
                                        "imag(yb)": np.zeros_like(freq)})
    with pytest.raises(MeasureError, match="no resistor"):
        post.hold(tmp_path, arguments())


def logic(time, intervals, vdd=1.2):
    level = np.zeros_like(time)
    for start, stop in intervals:
        level[(time >= start) & (time < stop)] = vdd
    return level


def settle_ctl_files(path, pulse=175e-6, hold=800e-6, restart=True, settle_pulses=3):
    time = np.linspace(0, 7.2e-3, 14401)
    settle = [(20e-6, 80e-6), (5.0e-3, 5.05e-3), (5.5e-3, 5.55e-3)][:settle_pulses]
    short = [(1.5e-3, 3.2e-3)]
    pre = settle + [(1.5e-3, 1.5e-3 + pulse), (3.2e-3, 3.2e-3 + pulse)]
    hold_on = [(start, stop + hold) for start, stop in pre]
    if not restart:
        hold_on[1] = (5.0e-3, 5.05e-3 + 0.3e-3)
    columns = {"time": time, "v(vdd_a)": np.full_like(time, 1.2), "v(settle_a)": logic(time, settle),
               "v(short_a)": logic(time, short), "v(pre_a)": logic(time, pre), "v(hold_a)": logic(time, hold_on),
               "i(Vctl_a)": np.full_like(time, -5e-9), "i(Vctl_b)": np.full_like(time, -7e-9),
               "v(vdd_c)": np.minimum(time / 10e-6, 1) * 1.2, "v(pre_c)": logic(time, [(2e-6, 200e-6)])}
    for name in ("pre", "hold"):
        for cell in ("a", "b"):
            columns[f"{name}_{cell}_dc"] = np.full_like(time, 1e-6)
            columns[f"{name}_n_{cell}_dc"] = np.full_like(time, 1.2)
    write_table(path / "settle_ctl.dat", columns)


def test_settle_ctl_known(tmp_path):
    settle_ctl_files(tmp_path)
    figures = post.settle_ctl(tmp_path, arguments())
    assert figures["pulse_rise_us"] == pytest.approx(175, abs=1)
    assert figures["pulse_fall_us"] == pytest.approx(175, abs=1)
    for name in ("settle", "rise", "fall", "restart"):
        assert figures[f"hold_{name}_us"] == pytest.approx(800, abs=1)
    assert figures["idle_na"] == pytest.approx(5, rel=1e-6)
    assert figures["idle_short_high_na"] == pytest.approx(7, rel=1e-6)
    assert figures["pre_dc_v"] == pytest.approx(1e-6)
    assert figures["powerup_pre_v"] == pytest.approx(1.2)


def test_settle_ctl_without_restart_fails(tmp_path):
    settle_ctl_files(tmp_path, restart=False)
    with pytest.raises(MeasureError, match="restarted"):
        post.settle_ctl(tmp_path, arguments())


def test_settle_ctl_missing_pulse_fails(tmp_path):
    settle_ctl_files(tmp_path, settle_pulses=1)
    with pytest.raises(MeasureError, match="settle pulses"):
        post.settle_ctl(tmp_path, arguments())


def follower_files(path, tau=2e-6, ring=False, offset=3e-3):
    time = np.linspace(0, 350e-6, 35001)
    vcm = np.full_like(time, 0.27)
    after = np.clip(time - 10e-6, 0, None)
    approach = np.exp(-after / tau)
    columns = {"time": time, "v(vdd_f)": np.full_like(time, 1.2), "v(vcm)": vcm}
    for index, start in enumerate((0.0, 1.2, 0.0, 1.2), start=1):
        shape = approach * np.cos(2 * np.pi * after / (4 * tau)) if ring and index > 2 else approach
        columns[f"v(out_{index})"] = 0.27 + (start - 0.27) * shape
    load = np.where(time < 150e-6, 0.0, np.where(time < 250e-6, offset, -offset))
    columns["v(out_l)"] = 0.27 + load
    columns["i(Vfol_load)"] = np.where(time < 10e-6, -0.3e-9, -4.5e-6)
    write_table(path / "follower.dat", columns)


def follower_arguments():
    return arguments(enable_at=10e-6, load_at=150e-6, sink_at=250e-6)


def test_follower_known(tmp_path):
    follower_files(tmp_path)
    figures = post.follower(tmp_path, follower_arguments())
    assert figures["settle_0v_120p_us"] == pytest.approx(2 * math.log(0.27 / 5e-3), rel=0.01)
    assert figures["settle_vdd_120p_us"] == pytest.approx(2 * math.log(0.93 / 5e-3), rel=0.01)
    assert figures["peaks_120p"] == 0 and figures["peaks_10p"] == 0
    assert figures["err_source_mv"] == pytest.approx(3, rel=1e-3)
    assert figures["err_sink_mv"] == pytest.approx(-3, rel=1e-3)
    assert figures["idd_on_ua"] == pytest.approx(4.5, rel=1e-6)
    assert figures["idd_off_na"] == pytest.approx(0.3, rel=1e-6)


def test_follower_counts_ringing(tmp_path):
    follower_files(tmp_path, ring=True)
    assert post.follower(tmp_path, follower_arguments())["peaks_10p"] >= 2


def test_follower_without_precharge_fails(tmp_path):
    follower_files(tmp_path)
    text = (tmp_path / "follower.dat").read_text().splitlines()
    names = text[0].split()
    column = names.index("v(out_2)")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[column] = "2.7e-01"
    (tmp_path / "follower.dat").write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasureError, match="precharge"):
        post.follower(tmp_path, follower_arguments())


def follower_off_files(path, top=1.32, leak=1e-12):
    out = np.arange(0.05, top + 1e-9, 0.01)
    write_table(path / "follower_leak.dat", {"v-sweep": out, "v(vdd_f)": np.full_like(out, 1.32),
                                             "i(Vforce)": -leak * out, "i(Vfol)": np.full_like(out, -0.2e-9)})
    freq = np.array([50e3, 125e3, 200e3])
    write_table(path / "follower_cap.dat", {"frequency": freq, "current_real": np.zeros(3),
                                            "current_imag": -2 * np.pi * freq * 30e-15})


def test_follower_off_known(tmp_path):
    follower_off_files(tmp_path)
    figures = post.follower_off(tmp_path, arguments())
    assert figures["leak_pa"] == pytest.approx(1.22, rel=1e-3)
    assert figures["leak_at_v"] == pytest.approx(1.22, abs=1e-6)
    assert figures["out_cap_ff"] == pytest.approx(30, rel=1e-6)
    assert figures["idd_off_na"] == pytest.approx(0.2, rel=1e-6)


def test_follower_off_short_sweep_fails(tmp_path):
    follower_off_files(tmp_path, top=0.8)
    with pytest.raises(MeasureError, match="sweep"):
        post.follower_off(tmp_path, arguments())


def step(time, at, high=1.2):
    return np.where(time >= at, high, 0.0)


def seq_cells_files(path, short_at=17.05e-6, pulse_at=None, settle_tail=True, reset_glitch=False,
                    idle=-2e-6, counting=-5e-6):
    time = np.linspace(0, 22e-6, 22001)
    clock = np.where((time >= 1e-6) & (((time - 1e-6) % 2e-6) < 1e-6), 1.2, 0.0)
    host = step(time, 1.51e-6) - step(time, 2.51e-6)
    settle = step(time, 1.5102e-6) - step(time, 2.5103e-6)
    pulse_at = short_at if pulse_at is None else pulse_at
    if settle_tail:
        settle = settle + step(time, pulse_at)
    short = step(time, short_at)
    if reset_glitch:
        short = short + step(time, 3e-6, 0.7) - step(time, 3.1e-6, 0.7)
    current = np.where(time < short_at, idle, counting)
    write_table(path / "seq_cells.dat", {
        "time": time, "v(vdd)": np.full_like(time, 1.2), "v(clk)": clock, "v(rst_n)": step(time, 4.01e-6),
        "v(test_en)": step(time, 12.01e-6), "v(settle_host)": host, "v(short)": short,
        "v(inj)": np.zeros_like(time), "v(settle)": settle, "v(noise_win)": np.zeros_like(time), "i(Vdd)": current})


def test_seq_cells_known(tmp_path):
    seq_cells_files(tmp_path, pulse_at=17.06e-6)
    figures = post.seq_cells(tmp_path, arguments())
    assert figures["short_delay_us"] == pytest.approx(5.04, abs=0.002)
    assert figures["pulse_start_ns"] == pytest.approx(10, abs=1.5)
    assert figures["host_delay_ns"] == pytest.approx(0.2, abs=1.5)
    assert figures["idle_ua"] == pytest.approx(2.0, rel=1e-3)
    assert figures["count_ua"] == pytest.approx(5.0, rel=1e-3)
    assert figures["reset_high_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("idle, counting", [(-2e-6, -5e-6), (-5e-6, -2e-6)])
def test_seq_cells_currents_in_both_orders(tmp_path, idle, counting):
    seq_cells_files(tmp_path, idle=idle, counting=counting)
    figures = post.seq_cells(tmp_path, arguments())
    assert figures["idle_ua"] == pytest.approx(-idle * 1e6, rel=1e-3)
    assert figures["count_ua"] == pytest.approx(-counting * 1e6, rel=1e-3)


def test_seq_cells_reset_glitch_is_reported(tmp_path):
    seq_cells_files(tmp_path, reset_glitch=True)
    assert post.seq_cells(tmp_path, arguments())["reset_high_mv"] == pytest.approx(700, abs=1)


def test_seq_cells_without_short_fails(tmp_path):
    seq_cells_files(tmp_path, short_at=30e-6)
    with pytest.raises(MeasureError, match="no rising crossing"):
        post.seq_cells(tmp_path, arguments())


def test_seq_cells_without_settle_pulse_fails(tmp_path):
    seq_cells_files(tmp_path, settle_tail=False)
    with pytest.raises(MeasureError, match="no rising crossing"):
        post.seq_cells(tmp_path, arguments())


def test_seq_cells_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        post.seq_cells(tmp_path, arguments())


def test_seq_cells_garbled_file_fails(tmp_path):
    seq_cells_files(tmp_path)
    path = tmp_path / "seq_cells.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.seq_cells(tmp_path, arguments())


def seq_cosim_files(path, short_at=17.006e-6, pulse=512e-6, inj_after=4.096e-3, window=False):
    time = np.linspace(0, 7e-3, 70001)
    settle = step(time, short_at) - step(time, short_at + pulse)
    inj = step(time, short_at + pulse + inj_after)
    noise_win = step(time, short_at + pulse) if window else np.zeros_like(time)
    write_table(path / "seq_cosim.dat", {
        "time": time, "v(vdd)": np.full_like(time, 1.2), "v(test_en)": step(time, 12.01e-6),
        "v(short)": step(time, short_at), "v(inj)": inj, "v(settle)": settle, "v(noise_win)": noise_win})


def test_seq_cosim_known(tmp_path):
    seq_cosim_files(tmp_path)
    figures = post.seq_cosim(tmp_path, arguments())
    assert figures["short_delay_us"] == pytest.approx(4.996, abs=0.2)
    assert figures["pulse_us"] == pytest.approx(512, abs=0.2)
    assert figures["inj_delay_ms"] == pytest.approx(4.096, abs=2e-4)


def test_seq_cosim_half_pulse_is_read(tmp_path):
    seq_cosim_files(tmp_path, pulse=256e-6, inj_after=2.048e-3)
    figures = post.seq_cosim(tmp_path, arguments())
    assert figures["pulse_us"] == pytest.approx(256, abs=0.2)
    assert figures["inj_delay_ms"] == pytest.approx(2.048, abs=2e-4)


def test_seq_cosim_window_with_gain_only_fails(tmp_path):
    seq_cosim_files(tmp_path, window=True)
    with pytest.raises(MeasureError, match="noise_win"):
        post.seq_cosim(tmp_path, arguments())


def test_seq_cosim_without_inj_fails(tmp_path):
    seq_cosim_files(tmp_path, inj_after=8e-3)
    with pytest.raises(MeasureError, match="no rising crossing"):
        post.seq_cosim(tmp_path, arguments())


def test_seq_cosim_missing_column_fails(tmp_path):
    time = np.linspace(0, 1e-3, 11)
    write_table(tmp_path / "seq_cosim.dat", {"time": time, "v(vdd)": np.full_like(time, 1.2)})
    with pytest.raises(MeasureError, match="no column"):
        post.seq_cosim(tmp_path, arguments())
