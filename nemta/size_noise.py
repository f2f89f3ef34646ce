import dataclasses
import math

import numpy as np

from .cells import bias, biasdac
from .checks.dnl import dnl, predicted_sigma, unit_sigma
from .models import noise
from .models.chain import SolveError
from .models.devices import Capacitor, Mos, Resistor
from .models.kit import searched
from .models.network import grid
from .spec import row_limit
from .tables.table import TableError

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
# The level's mirror, diode and resistor were sized by hand for a 4/2 um sink under 1/0.5 um units,
# which carries 0.82 of the reference current at tt and puts the units at about 0.7 V; a sink for
# another unit keeps that share. SINK_VDS is the VDS of unit and sink assumed for it (V).
SINK_SHARE = 0.82
SINK_VDS = 0.6
# the link's PMOS mirror may add this share of the copy's mismatch to the tails' current
LINK_MISMATCH = 0.5
# drops tried across the link's resistor, from its mirror gate to its cascode gate (V)
LINK_DROPS = tuple(round(0.05 * step, 2) for step in range(2, 19))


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

    def __init__(self, kit, spec, corners, limit_data, stream=None):
        self.kit, self.spec, self.corners, self.stream = kit, spec, corners, stream
        self.iref = spec["bias"]["iref_ua"] * 1e-6
        self.frequencies = grid(*spec["noise"]["band_hz"], per_decade=20)
        self.limit_mv = row_limit(limit_data, "noise")
        self.nfet_lengths = kit.lengths("nfet")
        self.pfet_lengths = kit.lengths("pfet")
        self.typical = next(corner for corner in corners if corner.name == "tt")
        self.filter_width = Resistor(kit, "res_filter", "tt", length=1.0).width
        self.operating = {}
        # the DAC's operating point for the link's search, which moves only the copy's drain
        self.dac_solved = {}
        self.hardest = "tt"

    def say(self, text):
        if self.stream:
            print(text, file=self.stream, flush=True)

    # DAC

    def level_sink(self, unit):
        """The cascode level's sink, long for low flicker noise, and as wide as carries SINK_SHARE of the
        reference current at the unit's gate voltage at tt."""
        width, length, _ = unit
        gate = float(Mos(self.kit, "nfet", "tt", width, length).gate_for(self.iref, SINK_VDS, 0.0))
        sink = biasdac.PARTS[self.kit.name]["level_sink"]
        per_um = float(Mos(self.kit, "nfet", "tt", 1.0, sink[1]).current(gate, SINK_VDS, 0.0))
        return (round(SINK_SHARE * self.iref / per_um, 2), sink[1], 1)

    def dac_sizing(self, unit, segments, plates):
        sizes = dict(biasdac.PARTS[self.kit.name])
        sizes.update({"unit": _part(unit), "filter_res": (self.filter_width, SEGMENT, 1), "filter_cap": (*biasdac.PLATE, 1),
                      "level_sink": self.level_sink(unit)})
        return {"sizes": sizes, "counts": {"filter_res": int(segments), "filter_cap": int(plates),
                                           "level_cap": biasdac.LEVEL_CAPS, "level_filter": biasdac.LEVEL_FILTER}}

    def dac_cell(self, sizing):
        return biasdac.build(self.kit.name, sizing)

    def unit_drain(self, cell, corner):
        voltages, _ = noise.dac_voltages(self.kit, corner, cell, 2 ** biasdac.BITS - 1, self.iref, spec=self.spec)
        return voltages[f"U{biasdac.BITS - 1}"], voltages

    def dac_codes(self, cell):
        """At every corner, the model's DAC current at OUT for every code, and its endpoint LSB and
        largest DNL, which hold only the systematic part. Each bit's current is taken once, with OUT
        where the laser puts it at full scale, so the cascodes' output conductance is left out."""
        top = 2 ** biasdac.BITS - 1
        found = {}
        for corner in self.corners:
            voltages, _ = noise.dac_voltages(self.kit, corner, cell, top, self.iref, spec=self.spec)
            weights = []
            for bit in range(biasdac.BITS):
                units = [device for device in cell.devices if device.group == "unit" and device.nets[0] == f"U{bit}"]
                device = Mos(self.kit, "nfet", corner.name, units[0].w, units[0].l)
                weights.append(len(units) * float(device.current(voltages["VG"], voltages[f"U{bit}"], 0.0)))
            currents = [sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(top + 1)]
            found[corner.name] = {"lsb_ua": (currents[-1] - currents[0]) / top * 1e6,
                                  "dnl_lsb": float(np.max(np.abs(dnl(currents)))),
                                  "bits_ua": [weight * 1e6 for weight in weights]}
        return found

    def unit_figures(self, width, length):
        """At every corner: the unit's VDS and sigma, the random DNL at three sigma, and the model's
        endpoint LSB (A) with its relative sigma from the reference and the units (the reference
        scales every code, the units average over 310)."""
        cell = self.dac_cell(self.dac_sizing((width, length, 1), 30, 10))
        top = 2 ** biasdac.BITS - 1
        units = [device for device in cell.devices if device.group == "unit" and device.nets[1] == "VG"]
        found = {}
        for corner in self.corners:
            drain, voltages = self.unit_drain(cell, corner)
            device = Mos(self.kit, "nfet", corner.name, width, length)
            drains = np.array([voltages[unit.nets[0]] for unit in units])
            current = sum(float(value) for value in device.current(voltages["VG"], drains, 0.0))
            sigma = unit_sigma(self.kit, width, length, self.iref, drain, corner.name)
            found[corner.name] = {"lsb_ua": current / top * 1e6, "sigma_pct": math.sqrt(sigma ** 2 + sigma ** 2 / len(units)) * 100,
                                  "unit_sigma_pct": sigma * 100, "unit_vds_v": float(drain),
                                  "dnl_3sigma_lsb": 3 * float(np.max(predicted_sigma(sigma)))}
        return found

    @searched("DAC unit")
    def choose_unit(self):
        """The smallest unit whose random DNL at three sigma meets its line at every corner, and whose
        LSB, the model's systematic error and four sigma of mismatch together, stays within the bias
        step's tolerance at every corner."""
        budget = self.spec["dac"]["dnl_random"]
        nominal, tolerance, sigmas = (self.spec["bias"]["dac_lsb_ua"], self.spec["dac"]["lsb_tolerance_pct"],
                                      self.spec["dac"]["lsb_sigmas"])
        candidates = sorted(((width, length) for width in UNIT_WIDTHS for length in self.nfet_lengths),
                            key=lambda size: (size[0] * size[1], size[1]))
        tried = []
        for width, length in candidates:
            self.kit.memo.step()
            try:
                spread = self.unit_figures(width, length)
            except (SolveError, TableError) as error:
                tried.append(f"{width:g}/{length:g} um: {error}")
                continue
            worst = max(spread, key=lambda name: spread[name]["dnl_3sigma_lsb"])
            reach = {name: abs(entry["lsb_ua"] / nominal - 1) * 100 + sigmas * entry["sigma_pct"] for name, entry in spread.items()}
            widest = max(reach, key=reach.get)
            tried.append(f"{width:g}/{length:g} um: DNL {spread[worst]['dnl_3sigma_lsb']:.3f} LSB at {worst}, LSB "
                         f"{spread[widest]['lsb_ua']:.1f} uA with sigma {spread[widest]['sigma_pct']:.2f} % reaching "
                         f"{reach[widest]:.1f} % at {widest}")
            self.say(f"  dac unit {tried[-1]}")
            if spread[worst]["dnl_3sigma_lsb"] <= budget and reach[widest] <= tolerance:
                return {"size": (width, length, 1), "dnl_3sigma_lsb": spread[worst]["dnl_3sigma_lsb"], "corner": worst,
                        "sigma_pct": spread[worst]["unit_sigma_pct"], "unit_vds_v": spread[worst]["unit_vds_v"],
                        "lsb": spread, "lsb_reach_pct": reach[widest], "lsb_corner": widest, "tried": tried}
        raise NoiseSizingError(f"dac unit: no unit meets {budget:g} LSB at three sigma and an LSB within {tolerance:g} % at "
                               f"{sigmas:g} sigma ({'; '.join(tried)})")

    def gate_capacitance(self, cell):
        """Summed gate capacitance of the units on the filtered line, largest over the corners (F)."""
        units = [device for device in cell.devices if device.group == "unit" and device.nets[1] == "VG"]
        found = []
        for corner in self.corners:
            drain, voltages = self.unit_drain(cell, corner)
            device = Mos(self.kit, "nfet", corner.name, units[0].w, units[0].l)
            values, _, _ = noise.small_signal(device, voltages["VG"], drain, 0.0)
            found.append(values["cgg"] * len(units))
        return max(found)

    def filter_corner(self, corner, segments, plates):
        resistance = segments * Resistor(self.kit, "res_filter", corner.name, length=SEGMENT).ohms
        capacitance = plates * Capacitor(self.kit, corner.name, *biasdac.PLATE).farads
        return 1 / (2 * math.pi * resistance * capacitance)

    def dac_noise(self, cell, corner):
        network = noise.dac_noise(self.kit, corner, cell, 2 ** biasdac.BITS - 1, self.spec, frequencies=self.frequencies)
        powers, _ = network.contributions()
        return math.sqrt(sum(powers.values()))

    @searched("DAC filter")
    def choose_dac_filter(self, unit):
        """The filter of least area whose corner stays in its window at every corner and whose capacitor
        holds the summed unit gate capacitance to its share. The DAC alone must stay within the bias
        chain's line; the tail line takes what the DAC leaves of it."""
        low, high = self.spec["dac"]["filter_corner_hz"]
        share, line = self.spec["dac"]["gate_share"], self.spec["noise"]["bias_chain"] * 1e-6
        cell = self.dac_cell(self.dac_sizing(unit, 30, 10))
        gates = self.gate_capacitance(cell)
        smallest = min(Capacitor(self.kit, corner.name, *biasdac.PLATE).farads for corner in self.corners)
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
            self.kit.memo.step()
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

    def link_sizing(self, length, dac_cell, drop=None):
        """The PMOS mirror at a length and its cascode of the same size; the resistor between their
        gates gives the most VDS to the worst of the mirror, its cascode and the copy's cascode at the
        worst corner, unless its drop is given."""
        current = self.kit.density("pfet", length, LINK_GM_ID, None, 0.0)
        fingers = max(1, round(self.iref / current / 10.0))
        mirror = (10.0 * fingers, length, fingers)
        if drop is None:
            with self.kit.memo.search("link cascode drop"):
                drop = max(LINK_DROPS, key=lambda volts: self.link_margin(length, dac_cell, volts)[0])
        ohms = drop / self.iref
        resistor = Resistor(self.kit, "res_load", "tt", value=ohms)
        return {"parts": {"link_mirror": mirror, "link_cascode": mirror,
                          "link_res": (resistor.width, round(resistor.length, 3), 1)}, "drop_v": drop}

    def link_margin(self, length, dac_cell, drop):
        """The least VDS of the mirror, its cascode and the copy's cascode over the corners, with
        where it is."""
        self.kit.memo.step()
        link = self.link_sizing(length, dac_cell, drop)
        cell = bias.cell(self.kit.name, link)
        found = []
        for corner in self.corners:
            try:
                volts, _ = noise.link_voltages(self.kit, corner, cell, self.iref, 1.0)
                held, solved = self.dac_solved.get(corner.name, (None, None))
                if held is not dac_cell:
                    solved = noise.dac_voltages(self.kit, corner, dac_cell, 0, self.iref, out=corner.vdd - 1.3)[0]
                    self.dac_solved[corner.name] = (dac_cell, solved)
                copy = noise.copy_node(self.kit, corner, dac_cell, solved, volts["ICOPY"])
            except (SolveError, TableError):
                found.append((-1.0, corner.name, "no solution"))
                continue
            found += [(corner.vdd - volts["PA"], corner.name, "MPA"), (volts["PA"] - volts["PG"], corner.name, "MPAC"),
                      (volts["ICOPY"] - copy["NCP"], corner.name, "MNCPC")]
        return min(found)

    @searched("link headroom report")
    def link_report(self, link, dac_cell, gm_voltages):
        """VDS of the mirror, its cascode, the output cascode and the copy's cascode, and the current
        into MR at every corner; MR's gate from the transconductor's operating point."""
        cell = bias.cell(self.kit.name, link)
        rows = {}
        for corner in self.corners:
            dac, _, volts, flowing, copied = noise.bias_voltages(self.kit, corner, dac_cell, cell, 0, self.iref,
                                                                 corner.vdd - 1.3, gm_voltages[corner.name])
            rows[corner.name] = {"mirror_v": corner.vdd - volts["PA"], "cascode_v": volts["PA"] - volts["PG"],
                                 "output_cascode_v": volts["PB"] - volts["IGM"], "copy_cascode_v": volts["ICOPY"] - dac["NCP"],
                                 "copy_ua": copied * 1e6, "current_ua": flowing * 1e6}
        return rows

    def lines(self, segments, input_plates, output_plates):
        part = {"kind": "res_filter", "width": self.filter_width, "length": SEGMENT, "segments": int(segments),
                "plate": list(biasdac.PLATE)}
        return {"input_tail": dict(part, plates=int(input_plates)), "output_tail": dict(part, plates=int(output_plates))}

    def channel(self, gm_sizing, dac_cell, link, corner, code):
        network, chain = noise.channel_network(self.kit, corner, gm_sizing, dac_cell, bias.cell(self.kit.name, link),
                                               code, self.spec, self.frequencies, self.operating)
        return noise.breakdown(network)

    def worst_line(self, gm_sizing, dac_cell, link, line, budget, codes, corners=None):
        """The largest value of one budget line over the corners and codes, with where it is; the
        corner that broke last is tried first and a break returns at once."""
        self.kit.memo.step()
        found = []
        for corner in sorted(corners or self.corners, key=lambda corner: corner.name != self.hardest):
            for code in codes:
                _, lines, _ = self.channel(gm_sizing, dac_cell, link, corner, code)
                found.append((lines[line], corner.name, code))
                if lines[line] > budget:
                    self.hardest = corner.name
                    return max(found)
        return max(found)

    @searched("link mirror length")
    def choose_link(self, gm_sizing, dac_cell, unit):
        """The shortest PMOS mirror whose noise stays a minor part of the bias chain's line at tt, and
        whose mismatch stays a minor part of the copy's."""
        line = self.spec["noise"]["bias_chain"] * 1e-6
        tried = []
        for length in self.pfet_lengths:
            self.kit.memo.step()
            link = self.link_sizing(length, dac_cell)
            sources, _, _ = self.channel(gm_sizing, dac_cell, link, self.typical, 2 ** biasdac.BITS - 1)
            volts, _ = noise.link_voltages(self.kit, self.typical, bias.cell(self.kit.name, link), self.iref, 1.0)
            sigma = self.link_sigma(unit, link, self.typical.vdd - volts["PA"])
            tried.append(f"L={length:g} um: {sources['link mirror'] * 1e6:.3f} uA, mismatch {sigma['mirror']:.2f} % against "
                         f"the copy's {sigma['copy']:.2f} %")
            if sources["link mirror"] <= MINOR * line and sigma["mirror"] <= LINK_MISMATCH * sigma["copy"]:
                return link, tried
        raise NoiseSizingError(f"link: no PMOS mirror stays below {MINOR * line * 1e6:.2f} uA and {LINK_MISMATCH:g} of "
                               f"the copy's mismatch ({'; '.join(tried)})")

    @searched("tail-line segments and input-line plates")
    def choose_lines(self, gm_sizing, dac_cell, link, least_plates=0):
        """The output line's capacitor from the kickback rule, its resistor from the bias chain's line,
        then the input line's capacitor from the input stage's line with the same resistor."""
        smallest = min(Capacitor(self.kit, corner.name, *biasdac.PLATE).farads for corner in self.corners)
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
            self.kit.memo.step()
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

    @searched("noise prediction")
    def predict(self, gm_sizing, dac_cell, link, gains):
        """Breakdown at every corner and code; gains is {(corner, code): low-frequency transconductance}."""
        found = []
        for corner in self.corners:
            for code in self.spec["bias"]["codes"]:
                sources, lines, total = self.channel(gm_sizing, dac_cell, link, corner, code)
                found.append(Prediction(corner.name, code, sources, lines, total, gains[(corner.name, code)]))
        return found

    @searched("bias chain, outside its own searches")
    def size(self, gm_sizing, gains, least_plates=0):
        self.say(f"{self.kit.name}: bias chain")
        unit = self.choose_unit()
        self.say(f"  dac unit {unit['size'][0]:g}/{unit['size'][1]:g} um, {unit['dnl_3sigma_lsb']:.3f} LSB at three sigma")
        dac_filter = self.choose_dac_filter(unit["size"])
        dac = self.dac_sizing(unit["size"], dac_filter["segments"], dac_filter["plates"])
        dac_cell = self.dac_cell(dac)
        unit["codes"] = self.dac_codes(dac_cell)
        # the link is held minor under the lightest tail-line filter, whatever the line search then picks
        provisional = dict(gm_sizing, filters=self.lines(1, 1, 20))
        link, link_tried = self.choose_link(provisional, dac_cell, unit)
        filters, line_tried = self.choose_lines(gm_sizing, dac_cell, link, least_plates)
        gm_sizing["filters"] = filters
        predictions = self.predict(gm_sizing, dac_cell, link, gains)
        gates = {corner.name: self.operating[(corner.name, min(self.spec["bias"]["codes"]))][1]["IREF"] for corner in self.corners}
        link["margins"] = self.link_report(link, dac_cell, gates)
        link["sigma_pct"] = self.link_sigma(unit, link, link["margins"]["tt"]["mirror_v"])
        return {"dac": dac, "unit": unit, "dac_filter": dac_filter, "link": link, "filters": filters,
                "tried": {"link": link_tried, "lines": line_tried}, "predictions": predictions}

    def link_sigma(self, unit, link, vsd):
        """Relative sigma of the current into MR at tt: the copy against the DAC's reference, and the
        PMOS mirror's two devices, each a pair by the table's coefficients at its operating point
        (unit_sigma is that of one device)."""
        width, length, _ = unit["size"]
        copy = math.sqrt(2) * unit_sigma(self.kit, width, length, self.iref, unit["lsb"]["tt"]["unit_vds_v"], "tt")
        mirror_width, mirror_length, _ = link["parts"]["link_mirror"]
        device = self.kit.table("pfet", "tt")
        gm_id = device.lookup("gm_id", L=mirror_length, VDS=vsd, VSB=0.0, ID_W=self.iref / mirror_width)
        area = math.sqrt(mirror_width * mirror_length)
        mirror = math.hypot(gm_id * device.avt / area, device.abeta / area)
        return {"copy": copy * 100, "mirror": mirror * 100, "total": math.hypot(copy, mirror) * 100}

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
    link = result["link"]
    width, length, fingers = link["parts"]["link_mirror"]
    res_width, res_length, _ = link["parts"]["link_res"]
    lines += ["", f"Link from the DAC's line to MR: the DAC's unit copy under the units' cascode into a cascoded PMOS "
              f"mirror of {width:g}/{length:g} um ({fingers} fingers), mirror and cascode alike; the cascode gates sit "
              f"{link['drop_v']:g} V below the mirror gates, across {res_width:g} x {res_length:g} um of the load resistor."]
    lines += [f"  {line}" for line in result["tried"]["link"]]
    names = list(link["margins"])
    lines += ["", "Link headroom (VDS or VSD in V) and currents (uA)", f"{'':22} " + " ".join(f"{name:>13}" for name in names)]
    for key, label in (("mirror_v", "PMOS mirror"), ("cascode_v", "PMOS cascode"), ("output_cascode_v", "output cascode"),
                       ("copy_cascode_v", "copy's cascode"), ("copy_ua", "unit copy (uA)"), ("current_ua", "into MR (uA)")):
        lines.append(f"{label:22} " + " ".join(f"{link['margins'][name][key]:13.3f}" for name in names))
    sigma = link["sigma_pct"]
    lines += ["", f"Current into MR at tt, one sigma of mismatch: copy against the DAC's reference {sigma['copy']:.2f} %, "
              f"PMOS mirror {sigma['mirror']:.2f} %, together {sigma['total']:.2f} %."]
    if "span" in link:
        lines += ["The tails follow that current; the span's share of a change in it, and three sigma of the span from it:",
                  f"{'':22} " + " ".join(f"{name:>13}" for name in link["span"]),
                  f"{'span (mA)':22} " + " ".join(f"{entry['span_ma']:13.3f}" for entry in link["span"].values()),
                  f"{'share':22} " + " ".join(f"{entry['sensitivity']:13.3f}" for entry in link["span"].values()),
                  f"{'3 sigma of span (%)':22} " + " ".join(f"{entry['span_3sigma_pct']:13.2f}" for entry in link["span"].values())]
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
    lines += ["", f"Endpoint LSB predicted from the tables, and one sigma of it from the reference's and the units' mismatch "
              f"(held to its tolerance at four sigma at {unit['lsb_corner']}: {unit['lsb_reach_pct']:.1f} %)",
              f"{'corner':14} {'LSB uA':>8} {'sigma %':>8} {'unit sigma %':>13} {'unit VDS V':>11}"]
    for name, entry in unit["lsb"].items():
        lines.append(f"{name:14} {entry['lsb_ua']:8.1f} {entry['sigma_pct']:8.2f} {entry['unit_sigma_pct']:13.2f} "
                     f"{entry['unit_vds_v']:11.3f}")
    lines += ["", "Systematic DNL and endpoint LSB of the sized DAC over all 32 codes, the laser at OUT",
              f"{'corner':14} {'LSB uA':>8} {'DNL LSB':>8}"]
    lines += [f"{name:14} {entry['lsb_ua']:8.1f} {entry['dnl_lsb']:8.4f}" for name, entry in unit["codes"].items()]
    return "\n".join(lines) + "\n"


def prediction_record(entry):
    return {"corner": entry.corner, "code": entry.code, "total_ua": entry.total * 1e6, "gain_ms": entry.gain * 1e3,
            "input_mv": entry.input_mv, "lines_ua": {name: value * 1e6 for name, value in entry.lines.items()},
            "sources_ua": {name: value * 1e6 for name, value in entry.sources.items()}}
