lector-rail switch leakage of the drawn front end alone at -36 A
* After eight warm-up cycles, int1 integrates 64 cycles in each chop state from reset, with the reference
* packets of an ideal second-order loop at -36 A and 125 C, so that int1 stays near its level as it does in a
* conversion. lr_frontend is the only project cell here.

.param shunt_amps=-36
.param t_reset=12u

* levels and diodes at fast_hot
* The levels are ideal sources here, so that the row judges the block's own switches and not the settling of
* the shared levels. The values are those of lr_bias and lr_core at 150 us in `signoff sim
* signoff/lector_rail.toml bias --corner fast_hot` (schematic). vbp, vbn and the diode resistances come from a
* copy of that deck that also prints vbp and vbn and steps 10 nA into each diode, in DEM state 0 (unit 0 into
* diode A, the other eight into diode B). They hold at fast_hot only.
.param vsg_bp=0.49333
.param v_bn=0.31591
.param v_sum=0.25022
.param v_mid=0.73404
.param v_diode_a=0.30737
.param r_diode_a=28.94k
.param v_diode_b=0.38159
.param r_diode_b=3.629k

* supply through its package resistance, with lr_top's decoupling
Vsupply supply 0 pwl(0 0 5u {vdd})
Rsupply supply vdd 0.5
XCdecap vdd 0 cap_cmim w=115.5u l=115.5u

* bias levels
* vbp follows vdd, as the PMOS diode of lr_bias makes it.
Vbp vdd vbp {vsg_bp}
Vbn vbn 0 {v_bn}
Vsum vsum 0 {v_sum}
Vmid vmid 0 {v_mid}

* diodes through their small-signal resistance
Vdiode_a diode_a_level 0 {v_diode_a}
Rdiode_a diode_a_level diode_a {r_diode_a}
Vdiode_b diode_b_level 0 {v_diode_b}
Rdiode_b diode_b_level diode_b {r_diode_b}

* shunt in the ground return with its Kelvin taps
* The load current leaves the shunt's high end, so sense_p sits below vss at -36 A.
Iload 0 shunt_hi {shunt_amps}
Rshunt shunt_hi 0 260u tc1=3.9e-3
Rtap_p shunt_hi tap_p 50m
Ltap_p tap_p sense_p 1n
Rtap_n 0 tap_n 50m
Ltap_n tap_n sense_n 1n

* bond pads
* Each tap lands on a pad of 150 fF whose return through the substrate is about 100 Ohm, as in the convert
* bench, so that every bench sees the same input network.
Cpad_p sense_p sub_p 150f
Rsub_p sub_p 0 100
Cpad_n sense_n sub_n 150f
Rsub_n sub_n 0 100

* 500 kHz clock and reset from the board
Vclock clock_src 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
Rclock clock_src clock 50
Vreset reset_src 0 pwl(0 0 {t_reset} 0 {t_reset+10n} {vdd})
Rreset reset_src reset_n 50

