import argparse
import json
import math
import re
import sys
from pathlib import Path

from . import bench, publish
from .. import spec as specification
from ..cells import bias, biasdac, channel, gm
from ..circuit import Cell
from ..models import noise
from ..models.chain import Chain, SolveError
from ..models.kit import load as load_kit
from ..models.network import Network, NetworkError, grid
from ..netlist import subcircuit
from ..tables import sweep
from ..tables.table import TableError

AGREEMENT = 0.15
LOW = 0.10
CORNER = "tt"
SENSE = 1e3
TOP = 2 ** biasdac.BITS - 1


class NoiseCheckError(RuntimeError):
    pass


def verdict(model, simulated):
    """The model's error against ngspice, and whether it lies within the agreement: at most 15 %
    either way, and never more than 10 % below."""
    if not (simulated > 0 and model >= 0) or not math.isfinite(model):
        raise NoiseCheckError(f"cannot compare a model of {model:g} with a simulation of {simulated:g}")
    error = model / simulated - 1
    return error, abs(error) <= AGREEMENT and error >= -LOW


DEVICE = r"xdut\.(x\w+|r\w+|c\w+)"
# a device one level down, in a block of the channel
BLOCK_DEVICE = r"xdut\.(x\w+\.(?:x\w+|r\w+|c\w+))"


def read_sources(path, pattern=DEVICE):
    """Total output noise power and {device: power} from a file that a .noise run printed with
    'print all', each device's parts summed and the bench's own elements left out."""
    script = bench("dac_noise")
    try:
        values = script.read(path)
    except (OSError, script.Garbled) as error:
        raise NoiseCheckError(str(error)) from None
    # Each device's parts are summed from the leaves: the OSDI models of SG13G2 print a device total
    # that is not the sum of its parts and can stand above the whole circuit's noise.
    names = sorted(name for name in values if name.startswith(script.TOTAL) and name != script.TOTAL)
    leaves = {name: values[name] for index, name in enumerate(names)
              if not (index + 1 < len(names) and names[index + 1].startswith((name + "_", name + ".", name + " ")))}
    devices = {}
    for name, power in leaves.items():
        found = re.search(pattern, name.lower())
        if found:
            device = re.sub(r"_(1overf|thermal)$", "", found.group(1))
            devices[device] = devices.get(device, 0.0) + power
    return values[script.TOTAL], devices


# where each device of an extracted or written netlist of the DAC stands in the breakdown

def _stem(net):
    return net.split("__")[0].lower()


def dac_roles(text):
    """{device: source} for every transistor and resistor of a netlist of lld_biasdac, by its nets."""
    roles = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0][0] in "xXrR" or words[0].lower().startswith(".") or "=" in words[0]:
            continue
        name = words[0].lower()
        if name.startswith("r"):
            roles[name] = "wiring"
            continue
        model = next((word for word in words[1:] if not "=" in word and ("fet" in word or "res" in word or "hv_" in word
                                                                             or word in ("rppd", "rhigh"))), "")
        nets = [_stem(word) for word in words[1:words.index(model)]] if model else []
        if "res_xhigh" in model or model == "rhigh":
            roles[name] = "filter resistor"
        elif "res_high" in model or model == "rppd":
            roles[name] = "cascode level"
        elif len(nets) == 4:
            channel, gate = {nets[0], nets[2]}, nets[1]
            if "ncp" in channel:
                roles[name] = "link copy"
            elif gate == "iref" and "nref" in channel:
                roles[name] = "reference"
            elif gate == "vcas" and "nref" in channel:
                roles[name] = "reference cascode"
            elif gate == "vg" and any(re.fullmatch(r"u\d", net) for net in channel):
                roles[name] = "units"
            elif re.fullmatch(r"gc\d", gate) and "out" in channel:
                roles[name] = "unit cascodes"
            elif channel & {"nl", "nls", "nlr", "vlv"} or gate in ("nl", "vlv"):
                roles[name] = "cascode level"
            elif channel == {"vss"} and gate == "vss":
                roles[name] = "dummies"
            else:
                roles[name] = "switch drivers"
    return roles


