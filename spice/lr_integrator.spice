* lr_integrator switched-capacitor integrator
.subckt lr_integrator vdd vss vbp vbn vsum vmid in out az azb rst rstb cint=1p nb=2

* non-overlapping phases from az
* the amplifier's auto-zero switches close after and open before the output switch, so that the held
* plate never sees the amplifier output at its auto-zero level
XDELAY az_late az vdd vss sg13g2_dlygate4sd3_1
XNAND hold_b az az_late vdd vss sg13g2_nand2_1
XHOLD hold hold_b vdd vss sg13g2_inv_1
XNOR closed az az_late vdd vss sg13g2_nor2_1
XOPEN open closed vdd vss sg13g2_inv_1

XAMP vdd vss vbp vbn vsum in out hold hold_b lr_amp nb={nb}

* integrating capacitor, top plate on the summing node
* one instance, because it sets no ratio
XCINT in plate cap_cmim w={sqrt(cint/1.5e-15)*1u} l={sqrt(cint/1.5e-15)*1u}
XWPLATE plate vss cparasitic c=2f

* output switch
* 8 gates in parallel, because one starves near vmid at slow_cold and sits inside the loop
XSOUT1 plate out closed open vdd vss lr_tgate
XSOUT2 plate out closed open vdd vss lr_tgate
XSOUT3 plate out closed open vdd vss lr_tgate
XSOUT4 plate out closed open vdd vss lr_tgate
XSOUT5 plate out closed open vdd vss lr_tgate
XSOUT6 plate out closed open vdd vss lr_tgate
XSOUT7 plate out closed open vdd vss lr_tgate
XSOUT8 plate out closed open vdd vss lr_tgate

* reset to vmid while held and rst is high
XSHOLD plate reset hold hold_b vdd vss lr_tgate
XSRESET reset vmid rst rstb vdd vss lr_tgate
.ends lr_integrator
