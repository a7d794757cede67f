* lr_tgate transmission gate
.subckt lr_tgate a b en enb vdd vss mult=1
* both halves minimum length, so that charge injection stays near 1 fF of gate per unit
* mult widens both halves, and a wide gate stands for parallel copies since it sets no ratio
XN a en b vss sg13_lv_nmos w={mult*0.5u} l=0.13u ng=1 as={mult*0.17p} ad={mult*0.17p} ps={mult*1u+0.68u} pd={mult*1u+0.68u}
XP a enb b vdd sg13_lv_pmos w={mult*1u} l=0.13u ng=1 as={mult*0.34p} ad={mult*0.34p} ps={mult*2u+0.68u} pd={mult*2u+0.68u}
.ends lr_tgate
