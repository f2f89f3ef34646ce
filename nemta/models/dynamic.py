import dataclasses
import math

import numpy as np

from ..cells import gm
from ..circuit import Cell
from .chain import Chain
from .devices import Mos
from .network import Network, NetworkError
from .noise import Block, dac_block, gm_voltages, laser, small_signal, stamp, terminate

SUPPLY_FREQUENCY = 1e6
# a supply is a node held by this conductance to VSS and driven by a current of the same number
HOLD = 1e4
# the 1 % band of the settling row and the time step of the linear transient
BAND = 0.01
STEP = 2e-12
EDGE = 1e-9
WINDOW = 60e-9
# steps of a transient taken at once where its drive has ended
BLOCK = 128
# supply paths of the transconductor: the devices whose VDDA or VDDO terminals each one holds
PATHS = {
    "replica level": ("MPB", "MPLV", "MPQT", "MPQ2", "MRC"),
    "input common mode": ("MP1A", "MP1B", "MPCA", "MPCB"),
    "output branch": ("RDUM", "RCO"),
}
SUPPLY_OF = {"replica level": "VDDA", "input common mode": "VDDA", "output branch": "VDDO"}
LINE_GATES = {"input_tail": "VT1", "output_tail": "VT2"}
# devices whose current the slewing check follows
FOLLOWED = ("MA", "MB", "MP1A", "MP1B", "MT1A", "MT1B", "M1", "M2", "MT2A", "MT2B", "MCA", "MCB")


class DynamicError(RuntimeError):
    pass


def split_supplies(cell, paths=PATHS):
    """A copy of the transconductor whose supply terminals are renamed by path, so that each path
    can be driven alone."""
    owner = {name: path for path, names in paths.items() for name in names}
    copy = Cell(cell.name, list(cell.ports), cell.kit)
    for device in cell.devices:
        path = owner.get(device.group or device.name) or owner.get(device.name)
        nets = device.nets
        if path:
            supply = SUPPLY_OF[path]
            nets = tuple(f"{supply}:{path}" if net == supply else net for net in nets)
        copy.devices.append(dataclasses.replace(device, nets=nets))
    return copy


def ideal_lines(cell, factor=1e3):
    """The lines' capacitors made large enough to hold their gates at 1 MHz."""
    copy = Cell(cell.name, list(cell.ports), cell.kit)
    for device in cell.devices:
        if device.group in ("CT1", "CT2"):
            device = dataclasses.replace(device, w=device.w * math.sqrt(factor), l=device.l * math.sqrt(factor))
        copy.devices.append(device)
    return copy


def transconductor(kit, corner, sizing, spec, code, vin=0.0, frequencies=(SUPPLY_FREQUENCY,), cell=None,
                   supplies=False, wiring=0.0):
    """The transconductor's small-signal network at an input voltage, in its bench (laser, source
    resistors, the DAC current at OUT), with every node capacitance of the tables. With supplies,
    VDDA and VDDO are nodes held by HOLD and split by path; otherwise they are grounds."""
    cell = cell or gm.cell(kit.name, sizing)
    chain = Chain(kit, corner, sizing, spec)
    voltages, current = gm_voltages(chain, code, spec, cell, vin)
    voltages = dict(voltages)
    voltages.update({net: voltages["IREF"] for device in cell.devices if device.group in ("RT1", "RT2")
                     for net in device.nets[:2]})
    grounds = ("VSS", "VLAS") if supplies else ("VSS", "VDDA", "VDDO", "VLAS")
    network = Network(np.asarray(frequencies, dtype=float), grounds=grounds, celsius=corner.temp)
    if supplies:
        cell = split_supplies(cell)
        for path, supply in SUPPLY_OF.items():
            voltages[f"{supply}:{path}"] = voltages[supply]
        for supply in ("VDDA", "VDDO"):
            network.conductance(supply, "VSS", HOLD)
            for gate in LINE_GATES.values():
                network.capacitor(gate, supply, wiring)
        for path, supply in SUPPLY_OF.items():
            network.conductance(f"{supply}:{path}", "VSS", HOLD)
    block = Block(cell, voltages, {}, (), gm.source_of, "", {})
    stamp(network, block, kit, corner)
    terminate(network, spec)
    from ..predict import dac_current

    laser(network, spec, current + dac_current(spec, code), corner.temp)
    return network, chain, voltages


