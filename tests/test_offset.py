"""Residual offset from int1's charge per chop state, on waveforms of an ideal loop with known offsets."""

import numpy as np
import pytest

from lector_rail import offset

VDD = 1.2
VMID = 0.55
CYCLES = 32
WINDOW = 16
VBE, DVBE = 0.52, 0.0538
C_S1 = 56 * 300e-15
Q_REF = 300e-15 * (10 * DVBE + VBE)


def loop_record(input_v=0.0, flipping_v=0.0, int1_offset_v=0.0, step=0.05e-6, start=5.013e-6):
    """Waveforms of a first-order loop with the circuit's chopping and sign conventions.

    input_v is a source on the input, flipping_v one that changes sign with the chop state at the input,
    and int1_offset_v an offset of int1 referred to C_S1.
    """
    cycles = 2 * CYCLES
    time = np.arange(0, start + 4e-6 * (cycles + 2), step)
    slot = np.floor((time - start) / 1e-6).astype(int)
    cycle = np.where(slot >= 0, slot // 4, -1)
    inside = (cycle >= 0) & (cycle < cycles)
    bits, held = [], []
    v1, applied = VMID, 1
    for index in range(cycles):
        sign = 1 if index < CYCLES else -1
        if index % CYCLES == 0:
            v1 = VMID
        source = input_v + sign * flipping_v
        charge = sign * (C_S1 * source - applied * Q_REF) + C_S1 * int1_offset_v
        bits.append(applied)
        v1 += charge / offset.CINT1_F
        held.append(v1)
        compare = 1 if v1 > VMID else -1
        applied = compare if sign > 0 else -compare
    phi1 = np.where(inside & (slot % 4 == 0), VDD, 0.0)
    bs = np.zeros_like(time)
    bs[inside] = (np.array(bits)[cycle[inside]] > 0) * VDD
    chop = np.where(inside & (cycle >= CYCLES), VDD, 0.0)
    # int1 moves in slot 2 of each cycle and is reset in slot 0 of the first cycle of each half
    int1 = np.full_like(time, VMID)
    before = np.concatenate([[VMID], held[:-1]])
    for index in range(cycles):
        if index % CYCLES == 0:
            before[index] = VMID
    mask = inside & (slot % 4 >= 2)
    int1[mask] = np.array(held)[cycle[mask]]
    mask = inside & (slot % 4 < 2)
    int1[mask] = before[cycle[mask]]
    columns = [phi1, bs, chop, np.full_like(time, VBE), np.full_like(time, VBE + DVBE), np.full_like(time, VMID), int1]
    table = np.empty((time.size, 2 * len(columns)))
    for index, column in enumerate(columns):
        table[:, 2 * index] = time
        table[:, 2 * index + 1] = column
    return table


def figures(tmp_path, table):
    path = tmp_path / "offset.txt"
    np.savetxt(path, table)
    return offset.analyse(*offset.read_samples(str(path), offset.COLUMNS), VDD, CYCLES, WINDOW)


def test_input_source_reads_its_value(tmp_path):
    result = figures(tmp_path, loop_record(input_v=50e-6))
    print(result)
    assert result["residual_signed_uv"] == pytest.approx(50.0, abs=0.5)
    assert result["state1_uv"] == pytest.approx(50.0, abs=0.5)
    assert result["state2_uv"] == pytest.approx(50.0, abs=0.5)


def test_negative_input_source_keeps_its_sign(tmp_path):
    result = figures(tmp_path, loop_record(input_v=-50e-6))
    assert result["residual_signed_uv"] == pytest.approx(-50.0, abs=0.5)
    assert result["residual_uv"] == pytest.approx(50.0, abs=0.5)


def test_int1_offset_cancels_by_chopping(tmp_path):
    result = figures(tmp_path, loop_record(int1_offset_v=200e-6))
    assert result["state1_uv"] == pytest.approx(200.0, abs=0.5)
    assert result["state2_uv"] == pytest.approx(-200.0, abs=0.5)
    assert result["residual_uv"] == pytest.approx(0.0, abs=0.5)


def test_source_flipping_with_chop_reads_per_state(tmp_path):
    result = figures(tmp_path, loop_record(flipping_v=50e-6))
    assert result["state1_uv"] == pytest.approx(50.0, abs=0.5)
    assert result["state2_uv"] == pytest.approx(-50.0, abs=0.5)
    assert result["residual_uv"] == pytest.approx(0.0, abs=0.5)


def test_twice_the_offset_reads_twice(tmp_path):
    single = figures(tmp_path, loop_record(input_v=20e-6))["residual_signed_uv"]
    double = figures(tmp_path, loop_record(input_v=40e-6))["residual_signed_uv"]
    assert double == pytest.approx(2 * single, rel=0.02)


def test_rails_fail(tmp_path):
    table = loop_record()
    table[:, 13] = VMID + 0.3
    with pytest.raises(ValueError, match="linear range"):
        figures(tmp_path, table)


def test_window_must_fit():
    with pytest.raises(ValueError):
        offset.analyse(np.arange(10.0), {}, VDD, CYCLES, CYCLES + 1)


def test_decisions_and_references_must_pair():
    with pytest.raises(ValueError):
        offset.state_charge(0.0, [1, -1], [1e-15], 1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        offset.read_samples(str(tmp_path / "none.txt"), offset.COLUMNS)
