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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=m}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=M1P l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 30 0 0 {name=l5 lab=m}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 180 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l9 lab=y}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=m}
C {lab_pin.sym} 340 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=M2P l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l13 lab=y}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=m}
C {lab_pin.sym} 500 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 640 0 0 0 {name=C1 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l17 lab=m}
C {lab_pin.sym} 640 30 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l19 lab=y}
C {lab_pin.sym} 800 30 0 0 {name=l20 lab=vss}
T {route to fcount, 40 um} 770 45 0 0 0.15 0.15 {}
