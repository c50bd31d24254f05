import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from adpll import agreement
from adpll.model import tdc_offset

CASES = Path(__file__).parent / "cases"
LIMIT_PCT = 20.0
CYCLES = 10

# SYNTHETIC RUN B
PRESET = 126
PERIOD = 312.5e-12
STEP = 35e-12
KDCO = 1.3e6
TARGET = 0.3e-9
FIRST_REFERENCE = 12.2e-9


def synthetic_start(lead_s=2e-12, lfsr=1, lock_cycles=3, step_steps=8):
    """A start like run b's: three cycles in lock, then reference edges step_steps TDC steps early."""
    references = [0.95e-9] + [FIRST_REFERENCE + index * 10e-9 - (step_steps * STEP if index >= lock_cycles else 0.0)
                              for index in range(CYCLES)]
    edges = [FIRST_REFERENCE + TARGET + lead_s + index * 32 * PERIOD for index in range(3)]
    world = {"tdc_bins_s": [STEP] * 32, "tdc_offset_s": tdc_offset(STEP, 0.25e-9, TARGET - 0.25e-9),
             "refdtc_s": (np.arange(16) * STEP / 8).tolist(), "ckr_delay_s": 1.1e-9, "divider_delay_s": 0.94e-9,
             "div_high_s": 6.25e-9, "ring32_hz": 300e6, "ring16_hz": 560e6, "restart_edges": 2,
             "fine_curve_hz": (1 / PERIOD + KDCO * (np.arange(256) - PRESET)).tolist(),
             "fine_excess": {"low": PRESET - 16, "excess_s": [[0.0] * 33 for _ in range(33)]}}
    return {"corner": "tt", "band": "hb", "coarse": 19, "pm1": 7, "s": 0, "restart_fall_s": 2.0e-9,
            "first_code_change_s": references[3] + 1.1e-9, "dco_period_s": PERIOD, "divider_edges_s": edges,
            "divider_phase_s": [edge - reference - TARGET for edge, reference in zip(edges, references[1:])],
            "lock_target_s": TARGET, "reference_edges_s": references, "tdc_step_s": STEP, "kdco_hz": KDCO,
            "world": world,
            "registers": {"fine": PRESET, "integral_code": PRESET, "value_code": PRESET, "fraction": 0,
                          "residue": 0, "kp": 179, "ki": 179, "dither": 0, "lfsr": lfsr}}


def model_record(start, tmp_path):
    """A run b record made by the World itself from the given start."""
    state = agreement.read_start(start)
    model = agreement.run_model(state, CYCLES, tmp_path)
    return {"divider_phase_s": model["phases"].tolist(), "cycle_codes": [int(code) for code in model["codes"]],
            "dither_codes": [int(code) for code in model["dither"]], "dco_periods_s": [PERIOD] * CYCLES,
            "reference_edges_s": start["reference_edges_s"]}


def model_truth(start, tmp_path):
    """Run b's start with the World's own divider edges before the first code change, and the World's record.

    The pair holds the World to itself, so a changed World measures how far the comparison moves.
    """
    record = model_record(start, tmp_path)
    truth = copy.deepcopy(start)
    count = len(start["divider_edges_s"])
    phases = record["divider_phase_s"][:count]
    truth["divider_edges_s"] = [reference + start["lock_target_s"] + phase
                                for reference, phase in zip(start["reference_edges_s"][1:], phases)]
    truth["divider_phase_s"] = phases
    return truth, model_record(truth, tmp_path)


def scaled_kdco(start, scale):
    changed = copy.deepcopy(start)
    curve = np.array(changed["world"]["fine_curve_hz"])
    preset = changed["registers"]["fine"]
    changed["world"]["fine_curve_hz"] = (curve[preset] + scale * (curve - curve[preset])).tolist()
    return changed


def reversed_refdtc(start):
    changed = copy.deepcopy(start)
    delays = np.array(changed["world"]["refdtc_s"])
    changed["world"]["refdtc_s"] = (2 * delays[0] - delays).tolist()
    return changed


def without_steps(start):
    changed = copy.deepcopy(start)
    table = changed["world"]["fine_excess"]["excess_s"]
    changed["world"]["fine_excess"]["excess_s"] = [[0.0] * len(row) for row in table]
    return changed


def advance(state, steps=4):
    for _ in range(steps):
        state = ((state << 1) | (((state >> 14) ^ (state >> 13)) & 1)) & 0x7FFF
    return state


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


