"""The RTL of the logic in Icarus under cocotb, with the model as the world around it."""

import os
import pickle
from functools import partial
from pathlib import Path

from adpll import fine_bus
from adpll.model import Codes

ROOT = Path(__file__).resolve().parents[1]
TOP = "model_top"
HALF_NS = 5
APB_WAIT = 16

REGISTER_FILE = ROOT / "rtl" / "regs" / "adpll_regs.rdl"

STATES = ("OFF", "BIAS_UP", "CAL_LB", "CAL_HB", "SELECT", "TDC_CAL", "TRIM", "ACQUIRE", "LOCKED", "LOST",
          "CAL_FAIL")

# Output fields of the wrapper's one vector, least significant first, with their widths.
OUTPUTS = (("bias_en", 1), ("en_lb", 1), ("en_hb", 1), ("sel", 1), ("coarse", 5),
           ("fine_therm", fine_bus.CELLS), ("fine_bin", fine_bus.BINARY_BITS), ("pm1", 3), ("s", 2),
           ("restart", 1), ("ring_en", 1), ("ring_half", 1), ("fc_sel", 1), ("fc_gate", 1), ("fc_clear", 1),
           ("dither", 4), ("lock", 1), ("pready", 1), ("pslverr", 1))


def wrapper_text():
    """A top that packs the logic's outputs into one vector, so each cycle reads one handle."""
    ports = ", ".join(f".{name}({name})" for name, _ in OUTPUTS)
    wires = "\n".join(f"  logic [{width - 1}:0] {name};" for name, width in OUTPUTS)
    packed = ", ".join(name for name, _ in reversed(OUTPUTS))
    width = sum(width for _, width in OUTPUTS)
    return f"""// Cosimulation top of the logic, written by adpll/cosim.py.
`timescale 1ps/1ps

module {TOP} (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic [31:0] therm,
  input  logic [11:0] fc_a,
  input  logic [11:0] fc_b,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic [{width - 1}:0] outs
);
{wires}

  adpll_ctrl ctrl (.ckr(ckr), .rst_n(rst_n), .therm(therm), .fc_a(fc_a), .fc_b(fc_b), {ports},
                   .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
                   .prdata(prdata));

  assign outs = {{{packed}}};

endmodule
"""


class RegisterMap:
    """Addresses and fields of the logic's registers, read from the SystemRDL file."""

    def __init__(self, path=REGISTER_FILE):
        from systemrdl import RDLCompiler, RDLCompileError

        compiler = RDLCompiler()
        try:
            compiler.compile_file(str(path))
            root = compiler.elaborate()
        except RDLCompileError as error:
            raise RuntimeError(f"{path}: {error}") from None
        self.registers = {}
        for register in root.top.registers():
            fields = {field.inst_name: (field.lsb, field.width) for field in register.fields()}
            self.registers[register.inst_name] = (register.absolute_address, fields)

    def address(self, register):
        try:
            return self.registers[register][0]
        except KeyError:
            raise RuntimeError(f"the register map has no register {register}") from None

    def _field(self, register, name):
        self.address(register)
        try:
            return self.registers[register][1][name]
        except KeyError:
            raise RuntimeError(f"register {register} has no field {name}") from None

    def get(self, register, name, value):
        lsb, width = self._field(register, name)
        return (value >> lsb) & ((1 << width) - 1)

    def fields(self, register, value):
        return {name: self.get(register, name, value) for name in self.registers[register][1]}

    def word(self, register, **fields):
        value = 0
        for name, field in fields.items():
            lsb, width = self._field(register, name)
            if not 0 <= int(field) < 1 << width:
                raise RuntimeError(f"{field} does not fit {register}.{name}")
            value |= int(field) << lsb
        return value


def _fields():
    shift, fields = 0, []
    for name, width in OUTPUTS:
        fields.append((name, shift, (1 << width) - 1))
        shift += width
    return tuple(fields)


FIELDS = _fields()


def fine_code(therm, binary):
    """The fine code of the DAC's bus, ft0 in bit 0 of therm; a broken thermometer raises ValueError."""
    return fine_bus.code_of_words(therm, binary)


def unpack(value):
    """The output fields of one vector, with the fine code read from its bus."""
    fields = {name: (value >> shift) & mask for name, shift, mask in FIELDS}
    fields["fine"] = fine_code(fields["fine_therm"], fields["fine_bin"])
    return fields


def codes_of(value, cycle):
    try:
        fields = unpack(value)
    except ValueError as error:
        raise RuntimeError(f"cycle {cycle}: {error}") from None
    return Codes(**{name: fields[name] for name in Codes.names()})


