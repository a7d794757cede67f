# lector-rail

lector-rail is a current-to-digital converter IP on IHP SG13G2 for per-rail power telemetry in a processor
package. It reads a 260 µΩ lead-frame shunt in the ground return over ±36 A (±9.36 mV at 27 °C) with a
second-order switched-capacitor feed-forward delta-sigma modulator whose reference is made from charge,
V_Ref = dV_BE + V_BE/10, by a bipolar core with dynamic element matching. A twin modulator digitizes dV_BE
against the same reference, so that the shunt's temperature can be removed in calibration. The design follows
"A ±36-A Integrated Current-Sensing System with a 0.3% Gain Error and a 400-µA Offset From −55 °C to +85 °C"
(IEEE Journal of Solid-State Circuits, 2017), Sections III and IV.

```
 sense_p ─┐  lr_frontend                                                   lr_control (SystemVerilog)
 sense_n ─┴─ hv switches ─ C_S1 ─┐                                         clk 500 kHz, rst_n, length
           diode A or B ─ C_S2 ─┼─ int1 ─ lr_backend: int2 ─ adder ─ lr_comparator ─ bs_i ─┐
       diode A, B or vss ─ C_S3 ─┘                                                          ├─ ramp-weighted sums
 lr_bias ─ vbp vbn vsum vmid ─ lr_core (2 x 8 x 5 npn13G2, 9 PMOS units, DEM) ─ diode_a, diode_b │
           diode A or B ─ C_S4, C_S5 ─ int1 ─ lr_backend: int2 ─ adder ─ comparator ─ bs_t ─┘
     phases, DEM and swap in the selects, chop, reset ◄── lr_control ── lr_drivers, lr_phases (kit cells)
```

## Results

The figures of the first table, of the ordering bench and of the convert table below are from the schematic front
end with its estimated wire loads and the amplifier before its level shift, because no conversion has been run
since the front end is taken from its layout (commit a3fe9c9) and the amplifier changed (commit 996461f). Each
comes from one `signoff run` of `signoff/lector_rail.toml` on a clean clone (the run of `.ci/run` on commit
977606f), unless the row names another run. Up to commit cfee0df the circuits and the convert deck changed only in
comments, and the `.ci/run` of that commit read the same figures. That run's convert post also printed int1's
offset in each chop state, referred to the input, as 440 µV at typical and slow_cold and 732 µV at fast_hot, and
the chopped residual as −46 and +131 µV at typical (+36 A and −36 A), +164 and +239 µV at slow_cold, and −42 and
−133 µV at fast_hot.

| Row of the specification | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| mu_I against its ideal, +36 A / −36 A | 0.015 | 0.0025 / 0.0070 | 0.0087 / 0.0127 | 0.0022 / 0.0071 | convert |
| mu_T against its ideal, +36 A / −36 A | 0.015 | 0.0034 / 0.0073 | 0.0024 / 0.0071 | 0.0137 / 0.0169 (missed) | convert |
| Supply current while converting at 1.2 V, 27 °C | 40 µA | 27.0 µA | | | convert |
| V_Ref drift, −40 to 125 °C | ±0.75 % | 0.28 % | 0.39 % | 0.22 % | vref |
| DEM-averaged dV_BE error, worst of 20 seeds | 0.1 % | 0.0027 % | | | dvbe |
| Bias settling after a 1 µs supply ramp | 100 µs | 3.8 µs | 6.1 µs | 1.9 µs | startup |
| Integrator phase margin, worst loop | ≥ 60° | 74.4° | 73.8° | 73.2° | stability |
| Leakage error at −36 A | 0.05 % | | | 1.99 % (missed, the bench before its rewrite) | leakage |
| Control logic: unknown outputs after reset, bench failures | 0 | 0, 0 | | | logic |

The row function_typical (mu_I at typical, ±36 A) is met. The offset and leakage benches on lr_frontend came
after that run. They were run on the same circuits with `signoff sim signoff/lector_rail.toml BENCH --corner C`
(schematic): the offset bench read 56.0 µV at slow_cold without mismatch. With the supply ramp in 50 pieces, the
`.ci/run` of commit cfee0df read 45 to 73 µV over all ten seeds there (limit 25 µV), and at typical and
fast_hot, like the leakage bench at fast_hot, it stopped because int1 left its linear range. The ordering bench (commit c72d652, schematic) reads the bottom plates opening 110 to 171 ps before the summing-node
switches at the end of phi1, and 15 to 17 ps before int2's sampling switch and 75 to 82 ps before the
comparator's strobe at the end of phi2. int1's output switch closes 453 to 579 ps after the last plate opens, and
the DEM selects move 295 to 303 ps after it.

The drawn front end is judged in `signoff/lr_frontend.toml`. On commit 555e276 its DRC is clean, its LVS
matches and its planted layout fault is caught by LVS, and every bench that holds lr_frontend simulates its
extracted netlist. `make extract` prints the couplings into int1's stored gates and summing node (design notes),
all within their budgets, and reruns the offset and leakage rows on the extraction (the other blocks as
schematics). On commit 555e276 it read:

| `make extract`, extracted front end | typical | slow_cold | fast_hot |
|---|---|---|---|
| offset, worst of 10 seeds (limit 25 µV) | 8.8 µV | 7.2 µV | 11.2 µV |
| int1's offset in each chop state | up to 454 µV | up to 388 µV | up to 829 µV |
| amplifier gain | 59.0 to 59.6 dB | 61.0 to 61.6 dB | 57.6 to 59.0 dB |
| leakage of the whole input path (limit 0.05 %) | | | 2.536 % (missed) |

The leakage row of `signoff/lr_frontend.toml`, which runs `benches/frontend_leakage.sp` on the drawn block alone,
gives no figure, because int1 leaves its range (0.248 V from vmid). The short benches at four crossing corners are
in `doc/crossings.md`.

| convert (schematic, same run) | typical +36 A | typical −36 A | slow_cold +36 A | slow_cold −36 A | fast_hot +36 A | fast_hot −36 A |
|---|---|---|---|---|---|---|
| mu_I, ideal | 0.4964, 0.4988 | −0.4919, −0.4988 | 0.3772, 0.3685 | −0.3557, −0.3685 | 0.6880, 0.6902 | −0.6973, −0.6902 |
| mu_I of the first and second half | 0.516, 0.469 | −0.469, −0.516 | 0.391, 0.344 | −0.344, −0.391 | 0.734, 0.656 | −0.656, −0.734 |
| mu_T, ideal | 0.5202, 0.5236 | 0.5309, 0.5236 | 0.4044, 0.4020 | 0.4090, 0.4020 | 0.7209, 0.7072 | 0.7241, 0.7072 |
| V_BE (low diode), dV_BE, V_Ref | 0.501 V, 55.0 mV, 105.1 mV | same | 0.628 V, 42.2 mV, 105.1 mV | same | 0.307 V, 74.2 mV, 105.0 mV | same |
| peak int1 and int2 swing about vmid | 0.132 V, 0.142 V | 0.160 V, 0.145 V | 0.152 V, 0.209 V | 0.146 V, 0.208 V | 0.117 V, 0.122 V | 0.127 V, 0.122 V |
| worst diode error 60 ns before phi1 and phi2 end | 1.0 mV, 1.4 mV | 1.0 mV, 1.1 mV | 0.7 mV, 1.6 mV | 1.4 mV, 1.7 mV | 1.4 mV, 0.4 mV | 0.4 mV, 0.4 mV |
| supply current | 27.0 µA | 27.0 µA | 17.4 µA | 17.4 µA | 46.4 µA | 46.4 µA |

The halves of mu_I differ by 0.05 to 0.08, which is int1's offset in each chop state, and chopping removes most
of it from the sum. The diode errors are far above the 30 µV budget of the design review, so the reference
still moves within each sampling slot. The diode figures were read again from the run's records with the
settling read of `lector_rail/convert.py` as committed after that run, because the first read fell past the DEM
step in cycles whose start was sampled late. `doc/convert_typical.png` shows the bitstreams and integrator outputs
of the typical +36 A run.

The rows that are not met yet, and the parts not built yet, are listed in `signoff/pending` with their best
figure and cause.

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

A modulator cycle is four slots of 1 µs, one per clock edge. The first integrators sample and auto-zero in
slot 0, integrate in slot 2, and hold in the gaps. The second integrators integrate the first one's output in
slot 2, and the adder compares 2 (v1 − vmid) − (v2 − vmid) against vmid at the start of slot 3. A conversion
is two halves of `length` cycles, and the integrators are reset at the start of each half. In the second half
every packet into int1 is negated and the decision is inverted before it is applied, so the halves add and
int1's residual offset cancels.

mu_i is the sum over both halves of (2 bs_i − 1) weighted by M − n in cycle n of a half of M cycles, and mu_t
the same sum of bs_t. Divide by M (M + 1) to get the bitstream means:

    mu_I = 56 V_shunt / (10 dV_BE + V_BE)        mu_T = 10 dV_BE / (10 dV_BE + V_BE)

The reference sits near 105 mV with V_BE near 0.50 V at 27 °C, where the npn13G2 card cancels V_Ref's first
order drift. V_BE falls to 0.31 V at 125 °C, below the card's stated range of 0.65 to 0.96 V, so every figure
that rests on V_BE relies on the model outside its stated range.

