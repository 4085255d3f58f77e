"""Jerlo channel model."""

import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np
from scipy import signal

from jerlo import measure

BOLTZMANN = 1.380649e-23
NOISE_BAND_HZ = (1.0, 200.0)
GAIN_REFERENCE_HZ = 10.0
STEP_DELAY_S = 2e-3
WINDOW_CLOCKS = 2 ** 15
TESTER_CLOCK_HZ = 32768.0
ECG_RATE_HZ = 1000.0
ECG_SECONDS = 60.0
ECG_BEATS_PER_MINUTE = 72.0
ESTIMATE_NOTE = ("note: every noise record here is an estimate, a seeded draw from the model's spectrum,"
                 " because ngspice's transient is noiseless")


class ModelError(Exception):
    """A parameter set or a request that the model cannot serve."""


@dataclass(frozen=True)
class Parameters:
    cin_f: float
    cf_f: float
    ctest_f: float
    cp_f: float
    a0_v_per_v: float
    gm1_s: float
    cm_f: float
    r_pseudo_ohm: float
    temp_k: float
    vcm_v: float
    ota_noise_hz: tuple
    ota_noise_v_per_rthz: tuple

    @classmethod
    def from_mapping(cls, mapping):
        if not isinstance(mapping, dict):
            raise ModelError("the parameter set is not a mapping of names to values")
        values = {}
        for field in fields(cls):
            if field.name not in mapping:
                raise ModelError(f"parameter {field.name} ({UNITS[field.name]}) is missing")
            raw = mapping[field.name]
            if field.name.startswith("ota_noise_"):
                values[field.name] = tuple(_number(field.name, item) for item in _sequence(field.name, raw))
            else:
                values[field.name] = _number(field.name, raw)
        unknown = sorted(set(mapping) - set(values))
        if unknown:
            raise ModelError(f"unknown parameter {', '.join(unknown)}")
        for name in POSITIVE:
            if values[name] == 0:
                raise ModelError(f"parameter {name} is zero")
        frequency, density = values["ota_noise_hz"], values["ota_noise_v_per_rthz"]
        if len(frequency) != len(density) or len(frequency) < 2:
            raise ModelError("ota_noise_hz and ota_noise_v_per_rthz need the same length, at least two points")
        if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or min(density) <= 0:
            raise ModelError("the OTA noise spectrum needs rising, positive frequencies and positive densities")
        return cls(**values)

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"{path}: no such file")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: {error}") from None
        if not isinstance(data, dict) or "parameters" not in data:
            raise ModelError(f"{path}: no parameters object")
        try:
            return cls.from_mapping(data["parameters"])
        except ModelError as error:
            raise ModelError(f"{path}: {error}") from None

    def as_mapping(self):
        return {name: list(value) if isinstance(value, tuple) else value for name, value in asdict(self).items()}


UNITS = {"cin_f": "F", "cf_f": "F", "ctest_f": "F", "cp_f": "F", "a0_v_per_v": "V/V", "gm1_s": "S", "cm_f": "F",
         "r_pseudo_ohm": "Ohm", "temp_k": "K", "vcm_v": "V", "ota_noise_hz": "Hz", "ota_noise_v_per_rthz": "V/sqrt(Hz)"}
POSITIVE = ("cin_f", "cf_f", "a0_v_per_v", "gm1_s", "cm_f", "r_pseudo_ohm", "temp_k")


def _sequence(name, raw):
    if not isinstance(raw, (list, tuple)):
        raise ModelError(f"parameter {name} ({UNITS[name]}) is not a list")
    return raw


def _number(name, raw):
    if isinstance(raw, bool) or not isinstance(raw, (int, float)):
        raise ModelError(f"parameter {name} ({UNITS[name]}) is not a number: {raw!r}")
    if not math.isfinite(raw):
        raise ModelError(f"parameter {name} ({UNITS[name]}) is not finite")
    if raw < 0:
        raise ModelError(f"parameter {name} ({UNITS[name]}) is negative: {raw!r}")
    return float(raw)


# gain and band edges

def input_node_capacitance(params):
    return params.cin_f + params.cf_f + params.ctest_f + params.cp_f


def beta(params):
    return params.cf_f / input_node_capacitance(params)


def ideal_gain(params):
    return params.cin_f / params.cf_f


def gain(params):
    return ideal_gain(params) / (1 + 1 / (params.a0_v_per_v * beta(params)))


def gain_db(params):
    return 20 * math.log10(gain(params))


