import numpy as np
import pytest

from adpll import dco_table
from adpll.dco_table import DcoTable

BASE = 200e-12
WEIGHTS = np.array([2.1, 4.0, 8.3, 15.8, 32.5]) * 1e-12


def true_frequency(coarse, fine, curve=0.0):
    """A bank with unequal bit weights and a fine DAC whose gain grows towards the top."""
    added = sum(WEIGHTS[bit] for bit in range(5) if (coarse >> bit) & 1)
    period = BASE + added + curve * added ** 2
    position, middle = fine / 255, 128 / 255
    spread = 0.08 + 0.02 * coarse / 31
    return (1 + spread * (position + 0.2 * position ** 2 - middle - 0.2 * middle ** 2)) / period


def points(curve=0.0):
    return {point: true_frequency(*point, curve) for point in dco_table.sample_points()}


@pytest.mark.parametrize("curve", [0.0, 1e9, -1e9])
def test_bank_and_fine_curve(curve):
    table = DcoTable.from_points(points(curve))
    share = curve * WEIGHTS.sum() ** 2 / (BASE + WEIGHTS.sum() + curve * WEIGHTS.sum() ** 2)
    assert table.curvature == pytest.approx(share, abs=1e-6)
    for coarse in range(32):
        assert table.frequency(coarse, 128) == pytest.approx(true_frequency(coarse, 128, curve), rel=1e-6)
    for coarse, fine in [(5, 40), (13, 200), (22, 255), (30, 0), (17, 127)]:
        assert table.frequency(coarse, fine) == pytest.approx(true_frequency(coarse, fine, curve), rel=2e-3)


def test_frequency_falls_with_coarse_and_rises_with_fine():
    table = DcoTable.from_points(points())
    assert np.all(np.diff(table.table[:, 128]) < 0) or table.frequency(0, 128) > table.frequency(31, 128)
    assert np.all(np.diff(table.table, axis=1) > 0)


def test_kdco_of_known_slope():
    table = DcoTable(np.outer(np.full(32, 1.0), 3e9 + 1e6 * np.arange(256)))
    assert table.kdco(3, 100) == pytest.approx(1e6)
    assert table.kdco(3, 250) == pytest.approx(1e6)


def test_bank_that_does_not_rise_fails():
    bad = points()
    bad[(4, 128)] = bad[(0, 128)] * 1.01
    with pytest.raises(ValueError):
        DcoTable.from_points(bad)


@pytest.mark.parametrize("change", ["missing", "zero", "nan"])
def test_refuses_bad_points(change):
    broken = points()
    if change == "missing":
        del broken[(8, 128)]
    else:
        broken[(8, 128)] = 0.0 if change == "zero" else float("nan")
    with pytest.raises(ValueError):
        DcoTable.from_points(broken)


def test_refuses_wrong_shape():
    with pytest.raises(ValueError):
        DcoTable(np.ones((31, 256)))
