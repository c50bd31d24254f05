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

The dco bench takes about 18 minutes, so the DCO is run at the crossings by dco_ends (benches/dco_ends.py). It uses the dco bench's deck at coarse 0 and 31 with fine 0 and 255, reaching coarse 31 in steps of four codes, and prints the range ends and the overlap. Like the dco bench, it feeds the DCO from the bias cell at the crossing.

## Results

Schematics with their estimated wire loads, one `signoff sim mk/crossings.toml BENCH --corner CROSSING` each. Limits are the rows of signoff/adpll.toml.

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
| prescaler | fast_hot_low | quiet_toggles 0, fmax_errors 12 (right at 5.3 GHz, one input cycle a period at 1.2 GHz) | no | prescaler_quiet, prescaler_fmax |
| prescaler | slow_fast_passives | quiet_toggles 0, fmax_errors 12 (right at 4.7 GHz, two input cycles a period at 1.2 GHz) | no | prescaler_quiet, prescaler_fmax |
| prescaler | fast_slow_passives | quiet_toggles 0, fmax_errors 0 at 4.7 and 1.2 GHz | yes | prescaler_quiet, prescaler_fmax |
| divider | slow_cold | ratio_errors 0, restart_errors 0, div_high_ns 3.545 | yes | divider |
| divider | fast_hot_low | ratio_errors 6, restart_errors 12, div_high_ns 1.79 | no | divider |
| divider | slow_fast_passives | ratio_errors 2, restart_errors 8, div_high_ns 2.942 | no | divider |
| divider | fast_slow_passives | ratio_errors 0, restart_errors 0, div_high_ns 3.514 | yes | divider |
| fcount | every crossing | sum_error 0 (401 counted) and fast_sum_error 0 (176 counted) | yes | fcount, fcount_fast |
| refbuf | slow_cold | edge_ps 38.07, hysteresis 422 mV | yes | refbuf |
| refbuf | fast_hot_low | edge_ps 30.14, hysteresis 212 mV | yes | refbuf |
| refbuf | slow_fast_passives | edge_ps 41.05, hysteresis 285 mV | yes | refbuf |
| refbuf | fast_slow_passives | edge_ps 23.95, hysteresis 289 mV | yes | refbuf |
| TDC with refdtc | every crossing | not run | | tdc |

## Findings

- The prescaler miscounts at its low input frequencies at fast_hot_low and slow_fast_passives, the two crossings with fast resistors at 1.14 V. The bias unit is then 29 uA, so every latch tail carries about 45% more than at tt. At 1.2 GHz the prescaler gave one or two input cycles a period instead of four or five, and in the divider bench the ratios at 2.0 and 2.1 GHz (slow_fast_passives) and six of the 13 ratios (fast_hot_low) came out wrong, with the first edge after restart wrong in 8 and 12 cases. Both crossings count right at their top frequency. The bench inputs have edges of a quarter period, so at low frequencies the clock pairs of master and slave conduct together for longer. A race of the data through a flip-flop in that window is the likely cause, but it has not been traced in the waveforms. The low band reaches down to 1.73 and 1.79 GHz there, so this case is inside the operating range. It is not mended. A tail reference that does not follow the resistor corner, or a limiting stage ahead of the clock gates, are the candidates.
- At slow_fast_passives the divider bench could not start either way, because the supply ramp gave no result and the operating point with the bias held failed. The bench now falls back to the start from rest (Feedback divider, section Benches), which ran there.
- The dco_ends deck first sized its coarse-31 run from the coarse-0 period, and a run of 14 periods of the faster code held only 6 settled cycles of the slower one. It now steps through the coarse codes four at a time.
- The bias unit spans 14.1 to 29.1 uA over the crossings, against 17.4 to 23.7 uA over the corners. The output buffer's swing is lowest at slow_cold (264 mV against 250), and every figure that follows the tail current moves with it.
- The TDC was not run at the crossings, because its bench takes 11 to 18 minutes a run and the runs went to the slow-corner step. The refbuf figures are from the fingered refbuf, driving the refdtc of the second attempt in TDC and reference buffer, section Step at the slow corner, whose units are 1.8 times larger than the design's.
- The DCO rows are from the DCO cells with the vbn filter, fed from the bias cell. prescaler_fmax took its crossing tops (4.0, 5.3, 4.7 and 4.7 GHz) from a first dco_ends run on the first-cut DCO cells with an ideal 20 uA, which reached 5.12 GHz at fast_hot_low. The present high band reaches 5.48 GHz there, above the 5.3 GHz that was run.
