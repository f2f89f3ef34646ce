import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import bench, publish
from .. import spec
from ..cells import biasdac
from ..compare import SPREAD_BOUND, within_bound
from ..models import noise
from ..models.chain import SolveError
from ..models.kit import load as load_kit
from ..tables import sweep, table

SAMPLES = 20
CORNER = "tt"


class DnlError(RuntimeError):
    pass


def unit_sigma(kit, width, length, current, vds, corner=CORNER):
    """Relative current sigma of one unit (um, um, A, V), from the table's pair coefficients; kit is a
    loaded kit."""
    device = kit.table("nfet", corner)
    gm_id = device.lookup("gm_id", L=length, VDS=vds, VSB=0.0, ID_W=current / width)
    area = math.sqrt(2 * width * length)
    return math.hypot(gm_id * device.avt / area, device.abeta / area)


def predicted_sigma(sigma_u, bits=biasdac.BITS, ratio=biasdac.RATIO):
    """One-sigma DNL (LSB) at transitions 1 to 2**bits - 1, from independent unit errors of relative sigma sigma_u."""
    codes = np.arange(2 ** bits)
    switched = (codes[:, None] >> np.arange(bits)) & 1
    units = ratio * 2.0 ** np.arange(bits)
    nominal = switched @ units
    lsb = nominal[-1] / (len(codes) - 1)
    steps = np.diff(switched, axis=0)

    # the reference's error scales every code, so it cancels in the endpoint dnl
    gradient = steps / lsb - np.diff(nominal)[:, None] / lsb ** 2 / (len(codes) - 1)
    return sigma_u * np.sqrt(gradient ** 2 @ units)


def dnl(currents):
    currents = np.asarray(currents, dtype=float)
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if not lsb > 0:
        raise DnlError(f"the output falls or stays flat from code 0 to code {len(currents) - 1}")
    return np.diff(currents) / lsb - 1


def read_samples(folder, samples=SAMPLES):
    """DNL of every mismatch sample at every transition, a row per sample."""
    return np.array([dnl(currents) for currents in read_currents(folder, samples)])


def read_currents(folder, samples=SAMPLES):
    """Output current of every mismatch sample at every code, a row per sample."""
    base = Path(folder) / "spec" / "dac_cell"
    if not base.is_dir():
        raise DnlError(f"no {base}; run signoff first")
    found = {}
    for path in base.glob(f"{CORNER}_sample_*"):
        match = re.fullmatch(rf"{CORNER}_sample_(\d+)", path.name)
        if not match:
            raise DnlError(f"{path}: not a numbered sample folder")
        found[int(match.group(1))] = path
    if sorted(found) != list(range(1, samples + 1)):
        raise DnlError(f"{base}: found {len(found)} samples {sorted(found)}, need exactly 1 to {samples}")
    script = bench("dac_linearity")
    rows = []
    for number in range(1, samples + 1):
        path = found[number] / "dac_codes.txt"
        try:
            rows.append(np.asarray(script.read(path), dtype=float))
        except (OSError, script.Garbled) as error:
            raise DnlError(str(error)) from None
    return rows


def lsb_spread(currents, predicted_pct):
    """The samples' endpoint LSB (A) and their relative sigma against the predicted one (%)."""
    lsbs = np.array([(row[-1] - row[0]) / (len(row) - 1) for row in currents])
    if len(lsbs) < 2 or not np.all(np.isfinite(lsbs)) or not predicted_pct > 0:
        raise DnlError(f"an LSB spread needs two finite samples and a predicted sigma above zero, got {len(lsbs)} and "
                       f"{predicted_pct:g} %")
    sigma = float(np.std(lsbs, ddof=1) / np.mean(lsbs) * 100)
    ratio = sigma / predicted_pct
    return {"least_ua": float(lsbs.min() * 1e6), "greatest_ua": float(lsbs.max() * 1e6), "mean_ua": float(lsbs.mean() * 1e6),
            "sigma_pct": sigma, "predicted_pct": predicted_pct, "ratio": ratio, "inside": bool(within_bound(ratio))}


def lsb_report(found, sizing):
    """The samples' LSB beside the sizer's sigma at tt, and the sizer's four-sigma reach at the corner
    of largest mismatch."""
    unit = sizing["unit"]
    lines = ["", f"Endpoint LSB at {CORNER} over the samples: {found['least_ua']:.1f} uA to {found['greatest_ua']:.1f} uA, "
             f"mean {found['mean_ua']:.1f} uA, sigma {found['sigma_pct']:.2f} % against {found['predicted_pct']:.2f} % "
             f"predicted (ratio {found['ratio']:.2f}, {'inside' if found['inside'] else 'outside'} {SPREAD_BOUND[0]:g} to "
             f"{SPREAD_BOUND[1]:g})",
             f"Predicted sigma at every corner (%): " + ", ".join(f"{name} {entry['sigma_pct']:.2f}"
                                                                  for name, entry in unit["lsb"].items()),
             f"Model error plus four sigma at {unit['lsb_corner']}: {unit['lsb_reach_pct']:.1f} % of 500 uA"]
    listed = [] if found["inside"] else [f"LSB sigma {found['ratio']:.2f} times the predicted, outside {SPREAD_BOUND[0]:g} "
                                         f"to {SPREAD_BOUND[1]:g}"]
    return lines, listed


