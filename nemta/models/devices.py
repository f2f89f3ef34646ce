import math

import numpy as np

from ..tables import resistors
from ..tables.table import TableError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15
QUANTITIES = ("id", "gm", "gds", "gmb")
# the four VDS and VSB nodes around a point, as offsets of the lower ones
CORNERS = np.array([[0, 0, 1, 1], [0, 1, 0, 1]])


class OutsideTable(TableError):
    pass


class Axis:
    """One axis of a table with what its brackets need, worked out once."""

    def __init__(self, name, values):
        self.name, self.values = name, values
        self.low, self.high = float(values[0]), float(values[-1])
        self.tolerance = 1e-9 * max(abs(self.low), abs(self.high), 1.0)
        self.steps = np.diff(values)
        self.last = len(values) - 2


def _bracket(axis, values, device, strict):
    low, high = axis.low, axis.high
    if strict:
        inside = (values >= low - axis.tolerance) & (values <= high + axis.tolerance)
        if not inside.all():
            worst = values[~inside][0]
            raise OutsideTable(f"{device.where()}: {axis.name}={worst:.4g} V is outside the table ({low:g} to {high:g})")
    elif np.isnan(values).any():
        values = np.where(np.isnan(values), low, values)
    values = np.minimum(np.maximum(values, low), high)
    index = np.minimum(np.maximum(axis.values.searchsorted(values, side="right") - 1, 0), axis.last)
    return index, (values - axis.values[index]) / axis.steps[index]


def _hermite(low, high, low_slope, high_slope, step, share):
    """Cubic Hermite between two points with their slopes; in log value where both are positive."""
    t = share
    square = t * t
    cube = square * t
    h00, h10, h01, h11 = 2 * cube - 3 * square + 1, cube - 2 * square + t, -2 * cube + 3 * square, cube - square
    positive = (low > 0) & (high > 0)
    if positive.all():
        return np.exp(h00 * np.log(low) + h10 * step * low_slope / low + h01 * np.log(high) + h11 * step * high_slope / high)
    with np.errstate(divide="ignore", invalid="ignore"):
        safe_low, safe_high = np.where(positive, low, 1.0), np.where(positive, high, 1.0)
        logarithmic = np.exp(h00 * np.log(safe_low) + h10 * step * low_slope / safe_low +
                             h01 * np.log(safe_high) + h11 * step * high_slope / safe_high)
    straight = h00 * low + h10 * step * low_slope + h01 * high + h11 * step * high_slope
    return np.where(positive, logarithmic, straight)


