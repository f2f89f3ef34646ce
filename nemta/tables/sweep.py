import dataclasses
import itertools
import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from .. import kits

ROOT = Path(__file__).resolve().parents[2]
WIDTH = 10.0
VGS = tuple(round(0.025 * step, 3) for step in range(133))
VDS = (0.1, 0.3, 0.5, 0.75, 1.0, 1.65, 3.3)
VSB = (0.0, 0.4, 0.8, 1.2, 2.0, 2.8)
FREQUENCIES = (1.0, 1e3, 1e4, 1e5, 1e6, 1e7, 1e8)
AC_FREQUENCY = 1e6
SMALL_SIGNAL = ("id", "gm", "gds", "gmb", "cgg", "cgd")

# the plan's crossings; signoff/lld_sky130.toml runs the same two in CI
CROSSINGS = (
    {"name": "slow_cold", "process": "ss", "vdd": 3.0, "temp": -40},
    {"name": "fast_hot_low", "process": "ff", "vdd": 3.0, "temp": 85},
)

MONTE_CARLO = {"areas": ((1.0, 1.0), (4.0, 2.0), (16.0, 4.0)), "pairs": 100, "seed": 1,
               "vds": 0.1, "current": 100e-9, "vgs_beta": 3.0, "step": 0.01}


class SweepError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def corners(kit_name, root=ROOT):
    """The CI corners of the locked limits, then the plan's crossings."""
    path = Path(root) / "signoff" / f"lld_{kit_name}.limits.toml"
    if not path.is_file():
        raise SweepError(f"no limits file {path} for kit {kit_name}")
    with path.open("rb") as stream:
        entries = tomllib.load(stream).get("corner", [])
    if not entries:
        raise SweepError(f"{path} names no corner")
    found = []
    for entry in [*entries, *CROSSINGS]:
        known = {field.name for field in dataclasses.fields(Corner)}
        found.append(Corner(**{key: value for key, value in entry.items() if key in known}))
    names = [corner.name for corner in found]
    if len(set(names)) != len(names):
        raise SweepError(f"corner names repeat for kit {kit_name}: {names}")
    return found


def corner(kit_name, name, root=ROOT):
    for entry in corners(kit_name, root):
        if entry.name == name:
            return entry
    raise SweepError(f"kit {kit_name} has no corner {name!r}")


def device_entry(kit, device):
    entry = kit["device"].get(device)
    if not entry or "polarity" not in entry:
        raise SweepError(f"kit {kit['name']} has no tabulated device {device!r}")
    return entry


def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise SweepError("ngspice is not on PATH") from None
    found = re.search(r"ngspice-(\S+)", done.stdout)
    if not found:
        raise SweepError(f"ngspice -v printed no version: {done.stdout[:200]!r}")
    return f"ngspice-{found[1]}"


def spiceinit(kit):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [kits.expand(line) for line in kit.get("spice", {}).get("init", [])]
    return "\n".join(lines) + "\n"


def model_lines(kit, corner, mismatch=False):
    spice = kit["spice"]
    fields = dict(model_library=kit.get("model_library", ""), process=corner.process, res=corner.res, cap=corner.cap, hbt=corner.hbt,
                  mismatch=spice["mismatch"] if mismatch else "")
    swap = spice.get("passives")
    if swap and (corner.res, corner.cap) != ("typ", "typ"):
        return _swapped_section(kit, swap, fields)
    return [kits.expand(line.format(**fields)) for line in spice["models"]]


