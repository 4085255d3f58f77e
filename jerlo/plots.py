"""Jerlo datasheet plots."""

import argparse
import io
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib.image
import numpy as np
from matplotlib.figure import Figure
from PIL import Image, PngImagePlugin

from jerlo import measure, post
from jerlo.measure import MeasureError

CORNERS = ("tt", "slow", "fast")
LOADS = ("120p", "10p")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
STYLES = {"120p": "-", "10p": "--"}
WIDTH_IN, HEIGHT_IN, DPI = 6.0, 4.0, 100
LARGEST_PNG = 100_000
ECG_ARRAYS = ("t", "vin", "vout", "f", "psd_out")
FIGURE = re.compile(r"\w+ = [-+0-9.eE]+|\w+ = nan|\w+ = -?inf")
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "jerlo.limits.toml"


class PlotError(Exception):
    """Data that cannot give a plot."""


# run folders

def spec_roots(roots):
    """The folders that hold one folder a bench, from roots of signoff run or signoff sim."""
    found = []
    for root in map(Path, roots):
        if (root / "spec").is_dir():
            found.append(root / "spec")
        elif root.is_dir():
            found.append(root)
        else:
            raise PlotError(f"{root}: no such run folder")
    return found


def point_name(corner, load=None, seed=None):
    """The folder name that signoff gives one run, as in 'tt cload=120p sample 3'."""
    words = [corner] + ([f"cload={load}"] if load else []) + ([f"sample {seed}"] if seed else [])
    return re.sub(r"[^\w.+-]", "_", " ".join(words))


def run_folder(roots, bench, point):
    """The one run folder of a bench at a point, among every root."""
    candidates = [root / bench / point for root in roots]
    found = [folder for folder in candidates if folder.is_dir()]
    if not found:
        raise PlotError(f"no run of {bench} at {point}: looked for {', '.join(map(str, candidates))}")
    if len(found) > 1:
        raise PlotError(f"{bench} at {point} was run in more than one root: {', '.join(map(str, found))}")
    print(f"{bench} {point}: reading {found[0]}", flush=True)
    return finished(found[0])


def finished(folder):
    """The folder, once its log shows that the run printed its figures.

    A run that failed keeps the data file of its last try, often cut short, so a folder
    without figures in its command.log is refused.
    """
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise PlotError(f"{log}: no such file, so the run cannot be shown to have finished")
    lines = log.read_text().splitlines()
    reading = [index for index, line in enumerate(lines) if re.fullmatch(r"\w+: reading .+", line)]
    figures = [line for line in lines[reading[-1] + 1:] if FIGURE.fullmatch(line)] if reading else []
    if not figures:
        raise PlotError(f"{log}: no figures after the data was read, so the run did not finish")
    return Path(folder)


def sample_folders(roots, bench, corner):
    """The mismatch runs of a bench at a corner, by seed."""
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    found = {}
    for root in roots:
        for folder in sorted((root / bench).glob(f"{corner}_sample_*")):
            match = pattern.fullmatch(folder.name)
            if not match:
                continue
            seed = int(match.group(1))
            if seed in found:
                raise PlotError(f"sample {seed} of {bench} was run in more than one root: {found[seed]}, {folder}")
            found[seed] = folder
    if not found:
        raise PlotError(f"no mismatch runs of {bench} at {corner} under {', '.join(map(str, roots))}")
    for seed in sorted(found):
        print(f"{bench} {corner} sample {seed}: reading {found[seed]}", flush=True)
        finished(found[seed])
    return dict(sorted(found.items()))


def view(folder):
    """What the run simulated, from the head of its cells file."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: no such file, so the view of the run is unknown")
    head = path.read_text()[:2000]
    if re.search(r"(?m)^\* jerlo_ota, extracted\b", head):
        return "schematic with the extracted OTA"
    if re.search(r"(?m)^\* jerlo_ota\s*$", head):
        return "schematic"
    raise PlotError(f"{path}: no jerlo_ota in its head, so the view of the run is unknown")


def one_view(folders):
    views = {view(folder) for folder in folders}
    if len(views) != 1:
        raise PlotError(f"the runs of one plot mix views: {', '.join(sorted(views))}")
    return views.pop()


def limit(figure, key):
    """One bound of the specification's row on a figure."""
    rows = [row for row in tomllib.loads(LIMITS.read_text()).get("spec", []) if row.get("figure") == figure
            and not row.get("stretch")]
    if len(rows) != 1 or key not in rows[0]:
        raise PlotError(f"{LIMITS}: no single row with {key} on {figure}")
    return float(rows[0][key])


