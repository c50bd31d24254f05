import math

import numpy as np
import pytest

from adpll import cosim_cases, loop_analysis

T_REF = 10e-9
GAIN = 0.042
INTEGRAL = 1 / 64
LATENCY = 2
SETTLE = 3000
RECORD = 8192
BW_GRID = np.array([0.4, 0.6, 0.8, 0.9, 1.0, 1.1, 1.25, 1.5, 2.0]) * 1e6
PM_GRID = np.array([0.3, 0.45, 0.55, 0.65, 0.75, 0.9, 1.2]) * 1e6


def open_loop(frequency, gain=GAIN):
    z = np.exp(2j * np.pi * frequency * T_REF)
    return gain * (1 + INTEGRAL / (1 - 1 / z)) * z ** -LATENCY / (z - 1)


def exact():
    """-3 dB point and phase margin of the linear loop, from its transfer function."""
    grid = np.logspace(5, 7, 400001)
    loop = open_loop(grid)
    closed = np.abs(loop / (1 + loop))
    bandwidth = grid[np.nonzero(closed < 1 / math.sqrt(2))[0][0]]
    unity = np.nonzero(np.abs(loop) < 1)[0][0]
    return bandwidth, 180 + math.degrees(np.angle(loop[unity]))


def simulate(frequency, mode, gain=GAIN, amplitude=0.2, noise=0.0, seed=1):
    """Linear z-domain loop in TDC steps; a tone on the reference or injected at the detector.

    noise is the rms of a random walk added to the output phase each cycle, a stand-in for DCO noise.
    """
    tone = amplitude * np.sin(2 * np.pi * frequency * T_REF * np.arange(SETTLE + RECORD))
    if mode == "reference":
        return run_loop(tone, 0 * tone, gain, noise, seed)
    return run_loop(0 * tone, tone, gain, noise, seed)


def run_loop(reference, injected, gain=GAIN, noise=0.0, seed=1):
    cycles = reference.size
    walk = np.random.default_rng(seed).normal(0.0, noise, cycles)
    output = np.zeros(cycles + 1)
    detector = np.zeros(cycles)
    control = np.zeros(cycles)
    integral = 0.0
    for k in range(cycles):
        detector[k] = reference[k] + injected[k] - output[k]
        integral += INTEGRAL * detector[k]
        control[k] = detector[k] + integral
        drive = control[k - LATENCY] if k >= LATENCY else 0.0
        output[k + 1] = output[k] + gain * drive + walk[k]
    window = slice(SETTLE, cycles)
    return reference[window], injected[window], output[:-1][window], detector[window]


def measured_bandwidth(gain=GAIN, grid=BW_GRID):
    responses = []
    for frequency in grid:
        reference, _, output, _ = simulate(frequency, "reference", gain)
        responses.append(loop_analysis.transfer(reference, output, frequency, T_REF))
    return loop_analysis.minus_3db(grid, responses)


def measured_margin(gain=GAIN, sign=1, grid=PM_GRID):
    gains = []
    for frequency in grid:
        _, _, output, detector = simulate(frequency, "injection", gain)
        gains.append(loop_analysis.loop_gain(sign * output, detector, frequency, T_REF))
    return loop_analysis.phase_margin(grid, gains)


# KNOWN LOOP
def test_exact_answers_match_the_plan():
    bandwidth, margin = exact()
    assert bandwidth == pytest.approx(1.01e6, rel=0.01)
    assert margin == pytest.approx(64.5, abs=0.3)


def test_bandwidth_of_known_loop():
    bandwidth, _ = exact()
    assert measured_bandwidth() == pytest.approx(bandwidth, rel=0.02)


def test_bandwidth_sees_double_gain():
    bandwidth, _ = exact()
    assert measured_bandwidth(2 * GAIN, 2 * BW_GRID) > 1.3 * bandwidth


def test_phase_margin_of_known_loop():
    _, margin = exact()
    unity, measured = measured_margin()
    assert measured == pytest.approx(margin, rel=0.02)
    assert unity == pytest.approx(0.67e6, rel=0.1)


def test_phase_margin_sees_swapped_sign():
    _, margin = exact()
    _, measured = measured_margin(sign=-1)
    assert abs(measured - margin) > 90


def test_unity_gain_sees_double_gain():
    unity, _ = measured_margin()
    doubled, _ = measured_margin(2 * GAIN, grid=2 * PM_GRID)
    assert doubled == pytest.approx(2 * unity, rel=0.1)


# NOISY LOOP AND ITS QUIET TWIN
NOISE = 0.1


