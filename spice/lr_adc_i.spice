* lr_adc_i current modulator
.subckt lr_adc_i vdd vss vbp vbn vsum vmid sense_p sense_n diode_a diode_b
+ sel_p sel_n sel_da sel_dab sel_db sel_dbb sel_ea sel_eab sel_eb sel_ebb sel_gnd
+ phi1 phi1b phi2 phi2b hold holdb closed open rst rstb sum_reset sum_resetb sum_v2 sum_v2b cmp_clk cmp int1 int2

* int1 and its input network
Xfront vdd vss vbp vbn vsum vmid sense_p sense_n diode_a diode_b
+ sel_p sel_n sel_da sel_dab sel_db sel_dbb sel_ea sel_eab sel_eb sel_ebb sel_gnd hold holdb closed open rst rstb int1 lr_frontend

* int2, adder, comparator
Xback vdd vss vbp vbn vsum vmid int1 phi1 phi1b phi2 phi2b hold holdb closed open rst rstb
+ sum_reset sum_resetb sum_v2 sum_v2b cmp_clk cmp int2 lr_backend
.ends lr_adc_i
