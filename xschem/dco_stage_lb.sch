v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -360 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -340 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=lbias}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=mbias}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=c4}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=c3}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=c2}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=c1}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=c0}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=vcc}
C {iopin.sym} -400 -140 0 0 {name=p14 lab=vss}
T {Wire loads from one stage sketch, 30 x 25 um: HBT row in the middle, load resistors above, one bank of 31 MIM units per side below with its switches under it. A ring node runs collector to resistor to bank top plate to the next stage bases, about 50 um of Metal2/3 plus vias, so 8 fF per ring node. Tails 2 fF, bank bottom plates 0.5 fF per unit, code lines 3 fF.} -400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 comment="Nx=1 runs near peak fT at 1 mA"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 -30 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 180 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1 comment="latch pair, its current slows the stage"}
C {lab_pin.sym} 340 -30 0 0 {name=l9 lab=outn}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=outp}
C {lab_pin.sym} 340 30 0 0 {name=l11 lab=ltail}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 -30 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=outn}
C {lab_pin.sym} 500 30 0 0 {name=l15 lab=ltail}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R1 w=2u l=4u model=rppd body=vss spiceprefix=X b=0 m=1 comment="555 ohm, 0.3 V swing at 0.9 to 1 mA"}
C {lab_pin.sym} 640 -30 0 0 {name=l17 lab=vcc}
C {lab_pin.sym} 640 30 0 0 {name=l18 lab=outn}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R2 w=2u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l19 lab=vcc}
C {lab_pin.sym} 800 30 0 0 {name=l20 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MT l=0.26u w=2u ng=1 m=45 model=sg13_lv_nmos spiceprefix=X comment="copies of the reference diode, twice minimum length for flicker noise"}
C {lab_pin.sym} 980 -30 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 940 0 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 980 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=ML l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="latch share of the fine DAC"}
C {lab_pin.sym} 1140 -30 0 0 {name=l25 lab=ltail}
C {lab_pin.sym} 1100 0 0 0 {name=l26 lab=lbias}
C {lab_pin.sym} 1140 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1140 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MLF l=0.26u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="latch floor of 15 to 20 uA keeps the fine gain straight near the top code"}
C {lab_pin.sym} 1300 -30 0 0 {name=l29 lab=ltail}
C {lab_pin.sym} 1260 0 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 1300 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MM l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="main-pair share of the fine DAC"}
C {lab_pin.sym} 1460 -30 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 1420 0 0 0 {name=l34 lab=mbias}
C {lab_pin.sym} 1460 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CFP model=cap_cmim w=10u l=10u m=1 spiceprefix=X comment="fixed node cap sets the band top"}
C {lab_pin.sym} 1600 -30 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 1600 30 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1760 0 0 0 {name=CP0 model=cap_cmim w=2u l=2u m=1 spiceprefix=X comment="binary bank of equal units"}
C {lab_pin.sym} 1760 -30 0 0 {name=l39 lab=outp}
C {lab_pin.sym} 1760 30 0 0 {name=l40 lab=bp0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="bottom-plate switch, width scaled with the bit"}
C {lab_pin.sym} 20 130 0 0 {name=l41 lab=bp0}
C {lab_pin.sym} -20 160 0 0 {name=l42 lab=c0}
C {lab_pin.sym} 20 190 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 160 0 0 {name=CWP0 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 160 130 0 0 {name=l45 lab=bp0}
C {lab_pin.sym} 160 190 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 320 160 0 0 {name=CP1 model=cap_cmim w=2u l=2u m=2 spiceprefix=X comment="binary bank of equal units"}
C {lab_pin.sym} 320 130 0 0 {name=l47 lab=outp}
C {lab_pin.sym} 320 190 0 0 {name=l48 lab=bp1}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 160 0 0 {name=MP1 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X comment="bottom-plate switch, width scaled with the bit"}
C {lab_pin.sym} 500 130 0 0 {name=l49 lab=bp1}
C {lab_pin.sym} 460 160 0 0 {name=l50 lab=c1}
C {lab_pin.sym} 500 190 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 500 160 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 160 0 0 {name=CWP1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 640 130 0 0 {name=l53 lab=bp1}
C {lab_pin.sym} 640 190 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 160 0 0 {name=CP2 model=cap_cmim w=2u l=2u m=4 spiceprefix=X comment="binary bank of equal units"}
C {lab_pin.sym} 800 130 0 0 {name=l55 lab=outp}
C {lab_pin.sym} 800 190 0 0 {name=l56 lab=bp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 160 0 0 {name=MP2 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X comment="bottom-plate switch, width scaled with the bit"}
C {lab_pin.sym} 980 130 0 0 {name=l57 lab=bp2}
C {lab_pin.sym} 940 160 0 0 {name=l58 lab=c2}
C {lab_pin.sym} 980 190 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 980 160 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 160 0 0 {name=CWP2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1120 130 0 0 {name=l61 lab=bp2}
C {lab_pin.sym} 1120 190 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1280 160 0 0 {name=CP3 model=cap_cmim w=2u l=2u m=8 spiceprefix=X comment="binary bank of equal units"}
C {lab_pin.sym} 1280 130 0 0 {name=l63 lab=outp}
C {lab_pin.sym} 1280 190 0 0 {name=l64 lab=bp3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 160 0 0 {name=MP3 l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X comment="bottom-plate switch, width scaled with the bit"}
C {lab_pin.sym} 1460 130 0 0 {name=l65 lab=bp3}
C {lab_pin.sym} 1420 160 0 0 {name=l66 lab=c3}
C {lab_pin.sym} 1460 190 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1460 160 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 160 0 0 {name=CWP3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1600 130 0 0 {name=l69 lab=bp3}
C {lab_pin.sym} 1600 190 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1760 160 0 0 {name=CP4 model=cap_cmim w=2u l=2u m=16 spiceprefix=X comment="binary bank of equal units"}
C {lab_pin.sym} 1760 130 0 0 {name=l71 lab=outp}
C {lab_pin.sym} 1760 190 0 0 {name=l72 lab=bp4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MP4 l=0.13u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X comment="bottom-plate switch, width scaled with the bit"}
C {lab_pin.sym} 20 290 0 0 {name=l73 lab=bp4}
C {lab_pin.sym} -20 320 0 0 {name=l74 lab=c4}
C {lab_pin.sym} 20 350 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 320 0 0 {name=CWP4 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 160 290 0 0 {name=l77 lab=bp4}
C {lab_pin.sym} 160 350 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 320 0 0 {name=CWP model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l79 lab=outp}
C {lab_pin.sym} 320 350 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 320 0 0 {name=CFN model=cap_cmim w=10u l=10u m=1 spiceprefix=X comment="fixed node cap sets the band top"}
C {lab_pin.sym} 480 290 0 0 {name=l81 lab=outn}
C {lab_pin.sym} 480 350 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 320 0 0 {name=CN0 model=cap_cmim w=2u l=2u m=1 spiceprefix=X comment="binary bank of equal units"}
C {lab_pin.sym} 640 290 0 0 {name=l83 lab=outn}
C {lab_pin.sym} 640 350 0 0 {name=l84 lab=bn0}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=MN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="bottom-plate switch, width scaled with the bit"}
C {lab_pin.sym} 820 290 0 0 {name=l85 lab=bn0}
C {lab_pin.sym} 780 320 0 0 {name=l86 lab=c0}
C {lab_pin.sym} 820 350 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 820 320 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 320 0 0 {name=CWN0 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 960 290 0 0 {name=l89 lab=bn0}
C {lab_pin.sym} 960 350 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1120 320 0 0 {name=CN1 model=cap_cmim w=2u l=2u m=2 spiceprefix=X comment="binary bank of equal units"}
C {lab_pin.sym} 1120 290 0 0 {name=l91 lab=outn}
C {lab_pin.sym} 1120 350 0 0 {name=l92 lab=bn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 320 0 0 {name=MN1 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X comment="bottom-plate switch, width scaled with the bit"}
C {lab_pin.sym} 1300 290 0 0 {name=l93 lab=bn1}
C {lab_pin.sym} 1260 320 0 0 {name=l94 lab=c1}
C {lab_pin.sym} 1300 350 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1300 320 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 320 0 0 {name=CWN1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1440 290 0 0 {name=l97 lab=bn1}
C {lab_pin.sym} 1440 350 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 320 0 0 {name=CN2 model=cap_cmim w=2u l=2u m=4 spiceprefix=X comment="binary bank of equal units"}
C {lab_pin.sym} 1600 290 0 0 {name=l99 lab=outn}
C {lab_pin.sym} 1600 350 0 0 {name=l100 lab=bn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 320 0 0 {name=MN2 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X comment="bottom-plate switch, width scaled with the bit"}
C {lab_pin.sym} 1780 290 0 0 {name=l101 lab=bn2}
C {lab_pin.sym} 1740 320 0 0 {name=l102 lab=c2}
C {lab_pin.sym} 1780 350 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1780 320 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 480 0 0 {name=CWN2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l105 lab=bn2}
C {lab_pin.sym} 0 510 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 160 480 0 0 {name=CN3 model=cap_cmim w=2u l=2u m=8 spiceprefix=X comment="binary bank of equal units"}
C {lab_pin.sym} 160 450 0 0 {name=l107 lab=outn}
C {lab_pin.sym} 160 510 0 0 {name=l108 lab=bn3}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 480 0 0 {name=MN3 l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X comment="bottom-plate switch, width scaled with the bit"}
C {lab_pin.sym} 340 450 0 0 {name=l109 lab=bn3}
C {lab_pin.sym} 300 480 0 0 {name=l110 lab=c3}
C {lab_pin.sym} 340 510 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 340 480 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 480 0 0 {name=CWN3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 480 450 0 0 {name=l113 lab=bn3}
C {lab_pin.sym} 480 510 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 480 0 0 {name=CN4 model=cap_cmim w=2u l=2u m=16 spiceprefix=X comment="binary bank of equal units"}
C {lab_pin.sym} 640 450 0 0 {name=l115 lab=outn}
C {lab_pin.sym} 640 510 0 0 {name=l116 lab=bn4}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=MN4 l=0.13u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X comment="bottom-plate switch, width scaled with the bit"}
C {lab_pin.sym} 820 450 0 0 {name=l117 lab=bn4}
C {lab_pin.sym} 780 480 0 0 {name=l118 lab=c4}
C {lab_pin.sym} 820 510 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 820 480 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 480 0 0 {name=CWN4 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 960 450 0 0 {name=l121 lab=bn4}
C {lab_pin.sym} 960 510 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 480 0 0 {name=CWN model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1120 450 0 0 {name=l123 lab=outn}
C {lab_pin.sym} 1120 510 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 480 0 0 {name=CWI1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1280 450 0 0 {name=l125 lab=inp}
C {lab_pin.sym} 1280 510 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 480 0 0 {name=CWI2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1440 450 0 0 {name=l127 lab=inn}
C {lab_pin.sym} 1440 510 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 480 0 0 {name=CWT model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 450 0 0 {name=l129 lab=tail}
C {lab_pin.sym} 1600 510 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 480 0 0 {name=CWL model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1760 450 0 0 {name=l131 lab=ltail}
C {lab_pin.sym} 1760 510 0 0 {name=l132 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 640 0 0 {name=CWB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l133 lab=vbn}
C {lab_pin.sym} 0 670 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 640 0 0 {name=CWLB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 160 610 0 0 {name=l135 lab=lbias}
C {lab_pin.sym} 160 670 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 640 0 0 {name=CWMB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 610 0 0 {name=l137 lab=mbias}
C {lab_pin.sym} 320 670 0 0 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 640 0 0 {name=CWC0 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 480 610 0 0 {name=l139 lab=c0}
C {lab_pin.sym} 480 670 0 0 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 640 0 0 {name=CWC1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 640 610 0 0 {name=l141 lab=c1}
C {lab_pin.sym} 640 670 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 640 0 0 {name=CWC2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 610 0 0 {name=l143 lab=c2}
C {lab_pin.sym} 800 670 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 640 0 0 {name=CWC3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 960 610 0 0 {name=l145 lab=c3}
C {lab_pin.sym} 960 670 0 0 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 640 0 0 {name=CWC4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1120 610 0 0 {name=l147 lab=c4}
C {lab_pin.sym} 1120 670 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 640 0 0 {name=CWV model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1280 610 0 0 {name=l149 lab=vcc}
C {lab_pin.sym} 1280 670 0 0 {name=l150 lab=vss}