* sequence of both chop states
Ain [clock reset_n] [d_clock d_reset] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
Asequence [d_clock d_reset]
+ [d_phi1 d_phi2 d_az d_int_reset d_sel_p d_sel_n d_sel_da d_sel_db d_sel_ea d_sel_gnd d_decision d_chop] sequence
.model sequence d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/lr_leakage_sequence.vvp"]
Aout [d_phi1 d_phi2 d_az d_int_reset d_sel_p d_sel_n d_sel_da d_sel_db d_sel_ea d_sel_gnd]
+ [phi1 phi2 az int_reset sel_p sel_n sel_da sel_db sel_ea sel_gnd] to_drivers
.model to_drivers dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Aseen [d_phi1 d_decision d_chop] [seen_phi1 seen_decision seen_chop] to_record
.model to_record dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* drivers, the cells of lr_drivers that the front end and its load use
Xc_phi1 phi1b_d phi1 vdd 0 sg13g2_inv_2
Xd_phi1 phi1_d phi1b_d vdd 0 sg13g2_inv_4
Xc_phi2 phi2b_d phi2 vdd 0 sg13g2_inv_2
Xd_phi2 phi2_d phi2b_d vdd 0 sg13g2_inv_4
Xc_rst rstb_d int_reset vdd 0 sg13g2_inv_2
Xd_rst rst_d rstb_d vdd 0 sg13g2_inv_4
Xd_sel_p sel_p_d sel_p vdd 0 sg13g2_buf_4
Xd_sel_n sel_n_d sel_n vdd 0 sg13g2_buf_4
Xc_sel_da sel_dab_d sel_da vdd 0 sg13g2_inv_1
Xd_sel_da sel_da_d sel_dab_d vdd 0 sg13g2_inv_2
Xc_sel_db sel_dbb_d sel_db vdd 0 sg13g2_inv_1
Xd_sel_db sel_db_d sel_dbb_d vdd 0 sg13g2_inv_2
Xc_sel_ea sel_eab_d sel_ea vdd 0 sg13g2_inv_1
Xd_sel_ea sel_ea_d sel_eab_d vdd 0 sg13g2_inv_2
Xd_sel_gnd sel_gnd_d sel_gnd vdd 0 sg13g2_buf_1

* integrator phases, the kit cells of lr_phases
* They keep the product's edge order: auto-zero spans slots 3 and 0 and opens on az's fall, and the output
* switch closes only after the delayed copy has fallen too, and opens on az's rise at the end of phi2.
Xd_az az_d az vdd 0 sg13g2_buf_1
Xdelay az_late az_d vdd 0 sg13g2_dlygate4sd3_1
Xnand holdb_d az_d az_late vdd 0 sg13g2_nand2_2
Xhold hold_d holdb_d vdd 0 sg13g2_inv_4
Xnor closed_d az_d az_late vdd 0 sg13g2_nor2_2
Xopen open_d closed_d vdd 0 sg13g2_inv_4

* front end
* C_S3 never reaches diode B in this DEM state, so its gate is held off at the rails.
Xfe vdd 0 vbp vbn vsum vmid sense_p sense_n diode_a diode_b
+ sel_p_d sel_n_d sel_da_d sel_dab_d sel_db_d sel_dbb_d sel_ea_d sel_eab_d 0 vdd sel_gnd_d
+ hold_d holdb_d closed_d open_d rst_d rstb_d int1 lr_frontend

* next stage, int2's sampling capacitor and its switches from kit devices
* Its far plate sits on vsum, where int2's auto-zero holds it in phi1 and near which its virtual ground
* stays in phi2. Each switch is one lr_tgate unit.
XCin2 vsum bottom2 cap_cmim w=8.165u l=8.165u
XNin2mid bottom2 phi1_d vmid 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPin2mid bottom2 phi1b_d vmid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNin2v1 bottom2 phi2_d int1 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPin2v1 bottom2 phi2b_d int1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* settings of the offset bench
.options method=gear xtrtol=7 chgtol=1e-13
.control
save v(seen_phi1) v(seen_chop) v(int1) v(vmid) v(xfe.sum) v(xfe.xint.plate) v(xfe.cs1_bot) v(sense_p) v(sense_n) v(xfe.cs2_bot) v(xfe.cs3_bot) v(xfe.xint.reset)
tran 50n 565.5u 0 1u uic
linearize v(seen_phi1) v(seen_chop) v(int1) v(vmid) v(xfe.sum) v(xfe.xint.plate) v(xfe.cs1_bot) v(sense_p) v(sense_n) v(xfe.cs2_bot) v(xfe.cs3_bot) v(xfe.xint.reset)
wrdata leakage.txt v(seen_phi1) v(seen_chop) v(int1) v(vmid) v(xfe.sum) v(xfe.xint.plate) v(xfe.cs1_bot) v(sense_p) v(sense_n) v(xfe.cs2_bot) v(xfe.cs3_bot) v(xfe.xint.reset)
.endc
.end
