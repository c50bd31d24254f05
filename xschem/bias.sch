v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=en}
C {opin.sym} -400 -370 0 0 {name=p2 lab=ib0}
C {opin.sym} -400 -340 0 0 {name=p3 lab=ib1}
C {opin.sym} -400 -310 0 0 {name=p4 lab=ib2}
C {opin.sym} -400 -280 0 0 {name=p5 lab=ib3}
C {opin.sym} -400 -250 0 0 {name=p6 lab=ib4}
C {opin.sym} -400 -220 0 0 {name=p7 lab=ib5}
C {opin.sym} -400 -190 0 0 {name=p8 lab=ib6}
C {opin.sym} -400 -160 0 0 {name=p9 lab=ib7}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=vcc}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1[7:0] Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {8 single emitters, 10 uA in all. The kit draws a 10% area mismatch for every HBT whatever its size, so single devices are averaged} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2[63:0] Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=pg}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=nb}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=ne}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {64 single emitters for the 8:1 ratio} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=1e-6 l=21.3e-6 m=1 body=vss model=rppd spiceprefix=X b=0}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=ne}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=vss}
T {VT ln8 / 10 uA, about 5.6 kohm} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M1 w=6u l=2u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l11 lab=nb}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=pg}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vcc}
C {lab_pin.sym} 920 0 0 1 {name=l14 lab=vcc}
T {core mirror, 10 uA units, L = 2 um for output resistance} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M2 w=6u l=2u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=pg}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=pg}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vcc}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M10 w=6u l=2u m=2 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l19 lab=ib0}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=pg}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vcc}
C {lab_pin.sym} 1520 0 0 1 {name=l22 lab=vcc}
T {two units per output, 20 uA} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M11 w=6u l=2u m=2 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l23 lab=ib1}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=pg}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=vcc}
C {lab_pin.sym} 20 260 0 1 {name=l26 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=M12 w=6u l=2u m=2 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l27 lab=ib2}
C {lab_pin.sym} 280 260 0 0 {name=l28 lab=pg}
C {lab_pin.sym} 320 230 0 1 {name=l29 lab=vcc}
C {lab_pin.sym} 320 260 0 1 {name=l30 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=M13 w=6u l=2u m=2 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=l31 lab=ib3}
C {lab_pin.sym} 580 260 0 0 {name=l32 lab=pg}
C {lab_pin.sym} 620 230 0 1 {name=l33 lab=vcc}
C {lab_pin.sym} 620 260 0 1 {name=l34 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=M14 w=6u l=2u m=2 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l35 lab=ib4}
C {lab_pin.sym} 880 260 0 0 {name=l36 lab=pg}
C {lab_pin.sym} 920 230 0 1 {name=l37 lab=vcc}
C {lab_pin.sym} 920 260 0 1 {name=l38 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=M15 w=6u l=2u m=2 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l39 lab=ib5}
C {lab_pin.sym} 1180 260 0 0 {name=l40 lab=pg}
C {lab_pin.sym} 1220 230 0 1 {name=l41 lab=vcc}
C {lab_pin.sym} 1220 260 0 1 {name=l42 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 260 0 0 {name=M16 w=6u l=2u m=2 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 1 {name=l43 lab=ib6}
C {lab_pin.sym} 1480 260 0 0 {name=l44 lab=pg}
C {lab_pin.sym} 1520 230 0 1 {name=l45 lab=vcc}
C {lab_pin.sym} 1520 260 0 1 {name=l46 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M17 w=6u l=2u m=2 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l47 lab=ib7}
C {lab_pin.sym} -20 520 0 0 {name=l48 lab=pg}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=vcc}
C {lab_pin.sym} 20 520 0 1 {name=l50 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=M20 w=1u l=0.13u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=l51 lab=enb}
C {lab_pin.sym} 280 520 0 0 {name=l52 lab=en}
C {lab_pin.sym} 320 550 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 320 520 0 1 {name=l54 lab=vss}
T {ratioed inverter, because en is a 1.2 V level on vcc gates} 240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=M21 w=0.5u l=4u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 550 0 1 {name=l55 lab=enb}
C {lab_pin.sym} 580 520 0 0 {name=l56 lab=en}
C {lab_pin.sym} 620 490 0 1 {name=l57 lab=vcc}
C {lab_pin.sym} 620 520 0 1 {name=l58 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=M22 w=1u l=0.13u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 550 0 1 {name=l59 lab=enh}
C {lab_pin.sym} 880 520 0 0 {name=l60 lab=enb}
C {lab_pin.sym} 920 490 0 1 {name=l61 lab=vcc}
C {lab_pin.sym} 920 520 0 1 {name=l62 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=M23 w=0.5u l=0.13u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l63 lab=enh}
C {lab_pin.sym} 1180 520 0 0 {name=l64 lab=enb}
C {lab_pin.sym} 1220 550 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1220 520 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 520 0 0 {name=M24 w=2u l=0.13u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 550 0 1 {name=l67 lab=pg}
C {lab_pin.sym} 1480 520 0 0 {name=l68 lab=enh}
C {lab_pin.sym} 1520 490 0 1 {name=l69 lab=vcc}
C {lab_pin.sym} 1520 520 0 1 {name=l70 lab=vcc}
T {off: mirror gates to vcc} 1440 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M25 w=1u l=0.13u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l71 lab=nb}
C {lab_pin.sym} -20 780 0 0 {name=l72 lab=enb}
C {lab_pin.sym} 20 810 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l74 lab=vss}
T {off: core to vss} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 780 0 0 {name=M26 w=6u l=2u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 810 0 1 {name=l75 lab=sx}
C {lab_pin.sym} 280 780 0 0 {name=l76 lab=pg}
C {lab_pin.sym} 320 750 0 1 {name=l77 lab=vcc}
C {lab_pin.sym} 320 780 0 1 {name=l78 lab=vcc}
T {start-up sense, one unit} 240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=M27 w=0.15u l=20u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l79 lab=sx}
C {lab_pin.sym} 580 780 0 0 {name=l80 lab=enh}
C {lab_pin.sym} 620 810 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 620 780 0 1 {name=l82 lab=vss}
T {weak sink, about 1 uA} 540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 780 0 0 {name=M28 w=0.5u l=0.13u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 810 0 1 {name=l83 lab=sx}
C {lab_pin.sym} 880 780 0 0 {name=l84 lab=enh}
C {lab_pin.sym} 920 750 0 1 {name=l85 lab=vcc}
C {lab_pin.sym} 920 780 0 1 {name=l86 lab=vcc}
T {off: injector held off} 840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=M29 w=0.5u l=0.5u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 810 0 1 {name=l87 lab=nb}
C {lab_pin.sym} 1180 780 0 0 {name=l88 lab=sx}
C {lab_pin.sym} 1220 750 0 1 {name=l89 lab=vcc}
C {lab_pin.sym} 1220 780 0 1 {name=l90 lab=vcc}
T {start-up injector} 1140 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 780 0 0 {name=Cnb C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1500 750 0 0 {name=l91 lab=nb}
C {lab_pin.sym} 1500 810 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=Cpg C=8f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l93 lab=pg}
C {lab_pin.sym} 0 1070 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1040 0 0 {name=Cne C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 300 1010 0 0 {name=l95 lab=ne}
C {lab_pin.sym} 300 1070 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1040 0 0 {name=Csx C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 600 1010 0 0 {name=l97 lab=sx}
C {lab_pin.sym} 600 1070 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1040 0 0 {name=Cen C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 900 1010 0 0 {name=l99 lab=en}
C {lab_pin.sym} 900 1070 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1040 0 0 {name=Cenb C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1200 1010 0 0 {name=l101 lab=enb}
C {lab_pin.sym} 1200 1070 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1040 0 0 {name=Cenh C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1500 1010 0 0 {name=l103 lab=enh}
C {lab_pin.sym} 1500 1070 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=Cib0 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l105 lab=ib0}
C {lab_pin.sym} 0 1330 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1300 0 0 {name=Cib1 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 300 1270 0 0 {name=l107 lab=ib1}
C {lab_pin.sym} 300 1330 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1300 0 0 {name=Cib2 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 600 1270 0 0 {name=l109 lab=ib2}
C {lab_pin.sym} 600 1330 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1300 0 0 {name=Cib3 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 900 1270 0 0 {name=l111 lab=ib3}
C {lab_pin.sym} 900 1330 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1300 0 0 {name=Cib4 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 0 {name=l113 lab=ib4}
C {lab_pin.sym} 1200 1330 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1300 0 0 {name=Cib5 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1500 1270 0 0 {name=l115 lab=ib5}
C {lab_pin.sym} 1500 1330 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1560 0 0 {name=Cib6 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1530 0 0 {name=l117 lab=ib6}
C {lab_pin.sym} 0 1590 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1560 0 0 {name=Cib7 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 300 1530 0 0 {name=l119 lab=ib7}
C {lab_pin.sym} 300 1590 0 0 {name=l120 lab=vss}
T {Wire loads from a 60 x 50 um sketch: mirror gate line 8 fF, outputs 5 fF to the cell edge, core nodes 4 fF, enable 2 to 3 fF} -400 -600 0 0 0.25 0.25 {}