# readers

def read_ac(folder):
    table = measure.read_table(Path(folder) / "ac.dat", ["frequency", "real(v(out))", "imag(v(out))"])
    return table["frequency"], table["real(v(out))"] + 1j * table["imag(v(out))"]


def read_noise(folder):
    table = measure.read_table(Path(folder) / "noise.dat", ["frequency", "inoise_spectrum"])
    return table["frequency"], table["inoise_spectrum"]


def read_loop(folder):
    names = ["frequency", "real(v(out))", "imag(v(out))", "real(i(vprobe))", "imag(i(vprobe))"]
    voltage = measure.read_table(Path(folder) / "loop_voltage.dat", names)
    current = measure.read_table(Path(folder) / "loop_current.dat", names)
    if not np.array_equal(voltage["frequency"], current["frequency"]):
        raise MeasureError(f"{folder}: the two probe runs have different frequencies")
    parts = [table[f"real({name})"] + 1j * table[f"imag({name})"]
             for table in (voltage, current) for name in ("v(out)", "i(vprobe)")]
    return voltage["frequency"], measure.tian_loop(*parts)


def read_tstep(folder):
    """Time, OUT - VCM and VTEST - VCM."""
    table = measure.read_table(Path(folder) / "tstep.dat", ["time", "v(out)", "v(vcm)", "v(vtest)"])
    return table["time"], table["v(out)"] - table["v(vcm)"], table["v(vtest)"] - table["v(vcm)"]


def read_startup(folder):
    table = measure.read_table(Path(folder) / "startup.dat", ["time", "v(out)", "v(vcm)", "v(vdd)"])
    return table["time"], table["v(out)"], table["v(vcm)"], table["v(vdd)"]


def read_cmrr(folder):
    return post.cmrr(Path(folder), None)["cmrr_db"]


def read_ecg(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file (make ecg writes it)")
    try:
        with np.load(path) as record:
            arrays = {name: np.asarray(record[name], dtype=float) for name in ECG_ARRAYS if name in record}
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: unreadable ({error})") from None
    missing = [name for name in ECG_ARRAYS if name not in arrays]
    if missing:
        raise PlotError(f"{path}: no array {', '.join(missing)}")
    if not len(arrays["t"]) == len(arrays["vin"]) == len(arrays["vout"]) or len(arrays["f"]) != len(arrays["psd_out"]):
        raise PlotError(f"{path}: t, vin and vout, or f and psd_out, differ in length")
    if any(not np.all(np.isfinite(values)) or values.size < 2 for values in arrays.values()):
        raise PlotError(f"{path}: an array is empty or not finite")
    return arrays


# figures

def unity_crossing(freq, loop):
    """Frequency and phase margin at the unity crossing with the least margin."""
    freq = np.asarray(freq, dtype=float)
    margin = measure.phase_margin(freq, loop)
    level = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    found = []
    for index in np.nonzero((level[:-1] >= 0) != (level[1:] >= 0))[0]:
        fraction = level[index] / (level[index] - level[index + 1])
        at = phase[index] + fraction * (phase[index + 1] - phase[index])
        found.append((180 + at, 10 ** (math.log10(freq[index]) + fraction * math.log10(freq[index + 1] / freq[index]))))
    least, crossing = min(found)
    if not math.isclose(least, margin, abs_tol=1e-6):
        raise MeasureError(f"the marked margin {least:.3f} deg differs from the measured {margin:.3f} deg")
    return crossing, least


def worst_sample(values):
    """Seed and value of the lowest figure over the samples."""
    if not values:
        raise PlotError("no samples")
    seed = min(values, key=lambda key: (values[key], key))
    return seed, values[seed]


def _blank():
    return Figure(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)


def _figure(rows=1, columns=1, **options):
    figure = _blank()
    return figure, figure.subplots(rows, columns, squeeze=False, **options)


def _save(figure, out, caption):
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)

    # store 256 colours, which keeps the layout picture under the size limit
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    buffer.seek(0)
    notes = PngImagePlugin.PngInfo()
    notes.add_text("Software", "generated by make plots (jerlo/plots.py)")
    notes.add_text("Source", caption)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(256).save(out, optimize=True, pnginfo=notes)
    size = out.stat().st_size
    if size > LARGEST_PNG:
        raise PlotError(f"{out}: {size} bytes, above {LARGEST_PNG}")
    print(f"wrote {out} ({size} bytes)", flush=True)


