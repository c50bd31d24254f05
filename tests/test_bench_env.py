import pytest

from adpll import bench_env
from adpll.bench_env import BenchError

HEADER = "* tt\n.temp 27\n.param vdd=1.2\n.param vcc=1.5\n"


@pytest.fixture
def inputs(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
               "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "slow"}
    return tmp_path, environ


def test_reads_the_environment(inputs):
    tmp_path, environ = inputs
    bench = bench_env.from_environment("loop", environ=environ)
    assert bench.corner == "slow"
    assert (bench.vdd, bench.vcc, bench.temp, bench.seed) == (1.2, 1.5, 27.0, 1)
    assert bench.workdir == (tmp_path / "run").resolve()
    assert bench.includes() == f".include {bench.header}\n.include {bench.netlist}\n"
    spiceinit = (tmp_path / "run" / ".spiceinit").read_text()
    assert "set num_threads=1" in spiceinit
    assert "psp103.osdi" in spiceinit


def test_variables_override_the_header(inputs):
    _, environ = inputs
    environ.update(SIGNOFF_VDD="1.08", SIGNOFF_VCC="1.35", SIGNOFF_TEMP="-40", SIGNOFF_SEED="7")
    bench = bench_env.from_environment("loop", environ=environ)
    assert (bench.vdd, bench.vcc, bench.temp, bench.seed) == (1.08, 1.35, -40.0, 7)


def test_explicit_paths_stand_in_for_the_variables(inputs):
    tmp_path, environ = inputs
    bench = bench_env.from_environment("loop", environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"],
                                       tmp_path / "other", environ={})
    assert bench.workdir == (tmp_path / "other").resolve()
    assert bench.corner == "tt"


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_missing_variable_fails(inputs, name):
    _, environ = inputs
    del environ[name]
    with pytest.raises(BenchError, match=name):
        bench_env.from_environment("loop", environ=environ)


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_missing_file_fails(inputs, name):
    tmp_path, environ = inputs
    environ[name] = str(tmp_path / "none.spice")
    with pytest.raises(BenchError, match="missing"):
        bench_env.from_environment("loop", environ=environ)


def test_header_without_supply_fails(inputs):
    tmp_path, environ = inputs
    (tmp_path / "header.spice").write_text(HEADER.replace(".param vcc=1.5\n", ""))
    with pytest.raises(BenchError, match="vcc"):
        bench_env.from_environment("loop", environ=environ)


def test_garbled_value_fails(inputs):
    _, environ = inputs
    environ["SIGNOFF_VDD"] = "1.2V"
    with pytest.raises(BenchError):
        bench_env.from_environment("loop", environ=environ)
