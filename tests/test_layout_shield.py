from types import SimpleNamespace

import klayout.db as db
import pytest

from nemta import kits
from nemta.layout.geometry import box
from nemta.layout.rules import Rules
from nemta.layout.shield import ShieldError, shield_wells, shielded_nets


class Item:
    def __init__(self, outline, well=None, layers=()):
        self.outline = outline
        self.footprint = SimpleNamespace(well=well is not None, layers=set(layers))
        self.well = well

    def net(self, terminal, kit):
        return self.well


@pytest.fixture(scope="module")
def rules():
    return Rules.load("sky130")


def shielded(rules, items, wires, follows, clear=()):
    found = shield_wells(rules, kits.load("sky130"), [items], wires, follows, clear)
    wells = db.Region([polygon for layer, polygon in found if layer == "nwell"])
    markers = db.Region([polygon for layer, polygon in found if layer == "hvi"])
    return wells, markers


def test_quiet_wire_gets_a_joined_well(rules):
    own = Item(box(0, 0, 20000, 20000), "VDDA", {"nwell"})
    sink = Item(box(40000, 20000, 50000, 30000), None, {"diffusion", "tap"})
    quiet = box(25000, 5000, 60000, 5500)
    loud = box(25000, 11000, 60000, 11500)
    wires = [("met4", quiet, "VPG"), ("met4", loud, "SUM")]
    wells, markers = shielded(rules, [own, sink], wires, {"VPG": "VDDA"}, {"SUM"})
    assert wells.count() == 1 and (wells ^ markers).is_empty()
    assert (db.Region(quiet) - wells).is_empty()
    assert wells.interacting(db.Region(own.outline)).count() == 1
    assert (wells & db.Region(loud).sized(rules.length("shield.clearance") - 1)).is_empty()
    assert (wells & db.Region(sink.outline).sized(rules.length("place.mixed") - 1)).is_empty()
    assert wells.space_check(rules.length("shield.space")).is_empty()
    assert wells.width_check(rules.length("shield.width")).is_empty()


def test_well_beyond_reach_is_left_out(rules):
    own = Item(box(0, 0, 20000, 20000), "VDDA", {"nwell"})
    far = rules.length("shield.reach") * 2
    wires = [("met4", box(far, 5000, far + 30000, 5500), "VPG")]
    wells, _ = shielded(rules, [own], wires, {"VPG": "VDDA"})
    assert (wells - db.Region(own.outline)).is_empty()


def test_bad_shield_lists_fail(rules):
    own = Item(box(0, 0, 20000, 20000), "VDDA", {"nwell"})
    wires = [("met4", box(25000, 5000, 60000, 5500), "VPG")]
    with pytest.raises(ShieldError):
        shielded(rules, [own], wires, {"VPG": "VDDA", "VCP": "VDDA"})
    with pytest.raises(ShieldError):
        shielded(rules, [own], wires, {"VPG": "VSS"})
    table = Rules({**rules.table, "shield": {**rules.table["shield"], "cells": {
        "lld_test": {"follow": {"VDDA": ["VPG"], "VSS": ["VPG"]}}}}})
    with pytest.raises(ShieldError):
        shielded_nets(table, "lld_test")


def test_cell_without_list_has_no_shield(rules):
    assert shielded_nets(rules, "lld_nothing") == ({}, set())
    assert shield_wells(rules, {}, [], [], {}) == []
