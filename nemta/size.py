import argparse
import collections
import copy
import dataclasses
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

from . import kits, predict
from .models import dynamic
from .models.chain import Chain, Options, SolveError, bisect
from .models.devices import Resistor
from . import size_dynamic
from .cells import biasdac
from .models.devices import Capacitor
from .size_noise import BiasSizer, NoiseSizingError, dac_report, noise_report, prediction_record
from .spec import SpecError, limits, load, row_limit
from .models.kit import load as load_kit, searched
from .tables.table import TableError

OUTPUT_WIDTHS = (800.0, 1200.0, 1600.0, 2400.0, 3200.0)
# input stages tried for settling: the current against the first sizing's 500 uA a side, with R_E1
# and R_D scaled inversely, and the loads' length; the loads' drains are most of DA's capacitance
# once the current is raised
INPUT_STAGES = ((1.0, 2.0), (2.0, 2.0), (3.0, 1.0), (4.0, 1.0), (6.0, 1.0))
FINGER = 10.0
# each INL term is sized to this share of its budget line
SHARE = 1.0
MIRROR_GM_ID = 10.0
PAIR_GM_IDS = (8.0, 6.0, 5.0)
LOAD_GM_ID = 8.0
AMPLIFIER_GM_ID = 12.0
INPUT_TAIL = 500e-6
REPLICA_RATIO = 20
CMFB_RATIO = 4
REPLICA_AMPLIFIER = 20e-6
# The level is a tenth of the PMOS bias current into ten times the resistance, so that its own
# capacitor filters VDDA at 1 MHz with a few pF. Its current follows VDDA at DC through the
# source's output conductance, which keeps the level low where the supply is low (DR19).
LEVEL_RATIO = 10
LOAD_LENGTH = 2.0
AMPLIFIER_LENGTH = 1.0
# poly resistors carry at most this current per um of width (the project's rule for both kits)
CURRENT_PER_WIDTH = 0.5e-3
LEVEL_MARGIN = 0.03
RE2_STEPS = (100.0, 120.0, 150.0, 180.0, 220.0, 270.0)
RE1_STEPS = (1000.0, 1500.0, 2000.0, 3000.0, 4000.0, 6000.0, 8000.0, 12000.0)
FILTER = {"RCO": 400e3, "CCO": 10e-12}
# Miller capacitor of the replica loop's amplifier, with a resistor of 1/gm of its second stage in
# series; 1 pF without the resistor let the loop oscillate near 10 MHz at fast_cold
MILLER = 5e-12
LEVEL_CAPACITOR = 10e-12


class SizingError(RuntimeError):
    pass


@dataclasses.dataclass
class Corner:
    corner: object
    bias: dict
    transfers: list
    margins: dict
    resistors: dict
    operating: dict


@dataclasses.dataclass
class Design:
    kit: object
    sizing: dict
    corners: list
    notes: dict
    seconds: float = 0.0
    chain: dict = None
    supply: dict = None
    dynamic: dict = None


def worst_of(values, largest=True):
    """The (value, corner) pair with the largest value, or the least; an empty list is an error."""
    if not values:
        raise SizingError("nothing was evaluated")
    pick = max if largest else min
    return pick(values, key=lambda item: item[0])


def _device(device, width, length, fingers=None):
    """Fingers of exactly the tabulated width where the device is wider than one; a narrower finger
    carries a few per cent more current per um than the table and would upset a mirror."""
    if fingers is None and width < FINGER:
        return {"device": device, "w": round(float(width), 2), "l": float(length), "nf": 1}
    fingers = max(1, round(width / FINGER)) if fingers is None else int(fingers)
    return {"device": device, "w": round(fingers * FINGER, 2), "l": float(length), "nf": fingers}


def _resistor(kit, kind, ohms, current, name):
    width = Resistor(kit, kind, "tt", length=1.0).width
    segments = max(1, math.ceil(current / (CURRENT_PER_WIDTH * width) - 1e-9))
    part = Resistor(kit, kind, "tt", value=ohms, segments=segments, name=name)
    return {"kind": kind, "ohms": float(ohms), "length": round(part.length, 3), "segments": segments, "width": width}


