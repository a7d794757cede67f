# Design notes

Each entry is a failure met while designing, with its cause and fix, or a recorded run that a design-review
finding asks for. Figures come from schematic simulations with `signoff sim signoff/lector_rail.toml BENCH`
unless an entry says otherwise.

## Reference (lr_bias, lr_core)

**V_Ref at the corners (design review R2, R11).** The vref bench was run before the rest of the core was
sized, with 40 npn13G2 (Nx = 10) per diode and 0.8 µA units.

| Run | V_Ref at 27 °C | Drift | Lowest V_BE (at 125 °C) |
|---|---|---|---|
| vref, typical | 105.08 mV | 0.326 % | 0.310 V |
| vref, slow_cold (its sweep covers ss, 1.14 V, 125 °C) | 105.49 mV | 0.386 % | 0.316 V |
| vref, fast_hot | 104.82 mV | 0.236 % | 0.308 V |
| vref, fast_hot at 1.14 V | | 0.208 % | 0.306 V |

V_BE stays above 0.3 V, below the card's stated range of 0.65 to 0.96 V, so every V_Ref and mu figure rests on
the model outside its stated range.

**V_Ref bent up above 100 °C (0.77 % at slow_cold).** Collector-substrate leakage of each array reaches about
17.5 nA at 125 °C, 1.7 % of the low unit. A quarter-size replica array, held off, is mirrored 1:4 into both
diodes. The drift fell to 0.39 %.

**HBT thermal node gave NaN.** Self-heating stalls at zero current, so every npn13G2 runs with `selft=0`. At
under 1 µA per device its heating is negligible.

**First start-up stayed on at cold and fast.** Its pull-down was gated from vdd and too strong, so the kick
device kept feeding the pair and the bias drew 5.6 µA. The start-up now senses the pair's gate with an NMOS and
kicks through a weak device that turns off once the pair conducts.

**Start-up passed with the bias stuck.** A bias that never starts leaves vbp at the ramped supply, which the
first startup bench counted as settled. The bench now counts a final unit current under 0.2 µA as never settled
(1000 µs). Without its kick device the bias stays off at slow_cold (1000 µs at a 1 µs ramp).

**vmid source impedance near 150 kΩ.** The branch was doubled to 1.6 µA, which gives 70 to 86 kΩ.

**vbe_lo settles slowly at slow_cold (open).** The low diode at 0.54 µA must absorb the sampling capacitors'
charge each cycle. At the end of φ2, vbe_lo is 1.2 mV from its settled value at slow_cold (0.17 mV typical),
from the vbe_settle bench. Four sense gates in parallel halved it. A hold capacitor did not help, because the
average charge stays. The convert bench takes its ideal from the settled reference, so this error counts.

**Kit XOR gates in the core.** The first core decoded the DEM state with nine kit XOR gates. The decode moved into
the control logic, which now drives one select line per unit, and the core kept only the inverters.

## Amplifier and integrators (lr_amp, lr_integrator)

**NMOS current setter too weak.** At the reference unit's density the input pair had a gm/I_D of 12 to 16 and int1
settled to only 1.1 % in 1 µs at slow_cold. A local replica at W/L = 4 per unit current puts the input in weak
inversion.

**Cascode bias tracked temperature the wrong way.** A diode bias and then a triode bias were tried. A stacked
replica now keeps the input device's V_DS equal to its V_GS.

**Output switch starved at vmid.** One `lr_tgate` measures 113 kΩ at 0.55 V at slow_cold, inside the loop. Eight
in parallel give about 14 kΩ.

**Operating point for .ac.** An `.op` with the auto-zero open leaves the floating gates at arbitrary levels, so the
stability bench auto-zeroes in a transient and opens the loop by Middlebrook double injection.

**Gain below the aim (open).** The amplifier reaches 42 to 46 dB mid-range and 25 to 29 dB at vmid − 0.2 V (design
review R5). The kit's NMOS intrinsic gain is 20 to 30 and the PMOS is not cascoded. The loop tolerates it, since
int1's leak stays small against 256 cycles, but a PMOS cascode is the next step.

| Run (design review) | typical | slow_cold | fast_hot |
|---|---|---|---|
| stability, worst phase margin (R5) | 85.0° | 80.5° | 85.4° |
| amp_gain, gain at vmid − 0.2 / mid / + 0.2 V (R5) | 24.7 / 44.0 / 43.5 dB | 26.7 / 46.5 / 42.6 dB | 29.0 / 42.0 / 42.1 dB |
| amp_gain, input and cascode V_DS at vmid − 0.2 V (R5) | 222 / 146 mV | 301 / 82 mV | 131 / 225 mV |
| settling, int1 error at 1 µs (R8) | 6.1e-4 | 7.6e-4 | 1.5e-3 |

At ff, 1.14 V, 125 °C the gain reads 29.4 / 41.6 / 41.3 dB. The slow_cold PMOS keeps 357 mV of V_SD at
vmid + 0.2 V.

**Auto-zero at ss, 1.14 V, 125 °C (R7, open).** vsum is kicked 48 mV and the summing node ends slot 0 40 mV
off, still drifting. At slow_cold it ends 4.4 mV off with 0.1 mV of drift in the last 100 ns. vsum needs a
lower impedance at the hot crossing.

**Auto-zero level at vmid (design review R26, R32, R33, R30, R36).** In phi1 the PMOS input is now a diode
through a level shift: XMPS feeds a quarter vbp unit per nb into the node shift, and the rppd XRS carries it to
out, so pgate sits 0.19 V (27 °C) above out. The summing node joins out through XSIN, so each amplifier holds its
own summing node at the auto-zero level in phi1, and XCP bridges the shift. vmid is a replica of the same path at
nb = 2 in lr_bias (XMRB to XCRM), and int1 is reset by joining C_int's plates (XSRESET now goes to in), so no
charge passes through vmid or vsum. Half-size dummies sit on pgate and ngate. Every figure below is from the
schematic circuits of commit d1422a2 (the two stability benches as of commit 98f3514) and from
`signoff sim build/crossings.toml BENCH --corner C -j 2`, where build/crossings.toml is the scratch
configuration of the crossings page (X1 to X4), with `--out` set per run.

The shift is the bias resistor's PTAT drop times a fixed ratio, so that process cancels. XR1 carries
I_b = n V_T ln 8 / R1 (0.4 µA, 69 mV across 172.5 kΩ at 27 °C), I_s = I_b / 2 per nb, and XRS is 1890 µm / nb
of drawn length against XR1's 339.5 µm, so V_s = 2.78 n V_T ln 8: 0.149 V at −40 °C, 0.192 V at 27 °C and
0.254 V at 125 °C. The first ratio (0.24 V at 27 °C) put the level 60 mV too low at ss, 1.14 V, 125 °C, where
int2's NMOS cascode kept 78 mV.

**Headroom.** The level is L = vdd − V_SG − V_s, with V_SG of the PMOS input at I_u per nb (0.357, 0.424 and
0.265 V at typical, slow_cold and fast_hot from the diode levels of R26). The NMOS floor is the input's V_DS
(set by the ncasc bias) plus 4 kT/q for the cascode, and the PMOS ceiling is vdd less the input's V_SD (set by
pcasc) and 4 kT/q. V_DS and V_SD are the amp_gain bench's tail_vds and ptail_vsd. The spare is what remains
beyond the swing, and the aim is at least 20 mV.

| Corner | L by hand | L (vmid, bias bench) | Floor | Ceiling | int1 ±0.2 V spare, low / high | int2 ±0.25 V spare, low / high |
|---|---|---|---|---|---|---|
| typical | 0.651 V | 0.657 V | 0.238 V | 0.982 V | 219 / 125 mV | 169 / 75 mV |
| slow_cold | 0.567 V | 0.579 V | 0.189 V | 0.963 V | 190 / 184 mV | 140 / 134 mV |
| fast_hot | 0.741 V | 0.735 V | 0.318 V | 0.982 V | 217 / 47 mV | 167 / −3 mV |
| X1 | 0.567 V | 0.573 V | 0.193 V | 0.957 V | 180 / 184 mV | 130 / 134 mV |
| X2 | 0.621 V | 0.632 V | 0.305 V | 0.874 V | 127 / 42 mV | 77 / −8 mV |
| X3 | 0.741 V | 0.744 V | 0.310 V | 0.991 V | 234 / 47 mV | 184 / −3 mV |
| X4 | | 0.559 V | 0.309 V | 0.861 V | 50 / 102 mV | 0 / 52 mV |

int1 keeps at least 42 mV at every corner and crossing. int2 runs out at 125 °C. At 1.14 V the levels that
leave 20 mV at both ends of ±0.25 V are 0.579 to 0.591 V at X4 and 0.575 to 0.604 V at X2, but the diode
level differs by 73 mV between ss and ff there (0.559 and 0.632 V), and a PTAT shift cannot follow process. At
fast_hot and X3 the level sits 23 mV above the highest one that keeps 20 mV. The amp_gain bench reached +216 to
+223 mV on int2 at the four hot corners instead of +250 mV. The converter's own int2 peaks are 0.12 to
0.21 V (README), inside what is reached.

**Summing node stood off out at slow_cold.** With XSIN two units wide, the summing node was still 10 to
18 mV from out at the end of phi1 at slow_cold, because both halves of the switch are near threshold at
0.55 V. Twelve units (nb × 1.5) bring it within the settling of the loop itself.

**Output source out of saturation in phi2.** With the shift left in during phi2, XMPS sits a shift above out and
leaves saturation above vmid + 0.1 V at fast_hot, and int1's gain fell to 36 dB there. XSB shorts the shift in
phi2. Sending the current into the PMOS cascode's source instead took XMPS near triode in phi2, kicked vbp by
1.7 to 5 mV at every phase edge and gave int1 5 to 8 mV a cycle of offset in the settling bench, so the current
goes into out, through a long device (w = 2u, l = 16u) for its output resistance.

**The shift stole the PMOS input's current.** With the NMOS input at I_u per nb, the PMOS input carried
0.75 I_u, int1's phi2 loop crossed at 1.03 MHz at slow_cold, and int1 settled to 2.2e-3 there. XMPB now
gives 1.25 I_u per nb, so the PMOS input keeps I_u. This adds about 3.6 µA at typical.

**Reset switches.** Two units of XSHOLD and XSRESET left int1 12 to 15 mV short of the level at slow_cold,
and with eight the floating node between them rose 80 mV in 2 µs of phi2 at fast_hot and leaked into
int1. Four are used.

**Operating point of the auto-zero benches.** From a phi2 operating point, XCP starts far from the shift and
its resistor needs about 4 µs of phi1 to bring it in, so the first reset started 24 to 128 mV from vmid and
the settling bench still drifted 70 mV a cycle at fast_hot. The autozero bench holds phi1 for 6 µs first, and
the settling bench starts in phi1.

**phi1 loop.** benches/stability_phi1.py opens the loop at XMP's gate in a copy of lr_amp made from the cell's
netlist, with a copy of XMP on pgate as its load, and reads it by Middlebrook double injection in .ac. Each
injected loop has its own lr_bias, because a shared vbp carried the current-injected loop's response into the
other's level shift and gave 10 to 32°.

| Figure (budget) | typical | slow_cold | fast_hot | X1 | X2 | X3 | X4 |
|---|---|---|---|---|---|---|---|
| autozero: int1 auto-zero level − vmid (≤ 30 mV) | 0.60 | 3.49 | 0.49 | 2.48 | 1.44 | 1.37 | 1.28 |
| autozero: nb = 2 auto-zero level − vmid (≤ 30 mV) | 0.32 | 0.78 | 0.57 | 0.34 | 1.67 | 1.77 | 1.23 |
| autozero: int1 start − vmid, first / second reset (≤ 30 mV) | 0.63 / −0.10 | 4.27 / 3.03 | 0.47 / 0.14 | 3.10 / 1.76 | 1.08 / 0.63 | 1.01 / 0.63 | 1.19 / 0.25 |
| autozero: difference of the two starts against vmid (≤ 1 mV) | 0.74 | 1.24 (missed) | 0.33 | 1.34 (missed) | 0.44 | 0.37 | 0.94 |
| autozero: step that phi1 starts from (mV) | 204 | 185 | 226 | 226 | 184 | 184 | 184 |
| autozero: int1 summing node, last 100 ns of phi1 (≤ 0.1 mV) | 0.44 (missed) | 0.88 (missed) | 0.41 (missed) | 0.80 (missed) | 0.55 (missed) | 0.53 (missed) | 0.54 (missed) |
| autozero: int1 pgate, last 100 ns of phi1 (≤ 0.1 mV) | 0.46 (missed) | 0.65 (missed) | 0.29 (missed) | 0.53 (missed) | 0.39 (missed) | 0.37 (missed) | 0.48 (missed) |
| autozero: nb = 2 summing node, last 100 ns (≤ 0.1 mV) | 0.11 (missed) | 0.21 (missed) | 0.34 (missed) | 0.13 (missed) | 0.49 (missed) | 0.51 (missed) | 0.34 (missed) |
| autozero: nb = 2 pgate, last 100 ns (≤ 0.1 mV) | 0.03 | 0.05 | 0.07 | 0.03 | 0.09 | 0.09 | 0.07 |
| amp_gain: int1 at L − 0.2 / L / L + 0.2 V (≥ 60 dB) | 59.3 / 59.9 / 59.9 (missed) | 61.6 / 62.0 / 62.3 | 56.6 / 56.9 / 54.2 (missed) | 60.8 / 61.2 / 61.7 | 56.1 / 56.4 / 54.1 (missed) | 57.1 / 57.3 / 55.0 (missed) | 55.1 / 56.0 / 56.3 (missed) |
| amp_gain: int2 at L − 0.25 / L / L + 0.25 V (≥ 50 dB) | 58.9 / 59.9 / 59.2 | 61.1 / 62.1 / 62.2 | 55.1 / 55.6 / 51.1 | 60.3 / 61.4 / 61.6 | 54.7 / 55.4 / 50.7 | 55.8 / 56.3 / 51.7 | 51.7 / 55.2 / 55.2 |
| stability: worst phi2 phase margin (≥ 60°) | 76.4 | 75.4 | 74.7 | 74.8 | 75.2 | 75.1 | 75.3 |
| stability: int1 phi2 phase margin, crossing | 99.1°, 1.55 MHz | 98.8°, 1.29 MHz | 99.9°, 1.78 MHz | 99.3°, 1.44 MHz | 99.0°, 1.62 MHz | 99.2°, 1.66 MHz | 98.7°, 1.45 MHz |
| stability_phi1: int1 phase margin, crossing (≥ 60°) | 91.0°, 0.54 MHz | 95.5°, 0.48 MHz | 92.1°, 0.64 MHz | 95.5°, 0.60 MHz | 93.8°, 0.52 MHz | 93.8°, 0.53 MHz | 93.0°, 0.50 MHz |
| stability_phi1: nb = 2 phase margin, crossing (≥ 60°) | 93.9°, 2.47 MHz | 92.1°, 1.98 MHz | 94.6°, 2.99 MHz | 89.6°, 2.45 MHz | 96.7°, 2.41 MHz | 96.7°, 2.48 MHz | 96.2°, 2.22 MHz |
| settling: int1 error 1 µs after 0.67 pC (≤ 1e-3) | 4.3e-4 | 8.1e-4 | 2.7e-3 (missed) | 5.3e-4 | 2.5e-3 (missed) | 2.5e-3 (missed) | 2.5e-3 (missed) |

