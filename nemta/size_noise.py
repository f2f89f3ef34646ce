import dataclasses
import math

import numpy as np

from .cells import bias, biasdac
from .checks.dnl import predicted_sigma, unit_sigma
from .models import noise
from .models.chain import SolveError
from .models.devices import Capacitor, Mos, Resistor
from .models.network import grid
from .spec import row_limit
from .tables import table as tables
from .tables.table import TABLES, TableError

SEGMENT = 50.0
UNIT_WIDTHS = (1.0, 2.0, 4.0)
LINK_GM_ID = 8.0
# a minor source (the link's PMOS mirror) stays below this share of its line
MINOR = 0.1
SETTLED = 0.02
MAXIMUM_SEGMENTS = 96
MAXIMUM_PLATES = 40
# footprint of one filter segment and one plate with their spacing, for comparing candidates (um2)
SEGMENT_PITCH = 2.0
PLATE_SPACING = 2.0


class NoiseSizingError(RuntimeError):
    pass


@dataclasses.dataclass
class Prediction:
    corner: str
    code: int
    sources: dict
    lines: dict
    total: float
    gain: float

    @property
    def input_mv(self):
        return self.total / self.gain * 1e3


def _part(values):
    return tuple(float(value) if index < 2 else int(value) for index, value in enumerate(values))


