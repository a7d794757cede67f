lector-rail residual input offset of the current modulator
* The input is shorted at the shunt's low side and the current modulator converts in closed loop.
* test_uv puts a source in the sense_p line as a known answer.

.param test_uv=0
.param t_reset=40u

* supply through its package resistance
* The ramp is given in 50 steps, so that the time step stays small while the circuit powers up: with one
* straight ramp, steps of 0.4 us were taken there, and the step after them failed at slow_cold.
Vsupply supply 0 pwl(
+ 0.0u {vdd*0.00} 0.1u {vdd*0.02} 0.2u {vdd*0.04} 0.3u {vdd*0.06} 0.4u {vdd*0.08} 0.5u {vdd*0.10} 0.6u {vdd*0.12} 0.7u {vdd*0.14}
+ 0.8u {vdd*0.16} 0.9u {vdd*0.18} 1.0u {vdd*0.20} 1.1u {vdd*0.22} 1.2u {vdd*0.24} 1.3u {vdd*0.26} 1.4u {vdd*0.28} 1.5u {vdd*0.30}
+ 1.6u {vdd*0.32} 1.7u {vdd*0.34} 1.8u {vdd*0.36} 1.9u {vdd*0.38} 2.0u {vdd*0.40} 2.1u {vdd*0.42} 2.2u {vdd*0.44} 2.3u {vdd*0.46}
+ 2.4u {vdd*0.48} 2.5u {vdd*0.50} 2.6u {vdd*0.52} 2.7u {vdd*0.54} 2.8u {vdd*0.56} 2.9u {vdd*0.58} 3.0u {vdd*0.60} 3.1u {vdd*0.62}
+ 3.2u {vdd*0.64} 3.3u {vdd*0.66} 3.4u {vdd*0.68} 3.5u {vdd*0.70} 3.6u {vdd*0.72} 3.7u {vdd*0.74} 3.8u {vdd*0.76} 3.9u {vdd*0.78}
+ 4.0u {vdd*0.80} 4.1u {vdd*0.82} 4.2u {vdd*0.84} 4.3u {vdd*0.86} 4.4u {vdd*0.88} 4.5u {vdd*0.90} 4.6u {vdd*0.92} 4.7u {vdd*0.94}
+ 4.8u {vdd*0.96} 4.9u {vdd*0.98} 5.0u {vdd*1.00})
Rsupply supply vdd 0.5

* shorted input through the Kelvin taps
Vtest tap_p 0 {test_uv*1u}
Rtap_p tap_p tap_pl 50m
Ltap_p tap_pl sense_p 1n
Rtap_n 0 tap_n 50m
Ltap_n tap_n sense_n 1n

* 500 kHz clock and reset from the board
Vclock clock_src 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
Rclock clock_src clock 50
Vreset reset_src 0 pwl(0 0 {t_reset} 0 {t_reset+10n} {vdd})
Rreset reset_src reset_n 50
Vlength length 0 0

* conversion control
* With no temperature modulator here, its decision input follows the chop state, so that the DEM
* pointer steps every cycle as it would at mu_T near 0.5 in both halves.
Ain [clock reset_n length cmp_i] [d_clock d_reset d_length d_cmp_i] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
Acontrol [d_clock d_reset d_length d_cmp_i d_chop]
+ [d_phi1 d_phi2 d_az d_int_reset d_sum_reset d_sum_v2 d_cmp_clk d_sel_p d_sel_n d_sel_da d_sel_db d_sel_ea d_sel_eb d_sel_gnd
+  d_t4_a d_t4_b d_t5_a d_t5_b d_t5_gnd d_to_a0 d_to_a1 d_to_a2 d_to_a3 d_to_a4 d_to_a5 d_to_a6 d_to_a7 d_to_a8 d_dem_swap
+  d_bs_i d_bs_t d_chop] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/lr_control.vvp"]

