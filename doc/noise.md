# Device-noise estimates

ngspice has no periodic noise analysis, and its devices are silent in a transient. Every noise figure of this project is therefore an estimate from simulated sensitivities and device noise, and is labelled so (the bench's figures end in `_est`). The functions are in adpll/noise.py, and benches/noise.py runs them at one corner for both DCOs and the CMOS edges. The model bench calls the same functions at its own corner.

## DCO phase noise

We follow Hajimiri and Lee (A general theory of phase noise in electrical oscillators, IEEE Journal of Solid-State Circuits, 1998, sections on the impulse sensitivity function and on cyclostationary noise). The DCO is fed from the bias cell and loaded by the dcomux input pair, as in the loop. Three kinds of run are made for a band at a code:

- Short runs of one copy (14 periods at 30 time steps a period, the last 5 read) give the period, and the period with 20 uA of DC into the middle stage's main tail and, separately, its latch tail. These static sensitivities (Hz/A) carry every slow source.
- One transient holds two identical copies of the DCO. Copy k takes 36 charge kicks, 9 on each node of the middle stage (outp, outn, main tail, latch tail), each in its own shuffled ninth of the cycle and at least 1.6 periods apart. Each kick's phase shift is read from the differential crossings of all three stages of copy k against copy r, with the first period after the kick left out, at 40 time steps a period. The reference copy cancels the tail bias's drift after start-up and most of the time-step noise. The ISF of each node is a Fourier series of third order fitted to its 9 samples.
- Eight bias points are frozen from the last cycle of copy r, at the time steps nearest to its eighths, so that the held voltages are one solution of the circuit (interpolated ones put the pair junctions a few mV off, and the operating point then failed or took minutes). At each, the six ring outputs and both tails of every stage are held by DC sources at their voltages of that instant, and every other node (bias cell, DAC, bank plates) finds its own operating point. .noise (default solver, KLU breaks it) then reads two outputs, each a sum of the middle stage's held-node currents through current-controlled sources: weighted by their ISF at that point, and the two tail currents weighted by their static sensitivities. One operating point at the first bias point decides the solver path. Where gmin stepping fails there (fast), every point goes to source stepping at once, three times faster. Where it passes (tt), gmin stepping stays, because source stepping alone took minutes a point.

A weighted sum keeps the correlation of a device that feeds two held nodes, such as a pair transistor between its collector and the tail. Treating the nodes as independent put the ring's white part 7 dB higher. For each device the white term is the mean over the bias points of its ISF-weighted density at 1 GHz. The slow term is its excess density at the offset in the static-weighted output, which assumes that the device's transfer to the tails keeps one sign over the cycle. A device that reaches no tail node takes the mean magnitude of its ISF-weighted excess, which bounds it from above. Then

    L(df) = sum over devices of (white + slow(df)) / (8 pi^2 df^2)

in the form where the ISF is in rad/C, so q_max drops out. The middle stage stands for all three: its ring and tail devices count three times, and the bias cell and DAC, which drive the three stages' tails together, count nine times. The 1/f^3 corner is the offset where the summed slow term equals the white one.

We checked the kicks against the static runs at tt (high band, coarse 17). The mean of the fitted ISF gave -397 MHz/mA for the main tail against -261 MHz/mA from DC into it, and 1590 against 1383 MHz/mA for the latch tail. Nine or ten samples do not pin the mean of a sharp ISF, so the slow term uses the static figures.

## Edge jitter

A CMOS edge is frozen at the instant its output crosses vdd/2 in a transient of the stage with its real loads. Its input and output are held at their voltages of that instant, and .noise gives the current noise S_i into the held output. The charge gathered while the output swings to the crossing, over the switching current I read from the held output, is the time error:

    sigma_t^2 = (1 / I^2) int S_i(f) (sin(pi f t_e) / (pi f))^2 df,  t_e = (vdd / 2) / slope

from 10 kHz to 100 GHz. This is the output noise voltage over the slope at the switching point. The refbuf input stage sees the slow reference (a 100 MHz sine of 0.5 V through 50 ohm), so its threshold noise over the input slope is added, S_i / g^2 over slope_in^2 up to slope_in / vdd, where g is the held output's current change per volt at the held input.

| Figure | Stages simulated |
|---|---|
| tdc_stage | tdc_inv driving tdc_inv and tdc_saff, mean of rise and fall |
| tdc_replica | the replica's line stages with tdc_load and the three stages of tdc_ckdrv into 32 flop clocks and 30 fF, plus the mux and refdtc's three inverters counted as line stages |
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
| `dco_noise(bench, band, coarse, fine, period_guess)` | frequency, `l_1mhz_dbc`, `corner_hz`, `parts_dbc` (ring, tail, bias), `h0`, `h_minus1`, `white_period_jitter_s`, `flicker_period_psd_s2`, static tail sensitivities and ISF rms and mean |
| `block_jitter(bench)` | `tdc_stage_s`, `tdc_replica_s`, `refbuf_s`, `divider_s` (rms per edge) and each stage's figure |
| `fm_coefficients(l_1mhz_dbc, corner_hz, f0)` | `h0`, `h_minus1`, `white_period_jitter_s`, `flicker_period_psd_s2` |

A band takes 55 to 130 s of CPU and the CMOS edges about 35 s. benches/noise.py prints its own CPU time (`cpu_s`), and a run that fails exits non-zero.

## Results

Estimates from simulated sensitivities and device noise, schematics with estimated wire loads, at fine code 128. The plan's budget for the DCO is about -98 dBc/Hz at 1 MHz. These figures were made with the first try at the vbn filter in dco_dac (160 kOhm and 1.0 pF), which was taken out again because it drifted the loop deck. The DCOs of this release feed their tails from the DAC diode directly, and the model bench prints their estimate at each corner.

| Corner | Band | f (GHz) | L(1 MHz) (dBc/Hz) | ring | tail | bias | 1/f^3 corner (MHz) | sigma_T white (fs) |
|---|---|---|---|---|---|---|---|---|
| tt | hb | 3.190 | -75.5 | -85.7 | -90.2 | -76.1 | 2.9 | 471 |
| tt | lb | 1.987 | -79.8 | -88.8 | -92.0 | -80.7 | 2.4 | 624 |
| slow | hb | 3.249 | -78.7 | -87.8 | -91.2 | -79.6 | 2.4 | 339 |
| slow | lb | 1.993 | -81.9 | -90.8 | -93.9 | -82.9 | 2.4 | 489 |
| fast | hb | 3.504 | -75.2 | -84.0 | -89.0 | -76.1 | 2.6 | 442 |
| fast | lb | 2.067 | -80.2 | -88.2 | -92.5 | -81.2 | 2.4 | 567 |

| Corner | TDC stage (fs) | CKR replica (fs) | refbuf (fs) | divider (fs) | bench CPU (s) |
|---|---|---|---|---|---|
| tt | 39 | 208 | 498 | 119 | 149 |
| slow | 72 | 341 | 704 | 213 | 181 |
| fast | 25 | 124 | 327 | 75 | 293 |

The high band at fast cannot reach 3.2 GHz (its slowest code runs at 3.50 GHz), so the low band serves there. The bench CPU at fast is over its 4-minute aim: one frozen operating point of the high band in sixteen takes about 80 s of gmin and then source stepping.

## Findings

- With the filter tried, the DCO missed the budget by about 22 dB at 3.2 GHz, and the bias share was the largest. Most of it was the thermal noise of the vbn filter resistor, which the filter passes below its corner near 1 MHz and the 50:1 tail mirror turns into tail current. The DAC diode's and the bias cell's mirror flicker came next. A larger filter capacitor (a corner well below the loop bandwidth), a smaller tail mirror ratio or a degenerated tail would cut it.
- Integrating 2 L(f) of the typical high band from 1 to 50 MHz, where the loop no longer suppresses the DCO, gives about 9 ps rms at 3.2 GHz before the loop's peaking and the other sources. The jitter row (12 ps) is therefore at risk until the bias share comes down.
- The ring devices alone give about -86 dBc/Hz at 3.2 GHz, mostly the pair transistors' collector shot noise and the load resistors. At 5 mW that is a figure of merit of about -149 dBc/Hz, while -98 dBc/Hz would need about -161, so the budget's DCO line needs revisiting as well.
- The latch tail's static sensitivity is five times the main tail's and of the opposite sign, so noise on lbias (fine DAC) moves the frequency strongly.
- The refbuf figure is dominated by its Schmitt input on the slow 100 MHz sine. A square reference with fast edges would cut it.
