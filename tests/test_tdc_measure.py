import numpy as np
import pytest

from adpll import tdc_measure


def ideal(offset, lsb=25e-12, centre=16):
    """Ideal TDC: code 16 spans -lsb/2 to +lsb/2, and the code falls as div comes later."""
    return np.clip(centre - np.floor(np.asarray(offset) / lsb + 0.5), 0, 32).astype(int)


def sweep(step=2e-12, span=400e-12):
    return np.arange(-span, span + step / 2, step)


# STEP AND CODE AT ZERO

def test_step_of_ideal_line():
    offset = sweep()
    assert tdc_measure.step(offset, ideal(offset)) == pytest.approx(25e-12, rel=0.02)


def test_step_is_not_halved_or_doubled():
    offset = sweep()
    assert tdc_measure.step(offset, ideal(offset, lsb=40e-12)) == pytest.approx(40e-12, rel=0.02)


def test_step_rejects_wrong_sign():
    offset = sweep()
    with pytest.raises(ValueError):
        tdc_measure.step(offset, 32 - ideal(offset))


def test_step_ignores_saturated_codes():
    offset = sweep(span=800e-12)
    assert tdc_measure.step(offset, ideal(offset)) == pytest.approx(25e-12, rel=0.02)


def test_code_at_zero():
    offset = sweep(step=10e-12)
    assert tdc_measure.code_at_zero(offset, ideal(offset)) == 16
    assert tdc_measure.code_at_zero(offset - 30e-12, ideal(offset - 30e-12)) == 16


# MONOTONICITY

def test_no_monotonic_error_on_ideal_line():
    offset = sweep()
    assert tdc_measure.monotonic_errors(offset, ideal(offset)) == 0


def test_one_decrease_counted_in_either_sweep_order():
    offset = np.array([-50e-12, -25e-12, 0.0, 25e-12, 50e-12])
    code = np.array([18, 16, 17, 15, 14])
    assert tdc_measure.monotonic_errors(offset, code) == 1
    assert tdc_measure.monotonic_errors(offset[::-1], code[::-1]) == 1


def test_increase_with_later_div_is_an_error():
    offset = np.array([-20e-12, 0.0, 20e-12])
    assert tdc_measure.monotonic_errors(offset, np.array([14, 16, 18])) == 2


# DNL

def test_dnl_of_ideal_line_is_small():
    offset = sweep(step=1e-12)
    values = tdc_measure.dnl(offset, ideal(offset), 25e-12)
    assert len(values) > 20
    assert max(abs(v) for v in values.values()) < 0.1


def test_dnl_finds_wide_and_narrow_bins_in_both_orders():
    offset = sweep(step=1e-12)
    code = ideal(offset)
    # code 16 made 10 ps wider, taken from code 15
    code[(offset >= 12.5e-12) & (offset < 22.5e-12)] = 16
    values = tdc_measure.dnl(offset, code, 25e-12)
    assert values[16] == pytest.approx(0.4, abs=0.1)
    assert values[15] == pytest.approx(-0.4, abs=0.1)
    backward = tdc_measure.dnl(offset[::-1], code[::-1], 25e-12)
    assert backward[16] == pytest.approx(values[16])


# SAMPLING

def test_ones_at_counts_taps_above_level():
    t = np.linspace(0, 1e-9, 101)
    taps = np.array([np.where(t > k * 0.1e-9, 1.2, 0.0) for k in range(32)])
    assert list(tdc_measure.ones_at(t, taps, [0.25e-9, 0.95e-9], 0.6)) == [3, 10]


def test_offsets_pair_edges_with_sign():
    t = np.linspace(0, 30e-9, 30001)
    ref = np.where((t % 10e-9) > 5e-9, 1.2, 0.0)
    div = np.where(((t - 30e-12) % 10e-9) > 5e-9, 1.2, 0.0)
    offset, _ = tdc_measure.offsets(t, ref, div, 0.6, 2)
    assert offset == pytest.approx([30e-12, 30e-12], abs=2e-12)


# BAD INPUT

