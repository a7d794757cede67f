"""Ramp weighting and the ideal loop."""

import numpy as np
import pytest

from lector_rail.modulator import half_means, ramp_weights, simulate, weighted_mean, worst_error


def test_ramp_weights_fall_from_length_to_one():
    assert list(ramp_weights(4)) == [4, 3, 2, 1]


def test_weighted_mean_known_answer():
    # all ones in the first half, all zeros in the second: +1 and -1 weigh the same
    bits = [1, 1, 1, 1, 0, 0, 0, 0]
    assert weighted_mean(bits, 4) == pytest.approx(0.0)
    # one early one weighs four times one late one
    early = [1, 0, 0, 0, 0, 0, 0, 0]
    late = [0, 0, 0, 1, 0, 0, 0, 0]
    assert weighted_mean(early, 4, bipolar=False) == pytest.approx(4 / 20)
    assert weighted_mean(late, 4, bipolar=False) == pytest.approx(1 / 20)


def test_weighted_mean_sign_follows_bits():
    assert weighted_mean([1] * 8, 4) == pytest.approx(1.0)
    assert weighted_mean([0] * 8, 4) == pytest.approx(-1.0)


@pytest.mark.parametrize("bits", [[], [0, 1, 2, 1, 0, 1, 0, 1], [1, 0, 1]])
def test_weighted_mean_refuses_bad_streams(bits):
    with pytest.raises(ValueError):
        weighted_mean(bits, 4)


def test_half_means_in_order():
    first, second = half_means([1, 1, 1, 0, 0, 0, 0, 1], 4)
    assert (first, second) == (0.5, -0.5)


@pytest.mark.parametrize("cycles, bound", [(128, 1.5e-3), (1024, 3e-5)])
def test_dc_sweep_error_of_ramp_weights(cycles, bound):
    print(f"sweeping {cycles} cycles")
    worst, where = worst_error(cycles, np.linspace(-0.8, 0.8, 33))
    print(f"worst error {worst:.2e} at {where:+.3f}")
    assert worst < bound


def test_plain_mean_is_coarser_than_ramp():
    bits, _, _ = simulate(0.3)
    ramp = abs(weighted_mean(bits, 128) - 0.3)
    plain = abs(bits.mean() * 2 - 1 - 0.3)
    assert ramp < plain


def test_chopping_cancels_int1_offset():
    # 1 mV on int1 against a 52 mV reference step is about 0.02 of a packet
    offset = 0.25 * 0.02
    bits, _, _ = simulate(0.5, int1_offset=offset)
    first, second = half_means(bits, 128)
    assert first - second == pytest.approx(2 * 0.02, abs=0.01)
    assert weighted_mean(bits, 128) == pytest.approx(0.5, abs=1e-3)


def test_without_chopping_offset_stays():
    offset = 0.25 * 0.02
    bits, _, _ = simulate(0.5, int1_offset=offset, chop=False)
    assert weighted_mean(bits, 128) == pytest.approx(0.52, abs=2e-3)


def test_swings_fit_budget():
    # int1 within 2 packets and int2 within 2.5 packets over the range
    for ratio in (-0.8, -0.37, 0.0, 0.69, 0.8):
        _, peak1, peak2 = simulate(ratio)
        assert peak1 < 2 * 0.25 * 1.0 + 1e-9
        assert peak2 < 2.5 * 0.25 * 1.0 + 1e-9


def leak_error(ratio, leak):
    bits, _, _ = simulate(ratio, leak=leak)
    return weighted_mean(bits, 128) - ratio


def test_leak_pulls_the_reading_toward_zero():
    # 2.7 % a cycle in both integrators (about 44 dB) reads 0.0071 low at mu = 0.69, with either sign of input
    assert -0.0080 < leak_error(0.69, 0.027) < -0.0062
    assert 0.0062 < leak_error(-0.69, 0.027) < 0.0080


def test_leak_share_at_60_db_fits_its_budget():
    # at 60 dB the leak is about 4.3e-3 a cycle, and its share of the error must stay within 2e-3 up to |mu| = 0.69
    for ratio in (0.69, 0.5, 0.37, -0.37, -0.5, -0.69):
        share = leak_error(ratio, 4.3e-3) - leak_error(ratio, 0.0)
        assert abs(share) < 2e-3
    # and it is not zero: the loop does see the leak
    assert abs(leak_error(0.69, 4.3e-3) - leak_error(0.69, 0.0)) > 2e-4


@pytest.mark.parametrize("leak", [-0.01, 1.0, 1.5])
def test_leak_outside_its_range_is_refused(leak):
    with pytest.raises(ValueError):
        simulate(0.5, leak=leak)
