import numpy as np
import pytest

from adpll import dco_table
from adpll.dco_table import DcoTable

BASE = 200e-12
WEIGHTS = np.array([2.1, 4.0, 8.3, 15.8, 32.5]) * 1e-12


def true_frequency(coarse, fine, curve=0.0):
    """A bank with unequal bit weights and a fine DAC whose gain grows towards the top."""
    added = sum(WEIGHTS[bit] for bit in range(5) if (coarse >> bit) & 1)
    period = BASE + added + curve * added ** 2
    position, middle = fine / 255, 128 / 255
    spread = 0.08 + 0.02 * coarse / 31
    return (1 + spread * (position + 0.2 * position ** 2 - middle - 0.2 * middle ** 2)) / period


def points(curve=0.0):
    return {point: true_frequency(*point, curve) for point in dco_table.sample_points()}


@pytest.mark.parametrize("curve", [0.0, 1e9, -1e9])
def test_bank_and_fine_curve(curve):
    table = DcoTable.from_points(points(curve))
    share = curve * WEIGHTS.sum() ** 2 / (BASE + WEIGHTS.sum() + curve * WEIGHTS.sum() ** 2)
    assert table.curvature == pytest.approx(share, abs=1e-6)
    for coarse in range(32):
        assert table.frequency(coarse, 128) == pytest.approx(true_frequency(coarse, 128, curve), rel=1e-6)
    for coarse, fine in [(5, 40), (13, 200), (22, 255), (30, 0), (17, 127)]:
        assert table.frequency(coarse, fine) == pytest.approx(true_frequency(coarse, fine, curve), rel=2e-3)


def test_frequency_falls_with_coarse_and_rises_with_fine():
    table = DcoTable.from_points(points())
    assert np.all(np.diff(table.table[:, 128]) < 0) or table.frequency(0, 128) > table.frequency(31, 128)
    assert np.all(np.diff(table.table, axis=1) > 0)


def test_kdco_of_known_slope():
    table = DcoTable(np.outer(np.full(32, 1.0), 3e9 + 1e6 * np.arange(256)))
    assert table.kdco(3, 100) == pytest.approx(1e6)
    assert table.kdco(3, 250) == pytest.approx(1e6)


def test_bank_that_does_not_rise_fails():
    bad = points()
    bad[(4, 128)] = bad[(0, 128)] * 1.01
    with pytest.raises(ValueError):
        DcoTable.from_points(bad)


@pytest.mark.parametrize("change", ["missing", "zero", "nan"])
def test_refuses_bad_points(change):
    broken = points()
    if change == "missing":
        del broken[(8, 128)]
    else:
        broken[(8, 128)] = 0.0 if change == "zero" else float("nan")
    with pytest.raises(ValueError):
        DcoTable.from_points(broken)


def test_refuses_wrong_shape():
    with pytest.raises(ValueError):
        DcoTable(np.ones((31, 256)))


# SETTLING OF A MEASURED POINT

def edges_of(periods):
    return np.concatenate([[0.0], np.cumsum(periods)])


