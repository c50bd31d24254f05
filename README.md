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

Every figure below was made by `signoff run signoff/adpll.toml` in the `.ci/run` of commit 8f2ac43 on a clean clone with an empty HOME, which ended SIGNOFF OPEN with every failing item in `signoff/pending`. Transistor figures are from the schematics with estimated wire loads (no extracted layout yet). Model figures are from the edge-by-edge model with the RTL in Icarus, its parameters fitted to the transistor blocks at the same corner in the same run; jitter is an estimate from simulated sensitivities and device noise, with an ideal reference. Each CI run repeats every bench and leaves its table in `build/signoff/adpll/spec/table.md`.

| Row | Limit | tt | slow | fast | Bench, source |
|---|---|---|---|---|---|
| range_low (lowest low-band frequency) | <= 2.0 GHz | 1.434 | 1.149 | 1.818 | dco, schematic |
| range_high (highest high-band frequency) | >= 3.2 GHz | 4.525 | 3.488 | 5.918 | dco, schematic |
| band_overlap | >= 100 MHz | 342 | 239 | 469 | dco, schematic |
| band_coverage (least coarse-code overlap) | >= 0 MHz | 203 | 148 | 295 | dco, schematic |
| band_overlap_mismatch, band_coverage_mismatch (5 samples at tt) | >= 100, >= 0 MHz | 306, 178 least | | | dco, schematic |
| lock_time | <= 20 us | 14.6 | 13.4 | no figure | model |
| bandwidth (farthest from 1 MHz) | 0.75 to 1.25 MHz | 0.82 | 0.95 | no figure | model |
| phase_margin | >= 50 deg | 59.9 | 61.9 | no figure | model |
| jitter, 10 kHz to 50 MHz at 3.2 GHz | <= 12 ps (stretch 9) | 25.1 | 21.4 | no figure | model, estimate |
| jitter_mismatch (5 samples at tt) | <= 12 ps | no figure | | | model, estimate |
| lock_typical, lock | locked | 0 | no figure | no figure | loop (two-run form), schematic |
| power (analog, in lock at 3.2 GHz) | <= 23 mW | 13.50 | | | loop run b, schematic |
| reference_spur (noiseless run b) | <= -35 dBc | -47.3 | no figure | no figure | loop run b, schematic |
| model_agreement | <= 20% | no figure | no figure | no figure | loop |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | logic, RTL around the model |
| flow_setup, flow_hold, flow_route, logic_power | | not built | | | flow |

The model bench fits every block at its corner and then runs calibration from its start at all 13 ratios. At tt the low band is chosen from N = 20 to 27 and the high band from N = 28 to 32 (coarse 20, fine 111 at N = 32, Kp 204 in 2^-10 steps), and at slow the low band serves N = 20 to 22 and the high band the rest (coarse 6 at N = 32). At fast calibration chooses the low band at every ratio (coarse 5 at N = 32), because the high band starts above 3.2 GHz there, and all 13 ratios lock (worst 14.1 us), but the bench then stops: the DCO noise estimate at fast gives a 1/f^3 corner of 112 MHz, which is not credible, and under it the bandwidth case at N = 20 loses lock, so fast prints no model figure. The jitter at tt and slow is almost all the DCO's estimated phase noise (24.3 and 20.9 ps), which is far above the plan's budget (doc/noise.md). With the dither stopped the bandwidth reads 0.82 MHz at tt and 0.95 MHz at slow (bw_nodither_mhz), close to the dithered figure, because the DCO's estimated noise already spreads the phase over several TDC bins. The model runs about 5,700 reference cycles a second with the RTL in cocotb, and the model bench takes about 10 minutes a corner.

The loop bench fits the transistor blocks at its corner and uses the two-run form of the specification, because run b costs 66 ms a step on the whole transistor deck of 1,835 MOS and 131 HBT devices, which puts a full settling run at about 450 minutes. At tt run a settles in 1.21 us, and run b counts 32 DCO cycles in every divider period, but it is now judged on the transistor edges with a phase step of 8 TDC steps (design review finding 13). Run b starts with the DCO about 10 fine LSB faster than the fitted lock code 97 predicts, so with Kp = 11 the phase error grows from -278 to -499 ps over ten cycles while the code falls from 97 to 92, with the right sign and 0.90 of the fitted KDCO, and the bench prints locked = 0. The first cut's locked = 1 came from the sign check that finding 13 showed to pass a reversed fine bus. At slow run b's supply ramp stops on an ngspice time-step error, and at fast the bench's own preset keeps the high band, which can't reach 3.2 GHz there, while the RTL's calibration in the model chooses the low band. Power and spur come from run b at tt.

