import concurrent.futures
import functools
import json
import math
import time
from pathlib import Path

import numpy as np

from .. import kits, netlist
from ..circuit import Device
from . import sweep
from .build import DEVICES, KITS
from .table import TABLES, TableError

VOLTS = tuple(round(0.1 * step, 1) for step in range(37))
# BSIM4 swaps source and drain at exactly VDS = 0, where the SKY130 drain and source readings of the same
# stripes part by up to 14 %, so the 0 V row is measured 1 mV into reverse
ZERO = 1e-3
FREQUENCY = 1e6
NARROW = 2.5
# a forward bias down to this is read as zero
FORWARD = 0.1
# the two outer source stripes of nf=2 against twice the one of nf=1
PAIR_LIMIT = 0.02
WORKERS = 3
KINDS = ("outer", "inner")

# fit instances: name, fingers, finger width, driven terminal. The perimeter of a finger has a part that
# does not grow with its width (2 x 0.29 um in SKY130, 2 z1 or 2 z2 in SG13G2), so a stripe is the straight
# line a W + b through the fingers of 10 um and 2.5 um; W/10 of the 10 um stripe would put a single finger of
# 1 um 6 % to 17 % low.
PROBES = (("outer", 1, sweep.WIDTH, "d"), ("inner", 2, sweep.WIDTH, "d"),
          ("outer_narrow", 1, NARROW, "d"), ("inner_narrow", 2, NARROW, "d"),
          ("pair", 2, sweep.WIDTH, "s"))


def junction_path(kit_name, root=TABLES):
    return Path(root) / kit_name / "junctions.json"


def probe_length(kit, device):
    return float(sweep.device_entry(kit, device)["lengths"][0])


def probe(kit, device, name, fingers, finger, terminal, length=None):
    """A device held off, its drain or source driven, its body on an ammeter of its own.

    The source is driven with the drain at 0 V, so the device sits as in the drain case with
    source and drain swapped."""
    drive = f"drive_{sweep.device_entry(kit, device)['polarity']}"
    body = f"b_{name}"
    nets = (drive, "0", "0", body) if terminal == "d" else ("0", "0", drive, body)
    length = probe_length(kit, device) if length is None else length
    return Device(name, device, nets, fingers * finger, length, fingers)


def deck(kit, corner, probes, volts=VOLTS):
    polarities = sorted({sweep.device_entry(kit, device.kind)["polarity"] for device in probes})
    lines = [f"* nemta junction sweep: {kit['name']} at {corner.name}", *sweep.model_lines(kit, corner),
             f".temp {corner.temp}"]
    lines += [f"v{polarity} drive_{polarity} 0 dc 0 ac 1" for polarity in polarities]
    for device in probes:
        lines += [f"vb_{device.name} {device.nets[3]} 0 0", netlist.device_line(kit, device)]

    # the drives step together, the pfet one below ground
    currents = " ".join(f"i(vb_{device.name})" for device in probes)
    values = " ".join(f"{max(value, ZERO):.6g}" for value in volts)
    signs = {"n": "", "p": "-"}
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set appendwrite",
              f"compose volts values {values}", "let step = 0", f"while step < {len(volts)}"]
    for polarity in polarities:
        lines += [f"let bias = {signs[polarity]}volts[step]", f"alter v{polarity} dc = bias"]
    lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"wrdata junctions.txt {currents}",
              "destroy all", "let step = step + 1", "end", "echo nemta junctions done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(kit_name, corner, probes, folder, volts=VOLTS):
    """{probe name: capacitance (F) at every voltage}, from the body current in quadrature."""
    kit = kits.load(kit_name)
    sweep.run_deck(kit, deck(kit, corner, probes, volts), folder, "junctions", "nemta junctions done")
    rows = sweep._blocks(Path(folder) / "junctions.txt", 1 + 2 * len(probes), len(volts))
    if not np.allclose(rows[:, 0], FREQUENCY, rtol=1e-9):
        raise sweep.SweepError(f"junctions.txt holds {rows[0, 0]:g} Hz, not {FREQUENCY:g} Hz")
    found = {}
    for index, device in enumerate(probes):
        capacitance = rows[:, 2 + 2 * index] / (2 * math.pi * FREQUENCY)
        if np.any(~np.isfinite(capacitance)) or np.any(capacitance <= 0):
            raise sweep.SweepError(f"{kit_name} {device.kind} {device.name}: capacitance not positive: {capacitance}")
        found[device.name] = capacitance
    return found


