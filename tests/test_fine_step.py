import numpy as np
import pytest

from adpll import fine_bus
from adpll.bench_env import Bench
from adpll.fine_step import (FIRST_HOLD_S, FIT_CODES, HOLD_S, JUDGED, KINDS, MOVE_HOLD_S, MOVE_SETTLE_S,
                              SETTLE_S, WALK, BitSteps, FineSteps, boundary_rows, bus_deck, cell_steps, line_drives,
                              step_deck, step_phases, steps_from_record, switch_times, walk_holds)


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


# CELL FIGURES

def constant(rise, fall, codes=FIT_CODES):
    """FineSteps whose every kind of cell has the same figures at every code."""
    row = np.tile(np.asarray(codes, dtype=float), (len(KINDS), 1))
    return FineSteps(row, np.outer(rise, np.ones(len(codes))), row, np.outer(fall, np.ones(len(codes))))


def sloped(codes=FIT_CODES):
    """FineSteps with every figure straight in code and of its own size for each kind and way."""
    row = np.tile(np.asarray(codes, dtype=float), (len(KINDS), 1))
    scale = np.arange(1, len(KINDS) + 1)[:, None] * 1e-13
    return FineSteps(row, scale * (row - 128) / 24, row, -scale * (1 + (row - 128) / 48))


def test_excess_sums_the_cells_that_a_step_moves():
    steps = constant(rise=[-5e-12, -4e-12, -3e-12, -2e-12, -1e-12], fall=[5e-13, 4e-13, 3e-13, 2e-13, 1e-13])
    assert steps.excess(124, 125) == pytest.approx(-1e-12)
    assert steps.excess(125, 124) == pytest.approx(1e-13)
    assert steps.excess(127, 128) == pytest.approx(-5e-12 + 4e-13 + 3e-13 + 2e-13 + 1e-13)
    assert steps.excess(128, 127) == pytest.approx(5e-13 - 4e-12 - 3e-12 - 2e-12 - 1e-12)
    assert steps.excess(63, 64) == pytest.approx(-5e-12 + 1e-12)
    assert steps.excess(64, 96) == pytest.approx(-10e-12)
    assert steps.excess(77, 77) == 0


def test_figures_are_straight_between_fit_codes_and_held_beyond():
    steps = sloped()
    assert steps.figure("cell", True, 116) == pytest.approx(1e-13 * -0.5)
    assert steps.figure("f0", False, 140) == pytest.approx(-5e-13 * 0.75)
    assert steps.figure("f2", True, 20) == steps.figure("f2", True, 104)
    assert steps.figure("f2", False, 250) == steps.figure("f2", False, 152)


def test_a_step_takes_its_figures_halfway_between_its_codes():
    steps = sloped()
    code = 111.5
    expected = steps.figure("cell", True, code) + sum(steps.figure(line, False, code) for line in ("f3", "f2", "f1", "f0"))
    assert steps.excess(111, 112) == pytest.approx(expected)
    assert steps.excess(112, 111) == pytest.approx(steps.figure("cell", False, code)
                                                   + sum(steps.figure(line, True, code) for line in ("f3", "f2", "f1", "f0")))
    assert abs(steps.excess(143, 144) - steps.excess(127, 128)) > 1e-13


def test_figures_survive_their_record():
    steps = sloped()
    again = FineSteps.from_record(steps.record())
    for name in ("rise_codes", "rise", "fall_codes", "fall"):
        assert np.array_equal(getattr(again, name), getattr(steps, name))
    record = steps.record()
    del record["f2"]
    with pytest.raises(ValueError):
        FineSteps.from_record(record)
    record = steps.record()
    del record["cell"]["fall_codes"]
    with pytest.raises(ValueError):
        FineSteps.from_record(record)


@pytest.mark.parametrize("change", [
    lambda values: values.update(rise=values["rise"][:4]),
    lambda values: values.update(fall=values["fall"][:, :2]),
    lambda values: values.update(rise_codes=values["rise_codes"][:, ::-1]),
    lambda values: values.update(fall_codes=values["fall_codes"] + 120),
    lambda values: values["rise"].__setitem__((2, 1), np.nan),
    lambda values: values.update(rise=values["rise"].ravel(), rise_codes=values["rise_codes"].ravel()),
    lambda values: values.update(fall=np.zeros((5, 0)), fall_codes=np.zeros((5, 0))),
])
def test_fine_steps_refuse_bad_shapes(change):
    steps = sloped()
    values = {name: getattr(steps, name).copy() for name in ("rise_codes", "rise", "fall_codes", "fall")}
    change(values)
    with pytest.raises(ValueError):
        FineSteps(**values)


