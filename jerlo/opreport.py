"""Jerlo operating-point report: devices, feedback factor, SMC conditions and headroom."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from jerlo import netlist
from jerlo.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
PREFIX = "xdut.xcore."
QUANTITIES = ["ids", "vgs", "vds", "vth", "vdss", "gm", "gds", "ige", "cgg", "cgs", "cgd", "cdd"]

# OTA devices by role, as named in ip/jerlo_ota.spice
INPUT = "xota.xmin_p"
INPUT_INVERTING = "xota.xmin_n"
TAIL = "xota.xmtail"
STAGE2 = "xota.xms2"
OUTPUT_NMOS = "xota.xmn3"
FEEDFORWARD = "xota.xmff"
MILLER = "xota.xcm"
NODE2 = "xota.n2"
LOADS = {"120p": 120e-12, "10p": 10e-12}


def read_devices(path):
    """Device quantities from ngspice's 'show all : ...' output, by flat instance path."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    devices = {}
    names = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            names = None
            continue
        if words[0] == "device":
            names = [_device_path(word) for word in words[1:]]
            for name in names:
                if name:
                    devices.setdefault(name, {})
        elif names and words[0] in QUANTITIES:
            if len(words) != len(names) + 1:
                raise MeasureError(f"{path}: row {words[0]} has {len(words) - 1} values for {len(names)} devices")
            for name, value in zip(names, words[1:]):
                if name:
                    try:
                        devices[name][words[0]] = float(value)
                    except ValueError:
                        raise MeasureError(f"{path}: {name} {words[0]} reads {value!r}") from None
    devices = {name: values for name, values in devices.items() if values}
    if not devices:
        raise MeasureError(f"{path}: no MOS device found")
    return devices


def _device_path(word):
    # n.xdut.xcore.xota.xmin_p.nsg13_hv_pmos names the kit wrapper's inner device
    match = re.fullmatch(r"n\.(.+)\.nsg13_\w+", word.lower())
    return match.group(1) if match else None