def characterise(kit_name, device, corner, folder):
    kit = kits.load(kit_name)
    probes = [probe(kit, device, *entry) for entry in PROBES]
    found = measure(kit_name, corner, probes, folder)
    error = found["pair"] / (2 * found["outer"]) - 1
    worst = int(np.argmax(abs(error)))
    if abs(error[worst]) > PAIR_LIMIT:
        raise sweep.SweepError(f"{kit_name} {device} {corner.name}: the nf=2 source is {error[worst] * 100:+.2f} % "
                               f"off two outer stripes at {VOLTS[worst]:g} V")
    result = {f"{name}_f": [float(f"{value:.6g}") for value in found[name]] for name, *_ in PROBES if name != "pair"}
    result["pair_error"] = float(error[worst])
    return result


def _job(kit_name, device, corner, work):
    started = time.monotonic()
    folder = Path(work) / kit_name / f"junctions_{device}_{corner.name}"
    return characterise(kit_name, device, corner, folder), time.monotonic() - started


def build(kit_names=KITS, root=TABLES, work=None, workers=WORKERS, stream=None):
    work = Path(work or sweep.ROOT / "build" / "tables")
    results = {kit_name: {} for kit_name in kit_names}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_job, kit_name, device, corner, work): (kit_name, device, corner.name)
                   for kit_name in kit_names for corner in sweep.corners(kit_name) for device in DEVICES}
        for future in concurrent.futures.as_completed(futures):
            kit_name, device, corner_name = futures[future]
            try:
                found, wall = future.result()
            except sweep.SweepError:
                for other in futures:
                    other.cancel()
                raise
            results[kit_name].setdefault(corner_name, {})[device] = found
            if stream:
                at = VOLTS.index(1.0)
                print(f"{kit_name} {device} {corner_name}: outer {found['outer_f'][at] * 1e15:.2f} fF, inner "
                      f"{found['inner_f'][at] * 1e15:.2f} fF at 1 V, source pair {found['pair_error'] * 100:+.2f} %, "
                      f"{wall:.1f} s", file=stream, flush=True)

    version = sweep.ngspice_version()
    for kit_name in kit_names:
        kit = kits.load(kit_name)
        data = {"generated_by": f"python3 -m nemta.tables junctions {kit_name}", "kit": kit_name, "ngspice": version,
                "frequency_hz": FREQUENCY, "finger_um": sweep.WIDTH, "narrow_um": NARROW, "volts": list(VOLTS),
                "models": {device: kit["device"][device]["model"] for device in DEVICES},
                "length_um": {device: probe_length(kit, device) for device in DEVICES},
                "note": "capacitance (F) of one outer and one inner stripe of a finger of finger_um and of "
                        "narrow_um at reverse bias magnitudes of volts; the 0 V row is measured at 1 mV",
                "corners": {corner.name: results[kit_name][corner.name] for corner in sweep.corners(kit_name)}}
        path = junction_path(kit_name, root)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


def _numbers(values, count):
    if not isinstance(values, list) or len(values) != count:
        raise ValueError(f"{values!r:.60} is not a list of {count} numbers")
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in values):
        raise ValueError(f"{values!r:.60} holds something other than numbers")
    found = np.array(values, dtype=float)
    if not np.all(np.isfinite(found)):
        raise ValueError("a value is not finite")
    return found


