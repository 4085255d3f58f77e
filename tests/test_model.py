"""Known answers for the channel model and the readings of its block runs."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from jerlo import measure, model, modelbench
from jerlo.model import ModelError, Parameters
from jerlo.modelbench import BenchError

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted(path for path in (ROOT / "ip").glob("jerlo_*.spice") if path.name != "jerlo_channel.spice")
LAW = (1.5e-3, 40e-12)


def parameters(**changes):
    values = dict(cin_f=10e-12, cf_f=0.1e-12, ctest_f=0.0, cp_f=0.0, a0_v_per_v=1e12, gm1_s=25e-6, cm_f=2e-12,
                  r_pseudo_ohm=1e13, temp_k=300.0, vcm_v=0.28, ota_noise_hz=[1e-3, 1e5],
                  ota_noise_v_per_rthz=[100e-9, 100e-9])
    values.update(changes)
    return Parameters.from_mapping(values)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = " " + " ".join(names) + "\n" + "\n".join(" " + " ".join(f"{value:.12e}" for value in row) for row in rows)
    path.write_text(text + "\n")


def complex_columns(**vectors):
    columns = {}
    for name, values in vectors.items():
        columns[f"real({name})"] = np.real(values)
        columns[f"imag({name})"] = np.imag(values)
    return columns


# gain and band edges

def test_gain_of_ratio_100_with_infinite_loop_gain():
    params = parameters()
    assert model.gain(params) == pytest.approx(100, rel=1e-9)
    assert model.gain_db(params) == pytest.approx(40.0, abs=1e-6)


def test_gain_error_from_loop_gain_and_parasitic():
    # beta = 0.1/(10 + 0.1 + 0.1 + 1.8) = 1/120, so A0 beta = 1000 takes 0.1 % off
    params = parameters(ctest_f=0.1e-12, cp_f=1.8e-12, a0_v_per_v=120e3)
    assert model.beta(params) == pytest.approx(1 / 120)
    assert model.gain(params) == pytest.approx(100 / 1.001)
    assert model.gain_error_pct(params) == pytest.approx(-100 * 0.001 / 1.001)


def test_band_edges():
    params = parameters(r_pseudo_ohm=1e13, cf_f=0.1e-12, cp_f=1.9e-12, gm1_s=25e-6, cm_f=2e-12)
    assert model.f_low_hz(params) == pytest.approx(1 / (2 * math.pi))
    assert model.f_high_hz(params) == pytest.approx(0.1 / 12 * 25e-6 / (2 * math.pi * 2e-12))
    assert abs(model.transfer(params, 10.0)) == pytest.approx(model.gain(params), rel=1e-3)
    corner = abs(model.transfer(params, model.f_low_hz(params)))
    assert corner == pytest.approx(model.gain(params) / math.sqrt(2), rel=1e-3)


def test_loop_edge_of_single_pole_is_beta_gbw():
    params = parameters(cp_f=1.9e-12)
    freq = np.logspace(-3, 7, 401)
    edge = model.loop_upper_edge_hz(params, freq, 1e5 / (1 + 1j * freq / 20.0))
    assert edge == pytest.approx(model.beta(params) * 2e6, rel=0.01)


def test_loop_edge_rises_with_excess_phase():
    params = parameters(cp_f=1.9e-12)
    freq = np.logspace(-3, 7, 401)
    two_pole = 1e5 / (1 + 1j * freq / 20.0) / (1 + 1j * freq / 30e3)
    assert model.loop_upper_edge_hz(params, freq, two_pole) > 1.2 * model.beta(params) * 2e6


def test_loop_edge_outside_the_sweep_fails():
    params = parameters(cp_f=1.9e-12)
    freq = np.logspace(-3, 3, 61)
    with pytest.raises(ModelError, match="upper"):
        model.loop_upper_edge_hz(params, freq, 1e5 / (1 + 1j * freq / 20.0))


# noise

def test_noise_of_flat_density():
    params = parameters(r_pseudo_ohm=1e30)
    assert model.noise_gain(params) == pytest.approx(1.01)
    assert model.noise_rms(params) == pytest.approx(100e-9 * 1.01 * math.sqrt(199), rel=1e-4)


def test_noise_gain_counts_parasitic():
    params = parameters(r_pseudo_ohm=1e30, ctest_f=0.1e-12, cp_f=1.8e-12)
    assert model.noise_rms(params) == pytest.approx(100e-9 * 1.2 * math.sqrt(199), rel=1e-4)


def test_pseudoresistor_noise_matches_closed_form():
    params = parameters(ota_noise_v_per_rthz=[1e-30, 1e-30], r_pseudo_ohm=1e13, temp_k=300.0)
    one = measure.pseudoresistor_noise_rms(1e13, 10e-12, 300.0 - 273.15, 1.0, 200.0)
    assert model.noise_rms(params, points=20000) == pytest.approx(math.sqrt(2) * one, rel=1e-3)


def test_integrate_rms_rejects_falling_frequencies():
    with pytest.raises(ModelError, match="rise"):
        model.integrate_rms([2.0, 1.0], [1.0, 1.0])


def test_ota_density_outside_its_sweep_fails():
    with pytest.raises(ModelError, match="known from"):
        model.ota_density(parameters(ota_noise_hz=[1.0, 200.0]), [0.5])


# test mode

@pytest.mark.parametrize("vtest, expected", [(0.38, -0.1), (0.18, 0.1)])
def test_step_sign_and_size(vtest, expected):
    params = parameters(ctest_f=0.1e-12, vcm_v=0.28)
    assert model.test_step_v(params, vtest) == pytest.approx(expected)


def test_step_scales_with_ratio():
    assert model.test_step_v(parameters(ctest_f=0.2e-12), 0.38) == pytest.approx(-0.2)


def test_droop_at_2ms():
    params = parameters(r_pseudo_ohm=1 / (2 * math.pi * 0.13 * 0.1e-12))
    assert model.step_droop(params) == pytest.approx(1 - math.exp(-2e-3 * 2 * math.pi * 0.13))


# records

def test_drawn_noise_has_its_density():
    rate, count = 1000.0, 2 ** 16
    density = np.full(count // 2 + 1, 1e-6)
    record = model.draw_noise(density, count, rate, np.random.default_rng(5))
    assert np.std(record) == pytest.approx(1e-6 * math.sqrt(rate / 2), rel=0.03)


def test_window_rms_keeps_only_the_band():
    rate, count = 32768.0, 32768
    time = np.arange(count) / rate
    inside = np.cos(2 * math.pi * 10 * time)
    outside = 3 * np.cos(2 * math.pi * 300 * time)
    reading = model.window_rms(inside + outside + 0.5 + 0.2 * time, rate, (1, 200))[0]
    assert reading == pytest.approx(1 / math.sqrt(2), rel=1e-6)


def test_window_rms_of_too_short_window_fails():
    with pytest.raises(ModelError, match="no FFT bin"):
        model.window_rms(np.ones(16), 32768.0, (1, 200))


def test_noise_windows_read_the_flat_density():
    params = parameters(r_pseudo_ohm=1e30)
    readings = model.noise_windows(params, seed=3, windows=8)
    assert readings.shape == (8,)
    assert np.median(readings) == pytest.approx(100e-9 * 1.01 * math.sqrt(200), rel=0.1)


def test_ecg_beats_and_size():
    time = np.arange(0, 60, 1e-3)
    ecg = model.synthetic_ecg(time, seed=1)
    rising = np.flatnonzero((ecg[1:] > 0.5e-3) & (ecg[:-1] <= 0.5e-3))
    assert 69 <= rising.size <= 75
    assert 0.85e-3 < ecg.max() < 1.2e-3
    assert np.array_equal(ecg, model.synthetic_ecg(time, seed=1))
    assert not np.array_equal(ecg, model.synthetic_ecg(time, seed=2))


def test_channel_output_gain_and_rest():
    params = parameters(r_pseudo_ohm=1e13)
    rate = 1000.0
    time = np.arange(0, 5, 1 / rate)
    out = model.channel_output(params, 1e-3 * np.sin(2 * math.pi * 10 * time), rate)
    assert np.max(np.abs(out[time > 4])) == pytest.approx(0.1, rel=0.01)
    assert np.max(np.abs(model.channel_output(params, np.full_like(time, 20e-3), rate))) < 1e-9


def test_ecg_record_arrays():
    record = model.ecg_record(parameters(r_pseudo_ohm=1e13), seed=1, seconds=20)
    assert record["t"].size == record["vin"].size == record["vout"].size == 20000
    assert record["f"].size == record["psd_out"].size
    assert np.all(record["psd_out"] >= 0)


# parameter sets

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"parameters": parameters().as_mapping()}))
    assert Parameters.load(path) == parameters()


@pytest.mark.parametrize("name, value, message", [
    ("cf_f", None, "missing"),
    ("cf_f", "100f", "not a number"),
    ("cf_f", float("nan"), "not finite"),
    ("cf_f", float("inf"), "not finite"),
    ("cp_f", -1e-12, "negative"),
    ("cin_f", 0.0, "zero"),
    ("a0_v_per_v", True, "not a number"),
    ("ota_noise_hz", [1.0, "x"], "not a number"),
    ("ota_noise_hz", [2.0, 1.0], "rising"),
])
def test_bad_parameter_fails(tmp_path, name, value, message):
    values = parameters().as_mapping()
    if value is None:
        del values[name]
    else:
        values[name] = value
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"parameters": values}))
    with pytest.raises(ModelError, match=message):
        Parameters.load(path)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"parameters": {"cin_f": 1e-11,')
    with pytest.raises(ModelError, match="model.json"):
        Parameters.load(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        Parameters.load(tmp_path / "model.json")


# block run readings

def write_mim(path, area, perimeter):
    freq = np.array([1e3, 2e3, 3e3])
    columns = {"frequency": freq}
    for name, (width, length) in modelbench.MIM_STRUCTURES_M.items():
        farads = area * width * length + perimeter * 2 * (width + length)
        volts = np.full(3, 0.999 + 0.001j)
        columns.update(complex_columns(**{f"v({name})": volts, f"i_{name}": 2j * math.pi * freq * farads * volts}))
    write_table(path, columns)


def test_mim_law_known(tmp_path):
    write_mim(tmp_path / "mim.dat", 1.5e-3, 40e-12)
    area, perimeter = modelbench.mim_law(tmp_path / "mim.dat")
    assert area == pytest.approx(1.5e-3, rel=1e-6)
    assert perimeter == pytest.approx(40e-12, rel=1e-4)


def test_mim_law_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        modelbench.mim_law(tmp_path / "mim.dat")


def test_mim_law_garbled_line_fails(tmp_path):
    write_mim(tmp_path / "mim.dat", 1.5e-3, 40e-12)
    lines = (tmp_path / "mim.dat").read_text().splitlines()
    lines[2] = lines[2].replace("e-", "e_", 1)
    (tmp_path / "mim.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="mim.dat:3"):
        modelbench.mim_law(tmp_path / "mim.dat")


def write_ota(path, capacitance=2e-12, a0=1e5, pole=20.0, swap=False):
    freq = np.logspace(-3, 6, 91)
    gain = a0 / (1 + 1j * freq / pole)
    inn = np.full(freq.size, 1e-6 + 0j)
    inp = 0.01 * inn
    current = 2j * math.pi * freq * capacitance * (inn - inp) / 2
    i_inn, i_inp = (-current, current) if swap else (current, -current)
    write_table(path, {"frequency": freq, **complex_columns(**{
        "v(out)": gain * (inp - inn), "v(inp)": inp, "v(inn)": inn, "i_inp": i_inp, "i_inn": i_inn})})


def test_ota_readings_known(tmp_path):
    write_ota(tmp_path / "ota_ac.dat")
    readings = modelbench.ota_ac(tmp_path / "ota_ac.dat")
    assert readings["a0"] == pytest.approx(1e5, rel=1e-6)
    assert readings["gbw_hz"] == pytest.approx(2e6, rel=0.01)
    assert readings["cin_ota_f"] == pytest.approx(2e-12, rel=1e-6)


def test_ota_swapped_currents_fail(tmp_path):
    write_ota(tmp_path / "ota_ac.dat", swap=True)
    with pytest.raises(BenchError, match="swapped"):
        modelbench.ota_ac(tmp_path / "ota_ac.dat")


def test_ota_sweep_above_dominant_pole_fails(tmp_path):
    write_ota(tmp_path / "ota_ac.dat", pole=1e-4)
    with pytest.raises(BenchError, match="dominant pole"):
        modelbench.ota_ac(tmp_path / "ota_ac.dat")


def test_ota_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        modelbench.ota_ac(tmp_path / "ota_ac.dat")


def test_ota_noise_garbled_line_fails(tmp_path):
    (tmp_path / "ota_noise.dat").write_text(" frequency inoise_spectrum\n 1 1e-6\n 2 nan?\n")
    with pytest.raises(BenchError, match="ota_noise.dat:3"):
        modelbench.ota_noise(tmp_path / "ota_noise.dat")


def test_pseudoresistor_known_and_negative(tmp_path):
    freq = np.array([1e-3, 1e-2, 1e-1])
    write_table(tmp_path / "pseudores.dat", {"frequency": freq, **complex_columns(yb=np.full(3, 1 / 4e13 + 1e-16j))})
    assert modelbench.pseudoresistor(tmp_path / "pseudores.dat") == pytest.approx(4e13)
    write_table(tmp_path / "pseudores.dat", {"frequency": freq, **complex_columns(yb=np.full(3, -1 / 4e13 + 0j))})
    with pytest.raises(BenchError, match="no resistor"):
        modelbench.pseudoresistor(tmp_path / "pseudores.dat")


def test_log_value(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Doing analysis at TEMP = 27\nvcm_v = 2.734600e-01\n")
    assert modelbench.log_value(path, "vcm_v") == pytest.approx(0.27346)
    path.write_text("vcm_v = 2.73e-01x\n")
    with pytest.raises(BenchError, match="no number"):
        modelbench.log_value(path, "vcm_v")
    path.write_text("Doing analysis\n")
    with pytest.raises(BenchError, match="0 lines"):
        modelbench.log_value(path, "vcm_v")
    with pytest.raises(BenchError, match="no such file"):
        modelbench.log_value(tmp_path / "none.log", "vcm_v")


def test_channel_noise_known(tmp_path):
    freq = np.logspace(0, math.log10(200), 47)
    density = np.full(freq.size, 100e-9)
    write_table(tmp_path / "noise.dat", {"frequency": freq, "inoise_spectrum": density,
                                         "onoise_spectrum": 100 * density})
    rms, gain = modelbench.channel_noise(tmp_path / "noise.dat")
    assert rms == pytest.approx(100e-9 * math.sqrt(199), rel=1e-6)
    assert gain == pytest.approx(100)


def test_channel_noise_missing_column_fails(tmp_path):
    freq = np.logspace(0, math.log10(200), 47)
    write_table(tmp_path / "noise.dat", {"frequency": freq, "inoise_spectrum": np.ones_like(freq)})
    with pytest.raises(BenchError, match="onoise_spectrum"):
        modelbench.channel_noise(tmp_path / "noise.dat")


@pytest.mark.parametrize("model_rms, channel_rms", [(2.9, 2.5), (2.1, 2.5)])
def test_noise_error_is_a_magnitude(model_rms, channel_rms):
    assert modelbench.noise_error_pct(model_rms, channel_rms) == pytest.approx(16.0)


# drawn capacitors

def mim(side):
    return LAW[0] * side ** 2 + LAW[1] * 4 * side


def test_capacitors_from_the_netlists():
    caps = modelbench.capacitors(LAW, CELLS, ROOT / "ip" / "jerlo_channel.spice")
    assert caps["cin_f"] == pytest.approx(4 * mim(57.735e-6) / 2)
    assert caps["cf_f"] == pytest.approx(mim(8.12e-6))
    assert caps["ctest_f"] == pytest.approx(mim(8.12e-6))
    assert caps["wire_f"] == pytest.approx(23e-15)
    assert caps["cm_f"] == pytest.approx(mim(36.5e-6))


def test_capacitors_follow_a_redrawn_cf(tmp_path):
    text = (ROOT / "ip" / "jerlo_channel.spice").read_text()
    redrawn = text.replace("XCf_n ninn out jerlo_mim w=8.12u l=8.12u", "XCf_n ninn out jerlo_mim w=16.24u l=8.12u")
    assert redrawn != text
    (tmp_path / "channel.spice").write_text(redrawn)
    caps = modelbench.capacitors(LAW, CELLS, tmp_path / "channel.spice")
    assert caps["cf_f"] == pytest.approx(LAW[0] * 16.24e-6 * 8.12e-6 + LAW[1] * 2 * 24.36e-6)


def test_capacitors_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError):
        modelbench.capacitors(LAW, CELLS, tmp_path / "channel.spice")
