* int1 auto-zero level and settling in phi1
.param vdd=1.2
.include spice/lr_integrator.spice

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn vsum vmid lr_bias

* auto-zero through kit inverters, slots 3 and 0 of each 4 us cycle, after 5 us of it from the operating point
* The operating point leaves XCP far from the shift, which its resistor takes about 4 us of auto-zero to settle.
* phi1 is the second slot of each window (6.2 to 7.2 us, then every 4 us). int1 is reset in the first, second
* and fifth cycles.
vphi phi start pulse(0 {vdd} 5.2u 2n 2n 1.998u 4u)
vstart start 0 pwl(0 {vdd} 5.2u {vdd} 5.202u 0)
vrst rstin 0 pwl(0 {vdd} 7.2u {vdd} 7.202u 0 10.1u 0 10.102u {vdd} 11.2u {vdd} 11.202u 0 22.1u 0 22.102u {vdd} 23.2u
+ {vdd} 23.202u 0)
xiaz azb phi vdd 0 sg13g2_inv_1
xiazb az azb vdd 0 sg13g2_inv_1
xphases vdd 0 az hold holdb closed open lr_phases
xirst rstb rstin vdd 0 sg13g2_inv_1
xirstb rst rstb vdd 0 sg13g2_inv_1

* int1 with its output load
xint vdd 0 vbp vbn vsum vmid sum out hold holdb closed open rst rstb lr_integrator cint=6p nb=8
cnext out 0 1p
cadd out 0 0.2p

* a small integrator (nb = 2) with the temperature modulator's sampling capacitors
xsmall vdd 0 vbp vbn vsum vmid sum2 out2 hold holdb closed open rst rstb lr_integrator cint=1p nb=2
cnext2 out2 0 300f

* sampling capacitors, bottom plates at their phi1 levels in slot 0 and phi2 levels in slot 2
* Each packet moves int1 up by about 0.1 V. The second reset starts 0.1 V away, the two packets after it bring the
* fourth phi1 0.2 V from the auto-zero level, and the reset in the fifth starts from the same 0.2 V.
cs1 sum b1 16.8p
cs2 sum b2 3p
cs3 sum b3 0.3p
cs4 sum2 b2 1.1p
rb1 b1 d1 1k
rb2 b2 d2 1k
rb3 b3 d3 1k
vd1 d1 0 pwl(0 0.01 8.2u 0.01 8.202u -0.01 10.2u -0.01 10.202u 0.01 12.2u 0.01 12.202u -0.01 14.2u -0.01 14.202u 0.01
+ 16.2u 0.01 16.202u -0.01 18.2u -0.01 18.202u 0.01)
vd2 d2 0 pwl(0 0.6 8.2u 0.6 8.202u 0.55 10.2u 0.55 10.202u 0.6 12.2u 0.6 12.202u 0.55 14.2u 0.55 14.202u 0.6
+ 16.2u 0.6 16.202u 0.55 18.2u 0.55 18.202u 0.6)
vd3 d3 0 pwl(0 0.5 8.2u 0.5 8.202u 0 10.2u 0 10.202u 0.5 12.2u 0.5 12.202u 0 14.2u 0 14.202u 0.5
+ 16.2u 0.5 16.202u 0 18.2u 0 18.202u 0.5)

.option method=gear reltol=1e-4
.control
save v(sum) v(out) v(vmid) v(sum2) v(out2) v(xint.xamp.pgate) v(xsmall.xamp.pgate) v(xint.plate)
tran 2n 23.3u

* auto-zero level against vmid at the end of the fourth phi1 (18.2 to 19.2 us)
meas tran mid find v(vmid) at=19.19u
meas tran level find v(out) at=19.19u
meas tran level2 find v(out2) at=19.19u
let az_level_mv = 1000*(level - mid)
let az_level2_mv = 1000*(level2 - mid)
echo "az_level_mv = $&az_level_mv"
echo "az_level2_mv = $&az_level2_mv"

* output step that the fourth auto-zero starts from, at the end of phi2
meas tran before find v(out) at=17.19u
let step_mv = 1000*(before - level)
echo "step_mv = $&step_mv"

* summing node and stored gate in the last 100 ns of the fourth phi1
meas tran sum_end find v(sum) at=19.19u
meas tran sum_before find v(sum) at=19.09u
meas tran pgate_end find v(xint.xamp.pgate) at=19.19u
meas tran pgate_before find v(xint.xamp.pgate) at=19.09u
meas tran sum2_end find v(sum2) at=19.19u
meas tran sum2_before find v(sum2) at=19.09u
meas tran pgate2_end find v(xsmall.xamp.pgate) at=19.19u
meas tran pgate2_before find v(xsmall.xamp.pgate) at=19.09u
let sum_drift_mv = 1000*abs(sum_end - sum_before)
let pgate_drift_mv = 1000*abs(pgate_end - pgate_before)
let sum2_drift_mv = 1000*abs(sum2_end - sum2_before)
let pgate2_drift_mv = 1000*abs(pgate2_end - pgate2_before)
echo "sum_drift_mv = $&sum_drift_mv"
echo "pgate_drift_mv = $&pgate_drift_mv"
echo "sum2_drift_mv = $&sum2_drift_mv"
echo "pgate2_drift_mv = $&pgate2_drift_mv"

* int1's start after the second and third resets, against vmid and against each other
meas tran start_first find v(xint.plate) at=11.19u
meas tran mid_first find v(vmid) at=11.19u
meas tran start_second find v(xint.plate) at=23.19u
meas tran mid_second find v(vmid) at=23.19u
let start_mv = 1000*(start_first - mid_first)
let start2_mv = 1000*(start_second - mid_second)
let start_difference_mv = abs(start2_mv - start_mv)
let plate_difference_mv = 1000*abs(start_second - start_first)
echo "start_mv = $&start_mv"
echo "start2_mv = $&start2_mv"
echo "start_difference_mv = $&start_difference_mv"
echo "plate_difference_mv = $&plate_difference_mv"
.endc
.end