def by_role(devices, roles):
    found = {}
    for name, power in devices.items():
        if name not in roles:
            raise NoiseCheckError(f"the noise run names a device {name} that the netlist does not hold")
        found[roles[name]] = found.get(roles[name], 0.0) + power
    return found


def silent(kit, cell, powers, prefix=""):
    """Output noise power of the resistors whose body the kit's model leaves noiseless."""
    kinds = {kind for kind, entry in kit.description["device"].items() if entry.get("body_noise") is False}
    names = {f"{prefix}{device.name}" for device in cell.devices if device.kind in kinds}
    return sum(power for name, power in powers.items() if name in names)


def judged_rows(point, model_total, quiet, simulated):
    """The model's total beside ngspice, and the total as the kit models the devices, which is judged."""
    rows = [total_row(point, model_total, simulated)]
    if quiet > 0:
        rows[0].update(source="total, every resistor noisy", inside=None)
        rows.append(total_row(point, math.sqrt(model_total ** 2 - quiet), simulated))
        rows[-1]["source"] = "total as the kit models it"
    return rows


def rows_of(point, model, simulated):
    """Comparison rows: every source in both, then the totals."""
    rows = []
    for source in sorted(set(model) | set(simulated), key=lambda source: -max(model.get(source, 0), simulated.get(source, 0))):
        rows.append({"point": point, "source": source, "model_ua": math.sqrt(model.get(source, 0.0)) * 1e6,
                     "ngspice_ua": math.sqrt(max(simulated.get(source, 0.0), 0.0)) * 1e6, "total": False})
    return rows


def total_row(point, model, simulated):
    error, inside = verdict(model, simulated)
    return {"point": point, "source": "total", "model_ua": model * 1e6, "ngspice_ua": simulated * 1e6, "error": error,
            "inside": inside, "total": True}


# the benches

def run(kit, corner, cells, top, folder, source="iref", pattern=DEVICE):
    """ngspice .noise of a bench, sensed as the voltage of the node 'sense' in volts per ampere."""
    lines = [f"* nemta noise comparison on {kit.name} at {corner.name}", *sweep.model_lines(kit.description, corner),
             f".temp {corner.temp}", "* as in the signoff configuration, so that the filter chains, which carry no DC",
             "* current, start from a defined operating point", ".option rshunt=1e15",
             *[subcircuit(cell) for cell in cells], *top,
             ".control", "set sqrnoise", f"noise v(sense) {source} dec 20 1k 100meg 1", "setplot noise2",
             "print all > noise.txt", "echo nemta noise done", ".endc", ".end"]
    try:
        sweep.run_deck(kit.description, "\n".join(lines) + "\n", folder, "noise", "nemta noise done", minutes=20)
    except sweep.SweepError as error:
        raise NoiseCheckError(str(error)) from None
    return read_sources(Path(folder) / "noise.txt", pattern)


def tail_cell(kit, gm_sizing, tails=("MT2A",), name="lld_tail_mirror"):
    """MR with its filtered output-tail line and the tails on it, out of the sized transconductor."""
    source = gm.cell(kit.name, gm_sizing)
    ports = ["IREF", *[gm.CONNECTIONS[tail][0] for tail in tails], "VSS"]
    cell = Cell(name, ports, kit.name)
    for device in source.devices:
        if device.name in ("MR", *tails) or device.group in ("RT2", "CT2"):
            cell.add(device.name, device.kind, device.nets, device.w, device.l, device.nf, device.group)
    return cell.check()


def tail_voltages(kit, corner, gm_sizing, spec, code=0):
    """Every net of the sized transconductor at zero input and a code."""
    chain = Chain(kit, corner, gm_sizing, spec)
    voltages, _ = noise.gm_voltages(chain, code, spec, gm.cell(kit.name, gm_sizing))
    return voltages


