# lector-rail

lector-rail is a current-to-digital converter IP on IHP SG13G2 for per-rail power telemetry in a processor
package. It reads a 260 µΩ lead-frame shunt in the ground return over ±36 A (±9.36 mV at 27 °C) with a
second-order switched-capacitor feed-forward delta-sigma modulator whose reference is made from charge,
V_Ref = dV_BE + V_BE/10, by a bipolar core with dynamic element matching. A twin modulator digitizes dV_BE
against the same reference, so that the shunt's temperature can be removed in calibration. The design follows
"A ±36-A Integrated Current-Sensing System with a 0.3% Gain Error and a 400-µA Offset From −55 °C to +85 °C"
(IEEE Journal of Solid-State Circuits, 2017), Sections III and IV.

```
 sense_p ─┐  lr_frontend (drawn)                                           lr_control (SystemVerilog)
 sense_n ─┴─ hv switches ─ C_S1 ─┐                                         clk 500 kHz, rst_n, length
           diode A or B ─ C_S2 ─┼─ int1 ─ lr_backend: int2 ─ adder ─ lr_comparator ─ bs_i ─┐
       diode A, B or vss ─ C_S3 ─┘                                                          ├─ ramp-weighted sums
 lr_bias ─ vbp vbn vmid ─ lr_core (2 x 8 x 5 npn13G2, 9 PMOS units, DEM) ─ diode_a, diode_b      │
           diode A or B ─ C_S4, C_S5 ─ int1 ─ lr_backend: int2 ─ adder ─ comparator ─ bs_t ─┘
     phases, DEM and swap in the selects, chop, reset ◄── lr_control ── lr_drivers, lr_phases (kit cells)
```

## Results

Every figure in this table comes from the `.ci/run` of commit 50fcb8b on a clean clone with an empty HOME. The
front end (lr_frontend) is simulated from its extracted layout (capacitance only), and every other block from its
schematic, all as transistors.

| Row of the specification | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| mu_I against its ideal over 256 cycles, +36 A / −36 A | 0.015 | 0.0054 / 0.0051 | 0.0012 / 0.0016 | 0.0095 / 0.0095 | convert |
| mu_T against its ideal over 256 cycles, +36 A / −36 A | 0.015 | 0.0051 / 0.0016 | 0.0066 / 0.0022 | 0.0056 / 0.0009 | convert |
| Supply current while converting at 1.2 V, 27 °C | 40 µA | 31.8 µA | | | convert |
| V_Ref drift, −40 to 125 °C, untrimmed | ±0.75 % | 0.28 % | 0.39 % | 0.22 % | vref |
| DEM-averaged dV_BE error, worst of 20 seeds, 27 °C | 0.1 % | 0.0025 % | | | dvbe |
| Residual input offset, worst of 10 seeds | 25 µV | 8.6 µV | 2.8 µV | 2.6 µV | offset |
| Switch leakage error at −36 A, 125 °C | 0.05 % | | | 0.041 % | leakage |
| Bias settling after a 1 µs supply ramp | 100 µs | 5.1 µs | 7.5 µs | 2.9 µs | startup |
| Integrator phase margin, worst loop | ≥ 60° | 76.4° | 75.4° | 74.7° | stability |
| Control logic: bench failures, unknown outputs after reset | 0 | 0, 0 | | | logic |

The model's agreement with the transistors and the gain error after calibration have no figure yet. They are
listed with every other open item in `signoff/pending`, which CI prints. The control logic's layout rows come from
a later run and are given below its picture.

The convert bench also prints what lies behind mu_I and mu_T (same run):

