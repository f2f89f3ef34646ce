import functools
import json
import math
import zipfile
import zlib
from pathlib import Path

import numpy as np

from .. import kits
from . import sweep

TABLES = Path(__file__).resolve().parents[2] / "tables"
GRID = ("L", "VDS", "VSB")
CHOICES = ("VGS", "ID_W", "GM_ID")
MEASURED = ("id", "gm", "gds", "gmb", "cgg", "cgd")
MISMATCH = ("mc_width", "mc_length", "sigma_dvt", "sigma_dbeta", "avt", "abeta")
QUANTITIES = {
    "id_w": "drain current per width (A/um)",
    "gm_w": "transconductance per width (S/um)",
    "gds_w": "output conductance per width (S/um)",
    "gmb_w": "body transconductance per width (S/um)",
    "cgg_w": "gate capacitance per width (F/um)",
    "cgd_w": "gate-drain capacitance per width (F/um)",
    "gm_id": "gm/ID (1/V)",
    "gm_gds": "intrinsic gain gm/gds",
    "ft": "transit frequency gm/(2 pi cgg) (Hz)",
    "vgs": "gate-source voltage (V)",
    "sid_w": "drain noise current density per width (A^2/Hz/um), needs F",
}


class TableError(ValueError):
    pass


def _axis(data, name, path):
    values = np.asarray(data[name], dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise TableError(f"{path}: axis {name} is not a rising list of at least two numbers")
    return values


def _bracket(axis, value, name, logarithmic=False):
    """Lower index and weight of the upper neighbour; a value outside the axis raises."""
    low, high = axis[0], axis[-1]
    tolerance = 1e-9 * max(abs(low), abs(high), 1.0)
    if not math.isfinite(value) or value < low - tolerance or value > high + tolerance:
        raise TableError(f"{name}={value:g} is outside the table ({low:g} to {high:g})")
    value = min(max(value, low), high)
    index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
    lower, upper = axis[index], axis[index + 1]
    if logarithmic:
        weight = math.log(value / lower) / math.log(upper / lower)
    else:
        weight = (value - lower) / (upper - lower)
    return index, weight


def blend(lower, upper, weight):
    """Between two neighbours: geometric when both are positive, else straight."""
    if lower > 0 and upper > 0:
        return math.exp((1 - weight) * math.log(lower) + weight * math.log(upper))
    return (1 - weight) * lower + weight * upper


def integrate(frequencies, density, low, high):
    """Integral of a spectrum tabulated at rising frequencies, a power law between points."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.shape != density.shape or frequencies.ndim != 1 or len(frequencies) < 2:
        raise TableError("frequencies and densities must be equal lists of at least two points")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(density))):
        raise TableError("the spectrum holds a value that is not a number")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise TableError("the frequencies must rise from above zero")
    if np.any(density <= 0):
        raise TableError(f"the spectrum holds a density at or below zero ({density.min():g}); "
                         "a power law cannot pass through it")
    if not frequencies[0] <= low < high <= frequencies[-1]:
        raise TableError(f"band {low:g} Hz to {high:g} Hz is outside the spectrum "
                         f"({frequencies[0]:g} Hz to {frequencies[-1]:g} Hz)")
    total = 0.0
    for index in range(len(frequencies) - 1):
        start, stop = max(frequencies[index], low), min(frequencies[index + 1], high)
        if stop <= start:
            continue
        slope = math.log(density[index + 1] / density[index]) / math.log(frequencies[index + 1] / frequencies[index])
        base = density[index] / frequencies[index] ** slope
        if abs(slope + 1) < 1e-9:
            total += base * math.log(stop / start)
        else:
            total += base * (stop ** (slope + 1) - start ** (slope + 1)) / (slope + 1)
    return total


def _accumulate(sums, weight, curve):
    linear, logarithmic, positive = sums
    above = curve > 0
    positive &= above
    linear += weight * curve
    logarithmic += weight * np.log(np.where(above, curve, 1.0))


class Table:
    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise TableError(f"no table file {self.path}")
        try:
            with np.load(self.path, allow_pickle=False) as data:
                arrays = {name: data[name] for name in data.files}
        except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile, zlib.error) as error:
            raise TableError(f"{self.path}: not a readable table ({error})") from None

        missing = [name for name in ("header", "F", *GRID, "VGS", *MEASURED, "noise", *MISMATCH) if name not in arrays]
        if missing:
            raise TableError(f"{self.path}: missing {', '.join(missing)}")
        try:
            self.header = json.loads(str(arrays["header"]))
            self.width = float(self.header["width"])
            for field in ("command", "kit", "device", "corner", "ngspice"):
                self.header[field]
            if not isinstance(self.header["corner"], dict) or "name" not in self.header["corner"]:
                raise TypeError("the corner is not named")
            if not math.isfinite(self.width) or self.width <= 0:
                raise ValueError(f"width {self.width}")
        except (ValueError, KeyError, TypeError) as error:
            raise TableError(f"{self.path}: garbled header ({error})") from None

        try:
            self._read(arrays)
        except TableError:
            raise
        except (ValueError, TypeError) as error:
            raise TableError(f"{self.path}: garbled data ({error})") from None

    def _read(self, arrays):
        self.axes = {name: _axis(arrays, name, self.path) for name in (*GRID, "VGS", "F")}
        if np.any(self.axes["L"] <= 0) or np.any(self.axes["F"] <= 0):
            raise TableError(f"{self.path}: lengths and frequencies must be above zero")
        absent = [wanted for wanted in sweep.FREQUENCIES
                  if not np.any(np.isclose(self.axes["F"], wanted, rtol=1e-6, atol=0))]
        if absent:
            raise TableError(f"{self.path}: axis F lacks {', '.join(f'{value:.0e}' for value in absent)} Hz")
        shape = tuple(len(self.axes[name]) for name in (*GRID, "VGS"))
        self.data = {}
        for name in MEASURED:
            values = np.asarray(arrays[name], dtype=float)
            if values.shape != shape:
                raise TableError(f"{self.path}: {name} has shape {values.shape}, the axes give {shape}")
            self.data[name] = values
        noise = np.asarray(arrays["noise"], dtype=float)
        if noise.shape != shape + (len(self.axes["F"]),):
            raise TableError(f"{self.path}: noise has shape {noise.shape}, the axes give {shape + (len(self.axes['F']),)}")
        self.data["noise"] = noise
        for name, values in self.data.items():
            if not np.all(np.isfinite(values)):
                raise TableError(f"{self.path}: {name} holds values that are not numbers")
        self.mismatch = {name: np.asarray(arrays[name], dtype=float) for name in MISMATCH}
        if not all(np.all(np.isfinite(values)) for values in self.mismatch.values()):
            raise TableError(f"{self.path}: the mismatch data holds values that are not numbers")

    @property
    def avt(self):
        """Pelgrom coefficient of the threshold difference of a pair (V um)."""
        return float(self.mismatch["avt"])

    @property
    def abeta(self):
        """Pelgrom coefficient of the relative current-factor difference of a pair (um)."""
        return float(self.mismatch["abeta"])

    def _curve(self, quantity, node, frequency):
        """The quantity along VGS at one grid node."""
        index = tuple(node)
        width = self.width
        gm = self.data["gm"][index]
        current = self.data["id"][index]
        with np.errstate(divide="ignore", invalid="ignore"):
            if quantity == "sid_w":
                position, weight = frequency
                spectrum = self.data["noise"][index]
                lower, upper = spectrum[:, position], spectrum[:, position + 1]
                both = (lower > 0) & (upper > 0)
                logarithmic = np.exp((1 - weight) * np.log(np.where(both, lower, 1)) +
                                     weight * np.log(np.where(both, upper, 1)))
                return np.where(both, logarithmic, (1 - weight) * lower + weight * upper) / width
            if quantity == "gm_id":
                return gm / current
            if quantity == "gm_gds":
                return gm / self.data["gds"][index]
            if quantity == "ft":
                return gm / (2 * math.pi * self.data["cgg"][index])
            return self.data[quantity[:-2]][index] / width

    def _along_gate(self, quantity, brackets, frequency):
        """The quantity along VGS, blended over the eight grid nodes around the point."""
        linear = np.zeros(len(self.axes["VGS"]))
        logarithmic = np.zeros(len(self.axes["VGS"]))
        positive = np.ones(len(self.axes["VGS"]), dtype=bool)
        for offsets in np.ndindex(2, 2, 2):
            weight = math.prod(share if offset else 1 - share for (_, share), offset in zip(brackets, offsets))
            if weight == 0:
                continue
            node = [index + offset for (index, _), offset in zip(brackets, offsets)]
            curve = self._curve(quantity, node, frequency)
            above = curve > 0
            positive &= above
            linear += weight * curve
            logarithmic += weight * np.log(np.where(above, curve, 1.0))
        return np.where(positive, np.exp(logarithmic), linear)

    def _invert(self, curve, target, rising, name, where):
        """VGS at which the blended curve reaches the target, on its monotonic upper part."""
        gates = self.axes["VGS"]
        start = len(curve) - 1
        while start > 0 and (curve[start - 1] < curve[start] if rising else curve[start - 1] > curve[start]):
            start -= 1
        segment = curve[start:] if rising else curve[start:][::-1]
        values = gates[start:] if rising else gates[start:][::-1]
        if len(segment) < 2 or not math.isfinite(target) or not segment[0] <= target <= segment[-1]:
            raise TableError(f"{name}={target:g} is outside the table at {where} "
                             f"({segment[0]:g} to {segment[-1]:g})")
        position = int(np.clip(np.searchsorted(segment, target, side="right") - 1, 0, len(segment) - 2))
        lower, upper = segment[position], segment[position + 1]
        if lower > 0 and upper > 0:
            weight = math.log(target / lower) / math.log(upper / lower)
        else:
            weight = (target - lower) / (upper - lower)
        return values[position] + weight * (values[position + 1] - values[position])

    def lookup(self, quantity, **axes):
        """One quantity at a point named by L, VDS, VSB and exactly one of VGS, ID_W and GM_ID;
        sid_w also takes F."""
        if quantity not in QUANTITIES:
            raise TableError(f"unknown quantity {quantity!r}; known: {', '.join(QUANTITIES)}")
        known = (*GRID, *CHOICES, "F")
        unknown = [name for name in axes if name not in known]
        if unknown:
            raise TableError(f"unknown axis {', '.join(unknown)}; the axes are {', '.join(GRID)}, "
                             f"one of {', '.join(CHOICES)}, and F for sid_w")
        missing = [name for name in GRID if name not in axes]
        if missing:
            raise TableError(f"axis {', '.join(missing)} not given")
        chosen = [name for name in CHOICES if name in axes]
        if len(chosen) != 1:
            raise TableError(f"give exactly one of {', '.join(CHOICES)} (got {', '.join(chosen) or 'none'})")
        if (quantity == "sid_w") != ("F" in axes):
            raise TableError("F is given with sid_w and only with it")
        try:
            values = {name: float(value) for name, value in axes.items()}
        except (TypeError, ValueError):
            raise TableError(f"axis values must be numbers: {axes}") from None
        frequency = _bracket(self.axes["F"], values["F"], "F", logarithmic=True) if quantity == "sid_w" else None
        brackets = [_bracket(self.axes[name], values[name], name, logarithmic=(name == "L")) for name in GRID]

        choice = chosen[0]
        if choice == "VGS":
            gate = values["VGS"]
        else:
            where = ", ".join(f"{name}={values[name]:g}" for name in GRID)
            reference = self._along_gate("id_w" if choice == "ID_W" else "gm_id", brackets, None)
            gate = self._invert(reference, values[choice], choice == "ID_W", choice, where)
        position, share = _bracket(self.axes["VGS"], gate, "VGS")
        if quantity == "vgs":
            return gate
        curve = self._along_gate(quantity, brackets, frequency)
        return blend(curve[position], curve[position + 1], share)

    def small_signal(self, length, vds, vsb, vgs, quantities=("gm_w", "gds_w", "gmb_w", "cgg_w", "cgd_w")):
        """Several per-um quantities and the drain noise per um at every tabulated frequency, at one
        bias point. Each value is the one lookup gives, from the same blends taken only at the two gate
        steps around the point."""
        values = {"L": float(length), "VDS": float(vds), "VSB": float(vsb), "VGS": float(vgs)}
        brackets = [_bracket(self.axes[name], values[name], name, logarithmic=(name == "L")) for name in GRID]
        position, share = _bracket(self.axes["VGS"], values["VGS"], "VGS")
        gates = slice(position, position + 2)
        frequencies = [_bracket(self.axes["F"], frequency, "F", logarithmic=True) for frequency in self.axes["F"]]
        columns = np.array([index for index, _ in frequencies])
        weights = np.array([weight for _, weight in frequencies])
        curves = {name: [np.zeros(2), np.zeros(2), np.ones(2, dtype=bool)] for name in quantities}
        noise = [np.zeros((2, len(columns))), np.zeros((2, len(columns))), np.ones((2, len(columns)), dtype=bool)]
        with np.errstate(divide="ignore", invalid="ignore"):
            for offsets in np.ndindex(2, 2, 2):
                weight = math.prod(part if offset else 1 - part for (_, part), offset in zip(brackets, offsets))
                if weight == 0:
                    continue
                node = tuple(index + offset for (index, _), offset in zip(brackets, offsets))
                for name in quantities:
                    curve = self.data[name[:-2]][node][gates] / self.width
                    _accumulate(curves[name], weight, curve)
                spectrum = self.data["noise"][node][gates]
                lower, upper = spectrum[:, columns], spectrum[:, columns + 1]
                both = (lower > 0) & (upper > 0)
                logarithmic = np.exp((1 - weights) * np.log(np.where(both, lower, 1)) +
                                     weights * np.log(np.where(both, upper, 1)))
                _accumulate(noise, weight, np.where(both, logarithmic, (1 - weights) * lower + weights * upper) / self.width)
        found = {}
        for name in quantities:
            linear, logarithmic, positive = curves[name]
            curve = np.where(positive, np.exp(logarithmic), linear)
            found[name] = blend(curve[0], curve[1], share)
        linear, logarithmic, positive = noise
        curve = np.where(positive, np.exp(logarithmic), linear)
        density = [blend(curve[0, index], curve[1, index], share) for index in range(len(columns))]
        return found, density

    def spectrum(self, width, **axes):
        """Drain noise density (A^2/Hz) of a device of the given width at every tabulated frequency."""
        return self.axes["F"].copy(), np.array(
            [width * self.lookup("sid_w", F=frequency, **axes) for frequency in self.axes["F"]])

    def drain_noise(self, width, low, high, **axes):
        """Root-mean-square drain noise current (A) over a band, from the tabulated spectrum."""
        frequencies, density = self.spectrum(width, **axes)
        return math.sqrt(integrate(frequencies, density, low, high))


@functools.lru_cache(maxsize=64)
def _cached(path, stamp):
    return Table(path)


def load_file(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table file {path}")
    return _cached(path, path.stat().st_mtime_ns)


def table_path(kit_name, device, corner, root=TABLES):
    return Path(root) / kit_name / f"{device}_{corner}.npz"


def load(kit_name, device, corner, root=TABLES):
    try:
        sweep.device_entry(kits.load(kit_name), device)
    except (kits.KitError, sweep.SweepError) as error:
        raise TableError(str(error)) from None
    path = table_path(kit_name, device, corner, root)
    if not path.is_file():
        raise TableError(f"no table for {kit_name} {device} at corner {corner!r} ({path})")
    table = load_file(path)
    header = table.header
    if (header["kit"], header["device"], header["corner"].get("name")) != (kit_name, device, corner):
        raise TableError(f"{path} holds {header['kit']} {header['device']} {header['corner'].get('name')}, "
                         f"not {kit_name} {device} {corner}")
    return table


def lookup(kit_name, device, corner, quantity, **axes):
    return load(kit_name, device, corner).lookup(quantity, **axes)


def density(kit_name, device, length, gm_id, vds, vsb, root=TABLES):
    """Current per um at a gm/ID at the typical corner; a diode (vds None) is solved at VDS = VGS."""
    table = load(kit_name, device, "tt", root)
    drain = 1.0 if vds is None else vds
    for _ in range(4 if vds is None else 1):
        gate = table.lookup("vgs", L=length, VDS=drain, VSB=vsb, GM_ID=gm_id)
        drain = gate if vds is None else vds
    return table.lookup("id_w", L=length, VDS=drain, VSB=vsb, GM_ID=gm_id)


def drain_noise(kit_name, device, corner, width, low, high, **axes):
    return load(kit_name, device, corner).drain_noise(width, low, high, **axes)