def _section(path, name):
    """The cards of one section of a model library, with the sections it calls written out."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no model library {path}")
    found = re.search(rf"^\.lib\s+{re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M | re.I)
    if not found:
        raise SweepError(f"{path} has no section {name}")
    for line in found[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.lower().startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.lower().startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def _swapped_section(kit, swap, fields):
    # the kit pairs its passive corners with typical transistors only, so the passive files are
    # swapped into the process section
    library = kits.expand(swap["library"].format(**fields))
    section = swap["section"].format(**fields)
    text = "\n".join(_section(library, section))
    for old, new in swap["replace"]:
        if old not in text:
            raise SweepError(f"section {section} of {library} names no {old} to replace")
        text = text.replace(old, new.format(**fields))
    return text.splitlines()


def mosfet(kit, device, length, width):
    entry = device_entry(kit, device)
    edge = float(entry.get("diffusion", 0.0))
    return kit["spice"]["mosfet"].format(model=entry["model"], l=f"{length:.6g}", w=f"{width:.6g}",
                                         ad=f"{width * edge:.6g}", pd=f"{2 * (width + edge):.6g}")


def _sign(kit, device):
    return 1.0 if device_entry(kit, device)["polarity"] == "n" else -1.0


def bias_deck(kit, device, corner, biases, vgs):
    """Every bias (L, VDS, VSB) as its own device; the control loop steps VGS and writes
    the operating point, three AC runs (gate, drain, bulk) and the drain noise."""
    sign = _sign(kit, device)
    drains = sorted({bias[1] for bias in biases})
    bodies = sorted({bias[2] for bias in biases})
    noise_vector = device_entry(kit, device)["noise"]
    lines = [f"* nemta table sweep: {kit['name']} {device} at {corner.name}", *model_lines(kit, corner),
             f".temp {corner.temp}", "vg g 0 dc 0 ac 0"]
    lines += [f"vd{j} d{j} 0 dc {sign * value:.6g} ac 0" for j, value in enumerate(drains)]
    lines += [f"vb{m} b{m} 0 dc {-sign * value:.6g} ac 0" for m, value in enumerate(bodies)]
    for k, (length, vds, vsb) in enumerate(biases):
        lines += [f"vi{k} d{drains.index(vds)} dr{k} 0", f"vj{k} g gt{k} 0",
                  f"x{k} dr{k} gt{k} 0 b{bodies.index(vsb)} {mosfet(kit, device, length, WIDTH)}"]
    # the drain currents summed into one noise output, one volt per ampere
    for j in range(len(drains)):
        lines.append(f"hn{j} o{j} {f'o{j + 1}' if j + 1 < len(drains) else 0} vd{j} 1")

    drain_currents = " ".join(f"i(vi{k})" for k in range(len(biases)))
    gate_currents = " ".join(f"i(vj{k})" for k in range(len(biases)))
    noises = " ".join(noise_vector.format(f"x{k}") for k in range(len(biases)))
    drains_ac = [f"@vd{j}[acmag]" for j in range(len(drains))]
    bodies_ac = [f"@vb{m}[acmag]" for m in range(len(bodies))]
    values = " ".join(f"{value:.6g}" for value in vgs)
    low, high = FREQUENCIES[0], FREQUENCIES[-1]
    decades = round(math.log10(high / low))
    lines += [
        ".control", "set wr_singlescale", "set wr_vecnames", "set appendwrite", "set sqrnoise",
        f"compose gates values {values}", "let step = 0", f"while step < {len(vgs)}",
        f"let vgate = {sign:g} * gates[step]", "alter vg dc = vgate",
        "op", f"wrdata op.txt {drain_currents}",
        "alter @vg[acmag] = 1", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        f"wrdata gate.txt {drain_currents} {gate_currents}",
        f"noise v(o0) vg dec 1 {low:g} {high:g} 1", "setplot previous", f"wrdata noise.txt {noises}",
        "alter @vg[acmag] = 0", *[f"alter {name} = 1" for name in drains_ac], f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        f"wrdata drain.txt {drain_currents} {gate_currents}",
        *[f"alter {name} = 0" for name in drains_ac], *[f"alter {name} = 1" for name in bodies_ac],
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}", f"wrdata bulk.txt {drain_currents}",
        *[f"alter {name} = 0" for name in bodies_ac],
        "destroy all", "let step = step + 1", "end", "echo nemta sweep done", ".endc", ".end"]
    return "\n".join(lines) + "\n", decades


def _blocks(path, columns, rows):
    """The numeric rows of a wrdata file, checked for width and count."""
    if not path.is_file():
        raise SweepError(f"ngspice wrote no {path.name}")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or not re.match(r"[-+\d.]", words[0]):
            continue
        if len(words) != columns:
            raise SweepError(f"{path.name} line {number}: {len(words)} columns, expected {columns}")
        try:
            found.append([float(word) for word in words])
        except ValueError:
            raise SweepError(f"{path.name} line {number}: not a number: {line[:80]!r}") from None
    if len(found) != rows:
        raise SweepError(f"{path.name}: {len(found)} rows, expected {rows}")
    return np.array(found)


def run_deck(kit, text, folder, name, marker, minutes=30):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    (folder / ".spiceinit").write_text(spiceinit(kit))
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise SweepError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SweepError(f"ngspice ran past {minutes} minutes on {deck}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                           r"is not available|could not find|unable to open", line, re.I)]
    if done.returncode or errors or marker not in log:
        detail = "; ".join(errors[:3]) or f"exit code {done.returncode}, log ends {log[-300:]!r}"
        raise SweepError(f"ngspice failed on {deck}: {detail}")
    return log


def sweep(kit_name, device, corner, biases, vgs, folder):
    """{quantity: array[bias, vgs]} and noise[bias, vgs, frequency] at the given biases."""
    kit = kits.load(kit_name)
    sign = _sign(kit, device)
    text, decades = bias_deck(kit, device, corner, biases, vgs)
    run_deck(kit, text, folder, "sweep", "nemta sweep done")
    folder = Path(folder)
    count, steps = len(biases), len(vgs)
    spectral = decades + 1

    op = _blocks(folder / "op.txt", 1 + count, steps)[:, 1:]
    gate = _blocks(folder / "gate.txt", 1 + 4 * count, steps)[:, 1:]
    drain = _blocks(folder / "drain.txt", 1 + 4 * count, steps)[:, 1:]
    bulk = _blocks(folder / "bulk.txt", 1 + 2 * count, steps)[:, 1:]
    noise = _blocks(folder / "noise.txt", 1 + count, steps * spectral)
    omega = 2 * math.pi * AC_FREQUENCY

    frequencies = noise[:spectral, 0]
    wanted = [int(np.argmin(abs(np.log10(frequencies) - math.log10(value)))) for value in FREQUENCIES]
    if not np.allclose(frequencies[wanted], FREQUENCIES, rtol=1e-6):
        raise SweepError(f"noise frequencies {frequencies} lack {FREQUENCIES}")
    spectrum = noise[:, 1:].reshape(steps, spectral, count)[:, wanted, :]

    result = {
        "id": sign * op.T,
        "gm": gate[:, 0:2 * count:2].T,
        "cgg": gate[:, 2 * count + 1::2].T / omega,
        "gds": drain[:, 0:2 * count:2].T,
        "cgd": -drain[:, 2 * count + 1::2].T / omega,
        "gmb": bulk[:, 0::2].T,
        "noise": np.transpose(spectrum, (2, 0, 1)),
    }
    return result


def table_grid(kit, device):
    lengths = device_entry(kit, device)["lengths"]
    return tuple(float(value) for value in lengths)


def full_sweep(kit_name, device, corner, folder):
    kit = kits.load(kit_name)
    lengths = table_grid(kit, device)
    biases = list(itertools.product(lengths, VDS, VSB))
    result = sweep(kit_name, device, corner, biases, VGS, folder)
    shape = (len(lengths), len(VDS), len(VSB), len(VGS))
    data = {name: result[name].reshape(shape) for name in SMALL_SIGNAL}
    data["noise"] = result["noise"].reshape(shape + (len(FREQUENCIES),))
    return lengths, data


def mismatch_deck(kit, device, corner, settings):
    sign = _sign(kit, device)
    lines = [f"* nemta pair mismatch: {kit['name']} {device} at {corner.name}", *model_lines(kit, corner, True),
             f".option seed={settings['seed']}", f".temp {corner.temp}", "vg g 0 dc 0",
             f"vd d 0 dc {sign * settings['vds']:.6g}"]
    count = 0
    for width, length in settings["areas"]:
        for _ in range(2 * settings["pairs"]):
            lines += [f"vi{count} d dr{count} 0", f"x{count} dr{count} g 0 0 {mosfet(kit, device, length, width)}"]
            count += 1
    top = max(VGS)
    step = settings["step"]
    currents = " ".join(f"i(vi{k})" for k in range(count))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vg 0 {sign * top:g} {sign * step:g}", f"wrdata mc.txt {currents}",
              "echo nemta mc done", ".endc", ".end"]
    return "\n".join(lines) + "\n", count, round(top / step) + 1


def crossing(values, currents, target):
    """VGS at which a rising current reaches the target, interpolated in log current."""
    above = np.nonzero(currents >= target)[0]
    if not len(above) or above[0] == 0 or currents[above[0] - 1] <= 0:
        raise SweepError(f"the current never crosses {target:g} A from below")
    upper = above[0]
    lower = upper - 1
    share = (math.log(target) - math.log(currents[lower])) / (math.log(currents[upper]) - math.log(currents[lower]))
    return values[lower] + share * (values[upper] - values[lower])


def pelgrom(kit_name, device, corner, folder, settings=MONTE_CARLO):
    """Pair sigmas of threshold and current factor at each area, and the fitted coefficients."""
    kit = kits.load(kit_name)
    sign = _sign(kit, device)
    text, count, points = mismatch_deck(kit, device, corner, settings)
    run_deck(kit, text, folder, "mismatch", "nemta mc done")
    rows = _blocks(Path(folder) / "mc.txt", 1 + count, points)
    gates = sign * rows[:, 0]
    currents = sign * rows[:, 1:].T
    high = int(np.argmin(abs(gates - settings["vgs_beta"])))

    sigma_vt, sigma_beta, index = [], [], 0
    for width, length in settings["areas"]:
        target = settings["current"] * width / length
        block = currents[index:index + 2 * settings["pairs"]]
        index += 2 * settings["pairs"]
        thresholds = np.array([crossing(gates, row, target) for row in block])
        mean = block.mean(axis=0)
        gm_id = np.gradient(np.log(mean), gates)[high]
        at_high = block[:, high]
        delta_vt = thresholds[0::2] - thresholds[1::2]
        delta_i = (at_high[0::2] - at_high[1::2]) / (0.5 * (at_high[0::2] + at_high[1::2]))
        delta_beta = delta_i + gm_id * delta_vt
        sigma_vt.append(float(np.std(delta_vt, ddof=1)))
        sigma_beta.append(float(np.std(delta_beta, ddof=1)))

    inverse = np.array([1 / math.sqrt(width * length) for width, length in settings["areas"]])
    return {
        "mc_width": np.array([area[0] for area in settings["areas"]]),
        "mc_length": np.array([area[1] for area in settings["areas"]]),
        "sigma_dvt": np.array(sigma_vt),
        "sigma_dbeta": np.array(sigma_beta),
        "avt": float(np.dot(sigma_vt, inverse) / np.dot(inverse, inverse)),
        "abeta": float(np.dot(sigma_beta, inverse) / np.dot(inverse, inverse)),
    }
