* lr_core bipolar core with DEM
.subckt lr_core vdd vss vbp to_a0 to_a1 to_a2 to_a3 to_a4 to_a5 to_a6 to_a7 to_a8 swap vbe_lo vbe_hi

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
* selft=0 because the thermal node stalls at zero current and self-heating
* at a few microwatts is below 1 mK
XQA00 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA01 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA02 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA03 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA04 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA05 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA06 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA07 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA08 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA09 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA10 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA11 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA12 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA13 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA14 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA15 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA16 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA17 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA18 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA19 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA20 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA21 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA22 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA23 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA24 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA25 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA26 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA27 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA28 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA29 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA30 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA31 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA32 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA33 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA34 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA35 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA36 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA37 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA38 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQA39 diode_a diode_a vss vss npn13G2 Nx=10 selft=0
XQB00 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB01 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB02 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB03 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB04 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB05 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB06 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB07 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB08 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB09 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB10 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB11 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB12 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB13 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB14 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB15 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB16 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB17 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB18 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB19 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB20 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB21 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB22 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB23 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB24 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB25 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB26 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB27 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB28 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB29 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB30 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB31 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB32 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB33 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB34 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB35 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB36 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB37 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB38 diode_b diode_b vss vss npn13G2 Nx=10 selft=0
XQB39 diode_b diode_b vss vss npn13G2 Nx=10 selft=0

* substrate leakage replica
* The collector-substrate leakage of each array reaches 2% of a unit at 125 C
* and bends V_Ref up, so a quarter-size replica is mirrored 1:4 into both
* diodes. Base and emitter at vss keep the replica transistors off.
XQD00 leak vss vss vss npn13G2 Nx=10 selft=0
XQD01 leak vss vss vss npn13G2 Nx=10 selft=0
XQD02 leak vss vss vss npn13G2 Nx=10 selft=0
XQD03 leak vss vss vss npn13G2 Nx=10 selft=0
XQD04 leak vss vss vss npn13G2 Nx=10 selft=0
XQD05 leak vss vss vss npn13G2 Nx=10 selft=0
XQD06 leak vss vss vss npn13G2 Nx=10 selft=0
XQD07 leak vss vss vss npn13G2 Nx=10 selft=0
XQD08 leak vss vss vss npn13G2 Nx=10 selft=0
XQD09 leak vss vss vss npn13G2 Nx=10 selft=0
* L=4u keeps DIBL between the replica and the outputs small
XMC leak leak vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCA0 diode_a leak vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCA1 diode_a leak vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCA2 diode_a leak vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCA3 diode_a leak vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCB0 diode_b leak vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCB1 diode_b leak vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCB2 diode_b leak vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCB3 diode_b leak vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sense switches
XIS swap_b swap vdd vss sg13g2_inv_1
* Four gates in parallel per path, because near 0.65 V at slow_cold both halves
* of one gate are barely on and its resistance slows the settling of the
* 4.8 pF of sampling capacitors on the low diode.
XTLA0 diode_a vbe_lo swap_b swap vdd vss lr_tgate
XTLA1 diode_a vbe_lo swap_b swap vdd vss lr_tgate
XTLA2 diode_a vbe_lo swap_b swap vdd vss lr_tgate
XTLA3 diode_a vbe_lo swap_b swap vdd vss lr_tgate
XTLB0 diode_b vbe_lo swap swap_b vdd vss lr_tgate
XTLB1 diode_b vbe_lo swap swap_b vdd vss lr_tgate
XTLB2 diode_b vbe_lo swap swap_b vdd vss lr_tgate
XTLB3 diode_b vbe_lo swap swap_b vdd vss lr_tgate
XTHB0 diode_b vbe_hi swap_b swap vdd vss lr_tgate
XTHB1 diode_b vbe_hi swap_b swap vdd vss lr_tgate
XTHB2 diode_b vbe_hi swap_b swap vdd vss lr_tgate
XTHB3 diode_b vbe_hi swap_b swap vdd vss lr_tgate
XTHA0 diode_a vbe_hi swap swap_b vdd vss lr_tgate
XTHA1 diode_a vbe_hi swap swap_b vdd vss lr_tgate
XTHA2 diode_a vbe_hi swap swap_b vdd vss lr_tgate
XTHA3 diode_a vbe_hi swap swap_b vdd vss lr_tgate

* wire loads
XWA diode_a vss cparasitic c=10f
XWB diode_b vss cparasitic c=10f
XWL vbe_lo vss cparasitic c=5f
XWH vbe_hi vss cparasitic c=5f
.ends lr_core
