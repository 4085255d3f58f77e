"""Known answers for the measurement functions."""

import math

import numpy as np
import pytest

from jerlo import measure
from jerlo.measure import MeasureError


def bandpass(freq, gain=100.0, low=0.13, high=18e3):
    s = 1j * freq
    return gain * (s / low) / (1 + s / low) / (1 + s / high)


def two_pole(freq, dc, first, second):
    s = 1j * freq
    return dc / ((1 + s / first) * (1 + s / second))


def two_pole_margin(dc, first, second):
    # solve |T| = 1 on a fine grid, then the phase there
    freq = np.logspace(0, 9, 200001)
    crossing = freq[np.argmin(np.abs(np.abs(two_pole(freq, dc, first, second)) - 1))]
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


def write(path, text):
    path.write_text(text)
    return path


# reading

def test_read_table_by_name(tmp_path):
    path = write(tmp_path / "a.dat", " time v(out) i(vdd)\n 0 1 2\n 1 3 4\n")
    table = measure.read_table(path, ["time", "v(out)"])
    assert table["v(out)"].tolist() == [1, 3]
    assert table["i(vdd)"].tolist() == [2, 4]


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_table(tmp_path / "none.dat")


@pytest.mark.parametrize("text, message", [
    (" time v\n 0 1\n 1 x\n", "could not convert"),
    (" time v\n 0 1\n 1\n", "fields under"),
    (" 0 1\n 1 2\n 2 3\n", "no header"),
    (" time v\n 0 1\n", "fewer than two"),
    (" time v\n 0 1\n 1 nan\n", "not finite"),
])
def test_read_table_garbled(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_table(write(tmp_path / "g.dat", text))


def test_read_table_missing_column(tmp_path):
    with pytest.raises(MeasureError, match="no column v.out"):
        measure.read_table(write(tmp_path / "m.dat", " time v\n 0 1\n 1 2\n"), ["v(out)"])


# frequency response

def test_gain_at_10_hz():
    freq = np.logspace(-6, 7, 261)
    assert measure.gain_db(freq, bandpass(freq), 10) == pytest.approx(40.0, abs=0.01)
    assert measure.gain_db(freq, bandpass(freq, gain=50), 10) == pytest.approx(33.98, abs=0.01)


def test_gain_outside_sweep_fails():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.gain_db(freq, bandpass(freq), 1e4)


def test_band_edges_known():
    freq = np.logspace(-6, 7, 261)
    low, high, bound = measure.band_edges(freq, bandpass(freq), 10)
    assert low == pytest.approx(0.13, rel=0.01)
    assert high == pytest.approx(18e3, rel=0.01)
    assert bound is False


def test_band_edges_half_millihertz_corner():
    freq = np.logspace(-6, 7, 261)
    low, _, bound = measure.band_edges(freq, bandpass(freq, low=0.5e-3), 10)
    assert low == pytest.approx(0.5e-3, rel=0.01)
    assert bound is False


def test_band_edge_below_sweep_is_a_bound():
    freq = np.logspace(-3, 7, 201)
    low, _, bound = measure.band_edges(freq, bandpass(freq, low=0.5e-3), 10)
    assert bound is True
    assert low == pytest.approx(1e-3)


def test_band_edges_no_upper_edge_fails():
    freq = np.logspace(-6, 3, 181)
    with pytest.raises(MeasureError, match="upper"):
        measure.band_edges(freq, bandpass(freq), 10)


def test_phase_margin_two_pole():
    freq = np.logspace(0, 9, 901)
    loop = two_pole(freq, 1e4, 100, 2e6)
    expected = two_pole_margin(1e4, 100, 2e6)
    assert measure.phase_margin(freq, loop) == pytest.approx(expected, abs=0.3)
    assert 40 < expected < 70


def test_phase_margin_of_positive_feedback_fails():
    freq = np.logspace(0, 9, 901)
    with pytest.raises(MeasureError, match="not negative feedback"):
        measure.phase_margin(freq, -two_pole(freq, 1e4, 100, 2e6))


@pytest.mark.parametrize("phases, worst", [((-120, -100, -150), 30), ((-150, -100, -120), 30)])
def test_phase_margin_takes_the_worst_crossing(phases, worst):
    # a gain that crosses unity three times, the worst phase first or last
    freq = np.logspace(0, 6, 601)
    level_db = np.interp(np.log10(freq), [0, 2, 3, 4, 6], [20, -5, 5, -5, -40])
    crossings = [10 ** (2 - 5 / 25 * 2 * 0.5 * 2), 10 ** 2.5, 10 ** 3.5]
    phase = np.interp(np.log10(freq), np.log10([1, *crossings, 1e6]), [-10, *phases, -170])
    loop = 10 ** (level_db / 20) * np.exp(1j * np.radians(phase))
    assert measure.phase_margin(freq, loop) == pytest.approx(worst, abs=1.0)


def test_phase_margin_without_crossing_fails():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(MeasureError, match="never crosses"):
        measure.phase_margin(freq, two_pole(freq, 1e4, 100, 2e6))


def test_tian_loop_two_node_model():
    # driver e = -G v(load) behind Zd, load Zl, probe between them
    gain, zd, zl = 50 * np.exp(-0.7j), 3 + 1j, 2 - 0.5j

    def solve(volts, amps):
        matrix = np.array([[-1, -gain, -zd], [0, 1 / zl, -1], [-1, 1, 0]], complex)
        drain, load, current = np.linalg.solve(matrix, np.array([0, amps, volts], complex))
        return load, -current

    v1, i1 = solve(1, 0)
    v2, i2 = solve(0, 1)
    assert measure.tian_loop(v1, i1, v2, i2) == pytest.approx(gain * zl / (zd + zl))
    assert measure.tian_loop(v1, -i1, v2, -i2) != pytest.approx(gain * zl / (zd + zl))


# noise

def test_integrated_white_noise():
    freq = np.linspace(1, 201, 401)
    density = np.full_like(freq, 1e-7)
    assert measure.integrated_rms(freq, density, 1, 201) == pytest.approx(1e-7 * math.sqrt(200), rel=1e-6)


def test_integrated_noise_band_outside_fails():
    freq = np.linspace(1, 100, 100)
    with pytest.raises(MeasureError, match="not inside"):
        measure.integrated_rms(freq, np.ones_like(freq), 1, 200)


def test_pseudoresistor_noise_known_answer():
    assert measure.pseudoresistor_noise_rms(5e12, 10e-12, 70, 1, 200) == pytest.approx(0.98e-6, rel=0.01)
    assert measure.pseudoresistor_noise_rms(1.2e13, 10e-12, 70, 1, 200) == pytest.approx(0.63e-6, rel=0.02)


def test_pseudoresistor_noise_integrates_its_density():
    freq = np.logspace(0, math.log10(200), 20001)
    kt4 = 4 * measure.BOLTZMANN * 343.15
    density = np.sqrt(kt4 / (4 * math.pi ** 2 * 5e12 * 1e-22 * freq ** 2))
    assert measure.integrated_rms(freq, density, 1, 200) == pytest.approx(
        measure.pseudoresistor_noise_rms(5e12, 10e-12, 70, 1, 200), rel=1e-3)


# transients

def test_sine_amplitude_with_common_mode():
    time = np.linspace(0, 0.3, 30001)
    values = 0.28 + 0.1 * np.sin(2 * np.pi * 10 * time + 0.3) + 0.05 * np.sin(2 * np.pi * 50 * time)
    assert measure.sine_amplitude(time, values, 10, [50], periods=2) == pytest.approx(0.1, rel=1e-3)
    assert measure.sine_amplitude(time, values, 50, [10], periods=2) == pytest.approx(0.05, rel=1e-3)


def test_sine_amplitude_short_record_fails():
    time = np.linspace(0, 0.05, 501)
    with pytest.raises(MeasureError, match="shorter"):
        measure.sine_amplitude(time, np.sin(2 * np.pi * 10 * time), 10, periods=2)


def test_step_error_sign():
    time = np.linspace(0, 4e-3, 401)
    out = np.where(time < 1e-3, 0.3, 0.2)
    assert measure.step_error_pct(time, out, 0.99e-3, 2e-3, -0.1) == pytest.approx(0, abs=1e-9)
    assert measure.step_error_pct(time, out, 0.99e-3, 2e-3, 0.1) == pytest.approx(-200)
    assert measure.step_error_pct(time, out, 0.99e-3, 2e-3, -0.05) == pytest.approx(100)


def test_step_error_outside_record_fails():
    time = np.linspace(0, 2e-3, 201)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.step_error_pct(time, time, 1e-3, 2e-3, -0.1)


def test_ringing_peaks_known():
    time = np.linspace(0, 1e-3, 100001)
    omega = 2 * np.pi * 20e3
    decay = 0.55 * math.log(10) * omega / math.pi
    step = 1 - np.exp(-decay * time) * np.cos(omega * time)
    assert measure.ringing_peaks(time, step, 0, 1e-3, 1.0) == 3
    assert measure.ringing_peaks(time, 1 - np.exp(-time / 20e-6), 0, 1e-3, 1.0) == 0


def test_ringing_peaks_unsettled_fails():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasureError, match="not settled"):
        measure.ringing_peaks(time, np.sin(2 * np.pi * 5e3 * time), 0, 1e-3, 1.0)