class BiasSizer:
    """The bias chain after the transconductor: the DAC unit from the DNL budget, the DAC filter, the
    link's PMOS mirror and MR's two filtered lines from the noise budget, at every corner."""

    def __init__(self, kit_name, spec, corners, limit_data, root=TABLES, stream=None):
        self.kit_name, self.spec, self.corners, self.root, self.stream = kit_name, spec, corners, root, stream
        self.iref = spec["bias"]["iref_ua"] * 1e-6
        self.frequencies = grid(*spec["noise"]["band_hz"], per_decade=20)
        self.limit_mv = row_limit(limit_data, "noise")
        self.nfet_lengths = [float(value) for value in tables.load(kit_name, "nfet", "tt", root).axes["L"]]
        self.pfet_lengths = [float(value) for value in tables.load(kit_name, "pfet", "tt", root).axes["L"]]
        self.typical = next(corner for corner in corners if corner.name == "tt")
        self.filter_width = Resistor(kit_name, "res_filter", "tt", length=1.0, root=root).width
        self.operating = {}
        self.hardest = "tt"

    def say(self, text):
        if self.stream:
            print(text, file=self.stream, flush=True)

    # DAC

    def dac_sizing(self, unit, segments, plates):
        sizes = dict(biasdac.PARTS[self.kit_name])
        sizes.update({"unit": _part(unit), "filter_res": (self.filter_width, SEGMENT, 1), "filter_cap": (*biasdac.PLATE, 1)})
        return {"sizes": sizes, "counts": {"filter_res": int(segments), "filter_cap": int(plates),
                                           "level_cap": biasdac.LEVEL_CAPS, "level_filter": biasdac.LEVEL_FILTER}}

    def dac_cell(self, sizing):
        return biasdac.build(self.kit_name, sizing)

    def unit_drain(self, cell, corner):
        voltages, _ = noise.dac_voltages(self.kit_name, corner, cell, 2 ** biasdac.BITS - 1, self.iref, spec=self.spec,
                                         root=self.root)
        return voltages[f"U{biasdac.BITS - 1}"], voltages

    def choose_unit(self):
        """The smallest unit whose random DNL at three sigma meets its line at every corner."""
        budget = self.spec["dac"]["dnl_random"]
        candidates = sorted(((width, length) for width in UNIT_WIDTHS for length in self.nfet_lengths),
                            key=lambda size: (size[0] * size[1], size[1]))
        tried = []
        for width, length in candidates:
            cell = self.dac_cell(self.dac_sizing((width, length, 1), 30, 10))
            worst = (0.0, "", 0.0, 0.0)
            try:
                for corner in self.corners:
                    drain, _ = self.unit_drain(cell, corner)
                    sigma = unit_sigma(self.kit_name, width, length, self.iref, drain, corner.name)
                    dnl = 3 * float(np.max(predicted_sigma(sigma)))
                    worst = max(worst, (dnl, corner.name, sigma, drain))
            except (SolveError, TableError) as error:
                tried.append(f"{width:g}/{length:g} um: {error}")
                continue
            tried.append(f"{width:g}/{length:g} um: {worst[0]:.3f} LSB at {worst[1]}")
            if worst[0] <= budget:
                return {"size": (width, length, 1), "dnl_3sigma_lsb": worst[0], "corner": worst[1], "sigma_pct": worst[2] * 100,
                        "unit_vds_v": worst[3], "tried": tried}
        raise NoiseSizingError(f"dac unit: no unit meets {budget:g} LSB at three sigma ({'; '.join(tried)})")

    def gate_capacitance(self, cell):
        """Summed gate capacitance of the units on the filtered line, largest over the corners (F)."""
        units = [device for device in cell.devices if device.group == "unit" and device.nets[1] == "VG"]
        found = []
        for corner in self.corners:
            drain, voltages = self.unit_drain(cell, corner)
            device = Mos(self.kit_name, "nfet", corner.name, units[0].w, units[0].l, root=self.root)
            values, _, _ = noise.small_signal(device, voltages["VG"], drain, 0.0)
            found.append(values["cgg"] * len(units))
        return max(found)

    def filter_corner(self, corner, segments, plates):
        resistance = segments * Resistor(self.kit_name, "res_filter", corner.name, length=SEGMENT, root=self.root).ohms
        capacitance = plates * Capacitor(self.kit_name, corner.name, *biasdac.PLATE, root=self.root).farads
        return 1 / (2 * math.pi * resistance * capacitance)

    def dac_noise(self, cell, corner):
        network = noise.dac_noise(self.kit_name, corner, cell, 2 ** biasdac.BITS - 1, self.spec, frequencies=self.frequencies,
                                  root=self.root)
        powers, _ = network.contributions()
        return math.sqrt(sum(powers.values()))

    def choose_dac_filter(self, unit):
        """The filter of least area whose corner stays in its window at every corner and whose capacitor
        holds the summed unit gate capacitance to its share. The DAC alone must stay within the bias
        chain's line; the tail line takes what the DAC leaves of it."""
        low, high = self.spec["dac"]["filter_corner_hz"]
        share, line = self.spec["dac"]["gate_share"], self.spec["noise"]["bias_chain"] * 1e-6
        cell = self.dac_cell(self.dac_sizing(unit, 30, 10))
        gates = self.gate_capacitance(cell)
        smallest = min(Capacitor(self.kit_name, corner.name, *biasdac.PLATE, root=self.root).farads for corner in self.corners)
        first = max(1, math.ceil(gates / share / smallest - 1e-9))
        segment_area = (self.filter_width + SEGMENT_PITCH) * SEGMENT
        plate_area = (biasdac.PLATE[0] + PLATE_SPACING) * (biasdac.PLATE[1] + PLATE_SPACING)
        candidates = []
        for plates in range(first, MAXIMUM_PLATES + 1):
            for segments in range(1, MAXIMUM_SEGMENTS + 1):
                corners = [self.filter_corner(corner, segments, plates) for corner in self.corners]
                if max(corners) <= high and min(corners) >= low:
                    candidates.append((segments * segment_area + plates * plate_area, segments, plates, corners))
        candidates.sort()
        tried = []
        for area, segments, plates, corners in candidates[:4]:
            cell = self.dac_cell(self.dac_sizing(unit, segments, plates))
            found = {corner.name: self.dac_noise(cell, corner) for corner in self.corners}
            worst = max(found.items(), key=lambda item: item[1])
            tried.append(f"{segments} segments, {plates} plates, corners {min(corners):.0f} Hz to {max(corners):.0f} Hz: "
                         f"{worst[1] * 1e6:.2f} uA at {worst[0]}")
            self.say(f"  dac filter {tried[-1]}")
            if worst[1] <= line:
                bare = self.dac_cell(self.dac_sizing(unit, segments, 0))
                return {"segments": segments, "plates": plates, "area_um2": area, "gates_f": gates,
                        "corner_hz": {corner.name: value for corner, value in zip(self.corners, corners)},
                        "noise_ua": {name: value * 1e6 for name, value in found.items()},
                        "noise_without_capacitor_ua": {corner.name: self.dac_noise(bare, corner) * 1e6 for corner in self.corners},
                        "tried": tried}
        raise NoiseSizingError(f"dac filter: of {len(candidates)} filters with their corner within {low:g} Hz to {high:g} Hz "
                               f"at every corner, none of the smallest keeps the DAC within {line * 1e6:g} uA "
                               f"({'; '.join(tried) or 'no candidate'})")

    # link and MR's lines

    def link_sizing(self, unit, length):
        current = tables.density(self.kit_name, "pfet", length, LINK_GM_ID, None, 0.0, self.root)
        fingers = max(1, round(self.iref / current / 10.0))
        parts = {"unit": _part(unit), "ref_cascode": biasdac.PARTS[self.kit_name]["ref_cascode"],
                 "link_mirror": (10.0 * fingers, length, fingers)}
        return {"parts": parts}

    def lines(self, segments, input_plates, output_plates):
        part = {"kind": "res_filter", "width": self.filter_width, "length": SEGMENT, "segments": int(segments),
                "plate": list(biasdac.PLATE)}
        return {"input_tail": dict(part, plates=int(input_plates)), "output_tail": dict(part, plates=int(output_plates))}

    def channel(self, gm_sizing, dac_cell, link, corner, code):
        network, chain = noise.channel_network(self.kit_name, corner, gm_sizing, dac_cell, bias.cell(self.kit_name, link),
                                               code, self.spec, self.frequencies, self.root, self.operating)
        return noise.breakdown(network)

    def worst_line(self, gm_sizing, dac_cell, link, line, budget, codes, corners=None):
        """The largest value of one budget line over the corners and codes, with where it is; the
        corner that broke last is tried first and a break returns at once."""
        found = []
        for corner in sorted(corners or self.corners, key=lambda corner: corner.name != self.hardest):
            for code in codes:
                _, lines, _ = self.channel(gm_sizing, dac_cell, link, corner, code)
                found.append((lines[line], corner.name, code))
                if lines[line] > budget:
                    self.hardest = corner.name
                    return max(found)
        return max(found)

    def choose_link(self, gm_sizing, dac_cell, unit):
        """The shortest PMOS mirror whose noise stays a minor part of the bias chain's line at tt."""
        line = self.spec["noise"]["bias_chain"] * 1e-6
        tried = []
        for length in self.pfet_lengths:
            link = self.link_sizing(unit, length)
            sources, _, _ = self.channel(gm_sizing, dac_cell, link, self.typical, 2 ** biasdac.BITS - 1)
            tried.append(f"L={length:g} um: {sources['link mirror'] * 1e6:.3f} uA")
            if sources["link mirror"] <= MINOR * line:
                return link, tried
        raise NoiseSizingError(f"link: no PMOS mirror stays below {MINOR * line * 1e6:.2f} uA ({'; '.join(tried)})")

    def choose_lines(self, gm_sizing, dac_cell, link, least_plates=0):
        """The output line's capacitor from the kickback rule, its resistor from the bias chain's line,
        then the input line's capacitor from the input stage's line with the same resistor."""
        smallest = min(Capacitor(self.kit_name, corner.name, *biasdac.PLATE, root=self.root).farads for corner in self.corners)
        output_plates = max(least_plates, math.ceil(self.spec["tail_lines"]["output_capacitor_pf"] * 1e-12 / smallest - 1e-9))
        budget = self.spec["noise"]["bias_chain"] * 1e-6
        # the DAC's units carry the reference's noise only when on, so the bias chain is searched at
        # the top code and the prediction holds every code afterwards
        top = [max(self.spec["bias"]["codes"])]
        codes = self.spec["bias"]["codes"]
        tried = []
        low, high = 1, MAXIMUM_SEGMENTS
        trial = dict(gm_sizing)
        trial["filters"] = self.lines(high, 1, output_plates)
        worst = self.worst_line(trial, dac_cell, link, "bias chain", budget, top)
        if worst[0] > budget:
            raise NoiseSizingError(f"tail lines: {MAXIMUM_SEGMENTS} segments leave the bias chain at {worst[0] * 1e6:.2f} uA "
                                   f"({worst[1]}, code {worst[2]}) against {budget * 1e6:g} uA")
        while low < high:
            middle = (low + high) // 2
            trial["filters"] = self.lines(middle, 1, output_plates)
            worst = self.worst_line(trial, dac_cell, link, "bias chain", budget, top)
            tried.append(f"{middle} segments: {worst[0] * 1e6:.2f} uA at {worst[1]}, code {worst[2]}")
            self.say(f"  output line {tried[-1]}")
            if worst[0] <= budget:
                high = middle
            else:
                low = middle + 1
        segments = low

        # The input line carries MR's noise to both input tails alike, where the input stage rejects
        # most of it, so its capacitor only has to make the line's part small: the fewest plates that
        # bring the input stage's line within SETTLED of its value with the largest capacitor.
        def input_line(plates):
            trial["filters"] = self.lines(segments, plates, output_plates)
            _, lines, _ = self.channel(trial, dac_cell, link, self.typical, min(codes))
            return lines["input stage and loads"]

        floor = input_line(MAXIMUM_PLATES)
        low, high = 1, MAXIMUM_PLATES
        while low < high:
            middle = (low + high) // 2
            value = input_line(middle)
            tried.append(f"input line {middle} plates: {value * 1e6:.3f} uA at tt, code {min(codes)} "
                         f"({floor * 1e6:.3f} uA with {MAXIMUM_PLATES})")
            if value <= (1 + SETTLED) * floor:
                high = middle
            else:
                low = middle + 1
        return self.lines(segments, low, output_plates), tried

    # prediction

    def predict(self, gm_sizing, dac_cell, link, gains):
        """Breakdown at every corner and code; gains is {(corner, code): low-frequency transconductance}."""
        found = []
        for corner in self.corners:
            for code in self.spec["bias"]["codes"]:
                sources, lines, total = self.channel(gm_sizing, dac_cell, link, corner, code)
                found.append(Prediction(corner.name, code, sources, lines, total, gains[(corner.name, code)]))
        return found

    def size(self, gm_sizing, gains, least_plates=0):
        self.say(f"{self.kit_name}: bias chain")
        unit = self.choose_unit()
        self.say(f"  dac unit {unit['size'][0]:g}/{unit['size'][1]:g} um, {unit['dnl_3sigma_lsb']:.3f} LSB at three sigma")
        dac_filter = self.choose_dac_filter(unit["size"])
        dac = self.dac_sizing(unit["size"], dac_filter["segments"], dac_filter["plates"])
        dac_cell = self.dac_cell(dac)
        # the link is held minor under the lightest tail-line filter, whatever the line search then picks
        provisional = dict(gm_sizing, filters=self.lines(1, 1, 20))
        link, link_tried = self.choose_link(provisional, dac_cell, unit["size"])
        filters, line_tried = self.choose_lines(gm_sizing, dac_cell, link, least_plates)
        gm_sizing["filters"] = filters
        predictions = self.predict(gm_sizing, dac_cell, link, gains)
        return {"dac": dac, "unit": unit, "dac_filter": dac_filter, "link": link, "filters": filters,
                "tried": {"link": link_tried, "lines": line_tried}, "predictions": predictions}

    def broken(self, predictions):
        """The noise row's limit where the predicted input-referred noise passes it."""
        return [f"noise: {entry.input_mv:.3f} mV against {self.limit_mv:g} mV at {entry.corner}, code {entry.code}"
                for entry in predictions if entry.input_mv > self.limit_mv]


