"""Jerlo channel decks, started from a Newton operating point and run with a step-control retry."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

CHANNEL = "ip/jerlo_channel.spice"
TOPS = ("ip/jerlo_array4.spice",)
ARRAY_START = "benches/array_start.sp"
ARRAY_CHANNELS = 4

# The array's cores and taps are the channel's core and tap, numbered, and so are its per-channel
# nodes; the shared distributor keeps its names.
CHANNEL_COPIES = [re.compile(pattern, re.I) for pattern in (
    r"^xdut\.(xcore)\.", r"^xdut\.(xtap)\.", r"^xdut\.(vbp)$", r"^(out|inp|inn|settle|inp_src|inn_src|settle_src)$")]
EXTRACTED = re.compile(r"(?m)^\*\s*(\w+), extracted by (?:Magic|the project)\s*$")
CONTROL = re.compile(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*\n?")
FAILURES = re.compile(r"Transient op|Timestep too small|^\s*Error\b|simulation\(s\) aborted|interrupted", re.I | re.M)
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SOURCE = re.compile(r"(?im)^v\S*\s+(\S+)\s+(\S+)")
IC_LINE = re.compile(r"^\.ic\s+v\((\S+)\)\s*=\s*(\S+)\s*$", re.I)

# The operating point is accepted at about a millivolt of node-voltage change. The input nodes
# see about 1e-14 S beside the gate resistance of the thick-oxide devices on them, so round-off
# moves them by tenths of a millivolt at each Newton step and the default 1 uV test is never met.
# Away from balance the pseudo-resistors carry under 1e-16 A, below that round-off, and Newton
# wanders. Every point is therefore reached by continuation: first with SHUNT from every node to
# ground, where Newton converges to a state near balance, then from that state as start values
# with no shunt. Which tolerance and which shunt Newton meets first differ from corner to corner,
# so these are tried in turn.
SHUNTS = ("1e-16", "1e-14", "1e-15", "1e-13")
OP_TOLERANCES = ("3e-3", "1e-3", "1e-2", "3e-4")

# Some transients stop with "timestep too small" at an internal edge of the settle control,
# where a node of the kit's MOS turns to NaN and every smaller step fails too. The edge that
# fails stays put when the method, the solver or the tolerances change, and comes and goes with
# the maximum step, so such a run is repeated with other maximum steps, and each retry is
# printed. The trapezoidal method comes last, since it rings on capacitor currents such as the
# supply's, and backward Euler is never tried, since it damps the circuit's own ringing. In the
# short_drop deck at fast every gear step limit stopped where the settle control's pulse ended,
# and the trapezoidal method passed there at 0.1, 0.14 and 0.5 of the step but not at 0.2 or 0.28;
# at slow it passed only at 0.1, after four trapezoidal tries that cost about nine minutes. So it
# is tried at the step limits that passed first. With the link in the pseudo-resistors the same
# deck at fast stopped at every one of those and passed at 0.06, which costs about seven CPU
# minutes there, so that limit comes last.
RETRIES = tuple((None, factor) for factor in (1.0, 0.8, 0.6, 1.4, 0.45, 0.3, 1.2, 0.7, 0.2, 0.5, 0.35, 0.14, 0.1)) + tuple(
    ("method=trap", factor) for factor in (0.1, 0.14, 0.5, 0.2, 0.35, 0.06))
# A deck that measures neither ringing nor a supply current may take the trapezoidal method early
# (--trap-early). In the short_drop deck at slow only gear at 0.2 of the step passed, at typical
# the trapezoidal method passed at 0.1, and at fast, where every gear try stopped, it passed only
# at 0.06. With the settle control biased from its own diode, every one of those stopped at slow,
# and gear at 0.1 of the step passed at tt, slow and fast (about 70 s each). These come right
# after the first stop, and the other tries keep their order.
FIRST_PASSES = ((None, 0.1), (None, 0.2), ("method=trap", 0.1), ("method=trap", 0.06))
TRAP_EARLY = RETRIES[:1] + FIRST_PASSES + tuple(
    retry for retry in RETRIES[1:] if retry[0] and retry not in FIRST_PASSES) + tuple(
    retry for retry in RETRIES[1:] if not retry[0] and retry not in FIRST_PASSES)
STOP_TIME = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")


class RunError(Exception):
    """A deck that gives no usable run."""


def compose(deck, header, netlist, root):
    """The deck with the sign-off header, the cells and the channel top in place of its own include."""
    lines = deck.splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise RunError("the deck has no title line")
    include = re.compile(rf"(?im)^\.include\s+{re.escape(CHANNEL)}\s*$")
    body = "\n".join(lines[1:])
    if not include.search(body):
        raise RunError(f"the deck does not include {CHANNEL}")
    files = [f'.include "{header}"', f'.include "{netlist}"', f'.include "{Path(root) / CHANNEL}"']
    body = include.sub(lambda match: "\n".join(files), body, count=1)

    # point the levels above the channel at the project
    for top in TOPS:
        body = re.sub(rf"(?im)^\.include\s+{re.escape(top)}\s*$", lambda match: f'.include "{Path(root) / top}"', body)
    return lines[0] + "\n" + body + ("\n" if not body.endswith("\n") else "")


def compose_block(deck, header, netlist):
    """A block deck with the sign-off header and the cells after its title."""
    lines = deck.splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise RunError("the deck has no title line")
    if re.search(rf"(?im)^\.include\s+{re.escape(CHANNEL)}\s*$", deck):
        raise RunError(f"a block deck must not include {CHANNEL}")
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"'] + lines[1:]) + "\n"


def seconds_of(word):
    match = re.fullmatch(r"(?i)([-+\d.e]+)([fpnum]?)s?", word)
    if not match:
        raise RunError(f"unreadable time {word}")
    return float(match[1]) * UNITS.get(match[2].lower(), 1.0)


def smaller_steps(text, factor):
    """The deck with the maximum step of each transient scaled by factor (given, or its default)."""
    def scale(match):
        words = [word for word in match[2].split() if word.lower() != "uic"]
        if len(words) < 2:
            raise RunError(f"unreadable transient line: {match[0].strip()}")
        values = [seconds_of(word) for word in words[:4]]
        step, stop = values[0], values[1]
        start = values[2] if len(values) > 2 else 0.0
        largest = values[3] if len(values) > 3 else min(step, (stop - start) / 50)
        tail = " uic" if "uic" in match[2].lower() else ""
        return f"{match[1]}{step:g} {stop:g} {start:g} {largest * factor:g}{tail}"
    return re.sub(r"(?im)^(\s*tran\s+)(.*)$", scale, text)


def ahead_of_control(deck, text):
    match = CONTROL.search(deck)
    if not match:
        raise RunError("the deck has no control block")
    return deck[:match.start()] + text + deck[match.start():]


def with_option(deck, option):
    return ahead_of_control(deck, f".option {option}\n")


def op_deck(deck, tolerance):
    """The deck solving its operating point alone and writing every node voltage."""
    control = f".option vntol={tolerance}\n.control\nop\nwrnodev op.ic\n.endc\n"
    if not CONTROL.search(deck):
        raise RunError("the deck has no control block")
    return CONTROL.sub(lambda match: control, deck, count=1)


def initial_state(ic_text, deck, kind=".ic"):
    """The operating point as .ic (or .nodeset) lines, leaving out the nodes that voltage sources drive."""
    driven = {node.lower() for pair in SOURCE.findall(deck) for node in pair}
    pairs = []
    for line in ic_text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = IC_LINE.match(line.strip())
        if not match:
            raise RunError(f"unreadable line in the operating point: {line.strip()}")
        node, value = match.groups()
        if not math.isfinite(float(value)):
            raise RunError(f"the operating point holds {value} at {node}")
        if "#" not in node and node.lower() not in driven and node != "0":
            pairs.append(f"v({node})={value}")
    if not pairs:
        raise RunError("the operating point holds no node")
    lines = "".join(f"{kind} {' '.join(pairs[start:start + 8])}\n" for start in range(0, len(pairs), 8))
    return "* the operating point solved by Newton in op.sp\n" + lines


def zero_state(ic_text, deck):
    """.ic lines at 0 V for every node of the operating point.

    Under uic ngspice starts each node from its .nodeset value, so a transient that must start from
    0 V and was given the point as start values for its own op needs these as well.
    """
    zeroed = [IC_LINE.sub(lambda match: f".ic v({match.group(1)})=0", line.strip()) for line in ic_text.splitlines()]
    return initial_state("\n".join(zeroed), deck, ".ic")


def check_log(text):
    hit = FAILURES.search(text)
    if hit:
        raise RunError(f"ngspice reported '{hit.group(0).strip()}'")
    if "Doing analysis" not in text:
        raise RunError("ngspice ran no analysis")


def simulate(folder, name, text):
    """Run text as NAME.sp in folder, keep its log as NAME.log, and return the exit code and the log."""
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    return done.returncode, log


def solve_op(folder, deck, start="", name="op"):
    """Solve the deck's operating point by Newton, shunted first; return the point and its tolerance."""
    failures = []
    for tolerance in OP_TOLERANCES:
        for shunt in SHUNTS:
            try:
                shunted = shunted_newton(folder, ahead_of_control(deck, start + f".option gshunt={shunt}\n"),
                                         tolerance, f"{name}_shunted")
                point = newton(folder, ahead_of_control(deck, initial_state(shunted, deck, ".nodeset")),
                               tolerance, name)
            except RunError as error:
                failures.append(f"{tolerance} V, shunt {shunt} S: {error}")
                print(f"spicerun: {name}: no operating point by Newton at vntol={tolerance} from a"
                      f" {shunt} S shunt", file=sys.stderr)
                continue
            print(f"spicerun: {name}: operating point by Newton at vntol={tolerance} from a {shunt} S shunt",
                  file=sys.stderr)
            return point, tolerance
    raise RunError(f"{name}: " + "; ".join(failures))


