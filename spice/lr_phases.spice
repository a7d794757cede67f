* lr_phases integrator switch phases
.subckt lr_phases vdd vss az hold holdb closed open

* az is high in slots 3 and 0: each amplifier auto-zeroes from the end of phi2 to the end of phi1, and
* its output switch is closed from the end of phi1 to the end of phi2

* delayed copy of the auto-zero window
XDELAY az_late az vdd vss sg13g2_dlygate4sd3_1

* amplifier auto-zero, closed while both copies are high
* nand2_2 and inv_4, because hold reaches the auto-zero and reset gates of all four integrators
* It opens on the leading copy's fall, before the output switch closes, so that the held plate never sees the
* amplifier output at its auto-zero level.
XNAND holdb az az_late vdd vss sg13g2_nand2_2
XHOLD hold holdb vdd vss sg13g2_inv_4

* output switch, closed while both copies are low
* It opens on the leading copy's rise at the end of phi2, before the amplifier's summing-node switch closes.
* nor2_2 and inv_4 drive four output switches of eight units each
XNOR closed az az_late vdd vss sg13g2_nor2_2
XOPEN open closed vdd vss sg13g2_inv_4
.ends lr_phases
