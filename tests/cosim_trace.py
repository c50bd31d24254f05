#!/usr/bin/env python3
import hashlib
import json
import sys
import time
from pathlib import Path

import numpy as np

import cocotb

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from adpll import cosim, cosim_cases  # noqa: E402
from adpll.model import BiasSettling, Noise, World  # noqa: E402

REFERENCE = HERE / "cases" / "cosim_trace.json"
NOISE = Noise(dco_white_dbc=-77.6, dco_flicker_corner_hz=450e3, carrier_hz=3.2e9, tdc_rms_s=175e-15,
              reference_rms_s=327e-15, divider_rms_s=75e-15)
UNTIMED = ("cpu_s", "cycles_per_s")
# numpy's dispatched SIMD loops may round differently from host to host, and a noisy loop carries one
# last bit into every later edge, so the trace runs numpy's baseline build on every host.
BASELINE_NUMPY = {"NPY_DISABLE_CPU_FEATURES": "X86_V3 X86_V4 AVX512_ICL AVX512_SPR"}


# TRACED WORLDS

class Traced:
    """A world that hashes its state at every edge and its records at the end of every record."""

    made = []

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.hash = hashlib.sha256()
        Traced.made.append(self)

    def _note(self, *values):
        self.hash.update(repr(values).encode())

    def to_rising(self):
        word = super().to_rising()
        self._note("rise", word, self.time, self.phase, self.frequency, self.count_a, self.count_b, self.div_rises)
        return word

    def apply(self, codes):
        super().apply(codes)
        self._note("apply", codes, self.phase, self.frequency, self.mode, self.anchor, self.ring_phase)

    def to_falling(self):
        super().to_falling()
        self._note("fall", self.fc_a, self.fc_b, self.time, self.phase)

    def record(self, on=True):
        if not on:
            for name, values in self.arrays().items():
                self.hash.update(name.encode() + values.tobytes())
        super().record(on)


class TracedWorld(Traced, World):
    pass


class TracedSettling(Traced, BiasSettling):
    pass


# CASES

def cases():
    response = {"reference": [0.5e6, 2.2e6], "injection": [0.6e6], "cycles": 1024, "settle": 300}
    jitter = {"runs": {"all": NOISE, "tdc": Noise(tdc_rms_s=NOISE.tdc_rms_s)}, "cycles": 3000, "part_cycles": 2000,
              "settle": 500}
    noisy = {"name": "noisy", "ratio": 32, "lock_cycles": 4000, "seed": 3, "lock_noise": NOISE, "response": response}
    return [dict(noisy, world="cosim_trace:TracedWorld"), dict(noisy, name="noisy_plain"),
            {"name": "jitter", "ratio": 32, "lock_cycles": 4000, "seed": 6, "lock_noise": NOISE,
             "world": "cosim_trace:TracedWorld", "short_jitter": jitter},
            {"name": "quiet_nodither", "ratio": 21, "lock_cycles": 4000, "seed": 4, "dither": False,
             "world": "cosim_trace:TracedWorld", "response": dict(response, quiet_twin=False)},
            {"name": "settling", "ratio": 28, "lock_cycles": 3000, "world": "cosim_trace:TracedSettling",
             "world_args": {"settle_s": 0.2e-6, "start": 0.6}}]


def exact(value):
    """A value as JSON, each float in hex so that equality is exact."""
    if isinstance(value, dict):
        return {str(key): exact(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [exact(item) for item in value]
    if isinstance(value, np.ndarray):
        return exact(value.tolist())
    if isinstance(value, (complex, np.complexfloating)):
        return ["complex", float(value.real).hex(), float(value.imag).hex()]
    if isinstance(value, (float, np.floating)):
        return float(value).hex()
    if isinstance(value, (bool, np.bool_)):
        return bool(value)
    if isinstance(value, (int, np.integer)):
        return int(value)
    if isinstance(value, str) or value is None:
        return value
    raise TypeError(f"no exact form for {type(value).__name__}")


async def short_jitter(dut, jobs, case, registers):
    """The jitter runs of a case, too short to integrate, with a digest of the output phase of each."""
    settings = case["short_jitter"]
    result = {"name": case["name"], "ratio": case["ratio"], "jitter_out": {}}
    started = time.process_time()
    driver = await cosim_cases.locked_driver(dut, jobs, case, registers, result)
    world = driver.world
    for name, noise in settings["runs"].items():
        world.set_noise(noise)
        await driver.run(settings["settle"])
        world.record()
        await driver.run(settings["cycles"] if name == "all" else settings["part_cycles"])
        world.record(False)
        result["jitter_out"][name] = hashlib.sha256(world.arrays()["out"].tobytes()).hexdigest()
    result["cycles"] = driver.cycle
    result["cpu_s"] = time.process_time() - started
    return result


async def traced_case(dut, jobs, case, registers):
    Traced.made.clear()
    run_case = short_jitter if "short_jitter" in case else cosim_cases.run_case
    result = await run_case(dut, jobs, case, registers)
    result["digests"] = [world.hash.hexdigest() for world in Traced.made]
    return result


@cocotb.test()
async def trace_cases(dut):
    await cosim_cases.run_jobs(dut, traced_case)


# RUN

def run(workdir):
    """The cases through the RTL; gives their results in exact form and the cycles a second of each."""
    from adpll.cold_start import read_parameters

    results = cosim.simulate({"params": read_parameters(), "cases": cases()}, workdir, test_module="cosim_trace",
                             paths=[HERE], environment=BASELINE_NUMPY)
    for result in results:
        if "error" in result:
            raise RuntimeError(f"case {result['name']}: {result['error']}\n{result.get('trace', '')}")
    speeds = {result["name"]: (result["cycles"], result["cpu_s"]) for result in results}
    return [exact({key: item for key, item in result.items() if key not in UNTIMED}) for result in results], speeds


def main():
    workdir = ROOT / "build" / "cosim_trace"
    results, speeds = run(workdir)
    for name, (cycles, seconds) in speeds.items():
        print(f"{name}: {cycles} cycles in {seconds:.1f} s of CPU, {cycles / seconds:.0f} cycles/s")
    if "--write" in sys.argv[1:]:
        REFERENCE.write_text(json.dumps({"generated_by": "tests/cosim_trace.py --write", "results": results},
                                        indent=1) + "\n")
        print(f"written to {REFERENCE.relative_to(ROOT)}")
        return 0
    same = json.loads(REFERENCE.read_text())["results"] == results
    print("same as the reference" if same else "differs from the reference")
    return 0 if same else 1


if __name__ == "__main__":
    sys.exit(main())
