import os
import pickle
import shutil
from pathlib import Path

import numpy as np

from cocotb_tools.runner import get_results, get_runner

from adpll import cosim
from adpll.model import T_REF

import model_world
from model_world import COUNT_HZ, bands, counted_table, params

CASES = Path(__file__).resolve().parent
ROOT = CASES.parents[1]

STATES = ("OFF", "BIAS_UP", "CAL_LB", "CAL_HB", "SELECT", "TDC_CAL", "TRIM", "ACQUIRE", "LOCKED", "LOST",
          "CAL_FAIL")
SETTLING = {"world": "model_world:SettlingScaled", "world_args": {"settle_s": 0.2e-6, "start": 0.6}}
DEAD_BOTH = {"world": "adpll.model:DeadDco", "world_args": {"dead": ("lb", "hb")}}
EARLY_DIV_HIGH_S = 3.5e-9
EARLY_MARGIN_S = 0.15e-9


def jobs():
    nominal = params()
    cases = []

    # LOCK WITH THE BIAS SETTLING
    for ratio, band in ((20, "lb"), (26, None), (31, "hb"), (32, "hb")):
        cases.append({"name": f"lock_n{ratio}", "kind": "lock", "ratio": ratio, "band": band, **SETTLING})

    # GAIN AT BOTH ENDS OF THE TRIM
    # t_res 25 ps with 1.3 MHz/LSB at 2.0 GHz asks for the smallest Kp, t_res 50 ps with
    # 0.6 MHz/LSB at 3.2 GHz for the largest.
    small = params(dco=bands(0.166), bins=np.full(32, 25e-12))
    large = params(dco=bands(0.048), bins=np.full(32, 50e-12))
    cases += [{"name": "lock_n20_smallest_kp", "kind": "lock", "ratio": 20, "band": "lb", "params": small},
              {"name": "lock_n32_largest_kp", "kind": "lock", "ratio": 32, "band": "hb", "params": large}]

    # RATIO WRITES
    for state in STATES:
        case = {"name": f"ratio_write_{state.lower()}", "kind": "ratio_write", "state": state, "ratio": 24,
                "new": 30, "world": "model_world:Scaled"}
        if state == "LOST":
            case["jump"] = 1.08
        if state == "CAL_FAIL":
            case.update(DEAD_BOTH, cause=2)
        cases.append(case)
    cases.append({"name": "ratio_refused", "kind": "refused", "ratio": 24, "values": (0, 19, 33, 63)})

    # CALIBRATION FAILURES
    gap = {"lb": model_world.DcoTable.linear(1.434e9, 1.9e9, 0.10),
           "hb": model_world.DcoTable.linear(2.1e9, 4.1e9, 0.10)}
    cases += [
        {"name": "target_between_bands", "kind": "fail", "ratio": 20, "cause": 1, "params": params(dco=gap)},
        {"name": "dead_zero_count", "kind": "fail", "ratio": 26, "cause": 2, **DEAD_BOTH},
        {"name": "dead_constant_count", "kind": "fail", "ratio": 26, "cause": 2, "world": "adpll.model:DeadDco",
         "world_args": {"dead": ("lb", "hb"), "stuck_hz": 16 * 26 * COUNT_HZ}},
        {"name": "kdco_too_small", "kind": "fail", "ratio": 26, "cause": 3, "params": params(dco=bands(0.004))},
        {"name": "high_band_dead", "kind": "dead_one", "ratio": 24, "band": "lb", "world": "adpll.model:DeadDco",
         "world_args": {"dead": ("hb",)}},
        {"name": "low_band_stuck_at_target", "kind": "dead_one", "ratio": 28, "band": "hb",
         "world": "adpll.model:DeadDco", "world_args": {"dead": ("lb",), "stuck_hz": 16 * 28 * COUNT_HZ}},
    ]

    # TIE, LOSS OF LOCK, RESET, LATE START
    # Low band 580 - 6c counts, high band 642 - 8c, N = 30 (target 480). The low band's
    # search visits 16, 24, 20, 18, 17 (484, 436, 460, 472, 478) and the high band's
    # 16, 24, 20, 22, 21 (514, 450, 482, 466, 474), so both least errors are 2, at 17 and 20.
    tied = {"lb": counted_table(580, 6), "hb": counted_table(642, 8)}
    cases += [
        {"name": "tie_to_low_band", "kind": "tie", "ratio": 30, "lb": (17, 2), "hb": (20, 2),
         "params": params(dco=tied)},
        {"name": "lost_and_relock", "kind": "relock", "ratio": 26, "jump": 1.03, "jump_out": 1.08,
         "world": "model_world:Scaled"},
        {"name": "reset_in_cal_hb", "kind": "reset_midway", "ratio": 26, "state": "CAL_HB", "into": 30},
        {"name": "reset_in_trim", "kind": "reset_midway", "ratio": 26, "state": "TRIM", "into": 100},
        {"name": "late_first_edge_n20", "kind": "late_start", "ratio": 20, "world": "adpll.model:SlippedRelease"},
        {"name": "late_first_edge_n32", "kind": "late_start", "ratio": 32, "world": "adpll.model:SlippedRelease"},
    ]

    # EARLY FIRST EDGE
    # div high for 3.5 ns, as the divider bench measures it at tt. An edge early of its reference by
    # more than that and the 16 stages ahead of the lock tap has fallen before the taps are read, so
    # the first sample reads late. The release moves a DCO cycle at a time, because the band is
    # narrower than a prescaler period at N = 20.
    early = params(div_high_s=EARLY_DIV_HIGH_S)
    lead = EARLY_DIV_HIGH_S + 16 * float(np.mean(early.tdc_bins)) + EARLY_MARGIN_S
    band = {"low_s": T_REF / 2 + EARLY_MARGIN_S, "high_s": T_REF - lead, "step_cycles": 1}
    cases += [{"name": f"early_first_edge_n{ratio}", "kind": "early_start", "ratio": ratio, "params": early,
               "world": "adpll.model:SlippedRelease", "world_args": band} for ratio in (20, 32)]
    for case in cases:
        case.setdefault("params", nominal)
    return {"cases": cases}


