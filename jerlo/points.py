"""Jerlo operating points between the corners."""

import argparse
import math
import re
import sys
from pathlib import Path

from jerlo.spicerun import OP_TOLERANCES

# Limits, in volts and amperes. The pseudo-resistors carry femtoamperes, so at equilibrium
# each input node sits within a few mV of its resistor's far end (ninp against VCM, ninn
# against OUT). OUT then rests within the OTA's offset of VCM, and the project's own
# settle_recovery row holds OUT within 20 mV of VCM, so a resting point outside that band
# would fail that row however long the run. The OTA's offset stays under 1.2 mV at the worst
# mismatch seed, and the tail has 0.10 V of the slow corner's headroom. The mirrors are held
# to 25 % of their design values, as the distributor's own bias_current row is.
INPUT_LIMIT = 10e-3
OUT_LIMIT = 20e-3
OFFSET_LIMIT = 1.2e-3
TAIL_VSD_MIN = 0.10
CURRENT_TOLERANCE = 0.25
VBP_DESIGN = 250e-9
REFERENCE_DESIGN = 10e-9

NODES = {"vdd": "vdd", "vcm": "vcm", "out": "out", "ninp": "xdut.xcore.ninp",
         "ninn": "xdut.xcore.ninn", "tail": "xdut.xcore.xota.tail"}
CURRENTS = {"vbp": "xdut.xbias.xmvbp", "reference_p": "xdut.xcore.xrps_p.xnref",
            "reference_n": "xdut.xcore.xrps_n.xnref"}

IC_LINE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)$", re.I)
CURRENT_LINE = re.compile(r"^@n\.(\S+)\.nsg13_\w+\[ids\]\s*=\s*(\S+)$", re.I)
FIGURE_LINE = re.compile(r"^\w+ = \S+$")
PROGRESS = [re.compile(pattern) for pattern in (
    r"^spicerun: \S+: solving the operating point$",
    r"^spicerun: \S+: running$",
    r"^spicerun: \w+: no operating point by Newton at vntol=\S+ from a \S+ S shunt$",
    r"^spicerun: \w+: operating point by Newton at vntol=\S+ from a \S+ S shunt$",
    r"^spicerun: timestep too small, retrying .*$",
    r"^op: reading \S+$")]
MET = re.compile(r"^spicerun: op: operating point by Newton at vntol=(\S+) from a \S+ S shunt$")
COLUMNS = [("point", 28), ("vntol", 6), ("ninp-VCM mV", 12), ("ninn-OUT mV", 12),
           ("OUT-VCM mV", 11), ("ninn-ninp mV", 13), ("tail VSD V", 11), ("vbp nA", 8),
           ("ref_p nA", 9), ("ref_n nA", 9), ("idd uA", 7), ("verdict", 0)]


class PointError(Exception):
    """A run folder that cannot be read."""


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PointError(f"{where}: {text!r} is no number") from None
    if not math.isfinite(value):
        raise PointError(f"{where}: {text} is not finite")
    return value


def read_lines(path):
    if not path.is_file():
        raise PointError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()]
    if not any(lines):
        raise PointError(f"{path}: empty")
    return [line for line in lines if line]


def read_command_log(path):
    """The tolerance at which the final Newton run met, from the bench's command log."""
    tolerance = None
    for line in read_lines(path):
        met = MET.match(line)
        if met:
            if met.group(1) not in OP_TOLERANCES:
                raise PointError(f"{path}: unknown tolerance in {line!r}")
            tolerance = met.group(1)
        elif line.startswith("spicerun: ") and not any(pattern.match(line) for pattern in PROGRESS):
            raise PointError(f"{path}: {line[len('spicerun: '):]}")
        elif not (FIGURE_LINE.match(line) or any(pattern.match(line) for pattern in PROGRESS)):
            raise PointError(f"{path}: unparsed line {line!r}")
    if tolerance is None:
        raise PointError(f"{path}: no operating point by Newton")
    return tolerance


def read_ic(path):
    """Node voltages of the Newton operating point (wrnodev output), by lower-case node name."""
    voltages = {}
    for line in read_lines(path):
        if line.startswith("*"):
            continue
        match = IC_LINE.match(line)
        if not match:
            raise PointError(f"{path}: unparsed line {line!r}")
        voltages[match.group(1).lower()] = number(match.group(2), f"{path}: v({match.group(1)})")
    missing = [node for node in NODES.values() if node not in voltages]
    if missing:
        raise PointError(f"{path}: no voltage for {', '.join(missing)}")
    return {name: voltages[node] for name, node in NODES.items()}


def read_currents(path):
    """Drain currents printed by the op bench, by device path."""
    currents = {}
    for line in read_lines(path):
        match = CURRENT_LINE.match(line)
        if not match:
            raise PointError(f"{path}: unparsed line {line!r}")
        currents[match.group(1).lower()] = abs(number(match.group(2), f"{path}: {match.group(1)}"))
    missing = [device for device in CURRENTS.values() if device not in currents]
    if missing:
        raise PointError(f"{path}: no current for {', '.join(missing)}")
    return {name: currents[device] for name, device in CURRENTS.items()}


def read_idd(path):
    """Supply current at the end of the op bench's transient."""
    lines = read_lines(path)
    header = lines[0].lower().split()
    if "i(vdd)" not in header or len(lines) < 2:
        raise PointError(f"{path}: no i(vdd) column")
    fields = lines[-1].split()
    if len(fields) != len(header):
        raise PointError(f"{path}: last row has {len(fields)} fields under {len(header)} names")
    return -number(fields[header.index("i(vdd)")], f"{path}: i(vdd)")


