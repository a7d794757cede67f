"""Tests of the DEM-averaged dV_BE error"""

import math

import pytest

from lector_rail import dvbe

HEADER = """* typical sample 3
.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/models/cornerRES.lib res_typ_mismatch
.lib /kit/models/cornerHBT.lib hbt_typ_mismatch
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=3
.temp 27
"""


def states(value):
    return {key: value for key in dvbe.STATES}


def printed(values):
    return "\n".join(f"{dvbe.state_name(*key)} = {value:.10e}" for key, value in values.items())


# known answers

def test_uniform_offset_gives_its_own_error():
    print("checking +0.1% on every state")
    nominal = states(0.055)
    seeded = states(0.055 * 1.001)
    assert dvbe.error_pct(seeded, nominal) == pytest.approx(0.1, abs=1e-9)


def test_sign_follows_the_seeded_run():
    print("checking -0.1% on every state")
    nominal = states(0.055)
    seeded = states(0.055 * 0.999)
    assert dvbe.error_pct(seeded, nominal) == pytest.approx(-0.1, abs=1e-9)


def test_swap_pairs_cancel():
    print("checking that opposite errors in the two swap states cancel")
    nominal = states(0.055)
    seeded = {(unit, swap): 0.055 * (1.004 if swap else 0.996) for unit, swap in dvbe.STATES}
    assert dvbe.error_pct(seeded, nominal) == pytest.approx(0.0, abs=1e-9)


def test_every_state_weighs_the_same():
    print("checking that one state out of 18 moves the average by 1/18 of its step")
    nominal = states(0.055)
    for key in ((0, 0), (8, 1)):
        seeded = states(0.055)
        seeded[key] = 0.055 * 1.018
        assert dvbe.error_pct(seeded, nominal) == pytest.approx(0.1, abs=1e-9)


def test_unequal_states_in_both_orders():
    print("checking that the order of unequal states does not matter")
    nominal = states(0.055)
    low_first = {key: 0.054 if index < 9 else 0.056 for index, key in enumerate(dvbe.STATES)}
    high_first = {key: 0.056 if index < 9 else 0.054 for index, key in enumerate(dvbe.STATES)}
    assert dvbe.error_pct(low_first, nominal) == pytest.approx(0.0, abs=1e-9)
    assert dvbe.error_pct(high_first, nominal) == pytest.approx(0.0, abs=1e-9)
    tilted = {key: 0.055 + 0.0001 * index for index, key in enumerate(dvbe.STATES)}
    reversed_tilt = {key: 0.055 + 0.0001 * (17 - index) for index, key in enumerate(dvbe.STATES)}
    assert dvbe.error_pct(tilted, nominal) == pytest.approx(dvbe.error_pct(reversed_tilt, nominal))
    assert dvbe.error_pct(tilted, nominal) == pytest.approx(0.00085 / 0.055 * 100, rel=1e-9)


# printed values

def test_parse_round_trip():
    print("reading 18 printed states")
    values = {key: 0.055 + 1e-5 * index for index, key in enumerate(dvbe.STATES)}
    text = "Doing analysis at TEMP = 27.0\n" + printed(values) + "\nNote: done\n"
    parsed = dvbe.parse_states(text)
    assert parsed == pytest.approx(values)


def test_parse_rejects_a_missing_state():
    print("rejecting a run with a state missing")
    values = states(0.055)
    del values[(4, 1)]
    with pytest.raises(ValueError, match="dvbe_u4_s1"):
        dvbe.parse_states(printed(values))


def test_parse_rejects_a_garbled_value():
    print("rejecting a garbled number")
    text = printed(states(0.055)).replace("dvbe_u2_s0 = 5.5", "dvbe_u2_s0 = 5.x5")
    with pytest.raises(ValueError, match="dvbe_u2_s0"):
        dvbe.parse_states(text)


def test_parse_rejects_nan_and_repeats():
    print("rejecting nan and a state printed twice")
    text = printed(states(0.055)).replace("dvbe_u0_s0 = 5.5000000000e-02", "dvbe_u0_s0 = nan")
    with pytest.raises(ValueError, match="not finite"):
        dvbe.parse_states(text)
    text = printed(states(0.055)) + "\ndvbe_u3_s1 = 5.5e-02\n"
    with pytest.raises(ValueError, match="twice"):
        dvbe.parse_states(text)


def test_parse_rejects_empty_output():
    print("rejecting an empty log")
    with pytest.raises(ValueError, match="missing"):
        dvbe.parse_states("")


def test_average_rejects_a_dead_diode():
    print("rejecting a zero dV_BE")
    values = states(0.055)
    values[(5, 0)] = 0.0
    with pytest.raises(ValueError, match="dvbe_u5_s0"):
        dvbe.dem_average(values)


def test_average_rejects_too_few_states():
    print("rejecting 17 states")
    values = states(0.055)
    del values[(0, 1)]
    with pytest.raises(ValueError, match="18"):
        dvbe.dem_average(values)


# header

def test_nominal_header_drops_only_mismatch():
    print("switching the mismatch libraries off")
    header = dvbe.nominal_header(HEADER)
    assert "mismatch" not in header
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt\n" in header
    assert ".lib /kit/models/cornerHBT.lib hbt_typ\n" in header
    assert ".lib /kit/models/cornerDIO.lib dio_tt\n" in header
    assert ".option seed=3" in header and ".temp 27" in header


def test_nominal_header_needs_mismatch():
    print("rejecting a header without mismatch")
    with pytest.raises(ValueError, match="no mismatch"):
        dvbe.nominal_header(HEADER.replace("_mismatch", ""))


def test_nominal_header_rejects_an_odd_form():
    print("rejecting a mismatch library it cannot read")
    with pytest.raises(ValueError, match="not understood"):
        dvbe.nominal_header(HEADER + ".lib '/kit/models/cornerCAP.lib' cap_typ_mismatch extra\n")


def test_error_of_identical_runs_is_zero():
    print("checking a run against itself")
    values = {key: 0.055 + 1e-5 * index for index, key in enumerate(dvbe.STATES)}
    assert dvbe.error_pct(values, values) == 0.0
    assert not math.isnan(dvbe.error_pct(values, values))
