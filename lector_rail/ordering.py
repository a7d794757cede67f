"""Margins of the ordered switch edges, read from the ordering bench's driver outputs."""

import argparse
import os
import sys

import numpy as np

from lector_rail.convert import read_samples

SELECTS = ("sel_p", "sel_n", "sel_da", "sel_db", "sel_ea", "sel_eb", "sel_gnd", "t4_a", "t4_b", "t5_a", "t5_b",
           "t5_gnd")
DEM = tuple(f"to_a{unit}" for unit in range(9))
COLUMNS = ("hold", "phi1", "phi2", "closed", "cmp_clk") + SELECTS + DEM

# edges that belong to one clock edge
WINDOW = 20e-9


def read_drivers(path):
    """Read the bench's wrdata output of the driver outputs."""
    return read_samples(path, COLUMNS)


def crossings(time, wave, level, direction):
    """Interpolated times at which wave passes level, rising (+1), falling (-1) or either (0)."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_in(times, start, stop):
    """Earliest of times within [start, stop), or None."""
    inside = times[(times >= start) & (times < stop)]
    return inside.min() if inside.size else None


def pair_margins(time, waves, vdd):
    """Worst margin of each ordered pair, in seconds, with the number of edges behind it.

    A positive margin means that the second edge of the pair comes after the first, as it must.
    """
    level = vdd / 2
    falls = {name: crossings(time, waves[name], level, -1) for name in SELECTS}
    margins = {}

    def record(pair, value):
        worst, count = margins.get(pair, (np.inf, 0))
        margins[pair] = (min(worst, value), count + 1)

    def plate_openings(start):
        found = [first_in(falls[name], start, start + WINDOW) for name in SELECTS]
        return [value for value in found if value is not None]

    # end of phi1: summing-node and gate switches before the bottom plates
    for phi1_end in crossings(time, waves["phi1"], level, -1):
        start = phi1_end - WINDOW / 2
        hold_open = first_in(crossings(time, waves["hold"], level, -1), start, start + WINDOW)
        plates = plate_openings(start)
        if hold_open is not None and plates:
            record("phi1_hold_before_plates", min(plates) - hold_open)

        # int1's output switch closes only after the last plate has opened
        output_closes = first_in(crossings(time, waves["closed"], level, +1), start, start + WINDOW)
        if output_closes is not None and plates:
            record("phi1_plates_before_output", output_closes - max(plates))

    # end of phi2: int2 and the adder sample int1, and the comparator strobes, before the bottom plates move it
    for phi2_end in crossings(time, waves["phi2"], level, -1):
        start = phi2_end - WINDOW / 2
        plates = plate_openings(start)
        if not plates:
            continue
        record("phi2_sample_before_plates", min(plates) - phi2_end)
        strobe = first_in(crossings(time, waves["cmp_clk"], level, +1), start, start + WINDOW)
        if strobe is not None:
            record("phi2_strobe_before_plates", min(plates) - strobe)

        # int1's output switch opens after int2's sampling switch and the strobe, before the bottom plates
        # It is searched up to a cycle later, so that a switch that stays closed reads as the whole wait.
        output_opens = first_in(crossings(time, waves["closed"], level, -1), start, start + 4e-6)
        if output_opens is not None:
            sampled = phi2_end if strobe is None else max(phi2_end, strobe)
            record("phi2_sample_before_output", output_opens - sampled)
            record("phi2_output_before_plates", min(plates) - output_opens)

        # DEM after every phi2 switch has opened
        moves = [first_in(crossings(time, waves[name], level, 0), start, start + WINDOW) for name in DEM]
        moves = [value for value in moves if value is not None]
        if moves:
            record("phi2_plates_before_dem", min(moves) - max(plates + [phi2_end]))
    return margins


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="wrdata file of the ordering bench")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    args = parser.parse_args(argv)

    print(f"reading {args.waves}", flush=True)
    time, waves = read_drivers(args.waves)
    margins = pair_margins(time, waves, args.vdd)
    expected = ("phi1_hold_before_plates", "phi1_plates_before_output", "phi2_sample_before_plates",
                "phi2_strobe_before_plates", "phi2_sample_before_output", "phi2_output_before_plates",
                "phi2_plates_before_dem")
    missing = [pair for pair in expected if pair not in margins]
    if missing:
        raise ValueError(f"no edges found for {', '.join(missing)}")
    for pair in expected:
        worst, count = margins[pair]
        print(f"{pair}_edges = {count}")
        print(f"{pair}_ps = {worst * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
