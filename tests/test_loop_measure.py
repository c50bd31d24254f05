import math

import numpy as np
import pytest

from adpll import loop_measure

VCD = """$date today $end
$timescale 1 fs $end
$var wire 1 ! ckr $end
$var wire 1 " b1 $end
$var wire 1 # b0 $end
$enddefinitions $end
$dumpvars
0!
0"
0#
$end
#1000
1!
1"
#2000
0!
x#
#3000
1!
1#
#4000
0!
0"
"""


@pytest.fixture
def vcd(tmp_path):
    path = tmp_path / "run.vcd"
    path.write_text(VCD)
    return loop_measure.read_vcd(path)


# VCD READING

def test_vcd_levels_and_times(vcd):
    times, levels = vcd["ckr"]
    assert times == pytest.approx([0, 1e-12, 2e-12, 3e-12, 4e-12])
    assert list(levels) == [0, 1, 0, 1, 0]
    assert list(vcd["b0"][1]) == [0, -1, 1]


def test_edges_tell_rise_from_fall(vcd):
    assert loop_measure.edges(vcd["ckr"], "rise") == pytest.approx([1e-12, 3e-12])
    assert loop_measure.edges(vcd["ckr"], "fall") == pytest.approx([2e-12, 4e-12])


def test_word_is_msb_first(vcd):
    assert list(loop_measure.word(vcd, ["b1", "b0"], [1.5e-12, 3.5e-12])) == [2, 3]
    assert list(loop_measure.word(vcd, ["b0", "b1"], [3.5e-12])) == [3]
    assert list(loop_measure.word(vcd, ["b0", "b1"], [1.5e-12])) == [1]


def _bus(rows):
    times = np.arange(len(rows), dtype=float) * 1e-9
    names = ["t2", "t1", "t0", "b1", "b0"]
    return {name: (times, np.array([int(row[index]) for row in rows])) for index, name in enumerate(names)}


def test_bus_codes_count_cells_over_the_binary_bits():
    signals = _bus(["00110", "01101", "11111", "00000"])
    codes = loop_measure.bus_codes(signals, ["t2", "t1", "t0"], ["b1", "b0"], [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9])
    assert list(codes) == [6, 9, 15, 0]


def test_bus_codes_reject_a_broken_thermometer():
    signals = _bus(["00100", "10100"])
    with pytest.raises(ValueError, match="thermometer"):
        loop_measure.bus_codes(signals, ["t2", "t1", "t0"], ["b1", "b0"], [0.5e-9, 1.5e-9])
    with pytest.raises(KeyError):
        loop_measure.bus_codes(signals, ["t3", "t2", "t1", "t0"], ["b1", "b0"], [0.5e-9])


def test_unknown_bit_fails(vcd):
    with pytest.raises(ValueError):
        loop_measure.word(vcd, ["b1", "b0"], [2.5e-12])


def test_missing_vcd_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        loop_measure.read_vcd(tmp_path / "none.vcd")


def test_garbled_vcd_fails(tmp_path):
    path = tmp_path / "bad.vcd"
    path.write_text(VCD.replace("#2000", "#2k00"))
    with pytest.raises(ValueError):
        loop_measure.read_vcd(path)
    path.write_text(VCD.replace("1\"", "1?"))
    with pytest.raises(ValueError):
        loop_measure.read_vcd(path)
    path.write_text("$timescale 1 fs $end\n")
    with pytest.raises(ValueError):
        loop_measure.read_vcd(path)


# LOCK JUDGEMENT

def test_settled_at_start_of_last_quiet_run():
    errors = [33, -19, 9, 5, 4] + [1, -1] * 35
    times = np.arange(len(errors)) * 10e-9
    settled, when = loop_measure.settling(times, errors)
    assert settled
    assert when == pytest.approx(50e-9)


def test_short_quiet_run_is_not_settled():
    errors = [9] * 5 + [1] * 63
    assert loop_measure.settling(np.arange(68) * 1e-8, errors) == (False, None)
    errors = [9] * 5 + [1] * 64
    assert loop_measure.settling(np.arange(69) * 1e-8, errors)[0]


def test_error_at_the_end_is_not_settled():
    errors = [1] * 100 + [-5]
    assert loop_measure.settling(np.arange(101) * 1e-8, errors) == (False, None)


# COUNT

def test_cycle_counts():
    fast = np.arange(200) * 0.3125e-9 + 0.1e-9
    slow = fast[[10, 42, 74, 105]] + 0.05e-9
    assert list(loop_measure.cycle_counts(fast, slow)) == [32, 32, 31]


def test_cycle_counts_needs_sorted_edges():
    with pytest.raises(ValueError):
        loop_measure.cycle_counts([3.0, 2.0, 4.0], [1.0, 5.0])
    with pytest.raises(ValueError):
        loop_measure.cycle_counts([1.0, 2.0], [1.5])


