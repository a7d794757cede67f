"""Ideal second-order loop of lector-rail and its ramp-weighted decimation."""

import numpy as np


def ramp_weights(cycles):
    """Weight M - n of cycle n in a half of M cycles, as the conversion control applies it."""
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"a half needs a whole, positive number of cycles, not {cycles!r}")
    return np.arange(cycles, 0, -1, dtype=float)


def weighted_mean(bits, cycles, bipolar=True):
    """Ramp-weighted mean of the applied bits of whole conversions (two halves of `cycles`).

    bits hold 0 and 1 as the bitstream carries them. bipolar maps them to -1 and +1 (the current
    modulator); otherwise they stay 0 and 1 (the temperature modulator).
    """
    values = np.asarray(bits, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("no bitstream")
    if not np.all((values == 0) | (values == 1)):
        raise ValueError("a bitstream holds only 0 and 1")
    if values.size % (2 * cycles):
        raise ValueError(f"{values.size} bits are no whole number of conversions of 2 x {cycles} cycles")
    weights = np.tile(ramp_weights(cycles), values.size // cycles)
    if bipolar:
        values = 2 * values - 1
    return float(np.dot(weights, values) / weights.sum())


def half_means(bits, cycles, bipolar=True):
    """Plain mean of each half of one conversion."""
    values = np.asarray(bits, dtype=float)
    if values.size != 2 * cycles:
        raise ValueError(f"one conversion has {2 * cycles} bits, not {values.size}")
    if bipolar:
        values = 2 * values - 1
    return float(values[:cycles].mean()), float(values[cycles:].mean())


def simulate(ratio, cycles=128, conversions=1, int1_gain=0.25, int2_gain=0.25, adder_ratio=2.0,
             int1_offset=0.0, chop=True, first_bit=1, leak=0.0):
    """Run the loop on a DC input of `ratio` (input over reference packet) and return its applied bits.

    The structure is the circuit's: int1 takes s (u - d) + offset in slot 2, int2 takes int1's new
    output in the same slot, the adder weighs int1 against int2's value of the cycle before, and the
    comparator's decision is applied one cycle later. In the chopped half s = -1 and the decision is
    inverted before it is applied. Each integrator keeps 1 - leak of its state from one cycle to the next,
    which is about (1 + C_sum / C_int) / A for an amplifier gain A. Returns (bits, peak int1, peak int2) in
    units of one reference packet times int1_gain.
    """
    if not 0.0 <= leak < 1.0:
        raise ValueError(f"an integrator leak is a share of its state from 0 to 1, not {leak!r}")
    bits, peak1, peak2 = [], 0.0, 0.0
    applied = 1 if first_bit else -1
    for _ in range(conversions):
        for half in (0, 1):
            sign = -1 if (chop and half) else 1
            int1 = int2 = 0.0
            for _ in range(cycles):
                bits.append(1 if applied > 0 else 0)
                int1 = (1.0 - leak) * int1 + sign * int1_gain * (ratio - applied) + int1_offset
                previous = int2
                int2 = (1.0 - leak) * int2 + int2_gain * int1
                decision = 1 if adder_ratio * int1 + previous > 0 else -1
                applied = decision if sign > 0 else -decision
                peak1, peak2 = max(peak1, abs(int1)), max(peak2, abs(int2))
    return np.array(bits), peak1, peak2


def worst_error(cycles, ratios, **loop):
    """Largest |weighted mean - input| over a DC sweep, and the input where it occurs."""
    worst, where = -1.0, None
    for ratio in ratios:
        bits, _, _ = simulate(ratio, cycles=cycles, **loop)
        error = abs(weighted_mean(bits, cycles) - ratio)
        if error > worst:
            worst, where = error, ratio
    return worst, where
