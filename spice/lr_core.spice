* lr_core bipolar core with DEM
.subckt lr_core vdd vss vbp to_a0 to_a1 to_a2 to_a3 to_a4 to_a5 to_a6 to_a7 to_a8 diode_a diode_b

* unit sources
* same W/L as the vbp reference unit, L=4u for matching and rout
XMU0 unit0 vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU1 unit1 vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU2 unit2 vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU3 unit3 vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU4 unit4 vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU5 unit5 vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU6 unit6 vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU7 unit7 vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU8 unit8 vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* unit to diode select
* to_aK high steers unit K into array A; the control logic decodes the DEM state
XGA0 gate_a0 to_a0 vdd vss sg13g2_inv_1
XGA1 gate_a1 to_a1 vdd vss sg13g2_inv_1
XGA2 gate_a2 to_a2 vdd vss sg13g2_inv_1
XGA3 gate_a3 to_a3 vdd vss sg13g2_inv_1
XGA4 gate_a4 to_a4 vdd vss sg13g2_inv_1
XGA5 gate_a5 to_a5 vdd vss sg13g2_inv_1
XGA6 gate_a6 to_a6 vdd vss sg13g2_inv_1
XGA7 gate_a7 to_a7 vdd vss sg13g2_inv_1
XGA8 gate_a8 to_a8 vdd vss sg13g2_inv_1

* steering switches
* PMOS only, since an off gate at vdd leaves them deep in cut-off at every V_BE
XSA0 diode_a gate_a0 unit0 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB0 diode_b to_a0 unit0 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA1 diode_a gate_a1 unit1 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB1 diode_b to_a1 unit1 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA2 diode_a gate_a2 unit2 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB2 diode_b to_a2 unit2 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA3 diode_a gate_a3 unit3 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB3 diode_b to_a3 unit3 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA4 diode_a gate_a4 unit4 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB4 diode_b to_a4 unit4 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA5 diode_a gate_a5 unit5 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB5 diode_b to_a5 unit5 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA6 diode_a gate_a6 unit6 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB6 diode_b to_a6 unit6 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA7 diode_a gate_a7 unit7 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB7 diode_b to_a7 unit7 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA8 diode_a gate_a8 unit8 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB8 diode_b to_a8 unit8 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* diode arrays
* 40 x Nx=10 per diode puts V_BE(27 C) near 0.50 V at one unit
* Eight instances of five per array: each instance draws its own emitter area, so that the swap mismatch
* that DEM cannot cancel in the current modulator's reference shrinks with the number of draws.
* selft=0 because the thermal node stalls at zero current and self-heating
* at a few microwatts is below 1 mK
XQA0 diode_a diode_a vss vss npn13G2 Nx=10 m=5 selft=0
XQA1 diode_a diode_a vss vss npn13G2 Nx=10 m=5 selft=0
XQA2 diode_a diode_a vss vss npn13G2 Nx=10 m=5 selft=0
XQA3 diode_a diode_a vss vss npn13G2 Nx=10 m=5 selft=0
XQA4 diode_a diode_a vss vss npn13G2 Nx=10 m=5 selft=0
XQA5 diode_a diode_a vss vss npn13G2 Nx=10 m=5 selft=0
XQA6 diode_a diode_a vss vss npn13G2 Nx=10 m=5 selft=0
XQA7 diode_a diode_a vss vss npn13G2 Nx=10 m=5 selft=0
XQB0 diode_b diode_b vss vss npn13G2 Nx=10 m=5 selft=0
XQB1 diode_b diode_b vss vss npn13G2 Nx=10 m=5 selft=0
XQB2 diode_b diode_b vss vss npn13G2 Nx=10 m=5 selft=0
XQB3 diode_b diode_b vss vss npn13G2 Nx=10 m=5 selft=0
XQB4 diode_b diode_b vss vss npn13G2 Nx=10 m=5 selft=0
XQB5 diode_b diode_b vss vss npn13G2 Nx=10 m=5 selft=0
XQB6 diode_b diode_b vss vss npn13G2 Nx=10 m=5 selft=0
XQB7 diode_b diode_b vss vss npn13G2 Nx=10 m=5 selft=0

* substrate leakage replica
* The collector-substrate leakage of each array reaches 2% of a unit at 125 C
* and bends V_Ref up, so a quarter-size replica is mirrored 1:4 into both
* diodes. Base and emitter at vss keep the replica transistors off.
XQD0 leak vss vss vss npn13G2 Nx=10 m=5 selft=0
XQD1 leak vss vss vss npn13G2 Nx=10 m=5 selft=0
* L=4u keeps DIBL between the replica and the outputs small
XMC leak leak vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* one device per diode at four times the width, since the mirror only cancels leakage
XMCA diode_a leak vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCB diode_b leak vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
* The diode nodes run to the reference switches of both modulators.
XWA diode_a vss cparasitic c=30f
XWB diode_b vss cparasitic c=30f
.ends lr_core