# SPUR

def _edges(amplitudes, cycles=10, per_cycle=32, frequency=3.2e9):
    index = np.arange(cycles * per_cycle)
    times = index / frequency
    for harmonic, amplitude in amplitudes.items():
        times = times + amplitude * np.sin(2 * np.pi * harmonic * index / per_cycle + 0.3)
    return times


def test_spur_of_known_deviation():
    assert loop_measure.spur_dbc(_edges({1: 1.8e-12}), 32, 3.2e9) == pytest.approx(-34.86, abs=0.05)
    assert loop_measure.spur_dbc(_edges({1: 3.6e-12}), 32, 3.2e9) == pytest.approx(-28.84, abs=0.05)


def test_spur_picks_the_worst_harmonic_in_either_order():
    first = loop_measure.spur_dbc(_edges({1: 2e-12, 3: 0.5e-12}), 32, 3.2e9)
    third = loop_measure.spur_dbc(_edges({1: 0.5e-12, 3: 2e-12}), 32, 3.2e9)
    assert first == pytest.approx(20 * math.log10(math.pi * 3.2e9 * 2e-12), abs=0.05)
    assert third == pytest.approx(first, abs=0.05)
    amplitudes = loop_measure.periodic_deviation(_edges({1: 0.5e-12, 3: 2e-12}), 32)
    assert amplitudes[2] == pytest.approx(2e-12, rel=1e-3)
    assert amplitudes[0] == pytest.approx(0.5e-12, rel=1e-3)


def test_spur_rejects_bad_edges():
    with pytest.raises(ValueError):
        loop_measure.spur_dbc(_edges({})[:40], 32, 3.2e9)
    edges = _edges({})
    edges[5] = edges[3]
    with pytest.raises(ValueError):
        loop_measure.spur_dbc(edges, 32, 3.2e9)


# CORRECTION ON THE EDGES

T_REF = 10e-9
T_RES = 35e-12
KDCO = 1.25e6
F_LOCK = 3.2e9
PRESET = 124
CKR_DELAY = 0.7e-9


def _reversed(code):
    return int(f"{code:08b}"[::-1], 2)


def _step_record(reverse=False, lead_steps=8, cycles=10, kp=12, ki=12, lock_cycles=0):
    """Edges of a loop that starts with its divider edge lead_steps TDC steps early.

    The DCO runs at F_LOCK at the preset and follows the fine code with KDCO, or follows the
    bit-reversed code when reverse is set. The filter has two cycles of latency like the RTL.
    With lock_cycles the divider starts at its reference edge, as run b does, and the reference
    edges after that many cycles move so that it is lead_steps TDC steps early.
    """
    def frequency(code):
        dac = _reversed(code) if reverse else code
        reference = _reversed(PRESET) if reverse else PRESET
        return F_LOCK + KDCO * (dac - reference)

    references = np.arange(cycles + 1) * T_REF
    if lock_cycles:
        references[lock_cycles + 1:] += lead_steps * T_RES
    boundaries = references + CKR_DELAY
    schedule = {0: PRESET, 1: PRESET}
    first = references[1] - (0.4 if lock_cycles else lead_steps) * T_RES
    edges = [first - 40 / F_LOCK]
    dividers, errors, integral = [], [], 0.0
    count = None
    while len(dividers) < cycles:
        now = edges[-1]
        passed = int(np.searchsorted(boundaries, now, side="right")) - 1
        code = schedule.get(max(passed, 0), schedule[max(schedule)])
        edges.append(now + 1 / frequency(code))
        if count is None and edges[-1] >= first - 0.5 / F_LOCK:
            count = 0
        if count is not None:
            if count % 32 == 0:
                dividers.append(edges[-1])
                index = len(dividers)
                ones = int(np.clip(16 + np.floor((references[index] - edges[-1]) / T_RES), 0, 32))
                error = 2 * ones - 31
                errors.append(error)
                integral += ki * error / 4096
                schedule[index + 2] = int(np.clip(round(PRESET - integral - kp * error / 64), 0, 255))
            count += 1
    codes = np.array([schedule.get(index, schedule[max(schedule)]) for index in range(cycles)])
    return np.array(edges), np.array(dividers), boundaries, codes, references


def _judge(record, tolerance=2.0, lock_cycles=0):
    edges, dividers, boundaries, codes, references = record
    periods = loop_measure.cycle_periods(edges, boundaries, settle=T_REF / 4)
    middles = (boundaries[:-1] + boundaries[1:]) / 2
    ratio, _ = loop_measure.period_gain(periods, codes, KDCO, F_LOCK, middles)
    phases = loop_measure.phase_errors(dividers, references, 0.0)[lock_cycles:]
    return ratio, phases, loop_measure.correction_ok(ratio, phases, tolerance, 0.1, 2 * T_RES)


