* int1 charge-step settling
.param vdd=1.2

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn vsum vmid lr_bias

.include spice/lr_integrator.spice

* phases through kit inverters, 4 us cycle, reset in the first
* Start in phi1, so that the operating point is the auto-zeroed state. From phi2 the operating point leaves XCP
* far from the level shift, and int1 was still drifting 70 mV a cycle when the step came at fast_hot.
vphi phi 0 pulse({vdd} 0 1.2u 2n 2n 2.998u 4u)
vrst rstin 0 pwl(0 {vdd} 1.2u {vdd} 1.202u 0)
xiaz azb phi vdd 0 sg13g2_inv_1
xiazb az azb vdd 0 sg13g2_inv_1
xphases vdd 0 az hold holdb closed open lr_phases
xirst rstb rstin vdd 0 sg13g2_inv_1
xirstb rst rstb vdd 0 sg13g2_inv_1

* int1 with its sampling capacitors and output load
xint vdd 0 vbp vbn vsum vmid sum out hold holdb closed open rst rstb lr_integrator cint=6p nb=8
cs1 sum b1 16.8p
cs2 sum b2 3p
cs3 sum b3 0.3p
rb1 b1 d1 1k
rb2 b2 d2 1k
rb3 b3 d3 1k
* C_S1 bottom plate steps 40 mV (0.67 pC) up in the second phi2 and down in the third
vd1 d1 0 pwl(0 0.2 6.2u 0.2 6.21u 0.24 14.2u 0.24 14.21u 0.2)
vd2 d2 0 0.2
vd3 d3 0 0.2
cnext out 0 1p
cadd out 0 0.2p

.option method=gear reltol=1e-4
.control
save v(out) v(sum)
tran 2n 16.2u
meas tran up_final find v(out) at=8.15u
meas tran up_at1us find v(out) at=7.2u
meas tran up_start find v(out) at=6.19u
meas tran down_final find v(out) at=16.15u
meas tran down_at1us find v(out) at=15.2u
meas tran down_start find v(out) at=14.19u
let up_error = abs((up_at1us - up_final) / (up_final - up_start))
let down_error = abs((down_at1us - down_final) / (down_final - down_start))
let settle_error = max(up_error, down_error)
let step_mv = 1000 * (up_final - up_start)
print up_error down_error step_mv
echo "settle_error = $&settle_error"
.endc
.end
