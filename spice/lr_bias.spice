* lr_bias beta-multiplier bias
.subckt lr_bias vdd vss vbp vbn vsum vmid

* PMOS mirror, half a unit per branch
XMP1 ngate vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* half the vbp unit (w=2u l=4u) at the same density, to save current
XMP2 vbp vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* weak-inversion pair, 1:8
* W/L = 4 keeps the pair below IC = 0.2 at 0.4 uA
XMN1 ngate ngate vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2A vbp ngate rtop vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2B vbp ngate rtop vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2C vbp ngate rtop vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2D vbp ngate rtop vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2E vbp ngate rtop vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2F vbp ngate rtop vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2G vbp ngate rtop vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2H vbp ngate rtop vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* n Vt ln 8 across it sets 0.4 uA per branch
XR1 rtop vss vss rppd w=0.5u l=41.8u b=7

* start-up
* A weak pull-up holds start high until the pair carries current. XMS3 then
* pulls it down and XMS4 stays off.
XMS1 spull vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS2 start vss spull vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* twice the pair's diode, so start falls well below a threshold
XMS3 start ngate vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS4 vdd start ngate vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* vbn reference unit
XMP3 vbn vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* half the vbn unit (w=1u l=4u) at the same density
XMN3 vbn vbn vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* vsum level
XMP4 vsum vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* near its zero-TC point at 0.4 uA, about 0.3 V
XMN4 vsum vsum vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vmid level
* a replica of the amplifiers' auto-zero output path at nb = 2, so that vmid tracks their auto-zero level
* Each device copies its twin in lr_amp at nb = 2, including its m, so that the replica keeps the amplifiers'
* current densities. One mismatch draw then stands for both copies, which overstates the replica's spread.
* NMOS input and its cascode at the amplifiers' density
* XMPB's 1.25 units
XMRB mref vbp vdd vdd sg13_lv_pmos w=2.5u l=4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* XMNB, the diode whose V_GS the amplifiers sample
XMRD mref mref vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* XMN
XMRN msource mref vss vss sg13_lv_nmos w=4u l=1u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* XMNC
XMRNC vmid mncasc msource vss sg13_lv_nmos w=12u l=3u ng=1 m=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* XMPBN and XMNBC, the NMOS cascode's bias
XMRBN mncasc vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRBNC mncasc mncasc vss vss sg13_lv_nmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* PMOS input as a diode through its cascode and the level shift
* XMP
XMRP mdrain mgate vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* XMPC
XMRPC vmid mpcasc mdrain vdd sg13_lv_pmos w=4u l=1u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* XMNBP and XMPBC, the PMOS cascode's bias
XMRBP mpcasc vbn vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRBPC mpcasc mpcasc vdd vdd sg13_lv_pmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* shift current and resistor of an nb = 2 amplifier
* XMPS
XMRS mgate vbp vdd vdd sg13_lv_pmos w=2u l=16u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* XRS at nb = 2
XRM mgate vmid vss rppd w=0.5u l=117.5u b=7
* bridges the shift as XCP does in the amplifier, because the shift's pole otherwise sits at the loop's crossing
XCRM mgate vmid cap_cmim w=22.4u l=22.4u

* decoupling
XCBP vbp vdd cap_cmim w=25.8u l=25.8u
XCBN vbn vss cap_cmim w=25.8u l=25.8u
* 2.4 pF on each level for the switched-capacitor kicks
XCSUM vsum vss cap_cmim w=40u l=40u
XCMID vmid vss cap_cmim w=40u l=40u

* wire loads
XW1 vbp vss cparasitic c=5f
XW2 vbn vss cparasitic c=5f
XW3 vmid vss cparasitic c=5f
XW4 vsum vss cparasitic c=5f
.ends lr_bias