def test_settle_time_known():
    time = np.linspace(0, 1e-3, 10001)
    values = np.exp(-time / 100e-6)
    assert measure.settle_time(time, values, 0.0, 0.01) == pytest.approx(100e-6 * math.log(100), rel=1e-3)
    assert measure.settle_time(time, values, 0.0, 0.01, start=100e-6) == pytest.approx(
        100e-6 * (math.log(100) - 1), rel=1e-3)


def test_settle_time_ending_outside_fails():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasureError, match="ends"):
        measure.settle_time(time, time, 0.0, 1e-6)


def test_average_known():
    time = np.linspace(0, 1, 1001)
    assert measure.average(time, 2 + np.sin(2 * np.pi * 10 * time), 0, 1) == pytest.approx(2, abs=1e-4)
    with pytest.raises(MeasureError):
        measure.average(time, time, 0.5, 2)


def test_integrated_noise_band_end_between_points():
    freq = np.logspace(0, np.log10(199.5), 47)
    density = np.full_like(freq, 2e-7)
    assert measure.integrated_rms(freq, density, 1, 200) == pytest.approx(2e-7 * math.sqrt(199), rel=1e-4)


def test_resistance_from_admittance_known():
    freq = np.array([1e-3, 1e-2, 1e-1])
    admittance = 1 / 4.3e13 + 2j * np.pi * freq * 10e-15
    assert measure.resistance_from_admittance(freq, admittance) == pytest.approx(4.3e13, rel=1e-9)
    with pytest.raises(MeasureError, match="no resistor"):
        measure.resistance_from_admittance(freq, -admittance)
    with pytest.raises(MeasureError, match="rise strictly"):
        measure.resistance_from_admittance(freq[::-1], admittance)


def test_crossings_in_both_directions():
    time = np.linspace(0, 1, 1001)
    wave = np.sin(2 * np.pi * 2 * time)
    assert measure.crossings(time, wave, 0.0, rising=False) == pytest.approx([0.25, 0.75], abs=1e-6)
    assert measure.crossing(time, wave, 0.5, rising=True, start=0.3) == pytest.approx(0.5 + 1 / 24, abs=1e-4)


def test_missing_crossing_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.crossing(time, np.zeros_like(time), 0.5, rising=True)
