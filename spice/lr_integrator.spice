* lr_integrator switched-capacitor integrator
.subckt lr_integrator vdd vss vbp vbn vsum vmid in out hold holdb closed open rst rstb cint=1p nb=2

XAMP vdd vss vbp vbn vsum in out hold holdb lr_amp nb={nb}

* integrating capacitor, top plate on the summing node
* one instance, because it sets no ratio
XCINT in plate cap_cmim w={sqrt(cint/1.5e-15)*1u} l={sqrt(cint/1.5e-15)*1u}

* output switch
* eight units wide, because one starves near vmid at slow_cold and sits inside the loop
XSOUT plate out closed open vdd vss lr_tgate mult=8

* reset by joining the plates while held and rst is high
* C_int's charge stays local and int1 starts at the auto-zero level, which the amplifier holds on in.
* four units each: two in series left int1 12 to 15 mV short of the level at slow_cold, and with eight the floating
* reset node leaked into int1 at fast_hot
XSHOLD plate reset hold holdb vdd vss lr_tgate mult=4
XSRESET reset in rst rstb vdd vss lr_tgate mult=4
.ends lr_integrator
