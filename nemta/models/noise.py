import dataclasses
import math

import numpy as np

from .chain import Chain, SolveError, bisect, newton
from .devices import BOLTZMANN, CHARGE, Capacitor, Laser, Mos, Resistor, thermal_voltage
from .network import Network, grid, spectrum

BAND = (1e3, 100e6)
SMALL = ("gm", "gds", "gmb", "cgg", "cgd")


class NoiseError(RuntimeError):
    pass


def rising_roots(function, low, high, count=1, steps=32):
    """The first root of each of count functions that rise through zero between low and high, by a
    scan and then a bisection of every root at once. The function takes an array whose first axis
    runs over the count and whose last axis holds the trial points. The scan keeps the bisection off
    the far end, where a device deep below threshold leaves its table."""
    points = np.linspace(low, high, steps + 1)
    values = function(np.broadcast_to(points, (count, steps + 1)))
    crossing = (values[:, :-1] <= 0) & (values[:, 1:] > 0)
    if not crossing.any(axis=1).all():
        raise SolveError(f"no rising root between {low:g} and {high:g}")
    first = np.argmax(crossing, axis=1)
    return bisect(function, points[first], points[first + 1])


def plate(kit, corner, width, length):
    """Capacitance of one filter capacitor plate (F)."""
    return Capacitor(kit, corner, width, length).farads


def small_signal(device, vgs, vds, vsb):
    """gm, gds, gmb, cgg and cgd of a device at a bias point, and its drain noise at the table's
    frequencies."""
    key = (device.device, device.corner, device.width, device.length, float(vgs), float(vds), float(vsb))
    values, density = device.kit.memo.get("device small-signal", key, lambda: _small_signal(device, vgs, vds, vsb))
    return dict(values), device.table.axes["F"], density.copy()


def _small_signal(device, vgs, vds, vsb):
    width = device.width
    per_um, noise = device.table.small_signal(device.length, vds, vsb, vgs, tuple(f"{name}_w" for name in SMALL))
    values = {name: width * per_um[f"{name}_w"] for name in SMALL}
    # an off device reads a few 1e-14 S either side of zero in the table
    for name in ("gm", "gds", "gmb"):
        if -1e-9 < values[name] < 0:
            values[name] = 0.0
    return values, np.array([width * value for value in noise])


@dataclasses.dataclass
class Block:
    """One cell placed in a network: its devices, the DC voltage of every net after merging, nets
    merged into others, the groups left out, and a name for each source's category."""
    cell: object
    voltages: dict
    merge: dict
    skip: tuple
    category: object
    prefix: str = ""
    ports: dict = dataclasses.field(default_factory=dict)

    def net(self, name):
        name = self.merge.get(name, name)
        if name in self.ports:
            return self.ports[name]
        return f"{self.prefix}{name}" if self.prefix else name

    def voltage(self, name):
        name = self.merge.get(name, name)
        if name not in self.voltages:
            raise NoiseError(f"{self.cell.name}: no operating voltage for net {name}")
        return self.voltages[name]


def stamp(network, block, kit, corner):
    """Every device of a block as small-signal elements with its noise and its junctions; a
    transistor whose drain and source are one node carries no current and keeps only its
    capacitances."""
    frequencies = network.frequencies
    for device in block.cell.devices:
        if device.group in block.skip:
            continue
        nets = [block.net(name) for name in device.nets]
        name = f"{block.prefix}{device.name}"
        entry = kit.entry(device.kind)
        if device.kind == "cap_filter":
            network.capacitor(nets[0], nets[1], plate(kit, corner.name, device.w, device.l))
            continue
        category = block.category(device)
        if device.kind in ("nfet", "pfet"):
            drain, gate, source, body = nets
            volts = [block.voltage(net) for net in device.nets]
            sign = 1.0 if entry["polarity"] == "n" else -1.0
            vgs = sign * (volts[1] - volts[2])
            vds = sign * (volts[0] - volts[2])
            vsb = sign * (volts[2] - volts[3])
            mos = Mos(kit, device.kind, corner.name, device.w, device.l, name=name)
            junction = kit.junction(device.kind, corner.name)
            reverse = max(sign * (volts[0] - volts[3]), 0.0)
            network.capacitor(drain, body, junction.drain(device.w, device.nf, reverse))
            network.capacitor(source, body, junction.source(device.w, device.nf, max(vsb, 0.0)))
            if drain == source:
                lowest = float(mos.table.axes["VDS"][0])
                values, _, _ = small_signal(mos, max(vgs, 0.0), lowest, max(vsb, 0.0))
                network.capacitor(gate, source, values["cgg"])
                continue
            values, tabulated, density = small_signal(mos, max(vgs, 0.0), vds, max(vsb, 0.0))
            network.mos(name, category, drain, gate, source, body, values, spectrum(frequencies, tabulated, density))
        elif device.kind.startswith("res_"):
            ohms = Resistor(kit, device.kind, corner.name, length=device.l).ohms
            network.resistor(name, category, nets[0], nets[1], ohms)
        else:
            raise NoiseError(f"{block.cell.name}: no small-signal form for {device.name} ({device.kind})")


