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


def _settled_window(table):
    """The second half of a transient from the operating point, and the supply current over it (A)."""
    time = table["time"]
    window = (time[-1] / 2, time[-1])
    idd = -measure.average(time, table["i(vdd)"], *window)
    if idd <= 0:
        raise MeasureError(f"the supply delivers {idd:.3g} A, so the bench is wired wrong")
    return window, idd


def op(folder, args):
    table = measure.read_table(folder / "op.dat", ["time", "v(out)", "v(vcm)", "i(vdd)"])
    time = table["time"]
    window, idd = _settled_window(table)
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


SAMPLED_BAND_HZ = (1.0, 1e6)


def sampled_noise(folder, args):
    table = measure.read_table(folder / "sampled_noise.dat", ["frequency", "inoise_spectrum", "onoise_spectrum"])
    freq, inoise, onoise = table["frequency"], table["inoise_spectrum"], table["onoise_spectrum"]
    out_rms = measure.integrated_rms(freq, onoise, *SAMPLED_BAND_HZ)
    in_inband = measure.integrated_rms(freq, inoise, *NOISE_BAND_HZ)

    # refer OUT's whole-band noise to the input through the midband gain
    gain = measure.value_at(freq, onoise / inoise, GAIN_REFERENCE_HZ)
    in_equiv = out_rms / gain
    return {"out_uvrms": out_rms * 1e6, "out_inband_uvrms": measure.integrated_rms(freq, onoise, *NOISE_BAND_HZ) * 1e6,
            "gain_db": 20 * math.log10(gain), "in_equiv_uvrms": in_equiv * 1e6,
            "in_inband_uvrms": in_inband * 1e6, "ratio": in_equiv / in_inband}


SMALL_SIGNAL_STAIRS = 5
COMPRESSION = 0.01


def input_range(folder, args):
    table = measure.read_table(folder / "input_range.dat", ["time", "v(out)", "v(inp)", "v(inn)"])
    time = table["time"]
    last = args.first_edge + args.stairs * args.stair
    if time[-1] < last - 2e-6:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before the last stair ends at {last:g} s")
    if args.stairs <= SMALL_SIGNAL_STAIRS:
        raise MeasureError(f"{args.stairs} stairs leave none beyond the small-signal ones")

    # read OUT and the pads at the end of every stair, just before the next edge
    readings = [args.first_edge + index * args.stair - 2e-6 for index in range(args.stairs + 1)]
    differential = table["v(inp)"] - table["v(inn)"]
    inputs = np.array([measure.value_before(time, differential, at) for at in readings])
    outputs = np.array([measure.value_before(time, table["v(out)"], at) for at in readings])
    steps = np.diff(inputs)
    direction = np.sign(steps[0])
    if direction == 0 or np.any(np.sign(steps) != direction):
        raise MeasureError("the input does not move the same way on every stair")

    # incremental gain of each stair, placed at the stair's middle
    gains = np.diff(outputs) / steps
    middles = (inputs[:-1] + inputs[1:]) / 2 - inputs[0]
    small = (outputs[SMALL_SIGNAL_STAIRS] - outputs[0]) / (inputs[SMALL_SIGNAL_STAIRS] - inputs[0])
    if small <= 0:
        raise MeasureError(f"the small-signal gain is {small:.4g}, so OUT does not follow the input")

    # find where the gain first falls 1 % below the small-signal gain
    floor = (1 - COMPRESSION) * small
    below = np.nonzero(gains < floor)[0]
    if below.size == 0:
        raise MeasureError(f"the gain never falls {100 * COMPRESSION:g} % below {small:.4g} inside the staircase")
    first = int(below[0])
    if first < SMALL_SIGNAL_STAIRS:
        raise MeasureError(f"the gain falls {100 * COMPRESSION:g} % already on stair {first + 1}, among the small-signal ones")
    fraction = (gains[first - 1] - floor) / (gains[first - 1] - gains[first])
    edge = middles[first - 1] + fraction * (middles[first] - middles[first - 1])
    level = float(np.interp(direction * edge, direction * (inputs - inputs[0]), outputs))
    side = "pos" if direction > 0 else "neg"
    return {f"range_{side}_mv": edge * 1e3, f"out_{side}_v": level, "gain_db": 20 * math.log10(small),
            "out_rest_v": outputs[0]}


CM_SHIFT = 10e-3
CM_READING = 100e-6
CM_RAMP_MIN = 20e-3


