"""Switch leakage error of the front end after chopping, from the leakage bench's waveforms."""

import argparse
import os
import sys

import numpy as np

from lector_rail.convert import CS1_UNITS, CS2_UNITS, CS3_UNITS, SLOT, _number, read_samples
from lector_rail.offset import CINT1_F, LINEAR_V, UNIT_F, state_cycles

FULL_SCALE_V = 9.36e-3
COLUMNS = ("phi1", "chop", "int1", "vmid", "sum", "plate", "bottom", "sense_p", "sense_n", "bottom2", "bottom3",
           "reset")
BOTTOM_PLATES = (("bottom", CS1_UNITS), ("bottom2", CS2_UNITS), ("bottom3", CS3_UNITS))

# read points in slots, each 100 ns or more clear of an edge
SAMPLE_ENDS = (0.9, 2.9)
RANGE_READS = (1.8, 2.9)
CLOSED_WINDOWS = ((1.5, 1.9), (2.5, 2.9))
FLOATING_WINDOWS = ((3.2, 3.9), (0.2, 0.9))
JOIN_READS = (2.9, 3.1)

# slots over which each rate counts: the output switch is closed in slots 1 and 2, and the plate floats in
# slots 3 and 0
CLOSED_SLOTS = 2
FLOATING_SLOTS = 2


def intercepts(values, regressor, states):
    """Intercept of each chop state in a fit of values against one shared regressor.

    The regressor takes up what is not leakage: the summing node's move, or a pull through a floating node's
    own capacitance.
    """
    values = np.asarray(values, dtype=float)
    regressor = np.asarray(regressor, dtype=float)
    states = np.asarray(states)
    design = np.column_stack([regressor, states == 0, states == 1]).astype(float)
    if np.linalg.matrix_rank(design) < 3:
        # a regressor that does not vary leaves a plain mean per state
        return np.array([values[states == 0].mean(), values[states == 1].mean()])
    return np.linalg.lstsq(design, values, rcond=None)[0][1:]


def shared_fraction(jumps, gaps, levels, states):
    """Share of the reset node's distance from the plate that the plate takes when the two join.

    The output switch opens at the same edge and leaves a charge that follows int1's level, so the level and
    each chop state get their own columns.
    """
    jumps, gaps, levels = (np.asarray(values, dtype=float) for values in (jumps, gaps, levels))
    states = np.asarray(states)
    design = np.column_stack([gaps, levels, states == 0, states == 1]).astype(float)
    if np.linalg.matrix_rank(design) < 4:
        raise ValueError("the reset node's distance from the plate does not vary, so its share cannot be fitted")
    share = float(np.linalg.lstsq(design, jumps, rcond=None)[0][0])
    if not 0 <= share < 0.5:
        raise ValueError(f"the plate takes {share:.3g} of the reset node's distance, which is no capacitance share")
    return share


def chopped_error(input_errors, int1_errors):
    """Input-referred error of each chop state and what chopping leaves of it, in volts.

    input_errors hold the mean of (bottom plate - its tap) at the end of phi1 minus the same at the end of
    phi2, int1_errors the mean leakage move of int1 in each cycle, both in the order of the states. A positive
    input raises int1 in the first state and lowers it in the second.
    """
    ratio = CINT1_F / (CS1_UNITS * UNIT_F)
    states = [sign * (input_errors[index] + ratio * int1_errors[index])
              for index, sign in enumerate((1, -1))]
    return states, (states[0] + states[1]) / 2


