"""Tests of the opened auto-zero loop netlist"""

import pytest

from lector_rail import stability

NETLIST = """* cells
.subckt lr_tgate a b en enb vdd vss mult=1
XN a en b vss sg13_lv_nmos w=0.5u l=0.13u
.ends lr_tgate
.subckt lr_amp vdd vss vbp vbn vsum in out az azb nb=2
XMN nsource ngate vss vss sg13_lv_nmos w=4u l=1u m={nb}
XMP psource pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m={nb}
XCP pgate in cap_cmim w=10u l=10u
XSP pgate shift az azb vdd vss lr_tgate mult=2
.ends lr_amp
"""


def test_gate_moves_to_its_own_port():
    print("checking that only the input device leaves pgate")
    text = stability.open_loop(NETLIST)
    lines = text.splitlines()
    assert lines[0] == ".subckt lr_amp_open vdd vss vbp vbn vsum in out az azb pgate pgate_amp nb=2"
    assert "XMP psource pgate_amp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m={nb}" in lines
    assert "XMPLOAD pload pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m={nb}" in lines
    assert "ELOAD pload 0 psource 0 1" in lines
    assert "XCP pgate in cap_cmim w=10u l=10u" in lines
    assert "XSP pgate shift az azb vdd vss lr_tgate mult=2" in lines
    assert lines[-1] == ".ends lr_amp_open"
    assert "lr_tgate" not in lines[0]


def test_other_cells_are_left_out():
    print("checking that the copy holds lr_amp alone")
    assert "XN a en b" not in stability.open_loop(NETLIST)


@pytest.mark.parametrize("broken, case", [
    (NETLIST.replace("lr_amp", "lr_other"), "a netlist without lr_amp"),
    (NETLIST.replace("XMP psource", "XMQ psource"), "an amplifier without its input device"),
    (NETLIST.replace("XMP psource pgate", "XMP psource ngate"), "an input device whose gate is not pgate"),
    (NETLIST.replace(".ends lr_amp\n", ""), "an amplifier without .ends"),
])
def test_broken_netlist_fails(broken, case):
    print(f"checking {case}")
    with pytest.raises(ValueError):
        stability.open_loop(broken)


def test_figures_are_read_in_both_orders():
    print("checking two printed figures in either order")
    names = ("a_deg", "b_mhz")
    assert stability.figures("a_deg = 61.5\nb_mhz = 2.25\n", names) == {"a_deg": 61.5, "b_mhz": 2.25}
    assert stability.figures("b_mhz = 2.25\nnoise\na_deg = -3e1\n", names) == {"a_deg": -30.0, "b_mhz": 2.25}


def test_missing_figure_fails():
    print("checking a run that printed one of two figures")
    with pytest.raises(ValueError):
        stability.figures("a_deg = 61.5\n", ("a_deg", "b_mhz"))


def test_garbled_figure_fails():
    print("checking a figure that is not a number")
    with pytest.raises(ValueError):
        stability.figures("a_deg = nan\nb_mhz = 2\n", ("a_deg", "b_mhz"))
