Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each finding below was shown by a worked case. The fix is in the plan, and the last column names the test or run that covers it. Where that part of the design is not built yet, the row says so, and the case stands in ``signoff/pending`` until it is.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 1 MHz crossover with one cycle of latency gives a closed-loop -3 dB point of 1.38 MHz, so the bandwidth row fails with a perfect trim.
     - high
     - G = 0.042 with two cycles of latency (1.01 MHz, 64.5 degrees). Bandwidth is the -3 dB point of the reference-to-output phase transfer.
     - Model bench rows bandwidth and phase_margin at N = 20 and 32 and at the extreme lock codes, and a unit test of both measurements on a z-domain loop of known gain (within 2% of 1.01 MHz and 64.5 degrees). The two-cycle latency is tested in the loop filter test.
   * - 2
     - The KDCO count over 64 codes with a 128-cycle gate resolves only 6 to 8% of Kp, and a ring count of t_res includes the mux.
     - medium
     - KDCO counted 128 codes apart with a 192-cycle gate, t_res from the difference of 32- and 16-stage ring counts.
     - Trim unit tests with counts of known answer (Kp within 0.6% at the smallest gain), and the model bench's trim at every ratio. The TDC bench prints both ring frequencies.
   * - 3
     - The corners move the ring by -19% and +25%, so the high band's top falls below 3.2 GHz at slow and the low band's bottom rises above 2.0 GHz at fast.
     - high
     - Bands re-planned from the corner cards with margin at both ends.
     - dco bench, rows range_low, range_high, band_overlap and band_coverage at every corner. The extracted row hb_top waits for the layout.
   * - 4
     - An integer fine code and a dead-zone TDC let the locked phase wander across a whole bin (7 to 11.5 ps rms).
     - high
     - Mid-rise error e = 2 code - 31, 12 fractional bits in the integral, first-order sigma-delta on the fine code.
     - Loop filter test (no code gives zero error, sigma-delta mean equals the fraction), and the model bench's row jitter, whose model carries both quantisers.
   * - 5
     - Stacked HBT latches do not fit in 1.425 V at -40 C.
     - high
     - HBT data and latch pairs over NMOS clock pairs with AC-coupled gates near 0.75 V.
     - Benches divider, prescaler_quiet and prescaler_fmax at every corner.
   * - 6
     - The transistor closed loop needs 35 to 85 minutes a corner, over the 30-minute line.
     - high
     - Step time measured first. Over the line, the two-run form of the specification serves and the full deck is a make target.
     - Loop bench figures step_ms, full_deck_min_est and run_form, and the recorded full-deck run.
   * - 7
     - Capturing the TDC code on the falling edge left half a cycle for the ones count and the filter.
     - medium
     - A full cycle to the next falling edge, code out on the following rising edge, two cycles of latency.
     - Loop filter test of the latency. Pending: flow row flow_setup.
   * - 8
     - A 4-bit P into a 3-bit counter loaded zero at N = 32.
     - medium
     - The program counter loads P-1 in 3 bits and the swallow counter S in 2 bits.
     - divider bench, all 13 ratios.
   * - 9
     - A CML divider with no input self-oscillates, so a dead DCO reads a steady count.
     - medium
     - The prescaler stays quiet with no input. Zero or flat counts mark a dead DCO.
     - prescaler_quiet bench, and logic bench cases with both DCOs at a zero count and at a constant count, each ending in CAL_FAIL.
   * - 10
     - One synchroniser for both fcount phases makes the falling count equal the rising one.
     - medium
     - Each phase has its own synchroniser on its own edge.
     - fcount bench at 200.5 periods in the gate (sum 401). The model counts both phases of the prescaler in the gate.
   * - 11
     - A ratio written while locked or calibrating leaves the code at a rail or compares the DCOs against different targets.
     - medium
     - Shadow ratio register, restart at CAL_LB, target and N latched at calibration start, out-of-range writes refused.
     - Logic bench cases with a ratio write in each of the 11 states, refused writes of 0, 19, 33 and 63, and lock at N = 20, 26, 31 and 32 around the model.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In lock the integer TDC acts as a bang-bang detector. With 4 ps of jitter the slope of the mean error is about 2.5 times the linear 2/t_res, so the real bandwidth is above 2.5 MHz while a bandwidth taken from the linear gain still reads 1 MHz.
     - high
     - The model carries the integer bins and the device noise, and measures bandwidth and phase margin with a phase modulation well below one TDC step on the locked loop. Where the measured bandwidth is out of its row, the divider-to-reference delay is dithered over one step and its noise budgeted.
     - Model bench figure bw_nodither_mhz beside the row bandwidth, which is measured with a reference modulation of a fifth of a step, dither on. refdtc and the LFSR dither are built.
   * - 2
     - The overlap row compared a high band corrected for extraction with an uncorrected low band, which hides a hole at every corner.
     - high
     - Both DCO schematics carry wire loads estimated the same way on every ring node, and both are judged on those netlists. The ratio that the high band's layout measures corrects both.
     - dco bench rows range_low, range_high and band_overlap.
   * - 3
     - A ratio write during BIAS_UP starts calibration before the bias has settled, so a good chip can end in CAL_FAIL.
     - medium
     - In BIAS_UP a valid write updates only the ratio, and CAL_LB is entered when the bias timer ends.
     - Logic bench case with a ratio write in BIAS_UP around a model DCO that follows the bias settling.
   * - 4
     - The 16-stage TDC ring runs near 2.1 GHz at fast, above the 1.5 GHz that fcount was specified for, so a lost edge zeroes t_res and Kp.
     - medium
     - fcount and its input selector are designed and tested for 2.2 GHz at fast.
     - fcount_fast bench at every corner. The TDC as built is slower than the case assumed: its 16-stage ring runs at 0.81 GHz at fast (tdc bench, ring16_mhz), and fcount counts 2.2 GHz at every corner.
   * - 5
     - The DCO bench ran only fine codes 0 and 255, so the model could not see fine-DAC curvature or a reversed step at the major carry.
     - medium
     - The dco bench also runs fine codes 64, 127, 128 and 192 at three coarse codes of each DCO and prints the least step and the gain ratio.
     - dco bench figures fine_min_step_mhz and fine_gain_ratio, and the model bench's bandwidth at the extreme lock codes. The model's DCO table takes the fine curve at its fitted points.

