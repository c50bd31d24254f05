v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=vdd}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {stands in for a flop input and its complement inverter} -30 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 180 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 340 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=vdd}