# reports

def over_budget(predictions, spec):
    """Budget lines above their value, which the total may still absorb."""
    budget = {"input stage and loads": spec["noise"]["input_stage"], "output pair and R_E2": spec["noise"]["output_pair"],
              "bias chain": spec["noise"]["bias_chain"], "common-mode loop": spec["noise"]["common_mode_loop"]}
    return [f"{line} {entry.lines[line] * 1e6:.2f} uA against {value:g} uA at {entry.corner}, code {entry.code}"
            for entry in predictions for line, value in budget.items() if entry.lines.get(line, 0.0) * 1e6 > value]


def breakdown_table(predictions, code):
    """Every source at one code over the corners, in uA rms and as a share of the total power."""
    entries = [entry for entry in predictions if entry.code == code]
    names = [entry.corner for entry in entries]
    order = sorted(entries[0].sources, key=lambda source: -max(entry.sources[source] for entry in entries))
    lines = [f"{'source':24} " + " ".join(f"{name:>15}" for name in names)]
    for source in order:
        lines.append(f"{source:24} " + " ".join(f"{entry.sources[source] * 1e6:8.3f} {entry.sources[source] ** 2 / entry.total ** 2 * 100:5.1f} %"
                                                for entry in entries))
    lines.append("")
    for line in noise.LINES:
        lines.append(f"{line:24} " + " ".join(f"{entry.lines.get(line, 0.0) * 1e6:8.3f} {entry.lines.get(line, 0.0) ** 2 / entry.total ** 2 * 100:5.1f} %"
                                              for entry in entries))
    lines.append(f"{'total (uA)':24} " + " ".join(f"{entry.total * 1e6:15.3f}" for entry in entries))
    lines.append(f"{'gain (mS)':24} " + " ".join(f"{entry.gain * 1e3:15.3f}" for entry in entries))
    lines.append(f"{'input-referred (mV)':24} " + " ".join(f"{entry.input_mv:15.3f}" for entry in entries))
    lines.append(f"{'largest source':24} " + " ".join(f"{noise.largest(entry.sources)[0]:>15}" for entry in entries))
    return lines


