import math

import pytest

from nemta.checks import noise as check
from nemta.cells import biasdac
from nemta.netlist import subcircuit
from nemta.spec import load, limits
from nemta.models.kit import load as load_kit
from nemta.size_noise import BiasSizer, NoiseSizingError
from nemta.tables import sweep


@pytest.mark.parametrize("model, inside", [
    (1.149, True), (1.151, False),
    (0.901, True), (0.899, False),
    (1.0, True),
])
def test_agreement_just_inside_and_just_past_each_limit(model, inside):
    assert check.verdict(model, 1.0)[1] is inside


@pytest.mark.parametrize("model, simulated", [(1.0, 0.0), (1.0, -1.0), (math.nan, 1.0), (-1.0, 1.0)])
def test_a_comparison_with_nothing_to_compare_fails(model, simulated):
    with pytest.raises(check.NoiseCheckError):
        check.verdict(model, simulated)


def test_a_missing_or_garbled_noise_file_fails(tmp_path):
    with pytest.raises(check.NoiseCheckError):
        check.read_sources(tmp_path / "none.txt")
    path = tmp_path / "noise.txt"
    path.write_text("onoise_total = 1e-12\nonoise_total_r.xdut.x1 = junk\n")
    with pytest.raises(check.NoiseCheckError):
        check.read_sources(path)
    path.write_text("onoise_total.m.xdut.x1.msky = 1e-12\n")
    with pytest.raises(check.NoiseCheckError, match="onoise_total"):
        check.read_sources(path)


def test_device_parts_are_summed_from_the_leaves(tmp_path):
    """A device total that is not the sum of its parts, as the SG13G2 OSDI models print one, is
    replaced by the sum of the parts."""
    path = tmp_path / "noise.txt"
    path.write_text("onoise_total = 3e-12\n"
                    "onoise_total_n.xdut.xm1.nsg13_hv_nmos = 5e-9\n"
                    "onoise_total_n.xdut.xm1.nsg13_hv_nmos_flicker = 1e-12\n"
                    "onoise_total_n.xdut.xm1.nsg13_hv_nmos_idid = 1e-12\n"
                    "onoise_total_n.xdut.xr1.nr1 = 4e-9\n"
                    "onoise_total_n.xdut.xr1.nr1_body thermal noise = 1e-12\n")
    total, devices = check.read_sources(path)
    assert total == 3e-12
    assert devices == {"xm1": pytest.approx(2e-12), "xr1": pytest.approx(1e-12)}


def test_the_dac_roles_follow_the_nets():
    text = "\n".join([
        "X1 VSS__a vg__b u3__c VSS__d sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5",
        "X2 nref__a IREF__b VSS__c VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5",
        "X3 IREF vcas__a nref__b VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5",
        "X4 u3 gc3__x OUT__y VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5",
        "X5 net_1 net_2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=50",
        "X6 nlr VSS VSS sky130_fd_pr__res_high_po_0p69 l=38",
        "X7 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5",
        "R8 a b 0.5",
    ])
    assert check.dac_roles(text) == {"x1": "units", "x2": "reference", "x3": "reference cascode", "x4": "unit cascodes",
                                     "x5": "filter resistor", "x6": "cascode level", "x7": "dummies", "r8": "wiring"}


def test_the_written_dac_netlist_has_a_role_for_every_device():
    roles = check.dac_roles(subcircuit(biasdac.build()))
    assert list(roles.values()).count("reference") == 1
    assert list(roles.values()).count("units") == biasdac.RATIO * (2 ** biasdac.BITS - 1)
    assert list(roles.values()).count("reference cascode") == 1


def test_a_device_the_netlist_lacks_fails():
    with pytest.raises(check.NoiseCheckError, match="x9"):
        check.by_role({"x9": 1e-12}, {"x1": "units"})


# the sizer's steps of the bias chain

@pytest.fixture(scope="module")
def sizer():
    spec = load()
    data = limits("sky130")
    return BiasSizer(load_kit("sky130"), spec, data["corners"], data)


def test_the_dac_unit_just_inside_and_just_past_its_dnl_line(sizer):
    saved = dict(sizer.spec["dac"])
    try:
        # a wide LSB tolerance, so that the DNL line alone decides
        sizer.spec["dac"]["lsb_tolerance_pct"] = 100.0
        found = sizer.choose_unit()
        assert found["size"] == (1.0, 0.5, 1)
        sizer.spec["dac"]["dnl_random"] = found["dnl_3sigma_lsb"] * 1.001
        assert sizer.choose_unit()["size"] == (1.0, 0.5, 1)
        sizer.spec["dac"]["dnl_random"] = found["dnl_3sigma_lsb"] * 0.999
        assert sizer.choose_unit()["size"] != (1.0, 0.5, 1)
        sizer.spec["dac"]["dnl_random"] = 1e-3
        with pytest.raises(NoiseSizingError, match="no unit meets"):
            sizer.choose_unit()
    finally:
        sizer.spec["dac"].clear()
        sizer.spec["dac"].update(saved)


def test_the_dac_unit_just_inside_and_just_past_its_lsb_tolerance(sizer):
    saved = dict(sizer.spec["dac"])
    try:
        found = sizer.choose_unit()
        assert found["size"] == (1.0, 0.75, 1)
        # the reach is the model's LSB error plus four sigma at the corner where it is widest
        reach = {name: abs(entry["lsb_ua"] / 500.0 - 1) * 100 + 4 * entry["sigma_pct"] for name, entry in found["lsb"].items()}
        assert found["lsb_reach_pct"] == pytest.approx(max(reach.values()))
        assert found["lsb_corner"] == max(reach, key=reach.get)
        sizer.spec["dac"]["lsb_tolerance_pct"] = found["lsb_reach_pct"] * 1.001
        assert sizer.choose_unit()["size"] == (1.0, 0.75, 1)
        sizer.spec["dac"]["lsb_tolerance_pct"] = found["lsb_reach_pct"] * 0.999
        assert sizer.choose_unit()["size"] not in ((1.0, 0.5, 1), (1.0, 0.75, 1))
    finally:
        sizer.spec["dac"].clear()
        sizer.spec["dac"].update(saved)


def test_the_filter_corner_is_the_hand_value(sizer):
    corner = sweep.corner("sky130", "tt")
    # one 50 um res_xhigh_po segment and one 30 x 30 um plate at tt, from ngspice (doc/biasdac.rst)
    hand = 1 / (2 * math.pi * 35 * 157.7e3 * 12 * 1.818e-12)
    assert sizer.filter_corner(corner, 35, 12) == pytest.approx(hand, rel=0.01)


# the whole channel's .noise run, device by device

@pytest.fixture(scope="module")
def whole():
    from nemta.cells import channel
    return channel.build("sky130")


def test_channel_devices_fall_into_the_model_sources(whole):
    found = check.channel_sources({"xgm.xm1": 1e-12, "xgm.xmt2a": 2e-12, "xdac.xmnref": 3e-12, "xdac.xmncp": 4e-12,
                                   "xbias.xmpa": 5e-12, "xbias.xrpb_0": 6e-12}, whole)
    assert found == {"output pair": 1e-12, "output tails": 2e-12, "DAC reference": 3e-12, "link copy": 4e-12,
                     "link mirror": 11e-12}


@pytest.mark.parametrize("name", ["xnone.xm1", "xgm.xnothere", "xm1"])
def test_a_channel_device_of_no_block_fails(whole, name):
    with pytest.raises(check.NoiseCheckError, match="names a device"):
        check.channel_sources({name: 1e-12}, whole)