def read_nodes(path):
    """Node voltages from ngspice's print output (v(node) = value)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    nodes = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*v\(([\w.]+)\)\s*=\s*(\S+)\s*", line.lower())
        if match:
            nodes[match.group(1)] = float(match.group(2))
    if not nodes:
        raise MeasureError(f"{path}: no node voltage found")
    return nodes


def node_load(flat, devices, node):
    """Conductance and capacitance that the devices and capacitors on one node present."""
    conductance = capacitance = 0.0
    for path, model, nodes, params in flat:
        if model == "cparasitic" and node in nodes:
            capacitance += netlist.number(params["c"])
        elif model in ("cap_cmim", netlist.MIM_CORE) and node in nodes:
            capacitance += netlist.mim_capacitance(params, model)
        elif model.startswith("sg13_") and node in nodes[:3]:
            device = devices[path[len(PREFIX):]] if path.startswith(PREFIX) else devices[path]
            drain, gate, source = nodes[:3]
            if gate == node:
                capacitance += abs(device["cgg"])
            if node in (drain, source):
                capacitance += abs(device["cdd"])
                conductance += device["gds"]
                if gate in (drain, source):
                    conductance += device["gm"]
    return conductance, capacitance


def report(devices, nodes, vdd):
    design = netlist.read(sorted((ROOT / "ip").glob("*.spice")))
    flat = netlist.flatten(design, "jerlo_channel_open", PREFIX)
    miller = next(params for path, model, _, params in flat if path == PREFIX + MILLER)
    for role in (INPUT, INPUT_INVERTING, TAIL, STAGE2, OUTPUT_NMOS, FEEDFORWARD):
        if role not in devices:
            raise MeasureError(f"no device {role} in the operating point")

    # feedback factor at ninn
    _, input_node = node_load(flat, devices, PREFIX + "ninn")
    feedback = sum(netlist.mim_capacitance(params, model) for path, model, nodes, params in flat
                   if model in ("cap_cmim", netlist.MIM_CORE) and PREFIX + "ninn" in nodes and PREFIX + "out" in nodes)
    beta = feedback / input_node

    # SMC quantities
    gm1 = devices[INPUT]["gm"]
    cm = netlist.mim_capacitance(miller)
    go2, cp2 = node_load(flat, devices, PREFIX + NODE2)
    gm2 = devices[STAGE2]["gm"]
    gml = devices[OUTPUT_NMOS]["gm"]
    figures = {
        "beta": beta, "inverse_beta": 1 / beta, "gm1_us": gm1 * 1e6, "cm_pf": cm * 1e12,
        "gbw_hz": gm1 / (2 * math.pi * cm), "outer_crossover_hz": beta * gm1 / (2 * math.pi * cm),
        "go2_cp2_hz": go2 / (2 * math.pi * cp2), "cp2_ff": cp2 * 1e15,
        "smc_condition_ratio": (go2 / cp2) / (gm1 / cm),
        "smc_condition_ratio_beta": (go2 / cp2) / (beta * gm1 / cm),
        "gmf_over_gml": devices[FEEDFORWARD]["gm"] / gml,
    }
    _, out_node = node_load(flat, devices, PREFIX + "out")
    for name, load in LOADS.items():
        total = load + out_node
        omega = math.sqrt(gm2 * gml / (cp2 * total))
        figures[f"pair_hz_{name}"] = omega / (2 * math.pi)
        figures[f"zeta_{name}"] = go2 / 2 * math.sqrt(total / (gm2 * gml * cp2))

    # input gate current and headroom
    on_inputs = [path[len(PREFIX):] for path, model, nodes, _ in flat
                 if model.startswith("sg13_") and {PREFIX + "ninp", PREFIX + "ninn"} & set(nodes[:3])]
    figures["input_gate_current_pa"] = max(abs(devices[path]["ige"]) for path in on_inputs) * 1e12
    vcm = nodes["xdut.vcm"] if "xdut.vcm" in nodes else nodes["vcm"]
    tail = devices[TAIL]
    ceiling = vdd - abs(tail["vdss"]) - abs(devices[INPUT]["vgs"])
    figures["vcm_v"] = vcm
    figures["input_ceiling_v"] = ceiling
    figures["ceiling_margin_mv"] = (ceiling - vcm) * 1e3
    return figures


def device_table(devices):
    lines = [f"{'device':28s} {'ids nA':>9s} {'gm uS':>8s} {'gds nS':>9s} {'ig pA':>8s} "
             f"{'cgg fF':>8s} {'cgs fF':>8s} {'cgd fF':>8s} {'vgs V':>7s} {'vds V':>7s} {'vdss V':>7s}"]
    for name in sorted(devices):
        device = devices[name]
        lines.append(f"{name:28s} {device['ids'] * 1e9:9.2f} {device['gm'] * 1e6:8.3f} {device['gds'] * 1e9:9.3f} "
                     f"{device['ige'] * 1e12:8.3f} {device['cgg'] * 1e15:8.2f} {device['cgs'] * 1e15:8.2f} "
                     f"{device['cgd'] * 1e15:8.2f} {device['vgs']:7.3f} {device['vds']:7.3f} {device['vdss']:7.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jerlo.opreport", description=__doc__)
    parser.add_argument("--dir", type=Path, default=None, help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or Path(os.environ.get("SIGNOFF_DIR", ""))
    if not (folder / "devices.txt").is_file():
        print(f"op_report: no devices.txt in {folder}", file=sys.stderr)
        return 1
    try:
        devices = read_devices(folder / "devices.txt")
        nodes = read_nodes(folder / "nodes.txt")
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if math.isnan(vdd):
            raise MeasureError("SIGNOFF_VDD is not set")
        figures = report(devices, nodes, vdd)
    except (MeasureError, netlist.NetlistError, KeyError) as error:
        print(f"op_report: {error}", file=sys.stderr)
        return 1
    for line in device_table(devices):
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