class Sizer:
    def __init__(self, kit, spec=None, corners=None, stream=None):
        self.kit, self.stream = kit, stream
        self.spec = spec if spec is not None else load()
        self.limit_data = limits(kit.name)
        self.corners = corners if corners is not None else self.limit_data["corners"]
        self.codes = self.spec["bias"]["codes"]
        self.iref = self.spec["bias"]["iref_ua"] * 1e-6
        self.lengths = kit.lengths("nfet")
        self.nmin = self.lengths[0]
        self.hardest = "tt"
        self.input_tail = INPUT_TAIL
        self.load_length = LOAD_LENGTH
        self.outputs = {}

    def say(self, text):
        if self.stream:
            print(text, file=self.stream, flush=True)

    def chain(self, sizing, corner):
        return Chain(self.kit, corner, sizing, self.spec)

    # first sizing of every device from densities

    def initial(self, output_width, mirror_length):
        kit, iref = self.kit, self.iref
        unit = max(1, round(iref / kit.density("nfet", mirror_length, MIRROR_GM_ID, None, 0.0) / FINGER))
        tail = self.spec["transfer"]["m1_min_ma"] * 1e-3 + self.spec["transfer"]["span_ma"] * 0.5e-3
        stage = self.input_tail
        pair = stage / kit.density("nfet", self.nmin, PAIR_GM_IDS[0], 1.0, 0.4)
        load = stage / kit.density("pfet", self.load_length, LOAD_GM_ID, 1.0, 0.0)
        half = stage * 2 / CMFB_RATIO / 2
        cmfb = half / kit.density("nfet", AMPLIFIER_LENGTH, AMPLIFIER_GM_ID, 1.0, 0.75)
        pdiode = iref / kit.density("pfet", AMPLIFIER_LENGTH, LOAD_GM_ID, None, 0.0)
        amplifier = REPLICA_AMPLIFIER / 2 / kit.density("pfet", AMPLIFIER_LENGTH, AMPLIFIER_GM_ID, 1.0, 0.0)
        sink = REPLICA_AMPLIFIER / 2 / kit.density("nfet", AMPLIFIER_LENGTH, LOAD_GM_ID, None, 0.0)
        devices = {
            "MR": _device("nfet", 0, mirror_length, unit),
            "MT2A": _device("nfet", 0, mirror_length, round(unit * tail / iref)),
            "MT2B": _device("nfet", 0, mirror_length, round(unit * tail / iref)),
            "MT1A": _device("nfet", 0, mirror_length, round(unit * stage / iref)),
            "MT1B": _device("nfet", 0, mirror_length, round(unit * stage / iref)),
            "MRT": _device("nfet", 0, mirror_length, round(unit * tail / iref / REPLICA_RATIO)),
            "MCT": _device("nfet", 0, mirror_length, round(unit * 2 * half / iref)),
            "MNB": _device("nfet", 0, mirror_length, unit),
            "M1": _device("nfet", output_width, self.nmin),
            "M2": _device("nfet", output_width, self.nmin),
            "MC2": _device("nfet", output_width, self.nmin),
            "MRI": _device("nfet", output_width / REPLICA_RATIO, self.nmin),
            "MRC": _device("nfet", output_width / REPLICA_RATIO, self.nmin),
            "MA": _device("nfet", pair, self.nmin),
            "MB": _device("nfet", pair, self.nmin),
            "MP1A": _device("pfet", load, self.load_length),
            "MP1B": _device("pfet", load, self.load_length),
            "MPCA": _device("pfet", load / CMFB_RATIO, self.load_length),
            "MPCB": _device("pfet", load / CMFB_RATIO, self.load_length),
            "MCA": _device("nfet", cmfb, AMPLIFIER_LENGTH),
            "MCB": _device("nfet", cmfb, AMPLIFIER_LENGTH),
            "MPB": _device("pfet", pdiode, AMPLIFIER_LENGTH),
            "MPLV": _device("pfet", _device("pfet", pdiode, AMPLIFIER_LENGTH)["w"] / LEVEL_RATIO, AMPLIFIER_LENGTH),
            "MPQT": _device("pfet", pdiode * REPLICA_AMPLIFIER / iref, AMPLIFIER_LENGTH),
            "MPQ2": _device("pfet", pdiode * REPLICA_AMPLIFIER / iref, AMPLIFIER_LENGTH),
            "MQA": _device("pfet", amplifier, AMPLIFIER_LENGTH),
            "MQB": _device("pfet", amplifier, AMPLIFIER_LENGTH),
            "MQLA": _device("nfet", sink, AMPLIFIER_LENGTH),
            "MQLB": _device("nfet", sink, AMPLIFIER_LENGTH),
            "MQ2": _device("nfet", 2 * sink, AMPLIFIER_LENGTH),
        }
        sizing = {"devices": devices, "resistors": {}, "tail": tail}
        self.set_resistor(sizing, "RE2", 150.0, self.spec["transfer"]["span_ma"] * 0.5e-3)
        self.set_resistor(sizing, "RDUM", 100.0, tail + self.spec["transfer"]["span_ma"] * 0.5e-3)
        self.set_resistor(sizing, "RLV", 0.69 / iref * LEVEL_RATIO, iref / LEVEL_RATIO)
        self.set_resistor(sizing, "RE1", 4000.0 * INPUT_TAIL / stage, stage)
        self.set_resistor(sizing, "RDA", 3000.0 * INPUT_TAIL / stage, stage)
        self.set_resistor(sizing, "RDB", 3000.0 * INPUT_TAIL / stage, stage)
        return sizing

    def set_resistor(self, sizing, name, ohms, current, kind="res_load"):
        sizing["resistors"][name] = _resistor(self.kit, kind, ohms, current, name)

    # output stage alone, driven by a straight differential voltage about the replica's common mode

    def output_curve(self, chain, dac, options, swing, points=121):
        vcm = chain.bias()["vcm"]
        drive = np.linspace(-swing / 2, swing / 2, points)
        quiescent = None
        if options.fixed_output:
            quiescent = float(chain.output_stage(vcm, vcm, dac)["out"][0])
        result = chain.output_stage(vcm - drive / 2, vcm + drive / 2, dac, options, quiescent)
        return drive, result

    def output_terms(self, sizing, corner, code, count=3):
        """The first count INL terms of the output stage at the full span (pair, tails, output
        conductance), each the change of the deviation when one ideal part is made real, and the
        lowest output-tail VDS of the last curve."""
        chain = self.chain(sizing, corner)
        dac = predict.dac_current(self.spec, code)
        span = self.spec["transfer"]["span_ma"] * 1e-3
        steps = [Options(ideal_tails=True, fixed_output=True), Options(fixed_output=True), Options()][:count]
        # the drive reaches a little past the full span, since a cut-off M2 lifts its drain out of the table
        swing = 2.6 * (span / 2 * chain.ohms("RE2") + 0.25)
        curves = [self.output_curve(chain, dac, options, swing) for options in steps]
        drive, result = curves[0]
        spread = lambda amplitude: np.interp(amplitude, drive, result["i1"]) - np.interp(-amplitude, drive, result["i1"])
        if min(spread(drive[-1]), *(float(curve[1]["i1"][-1] - curve[1]["i1"][0]) for curve in curves)) < span:
            raise SizingError(f"output_pair: the output stage cannot swing {span * 1e3:g} mA within "
                              f"{swing:.2f} V of drive at {corner.name}")
        amplitude = float(bisect(lambda value: spread(value) - span, 1e-3, drive[-1]))
        points = predict.inputs(self.spec)
        straight = points / points[-1] * amplitude
        terms = predict.terms_of(points, [np.interp(straight, drive, result["i1"]) for drive, result in curves], span,
                                 ("output_pair", "output_tails", "output_conductance"))
        last = curves[-1][1]
        lowest = min(float(np.min(np.interp(straight, drive, last[node]))) for node in ("s1", "s2"))
        return terms, amplitude, lowest

    def worst(self, sizing, count, codes=None):
        """Worst value of each of the first count output-stage terms over the corners, with its corner."""
        found = {}
        for corner in self.corners:
            for code in codes or self.codes:
                terms, _, _ = self.output_terms(sizing, corner, code, count)
                for name, value in terms.items():
                    found.setdefault(name, []).append((value, corner.name))
        return {name: worst_of(values) for name, values in found.items()}

    @searched("R_E2 and the mirror length")
    def choose_output(self, output_width):
        """The smallest R_E2 meeting the pair's line at every corner, then the shortest mirror
        length meeting the tails' line."""
        budget = self.spec["inl"]
        current = self.spec["transfer"]["span_ma"] * 0.5e-3
        tried = []
        sizing = self.initial(output_width, self.lengths[0])
        for ohms in RE2_STEPS:
            self.kit.memo.step()
            self.set_resistor(sizing, "RE2", ohms, current)
            try:
                pair = self.worst(sizing, 1, codes=self.codes[:1])["output_pair"]
            except SizingError as error:
                tried.append(f"{ohms:g} ohm: {error}")
                break
            tried.append(f"{ohms:g} ohm: {pair[0]:.3f} % at {pair[1]}")
            if pair[0] <= SHARE * budget["output_pair"]:
                break
        else:
            raise SizingError(f"output_pair: no R_E2 meets {SHARE * budget['output_pair']:.3f} % ({'; '.join(tried)})")
        tried = []
        for length in self.lengths[:4]:
            self.kit.memo.step()
            trial = self.initial(output_width, length)
            trial["resistors"] = copy.deepcopy(sizing["resistors"])
            self.choose_level(trial)
            tails = self.worst(trial, 2, codes=self.codes[:1])["output_tails"]
            tried.append(f"L={length:g} um: {tails[0]:.3f} % at {tails[1]}")
            if tails[0] <= SHARE * budget["output_tails"]:
                return trial, length
        raise SizingError(f"output_tails: no mirror length meets {SHARE * budget['output_tails']:.3f} % ({'; '.join(tried)})")

    @searched("R_LV")
    def choose_level(self, sizing):
        """R_LV that keeps the output tails above their line at every corner and code."""
        line = self.spec["headroom"]["output_tail_v"] + LEVEL_MARGIN
        for _ in range(4):
            self.kit.memo.step()
            worst = []
            for corner in self.corners:
                level = self.chain(sizing, corner).bias()["level"]
                for code in self.codes[:1]:
                    _, _, lowest = self.output_terms(sizing, corner, code, 2)
                    worst.append((line - lowest, level, corner.name))
            shortfall, level, _ = max(worst, key=lambda item: item[0])
            if abs(shortfall) < 2e-3:
                break
            ohms = sizing["resistors"]["RLV"]["ohms"] * (level + shortfall) / level
            self.set_resistor(sizing, "RLV", round(ohms, 0), self.iref / LEVEL_RATIO)
        return max(worst, key=lambda item: item[0])

    def input_term(self, sizing, target=None):
        """Worst input-stage term over the corners (the change of the whole chain's deviation when
        the input stage's straight line is replaced by its real outputs), and the lowest input-pair
        VDS against its line. With a target, the corner that failed last is tried first and a
        failure returns at once."""
        found, room = [], []
        vin = predict.inputs(self.spec)
        for corner in sorted(self.corners, key=lambda corner: corner.name != self.hardest):
            chain = self.chain(sizing, corner)
            whole = chain.transfer(vin, 0.0)
            straight = chain.transfer(vin, 0.0, Options(linear_drive=True))
            change = predict.deviation(vin, whole["i1"])[0] - predict.deviation(vin, straight["i1"])[0]
            span = abs(whole["i1"][-1] - whole["i1"][0])
            found.append((float(np.max(np.abs(change)) / span * 100), corner.name))
            lowest = min(float(np.min(whole["da"] - whole["sa"])), float(np.min(whole["db"] - whole["sb"])))
            room.append((lowest - self.spec["headroom"]["input_pair_v"], corner.name))
            if target is not None and (found[-1][0] > target or room[-1][0] < 0):
                self.hardest = corner.name
                break
        return worst_of(found), worst_of(room, largest=False)

    @searched("input pair and R_E1")
    def choose_input(self, sizing):
        """The shortest input pair, at the weakest inversion that keeps it above its VDS line, and
        with it the smallest R_E1 whose input-stage term meets its line (R_D following at a fixed
        ratio); then R_D trimmed for the gain."""
        target = SHARE * self.spec["inl"]["input_stage"]
        ratio = self.fit_gain(sizing) / sizing["resistors"]["RE1"]["ohms"]
        tried = []
        for length in self.lengths[:4]:
            for gm_id in PAIR_GM_IDS:
                width = self.input_tail / self.kit.density("nfet", length, gm_id, 1.0, 0.4)
                for name in ("MA", "MB"):
                    sizing["devices"][name] = _device("nfet", width, length)
                for step in RE1_STEPS:
                    self.kit.memo.step()
                    ohms = round(step * INPUT_TAIL / self.input_tail, 1)
                    self.set_resistor(sizing, "RE1", ohms, self.input_tail)
                    for name in ("RDA", "RDB"):
                        self.set_resistor(sizing, name, round(ohms * ratio / 2, 1), self.input_tail)
                    (term, corner), (room, tight) = self.input_term(sizing, target)
                    tried.append(f"L={length:g} um, gm/ID {gm_id:g}, {ohms:g} ohm: {term:.3f} % at {corner}, "
                                 f"pair VDS {room:+.3f} V at {tight}")
                    if room < 0:
                        break
                    if term <= target:
                        # the pair's inversion moves the stage gain, so R_D is trimmed and the lines checked again
                        self.fit_gain(sizing)
                        (term, corner), (room, tight) = self.input_term(sizing, target)
                        tried.append(f"  with R_D trimmed: {term:.3f} % at {corner}, pair VDS {room:+.3f} V at {tight}")
                        if term <= target and room >= 0:
                            return self.input_term(sizing)
        raise SizingError(f"input_stage: no input pair and R_E1 meet {target:.3f} % and the pair's VDS line:\n    "
                          + "\n    ".join(tried))

    @searched("R_D for the gain")
    def fit_gain(self, sizing, share=1.0):
        """R_D (both halves) for a share of the specified transconductance at tt, by secant steps."""
        typical = next(corner for corner in self.corners if corner.name == "tt")
        target = self.spec["transfer"]["transconductance_ms"] * 1e-3 * share
        vin = predict.inputs(self.spec)

        def gain(ohms):
            self.kit.memo.step()
            for name in ("RDA", "RDB"):
                self.set_resistor(sizing, name, round(ohms / 2, 2), self.input_tail)
            result = self.chain(sizing, typical).transfer(vin, 0.0)
            return predict.deviation(vin, result["i1"])[1]

        ohms = sizing["resistors"]["RDA"]["ohms"] * 2
        value = gain(ohms)
        for _ in range(8):
            if abs(value / target - 1) < 2e-4:
                return ohms
            trial = ohms * target / value
            trial_value = gain(trial)
            slope = (trial_value - value) / (trial - ohms)
            ohms, value = trial, trial_value
            if slope > 0:
                ohms = ohms + (target - value) / slope
                value = gain(ohms)
        raise SizingError(f"gain: R_D does not reach {target * 1e3:g} mS at tt (last {value * 1e3:.4g} mS at {ohms:.0f} ohm)")

    def center_gain(self, sizing):
        """The transconductance follows the sheet resistance over the corners, so the typical value
        is placed in the middle of the corner spread rather than on the specified value."""
        self.fit_gain(sizing)
        vin = predict.inputs(self.spec)
        gains = [predict.deviation(vin, self.chain(sizing, corner).transfer(vin, 0.0)["i1"])[1] for corner in self.corners]
        typical = gains[[corner.name for corner in self.corners].index("tt")]
        share = 2 / (min(gains) / typical + max(gains) / typical)
        self.fit_gain(sizing, share)
        return round(share, 4)

    # whole design

    def attempt(self, output_width):
        self.say(f"{self.kit.name}: output devices {output_width:g} um, input stage at {self.input_tail * 1e6:g} uA, "
                 f"loads at L={self.load_length:g} um")
        # R_E2 and the mirror length do not depend on the input stage, so each width is sized once
        if output_width not in self.outputs:
            try:
                sizing, length = self.choose_output(output_width)
                self.outputs[output_width] = (sizing["resistors"]["RE2"]["ohms"], length)
            except (SizingError, SolveError) as error:
                self.outputs[output_width] = error
        found = self.outputs[output_width]
        if isinstance(found, Exception):
            raise found
        ohms, length = found
        sizing = self.initial(output_width, length)
        self.set_resistor(sizing, "RE2", ohms, self.spec["transfer"]["span_ma"] * 0.5e-3)
        # the level sets VCM_REF and with it the input pair's drains, so it comes first
        self.choose_level(sizing)
        self.choose_input(sizing)
        sizing["gain_share"] = self.center_gain(sizing)
        self.set_resistor(sizing, "RDUM", self.dummy(sizing), sizing["tail"] + self.spec["transfer"]["span_ma"] * 0.5e-3)
        self.set_resistor(sizing, "RCO", FILTER["RCO"], 0.0, kind="res_filter")
        typical = self.chain(sizing, next(corner for corner in self.corners if corner.name == "tt"))
        bias = typical.amplifier()
        second = typical.mos["MQ2"]
        self.set_resistor(sizing, "RQ", round(1 / (bias["amplifier_second"] * float(second.gm_id(bias["qx"], bias["vcm"], 0.0))), -1), 0.0)
        sizing["capacitors"] = {"CQ": self.capacitor(MILLER), "CCO": self.capacitor(FILTER["CCO"]),
                                "CLV": self.capacitor(LEVEL_CAPACITOR)}
        sizing["mirror_length"] = length
        return sizing

    def capacitor(self, farads):
        """Sides of a square MIM capacitor of about the given value, in um."""
        density = self.kit.entry("cap_filter")["density"] * 1e-15
        side = round(math.sqrt(farads / density), 1)
        return (side, side)

    def dummy(self, sizing):
        """R_DUMMY at half the room the cascode leaves above its line at the largest M2 current."""
        line = self.spec["headroom"]["output_cascode_v"]
        largest = sizing["tail"] + self.spec["transfer"]["span_ma"] * 0.5e-3
        room = []
        for corner in self.corners:
            cascode = self.chain(sizing, corner).mos["MC2"]
            gate = float(cascode.gate_for(largest, 1.0, corner.vdd - 1.4))
            room.append(gate - line)
        return round(0.5 * min(room) / largest, 1)

    def evaluate(self, sizing, mismatch=True):
        found = []
        for corner in self.corners:
            chain = self.chain(sizing, corner)
            transfers = [predict.transfer(chain, self.spec, code) for code in self.codes]
            if mismatch and corner.name == "tt":
                for result in transfers:
                    result.mismatch = predict.mismatch_term(self.kit, corner, sizing, self.spec, result.code, result)
            found.append(Corner(corner, chain.bias(), transfers, predict.margins(self.spec, transfers),
                                {name: chain.ohms(name) for name in chain.res},
                                operating(chain, transfers[0])))
        return found

    def close(self, corners):
        """The headroom lines and the INL limit that break, with their corners."""
        limit = row_limit(self.limit_data, "inl")
        broken = []
        for entry in corners:
            for group, (worst, margin) in entry.margins.items():
                if margin < 0:
                    broken.append(f"headroom {group}: {worst:.3f} V against {self.spec['headroom'][group]:g} V at {entry.corner.name}")
            error = entry.bias["level_error"] * 1e3
            if abs(error) > self.spec["headroom"]["level_error_mv"]:
                broken.append(f"headroom level_error_mv: {error:+.1f} mV against {self.spec['headroom']['level_error_mv']:g} mV "
                              f"at {entry.corner.name}")
            for result in entry.transfers:
                if result.inl_sum > limit:
                    broken.append(f"inl: {result.inl_sum:.3f} % against {limit:g} % at {entry.corner.name}, code {result.code}")
        return broken


