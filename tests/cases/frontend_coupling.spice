* lr_frontend coupling snippet, written for tests/test_coupling.py
.subckt lr_frontend vdd vss sel_p sel_n sel_da sel_dab sel_db sel_dbb sel_ea sel_eab sel_eb sel_ebb
+ sel_gnd hold holdb closed open rst rstb out
X0 xint_xamp_pgate sum cap_cmim l=14.14u w=14.14u
X1 xint_xamp_ngate sum cap_cmim l=14.14u w=14.14u
X2 xint_xamp_nref xint_xamp_nref vss vss sg13_lv_nmos w=4u l=1u
Cw0 out xint_xamp_pgate 3.0e-16
Cw1 xint_xamp_pgate out 1.0e-16
Cw2 hold xint_xamp_nref 0.12f
Cw3 sel_p xint_xamp_pgate 2.5e-17
Cw4 sel_n xint_xamp_pgate 1.0e-17
Cw5 sum sel_da 5.0e-17
Cw6 xint_xamp_ngate vss 4.0e-14
C0 out vss 1.2e-15
