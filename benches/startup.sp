* startup bias settling after a supply ramp
.option method=gear reltol=1e-4

* supply ramp from zero
vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
vmark ramp_end 0 {ramp_us*1u}

* bias with a vbp reference unit as the current probe
xbias vdd 0 vbp vbn vsum vmid lr_bias
vprobe probe 0 0
xprobe probe vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 300 us past the ramp leaves a window three times the row's limit
.tran 0.2u {ramp_us*1u + 300u} uic

.control
set noaskquit
save v(vbp) i(vprobe) v(ramp_end)
run

* last time outside a 1% band around the final value
let t_ramp = v(ramp_end)[0]
let n_last = length(time) - 1
let vbp_final = v(vbp)[n_last]
let iu_final = i(vprobe)[n_last]
let vbp_out = abs(v(vbp) - vbp_final) gt 0.01 * abs(vbp_final)
let iu_out = abs(i(vprobe) - iu_final) gt 0.01 * abs(iu_final)
let t_vbp = vecmax(vbp_out * time)
let t_iu = vecmax(iu_out * time)

* settle time after the ramp, the later of the two
let t_last = (t_vbp + t_iu + abs(t_vbp - t_iu)) / 2
let settle_us = (t_last - t_ramp + abs(t_last - t_ramp)) / 2 * 1e6
let iu_ua = abs(iu_final) * 1e6
let vbp_v = vbp_final

* count a bias stuck at zero current as never settled
let started = iu_ua gt 0.2
let settle_us = settle_us * started + 1000 * (1 - started)
print settle_us iu_ua vbp_v
.endc
.end
