fcount bench, 200.5 input periods in a 320 ns gate
.include $ROOT/spice/fcount.sp

.param period=1.596009975n
.param gate_on=15.42n
.options method=trap

* SUPPLIES
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* STIMULI
* Every stimulus comes through 50 ohm with real edges. ring runs at 1 GHz to show that sel holds it off.
vpresc presc_src 0 pulse(0 {vdd} 0.41n 50p 50p {period/2 - 50p} {period})
rpresc presc_src presc 50
vring ring_src 0 pulse(0 {vdd} 0.2n 50p 50p 450p 1n)
rring ring_src ring 50
vsel sel_src 0 0
rsel sel_src sel 50
vgate gate_src 0 pulse(0 {vdd} {gate_on} 80p 80p {320n - 80p} 1u)
rgate gate_src gate 50
* clear is high from the start, so the operating point finds every counter bit through its reset path.
vclear clear_src 0 pwl(0 {vdd} 10.48n {vdd} 10.56n 0)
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
tran 10p 350n 0 30p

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
let sum_count = count_a + count_b
let sum_error = abs(sum_count - 401)

* SUPPLY CURRENT
meas tran counting_mean avg i(vdd) from=20n to=320n > /dev/null
meas tran idle_mean avg i(vdd) from=340n to=350n > /dev/null
let fcount_current_ua = -1e6 * counting_mean
let idle_current_ua = -1e6 * idle_mean

print count_a count_b sum_count sum_error undefined_bits fcount_current_ua idle_current_ua
.endc
.end
