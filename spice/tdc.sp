.subckt tdc ref div ring_en ring_half d3 d2 d1 d0 ckr ring_out t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 vdd vss

* CONTROL
xctl ring_en ring_half enb halfb vdd vss tdc_ctl

* DIVIDER LINE
xmux div fbx ring_en enb n_in fb_gate vdd vss tdc_mux
xfbsel n15 n31 ring_half halfb fbx vdd vss tdc_fbsel
xrbuf fb_gate ring_out vdd vss tdc_rbuf
xline0 n_in n0 vdd vss tdc_inv
xline1 n0 n1 vdd vss tdc_inv
xline2 n1 n2 vdd vss tdc_inv
xline3 n2 n3 vdd vss tdc_inv
xline4 n3 n4 vdd vss tdc_inv
xline5 n4 n5 vdd vss tdc_inv
xline6 n5 n6 vdd vss tdc_inv
xline7 n6 n7 vdd vss tdc_inv
xline8 n7 n8 vdd vss tdc_inv
xline9 n8 n9 vdd vss tdc_inv
xline10 n9 n10 vdd vss tdc_inv
xline11 n10 n11 vdd vss tdc_inv
xline12 n11 n12 vdd vss tdc_inv
xline13 n12 n13 vdd vss tdc_inv
xline14 n13 n14 vdd vss tdc_inv
xline15 n14 n15 vdd vss tdc_inv
xline16 n15 n16 vdd vss tdc_inv
xline17 n16 n17 vdd vss tdc_inv
xline18 n17 n18 vdd vss tdc_inv
xline19 n18 n19 vdd vss tdc_inv
xline20 n19 n20 vdd vss tdc_inv
xline21 n20 n21 vdd vss tdc_inv
xline22 n21 n22 vdd vss tdc_inv
xline23 n22 n23 vdd vss tdc_inv
xline24 n23 n24 vdd vss tdc_inv
xline25 n24 n25 vdd vss tdc_inv
xline26 n25 n26 vdd vss tdc_inv
xline27 n26 n27 vdd vss tdc_inv
xline28 n27 n28 vdd vss tdc_inv
xline29 n28 n29 vdd vss tdc_inv
xline30 n29 n30 vdd vss tdc_inv
xline31 n30 n31 vdd vss tdc_inv

* SAMPLING FLOPS
* The line inverts, so even taps fall as the edge passes and take the flop's qb output.
xflop0 n0 ckr open0 t0 vdd vss tdc_saff
xflop1 n1 ckr t1 open1 vdd vss tdc_saff
xflop2 n2 ckr open2 t2 vdd vss tdc_saff
xflop3 n3 ckr t3 open3 vdd vss tdc_saff
xflop4 n4 ckr open4 t4 vdd vss tdc_saff
xflop5 n5 ckr t5 open5 vdd vss tdc_saff
xflop6 n6 ckr open6 t6 vdd vss tdc_saff
xflop7 n7 ckr t7 open7 vdd vss tdc_saff
xflop8 n8 ckr open8 t8 vdd vss tdc_saff
xflop9 n9 ckr t9 open9 vdd vss tdc_saff
xflop10 n10 ckr open10 t10 vdd vss tdc_saff
xflop11 n11 ckr t11 open11 vdd vss tdc_saff
xflop12 n12 ckr open12 t12 vdd vss tdc_saff
xflop13 n13 ckr t13 open13 vdd vss tdc_saff
xflop14 n14 ckr open14 t14 vdd vss tdc_saff
xflop15 n15 ckr t15 open15 vdd vss tdc_saff
xflop16 n16 ckr open16 t16 vdd vss tdc_saff
xflop17 n17 ckr t17 open17 vdd vss tdc_saff
xflop18 n18 ckr open18 t18 vdd vss tdc_saff
xflop19 n19 ckr t19 open19 vdd vss tdc_saff
xflop20 n20 ckr open20 t20 vdd vss tdc_saff
xflop21 n21 ckr t21 open21 vdd vss tdc_saff
xflop22 n22 ckr open22 t22 vdd vss tdc_saff
xflop23 n23 ckr t23 open23 vdd vss tdc_saff
xflop24 n24 ckr open24 t24 vdd vss tdc_saff
xflop25 n25 ckr t25 open25 vdd vss tdc_saff
xflop26 n26 ckr open26 t26 vdd vss tdc_saff
xflop27 n27 ckr t27 open27 vdd vss tdc_saff
xflop28 n28 ckr open28 t28 vdd vss tdc_saff
xflop29 n29 ckr t29 open29 vdd vss tdc_saff
xflop30 n30 ckr open30 t30 vdd vss tdc_saff
xflop31 n31 ckr t31 open31 vdd vss tdc_saff

* REFERENCE DITHER
* refdtc sits ahead of the replica, so the flop clocks and the logic clock move with d together.
xdtc ref d3 d2 d1 d0 ref_d vdd vss refdtc

* REFERENCE REPLICA
* refdtc at d = 0, the mux, 6 line stages, the three-inverter CKR driver and the flop aperture
* place code 16 near zero offset at d = 0. refdtc inverts, so the replica has an even number of
* line stages.
xrmux ref_d vdd vss vdd r_in r_gate vdd vss tdc_mux
xrline0 r_in r0 vdd vss tdc_inv
xrload0 r0 vdd vss tdc_load
xrline1 r0 r1 vdd vss tdc_inv
xrload1 r1 vdd vss tdc_load
xrline2 r1 r2 vdd vss tdc_inv
xrload2 r2 vdd vss tdc_load
xrline3 r2 r3 vdd vss tdc_inv
xrload3 r3 vdd vss tdc_load
xrline4 r3 r4 vdd vss tdc_inv
xrload4 r4 vdd vss tdc_load
xrline5 r4 r5 vdd vss tdc_inv
xrload5 r5 vdd vss tdc_load
xckdrv r5 ckr vdd vss tdc_ckdrv

.ends tdc
