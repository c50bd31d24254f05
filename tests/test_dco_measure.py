import math

import numpy as np

import pytest

from adpll import dco_measure


def band(top, coarse_slope, fine_range, curvature=0.0):
    """f = top / (1 + slope coarse) * (1 + range x + curvature x (x - 1)), x = fine / 255."""
    table = {}
    for coarse, fine in dco_measure.required_points():
        x = fine / 255
        table[(coarse, fine)] = top / (1 + coarse_slope * coarse) * (1 + fine_range * x + curvature * x * (x - 1))
    return table


def test_known_band_figures():
    low = band(2.0e9, 0.02, 0.08)
    high = band(3.0e9, 0.02, 0.08)
    figures = dco_measure.summarize({"lb": low, "hb": high})
    assert figures["lb_max_ghz"] == pytest.approx(2.16)
    assert figures["lb_min_ghz"] == pytest.approx(2.0 / 1.62)
    assert figures["f_low_ghz"] == pytest.approx(2.0 / 1.62)
    assert figures["f_high_ghz"] == pytest.approx(3.24)
    assert figures["hb_min_ghz"] == pytest.approx(3.0 / 1.62)
    assert figures["overlap_mhz"] == pytest.approx(2160 - 3000 / 1.62)
    assert figures["coarse_step_max_pct"] == pytest.approx(2.0)
    assert figures["fine_range_min_pct"] == pytest.approx(8.0)
    assert figures["fine_gain_ratio"] == pytest.approx(1.0)
    # the neighbouring overlap is least between coarse 30 and 31 of the low band
    expected = 2.0e9 * (1.08 / 1.62 - 1 / 1.60) / 1e6
    assert figures["step_overlap_mhz"] == pytest.approx(expected)
    assert figures["fine_min_step_mhz"] == pytest.approx(2.0e9 / 1.62 * 0.08 / 255 / 1e6)


def test_hole_between_coarse_codes_is_negative():
    table = band(3.0e9, 0.03, 0.02)
    assert dco_measure.step_overlap_hz(table) == pytest.approx(3.0e9 * (1.02 / 1.03 - 1))
    assert dco_measure.step_overlap_hz(table) < 0


def test_frequency_falling_with_fine_code_fails_the_range():
    table = band(3.0e9, 0.02, -0.05)
    assert dco_measure.fine_range_pct(table) == pytest.approx(-5.0)
    assert dco_measure.fine_min_step_hz(table) < 0


def test_carry_glitch_is_found():
    table = band(3.0e9, 0.02, 0.08)
    table[(15, 128)] = table[(15, 127)] - 1.0e6
    assert dco_measure.fine_min_step_hz(table) == pytest.approx(-1.0e6)


def test_fine_gain_curvature():
    table = band(3.0e9, 0.02, 0.08, curvature=-0.02)
    f = {fine: 1 + 0.08 * (fine / 255) - 0.02 * (fine / 255) * (fine / 255 - 1) for fine in (64, 192, 255)}
    expected = ((f[255] - f[192]) / 63) / ((f[192] - f[64]) / 128)
    assert dco_measure.fine_gain_ratio(table) == pytest.approx(expected)
    assert expected < 0.9


def test_worst_is_picked_in_both_orders():
    steep = band(3.0e9, 0.03, 0.10, curvature=-0.03)
    gentle = band(2.0e9, 0.01, 0.06)
    for low, high in ((steep, gentle), (gentle, steep)):
        figures = dco_measure.summarize({"lb": low, "hb": high})
        assert figures["coarse_step_max_pct"] == pytest.approx(3.0)
        assert figures["fine_range_min_pct"] == pytest.approx(6.0)
        assert figures["fine_gain_ratio"] == pytest.approx(dco_measure.fine_gain_ratio(steep))
        assert figures["step_overlap_mhz"] == pytest.approx(
            min(dco_measure.step_overlap_hz(steep), dco_measure.step_overlap_hz(gentle)) / 1e6)


def test_missing_point_fails():
    table = band(3.0e9, 0.02, 0.08)
    del table[(15, 127)]
    with pytest.raises(ValueError):
        dco_measure.summarize({"lb": band(2.0e9, 0.02, 0.08), "hb": table})


def test_missing_band_fails():
    with pytest.raises(ValueError):
        dco_measure.summarize({"lb": band(2.0e9, 0.02, 0.08)})


@pytest.mark.parametrize("value", [math.nan, 0.0, -1.0e9, None, "2.1e9"])
def test_garbled_value_fails(value):
    table = band(3.0e9, 0.02, 0.08)
    table[(7, 0)] = value
    with pytest.raises(ValueError):
        dco_measure.summarize({"lb": band(2.0e9, 0.02, 0.08), "hb": table})


def ring_wave(frequency, duration, points, swing=0.3, current=2.8e-3):
    time = np.linspace(0.0, duration, points)
    phase = 2 * np.pi * frequency * time
    outp = 1.5 - swing / 2 + swing / 2 * np.sin(phase)
    outn = 1.5 - swing / 2 - swing / 2 * np.sin(phase)
    supply = np.full_like(time, -current)
    return time, outp, outn, supply