def over_budget(design, spec):
    """INL terms above their budget lines, which the sum may still absorb."""
    found = []
    for entry in design.corners:
        for result in entry.transfers:
            for name, value in result.terms.items():
                if value > spec["inl"][name]:
                    found.append(f"{name} {value:.3f} % against {spec['inl'][name]:g} % at {entry.corner.name}, code {result.code}")
            if not math.isnan(result.mismatch) and result.mismatch > spec["inl"]["mismatch"]:
                found.append(f"mismatch {result.mismatch:.3f} % against {spec['inl']['mismatch']:g} % at {entry.corner.name}, code {result.code}")
            if entry.corner.name == "tt" and result.inl_sum > spec["inl"]["typical_target"]:
                found.append(f"sum {result.inl_sum:.3f} % against the typical target of {spec['inl']['typical_target']:g} %, code {result.code}")
    return found


def operating(chain, result):
    """Current and gm/ID of every device at the middle of the sweep."""
    middle = len(result.vin) // 2
    nodes = {name: float(values[middle]) for name, values in result.nodes.items() if np.ndim(values)}
    bias = chain.amplifier()
    vdd, gate, level = chain.vdd, bias["gate"], bias["level"]
    points = {
        "MR": (gate, gate, 0.0), "MNB": (gate, bias["pgate"], 0.0),
        "MT2A": (gate, nodes["s1"], 0.0), "MT2B": (gate, nodes["s2"], 0.0),
        "MT1A": (gate, nodes["sa"], 0.0), "MT1B": (gate, nodes["sb"], 0.0),
        "MRT": (gate, level, 0.0), "MCT": (gate, nodes["ct"], 0.0),
        "M1": (nodes["db"] - nodes["s1"], nodes["out"] - nodes["s1"], nodes["s1"]),
        "M2": (nodes["da"] - nodes["s2"], nodes["m2d"] - nodes["s2"], nodes["s2"]),
        "MC2": (vdd - nodes["m2d"], nodes["top"] - nodes["m2d"], nodes["m2d"]),
        "MRI": (bias["vcm"] - level, bias["replica_drain"] - level, level),
        "MRC": (vdd - bias["replica_drain"], vdd - bias["replica_drain"], bias["replica_drain"]),
        "MA": (nodes["inp"] - nodes["sa"], nodes["da"] - nodes["sa"], nodes["sa"]),
        "MB": (nodes["inn"] - nodes["sb"], nodes["db"] - nodes["sb"], nodes["sb"]),
        "MP1A": (vdd - nodes["ca"], vdd - nodes["da"], 0.0), "MP1B": (vdd - nodes["ca"], vdd - nodes["db"], 0.0),
        "MPCA": (vdd - nodes["ca"], vdd - nodes["ca"], 0.0), "MPCB": (vdd - nodes["cb"], vdd - nodes["cb"], 0.0),
        "MCA": (bias["vcm"] - nodes["ct"], nodes["ca"] - nodes["ct"], nodes["ct"]),
        "MCB": (nodes["cm"] - nodes["ct"], nodes["cb"] - nodes["ct"], nodes["ct"]),
        "MPB": (vdd - bias["pgate"], vdd - bias["pgate"], 0.0), "MPLV": (vdd - bias["pgate"], vdd - level, 0.0),
        "MPQT": (vdd - bias["pgate"], vdd - bias["qt"], 0.0), "MPQ2": (vdd - bias["pgate"], vdd - bias["vcm"], 0.0),
        "MQA": (bias["qt"] - level, bias["qt"] - bias["qx"], 0.0), "MQB": (bias["qt"] - level, bias["qt"] - bias["qy"], 0.0),
        "MQLA": (bias["qy"], bias["qx"], 0.0), "MQLB": (bias["qy"], bias["qy"], 0.0), "MQ2": (bias["qx"], bias["vcm"], 0.0),
    }
    found = {}
    for name, (vgs, vds, vsb) in points.items():
        device = chain.mos[name]
        current = float(device.current(vgs, vds, vsb))
        found[name] = {"id": current, "gm_id": float(device.gm_id(vgs, vds, vsb)), "vgs": vgs, "vds": vds, "vsb": vsb}
    return found


