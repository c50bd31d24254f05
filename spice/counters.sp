.subckt counters clk pm1_2 pm1_1 pm1_0 s1 s0 restart mc div vdd vss

* STATE
xc0 d0 clk c0 vdd vss div_tspc
xc1 d1 clk c1 vdd vss div_tspc
xc2 d2 clk c2 vdd vss div_tspc
xw0 e0 clk w0 vdd vss div_tspc
xw1 e1 clk w1 vdd vss div_tspc
xmc f clk mc vdd vss div_tspc
xdv g clk dq vdd vss div_tspc

* RESTART RETIMING
* restart comes from the CKR domain. Two flops on the prescaler output move it to just after a
* clock edge, so every counter flop sees one load level for a whole period.
xr1 restart clk r1 vdd vss div_tspc
xr2 r1 clk rs vdd vss div_tspc

* LOAD ON RESTART OR TERMINAL COUNT
xzero c2 c1 c0 zero vdd vss div_nor3
xloadb rs zero loadb vdd vss div_nor2
xload loadb load vdd vss div_inv

* PROGRAM COUNTER
xk0 c0 k0 vdd vss div_inv
xk1 c1 c0 k1 vdd vss div_xnor2
xlow c1 c0 low vdd vss div_nor2
xlowb low lowb vdd vss div_inv
xk2 c2 lowb k2 vdd vss div_xnor2
xd0 pm1_0 k0 load d0 vdd vss div_mux2
xd1 pm1_1 k1 load d1 vdd vss div_mux2
xd2 pm1_2 k2 load d2 vdd vss div_mux2

* SWALLOW COUNTER, HOLDS AT ZERO
xw0b w0 w0b vdd vss div_inv
xu1b w1 w0 u1b vdd vss div_nand2
xu1 u1b u1 vdd vss div_inv
xu0b w1 w0b u0b vdd vss div_nand2
xu0 u0b u0 vdd vss div_inv
xe0 s0 u0 load e0 vdd vss div_mux2
xe1 s1 u1 load e1 vdd vss div_mux2

* MODULUS CONTROL
xsnz s1 s0 sz vdd vss div_nor2
xsnzb sz snz vdd vss div_inv
xf snz w1 load f vdd vss div_mux2

* DIVIDER OUTPUT
* Set after count one and cleared after count four, so div is high for P - 3 prescaler periods
* (about half the reference period) and low for three. It stays low through restart.
xone c2 c1 k0 one vdd vss div_nor3
xfourb c2 low fourb vdd vss div_nand2
xholdb dq fourb holdb vdd vss div_nand2
xhold holdb hold vdd vss div_inv
xidle one hold idle vdd vss div_nor2
xg rs idle g vdd vss div_nor2
xdb dq db vdd vss div_inv
xdiv db div vdd vss div_inv4

* WIRE LOADS
xcw1 clk vss cparasitic c=12f
xcw2 c0 vss cparasitic c=3f
xcw3 c1 vss cparasitic c=3f
xcw4 c2 vss cparasitic c=3f
xcw5 w0 vss cparasitic c=2f
xcw6 w1 vss cparasitic c=2f
xcw7 mc vss cparasitic c=2f
xcw8 dq vss cparasitic c=1f
xcw9 d0 vss cparasitic c=1f
xcw10 d1 vss cparasitic c=1f
xcw11 d2 vss cparasitic c=1f
xcw12 e0 vss cparasitic c=1f
xcw13 e1 vss cparasitic c=1f
xcw14 f vss cparasitic c=1f
xcw15 g vss cparasitic c=1f
xcw16 zero vss cparasitic c=1f
xcw17 loadb vss cparasitic c=1f
xcw18 load vss cparasitic c=4f
xcw19 k0 vss cparasitic c=1f
xcw20 k1 vss cparasitic c=1f
xcw21 k2 vss cparasitic c=1f
xcw22 low vss cparasitic c=1f
xcw23 lowb vss cparasitic c=1f
xcw24 w0b vss cparasitic c=1f
xcw25 u1b vss cparasitic c=1f
xcw26 u1 vss cparasitic c=1f
xcw27 u0b vss cparasitic c=1f
xcw28 u0 vss cparasitic c=1f
xcw29 sz vss cparasitic c=1f
xcw30 snz vss cparasitic c=1f
xcw31 one vss cparasitic c=1f
xcw32 fourb vss cparasitic c=1f
xcw33 db vss cparasitic c=1f
xcw34 div vss cparasitic c=4f
xcw35 restart vss cparasitic c=3f
xcw36 pm1_0 vss cparasitic c=2f
xcw37 pm1_1 vss cparasitic c=2f
xcw38 pm1_2 vss cparasitic c=2f
xcw39 s0 vss cparasitic c=2f
xcw40 s1 vss cparasitic c=2f
xcw41 r1 vss cparasitic c=1f
xcw42 rs vss cparasitic c=2f
xcw43 holdb vss cparasitic c=1f
xcw44 hold vss cparasitic c=1f
xcw45 idle vss cparasitic c=1f
.ends counters