def laser(network, spec, current, celsius, out="OUT", rail="VLAS"):
    """The bench's laser between OUT and its rail, with its shot and series-resistor noise; the
    sensed current is the one in its series resistor."""
    model = Laser(spec["laser"]["saturation_a"], spec["laser"]["emission"], spec["laser"]["series_ohm"])
    diode = current / (model.emission * thermal_voltage(celsius)) + model.saturation_at(celsius) / (model.emission * thermal_voltage(celsius))
    network.conductance(rail, "LASER_K", diode)
    network.noise("laser_shot", "bench", rail, "LASER_K", 2 * CHARGE * current)
    network.sense("LASER_K", out, 1 / model.series)
    network.noise("laser_series", "bench", "LASER_K", out, 4 * BOLTZMANN * network.kelvin / model.series, direct=1.0)
    network.capacitor(out, "VSS", spec["laser"]["output_capacitance_pf"] * 1e-12)


# bias DAC

def cell_key(cell):
    return cell.name, tuple(cell.devices)


def dac_voltages(kit, corner, cell, code, iref, out=None, spec=None):
    """DC voltages of every net of the bias DAC at a code, from the device tables; OUT is given, or
    set by the bench's laser carrying the DAC current. The unit copy's drain ICOPY is at VDDA, as in
    the DAC's own benches, until copy_node moves it."""
    laser_key = tuple(sorted(spec["laser"].items())) if out is None else None
    key = (corner, code, iref, out, laser_key, cell_key(cell))
    voltages, current = kit.memo.get("DAC operating point", key, lambda: _dac_voltages(kit, corner, cell, code, iref, out, spec))
    return dict(voltages), current


def _dac_voltages(kit, corner, cell, code, iref, out, spec):
    devices = {device.name: device for device in cell.devices}
    mos = lambda name: Mos(kit, devices[name].kind, corner.name, devices[name].w, devices[name].l, name=name)
    reference, cascode, sink, shield = mos("MNREF"), mos("MNREFC"), mos("MNL"), mos("MNLS")
    mirror, copy, diode = mos("MPL"), mos("MPLO"), mos("MNLC")
    level = sum(Resistor(kit, device.kind, corner.name, length=device.l).ohms
                for device in cell.devices if device.name.startswith("RL"))
    vdd = corner.vdd

    def residual(x, strict):
        gate, nref, vcas, nl, nls, nlr = np.moveaxis(x, -1, 0)
        through = shield.current(gate - nls, nl - nls, nls, strict)
        copied = copy.current(vdd - nl, vdd - vcas, 0.0, strict)
        return np.stack([reference.current(gate, nref, 0.0, strict) - iref,
                         cascode.current(vcas - nref, gate - nref, nref, strict) - iref,
                         sink.current(gate, nls, 0.0, strict) - through,
                         mirror.current(vdd - nl, vdd - nl, 0.0, strict) - through,
                         copied - diode.current(vcas - nlr, vcas - nlr, nlr, strict),
                         nlr / level - copied], axis=-1)

    guess = np.array([[1.45, 0.7, 1.9, vdd - 1.2, 0.9, 0.6]])
    gate, nref, vcas, nl, nls, nlr = newton(residual, guess, 1e-6)[0]
    voltages = {"IREF": gate, "VG": gate, "NREF": nref, "VCAS": vcas, "VLV": vcas, "NL": nl, "NLS": nls, "NLR": nlr,
                "VDDA": vdd, "VSS": 0.0}
    voltages.update({net: gate for net in {n for d in cell.devices if d.name.startswith("RF") for n in d.nets} - {"IREF", "VG", "VSS"}})
    voltages.update({net: vcas for net in {n for d in cell.devices if d.name.startswith("RC") for n in d.nets} - {"VLV", "VCAS", "VSS"}})
    bits = sorted({int(d.nets[0][1:]) for d in cell.devices if d.group == "unit"})
    units = {bit: [d for d in cell.devices if d.group == "unit" and d.nets[0] == f"U{bit}"] for bit in bits}
    cascodes = {bit: [d for d in cell.devices if d.group == "cascode" and d.nets[2] == f"U{bit}"] for bit in bits}
    unit = Mos(kit, "nfet", corner.name, units[0][0].w, units[0][0].l, name="unit")
    stage = Mos(kit, "nfet", corner.name, cascodes[0][0].w, cascodes[0][0].l, name="cascode")
    on = [bit for bit in bits if code >> bit & 1]
    counts, stages = (np.array([len(group[bit]) for bit in on]) for group in (units, cascodes))
    voltages.update({f"U{bit}": 0.0 for bit in bits})

    def balance(u):
        shape = (len(on),) + (1,) * (np.ndim(u) - 1)
        return (counts.reshape(shape) * unit.current(gate, u, 0.0, False)
                - stages.reshape(shape) * stage.current(vcas - u, output - u, u, False))

    output = vdd - 1.3 if out is None else out
    for _ in range(3 if out is None else 1):
        total = 0.0
        drains = rising_roots(balance, 0.05, vcas - 0.2, len(on)) if on else []
        for bit, count, drain in zip(on, counts, drains):
            voltages[f"U{bit}"] = drain
            total += count * float(unit.current(gate, drain, 0.0))
        if out is None:
            model = Laser(spec["laser"]["saturation_a"], spec["laser"]["emission"], spec["laser"]["series_ohm"])
            output = vdd - float(model.drop(total, corner.temp))
    voltages["OUT"] = output
    for bit in bits:
        voltages[f"GC{bit}"] = vcas if bit in on else 0.0
    if "MNCP" in devices:
        voltages.update(copy_node(kit, corner, cell, voltages, vdd))
    return voltages, total if on else 0.0