def filtered_mirror(kit, corner, gm_sizing, spec, folder):
    """The output-tail mirror alone: MR fed by an ideal reference, its filtered line, one tail with
    its drain held at its operating voltage."""
    cell = tail_cell(kit, gm_sizing)
    voltages = tail_voltages(kit, corner, gm_sizing, spec)
    network = Network(grid(1e3, 1e8), grounds=("VSS",), celsius=corner.temp)
    noise.stamp(network, noise.Block(cell, voltages, {}, (), gm.source_of), kit, corner)
    network.sense("S1", "VSS", SENSE)
    powers, groups = network.contributions()
    model = {}
    for name, power in powers.items():
        model[groups[name]] = model.get(groups[name], 0.0) + power
    top = [f"iref 0 iref dc {spec['bias']['iref_ua']:g}u ac 1", f"vd drain 0 {voltages['S1']:.6g}", "hsense sense 0 vd 1",
           f"xdut iref drain 0 {cell.name}", f".nodeset v(iref)={voltages['IREF']:.4g} v(xdut.vt2)={voltages['IREF']:.4g}"]
    total, devices = run(kit, corner, [cell], top, folder)
    simulated = {}
    for device in cell.devices:
        key = f"x{device.name.lower()}"
        if key in devices:
            source = "capacitors" if device.kind == "cap_filter" else gm.source_of(device)
            simulated[source] = simulated.get(source, 0.0) + devices[key]
    point = f"{kit.name} {corner.name}: filtered tail mirror"
    return rows_of(point, model, simulated) + judged_rows(point, math.sqrt(sum(model.values())),
                                                          silent(kit, cell, powers), math.sqrt(total))


def shared_cell(kit, gm_sizing, dac_cell, link_cell):
    """The DAC, the link and MR's output-tail line with both tails as one cell, so that the DAC
    reference reaches the sensed node along the units and along the tails."""
    ports = ["IREF", "B4", "B3", "B2", "B1", "B0", "OUT", "S1", "S2", "VDDA", "VSS"]
    cell = Cell("lld_shared_reference", ports, kit.name)
    for device in dac_cell.devices:
        cell.add(device.name, device.kind, device.nets, device.w, device.l, device.nf, device.group)
    for device in link_cell.devices:
        cell.add(device.name, device.kind, device.nets, device.w, device.l, device.nf, device.group)
    for device in tail_cell(kit, gm_sizing, ("MT2A", "MT2B")).devices:
        nets = tuple("IGM" if net == "IREF" else net for net in device.nets)
        cell.add(device.name, device.kind, nets, device.w, device.l, device.nf, device.group)
    return cell.check()


