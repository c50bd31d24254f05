import math
from pathlib import Path

import numpy as np
import pytest

from adpll import bench_env, noise

PHASES = np.linspace(0, 2 * math.pi, 64, endpoint=False)


# ISF TO PHASE NOISE
def test_white_phase_noise_of_a_sinusoidal_isf():
    # Gamma = 0.8 sin x has Gamma_rms^2 = 0.32. With q_max = 50 fC and 1e-22 A^2/Hz at 1 MHz:
    # L = 0.32e-22 / (8 pi^2 (50e-15)^2 1e12) = 1.6211e-10, -97.90 dBc/Hz.
    isf = 0.8 * np.sin(PHASES)
    ratio = noise.white_phase_noise(isf, 50e-15, 1e-22, 1e6)
    assert ratio == pytest.approx(1.6211e-10, rel=1e-3)
    assert noise.dbc(ratio) == pytest.approx(-97.90, abs=0.01)


def test_white_phase_noise_follows_the_noise_modulation():
    # The same density gated to the half cycle where the ISF is positive halves the result.
    isf = 0.8 * np.sin(PHASES)
    gated = np.where(isf > 0, 2e-22, 0.0)
    assert noise.white_phase_noise(isf, 50e-15, gated, 1e6) == pytest.approx(1.6211e-10, rel=1e-3)
    assert noise.white_phase_noise(isf, 50e-15, gated / 2, 1e6) == pytest.approx(0.5 * 1.6211e-10, rel=1e-3)


def test_slow_phase_noise_takes_the_mean_of_the_isf():
    # Gamma = 0.3 + 0.8 sin x: the slow term uses Gamma_dc^2 = 0.09, the white one Gamma_rms^2 = 0.41.
    isf = 0.3 + 0.8 * np.sin(PHASES)
    slow = noise.slow_phase_noise(isf, 50e-15, 1e-22, 1e6)
    white = noise.white_phase_noise(isf, 50e-15, 1e-22, 1e6)
    assert slow / white == pytest.approx(0.09 / 0.41, rel=1e-6)
    assert noise.flicker_corner(isf, 1e6) == pytest.approx(1e6 * 0.09 / 0.41, rel=1e-6)


def one_device(white, thermal, flicker):
    return {"device": {"group": "ring", "class": "loads", "white": white, "thermal": thermal, "flicker": flicker}}


def test_phase_noise_terms_of_known_parts():
    # Per 8 pi^2 df^2 at 1 MHz: white 2e3 and a flat thermal 1e3 below its pole give 3e3 of white
    # FM, and a flicker part of 1.5e3 at 1 MHz puts the corner at 0.5 MHz.
    frequency = np.logspace(4, 9, 11)
    scale = 8 * math.pi**2 * 1e12
    thermal = np.where(frequency < 1e7, 1e3, 0.0) * scale
    flicker = 1.5e3 * scale * 1e6 / frequency
    summary = noise.phase_noise_terms(one_device(2e3 * scale, thermal, flicker), frequency)
    assert summary["white_dbc"] == pytest.approx(10 * math.log10(3e3), abs=1e-6)
    assert summary["flicker_dbc"] == pytest.approx(10 * math.log10(1.5e3), abs=1e-6)
    assert summary["l_dbc"] == pytest.approx(10 * math.log10(4.5e3), abs=1e-6)
    assert summary["corner_hz"] == pytest.approx(0.5e6, rel=1e-6)
    assert summary["flicker_slope"] == pytest.approx(-1.0, abs=1e-6)
    # twice the flicker doubles the corner, and the white part alone leaves it at zero
    doubled = noise.phase_noise_terms(one_device(2e3 * scale, thermal, 2 * flicker), frequency)
    assert doubled["corner_hz"] == pytest.approx(1e6, rel=1e-6)
    assert noise.phase_noise_terms(one_device(2e3 * scale, thermal, 0 * flicker), frequency)["corner_hz"] == 0.0


def test_phase_noise_terms_refuse_bad_input():
    frequency = np.logspace(4, 9, 11)
    flat = np.ones(frequency.size)
    with pytest.raises(ValueError):
        noise.phase_noise_terms({}, frequency)
    with pytest.raises(ValueError):
        noise.phase_noise_terms(one_device(0.0, 0 * flat, flat), frequency)
    with pytest.raises(ValueError):
        noise.phase_noise_terms(one_device(1.0, flat, flat), frequency, offset=1e10)
    with pytest.raises(ValueError):
        noise.phase_noise_terms(one_device(math.nan, flat, flat), frequency)


def test_is_flicker_by_shape():
    frequency = np.logspace(4, 9, 11)
    assert noise.is_flicker(frequency, 1e-20 / frequency)
    assert noise.is_flicker(frequency, 1e-20 / frequency**2)
    assert not noise.is_flicker(frequency, np.full(frequency.size, 1e-24))
    # a thermal part behind a pole at 10 MHz is still flat over the first decade
    assert not noise.is_flicker(frequency, 1e-24 / (1 + (frequency / 1e7)**2))
    with pytest.raises(ValueError):
        noise.is_flicker(np.array([1e4, 2e4, 3e4]), np.ones(3))


