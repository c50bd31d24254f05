# resband-adpll

An integer-N all-digital PLL for IHP SG13G2. It multiplies a 100 MHz reference by N = 20 to 32 and gives 2.0 to 3.2 GHz on a differential CML output into 100 fF a side. Two banded three-stage npn13G2 CML ring DCOs share the range, and only the selected one is powered. A CML 4/5 prescaler with TSPC program and swallow counters divides the DCO, a CMOS delay-line TDC with sense-amplifier flops compares the divider edge with the reference, and a SystemVerilog PI filter with a first-order sigma-delta on the fine code closes the loop. The logic is clocked by CKR, the reference delayed through the TDC's replica line.

```
REF --> refbuf --> refdtc --+--> TDC (32 stages, SA flops) --> therm[31:0] --> adpll_ctrl (PI + sigma-delta,
            dither[3:0] ^   |        ^ div            CKR --> logic               AFC, trim, sequencer,
                            |        |                                           lock detect, APB registers)
  bias (PTAT) ---------------+        |                                               | fine, coarse, sel, en
      20 uA units                     +-- counters (TSPC, P and S) <-- prescaler 4/5 <--+-- dcomux <-- dco_lb
                                              pout --> fcount (two-phase)              |         <-- dco_hb
                                                                                       +--> outbuf --> OUTP/OUTN
```

This release has every analog block as a transistor-level schematic with estimated wire loads, the whole logic in SystemVerilog (start-up sequencer, dual-oscillator calibration, gain trim, lock detection, the dithered PI filter and an APB3 register block generated from SystemRDL), and the edge-by-edge Python model that drives that logic in Icarus through cocotb. The C bring-up code, the OpenROAD flow and the drawn high-band DCO follow in later releases, and every row that waits on them is listed in `signoff/pending`.

Calibration searches the five coarse bits of each DCO in turn with the two-phase frequency counter, keeps a minimum-error register for each and chooses the DCO with the smaller error, a tie going to the low band (after J. Zhou et al., "A Dual-Mode VCO based Low-Power Synthesizer with Optimized Automatic Frequency Calibration for Software-Defined Radio", IEEE, 2011, sections III.A and III.B on the AFC and the multi-phase counter). Every count runs with restart high and S = 0, so the prescaler divides by 4, and the real S is loaded with the restart that closes the loop. The trim then counts the chosen DCO at L - 64 and L + 64 around the predicted lock code L and the TDC ring at 32 and 16 stages, and sets Kp and Ki for a loop gain of 0.042. In lock refdtc delays the reference by d t_res/8, with d from a 15-bit LFSR, and the filter subtracts the same amount from the TDC error, so the detector stays linear below one step.

## Results

The figures below were made by `signoff run signoff/adpll.toml` in the `.ci/run` of commit 84acfa0 on a clean clone with an empty HOME, on an 8-core machine that runs the benches about twice as slowly as the one of the earlier CI runs (section CI time), except where the last column names another run. The block benches that this commit did not change gave the figures of the CI run of e4cf5ed, and the dco bench, whose bank codes are now stepped inside one transient, gave them within 0.25 MHz. Transistor figures are from the schematics with estimated wire loads (no extracted layout yet). Model figures are from the edge-by-edge model with the RTL in Icarus, its parameters fitted to the transistor blocks at the same corner in the same run; jitter is an estimate from simulated sensitivities and device noise, with an ideal reference. Each CI run repeats every bench and leaves its table in `build/signoff/adpll/spec/table.md`.