@pytest.mark.parametrize("state", [1, 0x1234, 0x7FFF, 0x4000])
def test_lfsr_state_from_its_dither_codes(state):
    codes, value = [], state
    for _ in range(6):
        value = advance(value)
        codes.append(value & 0xF)
    assert agreement.lfsr_at_load(codes) == state


@pytest.mark.parametrize("codes", [[1, 2, 3], [0, 0, 0, 0, 15, 15, 15, 15, 15, 15, 15], [16, 0, 0, 0], ["1", 0, 0, 0]])
def test_lfsr_state_that_codes_do_not_fix_fails(codes):
    with pytest.raises(ValueError):
        agreement.lfsr_at_load(codes)


def test_excess_table_within_its_codes():
    table = agreement.ExcessTable(120, [[0.0, 1e-12], [-2e-12, 0.0]])
    assert table.excess(120, 121) == 1e-12
    assert table.excess(121, 120) == -2e-12
    with pytest.raises(ValueError, match="outside"):
        table.excess(121, 122)


def test_world_starts_on_run_b_first_edge():
    state = agreement.read_start(synthetic_start())
    world = agreement.start_world(state)
    codes = agreement.codes_at(state, PRESET, 0)
    world.to_falling()
    for _ in range(3):
        world.to_rising()
        world.apply(codes)
        world.to_falling()
    edges = world.records["edges"]
    assert edges[0] == pytest.approx(state["divider_edges"][0], abs=1e-15)
    assert np.diff(edges) == pytest.approx(32 * PERIOD, abs=1e-15)


def test_world_sees_run_b_reference_step():
    state = agreement.read_start(synthetic_start(lead_s=0.5 * STEP))
    world = agreement.start_world(state)
    codes = agreement.codes_at(state, PRESET, 0)
    words = []
    world.to_falling()
    for _ in range(5):
        words.append(world.to_rising())
        world.apply(codes)
        world.to_falling()
    assert [word.bit_count() for word in words] == [15, 15, 15, 7, 7]


# CLOSED LOOP WITH THE RTL

def test_model_against_itself(tmp_path):
    start = synthetic_start()
    result = agreement.compare(start, model_record(start, tmp_path), tmp_path)
    assert result["step_error_pct"] == pytest.approx(0, abs=1e-9)
    assert result["correction_s"] > 1.2 * STEP


def test_kdco_off_by_a_third_fails_either_way(tmp_path):
    start = synthetic_start()
    faster = scaled_kdco(start, 1.3)
    assert agreement.step_error_pct(faster, model_record(start, tmp_path), tmp_path) > LIMIT_PCT
    assert agreement.step_error_pct(start, model_record(faster, tmp_path), tmp_path) > LIMIT_PCT


def test_another_lfsr_state_fails(tmp_path):
    with pytest.raises(ValueError, match="LFSR"):
        agreement.step_error_pct(synthetic_start(lfsr=0x1234), model_record(synthetic_start(), tmp_path), tmp_path)


def test_record_dither_off_its_lfsr_fails(tmp_path):
    start = synthetic_start()
    record = model_record(start, tmp_path)
    record["dither_codes"][6] ^= 1
    with pytest.raises(ValueError, match="dither"):
        agreement.step_error_pct(start, record, tmp_path)


# RECORDED RUN B

CASE = json.loads((CASES / "run_b_tt.json").read_text())
RECORDED_PCT = 20.74


def recorded_start():
    return copy.deepcopy(CASE["start"])


def recorded_record():
    return copy.deepcopy(CASE["record"])


def test_recorded_run_b_against_the_world(tmp_path):
    result = agreement.compare(recorded_start(), recorded_record(), tmp_path)
    assert result["step_error_pct"] == pytest.approx(RECORDED_PCT, abs=0.05)
    assert result["correction_s"] == pytest.approx(46.4e-12, abs=0.1e-12)
    assert list(result["model_codes"]) == [126] * 6 + [129, 129, 129, 130]
    assert list(result["model_ones"] * 2 - 31) == [-1, -1, 1, -17, -17, -15, -15, -13, -13, -13]


def test_recorded_run_b_without_the_dac_steps_fails(tmp_path):
    assert agreement.step_error_pct(without_steps(recorded_start()), recorded_record(), tmp_path) > LIMIT_PCT


# The World already reads 20.7 % from run b, mostly because its TDC reads one code more than the
# deck's at three of the late cycles and its 126 to 129 step lags about twice the deck's. A KDCO
# 1.3 times the fitted one or a reversed refdtc moves the World towards run b there, so these
# two stay listed as misses until the World's TDC and DAC fits follow the deck.
@pytest.mark.xfail(strict=True, reason="the World's own error at tt has the size and sign of a KDCO 1.3 times")
def test_recorded_run_b_with_a_third_more_kdco_fails(tmp_path):
    assert agreement.step_error_pct(scaled_kdco(recorded_start(), 1.3), recorded_record(), tmp_path) > LIMIT_PCT


