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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {one inverter a stage, a buffer is 55 ps} -30 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=M2 l=0.13u w=3.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 30 0 0 {name=l5 lab=y}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 180 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=vdd}
T {P/N set for equal rise and fall} 130 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 320 0 0 0 {name=C1 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=y}
C {lab_pin.sym} 320 30 0 0 {name=l10 lab=vss}
T {tap wire to next stage and its flop, 12 um} 290 45 0 0 0.15 0.15 {}
