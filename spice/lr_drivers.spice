* lr_drivers switch-gate drivers from the control logic
.subckt lr_drivers vdd vss phi1 phi2 int_reset sum_reset sum_v2 cmp_clk sel_p sel_n sel_dhi sel_dlo sel_be sel_gnd t4_hi t4_lo t5_be t5_gnd to_a0 to_a1 to_a2 to_a3 to_a4 to_a5 to_a6 to_a7 to_a8 dem_swap
+ phi1_d phi2_d int_reset_d sum_reset_d sum_v2_d cmp_clk_d sel_p_d sel_n_d sel_dhi_d sel_dlo_d sel_be_d sel_gnd_d t4_hi_d t4_lo_d t5_be_d t5_gnd_d to_a0_d to_a1_d to_a2_d to_a3_d to_a4_d to_a5_d to_a6_d to_a7_d to_a8_d dem_swap_d

* shared phase drivers
Xd_phi1 phi1_d phi1 vdd vss sg13g2_buf_4
Xd_phi2 phi2_d phi2 vdd vss sg13g2_buf_4
Xd_int_reset int_reset_d int_reset vdd vss sg13g2_buf_4
Xd_sum_reset sum_reset_d sum_reset vdd vss sg13g2_buf_4
Xd_sum_v2 sum_v2_d sum_v2 vdd vss sg13g2_buf_4
Xd_cmp_clk cmp_clk_d cmp_clk vdd vss sg13g2_buf_4

* current modulator packet drivers
* sel_p and sel_n drive the 56-unit input switch gates, hence the stronger buffers
Xd_sel_p sel_p_d sel_p vdd vss sg13g2_buf_4
Xd_sel_n sel_n_d sel_n vdd vss sg13g2_buf_4
Xd_sel_dhi sel_dhi_d sel_dhi vdd vss sg13g2_buf_1
Xd_sel_dlo sel_dlo_d sel_dlo vdd vss sg13g2_buf_1
Xd_sel_be sel_be_d sel_be vdd vss sg13g2_buf_1
Xd_sel_gnd sel_gnd_d sel_gnd vdd vss sg13g2_buf_1

* temperature modulator packet drivers
Xd_t4_hi t4_hi_d t4_hi vdd vss sg13g2_buf_1
Xd_t4_lo t4_lo_d t4_lo vdd vss sg13g2_buf_1
Xd_t5_be t5_be_d t5_be vdd vss sg13g2_buf_1
Xd_t5_gnd t5_gnd_d t5_gnd vdd vss sg13g2_buf_1

* DEM drivers
Xd_to_a0 to_a0_d to_a0 vdd vss sg13g2_buf_1
Xd_to_a1 to_a1_d to_a1 vdd vss sg13g2_buf_1
Xd_to_a2 to_a2_d to_a2 vdd vss sg13g2_buf_1
Xd_to_a3 to_a3_d to_a3 vdd vss sg13g2_buf_1
Xd_to_a4 to_a4_d to_a4 vdd vss sg13g2_buf_1
Xd_to_a5 to_a5_d to_a5 vdd vss sg13g2_buf_1
Xd_to_a6 to_a6_d to_a6 vdd vss sg13g2_buf_1
Xd_to_a7 to_a7_d to_a7 vdd vss sg13g2_buf_1
Xd_to_a8 to_a8_d to_a8 vdd vss sg13g2_buf_1
Xd_dem_swap dem_swap_d dem_swap vdd vss sg13g2_buf_1
.ends lr_drivers
