* The supplies lead the port list. ngspice 45 reads a port after the 99th that shares its name with
* a .param as that parameter inside the subcircuit, which left vcc and vdd open once the fine bus
* was in.
.subckt behav_settle_top vcc vdd vss ref outp outn t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21
+ t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 ckr ft14 ft13 ft12
+ ft11 ft10 ft9 ft8 ft7 ft6 ft5 ft4 ft3 ft2 ft1 ft0 f3 f2 f1 f0 c4 c3 c2 c1 c0 sel en_lb en_hb
+ pm1_2 pm1_1 pm1_0 s1 s0 restart bias_en ring_en ring_half fc_sel fc_gate fc_clear a11 a10
+ a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0

* The settling run keeps the reference buffer and logic of the real deck and puts fitted
* behavioural models in place of the DCO, mux, divider and TDC.

* OSCILLATOR AND DIVIDER
xosc en_hb c4 c3 c2 c1 c0 ft14 ft13 ft12 ft11 ft10 ft9 ft8 ft7 ft6 ft5 ft4 ft3 ft2 ft1 ft0
+ f3 f2 f1 f0 restart div vdd vss behav_oscdiv

* TDC
xref ref refi vdd vss refbuf
xtdc refi div ring_en ring_half ckr ring t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20
+ t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 vdd vss behav_tdc

* WIRE LOADS
xw_div div vss cparasitic c=15f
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
xw_en_hb en_hb vss cparasitic c=30f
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

* UNUSED OUTPUTS
rpark_outp outp vcc 1k
rpark_outn outn vcc 1k
rpark_a11 a11 vss 1meg
rpark_a10 a10 vss 1meg
rpark_a9 a9 vss 1meg
rpark_a8 a8 vss 1meg
rpark_a7 a7 vss 1meg
rpark_a6 a6 vss 1meg
rpark_a5 a5 vss 1meg
rpark_a4 a4 vss 1meg
rpark_a3 a3 vss 1meg
rpark_a2 a2 vss 1meg
rpark_a1 a1 vss 1meg
rpark_a0 a0 vss 1meg
rpark_b11 b11 vss 1meg
rpark_b10 b10 vss 1meg
rpark_b9 b9 vss 1meg
rpark_b8 b8 vss 1meg
rpark_b7 b7 vss 1meg
rpark_b6 b6 vss 1meg
rpark_b5 b5 vss 1meg
rpark_b4 b4 vss 1meg
rpark_b3 b3 vss 1meg
rpark_b2 b2 vss 1meg
rpark_b1 b1 vss 1meg
rpark_b0 b0 vss 1meg
.ends behav_settle_top
