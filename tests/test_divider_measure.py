import numpy as np
import pytest

from adpll import divider_measure as dm


def edges(period, count, start=0.0):
    return start + period * np.arange(count)


def test_counts_of_a_known_ratio():
    clock = edges(1.0, 100, start=0.3)
    output = edges(23.0, 4, start=5.0)
    assert list(dm.cycle_counts(clock, output)) == [23, 23, 23]


def test_counts_catch_a_doubled_ratio():
    clock = edges(0.5, 200, start=0.3)
    output = edges(23.0, 4, start=5.0)
    assert list(dm.cycle_counts(clock, output)) == [46, 46, 46]


def test_unequal_counts_in_both_orders():
    clock = edges(1.0, 100, start=0.5)
    short_first = np.array([2.0, 22.0, 45.0])
    long_first = np.array([2.0, 25.0, 45.0])
    assert list(dm.cycle_counts(clock, short_first)) == [20, 23]
    assert list(dm.cycle_counts(clock, long_first)) == [23, 20]
    assert dm.count_errors(dm.cycle_counts(clock, short_first), 23) == 1
    assert dm.count_errors(dm.cycle_counts(clock, long_first), 20) == 1


def test_an_input_edge_on_the_boundary_counts_once():
    clock = edges(1.0, 30)
    output = np.array([4.0, 8.0, 12.0])
    assert list(dm.cycle_counts(clock, output)) == [4, 4]


def test_launch_delay_of_a_known_chain():
    clock = edges(1.0, 50, start=0.0)
    launch = clock[[8, 16, 24]] + 0.1
    output = launch + 0.25
    assert dm.launch_delays(clock, launch, output) == pytest.approx([0.35, 0.35, 0.35])


def test_launch_delay_longer_than_a_period_needs_the_launch_edge():
    clock = edges(1.0, 50)
    launch = clock[[8, 16]] + 0.2
    output = launch + 1.5
    assert dm.launch_delays(clock, launch, output) == pytest.approx([1.7, 1.7])


def test_transitions_count_both_edges():
    t = np.linspace(0, 10e-9, 10001)
    v = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * 1e9 * t + 0.1))
    assert dm.transitions(t, v, 0.6) == 20
    assert dm.transitions(t, v, 0.6, start=5e-9) == 10


def test_a_quiet_line_has_no_transitions():
    t = np.linspace(0, 50e-9, 501)
    assert dm.transitions(t, np.full_like(t, 1.2), 0.6) == 0


def test_differential_transitions_of_a_known_ring():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.2 * np.sin(2 * np.pi * 3e9 * t)
    assert dm.differential_transitions(t, v, 0.05) == 59
    assert dm.differential_transitions(t, 0.2 * np.sin(2 * np.pi * 1.5e9 * t), 0.05) == 29
    assert dm.differential_transitions(t, v, 0.05, start=5e-9) == 29


def test_differential_transitions_ignore_ripple_in_the_band():
    t = np.linspace(0, 50e-9, 5001)
    held = 0.2 + 0.01 * np.sin(2 * np.pi * 1e9 * t)
    assert dm.differential_transitions(t, held, 0.05) == 0
    assert dm.differential_transitions(t, -held, 0.05) == 0
    assert dm.differential_transitions(t, 0.04 * np.sin(2 * np.pi * 1e9 * t), 0.05) == 0


def test_differential_transitions_count_one_flip_either_way():
    t = np.linspace(0, 10e-9, 1001)
    rising = np.where(t < 5e-9, -0.2, 0.2)
    assert dm.differential_transitions(t, rising, 0.05) == 1
    assert dm.differential_transitions(t, -rising, 0.05) == 1


@pytest.mark.parametrize("t, v, band", [
    ([0.0, 1.0, 2.0], [0.2, float("nan"), -0.2], 0.05),
    ([0.0, 1.0], [0.2], 0.05),
    ([0.0, 1.0, 2.0], [0.2, -0.2, 0.2], 0.0),
    ([], [], 0.05),
])
def test_garbled_differential_waveform_fails(t, v, band):
    with pytest.raises(ValueError):
        dm.differential_transitions(t, v, band)