def size(kit, spec=None, stream=None):
    started = time.monotonic()
    sizer = Sizer(kit, spec, stream=stream)
    failures, trade, chosen = [], [], None
    target = sizer.spec["settling"]["target_ns"] * 1e-9
    memo = kit.memo
    with memo.search("output width and input stage"):
        for width in OUTPUT_WIDTHS:
            closed = []
            for scale, load_length in INPUT_STAGES:
                memo.step()
                sizer.input_tail, sizer.load_length = INPUT_TAIL * scale, load_length
                try:
                    sizing = sizer.attempt(width)
                    corners = sizer.evaluate(sizing, mismatch=False)
                except (SolveError, SizingError) as error:
                    failures.append(f"{width:g} um, input x{scale:g} L={load_length:g}: {error}")
                    sizer.say(f"  {failures[-1]}")
                    continue
                broken = sizer.close(corners)
                if broken:
                    failures.append(f"{width:g} um, input x{scale:g} L={load_length:g}: {'; '.join(broken)}")
                    sizer.say(f"  {failures[-1]}")
                    continue
                sizing["filters"] = provisional_lines(sizer)
                try:
                    records = size_dynamic.settling(kit, sizer.corners, sizing, sizer.spec, sizer.codes[:1])
                except size_dynamic.ATTEMPT_ERRORS as error:
                    failures.append(f"{width:g} um, input x{scale:g} L={load_length:g}: settling: {error}")
                    sizer.say(f"  {failures[-1]}")
                    continue
                worst = max(records, key=lambda record: record.worst)
                row = {"width_um": width, "input_scale": scale, "load_length_um": load_length, "input_tail_ua": sizer.input_tail * 1e6,
                       "settle_ns": worst.worst * 1e9, "corner": worst.corner,
                       "span_ma": min(result.span for entry in corners for result in entry.transfers) * 1e3,
                       "supply_ma": supply_currents(sizer, sizing, corners)}
                trade.append(row)
                sizer.say(f"  settles in {row['settle_ns']:.2f} ns at {worst.corner}")
                closed.append((worst.worst, (scale, load_length), sizing))
                try:
                    size_dynamic.check_settling(records, target)
                except size_dynamic.DynamicSizingError as error:
                    failures.append(f"{width:g} um, input x{scale:g} L={load_length:g}: {error}")
                    continue
                chosen = (sizing, (scale, load_length))
                break
            if chosen:
                break
            if closed:
                # 6 ns does not close with this width: the fastest design that meets the rest
                _, stage, sizing = min(closed, key=lambda item: item[0])
                chosen = (sizing, stage)
                break
    if not chosen:
        raise SizingError(f"{kit.name}: the chain does not close with any output width:\n  " + "\n  ".join(failures))
    sizing, (scale, load_length) = chosen
    sizer.input_tail, sizer.load_length = INPUT_TAIL * scale, load_length
    with memo.search("evaluation of the chosen sizing"):
        corners = sizer.evaluate(sizing)
    design = Design(kit, sizing, corners, {"tried": failures, "trade": trade,
                                           "scale": {"input_scale": scale, "load_length_um": load_length}})
    design.supply = size_supply(design, sizer, stream)
    design.chain = size_bias(design, sizer, stream)
    with memo.search("span against the tails' reference"):
        design.chain["link"]["span"] = copy_spread(design, sizer, design.chain["link"]["sigma_pct"]["total"])
    with memo.search("settling and supply predictions"):
        design.dynamic = predict_dynamic(design, sizer)
    design.seconds = time.monotonic() - started
    return design


