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


def test_static_sensitivity_reads_every_run_at_one_instant(monkeypatch):
    # A DCO that drifts 0.1% a period after its start and moves 300 MHz/mA with some curvature: the
    # central difference gives the slope, and every run lasts as long as the kick runs.
    lengths = []

    def period(bench, band, coarse, fine, guess, inject=None, current=0.0, periods=14, nodesets=""):
        lengths.append(periods)
        slope = {"tail": -300e9, "ltail": 1800e9}.get(inject, 0.0)
        frequency = 3.2e9 * (1 - 1e-3 * periods) + slope * current + 2e15 * current**2
        return 1 / frequency

    monkeypatch.setattr(noise, "dco_period", period)
    sensitivity = noise.static_sensitivity(None, "hb", 20, 128, 1 / 3.2e9, 80 / 3.2e9)
    assert sensitivity["tail"] / (2 * math.pi) == pytest.approx(-300e9, rel=1e-6)
    assert sensitivity["ltail"] / (2 * math.pi) == pytest.approx(1800e9, rel=1e-6)
    assert len(lengths) == 4 and len(set(lengths)) == 1
    assert lengths[0] == pytest.approx(80)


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
