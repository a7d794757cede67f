* lr_integrator switched-capacitor integrator
.subckt lr_integrator vdd vss vbp vbn vsum vmid in out hold holdb closed open rst rstb cint=1p nb=2

XAMP vdd vss vbp vbn vsum in out hold holdb lr_amp nb={nb}

* integrating capacitor, top plate on the summing node
* one instance, because it sets no ratio
XCINT in plate cap_cmim w={sqrt(cint/1.5e-15)*1u} l={sqrt(cint/1.5e-15)*1u}

* output switch
* eight units wide, because one starves near vmid at slow_cold and sits inside the loop
XSOUT plate out closed open vdd vss lr_tgate mult=8

* reset to vmid while held and rst is high
XSHOLD plate reset hold holdb vdd vss lr_tgate
XSRESET reset vmid rst rstb vdd vss lr_tgate
.ends lr_integrator