def copy_spread(design, sizer, sigma_pct, step=0.01):
    """The span's change for a change of the tails' reference current, and three sigma of the span
    from the sigma of the current into MR, at every corner and code 0."""
    found = {}
    code = min(sizer.codes)
    for corner in sizer.corners:
        spans = []
        for scale in (1.0, 1.0 + step):
            spec = dict(sizer.spec, bias=dict(sizer.spec["bias"], iref_ua=sizer.spec["bias"]["iref_ua"] * scale))
            chain = Chain(design.kit, corner, design.sizing, spec)
            spans.append(predict.transfer(chain, spec, code).span)
        sensitivity = (spans[1] / spans[0] - 1) / step
        found[corner.name] = {"span_ma": spans[0] * 1e3, "sensitivity": sensitivity,
                              "span_3sigma_pct": 3 * abs(sensitivity) * sigma_pct}
    return found


def provisional_lines(sizer):
    """Tail lines of one segment with the kickback rule's output capacitor, until the bias chain sizes them."""
    bias = BiasSizer(sizer.kit, sizer.spec, sizer.corners, sizer.limit_data)
    smallest = min(Capacitor(sizer.kit, corner.name, *biasdac.PLATE).farads for corner in sizer.corners)
    return bias.lines(1, 1, math.ceil(sizer.spec["tail_lines"]["output_capacitor_pf"] * 1e-12 / smallest - 1e-9))


def supply_currents(sizer, sizing, corners, code=None):
    """Largest current from VDDA and from VDDO over the corners at zero input (mA)."""
    found = {"VDDA": 0.0, "VDDO": 0.0}
    for entry in corners:
        for supply, value in supply_current(sizer, sizing, entry.corner, code or sizer.codes[0]).items():
            found[supply] = max(found[supply], value * 1e3)
    return found


