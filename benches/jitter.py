#!/usr/bin/env python3
import os
import sys
import time
from pathlib import Path

ROOT = Path(os.environ.get("ROOT") or Path(__file__).resolve().parents[1])
sys.path.insert(0, str(ROOT))

from adpll import bench_env, blocks, cosim  # noqa: E402
from adpll.bench_env import BenchError  # noqa: E402
from adpll.model_runs import (JITTER_RATIO, checked, jitter_figures, lock_case, lock_summary, log,  # noqa: E402
                              noise_estimates, report, run_bench)

# At 3.2 GHz only the high band's fine code moves, because the low band tops out below 2.9 GHz at tt.
# The low band is fitted at fine 128 for calibration, and a calibration that chose it would stop
# the model on its first fine code other than 128.
FINE_BAND = "hb"


def calibrate(params, workdir):
    """Calibration and lock at N = 32 in the model with the RTL, noiseless."""
    result = checked(cosim.simulate({"params": params, "cases": [lock_case(JITTER_RATIO)]}, workdir))[0]
    log(lock_summary(result))
    if not result["locked"]:
        raise BenchError(f"no lock at N = {JITTER_RATIO}, so no jitter case")
    return result


def measure(bench, started):
    work = Path(bench.workdir) / "cosim"

    # BLOCK FITS FOR CALIBRATION AT N = 32 (transistors)
    # The DCO fits keep the bias cell here. Mismatch is drawn in netlist order, so a deck without the
    # cell draws other DCO devices than the power-up that its warm state comes from.
    params = blocks.fit_params(bench, log, fine_bands=(FINE_BAND,), equivalent=False)
    log(f"block fits: {(time.time() - started) / 60:.1f} min")

    # CALIBRATION AND LOCK AT N = 32 (model with the RTL, noiseless)
    lock = blocks.timed(log, "calibration and lock", lambda: calibrate(params, work / "lock"))

    # NOISE AT 3.2 GHZ (estimate from simulated sensitivities and device noise)
    noise = noise_estimates(bench, lock["band"], lock["coarse"], int(round(lock["fine_mean"])), log)

    # JITTER AT 3.2 GHZ (model with the RTL, estimated device noise)
    # The row needs the total alone, so the runs of each source by itself stay on the model bench.
    figures, _ = blocks.timed(log, "jitter case",
                              lambda: jitter_figures(params, noise, work / "jitter", log, by_source=False))
    figures["cpu_s"] = bench_env.cpu_seconds()
    report(figures)
    log(f"jitter bench: {(time.time() - started) / 60:.1f} min")


if __name__ == "__main__":
    sys.exit(run_bench("jitter", measure))
