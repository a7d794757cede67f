"""Leakage error after chopping, on waveforms with planted leaks."""

import numpy as np
import pytest

from lector_rail import leakage

VDD = 1.2
VMID = 0.55
CYCLES = 64
SHUNT_V = -12.9e-3
SLOT = 1e-6
RATIO = leakage.CINT1_F / (56 * leakage.UNIT_F)


def leak_record(int1_rate=(0.0, 0.0), plate_rate=(0.0, 0.0), bottom_share=0.0, bottom_offset=0.0,
                settling=0.0, kick=0.0, step=0.05e-6, start=17.013e-6):
    """Waveforms of the leakage bench in the deck's column order.

    int1_rate is int1's drift in V/s in the quiet slots of each state, plate_rate the held plate's drift against
    the summing node in phi1, bottom_share a share of the tap difference that the off input switch adds to C_S1's
    bottom plate, and bottom_offset a drop that is the same on both taps. settling adds a tail after each packet
    and kick a summing-node move in phi1 that pulls the plate through its own capacitance.
    """
    cycles = 2 * CYCLES
    time = np.arange(0, start + 4 * SLOT * (cycles + 1), step)
    slot_time = (time - start) / SLOT
    slot = np.floor(slot_time).astype(int)
    cycle = np.where(slot >= 0, slot // 4, -1)
    inside = (cycle >= 0) & (cycle < cycles)
    state = np.where(cycle >= CYCLES, 1, 0)
    within = slot_time - 4 * cycle
    index = np.clip(cycle, 0, cycles - 1)

    # int1 steps in phi2 and drifts in slot 3, with a settling tail in proportion to its step
    rng = np.random.default_rng(3)
    steps = rng.choice([-0.04, 0.02, 0.05], cycles)
    rates = np.where(state == 1, int1_rate[1], int1_rate[0])
    int1 = np.full_like(time, VMID)
    held = VMID
    levels = np.empty(cycles)
    for number in range(cycles):
        levels[number] = held
        held = VMID + 0.5 * (held - VMID) + steps[number] * 0.2
    after = levels + steps * 0.2
    late = inside & (within >= 2)
    quiet = np.clip(within - 3.0, 0, None)
    tail = settling * steps[index] * (1 - np.exp(-quiet / 0.3))
    int1[inside & ~late] = levels[index[inside & ~late]]
    int1[late] = after[index[late]] + rates[late] * quiet[late] * SLOT + tail[late]

    # summing node kicked in phi1, plate floating on it
    kicks = rng.uniform(-1, 1, cycles) * kick
    phase1 = inside & (within < 1)
    summing = np.full_like(time, 0.3)
    summing[phase1] += kicks[index[phase1]] * np.exp(-within[phase1] / 0.2)
    plate_rates = np.where(state == 1, plate_rate[1], plate_rate[0])
    plate = int1 + summing - 0.3
    plate[phase1] = (levels[index[phase1]] + summing[phase1] - 0.3 + 2e-3 * (summing[phase1] - 0.3)
                     + plate_rates[phase1] * within[phase1] * SLOT)

    # C_S1's bottom plate on the tap of each phase
    sense_p = np.full_like(time, SHUNT_V)
    sense_n = np.zeros_like(time)
    first_p = state == 0
    phase2 = inside & (within >= 2) & (within < 3)
    bottom = np.zeros_like(time)
    on = np.where(phase1, np.where(first_p, sense_p, sense_n), np.where(first_p, sense_n, sense_p))
    off = np.where(phase1, np.where(first_p, sense_n, sense_p), np.where(first_p, sense_p, sense_n))
    sampling = phase1 | phase2
    bottom[sampling] = (on + bottom_share * (off - on) + bottom_offset)[sampling]

    phi1 = np.where(phase1, VDD, 0.0)
    chop = np.where(inside & (state == 1), VDD, 0.0)
    columns = [phi1, chop, int1, np.full_like(time, VMID), summing, plate, bottom, sense_p, sense_n]
    table = np.empty((time.size, 2 * len(columns)))
    for number, column in enumerate(columns):
        table[:, 2 * number] = time
        table[:, 2 * number + 1] = column
    return table


def figures(tmp_path, table):
    path = tmp_path / "leakage.txt"
    np.savetxt(path, table)
    result = leakage.analyse(*leakage.read_samples(str(path), leakage.COLUMNS), VDD, CYCLES)
    print(result)
    return result


def test_no_leak_reads_zero(tmp_path):
    result = figures(tmp_path, leak_record())
    assert result["error_pct"] == pytest.approx(0.0, abs=1e-4)
    assert result["shunt_mv"] == pytest.approx(SHUNT_V * 1e3, rel=1e-6)


def test_leak_equal_in_both_states_reads_near_zero(tmp_path):
    # 30 uV/us on int1 and 5 uV/us on the held plate, with a junction drop on the bottom plate
    result = figures(tmp_path, leak_record(int1_rate=(30.0, 30.0), plate_rate=(5.0, 5.0), bottom_offset=20e-6))
    assert abs(result["state1_uv"]) > 30
    assert result["error_pct"] == pytest.approx(0.0, abs=1e-3)


def test_input_path_leak_follows_the_input(tmp_path):
    # R_on / R_off of 1e-3 takes twice that share off the input in both states.
    result = figures(tmp_path, leak_record(bottom_share=1e-3))
    assert result["error_signed_uv"] == pytest.approx(-2e-3 * SHUNT_V * 1e6, rel=0.01)
    assert result["error_pct"] == pytest.approx(2e-3 * abs(SHUNT_V) / leakage.FULL_SCALE_V * 100, rel=0.01)
    assert result["input_path_uv"] == pytest.approx(result["error_signed_uv"], rel=1e-6)


def test_int1_leak_that_flips_with_the_chop_state_reads_in_full(tmp_path):
    # A drift that follows int1's sense of the input: +10 uV/us in the first state, -10 in the second.
    result = figures(tmp_path, leak_record(int1_rate=(10.0, -10.0)))
    expected_uv = RATIO * 10.0 * leakage.INTEGRATING_SLOTS
    assert result["error_signed_uv"] == pytest.approx(expected_uv, rel=0.02)
    assert result["summing_node_uv"] == pytest.approx(expected_uv, rel=0.02)


@pytest.mark.parametrize("rates", [(10.0, -4.0), (-4.0, 10.0)])
def test_unequal_states_in_both_orders(tmp_path, rates):
    result = figures(tmp_path, leak_record(int1_rate=rates))
    expected_uv = RATIO * (rates[0] - rates[1]) / 2 * leakage.INTEGRATING_SLOTS
    assert result["error_signed_uv"] == pytest.approx(expected_uv, rel=0.02)


def test_held_plate_leak_that_flips_reads(tmp_path):
    result = figures(tmp_path, leak_record(plate_rate=(4.0, -4.0)))
    assert result["held_plate_uv"] == pytest.approx(RATIO * 4.0, rel=0.02)


def test_settling_and_kicks_are_not_leakage(tmp_path):
    result = figures(tmp_path, leak_record(settling=2e-3, kick=5e-3))
    assert result["error_pct"] == pytest.approx(0.0, abs=2e-4)


def test_leaving_the_linear_range_fails(tmp_path):
    table = leak_record()
    table[:, 5] = VMID + 0.3
    with pytest.raises(ValueError, match="linear range"):
        figures(tmp_path, table)


def test_missing_cycles_fail(tmp_path):
    table = leak_record()
    with pytest.raises(ValueError, match="phi1 pulses"):
        figures(tmp_path, table[: table.shape[0] // 2])


def test_missing_file_fails(tmp_path):
    assert leakage.main([str(tmp_path / "none.txt"), "--vdd", "1.2"]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "leakage.txt"
    path.write_text("0 1\n2 x\n")
    assert leakage.main([str(path), "--vdd", "1.2"]) == 1