def test_device_classes():
    assert noise.device_class("q.xr.xstage2.xq1.qnpn13g2") == "main pair"
    assert noise.device_class("r.xr.xstage2.xq4.rsub") == "latch pair"
    assert noise.device_class("n.xr.xstage2.xr2.nr1") == "loads"
    assert noise.device_class("n.xr.xstage2.xmt.nsg13_lv_nmos") == "main tail"
    assert noise.device_class("n.xr.xstage2.xmm.nsg13_lv_nmos") == "main tail"
    assert noise.device_class("n.xr.xstage2.xmlf.nsg13_lv_nmos") == "latch tail"
    assert noise.device_class("n.xr.xstage2.xmp3.nsg13_lv_nmos") == "bank"
    assert noise.device_class("n.xr.xdac.xmd.nsg13_lv_nmos") == "vbn diode"
    assert noise.device_class("n.xr.xdac.xmu7.nsg13_lv_pmos") == "DAC"
    assert noise.device_class("q.xbias.xq1[3].qnpn13g2") == "bias cell"
    assert noise.device_class("n.xmuxr.xq1.qnpn13g2") == "other"


# FM COEFFICIENTS
def test_white_fm_against_period_jitter():
    # sigma_T^2 = L(df) df^2 / f0^3: -100 dBc/Hz at 1 MHz and 3.2 GHz give 55.24 fs a period.
    coefficients = noise.fm_coefficients(-100.0, 0.0, 3.2e9)
    assert coefficients["white_period_jitter_s"] == pytest.approx(5.524e-14, rel=1e-3)
    assert coefficients["h_minus1"] == 0.0


def test_white_fm_against_a_simulated_random_walk():
    # Independent period errors of known rms; L(df) from the phase's averaged periodogram.
    f0 = 3.2e9
    sigma = noise.fm_coefficients(-95.0, 0.0, f0)["white_period_jitter_s"]
    generator = np.random.default_rng(7)
    segment, count = 4096, 64
    period = 1 / f0
    offsets = np.fft.rfftfreq(segment, period)
    spectrum = np.zeros(offsets.size)
    for _ in range(count):
        phase = 2 * math.pi * f0 * np.cumsum(sigma * generator.standard_normal(segment))
        phase -= np.polyval(np.polyfit(np.arange(segment), phase, 1), np.arange(segment))
        window = np.hanning(segment)
        transform = np.fft.rfft(phase * window)
        spectrum += 2 * period * np.abs(transform)**2 / np.sum(window**2) / count
    band = (offsets > 20e6) & (offsets < 200e6)
    measured = np.mean(spectrum[band] / 2 * offsets[band]**2) / 1e12
    assert noise.dbc(measured) == pytest.approx(-95.0, abs=0.5)


def test_flicker_fm_splits_l_at_one_mhz():
    # With a 1 MHz corner half of L(1 MHz) is flicker, so the white part is 3 dB down.
    both = noise.fm_coefficients(-97.0, 1e6, 3.2e9)
    white = noise.fm_coefficients(-100.0103, 0.0, 3.2e9)
    assert both["h0"] == pytest.approx(white["h0"], rel=1e-3)
    assert both["h_minus1"] == pytest.approx(both["h0"] * 1e6, rel=1e-9)
    assert both["flicker_period_psd_s2"] == pytest.approx(both["h_minus1"] / 3.2e9**2, rel=1e-9)


@pytest.mark.parametrize("arguments", [(math.nan, 0.0, 3.2e9), (-98.0, -1.0, 3.2e9), (-98.0, 0.0, 0.0),
                                       ("-98", 0.0, 3.2e9), (-98.0, None, 3.2e9)])
def test_fm_coefficients_refuse_bad_input(arguments):
    with pytest.raises(ValueError):
        noise.fm_coefficients(*arguments)


# KICK PHASE
def synthetic(steps, drift=0.0):
    """Crossings of a kicked and a reference sinusoid, the kicked one stepped in phase at each kick."""
    f0 = 3e9
    period = 1 / f0
    time = np.arange(0, 60 * period, period / 50)
    kicks = np.array([10.3, 20.7, 30.1, 40.5]) * period
    phase = np.zeros_like(time)
    for at, step in zip(kicks, steps):
        phase += np.where(time > at, step, 0.0)
    wander = 2 * math.pi * drift * (time / time[-1])**2
    kicked = np.sin(2 * math.pi * f0 * time + phase + wander)
    reference = np.sin(2 * math.pi * f0 * time + wander)
    series = [(noise.fine_crossings(time, kicked, edge), noise.fine_crossings(time, reference, edge))
              for edge in ("rise", "fall")]
    return series, kicks, period


def test_kick_phase_of_a_sinusoid():
    steps = [0.02, -0.015, 0.004, 0.03]
    series, kicks, period = synthetic(steps, drift=0.05)
    shifts = noise.kick_phase_shifts(series, kicks, period)
    assert shifts == pytest.approx(steps, abs=2e-5)


def test_kick_phase_sign():
    # A kick that moves the later crossings earlier is a phase advance and reads positive.
    series, kicks, period = synthetic([0.02, 0.02, 0.02, 0.02])
    assert np.all(noise.kick_phase_shifts(series, kicks, period) > 0.0199)
    series, kicks, period = synthetic([-0.02, -0.02, -0.02, -0.02])
    assert np.all(noise.kick_phase_shifts(series, kicks, period) < -0.0199)


