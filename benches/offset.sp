lector-rail residual input offset of the front end
* The input is shorted through the taps. A lead-in of eight cycles with the reference packets + - - +, from
* which the post fits the amplifier's gain, is followed by three chop states of 64 cycles from reset without
* reference packets: one in the second chop state, so that both measured states follow a state like the other's,
* then the first and the second, which are measured. The parameters are for the known-answer runs only:
* test_uv puts a source in the sense_p line, chop_uv one that takes -chop_uv in the first chop state and
* +chop_uv in the second (it cancels after chopping and can hold int1 in its range), and load_squares hangs a
* kit resistor of that many squares from int1 to vmid, which lowers the amplifier's gain.

.param test_uv=0
.param chop_uv=0
.param load_squares=0
.param t_reset=12u

* supply through its package resistance, with lr_top's decoupling
* The ramp is given in 50 steps, so that the time step stays small while the circuit powers up: with one
* straight ramp, steps of 0.4 us were taken there, and the step after them failed at slow_cold.
Vsupply supply 0 pwl(
+ 0.0u {vdd*0.00} 0.1u {vdd*0.02} 0.2u {vdd*0.04} 0.3u {vdd*0.06} 0.4u {vdd*0.08} 0.5u {vdd*0.10} 0.6u {vdd*0.12} 0.7u {vdd*0.14}
+ 0.8u {vdd*0.16} 0.9u {vdd*0.18} 1.0u {vdd*0.20} 1.1u {vdd*0.22} 1.2u {vdd*0.24} 1.3u {vdd*0.26} 1.4u {vdd*0.28} 1.5u {vdd*0.30}
+ 1.6u {vdd*0.32} 1.7u {vdd*0.34} 1.8u {vdd*0.36} 1.9u {vdd*0.38} 2.0u {vdd*0.40} 2.1u {vdd*0.42} 2.2u {vdd*0.44} 2.3u {vdd*0.46}
+ 2.4u {vdd*0.48} 2.5u {vdd*0.50} 2.6u {vdd*0.52} 2.7u {vdd*0.54} 2.8u {vdd*0.56} 2.9u {vdd*0.58} 3.0u {vdd*0.60} 3.1u {vdd*0.62}
+ 3.2u {vdd*0.64} 3.3u {vdd*0.66} 3.4u {vdd*0.68} 3.5u {vdd*0.70} 3.6u {vdd*0.72} 3.7u {vdd*0.74} 3.8u {vdd*0.76} 3.9u {vdd*0.78}
+ 4.0u {vdd*0.80} 4.1u {vdd*0.82} 4.2u {vdd*0.84} 4.3u {vdd*0.86} 4.4u {vdd*0.88} 4.5u {vdd*0.90} 4.6u {vdd*0.92} 4.7u {vdd*0.94}
+ 4.8u {vdd*0.96} 4.9u {vdd*0.98} 5.0u {vdd*1.00})
Rsupply supply vdd 0.5
XCdecap vdd 0 cap_cmim w=115.5u l=115.5u

* shorted input through the Kelvin taps
Btest tap_p 0 v={test_uv*1u} + {chop_uv*1u}*(2*v(seen_chop)/{vdd} - 1)
Rtap_p tap_p tap_pl 50m
Ltap_p tap_pl sense_p 1n
Rtap_n 0 tap_n 50m
Ltap_n tap_n sense_n 1n