def copy_node(kit, corner, cell, voltages, icopy):
    """ICOPY and the copy's drain NCP, with ICOPY at icopy and the rest of the DAC as solved."""
    unit, cascode = (Mos(kit, device.kind, corner.name, device.w, device.l, name=device.name)
                     for device in (cell.device("MNCP"), cell.device("MNCPC")))
    gate, vcas = voltages["VG"], voltages["VCAS"]
    drain = rising_roots(lambda u: unit.current(gate, u, 0.0, False) - cascode.current(vcas - u, icopy - u, u, False),
                         0.05, vcas - 0.2)[0]
    return {"ICOPY": icopy, "NCP": drain}


def copy_current(kit, corner, cell, voltages):
    """Current of the DAC's unit copy at the DAC's voltages."""
    device = cell.device("MNCP")
    unit = Mos(kit, device.kind, corner.name, device.w, device.l, name=device.name)
    return float(unit.current(voltages["VG"], voltages["NCP"], 0.0))


def bias_voltages(kit, corner, dac_cell, link_cell, code, iref, out, igm, spec=None):
    """The DAC, its unit copy and the link into MR as one chain: the DAC solved once, the link fed
    with the copy's current at its drain on VDDA, and the copy's drain then moved to where the link
    holds ICOPY. Returns the DAC's voltages and current, the link's voltages, the current into MR
    and the copy's current."""
    dac, current = dac_voltages(kit, corner, dac_cell, code, iref, out, spec)
    copied = copy_current(kit, corner, dac_cell, dac)
    link, flowing = link_voltages(kit, corner, link_cell, copied, igm)
    dac.update(copy_node(kit, corner, dac_cell, dac, link["ICOPY"]))
    return dac, current, link, flowing, copied


DAC_CATEGORY = {"reference": "reference", "unit": "units", "cascode": "unit cascodes", "filter_res": "filter resistor",
                "level": "cascode level", "level_cap": "cascode level", "filter_cap": "filter capacitor",
                "logic": "switch drivers", "driver": "switch drivers", "dummy": "dummies"}


def dac_category(device):
    if device.name == "MNREFC":
        return "reference cascode"
    if device.group == "copy":
        return "link copy"
    return DAC_CATEGORY.get(device.group, device.group)


def channel_category(device):
    """A DAC device's source in the channel's breakdown: the copy belongs to the link."""
    category = dac_category(device)
    return category if category == "link copy" else f"DAC {category}"


