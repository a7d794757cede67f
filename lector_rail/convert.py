"""Figures of one transistor conversion, read from the convert bench's sampled waveforms."""

import argparse
import math
import os
import sys

import numpy as np

from lector_rail.modulator import half_means, weighted_mean

# capacitor units as drawn
CS1_UNITS, CS2_UNITS, CS3_UNITS = 56, 10, 1
CS4_UNITS, CS5_UNITS = 10, 1

SHUNT_OHM = 260e-6
COPPER_TC = 3.9e-3

SLOT = 1e-6
COLUMNS = ("phi1", "bs_i", "bs_t", "chop", "swap", "diode_a", "diode_b", "vmid", "int1_i", "int2_i", "int1_t",
           "int2_t")


def shunt_voltage(amps, temp):
    """Voltage across the bench's shunt at the die temperature."""
    return amps * SHUNT_OHM * (1 + COPPER_TC * (temp - 27.0))


def ideal_mu_i(v_shunt, vbe, dvbe):
    """mu_I = C_S1 V_shunt / (C_S2 dV_BE + C_S3 V_BE) with the drawn units."""
    return CS1_UNITS * v_shunt / (CS2_UNITS * dvbe + CS3_UNITS * vbe)


def ideal_mu_t(vbe, dvbe):
    """mu_T = C_S4 dV_BE / (C_S4 dV_BE + C_S5 V_BE) with the drawn units."""
    return CS4_UNITS * dvbe / (CS4_UNITS * dvbe + CS5_UNITS * vbe)


def input_referred(mu, vbe, dvbe):
    """Shunt voltage that reads as mu, the inverse of ideal_mu_i."""
    return mu * (CS2_UNITS * dvbe + CS3_UNITS * vbe) / CS1_UNITS


def read_samples(path, columns=COLUMNS):
    """Read wrdata output: a time column before every vector, as ngspice writes it."""
    if not os.path.exists(path):
        raise FileNotFoundError(f"no waveform file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} is garbled: {error}") from None
    if table.shape[1] != 2 * len(columns) or table.shape[0] < 10:
        raise ValueError(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows, "
                         f"expected {2 * len(columns)} columns of a whole run")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds values that are not numbers")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not rise")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(columns)}


def cycle_starts(time, phi1, vdd):
    """Times at which phi1 rises: the start of each modulator cycle."""
    high = phi1 > vdd / 2
    rises = np.nonzero(high[1:] & ~high[:-1])[0] + 1
    starts = []
    for index in rises:
        t0, t1 = time[index - 1], time[index]
        v0, v1 = phi1[index - 1], phi1[index]
        starts.append(t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0))
    return np.array(starts)


