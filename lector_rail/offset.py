"""Residual input offset of the current modulator's front end from int1's drift in each chop state."""

import argparse
import os
import sys

import numpy as np

from lector_rail.convert import CS1_UNITS, CS2_UNITS, CS3_UNITS, SLOT, _number, cycle_starts, read_samples

UNIT_F = 300e-15
CINT1_F = 6e-12
CSUM_F = (CS1_UNITS + CS2_UNITS + CS3_UNITS) * UNIT_F
LINEAR_V = 0.2
LEAD_CYCLES = 4
COLUMNS = ("phi1", "high", "chop", "int1", "vmid", "sum")
CLOSED_LOOP_COLUMNS = ("phi1", "bs_i", "chop", "vbe_lo", "vbe_hi", "vmid", "int1_i")

# read points in each cycle: after phi1 with int1 on its output, and late in phi2, before the output switch
# opens at the end of phi2 and the amplifier auto-zeroes through slot 3
BEFORE_SLOTS = 1.8
AFTER_SLOTS = 2.9


def leak_per_cycle(gain):
    """int1's leak per cycle, C_sum / (C_int1 A).

    The summing node sits at its auto-zero level in slots 3 and 0 while C_int1's plate floats, and the C_S
    sample against that level in phi1. With the output switch closed the node stands (V_az - v1) / A from it, so
    at the end of phi2 the C_S hold C_sum (V_az - v1) / A more, taken from C_int1, and int1 loses
    C_sum / (C_int1 A) of its state in every cycle. (1 + C_sum / C_int1) / A is the gain error of each packet.
    A 50 uV source at 45.6 dB of gain read 57.3 uV with the larger leak and 50.2 uV with this one.
    """
    if not np.isfinite(gain) or gain <= 1:
        raise ValueError(f"an amplifier gain of {gain!r} gives no usable leak")
    return CSUM_F / (CINT1_F * gain)


def leak_sum(leak, cycles):
    """Sum over k < cycles of (1 - leak)^k: the drift of one unit of charge per cycle with that leak."""
    if not 0 <= leak < 1:
        raise ValueError(f"a leak of {leak!r} per cycle is not a share of int1's state")
    if leak == 0:
        return float(cycles)
    return (1 - (1 - leak) ** cycles) / leak


def fit_gain(steps, sum_steps, states):
    """Amplifier gain from the summing node's move against int1's move within each cycle.

    The summing node moves by -dv1 / A while int1 takes its phi2 packet. Each chop state gets its own
    intercept, which takes up the drift of the auto-zeroed gates.
    """
    steps = np.asarray(steps, dtype=float)
    sum_steps = np.asarray(sum_steps, dtype=float)
    states = np.asarray(states)
    if steps.size < 4 or steps.shape != sum_steps.shape or steps.shape != states.shape:
        raise ValueError("the gain fit needs int1 and summing-node moves of at least four cycles")
    labels = np.unique(states)
    design = np.column_stack([steps] + [(states == label).astype(float) for label in labels])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise ValueError("int1 moved by the same step in every cycle, so the gain cannot be fitted")
    solution = np.linalg.lstsq(design, sum_steps, rcond=None)[0]
    slope = solution[0]
    if not slope < 0:
        raise ValueError(f"the summing node follows int1 with slope {slope:.3g}; an amplifier gives a negative one")
    return -1 / slope


def state_offsets(drifts, gain, cycles):
    """Input-referred offset of each chop state and what chopping leaves of them, in volts.

    A positive input raises int1 in the first state and lowers it in the second.
    """
    first, second = drifts
    scale = CINT1_F / (CS1_UNITS * UNIT_F * leak_sum(leak_per_cycle(gain), cycles))
    states = (first * scale, -second * scale)
    return states, (states[0] + states[1]) / 2


def state_cycles(time, phi1, vdd, cycles):
    """Starts of the last 2 `cycles` modulator cycles, the two chop states after the warm-up."""
    starts = cycle_starts(time, phi1, vdd)
    if starts.size < 2 * cycles:
        raise ValueError(f"the run holds {starts.size} phi1 pulses, the bench needs {2 * cycles}")
    starts = starts[-2 * cycles:]
    if np.any(np.abs(np.diff(starts) - 4 * SLOT) > 0.25 * SLOT):
        raise ValueError("modulator cycles are not 4 us apart")
    return starts


def regular_cycles(starts):
    """The last run of starts that lie one modulator cycle apart."""
    starts = np.asarray(starts)
    if starts.size == 0:
        return starts
    first = starts.size - 1
    while first > 0 and abs(starts[first] - starts[first - 1] - 4 * SLOT) <= 0.25 * SLOT:
        first -= 1
    return starts[first:]