def shared_source(kit, corner, gm_sizing, dac_cell, link_cell, spec, folder):
    """One source along two paths: the DAC reference at the top code reaches the sensed node through
    the units and, through the link, MR and the output tails, with the same sign."""
    cell = shared_cell(kit, gm_sizing, dac_cell, link_cell)
    chain_volts = tail_voltages(kit, corner, gm_sizing, spec, TOP)
    out = chain_volts["OUT"]
    dac_volts, _, link_volts, _, _ = noise.bias_voltages(kit, corner, dac_cell, link_cell, TOP, spec["bias"]["iref_ua"] * 1e-6,
                                                      out, chain_volts["IREF"], spec)
    voltages = dict(dac_volts)
    voltages.update({key: value for key, value in link_volts.items() if key not in dac_volts})
    tail_nets = {net for device in tail_cell(kit, gm_sizing, ("MT2A", "MT2B")).devices for net in device.nets}
    voltages.update({("IGM" if net == "IREF" else net): chain_volts[net] for net in tail_nets - {"VSS"}})
    names = {device.name for device in dac_cell.devices}
    links = {device.name for device in link_cell.devices}

    def category(device):
        if device.kind == "cap_filter":
            return "capacitors"
        if device.name in names:
            return noise.dac_category(device)
        return bias.source_of(device) if device.name in links else gm.source_of(device)


    merge = {f"GC{bit}": "VCAS" for bit in range(biasdac.BITS)}

    def solve(ports):
        network = Network(grid(1e3, 1e8), grounds=("VSS", "VDDA"), celsius=corner.temp)
        noise.stamp(network, noise.Block(cell, voltages, merge, ("logic", "driver", "dummy"), category, "", ports), kit,
                    corner)
        network.sense("SENSE", "VSS", SENSE)
        powers, groups = network.contributions()
        found = {}
        for name, power in powers.items():
            found[groups[name]] = found.get(groups[name], 0.0) + power
        return found, silent(kit, cell, powers)

    both, quiet = solve({"OUT": "SENSE", "S1": "SENSE", "S2": "SENSE"})
    units, _ = solve({"OUT": "SENSE", "S1": "VSS", "S2": "VSS"})
    tail, _ = solve({"OUT": "VSS", "S1": "SENSE", "S2": "SENSE"})
    top = [f"iref vdda iref dc {spec['bias']['iref_ua']:g}u ac 1", f"vdda vdda 0 {corner.vdd:g}",
           *[f"vb{bit} b{bit} 0 {corner.vdd:g}" for bit in range(biasdac.BITS)],
           f"vout out 0 {out:.6g}", f"vs1 s1 0 {voltages['S1']:.6g}", f"vs2 s2 0 {voltages['S2']:.6g}",
           "hone one 0 vout 1", "htwo two one vs1 1", "hsense sense two vs2 1",
           f".nodeset v(iref)={dac_volts['VG']:.4g} v(xdut.vg)={dac_volts['VG']:.4g} v(xdut.vcas)={dac_volts['VCAS']:.4g} "
           f"v(xdut.vlv)={dac_volts['VCAS']:.4g} v(xdut.igm)={voltages['IGM']:.4g} v(xdut.vt2)={voltages['IGM']:.4g} "
           f"v(xdut.icopy)={voltages['ICOPY']:.4g} v(xdut.pg)={voltages['PG']:.4g}",
           f"xdut iref b4 b3 b2 b1 b0 out s1 s2 vdda 0 {cell.name}"]
    total, devices = run(kit, corner, [cell], top, folder)
    simulated = {}
    for device in cell.devices:
        key = f"x{device.name.lower()}"
        if key in devices:
            simulated[category(device)] = simulated.get(category(device), 0.0) + devices[key]
    point = f"{kit.name} {corner.name}: DAC reference along two paths"
    rows = rows_of(point, both, simulated) + judged_rows(point, math.sqrt(sum(both.values())), quiet, math.sqrt(total))
    reference = "reference"
    quadrature = units[reference] + tail[reference]
    rows.append({"point": point, "source": "reference in power", "model_ua": math.sqrt(quadrature) * 1e6,
                 "ngspice_ua": math.sqrt(simulated[reference]) * 1e6, "total": True, "inside": None})
    rows.append({"point": point, "source": "reference as amplitudes", "model_ua": math.sqrt(both[reference]) * 1e6,
                 "ngspice_ua": math.sqrt(simulated[reference]) * 1e6, "total": True,
                 **dict(zip(("error", "inside"), verdict(math.sqrt(both[reference]), math.sqrt(simulated[reference]))))})
    return rows


