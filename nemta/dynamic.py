import argparse
import concurrent.futures
import dataclasses
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from . import kits, predict
from .checks import publish
from .spec import SpecError, limits, load, row_limit
from .tables import sweep

ROOT = sweep.ROOT
SETTLE_TARGET_NS = 6.0
SETTLE_AGREEMENT = 0.15
SETTLE_AGREEMENT_NS = 0.5
SUPPLY_AGREEMENT = 0.15
SETTLING = ("t_rise_ns", "t_fall_ns", "t_settle_ns")
SUPPLY = ("gm_ms", "g_vdda_us", "g_vddo_us")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


@dataclasses.dataclass(frozen=True)
class Bench:
    name: str
    deck: str
    post: str
    figures: tuple
    minutes: int


BENCHES = {
    "settle": Bench("settle", "benches/settle.sp", "benches/settle.py", SETTLING, 20),
    "psrr": Bench("psrr", "benches/psrr.sp", "", SUPPLY + ("psrr_db",), 10),
    "overdrive": Bench("overdrive", "benches/overdrive.sp", "benches/overdrive.py",
                       ("t_recover_ns", "t_recover_pos_ns", "t_recover_neg_ns"), 30),
}
LABELS = {"t_rise_ns": "rise ns", "t_fall_ns": "fall ns", "t_settle_ns": "settle ns", "gm_ms": "gm mS",
          "g_vdda_us": "VDDA uS", "g_vddo_us": "VDDO uS", "psrr_db": "PSRR dB"}


class DynamicError(RuntimeError):
    pass


def stand_in(spec):
    """lld_channel as lld_gm with an ideal bias DAC, each bit switched at half the supply."""
    half = "0.5*v(VDDA,VSS)"
    terms = " + ".join(f"{predict.dac_current(spec, 2 ** bit):g}*u(v(B{bit},VSS)-{half})" for bit in range(4, -1, -1))
    return "\n".join([".subckt lld_channel INP INN OUT IREF B4 B3 B2 B1 B0 VDDA VDDO VSS",
                      "x1 INP INN OUT IREF VDDA VDDO VSS lld_gm",
                      f"bdac OUT VSS i={terms}",
                      ".ends lld_channel"])


def bench_body(text, bench, supplied):
    """The bench deck without its title line and its own defaults of the supplied parameters, with
    a marker echoed at the end of its control block."""
    lines = text.splitlines()[1:]
    assignment = re.compile(rf"\s+({'|'.join(map(re.escape, supplied))})\s*=\s*(\{{[^}}]*\}}|'[^']*'|\S+)", re.I)
    body = []
    for line in lines:
        if line.lower().startswith(".param"):
            line = assignment.sub("", line)
            if not line[len(".param"):].strip():
                continue
        body.append(line)
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".endc"]
    if not ends:
        raise DynamicError(f"bench {bench.deck} has no .control block")
    body.insert(ends[-1], f"echo nemta {bench.name} done")
    return body


