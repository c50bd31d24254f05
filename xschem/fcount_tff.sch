v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=clear}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=clearb}
C {opin.sym} -400 -240 0 0 {name=p4 lab=q}
C {opin.sym} -400 -220 0 0 {name=p5 lab=carry}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="first stage, transparent while clk is low"}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=node1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=state}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="first stage, clock in the stack"}
C {lab_pin.sym} 270 30 0 0 {name=l5 lab=x}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 270 -30 0 0 {name=l7 lab=node1}
C {lab_pin.sym} 270 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="first stage pull-down"}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=x}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=state}
C {lab_pin.sym} 520 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="precharge of the second stage"}
C {lab_pin.sym} 770 30 0 0 {name=l13 lab=y}
C {lab_pin.sym} 730 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 770 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 770 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="evaluate, two in series"}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 lab=y}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=x}
C {lab_pin.sym} 1020 30 0 0 {name=l19 lab=node2}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 0 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="evaluate, two in series"}
C {lab_pin.sym} 1270 -30 0 0 {name=l21 lab=node2}
C {lab_pin.sym} 1230 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1270 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1270 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="output stage"}
C {lab_pin.sym} 20 280 0 0 {name=l25 lab=state}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=y}
C {lab_pin.sym} 20 220 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 250 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="output stage, two in series"}
C {lab_pin.sym} 270 220 0 0 {name=l29 lab=state}
C {lab_pin.sym} 230 250 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 270 280 0 0 {name=l31 lab=node3}
C {lab_pin.sym} 270 250 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 250 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="output stage, two in series"}
C {lab_pin.sym} 520 220 0 0 {name=l33 lab=node3}
C {lab_pin.sym} 480 250 0 0 {name=l34 lab=y}
C {lab_pin.sym} 520 280 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 520 250 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 250 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="clear empties x while clk is high, no fight because MP2 is off"}
C {lab_pin.sym} 770 220 0 0 {name=l37 lab=x}
C {lab_pin.sym} 730 250 0 0 {name=l38 lab=clear}
C {lab_pin.sym} 770 280 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 770 250 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=MP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="clear holds y high so the state evaluates low"}
C {lab_pin.sym} 1020 280 0 0 {name=l41 lab=y}
C {lab_pin.sym} 980 250 0 0 {name=l42 lab=clearb}
C {lab_pin.sym} 1020 220 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1020 250 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 250 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="carry is the next stage clock, about 5 fF"}
C {lab_pin.sym} 1270 280 0 0 {name=l45 lab=carry}
C {lab_pin.sym} 1230 250 0 0 {name=l46 lab=state}
C {lab_pin.sym} 1270 220 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1270 250 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="carry is the next stage clock"}
C {lab_pin.sym} 20 470 0 0 {name=l49 lab=carry}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=state}
C {lab_pin.sym} 20 530 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 500 0 0 {name=MP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="output to the logic, about 10 fF"}
C {lab_pin.sym} 270 530 0 0 {name=l53 lab=q}
C {lab_pin.sym} 230 500 0 0 {name=l54 lab=carry}
C {lab_pin.sym} 270 470 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 270 500 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="output to the logic"}
C {lab_pin.sym} 520 470 0 0 {name=l57 lab=q}
C {lab_pin.sym} 480 500 0 0 {name=l58 lab=carry}
C {lab_pin.sym} 520 530 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 520 500 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 850 0 0 {name=C1 model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 0 820 0 0 {name=l61 lab=node1}
C {lab_pin.sym} 0 880 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 850 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 150 820 0 0 {name=l63 lab=x}
C {lab_pin.sym} 150 880 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 850 0 0 {name=C3 model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 300 820 0 0 {name=l65 lab=node2}
C {lab_pin.sym} 300 880 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 850 0 0 {name=C4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 450 820 0 0 {name=l67 lab=y}
C {lab_pin.sym} 450 880 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 850 0 0 {name=C5 model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 600 820 0 0 {name=l69 lab=node3}
C {lab_pin.sym} 600 880 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 850 0 0 {name=C6 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 750 820 0 0 {name=l71 lab=state}
C {lab_pin.sym} 750 880 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 850 0 0 {name=C7 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 900 820 0 0 {name=l73 lab=carry}
C {lab_pin.sym} 900 880 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 850 0 0 {name=C8 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1050 820 0 0 {name=l75 lab=q}
C {lab_pin.sym} 1050 880 0 0 {name=l76 lab=vss}