def test_kick_phase_refuses_bad_input():
    series, kicks, period = synthetic([0.02, 0.0, 0.0, 0.0])
    with pytest.raises(ValueError):
        noise.kick_phase_shifts(series, kicks[::-1], period)
    with pytest.raises(ValueError):
        noise.kick_phase_shifts([(series[0][0][:3], series[0][1][:3])], kicks, period)
    with pytest.raises(ValueError):
        noise.kick_phase_shifts(series, kicks, -period)
    # a kicked series half a period off its reference is not the same edge
    with pytest.raises(ValueError):
        noise.kick_phase_shifts([(series[0][0] + period / 2, series[0][1])], kicks, period)


def test_fine_crossings_beat_linear_interpolation():
    time = np.arange(0, 1e-9, 6e-12)
    true = 0.25e-9 + np.arange(3) / 3e9
    value = np.sin(2 * math.pi * 3e9 * (time - 0.25e-9))
    found = noise.fine_crossings(time, value, "rise")
    assert found[:3] == pytest.approx(true, abs=2e-16)


def test_fourier_fit_and_coverage():
    phases = np.array([0.1, 0.9, 1.7, 2.2, 3.0, 3.9, 4.4, 5.1, 5.9])
    values = 1.0 + 2.0 * np.cos(phases) - 0.5 * np.sin(2 * phases)
    coefficients = noise.fourier_fit(phases, values, 3)
    assert noise.fourier_eval(coefficients, [0.0, math.pi]) == pytest.approx([3.0, -1.0], abs=1e-9)
    with pytest.raises(ValueError):
        noise.fourier_fit(np.full(9, 1.0) + np.linspace(0, 0.01, 9), values, 3)


def test_kick_schedule_follows_a_drifting_ring():
    # A ring whose period grows by 1% over the run keeps each node's kicks in their strata.
    period = 300e-12
    crossings = 0.1e-9 + np.cumsum(period * (1 + 0.01 * np.linspace(0, 1, 200)))
    schedule = noise.kick_schedule(period, crossings=crossings)
    for node in noise.KICK_NODES:
        times = np.array([entry[0] for entry in schedule if entry[1] == node])
        index = np.searchsorted(crossings, times) - 1
        phases = np.sort((times - crossings[index]) / (crossings[index + 1] - crossings[index]))
        assert np.max(np.diff(np.concatenate([phases, [phases[0] + 1]]))) < 2.0 / noise.KICKS_PER_NODE
    with pytest.raises(ValueError):
        noise.kick_schedule(period, crossings=crossings[:20])


def test_kick_schedule_covers_each_node():
    schedule = noise.kick_schedule(300e-12)
    assert len(schedule) == noise.KICKS_PER_NODE * len(noise.KICK_NODES)
    assert np.all(np.diff([entry[0] for entry in schedule]) > 1.0 * 300e-12)
    for node in noise.KICK_NODES:
        phases = sorted(((entry[0] / 300e-12) % 1.0) for entry in schedule if entry[1] == node)
        assert np.max(np.diff(phases + [phases[0] + 1])) < 2.5 / noise.KICKS_PER_NODE


# NOISE FILES AND SOURCES
RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_r.xr.xstage2.xr1.nr1\tvoltage-density
\t2\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e3
\t2.0e-12
\t3.0e-12

 1\t1.0e4
\t2.0e-12
\t3.0e-12
"""


def test_read_ascii_raw(tmp_path):
    path = tmp_path / "good.raw"
    path.write_text(RAW)
    vectors = noise.read_ascii_raw(path)
    assert vectors["frequency"] == pytest.approx([1e3, 1e4])
    assert vectors["onoise_spectrum"] == pytest.approx([3e-12, 3e-12])


def test_read_ascii_raw_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(ValueError):
        noise.read_ascii_raw(tmp_path / "missing.raw")
    short = tmp_path / "short.raw"
    short.write_text(RAW.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(ValueError):
        noise.read_ascii_raw(short)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(RAW.replace("3.0e-12", "nan"))
    with pytest.raises(ValueError):
        noise.read_ascii_raw(garbled)
    text = tmp_path / "text.raw"
    text.write_text("no raw file here\n")
    with pytest.raises(ValueError):
        noise.read_ascii_raw(text)


PARTS_RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 3
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_n.xr.xstage2.xr1.nr1\tvoltage-density
\t2\tonoise_n.xr.xstage2.xr1.nr1_body\tvoltage-density
\t3\tonoise_n.xr.xstage2.xr1.nr1_body\tvoltage-density
\t4\tonoise_spectrum\tvoltage-density
Values:
"""


def parts_raw(tmp_path, total_scale=1.0):
    # a 1/f body part of 3e-12 V/rtHz at 10 kHz and a flat one of 4e-12, 5e-12 in all at 10 kHz
    text = PARTS_RAW
    for index, frequency in enumerate((1e4, 1e5, 1e6)):
        flicker, flat = 3e-12 / math.sqrt(frequency / 1e4), 4e-12
        total = math.sqrt(flicker**2 + flat**2) * total_scale
        text += f" {index}\t{frequency:.3e}\n\t{total:.6e}\n\t{flicker:.6e}\n\t{flat:.6e}\n\t{total:.6e}\n\n"
    path = tmp_path / f"parts_{total_scale}.raw"
    path.write_text(text)
    return path