def plot_gain(curves, out, caption):
    """curves: (corner, load, freq, response) each."""
    figure, axes = _figure()
    axis = axes[0][0]
    for corner, load, freq, response in curves:
        axis.semilogx(freq, 20 * np.log10(np.abs(response)), STYLES[load], color=COLOURS[corner], lw=1,
                      label=f"{corner}, {load}F")
    axis.set_ylim(-20, 45)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("OUT / (INP - INN) (dB)")
    axis.set_title("Gain", fontsize=10)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7, ncol=2, loc="lower center")
    _save(figure, out, caption)


def plot_noise(curves, out, caption):
    """curves: (corner, freq, density in V/sqrt(Hz), rms in V) each."""
    figure, axes = _figure()
    axis = axes[0][0]
    for corner, freq, density, rms in curves:
        axis.loglog(freq, density * 1e9, color=COLOURS[corner], lw=1, label=f"{corner}, {rms * 1e6:.2f} uVrms")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/sqrt(Hz))")
    axis.set_title("Input-referred noise, 1 to 200 Hz", fontsize=10)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7)
    _save(figure, out, caption)


def plot_loop(curves, out, caption, minimum):
    """curves: (corner, load, freq, loop gain) each. Returns the markers placed, (label, f, phase)."""
    figure, axes = _figure(2, 1, sharex=True)
    magnitude, phase_axis = axes[0][0], axes[1][0]
    markers = []
    for corner, load, freq, loop in curves:
        label = f"{corner}, {load}F"
        crossing, margin = unity_crossing(freq, loop)
        phase = np.degrees(np.unwrap(np.angle(loop)))
        style = dict(color=COLOURS[corner], lw=1)
        magnitude.semilogx(freq, 20 * np.log10(np.abs(loop)), STYLES[load], **style)
        phase_axis.semilogx(freq, phase, STYLES[load], label=f"{label}, PM {margin:.1f} deg", **style)

        # mark the margin at the crossing
        phase_axis.plot([crossing, crossing], [-180, margin - 180], ":", **style)
        phase_axis.plot([crossing], [margin - 180], "o", ms=4, color=COLOURS[corner])
        markers.append((label, crossing, margin - 180))
    magnitude.axhline(0, color="0.3", lw=0.6)
    phase_axis.axhline(-180, color="0.3", lw=0.6)
    phase_axis.axhline(minimum - 180, color="tab:red", lw=0.6, ls="--")
    magnitude.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    magnitude.set_title(f"Loop gain at the output drains, PM limit {minimum:g} deg", fontsize=10)
    phase_axis.set_ylim(-270, 20)
    for axis in (magnitude, phase_axis):
        axis.grid(True, which="both", lw=0.3)
    phase_axis.legend(fontsize=6, ncol=2, loc="lower left")
    _save(figure, out, caption)
    return markers


def plot_tstep(curves, edge, delay, out, caption, ratio=1.0):
    """curves: (corner, time, OUT - VCM, VTEST - VCM) each. Returns the expected OUT - VCM by corner."""
    figure, axes = _figure()
    axis = axes[0][0]
    levels = {}
    for corner, time, offset, tester in curves:
        keep = time >= edge - 0.5e-3
        expected = -measure.value_before(time, tester, edge - 1e-6) * ratio
        axis.plot((time[keep] - edge) * 1e3, offset[keep] * 1e3, color=COLOURS[corner], lw=1,
                  label=f"{corner}, expected {expected * 1e3:.1f} mV")
        axis.axhline(expected * 1e3, color=COLOURS[corner], lw=0.8, ls=":")
        levels[corner] = expected
    axis.axvline(delay * 1e3, color="0.3", lw=0.6, ls=":")
    axis.set_xlabel("time after the inj edge (ms)")
    axis.set_ylabel("OUT - VCM (mV)")
    axis.set_title(f"Test-mode step, checked {delay * 1e3:g} ms after the edge", fontsize=10)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7)
    _save(figure, out, caption)
    return levels


