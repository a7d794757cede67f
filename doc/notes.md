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

**Whole-circuit runs stop with a timestep too small (open).** Every conversion of lr_top at typical and slow_cold
stopped at some cycle between 48 µs and 570 µs, a few nanoseconds after a clock edge, with ngspice naming an
npn13G2 of a diode array. The two fast_hot conversions of the project's `signoff run` finished.
At those edges the DEM state steps or sampling starts, both comparators regenerate and every driver switches.
The diode nodes themselves are steady there. The convert rows therefore have no figure at typical and slow_cold yet. The attempts,
each one run of the convert bench at +36 A unless stated:

| Attempt | Where the run stopped |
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
| no xtrtol (trtol cut to 1 by the bridges) | still running after 28 CPU-minutes, stopped |
| Gear with reltol = 1e-4 | passed a 110 µs test with four times the time points, not run to the end |

The decoupling and the abstol setting stay, because they moved the failure of the offset deck (the current
modulator alone) from 96 µs to a whole conversion. The cause is not found yet. The next steps are a core
bench that repeats only the DEM and sampling events for 1 ms, and a look at the npn13G2 substrate network
in the stopped Newton iterations.

**First whole conversions.** In the project's `signoff run` both fast_hot conversions finished: mu_I erred by
0.0088 (+36 A) and 0.0131 (−36 A), and mu_T by 0.0094 and 0.0153, the last just over the 0.015 limit. The
halves of mu_I differ by about 0.19, which is int1's offset of about 3.5 mV referred to the input at 125 °C,
and chopping removes it from the sum as design review R1 intends. The typical and slow_cold runs stopped as
above.

**Convert CPU time (R10, open).** The XSPICE bridges cut ngspice's trtol to 1. Setting `xtrtol=7` halved the
time points. About 110 time points fall on every slot edge, and each iteration loads about 700 PSP devices
through OSDI, so a conversion runs at about 2 CPU-minutes per 60 µs. The offset deck's whole conversion (the
current modulator alone) took 31 CPU-minutes, and a whole lr_top conversion at fast_hot about 40
CPU-minutes, against the goal of 5. No slow_cold conversion has finished, so the bench's `minutes` (90) is an
estimate and not a timed figure.
