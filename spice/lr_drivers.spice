* lr_drivers switch-gate drivers from the control logic
.subckt lr_drivers vdd vss phi1 phi2 int_reset sum_reset sum_v2 cmp_clk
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
Xphases vdd vss phi1_d hold_d holdb_d closed_d open_d lr_phases

* bottom-plate enable
* Each select is gated by the phases after the summing-node switches and int2's sampling switch, so the
* bottom plates open after them by construction. The logic holds every select over the following gap slot,
* so that the enable alone ends each packet and the DEM swap can change a select only while it is gated off.
* nand2_2 of the complements, one stage ahead of hold_d and phi2_d, so that the DEM selects behind their delay
* cells still move after the plates have opened at slow_cold; nand2_2 because it drives all twelve selects
Xplates plates holdb_d phi2b_d vdd vss sg13g2_nand2_2

* current modulator packets
* sel_p and sel_n drive the hv input switch gates, hence nand2_2 and inv_4. sel_da and sel_db drive the
* four-unit gates of C_S2 and take the same pair, because they open last, just before the DEM selects move.
* Every other select drives one gate pair, hence nand2_1 for its complement and inv_2 for the true select.
Xc_sel_p sel_pb_d sel_p plates vdd vss sg13g2_nand2_2
Xd_sel_p sel_p_d sel_pb_d vdd vss sg13g2_inv_4
Xc_sel_n sel_nb_d sel_n plates vdd vss sg13g2_nand2_2
Xd_sel_n sel_n_d sel_nb_d vdd vss sg13g2_inv_4
Xc_sel_da sel_dab_d sel_da plates vdd vss sg13g2_nand2_2
Xd_sel_da sel_da_d sel_dab_d vdd vss sg13g2_inv_4
Xc_sel_db sel_dbb_d sel_db plates vdd vss sg13g2_nand2_2
Xd_sel_db sel_db_d sel_dbb_d vdd vss sg13g2_inv_4
Xc_sel_ea sel_eab_d sel_ea plates vdd vss sg13g2_nand2_1
Xd_sel_ea sel_ea_d sel_eab_d vdd vss sg13g2_inv_2
Xc_sel_eb sel_ebb_d sel_eb plates vdd vss sg13g2_nand2_1
Xd_sel_eb sel_eb_d sel_ebb_d vdd vss sg13g2_inv_2
Xc_sel_gnd sel_gndb_d sel_gnd plates vdd vss sg13g2_nand2_1
Xd_sel_gnd sel_gnd_d sel_gndb_d vdd vss sg13g2_inv_1

* temperature modulator packets
Xc_t4_a t4_ab_d t4_a plates vdd vss sg13g2_nand2_1
Xd_t4_a t4_a_d t4_ab_d vdd vss sg13g2_inv_2
Xc_t4_b t4_bb_d t4_b plates vdd vss sg13g2_nand2_1
Xd_t4_b t4_b_d t4_bb_d vdd vss sg13g2_inv_2
Xc_t5_a t5_ab_d t5_a plates vdd vss sg13g2_nand2_1
Xd_t5_a t5_a_d t5_ab_d vdd vss sg13g2_inv_2
Xc_t5_b t5_bb_d t5_b plates vdd vss sg13g2_nand2_1
Xd_t5_b t5_b_d t5_bb_d vdd vss sg13g2_inv_2
Xc_t5_gnd t5_gndb_d t5_gnd plates vdd vss sg13g2_nand2_1
Xd_t5_gnd t5_gnd_d t5_gndb_d vdd vss sg13g2_inv_1

* DEM selects
* Delay cells, so that the unit currents move only after every reference switch has opened at the end of phi2,
* which takes four stages from phi2 through the enable.
* Each drives one inverter in lr_core, so the cell's own output stage is enough.
Xd_to_a0 to_a0_d to_a0 vdd vss sg13g2_dlygate4sd3_1
Xd_to_a1 to_a1_d to_a1 vdd vss sg13g2_dlygate4sd3_1
Xd_to_a2 to_a2_d to_a2 vdd vss sg13g2_dlygate4sd3_1
Xd_to_a3 to_a3_d to_a3 vdd vss sg13g2_dlygate4sd3_1
Xd_to_a4 to_a4_d to_a4 vdd vss sg13g2_dlygate4sd3_1
Xd_to_a5 to_a5_d to_a5 vdd vss sg13g2_dlygate4sd3_1
Xd_to_a6 to_a6_d to_a6 vdd vss sg13g2_dlygate4sd3_1
Xd_to_a7 to_a7_d to_a7 vdd vss sg13g2_dlygate4sd3_1
Xd_to_a8 to_a8_d to_a8 vdd vss sg13g2_dlygate4sd3_1
.ends lr_drivers