def resolved(text, cycle):
    """The integer of a vector read as a string; an unknown or floating bit raises RuntimeError."""
    if text.strip("01"):
        raise RuntimeError(f"cycle {cycle}: an output of the logic is unknown ({text})")
    return int(text, 2)


def cycle_writes(dut):
    """Writes of therm, ckr, fc_a and fc_b, each taking an integer.

    When cocotb trusts the simulator's inertial writes (simulate() sets COCOTB_TRUST_INERTIAL_WRITES),
    the writes are made on the simulator handles, as cocotb itself would make them, because its checks
    on every write cost more than the write. Otherwise they go through cocotb, queued to the
    read-write phase like every other write of the test.
    """
    import cocotb.handle

    handles = (dut.therm, dut.ckr, dut.fc_a, dut.fc_b)
    if not cocotb.handle._trust_inertial:
        return tuple(partial(setattr, handle, "value") for handle in handles)
    deposit = cocotb.handle._GPISetAction.DEPOSIT.value
    therm, ckr, fc_a, fc_b = (handle._handle for handle in handles)
    levels = ("0", "1")

    def clock(level):
        ckr.set_signal_val_binstr(deposit, levels[level])

    return (partial(therm.set_signal_val_int, deposit), clock, partial(fc_a.set_signal_val_int, deposit),
            partial(fc_b.set_signal_val_int, deposit))


def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "adpll_ctrl.sv" for path in sources):
        raise RuntimeError("rtl/adpll_ctrl.sv is missing")
    return sources


# APB

def quiet_inputs(dut, therm=0):
    """The bus idle, both counts zero and the thermometer word at therm."""
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "fc_a", "fc_b"):
        getattr(dut, name).value = 0
    dut.therm.value = therm


class ApbMaster:
    """APB3 transfers of a setup cycle and access cycles until pready, with the bus idle after.

    bus_cycle() runs each bus change where the bus may change for the next rising CKR edge, and
    settle() waits until the response of an access cycle can be read before that edge. The
    first change of a transfer is made where the caller stands.
    """

    def __init__(self, dut):
        self.dut = dut

    async def bus_cycle(self, action, first=False):
        raise NotImplementedError

    async def settle(self):
        raise NotImplementedError

    def response(self):
        """pready and pslverr of the access cycle."""
        return int(self.dut.pready.value), int(self.dut.pslverr.value)

    async def transfer(self, address, data=None):
        """One transfer, a write when data is given; gives prdata (0 for a write) and pslverr."""
        dut = self.dut
        write = data is not None
        access = {}

        async def setup():
            dut.paddr.value = address
            dut.pwrite.value = int(write)
            dut.pwdata.value = data or 0
            dut.psel.value = 1
            dut.penable.value = 0

        async def enable():
            dut.penable.value = 1
            await self.settle()
            access["pready"], access["pslverr"] = self.response()
            access["prdata"] = 0 if write else dut.prdata.value.to_unsigned()

        async def idle():
            dut.psel.value = 0
            dut.penable.value = 0

        await self.bus_cycle(setup, first=True)
        for _ in range(APB_WAIT):
            await self.bus_cycle(enable)
            if access["pready"]:
                break
        else:
            raise RuntimeError(f"APB transfer at 0x{address:02x} never completed")
        await self.bus_cycle(idle)
        return access["prdata"], access["pslverr"]


