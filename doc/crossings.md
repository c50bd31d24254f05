# Crossings

The three corners of the specification move process, supply and temperature together: slow is ss at 1.14 V (vcc 1.425 V) and 125 C, and fast is ff at 1.26 V (vcc 1.575 V) and -40 C, each with the resistor, capacitor and HBT sections of the same side. The specification's ranges also allow the combinations in between. We run each block's shortest bench once at four of them, outside CI, to find a block that only works because the corners move together.

| Crossing | MOS | HBT | Resistors and capacitors | vdd | vcc | Temperature |
|---|---|---|---|---|---|---|
| slow_cold | ss | wcs | wcs | 1.14 V | 1.425 V | -40 C |
| fast_hot_low | ff | bcs | bcs | 1.14 V | 1.425 V | 125 C |
| slow_fast_passives | ss | wcs | bcs | 1.14 V | 1.425 V | 125 C |
| fast_slow_passives | ff | bcs | wcs | 1.26 V | 1.575 V | -40 C |

The last two set the passives against the transistors. They keep the supply and temperature of the corner whose transistors they use.

## Running them

mk/crossings.toml is a signoff configuration that includes signoff/adpll.toml and adds the four crossings as corners, and the dco_ends bench. It lives outside signoff/ so that CI does not run it. `make crossings` runs every bench at every crossing with `signoff sim`, one run at a time, and leaves the log and run folder of each in build/crossings/. It fails when any run misses a row or stops. CROSSING_BENCHES and CROSSING_CORNERS narrow it, for example `make crossings CROSSING_BENCHES=refbuf CROSSING_CORNERS=slow_cold`.

mk/crossings.toml sets patience = 2, so a bench there may run for 60 minutes instead of 30, because the tdc bench at slow_cold stopped at the 30-minute limit in its fine sweep.

The DCO is run at the crossings by the shorter dco_ends bench (benches/dco_ends.py). It runs the dco bench's deck one point a run, each from its own operating point, at coarse 0 and 31 with fine 0 and 255, reaching coarse 31 in steps of four codes, and prints the range ends and the overlap. Like the dco bench, it feeds the DCO from the bias cell at the crossing.

## Results

Schematics with their estimated wire loads, one `signoff sim mk/crossings.toml BENCH --corner CROSSING` each. Limits are the rows of signoff/adpll.toml. The prescaler and divider rows are from the branch run of 9610eec, with the 15 um hold-side clock device (section Prescaler with fast resistors at 125 C).

| Block | Crossing | Figure | Met | Run |
|---|---|---|---|---|
| bias | slow_cold | unit 14.06 uA, settle_ns 292 | yes | bias |
| bias | fast_hot_low | unit 29.12 uA, settle_ns 280 | yes | bias |
| bias | slow_fast_passives | unit 28.66 uA, settle_ns 301.5 | yes | bias |
| bias | fast_slow_passives | unit 14.35 uA, settle_ns 254.5 | yes | bias |
| outbuf, dcomux | slow_cold | out_swing_mv 264.3, mux_swing_mv 261.5 | yes | outbuf |
| outbuf, dcomux | fast_hot_low | out_swing_mv 477.6, mux_swing_mv 454.0 | yes | outbuf |
| outbuf, dcomux | slow_fast_passives | out_swing_mv 472.1, mux_swing_mv 424.4 | yes | outbuf |
| outbuf, dcomux | fast_slow_passives | out_swing_mv 283.5, mux_swing_mv 286.5 | yes | outbuf |
| DCO | slow_cold | 1.205 to 3.742 GHz, overlap 237 MHz | yes | dco_ends |
| DCO | fast_hot_low | 1.792 to 5.482 GHz, overlap 304 MHz | yes | dco_ends |
| DCO | slow_fast_passives | 1.727 to 4.782 GHz, overlap 218 MHz | yes | dco_ends |
| DCO | fast_slow_passives | 1.229 to 4.376 GHz, overlap 373 MHz | yes | dco_ends |
| prescaler | slow_cold | quiet_toggles 0, fmax_errors 0 at 4.0 and 1.2 GHz | yes | prescaler_quiet, prescaler_fmax |
| prescaler | fast_hot_low | quiet_toggles 0, fmax_errors 0 at 5.65 and 1.2 GHz | yes | prescaler_quiet, prescaler_fmax |
| prescaler | slow_fast_passives | quiet_toggles 0, fmax_errors 0 at 4.93 and 1.2 GHz | yes | prescaler_quiet, prescaler_fmax |
| prescaler | fast_slow_passives | quiet_toggles 0, fmax_errors 0 at 4.7 and 1.2 GHz | yes | prescaler_quiet, prescaler_fmax |
| divider | slow_cold | ratio_errors 0, restart_errors 0, div_high_ns 3.545 | yes | divider |
| divider | fast_hot_low | ratio_errors 0, restart_errors 0, div_high_ns 3.524 | yes | divider |
| divider | slow_fast_passives | ratio_errors 0, restart_errors 0, div_high_ns 3.547 | yes | divider |
| divider | fast_slow_passives | ratio_errors 0, restart_errors 0, div_high_ns 3.514 | yes | divider |
| fcount | every crossing | sum_error 0 (401 counted) and fast_sum_error 0 (176 counted) | yes | fcount, fcount_fast |
| refbuf | slow_cold | edge_ps 38.07, hysteresis 422 mV | yes | refbuf |
| refbuf | fast_hot_low | edge_ps 30.14, hysteresis 212 mV | yes | refbuf |
| refbuf | slow_fast_passives | edge_ps 41.05, hysteresis 285 mV | yes | refbuf |
| refbuf | fast_slow_passives | edge_ps 23.95, hysteresis 289 mV | yes | refbuf |
| TDC with refdtc | every crossing | see the TDC table | | tdc |

