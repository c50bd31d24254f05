"""Bandwidth, phase margin and integrated jitter from the model's phase records."""

import functools
import itertools
import math

import numpy as np

LEAST_PERIODS = 2
PRODUCT_ORDER = 3
BIN_SPREAD = 0.08
BIN_TRIES = 200
PHASE_TRIES = 64


def _record(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    return values


def tone(values, frequency, t_step):
    """Complex amplitude A of the record at one frequency, values ~ Re(A exp(j 2 pi f t)).

    An offset and a linear drift are fitted with it, so a slow wander does not leak in.
    """
    values = _record(values, "the record")
    if frequency <= 0 or t_step <= 0:
        raise ValueError("the frequency and the time step must be positive")
    if values.size * t_step * frequency < LEAST_PERIODS:
        raise ValueError(f"the record holds fewer than {LEAST_PERIODS} periods of {frequency:.4g} Hz")
    if frequency * t_step >= 0.5:
        raise ValueError(f"{frequency:.4g} Hz lies above the Nyquist frequency of the record")
    time = np.arange(values.size) * t_step
    angle = 2 * np.pi * frequency * time
    design = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(time), time / time[-1]])
    (cosine, sine, *_), *_ = np.linalg.lstsq(design, values, rcond=None)
    return complex(cosine, -sine)


def transfer(inputs, outputs, frequency, t_step):
    """Response of outputs to inputs at one frequency."""
    stimulus = tone(inputs, frequency, t_step)
    if abs(stimulus) == 0:
        raise ValueError(f"the input holds no tone at {frequency:.4g} Hz")
    return tone(outputs, frequency, t_step) / stimulus


def tones(values, frequencies, t_step):
    """Complex amplitudes of the record at several frequencies, fitted together with an offset and a drift.

    Tones on whole periods of the record are orthogonal to each other but not to the drift, so
    they are fitted in one least-squares solve rather than one at a time.
    """
    values = _record(values, "the record")
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0 or np.any(frequencies <= 0) or t_step <= 0:
        raise ValueError("the frequencies and the time step must be positive")
    if len(set(frequencies)) != frequencies.size:
        raise ValueError("a frequency is given twice")
    if values.size * t_step * frequencies.min() < LEAST_PERIODS:
        raise ValueError(f"the record holds fewer than {LEAST_PERIODS} periods of {frequencies.min():.4g} Hz")
    if frequencies.max() * t_step >= 0.5:
        raise ValueError(f"{frequencies.max():.4g} Hz lies above the Nyquist frequency of the record")
    time = np.arange(values.size) * t_step
    angle = 2 * np.pi * np.outer(time, frequencies)
    design = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(time), time / time[-1]])
    solution, *_ = np.linalg.lstsq(design, values, rcond=None)
    count = frequencies.size
    return solution[:count] - 1j * solution[count:2 * count]


def transfers(inputs, outputs, frequencies, t_step):
    """Response of outputs to inputs at each of several frequencies that share the record."""
    stimuli = tones(inputs, frequencies, t_step)
    if np.any(np.abs(stimuli) == 0):
        raise ValueError("the input holds no tone at one of the frequencies")
    return dict(zip((float(value) for value in frequencies), tones(outputs, frequencies, t_step) / stimuli))


def bandwidth_bound(frequencies, responses):
    """The grid's end beyond which a response that never crosses -3 dB must cross, and its sense.

    A response above -3 dB at every tone has its -3 dB point above the highest tone ("at least"),
    and one whose peak is already below -3 dB has it below the lowest tone ("at most").
    """
    frequencies, responses = _sorted(frequencies, responses)
    level = 20 * np.log10(np.abs(responses))
    target = 20 * math.log10(1 / math.sqrt(2))
    peak = int(np.argmax(level))
    if level[peak] < target:
        return float(frequencies[0]), "at most"
    if np.all(level[peak:] >= target):
        return float(frequencies[-1]), "at least"
    raise ValueError("the response crosses -3 dB, so it has no bound")


