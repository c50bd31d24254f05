import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import model_suite  # noqa: E402
import model_world  # noqa: E402
from adpll.model import Codes, SlippedRelease  # noqa: E402

MODEL_CASES = 32
FAULT = ROOT / "tests" / "faults" / "logic_tie_high_band.patch"


# HELPERS OF THE CHECKS
def test_lock_code_of_a_counted_band():
    """Coarse 17 of 580 - 6c runs at 478 counts, 2.9875 GHz, and 10% over 255 codes, so
    3.0 GHz lies 0.4184% / (0.1 / 255) = 10.67 codes above 128."""
    table = model_world.counted_table(580, 6)
    assert model_world.lock_code(table, 17, 30) == pytest.approx(138.67, abs=0.01)
    assert model_world.lock_code(table, 17, 30, scale=1.004184) == pytest.approx(128.0, abs=0.01)


def test_lock_code_out_of_reach_fails():
    table = model_world.counted_table(580, 6)
    with pytest.raises(ValueError):
        model_world.lock_code(table, 17, 32)
    with pytest.raises(ValueError):
        model_world.lock_code(table, 17, 28)


def test_ideal_kp_known_answer():
    """KDCO 2.9875 GHz x 0.1 / 255 = 1.1716 MHz/LSB, t_res 30 ps and f 3 GHz give
    1024 x 0.042007 x 3 GHz x 30 ps / (2 x 1.1716 MHz x (10 ns)^2) = 165.2."""
    params = model_world.params(dco={"lb": model_world.counted_table(580, 6),
                                     "hb": model_world.counted_table(642, 8)},
                                bins=np.full(32, 30e-12))
    assert model_world.ideal_kp(params, "lb", 17, 30) == pytest.approx(165.2, abs=0.1)
    twice = replace(params, dco={"lb": model_world.counted_table(580, 6, fine_range=0.2),
                                 "hb": params.dco["hb"]})
    assert model_world.ideal_kp(twice, "lb", 17, 30) == pytest.approx(165.2 / 2, abs=0.1)


def released(world, params):
    """Restart held at N = 20 for 20 cycles, then released; the words of the next three edges and
    the reference edge that the band is taken from."""
    hold = Codes(bias_en=1, en_lb=1, coarse=13, fine=110, pm1=4, s=0, restart=1)
    for _ in range(20):
        world.to_rising()
        world.apply(hold)
        world.to_falling()
    reference = None
    words = []
    for cycle in range(3):
        words.append(world.to_rising())
        world.apply(replace(hold, restart=0))
        if cycle == 0:
            reference = world.cycle * params.t_ref
        world.to_falling()
    return words, reference


def test_late_release_reads_early():
    """The first divider edge lands 5.5 to 8.5 ns after the next reference edge, and the sample
    after that finds div high on every tap."""
    params = model_world.params(bins=np.full(32, 30e-12))
    world = SlippedRelease(params)
    words, reference = released(world, params)
    assert 5.5e-9 < world.first_offset_s < 8.5e-9
    assert world.slipped >= 1
    assert world.div_rises[0] - reference == pytest.approx(world.first_offset_s, abs=1e-12)
    assert words[2] == 0xFFFFFFFF, hex(words[2])


def test_early_release_reads_late():
    """With div high for 3.5 ns, an edge 4.13 to 4.85 ns early of its reference has fallen before
    the taps 16 stages ahead of the lock tap are read, so every tap reads low."""
    params = model_world.params(bins=np.full(32, 30e-12), div_high_s=3.5e-9)
    world = SlippedRelease(params, low_s=5.15e-9, high_s=5.87e-9, step_cycles=1)
    words, reference = released(world, params)
    assert 5.15e-9 < world.first_offset_s < 5.87e-9
    assert world.div_rises[0] - reference == pytest.approx(world.first_offset_s, abs=1e-12)
    assert words[2] == 0, hex(words[2])


def test_release_band_out_of_reach_fails():
    params = model_world.params(bins=np.full(32, 30e-12))
    with pytest.raises(RuntimeError, match="no slip"):
        released(SlippedRelease(params, low_s=300e-9, high_s=301e-9), params)


# CASES AROUND THE MODEL
def test_model_cases(tmp_path):
    results = model_suite.run(tmp_path)
    assert len(results) == MODEL_CASES
    missed = [(result["name"], result.get("detail")) for result in results if not result["passed"]]
    assert not missed


def test_tie_fault_is_caught_on_the_model(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    patch = shutil.which("patch")
    assert patch, "patch is not on PATH"
    result = subprocess.run([patch, "-p1", "-d", str(tmp_path), "-i", str(FAULT)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    tie, = model_suite.run(tmp_path / "work", rtl=rtl, cases=["tie_to_low_band"])
    assert not tie["passed"] and tie["detail"] == "a tie went to the high band", tie


def test_model_cases_without_the_top_fail(tmp_path):
    (tmp_path / "loop_filter.sv").write_text("")
    with pytest.raises(FileNotFoundError):
        model_suite.run(tmp_path / "work", rtl=tmp_path)


def test_model_cases_with_broken_source_fail(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "trim.sv").write_text("module trim (\n")
    with pytest.raises(Exception):
        model_suite.run(tmp_path / "work", rtl=rtl, cases=["lock_n20"])
