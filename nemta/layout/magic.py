import re
import subprocess
from dataclasses import dataclass
from pathlib import Path


class GeneratorError(RuntimeError):
    pass


@dataclass(frozen=True)
class Variant:
    name: str
    kind: str
    generator: str
    parameters: tuple

    @property
    def values(self):
        return dict(self.parameters)


def _number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".").replace(".", "p").replace("-", "m")


def variant(rules, kit, device):
    """The generator call that draws device, before placement."""
    if device.kind not in kit["device"]:
        raise GeneratorError(f"{device.name}: kind {device.kind} is not in the kit")
    entry = kit["device"][device.kind]
    shape = rules.get(f"device.{device.kind}", None)
    if shape is None:
        raise GeneratorError(f"{device.name}: kind {device.kind} has no layout rules")
    style = shape["class"]
    if style == "mos":
        width = device.w / device.nf if shape.get("per_finger") else device.w
        sizes = {"w": width, "l": device.l, "nf": device.nf}
        name = f"{device.kind}_w{_number(width)}_l{_number(device.l)}_nf{device.nf}"
    elif style == "resistor":
        sizes = {"w": float(entry["width"]), "l": device.l}
        name = f"{device.kind}_l{_number(device.l)}"
    elif style == "capacitor":
        sizes = {"w": device.w, "l": device.l}
        name = f"{device.kind}_w{_number(device.w)}_l{_number(device.l)}"
    else:
        raise GeneratorError(f"{device.name}: unknown device class {style}")
    parameters = {**sizes, **shape.get("options", {})}
    return Variant(name, device.kind, entry["generator"], tuple(parameters.items()))


def _tcl(value):
    if isinstance(value, float):
        return f"{value:.4f}".rstrip("0").rstrip(".")
    return str(value)


def script(rules, variants, folder):
    library = rules.get("generator_library")
    lines = ["box values 0 0 0 0"]
    for item in variants:
        words = " ".join(f"{key} {_tcl(value)}" for key, value in item.parameters)
        path = Path(folder) / f"{item.name}.gds"
        lines += [
            f"if {{[catch {{",
            f"    load {item.name}",
            f"    box values 0 0 0 0",
            f"    set parameters [dict merge [{library}::{item.generator}_defaults] {{{words}}}]",
            f"    set parameters [{library}::{item.generator}_check $parameters]",
            f"    puts \"CHECKED {item.name} $parameters\"",
            f"    {library}::{item.generator}_draw $parameters",
            f"    gds write {path}",
            f"}} problem]}} {{ puts \"FAILED {item.name}: $problem\" }}",
        ]
    lines += ["puts \"GENERATED ALL\"", "quit -noprompt", ""]
    return "\n".join(lines)


def _checked(text):
    found = {}
    for name, words in re.findall(r"^CHECKED (\S+) (.*)$", text, re.M):
        tokens = words.split()
        found[name] = {tokens[index]: tokens[index + 1] for index in range(0, len(tokens) - 1, 2)
                       if tokens[index] in ("w", "l", "nf")}
    return found


def generate(rules, variants, folder, timeout=100):
    """Draw every variant with the kit's generators; returns {variant name: GDS path}."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.gds"):
        old.unlink()
    tcl = folder / "devices.tcl"
    tcl.write_text(script(rules, variants, folder))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", rules.magicrc(), str(tcl)]
    try:
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise GeneratorError(f"magic did not run: {error}") from error
    text = run.stdout + run.stderr
    (folder / "devices.log").write_text(text)
    if failed := re.findall(r"^FAILED (.*)$", text, re.M):
        raise GeneratorError("magic failed on " + "; ".join(failed))
    # the generators report a size they cannot draw on stderr and go on
    if complaints := [line for line in run.stderr.splitlines() if re.search(r"(?i)\berror\b|must be|cannot", line)]:
        raise GeneratorError("magic: " + "; ".join(complaints[:4]))
    if "GENERATED ALL" not in text:
        raise GeneratorError(f"magic stopped early, see {folder / 'devices.log'}")
    checked = _checked(text)
    paths = {}
    for item in variants:
        path = folder / f"{item.name}.gds"
        if not path.is_file() or path.stat().st_size < 200:
            raise GeneratorError(f"magic wrote no layout for {item.name}")
        for key, wanted in item.values.items():
            if key in ("w", "l", "nf"):
                got = checked.get(item.name, {}).get(key)
                if got is None or abs(float(got) - float(wanted)) > 1e-6:
                    raise GeneratorError(f"the generator changed {key} of {item.name} from {wanted} to {got}")
        paths[item.name] = path
    return paths
