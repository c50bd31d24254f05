import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from adpll import agreement

CASE = json.loads((Path(__file__).parent / "cases" / "run_b_tt.json").read_text())
STEPS_CASE = json.loads((Path(__file__).parent / "cases" / "run_b_tt_steps.json").read_text())
LIMIT_PCT = 20.0


def start():
    return copy.deepcopy(CASE["start"])


def record():
    return copy.deepcopy(CASE["record"])


def model_record(state_start, tmp_path):
    """A run b record made by the model itself from the given start."""
    state = agreement.read_start(state_start)
    phases, codes = agreement.run_model(state, 10, tmp_path)
    return {"divider_phase_s": phases.tolist(), "cycle_codes": [int(code) for code in codes],
            "dco_periods_s": [3.1e-10] * 10, "reference_edges_s": state_start["reference_edges_s"]}


# KNOWN ANSWERS WITHOUT THE RTL

def test_fine_code_from_the_wrapper_vector():
    restart_and_coarse = (1 << 32) | (20 << 19)
    assert agreement.bus_code(restart_and_coarse | (0b11111 << 4) | 0b1011) == 91
    assert agreement.bus_code(restart_and_coarse | (0x7FFF << 4) | 0b1111) == 255
    assert agreement.bus_code(restart_and_coarse) == 0
    with pytest.raises(ValueError):
        agreement.bus_code(0b10 << 4)


def test_difference_in_percent_of_the_correction():
    free = np.array([-300.0, -340.0, -380.0, -420.0]) * 1e-12
    correction = np.array([0.0, 10.0, 30.0, 60.0]) * 1e-12
    measured = free - correction
    assert agreement.difference_pct(free - 2 * correction, measured, free, 1e-12)["step_error_pct"] == \
        pytest.approx(100.0)
    assert agreement.difference_pct(free - 0.5 * correction, measured, free, 1e-12)["step_error_pct"] == \
        pytest.approx(50.0)
    reversed_sign = agreement.difference_pct(free + correction, measured, free, 1e-12)
    assert reversed_sign["step_error_pct"] == pytest.approx(200.0)
    assert reversed_sign["correction_s"] == pytest.approx(60e-12)


def test_worst_cycle_in_either_order():
    free = np.zeros(4)
    measured = np.array([0.0, -20.0, -40.0, -50.0]) * 1e-12
    early = measured + np.array([0.0, 15.0, 5.0, 0.0]) * 1e-12
    late = measured + np.array([0.0, 5.0, 0.0, -15.0]) * 1e-12
    first = agreement.difference_pct(early, measured, free, 1e-12)
    last = agreement.difference_pct(late, measured, free, 1e-12)
    assert (first["worst_cycle"], first["step_error_pct"]) == (1, pytest.approx(30.0))
    assert (last["worst_cycle"], last["step_error_pct"]) == (3, pytest.approx(30.0))


def test_too_small_a_correction_fails():
    free = np.array([-300.0, -340.0]) * 1e-12
    with pytest.raises(ValueError, match="below"):
        agreement.difference_pct(free, free + 0.5e-12, free, 1e-12)


def test_world_moves_the_edge_by_kdco():
    state = agreement.read_start(start())
    world = agreement.StepWorld(state, 10)
    world.codes = [97, 97, 97, 98, 98]
    last = state["divider_edges"][-1] - state["divider_delay"]
    held = world.rises[3] - last
    faster = 1 / state["period"] + state["kdco"]
    expected = world.rises[3] + (state["ratio"] - held / state["period"]) / faster + state["divider_delay"]
    assert world.divider_edge(4) == pytest.approx(expected, abs=1e-16)
    assert expected < state["divider_edges"][-1] + state["ratio"] * state["period"] - 0.5e-12


def test_code_change_adds_the_excess_of_its_bits():
    plain, stepped = start(), start()
    stepped["fine_steps"] = {"rise_s": [0.0, 0.0, -3e-12] + [0.0] * 5, "fall_s": [-5e-12, -4e-12] + [0.0] * 6}
    edges = []
    for value in (plain, stepped):
        world = agreement.StepWorld(agreement.read_start(value), 10)
        world.codes = [97, 97, 97, 98, 98]      # 97 to 98: bit 0 falls, bit 1 rises
        edges.append(world.divider_edge(4))
    assert edges[1] - edges[0] == pytest.approx(5e-12, rel=1e-6)
    stepped["fine_steps"]["rise_s"][1] = 2e-12
    world = agreement.StepWorld(agreement.read_start(stepped), 10)
    world.codes = [97, 97, 97, 98, 98]
    assert world.divider_edge(4) - edges[0] == pytest.approx(3e-12, rel=1e-6)


def test_held_code_runs_free():
    state = agreement.read_start(start())
    world = agreement.StepWorld(state, 10)
    world.codes = [97] * 10
    phases = [world.phase(index) for index in range(1, 11)]
    assert phases[3:] == pytest.approx(list(agreement.free_phases(state, 10)[3:]), abs=1e-16)


def test_tdc_word_counts_ones_for_an_early_edge():
    state = agreement.read_start(start())
    world = agreement.StepWorld(state, 10)
    step = state["tdc_step"]
    offsets = (-8.5, 0.5, -0.1)
    world.edges = [world.references[index] + state["lock_target"] + offset * step
                   for index, offset in enumerate(offsets, start=1)]
    assert world.word(1) == (1 << 24) - 1
    assert world.word(2) == (1 << 15) - 1
    assert world.word(3) == (1 << 16) - 1
    assert world.word(0) == 0