def drive(network, pin_volts=1.0):
    """Current injections of the bench's source for a differential voltage at the pins: the source
    has 50 ohm a side, so each side injects its own half over 50 ohm."""
    return {"INP": pin_volts / 50.0, "INN": -pin_volts / 50.0}


def solve(network, injections):
    """Node voltages over the grid for the injections, and the sensed current."""
    real, imaginary = network._matrices()
    vector = np.zeros(len(network.index), dtype=complex)
    for name, amplitude in injections.items():
        if name not in network.index:
            raise NetworkError(f"no node {name} to drive")
        vector[network.index[name]] += amplitude
    values = []
    for frequency in network.frequencies:
        try:
            values.append(np.linalg.solve(real + 2j * math.pi * frequency * imaginary, vector))
        except np.linalg.LinAlgError:
            raise NetworkError("the network is singular (a node floats)") from None
    values = np.array(values)
    return values, values @ network._weights()


def supply_paths(kit, corner, sizing, spec, code, wiring):
    """Supply-to-OUT transconductance at 1 MHz (S, complex), path by path: each path of PATHS alone
    with the lines held ideal, the filtered lines as the change from ideal to real lines (their
    gate-drain divider and the wiring to each supply), the totals of VDDA and VDDO, and how far
    VCM_REF follows VDDA."""
    real_cell = gm.cell(kit.name, sizing)
    found, follows = {}, None
    for name, cell in (("real", real_cell), ("ideal", ideal_lines(real_cell))):
        network, _, _ = transconductor(kit, corner, sizing, spec, code, cell=cell, supplies=True,
                                       wiring=wiring if name == "real" else 0.0)
        responses = {}
        for node in [f"{supply}:{path}" for path, supply in SUPPLY_OF.items()] + ["VDDA", "VDDO"]:
            values, current = solve(network, {node: HOLD})
            responses[node] = complex(current[0] / values[0, network.index[node]])
        found[name] = responses
        if name == "real":
            nodes = ["VDDA"] + [f"VDDA:{path}" for path, supply in SUPPLY_OF.items() if supply == "VDDA"]
            values, _ = solve(network, {node: HOLD for node in nodes})
            follows = abs(complex(values[0, network.index["VCMR"]] / values[0, network.index["VDDA"]]))
    paths = {path: found["ideal"][f"{supply}:{path}"] for path, supply in SUPPLY_OF.items()}
    totals = {}
    for supply in ("VDDA", "VDDO"):
        nodes = [supply] + [f"{supply}:{path}" for path, owner in SUPPLY_OF.items() if owner == supply]
        real, ideal = (sum(found[name][node] for node in nodes) for name in ("real", "ideal"))
        paths[f"{supply} tail lines"] = real - ideal
        totals[supply] = real
    return paths, totals, follows


def supply_gain(kit, corner, sizing, spec, code):
    """The differential transconductance at 1 MHz from the pins to the laser (S)."""
    network, _, _ = transconductor(kit, corner, sizing, spec, code)
    _, current = solve(network, drive(network))
    return abs(complex(current[0]))


def dac_supply(kit, corner, cell, code, spec):
    """VDDA-to-OUT transconductance of the bias DAC at 1 MHz in its bench (S, complex)."""
    block, current = dac_block(kit, corner, cell, code, spec["bias"]["iref_ua"] * 1e-6, spec=spec)
    network = Network(np.array([SUPPLY_FREQUENCY]), grounds=("VSS", "VLAS"), celsius=corner.temp)
    network.conductance("VDDA", "VSS", HOLD)
    stamp(network, block, kit, corner)
    laser(network, spec, current, corner.temp)
    values, response = solve(network, {"VDDA": HOLD})
    return complex(response[0] / values[0, network.index["VDDA"]])


# settling

@dataclasses.dataclass
class Edge:
    name: str
    settle: float
    kick: float
    lowest: dict
    step: float