class Driver(ApbMaster):
    """Clocks the logic one reference cycle at a time and keeps the world in step.

    CKR rises, the logic's outputs go to the world at that edge, and the thermometer word of the
    reference edge is presented before CKR falls. Bus changes are made 1 ns ahead of a rising edge.
    """

    def __init__(self, dut, world, registers=None):
        from cocotb.triggers import ReadOnly, Timer

        super().__init__(dut)
        self.world = world
        self.registers = registers or RegisterMap()
        self.read_only = ReadOnly
        self.half = Timer(HALF_NS, "ns")
        self.bus_setup = Timer(HALF_NS - 1, "ns")
        self.bus_lead = Timer(1, "ns")
        self.writes = cycle_writes(dut)
        self.read_outputs = dut.outs._handle.get_signal_val_binstr
        self.raw = None
        self.unpacked = None
        self.codes = None
        self.code_cache = {}
        self.cycle = 0
        dut.ckr.value = 0
        dut.rst_n.value = 0
        quiet_inputs(dut)

    async def step(self, before_rise=None):
        """One reference cycle: CKR rises with the new word, the codes go out, CKR falls with the counts.

        The word changes on the rising edge because the logic registers it on the falling edge. The
        counts are written with the falling edge, half a cycle before the logic can read them.
        before_rise runs 1 ns ahead of the next rising edge, where APB inputs change.
        """
        world = self.world
        therm, ckr, fc_a, fc_b = self.writes
        therm(world.to_rising())
        ckr(1)

        # Nothing changes between the rising edge and the falling one, so the codes are read just
        # before CKR falls, which saves a read-only callback every cycle.
        await self.half
        raw = resolved(self.read_outputs(), self.cycle)
        if raw != self.raw:
            self.raw = raw
            self.unpacked = None
            self.codes = self.code_cache.get(raw)
            if self.codes is None:
                self.codes = self.code_cache[raw] = codes_of(raw, self.cycle)
        world.apply(self.codes)
        world.to_falling()
        fc_a(world.fc_a)
        fc_b(world.fc_b)
        ckr(0)
        if before_rise:
            await self.bus_setup
            await before_rise()
            await self.bus_lead
        else:
            await self.half
        self.cycle += 1

    @property
    def outputs(self):
        """The logic's outputs by name, as put out on the last rising edge."""
        if self.unpacked is None and self.raw is not None:
            self.unpacked = unpack(self.raw)
        return self.unpacked

    async def run(self, cycles, until=None):
        """Run so many cycles, or until until(driver) holds; gives the cycles run."""
        for count in range(cycles):
            await self.step()
            if until and until(self):
                return count + 1
        return cycles

    async def reset(self, cycles=4):
        """Reset asserted over so many cycles and released between edges, away from the rising edge."""
        async def release():
            self.dut.rst_n.value = 1

        self.dut.rst_n.value = 0
        await self.run(cycles - 1)
        await self.step(before_rise=release)
        await self.run(2)

    async def bus_cycle(self, action, first=False):
        await self.step(before_rise=action)

    async def settle(self):
        await self.read_only()

    def response(self):
        outputs = self.outputs_now()
        return outputs["pready"], outputs["pslverr"]

    def outputs_now(self):
        return unpack(resolved(self.read_outputs(), self.cycle))

    async def write(self, register, **fields):
        """Write fields of a register by name; fields left out are written as 0."""
        _, error = await self.transfer(self.registers.address(register), self.registers.word(register, **fields))
        return error

    async def read(self, register):
        """All fields of a register by name."""
        value, _ = await self.transfer(self.registers.address(register))
        return self.registers.fields(register, value)

    async def state(self):
        return (await self.read("status"))["state"]


# RUNNER

def simulate(jobs, workdir, test_module="adpll.cosim_cases", seed=1, paths=(), environment=None):
    """Run the cases of jobs with the RTL in Icarus; gives the results that the cases wrote.

    jobs is pickled into the run folder and read back by the cocotb test module, which writes its
    results beside it. paths go on the test's PYTHONPATH, for modules that hold World subclasses.
    A test that does not pass raises RuntimeError.
    """
    from cocotb_tools.runner import get_results, get_runner

    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    wrapper = workdir / f"{TOP}.sv"
    wrapper.write_text(wrapper_text())
    job_file = workdir / "model_jobs.pickle"
    result_file = workdir / "model_results.pickle"
    job_file.write_bytes(pickle.dumps(jobs))
    if result_file.exists():
        result_file.unlink()
    runner = get_runner("icarus")
    build = workdir / "sim_build"
    log = workdir / "cocotb.log"
    runner.build(sources=[*rtl_sources(), wrapper], hdl_toplevel=TOP, build_dir=build, always=True,
                 build_args=["-g2012"], timescale=("1ps", "1ps"), log_file=workdir / "iverilog.log")
    # Writes reach Icarus when made, without a read-write callback for each time step.
    variables = {"MODEL_JOBS": str(job_file), "MODEL_RESULTS": str(result_file),
                 "COCOTB_TRUST_INERTIAL_WRITES": "1",
                 "PYTHONPATH": os.pathsep.join([str(ROOT), *map(str, paths), os.environ.get("PYTHONPATH", "")]),
                 **(environment or {})}
    xml = runner.test(test_module=test_module, hdl_toplevel=TOP, build_dir=build, test_dir=workdir,
                      extra_env=variables, seed=seed, results_xml=str(workdir / "results.xml"), log_file=log)
    tests, failed = get_results(xml)
    if tests == 0 or failed:
        raise RuntimeError(f"cocotb: {failed} of {tests} tests failed, see {log}")
    if not result_file.is_file():
        raise RuntimeError(f"cocotb wrote no results, see {log}")
    return pickle.loads(result_file.read_bytes())