def analyse(time, signals, vdd, cycles=64):
    """Figures of the offset bench.

    A lead-in with reference packets, from which the gain is fitted, comes before three chop states of
    `cycles` each without packets, int1 reset at the start of each: one in the second chop state ahead, then
    the first and the second, which are measured.
    """
    run = regular_cycles(cycle_starts(time, signals["phi1"], vdd))
    needed = 3 * cycles + LEAD_CYCLES
    if run.size < needed:
        raise ValueError(f"the run holds {run.size} regular cycles at its end, the bench needs {needed}")
    lead, ahead, starts = run[:-3 * cycles], run[-3 * cycles:-2 * cycles], run[-2 * cycles:]

    def at(name, offsets):
        return np.interp(offsets, time, signals[name])

    def packet_in(firsts):
        """Whether C_S2 reaches the high diode within each cycle that starts at firsts."""
        return np.array([np.any(signals["high"][(time >= start) & (time < start + 4 * SLOT)] > vdd / 2)
                         for start in firsts])

    # chop state of every cycle
    chop = at("chop", starts + 0.5 * SLOT) > vdd / 2
    if np.any(chop[:cycles]) or not np.all(chop[cycles:]):
        raise ValueError("the chop state does not change once, after the first half of the measured cycles")
    if not np.all(at("chop", ahead + 0.5 * SLOT) > vdd / 2):
        raise ValueError("the first measured chop state does not follow a whole state in the second chop state")

    # reference packets in the lead-in only
    if np.any(packet_in(np.concatenate([ahead, starts]))):
        raise ValueError("a chop state holds a reference packet")
    if not np.all(packet_in(lead)):
        raise ValueError("a lead-in cycle holds no reference packet, so the gain cannot be fitted")

    # linear range at every read
    before, after = run + BEFORE_SLOTS * SLOT, run + AFTER_SLOTS * SLOT
    v1_before, v1_after = at("int1", before), at("int1", after)
    excursion = np.maximum(np.abs(v1_before - at("vmid", before)), np.abs(v1_after - at("vmid", after)))
    worst = float(excursion.max())
    if worst > LINEAR_V:
        raise ValueError(f"int1 left its linear range: {worst:.3f} V from vmid")

    # gain from the lead-in's packets
    count = lead.size
    sum_steps = at("sum", after[:count]) - at("sum", before[:count])
    gain = fit_gain(v1_after[:count] - v1_before[:count], sum_steps, np.zeros(count))
    leak = leak_per_cycle(gain)

    # each measured state's drift from its reset, referred to the input through the leak
    v1_before, v1_after = v1_before[-2 * cycles:], v1_after[-2 * cycles:]
    drifts = [v1_after[(state + 1) * cycles - 1] - v1_before[state * cycles] for state in range(2)]
    (state1, state2), left = state_offsets(drifts, gain, cycles)
    return {
        "residual_uv": abs(left) * 1e6,
        "residual_signed_uv": left * 1e6,
        "state1_uv": state1 * 1e6,
        "state2_uv": state2 * 1e6,
        "drift1_mv": drifts[0] * 1e3,
        "drift2_mv": drifts[1] * 1e3,
        "gain_db": 20 * np.log10(gain),
        "leak": leak,
        "int1_excursion_v": worst,
    }


def state_charge(delta_v1, decisions, references, sign):
    """Charge per cycle that int1 took besides the reference packets, in int1's own sense (closed loop)."""
    decisions = np.asarray(decisions, dtype=float)
    references = np.asarray(references, dtype=float)
    if decisions.size == 0 or decisions.size != references.size:
        raise ValueError("each cycle needs one decision and one reference charge")
    return (CINT1_F * delta_v1 + sign * np.dot(decisions, references)) / decisions.size


def residual(charges):
    """Input-referred offset of each chop state and what chopping leaves of it, in volts (closed loop)."""
    first, second = charges
    c_s1 = CS1_UNITS * UNIT_F
    states = (first / c_s1, -second / c_s1)
    return states, (states[0] + states[1]) / 2


def analyse_closed_loop(time, signals, vdd, cycles, window):
    """Figures of the closed-loop deck over the last `window` cycles of each half of one conversion."""
    if not 0 < window <= cycles:
        raise ValueError(f"a window of {window} cycles does not fit a half of {cycles}")
    starts = cycle_starts(time, signals["phi1"], vdd)
    if starts.size < 2 * cycles:
        raise ValueError(f"the run holds {starts.size} modulator cycles, a conversion needs {2 * cycles}")

    def at(name, offsets):
        return np.interp(offsets, time, signals[name])

    holds = starts[:2 * cycles] + AFTER_SLOTS * SLOT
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
        after = at("int1_i", starts[cycle_range[-1]] + AFTER_SLOTS * SLOT)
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
    parser.add_argument("--cycles", type=int, default=64, help="cycles in each chop state")
    parser.add_argument("--closed-loop", action="store_true",
                        help="read the closed-loop deck, whose halves are --cycles long, over its last 64 cycles")
    args = parser.parse_args(argv)
    vdd = _number("vdd", args.vdd)
    print(f"reading {args.samples}", file=sys.stderr)
    try:
        if args.closed_loop:
            time, signals = read_samples(args.samples, CLOSED_LOOP_COLUMNS)
            figures = analyse_closed_loop(time, signals, vdd, args.cycles, 64)
        else:
            time, signals = read_samples(args.samples, COLUMNS)
            figures = analyse(time, signals, vdd, args.cycles)
    except (OSError, ValueError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
