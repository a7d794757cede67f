"""DEM-averaged dV_BE error"""

import math
import re

UNITS = 9
STATES = [(unit, swap) for unit in range(UNITS) for swap in (0, 1)]

MISMATCH_LIB = re.compile(r"^(\s*\.lib\s+\S+\s+)(\w+?)_mismatch\s*$", re.IGNORECASE)
VALUE_LINE = re.compile(r"^\s*(dvbe_u(\d)_s(\d))\s*=\s*(\S+)\s*$")


def state_name(unit, swap):
    return f"dvbe_u{unit}_s{swap}"


def nominal_header(header):
    """The same model header with every mismatch library swapped for its plain section."""
    lines = []
    swapped = 0
    for line in header.splitlines():
        match = MISMATCH_LIB.match(line)
        if match:
            line = match.group(1) + match.group(2)
            swapped += 1
        lines.append(line)
    if swapped == 0:
        raise ValueError("the header selects no mismatch library, so there is no mismatch to remove")
    if any("_mismatch" in line.lower() for line in lines):
        raise ValueError("the header names a mismatch library in a form that was not understood")
    return "\n".join(lines) + "\n"


def parse_states(text):
    """dV_BE of each of the 18 DEM states from ngspice's printed lines."""
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            continue
        name, unit, swap, number = match.groups()
        try:
            value = float(number)
        except ValueError:
            raise ValueError(f"{name} is not a number: {number!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {number!r}")
        key = (int(unit), int(swap))
        if key not in STATES:
            raise ValueError(f"{name} is not a DEM state")
        if key in values:
            raise ValueError(f"{name} is printed twice")
        values[key] = value
    missing = [state_name(*key) for key in STATES if key not in values]
    if missing:
        raise ValueError(f"missing DEM states: {', '.join(missing)}")
    return values


def dem_average(values):
    """Mean over all 18 states, each weighted once, as the temperature modulator sees them."""
    if sorted(values) != sorted(STATES):
        raise ValueError("the average needs exactly the 18 DEM states")
    for key, value in values.items():
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{state_name(*key)} = {value} is not a positive dV_BE")
    return sum(values.values()) / len(values)


def error_pct(seeded, nominal):
    """Signed error of the seeded DEM average against the mismatch-free one, in %."""
    return (dem_average(seeded) / dem_average(nominal) - 1.0) * 100.0
