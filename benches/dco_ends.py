#!/usr/bin/env python3
import sys

import dco
from adpll import bench_env, dco_bench, dco_measure, ngspice

# Coarse 0 and 31 at fine 0 and 255 hold both ends of each band and the overlap. Each point is a run
# of its own, sized from the period of the run before, so coarse 31 is reached in steps of four codes.
ENDS = [(coarse, 0) for coarse in range(4, 32, 4)] + [(31, 0), (31, 255), (0, 255)]
POINTS = [(0, 0)] + ENDS


def main():
    try:
        bench = bench_env.from_environment("dco_ends")
    except bench_env.BenchError as error:
        sys.exit(str(error))

    tables = {}
    for band in dco_measure.BANDS:
        try:
            ngspice.run(dco_bench.point_deck(band, bench, f"dco bench, {band}", ENDS), bench.workdir, f"dco_{band}")
        except RuntimeError as error:
            sys.exit(f"dco_ends bench: {error}")
        tables[band] = {}
        for coarse, fine in POINTS:
            try:
                frequency, swing, _ = dco.SWEEP.read_point(bench.workdir / dco_bench.result_name(band, coarse, fine))
            except (OSError, ValueError) as error:
                sys.exit(f"dco_ends bench: {band} coarse {coarse} fine {fine}: {error}")
            tables[band][(coarse, fine)] = frequency
            print(f"{band} coarse {coarse} fine {fine}: {frequency / 1e9:.4f} GHz, swing {swing * 1e3:.0f} mV")

    low, high = tables["lb"], tables["hb"]
    print(f"f_low_ghz = {min(low.values()) / 1e9:.5g}")
    print(f"f_high_ghz = {max(high.values()) / 1e9:.5g}")
    print(f"overlap_mhz = {(max(low.values()) - min(high.values())) / 1e6:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