def cm_range(folder, args):
    names = ["time", "v(out)", "v(vcm)", "v(inp)", "v(inn)", "v(settle)", "v(vdd)"]
    table = measure.read_table(folder / "cm_range.dat", names)
    time, ramp = table["time"], args.ramp_at
    if not time[0] <= ramp - CM_READING or time[-1] <= ramp:
        raise MeasureError(f"the record {time[0]:g} to {time[-1]:g} s does not hold the reading before the ramp at"
                           f" {ramp:g} s and the ramp itself")

    # check that a settle ended before the ramp
    half = _half_supply(table)
    releases = _falls_before(time, table["v(settle)"], half, ramp)
    if not releases:
        raise MeasureError(f"settle never fell before the ramp at {ramp:g} s")

    # take OUT - VCM and the pads' common mode against their levels just before the ramp
    offset = table["v(out)"] - table["v(vcm)"]
    common = (table["v(inp)"] + table["v(inn)"]) / 2
    rest = measure.average(time, offset, ramp - CM_READING, ramp)
    moved = common - measure.average(time, common, ramp - CM_READING, ramp)
    shift = offset - rest
    ramping = time >= ramp
    direction = np.sign(moved[-1])
    if abs(moved[-1]) < CM_RAMP_MIN:
        raise MeasureError(f"the pads' common mode moves by only {moved[-1] * 1e3:.3g} mV over the record")

    # find where OUT - VCM first leaves its level by CM_SHIFT, and the common mode there
    beyond = np.nonzero(ramping & (np.abs(shift) >= CM_SHIFT))[0]
    if beyond.size == 0:
        raise MeasureError(f"OUT - VCM stays within {CM_SHIFT * 1e3:g} mV of its level while the common mode moves"
                           f" by {moved[-1] * 1e3:.4g} mV, so the ramp is too short to find the range")
    first = int(beyond[0])
    if not ramping[first - 1]:
        raise MeasureError(f"OUT - VCM is already {shift[first] * 1e3:.3g} mV off when the ramp starts")
    before, after = abs(shift[first - 1]), abs(shift[first])
    fraction = (CM_SHIFT - before) / (after - before)
    reached = moved[first - 1] + fraction * (moved[first] - moved[first - 1])
    if np.sign(reached) != direction:
        raise MeasureError(f"OUT - VCM leaves its level with the common mode at {reached * 1e3:.3g} mV, on the other"
                           " side of its start from where the ramp goes")
    side = "up" if direction > 0 else "down"
    return {f"cm_{side}_mv": reached * 1e3, "out_shift_mv": shift[first] * 1e3, "rest_mv": rest * 1e3,
            "ramp_mv": moved[-1] * 1e3, "release_to_ramp_ms": (ramp - releases[-1]) * 1e3}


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
    ad = abs(_ac_point(differential, 50.0, "differential")) / 1.0
    acm = abs(_ac_point(common, 50.0, "common-mode")) / 0.5
    if acm == 0:
        raise MeasureError("the common-mode gain is exactly zero, so the circuit is not what was simulated")
    return {"cmrr_db": 20 * math.log10(ad / acm), "ad_db": 20 * math.log10(ad)}


def _ac_point(table, hz, run):
    hits = np.nonzero(np.isclose(table["frequency"], hz))[0]
    if len(hits) != 1:
        raise MeasureError(f"the {run} run has no point at {hz:g} Hz")
    return _complex(table, "v(out)")[hits[0]]


PSRR_POINTS = (("50hz", 50.0), ("1khz", 1e3))


def psrr(folder, args):
    differential = _ac_table(folder, "psrr_differential.dat", ["v(out)"])
    supply = _ac_table(folder, "psrr_supply.dat", ["v(out)"])
    figures = {}
    for label, hz in PSRR_POINTS:
        # both sources are 1 V: between the electrodes, and in series with the supply
        ad = abs(_ac_point(differential, hz, "differential"))
        ripple = abs(_ac_point(supply, hz, "supply"))
        if ripple == 0:
            raise MeasureError(f"the supply gain at {hz:g} Hz is exactly zero, so the ripple never reached the channel")
        figures[f"psrr_{label}_db"] = 20 * math.log10(ad / ripple)
        figures[f"ad_{label}_db"] = 20 * math.log10(ad)
        figures[f"supply_gain_{label}_db"] = 20 * math.log10(ripple)
    return figures


def _step_figures(table, edge, delay, ratio):
    time = table["time"]
    before = edge - 1e-6
    vcm = measure.value_before(time, table["v(vcm)"], before)
    step = measure.value_before(time, table["v(vtest)"], before) - vcm
    expected = -step * ratio
    rest = measure.value_before(time, table["v(out)"], before) - vcm
    return {"err_pct": measure.step_error_pct(time, table["v(out)"], before, delay, expected),
            "tester_step_mv": step * 1e3, "out_offset_mv": abs(rest) * 1e3}


def _half_supply(table):
    return float(np.median(table["v(vdd)"])) / 2


def _falls_before(time, settle, half, at):
    """Every fall of a settle waveform through half the supply before a time, in order."""
    return [fall for fall in measure.crossings(time, settle, half, rising=False) if fall < at]


def tstep(folder, args):
    table = measure.read_table(folder / "tstep.dat", ["time", "v(out)", "v(vcm)", "v(vtest)"])
    return _step_figures(table, args.edge, args.delay, args.ratio)


