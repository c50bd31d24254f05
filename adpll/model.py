"""Edge-by-edge model of the analog side of the ADPLL, stepped once a reference cycle."""

import math
from bisect import bisect_right
from dataclasses import dataclass, field, fields, replace

import numpy as np

T_REF = 10e-9
STAGES = 32
COUNT_MASK = 0xFFF
PRESCALER_FALL = 2          # input cycles from a prescaler rising edge to its falling edge


LOCK_TAP = 16                # line stages that the divider edge passes before the tap read in lock


@dataclass
class Noise:
    """Noise of the blocks, each an estimate from simulated sensitivities and device noise."""

    dco_white_dbc: float | None = None      # L at 1 MHz from white FM, dBc/Hz
    dco_flicker_corner_hz: float = 0.0      # 1/f^3 corner of the phase noise
    carrier_hz: float = 3.2e9               # carrier of the two figures above
    tdc_rms_s: float = 0.0                  # line to the tap read, and the CKR path through refdtc
    reference_rms_s: float = 0.0            # refbuf, per edge
    divider_rms_s: float = 0.0              # per edge
    source: str = "none"

    @classmethod
    def from_estimates(cls, dco, blocks, offset=1e6):
        """From the DCO's L at offset, 1/f^3 corner and frequency, and the rms jitter per edge of the TDC
        stage, the CKR replica path (which holds refdtc), refbuf and the divider output."""
        try:
            corner = float(dco["corner_hz"])
            carrier = float(dco["frequency"])
            white = float(dco["l_1mhz_dbc"]) - 10 * math.log10(1 + corner / offset)
            stage, replica, reference, divider = (float(blocks[name]) for name in
                                                  ("tdc_stage_s", "tdc_replica_s", "refbuf_s", "divider_s"))
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"noise estimates not understood ({error!r}): DCO {sorted(dco)}, "
                             f"blocks {sorted(blocks)}") from None
        values = [white, corner, carrier, stage, replica, reference, divider]
        if not all(math.isfinite(value) for value in values) or corner < 0 or carrier <= 0 or min(values[3:]) < 0:
            raise ValueError(f"noise estimates out of range: {values}")
        return cls(dco_white_dbc=white, dco_flicker_corner_hz=corner, carrier_hz=carrier,
                   tdc_rms_s=math.sqrt(LOCK_TAP * stage ** 2 + replica ** 2), reference_rms_s=reference,
                   divider_rms_s=divider, source="estimate from simulated sensitivities and device noise")


@dataclass
class Params:
    dco: dict                               # band "lb" or "hb" to its DcoTable
    tdc_bins: np.ndarray                    # spacing of the 32 taps as the flops take them, s
    tdc_offset_s: float                     # lead of the reference at which the first tap is reached
    ring32_hz: float
    ring16_hz: float
    refdtc_s: np.ndarray                    # delay of the reference for d = 0..15
    divider_delay_s: float                  # counted DCO edge to divider edge
    ckr_delay_s: float                      # reference edge to the rising CKR edge
    div_high_s: float = 5e-9
    restart_edges: int = 2                  # retiming flops of restart on the prescaler output
    fine_steps: dict = field(default_factory=dict)  # band to its FineSteps; a band without one steps at once
    dco_rise: dict = field(default_factory=dict)    # band to its dco_rise.EnableRise; a band without one is settled
    t_ref: float = T_REF
    noise: Noise = field(default_factory=Noise)

    def __post_init__(self):
        self.tdc_bins = np.asarray(self.tdc_bins, dtype=float)
        self.refdtc_s = np.asarray(self.refdtc_s, dtype=float)
        if self.tdc_bins.shape != (STAGES,) or np.any(self.tdc_bins <= 0):
            raise ValueError("the TDC needs 32 positive stage delays")
        if self.refdtc_s.shape != (16,):
            raise ValueError("refdtc needs 16 delays")
        for band in ("lb", "hb"):
            if band not in self.dco:
                raise ValueError(f"no DCO table for band {band}")
        if self.ring32_hz <= 0 or self.ring16_hz <= self.ring32_hz:
            raise ValueError("the 16-stage ring must run faster than the 32-stage ring")

    @property
    def t_res(self):
        return float(np.mean(self.tdc_bins))

    @property
    def taps(self):
        """Lead at which each tap is reached."""
        return self.tdc_offset_s + np.cumsum(self.tdc_bins)


def tdc_offset(step, refbuf_delay, skew):
    """First-tap lead for a TDC fitted as code = 16 + floor((lead + skew) / step), lead after refbuf."""
    return -(16 * step + refbuf_delay + skew)