# CLOSED LOOP WITH THE RTL

def test_model_against_itself(tmp_path):
    assert agreement.step_error_pct(start(), model_record(start(), tmp_path), tmp_path) == pytest.approx(0, abs=1e-9)


def test_factor_two_in_kdco_fails_either_way(tmp_path):
    double = start()
    double["kdco_hz"] *= 2
    assert agreement.step_error_pct(double, model_record(start(), tmp_path), tmp_path) > LIMIT_PCT
    assert agreement.step_error_pct(start(), model_record(double, tmp_path), tmp_path) > LIMIT_PCT


def test_ci_run_b_at_tt(tmp_path):
    result = agreement.compare(start(), record(), tmp_path)
    assert result["step_error_pct"] == pytest.approx(14.0, abs=0.5)
    assert result["correction_s"] == pytest.approx(-96.2e-12, abs=0.5e-12)
    assert list(result["model_codes"][:4]) == [97, 97, 97, 94]
    for scale in (2.0, 0.5):
        changed = start()
        changed["kdco_hz"] *= scale
        assert agreement.step_error_pct(changed, record(), tmp_path) > LIMIT_PCT


def test_step_response_in_the_model_of_a_later_run_b(tmp_path):
    with_steps = agreement.compare(copy.deepcopy(STEPS_CASE["start"]), STEPS_CASE["record"], tmp_path)
    assert with_steps["step_error_pct"] == pytest.approx(7.4, abs=0.3)
    assert list(with_steps["model_codes"][:4]) == [126, 126, 126, 123]
    without = copy.deepcopy(STEPS_CASE["start"])
    without["fine_steps"] = {"rise_s": [0.0] * 8, "fall_s": [0.0] * 8}
    assert agreement.step_error_pct(without, STEPS_CASE["record"], tmp_path) == pytest.approx(21.7, abs=0.3)


# GARBLED INPUT

def _without(mapping, key):
    del mapping[key]
    return mapping


START_FAULTS = {
    "no divider delay": lambda value: _without(value, "divider_delay_s"),
    "no registers": lambda value: _without(value, "registers"),
    "no fine steps": lambda value: _without(value, "fine_steps"),
    "seven fine bits": lambda value: value["fine_steps"].update(rise_s=[0.0] * 7),
    "nan fine step": lambda value: value["fine_steps"]["fall_s"].__setitem__(3, math.nan),
    "text period": lambda value: value.update(dco_period_s="311 ps"),
    "nan kdco": lambda value: value.update(kdco_hz=math.nan),
    "integral off the load": lambda value: value["registers"].update(integral_code=100),
    "dither running": lambda value: value["registers"].update(dither_stop=0),
    "gain out of range": lambda value: value["registers"].update(kp=64),
    "edges falling": lambda value: value.update(divider_edges_s=value["divider_edges_s"][::-1]),
    "phase not from its edges": lambda value: value["divider_phase_s"].__setitem__(0, -250e-12),
    "change before an edge": lambda value: value.update(first_code_change_s=value["divider_edges_s"][-1] - 1e-9),
    "another ratio": lambda value: value.update(dco_period_s=value["dco_period_s"] * 32 / 31),
}

RECORD_FAULTS = {
    "no phases": lambda value: _without(value, "divider_phase_s"),
    "nan phase": lambda value: value["divider_phase_s"].__setitem__(5, math.nan),
    "short codes": lambda value: value.update(cycle_codes=value["cycle_codes"][:-1]),
    "code as text": lambda value: value["cycle_codes"].__setitem__(4, "94"),
    "references shifted": lambda value: value.update(
        reference_edges_s=[edge + 5e-12 for edge in value["reference_edges_s"]]),
    "release edge left out": lambda value: value.update(reference_edges_s=value["reference_edges_s"][1:]),
    "code change too early": lambda value: value["cycle_codes"].__setitem__(1, 95),
    "another start": lambda value: value["divider_phase_s"].__setitem__(0, -300e-12),
}


@pytest.mark.parametrize("fault", sorted(START_FAULTS))
def test_garbled_start_fails(fault, tmp_path):
    garbled = start()
    START_FAULTS[fault](garbled)
    with pytest.raises(ValueError):
        agreement.step_error_pct(garbled, record(), tmp_path)


@pytest.mark.parametrize("fault", sorted(RECORD_FAULTS))
def test_garbled_record_fails(fault, tmp_path):
    garbled = record()
    RECORD_FAULTS[fault](garbled)
    with pytest.raises(ValueError):
        agreement.step_error_pct(start(), garbled, tmp_path)


def test_missing_input_fails(tmp_path):
    with pytest.raises(ValueError):
        agreement.step_error_pct(None, record(), tmp_path)
    with pytest.raises(ValueError):
        agreement.step_error_pct(start(), {}, tmp_path)


def test_record_that_runs_free_fails(tmp_path):
    state = agreement.read_start(start())
    free = record()
    free["divider_phase_s"] = [*free["divider_phase_s"][:3], *agreement.free_phases(state, 10)[3:].tolist()]
    with pytest.raises(ValueError, match="below"):
        agreement.step_error_pct(start(), free, tmp_path)