def tstep_logic(folder, args):
    names = ["time", "v(out)", "v(vcm)", "v(vtest)", "v(vdd)", "v(inj)", "v(settle)"]
    table = measure.read_table(folder / "tstep.dat", names)
    time = table["time"]

    # find the sequencer's first inj edge and the settle release before it, at half the supply
    half = _half_supply(table)
    edge = measure.crossing(time, table["v(inj)"], half, rising=True)
    releases = _falls_before(time, table["v(settle)"], half, edge)
    if not releases:
        raise MeasureError(f"settle never fell before the first inj edge at {edge * 1e3:.4g} ms")
    figures = _step_figures(table, edge, args.delay, args.ratio)
    figures.update({"inj_edge_ms": edge * 1e3, "release_to_edge_ms": (edge - releases[-1]) * 1e3})
    return figures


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


def _zero_bias_resistance(folder, name):
    table = _ac_table(folder, name, ["yb"])
    return measure.resistance_from_admittance(table["frequency"], _complex(table, "yb"))


def pseudores(folder, args):
    resistance = _zero_bias_resistance(folder, "pseudores.dat")
    return {"r_ohm": resistance, "f_low_with_cf_hz": 1 / (2 * math.pi * resistance * 100.2e-15)}


def hold(folder, args):
    resistance = _zero_bias_resistance(folder, "hold.dat")
    return {"r_hold_gohm": resistance * 1e-9, "tau_with_cf_us": resistance * 100.2e-15 * 1e6}


def recovery(folder, args):
    table = measure.read_table(folder / "recovery.dat", ["time", "v(out)", "v(vcm)"])
    time, offset = table["time"], table["v(out)"] - table["v(vcm)"]
    if time[-1] < args.release + 0.5:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before its last check")
    at_4ms = measure.value_before(time, offset, args.release + 4e-3)
    return {"rest_mv": measure.value_before(time, offset, args.step_at) * 1e3, "after_4ms_mv": at_4ms * 1e3,
            "end_mv": offset[-1] * 1e3, "walk_mv": (offset[-1] - at_4ms) * 1e3}


def offset(folder, args):
    table = measure.read_table(folder / "offset.dat", ["time", "v(out)", "v(vcm)"])
    time, offset = table["time"], table["v(out)"] - table["v(vcm)"]
    if time[-1] < args.at:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before {args.at:g} s")
    return {"out_offset_mv": abs(measure.value_before(time, offset, args.at)) * 1e3,
            "out_peak_mv": float(np.max(np.abs(offset[time > args.step_at]))) * 1e3}


def mux_kick(folder, args):
    table = measure.read_table(folder / "mux_kick.dat", ["time", "v(out)", "v(vcm)", "v(sample)"])
    time, offset = table["time"], table["v(out)"] - table["v(vcm)"]
    first = args.kick_at - args.quiet * args.period
    if first - args.window < 0:
        raise MeasureError(f"{args.quiet} quiet periods do not fit before the first kick at {args.kick_at:g} s")
    ends = first + args.period * np.arange(args.quiet + args.kicks + 1) - 1e-6
    if time[-1] < ends[-1]:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before the reading after the last kick")

    # average OUT - VCM over a window before each period's kick time, with the capacitor away
    readings = np.array([measure.average(time, offset, end - args.window, end) for end in ends])
    quiet, kicked = readings[:args.quiet + 1], readings[args.quiet:]

    # The quiet periods' slope is printed, not taken away: OUT wanders by a few uV a period there
    # as the operating point settles, and a fit over five periods added more than it removed.
    drift = np.polyfit(np.arange(len(kicked)), kicked, 1)[0]
    background = np.polyfit(np.arange(len(quiet)), quiet, 1)[0]

    # check that the capacitor arrived where the neighbour left it
    arrival = measure.value_before(time, table["v(sample)"], ends[args.quiet]) - measure.value_before(
        time, table["v(out)"], ends[args.quiet])
    return {"drift_uv": drift * 1e6, "quiet_slope_uv": background * 1e6,
            "walk_uv": (kicked[-1] - kicked[0]) * 1e6, "rest_mv": kicked[0] * 1e3, "arrival_mv": arrival * 1e3}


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


