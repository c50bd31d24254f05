import numpy as np

from adpll.dco_table import CODES, FINE_CODES, DcoTable
from adpll.model import T_REF, BiasSettling, Params, World

COUNT_HZ = 6.25e6            # one count of the 32-cycle two-phase sum
T_RES = 30e-12
LINE_TO_RING = 1.12
RING_EXTRA = 60e-12          # mux and inverter of the TDC ring
GAIN = 2753 / 65536          # G of the trim


# BANDS
# The first cut at tt, with the high band's top lowered by the extraction ratio
# of 0.85 that the plan takes until the layout measures it.
def bands(fine_range=0.10):
    return {"lb": DcoTable.linear(1.434e9, 2.845e9, fine_range),
            "hb": DcoTable.linear(2.503e9, 0.85 * 4.82e9, fine_range)}


def counted_table(top_count, slope_count, fine_range=0.10):
    """A band whose count at fine 128 falls by slope_count a coarse code, exactly."""
    centre = (top_count - slope_count * np.arange(CODES)) * COUNT_HZ
    fine = (np.arange(FINE_CODES) - 128) / 255 * fine_range
    return DcoTable(np.outer(centre, 1 + fine))


def params(dco=None, bins=None, **changes):
    if bins is None:
        # seeded bin widths within +-10% of t_res, as a TDC with some DNL
        bins = T_RES * (1 + 0.1 * np.random.default_rng(7).uniform(-1, 1, 32))
    stage = float(np.mean(bins)) / LINE_TO_RING
    values = dict(
        dco=dco or bands(),
        tdc_bins=bins,
        tdc_offset_s=-16 * float(np.mean(bins)),
        ring32_hz=1 / (2 * (32 * stage + RING_EXTRA)),
        ring16_hz=1 / (2 * (16 * stage + RING_EXTRA)),
        refdtc_s=np.arange(16) * float(np.mean(bins)) / 8,
        divider_delay_s=200e-12,
        ckr_delay_s=0.7e-9,
    )
    values.update(changes)
    return Params(**values)


def lock_code(table, coarse, ratio, scale=1.0):
    """Fine code, with fraction, at which the band runs at N fref."""
    row = scale * table.table[coarse]
    target = ratio / T_REF
    if not row[0] <= target <= row[-1] or np.any(np.diff(row) <= 0):
        raise ValueError(f"coarse {coarse} does not reach {target / 1e9:.3f} GHz monotonically")
    return float(np.interp(target, row, np.arange(FINE_CODES)))


def ideal_kp(params, band, coarse, ratio, scale=1.0):
    """Kp in 2^-10 fine LSB per unit of error for G = 0.042, from the mean fine gain over
    the lock code +- 64."""
    table = params.dco[band]
    centre = int(round(lock_code(table, coarse, ratio, scale)))
    kdco = scale * table.kdco(coarse, centre)
    return 1024 * GAIN * (ratio / T_REF) * params.t_res / (2 * kdco * T_REF)


# WORLDS
class Scaled(World):
    """Every DCO runs at scale times its table, and the scale can change at any cycle."""

    def __init__(self, params, **options):
        super().__init__(params, **options)
        self.scale = 1.0

    def dco_frequency(self, band, coarse, fine):
        return self.scale * super().dco_frequency(band, coarse, fine)


class SettlingScaled(BiasSettling):
    def __init__(self, params, **options):
        super().__init__(params, **options)
        self.scale = 1.0

    def dco_frequency(self, band, coarse, fine):
        return self.scale * super().dco_frequency(band, coarse, fine)
