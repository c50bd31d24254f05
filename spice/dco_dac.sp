.subckt dco_dac en ft14 ft13 ft12 ft11 ft10 ft9 ft8 ft7 ft6 ft5 ft4 ft3 ft2 ft1 ft0 f3 f2 f1 f0
+ ibias vbn lbias mbias vdd vss
* short is brought out so that benches can watch the vbn filter's start-up
xbias en ibias vbn lbias mbias pbias pcas short vdd vss dco_dac_bias

* THERMOMETER CELLS
xt0 ft0 pbias pcas lbias mbias vdd vss dco_dac_cell
xt1 ft1 pbias pcas lbias mbias vdd vss dco_dac_cell
xt2 ft2 pbias pcas lbias mbias vdd vss dco_dac_cell
xt3 ft3 pbias pcas lbias mbias vdd vss dco_dac_cell
xt4 ft4 pbias pcas lbias mbias vdd vss dco_dac_cell
xt5 ft5 pbias pcas lbias mbias vdd vss dco_dac_cell
xt6 ft6 pbias pcas lbias mbias vdd vss dco_dac_cell
xt7 ft7 pbias pcas lbias mbias vdd vss dco_dac_cell
xt8 ft8 pbias pcas lbias mbias vdd vss dco_dac_cell
xt9 ft9 pbias pcas lbias mbias vdd vss dco_dac_cell
xt10 ft10 pbias pcas lbias mbias vdd vss dco_dac_cell
xt11 ft11 pbias pcas lbias mbias vdd vss dco_dac_cell
xt12 ft12 pbias pcas lbias mbias vdd vss dco_dac_cell
xt13 ft13 pbias pcas lbias mbias vdd vss dco_dac_cell
xt14 ft14 pbias pcas lbias mbias vdd vss dco_dac_cell

* BINARY CELLS
* Five switch pairs in all, as in one thermometer cell.
xb0 f0 pbias pcas lbias mbias vdd vss dco_dac_unit
xb1 f1 pbias pcas lbias mbias vdd vss dco_dac_pair
xb2 f2 pbias pcas lbias mbias vdd vss dco_dac_quad
xb3 f3 pbias pcas lbias mbias vdd vss dco_dac_quad m=2
.ends dco_dac