| Row | Limit | tt | slow | fast | Bench, source |
|---|---|---|---|---|---|
| range_low (lowest low-band frequency) | <= 2.0 GHz | 1.453 | 1.181 | 1.825 | dco, schematic |
| range_high (highest high-band frequency) | >= 3.2 GHz | 4.606 | 3.609 | 5.921 | dco, schematic |
| band_overlap | >= 100 MHz | 309 | 227 | 403 | dco, schematic |
| band_coverage (least coarse-code overlap) | >= 0 MHz | 193 | 147 | 270 | dco, schematic |
| band_overlap_mismatch (5 samples at tt) | >= 100 MHz | 280.0, 300.3, 308.8, 299.2, 300.6 | | | dco_range, schematic, branch run of afa7601 |
| band_coverage_mismatch (5 samples at tt) | >= 0 MHz | 173.7, 193.8, 192.8, 187.2, 186.5 | | | dco_range, schematic, branch run of afa7601 |
| lock_time (worst of 13 ratios) | <= 20 us | 14.69 | 13.57 | 15.73 | model, with each DCO's measured frequency after enable and the TDC's measured lock taps, signoff sims of d045c01 |
| bandwidth (farthest from 1 MHz, every ratio) | 0.75 to 1.25 MHz | 1.068 | 1.121 | 1.088 | model, with the segmented DAC's measured cell steps, signoff sims of d045c01 |
| phase_margin (least, every ratio) | >= 50 deg | 61.8 | 61.9 | 61.8 | model, signoff sims of d045c01 |
| jitter, 10 kHz to 50 MHz at 3.2 GHz | <= 12 ps (stretch 9) | 9.43 | 7.96 | 10.24 (stretch missed) | model, estimate, signoff sims of d045c01 |
| jitter_mismatch (5 samples at tt) | <= 12 ps | 9.27, 9.58, 9.01, 9.34, 9.58 | | | jitter bench (model), estimate, CI run of 4cdb656 |
| lock_typical, lock | locked | 1 | 1 | 1 | loop (two-run form), schematic, CI run of f234008 |
| power (analog, in lock at 3.2 GHz) | <= 23 mW | 13.44 | 14.24 | 12.74 | loop run b, schematic, CI run of f234008 |
| reference_spur (noiseless run b, three cycles in lock) | <= -35 dBc | -66.1 | -54.7 | -63.2 | loop run b, schematic, CI run of f234008 |
| model_agreement | <= 20% | 7.5 | 18.6 | 13.3 | loop run b against the model's World, signoff sims of d045c01 |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | logic, RTL around the model |
| flow_setup, flow_hold, flow_route, logic_power | | not built | | | flow |

