import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dco  # noqa: E402
import dco_ends  # noqa: E402
import dco_range  # noqa: E402
from adpll import bench_env, dco_bench, dco_measure  # noqa: E402
from adpll.dco_sweep import code_levels  # noqa: E402

ENDS = (400e-12, 700e-12)


def ends_table(top, slope, fine_range):
    return {(coarse, fine): top / (1 + slope * coarse) * (1 + fine_range * fine / 255)
            for coarse, fine in dco_measure.range_points()}


def fake_bench(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n.param vcc=1.5\n")
    netlist.write_text("* cells\n")
    return bench_env.from_environment("dco_range", header, netlist, tmp_path / "run", environ={})


def level_at(line, time):
    """Level of an alter @v[pwl] line at a time, from its points."""
    values = [float(word) for word in line.split("= [")[1].rstrip(" ]").split()]
    return float(np.interp(time, values[0::2], values[1::2]))


# SCHEDULE

def test_runs_cover_both_fine_ends_once():
    runs = dco_range.sweep_runs("lb", ENDS)
    codes = [code for _, run_codes, _, _ in runs for code in run_codes]
    assert sorted(codes) == dco_measure.range_points()
    assert len({name for name, _, _, _ in runs}) == len(runs)


def test_step_lies_between_those_of_one_run_a_point():
    for _, codes, _, step in dco_range.sweep_runs("hb", ENDS):
        periods = [ENDS[0] + (ENDS[1] - ENDS[0]) * coarse / 31 for coarse, _ in codes]
        assert min(periods) / 41 < step < max(periods) / dco_bench.STEPS_PER_PERIOD


def test_carries_get_a_longer_hold():
    codes = [(coarse, 0) for coarse in range(8)]
    assert dco_range.SWEEP.skipped_edges(codes) == [6, 1, 1, 1, 2, 1, 1, 1]
    hold_times = dco_range.SWEEP.holds(codes, [500e-12] * 8)
    assert hold_times[4] > hold_times[3] == hold_times[1]
    assert hold_times[0] > dco_bench.START + 9 * 500e-12


def test_dco_instance_takes_the_fine_bus():
    assert dco_bench.dut("lb").split()[1:26] == ["en"] + dco_bench.CODE_NAMES
    assert dco_bench.CODE_NAMES[5:] == [f"ft{cell}" for cell in range(14, -1, -1)] + ["f3", "f2", "f1", "f0"]


def test_drives_step_each_pin_after_its_hold():
    codes = [(3, 255), (4, 255)]
    lines = dco_bench.code_drives(codes, [1e-9, 1e-9], 1.2)
    drives = {line.split()[1][2:line.split()[1].index("[")]: line for line in lines}
    assert set(drives) == set(dco_bench.CODE_NAMES)
    for name, line in drives.items():
        before, after = (code_levels(*code)[name] * 1.2 for code in codes)
        assert level_at(line, 0.5e-9) == pytest.approx(before)
        assert level_at(line, 1.5e-9) == pytest.approx(after)


# MEASUREMENT

def test_each_code_is_read_from_its_own_hold(tmp_path):
    codes = [(0, 0), (1, 0), (2, 0)]
    periods = [400e-12, 410e-12, 420e-12]
    hold_times = dco_range.SWEEP.holds(codes, periods)
    step = 400e-12 / dco_bench.STEPS_PER_PERIOD
    time = np.arange(0, sum(hold_times), step)
    phase = np.zeros_like(time)
    switches = np.concatenate([[0], np.cumsum(hold_times)])
    for index, period in enumerate(periods):
        inside = time >= switches[index]
        phase[inside] += (np.minimum(time[inside], switches[index + 1]) - switches[index]) / period
    outp = 1.2 + 0.2 * np.sin(2 * np.pi * phase)
    data = np.column_stack([time, outp, 2.4 - outp, np.full_like(time, -1e-3)])
    path = tmp_path / "run.txt"
    np.savetxt(path, data, header="time v(outp) v(outn) i(vccdco)", comments="")
    readings = dco_range.SWEEP.read(path, codes, hold_times)
    for code, period in zip(codes, periods):
        assert readings[code][0] == pytest.approx(1 / period, rel=1e-4)
        assert readings[code][2] == pytest.approx(1e-3)


def test_short_hold_names_the_code(tmp_path):
    time = np.arange(0, 3e-9, 10e-12)
    outp = 1.2 + 0.2 * np.sin(2 * np.pi * time / 400e-12)
    path = tmp_path / "run.txt"
    np.savetxt(path, np.column_stack([time, outp, 2.4 - outp, time * 0]), header="time a b c", comments="")
    with pytest.raises(ValueError, match="coarse 5 fine 255"):
        dco_range.SWEEP.read(path, [(5, 255)], [3e-9])


# FIGURES AND DECK

def test_range_figures_need_only_the_ends():
    low, high = ends_table(2.0e9, 0.02, 0.08), ends_table(3.0e9, 0.02, 0.08)
    figures = dco_measure.range_figures({"lb": low, "hb": high})
    assert figures["overlap_mhz"] == pytest.approx(2160 - 3000 / 1.62)
    assert figures["f_low_ghz"] == pytest.approx(2.0 / 1.62)
    assert figures["step_overlap_mhz"] == pytest.approx(2.0e9 * (1.08 / 1.62 - 1 / 1.60) / 1e6)
    del low[(31, 255)]
    with pytest.raises(ValueError, match="lacks 1 points"):
        dco_measure.range_figures({"lb": low, "hb": high})


def test_point_deck_measures_the_period_before_its_points(tmp_path):
    text = dco_bench.point_deck("lb", fake_bench(tmp_path), "dco bench, lb", [(31, 0), (31, 255)])
    assert [line.split()[1] for line in text.splitlines() if line.startswith("wrdata")] == [
        dco_bench.result_name("lb", 0, 0), dco_bench.result_name("lb", 31, 0), dco_bench.result_name("lb", 31, 255)]
    assert dco_ends.POINTS[1:] == dco_ends.ENDS


def test_range_deck_runs_each_run_from_its_own_operating_point(tmp_path):
    runs = dco_range.sweep_runs("hb", ENDS)
    text = dco_bench.deck("hb", fake_bench(tmp_path), dco_range.title("hb"), runs, dco_range.OPTIONS)
    assert text.count("\ntran ") == len(runs)
    assert text.count("alter @vc0[pwl]") == len(runs)
    assert "ikick 0 xdco.ring1p" in text and "dco_hb" in text
    assert "\noption noopiter\n" in text


# DCO BENCH SCHEDULE

def measured(coarse):
    return ENDS[0] + (ENDS[1] - ENDS[0]) * (coarse / 31) ** 1.2


def dco_runs(band):
    return [run for fine, period in ((0, dco_bench.straight(ENDS)), (255, measured))
            for run in dco_bench.bank_runs(band, fine, period, dco.SWEEP, skip=dco_measure.FINE_COARSE)]


def test_dco_bench_takes_every_required_point_once():
    codes = [code for _, run_codes, _, _ in dco_runs("lb") for code in run_codes] + dco.FINE_POINTS
    assert sorted(codes) == dco_measure.required_points()
    assert len(dco_runs("lb")) == 8 and dco.MID_CODE in dco.FINE_POINTS


def test_dco_holds_leave_room_for_ten_settled_cycles():
    for _, codes, hold_times, _ in dco_runs("hb"):
        periods = [measured(coarse) for coarse, _ in codes]
        skipped = dco.SWEEP.skipped_edges(codes)
        assert hold_times[0] > dco_bench.START + (dco.SKIPPED_EDGES + dco.CYCLES + 1) * periods[0]
        for edges, hold, period in list(zip(skipped, hold_times, periods))[1:]:
            assert hold > (edges + dco.CYCLES + 1) * period


def test_fine_points_run_one_a_point_with_the_rule_of_one_run_a_point(tmp_path):
    sizes = {(0, 0): 400e-12, (15, 0): 550e-12, (31, 0): 690e-12}
    text = dco_bench.point_deck("lb", fake_bench(tmp_path), dco.title("lb"), dco.FINE_POINTS, sizes)
    lines = text.splitlines()
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == [
        dco_bench.result_name("lb", coarse, fine) for coarse, fine in dco.FINE_POINTS]
    assert "set step = 1.3750e-11" in lines and "set stop = 1.1300e-08" in lines
    assert lines.count("let next = $period15") == 5
    assert "noopiter" not in text and ".nodeset v(ibias)=0.45" in text


def test_sweep_reads_a_point_as_its_first_code(tmp_path):
    time = np.arange(0, 12e-9, 10e-12)
    outp = 1.2 + 0.2 * np.sin(2 * np.pi * time / 500e-12)
    path = tmp_path / "point.txt"
    np.savetxt(path, np.column_stack([time, outp, 2.4 - outp, np.full_like(time, -2e-3)]), header="t a b c",
               comments="")
    frequency, swing, current = dco.SWEEP.read_point(path)
    assert frequency == pytest.approx(2e9, rel=1e-4)
    assert swing == pytest.approx(0.4, rel=5e-3) and current == pytest.approx(2e-3)
    assert dco.SWEEP.read(path, [(3, 0)], [12e-9])[(3, 0)] == (frequency, swing, current)
