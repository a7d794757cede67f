* vref reference drift over temperature
.option method=gear reltol=1e-4

* supplies
vbias vdd_bias 0 {vdd}
vcore vdd_core 0 {vdd}

* bias and core, one fixed DEM state
xbias vdd_bias 0 vbp vbn vsum vmid lr_bias
xcore vdd_core 0 vbp vdd_core 0 0 0 0 0 0 0 0 vbe_lo vbe_hi lr_core

.control
set noaskquit
save v(vbe_lo) v(vbe_hi)

* sweep -40 to 125 C in 1 K steps so that 27 C is a point (index 67)
dc temp -40 125 1
let vref = (v(vbe_hi) - v(vbe_lo)) + v(vbe_lo) / 10
let vref_mv = vref[67] * 1000
let ratio = vref / vref[67] - 1
let drift_hi_pct = vecmax(ratio) * 100
let drift_lo_pct = vecmin(ratio) * 100

* take the larger magnitude of the two signed extremes
let drift_pct = (abs(drift_hi_pct) + abs(drift_lo_pct) + abs(abs(drift_hi_pct) - abs(drift_lo_pct))) / 2
let vbe_min_v = vecmin(v(vbe_lo))
let vbe_max_v = vecmax(v(vbe_lo))
let vbe_27_v = v(vbe_lo)[67]
let dvbe_27_mv = (v(vbe_hi)[67] - v(vbe_lo)[67]) * 1000
let temp_c = "temp-sweep"[67]
print temp_c vref_mv drift_pct drift_hi_pct drift_lo_pct vbe_min_v vbe_max_v vbe_27_v dvbe_27_mv
* the curve for the datasheet
wrdata vref.txt vref
.endc
.end
