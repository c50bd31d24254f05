v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clkb}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=hold}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=clearb}
C {opin.sym} -400 -240 0 0 {name=p4 lab=ck}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="two in series drive the first counter stage"}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=node1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=hold}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="late input next to the output"}
C {lab_pin.sym} 270 30 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=clkb}
C {lab_pin.sym} 270 -30 0 0 {name=l7 lab=node1}
C {lab_pin.sym} 270 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="clear forces ck high, static"}
C {lab_pin.sym} 520 30 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=clearb}
C {lab_pin.sym} 520 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="late input next to the output"}
C {lab_pin.sym} 770 -30 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 730 0 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 770 30 0 0 {name=l15 lab=node2}
C {lab_pin.sym} 770 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="hold parallel to the clock"}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 lab=ck}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=hold}
C {lab_pin.sym} 1020 30 0 0 {name=l19 lab=node2}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 0 0 0 {name=MN3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="shared foot, wider because both branches pass it"}
C {lab_pin.sym} 1270 -30 0 0 {name=l21 lab=node2}
C {lab_pin.sym} 1230 0 0 0 {name=l22 lab=clearb}
C {lab_pin.sym} 1270 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1270 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 350 0 0 {name=C1 model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 0 320 0 0 {name=l25 lab=node1}
C {lab_pin.sym} 0 380 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 350 0 0 {name=C2 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 150 320 0 0 {name=l27 lab=node2}
C {lab_pin.sym} 150 380 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 350 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 320 0 0 {name=l29 lab=ck}
C {lab_pin.sym} 300 380 0 0 {name=l30 lab=vss}
