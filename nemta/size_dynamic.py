import dataclasses
import math

from .models import dynamic
from .models.chain import SolveError
from .models.network import NetworkError
from .tables.table import TableError

# plates of the level's and VCO's capacitors tried, and of the output-tail line
LEVEL_CAPACITORS = (5e-12, 10e-12, 20e-12, 40e-12)
OUTPUT_FILTERS = (10e-12, 20e-12, 40e-12, 80e-12)
MAXIMUM_LINE_PLATES = 60


class DynamicSizingError(RuntimeError):
    pass


@dataclasses.dataclass
class Settling:
    corner: str
    code: int
    rise: float
    fall: float
    kick: float
    lowest: float
    device: str

    @property
    def worst(self):
        return max(self.rise, self.fall)


@dataclasses.dataclass
class Supply:
    corner: str
    code: int
    paths: dict
    totals: dict
    follows: float


def settling(kit, corners, sizing, spec, codes):
    """Predicted 1 % settling of both edges at every corner and code, with the kickback into the
    output-tail line and the lowest share of its final current that a followed device reaches."""
    found = []
    for corner in corners:
        for code in codes:
            edges = [dynamic.edge(kit, corner, sizing, spec, code, rising) for rising in (True, False)]
            lowest = min(((share, name) for item in edges for name, share in item.lowest.items()))
            found.append(Settling(corner.name, code, edges[0].settle, edges[1].settle, max(item.kick for item in edges),
                                  lowest[0], lowest[1]))
    return found


def check_settling(records, target):
    """The sizer's stop: the first corner whose worse edge passes the target, named with its code
    and edge."""
    for record in records:
        if record.worst > target:
            edge = "rising" if record.rise >= record.fall else "falling"
            raise DynamicSizingError(f"settling: {record.worst * 1e9:.2f} ns against {target * 1e9:g} ns at "
                                     f"{record.corner}, code {record.code}, {edge} edge")
        if record.lowest <= 0:
            raise DynamicSizingError(f"settling: {record.device} would cut off during the step (slewing) at "
                                     f"{record.corner}, code {record.code}")


def supplies(kit, corners, sizing, spec, codes, wiring):
    found = []
    for corner in corners:
        for code in codes:
            paths, totals, follows = dynamic.supply_paths(kit, corner, sizing, spec, code, wiring)
            found.append(Supply(corner.name, code, paths, totals, follows))
    return found


def worse_of(wired, bare):
    """Records of the larger magnitude of each path and total, with and without the wiring."""
    found = []
    for first, second in zip(wired, bare):
        if (first.corner, first.code) != (second.corner, second.code):
            raise DynamicSizingError("supply records of different corners cannot be joined")
        found.append(Supply(first.corner, first.code,
                            {path: max(abs(value), abs(second.paths[path])) for path, value in first.paths.items()},
                            {name: max(abs(value), abs(second.totals[name])) for name, value in first.totals.items()},
                            max(first.follows, second.follows)))
    return found


def budget_lines(spec):
    """{path of the model: (budget line, its limit in S)} of the supply table."""
    lines = spec["supply"]
    return {"replica level": ("replica level and VCM_REF", lines["level_us"] * 1e-6),
            "input common mode": ("input-stage common mode", lines["common_mode_us"] * 1e-6),
            "VDDA tail lines": ("filtered tail lines", lines["tail_lines_us"] * 1e-6),
            "VDDO": ("VDDO", lines["vddo_us"] * 1e-6)}


def broken_lines(records, spec, dac=None):
    """Every supply line over its budget, and VCM_REF following VDDA past its bound, with the corner."""
    lines = budget_lines(spec)
    found = []
    for record in records:
        values = dict(record.paths)
        values["VDDO"] = record.totals["VDDO"]
        for path, (name, limit) in lines.items():
            if abs(values[path]) > limit:
                found.append(f"supply {name}: {abs(values[path]) * 1e6:.2f} uS against {limit * 1e6:g} uS at "
                             f"{record.corner}, code {record.code}")
        bound = spec["supply"]["vcm_follow_pct"] * 1e-2
        if record.follows > bound:
            found.append(f"supply VCM_REF follows VDDA by {record.follows * 100:.2f} % against {bound * 100:g} % at "
                         f"{record.corner}, code {record.code}")
    for (corner, code), value in (dac or {}).items():
        limit = spec["supply"]["dac_us"] * 1e-6
        if abs(value) > limit:
            found.append(f"supply bias DAC: {abs(value) * 1e6:.2f} uS against {limit * 1e6:g} uS at {corner}, code {code}")
    return found


