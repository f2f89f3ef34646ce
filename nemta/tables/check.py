import concurrent.futures
import dataclasses
import sys
from pathlib import Path

import numpy as np

from .. import kits
from . import build, sweep, table

# a table value passes when |table - ngspice| <= RELATIVE * |ngspice| + FLOORS[quantity]
RELATIVE = 0.01
FLOORS = {"id": 1e-12, "gm": 1e-10, "gds": 1e-11, "gmb": 1e-10, "cgg": 1e-17, "cgd": 1e-18, "noise": 1e-30,
          "sigma_dvt": 1e-5, "sigma_dbeta": 1e-5}
MISMATCH_CORNER = "tt"


@dataclasses.dataclass
class Row:
    point: str
    quantity: str
    table: float
    ngspice: float
    floor: float
    relative: float = RELATIVE

    @property
    def score(self):
        """Disagreement as a share of the tolerance; above 1 fails."""
        return abs(self.table - self.ngspice) / (self.relative * abs(self.ngspice) + self.floor)

    def __str__(self):
        change = (self.table - self.ngspice) / abs(self.ngspice) * 100 if self.ngspice else float("inf")
        verdict = "ok" if self.score <= 1 else "FAIL"
        return (f"{self.point}: worst {self.quantity} table {self.table:.6g} ngspice {self.ngspice:.6g} "
                f"({change:+.3f} %, {self.score:.3f} of tolerance) {verdict}")


def worst(rows):
    if not rows:
        raise sweep.SweepError("nothing was compared")
    return max(rows, key=lambda row: row.score)


def points(kit_name, device):
    kit = kits.load(kit_name)
    found = [entry for entry in kit.get("tables", {}).get("check", []) if entry.get("device") == device]
    if not found:
        raise sweep.SweepError(f"kit {kit_name} lists no check point of {device}")
    return [(float(entry["L"]), float(entry["VDS"]), float(entry["VSB"]), float(entry["VGS"])) for entry in found]


def node(data, axes, point):
    """Grid indices of a check point, which must lie on the grid."""
    indices = []
    for name, value in zip(("L", "VDS", "VSB", "VGS"), point):
        found = np.nonzero(np.isclose(axes[name], value, rtol=0, atol=1e-6))[0]
        if len(found) != 1:
            raise sweep.SweepError(f"check point {name}={value:g} is not a node of the table")
        indices.append(int(found[0]))
    return tuple(indices)


def compare_point(label, stored, simulated, frequencies):
    rows = []
    for name in sweep.SMALL_SIGNAL:
        rows.append(Row(label, name, float(stored[name]), float(simulated[name]), FLOORS[name]))
    for position, frequency in enumerate(frequencies):
        rows.append(Row(label, f"noise at {frequency:g} Hz", float(stored["noise"][position]),
                        float(simulated["noise"][position]), FLOORS["noise"]))
    return rows


def check_points(kit_name, device, corner_name, root=table.TABLES, work=build.WORK):
    """Re-simulate the fixed points of one device and corner; one row per point, its worst quantity."""
    stored = table.load(kit_name, device, corner_name, root)
    chosen = points(kit_name, device)
    biases = [point[:3] for point in chosen]
    gates = [point[3] for point in chosen]
    corner = sweep.corner(kit_name, corner_name)
    folder = Path(work) / "check" / kit_name / f"{device}_{corner_name}"
    result = sweep.sweep(kit_name, device, corner, biases, gates, folder)
    rows = []
    for position, point in enumerate(chosen):
        index = node(stored.data, stored.axes, point)
        label = (f"{kit_name} {device} {corner_name} L={point[0]:g} VDS={point[1]:g} VSB={point[2]:g} "
                 f"VGS={point[3]:g}")
        kept = {name: stored.data[name][index] for name in [*sweep.SMALL_SIGNAL, "noise"]}
        fresh = {name: result[name][position, position] for name in [*sweep.SMALL_SIGNAL, "noise"]}
        rows.append(worst(compare_point(label, kept, fresh, stored.axes["F"])))
    return rows


def check_mismatch(kit_name, device, root=table.TABLES, work=build.WORK):
    stored = table.load(kit_name, device, MISMATCH_CORNER, root)
    corner = sweep.corner(kit_name, MISMATCH_CORNER)
    folder = Path(work) / "check" / kit_name / f"{device}_mismatch"
    fresh = sweep.pelgrom(kit_name, device, corner, folder)
    label = f"{kit_name} {device} {MISMATCH_CORNER} pair Monte Carlo"
    rows = []
    for name in ("sigma_dvt", "sigma_dbeta"):
        kept = stored.mismatch[name]
        if kept.shape != fresh[name].shape:
            raise sweep.SweepError(f"{label}: {name} holds {kept.shape} areas, the run gives {fresh[name].shape}")
        for area, (before, after) in enumerate(zip(kept, fresh[name])):
            rows.append(Row(label, f"{name} of area {area}", float(before), float(after), FLOORS[name]))
    return [worst(rows)]


def _job(arguments):
    kind, *rest = arguments
    return check_points(*rest) if kind == "points" else check_mismatch(*rest)


def check(kit_names=build.KITS, workers=None, root=table.TABLES, work=build.WORK, stream=None):
    """Print one line per point and a verdict; True only when every point ran and agreed."""
    workers = workers or build.default_workers()
    stream = stream or sys.stdout
    todo = [("points", kit_name, device, corner_name, root, work) for kit_name, device, corner_name in build.jobs(kit_names)]
    todo += [("mismatch", kit_name, device, root, work) for kit_name in kit_names for device in build.DEVICES]
    rows, failures = [], []
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(_job, arguments) for arguments in todo]
        for arguments, future in zip(todo, futures):
            try:
                found = future.result()
            except (sweep.SweepError, table.TableError, kits.KitError, OSError) as error:
                failures.append(f"{' '.join(arguments[1:-2])}: cannot check: {error}")
                continue
            rows += found
    for row in rows:
        print(row, file=stream)
    for failure in failures:
        print(failure, file=stream)
    bad = [row for row in rows if row.score > 1]
    sets = sum(1 for row in rows if row.quantity.startswith("sigma_"))
    verdict = "PASS" if rows and not bad and not failures else "FAIL"
    summary = f"worst {worst(rows).score:.3f} of tolerance" if rows else "nothing compared"
    print(f"table check: {len(rows) - sets} points and {sets} Monte Carlo sets, {len(bad)} beyond "
          f"{RELATIVE * 100:g} % plus floor, {len(failures)} not run, {summary}: {verdict}", file=stream, flush=True)
    return verdict == "PASS"
