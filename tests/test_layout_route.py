from nemta.layout.geometry import box
from nemta.layout.route import Occupancy, side_of


def test_other_net_keeps_spacing():
    occupancy = Occupancy()
    occupancy.add("met3", box(0, 0, 400, 5000), "A")
    assert occupancy.clear("met3", box(800, 0, 1200, 5000), "B", 400)
    assert not occupancy.clear("met3", box(700, 0, 1100, 5000), "B", 400)
    assert not occupancy.clear("met3", box(100, 1000, 500, 2000), "B", 400)


def test_same_net_overlaps_or_keeps_spacing():
    occupancy = Occupancy()
    occupancy.add("met3", box(0, 0, 400, 5000), "A")
    assert occupancy.clear("met3", box(200, 0, 600, 5000), "A", 400)
    assert occupancy.clear("met3", box(400, 0, 800, 5000), "A", 400)
    assert not occupancy.clear("met3", box(450, 0, 850, 5000), "A", 400)


def test_cuts_of_any_net_block():
    occupancy = Occupancy()
    occupancy.add("via3", box(0, 0, 200, 200), "A")
    assert not occupancy.clear("via3", box(300, 0, 500, 200), None, 200)
    assert occupancy.clear("via3", box(400, 0, 600, 200), None, 200)


def test_side_of_pin():
    outline = box(0, 0, 1000, 10000)
    assert side_of(box(0, 9000, 1000, 9500), outline) == "up"
    assert side_of(box(0, 500, 1000, 900), outline) == "down"
    assert side_of(box(0, 4800, 1000, 5200), outline) == ""
