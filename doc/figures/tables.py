# python3 doc/figures/tables.py  (needs matplotlib)
import math
import sys
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

# nemta from this checkout
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from nemta.tables import TableError, load

DEVICES = (("sky130", "nfet"), ("sky130", "pfet"), ("sg13g2", "nfet"), ("sg13g2", "pfet"))
CORNER = "tt"
VDS = 1.65
VSB = 0.0
GM_ID = 10.0
ON_CURRENT = 1e-10  # A/um, the lower end of the plotted bias range


def node(table, name, value):
    found = np.nonzero(np.isclose(table.axes[name], value, rtol=0, atol=1e-6))[0]
    if len(found) != 1:
        raise TableError(f"{name}={value:g} is not a node of {table.path}")
    return int(found[0])


def spectrum(table, length):
    return np.array([table.lookup("sid_w", L=length, VDS=VDS, VSB=VSB, GM_ID=GM_ID, F=frequency)
                     for frequency in table.axes["F"]])


def plot(kit, device):
    table = load(kit, device, CORNER)
    drain_index, bulk_index = node(table, "VDS", VDS), node(table, "VSB", VSB)
    bar = "|" if device == "pfet" else ""
    figure = Figure(figsize=(9, 7), layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.subplots(2, 2)
    efficiency_axis, gain_axis, transit_axis, noise_axis = axes.flat

    for index, length in enumerate(table.axes["L"]):
        style = {"label": f"L = {length:g} um", "color": f"C{index}"}
        current = table.data["id"][index, drain_index, bulk_index]
        gm = table.data["gm"][index, drain_index, bulk_index]

        # on region only
        on = (current / table.width > ON_CURRENT) & (gm > 0)
        current_density = current[on] / table.width
        efficiency = gm[on] / current[on]
        gain = gm[on] / table.data["gds"][index, drain_index, bulk_index][on]
        transit = gm[on] / (2 * math.pi * table.data["cgg"][index, drain_index, bulk_index][on])

        efficiency_axis.semilogx(current_density, efficiency, **style)
        gain_axis.semilogy(efficiency, gain, **style)
        transit_axis.semilogy(efficiency, transit, **style)

        # noise at fixed gm/ID
        try:
            density = spectrum(table, length)
        except TableError as error:
            print(f"{kit} {device}: L = {length:g} um skipped in the noise panel, "
                  f"gm/ID = {GM_ID:g} 1/V not reached ({error})")
            continue
        positive = density > 0
        if not positive.all():
            print(f"{kit} {device}: L = {length:g} um, {np.count_nonzero(~positive)} noise values "
                  f"at or below zero left out")
        noise_axis.loglog(table.axes["F"][positive], density[positive], marker=".", **style)

    efficiency_axis.set(xlabel=f"{bar}ID{bar}/W (A/um)", ylabel="gm/ID (1/V)", title="gm/ID")
    gain_axis.set(xlabel="gm/ID (1/V)", ylabel="gm/gds", title="intrinsic gain")
    transit_axis.set(xlabel="gm/ID (1/V)", ylabel="fT (Hz)", title="transit frequency gm/(2 pi cgg)")
    noise_axis.set(xlabel="frequency (Hz)", ylabel="drain noise (A^2/Hz per um of width)",
                   title=f"drain noise at gm/ID = {GM_ID:g} 1/V")
    for axis in axes.flat:
        axis.grid(True, which="major", alpha=0.4)
        axis.legend(fontsize="small")

    corner = table.header["corner"]["name"]
    figure.suptitle(f"{kit} {table.header['model']}, corner {corner}, "
                    f"{bar}VDS{bar} = {VDS:g} V, {bar}VSB{bar} = {VSB:g} V")
    path = HERE / f"tables_{kit}_{device}.png"
    figure.savefig(path, dpi=100, pil_kwargs={"optimize": True})
    return path


def main():
    for kit, device in DEVICES:
        path = plot(kit, device)
        print(f"{path.relative_to(HERE.parents[1])}: {path.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
