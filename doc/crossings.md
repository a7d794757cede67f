# Crossing corners

The specification's corners move the transistors, the passives and the bipolars together. The lector-rail
architecture (section Headroom and levels) also asks for every level and every amplifier at the crossings, where
the resistors, the MIM capacitors and the npn13G2 sit at the corner opposite to the transistors. The four
crossings below were run beside the typical corner.

| Corner | MOS | vdd | Temperature | res, cap, hbt |
|---|---|---|---|---|
| typical | tt | 1.2 V | 27 °C | typ |
| X1 | ss | 1.14 V | −40 °C | bcs |
| X2 | ff | 1.14 V | 125 °C | wcs |
| X3 | ff | 1.26 V | 125 °C | wcs |
| X4 | ss | 1.14 V | 125 °C | wcs |

Every figure on this page comes from commit d860524. Each bench ran once at each corner with `signoff sim
build/crossings.toml BENCH --corner C -j 1`, one simulation at a time. The configuration build/crossings.toml is a
scratch file that is not committed. It includes signoff/lector_rail.toml and adds the four crossings as
`[[corner]]` entries, which signoff accepts. signoff then writes each deck's header with the kit's corner
libraries (the diode library follows the MOS process), `.temp` and vdd, as for its own corners. The circuits are
schematic netlists, except in the ordering bench, where lr_top contains lr_frontend and takes it as extracted by
Magic (capacitance only) from build/gds/lr_frontend.gds. The ten benches at the five corners took 25.5
CPU-minutes, and three diagnostic runs of the ordering bench (two at X1, one at slow_cold) took another 4.2.

To repeat a run, you add each crossing to your own scratch configuration as a corner, for example X1:

```toml
include = "signoff/lector_rail.toml"

[[corner]]
name = "X1"
process = "ss"
vdd = 1.14
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
```

## Results

A figure that misses its limit or budget is marked (missed). Limits are rows of the specification, and budgets
come from the lector-rail architecture, section Budgets.

### Bias and reference

| Figure | Limit or budget | typical | X1 | X2 | X3 | X4 |
|---|---|---|---|---|---|---|
| startup: settling after a 1 µs / 1 ms ramp (µs) | ≤ 100 (bias_startup) | 3.79 / 0 | 4.53 / 0 | 2.68 / 0 | 2.71 / 0 | 4.44 / 0 |
| startup: final unit current (µA) | | 0.800 | 0.662 | 0.989 | 1.017 | 0.922 |
| vref: drift from −40 to 125 °C (%) | ≤ 0.75 (vref_drift) | 0.283 | 0.191 | 0.451 | 0.453 | 0.386 |
| vref: V_Ref at 27 °C (mV) | | 105.08 | 104.61 | 105.59 | 105.69 | 105.50 |
| vref: lowest V_BE, at 125 °C (V) | > 0.3 | 0.310 | 0.304 | 0.318 | 0.319 | 0.316 |
| bias: unit currents on vbp / vbn (µA) | | 0.800 / 0.992 | 0.662 / 0.915 | 0.988 / 1.120 | 1.017 / 1.166 | 0.922 / 1.118 |
| bias: vsum / vmid (V) | | 0.302 / 0.568 | 0.363 / 0.602 | 0.230 / 0.518 | 0.232 / 0.523 | 0.305 / 0.614 |
| bias: bias / core supply current (µA) | | 3.57 / 7.12 | 2.97 / 5.86 | 4.32 / 8.93 | 4.50 / 9.19 | 3.92 / 8.27 |
| bias: vbe_lo (V) / dV_BE (mV) | | 0.501 / 55.0 | 0.622 / 42.2 | 0.318 / 74.2 | 0.319 / 74.2 | 0.316 / 74.2 |
| bias: vmid source resistance, in / out (kΩ) | | 75.8 / 78.4 | 73.1 / 76.3 | 79.2 / 81.4 | 78.0 / 80.2 | 84.4 / 87.0 |
| vbe_settle: C_S2 plate error at the end of phi1 / phi2 (µV) | ≤ 30 | −2.7 / 150.5 (missed) | −2.8 / 553.2 (missed) | 1.9 / 311.2 (missed) | 2.1 / 249.8 (missed) | 2.4 / 570.4 (missed) |
| vbe_settle: vbe_lo node error at the end of phi2 (µV) | | 128.8 | 243.8 | 291.2 | 236.4 | 529.5 |

