"""Wire loads from a routed block's SPEF, added to its SPICE subcircuit as kit capacitors."""

import argparse
import math
import re
import sys
from pathlib import Path

UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}
C_UNIT = re.compile(r"^\*C_UNIT\s+(\S+)\s+(\w+)\s*$", re.M)
NAME_LINE = re.compile(r"^\*(\d+)\s+(\S+)\s*$")
D_NET = re.compile(r"^\*D_NET\s+(\S+)\s+(\S+)\s*$", re.M)


class WireCapError(Exception):
    """A SPEF or netlist that cannot be read, or nets that do not match."""


def spice_name(name):
    """The net name as Yosys write_spice spells it: escapes dropped, other marks as underscores."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("\\", ""))


def read_spef(text):
    """Total capacitance of each net, in farads, by its SPICE name."""
    units = C_UNIT.findall(text)
    if len(units) != 1:
        raise WireCapError(f"{len(units)} *C_UNIT lines, not one")
    scale, unit = units[0]
    if unit.upper() not in UNITS:
        raise WireCapError(f"unknown capacitance unit {unit}")
    try:
        scale = float(scale) * UNITS[unit.upper()]
    except ValueError:
        raise WireCapError(f"unreadable *C_UNIT scale {scale}") from None
    names = {}
    if "*NAME_MAP" in text:
        block = text.split("*NAME_MAP", 1)[1]
        for line in block.splitlines()[1:]:
            if not line.strip():
                continue
            match = NAME_LINE.match(line.strip())
            if not match:
                break
            names["*" + match.group(1)] = match.group(2)
    caps = {}
    for key, value in D_NET.findall(text):
        if key.startswith("*") and key not in names:
            raise WireCapError(f"net {key} is not in the name map")
        try:
            farads = float(value) * scale
        except ValueError:
            raise WireCapError(f"unreadable capacitance {value} of net {key}") from None
        if not math.isfinite(farads) or farads < 0:
            raise WireCapError(f"capacitance {value} of net {key} is not a positive number")
        name = spice_name(names.get(key, key))
        if name in caps:
            raise WireCapError(f"two SPEF nets map to {name}")
        caps[name] = farads
    if not caps:
        raise WireCapError("no *D_NET")
    return caps


def subcircuit_nets(lines, name):
    """Index of the subcircuit's .ENDS line and every net named in it, ports included."""
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            end = index
            break
    if start is None or end is None:
        raise WireCapError(f"no complete subcircuit {name}")
    nets = set(lines[start].split()[2:])
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0][0] in "Xx":
            nets.update(words[1:-1])
    return end, nets


def add_caps(spice, caps, subcircuit, ground, supplies):
    """The netlist with one cparasitic from every signal net of the subcircuit to ground."""
    lines = spice.splitlines()
    end, nets = subcircuit_nets(lines, subcircuit)
    signals = nets - set(supplies)
    missing = sorted(signals - set(caps))
    if missing:
        raise WireCapError(f"no SPEF capacitance for {', '.join(missing[:5])}")
    extra = sorted(set(caps) - nets)
    if extra:
        raise WireCapError(f"SPEF nets not in {subcircuit}: {', '.join(extra[:5])}")
    added = [f"XCw_{net} {net} {ground} cparasitic c={caps[net] * 1e15:.4g}f" for net in sorted(signals)]
    return "\n".join(lines[:end] + added + lines[end:]) + "\n", len(added)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spef")
    parser.add_argument("netlist", help="SPICE netlist written by Yosys")
    parser.add_argument("output")
    parser.add_argument("--subckt", required=True)
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("--supplies", nargs="+", default=["VDD", "VSS"])
    options = parser.parse_args(argv)
    try:
        for path in (options.spef, options.netlist):
            if not Path(path).is_file():
                raise WireCapError(f"{path}: missing")
        print(f"wire_caps: reading {options.spef}", flush=True)
        caps = read_spef(Path(options.spef).read_text())
        print(f"wire_caps: reading {options.netlist}", flush=True)
        text, count = add_caps(Path(options.netlist).read_text(), caps, options.subckt, options.ground,
                               options.supplies)
    except WireCapError as error:
        print(f"wire_caps: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    print(f"wire_caps: {count} wire loads added to {options.subckt} in {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
