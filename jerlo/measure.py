"""Jerlo waveform and spectrum measurements."""

import math
from pathlib import Path

import numpy as np

_trapezoid = getattr(np, "trapezoid", None) or np.trapz


class MeasureError(Exception):
    """A measurement that cannot give a figure."""


# reading

def read_table(path, needed=()):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = [name.lower() for name in lines[0].split()]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: the first line is no header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields under {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    table = {}
    for column, name in enumerate(names):
        table.setdefault(name, data[:, column])
    missing = [name for name in needed if name.lower() not in table]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return table


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _increasing(x, what):
    x = np.asarray(x, dtype=float)
    if x.size < 2 or np.any(np.diff(x) <= 0):
        raise MeasureError(f"{what} must rise strictly over at least two points")
    return x


# frequency response

def value_at(freq, values, target):
    """Interpolate a real quantity at one frequency, on a log frequency axis."""
    freq = _increasing(freq, "frequency")
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"{target} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(math.log10(target), np.log10(freq), values))


def gain_db(freq, response, target):
    """Gain in dB at one frequency from a complex response."""
    return value_at(freq, 20 * np.log10(np.abs(response)), target)


def _interpolate(freq, level, left, right):
    """Log-interpolated frequency where level passes zero between two neighbouring points."""
    fraction = level[left] / (level[left] - level[right])
    return 10 ** (math.log10(freq[left]) + fraction * math.log10(freq[right] / freq[left]))


def band_edges(freq, response, reference):
    """Lower and upper -3 dB edges about the gain at the reference frequency.

    Returns (f_low, f_high, low_is_bound). Where the response is still within 3 dB at the first
    point, f_low is that frequency and low_is_bound is True: the edge lies below the sweep.
    """
    freq = _increasing(freq, "frequency")
    level = 20 * np.log10(np.abs(response)) - gain_db(freq, response, reference) + 3.0103
    middle = min(int(np.searchsorted(freq, reference)), len(freq) - 1)
    if level[middle] < 0:
        raise MeasureError("the response at the reference frequency is not the passband")

    # scan upwards for the upper edge
    f_high = next((_interpolate(freq, level, index, index + 1) for index in range(middle, len(freq) - 1)
                   if level[index + 1] < 0), None)
    if f_high is None:
        raise MeasureError("no upper -3 dB edge inside the sweep")

    # scan downwards for the lower edge
    f_low = next((_interpolate(freq, level, index - 1, index) for index in range(middle, 0, -1)
                  if level[index - 1] < 0), None)
    if f_low is None:
        return float(freq[0]), f_high, True
    return f_low, f_high, False


def phase_margin(freq, loop):
    """Worst phase margin in degrees over every unity crossing of a complex loop gain.

    The loop gain is T as defined for negative feedback (the return ratio), so a stable loop
    with T large at low frequency has a phase near 0 degrees there.
    """
    freq = _increasing(freq, "frequency")
    loop = np.asarray(loop, dtype=complex)
    if abs(loop[0]) <= 1:
        raise MeasureError("the loop gain is below unity at the first frequency")
    level = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"the loop gain starts at {phase[0]:.0f} degrees, which is not negative feedback")
    margins = []
    for index in range(len(freq) - 1):
        if (level[index] >= 0) != (level[index + 1] >= 0):
            fraction = level[index] / (level[index] - level[index + 1])
            at = phase[index] + fraction * (phase[index + 1] - phase[index])
            margins.append(180 + at)
    if not margins:
        raise MeasureError("the loop gain never crosses unity inside the sweep")
    return float(min(margins))


def tian_loop(v1, i1, v2, i2):
    """Loop gain from the two runs of a Tian probe.

    The probe is a voltage source with its + node on the load side (Vprobe load drain) and a
    current source that pushes into the load side (Iprobe 0 load). Run 1 drives the voltage
    source with 1 V and run 2 the current source with 1 A; each reads the load-side voltage
    (v1, v2) and ngspice's current through the voltage source (i1, i2).
    """
    v1, i1, v2, i2 = (np.asarray(value, dtype=complex) for value in (v1, i1, v2, i2))
    d = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    return -1 / (1 - 1 / d)


# noise

def integrated_rms(freq, density, low, high):
    """RMS of a density in V/sqrt(Hz) between two frequencies, trapezoidal on the power.

    The band's ends may fall between points or up to 1 % beyond the sweep, where the power
    density is interpolated or extended on log axes.
    """
    freq = _increasing(freq, "frequency")
    density = np.asarray(density, dtype=float)
    if np.any(density <= 0):
        raise MeasureError("a noise density is zero or negative")
    if low < freq[0] / 1.01 or high > freq[-1] * 1.01 or low >= high:
        raise MeasureError(f"the band {low:g} to {high:g} Hz is not inside the sweep")
    power = np.log(density ** 2)
    inside = (freq > low) & (freq < high)
    grid = np.concatenate([[low], freq[inside], [high]])
    slope = np.interp(np.log(grid), np.log(freq), power, left=np.nan, right=np.nan)
    for index, at in ((0, low), (-1, high)):
        if np.isnan(slope[index]):
            ends = slice(0, 2) if index == 0 else slice(-2, None)
            fit = np.polyfit(np.log(freq[ends]), power[ends], 1)
            slope[index] = np.polyval(fit, np.log(at))
    return float(math.sqrt(_trapezoid(np.exp(slope), grid)))


BOLTZMANN = 1.380649e-23


