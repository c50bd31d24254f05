# Feedback divider

The divider is a 4/5 dual-modulus CML prescaler followed by CMOS TSPC program and swallow counters, so N = 4P + S with P = 5 to 8 and S = 0 to 3. The prescaler runs from vcc and gives a rail-to-rail CMOS output at vdd, which clocks the counters and the frequency counter.

## Prescaler

The prescaler holds three master-slave flip-flops, six CML latches in all. Each latch is an npn13G2 data pair and an npn13G2 regeneration pair on an NMOS clock pair of minimum length, 10 um on the track side and 15 um on the hold side, over an NMOS tail of 18 units of the 20 uA reference. The wider hold side keeps a master's state in the slave's phase, where the gate offset leaves only 85 to 100 mV of clock drive. With both sides at 10 um the hot HBT hold pair lost that state at 125 C with fast resistors (doc/crossings.md). The loads are 1 kohm rppd resistors. No HBT sits on another HBT's emitter, so the stack fits vcc = 1.425 V with Vbe = 0.9 V.

- FF1 takes D = NOR(q2, q3), FF2 takes D = q1, FF3 takes D = q2 AND mc.
- The two gates are single-ended emitter-coupled ORs in the master latches, switched against vref. vref is vcc less half the latch swing, taken from a replica leg (3 kohm, HBT, clock device and a 3-unit tail).
- The modulus is decided on the input edge on which q2 falls. The converter output rises on that edge, so the counters change mc just after the decision and mc has four input cycles to settle before the next one.
- mc enters through a CMOS-to-CML shifter, an NMOS pair that steers 6 units into a 3 kohm load. Its swing tracks the latch swing.

The clock gates are AC-coupled from inp and inn through 0.86 pF MIM capacitors and fed from a 100 uA rppd divider through 2 kohm. The gates that make the masters track sit 130 mV above the gates that make the slaves track (0.895 and 0.765 V at tt). With no input, every master tracks and every slave holds with most of its tail, so the latch ring cannot oscillate. A 60 mV offset was not enough (the ring ran at about 1 GHz with inp = inn), 100 mV left one toggle at the slow corner, and 120 mV and more were quiet at every corner. A 250 mV input still steers the slave tails, as the fmax bench shows.

The tail reference is a diode-connected unit with a source-follower helper and a 10 kohm bleed. Without the helper, 20 uA needs about 30 ns to charge the 1.5 pF of mirror gates. With it, the bias settles in about 8 ns after power-up.

The CML-to-CMOS converter drops the CML levels by one Vbe in emitter followers, compares them in a PMOS pair with a 200 uA tail from vcc and an NMOS mirror load, and squares the result in inverters at vdd. out rises when q2 falls, and outb is its complement.

## Counters

Nine TSPC flops hold the restart retimer (2), the program counter (3 bits), the swallow counter (2 bits), mc and div. Static gates form the next state.

| Signal | Next state |
|---|---|
| r1, rs | restart, then r1, both on the prescaler output |
| load | rs or program counter at zero |
| program counter | pm1 on load, else count down |
| swallow counter | s on load, else count down and hold at zero |
| mc | (s not zero) on load, else swallow counter at 2 or more |
| div | rs low and (program counter at one, or div high and program counter not at four) |

restart comes from the CKR domain. It passes two flops clocked by the prescaler output before it reaches the load gate, so rs changes just after a prescaler edge and every counter flop sees the same load level for a whole period. A release inside the setup window of r1 moves the whole count by one prescaler period and never corrupts it. While rs is high the counters reload on every edge and div is held low.

div rises on the edge that takes the program counter from one to zero and falls on the edge that leaves four. It is therefore high for P - 3 prescaler periods and low for three, which is 35 to 63% of the reference period over the ratios. The high time is longer than the TDC line at slow, and the low time leaves room to capture an early edge. div is a flop output buffered by an inverter and a 4x inverter.

The first div edge after a release comes P prescaler edges after the edge on which r1 samples restart low, two edges later than without the retimer. While restart is high mc follows (S not zero), so the prescaler divides by 5 for the first two of those periods when S is not zero. Counted in input cycles from the sampling edge, the first edge comes at N, or N + 2 when S is not zero, and every later period is N. The logic and the model must expect this count, with the sampling edge being the first prescaler edge after the release or the one after it.

## Ports

| Block | Ports |
|---|---|
| prescaler | inp inn mc ibias out outb vcc vdd vss |
| counters | clk pm1_2 pm1_1 pm1_0 s1 s0 restart mc div vdd vss |
| divider | inp inn pm1_2 pm1_1 pm1_0 s1 s0 restart ibias div pout vcc vdd vss |

## Benches

The tails are fed from the bias cell at the corner, one 20 uA unit with the other seven parked on vcc. Neither the latches, the TSPC counters nor the bias core have a DC operating point that converges from scratch, and the bias cell needs about 300 ns to start. Each bench therefore first reaches a powered state in one of two ways, and the last point of that run starts every fine run as .ic lines, stimulus nodes left out.

