* lr_adc_t temperature modulator
.subckt lr_adc_t vdd vss vbp vbn vsum vmid vbe_lo vbe_hi t4_hi t4_lo t5_be t5_gnd
+ phi1 phi2 int_reset sum_reset sum_v2 cmp_clk cmp int1 int2

* complements
Xphi1 phi1b phi1 vdd vss sg13g2_inv_1
Xreset int_resetb int_reset vdd vss sg13g2_inv_1
X4hi t4_hib t4_hi vdd vss sg13g2_inv_1
X4lo t4_lob t4_lo vdd vss sg13g2_inv_1
X5be t5_beb t5_be vdd vss sg13g2_inv_1
X5gnd t5_gndb t5_gnd vdd vss sg13g2_inv_1

* C_S4, ten units of 100 fF
XC4u0 summing bottom4 cap_cmim w=8.165u l=8.165u
XC4u1 summing bottom4 cap_cmim w=8.165u l=8.165u
XC4u2 summing bottom4 cap_cmim w=8.165u l=8.165u
XC4u3 summing bottom4 cap_cmim w=8.165u l=8.165u
XC4u4 summing bottom4 cap_cmim w=8.165u l=8.165u
XC4u5 summing bottom4 cap_cmim w=8.165u l=8.165u
XC4u6 summing bottom4 cap_cmim w=8.165u l=8.165u
XC4u7 summing bottom4 cap_cmim w=8.165u l=8.165u
XC4u8 summing bottom4 cap_cmim w=8.165u l=8.165u
XC4u9 summing bottom4 cap_cmim w=8.165u l=8.165u

* C_S5, one unit
XC5u0 summing bottom5 cap_cmim w=8.165u l=8.165u

* reference switches
X4swhi bottom4 vbe_hi t4_hi t4_hib vdd vss lr_tgate
X4swlo bottom4 vbe_lo t4_lo t4_lob vdd vss lr_tgate
X5swbe bottom5 vbe_lo t5_be t5_beb vdd vss lr_tgate
X5swgnd bottom5 vss t5_gnd t5_gndb vdd vss lr_tgate
XCw4 bottom4 vss cparasitic c=10f
XCw5 bottom5 vss cparasitic c=5f
XCws summing vss cparasitic c=10f

* int1, 1 pF so that a packet moves it about 50 mV
Xint1 vdd vss vbp vbn vsum vmid summing int1 phi1 phi1b int_reset int_resetb lr_integrator cint=1p nb=2

* int2, adder, comparator
Xback vdd vss vbp vbn vsum vmid int1 phi1 phi2 int_reset sum_reset sum_v2 cmp_clk cmp int2 lr_backend
.ends lr_adc_t