def pseudoresistor_noise_rms(resistance, cin, temp_c, low, high):
    """Input-referred noise of a resistor R on the input node, above its corner.

    The density 4kT/(4 pi^2 R Cin^2 f^2) integrates to 4kT/(4 pi^2 R Cin^2) (1/low - 1/high).
    """
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    power = kt4 / (4 * math.pi ** 2 * resistance * cin ** 2) * (1 / low - 1 / high)
    return math.sqrt(power)


# transients

def sine_amplitude(time, values, frequency, others=(), periods=None):
    """Amplitude of one frequency by a least-squares fit with DC, a slope and other tones.

    With periods given, only the last whole periods of that count are fitted.
    """
    time = _increasing(time, "time")
    values = np.asarray(values, dtype=float)
    if periods is not None:
        start = time[-1] - periods / frequency
        if start < time[0]:
            raise MeasureError(f"the record is shorter than {periods} periods of {frequency:g} Hz")
        keep = time >= start
        time, values = time[keep], values[keep]
    grid = np.linspace(time[0], time[-1], max(4096, 8 * len(time)))
    sampled = np.interp(grid, time, values)
    columns = [np.ones_like(grid), grid - grid.mean()]
    for tone in (frequency, *others):
        columns += [np.sin(2 * np.pi * tone * grid), np.cos(2 * np.pi * tone * grid)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), sampled, rcond=None)
    return float(math.hypot(solution[2], solution[3]))


def value_before(time, values, at):
    """The waveform at one instant, by linear interpolation."""
    time = _increasing(time, "time")
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(at, time, values))


def step_error_pct(time, out, edge, delay, expected):
    """Output step from just before an edge to a delay after it, against the expected step, in %."""
    if expected == 0:
        raise MeasureError("the expected step is zero")
    before = value_before(time, out, edge)
    after = value_before(time, out, edge + delay)
    return 100 * ((after - before) / expected - 1)


def ringing_peaks(time, values, start, stop, step):
    """Ringing peaks after an event: excursions beyond 1 % of the step from the final value.

    The first excursion is the step or the kick itself and is not counted. The final value is
    the mean of the window's last 2 %, which must itself lie inside the band.
    """
    time = _increasing(time, "time")
    if step == 0:
        raise MeasureError("the step is zero")
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 50:
        raise MeasureError("fewer than 50 points after the event")
    values = np.asarray(values, dtype=float)[keep]
    tail = values[-max(3, len(values) // 50):]
    threshold = 0.01 * abs(step)
    if np.ptp(tail) > threshold:
        raise MeasureError("the waveform has not settled by the end of the window")
    deviation = values - tail.mean()

    # count the lobes outside the band
    lobes = 0
    sign = 0
    for value in deviation:
        if abs(value) <= threshold:
            sign = 0
        elif np.sign(value) != sign:
            sign = np.sign(value)
            lobes += 1
    return max(0, lobes - 1)


def settle_time(time, values, final, tolerance, start=0.0):
    """Time after start at which the waveform last leaves final +/- tolerance; fails if it ends outside."""
    time = _increasing(time, "time")
    values = np.asarray(values, dtype=float)
    outside = np.abs(values - final) > tolerance
    if outside[-1]:
        raise MeasureError(f"the waveform ends {values[-1] - final:+.4g} from its final value {final:.4g}")
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    return max(0.0, float(time[last + 1]) - start)


def average(time, values, start, stop):
    """Time average of a waveform over a window."""
    time = _increasing(time, "time")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the record")
    grid = np.linspace(start, stop, 4001)
    return float(_trapezoid(np.interp(grid, time, values), grid) / (stop - start))


def resistance_from_admittance(freq, admittance):
    """Small-signal resistance from an admittance sweep, read at its lowest frequency."""
    freq = _increasing(freq, "frequency")
    conductance = float(np.real(np.asarray(admittance))[0])
    if conductance <= 0:
        raise MeasureError(f"the conductance at {freq[0]:g} Hz is {conductance:.3g} S, so this is no resistor")
    return 1 / conductance
def zero_bias_resistance(volts, amps, at, span):
    """Small-signal resistance at one bias from a swept I-V, by a line fitted within +/- span."""
    volts = _increasing(volts, "voltage")
    keep = np.abs(volts - at) <= span * (1 + 1e-9)
    if keep.sum() < 3:
        raise MeasureError(f"fewer than three points within {span:g} V of {at:g} V")
    slope = np.polyfit(volts[keep], np.asarray(amps, dtype=float)[keep], 1)[0]
    if slope <= 0:
        raise MeasureError(f"the current falls as the voltage rises ({slope:.3g} S), so this is no resistor")
    return float(1 / slope)


def crossing(time, values, level, rising, start=0.0):
    """First time after start at which the waveform crosses a level in one direction, interpolated."""
    time = _increasing(time, "time")
    values = np.asarray(values, dtype=float)
    above = values > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    for index in edges:
        if above[index + 1] != rising or time[index + 1] <= start:
            continue
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        at = float(time[index] + fraction * (time[index + 1] - time[index]))
        if at >= start:
            return at
    way = "rising" if rising else "falling"
    raise MeasureError(f"no {way} crossing of {level:.4g} after {start:g} s")


def crossings(time, values, level, rising):
    """Every crossing of a level in one direction, in order."""
    found = []
    start = -math.inf
    while True:
        try:
            at = crossing(time, values, level, rising, start)
        except MeasureError:
            return found
        found.append(at)
        start = np.nextafter(at, math.inf)
