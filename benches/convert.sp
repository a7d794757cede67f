lector-rail conversion at the shunt current shunt_amps
* Runs one conversion (two halves of 128 cycles) of the whole analog core, with the
* conversion control co-simulated in Icarus behind a bridge wrapper. benches/convert.py puts the run's header
* (models, corner, vdd and shunt_amps) and cells in front of it.

.param t_reset=20u
.param t_stop=1070u

* supply through its package resistance
* The ramp is given in 200 steps, so that the time step stays under 25 ns while the circuit powers up: with
* steps of 100 ns and then 50 ns, slow_cold runs stopped with a timestep too small at 1.8 to 2.0 us.
Vsupply supply 0 pwl(
+ 0.000u {vdd*0.000} 0.025u {vdd*0.005} 0.050u {vdd*0.010} 0.075u {vdd*0.015} 0.100u {vdd*0.020} 0.125u {vdd*0.025}
+ 0.150u {vdd*0.030} 0.175u {vdd*0.035} 0.200u {vdd*0.040} 0.225u {vdd*0.045} 0.250u {vdd*0.050} 0.275u {vdd*0.055}
+ 0.300u {vdd*0.060} 0.325u {vdd*0.065} 0.350u {vdd*0.070} 0.375u {vdd*0.075} 0.400u {vdd*0.080} 0.425u {vdd*0.085}
+ 0.450u {vdd*0.090} 0.475u {vdd*0.095} 0.500u {vdd*0.100} 0.525u {vdd*0.105} 0.550u {vdd*0.110} 0.575u {vdd*0.115}
+ 0.600u {vdd*0.120} 0.625u {vdd*0.125} 0.650u {vdd*0.130} 0.675u {vdd*0.135} 0.700u {vdd*0.140} 0.725u {vdd*0.145}
+ 0.750u {vdd*0.150} 0.775u {vdd*0.155} 0.800u {vdd*0.160} 0.825u {vdd*0.165} 0.850u {vdd*0.170} 0.875u {vdd*0.175}
+ 0.900u {vdd*0.180} 0.925u {vdd*0.185} 0.950u {vdd*0.190} 0.975u {vdd*0.195} 1.000u {vdd*0.200} 1.025u {vdd*0.205}
+ 1.050u {vdd*0.210} 1.075u {vdd*0.215} 1.100u {vdd*0.220} 1.125u {vdd*0.225} 1.150u {vdd*0.230} 1.175u {vdd*0.235}
+ 1.200u {vdd*0.240} 1.225u {vdd*0.245} 1.250u {vdd*0.250} 1.275u {vdd*0.255} 1.300u {vdd*0.260} 1.325u {vdd*0.265}
+ 1.350u {vdd*0.270} 1.375u {vdd*0.275} 1.400u {vdd*0.280} 1.425u {vdd*0.285} 1.450u {vdd*0.290} 1.475u {vdd*0.295}
+ 1.500u {vdd*0.300} 1.525u {vdd*0.305} 1.550u {vdd*0.310} 1.575u {vdd*0.315} 1.600u {vdd*0.320} 1.625u {vdd*0.325}
+ 1.650u {vdd*0.330} 1.675u {vdd*0.335} 1.700u {vdd*0.340} 1.725u {vdd*0.345} 1.750u {vdd*0.350} 1.775u {vdd*0.355}
+ 1.800u {vdd*0.360} 1.825u {vdd*0.365} 1.850u {vdd*0.370} 1.875u {vdd*0.375} 1.900u {vdd*0.380} 1.925u {vdd*0.385}
+ 1.950u {vdd*0.390} 1.975u {vdd*0.395} 2.000u {vdd*0.400} 2.025u {vdd*0.405} 2.050u {vdd*0.410} 2.075u {vdd*0.415}
+ 2.100u {vdd*0.420} 2.125u {vdd*0.425} 2.150u {vdd*0.430} 2.175u {vdd*0.435} 2.200u {vdd*0.440} 2.225u {vdd*0.445}
+ 2.250u {vdd*0.450} 2.275u {vdd*0.455} 2.300u {vdd*0.460} 2.325u {vdd*0.465} 2.350u {vdd*0.470} 2.375u {vdd*0.475}
+ 2.400u {vdd*0.480} 2.425u {vdd*0.485} 2.450u {vdd*0.490} 2.475u {vdd*0.495} 2.500u {vdd*0.500} 2.525u {vdd*0.505}
+ 2.550u {vdd*0.510} 2.575u {vdd*0.515} 2.600u {vdd*0.520} 2.625u {vdd*0.525} 2.650u {vdd*0.530} 2.675u {vdd*0.535}
+ 2.700u {vdd*0.540} 2.725u {vdd*0.545} 2.750u {vdd*0.550} 2.775u {vdd*0.555} 2.800u {vdd*0.560} 2.825u {vdd*0.565}
+ 2.850u {vdd*0.570} 2.875u {vdd*0.575} 2.900u {vdd*0.580} 2.925u {vdd*0.585} 2.950u {vdd*0.590} 2.975u {vdd*0.595}
+ 3.000u {vdd*0.600} 3.025u {vdd*0.605} 3.050u {vdd*0.610} 3.075u {vdd*0.615} 3.100u {vdd*0.620} 3.125u {vdd*0.625}
+ 3.150u {vdd*0.630} 3.175u {vdd*0.635} 3.200u {vdd*0.640} 3.225u {vdd*0.645} 3.250u {vdd*0.650} 3.275u {vdd*0.655}
+ 3.300u {vdd*0.660} 3.325u {vdd*0.665} 3.350u {vdd*0.670} 3.375u {vdd*0.675} 3.400u {vdd*0.680} 3.425u {vdd*0.685}
+ 3.450u {vdd*0.690} 3.475u {vdd*0.695} 3.500u {vdd*0.700} 3.525u {vdd*0.705} 3.550u {vdd*0.710} 3.575u {vdd*0.715}
+ 3.600u {vdd*0.720} 3.625u {vdd*0.725} 3.650u {vdd*0.730} 3.675u {vdd*0.735} 3.700u {vdd*0.740} 3.725u {vdd*0.745}
+ 3.750u {vdd*0.750} 3.775u {vdd*0.755} 3.800u {vdd*0.760} 3.825u {vdd*0.765} 3.850u {vdd*0.770} 3.875u {vdd*0.775}
+ 3.900u {vdd*0.780} 3.925u {vdd*0.785} 3.950u {vdd*0.790} 3.975u {vdd*0.795} 4.000u {vdd*0.800} 4.025u {vdd*0.805}
+ 4.050u {vdd*0.810} 4.075u {vdd*0.815} 4.100u {vdd*0.820} 4.125u {vdd*0.825} 4.150u {vdd*0.830} 4.175u {vdd*0.835}
+ 4.200u {vdd*0.840} 4.225u {vdd*0.845} 4.250u {vdd*0.850} 4.275u {vdd*0.855} 4.300u {vdd*0.860} 4.325u {vdd*0.865}
+ 4.350u {vdd*0.870} 4.375u {vdd*0.875} 4.400u {vdd*0.880} 4.425u {vdd*0.885} 4.450u {vdd*0.890} 4.475u {vdd*0.895}
+ 4.500u {vdd*0.900} 4.525u {vdd*0.905} 4.550u {vdd*0.910} 4.575u {vdd*0.915} 4.600u {vdd*0.920} 4.625u {vdd*0.925}
+ 4.650u {vdd*0.930} 4.675u {vdd*0.935} 4.700u {vdd*0.940} 4.725u {vdd*0.945} 4.750u {vdd*0.950} 4.775u {vdd*0.955}
+ 4.800u {vdd*0.960} 4.825u {vdd*0.965} 4.850u {vdd*0.970} 4.875u {vdd*0.975} 4.900u {vdd*0.980} 4.925u {vdd*0.985}
+ 4.950u {vdd*0.990} 4.975u {vdd*0.995} 5.000u {vdd*1.000})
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
+  d_bs_i d_bs_t d_chop] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/lr_control.vvp"]

* logic outputs onto the analog core's drivers
Aout [d_phi1 d_phi2 d_az d_int_reset d_sum_reset d_sum_v2 d_cmp_clk d_sel_p d_sel_n d_sel_da d_sel_db d_sel_ea d_sel_eb d_sel_gnd
+  d_t4_a d_t4_b d_t5_a d_t5_b d_t5_gnd d_to_a0 d_to_a1 d_to_a2 d_to_a3 d_to_a4 d_to_a5 d_to_a6 d_to_a7 d_to_a8]
+ [phi1 phi2 az int_reset sum_reset sum_v2 cmp_clk sel_p sel_n sel_da sel_db sel_ea sel_eb sel_gnd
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
Xtop vdd 0 sense_p sense_n phi1 phi2 az int_reset sum_reset sum_v2 cmp_clk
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
