# Device-noise estimates

ngspice has no periodic noise analysis, and its devices are silent in a transient. Every noise figure of this project is therefore an estimate from simulated sensitivities and device noise, and is labelled so (the bench's figures end in `_est`). The functions are in adpll/noise.py, and benches/noise.py runs them at one corner for both DCOs and the CMOS edges. The model bench calls the same functions at its own corner.

## DCO phase noise

We follow Hajimiri and Lee (A general theory of phase noise in electrical oscillators, IEEE Journal of Solid-State Circuits, 1998, sections on the impulse sensitivity function and on cyclostationary noise). The DCO is fed from the bias cell and loaded by the dcomux input pair, as in the loop. Every deck holds one copy of the DCO with the same instances in the same order, so a mismatch sample draws the same devices in each of them. A band at a code takes these runs:

- A short run (14 periods of the guessed period at the kick runs' 40 steps a period, the last 5 read) finds the period and places the kicks: its rising output crossings, carried on at that period to the end of the kick runs, give each kick its time. Trap's period grows with the time step (by 0.1% from 40 to 30 steps a period at tt, a tenth of a cycle over the kick runs), so a run whose period lies more than 3% from its guess (the high band's guess of 312.5 ps at slow, whose ring runs at 300 ps, and the low band's of 500 ps at 3.2 GHz) is made again at the period it found. With vbn filtered the ring drifts by about 0.02% over the kick runs, and the last kicks land within 1.6% of a cycle of their places (tt). Phase zero is a rising crossing.
- Two transients of the same copy differ only in the kicks. The kicked run takes 48 charge kicks, 12 on each node of the middle stage (outp, outn, main tail, latch tail), each in its own shuffled twelfth of the cycle and at least 1.6 periods apart. The reference run carries the same kick sources at zero charge, so both runs break their time steps at the same instants. Each kick's phase shift is read from the differential crossings of all three stages against the reference run, with the first period after the kick left out, at 40 time steps a period. The ISF of each node is a Fourier series of third order fitted to its 12 samples.
- Four runs of 20 periods inject +20 uA and -20 uA of DC into the middle stage's main tail, and into its latch tail, and each reads its period over its last 12 periods, at the same instant in all four. The central differences are the static sensitivities (Hz/A), which carry every slow source. Read over periods 8 to 20 instead of at the end of runs as long as the kick runs (110 periods), they moved by -0.10% and -0.06% at tt and -0.20% and +0.07% at slow (main and latch tail).
- Eight bias points are frozen from the last cycle of the reference run, at the time steps nearest to its eighths. At each, the six ring outputs and both tails of every stage are held by DC sources, and every other node (bias cell, DAC, bank plates) finds its own operating point. One operating point at the first bias point decides the solver path (source stepping at once where gmin stepping fails, as at fast, and gmin stepping at once where plain Newton fails, as at slow, with the default path again if that loses a point) and must put vbn, lbias and mbias within 30 mV of the reference run at that instant. .noise (default solver, KLU breaks it) then reads two outputs, each a sum of the middle stage's held-node currents through current-controlled sources: weighted by their ISF at that point, and the two tail currents weighted by their static sensitivities. It sweeps one point a decade from 10 kHz to 1 GHz, because the figures read 10 kHz, 100 kHz, 1 MHz and 1 GHz only, and a finer sweep gives the same figures.

A weighted sum keeps the correlation of a device that feeds two held nodes, such as a pair transistor between its collector and the tail. Each device's .noise output is split into flicker and thermal parts. A part whose density falls by more than a factor of sqrt(10) over the first decade of the sweep is flicker. The shape decides rather than the name, because the kit's resistor model calls its flicker and thermal parts both `body`. For each device:

- the white term is the mean over the bias points of its ISF-weighted density at 1 GHz,
- the slow thermal and the flicker terms are the excess over that density at the offset, read from the static-weighted output where the device reaches a tail node (its transfer is assumed to keep one sign over the cycle), and otherwise from the mean magnitude of its ISF-weighted excess, which bounds it from above.

Then

    L(df) = sum over devices of (white + thermal(df) + flicker(df)) / (8 pi^2 df^2)

in the form where the ISF is in rad/C, so q_max drops out. The middle stage stands for all three: its ring and tail devices count three times, and the bias cell and DAC, which drive the three stages' tails together, count nine times. The thermal noise of the bias path is slow against the cycle but white up to the bias cell's pole (about 3 MHz), so it is white FM at 1 MHz. The 1/f^3 corner is 1 MHz times the flicker term over the white and thermal terms at 1 MHz, so that b (1 + f_c / df) / df^2 gives L(1 MHz) back. The flicker term falls as 1/f^1.00 between 100 kHz and 1 MHz at every corner. Above the bias pole the model's white FM is pessimistic.

The mean of a fitted ISF is a small difference of large values, and twelve samples pin it only roughly. At tt (high band, coarse 20) the kicks give -411 MHz/mA for the main tail and +1197 MHz/mA for the latch tail, against -254 and +1452 MHz/mA from the static runs. A 20 uA step into the main tail moved the frequency by -309 MHz/mA in the first cycle after it and by -257 MHz/mA once settled, about 60 periods later, and a step into the latch tail by +1391 MHz/mA. The slow terms therefore use the static figures.

### Mismatch samples

Two copies of the DCO in one deck draw different devices in a mismatch sample. In tt_sample_1 they ran 2% apart in period (318.5 against 312.2 ps), so after 80 periods the kicked copy was 1.6 periods away from its reference, and the read stopped on a crossing more than a quarter period off. The frozen deck of one copy also drew other devices than the reference copy whose voltages it held. With one copy in every deck the kicked run differs from its reference only by the kicks (the two runs agree exactly up to the first kick), and the frozen and static decks draw the same devices.

## Edge jitter

A CMOS edge is frozen at the instant its output crosses vdd/2 in a transient of the stage with its real loads. Its input and output are held at their voltages of that instant, and .noise gives the current noise S_i into the held output. The charge gathered while the output swings to the crossing, over the switching current I read from the held output, is the time error:

    sigma_t^2 = (1 / I^2) int S_i(f) (sin(pi f t_e) / (pi f))^2 df,  t_e = (vdd / 2) / slope

from 10 kHz to 100 GHz. Each chain takes one transient and one deck that freezes all its edges in turn: every edge has its own hold sources, each behind a noiseless resistor of 1 Tohm that is shut to 1 mOhm while its edge is read, so the chain's netlist is read once (the replica's 32 flops take about 3 s to read). The figures are those of one deck an edge to within 0.0003%. This is the output noise voltage over the slope at the switching point. The refbuf input stage sees the slow reference (a 100 MHz sine of 0.5 V through 50 ohm), so its threshold noise over the input slope is added, S_i / g^2 over slope_in^2 up to slope_in / vdd, where g is the held output's current change per volt at the held input.

| Figure | Stages simulated |
|---|---|
| tdc_stage | tdc_inv driving tdc_inv and tdc_saff, mean of rise and fall |
| refdtc | its three inverters with every dither bit set, into the replica's tdc_mux and first line stage, mean of rise and fall |
| tdc_replica | the replica's line stages with tdc_load and the three stages of tdc_ckdrv into 32 flop clocks and 30 fF, plus refdtc and the mux counted as a line stage |
| refbuf | the Schmitt input and the five inverters, rising reference, into tdc_mux and 50 fF |
| divider | div_inv and div_inv4 into the TDC mux and 19 fF, mean of rise and fall |

The TSPC flop that launches div and the prescaler's CML stages are not in the divider figure.

## FM coefficients for the model

With L(df) = b_w / df^2 (1 + f_c / df) and the fractional frequency's one-sided density S_y(f) = h0 + h_1 / f:

    h0 = 2 b_w / f0^2,  h_1 = h0 f_c,  sigma_T = sqrt(h0 T / 2)

White FM makes each period independent with rms deviation sigma_T. Flicker FM gives the period sequence a one-sided density T^2 h_1 / f. `fm_coefficients` takes L(1 MHz), the corner and f0, and the unit tests check sigma_T against a simulated random walk.

## Calls from the model

| Function | Returns |
|---|---|
| `dco_noise(bench, band, coarse, fine, period_guess)` | frequency, `l_1mhz_dbc`, `white_1mhz_dbc`, `flicker_1mhz_dbc`, `corner_hz`, `flicker_slope`, `parts_dbc` (ring, tail, bias), `classes_white_dbc` and `classes_flicker_dbc` by device class, `h0`, `h_minus1`, `white_period_jitter_s`, `flicker_period_psd_s2`, static tail sensitivities and ISF rms and mean |
| `block_jitter(bench)` | `tdc_stage_s`, `tdc_replica_s`, `refbuf_s`, `refdtc_s`, `divider_s` (rms per edge) and each stage's figure |
| `fm_coefficients(l_1mhz_dbc, corner_hz, f0)` | `h0`, `h_minus1`, `white_period_jitter_s`, `flicker_period_psd_s2` |

A band took 140 s of CPU at tt and 165 s at slow and fast on the first-cut DCO. With the filtered vbn the high band at the model bench's code takes about 150 s at tt and 280 to 300 s at slow, and the CMOS edges 40 s (Findings). benches/noise.py prints its own CPU time (`cpu_s`), and a run that fails exits non-zero. `--bands hb`, `--bands none` and `--no-blocks` narrow a run.

## Results

Estimates from simulated sensitivities and device noise, on the schematics with estimated wire loads, at the codes that the model bench locks at 3.2 GHz. Each row is one run of `benches/noise.py --bands BAND --no-blocks` with the corner's header.

| Corner | Band, coarse, fine | f (GHz) | L(1 MHz) (dBc/Hz) | white FM | flicker FM | 1/f^3 corner (kHz) | main, latch tail (MHz/mA) |
|---|---|---|---|---|---|---|---|
| tt | hb 20, 128 | 3.163 | -75.9 | -77.7 | -80.6 | 513 | -254, +1452 |
| slow | hb 6, 132 | 3.129 | -77.5 | -79.4 | -82.0 | 543 | -197, +1105 |
| fast | lb 5, 137 | 3.120 | -76.1 | -77.7 | -81.4 | 423 | -282, +1864 |
| tt_sample_1 | hb 19, 128 | 3.138 | -75.7 | -77.5 | -80.2 | 537 | -267, +1457 |
| tt_sample_2 to 5 | hb 20, 128 | 3.135 to 3.169 | -75.9 to -76.2 | -77.7 to -78.0 | -80.6 to -80.8 | 508 to 530 | -243 to -256, +1378 to +1489 |

The bias path sets the estimate at every corner. At tt, by device class:

| Class | Devices | White FM (dBc/Hz) | Flicker FM (dBc/Hz) |
|---|---|---|---|
| bias cell | PTAT core, its resistor and PMOS mirrors (xm2, xr1, xm10 lead) | -79.1 | -89.2 |
| vbn diode | dco_dac_bias xmd, mirrored 50:1 into each main tail | -88.6 | -81.8 |
| main pair | xq1, xq2 of each stage | -87.5 | -114.7 |
| main tail | xmt, xmm | -91.4 | -100.4 |
| loads | xr1, xr2 | -92.9 | -103.2 |
| DAC | xmr, xml, xmpr and the units | -95.7 | -93.0 |
| latch tail | xml, xmlf | -105.4 | -98.1 |
| latch pair | xq3, xq4 | -105.7 | -145.5 |
| bank | switches and plates | -115.7 | |

CMOS edges, `benches/noise.py --bands none` (rms per edge, fs):

| Corner | TDC stage | CKR replica | refbuf | refdtc | divider | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 39 | 243 | 498 | 142 | 119 | 31 |
| slow | 72 | 393 | 704 | 232 | 213 | 43 |
| fast | 25 | 145 | 327 | 86 | 75 | 44 |

refdtc stays under its budget of 0.3 ps (ADPLL architecture, Blocks) at every corner, with every dither bit set.

We checked the kick ISF and its units once at tt (high band, coarse 20, fine 128) against a seeded white current into a ring node, a PWL of 4 ps steps over 100 periods, beside a run with the same source at zero. The rms of the period differences over 90 periods should be Gamma_rms sqrt(S T / 2) / omega_0:

| Node | ISF rms (rad/pC) | Period jitter measured (fs) | Predicted from the ISF (fs) |
|---|---|---|---|
| outp | 14.5 | 496 | 475 |
| main tail | 11.1 | 367 | 363 |

Ninety periods pin the measured figure to about 8%.

## Findings

- The 112 MHz corner that the model bench once printed at fast came from the static runs. The first run lasted 14 guessed periods of the low band (500 ps), the injected runs 14 measured periods (320 ps), and the ring was still drifting after its start, so the main tail's term read +669 MHz/mA where runs read at one instant give -282. The same fault raised the bias path's share by about 11 dB, and the thermal noise of that path below its pole was counted as flicker. With both fixed the corner is 0.42 to 0.54 MHz at every corner and in every sample, and its flicker falls as 1/f.
- At tt the bias cell's thermal noise (white FM -79.1 dBc/Hz) and the vbn diode's flicker (-81.8) lead. Both reach the tails through the 50:1 mirror of vbn, and the main tail's static term (-254 MHz/mA) turns them into frequency. The DAC is next (-91 in all, mostly the flicker of xml and xmr, which reach the latch tails with their five times larger term). The stage's own devices give -84.7, of which the main pair is -87.5.
- A vbn filter with its corner near 100 kHz removes most of the bias share. Drawn into a copy of the high-band stage at tt as 1.2 MOhm of rhigh (0.5 by 441 um) and 1.35 pF of MIM (30 by 30 um) in each stage, which adds like one shared 400 kOhm and 4 pF, it gave -82.4 dBc/Hz at 1 MHz (white FM -83.3, flicker FM -89.9, corner 222 kHz). The main pair then leads (-87.4), followed by the filter resistor's own thermal noise (-90.4), the main tail (-91.7), the loads (-92.9), the DAC's flicker (-93.0) and the bias cell (-94.4). A larger resistor with the same corner cuts the resistor's share, because its noise above the corner falls as 1/R. Note that the filtered copy ran 2.8% slower at the same code (3.073 against 3.163 GHz), because the tails no longer see the ripple on vbn.
- The budget's -98 dBc/Hz at 1 MHz and 3.2 GHz (ADPLL architecture, Noise and spur budget) is out of reach for this ring. Its stage devices alone give -84.7 dBc/Hz, a figure of merit of about -148 dB at 5 mW, while -98 would need about -161 dB. The bound for an ideal inverter ring is about -165 dB (Abidi, Phase noise and jitter in CMOS ring oscillators, IEEE Journal of Solid-State Circuits, 2006), and white FM falls only as 1/P at fixed swing and frequency, so the missing 13 dB would cost about 20 times the current. Larger or degenerated tails would change little once vbn is filtered, since the tails give -91 to -92 dBc/Hz. The budget's DCO line should therefore be about -83 dBc/Hz, whose white FM integrated above a 1 MHz loop bandwidth is about 5 ps at 3.2 GHz before the loop's peaking.
- Kicks placed by the period of the short run bunched in phase, because the ring drifts by about 1% over its first 15 ns. With nine kicks a node placed that way, three kick seeds at tt put the ring's share at -78.0 to -80.9 dBc/Hz and L(1 MHz) at -73.8 to -74.9, and with twelve one node's samples still left a third of the cycle empty. Placed by the crossings of a run without kicks, twelve kicks a node with the same seeds give -86.2 to -87.0 and -75.91 to -75.96.
- The estimate's CPU was cut by about half with the same method. Runs of dco_noise and block_jitter alone at the model bench's N = 32 codes (high band, coarse 19 fine 142 at tt and coarse 2 fine 110 at slow), at 451d32d and on this branch, give these CPU seconds a run:

| Runs | tt before | tt after | slow before | slow after |
|---|---|---|---|---|
| starting point | 1.3 | 1.2 | 2.7 | 2.1 |
| period (after: also places the kicks, twice at slow) | 4.5 | 5.6 | 8.7 | 23.0 |
| kick-free placing run | 44.3 | none | 49.5 | none |
| reference and kicked runs | 88.0 | 92.5 | 98.6 | 114.8 |
| four static runs | 150.9 | 28.9 | 390.8 | 95.0 |
| frozen probe and .noise | 10.8 | 9.5 | 66.8 | 48.1 |
| DCO estimate in all | 317 | 152 | 634 | 300 |
| CMOS edges in all | 63 | 40 | 55 | 41 |

The slow runs after the change ran beside six other jobs, and their kick runs took about 20% more CPU than alone. The static runs now last 20 periods instead of 110, the kicks are placed from the first run instead of a kick-free run as long as the kick runs, .noise sweeps one point a decade, and at slow the frozen deck goes to gmin stepping at once. White FM moved by +0.13 dB at tt and +0.16 dB at slow, L(1 MHz) by +0.09 and +0.11 dB, the 1/f^3 corner by -3.1% and -3.7%, and the CMOS edge figures by under 0.001%. The moves come from the kick placement, which shifted the kick phases by up to 1% of a cycle: the ISF samples moved by a few percent, more where the ISF is steep, and the ring's share of white FM by +0.19 and +0.22 dB. The kick runs are now 60% of the DCO estimate at tt. Shorter or coarser kick runs, and fewer bias points, moved the figures by more than that (design failures).
- The refbuf figure is dominated by its Schmitt input on the slow 100 MHz sine. A square reference with fast edges would cut it.
- Both DCOs now filter vbn (about 3 MOhm of rhigh and 2 pF of MIM, a corner near 25 kHz). In the CI run of 8bb216e the model bench's estimate of the DCO at its 3.2 GHz lock point is -84.7, -86.3 and -83.6 dBc/Hz at 1 MHz (white FM, tt, slow, fast) with 1/f^3 corners of 428, 537 and 465 kHz, and the model's jitter is 8.89, 8.08 and 10.30 ps, of which the DCO gives 8.69, 7.40 and 9.94 ps. The figures above the filter (Results) were taken on the first-cut DCO.