The amp_gain figures are the smallest of the two integrators' readings at each end. The gain reached at
typical is 59.3 to 59.9 dB for int1 (59.97 to 62.5 dB before this change), and at the hot corners it stays
below 60 dB as before (55.5 to 59.0 dB at X2 to X4 in the crossings page).

**Summing-node settling in phi1 (open).** The summing node and pgate still move 0.3 to 0.9 mV in the last
100 ns of phi1. The node carries about 26 pF, and in phi1 only the PMOS input drives it, so the loop crosses at
0.48 to 0.64 MHz, a time constant near 0.3 µs against about 36 mV of kick at the start of phi1. The drift is the
amplifier's imbalance at the moment it is stored, estimated as C × dV/dt / g_m ≈ 0.5 mV at the input, so it
enters int1 as charge and not only as a level. The budget needs a crossing near 1.1 MHz, about twice int1's current.

**int1 settling at 125 °C (open).** At the four hot corners int1 drifts about 0.2 to 0.4 mV/µs after the step,
which is most of the 2.5e-3. It fell to 1.6e-3 at fast_hot with XSIN one unit wide, so part of it is the
junction leakage of the wider summing-node switch. A T-switch with its middle held at a copy of vmid did not
change it (2.55e-3). The schematic before this change read 9.3e-4 at fast_hot.

**Start of the two halves (open).** The start levels agree within 1.34 mV and sit within 4.3 mV of vmid. At
slow_cold and X1 they differ by 1.24 and 1.34 mV, because the summing node is still settling when the reset
phi1 ends and the two resets start from different kicks.

**Offset and leakage benches on these circuits.** The offset and leakage benches were run as committed,
with `make cosim` first, on the schematic front end: `signoff sim signoff/lector_rail.toml offset --corner
typical --samples 2 -j 2` and `signoff sim signoff/lector_rail.toml leakage --corner fast_hot`. The offset
bench read a residual of 1.9 and 6.3 µV over two seeds (limit 25 µV), with −27 to −42 µV in the first chop state
and +29 to +31 µV in the second, and int1 moved 59 to 61 mV. Before this change it left int1's range at typical.
The same bench with `--corner slow_cold,fast_hot --samples 2 -j 2` read 6.2 to 9.5 µV at slow_cold (states −113
to −104 and +92 to +93 µV) and 3.1 to 13.6 µV at fast_hot, where the states read −330 to −322 and +303 to
+316 µV, just over the 0.3 mV budget of each state. These runs use the schematic front end, while the row is
judged on the extracted one.
The leakage bench read 2.81 % (limit 0.05 %), almost all of it the summing-node term (−266 µV). With XSIN two
units wide it read 2.80 % and the same term, so the wide switch is not its cause. The same bench on the
circuits before this change stopped because int1 left its range (0.236 V from vmid). Both benches still model
int2's input capacitor with its far plate on vsum, which int2's summing node no longer sits at.

**Supply current.** Not measured, because the convert bench was not run. The bias bench reads 5.42 µA for
lr_bias at typical (3.57 µA before) and the amplifiers draw about 3.6 µA more, so the converter should draw
about 32.5 µA at typical against 27.0 µA.

## Whole circuit

**Residual offset (design review R9).** One closed-loop run of the offset bench at the typical corner without
mismatch (`signoff sim signoff/lector_rail.toml offset_closed_loop --corner typical --samples 0`, schematic,
31 CPU-minutes) read 23.7 µV after chopping. Each chop state
alone reads about ±1.9 mV, mostly the auto-zero switches' charge injection, which chopping cancels. int1 stayed
within 0.134 V of vmid. The row asks for the worst of 10 seeds at three corners on the extracted front end,
which is not run yet.

**Phase order of the co-simulated control.** d_cosim lists vector bits from the most significant down, so the
first runs drove every switch from the wrong bit. The bench wrapper now orders its vectors to match the nets
listed in the deck.

**Slot decode glitched.** The first slot counter toggled one register on the rising edge and copied it on the
falling edge, and each slot was decoded from the toggle and the XOR of both. At a rising edge both inputs of a
decode changed, so phi2 pulsed for zero time at the start of slot 0. The self-checking bench around the model
found it, because the model integrated on that pulse and every conversion missed by up to 0.08. The slots now
come from a two-bit Gray count with one bit on each edge, so every decode sees one input change at a time.

**First cycle counted before it began.** Reset can be released in any slot, and the cycle counter stepped on the
first slot-3 decode, so the first conversion had no integrator reset. The counter now waits for a whole slot 0.

**Whole-circuit runs stopped with a timestep too small (design review R12).** Every conversion of lr_top at
typical and slow_cold stopped between 48 µs and 570 µs, a few nanoseconds after a clock edge, with ngspice naming
an npn13G2 of a diode array. The first attempts, each one run of the convert bench at +36 A unless stated:

| Attempt on the first circuit | Where the run stopped |
|---|---|
| trapezoidal integration, xtrtol = 7 | 244 µs |
| Gear integration, xtrtol = 7 | 569 µs |
| bridge edges of 10 ns instead of 1 ns, Gear or trapezoidal | 52 µs, 80 µs |
| 20 pF supply decoupling in lr_top and abstol = 100 pA (kept) | 60 µs (−36 A: 232 µs) |
| the same with KLU | 76 µs |
| HBT self-heating on (selft = 1) | 213 µs, now naming a replica transistor |
| without the leakage replica array | 248 µs |
| xtrtol = 3, slow_cold | 93 µs |
| 2 pF hold capacitor on each diode array, slow_cold | 77 µs (removed again) |
| cshunt = 1 fF or 10 fF on every node, or vntol = 0.1 µV | each passed 400 µs once |
| reltol = 5e-4 | 344 µs |

The circuit with directly sampled diodes (below) stopped the same way. These runs were copies of its convert
deck at typical and slow_cold, 300 to 400 µs long, schematic:

| Variant of the new circuit | Result |
|---|---|
| as committed before (chgtol 10 fC, xtrtol 7, abstol 100 pA) | stopped at 140 µs and 200 µs (typical ±36 A), 136 µs (slow_cold) |
| cshunt = 1 fF | typical passed 300 µs, slow_cold stopped at 96 µs |
| 1 kΩ and 10 fF between each logic bridge and lr_top | five of six runs stopped, 157 µs to 356 µs |
| logic bridge edges of 100 ps | four of six stopped, 72 µs to 348 µs |
| the logic clocked from a digital source instead of the bench clock | three of three stopped by 57 µs |
| diode arrays replaced by junction diodes, for diagnosis only | stopped at 64 µs to 165 µs, naming the diode |
| the logic's recorded outputs replayed open loop, as PWL sources or through d_source and the bridges | passed 160 µs (one run each) |
| chgtol = 1e-16 C | typical ±36 A and slow_cold +36 A passed 400 µs |

The stops come from the time step, not from the diodes. In a stop saved node by node, the last accepted steps had
grown to 205 ps while both comparators regenerated, and a latch node moved 0.42 V within that step. The
truncation error test weighs each device charge against reltol × max(|q|, chgtol), and with chgtol at its default
of 10 fC the 1 to 6 fC charges of the kit cells and the latch devices fall below it, so nothing limits the step
over their switching. The next step, across the rest of the transition, fails the Newton iteration, and the cuts
by 8 that follow fail too until the step is 1.25e-18 s. The junction that ngspice names is the last one that
limited its voltage in those diverging iterations: with the arrays replaced by junction diodes, the runs stopped
at the same kind of edge and named the diode. Why the cut steps do not recover was not shown. Below about
1 ps the 20 pF decoupling (2e7 S at 1 fs) against the picosiemens of an off junction leaves the matrix close to
the precision of a double. The whole-circuit decks now set chgtol = 1e-16 C, which keeps the step at a few
picoseconds through every latch and driver transition, at 4.3 CPU-s per simulated µs instead of 1.25. In the
`.ci/run` of commit 977606f all six conversions finished, and mu_I met its limit at every corner.

**Diodes sampled directly (design review R18, R22).** The sense gates are gone. The reference switches of C_S2
to C_S5 connect to diode A and diode B, and the control logic folds the DEM swap into their selects, so each
packet settles through one switch. Each array is eight instances with m = 5, so that the swap mismatch that DEM
cannot cancel in the current modulator's reference falls with the number of draws. The vref bench now reads
0.283 % of drift at typical (0.326 % with 40 single instances), and the dvbe bench 0.0027 % for the worst of 20
seeds. The vbe_settle bench, which loads one diode with both modulators' sampling capacitors in one DEM state,
reads the low diode 150 µV from its settled value at the end of a phase at typical (`signoff sim
signoff/lector_rail.toml vbe_settle --corner typical`, design review R23, open).
The convert bench prints each diode's worst error at the end of phi1 and phi2.

**Device count and CPU time (design review R13).** Parallel switches became one wide gate, one lr_phases block
makes the auto-zero and output-switch phases of all four integrators, and lr_drivers makes every complement once.
lr_top went from 573 MOS and 90 npn13G2 instances to 416 MOS and 18 npn13G2 instances, and a typical conversion
from 2.3 to 1.25 CPU-s per simulated µs before the charge tolerance above took it to 4.3. These three rates come
from ngspice's own time report in 140 µs to 400 µs copies of the convert deck run outside sign-off, one thread
each, and the figures of the whole conversions from the sign-off run named in the README.

**Held selects and amplifier-held summing nodes, set aside (design review R14, R15, R24).** The sections on
edge ordering, the start-up stop with the extracted front end, the stray phi2, the amplifier-held summing node
and the leakage with the new switch describe one combined change that was built and run in this landing and
then taken out of the circuits, because its whole-circuit conversions missed mu_I. It is kept on the branch
`held-select-ordering`, whose head is commit 63c546e of this history. The circuits, the logic and the convert deck of this commit are those of commit 141bf98, whose `.ci/run` met
mu_I at every corner. The change held each select over the gap slot and gated it with the phases, applied the
DEM swap to the selects in slot 0, held the integrators in reset with the logic, let each amplifier hold its own
summing node in auto-zero, dropped vsum and the front end's wire loads, and judged the front end extracted. In
the `.ci/run` of that branch (commit 0654bf0, stopped after the conversions, extracted front end):

| convert | typical +36 A | typical −36 A | fast_hot +36 A | fast_hot −36 A | fast_hot 0 A |
|---|---|---|---|---|---|
| mu_I error | 0.0052 | 0.0268 (missed) | 0.0025 | 0.0162 (missed) | 0.0086 |
| mu_I of the first and second half | 0.594, 0.391 | −0.375, −0.578 | 0.844, 0.547 | −0.531, −0.828 | 0.156, −0.141 |
| mu_T error | 0.0095 | 0.0066 | 0.0097 | 0.0186 | 0.0134 |

The halves lie 0.10 to 0.15 apart, against 0.05 to 0.08 on the circuit of commit 977606f, so int1 carried about
twice its former offset in each chop state and chopping left more of it. The cause was not isolated. One
suspect is the order of the plates against int1's output switch, which the ordering bench does not time: with
the enable, the phi1 plates open about 0.2 ns before the output switch closes, where before they opened half a
nanosecond earlier. The other is the new summing-node switch, a PMOS whose injection lands on the summing node
when auto-zero ends. The 0 A run is a separate `signoff sim ... convert --corner fast_hot --at shunt_amps=0`.
mu_T spread by 0.009 across the three fast_hot currents, against 0.002 in design review R17.

**Edge ordering (design review R14).** The ordering bench (`signoff sim signoff/lector_rail.toml ordering
--corner C`) runs ten cycles of lr_top under the co-simulated logic and times the driver outputs at vdd/2 at every
time point. On the first circuit every bottom-plate select fell with its phase, two gate delays after the clock
edge, while the hold phase of the summing-node and gate switches fell four delays after it. The bottom plates
therefore opened first at the end of phi1 (by 110 to 171 ps), and at the end of phi2 they opened before int2's
sampling switch and before the comparator's strobe.

On the branch, the drivers gate every select with an enable made from the complements of hold and phi2 (one
nand2_2), and the logic holds each select over the gap slot that follows its phase. A select can then open only through the
enable, which comes a stage after the phase it follows. The logic also applies the DEM swap to the selects at
the start of slot 0, where the enable is low. Before, the swap changed the selects on the same edge that ends
phi2, and a select that rose there would have pulsed its switch for the few gate delays before the enable fell,
so this also removes the glitch hazard that the notes had listed for the flow. The model gates its plates with
the phases in the same way. lr_top has 444 MOS instead of 416, and 442 after the amplifier change below.

| Margin (ps) | typical | slow_cold | fast_hot | before, typical |
|---|---|---|---|---|
| phi1: hold opens before the first plate | 206 | 276 | 167 | −138 |
| phi2: int2 and adder sampling switch before the first plate | 244 | 319 | 195 | −17 |
| phi2: comparator strobe before the first plate | 212 | 290 | 149 | −75 |
| phi2: last plate before the first DEM select | −45 | −149 | 29 | 295 |

The figures come from `signoff sim signoff/lector_rail.toml ordering --corner C` on the extracted front end
(commit 0654bf0), the last column from the first circuit on the schematic. On the schematic front end the last
pair read +53, −14 and +105 ps. The extracted switches of C_S2 take longer to open, and the DEM pair now
depends on a race between the kit delay cells and the select drivers that the delay cells lose at typical and
slow_cold. A steering gate couples about 0.3 fC into a diode node, so while the C_S2 switch is still half on the
error is estimated below 1e-3 of the reference packet in the cycles that step DEM. A second delay cell on each
DEM select would cost 72 MOS, and the selects could instead be latched while the enable is high. Neither is
built (design review R14, open for this pair).

**int1's output switch at the end of phi2 (design review R37), before az.** The ordering bench also times int1's
output switch against the end of phi2. `phi2_sample_before_output_ps` runs from the later of int2's sampling
switch opening and the comparator's strobe to the output switch opening, and `phi2_output_before_plates_ps`
from there to the first phi2 bottom plate opening. In lr_phases the output switch follows the auto-zero phase
alone, so it stays closed through slot 3 and opens only when the next phi1 begins. Both margins are therefore
about a whole slot, and the second is negative, so the hv switches' charge at the end of phi2 is still
integrated.

| Margin (ps), schematic | typical | slow_cold | fast_hot |
|---|---|---|---|
| phi2: samples before the output switch opens | +1000021 | +1000034 | +1000007 |
| phi2: output switch opens before the first plate | −1000097 | −1000111 | −1000089 |
| phi2: int2 and adder sampling switch before the first plate | −14.9 | −14.7 | −13.6 |
| phi2: comparator strobe before the first plate | −75.4 | −76.1 | −81.7 |

These come from `signoff sim signoff/lector_rail.toml ordering --corner C` on the committed circuits with the
logic of commit a22dabb (schematic). The plates open before int2's sampling switch and the strobe because
every select and phase reaches its switches through two cells from the same logic edge. An output switch that
opens after the samples therefore opens after the plates, whatever one or two cells are added in lr_phases.
Opening it from the strobe through a three-input NOR in place of nor2_2 would, by estimate (not run), leave it
about one gate delay after the plates. Ordering the pair by construction needs the phi2 plates held back behind
the samples, with a cell on each of the twelve selects or an enable that gates them all (the set-aside branch,
28 MOS more in lr_top). That restructures the drivers, so it is not done here.

