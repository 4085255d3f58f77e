"""Jerlo block figures at the crossings, gathered from the run folders of signoff run."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
TRANSIENT_OP = "transient op"
STOPS = [re.compile(pattern, re.IGNORECASE) for pattern in (r"timestep too small", r"error", r"abort|singular")]


class CrossingError(Exception):
    """A configuration or run folder that cannot be read."""


def figures(text):
    """Every `name = number` line of a log, by name; a later line wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def stop_reason(text):
    """The first line of a log that tells why ngspice stopped, or a plain note."""
    for stop in STOPS:
        for line in text.splitlines():
            if stop.search(line):
                return line.strip()
    return "no figure printed"


def read_run(folder):
    """Figures of one bench at one corner, and whether ngspice fell back to a transient start."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise CrossingError(f"{folder}: no run.log")
    text = log.read_text(errors="replace")
    found = figures(text)
    post = Path(folder) / "post.log"
    post_text = post.read_text(errors="replace") if post.is_file() else ""
    found.update(figures(post_text))
    if not found:
        reason = stop_reason(text + "\n" + post_text)
        raise CrossingError(f"{folder}: {reason}")
    return found, TRANSIENT_OP in text.lower()


def load_config(path):
    """Corner names, bench names and rows of a crossing configuration."""
    try:
        config = tomllib.loads(Path(path).read_text())
        corners = [corner["name"] for corner in config["corner"]]
        benches = [bench["name"] for bench in config["bench"]]
        rows = config["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CrossingError(f"{path}: cannot read the configuration ({error})") from error
    for row in rows:
        bench = str(row.get("figure", "")).split(".")[0]
        if bench not in benches:
            raise CrossingError(f"{path}: row {row.get('name')} reads {row.get('figure')}, which no bench prints")
        if "min" not in row and "max" not in row:
            raise CrossingError(f"{path}: row {row['name']} has no limit")
    return corners, benches, rows


def gather(spec, benches, corners):
    """Figures by corner and bench, the runs that fell back to a transient start, and unreadable runs.

    A bench runs only at the corners that its rows name, but every bench must have run somewhere.
    """
    table, fallbacks, failures = {corner: {} for corner in corners}, [], []
    for bench in benches:
        ran = [corner for corner in corners if (Path(spec) / bench / corner).is_dir()]
        if not ran:
            raise CrossingError(f"{spec}: bench {bench} ran at none of {', '.join(corners)}")
        for corner in ran:
            try:
                found, fallback = read_run(Path(spec) / bench / corner)
            except CrossingError as error:
                failures.append(f"{bench} at {corner}: {str(error).split(': ', 1)[-1]}")
                continue
            table[corner][bench] = found
            if fallback:
                fallbacks.append(f"{bench} at {corner}")
    return table, fallbacks, failures


def headroom(row, value):
    """How far a value sits inside the row's nearer limit, in the row's unit."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def worst(row, values):
    """The crossing and value nearest to, or furthest past, the row's limits; the first wins a tie."""
    if not values:
        raise CrossingError(f"row {row['name']} has no value at any crossing")
    corner = min(values, key=lambda name: headroom(row, values[name]))
    return corner, values[corner]


def row_values(row, table, corners):
    """The row's figure at each of its crossings, and the crossings where it is missing."""
    bench, name = row["figure"].split(".", 1)
    values, missing = {}, []
    for corner in row.get("corners", corners):
        found = table.get(corner, {}).get(bench, {})
        if name in found:
            values[corner] = found[name]
        else:
            missing.append(corner)
    return values, missing


# The hold must last at least three R_hold Cf at the same crossing, so that the release step
# has decayed to a twentieth when the hold path opens (the plan's settling section).
HOLD_TAU_MIN = 3.0


def hold_ratios(table):
    """The hold over R_hold Cf at every crossing where the settle control or the hold path ran.

    A crossing where one of the two gave its figure and the other did not is listed as missing.
    """
    ratios, missing = {}, []
    for corner, benches in table.items():
        hold = benches.get("settle_ctl", {}).get("hold_min_us")
        tau = benches.get("hold_r", {}).get("tau_with_cf_us")
        if hold is None and tau is None:
            continue
        if hold is None or tau is None:
            missing.append(corner)
        elif tau <= 0:
            raise CrossingError(f"hold_r at {corner}: R_hold Cf of {tau:g} us")
        else:
            ratios[corner] = hold / tau
    return ratios, missing


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def report(table, fallbacks, rows=(), failures=()):
    """The figures of every run, each row across its crossings, and the runs that went wrong."""
    lines, missing_rows = [], []
    for corner, benches in table.items():
        lines.append(f"{corner}")
        for bench, found in benches.items():
            lines.append(f"  {bench}: " + ", ".join(f"{name}={value:.5g}" for name, value in found.items()))

    # list each row across its crossings
    if rows:
        lines.append("rows across the crossings")
    for row in rows:
        values, missing = row_values(row, table, list(table))
        cells = [f"{corner} {value:.5g}" for corner, value in values.items()]
        cells += [f"{corner} missing" for corner in missing]
        line = f"  {row['name']} ({limit_text(row)}): " + ", ".join(cells)
        if values:
            corner, value = worst(row, values)
            line += f"; worst {value:.5g} at {corner}"
        lines.append(line)
        if missing:
            missing_rows.append(f"{row['name']} at {', '.join(missing)}")

    # the hold against R_hold Cf at the same crossing
    ratios, no_ratio = hold_ratios(table)
    short = [corner for corner, ratio in ratios.items() if ratio < HOLD_TAU_MIN]
    if ratios or no_ratio:
        cells = [f"{corner} {ratio:.3g}" for corner, ratio in ratios.items()] + [f"{corner} missing" for corner in no_ratio]
        lines.append(f"  hold over R_hold Cf (at least {HOLD_TAU_MIN:g}): " + ", ".join(cells))
    if short:
        lines.append("hold shorter than three R_hold Cf at: " + ", ".join(short))
    if no_ratio:
        missing_rows.append(f"hold over R_hold Cf at {', '.join(no_ratio)}")

    # name what went wrong
    for failure in failures:
        lines.append(f"no figure from {failure}")
    if missing_rows:
        lines.append("rows without a figure: " + "; ".join(missing_rows))
    if fallbacks:
        lines.append("transient operating point in: " + ", ".join(fallbacks))
    else:
        lines.append("every operating point by Newton")
    return "\n".join(lines), bool(failures or missing_rows or fallbacks or short)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jerlo.crossings", description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of the run, build/signoff/crossings/spec")
    parser.add_argument("--config", type=Path, default=Path("benches/crossings.toml"),
                        help="the crossing configuration (default: benches/crossings.toml)")
    args = parser.parse_args(argv)
    try:
        corners, benches, rows = load_config(args.config)
        print(f"crossings: reading {len(benches)} benches at {len(corners)} corners in {args.spec}", file=sys.stderr)
        table, fallbacks, failures = gather(args.spec, benches, corners)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    text, failed = report(table, fallbacks, rows, failures)
    print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