def records(frequency, mode, amplitude, seed):
    reference, injected, output, _ = simulate(frequency, mode, amplitude=amplitude, noise=NOISE, seed=seed)
    return {"ref": reference, "inj": injected, "out": output, "div": output}


def noisy_response(twin, sign=1):
    injections = list(PM_GRID) + [None] * (len(BW_GRID) - len(PM_GRID))
    plan = [[("reference", reference, 0.0)] + ([("injection", injected, 0.0)] if injected else [])
            for reference, injected in zip(BW_GRID, injections)]
    runs, quiet_runs = [], []
    for index, record in enumerate(plan):
        seed = 10 + index
        (_, reference, _), *rest = record
        quiet = records(reference, "reference", 0.0, seed)
        run = records(reference, "reference", 0.2, seed)
        if rest:
            # The loop is linear, so the two tones of one record add.
            detector = records(rest[0][1], "injection", 0.2, seed)
            run = {"ref": run["ref"], "inj": detector["inj"], "out": run["out"] + detector["out"] - quiet["out"],
                   "div": run["div"] + detector["div"] - quiet["div"]}
        runs.append(run)
        quiet_runs.append({name: sign * values for name, values in quiet.items()})
    result = {}
    cosim_cases.response(T_REF, plan, runs, quiet_runs if twin else None, result)
    return result


def worst_errors(result):
    closed = max(abs(value / exact_closed(frequency) - 1) for frequency, value in result["bandwidth"].items())
    loop = max(abs(value / open_loop(frequency) - 1) for frequency, value in result["margin"].items())
    return closed, loop


def exact_closed(frequency):
    loop = open_loop(frequency)
    return loop / (1 + loop)


def test_quiet_twin_recovers_the_known_loop():
    bandwidth, margin = exact()
    result = noisy_response(twin=True)
    assert max(worst_errors(result)) < 0.05
    assert result["bw_mhz"] * 1e6 == pytest.approx(bandwidth, rel=0.02)
    assert result["pm_deg"] == pytest.approx(margin, rel=0.02)


def test_noise_swamps_the_tones_without_the_twin():
    assert min(worst_errors(noisy_response(twin=False))) > 0.2


def test_quiet_twin_added_rather_than_subtracted_is_seen():
    assert min(worst_errors(noisy_response(twin=True, sign=-1))) > 0.2


# SEVERAL TONES IN ONE RECORD
BENCH_BW_GRID = np.array([0.5, 0.7, 0.85, 0.95, 1.05, 1.15, 1.3, 1.6, 2.2, 3.0, 4.5]) * 1e6
BENCH_PM_GRID = np.array([0.3, 0.4, 0.5, 0.6, 0.68, 0.78, 0.9, 1.2, 1.6, 2.2, 3.0]) * 1e6


def shared_response(gain=GAIN, amplitude=0.2, noise=0.0, twin=True):
    """Response of the linear loop from the bench's records, each tone set summed in one record."""
    settings = {"reference": list(BENCH_BW_GRID), "injection": list(BENCH_PM_GRID), "cycles": RECORD}
    plan = cosim_cases.response_plan(settings, T_REF)
    runs, quiet_runs = [], []
    for index, record in enumerate(plan):
        cycle = np.arange(SETTLE + RECORD) - SETTLE
        stimulus = {"reference": np.zeros(cycle.size), "injection": np.zeros(cycle.size)}
        for kind, frequency, phase in record:
            stimulus[kind] += amplitude * np.sin(2 * np.pi * frequency * cycle * T_REF + phase)
        reference, injected, output, _ = run_loop(stimulus["reference"], stimulus["injection"], gain, noise, index)
        runs.append({"ref": reference, "inj": injected, "out": output, "div": output})
        *_, still, _ = run_loop(0 * cycle, 0 * cycle, gain, noise, index)
        quiet_runs.append({"out": still, "div": still})
    result = {}
    cosim_cases.response(T_REF, plan, runs, quiet_runs if twin else None, result)
    return plan, result


def test_tone_sets_have_one_record_each():
    plan, _ = shared_response()
    assert [{kind for kind, *_ in record} for record in plan] == [{"reference"}, {"injection"}]
    assert [len(record) for record in plan] == [len(BENCH_BW_GRID), len(BENCH_PM_GRID)]


def test_unshared_tones_have_a_record_each():
    settings = {"reference": list(BENCH_BW_GRID[:4]), "cycles": RECORD, "shared": False}
    plan = cosim_cases.response_plan(settings, T_REF)
    assert [len(record) for record in plan] == [1] * 4
    assert [record[0][0] for record in plan] == ["reference"] * 4


