# Design failures

Each entry is a failure met while designing, with its cause and its fix. Where a fix was tried and taken out again, the entry says so and signoff/pending lists what is still open. The runs named are the block benches at the corner given, on the schematics with estimated wire loads.

## Bias reference

- **Start-up stuck in a leakage state.** The first start-up circuit sensed the core's base node with an NMOS, so injection stopped at 0.33 V with the core still off. The start-up now uses a PMOS copy of the core current against a weak sink, which drives a PMOS injector.
- **Start-up injecting in steady state.** The sink (2.4 uA) was stronger than the copy (1.7 uA), so the injector stayed on and the unit read 27.9 uA instead of about 21. The copy is now one full unit and the sink an L = 20 um device of about 1 uA.
- **Settling read as 1400 ns.** Trap integration rang in the source currents for microseconds after the enable step. The bias bench uses Gear for that one transient, and a core that never starts now reports the whole window instead of a false fast settle.
- **Unit current sigma of about 6%.** The kit gives every HBT a 10% area mismatch whatever its size. The core now uses arrays of 8 and 64 single-emitter devices, which brings the sigma to about 0.9% (bias bench, 5 samples at tt).

## DCOs

- **Tail-only fine tuning was too weak.** A resistor-loaded ring that nearly settles barely responds to its tail current, so 8% of tuning needed a 2:1 current change and moved the swing from 190 to 390 mV. Each stage now has a cross-coupled latch pair beside its main pair, and the fine DAC steers a constant total current between the latch and main tails.
- **Carry glitch at slow.** A PMOS steering switch into the 0.5 V diode moved the MSB unit's drain between 0.46 and 0.94 V, so fine code 127 to 128 lowered the frequency by 2.4 to 3.3 MHz at slow. NMOS switches on both sides with inverted bits now hold the unit drain near 0.46 V either way.
- **Total current drifted with the code.** NMOS switches of 0.5 um with their source at 0.45 V could not carry the MSB's 28 uA, so the PMOS units went into triode and the total fell by 66 uA across the code range. The switches and the main-share diode are now 4 um wide.
- **Strong fine-gain curvature.** With the latch current reaching zero at code 255, the gain of the top segment was 1.5 times the mean. A latch floor of 15 uA (low band) and 20 uA (high band) brings the ratio to 1.1 to 1.24, still above the plan's 5% (dco bench, fine_gain_ratio).
- **False first coarse step.** The first run of a sweep used the initial step guess, which moved its frequency by 0.3% and showed a false 2.56% coarse step. The bench now makes a warm-up run before each sweep.
- **Operating point failed under mismatch.** Off bank switches leave their bottom plates floating, and one mismatch sample failed its operating point. The bench sets rshunt = 1e12.
- **Filtered vbn drifted the loop at tt.** The first try at the plan's vbn filter (160 kOhm rppd and 1.0 pF MIM, a 1.0 MHz corner, with a bypass switch opened by an RC delay from en 101 to 140 ns after enable) met every dco bench row, but in the loop deck the ring's period drifted by about -10 ps/us through run b, about 0.8 fine LSB a reference cycle, because the 160 ns node never settles within the deck's warm-up. Run b's phase error grew from -278 to -582 ps while the code moved the right way, and lock_typical read 0 (loop bench at tt). Setting vbn to the diode's voltage in the deck cut the drift from -40 to -10 ps/us but not to zero. The DCO cells went back to the first cut, and the filter waits for a deck start that settles it (signoff/pending, vbn_filter).
- **Filter resistor noise.** In the same try the 160 kOhm resistor's thermal noise, passed up to the 1 MHz corner and multiplied by the tail mirror, set the DCO's phase noise (about -76 dBc/Hz at 1 MHz of the -75.5 total at tt, noise estimate). A corner well below the loop bandwidth, with a larger resistor or capacitor, is the next step.
- **Fine DAC carry at 63/64.** With make-before-break NAND drivers, one-LSB steps at 124/125 added their static share within 12% at every corner, but at the 63/64 carry lbias and mbias sit 77 mV apart and lbias discharged into mbias while both switches conducted, adding about +5.5 ps whichever way the code moved (-113% and +99% at tt, a wrong sign going down). The driver went back with the DCO cells, and the step rows are listed.
- **Filter capacitor too large for the enable budget.** A 2 pF filter capacitor did not charge from the 17 to 24 uA bias unit within the enable budget, and a 4 um bypass switch left 0.5 mV on vbn. The try used 1 pF, 160 kOhm, a 1 um switch and a half-size dummy.
- **Late MSB in the first driver.** The first driver switched the MSB 300 ps after the low bits with both switches off, so the unit drain floated and kicked the PMOS reference. The try sized each driver to its load and used a cross-coupled NAND pair.
- **Slow DAC reference.** With the filtered vbn, the DAC's pbias (about 6 pF of gates on 20 uA) moved the period by 0.5% for 150 ns after enable. The DAC reference now takes 80 uA.
- **Floating bank plates after enable (open).** At enable the ring's DC level drops by about 0.3 V and pushes the off bank capacitors' plates to -0.16 V, and they recover over microseconds, so after the vbn short is released the period still drifts by -0.7 to -2.5 ps/us (dco_start bench). The first cut drifts the same way. PMOS keepers of 0.15/10 um put their channel capacitance back on the bank (coarse 0 ran 35% slower) and were taken out.
- **Gate of the DAC's reference on vbn.** Hanging the DAC reference's gate on the filtered vbn cut the release step to 0.03%, but the table runs then drifted by about 0.09% over ten cycles. Reverted.
- **Later dummy drive.** Driving the short's dummy later had no effect on the release step (0.057% against 0.058%).
- **Operating point with the bias cell in the dco bench.** The operating point failed at slow for eight odd coarse codes and at tt with the ring's initial imbalance. A 0.45 V nodeset and a kick pulse start every point.
- **Second vbn filter: release and noise met, drift not.** About 3 MOhm rhigh and 2 pF MIM (a corner near 25 kHz), with a 0.6 um short and a half-size dummy released by a timer that charges 30 fF from one DAC unit (150 to 162 ns after enable). The noise estimate at tt improved from -75.0 to -82.9 dBc/Hz at 1 MHz, and the ring's start kicks vbn by about 2.5 mV, which the filter holds for microseconds. Part of the drift after release was the short's (below), the rest the bank plates'.
- **Frequency rising for microseconds after each enable.** The 0.6 um short of the second filter had about 20 kOhm at slow, so vbn still trailed ibias by 16 mV (2.9 mV at tt) when the timer opened it, and the filter then took 11 to 14 us to close the gap. Each DCO's frequency rose by about 0.5 % at tt and 2 % at slow over the 15 us after every enable, and the logic enables the chosen DCO again at CAL_HB and SELECT, while the model ran from tables taken 0.5 us after enable. The model bench now reads each band 0.5, 3 and 15 us after its enable (adpll/dco_rise.py). On the old short it read rises of 0.49 % and 0.45 % at tt and 1.97 % and 1.98 % at slow (low and high band), and lock_time came to 15.19 us at tt and 22.83 us at slow, against 14.64 and 13.48 us from settled tables (branch runs of 5272645 and the CI run of 4b4ec08). In a hand deck at slow (low band, coarse 8, ring held at rest between reads) the frequency rose 1.96 % from 0.3 to 15 us, 0.12 % with vbn tied to ibias, and stayed within 0.04 % with 100 kOhm from every off bank plate to vdd as well, so the plates' share is the smaller one.
- **Charge of a wide short at release.** An 8 um short with a 4 um dummy brought vbn within 0.5 mV of ibias at release and the rises to 0.09 % (tt) and 0.19 % (slow), with lock_time 14.94 and 13.57 us (branch runs of 965475c). On its fast gate edge, though, it dumped about 1.6 mV onto vbn and 28 mV onto ibias for a nanosecond, and one period stretched by 0.6 % at fast, so dco_start_step read 0.62 % there against 0.05 (0.34 % at tt). A dummy on ibias as well, or a dummy driven with MSH, left 0.5 to 0.7 %. The short's pull-down and the dummy's pull-up are now 0.15 um wide and 30 um long, so the short opens over 70 to 160 ns and the dummy closes after it, and a 5 um dummy balances what MSH leaves on vbn. The slow edges leave a swing of vbn of about 1.5 mV that decays within about 300 ns of the release, which dco_start_drift reads over its 100 ns window. With 35 um edges the release came 208.7 ns after enable at slow (dco_start, branch run of 2330ba1), so the timer capacitor went from 4.5 to 3 um square.
- **Gate charge of equal DAC switches.** Every bit had the same 4 um switch pair, so each bit that changed kicked the two diodes by the same gate charge whatever its weight, and a falling bit broke before it made (its main switch follows the bit, its latch switch the bit's inverter). The dco_step bench at tt (coarse 16) measured about 6 ps of lag for each falling low bit against the 4.2 ps that one LSB gives over a reference cycle, and -812 % of the step at the 127 to 128 carry, where seven bits fall. The switches are now one 0.15 um finger per unit (m = 2^b), so the charge of the bits that fall cancels that of the bit that rises, and each bit's inverter is sized with its switch gates. The steps at 124/125 came to -4 % and 0 %.
- **Carries still lag (open).** With weighted switches the 127 to 128 carry still lags whichever way the code moves (-217 % and +356 % at tt in the high band, -216 % and +350 % in the low band) and 63/64 gives -34 % and +57 %, because every unit breaks before it makes on its falling bit and the two diode nodes sit apart. Listed as fine_step_lb and fine_step_hb.
- **Cascode and NOR driver: steps met more, operating point lost.** A second try used switch widths following the bit weight (0.15 um up to 4 um), a PMOS cascode on each unit (gate from 16 units into a 4/0.26 um diode, about 0.32 V) to hold the unit drain still, and a cross-coupled NOR driver per bit. At tt it gave +2 % and +3 % at 124/125, +28 % and -63 % at 127/128 and +47 % and -61 % at 63/64 (high band, coarse 19), with every dco bench row met at tt and fast, but at slow the operating point failed at four low-band points, and a stiffer cascode bias still failed at one. It was not put in. Sharper edges, larger NOR gates, drivers scaled with the bit, 100 fF on each diode and skewed inverters did not bring 127/128 within 20 % either.
- **NAND make-before-break with the cascode.** The NAND driver in the same try left a lag at the carry (-72 % and -1 % at 127/128), where the NOR driver leaves about +2 ps of advance either way.
- **dco bench operating point in mismatch sample 4.** With the weighted DAC switches, the high-band deck of the dco bench in mismatch sample 4 failed its transient operating point (timestep too small at the bias cell's HBT xq1[7]), so band_overlap_mismatch and band_coverage_mismatch had no figure there (CI run of e4cf5ed). Newton's first try from the deck's starting guesses overflows the bias cell's self-heated HBTs ("temperature limiting function received NaN") in every sample, and only in sample 4's high band did the gmin and source stepping that follow fail too. The sampled rows now read the dco_range bench, whose deck sets `option noopiter` so that the operating point goes straight to gmin stepping, and every sample converges there. The dco bench keeps its own deck, because noopiter lost two of its 77 high-band operating points at slow, and it runs no samples now.
- **Settling within one transient.** A first dco_range sweep that stepped eleven coarse codes a run left the codes after a carry into bit 4 up to 0.065 % slow while the bank plates it let float recovered. Runs now start at the carries into bits 3 and 4, eight codes each, and every point agrees with the dco bench's table at tt within 0.06 %.
- **Fine curves stepped inside one transient.** A first dco bench sweep took each fine curve (coarse 0, 15 and 31) in one run from fine 255 down through 192, 128, 127 and 64. After each fine step the period moved for several nanoseconds (0.2 % ten cycles after the step from 255 to 192, high band, coarse 0, branch run of that sweep at tt), so that code never settled within its hold, and the later codes of a run read a warmer ring than the first. Read from the last cycles of each hold, fine_gain_ratio came to 1.173 against 1.244 from one run a point and the 127 to 128 step to 0.72 against 0.82 MHz. The fine curves stay one run a point, and only the bank's codes at fine 0 and 255 are stepped.
- **Segmented DAC, driver chain of two inverters.** The first segmented DAC (15 cells of 16 cascoded units over 4 binary bits, one switch pair a unit) drove MS from an inverter and MN from a second one. Every segment boundary then led by 62 to 99 % of its step whichever way the code moved (dco_step, branch run of f05d80e's DAC at tt, worst 64 to 63 at -99 % in the low band), while 124/125 stayed within 6 %. With ideal gate drives in a DAC-only deck, a skew of 30 ps between a and b alone gave +52 % at 127/128 and the opposite skew -53 %, and no skew gave 1 %. Whichever switch moves first, its channel charge on the unit side ends on the other diode, so each pair moves charge between lbias and mbias in every event, and at a boundary 31 pairs do it on one edge. Sizing the chain for fast rises (make before break) made it worse (81 to 128 %) and for fast falls gave 45 %. b now comes through a pass gate (l = 0.7 um) beside the inverter that makes a.
- **Boundary charge that follows lbias - mbias.** With the skew gone, 63/64 still led by about 30 % both ways at tt in the DAC-only deck, and 127/128 by 1 %. A switch pair that moves from one diode to the other carries the charge of its node u and of its channel across the 80 to 105 mV between them, and a boundary moved 31 pairs. The units now share switch pairs (four units a pair in the binary quads, 16 units on five pairs in a thermometer cell, five pairs in the binary cells together), which took 63/64 to +12 and -21 % in the low band at tt, -32 % at slow and -19 % at fast (dco_step, branch runs of 804731e). Two more changes followed. The thermometer cell's switches went from 0.15 to 0.18 um, which evened the gate charge of the cell against the binary cells' (the boundaries had lagged by 4 to 6 % both ways), and the cascodes went to 0.15 um, with the replica diode four times wider so that pcas sits 0.1 V lower and the units keep 0.16 V at slow. Worst steps then read 13 % at tt, 24 % at slow and 16 % at fast in the low band (branch runs of 987d5ce).
- **Units short of headroom at slow.** With the narrow cascodes the units kept 0.16 V at slow, and there the boundary steps came out 17 % smaller than the ordinary LSB (4.66 against 5.58 ps at 127/128 and 124/125, low band, branch run of 987d5ce), which also inflated their share. The cascode replica's diode is now sixteen times the density-matched size, so pcas sits about 0.15 V below the diodes and the units keep 0.21 V. Worst steps read 12.5, 21.2 and 15.1 % in the low band and 12.1, 20.9 and 14.6 % in the high band at tt, slow and fast, all at 64 to 63 (branch runs of c101f3f). Thermometer switches of 0.19 um instead of 0.18 gave 20.4 and 20.1 % at slow (branch run of c101f3f with that change), still over the row, and were not taken. What is left at 63/64 at slow is the listed miss; a switch node held by a common cascode per side would take it further.
- **Nested multiplier.** A cell netlisted with two units inside (m = 2 on the unit source) and instantiated with m = 8 gave half the current, because the instance's m replaced the inner one. Units that share a pair are now one multi-finger device (ng), and instances carry m only on cells whose devices have m = 1.
- **Two-unit cascode lost headroom at slow.** A 0.15 um cascode for two units left the unit source 0.12 V of drain-source voltage at slow, and the full scale fell by 7 %. The cascodes now keep 0.15 um of width a unit, as the replica does, which leaves 0.17 V at slow.

## DCO multiplexer and output buffer

- **Band switch took over 300 ns.** The mirror gates were switched through CMOS pass gates that sat in subthreshold at slow and cold. The gates are now fixed, with series NMOS tail switches. At w = 20 um these dropped up to 240 mV and left the slow tail 6% short, so they are w = 60 um (70 to 130 mV drop).
- **Output buffer current sigma of 3.6%.** The 1 um² reference diode was too small. It is now made of 2u/2u units, giving 1.6%.

## Frequency counter

- **Racy clock gate.** The TSPC flop glitches its output once a cycle, so a gate enable taken straight from the two-flop synchroniser could clip a counter clock. A third flop on the opposite edge now changes the enable only while the gated clock is low.
- **Time step too small in the 2.2 GHz bench.** The end of the clear edge fell exactly on a ring-edge breakpoint at slow and fast. Clear and gate edges now sit at least 23 ps from every source breakpoint.
- **One count off at tt.** A gate edge close to the flop's sampling instant gave a = 705 for exactly 704 periods (fcount_fast, tt). That is inside the one-count ambiguity of the gate phase, and at the bench's present gate phase both counts read 704.

## TDC and reference buffer

- **Flops decided in pairs.** Comparing each tap with the previous tap made odd codes almost vanish (DNL of 1 LSB at tt). Where a falling tap meets the next rising tap, both flop inputs sit below the NMOS threshold and the flop cannot decide. Each tap is now compared with its own local complement.
- **Bubbles with a mid-rail reference.** A resistor divider at vdd/2 as the comparison input gave bubbles (0101) at tt, because with one gate at 0.6 V the flop took over 150 ps to decide and the edge reached later taps meanwhile. This was dropped in favour of the local complement.
- **Alternating bin widths.** With a balanced complement inverter, rising and falling taps were caught 27 ps and 45 ps after CKR at tt. A skewed complement inverter (1 um N, 0.15 um P) brings the difference within 4 ps at every corner.
- **CKR too late.** The first CKR driver was undersized and put the sampling point about six stages late. The driver was upsized, the replica cut to nine stages and the first driver stage tuned (0.6/1.0 um) so that code 16 centres on zero offset.
- **Stage delay over the plan.** A two-inverter buffer is about 55 ps at tt in this kit, so the line uses single-inverter stages, and even these give 35.5 ps at tt and 50.1 ps at slow against the plan's 25 and 40 ps (tdc bench). The row tdc_step stays pending at slow, and the noise budget must use 50 ps there.

- **Binary carry of refdtc.** One small inverter made each bit's inverted switch gate, and the swing on the middle node coupled into the larger bits' PMOS gates. Bit 3 came out 5% short, so the 7-to-8 step was 0.36 of the target. Each bit now has two local inverters sized with the bit.
- **Replica length with refdtc.** refdtc at d = 0 was taken as about 5 line stages and the replica cut to 4 stages, which moved code_at_zero to 14 at tt. It is worth about 3 stages, so the replica now has 6 (code 16 at tt and slow, 15 at fast).
- **In-situ dither measurement.** Measuring refdtc inside the whole TDC with a 100 ps maximum step scattered its steps by about half a step. It is now measured in its own deck at a 2 ps maximum step.
- **refbuf drivers in one stripe.** The single-stripe last stages doubled the output load through their junctions, and the edge was 79.9 ps at slow. The last three driver stages are now drawn in fingers (29.7, 42.6, 21.6 ps at tt, slow, fast).
- **Faster TDC stage, not taken.** Fingers alone gave 44.8 ps at slow in a 12-stage chain. A doubled stage in fingers, with refdtc scaled and the replica cut to 4 stages, met every row at tt (26.8 ps) and slow (36.7 ps), but at fast (19.7 ps) the bench's fine window read the flops' 2 to 4 ps time-step scatter as non-monotonic at a 20 ps step and failed to bracket the code edges at 5 ps. The first cut's figures carry the same time-step error.

## Divider

- **Clock pair too weak.** A minimum-length NMOS gives only about 15 uA/um at Vgs = 0.6 V, so the prescaler tails sat at 0.1 V in triode. The clock pairs are now 10 um wide with 0.3 mA tails and gates near 0.8 V.
- **No headroom in the first CML-to-CMOS converter.** Follower outputs at 0.4 to 0.7 V drove an NMOS pair whose source ended near 0.02 V. It was replaced by a PMOS pair with its tail at vcc and an NMOS mirror load.
- **Self-oscillation with no input.** A 60 to 75 mV offset between the master and slave clock gates left each slave's track pair a third of the tail with a gain of about 2, and the latch ring ran near 1 GHz with inp = inn. A DC sweep showed that 100 mV still gave one toggle at slow and 120 mV or more was quiet at every corner, so the offset is now 130 mV and the coupling capacitor was raised to 0.86 pF to keep the clock amplitude (prescaler_quiet bench).
- **Slow bias start-up, then overshoot.** 20 uA needed about 30 ns to charge 1.5 pF of mirror gates. A source-follower helper fixed that, but with a 1 ns ibias step the mirror bias overshot to 0.55 V at slow, the latches drew twice their current and the HBT model's self-heating returned NaN. The helper is now 10 um wide, and the benches ramp ibias over 5 ns as the bias block does.
- **Replica HBT for the OR reference.** Its base was on vcc, and at power-up its collector lagged by about 0.5 V, which gave the same NaN. The replica HBT is now diode-connected, and its leg was rescaled (3 kOhm) to put the reference mid-swing.
- **No DC operating point.** The latches and the HBT model's NaN stopped the operating point at some program words. Every divider bench powers up from zero with uic and caps its step at 8 ps, because steps above about 15 ps also failed during power-up.

- **First count 19 instead of 20.** With a static differential input during power-up, the AC-coupled clock gates took about 8 ns to settle and the prescaler divided by 2 and 3 meanwhile. The power-up now holds both inputs at the common mode.
- **NaN in the slow power-up.** With the bias cell in the deck, a latch regenerated at 103 ns as its tail current crept up, and VBIC self-heating gave a NaN with 1 ns and 0.25 ns steps. At slow the bench now starts from the settled bias cell held at its operating point.
- **fcount operating point through the transient fallback.** clear was low at the start, so every ripple-counter bit floated in DC. The fcount benches now hold clear high from t = 0, and the operating point converges by gmin stepping at every corner.
- **Faulted prescaler had no operating point.** With the clock-pair offset at zero the prescaler has no stable point, so prescaler_quiet's start crashed at slow and fast and the fault was not caught. The bench now starts from rest with the settled bias cell on its own supplies.
- **Bias collapse in a start from rest.** A start from rest with no held state collapsed the bias cell for over 100 ns, and the real prescaler toggled 8 times at slow. The bias cell now stays on steady supplies.
- **Faulted ring invisible at the output at fast.** The faulted core ran at about 3.3 GHz and the CMOS output never toggled. The bench also counts the core's differential output beyond 50 mV.
- **Miscounts at the fast-resistor crossings.** At the crossings with fast resistors and 1.14 V the bias unit is 29 uA, and prescaler_fmax missed one or two input cycles a period at 1.2 GHz while the divider gave 6 wrong ratios at fast_hot_low (doc/crossings.md). Traced and mended in the next entry.
- **Short range-end run.** The dco_ends crossing deck sized its coarse-31 run from the coarse-0 period, which was too short. It steps four codes at a time.
- **Prescaler at fast resistors and 125 C (mended).** At fast_hot_low and slow_fast_passives the clock drive left in the slave's phase (85 to 100 mV) was too small for the hot HBT hold pair of the master, which lost its state, so the prescaler miscounted at 1.2 GHz with a 250 mV input (divider: 6 and 2 wrong ratios, 12 and 8 wrong first edges, div high 1.79 and 2.942 ns). No div_bias change mended it. The hold-side clock device of div_latch and div_latch_or is now 15 um, with the track side at 10 um. The divider then gave 0 wrong ratios and first edges with div high 3.524 and 3.547 ns at the two crossings, prescaler_fmax and prescaler_quiet met their rows at the three corners and four crossings, and the planted gate-offset fault still gave 947, 737 and 1,222 toggles at tt, slow and fast. The divider's delay rose by 11 to 13 ps (600.4, 783.5 and 477.7 ps at tt, slow and fast) and its spread over the ratios by 3.5 to 5 ps (branch runs of 9610eec against ce3a3ed, doc/crossings.md and doc/divider.md).
- **Stale crossing tops.** The prescaler_fmax tops of the crossings came from the first-cut DCO and lay below the present high band's reach at fast_hot_low (5.48 GHz) and slow_fast_passives (4.78 GHz). They are now 5.65 and 4.93 GHz.
- **Clock without breakpoints.** The PULSE clock sets a breakpoint at each of its four corners a period, and the solver cuts its step after every one, so 1,290 of the 2,825 time points of the N = 20 run at tt are shorter than the 15 ps cap. A B-source trapezoid of the same shape, which sets none, ran that deck in 2,147 points and 41.4 s with every vector kept, where the PULSE deck took 44.9 s with only the written vectors kept (ngspice's elapsed time, one core each). The delay moved by +0.94 ps and div high by 0.3 ps, but the prescaler current read 2.342 mA against 2.357 mA (-0.6 %). The bench takes a plain mean over the time points, which the points crowded after each corner weight. The time-weighted means of the two runs agree within 0.005 % (2.3421 and 2.3420 mA). A time-weighted mean would allow the B-source clock everywhere, but it moves the printed currents by about 0.6 % (runs of the N = 20 deck alone, from the tt run of cfebc75). The N = 32 run, whose means are printed, keeps the PULSE clock, and the other ratio runs and the restart sweep now take the B-source clock.
- **Divider runs at 20 steps a cycle without the cap (not taken).** With the B-source clock, letting the ratio runs and the restart sweep step at 1/20 of the input period (25 ps at N = 20) instead of at most 15 ps took the ratio runs from 36,112 to 18,968 time points and the sweep from 11,820 to 5,412 at tt. Every count held, but the launch delays moved by +1.7 to +3.9 ps while N = 32 kept its 15 ps steps, so div_delay_ps read 590.7 against 588.2 ps and div_delay_spread_ps 10.74 against 7.11 ps (branch run of a232d42, tt). The runs keep the 15 ps cap, with which no delay moved by more than 1.6 ps at tt and 2.4 ps at fast.
- **Divider halt with no input edge after it.** The first halt stopped a ratio run 0.2 ns after its second div rise. At slow the launch delay is about 770 ps, so at N = 26 no input edge came between that rise and the halt, and the period count stopped the bench (branch run of 3b95a43, slow). A halted run now goes on for one input period and 0.2 ns after its last div edge.

## Closed loop

- **No operating point for the whole deck.** gmin and source stepping fail in the bias core, a DCO stage and the TDC. The loop bench ramps the supplies over 20 ns, runs 500 ns with the logic at rest and starts each loop run from an .ic of every node.
- **The frequency counter stopped the supply ramp.** With fc_clear low the ramp ended at about 30 ns on a time step too small at fc_gate. The bench holds fc_clear high, with the counter idle in lock as the logic will keep it.
- **The DCO did not start after a late enable.** With en rising after t = 0, dco_hb gave no oscillation within 3 ns. The static codes come from bench sources through 200 ohm, and a 50 uA, 50 ps current kick into one ring node starts the ring.
- **Preset code not loaded.** The filter loads its preset on a CKR falling edge while restart is high, so with one load cycle the fine code started at 128. The reference now starts high, so CKR falls once before the loop closes.
- **Short first divider period.** After restart the first div edge comes about 26.4 input cycles later instead of 32, because the program counter starts from its load value. The fitted oscillator-divider model of run a includes it.
- **Limited capture range.** div is high for only four DCO cycles (1.25 ns at 3.2 GHz), shorter than the TDC line at slow. A div edge more than about 0.7 ns early lets its falling edge into the line, the code reads as late and the loop pulls the wrong way, which ran away in run a. The plan's claim that a saturated TDC still pulls with the right sign does not hold there. Both runs start a few TDC steps from lock for now, and the pulse width is listed in signoff/pending.
- **d_osc left a stale edge.** The XSPICE oscillator queues an edge at its first call that nothing withdraws, which broke a divide-by-N model built on it. The behavioural oscillator runs free and a gated d_fdiv divides it.
- **d_cosim lost two input bits.** The Icarus shim passes at most 32 bits through one port, so din[33:32] (ckr and rst_n) were lost. The bench compiles a small adapter that splits the input into a 2-bit and a 32-bit port.
- **vbn off after the supply ramp.** The vbn filter's 160 ns time constant left vbn 17 mV off after the 500 ns ramp, and starting the ring moved it another 7 mV, so the DCO fit came out about 3 LSB off and run b drifted. Setting vbn to the diode's voltage in the deck cut the drift from about -40 to -10 ps/us; what was left still stopped lock at tt.
- **Supply ramp stalled with the retimed counters.** The divider fit's supply ramp stopped on "Timestep too small" at 13.5 ns in the prescaler bias HBT. A 0.2 ns first step fixed it.
- **Phase step aimed off by the retimed restart.** The retimed restart moves the first divider edge by up to a prescaler period, so the planned 8-step phase step came out +160 ps instead of -278 ps. A short aim run on the same deck now finds that edge, and run b's reference edge is placed from it.
- **refdtc missing from the loop cells.** The loop bench's cell list lacked refdtc.
- **Deck DCO faster than the table.** The whole deck's DCO ran 0.35% (tt) and 1.4% (fast) faster than the lone, settled DCO of the table at the same code, so the model's presets were 9 to 28 fine LSB off the deck's lock code and run b's phase walked away. Run b now takes its fine code from the aim run's measured period. A version that projected the aim run's drift forward picked fine 142 instead of about 127 at tt and was dropped.
- **DCO table taken too early.** The table was taken 1.2 ns after the kick while the period grew by 0.6% up to 25 ns. Each point now starts from a warmed-up state and counts once its period changes by less than 0.05% between two windows. Since the table's points share transients, a window is three cycles.
- **Fine-code glitch after reset.** The fine bus holds its reset code 128 for about 1.7 ns, and the DAC takes over 10 ns to recover, so the aim run's period is taken at its end.
- **Slow power-up stall.** The whole deck's ramp at slow stopped on a time step too small where the prescaler's converter output switches as its bias rises, with every integration method, step and tolerance tried. The ramp is now 60 ns, followed by a hold with a temporary 25 mV split on the mux outputs and 50 ps steps around the stall, and run b ran and locked at slow in the CI run of 8bb216e.
- **Deck gains rounded to 16.** The deck's filter took Kp and Ki in 2^-6 and 2^-12 and widened them by 16, so run b ran the trim's 107 as 112 at fast. It now takes the trim's 10-bit gains in the filter's own 2^-10 and 2^-16.
- **Run b out of lock.** Run b started with the divider 8 TDC steps early and the dither stopped, so its reference spur came from cycles that were not in lock, and the falling code that an early divider asks for is the direction in which the DAC's carries help the correction. It now holds three cycles in lock with the dither into refdtc, reads the spur there, and then moves the reference edge so that the divider is 8 steps late.
- **Dither of zeros in lock.** From its reset state the LFSR puts out 0 on its first three cycles, because the single set bit takes that long to reach the low four bits, so run b's cycles in lock would have seen no dither. The deck's filter starts from the state that 1,000 cycles of dither reach (0x7B0F), which gives codes 1 and 10 there.
- **Too few cycles after the step at fast.** With three cycles in lock inside the same ten reference cycles, the code first answers the step two cycles later, so only four divider edges follow its answer. At fast (kp 107, 25.0 ps steps, fine 115 for a lock code of 115.44) the phase drifted about 5.4 ps a cycle late in lock, rose from 231.3 ps at the step to 238.1 ps before the code answered and came back only to 217.6 ps, 6% below the first, against the judgement's 10%, so locked read 0 there although the period followed the code with 1.05 times the fitted KDCO and every divider period counted 32 (signoff sim of 3e451f9 at fast). At tt it passed with 13% (294.5 to 257.4 ps). The same shortness leaves run b's correction at about 46 ps, 1.3 TDC steps at tt and 1.8 at fast, which is too little for the 20% row to tell a KDCO 1.3 times the fitted one from the World's own error at either corner. Two or three more cycles after the step (a run 20 to 30% longer), or a judgement against the phase that the held code would reach, would answer both; neither is made here.
- **Negative divider delay at fast.** The divider fit gave -442 ps at fast, because the count from release took in a prescaler cycle begun before it. The model comparison takes the delay wrapped into one prescaler cycle.
- **Supplies lost past the 99th port.** With the fine bus in, adpll_top took 106 ports and behav_settle_top 102, and ngspice 45 read vcc and vdd, which then sat past the 99th port, as the .params of the same name inside the subcircuit. The settling top's parked outputs hung on a node named {vcc}, the operating point failed on a singular matrix at outp, and CKR never toggled in a short settling deck. Both tops now list vcc, vdd and vss first, and a unit test keeps every port named like a parameter within the first 99.
- **Fine steps started from another deck's state.** The loop and model benches handed the DCO table's warm state at coarse 16, fine 128 to the fine-step fit, which now runs on its own deck of both DCOs and the mux on one bus. None of that state's nodes exist in the bus deck, and ngspice ignores an .ic on a missing node, so the fit would have started cold and without the ring's kick (found by reading, not run). The fit now warms up on its own deck, which took 82 s of CPU before its 416 s step run for the high band at tt (fine_step.fit_bits run alone at tt on 0d4bd68, outside signoff).
- **Run b before vbn had settled.** With the vbn short opening on slow edges, run b at tt started 0.5 us after the DCO's enable while vbn was still coming back to ibias. The period moved by -1.1 ps/us through the run, its three lock cycles drifted about 3 ps from the model's, and model_agreement read 21.8 % against 20 (loop bench, branch run of 2330ba1). The whole deck now holds its supplies 1.5 us longer before the ring is kicked.

## Logic

- **Gate left open after a cut-short count.** A ratio write or a cleared enable in the middle of a count left fc_gate high for one cycle after the DCO enables and the band had changed, because afc and trim saw the stop a cycle late. The top now gates fc_gate, fc_clear, fc_sel and ring_en with the sequencer's run flags, which switch on the same edge as the enables.
- **LOST and LOCKED alternating.** Found by reading the code, with no test written for it: without auto-relock, a fine code at a rail with a small error would have made LOST and LOCKED alternate every cycle. LOST now returns to LOCKED only while the loss condition is clear.
- **Trim too large.** The first trim used full combinational multipliers and shifted-divisor dividers (7k cells, 11k for the whole logic). The ring part of the gain is now formed by shift-and-add and a long division during the fine counts: 2.5k cells (6.5k in all), 12 cycles after the last count.
- **Reset case hid a flop left out of reset.** Run after the other cases in one simulation, the reset case missed a flop left out of reset (shown by a planted bug). It now runs first, and the world counts unknown codes instead of crashing.
- **Prediction from a cleared count.** With manual codes, the lock-code prediction would have used the cleared search count and put the KDCO counts at 127 and 255. With manual codes the counts are now centred on the manual fine code.
- **Kp quantisation of 2.9%.** Kp in 2^-6 steps rounded by up to 2.9% at the smallest gain. Kp now has 10 bits in 2^-10 steps (0.6% at the smallest Kp of 82.7 units), and Ki uses the same integer in 2^-16 steps.
- **Manual codes changed under a closed loop.** With manual codes on, a coarse code written in LOCKED, or the manual bit set in LOCKED, reached the DCO at once, because the coarse code and the preset were taken straight from the register. Lock stayed high until the loss detection saw the error: 8 cycles with the DCO 1.5% slow in the logic bench case manual_coarse_written_in_lock on the RTL of ce3a3ed. The manual codes in use are now held from the edge on which calibration starts, and any other change of them, or of the manual bit, outside OFF and BIAS_UP starts calibration over on the edge on which the held codes move, so lock falls on that edge. The cases manual_coarse_written_in_lock and manual_bit_set_in_lock fail on ce3a3ed and pass now (branch run of b79df31).
- **Sigma-delta add in the half cycle.** The review's synthesis at the kit's slow library put 5.46 ns of logic in the half cycle from the PI output registered on the falling edge through the sigma-delta's add to the fine code, against 4.78 ns, before any thermometer decode. The add now runs on the falling edge with the PI update, because the residue of the last code is already known, and the half cycle holds only the code's register, the choice of source and the decode. The model's trace on the RTL stayed bit-exact (tests/cosim_trace.py). This was not timed again, because no flow was run.

## Model and noise estimates

- **DCO drift after a kick start.** The first-cut DCO drifted 1.5% over its first 8 ns after a kick start (the vbn kick of the design review's finding 18). The model's DCO table is measured from 1.2 ns after the kick, which suited the filtered vbn that was tried. With the first-cut DCO back, the table carries part of that drift, which is listed in signoff/pending (model_dco_table).
- **Coarse bank not a sum of bit weights.** A linear fit of the period against the bit weights missed code 31 by 1.1%. The table now fits period = p0 + S + aS^2 exactly through code 0, the single bits and code 31.
- **Slow ring fit.** The ring fit with two TDCs took 248 s. One TDC switched from 32 to 16 stages takes 53 to 68 s.
- **Noise estimate time-step failure.** The DCO noise estimate failed once with "timestep too small". The model bench now prints the figures that need no noise and exits 1.
- **Two DCO copies failed their operating point with an initial condition.** Both copies are now started by the same current pulse.
- **Interpolated bias points.** Freezing the ring at interpolated times put the junctions a few mV off, and the operating point failed or took minutes. The frozen points are now taken at exact simulation steps.
- **gmin stepping.** Skipping gmin stepping broke the transient at tt and slow but was three times faster at fast. A one-point probe now chooses per deck.
- **Correlated nodes.** Treating the held nodes as independent put the ring's white noise 7 dB too high, so ISF-weighted current sums are used instead.
- **Static runs of unequal length.** The period with no injected current came from a run of 14 low-band periods while the injected runs were 14 high-band periods long, and in a still-drifting ring that gave the main tail's term the wrong sign (+669 instead of -282 MHz/mA at fast) and a 112 MHz flicker corner. Every static run now stops at the same instant, with central differences of +-20 uA.
- **Thermal noise counted as flicker.** The kit's resistor labels both of its noise parts alike, and the bias path's thermal noise below its 3 MHz pole was counted as flicker. The parts are now told apart by their spectral shape.
- **Two copies under mismatch.** Two DCO copies in one deck drew different mismatch and ran 2% apart, so a kicked crossing fell far from the other copy's. Each deck now holds one copy, with a kick-free reference run on the same breakpoints.
- **Kicks bunched in phase.** Kicks placed by a fixed period bunched in phase under the start-up drift, and the ring's share moved by 3 dB from seed to seed. They are now placed from the crossings of a kick-free run, 12 per node.
- **Divider fit under mismatch.** In mismatch samples 4 and 5 the divider fit's supply ramp stalled on a NaN in the HBT model (the prescaler bias HBT during the ramp in sample 4, the mux HBT after it in sample 5), with 1 ns steps and with a finer first step. A third try with a longest step of 50 ps goes through in about 51 s CPU. No floating node or device out of range was found.
- **DCO noise operating point under mismatch.** In samples 1 and 2 gmin stepping held vbn, whose only path to ibias is the filter's 3 MOhm, near ground until its last steps, so the whole ring turned on at once and Newton met a NaN in the HBT model. One operating point with vbn tied to ibias by 1 Ohm (less than 1 mV away) now gives nodesets for every deck of the estimate.
- **Source shares printed as zero.** The jitter share of a source is the root-sum-square difference from the run with no noise, and the TDC, refbuf and divider add about 1% to a 2 ps floor that scatters by more than that from run to run, so a negative difference was printed as 0. An unresolved share is now logged and not printed.
- **Lost divider edges at fast.** The divider fit at fast gave a delay of -442 ps from the counted DCO edge, and the model, which makes each divider edge once the DCO reaches its count, put some edges after the CKR edge, so the TDC saw no edge in 1 to 3% of cycles. The tone runs read +55 dB and 0 degrees, and later 11 of 13 ratios stayed in TRIM. The model now takes the delay within one prescaler cycle (808 ps at fast).
- **Tone fits swamped by the loop's noise.** The loop's own wander (about 20 ps rms) swamped a tone of a fifth of a step over 8,192 cycles, so single points scattered by 5 dB and margins read 55 to 102 degrees at tt. Each tone run now subtracts a quiet twin run from reset with the same seed and no tone, which must draw the same random numbers.
- **Tone grids too narrow for a faulty loop.** The bandwidth grid ended at 2.2 MHz and the margin grid at 1.2 MHz, so with the fine DAC's MSB at half weight (which doubles the trimmed Kp) the model bench stopped on "the loop gain never crosses unity" instead of printing a bandwidth of about 2.1 MHz. The grids now reach 4.5 and 3.0 MHz.
- **Both tone sets in one record.** A randomised greedy search found no placement of the 11 reference tones and the 11 injected tones together on whole-period bins of one record, within 20% of their targets for 8,192 cycles or 10% for 16,384, with no tone on a harmonic or a second- or third-order two-tone product of another. Each set alone is placed within 1% (reference) and 2.3% (injection), so each set has a record of its own after one lock, and one quiet twin repeats both.
- **A ratio on the carry stopped the model bench.** With bandwidth measured at all 13 ratios, N = 31 at fast locked at fine 128.0 on the 127/128 carry, where its closed loop stayed within 3 dB of unity up to 4.5 MHz and its loop gain above unity up to 3 MHz. The bench raised an error after printing, and signoff judged every model row at fast as not measured (branch run of 8771409). A response that never falls 3 dB is now printed as the grid's end, a bound outside the row's range, and a ratio with no unity crossing leaves pm_deg unprinted, so only the bandwidth and phase margin rows fail there. Both stay listed until the segmented fine DAC is in.
- **Fine steps taken as instant.** The model stepped the DCO at once on every code change, while run b's periods showed about 10 ps of lag on each 123 to 124 step, so the model corrected more slowly than run b (21.7% at tt). Each bit's rise and fall is now fitted from one run of the lone DCO (adpll/fine_step.py), and the model and the run b comparison sum the bits that a change toggles.
- **Bits fitted at one code.** The model fitted the DAC bit by bit from fine 128 at coarse 16, where bit 7 went from 128 to 0 and back (a recovery from cut-off), and summed the bits that a change toggled, so its 127/128 carry led going down where dco_step lagged both ways, and one fit served every coarse code of both bands (design review finding 22). The transient also moves with the code, because lbias and mbias sit apart by different amounts along the DAC (finding 29). Each kind of cell of the segmented DAC (a unary cell and the binary cells of 8, 4, 2 and 1 units) is now fitted rising and falling near fine 104, 128 and 152, in one walk a band in dco_step's deck, at the coarse code that calibration picks for the middle of the band's ratios (the lock code's own in the loop bench), and the model takes each figure at the middle of a step, straight between the fitted codes and held beyond them. The walk also takes dco_step's boundaries, which stay out of the fit, so the model bench prints its own sums against them. On the low band at tt (coarse 7) the sums came within 1.9 % of the step at 111/112, 124/125, 127/128 and 143/144, and within 11.7 % at 63/64, which takes the figures of 104. The high band (coarse 24) came within 0.4 % and 11.9 % (scripts/cell_fit.py, branch runs of d2bbde1). At slow the high band at coarse 2, where run b runs, came within 1.2 % at the four upper boundaries, but 63/64 missed by 13.7 % going up and 17.9 % going down, where the walk measured +17 % and -32 % of the step against the model's +4 % and -14 % (branch run of 20f8661). At fast the low band at coarse 4 came within 1.9 % and 10.9 %, and the high band at coarse 31 within 0.2 % and 11.2 % (branch runs of d1fddcc). A fit code near 64 would carry that region instead of holding the figures of 104.
- **Run b compared with a model of its own.** StepWorld, a linear KDCO, a uniform TDC and the loop filter alone, followed run b within 7.2% at tt, but it was not the World that makes the model rows. The World of adpll/model.py, started from run b's measured state and driving the deck's RTL, reads 20.74% at tt (branch run of e15a68b). Its TDC reads one code more than the deck's at three of the seven cycles after the step (by up to 11 ps at dither 12, 8 steps from the lock code), and the bit sums of the fine DAC's steps, fitted at coarse 16 around 128, give the 126 to 129 step a lag of 15.4 ps where run b shows about 8 ps. That error has the size and sign of a KDCO 1.3 times the fitted one, so such a KDCO reads 18.2% and a reversed refdtc 12.9% against run b, and neither fails the row there. Held to its own record from run b's start, the World catches both (42.8% and 23.2%). The comparison stays with the World, and the row and those two tests are listed.
- **Dither-off case stopped the bench.** With the vbn filter capacitor slipped to 20 fF, the dither-off bandwidth at tt found no -3 dB point in its grid, and the model bench stopped before its judged rows. That figure is our own, so a missing one is now logged and not printed.
- **Lock code on the 127/128 carry under mismatch (open).** In mismatch sample 4 at tt the jitter bench locks at fine 127.7, so nearly every sigma-delta toggle switches all eight DAC bits. With that sample's measured step responses a step up loses about 16.7 ps and a step down about 12.1 ps of phase, and the run with no device noise already reads 14.84 ps (15.51 ps with it). Sample 3 locks at fine 111.1 beside the 111/112 carry, and its floor rises to 3.5 ps (12.85 ps in all). The model bench stopped on the same sample before, because its N = 32 tone response never crossed -3 dB. The fix is the segmented fine DAC of the plan, and jitter_mismatch stays listed until it is in.
- **Kicks taken in the order that waits least.** Taking, after each kick, whichever waiting kick's phase comes first kept the 48 phases of the in-turn schedule and shortened the kick runs from 111 to 87 periods (about 19% of their CPU). Kicks then follow one another at the least gap of 1.6 periods, so the window read after the one-period settle holds about 0.6 periods, and at tt the samples at the same phases moved by up to 45% (main tail), white FM by -0.48 dB and the 1/f^3 corner by +11% (slow: -0.03 dB and +0.7%). The nodes are still kicked in turn.
- **Kick runs at 30 steps a period.** A quarter less CPU in the kick runs, but at tt white FM moved by +0.85 dB and the corner by -17% (the ring's share by +1.0 dB). The kick runs keep 40 steps a period.
- **Four bias points.** Every other point of the eight, read from the same .noise files, moved white FM by +0.23 and -0.24 dB at tt and +0.44 and -0.49 dB at slow, and the corner by -3 to +12%. Eight points stay.
- **Kicks placed at the guess's time step.** With the first run stepped at the guessed 312.5 ps while the ring runs at 300 ps (slow), its period came out about 0.01% long, and the kicks landed up to about 2% of a cycle from where a run at the ring's own step puts them. White FM moved by +0.32 dB and the corner by -6.9% from the estimate whose kicks were placed by a kick-free run as long as the kick runs, where a first run made again at 300 ps moved them by +0.16 dB and -3.7%. A first run more than 3% from its guess is now made again at its own period.
- **Nodesets for the frozen deck at slow.** Every operating point of the frozen deck at slow went to gmin stepping, each about 3 s, even with the exact solution of the first bias point as nodesets, because Newton's first try overflows the self-heated HBTs there. Where the probe shows plain Newton failing, the deck now sets noopiter (about 0.8 s a point less), and runs again without it if that loses a point.
- **Fill-in of one static run at slow (open).** The main tail's +20 uA static run at slow factors with 42,612 fill-ins against about 1,200 in the other runs (Sparse 1.3's pivot order), so as a 110-period run it took 268 s of CPU, 191 s of it in factoring, and as a 20-period run it still takes 47 to 59 s, against 8 to 12 s for its three twins.

- **Verilator for the model on the RTL (not taken).** Icarus alone takes about 89 us a reference cycle on the logic (100,000 cycles of a plain Verilog testbench in 8.9 s CPU), against 0.7 us for Verilator 5.046 (0.07 s), so after the driver and model were sped up Icarus was about half of each cycle. Built through cocotb 2.1's Verilator runner, the fixed cases of the model's reference run came out the same to the bit, and the noisy N = 32 case ran at 8,580 cycles/s against 6,020 with Icarus (branch runs of 8263743 on a loaded machine). We kept Icarus. A Verilator build takes about 25 s of CPU and every model run builds afresh, which eats most of the gain over the unit tests' short runs unless builds are shared. Verilator is two-state, so the driver's check for unknown outputs of the logic could never fire, and the RTL's width warnings must be waived to build. CI's tool check lists iverilog and not verilator.
- **Coarse bit turned off inside a table run.** A first table sweep that stepped several coarse codes in one transient let a bit turn off between points, and its bank plates floated below their resting level, so the following codes read 0.05 % (bit 0) to 0.16 % (bit 1) slow at tt. Within a run the coarse bits now only turn on after the first step.
- **Time step shared across codes.** Points read at another code's time step read up to 0.05 % fast (coarse 31 at the time step of coarse 8). Points share a run only where their own time steps differ by less than 3 %.
- **Fine 255 read on a slow tail.** The per-point table read fine 255 between 6 and 16 ns after the step, while the DAC's starved side still moved. A warm state at (16, 255) settles it, and the table's fine-255 points moved by +0.03 to +0.07 %.
- **Cut bank runs for the loop bench's band choice.** Fitting both banks from the cut runs of a fine-128-only fit, as the jitter bench does for its low band, was dropped before it was run. Those runs read coarse 1 at fine 128 right after coarse 0 at fine 128 instead of after fine 192, so the unchosen band's column would differ from the whole fit's, and because the model carries the DCO phase from one band's counts into the next, the later counts, the lock code and the gains could move. The banks are fitted from the whole runs that hold their fine-128 points instead, which reproduce those points bit for bit (loop bench fits and calibration at tt, branch run of e6ad797 against the whole fit).
- **Ring timing inside the tdc_fit run.** Running the ring after the tap capture in the tdc_fit deck was dropped before it was built. The tap arrivals need a 2 ps maximum step (see the next entry), the ring holds its frequencies only at 10 ps, and one transient has one maximum step, so the ring's 12 to 18 ns at 2 ps would cost more than its own run, whose operating point now takes about 6 s.
- **Longer time steps in the TDC, ring, divider and refdtc fits.** At tt the tdc_fit deck with a 10 ps maximum step moved the step by +0.45 %, CKR by +2.6 ps and a bin by 0.59 ps, and with 4 ps by +0.06 %, 0.3 ps and 0.085 ps for about 5 s less CPU. The ring at 20 ps read its periods 1.25 % long. The divider fit at 25 steps a DCO period moved the delay by +1.26 ps and still took about 80 % of the CPU, because the solver cuts its steps at the edges anyway. The refdtc fit with a 1.2 ns reference period instead of 2 ns held its delays within 0.007 ps at tt and fast, but at slow the delays of codes 9 to 15 came out up to 0.53 ps short, most likely because the cell had not settled from the previous edge. At tt 1 ns moved a delay by 0.069 ps and 0.6 ns by 5.4 ps. Each fit keeps its step and the refdtc fit its 2 ns period (runs of the fits alone at 48237d5).
- **TDC fit stop sized from the corner.** The thermometer outputs resolved 1.55 ns after the launch at tt and 2.31 ns at slow, so a stop sized from the corner would save about 250 of 1,350 time points at tt with little room for a flop nearer metastability in a mismatch sample. The run keeps 2.5 ns after the launch at every corner, and an output left between 10 % and 90 % of vdd at the end now fails the fit instead of being read as a code.
- **Bias equivalent in the power-up.** The table and step fits feed the DCO and its mux from the bias cell's Norton equivalent. With the equivalent in the power-up as well, the DAC's vbn ended the 500 ns power-up 7 mV above the bias cell deck's (0.4586 against 0.4516 V, lb at tt), because the equivalent's current rises with vcc while the cell starts later and vbn charges through its 3 MOhm filter for microseconds. The low band's bank ends then read 2.0 % and 1.9 % fast. The power-up now keeps the bias cell and only the warm-ups and runs take the equivalent, and every table point then agreed within 0.01 % (the fits with the cell and with the equivalent at tt, branch run of 65a4376).
- **Bias equivalent under mismatch (open).** The kit draws each device's mismatch in netlist order, so a deck without the bias cell ahead of its DCO draws other DCO devices than the power-up deck whose warm state it starts from (a second device ahead of a lone NMOS moved its drain current from 19.54 to 19.25 uA under mos_tt_mismatch, and one after it left the current alone). The jitter bench, whose only row is sampled, keeps the bias cell in its DCO fits. Placing the bias cell after the DCOs in every band deck, and probing it in a deck that holds the same instances ahead of it, should give the same draws, and a sampled check at tt is needed before the jitter bench takes the equivalent.

- **The model's TDC taken from its tap arrivals.** The model placed each TDC tap at its arrival time and put the one code that the fit read in the middle of its bin. The flops take rising and falling taps at different offsets, so the transistor TDC's bins alternate far more than its arrivals do: a sweep of the fit's own deck in 2.5 ps steps at fast found bins of 17.5 and 32.5 ps where the arrivals give 27.2 and 22.7 ps, and thresholds from 5 to 17 ones 8 to 20 ps from the model's. With the vbn short's new release, run b at fast locks at fine 111 with its phase near such a threshold. The model read one more one than run b in each lock cycle (16, 16, 17 against 15, 15, 16), its code fell to 110 on the cycle of the step where run b's held 111, and model_agreement read 24.7 % against 20 (CI run of f234008, and the signoff sim of 1a9525b at fast). The fit now finds the leads at which the word gains its 16th and 17th ones by bisection to 0.5 ps, and the model offsets every tap of each parity by its measured tap, which puts the sweep's thresholds within 1.8 ps of the model's. The bisection costs 10 to 12 runs of the fit's deck, 185 to 280 CPU s a fit against about 24 s before.

## Verification runs

- **Cell walk CPU (open).** The cell walk holds 43 steps a band (30 lone-cell steps that the figures need, the 10 judged boundaries and 3 moves), 225 ns in all, against the bit fit's 16 steps in 130.5 ns. In dco_step's deck, with both DCOs and both segmented DACs on one bus, it took 507 s (low band) and 738 s (high band) of CPU at tt, each after a warm-up of about 55 s (branch runs of d2bbde1 on a machine shared with other runs), and with its warm-up 576 s (high band) at slow and 710 s (low band) and 838 s (high band) at fast (branch runs of 20f8661 and d1fddcc). The one-DCO deck of the binary DAC ran a 295 ns walk of the low band in 99 s (branch run of cb06ac4), so the deck costs several times more a simulated ns than the bit fit's did.
- **Shorter holds of the lone-cell steps.** Holding a lone cell's step 4.5 ns with 1.5 ns to settle, instead of dco_step's 6.5 and 2.5 ns, took the low band's walk at tt from 513 to 414 s of CPU, moved the cell figures by 0.12 ps at most and the judged boundaries by 0.04 ps at most, against about 5 ps of step (runs of adf6836 with an early form of the bus deck of 804731e, on the DAC of f05d80e). The walk keeps the shorter hold, and its judged steps keep dco_step's.
- **Lone-cell steps of 3.5 ns (not taken).** With 3.5 ns holds and 1 ns to settle the walk shrinks from 225 to 194 ns, and at tt the cell figures moved by 0.063 ps (low band) and 0.034 ps (high band) at most and the judged boundaries by 0.037 ps at most (branch runs of ce26d17 against those of d2bbde1). Each fitted window is then 2.5 ns, which holds about five cycles of a low band near 2 GHz, the least that a line is fitted through, so a slower band at slow would stop the fit. The walk keeps 4.5 ns.
- **Bench limits on a slower machine.** On the 8-core machine of the CI run of afa7601, which runs the benches about twice as slowly as the one the plan's CPU table was measured on, the loop bench passed its 60-minute limit at every corner while run b ran, the model bench at fast, and, in branch runs beside eight other runs, the dco bench at slow and fast and the divider bench at slow passed their 30. Every row of those benches then read as not measured. The limits now follow the measured durations (loop 100, model 90, jitter 90, dco, divider and tdc 60 minutes), and the whole run stays over CI's 120 minutes there until the plan's CPU levers are in.
- **Coarser time step in the loop runs.** With 40 steps a DCO period instead of 50, the aim run at tt took 254 s against 291 s of CPU, but trapezoidal integration's period error moved its DCO period at fine 142 from 310.449 to 310.581 ps (+0.043 %). The lock code moved from 126.32 to 127.32, so run b would start at fine 127 instead of 126 and every code of run b would change. The error grows as the square of the step, so 45 steps would still move the code by about 0.4 LSB, more than the 0.18 LSB that tt's code has before it rounds up. The aim run and run b keep 50 steps a period (branch runs of 48237d5 at tt, the aim run from the bench's own fits saved once).
- **Looser Newton tolerances in the loop runs.** The whole deck takes about 3.8 Newton iterations a time point, and about 82 % of the CPU goes to loading the devices. reltol = 2e-3 took the aim run at tt from 10,684 to 10,508 iterations (291 to 286 s) with the same period and code, and on the first 2 ns of that run vntol = 1e-5 gave 1,370 and abstol = 1e-10 gave 1,322 iterations against 1,374. No tolerance cuts enough to be worth its loss of accuracy, so the decks keep ngspice's defaults (branch runs of 48237d5 at tt).
- **Longer maximum step in the tdc bench's coarse sweep.** The coarse sweep's maximum step is its 20 ps print step, and 81 to 86 % of its time points sit at that limit in the 7450da5 runs. With a 40 ps maximum step the coarse deck at fast (the 7450da5 deck with the operating point by source stepping, run alone) kept 9,592 time points against 14,675 but rejected 1,433 and needed about 5.1 Newton iterations a point, so it took 515 s of CPU against 555 s at 20 ps. 27 of its 51 codes changed, the measured offsets moved by up to 6.0 ps, the step went from 25.95 to 27.31 ps (+5.3 %), the code at zero offset from 16 to 14 and the DNL from 0.85 to 1.00 LSB. Both sweeps keep 20 ps.
- **Shorter sweep cycle in the tdc bench (not run).** In the 7450da5 runs the supply current of a sweep cycle stays active until about 4.1 ns of the 5 ns cycle at slow (3.5 ns at fast), while the falling div edge runs down the line, so a shorter cycle would start the next div edge on a line that has not finished its reset. The cycle stays at 5 ns. The coarse points inside the lock window stay too, because every coarse point lies inside the code range at every corner and feeds the step fit and the DNL.
- **Shorter pulses in the tdc sweeps.** A coarse sweep at slow whose ref high phase and div pulse both ended 1.6 ns after the ref edge at the source, in a 3.0 ns cycle, kept 9,083 of 14,396 time points, but the earliest point (-525 ps at the pins) read 26 instead of 27 and the step moved from 49.78 to 50.13 ps. With both ending at 1.5 ns in a 2.5 ns cycle, five codes came out one lower (at -28, -91, -429, -493 and -525 ps) and the step read 50.61 ps. In the 5 ns sweep the flops behind those codes changed their outputs 0.8 to 1.2 ns after CKR rose, so they resolve late, and an earlier falling div edge reaches their taps before they have decided (at tt such a point resolved 2.2 ns after CKR, about when the falling edge arrived). The div pulse stays at 2.2 ns and ref high at 2.5 ns (sweep decks of the 58f811e bench with the edges moved, run outside signoff at slow).
- **Short rest between tdc sweep points.** With the pulses kept, cycles of 3.8 and 3.5 ns cut the rest of a tap between the falling edge of one div pulse and the rising edge of the next from 2.8 ns to 1.6 and 1.3 ns. At slow the coarse sweep then took 45,878 and 42,845 Newton iterations against 55,167 at 5 ns, but one and three codes came out one lower (-525 ps, then also -91 and -493 ps), the step read 50.13 and 50.43 ps against 49.78 ps, and at 3.5 ns the DNL read 0.587 against 0.359 LSB. At tt 3.8 ns lowered one code (+283 ps, 8 to 7) and the step read 35.18 against 35.33 ps. The cut points were idle, yet each had taken about 3.3 Newton iterations against 3.8 on average, so the CPU falls much less than the sweep's length. The CPU seconds of these runs varied by up to 20 % with the machine's load, so the iterations are given. A 4.4 ns cycle (2.2 ns of rest) changed no code in the coarse and fine sweeps at slow or in the fine sweep at tt, and is the one taken.
- **vbn short on enable as the model-row fault.** With its gate on en, the vbn filter's start-up short never opens, and the patched model bench's jitter rose from 9.14 to 22.14 ps at tt and from 8.18 to 14.11 ps at slow (run of the faults alone on a clone of 84acfa0 with an entry failing the row jitter). At fast the bench stopped in the high band's fine-step fit, because the ring's period was still moving in the run's first hold, from 0.5 to 4.5 ns (edges 0.055 ps rms off their line, against 0.05 ps), most likely as vbn, with no filter, followed the start of the run, and a run that stops is an error to signoff, not a catch. The entry was taken out again. A model-row fault needs a slip that the bench still measures at every corner.
- **Bit-exact model trace on another host.** The reference of the model's trace on the RTL (tests/cases/cosim_trace.json) was written on an earlier build machine, and on this session's machine (AMD EPYC, numpy 2.4.6, AVX2 without AVX-512) four of its five cases differed from it, in the tone runs' responses and the jitter case's digest. The code of 48237d5 and the present model gave the same results to the bit on this machine, so the reference, not the model, depended on the host: numpy dispatches its ufuncs to SIMD loops by the processor, and a noisy loop carries one last bit into every later edge. The trace now runs with numpy held to its baseline build (NPY_DISABLE_CPU_FEATURES), which gave the same results as the AVX2 loops here, numpy is pinned in requirements.txt, and the reference was written again by the code of 48237d5 under that setting.
- **Longer maximum step in the fcount bench.** With a 60 ps maximum step instead of 30 ps the run took 14,811 time points against 19,348 and 66,343 Newton iterations against 75,428, 12 % fewer, because each point needed more iterations. The counts stayed 200 and 201, but the counting current moved from 196.16 to 195.75 uA (-0.21 %) and the idle current from 126.46 to 126.30 uA (-0.13 %), beyond the 0.1 % the supply currents are held to, and its 214 s of CPU lay within the scatter of two runs of the 30 ps deck on the shared machine (203 and 224 s). The row fixes the gate at 32 reference cycles and the run ends where the idle current is read, so the bench keeps its 30 ps step (the 58f811e deck run alone at tt with each step).
- **Ring input without breakpoints in the fcount bench.** Each corner of a pulse source is a breakpoint, after which the solver restarts at a tenth of the gap, so the deselected 1 GHz ring input adds short steps at each of its edges. Written as a behavioural source of the same trapezoid, which sets no breakpoints, the ring took the run from 19,348 to 14,504 time points and from 75,428 to 61,159 Newton iterations (160 s of CPU against 203 and 224 s) with the counts unchanged, but moved the counting current from 196.16 to 196.41 uA (+0.13 %) and the idle current from 126.46 to 126.66 uA (+0.16 %), beyond the 0.1 % the supply currents are held to. The ring stays a pulse source (the 58f811e deck run alone at tt with the source changed).
- **Earlier gate in the fcount bench (not run).** The prescaler input's period (640/401 ns) and the ring's 1 ns share no whole period shorter than 640 ns, and six prescaler periods (9.58 ns) sooner would save 2.7 % of the run while moving the ring's phase to the gate, so the fcount bench keeps its timing.
- **Longer steps in the fcount_fast bench.** An 18 ps maximum step instead of 9 ps took the run from 11,155 to 7,483 time points with the counts unchanged, but moved the counting current by +0.10 % and the idle current by +0.17 % at tt. A run at 4.5 ps placed the 9 ps deck within 0.034 % and 0.055 % of it, and the 18 ps deck at 0.14 % and 0.23 % (the 58f811e deck run alone at tt with each step). With 13.5 ps and the earlier gate the currents moved by +0.045 % and +0.044 % at tt and +0.028 % and +0.060 % at slow, but by +0.114 % and +0.168 % at fast, where the edges are quickest (branch runs of f072050). The bench takes 11 ps, 41 steps a ring cycle, which holds them within 0.06 % at every corner (branch runs of 0814cca).
- **Shorter gate in the fcount_fast bench (not run).** The row names the ring's rate and not the gate, but a 20 ns gate would hold the count to one in 88 instead of one in 176 against the same limit of one count, and every count the bench prints would halve. The gate stays at 40 ns, and the cut is taken from the wait before the clear and the gate instead.
- **Quiet inputs and a 100 ps step in the refbuf hysteresis run.** With the sine and square inputs held low, the ramp run at a 100 ps maximum step read the hysteresis as 294.65 mV against 294.81 mV at tt, because the ramp buffer's output crossing is then interpolated between coarse points. At 20 ps the quiet run read 294.88 mV with only 1 % fewer time points than with every input running (10,258 against 10,375), and at 5 ps it read 294.82 mV but took 83 s of CPU, about as much as the whole bench before, so every input keeps running (runs at tt of variants of the 58f811e deck).
- **A 20 ps step in the refbuf hysteresis run.** With every input running, the ramp run at 20 ps moved the hysteresis by +0.041 mV at tt and +0.046 mV at slow, but by +0.106 mV at fast (branch runs of f869114), beyond the 0.1 mV it is held to. At 10 ps fast moved by +0.023 mV (branch run of the f869114 deck at that step), and at 15 ps by +0.039, +0.024 and +0.053 mV at tt, slow and fast (the ramp run alone on the f869114 decks at that step), so the ramp run takes 15 ps.
- **Start-up run in two parts.** The dco_start deck ran to 120 ns at 20 steps a period and went on from that run's last point (.ic) at 51 steps a period to 380 ns. At tt its analysis time was 13 % (low band, 110 against 126 s) and 18 % (high band, 174 against 212 s) below one run at 51 steps throughout, but the high band's ten-cycle change read 0.0372 % against 0.0414 % in that run and 0.0438 % before, and the low band's release moved by 18 ps. The last periods before the release still settle from the coarse part, and they are read. The start-up stays one transient (runs of the tt decks of 58f811e alone, with the step changed).
- **Fewer time steps in the dco_step runs.** The step runs take fine_step's step, 50 steps a period at the band's fastest frequency of the corner, which is 84 (low band) and 81 (high band) steps a period at coarse 16 at tt. At 51 steps a period of coarse 16 (10.03 and 5.88 ps) they took 31 and 53 s of CPU against 50 and 71 s, but the low band's worst excess moved from 349.5 % to 328.8 % (128 to 127: -18.39 against -18.83 ps of excess over -5.59 against -5.39 ps of static share). At 65 steps it still read 338.6 % in the low band and 352.7 % against 356.3 % in the high band. The static share moves steadily with the step, so the figure follows the step rather than scattering about it. The bench keeps its step, and takes 151, 148 and 248 s of CPU at tt, slow and fast (runs of the tt decks of 58f811e alone, and branch runs of 58f811e).
- **51 steps a period in the start-up at fast.** The dco_start runs at fast took 7.84 ps (low band) and 4.82 ps (high band) instead of 8 and 5 ps, so that the high band's 245.6 ps period would hold the plan's 50 steps (49.1 at 5 ps). The bench took 579 against 536 CPU s, and the high band's ten-cycle change read 0.0280 % against 0.0409 %, while the same deck at 5.01 ps read 0.0407 %. The largest change there lies in the cycles just after the release, and the finer step resolves that step of the period differently. Fast keeps 8 and 5 ps (branch runs of e8ad254 and 58f811e, and the fast high-band deck of e8ad254 alone at 5.01 ps). With 8 and 5 ps and only the written vectors kept, the low band's output was the same to the byte, but the high band's change read 0.0330 % (branch run of 9fa41c7), so at fast that figure moves by about 0.01 % with any change of the run, and the cause was not found.
