* lr_adc_i current modulator
.subckt lr_adc_i vdd vss vbp vbn vsum vmid sense_p sense_n vbe_lo vbe_hi sel_p sel_n sel_dhi sel_dlo sel_be sel_gnd
+ phi1 phi2 int_reset sum_reset sum_v2 cmp_clk cmp int1 int2

* complements for int1
Xphi1 phi1b phi1 vdd vss sg13g2_inv_1
Xreset int_resetb int_reset vdd vss sg13g2_inv_1

* int1 and its input network
Xfront vdd vss vbp vbn vsum vmid sense_p sense_n vbe_lo vbe_hi sel_p sel_n sel_dhi sel_dlo sel_be sel_gnd
+ phi1 phi1b int_reset int_resetb int1 lr_frontend

* int2, adder, comparator
Xback vdd vss vbp vbn vsum vmid int1 phi1 phi2 int_reset sum_reset sum_v2 cmp_clk cmp int2 lr_backend
.ends lr_adc_i