class Mos:
    """One transistor of a tabulated length, evaluated over arrays of bias points.

    Voltages are magnitudes as in the tables (source-referred and positive for the pfet)."""

    def __init__(self, kit, device, corner, width, length, name=""):
        self.kit, self.device, self.corner = kit, device, corner
        self.table = kit.table(device, corner)
        self.width, self.length, self.name = float(width), float(length), name or device
        if not math.isfinite(self.width) or self.width <= 0:
            raise TableError(f"{self.name}: width {width} is not positive")
        try:
            self.packed = kit.slice(device, corner, self.length)
        except TableError as error:
            raise TableError(f"{self.name}: {error}") from None
        self.axes = tuple(Axis(name, self.table.axes[name]) for name in ("VDS", "VSB", "VGS"))

    def where(self):
        return f"{self.name} ({self.kit.name} {self.device} {self.width:g}/{self.length:g} at {self.corner})"

    def current(self, vgs, vds, vsb, strict=True):
        """Drain current by cubic Hermite steps along VGS, VDS and VSB with the tabulated gm, gds and
        -gmb as slopes, in log current where the current is positive. A straight blend between the
        25 mV gate steps leaves ripples of about 0.1 % in the current, which read as INL."""
        vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
        # Newton's Jacobian moves one unknown at a time along the first axis, and a move that leaves
        # this device's terminals alone is taken from the first row
        if vgs.ndim == 2 and len(vgs) > 1:
            moved = ~((vgs == vgs[0]).all(axis=1) & (vds == vds[0]).all(axis=1) & (vsb == vsb[0]).all(axis=1))
            moved[0] = True
            if not moved.all():
                found = self._current(vgs[moved], vds[moved], vsb[moved], strict)
                rows = np.cumsum(moved) - 1
                rows[~moved] = 0
                return found[rows]
        return self._current(vgs, vds, vsb, strict)

    def _current(self, vgs, vds, vsb, strict):
        drains, bodies, gates = self.axes
        drain, drain_share = _bracket(drains, vds, self, strict)
        body, body_share = _bracket(bodies, vsb, self, strict)
        gate, gate_share = _bracket(gates, vgs, self, strict)
        corners = CORNERS.reshape((2, 4) + (1,) * drain.ndim)
        rows, columns = drain + corners[0], body + corners[1]
        low, high = self.packed[:, rows, columns, gate], self.packed[:, rows, columns, gate + 1]
        value = _hermite(low[0], high[0], low[1], high[1], gates.steps[gate], gate_share)
        gds = (1 - gate_share) * low[2] + gate_share * high[2]
        gmb = (1 - gate_share) * low[3] + gate_share * high[3]
        sides = _hermite(value[0:2], value[2:4], gds[0:2], gds[2:4], drains.steps[drain], drain_share)
        side_gmb = (1 - drain_share) * gmb[0:2] + drain_share * gmb[2:4]
        return self.width * _hermite(sides[0], sides[1], -side_gmb[0], -side_gmb[1], bodies.steps[body], body_share)

    def gm_id(self, vgs, vds, vsb):
        return self.table.lookup("gm_id", L=self.length, VDS=vds, VSB=vsb, VGS=vgs)

    def gate_for(self, current, vds, vsb, low=0.0, high=None):
        """VGS at which the device carries the current, by bisection on the monotonic table."""
        high = float(self.table.axes["VGS"][-1]) if high is None else high
        current, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (current, vds, vsb)))
        top = self.current(np.full(current.shape, high), vds, vsb)
        if np.any(top < current):
            raise OutsideTable(f"{self.where()}: {float(np.max(current)) * 1e3:.4g} mA needs VGS above the table's {high:g} V")
        lower, upper = np.full(current.shape, low), np.full(current.shape, high)
        for _ in range(48):
            middle = 0.5 * (lower + upper)
            above = self.current(middle, vds, vsb) > current
            upper = np.where(above, middle, upper)
            lower = np.where(above, lower, middle)
        return 0.5 * (lower + upper)


class Resistor:
    """A resistor of parallel segments of the kit's drawn width, from the fitted resistor table."""

    def __init__(self, kit, kind, corner, value=None, length=None, segments=1, name=""):
        entry = kit.passive(kind, corner)
        self.kind, self.name, self.segments = kind, name or kind, int(segments)
        self.width, self.end, self.per_um = entry["width"], entry["end"], entry["per_um"]
        if length is None:
            length = (value * self.segments - self.end) / self.per_um
        self.length = float(length)
        if self.length <= 0:
            raise TableError(f"{self.name}: {value:g} ohm in {segments} segments needs a length below zero")

    @property
    def ohms(self):
        return (self.end + self.per_um * self.length) / self.segments


class Capacitor:
    """A filter capacitor plate of width x length um, from the area and edge fit of the resistor table."""

    def __init__(self, kit, corner, width, length):
        entry = kit.passive(resistors.CAPACITOR, corner)
        self.width, self.length = float(width), float(length)
        if not (math.isfinite(self.width) and math.isfinite(self.length)) or self.width <= 0 or self.length <= 0:
            raise TableError(f"{kit.name} capacitor: {width} x {length} um is not a plate")
        self.area, self.edge = entry["area_ff_um2"], entry["edge_ff_um"]

    @property
    def farads(self):
        return 1e-15 * (self.area * self.width * self.length + self.edge * 2 * (self.width + self.length))


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + ZERO_CELSIUS) / CHARGE


class Laser:
    """The bench's laser: a diode (SPICE level 1, EG 1.11 eV, XTI 3) in series with a resistor."""

    def __init__(self, saturation=1e-10, emission=2.0, series=8.0, gap=1.11, xti=3.0, nominal=27.0):
        self.saturation, self.emission, self.series = saturation, emission, series
        self.gap, self.xti, self.nominal = gap, xti, nominal

    def saturation_at(self, celsius):
        ratio = (celsius + ZERO_CELSIUS) / (self.nominal + ZERO_CELSIUS)
        exponent = (ratio - 1) * self.gap / (self.emission * thermal_voltage(celsius)) + self.xti / self.emission * math.log(ratio)
        return self.saturation * math.exp(exponent)

    def drop(self, current, celsius):
        current = np.asarray(current, dtype=float)
        diode = self.emission * thermal_voltage(celsius) * np.log(np.maximum(current, 0) / self.saturation_at(celsius) + 1)
        return diode + self.series * current