The prescaler_fmax crossing tops of 4.0, 5.3, 4.7 and 4.7 GHz were taken from a first dco_ends run on the first-cut DCO cells with an ideal 20 uA, which reached 5.12 GHz at fast_hot_low. The present high band reaches 5.482 GHz there, and the bench's top for that crossing must be 5.65 GHz to keep the 3% margin. The bench now takes 5.65 GHz there (a top of benches/prescaler_fmax.py that judges no row of CI), and it was run once at that top, on the same cells and header as the crossing. It counted 4 and 5 input cycles in each of the 12 periods at 5.65 GHz, and the 1.2 GHz runs gave the same 12 errors as before (10 um hold side). At slow_fast_passives the high band reaches 4.782 GHz, above the bench's former 4.7 GHz, so that top is now 4.93 GHz. Run once in the same way, the prescaler counted right at 4.93 GHz, and the 1.2 GHz runs again gave 12 errors (10 um hold side). The tops at slow_cold and fast_slow_passives still lie above the DCO's reach (3.742 and 4.376 GHz).

### TDC

The tdc bench at each crossing. The judged rows are tdc_step (15 to 40 ps), tdc_monotonic, dtc_step (15%), dtc_monotonic and dtc_span (at least 1.75 LSB). The other figures are printed for the model and are not judged.

| Figure | slow_cold | fast_hot_low | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|
| step_ps | 46.86 (coarse sweep, no) | 32.47 | 49.2 (no) | 26.22 |
| code_at_zero | 16 (coarse sweep) | 16 | 15 | 15 |
| dnl_max_lsb | 0.646 (coarse sweep) | 0.519 | 0.615 | 0.426 |
| dnl_lock_max_lsb | not run | 0.503 | 0.352 | 0.336 |
| dnl_lock_resolution_lsb | not run | 0.117 | 0.078 | 0.116 |
| monotonic_errors | 0 (coarse sweep only) | 0 | 0 | 0 |
| tdc_current_ma | 0.180 (coarse sweep) | 0.190 | 0.177 | 0.210 |
| ring32_mhz | not run | 400.9 | 263.0 | 499.8 |
| ring16_mhz | not run | 638.3 | 417.3 | 795.7 |
| dtc_step_ps | not run | 4.014 | 5.947 | 3.218 |
| dtc_step_lsb | not run | 0.1236 | 0.1209 | 0.1227 |
| dtc_step_error_pct | not run | 7.96 | 7.18 | 6.69 |
| dtc_monotonic_errors | not run | 0 | 0 | 0 |
| dtc_span_steps | not run | 1.978 | 1.934 | 1.963 |
| Rows met | step missed, others not measured | all | all but step | all |
| Wall time (min) | 30, stopped | 10 | 12.5 | 12 |

At slow_cold the bench stopped at the 30-minute limit of signoff sim, in its fine sweep, after a coarse sweep of 26 minutes. signoff sim recorded no figure, and every row of the bench is unmeasured there. The slow_cold column holds what the bench's own sweep reader (read_sweep in benches/tdc.py, with tdc_measure's step, code_at_zero, dnl and monotonic_errors) gives from that coarse sweep's output: 46.86 ps is over the specification's 40 ps, as at slow (49.8 ps), and the coarse sweep had no code reversal. The wall times are on a shared machine running about 15 simulations at once. Run again with the 60-minute limit of mk/crossings.toml (`signoff sim mk/crossings.toml tdc --corner slow_cold`, on a machine running about nine simulations at once), the bench took 39 minutes for the coarse sweep and 14 for the fine sweep, and was stopped in its last ring run, so signoff again recorded no figure. The fine sweep's bins around the lock code (codes 11 to 26, written by the bench before it stopped) average 47.0 ps at a resolution of 15.9 ps, the same miss of the 40 ps limit as the coarse sweep, and the refdtc fit there gave 5.49 to 5.67 ps a step, monotonic over all 16 codes, a span of 1.79 of those bins.

