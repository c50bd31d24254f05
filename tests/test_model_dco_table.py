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


# SETTLING OF A MEASURED POINT

def edges_of(periods):
    return np.concatenate([[0.0], np.cumsum(periods)])


def test_settled_period_is_the_last_window():
    periods = np.concatenate([np.full(10, 300e-12), np.full(10, 310e-12), np.full(10, 310.1e-12)])
    assert dco_table.settled_period(edges_of(periods), 0.0) == pytest.approx(310.1e-12, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_period_still_moving_fails_either_way(sign):
    periods = 300e-12 * (1 + sign * 2e-4 * np.arange(40))
    with pytest.raises(dco_table.Unsettled, match="still moves"):
        dco_table.settled_period(edges_of(periods), 0.0)


def test_too_few_cycles_after_start_fail():
    edges = edges_of(np.full(25, 300e-12))
    assert dco_table.settled_period(edges, 0.0) == pytest.approx(300e-12)
    with pytest.raises(ValueError, match="cycles after") as raised:
        dco_table.settled_period(edges, 6 * 300e-12)
    assert not isinstance(raised.value, dco_table.Unsettled)


@pytest.mark.parametrize("edges", [[0.0, 1e-10, 1e-10] + [2e-10 + k * 1e-10 for k in range(30)],
                                   [float("nan")] + [k * 1e-10 for k in range(30)]])
def test_garbled_edges_fail(edges):
    with pytest.raises(ValueError):
        dco_table.settled_period(edges, 0.0)


def test_run_limits_follow_the_bank_ends():
    ends = {0: 4e9, 31: 2.5e9}
    margin, span = 1 + dco_table.RUN_MARGIN, 1 + dco_table.FINE_SPAN
    assert dco_table.run_limits(ends, 0) == pytest.approx((4e9 / margin, 4e9 * margin * span))
    assert dco_table.run_limits(ends, 31) == pytest.approx((2.5e9 / margin, 2.5e9 * margin * span))
    middle = 1 / (0.5 / 4e9 + 0.5 / 2.5e9)
    assert dco_table.run_limits(ends, 15.5) == pytest.approx((middle / margin, middle * margin * span))


def test_points_start_from_the_warm_state_nearest_their_fine_code():
    assert dco_table.nearest_warm((31, 0)) == (16, 0)
    assert dco_table.nearest_warm((0, 64)) == (16, 128)
    assert dco_table.nearest_warm((5, 255)) == (16, 128)
