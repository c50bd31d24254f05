import math

import numpy as np
import pytest

from adpll import dco_rise
from adpll.dco_rise import READS_S, EnableRise, fit
from adpll.model import Codes, World
from model_support import flat, params

LOCKED = dict(bias_en=1, en_hb=1, sel=1, fc_sel=0, fc_clear=1)


def reads(f_inf, a, tau):
    return [f_inf * (1 - a * math.exp(-read / tau)) for read in READS_S]


@pytest.mark.parametrize("a, tau", [(0.02, 8e-6), (0.006, 9e-6), (-0.003, 2e-6), (0.01, 40e-6)])
def test_fit_recovers_an_exponential(a, tau):
    rise = fit(READS_S, reads(3.2e9, a, tau))
    assert rise.tau_s == pytest.approx(tau, rel=1e-6)
    assert rise.a == pytest.approx(a, rel=1e-6)
    assert rise.table_s == READS_S[0]


def test_factor_is_one_at_the_table_and_follows_the_reads():
    frequencies = reads(1.85e9, 0.02, 8e-6)
    rise = fit(READS_S, frequencies)
    assert rise.factor(READS_S[0]) == pytest.approx(1.0, abs=1e-12)
    for read, frequency in zip(READS_S, frequencies):
        assert rise.factor(read) == pytest.approx(frequency / frequencies[0], rel=1e-9)
    assert rise.rise(READS_S[0], READS_S[-1]) == pytest.approx(frequencies[-1] / frequencies[0] - 1, rel=1e-9)


def test_fit_of_a_change_done_by_the_second_read():
    rise = fit(READS_S, [2.0e9, 2.001e9, 2.0009e9])
    assert rise.tau_s == pytest.approx((READS_S[1] - READS_S[0]) / 5)
    assert rise.factor(READS_S[-1]) == pytest.approx(2.0009e9 / 2.0e9, rel=1e-9)


def test_fit_of_a_ramp_past_the_linear_limit():
    rise = fit(READS_S, [2.0e9, 2.0001e9, 2.002e9])
    assert rise.tau_s == 1e-3
    assert rise.factor(READS_S[-1]) == pytest.approx(2.002e9 / 2.0e9, rel=1e-9)


def test_fit_of_no_change():
    rise = fit(READS_S, [2.0e9] * 3)
    assert rise.factor(20e-6) == pytest.approx(1.0)


@pytest.mark.parametrize("times, frequencies", [((3e-6, 0.5e-6, 15e-6), (1, 2, 3)), (READS_S, (2e9, 0, 2e9))])
def test_fit_refuses_bad_reads(times, frequencies):
    with pytest.raises(ValueError):
        fit(times, frequencies)


def test_read_frequencies_from_a_sine():
    time = np.arange(0, dco_rise.ENABLE_S + READS_S[-1] + dco_rise.READ_SPAN_S, 10e-12)
    frequency = 3e9
    keep = np.zeros(time.size, dtype=bool)
    for read in READS_S:
        keep |= (time >= dco_rise.ENABLE_S + read) & (time <= dco_rise.ENABLE_S + read + dco_rise.READ_SPAN_S)
    found = dco_rise.read_frequencies(time[keep], np.sin(2 * np.pi * frequency * time[keep]))
    assert found == pytest.approx([frequency] * 3, rel=1e-4)


def test_read_without_edges_fails():
    time = np.linspace(0, 20e-6, 1000)
    with pytest.raises(ValueError):
        dco_rise.read_frequencies(time, np.zeros_like(time))


def step(world, codes, cycles=1):
    for _ in range(cycles):
        world.to_rising()
        world.apply(Codes(**codes))
        world.to_falling()


def test_world_dco_rises_after_each_enable():
    rise = EnableRise(a=0.02, tau_s=8e-6)
    world = World(params(dco={"lb": flat(2e9), "hb": flat(3e9)}, dco_rise={"hb": rise}))
    step(world, LOCKED)
    enabled = world.enabled_since["hb"]
    first = world.frequency
    assert first == pytest.approx(3e9 * rise.factor(0.0))
    step(world, LOCKED, 1500)
    world.to_rising()
    world.apply(Codes(**LOCKED))
    assert world.frequency == pytest.approx(3e9 * rise.factor(world.time - enabled), rel=1e-12)
    assert world.frequency > first * 1.01
    world.to_falling()

    step(world, dict(LOCKED, en_hb=0, en_lb=1, sel=0))
    assert world.enabled_since["hb"] is None
    assert world.frequency == pytest.approx(2e9)
    step(world, LOCKED)
    assert world.frequency == pytest.approx(first, rel=1e-6)


def test_world_band_without_rise_is_settled():
    world = World(params(dco={"lb": flat(2e9), "hb": flat(3e9)}))
    step(world, LOCKED)
    assert world.frequency == pytest.approx(3e9)
