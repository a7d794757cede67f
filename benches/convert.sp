lector-rail conversion at the shunt current shunt_amps
* Runs one conversion (two halves of 128 cycles) of the whole analog core, with the
* conversion control co-simulated in Icarus behind a bridge wrapper.

.param shunt_amps=36
.param t_reset=20u
.param t_stop=1070u

* supply through its package resistance
* The ramp is given in 100 steps, so that the time step stays under 50 ns while the circuit powers up: with one
* straight ramp, and then with 50 steps, the slow_cold run stopped with a timestep too small at 1.8 to 2.0 us.
Vsupply supply 0 pwl(
+ 0.00u {vdd*0.00} 0.05u {vdd*0.01} 0.10u {vdd*0.02} 0.15u {vdd*0.03} 0.20u {vdd*0.04} 0.25u {vdd*0.05}
+ 0.30u {vdd*0.06} 0.35u {vdd*0.07} 0.40u {vdd*0.08} 0.45u {vdd*0.09} 0.50u {vdd*0.10} 0.55u {vdd*0.11}
+ 0.60u {vdd*0.12} 0.65u {vdd*0.13} 0.70u {vdd*0.14} 0.75u {vdd*0.15} 0.80u {vdd*0.16} 0.85u {vdd*0.17}
+ 0.90u {vdd*0.18} 0.95u {vdd*0.19} 1.00u {vdd*0.20} 1.05u {vdd*0.21} 1.10u {vdd*0.22} 1.15u {vdd*0.23}
+ 1.20u {vdd*0.24} 1.25u {vdd*0.25} 1.30u {vdd*0.26} 1.35u {vdd*0.27} 1.40u {vdd*0.28} 1.45u {vdd*0.29}
+ 1.50u {vdd*0.30} 1.55u {vdd*0.31} 1.60u {vdd*0.32} 1.65u {vdd*0.33} 1.70u {vdd*0.34} 1.75u {vdd*0.35}
+ 1.80u {vdd*0.36} 1.85u {vdd*0.37} 1.90u {vdd*0.38} 1.95u {vdd*0.39} 2.00u {vdd*0.40} 2.05u {vdd*0.41}
+ 2.10u {vdd*0.42} 2.15u {vdd*0.43} 2.20u {vdd*0.44} 2.25u {vdd*0.45} 2.30u {vdd*0.46} 2.35u {vdd*0.47}
+ 2.40u {vdd*0.48} 2.45u {vdd*0.49} 2.50u {vdd*0.50} 2.55u {vdd*0.51} 2.60u {vdd*0.52} 2.65u {vdd*0.53}
+ 2.70u {vdd*0.54} 2.75u {vdd*0.55} 2.80u {vdd*0.56} 2.85u {vdd*0.57} 2.90u {vdd*0.58} 2.95u {vdd*0.59}
+ 3.00u {vdd*0.60} 3.05u {vdd*0.61} 3.10u {vdd*0.62} 3.15u {vdd*0.63} 3.20u {vdd*0.64} 3.25u {vdd*0.65}
+ 3.30u {vdd*0.66} 3.35u {vdd*0.67} 3.40u {vdd*0.68} 3.45u {vdd*0.69} 3.50u {vdd*0.70} 3.55u {vdd*0.71}
+ 3.60u {vdd*0.72} 3.65u {vdd*0.73} 3.70u {vdd*0.74} 3.75u {vdd*0.75} 3.80u {vdd*0.76} 3.85u {vdd*0.77}
+ 3.90u {vdd*0.78} 3.95u {vdd*0.79} 4.00u {vdd*0.80} 4.05u {vdd*0.81} 4.10u {vdd*0.82} 4.15u {vdd*0.83}
+ 4.20u {vdd*0.84} 4.25u {vdd*0.85} 4.30u {vdd*0.86} 4.35u {vdd*0.87} 4.40u {vdd*0.88} 4.45u {vdd*0.89}
+ 4.50u {vdd*0.90} 4.55u {vdd*0.91} 4.60u {vdd*0.92} 4.65u {vdd*0.93} 4.70u {vdd*0.94} 4.75u {vdd*0.95}
+ 4.80u {vdd*0.96} 4.85u {vdd*0.97} 4.90u {vdd*0.98} 4.95u {vdd*0.99} 5.00u {vdd*1.00})
Rsupply supply vdd 0.5

* shunt in the ground return with its Kelvin taps
Iload 0 shunt_hi {shunt_amps}
Rshunt shunt_hi 0 260u tc1=3.9e-3
Rtap_p shunt_hi tap_p 50m
Ltap_p tap_p sense_p 1n
Rtap_n 0 tap_n 50m
Ltap_n tap_n sense_n 1n