def settle_ctl(folder, args):
    dc = ["pre_a_dc", "pre_n_a_dc", "hold_a_dc", "hold_n_a_dc", "pre_b_dc", "pre_n_b_dc", "hold_b_dc", "hold_n_b_dc"]
    names = ["time", "v(vdd_a)", "v(settle_a)", "v(short_a)", "v(pre_a)", "v(hold_a)", "i(vctl_a)", "i(vctl_b)",
             "v(vdd_c)", "v(pre_c)"] + dc
    table = measure.read_table(folder / "settle_ctl.dat", names)
    time = table["time"]
    vdd = float(np.median(table["v(vdd_a)"]))
    half = vdd / 2
    settle, short, pre, hold = (table[f"v({name}_a)"] for name in ("settle", "short", "pre", "hold"))

    # find the events of the stimulus
    settle_falls = measure.crossings(time, settle, half, rising=False)
    if len(settle_falls) < 3:
        raise MeasureError(f"the bench gives {len(settle_falls)} settle pulses, not three")
    short_rise = measure.crossing(time, short, half, rising=True)
    short_fall = measure.crossing(time, short, half, rising=False, start=short_rise)

    # time the pulses after both short edges
    figures = {}
    for edge, name in ((short_rise, "rise"), (short_fall, "fall")):
        if measure.value_before(time, pre, edge + 5e-6) < half:
            raise MeasureError(f"pre is not high 5 us after the {name} of short")
        figures[f"pulse_{name}_us"] = (measure.crossing(time, pre, half, rising=False, start=edge) - edge) * 1e6

    # time hold from each fall of pre
    holds = {}
    for start, name in ((settle_falls[0], "settle"), (short_rise, "rise"), (short_fall, "fall"),
                        (settle_falls[2], "restart")):
        pre_end = measure.crossing(time, pre, half, rising=False, start=start - 1e-6)
        holds[name] = measure.crossing(time, hold, half, rising=False, start=pre_end) - pre_end
    if measure.crossing(time, hold, half, rising=False, start=settle_falls[1]) < settle_falls[2]:
        raise MeasureError("hold fell before the settle pulse that should have restarted it")
    figures.update({f"hold_{name}_us": value * 1e6 for name, value in holds.items()})
    figures["hold_min_us"] = min(holds.values()) * 1e6
    figures["hold_max_us"] = max(holds.values()) * 1e6

    # read the levels at the operating point
    figures["pre_dc_v"] = max(float(table[name][0]) for name in ("pre_a_dc", "pre_b_dc"))
    figures["hold_dc_v"] = max(float(table[name][0]) for name in ("hold_a_dc", "hold_b_dc"))
    figures["pre_n_dc_v"] = min(float(table[name][0]) for name in ("pre_n_a_dc", "pre_n_b_dc"))
    figures["hold_n_dc_v"] = min(float(table[name][0]) for name in ("hold_n_a_dc", "hold_n_b_dc"))

    # take the idle current from the end of the record
    window = (time[-1] - 0.1 * (time[-1] - settle_falls[2]), time[-1])
    if measure.value_before(time, hold, window[0]) > half:
        raise MeasureError("hold is still high in the idle window")
    figures["idle_na"] = -measure.average(time, table["i(vctl_a)"], *window) * 1e9
    figures["idle_short_high_na"] = -measure.average(time, table["i(vctl_b)"], *window) * 1e9

    # check pre after the power-up ramp
    powered = measure.crossing(time, table["v(vdd_c)"], 0.95 * vdd, rising=True)
    keep = (time >= powered) & (time <= powered + 100e-6)
    if keep.sum() < 3:
        raise MeasureError("too few points after the power-up ramp")
    figures["powerup_pre_v"] = float(table["v(pre_c)"][keep].min())
    return figures


def follower(folder, args):
    outs = [f"v(out_{index})" for index in range(1, 5)]
    names = ["time", "v(vdd_f)", "v(vcm)", *outs, "v(out_l)", "i(vfol_load)"]
    table = measure.read_table(folder / "follower.dat", names)
    time, vcm = table["time"], table["v(vcm)"]
    enable, load = args.enable_at, args.load_at
    target = measure.value_before(time, vcm, load - 1e-6)

    # time the approach from 0 V and from vdd, 120 pF then 10 pF
    figures = {}
    peaks = {"120p": 0, "10p": 0}
    for vector, load_name, start_name in zip(outs, ("120p", "120p", "10p", "10p"), ("0v", "vdd", "0v", "vdd")):
        out = table[vector]
        step = target - measure.value_before(time, out, enable)
        if abs(step) < 0.1:
            raise MeasureError(f"{vector} starts only {step * 1e3:.1f} mV from VCM, so the bench did not precharge it")
        settled = measure.settle_time(time[time <= load], out[time <= load], target, 5e-3, start=enable)
        figures[f"settle_{start_name}_{load_name}_us"] = settled * 1e6
        peaks[load_name] = max(peaks[load_name], measure.ringing_peaks(time, out, enable, load, step))
    figures["peaks_120p"] = peaks["120p"]
    figures["peaks_10p"] = peaks["10p"]

    # hold VCM against the OTA's idle output stage
    out = table["v(out_l)"]
    errors = {}
    for name, at in (("idle", load), ("source", args.sink_at), ("sink", time[-1])):
        errors[name] = (measure.value_before(time, out, at - 1e-6) - measure.value_before(time, vcm, at - 1e-6)) * 1e3
    figures.update({f"err_{name}_mv": value for name, value in errors.items()})
    figures["err_mv"] = max(abs(value) for value in errors.values())

    # take the supply current on and off
    supply = -table["i(vfol_load)"]
    figures["idd_on_ua"] = measure.average(time, supply, load - 0.5 * (load - enable), load) * 1e6
    figures["idd_off_na"] = measure.average(time, supply, 0.1 * enable, 0.9 * enable) * 1e9
    return figures


