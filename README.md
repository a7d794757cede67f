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
                  vbe_lo ─ C_S2 ─┼─ int1 ─ lr_backend: int2 ─ adder ─ lr_comparator ─ bs_i ─┐
                  vbe_hi ─ C_S3 ─┘                                                           ├─ ramp-weighted sums
 lr_bias ─ vbp vbn vsum vmid ─ lr_core (2 x 40 npn13G2, 9 PMOS units, DEM) ─ vbe_lo, vbe_hi │
                  vbe_lo/hi ─ C_S4, C_S5 ─ int1 ─ lr_backend: int2 ─ adder ─ comparator ─ bs_t ┘
          phases, DEM selects, chop, reset ◄── lr_control ── lr_drivers (kit buffers) to every switch gate
```

## Results

Every figure below is from the schematic, because no block is drawn yet. Each names the bench that made it,
run with `signoff sim signoff/lector_rail.toml BENCH` or within `signoff run`.

| Row of the specification | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| V_Ref drift, −40 to 125 °C | ±0.75 % | 0.33 % | 0.39 % | 0.24 % | vref |
| DEM-averaged dV_BE error, worst of 20 seeds | 0.1 % | 0.0025 % | | | dvbe |
| Bias settling after a 1 µs supply ramp | 100 µs | 3.8 µs | 6.1 µs | 1.9 µs | startup |
| Integrator phase margin, worst loop | ≥ 60° | 85.0° | 80.5° | 85.4° | stability |
| Leakage error at −36 A | 0.05 % | | | 2.40 % (missed) | leakage |
| Residual offset after chopping, no mismatch | 25 µV | 23.7 µV | | | offset_closed_loop |
| Control logic: unknown outputs after reset, bench failures | 0 | 0, 0 | | | logic |
| mu_I and mu_T against their ideal, supply current | see below | | | | convert |

The whole-circuit conversion (convert bench: lr_top at ±36 A with the control co-simulated) finished at the
fast_hot corner in the project's `signoff run`, and stopped with a timestep too small at typical (60 µs and
232 µs of the 1.09 ms run) and at slow_cold (48 µs and 60 µs). So function_typical, supply_current and the
typical and slow_cold points of mu_i and mu_t have no figure and stand in `signoff/pending`. The attempts are
recorded in `doc/notes.md`.

| convert at fast_hot (schematic, `signoff run`) | +36 A | −36 A | Limit |
|---|---|---|---|
| mu_I (ramp-weighted) against its ideal | 0.6822 against 0.6909, error 0.0088 | −0.6778 against −0.6909, error 0.0131 | 0.015 |
| mu_T against its ideal | 0.7161 against 0.7068, error 0.0094 | 0.7221 against 0.7068, error 0.0153 | 0.015 |
| mu_I of the first and second half | 0.875, 0.500 | −0.484, −0.875 | |
| peak int1 and int2 swing about vmid | 0.138 V, 0.133 V | 0.120 V, 0.137 V | 0.2 V, 0.25 V |
| supply current | 41.4 µA | 41.4 µA | (judged at typical) |

The halves differ by about 0.19 in mu_I, which is int1's offset at 125 °C, and chopping removes it from the
sum. `doc/convert_fast_hot.png` shows the bitstreams and integrator outputs of the +36 A run.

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

The block interfaces are the subcircuits in `spice/`. `lr_bias` makes vbp and vbn (0.8 µA per unit at 27 °C),
vsum (about 0.3 V, the summing-node level) and vmid (about 0.55 V, the integrator output centre).

## Building and testing

You need the tools of the machine image: ngspice 45 with d_cosim, Icarus Verilog, Python 3 and the IHP SG13G2
kit under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command of this workplace, which judges
every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make test` | the product tests (pytest), then `signoff run signoff/lector_rail.toml`. This is the main job |
| `make tran` | one conversion at the typical corner at +36 A, and `doc/convert_typical.png` (this run stops at 60 µs, see the notes) |
| `signoff sim signoff/lector_rail.toml BENCH --corner typical` | one bench at one corner while you work |
| `bash .ci/run` | what CI runs: installs the Python packages and calls `make test` |

## Verification

The benches are plain ngspice decks in `benches/`, listed in `signoff/lector_rail.toml`. The convert bench runs
the whole circuit, every analog block as transistors, with `lr_control` co-simulated in Icarus through d_cosim
behind a wrapper with one input and one output vector. Its post script (`lector_rail/convert.py`) reads the
sampled waveforms and prints the ramp-weighted mu_I and mu_T against their ideal values from the run's own
settled V_BE and dV_BE and the drawn capacitor units, each half's mean, and the peak swings of the integrators.

One whole-circuit conversion took about 40 CPU-minutes at fast_hot (the `signoff run` of this project, 42
minutes of wall time on 8 cores for the whole run), against the goal of 5 CPU-minutes. No slow_cold
conversion has finished, so the bench's `minutes` of 90 is not yet set from a timed slow_cold run.

Not built yet, and listed as pending: the real-number model, the calibration, the logic's self-checking bench
and reset test, the OpenROAD flow, the drawn front end and its extraction.
