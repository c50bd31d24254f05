v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=ip}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=im}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=nb}
C {opin.sym} -400 -140 0 0 {name=p4 lab=out}
C {opin.sym} -400 -120 0 0 {name=p5 lab=outb}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vcc}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 comment="follower drops the CML levels to about 0.4 to 0.7 V"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ip}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ep}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 -30 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=im}
C {lab_pin.sym} 180 30 0 0 {name=l7 lab=em}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X comment="100 uA follower bias"}
C {lab_pin.sym} 340 -30 0 0 {name=l9 lab=ep}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 340 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M2 l=0.5u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l13 lab=em}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 500 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l17 lab=pb}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 660 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 820 -30 0 0 {name=l23 lab=vcc}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M5 l=0.5u w=4u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X comment="200 uA tail at vcc for headroom"}
C {lab_pin.sym} 980 30 0 0 {name=l25 lab=ps}
C {lab_pin.sym} 940 0 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 980 -30 0 0 {name=l27 lab=vcc}
C {lab_pin.sym} 980 0 0 0 {name=l28 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=M6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X comment="PMOS pair fits the low follower levels"}
C {lab_pin.sym} 1140 30 0 0 {name=l29 lab=oa}
C {lab_pin.sym} 1100 0 0 0 {name=l30 lab=ep}
C {lab_pin.sym} 1140 -30 0 0 {name=l31 lab=ps}
C {lab_pin.sym} 1140 0 0 0 {name=l32 lab=ps}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M7 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l33 lab=ob}
C {lab_pin.sym} 1260 0 0 0 {name=l34 lab=em}
C {lab_pin.sym} 1300 -30 0 0 {name=l35 lab=ps}
C {lab_pin.sym} 1300 0 0 0 {name=l36 lab=ps}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M8 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l37 lab=oa}
C {lab_pin.sym} 1420 0 0 0 {name=l38 lab=oa}
C {lab_pin.sym} 1460 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M9 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l41 lab=ob}
C {lab_pin.sym} -20 200 0 0 {name=l42 lab=oa}
C {lab_pin.sym} 20 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 200 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 170 0 0 {name=l45 lab=x1}
C {lab_pin.sym} 140 200 0 0 {name=l46 lab=ob}
C {lab_pin.sym} 180 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l49 lab=x1}
C {lab_pin.sym} 300 200 0 0 {name=l50 lab=ob}
C {lab_pin.sym} 340 170 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 340 200 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l53 lab=x2}
C {lab_pin.sym} 460 200 0 0 {name=l54 lab=x1}
C {lab_pin.sym} 500 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 500 200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 200 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l57 lab=x2}
C {lab_pin.sym} 620 200 0 0 {name=l58 lab=x1}
C {lab_pin.sym} 660 170 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 660 200 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M14 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X comment="drives the counter clock tree"}
C {lab_pin.sym} 820 170 0 0 {name=l61 lab=out}
C {lab_pin.sym} 780 200 0 0 {name=l62 lab=x2}
C {lab_pin.sym} 820 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=M15 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l65 lab=out}
C {lab_pin.sym} 940 200 0 0 {name=l66 lab=x2}
C {lab_pin.sym} 980 170 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 200 0 0 {name=M16 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 170 0 0 {name=l69 lab=outb}
C {lab_pin.sym} 1100 200 0 0 {name=l70 lab=x1}
C {lab_pin.sym} 1140 230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1140 200 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 200 0 0 {name=M17 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l73 lab=outb}
C {lab_pin.sym} 1260 200 0 0 {name=l74 lab=x1}
C {lab_pin.sym} 1300 170 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1300 200 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1440 200 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1440 170 0 0 {name=l77 lab=ep}
C {lab_pin.sym} 1440 230 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l79 lab=em}
C {lab_pin.sym} 0 430 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 400 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 160 370 0 0 {name=l81 lab=pb}
C {lab_pin.sym} 160 430 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 400 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l83 lab=ps}
C {lab_pin.sym} 320 430 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 400 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l85 lab=oa}
C {lab_pin.sym} 480 430 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 400 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 370 0 0 {name=l87 lab=ob}
C {lab_pin.sym} 640 430 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 400 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l89 lab=x1}
C {lab_pin.sym} 800 430 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 400 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 370 0 0 {name=l91 lab=x2}
C {lab_pin.sym} 960 430 0 0 {name=l92 lab=vss}
