import pytest

from nemta.cells import biasdac
from nemta.layout import biasdac as plan
from nemta.layout.__main__ import BuildError, check_plan


def test_floorplan_places_every_device_once():
    cell = biasdac.build()
    rows = [[name for name, _ in line] for line in plan.floorplan(cell)]
    check_plan(cell, rows)


def test_array_follows_the_common_centroid_map():
    cell = biasdac.build()
    rows = plan.array_rows(cell)
    assert len(rows) == len(biasdac.ARRAY) + 2
    assert all(len(line) == len(biasdac.ARRAY[0]) + 2 for line in rows)
    assert all(name.startswith("MUD_") for name in rows[0] + rows[-1] + [line[0] for line in rows])
    for row, text in enumerate(biasdac.ARRAY):
        for column, key in enumerate(text):
            device = cell.device(rows[row + 1][column + 1])
            assert device.nets[0] == ("VDDA" if key == "s" else f"U{key}")


def test_garbled_floorplan_fails():
    cell = biasdac.build()
    rows = [[name for name, _ in line] for line in plan.floorplan(cell)]
    with pytest.raises(BuildError):
        check_plan(cell, rows[:-1])
    with pytest.raises(BuildError):
        check_plan(cell, rows + [[rows[0][0]]])
    with pytest.raises(BuildError):
        check_plan(cell, rows + [["MX99"]])


def test_heavy_nets_carry_their_current():
    cell = biasdac.build()
    current, totals = plan.currents(cell)
    sink = [device for device in cell.grouped("sink_out") if device.nets[0] == "OUT"]
    assert sum(current(device, "d") for device in sink) == pytest.approx(plan.FULL_SCALE_MA)
    assert totals["OUT"] == pytest.approx(plan.FULL_SCALE_MA)
    assert current(sink[0], "g") == 0.0