def plot_startup(curves, out, caption):
    """curves: (corner, time, OUT, VCM, VDD) each."""
    figure, axes = _figure(1, len(curves), sharey=True)
    for axis, (corner, time, out_v, vcm, vdd) in zip(axes[0], curves):
        # draw on a log time axis, which shows the 10 us ramp beside the millisecond settling
        keep = time > 0
        axis.semilogx(time[keep], vdd[keep], color="0.5", lw=1, label="supply")
        axis.semilogx(time[keep], vcm[keep], color="tab:orange", lw=1, label="VCM")
        axis.semilogx(time[keep], out_v[keep], color="tab:blue", lw=1, label="OUT")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("time (s)")
        axis.grid(True, lw=0.3)
    axes[0][0].set_ylabel("V")
    axes[0][0].legend(fontsize=7)
    figure.suptitle("Start-up, supply ramped from 0 V", fontsize=10)
    _save(figure, out, caption)


def plot_cmrr(values, minimum, out, caption):
    """values: CMRR in dB by seed."""
    figure, axes = _figure()
    axis = axes[0][0]
    seeds = list(values)
    seed, worst = worst_sample(values)
    colours = ["tab:orange" if each == seed else "tab:blue" for each in seeds]
    axis.bar(seeds, [values[each] for each in seeds], color=colours, width=0.7)
    axis.axhline(minimum, color="tab:red", lw=1, ls="--", label=f"limit {minimum:g} dB")
    axis.annotate(f"least {worst:.1f} dB (sample {seed})", (seed, worst), xytext=(0, 14),
                  textcoords="offset points", ha="center", fontsize=7,
                  bbox=dict(boxstyle="round", fc="white", ec="tab:orange", lw=0.6))
    axis.set_ylim(0, max(max(values.values()), minimum) * 1.15)
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("CMRR at 50 Hz (dB)")
    axis.set_title(f"CMRR over {len(values)} mismatch samples at tt", fontsize=10)
    axis.legend(fontsize=7, loc="lower right")
    _save(figure, out, caption)


def plot_ecg(record, out, caption, zoom=2.0):
    """record: the arrays of the model's ECG file."""
    figure = _blank()
    grid = figure.add_gridspec(2, 2)
    whole, near, spectrum = figure.add_subplot(grid[0, :]), figure.add_subplot(grid[1, 0]), figure.add_subplot(grid[1, 1])
    time, vin, vout = record["t"], record["vin"], record["vout"]
    out_ac = vout - np.mean(vout)
    whole.plot(time, out_ac * 1e3, color="tab:blue", lw=0.4)
    whole.set_xlabel("time (s)")
    whole.set_ylabel("OUT less mean (mV)")
    whole.set_title(f"ECG record from the model, {time[-1] - time[0]:.0f} s", fontsize=10)

    # show the input over the first seconds
    keep = time <= time[0] + zoom
    near.plot(time[keep], (vin[keep] - np.mean(vin[keep])) * 1e3, color="0.3", lw=0.6)
    near.set_ylabel("INP - INN (mV)")
    near.set_xlabel("time (s)")

    positive = record["f"] > 0
    spectrum.loglog(record["f"][positive], np.sqrt(record["psd_out"][positive]), color="tab:blue", lw=0.6)
    spectrum.set_xlabel("frequency (Hz)")
    spectrum.set_ylabel("OUT (V/sqrt(Hz))")
    for axis in (whole, near, spectrum):
        axis.grid(True, lw=0.3)
    _save(figure, out, caption)


def plot_layout(picture, out, caption):
    picture = Path(picture)
    if not picture.is_file():
        raise PlotError(f"{picture}: no such file (make layout-png writes it)")
    try:
        image = matplotlib.image.imread(picture)
    except (OSError, ValueError, SyntaxError) as error:
        raise PlotError(f"{picture}: unreadable ({error})") from None
    figure, axes = _figure()
    axis = axes[0][0]
    axis.imshow(image, interpolation="antialiased")
    axis.set_axis_off()
    axis.set_title("OTA layout, drawn with the kit's PCells", fontsize=10)
    _save(figure, out, caption)


