"""Calibration of lector-rail"""

import math

import numpy as np

from lector_rail.modulator import weighted_mean

# cycles per half that the logic's length input selects
LENGTHS = (128, 1024)
CALIBRATION_CYCLES = 1024
CALIBRATION_AMPS = 5.0


class Coefficients:
    """Fixed coefficients, common to every part.

    Temperature in C is temperature_gain * mu_T + temperature_offset. The shunt's sensitivity relative to
    its value at t0 is 1 + alpha1 (T - t0) + alpha2 (T - t0)^2 at the measured temperature T.
    """

    def __init__(self, temperature_gain, temperature_offset, t0, alpha1, alpha2):
        values = {"temperature_gain": temperature_gain, "temperature_offset": temperature_offset, "t0": t0,
                  "alpha1": alpha1, "alpha2": alpha2}
        for name, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"coefficient {name} is {value!r}, not a finite number")
        if temperature_gain <= 0:
            raise ValueError(f"temperature_gain is {temperature_gain}, but temperature rises with mu_T")
        self.temperature_gain = float(temperature_gain)
        self.temperature_offset = float(temperature_offset)
        self.t0 = float(t0)
        self.alpha1 = float(alpha1)
        self.alpha2 = float(alpha2)

    def temperature(self, mu_t):
        return self.temperature_gain * mu_t + self.temperature_offset

    def shunt_factor(self, temp):
        """Sensitivity at temp relative to t0."""
        difference = temp - self.t0
        return 1.0 + self.alpha1 * difference + self.alpha2 * difference * difference

    def __repr__(self):
        return (f"Coefficients(temperature_gain={self.temperature_gain!r}, "
                f"temperature_offset={self.temperature_offset!r}, t0={self.t0!r}, alpha1={self.alpha1!r}, "
                f"alpha2={self.alpha2!r})")


def stored_coefficients():
    """The fixed coefficients fitted over model instances (lector_rail/calibration_coefficients.py)."""
    try:
        from lector_rail import calibration_coefficients as fitted
    except ImportError:
        raise ValueError("there are no fixed coefficients yet: make polynomial writes them") from None
    return Coefficients(fitted.TEMPERATURE_GAIN, fitted.TEMPERATURE_OFFSET, fitted.T0, fitted.ALPHA1,
                        fitted.ALPHA2)


def _bitstream(name, bits):
    if bits is None:
        raise ValueError(f"{name} is missing")
    try:
        values = np.asarray(bits, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a sequence of bits") from None
    if values.ndim != 1:
        raise ValueError(f"{name} has {values.ndim} dimensions, a bitstream has one")
    if values.size == 0:
        raise ValueError(f"{name} is empty")
    bad = ~((values == 0) | (values == 1))
    if np.any(bad):
        where = int(np.argmax(bad))
        raise ValueError(f"{name} holds {bits[where]!r} at bit {where}, a bitstream holds only 0 and 1")
    return values


def conversion_means(bits_i, bits_t, cycles=None):
    """mu_I and mu_T of one whole conversion.

    cycles is the half length that the conversion must have; None accepts either setting of length.
    """
    current = _bitstream("bits_i", bits_i)
    temperature = _bitstream("bits_t", bits_t)
    if current.size != temperature.size:
        raise ValueError(f"bits_i has {current.size} bits and bits_t {temperature.size}, "
                         "but both come from one conversion")
    allowed = LENGTHS if cycles is None else (cycles,)
    if current.size not in [2 * half for half in allowed]:
        expected = " or ".join(str(2 * half) for half in allowed)
        raise ValueError(f"a conversion has {expected} bits, not {current.size}")
    half = current.size // 2
    return weighted_mean(current, half, bipolar=True), weighted_mean(temperature, half, bipolar=False)


class Calibration:
    """One part's calibration: a zero point, a gain point, then readings of current and temperature.

    The zero point (input shorted) stores mu_I's offset. The gain point at CALIBRATION_AMPS near 25 C
    stores the part's sensitivity referred to t0 through the fixed polynomial. A reading is

        I = gain (mu_I - offset) / (1 + alpha1 (T - t0) + alpha2 (T - t0)^2)

    with T read from mu_T.
    """

    def __init__(self, coefficients=None):
        self.coefficients = stored_coefficients() if coefficients is None else coefficients
        self.offset = None
        self.gain = None
        self.zero_temperature = None
        self.gain_temperature = None

    def temperature(self, bits_t):
        """Temperature in C of one conversion's bits_t."""
        values = _bitstream("bits_t", bits_t)
        if values.size not in [2 * half for half in LENGTHS]:
            raise ValueError(f"a conversion has {' or '.join(str(2 * half) for half in LENGTHS)} bits, "
                             f"not {values.size}")
        return self.coefficients.temperature(weighted_mean(values, values.size // 2, bipolar=False))

    def zero_point(self, bits_i, bits_t):
        """Take the zero-current point, with the input shorted. Clears any gain point taken before it."""
        mu_i, mu_t = conversion_means(bits_i, bits_t, CALIBRATION_CYCLES)
        self.offset = mu_i
        self.zero_temperature = self.coefficients.temperature(mu_t)
        self.gain = None
        self.gain_temperature = None
        return self.offset

    def gain_point(self, bits_i, bits_t, amps=CALIBRATION_AMPS):
        """Take the gain point at a known current, after the zero point."""
        if self.offset is None:
            raise ValueError("the zero point must be taken before the gain point")
        if isinstance(amps, bool) or not isinstance(amps, (int, float)) or not math.isfinite(amps) or amps == 0:
            raise ValueError(f"the gain point needs a known, non-zero current, not {amps!r}")
        mu_i, mu_t = conversion_means(bits_i, bits_t, CALIBRATION_CYCLES)
        signal = mu_i - self.offset
        if signal == 0 or (signal > 0) != (amps > 0):
            raise ValueError(f"mu_I moved by {signal:.6g} from the zero point at {amps:g} A, "
                             "so the gain point did not see its current")
        temp = self.coefficients.temperature(mu_t)
        self.gain = amps * self.coefficients.shunt_factor(temp) / signal
        self.gain_temperature = temp
        return self.gain

    @property
    def calibrated(self):
        return self.offset is not None and self.gain is not None

    def read(self, bits_i, bits_t):
        """Current in A and temperature in C of one conversion."""
        if not self.calibrated:
            raise ValueError("the part is not calibrated: take the zero point, then the gain point")
        mu_i, mu_t = conversion_means(bits_i, bits_t)
        temp = self.coefficients.temperature(mu_t)
        amps = self.gain * (mu_i - self.offset) / self.coefficients.shunt_factor(temp)
        return amps, temp