def test_tones_are_coherent_and_clear_of_products():
    plan, _ = shared_response()
    for record, grid in zip(plan, (BENCH_BW_GRID, BENCH_PM_GRID)):
        bins = [frequency * RECORD * T_REF for _, frequency, _ in record]
        assert np.allclose(bins, np.round(bins), atol=1e-9)
        bins = [int(round(value)) for value in bins]
        assert loop_analysis.clear(bins)
        assert not set(bins) & loop_analysis.products(bins)
        frequencies = np.array([frequency for _, frequency, _ in record])
        assert np.all(np.abs(frequencies / grid - 1) < loop_analysis.BIN_SPREAD)


def test_products_cover_harmonics_and_third_order():
    found = loop_analysis.products([10, 23])
    assert {20, 30, 46, 69, 33, 13, 43, 56, 3, 36} <= found
    assert not loop_analysis.clear([10, 20])
    assert not loop_analysis.clear([10, 23, 36])
    assert loop_analysis.clear([10, 23, 37])


def test_clear_bins_refuses_a_crowded_grid():
    with pytest.raises(ValueError):
        loop_analysis.clear_bins(tuple(range(20, 60)), 4096)


def test_shared_record_matches_single_tones():
    """The known loop gives the same -3 dB point and margin from shared records as from one tone a record."""
    _, result = shared_response()
    assert result["bw_mhz"] * 1e6 == pytest.approx(measured_bandwidth(), rel=0.02)
    assert result["pm_deg"] == pytest.approx(measured_margin()[1], rel=0.02)
    bandwidth, margin = exact()
    assert result["bw_mhz"] * 1e6 == pytest.approx(bandwidth, rel=0.02)
    assert result["pm_deg"] == pytest.approx(margin, rel=0.02)


def test_shared_record_with_noise_and_its_twin():
    bandwidth, margin = exact()
    _, result = shared_response(noise=NOISE)
    assert result["bw_mhz"] * 1e6 == pytest.approx(bandwidth, rel=0.02)
    assert result["pm_deg"] == pytest.approx(margin, rel=0.02)


def test_shared_record_fits_tones_together():
    """Each tone alone against the drift term leaks the others in; the joint fit does not."""
    plan, result = shared_response()
    for frequency, value in result["bandwidth"].items():
        assert value == pytest.approx(exact_closed(frequency), rel=1e-3)
    for frequency, value in result["margin"].items():
        assert value == pytest.approx(open_loop(frequency), rel=1e-3)


@pytest.mark.parametrize("factor", [2, 3])
def test_shared_record_sees_a_loop_at_two_or_three_times_its_gain(factor):
    bandwidth, _ = exact()
    _, result = shared_response(gain=factor * GAIN)
    assert result["bw_mhz"] * 1e6 > 1.3 * bandwidth
    assert "pm_deg" in result


def test_crest_phases_lower_the_peak():
    bins = (41, 57, 69, 78, 86, 95, 106, 130, 180, 246, 369)
    phases, peak = loop_analysis.crest_phases(bins, RECORD)
    cycle = np.arange(RECORD)
    total = sum(np.sin(2 * np.pi * value * cycle / RECORD + phase) for value, phase in zip(bins, phases))
    assert np.max(np.abs(total)) == pytest.approx(peak)
    aligned = sum(np.sin(2 * np.pi * value * cycle / RECORD + np.pi / 2) for value in bins)
    assert peak < 0.7 * np.max(np.abs(aligned))


# RECORD CHECKS
def clean_records(cycles=1000):
    return {"div": np.full(cycles, 230e-12) + np.linspace(0, 5e-12, cycles),
            "out": np.linspace(0, 20e-12, cycles)}


def test_clean_records_pass():
    cosim_cases.checked_records(clean_records(), T_REF, "clean")


@pytest.mark.parametrize("damage", ["missed", "extra", "slip", "nan", "empty"])
def test_records_with_a_lost_edge_or_slip_fail(damage):
    values = clean_records()
    if damage == "missed":
        values["div"][400] -= T_REF
    elif damage == "extra":
        values["div"][400] += T_REF
    elif damage == "slip":
        values["out"][600:] += T_REF
    elif damage == "nan":
        values["div"][0] = math.nan
    else:
        values = {"div": np.array([]), "out": np.array([])}
    with pytest.raises(RuntimeError):
        cosim_cases.checked_records(values, T_REF, damage)


