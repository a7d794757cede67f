* lr_adc_t temperature modulator
.subckt lr_adc_t vdd vss vbp vbn vsum vmid diode_a diode_b t4_a t4_ab t4_b t4_bb t5_a t5_ab t5_b t5_bb t5_gnd
+ phi1 phi1b phi2 phi2b hold holdb closed open rst rstb sum_reset sum_resetb sum_v2 sum_v2b cmp_clk cmp int1 int2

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
* the diodes are sampled directly, and the logic folds the DEM swap into the selects
* one unit gate each: C_S4 (1 pF) through about 80 kOhm at slow_cold still gets some 12 time constants in a slot
X4swa bottom4 diode_a t4_a t4_ab vdd vss lr_tgate
X4swb bottom4 diode_b t4_b t4_bb vdd vss lr_tgate
X5swa bottom5 diode_a t5_a t5_ab vdd vss lr_tgate
X5swb bottom5 diode_b t5_b t5_bb vdd vss lr_tgate
* an NMOS alone passes vss with full drive
X5gnd bottom5 t5_gnd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCw4 bottom4 vss cparasitic c=10f
XCw5 bottom5 vss cparasitic c=5f
XCws summing vss cparasitic c=10f

* int1, 1 pF so that a packet moves it about 50 mV
Xint1 vdd vss vbp vbn vsum vmid summing int1 hold holdb closed open rst rstb lr_integrator cint=1p nb=2
* estimated wire load of int1's plate, placed on the output that the closed output switch joins it to
XCw1p int1 vss cparasitic c=2f

* int2, adder, comparator
Xback vdd vss vbp vbn vsum vmid int1 phi1 phi1b phi2 phi2b hold holdb closed open rst rstb
+ sum_reset sum_resetb sum_v2 sum_v2b cmp_clk cmp int2 lr_backend
.ends lr_adc_t
