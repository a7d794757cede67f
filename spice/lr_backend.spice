* lr_backend second integrator, adder and comparator
.subckt lr_backend vdd vss vbp vbn vsum vmid int1 phi1 phi1b phi2 phi2b hold holdb closed open rst rstb
+ sum_reset sum_resetb sum_v2 sum_v2b cmp_clk cmp int2

* int2 sampling, 1 of 4 units so that int2 gains 0.25 a cycle
XCin2 summing2 bottom2 cap_cmim w=8.165u l=8.165u
Xin2mid bottom2 vmid phi1 phi1b vdd vss lr_tgate
Xin2v1 bottom2 int1 phi2 phi2b vdd vss lr_tgate
XCw2 summing2 vss cparasitic c=5f

* int2
Xint2 vdd vss vbp vbn vsum vmid summing2 int2 hold holdb closed open rst rstb lr_integrator cint=400f nb=2
* estimated wire load of int2's plate, which is inner to lr_integrator, so it sits on the output that the
* closed output switch joins it to
XCw2p int2 vss cparasitic c=2f

* adder, int1 weighs twice int2
XCa1 left_a adder cap_cmim w=8.165u l=8.165u
XCa2 left_a adder cap_cmim w=8.165u l=8.165u
XCb left_b adder cap_cmim w=8.165u l=8.165u
Xamid left_a vmid sum_reset sum_resetb vdd vss lr_tgate
Xav1 left_a int1 sum_resetb sum_reset vdd vss lr_tgate
Xbv2 left_b int2 sum_v2 sum_v2b vdd vss lr_tgate
Xbmid left_b vmid sum_v2b sum_v2 vdd vss lr_tgate
Xadder adder vmid sum_reset sum_resetb vdd vss lr_tgate
XCw3 adder vss cparasitic c=5f

* comparator against the centre level
Xcmp vdd vss adder vmid cmp_clk cmp cmpb lr_comparator
.ends lr_backend