| convert | typical +36 A | typical −36 A | slow_cold +36 A | slow_cold −36 A | fast_hot +36 A | fast_hot −36 A |
|---|---|---|---|---|---|---|
| mu_I, ideal | 0.4935, 0.4988 | −0.4937, −0.4988 | 0.3672, 0.3684 | −0.3669, −0.3684 | 0.6807, 0.6902 | −0.6807, −0.6902 |
| mu_I of the first and second half | 0.484, 0.516 | −0.516, −0.484 | 0.359, 0.375 | −0.375, −0.359 | 0.656, 0.719 | −0.719, −0.656 |
| mu_T, ideal | 0.5185, 0.5236 | 0.5251, 0.5236 | 0.4086, 0.4019 | 0.3998, 0.4019 | 0.7016, 0.7071 | 0.7080, 0.7071 |
| mu_T of the first and second half | 0.523, 0.508 | 0.531, 0.516 | 0.422, 0.398 | 0.406, 0.391 | 0.727, 0.672 | 0.734, 0.680 |
| V_BE (low diode), dV_BE, V_Ref | 0.501 V, 55.0 mV, 105.1 mV | same | 0.628 V, 42.2 mV, 105.1 mV | same | 0.307 V, 74.2 mV, 105.0 mV | same |
| int1 at the first phi2 of each half, from vmid | 0.9, 1.3 mV | 0.9, 1.1 mV | 1.4, −2.0 mV | 1.4, −2.1 mV | 3.4, 3.8 mV | 3.4, 3.6 mV |
| peak int1 and int2 swing about vmid, late in phi2 | 0.129 V, 0.234 V | 0.129 V, 0.230 V | 0.144 V, 0.224 V | 0.112 V, 0.224 V | 0.141 V, 0.158 V | 0.141 V, 0.156 V |
| worst diode error 60 ns before phi1 and phi2 end | 0.8, 0.6 mV | 0.8, 0.7 mV | 2.6, 3.8 mV | 1.1, 2.5 mV | 1.3, 0.5 mV | 1.4, 0.5 mV |
| supply current | 31.8 µA | 31.8 µA | 20.5 µA | 20.5 µA | 54.1 µA | 54.1 µA |

The halves of both modulators differ by int1's offset in each chop state, and chopping removes it from the sum.
The offset bench reads that offset as 0.19 to 0.28 mV at the input. What is left of mu_I's error is a gain error
that is alike at +36 and −36 A and grows with temperature (0.3 to 1.4 % of mu_I), about the size of the diodes'
error at the end of each phase times C_S2. The diodes are still far from the 30 µV that a sampled reference
needs at the end of each phase.

At 0 A the same circuits read mu_T = 0.5219 at typical, 0.4055 at slow_cold and 0.7046 at fast_hot, so mu_T
moves by 0.0065 to 0.0088 across −36, 0 and +36 A, against the 0.002 that the calibration needs. mu_I reads 0,
0.0004 and 0.0002 there, which is 0, 6.8 and 4.5 µV at the input (`signoff sim signoff/lector_rail.toml
convert --corner typical,slow_cold,fast_hot --at shunt_amps=0` on commit c2fccff, front end extracted).

`doc/convert_typical.png` shows the bitstreams and the integrator outputs of the typical +36 A conversion of
the `.ci/run` above, made from its record with `python3 -m lector_rail.plot` (`make tran` makes it again).