def gain_error_pct(params):
    return 100 * (gain(params) / ideal_gain(params) - 1)


def f_low_hz(params):
    return 1 / (2 * math.pi * params.r_pseudo_ohm * params.cf_f)


def f_high_hz(params):
    return beta(params) * params.gm1_s / (2 * math.pi * params.cm_f)


def loop_upper_edge_hz(params, freq, ota_gain):
    """Upper -3 dB edge of Cin/Cf closed through beta around a sampled open-loop gain A(f)."""
    closed = ideal_gain(params) / (1 + 1 / (beta(params) * np.asarray(ota_gain)))
    try:
        return measure.band_edges(freq, closed, GAIN_REFERENCE_HZ)[1]
    except measure.MeasureError as error:
        raise ModelError(f"closed-loop edge: {error}") from None


def transfer(params, freq):
    """Complex gain from the differential input to OUT - VCM."""
    s_low = 1j * np.asarray(freq, dtype=float) / f_low_hz(params)
    s_high = 1j * np.asarray(freq, dtype=float) / f_high_hz(params)
    return gain(params) * s_low / (1 + s_low) / (1 + s_high)


# input-referred noise

def noise_gain(params):
    return input_node_capacitance(params) / params.cin_f


def ota_density(params, freq):
    freq = np.asarray(freq, dtype=float)
    table_freq, table_density = np.array(params.ota_noise_hz), np.array(params.ota_noise_v_per_rthz)
    if np.any(freq < table_freq[0] * (1 - 1e-9)) or np.any(freq > table_freq[-1] * (1 + 1e-9)):
        raise ModelError(f"the OTA noise is known from {table_freq[0]:g} to {table_freq[-1]:g} Hz only")
    return np.exp(np.interp(np.log(freq), np.log(table_freq), np.log(table_density)))


def pseudoresistor_density(params, freq):
    """Both pseudo-resistors' 4kT/R currents, each carried to the input as 1/(2 pi f Cin)."""
    current = 4 * BOLTZMANN * params.temp_k / params.r_pseudo_ohm
    to_input = 1 / (2 * math.pi * np.asarray(freq, dtype=float) * params.cin_f)
    return np.sqrt(2 * current * to_input ** 2)


def input_noise_density(params, freq):
    return np.hypot(ota_density(params, freq) * noise_gain(params), pseudoresistor_density(params, freq))


def integrate_rms(freq, density):
    """RMS of a density in V/sqrt(Hz), trapezoidal on the power."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise ModelError("the frequencies must rise over at least two points")
    power = density ** 2
    return float(math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(freq))))


def noise_rms(params, low=NOISE_BAND_HZ[0], high=NOISE_BAND_HZ[1], points=2000):
    freq = np.geomspace(low, high, points)
    return integrate_rms(freq, input_noise_density(params, freq))


# test mode

def test_step_v(params, vtest_v):
    return -(vtest_v - params.vcm_v) * params.ctest_f / params.cf_f


def step_droop(params, delay_s=STEP_DELAY_S):
    return 1 - math.exp(-delay_s * 2 * math.pi * f_low_hz(params))


# long records

def synthetic_ecg(time, seed, beats_per_minute=ECG_BEATS_PER_MINUTE):
    """A lead-II-like ECG in volts: P, Q, R, S and T waves as Gaussians, R about 1 mV.

    Each beat's interval is drawn around 60/beats_per_minute with a 2 % sigma, and each wave's
    amplitude scales by a common factor drawn with a 3 % sigma, both from the seed.
    """
    waves = (  # offset from R (s), width (s), amplitude (V)
        (-0.20, 0.025, 0.15e-3),
        (-0.035, 0.010, -0.10e-3),
        (0.0, 0.012, 1.00e-3),
        (0.035, 0.010, -0.25e-3),
        (0.27, 0.050, 0.30e-3),
    )
    rng = np.random.default_rng(seed)
    time = np.asarray(time, dtype=float)
    period = 60 / beats_per_minute
    ecg = np.zeros_like(time)
    beat = 0.4
    while beat < time[-1] + period:
        scale = 1 + 0.03 * rng.standard_normal()
        for offset, width, amplitude in waves:
            ecg += scale * amplitude * np.exp(-0.5 * ((time - beat - offset) / width) ** 2)
        beat += period * (1 + 0.02 * rng.standard_normal())
    return ecg


def electrode_drift(time, seed):
    """Electrode offset in volts: 20 mV, settling by 2 mV with a 15 s time constant, plus
    0.1 mV of respiration wander at 0.25 Hz and a seeded 0.2 mV random walk low-passed at 0.05 Hz."""
    rng = np.random.default_rng(seed + 1)
    time = np.asarray(time, dtype=float)
    settling = 20e-3 + 2e-3 * (1 - np.exp(-time / 15.0))
    breathing = 0.1e-3 * np.sin(2 * math.pi * 0.25 * time + rng.uniform(0, 2 * math.pi))
    rate = 1 / (time[1] - time[0])
    walk = np.cumsum(rng.standard_normal(time.size))
    smooth, _ = _first_order_lowpass(walk, 0.05, rate)
    smooth -= smooth[0]
    spread = np.std(smooth)
    wander = 0.2e-3 * smooth / spread if spread > 0 else smooth
    return settling + breathing + wander


def _first_order_lowpass(values, corner_hz, rate_hz):
    pole = math.exp(-2 * math.pi * corner_hz / rate_hz)
    return signal.lfilter([1 - pole], [1, -pole], values, zi=[pole * values[0]])


def draw_noise(density, count, rate_hz, rng):
    """A periodic Gaussian record with the one-sided density (V/sqrt(Hz)) given at rfftfreq(count, 1/rate)."""
    white = np.fft.rfft(rng.standard_normal(count))
    return np.fft.irfft(white * np.asarray(density) * math.sqrt(rate_hz / 2), count)


def _record_density(params, freq):
    density = np.zeros_like(freq)
    density[1:] = input_noise_density(params, freq[1:])
    return density


def channel_output(params, vin, rate_hz):
    """OUT - VCM for a sampled input, started at rest on the input's first value."""
    numerator, denominator = _analog_transfer(params)
    b, a = signal.bilinear(numerator, denominator, rate_hz)
    return signal.lfilter(b, a, vin, zi=signal.lfilter_zi(b, a) * vin[0])[0]