def follower_off(folder, args):
    sweep = measure.read_table(folder / "follower_leak.dat", ["v-sweep", "v(vdd_f)", "i(vforce)", "i(vfol)"])
    out, vdd = sweep["v-sweep"], float(np.median(sweep["v(vdd_f)"]))
    keep = (out >= 0.05 - 1e-9) & (out <= vdd - 0.1 + 1e-9)
    if keep.sum() < 10 or out[keep].max() < vdd - 0.11:
        raise MeasureError(f"the sweep does not cover 0.05 V to vdd - 0.1 V ({vdd - 0.1:.3f} V)")
    leak = sweep["i(vforce)"][keep]
    cap = measure.read_table(folder / "follower_cap.dat", ["frequency", "current_real", "current_imag"])
    farads = np.abs(cap["current_imag"]) / (2 * math.pi * cap["frequency"])
    return {"leak_pa": float(np.abs(leak).max()) * 1e12, "leak_at_v": float(out[keep][np.argmax(np.abs(leak))]),
            "out_cap_ff": float(farads.mean()) * 1e15,
            "idd_off_na": float(np.abs(sweep["i(vfol)"][keep]).max()) * 1e9}


def seq_cells(folder, args):
    names = ["time", "v(vdd)", "v(clk)", "v(rst_n)", "v(test_en)", "v(settle_host)", "v(short)", "v(inj)",
             "v(settle)", "v(noise_win)", "i(vdd)"]
    table = measure.read_table(folder / "seq_cells.dat", names)
    time = table["time"]
    half = _half_supply(table)
    settle, short = table["v(settle)"], table["v(short)"]

    # find the stimulus edges
    release = measure.crossing(time, table["v(rst_n)"], half, rising=True)
    test = measure.crossing(time, table["v(test_en)"], half, rising=True, start=release)
    host_rise = measure.crossing(time, table["v(settle_host)"], half, rising=True)
    host_fall = measure.crossing(time, table["v(settle_host)"], half, rising=False, start=host_rise)
    if host_fall > release:
        raise MeasureError("the host settle pulse does not end in reset")
    clock = measure.crossings(time, table["v(clk)"], half, rising=True)

    # hold every output low in reset, and pass the host's settle
    in_reset = time < release
    figures = {"reset_high_mv": max(float(table[name][in_reset].max()) for name in
                                    ("v(short)", "v(inj)", "v(noise_win)")) * 1e3}
    settle_rise = measure.crossing(time, settle, half, rising=True)
    settle_fall = measure.crossing(time, settle, half, rising=False, start=settle_rise)
    if settle_fall > release:
        raise MeasureError("settle stays high in reset after the host settle falls")
    figures["host_delay_ns"] = (settle_rise - host_rise) * 1e9
    figures["host_release_ns"] = (settle_fall - host_fall) * 1e9

    # time short and the settle pulse after test_en
    short_rise = measure.crossing(time, short, half, rising=True, start=test)
    pulse_rise = measure.crossing(time, settle, half, rising=True, start=test)
    figures["short_delay_us"] = (short_rise - test) * 1e6
    figures["pulse_start_ns"] = (pulse_rise - short_rise) * 1e9
    if measure.value_before(time, settle, time[-1]) < half:
        raise MeasureError("settle falls before the end of the record, well inside its pulse")

    # take the supply current over whole clock periods, idle and counting
    idle = [edge for edge in clock if release < edge < test]
    counting = [edge for edge in clock if edge > short_rise]
    if len(idle) < 2 or len(counting) < 2:
        raise MeasureError("no whole clock period idle before test_en or counting after short rises")
    figures["idle_ua"] = -measure.average(time, table["i(vdd)"], idle[-2], idle[-1]) * 1e6
    figures["count_ua"] = -measure.average(time, table["i(vdd)"], counting[0], counting[1]) * 1e6
    return figures


def seq_cosim(folder, args):
    table = measure.read_table(folder / "seq_cosim.dat",
                               ["time", "v(vdd)", "v(test_en)", "v(short)", "v(inj)", "v(settle)", "v(noise_win)"])
    time = table["time"]
    half = _half_supply(table)

    # time short, the settle pulse and the first inj edge after test_en
    test = measure.crossing(time, table["v(test_en)"], half, rising=True)
    short_rise = measure.crossing(time, table["v(short)"], half, rising=True, start=test)
    pulse_rise = measure.crossing(time, table["v(settle)"], half, rising=True, start=test)
    pulse_fall = measure.crossing(time, table["v(settle)"], half, rising=False, start=pulse_rise)
    inj_rise = measure.crossing(time, table["v(inj)"], half, rising=True, start=test)
    if inj_rise < pulse_fall:
        raise MeasureError("inj rises inside the settle pulse")
    if float(table["v(noise_win)"].max()) > half:
        raise MeasureError("noise_win rises although gain_only is high")
    return {"short_delay_us": (short_rise - test) * 1e6, "pulse_us": (pulse_fall - pulse_rise) * 1e6,
            "inj_delay_ms": (inj_rise - pulse_fall) * 1e3}


