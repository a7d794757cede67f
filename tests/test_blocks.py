"""Block simulations for the model: parsers and the settling extraction"""

import math

import numpy as np
import pytest

from lector_rail import blocks

NETLIST = """* two levels
.subckt inner a b cint=1p
* integrating capacitor
XC a plate cap_cmim w={sqrt(cint/1.5e-15)*1u}
+ l={sqrt(cint/1.5e-15)*1u}
XS plate b a b sg13_lv_nmos w=1u l=0.13u
.ends inner
.subckt outer top bottom vss
Cw bottom vss 5f
XU top bottom cap_cmim w=8u l=8u
Xi top mid inner cint=2p
.ends outer
.subckt inner a b
Cdup a b 1p
.ends inner
"""


def test_cells_join_continuations_and_keep_the_first_copy():
    cells = blocks.read_cells(NETLIST)
    print("cells:", sorted(cells))
    assert sorted(cells) == ["inner", "outer"]
    assert cells["inner"].ports == ["a", "b"]
    assert cells["inner"].params == ["cint=1p"]
    assert cells["inner"].lines[0][-1] == "l={sqrt(cint/1.5e-15)*1u}"
    assert len(cells["inner"].lines) == 2


def test_unclosed_or_nested_cells_fail():
    with pytest.raises(blocks.BlockError):
        blocks.read_cells(".subckt a x\nR1 x 0 1k\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_cells(".subckt a x\n.subckt b y\n.ends b\n.ends a\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_cells("+ orphan\n")


def test_capacitor_copy_brings_inner_nets_out_under_flattened_names():
    cells = blocks.read_cells(NETLIST)
    text, ports = blocks.capacitor_cells(cells, "outer")
    print(text)
    assert ports == ["top", "bottom", "vss", "mid", "xi_plate"]
    assert "Xi top mid xi_plate cap_inner cint=2p" in text
    assert "XS" not in text
    assert text.index(".subckt cap_inner") < text.index(".subckt cap_outer")


def test_reference_copy_keeps_only_what_touches_the_nets():
    cells = blocks.read_cells(NETLIST)
    text, ports = blocks.reference_cell(cells, "inner", ["plate"])
    print(text)
    assert ports == ["a", "b", "plate"]
    assert "XC" in text and "XS" in text
    with pytest.raises(blocks.BlockError):
        blocks.reference_cell(cells, "outer", ["nowhere"])


def test_values_are_read_once_each_and_must_be_numbers():
    text = "noise\ncs1 = 1.7e-11\n gain = 1068.2 \nother = 3\n"
    assert blocks.read_values(text, ["cs1", "gain"]) == {"cs1": 1.7e-11, "gain": 1068.2}
    with pytest.raises(blocks.BlockError, match="not printed"):
        blocks.read_values(text, ["cs1", "cs2"])
    with pytest.raises(blocks.BlockError, match="twice"):
        blocks.read_values(text + "cs1 = 2e-11\n", ["cs1"])
    with pytest.raises(blocks.BlockError, match="not finite"):
        blocks.read_values("gain = nan\n", ["gain"])
    with pytest.raises(blocks.BlockError, match="not a number"):
        blocks.read_values("gain = $&gain\n", ["gain"])


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "blocks.txt"
    params = {"dc_temps": 2, "dc_temp_0": -40.0, "dc_temp_1": 125.0, "cs1": 1.70186e-11, "leak1_i": 0.00413376}
    blocks.write_parameters(path, params, ["made at typical", ""])
    print(path.read_text())
    assert path.read_text().startswith("# made at typical\n#\n")
    read = blocks.read_parameters(path)
    assert read == params
    assert isinstance(read["dc_temps"], int)


@pytest.mark.parametrize("text, message", [
    ("cs1 1.7e-11\n", "not a name = value"),
    ("cs1 = 1.7e-11\ncs1 = 1.8e-11\n", "twice"),
    ("cs1 = abc\n", "not a number"),
    ("cs1 = inf\n", "not finite"),
    ("# nothing\n", "no parameters"),
])
def test_garbled_parameter_files_fail(tmp_path, text, message):
    path = tmp_path / "blocks.txt"
    path.write_text(text)
    with pytest.raises(blocks.BlockError, match=message):
        blocks.read_parameters(path)


def test_no_parameter_may_be_missing_a_value(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.write_parameters(tmp_path / "blocks.txt", {"gain1_i": float("nan")})


HEADER = """* typical sample 3
.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch
.option seed=3
.temp 27
"""


def test_seed_replaces_the_header_seed():
    assert ".option seed=11\n" in blocks.seeded_header(HEADER, 11)
    assert blocks.seeded_header(HEADER, None) == HEADER
    with pytest.raises(blocks.BlockError, match="no mismatch"):
        blocks.seeded_header(HEADER.replace("_mismatch", ""), 11)
    with pytest.raises(blocks.BlockError, match="exactly one"):
        blocks.seeded_header(HEADER.replace(".option seed=3\n", ""), 11)
    with pytest.raises(blocks.BlockError, match="exactly one"):
        blocks.seeded_header(HEADER + ".option seed=4\n", 11)


def test_dem_state_numbering():
    # the single unit is s / 2 and feeds diode A unless s is odd
    assert blocks.unit_selects(0) == [1, 0, 0, 0, 0, 0, 0, 0, 0]
    assert blocks.unit_selects(1) == [0, 1, 1, 1, 1, 1, 1, 1, 1]
    assert blocks.unit_selects(16) == [0, 0, 0, 0, 0, 0, 0, 0, 1]
    assert blocks.unit_selects(17) == [1, 1, 1, 1, 1, 1, 1, 1, 0]


def test_decode_follows_the_control_logic():
    # pos_ref set: C_S2 on the low diode in phi1 and on the high diode in phi2, C_S3 on vss then the low diode
    phi1 = blocks.decode(1, 1, 0, 0, 0)
    phi2 = blocks.decode(2, 1, 0, 0, 0)
    assert (phi1["sel_da"], phi1["sel_db"], phi1["sel_gnd"], phi1["sel_ea"]) == (1, 0, 1, 0)
    assert (phi2["sel_da"], phi2["sel_db"], phi2["sel_gnd"], phi2["sel_ea"]) == (0, 1, 0, 1)
    # swapped roles: the low diode is B
    swapped = blocks.decode(2, 1, 0, 0, 1)
    assert (swapped["sel_da"], swapped["sel_db"], swapped["sel_ea"], swapped["sel_eb"]) == (1, 0, 0, 1)
    # bit_t clear: C_S4 high then low, C_S5 on vss; set: C_S4 parked low, C_S5 on vss then the low diode
    assert (phi1["t4_a"], phi1["t4_b"], phi1["t5_gnd"]) == (0, 1, 1)
    assert (phi2["t4_a"], phi2["t4_b"], phi2["t5_gnd"]) == (1, 0, 1)
    parked = [blocks.decode(phase, 1, 1, 0, 0) for phase in (1, 2)]
    assert [(levels["t4_a"], levels["t5_a"], levels["t5_gnd"]) for levels in parked] == [(1, 0, 1), (1, 1, 0)]
    # the chopped half swaps the phases of ADC_T's packets
    chopped = blocks.decode(1, 1, 0, 1, 0)
    assert (chopped["t4_a"], chopped["t4_b"]) == (1, 0)


def test_dem_steps_after_each_cycle_without_bit_t():
    schedule = blocks.settle_schedule([0.5, 0.0], 0.0, cycles=4)
    print([(cycle["bit_t"], cycle["state"]) for cycle in schedule])
    assert len(schedule) == 16
    for before, after in zip(schedule, schedule[1:]):
        assert after["state"] == (before["state"] + (1 - before["bit_t"])) % 18
    assert [cycle["half"] for cycle in schedule[:8]] == [0] * 4 + [1] * 4
    assert [cycle["first"] for cycle in schedule].count(True) == 2
    for cycle in schedule:
        assert cycle["pos_ref"] in (0, 1)


def synthetic_run(schedule, settled, error):
    """Diode reads with a known error on the low and the high diode of each cycle."""
    reads = {(diode, phase): [] for diode in "ab" for phase in ("phi1", "phi2")}
    for cycle in schedule:
        a_low = cycle["state"] % 2 == 0
        for phase in ("phi1", "phi2"):
            low, high = error("lo", phase, cycle), error("hi", phase, cycle)
            a_value = settled[cycle["state"]][0] + (low if a_low else high)
            b_value = settled[cycle["state"]][1] + (high if a_low else low)
            reads[("a", phase)].append(a_value)
            reads[("b", phase)].append(b_value)
    return reads


def test_settling_errors_have_a_known_answer():
    schedule = blocks.settle_schedule([-0.5, 0.0, 0.5], 0.0, cycles=8)
    settled = [(0.50 + 1e-4 * state, 0.555 + 1e-4 * state) if state % 2 == 0 else
               (0.555 + 1e-4 * state, 0.50 + 1e-4 * state) for state in range(18)]

    def error(role, phase, cycle):
        base = {"lo": 1e-3, "hi": -2e-4}[role] * (2 if phase == "phi2" else 1)
        return base + 1e-5 * cycle["pos_ref"] + 1e-6 * cycle["bit_t"] + 1e-7 * cycle["input"]

    reads = synthetic_run(schedule, settled, error)
    errors, fallbacks = blocks.settling_errors(schedule, reads, settled, 3)
    print(fallbacks)
    assert len(errors) == 2 * 2 * 2 * 2 * 3
    for (role, phase, pos_ref, bit_t, index), value in errors.items():
        if f"{role}_{phase}_{pos_ref}{bit_t}_{index}" in fallbacks:
            continue
        cycle = {"pos_ref": pos_ref, "bit_t": bit_t, "input": index}
        assert value == pytest.approx(error(role, phase, cycle), abs=1e-12)


def test_a_missing_category_takes_the_mean_over_pos_ref():
    schedule = [{"input": 0, "half": 0, "pos_ref": pos_ref, "bit_t": 0, "state": 0, "first": first}
                for pos_ref, first in ((1, True), (1, False), (1, False), (0, False))]
    schedule += [{"input": 0, "half": 0, "pos_ref": 1, "bit_t": 1, "state": 1, "first": False}]
    settled = [(0.5, 0.555), (0.555, 0.5)] + [(0.5, 0.555)] * 16
    values = {1: 3e-4, 0: 1e-4}
    reads = synthetic_run(schedule, settled, lambda role, phase, cycle: values[cycle["pos_ref"]])
    errors, fallbacks = blocks.settling_errors(schedule, reads, settled, 1)
    assert errors[("lo", "phi1", 1, 0, 0)] == pytest.approx(3e-4)
    assert errors[("lo", "phi1", 0, 0, 0)] == pytest.approx(1e-4)
    assert errors[("lo", "phi1", 0, 1, 0)] == pytest.approx(3e-4)
    assert "lo_phi1_01_0" in fallbacks and "hi_phi2_01_0" in fallbacks
    assert "lo_phi1_00_0" not in fallbacks


def test_a_run_without_one_bit_t_fails():
    schedule = [{"input": 0, "half": 0, "pos_ref": 1, "bit_t": 0, "state": 0, "first": False}]
    settled = [(0.5, 0.555)] * 18
    reads = synthetic_run(schedule, settled, lambda role, phase, cycle: 0.0)
    with pytest.raises(blocks.BlockError, match="bit_t = 1"):
        blocks.settling_errors(schedule, reads, settled, 1)


def test_select_waves_follow_the_slots():
    schedule = [{"input": 0, "half": 0, "pos_ref": 1, "bit_t": 0, "state": 0, "first": True},
                {"input": 0, "half": 0, "pos_ref": 0, "bit_t": 1, "state": 1, "first": False}]
    waves = blocks.select_waves(schedule, 1.2)
    print(waves["sel_da"])
    lead = blocks.LEAD
    # C_S2 on diode A (low) through phi1 of the first cycle, on A (now high, swapped) in phi2 of the second
    assert waves["sel_da"].split()[:6] == ["0", "0", f"{lead:.10g}", "0", f"{lead + 1e-9:.10g}", "1.2"]
    assert f"{lead + 1e-6:.10g} 1.2 {lead + 1e-6 + 1e-9:.10g} 0" in waves["sel_da"]
    # unit 0 leaves diode A at the end of the first phi2, when DEM steps to the swapped state
    assert waves["to_a0"] == f"0 1.2 {lead + 3e-6:.10g} 1.2 {lead + 3e-6 + 1e-9:.10g} 0"


@pytest.mark.parametrize("order", [1, -1])
def test_threshold_of_a_staircase(order):
    levels = list(np.arange(-5, 6) * 1e-3)[::order]
    decisions = [int(level > 1.2e-3) for level in levels]
    assert blocks.threshold(levels, decisions) == pytest.approx(1.5e-3)
    with pytest.raises(blocks.BlockError, match="2 times"):
        blocks.threshold(levels, [0, 1, 0] + [0] * 8)
    with pytest.raises(blocks.BlockError, match="0 times"):
        blocks.threshold(levels, [1] * 11)


def test_sampled_noise_of_white_noise():
    # a band well above 1 / interval weighs the power by 2 on average
    frequency = np.linspace(0, 1e9, 2000001)
    density = np.full_like(frequency, 10e-9)
    value = blocks.sampled_noise(frequency, density, 2e-6)
    assert value == pytest.approx(10e-9 * math.sqrt(2 * 1e9), rel=1e-3)
    # noise far below 1 / interval is removed
    slow = blocks.sampled_noise(np.linspace(0, 1e3, 1001), np.full(1001, 1e-6), 2e-6)
    assert slow < 1e-6 * math.sqrt(1e3) * 0.02
    with pytest.raises(blocks.BlockError):
        blocks.sampled_noise([1.0, 0.5], [1e-9, 1e-9], 2e-6)


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "noise.txt"
    with pytest.raises(blocks.BlockError, match="no noise spectrum"):
        blocks.read_spectrum(path)
    path.write_text("1e3 1e-7\n2e3 nan\n" * 6)
    with pytest.raises(blocks.BlockError):
        blocks.read_spectrum(path)


def test_inputs_scale_with_the_copper():
    assert blocks.settle_inputs(27) == pytest.approx([-9.36e-3, 0, 9.36e-3])
    assert blocks.settle_inputs(125)[2] == pytest.approx(9.36e-3 * (1 + 3.9e-3 * 98))


def test_worst_single_error_takes_the_role_of_each_state():
    schedule = blocks.settle_schedule([0.5], 0.0, cycles=4)
    settled = [(0.5, 0.555) if state % 2 == 0 else (0.555, 0.5) for state in range(18)]

    def error(role, phase, cycle):
        return {"lo": -3e-4, "hi": 1e-5}[role] * (1 + cycle["state"] % 2)

    worst = blocks.worst_single(schedule, synthetic_run(schedule, settled, error), settled)
    swapped = any(cycle["state"] % 2 for cycle in schedule if not cycle["first"])
    assert worst[("lo", "phi2")] == pytest.approx(6e-4 if swapped else 3e-4)
    assert worst[("hi", "phi1")] == pytest.approx(2e-5 if swapped else 1e-5)
