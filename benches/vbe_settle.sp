* vbe_settle core outputs under switched-capacitor loads
.option method=gear reltol=1e-4

* supply, bias and core in one DEM state
vdd vdd 0 pwl(0 0 1u {vdd})
xbias vdd 0 vbp vbn vsum vmid lr_bias
xcore vdd 0 vbp vdd 0 0 0 0 0 0 0 0 vbe_lo vbe_hi lr_core

* phases of 1 us slots, phi1 in slot 0 and phi2 in slot 2, from kit inverters
vphi1 p1 0 pulse(0 {vdd} 40u 2n 2n 1u 4u)
vphi2 p2 0 pulse(0 {vdd} 42u 2n 2n 1u 4u)
xi1 phi1b p1 vdd 0 sg13g2_inv_1
xi2 phi1 phi1b vdd 0 sg13g2_inv_1
xi3 phi2b p2 vdd 0 sg13g2_inv_1
xi4 phi2 phi2b vdd 0 sg13g2_inv_1

* C_S2 (3 pF) and C_S4 (1 pF) take vbe_hi in phi1 and vbe_lo in phi2
xs2h vbe_hi b2 phi1 phi1b vdd 0 lr_tgate
xs2l vbe_lo b2 phi2 phi2b vdd 0 lr_tgate
xc2 top b2 cap_cmim w=44.72u l=44.72u
xs4h vbe_hi b4 phi1 phi1b vdd 0 lr_tgate
xs4l vbe_lo b4 phi2 phi2b vdd 0 lr_tgate
xc4 top b4 cap_cmim w=25.82u l=25.82u

* C_S3 (300 fF) and C_S5 (100 fF) take vbe_lo in phi1 and vss in phi2
xs3h vbe_lo b3 phi1 phi1b vdd 0 lr_tgate
xs3l 0 b3 phi2 phi2b vdd 0 lr_tgate
xc3 top b3 cap_cmim w=14.14u l=14.14u
xs5h vbe_lo b5 phi1 phi1b vdd 0 lr_tgate
xs5l 0 b5 phi2 phi2b vdd 0 lr_tgate
xc5 top b5 cap_cmim w=8.165u l=8.165u

* summing node held at 0.3 V
vtop top 0 0.3

.tran 10n 80u uic

.control
set noaskquit
save v(vbe_lo) v(vbe_hi) v(b2)
run
linearize v(vbe_lo) v(vbe_hi) v(b2)

* static values at 39 us, before the first phase (index 3900)
let lo_static = v(vbe_lo)[3900]
let hi_static = v(vbe_hi)[3900]

* plate errors 10 ns before the ends of phi1 (77 us) and phi2 (79 us) of the last cycle
let err_hi_uv = (v(b2)[7699] - hi_static) * 1e6
let err_lo_uv = (v(b2)[7899] - lo_static) * 1e6
let dvbe_mv = (hi_static - lo_static) * 1000
let node_lo_uv = (v(vbe_lo)[7899] - lo_static) * 1e6
print err_hi_uv err_lo_uv node_lo_uv dvbe_mv
.endc
.end