def largest(values):
    """Row, transition (from 1) and value of the largest magnitude in a table of DNL."""
    values = np.atleast_2d(values)
    row, column = np.unravel_index(np.argmax(np.abs(values)), values.shape)
    return int(row), int(column) + 1, float(values[row, column])


def spread(predicted, samples):
    predicted = np.asarray(predicted, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if np.any(~(predicted > 0)):
        raise DnlError(f"predicted sigma must be above zero at every transition, got {predicted.min():g}")
    if samples.ndim != 2 or samples.shape[1] != len(predicted) or samples.shape[0] < 2:
        raise DnlError(f"samples of shape {samples.shape} do not fit {len(predicted)} transitions")
    sigma = samples.std(axis=0, ddof=1)
    ratio = sigma / predicted
    return [{"transition": index + 1, "predicted": float(predicted[index]), "sample": float(sigma[index]),
             "ratio": float(ratio[index]), "inside": bool(within_bound(ratio[index]))} for index in range(len(predicted))]


def report(rows, samples, sigma_u, vds):
    lines = [f"Bias DAC DNL at {CORNER}: predicted sigma against {len(samples)} mismatch samples (LSB), "
             f"sigma_u {sigma_u * 100:.3f} % at VDS {vds:.3f} V",
             f"{'from':>4} {'to':>3} {'predicted':>10} {'samples':>10} {'ratio':>6} {'bound':>6}"]
    for row in rows:
        lines.append(f"{row['transition'] - 1:4d} {row['transition']:3d} {row['predicted']:10.5f} {row['sample']:10.5f} "
                     f"{row['ratio']:6.2f} {'inside' if row['inside'] else 'miss':>6}")
    _, worst, value = largest([[row["predicted"] for row in rows]])
    sample, transition, found = largest(samples)
    listed = [f"transition {row['transition'] - 1} to {row['transition']}: sample sigma {row['ratio']:.2f} times the "
              f"predicted, outside {SPREAD_BOUND[0]:g} to {SPREAD_BOUND[1]:g}" for row in rows if not row["inside"]]
    lines += ["", f"Predicted 3 sigma DNL {3 * value:.4f} LSB at {worst - 1} to {worst}; largest sample |DNL| "
              f"{abs(found):.4f} LSB (sample {sample + 1}, {transition - 1} to {transition})",
              f"{len(listed)} of {len(rows)} transitions outside the bound (31 tests at 99.7 %, so a correct prediction "
              "lists one in about 9 % of runs if they were independent, fewer here as they repeat the bit patterns)",
              "", f"Listed misses ({len(listed)}):"] + [f"  {line}" for line in listed]
    return "\n".join(lines) + "\n", listed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nemta.checks.dnl",
                                     description="predicted DNL sigma of the bias DAC against its mismatch samples")
    parser.add_argument("--signoff", required=True, help="signoff build folder, such as build/signoff/lld_sky130")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--design", default="design", help="folder of the kit folders with the cell's sizing")
    parser.add_argument("--vds", type=float, help="drain-source voltage of a unit (V); by default the DC model's at tt")
    parser.add_argument("--report", help="also write the table to this file")
    options = parser.parse_args(argv)
    try:
        kit = load_kit(options.kit)
        cell = biasdac.build(options.kit, biasdac.load_sizing(options.kit, options.design))
        unit = next(device for device in cell.devices if device.group == "unit" and device.nets[1] == "VG")
        current = spec.load()["bias"]["iref_ua"] * 1e-6
        if options.vds is None:
            voltages, _ = noise.dac_voltages(kit, sweep.corner(options.kit, CORNER), cell, 2 ** biasdac.BITS - 1,
                                             current, spec=spec.load())
            options.vds = float(voltages[f"U{biasdac.BITS - 1}"])
        sigma_u = unit_sigma(kit, unit.w, unit.l, current, options.vds)
        currents = read_currents(options.signoff)
        samples = np.array([dnl(row) for row in currents])
        rows = spread(predicted_sigma(sigma_u), samples)
        sizing = json.loads(biasdac.sizing_path(options.kit, options.design).read_text())
        found = lsb_spread(currents, sizing["unit"]["lsb"][CORNER]["sigma_pct"])
        more, listed = lsb_report(found, sizing)
    except (DnlError, table.TableError, OSError, KeyError, SolveError, ValueError) as error:
        print(f"nemta.checks.dnl: {error}", file=sys.stderr)
        return 1
    text, _ = report(rows, samples, sigma_u, options.vds)
    text += "\n".join(more + ["", f"Listed LSB misses ({len(listed)}):"] + [f"  {line}" for line in listed]) + "\n"
    publish(text, options.report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
