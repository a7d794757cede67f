* bias levels and supply currents
.option method=gear reltol=1e-4

* supplies, one per block
vbias vdd_bias 0 pwl(0 0 1u {vdd})
vcore vdd_core 0 pwl(0 0 1u {vdd})
vprobes vdd 0 pwl(0 0 1u {vdd})

* bias and core in one DEM state
xbias vdd_bias 0 vbp vbn vsum vmid lr_bias
xcore vdd_core 0 vbp vdd_core 0 0 0 0 0 0 0 0 vbe_lo vbe_hi lr_core

* reference units on vbp and vbn
vp probe_p 0 0
xp probe_p vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vn vdd probe_n 0
xn probe_n vbn 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 0.1 uA into vmid from 150 us, out of it from 200 us
imid 0 vmid pwl(0 0 150u 0 150.1u 0.1u 200u 0.1u 200.1u -0.1u)

.tran 0.2u 250u uic

.control
set noaskquit
save v(vsum) v(vmid) v(vbe_lo) v(vbe_hi) i(vp) i(vn) i(vbias) i(vcore)
run
linearize v(vsum) v(vmid) v(vbe_lo) v(vbe_hi) i(vp) i(vn) i(vbias) i(vcore)

* idle values at 150 us (index 750)
let iu_ua = abs(i(vp)[750]) * 1e6
let in_ua = abs(i(vn)[750]) * 1e6
let vsum_v = v(vsum)[750]
let vmid_v = v(vmid)[750]
let bias_ua = abs(i(vbias)[750]) * 1e6
let core_ua = abs(i(vcore)[750]) * 1e6
let vbe_lo_v = v(vbe_lo)[750]
let dvbe_mv = (v(vbe_hi)[750] - v(vbe_lo)[750]) * 1000

* vmid source impedance from the two steps (index 1000 and 1250)
let rmid_in_kohm = (v(vmid)[1000] - v(vmid)[750]) / 0.1u / 1000
let rmid_out_kohm = (v(vmid)[750] - v(vmid)[1250]) / 0.1u / 1000
print iu_ua in_ua vsum_v vmid_v bias_ua core_ua vbe_lo_v dvbe_mv rmid_in_kohm rmid_out_kohm
.endc
.end