def supply_current(sizer, sizing, corner, code):
    """{supply: A} at zero input: every device or resistor with a terminal on the supply."""
    from .cells import gm
    from .models.noise import gm_voltages

    cell = gm.cell(sizer.kit.name, dict(sizing, filters=sizing.get("filters") or provisional_lines(sizer)))
    chain = sizer.chain(sizing, corner)
    voltages, _ = gm_voltages(chain, code, sizer.spec, cell)
    found = {"VDDA": 0.0, "VDDO": 0.0}
    for name, (drain, gate, source, body) in gm.CONNECTIONS.items():
        part = sizing["devices"][name]
        sign = 1.0 if sizer.kit.polarity(part["device"]) == "n" else -1.0
        volts = [voltages[net] for net in (drain, gate, source, body)]
        current = float(chain.current(name, sign * (volts[1] - volts[2]), sign * (volts[0] - volts[2]),
                                      sign * (volts[2] - volts[3]), strict=False))
        if "VDDA" in (drain, source):
            found["VDDA"] += current
        if name == "MC2":
            found["VDDO"] += current
    return found


def size_supply(design, sizer, stream=None):
    """The level's capacitor, VCO's filter and the output-tail line's least capacitor from the supply table."""
    sizing = design.sizing
    sizing["filters"] = provisional_lines(sizer)
    supplies = size_dynamic.SupplySizer(design.kit, sizer.spec, sizer.corners, sizer.capacitor, stream)
    sizer.say(f"{design.kit.name}: supply rejection")
    try:
        return supplies.size(sizing, sizing["filters"]["output_tail"]["plates"])
    except size_dynamic.ATTEMPT_ERRORS as error:
        raise SizingError(f"{design.kit.name}: {error}") from None


def predict_dynamic(design, sizer):
    """Settling and supply rejection of the finished transconductor at every corner and code, the
    bias DAC's supply line, and the stops: the settle row's limit, slewing and the psrr row."""
    kit, spec, codes = design.kit, sizer.spec, sizer.codes
    try:
        settling = size_dynamic.settling(kit, sizer.corners, design.sizing, spec, codes)
        supplies = size_dynamic.supplies(kit, sizer.corners, design.sizing, spec, codes, spec["supply"]["wiring_ff"] * 1e-15)
        # the schematic has no wiring, so the comparison takes these
        bare = size_dynamic.supplies(kit, sizer.corners, design.sizing, spec, codes, 0.0)
        dac_cell = biasdac.build(kit.name, design.chain["dac"])
        # the DAC's line is the plan's at the top code, in the DAC's own bench as signoff runs it
        top = max(codes)
        dac = {(corner.name, top): dynamic.dac_supply(kit, corner, dac_cell, top, spec)
               for corner in sizer.corners}
        gains = {(corner.name, code): dynamic.supply_gain(kit, corner, design.sizing, spec, code)
                 for corner in sizer.corners for code in codes}
    except size_dynamic.ATTEMPT_ERRORS as error:
        raise SizingError(f"{kit.name}: small-signal figures: {error}") from None
    limit = row_limit(sizer.limit_data, "settling") * 1e-9
    try:
        size_dynamic.check_settling(settling, limit)
    except size_dynamic.DynamicSizingError as error:
        raise SizingError(f"{kit.name}: {error}") from None
    bound = spec["transfer"]["transconductance_ms"] * 1e-3 * 10 ** (-row_limit(sizer.limit_data, "psrr", "min") / 20)
    for record in supplies:
        for supply, value in record.totals.items():
            if abs(value) > bound:
                raise SizingError(f"{kit.name}: psrr: {supply} passes {abs(value) * 1e6:.2f} uS against {bound * 1e6:.2f} uS "
                                  f"at {record.corner}, code {record.code}")
    currents = {(entry.corner.name, code): supply_current(sizer, design.sizing, entry.corner, code)
                for entry in design.corners for code in codes}
    return {"settling": settling, "supplies": supplies, "bare": bare, "dac": dac, "gains": gains, "currents": currents,
            "over": size_dynamic.broken_lines(size_dynamic.worse_of(supplies, bare), spec, dac)
                    + size_dynamic.kickbacks(settling, spec),
            "target": spec["settling"]["target_ns"] * 1e-9}


def size_bias(design, sizer, stream=None):
    """The bias chain, filters and DAC from the noise and DNL budgets, with the channel's noise."""
    gains = {(entry.corner.name, result.code): result.gain for entry in design.corners for result in entry.transfers}
    bias = BiasSizer(design.kit, sizer.spec, sizer.corners, sizer.limit_data, stream)
    try:
        result = bias.size(design.sizing, gains, design.supply["output_plates"] if design.supply else 0)
    except (NoiseSizingError, SolveError, TableError) as error:
        raise SizingError(f"{design.kit.name}: bias chain: {error}") from None
    broken = bias.broken(result["predictions"])
    if broken:
        raise SizingError(f"{design.kit.name}: the sized channel misses its noise row:\n  " + "\n  ".join(broken))
    result["limit_mv"] = bias.limit_mv
    return result


def _corner_record(entry):
    record = {"vdd": entry.corner.vdd, "temp": entry.corner.temp, "bias": entry.bias, "resistors": entry.resistors,
              "margins": {group: {"lowest_v": worst, "margin_v": margin} for group, (worst, margin) in entry.margins.items()},
              "operating": entry.operating, "codes": {}}
    for result in entry.transfers:
        record["codes"][str(result.code)] = {
            "gain_ms": result.gain * 1e3, "span_ma": result.span * 1e3, "inl_chain_pct": result.inl_chain,
            "inl_terms_pct": result.inl_terms, "inl_sum_pct": result.inl_sum, "terms_pct": result.terms,
            "mismatch_pct": None if math.isnan(result.mismatch) else result.mismatch,
            "lowest_v": result.lowest,
            "current_ma": [float(value) * 1e3 for value in result.current]}
    return record


def dynamic_record(design):
    """{corner: {code: figures}} of the small-signal predictions, in the keys the comparison reads."""
    found = {}
    supplies = {(record.corner, record.code): record for record in design.dynamic["supplies"]}
    bare = {(record.corner, record.code): record for record in design.dynamic["bare"]}
    for record in design.dynamic["settling"]:
        supply, schematic = supplies[(record.corner, record.code)], bare[(record.corner, record.code)]
        key = (record.corner, record.code)
        found.setdefault(record.corner, {})[str(record.code)] = {
            "t_rise_ns": record.rise * 1e9, "t_fall_ns": record.fall * 1e9, "t_settle_ns": record.worst * 1e9,
            "kickback_pct": record.kick * 100, "lowest_share": record.lowest, "lowest_device": record.device,
            "gm_ms": design.dynamic["gains"][key] * 1e3,
            "g_vdda_us": abs(schematic.totals["VDDA"]) * 1e6, "g_vddo_us": abs(schematic.totals["VDDO"]) * 1e6,
            "g_vdda_wired_us": abs(supply.totals["VDDA"]) * 1e6, "g_vddo_wired_us": abs(supply.totals["VDDO"]) * 1e6,
            "paths_us": {path: abs(value) * 1e6 for path, value in supply.paths.items()},
            "dac_vdda_us": abs(design.dynamic["dac"][key]) * 1e6 if key in design.dynamic["dac"] else None,
            "vcm_follow_pct": supply.follows * 100,
            "supply_ma": {name: value * 1e3 for name, value in design.dynamic["currents"][key].items()}}
    return found


