import pytest

from nemta.layout.geometry import RouteError, band, box, cut_array, cuts_across, pad_size, via_stack
from nemta.layout.rules import RuleError, Rules


@pytest.fixture(scope="module")
def rules():
    return Rules.load("sky130")


def test_lookup(rules):
    assert rules.layer("met3") == (70, 20)
    assert rules.length("via.via1.size") == 150
    assert rules.stack("met1", "met3") == ["via1", "via2"]
    assert rules.stack("met4", "met3") == ["via3"]


def test_missing_key_fails(rules):
    with pytest.raises(RuleError):
        rules.get("via.via9.size")
    with pytest.raises(RuleError):
        rules.layer("metal7")
    with pytest.raises(RuleError):
        rules.via_between("met1", "met4")


def test_garbled_table_fails():
    table = Rules.load("sky130").table
    broken = dict(table, layers=dict(table["layers"], met1=[68]))
    with pytest.raises(RuleError):
        Rules(broken).layer("met1")
    with pytest.raises(RuleError):
        Rules({"grid": 0.005})


def test_unknown_kit_fails():
    with pytest.raises(RuleError):
        Rules.load("nokit")


def test_cuts_fill_the_area_on_grid(rules):
    cuts = cut_array(box(0, 0, 1000, 400), 200, 200, rules.grid)
    assert len(cuts) == 3
    assert all(cut.width() == 200 and cut.left % rules.grid == 0 for cut in cuts)
    assert cut_array(box(0, 0, 150, 400), 200, 200, rules.grid) == []


def test_stack_encloses_every_cut(rules):
    shapes = via_stack(rules, "met1", "met3", box(0, 0, 800, 400))
    layers = {layer for layer, _ in shapes}
    assert {"via1", "via2", "met1", "met2", "met3"} <= layers
    for name in ("via1", "via2"):
        via = rules.via(name)
        cuts = [area for layer, area in shapes if layer == name]
        for metal, key in ((via["below"], "enclose_below"), (via["above"], "enclose_above")):
            pads = [area for layer, area in shapes if layer == metal]
            grown = [cut.enlarged(via[key], via[key]) for cut in cuts]
            assert all(any(pad & area == area for pad in pads) for area in grown)
    assert pad_size(rules, "met2", "met3") == 380


def test_stack_in_too_small_area_fails(rules):
    with pytest.raises(RouteError):
        via_stack(rules, "met2", "met3", box(0, 0, 300, 300))


def test_heavy_current_gets_enough_cuts(rules):
    assert cuts_across(rules, "met2", "met3", 775, 0.775) == 1580
    assert cuts_across(rules, "met2", "met3", 775, 0.05) == 380
    assert band(rules, "met1", "met2", 0.5) == 960


def test_via_without_rating_fails(rules):
    table = dict(rules.table, via=dict(rules.table["via"], via2={key: value for key, value in rules.table["via"]["via2"].items()
                                                                if key != "cut_ma"}))
    with pytest.raises(RuleError):
        cuts_across(Rules(table), "met2", "met3", 775, 0.775)
