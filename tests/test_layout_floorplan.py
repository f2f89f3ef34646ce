import pytest

from nemta.cells import biasdac
from nemta.layout import biasdac as plan
from nemta.layout.__main__ import BuildError, check_plan


def size(name, orientation):
    width = 30.0 if name.startswith("C") else 100.0 if name.startswith("R") else 5.0
    return (3.0, width) if orientation == "R90" else (width, 12.0)


def spacing(left, right):
    return 1.0


def names(cell):
    return [[name for name, _ in line] for line in plan.floorplan(cell, size, spacing)]


def test_floorplan_places_every_device_once():
    cell = biasdac.build()
    check_plan(cell, names(cell))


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
    rows = names(cell)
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
    assert sum(current(device, "d")[0] for device in sink) == pytest.approx(plan.FULL_SCALE_MA)
    assert {current(device, "d")[1] for device in sink} == {-1}
    assert totals["OUT"] == pytest.approx(plan.FULL_SCALE_MA)
    assert current(sink[0], "g") == (0.0, 0)
    switch = cell.grouped("switch")[0]
    assert current(switch, "s")[1] == 0


def test_rows_keep_to_the_width():
    blocks = [[(f"M{block}_{index}", "R0") for index in range(count)] for block, count in enumerate((3, 7, 2))]
    rows = plan._pack(blocks, 40.0, size, spacing)
    assert [len(row) for row in rows] == [6, 6]
    assert all(plan._width(row, size, spacing) <= 40.0 for row in rows)
    assert [entry for row in rows for entry in row] == [entry for block in blocks for entry in block]
