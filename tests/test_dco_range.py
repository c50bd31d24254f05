import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dco  # noqa: E402
import dco_range  # noqa: E402
from adpll import bench_env, dco_measure  # noqa: E402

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


def test_step_lies_between_those_of_the_dco_bench():
    for _, codes, _, step in dco_range.sweep_runs("hb", ENDS):
        periods = [ENDS[0] + (ENDS[1] - ENDS[0]) * coarse / 31 for coarse, _ in codes]
        assert min(periods) / 41 < step < max(periods) / dco.STEPS_PER_PERIOD


def test_carries_get_a_longer_hold():
    codes = [(coarse, 0) for coarse in range(8)]
    assert dco_range.skipped_edges(codes, 6) == [6, 1, 1, 1, 2, 1, 1, 1]
    hold_times = dco_range.holds(codes, [500e-12] * 8, 6)
    assert hold_times[4] > hold_times[3] == hold_times[1]
    assert hold_times[0] > dco.START + 9 * 500e-12


def test_drives_step_each_pin_after_its_hold():
    codes = [(3, 255), (4, 255)]
    lines = dco_range.code_drives(codes, [1e-9, 1e-9], 1.2)
    drives = {line.split()[1][2:line.split()[1].index("[")]: line for line in lines}
    assert set(drives) == set(dco.CODE_NAMES)
    for name, line in drives.items():
        before, after = (dco.code_levels(*code)[name] * 1.2 for code in codes)
        assert level_at(line, 0.5e-9) == pytest.approx(before)
        assert level_at(line, 1.5e-9) == pytest.approx(after)


# MEASUREMENT

def test_each_code_is_read_from_its_own_hold(tmp_path):
    codes = [(0, 0), (1, 0), (2, 0)]
    periods = [400e-12, 410e-12, 420e-12]
    hold_times = dco_range.holds(codes, periods, 6)
    step = 400e-12 / dco.STEPS_PER_PERIOD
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
    table = dco_range.frequencies(path, codes, hold_times, 6, dco_range.LEAST_STEPS, dco_range.SETTLED)
    for code, period in zip(codes, periods):
        assert table[code] == pytest.approx(1 / period, rel=1e-4)


def test_short_hold_names_the_code(tmp_path):
    time = np.arange(0, 3e-9, 10e-12)
    outp = 1.2 + 0.2 * np.sin(2 * np.pi * time / 400e-12)
    path = tmp_path / "run.txt"
    np.savetxt(path, np.column_stack([time, outp, 2.4 - outp, time * 0]), header="time a b c", comments="")
    with pytest.raises(ValueError, match="coarse 5 fine 255"):
        dco_range.frequencies(path, [(5, 255)], [3e-9], 6, 30, 5e-4)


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


def test_dco_deck_takes_its_points(tmp_path):
    text = dco.deck("lb", fake_bench(tmp_path), [(31, 0), (31, 255)])
    assert [line.split()[1] for line in text.splitlines() if line.startswith("wrdata")] == [
        dco.result_name("lb", 0, 0), dco.result_name("lb", 31, 0), dco.result_name("lb", 31, 255)]


def test_range_deck_runs_each_run_from_its_own_operating_point(tmp_path):
    runs = dco_range.sweep_runs("hb", ENDS)
    text = dco_range.deck("hb", fake_bench(tmp_path), runs)
    assert text.count("\ntran ") == len(runs)
    assert text.count("alter @vc0[pwl]") == len(runs)
    assert "ikick 0 xdco.ring1p" in text and "dco_hb" in text