**Start-up stop with the extracted front end.** With lr_frontend extracted, the convert and ordering decks at
slow_cold stopped with a timestep too small at 1.82 µs of the supply ramp (vdd 0.42 V), before the diodes
carried current. The schematic front end passed the same start. On the quiet ramp before it, ngspice had
doubled its step up to 0.2 and then 0.4 µs, and the step after them failed at every cut, as in design review
R12. Runs of 60 µs of the convert deck at the three corners and both currents gave:

| Variant | Result |
|---|---|
| chgtol = 1e-15 | stopped at typical (36 µs) and fast_hot (28 µs) |
| gmin = 1e-10 | stopped at slow_cold (1.82 µs) |
| rshunt = 1e10 (100 pS from every node to ground) | passed all six, then stopped at slow_cold at the same point once the logic held the integrators in reset |
| the supply ramp given in 50 straight pieces of 0.1 µs | see the table of the final runs below |

A ramp of many pieces puts a breakpoint every 0.1 µs, and ngspice restarts its step small after each one, so
the power-up is taken in steps of a few nanoseconds and the rest of the run is not touched. On 4 µs copies of the
stopping slow_cold deck, this ramp and a maximum step of 20 ns or 100 ns each passed the point where the plain
ramp stopped. The branch's convert and ordering decks use the ramp of 50 pieces.

**Stray phi2 before the first reset.** After reset release, lr_control made a phi2 in the partial first cycle,
before the first slot 0. It integrated onto the unreset int1 and drove it to 1.1 V, and the reset in the first
slot 0 then pulled C_int1's plate from there to vmid. That charge went into vmid, which rose by 0.27 V and came
back over about 1.5 µs, so int1 was reset to the wrong level and began the first half 0.35 V from vmid. The
ramp weighting counts these first cycles most, and mu_I erred by 0.038 to 0.051 at typical and fast_hot at ±36 A
in that run, which was `signoff sim signoff/lector_rail.toml convert` at both corners on a scratch copy of the
branch before this fix, with the helper's first summing-node switch and the schematic front end. On the branch, phi2 and the second packet window wait for the first slot 0, and the
logic holds every integrator in auto-zero and reset while it is itself held in reset, so int1 starts at vmid.
The logic on the main line kept the stray phi2 after the branch was set aside, and its conversions in the
`.ci/run` of commit 977606f met mu_I.

The fix is now in `rtl/lr_control.sv` without the rest of the branch: phi1 and the integrator reset are held
while the logic is in reset, and phi2 waits for the first whole slot 0. Bringing it back showed a second fault
of the slot count. Both of its bits toggled from the raw release, so a release while the clock was high gave a
falling edge first and the slots ran backwards (slot 0, 3, 2, 1), with the strobe right after phi1 and no
cycle ever counted. The benches release reset while the clock is low, so no run met it. Both bits now wait in
slot 2 until the synchronised release, which comes on a rising edge, and the logic always leaves reset with a
slot 2 without phi2, a slot 3, and then the first slot 0 with the reset of the first half. The logic bench
(`make logic`) releases reset at 250, 750, 1250 and 1750 ns after a rising edge and fails on a phi2 before the
first phi1, on any phase out of the order phi1, phi2, strobe, and on a phi1 or integrator reset that is not
held while the logic is in reset. With the logic of the main line it reported 60 failures, four of them a phi2
before the first phi1, and with this logic it reports none. No conversion has been run with it.

**Gain bench read settling, not gain (design review R16).** The ramp bench read vmid − 0.2 V only 0.25 µs after
the 1.7 µA ramp reversed, while the loop still settled, and read every level with the ramp current through the
output switch, whose resistance changes with level. Read at rest, the first amplifier gives 44.5, 44.4 and 43.9 dB
at typical, so the 25 to 29 dB at the low end came from the bench. amp_gain now steps each output to its six
levels with charge from a MIM sampling capacitor and reads after 3 µs at rest. It removes the input drift from
leakage onto the auto-zeroed gates (up to 30 µV/µs at 125 °C) and covers int2 at vmid ± 0.25 V.

**Cascodes on both sides of lr_amp (gain open at 125 °C).** The stacked replica held the NMOS input at
V_DS = V_GS, 301 mV at slow_cold, which left its cascode 82 mV. A dense diode at I_u/2 now sets the cascode gate,
so the input's V_DS follows its saturation voltage from 114 mV at slow_cold to 185 mV at 125 °C, and the PMOS
side has a cascode biased the same way. Cascodes of L = 4 µm cut the small loops to 53° of phase margin and left
int1 2.5e-3 off at 1 µs, because the cascode bias recovered slowly from output steps, so the NMOS cascode is
3 µm and the PMOS cascode 1 µm, and the coupling capacitors are 1.5 times larger. The NMOS device gain falls
below 20 at 150 mV of V_DS at 125 °C, which leaves int1 2 to 4 dB short there. The nb = 2 amplifiers draw
2.95 µA instead of 2.4 µA at typical.

| Run (schematic, `signoff sim ... BENCH --corner C`) | typical | slow_cold | fast_hot | ss, 1.14 V, 125 °C | ff, 1.14 V, 125 °C |
|---|---|---|---|---|---|
| amp_gain, int1 low / mid / high (dB) | 59.97 / 61.40 / 62.47 | 63.36 / 64.88 / 65.81 | 56.15 / 57.68 / 58.61 | 56.93 / 58.18 / 57.90 | 55.90 / 57.39 / 57.67 |
| amp_gain, int2 low / mid / high (dB) | 59.61 / 61.49 / 62.65 | 62.96 / 64.95 / 65.85 | 52.40 / 57.31 / 58.28 | 56.28 / 57.95 / 55.14 | 51.81 / 57.03 / 56.34 |
| amp_gain, int1 input / cascode V_DS at vmid − 0.2 V (mV) | 140 / 231 | 114 / 271 | 185 / 175 | 182 / 234 | 183 / 171 |
| stability, worst phase margin | 74.2° | 72.1° | 73.2° | 73.2° | 73.3° |
| settling, int1 error at 1 µs | 4.0e-4 | 8.0e-4 | 8.5e-4 | 8.6e-4 | 8.9e-4 |
| autozero, summing node kick / error / drift in the last 100 ns (mV) | 70.2 / 52.6 / 1.72 | 13.8 / 4.12 / 0.10 | 73.3 / 56.0 / 1.77 | 41.6 / 35.5 / 0.80 | 73.5 / 56.4 / 1.75 |

These runs were made on the amplifier before the integrators shared their phase block. After that change the
typical corner was run again: amp_gain 59.96 / 61.42 / 62.51 dB, stability 74.4°, settling 4.1e-4 and autozero
72.3 / 54.1 / 1.78 mV. The summing node still does not settle in phi1 (design review R15, open).

**Each amplifier holds its own summing node (design review R15, on the branch).** In auto-zero, XSIN connects
the summing node to the amplifier's own output, where the PMOS diode holds it at about 1/gm. The shared vsum
diode and its 2.4 pF are gone from lr_bias, which saves 0.43 µA (bias bench at typical: 3.15 µA against
3.57 µA). The net vsum is no longer driven, but it stays in the port lists of lr_bias, lr_frontend, lr_adc_i,
lr_adc_t, lr_backend and lr_top, because other benches still pass it through. lr_top keeps its device count
apart from the two MOS of the vsum branch (200 MOS of its own instead of 202, and the same 66 kit cells).

In auto-zero the summing node sits at vdd − V_SG of the input PMOS, from 0.71 V (ss, 1.14 V) to 1.0 V (ff,
1.26 V), so XSIN is a PMOS. An NMOS in parallel changed nothing at any of these levels and was left out. Keep
XSIN narrow (nb × 0.25 µm). When it is off at ff and 125 °C, its gate is only 0.26 V above the summing node
while up to 0.5 V lies across it, and its leakage into the output costs int1 settling and int2 gain there.

The autozero bench now kicks the summing node in alternate directions each cycle, so that int1 stays within its
swing, starts with the operating point in auto-zero, and reads the sixth and seventh phi1 against a twin
integrator without sampling capacitors, which gives the settled level. `sum_error_mv` is read 110 ns before
phi1 ends, `sum_end_error_mv` 10 ns before, and `sum_drift_mv` is the move between them. The settling bench
also starts in auto-zero, so that int1 begins its steps near vmid.

The runs below were made on the branch, with its amplifier. The figures of the committed circuits at the
crossings are in `doc/crossings.md`.

| Run (schematic) | summing node level | autozero error / at end / drift (mV) | settling, int1 error at 1 µs | stability, worst / int1 phase margin |
|---|---|---|---|---|
| typical | 0.843 V | 1.24 / 0.90 / 0.34 | 4.0e-4 | 74.4° / 99.0° |
| slow_cold | 0.716 V | 2.92 / 2.36 / 0.56 | 8.6e-4 | 73.9° / 98.7° |
| fast_hot | 0.995 V | 0.68 / 0.45 / 0.23 | 9.9e-4 | 73.2° / 100.1° |
| ss, 1.14 V, 125 °C, wcs | 0.801 V | 1.65 / 1.25 / 0.39 | 9.4e-4 | 73.4° / 98.4° |
| ff, 1.14 V, 125 °C, bcs | 0.877 V | 0.69 / 0.46 / 0.23 | 1.03e-3 | 73.4° / 100.0° |
| ss, 1.14 V, −40 °C, bcs | 0.710 V | 2.41 / 1.89 / 0.51 | 4.3e-4 | 73.2° / 99.2° |
| ff, 1.26 V, 125 °C, wcs | 1.006 V | 1.29 / 0.91 / 0.38 | 8.1e-4 | 73.1° / 99.1° |

The corner rows come from `signoff sim signoff/lector_rail.toml BENCH --corner C`. The crossings are copies of
the typical deck that signoff writes, with the model sections, `.temp` and vdd changed in the header, run by
ngspice on one thread. Before this change the bench, with its old stimulus, read 54 mV of error at typical,
4.1 mV at slow_cold and 56 mV at fast_hot. The node now settles 40 to 80 times closer at typical and fast_hot,
but only 1.4 times closer at slow_cold, and it misses the 0.1 mV budget everywhere.

The limit is the diode's transconductance. At typical the input PMOS gives 134 µS against about 24 pF on int1's
summing node, and the input gate adds about 9 pF more: XCN couples each kick onto the NMOS gate, and the
replica's 1/gm (about 49 kΩ) lets it move. This gives a time constant near 260 ns against the 0.9 µs left after
the kick. Copies of the typical autozero deck, with int1 and its twin changed, read as follows. The first two
rows keep a 2 µm switch, and the others use a transmission gate of nb units:

| Change to int1's amplifier | Extra supply current | autozero error at typical |
|---|---|---|
| replica of 2 units | 0.8 µA | 1.04 mV |
| replica of 4 units | 2.4 µA | 0.94 mV |
| nb = 10 and a replica of 4 units | 4.0 µA | 0.30 mV |
| nb = 12 and a replica of 3 units | 4.8 µA | 0.23 mV |
| nb = 16 and the replica buffered by an ideal source | above 6.4 µA | 0.03 mV |

A replica that is switched on only in auto-zero would give its units at no average current, but switching its
source kicked vbp by 27 mV, and the error rose to 2.9 mV. A wider XSIN also settles faster (0.85 mV with 8 µm),
but it leaks about 99 pA at fast_hot and takes int1 settling to 1.15e-3 there. None of these is kept. Meeting the
budget takes at least twice int1's amplifier current and a stiffer replica, which the supply budget has room for
but which was not tried in the whole circuit.

**Leakage with the new switch (on the branch).** The leakage bench at fast_hot reads 2.07 % (hold 64.0 µV, integration
−129.5 µV referred to the input), against 1.99 % (64.0 µV, −121.7 µV) before this change, both against a limit
of 0.05 %. Most of it was there before and comes from the floating plate and the stored gates. XSIN adds about
8 µV.

**Gain at 125 °C (design review R16, open).** These runs used the branch's amplifier, whose only change is the
summing-node switch. The amplifier is otherwise unchanged, and its gain still misses 60 dB for int1
at 125 °C. In the integrating phase at fast_hot, the input NMOS has a gm/gds of 18 and its cascode 31, while the
PMOS cascode has 237, so the NMOS side sets the output resistance. The split-gate capacitors pass only about two
thirds of the summing node's swing to the gates (doubling both raised the gain by 1.6 dB). Trials on copies of the
fast_hot amp_gain deck gained too little:

| Change | int1 low / mid / high (dB) | int2 low (dB) |
|---|---|---|
| none | 56.13 / 57.69 / 58.63 | 51.52 |
| NMOS cascode 16/4 µm | 56.72 / 58.44 / 59.29 | 50.40 |
| NMOS cascode 24/6 µm | 57.01 / 59.43 / 60.21 | 48.36 |
| input NMOS and replica 8/2 µm | 55.16 / 56.63 / 57.49 | 50.70 |
| both split-gate capacitors doubled | 57.70 / 59.29 / 60.19 | 53.15 |
| XCN halved | 54.36 / 55.92 / 56.93 | 49.87 |

| Run (schematic) | amp_gain int1 low / mid / high (dB) | amp_gain int2 low / mid / high (dB) |
|---|---|---|
| typical | 59.96 / 61.40 / 62.49 | 59.62 / 61.46 / 62.63 |
| slow_cold | 63.36 / 64.88 / 65.72 | 62.93 / 64.91 / 65.85 |
| fast_hot | 56.13 / 57.67 / 58.60 | 51.74 / 57.29 / 58.31 |
| ss, 1.14 V, 125 °C, wcs | 56.91 / 58.15 / 57.93 | 56.18 / 57.92 / 55.47 |
| ff, 1.14 V, 125 °C, bcs | 55.89 / 57.34 / 57.67 | 51.20 / 56.99 / 56.56 |
| ss, 1.14 V, −40 °C, bcs | 62.65 / 64.12 / 64.83 | 62.23 / 64.15 / 64.76 |
| ff, 1.26 V, 125 °C, wcs | 55.72 / 58.13 / 59.13 | 49.32 / 57.60 / 58.57 |

At ff, 1.26 V, 125 °C with wcs passives, int2 reads 49.3 dB at vmid − 0.25 V, below its 50 dB. The same copy
of the deck read 49.8 dB before this change. int1 settling at ff, 1.14 V, 125 °C reads 1.03e-3 (0.96e-3
before). Both of these crossings miss their budgets.

The bias and startup benches pass at the three corners after the vsum branch was removed: settling after a 1 µs
ramp takes 3.8 µs (typical), 6.0 µs (slow_cold) and 1.7 µs (fast_hot), and 0 µs after a 1 ms ramp.

**First whole conversions.** In the project's `signoff run` both fast_hot conversions finished: mu_I erred by
0.0088 (+36 A) and 0.0131 (−36 A), and mu_T by 0.0094 and 0.0153, the last just over the 0.015 limit. The
halves of mu_I differ by about 0.19, which is int1's offset of about 3.5 mV referred to the input at 125 °C,
and chopping removes it from the sum as design review R1 intends. The typical and slow_cold runs stopped as
above.

**Convert CPU time (design review R10, R13, open).** The XSPICE bridges cut ngspice's trtol to 1, and
`xtrtol=7` halves the time points again. With chgtol at 1e-16 C, a conversion of lr_top as of commit 977606f took
about 82 CPU-minutes at typical and slow_cold and 76 at fast_hot (its `.ci/run`, one core each with eight runs
side by side), and the whole CI 480 CPU-minutes, against budgets of 12 and 200.

