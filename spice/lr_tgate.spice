* lr_tgate transmission gate
.subckt lr_tgate a b en enb vdd vss
* both halves minimum length, so that charge injection stays near 1 fF of gate
XN a en b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP a enb b vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends lr_tgate
