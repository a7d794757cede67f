"""Leakage error after chopping, on waveforms with planted leaks."""

import numpy as np
import pytest

from lector_rail import leakage

VDD = 1.2
VMID = 0.55
CYCLES = 64
SHUNT_V = -12.9e-3
DIODE_A, DIODE_B = 0.307, 0.382
SLOT = 1e-6
UNIT = 300e-15
C_INT = 6e-12
# capacitance that the summing node's move takes charge from, more than C_int1 and the C_S
C_NODE = 28.5e-12
RATIO = leakage.CINT1_F / (56 * leakage.UNIT_F)


def leak_record(summing_rate=(0.0, 0.0), plate_rate=(0.0, 0.0), reset_rate=(0.0, 0.0), bottom_drift=(0.0, 0.0),
                bottom_share=0.0, bottom_offset=0.0, settling=0.0, kick=0.0, share=6e-3, step=0.05e-6,
                start=17.013e-6):
    """Waveforms of the leakage bench in the deck's column order.

    Each cycle has phi1 in slot 0 and phi2 in slot 2. int1's output switch is closed in slots 1 and 2, and in
    slots 3 and 0 the amplifier holds the summing node and its output at the auto-zero level (VMID) while
    C_int1's plate floats. Rates are in V/s and come in pairs, one for each chop state: summing_rate moves int1
    while the output switch is closed, plate_rate moves the floating plate against the summing node,
    reset_rate moves the reset node while it floats in slots 1 and 2, and bottom_drift moves C_S1's bottom plate
    while it floats in slots 1 and 3, with C_S2's at twice and C_S3's at -50 times that rate. bottom_share is a
    share of the tap difference that the off input switch adds to C_S1's bottom plate, and bottom_offset a drop
    that is the same on both taps. settling adds a tail to the summing node after the output switch closes,
    kick a summing-node move in phi1 that pulls the floating plate through its own capacitance, and share the
    part of the reset node's distance that the plate takes when they join at the end of phi2.
    """
    cycles = 2 * CYCLES
    time = np.arange(0, start + 4 * SLOT * (cycles + 1), step)
    slot_time = (time - start) / SLOT
    cycle = np.where(slot_time >= 0, np.floor(slot_time / 4), -1).astype(int)
    inside = (cycle >= 0) & (cycle < cycles)
    index = np.clip(cycle, 0, cycles - 1)
    within = np.where(inside, slot_time - 4 * index, -1.0)
    phase = np.floor(within).astype(int)
    states = np.repeat([0, 1], CYCLES)
    state = states[index]

    # taps, one in each sampling phase
    sense_p = np.full_like(time, SHUNT_V)
    sense_n = np.zeros_like(time)
    first_tap = np.where(states == 0, SHUNT_V, 0.0)
    second_tap = np.where(states == 0, 0.0, SHUNT_V)
    first_on = first_tap + bottom_share * (second_tap - first_tap) + bottom_offset
    second_on = second_tap + bottom_share * (first_tap - second_tap) + bottom_offset

    # C_int1's charge (plate less summing node) at the start of slot 1 and after each join, with reference
    # packets that hold int1 near its level
    rng = np.random.default_rng(3)
    drifts = np.array(bottom_drift)[states][:, None] * np.array([1.0, 2.0, -50.0])
    pull = 0.02
    injection = (2e-3, -3e-4)
    coupling = 0.3
    node = C_NODE / C_INT - 1
    kicks = rng.uniform(-1, 1, cycles) * kick
    held = np.empty(cycles)
    joined = np.empty(cycles)
    decision = np.empty(cycles)
    packet = np.empty(cycles)
    charge = 0.0
    for number in range(cycles):
        rates = [values[states[number]] * SLOT for values in (summing_rate, plate_rate, reset_rate)]
        if number % CYCLES == 0:
            charge = 0.0
        else:
            charge += rates[1]
        held[number] = charge
        decision[number] = 1.0 if charge > 0 else -1.0
        reference = -0.5 * decision[number] * (DIODE_B - DIODE_A)
        packet[number] = -2.8 * (second_on[number] - first_on[number]) + reference
        first_tail = settling * charge
        last_tail = first_tail * np.exp(-2 / 0.3)
        level = charge + 2 * rates[0] + packet[number] + node * (last_tail - first_tail)
        gap = 2 * rates[2] + (coupling - 1) * (last_tail - first_tail + level - charge)
        joined[number] = level + share * gap + injection[0] * level + injection[1]
        charge = joined[number] + rates[1]

    # bottom plates: on their sources in phi1 and phi2, floating and drifting in slots 1 and 3
    low = np.where(decision > 0, DIODE_A, DIODE_B)
    high = np.where(decision > 0, DIODE_B, DIODE_A)
    sources = [(first_on, second_on), (low, high), (np.zeros(cycles), np.zeros(cycles))]
    bottoms = []
    for plate_index, (phase1, phase2) in enumerate(sources):
        value = np.where(phase < 2, phase1[index], phase2[index])
        floating = (phase == 1) | (phase == 3)
        value = value + np.where(floating, drifts[index, plate_index] * (within - phase) * SLOT, 0.0)
        bottoms.append(np.where(inside, value, 0.0))
    bottom_move = sum(units * UNIT * (bottom - np.where(phase == 1, sources[number][0][index], 0.0))
                      for number, (bottom, units) in enumerate(zip(bottoms, (56, 10, 1))))

    # summing node: kicked in phi1, settling after the output switch closes
    summing = np.full_like(time, VMID)
    phase1 = inside & (phase == 0)
    summing[phase1] += kicks[index[phase1]] * np.exp(-within[phase1] / 0.2)
    closed = inside & ((phase == 1) | (phase == 2))
    tail = settling * held[index] * np.exp(-(within - 1) / 0.3)
    summing[closed] += tail[closed]

    # C_int1's charge while its output switch is closed, by charge balance at the summing node
    leak_time = np.clip(within - 1, 0, 2) * SLOT
    closed_held = (held[index] + np.array(summing_rate)[state] * leak_time + np.where(phase == 2, packet[index], 0.0)
                   - np.where(phase == 1, bottom_move, 0.0) / C_INT + node * (tail - settling * held[index]))
    int1 = np.where(closed, summing + closed_held, summing)

    # plate: on int1 while closed, floating on the summing node otherwise
    plate_rates = np.array(plate_rate)[state]
    floating_held = np.where(phase == 0, held[index] - plate_rates * (1 - within) * SLOT,
                             joined[index] + plate_rates * (within - 3) * SLOT)
    floating_held = np.where((phase == 0) & (index % CYCLES == 0), 0.0, floating_held)
    plate = np.where(closed, int1, summing + floating_held - pull * (summing - VMID))

    # reset node: on the plate while held, floating while the output switch is closed
    start_plate = VMID + settling * held[index] + held[index]
    reset_node = np.where(closed, start_plate + np.array(reset_rate)[state] * leak_time
                          + coupling * (plate - start_plate), plate)

    phi1 = np.where(phase1, VDD, 0.0)
    chop = np.where(inside & (state == 1), VDD, 0.0)
    columns = [phi1, chop, int1, np.full_like(time, VMID), summing, plate, bottoms[0], sense_p, sense_n,
               bottoms[1], bottoms[2], reset_node]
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
    assert result["reset_share"] == pytest.approx(6e-3, rel=0.02)


