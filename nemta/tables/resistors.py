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
CAPACITOR = "cap_filter"
PLATES = ((10.0, 10.0), (20.0, 20.0), (30.0, 30.0), (10.0, 40.0))
CAP_FREQUENCY = 1e3
# every plate must sit within this share of the area and edge fit
CAP_FIT = 5e-3


def resistor_path(kit_name, root=TABLES):
    return Path(root) / kit_name / "resistors.json"


def resistor_line(kit, kind, name, nets, length):
    return netlist.device_line(kit, Device(name, kind, tuple(nets.split()), float(kit["device"][kind]["width"]), length))


def capacitor_line(kit, name, nets, width, length):
    return netlist.device_line(kit, Device(name, CAPACITOR, tuple(nets.split()), width, length))


def deck(kit, corner):
    lines = [f"* nemta resistor sweep: {kit['name']} at {corner.name}", *sweep.model_lines(kit, corner),
             f".temp {corner.temp}", f"vr top 0 dc {BIAS:g}"]
    probes = []
    for kind in KINDS:
        for index, length in enumerate(LENGTHS):
            name = f"{kind}_{index}"
            lines += [f"v{name} top a_{name} 0", resistor_line(kit, kind, name, f"a_{name} 0 0", length)]
            probes.append(f"i(v{name})")

    # plates
    plates = []
    for index, (width, length) in enumerate(PLATES):
        name = f"{CAPACITOR}_{index}"
        lines += [f"v{name} c_{name} 0 dc 0 ac 1", capacitor_line(kit, name, f"c_{name} 0", width, length)]
        plates.append(f"i(v{name})")

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op", f"wrdata resistors.txt {' '.join(probes)}",
              f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}", f"wrdata capacitors.txt {' '.join(plates)}",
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


def fit_plates(plates, capacitances):
    """Capacitance per area (fF/um2) and per edge length (fF/um) of C = area W L + edge 2 (W + L)."""
    plates, capacitances = np.asarray(plates, dtype=float), np.asarray(capacitances, dtype=float)
    if np.any(~np.isfinite(capacitances)) or np.any(capacitances <= 0):
        raise sweep.SweepError(f"capacitances not positive: {capacitances}")
    widths, lengths = plates[:, 0], plates[:, 1]
    terms = np.column_stack([widths * lengths, 2 * (widths + lengths)])
    femtofarads = capacitances * 1e15
    (area, edge), *_ = np.linalg.lstsq(terms, femtofarads, rcond=None)
    error = np.max(np.abs(terms @ (area, edge) - femtofarads) / femtofarads)
    if error > CAP_FIT:
        raise sweep.SweepError(f"C(W, L) does not fit area and edge: {error * 100:.2f} % off")
    return float(area), float(edge)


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

    # the ac scale is written once, then the real and imaginary part of every current
    ac = sweep._blocks(Path(folder) / "capacitors.txt", 1 + 2 * len(PLATES), 1)[0]
    if not math.isclose(ac[0], CAP_FREQUENCY, rel_tol=1e-9):
        raise sweep.SweepError(f"capacitors.txt holds {ac[0]:g} Hz, not {CAP_FREQUENCY:g} Hz")
    currents = np.hypot(ac[1::2], ac[2::2])
    area, edge = fit_plates(PLATES, currents / (2 * math.pi * CAP_FREQUENCY))
    found[CAPACITOR] = {"area_ff_um2": area, "edge_ff_um": edge}
    return found


def build(kit_names, root=TABLES, work=None, stream=None):
    work = Path(work or sweep.ROOT / "build" / "tables")
    for kit_name in kit_names:
        kit = kits.load(kit_name)
        result = {"command": f"python -m nemta.tables resistors {kit_name}", "kit": kit_name,
                  "ngspice": sweep.ngspice_version(), "bias_v": BIAS, "lengths_um": list(LENGTHS),
                  "plates_um": [list(plate) for plate in PLATES], "cap_frequency_hz": CAP_FREQUENCY,
                  "models": {kind: kit["device"][kind]["model"] for kind in (*KINDS, CAPACITOR)}, "corners": {}}
        for corner in sweep.corners(kit_name):
            result["corners"][corner.name] = characterise(kit_name, corner, work / kit_name / f"resistors_{corner.name}")
            if stream:
                found = result["corners"][corner.name]
                sheets = ", ".join(f"{kind} {found[kind]['sheet']:.1f} ohm/sq" for kind in KINDS)
                plate = found[CAPACITOR]
                print(f"{kit_name} {corner.name}: {sheets}, {CAPACITOR} {plate['area_ff_um2']:.4f} fF/um2 "
                      f"{plate['edge_ff_um']:.4f} fF/um", file=stream, flush=True)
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
            entry = kinds[CAPACITOR]
            for field in ("area_ff_um2", "edge_ff_um"):
                value = entry[field]
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ValueError(f"{corner} {CAPACITOR} {field} is not a number")
            if entry["area_ff_um2"] <= 0:
                raise ValueError(f"{corner} {CAPACITOR} is not a positive capacitor")
    except (ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path}: garbled resistor table ({error})") from None
    return data