A profile of a 40 µs copy of the convert deck (perf, typical) puts 61% of the time in the PSP model's
evaluation and 15% in the maths library, so the time goes with the number of MOS and of Newton iterations.
The solver takes 5%. About 85% of the time points fall within 10 ns of a clock edge, where the driver and latch
transitions advance in steps of 1 to 3 ps: 70 to 90 points a slot at edges that start a phase and 150 to 160 at
edges that end one, against 20 in the settling part of a slot. The attempts, all on copies of the convert deck
at typical (the short ones 60 µs or 150 µs long, with other runs sharing the machine):

| Variant | CPU against chgtol = 1e-16 | Result |
|---|---|---|
| chgtol = 1e-15 | −29 % (150 µs) | finished 150 µs; no whole conversion run |
| chgtol = 3e-16 | −17 % (150 µs) | finished 150 µs |
| chgtol at its default (1e-14) | −55 % (60 µs) | the stops of design review R12 are known from this setting |
| xtrtol = 20, chgtol = 1e-15 | −68 % (60 µs) | stopped at 69 µs at −36 A (timestep too small) |
| xtrtol = 50, chgtol = 1e-15 | −80 % (60 µs) | stopped at 137 µs and 180 µs |
| the stopping run above with itl4 = 100 | no change | stopped at the same time point |
| bypass = 1 | +8 % | no gain |
| reltol = 2e-3, chgtol = 1e-16 | −38 % (150 µs) | whole conversions at typical: 29 CPU-min each, mu_I error 0.0027 (+36 A) and 0.0073 (−36 A), mu_T error 0.0055 and 0.0085 |

The last variant took the convert deck of the branch above, and on the circuit of commit 141bf98 its mu_I
figures at typical were within 0.0003 of the run of commit 977606f. mu_T moved by 0.002, which is less than one
decision early in a half can move a ramp-weighted mean (up to 2/M = 0.016). It was not run at slow_cold and
fast_hot on that circuit, where mu_I at −36 A stood within 0.0023 of its limit, so this commit keeps the convert
deck of commit 141bf98 with reltol at its default. A larger xtrtol gives the step room to grow across a latch
transition again, and the stops return. One conversion still takes about seven times the budget of 12
CPU-minutes.

**Time points at the taps and the DEM delay cells (design review R25, R35).** Each lever was measured with
`rusage all` on copies of the slow_cold +36 A convert deck that `signoff sim` writes (commit 3e5879b, schematic),
run by ngspice on one thread with three to six other simulations on the machine. The first table covers the
first 100 µs, the second the first 60 µs.

| Variant, 100 µs | CPU-s | accepted / rejected time points | iterations |
|---|---|---|---|
| as committed (chgtol 1e-16, reltol 1e-3) | 138.3 | 15481 / 6339 | 64774 |
| reltol = 2e-3 | 93.3 | 9635 / 3492 | 41049 |
| chgtol = 1e-15 | 96.0 | 9957 / 3760 | 44502 |

| Variant, 60 µs | CPU-s | accepted / rejected time points | iterations |
|---|---|---|---|
| as committed | 65.3 | 7666 / 3072 | 31768 |
| trapezoidal integration | 63.8 | 8104 / 2990 | |
| logic bridge edges of 3 ns instead of 1 ns | 53.2 | 5734 / 2128 | 25852 |
| logic bridge edges of 0.2 ns | 76.7 | 9283 / 3759 | |
| tap inductance of 1 pH, for diagnosis only | 40.6 | 4631 / 1415 | 19895 |
| 200 fF pad at each pin | 102.0 | 13728 / 5718 | |
| 200 fF pad with 100 Ω between pad and pin | 96.6 | 13435 / 5598 | |
| 150 fF pad with a 100 Ω substrate return (kept) | 52.5 | 5309 / 1731 | 22410 |
| 150 fF pad with a 50 Ω substrate return | 61.0 | 5670 / 1926 | |
| the kept pad and the DEM selects through an RC (kept) | 41.0 | 5276 / 1698 | 22081 |
| the kept pad and chgtol = 1e-15 | 40.9 | 3813 / 1151 | 16805 |

The time points of one clock edge showed where the extra points went. At every other edge, when the input
switches moved, the step fell to 1.4 ps for about 100 points in a row, and the saved sense_p swung ±2 mV with a
period of about 20 ps. The bench's 1 nH tap inductance rang against the few femtofarads of the pin. A pad
capacitance alone lowered the ring to about 11 GHz but left it undamped, so it cost more. The convert and
ordering decks now land each tap on a pad of 150 fF whose return through the substrate is 100 Ω, which
damps the ring and removes a third of the time points. The remaining points, about 120 per clock edge, fall
within the 1 ns in which the drivers, the phase block and the switches change state, at 6 to 20 ps each.

Load time is 90 % of the CPU time, and it grows with the number of MOS that are evaluated at every iteration.
The nine kit delay cells on the DEM selects held 72 of lr_top's 416 MOS, and they switch only when DEM steps.
lr_drivers now buffers each select with a buf_1 and delays it through 20 kΩ of rppd into 50 fF of MIM, which
cuts 36 MOS and puts the unit currents' move 768 ps (typical) and 903 ps (slow_cold) after the last φ2 plate,
against about 300 ps with the delay cells (`signoff sim signoff/lector_rail.toml ordering --corner
typical,slow_cold` on commit ab358b2, schematic). The same cut in iterations cost 20 % less CPU.

A whole slow_cold +36 A conversion with both changes took 1072 CPU-s (17.9 CPU-min, 139890 accepted and
47403 rejected time points, 597715 iterations, with five other simulations on the machine) and read mu_I =
0.37694 and mu_T = 0.40437, against 0.3772 and 0.4044 in the `.ci/run` of commit 977606f. The first 100 µs of
the committed deck took 138 CPU-s under a like load, which puts its whole conversion near 25 to 30 CPU-min,
so the two changes give about ×0.65. reltol = 2e-3 or chgtol = 1e-15 would give about ×0.65 more, but neither
was run over six whole conversions against the present setting, so neither is kept (design review R38). A
conversion therefore still takes about one and a half times its budget of 12 CPU-minutes.

Two `.ci/run`s of the merged circuits on clean clones, each alone on the 8 cores, took 217.5 CPU-minutes
(commit 9872165, 29.1 minutes of wall time) and 256.1 CPU-minutes (commit ab634d6, 34.0 minutes). The second
differs only in its supply ramp of 200 pieces, which changes the first 5 µs of each conversion, and its
conversions took 25.8 to 31.0 CPU-minutes against 21.2 to 25.4 in the first. The spread is the machine's, so
the budgets are read against the larger figure.

## Mismatch runs

`make mc` runs the mismatch rows at more seeds than CI does, dvbe at 100 seeds and offset at 30 seeds at each
corner, and writes their row tables to `doc/mismatch.md`, failures too. Its last run (commit 27ea6e5 with the
summary of `lector_rail/mc.py` that followed it, schematic) read the following. dvbe's worst seed erred by 0.0031 %
(seed 68), against 0.1 %. The offset row has no worst figure, because every run at typical and fast_hot stopped
when int1 left its linear range (0.209 and 0.257 V from vmid). At slow_cold 29 seeds read 42.0 to 73.4 µV against
25 µV, and seed 24 stopped with a timestep too small at 9.79 µs at the first npn13G2 of diode array A.

## Front-end layout (lr_frontend)

`make layout` runs `layout/frontend.py` with KLayout's Python module (`$PYTHON_EXE`) and the kit's PCells, and
writes `build/gds/lr_frontend.gds`. It also renders `doc/frontend_layout.png` with `layout/render.py`, so the
picture is generated and must be remade whenever the script changes.

![lr_frontend layout](frontend_layout.png)

**Capacitor array.** The 67 units of 14.14 × 14.14 µm (C_S1 = 56, C_S2 = 10, C_S3 = 1) sit on a 19 µm pitch in an
11 × 11 grid. The outer ring is dummies, and so are the corners and the middle of the left and right columns of
the inner 9 × 9, which leaves exactly 67 places. C_S3 is the centre unit, C_S2 is the eight units around it
plus one two places above and one two places below, and C_S1 fills the rest. Every group is symmetric about the
centre in both axes, so each has its centroid there. The top plates are joined on TopMetal1 into the summing
node, which leaves the array between the two bottom dummies under the middle. The bottom plates reach Metal4
tracks under their rows, which C_S1 collects on the left and C_S2 and C_S3 on the right. Both plates of every
dummy go to vss, so LVS drops them as shorted.

**Switches and int1.** The two thick-oxide input switches sit beside the array's lower left corner, next to C_S1's
collector. The reference switches, int1's amplifier and its switches stand in one row between two channels of
Metal4 tracks, NMOS on the left and PMOS in one well on the right, and C_int1, XCP and XCN stand right of the
array in that order, beyond the end of the device row. Each device of the schematic with m = 8 is one device of
eight fingers. The shift source XMPS keeps fingers of the replica's 2 µm, because a wider finger carries more
current at the same W/L, and its eight gates of 16 µm make the row about 150 µm longer. The level-shift resistor
XRS is the kit's rppd PCell with the schematic's w, l and bends, turned so that its segments lie along the row,
right of the PMOS well. The amplifier and integrator are the
`AMPLIFIER`, `RESISTORS` and `INTEGRATOR` lists in the script, each device named with its drain, gate and source
net, so a changed schematic needs only those lists edited. Every other net gets its own track in the channel
above the row, and every port is labelled on Metal4 at the block's left edge. vsum and vmid are labelled but
reach no device, because the amplifier holds its own summing node and the reset joins C_int1's plates.

**Stored gates (design review R28, R34).** The amplifier's stored gates (pgate, ngate and nref) run in a quiet
channel below the device row, each on its own Metal4 track between vss shields, and every device terminal on them
drops down into it. Every clock and int1's output rise to the channel above the row, so outside the switches
that touch a stored gate no clock or output wire runs beside it or crosses it. XCP and XCN stand beyond the right
end of every clock track, and their top plates drop straight into the quiet channel past the summing node's track
only. The chop-steered lines run as adjacent pairs at the bottom of the upper channel (sel_p beside sel_n,
sel_da beside sel_db, and the same for the complements and the C_S3 selects). The summing node stays the top
track of the upper channel with vss below it.

Four details were found on the extraction. The auto-zero switch XSPG has its other terminal on its drain and
pgate on its source, taken straight down from its strip with no strap under the drain. With pgate on the drain,
the output coupled 0.79 fF to it, and with the usual source strap 0.45 fF. XMPB stands between the reference
switches and XMP, because the rising drop of diode_b beside XMP's gate drop coupled 0.75 fF. The switches and
dummies on a stored gate (XSNG, XDN, XSPG and XDP) have their clock contacted 1 µm higher on the gate poly,
because with the half-size dummies at the usual height holdb coupled 0.121 fF and hold 0.115 fF to pgate (0.064
and 0.062 fF at 0.5 µm). The bias devices stand between those switches and the integrator's output switch,
because XDP beside XSOUT coupled int1's output 0.11 fF to pgate.

`make extract` prints these couplings with `lector_rail/coupling.py` from signoff's own extraction
(`signoff extract signoff/lr_frontend.toml lr_frontend`, which writes `build/extracted/lr_frontend.spice`) and
fails when one is over its budget. The budgets are those of the architecture's layout coupling row. The first
column is the layout before the quiet channel, the second the quiet channel with the amplifier of that time
(commit 3de0205), and the third the amplifier with its level shift, its phi2 short, dummies and plate-joining
reset (commit 555e276).

| Coupling, extracted (fF) | Budget | Commit 3e5879b | Commit 3de0205 | Commit 555e276 |
|---|---|---|---|---|
| int1's output to pgate, ngate, nref | 0.5 | 7.10, 0.09, 0.21 | 0.38, 0.01, 0.00 | 0.01, 0.03, 0.07 |
| worst clock to pgate | 0.1 | 1.08 (holdb) | 0.055 (hold) | 0.054 (holdb) |
| worst clock to ngate | 0.1 | 1.07 (hold) | 0.013 (hold) | 0.027 (holdb) |
| worst clock to nref | 0.1 | 2.01 (hold) | 0.049 (hold) | 0.034 (hold) |
| worst chop pair difference to a stored gate | 0.02 | 0.012 (sel_dab, sel_dbb to nref) | 0.000 | 0.002 (sel_eab, sel_ebb to nref) |
| worst chop pair difference to the summing node | 0.07 | 0.004 | 0.002 (sel_dab, sel_dbb) | 0.005 (sel_dab, sel_dbb) |
| pgate to ngate | | 29.1 | 0.77 | 0.87 |
| shift and plate to pgate | | | | 0.40, 0.04 |
| hold, holdb to the summing node | | 1.02, 0.03 | 1.02, 0.03 | 1.09, 1.03 |
| int1's output to the summing node | | 0.04 | 0.08 | 5.00 |

With the level shift, XSPG joins pgate to shift rather than to int1's output. shift follows the output through
the rppd at a fixed current and is joined to it in phi2, so its 0.40 fF acts on pgate as output coupling does,
and with the plate's 0.04 fF (the output while the output switch is closed) the output reaches pgate through
0.44 fF in all. Nearly all of it lies inside XSPG's own cells, where its drain and source strips run side by side,
because without those cells shift coupled 0.003 fF to pgate (commit 66cdf67). XSIN is now a transmission gate from the summing node to the output, so its two
terminals and its clocks rise side by side, and the output couples 5.0 fF and each of hold and holdb about 1 fF
to the summing node. Before, hold coupled 1.0 fF along XSIN's own gate and drain drops. Those edges are the same
in both chop states. Swapping XSIN's drain and source doubled that coupling, because the summing node's drop then
ran beside XSNG's gate, which is hold too. The shields load pgate with 56 fF and ngate with 72 fF to vss (76.3
and 77.4 fF in all), against 75 and 70 fF of wiring before. The rppd's body is extracted as a floating net with
17 fF to vss, so its own capacitance does not load shift or the output in simulation.

**Running DRC and LVS.** Both run in `signoff/lr_frontend.toml`:

    make layout
    signoff run signoff/lr_frontend.toml --only drc,lvs,pex

| Check | Result | Run |
|---|---|---|
| drc (kit deck with its extra rules, no density, no antenna) | clean | commits 3de0205, dad3e45, 66cdf67 and 555e276 |
| lvs against spice/ | match (109 devices and 28 ports on commit 555e276) | commits 3de0205, dad3e45, 66cdf67 and 555e276 |
| pex (capacitance only) | 290 fF on the summing node and 474 fF on C_S1's bottom plate | commit 3de0205 |
| pex (capacitance only) | 306 fF on the summing node and 474 fF on C_S1's bottom plate | commit dad3e45 |
| pex (capacitance only) | 310 fF on the summing node and 474 fF on C_S1's bottom plate | commit 66cdf67 |
| pex (capacitance only) | 320 fF on the summing node, 474 fF on C_S1's bottom plate, 1888 fF of wiring in all | commit 555e276 |

In every run the lvs check also failed one item of its own, because the pending list still names lr_frontend's
LVS, under which nothing fails any more.

