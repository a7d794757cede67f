"""Figures of the convert bench from synthetic waveforms with known answers."""

import numpy as np
import pytest

from lector_rail import convert
from lector_rail.modulator import weighted_mean

VDD = 1.2
CYCLES = 8


def record(bits_i, bits_t, vbe=0.52, dvbe=0.0538, int1=None, swaps=None, step=0.05e-6, start=10.013e-6,
           held_until=None):
    """Waveforms as the deck writes them: bits change at the start of slot 0.

    held_until adds the phi1 that the logic holds from the start of the run while it is in reset.
    """
    cycles = len(bits_i)
    time = np.arange(0, start + 4e-6 * (cycles + 2), step)
    slot = np.floor((time - start) / 1e-6).astype(int)
    cycle = np.where(slot >= 0, slot // 4, -1)
    inside = (cycle >= 0) & (cycle < cycles)
    phi1 = np.where(inside & (slot % 4 == 0), VDD, 0.0)
    if held_until is not None:
        phi1[(time > 0.05e-6) & (time < held_until)] = VDD

    def stream(bits):
        values = np.zeros_like(time)
        values[inside] = np.asarray(bits)[cycle[inside]] * VDD
        return values

    chop = np.where(inside & (cycle >= cycles // 2), VDD, 0.0)
    swap = np.zeros_like(time)
    if swaps is not None:
        swap[inside] = np.asarray(swaps)[cycle[inside]]
    diode_a = np.where(swap > 0, vbe + dvbe, vbe)
    diode_b = np.where(swap > 0, vbe, vbe + dvbe)
    vmid = np.full_like(time, 0.55)
    swing = np.zeros_like(time) if int1 is None else int1(time)
    columns = [phi1, stream(bits_i), stream(bits_t), chop, swap * VDD, diode_a, diode_b,
               vmid, vmid + swing, vmid - 0.5 * swing, vmid, vmid]
    table = np.empty((time.size, 2 * len(columns)))
    for index, column in enumerate(columns):
        table[:, 2 * index] = time
        table[:, 2 * index + 1] = column
    return table


def write(tmp_path, table):
    path = tmp_path / "convert.txt"
    np.savetxt(path, table)
    return str(path)


def test_ideal_mu_known_answer():
    # 9.36 mV against dV_BE 53.8 mV and V_BE 0.52 V: 56 x 9.36 / (538 + 520) = 0.49543
    assert convert.ideal_mu_i(9.36e-3, 0.52, 0.0538) == pytest.approx(0.495425, rel=1e-5)
    assert convert.ideal_mu_i(-9.36e-3, 0.52, 0.0538) == pytest.approx(-0.495425, rel=1e-5)
    assert convert.ideal_mu_t(0.52, 0.0538) == pytest.approx(0.538 / 1.058, rel=1e-6)


def test_shunt_voltage_follows_copper():
    assert convert.shunt_voltage(36, 27) == pytest.approx(9.36e-3)
    assert convert.shunt_voltage(36, 125) == pytest.approx(9.36e-3 * (1 + 3.9e-3 * 98))
    assert convert.shunt_voltage(-36, -40) == pytest.approx(-9.36e-3 * (1 - 3.9e-3 * 67))


def test_bits_are_read_in_their_own_cycle(tmp_path):
    bits_i = [1, 1, 0, 1, 1, 0, 1, 1, 1, 0, 1, 1, 1, 1, 0, 1]
    bits_t = [0, 1, 0, 0, 1, 0, 0, 0, 1, 0, 0, 1, 0, 0, 0, 1]
    time, signals = convert.read_samples(write(tmp_path, record(bits_i, bits_t)))
    figures = convert.analyse(time, signals, VDD, 36, 27, CYCLES)
    assert figures["mu_i"] == pytest.approx(weighted_mean(bits_i, CYCLES))
    assert figures["mu_t"] == pytest.approx(weighted_mean(bits_t, CYCLES, bipolar=False))
    # a stream read one cycle late would differ
    late = [1] + bits_i[:-1]
    assert weighted_mean(late, CYCLES) != pytest.approx(figures["mu_i"])
    assert figures["half1_mean_i"] == pytest.approx(np.mean(2 * np.array(bits_i[:8]) - 1))
    assert figures["half2_mean_i"] == pytest.approx(np.mean(2 * np.array(bits_i[8:]) - 1))


def test_phi1_held_in_reset_is_not_a_cycle(tmp_path):
    bits_i = [1, 1, 0, 1, 1, 0, 1, 1, 1, 0, 1, 1, 1, 1, 0, 1]
    bits_t = [0, 1, 0, 0, 1, 0, 0, 0, 1, 0, 0, 1, 0, 0, 0, 1]
    table = record(bits_i, bits_t, held_until=8.0e-6)
    figures = convert.analyse(*convert.read_samples(write(tmp_path, table)), VDD, 36, 27, CYCLES)
    assert figures["mu_i"] == pytest.approx(weighted_mean(bits_i, CYCLES))


def test_irregular_cycle_inside_the_conversion_fails(tmp_path):
    bits = [1, 1, 0, 1, 1, 0, 1, 1] * 2
    table = record(bits, bits)
    time = table[:, 0]
    table[(time > 32.3e-6) & (time < 32.6e-6), 1] = VDD
    with pytest.raises(ValueError):
        convert.analyse(*convert.read_samples(write(tmp_path, table)), VDD, 36, 27, CYCLES)


def test_error_is_against_this_runs_reference(tmp_path):
    bits = [1, 1, 0, 1, 1, 0, 1, 1] * 2
    figures = convert.analyse(*convert.read_samples(write(tmp_path, record(bits, bits, vbe=0.5, dvbe=0.05))),
                              VDD, 36, 27, CYCLES)
    assert figures["vbe_v"] == pytest.approx(0.5)
    assert figures["dvbe_mv"] == pytest.approx(50.0)
    assert figures["vref_mv"] == pytest.approx(100.0)
    expected = 56 * 9.36e-3 / (10 * 0.05 + 0.5)
    assert figures["mu_i_ideal"] == pytest.approx(expected)
    assert figures["mu_i_error"] == pytest.approx(abs(figures["mu_i"] - expected))


def test_state_offset_and_residual_are_referred_to_the_input(tmp_path):
    # halves of mu 0.5 and 0: each state is off by 0.25, which is 0.25 x V_Ref x 10/56 at the input
    first, second = [1, 1, 1, 0] * 2, [1, 0] * 4
    figures = convert.analyse(*convert.read_samples(write(tmp_path, record(first + second, first + second,
                                                                           vbe=0.5, dvbe=0.05))),
                              VDD, 36, 27, CYCLES)
    assert figures["state_offset_i_uv"] == pytest.approx(1e6 * 0.25 * 0.1 * 10 / 56, rel=1e-6)
    assert figures["chopped_residual_i_uv"] == pytest.approx(
        1e6 * (figures["mu_i"] - figures["mu_i_ideal"]) * 0.1 * 10 / 56, rel=1e-6)
    assert convert.input_referred(convert.ideal_mu_i(9.36e-3, 0.5, 0.05), 0.5, 0.05) == pytest.approx(9.36e-3)


def test_reference_follows_the_swap(tmp_path):
    # the low diode is B in every other cycle; read from a fixed diode, dV_BE would average to zero
    bits = [1, 1, 0, 1, 1, 0, 1, 1] * 2
    table = record(bits, bits, vbe=0.5, dvbe=0.05, swaps=[0, 1] * 8)
    figures = convert.analyse(*convert.read_samples(write(tmp_path, table)), VDD, 36, 27, CYCLES)
    assert figures["vbe_v"] == pytest.approx(0.5)
    assert figures["dvbe_mv"] == pytest.approx(50.0)


def test_diode_settling_is_read_at_the_end_of_each_phase(tmp_path):
    # diode B sits 40 uV high at the end of phi1 and diode A 25 uV low at the end of phi2
    table = record([1, 0] * 8, [0, 1] * 8)
    time = table[:, 0]
    phase = np.mod(time - 10.013e-6, 4e-6)
    inside = time > 10.013e-6
    columns = {"diode_a": 5, "diode_b": 6}
    table[:, 2 * columns["diode_b"] + 1] += np.where(inside & (phase > 0.85e-6) & (phase < 1.0e-6), 40e-6, 0.0)
    table[:, 2 * columns["diode_a"] + 1] -= np.where(inside & (phase > 2.85e-6) & (phase < 3.0e-6), 25e-6, 0.0)
    figures = convert.analyse(*convert.read_samples(write(tmp_path, table)), VDD, 36, 27, CYCLES)
    assert figures["diode_b_phi1_uv"] == pytest.approx(40.0, rel=1e-3)
    assert figures["diode_a_phi2_uv"] == pytest.approx(25.0, rel=1e-3)
    assert figures["diode_a_phi1_uv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["diode_b_phi2_uv"] == pytest.approx(0.0, abs=1e-6)


def test_diode_settling_ignores_a_late_cycle_start(tmp_path):
    # the diodes swap at the end of phi2, as the DEM steps, and phi1 of one cycle is recorded 50 ns late, as a
    # sampled 1 ns edge can be: the swap must not be read as a settling error
    bits = [1, 1, 0, 1, 1, 0, 1, 1] * 2
    table = record(bits, bits)
    time = table[:, 0]
    start = 10.013e-6
    steps = np.floor((time - start - 3e-6) / 4e-6) + 1
    swapped = (time > start + 3e-6) & (np.mod(steps, 2) == 1)
    table[:, 2 * 5 + 1] = np.where(swapped, 0.52 + 0.0538, 0.52)
    table[:, 2 * 6 + 1] = np.where(swapped, 0.52, 0.52 + 0.0538)
    table[:, 2 * 4 + 1] = np.where(swapped, VDD, 0.0)
    late = (time >= start + 4e-6 * 5) & (time < start + 4e-6 * 5 + 50e-9)
    table[late, 1] = 0.0
    figures = convert.analyse(*convert.read_samples(write(tmp_path, table)), VDD, 36, 27, CYCLES)
    for name in ("diode_a_phi1_uv", "diode_a_phi2_uv", "diode_b_phi1_uv", "diode_b_phi2_uv"):
        assert figures[name] == pytest.approx(0.0, abs=1e-6)
    assert figures["dvbe_mv"] == pytest.approx(53.8)


def test_negative_current_error_keeps_sign(tmp_path):
    bits = [0, 0, 1, 0, 0, 1, 0, 0] * 2
    figures = convert.analyse(*convert.read_samples(write(tmp_path, record(bits, bits))), VDD, -36, 27, CYCLES)
    assert figures["mu_i"] < 0 and figures["mu_i_ideal"] < 0
    assert figures["mu_i_signed_error"] == pytest.approx(figures["mu_i"] - figures["mu_i_ideal"])


def test_swing_is_the_larger_side(tmp_path):
    # int1 peaks late in phi2 at +0.12 V once and -0.08 V once, checked in both orders
    for first, second in ((0.12, -0.08), (-0.08, 0.12)):
        def int1(time):
            return np.where((time > 10e-6 + 2.5e-6) & (time < 10e-6 + 3e-6), first,
                            np.where((time > 10e-6 + 30.5e-6) & (time < 10e-6 + 31e-6), second, 0.0))
        table = record([1, 0] * 8, [0, 1] * 8, int1=int1)
        figures = convert.analyse(*convert.read_samples(write(tmp_path, table)), VDD, 36, 27, CYCLES)
        assert figures["int1_swing_v"] == pytest.approx(0.12)
        assert figures["int2_swing_v"] == pytest.approx(0.06)


def start_levels(first, second):
    """int1 at first and second volts from vmid over slots 1 and 2 of each half's first cycle, and far off
    at the end of every other phi2."""
    def int1(time):
        phase = np.mod(time - 10.013e-6, 4e-6)
        cycle = np.floor((time - 10.013e-6) / 4e-6)
        early = (phase > 1e-6) & (phase < 2.5e-6)
        return np.where(early & (cycle == 0), first,
                        np.where(early & (cycle == CYCLES), second, np.where(phase > 3e-6, 0.1, 0.0)))
    return int1


def test_int1_start_is_read_in_each_half(tmp_path):
    table = record([1, 0] * 8, [0, 1] * 8, int1=start_levels(3e-3, -2e-3))
    figures = convert.analyse(*convert.read_samples(write(tmp_path, table)), VDD, 36, 27, CYCLES)
    assert figures["int1_start_first_mv"] == pytest.approx(3.0, abs=1e-9)
    assert figures["int1_start_second_mv"] == pytest.approx(-2.0, abs=1e-9)
    assert figures["int1_start_difference_mv"] == pytest.approx(5.0, abs=1e-9)


def test_int1_start_difference_keeps_its_order(tmp_path):
    table = record([1, 0] * 8, [0, 1] * 8, int1=start_levels(-2e-3, 3e-3))
    figures = convert.analyse(*convert.read_samples(write(tmp_path, table)), VDD, 36, 27, CYCLES)
    assert figures["int1_start_first_mv"] == pytest.approx(-2.0, abs=1e-9)
    assert figures["int1_start_second_mv"] == pytest.approx(3.0, abs=1e-9)
    assert figures["int1_start_difference_mv"] == pytest.approx(-5.0, abs=1e-9)


def test_int1_start_is_against_vmid(tmp_path):
    table = record([1, 0] * 8, [0, 1] * 8, int1=start_levels(1e-3, 1e-3))
    table[:, 2 * 7 + 1] += 0.02
    table[:, 2 * 8 + 1] += 0.02
    figures = convert.analyse(*convert.read_samples(write(tmp_path, table)), VDD, 36, 27, CYCLES)
    assert figures["int1_start_first_mv"] == pytest.approx(1.0, abs=1e-9)
    assert figures["int1_start_difference_mv"] == pytest.approx(0.0, abs=1e-9)


def test_missing_int1_start_fails(tmp_path):
    # the samples around the second half's first phi2 are missing from the record
    table = record([1, 0] * 8, [0, 1] * 8, int1=start_levels(3e-3, -2e-3))
    time = table[:, 0]
    second_start = 10.013e-6 + 4e-6 * CYCLES
    table = table[(time < second_start + 1.5e-6) | (time > second_start + 2.3e-6)]
    with pytest.raises(ValueError, match="int1's start"):
        convert.analyse(*convert.read_samples(write(tmp_path, table)), VDD, 36, 27, CYCLES)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        convert.read_samples(str(tmp_path / "absent.txt"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "convert.txt"
    path.write_text("0 1 2\nnot numbers here\n")
    with pytest.raises(ValueError):
        convert.read_samples(str(path))


def test_wrong_columns_fail(tmp_path):
    table = record([1, 0] * 8, [0, 1] * 8)[:, :-2]
    with pytest.raises(ValueError):
        convert.read_samples(write(tmp_path, table))


def test_short_run_fails(tmp_path):
    table = record([1, 0] * 4, [0, 1] * 4)
    with pytest.raises(ValueError, match="conversion needs"):
        convert.analyse(*convert.read_samples(write(tmp_path, table)), VDD, 36, 27, CYCLES)


def test_unparsed_parameter_fails(tmp_path):
    path = write(tmp_path, record([1, 0] * 8, [0, 1] * 8))
    with pytest.raises(ValueError):
        convert.main([path, "--vdd", "1.2", "--amps", "thirty", "--temp", "27", "--cycles", "8"])


def test_main_prints_figures(tmp_path, capsys):
    path = write(tmp_path, record([1, 0] * 8, [0, 1] * 8))
    assert convert.main([path, "--vdd", "1.2", "--amps", "36", "--temp", "27", "--cycles", "8"]) == 0
    printed = capsys.readouterr().out
    assert "mu_i_error = " in printed and "mu_t_error = " in printed


def test_plot_writes_picture(tmp_path):
    from lector_rail import plot
    path = write(tmp_path, record([1, 0] * 8, [0, 1] * 8))
    picture = tmp_path / "convert.png"
    assert plot.main([path, str(picture)]) == 0
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_refuses_garbled_record(tmp_path):
    from lector_rail import plot
    path = tmp_path / "convert.txt"
    path.write_text("1 2 3\n")
    with pytest.raises(ValueError):
        plot.main([str(path), str(tmp_path / "convert.png")])
