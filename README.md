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

Calibration searches the five coarse bits of each DCO in turn with the two-phase frequency counter, keeps a minimum-error register for each and chooses the DCO with the smaller error, a tie going to the low band (after the dual-mode VCO synthesizer with optimized AFC of the reference list, its sections on the AFC and on the two-phase counter). Every count runs with restart high and S = 0, so the prescaler divides by 4, and the real S is loaded with the restart that closes the loop. The trim then counts the chosen DCO at L - 64 and L + 64 around the predicted lock code L and the TDC ring at 32 and 16 stages, and sets Kp and Ki for a loop gain of 0.042. In lock refdtc delays the reference by d t_res/8, with d from a 15-bit LFSR, and the filter subtracts the same amount from the TDC error, so the detector stays linear below one step.

## Results

Every figure below is from the schematics with estimated wire loads (no extracted layout yet), made by `signoff run signoff/adpll.toml` in the `.ci/run` of commit 4e39a21 on a clean clone, which ended SIGNOFF OPEN with 19 of 35 items met and every other item in `signoff/pending`. The model rows have no figures yet. Each CI run repeats every bench and leaves its table in `build/signoff/adpll/spec/table.md`.

| Row | Limit | tt | slow | fast | Bench, source |
|---|---|---|---|---|---|
| range_low (lowest low-band frequency) | <= 2.0 GHz | 1.434 | 1.149 | 1.818 | dco, schematic |
| range_high (highest high-band frequency) | >= 3.2 GHz | 4.525 | 3.488 | 5.918 | dco, schematic |
| band_overlap | >= 100 MHz | 342 | 239 | 469 | dco, schematic |
| band_coverage (least coarse-code overlap) | >= 0 MHz | 203 | 148 | 295 | dco, schematic |
| lock_typical, lock | locked | 1 | 0 | no run | loop (two-run form), schematic |
| power (analog, in lock at 3.2 GHz) | <= 23 mW | 13.44 | (14.30) | | loop run b, schematic |
| reference_spur (noiseless run) | <= -35 dBc | -46.5 | -59.5 | no run | loop run b, schematic |
| lock_time, bandwidth, phase_margin, jitter, model_agreement | | pending | pending | pending | model, not built |

The loop figures at tt are from the loop bench (`benches/loop.py`) in the `.ci/run` of commit 4e39a21 on a clean clone. The bench fits the transistor blocks at the corner (coarse code 20, 1.256 MHz per fine LSB, a TDC step of 34.7 ps, KP = KI = 12 for a loop gain G of 0.0424) and then uses the two-run form of the specification, because run b costs 96.6 ms a step on the whole transistor deck of 1,775 MOS and 131 HBT devices, which puts a full settling run at about 660 minutes. Run a settles from a preset code 3 MHz off lock with a behavioural oscillator, divider and TDC fitted to the transistor blocks at that corner and the RTL through d_cosim, and holds |e| <= 3 for 64 cycles after 1.12 us. Run b has every block on transistors for ten reference cycles, started in lock at code 124, and shows 32 DCO cycles in each divider period and a correction of the right sign (errors 3, 3, 3, 1, -1, -1, -1, -3, -3 against codes 124, 124, 123, 123, 124). Power and spur come from run b. The spur is read from the DCO edge times of a noiseless run, so it shows the deterministic part only and includes the loop's own correction over those cycles.

At slow the same bench fits coarse code 6 (1.025 MHz per LSB, a TDC step of 49.3 ps). Run a settles after 1.05 us and run b counts 32 DCO cycles in each of nine divider periods, but run b started at e = -1 instead of a few steps early, so its errors (-1 five times, then 1, 1, 1, 3) and codes (140, then 141, then 140) are too small a correction to judge, and the bench prints locked = 0. The row lock stays pending. The power row is held at tt only, so the slow figure is in parentheses. At fast the high band's lowest frequency is 3.24 GHz, so N = 32 can't be reached on that band, and the row lock stays pending until calibration chooses the low band.

Block figures of the project's own rows:

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| TDC step (ps) | 35.5 | 50.1 | 25.8 | tdc |
| TDC code with div and ref together | 16 | 16 | 15 | tdc |
| 32- and 16-stage ring (MHz) | 367, 583 | 258, 408 | 509, 813 | tdc |
| refbuf edge (ps) | 50.7 | 77.1 | 34.4 | refbuf |
| wrong divider ratios of 13 | 0 | 0 | 0 | divider |
| divider delay (ps) | 554 | 746 | 424 | divider |
| prescaler current at vcc (mA) | 2.34 | 2.29 | 2.42 | divider |
| prescaler toggles with no input | 0 | 0 | 0 | prescaler_quiet |
| two-phase count of 200.5 periods (401 expected) | 401 | 401 | 401 | fcount |
| two-phase count of the 2.2 GHz ring (1408 expected) | 1408 | 1408 | 1408 | fcount_fast |
| bias unit (uA) | 20.0 | 23.7 | 17.4 | bias |
| bias settling (ns) | 278 | 325 | 241 | bias |
| output swing at 3.2 GHz into 100 fF (mV) | 356 | 454 | 289 | outbuf |
| DCO current, high band (mA) | 2.94 | 2.94 | 3.02 | dco |
| least fine range (% of f) | 9.9 | 9.4 | 10.9 | dco |

What misses its plan budget is listed in `signoff/pending` with its best figure: the TDC step and reference edge at slow, the CML swing at slow, and the fine-DAC curvature.

## Sign-off

The project needs the `signoff` command, which is installed on the build machines and tested on its own. `signoff run signoff/adpll.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason. The locked limits are `signoff/adpll.limits.toml` and `signoff/dco_hb.limits.toml`, copied unchanged. The benches, cells and the project's own rows are in `signoff/adpll.toml` and `signoff/parts/`.

## Getting started

These commands do all the set-up on a fresh machine with the chip tools and the PDK under `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make test` | installs the Python packages, netlists the leaf cells and runs the unit tests (`python3 -m pytest -q tests`), the logic's cocotb cases among them |
| `make model-tt` | fits every block at the typical corner and runs the model with the RTL: calibration and lock at all 13 ratios, bandwidth, phase margin and jitter, with each ratio's chosen band, codes and gains in `build/model_tt/model.log` (about 25 minutes on one core) |
| `make loop` | runs the closed loop on transistors at the typical corner (`signoff sim signoff/adpll.toml loop --corner tt`), which prints `locked` |
| `make logic` | runs the self-checking logic bench around the model and the reset test in Icarus |
| `make regs` | regenerates the register block, the C header and the register table from `rtl/regs/adpll_regs.rdl` |
| `make loop-full` | the full transistor settling run, outside CI (estimated at about 450 minutes) |

CI runs `.ci/run`, which installs what it uses, builds everything from source, runs `make test`, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. It fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`. The last line of the CI log gives the wall time of the whole run, which the specification aims at 30 minutes. CI_TIME_SENTENCE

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