def deck(kit, corner, netlist, spec, bench, code):
    text = (ROOT / bench.deck).read_text()
    parameters = {"vdd": f"{corner.vdd:g}", "bias_code": str(code)}
    lines = [f"* nemta {bench.name} of the lld_channel stand-in: {kit['name']} at {corner.name}, bias code {code}",
             *sweep.model_lines(kit, corner), f".temp {corner.temp}",
             ".param " + " ".join(f"{name}={value}" for name, value in parameters.items()),
             netlist.rstrip(), stand_in(spec), *bench_body(text, bench, parameters)]
    return "\n".join(lines) + "\n"


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def simulate(kit_name, corner_name, code, bench_name, netlist, folder):
    """The figures of one bench run, from the ngspice log and the bench's post script."""
    kit = kits.load(kit_name)
    bench = BENCHES[bench_name]
    corner = sweep.corner(kit_name, corner_name)
    folder = Path(folder).resolve()
    log = sweep.run_deck(kit, deck(kit, corner, netlist, load(), bench, code), folder, bench.name,
                         f"nemta {bench.name} done", minutes=bench.minutes)
    found = figures(log)
    if bench.post:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
        done = subprocess.run([sys.executable, bench.post, str(folder)], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=300)
        (folder / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode:
            raise DynamicError(f"{bench.post} failed in {folder}: {done.stderr.strip()[-300:]}")
        found |= figures(done.stdout)
    missing = [name for name in bench.figures if name not in found or not math.isfinite(found[name])]
    if missing:
        raise DynamicError(f"{bench.name} in {folder} printed no {', '.join(missing)}")
    return {name: found[name] for name in bench.figures}


def _job(arguments):
    started = time.monotonic()
    try:
        return simulate(*arguments), None, time.monotonic() - started
    except (DynamicError, sweep.SweepError, kits.KitError, SpecError, OSError, subprocess.TimeoutExpired) as error:
        return None, str(error), time.monotonic() - started


def plan(kit_names, design, work, spec):
    """The runs of every kit, longest first, and each kit's sizing record (None where absent)."""
    jobs, records = [], {}
    for kit_name in kit_names:
        folder = Path(design) / kit_name
        netlist = folder / "lld_gm.spice"
        if not netlist.is_file():
            raise DynamicError(f"no {netlist}; run python3 -m nemta.size first")
        sizing = folder / "lld_gm.sizing.json"
        records[kit_name] = json.loads(sizing.read_text()) if sizing.is_file() else None
        text = netlist.read_text()
        points = [("overdrive", "tt")] + [(bench, corner.name) for bench in ("settle", "psrr")
                                          for corner in sweep.corners(kit_name)]
        for bench, corner in points:
            for code in spec["bias"]["codes"]:
                jobs.append((kit_name, corner, code, bench, text, str(Path(work) / kit_name / f"{bench}_{corner}_{code}")))
    return jobs, records


def run(kit_names, design, work, workers=2):
    spec = load()
    jobs, records = plan(kit_names, design, work, spec)
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(_job, jobs))
    rows, failures = {}, []
    for (kit_name, corner, code, bench, _, _), (found, error, _) in zip(jobs, results):
        if error:
            failures.append(f"{kit_name} {bench} {corner} code {code}: {error}")
            continue
        row = rows.setdefault((kit_name, corner, code), {})
        if bench == "overdrive":
            row["overdrive"] = found
        else:
            row.update(found)
    return rows, records, failures, spec, sum(result[2] for result in results)


def bounds(kit_name, spec):
    """The locked limits that the figures are set beside, with the largest supply transconductance
    that the PSRR limit allows at the specified transconductance."""
    data = limits(kit_name)
    psrr = row_limit(data, "psrr", "min")
    return {"settle": row_limit(data, "settling"), "psrr": psrr, "overdrive": row_limit(data, "overdrive"),
            "supply": spec["transfer"]["transconductance_ms"] * 1e3 / 10 ** (psrr / 20)}


def agreement(name, model, simulated):
    """The difference as printed, and whether it lies within the agreement."""
    if name in SETTLING:
        return f"{model - simulated:+.2f} ns", abs(model - simulated) <= max(SETTLE_AGREEMENT * abs(simulated), SETTLE_AGREEMENT_NS)
    ratio = model / simulated - 1 if simulated else math.inf
    return f"{ratio * 100:+.1f} %", abs(ratio) <= SUPPLY_AGREEMENT


def bound_text(name, limit):
    if name in SETTLING:
        return f"<= {limit['settle']:g} ({SETTLE_TARGET_NS:g})"
    if name in ("g_vdda_us", "g_vddo_us"):
        return f"<= {limit['supply']:g}"
    if name == "psrr_db":
        return f">= {limit['psrr']:g}"
    return ""


def over_bounds(name, value, limit):
    if name == "t_settle_ns" and value > limit["settle"]:
        return f"settling {value:.2f} ns is above the limit of {limit['settle']:g} ns"
    if name == "t_settle_ns" and value > SETTLE_TARGET_NS:
        return f"settling {value:.2f} ns is above the schematic target of {SETTLE_TARGET_NS:g} ns"
    if name in ("g_vdda_us", "g_vddo_us") and value > limit["supply"]:
        return f"{LABELS[name]} {value:.3g} is above {limit['supply']:g} uS"
    if name == "psrr_db" and value < limit["psrr"]:
        return f"PSRR {value:.1f} dB is below {limit['psrr']:g} dB"
    return None