The block interfaces are the subcircuits in `spice/`. `lr_bias` makes vbp and vbn (0.8 µA per unit at 27 °C)
and vmid, the integrator output centre, from a replica of the amplifiers' auto-zero path (0.58 V at slow_cold,
0.66 V at typical and 0.74 V at fast_hot). Each amplifier holds its own summing node at that level in auto-zero,
so vsum (about 0.3 V) is passed through the port lists but no longer used by the integrators. `lr_core`
brings out the two diodes, and the reference switches of both modulators sample them directly, so they carry
no DC current and act as the Kelvin taps. The single unit feeds diode A, which is then the low diode, and the
control logic folds the DEM swap into the reference selects. `lr_drivers` buffers every logic output, makes
each complement once, and delays the DEM selects with kit delay cells, so that the unit currents move only
after the reference switches have opened. `lr_phases` makes the auto-zero and output-switch phases that all
four integrators share.

`lr_frontend` is drawn by `layout/frontend.py` (`make layout`, which writes `build/gds/lr_frontend.gds` and
`doc/frontend_layout.png`). C_S1 to C_S3 form one common-centroid array of 67 units of 300 fF in an 11 × 11
grid with a ring of dummies, and the input switches, the reference switches and int1 sit below it. int1's
stored gates run in their own channel below the devices between vss shields. Its DRC is clean and its LVS
matches, and the benches simulate its extracted netlist (`make extract`).

![lr_frontend layout](doc/frontend_layout.png)

## Building and testing

You need the tools of the machine image: ngspice 45 with d_cosim, Icarus Verilog, Python 3 and the IHP SG13G2
kit under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command of this workplace, which judges
every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make test` | the product tests (pytest), then `signoff run` on `signoff/lector_rail.toml` and on `signoff/lr_frontend.toml`. This is the main job |
| `make layout` | draws the front end into `build/gds/lr_frontend.gds` and renders `doc/frontend_layout.png` |
| `make extract` | extracts the front end, prints its couplings into int1's stored gates and summing node, and reruns the offset rows (10 seeds at each corner, `JOBS=2` at once) and both leakage rows on the extraction |
| `make tran` | one conversion at the typical corner at +36 A, and `doc/convert_typical.png` |
| `make mc` | the mismatch rows at more seeds than CI runs (dvbe at 100 seeds, offset at 30 seeds at each corner), recorded in `doc/mismatch.md`, failures too |
| `make offset`, `make leakage` | the offset and leakage benches at one corner |
| `make offset-known` | the known-answer runs of the offset bench (a 50 µV source, and no source at two gains) |
| `make offset-closed-loop` | the closed-loop offset run of the current modulator, about 31 CPU-minutes |
| `signoff sim signoff/lector_rail.toml BENCH --corner typical` | one bench at one corner while you work |
| `bash .ci/run` | what CI runs: installs the Python packages and calls `make test` |

## Verification

The benches are plain ngspice decks in `benches/`, listed in `signoff/lector_rail.toml`. The convert bench runs
the whole circuit, every analog block as transistors, with `lr_control` co-simulated in Icarus through d_cosim
behind a wrapper with one input and one output vector. Its post script (`lector_rail/convert.py`) reads the
sampled waveforms and prints the ramp-weighted mu_I and mu_T against their ideal values from the run's own
settled V_BE and dV_BE and the drawn capacitor units, each half's mean, int1's offset in each chop state and
the chopped residual (both referred to the input), and the peak swings of the integrators.

The whole-circuit decks set ngspice's chgtol to 1e-16 C. At its default the truncation error test could not see
the charges of the latches and kit cells, and every conversion at typical and slow_cold stopped with a timestep
too small (see the design notes).

CPU time of the last `.ci/run` (commit cfee0df, a clean clone with an empty HOME, on a machine with 8 cores, and
with one more conversion running beside it for its last 17 minutes): 56.4 minutes of wall time and 367
CPU-minutes. Each run of ngspice has one thread, so the time from its deck to its last file in the run folder is
about its CPU time:

| Bench (signoff/lector_rail.toml) | Runs | Minutes in all | Longest run |
|---|---|---|---|
| convert | 6 | 309.7 | 54.0 |
| offset | 30 | 49.9 | 2.5 |
| stability | 3 | 5.4 | 1.9 |
| leakage | 1 | 2.1 | 2.1 |
| dvbe | 20 | 0.8 | under 0.1 |
| startup, vref, logic | 10 | 0.3 | under 0.1 |

The front end's configuration took about 2.2 more minutes (its leakage run 2.0). The planted faults took 8 s.
The convert bench's `minutes` is 125, which counts wall time, so a conversion that shares its core with another
can time out. This is far above the design review's budget of 12 CPU-minutes for one lr_top conversion,
2 for one offset run and 200 CPU-minutes for the whole CI, so the CI does not fit a machine of 2 cores yet.

The whole CI also runs `signoff run signoff/lr_frontend.toml`, the drawn front end's DRC, LVS, extraction and
leakage row. The settings tried to cut the conversion's CPU time are in the design notes. The convert deck keeps
the settings of the run above, because none of the faster ones was run at every corner on this circuit.

Not built yet, and listed as pending: the real-number model's parameters from block simulations, the
calibration and the OpenROAD flow.