# the datasheet set

def source_caption(folders):
    """The view of the runs and the bench folders that they were read from."""
    folders = list(folders)
    sources = sorted({str(Path(folder).parent) for folder in folders})
    return f"{one_view(folders)}, read from {', '.join(sources)}"


def draw_all(roots, out, corners, ecg, picture, edge, delay, ratio, only=None):
    def wanted(name):
        return only is None or name in only

    def by_corner(bench):
        return {corner: run_folder(roots, bench, point_name(corner)) for corner in corners}

    def by_load(bench):
        return {(corner, load): run_folder(roots, bench, point_name(corner, load)) for corner in corners for load in LOADS}

    if wanted("gain"):
        folders = by_load("ac")
        curves = [(corner, load, *read_ac(folder)) for (corner, load), folder in folders.items()]
        plot_gain(curves, out / "gain.png", source_caption(folders.values()))

    if wanted("noise"):
        folders = by_corner("noise")
        curves = [(corner, *read_noise(folder), post.noise(folder, None)["vn_uvrms"] * 1e-6)
                  for corner, folder in folders.items()]
        plot_noise(curves, out / "noise.png", source_caption(folders.values()))

    if wanted("loop"):
        folders = by_load("loop")
        curves = [(corner, load, *read_loop(folder)) for (corner, load), folder in folders.items()]
        plot_loop(curves, out / "loop.png", source_caption(folders.values()), limit("loop.pm_deg", "min"))

    if wanted("tstep"):
        folders = by_corner("tstep")
        curves = [(corner, *read_tstep(folder)) for corner, folder in folders.items()]
        plot_tstep(curves, edge, delay, out / "tstep.png", source_caption(folders.values()), ratio)

    if wanted("startup"):
        folders = by_corner("startup")
        curves = [(corner, *read_startup(folder)) for corner, folder in folders.items()]
        plot_startup(curves, out / "startup.png", source_caption(folders.values()))

    if wanted("cmrr"):
        folders = sample_folders(roots, "cmrr", "tt")
        values = {seed: read_cmrr(folder) for seed, folder in folders.items()}
        plot_cmrr(values, limit("cmrr.cmrr_db", "min"), out / "cmrr.png", source_caption(folders.values()))

    if wanted("ecg"):
        print(f"ecg: reading {ecg}", flush=True)
        plot_ecg(read_ecg(ecg), out / "ecg.png", f"the Python model, read from {ecg}")

    if wanted("layout"):
        print(f"layout: reading {picture}", flush=True)
        plot_layout(picture, out / "ota_layout.png", f"build/layout/jerlo_ota.gds as rendered in {picture}")


PLOTS = ("gain", "noise", "loop", "tstep", "startup", "cmrr", "ecg", "layout")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jerlo.plots", description=__doc__)
    parser.add_argument("--runs", action="append", type=Path, required=True,
                        help="root of a signoff run or sim (holding spec/) or its spec folder; may repeat")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--ecg", type=Path, default=Path("build/model/ecg.npz"))
    parser.add_argument("--layout", type=Path, default=Path("doc/ota_layout.png"))
    parser.add_argument("--edge", type=float, default=4.658e-3, help="tstep: time of the inj edge, s")
    parser.add_argument("--delay", type=float, default=2e-3, help="tstep: time of the check after the edge, s")
    parser.add_argument("--ratio", type=float, default=1.0, help="tstep: Ctest/Cf as designed")
    parser.add_argument("--only", help=f"some of {','.join(PLOTS)}, with commas between them")
    args = parser.parse_args(argv)
    only = None
    if args.only:
        only = set(args.only.split(","))
        if not only <= set(PLOTS):
            parser.error(f"--only takes names from {','.join(PLOTS)}")
    try:
        draw_all(spec_roots(args.runs), args.out, args.corners.split(","), args.ecg, args.layout,
                 args.edge, args.delay, args.ratio, only)
    except (PlotError, MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
