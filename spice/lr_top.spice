* lr_top analog core of lector-rail
.subckt lr_top vdd vss sense_p sense_n phi1 phi2 int_reset sum_reset sum_v2 cmp_clk
+ sel_p sel_n sel_dhi sel_dlo sel_be sel_gnd t4_hi t4_lo t5_be t5_gnd
+ to_a0 to_a1 to_a2 to_a3 to_a4 to_a5 to_a6 to_a7 to_a8 dem_swap cmp_i cmp_t vbe_lo vbe_hi vmid int1_i int2_i int1_t int2_t

* supply decoupling
* 20 pF of MIM takes the drivers' edge currents, which the package resistance would otherwise turn
* into supply steps on the bias and the unit sources
XCdecap vdd vss cap_cmim w=115.5u l=115.5u

* bias and reference
Xbias vdd vss vbp vbn vsum vmid lr_bias
Xcore vdd vss vbp to_a0_d to_a1_d to_a2_d to_a3_d to_a4_d to_a5_d to_a6_d to_a7_d to_a8_d dem_swap_d vbe_lo vbe_hi lr_core

* drivers
Xdrive vdd vss phi1 phi2 int_reset sum_reset sum_v2 cmp_clk sel_p sel_n sel_dhi sel_dlo sel_be sel_gnd t4_hi t4_lo t5_be t5_gnd to_a0 to_a1 to_a2 to_a3 to_a4 to_a5 to_a6 to_a7 to_a8 dem_swap
+ phi1_d phi2_d int_reset_d sum_reset_d sum_v2_d cmp_clk_d sel_p_d sel_n_d sel_dhi_d sel_dlo_d sel_be_d sel_gnd_d t4_hi_d t4_lo_d t5_be_d t5_gnd_d to_a0_d to_a1_d to_a2_d to_a3_d to_a4_d to_a5_d to_a6_d to_a7_d to_a8_d dem_swap_d lr_drivers

* current modulator
Xadci vdd vss vbp vbn vsum vmid sense_p sense_n vbe_lo vbe_hi sel_p_d sel_n_d sel_dhi_d sel_dlo_d sel_be_d sel_gnd_d
+ phi1_d phi2_d int_reset_d sum_reset_d sum_v2_d cmp_clk_d cmp_i int1_i int2_i lr_adc_i

* temperature modulator
Xadct vdd vss vbp vbn vsum vmid vbe_lo vbe_hi t4_hi_d t4_lo_d t5_be_d t5_gnd_d
+ phi1_d phi2_d int_reset_d sum_reset_d sum_v2_d cmp_clk_d cmp_t int1_t int2_t lr_adc_t
.ends lr_top
