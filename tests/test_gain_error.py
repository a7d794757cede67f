"""Tests of the gain-error sweep and of the batch fit"""

import math

import pytest

from lector_rail.calibration import Coefficients
from lector_rail.fit_polynomial import fit, measure
from lector_rail import gain_error_record
from lector_rail.gain_error import calibrate, line_fit, mismatch_header, sweep, worst
from lector_rail.modulator import simulate

COEFFICIENTS = Coefficients(temperature_gain=540.0, temperature_offset=-256.0, t0=25.0, alpha1=3.9e-3,
                            alpha2=2.0e-6)


class Part:
    """A part whose shunt is an exact polynomial about 25 C, run through the ideal loop."""

    def __init__(self, sensitivity=0.5 / 36.0, offset=0.0, alpha1=3.9e-3, alpha2=2.0e-6):
        self.sensitivity, self.offset, self.alpha1, self.alpha2 = sensitivity, offset, alpha1, alpha2

    def convert(self, amps, temp, cycles):
        difference = temp - 25.0
        mu_i = amps * self.sensitivity * (1 + self.alpha1 * difference + self.alpha2 * difference ** 2) + self.offset
        bits_i, _, _ = simulate(mu_i, cycles=cycles)
        bits_t, _, _ = simulate(2 * (temp + 256.0) / 540.0 - 1, cycles=cycles)
        return bits_i, bits_t


def row(gain, offset):
    return {"temp": 0.0, "gain_error_pct": gain, "offset_ma": offset}


# line fit

def test_line_fit_known_answer():
    print("checking a line of slope 1.01 and intercept 20 mA")
    amps = [-36.0, -5.0, 0.0, 5.0, 36.0]
    slope, intercept = line_fit(amps, [1.01 * value + 0.02 for value in amps])
    assert slope == pytest.approx(1.01, abs=1e-12)
    assert intercept == pytest.approx(0.02, abs=1e-12)


@pytest.mark.parametrize("amps, readings", [([5.0, 5.0], [1.0, 2.0]), ([1.0, 2.0], [1.0]), ([1.0, 2.0], [1.0, math.nan]),
                                            ([], [])])
def test_line_fit_refuses_bad_input(amps, readings):
    with pytest.raises(ValueError):
        line_fit(amps, readings)


# worst case

def test_worst_takes_magnitudes_in_both_orders():
    print("checking that the worst row wins whatever its place and sign")
    rows = [row(0.2, 10.0), row(-0.5, -30.0), row(0.4, 20.0)]
    for ordered in (rows, rows[::-1]):
        figures = worst(ordered)
        assert figures["gain_error_pct"] == pytest.approx(0.5)
        assert figures["gain_error_signed_pct"] == pytest.approx(-0.5)
        assert figures["offset_ma"] == pytest.approx(30.0)
        assert figures["offset_signed_ma"] == pytest.approx(-30.0)


def test_worst_gain_and_offset_come_from_their_own_rows():
    rows = [row(0.1, -40.0), row(0.3, 5.0)]
    for ordered in (rows, rows[::-1]):
        figures = worst(ordered)
        assert (figures["gain_error_pct"], figures["offset_ma"]) == (pytest.approx(0.3), pytest.approx(40.0))


@pytest.mark.parametrize("rows", [[], [row(math.nan, 1.0)], [{"temp": 0.0, "offset_ma": 1.0}]])
def test_worst_refuses_bad_rows(rows):
    with pytest.raises(ValueError):
        worst(rows)


# sweep

def test_matched_part_has_no_gain_error():
    print("checking a part that follows the coefficients exactly")
    part = Part(offset=0.003)
    rows = sweep(part, calibrate(part, COEFFICIENTS), (-40.0, 25.0, 125.0), (-36.0, 0.0, 36.0))
    figures = worst(rows)
    assert figures["gain_error_pct"] < 0.01
    assert figures["offset_ma"] < 2.0


def test_mismatched_polynomial_gives_its_own_gain_error():
    # the part's alpha1 is 1e-4 above the coefficients', so it reads 0.71 % high at 125 C and 0.86 % low at -40 C
    print("checking a part whose alpha1 is 4.0e-3 against coefficients of 3.9e-3")
    part = Part(alpha1=4.0e-3)
    rows = sweep(part, calibrate(part, COEFFICIENTS), (-40.0, 125.0), (-36.0, -5.0, 0.0, 5.0, 36.0))
    expected = {temp: 100 * ((1 + 4.0e-3 * (temp - 25) + 2e-6 * (temp - 25) ** 2)
                             / (1 + 3.9e-3 * (temp - 25) + 2e-6 * (temp - 25) ** 2) - 1) for temp in (-40.0, 125.0)}
    for result in rows:
        print(f"  {result['temp']:.0f} C: {result['gain_error_pct']:+.4f} %, expected {expected[result['temp']]:+.4f} %")
        assert result["gain_error_pct"] == pytest.approx(expected[result["temp"]], abs=0.01)
    assert worst(rows)["gain_error_pct"] == pytest.approx(abs(expected[-40.0]), abs=0.01)


# batch fit