Review of the first cut and of the plan's changes
-------------------------------------------------

The first cut was reviewed against the specification and the updated plan by a reviewer who had no part in it, from the plan, the netlists, the benches and their records, and from the waveforms of the dco bench, one 60 ns run of the low-band DCO at tt and run b of the loop bench at tt. The same review covered the first cut's departures from the plan: the latch pair with its steered fine DAC in each DCO stage, the third synchroniser flop of fcount and the single-inverter TDC stage. Finding 19 concerns the steered DAC; the other two drew no finding.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - With restart high the counters load S on every edge and mc follows it, so a calibration count at N = 31 runs the prescaler in /5, the AFC settles 25% high and KDCO reads 20% low. Nine of the 13 ratios are hit.
     - high
     - restart is held high with s = 00 through every fcount gate, and the real S is loaded only with the closing restart. The model takes the modulus from restart, s and mc as the counters do.
     - Logic unit test of the N = 31 calibration, and the model bench's lock at all 13 ratios.
   * - 13
     - Run b's sign check compared the TDC error with the RTL's code, so a reversed fine bus still printed locked = 1.
     - high
     - The sign is judged on the transistor edges: the DCO period must move with the code with the fitted KDCO's sign and size, and the divider phase error must shrink. Run b starts with a phase step of about 8 TDC steps.
     - Loop bench at every corner, and a unit test of the judgement on synthetic edges of a reversed fine bus. No ``[[fault]]`` reverses the bus in the deck, because it would rerun the 38-minute loop bench at every corner.
   * - 14
     - A step comparison in % of the step fails a correct model and passes one with half or 1.6 times the loop gain.
     - high
     - The model starts from the state that run b measures before its first code change, and the difference is taken in % of run b's own correction.
     - Loop bench row model_agreement: the model replays the loop filter's RTL from run b's start state, with the fine DAC's measured rise and fall of each bit, and is compared cycle by cycle (adpll/agreement.py, with unit tests that fail a factor of 2 in KDCO either way). Without the step response the model differed by 21.7 % and 21.0 % at tt and fast. With it the branch runs of the loop bench gave 7.0 %, 7.1 % and 6.1 % at tt, slow and fast.
   * - 15
     - restart from the CKR domain is not retimed to the prescaler, so a release in the setup window puts the first divider edge up to two prescaler periods off, where an early edge reads as late.
     - medium
     - restart is retimed by two TSPC flops on the prescaler output before the load gate.
     - Divider bench releasing restart at six points across one prescaler period (row divider_restart), and the logic bench's cases early_first_edge_n20 and early_first_edge_n32, in which the model slips the retimed release so that the first divider edge comes 4.4 and 4.7 ns early and reads as late. Both lock.
   * - 16
     - The loop bench re-ran the block benches for the model and then the transistor deck, about 43 minutes serial a corner, and the CI aim was given as 60 minutes.
     - medium
     - One set of fits drives the model and the transistor deck, run b starts from the fits, and the loop rows stand first in the locked file. The aim stays 30 minutes and a miss is listed.
     - Wall time printed by ``.ci/run`` and recorded in the README, over the aim and listed in ``signoff/pending``. The model and loop benches share one set of fits (adpll/blocks.py), and the loop bench takes its band, codes and gains from the RTL's calibration in the model at its corner.
   * - 17
     - The dco, divider and prescaler benches fed their blocks from an ideal 20 uA, while the bias cell gives 23.7 uA at slow and 17.4 uA at fast.
     - medium
     - Every block bench is fed from the bias cell at its corner.
     - dco, dco_start, divider, prescaler_quiet and prescaler_fmax benches at every corner, each fed from the bias cell.
   * - 18
     - The tails kick the shared gate node vbn, which dips 10 mV at start-up and recovers over 15 ns after the dco bench took its periods. The 150:1 mirror also multiplies the unit's noise.
     - medium
     - vbn is filtered by a series resistor and a MIM capacitor with a start-up short, and the dco bench takes the period once it has settled.
     - The second filter (about 3 MOhm and 2 pF, a corner near 25 kHz, its short released 150 to 162 ns after enable) is in both DCOs. The dco bench takes each period once its change over ten cycles is under 0.05%, and the dco_start bench measures the release and the drift after it. The drift after release (the bank plates', see the design failures) misses its own rows, which stand in ``signoff/pending``.
   * - 19
     - A one-LSB fine step first lost about 10 ps of phase before adding its 3.9 ps, because the DAC's switching transient outweighed the step.
     - high
     - Each bit steers its unit with complementary gates from one driver, make before break, all bits on one edge. The bench measures the phase of one-LSB steps up and down at the usual codes and at the carries, and the model carries the measured response.
     - dco_step bench rows fine_step_lb and fine_step_hb (one-LSB steps up and down at 124/125, 127/128 and 63/64, excess phase in % of the step's own phase over a reference cycle). The switches are now one finger per unit, which brings 124/125 within 4 % at tt, but the carries still lag both ways, so both rows stand in ``signoff/pending`` after three recorded attempts (see the design failures). The model and the run b comparison carry the measured rise and fall of each kind of DAC cell, fitted at the corner by the model and loop benches (adpll/fine_step.py).
   * - 20
     - A dither spanning seven eighths of a step linearises the TDC only where every bin is narrower than the span, and the first cut's bins differ by up to 0.86 LSB.
     - medium
     - refdtc spans two steps (16 levels of t_res/8), and the tdc bench measures the DNL around the lock code with a sweep step of a tenth of a bin.
     - tdc bench rows dtc_step, dtc_monotonic and dtc_span, and its DNL figures near the lock code. The model takes the 32 bins from the tap arrival times of the TDC fit at its corner.

Review of calibration, model and corners
----------------------------------------

The work on calibration, the model and the corners was reviewed by a reviewer who had no part in it, from the specification, the plan, the netlists, the logic, the model and the benches, and from a clean-clone CI run and the bench records.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The binary fine DAC's 127/128 carry lagged by 274 to 423 % of the step's own phase whichever way the code moved, and 63/64 by 34 to 57 %, at every corner. A falling bit broke before it made, up to 255 units changed diode at once between lbias and mbias, and calibration centres the lock code next to 128, so the loop gain followed how often the sigma-delta crossed the carry (bandwidth 0.704 MHz at slow, 1.283 MHz at fast).
     - high
     - The fine DAC is segmented into fifteen unary cells of 16 units on a thermometer bus over four binary bits, each cell's two switches driven by the true and complement outputs of one driver, every line out of a flop on one CKR edge.
     - dco_step bench rows fine_step_lb and fine_step_hb: one-LSB steps up and down at 124/125 and at the boundaries 111/112, 127/128, 143/144 and 63/64, in both bands, with both DACs on one 19-line bus as in the top deck, at every corner. The worst step is 12.5 % and 12.1 % at tt, 21.2 % and 20.9 % at slow (64 to 63) and 15.1 % and 14.6 % at fast in the low and high band (branch runs of c101f3f), so slow stays in ``signoff/pending``. The bandwidth is measured at all 13 ratios on the model bench.
   * - 22
     - The model fitted the DAC bit by bit from fine 128 at coarse 16 and summed the bits a change toggled, so its 127/128 carry led going down where dco_step lagged both ways, and one fit served every coarse code of both bands. Bandwidth was measured at 4 of the 13 ratios with a tone smaller than one carry's lag.
     - high
     - The model carries each kind of cell's measured rise and fall at the lock code's coarse code and compares its boundary steps with dco_step. Bandwidth and phase margin are measured at every ratio, and at N = 32 also with a half-step tone.
     - The model bench's own rows fine_model_lb_pct and fine_model_hb_pct print the model's sum at each boundary that dco_step judges against the cell walk's own measurement in dco_step's deck, at the lock code's coarse code (within 12 % of the step at tt and fast and 17.9 % at slow in branch runs of d2bbde1, 20f8661 and d1fddcc), and tests/test_fine_step.py covers the interpolation and the sums. Bandwidth and phase margin are measured at all 13 ratios, and at N = 32 with a half-step tone as well.
   * - 23
     - model_agreement compared run b with StepWorld, a model of its own with a linear KDCO, uniform TDC steps and the loop filter alone, not with the World that makes the model rows. Run b ran Kp rounded to a multiple of 16 (107 as 112 at fast) with the dither stopped, started with the divider early, where a lagging DAC helps the correction, and gave the reference spur from a run not in lock.
     - high
     - The comparison runs the model's own World from run b's measured state with the same RTL. Run b runs the trimmed gains exactly and the dither into refdtc, holds at least three cycles in lock, from which the spur is read, and then steps the divider about 8 TDC steps late.
     - Loop bench rows model_agreement and reference_spur. tests/test_agreement.py runs the World against recorded run b cases at tt and fast: a World without the DAC's steps fails, while a KDCO 1.3 times the fitted one and a reversed refdtc sign do not yet fail against run b, so those cases are listed misses (strict expected failures) with model_agreement in ``signoff/pending``. The run b judgement's test with the edges of a reversed fine bus is kept.
   * - 24
     - The high band's schematic top at slow is 3.609 GHz. An extracted ring runs at 0.45 to 0.8 of its bare schematic, and below r = 0.887 of the wire-loaded one the high band cannot make 3.2 GHz at slow, where it is the only band that reaches it.
     - high
     - The layout measures r at every corner and re-sizes the high band's loads and bank so that its extracted top at slow keeps at least 3 % of margin, and the low band takes the node capacitance that the same r implies.
     - Row hb_top on the extracted high band, with the range rows and lock at slow. The high band is not drawn yet, so this stands in ``signoff/pending`` (dco_hb_layout).
   * - 25
     - CI took 81.5 minutes on 8 cores (about 600 CPU minutes). A mismatch sample reran its whole bench, the loop bench repeated the model bench's fits, each DCO table point was its own process, and each tone had its own record and quiet twin.
     - medium
     - Sampled rows read short benches of their own, no bench repeats another's work for rows it does not print, table points share a transient and tones share a record.
     - The wall and CPU time that ``.ci/run`` prints, and the README's section CI time. The jitter and dco_range benches serve the sampled rows, and the model and loop benches share one set of fits. The CI run of 0799353 took 40.3 minutes and 292.1 CPU minutes, over the aims of 30 and 200, which stand in ``signoff/pending`` (ci_time, block_bench_time).
   * - 26
     - After every enable the DCO ran up to 2 % slow for microseconds, as vbn was released early.
     - high
     - An 8 um short opened on slow edges. The model reads the DCO after enable.
     - Model bench lock_time; dco_start rows.
   * - 27
     - The model took TDC taps at their arrivals; flops take rising and falling taps 10 ps apart, so at fast it read one more one than run b.
     - high
     - The fit bisects the 16th and 17th ones' leads.
     - model_agreement.