Block figures of the project's own rows:

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| TDC step (ps) | 35.6 | 49.8 | 25.7 | tdc |
| TDC code with div and ref together | 16 | 16 | 15 | tdc |
| worst DNL near the lock code, tenth-of-a-bin sweep (LSB) | 0.50 | 0.36 | 0.59 | tdc |
| 32- and 16-stage ring (MHz) | 367, 583 | 258, 408 | 509, 813 | tdc |
| refdtc step (ps), error against t_res/8 (%) | 4.40, 5.0 | 6.09, 5.8 | 3.15, 6.6 | tdc |
| refdtc span (TDC steps), monotonic errors | 1.98, 0 | 1.96, 0 | 1.96, 0 | tdc |
| refbuf edge (ps) | 52.8 | 79.9 | 35.8 | refbuf |
| wrong divider ratios of 13, wrong first edges after restart | 0, 0 | 0, 0 | 0, 0 | divider |
| div high and low (ns) | 3.53, 3.70 | 3.55, 3.68 | 3.51, 3.71 | divider |
| divider delay (ps) | 588 | 770 | 466 | divider |
| prescaler current at vcc (mA) | 2.35 | 2.66 | 2.15 | divider |
| prescaler toggles with no input | 0 | 0 | 0 | prescaler_quiet |
| two-phase count of 200.5 periods (401 expected), error | 0 | 0 | 0 | fcount |
| two-phase count of the 2.2 GHz ring (176 expected), error | 0 | 0 | 0 | fcount_fast |
| bias settling (ns) | 278 | 325 | 241 | bias |
| output swing at 3.2 GHz into 100 fF (mV) | 356 | 454 | 289 | outbuf |
| least fine range (% of f) | 9.9 | 9.4 | 10.9 | dco |

What misses its plan budget is listed in `signoff/pending` with its best figure: the TDC step and reference edge at slow, the CML swing at slow, the fine-DAC curvature, the vbn filter and the DAC's switching (both tried and taken out again), and the DCO's phase noise.

## Sign-off

The project needs the `signoff` command, which is installed on the build machines and tested on its own. `signoff run signoff/adpll.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason. The locked limits are `signoff/adpll.limits.toml` and `signoff/dco_hb.limits.toml`, copied unchanged. The benches, cells and the project's own rows are in `signoff/adpll.toml` and `signoff/parts/`.

## Getting started

These commands do all the set-up on a fresh machine with the chip tools and the PDK under `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make cold-start` | calibrates and locks the model with the RTL at N = 32 at tt in a few seconds, from the block fits in `adpll/cold_start_tt.toml`, and prints each AFC count and decision, the chosen band and codes, the trimmed gains and the lock time (`make cold-start-params` fits the blocks again and rewrites that file, about 8 minutes) |
| `make test` | installs the Python packages, netlists the leaf cells and runs the unit tests (`python3 -m pytest -q tests`), the logic's cocotb cases among them |
| `make model-tt` | fits every block at the typical corner and runs the model with the RTL: calibration and lock at all 13 ratios, bandwidth, phase margin and jitter, with each ratio's chosen band, codes and gains in `build/model_tt/model.log` (about 10 minutes on one core) |
| `make loop` | runs the closed loop on transistors at the typical corner (`signoff sim signoff/adpll.toml loop --corner tt`), which prints `locked` |
| `make logic` | runs the self-checking logic bench around the model and the reset test in Icarus |
| `make regs` | regenerates the register block, the C header and the register table from `rtl/regs/adpll_regs.rdl` |
| `make crossings` | runs each block's shortest bench at the specification's crossings of process, supply, temperature and passives (`mk/crossings.toml`), outside CI, with the logs in `build/crossings/` |
| `make loop-full` | the full transistor settling run, outside CI (estimated at about 450 minutes) |

CI runs `.ci/run`, which installs what it uses, builds everything from source, runs `make test`, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. It fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`. The last line of the CI log gives the wall time of the whole run, which the specification aims at 30 minutes. The run of commit 8f2ac43 on this 8-core machine took 2,102 s (35.0 minutes), five minutes over that aim, and the run of 39c5b86 before it took 1,863 s. The loop bench (about 38 CPU minutes at tt, one chain) and the model bench (eight runs of about 10 minutes) set that time, and the miss is listed in `signoff/pending`.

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
