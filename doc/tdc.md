# TDC and reference buffer

## Design

The divider edge (div) enters a line of 32 CMOS inverters through a NAND mux (tdc_mux). One inverter is one stage, because a two-inverter buffer in this kit is near 55 ps at tt with the flop loads, well above the 25 ps target. Each stage output (tap) drives the next stage and one sense-amplifier flop (tdc_saff).

The reference (ref, from refbuf) first passes the dither cell (refdtc), then a mux cell identical to the line's with ring_en tied low, 6 line stages with the same tap loads (tdc_load) and the tapered CKR driver (tdc_ckdrv). refdtc at d = 0, the replica stages, the driver and the flop aperture together place the sampling instant about 16 stages after the line input, so code 16 is read near zero offset at d = 0. CKR drives the 32 flop clocks and leaves the block as the logic clock, so the sampling instant and the logic clock move together with d.

Each flop is a StrongARM latch with an NAND SR latch and no static current. The pair compares the tap with its own complement from a small local inverter, so one input is always near vdd and the decision takes about 45 ps at tt. The line inverts, so even taps fall when the edge passes. Those flops drive t(k) from qb, and the odd ones from q. The outputs change about 100 ps after CKR rises and hold through the precharge phase until the next rising edge, so the logic can register them on the falling edge of CKR.

| Port | Direction | Description |
|---|---|---|
| ref | in | reference from refbuf, CMOS |
| div | in | divider edge, CMOS, rising edge is measured |
| ring_en | in | 1 closes the line into a ring |
| ring_half | in | 1 selects the 16-stage ring |
| d3..d0 | in | dither code from the loop filter, CMOS, changes on a CKR edge |
| ckr | out | ref delayed by 16 stages, clocks the flops and the logic |
| ring_out | out | buffered ring signal for fcount, static high when ring_en is 0 |
| t31..t0 | out | thermometer code, t0 is the first tap |
| vdd, vss | supply | 1.2 V CMOS supply and ground |

## Reference dither

refdtc delays the reference by d t_res/8, with d from 0 to 15, for the loop's subtractive dither. It is three inverters of line-stage size (1.5 um N, 3.3 um P). The middle one is built as a line stage: it drives the third inverter, a flop stand-in with the gates of tdc_load and 1.5 fF of tap wire, so its delay at d = 0 is one TDC step. Bit k switches 2^k unit loads onto its output node x. A unit is a transmission gate (0.5 um N and P) into the gates of a 0.5 um NMOS and a 1.0 um PMOS tied to their rails, with 0.35 fF of wire. The unit is the same kind of load as a tap (gates, junctions and wire), so its added delay follows the line's step over corners by construction, and 15 units add about 1.9 steps.

Each bit drives its transmission gate from two local inverters sized with the bit. With a single small inverter for the inverted gate, the x swing coupled into the PMOS gates of the larger bits and bit 3 came out 5% short, which gave a step of 0.36 of the target at the 7 to 8 carry.

| Port | Direction | Description |
|---|---|---|
| in | in | reference from refbuf |
| d3..d0 | in | dither code, CMOS |
| out | out | delayed and inverted reference, to the replica mux |
| vdd, vss | supply | 1.2 V CMOS supply and ground |

The cell inverts, so the replica behind it has an even number of line stages.

A unit that is switched off floats at the level x had at that moment. d must change away from the ref edges and at the same phase of every cycle (on one CKR edge), so x is back at that level when the unit is switched on again and no charge is shared onto x, which would otherwise glitch the replica and CKR. The benches change d while ref is low. The leakage of a floating unit over many cycles at 125 C has not been simulated.

## Ring mode

With ring_en high the mux feeds the inverted tap 31 (or tap 15 with ring_half high) back into the line through an AOI select (tdc_fbsel). ring_out is taken from the NAND that gates the feedback, so it stays high in normal operation and fcount sees no activity from the line. The overhead of the AOI and the two NANDs is common to both lengths, so the counter takes t_res from the period difference, t_res = (T32 - T16) / 32.

## Reference buffer

refbuf is a six-transistor Schmitt trigger followed by five inverters tapered by about 2.2. The last three are drawn as fingers of 2 to 4.5 um. As single stripes their drain junctions doubled the load of the output stage, and the rising edge was 79.9 ps at slow against the 60 ps limit. It drives refdtc, whose first inverter is a line stage (4.8 um of gate against the 2 um of the mux it replaced), and the logic clock root, modelled as 50 fF.

## Wire loads

Every net carries a kit cparasitic sized from a floor plan with the line in one row, the flops in a row beneath it at a pitch of about 5 um, and the CKR spine along the flops.

| Net | Load |
|---|---|
| line tap | 1.5 fF |
| flop output to logic | 3 fF |
| CKR spine | 25 fF |
| ring feedback | 2 fF |
| refbuf output | 10 fF |
| ring_out | 5 fF |
| refdtc x, as a line tap | 1.5 fF |
| refdtc unit load | 0.35 fF per unit |
| refdtc output to the replica mux | 2 fF |

## Caveats

- The div pulse must stay high for at least 2 ns, longer than the line delay at the slow corner (1.8 ns), otherwise its falling edge enters the taps before CKR samples them.
- A flop decides when the tap crosses about 45 ps after CKR at tt. The flop's own decision times for rising and falling taps were matched to within 4 ps by the local complement inverter (1 um N, 0.15 um P), but the bins still alternate between wide and narrow (see the results).

## Testbench

The tdc bench runs four decks at each corner, one after another:

- a coarse sweep of div from 400 ps late to 400 ps early in 16 ps steps at the sources, with d = 0, for the step, the code at zero offset, the DNL and monotonicity;
- a fine sweep that adds points inside the coarse brackets of the edges of codes 14 to 18, so that no gap is wider than a tenth of the step just measured;
- refdtc alone behind refbuf, driving the replica mux and two replica stages, with d stepping from 0 to 15 (this deck is `adpll/refdtc_fit.py`, which the model bench also calls);
- the 32-stage ring (14 ns) and the 16-stage ring (10 ns), each measured from 2 ns, 1 ns after enable.

The sweeps give each point a 4.4 ns cycle rather than 10 ns, with ref high for 2.5 ns and div for 2.2 ns. The simulator's time step is held at 20 ps, so an idle stretch costs nearly as much as an active one. The cycle ends once the falling div edge has left the line at slow, and every tap then rests about 2.2 ns before the next rising edge. Shorter rests, or shorter pulses, changed the codes of points that the flops resolve late (Design failures, section Verification runs). The supply current is still given for 100 MHz: the charge of one sweep cycle plus the idle current of a quiet tail over the rest of a 10 ns cycle. The sweep and ring decks start their operating point with source stepping, which finds it faster than gmin stepping does there, and run again on ngspice's default path only if that fails. Offsets are measured at the block pins. Each code's width comes from the midpoints of the brackets around its two edges, and its uncertainty is the sum of the two half gaps. The log lists every width, and `tdc_bins.csv` in the run folder holds them (code, width, uncertainty, DNL) for the model.

## Results

All figures come from the schematics with their wire loads, run with `signoff sim signoff/adpll.toml tdc` (and `refbuf`) at each corner.

| Figure | tt | slow | fast |
|---|---|---|---|
| tdc.step_ps | 35.3 | 49.8 | 26.0 |
| tdc.code_at_zero | 16 | 16 | 16 |
| tdc.dnl_max_lsb | 0.56 | 0.36 | 0.85 |
| tdc.dnl_lock_max_lsb | 0.47 | 0.50 | 0.34 |
| tdc.dnl_lock_resolution_lsb | 0.114 | 0.108 | 0.121 |
| tdc.monotonic_errors | 0 | 0 | 0 |
| tdc.tdc_current_ma | 0.192 | 0.181 | 0.205 |
| tdc.ring32_mhz | 366.8 | 257.8 | 509.1 |
| tdc.ring16_mhz | 582.7 | 407.9 | 812.6 |
| tdc.dtc_step_ps | 4.40 | 6.09 | 3.15 |
| tdc.dtc_step_lsb | 0.124 | 0.122 | 0.121 |
| tdc.dtc_step_error_pct | 4.6 | 6.0 | 7.7 |
| tdc.dtc_monotonic_errors | 0 | 0 | 0 |
| tdc.dtc_span_steps | 1.99 | 1.96 | 1.94 |
| refbuf.edge_ps | 29.7 | 42.6 | 21.6 |
| refbuf.hysteresis_mv | 295 | 285 | 289 |
| refbuf.current_ma | 0.047 | 0.042 | 0.055 |

Notes on the figures:

- dnl_max_lsb comes from the coarse sweep alone, so its resolution is 16 ps divided by the step (0.3 to 0.6 LSB). dnl_lock_max_lsb covers codes 14 to 18 at a tenth of a step. The simulator's own step is 20 ps in both sweeps, and its timing error has not been checked against a finer step.
- In the fine window the bins alternate between wide and narrow, by about 0.35 LSB at slow and 0.5 LSB at tt and fast, so rising and falling taps reach their decision at different offsets. The widest bin of codes 14 to 18 is 1.35 steps at tt, 1.29 at slow and 1.59 at fast, inside the dither's span of 1.96 to 1.98 steps.
- refdtc's steps grow slightly with d (the slower edge on x also slows the third inverter), so the worst step error is the first or the last step. Its step follows the TDC step to within 2% over the corners.
- The ring difference gives t_res = (T32 - T16) / 32. The measured step is 1.12 to 1.13 times that figure at every corner, so the gain trim should scale the ring figure by 1.12.
- The 16-stage ring stays below 0.82 GHz at fast, well inside the 1.5 GHz that fcount counts.
- The step misses the 40 ps upper bound at slow (see below).
- The bench took 12.6 minutes at tt, 11.8 at slow and 15.5 at fast on one core.

## Step at the slow corner

The step at slow is set by the stage's own drain junctions and the fixed load of the flop input and tap wire. We tried two changes.

| Attempt | Change | Result |
|---|---|---|
| 1 | stage devices in 2 fingers each, widths kept | 44.8 ps at slow in a 12-stage chain with flop loads, against 49.1 ps for the present stage in the same chain, so it was not taken to the bench |
| 2 | stage of 3 um N and 6.6 um P in 2 and 4 fingers, refdtc's inverters alike and its units 1.8 times larger, replica cut to 4 stages | tdc bench: step 36.7 ps at slow and 26.8 ps at tt with every row met, 19.7 ps at fast from the coarse sweep, with code 16 at zero offset at slow and tt |

Attempt 2 meets the step at every corner, but the bench could not finish its lock window at tt and fast. With a 20 ps time step the fine sweep read code 16 between two readings of 15 at tt, a non-monotonic point. A run of those points at 5 ps and 10 ps showed that the flop decisions move by 2 to 4 ps with the time step. With the fine sweep at 5 ps every row was met at tt, but at fast the fine points, placed from the coarse sweep at 20 ps, no longer bracketed the code edges, and the bench stopped. Both sweeps at one fine time step would cost about 2.5 times the bench time. The design therefore keeps the first cut's stage, and attempt 2 is kept in this note for the next try.

The first cut's figures also carry this time-step error. Its fine sweep at 20 ps read no non-monotonic point, but its lock-window DNL has not been checked at a finer step.