def channel_sources(devices, channel):
    """{source: power} of a .noise run of the channel, each device by the block it sits in."""
    blocks = {part.name.lower(): part for part in channel.parts}
    found = {}
    for name, power in devices.items():
        match = re.fullmatch(r"x(\w+)\.x(\w+)", name)
        if not match or match.group(1) not in blocks:
            raise NoiseCheckError(f"the channel's noise run names a device {name} in no block of {channel.name}")
        part = blocks[match.group(1)]
        device = next((item for item in part.cell.devices if item.name.lower() == match.group(2)), None)
        if device is None:
            raise NoiseCheckError(f"the channel's noise run names a device {name} that {part.cell.name} does not hold")
        if device.kind == "cap_filter":
            source = "capacitors"
        elif part.cell.name == biasdac.NAME:
            source = noise.channel_category(device)
        elif part.cell.name == bias.NAME:
            source = bias.source_of(device)
        else:
            source = gm.source_of(device)
        found[source] = found.get(source, 0.0) + power
    return found


def channel_point(kit, corner, channel, gm_sizing, dac_cell, link_cell, spec, folder, code=TOP):
    """The whole channel's model against ngspice .noise of its netlist at one corner and code, in the
    bench's test conditions, sensed as the laser current."""
    network, _ = noise.channel_network(kit, corner, gm_sizing, dac_cell, link_cell, code, spec)
    powers, groups = network.contributions()
    model = {}
    for name, power in powers.items():
        if groups[name] != "bench":
            model[groups[name]] = model.get(groups[name], 0.0) + power
    laser = spec["laser"]
    bits = [f"vb{bit} b{bit} 0 {corner.vdd * (code >> bit & 1):g}" for bit in range(biasdac.BITS)]
    top = [f"vdda vdda 0 {corner.vdd:g}", f"vddo vddo 0 {corner.vdd:g}", f"vlas vlas 0 {corner.vdd:g}",
           f"iref vdda iref dc {spec['bias']['iref_ua']:g}u", "vlaser vlas anode 0", "dlaser anode lk laser",
           f"rlaser lk out {laser['series_ohm']:g}", f"cpad out 0 {laser['output_capacitance_pf']:g}p",
           f".model laser d is={laser['saturation_a']:g} n={laser['emission']:g}",
           f"vin drive 0 dc 0 ac 1", f"vcm cm 0 {spec['transfer']['input_common_mode_v']:g}",
           "ep sp cm drive 0 1", "en sn cm drive 0 -1", "rsp sp inp 50", "rsn sn inn 50", "rin inp inn 100", *bits,
           "hsense sense 0 vlaser 1",
           f"xdut inp inn out iref b4 b3 b2 b1 b0 vdda vddo 0 {channel.name}"]
    total, devices = run(kit, corner, [*channel.children(), channel], top, folder, source="vin", pattern=BLOCK_DEVICE)
    simulated = channel_sources(devices, channel)
    simulated.pop("capacitors", None)
    point = f"{kit.name} {corner.name}: lld_channel, code {code}"
    quiet = sum(silent(kit, part.cell, powers, prefix) for part, prefix in
                ((channel.parts[0], "gm."), (channel.parts[1], "dac."), (channel.parts[2], "link.")))
    return rows_of(point, model, simulated) + judged_rows(point, math.sqrt(sum(model.values())), quiet,
                                                          math.sqrt(sum(simulated.values())))


def extracted_dac(kit, signoff, dac_cell, spec, config_corners):
    """The DAC model at the top code against the dac_noise runs of signoff on the extracted cell."""
    netlist = Path(signoff) / "netlists" / "lld_biasdac.spice"
    if not netlist.is_file():
        raise NoiseCheckError(f"no extracted netlist {netlist}; run signoff first")
    roles = dac_roles(netlist.read_text())
    rows = []
    for corner in config_corners:
        path = Path(signoff) / "spec" / "dac_noise" / corner.name / "dac_noise.txt"
        if not path.is_file():
            raise NoiseCheckError(f"no {path}; run signoff first")
        total, devices = read_sources(path)
        simulated = by_role(devices, roles)
        network = noise.dac_noise(kit, corner, dac_cell, TOP, spec)
        powers, groups = network.contributions()
        model = {}
        for name, power in powers.items():
            if groups[name] != "bench":
                model[groups[name]] = model.get(groups[name], 0.0) + power
        point = f"{kit.name} {corner.name}: extracted lld_biasdac, code {TOP}"
        rows += rows_of(point, model, simulated) + judged_rows(point, math.sqrt(sum(powers.values())),
                                                               silent(kit, dac_cell, powers), math.sqrt(total))
    return rows


