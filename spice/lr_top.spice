* lr_top analog core of lector-rail
.subckt lr_top vdd vss sense_p sense_n phi1 phi2 az int_reset sum_reset sum_v2 cmp_clk
+ sel_p sel_n sel_da sel_db sel_ea sel_eb sel_gnd t4_a t4_b t5_a t5_b t5_gnd
+ to_a0 to_a1 to_a2 to_a3 to_a4 to_a5 to_a6 to_a7 to_a8 cmp_i cmp_t diode_a diode_b vmid int1_i int2_i int1_t int2_t

* supply decoupling
* 20 pF of MIM takes the drivers' edge currents, which the package resistance would otherwise turn
* into supply steps on the bias and the unit sources
XCdecap vdd vss cap_cmim w=115.5u l=115.5u

* bias and reference
Xbias vdd vss vbp vbn vsum vmid lr_bias
Xcore vdd vss vbp to_a0_d to_a1_d to_a2_d to_a3_d to_a4_d to_a5_d to_a6_d to_a7_d to_a8_d diode_a diode_b lr_core

* drivers
Xdrive vdd vss phi1 phi2 az int_reset sum_reset sum_v2 cmp_clk
+ sel_p sel_n sel_da sel_db sel_ea sel_eb sel_gnd t4_a t4_b t5_a t5_b t5_gnd
+ to_a0 to_a1 to_a2 to_a3 to_a4 to_a5 to_a6 to_a7 to_a8
+ phi1_d phi1b_d phi2_d phi2b_d hold_d holdb_d closed_d open_d rst_d rstb_d
+ sum_reset_d sum_resetb_d sum_v2_d sum_v2b_d cmp_clk_d
+ sel_p_d sel_n_d sel_da_d sel_dab_d sel_db_d sel_dbb_d sel_ea_d sel_eab_d sel_eb_d sel_ebb_d sel_gnd_d
+ t4_a_d t4_ab_d t4_b_d t4_bb_d t5_a_d t5_ab_d t5_b_d t5_bb_d t5_gnd_d
+ to_a0_d to_a1_d to_a2_d to_a3_d to_a4_d to_a5_d to_a6_d to_a7_d to_a8_d lr_drivers

* current modulator
Xadci vdd vss vbp vbn vsum vmid sense_p sense_n diode_a diode_b
+ sel_p_d sel_n_d sel_da_d sel_dab_d sel_db_d sel_dbb_d sel_ea_d sel_eab_d sel_eb_d sel_ebb_d sel_gnd_d
+ phi1_d phi1b_d phi2_d phi2b_d hold_d holdb_d closed_d open_d rst_d rstb_d
+ sum_reset_d sum_resetb_d sum_v2_d sum_v2b_d cmp_clk_d cmp_i int1_i int2_i lr_adc_i

* temperature modulator
Xadct vdd vss vbp vbn vsum vmid diode_a diode_b
+ t4_a_d t4_ab_d t4_b_d t4_bb_d t5_a_d t5_ab_d t5_b_d t5_bb_d t5_gnd_d
+ phi1_d phi1b_d phi2_d phi2b_d hold_d holdb_d closed_d open_d rst_d rstb_d
+ sum_reset_d sum_resetb_d sum_v2_d sum_v2b_d cmp_clk_d cmp_t int1_t int2_t lr_adc_t
.ends lr_top
