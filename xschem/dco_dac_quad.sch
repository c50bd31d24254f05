v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=pbias}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=pcas}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=lbias}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=mbias}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vss}
T {Four units of the fine DAC on one switch pair with its driver, used once for f2 and twice (m=2) for f3. Wire loads from a sketch of a 6 x 14 um slice of the binary row. x 0.2 fF, u 0.3 fF, a and b 0.15 fF. The route of in is carried by the bus load at the top.} -400 -560 0 0 0.3 0.3 {}
T {UNIT SOURCE} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MU l=4u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X comment="four fingers of the reference's 0.5 x 4 um unit"}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=MC l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="cascode, 0.15 um of width a unit as in the replica"}
C {lab_pin.sym} 180 30 0 0 {name=l5 lab=u}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=pcas}
C {lab_pin.sym} 180 -30 0 0 {name=l7 lab=x}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=vdd}
T {SWITCHES} 320 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="least size, the channel charge sets the boundary error"}
C {lab_pin.sym} 340 -30 0 0 {name=l9 lab=u}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 340 30 0 0 {name=l11 lab=lbias}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="twin of MS"}
C {lab_pin.sym} 500 -30 0 0 {name=l13 lab=u}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=b}
C {lab_pin.sym} 500 30 0 0 {name=l15 lab=mbias}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=vss}
T {DRIVER} 640 -120 0 0 0.4 0.4 {}
T {The pass gate gives b the inverter's delay, so a and b cross within a few ps at every corner. Each ps of skew between them moves about 1.5 % of a step from one diode to the other at a boundary.} 600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="fast, a short delay keeps the pass gate short"}
C {lab_pin.sym} 660 30 0 0 {name=l17 lab=a}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=in}
C {lab_pin.sym} 660 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="half of MP1 for equal edges"}
C {lab_pin.sym} 820 -30 0 0 {name=l21 lab=a}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=in}
C {lab_pin.sym} 820 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MT1 l=0.7u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="long, matches the pass gate's delay to the inverter's"}
C {lab_pin.sym} 980 -30 0 0 {name=l25 lab=in}
C {lab_pin.sym} 940 0 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 980 30 0 0 {name=l27 lab=b}
C {lab_pin.sym} 980 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=MT2 l=0.7u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="twin of MT1 for the top of the swing"}
C {lab_pin.sym} 1140 30 0 0 {name=l29 lab=in}
C {lab_pin.sym} 1100 0 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1140 -30 0 0 {name=l31 lab=b}
C {lab_pin.sym} 1140 0 0 0 {name=l32 lab=vdd}
T {WIRE LOADS} 0 120 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 240 0 0 {name=CWX model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 0 210 0 0 {name=l33 lab=x}
C {lab_pin.sym} 0 270 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 240 0 0 {name=CWU model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 160 210 0 0 {name=l35 lab=u}
C {lab_pin.sym} 160 270 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 240 0 0 {name=CWA model=cparasitic C=0.15f spiceprefix=X}
C {lab_pin.sym} 320 210 0 0 {name=l37 lab=a}
C {lab_pin.sym} 320 270 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 240 0 0 {name=CWB model=cparasitic C=0.15f spiceprefix=X}
C {lab_pin.sym} 480 210 0 0 {name=l39 lab=b}
C {lab_pin.sym} 480 270 0 0 {name=l40 lab=vss}