The vref bench sweeps the temperature itself, so the corner's temperature does not enter it. X2 and X3 differ
there only in vdd. Every V_BE stays above 0.3 V, but the lowest ones lie below the 0.65 to 0.96 V that the
npn13G2 card states as valid, so V_Ref, its drift and the settling figures rest on the model outside that range.

### Amplifiers and integrators

| Figure | Limit or budget | typical | X1 | X2 | X3 | X4 |
|---|---|---|---|---|---|---|
| stability: worst phase margin (deg) | ≥ 60 (amp_stability) | 74.4 | 73.3 | 73.2 | 73.1 | 73.4 |
| stability: int1 phase margin (deg) | ≥ 60 (amp_stability) | 99.0 | 99.2 | 99.0 | 99.1 | 98.4 |
| stability: unity gain, worst loop / int1 (MHz) | | 13.85 / 1.47 | 13.29 / 1.37 | 14.22 / 1.55 | 14.56 / 1.59 | 12.88 / 1.38 |
| amp_gain: int1 at vmid − 0.2 V / vmid / vmid + 0.2 V (dB) | ≥ 60 | 59.97 (missed) / 61.40 / 62.49 | 62.65 / 64.12 / 64.86 | 55.54 / 57.65 / 58.36 (missed) | 55.84 / 57.95 / 59.04 (missed) | 56.91 / 58.18 / 57.92 (missed) |
| amp_gain: int2 at vmid − 0.25 V / vmid / vmid + 0.25 V (dB) | ≥ 50 | 59.62 / 61.49 / 62.63 | 62.25 / 64.15 / 64.76 | 49.19 (missed) / 57.29 / 57.68 | 49.77 (missed) / 57.57 / 58.78 | 56.27 / 57.97 / 55.17 |
| amp_gain: int1 swing reached (mV) | ±200 | −197.9 / +199.9 | −198.7 / +199.8 | −196.3 / +199.7 | −195.8 / +200.3 | −197.7 / +198.8 |
| amp_gain: int2 swing reached (mV) | ±250 | −248.5 / +253.7 | −248.9 / +253.9 | −247.9 / +251.4 | −247.5 / +252.1 | −249.4 / +249.0 |
| amp_gain: int1 input V_DS / NMOS cascode V_DS at the low end (mV) | | 139.6 / 230.9 | 118.8 / 284.4 | 172.7 / 149.6 | 174.2 / 153.2 | 182.0 / 233.9 |
| amp_gain: int2 input V_DS / NMOS cascode V_DS at the low end (mV) | | 138.7 / 181.2 | 118.2 / 234.8 | 169.4 / 101.2 | 171.2 / 104.6 | 180.8 / 183.4 |
| amp_gain: int1 PMOS V_SD / PMOS input V_SD at the high end (mV) | | 431.7 / 113.2 | 338.4 / 99.4 | 421.7 / 128.4 | 536.4 / 131.7 | 327.5 / 138.6 |
| amp_gain: input drift from leakage (µV/µs) | | 3.25 | 0.9 | 16 | 15.5 | 11 |
| settling: int1 error 1 µs after a 0.67 pC step | ≤ 1e-3 | 4.09e-4 | 4.05e-4 | 8.06e-4 | 7.56e-4 | 8.96e-4 |
| settling: int1 step (mV) | | −111.4 | −123.9 | −101.1 | −101.2 | −101.1 |
| autozero: summing node against its idle level 10 ns before phi1 ends (mV) | ≤ 0.1 | 48.41 (missed) | 10.16 (missed) | 58.04 (missed) | 57.74 (missed) | 35.33 (missed) |
| autozero: summing node drift in the last 100 ns of phi1 (mV) | ≤ 0.1 | 1.548 (missed) | 0.258 (missed) | 1.549 (missed) | 1.567 (missed) | 0.794 (missed) |
| autozero: kick on vsum (mV) | | 64.2 | 12.7 | 71.8 | 71.6 | 41.5 |

The stability bench also prints a gain from its current ramp (54.5, 46.5, 56.7, 55.8 and 48.5 dB). It carries
no budget, because amp_gain reads each level at rest and holds the gain budget.

### Comparator

