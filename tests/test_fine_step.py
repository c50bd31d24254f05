import numpy as np
import pytest

from adpll.fine_step import FineSteps, bit_codes, from_bit_steps, step_deck, step_phases, switch_times


def synthetic_edges(periods, holds, lags, glitch_s=1.5e-9):
    """Rising edges of a DCO whose period follows the codes, each step lagging by its lag.

    The lag builds up over the glitch, so the edges inside it lie off any line.
    """
    switches = switch_times(holds)
    ends = np.cumsum(holds)
    edges, time, segment = [], 0.013e-9, 0
    while time < ends[-1]:
        edges.append(time)
        segment = int(np.searchsorted(switches, time, side="right"))
        # an instant step at the switch: the edge after it comes at the new rate from the switch on
        following = time + periods[segment]
        if segment < len(switches) and following > switches[segment]:
            following = switches[segment] + (following - switches[segment]) * periods[segment + 1] / periods[segment]
        time = following
    edges = np.array(edges)
    for switch, lag in zip(switches, lags):
        edges += lag * np.clip((edges - switch) / glitch_s, 0, 1)
    return edges


HOLDS = [3e-9, 5e-9, 5e-9]
CODES = [124, 125, 124]
PERIODS = [312.50e-12, 312.37e-12, 312.50e-12]


def test_known_lag_and_static_share():
    edges = synthetic_edges(PERIODS, HOLDS, [10e-12, 2e-12])
    steps = step_phases(edges, CODES, HOLDS)
    assert [(step["from"], step["to"]) for step in steps] == [(124, 125), (125, 124)]
    assert steps[0]["excess_s"] == pytest.approx(-10e-12, abs=0.4e-12)
    assert steps[1]["excess_s"] == pytest.approx(-2e-12, abs=0.4e-12)
    assert steps[0]["static_s"] == pytest.approx(10e-9 * (1 - PERIODS[1] / PERIODS[0]), rel=0.02)
    assert steps[0]["static_s"] > 0 > steps[1]["static_s"]


def test_lead_has_the_other_sign():
    edges = synthetic_edges(PERIODS, HOLDS, [-6e-12, 0.0])
    steps = step_phases(edges, CODES, HOLDS)
    assert steps[0]["excess_s"] == pytest.approx(6e-12, abs=0.4e-12)
    assert abs(steps[1]["excess_s"]) < 0.4e-12


def test_instant_step_has_no_excess():
    edges = synthetic_edges(PERIODS, HOLDS, [0.0, 0.0])
    for step in step_phases(edges, CODES, HOLDS):
        assert abs(step["excess_s"]) < 0.05e-12


def test_moving_period_fails():
    edges = synthetic_edges(PERIODS, HOLDS, [0.0, 0.0])
    drift = 0.5 * 0.1e-3 * PERIODS[0] * (edges / PERIODS[0]) ** 2      # the period grows by 0.01 % a cycle
    with pytest.raises(ValueError, match="still moves"):
        step_phases(edges + drift, CODES, HOLDS)


def test_garbled_input_fails():
    edges = synthetic_edges(PERIODS, HOLDS, [0.0, 0.0])
    with pytest.raises(ValueError):
        step_phases(edges[::-1], CODES, HOLDS)
    with pytest.raises(ValueError):
        step_phases(np.append(edges, np.nan), CODES, HOLDS)
    with pytest.raises(ValueError):
        step_phases(edges, CODES[:2], HOLDS)
    with pytest.raises(ValueError, match="edges between"):
        step_phases(edges[:12], CODES, HOLDS)


def test_bits_sum_over_the_toggled_bits():
    steps = FineSteps(rise=np.arange(1, 9) * 1e-12, fall=-np.arange(1, 9) * 1e-13)
    assert steps.excess(123, 124) == pytest.approx(3e-12 - 1e-13 - 2e-13)
    assert steps.excess(124, 123) == pytest.approx(1e-12 + 2e-12 - 3e-13)
    assert steps.excess(127, 128) == pytest.approx(8e-12 - sum(range(1, 8)) * 1e-13)
    assert steps.excess(77, 77) == 0


def test_bit_steps_round_trip():
    base = 127
    codes, holds, settles = bit_codes(base)
    assert len(codes) == len(holds) == 17 and len(settles) == 16 and codes[0] == codes[-1] == base
    assert holds[-1] > holds[1] and settles[-1] > settles[0]
    truth = FineSteps(rise=np.arange(8) * 1e-12, fall=-np.arange(8) * 2e-12)
    steps = [{"from": old, "to": new, "excess_s": truth.excess(old, new)} for old, new in zip(codes, codes[1:])]
    result = from_bit_steps(base, steps)
    assert np.allclose(result.rise, truth.rise) and np.allclose(result.fall, truth.fall)
    with pytest.raises(ValueError):
        from_bit_steps(base, steps[:-1])
    with pytest.raises(ValueError):
        from_bit_steps(base, steps[2:] + steps[:2])


def test_fine_steps_refuse_bad_figures():
    with pytest.raises(ValueError):
        FineSteps(rise=np.zeros(7), fall=np.zeros(8))
    with pytest.raises(ValueError):
        FineSteps(rise=np.full(8, np.nan), fall=np.zeros(8))


def test_step_deck_drives_the_fine_pins():
    text = "\n".join(["* band"] + [f"rf{bit}_0 {'vdd' if (124 >> bit) & 1 else '0'} f{bit}_0 200" for bit in range(7, -1, -1)]
                     + ["rc0_0 0 c0_0 200"])
    deck = step_deck(text, HOLDS, CODES)
    assert "rc0_0 0 c0_0 200" in deck
    assert deck.count("pwl(") == 8
    bit0 = next(line for line in deck.splitlines() if line.startswith("vf0_0 "))
    assert bit0 == "vf0_0 fs0_0 0 pwl(0 0 3.0000e-09 0 3.0400e-09 {vdd} 8.0000e-09 {vdd} 8.0400e-09 0)"
    bit7 = next(line for line in deck.splitlines() if line.startswith("vf7_0 "))
    assert bit7 == "vf7_0 fs7_0 0 pwl(0 0)"
    with pytest.raises(ValueError):
        step_deck("* nothing\n", HOLDS, CODES)
