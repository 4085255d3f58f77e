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


def test_noise_missing_column_fails(tmp_path):
    freq = np.logspace(0, 2.3, 47)
    write_table(tmp_path / "noise.dat", {"frequency": freq, "onoise_spectrum": np.ones_like(freq)})
    with pytest.raises(MeasureError, match="inoise_spectrum"):
        post.noise(tmp_path, arguments())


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
