* lr_comparator StrongARM comparator
.subckt lr_comparator vdd vss inp inn clk outp outn

* clocked tail
* minimum L for a fast strobe edge
XMtail tail clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair
* W=1u keeps the gate overlap and kickback small on the 300 fF adder nodes, L=0.5u for offset
XM1 dp inp tail vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 dn inn tail vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* regenerative latch
* minimum L for regeneration speed
XM3 sb rb dp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 rb sb dn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5 sb rb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 rb sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset to vdd while clk is low
* small, a few fF to precharge in half a slot
XM7 sb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8 rb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* the input pair's drains too, so that no memory of the last decision is left
XM9 dp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM10 dn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* buffer the latch nodes
* The NAND inputs load sb and rb according to the latch state, which fed the last decision back as
* hysteresis larger than 1 mV, so two inverters isolate each side.
Xbufs1 sbi sb vdd vss sg13g2_inv_1
Xbufs2 sbb sbi vdd vss sg13g2_inv_1
Xbufr1 rbi rb vdd vss sg13g2_inv_1
Xbufr2 rbb rbi vdd vss sg13g2_inv_1

* NAND set-reset latch
Xset outp sbb outn vdd vss sg13g2_nand2_1
Xreset outn rbb outp vdd vss sg13g2_nand2_1
.ends lr_comparator