def dac_block(kit, corner, cell, code, iref, out=None, spec=None, prefix="", ports=None, solved=None):
    """The DAC as a block of the noise network, at voltages solved here or given as (voltages, current)."""
    voltages, current = solved or dac_voltages(kit, corner, cell, code, iref, out, spec)
    bits = sorted({int(d.nets[0][1:]) for d in cell.devices if d.group == "unit"})
    merge = {f"GC{bit}": "VCAS" if code >> bit & 1 else "VSS" for bit in bits}
    merge.update({f"U{bit}": "VSS" for bit in bits if not code >> bit & 1})
    return Block(cell, voltages, merge, ("logic", "driver", "dummy"), dac_category, prefix, ports or {}), current


def dac_noise(kit, corner, cell, code, spec, iref=None, frequencies=None):
    """Output current noise of the bias DAC alone in its bench (laser at OUT, ideal reference current):
    {source: A^2} and {source: category}."""
    iref = spec["bias"]["iref_ua"] * 1e-6 if iref is None else iref
    frequencies = grid(*BAND) if frequencies is None else frequencies
    block, current = dac_block(kit, corner, cell, code, iref, spec=spec,
                               ports={"ICOPY": "VDDA"} if "ICOPY" in cell.ports else None)
    network = Network(frequencies, grounds=("VSS", "VDDA", "VLAS"), celsius=corner.temp)
    stamp(network, block, kit, corner)
    laser(network, spec, current, corner.temp)
    return network


# the whole channel: transconductor, bias DAC and the link between them

def gm_voltages(chain, code, spec, cell, vin=0.0):
    """DC voltages of every net of the transconductor at an input voltage (zero unless given), and
    M1's current."""
    from ..predict import dac_current

    result = chain.transfer(np.array([float(vin)]), dac_current(spec, code))
    bias = chain.amplifier()
    node = {name: float(values[0]) for name, values in result.items() if np.ndim(values)}
    gate, vdd = bias["gate"], chain.vdd
    voltages = {name.upper(): value for name, value in node.items() if name not in ("vin", "i1", "i2")}
    voltages.update({"IREF": gate, "VT1": gate, "VT2": gate, "PB": bias["pgate"], "RD": bias["replica_drain"], "VLV": bias["level"],
                     "RS": bias["level"],
                     "VCMR": bias["vcm"], "QT": bias["qt"], "QX": bias["qx"], "QY": bias["qy"], "QZ": bias["qx"],
                     "VCO": vdd, "VDDA": vdd, "VDDO": vdd, "VSS": 0.0})
    voltages.update({net: gate for device in cell.devices if device.group in ("RT1", "RT2") for net in device.nets[:2]})
    return voltages, node["i1"]


def link_voltages(kit, corner, cell, current, igm):
    """DC voltages of the cascoded PMOS mirror carrying the unit copy's current into MR, whose gate
    is at igm."""
    key = (corner, float(current), float(igm), cell_key(cell))
    voltages, flowing = kit.memo.get("link operating point", key, lambda: _link_voltages(kit, corner, cell, current, igm))
    return dict(voltages), flowing


def _link_voltages(kit, corner, cell, current, igm):
    devices = {device.name: device for device in cell.devices}
    mos = lambda name: Mos(kit, devices[name].kind, corner.name, devices[name].w, devices[name].l, name=name)
    mirror, cascode, output, output_cascode = mos("MPA"), mos("MPAC"), mos("MPB"), mos("MPBC")
    drop = current * sum(Resistor(kit, device.kind, corner.name, length=device.l).ohms
                         for device in cell.devices if device.group == "link_res")
    vdd = corner.vdd

    def residual(x, strict):
        gate, top, out = np.moveaxis(x, -1, 0)
        low = gate - drop
        return np.stack([mirror.current(vdd - gate, vdd - top, 0.0, strict) - current,
                         cascode.current(top - low, top - gate, vdd - top, strict) - current,
                         output.current(vdd - gate, vdd - out, 0.0, strict)
                         - output_cascode.current(out - low, out - igm, vdd - out, strict)], axis=-1)

    guess = np.array([[vdd - 1.2, vdd - 0.3, vdd - 0.3]])
    gate, top, out = newton(residual, guess, 1e-6)[0]
    flowing = float(output.current(vdd - gate, vdd - out, 0.0))
    voltages = {"PG": gate, "PA": top, "PB": out, "ICOPY": gate - drop, "IGM": igm, "VDDA": vdd, "VSS": 0.0}
    voltages.update({net: gate - drop / 2 for device in cell.devices if device.group == "link_res"
                     for net in device.nets[:2] if net not in voltages})
    return voltages, flowing


