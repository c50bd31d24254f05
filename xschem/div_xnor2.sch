v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Minimum length, PMOS about twice the NMOS width, series stacks widened.} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=b}
C {opin.sym} -400 -160 0 0 {name=p3 lab=y}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ab}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=M1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 30 0 0 {name=l5 lab=ab}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 180 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l9 lab=bb}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=b}
C {lab_pin.sym} 340 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=M2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l13 lab=bb}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=b}
C {lab_pin.sym} 500 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=Mg1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l17 lab=y}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=a}
C {lab_pin.sym} 660 30 0 0 {name=l19 lab=gna}
C {lab_pin.sym} 660 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mg2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l21 lab=gna}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=bb}
C {lab_pin.sym} 820 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=Mg3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l25 lab=y}
C {lab_pin.sym} 940 0 0 0 {name=l26 lab=ab}
C {lab_pin.sym} 980 30 0 0 {name=l27 lab=gnb}
C {lab_pin.sym} 980 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=Mg4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 0 {name=l29 lab=gnb}
C {lab_pin.sym} 1100 0 0 0 {name=l30 lab=b}
C {lab_pin.sym} 1140 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1140 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=Mg5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l33 lab=gp}
C {lab_pin.sym} 1260 0 0 0 {name=l34 lab=a}
C {lab_pin.sym} 1300 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=Mg6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 0 {name=l37 lab=gp}
C {lab_pin.sym} 1420 0 0 0 {name=l38 lab=bb}
C {lab_pin.sym} 1460 -30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1460 0 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Mg7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l41 lab=y}
C {lab_pin.sym} -20 200 0 0 {name=l42 lab=ab}
C {lab_pin.sym} 20 170 0 0 {name=l43 lab=gp}
C {lab_pin.sym} 20 200 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 200 0 0 {name=Mg8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 230 0 0 {name=l45 lab=y}
C {lab_pin.sym} 140 200 0 0 {name=l46 lab=b}
C {lab_pin.sym} 180 170 0 0 {name=l47 lab=gp}
C {lab_pin.sym} 180 200 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 320 200 0 0 {name=CW1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l49 lab=ab}
C {lab_pin.sym} 320 230 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 200 0 0 {name=CW2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l51 lab=bb}
C {lab_pin.sym} 480 230 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 200 0 0 {name=CW3 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 640 170 0 0 {name=l53 lab=gna}
C {lab_pin.sym} 640 230 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 200 0 0 {name=CW4 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l55 lab=gnb}
C {lab_pin.sym} 800 230 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 200 0 0 {name=CW5 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 960 170 0 0 {name=l57 lab=gp}
C {lab_pin.sym} 960 230 0 0 {name=l58 lab=vss}