def test_fit_recovers_the_batch_coefficients():
    print("checking the fit over four parts of unequal sensitivity and offset")
    parts = [Part(sensitivity=scale * 0.5 / 36.0, offset=offset)
             for scale, offset in ((0.97, 0.002), (1.0, -0.001), (1.02, 0.0), (1.04, 0.003))]
    instances = [measure(part, (-40.0, 0.0, 25.0, 75.0, 125.0), (-36.0, 0.0, 36.0)) for part in parts]
    coefficients, spread = fit(instances)
    print(f"  {coefficients}")
    assert coefficients.temperature_gain == pytest.approx(540.0, rel=1e-3)
    assert coefficients.temperature_offset == pytest.approx(-256.0, abs=0.1)
    assert coefficients.t0 == pytest.approx(25.0, abs=0.05)
    assert coefficients.alpha1 == pytest.approx(3.9e-3, rel=1e-3)
    assert coefficients.alpha2 == pytest.approx(2.0e-6, abs=2e-7)
    assert max(spread) < 1e-6


def test_fit_refuses_a_batch_without_its_calibration_temperature():
    instances = [measure(Part(), (-40.0, 50.0, 125.0), (-36.0, 36.0)) for _ in range(2)]
    with pytest.raises(ValueError, match="calibration temperature"):
        fit(instances)


def test_fit_refuses_a_single_instance():
    with pytest.raises(ValueError, match="two instances"):
        fit([measure(Part(), (-40.0, 25.0, 125.0), (-36.0, 36.0))])


# record of the sweep

def record(rows_by_seed):
    return {"corner": "typical", "coefficients": repr(COEFFICIENTS), "seeds": list(rows_by_seed), "temps": [-40.0, 125.0],
            "currents": [-36.0, 36.0], "cpu_minutes": 1.0,
            "instances": [{"seed": seed, "conversions": 6, "rows": rows} for seed, rows in rows_by_seed.items()]}


def sweep_row(temp, gain, offset):
    return {"temp": temp, "gain_error_pct": gain, "offset_ma": offset}


def test_record_takes_the_worst_seed_at_each_temperature_in_both_orders():
    print("checking the worst seed at each temperature, whatever the order of the seeds")
    first = [sweep_row(-40.0, 0.2, -3.0), sweep_row(125.0, -0.6, 1.0)]
    second = [sweep_row(-40.0, -0.4, 2.0), sweep_row(125.0, 0.5, -7.0)]
    for seeds in ({1: first, 2: second}, {2: second, 1: first}):
        table = gain_error_record.by_temperature(record(seeds))
        assert table == {-40.0: (pytest.approx(-0.4), pytest.approx(-3.0)), 125.0: (pytest.approx(-0.6), pytest.approx(-7.0))}


def test_record_lists_every_miss(tmp_path):
    print("checking that a gain error over 1 % and an offset over 50 mA are listed")
    rows = {1: [sweep_row(-40.0, 0.2, -3.0), sweep_row(125.0, -1.2, 60.0)]}
    text = gain_error_record.document({"typical": record(rows)}, {"fast_hot": "no record"}, "make gain-error")
    assert "typical, seed 1, 125 °C: gain error -1.200 %" in text
    assert "typical, seed 1, 125 °C: offset +60.00 mA" in text
    assert "fast_hot: no record" in text
    assert "| typical | 1 | -1.200 % | seed 1, 125 °C |" in text


def test_record_refuses_missing_and_garbled_files(tmp_path):
    missing, problem = gain_error_record.read_record(tmp_path / "none.json")
    assert missing is None and "no record" in problem
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"instances": [{"rows": []}]}')
    record_read, problem = gain_error_record.read_record(garbled)
    assert record_read is None and "garbled" in problem
    broken = tmp_path / "broken.json"
    broken.write_text('{"instances": ')
    record_read, problem = gain_error_record.read_record(broken)
    assert record_read is None and "garbled" in problem


# model instances

def library(tmp_path):
    path = tmp_path / "cornerMOS.lib"
    path.write_text(".LIB mos_tt\n.ENDL\n.LIB mos_tt_mismatch\n.ENDL\n")
    other = tmp_path / "cornerDIO.lib"
    other.write_text(".LIB dio_tt\n.ENDL\n")
    return path, other


def test_mismatch_header_switches_each_section_with_a_twin(tmp_path):
    print("checking that mos_tt gains its mismatch twin, dio_tt keeps its section, and the seed is replaced")
    mos, dio = library(tmp_path)
    header = f"* run at tt\n.lib {mos} mos_tt\n.lib {dio} dio_tt\n.option seed=1 \n.temp 27\n"
    lines = mismatch_header(header, 7).splitlines()
    assert lines == ["* run at tt", f".lib {mos} mos_tt_mismatch", f".lib {dio} dio_tt", ".option seed=7", ".temp 27"]


def test_mismatch_header_keeps_a_drawn_header(tmp_path):
    mos, _ = library(tmp_path)
    header = f".lib {mos} mos_tt_mismatch\n.option seed=3\n"
    assert mismatch_header(header, 4).splitlines() == [f".lib {mos} mos_tt_mismatch", ".option seed=4"]


@pytest.mark.parametrize("body, message", [("{dio}\n.option seed=1\n", "no library section"),
                                           ("{mos}\n", "0 seed lines"),
                                           ("{mos}\n.option seed=1\n.option seed=2\n", "2 seed lines"),
                                           (".lib {missing} mos_tt\n.option seed=1\n", "cannot be read")])
def test_mismatch_header_refuses_what_it_cannot_draw(tmp_path, body, message):
    mos, dio = library(tmp_path)
    header = body.format(mos=f".lib {mos} mos_tt", dio=f".lib {dio} dio_tt", missing=tmp_path / "none.lib")
    with pytest.raises(ValueError, match=message):
        mismatch_header(header, 1)
