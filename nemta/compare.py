import argparse
import concurrent.futures
import json
import sys
from pathlib import Path

import numpy as np

from . import kits, predict
from .checks import publish
from .spec import limits, load, row_limit
from .tables import sweep

POINTS = {"sky130": ("tt", "slow_hot", "slow_cold"), "sg13g2": ("tt",)}
GAIN_AGREEMENT = 3.0
INL_AGREEMENT = 0.2
SPAN_TOLERANCE = 5.0
SPREAD_BOUND = (0.55, 1.50)
MISMATCH_SAMPLES = 20
# node voltages written by the bench, in this order after the laser current
NODES = ("out", "s1", "s2", "m2d", "top", "sa", "sb", "da", "db", "cm", "vcmr", "rs", "vlv")


class CompareError(RuntimeError):
    pass


def deck(kit, corner, netlist, spec, code, seed=None):
    transfer = spec["transfer"]
    laser = spec["laser"]
    low, high = transfer["input_min_mv"] * 1e-3, transfer["input_max_mv"] * 1e-3
    step = (high - low) / (transfer["points"] - 1)
    probes = " ".join(["i(vlaser)"] + [f"v(x1.{node})" if node != "out" else "v(out)" for node in NODES])
    lines = [f"* nemta transfer of lld_gm: {kit['name']} at {corner.name}, bias code {code}",
             *sweep.model_lines(kit, corner, mismatch=seed is not None), f".temp {corner.temp}", netlist,
             *([f".option seed={seed}"] if seed is not None else []),
             f"vdda vdda 0 {corner.vdd:g}", f"vddo vddo 0 {corner.vdd:g}", f"vlas vlas 0 {corner.vdd:g}",
             f"iref 0 iref {spec['bias']['iref_ua']:g}u",
             f"vcm cm 0 {transfer['input_common_mode_v']:g}", "vdiff diff 0 0",
             "einp inp cm diff 0 0.5", "einn inn cm diff 0 -0.5",
             "vlaser vlas anode 0", "dlaser anode cathode laser", f"rlaser cathode out {laser['series_ohm']:g}",
             f".model laser d(is={laser['saturation_a']:g} n={laser['emission']:g})",
             f"idac out 0 {predict.dac_current(spec, code):g}",
             f"cout out 0 {laser['output_capacitance_pf']:g}p",
             "x1 inp inn out iref vdda vddo 0 lld_gm",
             # In HSPICE compatibility mode every point is solved from the initial guess, and node damping
             # keeps the filtered lines off the res_xhigh_po model's negative resistance (doc/channel.rst).
             ".option nodedamping",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"dc vdiff {low:g} {high + step / 2:g} {step:g}", f"wrdata transfer.txt {probes}",
             "echo nemta transfer done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(kit_name, corner_name, code, netlist, folder, seed=None):
    kit = kits.load(kit_name)
    spec = load()
    corner = sweep.corner(kit_name, corner_name)
    text = deck(kit, corner, netlist, spec, code, seed)
    sweep.run_deck(kit, text, folder, "transfer", "nemta transfer done", minutes=10)
    count = spec["transfer"]["points"]
    rows = sweep._blocks(Path(folder) / "transfer.txt", 2 + len(NODES), count)
    vin = rows[:, 0]
    laser = rows[:, 1]
    nodes = {name: rows[:, 2 + index] for index, name in enumerate(NODES)}
    current = laser - predict.dac_current(spec, code)
    return {"vin": vin.tolist(), "current": current.tolist(), "nodes": {name: values.tolist() for name, values in nodes.items()},
            "vdd": corner.vdd}


def figures(vin, current, nodes, vdd):
    """Gain, span, INL and the three output-stage margins of one simulated sweep."""
    vin, current = np.asarray(vin, dtype=float), np.asarray(current, dtype=float)
    nodes = {name: np.asarray(values, dtype=float) for name, values in nodes.items()}
    _, gain = predict.deviation(vin, current)
    return {
        "gain_ms": gain * 1e3, "span_ma": (current[-1] - current[0]) * 1e3, "inl_pct": predict.inl_pct(vin, current),
        "tail_v": float(min(nodes["s1"].min(), nodes["s2"].min())),
        "m1_v": float((nodes["out"] - nodes["s1"]).min()),
        "load_v": float(vdd - max(nodes["da"].max(), nodes["db"].max())),
        "loop_mv": float(np.max(np.abs(nodes["rs"] - nodes["vlv"])) * 1e3),
    }


def prediction(record, corner, code):
    entry = record["corners"][corner]["codes"][str(code)]
    lowest = entry["lowest_v"]
    return {"gain_ms": entry["gain_ms"], "span_ma": entry["span_ma"], "inl_pct": entry["inl_terms_pct"],
            "inl_chain_pct": entry["inl_chain_pct"], "tail_v": lowest["output_tail_v"], "m1_v": lowest["m1_v"],
            "load_v": lowest["load_v"], "loop_mv": abs(record["corners"][corner]["bias"]["level_error"]) * 1e3}


def _job(arguments):
    return simulate(*arguments)


def spread(vin, nominal, samples):
    """Three sigma of the samples' deviation curves about their mean, largest over the input, in % of
    the nominal span; and the samples' INL."""
    vin = np.asarray(vin, dtype=float)
    if len(samples) < 2:
        raise CompareError("a spread needs at least two samples")
    curves = np.array([predict.deviation(vin, np.asarray(current, dtype=float))[0] for current in samples])
    span = abs(nominal[-1] - nominal[0])
    sigma = np.std(curves, axis=0, ddof=1)
    return float(3 * np.max(sigma) / span * 100), [predict.inl_pct(vin, np.asarray(current)) for current in samples]


def within_bound(ratio):
    """The plan's bound for 20 samples: sample sigma within 0.55 to 1.50 times the predicted sigma."""
    return SPREAD_BOUND[0] <= ratio <= SPREAD_BOUND[1]


def montecarlo(kit_names, design, work, workers=1, samples=MISMATCH_SAMPLES, code=0):
    """Mismatch samples of the sized transconductor at tt against the predicted mismatch term."""
    jobs, records = [], {}
    for kit_name in kit_names:
        folder = Path(design) / kit_name
        records[kit_name] = json.loads((folder / "lld_gm.sizing.json").read_text())
        netlist = (folder / "lld_gm.spice").read_text()
        for seed in range(1, samples + 1):
            jobs.append((kit_name, "tt", code, netlist, str(Path(work) / kit_name / f"mismatch_{seed}"), seed))
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(_job, jobs))
    rows = []
    for kit_name in kit_names:
        found = [result for job, result in zip(jobs, results) if job[0] == kit_name]
        predicted = records[kit_name]["corners"]["tt"]["codes"][str(code)]
        nominal = np.array(predicted["current_ma"]) * 1e-3
        term, inl = spread(found[0]["vin"], nominal, [result["current"] for result in found])
        rows.append({"kit": kit_name, "samples": len(found), "model": predicted["mismatch_pct"], "ngspice": term,
                     "inl": (min(inl), max(inl)), "nominal": predicted["inl_chain_pct"]})
    return rows


