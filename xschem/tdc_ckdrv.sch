v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=a}
C {opin.sym} -300 -280 0 0 {name=p2 lab=y}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=m1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=M1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 30 0 0 {name=l5 lab=m1}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 180 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l9 lab=m2}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=m1}
C {lab_pin.sym} 340 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=M2P l=0.13u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l13 lab=m2}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=m1}
C {lab_pin.sym} 500 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3N l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l17 lab=y}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=m2}
C {lab_pin.sym} 660 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3P l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l21 lab=y}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=m2}
C {lab_pin.sym} 820 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 960 0 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l25 lab=m1}
C {lab_pin.sym} 960 30 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 0 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l27 lab=m2}
C {lab_pin.sym} 1120 30 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 160 0 0 {name=C3 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l29 lab=y}
C {lab_pin.sym} 0 190 0 0 {name=l30 lab=vss}
T {clock spine along 32 flops, 160 um} -30 205 0 0 0.15 0.15 {}
T {Tapered by about 3 into 32 flop clocks and the logic clock root.} -300 -420 0 0 0.25 0.25 {}
