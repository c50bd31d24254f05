import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"
CASES = ROOT / "tests" / "cases"

FILTER = [RTL / "loop_filter.sv"]
COSIM = [RTL / "loop_filter_cosim.sv", RTL / "loop_filter.sv", RTL / "fine_decode.sv"]

OVERRIDES = {
    "PRESET_FINE": 100,
    "PRESET_COARSE": 5,
    "PRESET_SEL": 0,
    "PRESET_PM1": 4,
    "PRESET_S": 3,
    "KP": 512,
    "KI": 144,
    "LOAD_CYCLES": 2,
}
PLUSARGS = {
    "PRESET_FINE": "expect_fine",
    "PRESET_COARSE": "expect_coarse",
    "PRESET_SEL": "expect_sel",
    "PRESET_PM1": "expect_pm1",
    "PRESET_S": "expect_s",
    "KP": "expect_kp",
    "KI": "expect_ki",
    "LOAD_CYCLES": "expect_load",
}


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def compile_bench(sources, output, defines=None):
    command = [tool("iverilog"), "-g2012", "-Wall", "-o", str(output)]
    command += [f"-D{name}={value}" for name, value in (defines or {}).items()]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "warning" not in result.stderr.lower(), result.stderr
    return output


def run_bench(image, name, plusargs=()):
    result = subprocess.run([tool("vvp"), "-n", str(image), *plusargs],
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "FAIL" not in output, output
    assert f"PASS {name}:" in output, output


# UNIT BENCH
def test_loop_filter(tmp_path):
    image = compile_bench([BENCHES / "tb_loop_filter.sv", *FILTER], tmp_path / "tb.vvp")
    run_bench(image, "tb_loop_filter")


# COSIM WRAPPER
def test_cosim_defaults(tmp_path):
    image = compile_bench([BENCHES / "tb_loop_filter_cosim.sv", *COSIM], tmp_path / "tb.vvp")
    run_bench(image, "tb_loop_filter_cosim")


def test_cosim_overrides(tmp_path):
    image = compile_bench([BENCHES / "tb_loop_filter_cosim.sv", *COSIM], tmp_path / "tb.vvp",
                          OVERRIDES)
    plusargs = [f"+{PLUSARGS[name]}={value}" for name, value in OVERRIDES.items()]
    run_bench(image, "tb_loop_filter_cosim", plusargs)


def test_cosim_bench_catches_wrong_presets(tmp_path):
    image = compile_bench([BENCHES / "tb_loop_filter_cosim.sv", *COSIM], tmp_path / "tb.vvp",
                          OVERRIDES)
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "FAIL" in result.stdout + result.stderr


def test_cosim_image_builds_alone(tmp_path):
    compile_bench(COSIM, tmp_path / "loop_filter_cosim.vvp")


# SYNTHESIS
def run_synth_check(*arguments):
    tool("yosys")
    return subprocess.run([str(ROOT / "scripts" / "synth_check.sh"), *arguments],
                          capture_output=True, text=True)


def test_synth_check():
    result = run_synth_check()
    assert result.returncode == 0, result.stdout + result.stderr
    assert "no latch" in result.stdout


@pytest.mark.parametrize("arguments", [
    ("rtl_latch", str(CASES / "rtl_latch.sv")),
    ("loop_filter", str(CASES / "missing.sv")),
])
def test_synth_check_rejects(arguments):
    result = run_synth_check(*arguments)
    assert result.returncode != 0, result.stdout
