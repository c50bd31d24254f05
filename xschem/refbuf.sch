v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {opin.sym} -300 -280 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=pm}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {Schmitt stack} -30 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 30 0 0 {name=l5 lab=x}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 180 -30 0 0 {name=l7 lab=pm}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=x}
C {lab_pin.sym} 340 -30 0 0 {name=l11 lab=pm}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=vdd}
T {feedback P sets falling threshold} 290 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l13 lab=nm}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=in}
C {lab_pin.sym} 500 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l17 lab=x}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=in}
C {lab_pin.sym} 660 30 0 0 {name=l19 lab=nm}
C {lab_pin.sym} 660 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=x}
C {lab_pin.sym} 820 30 0 0 {name=l23 lab=nm}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=vss}
T {feedback N sets rising threshold} 770 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M7N l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l25 lab=m1}
C {lab_pin.sym} 940 0 0 0 {name=l26 lab=x}
C {lab_pin.sym} 980 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=M7P l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 30 0 0 {name=l29 lab=m1}
C {lab_pin.sym} 1100 0 0 0 {name=l30 lab=x}
C {lab_pin.sym} 1140 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1140 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M8N l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l33 lab=m2}
C {lab_pin.sym} -20 160 0 0 {name=l34 lab=m1}
C {lab_pin.sym} 20 190 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 160 0 0 {name=M8P l=0.13u w=2.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 190 0 0 {name=l37 lab=m2}
C {lab_pin.sym} 140 160 0 0 {name=l38 lab=m1}
C {lab_pin.sym} 180 130 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 180 160 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 160 0 0 {name=M9N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 130 0 0 {name=l41 lab=m3}
C {lab_pin.sym} 300 160 0 0 {name=l42 lab=m2}
C {lab_pin.sym} 340 190 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 340 160 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 160 0 0 {name=M9P l=0.13u w=6.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 190 0 0 {name=l45 lab=m3}
C {lab_pin.sym} 460 160 0 0 {name=l46 lab=m2}
C {lab_pin.sym} 500 130 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 500 160 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 160 0 0 {name=M10N l=0.13u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 130 0 0 {name=l49 lab=m4}
C {lab_pin.sym} 620 160 0 0 {name=l50 lab=m3}
C {lab_pin.sym} 660 190 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 660 160 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 160 0 0 {name=M10P l=0.13u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 0 {name=l53 lab=m4}
C {lab_pin.sym} 780 160 0 0 {name=l54 lab=m3}
C {lab_pin.sym} 820 130 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 820 160 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 160 0 0 {name=M11N l=0.13u w=20u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 130 0 0 {name=l57 lab=out}
C {lab_pin.sym} 940 160 0 0 {name=l58 lab=m4}
C {lab_pin.sym} 980 190 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 980 160 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 160 0 0 {name=M11P l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 190 0 0 {name=l61 lab=out}
C {lab_pin.sym} 1100 160 0 0 {name=l62 lab=m4}
C {lab_pin.sym} 1140 130 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1140 160 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 320 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l65 lab=x}
C {lab_pin.sym} 0 350 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 320 0 0 {name=C2 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 160 290 0 0 {name=l67 lab=pm}
C {lab_pin.sym} 160 350 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 320 0 0 {name=C3 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l69 lab=nm}
C {lab_pin.sym} 320 350 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 320 0 0 {name=C4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 480 290 0 0 {name=l71 lab=m1}
C {lab_pin.sym} 480 350 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 320 0 0 {name=C5 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l73 lab=m2}
C {lab_pin.sym} 640 350 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 320 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l75 lab=m3}
C {lab_pin.sym} 800 350 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 320 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 290 0 0 {name=l77 lab=m4}
C {lab_pin.sym} 960 350 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 320 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1120 290 0 0 {name=l79 lab=out}
C {lab_pin.sym} 1120 350 0 0 {name=l80 lab=vss}
T {to the TDC replica input and clock root, 80 um} 1090 365 0 0 0.15 0.15 {}
T {Driver tapered by about 2.2 so that the edge stays under 60 ps at the slow corner.
The last three stages are drawn in fingers of 2 to 4.5 um. As single stripes their drain
junctions doubled the load and the slow rising edge was 80 ps.} -300 -440 0 0 0.25 0.25 {}