def test_leak_equal_in_both_states_reads_near_zero(tmp_path):
    # 30 uV/us into the summing node, 5 uV/us on the floating plate and 2 mV/us on the reset node, with a
    # junction drop on the bottom plate
    result = figures(tmp_path, leak_record(summing_rate=(30.0, 30.0), plate_rate=(5.0, 5.0),
                                           reset_rate=(2e3, 2e3), bottom_offset=20e-6))
    assert abs(result["state1_uv"]) > 30
    assert result["error_pct"] == pytest.approx(0.0, abs=1e-3)


def test_input_path_leak_follows_the_input(tmp_path):
    # R_on / R_off of 1e-3 takes twice that share off the input in both states.
    result = figures(tmp_path, leak_record(bottom_share=1e-3))
    assert result["error_signed_uv"] == pytest.approx(-2e-3 * SHUNT_V * 1e6, rel=0.01)
    assert result["error_pct"] == pytest.approx(2e-3 * abs(SHUNT_V) / leakage.FULL_SCALE_V * 100, rel=0.01)
    assert result["input_path_uv"] == pytest.approx(result["error_signed_uv"], rel=1e-6)


def test_summing_node_leak_that_flips_with_the_chop_state_reads_in_full(tmp_path):
    # A drift that follows int1's sense of the input: +10 uV/us in the first state, -10 in the second, over
    # slots 1 and 2.
    result = figures(tmp_path, leak_record(summing_rate=(10.0, -10.0)))
    expected_uv = RATIO * 10.0 * 2
    assert result["error_signed_uv"] == pytest.approx(expected_uv, rel=0.01)
    assert result["summing_node_uv"] == pytest.approx(expected_uv, rel=0.005)


