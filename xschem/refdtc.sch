v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=in}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=d3}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=d2}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=d1}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=d0}
C {opin.sym} -300 -300 0 0 {name=p6 lab=out}
C {iopin.sym} -300 -280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -260 0 0 {name=p8 lab=vss}
T {REFERENCE PATH} -80 -200 0 0 0.25 0.25 {}
N -80 0 -20 0 {lab=in}
N -20 -60 -20 0 {lab=in}
N -20 0 -20 60 {lab=in}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1P l=0.13u w=3.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 90 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l5 lab=vss}
N 20 -30 20 0 {lab=a}
N 20 0 20 30 {lab=a}
N 20 0 100 0 {lab=a}
N 100 0 160 0 {lab=a}
N 100 0 100 30 {lab=a}
C {sg13g2_pr/cap_cpara.sym} 100 60 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 100 90 0 0 {name=l6 lab=vss}
T {line-stage size, so the middle
stage sees a tap's input slope} -60 120 0 0 0.15 0.15 {}
N 160 -60 160 0 {lab=a}
N 160 0 160 60 {lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -60 0 0 {name=M2P l=0.13u w=3.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 60 0 0 {name=M2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -90 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 200 -60 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 200 90 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 200 60 0 0 {name=l10 lab=vss}
N 200 -30 200 0 {lab=x}
N 200 0 200 30 {lab=x}
N 200 0 280 0 {lab=x}
N 280 0 340 0 {lab=x}
N 340 0 400 0 {lab=x}
N 280 0 280 30 {lab=x}
C {sg13g2_pr/cap_cpara.sym} 280 60 0 0 {name=C2 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 280 90 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=x}
T {a TDC line stage with a tap's
loads, so its delay and the
switched units track t_res} 140 120 0 0 0.15 0.15 {}
T {tap wire, 12 um} 300 60 0 0 0.15 0.15 {}
N 400 -60 400 0 {lab=x}
N 400 0 400 60 {lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -60 0 0 {name=M3P l=0.13u w=3.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 60 0 0 {name=M3N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -90 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 440 -60 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 440 90 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 440 60 0 0 {name=l16 lab=vss}
N 440 -30 440 0 {lab=out}
N 440 0 440 30 {lab=out}
N 440 0 520 0 {lab=out}
N 520 0 600 0 {lab=out}
N 520 0 520 30 {lab=out}
C {sg13g2_pr/cap_cpara.sym} 520 60 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 90 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 600 0 2 0 {name=l18 lab=out}
T {line-stage size, the next stage's
load on x; drives the replica mux
over 20 um} 380 120 0 0 0.15 0.15 {}
T {FLOP STAND-IN ON X} 700 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -60 0 0 {name=MF1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -60 0 0 {name=l19 lab=x}
C {lab_pin.sym} 740 -90 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 740 -60 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 740 -30 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -60 0 0 {name=MF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -60 0 0 {name=l23 lab=x}
C {lab_pin.sym} 860 -90 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 860 -60 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 860 -30 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -60 0 0 {name=MF3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -60 0 0 {name=l27 lab=x}
C {lab_pin.sym} 980 -90 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 980 -60 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 980 -30 0 0 {name=l30 lab=vdd}
T {gates of a sense-amp flop input and its
complement inverter, as tdc_load, so x is
loaded exactly like a line tap} 700 0 0 0 0.15 0.15 {}
T {SWITCHED LOADS ON X, BIT k HAS 2^k UNITS} -80 220 0 0 0.25 0.25 {}
T {local buffers scale with the bit to keep
the switch gates stiff while x swings} -80 720 0 0 0.15 0.15 {}
T {unit: 0.5u switch pair, gates of N 0.5u and
P 1.0u and 0.35 fF of wire give t_res/8} -80 760 0 0 0.15 0.15 {}
T {bit 0} -40 260 0 0 0.2 0.2 {}
N -60 360 -20 360 {lab=d0}
N -20 300 -20 360 {lab=d0}
N -20 360 -20 420 {lab=d0}
C {lab_pin.sym} -60 360 0 0 {name=l31 lab=d0}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MI0P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MI0N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 450 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 20 420 0 0 {name=l35 lab=vss}
N 20 330 20 360 {lab=dbar0}
N 20 360 20 390 {lab=dbar0}
N 20 360 80 360 {lab=dbar0}
N 80 300 80 360 {lab=dbar0}
N 80 360 80 420 {lab=dbar0}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 300 0 0 {name=MD0P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 420 0 0 {name=MD0N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 120 300 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 120 450 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 120 420 0 0 {name=l39 lab=vss}
N 120 330 120 360 {lab=dbuf0}
N 120 360 120 390 {lab=dbuf0}
N 120 360 160 360 {lab=dbuf0}
C {lab_pin.sym} 160 360 2 0 {name=l40 lab=dbuf0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MS0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 560 0 0 {name=l41 lab=dbuf0}
C {lab_pin.sym} 20 560 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 560 0 0 {name=MS0P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 560 0 0 {name=l43 lab=dbar0}
C {lab_pin.sym} 120 560 0 0 {name=l44 lab=vdd}
N 20 530 70 530 {lab=x}
N 70 530 120 530 {lab=x}
C {lab_pin.sym} 70 530 0 0 {name=l45 lab=x}
N 20 590 120 590 {lab=cap0}
N 120 590 120 620 {lab=cap0}
N 120 620 160 620 {lab=cap0}
N 160 620 200 620 {lab=cap0}
N 200 620 280 620 {lab=cap0}
N 200 560 200 620 {lab=cap0}
N 280 560 280 620 {lab=cap0}
C {sg13g2_pr/cap_cpara.sym} 160 650 0 0 {name=C4 model=cparasitic C=0.35f spiceprefix=X}
C {lab_pin.sym} 160 680 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 560 0 0 {name=MC0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 530 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 240 560 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 240 590 0 0 {name=l49 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 560 0 0 {name=MC0P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 530 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 320 560 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 320 590 0 0 {name=l52 lab=vdd}
T {bit 1} 400 260 0 0 0.2 0.2 {}
N 380 360 420 360 {lab=d1}
N 420 300 420 360 {lab=d1}
N 420 360 420 420 {lab=d1}
C {lab_pin.sym} 380 360 0 0 {name=l53 lab=d1}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 300 0 0 {name=MI1P l=0.13u w=0.6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 420 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 270 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 460 300 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 460 450 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 460 420 0 0 {name=l57 lab=vss}
N 460 330 460 360 {lab=dbar1}
N 460 360 460 390 {lab=dbar1}
N 460 360 520 360 {lab=dbar1}
N 520 300 520 360 {lab=dbar1}
N 520 360 520 420 {lab=dbar1}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 300 0 0 {name=MD1P l=0.13u w=0.6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 420 0 0 {name=MD1N l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 270 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 560 300 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 560 450 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 560 420 0 0 {name=l61 lab=vss}
N 560 330 560 360 {lab=dbuf1}
N 560 360 560 390 {lab=dbuf1}
N 560 360 600 360 {lab=dbuf1}
C {lab_pin.sym} 600 360 2 0 {name=l62 lab=dbuf1}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 560 0 0 {name=MS1N l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 560 0 0 {name=l63 lab=dbuf1}
C {lab_pin.sym} 460 560 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 560 0 0 {name=MS1P l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 560 0 0 {name=l65 lab=dbar1}
C {lab_pin.sym} 560 560 0 0 {name=l66 lab=vdd}
N 460 530 510 530 {lab=x}
N 510 530 560 530 {lab=x}
C {lab_pin.sym} 510 530 0 0 {name=l67 lab=x}
N 460 590 560 590 {lab=cap1}
N 560 590 560 620 {lab=cap1}
N 560 620 600 620 {lab=cap1}
N 600 620 640 620 {lab=cap1}
N 640 620 720 620 {lab=cap1}
N 640 560 640 620 {lab=cap1}
N 720 560 720 620 {lab=cap1}
C {sg13g2_pr/cap_cpara.sym} 600 650 0 0 {name=C5 model=cparasitic C=0.7f spiceprefix=X}
C {lab_pin.sym} 600 680 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 560 0 0 {name=MC1N l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 530 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 680 560 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 680 590 0 0 {name=l71 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 560 0 0 {name=MC1P l=0.13u w=1.0u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 530 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 760 560 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 760 590 0 0 {name=l74 lab=vdd}
T {bit 2} 840 260 0 0 0.2 0.2 {}
N 820 360 860 360 {lab=d2}
N 860 300 860 360 {lab=d2}
N 860 360 860 420 {lab=d2}
C {lab_pin.sym} 820 360 0 0 {name=l75 lab=d2}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 300 0 0 {name=MI2P l=0.13u w=0.6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 420 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 900 300 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 900 450 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 900 420 0 0 {name=l79 lab=vss}
N 900 330 900 360 {lab=dbar2}
N 900 360 900 390 {lab=dbar2}
N 900 360 960 360 {lab=dbar2}
N 960 300 960 360 {lab=dbar2}
N 960 360 960 420 {lab=dbar2}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 300 0 0 {name=MD2P l=0.13u w=0.6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 420 0 0 {name=MD2N l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 1000 300 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1000 450 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1000 420 0 0 {name=l83 lab=vss}
N 1000 330 1000 360 {lab=dbuf2}
N 1000 360 1000 390 {lab=dbuf2}
N 1000 360 1040 360 {lab=dbuf2}
C {lab_pin.sym} 1040 360 2 0 {name=l84 lab=dbuf2}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 560 0 0 {name=MS2N l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 560 0 0 {name=l85 lab=dbuf2}
C {lab_pin.sym} 900 560 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 560 0 0 {name=MS2P l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 560 0 0 {name=l87 lab=dbar2}
C {lab_pin.sym} 1000 560 0 0 {name=l88 lab=vdd}
N 900 530 950 530 {lab=x}
N 950 530 1000 530 {lab=x}
C {lab_pin.sym} 950 530 0 0 {name=l89 lab=x}
N 900 590 1000 590 {lab=cap2}
N 1000 590 1000 620 {lab=cap2}
N 1000 620 1040 620 {lab=cap2}
N 1040 620 1080 620 {lab=cap2}
N 1080 620 1160 620 {lab=cap2}
N 1080 560 1080 620 {lab=cap2}
N 1160 560 1160 620 {lab=cap2}
C {sg13g2_pr/cap_cpara.sym} 1040 650 0 0 {name=C6 model=cparasitic C=1.4f spiceprefix=X}
C {lab_pin.sym} 1040 680 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 560 0 0 {name=MC2N l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 530 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1120 560 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 1120 590 0 0 {name=l93 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 560 0 0 {name=MC2P l=0.13u w=1.0u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 530 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1200 560 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1200 590 0 0 {name=l96 lab=vdd}
T {bit 3} 1280 260 0 0 0.2 0.2 {}
N 1260 360 1300 360 {lab=d3}
N 1300 300 1300 360 {lab=d3}
N 1300 360 1300 420 {lab=d3}
C {lab_pin.sym} 1260 360 0 0 {name=l97 lab=d3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 300 0 0 {name=MI3P l=0.13u w=0.6u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 420 0 0 {name=MI3N l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 270 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 1340 300 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1340 450 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 1340 420 0 0 {name=l101 lab=vss}
N 1340 330 1340 360 {lab=dbar3}
N 1340 360 1340 390 {lab=dbar3}
N 1340 360 1400 360 {lab=dbar3}
N 1400 300 1400 360 {lab=dbar3}
N 1400 360 1400 420 {lab=dbar3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 300 0 0 {name=MD3P l=0.13u w=0.6u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 420 0 0 {name=MD3N l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 270 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 1440 300 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1440 450 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 1440 420 0 0 {name=l105 lab=vss}
N 1440 330 1440 360 {lab=dbuf3}
N 1440 360 1440 390 {lab=dbuf3}
N 1440 360 1480 360 {lab=dbuf3}
C {lab_pin.sym} 1480 360 2 0 {name=l106 lab=dbuf3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 560 0 0 {name=MS3N l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 560 0 0 {name=l107 lab=dbuf3}
C {lab_pin.sym} 1340 560 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 560 0 0 {name=MS3P l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 560 0 0 {name=l109 lab=dbar3}
C {lab_pin.sym} 1440 560 0 0 {name=l110 lab=vdd}
N 1340 530 1390 530 {lab=x}
N 1390 530 1440 530 {lab=x}
C {lab_pin.sym} 1390 530 0 0 {name=l111 lab=x}
N 1340 590 1440 590 {lab=cap3}
N 1440 590 1440 620 {lab=cap3}
N 1440 620 1480 620 {lab=cap3}
N 1480 620 1520 620 {lab=cap3}
N 1520 620 1600 620 {lab=cap3}
N 1520 560 1520 620 {lab=cap3}
N 1600 560 1600 620 {lab=cap3}
C {sg13g2_pr/cap_cpara.sym} 1480 650 0 0 {name=C7 model=cparasitic C=2.8f spiceprefix=X}
C {lab_pin.sym} 1480 680 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 560 0 0 {name=MC3N l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 530 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1560 560 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1560 590 0 0 {name=l115 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 560 0 0 {name=MC3P l=0.13u w=1.0u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 530 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 1640 560 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1640 590 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 80 360 0 0 {name=l200 lab=dbar0}
C {lab_pin.sym} 160 620 0 0 {name=l201 lab=cap0}
C {lab_pin.sym} 520 360 0 0 {name=l202 lab=dbar1}
C {lab_pin.sym} 600 620 0 0 {name=l203 lab=cap1}
C {lab_pin.sym} 960 360 0 0 {name=l204 lab=dbar2}
C {lab_pin.sym} 1040 620 0 0 {name=l205 lab=cap2}
C {lab_pin.sym} 1400 360 0 0 {name=l206 lab=dbar3}
C {lab_pin.sym} 1480 620 0 0 {name=l207 lab=cap3}
C {lab_pin.sym} 100 0 0 0 {name=l208 lab=a}
