import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dco  # noqa: E402
from adpll import bench_env  # noqa: E402


def fake_bench(tmp_path, corner="tt"):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n.param vcc=1.5\n")
    netlist.write_text("* cells\n")
    return bench_env.from_environment("dco", header, netlist, tmp_path / "run", environ={"SIGNOFF_CORNER": corner})


# TIME STEP

@pytest.mark.parametrize("corner", ["tt", "slow"])
def test_step_gives_51_steps_at_the_corners_period(corner):
    periods = {"tt": (506.6e-12, 315.5e-12), "slow": (628.1e-12, 396.8e-12)}[corner]
    for band, period in zip(("lb", "hb"), periods):
        assert period / dco.start_step(corner, band) == pytest.approx(51)


def test_fast_keeps_its_steps():
    assert dco.start_step("fast", "lb") == 8e-12
    assert dco.start_step("fast", "hb") == 5e-12


def test_other_corner_takes_the_least_step_of_the_band():
    for band in ("lb", "hb"):
        steps = [dco.start_step(corner, band) for corner in dco.START_STEP]
        assert dco.start_step("nocorner", band) == min(steps)


def test_deck_keeps_only_the_written_vectors(tmp_path):
    lines = dco.start_deck("hb", fake_bench(tmp_path, "slow")).splitlines()
    assert "save v(outp) v(outn) v(xdco.xdac.short)" in lines
    tran = [line.split() for line in lines if line.startswith("tran ")]
    assert len(tran) == 1
    assert float(tran[0][1]) == pytest.approx(396.8e-12 / 51, rel=1e-4)
    assert float(tran[0][4]) == float(tran[0][1])
    assert float(tran[0][2]) == pytest.approx(dco.START_STOP)
