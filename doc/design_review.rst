Design review
=============

The architecture was reviewed before design work by reviewers who had only the specification and the plan.
Each finding below was shown with a failing case, and the plan was changed before the circuits were drawn.
Later findings from a second reading of the plan are added at the end, then the findings of the review of the
first whole circuit (R12 to R24) and of the drawn front end (R25 to R39). V1 is a case found on the first circuit before that review. The state column
says what has been run on the circuits so far, and nothing more.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 27 20 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - Chopping by swapping the input and inverting the reference flips the whole packet into int1. With the
       same comparator sense the second half is positive feedback, and at u = 0.5 with 1 mV of int1 offset the
       conversion reads 0.755.
     - serious
     - In the chopped half every packet into int1 is negated and the logic inverts the comparator decision
       before it steers the reference and enters the sums. The halves are added without negation.
     - ``tests/test_modulator.py`` (1 mV of offset on the ideal loop). The logic bench around the real-number
       model plants 1 mV in int1: the halves differ by the offset and the sum is within 1e-3. The convert
       bench prints each half's mean.
     - Met in the model test and the logic bench. On transistors the halves of mu_I differ by 0.05 to 0.08 and
       the sum is within 0.0127 of its ideal at every corner.
   * - R2
     - With npn13G2 near V_BE = 0.71 V, V_Ref drifts −3 to −4 % at −40 °C and +4 to +6 % at 125 °C.
     - serious
     - Diodes of 40 parallel npn13G2 (Nx = 10) so that V_BE(27 °C) is about 0.50 V at 0.8 µA. V_Ref is about
       105 mV. Sense switches are transmission gates.
     - vref bench at all three corners and at ss, 1.14 V, 125 °C, printing the lowest V_BE.
     - Met on the schematic (see the notes).
   * - R3
     - DEM stepping every cycle locks to the bitstreams (mu_T near 4/9, and the f_s/2 line of bs_I).
     - serious
     - DEM advances only after a cycle in which the temperature modulator integrated dV_BE (bs_t = 0), swap bit
       fastest, and the pointer runs on across halves.
     - dvbe bench on transistors, 20 seeds. The logic bench checks that the pointer steps only after bs_t = 0,
       toggles the swap bit first and visits all 18 states. Model run through mu_T = 4/9 and 1/2.
     - dvbe met, logic bench met. The model run with per-state values is not built yet.
   * - R4
     - The temperature modulator has no input to swap, so its int1 offset was not cancelled (1 mV reads 3 K high).
     - serious
     - Covered by R1: both packets of the temperature modulator and its decision are inverted in the second half.
     - Temperature modulator with ±1 mV planted in int1: the logic bench around the model checks that mu_T
       moves less than 1.5e-4 over 1024-cycle halves.
     - Met in the logic bench (model). Not run on transistors.
   * - R5
     - With both input gates on one node the amplifier leaves saturation within about ±0.1 V of its trip point at
       fast_hot, and at slow_cold the stack leaves the tails no headroom.
     - serious
     - Split-gate CDS in lr_amp, output range set by the tails, C_int1 = 6 pF. Swing budgets ±0.2 V (int1) and
       ±0.25 V (int2).
     - lr_amp .dc of gain against output at fast_hot, tail V_DS at slow_cold, convert printing peak swings.
     - See the notes for the recorded runs.
   * - R6
     - A triangular window over 128 cycles errs by up to 7.8e-4 at the +5 A calibration point, 1.1 % of gain.
     - serious
     - Ramp weights of a cascade of integrators (weight M − n). The control takes the half length (128 or 1024).
     - ``tests/test_modulator.py``: DC sweep of the ideal loop, worst error 9.3e-4 at 128 cycles and 1.1e-5 at
       1024 cycles.
     - Met for the weighting. The calibration bench is not built yet.
   * - R7
     - Summing-node transmission gates starve at slow_cold, so the 24 pF node cannot auto-zero in 1 µs.
     - moderate
     - Covered by R5: the summing node sits at vsum and is switched by NMOS devices.
     - int1 auto-zero transient at slow_cold and at ss, 1.14 V, 125 °C.
     - See the notes.
   * - R8
     - int1 settling closes only at the weak-inversion limit of its pair.
     - moderate
     - int1 current up to 8 µA, β about 0.2.
     - lr_integrator step transient at slow_cold with its load.
     - See the notes.
   * - R9
     - An open-loop offset bench rails within 64 cycles and reads near zero whatever the offset.
     - moderate
     - Offset is taken in closed loop in lr_adc_i as int1's net charge per chop state.
     - ``tests/test_offset.py``: a 50 µV source that int1 sees with one sign in both chop states reads 50 µV,
       and int1's own offset reads ±200 µV per state and cancels. The offset bench runs closed loop.
     - Bench built and run by hand on the schematic. The row waits for the drawn front end.
   * - R10
     - The CPU budget counted one run, not the 6 convert runs and the rest.
     - moderate
     - A slow_cold convert run is timed first and sets the bench's ``minutes``.
     - CPU time of each bench from the sign-off log.
     - The slow_cold conversion is timed (about 82 CPU-minutes) and sets ``minutes``. The budget stays open
       under R13.
   * - R11
     - npn13G2 is used below its stated V_BE range of 0.65 to 0.96 V.
     - moderate
     - Accepted and stated. V_BE stays above 0.3 V at every corner.
     - vref bench prints the lowest V_BE.
     - Lowest V_BE 0.306 V (fast_hot at 1.14 V, 125 °C), schematic.
   * - V1
     - No block supplied the centre level that the integrator outputs need. A reset across C_int1 leaves the
       output at vsum, which is too low for the amplifier's output range.
     - serious
     - lr_bias generates vmid (about 0.55 V). Integrators reset their output plate to vmid, int2 samples against
       vmid and the comparators compare the adder against vmid.
     - bias bench prints vmid at each corner. Convert prints the integrator swings about vmid.
     - Fixed in the plan and the circuits. vmid reads 0.518 to 0.614 V at the four crossings (``doc/crossings.md``, schematic).
   * - R12
     - The whole-circuit transient stops with a timestep too small a few ns after clock edges at typical and slow_cold.
     - blocker
     - The truncation error test could not see the few-fC charges of the latches and kit cells (chgtol 10 fC), so the step grew through their switching and the Newton iteration failed. The whole-circuit decks set chgtol = 1e-16 C. The investigation is in the design notes.
     - All six convert runs finish in sign-off.
     - Met: all six conversions finished in the .ci/run of commit 977606f (schematic). Cost: R13.
   * - R13
     - A conversion costs 42 CPU-min, so CI cannot land within 120 minutes on two cores.
     - serious
     - Wide single switches, one integrator phase block and one set of complements, arrays of eight instances: 416 MOS and 18 npn13G2 instead of 573 and 90. The simulator settings tried since are in the design notes.
     - CPU minutes of every bench from the sign-off log in the README.
     - Open: about 82 CPU-minutes a conversion in the .ci/run of commit 977606f. reltol = 2e-3 took 29 CPU-minutes at typical with the same mu_I there, and a larger xtrtol brought back the stops of R12.
   * - R14
     - Edges that must follow each other share one clock edge.
     - serious
     - The DEM selects pass through a kit delay cell. Selects held over the gap slot and gated by the phases ordered the other pairs, but were set aside with R15's change (design notes, branch held-select-ordering).
     - The ordering bench prints the margin of each ordered pair.
     - Open: on the committed circuits the ordering bench reads the plates opening 110 to 171 ps before the hold phase at the end of phi1, and 15 to 17 ps before int2's sampling switch and 75 to 82 ps before the strobe at the end of phi2 (three corners, commit c72d652, schematic). int1's output switch closes 453 to 579 ps after the last plate opens, and the DEM selects move 295 to 303 ps after it. With the extracted front end the hold pair reads -270 ps at typical, and the same three pairs are negative at the crossings (commit d860524).
   * - R15
     - The summing node cannot settle in phi1 from a shared 91 kOhm level.
     - serious
     - Tried: each amplifier holding its own summing node in auto-zero (error 0.68 to 2.92 mV instead of 54 mV). Together with R14's change it doubled int1's offset in each chop state, and mu_I missed at -36 A, so it was set aside.
     - autozero bench at every corner and crossing; offset bench per state.
     - In part: each amplifier now holds its own summing node at an auto-zero level within 2.5 mV of vmid, and az spans slots 3 and 0 (R37). The offset bench reads 0.19 to 0.28 mV at the input in each chop state at every corner (the .ci/run of commit 50fcb8b), within 0.3 mV, but the summing node still moves 0.26 to 0.59 mV in the last 100 ns of phi1, against 0.1 mV (autozero, schematic).
   * - R16
     - An amplifier gain of 42 to 46 dB makes int1 leak 2.7 % a cycle.
     - serious
     - Cascodes on both sides of lr_amp. The gain bench reads each level at rest.
     - amp_gain at every corner and crossing; a test of the ideal loop with leak.
     - In part: with the level shift of R26, int1 59.3, 61.5 and 54.2 dB at typical, slow_cold and fast_hot, and int2 58.9, 61.1 and 51.1 dB (amp_gain on commit 50fcb8b, schematic). Before it, int2 read 49.2 and 49.8 dB at ff, 125 C with wcs passives (``doc/crossings.md``). ``tests/test_modulator.py`` pins the leak's share of the error of the ideal loop: 7.3e-4 at mu = 0.69 for 60 dB, within 2e-3.
   * - R17
     - ADC_T reads differently with ADC_I's input through the shared vsum.
     - serious
     - R15's local levels.
     - convert at fast_hot at 0 A and +-36 A.
     - Open: on the committed circuits mu_T errs by 0.0137, 0.0154 and 0.0169 at +36, 0 and -36 A (spread 0.0032, against 0.002; schematic, design notes). On the set-aside branch it erred by 0.0097, 0.0134 and 0.0186.
   * - R18
     - The reference does not settle through two switches in series at slow_cold.
     - moderate
     - The diodes are sampled directly, the swap is folded into the reference selects and the sense gates are gone.
     - The convert bench prints each diode's worst settling error at the end of phi1 and phi2.
     - Built. The diodes still sit 0.4 to 1.7 mV from their settled value 60 ns before each phase ends (R23).
   * - R19
     - The offset row has no bench in sign-off.
     - serious
     - The offset bench runs lr_frontend with the bias, the core in one DEM state, the drivers it needs and int2's sampling capacitor, 64 cycles in each chop state. The closed-loop deck is kept as make offset-closed-loop.
     - offset bench on lr_frontend with its known-answer runs.
     - Built: 1.1 to 1.8 CPU-min a run. A 50 uV source reads 48.3 uV and 50.2 uV at two gains. The runs with no source read 39.6 and 63.1 uV, so the two-gain check fails, and in sign-off int1 leaves its range (R15).
   * - R20
     - The leakage bench counts what chopping removes.
     - moderate
     - The leakage bench applies the chop sequence and the packets of an ideal second-order loop at -36 A, and adds each leakage term with its chop sign.
     - leakage bench with the chop sequence and a planted-leak check.
     - Built: the planted-leak tests pass (a leak equal in both states reads near zero, one that follows the input does not). The fast_hot run gives no figure, because int1 leaves its range (R15).
   * - R21
     - The open-loop offset bench reads the leak as offset.
     - serious
     - Reference packets in the pattern + - - +, each drift divided by the sum of (1 - l)^k. The bench takes l = C_sum / (C_int1 A), which its own 50 uV runs support better than (1 + C_sum / C_int1) / A.
     - Known-answer runs at two gains.
     - In part: the 50 uV runs pass; the no-source runs at two gains differ by 23.5 uV.
   * - R22
     - One instance per diode array breaks the swap's cancellation.
     - serious
     - Each array is eight instances of five devices.
     - A model check with a 2 sigma core.
     - Built. The model check is not written.
   * - R23
     - The low diode cannot settle a coincident packet in one slot.
     - moderate
     - Tried on a branch: core units of 1.5 uA with arrays of 8 x 9 devices (design notes).
     - The convert bench's diode settling figure at slow_cold and fast_hot.
     - Open: 0.4 to 1.7 mV at every corner in the .ci/run of commit 977606f, against 30 uV. With 1.5 uA units and the extracted front end the conversions read 0.22 to 0.99 mV, so the low diode's time constant is not the main cause. On commit c2fccff (az in slots 3 and 0) the conversions read 0.52 to 3.82 mV. At slow_cold the low diode recovers with about 250 ns from a dip of up to 90 mV when the V_BE packets' plates join it from vss. At fast_hot it drifts 0.5 to 1.3 mV away while a phase lasts and returns when the plates let go, which points at the off switches on the joined plates (inferred). The phases are not extended into the gap slots: phi1 cannot start before the decision that the logic latches at the end of slot 3, and phi2 from slot 1 needs every select held back behind the summing-node switch.
   * - R24
     - Chopping leaves a large offset in the whole loop.
     - serious
     - R14 and R15.
     - The convert bench prints each half's mean and the sum against the ideal.
     - In part: mu_I within 0.0127 at every corner, with halves 0.05 to 0.08 apart. mu_T misses at fast_hot, -36 A (0.0169).
   * - R25
     - CI cannot land on a machine of 2 cores: 367 to 480 CPU-min, one conversion 46 to 82 CPU-min.
     - blocker
     - The model row reads the convert bench. Bond pads on the taps damp the 1 nH ring that took a third of the time points, and the DEM selects are delayed by an RC after a buffer instead of kit delay cells (36 fewer MOS). Bench minutes follow the measured times.
     - README lists every bench's CPU minutes and the whole run's CPU and wall time.
     - In part: 21 to 31 CPU-min a conversion and 217.5 to 256.1 CPU-min for the whole .ci/run on 8 cores in two runs of the same circuits, against 46 to 82 and 367 to 480 before. The budgets of 12 and 200 are not met (pending).
   * - R26
     - The auto-zero output level sits 0.29 to 0.45 V from vmid, which leaves int1 0.4 to 1.1 mV of offset in each chop state.
     - serious
     - A PTAT rppd level shift in the auto-zero diode path, the amplifier holding its own summing node in phi1, vmid from a replica of that path in lr_bias, half-size dummies on the stored gates.
     - autozero prints the level against vmid; offset prints each chop state.
     - In part: the level sits within 3.5 mV of vmid at every corner and crossing (schematic). int1 still carries up to 0.45 mV in each chop state at typical and 0.8 to 1.1 mV at fast_hot on the extraction, against 0.3 mV.
   * - R27
     - The drawn front end is judged as a schematic.
     - serious
     - The wire loads are gone from lr_frontend and lr_integrator (the undrawn integrators keep theirs at their parents), and lr_frontend has its layout key, so convert, offset, leakage and ordering simulate its extraction.
     - DRC and LVS of the front end in CI.
     - Met: DRC clean, LVS matched and the layout fault caught in signoff/lr_frontend.toml.
   * - R28
     - The layout couples int1's output to the PMOS input gate by 7.1 fF.
     - serious
     - The stored gates run in their own channel below the devices between vss shields; clocks and the output rise to the channel above.
     - make extract prints each coupling against its budget and fails over it.
     - Met on the extraction: 0.005 to 0.072 fF from the output and at most 0.054 fF from any clock (design notes).
   * - R29
     - The offset bench measures around its own packets.
     - moderate
     - No reference packets in the measured chop states, a lead-in with packets for the gain fit, and a state ahead of the two measured ones.
     - Known-answer runs at two gains.
     - Built. The 50 uV known answer reads 39.6 and 40.1 uV at two gains on commit 50fcb8b (missed; 54.6 uV before az spanned slots 3 and 0), and the runs with no source agree within 2 uV at two gains (1.8 and 2.0 uV, design notes).
   * - R30
     - int1's reset kicks the shared levels.
     - moderate
     - The reset joins C_int's plates, so its charge stays local.
     - convert prints int1's level at the first phi2 of each half.
     - Built: int1 starts both halves within 2 to 5 mV of vmid (convert, extracted front end).
   * - R31
     - The logic makes a stray phi2 before the first slot 0.
     - moderate
     - phi1 and the integrator reset are held while the logic is held, and the slots start from slot 2 at the synchronised release.
     - The logic bench releases reset at four points of the clock and fails on a phi2 before the first phi1.
     - Met: make logic reads 0 unknown outputs and 0 failures; the committed logic before the fix gave 60 failures there.
   * - R32
     - A fixed level shift leaves no room at slow_cold.
     - serious
     - The shift is 2.78 n V_T ln 8 from a copy of the PTAT current, 0.149, 0.192 and 0.254 V at -40, 27 and 125 C.
     - amp_gain over the level at every corner and crossing.
     - In part: int1 keeps at least 42 mV of headroom over level +-0.2 V everywhere; int2 runs out by up to 8 mV at the hot corners (design notes).
   * - R33
     - The level shift adds a pole to the auto-zero loop.
     - serious
     - The amplifier holds its own summing node in phi1, so XCP bridges the shift.
     - stability_phi1 bench, loop broken at the PMOS gate with its real loads.
     - Met: 91 to 96 degrees of phase margin in phi1 at every corner and crossing (schematic). pgate still settles only to 0.29 to 0.65 mV after a 0.2 V step, against 0.1 mV.
   * - R34
     - Chop-steered lines couple unequally into the stored gates.
     - serious
     - The chop-steered tracks run as adjacent pairs outside the stored gates' shields.
     - make extract prints each pair's difference.
     - Met on the extraction: at most 0.002 fF to a stored gate and 0.005 fF to the summing node.
   * - R35
     - The settings alone cannot bring CI within 200 CPU-min.
     - blocker
     - Each lever measured with rusage on the slow_cold +36 A deck (design notes).
     - README states every bench's CPU and the whole run's.
     - Open: cpu_budget is pending.
   * - R36
     - Joining C_int1's plates starts int1 at the summing node's level.
     - moderate
     - int1's start follows the auto-zero level, which sits at vmid.
     - convert prints int1's start in each half and their difference.
     - In part: the two starts differ by 0.2 to 0.4 mV at typical and fast_hot but 3.4 to 3.5 mV at slow_cold in the conversions on commit c2fccff (extracted front end), against 1 mV.
   * - R37
     - The hv switch's charge at the end of phi2 is integrated every cycle.
     - moderate
     - The logic's az output spans slots 3 and 0, so each amplifier auto-zeroes from the end of phi2 and its output switch opens there, before the next cycle's plates move. Holding the plates back behind it would need every select gated (about 28 MOS), which is not built.
     - ordering prints the pair's margin.
     - In part: the output switch now opens 141 to 199 ps after the first phi2 plate (typical, slow_cold, fast_hot), against about 1 us before. With it, mu_T meets its row at every corner (0.0066 at most, against 0.0361).
   * - R38
     - The rule for keeping a looser setting is coarser than the rows' margins.
     - moderate
     - A setting is kept only where every mu of the six conversions moves by 0.0005 or less.
     - The six conversions at both settings.
     - Followed: reltol = 2e-3 and chgtol = 1e-15 were not run over six conversions, so neither is kept.
   * - R39
     - ADC_T's reading follows ADC_I's input.
     - serious
     - R23's fix first (not built).
     - convert at 0 A beside +-36 A at every corner.
     - Open: with the output switch opening at the end of phi2 (R37), mu_T errs by 0.0009 to 0.0066, but it still moves by 0.0065 to 0.0088 between -36 and +36 A at the three corners (convert, extracted front end), against 0.002.
