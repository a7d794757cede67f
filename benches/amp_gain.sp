* int1 and int2 amplifier gain against output level
.param vdd=1.2
.include spice/lr_integrator.spice

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn vsum vmid lr_bias

* auto-zero with reset for 2 us, then the integrating phase
vphase phase 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
xiaz azb phase vdd 0 sg13g2_inv_1
xiazb az azb vdd 0 sg13g2_inv_1
xphases vdd 0 az hold holdb closed open lr_phases
xirst rstb phase vdd 0 sg13g2_inv_1
xirstb rst rstb vdd 0 sg13g2_inv_1

* int1 with its sampling capacitors and output load
xint vdd 0 vbp vbn vsum vmid sum out hold holdb closed open rst rstb lr_integrator cint=6p nb=8
XCSAMPLE sum bottom cap_cmim w=115.76u l=115.76u
rsample bottom drive 1k
cnext out 0 1.2p

* int2 with its sampling capacitor and adder load
xint2 vdd 0 vbp vbn vsum vmid sum2 out2 hold holdb closed open rst rstb lr_integrator cint=400f nb=2
XCSAMPLE2 sum2 bottom2 cap_cmim w=8.165u l=8.165u
rsample2 bottom2 drive2 1k
cnext2 out2 0 300f

* Step each output to the six levels of the gain figures with charge from its sampling capacitor, and read it
* after 3 us at rest. A continuous ramp read the low end while the loop still settled from the turnaround, and
* added the level-dependent drop across the output switch. Both capacitors are MIM, so the levels hold at every
* corner. Leakage moves the auto-zeroed gates by up to 30 uV/us at 125 C, so the input's drift over the last
* 1 us of each hold is taken out of the gain and printed as in_drift_uv_per_us.
vdrive drive 0 pwl(0u 0 2.2u 0 3.2u 0.0597015 7.2u 0.0597015 7.45u 0.0447761 10.45u 0.0447761 10.7u 0.00746269 13.7u 0.00746269 13.95u -0.00746269 16.95u -0.00746269 17.2u -0.0447761 20.2u -0.0447761 20.45u -0.0597015)
vdrive2 drive2 0 pwl(0u 0 2.2u 0 3.2u 1 7.2u 1 7.45u 0.8 10.45u 0.8 10.7u 0.1 13.7u 0.1 13.95u -0.1 16.95u -0.1 17.2u -0.8 20.2u -0.8 20.45u -1)

.option method=gear reltol=1e-5 vntol=1e-7
.control
save v(out) v(sum) v(out2) v(sum2) v(vmid) v(vdd) v(xint.xamp.nsource) v(xint2.xamp.nsource) v(xint.xamp.psource) v(xint2.xamp.psource)
tran 5n 23.64u
meas tran mid find v(vmid) at=23.44u

* local gain over 50 mV of output at both ends and the middle, int1 from vmid - 0.2 V
meas tran out_low1 find v(out) at=7.19u
meas tran out_low2 find v(out) at=10.44u
meas tran in_low1 find v(sum) at=7.19u
meas tran in_low2 find v(sum) at=10.44u
meas tran early_low1 find v(sum) at=6.19u
meas tran early_low2 find v(sum) at=9.44u
let drift_low = (in_low1 - early_low1 + in_low2 - early_low2)/(2*1u)
let gain_low_db = 20*log10(abs((out_low2 - out_low1)/(in_low2 - in_low1 - drift_low*3.25e-06)))
meas tran out_mid1 find v(out) at=13.69u
meas tran out_mid2 find v(out) at=16.94u
meas tran in_mid1 find v(sum) at=13.69u
meas tran in_mid2 find v(sum) at=16.94u
meas tran early_mid1 find v(sum) at=12.69u
meas tran early_mid2 find v(sum) at=15.94u
let drift_mid = (in_mid1 - early_mid1 + in_mid2 - early_mid2)/(2*1u)
let gain_mid_db = 20*log10(abs((out_mid2 - out_mid1)/(in_mid2 - in_mid1 - drift_mid*3.25e-06)))
meas tran out_high1 find v(out) at=20.19u
meas tran out_high2 find v(out) at=23.44u
meas tran in_high1 find v(sum) at=20.19u
meas tran in_high2 find v(sum) at=23.44u
meas tran early_high1 find v(sum) at=19.19u
meas tran early_high2 find v(sum) at=22.44u
let drift_high = (in_high1 - early_high1 + in_high2 - early_high2)/(2*1u)
let gain_high_db = 20*log10(abs((out_high2 - out_high1)/(in_high2 - in_high1 - drift_high*3.25e-06)))
let gain_db = min(min(gain_low_db, gain_mid_db), gain_high_db)

