"""Residual input offset of the current modulator from int1's charge in each chop state."""

import argparse
import os
import sys

import numpy as np

from lector_rail.convert import CS1_UNITS, CS2_UNITS, CS3_UNITS, SLOT, _number, cycle_starts, read_samples

UNIT_F = 300e-15
CINT1_F = 6e-12
LINEAR_V = 0.2
COLUMNS = ("phi1", "bs_i", "chop", "vbe_lo", "vbe_hi", "vmid", "int1_i")


def state_charge(delta_v1, decisions, references, sign):
    """Charge per cycle that int1 took besides the reference packets, in int1's own sense.

    int1 gains sign (C_S1 u - d Q_ref) + q_offset each cycle, so C_int1 dv1 + sign sum(d Q_ref) over the
    window leaves sign C_S1 u + q_offset for each cycle.
    """
    decisions = np.asarray(decisions, dtype=float)
    references = np.asarray(references, dtype=float)
    if decisions.size == 0 or decisions.size != references.size:
        raise ValueError("each cycle needs one decision and one reference charge")
    return (CINT1_F * delta_v1 + sign * np.dot(decisions, references)) / decisions.size


def residual(charges):
    """Input-referred offset of each chop state and what chopping leaves of it, in volts."""
    first, second = charges
    c_s1 = CS1_UNITS * UNIT_F
    states = (first / c_s1, -second / c_s1)
    return states, (states[0] + states[1]) / 2


def analyse(time, signals, vdd, cycles, window):
    """Figures of the first conversion in the record, over the last `window` cycles of each half."""
    if not 0 < window <= cycles:
        raise ValueError(f"a window of {window} cycles does not fit a half of {cycles}")
    starts = cycle_starts(time, signals["phi1"], vdd)
    if starts.size < 2 * cycles:
        raise ValueError(f"the run holds {starts.size} modulator cycles, a conversion needs {2 * cycles}")

    def at(name, offsets):
        return np.interp(offsets, time, signals[name])

    holds = starts[:2 * cycles] + 3.5 * SLOT
    excursion = np.max(np.abs(at("int1_i", holds) - at("vmid", holds)))
    if excursion > LINEAR_V:
        raise ValueError(f"int1 left its linear range: {excursion:.3f} V from vmid")

    charges = []
    for half, sign in ((0, 1), (1, -1)):
        first = half * cycles + cycles - window
        cycle_range = np.arange(first, first + window)
        chop = at("chop", starts[cycle_range] + 0.5 * SLOT) > vdd / 2
        if np.any(chop != bool(half)):
            raise ValueError("the chop state does not follow the halves of the conversion")
        decisions = 2 * (at("bs_i", starts[cycle_range] + 0.5 * SLOT) > vdd / 2) - 1
        quiet = starts[cycle_range] + 1.8 * SLOT
        low, high = at("vbe_lo", quiet), at("vbe_hi", quiet)
        references = UNIT_F * (CS2_UNITS * (high - low) + CS3_UNITS * low)
        before = at("int1_i", starts[first] + 1.8 * SLOT)
        after = at("int1_i", starts[cycle_range[-1]] + 3.5 * SLOT)
        charges.append(state_charge(after - before, decisions, references, sign))

    (state1, state2), left = residual(charges)
    return {
        "residual_uv": abs(left) * 1e6,
        "residual_signed_uv": left * 1e6,
        "state1_uv": state1 * 1e6,
        "state2_uv": state2 * 1e6,
        "int1_excursion_v": float(excursion),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("samples", help="wrdata file of the offset bench")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--cycles", type=int, default=128)
    parser.add_argument("--window", type=int, default=64)
    args = parser.parse_args(argv)
    vdd = _number("vdd", args.vdd)
    print(f"reading {args.samples}", file=sys.stderr)
    time, signals = read_samples(args.samples, COLUMNS)
    for name, value in analyse(time, signals, vdd, args.cycles, args.window).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