* bond pads
* Each tap lands on a pad of 150 fF whose return through the substrate is about 100 Ohm, as in the convert
* bench. The chopped residual depends on this network, so every offset figure holds for it only.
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
.model sequence d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/lr_offset_sequence.vvp"]
Aout [d_phi1 d_phi2 d_az d_int_reset d_sel_p d_sel_n d_sel_da d_sel_db d_sel_ea d_sel_gnd]
+ [phi1 phi2 az int_reset sel_p sel_n sel_da sel_db sel_ea sel_gnd] to_drivers
.model to_drivers dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Aseen [d_phi1 d_sel_db d_chop] [seen_phi1 seen_high seen_chop] to_record
.model to_record dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* drivers, the cells of lr_drivers that the front end and its load use
Xc_phi1 phi1b_d phi1 vdd 0 sg13g2_inv_2
Xd_phi1 phi1_d phi1b_d vdd 0 sg13g2_inv_4
Xc_phi2 phi2b_d phi2 vdd 0 sg13g2_inv_2
Xd_phi2 phi2_d phi2b_d vdd 0 sg13g2_inv_4
Xc_rst rstb_d int_reset vdd 0 sg13g2_inv_2
Xd_rst rst_d rstb_d vdd 0 sg13g2_inv_4
Xd_az az_d az vdd 0 sg13g2_buf_1
Xphases vdd 0 az_d hold_d holdb_d closed_d open_d lr_phases
Xd_sel_p sel_p_d sel_p vdd 0 sg13g2_buf_4
Xd_sel_n sel_n_d sel_n vdd 0 sg13g2_buf_4
Xc_sel_da sel_dab_d sel_da vdd 0 sg13g2_inv_1
Xd_sel_da sel_da_d sel_dab_d vdd 0 sg13g2_inv_2
Xc_sel_db sel_dbb_d sel_db vdd 0 sg13g2_inv_1
Xd_sel_db sel_db_d sel_dbb_d vdd 0 sg13g2_inv_2
Xc_sel_ea sel_eab_d sel_ea vdd 0 sg13g2_inv_1
Xd_sel_ea sel_ea_d sel_eab_d vdd 0 sg13g2_inv_2
Xd_sel_gnd sel_gnd_d sel_gnd vdd 0 sg13g2_buf_1

* bias and core in DEM state 0: unit 0 feeds diode A, which stays the low diode
Xbias vdd 0 vbp vbn vsum vmid lr_bias
Xcore vdd 0 vbp vdd 0 0 0 0 0 0 0 0 diode_a diode_b lr_core

* front end
* C_S3 never reaches diode B in this DEM state, so its gate is held off at the rails.
.include spice/lr_frontend.spice
Xfe vdd 0 vbp vbn vsum vmid sense_p sense_n diode_a diode_b
+ sel_p_d sel_n_d sel_da_d sel_dab_d sel_db_d sel_dbb_d sel_ea_d sel_eab_d 0 vdd sel_gnd_d
+ hold_d holdb_d closed_d open_d rst_d rstb_d int1 lr_frontend

* next stage, int2's sampling capacitor and its switches
* Its far plate sits on vsum, where int2's auto-zero holds it in phi1 and near which its virtual ground
* stays in phi2.
XCin2 vsum bottom2 cap_cmim w=8.165u l=8.165u
Xin2mid bottom2 vmid phi1_d phi1b_d vdd 0 lr_tgate
Xin2v1 bottom2 int1 phi2_d phi2b_d vdd 0 lr_tgate

* gain known-answer load
.if (load_squares > 0)
XRload int1 vmid 0 rhigh w=0.5u l={0.5u*load_squares}
.endif

* The XSPICE bridges would otherwise cut trtol to 1. chgtol is 50 fC because at its default the kit cells'
* femtocoulombs held the step near each edge for about 50 points; this bench has no latch to resolve, and the
* loop's charges are picocoulombs. At 0.1 pC one fast_hot seed stopped with a timestep too small 1 ns after
* the reset that starts the first measured state.
.options method=gear xtrtol=7 chgtol=5e-14
.control
save v(seen_phi1) v(seen_high) v(seen_chop) v(int1) v(vmid) v(xfe.sum)
tran 50n 820.5u 0 1u uic
rusage all
linearize v(seen_phi1) v(seen_high) v(seen_chop) v(int1) v(vmid) v(xfe.sum)
wrdata offset.txt v(seen_phi1) v(seen_high) v(seen_chop) v(int1) v(vmid) v(xfe.sum)
.endc
.end
