"""Runs of the real-number model: the conversion control and model/lr_model.sv in Icarus."""

import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lector_rail.modulator import weighted_mean

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("model/lr_model_run.sv", "model/lr_model.sv", "rtl/lr_control.sv")
COMPILED = ROOT / "build" / "model" / "lr_model_run.vvp"


@dataclass
class ModelResult:
    bits_i: np.ndarray
    bits_t: np.ndarray
    chop: np.ndarray
    mu_i: float
    mu_t: float


def build():
    """Compile the model run once, and again whenever a source is newer."""
    sources = [ROOT / name for name in SOURCES]
    newest = max(path.stat().st_mtime for path in sources)
    if COMPILED.is_file() and COMPILED.stat().st_mtime >= newest:
        return COMPILED
    COMPILED.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(COMPILED), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed on the model:\n{result.stdout}{result.stderr}")
    return COMPILED


def plusargs(parameters):
    """Block-simulation parameters as +NAME=VALUE, every one a finite number."""
    args = ["+lr_parameters"]
    for name, value in parameters.items():
        number = float(value)
        if not np.isfinite(number):
            raise ValueError(f"model parameter {name} is {value!r}")
        args.append(f"+{name}={number!r}")
    return args


def convert(parameters, amps, temp, cycles=1024, seed=1, noise=True, folder=None, conversions=1):
    """One conversion of two halves of `cycles` at a shunt current and die temperature.

    parameters is the dict of lector_rail.blocks, or None for the ideal loop with mismatch-free diodes.
    amps = 0 is the input shorted. The bits come back as the logic applied them, first half unchopped.
    """
    compiled = build()
    args = ["vvp", "-n", str(compiled), f"+amps={float(amps)!r}", f"+temp={float(temp)!r}", f"+cycles={int(cycles)}",
            f"+conversions={int(conversions)}", f"+seed={int(seed)}"]
    if parameters is not None:
        args += plusargs(parameters)
        if noise:
            args.append("+noise")
    result = subprocess.run(args, capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output.upper() or "error" in output.lower():
        raise RuntimeError(f"model run failed:\n{output[-2000:]}")

    bits = []
    for line in result.stdout.splitlines():
        words = line.split()
        if words and words[0] == "bit":
            if len(words) != 5:
                raise RuntimeError(f"model run printed a garbled line: {line!r}")
            bits.append([int(word) for word in words[2:]])
    expected = 2 * cycles * conversions
    if len(bits) != expected:
        raise RuntimeError(f"model run gave {len(bits)} cycles, not {expected}")
    table = np.array(bits, dtype=int)
    bits_i, bits_t, chop = table[:, 0], table[:, 1], table[:, 2]
    return ModelResult(bits_i=bits_i, bits_t=bits_t, chop=chop, mu_i=weighted_mean(bits_i, cycles, bipolar=True),
                       mu_t=weighted_mean(bits_t, cycles, bipolar=False))


# equation parameters
BOLTZMANN_OVER_Q = 8.617333e-5
BANDGAP_V = 1.17
VBE_300K = 0.52
ETA = 3.0
UNIT_F = 300e-15
T_UNIT_F = 100e-15


def unit_vbe(temp):
    """V_BE of one core unit at its PTAT current: V_G0 - (V_G0 - V_BE0) T/T0 - (eta - 1) V_T ln(T/T0)."""
    kelvin, reference = temp + 273.15, 300.15
    thermal = BOLTZMANN_OVER_Q * kelvin
    return (BANDGAP_V - (BANDGAP_V - VBE_300K) * kelvin / reference
            - (ETA - 1.0) * thermal * np.log(kelvin / reference))


def equation_parameters(dc_temps=(-40.0, 27.0, 125.0), noise=0.0):
    """Parameters of a mismatch-free core and ideal switched capacitors, from the equations alone.

    The single unit feeds the low diode and eight units the high one, so dV_BE = V_T ln 8 in every state.
    Gains are infinite, and offsets, leakage and settling are zero.
    """
    parameters = {"dc_temps": len(dc_temps)}
    for k, temp in enumerate(dc_temps):
        parameters[f"dc_temp_{k}"] = temp
        low = unit_vbe(temp)
        high = low + BOLTZMANN_OVER_Q * (temp + 273.15) * np.log(8.0)
        for state in range(18):
            swapped = state % 2
            parameters[f"diode_a_{k}_{state}"] = high if swapped else low
            parameters[f"diode_b_{k}_{state}"] = low if swapped else high
    parameters.update(cs1=56 * UNIT_F, cs2=10 * UNIT_F, cs3=UNIT_F, cs4=10 * T_UNIT_F, cs5=T_UNIT_F,
                      cint1_i=6e-12, cint1_t=1e-12, int2_gain_i=0.25, int2_gain_t=0.25, adder_i=2.0, adder_t=2.0,
                      leak1_i=0.0, leak2_i=0.0, leak1_t=0.0, leak2_t=0.0,
                      offset_i_0=0.0, offset_i_1=0.0, offset_t_0=0.0, offset_t_1=0.0,
                      leakage_i=0.0, leakage_t=0.0, cmp_offset_i=0.0, cmp_offset_t=0.0,
                      noise_i=noise, noise_t=noise)
    parameters.update(settle_temps=1, settle_temp_0=27.0, settle_inputs=1, settle_input_0=0.0)
    for role in ("lo", "hi"):
        for phase in ("phi1", "phi2"):
            for pos_ref in (0, 1):
                for bit_t in (0, 1):
                    parameters[f"settle_{role}_{phase}_{pos_ref}{bit_t}_0_0"] = 0.0
    return parameters