- Ramp. The whole deck ramps its supplies over 20 ns and runs 500 ns in 1 ns steps (gear). The divider bench tries this first. At slow a latch regenerates at 103 ns while its tail current creeps up, and the VBIC self-heating node gets a NaN at any step long enough for the run (0.25 ns steps failed too).
- Held bias. The bias cell alone, loaded by a copy of the prescaler's tail reference (div_bias), ramps and runs 500 ns in 1 ns steps. The whole deck then finds its operating point with the bias nodes held at that run's last point, and settles for 12 ns in 8 ps steps. The prescaler benches use this at every corner. With the counters in the deck it converges only at slow, where the divider bench falls back to it and says so in its log.
- Power-up from rest. The bias cell settles alone as in the held-bias start. The whole deck then starts with the bias cell on its own steady supplies and every other node at zero, ramps vcc, vdd and the load supply over 5 ns and settles for 25 ns in 8 ps steps. No operating point of the latches is needed, so a prescaler that runs free still gets through its start. prescaler_quiet uses this at every corner, and the divider bench falls back to it when the held-bias start fails too.

Both hold the inputs at the CML common mode and restart high. A static differential level would shift the AC-coupled clock gates, and the prescaler then divides by 2 and 3 for the first 8 ns of the clock.

Inputs are 250 mV single-ended CML trapezoids, a quarter period per edge, through 50 ohm. Fine steps are 1/20 of the input period and never above 15 ps in the divider bench, and 1/50 in the prescaler benches. The divider bench's runs keep only the vectors that it reads, which took its CPU at tt from 17.0 to 14.9 minutes with every written point the same to the byte (branch runs on cfebc75 with and without the change, beside other runs on a shared machine).

Every divider run except N = 32 takes its trapezoid from B sources, which set no breakpoints. A PULSE source sets one at each of its four corners a period, and after each one the solver starts again from a tenth of its step. The N = 32 run keeps the PULSE source, because its plain means over the time points give the printed currents. The ratio runs and the restart sweep also pause on their div edges and stop 0.2 ns after the last edge that a figure reads, and never later than their full window. A ratio run reads its second div pulse only where that pulse ends within the window, as before (N = 20 to 24 at tt). At tt this took the bench from 50,991 to 34,579 time points (branch runs of 58f811e and 8e96ce0) and from 415 to 319 CPU s, with the earlier code run beside it (branch runs of 58f811e and e8e3d2c), and every count and first edge stayed the same. The dropped points were mostly the short steps after each corner, which converge in few iterations, so the CPU fell less than the points. Each launch delay, high time and low time stayed within 1.6 ps at tt, 1.1 ps at slow and 2.4 ps at fast, under a tenth of a TDC step at every corner (runs of e8e3d2c at slow and fast).

We keep one run a ratio. In one transient through the ratios, each release would meet the prescaler at the phase that the previous ratio left instead of the phase that its own start gives, and the window would still have to cover the latest first edge. The shared start would then save little more than the 1.8 CPU s that ngspice takes to read the deck and find its first point (a 0.1 ns run of the N = 20 deck at tt).

| Bench | What runs | Figures |
|---|---|---|
| divider | ratios 20 to 32 at N x 100 MHz, restart falls at 4.5 ns, the first div edge and one full period each; then one run at N = 20 that releases restart six times, at -1 ns and at -160, -110, -70, -40 and -10 ps from a prescaler edge; each run but N = 32 stops 0.2 ns after the last edge read | ratio_errors, restart_errors, div_high_ns, div_low_ns, div_delay_ps, div_delay_spread_ps, presc_current_ma, divider_vdd_current_ma |
| prescaler_quiet | inp = inn at the common mode, mc 0 and 1, 50 ns counted after 2 ns | quiet_toggles, core_toggles, out_swing_v, clock_offset_mv |
| prescaler_fmax | /4 and /5 at the corner's top frequency (5.2, 3.4, 6.0 GHz, and the DCO's top with about 3% margin at each crossing of make crossings) and at 1.2 GHz | fmax_errors, presc_current_ma, presc_vdd_current_ma, out_swing_v |

A first div edge counts as wrong in restart_errors when it is not launched P prescaler edges after the sampling edge, when the sampling edge is neither the first prescaler edge after the release nor the next one, or when the input cycles between them differ from N (N + 2 with S not zero). The ratio runs add their own first edge to the same figure.

quiet_toggles counts the transitions of out and outb through vdd/2 and those of the core output q2 - q2b from beyond +50 mV to beyond -50 mV or back. core_toggles is the core's share. The core is counted because a latch ring that runs free can be faster than the CML-to-CMOS converter follows, and then out stays still while the prescaler oscillates.