The drawn front end is judged on its own in `signoff/lr_frontend.toml` by the same run: its DRC is clean, its
LVS matches (109 devices, 28 ports), and the planted layout fault (one C_S1 unit on C_S2's bottom-plate track)
is caught by LVS. Its own leakage row, which runs the block alone with ideal levels and diodes, reads 0.035 %
(limit 0.05 %), and that configuration ends in SIGNOFF PASS. `make extract` reads the couplings into int1's
stored gates and summing node from the same layout (commit 555e276, extracted):

| Coupling (fF) | Extracted | Budget |
|---|---|---|
| int1's output to pgate, ngate, nref | 0.005, 0.027, 0.072 | 0.5 |
| worst clock to pgate, ngate, nref | 0.054, 0.027, 0.034 | 0.1 |
| worst difference of a chop-steered pair to a stored gate | 0.002 | 0.02 |
| worst difference of a chop-steered pair to the summing node | 0.005 | 0.07 |

## Using the IP

The analog core is `lr_top` (`spice/lr_top.spice`), driven by the conversion control `lr_control`
(`rtl/lr_control.sv`).

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V. vss is tied to the shunt's low side by the package |
| sense_p, sense_n | analog input | Kelvin taps of the shunt, each within ±15 mV of vss |
| clk | input | 500 kHz master clock |
| rst_n | input | asynchronous reset, synchronously released |
| length | input | cycles per half conversion: 128 (0) or 1024 (1, for calibration) |
| bs_i, bs_t | output | bitstreams, one bit per modulator cycle |
| mu_i, mu_t, valid | output | ramp-weighted sums of the last conversion and their strobe |

A modulator cycle is four slots of 1 µs, one per clock edge. The first integrators sample in slot 0 (phi1) and
integrate in slot 2 (phi2). Every amplifier auto-zeroes in slots 3 and 0 (az), and each integrator's output
switch is closed only in slots 1 and 2, so C_int is cut off from the end of phi2 until phi1 has ended, while the
next cycle's bottom plates move. The second integrators integrate the first one's output in slot 2, and the
adder compares 2 (v1 − vmid) − (v2 − vmid) against vmid at the start of slot 3. A conversion
is two halves of `length` cycles, and the integrators are reset at the start of each half. In the second half
every packet into int1 is negated and the decision is inverted before it is applied, so the halves add and
int1's residual offset cancels.

While rst_n is low, and until its release has passed the logic's synchroniser, phi1, az and the integrator reset
are held, so every integrator sits in auto-zero and reset. The logic then leaves reset with a slot 2 without phi2
and a slot 3, and the first cycle of the first half begins with the next slot 0, whatever the phase of the
release against the clock.

mu_i is the sum over both halves of (2 bs_i − 1) weighted by M − n in cycle n of a half of M cycles, and mu_t
the same sum of bs_t. Divide by M (M + 1) to get the bitstream means:

    mu_I = 56 V_shunt / (10 dV_BE + V_BE)        mu_T = 10 dV_BE / (10 dV_BE + V_BE)

The reference sits near 105 mV with V_BE near 0.50 V at 27 °C, where the npn13G2 card cancels V_Ref's first
order drift. V_BE falls to 0.31 V at 125 °C, below the card's stated range of 0.65 to 0.96 V, so every figure
that rests on V_BE relies on the model outside its stated range.

The block interfaces are the subcircuits in `spice/`. `lr_bias` makes vbp and vbn (0.8 µA per unit at 27 °C) and
vmid, the integrator output centre, from a replica of the amplifiers' auto-zero path (the bias bench on the
schematic of commit d1422a2 reads 0.58 V at slow_cold, 0.66 V at typical and 0.74 V at fast_hot). Each amplifier
holds its own summing node at that level in auto-zero, so vsum (about 0.3 V) is passed through the port lists but
no longer used by the integrators. `lr_core` brings out the two diodes, and the reference switches of both
modulators sample them directly, so they carry no DC current and act as the Kelvin taps. The single unit feeds
diode A, which is then the low diode, and the control logic folds the DEM swap into the reference selects.
`lr_drivers` buffers every logic output, makes each complement once, and delays the DEM selects through an RC of
about 1 ns after a buffer, so that the unit currents move only after the reference switches have opened.
`lr_phases` makes the auto-zero and output-switch phases that all four integrators share from az, with a
delayed copy so that each switch opens before the other closes.

`lr_frontend` is drawn by `layout/frontend.py` (`make layout`, which writes `build/gds/lr_frontend.gds` and
`doc/frontend_layout.png`). C_S1 to C_S3 form one common-centroid array of 67 units of 300 fF in an 11 × 11
grid with a ring of dummies, and the input switches, the reference switches and int1 sit below it. int1's
stored gates run in their own channel below the devices between vss shields. Its DRC is clean and its LVS
matches, and the benches simulate its extracted netlist (`make extract`).

![lr_frontend layout](doc/frontend_layout.png)

`lr_control` is placed and routed by the kit's stock OpenROAD flow (`make flow`, which runs `flow/run.sh` on two
threads). The script empties `build/flow`, synthesises `rtl/lr_control.sv` with Yosys, places it on a die of
197 × 197 µm, builds the clock tree, routes on Metal2 to Metal5, adds fillers and metal fill, and streams the GDS.
The layout lands in `build/flow/results/ihp-sg13g2/lr_control/base` (`6_final.gds`, `6_final.odb`, `6_final.v`
and the extracted `6_final.spef`), and the flow's reports and logs in `reports/` and `logs/` beside it. The script
then times the final layout with its parasitics in OpenSTA (`build/flow/timing.log`) and prints the flow bench's
figures. A run takes 3.5 to 4 minutes of wall time and 4.7 to 5.2 CPU-minutes. The clock is the board's 500 kHz, every
input and output is given 20 % of the period against both clock edges, each output drives the input of an
sg13g2_inv_4 (11.2 fF), and both corners carry a derate of 5 % early and late. The block holds 121 registers
in 1278 cells. `make flow-picture` renders `doc/control_layout.png` from the last run's GDS with `flow/render.py`
(metal outlines, upper metal fill solid).

