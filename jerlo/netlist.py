"""Jerlo schematic netlist reading and design rules."""

import re
from dataclasses import dataclass, field
from pathlib import Path

MIM_AREA_LIMIT_UM2 = 5625.0
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "cparasitic",
               "rppd", "rsil", "rhigh", "dantenna", "dpantenna"}
THICK_OXIDE = {"sg13_hv_nmos", "sg13_hv_pmos"}
MIM_CORE = "cmim_core"
MIM_CELL = "jerlo_mim"
MIM_MODELS = ("cap_cmim", MIM_CORE, MIM_CELL)
PARAMETER = r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    """A netlist that cannot be read or breaks a design rule."""


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def number(text):
    """A SPICE number with an engineering suffix (5p, 57.735u, 1meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def _logical_lines(text):
    lines = []
    for index, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"line {index}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
        else:
            lines.append((index, line.strip()))
    return lines


def parse(text):
    """The subcircuits of a netlist, by name."""
    subcircuits = {}
    current = None
    for index, line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"line {index}: .subckt inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"line {index}: .subckt without a name")
            current = Subcircuit(words[1].lower(), [word.lower() for word in words[2:] if "=" not in word])
            subcircuits[current.name] = current
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"line {index}: .ends without .subckt")
            current = None
        elif head.startswith("."):
            continue
        elif current is None:
            raise NetlistError(f"line {index}: element {words[0]} outside a subcircuit")
        else:
            current.instances.append(_instance(words, index))
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return subcircuits


def _instance(words, index):
    joined = " ".join(words)
    params = {key.lower(): value for key, value in re.findall(PARAMETER, joined)}
    positional = re.sub(PARAMETER, "", joined).split()
    name = positional[0].lower()
    if name[0] == "x":
        if len(positional) < 3:
            raise NetlistError(f"line {index}: {positional[0]} has no model")
        return Instance(name, [node.lower() for node in positional[1:-1]], positional[-1].lower(), params, index)
    if name[0] == "c" and len(positional) == 4 and positional[3].lower() == MIM_CORE:
        return Instance(name, [node.lower() for node in positional[1:3]], MIM_CORE, params, index)
    return Instance(name, [node.lower() for node in positional[1:]], name[0], params, index)


def read(paths):
    """Every subcircuit of several files, by name."""
    subcircuits = {}
    for path in paths:
        try:
            found = parse(Path(path).read_text())
        except NetlistError as error:
            raise NetlistError(f"{path}: {error}") from None
        for name, subcircuit in found.items():
            if name in subcircuits:
                raise NetlistError(f"{path}: {name} is defined twice")
            subcircuits[name] = subcircuit
    return subcircuits


# design rules

def mim_faults(subcircuits):
    """Every MIM device above the kit's largest, jerlo_mim instances included."""
    faults = []
    for subcircuit in subcircuits.values():
        for instance in subcircuit.instances:
            if instance.model not in MIM_MODELS:
                continue
            if subcircuit.name == MIM_CELL:
                continue
            try:
                area = _mim_area_um2(instance)
            except KeyError:
                faults.append(f"{subcircuit.name}.{instance.name}: {instance.model} without w and l")
                continue
            if area > MIM_AREA_LIMIT_UM2:
                faults.append(f"{subcircuit.name}.{instance.name}: {area:.0f} um2 above {MIM_AREA_LIMIT_UM2:.0f}")
    return faults


def _mim_area_um2(instance):
    # the wrapper and jerlo_mim take metres, the core model micrometres
    scale = 1.0 if instance.model == MIM_CORE else 1e12
    return number(instance.params["w"]) * number(instance.params["l"]) * scale


def element_faults(subcircuits):
    """Ideal elements, unknown models, bare MIM core models and m= on the project's own subcircuits."""
    faults = []
    for subcircuit in subcircuits.values():
        for instance in subcircuit.instances:
            where = f"{subcircuit.name}.{instance.name}"
            if instance.model == MIM_CORE:
                if subcircuit.name != MIM_CELL:
                    faults.append(f"{where}: {MIM_CORE} outside {MIM_CELL}, so without the mismatch draw")
                continue
            if instance.name[0] != "x":
                faults.append(f"{where}: a plain SPICE element, where only kit devices and own cells may stand")
            elif instance.model in subcircuits:
                if "m" in instance.params:
                    faults.append(f"{where}: m= on the own subcircuit {instance.model}")
                if len(instance.nodes) != len(subcircuits[instance.model].ports):
                    faults.append(f"{where}: {len(instance.nodes)} nodes for {instance.model}'s "
                                  f"{len(subcircuits[instance.model].ports)} ports")
            elif instance.model not in KIT_DEVICES:
                faults.append(f"{where}: unknown model {instance.model}")
    return faults


def thin_oxide_faults(subcircuits, top, nodes):
    """Thin-oxide MOS whose gate, drain or source reaches one of the given nodes of the top cell."""
    faults = []

    def walk(name, mapping, path):
        for instance in subcircuits[name].instances:
            reached = [mapping.get(node, f"{path}{node}") for node in instance.nodes]
            if instance.model in subcircuits:
                ports = subcircuits[instance.model].ports
                walk(instance.model, dict(zip(ports, reached)), f"{path}{instance.name}.")
            elif instance.model.startswith("sg13_") and instance.model not in THICK_OXIDE:
                touched = set(reached[:3]) & set(nodes)
                if touched:
                    faults.append(f"{path}{instance.name}: {instance.model} on {', '.join(sorted(touched))}")

    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    walk(top, {port: port for port in subcircuits[top].ports}, "")
    return faults


def flatten(subcircuits, top, prefix=""):
    """Kit-device and jerlo_mim instances of a cell, each as (path, model, nodes, params) with flat node names."""
    flat = []

    def walk(name, mapping, path):
        for instance in subcircuits[name].instances:
            nodes = [mapping.get(node, f"{path}{node}") for node in instance.nodes]
            if instance.model in subcircuits and instance.model != MIM_CELL:
                ports = subcircuits[instance.model].ports
                walk(instance.model, dict(zip(ports, nodes)), f"{path}{instance.name}.")
            else:
                flat.append((f"{path}{instance.name}", instance.model, nodes, instance.params))

    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    walk(top, {port: f"{prefix}{port}" for port in subcircuits[top].ports}, prefix)
    return flat


def mim_capacitance(params, model="cap_cmim", area_density=1.5e-15, perimeter_density=40e-18):
    """A MIM's value at typical from its w and l (area and perimeter terms of the kit's model)."""
    scale = 1.0 if model == MIM_CORE else 1e6
    width, length = number(params["w"]) * scale, number(params["l"]) * scale
    return area_density * width * length + perimeter_density * 2 * (width + length)
