v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Minimum length, PMOS about twice the NMOS width, series stacks widened.} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=a}
C {opin.sym} -400 -180 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=M1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 30 0 0 {name=l5 lab=y}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 180 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=vdd}