## Prescaler with fast resistors at 125 C

With a 10 um hold-side clock device, as wide as the track side, the prescaler miscounted at 1.2 GHz with the bench's 250 mV input at fast_hot_low and slow_fast_passives. We traced it with a smaller deck, and the cause is that the master latch cannot hold while the slave tracks. In the slave's phase the clock pairs see only 85 to 100 mV of gate difference, because the 125 mV offset between the master and slave gates takes half of the 225 mV that a 250 mV input puts on the gates. At 125 C the HBT regeneration pair of the master no longer holds against its data pair with that split, so the master follows the slave and the flip-flop loop rings for as long as the slave's phase lasts.

The deck is one flip-flop of the prescaler (xm2 and xs2, two div_latch cells) wired as a divide-by-two, with div_bias and the bias cell, the prescaler's wire loads, and 60 fF on each clock gate net for the gates of the four other latches. The converter is left out. It starts with the power-up from rest of prescaler_quiet, runs the clock and settings of prescaler_fmax (250 mV, quarter-period edges, 1.2 GHz), and counts the input cycles between rising crossings of q2 - q2b. It fails where the prescaler fails and counts right where the prescaler counts right:

| Corner | Cycles per output period (6 periods) |
|---|---|
| tt, slow, fast | 2 in every period |
| slow_fast_passives | 0, 1, 1, 0, 1, 1 |
| fast_hot_low | 0, 1, 0, 1, 0, 1 |

In the failing deck at fast_hot_low, m2 - m2b falls from +0.34 V to 0 within about 60 ps of the clock crossing into the slave's phase, and q2 - q2b then swings between +0.24 and -0.31 V about every 100 ps until the master's phase returns. The ckp - ckn difference peaks at +0.085 to +0.102 V at tt, slow, fast and the two crossings, so the drive in the slave's phase is about the same everywhere, and the corner decides whether it is enough.

We varied one thing at a time in the divide-by-two at fast_hot_low, 1.2 GHz and 250 mV:

| Change | Result |
|---|---|
| Unit current from an ideal source, 14, 20, 23, 26 or 29 uA (latch swing 0.22 V at 20 uA) | fails at every value |
| Gate offset (R4) at 0.3, 0.5, 0.7 and 1.3 times its length | fails at every value |
| Mean of ckp moved from 0.71 V to 0.59, 0.65 or 0.77 V (R3 and R5) | fails |
| Gate feed resistors R1 and R2 at 2 and 4 times their length | fails |
| Clock devices of both pairs 20 um instead of 10 um | fails |
| Input edges of 6% of the period instead of 25% | fails |
| 1.8 GHz input | fails (1 in every period) |
| 2.4 GHz input | 2 in every period |
| Input swing 280, 300 or 350 mV | 2 in every period |
| Hold-side clock device (M2 of div_latch) 15 or 20 um, track side 10 um | 2 in every period |
| vdd 1.2 V and vcc 1.5 V | fails |
| HBT section wcs | fails |
| Resistor section wcs | 1 in five of six periods |
| Whole deck at 27 C, otherwise fast_hot_low | 2 in every period |
| 27 C, ideal 29 uA, HBTs alone heated to 125 C (dtemp = 98) | 1 in every period |
| 27 C, ideal 29 uA, resistors alone heated to 125 C (trise = 98) | 2 in every period |

The level shifter is not in the deck, so the failure does not need it. The latch swing, the tail current, the overlap of the clock pairs through slow edges and the gate bias each leave the failure in place. The HBTs at 125 C and the clock drive in the slave's phase decide it. The resistor corner takes away the last of the margin at slow, and at fast_hot_low the divide-by-two fails even with wcs resistors. At slow (wcs), which counts right, the divide-by-two fails when the gate feed resistors or the latch loads alone are shortened to the bcs sheet resistance. A copy of slow with bcs resistors fails in every period, and one with bcs capacitors miscounts the first two of six periods. A run with the MOS devices alone heated stopped on an ngspice error and gave no result. At tt the divide-by-two fails at 200 mV of input, so the nominal margin is also less than 50 mV.

No change in div_bias mends it. The offset must stay at about 120 mV or more to keep the prescaler quiet (Feedback divider, section Prescaler), the gates already receive 96% of the input swing, and neither the common mode, the feed resistors nor the tail reference moves the result. div_bias is unchanged.