| Figure | Limit or budget | typical | X1 | X2 | X3 | X4 |
|---|---|---|---|---|---|---|
| wrong decisions (12 strobes, each read twice) | 0 | 0 | 0 | 0 | 0 | 0 |
| average supply current (nA) | < 500 | 14.7 | 11.6 | 111.4 | 122.1 | 16.3 |
| static current (nA) | | 0.64 | 0.09 | 112.2 | 122.2 | 3.38 |
| resolve time after a 1 mV strobe (ns) | | 1.33 | 3.13 | 0.86 | 0.88 | 1.68 |
| kickback on either input (mV) | | 8.41 | 6.91 | 10.43 | 10.69 | 8.13 |
| differential step left on the inputs (µV) | | 15.1 | 14.2 | 17.4 | 17.3 | 13.7 |

### Edge ordering

The margins must be positive. Each figure is the worst margin in ps over the edges in brackets.

| Ordered pair | typical | X1 | X2 | X3 | X4 |
|---|---|---|---|---|---|
| phi1: hold opens before the first plate | −270.1 (6, missed) | stopped | −238.5 (6, missed) | −204.6 (6, missed) | −368.0 (6, missed) |
| phi2: int2 and adder sampling switch before the first plate | −16.6 (7, missed) | stopped | −15.5 (7, missed) | −13.9 (7, missed) | −16.8 (7, missed) |
| phi2: comparator strobe before the first plate | −75.5 (7, missed) | stopped | −90.5 (7, missed) | −81.6 (7, missed) | −81.5 (7, missed) |
| phi2: last plate before the first DEM select | 160.9 (4) | stopped | 227.2 (3) | 198.7 (3) | 253.8 (3) |

At X1 the ordering deck stopped with a timestep too small at 1.82 µs of the supply ramp, at the first npn13G2
of a diode array (xtop.xcore.xqa0). The slow_cold corner stops at the same time and device on this commit, which
is the start-up stop with the extracted front end that the design notes describe. Two further runs at X1 show
that the stop comes from the extracted front end on the plain ramp, and give the margins there. They are diagnostics, not the bench as committed.

| X1 run | hold before plate | sample before plate | strobe before plate | plate before DEM |
|---|---|---|---|---|
| `--schematic` (schematic lr_frontend) | −170.9 (6, missed) | −16.6 (7, missed) | −76.9 (7, missed) | 301.6 (5) |
| extracted lr_frontend, supply ramp given in 50 pieces of 0.1 µs | −357.8 (6, missed) | −16.6 (7, missed) | −76.7 (7, missed) | 151.6 (5) |

The second run is a copy of the deck that signoff wrote for X1, with only the supply ramp changed, run by
`ngspice -b` on one thread with the `.spiceinit` of its spice folder and read by `python3 -m lector_rail.ordering`.

## Misses

- vbe_settle misses 30 µV at every corner run, by 150 µV at typical and 250 to 570 µV at the crossings. The
  vbe_lo node itself is still 0.13 to 0.53 mV from its static level at the end of phi2, so most of the error is
  the low diode's own settling (design review R23). At X1 the plate lags the node by another 0.31 mV, which points
  to the transmission gates at ss, 1.14 V and −40 °C.
- autozero misses 0.1 mV at every corner run. In every run the summing node ends within 0.65 mV of vsum, so the
  error is the shared vsum level, which has not recovered from its kick when phi1 ends (design review R15).
- amp_gain misses 60 dB for int1 at the low end at typical (59.97 dB) and over the whole swing at the three hot
  crossings (55.5 to 59.0 dB), as design review R16 records for 125 °C. int2 misses 50 dB at vmid − 0.25 V at X2
  (49.19 dB) and X3 (49.77 dB), where vmid sits at 0.52 V and int2's NMOS cascode keeps only 101 to 105 mV of
  V_DS (181 mV at typical).
- The ordering bench reads three of the four pairs negative at typical and at X2, X3 and X4 (design review R14).
  At X1 it did not finish, for the start-up stop above. It finishes with the schematic front end or with the
  supply ramp in short pieces, and both runs read the same three pairs negative.

Nothing else missed. Start-up, V_Ref drift, phase margins, int1 settling and the comparator's decisions and
supply current meet their limits and budgets at typical and at all four crossings.
