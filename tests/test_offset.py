"""Residual offset of the front end from int1's drift, on waveforms of an integrator with known offsets."""

import numpy as np
import pytest

from lector_rail import offset

VDD = 1.2
VMID = 0.55
CYCLES = 64
C_S1 = 56 * 300e-15
Q_REF = 300e-15 * (10 * 0.0538 + 0.52)
SLOT = 1e-6


def bench_record(input_v=0.0, int1_offset_v=0.0, gain=1200.0, level=VMID + 1e-3, reset_step=1e-3, gate_drift=20e-6,
                 lead_pattern=(1, 0, 0, 1), lead=8, ahead=True, state_packets=False, kick=0.0, step=0.05e-6,
                 start=17.013e-6, held_until=10e-6):
    """Waveforms of the offset bench for an integrator with leak, in the deck's column order.

    A lead-in of `lead` cycles in the second chop state takes reference packets in lead_pattern (none if it is
    empty). Then each chop state runs CYCLES cycles from reset, with packets only if state_packets is set: one
    in the second chop state ahead (unless ahead is cleared), then the first and the second. input_v is a
    source in the sense line, int1_offset_v an offset of int1 referred to C_S1, level the auto-zero level, towards
    which the leak pulls int1, and gate_drift the summing node's drift in each cycle. A level away from int1's
    start adds the same leak to both states in int1's sense. kick adds that share of int1's excursion at the end of a
    state to the next, spread over its first cycles as the shared levels recover from the reset's kick.
    held_until adds the phi1 that the sequence holds from the start of the run while it is in reset.
    """
    leak = offset.leak_per_cycle(gain)
    states = 3 if ahead else 2
    cycles = lead + states * CYCLES
    time = np.arange(0, start + 4 * SLOT * (cycles + 1), step)
    slot = np.floor((time - start) / SLOT).astype(int)
    cycle = np.where(slot >= 0, slot // 4, -1)
    inside = (cycle >= 0) & (cycle < cycles)

    # int1 before and after each phi2
    state = np.arange(cycles) - lead
    first = CYCLES if ahead else 0
    sign = np.where((state >= first) & (state < first + CYCLES), 1, -1)
    if lead_pattern:
        decisions = np.resize(lead_pattern, cycles)
    else:
        decisions = np.full(cycles, -1)
    packets = (decisions >= 0) & ((state < 0) | state_packets)
    before, after = np.empty(cycles), np.empty(cycles)
    v1 = VMID
    carried = 0.0
    for index in range(cycles):
        if index == 0 or (state[index] >= 0 and state[index] % CYCLES == 0):
            carried = kick * (v1 - VMID) if state[index] > 0 else 0.0
            v1 = VMID + reset_step
        before[index] = v1
        packet = sign[index] * C_S1 * input_v + C_S1 * int1_offset_v
        if packets[index]:
            packet -= sign[index] * (2 * decisions[index] - 1) * Q_REF
        recovery = carried * 0.2 * 0.8 ** (state[index] % CYCLES) if state[index] >= 0 else 0.0
        v1 = level + (1 - leak) * (v1 - level) + packet / offset.CINT1_F + recovery
        after[index] = v1

    # slot 1 holds the value before phi2 and slot 2 the value after, while in slots 3 and 0 the amplifier
    # auto-zeroes and its output and summing node sit at the auto-zero level
    int1 = np.full_like(time, level)
    late = inside & (slot % 4 == 2)
    early = inside & (slot % 4 == 1)
    int1[late] = after[cycle[late]]
    int1[early] = before[cycle[early]]
    closed = late | early
    summing = level + np.where(closed, (level - int1) / gain, 0.0) + np.where(late, gate_drift, 0.0)

    # C_S2 reaches the high diode in one phase of each cycle with a packet
    phi1 = np.where(inside & (slot % 4 == 0), VDD, 0.0)
    if held_until is not None:
        phi1[(time > 0.05e-6) & (time < held_until)] = VDD
    high = np.zeros_like(time)
    high[inside & (slot % 4 == 2)] = np.where(packets[cycle[inside & (slot % 4 == 2)]], VDD, 0.0)
    chop = np.where(inside & (sign[np.clip(cycle, 0, cycles - 1)] < 0), VDD, 0.0)
    columns = [phi1, high, chop, int1, np.full_like(time, VMID), summing]
    table = np.empty((time.size, 2 * len(columns)))
    for index, column in enumerate(columns):
        table[:, 2 * index] = time
        table[:, 2 * index + 1] = column
    return table


def figures(tmp_path, table):
    path = tmp_path / "offset.txt"
    np.savetxt(path, table)
    result = offset.analyse(*offset.read_samples(str(path), offset.COLUMNS), VDD, CYCLES)
    print(result)
    return result


def test_input_source_reads_its_value(tmp_path):
    result = figures(tmp_path, bench_record(input_v=50e-6))
    assert result["residual_signed_uv"] == pytest.approx(50.0, abs=0.5)
    assert result["state1_uv"] == pytest.approx(50.0, abs=0.5)
    assert result["state2_uv"] == pytest.approx(50.0, abs=0.5)


def test_negative_source_keeps_its_sign(tmp_path):
    result = figures(tmp_path, bench_record(input_v=-50e-6))
    assert result["residual_signed_uv"] == pytest.approx(-50.0, abs=0.5)
    assert result["residual_uv"] == pytest.approx(50.0, abs=0.5)


def test_int1_offset_cancels_by_chopping(tmp_path):
    result = figures(tmp_path, bench_record(int1_offset_v=200e-6))
    assert result["state1_uv"] == pytest.approx(200.0, abs=1.0)
    assert result["state2_uv"] == pytest.approx(-200.0, abs=1.0)
    assert result["residual_uv"] == pytest.approx(0.0, abs=0.5)


def test_gain_is_read_in_place(tmp_path):
    result = figures(tmp_path, bench_record(gain=1000.0))
    assert result["gain_db"] == pytest.approx(60.0, abs=0.05)
    assert result["leak"] == pytest.approx(offset.leak_per_cycle(1000.0), rel=1e-3)


@pytest.mark.parametrize("gain", [300.0, 3000.0])
def test_leak_is_divided_out_at_two_gains(tmp_path, gain):
    # Dividing by 64 instead of the leak's sum would read 33 uV at a gain of 300.
    result = figures(tmp_path, bench_record(input_v=50e-6, int1_offset_v=100e-6, gain=gain))
    assert result["residual_signed_uv"] == pytest.approx(50.0, abs=1.0)
    assert result["state1_uv"] == pytest.approx(150.0, abs=2.0)


def test_no_source_reads_no_offset_at_two_gains(tmp_path):
    low = figures(tmp_path, bench_record(gain=300.0, level=0.6))
    high = figures(tmp_path, bench_record(gain=3000.0, level=0.6))
    assert abs(low["residual_signed_uv"]) < 0.5
    assert abs(high["residual_signed_uv"]) < 0.5
    assert low["state1_uv"] == pytest.approx(-low["state2_uv"], abs=0.5)


def test_twice_the_source_reads_twice(tmp_path):
    single = figures(tmp_path, bench_record(input_v=20e-6))["residual_signed_uv"]
    double = figures(tmp_path, bench_record(input_v=40e-6))["residual_signed_uv"]
    assert double == pytest.approx(2 * single, rel=0.02)


def test_excursion_is_the_worse_state_in_both_orders(tmp_path):
    # An input and an int1 offset that add in one state and cancel in the other.
    first = figures(tmp_path, bench_record(input_v=300e-6, int1_offset_v=300e-6))
    second = figures(tmp_path, bench_record(input_v=300e-6, int1_offset_v=-300e-6))
    assert first["int1_excursion_v"] == pytest.approx(second["int1_excursion_v"], rel=0.05)
    assert first["int1_excursion_v"] > 0.09


def test_drift_is_read_without_packets(tmp_path):
    # 100 uV at the input moves int1 by C_S1 / C_int1 x 100 uV = 0.28 mV a cycle, 17.9 mV over 64 cycles.
    result = figures(tmp_path, bench_record(input_v=100e-6, gain=1e6))
    assert result["drift1_mv"] == pytest.approx(17.92, rel=1e-3)
    assert result["drift2_mv"] == pytest.approx(-result["drift1_mv"], rel=1e-3)


def test_leaving_the_linear_range_fails(tmp_path):
    with pytest.raises(ValueError, match="linear range"):
        figures(tmp_path, bench_record(int1_offset_v=2e-3))


def test_reset_kick_cancels_with_the_state_ahead(tmp_path):
    # Without the state ahead, the first measured state would follow the lead-in and the second the first,
    # and this kick alone would read -6.5 uV.
    result = figures(tmp_path, bench_record(int1_offset_v=300e-6, kick=0.05))
    assert result["residual_signed_uv"] == pytest.approx(0.0, abs=0.5)


def test_missing_state_ahead_fails(tmp_path):
    with pytest.raises(ValueError, match="regular cycles|whole state"):
        figures(tmp_path, bench_record(ahead=False))


def test_packets_in_a_chop_state_fail(tmp_path):
    with pytest.raises(ValueError, match="reference packet"):
        figures(tmp_path, bench_record(state_packets=True))


def test_lead_in_without_packets_fails(tmp_path):
    with pytest.raises(ValueError, match="gain"):
        figures(tmp_path, bench_record(lead_pattern=()))


def test_short_lead_in_fails(tmp_path):
    with pytest.raises(ValueError, match="regular cycles"):
        figures(tmp_path, bench_record(lead=2))


def test_chop_states_in_the_wrong_order_fail(tmp_path):
    table = bench_record()
    table[:, 5] = np.where(table[:, 5] > VDD / 2, 0.0, VDD) * (table[:, 0] > 49.1e-6)
    with pytest.raises(ValueError, match="chop state"):
        figures(tmp_path, table)


def test_missing_cycles_fail(tmp_path):
    table = bench_record()
    with pytest.raises(ValueError, match="regular cycles"):
        figures(tmp_path, table[: table.shape[0] // 2])


def test_gain_with_the_wrong_sign_fails():
    with pytest.raises(ValueError, match="negative"):
        offset.fit_gain([0.05, -0.05, 0.05, -0.05], [1e-5, -1e-5, 1e-5, -1e-5], [0, 0, 1, 1])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        offset.read_samples(str(tmp_path / "none.txt"), offset.COLUMNS)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "offset.txt"
    path.write_text("0 1 2\nnot numbers\n")
    with pytest.raises(ValueError):
        offset.read_samples(str(path), offset.COLUMNS)


def test_main_fails_on_a_missing_file(tmp_path):
    assert offset.main([str(tmp_path / "none.txt"), "--vdd", "1.2"]) == 1


def test_main_prints_the_figures(tmp_path, capsys):
    path = tmp_path / "offset.txt"
    np.savetxt(path, bench_record(input_v=10e-6))
    assert offset.main([str(path), "--vdd", "1.2"]) == 0
    printed = capsys.readouterr().out
    assert "residual_uv = " in printed
    assert "state1_uv = " in printed


def test_closed_loop_window_must_fit():
    with pytest.raises(ValueError):
        offset.analyse_closed_loop(np.arange(10.0), {}, VDD, 32, 33)


def test_closed_loop_decisions_and_references_must_pair():
    with pytest.raises(ValueError):
        offset.state_charge(0.0, [1, -1], [1e-15], 1)
