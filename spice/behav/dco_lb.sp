.subckt behav_dco_lb en c4 c3 c2 c1 c0 ft14 ft13 ft12 ft11 ft10 ft9 ft8 ft7 ft6 ft5 ft4 ft3 ft2
+ ft1 ft0 f3 f2 f1 f0 ibias outp outn vcc vdd vss
x1 en c4 c3 c2 c1 c0 ft14 ft13 ft12 ft11 ft10 ft9 ft8 ft7 ft6 ft5 ft4 ft3 ft2 ft1 ft0 f3 f2 f1 f0
+ outp outn vcc vdd vss behav_dco
+ fa={lb_f0} fb={lb_f64} fc={lb_f128} fd={lb_f192} fe={lb_f255} cref={lb_cref} cstep={lb_cstep}
rbias ibias vss 10k
.ends behav_dco_lb