The planted fault tests/faults/prescaler_gate_offset_zero.patch feeds both clock-pair gates from vbn, so the 130 mV offset is lost and the prescaler runs free. With the held-bias start the operating point of the faulted deck failed at slow and fast, which is why prescaler_quiet now powers up from rest.

## Frequency counter operating point

Every TSPC flop leaves one node without a DC path at either clock level, so a DC operating point of fcount is not defined. With clear low at the start, the fcount benches reached it only through ngspice's transient fallback, with the state node of every ripple bit at 0.6 to 0.8 V. Both fcount benches now hold clear high from the start until 10.5 ns. clear pulls x low and y high in each toggle flop and forces the gated clock high, so every state node is pulled low through its own reset path and the operating point converges by gmin stepping alone.

The six synchroniser and retiming flops (three a phase) still come out of the operating point with their dynamic nodes between 0.5 and 0.9 V (sync1, sync2 and hold). We leave them so, because nothing reads them before they are written. The input clock runs from 0.2 ns and gate stays low for the first 15 ns, so each of these flops is clocked at least nine times with a settled input before the gate opens, and while clear is high the gated clock does not depend on hold.

## Results

Schematic with estimated wire loads and the bias cell, from `signoff sim signoff/adpll.toml BENCH --corner CORNER`, one bench and corner at a time on one core. The divider and prescaler rows are from branch runs of 9610eec, the first with the 15 um hold side. The two fcount rows are the frequency counter benches, which hold no prescaler, from earlier runs.

| Figure | tt | slow | fast |
|---|---|---|---|
| divider.ratio_errors | 0 | 0 | 0 |
| divider.restart_errors | 0 | 0 | 0 |
| divider.div_high_ns (least, N = 23) | 3.527 | 3.548 | 3.514 |
| divider.div_low_ns (least, N = 32) | 3.699 | 3.68 | 3.713 |
| divider.div_delay_ps | 600.4 | 783.5 | 477.7 |
| divider.div_delay_spread_ps | 12.45 | 11.43 | 13.07 |
| divider.presc_current_ma (vcc, N = 32) | 2.368 | 2.703 | 2.165 |
| prescaler_fmax.fmax_errors | 0 | 0 | 0 |
| prescaler_fmax.presc_current_ma (vcc, top frequency, /4) | 2.361 | 2.699 | 2.178 |
| prescaler_fmax.presc_vdd_current_ma | 0.263 | 0.156 | 0.330 |
| prescaler_quiet.quiet_toggles | 0 | 0 | 0 |
| prescaler_quiet.clock_offset_mv | 130.5 | 122.3 | 139.0 |
| fcount.sum_error (401 expected) | 0 | 0 | 0 |
| fcount_fast.fast_sum_error (176 expected) | 0 | 0 | 0 |
| CPU time of the divider bench (min) | 5.0 | 6.2 | 6.2 |

The 15 um hold side raised the divider delay by 11.5, 12.7 and 10.8 ps at tt, slow and fast, and its spread over the 13 ratios from 8.05, 6.63 and 9.55 ps to 12.45, 11.43 and 13.07 ps (the divider bench on ce3a3ed and 9610eec, branch runs on the same machine). The delay falls as the input frequency rises, and more steeply than before, from 484.3 ps at 2.0 GHz to 471.2 ps at 3.2 GHz at fast against 471.4 and 461.8 ps. This fits a track side that now needs a larger clock difference to take the tail, which a slower input edge reaches later. div high and low moved by 1 ps at most, and the prescaler current rose by 0.7 to 1.6 %. The model and loop benches fit the divider at their corner at 3.2 GHz and use that delay at every ratio, so they take up the new delay, but at N = 20 the circuit's delay now lies 12.8 ps above that fit at fast, against 9.3 ps before.

The prescaler current follows the bias unit, which is 23.7 uA at slow and 17.4 uA at fast. In the restart sweep the sampling edge moves to the next prescaler edge between -107 and -68 ps at slow, between -68 and -38 ps at tt and between -68 and -39 ps at fast, and the first div edge had the designed count at every offset. With the planted fault applied to a copy and its netlists rebuilt, prescaler_quiet gave the figures below (`signoff run signoff/adpll.toml --only faults`, branch run of 9610eec). With the 10 um hold side the faulted latch ring at fast ran at about 3.3 GHz and its swing stayed inside the core (about 220 mV differential), so the converter output never toggled and only the core count caught it (669 toggles). With the 15 um hold side the output toggles at every corner.

| Planted fault | tt | slow | fast |
|---|---|---|---|
| prescaler_quiet.quiet_toggles | 947 | 737 | 1222 |
| prescaler_quiet.core_toggles | 315 | 245 | 408 |
| prescaler_quiet.clock_offset_mv | 0 | 0 | 0 |

The divider bench's CPU times are from the branch runs of 9610eec, beside other runs on a shared machine.

The 2.2 GHz counter bench now gates 40 ns (88 periods a phase) instead of 320 ns, at the same rate. It took 3.0 CPU minutes at tt against 15.0 before.