The mend is in the latch. The hold-side clock device (M2 of div_latch and div_latch_or) is now 15 um wide, and the track side stays at 10 um. With the same gate difference in the slave's phase, the wider hold side takes more of the master's tail for its regeneration pair, so the master keeps its state while the slave tracks. In the divide-by-two above, hold sides of 15 and 20 um both counted 2 in every period at fast_hot_low. With every clock device at 20 um it still failed, so it is the split between the two sides that counts.

With the 15 um hold side every prescaler and divider row is met at the three corners and the four crossings (branch run of 9610eec, one `signoff sim` a bench and corner). The Results table above holds the four crossings. The prescaler benches at the corners and the two crossings that failed before gave:

| Bench | Corner | Result |
|---|---|---|
| prescaler_fmax | tt | fmax_errors 0 at 5.2 and 1.2 GHz, 2.361 mA |
| prescaler_fmax | slow | fmax_errors 0 at 3.4 and 1.2 GHz, 2.699 mA |
| prescaler_fmax | fast | fmax_errors 0 at 6.0 and 1.2 GHz, 2.178 mA |
| prescaler_fmax | fast_hot_low | fmax_errors 0 at 5.65 and 1.2 GHz, 3.719 mA |
| prescaler_fmax | slow_fast_passives | fmax_errors 0 at 4.93 and 1.2 GHz, 3.248 mA |
| prescaler_quiet | tt, slow, fast | quiet_toggles 0, clock_offset_mv 130.5, 122.3, 139.0 |
| prescaler_quiet | fast_hot_low, slow_fast_passives | quiet_toggles 0, clock_offset_mv 123.7 |
| divider | fast_hot_low | ratio_errors 0, restart_errors 0, div_high_ns 3.524, div_delay_ps 508.1 |
| divider | slow_fast_passives | ratio_errors 0, restart_errors 0, div_high_ns 3.547, div_delay_ps 749.0 |

The divider at tt, slow and fast and the planted prescaler fault are in Feedback divider, section Results. The divider's delay rose by 11 to 13 ps at the corners, which the model and loop benches take up through their own divider fit at 3.2 GHz. At slow_cold it rose from 829.3 to 835.5 ps and its spread over the ratios from 22.46 to 27.54 ps (the divider bench on ce3a3ed and 9610eec).

A larger input would also have mended it. The dcomux swing follows the PTAT unit current and is 424 to 454 mV at these two crossings, while the benches drive the prescaler with 250 mV at every corner, the least the dcomux gives anywhere. The divide-by-two counts right from 280 mV, and the whole prescaler with the 10 um hold side counted 4 and 5 in every period at 1.2 GHz with 454 mV at fast_hot_low and 424 mV at slow_fast_passives (the prescaler_fmax deck with only the input swing changed). The benches keep 250 mV, so the latch carries the margin.

## Findings

- The prescaler miscounted at its low input frequencies at fast_hot_low and slow_fast_passives, the two crossings with fast resistors at 125 C. At 1.2 GHz it gave one or two input cycles a period instead of four or five, and in the divider bench the ratios at 2.0 and 2.1 GHz (slow_fast_passives) and six of the 13 ratios (fast_hot_low) came out wrong, with the first edge after restart wrong in 8 and 12 cases. The low band reaches down to 1.73 and 1.79 GHz there, so the case is inside the operating range for the 250 mV input of the benches. The master latch lost its state in the slave's clock phase. A 15 um hold-side clock device in div_latch and div_latch_or mends it, and every prescaler and divider row is now met at the four crossings (section Prescaler with fast resistors at 125 C, branch run of 9610eec).
- At slow_fast_passives the divider bench could not start either way, because the supply ramp gave no result and the operating point with the bias held failed. The bench now falls back to the start from rest (Feedback divider, section Benches), which ran there.
- The dco_ends deck first sized its coarse-31 run from the coarse-0 period, and a run of 14 periods of the faster code held only 6 settled cycles of the slower one. It now steps through the coarse codes four at a time.
- The bias unit spans 14.1 to 29.1 uA over the crossings, against 17.4 to 23.7 uA over the corners. The output buffer's swing is lowest at slow_cold (264 mV against 250), and every figure that follows the tail current moves with it.
- The TDC step is over the specification's 40 ps at the two crossings with ss transistors (46.86 ps at slow_cold from the coarse sweep, 49.2 ps at slow_fast_passives), as at slow, where tdc_step is already pending. Every other TDC and refdtc row is met where it was measured. The TDC figures are from the present schematics. The refbuf figures in the table above are from the fingered refbuf, driving the refdtc of the second attempt in TDC and reference buffer, section Step at the slow corner, whose units are 1.8 times larger than the design's.
- The DCO rows are from the DCO cells with the vbn filter, fed from the bias cell.
