"""Merge the parallel MOS fingers of an extracted netlist into multi-finger devices."""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"(?i)^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)$")
MARKER = "parallel fingers merged by jerlo.merge_devices"


class MergeError(Exception):
    """A netlist that cannot be merged safely."""


def number(text, where):
    match = VALUE.match(text)
    if not match:
        raise MergeError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def parse_device(line, number_of_line):
    """Name, nodes (d g s b), model and parameters of one MOS line, or None for another element."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"line {number_of_line}: a MOS with a bare word {word!r}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"line {number_of_line}: a MOS with no {key}")
    return words[0], words[1:5], words[5], params


def merge(text):
    """The netlist with every group of parallel MOS fingers as one device; also the counts before and after."""
    lines = text.splitlines()
    if not lines or not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise MergeError("no .ends in the netlist")

    # group the fingers by model, length, gate, bulk, the drain and source pair and any other parameter
    groups, order, kept = {}, [], []
    for index, line in enumerate(lines, 1):
        device = parse_device(line, index) if line[:1] in "Xx" else None
        if device is None:
            kept.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = device
        other = tuple(sorted((key, value) for key, value in params.items() if key not in SUMMED + ("ng",)))
        key = (model, gate, bulk, frozenset((drain, source)), other)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "model": model, "other": other,
                           "gate": gate, "bulk": bulk, "ng": 0, **{field: 0.0 for field in SUMMED}}
            order.append(key)
            kept.append(key)
        group = groups[key]

        # keep the drain and source areas with the first finger's orientation
        swapped = drain != group["drain"]
        for field in SUMMED:
            source_field = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(field, field) if swapped else field
            if source_field not in params:
                raise MergeError(f"line {index}: {name} has no {source_field}, so its junctions cannot be summed")
            group[field] += number(params[source_field], f"line {index}")
        group["ng"] += int(number(params.get("ng", "1"), f"line {index}"))

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        group = groups[item]
        fields = [f"{field}={group[field]:.6g}" for field in SUMMED]
        fields += [f"{key}={value}" for key, value in group["other"]] + [f"ng={group['ng']}"]
        out.append(" ".join([group["name"], group["drain"], group["gate"], group["source"], group["bulk"],
                             group["model"]] + fields))
    fingers = sum(groups[key]["ng"] for key in order)
    return "\n".join(out) + "\n", fingers, len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jerlo.merge_devices", description=__doc__)
    parser.add_argument("extracted", type=Path, help="netlist from signoff extract")
    parser.add_argument("merged", type=Path, help="netlist to write")
    args = parser.parse_args(argv)
    try:
        text = args.extracted.read_text()
        merged, fingers, devices = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge_devices: {error}", file=sys.stderr)
        return 1
    lines = merged.splitlines()
    lines.insert(1, f"* {MARKER} from {args.extracted}; generated, do not edit")
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text("\n".join(lines) + "\n")
    print(f"merge_devices: {fingers} MOS fingers in {devices} devices, written to {args.merged}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