# TONES
def test_tone_amplitude_and_phase():
    time = np.arange(5000) * T_REF
    values = 3e-12 * np.cos(2 * np.pi * 1e6 * time - 0.7) + 1e-12
    amplitude = loop_analysis.tone(values, 1e6, T_REF)
    assert abs(amplitude) == pytest.approx(3e-12, rel=1e-6)
    assert np.angle(amplitude) == pytest.approx(-0.7, abs=1e-6)


def test_transfer_sign():
    time = np.arange(5000) * T_REF
    stimulus = np.sin(2 * np.pi * 1e6 * time)
    assert loop_analysis.transfer(stimulus, -0.5 * stimulus, 1e6, T_REF) == pytest.approx(-0.5, abs=1e-9)


# JITTER
def test_jitter_of_sinusoid():
    time = np.arange(100_000) * T_REF
    values = 2e-12 * np.sin(2 * np.pi * 1.3e6 * time)
    assert loop_analysis.integrated_jitter(values, T_REF) == pytest.approx(2e-12 / math.sqrt(2), rel=0.02)


def test_jitter_leaves_out_tones_outside_band():
    time = np.arange(100_000) * T_REF
    values = 2e-12 * np.sin(2 * np.pi * 1.3e6 * time) + 20e-12 * np.sin(2 * np.pi * 1.5e3 * time)
    assert loop_analysis.integrated_jitter(values, T_REF) == pytest.approx(2e-12 / math.sqrt(2), rel=0.05)


def test_jitter_of_white_phase():
    values = np.random.default_rng(3).normal(0, 1e-12, 200_000)
    assert loop_analysis.integrated_jitter(values, T_REF) == pytest.approx(1e-12, rel=0.03)
    assert loop_analysis.integrated_jitter(values, T_REF, 1e4, 25e6) == pytest.approx(1e-12 / math.sqrt(2), rel=0.03)


@pytest.mark.parametrize("values", [
    np.array([]),
    np.r_[np.zeros(100_000), np.nan],
    np.zeros(30_000),
])
def test_jitter_refuses_bad_records(values):
    with pytest.raises(ValueError):
        loop_analysis.integrated_jitter(values, T_REF)


def test_tone_refuses_short_or_garbled_records():
    with pytest.raises(ValueError):
        loop_analysis.tone(np.zeros(10), 1e6, T_REF)
    with pytest.raises(ValueError):
        loop_analysis.tone(np.r_[np.ones(5000), np.inf], 1e6, T_REF)
    with pytest.raises(ValueError):
        loop_analysis.tone([], 1e6, T_REF)


def test_crossings_must_exist():
    flat = np.ones(4)
    with pytest.raises(ValueError):
        loop_analysis.minus_3db([1e5, 2e5, 3e5, 4e5], flat)
    with pytest.raises(ValueError):
        loop_analysis.phase_margin([1e5, 2e5, 3e5, 4e5], 0.5 * flat)
    with pytest.raises(ValueError):
        loop_analysis.minus_3db([1e5, 2e5], [1.0, np.nan])


# WORST OF
@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_both_orders(order):
    items = list({"n20": 0.78, "n26": 1.05, "n32": 1.21}.items())[::order]
    values = dict(items)
    assert loop_analysis.farthest(values, 1.0) == ("n20", 0.78)
    assert loop_analysis.least(values) == ("n20", 0.78)
    assert loop_analysis.most(values) == ("n32", 1.21)
    pair = dict(list({"a": 0.9, "b": 1.15}.items())[::order])
    assert loop_analysis.farthest(pair, 1.0) == ("b", 1.15)


def test_worst_of_refuses_missing_values():
    with pytest.raises(ValueError):
        loop_analysis.least({})
    with pytest.raises(ValueError):
        loop_analysis.most({"n20": 1.0, "n21": None})
    with pytest.raises(ValueError):
        loop_analysis.farthest({"n20": math.nan}, 1.0)


def test_bandwidth_bound_of_a_response_that_never_crosses():
    frequencies = [0.5e6, 1e6, 2e6, 4e6]
    assert loop_analysis.bandwidth_bound(frequencies, [1.0, 1.1, 1.2, 0.9]) == (4e6, "at least")
    assert loop_analysis.bandwidth_bound(frequencies, [0.5, 0.4, 0.3, 0.2]) == (0.5e6, "at most")
    with pytest.raises(ValueError):
        loop_analysis.bandwidth_bound(frequencies, [1.0, 0.9, 0.5, 0.3])
    with pytest.raises(ValueError):
        loop_analysis.minus_3db(frequencies, [1.0, 1.1, 1.2, 0.9])
