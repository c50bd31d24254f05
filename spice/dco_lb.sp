.subckt dco_lb en c4 c3 c2 c1 c0 ft14 ft13 ft12 ft11 ft10 ft9 ft8 ft7 ft6 ft5 ft4 ft3 ft2 ft1 ft0 f3 f2 f1 f0
+ ibias outp outn vcc vdd vss
xdac en ft14 ft13 ft12 ft11 ft10 ft9 ft8 ft7 ft6 ft5 ft4 ft3 ft2 ft1 ft0 f3 f2 f1 f0 ibias vbn lbias mbias vdd vss dco_dac

* RING
* The last stage feeds the first with its outputs crossed, so the ring inverts once.
xstage1 outn outp ring1p ring1n vbn lbias mbias c4 c3 c2 c1 c0 vcc vss dco_stage_lb
xstage2 ring1p ring1n ring2p ring2n vbn lbias mbias c4 c3 c2 c1 c0 vcc vss dco_stage_lb
xstage3 ring2p ring2n outp outn vbn lbias mbias c4 c3 c2 c1 c0 vcc vss dco_stage_lb
.ends dco_lb