@pytest.mark.parametrize("rates", [(10.0, -4.0), (-4.0, 10.0)])
def test_unequal_states_in_both_orders(tmp_path, rates):
    result = figures(tmp_path, leak_record(summing_rate=rates))
    expected_uv = RATIO * (rates[0] - rates[1]) / 2 * 2
    assert result["error_signed_uv"] == pytest.approx(expected_uv, rel=0.01)


def test_floating_plate_leak_that_flips_reads(tmp_path):
    # The plate floats in slots 3 and 0.
    result = figures(tmp_path, leak_record(plate_rate=(4.0, -4.0)))
    expected_uv = RATIO * 4.0 * 2
    assert result["floating_plate_uv"] == pytest.approx(expected_uv, rel=0.005)
    assert result["error_signed_uv"] == pytest.approx(expected_uv, rel=0.005)


def test_reset_node_leak_that_flips_reads_through_its_share(tmp_path):
    # 1 mV/us on the reset node for two slots, of which the plate takes 0.6 %
    result = figures(tmp_path, leak_record(reset_rate=(1e3, -1e3)))
    expected_uv = RATIO * 6e-3 * 1e3 * 2
    assert result["reset_node_uv"] == pytest.approx(expected_uv, rel=0.01)
    assert result["error_signed_uv"] == pytest.approx(expected_uv, rel=0.01)


def test_floating_bottom_plates_are_not_leakage(tmp_path):
    # C_S1's bottom plate drifts 50 uV/us one way in the first state and the other way in the second while it
    # floats, which moves int1 by about 140 uV/us in slot 1, but phi2 drives every plate to its own value.
    result = figures(tmp_path, leak_record(bottom_drift=(50.0, -50.0)))
    assert result["error_pct"] == pytest.approx(0.0, abs=2e-4)
    assert result["summing_node_uv"] == pytest.approx(0.0, abs=0.02)


def test_settling_and_kicks_are_not_leakage(tmp_path):
    result = figures(tmp_path, leak_record(settling=2e-3, kick=5e-3))
    assert result["error_pct"] == pytest.approx(0.0, abs=2e-4)


def test_leaving_the_linear_range_fails(tmp_path):
    table = leak_record()
    table[:, 5] = VMID + 0.3
    with pytest.raises(ValueError, match="linear range"):
        figures(tmp_path, table)


def test_reset_node_without_a_distance_fails(tmp_path):
    table = leak_record()
    table[:, 23] = table[:, 11]
    with pytest.raises(ValueError, match="reset node"):
        figures(tmp_path, table)


def test_record_that_ends_early_fails(tmp_path):
    table = leak_record()
    end = table[-1, 0] - 5 * SLOT
    with pytest.raises(ValueError, match="ends before"):
        figures(tmp_path, table[table[:, 0] < end])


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
