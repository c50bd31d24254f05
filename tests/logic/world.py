import math
from dataclasses import dataclass, field

import cocotb
from cocotb.triggers import RisingEdge, Timer

from adpll.cosim import fine_code
from harness import SETTLE_NS

T_REF = 10e-9
COUNT_HZ = 6.25e6          # one count of the 32-cycle two-phase sum
TAPS = 32


@dataclass
class World:
    """DCO frequencies linear in the fine code, TDC line and ring."""

    low: list                  # Hz at fine 128, by coarse code
    high: list
    kdco_low: float = 0.5e6    # Hz per fine LSB
    kdco_high: float = 0.6e6
    step: float = 25e-12       # TDC line stage
    line_to_ring: float = 1.12
    ring_extra: float = 60e-12  # mux and inverter delay in the ring

    def frequency(self, band, coarse, fine):
        table, kdco = (self.high, self.kdco_high) if band else (self.low, self.kdco_low)
        base = table[coarse]
        if base <= 0:
            return 0.0
        return max(0.0, base + kdco * (fine - 128))

    def ring_frequency(self, half):
        stage = self.step / self.line_to_ring
        stages = 16 if half else 32
        return 1.0 / (2 * (stages * stage + self.ring_extra))

    def tdc_step(self):
        return self.step


def linear_table(top_count, slope_count):
    """Coarse table whose 32-cycle count falls by slope_count a code."""
    return [(top_count - slope_count * code) * COUNT_HZ for code in range(32)]


@dataclass
class Record:
    """What the driver saw, for the checks of each case."""

    cycles: int = 0
    gates: list = field(default_factory=list)      # (source, cycles, sum)
    faults: list = field(default_factory=list)
    states: list = field(default_factory=list)
    closing_n: list = field(default_factory=list)
    errors: list = field(default_factory=list)     # e of each closed cycle
    lock_offset: float = 0.0                       # largest |f / (N fref) - 1| with lock high


