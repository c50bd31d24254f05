* The oscillator and divider of the settling run stay digital from the ring to the divider
* output, so no bridge adds a time step of jitter to the divider edge.
.subckt behav_oscdiv en c4 c3 c2 c1 c0 ft14 ft13 ft12 ft11 ft10 ft9 ft8 ft7 ft6 ft5 ft4 ft3 ft2
+ ft1 ft0 f3 f2 f1 f0 restart div vdd vss

* CODES
bfine fine vss v = max(0, min(255, (16*(v(ft14) + v(ft13) + v(ft12) + v(ft11) + v(ft10)
+ + v(ft9) + v(ft8) + v(ft7) + v(ft6) + v(ft5) + v(ft4) + v(ft3) + v(ft2) + v(ft1) + v(ft0))
+ + 8*v(f3) + 4*v(f2) + 2*v(f1) + v(f0)) / v(vdd, vss)))
bcoarse coarse vss v = max(0, min(31, (16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / v(vdd, vss)))
rfine fine vss 1g
rcoarse coarse vss 1g

* FREQUENCY IN GHZ
bfreq ghz vss v = v(en, vss) > 0.5*v(vdd, vss)
+ ? pwl(v(fine), 0, {hb_f0}, 64, {hb_f64}, 128, {hb_f128}, 192, {hb_f192}, 255, {hb_f255})
+ * 1e-9 * pow(1 - {hb_cstep}, v(coarse) - {hb_cref})
+ : 1e-6
rghz ghz vss 1g

* OSCILLATOR
aosc ghz clk osc
.model osc d_osc cntl_array=[0 20] freq_array=[0 20e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12

* DIVIDER
* restart gates the clock, so the count holds while it is high. div_count0 sets the edge on
* which the first output rises, div_ratio + 1 - div_count0 edges after restart falls.
arst [restart] [hold] cmosin
.model cmosin adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12
agate [clk ~hold] gated andg
.model andg d_and rise_delay=1e-12 fall_delay=1e-12
acount gated divd fdiv
.model fdiv d_fdiv div_factor={div_ratio} high_cycles={div_high} i_count={div_count0}
+ rise_delay={div_delay} fall_delay={div_delay}
aout [divd] [div] cmosout
.model cmosout dac_bridge out_low=0 out_high={vdd} t_rise={div_edge} t_fall={div_edge}
.ends behav_oscdiv
