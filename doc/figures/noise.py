# python3 doc/figures/noise.py [design folder, default design]  (needs matplotlib)
import json
import math
import sys
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

HERE = Path(__file__).resolve().parent
KITS = ("sky130", "sg13g2")
CODES = (0, 31)
CORNER = "tt"


def load(path):
    try:
        record = json.loads(path.read_text())
        predictions = {(entry["corner"], entry["code"]): entry for entry in record["predictions"]}
        for entry in predictions.values():
            values = [entry["total_ua"], entry["input_mv"], *entry["sources_ua"].values()]
            if not entry["sources_ua"] or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
                raise ValueError(f"bad values at {entry['corner']}, code {entry['code']}")
        for code in CODES:
            if (CORNER, code) not in predictions:
                raise ValueError(f"no prediction at {CORNER}, code {code}")
        return float(record["limit_mv"]), predictions
    except json.JSONDecodeError as error:
        raise ValueError(f"not JSON ({error})") from None
    except OSError as error:
        raise ValueError(f"cannot read ({error.strerror})") from None
    except (KeyError, TypeError, AttributeError) as error:
        raise ValueError(f"not a channel noise record ({type(error).__name__}: {error})") from None


def panel(axis, predictions, code, limit):
    typical = predictions[CORNER, code]
    worst = max((entry for entry in predictions.values() if entry["code"] == code), key=lambda entry: entry["input_mv"])
    sources = sorted(typical["sources_ua"].items(), key=lambda item: item[1])
    names = [name for name, _ in sources]
    values = [value for _, value in sources]
    corner_values = [worst["sources_ua"].get(name, 0.0) for name in names]
    positions = range(len(names))

    axis.barh(positions, values, height=0.7, color="C0", label=f"{CORNER}")
    axis.scatter(corner_values, positions, marker="|", s=160, linewidths=1.5, color="C3", zorder=3,
                 label=f"{worst['corner']} (worst input-referred)")
    for position, value, corner_value in zip(positions, values, corner_values):
        share = (value / typical["total_ua"]) ** 2 * 100
        axis.text(max(value, corner_value) + 0.02 * max(values), position, f"{value:.3f}  {share:.1f} %",
                  va="center", fontsize="small")

    axis.set_yticks(list(positions), names)
    axis.set_xlim(0, 1.3 * max(values + corner_values))
    axis.set_ylim(-0.7, len(names) - 0.3)
    axis.set_xlabel("output current noise at OUT (uA rms)")
    axis.set_title(f"code {code}: total {typical['total_ua']:.2f} uA, input {typical['input_mv']:.3f} mV at {CORNER}\n"
                   f"worst {worst['input_mv']:.3f} mV at {worst['corner']}, limit {limit:g} mV", fontsize="medium")
    axis.grid(True, axis="x", alpha=0.4)
    axis.legend(loc="lower right", fontsize="small")


def plot(kit, limit, predictions):
    figure = Figure(figsize=(12, 7), layout="constrained")
    FigureCanvasAgg(figure)
    for axis, code in zip(figure.subplots(1, len(CODES)), CODES):
        panel(axis, predictions, code, limit)
    figure.suptitle(f"{kit} channel noise by source (value and share of the total power)")
    path = HERE / f"noise_{kit}.png"
    figure.savefig(path, dpi=100, pil_kwargs={"optimize": True})
    return path


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "design")
    failed = False
    for kit in KITS:
        path = folder / kit / "lld_channel.noise.json"
        try:
            limit, predictions = load(path)
        except ValueError as error:
            print(f"{path}: {error}", file=sys.stderr)
            failed = True
            continue
        written = plot(kit, limit, predictions)
        print(f"{written.relative_to(HERE.parents[1])}: {written.stat().st_size // 1024} kB")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
