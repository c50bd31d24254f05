.subckt behav_dco en c4 c3 c2 c1 c0 ft14 ft13 ft12 ft11 ft10 ft9 ft8 ft7 ft6 ft5 ft4 ft3 ft2 ft1
+ ft0 f3 f2 f1 f0 outp outn vcc vdd vss
+ fa=3e9 fb=3e9 fc=3e9 fd=3e9 fe=3e9 cref=16 cstep=0.02

* CODES
bfine fine vss v = max(0, min(255, (16*(v(ft14) + v(ft13) + v(ft12) + v(ft11) + v(ft10)
+ + v(ft9) + v(ft8) + v(ft7) + v(ft6) + v(ft5) + v(ft4) + v(ft3) + v(ft2) + v(ft1) + v(ft0))
+ + 8*v(f3) + 4*v(f2) + 2*v(f1) + v(f0)) / v(vdd, vss)))
bcoarse coarse vss v = max(0, min(31, (16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / v(vdd, vss)))

* FREQUENCY IN GHZ
* The table holds fine codes 0, 64, 128, 192 and 255 at coarse code cref. Each coarse code
* away from cref scales it by (1 - cstep). With en low the frequency drops to 1 kHz, so the
* ring rests, because d_osc cannot take a zero frequency.
bfreq ghz vss v = v(en, vss) > 0.5*v(vdd, vss)
+ ? pwl(v(fine), 0, fa, 64, fb, 128, fc, 192, fd, 255, fe) * 1e-9 * pow(1 - cstep, v(coarse) - cref)
+ : 1e-6
rfine fine vss 1g
rcoarse coarse vss 1g
rghz ghz vss 1g

* OSCILLATOR
aosc ghz clk osc
.model osc d_osc cntl_array=[0 20] freq_array=[0 20e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12
ainv clk clkb inv
.model inv d_inverter rise_delay=1e-12 fall_delay=1e-12

* CML OUTPUTS
aoutp [clk clkb] [outp outn] cml
.model cml dac_bridge out_low={vcc-0.3} out_high={vcc} out_undef={vcc-0.15}
+ t_rise={behav_edge} t_fall={behav_edge}
.ends behav_dco

