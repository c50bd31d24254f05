import numpy as np
import pytest

from adpll import fine_bus
from adpll.bench_env import Bench
from adpll.fine_step import (FIRST_HOLD_S, HOLD_S, MOVE_HOLD_S, MOVE_SETTLE_S, SETTLE_S, FineSteps, bit_codes,
                              bus_deck, from_bit_steps, line_drives, step_deck, step_phases, switch_times)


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


def test_line_drives_follow_the_bus():
    lines = line_drives(HOLDS, [111, 112, 111], vdd="1.2")
    drives = {line.split()[0]: line for line in lines}
    assert len(lines) == 2 * len(fine_bus.LINES)
    assert drives["rft6"] == "rft6 sft6 ft6 200"
    # 111 to 112 turns ft6 on and every binary line off, all on one edge
    assert drives["vft6"] == "vft6 sft6 0 pwl(0 0 3.0000e-09 0 3.0400e-09 1.2 8.0000e-09 1.2 8.0400e-09 0)"
    for bit in range(4):
        assert drives[f"vf{bit}"] == f"vf{bit} sf{bit} 0 pwl(0 1.2 3.0000e-09 1.2 3.0400e-09 0 8.0000e-09 0 8.0400e-09 1.2)"
    assert drives["vft5"] == "vft5 sft5 0 pwl(0 1.2)"
    assert drives["vft7"] == "vft7 sft7 0 pwl(0 0)"


def test_step_deck_replaces_the_fine_drives():
    text = "\n".join(["* bus"] + line_drives([FIRST_HOLD_S], [128]) + ["rc0 0 c0 200"])
    deck = step_deck(text, HOLDS, CODES)
    assert "rc0 0 c0 200" in deck
    assert deck.count("pwl(") == len(fine_bus.LINES)
    bit0 = next(line for line in deck.splitlines() if line.startswith("vf0 "))
    assert bit0 == "vf0 sf0 0 pwl(0 0 3.0000e-09 0 3.0400e-09 {vdd} 8.0000e-09 {vdd} 8.0400e-09 0)"
    with pytest.raises(ValueError):
        step_deck("* nothing\n", HOLDS, CODES)


def test_bus_deck_holds_both_oscillators_on_one_bus(tmp_path):
    bench = Bench("dco_step", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "tt", 1.2, 1.5, 27.0, 1)
    deck = bus_deck(bench, "hb", 16, HOLDS, CODES)
    lines = deck.splitlines()
    pins = "c4 c3 c2 c1 c0 " + " ".join(fine_bus.LINES)
    assert f"xdco_lb en_lb {pins} ib_lb lbp lbn vcc vdd 0 dco_lb" in lines
    assert f"xdco_hb en_hb {pins} ib_hb hbp hbn vcc vdd 0 dco_hb" in lines
    assert "ren_hb vdd en_hb 200" in lines and "ren_lb 0 en_lb 200" in lines and "rsel vdd sel 200" in lines
    assert "rc4 vdd c4 200" in lines and "rc0 0 c0 200" in lines
    assert all(f"xw_{line} {line} 0 cparasitic c=30f" in lines for line in fine_bus.LINES)
    assert "xmux lbp lbn hbp hbn sel ib_mux muxp muxn vcc vdd 0 dcomux" in lines


def test_dco_step_judges_one_lsb_steps_at_the_boundaries():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parents[1] / "benches" / "dco_step.py"
    spec = importlib.util.spec_from_file_location("dco_step_bench", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    steps = list(zip(bench.CODES, bench.CODES[1:]))
    assert bench.JUDGED <= set(steps)
    assert all(abs(new - old) == 1 for old, new in bench.JUDGED)
    boundaries = {pair for pair in bench.JUDGED if len(fine_bus.changed(*pair)) == fine_bus.BINARY_BITS + 1}
    assert boundaries == {(63, 64), (64, 63), (111, 112), (112, 111), (127, 128), (128, 127), (143, 144), (144, 143)}
    holds, settles = bench.holds_and_settles(bench.CODES)
    assert len(holds) == len(bench.CODES) and len(settles) == len(steps)
    for pair, hold, settle in zip(steps, holds[1:], settles):
        assert (hold, settle) == ((HOLD_S, SETTLE_S) if pair in bench.JUDGED else (MOVE_HOLD_S, MOVE_SETTLE_S))
