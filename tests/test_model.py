import math
import time

import numpy as np
import pytest

from adpll import loop_analysis
from adpll.model import T_REF, BiasSettling, Codes, DeadDco, FlickerFm, Noise, World, tdc_line, tdc_offset
from adpll.fine_step import KINDS, FineSteps
from model_support import T_RES, PiStandIn, closest, flat, params, run

LOCKED = dict(bias_en=1, en_hb=1, sel=1, fc_sel=1, fc_clear=1)


def step(world, codes, cycles=1):
    for _ in range(cycles):
        world.to_rising()
        world.apply(Codes(**codes))
        world.to_falling()


def gate(world, codes, cycles):
    """Counts of one fcount gate of so many cycles, opened and closed on rising CKR edges."""
    step(world, dict(codes, fc_clear=1, fc_gate=0), 2)
    step(world, dict(codes, fc_clear=0, fc_gate=0), 1)
    step(world, dict(codes, fc_clear=0, fc_gate=1), cycles)
    step(world, dict(codes, fc_clear=0, fc_gate=0), 2)
    return world.fc_a, world.fc_b


# DIVIDER
@pytest.mark.parametrize("ratio", [20, 23, 31, 32])
def test_divider_edges_every_n_cycles(ratio):
    frequency = ratio / T_REF * 1.003
    world = World(params(dco={"lb": flat(2e9), "hb": flat(frequency)}))
    codes = dict(LOCKED, pm1=ratio // 4 - 1, s=ratio % 4)
    step(world, codes, 3)
    world.record()
    step(world, dict(codes, restart=0), 12)
    edges = world.arrays()["edges"]
    assert edges.size >= 8
    assert np.allclose(np.diff(edges), ratio / frequency, rtol=0, atol=1e-15)


def test_first_divider_edge_after_retimed_release():
    frequency = 3.2e9
    world = World(params(dco={"lb": flat(2e9), "hb": flat(frequency)}))
    step(world, dict(LOCKED, pm1=7, s=0), 3)
    world.record()
    step(world, dict(LOCKED, pm1=7, s=0, restart=0), 3)
    released = 3 * T_REF + 0.7e-9
    first = world.arrays()["edges"][0]
    # two prescaler edges of 4 DCO cycles, then 32 cycles and the divider delay
    late = first - released - (32 / frequency + 200e-12)
    assert 4 / frequency < late <= 8 / frequency + 1e-15


# FCOUNT
def test_two_phase_count_of_half_period():
    world = World(params(dco={"lb": flat(2e9), "hb": flat(200.5 * 4 / (32 * T_REF))}))
    a, b = gate(world, dict(LOCKED, fc_sel=0, s=0), 32)
    assert a + b == 401
    assert abs(a - b) == 1


@pytest.mark.parametrize("ratio", [20, 27, 31])
def test_calibration_count_follows_swallow_load(ratio):
    frequency = ratio / T_REF
    world = World(params(dco={"lb": flat(2e9), "hb": flat(frequency)}))
    a, b = gate(world, dict(LOCKED, fc_sel=0, pm1=ratio // 4 - 1, s=0), 32)
    assert a + b in (16 * ratio - 1, 16 * ratio, 16 * ratio + 1)
    world = World(params(dco={"lb": flat(2e9), "hb": flat(frequency)}))
    a, b = gate(world, dict(LOCKED, fc_sel=0, pm1=ratio // 4 - 1, s=ratio % 4), 32)
    expected = 16 * ratio * (4 / 5 if ratio % 4 else 1)
    assert abs(a + b - expected) <= 1


def test_count_after_the_loop_was_closed():
    world = World(params(dco={"lb": flat(2e9), "hb": flat(3.1e9)}))
    step(world, dict(LOCKED, pm1=6, s=3), 3)
    step(world, dict(LOCKED, pm1=6, s=3, restart=0), 7)
    a, b = gate(world, dict(LOCKED, fc_sel=0, pm1=6, s=0), 32)
    assert abs(a + b - 16 * 31) <= 1


def test_counters_wrap_at_twelve_bits():
    world = World(params(dco={"lb": flat(2e9), "hb": flat(5e9)}))
    a, b = gate(world, dict(LOCKED, fc_sel=0), 400)
    assert a == (400 * 50 // 4) % 4096 or abs(a - (5000 % 4096)) <= 1


@pytest.mark.parametrize("half", [0, 1])
def test_ring_counts(half):
    settings = params()
    world = World(settings)
    a, b = gate(world, dict(LOCKED, fc_sel=1, ring_en=1, ring_half=half), 32)
    ring = settings.ring16_hz if half else settings.ring32_hz
    assert abs(a + b - 2 * 32 * T_REF * ring) <= 1


def test_dead_dco_counts_nothing():
    world = DeadDco(params())
    assert gate(world, dict(LOCKED, fc_sel=0), 32) == (0, 0)
    assert sum(gate(world, dict(LOCKED, fc_sel=0, sel=0, en_hb=0, en_lb=1), 32)) > 0


def test_stuck_dco_counts_the_same_at_every_code():
    world = DeadDco(params(), stuck_hz=1.6e9)
    counts = [sum(gate(world, dict(LOCKED, fc_sel=0, coarse=coarse), 32)) for coarse in (0, 16, 31)]
    assert all(abs(count - 16 * 16) <= 1 for count in counts)


def test_bias_settling_slows_the_dco_at_first():
    world = BiasSettling(params(dco={"lb": flat(2e9), "hb": flat(3e9)}), settle_s=0.2e-6, start=0.5)
    early = sum(gate(world, dict(LOCKED, fc_sel=0), 32))
    for _ in range(100):
        step(world, dict(LOCKED, fc_sel=0))
    late = sum(gate(world, dict(LOCKED, fc_sel=0), 32))
    assert abs(late - 16 * 30) <= 1
    assert early < 0.9 * late


def test_unpowered_dco_counts_nothing():
    world = World(params())
    assert gate(world, dict(LOCKED, fc_sel=0, bias_en=0), 32) == (0, 0)
    assert gate(world, dict(LOCKED, fc_sel=0, en_hb=0, en_lb=1), 32) == (0, 0)


# TDC
def test_tdc_code_follows_the_lead():
    world = World(params())
    for lead_steps, code in [(0.5, 16), (-0.5, 15), (3.2, 19), (-20, 0), (20, 32)]:
        world.div_rises = [1e-6 - lead_steps * T_RES]
        assert int(world._therm(1e-6).sum()) == code
    world.div_rises = [1e-6 - 6e-9]
    assert not world._therm(1e-6).any()


def test_offset_from_the_fitted_tdc():
    step, refbuf, skew = 35e-12, 50e-12, 12e-12
    world = World(params(tdc_offset_s=tdc_offset(step, refbuf, skew)))
    for lead in np.arange(-300e-12, 300e-12, 7e-12):
        # lead of the buffered reference over the divider edge, as the fit defines it
        world.div_rises = [1e-6 + refbuf - lead]
        expected = int(np.clip(16 + np.floor((lead + skew) / step), 0, 32))
        assert int(world._therm(1e-6).sum()) == expected


def test_line_from_arrivals_puts_the_measured_counts_at_their_leads():
    step, refbuf = 35e-12, 50e-12
    arrivals = 100e-12 + step * np.arange(32)
    leads = {16: 40e-12, 17: 70e-12}
    bins, offset = tdc_line(arrivals, step, leads, refbuf)
    world = World(params(tdc_bins=bins, tdc_offset_s=offset))
    for count, lead in leads.items():
        # lead of the buffered reference over the divider edge, as the fit defines it
        for beyond, expected in ((0.2e-12, count), (-0.2e-12, count - 1)):
            world.div_rises = [1e-6 + refbuf - lead - beyond]
            assert int(world._therm(1e-6).sum()) == expected


def test_line_from_arrivals_offsets_each_parity_by_its_measured_tap():
    delays = np.where(np.arange(32) % 2, 41e-12, 29e-12)
    arrivals = np.cumsum(delays)
    step = 35e-12
    reached = step + arrivals - arrivals[0]
    # The 16th one (tap 15) comes 6 ps and the 17th (tap 16) 2 ps later than the arrivals give.
    leads = {16: reached[15] + 6e-12, 17: reached[16] + 2e-12}
    bins, offset = tdc_line(arrivals, step, leads, 0.0)
    taps = offset + np.cumsum(bins)
    assert taps[1::2] == pytest.approx(reached[1::2] + 6e-12, abs=1e-18)
    assert taps[2::2] == pytest.approx(reached[2::2] + 2e-12, abs=1e-18)
    assert bins[0] == pytest.approx(step)


@pytest.mark.parametrize("change", ["falling", "one parity", "one count", "crossed"])
def test_line_from_garbled_fit_fails(change):
    arrivals = 100e-12 + 35e-12 * np.arange(32)
    leads = {16: 560e-12, 17: 595e-12}
    if change == "falling":
        arrivals = arrivals[::-1]
    elif change == "one parity":
        leads = {16: 560e-12, 18: 630e-12}
    elif change == "one count":
        leads = {16: 560e-12}
    else:
        leads = {16: 560e-12, 17: 500e-12}
    with pytest.raises(ValueError):
        tdc_line(arrivals, 35e-12, leads, 0.0)


def test_thermometer_bit_order():
    world = World(params())
    world.div_rises = [world.time + 0.7e-9 - 2 * T_RES]
    word = world.to_rising()
    assert word == (1 << int(bin(word).count("1"))) - 1
    assert word & 1


def test_stage_delays_are_the_bins():
    bins = np.full(32, T_RES)
    bins[15] = 2 * T_RES
    world = World(params(tdc_bins=bins))
    codes = []
    for lead in np.arange(-1.0, 3.0, 0.1):
        world.div_rises = [1e-6 - lead * T_RES]
        codes.append(int(world._therm(1e-6).sum()))
    assert codes.count(15) == 20
    assert codes.count(16) == 10


# FINE STEP
def cells(rise, fall):
    """FineSteps with one figure a kind of cell, the same at every fit code."""
    codes = np.tile([104.0, 128.0, 152.0], (len(KINDS), 1))
    return FineSteps(codes, np.outer(rise, np.ones(3)), codes, np.outer(fall, np.ones(3)))


def test_fine_step_excess_phase():
    rise = np.array([-8, -4, -3, -2, -1]) * 1e-12
    fall = np.array([3, 0, 0, 0.25, 0.5]) * 1e-12
    settings = params(dco={"lb": flat(2e9), "hb": flat(3.2e9)}, fine_steps={"hb": cells(rise, fall)})
    world = World(settings)
    step(world, LOCKED)
    assert world.codes.sel and world.codes.fine == 128
    before = world.phase
    world.apply(Codes(**dict(LOCKED, fine=129)))
    assert world.phase - before == pytest.approx(-1e-12 * 3.2e9)
    before = world.phase
    world.apply(Codes(**dict(LOCKED, fine=127)))
    assert world.phase - before == pytest.approx((fall[0] + rise[1:4].sum()) * 3.2e9)      # 129 to 127: f0 stays


def test_fine_step_other_band_steps_at_once():
    settings = params(dco={"lb": flat(2e9), "hb": flat(3.2e9)},
                      fine_steps={"lb": cells(np.full(5, -5e-12), np.full(5, -5e-12))})
    world = World(settings)
    step(world, LOCKED)
    before = world.phase
    world.apply(Codes(**dict(LOCKED, fine=129)))
    assert world.phase == pytest.approx(before)


# NOISE
def test_white_fm_diffusion():
    noise = Noise(dco_white_dbc=-100.0, carrier_hz=3.2e9)
    world = World(params(dco={"lb": flat(2e9), "hb": flat(3.2e9)}, noise=noise), seed=5)
    steps = []
    step(world, LOCKED)
    for _ in range(4000):
        before = world.phase
        step(world, LOCKED)
        steps.append(world.phase - before - 3.2e9 * T_REF)
    # L(1 MHz) = D / (1 MHz)^2 in cycles^2/s
    expected = 1e12 * 1e-10 * T_REF
    assert np.var(steps) == pytest.approx(expected, rel=0.1)


BLOCKS = {"tdc_stage_s": 0.1e-12, "tdc_replica_s": 0.3e-12, "refbuf_s": 0.2e-12, "divider_s": 0.25e-12}


def test_noise_from_estimates():
    dco = {"l_1mhz_dbc": -100.0 + 10 * math.log10(1.1), "corner_hz": 1e5, "frequency": 3.1e9}
    noise = Noise.from_estimates(dco, BLOCKS)
    assert noise.dco_white_dbc == pytest.approx(-100.0)
    assert noise.carrier_hz == 3.1e9
    assert noise.tdc_rms_s == pytest.approx(math.sqrt(16 * 0.1 ** 2 + 0.3 ** 2) * 1e-12)
    assert (noise.reference_rms_s, noise.divider_rms_s) == (0.2e-12, 0.25e-12)


@pytest.mark.parametrize("dco", [{"corner_hz": 1e5, "frequency": 3.2e9},
                                 {"l_1mhz_dbc": "x", "corner_hz": 1e5, "frequency": 3.2e9},
                                 {"l_1mhz_dbc": -100.0, "corner_hz": -1.0, "frequency": 3.2e9},
                                 {"l_1mhz_dbc": math.nan, "corner_hz": 1e5, "frequency": 3.2e9}])
def test_noise_estimates_must_be_complete(dco):
    with pytest.raises(ValueError):
        Noise.from_estimates(dco, BLOCKS)


def test_block_jitter_must_be_complete():
    with pytest.raises(ValueError):
        Noise.from_estimates({"l_1mhz_dbc": -100.0, "corner_hz": 1e5, "frequency": 3.2e9},
                             {name: value for name, value in BLOCKS.items() if name != "refbuf_s"})


def test_flicker_density():
    rng = np.random.default_rng(7)
    density = 1e6
    values = FlickerFm(density, T_REF, rng).block(1 << 17)
    frequencies, psd = loop_analysis.phase_psd(values, T_REF, 1 << 14)
    for frequency in (1e5, 1e6):
        band = (frequencies > frequency / 1.5) & (frequencies < frequency * 1.5)
        assert np.mean(psd[band] * frequencies[band]) == pytest.approx(density, rel=0.3)


# CLOSED LOOP WITH A PYTHON STAND-IN FOR THE FILTER
def locked_loop(seed=1, dither=True, reference=None, gain=0.042, noise=None):
    settings = params() if noise is None else params(noise=noise)
    table = settings.dco["hb"]
    coarse = closest(table, 3.2e9)
    fine = int(np.argmin(np.abs(table.table[coarse] - 3.2e9)))
    kdco = table.kdco(coarse, fine)
    kp = gain * 32 * 3.2e9 * T_RES / (kdco * T_REF)
    world = World(settings, seed=seed, reference=reference)
    codes = dict(LOCKED, coarse=coarse, pm1=7, s=0)
    logic = PiStandIn(kp, kp, fine + 3, codes, np.random.default_rng(seed), dither=dither)
    return world, logic


def test_standin_loop_locks():
    world, logic = locked_loop()
    run(world, logic, 600)
    errors = np.array(logic.errors[-64:])
    assert np.all(np.abs(errors) <= 4)
    world.record()
    run(world, logic, 200)
    edges = world.arrays()["edges"]
    assert np.all(np.abs(np.diff(edges) - T_REF) < 3 * T_RES)


def test_standin_bandwidth_near_plan():
    amplitude = T_RES / 5
    grid = np.array([0.5, 0.7, 0.85, 1.0, 1.15, 1.3, 1.6, 2.0]) * 1e6
    responses = []
    for frequency in grid:
        world, logic = locked_loop(reference=lambda k: amplitude * math.sin(2 * math.pi * frequency * k * T_REF))
        run(world, logic, 600)
        world.record()
        run(world, logic, 4096)
        records = world.arrays()
        responses.append(loop_analysis.transfer(records["ref"], records["out"], frequency, T_REF))
    assert loop_analysis.minus_3db(grid, responses) == pytest.approx(1.01e6, rel=0.15)


def test_model_speed():
    world, logic = locked_loop()
    start = time.process_time()
    run(world, logic, 2000)
    rate = 2000 / (time.process_time() - start)
    assert rate > 1000


def test_word_is_the_thermometer_array():
    bins = np.where(np.arange(32) % 3, 33e-12, 39e-12)
    world = World(params(tdc_bins=bins))
    rng = np.random.default_rng(7)
    taps = 1e-6 - world.taps
    for _ in range(2000):
        rises = list(1e-6 - rng.uniform(-1.5e-9, 6.5e-9, rng.integers(0, 4)))
        if rises and rng.random() < 0.3:
            rises[0] = float(taps[rng.integers(32)])
        world.div_rises = rises
        high = world._therm(1e-6)
        assert world._word(1e-6) == sum(1 << index for index in np.flatnonzero(high))