The model bench fits every block at its corner, the rise and fall of each kind of fine DAC cell among them (one run a band in dco_step's deck that moves each kind alone near fine 104, 128 and 152, adpll/fine_step.py), and then runs calibration from its start at all 13 ratios. It also reads each band's DCO 0.5, 3 and 15 us after its enable, at that coarse code and fine 128, with the ring held at its balanced point between reads and the bias cell in the deck, and the model raises the DCO's frequency from its table along the exponential through those reads from every enable of the band on (adpll/dco_rise.py), because the logic enables the chosen DCO again at CAL_HB and SELECT. At tt the low band is chosen from N = 20 to 27 and the high band from N = 28 to 32 (coarse 19, fine 142 at N = 32, Kp 179 in 2^-10 steps). At slow the high band serves N = 32 at coarse 2 (Kp 274), and at fast calibration chooses the low band at N = 32 (coarse 4, fine 148, Kp 107), because the high band starts at 3.29 GHz there. Bandwidth and phase margin are measured at all 13 ratios after trim, with the dither on. After lock, one record of 8,192 cycles carries eleven reference tones of a fifth of a step each, and a second record eleven tones injected at the detector. Each tone sits on a whole number of periods of its record, clear of the others' harmonics and third-order products, and a quiet twin run with the same noise and no tones is subtracted, because the loop's own wander (about 20 ps rms) otherwise swamps the tones. On a linear loop of known gain the shared records give the -3 dB point and the margin of one tone a record within 2% (tests/test_loop_analysis.py). At N = 32 the tones are also run at half a step each, and gave 0.972 MHz and 63.6 deg at tt against 1.033 MHz and 61.2 deg (CI run of 84acfa0). A response that never falls 3 dB within the grid is printed as the grid's end, a bound outside the row's range, and a ratio whose loop gain never crosses unity gives no margin, so pm_deg is then not printed and the row fails.

On the binary DAC of the CI run of 84acfa0 the model summed the measured excess phase of every bit that a code change toggled. A step that carried into a higher bit lagged by a few ps more when the code rose than it led when the code fell, so the loop gain that a small tone sees depends on how often the sigma-delta carries. With the steps taken as instant the bandwidth read 1.062, 0.945 and 1.029 MHz (CI run of 8bb216e). With the measured steps and every ratio measured, most ratios read 0.79 to 1.18 MHz, but at tt N = 27 and N = 30 read 1.295 and 1.512 MHz (both locked near fine 136), and at fast N = 28 and 32 read 0.742 and 1.407 MHz. At fast N = 31 locks at fine 127.9 on the 127/128 carry, and its closed loop stays within 3 dB of unity up to 4.5 MHz while its loop gain stays above unity up to 3 MHz. So the bandwidth row misses at tt and fast and the phase margin at fast, both listed with design review findings 19 and 21 (CI run of 84acfa0). At slow every ratio lies within 0.780 to 1.177 MHz, but single ratios scatter by about 5% with the loop's noise (0.728 MHz at N = 20 in a branch run of 8771409, and at tt N = 30 read 1.472 MHz in the CI run of 7450da5, whose DCO fits took the bias cell itself). The jitter is almost all the DCO's estimated phase noise (8.75, 7.85 and 8.46 ps), from -84.6, -86.1 and -83.7 dBc/Hz at 1 MHz with 1/f^3 corners of 0.42 to 0.52 MHz (doc/noise.md, CI run of 84acfa0). With the dither stopped the bandwidth reads 1.53, 2.58 and 1.69 MHz (bw_nodither_mhz, CI run of e4cf5ed), and 1.41, 2.44 and 1.48 MHz at tt, slow and fast in the CI run of 84acfa0. Those tones keep one record each, because ten tones in one record would dither the detector themselves. Mismatch samples rerun their bench whole, so the sampled rows read short benches of their own. The jitter bench fits what calibration at N = 32 and the jitter case need (the high band in full, the low band at fine 128), estimates the noise at the chosen codes and runs the 1 ms jitter case with every source. With no mismatch it gave 9.01 ps at tt (branch run of 54f7b5b), as the model bench did with the same fits. The DAC's step response upsets two samples. Sample 3 locks at fine 111.2 beside the 111/112 carry and reaches 12.05 ps. Sample 4 locks at fine 127.7 on the 127/128 carry, where a step up loses about 16.7 ps and a step down about 12.1 ps of phase, and read 14.84 ps with no device noise at all (branch run of afa7601) and 15.49 ps with it (CI runs of 7450da5 and 84acfa0). The dco_range bench sweeps both bands' coarse codes at fine 0 and 255 in runs of eight codes, stepping the code inside one transient, and agrees with the dco bench's table within 0.06 % at tt. Its figures at slow and fast (225.7 and 401.8 MHz of overlap, 147.0 and 270.0 MHz of coverage, branch runs of afa7601) are within 1.3 MHz of the dco bench's. The model runs 4,800 to 7,500 reference cycles a second with the RTL in cocotb on a machine about twice as slow as the one of the CI run of e4cf5ed, where the model bench took 17.3, 19.0 and 21.6 CPU minutes at tt, slow and fast beside other runs (CI run of 84acfa0).

The loop bench fits both DCOs at fine 128 from the runs of their whole tables, lets the RTL's calibration in the model choose the band and coarse code at N = 32 (adpll/afc_choice.py), and then fits only the chosen band's fine curve and cell steps, the latter at the chosen coarse code, so its calibration runs on the same table as a whole fit and takes the band, coarse code and gains from it. The whole deck's DCO runs 0.35 to 2% faster than the lone DCO of the table at the same code, so the aim run's measured DCO period sets run b's fine code (126 at tt, 59 at slow, 115 on the low band at fast). Run b's logic runs the trim's gains as they are (kp and ki of 179 at tt, in the filter's 2^-10 and 2^-16 fine LSB) and puts its dither out to refdtc, with the LFSR started from the state that 1,000 cycles of dither reach. It holds three reference cycles in lock, from which the reference spur is read, and then every reference edge comes 8 TDC steps early, so the divider is late and the code must rise (across the DAC's 127/128 carry in the runs of e15a68b, from fine 105 at tt in the CI run of f234008). At tt the divider phase sat at 9.7 to 14.4 ps in lock, jumped to 294.5 ps at the step and came back to 257.4 ps by the tenth cycle, the DCO period followed the code with 0.99 times the fitted KDCO, every divider period counted 32 DCO cycles and the spur in lock read -67.8 dBc (signoff sim of e15a68b at tt). The model's TDC takes each tap at its arrival in the fit's deck, offset by the lead at which the word gains its 16th (odd taps) or 17th one (even taps), both found by bisection to 0.5 ps in the same deck, because the flops take rising and falling taps at different offsets and the bins alternate between about 17 and 33 ps at fast. The loop bench prints the model's TDC ones against run b's in every cycle (model_tdc_ones_differ). The model's own World, started from run b's measured state and driving the same RTL in cocotb, differed from run b by 20.7% of its 46.4 ps correction there, and with the TDC's measured lock taps it differs by 7.5, 18.6 and 13.3 % at tt, slow and fast (signoff sims of d045c01, doc/failures.md). The run keeps its ten reference cycles and took 17,568 steps over 107.7 ns, against 17,631 steps over 108.3 ns before (branch runs of 62f1987 and ce3a3ed side by side, 55.9 and 54.3 ms a step). The corners have not been run with this form of run b. A full settling run on the whole transistor deck is estimated at 433 to 529 minutes at tt from run b's step time of 63 to 77 ms, and is not run (`make loop-full`).

Block figures of the project's own rows:

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| TDC step (ps) | 35.3 | 49.8 | 26.0 | tdc |
| TDC code with div and ref together | 16 | 16 | 15 | tdc |
| worst DNL near the lock code, tenth-of-a-bin sweep (LSB) | 0.47 | 0.50 | 0.34 | tdc |
| 32- and 16-stage ring (MHz) | 367, 583 | 258, 408 | 509, 813 | tdc |
| refdtc step (ps), error against t_res/8 (%) | 4.40, 4.6 | 6.09, 6.0 | 3.15, 7.7 | tdc |
| refdtc span (TDC steps), monotonic errors | 1.99, 0 | 1.96, 0 | 1.94, 0 | tdc |
| refbuf edge (ps) | 29.7 | 42.6 | 21.6 | refbuf |
| wrong divider ratios of 13, wrong first edges after restart | 0, 0 | 0, 0 | 0, 0 | divider |
| div high and low (ns) | 3.53, 3.70 | 3.55, 3.68 | 3.51, 3.71 | divider |
| divider delay (ps) | 588 | 770 | 466 | divider |
| prescaler current at vcc (mA) | 2.35 | 2.66 | 2.15 | divider |
| prescaler toggles with no input | 0 | 0 | 0 | prescaler_quiet |
| two-phase count of 200.5 periods (401 expected), error | 0 | 0 | 0 | fcount |
| two-phase count of the 2.2 GHz ring (176 expected), error | 0 | 0 | 0 | fcount_fast |
| bias settling (ns) | 278 | 325 | 241 | bias |
| output swing at 3.2 GHz into 100 fF (mV) | 356 | 454 | 289 | outbuf |
| least fine range (% of f) | 8.6 | 8.2 | 9.2 | dco |
| vbn short released after enable (ns), period change over ten cycles after it (%), drift (ps/us) | 169, 0.027, 13.9 | 186, 0.013, 1.69 | 158, 0.041, 21.1 | dco_start, CI run of f234008 |
| DCO frequency change from 0.5 to 15 us after enable, low and high band (%) | 0.075, 0.051 | 0.211, 0.173 | 0.025, -0.031 | model bench's transistor reads, CI run of f234008 |
| worst excess phase of a one-LSB fine step, low and high band (% of the step's own phase, at most 20; segmented DAC, CI run of f234008) | 12.8, 12.5 | 20.7, 20.7 (missed) | 15.1, 14.9 |  dco_step |

What misses its plan budget is listed in `signoff/pending` with its best figure: the TDC step at slow, the drift of the DCO after the vbn short is released (vbn swings by about 1.5 mV for about 300 ns after the short's slow release), the CML swing at slow, the fine DAC's curvature, and the segmented DAC's 63/64 boundary at slow (21.2 % and 20.9 % against 20). Run b's lock judgement and model_agreement are met at every corner (signoff sims of d045c01). With the segmented DAC the model's bandwidth, phase margin and jitter under mismatch are met at every corner and sample (CI run of 4b4ec08).

### Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and it must turn a passing row into a failing one.

| Fault | Slip | Row | Without, with the fault |
|---|---|---|---|
| prescaler_gate_offset_zero | the clock-pair gate feed of div_bias wired to vbn instead of vbp, so the 130 mV offset between master and slave is lost | prescaler_quiet | 0 toggles, and 1,033, 1,184 and 669 at tt, slow and fast (runs of a patched copy, doc/divider.md) |
| logic_tie_high_band | a tie between the two DCOs' minimum errors goes to the high band | logic_bench | 0 failures, and 2 (run of a patched copy) |

The circuit fault on a row of the model is written but has no entry. tests/faults/vbn_short_on_enable.patch labels the gate of the vbn filter's start-up short MSH en instead of short, so the 3 Mohm filter resistor stays bypassed and the bias noise reaches the tails. In a run of the faults alone with an entry (`signoff run --only faults` on a clone of 84acfa0) the jitter rose from 9.14 to 22.14 ps at tt and from 8.18 to 14.11 ps at slow, against 12, but at fast the model bench stopped, because the high band's fine-step fit found the period still moving (edges 0.055 ps rms off a line, against 0.05), and signoff counts a run that stops as an error, not a catch. The entry would also rerun the model bench at every corner, about 21 CPU minutes each, which that run did two corners at a time, so it would add about 40 minutes to CI (`signoff/pending`, fault_circuit_model). Two earlier candidates stay in `tests/faults/` without an entry too: fine_dac_msb_half moves the bandwidth, which already misses at tt and fast, and vbn_filter_cap_slip gave 12.59 ps at fast, 0.59 ps over the row.

## Sign-off

The project needs the `signoff` command, which is installed on the build machines and tested on its own. `signoff run signoff/adpll.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason. The locked limits are `signoff/adpll.limits.toml` and `signoff/dco_hb.limits.toml`, copied unchanged. The benches, cells and the project's own rows are in `signoff/adpll.toml` and `signoff/parts/`.

## Getting started

These commands do all the set-up on a fresh machine with the chip tools and the PDK under `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make cold-start` | calibrates and locks the model with the RTL at N = 32 at tt in a few seconds, from the block fits in `adpll/cold_start_tt.toml`, and prints each AFC count and decision, the chosen band and codes, the trimmed gains and the lock time (`make cold-start-params` fits the blocks again and rewrites that file, about 12 minutes) |
| `make test` | installs the Python packages, netlists the leaf cells and runs the unit tests (`python3 -m pytest -q tests`), the logic's cocotb cases among them |
| `make model-tt` | fits every block at the typical corner and runs the model with the RTL: calibration and lock at all 13 ratios, bandwidth, phase margin and jitter, with each ratio's chosen band, codes and gains in `build/model_tt/model.log` (about 25 minutes on one core) |
| `make loop` | runs the closed loop on transistors at the typical corner (`signoff sim signoff/adpll.toml loop --corner tt`), which prints `locked` |
| `make logic` | runs the self-checking logic bench around the model and the reset test in Icarus |
| `make regs` | regenerates the register block, the C header and the register table from `rtl/regs/adpll_regs.rdl` |
| `make crossings` | runs each block's shortest bench at the specification's crossings of process, supply, temperature and passives (`mk/crossings.toml`), outside CI, with the logs in `build/crossings/` |
| `make loop-full` | the full transistor settling run, outside CI (its estimated length is given under Results) |

CI runs `.ci/run`, which installs what it uses, builds everything from source, runs `make test`, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. It fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`. The last lines of the CI log give the wall time and the CPU time of the whole run.

## CI time

The `.ci/run` of commit 4cdb656 on a clean clone took 5,114 s (85.2 minutes) of wall time and 639.9 CPU minutes on the same 8-core machine, with make test 655 passed and 4 listed misses, and its verdict was SIGNOFF OPEN, every open row listed in `signoff/pending`. The TDC fit's bisection of the lock taps adds 10 to 12 runs of its deck to every fit of the model, loop and jitter benches (185 to 280 CPU s a fit against about 24 s), eleven fits in all. Its loop bench read model_agreement 7.5, 18.6 and 13.3 % and printed the model's TDC ones against run b's, which differ in 4, 4 and 1 of the ten cycles at tt, slow and fast; at slow the model reads one more one than run b in the three lock cycles. The `.ci/run` of commit f234008 on a clean clone took 3,952 s (65.9 minutes) of wall time and 500.7 CPU minutes on the same 8-core machine, with make test 647 passed and 4 listed misses. Its verdict was SIGNOFF FAIL, because model_agreement missed at fast (24.7 %) without a pending row and lock at fast was met under its pending row. The next commit lists model_agreement in `signoff/pending` and removes the lock row, and the whole `.ci/run` was not repeated on it.

The `.ci/run` of commit 4b4ec08 on a clean clone took 4,552 s (75.9 minutes) of wall time and 573.7 CPU minutes on the same 8-core machine as the run of 0799353 below, with make test 632 passed and 4 listed misses (expected failures). Its signoff verdict was FAIL only because four pending rows (bandwidth, phase_margin, jitter_mismatch, model_agreement) were met and signoff asks for such rows to be removed, which the next commit did. The segmented DAC doubled several benches: the cell walk of the fine DAC took 431 and 641 CPU s for the low and high band in the model bench at tt, the jitter bench took 1,449 to 1,525 CPU s a sample, the model bench 29.0, 26.9 and 40.4 CPU minutes, the loop bench 43.8, 49.1 and 53.0 (run b 1,240, 1,312 and 1,512 CPU s), dco_step 610, 522 and 902 CPU s and dco_start 586, 524 and 807 at tt, slow and fast. The best figures for the time rows stay those of 0799353.

The `.ci/run` of commit 0799353 on a clean clone took 2,415 s (40.3 minutes) of wall time and 292.1 CPU minutes, and ended SIGNOFF OPEN with make test 562 passed. It ran on an 8-core machine about twice as fast as the one of the run of 84acfa0 below. Its block benches printed their CPU seconds (tt, slow, fast): tdc 446, 418, 485; divider 324, 411, 354; dco_start 295, 274, 442; dco_step 146, 124, 219; prescaler_quiet 45, 49, 38; prescaler_fmax 77, 85, 86. With the deck benches that is about 90 CPU minutes, against the plan's 40 (signoff/pending, block_bench_time). The cuts are in doc/failures.md and doc/divider.md and doc/tdc.md.

The specification aims CI at 30 minutes and 200 CPU minutes, and CI must finish within 120. The `.ci/run` of commit 84acfa0 took 4,861 s (81.0 minutes) of wall time and 599.2 CPU minutes (bash's `times` after the run, the children's user and system time), of which signoff's spec runs took 4,537 s and its faults 183 s, and ended SIGNOFF OPEN. It ran on an 8-core machine that runs the benches about twice as slowly as the one of the `.ci/run` of e4cf5ed (4,890 s there, about 600 CPU minutes before the levers below). On this machine the `.ci/run` of 7450da5 took 6,955 s, and that of afa7601 was stopped after 61 minutes of signoff with the loop bench past its limits. On a 2-core machine 599 CPU minutes would take about five hours, so CI is still far from its aim.

CPU minutes a run, with eight runs side by side on that machine (before: the CI run of 7450da5; after: the CI run of 84acfa0):

| Bench | Runs in CI | Before (tt, slow, fast) | After (tt, slow, fast) | Of which, after |
|---|---|---|---|---|
| loop | 3 corners | 61.2, 70.7, 72.2 | 44.6, 54.5, 54.0 | run b 27.1, 29.5, 33.8; the chosen band's fits on the bias cell's equivalent |
| model | 3 corners | 39.9, 41.3, 48.4 | 17.3, 19.0, 21.6 | block fits 11.8 to 15.2 minutes of wall time, the tone part 1.9 to 2.7 |
| jitter | 5 samples | 24.2 to 26.8 | 18.1 to 20.0 | block fits 13.0 minutes of wall time, noise estimates about 2.5, the jitter case 0.4 |
| dco | 3 corners | 18.0, 21.9, 21.1 | 14.8, 19.2, 18.3 | 58 bank codes a band in eight runs, the 18 fine-curve points one run each |
| dco_range | 5 samples | 4.5 to 5.0 | 3.4 to 4.6 | 128 points in 16 runs a band |
| dco_start | 3 corners | 15.7, 16.5, 19.9 | 12.9, 13.7, 15.9 | |
| divider | 3 corners | about 22 to 27 (wall) | about 13 to 16 (wall) | 13 ratios and six restart offsets, one run each |
| tdc | 3 corners | 18.9, 18.1, 22.1 (wall) | about 15, 13, 17 (wall) | the coarse sweep 7.9 to 8.5 CPU minutes, the fine sweep 3.0 to 6.6 |

The model on the RTL now reads the logic's outputs at the falling edge's wake-up instead of in a read-only callback, writes its inputs straight to the simulator's handles and sums the tones 1,024 cycles at a time. Its results are the same to the bit as before (tests/test_model_cosim.py against a reference run of the earlier code), and the model bench ran it at 7,473, 7,088 and 4,826 reference cycles a second at tt, slow and fast in the CI run of 84acfa0, against 1,706, 1,544 and 1,582 in the CI run of 7450da5. The model and loop benches feed their DCO table and fine-step fits from the bias cell's Norton equivalent, measured at the corner after a power-up on the cell itself. That takes those fits from 820 to 501 CPU s at tt, from 836 to 507 at slow and from 1,144 to 700 at fast, with every table point within 0.024 % and every bit step within 0.24 ps of the fit on the cell (scripts/bias_equivalent_check.py at 3500cd5). The jitter bench keeps the cell, because the kit draws mismatch in netlist order, so a deck without the cell draws other DCO devices than the power-up that it starts from. The TDC and ring fits start their operating point with source stepping, the TDC launches at 0.2 ns and the ring is timed from its enable, which saves about 55 CPU s a bench run with every figure within 0.02 ps (runs of the fits alone at 591d85c). With these the model bench took 18.5, 20.1 and 23.2 CPU minutes at tt, slow and fast (branch runs of 699362a). The divider bench now saves only the vectors it writes (17.0 against 14.9 CPU minutes at tt, branch runs of 54a0aac), and the tdc bench's sweeps and ring runs start with source stepping (about 10 % less, branch runs of a12cf6d), both with every figure unchanged.

The loop bench fits both DCOs at fine 128 from the runs of their whole tables, lets the RTL choose the band and finishes only that band, which took its DCO fits at tt from 1,002 to 797 CPU s with the same calibration bit for bit (branch run of e6ad797). The table's points share transients, nine runs a band from three warm states, within 0.1 % of the per-point fit at every point (branch runs of 1a5e6c1). The noise estimates place the kicks from the period run, hold the static runs for 20 periods and sweep .noise at a point a decade (doc/noise.md). The tone part costs about 40,000 cycles a ratio, and measures all 13 ratios. Run b stays the largest single run: 40 steps a DCO period moved its start code at tt and looser Newton tolerances saved 2 % at most, because about 82 % of a step's CPU loads the devices (doc/failures.md).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, the sources, netlisted by `make netlists` into `build/xschem/` |
| `spice/` | block levels as SPICE subcircuits (`dco_lb`, `dco_hb`, `prescaler`, `counters`, `divider`, `tdc`, `fcount`, the analog top `adpll_top`) and the behavioural development models in `spice/behav/` |
| `rtl/` | the logic (`adpll_ctrl` and its modules), the register description in `rtl/regs/`, the generated register block, and the loop filter's wrapper for ngspice's d_cosim |
| `sw/include/` | the C header generated from the register description |
| `adpll/` | the edge-by-edge model and its cocotb driver, the block fits, the deck builder, the noise estimates and the measurement code of the benches |
| `benches/` | ngspice decks and the command benches that run them |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, the logic's cocotb cases in `tests/logic/`, RTL testbenches, planted faults in `tests/faults/`, and test inputs in `tests/cases/` |
| `doc/` | datasheet, register table, design review, design failures and notes on the divider, TDC and noise estimates |