def test_oscillation_of_known_wave():
    time, outp, outn, supply = ring_wave(2.5e9, 8e-9, 2001)
    frequency, swing, current = dco_measure.oscillation(time, outp, outn, supply, 0.3e-9, 2, 10, 40, 5e-4)
    assert frequency == pytest.approx(2.5e9, rel=1e-4)
    assert swing == pytest.approx(0.3, rel=1e-3)
    assert current == pytest.approx(2.8e-3)


def test_oscillation_needs_ten_cycles_after_settling():
    time, outp, outn, supply = ring_wave(2.5e9, 4e-9, 2001)
    with pytest.raises(ValueError):
        dco_measure.oscillation(time, outp, outn, supply, 0.3e-9, 2, 10, 40, 5e-4)


def test_oscillation_needs_enough_steps():
    time, outp, outn, supply = ring_wave(2.5e9, 8e-9, 401)
    with pytest.raises(ValueError):
        dco_measure.oscillation(time, outp, outn, supply, 0.3e-9, 2, 10, 40, 5e-4)


def test_dead_ring_fails():
    time = np.linspace(0.0, 8e-9, 2001)
    level = np.full_like(time, 1.5)
    with pytest.raises(ValueError):
        dco_measure.oscillation(time, level, level - 0.3, level * 0, 0.3e-9, 2, 10, 40, 5e-4)


def test_smaller_swing_side_is_reported():
    time, outp, outn, supply = ring_wave(2.5e9, 8e-9, 2001)
    for first, second in ((outp, outn * 0.5 + 0.75), (outp * 0.5 + 0.75, outn)):
        _, swing, _ = dco_measure.oscillation(time, first, second, supply, 0.3e-9, 2, 10, 40, 5e-4)
        assert swing == pytest.approx(0.15, rel=1e-3)


def chirp_wave(periods, points_per_period=80, swing=0.3):
    """Ring outputs whose successive periods are given, with a sine inside each period."""
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    time = np.concatenate([np.linspace(edges[k], edges[k + 1], points_per_period, endpoint=False)
                           for k in range(len(periods))] + [edges[-1:]])
    cycle = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(periods) - 1)
    phase = 2 * np.pi * (time - edges[cycle]) / np.asarray(periods)[cycle]
    outp = 1.5 - swing / 2 + swing / 2 * np.sin(phase)
    outn = 1.5 - swing / 2 - swing / 2 * np.sin(phase)
    return time, outp, outn, np.full_like(time, -2.8e-3)


def test_settled_window_skips_the_start():
    # the period approaches 400 ps from 1% above with a three-cycle time constant
    periods = 400e-12 * (1 + 0.01 * np.exp(-np.arange(30) / 3.0))
    time, outp, outn, supply = chirp_wave(periods)
    frequency, _, _ = dco_measure.oscillation(time, outp, outn, supply, 0.0, 2, 10, 40, 5e-4)
    assert frequency == pytest.approx(1 / 400e-12, rel=2e-4)
    early = 10 / np.sum(periods[2:12])
    assert abs(frequency - early) / early > 1e-3


def test_drifting_ring_is_not_settled():
    periods = 400e-12 * (1 + 1e-4 * np.arange(30))
    time, outp, outn, supply = chirp_wave(periods)
    with pytest.raises(ValueError, match="not settled"):
        dco_measure.oscillation(time, outp, outn, supply, 0.0, 2, 10, 40, 5e-4)
    frequency, _, _ = dco_measure.oscillation(time, outp, outn, supply, 0.0, 2, 10, 40, 2e-3)
    assert frequency == pytest.approx(10 / np.sum(periods[2:12]), rel=1e-6)


def start_wave(step, slope, release=50e-9, period=300e-12, stop=200e-9, threshold=0.6):
    """A ring that steps its period by step at the release and then drifts by slope (s/s)."""
    periods, now = [], 0.0
    while now < stop:
        value = period + (step + slope * (now - release) if now >= release else 0.0)
        periods.append(value)
        now += value
    time, outp, outn, _ = chirp_wave(np.array(periods), points_per_period=40)
    short = np.where(time < release, 2 * threshold, 0.0)
    return time, outp, outn, short


@pytest.mark.parametrize("slope", [0.5e-6, -0.5e-6])
def test_start_up_figures(slope):
    time, outp, outn, short = start_wave(0.3e-12, slope)
    release, change, drift = dco_measure.start_up(time, outp, outn, short, 1e-9, 0.6, 10, 20e-9, 100e-9)
    assert release == pytest.approx(49e-9, abs=0.1e-9)
    assert drift == pytest.approx(slope, rel=0.05)
    assert change == pytest.approx(0.3e-12 / 300e-12, rel=0.1)


def test_start_up_without_release_fails():
    time, outp, outn, short = start_wave(0.0, 0.0)
    with pytest.raises(ValueError, match="never released"):
        dco_measure.start_up(time, outp, outn, short * 0 + 1.2, 1e-9, 0.6, 10, 20e-9, 100e-9)


def test_start_up_run_too_short_fails():
    time, outp, outn, short = start_wave(0.0, 0.0, release=90e-9)
    with pytest.raises(ValueError, match="after the release"):
        dco_measure.start_up(time, outp, outn, short, 1e-9, 0.6, 10, 20e-9, 100e-9)
