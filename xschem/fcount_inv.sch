v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=a}
C {opin.sym} -400 -280 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="2:1 over the NMOS for about equal edges"}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="drives about 30 fF of clear wiring in 150 ps"}
C {lab_pin.sym} 270 -30 0 0 {name=l5 lab=y}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 270 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 270 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 350 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 320 0 0 {name=l9 lab=y}
C {lab_pin.sym} 0 380 0 0 {name=l10 lab=vss}
