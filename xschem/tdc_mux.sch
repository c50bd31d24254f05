v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=fb}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=en}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=enb}
C {opin.sym} -300 -220 0 0 {name=p5 lab=y}
C {opin.sym} -300 -200 0 0 {name=p6 lab=b}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MAN1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=enb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ma_mid}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=MAN2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l5 lab=ma_mid}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=d}
C {lab_pin.sym} 180 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MAP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l9 lab=a}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 340 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MAP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l13 lab=a}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=d}
C {lab_pin.sym} 500 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MBN1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l17 lab=b}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 660 30 0 0 {name=l19 lab=mb_mid}
C {lab_pin.sym} 660 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MBN2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l21 lab=mb_mid}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=fb}
C {lab_pin.sym} 820 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MBP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l25 lab=b}
C {lab_pin.sym} 940 0 0 0 {name=l26 lab=en}
C {lab_pin.sym} 980 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=MBP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 30 0 0 {name=l29 lab=b}
C {lab_pin.sym} 1100 0 0 0 {name=l30 lab=fb}
C {lab_pin.sym} 1140 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1140 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MYN1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l33 lab=y}
C {lab_pin.sym} -20 160 0 0 {name=l34 lab=a}
C {lab_pin.sym} 20 190 0 0 {name=l35 lab=my_mid}
C {lab_pin.sym} 20 160 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 160 0 0 {name=MYN2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 130 0 0 {name=l37 lab=my_mid}
C {lab_pin.sym} 140 160 0 0 {name=l38 lab=b}
C {lab_pin.sym} 180 190 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 180 160 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 160 0 0 {name=MYP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 190 0 0 {name=l41 lab=y}
C {lab_pin.sym} 300 160 0 0 {name=l42 lab=a}
C {lab_pin.sym} 340 130 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 340 160 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 160 0 0 {name=MYP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 190 0 0 {name=l45 lab=y}
C {lab_pin.sym} 460 160 0 0 {name=l46 lab=b}
C {lab_pin.sym} 500 130 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 500 160 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 640 160 0 0 {name=C1 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 640 130 0 0 {name=l49 lab=a}
C {lab_pin.sym} 640 190 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 160 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 800 130 0 0 {name=l51 lab=b}
C {lab_pin.sym} 800 190 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 160 0 0 {name=C3 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 960 130 0 0 {name=l53 lab=y}
C {lab_pin.sym} 960 190 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 160 0 0 {name=C4 model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 1120 130 0 0 {name=l55 lab=ma_mid}
C {lab_pin.sym} 1120 190 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 320 0 0 {name=C5 model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l57 lab=mb_mid}
C {lab_pin.sym} 0 350 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 320 0 0 {name=C6 model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 160 290 0 0 {name=l59 lab=my_mid}
C {lab_pin.sym} 160 350 0 0 {name=l60 lab=vss}
T {The reference replica uses the same cell with en low, so div and ref see equal gates.} -300 -420 0 0 0.25 0.25 {}
