"""Known answers of the real-number model run in Icarus"""

import numpy as np
import pytest

from lector_rail import convert, model

TEMP = 27.0
AMPS = 36.0


def ideal(parameters, amps=AMPS, vbe_shift=0.0):
    vbe = model.unit_vbe(TEMP) + vbe_shift
    dvbe = model.BOLTZMANN_OVER_Q * (TEMP + 273.15) * np.log(8.0)
    return convert.ideal_mu_i(convert.shunt_voltage(amps, TEMP), vbe, dvbe), convert.ideal_mu_t(vbe, dvbe)


def run(parameters, amps=AMPS, **options):
    return model.convert(parameters, amps, TEMP, cycles=128, noise=False, **options)


def test_equation_parameters_give_the_ideal_transfer():
    parameters = model.equation_parameters()
    for amps in (-AMPS, 0.0, AMPS):
        result = run(parameters, amps)
        ideal_i, ideal_t = ideal(parameters, amps)
        print(f"{amps:+.0f} A: mu_i {result.mu_i:.5f} against {ideal_i:.5f}, mu_t {result.mu_t:.5f} against {ideal_t:.5f}")
        assert abs(result.mu_i - ideal_i) < 1e-3
        assert abs(result.mu_t - ideal_t) < 1e-3


def test_ideal_model_matches_the_parameter_path():
    assert abs(run(None).mu_i - run(model.equation_parameters()).mu_i) < 0.02


def test_diodes_sampled_high_raise_the_reference():
    parameters = model.equation_parameters()
    for key in parameters:
        if key.startswith(("settle_lo_", "settle_hi_")):
            parameters[key] = 10e-3
    result = run(parameters)
    ideal_i, ideal_t = ideal(parameters, vbe_shift=10e-3)
    unshifted_i, _ = ideal(parameters)
    print(f"mu_i {result.mu_i:.5f}: {ideal_i:.5f} expected, {unshifted_i:.5f} without the error")
    assert abs(result.mu_i - ideal_i) < 1e-3
    assert abs(result.mu_t - ideal_t) < 1e-3
    assert abs(result.mu_i - unshifted_i) > 3e-3


def test_offset_equal_in_both_chop_states_cancels():
    parameters = model.equation_parameters()
    parameters.update(offset_i_0=1e-3, offset_i_1=1e-3)
    shifted = run(parameters, 5.0).mu_i
    plain = run(model.equation_parameters(), 5.0).mu_i
    assert abs(shifted - plain) < 1e-3


def test_offset_that_follows_the_chop_reads_as_input():
    parameters = model.equation_parameters()
    parameters.update(offset_i_0=1e-3, offset_i_1=-1e-3)
    shifted = run(parameters, 0.0).mu_i
    vbe = model.unit_vbe(TEMP)
    dvbe = model.BOLTZMANN_OVER_Q * (TEMP + 273.15) * np.log(8.0)
    expected = convert.ideal_mu_i(1e-3, vbe, dvbe)
    print(f"mu_i {shifted:.5f} against {expected:.5f}")
    assert abs(shifted - expected) < 2e-3


def test_missing_parameter_stops_the_run():
    parameters = model.equation_parameters()
    del parameters["cs3"]
    with pytest.raises(RuntimeError, match="cs3"):
        run(parameters)


def test_noise_follows_the_seed():
    parameters = model.equation_parameters(noise=200e-6)
    first = model.convert(parameters, 5.0, TEMP, cycles=128, seed=3)
    again = model.convert(parameters, 5.0, TEMP, cycles=128, seed=3)
    other = model.convert(parameters, 5.0, TEMP, cycles=128, seed=4)
    assert np.array_equal(first.bits_i, again.bits_i)
    assert not np.array_equal(first.bits_i, other.bits_i)