def terminate(network, spec):
    """The bench's source: 50 ohm from each input to the source and 100 ohm across, noiseless, since
    the figure is the channel's own noise."""
    network.conductance("INP", "VSS", 1 / 50.0)
    network.conductance("INN", "VSS", 1 / 50.0)
    network.conductance("INP", "INN", 1 / 100.0)


def channel_network(kit, corner, gm_sizing, dac_cell, link_cell, code, spec, frequencies=None, cache=None):
    """The channel's small-signal network with every noise source, sensing the laser current. The
    transconductor's operating point does not depend on its filters, so a cache given here keeps it
    from one call to the next of the same sizing."""
    from ..cells import bias, gm

    frequencies = grid(*BAND) if frequencies is None else frequencies
    gm_cell = gm.cell(kit.name, gm_sizing)
    key = (corner.name, code)
    if cache is None or key not in cache:
        chain = Chain(kit, corner, gm_sizing, spec)
        found = (chain, *gm_voltages(chain, code, spec, gm_cell))
        if cache is not None:
            cache[key] = found
    chain, gm_volts, output_current = found if cache is None or key not in cache else cache[key]
    gm_volts = dict(gm_volts)
    gm_volts.update({net: gm_volts["IREF"] for device in gm_cell.devices if device.group in ("RT1", "RT2")
                     for net in device.nets[:2]})
    iref = spec["bias"]["iref_ua"] * 1e-6
    dac_volts, dac_current, link_volts, _, _ = bias_voltages(kit, corner, dac_cell, link_cell, code, iref, gm_volts["OUT"],
                                                          gm_volts["IREF"], spec)
    dac, _ = dac_block(kit, corner, dac_cell, code, iref, prefix="dac.",
                       ports={"IREF": "IREF", "OUT": "OUT", "ICOPY": "ICOPY", "VDDA": "VDDA", "VSS": "VSS"},
                       solved=(dac_volts, dac_current))
    dac.category = channel_category
    network = Network(frequencies, grounds=("VSS", "VDDA", "VDDO", "VLAS"), celsius=corner.temp)
    blocks = [
        Block(gm_cell, gm_volts, {}, (), gm.source_of, "gm.",
              {"INP": "INP", "INN": "INN", "OUT": "OUT", "IREF": "IGM", "VDDA": "VDDA", "VDDO": "VDDO", "VSS": "VSS"}),
        dac,
        Block(link_cell, link_volts, {}, (), bias.source_of, "link.",
              {"ICOPY": "ICOPY", "IGM": "IGM", "VDDA": "VDDA", "VSS": "VSS"}),
    ]
    for block in blocks:
        stamp(network, block, kit, corner)
    terminate(network, spec)
    laser(network, spec, output_current + dac_current, corner.temp)
    return network, chain


# budget lines of the plan and the sources each holds
LINES = {
    "input stage and loads": ("input pair", "input loads", "input resistors", "input tails"),
    "output pair and R_E2": ("output pair", "R_E2", "output cascode"),
    "bias chain": ("output tails", "tail reference", "tail filter", "link copy", "link mirror", "DAC reference",
                   "DAC reference cascode", "DAC units", "DAC unit cascodes", "DAC filter resistor", "DAC cascode level"),
    "common-mode loop": ("common-mode loop", "replica and level"),
    "bench": ("bench",),
}


def breakdown(network):
    """{source: rms A} summed in power over the devices of each source, whose transfers already add
    their paths as amplitudes; {line: rms A}; and the total."""
    powers, groups = network.contributions()
    sources = {}
    for name, power in powers.items():
        sources[groups[name]] = sources.get(groups[name], 0.0) + power
    line_of = {source: line for line, members in LINES.items() for source in members}
    unknown = sorted(set(sources) - set(line_of))
    if unknown:
        raise NoiseError(f"sources in no budget line: {', '.join(unknown)}")
    lines = {}
    for source, power in sources.items():
        lines[line_of[source]] = lines.get(line_of[source], 0.0) + power
    total = math.sqrt(sum(sources.values()))
    return ({name: math.sqrt(power) for name, power in sources.items()},
            {name: math.sqrt(power) for name, power in lines.items()}, total)


def largest(values):
    """The (name, value) with the largest value; an empty mapping is an error."""
    if not values:
        raise NoiseError("no noise source to pick from")
    return max(values.items(), key=lambda item: item[1])
