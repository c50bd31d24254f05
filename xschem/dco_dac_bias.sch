v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=en}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=ibias}
C {opin.sym} -400 -120 0 0 {name=p15 lab=vbn}
C {opin.sym} -400 -200 0 0 {name=p11 lab=lbias}
C {opin.sym} -400 -180 0 0 {name=p12 lab=mbias}
C {opin.sym} -400 -380 0 0 {name=p2 lab=pbias}
C {opin.sym} -400 -360 0 0 {name=p3 lab=pcas}
C {opin.sym} -400 -340 0 0 {name=p4 lab=short}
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
T {CASCODE BIAS} 960 -120 0 0 0.4 0.4 {}
T {A replica of one 16-unit cell's path into a diode at a sixteenth of the current density of lbias and mbias at mid-scale. pcas then follows the diodes over corners and temperature about 0.15 V below them, so the narrow cascodes keep their drains on u small and still leave the units 0.21 V at slow.} 900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MUR l=4u w=0.5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X comment="one cell's units"}
C {lab_pin.sym} 980 30 0 0 {name=l325 lab=xr}
C {lab_pin.sym} 940 0 0 0 {name=l326 lab=pbias}
C {lab_pin.sym} 980 -30 0 0 {name=l327 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l328 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=MCR l=0.26u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X comment="one cell's cascodes, diode-connected"}
C {lab_pin.sym} 1140 30 0 0 {name=l329 lab=pcas}
C {lab_pin.sym} 1100 0 0 0 {name=l330 lab=pcas}
C {lab_pin.sym} 1140 -30 0 0 {name=l331 lab=xr}
C {lab_pin.sym} 1140 0 0 0 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MDR l=0.26u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X comment="sixteen times ML or MM scaled to 16 of their 127.5 units at mid-scale, so pcas sits about 0.15 V below them"}
C {lab_pin.sym} 1300 -30 0 0 {name=l333 lab=pcas}
C {lab_pin.sym} 1260 0 0 0 {name=l334 lab=pcas}
C {lab_pin.sym} 1300 30 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l336 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=CPC model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l337 lab=pcas}
C {lab_pin.sym} 1440 30 0 0 {name=l338 lab=vss}
T {about 55 fF, holds pcas against the cascodes' gate-drain kick when a cell switches} 1380 60 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cpara.sym} 480 960 0 0 {name=CWP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 480 930 0 0 {name=l247 lab=pbias}
C {lab_pin.sym} 480 990 0 0 {name=l248 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 960 0 0 {name=CWL model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 640 930 0 0 {name=l249 lab=lbias}
C {lab_pin.sym} 640 990 0 0 {name=l250 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 960 0 0 {name=CWM model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 930 0 0 {name=l251 lab=mbias}
C {lab_pin.sym} 800 990 0 0 {name=l252 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 960 0 0 {name=CWV model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 930 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 960 990 0 0 {name=l254 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 960 0 0 {name=CWC model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1120 930 0 0 {name=l339 lab=pcas}
C {lab_pin.sym} 1120 990 0 0 {name=l340 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 960 0 0 {name=CWXR model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1280 930 0 0 {name=l341 lab=xr}
C {lab_pin.sym} 1280 990 0 0 {name=l342 lab=vss}
T {Rails from a sketch of the unit array: sixteen rows of 24 x 14 um, one cell a row and the binary cells together in the last, with pbias, pcas, lbias and mbias running 220 um along it at about 0.1 fF/um.} 0 1010 0 0 0.2 0.2 {}
T {VBN FILTER} 0 1080 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 1200 0 0 {name=RF w=0.5u l=100u m=1 b=9 body=vss model=rhigh spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l255 lab=ibias}
C {lab_pin.sym} 0 1230 0 0 {name=l256 lab=vbn}
T {about 3 Mohm. With CF the corner is near 25 kHz, so its own noise and the bias noise fall well below the ring's at 1 MHz} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 1200 0 0 {name=CF model=cap_cmim w=26u l=26u m=2 spiceprefix=X}
C {lab_pin.sym} 160 1170 0 0 {name=l257 lab=vbn}
C {lab_pin.sym} 160 1230 0 0 {name=l258 lab=vss}
T {2 pF. The bias unit charges it through MSH before the timer opens the short} 100 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=MSH l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 0 {name=l259 lab=ibias}
C {lab_pin.sym} 300 1200 0 0 {name=l260 lab=short}
C {lab_pin.sym} 340 1230 0 0 {name=l261 lab=vbn}
C {lab_pin.sym} 340 1200 0 0 {name=l262 lab=vss}
T {shorts RF from enable until the ramp trips. 8 um so that vbn has caught up with ibias by then (0.6 um, about 20 kOhm at slow, left it 16 mV short, and the filter took 10 us to close the gap)} 260 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1200 0 0 {name=MSD l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1170 0 0 {name=l263 lab=vbn}
C {lab_pin.sym} 460 1200 0 0 {name=l264 lab=release}
C {lab_pin.sym} 500 1230 0 0 {name=l265 lab=vbn}
C {lab_pin.sym} 500 1200 0 0 {name=l266 lab=vss}
T {dummy on vbn alone, takes back the charge that MSH leaves there. It turns on after MSH is off, so none of its charge comes through MSH. 5 um balances vbn against ibias after the slow edges at every corner} 440 1280 0 0 0.2 0.2 {}
T {START-UP TIMER} 0 1360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1480 0 0 {name=MTU l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l267 lab=ramp}
C {lab_pin.sym} -20 1480 0 0 {name=l268 lab=pbias}
C {lab_pin.sym} 20 1450 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 20 1480 0 0 {name=l270 lab=vdd}
T {one DAC unit, so the delay follows the bias unit that charges vbn} -60 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 1480 0 0 {name=CT model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 160 1450 0 0 {name=l271 lab=ramp}
C {lab_pin.sym} 160 1510 0 0 {name=l272 lab=vss}
T {14 fF, so that short has crossed half supply within 200 ns at slow despite its slow fall} 120 1560 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1540 0 0 {name=MTN3 l=30u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1510 0 0 {name=l297 lab=short}
C {lab_pin.sym} 780 1540 0 0 {name=l298 lab=shortb}
C {lab_pin.sym} 820 1570 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 820 1540 0 0 {name=l300 lab=vss}
T {weak pull-down, so short falls over 70 to 160 ns (fast to slow) and MSH opens gradually. With a fast edge the release stretched one period by 0.6 % at fast} 760 1640 0 0 0.2 0.2 {}
T {weak pull-up, so the dummy closes as gradually as MSH opens} 920 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1440 0 0 {name=MTP4 l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
