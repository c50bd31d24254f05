v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Minimum length, PMOS about twice the NMOS width, series stacks widened.} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=c}
C {opin.sym} -400 -140 0 0 {name=p4 lab=y}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l5 lab=y}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=b}
C {lab_pin.sym} 180 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l9 lab=y}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=c}
C {lab_pin.sym} 340 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l13 lab=p1}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=a}
C {lab_pin.sym} 500 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l17 lab=p2}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=b}
C {lab_pin.sym} 660 -30 0 0 {name=l19 lab=p1}
C {lab_pin.sym} 660 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l21 lab=y}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=c}
C {lab_pin.sym} 820 -30 0 0 {name=l23 lab=p2}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 960 0 0 0 {name=CW1 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l25 lab=p1}
C {lab_pin.sym} 960 30 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 0 0 0 {name=CW2 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l27 lab=p2}
C {lab_pin.sym} 1120 30 0 0 {name=l28 lab=vss}