def analyse(time, signals, vdd, amps, temp, cycles):
    """Figures of the first whole conversion in the record."""
    starts = cycle_starts(time, signals["phi1"], vdd)

    # drop the phi1 that the logic holds while it is in reset
    while starts.size > 1 and abs(starts[1] - starts[0] - 4 * SLOT) > 0.25 * SLOT:
        starts = starts[1:]
    needed = 2 * cycles
    if starts.size < needed:
        raise ValueError(f"the run holds {starts.size} modulator cycles, a conversion needs {needed}")
    starts = starts[:needed]
    period = np.diff(starts)
    if np.any(np.abs(period - 4 * SLOT) > 0.25 * SLOT):
        raise ValueError("modulator cycles are not 4 us apart")

    def at(name, offsets):
        return np.interp(offsets, time, signals[name])

    middle_slot0 = starts + 0.5 * SLOT
    bits_i = (at("bs_i", middle_slot0) > vdd / 2).astype(int)
    bits_t = (at("bs_t", middle_slot0) > vdd / 2).astype(int)
    chop = (at("chop", middle_slot0) > vdd / 2).astype(int)
    if np.any(chop[:cycles]) or not np.all(chop[cycles:]):
        raise ValueError("the chop state does not follow the halves of the conversion")

    # reference of each cycle's DEM state, settled late in slot 1 with no capacitor on either diode
    # The single unit feeds diode A, which is the low diode unless the roles are swapped.
    quiet = starts + 1.9 * SLOT
    swapped = at("swap", quiet) > vdd / 2
    settled_a, settled_b = at("diode_a", quiet), at("diode_b", quiet)
    low = np.where(swapped, settled_b, settled_a)
    high = np.where(swapped, settled_a, settled_b)
    vbe = float(low.mean())
    dvbe = float((high - low).mean())

    # diode settling late in each sampling phase, against the settled value of the same DEM state
    # A 1 ns edge sampled every 50 ns places each cycle start up to a sample late, which would put a read near
    # the end of phi2 past the DEM step. The reads use the regular slot grid that fits all starts instead, and
    # fall 60 ns before each phase ends, which overstates the error a little.
    index = np.arange(starts.size)
    grid = starts[0] + np.median(starts - starts[0] - 4 * SLOT * index) + 4 * SLOT * index
    settled_a, settled_b = at("diode_a", grid + 1.9 * SLOT), at("diode_b", grid + 1.9 * SLOT)
    settling = {}
    for phase, offset in (("phi1", 0.94), ("phi2", 2.94)):
        for diode, settled in (("a", settled_a), ("b", settled_b)):
            error = at(f"diode_{diode}", grid + offset * SLOT) - settled
            settling[f"diode_{diode}_{phase}_uv"] = 1e6 * float(np.max(np.abs(error)))

    # int1's start in each half, late in slot 1 of the half's first cycle, just before its first phi2
    # Each read needs a sample of its own nearby, because a gap in the record would be bridged silently.
    first_phi2 = starts[[0, cycles]] + 1.9 * SLOT
    gaps = [np.min(np.abs(time - read)) for read in first_phi2]
    if max(gaps) > 0.1 * SLOT:
        raise ValueError(f"the record has no sample within {max(gaps) * 1e9:.0f} ns of int1's start in a half")
    start_first, start_second = at("int1_i", first_phi2) - at("vmid", first_phi2)

    # integrator outputs late in phi2, before the output switches open and the amplifiers auto-zero
    holds = starts + 2.9 * SLOT
    middle = at("vmid", holds)
    swings = {name: float(np.max(np.abs(at(name, holds) - middle))) for name in ("int1_i", "int2_i", "int1_t", "int2_t")}

    v_shunt = shunt_voltage(amps, temp)
    mu_i = weighted_mean(bits_i, cycles, bipolar=True)
    mu_t = weighted_mean(bits_t, cycles, bipolar=False)
    ideal_i = ideal_mu_i(v_shunt, vbe, dvbe)
    ideal_t = ideal_mu_t(vbe, dvbe)
    first_i, second_i = half_means(bits_i, cycles, bipolar=True)
    first_t, second_t = half_means(bits_t, cycles, bipolar=False)
    return {
        "mu_i": mu_i,
        "mu_i_ideal": ideal_i,
        "mu_i_error": abs(mu_i - ideal_i),
        "mu_i_signed_error": mu_i - ideal_i,
        "mu_t": mu_t,
        "mu_t_ideal": ideal_t,
        "mu_t_error": abs(mu_t - ideal_t),
        "mu_t_signed_error": mu_t - ideal_t,
        "half1_mean_i": first_i,
        "half2_mean_i": second_i,
        # int1's offset in each chop state, and what chopping leaves of the error, at the input
        "state_offset_i_uv": 1e6 * input_referred((first_i - second_i) / 2, vbe, dvbe),
        "chopped_residual_i_uv": 1e6 * input_referred(mu_i - ideal_i, vbe, dvbe),
        "half1_mean_t": first_t,
        "half2_mean_t": second_t,
        "vbe_v": vbe,
        "dvbe_mv": 1e3 * dvbe,
        "vref_mv": 1e3 * (dvbe + vbe * CS3_UNITS / CS2_UNITS),
        "shunt_mv": 1e3 * v_shunt,
        "int1_start_first_mv": 1e3 * start_first,
        "int1_start_second_mv": 1e3 * start_second,
        "int1_start_difference_mv": 1e3 * (start_first - start_second),
        "int1_swing_v": swings["int1_i"],
        "int2_swing_v": swings["int2_i"],
        "int1_t_swing_v": swings["int1_t"],
        "int2_t_swing_v": swings["int2_t"],
        **settling,
    }


def _number(name, text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is {text!r}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("samples", help="wrdata file of the convert bench")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--amps", default=os.environ.get("SIGNOFF_SHUNT_AMPS"))
    parser.add_argument("--temp", default=os.environ.get("SIGNOFF_TEMP"))
    parser.add_argument("--cycles", type=int, default=128)
    args = parser.parse_args(argv)
    vdd, amps, temp = (_number(name, getattr(args, name)) for name in ("vdd", "amps", "temp"))
    print(f"reading {args.samples} at {amps:g} A, {temp:g} C", file=sys.stderr)
    time, signals = read_samples(args.samples)
    figures = analyse(time, signals, vdd, amps, temp, args.cycles)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