def run(work, rtl=ROOT / "rtl", cases=None):
    """Runs the model cases on the RTL in Icarus; gives their results, each with passed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    sources = sorted(Path(rtl).glob("*.sv"))
    if not any(path.name == "adpll_ctrl.sv" for path in sources):
        raise FileNotFoundError(f"no adpll_ctrl.sv in {rtl}")
    work = Path(work).resolve() / "model"
    work.mkdir(parents=True, exist_ok=True)
    wrapper = work / f"{cosim.TOP}.sv"
    wrapper.write_text(cosim.wrapper_text())
    selected = jobs()
    if cases is not None:
        selected["cases"] = [case for case in selected["cases"] if case["name"] in cases]
    job_file, result_file = work / "model_jobs.pickle", work / "model_results.pickle"
    job_file.write_bytes(pickle.dumps(selected))
    result_file.unlink(missing_ok=True)

    runner = get_runner("icarus")
    build = work / "sim_build"
    runner.build(sources=[*sources, wrapper], hdl_toplevel=cosim.TOP, build_dir=build, always=True,
                 build_args=["-g2012"], timescale=("1ps", "1ps"), log_file=work / "build.log")
    path = os.pathsep.join([str(ROOT), str(CASES), os.environ.get("PYTHONPATH", "")])
    environment = {"MODEL_JOBS": str(job_file), "MODEL_RESULTS": str(result_file), "PYTHONPATH": path}
    results_xml = work / "results.xml"
    try:
        runner.test(test_module="model_cases", hdl_toplevel=cosim.TOP, build_dir=build, test_dir=work,
                    extra_env=environment, seed=1, results_xml=str(results_xml), log_file=work / "test.log")
    except SystemExit:
        if not results_xml.is_file():
            raise
    tests, failed = get_results(results_xml)
    if tests != 1 or failed:
        raise RuntimeError(f"the model cases did not run to the end, see {work / 'test.log'}")
    if not result_file.is_file():
        raise RuntimeError(f"the model cases wrote no results, see {work / 'test.log'}")
    results = pickle.loads(result_file.read_bytes())
    if len(results) != len(selected["cases"]):
        raise RuntimeError(f"{len(results)} results for {len(selected['cases'])} model cases")
    return results
