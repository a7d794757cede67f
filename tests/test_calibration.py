"""Tests of the calibration"""

import numpy as np
import pytest

from lector_rail.calibration import Calibration, Coefficients, conversion_means
from lector_rail.modulator import simulate

CYCLES = 1024

# coefficients of the test part, near the design's own
COEFFICIENTS = Coefficients(temperature_gain=540.0, temperature_offset=-256.0, t0=25.0, alpha1=3.9e-3,
                            alpha2=2.0e-6)

# mu_I per ampere at t0: full scale of 36 A reads 0.5
SENSITIVITY = 0.5 / 36.0


# The part is written out here, apart from the code under test, so that a bug there cannot move it too.
def true_mu_t(temp):
    return (temp + 256.0) / 540.0


def true_shunt_factor(temp):
    return 1.0 + 3.9e-3 * (temp - 25.0) + 2.0e-6 * (temp - 25.0) ** 2


def conversion(amps, temp, offset=0.0, sensitivity=SENSITIVITY, cycles=CYCLES):
    """Bitstreams of a part whose shunt follows the test coefficients exactly, from the ideal loop."""
    mu_i = amps * sensitivity * true_shunt_factor(temp) + offset
    bits_i, _, _ = simulate(mu_i, cycles=cycles)
    bits_t, _, _ = simulate(2 * true_mu_t(temp) - 1, cycles=cycles)
    return bits_i, bits_t


def calibrated(offset=0.0, sensitivity=SENSITIVITY, gain_temp=25.0, zero_temp=25.0):
    calibration = Calibration(COEFFICIENTS)
    calibration.zero_point(*conversion(0.0, zero_temp, offset, sensitivity))
    calibration.gain_point(*conversion(5.0, gain_temp, offset, sensitivity), amps=5.0)
    return calibration


def stored(calibration):
    return (calibration.offset, calibration.gain, calibration.zero_temperature, calibration.gain_temperature)


# The ideal loop reads mu within about 1e-5 over 2 x 1024 cycles, which is 0.7 mA at this sensitivity and
# 0.02 % of the +5 A gain point, so 5 mA and 0.1 % catch any factor or sign that the tests aim at.
AMPS_TOLERANCE = 5e-3
GAIN_TOLERANCE = 1e-3


def assert_reads(calibration, amps, temp, offset=0.0, sensitivity=SENSITIVITY):
    read_amps, read_temp = calibration.read(*conversion(amps, temp, offset, sensitivity))
    print(f"  {amps:+6.1f} A at {temp:6.1f} C reads {read_amps:+.4f} A at {read_temp:.2f} C")
    assert read_amps == pytest.approx(amps, abs=AMPS_TOLERANCE + GAIN_TOLERANCE * abs(amps))
    assert read_temp == pytest.approx(temp, abs=0.05)


# known answers

def test_temperature_follows_mu_t():
    print("checking temperature at both ends of the range")
    calibration = Calibration(COEFFICIENTS)
    for temp in (-40.0, 25.0, 125.0):
        _, bits_t = conversion(0.0, temp)
        assert calibration.temperature(bits_t) == pytest.approx(temp, abs=0.05)


def test_offset_free_part_is_left_unchanged():
    print("checking that an offset-free part keeps its own transfer")
    calibration = calibrated()
    assert calibration.offset == pytest.approx(0.0, abs=1e-5)
    assert calibration.gain == pytest.approx(1 / SENSITIVITY, rel=GAIN_TOLERANCE)
    for temp in (-40.0, 25.0, 125.0):
        for amps in (-36.0, 0.0, 5.0, 36.0):
            assert_reads(calibration, amps, temp)


def test_zero_point_removes_offset():
    # 0.004 of mu is 0.29 A at the input and 5.8 % of the +5 A gain point
    print("checking a part with an offset of +0.004 and of -0.004 in mu_I")
    for offset in (0.004, -0.004):
        calibration = calibrated(offset=offset)
        assert calibration.offset == pytest.approx(offset, abs=1e-5)
        for temp in (-40.0, 25.0, 125.0):
            for amps in (-36.0, 0.0, 36.0):
                assert_reads(calibration, amps, temp, offset=offset)


def test_gain_point_takes_the_part_sensitivity():
    print("checking parts with 5 % less and 5 % more sensitivity")
    for sensitivity in (0.95 * SENSITIVITY, 1.05 * SENSITIVITY):
        calibration = calibrated(sensitivity=sensitivity)
        assert calibration.gain == pytest.approx(1 / sensitivity, rel=GAIN_TOLERANCE)
        for temp in (-40.0, 125.0):
            assert_reads(calibration, 36.0, temp, sensitivity=sensitivity)


def test_gain_point_away_from_t0():
    # 15 K above t0 the shunt reads 5.9 % high, and the gain point must refer it back to t0
    print("checking a gain point at 40 C and one at 10 C against t0 = 25 C")
    for gain_temp in (40.0, 10.0):
        calibration = calibrated(gain_temp=gain_temp)
        assert calibration.gain == pytest.approx(1 / SENSITIVITY, rel=GAIN_TOLERANCE)
        for temp in (-40.0, gain_temp, 125.0):
            for amps in (-36.0, 36.0):
                assert_reads(calibration, amps, temp)


