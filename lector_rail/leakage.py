"""Switch leakage error of the front end after chopping, from the leakage bench's waveforms."""

import argparse
import os
import sys

import numpy as np

from lector_rail.convert import CS1_UNITS, SLOT, _number, read_samples
from lector_rail.offset import CINT1_F, LINEAR_V, UNIT_F, state_cycles

FULL_SCALE_V = 9.36e-3
COLUMNS = ("phi1", "chop", "int1", "vmid", "sum", "plate", "bottom", "sense_p", "sense_n")

# read points in slots, each 100 ns or more clear of an edge
PLATE_WINDOW = (0.5, 0.9)
QUIET_WINDOW = (3.3, 3.9)
SAMPLE_ENDS = (0.9, 2.9)
# int1 takes charge from the summing node in slots 1, 2 and 3
INTEGRATING_SLOTS = 3


def intercepts(values, regressor, states):
    """Intercept of each chop state in a fit of values against one shared regressor.

    The regressor takes up what is not leakage: int1's settling tail after its packet, or the summing
    node's pull on the floating plate through the plate's own capacitance.
    """
    values = np.asarray(values, dtype=float)
    regressor = np.asarray(regressor, dtype=float)
    states = np.asarray(states)
    design = np.column_stack([regressor, states == 0, states == 1]).astype(float)
    if np.linalg.matrix_rank(design) < 3:
        # a regressor that does not vary leaves a plain mean per state
        return np.array([values[states == 0].mean(), values[states == 1].mean()])
    return np.linalg.lstsq(design, values, rcond=None)[0][1:]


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

    def at(name, slots):
        return np.interp(starts + slots * SLOT, time, signals[name])

    states = (at("chop", 0.5) > vdd / 2).astype(int)
    if np.any(states[:cycles]) or not np.all(states[cycles:]):
        raise ValueError("the chop state does not change once, after the first half of the cycles")

    # linear range at every read
    excursion = max(float(np.max(np.abs(at("int1", slots) - at("vmid", slots)))) for slots in (1.8, 3.5))
    if excursion > LINEAR_V:
        raise ValueError(f"int1 left its linear range: {excursion:.3f} V from vmid")

    # int1 in slot 3, with every switch but its output switch open
    quiet = at("int1", QUIET_WINDOW[1]) - at("int1", QUIET_WINDOW[0])
    packet = at("int1", QUIET_WINDOW[0]) - at("int1", 1.8)
    quiet_rate = intercepts(quiet, packet, states) / ((QUIET_WINDOW[1] - QUIET_WINDOW[0]) * SLOT)
    summing = quiet_rate * INTEGRATING_SLOTS * SLOT

    # C_int1's floating plate in phi1
    def held(slots):
        return at("plate", slots) - at("sum", slots)

    pull = at("sum", PLATE_WINDOW[1]) - at("sum", PLATE_WINDOW[0])
    plate_rate = intercepts(held(PLATE_WINDOW[1]) - held(PLATE_WINDOW[0]), pull, states)
    plate = plate_rate / (PLATE_WINDOW[1] - PLATE_WINDOW[0])

    # C_S1's bottom plate against the tap it samples
    # sense_p is sampled in phi1 of the first state and in phi2 of the second.
    first_tap = np.where(states == 0, at("sense_p", SAMPLE_ENDS[0]), at("sense_n", SAMPLE_ENDS[0]))
    second_tap = np.where(states == 0, at("sense_n", SAMPLE_ENDS[1]), at("sense_p", SAMPLE_ENDS[1]))
    bottom = (at("bottom", SAMPLE_ENDS[0]) - first_tap) - (at("bottom", SAMPLE_ENDS[1]) - second_tap)
    input_errors = [float(bottom[states == state].mean()) for state in (0, 1)]

    int1_errors = [float(summing[state] + plate[state]) for state in (0, 1)]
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
        "held_plate_uv": ratio * (plate[0] - plate[1]) / 2 * 1e6,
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
