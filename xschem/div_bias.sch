v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=ibias}
C {opin.sym} -400 -140 0 0 {name=p4 lab=nb}
C {opin.sym} -400 -120 0 0 {name=p5 lab=ckp}
C {opin.sym} -400 -100 0 0 {name=p6 lab=ckn}
C {opin.sym} -400 -80 0 0 {name=p7 lab=vref}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=vcc}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X comment="reference for every tail"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M4 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X comment="follower charges the 1.5 pF of mirror gates, 20 uA alone would take 30 ns"}
C {lab_pin.sym} 180 -30 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 180 30 0 0 {name=l7 lab=nb}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rhigh.sym} 320 0 0 0 {name=R7 w=0.5u l=3.27u model=rhigh body=vss spiceprefix=X b=0 m=1 comment="10 kohm keeps the follower on and damps start-up"}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 320 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C1 model=cap_cmim w=24u l=24u m=1 spiceprefix=X comment="coupling, 0.86 pF against 0.15 pF of gates"}
C {lab_pin.sym} 480 -30 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 480 30 0 0 {name=l12 lab=ckp}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=C2 model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 640 30 0 0 {name=l14 lab=ckn}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=R1 w=0.5u l=0.57u model=rhigh body=vss spiceprefix=X b=0 m=1 comment="2 kohm gate feed"}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 800 30 0 0 {name=l16 lab=ckp}
C {sg13g2_pr/rhigh.sym} 960 0 0 0 {name=R2 w=0.5u l=0.57u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 960 30 0 0 {name=l18 lab=ckn}
C {sg13g2_pr/rppd.sym} 1120 0 0 0 {name=R3 w=0.5u l=11.4u model=rppd body=vss spiceprefix=X b=0 m=1 comment="100 uA divider keeps vbn and vbp stiff"}
C {lab_pin.sym} 1120 -30 0 0 {name=l19 lab=vcc}
C {lab_pin.sym} 1120 30 0 0 {name=l20 lab=vbn}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R4 w=0.5u l=2.23u model=rppd body=vss spiceprefix=X b=0 m=1 comment="130 mV more on the master track gates keeps the divider quiet with no input"}
C {lab_pin.sym} 1280 -30 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 1280 30 0 0 {name=l22 lab=vbp}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=R5 w=0.5u l=14.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} 1440 30 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C3 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} 0 230 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 160 200 0 0 {name=C4 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 160 170 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 160 230 0 0 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 320 200 0 0 {name=R6 w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=1 comment="3 kohm at 3 units, vref is vcc less half the latch swing"}
C {lab_pin.sym} 320 170 0 0 {name=l29 lab=vcc}
C {lab_pin.sym} 320 230 0 0 {name=l30 lab=vref}
C {sg13g2_pr/npn13G2.sym} 480 200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 comment="replica of one latch leg, diode-connected so that its base never leads its collector at power-up"}
C {lab_pin.sym} 500 170 0 0 {name=l31 lab=vref}
C {lab_pin.sym} 460 200 0 0 {name=l32 lab=vref}
C {lab_pin.sym} 500 230 0 0 {name=l33 lab=er}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X comment="clock device scaled to 60 uA, on its stronger gate"}
C {lab_pin.sym} 660 170 0 0 {name=l35 lab=er}
C {lab_pin.sym} 620 200 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 660 230 0 0 {name=l37 lab=tr}
C {lab_pin.sym} 660 200 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M3 l=0.5u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l39 lab=tr}
C {lab_pin.sym} 780 200 0 0 {name=l40 lab=nb}
C {lab_pin.sym} 820 230 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 200 0 0 {name=C5 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 960 170 0 0 {name=l43 lab=vref}
C {lab_pin.sym} 960 230 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 200 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l45 lab=vbn}
C {lab_pin.sym} 1120 230 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 200 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 170 0 0 {name=l47 lab=vbp}
C {lab_pin.sym} 1280 230 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 200 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1440 170 0 0 {name=l49 lab=vref}
C {lab_pin.sym} 1440 230 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l51 lab=er}
C {lab_pin.sym} 0 430 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 400 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 160 370 0 0 {name=l53 lab=tr}
C {lab_pin.sym} 160 430 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 400 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l55 lab=nb}
C {lab_pin.sym} 320 430 0 0 {name=l56 lab=vss}