def transient(network, injections, times, waveform):
    """Node voltages of the linear network over time for injections scaled by a waveform, from its
    DC solution at the first value, by backward Euler at a fixed step."""
    real, imaginary = network._matrices()
    vector = np.zeros(len(network.index))
    for name, amplitude in injections.items():
        vector[network.index[name]] += amplitude
    step = times[1] - times[0]
    if not np.allclose(np.diff(times), step):
        raise DynamicError("the transient needs a fixed time step")
    try:
        state = np.linalg.solve(real, vector * waveform[0])
        inverse = np.linalg.inv(real + imaginary / step)
    except np.linalg.LinAlgError:
        raise DynamicError("the network is singular at DC (a node floats)") from None
    propagate = inverse @ (imaginary / step)
    push = inverse @ vector
    states = np.empty((len(times), len(state)))
    states[0] = state
    driven = np.nonzero(waveform)[0]
    last = int(driven[-1]) if len(driven) else 0
    for index in range(1, last + 1):
        state = propagate @ state + push * waveform[index]
        states[index] = state

    # past the last step of the drive the state only decays, so blocks of steps are taken at once
    # from the powers of the step matrix
    powers = [propagate]
    for _ in range(BLOCK - 1):
        powers.append(propagate @ powers[-1])
    powers = np.array(powers)
    index = last
    while index < len(times) - 1:
        count = min(BLOCK, len(times) - 1 - index)
        states[index + 1:index + 1 + count] = powers[:count] @ states[index]
        index += count
    return states


def settle_time(times, output, start, band=BAND):
    """Time from start until the output stays within band of the step to its last value; the
    initial value is the output at start."""
    initial = float(np.interp(start, times, output))
    final = float(output[-1])
    step = final - initial
    if step == 0 or not math.isfinite(step):
        raise DynamicError("the output does not move")
    outside = np.nonzero(np.abs(output - final) > band * abs(step))[0]
    if not len(outside):
        return 0.0, step
    # a settled output stays in the band for the last tenth of the window at least
    settled = times[outside[-1] + 1] if outside[-1] + 1 < len(times) else math.inf
    if settled > start + 0.9 * (times[-1] - start):
        raise DynamicError("the output does not settle within the window")
    return float(settled - start), step


def edge(kit, corner, sizing, spec, code, rising, cell=None):
    """One edge of the full-scale step, from the small-signal network at its final input voltage.
    The edge starts at 1 ns and ramps over EDGE; the last 1 % of a step is small-signal about the
    final point, where the model is linearised."""
    low, high = spec["transfer"]["input_min_mv"] * 1e-3, spec["transfer"]["input_max_mv"] * 1e-3
    final = high if rising else low
    swing = high - low if rising else low - high
    network, chain, voltages = transconductor(kit, corner, sizing, spec, code, vin=final,
                                              cell=cell)
    times = np.arange(0.0, WINDOW + STEP / 2, STEP)
    start = 1e-9
    waveform = np.clip((times - start) / EDGE, 0.0, 1.0) - 1.0
    states = transient(network, drive(network, swing), times, waveform)
    output = states @ network._weights()
    settle, step = settle_time(times, output, start)
    moved = lambda name: states[:, network.index[name]] if name in network.index else np.zeros(len(times))
    tail = Mos(kit, sizing["devices"]["MT2A"]["device"], corner.name, sizing["devices"]["MT2A"]["w"],
               sizing["devices"]["MT2A"]["l"])
    values, _, _ = small_signal(tail, voltages["VT2"], voltages["S1"], 0.0)
    kick = values["gm"] * float(np.max(np.abs(moved("VT2")))) / abs(step)
    return Edge("rising" if rising else "falling", settle, kick, lowest_currents(kit, corner, sizing, voltages, moved),
                step)


def lowest_currents(kit, corner, sizing, voltages, moved):
    """The smallest drain current of each followed device over the linear transient, as a share of
    its final current; at zero the device would cut off and the step would slew."""
    found = {}
    for name in FOLLOWED:
        part = sizing["devices"][name]
        drain, gate, source, body = gm.CONNECTIONS[name]
        sign = 1.0 if kit.polarity(part["device"]) == "n" else -1.0
        volts = [voltages[net] for net in (drain, gate, source, body)]
        device = Mos(kit, part["device"], corner.name, part["w"], part["l"])
        vgs, vds, vsb = (max(sign * value, 0.0) for value in (volts[1] - volts[2], volts[0] - volts[2], volts[2] - volts[3]))
        values, _, _ = small_signal(device, vgs, vds, vsb)
        current = float(device.current(vgs, vds, vsb))
        change = (values["gm"] * (moved(gate) - moved(source)) + values["gds"] * (moved(drain) - moved(source))
                  + values["gmb"] * (moved(body) - moved(source)))
        found[name] = float(np.min(1 + sign * change / current))
    return found
