"""Jerlo model bench."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from jerlo import measure, model, netlist
from jerlo.measure import MeasureError

CHANNEL = Path("ip/jerlo_channel.spice")
TOP = "jerlo_channel_core"
INPUT_NODE = "ninn"
DECKS = {  # folder: (deck, run as a block)
    "mim": ("benches/model_mim.sp", True),
    "pseudores": ("benches/model_pseudores.sp", True),
    "ota": ("benches/model_ota.sp", True),
    "noise": ("benches/noise.sp", False),
}
MIM_STRUCTURES_M = {"large": (50e-6, 50e-6), "small": (10e-6, 10e-6)}
INTEGRATOR_PHASE_DEG = (-95.0, -85.0)
LOG_VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


class BenchError(Exception):
    """A block run or a reading that gives no model parameter."""


# block deck readings

def _complex(table, name):
    return table[f"real({name})"] + 1j * table[f"imag({name})"]


def _read(path, needed):
    try:
        return measure.read_table(path, needed)
    except MeasureError as error:
        raise BenchError(str(error)) from None


def _complex_table(path, vectors):
    return _read(path, ["frequency"] + [f"{part}({vector})" for vector in vectors for part in ("real", "imag")])


def mim_law(path):
    """Area (F/m2) and perimeter (F/m) densities of jerlo_mim from the two test structures."""
    table = _complex_table(path, ["v(large)", "i_large", "v(small)", "i_small"])
    omega = 2 * math.pi * table["frequency"]
    values = {}
    for name in MIM_STRUCTURES_M:
        farads = (_complex(table, f"i_{name}") / _complex(table, f"v({name})")).imag / omega
        if np.any(farads <= 0) or np.ptp(farads) > 1e-3 * np.mean(farads):
            raise BenchError(f"{path}: the {name} structure reads {farads} F, no steady capacitance")
        values[name] = float(np.mean(farads))
    rows = [[width * length, 2 * (width + length)] for width, length in MIM_STRUCTURES_M.values()]
    area, perimeter = np.linalg.solve(np.array(rows), np.array([values[name] for name in MIM_STRUCTURES_M]))
    if area <= 0 or perimeter < 0:
        raise BenchError(f"{path}: the structures give {area:.3g} F/m2 and {perimeter:.3g} F/m")
    return float(area), float(perimeter)


def mim_value(law, width, length):
    area, perimeter = law
    return area * width * length + perimeter * 2 * (width + length)


def pseudoresistor(path):
    table = _complex_table(path, ["yb"])
    try:
        return measure.resistance_from_admittance(table["frequency"], _complex(table, "yb"))
    except MeasureError as error:
        raise BenchError(f"{path}: {error}") from None


def ota_ac(path):
    """Open-loop DC gain, gain-bandwidth product (Hz) and differential input capacitance (F)."""
    table = _complex_table(path, ["v(out)", "v(inp)", "v(inn)", "i_inp", "i_inn"])
    freq = table["frequency"]
    difference = _complex(table, "v(inp)") - _complex(table, "v(inn)")
    if np.any(difference == 0):
        raise BenchError(f"{path}: the OTA's inputs do not move apart")
    gain = _complex(table, "v(out)") / difference
    phase = np.degrees(np.angle(gain))
    if abs(phase[0]) > 1:
        raise BenchError(f"{path}: the gain's phase at {freq[0]:g} Hz is {phase[0]:.2f} deg, so the sweep starts"
                         " above the dominant pole")

    # Read the gain-bandwidth and the input capacitance where the OTA integrates. Lower down,
    # the stage-1 drains' Miller current grows with the gain and inflates the capacitance.
    integrating = (phase > INTEGRATOR_PHASE_DEG[0]) & (phase < INTEGRATOR_PHASE_DEG[1])
    if integrating.sum() < 2:
        raise BenchError(f"{path}: fewer than two points where the gain's phase lies between"
                         f" {INTEGRATOR_PHASE_DEG[0]:g} and {INTEGRATOR_PHASE_DEG[1]:g} deg")
    current = _complex(table, "i_inn") - _complex(table, "i_inp")
    capacitance = (current / (2j * math.pi * freq * -difference)).real
    if np.median(capacitance[integrating]) <= 0:
        raise BenchError(f"{path}: the OTA's input capacitance reads negative, so the pin currents are swapped")
    return {"a0": float(abs(gain[0])), "gbw_hz": float(np.median(freq[integrating] * np.abs(gain[integrating]))),
            "cin_ota_f": float(np.median(capacitance[integrating])), "freq": freq, "gain": gain}


def ota_noise(path):
    table = _read(path, ["frequency", "inoise_spectrum"])
    if np.any(table["inoise_spectrum"] <= 0):
        raise BenchError(f"{path}: a noise density is zero or negative")
    return table["frequency"], table["inoise_spectrum"]


def log_value(path, name):
    """A value that a deck printed as NAME = number in its log."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    found = [value for key, value in LOG_VALUE.findall(path.read_text()) if key == name]
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} lines give {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{path}: {name} = {found[0]} is no number") from None
    if not math.isfinite(value):
        raise BenchError(f"{path}: {name} is not finite")
    return value


def channel_noise(path):
    """The channel's .noise: rms from 1 to 200 Hz (V) and the gain at 10 Hz."""
    table = _read(path, ["frequency", "inoise_spectrum", "onoise_spectrum"])
    try:
        rms = measure.integrated_rms(table["frequency"], table["inoise_spectrum"], *model.NOISE_BAND_HZ)
        ratio = measure.value_at(table["frequency"], table["onoise_spectrum"] / table["inoise_spectrum"],
                                 model.GAIN_REFERENCE_HZ)
    except MeasureError as error:
        raise BenchError(f"{path}: {error}") from None
    return rms, ratio


# drawn capacitors

def capacitors(law, cell_paths, channel_path=CHANNEL):
    """Cin, Cf, Ctest and the wire load on the input node, and the OTA's Cm, from the netlists (F)."""
    try:
        cells = netlist.read(cell_paths)
        cells.update({name: cell for name, cell in netlist.read([channel_path]).items() if name not in cells})
        flat = netlist.flatten(cells, TOP)
    except (netlist.NetlistError, OSError) as error:
        raise BenchError(str(error)) from None

    # sort the input node's devices
    found = {"cin_f": 0.0, "cf_f": 0.0, "ctest_f": 0.0, "wire_f": 0.0}
    for path, kind, nodes, params in flat:
        if INPUT_NODE not in nodes:
            continue
        other = [node for node in nodes if node != INPUT_NODE]
        if kind == netlist.MIM_CELL:
            role = {"inn": "cin_f", "out": "cf_f"}.get(other[0], "ctest_f")
            found[role] += mim_value(law, _length(params, "w", path), _length(params, "l", path))
        elif kind == "cparasitic":
            found["wire_f"] += _length(params, "c", path)
    for name in ("cin_f", "cf_f", "ctest_f"):
        if found[name] <= 0:
            raise BenchError(f"no {name[:-2]} on {INPUT_NODE} in {channel_path}")

    # find Cm inside the OTA
    ota = cells.get("jerlo_ota")
    plates = [instance for instance in (ota.instances if ota else ())
              if instance.model == "cap_cmim" and "cm" in instance.nodes]
    if len(plates) != 1:
        raise BenchError(f"{len(plates)} cap_cmim devices on cm in jerlo_ota, not one")
    found["cm_f"] = mim_value(law, _length(plates[0].params, "w", "Cm"), _length(plates[0].params, "l", "Cm"))
    return found


def _length(params, key, where):
    if key not in params:
        raise BenchError(f"{where} has no {key}")
    try:
        return netlist.number(params[key])
    except netlist.NetlistError as error:
        raise BenchError(f"{where}: {error}") from None


# runs

def run_deck(folder, deck, block):
    """Run one deck through spicerun in its own folder; raise when it gives no usable run."""
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "-m", "jerlo.spicerun", "--op-first"] + (["--block"] if block else []) + [deck]
    print(f"model bench: running {deck} in {folder}", file=sys.stderr, flush=True)
    done = subprocess.run(command, env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)
    (folder / "spicerun.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise BenchError(f"{deck} failed: {' / '.join(tail)}")


def fit(folder, cell_paths, temp_c):
    """The parameter set from the block runs in folder."""
    law = mim_law(folder / "mim" / "mim.dat")
    caps = capacitors(law, cell_paths)
    ota = ota_ac(folder / "ota" / "ota_ac.dat")
    noise_freq, noise_density = ota_noise(folder / "ota" / "ota_noise.dat")
    mapping = {
        "cin_f": caps["cin_f"], "cf_f": caps["cf_f"], "ctest_f": caps["ctest_f"],
        "cp_f": ota["cin_ota_f"] + caps["wire_f"],
        "a0_v_per_v": ota["a0"],
        "gm1_s": 2 * math.pi * ota["gbw_hz"] * caps["cm_f"],
        "cm_f": caps["cm_f"],
        "r_pseudo_ohm": pseudoresistor(folder / "pseudores" / "pseudores.dat"),
        "temp_k": temp_c + 273.15,
        "vcm_v": log_value(folder / "ota" / "run.log", "vcm_v"),
        "ota_noise_hz": list(noise_freq), "ota_noise_v_per_rthz": list(noise_density),
    }
    try:
        parameters = model.Parameters.from_mapping(mapping)
        edge = model.loop_upper_edge_hz(parameters, ota["freq"], ota["gain"])
    except model.ModelError as error:
        raise BenchError(str(error)) from None
    return parameters, {"mim_area_f_per_m2": law[0], "mim_perimeter_f_per_m": law[1], "gbw_hz": ota["gbw_hz"],
                        "cin_ota_f": ota["cin_ota_f"], "wire_f": caps["wire_f"], "f_high_loop_hz": edge}


def noise_error_pct(model_rms, channel_rms):
    if channel_rms <= 0:
        raise BenchError(f"the channel's noise reads {channel_rms:g} V")
    return abs(model_rms / channel_rms - 1) * 100


def _cells_view(path):
    extracted = re.findall(r"(?m)^\*\s*(\w+), extracted by (?:Magic|the project)\s*$", Path(path).read_text())
    return f"extracted {', '.join(extracted)}, other blocks schematic" if extracted else "every block schematic"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jerlo.modelbench", description=__doc__)
    parser.add_argument("--vtest", type=float, default=0.38, help="tester step level VTEST, V")
    parser.add_argument("--reuse", action="store_true", help="fit the runs already in $SIGNOFF_DIR again")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        cell_paths = [Path(os.environ["SIGNOFF_NETLIST"])]
        corner, temp_c = os.environ.get("SIGNOFF_CORNER", "unnamed"), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model bench: {error} is not set or unreadable; run this as a sign-off command bench", file=sys.stderr)
        return 2
    try:
        if not args.reuse:
            for name, (deck, block) in DECKS.items():
                run_deck(folder / name, deck, block)
        parameters, extra = fit(folder, cell_paths, temp_c)
        channel_rms, channel_gain = channel_noise(folder / "noise" / "noise.dat")
        values = model.figures(parameters, args.vtest)
        values["f_high_loop_hz"] = extra["f_high_loop_hz"]
        values["noise_err_pct"] = noise_error_pct(values["vn_uvrms"] * 1e-6, channel_rms)
        values["channel_vn_uvrms"] = channel_rms * 1e6
        values["channel_gain_db"] = 20 * math.log10(channel_gain)
        values.update({"a0_db": 20 * math.log10(parameters.a0_v_per_v), "gm1_us": parameters.gm1_s * 1e6,
                       "cp_pf": parameters.cp_f * 1e12, "r_pseudo_tohm": parameters.r_pseudo_ohm * 1e-12})
    except (BenchError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    view = f"model, with parameters from the block benches at {corner} ({_cells_view(cell_paths[0])})"
    record = {"corner": corner, "view": view, "parameters": parameters.as_mapping(),
              "units": model.UNITS, "readings": extra, "figures": values}
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"model bench: {view}; channel figures from .noise on the channel", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
