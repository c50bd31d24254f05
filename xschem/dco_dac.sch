v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=en}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=f7}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=f6}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=f5}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=f4}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=f3}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=f2}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=f1}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=f0}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=ibias}
C {opin.sym} -400 -120 0 0 {name=p15 lab=vbn}
C {opin.sym} -400 -200 0 0 {name=p11 lab=lbias}
C {opin.sym} -400 -180 0 0 {name=p12 lab=mbias}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MD l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="reference diode, 20 uA"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="pulls ibias low when en is low, and vbn with it through the short"}
C {lab_pin.sym} 180 -30 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 180 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MPE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l9 lab=enb}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 340 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MNE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 500 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MR l=0.26u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X comment="80 uA into the PMOS reference, four units so that pbias settles within the enable budget"}
C {lab_pin.sym} 660 -30 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 660 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPR l=4u w=0.5u ng=1 m=368 model=sg13_lv_pmos spiceprefix=X comment="368 DAC units at 80 uA, so one unit carries 20/92 uA and the full scale is 55 uA"}
C {lab_pin.sym} 820 30 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 820 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MU0 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="DAC unit, long for matching"}
C {lab_pin.sym} 980 30 0 0 {name=l25 lab=u0}
C {lab_pin.sym} 940 0 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 980 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=MPI0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="one finger for the one to four units of its bit, near the larger bits' edge"}
C {lab_pin.sym} 1140 30 0 0 {name=l29 lab=fb0}
C {lab_pin.sym} 1100 0 0 0 {name=l30 lab=f0}
C {lab_pin.sym} 1140 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1140 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MNI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="one finger for the one to four units of its bit, near the larger bits' edge"}
C {lab_pin.sym} 1300 -30 0 0 {name=l33 lab=fb0}
C {lab_pin.sym} 1260 0 0 0 {name=l34 lab=f0}
C {lab_pin.sym} 1300 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MS0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="steers the unit to the latch while the bit is low. One 0.15 um finger per unit, so at a carry the gate charge of the bits that fall cancels that of the bit that rises"}
C {lab_pin.sym} 1460 -30 0 0 {name=l37 lab=u0}
C {lab_pin.sym} 1420 0 0 0 {name=l38 lab=fb0}
C {lab_pin.sym} 1460 30 0 0 {name=l39 lab=lbias}
C {lab_pin.sym} 1460 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="steers the unit to the main pair while the bit is high, one finger per unit as its twin. Both switches are NMOS, so the unit drain sits near 0.5 V on either side and the carry stays monotonic"}
C {lab_pin.sym} 1620 -30 0 0 {name=l41 lab=u0}
C {lab_pin.sym} 1580 0 0 0 {name=l42 lab=f0}
C {lab_pin.sym} 1620 30 0 0 {name=l43 lab=mbias}
C {lab_pin.sym} 1620 0 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 0 0 0 {name=CWFB0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1760 -30 0 0 {name=l45 lab=fb0}
C {lab_pin.sym} 1760 30 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 160 0 0 {name=CWU0 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l47 lab=u0}
C {lab_pin.sym} 0 190 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 160 0 0 {name=CWF0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 160 130 0 0 {name=l49 lab=f0}
C {lab_pin.sym} 160 190 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 160 0 0 {name=MU1 l=4u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X comment="DAC unit, long for matching"}
C {lab_pin.sym} 340 190 0 0 {name=l51 lab=u1}
C {lab_pin.sym} 300 160 0 0 {name=l52 lab=pbias}
C {lab_pin.sym} 340 130 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 340 160 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 160 0 0 {name=MPI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="one finger for the one to four units of its bit, near the larger bits' edge"}
C {lab_pin.sym} 500 190 0 0 {name=l55 lab=fb1}
C {lab_pin.sym} 460 160 0 0 {name=l56 lab=f1}
C {lab_pin.sym} 500 130 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 500 160 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 160 0 0 {name=MNI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="one finger for the one to four units of its bit, near the larger bits' edge"}
C {lab_pin.sym} 660 130 0 0 {name=l59 lab=fb1}
C {lab_pin.sym} 620 160 0 0 {name=l60 lab=f1}
C {lab_pin.sym} 660 190 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 660 160 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MS1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X comment="steers the unit to the latch while the bit is low. One 0.15 um finger per unit, so at a carry the gate charge of the bits that fall cancels that of the bit that rises"}
C {lab_pin.sym} 820 130 0 0 {name=l63 lab=u1}
C {lab_pin.sym} 780 160 0 0 {name=l64 lab=fb1}
C {lab_pin.sym} 820 190 0 0 {name=l65 lab=lbias}
C {lab_pin.sym} 820 160 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 160 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X comment="steers the unit to the main pair while the bit is high, one finger per unit as its twin. Both switches are NMOS, so the unit drain sits near 0.5 V on either side and the carry stays monotonic"}
C {lab_pin.sym} 980 130 0 0 {name=l67 lab=u1}
C {lab_pin.sym} 940 160 0 0 {name=l68 lab=f1}
C {lab_pin.sym} 980 190 0 0 {name=l69 lab=mbias}
C {lab_pin.sym} 980 160 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 160 0 0 {name=CWFB1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1120 130 0 0 {name=l71 lab=fb1}
C {lab_pin.sym} 1120 190 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 160 0 0 {name=CWU1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1280 130 0 0 {name=l73 lab=u1}
C {lab_pin.sym} 1280 190 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 160 0 0 {name=CWF1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1440 130 0 0 {name=l75 lab=f1}
C {lab_pin.sym} 1440 190 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 160 0 0 {name=MU2 l=4u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X comment="DAC unit, long for matching"}
C {lab_pin.sym} 1620 190 0 0 {name=l77 lab=u2}
C {lab_pin.sym} 1580 160 0 0 {name=l78 lab=pbias}
C {lab_pin.sym} 1620 130 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1620 160 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 160 0 0 {name=MPI2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="one finger for the one to four units of its bit, near the larger bits' edge"}
C {lab_pin.sym} 1780 190 0 0 {name=l81 lab=fb2}
C {lab_pin.sym} 1740 160 0 0 {name=l82 lab=f2}
C {lab_pin.sym} 1780 130 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1780 160 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="one finger for the one to four units of its bit, near the larger bits' edge"}
C {lab_pin.sym} 20 290 0 0 {name=l85 lab=fb2}
C {lab_pin.sym} -20 320 0 0 {name=l86 lab=f2}
C {lab_pin.sym} 20 350 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 320 0 0 {name=MS2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X comment="steers the unit to the latch while the bit is low. One 0.15 um finger per unit, so at a carry the gate charge of the bits that fall cancels that of the bit that rises"}
C {lab_pin.sym} 180 290 0 0 {name=l89 lab=u2}
C {lab_pin.sym} 140 320 0 0 {name=l90 lab=fb2}
C {lab_pin.sym} 180 350 0 0 {name=l91 lab=lbias}
C {lab_pin.sym} 180 320 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 320 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X comment="steers the unit to the main pair while the bit is high, one finger per unit as its twin. Both switches are NMOS, so the unit drain sits near 0.5 V on either side and the carry stays monotonic"}
C {lab_pin.sym} 340 290 0 0 {name=l93 lab=u2}
C {lab_pin.sym} 300 320 0 0 {name=l94 lab=f2}
C {lab_pin.sym} 340 350 0 0 {name=l95 lab=mbias}
C {lab_pin.sym} 340 320 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 320 0 0 {name=CWFB2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 480 290 0 0 {name=l97 lab=fb2}
C {lab_pin.sym} 480 350 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 320 0 0 {name=CWU2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l99 lab=u2}
C {lab_pin.sym} 640 350 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 320 0 0 {name=CWF2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l101 lab=f2}
C {lab_pin.sym} 800 350 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 320 0 0 {name=MU3 l=4u w=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X comment="DAC unit, long for matching"}
C {lab_pin.sym} 980 350 0 0 {name=l103 lab=u3}
C {lab_pin.sym} 940 320 0 0 {name=l104 lab=pbias}
C {lab_pin.sym} 980 290 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 980 320 0 0 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 320 0 0 {name=MPI3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X comment="one finger per eight units of its bit, so every latch switch gate moves on the same edge"}
C {lab_pin.sym} 1140 350 0 0 {name=l107 lab=fb3}
C {lab_pin.sym} 1100 320 0 0 {name=l108 lab=f3}
C {lab_pin.sym} 1140 290 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1140 320 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 320 0 0 {name=MNI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="one finger per eight units of its bit, so every latch switch gate moves on the same edge"}
C {lab_pin.sym} 1300 290 0 0 {name=l111 lab=fb3}
C {lab_pin.sym} 1260 320 0 0 {name=l112 lab=f3}
C {lab_pin.sym} 1300 350 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1300 320 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 320 0 0 {name=MS3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X comment="steers the unit to the latch while the bit is low. One 0.15 um finger per unit, so at a carry the gate charge of the bits that fall cancels that of the bit that rises"}
C {lab_pin.sym} 1460 290 0 0 {name=l115 lab=u3}
C {lab_pin.sym} 1420 320 0 0 {name=l116 lab=fb3}
C {lab_pin.sym} 1460 350 0 0 {name=l117 lab=lbias}
C {lab_pin.sym} 1460 320 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X comment="steers the unit to the main pair while the bit is high, one finger per unit as its twin. Both switches are NMOS, so the unit drain sits near 0.5 V on either side and the carry stays monotonic"}
C {lab_pin.sym} 1620 290 0 0 {name=l119 lab=u3}
C {lab_pin.sym} 1580 320 0 0 {name=l120 lab=f3}
C {lab_pin.sym} 1620 350 0 0 {name=l121 lab=mbias}
C {lab_pin.sym} 1620 320 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 320 0 0 {name=CWFB3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1760 290 0 0 {name=l123 lab=fb3}
C {lab_pin.sym} 1760 350 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 480 0 0 {name=CWU3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l125 lab=u3}
C {lab_pin.sym} 0 510 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 480 0 0 {name=CWF3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 160 450 0 0 {name=l127 lab=f3}
C {lab_pin.sym} 160 510 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 480 0 0 {name=MU4 l=4u w=0.5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X comment="DAC unit, long for matching"}
C {lab_pin.sym} 340 510 0 0 {name=l129 lab=u4}
C {lab_pin.sym} 300 480 0 0 {name=l130 lab=pbias}
C {lab_pin.sym} 340 450 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 340 480 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 480 0 0 {name=MPI4 l=0.13u w=0.6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X comment="one finger per eight units of its bit, so every latch switch gate moves on the same edge"}
C {lab_pin.sym} 500 510 0 0 {name=l133 lab=fb4}
C {lab_pin.sym} 460 480 0 0 {name=l134 lab=f4}
C {lab_pin.sym} 500 450 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 500 480 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 480 0 0 {name=MNI4 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X comment="one finger per eight units of its bit, so every latch switch gate moves on the same edge"}
C {lab_pin.sym} 660 450 0 0 {name=l137 lab=fb4}
C {lab_pin.sym} 620 480 0 0 {name=l138 lab=f4}
C {lab_pin.sym} 660 510 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 660 480 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=MS4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X comment="steers the unit to the latch while the bit is low. One 0.15 um finger per unit, so at a carry the gate charge of the bits that fall cancels that of the bit that rises"}
C {lab_pin.sym} 820 450 0 0 {name=l141 lab=u4}
C {lab_pin.sym} 780 480 0 0 {name=l142 lab=fb4}
C {lab_pin.sym} 820 510 0 0 {name=l143 lab=lbias}
C {lab_pin.sym} 820 480 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 480 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X comment="steers the unit to the main pair while the bit is high, one finger per unit as its twin. Both switches are NMOS, so the unit drain sits near 0.5 V on either side and the carry stays monotonic"}
C {lab_pin.sym} 980 450 0 0 {name=l145 lab=u4}
C {lab_pin.sym} 940 480 0 0 {name=l146 lab=f4}
C {lab_pin.sym} 980 510 0 0 {name=l147 lab=mbias}
C {lab_pin.sym} 980 480 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 480 0 0 {name=CWFB4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1120 450 0 0 {name=l149 lab=fb4}
C {lab_pin.sym} 1120 510 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 480 0 0 {name=CWU4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1280 450 0 0 {name=l151 lab=u4}
C {lab_pin.sym} 1280 510 0 0 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 480 0 0 {name=CWF4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1440 450 0 0 {name=l153 lab=f4}
C {lab_pin.sym} 1440 510 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 480 0 0 {name=MU5 l=4u w=0.5u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X comment="DAC unit, long for matching"}
C {lab_pin.sym} 1620 510 0 0 {name=l155 lab=u5}
C {lab_pin.sym} 1580 480 0 0 {name=l156 lab=pbias}
C {lab_pin.sym} 1620 450 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 1620 480 0 0 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 480 0 0 {name=MPI5 l=0.13u w=0.6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X comment="one finger per eight units of its bit, so every latch switch gate moves on the same edge"}
C {lab_pin.sym} 1780 510 0 0 {name=l159 lab=fb5}
C {lab_pin.sym} 1740 480 0 0 {name=l160 lab=f5}
C {lab_pin.sym} 1780 450 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1780 480 0 0 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MNI5 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X comment="one finger per eight units of its bit, so every latch switch gate moves on the same edge"}
C {lab_pin.sym} 20 610 0 0 {name=l163 lab=fb5}
C {lab_pin.sym} -20 640 0 0 {name=l164 lab=f5}
C {lab_pin.sym} 20 670 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 20 640 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 640 0 0 {name=MS5 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X comment="steers the unit to the latch while the bit is low. One 0.15 um finger per unit, so at a carry the gate charge of the bits that fall cancels that of the bit that rises"}
C {lab_pin.sym} 180 610 0 0 {name=l167 lab=u5}
C {lab_pin.sym} 140 640 0 0 {name=l168 lab=fb5}
C {lab_pin.sym} 180 670 0 0 {name=l169 lab=lbias}
C {lab_pin.sym} 180 640 0 0 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 640 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X comment="steers the unit to the main pair while the bit is high, one finger per unit as its twin. Both switches are NMOS, so the unit drain sits near 0.5 V on either side and the carry stays monotonic"}
C {lab_pin.sym} 340 610 0 0 {name=l171 lab=u5}
C {lab_pin.sym} 300 640 0 0 {name=l172 lab=f5}
C {lab_pin.sym} 340 670 0 0 {name=l173 lab=mbias}
C {lab_pin.sym} 340 640 0 0 {name=l174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 640 0 0 {name=CWFB5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 480 610 0 0 {name=l175 lab=fb5}
C {lab_pin.sym} 480 670 0 0 {name=l176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 640 0 0 {name=CWU5 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 640 610 0 0 {name=l177 lab=u5}
C {lab_pin.sym} 640 670 0 0 {name=l178 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 640 0 0 {name=CWF5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 610 0 0 {name=l179 lab=f5}
C {lab_pin.sym} 800 670 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 640 0 0 {name=MU6 l=4u w=0.5u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X comment="DAC unit, long for matching"}
C {lab_pin.sym} 980 670 0 0 {name=l181 lab=u6}
C {lab_pin.sym} 940 640 0 0 {name=l182 lab=pbias}
C {lab_pin.sym} 980 610 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 980 640 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 640 0 0 {name=MPI6 l=0.13u w=0.6u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X comment="one finger per eight units of its bit, so every latch switch gate moves on the same edge"}
C {lab_pin.sym} 1140 670 0 0 {name=l185 lab=fb6}
C {lab_pin.sym} 1100 640 0 0 {name=l186 lab=f6}
C {lab_pin.sym} 1140 610 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1140 640 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 640 0 0 {name=MNI6 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X comment="one finger per eight units of its bit, so every latch switch gate moves on the same edge"}
C {lab_pin.sym} 1300 610 0 0 {name=l189 lab=fb6}
C {lab_pin.sym} 1260 640 0 0 {name=l190 lab=f6}
C {lab_pin.sym} 1300 670 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1300 640 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 640 0 0 {name=MS6 l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X comment="steers the unit to the latch while the bit is low. One 0.15 um finger per unit, so at a carry the gate charge of the bits that fall cancels that of the bit that rises"}
C {lab_pin.sym} 1460 610 0 0 {name=l193 lab=u6}
C {lab_pin.sym} 1420 640 0 0 {name=l194 lab=fb6}
C {lab_pin.sym} 1460 670 0 0 {name=l195 lab=lbias}
C {lab_pin.sym} 1460 640 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 640 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X comment="steers the unit to the main pair while the bit is high, one finger per unit as its twin. Both switches are NMOS, so the unit drain sits near 0.5 V on either side and the carry stays monotonic"}
C {lab_pin.sym} 1620 610 0 0 {name=l197 lab=u6}
C {lab_pin.sym} 1580 640 0 0 {name=l198 lab=f6}
C {lab_pin.sym} 1620 670 0 0 {name=l199 lab=mbias}
C {lab_pin.sym} 1620 640 0 0 {name=l200 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 640 0 0 {name=CWFB6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1760 610 0 0 {name=l201 lab=fb6}
C {lab_pin.sym} 1760 670 0 0 {name=l202 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CWU6 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l203 lab=u6}
C {lab_pin.sym} 0 830 0 0 {name=l204 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 800 0 0 {name=CWF6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 160 770 0 0 {name=l205 lab=f6}
C {lab_pin.sym} 160 830 0 0 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 800 0 0 {name=MU7 l=4u w=0.5u ng=1 m=128 model=sg13_lv_pmos spiceprefix=X comment="DAC unit, long for matching"}
C {lab_pin.sym} 340 830 0 0 {name=l207 lab=u7}
C {lab_pin.sym} 300 800 0 0 {name=l208 lab=pbias}
C {lab_pin.sym} 340 770 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 340 800 0 0 {name=l210 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 800 0 0 {name=MPI7 l=0.13u w=0.6u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X comment="one finger per eight units of its bit, so every latch switch gate moves on the same edge"}
C {lab_pin.sym} 500 830 0 0 {name=l211 lab=fb7}
C {lab_pin.sym} 460 800 0 0 {name=l212 lab=f7}
C {lab_pin.sym} 500 770 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 500 800 0 0 {name=l214 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 800 0 0 {name=MNI7 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X comment="one finger per eight units of its bit, so every latch switch gate moves on the same edge"}
C {lab_pin.sym} 660 770 0 0 {name=l215 lab=fb7}
C {lab_pin.sym} 620 800 0 0 {name=l216 lab=f7}
C {lab_pin.sym} 660 830 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 660 800 0 0 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MS7 l=0.13u w=0.15u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X comment="steers the unit to the latch while the bit is low. One 0.15 um finger per unit, so at a carry the gate charge of the bits that fall cancels that of the bit that rises"}
C {lab_pin.sym} 820 770 0 0 {name=l219 lab=u7}
C {lab_pin.sym} 780 800 0 0 {name=l220 lab=fb7}
C {lab_pin.sym} 820 830 0 0 {name=l221 lab=lbias}
C {lab_pin.sym} 820 800 0 0 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=MN7 l=0.13u w=0.15u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X comment="steers the unit to the main pair while the bit is high, one finger per unit as its twin. Both switches are NMOS, so the unit drain sits near 0.5 V on either side and the carry stays monotonic"}
C {lab_pin.sym} 980 770 0 0 {name=l223 lab=u7}
C {lab_pin.sym} 940 800 0 0 {name=l224 lab=f7}
C {lab_pin.sym} 980 830 0 0 {name=l225 lab=mbias}
C {lab_pin.sym} 980 800 0 0 {name=l226 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 800 0 0 {name=CWFB7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l227 lab=fb7}
C {lab_pin.sym} 1120 830 0 0 {name=l228 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 800 0 0 {name=CWU7 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1280 770 0 0 {name=l229 lab=u7}
C {lab_pin.sym} 1280 830 0 0 {name=l230 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 800 0 0 {name=CWF7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1440 770 0 0 {name=l231 lab=f7}
C {lab_pin.sym} 1440 830 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=ML l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="latch tail reference"}
C {lab_pin.sym} 1620 770 0 0 {name=l233 lab=lbias}
C {lab_pin.sym} 1580 800 0 0 {name=l234 lab=lbias}
C {lab_pin.sym} 1620 830 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 800 0 0 {name=MM l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="main tail reference for the steered share"}
C {lab_pin.sym} 1780 770 0 0 {name=l237 lab=mbias}
C {lab_pin.sym} 1740 800 0 0 {name=l238 lab=mbias}
C {lab_pin.sym} 1780 830 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1780 800 0 0 {name=l240 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 960 0 0 {name=CWE model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l241 lab=en}
C {lab_pin.sym} 0 990 0 0 {name=l242 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 960 0 0 {name=CWEB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 160 930 0 0 {name=l243 lab=enb}
C {lab_pin.sym} 160 990 0 0 {name=l244 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 960 0 0 {name=CWI model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 930 0 0 {name=l245 lab=ibias}
C {lab_pin.sym} 320 990 0 0 {name=l246 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 960 0 0 {name=CWP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 480 930 0 0 {name=l247 lab=pbias}
C {lab_pin.sym} 480 990 0 0 {name=l248 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 960 0 0 {name=CWL model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 930 0 0 {name=l249 lab=lbias}
C {lab_pin.sym} 640 990 0 0 {name=l250 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 960 0 0 {name=CWM model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 930 0 0 {name=l251 lab=mbias}
C {lab_pin.sym} 800 990 0 0 {name=l252 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 960 0 0 {name=CWV model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 930 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 960 990 0 0 {name=l254 lab=vss}
T {VBN FILTER} 0 1080 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 1200 0 0 {name=RF w=0.5u l=100u m=1 b=9 body=vss model=rhigh spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l255 lab=ibias}
C {lab_pin.sym} 0 1230 0 0 {name=l256 lab=vbn}
T {about 3 Mohm. With CF the corner is near 25 kHz, so its own noise and the bias noise fall well below the ring's at 1 MHz} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 1200 0 0 {name=CF model=cap_cmim w=26u l=26u m=2 spiceprefix=X}
C {lab_pin.sym} 160 1170 0 0 {name=l257 lab=vbn}
C {lab_pin.sym} 160 1230 0 0 {name=l258 lab=vss}
T {2 pF. The bias unit charges it through MSH before the timer opens the short} 100 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=MSH l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 0 {name=l259 lab=ibias}
C {lab_pin.sym} 300 1200 0 0 {name=l260 lab=short}
C {lab_pin.sym} 340 1230 0 0 {name=l261 lab=vbn}
C {lab_pin.sym} 340 1200 0 0 {name=l262 lab=vss}
T {shorts RF from enable until the ramp trips, kept small for its charge injection} 260 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1200 0 0 {name=MSD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1170 0 0 {name=l263 lab=vbn}
C {lab_pin.sym} 460 1200 0 0 {name=l264 lab=release}
C {lab_pin.sym} 500 1230 0 0 {name=l265 lab=vbn}
C {lab_pin.sym} 500 1200 0 0 {name=l266 lab=vss}
T {half-size dummy takes back the channel charge that MSH leaves on vbn. It is driven after MSH has opened, so none of its charge escapes through MSH} 440 1280 0 0 0.2 0.2 {}
T {START-UP TIMER} 0 1360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1480 0 0 {name=MTU l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l267 lab=ramp}
C {lab_pin.sym} -20 1480 0 0 {name=l268 lab=pbias}
C {lab_pin.sym} 20 1450 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 20 1480 0 0 {name=l270 lab=vdd}
T {one DAC unit, so the delay follows the bias unit that charges vbn} -60 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 1480 0 0 {name=CT model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 160 1450 0 0 {name=l271 lab=ramp}
C {lab_pin.sym} 160 1510 0 0 {name=l272 lab=vss}
T {30 fF, trips about 175 ns after enable at tt} 120 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1480 0 0 {name=MTR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1450 0 0 {name=l273 lab=ramp}
C {lab_pin.sym} 300 1480 0 0 {name=l274 lab=enb}
C {lab_pin.sym} 340 1510 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 340 1480 0 0 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1440 0 0 {name=MTP1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1470 0 0 {name=l277 lab=rampb}
C {lab_pin.sym} 460 1440 0 0 {name=l278 lab=ramp}
C {lab_pin.sym} 500 1410 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 500 1440 0 0 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1540 0 0 {name=MTN1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1510 0 0 {name=l281 lab=rampb}
C {lab_pin.sym} 460 1540 0 0 {name=l282 lab=ramp}
C {lab_pin.sym} 500 1570 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 500 1540 0 0 {name=l284 lab=vss}
T {long and narrow, as the ramp passes its threshold slowly} 440 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1440 0 0 {name=MTP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1470 0 0 {name=l285 lab=shortb}
C {lab_pin.sym} 620 1440 0 0 {name=l286 lab=rampb}
C {lab_pin.sym} 660 1410 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 660 1440 0 0 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1540 0 0 {name=MTN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1510 0 0 {name=l289 lab=shortb}
C {lab_pin.sym} 620 1540 0 0 {name=l290 lab=rampb}
C {lab_pin.sym} 660 1570 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 660 1540 0 0 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1440 0 0 {name=MTP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l293 lab=short}
C {lab_pin.sym} 780 1440 0 0 {name=l294 lab=shortb}
C {lab_pin.sym} 820 1410 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 820 1440 0 0 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1540 0 0 {name=MTN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1510 0 0 {name=l297 lab=short}
C {lab_pin.sym} 780 1540 0 0 {name=l298 lab=shortb}
C {lab_pin.sym} 820 1570 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 820 1540 0 0 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1440 0 0 {name=MTP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1470 0 0 {name=l311 lab=release}
C {lab_pin.sym} 940 1440 0 0 {name=l312 lab=short}
C {lab_pin.sym} 980 1410 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 980 1440 0 0 {name=l314 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1540 0 0 {name=MTN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1510 0 0 {name=l315 lab=release}
C {lab_pin.sym} 940 1540 0 0 {name=l316 lab=short}
C {lab_pin.sym} 980 1570 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 980 1540 0 0 {name=l318 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 1200 0 0 {name=CWRL model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1760 1170 0 0 {name=l319 lab=release}
C {lab_pin.sym} 1760 1230 0 0 {name=l320 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 1200 0 0 {name=CWVB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 960 1170 0 0 {name=l301 lab=vbn}
C {lab_pin.sym} 960 1230 0 0 {name=l302 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 1200 0 0 {name=CWR model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 0 {name=l303 lab=ramp}
C {lab_pin.sym} 1120 1230 0 0 {name=l304 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 1200 0 0 {name=CWRB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 0 {name=l305 lab=rampb}
C {lab_pin.sym} 1280 1230 0 0 {name=l306 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 1200 0 0 {name=CWSB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1440 1170 0 0 {name=l307 lab=shortb}
C {lab_pin.sym} 1440 1230 0 0 {name=l308 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1200 0 0 {name=CWS model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l309 lab=short}
C {lab_pin.sym} 1600 1230 0 0 {name=l310 lab=vss}