def noise_report(kit_name, result, spec, limit_mv, command):
    predictions = result["predictions"]
    lines = [f"# generated by {command}; do not edit",
             f"# noise of the channel on {kit_name} at OUT, {spec['noise']['band_hz'][0]:g} Hz to {spec['noise']['band_hz'][1]:g} Hz, "
             "from the device tables", ""]
    for code in spec["bias"]["codes"]:
        lines += [f"Bias code {code} (uA rms and share of the total power; a source's paths add as amplitudes)"]
        lines += breakdown_table(predictions, code) + [""]
    lines += [f"Limit: {limit_mv:g} mV rms at the input, worst {max(entry.input_mv for entry in predictions):.3f} mV.", "",
              "Budget lines exceeded (the limit is on the total):"]
    lines += [f"  {line}" for line in over_budget(predictions, spec)] or ["  none"]
    filters = result["filters"]
    lines += ["", "Filtered tail lines (segments of the filter resistor in series, plates to VSS):"]
    for name, part in filters.items():
        lines.append(f"  {name}: {part['segments']} x {part['length']:g} um {part['kind']}, {part['plates']} plates of "
                     f"{part['plate'][0]:g} x {part['plate'][1]:g} um")
    width, length, fingers = result["link"]["parts"]["link_mirror"]
    lines += ["", f"Link from the DAC's line to MR: a unit copy under the units' cascode into a PMOS mirror of "
              f"{width:g}/{length:g} um ({fingers} fingers)"]
    lines += [f"  {line}" for line in result["tried"]["link"]]
    lines += ["", "Search of the tail lines:"] + [f"  {line}" for line in result["tried"]["lines"]]
    return "\n".join(lines) + "\n"