def analyse(time, signals, vdd, cycles=64):
    """Figures of the leakage bench: two chop states of `cycles` each."""
    # the warm-up cycles come first
    starts = state_cycles(time, signals["phi1"], vdd, cycles)

    # A 1 ns edge in a record sampled every 50 ns places a start up to a sample late, so the reads use the
    # regular slot grid that fits all starts.
    index = np.arange(starts.size)
    starts = starts[0] + np.median(starts - starts[0] - 4 * SLOT * index) + 4 * SLOT * index
    if starts[-1] + max(JOIN_READS[1], FLOATING_WINDOWS[0][1]) * SLOT > time[-1]:
        raise ValueError("the record ends before the last cycle's reads")

    def at(name, slots):
        return np.interp(starts + slots * SLOT, time, signals[name])

    def moved(name, window):
        return at(name, window[1]) - at(name, window[0])

    def per_state(values):
        return np.array([values[states == state].mean() for state in (0, 1)])

    states = (at("chop", 0.5) > vdd / 2).astype(int)
    if np.any(states[:cycles]) or not np.all(states[cycles:]):
        raise ValueError("the chop state does not change once, after the first half of the cycles")

    # linear range while int1 drives its output
    excursion = max(float(np.max(np.abs(at("int1", slots) - at("vmid", slots)))) for slots in RANGE_READS)
    if excursion > LINEAR_V:
        raise ValueError(f"int1 left its linear range: {excursion:.3f} V from vmid")

    def held(slots):
        return at("plate", slots) - at("sum", slots)

    # C_int1's charge while its output switch is closed, in slot 1 and late in phi2
    # The bottom plates float in slot 1 and their drift passes into C_int1 through each C_S, but phi2 then
    # drives every plate to its own value, so their share is added back. The summing node is no ideal virtual
    # ground here: it still settles, and the C_S and the amplifier's input take charge as it moves, so the
    # charge is fitted against its move.
    closed, sums, resets, plates = [], [], [], []
    for window in CLOSED_WINDOWS:
        width = window[1] - window[0]
        bottoms = sum(units * UNIT_F * moved(name, window) for name, units in BOTTOM_PLATES) / CINT1_F
        closed.append((held(window[1]) - held(window[0]) + bottoms) / width)
        sums.append(moved("sum", window) / width)
        resets.append(moved("reset", window) / width)
        plates.append(moved("plate", window) / width)
    both = np.concatenate([states, states])
    summing = intercepts(np.concatenate(closed), np.concatenate(sums), both) * CLOSED_SLOTS

    # C_int1's plate in slots 3 and 0, floating while the amplifier holds the summing node
    # The reset joins the plates in the first phi1 of each chop state, so that slot 0 is left out.
    drifts, pulls, kept = [], [], []
    for window in FLOATING_WINDOWS:
        width = window[1] - window[0]
        drifts.append((held(window[1]) - held(window[0])) / width)
        pulls.append(moved("sum", window) / width)
        kept.append(index % cycles != 0 if window[0] < 1 else np.ones(starts.size, dtype=bool))
    kept = np.concatenate(kept)
    plate = intercepts(np.concatenate(drifts)[kept], np.concatenate(pulls)[kept], both[kept]) * FLOATING_SLOTS

    # reset node, which floats while the output switch is closed and rejoins the plate at the end of phi2
    # Only its leakage counts, so its rise in the same windows is fitted against the plate's move, which
    # reaches it through the off switch. Its distance from the plate also holds the phi2 packet, which is
    # no leak.
    share = shared_fraction(held(JOIN_READS[1]) - held(JOIN_READS[0]),
                            at("reset", JOIN_READS[0]) - at("plate", JOIN_READS[0]),
                            at("int1", JOIN_READS[0]) - at("sum", JOIN_READS[0]), states)
    reset = share * intercepts(np.concatenate(resets), np.concatenate(plates), both) * CLOSED_SLOTS

    # C_S1's bottom plate against the tap it samples
    # sense_p is sampled in phi1 of the first state and in phi2 of the second.
    first_tap = np.where(states == 0, at("sense_p", SAMPLE_ENDS[0]), at("sense_n", SAMPLE_ENDS[0]))
    second_tap = np.where(states == 0, at("sense_n", SAMPLE_ENDS[1]), at("sense_p", SAMPLE_ENDS[1]))
    bottom = (at("bottom", SAMPLE_ENDS[0]) - first_tap) - (at("bottom", SAMPLE_ENDS[1]) - second_tap)
    input_errors = per_state(bottom)

    int1_errors = summing + plate + reset
    (state1, state2), left = chopped_error(input_errors, int1_errors)
    shunt = float(np.mean(at("sense_p", 1.5) - at("sense_n", 1.5)))
    ratio = CINT1_F / (CS1_UNITS * UNIT_F)
    return {
        "error_pct": abs(left) / FULL_SCALE_V * 100,
        "error_signed_uv": left * 1e6,
        "state1_uv": state1 * 1e6,
        "state2_uv": state2 * 1e6,
        "input_path_uv": (input_errors[0] - input_errors[1]) / 2 * 1e6,
        "summing_node_uv": ratio * (summing[0] - summing[1]) / 2 * 1e6,
        "floating_plate_uv": ratio * (plate[0] - plate[1]) / 2 * 1e6,
        "reset_node_uv": ratio * (reset[0] - reset[1]) / 2 * 1e6,
        "reset_share": share,
        "shunt_mv": shunt * 1e3,
        "int1_excursion_v": excursion,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("samples", help="wrdata file of the leakage bench")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--cycles", type=int, default=64, help="cycles in each chop state")
    args = parser.parse_args(argv)
    vdd = _number("vdd", args.vdd)
    print(f"reading {args.samples}", file=sys.stderr)
    try:
        figures = analyse(*read_samples(args.samples, COLUMNS), vdd, args.cycles)
    except (OSError, ValueError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