ARRAY_CHANNELS = 4
GAIN_TARGET_DB = 40.0
CROSSTALK_HZ = (10.0, 50.0)


def _array_outs():
    return [f"v(out{channel})" for channel in range(ARRAY_CHANNELS)]


def array_ac(folder, args):
    outs = _array_outs()
    gains, crosstalk = [], []
    for driven in range(ARRAY_CHANNELS):
        table = _ac_table(folder, f"array_ac_{driven}.dat", outs)
        freq = table["frequency"]
        responses = [_complex(table, out) for out in outs]
        gains.append(measure.gain_db(freq, responses[driven], GAIN_REFERENCE_HZ))

        # the quiet channels against the driven one, at each frequency
        for hz in CROSSTALK_HZ:
            own = measure.gain_db(freq, responses[driven], hz)
            crosstalk += [measure.gain_db(freq, responses[other], hz) - own
                          for other in range(ARRAY_CHANNELS) if other != driven]
    if not all(math.isfinite(value) for value in gains + crosstalk):
        raise MeasureError("a channel's response is zero or not a number")
    worst = max(gains, key=lambda gain: abs(gain - GAIN_TARGET_DB))
    return {"gain_worst_db": worst, "gain_spread_db": max(gains) - min(gains), "crosstalk_db": max(crosstalk),
            **{f"gain{channel}_db": gain for channel, gain in enumerate(gains)}}


ARRAY_RAIL_SWING = 0.2
ARRAY_RAIL_HEADROOM = 0.15
ARRAY_AFTER_HOLD = 200e-6
# Read each slot 2 us before it ends: its gate starts to open 0.5 us before the slot ends, and
# until then OUT and the ADC's capacitor are one node, so this is the level that the ADC samples.
MUX_READ_EARLY = 2e-6


def _signed_worst(values):
    """The value farthest from zero, with its sign."""
    values = np.asarray(values, dtype=float).ravel()
    return float(values[np.argmax(np.abs(values))])


def array_settle(folder, args):
    hold = "v(xdut.xcore0.hold)"
    outs = _array_outs()
    table = measure.read_table(folder / "array_settle.dat", ["time", "v(vcm)", hold, *outs])
    time, vcm = table["time"], table["v(vcm)"]
    if not time[0] < args.step_at < args.release < time[-1]:
        raise MeasureError(f"the step at {args.step_at:g} s and the release at {args.release:g} s do not lie in order"
                           f" inside the record {time[0]:g} to {time[-1]:g} s")

    # check that the step railed OUT0 before settle0
    railing = (time > args.step_at) & (time < args.release)
    swing = float(np.max(np.abs(table["v(out0)"] - vcm)[railing])) if railing.any() else 0.0
    if swing < ARRAY_RAIL_SWING:
        raise MeasureError(f"OUT0 moved at most {swing * 1e3:.3g} mV from VCM after the step, so channel 0 never railed")

    # find where channel 0's hold lets go
    high = measure.value_before(time, table[hold], args.release)
    if high < 0.5:
        raise MeasureError(f"channel 0's hold is at {high:.3g} V when settle0 falls, so it was never asserted")
    hold_end = measure.crossing(time, table[hold], high / 2, rising=False, start=args.release)
    judged_to = hold_end + ARRAY_AFTER_HOLD
    if time[-1] < judged_to:
        raise MeasureError(f"the run ends at {time[-1]:g} s, less than {ARRAY_AFTER_HOLD * 1e6:g} us after the hold at"
                           f" {hold_end:g} s")

    # compare each quiet OUT with its level just before the step
    judged = (time >= args.step_at) & (time <= judged_to)
    changes = {}
    for channel in range(1, ARRAY_CHANNELS):
        offset = table[f"v(out{channel})"] - vcm
        changes[channel] = _signed_worst(offset[judged] - measure.value_before(time, offset, args.step_at))
    return {"isolation_mv": max(abs(change) for change in changes.values()) * 1e3,
            **{f"change{channel}_mv": change * 1e3 for channel, change in changes.items()},
            "out0_swing_mv": swing * 1e3, "hold_us": (hold_end - args.release) * 1e6}


