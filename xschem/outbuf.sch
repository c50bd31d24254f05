v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=ibias}
C {opin.sym} -400 -310 0 0 {name=p4 lab=outp}
C {opin.sym} -400 -280 0 0 {name=p5 lab=outn}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=vcc}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 Nx=2 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {Nx=2 keeps 1.8 mA well below ikf} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 Nx=2 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=4e-6 l=2.66e-6 m=1 body=vss model=rppd spiceprefix=X b=0}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=vcc}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=outp}
T {190 ohm for 345 mV at 1.8 mA, 4 um wide for the current} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R2 w=4e-6 l=2.66e-6 m=1 body=vss model=rppd spiceprefix=X b=0}
C {lab_pin.sym} 900 -30 0 0 {name=l11 lab=vcc}
C {lab_pin.sym} 900 30 0 0 {name=l12 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M1 w=2u l=2u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=ibias}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {reference diode, one unit of 4 um2 for matching} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M2 w=2u l=2u m=90 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1520 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l20 lab=vss}
T {tail, 90 units for 1.8 mA} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 260 0 0 {name=Coutp C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 0 290 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 260 0 0 {name=Coutn C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 300 230 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 300 290 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 260 0 0 {name=Cinp C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 600 230 0 0 {name=l25 lab=inp}
C {lab_pin.sym} 600 290 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 260 0 0 {name=Cinn C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 900 230 0 0 {name=l27 lab=inn}
C {lab_pin.sym} 900 290 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 260 0 0 {name=Ctail C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1200 230 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 1200 290 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 260 0 0 {name=Cibias C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1500 230 0 0 {name=l31 lab=ibias}
C {lab_pin.sym} 1500 290 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=Cvdd C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 0 550 0 0 {name=l34 lab=vss}
T {Wire loads from a 30 x 20 um sketch: outputs 5 fF to the pin edge, inputs, tail and ibias 3 fF} -400 -600 0 0 0.25 0.25 {}