def test_noise_parts_split_flicker_from_parts_of_one_name(tmp_path):
    frequency, devices = noise.noise_parts(parts_raw(tmp_path))
    assert frequency == pytest.approx([1e4, 1e5, 1e6])
    total, flicker = devices["n.xr.xstage2.xr1.nr1"]
    assert total == pytest.approx([25e-24, 25e-24 - 9e-24 + 0.9e-24, 16.09e-24], rel=1e-5)
    assert flicker == pytest.approx([9e-24, 0.9e-24, 0.09e-24], rel=1e-5)
    assert set(devices) == {"n.xr.xstage2.xr1.nr1"}


def test_noise_parts_refuse_parts_that_miss_the_total(tmp_path):
    with pytest.raises(ValueError):
        noise.noise_parts(parts_raw(tmp_path, total_scale=1.2))
    with pytest.raises(ValueError):
        noise.noise_parts(tmp_path / "missing.raw")


def test_check_bias():
    running = {"ib0": 0.612, "xr.lbias": 0.55}
    noise.check_bias({"ib0": 0.62, "xr.lbias": 0.54}, running, "deck")
    with pytest.raises(noise.BenchError):
        noise.check_bias({"ib0": 0.40, "xr.lbias": 0.55}, running, "deck")
    with pytest.raises(noise.BenchError):
        noise.check_bias({"xr.lbias": 0.55}, running, "deck")


PROBE_LOG = "v(ib0) = 4.621e-01\nv(xr.lbias) = 5.5e-01\nv(xr.mbias) = 6.0e-01\n"


@pytest.mark.parametrize("notes, options", [
    ("", noise.DECK_OPTIONS),
    ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", f"{noise.DECK_OPTIONS} noopiter"),
    ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting source stepping\n",
     f"{noise.DECK_OPTIONS} gminsteps=0"),
])
def test_frozen_options_follow_the_probe(tmp_path, monkeypatch, notes, options):
    decks = []

    def run(text, workdir, name):
        decks.append((name, text))
        log = Path(workdir) / f"{name}.log"
        log.write_text(notes + PROBE_LOG)
        return log

    monkeypatch.setattr(noise.ngspice, "run", run)
    found, held = noise._frozen_options(_bench(tmp_path), ["deck", "vdd vdd 0 1.2"], "noise_hb_frozen")
    assert found == options
    assert held == {"ib0": 0.4621, "xr.lbias": 0.55, "xr.mbias": 0.6}
    assert decks[0][0] == "noise_hb_frozen_probe" and "\nop\n" in decks[0][1]
    monkeypatch.setattr(noise.ngspice, "run", lambda text, workdir, name: (
        Path(workdir) / "short.log", (Path(workdir) / "short.log").write_text(notes))[0])
    with pytest.raises(noise.BenchError):
        noise._frozen_options(_bench(tmp_path), ["deck"], "noise_hb_frozen")


def test_run_frozen_goes_back_to_plain_newton(tmp_path, monkeypatch):
    decks = []

    def run(text, workdir, name):
        decks.append(text)
        if "noopiter" in text:
            raise RuntimeError("ngspice error: gmin stepping failed")
        return Path(workdir) / f"{name}.log"

    monkeypatch.setattr(noise.ngspice, "run", run)
    control = [".control", "quit", ".endc", ".end"]
    noise.run_frozen(_bench(tmp_path), ["deck"], control, f"{noise.DECK_OPTIONS} noopiter", "frozen")
    assert [deck.split("\n")[1] for deck in decks] == [f".options {noise.DECK_OPTIONS} noopiter",
                                                       f".options {noise.DECK_OPTIONS}"]
    decks.clear()
    noise.run_frozen(_bench(tmp_path), ["deck"], control, noise.DECK_OPTIONS, "frozen")
    assert len(decks) == 1

    def fails(text, workdir, name):
        raise RuntimeError("ngspice error")

    monkeypatch.setattr(noise.ngspice, "run", fails)
    for options in (noise.DECK_OPTIONS, f"{noise.DECK_OPTIONS} gminsteps=0", f"{noise.DECK_OPTIONS} noopiter"):
        with pytest.raises(RuntimeError):
            noise.run_frozen(_bench(tmp_path), ["deck"], control, options, "frozen")


def test_static_sensitivity_reads_every_run_at_one_instant(monkeypatch):
    # A DCO that drifts 0.1% a period after its start and moves 300 MHz/mA with some curvature: the
    # central difference gives the slope, and every run lasts as long and is read over as many periods.
    lengths = []

    def period(bench, band, coarse, fine, guess, inject=None, current=0.0, periods=14, nodesets="", read=5):
        lengths.append((periods, read))
        slope = {"tail": -300e9, "ltail": 1800e9}.get(inject, 0.0)
        frequency = 3.2e9 * (1 - 1e-3 * periods) + slope * current + 2e15 * current**2
        return 1 / frequency

    monkeypatch.setattr(noise, "dco_period", period)
    sensitivity = noise.static_sensitivity(None, "hb", 20, 128, 1 / 3.2e9)
    assert sensitivity["tail"] / (2 * math.pi) == pytest.approx(-300e9, rel=1e-6)
    assert sensitivity["ltail"] / (2 * math.pi) == pytest.approx(1800e9, rel=1e-6)
    assert lengths == [(noise.STATIC_RUN, noise.STATIC_READ)] * 4
    assert noise.STATIC_READ + 4 <= noise.STATIC_RUN
    noise.static_sensitivity(None, "hb", 20, 128, 1 / 3.2e9, periods=80, read=20)
    assert lengths[4:] == [(80, 20)] * 4