@pytest.mark.xfail(strict=True, reason="the World's TDC reads one code off the deck's at three late cycles")
def test_recorded_run_b_with_a_reversed_refdtc_fails(tmp_path):
    assert agreement.step_error_pct(reversed_refdtc(recorded_start()), recorded_record(), tmp_path) > LIMIT_PCT


def test_recorded_run_b_with_less_kdco_fails(tmp_path):
    assert agreement.step_error_pct(scaled_kdco(recorded_start(), 1 / 1.3), recorded_record(), tmp_path) > LIMIT_PCT


@pytest.mark.parametrize("change", ["kdco", "refdtc", "steps"])
def test_world_against_itself_from_the_recorded_start_fails_when_changed(change, tmp_path):
    start, record = model_truth(recorded_start(), tmp_path)
    assert agreement.step_error_pct(start, record, tmp_path) == pytest.approx(0, abs=1e-9)
    changed = {"kdco": lambda: scaled_kdco(start, 1.3), "refdtc": lambda: reversed_refdtc(start),
               "steps": lambda: without_steps(start)}[change]()
    assert agreement.step_error_pct(changed, record, tmp_path) > LIMIT_PCT


def test_recorded_dac_steps_are_large():
    start = recorded_start()
    table = start["world"]["fine_excess"]
    low = table["low"]
    assert table["excess_s"][126 - low][129 - low] < -10e-12
    assert table["excess_s"][127 - low][128 - low] < -10e-12


# At fast run b corrects 45.8 ps by its last cycle with two codes of change, too little for a
# KDCO 1.3 times the fitted one or a reversed refdtc to move the World by the row's 20 %.
FAST_CASE = json.loads((CASES / "run_b_fast.json").read_text())


def test_recorded_run_b_at_fast_against_the_world(tmp_path):
    result = agreement.compare(copy.deepcopy(FAST_CASE["start"]), FAST_CASE["record"], tmp_path)
    assert result["step_error_pct"] == pytest.approx(12.54, abs=0.05)
    assert result["correction_s"] == pytest.approx(45.8e-12, abs=0.1e-12)


@pytest.mark.xfail(strict=True, reason="run b at fast shows too little correction for the change to reach 20 %")
@pytest.mark.parametrize("change", ["kdco", "refdtc"])
def test_recorded_run_b_at_fast_with_a_changed_world_fails(change, tmp_path):
    start = copy.deepcopy(FAST_CASE["start"])
    changed = scaled_kdco(start, 1.3) if change == "kdco" else reversed_refdtc(start)
    assert agreement.step_error_pct(changed, FAST_CASE["record"], tmp_path) > LIMIT_PCT


# At fast run b locks at fine 111 with its phase near a TDC threshold. The World of the signoff sim
# of 1a9525b took the taps at their arrivals, so it read one more one than run b in every lock
# cycle (run b read 15, 15 and 16, from the bench's log) and its code fell to 110 a cycle after the
# step, where run b's held 111. The World of the next fit offsets each tap parity by the measured
# leads of the 16th and 17th ones, and the same run b (its record is the same to the bit) follows.
ARRIVAL_CASE = json.loads((CASES / "run_b_fast_arrival_taps.json").read_text())
LOCK_TAP_CASE = json.loads((CASES / "run_b_fast_lock_taps.json").read_text())
TDC_FIELDS = ("tdc_bins_s", "tdc_offset_s")


def test_recorded_run_b_at_fast_is_the_same_in_both_cases():
    assert ARRIVAL_CASE["record"] == LOCK_TAP_CASE["record"]


def test_recorded_run_b_at_fast_with_arrival_taps_misses(tmp_path):
    result = agreement.compare(copy.deepcopy(ARRIVAL_CASE["start"]), ARRIVAL_CASE["record"], tmp_path)
    assert result["step_error_pct"] == pytest.approx(24.72, abs=0.05)
    assert list(result["model_ones"][:3]) == [16, 16, 17]
    assert list(result["model_codes"][:4]) == [111, 111, 111, 110]


def test_recorded_run_b_at_fast_with_lock_taps_follows(tmp_path):
    result = agreement.compare(copy.deepcopy(LOCK_TAP_CASE["start"]), LOCK_TAP_CASE["record"], tmp_path)
    assert result["step_error_pct"] == pytest.approx(13.26, abs=0.05)
    assert result["step_error_pct"] <= LIMIT_PCT
    assert list(result["model_ones"][:2]) == [15, 15]
    assert list(result["model_codes"][:6]) == [111] * 6