def _analog_transfer(params):
    low, high = 2 * math.pi * f_low_hz(params), 2 * math.pi * f_high_hz(params)
    return [gain(params) * high, 0.0], np.polymul([1.0, low], [1.0, high])


def ecg_record(params, seed, seconds=ECG_SECONDS, rate_hz=ECG_RATE_HZ):
    """The synthetic ECG with electrode drift through the channel, with the model's noise added at the input."""
    count = int(round(seconds * rate_hz))
    time = np.arange(count) / rate_hz
    rng = np.random.default_rng(seed + 2)
    freq = np.fft.rfftfreq(count, 1 / rate_hz)
    noise = draw_noise(_record_density(params, freq), count, rate_hz, rng)
    vin = synthetic_ecg(time, seed) + electrode_drift(time, seed) + noise
    vout = channel_output(params, vin, rate_hz)
    spectrum_freq, psd = signal.welch(vout, rate_hz, nperseg=int(8 * rate_hz))
    return {"t": time, "vin": vin, "vout": vout, "f": spectrum_freq, "psd_out": psd, "noise_in": noise}


def noise_windows(params, seed, windows=32, clocks=WINDOW_CLOCKS, clock_hz=TESTER_CLOCK_HZ, band=NOISE_BAND_HZ):
    """Input-referred rms that a tester reads in each noise window, in V.

    The output is sampled at every clock over the window, its mean and slope are removed, and the
    rms of the FFT bins from band[0] to band[1] is divided by the channel's gain at 10 Hz.
    """
    count = windows * clocks
    freq = np.fft.rfftfreq(count, 1 / clock_hz)
    rng = np.random.default_rng(seed)
    white = np.fft.rfft(rng.standard_normal(count))
    shaped = white * _record_density(params, freq) * math.sqrt(clock_hz / 2) * transfer(params, freq)
    out = np.fft.irfft(shaped, count).reshape(windows, clocks)
    return window_rms(out, clock_hz, band) / abs(transfer(params, GAIN_REFERENCE_HZ))


def window_rms(records, rate_hz, band):
    """RMS of each row between the band's edges, from its FFT bins.

    Each row's straight line is removed first. With the mean alone, the 1/f noise below the
    lowest bin leaks into it and read 8 % high at typical.
    """
    records = np.atleast_2d(np.asarray(records, dtype=float))
    count = records.shape[1]
    spectrum = np.fft.rfft(signal.detrend(records, axis=1, type="linear"), axis=1)
    freq = np.fft.rfftfreq(count, 1 / rate_hz)
    keep = (freq >= band[0]) & (freq <= band[1])
    if not keep.any():
        raise ModelError(f"no FFT bin of a {count / rate_hz:g} s window lies from {band[0]:g} to {band[1]:g} Hz")
    return np.sqrt(2 * np.sum(np.abs(spectrum[:, keep]) ** 2, axis=1)) / count