def test_late_period_reads_the_last_periods():
    # 300 ps, then 310 ps for the last five periods
    rises = np.cumsum([20e-12] + [300e-12] * 6 + [310e-12] * 5)
    assert noise.late_period(rises) == pytest.approx(310e-12, rel=1e-12)
    assert noise.late_period(rises, read=6) == pytest.approx((300e-12 + 5 * 310e-12) / 6, rel=1e-12)
    with pytest.raises(ValueError):
        noise.late_period(rises[:8])


def test_carried_crossings_go_on_at_the_period():
    rises = np.array([0.02e-9, 0.2e-9, 0.5e-9, 0.8e-9])
    carried = noise.carried_crossings(rises, 0.3e-9, 7)
    assert carried == pytest.approx([0.02e-9, 0.2e-9, 0.5e-9, 0.8e-9, 1.1e-9, 1.4e-9, 1.7e-9], rel=1e-12)
    assert noise.carried_crossings(rises, 0.3e-9, 3) == pytest.approx(rises[:3])
    with pytest.raises(ValueError):
        noise.carried_crossings([], 0.3e-9, 3)
    with pytest.raises(ValueError):
        noise.carried_crossings(rises, 0.0, 7)


def _ring_crossings(period_at_step):
    """dco_crossings of a ring whose period grows with the time step, (guess / steps), as trap's does."""
    calls = []

    def crossings(bench, band, coarse, fine, guess, inject=None, current=0.0, periods=14, nodesets="", steps=30):
        calls.append((guess, periods, steps))
        period = period_at_step(guess / steps)
        return 20e-12 + period * np.arange(int(periods * guess / period))
    return crossings, calls


def test_placing_run_steps_as_the_kick_runs(monkeypatch):
    # 0.1% longer for each ps of step: the run at the guessed period's step is close enough
    crossings, calls = _ring_crossings(lambda step: 312e-12 * (1 + 1e-3 * step / 1e-12))
    monkeypatch.setattr(noise, "dco_crossings", crossings)
    period, rises = noise.placing_run(_bench(Path(".")), "hb", 19, 142, 1 / 3.2e9)
    assert calls == [(1 / 3.2e9, noise.PERIOD_RUN, noise.STEPS_PER_PERIOD)]
    assert period == pytest.approx(312e-12 * (1 + 1e-3 * 312.5 / noise.STEPS_PER_PERIOD), rel=1e-9)
    assert rises[0] == pytest.approx(20e-12) and np.diff(rises) == pytest.approx(period, rel=1e-9)


def test_placing_run_runs_again_at_the_period_found(monkeypatch):
    # The low band's guess (500 ps) at a 312 ps ring: the second run steps at the period found.
    crossings, calls = _ring_crossings(lambda step: 312e-12 * (1 + 1e-3 * step / 1e-12))
    monkeypatch.setattr(noise, "dco_crossings", crossings)
    period, _ = noise.placing_run(_bench(Path(".")), "lb", 5, 137, 1 / 2.0e9)
    first = 312e-12 * (1 + 1e-3 * 500 / noise.STEPS_PER_PERIOD)
    assert [call[0] for call in calls] == pytest.approx([1 / 2.0e9, first], rel=1e-9)
    assert period == pytest.approx(312e-12 * (1 + 1e-3 * first / 1e-12 / noise.STEPS_PER_PERIOD), rel=1e-9)
    assert {call[1:] for call in calls} == {(noise.PERIOD_RUN, noise.STEPS_PER_PERIOD)}


def test_placing_run_refuses_a_ring_that_stops(monkeypatch):
    monkeypatch.setattr(noise, "dco_crossings", lambda *arguments, **settings: np.array([20e-12, 300e-12]))
    with pytest.raises(noise.BenchError):
        noise.placing_run(_bench(Path(".")), "hb", 19, 142, 1 / 3.2e9)


def test_kicks_are_placed_by_the_first_run(monkeypatch, tmp_path):
    # The kick decks take their kicks at the schedule of the first run's crossings carried on.
    decks = []

    def run(bench, text, name):
        decks.append(text)
        raise noise.BenchError("stop after the first deck")

    monkeypatch.setattr(noise, "_run", run)
    period = 308e-12
    rises = 20e-12 + 307e-12 * np.arange(14)
    with pytest.raises(noise.BenchError, match="first deck"):
        noise.dco_isf(_bench(tmp_path), "hb", 19, 142, period, "", rises)
    count = int(math.ceil(noise.kick_run_periods(period))) + 3
    schedule = noise.kick_schedule(period, crossings=noise.carried_crossings(rises, period, count))
    assert len(decks) == 1 and "pilot" not in decks[0]
    for node in noise.KICK_NODES:
        line = next(line for line in decks[0].splitlines() if line.startswith(f"ikick_{node} "))
        times = np.array(line.split("pwl(")[1].rstrip(")").split(), dtype=float)[0::2]
        starts = times[1::3]  # each kick: start, peak, end after the point at t = 0
        expected = [entry[0] for entry in schedule if entry[1] == node]
        assert starts == pytest.approx(expected, rel=1e-6)
    with pytest.raises(noise.BenchError):
        noise.dco_isf(_bench(tmp_path), "hb", 19, 142, period, "", [])