def tdc_line(arrivals, step, thresholds, refbuf_delay):
    """Tap spacings and first-tap lead from the tap arrival times of one divider edge and the leads
    at which the word gains two of its ones.

    thresholds maps a count of ones to the lead (after refbuf) at which the word reaches it, one
    count of each parity. A flop takes a rising tap later than a falling one, so each tap is offset
    from its arrival by the offset of the measured tap of its parity. The first stage is taken as
    one mean step.
    """
    arrivals = np.asarray(arrivals, dtype=float)
    if arrivals.shape != (STAGES,) or np.any(np.diff(arrivals) <= 0):
        raise ValueError("the TDC fit needs 32 rising arrival times")
    counts = sorted(int(count) for count in thresholds)
    if len(counts) != 2 or counts[0] % 2 == counts[1] % 2 or not all(0 < count <= STAGES for count in counts):
        raise ValueError(f"the TDC fit needs the leads of one odd and one even count of ones, not {counts}")
    reached = np.concatenate([[step], step + np.cumsum(np.diff(arrivals))])
    offsets = {}
    for count in counts:
        lead = float(thresholds[count])
        if not math.isfinite(lead):
            raise ValueError(f"the lead of {count} ones is not finite")
        offsets[(count - 1) % 2] = lead - refbuf_delay - reached[count - 1]
    taps = reached + np.where(np.arange(STAGES) % 2, offsets[1], offsets[0])
    bins = np.concatenate([[step], np.diff(taps)])
    if np.any(bins <= 0):
        raise ValueError("the measured leads put a tap before the one ahead of it")
    return bins, float(taps[0] - step)


@dataclass
class Codes:
    """The logic's outputs that act on the analog side, as put out on a rising CKR edge."""

    bias_en: int = 0
    en_lb: int = 0
    en_hb: int = 0
    sel: int = 0
    coarse: int = 16
    fine: int = 128
    pm1: int = 7
    s: int = 0
    restart: int = 1
    ring_en: int = 0
    ring_half: int = 0
    fc_sel: int = 1
    fc_gate: int = 0
    fc_clear: int = 1
    dither: int = 0
    lock: int = 0

    @classmethod
    def names(cls):
        return [item.name for item in fields(cls)]


class FlickerFm:
    """1/f frequency noise as a sum of first-order processes, two poles a decade."""

    POLES = np.logspace(2, 8.5, 14)

    def __init__(self, density, t_step, rng):
        # A pole every factor r gives a one-sided density K/f when each carries variance K ln(r).
        ratio = self.POLES[1] / self.POLES[0]
        self.sigma = math.sqrt(density * math.log(ratio))
        self.decay = np.exp(-2 * np.pi * self.POLES * t_step)
        self.drive = self.sigma * np.sqrt(1 - self.decay ** 2)
        self.state = rng.standard_normal(self.POLES.size) * self.sigma
        self.rng = rng

    def block(self, count):
        drives = self.rng.standard_normal((count, self.POLES.size)) * self.drive
        values = np.empty(count)
        state, decay = self.state, self.decay
        for index in range(count):
            state = state * decay + drives[index]
            values[index] = state.sum()
        self.state = state
        return values