def transient_op(folder):
    """Names of the logs in the folder that report ngspice's transient start."""
    return [log.name for log in sorted(folder.glob("*.log"))
            if "transient op" in log.read_text(errors="replace").lower()]


def read_point(folder):
    """Figures of one point; raises PointError where the folder cannot give them."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PointError(f"{folder}: no such folder")
    logs = transient_op(folder)
    if logs:
        raise PointError(f"Transient op in {', '.join(logs)}")
    point = {"vntol": read_command_log(folder / "command.log")}
    point.update(read_ic(folder / "op.ic"))
    point.update(read_currents(folder / "currents.txt"))
    point["idd"] = read_idd(folder / "op.dat")
    return point


def derived(point):
    """The differences and margins that the limits apply to."""
    return {"ninp_vcm": point["ninp"] - point["vcm"], "ninn_out": point["ninn"] - point["out"],
            "out_vcm": point["out"] - point["vcm"], "offset": point["ninn"] - point["ninp"],
            "tail_vsd": point["vdd"] - point["tail"]}


def failures(point):
    """Names of the limits that the point misses."""
    figures = derived(point)
    missed = []
    if abs(figures["ninp_vcm"]) > INPUT_LIMIT:
        missed.append("ninp")
    if abs(figures["ninn_out"]) > INPUT_LIMIT:
        missed.append("ninn")
    if abs(figures["out_vcm"]) > OUT_LIMIT:
        missed.append("out")
    if abs(figures["offset"]) > OFFSET_LIMIT:
        missed.append("offset")
    if figures["tail_vsd"] < TAIL_VSD_MIN:
        missed.append("tail")
    for name, design in (("vbp", VBP_DESIGN), ("reference_p", REFERENCE_DESIGN),
                         ("reference_n", REFERENCE_DESIGN)):
        if abs(point[name] / design - 1) > CURRENT_TOLERANCE:
            missed.append(name)
    return missed


def worst(rows, key):
    """The (label, point) whose figure of that key is largest in size."""
    if not rows:
        raise PointError("no point to pick from")
    return max(rows, key=lambda row: abs(derived(row[1])[key]))


def point_folders(paths):
    """Each given folder that holds a command.log, or else its subfolders that do."""
    folders = []
    for path in map(Path, paths):
        if not path.is_dir():
            raise PointError(f"{path}: no such folder")
        if (path / "command.log").is_file():
            folders.append(path)
            continue
        found = sorted(child for child in path.iterdir() if (child / "command.log").is_file())
        if not found:
            raise PointError(f"{path}: no run folder inside")
        folders.extend(found)
    return folders


def row_text(values):
    cells = [f"{values[0]:<{COLUMNS[0][1]}}"]
    cells += [f"{value:>{width}}" if width else value for value, (_, width) in zip(values[1:], COLUMNS[1:])]
    return " ".join(cells)


def format_row(label, point):
    figures = derived(point)
    missed = failures(point)
    return row_text([label, point["vntol"], f"{figures['ninp_vcm'] * 1e3:.2f}",
                     f"{figures['ninn_out'] * 1e3:.2f}", f"{figures['out_vcm'] * 1e3:.2f}",
                     f"{figures['offset'] * 1e3:.3f}", f"{figures['tail_vsd']:.3f}",
                     f"{point['vbp'] * 1e9:.1f}", f"{point['reference_p'] * 1e9:.2f}",
                     f"{point['reference_n'] * 1e9:.2f}", f"{point['idd'] * 1e6:.3f}",
                     "PASS" if not missed else "FAIL " + ",".join(missed)])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jerlo.points", description=__doc__)
    parser.add_argument("folders", nargs="+", help="point folders, or bench folders holding them")
    parser.add_argument("--count", type=int, help="number of points that must be found")
    args = parser.parse_args(argv)
    try:
        folders = point_folders(args.folders)
    except PointError as error:
        print(f"points: {error}", file=sys.stderr)
        return 2

    # read and judge each point
    print(f"points: {len(folders)} run folders")
    print(row_text([name for name, _ in COLUMNS]))
    good, bad = [], 0
    for folder in folders:
        label = folder.name
        try:
            point = read_point(folder)
        except PointError as error:
            print(row_text([label] + ["-"] * (len(COLUMNS) - 2) + [f"FAIL {error}"]))
            bad += 1
            continue
        print(format_row(label, point))
        good.append((label, point))
        bad += bool(failures(point))

    # name the worst point of each difference
    for key, text in (("ninp_vcm", "ninp - VCM"), ("ninn_out", "ninn - OUT"), ("out_vcm", "OUT - VCM")):
        if good:
            label, point = worst(good, key)
            print(f"points: largest |{text}| {derived(point)[key] * 1e3:.2f} mV at {label}")
    print(f"points: limits |ninp - VCM| and |ninn - OUT| {INPUT_LIMIT * 1e3:g} mV, |OUT - VCM| "
          f"{OUT_LIMIT * 1e3:g} mV, |ninn - ninp| {OFFSET_LIMIT * 1e3:g} mV, tail VSD at least "
          f"{TAIL_VSD_MIN:g} V, vbp {VBP_DESIGN * 1e9:g} nA and ref {REFERENCE_DESIGN * 1e9:g} nA "
          f"within {CURRENT_TOLERANCE:.0%}")
    print(f"points: {len(folders) - bad} of {len(folders)} points pass")
    if args.count is not None and len(folders) != args.count:
        print(f"points: {len(folders)} run folders found, {args.count} expected")
        return 1
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
