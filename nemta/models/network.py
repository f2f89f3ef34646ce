import dataclasses
import math

import numpy as np

from ..tables.table import TableError
from .devices import BOLTZMANN, ZERO_CELSIUS


class NetworkError(ValueError):
    pass


@dataclasses.dataclass
class Source:
    """A noise current from node a to node b through the source, with its density on the network's
    frequency grid (A^2/Hz). direct is the share of it that is the sensed current itself."""
    name: str
    group: str
    a: str
    b: str
    density: np.ndarray
    direct: float = 0.0


def grid(low, high, per_decade=40):
    """Frequencies from low to high, evenly in log, with both ends."""
    count = max(2, math.ceil(per_decade * math.log10(high / low)) + 1)
    return np.logspace(math.log10(low), math.log10(high), count)


def integrate(frequencies, values):
    """Trapezoid integral over frequency, taken in log frequency."""
    logarithm = np.log(frequencies)
    weighted = np.asarray(values) * frequencies
    return float(np.sum(0.5 * (weighted[1:] + weighted[:-1]) * np.diff(logarithm)))


def spectrum(frequencies, tabulated, density):
    """A tabulated spectrum on the grid, as a power law between the tabulated points."""
    tabulated, density = np.asarray(tabulated, dtype=float), np.asarray(density, dtype=float)
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise TableError(f"the spectrum holds a density that is not above zero ({density.min():g})")
    if frequencies[0] < tabulated[0] * (1 - 1e-9) or frequencies[-1] > tabulated[-1] * (1 + 1e-9):
        raise TableError(f"the grid {frequencies[0]:g} Hz to {frequencies[-1]:g} Hz is outside the spectrum")
    return np.exp(np.interp(np.log(frequencies), np.log(tabulated), np.log(density)))


