v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=clk}
C {opin.sym} -300 -260 0 0 {name=p3 lab=q}
C {opin.sym} -300 -240 0 0 {name=p4 lab=qb}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {tail, no static current} -30 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l5 lab=x1}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=d}
C {lab_pin.sym} 180 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=vss}
T {input pair} 130 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l9 lab=x2}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=db}
C {lab_pin.sym} 340 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l13 lab=on}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=op}
C {lab_pin.sym} 500 30 0 0 {name=l15 lab=x1}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=vss}
T {latch N} 450 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l17 lab=op}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=on}
C {lab_pin.sym} 660 30 0 0 {name=l19 lab=x2}
C {lab_pin.sym} 660 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l21 lab=on}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=op}
C {lab_pin.sym} 820 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=vdd}
T {latch P} 770 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M7 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l25 lab=op}
C {lab_pin.sym} 940 0 0 0 {name=l26 lab=on}
C {lab_pin.sym} 980 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=M8 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 30 0 0 {name=l29 lab=on}
C {lab_pin.sym} 1100 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 1140 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1140 0 0 0 {name=l32 lab=vdd}
T {precharge} 1090 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M9 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l33 lab=op}
C {lab_pin.sym} -20 160 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 20 130 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 160 0 0 {name=M10 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 190 0 0 {name=l37 lab=x1}
C {lab_pin.sym} 140 160 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 180 130 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 180 160 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 160 0 0 {name=M11 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 190 0 0 {name=l41 lab=x2}
C {lab_pin.sym} 300 160 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 340 130 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 340 160 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 160 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 130 0 0 {name=l45 lab=db}
C {lab_pin.sym} 460 160 0 0 {name=l46 lab=d}
C {lab_pin.sym} 500 190 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 500 160 0 0 {name=l48 lab=vss}
T {local complement of the tap} 450 205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 160 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 190 0 0 {name=l49 lab=db}
C {lab_pin.sym} 620 160 0 0 {name=l50 lab=d}
C {lab_pin.sym} 660 130 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 660 160 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MSN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l53 lab=q}
C {lab_pin.sym} 780 160 0 0 {name=l54 lab=on}
C {lab_pin.sym} 820 190 0 0 {name=l55 lab=ms_mid}
C {lab_pin.sym} 820 160 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 160 0 0 {name=MSN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 130 0 0 {name=l57 lab=ms_mid}
C {lab_pin.sym} 940 160 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 980 190 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 980 160 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 160 0 0 {name=MSP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 190 0 0 {name=l61 lab=q}
C {lab_pin.sym} 1100 160 0 0 {name=l62 lab=on}
C {lab_pin.sym} 1140 130 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1140 160 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MSP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l65 lab=q}
C {lab_pin.sym} -20 320 0 0 {name=l66 lab=qb}
C {lab_pin.sym} 20 290 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 320 0 0 {name=MRN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 290 0 0 {name=l69 lab=qb}
C {lab_pin.sym} 140 320 0 0 {name=l70 lab=op}
C {lab_pin.sym} 180 350 0 0 {name=l71 lab=mr_mid}
C {lab_pin.sym} 180 320 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 320 0 0 {name=MRN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 290 0 0 {name=l73 lab=mr_mid}
C {lab_pin.sym} 300 320 0 0 {name=l74 lab=q}
C {lab_pin.sym} 340 350 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 340 320 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 320 0 0 {name=MRP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 350 0 0 {name=l77 lab=qb}
C {lab_pin.sym} 460 320 0 0 {name=l78 lab=op}
C {lab_pin.sym} 500 290 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 500 320 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 320 0 0 {name=MRP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 350 0 0 {name=l81 lab=qb}
C {lab_pin.sym} 620 320 0 0 {name=l82 lab=q}
C {lab_pin.sym} 660 290 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 660 320 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 800 320 0 0 {name=C1 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l85 lab=tail}
C {lab_pin.sym} 800 350 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 320 0 0 {name=C2 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 960 290 0 0 {name=l87 lab=x1}
C {lab_pin.sym} 960 350 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 320 0 0 {name=C3 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 1120 290 0 0 {name=l89 lab=x2}
C {lab_pin.sym} 1120 350 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 480 0 0 {name=C4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l91 lab=on}
C {lab_pin.sym} 0 510 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 480 0 0 {name=C5 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 160 450 0 0 {name=l93 lab=op}
C {lab_pin.sym} 160 510 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 480 0 0 {name=C6 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 320 450 0 0 {name=l95 lab=db}
C {lab_pin.sym} 320 510 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 480 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 480 450 0 0 {name=l97 lab=q}
C {lab_pin.sym} 480 510 0 0 {name=l98 lab=vss}
T {route to the logic, 25 um} 450 525 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 640 480 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 640 450 0 0 {name=l99 lab=qb}
C {lab_pin.sym} 640 510 0 0 {name=l100 lab=vss}
T {route to the logic, 25 um} 610 525 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 480 0 0 {name=C9 model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 800 450 0 0 {name=l101 lab=ms_mid}
C {lab_pin.sym} 800 510 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 480 0 0 {name=C10 model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 960 450 0 0 {name=l103 lab=mr_mid}
C {lab_pin.sym} 960 510 0 0 {name=l104 lab=vss}
T {q is set when d is high at the rising edge of clk, and both outputs hold through precharge.} -300 -420 0 0 0.25 0.25 {}
T {The pair compares the tap with its own complement, so one gate is always near vdd and the decision is fast.} -300 -395 0 0 0.25 0.25 {}
