* int1 summing node during auto-zero
.param vdd=1.2
.include spice/lr_integrator.spice

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn vmid lr_bias

* phases through kit inverters, 4 us cycle, reset in the first
* The first phi1 starts at 0, so that the operating point holds every amplifier in auto-zero.
vphi phi 0 pulse({vdd} 0 1.2u 2n 2n 2.998u 4u)
vrst rstin 0 pwl(0 {vdd} 1.2u {vdd} 1.202u 0)
xiaz azb phi vdd 0 sg13g2_inv_1
xiazb az azb vdd 0 sg13g2_inv_1
xphases vdd 0 az hold holdb closed open lr_phases
xirst rstb rstin vdd 0 sg13g2_inv_1
xirstb rst rstb vdd 0 sg13g2_inv_1

* int1 with its output load
xint vdd 0 vbp vbn vmid sum out hold holdb closed open rst rstb lr_integrator cint=6p nb=8
cnext out 0 1p
cadd out 0 0.2p

* twin without sampling capacitors, whose summing node gives the settled level
xtwin vdd 0 vbp vbn vmid twin_sum twin_out hold holdb closed open rst rstb lr_integrator cint=6p nb=8
ctwin twin_out 0 1.2p

* sampling capacitors, bottom plates at their phi2 levels in slots 2 and 3
* Every packet kicks the summing node the same way at the start of phi1, the worst case for auto-zero. The kick
* alternates in sign from one cycle to the next, so that int1 stays inside its swing.
cs1 sum b1 16.8p
cs2 sum b2 3p
cs3 sum b3 0.3p
rb1 b1 d1 1k
rb2 b2 d2 1k
rb3 b3 d3 1k
vd1 d1 0 pwl(0 0 0.2u 0 0.202u 0.02 2.2u 0.02 2.202u 0 4.2u 0 4.202u -0.02 6.2u -0.02 6.202u 0 8u 0) r=0
vd2 d2 0 pwl(0 0.55 0.2u 0.55 0.202u 0.6 2.2u 0.6 2.202u 0.55 4.2u 0.55 4.202u 0.5 6.2u 0.5 6.202u 0.55 8u 0.55) r=0
vd3 d3 0 pwl(0 0.5 0.2u 0.5 0.202u 1 2.2u 1 2.202u 0.5 4.2u 0.5 4.202u 0 6.2u 0 6.202u 0.5 8u 0.5) r=0

.option method=gear reltol=1e-4
.control
save v(sum) v(twin_sum) v(out) v(vmid)
tran 2n 25.3u

* Read phi1 of the sixth and seventh cycles (20.2 to 21.2 us, kick down, and 24.2 to 25.2 us, kick up), 10 ns
* before each ends so that the opening switches are left out. The twin gives the settled level.
meas tran settled_a find v(twin_sum) at=21.19u
meas tran low_a min v(sum) from=20.2u to=21.2u
meas tran before_a find v(sum) at=21.09u
meas tran end_a find v(sum) at=21.19u
meas tran out_a find v(out) at=20.19u
meas tran settled_b find v(twin_sum) at=25.19u
meas tran high_b max v(sum) from=24.2u to=25.2u
meas tran before_b find v(sum) at=25.09u
meas tran end_b find v(sum) at=25.19u
meas tran out_b find v(out) at=24.19u
meas tran mid find v(vmid) at=25.19u
let sum_kick_mv = 1000*max(abs(low_a - settled_a), abs(high_b - settled_b))
let sum_error_mv = 1000*max(abs(before_a - settled_a), abs(before_b - settled_b))
let sum_end_error_mv = 1000*max(abs(end_a - settled_a), abs(end_b - settled_b))
let sum_drift_mv = 1000*max(abs(end_a - before_a), abs(end_b - before_b))
let out_low_mv = 1000*(min(out_a, out_b) - mid)
let out_high_mv = 1000*(max(out_a, out_b) - mid)
echo "sum_level_v = $&settled_b"
echo "sum_kick_mv = $&sum_kick_mv"
echo "sum_error_mv = $&sum_error_mv"
echo "sum_end_error_mv = $&sum_end_error_mv"
echo "sum_drift_mv = $&sum_drift_mv"
echo "out_low_mv = $&out_low_mv"
echo "out_high_mv = $&out_high_mv"
.endc
.end
