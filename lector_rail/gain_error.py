"""Gain error and offset after calibration, over temperature and current"""

import math
from pathlib import Path

import numpy as np

from lector_rail.calibration import CALIBRATION_AMPS, CALIBRATION_CYCLES, Calibration

CALIBRATION_TEMP = 25.0

# temperatures of the block simulations that the model interpolates between
BLOCK_DC_TEMPS = (-40.0, -25.0, -10.0, 5.0, 20.0, 35.0, 50.0, 65.0, 80.0, 95.0, 110.0, 125.0)
BLOCK_SETTLE_TEMPS = (-40.0, 27.0, 125.0)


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


def model_instance(folder, header_path, netlist_path, vdd, temp, seed):
    """Block simulations of one seed at the run's corner, in a folder of their own, as a model instance."""
    from lector_rail import blocks

    seed_folder = Path(folder) / f"seed{seed}"
    seed_folder.mkdir(parents=True, exist_ok=True)
    parameters = blocks.simulate(seed_folder, header_path, netlist_path, vdd, temp, list(BLOCK_DC_TEMPS),
                                 list(BLOCK_SETTLE_TEMPS), seed=seed)
    return ModelPart(parameters, seed, seed_folder)
