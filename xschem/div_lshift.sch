v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=mc}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=nb}
C {opin.sym} -400 -160 0 0 {name=p3 lab=mcl}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vcc}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mcx}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=mc}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 30 0 0 {name=l5 lab=mcx}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=mc}
C {lab_pin.sym} 180 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="steers the tail into the 3 kohm load"}
C {lab_pin.sym} 340 -30 0 0 {name=l9 lab=mcl}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=mc}
C {lab_pin.sym} 340 30 0 0 {name=l11 lab=ts}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l13 lab=vcc}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=mcx}
C {lab_pin.sym} 500 30 0 0 {name=l15 lab=ts}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M5 l=0.5u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X comment="6 units into 3 kohm, swing tracks the latches"}
C {lab_pin.sym} 660 -30 0 0 {name=l17 lab=ts}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 660 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=1 comment="3 kohm"}
C {lab_pin.sym} 800 -30 0 0 {name=l21 lab=vcc}
C {lab_pin.sym} 800 30 0 0 {name=l22 lab=mcl}
C {sg13g2_pr/cap_cpara.sym} 960 0 0 0 {name=CW1 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l23 lab=mcx}
C {lab_pin.sym} 960 30 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 0 0 0 {name=CW2 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l25 lab=ts}
C {lab_pin.sym} 1120 30 0 0 {name=l26 lab=vss}
