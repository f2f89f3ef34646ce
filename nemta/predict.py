import dataclasses
import math

import numpy as np

from .models.chain import Chain, Options

# device groups of the headroom budget, with the VDS (VSD) each device sees
GROUPS = {
    "output_tail_v": ("MT2A", "MT2B"),
    "input_tail_v": ("MT1A", "MT1B"),
    "m1_v": ("M1",),
    "m2_v": ("M2",),
    "output_cascode_v": ("MC2",),
    "input_pair_v": ("MA", "MB"),
    "load_v": ("MP1A", "MP1B"),
    "cmfb_v": ("MCA", "MCB", "MCT"),
    "replica_v": ("MRT", "MRI", "MRC", "MQA", "MQB", "MQLA", "MQ2"),
    "level_source_v": ("MPLV", "MPQT", "MPQ2"),
}
TERMS = ("input_stage", "output_pair", "output_tails", "output_conductance")
# pairs whose mismatch enters the INL, with the device that carries the offset
MATCHED = (("MA", "MB"), ("MT1A", "MT1B"), ("MP1A", "MP1B"), ("M1", "M2"), ("MT2A", "MT2B"))


@dataclasses.dataclass
class Transfer:
    corner: str
    code: int
    vin: np.ndarray
    current: np.ndarray
    nodes: dict
    terms: dict
    gain: float
    span: float
    inl_chain: float
    lowest: dict = dataclasses.field(default_factory=dict)
    mismatch: float = math.nan

    @property
    def inl_terms(self):
        return sum(self.terms.values())

    @property
    def inl_sum(self):
        """The budget's way: every term without regard to sign, mismatch at three sigma included."""
        return self.inl_terms + (0.0 if math.isnan(self.mismatch) else self.mismatch)


def inputs(spec):
    transfer = spec["transfer"]
    return np.linspace(transfer["input_min_mv"], transfer["input_max_mv"], transfer["points"]) * 1e-3


def dac_current(spec, code):
    return code * spec["bias"]["dac_lsb_ua"] * 1e-6


def deviation(vin, current):
    """Deviation from the least-squares line, and the line's slope."""
    slope, offset = np.polyfit(vin, current, 1)
    return current - (slope * vin + offset), slope


def inl_pct(vin, current):
    error, _ = deviation(vin, current)
    span = current[-1] - current[0]
    return float(np.max(np.abs(error)) / abs(span) * 100)


def terms_of(vin, currents, span, names):
    """INL terms, % of the span: the first curve's deviation, then each change of the deviation
    from one curve to the next, as one ideal part after another is made real."""
    curves = [deviation(vin, current)[0] for current in currents]
    changes = [curves[0]] + [after - before for before, after in zip(curves, curves[1:])]
    return {name: float(np.max(np.abs(change)) / abs(span) * 100) for name, change in zip(names, changes)}


def transfer(chain, spec, code):
    """Whole-chain transfer with the INL split into the budget's terms.

    Each term is the change of the deviation curve when one ideal part of the chain is made real,
    so the signed terms add up to the whole chain's deviation."""
    vin = inputs(spec)
    dac = dac_current(spec, code)
    steps = [Options(linear_drive=True, ideal_tails=True, fixed_output=True),
             Options(linear_drive=True, fixed_output=True), Options(linear_drive=True), Options()]
    results = [chain.transfer(vin, dac, options) for options in steps]
    whole = results[-1]
    span = float(whole["i1"][-1] - whole["i1"][0])
    terms = terms_of(vin, [result["i1"] for result in results], span,
                     ("output_pair", "output_tails", "output_conductance", "input_stage"))
    _, gain = deviation(vin, whole["i1"])
    found = vds(chain, whole)
    lowest = {group: min(float(np.min(found[name])) for name in devices) for group, devices in GROUPS.items()}
    return Transfer(chain.corner.name, code, vin, whole["i1"], whole, {name: terms[name] for name in TERMS}, float(gain),
                    span, inl_pct(vin, whole["i1"]), lowest)


def pair_sigma(chain, first):
    """One-sigma threshold difference and relative current-factor difference of a matched pair."""
    device = chain.mos[first]
    area = device.width * device.length
    return device.table.avt / math.sqrt(area), device.table.abeta / math.sqrt(area)


def mismatch_term(kit, corner, sizing, spec, code, base):
    """Three sigma of the deviation curve over every matched pair, as a share of the span.

    Each pair's threshold and current-factor differences are applied at one sigma to its first
    device; the deviation changes add in power at every input voltage."""
    vin = inputs(spec)
    dac = dac_current(spec, code)
    reference = deviation(vin, base.current)[0]
    nominal = Chain(kit, corner, sizing, spec)
    power = np.zeros_like(vin)
    for first, _ in MATCHED:
        threshold, factor = pair_sigma(nominal, first)
        for offset in ({first: (threshold, 1.0)}, {first: (0.0, 1.0 + factor)}):
            shifted = Chain(kit, corner, sizing, spec, mismatch=offset).transfer(vin, dac)
            power += (deviation(vin, shifted["i1"])[0] - reference) ** 2
    return float(3 * np.max(np.sqrt(power)) / abs(base.span) * 100)


def vds(chain, nodes):
    """VDS (VSD for the pfet) of every device of the budget over the sweep."""
    bias = chain.amplifier()
    vdd = chain.vdd
    found = {
        "MT2A": nodes["s1"], "MT2B": nodes["s2"], "MT1A": nodes["sa"], "MT1B": nodes["sb"],
        "M1": nodes["out"] - nodes["s1"], "M2": nodes["m2d"] - nodes["s2"], "MC2": nodes["top"] - nodes["m2d"],
        "MA": nodes["da"] - nodes["sa"], "MB": nodes["db"] - nodes["sb"],
        "MP1A": vdd - nodes["da"], "MP1B": vdd - nodes["db"],
        "MCA": nodes["ca"] - nodes["ct"], "MCB": nodes["cb"] - nodes["ct"], "MCT": nodes["ct"],
        "MRT": np.full_like(nodes["sa"], bias["level"]),
        "MRI": np.full_like(nodes["sa"], bias["replica_drain"] - bias["level"]),
        "MRC": np.full_like(nodes["sa"], vdd - bias["replica_drain"]),
        "MPLV": np.full_like(nodes["sa"], vdd - bias["level"]),
        "MQA": np.full_like(nodes["sa"], bias["qt"] - bias["qx"]), "MQB": np.full_like(nodes["sa"], bias["qt"] - bias["qy"]),
        "MQLA": np.full_like(nodes["sa"], bias["qx"]), "MQ2": np.full_like(nodes["sa"], bias["vcm"]),
        "MPQT": np.full_like(nodes["sa"], vdd - bias["qt"]), "MPQ2": np.full_like(nodes["sa"], vdd - bias["vcm"]),
    }
    return found


def margins(spec, transfers):
    """Smallest VDS of every budget group over the sweeps, less its budget line."""
    found = {}
    for group in GROUPS:
        worst = min(result.lowest[group] for result in transfers)
        found[group] = (worst, worst - spec["headroom"][group])
    return found