@pytest.mark.parametrize("clock, output", [
    ([], [1.0, 2.0]),
    ([0.0, 1.0, 2.0], [1.0]),
    ([0.0, 2.0, 1.0], [0.5, 1.5]),
    ([0.0, float("nan"), 2.0], [0.5, 1.5]),
    ([1.0, 2.0, 3.0], [0.5, 2.5]),
])
def test_garbled_edges_fail(clock, output):
    with pytest.raises(ValueError):
        dm.cycle_counts(clock, output)


def test_no_counts_fail():
    with pytest.raises(ValueError):
        dm.count_errors([], 20)


@pytest.mark.parametrize("t, v", [
    ([0.0], [0.0]),
    ([0.0, 1.0], [0.0, float("nan")]),
    ([1.0, 0.0], [0.0, 1.0]),
])
def test_garbled_waveform_fails(t, v):
    with pytest.raises(ValueError):
        dm.transitions(t, v, 0.5)


def test_a_run_that_ends_early_fails():
    with pytest.raises(ValueError):
        dm.transitions([0.0, 1e-9], [0.0, 1.0], 0.5, start=2e-9)


def test_program_words_of_the_extreme_ratios():
    assert dm.program(20) == (4, 0)
    assert dm.program(32) == (7, 0)
    assert dm.program(23) == (4, 3)
    with pytest.raises(ValueError):
        dm.program(19)
    with pytest.raises(ValueError):
        dm.program(33)


def test_restart_cycles_add_two_fifths_only_with_a_swallow():
    assert dm.restart_cycles(20) == 20
    assert dm.restart_cycles(28) == 28
    assert dm.restart_cycles(21) == 23
    assert dm.restart_cycles(31) == 33


def test_restart_count_of_a_right_first_edge():
    clock = np.arange(200) + 0.1
    prescaler = clock[::4] + 0.35
    first = int(np.searchsorted(prescaler, 30.0, side="right"))
    for slip in (0, 1):
        div = prescaler[first + slip + 5] + 0.2
        result = dm.restart_count(clock, prescaler, 30.0, div, 20)
        assert result == (slip, 20)
        assert not dm.restart_error(*result, 20)


def test_restart_count_catches_a_late_edge_and_a_wrong_count():
    clock = np.arange(200) + 0.1
    prescaler = clock[::4] + 0.35
    release = 30.0
    first = int(np.searchsorted(prescaler, release, side="right"))
    # Launched P = 5 prescaler edges after the edge two after the first: a slip of 2.
    div = prescaler[first + 2 + 5] + 0.2
    slip, cycles = dm.restart_count(clock, prescaler, release, div, 20)
    assert (slip, cycles) == (2, 20)
    assert dm.restart_error(slip, cycles, 20)
    assert dm.restart_error(0, 24, 20)
    assert dm.restart_error(0, 20, 21)
    assert not dm.restart_error(1, 23, 21)


def test_restart_count_needs_edges_after_the_release():
    clock = np.arange(100) + 0.1
    prescaler = clock[::4] + 0.35
    with pytest.raises(ValueError):
        dm.restart_count(clock, prescaler, 200.0, 210.0, 20)
    with pytest.raises(ValueError):
        dm.restart_count(clock, prescaler, 30.0, 31.0, 20)
    with pytest.raises(ValueError):
        dm.restart_count(clock, prescaler[::-1], 30.0, 60.0, 20)


def test_high_times_of_a_known_pulse():
    t = np.linspace(0, 100e-9, 100001)
    v = np.where((t % 10e-9) < 4e-9, 1.2, 0.0)
    highs = dm.high_times(t[1:], v[1:], 0.6)
    assert highs == pytest.approx(np.full(highs.size, 4e-9), abs=2e-12)
    lows = dm.high_times(t[1:], 1.2 - v[1:], 0.6)
    assert lows == pytest.approx(np.full(lows.size, 6e-9), abs=2e-12)


def test_high_times_skip_a_pulse_without_a_fall():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where(t > 5e-9, 1.2, 0.0)
    assert dm.high_times(t, v, 0.6).size == 0


def test_restart_count_catches_a_halved_prescaler():
    clock = np.arange(300) + 0.1
    prescaler = clock[::8] + 0.35
    first = int(np.searchsorted(prescaler, 30.0, side="right"))
    div = prescaler[first + 5] + 0.2
    slip, cycles = dm.restart_count(clock, prescaler, 30.0, div, 20)
    assert (slip, cycles) == (0, 40)
    assert dm.restart_error(slip, cycles, 20)