def kickbacks(records, spec):
    """Every corner and code whose kickback into the output-tail line passes its budget."""
    bound = spec["settling"]["kickback_pct"] * 1e-2
    return [f"kickback {record.kick * 100:.3f} % of the step against {bound * 100:g} % at {record.corner}, code {record.code}"
            for record in records if record.kick > bound]


class SupplySizer:
    """The level's capacitor, VCO's filter capacitor and the output-tail line's capacitor from the
    supply table, at every corner at the first code, then every line checked at every code."""

    def __init__(self, kit, spec, corners, capacitor, stream=None):
        self.kit, self.spec, self.corners, self.capacitor, self.stream = kit, spec, corners, capacitor, stream
        self.wiring = spec["supply"]["wiring_ff"] * 1e-15
        self.codes = spec["bias"]["codes"]

    def say(self, text):
        if self.stream:
            print(text, file=self.stream, flush=True)

    def worst(self, sizing, measure, codes=None):
        """The largest measure over the corners, with the wiring allowance and without it."""
        codes = codes or self.codes[:1]
        wired = supplies(self.kit, self.corners, sizing, self.spec, codes, self.wiring)
        bare = supplies(self.kit, self.corners, sizing, self.spec, codes, 0.0)
        return max((measure(record), record.corner, record.code) for record in worse_of(wired, bare))

    def choose(self, sizing, name, values, measure, limit, label, scale, unit):
        """The smallest capacitor of the list whose worst measure over the corners meets the limit."""
        tried = []
        for farads in values:
            self.kit.memo.step()
            sizing["capacitors"][name] = self.capacitor(farads)
            value, corner, code = self.worst(sizing, measure)
            tried.append(f"{farads * 1e12:g} pF: {value * scale:.2f} {unit} at {corner}")
            if value <= limit:
                self.say(f"  {label}: {tried[-1]}")
                return farads, tried
        raise DynamicSizingError(f"{label}: no capacitor holds {limit * scale:g} {unit} ({'; '.join(tried)})")

    def size(self, sizing, line_plates):
        """sizing carries provisional filters; returns the chosen capacitors and the output line's
        least plate count for its supply line."""
        memo = self.kit.memo
        bound = self.spec["supply"]["vcm_follow_pct"] * 1e-2
        with memo.search("level capacitor"):
            level, level_tried = self.choose(sizing, "CLV", LEVEL_CAPACITORS, lambda record: record.follows, bound,
                                             "level capacitor, VCM_REF against VDDA", 100, "%")
        vddo = self.spec["supply"]["vddo_us"] * 1e-6
        with memo.search("VCO filter capacitor"):
            output, output_tried = self.choose(sizing, "CCO", OUTPUT_FILTERS, lambda record: abs(record.totals["VDDO"]),
                                               vddo, "VCO filter capacitor, VDDO to OUT", 1e6, "uS")
        limit = self.spec["supply"]["tail_lines_us"] * 1e-6
        plates, tried = line_plates, []
        with memo.search("output-tail line plates for the supply"):
            while True:
                memo.step()
                sizing["filters"]["output_tail"]["plates"] = plates
                value, corner, code = self.worst(sizing, lambda record: abs(record.paths["VDDA tail lines"]))
                tried.append(f"{plates} plates: {value * 1e6:.2f} uS at {corner}")
                if value <= limit:
                    break
                if plates >= MAXIMUM_LINE_PLATES:
                    raise DynamicSizingError(f"supply filtered tail lines: {MAXIMUM_LINE_PLATES} plates leave "
                                             f"{value * 1e6:.2f} uS at {corner} against {limit * 1e6:g} uS")
                plates = min(MAXIMUM_LINE_PLATES, math.ceil(plates * value / limit * 1.05))
        self.say(f"  output line for its supply line: {tried[-1]}")
        return {"CLV": level, "CCO": output, "output_plates": plates,
                "tried": {"level": level_tried, "vco": output_tried, "line": tried}}


# what a small-signal step can fail with on a sizing that does not suit it
ATTEMPT_ERRORS = (DynamicSizingError, SolveError, NetworkError, TableError, dynamic.DynamicError)