![lr_control layout](doc/control_layout.png)

| lr_control, routed and extracted | slow (1.08 V, 125 °C) | fast (1.32 V, −40 °C) | typical (1.2 V, 25 °C) |
|---|---|---|---|
| Routing and antenna violations | 0 | | |
| Worst setup slack | 596.37 ns | 598.59 ns | |
| Worst hold slack | 0.255 ns | 0.107 ns | |
| Supply current at 500 kHz | 8.94 µA | 10.53 µA | 9.29 µA |

These figures come from `signoff sim signoff/lector_rail.toml flow` on commit 0c3e57a, on the layout that the
flow extracted with OpenRCX, and the picture from the same run. flow_routed reads the violations and flow_slack
the worst of the four slacks. The bench also counts the timing paths from the DEM state registers to the
reference selects in the final netlist, and finds none, so DEM cannot move a select on the edge that ends phi2.
The supply currents rest on OpenSTA's default switching activity, not on a simulated workload. The flow reports
power at slow and fast only, so the typical figure comes from `flow/timing.tcl` on the same layout. The logic's
current is stated apart from the converter's supply current in the results above, which the convert bench takes
from the analog supply alone.

## Calibration

`lector_rail/calibration.py` turns the bitstreams of a conversion into a current and a die temperature. It
follows Section IV of the reference design's paper: each part is calibrated once near room temperature, and a
fixed polynomial, common to every part, removes the shunt's copper TC together with what the reference and the
temperature reading add over temperature. The temperature T is read from mu_T along a fixed line, and the current
from mu_I:

    T = a mu_T + b
    I = G (mu_I − mu_0) / (1 + α1 (T − T0) + α2 (T − T0)²)

mu_0 and G belong to the part. You take them with the logic's `length` input high, so that each point is one
conversion of 2 × 1024 cycles:

| Step | Condition | Stores |
|---|---|---|
| `zero_point(bits_i, bits_t)` | input shorted | mu_0, the mu_I read at 0 A |
| `gain_point(bits_i, bits_t, amps=5.0)` | +5 A near 25 °C, after the zero point | G = 5 A (1 + α1 (T1 − T0) + α2 (T1 − T0)²) / (mu_I − mu_0), where T1 is the temperature that the point reads |
| `read(bits_i, bits_t)` | any conversion of 2 × 128 or 2 × 1024 cycles | returns the current in A and the temperature in °C |

```python
from lector_rail.calibration import Calibration

part = Calibration()
part.zero_point(bits_i, bits_t)
part.gain_point(bits_i, bits_t, amps=5.0)
amps, temp = part.read(bits_i, bits_t)
```

The bits are those that the logic applied (bs_i, bs_t), one per cycle in order over both halves. A bitstream
that is missing, holds anything but 0 and 1, or is not one whole conversion of an allowed length raises a
ValueError that says what is wrong, and leaves mu_0 and G as they were. A part reads nothing until both points
are taken, and taking the zero point again clears G.

a, b, T0, α1 and α2 are fitted over model instances at the typical corner by `make polynomial`, which writes
`lector_rail/calibration_coefficients.py`. Each instance is the real-number model with the block simulations of
one mismatch seed. The fit draws one line through every instance's mu_T against die temperature, takes T0 as the
mean temperature that the instances read at 25 °C, fits each instance's slope of mu_I against current to a
second-order polynomial in its read temperature, normalised at T0, and averages α1 and α2 over the instances.

## Building and testing