def test_device_totals_leave_out_the_parts():
    spectrum = {"frequency": [1.0], "onoise_spectrum": [5.0], "onoise_n.xr.xstage2.xmt.nsg13_lv_nmos": [4.0],
                "onoise_n.xr.xstage2.xmt.nsg13_lv_nmos_flicker": [3.0], "onoise_r.xr.xstage2.xr1.nr1": [1.0],
                "onoise_r.xr.xstage2.xr1.nr1_body": [1.0], "inoise_spectrum": [9.0]}
    assert set(noise.device_totals(spectrum)) == {"n.xr.xstage2.xmt.nsg13_lv_nmos", "r.xr.xstage2.xr1.nr1"}


def test_source_groups():
    tails = {"xmt", "xml"}
    assert noise.source_group("n.xr.xstage2.xmt.nsg13_lv_nmos", tails) == "tail"
    assert noise.source_group("q.xr.xstage3.xq1.qnpn13g2", tails) == "ring"
    assert noise.source_group("n.xr.xdac.xrf.nr1", tails) == "bias"
    assert noise.source_group("n.xbias.xm2.nsg13_lv_pmos", tails) == "bias"
    assert noise.source_group("q.xmuxr.xq1.qnpn13g2", tails) is None
    assert noise.source_group("r.rspare2", tails) is None