@functools.lru_cache(maxsize=16)
def _cached(path, stamp):
    try:
        data = json.loads(path.read_text())
        volts = _numbers(data["volts"], len(data["volts"]))
        if len(volts) < 2 or np.any(np.diff(volts) <= 0) or volts[0] != 0:
            raise ValueError("volts is not a rising list from 0 V")
        finger, narrow = float(data["finger_um"]), float(data["narrow_um"])
        if not 0 < narrow < finger:
            raise ValueError(f"finger widths {narrow} and {finger} um")
        corners = {}
        for corner, devices in data["corners"].items():
            corners[corner] = {}
            for device, entry in devices.items():
                stripes = {}
                for kind in KINDS:
                    pair = (_numbers(entry[f"{kind}_f"], len(volts)), _numbers(entry[f"{kind}_narrow_f"], len(volts)))
                    if np.any(pair[0] <= 0) or np.any(pair[1] <= 0):
                        raise ValueError(f"{corner} {device} {kind} is not a positive capacitance")
                    stripes[kind] = pair
                corners[corner][device] = stripes
        return data["kit"], volts, finger, narrow, corners
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise TableError(f"{path}: garbled junction table ({error})") from None


def load(kit_name, root=TABLES):
    """Kit, voltages, the two finger widths and {corner: {device: {kind: (wide, narrow)}}} of a junction table."""
    path = junction_path(kit_name, root)
    if not path.is_file():
        raise TableError(f"no junction table for {kit_name} ({path})")
    found = _cached(path, path.stat().st_mtime_ns)
    if found[0] != kit_name:
        raise TableError(f"{path} holds kit {found[0]}, not {kit_name}")
    return found


# The drain of nf fingers is one outer and (nf-1)/2 inner stripes for odd nf and nf/2 inner stripes for
# even nf. The source is the same for odd nf and two outer and (nf-2)/2 inner stripes for even nf. The SKY130
# symbol gives every stripe 0.29 um by W/nf with a perimeter of 2 (W/nf + 0.29), and BSIM4 (permod = 1)
# takes the gate edges out of it, so an outer stripe has one gate edge and an inner one two. The SG13G2
# subcircuit sums stripes of z1 (outer) and z2 (inner) for ad, as, pd and ps. Both models are linear in area,
# perimeter and gate edge, so the rule is exact for every nf (1e-7 against nf = 7 and 8 at tt).
class Junction:
    """Drain-body and source-body junction capacitance (F) of a device of the kit, from its stripes."""

    def __init__(self, kit_name, device, corner, root=TABLES):
        _, self.volts, self.finger, self.narrow, corners = load(kit_name, root)
        if corner not in corners:
            raise TableError(f"the junction table of {kit_name} has no corner {corner}")
        if device not in corners[corner]:
            raise TableError(f"the junction table of {kit_name} has no {device} at {corner}")
        self.name = f"{kit_name} {device} {corner}"
        self.stripes = corners[corner][device]

    def stripe(self, kind, finger, volts):
        """One stripe of a finger of the given width (um); a straight line through the two measured widths."""
        low, high = -FORWARD, float(self.volts[-1])
        if not math.isfinite(volts) or not low - 1e-9 <= volts <= high + 1e-9:
            raise TableError(f"{self.name}: {volts:g} V reverse bias is outside {low:g} V to {high:g} V")
        volts = min(max(volts, 0.0), high)
        wide, narrow = (float(np.interp(volts, self.volts, values)) for values in self.stripes[kind])
        return narrow + (wide - narrow) * (finger - self.narrow) / (self.finger - self.narrow)

    def _total(self, width, nf, volts, stripes):
        if isinstance(nf, bool) or int(nf) != nf or nf < 1:
            raise TableError(f"{self.name}: {nf!r} is not a number of fingers")
        if not math.isfinite(width) or width <= 0:
            raise TableError(f"{self.name}: {width!r} um is not a width")
        outer, inner = stripes(int(nf))
        finger = width / nf
        return outer * self.stripe("outer", finger, volts) + inner * self.stripe("inner", finger, volts)

    def drain(self, width, nf, volts):
        return self._total(width, nf, volts, lambda nf: (1, (nf - 1) // 2) if nf % 2 else (0, nf // 2))

    def source(self, width, nf, volts):
        return self._total(width, nf, volts, lambda nf: (1, (nf - 1) // 2) if nf % 2 else (2, (nf - 2) // 2))
