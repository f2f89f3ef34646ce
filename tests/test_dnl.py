import re
import math

import numpy as np
import pytest

from nemta.models.kit import load as load_kit

from nemta.cells import biasdac
from nemta.checks import dnl

UNITS = biasdac.RATIO * 2 ** np.arange(biasdac.BITS)
SWITCHED = (np.arange(2 ** biasdac.BITS)[:, None] >> np.arange(biasdac.BITS)) & 1
SIGMA_U = 0.03


def codes(rng, sigma_u=SIGMA_U, draws=1):
    """Currents at every code from unit currents of 50 uA with relative errors of sigma_u."""
    groups = np.array([[(1 + sigma_u * rng.standard_normal(count)).sum() for count in UNITS] for _ in range(draws)])
    return 50e-6 * groups @ SWITCHED.T


def write_samples(folder, count=dnl.SAMPLES, seed=3):
    rng = np.random.default_rng(seed)
    for number, currents in enumerate(codes(rng, draws=count), 1):
        path = folder / "spec" / "dac_cell" / f"tt_sample_{number}" / "dac_codes.txt"
        path.parent.mkdir(parents=True)
        path.write_text("".join(f" {code:.10e}  {current:.10e} \n" for code, current in enumerate(currents)))
    return folder


# hand calculations and second simulations

def test_msb_transition_against_hand_calculation():
    """At 15 to 16 all 310 units switch: 150 leave and 160 arrive. Against the endpoint LSB each
    leaving unit weighs (1 + 1/31)/10 and each arriving one (1 - 1/31)/10, which moves the sigma
    by -0.05 % from sigma_u sqrt(310)/10."""
    predicted = dnl.predicted_sigma(SIGMA_U)
    plain = SIGMA_U * math.sqrt(310) / 10
    corrected = SIGMA_U / 10 * math.sqrt(150 * (1 + 1 / 31) ** 2 + 160 * (1 - 1 / 31) ** 2)
    assert len(predicted) == 31
    assert predicted[15] == pytest.approx(corrected, rel=1e-9)
    assert predicted[15] == pytest.approx(plain, rel=0.02)
    assert abs(corrected / plain - 1) < 1e-3
    assert predicted[14] < 0.2 * plain and predicted[16] < 0.2 * plain


def test_prediction_against_monte_carlo():
    rng = np.random.default_rng(11)
    currents = codes(rng, draws=20000)
    currents *= 1 + 0.03 * rng.standard_normal((len(currents), 1))
    lsb = (currents[:, -1:] - currents[:, :1]) / 31
    values = np.diff(currents, axis=1) / lsb - 1
    assert values.std(axis=0, ddof=1) == pytest.approx(dnl.predicted_sigma(SIGMA_U), rel=0.03)


def test_unit_sigma_against_doc():
    """doc/biasdac.rst: gm/ID 2.1 per volt at VDS 0.6 V times 13.3 mV gives 2.8 %."""
    assert dnl.unit_sigma(load_kit("sky130"), 1.0, 0.5, 50e-6, 0.6) == pytest.approx(0.028, rel=0.03)


# the spread bound and the worst transition

@pytest.mark.parametrize("ratio, inside", [(0.549, False), (0.551, True), (1.499, True), (1.501, False)])
def test_bound_either_side_of_each_end(ratio, inside):
    predicted = dnl.predicted_sigma(SIGMA_U)
    draws = np.random.default_rng(5).standard_normal((dnl.SAMPLES, len(predicted)))
    draws = (draws - draws.mean(axis=0)) / draws.std(axis=0, ddof=1)
    rows = dnl.spread(predicted, draws * ratio * predicted)
    assert [row["ratio"] for row in rows] == pytest.approx([ratio] * len(predicted), rel=1e-9)
    assert all(row["inside"] is inside for row in rows)


def test_zero_prediction_fails():
    with pytest.raises(dnl.DnlError):
        dnl.spread([0.01, 0.0], np.ones((dnl.SAMPLES, 2)))


@pytest.mark.parametrize("values, found", [([[0.1, -0.3], [0.2, 0.0]], (0, 2, -0.3)),
                                           ([[0.2, 0.0], [-0.3, 0.1]], (1, 1, -0.3))])
def test_largest_in_both_orders(values, found):
    assert dnl.largest(values) == found


# command

def test_command_on_synthetic_samples(tmp_path, capsys):
    folder = write_samples(tmp_path / "signoff")
    report = tmp_path / "dnl.txt"
    assert dnl.main(["--signoff", str(folder), "--vds", "0.73", "--report", str(report)]) == 0
    text = capsys.readouterr().out
    assert report.read_text() == text
    assert "Listed misses" in text and "15 to 16" in text


def test_command_takes_the_unit_vds_from_the_dac_model(tmp_path, capsys):
    folder = write_samples(tmp_path / "signoff")
    assert dnl.main(["--signoff", str(folder)]) == 0
    text = capsys.readouterr().out
    vds = float(re.search(r"at VDS (\d\.\d+) V", text).group(1))
    assert 0.3 < vds < 1.5 and "Listed misses" in text


def test_missing_folder_fails(tmp_path):
    assert dnl.main(["--signoff", str(tmp_path / "none"), "--vds", "0.73"]) == 1


def test_garbled_sample_fails(tmp_path):
    folder = write_samples(tmp_path)
    path = folder / "spec" / "dac_cell" / "tt_sample_7" / "dac_codes.txt"
    path.write_text(path.read_text().replace("3.0000000000e+00", "three", 1))
    with pytest.raises(dnl.DnlError, match="tt_sample_7"):
        dnl.read_samples(folder)
    assert dnl.main(["--signoff", str(folder), "--vds", "0.73"]) == 1


def test_missing_sample_file_fails(tmp_path):
    folder = write_samples(tmp_path)
    (folder / "spec" / "dac_cell" / "tt_sample_4" / "dac_codes.txt").unlink()
    with pytest.raises(dnl.DnlError, match="tt_sample_4"):
        dnl.read_samples(folder)


@pytest.mark.parametrize("count", [19, 21])
def test_wrong_sample_count_fails(tmp_path, count):
    folder = write_samples(tmp_path, count)
    with pytest.raises(dnl.DnlError, match=f"found {count} samples"):
        dnl.read_samples(folder)
    assert dnl.main(["--signoff", str(folder), "--vds", "0.73"]) == 1


def lsb_rows(lsbs, codes=32):
    return [np.arange(codes) * lsb for lsb in lsbs]


def test_lsb_spread_by_hand():
    # LSBs of 490, 500 and 510 uA: mean 500 uA, sample sigma 10 uA, so 2 %
    found = dnl.lsb_spread(lsb_rows([490e-6, 500e-6, 510e-6]), 2.0)
    assert found["mean_ua"] == pytest.approx(500.0)
    assert (found["least_ua"], found["greatest_ua"]) == pytest.approx((490.0, 510.0))
    assert found["sigma_pct"] == pytest.approx(2.0)
    assert found["ratio"] == pytest.approx(1.0) and found["inside"]


@pytest.mark.parametrize("predicted", [1.0, 4.0])
def test_lsb_spread_off_by_two_is_outside(predicted):
    assert not dnl.lsb_spread(lsb_rows([490e-6, 500e-6, 510e-6]), predicted)["inside"]


@pytest.mark.parametrize("lsbs, predicted", [([500e-6], 2.0), ([490e-6, float("nan")], 2.0), ([490e-6, 510e-6], 0.0)])
def test_lsb_spread_refuses_too_little(lsbs, predicted):
    with pytest.raises(dnl.DnlError):
        dnl.lsb_spread(lsb_rows(lsbs), predicted)
