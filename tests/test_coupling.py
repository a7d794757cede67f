"""Tests of the layout coupling figures."""

import os

import pytest

from lector_rail import coupling

CASE = os.path.join(os.path.dirname(__file__), "cases", "frontend_coupling.spice")


def read_case():
    with open(CASE) as handle:
        return coupling.read_couplings(handle)


def figures(rows):
    return {row[0]: row[1] for row in rows}


def test_known_snippet_reads_its_couplings():
    couplings, nets = read_case()
    values = figures(coupling.judge(couplings, nets))
    # two capacitors between out and pgate, written in both orders, add up
    assert values["out_to_pgate"] == pytest.approx(0.4)
    assert values["out_to_ngate"] == 0.0
    assert values["clock_to_nref"] == pytest.approx(0.12)
    assert values["clock_to_pgate"] == pytest.approx(0.025)
    assert values["sel_p_sel_n_to_pgate"] == pytest.approx(0.015)
    assert values["sel_da_sel_db_to_sum"] == pytest.approx(0.05)


def test_over_budget_figures_fail_the_script(capsys):
    assert coupling.main([CASE]) == 1
    printed = capsys.readouterr().out
    assert "clock_to_nref_ff = 0.1200  budget 0.1  over (hold)" in printed
    assert "coupling_over_budget = 1" in printed


def test_pairs_read_the_same_in_both_orders():
    couplings, nets = read_case()
    gate = coupling.STORED_GATES["pgate"]
    swapped = dict(couplings)
    swapped[frozenset(("sel_p", gate))] = couplings[frozenset(("sel_n", gate))]
    swapped[frozenset(("sel_n", gate))] = couplings[frozenset(("sel_p", gate))]
    first = figures(coupling.judge(couplings, nets))["sel_p_sel_n_to_pgate"]
    second = figures(coupling.judge(swapped, nets))["sel_p_sel_n_to_pgate"]
    assert first == pytest.approx(0.015)
    assert second == pytest.approx(first)


def test_worst_clock_is_found_in_either_order():
    gate = coupling.STORED_GATES["ngate"]
    nets = set(coupling.CLOCKS) | set(coupling.STORED_GATES.values()) | {"sum", "out"}
    for high, low in (("hold", "rst"), ("rst", "hold")):
        couplings = {frozenset((high, gate)): 0.3e-15, frozenset((low, gate)): 0.2e-15}
        rows = coupling.judge(couplings, nets)
        row = next(row for row in rows if row[0] == "clock_to_ngate")
        assert row[1] == pytest.approx(0.3)
        assert row[3] == high


def test_missing_net_fails():
    with open(CASE) as handle:
        lines = [line for line in handle if "xint_xamp_nref" not in line]
    couplings, nets = coupling.read_couplings(lines)
    with pytest.raises(ValueError, match="xint_xamp_nref"):
        coupling.judge(couplings, nets)


def test_garbled_capacitor_fails():
    with pytest.raises(ValueError):
        coupling.read_couplings([".subckt lr_frontend out\n", "Cw0 out xint_xamp_pgate lots\n"])


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        coupling.main([os.path.join(os.path.dirname(CASE), "no_such_netlist.spice")])