def test_tail_devices_from_the_stage_cell():
    text = """.subckt dco_stage_hb inp inn outp outn vbn lbias mbias vcc vss
XQ1 outn inp tail vss npn13G2 Nx=1
XMT tail vbn vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=50
XML ltail lbias vss vss sg13_lv_nmos w=4u l=0.26u ng=1 m=1
XMP0 bp0 c0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""
    assert noise.tail_devices(text, "hb") == {"xmt", "xml"}
    with pytest.raises(noise.BenchError):
        noise.tail_devices(text, "lb")


# EDGE JITTER
def test_window_integral_of_white_noise():
    # Charge of white noise gathered over t: S t / 2.
    frequency = np.logspace(4, 13, 4000)
    assert noise.window_integral(frequency, np.full(frequency.size, 1e-22), 20e-12) == pytest.approx(1e-33, rel=0.01)


def test_edge_jitter_of_a_known_edge():
    # 1e-22 A^2/Hz over (0.6 V / 30 V/ns) = 20 ps is 1e-33 C^2; over 1 mA that is 31.6 fs.
    frequency = np.logspace(4, 13, 4000)
    density = np.full(frequency.size, 1e-22)
    sigma = noise.edge_jitter(1e-3, 1e-3, frequency, density, 30e9, 1.2)
    assert sigma == pytest.approx(31.6e-15, rel=0.01)
    assert noise.edge_jitter(-1e-3, 1e-3, frequency, density, -30e9, 1.2) == pytest.approx(sigma, rel=1e-12)
    with pytest.raises(ValueError):
        noise.edge_jitter(0.0, 1e-3, frequency, density, 30e9, 1.2)
    with pytest.raises(ValueError):
        noise.edge_jitter(1e-3, 0.0, frequency, density, 30e9, 1.2, slope_in=1e9)
    with pytest.raises(ValueError):
        noise.window_integral(frequency[::-1], density, 20e-12)


EDGES = [("jitter_x_stage_rise", 0.0, "n0", 0.61, "n1", 0.6), ("jitter_x_stage_fall", 1.2, "n0", 0.59, "n1", 0.6)]


def test_frozen_edges_deck_holds_one_edge_at_a_time():
    text = noise.frozen_edges_deck("jitter_x_frozen", [".include h", "vdd vdd 0 {vdd}"],
                                   ["vsource a_source 0 pwl(0 0 1n 1.2)", "xdut n0 n1 vdd 0 tdc_inv"], EDGES)
    lines = text.splitlines()
    assert lines[:3] == ["jitter_x_frozen frozen edges", ".include h", "vdd vdd 0 {vdd}"]
    assert "vsource a_source 0 dc 0.000000" in lines and not any("pwl" in line for line in lines)
    assert "rhold_in1 hold_in1 n0 1e+12 noisy=0" in lines and "vhold_out1 hold_out1 0 dc 0.600000" in lines
    assert "hsense0 sense0 0 vhold_out0 1" in lines
    control = lines[lines.index(".control"):]
    # each edge shuts its own holds, is read, and opens them again before the next
    first = control.index("alter rhold_out0 = 1e-03")
    assert control[first + 1] == "noise v(sense0) vnoise_in dec 3 1.000e+04 1.000e+11"
    assert control[first + 3:first + 8] == ["write jitter_x_stage_rise.raw onoise_spectrum", "op",
                                            "print i(vhold_out0)", "alter vhold_in0 dc=0.611000", "op"]
    assert control.index("alter rhold_out0 = 1e+12") < control.index("alter vsource dc=1.200000")
    assert control.index("alter vsource dc=1.200000") < control.index("alter rhold_out1 = 1e-03")
    assert "setplot noise3" in control and "write jitter_x_stage_fall.raw onoise_spectrum" in control
    # 1 mA through the shut hold moves the held node by 1 uV
    assert noise.HOLD_SHUT * 1e-3 <= 1e-6 and noise.HOLD_OPEN * 1e-15 >= 1e-3


def test_held_currents_from_the_log():
    log = "i(vhold_out0) = 1.0e-04\ni(vhold_out0) = 1.5e-04\ni(vhold_out1) = -2.0e-04\ni(vhold_out1) = -2.2e-04\n"
    assert noise.held_currents(log, 2) == [(1.0e-4, 1.5e-4), (-2.0e-4, -2.2e-4)]
    with pytest.raises(ValueError):
        noise.held_currents(log, 3)
    with pytest.raises(ValueError):
        noise.held_currents(log + "i(vhold_out1) = 1e-4\n", 2)


def test_frozen_edges_read_each_edge(tmp_path, monkeypatch):
    def run(text, workdir, name):
        for index, (edge, *_) in enumerate(EDGES):
            (Path(workdir) / f"{edge}.raw").write_text(
                RAW.replace("3.0e-12", f"{(index + 1)}.0e-12").replace("onoise_r.xr.xstage2.xr1.nr1", "onoise_x"))
        log = Path(workdir) / f"{name}.log"
        log.write_text("i(vhold_out0) = 1.0e-04\ni(vhold_out0) = 1.5e-04\n"
                       "i(vhold_out1) = -2.0e-04\ni(vhold_out1) = -2.2e-04\n")
        return log

    monkeypatch.setattr(noise.ngspice, "run", run)
    results = noise._frozen_edges(_bench(tmp_path), "jitter_x_frozen", ["xdut n0 n1 vdd 0 tdc_inv"], EDGES)
    assert [result[:2] for result in results] == [pytest.approx((1e-4, 0.05)), pytest.approx((-2e-4, -0.02))]
    assert results[0][2] == pytest.approx([1e3, 1e4])
    assert results[0][3] == pytest.approx([1e-24, 1e-24]) and results[1][3] == pytest.approx([4e-24, 4e-24])
    monkeypatch.setattr(noise.ngspice, "run", lambda text, workdir, name: (Path(workdir) / "empty.log", (
        Path(workdir) / "empty.log").write_text(""))[0])
    with pytest.raises(noise.BenchError):
        noise._frozen_edges(_bench(tmp_path), "jitter_x_frozen", ["xdut n0 n1 vdd 0 tdc_inv"], EDGES)


def test_block_jitter_reads_every_edge_of_a_chain_in_one_deck(monkeypatch):
    # Each chain's edges come back in one call; white current noise of 1e-22 A^2/Hz over 1 mA and an
    # output slope of 30 V/ns give 31.6 fs an edge, as in test_edge_jitter_of_a_known_edge.
    vdd = 1.2
    time = np.arange(0, 2.2e-9, 2e-12)

    def chain_run(bench, name, lines, stop, saves):
        # every node rises through vdd / 2 at 0.5 ns and falls at 1.5 ns, at 30 V/ns
        rise = np.clip((time - 0.5e-9) * 30e9 + vdd / 2, 0, vdd)
        fall = np.clip((1.5e-9 - time) * 30e9 + vdd / 2, 0, vdd)
        return {"time": time, **{save: np.minimum(rise, fall) for save in saves}}

    calls = []
    frequency = np.logspace(4, 13, 4000)

    def frozen_edges(bench, name, lines, edges):
        calls.append((name, [edge[0] for edge in edges]))
        return [(1e-3, 1e-3, frequency, np.full(frequency.size, 1e-22)) for _ in edges]

    monkeypatch.setattr(noise, "_chain_run", chain_run)
    monkeypatch.setattr(noise, "_frozen_edges", frozen_edges)
    bench = bench_env.Bench("model", Path("h.spice"), Path("c.spice"), Path("."), "tt", vdd, 1.5, 27.0, 1)
    result = noise.block_jitter(bench)
    assert [name for name, _ in calls] == [f"jitter_{chain}_frozen" for chain in noise.jitter_chains(vdd)]
    assert dict(calls)["jitter_tdc_line_frozen"] == ["jitter_tdc_line_stage_rise", "jitter_tdc_line_stage_fall"]
    assert len(dict(calls)["jitter_refbuf_frozen"]) == 6 and len(dict(calls)["jitter_divider_frozen"]) == 4
    edge = 31.6e-15
    assert result["tdc_stage_s"] == pytest.approx(edge, rel=0.01)
    assert result["divider_s"] == pytest.approx(math.sqrt(2) * edge, rel=0.01)
    assert result["refdtc_s"] == pytest.approx(math.sqrt(3) * edge, rel=0.01)
    # the refbuf input adds its threshold noise over the input slope: 1e-22 / (1e-3)^2 from 10 kHz
    # to 30 V/ns / 1.2 V = 25 GHz, over (30 V/ns)^2
    threshold = math.sqrt(1e-22 / 1e-6 * (25e9 - 10e3)) / 30e9
    assert result["refbuf_s"] == pytest.approx(math.sqrt(6 * edge**2 + threshold**2), rel=0.01)
    replica = edge**2 * (1 + 3 + noise.replica_stages() + 3)
    assert result["tdc_replica_s"] == pytest.approx(math.sqrt(replica), rel=0.01)


# STARTING POINT
OP_RAW = """Title: dco starting point for noise, hb
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(vcc)\tvoltage
\t1\tv(xr.vbn)\tvoltage
\t2\tv(n.xr.xdac.xmd.nsg13_lv_nmos#gp)\tvoltage
\t3\ti(vcc)\tcurrent
Values:
 0\t1.5
\t0.4562
\t0.4
\t-2.5e-3
"""


def _bench(tmp_path):
    return bench_env.Bench("model", Path("h.spice"), Path("c.spice"), tmp_path, "tt", 1.2, 1.5, 27.0, 1)


def test_nodesets_from_an_operating_point(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(OP_RAW)
    assert noise.nodesets_from_raw(path) == ".nodeset v(vcc)=1.5\n.nodeset v(xr.vbn)=0.4562\n"


def test_nodesets_refuse_missing_and_garbled(tmp_path):
    with pytest.raises(ValueError):
        noise.nodesets_from_raw(tmp_path / "missing.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(OP_RAW.replace("0.4562", "nan"))
    with pytest.raises(ValueError):
        noise.nodesets_from_raw(garbled)
    short = tmp_path / "short.raw"
    short.write_text(OP_RAW.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(ValueError):
        noise.nodesets_from_raw(short)
    currents = tmp_path / "currents.raw"
    currents.write_text(OP_RAW.replace("v(vcc)", "i(vdd)").replace("v(xr.vbn)", "i(vx)"))
    with pytest.raises(ValueError):
        noise.nodesets_from_raw(currents)


def test_starting_point_ties_vbn_and_reads_the_operating_point(tmp_path, monkeypatch):
    decks = []

    def run(text, workdir, name):
        decks.append(text)
        (Path(workdir) / f"{name}.raw").write_text(OP_RAW)
        return Path(workdir) / f"{name}.log"

    monkeypatch.setattr(noise.ngspice, "run", run)
    nodesets = noise.starting_point(_bench(tmp_path), "hb", 18, 133)
    assert nodesets == ".nodeset v(vcc)=1.5\n.nodeset v(xr.vbn)=0.4562\n"
    assert "rtie_r xr.vbn ib0 1" in decks[0] and "\nop\n" in decks[0] and "tran" not in decks[0]
    assert "xr en c4" in decks[0]
    instance = next(line for line in decks[0].splitlines() if line.startswith("xr "))
    bus = [f"ft{cell}" for cell in range(14, -1, -1)] + ["f3", "f2", "f1", "f0"]
    assert instance.split()[1:26] == ["en", "c4", "c3", "c2", "c1", "c0"] + bus
    # 133 is eight cells over 0101
    high = {line.split()[0] for line in decks[0].splitlines() if line.startswith("r") and line.split()[1] == "vdd"}
    assert {name for name in high if name.startswith("rf")} == {f"rft{cell}" for cell in range(8)} | {"rf2", "rf0"}


def test_starting_point_that_fails_leaves_the_decks_alone(tmp_path, monkeypatch):
    def run(text, workdir, name):
        raise RuntimeError("ngspice error: gmin stepping failed")

    monkeypatch.setattr(noise.ngspice, "run", run)
    assert noise.starting_point(_bench(tmp_path), "hb", 18, 133) == ""

    def run_without_raw(text, workdir, name):
        return Path(workdir) / f"{name}.log"

    monkeypatch.setattr(noise.ngspice, "run", run_without_raw)
    assert noise.starting_point(_bench(tmp_path), "hb", 18, 133) == ""


def test_period_deck_starts_from_the_nodesets(tmp_path, monkeypatch):
    decks = []

    def run(bench, text, name):
        decks.append(text)
        time = np.arange(0, 14 / 3.2e9, 1 / 3.2e9 / 30)
        return {"time": time, "v(rp)": np.sin(2 * math.pi * 3.2e9 * time), "v(rn)": -np.sin(2 * math.pi * 3.2e9 * time)}

    monkeypatch.setattr(noise, "_run", run)
    period = noise.dco_period(_bench(tmp_path), "hb", 18, 133, 1 / 3.2e9, nodesets=".nodeset v(xr.vbn)=0.4562\n")
    assert period == pytest.approx(1 / 3.2e9, rel=1e-4)
    assert ".nodeset v(xr.vbn)=0.4562" in decks[0].split(".control")[0]
    noise.dco_period(_bench(tmp_path), "hb", 18, 133, 1 / 3.2e9)
    assert ".nodeset" not in decks[1]


def test_held_nodes_leave_the_nodesets():
    nodesets = ".nodeset v(rp)=1.2\n.nodeset v(xr.vbn)=0.4562\n.nodeset v(xr.xstage1.tail)=0.39\n"
    assert noise.without_nodes(nodesets, ["rp", "xr.xstage1.tail"]) == ".nodeset v(xr.vbn)=0.4562\n"
    assert noise.without_nodes(nodesets, ["xr.vb"]) == nodesets
    assert noise.without_nodes("", ["rp"]) == ""