def test_records_of_the_binary_dac_sum_their_bits():
    steps = steps_from_record({"rise_s": list(np.arange(1, 9) * 1e-12), "fall_s": list(-np.arange(1, 9) * 1e-13)})
    assert isinstance(steps, BitSteps)
    assert steps.excess(123, 124) == pytest.approx(3e-12 - 1e-13 - 2e-13)
    assert steps.excess(127, 128) == pytest.approx(8e-12 - sum(range(1, 8)) * 1e-13)
    assert isinstance(steps_from_record(sloped().record()), FineSteps)
    for record in ({"rise_s": [0.0] * 7, "fall_s": [0.0] * 8}, {"rise_s": [0.0] * 8, "fall_s": [np.nan] * 8},
                   {"rise_s": [0.0] * 8, "fall_s": [0.0] * 8, "codes": [128]}, {"cell": {}}):
        with pytest.raises(ValueError):
            steps_from_record(record)


# CELL FIT

def walked(truth, codes=WALK):
    return [{"from": old, "to": new, "excess_s": truth.excess(old, new), "static_s": 0.4e-12 * (new - old)}
            for old, new in zip(codes, codes[1:])]


def test_walk_moves_each_kind_alone_near_each_fit_code():
    pairs = list(zip(WALK, WALK[1:]))
    assert all(old != new for old, new in pairs)
    assert sorted(pair for pair in pairs if pair in JUDGED) == sorted(JUDGED)
    fitted = cell_steps(walked(sloped()))
    for codes in (fitted.rise_codes, fitted.fall_codes):
        assert np.all(np.abs(codes - np.array(FIT_CODES)) <= 8)


def test_cell_fit_gives_back_the_figures_of_the_walk():
    truth = sloped()
    fitted = cell_steps(walked(truth))
    for row, kind in enumerate(KINDS):
        for code, value in zip(fitted.rise_codes[row], fitted.rise[row]):
            assert value == pytest.approx(truth.figure(kind, True, code), abs=1e-18)
        for code, value in zip(fitted.fall_codes[row], fitted.fall[row]):
            assert value == pytest.approx(truth.figure(kind, False, code), abs=1e-18)


def test_cell_fit_leaves_the_judged_boundaries_out():
    steps = walked(constant(rise=[-1e-12] * 5, fall=[1e-12] * 5))
    for step in steps:
        if (step["from"], step["to"]) in JUDGED:
            step["excess_s"] = 1.0
    fitted = cell_steps(steps)
    assert np.allclose(fitted.rise, -1e-12) and np.allclose(fitted.fall, 1e-12)


def test_cell_fit_without_a_kind_near_a_code_fails():
    steps = walked(sloped())
    missing = [step for step in steps if (step["from"], step["to"]) != (104, 108)]
    with pytest.raises(ValueError, match="f2 rise within 12 codes of 104"):
        cell_steps(missing)
    with pytest.raises(ValueError):
        cell_steps(steps[:20])


def test_walk_holds_longer_after_a_move_of_several_cells():
    holds, settles = walk_holds(WALK)
    assert len(holds) == len(WALK) and len(settles) == len(WALK) - 1
    long = [index for index, hold in enumerate(holds) if hold == MOVE_HOLD_S]
    assert [(WALK[index - 1], WALK[index]) for index in long] == [(63, 104), (104, 128)]
    assert all(0 < settle < hold for settle, hold in zip(settles, holds[1:]))
    short, _ = walk_holds(WALK, hold=4e-9, settle=1.5e-9)
    for old, new, hold in zip(WALK, WALK[1:], short[1:]):
        assert hold == (HOLD_S if (old, new) in JUDGED else MOVE_HOLD_S if (old, new) in ((63, 104), (104, 128)) else 4e-9)


# MODEL AGAINST THE BOUNDARIES

def test_boundary_rows_compare_as_shares_of_the_step():
    model = constant(rise=[0.0] * 5, fall=[0.0] * 5)
    steps = [{"from": 127, "to": 128, "excess_s": -0.95e-12, "static_s": 5e-12},
             {"from": 128, "to": 127, "excess_s": 0.5e-12, "static_s": -5e-12},
             {"from": 124, "to": 127, "excess_s": 9e-12, "static_s": 15e-12}]
    lines, worst, misses = boundary_rows(model, steps)
    assert len(lines) == 2
    assert worst == pytest.approx(19.0) and misses == 0
    assert "fine 127 to 128: model +0.00 ps (+0 %), measured -0.95 ps (-19 %)" in lines[0]
    assert lines[0].endswith("+19.0 % of the step apart, within 20 %")
    assert lines[1].endswith("-10.0 % of the step apart, within 20 %")
    steps[0]["excess_s"] = -1.2e-12
    lines, worst, misses = boundary_rows(model, steps)
    assert worst == pytest.approx(24.0) and misses == 1 and lines[0].endswith("beyond 20 %")


def test_boundary_rows_without_a_step_to_compare_fail():
    model = constant(rise=[0.0] * 5, fall=[0.0] * 5)
    with pytest.raises(ValueError):
        boundary_rows(model, [{"from": 63, "to": 64, "excess_s": 0.0, "static_s": 0.0}])
    with pytest.raises(ValueError):
        boundary_rows(model, [{"from": 60, "to": 61, "excess_s": 0.0, "static_s": 1e-12}])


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