class World:
    """The analog side around the logic: DCOs, divider, TDC, refdtc, fcount and the TDC ring.

    The logic is stepped by its driver. Each reference cycle the driver calls to_rising(), clocks the
    logic's rising CKR edge, hands its outputs to apply(), then calls to_falling() and clocks the
    falling edge, on which the logic registers the thermometer code.
    Subclasses override dco_frequency() to model a dead DCO or one that follows the bias.
    """

    NOISE_BLOCK = 4096

    def __init__(self, params, seed=1, reference=None, injection=None):
        self.params = params
        self.rng = np.random.default_rng(seed)
        self.reference = reference          # cycle index to reference phase modulation, s
        self.injection = injection          # cycle index to a delay added at the TDC input, s
        self.cycle = 0
        self.time = -params.t_ref / 2
        self.phase = 0.0                    # DCO cycles at the mux output
        self.frequency = 0.0
        self.codes = Codes()
        self.bias_since = None
        self.enabled_since = {"lb": None, "hb": None}
        self.taps = params.taps
        self.tap_list = self.taps.tolist()

        # DIVIDER
        self.mode = "load"                  # load (restart high), release (retiming), closed
        self.anchor = 0.0                   # phase of the last prescaler edge counted from
        self.modulus = 4
        self.release = None
        self.ratio = None
        self.pattern = None
        self.div_target = None
        self.div_rises = []

        # FCOUNT AND RING
        self.count_a = 0
        self.count_b = 0
        self.ring_phase = self.rng.random()
        self.ring_on = False

        # NOISE
        self.noise_index = self.NOISE_BLOCK
        self.white = self.flicker = None
        self._noise_setup()

        # RECORDS
        self.recording = False
        self.records = {"ref": [], "div": [], "inj": [], "out": [], "ones": [], "fine": [], "dither": [], "edges": []}
        self.lock_cycle = None

    # DCO

    def dco_frequency(self, band, coarse, fine):
        """Frequency of the DCO of a band at the present codes, 0 when it does not run."""
        codes = self.codes
        if not codes.bias_en or not (codes.en_hb if band == "hb" else codes.en_lb):
            return 0.0
        frequency = self.params.dco[band].frequency(coarse, fine)
        rise = self.params.dco_rise.get(band)
        since = self.enabled_since[band]
        if rise is None or since is None:
            return frequency
        return frequency * rise.factor(self.time - since)

    def _update_frequency(self):
        band = "hb" if self.codes.sel else "lb"
        self.frequency = self.dco_frequency(band, self.codes.coarse, self.codes.fine)

    # NOISE

    def _noise_setup(self):
        noise = self.params.noise
        if noise.dco_white_dbc is None:
            return
        # Phase diffusion at the carrier in cycles^2/s, from L(fm) = D / fm^2 for white FM.
        self.diffusion = 1e12 * 10 ** (noise.dco_white_dbc / 10)
        if noise.dco_flicker_corner_hz > 0:
            self.flicker = FlickerFm(2 * self.diffusion * noise.dco_flicker_corner_hz, self.params.t_ref, self.rng)

    def _dco_noise(self):
        """Phase step (cycles) and frequency offset (Hz) at the carrier for one cycle."""
        if self.noise_index >= self.NOISE_BLOCK:
            self.white = self.rng.standard_normal(self.NOISE_BLOCK) * math.sqrt(self.diffusion * self.params.t_ref)
            self.flicker_values = (self.flicker.block(self.NOISE_BLOCK) if self.flicker
                                   else np.zeros(self.NOISE_BLOCK))
            self.noise_index = 0
        index = self.noise_index
        self.noise_index += 1
        return self.white[index], self.flicker_values[index]

    def _jitter(self, rms):
        return self.rng.normal(0.0, rms) if rms > 0 else 0.0

    # PRESCALER

    def _edges(self, phase):
        """Prescaler rising edges in (anchor, phase] of the present mode."""
        if self.mode == "closed":
            whole, rest = divmod(phase - self.anchor, self.ratio)
            return int(whole) * len(self.pattern) + int(np.searchsorted(self.pattern, rest, side="right"))
        return math.floor((phase - self.anchor) / self.modulus)

    def _edge_phase(self, count):
        """Phase of the count-th prescaler edge after the anchor, load mode."""
        return self.anchor + count * self.modulus

    def _reanchor(self):
        """Move the anchor to the last prescaler edge before the present phase."""
        if self.mode == "closed":
            whole, rest = divmod(self.phase - self.anchor, self.ratio)
            passed = int(np.searchsorted(self.pattern, rest, side="right"))
            self.anchor += whole * self.ratio + (self.pattern[passed - 1] if passed else 0.0)
        else:
            self.anchor = self._edge_phase(self._edges(self.phase))

    # TIME

    def _advance(self, end):
        while self.time < end:
            frequency = self.frequency
            stop = end
            if self.mode == "release" and frequency > 0:
                stop = min(end, self.time + max(0.0, self.release - self.phase) / frequency)
            span = stop - self.time
            phase = self.phase + frequency * span

            # DIVIDER EDGES
            if self.mode == "closed" and frequency > 0:
                while self.div_target <= phase:
                    counted = self.time + (self.div_target - self.phase) / frequency
                    rise = counted + self.params.divider_delay_s + self._jitter(self.params.noise.divider_rms_s)
                    self.div_rises = self.div_rises[-2:] + [rise]
                    if self.recording:
                        self.records["edges"].append(rise)
                    self.div_target += self.ratio

            # FCOUNT
            if self.codes.fc_gate and not self.codes.fc_clear:
                if self.codes.fc_sel:
                    if self.ring_on:
                        ring = self.ring_phase + self._ring_frequency() * span
                        self.count_a += math.floor(ring) - math.floor(self.ring_phase)
                        self.count_b += math.floor(ring + 0.5) - math.floor(self.ring_phase + 0.5)
                elif frequency > 0:
                    self.count_a += self._edges(phase) - self._edges(self.phase)
                    self.count_b += self._edges(phase - PRESCALER_FALL) - self._edges(self.phase - PRESCALER_FALL)
            if self.ring_on:
                self.ring_phase = (self.ring_phase + self._ring_frequency() * span) % 1.0

            self.phase = phase
            self.time = stop
            if self.mode == "release" and frequency > 0 and phase >= self.release - 1e-9:
                self.phase = self.release
                self.mode = "closed"
                self.anchor = self.release
                self.div_target = self.release + self.ratio
            if frequency == 0:
                self.time = end

    def _ring_frequency(self):
        return self.params.ring16_hz if self.codes.ring_half else self.params.ring32_hz

    # TDC

    def _therm(self, sample):
        taps = sample - self.taps
        high = np.zeros(STAGES, dtype=bool)
        for rise in self.div_rises:
            high |= (taps >= rise) & (taps < rise + self.params.div_high_s)
        return high

    def _word(self, sample):
        """The word of _therm(sample) as an integer, tap 0 in bit 0.

        The taps are reached in order, so the high taps of each divider pulse are a run whose ends
        are found by bisection. Each end compares the same differences as _therm, negated so that
        they rise with the tap, which keeps the word exactly that of _therm.
        """
        word = 0
        if self.div_rises:
            sample = float(sample)
            lags = [tap - sample for tap in self.tap_list]
            for rise in self.div_rises:
                first = bisect_right(lags, -(rise + self.params.div_high_s))
                last = bisect_right(lags, -rise)
                if last > first:
                    word |= (1 << last) - (1 << first)
        return word

    # CYCLE

    def to_rising(self):
        """Run to the next rising CKR edge; gives the thermometer word of this reference edge."""
        params = self.params
        cycle = self.cycle
        nominal = cycle * params.t_ref
        modulation = self.reference(cycle) if self.reference else 0.0
        injected = self.injection(cycle) if self.injection else 0.0
        reference = nominal + modulation
        delay = params.refdtc_s[self.codes.dither] + self._jitter(params.noise.reference_rms_s)
        sample = reference + delay + injected + self._jitter(params.noise.tdc_rms_s)
        rising = reference + params.ckr_delay_s + params.refdtc_s[self.codes.dither]
        self._advance(rising)
        word = self._word(sample)
        if self.recording:
            carrier = self.ratio / params.t_ref if self.ratio else self.frequency
            self.records["ref"].append(modulation)
            self.records["inj"].append(injected)
            self.records["div"].append(self.div_rises[-1] - nominal if self.div_rises else math.nan)
            self.records["out"].append(self.time - self.phase / carrier if carrier else math.nan)
            self.records["ones"].append(word.bit_count())
            self.records["dither"].append(self.codes.dither)
        self.cycle += 1
        return word

    def to_falling(self):
        self._advance(self.time + self.params.t_ref / 2)

    @property
    def fc_a(self):
        return self.count_a & COUNT_MASK

    @property
    def fc_b(self):
        return self.count_b & COUNT_MASK

    def apply(self, codes):
        """Codes put out on the rising CKR edge just passed."""
        old, self.codes = self.codes, codes
        params = self.params

        if codes.bias_en and not old.bias_en:
            self.bias_since = self.time
        if not codes.bias_en:
            self.bias_since = None

        # DCO ENABLES
        for band, now, before in (("lb", codes.en_lb, old.en_lb), ("hb", codes.en_hb, old.en_hb)):
            if not (codes.bias_en and now):
                self.enabled_since[band] = None
            elif not (old.bias_en and before):
                self.enabled_since[band] = self.time

        # RESTART
        if codes.restart and not old.restart:
            self._reanchor()
            self.mode = "load"
        if codes.restart:
            modulus = 5 if codes.s else 4
            if modulus != self.modulus:
                self._reanchor()
                self.modulus = modulus
        elif old.restart:
            # The retimed restart falls on the restart_edges-th prescaler edge, where P and S are loaded.
            self._reanchor()
            self.release = self._edge_phase(params.restart_edges)
            self.ratio = 4 * (codes.pm1 + 1) + codes.s
            self.pattern = np.cumsum([5] * codes.s + [4] * (codes.pm1 + 1 - codes.s)).astype(float)
            self.mode = "release"

        # FCOUNT AND RING
        if codes.fc_clear:
            self.count_a = self.count_b = 0
        if codes.ring_en and not self.ring_on:
            self.ring_phase = self.rng.random()
        self.ring_on = bool(codes.ring_en)

        # FINE STEP TRANSIENT
        self._update_frequency()
        steps = params.fine_steps.get("hb" if codes.sel else "lb")
        if codes.fine != old.fine and self.frequency > 0 and steps is not None:
            self.phase += self.frequency * steps.excess(old.fine, codes.fine)

        # DCO NOISE
        if self.params.noise.dco_white_dbc is not None and self.frequency > 0:
            white, flicker = self._dco_noise()
            scale = self.frequency / self.params.noise.carrier_hz
            self.phase += white * scale
            self.frequency += flicker * scale

        if self.recording:
            self.records["fine"].append(codes.fine)
        if codes.lock and self.lock_cycle is None:
            self.lock_cycle = self.cycle - 1

    def start_closed(self, time, cycle, codes, to_edge):
        """Start with the loop closed, from a state measured elsewhere (a transistor run).

        The codes are those put out on the rising CKR edge at time, cycle is the next reference
        edge, and the next counted DCO edge lies to_edge DCO cycles ahead.
        """
        if to_edge <= 0:
            raise ValueError(f"the next counted DCO edge lies {to_edge} cycles ahead")
        self.time = time
        self.cycle = cycle
        self.codes = codes
        self.ratio = 4 * (codes.pm1 + 1) + codes.s
        self.pattern = np.cumsum([5] * codes.s + [4] * (codes.pm1 + 1 - codes.s)).astype(float)
        self.mode = "closed"
        self.div_target = self.phase + to_edge
        self.anchor = self.div_target - self.ratio
        self._update_frequency()
        if self.frequency <= 0:
            raise ValueError("the DCO does not run at the start codes")

    def set_noise(self, noise):
        self.params = replace(self.params, noise=noise)
        self.noise_index = self.NOISE_BLOCK
        self.flicker = None
        self._noise_setup()

    def record(self, on=True):
        self.recording = on
        if on:
            for values in self.records.values():
                values.clear()

    def arrays(self):
        return {name: np.array(values, dtype=float) for name, values in self.records.items()}


