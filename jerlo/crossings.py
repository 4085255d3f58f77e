"""Jerlo block figures at the crossings, gathered from the run folders of signoff run."""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
TRANSIENT_OP = "transient op"


class CrossingError(Exception):
    """A run folder that cannot be read."""


def figures(text):
    """Every `name = number` line of a log, by name; a later line wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read_run(folder):
    """Figures of one bench at one corner, and whether ngspice fell back to a transient start."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise CrossingError(f"{folder}: no run.log")
    text = log.read_text(errors="replace")
    found = figures(text)
    post = Path(folder) / "post.log"
    if post.is_file():
        found.update(figures(post.read_text(errors="replace")))
    if not found:
        raise CrossingError(f"{folder}: no figure printed")
    return found, TRANSIENT_OP in text.lower()


def gather(spec, benches, corners):
    """Figures by corner and bench, and the runs whose operating point came from a transient start.

    A bench runs only at the corners that its rows name, but every bench must have run somewhere.
    """
    table, fallbacks = {corner: {} for corner in corners}, []
    for bench in benches:
        ran = [corner for corner in corners if (Path(spec) / bench / corner).is_dir()]
        if not ran:
            raise CrossingError(f"{spec}: bench {bench} ran at none of {', '.join(corners)}")
        for corner in ran:
            found, fallback = read_run(Path(spec) / bench / corner)
            table[corner][bench] = found
            if fallback:
                fallbacks.append(f"{bench} at {corner}")
    return table, fallbacks


def report(table, fallbacks):
    lines = []
    for corner, benches in table.items():
        lines.append(f"{corner}")
        for bench, found in benches.items():
            lines.append(f"  {bench}: " + ", ".join(f"{name}={value:.5g}" for name, value in found.items()))
    if fallbacks:
        lines.append("transient operating point in: " + ", ".join(fallbacks))
    else:
        lines.append("every operating point by Newton")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jerlo.crossings", description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of the run, build/signoff/crossings/spec")
    parser.add_argument("--benches", required=True, help="bench names, with commas between them")
    parser.add_argument("--corners", required=True, help="corner names, with commas between them")
    args = parser.parse_args(argv)
    benches, corners = args.benches.split(","), args.corners.split(",")
    print(f"crossings: reading {len(benches)} benches at {len(corners)} corners in {args.spec}", file=sys.stderr)
    try:
        table, fallbacks = gather(args.spec, benches, corners)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(report(table, fallbacks))
    return 1 if fallbacks else 0


if __name__ == "__main__":
    sys.exit(main())
