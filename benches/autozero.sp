* int1 summing node during auto-zero
.param vdd=1.2
.include spice/lr_integrator.spice

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn vsum vmid lr_bias

* phases through kit inverters, 4 us cycle, reset in the first
vphi phi 0 pulse(0 {vdd} 0.2u 2n 2n 0.998u 4u)
vrst rstin 0 pwl(0 {vdd} 1.2u {vdd} 1.202u 0)
xiaz azb phi vdd 0 sg13g2_inv_1
xiazb az azb vdd 0 sg13g2_inv_1
xphases vdd 0 az hold holdb closed open lr_phases
xirst rstb rstin vdd 0 sg13g2_inv_1
xirstb rst rstb vdd 0 sg13g2_inv_1

* int1 with its output load
xint vdd 0 vbp vbn vsum vmid sum out hold holdb closed open rst rstb lr_integrator cint=6p nb=8
cnext out 0 1p
cadd out 0 0.2p

* sampling capacitors, bottom plates at their phi1 levels in slot 0 and phi2 levels in slot 2
* every packet kicks the summing node the same way, the worst case for auto-zero
cs1 sum b1 16.8p
cs2 sum b2 3p
cs3 sum b3 0.3p
rb1 b1 d1 1k
rb2 b2 d2 1k
rb3 b3 d3 1k
vd1 d1 0 pulse(-0.01 0.01 0.2u 2n 2n 1.998u 4u)
vd2 d2 0 pulse(0.55 0.6 0.2u 2n 2n 1.998u 4u)
vd3 d3 0 pulse(0 0.5 0.2u 2n 2n 1.998u 4u)

.option method=gear reltol=1e-4
.control
save v(sum) v(vsum) v(out)
tran 2n 9.3u

* third cycle, slot 0 runs from 8.2 to 9.2 us
meas tran vsum_idle find v(vsum) at=8.19u
meas tran vsum_low min v(vsum) from=8.2u to=9.2u
meas tran vsum_high max v(vsum) from=8.2u to=9.2u
meas tran sum_end find v(sum) at=9.19u
meas tran vsum_end find v(vsum) at=9.19u
meas tran sum_before find v(sum) at=9.09u
let vsum_kick_mv = 1000*max(abs(vsum_high - vsum_idle), abs(vsum_low - vsum_idle))
let sum_error_mv = 1000*abs(sum_end - vsum_idle)
let sum_drift_mv = 1000*abs(sum_end - sum_before)
echo "vsum_kick_mv = $&vsum_kick_mv"
echo "sum_error_mv = $&sum_error_mv"
echo "sum_drift_mv = $&sum_drift_mv"
.endc
.end
