v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=lbp}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=lbn}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=hbp}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=hbn}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=sel}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=ibias}
C {opin.sym} -400 -220 0 0 {name=p7 lab=outp}
C {opin.sym} -400 -190 0 0 {name=p8 lab=outn}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=vcc}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=hbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=eh}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {high band pair, Nx=1 at 0.9 mA} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=hbn}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=eh}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q3 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=lbp}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=el}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {low band pair, same size} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q4 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=lbn}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=el}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1 w=2e-6 l=2.67e-6 m=1 body=vss model=rppd spiceprefix=X b=0}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 lab=vcc}
C {lab_pin.sym} 1200 30 0 0 {name=l18 lab=outp}
T {shared loads, 380 ohm for 345 mV at 0.9 mA} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R2 w=2e-6 l=2.67e-6 m=1 body=vss model=rppd spiceprefix=X b=0}
C {lab_pin.sym} 1500 -30 0 0 {name=l19 lab=vcc}
C {lab_pin.sym} 1500 30 0 0 {name=l20 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M1 w=2u l=2u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=ibias}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 20 290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l24 lab=vss}
T {reference diode, one unit of 4 um2 for matching} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=M2 w=2u l=2u m=45 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l25 lab=th}
C {lab_pin.sym} 280 260 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 320 290 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 260 0 1 {name=l28 lab=vss}
T {tail, 45 units for 0.9 mA} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=M3 w=2u l=2u m=45 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l29 lab=tl}
C {lab_pin.sym} 580 260 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 620 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 260 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=M4 w=60u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l33 lab=eh}
C {lab_pin.sym} 880 260 0 0 {name=l34 lab=sel}
C {lab_pin.sym} 920 290 0 1 {name=l35 lab=th}
C {lab_pin.sym} 920 260 0 1 {name=l36 lab=vss}
T {tail switches, 70 to 130 mV. The mirror gates stay fixed, so a band change settles in a few ns} 840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=M5 w=60u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l37 lab=el}
C {lab_pin.sym} 1180 260 0 0 {name=l38 lab=selb}
C {lab_pin.sym} 1220 290 0 1 {name=l39 lab=tl}
C {lab_pin.sym} 1220 260 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 260 0 0 {name=M6 w=1u l=0.13u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 1 {name=l41 lab=selb}
C {lab_pin.sym} 1480 260 0 0 {name=l42 lab=sel}
C {lab_pin.sym} 1520 230 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1520 260 0 1 {name=l44 lab=vdd}
T {select inverter} 1440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M7 w=0.5u l=0.13u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l45 lab=selb}
C {lab_pin.sym} -20 520 0 0 {name=l46 lab=sel}
C {lab_pin.sym} 20 550 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 520 0 0 {name=Coutp C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 300 490 0 0 {name=l49 lab=outp}
C {lab_pin.sym} 300 550 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 520 0 0 {name=Coutn C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 600 490 0 0 {name=l51 lab=outn}
C {lab_pin.sym} 600 550 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 520 0 0 {name=Chbp C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 900 490 0 0 {name=l53 lab=hbp}
C {lab_pin.sym} 900 550 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 520 0 0 {name=Chbn C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1200 490 0 0 {name=l55 lab=hbn}
C {lab_pin.sym} 1200 550 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 520 0 0 {name=Clbp C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1500 490 0 0 {name=l57 lab=lbp}
C {lab_pin.sym} 1500 550 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 780 0 0 {name=Clbn C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l59 lab=lbn}
C {lab_pin.sym} 0 810 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 780 0 0 {name=Ceh C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 300 750 0 0 {name=l61 lab=eh}
C {lab_pin.sym} 300 810 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 780 0 0 {name=Cel C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 600 750 0 0 {name=l63 lab=el}
C {lab_pin.sym} 600 810 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 780 0 0 {name=Cth C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 900 750 0 0 {name=l65 lab=th}
C {lab_pin.sym} 900 810 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 780 0 0 {name=Ctl C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1200 750 0 0 {name=l67 lab=tl}
C {lab_pin.sym} 1200 810 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 780 0 0 {name=Cibias C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1500 750 0 0 {name=l69 lab=ibias}
C {lab_pin.sym} 1500 810 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=Csel C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l71 lab=sel}
C {lab_pin.sym} 0 1070 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1040 0 0 {name=Cselb C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 300 1010 0 0 {name=l73 lab=selb}
C {lab_pin.sym} 300 1070 0 0 {name=l74 lab=vss}
T {Wire loads from a 25 x 20 um sketch: outputs and ibias 4 fF, inputs 3 fF, tail nodes and select 2 fF} -400 -600 0 0 0.25 0.25 {}
