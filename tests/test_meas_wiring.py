import pytest

from meas import wiring

NETLIST = """* two cells
.subckt other A B
C0 x y 9f
.ends other
.subckt comparator VDD VSS VA VB
C0 x VSS 2f
C1 x y 0.5f
C2 y VSS 1.5f
+
C3 VDD x 1e-15
.ends comparator
"""


def test_every_capacitor_on_a_net_counts_once_each_side():
    totals = wiring.net_capacitance(NETLIST, "comparator", ["x", "y"])
    assert totals["x"] == pytest.approx(3.5e-15)
    assert totals["y"] == pytest.approx(2.0e-15)


def test_nets_in_both_orders_keep_their_own_totals():
    forward = wiring.net_capacitance(NETLIST, "comparator", ["x", "y"])
    backward = wiring.net_capacitance(NETLIST, "comparator", ["y", "x"])
    assert forward == backward
    assert forward["x"] - forward["y"] == pytest.approx(1.5e-15)


def test_another_subcircuit_is_left_out():
    assert wiring.net_capacitance(NETLIST, "other", ["x"])["x"] == pytest.approx(9e-15)


def test_schematic_without_wiring_fails():
    with pytest.raises(ValueError, match="no capacitor on oa"):
        wiring.net_capacitance(NETLIST, "comparator", ["x", "oa"])


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        wiring.net_capacitance(NETLIST, "peakdet", ["x"])


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="not a number"):
        wiring.net_capacitance(NETLIST.replace("0.5f", "0.5q"), "comparator", ["x"])
