"""Jerlo bench figures from the files that each deck writes."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from jerlo import measure
from jerlo.measure import MeasureError

GAIN_REFERENCE_HZ = 10.0
NOISE_BAND_HZ = (1.0, 200.0)


def _complex(table, name):
    return table[f"real({name})"] + 1j * table[f"imag({name})"]


def _ac_table(folder, name, vectors):
    needed = ["frequency"] + [f"{part}({vector})" for vector in vectors for part in ("real", "imag")]
    return measure.read_table(folder / name, needed)


def op(folder, args):
    table = measure.read_table(folder / "op.dat", ["time", "v(out)", "v(vcm)", "i(vdd)"])
    time = table["time"]
    window = (time[-1] / 2, time[-1])
    idd = -measure.average(time, table["i(vdd)"], *window)
    if idd <= 0:
        raise MeasureError(f"the supply delivers {idd:.3g} A, so the bench is wired wrong")
    return {"idd_ua": idd * 1e6,
            "out_v": measure.average(time, table["v(out)"], *window),
            "vcm_v": measure.average(time, table["v(vcm)"], *window)}


def ac(folder, args):
    table = _ac_table(folder, "ac.dat", ["v(out)"])
    freq, response = table["frequency"], _complex(table, "v(out)")
    low, high, bound = measure.band_edges(freq, response, GAIN_REFERENCE_HZ)
    if bound:
        print(f"note: the response is within 3 dB at {low:g} Hz, the first point, so f_low_hz is an upper bound")
    return {"gain_db": measure.gain_db(freq, response, GAIN_REFERENCE_HZ), "f_low_hz": low, "f_high_hz": high}


def noise(folder, args):
    table = measure.read_table(folder / "noise.dat", ["frequency", "inoise_spectrum"])
    rms = measure.integrated_rms(table["frequency"], table["inoise_spectrum"], *NOISE_BAND_HZ)
    return {"vn_uvrms": rms * 1e6}


def loop(folder, args):
    vectors = ["v(out)", "i(vprobe)"]
    voltage = _ac_table(folder, "loop_voltage.dat", vectors)
    current = _ac_table(folder, "loop_current.dat", vectors)
    if not np.array_equal(voltage["frequency"], current["frequency"]):
        raise MeasureError("the two probe runs have different frequencies")
    gain = measure.tian_loop(_complex(voltage, "v(out)"), _complex(voltage, "i(vprobe)"),
                             _complex(current, "v(out)"), _complex(current, "i(vprobe)"))
    freq = voltage["frequency"]
    level = np.abs(gain)
    crossing = freq[int(np.argmax(level < 1))] if np.any(level < 1) else math.nan
    return {"pm_deg": measure.phase_margin(freq, gain), "crossover_hz": crossing,
            "loop_10hz_db": measure.gain_db(freq, gain, max(GAIN_REFERENCE_HZ, freq[0]))}


def cmrr(folder, args):
    differential = _ac_table(folder, "cmrr_differential.dat", ["v(out)"])
    common = _ac_table(folder, "cmrr_common.dat", ["v(out)"])
    # differential input is 1 V between the electrodes, common mode 0.5 V on both
    ad = abs(_at_50_hz(differential)) / 1.0
    acm = abs(_at_50_hz(common)) / 0.5
    if acm == 0:
        raise MeasureError("the common-mode gain is exactly zero, so the circuit is not what was simulated")
    return {"cmrr_db": 20 * math.log10(ad / acm), "ad_db": 20 * math.log10(ad)}


def _at_50_hz(table):
    hits = np.nonzero(np.isclose(table["frequency"], 50.0))[0]
    if len(hits) != 1:
        raise MeasureError("a CMRR run has no point at 50 Hz")
    return _complex(table, "v(out)")[hits[0]]


def tstep(folder, args):
    table = measure.read_table(folder / "tstep.dat", ["time", "v(out)", "v(vcm)", "v(vtest)"])
    time = table["time"]
    before = args.edge - 1e-6
    vcm = measure.value_before(time, table["v(vcm)"], before)
    step = measure.value_before(time, table["v(vtest)"], before) - vcm
    expected = -step * args.ratio
    rest = measure.value_before(time, table["v(out)"], before) - vcm
    return {"err_pct": measure.step_error_pct(time, table["v(out)"], before, args.delay, expected),
            "tester_step_mv": step * 1e3, "out_offset_mv": abs(rest) * 1e3}


def tran(folder, args):
    table = measure.read_table(folder / "tran.dat", ["time", "v(out)"])
    amplitude = measure.sine_amplitude(table["time"], table["v(out)"], 10.0, [50.0], periods=2)
    common = measure.sine_amplitude(table["time"], table["v(out)"], 50.0, [10.0], periods=10)
    return {"gain_db": 20 * math.log10(amplitude / args.input), "cm50_out_mv": common * 1e3}


def pulse(folder, args):
    table = measure.read_table(folder / "pulse.dat", ["time", "v(out)"])
    time, out = table["time"], table["v(out)"]
    step_at, kick_at = args.step_at, args.kick_at
    step = measure.value_before(time, out, kick_at - 0.12e-3) - measure.value_before(time, out, step_at)
    step_peaks = measure.ringing_peaks(time, out, step_at, kick_at - 0.12e-3, step)
    kick_peaks = measure.ringing_peaks(time, out, kick_at, time[-1], args.kick)
    return {"peaks": max(step_peaks, kick_peaks), "peaks_step": step_peaks, "peaks_kick": kick_peaks,
            "step_mv": step * 1e3}


def startup(folder, args):
    names = ["time", "v(out)", "v(vcm)", "i(vdd)", "out_final", "vcm_final", "idd_final"]
    table = measure.read_table(folder / "startup.dat", names)
    time = table["time"]
    finals = {name: float(table[f"{name}_final"][0]) for name in ("out", "vcm", "idd")}
    times = {
        "out": measure.settle_time(time, table["v(out)"], finals["out"], 10e-3),
        "vcm": measure.settle_time(time, table["v(vcm)"], finals["vcm"], 0.02 * abs(finals["vcm"])),
        "idd": measure.settle_time(time, table["i(vdd)"], finals["idd"], 0.02 * abs(finals["idd"])),
    }
    figures = {f"{name}_us": value * 1e6 for name, value in times.items()}
    figures["settle_us"] = max(times.values()) * 1e6
    return figures


def pseudores(folder, args):
    table = _ac_table(folder, "pseudores.dat", ["yb"])
    resistance = measure.resistance_from_admittance(table["frequency"], _complex(table, "yb"))
    return {"r_ohm": resistance, "f_low_with_cf_hz": 1 / (2 * math.pi * resistance * 100.2e-15)}


def recovery(folder, args):
    figures = {}
    for run in ("settle", "plain"):
        table = measure.read_table(folder / f"recovery_{run}.dat", ["time", "v(out)", "v(vcm)"])
        time, out, vcm = table["time"], table["v(out)"], table["v(vcm)"]
        rest = measure.value_before(time, out, 0.9e-3)
        figures[f"out_{run}_end_mv"] = (out[-1] - vcm[-1]) * 1e3
        figures[f"out_{run}_shift_mv"] = (out[-1] - rest) * 1e3
    return figures


def distortion(folder, args):
    table = measure.read_table(folder / "tran.dat", ["time", "v(out)"])
    time, out = table["time"], table["v(out)"]
    harmonics = [10.0 * order for order in range(2, 6)]
    fundamental = measure.sine_amplitude(time, out, 10.0, harmonics, periods=2)
    rest = [measure.sine_amplitude(time, out, tone, [10.0] + [h for h in harmonics if h != tone], periods=2)
            for tone in harmonics]
    return {"out_vpp": 2 * fundamental, "gain_db": 20 * math.log10(fundamental / args.input),
            "thd_pct": 100 * math.sqrt(sum(value ** 2 for value in rest)) / fundamental}


def peak(folder, args):
    table = measure.read_table(folder / "peak.dat", ["time", "v(out)"])
    time, out = table["time"], table["v(out)"]
    rest = measure.value_before(time, out, 0.12)
    return {"peak_mv": (out.max() - rest) * 1e3, "gain_db": 20 * math.log10((out.max() - rest) / 4e-3),
            "baseline_shift_mv": (measure.value_before(time, out, 0.45) - rest) * 1e3}


BENCHES = {"op": op, "ac": ac, "noise": noise, "loop": loop, "cmrr": cmrr,
           "tstep": tstep, "tran": tran, "pulse": pulse, "startup": startup, "pseudores": pseudores,
           "recovery": recovery, "distortion": distortion, "peak": peak}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jerlo.post", description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", type=Path, default=None, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--edge", type=float, default=4.658e-3, help="tstep: time of the inj edge, s")
    parser.add_argument("--delay", type=float, default=2e-3, help="tstep: time after the edge, s")
    parser.add_argument("--ratio", type=float, default=1.0, help="tstep: Ctest/Cf as designed")
    parser.add_argument("--input", type=float, default=1e-3, help="tran: differential input amplitude, V")
    parser.add_argument("--step-at", type=float, default=300e-6, help="pulse: time of the input step, s")
    parser.add_argument("--kick-at", type=float, default=1.5e-3, help="pulse: time of the ADC connection, s")
    parser.add_argument("--kick", type=float, default=50e-3, help="pulse: precharge distance of the ADC, V")
    args = parser.parse_args(argv)
    folder = args.dir or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        parser.error("give --dir or set SIGNOFF_DIR")
    print(f"{args.bench}: reading {folder}", file=sys.stderr)
    try:
        figures = BENCHES[args.bench](folder, args)
    except MeasureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