def spread_table(rows):
    lines = [f"Mismatch term at tt, code 0: three sigma of the deviation over {rows[0]['samples'] if rows else 0} samples "
             "(% of full scale), and the samples' INL",
             f"{'kit':7} {'model':>7} {'ngspice':>8} {'ratio':>6} {'INL min':>8} {'INL max':>8}"]
    listed = []
    for row in rows:
        ratio = row["ngspice"] / row["model"]
        lines.append(f"{row['kit']:7} {row['model']:7.3f} {row['ngspice']:8.3f} {ratio:6.2f} {row['inl'][0]:8.3f} {row['inl'][1]:8.3f}")
        if not within_bound(ratio):
            listed.append(f"{row['kit']} tt: mismatch spread {ratio:.2f} times the predicted, outside "
                          f"{SPREAD_BOUND[0]:g} to {SPREAD_BOUND[1]:g}")
        limit = inl_limit(row["kit"])
        if row["inl"][1] > limit:
            listed.append(f"{row['kit']} tt: a mismatch sample reaches INL {row['inl'][1]:.3f} %, above {limit:g} %")
    return lines, listed


def compare(kit_names, design, work, workers=1):
    """Predicted against simulated figures at the comparison points of each kit, a row each."""
    spec = load()
    jobs, records = [], {}
    for kit_name in kit_names:
        if kit_name not in POINTS:
            raise CompareError(f"unknown kit {kit_name!r} (known: {', '.join(POINTS)})")
        folder = Path(design) / kit_name
        sizing, netlist = folder / "lld_gm.sizing.json", folder / "lld_gm.spice"
        for path in (sizing, netlist):
            if not path.is_file():
                raise CompareError(f"no {path}; run python3 -m nemta.size first")
        records[kit_name] = json.loads(sizing.read_text())
        for corner in POINTS[kit_name]:
            if corner not in records[kit_name]["corners"]:
                raise CompareError(f"{sizing} has no prediction at {corner}")
            for code in spec["bias"]["codes"]:
                jobs.append((kit_name, corner, code, netlist.read_text(), str(Path(work) / kit_name / f"{corner}_{code}")))
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        simulated = list(pool.map(_job, jobs))
    rows = []
    for (kit_name, corner, code, _, _), result in zip(jobs, simulated):
        rows.append({"kit": kit_name, "corner": corner, "code": code,
                     "model": prediction(records[kit_name], corner, code),
                     "ngspice": figures(result["vin"], result["current"], result["nodes"], result["vdd"])})
    return rows, spec