def record(design, command):
    return {"generated_by": command, "kit": design.kit.name, "sizing": design.sizing,
            "tried": design.notes["tried"], "trade": design.notes["trade"], "input_stage": design.notes["scale"],
            "supply_sizing": {key: value for key, value in design.supply.items() if key != "tried"},
            "corners": {entry.corner.name: _corner_record(entry) for entry in design.corners},
            "dynamic": dynamic_record(design)}


def dynamic_report(design, spec):
    names = [entry.corner.name for entry in design.corners]
    figures = dynamic_record(design)
    target = spec["settling"]["target_ns"]
    lines = ["", f"Input stage against settling (each closed sizing at code 0; target {target:g} ns on the schematic)",
             f"{'width um':>8} {'input':>6} {'load L':>6} {'tail uA':>8} {'settle ns':>9} {'at':13} {'span mA':>8} {'VDDA mA':>8} "
             f"{'VDDO mA':>8}"]
    for row in design.notes["trade"]:
        lines.append(f"{row['width_um']:8g} {'x' + format(row['input_scale'], 'g'):>6} {row['load_length_um']:6g} "
                     f"{row['input_tail_ua']:8.0f} "
                     f"{row['settle_ns']:9.2f} {row['corner']:13} {row['span_ma']:8.3f} {row['supply_ma']['VDDA']:8.3f} "
                     f"{row['supply_ma']['VDDO']:8.3f}")
    lines += ["", "Settling to 1 % of the full-scale step from the start of the 1 ns edge (ns), kickback into the output-tail",
              "line (% of the step) and the lowest share of its final current that a device reaches during the step",
              f"{'corner':13} {'code':>4} {'rise':>6} {'fall':>6} {'kick %':>7} {'lowest':>7} {'device':6}"]
    for name in names:
        for code, entry in figures[name].items():
            lines.append(f"{name:13} {code:>4} {entry['t_rise_ns']:6.2f} {entry['t_fall_ns']:6.2f} {entry['kickback_pct']:7.3f} "
                         f"{entry['lowest_share']:7.2f} {entry['lowest_device']:6}")
    paths = list(next(iter(next(iter(figures.values())).values()))["paths_us"])
    lines += ["", "Supply to OUT at 1 MHz, path by path (uS), with 3 fF of wiring from each line to each supply; VDDA and",
              "VDDO are the complex totals of the transconductor (the schematic's, without the wiring, in brackets), DAC is",
              "the bias DAC's own line at the top code, VCM % is VCM_REF's share of VDDA",
              f"{'corner':13} {'code':>4} " + " ".join(f"{path[:14]:>14}" for path in paths)
              + f" {'VDDA':>15} {'VDDO':>15} {'DAC':>7} {'VCM %':>6}"]
    for name in names:
        for code, entry in figures[name].items():
            lines.append(f"{name:13} {code:>4} " + " ".join(f"{entry['paths_us'][path]:14.2f}" for path in paths)
                         + f" {entry['g_vdda_wired_us']:6.2f} ({entry['g_vdda_us']:6.2f})"
                         + f" {entry['g_vddo_wired_us']:6.2f} ({entry['g_vddo_us']:6.2f}) "
                         + (f"{entry['dac_vdda_us']:7.2f}" if entry["dac_vdda_us"] is not None else f"{'-':>7}")
                         + f" {entry['vcm_follow_pct']:6.3f}")
    lines += ["", "Supply lines (the worse of with and without the wiring) and the kickback over their budget:"]
    lines += [f"  {line}" for line in design.dynamic["over"]] or ["  none"]
    lines += ["", "Supply current of the transconductor at zero input (mA) and its power (mW)",
              f"{'corner':13} {'code':>4} {'VDDA':>7} {'VDDO':>7} {'power':>7}"]
    for entry in design.corners:
        for code, values in figures[entry.corner.name].items():
            currents = values["supply_ma"]
            lines.append(f"{entry.corner.name:13} {code:>4} {currents['VDDA']:7.3f} {currents['VDDO']:7.3f} "
                         f"{entry.corner.vdd * (currents['VDDA'] + currents['VDDO']):7.2f}")
    chosen = design.supply
    lines += ["", f"Level capacitor {chosen['CLV'] * 1e12:g} pF, VCO filter capacitor {chosen['CCO'] * 1e12:g} pF, "
              f"output-tail line at least {chosen['output_plates']} plates for its supply line"]
    return lines


def search_report(memo):
    """Calls and trials of every search, for the committed report. They follow from the search's
    structure alone and are the same on every machine."""
    lines = ["", "Searches: the calls of each search and its trials over all the calls (the operating points each",
             "solved and reused are in lld_gm.search.txt of the build folder)",
             f"{'search':42} {'calls':>5} {'trials':>6}"]
    lines += [f"{name:42} {record['calls']:5d} {record['steps'] or '-':>6}" for name, record in memo.searches.items()]
    return lines


def memo_report(memo, command):
    """The operating points each search solved and took again from an earlier trial, single devices
    apart. A point is taken again only where its key is the same float to the bit, so the split moves
    with the last bits of the arithmetic on another machine; it is written to the build folder only."""
    device = "device small-signal"
    lines = [f"# generated by {command}; not committed: the split follows the last bits of the arithmetic",
             "Operating points each search solved and took again from an earlier trial while it was the",
             "innermost search running (single devices' small-signal points apart)",
             f"{'search':42} {'calls':>5} {'trials':>6} {'solved':>7} {'reused':>7} {'devices solved':>14} {'reused':>7}"]
    rows = list(memo.searches.items())
    rest = {"solved": collections.Counter(memo.solved), "reused": collections.Counter(memo.reused)}
    for _, record in rows:
        for name in ("solved", "reused"):
            rest[name].subtract(record[name])
    rows.append(("outside every search", {"calls": 0, "steps": 0, **rest}))
    for name, record in rows:
        solved, reused = record["solved"], record["reused"]
        points = lambda counter: sum(value for kind, value in counter.items() if kind != device)
        lines.append(f"{name:42} {record['calls'] or '-':>5} {record['steps'] or '-':>6} {points(solved):7d} "
                     f"{points(reused):7d} {solved[device]:14d} {reused[device]:7d}")
    lines += ["", f"{'result':42} {'solved':>7} {'reused':>7}"]
    lines += [f"{kind:42} {solved:7d} {reused:7d}" for kind, (solved, reused) in memo.counts().items()]
    return "\n".join(lines) + "\n"