def array_mux(folder, args):
    outs = _array_outs()
    table = measure.read_table(folder / "array_mux.dat", ["time", "v(vcm)", "v(vdd)", "v(sample)", *outs])
    time = table["time"]
    if args.rounds < 2:
        raise MeasureError(f"{args.rounds} rounds show no trend; give at least two")
    last = args.kick_at + ARRAY_CHANNELS * args.rounds * args.slot - MUX_READ_EARLY
    if time[-1] < last:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before the last slot's reading at {last:g} s")
    offsets = [table[out] - table["v(vcm)"] for out in outs]
    before = args.kick_at - MUX_READ_EARLY

    # check that OUT0 sits at its upper rail before the first slot
    headroom = measure.value_before(time, table["v(vdd)"] - table["v(out0)"], before)
    if headroom > ARRAY_RAIL_HEADROOM:
        raise MeasureError(f"OUT0 sits {headroom * 1e3:.3g} mV below VDD before the first slot, so channel 0 is not"
                           " overloaded")

    # check that the capacitor carried OUT0's level on to out1
    arrival = measure.value_before(time, table["v(sample)"] - table["v(out1)"], args.kick_at + args.slot)
    if arrival < measure.value_before(time, offsets[0], before) / 2:
        raise MeasureError(f"the capacitor reached out1 only {arrival * 1e3:.3g} mV above it, so it never sampled OUT0")

    # read every idle channel at the end of each of its slots, against its level before the first
    idle = range(1, ARRAY_CHANNELS)
    references = [measure.value_before(time, offsets[channel], before) for channel in idle]
    deviations = np.array([[measure.value_before(time, offsets[channel],
                                                 args.kick_at + (ARRAY_CHANNELS * turn + channel + 1) * args.slot
                                                 - MUX_READ_EARLY) - reference
                            for channel, reference in zip(idle, references)] for turn in range(args.rounds)])
    return {"deviation_mv": _signed_worst(deviations) * 1e3,
            "first_round_mv": _signed_worst(deviations[0]) * 1e3, "last_round_mv": _signed_worst(deviations[-1]) * 1e3,
            "last_step_uv": _signed_worst(deviations[-1] - deviations[-2]) * 1e6,
            **{f"rest{channel}_mv": reference * 1e3 for channel, reference in zip(idle, references)},
            "out0_headroom_mv": headroom * 1e3, "arrival_mv": arrival * 1e3}


def array_op(folder, args):
    diodes = [f"vbn{channel}" for channel in range(ARRAY_CHANNELS)]
    table = measure.read_table(folder / "array_op.dat", ["time", "i(vdd)", "v(vcm)", *_array_outs(), *diodes])
    time = table["time"]
    window, idd = _settled_window(table)

    # check that every core draws its own vbn current
    vcm = measure.average(time, table["v(vcm)"], *window)
    figures = {"idd_ua": idd * 1e6, "vcm_v": vcm}
    for channel, diode in enumerate(diodes):
        current = measure.average(time, table[diode], *window)
        if current <= 0:
            raise MeasureError(f"core {channel}'s vbn diode carries {current:.3g} A, so the core is not biased")
        figures[f"vbn{channel}_na"] = current * 1e9
    offsets = [measure.average(time, table[out], *window) - vcm for out in _array_outs()]
    figures["out_offset_worst_mv"] = _signed_worst(offsets) * 1e3
    return figures


ARRAY_BIAS_LINES = ("vbn", "vps")
START_LEVEL_V = 0.05


def array_startup(folder, args):
    channels = range(ARRAY_CHANNELS)
    biases = ["vbp"] + [f"{line}{channel}" for channel in channels for line in ARRAY_BIAS_LINES]
    waves = {f"out{channel}": f"v(out{channel})" for channel in channels}
    waves.update({"vcm": "v(vcm)", "idd": "i(vdd)", **{bias: bias for bias in biases}})
    table = measure.read_table(folder / "array_startup.dat",
                               ["time", "v(vdd)", *waves.values(), *[f"{name}_final" for name in waves]])
    time = table["time"]

    # check that the run starts from 0 V
    for vector in ["v(vdd)", "v(vcm)", *_array_outs()]:
        if abs(table[vector][0]) > START_LEVEL_V:
            raise MeasureError(f"{vector} starts at {table[vector][0]:.3g} V, so the run did not start from 0 V")

    # time each waveform into its band around the final operating point
    times = {}
    for name, vector in waves.items():
        final = float(table[f"{name}_final"][0])
        if name.startswith("out"):
            tolerance = 10e-3
        elif final == 0:
            raise MeasureError(f"the final value of {name} is zero, so the circuit is not biased")
        else:
            tolerance = 0.02 * abs(final)
        try:
            times[name] = measure.settle_time(time, table[vector], final, tolerance)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None

    figures = {"settle_us": max(times.values()) * 1e6, "out_us": max(times[f"out{c}"] for c in channels) * 1e6,
               "vcm_us": times["vcm"] * 1e6, "idd_us": times["idd"] * 1e6, "vbp_us": times["vbp"] * 1e6}
    for channel in channels:
        figures[f"out{channel}_us"] = times[f"out{channel}"] * 1e6
        figures[f"bias{channel}_us"] = max(times[f"{line}{channel}"] for line in ARRAY_BIAS_LINES) * 1e6
    return figures