def loop_gain(divider, detector_input, frequency, t_step):
    """Loop gain T = t_div / (t_ref + u - t_div) from the divider edges and the detector's input."""
    return transfer(detector_input, divider, frequency, t_step)


def _sorted(frequencies, responses):
    frequencies = _record(frequencies, "the frequency list")
    responses = np.asarray(responses, dtype=complex)
    if responses.shape != frequencies.shape:
        raise ValueError("one response is needed at each frequency")
    if not np.all(np.isfinite(responses)) or np.any(responses == 0):
        raise ValueError("a response is zero or not finite")
    order = np.argsort(frequencies)
    return frequencies[order], responses[order]


def minus_3db(frequencies, responses):
    """First frequency above the peak where the response falls 3 dB below its value at DC.

    Between the two points that bracket the crossing, a parabola in dB over log f through the
    neighbouring points smooths the noise of single points.
    """
    frequencies, responses = _sorted(frequencies, responses)
    level = 20 * np.log10(np.abs(responses))
    peak = int(np.argmax(level))
    target = 20 * math.log10(1 / math.sqrt(2))
    below = np.nonzero(level[peak:] < target)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the response never crosses -3 dB within the frequencies given")
    upper = peak + int(below[0])
    lower = upper - 1
    logs = np.log10(frequencies)
    window = slice(max(0, lower - 1), min(frequencies.size, upper + 2))
    if window.stop - window.start >= 4:
        coefficients = np.polyfit(logs[window], level[window], 2)
        coefficients[-1] -= target
        roots = [root.real for root in np.roots(coefficients)
                 if abs(root.imag) < 1e-12 and logs[lower] <= root.real <= logs[upper]]
        if len(roots) == 1:
            return float(10 ** roots[0])
    fraction = (target - level[lower]) / (level[upper] - level[lower])
    return float(10 ** (logs[lower] + fraction * (logs[upper] - logs[lower])))


def phase_margin(frequencies, gains):
    """Unity-gain frequency of the loop gain and 180 degrees plus its phase there."""
    frequencies, gains = _sorted(frequencies, gains)
    magnitude = np.log10(np.abs(gains))
    crossing = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if crossing.size == 0:
        raise ValueError("the loop gain never crosses unity within the frequencies given")
    lower = int(crossing[0])
    upper = lower + 1
    logs = np.log10(frequencies)
    fraction = magnitude[lower] / (magnitude[lower] - magnitude[upper])
    unity = logs[lower] + fraction * (logs[upper] - logs[lower])
    phases = np.degrees(np.unwrap(np.angle(gains)))
    phase = phases[lower] + fraction * (phases[upper] - phases[lower])
    margin = (180 + phase) % 360
    return float(10 ** unity), float(margin)


# TONES THAT SHARE A RECORD

def products(bins, order=PRODUCT_ORDER):
    """Harmonics and two-tone intermodulation products of the bins up to order, as bins."""
    found = set()
    for value in bins:
        found.update(multiple * value for multiple in range(2, order + 1))
    for first, second in itertools.combinations(bins, 2):
        for one in range(1, order):
            for other in range(1, order - one + 1):
                found.update((one * first + other * second, abs(one * first - other * second)))
    return found


def clear(bins, order=PRODUCT_ORDER):
    """True where no bin lies on a harmonic or a low-order product of the others."""
    return len(set(bins)) == len(bins) and not set(bins) & products(bins, order)


