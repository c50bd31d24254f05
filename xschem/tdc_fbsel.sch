v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=n15}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=n31}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=half}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=halfb}
C {opin.sym} -300 -220 0 0 {name=p5 lab=y}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=half}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=s1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {minimum, loads taps 15 and 31} -30 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l5 lab=s1}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=n15}
C {lab_pin.sym} 180 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l9 lab=y}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=halfb}
C {lab_pin.sym} 340 30 0 0 {name=l11 lab=s2}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l13 lab=s2}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=n31}
C {lab_pin.sym} 500 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M5 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l17 lab=u}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=half}
C {lab_pin.sym} 660 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M6 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l21 lab=u}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=n15}
C {lab_pin.sym} 820 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M7 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l25 lab=y}
C {lab_pin.sym} 940 0 0 0 {name=l26 lab=halfb}
C {lab_pin.sym} 980 -30 0 0 {name=l27 lab=u}
C {lab_pin.sym} 980 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=M8 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 30 0 0 {name=l29 lab=y}
C {lab_pin.sym} 1100 0 0 0 {name=l30 lab=n31}
C {lab_pin.sym} 1140 -30 0 0 {name=l31 lab=u}
C {lab_pin.sym} 1140 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 160 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l33 lab=y}
C {lab_pin.sym} 0 190 0 0 {name=l34 lab=vss}
T {runs back along the line, 20 um} -30 205 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 160 160 0 0 {name=C2 model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 160 130 0 0 {name=l35 lab=s1}
C {lab_pin.sym} 160 190 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 160 0 0 {name=C3 model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l37 lab=s2}
C {lab_pin.sym} 320 190 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 160 0 0 {name=C4 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 480 130 0 0 {name=l39 lab=u}
C {lab_pin.sym} 480 190 0 0 {name=l40 lab=vss}