def test_cycle_periods_of_known_edges():
    edges = np.concatenate([np.arange(0, 10e-9, 300e-12), 10e-9 + np.arange(0, 10e-9, 320e-12)])
    periods = loop_measure.cycle_periods(edges, [0.0, 10e-9, 20e-9])
    assert periods == pytest.approx([300e-12, 320e-12], rel=1e-9)
    settled = loop_measure.cycle_periods(edges, [0.0, 10e-9, 20e-9], settle=2e-9)
    assert settled == pytest.approx([300e-12, 320e-12], rel=1e-9)


def test_period_gain_known_slope_and_sign():
    codes = np.array([120, 121, 122, 123, 124])
    periods = 1 / (F_LOCK + KDCO * (codes - 124))
    assert loop_measure.period_gain(periods, codes, KDCO, F_LOCK)[0] == pytest.approx(1.0, rel=0.01)
    assert loop_measure.period_gain(periods, codes[::-1], KDCO, F_LOCK)[0] == pytest.approx(-1.0, rel=0.01)
    assert loop_measure.period_gain(periods, codes, 2 * KDCO, F_LOCK)[0] == pytest.approx(0.5, rel=0.01)


def test_period_gain_apart_from_a_drift():
    codes = np.array([127, 127, 124, 124, 123, 124, 122, 123, 122])
    times = np.arange(codes.size) * 10e-9
    drift = -0.01e-12 / 1e-9
    periods = 1 / (F_LOCK + KDCO * (codes - 124)) + drift * times
    ratio, fitted = loop_measure.period_gain(periods, codes, KDCO, F_LOCK, times)
    assert ratio == pytest.approx(1.0, rel=0.01)
    assert fitted == pytest.approx(drift, rel=0.01)
    assert not 0.5 <= loop_measure.period_gain(periods, codes, KDCO, F_LOCK)[0] <= 2
    with pytest.raises(ValueError):
        loop_measure.period_gain(periods[:4], [124, 123, 122, 121], KDCO, F_LOCK, times[:4])


def test_phase_errors_pair_nearest_reference():
    references = np.array([10e-9, 20e-9, 30e-9])
    dividers = np.array([9.7e-9, 20.2e-9, 29.95e-9])
    assert loop_measure.phase_errors(dividers, references, 0.0) == pytest.approx([-0.3e-9, 0.2e-9, -0.05e-9])
    assert loop_measure.phase_errors(dividers, references, 0.1e-9) == pytest.approx([-0.4e-9, 0.1e-9, -0.15e-9])


def test_correct_loop_passes():
    ratio, phases, ok = _judge(_step_record())
    assert ok
    assert ratio == pytest.approx(1.0, abs=0.2)
    assert phases[0] == pytest.approx(-8 * T_RES, abs=1e-12)
    assert abs(phases[-1]) < 0.8 * abs(phases[0])


def test_late_step_passes_too():
    assert _judge(_step_record(lead_steps=-8))[2]


def test_reversed_fine_bus_fails():
    ratio, phases, ok = _judge(_step_record(reverse=True))
    assert not ok
    assert not 0.5 <= ratio <= 2


def test_late_step_after_cycles_in_lock_passes():
    ratio, phases, ok = _judge(_step_record(lead_steps=-8, lock_cycles=3, kp=24, ki=24), lock_cycles=3)
    assert ok
    assert phases[0] == pytest.approx(7.6 * T_RES, abs=1e-12)


def test_reversed_fine_bus_after_cycles_in_lock_fails():
    ratio, phases, ok = _judge(_step_record(reverse=True, lead_steps=-8, lock_cycles=3, kp=24, ki=24),
                               lock_cycles=3)
    assert not ok
    assert not 0.5 <= ratio <= 2


def test_gain_outside_the_tolerance_fails():
    edges, dividers, boundaries, codes, references = _step_record()
    periods = loop_measure.cycle_periods(edges, boundaries, settle=T_REF / 4)
    for kdco in (KDCO / 3, 3 * KDCO, -KDCO):
        ratio, _ = loop_measure.period_gain(periods, codes, kdco, F_LOCK)
        phases = loop_measure.phase_errors(dividers, references, 0.0)
        assert not loop_measure.correction_ok(ratio, phases, 2.0, 0.1, 2 * T_RES)


def test_growing_phase_error_fails():
    errors = np.array([-280e-12, -300e-12, -320e-12])
    assert not loop_measure.correction_ok(1.0, errors)
    assert loop_measure.correction_ok(1.0, errors[::-1])