class Network:
    """A linear small-signal network: conductances, capacitors, transconductances and noise
    currents between named nodes; the ground nodes are held at zero."""

    def __init__(self, frequencies, grounds=("VSS",), celsius=27.0):
        self.frequencies = np.asarray(frequencies, dtype=float)
        self.grounds = set(grounds)
        self.kelvin = celsius + ZERO_CELSIUS
        self.index = {}
        self.conductances, self.capacitors, self.transconductances = [], [], []
        self.sources = []
        self.output = None

    def node(self, name):
        if name in self.grounds:
            return None
        return self.index.setdefault(name, len(self.index))

    def conductance(self, a, b, siemens):
        if not math.isfinite(siemens) or siemens < 0:
            raise NetworkError(f"conductance {siemens:g} S between {a} and {b}")
        self.conductances.append((self.node(a), self.node(b), siemens))

    def capacitor(self, a, b, farads):
        if not math.isfinite(farads) or farads < 0:
            raise NetworkError(f"capacitance {farads:g} F between {a} and {b}")
        self.capacitors.append((self.node(a), self.node(b), farads))

    def transconductance(self, a, b, positive, negative, siemens):
        """A current gm (v(positive) - v(negative)) from a to b through the element."""
        if not math.isfinite(siemens) or siemens < 0:
            raise NetworkError(f"transconductance {siemens:g} S from {a} to {b}")
        self.transconductances.append((self.node(a), self.node(b), self.node(positive), self.node(negative), siemens))

    def noise(self, name, group, a, b, density, direct=0.0):
        density = np.broadcast_to(np.asarray(density, dtype=float), self.frequencies.shape).copy()
        if not np.all(np.isfinite(density)) or np.any(density < 0):
            raise NetworkError(f"{name}: noise density is not a number at or above zero")
        self.node(a), self.node(b)
        self.sources.append(Source(name, group, a, b, density, direct))

    def resistor(self, name, group, a, b, ohms, noisy=True):
        if not ohms > 0:
            raise NetworkError(f"{name}: resistance {ohms:g} ohm")
        self.conductance(a, b, 1 / ohms)
        if noisy:
            self.noise(name, group, a, b, 4 * BOLTZMANN * self.kelvin / ohms)

    def mos(self, name, group, drain, gate, source, body, small, density=None):
        """A transistor from its small-signal values (gm, gds, gmb, cgg, cgd, all magnitudes); the
        drain current of either polarity is gm vgs + gds vds + gmb vbs in this sign convention."""
        self.transconductance(drain, source, gate, source, small["gm"])
        self.conductance(drain, source, small["gds"])
        self.transconductance(drain, source, body, source, small["gmb"])
        if not small["cgg"] >= small["cgd"] >= 0:
            raise NetworkError(f"{name}: gate capacitance cgg {small['cgg']:g} F, cgd {small['cgd']:g} F")
        self.capacitor(gate, drain, small["cgd"])
        self.capacitor(gate, source, small["cgg"] - small["cgd"])
        if density is not None:
            self.noise(name, group, drain, source, density)

    def sense(self, a, b, siemens):
        """The output: the current from a to b through a conductance, which this adds."""
        if self.output is not None:
            raise NetworkError("the network senses one output only")
        self.conductance(a, b, siemens)
        self.output = (self.node(a), self.node(b), siemens)

    def _matrices(self):
        size = len(self.index)
        if not size:
            raise NetworkError("the network has no node")
        real = np.zeros((size, size))
        imaginary = np.zeros((size, size))

        def stamp(matrix, a, b, positive, negative, value):
            for row, row_sign in ((a, 1.0), (b, -1.0)):
                for column, column_sign in ((positive, 1.0), (negative, -1.0)):
                    if row is not None and column is not None:
                        matrix[row, column] += row_sign * column_sign * value

        for a, b, value in self.conductances:
            stamp(real, a, b, a, b, value)
        for a, b, value in self.capacitors:
            stamp(imaginary, a, b, a, b, value)
        for a, b, positive, negative, value in self.transconductances:
            stamp(real, a, b, positive, negative, value)
        return real, imaginary

    def _solve(self, right, transpose=False):
        real, imaginary = self._matrices()
        matrices = real[None] + 2j * math.pi * self.frequencies[:, None, None] * imaginary[None]
        if transpose:
            matrices = np.transpose(matrices, (0, 2, 1))
        try:
            return np.linalg.solve(matrices, np.broadcast_to(right, (len(self.frequencies), len(right)))[..., None])[..., 0]
        except np.linalg.LinAlgError:
            raise NetworkError("the network is singular (a node floats)") from None

    def _weights(self):
        if self.output is None:
            raise NetworkError("the network senses no output")
        a, b, siemens = self.output
        weights = np.zeros(len(self.index))
        if a is not None:
            weights[a] += siemens
        if b is not None:
            weights[b] -= siemens
        return weights

    def transfers(self):
        """{source name: complex transfer to the sensed current over the grid}, by the adjoint network."""
        adjoint = np.concatenate([self._solve(self._weights(), transpose=True), np.zeros((len(self.frequencies), 1))], axis=1)
        ground = len(self.index)
        place = lambda name: ground if name in self.grounds else self.index[name]
        starts = np.array([place(source.a) for source in self.sources], dtype=int)
        ends = np.array([place(source.b) for source in self.sources], dtype=int)
        direct = np.array([source.direct for source in self.sources])
        values = adjoint[:, ends] - adjoint[:, starts] + direct[None, :]
        return {source.name: values[:, column] for column, source in enumerate(self.sources)}

    def response(self, injections):
        """The sensed current over the grid for unit drives: {node: amplitude} of currents injected into nodes."""
        drive = np.zeros(len(self.index), dtype=complex)
        for name, amplitude in injections.items():
            if name not in self.index:
                raise NetworkError(f"no node {name} to drive")
            drive[self.index[name]] += amplitude
        return self._solve(drive) @ self._weights()

    def contributions(self):
        """{source name: integrated output noise power (A^2)} over the grid, and the groups."""
        transfers = self.transfers()
        powers = {source.name: integrate(self.frequencies, source.density * np.abs(transfers[source.name]) ** 2)
                  for source in self.sources}
        groups = {source.name: source.group for source in self.sources}
        return powers, groups