class Driver:
    """Steps the world one reference cycle at a time.

    The codes are read 1 ns after each rising edge of CKR and applied to the DCO from
    that edge. Anything with the methods of World can stand in for the world here,
    for example a model fitted to the block benches.
    """

    def __init__(self, dut, world, record=None):
        self.dut = dut
        self.world = world
        self.record = record or Record()
        self.gate_source = None
        self.gate_cycles = 0
        self.total = 0.0
        self.was_gating = False
        self.phase = 0.0          # DCO cycles since the closing restart
        self.cycle = 0            # reference cycles since the closing restart
        self.closed = False
        self.modulus = 0
        self.frequency = 0.0
        self.last_dither = 0
        self.offset_cycles = 8.0  # restart retimed by two prescaler periods
        self.closing_codes = None
        self.running = True

    def codes(self):
        dut = self.dut
        names = ["bias_en", "en_lb", "en_hb", "sel", "coarse", "fine_therm", "fine_bin", "pm1", "s",
                 "restart", "ring_en", "ring_half", "fc_sel", "fc_gate", "fc_clear", "dither", "lock"]
        codes = {}
        for name in names:
            value = getattr(dut, name).value
            if value.is_resolvable:
                codes[name] = int(value)
            else:
                self.record.faults.append(f"{name} unknown at cycle {self.record.cycles}")
                codes[name] = 0
        try:
            codes["fine"] = fine_code(codes["fine_therm"], codes["fine_bin"])
        except ValueError as error:
            self.record.faults.append(f"cycle {self.record.cycles}: {error}")
            codes["fine"] = 0
        return codes

    def dco(self, codes):
        band = codes["sel"]
        powered = codes["en_hb"] if band else codes["en_lb"]
        if not (codes["bias_en"] and powered):
            return 0.0
        return self.world.frequency(band, codes["coarse"], codes["fine"])

    def source(self, codes):
        """Edge rate into fcount (both phases) and what sets it."""
        if codes["fc_sel"]:
            if not codes["ring_en"]:
                return 0.0, ("ring", None, None)
            half = codes["ring_half"]
            return 2 * self.world.ring_frequency(half), ("ring", half, None)
        # While restart is high the counters load S on every edge and mc follows it.
        modulus = 5 if (codes["restart"] and codes["s"]) else 4
        key = ("dco", codes["sel"], codes["en_lb"], codes["en_hb"], codes["coarse"],
               codes["fine"], codes["restart"], codes["s"])
        return 2 * self.dco(codes) / modulus, key

    def fcount(self, codes):
        if codes["fc_clear"]:
            self.total = 0.0
        if codes["fc_gate"]:
            rate, key = self.source(codes)
            if not self.was_gating:
                self.gate_source = key
                self.gate_cycles = 0
                if key[0] == "dco" and (not codes["restart"] or codes["s"]):
                    self.record.faults.append(
                        f"gate opened with restart {codes['restart']} s {codes['s']}")
            elif key != self.gate_source:
                self.record.faults.append(f"fcount source changed during a gate: {key}")
            self.total += rate * T_REF
            self.gate_cycles += 1
        elif self.was_gating:
            self.record.gates.append((self.gate_source, self.gate_cycles, self.sum()))
        self.was_gating = bool(codes["fc_gate"])
        if codes["fc_gate"] and codes["fc_clear"]:
            self.record.faults.append("fc_gate and fc_clear both high")

    def sum(self):
        return self.phase_a() + self.phase_b()

    def phase_a(self):
        return int(math.floor(self.total / 2 + 0.25)) & 0xFFF

    def phase_b(self):
        return int(math.floor(self.total / 2 + 0.75)) & 0xFFF

    def loop(self, codes, previous):
        """TDC code of the reference edge just passed, then the DCO runs on."""
        code = 16
        if previous is not None and previous["restart"] and not codes["restart"]:
            self.closed = True
            self.modulus = 4 * (codes["pm1"] + 1) + codes["s"]
            self.record.closing_n.append(self.modulus)
            self.closing_codes = self.loop_codes(codes)
            self.phase = -self.offset_cycles
            self.cycle = 0
        elif codes["restart"]:
            self.closed = False
        elif self.closed:
            self.cycle += 1
            code = self.tdc_code()
            self.record.errors.append(2 * code - 31)
        if self.closed:
            self.frequency = self.dco(codes)
            self.phase += self.frequency * T_REF
        self.last_dither = codes["dither"]
        return code

    @staticmethod
    def loop_codes(codes):
        return {name: codes[name] for name in ("bias_en", "en_lb", "en_hb", "sel", "coarse", "pm1", "s")}

    def check_lock(self, codes):
        """Lock asserted only on the codes that the loop closed on, with the DCO on its target."""
        if not codes["lock"]:
            return
        if not self.closed or self.loop_codes(codes) != self.closing_codes:
            self.record.faults.append(f"lock high at cycle {self.record.cycles} with codes "
                                      f"{self.loop_codes(codes)}, closed on {self.closing_codes}")
            return
        offset = abs(self.dco(codes) * T_REF / self.modulus - 1)
        self.record.lock_offset = max(self.record.lock_offset, offset)

    def tdc_code(self):
        """Taps passed by the last divider edge when the delayed reference samples.

        div is high for half a reference period after each edge, and an edge that
        has not arrived or whose pulse has ended leaves every tap low. A reference
        edge late by d steps/8 gives the divider edge more taps.
        """
        if self.frequency <= 0:
            return 0
        step = self.world.tdc_step()
        delay = (16 + self.last_dither / 8) * step
        cycles = self.phase + self.frequency * delay
        edges = math.floor(cycles / self.modulus)
        if edges < 1:
            return 0
        since = (cycles - edges * self.modulus) / self.frequency
        if since >= T_REF / 2:
            return 0
        return min(TAPS, math.floor(since / step))

    async def run(self):
        dut = self.dut
        previous = None
        while self.running:
            await RisingEdge(dut.ckr)
            await Timer(SETTLE_NS, unit="ns")
            codes = self.codes()
            self.record.cycles += 1
            self.record.states.append(int(dut.control.state.value))
            if codes["en_lb"] and codes["en_hb"]:
                self.record.faults.append("both DCOs powered")

            code = self.loop(codes, previous)
            self.check_lock(codes)
            dut.therm.value = (1 << code) - 1

            self.fcount(codes)
            dut.fc_a.value = self.phase_a()
            dut.fc_b.value = self.phase_b()
            previous = codes


def start(dut, world, record=None):
    driver = Driver(dut, world, record)
    cocotb.start_soon(driver.run())
    return driver
