* The supplies lead the port list. ngspice 45 reads a port after the 99th that shares its name with
* a .param as that parameter inside the subcircuit, which left vcc and vdd open once the fine bus
* was in.
.subckt adpll_top vcc vdd vss ref outp outn t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18
+ t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 ckr ft14 ft13 ft12 ft11
+ ft10 ft9 ft8 ft7 ft6 ft5 ft4 ft3 ft2 ft1 ft0 f3 f2 f1 f0 c4 c3 c2 c1 c0 sel en_lb en_hb
+ pm1_2 pm1_1 pm1_0 s1 s0 restart bias_en ring_en ring_half fc_sel fc_gate fc_clear a11 a10
+ a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 d3 d2 d1 d0

* BIAS
* The three spare unit outputs are tied to vcc, so their mirrors carry no current.
xbias bias_en ib_lb ib_hb ib_mux ib_buf ib_div vcc vcc vcc vcc vss bias

* OSCILLATORS
xdco_lb en_lb c4 c3 c2 c1 c0 ft14 ft13 ft12 ft11 ft10 ft9 ft8 ft7 ft6 ft5 ft4 ft3 ft2 ft1 ft0
+ f3 f2 f1 f0 ib_lb lbp lbn vcc vdd vss dco_lb
xdco_hb en_hb c4 c3 c2 c1 c0 ft14 ft13 ft12 ft11 ft10 ft9 ft8 ft7 ft6 ft5 ft4 ft3 ft2 ft1 ft0
+ f3 f2 f1 f0 ib_hb hbp hbn vcc vdd vss dco_hb
xmux lbp lbn hbp hbn sel ib_mux muxp muxn vcc vdd vss dcomux
xbuf muxp muxn ib_buf outp outn vcc vdd vss outbuf

* FEEDBACK
xdiv muxp muxn pm1_2 pm1_1 pm1_0 s1 s0 restart ib_div div pout vcc vdd vss divider
xref ref refi vdd vss refbuf
xtdc refi div ring_en ring_half d3 d2 d1 d0 ckr ring t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20
+ t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 vdd vss tdc
xfc pout ring fc_sel fc_gate fc_clear a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b11 b10 b9
+ b8 b7 b6 b5 b4 b3 b2 b1 b0 vdd vss fcount

* WIRE LOADS
* Routes between blocks, from a floorplan sketch with the DCOs beside the mux, the divider
* and TDC in a column next to them and the logic 300 um away, at about 0.1 fF/um.
xw_lbp lbp vss cparasitic c=10f
xw_lbn lbn vss cparasitic c=10f
xw_hbp hbp vss cparasitic c=10f
xw_hbn hbn vss cparasitic c=10f
xw_muxp muxp vss cparasitic c=15f
xw_muxn muxn vss cparasitic c=15f
xw_outp outp vss cparasitic c=20f
xw_outn outn vss cparasitic c=20f
xw_div div vss cparasitic c=15f
xw_pout pout vss cparasitic c=15f
xw_refi refi vss cparasitic c=20f
xw_ring ring vss cparasitic c=10f
xw_ckr ckr vss cparasitic c=30f
xw_c4 c4 vss cparasitic c=30f
xw_c3 c3 vss cparasitic c=30f
xw_c2 c2 vss cparasitic c=30f
xw_c1 c1 vss cparasitic c=30f
xw_c0 c0 vss cparasitic c=30f
xw_ft14 ft14 vss cparasitic c=30f
xw_ft13 ft13 vss cparasitic c=30f
xw_ft12 ft12 vss cparasitic c=30f
xw_ft11 ft11 vss cparasitic c=30f
xw_ft10 ft10 vss cparasitic c=30f
xw_ft9 ft9 vss cparasitic c=30f
xw_ft8 ft8 vss cparasitic c=30f
xw_ft7 ft7 vss cparasitic c=30f
xw_ft6 ft6 vss cparasitic c=30f
xw_ft5 ft5 vss cparasitic c=30f
xw_ft4 ft4 vss cparasitic c=30f
xw_ft3 ft3 vss cparasitic c=30f
xw_ft2 ft2 vss cparasitic c=30f
xw_ft1 ft1 vss cparasitic c=30f
xw_ft0 ft0 vss cparasitic c=30f
xw_f3 f3 vss cparasitic c=30f
xw_f2 f2 vss cparasitic c=30f
xw_f1 f1 vss cparasitic c=30f
xw_f0 f0 vss cparasitic c=30f
xw_sel sel vss cparasitic c=30f
xw_en_lb en_lb vss cparasitic c=30f
xw_en_hb en_hb vss cparasitic c=30f
xw_pm1_2 pm1_2 vss cparasitic c=30f
xw_pm1_1 pm1_1 vss cparasitic c=30f
xw_pm1_0 pm1_0 vss cparasitic c=30f
xw_s1 s1 vss cparasitic c=30f
xw_s0 s0 vss cparasitic c=30f
xw_restart restart vss cparasitic c=30f
xw_t31 t31 vss cparasitic c=30f
xw_t30 t30 vss cparasitic c=30f
xw_t29 t29 vss cparasitic c=30f
xw_t28 t28 vss cparasitic c=30f
xw_t27 t27 vss cparasitic c=30f
xw_t26 t26 vss cparasitic c=30f
xw_t25 t25 vss cparasitic c=30f
xw_t24 t24 vss cparasitic c=30f
xw_t23 t23 vss cparasitic c=30f
xw_t22 t22 vss cparasitic c=30f
xw_t21 t21 vss cparasitic c=30f
xw_t20 t20 vss cparasitic c=30f
xw_t19 t19 vss cparasitic c=30f
xw_t18 t18 vss cparasitic c=30f
xw_t17 t17 vss cparasitic c=30f
xw_t16 t16 vss cparasitic c=30f
xw_t15 t15 vss cparasitic c=30f
xw_t14 t14 vss cparasitic c=30f
xw_t13 t13 vss cparasitic c=30f
xw_t12 t12 vss cparasitic c=30f
xw_t11 t11 vss cparasitic c=30f
xw_t10 t10 vss cparasitic c=30f
xw_t9 t9 vss cparasitic c=30f
xw_t8 t8 vss cparasitic c=30f
xw_t7 t7 vss cparasitic c=30f
xw_t6 t6 vss cparasitic c=30f
xw_t5 t5 vss cparasitic c=30f
xw_t4 t4 vss cparasitic c=30f
xw_t3 t3 vss cparasitic c=30f
xw_t2 t2 vss cparasitic c=30f
xw_t1 t1 vss cparasitic c=30f
xw_t0 t0 vss cparasitic c=30f
.ends adpll_top