def report(rows):
    lines = ["Noise model against ngspice .noise (uA rms at the sensed node, 1 kHz to 100 MHz; agreement within "
             f"{AGREEMENT * 100:g} % and never more than {LOW * 100:g} % below)"]
    point = None
    for row in rows:
        if row["point"] != point:
            point = row["point"]
            lines += ["", point, f"  {'source':28} {'model':>8} {'ngspice':>8} {'difference':>11}"]
        difference = row["model_ua"] / row["ngspice_ua"] - 1 if row["ngspice_ua"] > 0 else math.inf
        mark = "" if not row["total"] or row["inside"] is None else ("  inside" if row["inside"] else "  MISS")
        text = f"{difference * 100:+10.1f} %" if math.isfinite(difference) else f"{'not in ngspice':>12}"
        lines.append(f"  {row['source']:28} {row['model_ua']:8.3f} {row['ngspice_ua']:8.3f} {text}{mark}")
    misses = [f"{row['point']}: {row['source']} {row['model_ua']:.3f} uA against {row['ngspice_ua']:.3f} uA"
              for row in rows if row["total"] and row["inside"] is False]
    lines += ["", "The row 'reference in power' adds the two paths of the shared reference in quadrature, as a model "
              "should not; it is printed to show how far that reads low, and is not judged. Where the kit's model "
              "gives a resistor body no thermal noise, the total as the kit models it leaves that noise out and is "
              "the one judged. The switch drivers and the dummies are not in the model: at a static code the "
              "drivers only hold the cascode gates.", "",
              f"Listed misses ({len(misses)}):"] + [f"  {line}" for line in misses]
    return "\n".join(lines) + "\n", misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nemta.checks.noise",
                                     description="the noise model against ngspice .noise at three points")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--design", default="design", help="folder of the kit folders with the sizing")
    parser.add_argument("--signoff", help="signoff build folder for the extracted DAC, such as build/signoff/lld_sky130")
    parser.add_argument("--work", default="build/checks/noise")
    parser.add_argument("--report", help="also write the table to this file")
    options = parser.parse_args(argv)
    try:
        spec = specification.load()
        corner = sweep.corner(options.kit, CORNER)
        gm_sizing = json.loads(gm.sizing_path(options.kit, options.design).read_text())["sizing"]
        dac_cell = biasdac.build(options.kit, biasdac.load_sizing(options.kit, options.design))
        chain = json.loads((Path(options.design) / options.kit / "lld_channel.noise.json").read_text())
        link_cell = bias.cell(options.kit, chain["link"])
        work = Path(options.work) / options.kit
        kit = load_kit(options.kit)
        rows = filtered_mirror(kit, corner, gm_sizing, spec, work / "mirror")
        rows += shared_source(kit, corner, gm_sizing, dac_cell, link_cell, spec, work / "shared")
        whole = channel.cell(options.kit, gm_sizing, biasdac.load_sizing(options.kit, options.design), chain["link"])
        rows += channel_point(kit, corner, whole, gm_sizing, dac_cell, link_cell, spec, work / "channel")
        if options.signoff:
            rows += extracted_dac(kit, options.signoff, dac_cell, spec, sweep.corners(options.kit))
    except (NoiseCheckError, OSError, KeyError, ValueError, SolveError, TableError, NetworkError) as error:
        print(f"nemta.checks.noise: {error}", file=sys.stderr)
        return 1
    text, _ = report(rows)
    publish(text, options.report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