@functools.lru_cache(maxsize=32)
def clear_bins(targets, cycles, order=PRODUCT_ORDER, spread=BIN_SPREAD, tries=BIN_TRIES):
    """Bins of a record of cycles near each target (in bins), none on another's harmonic or product.

    Tones are placed one at a time on the free bin nearest their target, in an order drawn from a
    fixed seed, and the placement with the least largest relative move is kept.
    """
    centres = [float(target) for target in targets]
    if not centres or min(centres) * (1 - spread) < LEAST_PERIODS or max(centres) * (1 + spread) >= cycles / 2:
        raise ValueError("a tone lies outside the record's usable bins")
    rng = np.random.default_rng(0)
    best = None
    for _ in range(tries):
        placed = {}
        for index in rng.permutation(len(centres)):
            centre = centres[index]
            candidates = sorted(range(math.floor(centre * (1 - spread)), math.ceil(centre * (1 + spread)) + 1),
                                key=lambda value: (abs(value - centre), value))
            for value in candidates:
                if clear([*placed.values(), value], order):
                    placed[index] = value
                    break
            else:
                break
        if len(placed) < len(centres):
            continue
        moved = max(abs(placed[index] / centres[index] - 1) for index in placed)
        if best is None or moved < best[0]:
            best = (moved, tuple(placed[index] for index in range(len(centres))))
    if best is None:
        raise ValueError(f"no placement of {len(centres)} tones within {spread:.0%} of their targets is clear "
                         f"of products up to order {order}")
    return best[1]


def crest_phases(bins, cycles, tries=PHASE_TRIES):
    """Phases that keep the peak of the sum of equal tones low, and that peak for unit tones."""
    bins = np.asarray(bins, dtype=float)
    angle = 2 * np.pi * np.outer(np.arange(cycles), bins) / cycles
    rank = np.arange(bins.size)
    candidates = [-np.pi * rank * (rank + 1) / bins.size]
    rng = np.random.default_rng(0)
    candidates += [rng.uniform(0, 2 * np.pi, bins.size) for _ in range(tries - 1)]
    peaks = [float(np.max(np.abs(np.sin(angle + phases).sum(axis=1)))) for phases in candidates]
    best = int(np.argmin(peaks))
    return candidates[best], peaks[best]


def phase_psd(values, t_step, segment):
    """One-sided density of a phase record (units^2/Hz), Hann-windowed, half-overlapped segments."""
    values = _record(values, "the phase record")
    if segment < 8 or segment % 2 or values.size < 2 * segment:
        raise ValueError(f"the record holds {values.size} points, two even segments of {segment} are needed")
    window = np.hanning(segment)
    scale = 1 / (np.sum(window ** 2) / t_step)
    starts = range(0, values.size - segment + 1, segment // 2)
    total = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = values[start:start + segment]
        piece = piece - np.mean(piece)
        total += np.abs(np.fft.rfft(piece * window)) ** 2
    density = total * scale / len(starts)
    density[1:-1] *= 2
    return np.fft.rfftfreq(segment, t_step), density


def integrated_jitter(values, t_step, f_low=1e4, f_high=50e6):
    """rms of a phase record (s) between f_low and f_high, from its density."""
    values = _record(values, "the phase record")
    if not 0 < f_low < f_high:
        raise ValueError("the band must run from a positive f_low up to f_high")
    if f_high > 0.5 / t_step * (1 + 1e-9):
        raise ValueError(f"{f_high:.4g} Hz lies above the Nyquist frequency of the record")
    segment = 1 << math.ceil(math.log2(2 / (f_low * t_step)))
    if values.size < 2 * segment:
        raise ValueError(f"the record is {values.size * t_step * 1e6:.1f} us, "
                         f"{2 * segment * t_step * 1e6:.1f} us are needed for {f_low:.4g} Hz")
    frequencies, density = phase_psd(values, t_step, segment)
    band = (frequencies >= f_low) & (frequencies <= f_high * (1 + 1e-9))
    return float(math.sqrt(np.sum(density[band]) * (frequencies[1] - frequencies[0])))


# WORST OF

def _checked(values):
    if not values:
        raise ValueError("no values to choose from")
    for key, value in values.items():
        if value is None or not math.isfinite(value):
            raise ValueError(f"{key} holds {value!r}")
    return values


def farthest(values, target):
    """Key and value farthest from target."""
    key = max(_checked(values), key=lambda name: abs(values[name] - target))
    return key, values[key]


def least(values):
    key = min(_checked(values), key=lambda name: values[name])
    return key, values[key]


def most(values):
    key = max(_checked(values), key=lambda name: values[name])
    return key, values[key]
