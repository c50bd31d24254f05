v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=presc}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=ring}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=sel}
C {opin.sym} -400 -240 0 0 {name=p4 lab=clk}
C {opin.sym} -400 -220 0 0 {name=p5 lab=clkb}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="select is static"}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=selb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sel}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="select is static"}
C {lab_pin.sym} 270 -30 0 0 {name=l5 lab=selb}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=sel}
C {lab_pin.sym} 270 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 270 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="NAND of presc and selb"}
C {lab_pin.sym} 520 30 0 0 {name=l9 lab=pick0}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=presc}
C {lab_pin.sym} 520 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="NAND of presc and selb"}
C {lab_pin.sym} 770 30 0 0 {name=l13 lab=pick0}
C {lab_pin.sym} 730 0 0 0 {name=l14 lab=selb}
C {lab_pin.sym} 770 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 770 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="two in series, sized for 2.2 GHz at slow"}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 lab=pick0}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=presc}
C {lab_pin.sym} 1020 30 0 0 {name=l19 lab=stack0}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 0 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="two in series"}
C {lab_pin.sym} 1270 -30 0 0 {name=l21 lab=stack0}
C {lab_pin.sym} 1230 0 0 0 {name=l22 lab=selb}
C {lab_pin.sym} 1270 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1270 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="NAND of ring and sel"}
C {lab_pin.sym} 20 280 0 0 {name=l25 lab=pick1}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=ring}
C {lab_pin.sym} 20 220 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 250 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="NAND of ring and sel"}
C {lab_pin.sym} 270 280 0 0 {name=l29 lab=pick1}
C {lab_pin.sym} 230 250 0 0 {name=l30 lab=sel}
C {lab_pin.sym} 270 220 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 270 250 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 250 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="two in series, sized for 2.2 GHz at slow"}
C {lab_pin.sym} 520 220 0 0 {name=l33 lab=pick1}
C {lab_pin.sym} 480 250 0 0 {name=l34 lab=ring}
C {lab_pin.sym} 520 280 0 0 {name=l35 lab=stack1}
C {lab_pin.sym} 520 250 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 250 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="two in series"}
C {lab_pin.sym} 770 220 0 0 {name=l37 lab=stack1}
C {lab_pin.sym} 730 250 0 0 {name=l38 lab=sel}
C {lab_pin.sym} 770 280 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 770 250 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=MP6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="output NAND drives the first inverter"}
C {lab_pin.sym} 1020 280 0 0 {name=l41 lab=merge}
C {lab_pin.sym} 980 250 0 0 {name=l42 lab=pick0}
C {lab_pin.sym} 1020 220 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1020 250 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 250 0 0 {name=MP7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="output NAND drives the first inverter"}
C {lab_pin.sym} 1270 280 0 0 {name=l45 lab=merge}
C {lab_pin.sym} 1230 250 0 0 {name=l46 lab=pick1}
C {lab_pin.sym} 1270 220 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1270 250 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MN6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="two in series"}
C {lab_pin.sym} 20 470 0 0 {name=l49 lab=merge}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=pick0}
C {lab_pin.sym} 20 530 0 0 {name=l51 lab=stack2}
C {lab_pin.sym} 20 500 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 500 0 0 {name=MN7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="two in series"}
C {lab_pin.sym} 270 470 0 0 {name=l53 lab=stack2}
C {lab_pin.sym} 230 500 0 0 {name=l54 lab=pick1}
C {lab_pin.sym} 270 530 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 270 500 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 500 0 0 {name=MP8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="taper of about 3 toward the clock loads"}
C {lab_pin.sym} 520 530 0 0 {name=l57 lab=mergeb}
C {lab_pin.sym} 480 500 0 0 {name=l58 lab=merge}
C {lab_pin.sym} 520 470 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 520 500 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 500 0 0 {name=MN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="taper of about 3 toward the clock loads"}
C {lab_pin.sym} 770 470 0 0 {name=l61 lab=mergeb}
C {lab_pin.sym} 730 500 0 0 {name=l62 lab=merge}
C {lab_pin.sym} 770 530 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 770 500 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MP9 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="clk carries three flop clocks, one clock gate and MP10/MN10, about 25 fF"}
C {lab_pin.sym} 1020 530 0 0 {name=l65 lab=clk}
C {lab_pin.sym} 980 500 0 0 {name=l66 lab=mergeb}
C {lab_pin.sym} 1020 470 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1020 500 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 500 0 0 {name=MN9 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="clk carries about 25 fF"}
C {lab_pin.sym} 1270 470 0 0 {name=l69 lab=clk}
C {lab_pin.sym} 1230 500 0 0 {name=l70 lab=mergeb}
C {lab_pin.sym} 1270 530 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1270 500 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MP10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="clkb carries three flop clocks and one clock gate, about 20 fF"}
C {lab_pin.sym} 20 780 0 0 {name=l73 lab=clkb}
C {lab_pin.sym} -20 750 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 20 720 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 750 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 750 0 0 {name=MN10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="clkb carries about 20 fF"}
C {lab_pin.sym} 270 720 0 0 {name=l77 lab=clkb}
C {lab_pin.sym} 230 750 0 0 {name=l78 lab=clk}
C {lab_pin.sym} 270 780 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 270 750 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1100 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l81 lab=selb}
C {lab_pin.sym} 0 1130 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 1100 0 0 {name=C2 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 150 1070 0 0 {name=l83 lab=pick0}
C {lab_pin.sym} 150 1130 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1100 0 0 {name=C3 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 300 1070 0 0 {name=l85 lab=pick1}
C {lab_pin.sym} 300 1130 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 1100 0 0 {name=C4 model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 450 1070 0 0 {name=l87 lab=stack0}
C {lab_pin.sym} 450 1130 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1100 0 0 {name=C5 model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 600 1070 0 0 {name=l89 lab=stack1}
C {lab_pin.sym} 600 1130 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 1100 0 0 {name=C6 model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 750 1070 0 0 {name=l91 lab=stack2}
C {lab_pin.sym} 750 1130 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1100 0 0 {name=C7 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 900 1070 0 0 {name=l93 lab=merge}
C {lab_pin.sym} 900 1130 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 1100 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1050 1070 0 0 {name=l95 lab=mergeb}
C {lab_pin.sym} 1050 1130 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1100 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 0 {name=l97 lab=clk}
C {lab_pin.sym} 1200 1130 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 1100 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1350 1070 0 0 {name=l99 lab=clkb}
C {lab_pin.sym} 1350 1130 0 0 {name=l100 lab=vss}