**Dogbone dummy left open.** XDN's finger of 0.15 µm is drawn by the PCell as a dogbone, whose contact strips start
20 nm above the active's edge and whose gate ends 75 nm lower above the active than at full width. The source
strap and the gate bar of the script missed both, so LVS found XDN's gate and one terminal unconnected. The source
strap now reaches 0.1 µm into each strip, and the gate bar sits on the drawn gate's end.

**Unused port labels outside their metal.** vsum and vmid reach no device with the new amplifier, so their tracks
shrank to the label's width and DRC reported Pin.f_M4 at both. Every port track now runs at least 1 µm from the
left edge.

The schematics of lr_frontend and lr_integrator hold no estimated wire loads, because LVS refuses ideal
capacitors and the extraction supplies them. `signoff/lector_rail.toml` takes lr_frontend from its layout, so
the convert, offset, leakage and ordering benches simulate the extracted front end. lr_integrator is also used
undrawn in lr_backend and lr_adc_t, which keep an estimate of 2 fF for its plate. The plate is inner to
lr_integrator, so the estimate sits on the integrator's output, which the closed output switch joins to it. The
ordering, offset and leakage decks ramp the supply in 50 pieces, because with the extracted front end the
slow_cold conversion once stopped at 1.8238 µs of the plain ramp. The convert deck keeps its plain ramp, because
its conversions were validated with it.

**Planted layout fault.** `tests/faults/layout_cs1_unit_on_cs2_track.patch` moves the bottom-plate vias of the C_S1
unit at row 5, column 7 of the array onto C_S2's track, which runs under that unit, so C_S1 has 55 units and C_S2
has 11. `signoff run signoff/lr_frontend.toml --only faults -v` reports it caught by LVS, because the merged C_S1
and C_S2 areas differ from the schematic (10997 against 11197 µm² and 2199 against 1999 µm²). It is bound to lvs
and not to the leakage row, because the leakage row gives no figure on the clean block yet, and under a layout
fault a deck may probe only nets labelled in the top cell, which the summing node, the held plate and C_S1's bottom
plate are not.

**Leakage row of the drawn block alone.** A configuration of kind analog accepts only drawn cells in its
benches, so `signoff/lr_frontend.toml` runs `benches/frontend_leakage.sp`, where lr_frontend is the only
project cell. Its levels (vbp, vbn, vsum, vmid) are ideal sources, and each diode is a source behind its
small-signal resistance in DEM state 0, all at the fast_hot values of the bias bench. The phase cells and the
drivers are the kit cells of lr_phases and lr_drivers, and int2's sampling capacitor and switches are kit
devices. In `signoff sim signoff/lr_frontend.toml leakage --corner fast_hot` on commit d860524 (extracted without
wire loads, about 2.3 CPU-min) the summing node ended every φ1 within 0.02 mV of vsum, but int1 still left its range (0.450 V
from vmid), so the row has no figure. int1 rose by 6.8 and 5.1 mV a cycle in the two chop states. Once
auto-zero opened, the summing node stood about 1.7 mV above vsum for the rest of the cycle, and that step across
about 20 pF of sampling capacitors puts about 6 mV a cycle into C_int1. A fit of the summing node against int1
splits the step into about 1.0 mV from the amplifier's finite gain (about 52 dB there) across the 0.44 V between
its auto-zero output (0.996 V) and vmid, and 0.5 to 0.7 mV of switch charge when auto-zero ends. That is about
2.4 mV in each chop state referred to the input, against the 0.3 mV of the plan. Read again with the range check
lifted (a diagnostic, not a figure), the run gave 2.56 %, and its input path alone 9.6 µV against 4.68 µV.
So the stiff level settles the summing node as design review R15 asks, and what remains is the amplifier's own
offset in each state, which needs its auto-zero output level near vmid, more gain (R16), or both.

With the quiet channel (commit 3de0205, amplifier of that time) the same row in `signoff run
signoff/lr_frontend.toml` still gave no figure, because int1 left its range by 0.290 V from vmid instead of
0.450 V. With the amplifier's level shift (commit dad3e45) int1 stayed within 0.174 V and the row read 2.633 %
against 0.05 %. The chop states read −774 and +281 µV in all. After chopping, the input path gave 3.6 µV and the
held plate −3.7 µV, but int1's drift in slot 3 left −246 µV. The summing node now has a
transmission gate to the output (XSIN) instead of an NMOS to vsum, so the likely path is that gate's leakage at
125 °C across int1's swing, which differs between the states because the input does. This cause is inferred and
was not run apart. The deck's ideal vsum and vmid sources reach nothing in the front end any more.

**Summing-node coupling.** The extracted netlist of commit d860524 couples the summing node to each bottom plate by
1.73 fF per C_S1 unit, 1.96 fF per C_S2 unit and 2.29 fF for C_S3 (0.58, 0.65 and 0.76 % of a unit), which
shifts C_S3/C_S2 by +0.11 % and C_S1/C_S2 by −0.08 %. From the geometry it comes where the top-plate joins
cross the bottom plates' rims and where the row tracks pass between units, but this split was not extracted
apart. Units beside a dummy get a stub on that side, so that every unit has four such crossings, which raised
C_S1's figure from 1.66 fF toward the others. The quiet channel left these figures unchanged (1.73, 1.96 and
2.30 fF on commit 3de0205). The first cut ran the summing-node track beside C_S3's
in the channel and gave C_S3 17.6 fF (5.9 %), so the summing node now runs as the channel's top track with vss
below it.

## Front-end offset and leakage benches

**Offset bench (design review R19, R21, R29).** `benches/offset.sp` runs lr_frontend with lr_bias, lr_core held
in DEM state 0 (diode A low), the cells of lr_drivers that the front end uses, and int2's sampling capacitor with
its two switches as the load. Its far plate sits on vsum, where int2's auto-zero holds it in φ1. The sequence
comes from `benches/cosim/lr_offset_sequence.sv` through d_cosim. It counts slots as lr_control does and decodes
the selects with lr_control's equations, so the second chop state inverts every packet into int1. The bench
takes the specification's measurement. With the input shorted through the taps, int1 is reset at the start of
each chop state and integrates 64 cycles without reference packets: C_S2 samples the low diode and C_S3 vss
in both phases, so their switches still open and close as in a conversion. The run is as follows:

| Stage | Cycles | Chop state | Reference packets | Use |
|---|---|---|---|---|
| lead-in | 8 | second | + − − + | gain fit, and it keeps the power-up transient out of the states |
| state ahead | 64 | second | none | gives the first measured state the history of the second |
| first state | 64 | first | none | measured |
| second state | 64 | second | none | measured |

`lector_rail/offset.py` then does the following:

1. It fails if int1 leaves vmid ± 0.2 V at any read, if a chop state holds a reference packet (the deck records
   C_S2's select of the high diode), if a lead-in cycle holds none, or if the states are not in the order above.
2. It fits the amplifier gain A from the summing node's move against int1's move within each lead-in cycle,
   where the packets move int1 by about ±53 mV.
3. It divides each measured state's drift from its reset by Σ(1 − l)^k over the 64 cycles, with
   l = C_sum/(C_int1 A), refers it to the input through C_int1/C_S1, and prints the chopped half-difference
   of the two states as the residual.

A positive input raises int1 in the first state and lowers it in the second, so an offset of int1 itself drifts
int1 the same way in both states and cancels. The state ahead is needed because the reset kicks the shared
levels (below) by an amount that follows int1's excursion at the end of the state before. Without it the first
state followed the lead-in, which returns int1 to its start, and the second followed the first, 110 mV up at
typical. The second state's first cycles then took 7.5 mV more than the first's, and the residual read −22.7 µV
at typical, +10.0 µV at slow_cold and −36.3 µV at fast_hot. A chop source of 800 µV, which sent int1 down
instead of up, turned the typical reading into +19.8 µV.

Before that, the bench added the reference packets + − − + in both chop states and took their leak-weighted
residue off each drift, because int1 left its range without them. Its known-answer runs without a source read
39.6 and 63.1 µV at the two gains, and at slow_cold its states read +537 and −425 µV (design review R29).

The deck has 161 MOS, 18 npn13G2 and 76 cap_cmim. At ngspice's default chgtol the kit cells' few femtocoulombs
held the step near each edge for about 50 time points, so the deck keeps the default reltol with a loose chgtol.
The core alone is a third of its CPU time, which a diagnostic copy with the diodes replaced by sources showed
(not kept). The deck prints ngspice's `rusage all` after the transient.

**Timestep too small at fast_hot (chgtol).** With chgtol = 0.1 pC, as the packet bench had it, seed 9 at
fast_hot stopped at 309.006 µs, 1 ns after the reset that starts the first measured state, naming the first
npn13G2 of array A, as in design review R12. Copies of that run (the assembled deck run by hand with the kit's
OSDI models, schematic) passed the point and finished with chgtol = 50 fC (119 s), 30 fC (144 s) and 10 fC
(174 s). At typical without mismatch, in two copies run side by side, 10 fC took 155 s and 56500 time points
against 59 s and 23700 at 0.1 pC, so the deck takes 50 fC. The tighter tolerance moved single seeds by up to
4 µV (slow_cold seed 10 from −2.6 to −6.7 µV, seed 3 from −2.6 to +0.8 µV), so the bench resolves a residual
only to a few microvolts.

| Run (`signoff sim signoff/lector_rail.toml offset --corner typical,slow_cold,fast_hot --samples 10 -j 2`, schematic, 10 seeds) | Residual | State 1 | State 2 | Gain | int1 peak | ngspice time |
|---|---|---|---|---|---|---|
| typical | −8.7 to −6.2 µV | +680 to +729 µV | −746 to −696 µV | 61.7 to 62.5 dB | 0.134 to 0.145 V | 92 to 104 s |
| slow_cold | −6.7 to +0.8 µV | +371 to +399 µV | −406 to −377 µV | 65.9 to 67.1 dB | 0.102 to 0.114 V | 88 to 92 s |
| fast_hot | −35.2 to +4.8 µV (missed at seed 3, limit 25 µV) | +895 to +1070 µV | −1079 to −966 µV | 59.8 to 61.1 dB | 0.171 to 0.191 V | 108 to 121 s |

The ngspice times are the elapsed times of `rusage all`, two of these runs at a time with three to five other
runs on the machine's 8 cores, so fast_hot stands at the design review's 2 CPU-minutes. Without mismatch and at
chgtol = 0.1 pC the bench read −7.9 µV at typical, −2.5 µV at slow_cold and −8.4 µV at fast_hot. Each state's
offset of 0.4 to 1.1 mV is the unsettled summing node of design review R15 and the auto-zero level of R26,
which move int1 by 1.0 to 2.7 mV a cycle. int1 stays within 0.2 V over 64 cycles at every corner, but at
fast_hot only 9 mV is left for the worst seed. Seed 3 there reads +895 µV in the first state and −966 µV in
the second, and its residual of −35.2 µV is the difference of two states each about 26 times larger, so the
row waits for the smaller per-state offset of design review R26 (see the az-level runs below).

**Leak of int1.** The design review takes l = (1 + C_sum/C_int1)/A. With the summing node returned to vsum in
every φ1 and C_int1's plate floating, int1 keeps 1 + 1/A of its state through φ1 and
1 − (1 + C_sum/C_int1)/A through φ2. That leaves l = C_sum/(C_int1 A), about 3.35/A, and (1 + C_sum/C_int1)/A is
the gain error of each packet. The bench uses C_sum/(C_int1 A), which read a 50 µV source as 50.2 µV at 45.6 dB
in the packet bench's known-answer run, against 57.3 µV with the larger leak. In the typical run of the present
bench the step of each cycle falls by 0.22 to 0.23 % a cycle over cycles 10 to 63, against 0.25 % from the
formula and the fitted gain.

**Known-answer runs.** `make offset-known` runs the bench at typical four times, with and without a 50 µV
source in the sense line, at the amplifier's own gain and with 500 squares of rhigh from int1 to vmid. At the
lower gain int1 leaves its range (0.235 V) unless a chop source holds it, and a chop source of the same size is
then given to both gains. You run them with `make offset-known OFFSET_CHOP_UV=800 OFFSET_LOADED_CHOP_UV=800`:

| Known-answer run, typical, schematic, chop source 800 µV, chgtol 50 fC | Gain | No source | 50 µV source reads |
|---|---|---|---|
| nominal | 62.1 dB | +5.8 µV | 46.7 µV (missed, 5% allowed) |
| 500 squares of rhigh from int1 to vmid | 45.6 dB | +1.4 µV | 50.1 µV |

The two runs without a source differ by 4.4 µV, against 2 µV, so two of the four checks miss. At chgtol =
0.1 pC the same runs read +4.6 and +1.0 µV without a source and 46.4 and 49.5 µV for the source. At the nominal
gain the source moves int1 by 96% of C_S1/C_int1 × 50 µV in each φ2, and about an eighth of that comes back in
the φ1 that follows (the 0.1 pC runs). That is the input's own charge left on the summing node when φ1 ends,
which R15's slow summing-node level would give (inferred, not isolated), so the front end's gain to the input,
and not the bench's scale, is likely short. At 0.1 pC the source read 45.6 µV in the first state and 47.3 µV
in the second, but at 50 fC it reads 46.7 and 46.8 µV, so that difference was numerical. The residual without a
source still follows the chop source at the nominal gain: +5.8 µV with 800 µV, which sends int1 36 mV down in
each state, against −6.2 to −8.7 µV over the ten seeds without one, where int1 rises about 118 mV. How the
residual depends on int1's path was not isolated.

**Offset bench with the auto-zero level at vmid (branch az-level, not merged here).** The bench was also run on
a scratch clone of this branch at commit fca7dc2 (chgtol 0.1 pC) with the circuits of branch az-level, commit
d3136d6 (`git checkout az-level -- spice/`), with `--samples 0` (schematic, no mismatch):

| az-level, commit d3136d6 | typical | slow_cold | fast_hot |
|---|---|---|---|
| Residual | −0.31 µV | −0.05 µV | −0.78 µV |
| State 1, state 2 | +43.3, −43.9 µV | +9.8, −9.9 µV | −335.1, +333.5 µV |
| Gain from the lead-in | 57.9 dB | 60.8 dB | 45.6 dB |
| int1 peak (the lead-in's packets) | 0.053 V | 0.055 V | 0.058 V |
| ngspice time | 67 s | 62 s | 104 s |

Its known-answer runs need no chop source (`make offset-known`). Without a source both gains read −0.31 µV
(57.9 and 43.6 dB), and the 50 µV source reads 52.7 µV at 57.9 dB (missed, 5% allowed) and 51.2 µV at 43.6 dB.
On those circuits the leak l = C_sum/(C_int1 A) overstates what the states' own drift shows: over cycles 10
to 63 the step in each cycle falls by 0.23 to 0.24 % a cycle at typical against the formula's 0.43 %, by
0.16 % against 0.31 % at slow_cold and by 1.32 % against 1.76 % at fast_hot. The formula assumes that the
summing node returns to vsum in every φ1, while az-level holds it with the amplifier itself, so the leak of
int1 needs deriving again for that circuit before the bench's scale is right there. The fast_hot gain of 45.6 dB
is below the design review's 60 dB.

The same was then done with the later circuits of az-level (commit 88484e8) and the deck of this branch at
chgtol 50 fC (commit b27b2bc):

| az-level, commit 88484e8 | typical | slow_cold | fast_hot |
|---|---|---|---|
| Residual | +0.03 µV | −0.10 µV | −0.92 µV |
| State 1, state 2 | −23.3, +23.4 µV | −19.0, +18.8 µV | −498.4, +496.5 µV |
| Gain from the lead-in | 61.1 dB | 63.3 dB | 59.6 dB |
| int1 peak (the lead-in's packets) | 0.053 V | 0.065 V | 0.079 V |
| ngspice time | 99 s | 95 s | 124 s |

Its known-answer runs (`make offset-known`, no chop source) read +0.03 and −0.01 µV without a source at 61.1
and 45.4 dB, within 0.04 µV of each other, and the 50 µV source as 54.6 and 54.4 µV, both missed. The source
reads 60.8 µV in the first state and 48.4 µV in the second, so on these circuits the input's charge depends on
the chop state by about a quarter. Neither cause was isolated.

With az in slots 3 and 0 (commit 50fcb8b, `make offset-known`, front end extracted) the runs without a source
read 1.8 µV at 66.7 dB and 2.0 µV at 45.8 dB, and the 50 µV source reads 39.6 and 40.1 µV, still missed but now
alike in both states (39.9 and 39.3 µV). The whole conversions read mu_I within 1.4 % of its ideal, so the
circuit takes the input's charge within about 1.4 %, and the shortfall lies in how the bench refers int1's drift to the
input. Read against int1's level, the carry from the end of phi2 to the next slot 1 is collinear with the time
since the state's reset, so the leak could not be read apart from the recovery after the reset. The cause was
not isolated.

**Reset kicks vmid and vsum (open).** The reset pulls C_int1's plate to vmid while the summing node sits on
vsum, so int1's whole excursion at the end of a state flows into vmid and vsum (2.4 pF each). In the first
typical run of the packet bench vmid jumped by 0.26 V and vsum fell by 34 mV, and neither recovered within the
slot. int1 started the first state 51 mV from vmid. The auto-zero stored the low vsum, and its recovery added
22.5 mV to int1 in the first four cycles. A conversion meets the same kick at the start of every half. In the
typical run of the present bench, after states that end about 120 mV up, int1 starts each measured state 18 to
21 mV from vmid, and the φ1 that follows moves it by 5.6 to 6.4 mV in the first cycle and by about 1.3 mV a
cycle later on.

**Leakage bench (design review R20).** `benches/leakage.sp` is the offset bench at −36 A through the shunt and
its taps, with the reference packets of an ideal second-order loop at mu = −0.6973 in both chop states, from
the same sequencer built with that ratio. `lector_rail/leakage.py` takes three leakage terms in each state:
the input path (C_S1's bottom plate against its tap at the end of φ1 and φ2), int1's drift in slot 3 with
every switch but the output switch open (extended over the three slots in which int1 takes charge, after a fit
against the packet takes out the settling tail), and the held plate against the summing node in φ1 (after a fit
against the summing node's move). It refers each state's sum to the input, averages the states with the chop
signs, and prints the share of 9.36 mV as error_pct. A leak that is equal in both states cancels there, and
one that follows the input does not.

The fast_hot run (schematic, 2.2 CPU-min) printed no figure, because int1 reached 0.236 V from vmid. Read with
the range check off, it gives 0.10 % (9.6 µV), made of −4.0 µV from the input path and −264 µV and +278 µV from
int1's drift and the held plate. These two terms are as large as the leakage of an off output switch with
0.44 V across it at 125 °C, and they move with int1's level, so the figure does not stand until int1 stays in
range. With the sequencer that holds int1 in auto-zero and reset until release, as lr_control now does, the
same run stopped at 0.238 V (`signoff sim signoff/lector_rail.toml leakage --corner fast_hot`, schematic).

**Both benches on the extracted front end.** With the layout of commit 3de0205 and the present amplifier, the
offset and leakage benches were run on the extraction without mismatch (`signoff sim signoff/lector_rail.toml
offset --corner typical,slow_cold,fast_hot --samples 0 -j 1` and `signoff sim signoff/lector_rail.toml leakage
--corner fast_hot`):

| Run (extracted front end) | Residual | State 1, state 2 | Gain | int1 peak |
|---|---|---|---|---|
| offset, typical | no figure | | | 0.237 V (fails) |
| offset, slow_cold | 73.3 µV (limit 25 µV) | +662, −515 µV | 66.2 dB | 0.183 V |
| offset, fast_hot | no figure | | | 0.295 V (fails) |
| leakage, fast_hot | no figure | | | 0.285 V (fails) |

Against the schematic runs above, each state's offset at slow_cold grew by about a fifth, where the old layout's
extraction had raised the per-state offset of the conversions about threefold. The rest is still the amplifier's
own offset in each state (design review R26).

With the amplifier's level shift (commit dad3e45, extracted front end, the other blocks as schematics) the same
runs read 2.2, 13.1 and 3.3 µV at typical, slow_cold and fast_hot, with int1 within 0.104 V. `make extract` on
commit dad3e45 then ran the offset row at its ten seeds at each corner and both leakage rows:

| `make extract`, commit dad3e45 | typical | slow_cold | fast_hot |
|---|---|---|---|
| offset, worst of 10 seeds (limit 25 µV) | 6.3 µV | 18.1 µV | 27.6 µV (seed 3, missed) |
| seeds over 25 µV | 0 | 0 | 2 (27.6 and 25.9 µV) |
| int1's offset in each chop state | −85.7 to +79.6 µV | −192.5 to +164.4 µV | −463.3 to +449.1 µV |
| amplifier gain | 56.8 to 57.4 dB | 59.2 to 59.9 dB | 46.7 to 48.6 dB |
| leakage, whole input path (limit 0.05 %) | | | 2.643 % |
| leakage, drawn block alone (limit 0.05 %) | | | 2.633 % |

The offset row misses only at fast_hot, where the amplifier's gain is about 47 dB against the 60 dB of the plan
and each chop state carries about 0.4 mV against 0.3 mV. Both leakage rows read about −247 µV from int1's drift
in slot 3 (see the leakage row of the drawn block alone above).

After the shift current was routed into the output in both phases and the shift shorted in phi2 (commit 555e276),
`make extract` read the following, on the extracted front end with the other blocks as schematics:

| `make extract`, commit 555e276 | typical | slow_cold | fast_hot |
|---|---|---|---|
| offset, worst of 10 seeds (limit 25 µV) | 8.8 µV | 7.2 µV | 11.2 µV |
| int1's offset in each chop state | −451.9 to +454.1 µV | −387.6 to +386.9 µV | −822.2 to +828.9 µV |
| amplifier gain | 59.0 to 59.6 dB | 61.0 to 61.6 dB | 57.6 to 59.0 dB |
| int1's peak excursion | 0.127 V | 0.123 V | 0.182 V |
| leakage, whole input path (limit 0.05 %) | | | 2.536 % |
| leakage, drawn block alone | | | no figure: int1 left its range (0.248 V) |

The offset row is met at all 30 seeds, although each chop state now carries 0.4 to 0.8 mV against the 0.3 mV of
the plan, so int1 swings up to 0.18 V in the 64 cycles of a state. The leakage of the whole input path still reads
−243 µV from int1's drift in slot 3. The same bench on the front end's schematic (`signoff sim
signoff/lector_rail.toml leakage --corner fast_hot --schematic`, which has no wire loads any more) read 2.823 %,
with −267 µV from that drift, so the miss does not come from the layout. The deck of the drawn block alone holds vsum and vmid at ideal levels that
reach nothing in the front end any more, and int1 leaves its range there.

**The extraction adds int1 offset in each chop state (open).** At typical without mismatch on commit 555e276 the
offset bench read −422 and +432 µV in the two chop states on the extraction, and −24 and +18 µV on the front
end's schematic, which holds no wire loads (`signoff sim signoff/lector_rail.toml offset --corner typical
--samples 0`, with and without `--schematic`). Chopping removes it (4.9 and 3.2 µV of residual), but it is
about 0.4 mV of int1 offset that the layout brings. A scratch copy of the schematic with only the extracted
wiring of hold and holdb (72 and 84 fF to vss) read −16 and +8 µV, so slower auto-zero edges are not the cause.
The couplings of the table above, taken one by one, account for far less: the clocks' net charge onto the
summing node is about 0.2 fC a cycle (12 µV), and the 0.034 fF from hold to nref, which XSN samples as it opens,
is the largest term found by estimate. Two more scratch copies of the schematic, one with 34 aF from hold to nref
and one with 0.4 fF from shift to pgate, read −24 and +18 µV and −8 and +2 µV, so neither coupling is the cause
either. The cause was not found.

**Leakage bench with the auto-zero in slots 3 and 0 (design review R37).** int1's output switch is now closed
only in slots 1 and 2, and C_int1's plate floats in slots 3 and 0 while the amplifier auto-zeroes.
`lector_rail/leakage.py` reads each term as a rate in quiet windows, 100 ns or more from every edge, and counts it
over the slots in which it reaches C_int1:

| Term | Read in (slots) | Counted over |
|---|---|---|
| input path | C_S1's bottom plate against its tap at 0.9 and 2.9 | each sample |
| summing node | C_int1's charge (plate less summing node) in 1.5 to 1.9 and 2.5 to 2.9, with each C_S's share of its bottom plate's move added back, fitted against the summing node's move | slots 1 and 2 |
| floating plate | plate less summing node in 3.2 to 3.9 and 0.2 to 0.9, fitted against the summing node's move | slots 3 and 0 |
| reset node | its rise in the windows of the summing node, fitted against the plate's move, times the share of its distance that the plate takes when the two join after phi2 | slots 1 and 2 |

The bottom plates float in slot 1, and at fast_hot their drift moved int1 by −330 µV a slot in the first chop
state and −770 µV in the second. That charge is no error, because phi2 drives each plate to its own value, but
read as int1's drift it would have dominated the row. In the whole input path the summing node still moves by up
to 5 mV in slot 1 while C_int1's charge holds, so its move is fitted (3.54 times C_int1, against 3.35 for the C_S
alone) rather than scaled by a fixed capacitance. The reset node between XSHOLD and XSRESET floats while the
output switch is closed, rises about 8 mV a slot at fast_hot, and rejoins the plate at the end of phi2, where the
plate takes 0.64 to 0.68 % of its distance. Neither analysis before counted it. Across the phi2 edge the same
node moves by −10 mV in one chop state and +20 mV in the other, which is coupling at the edge rather than
leakage, so it is read in the quiet windows only. The decks now record C_S2's and C_S3's bottom plates and the
reset node, and run 1 µs longer so that the last cycle has its slot 3.

The deck of the drawn block alone held vmid at 0.556 V, the level before the replica of design review R26, while
its amplifier auto-zeroes near 0.734 V, so int1 read 0.250 V from vmid while it stayed within 0.092 V of its own
level. Its vmid is now 0.73404 V, the value that `signoff sim signoff/lector_rail.toml bias --corner fast_hot`
prints on these circuits (schematic).

| Run at fast_hot, commit 025ff9f | Error (limit 0.05 %) | Input path | Summing node | Floating plate | Reset node | int1 from vmid |
|---|---|---|---|---|---|---|
| `signoff sim signoff/lector_rail.toml leakage --corner fast_hot` (front end extracted, other blocks schematic) | 0.0415 % (−3.88 µV) | +0.45 µV | +0.35 µV | −3.56 µV | −1.13 µV | 0.114 V |
| `signoff sim signoff/lr_frontend.toml leakage --corner fast_hot` (extracted block alone) | 0.0350 % (−3.28 µV) | +1.06 µV | +0.26 µV | −3.43 µV | −1.16 µV | 0.092 V |
| the first, with `--schematic` (front end from its schematic, without wire loads) | 0.0470 % (−4.40 µV) | +1.79 µV | −0.20 µV | −4.00 µV | −2.00 µV | 0.093 V |

Both rows are met, with little margin. Each term is large and nearly the same in both chop states (the summing
node −204 µV a slot on int1, the floating plate +211 and +221 µV, the reset node itself 7.9 and 8.3 mV a slot), so chopping
removes most of it and the row rests on the difference. How the plate is read moves the first run's figure: from
phi1 alone it gives 0.0499 %, and from slot 3 alone with phi1's pull 0.033 %. Before this change the same bench
read 2.54 %, almost all of it int1's drift in slot 3, while the output switch was still closed and the bottom
plates floated (inferred from the slot-1 drift above, not run apart).

**Planted currents on the leakage bench.** The method was checked on copies of the assembled deck of the
`signoff/lector_rail.toml` run above (front end extracted), each with one ideal current source of 20 pA added and run by hand with ngspice and
the kit's OSDI models (not kept). The sign of each source follows the chop state, except in the last row. The
expected figure takes C_int1 and C_S1 10 % low, as cap_cmim is at the fast_hot corner's cap setting, and the
plate's own capacitance at 1.6 % of C_int1, from the pull that the analysis fits. "Direct" is the source's
effect on C_int1's charge at 2.9 slots against the unplanted run, fitted cycle by cycle with a leak of int1,
which needs no read of the terms:

| Planted 20 pA | Term it should move | Expected | Analysis (term, whole figure) | Direct |
|---|---|---|---|---|
| into the summing node | summing node | −2.62 µV | −2.63, −2.57 µV | −2.53 µV |
| into C_int1's plate | floating plate | +2.60 µV | +2.52, +2.51 µV | +2.26 µV |
| into the reset node | floating plate and reset node | up to +5.2 µV | +2.49 and +1.55, +3.89 µV | +3.26 µV |
| into the summing node in both states | none | 0 | 0.00, +0.01 µV | +0.07 µV |

A leak that is equal in both states cancels, and each source moves its own term. The reset node's term is the least
certain: part of the planted current leaves that node through its off switches, and the analysis reads 0.6 µV
more than the direct fit. The direct fit finds a leak of int1 of 0.4 to 1.2 % a cycle, more than the amplifier's
gain gives, so the leakage that follows int1's level acts as a leak of the integrator as well.

The offset bench on the same circuits (`signoff sim signoff/lector_rail.toml offset --corner typical --samples
0`, commit 933abd3, front end extracted, no mismatch) read a residual of 1.8 µV, with −215.5 and +219.1 µV in the
two chop states, 66.7 dB of gain and int1 within 0.058 V of vmid. On commit 555e276 the same run read −422 and
+432 µV and 4.9 µV. With `--samples 2 -j 1` (seeds 1 and 2) it read residuals of 3.1 and 4.1 µV, −237 to
−230 µV and +229 to +236 µV in the states, 65.5 to 69.1 dB and int1 within 0.061 V.

## Whole circuit on the extracted front end

Two candidates were converted with `signoff sim signoff/lector_rail.toml convert --corner
typical,slow_cold,fast_hot --at shunt_amps=-36.0,36.0` on scratch worktrees. The first was the front end
extracted without its wire loads and the supply ramp in 50 pieces (commit 49ee67f). The second added a core unit
current of 1.5 µA to it (branch `unit-current`, commit 6ae95cf, below). The two sets, a 0 A run and the crossing
runs shared the 8 cores, so each conversion got about two thirds of a core. signoff's time-out of 125 minutes
counts wall time, and it stopped all six runs of the first set at about 79 CPU-minutes, without a figure. Run no
more conversions than there are free cores. For the second set signoff's own process was paused before its
time-out, so that ngspice could finish, and `python3 -m lector_rail.convert` was then run by hand on each
record. These figures come from those scratch runs (extracted front end), not from a sign-off:

| convert, commit 6ae95cf | typical +36 A | typical −36 A | slow_cold +36 A | slow_cold −36 A | fast_hot +36 A | fast_hot −36 A |
|---|---|---|---|---|---|---|
| mu_I error | 0.0041 | 0.0122 | 0.0073 | 0.0166 (missed) | 0.0066 | 0.0010 |
| mu_I of the first and second half | 0.594, 0.406 | −0.391, −0.578 | 0.438, 0.313 | −0.297, −0.422 | 0.828, 0.547 | −0.547, −0.844 |
| int1 offset in each chop state, at the input | 1.76 mV | 1.76 mV | 1.17 mV | 1.17 mV | 2.64 mV | 2.78 mV |
| chopped residual, at the input | −77 µV | 229 µV | 136 µV | 311 µV | −123 µV | −18 µV |
| mu_T error | 0.0061 | 0.0113 | 0.0029 | 0.0095 | 0.0187 | 0.0199 |
| worst diode error 60 ns before phi1 and phi2 end | 0.50, 0.61 mV | 0.52, 0.53 mV | 0.59, 0.77 mV | 0.99, 0.77 mV | 0.85, 0.22 mV | 0.32, 0.22 mV |
| supply current | 32.7 µA | 32.7 µA | 21.3 µA | 21.3 µA | 55.2 µA | 55.2 µA |

The halves lie 0.13 to 0.30 apart, against 0.05 to 0.08 on the schematic front end with its wire loads, and the
set-aside branch, also extracted, read 0.10 to 0.15 at typical. The extracted front end is therefore the likely
cause of an offset in each chop state about three times larger, and what chopping leaves of it takes mu_I past its
limit at −36 A. No run separated it from the unit current. The extracted
netlist couples int1's output to the amplifier's PMOS input gate by 7.1 fF, the two split gates to each other
by 29 fF, and hold to the replica gate nref by 2.0 fF. By estimate only (not run), 7.1 fF across the 0.44 V
between the auto-zero output and vmid moves the floating PMOS gate, about 3 pF, by about 1 mV, which is the
size of the rise. The next layout step is to route int1's output away from the PMOS gate, or shield it, and to
convert again. Until then the whole circuit keeps the schematic front end with its wire loads.

Since commit a3fe9c9 the whole circuit takes the front end from its layout again, with the stored gates in the
quiet channel (design review R27, R28). No conversion has been run on that layout yet. The ordering bench ran
on it at typical (`signoff sim signoff/lector_rail.toml ordering --corner typical`, extracted front end):

| ordering, typical, margin in ps | Commit 3de0205 | Commit dad3e45 | Commit 555e276 |
|---|---|---|---|
| phi1: summing-node switch opens before the plates | −267.2 | −475.0 | −520.0 |
| phi1: output switch closes after the plates | 385.4 | 371.9 | 377.9 |
| phi2: int2 samples before the plates | −16.8 | −16.8 | −16.9 |
| phi2: strobe before the plates | −75.7 | −75.5 | −75.6 |
| phi2: DEM moves after the plates | 131.6 | 131.2 | 124.6 |

The plates still open before the summing-node switch and before int2's sample and the strobe, as on the
schematic (110 to 171, 15 to 17 and 75 to 82 ps), so the order of design review R14 is not made yet. With the
new amplifier the summing-node switch is a transmission gate of twelve units on hold and holdb, and with the
shift short XSB on the same lines the first margin fell by a further 253 ps. The fix lies in the drivers.

**Core unit current of 1.5 µA (design review R23, on the branch).** The low diode's time constant is its 1/gm
against C_S2 and C_S4, so each PMOS unit of lr_core was widened from 2 to 3.75 µm. The arrays grew from eight
instances of five to eight of nine npn13G2, and the substrate-leakage replica from two of five to two of nine,
which keeps V_BE(27 °C) and the drift where they were. `signoff sim ... vref vbe_settle` (schematic):

| lr_core | vref drift, typical / slow_cold / fast_hot | vbe_settle phi2 error, typical / slow_cold / fast_hot |
|---|---|---|
| 0.8 µA units, 8 × 5 devices (committed) | 0.28 / 0.39 / 0.22 % | 150 / 1291 / −20 µV |
| 1.5 µA units, 8 × 5 devices | 0.66 / 0.79 (missed) / 0.64 % | −2.4 / 272 / −30 µV |
| 1.5 µA units, 8 × 6 devices | 0.52 / 0.64 / 0.49 % | −2.1 / 337 / −29 µV |
| 1.5 µA units, 8 × 9 devices | 0.29 / 0.39 / 0.23 % | 0.8 / 542 / −27 µV |

With 8 × 9 devices the startup, bias and dvbe benches still met their rows (dvbe 0.0016 % at 20 seeds), but the
conversions above show only about half the diode error of the committed circuit at the end of each phase, so most of
that error does not come from the low diode's time constant. vbe_settle's slow_cold figure is set by its single
transmission gate, where the front end has four. The change costs 5.7 µA (32.7 µA at typical) and is kept on
the branch.

**mu_T against the current at fast_hot (design review R17).** On the committed circuits mu_T read 0.7209, 0.7226
and 0.7241 at +36, 0 and −36 A, against 0.7072 from the run's own V_BE and dV_BE, so it erred by 0.0137, 0.0154
and 0.0169. The spread of 0.0032 misses the 0.002 of the review, and every error misses 0.015 except at +36 A. The
±36 A runs are those of the `.ci/run` of commit cfee0df. The 0 A run is `signoff sim signoff/lector_rail.toml
convert --corner fast_hot --at shunt_amps=0` on commit 55c8686 (schematic, about 50 CPU-minutes), which also read
mu_I within 0.0047 and the same 732 µV of int1 offset in each chop state.

**Conversions with the auto-zero level at vmid.** The merged circuits (auto-zero level at vmid, extracted front
end, bond pads and the DEM RC) were converted with `signoff sim signoff/lector_rail.toml convert --corner C
--at shunt_amps=-36,36` before the last `.ci/run`, two or four runs at a time. The typical and fast_hot runs
are from commit c90429b, the slow_cold runs from commit d41ca49 with the 100-piece ramp below.

| convert, extracted front end | typical +36 A | typical −36 A | slow_cold +36 A | slow_cold −36 A | fast_hot +36 A | fast_hot −36 A |
|---|---|---|---|---|---|---|
| mu_I error | 0.0065 | 0.0072 | 0.0022 | 0.0029 | 0.0066 | 0.0071 |
| mu_I of the first and second half | 0.469, 0.516 | −0.516, −0.469 | 0.344, 0.391 | −0.391, −0.344 | 0.641, 0.734 | −0.734, −0.625 |
| chopped residual, at the input | −121 µV | 135 µV | −41 µV | 54 µV | −124 µV | 133 µV |
| mu_T error | 0.0117 | 0.0188 | 0.0104 | 0.0021 | 0.0280 | 0.0361 |
| mu_T of the first and second half | 0.539, 0.531 | 0.547, 0.539 | 0.414, 0.406 | 0.406, 0.398 | 0.742, 0.734 | 0.742, 0.742 |
| int1 at the first phi2 of each half, from vmid | 1.8, 2.1 mV | 1.8, 2.4 mV | 2.4, 4.0 mV | 2.4, 4.1 mV | 4.7, 4.9 mV | 4.6, 4.7 mV |
| supply current | 31.7 µA | 31.7 µA | 20.4 µA | 20.4 µA | 53.9 µA | 53.9 µA |

mu_I met at every corner, and nearer its ideal than before at slow_cold (0.0022 and 0.0029 against 0.0087 and
0.0127). mu_T got worse. The temperature modulator's halves read alike, so the error is not int1's offset but a
ratio of its two packets: at fast_hot the V_BE packet counts about 15 % less against the ΔV_BE packet than the
diodes give, at typical about 4.5 %, and at slow_cold about 1 %. The error rises with temperature. Two suspects
are inferred from the netlists and were not run apart. Both place an off switch across C_int of the temperature
modulator's int1 (1 pF), so its leakage follows int1's state and acts as a leak of the integrator rather than as
an offset that chopping removes: the summing-node switch, which now joins the summing node to the amplifier's
output instead of to the fixed vsum, and the reset switches, which now join the plates and are four units wide.
Neither explains the 4.5 % at 27 °C, where the kit's off-state leakage is far smaller (design review R39, open).

**mu_T at 0 A (design review R17, R39).** `signoff sim signoff/lector_rail.toml convert --corner
typical,slow_cold,fast_hot --at shunt_amps=0` on commit 3b9c2e8 (front end extracted) read:

| 0 A | typical | slow_cold | fast_hot |
|---|---|---|---|
| mu_T, ideal | 0.5385, 0.5236 | 0.4089, 0.4020 | 0.7392, 0.7072 |
| mu_T at +36 A, 0 A, −36 A (last `.ci/run`) | 0.5352, 0.5385, 0.5424 | 0.4122, 0.4089, 0.4042 | 0.7352, 0.7392, 0.7433 |
| spread across the three currents | 0.0072 | 0.0080 | 0.0081 |
| mu_I, and the same at the input | 0.00036, 6.8 µV | 0.00061, 11.4 µV | 0.00048, 9.1 µV |

mu_T moves monotonically with the current at every corner, four times the 0.002 that the calibration needs. At
0 A the current modulator's own offset after chopping is 7 to 11 µV.

**Start-up stop at slow_cold with the new bias.** With the merged circuits both slow_cold conversions stopped
with a timestep too small at 1.955 µs of the 50-piece supply ramp, naming the first npn13G2 of array A. Copies
of the failing deck, 6 µs long: a maximum step of 20 ns or 50 ns passed, 100 ns stopped at the same point,
gmin = 1e-11 and rshunt = 1e10 passed, chgtol = 1e-15 stopped. The convert deck now gives the ramp in 100 pieces
of 50 ns, which holds the step under 50 ns during the ramp only. A 60 µs copy then passed, and so did both
whole slow_cold conversions above. The slow_cold conversion at 0 A then stopped the same way at 1.977 µs. On
copies of its deck, 6 µs long, a maximum step of 20 ns or 25 ns and gmin = 1e-11 passed. The ramp is now given in
200 pieces of 25 ns, and 6 µs copies of the decks at the three corners and at −36, 0 and +36 A all passed with it.

**The temperature modulator's ratio error: int1's output switch (design review R37, R39).** The output switch
followed the auto-zero phase alone, so it stayed closed through slot 3 and opened only as the next phi1 began,
at the same clock edge as the next cycle's bottom plates moved. Two scratch copies of the fast_hot −36 A deck of
the `.ci/run` of commit cf22b1b (front end extracted) were run for 232 µs with the logic shortened to halves
of 24 cycles, one as committed and one with the auto-zero window widened to slots 3 and 0 (phi1 or the strobe
through a NOR in lr_drivers, for the test only). C_int's own charge, the plate less the summing node, was read
in every cycle of the temperature modulator and fitted as c packet + o in each half:

| fast_hot, −36 A, scratch | c, first half | c, second half | o, first half | o, second half |
|---|---|---|---|---|
| output switch closed in slots 1 to 3 (committed) | 0.943 | 1.001 | +4.17 mV | −3.70 mV |
| output switch closed in slots 1 and 2 | 1.006 | 1.001 | +2.89 mV | +2.59 mV |

As committed, part of each step of the V_BE packet's bottom plate at the start of phi1 (about 17 %) reached
C_int before the output switch opened, and the plates' drift in slot 3 went in too: at fast_hot their off
switches leak nA, and C_S5's bottom plate rose 21 mV in one floating slot. Both follow the packets, so chopping
kept them, and the V_BE packet counted 6 % short in the first half. With the output switch open from the end of
phi2, each packet counts in full in both halves, and what is left is a charge of about 2.7 mV a cycle on the
1 pF C_int that does not change sign with the chop state, so the halves differ and their sum is right. The
logic now has an output az (slots 3 and 0), and lr_phases takes it in place of phi1.

`signoff sim signoff/lector_rail.toml convert --corner typical,slow_cold,fast_hot --at shunt_amps=-36,36` on
commit c2fccff (front end extracted, other blocks schematic):

| convert, az in slots 3 and 0 | typical +36 A | typical −36 A | slow_cold +36 A | slow_cold −36 A | fast_hot +36 A | fast_hot −36 A |
|---|---|---|---|---|---|---|
| mu_I error | 0.0054 | 0.0051 | 0.0012 | 0.0016 | 0.0095 | 0.0095 |
| mu_T error | 0.0051 | 0.0016 | 0.0066 | 0.0022 | 0.0056 | 0.0009 |
| mu_T of the first and second half | 0.523, 0.508 | 0.531, 0.516 | 0.422, 0.398 | 0.406, 0.391 | 0.727, 0.672 | 0.734, 0.680 |
| int1 offset in each chop state, at the input | −293 µV | −293 µV | −147 µV | −147 µV | −586 µV | −586 µV |
| int1's start in the two halves, from vmid | 0.91, 1.28 mV | 0.92, 1.09 mV | 1.36, −2.04 mV | 1.37, −2.14 mV | 3.40, 3.76 mV | 3.38, 3.63 mV |
| worst diode error 60 ns before phi1 and phi2 end | 0.82, 0.61 mV | 0.82, 0.59 mV | 2.59, 3.82 mV | 1.12, 2.51 mV | 1.27, 0.55 mV | 1.37, 0.52 mV |
| supply current | 31.8 µA | 31.8 µA | 20.5 µA | 20.5 µA | 54.1 µA | 54.1 µA |

mu_T is now met at every corner (0.0066 at most, against 0.0361). The halves of both modulators now differ,
as chopping intends. int1's offset in each chop state, read from the halves of mu_I in steps of 0.15 mV, is
0.29, 0.15 and 0.59 mV at typical, slow_cold and fast_hot, against 0.44, 0.44 and 0.88 mV in the `.ci/run`
of commit cf22b1b. mu_I still meets
its row, but its error at fast_hot rose from 0.0071 to 0.0095, and it is a gain error, the same at +36 and
−36 A: mu_I reads 1.4 % low at fast_hot, 1.1 % at typical and 0.4 % at slow_cold. The reference packet of the
current modulator is 10 dV_BE + V_BE, so the 1.3 mV by which the diodes stand off their settled value at the end
of phi1 at fast_hot (×10 through C_S2) is the size of it. The carry that the old switch timing added to each
packet had hidden part of it. mu_T still moves by 0.0065 to 0.0088 between +36 and −36 A (design review R39),
and int1's two starts at slow_cold now differ by 3.4 to 3.5 mV, against 1 mV (design review R36).

At 0 A (`signoff sim signoff/lector_rail.toml convert --corner typical,slow_cold,fast_hot --at shunt_amps=0`,
same commit) mu_T reads as below, so it still moves monotonically with the current, by about the same amount as
before the change, while its error against the diodes fell:

| mu_T, az in slots 3 and 0 | typical | slow_cold | fast_hot |
|---|---|---|---|
| ideal, from the run's own V_BE and dV_BE | 0.5236 | 0.4019 | 0.7071 |
| at +36 A, 0 A, −36 A | 0.5185, 0.5219, 0.5251 | 0.4086, 0.4055, 0.3998 | 0.7016, 0.7046, 0.7080 |
| spread across the three currents (against 0.002) | 0.0067 | 0.0088 | 0.0065 |
| mu_I at 0 A, at the input | 0 µV | 6.8 µV | 4.5 µV |

The offset bench in the `.ci/run` of commit 50fcb8b (10 seeds at each corner, front end extracted) reads at
most 8.6 µV at typical, 2.8 µV at slow_cold and 2.6 µV at fast_hot, with 0.19 to 0.28 mV at the input in each
chop state and 58.9 to 69.1 dB of gain. In the `.ci/run` of commit ab634d6, before the change, it read 11.0,
6.6 and 29.7 µV.

The ordering bench on the same commit (`signoff sim signoff/lector_rail.toml ordering --corner
typical,slow_cold,fast_hot`) reads the output switch opening 59 to 122 ps after the samples and the strobe,
and 141 to 199 ps after the first phi2 plate, against about 1 µs after it before. The plates still open first,
because they and az reach their switches through two cells from the same logic edge.

**Co-simulated logic with 33 outputs.** With az added as a 33rd output of the co-simulated control, the whole
circuit took more than 2.5 CPU-minutes for its first 1.5 µs, and a conversion would not have finished. With
32 outputs its first 8 µs took 10.9 s (a copy of the typical +36 A convert deck of commit c2fccff). The cause inside ngspice's d_cosim was not looked for. The co-simulation
wrapper now leaves out valid, which no deck uses, and keeps to 32 outputs.

**The auto-zero bench on the wider window.** The autozero deck now holds az for two slots of every cycle, as the
logic does (`signoff sim signoff/lector_rail.toml autozero --corner typical,slow_cold,fast_hot`, schematic, commit
50fcb8b). The level stays within 2.5 mV of vmid, but the summing node and pgate still move 0.26 to 0.59 mV and
0.18 to 0.39 mV in the last 100 ns of phi1, against 0.1 mV, so the extra slot shortens the tail only a little.
int1's two starts differ by 0.70, 2.19 and 0.39 mV at typical, slow_cold and fast_hot.

## Block simulations for the model

`lector_rail/blocks.py` runs the block simulations that give the real-number model its parameters at one corner.
A command bench calls `simulate(folder, header, netlist, vdd, temp, dc_temps, settle_temps, seed)` with
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and keeps the result with `write_parameters`, one "name = value" line
each in SI units, which `read_parameters` reads back. `python3 -m lector_rail.blocks` does the same in a bench of
its own and prints every figure. `make blocks` runs it at one corner (`BLOCKS_CORNER`, typical by default) through
the scratch configuration `build/blocks.toml`, and the parameter file is `blocks.txt` in the run folder. Give it a
folder of its own, because it writes `.spiceinit` there. Any ngspice error, failed measure, fallback to a transient
operating point or unparsed value raises `BlockError`.

| Group | Circuit | Method |
|---|---|---|
| Core states | lr_bias, lr_core, seeded | DC operating point in each of the 18 DEM states at every grid temperature |
| Capacitors | capacitor-only copies of lr_frontend (from the netlist, so extracted where it is drawn), lr_adc_t and lr_adc_i | an AC run drives each summing node and reads the charge on every other net |
| Amplifier gain | lr_integrator of each kind with its sampling capacitor, lr_bias, lr_phases | a step of ±25 mV about vmid after auto-zero, read after 3 µs at rest with the input's drift taken out |
| Input switch leakage | the devices on C_S1's and C_S4's bottom plates | DC in each phase: the off switch's current across the switch that is on |
| Comparator offset | both lr_comparator, input floating on 305 fF, lr_bias's vmid | a coarse and a fine staircase, each up and down |
| Noise | each first lr_amp in its auto-zero loop with its sampling capacitors | .noise of the summing node, weighted for two samples 2 µs apart, and 2 kT C |
| int1 offset | lr_frontend as the netlist holds it, ADC_T's int1 with C_S4 and C_S5, the drivers it uses, int2's input | drift without packets, 4 cycles in each chop state after 2 ahead, from an operating point |
| Diode settling | lr_bias, lr_core, the four reference capacitors with their switches and bottom-plate parasitics | 12 cycles of the ideal loop's bits at each of three inputs, DEM rotating, top plates on a copy of vmid |

The leak is (1 + C_sum/C_int)/A, where C_sum holds the sampling capacitors and the wiring on the summing node but
not the amplifier's coupling capacitors, whose far plates are its floating gates. The settling errors are the
sampled diode less its settled value in the same DEM state, averaged over the cycles of each applied pos_ref and
bit_t at each input. The first cycle of each input is left out, and a category without cycles takes the mean over
pos_ref, which the file's comment lists.

Figures from `signoff sim build/blocks.toml blocks --corner C --out build/blocks_run_C` (`make blocks`) on commit
4de2303, without mismatch, with lr_frontend extracted from the layout of that commit and every other block from its
schematic:

| Parameter | typical | slow_cold | fast_hot |
|---|---|---|---|
| cs1, cs2, cs3 | 17.02, 3.041, 0.3044 pF | 18.69, 3.340, 0.3343 pF | 15.34, 2.742, 0.2745 pF |
| cs4, cs5 | 1.013, 0.1013 pF | 1.113, 0.1113 pF | 0.9134, 0.0913 pF |
| cint1_i, cint1_t | 6.017, 1.004 pF | 6.615, 1.104 pF | 5.419, 0.9045 pF |
| int2_gain, adder (both modulators) | 0.2516, 2.000 | 0.2515, 2.000 | 0.2518, 2.000 |
| gain1_i, gain1_t, gain2 | 1068, 1063, 1064 | 1385, 1414, 1406 | 782, 722, 677 |
| leak1_i, leak1_t, leak2 | 4.13e-3, 1.99e-3, 1.19e-3 | 3.18e-3, 1.50e-3, 0.90e-3 | 5.66e-3, 2.94e-3, 1.87e-3 |
| offset_i_0, offset_i_1 | −0.289, +0.299 mV | −0.208, +0.182 mV | −0.256, +0.269 mV |
| offset_t_0, offset_t_1 | +0.486, −0.493 mV | +0.379, −0.425 mV | +2.07, −2.07 mV |
| leakage_i, leakage_t | 0.07 pV, −2.6 nV | 0.03 pV, 1.1 nV | 0.18 µV, 29 nV |
| cmp_offset (both) | 2.8 mV | 2.4 mV | 4.0 mV |
| noise_i, noise_t (estimate from .noise) | 0.199, 0.314 mV | 0.162, 0.261 mV | 0.238, 0.382 mV |

The per-state offsets of ADC_I agree with the 0.19 to 0.28 mV per state that the README gives from the offset
bench, with the typical conversion's half means (about 0.30 mV per state) and with the offset bench at fast_hot
on the schematic front end (−330 to −322 and +303 to +316 µV). ADC_T's come out at 0.3 to 0.7 times what the
conversions' halves of mu_T give (0.79, 1.26 and 2.9 mV per state at typical, slow_cold and fast_hot). The
comparator offset without mismatch comes from the unequal source impedance of its inputs: the adder node floats
on 305 fF while vmid sits on 2.4 pF. The noise estimate is read in the auto-zero loop, which also carries the
level shift's resistor that phi2 shorts, so it may overstate phi2.

The diode settling against the convert runs (README, same corners; the convert figure is the worst of both diodes
60 ns before each phase ends, at +36 / −36 A):

| Corner | Block run: largest category mean, low diode, phi1 / phi2 | Block run: worst single read 60 ns early, low diode | High diode, worst | Convert, worst diode 60 ns early |
|---|---|---|---|---|
| typical | 0.090 / 0.109 mV | 0.150 / 0.156 mV | 6 µV | 0.8 / 0.6 and 0.8 / 0.7 mV |
| slow_cold | 0.578 / 1.715 mV | 1.371 / 2.535 mV | 8 µV | 2.6 / 3.8 and 1.1 / 2.5 mV |
| fast_hot | 0.055 / 0.059 mV | 0.059 / 0.059 mV | 9 µV | 1.3 / 0.5 and 1.4 / 0.5 mV |

The block run accounts for half or more of the convert's figure at slow_cold only. At typical it gives a fifth of
it and at fast_hot a twentieth. The block run holds the top plates at a copy of vmid, while in the converter each
summing node takes a kick of about 36 mV at the start of phi1 and still moves 0.3 to 0.9 mV in its last 100 ns
(autozero bench), and that motion reaches the diode through C_S2 and the on switch. A copy of the typical settling
deck of the run above, with a top plate of vmid plus 36 mV decaying with 0.3 µs through each phi1 (which moves
0.44 mV in the last 100 ns, as the autozero bench reads at typical), moved the low diode at the end of phi1 by
−0.69 mV on average and up to 1.38 mV, the high diode by −0.04 mV, and neither at the end of phi2 by more than
3 µV. That is the size of the convert's figure. The convert deck also runs at ngspice's default reltol, at which
this block run's reads moved by up to 0.16 mV (below). The block figures are therefore the diodes' own settling
only, and the model will not carry the rest of the convert's gain error unless the summing nodes' motion is added.

CPU of each group on one thread (the same runs, two corners at a time beside other work, so a little high):

| Group | typical | slow_cold | fast_hot |
|---|---|---|---|
| core states, 8 temperatures × 18 states | 9.7 s | 12.0 s | 12.8 s |
| settled states off the grid | 0.8 s | none | none |
| capacitors | 0.5 s | 0.6 s | 0.4 s |
| amplifier gain | 3.7 s | 5.5 s | 3.9 s |
| leakage | 0.2 s | 0.2 s | 0.2 s |
| comparator offsets | 13.0 s | 15.9 s | 14.6 s |
| noise | 0.6 s | 1.0 s | 0.6 s |
| int1 offsets | 27.5 s | 26.1 s | 31.9 s |
| diode settling, one temperature | 45.3 s | 43.2 s | 41.0 s |
| all | 101.3 s | 104.4 s | 105.4 s |

**Bottom plates tied to the top plates.** The first settling deck mapped every port of the reference capacitors'
cell that it did not name onto the top-plate node, the bottom plates too, so each diode was shorted through a
switch to vmid and read 100 mV off. Each bottom plate now has its own node.

**Settling errors follow the time step.** At reltol = 1e-4 the largest category means at typical moved from
0.071 / 0.106 mV to 0.026 / 0.062 mV when the largest step went from 20 to 100 ns, because the truncation test
compares charge against reltol times the charge on the sampling capacitors. Against reltol = 1e-7 over the first
12 cycles, single reads differed by up to 103 µV at 1e-4, 43 µV at 1e-5, 1.7 µV at 1e-6 and 163 µV at the
default 1e-3. The settling deck runs at 1e-6.

**Transient operating point at slow_cold.** With reltol = 1e-6 one core state at 125 °C of the slow_cold grid
failed gmin and source stepping and fell back to a transient operating point. At 1e-5 every state converges and
agrees with the 1e-6 values within 2 µV, and the runs now raise on any transient operating point.

**Comparator staircase with 38 000 points.** A time step of 2 ns in the tran line also capped the largest step at
2 ns, and two staircases took 36 CPU-s. The largest step is now 50 ns.

**Offset run from a supply ramp.** Started with `uic` and a 5 µs ramp, int1 still stood at 0.25 V at typical and
0.85 V at slow_cold in the first measured cycles, and the states read −0.56 / +0.30 mV at typical and +0.81 /
+0.20 mV at slow_cold. From an operating point with auto-zero and reset held they read −0.29 / +0.30 mV and
−0.21 / +0.18 mV. At fast_hot, reltol = 1e-4 and four cycles a state read within 12 µV of 1e-5 and six cycles.

## Attempts at missed rows

These are the attempts recorded above, in the order they were made. A row still missed stays in
`signoff/pending` with its figure from the last `.ci/run` (README). mu_t, offset and leakage are met since the
output switch opens at the end of phi2, and of these rows only cpu_budget is still pending. The design budgets
that are still missed stand in the pending list under keys of their own.

| Row | Attempt | Figure | Cause found |
|---|---|---|---|
| mu_t | core units of 1.5 µA (branch unit-current) | 0.0199 at fast_hot | the low diode's time constant is not the main diode error |
| mu_t | held selects and amplifier-held summing nodes (branch held-select-ordering) | 0.0186 at fast_hot | int1's offset in each state doubled |
| mu_t | auto-zero level at vmid, extracted front end | 0.0361 at fast_hot | a ratio error of the temperature modulator that grows with temperature, not isolated |
| mu_t | output switch open from the end of phi2, az in slots 3 and 0 | 0.0066 at slow_cold, met | the bottom plates' steps and drift had reached C_int before the switch opened |
| offset | summing node held by the amplifier (branch held-select-ordering) | offset about doubled in each state | not isolated |
| offset | stiff ideal level on the drawn block alone | 2.4 mV in each state | the auto-zero level 0.44 V from vmid |
| offset | auto-zero level at vmid, extracted front end | 29.7 µV at fast_hot | 0.9 to 1.1 mV still in each state at fast_hot, and the chopped remainder follows the taps' impedance (11.2 µV without the bond pads) |
| offset | output switch open from the end of phi2, az in slots 3 and 0 | 8.6 µV at typical, met | 0.19 to 0.28 mV in each state |
| leakage | the chop sequence applied (design review R20) | 1.99 % | terms that follow int1's level |
| leakage | the amplifier's own summing-node switch (branch) | 2.07 % | the same terms, plus 8 µV from the switch |
| leakage | auto-zero level at vmid, extracted front end | 2.54 % | the summing-node term (−266 µV), which follows int1's level |
| leakage | output switch open from the end of phi2, and the analysis counting each term over its own slots | 0.0415 %, met | int1's drift in slot 3 is gone, and the floating plate's term is left |
| cpu_budget | one device for each switch, one phase block, diode arrays in 8 instances | 1.25 CPU-s/µs before chgtol, 4.3 after | the time points at each clock edge |
| cpu_budget | reltol = 2e-3 or chgtol = 1e-15 | about ×0.65 | not kept under design review R38 |
| cpu_budget | bond pads on the taps and an RC on the DEM selects | about 18 CPU-min a conversion | about 120 time points at each clock edge remain, at 344 MOS each |

## Open finds

These were found while building the present circuits, in files that the change did not touch, and are not yet
mended:

- The offset and leakage benches and `benches/frontend_leakage.sp` still model int2's input capacitor with its
  far plate on vsum. With each amplifier holding its own summing node, int2's summing node no longer sits there.
- `benches/frontend_leakage.sp` still sets vsum from a source, although vsum reaches no device of the drawn block
  any more.
- The dvbe bench checks that a started core gives 40 to 70 mV of dV_BE, a range for 27 °C. At slow_cold and
  fast_hot it fails on that check, on the committed circuits and on those before them. The dvbe row runs at the
  typical corner only, so sign-off is not affected.
- The convert deck runs at ngspice's default reltol. At that setting the block simulations' settling deck read
  the diodes up to 0.16 mV from its converged values, so the conversions' diode settling figures (0.5 to
  3.8 mV) hold numerical error of that order.
- `lector_rail/blocks.py` writes the leak as (1 + C_sum/C_int)/A, as the architecture's gain budget takes it.
  `lector_rail/offset.py` calls that the gain error of each packet and takes the share of int1's state lost per
  cycle as C_sum/(C_int A), 1.3 times smaller for the current modulator at typical. The model must pick the one
  that it needs.
- The design review's R37 pair is still not ordered by construction. int1's output switch now opens at the end
  of φ2, but 141 to 199 ps after the first φ2 plate.
