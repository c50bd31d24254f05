fcount bench, ring input at 2.2 GHz in a 40 ns gate
.include $ROOT/spice/fcount.sp

.param period=454.5454545p
.param gate_on=5.42n
.options method=trap

* SUPPLIES
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* STIMULI
* Every stimulus comes through 50 ohm with real edges. presc keeps running at 1.5 GHz to show that sel holds it off.
vpresc presc_src 0 pulse(0 {vdd} 0.2n 50p 50p 283p 666.7p)
rpresc presc_src presc 50
vring ring_src 0 pulse(0 {vdd} 0.13n 30p 30p {period/2 - 30p} {period})
rring ring_src ring 50
vsel sel_src 0 {vdd}
rsel sel_src sel 50
vgate gate_src 0 pulse(0 {vdd} {gate_on} 80p 80p {40n - 80p} 1u)
rgate gate_src gate 50
* clear is high from the start, so the operating point finds every counter bit through its reset path.
vclear clear_src 0 pwl(0 {vdd} 0.48n {vdd} 0.56n 0)
rclear clear_src clear 50

* DUT
xdut presc ring sel gate clear
+ a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0
+ b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ vdd 0 fcount

* LOGIC INPUTS AS LOADS
xload_a0 a0 na0 vlogic 0 fcount_inv
xload_a1 a1 na1 vlogic 0 fcount_inv
xload_a2 a2 na2 vlogic 0 fcount_inv
xload_a3 a3 na3 vlogic 0 fcount_inv
xload_a4 a4 na4 vlogic 0 fcount_inv
xload_a5 a5 na5 vlogic 0 fcount_inv
xload_a6 a6 na6 vlogic 0 fcount_inv
xload_a7 a7 na7 vlogic 0 fcount_inv
xload_a8 a8 na8 vlogic 0 fcount_inv
xload_a9 a9 na9 vlogic 0 fcount_inv
xload_a10 a10 na10 vlogic 0 fcount_inv
xload_a11 a11 na11 vlogic 0 fcount_inv
xload_b0 b0 nb0 vlogic 0 fcount_inv
xload_b1 b1 nb1 vlogic 0 fcount_inv
xload_b2 b2 nb2 vlogic 0 fcount_inv
xload_b3 b3 nb3 vlogic 0 fcount_inv
xload_b4 b4 nb4 vlogic 0 fcount_inv
xload_b5 b5 nb5 vlogic 0 fcount_inv
xload_b6 b6 nb6 vlogic 0 fcount_inv
xload_b7 b7 nb7 vlogic 0 fcount_inv
xload_b8 b8 nb8 vlogic 0 fcount_inv
xload_b9 b9 nb9 vlogic 0 fcount_inv
xload_b10 b10 nb10 vlogic 0 fcount_inv
xload_b11 b11 nb11 vlogic 0 fcount_inv

.control
set num_threads=1
save vdd i(vdd) a0 b0 a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 a7 b7 a8 b8 a9 b9 a10 b10 a11 b11
* 41 steps a ring cycle hold the counts, and the currents within 0.1 % of 50 steps.
tran 5p 60n 0 11p

* READ AFTER THE GATE
let last = length(time) - 1
let half = v(vdd)[last] / 2
let count_a = 0
let count_b = 0
let undefined_bits = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
  let count_a = count_a + 2^$bit * (v(a$bit)[last] gt half)
  let count_b = count_b + 2^$bit * (v(b$bit)[last] gt half)
  let undefined_bits = undefined_bits + (abs(v(a$bit)[last] - half) lt 0.6 * half)
  let undefined_bits = undefined_bits + (abs(v(b$bit)[last] - half) lt 0.6 * half)
end
let fast_sum_count = count_a + count_b
let fast_sum_error = abs(fast_sum_count - 176)

* SUPPLY CURRENT
meas tran counting_mean avg i(vdd) from=10n to=45n > /dev/null
meas tran idle_mean avg i(vdd) from=50n to=60n > /dev/null
let fast_current_ua = -1e6 * counting_mean
let fast_idle_current_ua = -1e6 * idle_mean

let fast_count_a = count_a
let fast_count_b = count_b
let fast_undefined_bits = undefined_bits
print fast_count_a fast_count_b fast_sum_count fast_sum_error fast_undefined_bits fast_current_ua fast_idle_current_ua
.endc
.end
