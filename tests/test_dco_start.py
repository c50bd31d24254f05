import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dco  # noqa: E402
from adpll import bench_env  # noqa: E402
from adpll.bench_env import BenchError  # noqa: E402


def fake_bench(tmp_path, corner="tt"):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n.param vcc=1.5\n")
    netlist.write_text("* cells\n")
    return bench_env.from_environment("dco", header, netlist, tmp_path / "run", environ={"SIGNOFF_CORNER": corner})


def ring(periods, step, release=None):
    """Sampled ring outputs with the given successive periods, and a short that falls at release."""
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    time = np.arange(step / 3, edges[-1], step)
    cycle = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(periods) - 1)
    phase = 2 * np.pi * (time - edges[cycle]) / np.asarray(periods)[cycle]
    outp, outn = 0.9 + 0.15 * np.sin(phase), 0.9 - 0.15 * np.sin(phase)
    short = np.where(time < (release if release is not None else edges[-1]), 1.2, 0.0)
    return time, outp, outn, short


# TIME STEP

@pytest.mark.parametrize("corner", sorted(dco.START_PERIOD))
def test_step_gives_51_steps_at_the_corners_period(corner):
    for band in ("lb", "hb"):
        assert dco.START_PERIOD[corner][band] / dco.start_step(corner, band) == pytest.approx(51)


def test_other_corner_takes_the_shortest_period_of_the_band():
    for band in ("lb", "hb"):
        steps = [dco.start_step(corner, band) for corner in dco.START_PERIOD]
        assert dco.start_step("nocorner", band) == pytest.approx(min(steps))


def test_deck_keeps_only_the_written_vectors(tmp_path):
    lines = dco.start_deck("hb", fake_bench(tmp_path, "slow")).splitlines()
    assert "save v(outp) v(outn) v(xdco.xdac.short)" in lines
    tran = [line.split() for line in lines if line.startswith("tran ")]
    assert len(tran) == 1
    assert float(tran[0][1]) == pytest.approx(407.4e-12 / 51, rel=1e-4)
    assert float(tran[0][4]) == float(tran[0][1])
    assert float(tran[0][2]) == pytest.approx(dco.START_STOP)


# STEPS A PERIOD

def test_least_steps_reads_from_eleven_periods_before_the_release():
    # a short period early on lies outside what start_up reads
    periods = np.full(60, 300e-12)
    periods[5] = 200e-12
    periods[40] = 296e-12
    time, outp, outn, _ = ring(periods, 1e-12)
    release = float(np.sum(periods[:30])) + 10e-12
    assert dco.least_steps(time, outp, outn, release, 3e-12) == pytest.approx(296 / 3, rel=2e-3)
    periods[25] = 250e-12
    time, outp, outn, _ = ring(periods, 1e-12)
    release = float(np.sum(periods[:30])) + 10e-12
    assert dco.least_steps(time, outp, outn, release, 3e-12) == pytest.approx(250 / 3, rel=2e-3)


def test_least_steps_needs_the_periods_before_the_release():
    time, outp, outn, _ = ring(np.full(30, 300e-12), 1e-12)
    with pytest.raises(ValueError, match="too few"):
        dco.least_steps(time, outp, outn, 5 * 300e-12, 3e-12)


def test_start_up_run_with_too_few_steps_a_period_fails(tmp_path, monkeypatch):
    # at tt the low band's step is 509.0 / 51 ps, so a 400 ps ring holds about 40 steps a period
    period = 400e-12
    data = np.column_stack(ring(np.full(int(200e-9 / period), period), 5e-12, release=60e-9))

    monkeypatch.setattr(dco.ngspice, "run", lambda text, workdir, name: None)
    monkeypatch.setattr(dco.ngspice, "read_wrdata", lambda path: data)
    with pytest.raises(BenchError, match="lb start-up: 40.1 time steps"):
        dco.start_figures(fake_bench(tmp_path))