def test_settled_period_is_the_last_window():
    periods = np.concatenate([np.full(10, 300e-12), np.full(10, 310e-12), np.full(10, 310.1e-12)])
    assert dco_table.settled_period(edges_of(periods), 0.0) == pytest.approx(310.1e-12, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_period_still_moving_fails_either_way(sign):
    periods = 300e-12 * (1 + sign * 2e-4 * np.arange(40))
    with pytest.raises(dco_table.Unsettled, match="still moves"):
        dco_table.settled_period(edges_of(periods), 0.0)


def test_too_few_cycles_after_start_fail():
    edges = edges_of(np.full(25, 300e-12))
    assert dco_table.settled_period(edges, 0.0, 10) == pytest.approx(300e-12)
    with pytest.raises(ValueError, match="cycles after") as raised:
        dco_table.settled_period(edges, 6 * 300e-12, 10)
    assert not isinstance(raised.value, dco_table.Unsettled)


@pytest.mark.parametrize("edges", [[0.0, 1e-10, 1e-10] + [2e-10 + k * 1e-10 for k in range(30)],
                                   [float("nan")] + [k * 1e-10 for k in range(30)]])
def test_garbled_edges_fail(edges):
    with pytest.raises(ValueError):
        dco_table.settled_period(edges, 0.0)


def test_run_limits_follow_the_bank_ends():
    ends = {0: 4e9, 31: 2.5e9}
    margin, span = 1 + dco_table.RUN_MARGIN, 1 + dco_table.FINE_SPAN
    assert dco_table.run_limits(ends, 0) == pytest.approx((4e9 / margin, 4e9 * margin * span))
    assert dco_table.run_limits(ends, 31) == pytest.approx((2.5e9 / margin, 2.5e9 * margin * span))
    middle = 1 / (0.5 / 4e9 + 0.5 / 2.5e9)
    assert dco_table.run_limits(ends, 15.5) == pytest.approx((middle / margin, middle * margin * span))


def test_runs_start_from_the_warm_state_nearest_their_fine_code():
    assert dco_table.nearest_warm((31, 0)) == (16, 0)
    assert dco_table.nearest_warm((0, 64)) == (16, 128)
    assert dco_table.nearest_warm((5, 255)) == (16, 255)


# SWEEPS

@pytest.mark.parametrize("fine_curve", [True, False])
def test_runs_hold_every_point_once(fine_curve):
    runs = dco_table.band_runs(fine_curve)
    codes = [code for run in runs for code in run]
    assert sorted(codes) == dco_table.sample_points(fine_curve)
    assert runs[0] == ((0, 0), (31, 0))


def test_coarse_bits_only_turn_on_inside_a_run():
    for run in dco_table.band_runs():
        for old, new in zip(run, run[1:]):
            assert old[0] & ~new[0] == 0, (old, new)


def test_points_of_a_run_share_their_time_step():
    ends = {0: 4e9, 31: 2.2e9}
    for run in dco_table.band_runs()[1:]:
        fastest = [dco_table.run_limits(ends, coarse)[1] for coarse, _ in run]
        assert max(fastest) / min(fastest) < 1.03


def test_fine_steps_get_time_to_settle():
    codes = [(0, 128), (0, 127), (1, 127)]
    assert dco_table.settle_times((16, 128), codes) == [0.0, dco_table.FINE_SETTLE_S, 0.0]
    assert dco_table.settle_times((16, 0), codes, retry=True) == [dco_table.RETRY_SETTLE_S] * 3


def sweep_edges(periods, hold_times, kick=0.03, drift=0.0):
    """Rising edges of a ring that runs kick fast for two cycles after each step, then at its period."""
    edges, time = [], 0.0
    for period, hold, start in zip(periods, hold_times, np.cumsum([0.0] + list(hold_times[:-1]))):
        cycle = 0
        while time < start + hold:
            step = period * (1 - kick if cycle < 2 else 1) * (1 + drift * cycle)
            time += step
            edges.append(time)
            cycle += 1
    return np.array(edges)


def test_sweep_reads_each_code_from_its_own_hold():
    codes = [(0, 128), (0, 127), (1, 127)]
    periods = [240e-12, 245e-12, 250e-12]
    settles = dco_table.settle_times((16, 128), codes)
    hold_times = dco_table.sweep_holds([1.1 * period for period in periods], settles)
    result = dco_table.sweep_frequencies(sweep_edges(periods, hold_times), codes, hold_times, settles, 5e9)
    for code, period in zip(codes, periods):
        assert result[code] == pytest.approx(1 / period, rel=1e-9)


def test_sweep_with_a_moving_period_fails_as_unsettled():
    codes = [(0, 128)]
    hold_times = dco_table.sweep_holds([300e-12], [0.0])
    edges = sweep_edges([250e-12], hold_times, drift=3e-4)
    with pytest.raises(dco_table.Unsettled, match="coarse 0 fine 128"):
        dco_table.sweep_frequencies(edges, codes, hold_times, [0.0], 5e9)


def test_sweep_above_the_step_setting_frequency_fails():
    codes = [(0, 128)]
    hold_times = dco_table.sweep_holds([300e-12], [0.0])
    edges = sweep_edges([250e-12], hold_times)
    with pytest.raises(ValueError, match="above") as raised:
        dco_table.sweep_frequencies(edges, codes, hold_times, [0.0], 3.9e9)
    assert not isinstance(raised.value, dco_table.Unsettled)


@pytest.mark.parametrize("garble", ["short", "nan", "backwards"])
def test_sweep_of_garbled_edges_fails(garble):
    codes = [(0, 128), (31, 128)]
    hold_times = dco_table.sweep_holds([300e-12, 500e-12], [0.0, 0.0])
    edges = sweep_edges([250e-12, 450e-12], hold_times)
    if garble == "short":
        edges = edges[edges < hold_times[0] + 6 * 450e-12]
    elif garble == "nan":
        edges[4] = np.nan
    else:
        edges[3], edges[4] = edges[4], edges[3]
    with pytest.raises(ValueError):
        dco_table.sweep_frequencies(edges, codes, hold_times, [0.0, 0.0], 5e9)


def test_sweep_deck_drives_the_code_pins_in_turn(tmp_path):
    from adpll import bench_env, dco_sweep

    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n.param vcc=1.5\n")
    netlist.write_text("* cells\n")
    bench = bench_env.from_environment("dco_table", header, netlist, tmp_path / "run", environ={})
    codes = [(0, 128), (31, 128)]
    steps = dco_sweep.pin_steps(codes, [1e-9, 1e-9], dco_table.PINS, dco_sweep.code_levels)
    lines = dco_table.band_deck(bench, "hb", codes[:1], False, steps).splitlines()
    assert "vc1_0 sc1_0 0 pwl(0.00000e+00 0 1.00000e-09 0 1.01000e-09 1.2)" in lines
    assert "vft7_0 sft7_0 0 pwl(0.00000e+00 1.2)" in lines
    assert "vft8_0 sft8_0 0 pwl(0.00000e+00 0)" in lines
    assert "vf3_0 sf3_0 0 pwl(0.00000e+00 0)" in lines
    assert not any(line.startswith(("vf7_0", "rf7_0", "vf4_0")) for line in lines)
    instance = next(line for line in lines if line.startswith("xdco0 "))
    assert instance.split()[1:26] == ["en"] + [f"{name}_0" for name in dco_table.PINS]
    assert sum(line.startswith("xdco") for line in lines) == 1
    assert not any(line.startswith("rc1_0 0 ") for line in lines)


def test_fixed_drives_hold_the_fine_bus_of_each_point(tmp_path):
    from adpll import bench_env

    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n.param vcc=1.5\n")
    netlist.write_text("* cells\n")
    bench = bench_env.from_environment("dco_table", header, netlist, tmp_path / "run", environ={})
    lines = dco_table.band_deck(bench, "lb", [(16, 128), (3, 37)], False).splitlines()
    high = {line.split()[0] for line in lines if line.startswith("r") and line.split()[1] == "vdd"}
    assert {name for name in high if name.endswith("_0")} == {"rc4_0"} | {f"rft{cell}_0" for cell in range(8)}
    assert {name for name in high if name.endswith("_1")} == {"rc1_1", "rc0_1", "rft1_1", "rft0_1", "rf2_1", "rf0_1"}
    assert "rft2_1 0 ft2_1 200" in lines and "rf3_1 0 f3_1 200" in lines


def equivalent():
    return dco_table.BiasEquivalent(1.5, {
        "dco": dco_table.BiasOutput(current=20e-6, voltage=0.46, conductance=0.4e-6, capacitance=13.5e-15),
        "mux": dco_table.BiasOutput(current=21e-6, voltage=0.57, conductance=0.5e-6, capacitance=14e-15),
    })


def test_equivalent_deck_feeds_the_dco_and_mux_from_sources(tmp_path):
    from adpll import bench_env

    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n.param vcc=1.5\n")
    netlist.write_text("* cells\n")
    bench = bench_env.from_environment("dco_table", header, netlist, tmp_path / "run", environ={})
    cell = dco_table.band_deck(bench, "lb", [(16, 128)], False).splitlines()
    lines = dco_table.band_deck(bench, "lb", [(16, 128)], False, bias=equivalent()).splitlines()
    def bias_cells(deck):
        return [line for line in deck if line.startswith("x") and line.split()[-1] == "bias"]

    assert len(bias_cells(cell)) == 1
    assert bias_cells(lines) == []
    assert not any(line.startswith("rspare") for line in lines)

    # 20 uA at 0.46 V less 0.4 uS over the 1.04 V to vcc, as a share of vcc
    assert "gbias0d vcc ib0_0 vcc 0 1.305600e-05" in lines
    assert "rbias0d vcc ib0_0 2.500000e+06" in lines
    assert "cbias0d ib0_0 0 1.350000e-14" in lines
    assert "gbias0m vcc ib0_4 vcc 0 1.369000e-05" in lines
    assert "rbias0m vcc ib0_4 2.000000e+06" in lines
    assert "cbias0m ib0_4 0 1.400000e-14" in lines
    assert any(line.startswith("xdco0 ") and " ib0_0 " in line for line in lines)
    assert any(line.startswith("xmux0 ") and " ib0_4 " in line for line in lines)
    assert [line for line in lines if not line.startswith(("gbias", "rbias", "cbias"))] == \
        [line for line in cell if line not in bias_cells(cell) and not line.startswith("rspare")]


def test_equivalent_current_at_the_pin_voltage():
    bias = equivalent()
    for load, output in bias.outputs.items():
        scale = float(bias.lines("n", load, "0")[0].split()[-1])
        assert scale * bias.vcc + output.conductance * (bias.vcc - output.voltage) == pytest.approx(output.current)


def test_equivalent_state_drops_the_bias_cell():
    state = ".ic v(xbias0.nb)=0.7\n.ic v(ib0_0)=0.46\n.ic v(ib0_1)=1.5\n.ic v(ib0_4)=0.57\n.ic v(xdco0.vbn)=0.45\n"
    assert dco_table.without_bias_cell(state) == ".ic v(ib0_0)=0.46\n.ic v(ib0_4)=0.57\n.ic v(xdco0.vbn)=0.45\n"