* bond pads
* Each tap lands on a pad of 150 fF whose return through the substrate is about 100 Ohm. Without the pad the
* wire's 1 nH rang near 50 GHz against the few femtofarads of the pin at every switch edge, which took a third
* of a conversion's time points.
Cpad_p sense_p sub_p 150f
Rsub_p sub_p 0 100
Cpad_n sense_n sub_n 150f
Rsub_n sub_n 0 100

* 500 kHz clock and reset from the board
Vclock clock_src 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
Rclock clock_src clock 50
Vreset reset_src 0 pwl(0 0 {t_reset} 0 {t_reset+10n} {vdd})
Rreset reset_src reset_n 50
Vlength length 0 0

* conversion control
Ain [clock reset_n length cmp_i cmp_t] [d_clock d_reset d_length d_cmp_i d_cmp_t] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
Acontrol [d_clock d_reset d_length d_cmp_i d_cmp_t]
+ [d_phi1 d_phi2 d_int_reset d_sum_reset d_sum_v2 d_cmp_clk d_sel_p d_sel_n d_sel_da d_sel_db d_sel_ea d_sel_eb d_sel_gnd
+  d_t4_a d_t4_b d_t5_a d_t5_b d_t5_gnd d_to_a0 d_to_a1 d_to_a2 d_to_a3 d_to_a4 d_to_a5 d_to_a6 d_to_a7 d_to_a8 d_dem_swap
+  d_bs_i d_bs_t d_chop d_valid] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/lr_control.vvp"]

* logic outputs onto the analog core's drivers
Aout [d_phi1 d_phi2 d_int_reset d_sum_reset d_sum_v2 d_cmp_clk d_sel_p d_sel_n d_sel_da d_sel_db d_sel_ea d_sel_eb d_sel_gnd
+  d_t4_a d_t4_b d_t5_a d_t5_b d_t5_gnd d_to_a0 d_to_a1 d_to_a2 d_to_a3 d_to_a4 d_to_a5 d_to_a6 d_to_a7 d_to_a8]
+ [phi1 phi2 int_reset sum_reset sum_v2 cmp_clk sel_p sel_n sel_da sel_db sel_ea sel_eb sel_gnd
+  t4_a t4_b t5_a t5_b t5_gnd to_a0 to_a1 to_a2 to_a3 to_a4 to_a5 to_a6 to_a7 to_a8] to_core
.model to_core dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* bitstreams and DEM swap for the record
Aseen [d_phi1 d_bs_i d_bs_t d_chop d_dem_swap] [seen_phi1 seen_bs_i seen_bs_t seen_chop seen_swap] to_record
.model to_record dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* analog core
.include spice/lr_backend.spice
.include spice/lr_adc_i.spice
.include spice/lr_adc_t.spice
.include spice/lr_drivers.spice
.include spice/lr_top.spice
Xtop vdd 0 sense_p sense_n phi1 phi2 int_reset sum_reset sum_v2 cmp_clk
+ sel_p sel_n sel_da sel_db sel_ea sel_eb sel_gnd t4_a t4_b t5_a t5_b t5_gnd
+ to_a0 to_a1 to_a2 to_a3 to_a4 to_a5 to_a6 to_a7 to_a8 cmp_i cmp_t diode_a diode_b vmid int1_i int2_i int1_t int2_t lr_top

* The XSPICE bridges would otherwise cut trtol to 1 and triple the time points. chgtol is 1e-16 C because
* at its default of 10 fC the truncation error test cannot see the few-fC charges of the comparator latches
* and kit cells, so the step grew through their switching to hundreds of ps and the Newton iteration failed
* there (timestep too small a few ns after a clock edge, see the design notes).
.options method=gear xtrtol=7 abstol=1e-10 chgtol=1e-16
.control
save v(seen_phi1) v(seen_bs_i) v(seen_bs_t) v(seen_chop) v(seen_swap) v(diode_a) v(diode_b) v(vmid) v(int1_i) v(int2_i) v(int1_t) v(int2_t) i(vsupply)
tran 50n 1070u 0 1u uic
meas tran supply_avg avg i(vsupply) from=60u to=1050u
let supply_ua = -1e6 * supply_avg
print supply_ua
linearize v(seen_phi1) v(seen_bs_i) v(seen_bs_t) v(seen_chop) v(seen_swap) v(diode_a) v(diode_b) v(vmid) v(int1_i) v(int2_i) v(int1_t) v(int2_t)
wrdata convert.txt v(seen_phi1) v(seen_bs_i) v(seen_bs_t) v(seen_chop) v(seen_swap) v(diode_a) v(diode_b) v(vmid) v(int1_i) v(int2_i) v(int1_t) v(int2_t)
.endc
.end