def dac_report(kit_name, result, command):
    unit, dac_filter = result["unit"], result["dac_filter"]
    counts = result["dac"]["counts"]
    names = list(dac_filter["corner_hz"])
    lines = [f"# generated by {command}; do not edit",
             f"# lld_biasdac on {kit_name}: unit and filter sized from the DNL and noise budgets", "",
             f"Unit (also the reference) {unit['size'][0]:g}/{unit['size'][1]:g} um: unit sigma {unit['sigma_pct']:.2f} %, "
             f"random DNL {unit['dnl_3sigma_lsb']:.3f} LSB at three sigma at {unit['corner']} (unit VDS {unit['unit_vds_v']:.3f} V)",
             "Units tried: " + "; ".join(unit["tried"]), "",
             f"Filter: {counts['filter_res']} segments of {SEGMENT:g} um in series, {counts['filter_cap']} plates of "
             f"{biasdac.PLATE[0]:g} x {biasdac.PLATE[1]:g} um; summed unit gate capacitance {dac_filter['gates_f'] * 1e12:.3f} pF",
             f"{'corner':14} {'corner Hz':>10} {'noise uA':>9} {'without C uA':>13}"]
    for name in names:
        lines.append(f"{name:14} {dac_filter['corner_hz'][name]:10.0f} {dac_filter['noise_ua'][name]:9.3f} "
                     f"{dac_filter['noise_without_capacitor_ua'][name]:13.3f}")
    lines += ["", "Filters tried: " + "; ".join(dac_filter["tried"])]
    return "\n".join(lines) + "\n"


def prediction_record(entry):
    return {"corner": entry.corner, "code": entry.code, "total_ua": entry.total * 1e6, "gain_ms": entry.gain * 1e3,
            "input_mv": entry.input_mv, "lines_ua": {name: value * 1e6 for name, value in entry.lines.items()},
            "sources_ua": {name: value * 1e6 for name, value in entry.sources.items()}}
