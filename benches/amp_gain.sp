* int1 amplifier gain against output level
.param vdd=1.2
.include spice/lr_integrator.spice

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn vsum vmid lr_bias

* auto-zero with reset for 2 us, then the integrating phase
vphase phase 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
xiaz azb phase vdd 0 sg13g2_inv_1
xiazb az azb vdd 0 sg13g2_inv_1
xirst rstb phase vdd 0 sg13g2_inv_1
xirstb rst rstb vdd 0 sg13g2_inv_1

* int1 with its sampling capacitors and output load
xint vdd 0 vbp vbn vsum vmid sum out az azb rst rstb lr_integrator cint=6p nb=8
csample sum bottom 20.1p
rsample bottom 0 1k
cnext out 0 1.2p

* ramp the output about 0.27 V below vmid, then at a steady rate to 0.27 V above it
iramp 0 sum pwl(0 0 2.2u 0 2.21u 1.7u 3.17u 1.7u 3.18u -1.7u 5.1u -1.7u 5.11u 0)

.option method=gear reltol=1e-5 vntol=1e-7
.control
save v(out) v(sum) v(vmid) v(vdd) v(xint.xamp.nsource)
tran 2n 5.2u
meas tran mid find v(vmid) at=5u

* local gain over 50 mV of output at both ends and the middle of the rising ramp
let lo1 = mid - 0.2
let lo2 = mid - 0.15
let mid1 = mid - 0.025
let mid2 = mid + 0.025
let hi1 = mid + 0.15
let hi2 = mid + 0.2
meas tran in_lo1 find v(sum) when v(out)=$&lo1 rise=1 from=3.2u
meas tran in_lo2 find v(sum) when v(out)=$&lo2 rise=1 from=3.2u
meas tran in_mid1 find v(sum) when v(out)=$&mid1 rise=1 from=3.2u
meas tran in_mid2 find v(sum) when v(out)=$&mid2 rise=1 from=3.2u
meas tran in_hi1 find v(sum) when v(out)=$&hi1 rise=1 from=3.2u
meas tran in_hi2 find v(sum) when v(out)=$&hi2 rise=1 from=3.2u
let gain_low_db = 20*log10(abs(0.05/(in_lo2 - in_lo1)))
let gain_mid_db = 20*log10(abs(0.05/(in_mid2 - in_mid1)))
let gain_high_db = 20*log10(abs(0.05/(in_hi2 - in_hi1)))
let gain_db = min(min(gain_low_db, gain_mid_db), gain_high_db)
echo "gain_low_db = $&gain_low_db"
echo "gain_mid_db = $&gain_mid_db"
echo "gain_high_db = $&gain_high_db"
echo "gain_db = $&gain_db"

* input device V_DS and cascode V_DS at the lowest output of the swing budget
meas tran tail_vds find v(xint.xamp.nsource) when v(out)=$&lo1 rise=1 from=3.2u
let tail_vds_mv = 1000*tail_vds
let cascode_vds_mv = 1000*(lo1 - tail_vds)
let pmos_vsd_mv = 1000*(v(vdd)[0] - mid - 0.2)
echo "tail_vds_mv = $&tail_vds_mv"
echo "cascode_vds_mv = $&cascode_vds_mv"
echo "pmos_vsd_mv = $&pmos_vsd_mv"
.endc
.end
