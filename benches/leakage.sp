* lr_frontend switch leakage at -36 A

.param vdd=1.2
.param ishunt=-36

* supplies
Vbias vdd_bias 0 {vdd}
Vcore vdd_core 0 {vdd}
Vfront vdd_front 0 {vdd}
Vdrv vdd_drv 0 {vdd}

* shunt in the ground return, Kelvin taps through bond wires
* The load current leaves the shunt's high end, so sense_p sits below vss for a negative reading.
Iload shunt_hi 0 {-ishunt}
Rshunt shunt_hi 0 260u tc1=3.9e-3
Rtap_p shunt_hi tap_p 50m
Ltap_p tap_p sense_p 1n
Rtap_n 0 tap_n 50m
Ltap_n tap_n sense_n 1n

* bias and core, one DEM state
Xbias vdd_bias 0 vbp vbn vsum vmid lr_bias
Xcore vdd_core 0 vbp vdd_core 0 0 0 0 0 0 0 0 vbe_lo vbe_hi lr_core

* phase drivers through kit inverters
* Hold phi1 (sel_p, C_S2 on the high diode B, C_S3 on the low diode A, auto-zero) to 10 us with rst released
* at 3 us, then phi2 (sel_n, C_S2 on diode A, C_S3 to vss) to 30 us.
Vaz az_src 0 PWL(0 0 10u 0 10.002u {vdd})
Vrst rst_src 0 PWL(0 0 3u 0 3.002u {vdd})
Vphi1 phi1_src 0 PWL(0 0 10.05u 0 10.052u {vdd})
Vphi2 phi2_src 0 PWL(0 {vdd} 10.1u {vdd} 10.102u 0)
Xdaz az az_src vdd_drv 0 sg13g2_inv_1
Xphases vdd_drv 0 az hold holdb closed open lr_phases
Xdrst rst rst_src vdd_drv 0 sg13g2_inv_1
Xdrstb rstb rst vdd_drv 0 sg13g2_inv_1
Xdp sel_p phi1_src vdd_drv 0 sg13g2_inv_1
Xddb sel_db phi1_src vdd_drv 0 sg13g2_inv_1
Xddbb sel_dbb sel_db vdd_drv 0 sg13g2_inv_1
Xdea sel_ea phi1_src vdd_drv 0 sg13g2_inv_1
Xdeab sel_eab sel_ea vdd_drv 0 sg13g2_inv_1
Xdn sel_n phi2_src vdd_drv 0 sg13g2_inv_1
Xdda sel_da phi2_src vdd_drv 0 sg13g2_inv_1
Xddab sel_dab sel_da vdd_drv 0 sg13g2_inv_1
Xdgnd sel_gnd phi2_src vdd_drv 0 sg13g2_inv_1
Xdeb sel_eb vdd_drv vdd_drv 0 sg13g2_inv_1
Xdebb sel_ebb sel_eb vdd_drv 0 sg13g2_inv_1

* device under test
.include spice/lr_integrator.spice
.include spice/lr_frontend.spice
Xfe vdd_front 0 vbp vbn vsum vmid sense_p sense_n vbe_lo vbe_hi
+ sel_p sel_n sel_da sel_dab sel_db sel_dbb sel_ea sel_eab sel_eb sel_ebb sel_gnd hold holdb closed open rst rstb int1
+ lr_frontend

* next stage, int2's sampling capacitor
Xload int1 0 cap_cmim w=14.14u l=14.14u

* Tight tolerances are needed because the input-path error is microvolts on a 13 mV node.
.option method=gear reltol=1e-5 abstol=1e-15 vntol=1e-10
.tran 2n 30u
.save v(sense_p) v(sense_n) v(xfe.cs1_bot) v(xfe.sum) v(xfe.xint.plate) v(int1)

.control
run

* What this measures: with the input held at -36 A and the switches static in each phase, the
* offset of C_S1's bottom plate from its selected tap (off-switch leakage times on-resistance),
* the drift of C_int's charge while its plate is held during az, and int1's drift while it
* integrates, which holds the leakage of the summing node and of the amplifier's stored gates.
* The drifts are scaled to 1 us of az and 3 us of integration per cycle, and all three are
* added as magnitudes and referred to the input through C_S1.
* What it does not measure: charge injection, settling, leakage that depends on switching or on
* other input levels, and the reference path's leakage (a gain term on V_Ref). Chopping is not
* applied either, so a drift that does not change with the input counts in full.
let cs1 = 56 * 300e-15
let cint = 6e-12
let fullscale = 9.36e-3

* input path, static offset of the bottom plate in each phase
meas tran bot_p find v(xfe.cs1_bot) at=9.9u
meas tran tap_p find v(sense_p) at=9.9u
meas tran bot_n find v(xfe.cs1_bot) at=29.9u
meas tran tap_n find v(sense_n) at=29.9u
let input_v = (bot_p - tap_p) - (bot_n - tap_n)

* held C_int plate during az
let held = v(xfe.xint.plate) - v(xfe.sum)
meas tran held_a find held at=5u
meas tran held_b find held at=9.9u
let hold_v = (held_b - held_a) / 4.9e-6 * 1e-6 * cint / cs1

* int1 drift while integrating
meas tran int_a find v(int1) at=14u
meas tran int_b find v(int1) at=29.9u
let integrate_v = (int_b - int_a) / 15.9e-6 * 3e-6 * cint / cs1

let sense_p_mv = tap_p * 1e3
let input_uv = input_v * 1e6
let hold_uv = hold_v * 1e6
let integrate_uv = integrate_v * 1e6
let error_pct = (abs(input_v) + abs(hold_v) + abs(integrate_v)) / fullscale * 100
echo "sense_p_mv = $&sense_p_mv"
echo "input_uv = $&input_uv"
echo "hold_uv = $&hold_uv"
echo "integrate_uv = $&integrate_uv"
echo "int1_start_v = $&int_a"
echo "int1_end_v = $&int_b"

* report the figure only while int1 stays in its linear range
if (int_a > 0.3) & (int_a < 0.85) & (int_b > 0.3) & (int_b < 0.85)
  echo "error_pct = $&error_pct"
else
  echo "int1 left its linear range, no leakage figure"
end
.endc
.end