* the same for int2, from vmid - 0.25 V
meas tran int2_out_low1 find v(out2) at=7.19u
meas tran int2_out_low2 find v(out2) at=10.44u
meas tran int2_in_low1 find v(sum2) at=7.19u
meas tran int2_in_low2 find v(sum2) at=10.44u
meas tran int2_early_low1 find v(sum2) at=6.19u
meas tran int2_early_low2 find v(sum2) at=9.44u
let int2_drift_low = (int2_in_low1 - int2_early_low1 + int2_in_low2 - int2_early_low2)/(2*1u)
let int2_gain_low_db = 20*log10(abs((int2_out_low2 - int2_out_low1)/(int2_in_low2 - int2_in_low1 - int2_drift_low*3.25e-06)))
meas tran int2_out_mid1 find v(out2) at=13.69u
meas tran int2_out_mid2 find v(out2) at=16.94u
meas tran int2_in_mid1 find v(sum2) at=13.69u
meas tran int2_in_mid2 find v(sum2) at=16.94u
meas tran int2_early_mid1 find v(sum2) at=12.69u
meas tran int2_early_mid2 find v(sum2) at=15.94u
let int2_drift_mid = (int2_in_mid1 - int2_early_mid1 + int2_in_mid2 - int2_early_mid2)/(2*1u)
let int2_gain_mid_db = 20*log10(abs((int2_out_mid2 - int2_out_mid1)/(int2_in_mid2 - int2_in_mid1 - int2_drift_mid*3.25e-06)))
meas tran int2_out_high1 find v(out2) at=20.19u
meas tran int2_out_high2 find v(out2) at=23.44u
meas tran int2_in_high1 find v(sum2) at=20.19u
meas tran int2_in_high2 find v(sum2) at=23.44u
meas tran int2_early_high1 find v(sum2) at=19.19u
meas tran int2_early_high2 find v(sum2) at=22.44u
let int2_drift_high = (int2_in_high1 - int2_early_high1 + int2_in_high2 - int2_early_high2)/(2*1u)
let int2_gain_high_db = 20*log10(abs((int2_out_high2 - int2_out_high1)/(int2_in_high2 - int2_in_high1 - int2_drift_high*3.25e-06)))
let int2_gain_db = min(min(int2_gain_low_db, int2_gain_mid_db), int2_gain_high_db)

* levels actually reached, against vmid
let out_low_mv = 1000*(out_low1 - mid)
let out_high_mv = 1000*(out_high2 - mid)
let int2_out_low_mv = 1000*(int2_out_low1 - mid)
let int2_out_high_mv = 1000*(int2_out_high2 - mid)
echo "gain_low_db = $&gain_low_db"
echo "gain_mid_db = $&gain_mid_db"
echo "gain_high_db = $&gain_high_db"
echo "gain_db = $&gain_db"
let in_drift_uv_per_us = max(max(abs(drift_low), abs(drift_mid)), abs(drift_high))
echo "in_drift_uv_per_us = $&in_drift_uv_per_us"
echo "out_low_mv = $&out_low_mv"
echo "out_high_mv = $&out_high_mv"
echo "int2_gain_low_db = $&int2_gain_low_db"
echo "int2_gain_mid_db = $&int2_gain_mid_db"
echo "int2_gain_high_db = $&int2_gain_high_db"
echo "int2_gain_db = $&int2_gain_db"
echo "int2_out_low_mv = $&int2_out_low_mv"
echo "int2_out_high_mv = $&int2_out_high_mv"

* input device V_DS and cascode V_DS at the lowest output of each swing, PMOS V_SD at the highest
meas tran tail_vds find v(xint.xamp.nsource) at=7.19u
meas tran int2_tail_vds find v(xint2.xamp.nsource) at=7.19u
let tail_vds_mv = 1000*tail_vds
let cascode_vds_mv = 1000*(out_low1 - tail_vds)
meas tran ptail find v(xint.xamp.psource) at=23.44u
meas tran int2_ptail find v(xint2.xamp.psource) at=23.44u
let pmos_vsd_mv = 1000*(v(vdd)[0] - out_high2)
let ptail_vsd_mv = 1000*(v(vdd)[0] - ptail)
let int2_ptail_vsd_mv = 1000*(v(vdd)[0] - int2_ptail)
let int2_tail_vds_mv = 1000*int2_tail_vds
let int2_cascode_vds_mv = 1000*(int2_out_low1 - int2_tail_vds)
let int2_pmos_vsd_mv = 1000*(v(vdd)[0] - int2_out_high2)
echo "tail_vds_mv = $&tail_vds_mv"
echo "cascode_vds_mv = $&cascode_vds_mv"
echo "pmos_vsd_mv = $&pmos_vsd_mv"
echo "ptail_vsd_mv = $&ptail_vsd_mv"
echo "int2_ptail_vsd_mv = $&int2_ptail_vsd_mv"
echo "int2_tail_vds_mv = $&int2_tail_vds_mv"
echo "int2_cascode_vds_mv = $&int2_cascode_vds_mv"
echo "int2_pmos_vsd_mv = $&int2_pmos_vsd_mv"
.endc
.end
