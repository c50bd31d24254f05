import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import run  # noqa: E402

CASE_COUNTS = {"top": 17, "loop_filter": 3, "trim": 12, "lock_detect": 4}
FAULT = ROOT / "tests" / "faults" / "logic_tie_high_band.patch"


# SELF-CHECKING CASES
@pytest.mark.parametrize("suite", sorted(CASE_COUNTS))
def test_suite(suite, tmp_path):
    cases, failed = run.run(suite, tmp_path)
    assert (cases, failed) == (CASE_COUNTS[suite], 0)


def test_tie_fault_is_caught(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    patch = shutil.which("patch")
    assert patch, "patch is not on PATH"
    result = subprocess.run([patch, "-p1", "-d", str(tmp_path), "-i", str(FAULT)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert run.run("top", tmp_path / "work", rtl=rtl, testcase="tie_goes_to_low_band") == (1, 1)


def test_missing_source_fails(tmp_path):
    (tmp_path / "loop_filter.sv").write_text("")
    with pytest.raises(FileNotFoundError):
        run.run("top", tmp_path / "work", rtl=tmp_path)


def test_broken_source_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "lock_detect.sv").write_text("module lock_detect (\n")
    with pytest.raises(Exception):
        run.run("lock_detect", tmp_path / "work", rtl=rtl)


# SYNTHESIS
def test_whole_logic_synthesises():
    assert shutil.which("yosys"), "yosys is not on PATH"
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    result = subprocess.run([str(ROOT / "scripts" / "synth_check.sh"), "adpll_ctrl", *sources],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "no latch" in result.stdout


def test_fine_bus_leaves_flops():
    # Each line of the DAC's bus is a flop's output with nothing else on it.
    assert shutil.which("yosys"), "yosys is not on PATH"
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    checks = []
    for port, width in (("fine_therm", 15), ("fine_bin", 4)):
        checks += [f"select -assert-count {width} w:{port} %ci1 t:$_DFF_P* %i",
                   f"select -assert-none w:{port} %ci1 w:{port} %d t:$_DFF_P* %d"]
    script = f"read_slang {sources} --top adpll_ctrl; synth -top adpll_ctrl; " + "; ".join(checks)
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_design_has_no_initial_or_delay():
    for path in sorted((ROOT / "rtl").glob("*.sv")):
        code = re.sub(r"//.*", "", path.read_text())
        assert not re.search(r"\binitial\b", code), path
        assert not re.search(r"#\s*\d", code), path