def test_garbled_inputs_fail():
    offset = sweep()
    with pytest.raises(ValueError):
        tdc_measure.step(offset[:-1], ideal(offset))
    with pytest.raises(ValueError):
        tdc_measure.step(offset, np.full(offset.size, np.nan))
    with pytest.raises(ValueError):
        tdc_measure.step(offset, ideal(offset) + 40)
    with pytest.raises(ValueError):
        tdc_measure.dnl(offset, ideal(offset), 0.0)
    with pytest.raises(ValueError):
        tdc_measure.ones_at([], [[]], [0.0], 0.6)


def test_sweep_without_codes_fails():
    with pytest.raises(ValueError):
        tdc_measure.step(np.array([]), np.array([]))
    with pytest.raises(ValueError):
        tdc_measure.dnl(np.array([0.0, 1e-12]), np.array([16, 16]), 25e-12)


# LOCK WINDOW

def test_bin_widths_with_fine_points():
    coarse = sweep(step=16e-12)
    fine = np.array([offset + step for offset in coarse for step in (4e-12, 8e-12, 12e-12)])
    offset = np.concatenate([coarse, fine])
    code = ideal(offset)
    code[(offset >= 12.5e-12) & (offset < 22.5e-12)] = 16
    widths = tdc_measure.bin_widths(offset, code)
    assert widths[16][0] == pytest.approx(35e-12, abs=4e-12)
    assert widths[15][0] == pytest.approx(15e-12, abs=4e-12)
    assert widths[14][0] == pytest.approx(25e-12, abs=4e-12)
    assert widths[16][1] == pytest.approx(4e-12)
    backward = tdc_measure.bin_widths(offset[::-1], code[::-1])
    assert backward[16] == pytest.approx(widths[16])


def test_fine_offsets_split_each_bracket():
    offset = sweep(step=16e-12)
    points = tdc_measure.fine_offsets(offset, ideal(offset), range(12, 20), 3.5e-12)
    assert points.size == 8 * 4
    edges = tdc_measure.brackets(offset, ideal(offset))
    for level in range(12, 20):
        earlier, later = edges[level]
        inside = np.sort(points[(points > earlier) & (points < later)])
        gaps = np.diff(np.concatenate([[earlier], inside, [later]]))
        assert gaps.max() <= 3.5e-12 + 1e-18


def test_fine_offsets_need_every_level():
    offset = sweep(step=16e-12, span=100e-12)
    with pytest.raises(ValueError):
        tdc_measure.fine_offsets(offset, ideal(offset), range(8, 24), 3.5e-12)
    with pytest.raises(ValueError):
        tdc_measure.fine_offsets(offset, ideal(offset), range(15, 17), 0.0)


# DITHER

def test_dither_of_an_ideal_cell():
    figures = tdc_measure.dither_figures(np.arange(16) * 4e-12, 32e-12)
    assert figures["step_ps"] == pytest.approx(4.0)
    assert figures["step_lsb"] == pytest.approx(0.125)
    assert figures["step_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["monotonic_errors"] == 0
    assert figures["span_steps"] == pytest.approx(2.0)


def test_dither_error_is_the_worst_step_in_both_orders():
    steps = np.full(15, 4e-12)
    steps[3], steps[10] = 4.4e-12, 3.2e-12
    figures = tdc_measure.dither_figures(np.concatenate([[0.0], np.cumsum(steps)]), 32e-12)
    assert figures["step_error_pct"] == pytest.approx(20.0)
    steps[3], steps[10] = 3.2e-12, 4.4e-12
    figures = tdc_measure.dither_figures(np.concatenate([[0.0], np.cumsum(steps)]), 32e-12)
    assert figures["step_error_pct"] == pytest.approx(20.0)


def test_dither_in_the_wrong_direction():
    figures = tdc_measure.dither_figures(-np.arange(16) * 4e-12, 32e-12)
    assert figures["monotonic_errors"] == 15
    assert figures["step_error_pct"] == pytest.approx(200.0)


def test_garbled_dither_fails():
    with pytest.raises(ValueError):
        tdc_measure.dither_figures(np.arange(15) * 4e-12, 32e-12)
    with pytest.raises(ValueError):
        tdc_measure.dither_figures(np.full(16, np.nan), 32e-12)
    with pytest.raises(ValueError):
        tdc_measure.dither_figures(np.arange(16) * 4e-12 + 1e-12, 32e-12)
    with pytest.raises(ValueError):
        tdc_measure.dither_figures(np.arange(16) * 4e-12, 0.0)