def table(rows, records, spec, failures=()):
    lines = ["Channel dynamics: the sized lld_gm with an ideal bias DAC as lld_channel, in ngspice beside the",
             "sizer's prediction (settling from the start of the input edge until within 1 % of the step; supply",
             "figures at 1 MHz; bounds are the limit with the schematic target in brackets, the supply bound is",
             " the PSRR limit below the specified transconductance)",
             f"{'kit':7} {'corner':13} {'code':>4} {'quantity':10} {'model':>9} {'ngspice':>9} {'diff':>9}  bound"]
    listed = []
    kit_names = list(dict.fromkeys(key[0] for key in rows))
    for kit_name in kit_names:
        limit = bounds(kit_name, spec)
        dynamic = (records.get(kit_name) or {}).get("dynamic")
        if dynamic is None:
            listed.append(f"{kit_name}: no prediction (no 'dynamic' entry in lld_gm.sizing.json)")
        for (name, corner, code), found in rows.items():
            if name != kit_name:
                continue
            absent = []
            for key in (*SETTLING, *SUPPLY, "psrr_db"):
                if key not in found:
                    continue
                simulated = found[key]
                model, difference = "-", "-"
                if dynamic is not None and key != "psrr_db":
                    predicted = dynamic.get(corner, {}).get(str(code), {}).get(key)
                    if predicted is None:
                        absent.append(key)
                    else:
                        difference, agrees = agreement(key, predicted, simulated)
                        model = f"{predicted:9.4g}"
                        if not agrees:
                            listed.append(f"{kit_name} {corner} code {code}: {LABELS[key]} predicted {predicted:.4g}, "
                                          f"simulated {simulated:.4g} ({difference})")
                lines.append(f"{kit_name:7} {corner:13} {code:4d} {LABELS[key]:10} {model:>9} {simulated:9.4g} "
                             f"{difference:>9}  {bound_text(key, limit)}".rstrip())
                miss = over_bounds(key, simulated, limit)
                if miss:
                    listed.append(f"{kit_name} {corner} code {code}: {miss}")
            if absent:
                listed.append(f"{kit_name} {corner} code {code}: no prediction of {', '.join(absent)}")
    lines += ["", "Overdrive recovery at tt: from the start of the return edge until within 1 % of the final value, ns",
              f"{'kit':7} {'code':>4} {'+800 mV':>8} {'-800 mV':>8} {'worse':>8}  bound"]
    for (kit_name, corner, code), found in rows.items():
        if "overdrive" not in found:
            continue
        limit = bounds(kit_name, spec)["overdrive"]
        recovery = found["overdrive"]
        lines.append(f"{kit_name:7} {code:4d} {recovery['t_recover_pos_ns']:8.3f} {recovery['t_recover_neg_ns']:8.3f} "
                     f"{recovery['t_recover_ns']:8.3f}  <= {limit:g} (stretch)")
        if recovery["t_recover_ns"] > limit:
            listed.append(f"{kit_name} tt code {code}: overdrive recovery {recovery['t_recover_ns']:.1f} ns is above "
                          f"the stretch bound of {limit:g} ns")
    lines += ["", f"Listed misses ({len(listed)}):"] + [f"  {line}" for line in listed]
    if failures:
        lines += ["", f"Failed runs ({len(failures)}):"] + [f"  {line}" for line in failures]
    return "\n".join(lines) + "\n", listed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nemta.dynamic",
                                     description="simulate the settle, psrr and overdrive benches on the sized transconductor "
                                                 "and set them beside the prediction")
    parser.add_argument("kits", nargs="+")
    parser.add_argument("--design", default="build/design")
    parser.add_argument("--work", default="build/dynamic")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--report", help="also write the table to this file")
    options = parser.parse_args(argv)
    if options.workers < 1:
        parser.error("--workers must be at least 1")
    started = time.monotonic()
    try:
        for kit_name in options.kits:
            limits(kit_name)
        rows, records, failures, spec, busy = run(options.kits, options.design, options.work, options.workers)
        text, _ = table(rows, records, spec, failures)
    except (DynamicError, SpecError, sweep.SweepError, kits.KitError, OSError, json.JSONDecodeError) as error:
        print(f"nemta.dynamic: {error}", file=sys.stderr)
        return 1
    publish(text, options.report)
    print(f"nemta.dynamic: {busy:.0f} s of runs in {time.monotonic() - started:.0f} s with {options.workers} workers",
          file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
