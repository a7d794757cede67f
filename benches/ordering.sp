lector-rail edge ordering of the switch drivers
* Runs a few modulator cycles of the whole analog core under the co-simulated control and records the
* driver outputs at every time point, so that the post can time each ordered pair of edges.

.param shunt_amps=36
.param t_reset=10u
.param t_stop=40u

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
+ [d_phi1 d_phi2 d_az d_int_reset d_sum_reset d_sum_v2 d_cmp_clk d_sel_p d_sel_n d_sel_da d_sel_db d_sel_ea d_sel_eb d_sel_gnd
+  d_t4_a d_t4_b d_t5_a d_t5_b d_t5_gnd d_to_a0 d_to_a1 d_to_a2 d_to_a3 d_to_a4 d_to_a5 d_to_a6 d_to_a7 d_to_a8 d_dem_swap
+  d_bs_i d_bs_t d_chop d_valid] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/lr_control.vvp"]

* logic outputs onto the analog core's drivers
Aout [d_phi1 d_phi2 d_az d_int_reset d_sum_reset d_sum_v2 d_cmp_clk d_sel_p d_sel_n d_sel_da d_sel_db d_sel_ea d_sel_eb d_sel_gnd
+  d_t4_a d_t4_b d_t5_a d_t5_b d_t5_gnd d_to_a0 d_to_a1 d_to_a2 d_to_a3 d_to_a4 d_to_a5 d_to_a6 d_to_a7 d_to_a8]
+ [phi1 phi2 az int_reset sum_reset sum_v2 cmp_clk sel_p sel_n sel_da sel_db sel_ea sel_eb sel_gnd
+  t4_a t4_b t5_a t5_b t5_gnd to_a0 to_a1 to_a2 to_a3 to_a4 to_a5 to_a6 to_a7 to_a8] to_core
.model to_core dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* analog core
.include spice/lr_backend.spice
.include spice/lr_adc_i.spice
.include spice/lr_adc_t.spice
.include spice/lr_drivers.spice
.include spice/lr_top.spice
Xtop vdd 0 sense_p sense_n phi1 phi2 az int_reset sum_reset sum_v2 cmp_clk
+ sel_p sel_n sel_da sel_db sel_ea sel_eb sel_gnd t4_a t4_b t5_a t5_b t5_gnd
+ to_a0 to_a1 to_a2 to_a3 to_a4 to_a5 to_a6 to_a7 to_a8 cmp_i cmp_t diode_a diode_b vmid int1_i int2_i int1_t int2_t lr_top

* same tolerances as the convert bench, see there
.options method=gear xtrtol=7 abstol=1e-10 chgtol=1e-16
.control
save v(xtop.hold_d) v(xtop.phi1_d) v(xtop.phi2_d) v(xtop.closed_d) v(xtop.cmp_clk_d)
+ v(xtop.sel_p_d) v(xtop.sel_n_d) v(xtop.sel_da_d) v(xtop.sel_db_d) v(xtop.sel_ea_d) v(xtop.sel_eb_d) v(xtop.sel_gnd_d)
+ v(xtop.t4_a_d) v(xtop.t4_b_d) v(xtop.t5_a_d) v(xtop.t5_b_d) v(xtop.t5_gnd_d)
+ v(xtop.to_a0_d) v(xtop.to_a1_d) v(xtop.to_a2_d) v(xtop.to_a3_d) v(xtop.to_a4_d) v(xtop.to_a5_d) v(xtop.to_a6_d)
+ v(xtop.to_a7_d) v(xtop.to_a8_d)
tran 50n 40u 0 1u uic
* every time point, because the edges are tens of picoseconds apart
wrdata ordering.txt v(xtop.hold_d) v(xtop.phi1_d) v(xtop.phi2_d) v(xtop.closed_d) v(xtop.cmp_clk_d)
+ v(xtop.sel_p_d) v(xtop.sel_n_d) v(xtop.sel_da_d) v(xtop.sel_db_d) v(xtop.sel_ea_d) v(xtop.sel_eb_d) v(xtop.sel_gnd_d)
+ v(xtop.t4_a_d) v(xtop.t4_b_d) v(xtop.t5_a_d) v(xtop.t5_b_d) v(xtop.t5_gnd_d)
+ v(xtop.to_a0_d) v(xtop.to_a1_d) v(xtop.to_a2_d) v(xtop.to_a3_d) v(xtop.to_a4_d) v(xtop.to_a5_d) v(xtop.to_a6_d)
+ v(xtop.to_a7_d) v(xtop.to_a8_d)
.endc
.end
