import numpy as np

from adpll.dco_table import CODES, FINE_CODES, DcoTable
from adpll.model import Codes, Params

T_RES = 35e-12


def params(**changes):
    values = dict(
        dco={"lb": DcoTable.linear(1.5e9, 2.7e9), "hb": DcoTable.linear(2.5e9, 4.2e9)},
        tdc_bins=np.full(32, T_RES),
        tdc_offset_s=-16 * T_RES,
        ring32_hz=1 / (2 * 32 * T_RES * 1.12),
        ring16_hz=1 / (2 * 16 * T_RES * 1.12 + 2 * 4 * T_RES),
        refdtc_s=np.arange(16) * T_RES / 8,
        divider_delay_s=200e-12,
        ckr_delay_s=0.7e-9,
    )
    values.update(changes)
    return Params(**values)


def flat(frequency):
    return DcoTable(np.full((CODES, FINE_CODES), frequency))


def closest(table, frequency):
    """Coarse code whose fine range holds frequency nearest its middle."""
    middle = table.table[:, 128]
    return int(np.argmin(np.abs(middle - frequency)))


class PiStandIn:
    """The loop filter of the logic in Python: ones count, mid-rise error less d/4, PI and sigma-delta.

    Timing follows the RTL: the word is registered on a falling edge, the filter updates on the next
    falling edge and the sigma-delta puts the code out on the rising edge after that.
    """

    def __init__(self, kp, ki, preset, codes, rng, dither=True, close_after=4):
        self.kp, self.ki = kp, ki
        self.integral = self.value = float(preset)
        self.residue = 0.0
        self.codes = codes
        self.rng = rng
        self.dither = dither
        self.word = None
        self.applied = [0, 0]               # dither put out on the last two rising edges
        self.cycle = 0
        self.close_after = close_after
        self.errors = []

    def rising(self):
        self.cycle += 1
        restart = int(self.cycle <= self.close_after)
        total = self.value + self.residue
        fine = int(np.clip(np.floor(total), 0, 255))
        self.residue = total - np.floor(total) if 0 <= total < 256 else 0.0
        dither = int(self.rng.integers(16)) if self.dither else 0
        self.applied = [self.applied[1], dither]
        self.codes.update(restart=restart, fine=fine, dither=dither)
        return Codes(**self.codes)

    def falling(self, word):
        if self.word is not None and self.cycle > self.close_after + 1:
            ones = bin(self.word).count("1")
            error = 2 * ones - 31 - self.sampled / 4
            self.errors.append(error)
            self.integral = float(np.clip(self.integral - self.ki / 4096 * error, 0, 255.999))
            self.value = float(np.clip(self.integral - self.kp / 64 * error, 0, 255.999))
        self.word = word
        self.sampled = self.applied[0]


def run(world, logic, cycles):
    for _ in range(cycles):
        word = world.to_rising()
        world.apply(logic.rising())
        world.to_falling()
        logic.falling(word)

