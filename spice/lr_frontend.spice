* lr_frontend current input and first integrator
.subckt lr_frontend vdd vss vbp vbn vsum vmid sense_p sense_n diode_a diode_b
+ sel_p sel_n sel_da sel_dab sel_db sel_dbb sel_ea sel_eab sel_eb sel_ebb sel_gnd hold holdb closed open rst rstb out

* input switches
* Thick-oxide devices at minimum L, off with their gates at vss while the taps sit up to 15 mV below it.
* W=4u gives about 1.2 kOhm at slow_cold (C_S1 in 20 ns). R_on/R_off does not depend on W.
XSP cs1_bot sel_p sense_p vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSN cs1_bot sel_n sense_n vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* C_S1, 56 units
XC1_01 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_02 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_03 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_04 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_05 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_06 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_07 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_08 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_09 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_10 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_11 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_12 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_13 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_14 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_15 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_16 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_17 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_18 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_19 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_20 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_21 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_22 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_23 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_24 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_25 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_26 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_27 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_28 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_29 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_30 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_31 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_32 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_33 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_34 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_35 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_36 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_37 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_38 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_39 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_40 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_41 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_42 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_43 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_44 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_45 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_46 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_47 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_48 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_49 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_50 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_51 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_52 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_53 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_54 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_55 sum cs1_bot cap_cmim w=14.14u l=14.14u
XC1_56 sum cs1_bot cap_cmim w=14.14u l=14.14u

* C_S2, 10 units
XC2_01 sum cs2_bot cap_cmim w=14.14u l=14.14u
XC2_02 sum cs2_bot cap_cmim w=14.14u l=14.14u
XC2_03 sum cs2_bot cap_cmim w=14.14u l=14.14u
XC2_04 sum cs2_bot cap_cmim w=14.14u l=14.14u
XC2_05 sum cs2_bot cap_cmim w=14.14u l=14.14u
XC2_06 sum cs2_bot cap_cmim w=14.14u l=14.14u
XC2_07 sum cs2_bot cap_cmim w=14.14u l=14.14u
XC2_08 sum cs2_bot cap_cmim w=14.14u l=14.14u
XC2_09 sum cs2_bot cap_cmim w=14.14u l=14.14u
XC2_10 sum cs2_bot cap_cmim w=14.14u l=14.14u

* C_S3, 1 unit
XC3_01 sum cs3_bot cap_cmim w=14.14u l=14.14u

* C_S2 to either diode
* The diodes are sampled directly, so these gates are the Kelvin taps and carry no DC current.
* Four units wide, because one is about 80 kOhm near 0.6 V at slow_cold and C_S2 is 3 pF.
XTda cs2_bot diode_a sel_da sel_dab vdd vss lr_tgate mult=4
XTdb cs2_bot diode_b sel_db sel_dbb vdd vss lr_tgate mult=4

* C_S3 to the low diode or vss
XTea cs3_bot diode_a sel_ea sel_eab vdd vss lr_tgate
XTeb cs3_bot diode_b sel_eb sel_ebb vdd vss lr_tgate
* an NMOS alone passes vss with full drive, 300 fF settles in a few ns
XSgnd cs3_bot sel_gnd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* first integrator
Xint vdd vss vbp vbn vsum vmid sum out hold holdb closed open rst rstb lr_integrator cint=6p nb=8
.ends lr_frontend
