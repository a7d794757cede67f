* lr_amp split-gate inverter amplifier
.subckt lr_amp vdd vss vbp vbn vsum in out az azb nb=2

* NMOS input, current set by sampling the replica gate nref
* W/L = 4 per I_u for weak inversion, nb copies of the replica, each at 1.25 I_u
XMN nsource ngate vss vss sg13_lv_nmos w=4u l=1u ng=1 m={nb} as=1.36p ad=1.36p ps=8.68u pd=8.68u
* L = 3u for output resistance, W/L = 4 per I_u; at L = 4u int1 settled to only 2.5e-3 at fast_hot
XMNC out ncasc nsource vss sg13_lv_nmos w=12u l=3u ng=1 m={nb} as=4.08p ad=4.08p ps=24.68u pd=24.68u

* PMOS input, gate found by the auto-zero loop
* W/L = 8 per I_u near weak inversion, L = 1u keeps its gate small against XCP
XMP psource pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m={nb} as=2.72p ad=2.72p ps=16.68u pd=16.68u
* short, because a longer PMOS cascode cost the small integrators their phase margin
XMPC out pcasc psource vdd sg13_lv_pmos w=4u l=1u ng=1 m={nb} as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input replica at 1.25 I_u
* a PMOS reference unit and a quarter, so that the PMOS input keeps I_u per nb beside the level-shift current
XMPB nref vbp vdd vdd sg13_lv_pmos w=2.5u l=4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* same device as XMN, its V_GS is sampled onto the input gate
XMNB nref nref vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* NMOS cascode bias at I_u / 2
* The input's V_DS is the V_GS difference between a dense diode and the cascode, which grows with
* temperature as the input's saturation voltage does. A V_GS replica gave 300 mV at slow_cold.
* half the vbp unit, so that ncasc recovers from output steps within the settling time
XMPBN ncasc vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* W/L = 1/6 at I_u / 2, twelve times the current density of XMNC
XMNBC ncasc ncasc vss vss sg13_lv_nmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS cascode bias at I_u / 4
* a quarter of the vbn unit
XMNBP pcasc vbn vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* W/L = 1/6 at I_u / 4, six times the current density of XMPC
XMPBC pcasc pcasc vdd vdd sg13_lv_pmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* split-gate coupling capacitors, bottom plates on the summing node
* nb x 375 fF and nb x 150 fF, raised from 250 and 100 fF for int1's settling at fast_hot
XCP pgate in cap_cmim w={sqrt(nb*250)*1u} l={sqrt(nb*250)*1u}
XCN ngate in cap_cmim w={sqrt(nb*100)*1u} l={sqrt(nb*100)*1u}

* level shift in the auto-zero diode path
* A quarter vbp unit per nb. It flows into out in both phases and the NMOS input carries it, so the PMOS
* input keeps I_u per nb.
* copies of the replica's own device, because a wider one carried 11 % more at the same W/L; L = 16u for output
* resistance, because it drives out directly in phi2
XMPS shift vbp vdd vdd sg13_lv_pmos w=2u l=16u ng=1 m={nb} as=0.68p ad=0.68p ps=4.68u pd=4.68u
* rppd of 1890 um / nb drawn length, so that the drop is the PTAT rppd drop of the bias times a fixed ratio
* (about 0.19 V at 27 C); 5.09 um is the model's allowance for seven bends
XRS shift out vss rppd w=0.5u l={(1890u/nb - 5.09u)/8} b=7
* Shorts the shift in phi2. With the shift left in, XMPS sat a shift above out and left saturation above
* vmid + 0.1 V at fast_hot, which cost 20 dB of gain. Steering the current into the PMOS cascode instead took
* XMPS near triode in phi2 and gave int1 5 mV a cycle of offset.
XSB shift out azb az vdd vss lr_tgate mult={nb/2}

* auto-zero switches
* The summing node joins the output, so the amplifier holds its own summing node at the auto-zero level in
* phi1 and XCP bridges the level shift. At 0.55 V and slow_cold both halves are near threshold, so int1's is
* twelve units wide: at two units the summing node stood 10 to 18 mV from out at the end of phi1.
XSIN in out az azb vdd vss lr_tgate mult={nb*1.5}
* narrow, its injection lands on the input gate
XSN ngate az nref vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* PMOS diode through the level shift, double width because a single gate starves near 0.6 V at slow_cold
XSP pgate shift az azb vdd vss lr_tgate mult=2

* half-size dummies on the stored gates, clocked in antiphase to take up each switch's channel charge
XDN ngate azb ngate vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDP pgate pgate azb az vdd vss lr_tgate mult=1
.ends lr_amp
