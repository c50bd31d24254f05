v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Single npn13G2 devices run well below peak fT current, so the loads set the speed.} -400 -400 0 0 0.3 0.3 {}
T {Clock pair at minimum length steers the tail with the coupled 0.2 V clock, the hold side wider than the track side.} -400 -430 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=vref}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=ckt}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=ckh}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=nb}
C {opin.sym} -400 -80 0 0 {name=p7 lab=q}
C {opin.sym} -400 -60 0 0 {name=p8 lab=qb}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=vcc}
C {iopin.sym} -400 -20 0 0 {name=p10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 comment="single-ended OR against vref at mid swing"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=qb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=et}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 -30 0 0 {name=l5 lab=qb}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=b}
C {lab_pin.sym} 180 30 0 0 {name=l7 lab=et}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -30 0 0 {name=l9 lab=q}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=vref}
C {lab_pin.sym} 340 30 0 0 {name=l11 lab=et}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M1 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X comment="track side of the clock pair"}
C {lab_pin.sym} 500 -30 0 0 {name=l13 lab=et}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=ckt}
C {lab_pin.sym} 500 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M2 l=0.13u w=15u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X comment="hold side at 15 um, so the master holds against the slave's phase with fast resistors at 125 C"}
C {lab_pin.sym} 660 -30 0 0 {name=l17 lab=eh}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=ckh}
C {lab_pin.sym} 660 30 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 660 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.5u w=2u ng=1 m=18 model=sg13_lv_nmos spiceprefix=X comment="0.3 mA tail, 18 units of the 20 uA reference against the Vds of the reference"}
C {lab_pin.sym} 820 -30 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 820 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1 comment="regeneration pair"}
C {lab_pin.sym} 980 -30 0 0 {name=l25 lab=qb}
C {lab_pin.sym} 940 0 0 0 {name=l26 lab=q}
C {lab_pin.sym} 980 30 0 0 {name=l27 lab=eh}
C {lab_pin.sym} 980 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 -30 0 0 {name=l29 lab=q}
C {lab_pin.sym} 1100 0 0 0 {name=l30 lab=qb}
C {lab_pin.sym} 1140 30 0 0 {name=l31 lab=eh}
C {lab_pin.sym} 1140 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R1 w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1 comment="1 kohm load"}
C {lab_pin.sym} 1280 -30 0 0 {name=l33 lab=vcc}
C {lab_pin.sym} 1280 30 0 0 {name=l34 lab=q}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=R2 w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l35 lab=vcc}
C {lab_pin.sym} 1440 30 0 0 {name=l36 lab=qb}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l37 lab=q}
C {lab_pin.sym} 0 230 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 200 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 160 170 0 0 {name=l39 lab=qb}
C {lab_pin.sym} 160 230 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 200 0 0 {name=CW3 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l41 lab=et}
C {lab_pin.sym} 320 230 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 200 0 0 {name=CW4 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l43 lab=eh}
C {lab_pin.sym} 480 230 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 200 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 170 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 640 230 0 0 {name=l46 lab=vss}