def test_step_not_shown_fails():
    with pytest.raises(ValueError):
        loop_measure.correction_ok(1.0, [20e-12, 5e-12], minimum=70e-12)


def test_one_code_shows_no_gain():
    with pytest.raises(ValueError):
        loop_measure.period_gain([312e-12, 313e-12], [124, 124], KDCO, F_LOCK)


@pytest.mark.parametrize("edges, boundaries", [
    ([], [0.0, 1e-9]),
    ([0.1e-9, 0.2e-9, float("nan"), 0.4e-9], [0.0, 1e-9]),
    ([0.3e-9, 0.2e-9, 0.4e-9, 0.5e-9], [0.0, 1e-9]),
    (np.arange(0, 10e-9, 0.3e-9), [0.0]),
    (np.arange(0, 10e-9, 0.3e-9), [0.0, 0.1e-9, 10e-9]),
])
def test_garbled_edges_fail(edges, boundaries):
    with pytest.raises(ValueError):
        loop_measure.cycle_periods(edges, boundaries)


def test_garbled_gain_and_phase_inputs_fail():
    with pytest.raises(ValueError):
        loop_measure.period_gain([312e-12, float("nan")], [123, 124], KDCO, F_LOCK)
    with pytest.raises(ValueError):
        loop_measure.period_gain([312e-12], [123, 124], KDCO, F_LOCK)
    with pytest.raises(ValueError):
        loop_measure.period_gain([312e-12, 313e-12], [123, 124], 0.0, F_LOCK)
    with pytest.raises(ValueError):
        loop_measure.phase_errors([], [10e-9], 0.0)
    with pytest.raises(ValueError):
        loop_measure.correction_ok(float("nan"), [1e-10, 0.5e-10])
    with pytest.raises(ValueError):
        loop_measure.correction_ok(1.0, [1e-10])


# LOCK CODE OF THE DECK

CURVE = 3.1e9 + 1.25e6 * np.arange(256)


def steady_edges(period, count, start=0.0):
    return start + period * np.arange(count + 1)


def test_dco_on_the_fitted_curve_keeps_its_code():
    code, period = loop_measure.lock_code_at(steady_edges(1 / CURVE[80], 40), 0.0, 80, CURVE, 3.2e9)
    assert period == pytest.approx(1 / CURVE[80])
    assert code == pytest.approx(80, abs=1e-6)


def test_slow_dco_raises_the_code_and_fast_lowers_it():
    slow, _ = loop_measure.lock_code_at(steady_edges(1.01 / CURVE[80], 40), 0.0, 80, CURVE, 3.2e9)
    fast, _ = loop_measure.lock_code_at(steady_edges(0.99 / CURVE[80], 40), 0.0, 80, CURVE, 3.2e9)
    assert slow == pytest.approx((3.2e9 * 1.01 - 3.1e9) / 1.25e6, abs=1e-6)
    assert fast == pytest.approx((3.2e9 * 0.99 - 3.1e9) / 1.25e6, abs=1e-6)
    assert slow > 80 > fast


def test_edges_before_start_are_left_out():
    edges = np.concatenate([steady_edges(280e-12, 10), steady_edges(1 / CURVE[120], 40, 3e-9)[1:]])
    code, period = loop_measure.lock_code_at(edges, 3e-9, 120, CURVE, CURVE[120])
    assert period == pytest.approx(1 / CURVE[120], rel=1e-9)
    assert code == pytest.approx(120, abs=1e-3)


@pytest.mark.parametrize("edges", [np.arange(2) * 3e-10,
                                   np.array([0, 3e-10, 2e-10] + [k * 3e-10 for k in range(3, 20)]),
                                   np.array([float("nan")] + [k * 3e-10 for k in range(1, 20)])])
def test_lock_code_of_garbled_or_short_edges_fails(edges):
    with pytest.raises(ValueError):
        loop_measure.lock_code_at(edges, 0.0, 100, CURVE, 3.2e9)


@pytest.mark.parametrize("curve", [CURVE[::-1], CURVE[:1], np.where(np.arange(256) == 9, np.nan, CURVE)])
def test_lock_code_with_a_bad_curve_fails(curve):
    with pytest.raises(ValueError):
        loop_measure.lock_code_at(steady_edges(312e-12, 40), 0.0, 0, curve, 3.2e9)


def test_lock_code_outside_the_fine_range_or_after_the_edges_fails():
    with pytest.raises(ValueError, match="outside"):
        loop_measure.lock_code_at(steady_edges(0.8 / CURVE[80], 40), 0.0, 80, CURVE, 3.2e9)
    with pytest.raises(ValueError):
        loop_measure.lock_code_at(steady_edges(312e-12, 40), 1e-6, 100, CURVE, 3.2e9)
