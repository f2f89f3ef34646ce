import collections
import contextlib
import functools
from pathlib import Path

import numpy as np

from .. import kits
from ..tables import junctions, resistors, table
from ..tables.table import TABLES, TableError

QUANTITIES = ("id", "gm", "gds", "gmb")


class Kit:
    """A process kit as the models use it: its description, the device tables of every corner, the
    passives and the junction fits. Each file is read once, on first use, and kept with the kit, and so
    is every length slice of a table; solved operating points are kept in its memo."""

    def __init__(self, name, root=TABLES):
        try:
            self.description = kits.load(name)
        except kits.KitError as error:
            raise TableError(str(error)) from None
        self.name, self.root = name, Path(root)
        self._tables, self._slices, self._junctions = {}, {}, {}
        self._passives = None
        self.memo = Memo()

    def __repr__(self):
        return f"Kit({self.name!r}, {str(self.root)!r})"

    def entry(self, device):
        if device not in self.description["device"]:
            raise TableError(f"kit {self.name} has no device {device!r}")
        return self.description["device"][device]

    def polarity(self, device):
        return self.entry(device)["polarity"]

    def table(self, device, corner):
        key = (device, corner)
        if key not in self._tables:
            self._tables[key] = table.load(self.name, device, corner, self.root)
        return self._tables[key]

    def lengths(self, device):
        return [float(value) for value in self.table(device, "tt").axes["L"]]

    def slice(self, device, corner, length):
        """The table at one tabulated length: ID, gm, gds and gmb per um of width, in that order, each
        over VDS, VSB and VGS."""
        key = (device, corner, float(length))
        if key not in self._slices:
            source = self.table(device, corner)
            found = np.nonzero(np.abs(source.axes["L"] - float(length)) < 1e-9)[0]
            if not len(found):
                raise TableError(f"L={length:g} um is not a tabulated length of {self.name} {device} "
                                 f"({', '.join(f'{value:g}' for value in source.axes['L'])})")
            index = int(found[0])
            packed = np.stack([source.data[name][index] / source.width for name in QUANTITIES])
            self._slices[key] = np.ascontiguousarray(packed)
        return self._slices[key]

    @property
    def passives(self):
        """The resistor and capacitor fits of every corner."""
        if self._passives is None:
            self._passives = resistors.load(self.name, self.root)
        return self._passives

    def passive(self, kind, corner):
        data = self.passives
        if corner not in data["corners"]:
            raise TableError(f"the resistor table of {self.name} has no corner {corner}")
        return data["corners"][corner][kind]

    def junction(self, device, corner):
        key = (device, corner)
        if key not in self._junctions:
            self._junctions[key] = junctions.Junction(self.name, device, corner, self.root)
        return self._junctions[key]

    def density(self, device, length, gm_id, vds, vsb):
        """Current per um at a gm/ID at the typical corner; a diode (vds None) is solved at VDS = VGS."""
        source = self.table(device, "tt")
        drain = 1.0 if vds is None else vds
        for _ in range(4 if vds is None else 1):
            gate = source.lookup("vgs", L=length, VDS=drain, VSB=vsb, GM_ID=gm_id)
            drain = gate if vds is None else vds
        return source.lookup("id_w", L=length, VDS=drain, VSB=vsb, GM_ID=gm_id)


class Memo:
    """Solved results by kind and key, with how often each kind was solved and reused, and the
    searches of the sizer: their calls, their trials and the results each solved or reused while it
    was the innermost search running."""

    def __init__(self):
        self.values = {}
        self.solved = collections.Counter()
        self.reused = collections.Counter()
        self.searches = {}
        self.running = []

    def get(self, kind, key, solve):
        full = (kind, key)
        if full in self.values:
            self._count(self.reused, "reused", kind)
            return self.values[full]
        value = solve()
        self.values[full] = value
        self._count(self.solved, "solved", kind)
        return value

    def _count(self, counter, name, kind):
        counter[kind] += 1
        if self.running:
            self.running[-1][name][kind] += 1

    @contextlib.contextmanager
    def search(self, name):
        record = self.searches.setdefault(name, {"calls": 0, "steps": 0, "solved": collections.Counter(),
                                                 "reused": collections.Counter()})
        record["calls"] += 1
        self.running.append(record)
        try:
            yield record
        finally:
            self.running.pop()

    def step(self):
        """One trial of the innermost search."""
        if not self.running:
            raise RuntimeError("a search step outside every search")
        self.running[-1]["steps"] += 1

    def counts(self):
        return {kind: (self.solved[kind], self.reused[kind]) for kind in sorted(set(self.solved) | set(self.reused))}


def searched(name):
    """A method of a sizer that holds a kit as a search of that name in the kit's memo."""
    def wrap(method):
        @functools.wraps(method)
        def run(self, *args, **kwargs):
            with self.kit.memo.search(name):
                return method(self, *args, **kwargs)
        return run
    return wrap


def load(name, root=TABLES):
    """A kit by name, checked against the kits this project knows."""
    kit = Kit(name, root)
    if not any("polarity" in entry for entry in kit.description["device"].values()):
        raise TableError(f"kit {name} has no tabulated device")
    return kit

