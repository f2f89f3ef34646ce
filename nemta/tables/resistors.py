import json
import math
from pathlib import Path

import numpy as np

from .. import kits, netlist
from ..circuit import Device
from . import sweep
from .table import TABLES, TableError

KINDS = ("res_load", "res_filter")
LENGTHS = (2.0, 5.0, 10.0, 20.0, 40.0)
BIAS = 0.1
# a straight line through R(L) must hold to this share at every length
LINEARITY = 2e-3


def resistor_path(kit_name, root=TABLES):
    return Path(root) / kit_name / "resistors.json"


def resistor_line(kit, kind, name, nets, length):
    return netlist.device_line(kit, Device(name, kind, tuple(nets.split()), float(kit["device"][kind]["width"]), length))


def deck(kit, corner):
    lines = [f"* nemta resistor sweep: {kit['name']} at {corner.name}", *sweep.model_lines(kit, corner),
             f".temp {corner.temp}", f"vr top 0 dc {BIAS:g}"]
    probes = []
    for kind in KINDS:
        for index, length in enumerate(LENGTHS):
            name = f"{kind}_{index}"
            lines += [f"v{name} top a_{name} 0", resistor_line(kit, kind, name, f"a_{name} 0 0", length)]
            probes.append(f"i(v{name})")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op", f"wrdata resistors.txt {' '.join(probes)}",
              "echo nemta resistors done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit(lengths, resistances):
    """End resistance and resistance per um of a straight line through R(L)."""
    lengths, resistances = np.asarray(lengths, dtype=float), np.asarray(resistances, dtype=float)
    if np.any(~np.isfinite(resistances)) or np.any(resistances <= 0):
        raise sweep.SweepError(f"resistances not positive: {resistances}")
    slope, end = np.polyfit(lengths, resistances, 1)
    error = np.max(np.abs(end + slope * lengths - resistances) / resistances)
    if error > LINEARITY:
        raise sweep.SweepError(f"R(L) is not straight: {error * 100:.2f} % off the line")
    return float(end), float(slope)


def characterise(kit_name, corner, folder):
    kit = kits.load(kit_name)
    sweep.run_deck(kit, deck(kit, corner), folder, "resistors", "nemta resistors done")
    row = sweep._blocks(Path(folder) / "resistors.txt", 1 + len(KINDS) * len(LENGTHS), 1)[0, 1:]
    found = {}
    for position, kind in enumerate(KINDS):
        currents = row[position * len(LENGTHS):(position + 1) * len(LENGTHS)]
        end, per_um = fit(LENGTHS, BIAS / currents)
        found[kind] = {"width": float(kit["device"][kind]["width"]), "end": end, "per_um": per_um,
                       "sheet": per_um * float(kit["device"][kind]["width"])}
    return found


def build(kit_names, root=TABLES, work=None, stream=None):
    work = Path(work or sweep.ROOT / "build" / "tables")
    for kit_name in kit_names:
        kit = kits.load(kit_name)
        result = {"command": f"python -m nemta.tables resistors {kit_name}", "kit": kit_name,
                  "ngspice": sweep.ngspice_version(), "bias_v": BIAS, "lengths_um": list(LENGTHS),
                  "models": {kind: kit["device"][kind]["model"] for kind in KINDS}, "corners": {}}
        for corner in sweep.corners(kit_name):
            result["corners"][corner.name] = characterise(kit_name, corner, work / kit_name / f"resistors_{corner.name}")
            if stream:
                sheets = ", ".join(f"{kind} {value['sheet']:.1f} ohm/sq" for kind, value in result["corners"][corner.name].items())
                print(f"{kit_name} {corner.name}: {sheets}", file=stream, flush=True)
        path = resistor_path(kit_name, root)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")


def load(kit_name, root=TABLES):
    path = resistor_path(kit_name, root)
    if not path.is_file():
        raise TableError(f"no resistor table for {kit_name} ({path})")
    try:
        data = json.loads(path.read_text())
        if data["kit"] != kit_name:
            raise TableError(f"{path} holds kit {data['kit']}, not {kit_name}")
        for corner, kinds in data["corners"].items():
            for kind in KINDS:
                entry = kinds[kind]
                for field in ("width", "end", "per_um"):
                    if not math.isfinite(float(entry[field])):
                        raise ValueError(f"{corner} {kind} {field} is not a number")
                if float(entry["per_um"]) <= 0 or float(entry["width"]) <= 0:
                    raise ValueError(f"{corner} {kind} is not a positive resistor")
    except (ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path}: garbled resistor table ({error})") from None
    return data