def array_tstep(folder, args):
    settles = [f"v(settle{channel})" for channel in range(ARRAY_CHANNELS)]
    table = measure.read_table(folder / "array_tstep.dat",
                               ["time", *_array_outs(), "v(vcm)", "v(vtest)", "v(vdd)", "v(inj)", *settles])
    time = table["time"]

    # find the sequencer's first inj edge at half the supply
    half = _half_supply(table)
    edge = measure.crossing(time, table["v(inj)"], half, rising=True)

    # judge each channel's OUT against VCM, after its own settle was released
    errors, offsets, releases = [], [], []
    figures = {}
    for channel, settle in enumerate(settles):
        falls = _falls_before(time, table[settle], half, edge)
        if not falls:
            raise MeasureError(f"settle{channel} never fell before the first inj edge at {edge * 1e3:.4g} ms")
        single = {"time": time, "v(out)": table[f"v(out{channel})"], "v(vcm)": table["v(vcm)"],
                  "v(vtest)": table["v(vtest)"]}
        step = _step_figures(single, edge, args.delay, args.ratio)
        errors.append(step["err_pct"])
        offsets.append(step["out_offset_mv"])
        releases.append(edge - falls[-1])
        figures[f"err{channel}_pct"] = step["err_pct"]
    figures.update({"err_pct": _signed_worst(errors), "out_offset_mv": max(offsets),
                    "tester_step_mv": step["tester_step_mv"], "inj_edge_ms": edge * 1e3,
                    "release_to_edge_ms": min(releases) * 1e3})
    return figures


BENCHES = {"op": op, "ac": ac, "array_ac": array_ac, "array_op": array_op, "array_startup": array_startup, "array_tstep": array_tstep, "noise": noise, "sampled_noise": sampled_noise, "input_range": input_range, "cm_range": cm_range,
           "loop": loop, "cmrr": cmrr, "psrr": psrr, "tstep": tstep, "tstep_logic": tstep_logic, "tran": tran, "pulse": pulse, "startup": startup,
           "pseudores": pseudores, "hold": hold,
           "recovery": recovery, "offset": offset, "mux_kick": mux_kick, "distortion": distortion, "peak": peak,
           "settle_ctl": settle_ctl,
           "follower": follower, "follower_off": follower_off, "seq_cells": seq_cells,
           "seq_cosim": seq_cosim, "array_settle": array_settle, "array_mux": array_mux}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jerlo.post", description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", type=Path, default=None, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--edge", type=float, default=4.658e-3, help="tstep: time of the inj edge, s")
    parser.add_argument("--delay", type=float, default=2e-3, help="tstep: time after the edge, s")
    parser.add_argument("--ratio", type=float, default=1.0, help="tstep: Ctest/Cf as designed")
    parser.add_argument("--input", type=float, default=1e-3, help="tran: differential input amplitude, V")
    parser.add_argument("--step-at", type=float, default=300e-6, help="pulse, recovery: time of the input step, s")
    parser.add_argument("--at", type=float, default=9.5e-3, help="offset: time of the check, s")
    parser.add_argument("--release", type=float, default=2.6e-3, help="recovery: time settle falls, s")
    parser.add_argument("--kick-at", type=float, default=1.5e-3, help="pulse, mux_kick: time of the (first) ADC connection, s")
    parser.add_argument("--kick", type=float, default=50e-3, help="pulse: precharge distance of the ADC, V")
    parser.add_argument("--period", type=float, default=200e-6, help="mux_kick: time between kicks, s")
    parser.add_argument("--kicks", type=int, default=10, help="mux_kick: number of kicks")
    parser.add_argument("--quiet", type=int, default=5, help="mux_kick: quiet periods read before the first kick")
    parser.add_argument("--window", type=float, default=60e-6, help="mux_kick: averaging window of each reading, s")
    parser.add_argument("--first-edge", type=float, default=100e-6, help="input_range: time of the first stair edge, s")
    parser.add_argument("--stair", type=float, default=100e-6, help="input_range: time between stair edges, s")
    parser.add_argument("--stairs", type=int, default=80, help="input_range: number of stairs")
    parser.add_argument("--ramp-at", type=float, default=1.7e-3, help="cm_range: start of the common-mode ramp, s")
    parser.add_argument("--enable-at", type=float, default=10e-6, help="follower: time of the en edge, s")
    parser.add_argument("--load-at", type=float, default=150e-6, help="follower: time the OTA load starts sourcing, s")
    parser.add_argument("--sink-at", type=float, default=250e-6, help="follower: time the OTA load turns to sinking, s")
    parser.add_argument("--slot", type=float, default=125e-6, help="array_mux: time each OUT holds the ADC's capacitor, s")
    parser.add_argument("--rounds", type=int, default=8, help="array_mux: rounds of the four slots")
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