# WORLDS FOR SPECIAL CASES

class DeadDco(World):
    """DCOs of the listed bands that never start, or that run at stuck_hz whatever their codes."""

    def __init__(self, params, dead=("hb",), stuck_hz=0.0, **options):
        super().__init__(params, **options)
        self.dead = tuple(dead)
        self.stuck_hz = stuck_hz

    def dco_frequency(self, band, coarse, fine):
        if band in self.dead:
            return self.stuck_hz
        return super().dco_frequency(band, coarse, fine)


class BiasSettling(World):
    """DCOs whose frequency follows the tail current while the bias settles after bias_en rises.

    The frequency starts at start times its table value and closes on it with time constant settle_s.
    """

    def __init__(self, params, settle_s=0.3e-6, start=0.5, **options):
        super().__init__(params, **options)
        self.settle_s = settle_s
        self.start = start

    def dco_frequency(self, band, coarse, fine):
        frequency = super().dco_frequency(band, coarse, fine)
        if frequency == 0 or self.bias_since is None:
            return frequency
        elapsed = max(0.0, self.time - self.bias_since)
        return frequency * (1 - (1 - self.start) * math.exp(-elapsed / self.settle_s))


class SlippedRelease(World):
    """A closing restart whose release slips until the first divider edge lands between low_s and
    high_s after the next reference edge.

    A restart caught in the setup window of its retiming flops releases a prescaler period late, and
    the ring's phase at release is arbitrary, so the release moves in steps of step_cycles DCO cycles,
    or of a prescaler period when step_cycles is None. first_offset_s and slipped record where the
    first edge fell and after how many steps.
    """

    def __init__(self, params, low_s=5.5e-9, high_s=8.5e-9, step_cycles=None, **options):
        super().__init__(params, **options)
        self.low_s = low_s
        self.high_s = high_s
        self.step_cycles = step_cycles
        self.first_offset_s = None
        self.slipped = None

    def apply(self, codes):
        releasing = self.codes.restart and not codes.restart
        super().apply(codes)
        if not releasing or self.frequency <= 0:
            return
        reference = self.cycle * self.params.t_ref
        step = self.step_cycles or self.modulus
        for slip in range(64):
            first = (self.time + (self.release + self.ratio - self.phase) / self.frequency
                     + self.params.divider_delay_s)
            if self.low_s < first - reference < self.high_s:
                self.first_offset_s = first - reference
                self.slipped = slip
                return
            self.release += step
        raise RuntimeError("no slip of the release puts the first divider edge in the band")
