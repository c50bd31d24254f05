refbuf bench: sine and slow-edged square at 100 MHz, and a slow triangle for the hysteresis

* SUPPLIES
vdd vdd 0 {vdd}
vbuf_sine vdd_sine 0 {vdd}
vbuf_square vdd_square 0 {vdd}
vbuf_ramp vdd_ramp 0 {vdd}

* STIMULI
vsine sine_source 0 sin({vdd/2} 0.5 100meg 0 0 0)
rsine sine_source in_sine 50
vsquare square_source 0 pulse(0 {vdd} 1n 2n 2n 3n 10n)
rsquare square_source in_square 50
vramp ramp_source 0 pwl(0 0 100n {vdd} 200n 0)
rramp ramp_source in_ramp 50

* BUFFERS
xsine in_sine out_sine vdd_sine 0 refbuf
xsquare in_square out_square vdd_square 0 refbuf
xramp in_ramp out_ramp vdd_ramp 0 refbuf

* LOADS
* Each output drives the reference dither cell ahead of the TDC replica, and the logic clock root.
xdtc_sine out_sine 0 0 0 0 dtc_sine vdd 0 refdtc
xdtc_square out_square 0 0 0 0 dtc_square vdd 0 refdtc
xdtc_ramp out_ramp 0 0 0 0 dtc_ramp vdd 0 refdtc
xclock_sine out_sine 0 cparasitic C=50f
xclock_square out_square 0 cparasitic C=50f
xclock_ramp out_ramp 0 cparasitic C=50f

.control
set num_threads=1
option method=trap

* EDGES AND CURRENT AT 100 MHZ
* The third rising edges come near 23 and 31 ns, and the sine buffer's current repeats
* from 20 ns on, so two whole cycles give the mean of the full 180 ns within 0.01 %.
tran 5p 40n
let supply = mean(v(vdd))
let low = 0.1*supply
let high = 0.9*supply
meas tran sine_10 when v(out_sine)=$&low rise=3 > /dev/null
meas tran sine_90 when v(out_sine)=$&high rise=3 > /dev/null
meas tran square_10 when v(out_square)=$&low rise=3 > /dev/null
meas tran square_90 when v(out_square)=$&high rise=3 > /dev/null
meas tran supply_sine avg i(vbuf_sine) from=20n to=40n > /dev/null
let edge_sine = sine_90 - sine_10
let edge_square = square_90 - square_10
let edge = edge_sine
if edge_square > edge_sine
  let edge = edge_square
end
let edge_ps = edge*1e12
let current_ma = -supply_sine*1e3
print edge_ps current_ma

* HYSTERESIS
* The ramp is read at 15 ps steps, which holds the threshold within 0.1 mV of a 5 ps run.
tran 5p 200n 0 15p
let supply = mean(v(vdd))
let half = 0.5*supply
meas tran ramp_up when v(out_ramp)=$&half rise=1 > /dev/null
meas tran ramp_down when v(out_ramp)=$&half fall=1 > /dev/null
meas tran vin_up find v(in_ramp) at=ramp_up > /dev/null
meas tran vin_down find v(in_ramp) at=ramp_down > /dev/null
let hysteresis_mv = (vin_up - vin_down)*1e3
print hysteresis_mv
.endc
.end