# summaries

def figures(params, vtest_v):
    return {
        "gain_db": gain_db(params),
        "gain_err_pct": gain_error_pct(params),
        "beta": beta(params),
        "noise_gain": noise_gain(params),
        "f_low_hz": f_low_hz(params),
        "f_high_hz": f_high_hz(params),
        "vn_uvrms": noise_rms(params) * 1e6,
        "step_mv": test_step_v(params, vtest_v) * 1e3,
        "droop_2ms_pct": step_droop(params) * 100,
    }


def _show(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jerlo.model", description=__doc__)
    parser.add_argument("action", choices=("figures", "ecg", "window"))
    parser.add_argument("parameters", type=Path, help="model.json written by the model bench")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--vtest", type=float, default=0.38, help="tester step level VTEST, V")
    parser.add_argument("--save", type=Path, help="ecg: write the record to this .npz file")
    args = parser.parse_args(argv)
    try:
        params = Parameters.load(args.parameters)
        print(f"model: parameters from {args.parameters}", file=sys.stderr)
        if args.action == "figures":
            _show(figures(params, args.vtest))
        elif args.action == "ecg":
            _ecg(params, args)
        else:
            _window(params, args)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


def _ecg(params, args):
    print(f"model: {_view(args.parameters)}")
    print(f"model: drawing {ECG_SECONDS:g} s of ECG at {ECG_RATE_HZ:g} Hz, seed {args.seed}", file=sys.stderr)
    record = ecg_record(params, args.seed)
    print(ESTIMATE_NOTE)
    band = (record["f"] >= NOISE_BAND_HZ[0]) & (record["f"] <= NOISE_BAND_HZ[1])
    settled = record["t"] >= 10.0
    _show({
        "record_s": record["t"][-1] + record["t"][1],
        "seed": args.seed,
        "vin_pp_mv": np.ptp(record["vin"]) * 1e3,
        "vout_max_mv": record["vout"][settled].max() * 1e3,
        "vout_min_mv": record["vout"][settled].min() * 1e3,
        "noise_in_est_uvrms": window_rms(record["noise_in"], ECG_RATE_HZ, NOISE_BAND_HZ)[0] * 1e6,
        "psd_out_10hz_v2_per_hz": float(np.interp(10.0, record["f"], record["psd_out"])),
        "out_band_est_mvrms": math.sqrt(np.sum(record["psd_out"][band]) * (record["f"][1] - record["f"][0])) * 1e3,
    })
    if args.save:
        args.save.parent.mkdir(parents=True, exist_ok=True)
        np.savez(args.save, **{name: record[name] for name in ("t", "vin", "vout", "f", "psd_out")})
        print(f"model: record written to {args.save}", file=sys.stderr)


def _window(params, args):
    print(f"model: {_view(args.parameters)}")
    print(f"model: drawing 32 noise windows of {WINDOW_CLOCKS} clocks at {TESTER_CLOCK_HZ:g} Hz, seed {args.seed}",
          file=sys.stderr)
    readings = noise_windows(params, args.seed) * 1e6
    model = noise_rms(params) * 1e6
    print(ESTIMATE_NOTE)
    values = {"window_s": WINDOW_CLOCKS / TESTER_CLOCK_HZ, "windows": readings.size,
              "window_est_median_uvrms": float(np.median(readings)), "window_est_min_uvrms": float(readings.min()),
              "window_est_max_uvrms": float(readings.max()), "model_uvrms": model}
    channel = _channel_uvrms(args.parameters)
    values["channel_uvrms"] = channel
    values["window_vs_channel_pct"] = 100 * (values["window_est_median_uvrms"] / channel - 1)
    values["model_vs_channel_pct"] = 100 * (model / channel - 1)
    _show(values)


def _view(path):
    view = json.loads(Path(path).read_text()).get("view")
    if not isinstance(view, str):
        raise ModelError(f"{path}: no view")
    return view


def _channel_uvrms(path):
    """The channel's .noise figure that the model bench stored beside the parameters."""
    value = json.loads(Path(path).read_text()).get("figures", {}).get("channel_vn_uvrms")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{path}: no channel_vn_uvrms figure from the channel's .noise")
    return float(value)


if __name__ == "__main__":
    sys.exit(main())
