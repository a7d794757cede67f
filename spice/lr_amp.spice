* lr_amp split-gate inverter amplifier
.subckt lr_amp vdd vss vbp vbn vsum in out az azb nb=2

* NMOS input, current set by sampling the replica gate nref
* W/L = 4 per I_u for weak inversion, nb copies of the replica
XMN nsource ngate vss vss sg13_lv_nmos w=4u l=1u ng=1 m={nb} as=1.36p ad=1.36p ps=8.68u pd=8.68u
* same density as its replica XMNB1, so the input device keeps V_DS = V_GS
XMNC out ncasc nsource vss sg13_lv_nmos w=4u l=1u ng=1 m={nb} as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PMOS input, gate found by the auto-zero loop
* W/L = 2 per unit keeps it near weak inversion, L = 2u for output resistance
XMP out pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m={nb} as=1.36p ad=1.36p ps=8.68u pd=8.68u

* replica branch at I_u
* one PMOS reference unit
XMPB ncasc vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascode replica
XMNB1 ncasc ncasc nref vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* input replica, its V_GS is sampled onto the input gate
XMNB2 nref nref vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* split-gate coupling capacitors, bottom plates on the summing node
* nb x 250 fF and nb x 100 fF, several times the gate each one drives
XCP pgate in cap_cmim w={sqrt(nb*166.7)*1u} l={sqrt(nb*166.7)*1u}
XCN ngate in cap_cmim w={sqrt(nb*66.7)*1u} l={sqrt(nb*66.7)*1u}

* auto-zero switches
* summing node to vsum, sized for the 20 pF int1 node at slow_cold
XSIN in az vsum vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* narrow, its injection lands on the input gate
XSN ngate az nref vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* PMOS diode through two gates, because one starves near 0.6 V at slow_cold
XSP1 pgate out az azb vdd vss lr_tgate
XSP2 pgate out az azb vdd vss lr_tgate
.ends lr_amp