def inl_limit(kit_name):
    return row_limit(limits(kit_name), "inl")


def disagreements(model, simulated):
    """Gain and INL of a prediction outside their agreement with a simulation."""
    found = []
    gain = (model["gain_ms"] / simulated["gain_ms"] - 1) * 100
    if abs(gain) > GAIN_AGREEMENT:
        found.append(f"gain differs by {gain:+.2f} % (agreement {GAIN_AGREEMENT:g} %)")
    inl = model["inl_pct"] - simulated["inl_pct"]
    if abs(inl) > INL_AGREEMENT:
        found.append(f"INL differs by {inl:+.3f} % of full scale (agreement {INL_AGREEMENT:g} %)")
    return found


def misses(row, spec):
    """What the row leaves unmet: agreement of gain and INL, the signed span and the INL limit."""
    model, simulated = row["model"], row["ngspice"]
    found = disagreements(model, simulated)
    span = spec["transfer"]["span_ma"]
    if abs(simulated["span_ma"] / span - 1) * 100 > SPAN_TOLERANCE:
        found.append(f"span {simulated['span_ma']:+.3f} mA is outside {span:g} mA within {SPAN_TOLERANCE:g} %")
    limit = inl_limit(row["kit"])
    if simulated["inl_pct"] > limit:
        found.append(f"INL {simulated['inl_pct']:.3f} % is above {limit:g} %")
    return found


def table(rows, spec, spreads=()):
    lines = ["Transconductor: prediction from the tables against an ngspice DC sweep of design/<kit>/lld_gm.spice",
             "(INL in % of full scale; the prediction's INL is the sum of its four systematic terms, 'chain' is the",
             " deviation of the whole predicted transfer; margins are the lowest VDS over the sweep in V)",
             f"{'kit':7} {'corner':10} {'code':>4} {'quantity':9} {'model':>9} {'ngspice':>9} {'diff':>9}"]
    units = {"gain_ms": ("gain mS", "{:+.2f} %", lambda m, s: (m / s - 1) * 100),
             "span_ma": ("span mA", "{:+.2f} %", lambda m, s: (m / s - 1) * 100),
             "inl_pct": ("INL %", "{:+.3f}", lambda m, s: m - s),
             "tail_v": ("tail V", "{:+.0f} mV", lambda m, s: (m - s) * 1e3),
             "m1_v": ("M1 V", "{:+.0f} mV", lambda m, s: (m - s) * 1e3),
             "load_v": ("load V", "{:+.0f} mV", lambda m, s: (m - s) * 1e3),
             "loop_mv": ("loop mV", "{:+.2f} mV", lambda m, s: m - s)}
    for row in rows:
        for key, (label, form, difference) in units.items():
            model, simulated = row["model"][key], row["ngspice"][key]
            lines.append(f"{row['kit']:7} {row['corner']:10} {row['code']:4d} {label:9} {model:9.4f} {simulated:9.4f} "
                         f"{form.format(difference(model, simulated)):>9}")
        lines.append(f"{row['kit']:7} {row['corner']:10} {row['code']:4d} {'INL chain':9} {row['model']['inl_chain_pct']:9.4f} "
                     f"{row['ngspice']['inl_pct']:9.4f} {row['model']['inl_chain_pct'] - row['ngspice']['inl_pct']:+9.3f}")
    listed = [f"{row['kit']} {row['corner']} code {row['code']}: {miss}" for row in rows for miss in misses(row, spec)]
    if spreads:
        more_lines, more = spread_table(spreads)
        lines += [""] + more_lines
        listed += more
    lines += ["", f"Listed misses ({len(listed)}):"] + [f"  {line}" for line in listed]
    return "\n".join(lines) + "\n", listed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nemta.compare",
                                     description="sweep the sized transconductor in ngspice and set it beside the prediction")
    parser.add_argument("kits", nargs="+")
    parser.add_argument("--design", default="build/design")
    parser.add_argument("--work", default="build/compare")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--samples", type=int, default=MISMATCH_SAMPLES, help="mismatch samples at tt (0: none)")
    parser.add_argument("--report", help="also write the table to this file")
    options = parser.parse_args(argv)
    if options.workers < 1:
        parser.error("--workers must be at least 1")
    try:
        rows, spec = compare(options.kits, options.design, options.work, options.workers)
        spreads = montecarlo(options.kits, options.design, options.work, options.workers, options.samples) if options.samples else []
    except (CompareError, sweep.SweepError, kits.KitError) as error:
        print(f"nemta.compare: {error}", file=sys.stderr)
        return 1
    text, _ = table(rows, spec, spreads)
    publish(text, options.report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