def shunted_newton(folder, deck, tolerance, name):
    """The shunted point, by source stepping alone first and then by ngspice's whole sequence.

    From 0 V Newton and both gmin-stepping methods fail on these decks before source stepping
    finds the point, which in the array costs about three times the source stepping itself.
    """
    try:
        return newton(folder, with_option(deck, "gminsteps=0"), tolerance, name)
    except RunError:
        return newton(folder, deck, tolerance, name)


def newton(folder, deck, tolerance, name):
    """One operating point by Newton at the tolerance, written as NAME.ic; its text."""
    text = op_deck(deck, tolerance).replace("op.ic", f"{name}.ic")
    code, log = simulate(folder, name, text)
    path = folder / f"{name}.ic"
    try:
        check_log(log)
    except RunError as error:
        path.unlink(missing_ok=True)
        raise RunError(f"{name}: {error}") from None
    if code != 0 or not path.is_file():
        raise RunError(f"{name}: ngspice wrote no {name}.ic")
    return path.read_text()


def nominal(deck, header):
    """The deck on the nominal libraries of a mismatch sample's corner, with no MIM draw."""
    text = Path(header).read_text()
    plain = re.sub(r"(?m)^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text)
    if plain == text:
        return None
    path = Path(header).with_name("header_nominal.spice")
    path.write_text("* the nominal libraries of this sample's corner\n" + plain)
    return ahead_of_control(deck.replace(f'.include "{header}"', f'.include "{path}"'), ".param jerlo_mim_draw=0\n")


def schematic(deck, netlist, root):
    """The deck with each cell that signoff extracted put back as its schematic, or None."""
    text = Path(netlist).read_text()
    cells = re.findall(EXTRACTED, text)
    if not cells:
        return None
    for cell in cells:
        source = Path(root) / "ip" / f"{cell}.spice"
        if not source.is_file():
            raise RunError(f"no schematic {source} for the extracted cell {cell}")
        pattern = re.compile(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*")
        body = pattern.search(source.read_text())
        if not body or not pattern.search(text):
            raise RunError(f"no subcircuit {cell} in {source} or in {netlist}")
        text = pattern.sub(lambda match: body.group(0), text, count=1)
        text = re.sub(rf"(?m)^\*\s*{cell}, extracted by (Magic|the project)\s*$",
                      f"* {cell}, schematic in place of its extraction", text)
    path = Path(netlist).with_name("cells_schematic.spice")
    path.write_text("* the sign-off cells with every extracted cell as its schematic\n" + text)
    return deck.replace(f'.include "{netlist}"', f'.include "{path}"')


def tiled(point, channels=ARRAY_CHANNELS):
    """A channel's operating point (.ic lines) repeated on each core of the array, with the array's node names."""
    lines = []
    for line in point.splitlines():
        match = IC_LINE.match(line.strip())
        if not match:
            continue
        node, value = match.groups()
        for copy in CHANNEL_COPIES:
            if copy.match(node):
                names = [copy.sub(lambda found: found.group(0).replace(found.group(1), f"{found.group(1)}{channel}"), node)
                         for channel in range(channels)]
                break
        else:
            names = [node]
        lines += [f".ic v({name}) = {value}" for name in names]
    if not lines:
        raise RunError("the channel's operating point holds no node to tile")
    return "\n".join(lines) + "\n"


def operating_point(folder, deck, header, netlist, root):
    """The operating point by Newton, started from the schematic's point and, for a mismatch sample,
    from its corner's nominal point. An array starts from a channel's point on every core."""
    start = ""
    plain = nominal(deck, header)
    first = plain if plain is not None else deck
    if re.search(rf"(?im)^\.include\s+\"[^\"]*{re.escape(TOPS[0])}\"\s*$", deck):
        channel = compose((Path(root) / ARRAY_START).read_text(), header, netlist, root)
        channel = nominal(channel, header) or channel
        channel = schematic(channel, netlist, root) or channel
        point, _ = solve_op(folder, channel, name="channel")
        start = initial_state(tiled(point), deck, ".nodeset")
    drawn = schematic(first, netlist, root)
    if drawn is not None:
        point, _ = solve_op(folder, drawn, start, name="schematic")
        start = initial_state(point, deck, ".nodeset")
    if plain is not None:
        point, _ = solve_op(folder, plain, start, name="nominal")
        start = initial_state(point, deck, ".nodeset")
    return solve_op(folder, deck, start)


def run(folder, text, retries=RETRIES):
    """Run the deck as run.sp, retrying with other step settings where ngspice stops on its step control."""
    for attempt, (option, factor) in enumerate(retries):
        tried = smaller_steps(text, factor) if factor != 1 else text
        if option:
            tried = with_option(tried, option)
        code, log = simulate(folder, "run", tried)
        if "Timestep too small" in log and attempt + 1 < len(retries):
            stop = STOP_TIME.search(log)
            option, factor = retries[attempt + 1]
            print(f"spicerun: timestep too small at {stop.group(1) if stop else 'an unread time'} s, retrying with"
                  f" {option or 'the same options'} and the maximum step times {factor:g}", file=sys.stderr)
            continue
        check_log(log)
        if code != 0:
            raise RunError(f"ngspice exited with {code}")
        return log
    raise RunError("no run finished")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jerlo.spicerun", description=__doc__)
    parser.add_argument("deck", type=Path, help="deck of the channel")
    parser.add_argument("--op-first", action="store_true",
                        help="start the deck from an operating point solved in a run of its own")
    parser.add_argument("--block", action="store_true",
                        help="run a block deck, which includes no channel and needs no schematic or nominal start")
    parser.add_argument("--nodeset", action="store_true",
                        help="pass that point as start values, not as a transient's initial state")
    parser.add_argument("--trap-early", action="store_true",
                        help="after the first stop try the trapezoidal method before other gear steps;"
                             " only for decks that measure neither ringing nor a supply current")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"spicerun: {missing} is not set; run this as a sign-off command bench", file=sys.stderr)
        return 2
    try:
        if not args.deck.is_file():
            raise RunError(f"{args.deck}: no such deck")
        if args.block:
            deck = compose_block(args.deck.read_text(), header, netlist)
        else:
            deck = compose(args.deck.read_text(), header, netlist, Path.cwd())
        if args.op_first:
            print(f"spicerun: {args.deck}: solving the operating point", file=sys.stderr)
            point, tolerance = operating_point(folder, deck, header, netlist, Path.cwd())
            control = CONTROL.search(deck).group(0)
            if args.nodeset or not re.search(r"(?im)^\s*tran\b", control):
                start = initial_state(point, deck, ".nodeset") + f".option vntol={tolerance}\n"
                if re.search(r"(?im)^\s*tran\b.*\buic\b", control):
                    start += zero_state(point, deck)
            else:
                start = initial_state(point, deck)
            deck = ahead_of_control(deck, start)
        print(f"spicerun: {args.deck}: running", file=sys.stderr)
        run(folder, deck, TRAP_EARLY if args.trap_early else RETRIES)
    except RunError as error:
        print(f"spicerun: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