def test_recorded_run_b_at_fast_with_the_taps_swapped_misses(tmp_path):
    start = copy.deepcopy(LOCK_TAP_CASE["start"])
    for key in TDC_FIELDS:
        start["world"][key] = copy.deepcopy(ARRIVAL_CASE["start"]["world"][key])
    assert agreement.step_error_pct(start, LOCK_TAP_CASE["record"], tmp_path) > LIMIT_PCT


# GARBLED INPUT

def _without(mapping, key):
    del mapping[key]
    return mapping


START_FAULTS = {
    "no world": lambda value: _without(value, "world"),
    "no registers": lambda value: _without(value, "registers"),
    "no fine excess": lambda value: _without(value["world"], "fine_excess"),
    "short excess row": lambda value: value["world"]["fine_excess"]["excess_s"][3].pop(),
    "nan excess": lambda value: value["world"]["fine_excess"]["excess_s"][2].__setitem__(3, math.nan),
    "preset off the excess": lambda value: value["world"]["fine_excess"].update(low=200),
    "short refdtc": lambda value: value["world"].update(refdtc_s=value["world"]["refdtc_s"][:15]),
    "short fine curve": lambda value: value["world"].update(fine_curve_hz=value["world"]["fine_curve_hz"][:255]),
    "text period": lambda value: value.update(dco_period_s="312 ps"),
    "integral off the load": lambda value: value["registers"].update(integral_code=100),
    "residue left": lambda value: value["registers"].update(residue=5),
    "gain out of range": lambda value: value["registers"].update(kp=1024),
    "lfsr of zeros": lambda value: value["registers"].update(lfsr=0),
    "another band": lambda value: value.update(band="mb"),
    "another ratio": lambda value: value.update(pm1=6),
    "edges falling": lambda value: value.update(divider_edges_s=value["divider_edges_s"][::-1]),
    "phase not from its edges": lambda value: value["divider_phase_s"].__setitem__(0, -250e-12),
    "change before an edge": lambda value: value.update(first_code_change_s=value["divider_edges_s"][-1] - 1e-9),
}

RECORD_FAULTS = {
    "no phases": lambda value: _without(value, "divider_phase_s"),
    "no dither": lambda value: _without(value, "dither_codes"),
    "nan phase": lambda value: value["divider_phase_s"].__setitem__(5, math.nan),
    "short codes": lambda value: value.update(cycle_codes=value["cycle_codes"][:-1]),
    "code as text": lambda value: value["cycle_codes"].__setitem__(4, "126"),
    "dither out of range": lambda value: value["dither_codes"].__setitem__(4, 16),
    "references shifted": lambda value: value.update(
        reference_edges_s=[edge + 5e-12 for edge in value["reference_edges_s"]]),
    "release edge left out": lambda value: value.update(reference_edges_s=value["reference_edges_s"][1:]),
    "code change too early": lambda value: value["cycle_codes"].__setitem__(1, 127),
    "another start": lambda value: value["divider_phase_s"].__setitem__(0, -300e-12),
}


@pytest.mark.parametrize("fault", sorted(START_FAULTS))
def test_garbled_start_fails(fault, tmp_path):
    garbled = recorded_start()
    START_FAULTS[fault](garbled)
    with pytest.raises(ValueError):
        agreement.step_error_pct(garbled, recorded_record(), tmp_path)


@pytest.mark.parametrize("fault", sorted(RECORD_FAULTS))
def test_garbled_record_fails(fault, tmp_path):
    garbled = recorded_record()
    RECORD_FAULTS[fault](garbled)
    with pytest.raises(ValueError):
        agreement.step_error_pct(recorded_start(), garbled, tmp_path)


def test_missing_input_fails(tmp_path):
    with pytest.raises(ValueError):
        agreement.step_error_pct(None, recorded_record(), tmp_path)
    with pytest.raises(ValueError):
        agreement.step_error_pct(recorded_start(), {}, tmp_path)


def test_record_that_runs_free_fails(tmp_path):
    state = agreement.read_start(recorded_start())
    free = recorded_record()
    count = len(state["divider_edges"])
    free["divider_phase_s"] = [*free["divider_phase_s"][:count],
                               *agreement.free_phases(state, CYCLES)[count:].tolist()]
    with pytest.raises(ValueError, match="below"):
        agreement.step_error_pct(recorded_start(), free, tmp_path)
