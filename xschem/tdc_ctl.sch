v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=en}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=half}
C {opin.sym} -300 -260 0 0 {name=p3 lab=enb}
C {opin.sym} -300 -240 0 0 {name=p4 lab=halfb}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=M1P l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 180 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l9 lab=halfb}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=half}
C {lab_pin.sym} 340 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=M2P l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l13 lab=halfb}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=half}
C {lab_pin.sym} 500 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 640 0 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l17 lab=enb}
C {lab_pin.sym} 640 30 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l19 lab=halfb}
C {lab_pin.sym} 800 30 0 0 {name=l20 lab=vss}
