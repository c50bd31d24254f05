import os
import shutil
from pathlib import Path

from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
CASES = Path(__file__).resolve().parent

DESIGN = ["adpll_regs.sv", "count_sequence.sv", "afc.sv", "trim.sv", "lock_detect.sv", "loop_filter.sv",
          "fine_decode.sv", "sequencer.sv", "adpll_ctrl.sv"]

# toplevel, case module, sources
SUITES = {
    "top": ("adpll_ctrl", "cases_top", DESIGN),
    "loop_filter": ("loop_filter", "cases_loop_filter", ["loop_filter.sv"]),
    "trim": ("trim", "cases_trim", ["count_sequence.sv", "trim.sv"]),
    "lock_detect": ("lock_detect", "cases_lock_detect", ["lock_detect.sv"]),
}


def run(suite, work, rtl=RTL, extra_env=None, testcase=None):
    """Returns (cases run, cases failed). A build failure raises."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    toplevel, module, sources = SUITES[suite]
    paths = [Path(rtl) / name for name in sources]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"missing sources: {missing}")

    work = Path(work) / suite
    runner = get_runner("icarus")
    runner.build(sources=paths, hdl_toplevel=toplevel, build_dir=work,
                 build_args=["-g2012"], timescale=("1ps", "1ps"), always=True,
                 log_file=work / "build.log")
    environment = {"PYTHONPATH": os.pathsep.join([str(CASES), str(ROOT), os.environ.get("PYTHONPATH", "")])}
    environment.update(extra_env or {})
    results = work / "results.xml"
    results.unlink(missing_ok=True)
    # Under pytest the runner exits on a failed case, so the results are read back from its file.
    try:
        runner.test(test_module=module, hdl_toplevel=toplevel, build_dir=work, test_dir=work,
                    results_xml=str(results), extra_env=environment, seed=1, testcase=testcase,
                    log_file=work / "test.log")
    except SystemExit:
        if not results.is_file():
            raise
    if not results.is_file():
        raise RuntimeError(f"{suite}: the simulator wrote no results")
    return get_results(results)
