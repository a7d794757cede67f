* lr_drivers switch-gate drivers from the control logic
.subckt lr_drivers vdd vss phi1 phi2 az int_reset sum_reset sum_v2 cmp_clk
+ sel_p sel_n sel_da sel_db sel_ea sel_eb sel_gnd t4_a t4_b t5_a t5_b t5_gnd
+ to_a0 to_a1 to_a2 to_a3 to_a4 to_a5 to_a6 to_a7 to_a8
+ phi1_d phi1b_d phi2_d phi2b_d hold_d holdb_d closed_d open_d rst_d rstb_d
+ sum_reset_d sum_resetb_d sum_v2_d sum_v2b_d cmp_clk_d
+ sel_p_d sel_n_d sel_da_d sel_dab_d sel_db_d sel_dbb_d sel_ea_d sel_eab_d sel_eb_d sel_ebb_d sel_gnd_d
+ t4_a_d t4_ab_d t4_b_d t4_bb_d t5_a_d t5_ab_d t5_b_d t5_bb_d t5_gnd_d
+ to_a0_d to_a1_d to_a2_d to_a3_d to_a4_d to_a5_d to_a6_d to_a7_d to_a8_d

* shared phases with their complements
* The complement comes one inverter earlier than the true phase, which every transmission gate tolerates.
* inv_4 for each true phase and inv_2 for its complement, because each drives the switches of both modulators
Xc_phi1 phi1b_d phi1 vdd vss sg13g2_inv_2
Xd_phi1 phi1_d phi1b_d vdd vss sg13g2_inv_4
Xc_phi2 phi2b_d phi2 vdd vss sg13g2_inv_2
Xd_phi2 phi2_d phi2b_d vdd vss sg13g2_inv_4
Xc_rst rstb_d int_reset vdd vss sg13g2_inv_2
Xd_rst rst_d rstb_d vdd vss sg13g2_inv_4
Xc_sum sum_resetb_d sum_reset vdd vss sg13g2_inv_2
Xd_sum sum_reset_d sum_resetb_d vdd vss sg13g2_inv_4
Xc_sumv2 sum_v2b_d sum_v2 vdd vss sg13g2_inv_2
Xd_sumv2 sum_v2_d sum_v2b_d vdd vss sg13g2_inv_4
Xd_cmp cmp_clk_d cmp_clk vdd vss sg13g2_buf_4

* integrator phases, shared by all four integrators
* az spans slots 3 and 0, so the output switches open at the end of phi2, before the next cycle's plates move
* (design review R37); buf_1, because it drives only the three gate inputs of lr_phases
Xd_az az_d az vdd vss sg13g2_buf_1
Xphases vdd vss az_d hold_d holdb_d closed_d open_d lr_phases

* current modulator packets
* sel_p and sel_n drive the hv input switch gates, hence buf_4; each reference select drives one gate pair of
* at most four units, hence inv_2 and an inv_1 for its complement
Xd_sel_p sel_p_d sel_p vdd vss sg13g2_buf_4
Xd_sel_n sel_n_d sel_n vdd vss sg13g2_buf_4
Xc_sel_da sel_dab_d sel_da vdd vss sg13g2_inv_1
Xd_sel_da sel_da_d sel_dab_d vdd vss sg13g2_inv_2
Xc_sel_db sel_dbb_d sel_db vdd vss sg13g2_inv_1
Xd_sel_db sel_db_d sel_dbb_d vdd vss sg13g2_inv_2
Xc_sel_ea sel_eab_d sel_ea vdd vss sg13g2_inv_1
Xd_sel_ea sel_ea_d sel_eab_d vdd vss sg13g2_inv_2
Xc_sel_eb sel_ebb_d sel_eb vdd vss sg13g2_inv_1
Xd_sel_eb sel_eb_d sel_ebb_d vdd vss sg13g2_inv_2
Xd_sel_gnd sel_gnd_d sel_gnd vdd vss sg13g2_buf_1

* temperature modulator packets
Xc_t4_a t4_ab_d t4_a vdd vss sg13g2_inv_1
Xd_t4_a t4_a_d t4_ab_d vdd vss sg13g2_inv_2
Xc_t4_b t4_bb_d t4_b vdd vss sg13g2_inv_1
Xd_t4_b t4_b_d t4_bb_d vdd vss sg13g2_inv_2
Xc_t5_a t5_ab_d t5_a vdd vss sg13g2_inv_1
Xd_t5_a t5_a_d t5_ab_d vdd vss sg13g2_inv_2
Xc_t5_b t5_bb_d t5_b vdd vss sg13g2_inv_1
Xd_t5_b t5_b_d t5_bb_d vdd vss sg13g2_inv_2
Xd_t5_gnd t5_gnd_d t5_gnd vdd vss sg13g2_buf_1

* DEM selects
* Each select reaches the core through an RC of about 1 ns after its buffer, so that the unit currents move
* only after every reference switch has opened at the end of phi2, at every corner. The kit delay cells did the
* same with 72 MOS evaluated at every time point of a conversion.
* buf_1, because each drives only its RC
Xd_to_a0 to_a0_b to_a0 vdd vss sg13g2_buf_1
* 77 squares of rppd, 20 kOhm
XR_to_a0 to_a0_b to_a0_d vss rppd w=0.5u l=38.5u
* 50 fF
XC_to_a0 to_a0_d vss cap_cmim w=5.77u l=5.77u
Xd_to_a1 to_a1_b to_a1 vdd vss sg13g2_buf_1
XR_to_a1 to_a1_b to_a1_d vss rppd w=0.5u l=38.5u
XC_to_a1 to_a1_d vss cap_cmim w=5.77u l=5.77u
Xd_to_a2 to_a2_b to_a2 vdd vss sg13g2_buf_1
XR_to_a2 to_a2_b to_a2_d vss rppd w=0.5u l=38.5u
XC_to_a2 to_a2_d vss cap_cmim w=5.77u l=5.77u
Xd_to_a3 to_a3_b to_a3 vdd vss sg13g2_buf_1
XR_to_a3 to_a3_b to_a3_d vss rppd w=0.5u l=38.5u
XC_to_a3 to_a3_d vss cap_cmim w=5.77u l=5.77u
Xd_to_a4 to_a4_b to_a4 vdd vss sg13g2_buf_1
XR_to_a4 to_a4_b to_a4_d vss rppd w=0.5u l=38.5u
XC_to_a4 to_a4_d vss cap_cmim w=5.77u l=5.77u
Xd_to_a5 to_a5_b to_a5 vdd vss sg13g2_buf_1
XR_to_a5 to_a5_b to_a5_d vss rppd w=0.5u l=38.5u
XC_to_a5 to_a5_d vss cap_cmim w=5.77u l=5.77u
Xd_to_a6 to_a6_b to_a6 vdd vss sg13g2_buf_1
XR_to_a6 to_a6_b to_a6_d vss rppd w=0.5u l=38.5u
XC_to_a6 to_a6_d vss cap_cmim w=5.77u l=5.77u
Xd_to_a7 to_a7_b to_a7 vdd vss sg13g2_buf_1
XR_to_a7 to_a7_b to_a7_d vss rppd w=0.5u l=38.5u
XC_to_a7 to_a7_d vss cap_cmim w=5.77u l=5.77u
Xd_to_a8 to_a8_b to_a8 vdd vss sg13g2_buf_1
XR_to_a8 to_a8_b to_a8_d vss rppd w=0.5u l=38.5u
XC_to_a8 to_a8_d vss cap_cmim w=5.77u l=5.77u
.ends lr_drivers
