.subckt dco_dac en ft14 ft13 ft12 ft11 ft10 ft9 ft8 ft7 ft6 ft5 ft4 ft3 ft2 ft1 ft0 f3 f2 f1 f0
+ ibias vbn lbias mbias vdd vss
* short is brought out so that benches can watch the vbn filter's start-up
xbias en ibias vbn lbias mbias pbias pcas short vdd vss dco_dac_bias

* THERMOMETER CELLS
xt0 ft0 pbias pcas lbias mbias vdd vss dco_dac_cell m=16
xt1 ft1 pbias pcas lbias mbias vdd vss dco_dac_cell m=16
xt2 ft2 pbias pcas lbias mbias vdd vss dco_dac_cell m=16
xt3 ft3 pbias pcas lbias mbias vdd vss dco_dac_cell m=16
xt4 ft4 pbias pcas lbias mbias vdd vss dco_dac_cell m=16
xt5 ft5 pbias pcas lbias mbias vdd vss dco_dac_cell m=16
xt6 ft6 pbias pcas lbias mbias vdd vss dco_dac_cell m=16
xt7 ft7 pbias pcas lbias mbias vdd vss dco_dac_cell m=16
xt8 ft8 pbias pcas lbias mbias vdd vss dco_dac_cell m=16
xt9 ft9 pbias pcas lbias mbias vdd vss dco_dac_cell m=16
xt10 ft10 pbias pcas lbias mbias vdd vss dco_dac_cell m=16
xt11 ft11 pbias pcas lbias mbias vdd vss dco_dac_cell m=16
xt12 ft12 pbias pcas lbias mbias vdd vss dco_dac_cell m=16
xt13 ft13 pbias pcas lbias mbias vdd vss dco_dac_cell m=16
xt14 ft14 pbias pcas lbias mbias vdd vss dco_dac_cell m=16

* BINARY CELLS
xb0 f0 pbias pcas lbias mbias vdd vss dco_dac_cell m=1
xb1 f1 pbias pcas lbias mbias vdd vss dco_dac_cell m=2
xb2 f2 pbias pcas lbias mbias vdd vss dco_dac_cell m=4
xb3 f3 pbias pcas lbias mbias vdd vss dco_dac_cell m=8
.ends dco_dac