def report(design, command, spec):
    lines = [f"# generated by {command}; do not edit",
             f"# lld_gm on {design.kit.name}, sized from the committed tables and spec/lld_channel.toml",
             ""]
    if design.notes["tried"]:
        lines.append("Output widths that did not close:")
        lines += [f"  {line}" for line in design.notes["tried"]]
        lines.append("")
    names = [entry.corner.name for entry in design.corners]
    lines.append(f"Transconductance placed at {design.sizing['gain_share'] * 100:.1f} % of "
                 f"{spec['transfer']['transconductance_ms']:g} mS at tt, the middle of the corner spread.")
    lines += ["", "Transfer (INL in % of full scale; terms added without regard to sign, mismatch at three sigma at tt)",
              f"{'corner':13} {'code':>4} {'gain mS':>8} {'span mA':>8} {'input':>6} {'pair':>6} {'tails':>6} {'gds':>6} "
              f"{'mism':>6} {'sum':>6} {'chain':>6}"]
    for entry in design.corners:
        for result in entry.transfers:
            terms = result.terms
            mismatch = "-" if math.isnan(result.mismatch) else f"{result.mismatch:.3f}"
            lines.append(f"{entry.corner.name:13} {result.code:4d} {result.gain * 1e3:8.3f} {result.span * 1e3:8.3f} "
                         f"{terms['input_stage']:6.3f} {terms['output_pair']:6.3f} {terms['output_tails']:6.3f} "
                         f"{terms['output_conductance']:6.3f} {mismatch:>6} {result.inl_sum:6.3f} {result.inl_chain:6.3f}")
    lines += ["", "INL budget lines exceeded (the limit is on the sum):"]
    lines += [f"  {line}" for line in over_budget(design, spec)] or ["  none"]
    span, tolerance = spec["transfer"]["span_ma"], 5.0
    lines += ["", f"Span outside {span:g} mA within {tolerance:g} % (the transconductance follows the sheet resistance):"]
    lines += [f"  {entry.corner.name} code {result.code}: {result.span * 1e3:.3f} mA ({(result.span * 1e3 / span - 1) * 100:+.1f} %)"
              for entry in design.corners for result in entry.transfers
              if abs(result.span * 1e3 / span - 1) * 100 > tolerance] or ["  none"]
    lines += ["", "Headroom: lowest VDS (VSD) of each group over the sweep at both codes, and its margin (V)",
              f"{'group':18} {'line':>5} " + " ".join(f"{name:>15}" for name in names)]
    for group in predict.GROUPS:
        cells = " ".join(f"{entry.margins[group][0]:7.3f} {entry.margins[group][1]:+7.3f}" for entry in design.corners)
        lines.append(f"{group:18} {spec['headroom'][group]:5.2f} {cells}")
    lines += ["", "Levels (V)", f"{'level':18} " + " ".join(f"{name:>13}" for name in names)]
    for key, label in (("gate", "mirror gate"), ("level", "replica source"), ("vcm", "VCM_REF"), ("pgate", "PMOS bias gate")):
        lines.append(f"{label:18} " + " ".join(f"{entry.bias[key]:13.3f}" for entry in design.corners))
    lines.append(f"{'loop error (mV)':18} " + " ".join(f"{entry.bias['level_error'] * 1e3:13.2f}" for entry in design.corners))
    lines += ["", "Devices (W, L in um; current in uA and gm/ID at the middle of the sweep, code 0)",
              f"{'name':5} {'type':4} {'W':>8} {'L':>5} {'nf':>4} " + " ".join(f"{name:>15}" for name in names)]
    for name, part in design.sizing["devices"].items():
        cells = []
        for entry in design.corners:
            point = entry.operating.get(name)
            cells.append(f"{point['id'] * 1e6:8.1f} {point['gm_id']:6.2f}" if point else f"{'-':>15}")
        lines.append(f"{name:5} {part['device']:4} {part['w']:8.2f} {part['l']:5.2f} {part['nf']:4d} " + " ".join(cells))
    lines += ["", "Resistors (segments in parallel, each of the kit width and the given length in um; value in ohm)",
              f"{'name':5} {'kind':10} {'seg':>3} {'W':>5} {'L':>8} " + " ".join(f"{name:>13}" for name in names)]
    for name, part in design.sizing["resistors"].items():
        lines.append(f"{name:5} {part['kind']:10} {part['segments']:3d} {part['width']:5.2f} {part['length']:8.3f} "
                     + " ".join(f"{entry.resistors[name]:13.1f}" for entry in design.corners))
    lines += ["", "Capacitors (MIM, W x L in um): " + ", ".join(f"{name} {width:g} x {length:g}"
                                                            for name, (width, length) in design.sizing["capacitors"].items())]
    lines += dynamic_report(design, spec)
    lines += search_report(design.kit.memo)
    return "\n".join(lines) + "\n"


def write(design, folder, command, spec):
    from .cells import gm
    from .netlist import subcircuit

    folder = Path(folder) / design.kit.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lld_gm.sizing.json").write_text(json.dumps(record(design, command), indent=1, sort_keys=True) + "\n")
    (folder / "lld_gm.sizing.txt").write_text(report(design, command, spec))
    (folder / "lld_gm.search.txt").write_text(memo_report(design.kit.memo, command))
    (folder / "lld_gm.spice").write_text(subcircuit(gm.cell(design.kit.name, design.sizing), generator=command))
    chain = design.chain
    dac = {"generated_by": command, "kit": design.kit.name, "sizes": chain["dac"]["sizes"], "counts": chain["dac"]["counts"],
           "unit": chain["unit"], "filter": chain["dac_filter"]}
    (folder / "lld_biasdac.sizing.json").write_text(json.dumps(dac, indent=1, sort_keys=True, default=float) + "\n")
    (folder / "lld_biasdac.sizing.txt").write_text(dac_report(design.kit.name, chain, command))
    predicted = {"generated_by": command, "kit": design.kit.name, "limit_mv": chain["limit_mv"], "link": chain["link"],
                 "filters": chain["filters"], "predictions": [prediction_record(entry) for entry in chain["predictions"]]}
    (folder / "lld_channel.noise.json").write_text(json.dumps(predicted, indent=1, sort_keys=True, default=float) + "\n")
    (folder / "lld_channel.noise.txt").write_text(noise_report(design.kit.name, chain, spec, chain["limit_mv"], command))
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nemta.size", description="size the transconductor of the channel")
    parser.add_argument("kits", nargs="+")
    parser.add_argument("--out", default="build/design", help="folder of the kit folders to write (default build/design)")
    options = parser.parse_args(argv)
    try:
        spec = load()
        for kit_name in options.kits:
            design = size(load_kit(kit_name), spec, stream=sys.stdout)
            folder = write(design, options.out, f"python3 -m nemta.size {kit_name}", spec)
            print(f"{kit_name}: sized in {design.seconds:.1f} s, wrote {folder}")
    except (SizingError, SpecError, TableError, SolveError, kits.KitError) as error:
        print(f"nemta.size: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