You need the tools of the machine image: ngspice 45 with d_cosim, Icarus Verilog, Python 3, the IHP SG13G2
kit under `$PDK_ROOT` and OpenROAD-flow-scripts under `$FLOW_HOME`. The project also needs `signoff`, the
sign-off command of this workplace, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make test` | the product tests (pytest), then `signoff run` on `signoff/lector_rail.toml` and on `signoff/lr_frontend.toml`. This is the main job |
| `make layout` | draws the front end into `build/gds/lr_frontend.gds` and renders `doc/frontend_layout.png` |
| `make extract` | extracts the front end, prints its couplings into int1's stored gates and summing node, and reruns the offset rows (10 seeds at each corner, `JOBS=2` at once) and both leakage rows on the extraction |
| `make tran` | one conversion at the typical corner at +36 A, and `doc/convert_typical.png` |
| `make flow` | lr_control through the stock OpenROAD flow into `build/flow`, then its timing and figures |
| `make flow-picture` | renders `doc/control_layout.png` from the last `make flow` |
| `make mc` | the mismatch rows at more seeds than CI runs (dvbe at 100 seeds, offset at 30 seeds at each corner), recorded in `doc/mismatch.md`, failures too |
| `make offset`, `make leakage` | the offset and leakage benches at one corner |
| `make offset-known` | the known-answer runs of the offset bench (a 50 µV source, and no source at two gains) |
| `make offset-closed-loop` | the closed-loop offset run of the current modulator, about 31 CPU-minutes |
| `make blocks` | the model's block simulations at one corner (`BLOCKS_CORNER`), about 2 CPU-minutes, written to `blocks.txt` in the run folder |
| `signoff sim signoff/lector_rail.toml BENCH --corner typical` | one bench at one corner while you work |
| `bash .ci/run` | what CI runs: installs the Python packages and calls `make test` |

## Verification

The benches are plain ngspice decks in `benches/`, listed in `signoff/lector_rail.toml`. The convert bench runs
the whole circuit, every analog block as transistors, with `lr_control` co-simulated in Icarus through d_cosim
behind a wrapper with one input and one output vector. Each Kelvin tap reaches its pin through a bond wire of
50 mΩ and 1 nH and lands on a pad of 150 fF with a 100 Ω substrate return. Its post script
(`lector_rail/convert.py`) reads the sampled waveforms and prints the ramp-weighted mu_I and mu_T against their
ideal values from the run's own settled V_BE and dV_BE and the drawn capacitor units, each half's mean, int1's
offset in each chop state and the chopped residual (both referred to the input), int1's level against vmid just
before the first phi2 of each half, the peak swings of the integrators and each diode's settling error.

The offset bench runs lr_frontend with lr_bias, the core in one DEM state, the drivers it uses and int2's
sampling capacitor. After a lead-in with reference packets, which fits the amplifier's gain, int1 is reset and
integrates 64 cycles in each chop state with the input shorted through the taps and no reference packets. The
post refers each state's drift to the input through int1's leak and prints their chopped half-difference. It
fails if int1 leaves vmid ± 0.2 V.

The whole-circuit decks set ngspice's chgtol to 1e-16 C. At its default the truncation error test could not see
the charges of the latches and kit cells, and conversions stopped with a timestep too small (see the design
notes). The convert deck ramps the supply in 200 pieces, which keeps the step short while the circuit powers up.

The `.ci/run` named above took 35.0 minutes of wall time and 262.2 CPU-minutes on a machine with 8 cores, with
nothing else running. Each run of ngspice has one thread, so the time from its deck to its last file in the run
folder is about its CPU time:

| Bench | Runs | CPU-minutes in all | Longest run |
|---|---|---|---|
| convert | 6 | 169.3 | 32.2 |
| offset | 30 | 83.9 | 3.3 |
| stability | 3 | 3.7 | 1.3 |
| leakage | 1 | 2.0 | 2.0 |
| leakage of `signoff/lr_frontend.toml` | 1 | 1.7 | 1.7 |
| dvbe | 20 | 0.8 | under 0.1 |
| startup, vref, logic | 10 | 0.2 | under 0.1 |

The planted faults took 10 s, and DRC, LVS and extraction of the front end 8 s. The design's budgets are
12 CPU-minutes for one conversion, 2 for one offset run and 200 for the whole run, so that CI also fits a
machine of 2 cores. They are not met yet, and `cpu_budget` stands in the pending list. The bias,
autozero, amp_gain, settling, stability_phi1, comparator, vbe_settle and ordering benches bind no row, so
`signoff run` leaves them out. You run them with `signoff sim`, and the design notes record their figures at the
corners and crossings.