* logic outputs onto the drivers
Aout [d_phi1 d_phi2 d_az d_int_reset d_sum_reset d_sum_v2 d_cmp_clk d_sel_p d_sel_n d_sel_da d_sel_db d_sel_ea d_sel_eb d_sel_gnd
+  d_t4_a d_t4_b d_t5_a d_t5_b d_t5_gnd d_to_a0 d_to_a1 d_to_a2 d_to_a3 d_to_a4 d_to_a5 d_to_a6 d_to_a7 d_to_a8]
+ [phi1 phi2 az int_reset sum_reset sum_v2 cmp_clk sel_p sel_n sel_da sel_db sel_ea sel_eb sel_gnd
+  t4_a t4_b t5_a t5_b t5_gnd to_a0 to_a1 to_a2 to_a3 to_a4 to_a5 to_a6 to_a7 to_a8] to_core
.model to_core dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* bitstream and DEM swap for the record
Aseen [d_phi1 d_bs_i d_chop d_dem_swap] [seen_phi1 seen_bs_i seen_chop seen_swap] to_record
.model to_record dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* current modulator with its bias, reference and lr_top's supply decoupling
.include spice/lr_backend.spice
.include spice/lr_adc_i.spice
.include spice/lr_drivers.spice
XCdecap vdd 0 cap_cmim w=115.5u l=115.5u
Xbias vdd 0 vbp vbn vsum vmid lr_bias
Xcore vdd 0 vbp to_a0_d to_a1_d to_a2_d to_a3_d to_a4_d to_a5_d to_a6_d to_a7_d to_a8_d diode_a diode_b lr_core
Xdrive vdd 0 phi1 phi2 az int_reset sum_reset sum_v2 cmp_clk
+ sel_p sel_n sel_da sel_db sel_ea sel_eb sel_gnd t4_a t4_b t5_a t5_b t5_gnd
+ to_a0 to_a1 to_a2 to_a3 to_a4 to_a5 to_a6 to_a7 to_a8
+ phi1_d phi1b_d phi2_d phi2b_d hold_d holdb_d closed_d open_d rst_d rstb_d
+ sum_reset_d sum_resetb_d sum_v2_d sum_v2b_d cmp_clk_d
+ sel_p_d sel_n_d sel_da_d sel_dab_d sel_db_d sel_dbb_d sel_ea_d sel_eab_d sel_eb_d sel_ebb_d sel_gnd_d
+ t4_a_d t4_ab_d t4_b_d t4_bb_d t5_a_d t5_ab_d t5_b_d t5_bb_d t5_gnd_d
+ to_a0_d to_a1_d to_a2_d to_a3_d to_a4_d to_a5_d to_a6_d to_a7_d to_a8_d lr_drivers
Xadci vdd 0 vbp vbn vsum vmid sense_p sense_n diode_a diode_b
+ sel_p_d sel_n_d sel_da_d sel_dab_d sel_db_d sel_dbb_d sel_ea_d sel_eab_d sel_eb_d sel_ebb_d sel_gnd_d
+ phi1_d phi1b_d phi2_d phi2b_d hold_d holdb_d closed_d open_d rst_d rstb_d
+ sum_reset_d sum_resetb_d sum_v2_d sum_v2b_d cmp_clk_d cmp_i int1_i int2_i lr_adc_i

* The XSPICE bridges would otherwise cut trtol to 1 and triple the time points. chgtol is 1e-16 C because
* at its default of 10 fC the truncation error test cannot see the few-fC charges of the comparator latches
* and kit cells, so the step grew through their switching to hundreds of ps and the Newton iteration failed
* there (timestep too small a few ns after a clock edge, see the design notes).
.options method=gear xtrtol=7 abstol=1e-10 chgtol=1e-16
.control
save v(seen_phi1) v(seen_bs_i) v(seen_chop) v(seen_swap) v(diode_a) v(diode_b) v(vmid) v(int1_i)
tran 0.1u 1080u 0 1u uic
linearize v(seen_phi1) v(seen_bs_i) v(seen_chop) v(seen_swap) v(diode_a) v(diode_b) v(vmid) v(int1_i)
* the low diode is A unless the roles are swapped
let swapped = v(seen_swap) gt 0.6
let vbe_lo = v(diode_a) + swapped * (v(diode_b) - v(diode_a))
let vbe_hi = v(diode_b) + swapped * (v(diode_a) - v(diode_b))
wrdata offset.txt v(seen_phi1) v(seen_bs_i) v(seen_chop) vbe_lo vbe_hi v(vmid) v(int1_i)
.endc
.end
