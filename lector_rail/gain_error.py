"""Gain error and offset after calibration, over temperature and current"""

import math
import re
from pathlib import Path

import numpy as np

from lector_rail.calibration import CALIBRATION_AMPS, CALIBRATION_CYCLES, Calibration

CALIBRATION_TEMP = 25.0

# temperatures of the block simulations that the model interpolates between
BLOCK_DC_TEMPS = (-40.0, -16.4, 7.1, 30.7, 54.3, 77.9, 101.4, 125.0)
BLOCK_SETTLE_TEMPS = (-40.0, 27.0, 125.0)

LIB_LINE = re.compile(r"^(\s*\.lib\s+)(\S+)(\s+)(\w+)\s*$", re.IGNORECASE)
SEED_LINE = re.compile(r"^\s*\.options?\s+seed\s*=", re.IGNORECASE)


def line_fit(amps, readings):
    """Slope and intercept of the least-squares line through (amps, readings)."""
    currents = np.asarray(amps, dtype=float)
    values = np.asarray(readings, dtype=float)
    if currents.ndim != 1 or currents.shape != values.shape:
        raise ValueError(f"{currents.size} currents and {values.size} readings do not pair up")
    if np.unique(currents).size < 2:
        raise ValueError("a line needs readings at two currents at least")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(values))):
        raise ValueError("a current or a reading is not a finite number")
    slope, intercept = np.polyfit(currents, values, 1)
    return float(slope), float(intercept)


def calibrate(part, coefficients=None, temp=CALIBRATION_TEMP, amps=CALIBRATION_AMPS):
    """Take the zero point and the gain point of one part, each a conversion of 2 x 1024 cycles."""
    calibration = Calibration(coefficients)
    calibration.zero_point(*part.convert(0.0, temp, CALIBRATION_CYCLES))
    calibration.gain_point(*part.convert(amps, temp, CALIBRATION_CYCLES), amps=amps)
    return calibration


def sweep(part, calibration, temps, currents, cycles=CALIBRATION_CYCLES):
    """Calibrated readings of one part, and the best-fit line at each temperature."""
    rows = []
    for temp in temps:
        readings, read_temps = [], []
        for amps in currents:
            read_amps, read_temp = calibration.read(*part.convert(amps, temp, cycles))
            readings.append(read_amps)
            read_temps.append(read_temp)
        slope, intercept = line_fit(currents, readings)
        rows.append({"temp": float(temp), "amps": [float(amps) for amps in currents], "readings": readings,
                     "read_temps": read_temps, "slope": slope, "intercept": intercept,
                     "gain_error_pct": 100.0 * (slope - 1.0), "offset_ma": 1000.0 * intercept})
    return rows


def worst(rows):
    """Largest |gain error| and |offset| over all rows, each with the row where it occurs."""
    if not rows:
        raise ValueError("no rows to take the worst of")
    for row in rows:
        for name in ("gain_error_pct", "offset_ma"):
            if not isinstance(row.get(name), (int, float)) or not math.isfinite(row[name]):
                raise ValueError(f"a row has {name} = {row.get(name)!r}")
    gain = max(rows, key=lambda row: abs(row["gain_error_pct"]))
    offset = max(rows, key=lambda row: abs(row["offset_ma"]))
    return {"gain_error_pct": abs(gain["gain_error_pct"]), "gain_error_signed_pct": gain["gain_error_pct"],
            "gain_error_row": gain, "offset_ma": abs(offset["offset_ma"]), "offset_signed_ma": offset["offset_ma"],
            "offset_row": offset}


class ModelPart:
    """One model instance: block-simulation parameters from one seed, run through the real-number model.

    Every conversion gets its own noise seed, counted from the instance's seed, so a run repeats exactly.
    """

    def __init__(self, parameters, seed, folder=None):
        self.parameters = parameters
        self.seed = seed
        self.folder = folder
        self.conversions = 0

    def convert(self, amps, temp, cycles=CALIBRATION_CYCLES):
        from lector_rail import model

        self.conversions += 1
        result = model.convert(self.parameters, amps, temp, cycles=cycles, seed=100000 * self.seed + self.conversions,
                               noise=True, folder=self.folder)
        return result.bits_i, result.bits_t


def mismatch_header(header, seed):
    """The corner's model header with mismatch drawn from seed.

    Every library section that has a _mismatch twin in its own file is switched to it, and the seed line is
    replaced. A header that already draws mismatch keeps its sections.
    """
    lines, switched, seeds = [], 0, 0
    sections = [match.group(4).lower() for match in map(LIB_LINE.match, header.splitlines()) if match]
    drawn = any(section.endswith("_mismatch") for section in sections)
    for line in header.splitlines():
        match = LIB_LINE.match(line)
        if match and not drawn:
            head, path, space, section = match.groups()
            try:
                library = Path(path).read_text(errors="replace").lower()
            except OSError as error:
                raise ValueError(f"the header's library {path} cannot be read: {error}") from None
            if re.search(rf"^\s*\.lib\s+{re.escape(section.lower())}_mismatch\s*$", library, re.MULTILINE):
                line = f"{head}{path}{space}{section}_mismatch"
                switched += 1
        elif SEED_LINE.match(line):
            line = f".option seed={int(seed)}"
            seeds += 1
        lines.append(line)
    if not drawn and switched == 0:
        raise ValueError("the header selects no library section with a mismatch twin")
    if seeds != 1:
        raise ValueError(f"the header holds {seeds} seed lines, expected exactly one")
    return "\n".join(lines) + "\n"


def model_instance(folder, header_path, netlist_path, vdd, temp, seed):
    """Block simulations of one seed at the run's corner, in a folder of their own, as a model instance.

    The rows that read this bench take no samples, so the corner's header has no mismatch, and each instance
    gets a copy that draws it from its own seed.
    """
    from lector_rail import blocks

    seed_folder = Path(folder) / f"seed{seed}"
    seed_folder.mkdir(parents=True, exist_ok=True)
    header = seed_folder / "header_mismatch.spice"
    # Allow 1000 DC iterations before gmin stepping. With mismatch drawn, the core's operating point at some
    # seeds and temperatures needs more than the default 100, and the stepping that follows prints failures
    # that stop the block simulations even where a later step converges.
    header.write_text(mismatch_header(Path(header_path).read_text(), seed) + ".option itl1=1000\n")
    try:
        parameters = blocks.simulate(seed_folder, header, netlist_path, vdd, temp, list(BLOCK_DC_TEMPS),
                                     list(BLOCK_SETTLE_TEMPS), seed=seed)
    except blocks.BlockError as error:
        raise RuntimeError(f"block simulations: {error}") from None
    return ModelPart(parameters, seed, seed_folder)