def test_temperature_polynomial_at_both_ends():
    # at 125 C the shunt is 41 % above its t0 value and at -40 C 25 % below
    print("checking +-36 A at -40 and 125 C")
    calibration = calibrated()
    for temp in (-40.0, 125.0):
        for amps in (-36.0, 36.0):
            assert_reads(calibration, amps, temp)


def test_shorter_conversions_read_too():
    print("checking a reading of 2 x 128 cycles")
    calibration = calibrated()
    read_amps, read_temp = calibration.read(*conversion(36.0, 125.0, cycles=128))
    assert read_amps == pytest.approx(36.0, rel=3e-3)
    assert read_temp == pytest.approx(125.0, abs=0.5)


# missing and garbled input

def test_gain_point_needs_the_zero_point():
    print("checking that a gain point without a zero point is refused")
    calibration = Calibration(COEFFICIENTS)
    with pytest.raises(ValueError, match="zero point"):
        calibration.gain_point(*conversion(5.0, 25.0))
    assert stored(calibration) == (None, None, None, None)


def test_reading_needs_calibration():
    print("checking that an uncalibrated part refuses to read")
    calibration = Calibration(COEFFICIENTS)
    calibration.zero_point(*conversion(0.0, 25.0))
    with pytest.raises(ValueError, match="not calibrated"):
        calibration.read(*conversion(5.0, 25.0))


def garbled_cases():
    bits_i, bits_t = conversion(5.0, 25.0)
    nan = bits_i.astype(float)
    nan[7] = np.nan
    return {
        "bits_i missing": (None, bits_t, "bits_i is missing"),
        "bits_t missing": (bits_i, None, "bits_t is missing"),
        "bits_i empty": ([], bits_t, "bits_i is empty"),
        "a 2 in bits_i": (np.where(np.arange(bits_i.size) == 3, 2, bits_i), bits_t, "only 0 and 1"),
        "a half bit in bits_t": (bits_i, np.where(np.arange(bits_t.size) == 9, 0.5, bits_t), "only 0 and 1"),
        "not a number in bits_i": (nan, bits_t, "only 0 and 1"),
        "text in bits_t": (bits_i, ["a"] * bits_t.size, "not a sequence of bits"),
        "one half only": (bits_i[:CYCLES], bits_t[:CYCLES], "not 1024"),
        "one bit short": (bits_i[:-1], bits_t[:-1], "not 2047"),
        "unequal lengths": (bits_i, bits_t[:-2], "both come from one conversion"),
        "two dimensions": (bits_i.reshape(2, -1), bits_t.reshape(2, -1), "dimensions"),
    }


@pytest.mark.parametrize("case", list(garbled_cases()))
@pytest.mark.parametrize("step", ["zero_point", "gain_point", "read"])
def test_garbled_bitstream_is_refused_and_changes_nothing(step, case):
    print(f"checking {case} at the {step}")
    bits_i, bits_t, message = garbled_cases()[case]
    calibration = calibrated(offset=0.002)
    before = stored(calibration)
    with pytest.raises(ValueError, match=message):
        getattr(calibration, step)(bits_i, bits_t)
    assert stored(calibration) == before


def test_missing_bitstream_is_refused_at_reading():
    print("checking a reading with no temperature bitstream and one with no current bitstream")
    calibration = calibrated()
    bits_i, bits_t = conversion(36.0, 25.0)
    with pytest.raises(ValueError, match="bits_t is missing"):
        calibration.read(bits_i, None)
    with pytest.raises(ValueError, match="bits_i is missing"):
        calibration.read(None, bits_t)


def test_calibration_points_need_1024_cycles():
    print("checking that a zero point of 2 x 128 cycles is refused")
    calibration = Calibration(COEFFICIENTS)
    with pytest.raises(ValueError, match="2048"):
        calibration.zero_point(*conversion(0.0, 25.0, cycles=128))
    assert stored(calibration) == (None, None, None, None)


def test_gain_point_refuses_a_current_it_did_not_see():
    print("checking a gain point whose bitstream reads the zero current")
    calibration = Calibration(COEFFICIENTS)
    calibration.zero_point(*conversion(0.0, 25.0))
    with pytest.raises(ValueError, match="did not see its current"):
        calibration.gain_point(*conversion(-5.0, 25.0), amps=5.0)
    assert calibration.gain is None


@pytest.mark.parametrize("amps", [0.0, float("nan"), "5", None])
def test_gain_point_refuses_a_bad_current(amps):
    calibration = Calibration(COEFFICIENTS)
    calibration.zero_point(*conversion(0.0, 25.0))
    with pytest.raises(ValueError, match="non-zero current"):
        calibration.gain_point(*conversion(5.0, 25.0), amps=amps)


@pytest.mark.parametrize("name", ["temperature_gain", "alpha1"])
def test_coefficients_refuse_bad_numbers(name):
    values = {"temperature_gain": 540.0, "temperature_offset": -256.0, "t0": 25.0, "alpha1": 3.9e-3, "alpha2": 0.0}
    for bad in (float("nan"), None, "1"):
        with pytest.raises(ValueError, match=name):
            Coefficients(**{**values, name: bad})


def test_conversion_means_known_answer():
    print("checking the means of a conversion of all ones")
    mu_i, mu_t = conversion_means([1] * 256, [0] * 256)
    assert (mu_i, mu_t) == (1.0, 0.0)
