from pathlib import Path

import pytest

from alster import netlist

CASES = Path(__file__).parent / "cases"
TOP = "Xs1 a b c d vbn vcc 0 stage units=3\nXs2 c d\n+ e f vbn vcc 0 stage\n"


def test_devices_map_ports_and_local_nets():
    found = dict(netlist.devices((CASES / "netlist_two_levels.spice").read_text(), TOP, "npn13G2"))
    assert len(found) == 6
    assert found["xs1.xp.xqa"] == ["d", "a", "xs1.t", None]
    assert found["xs2.xp.xqb"] == ["e", "d", "xs2.t", None]
    assert found["xs2.xqt"] == ["xs2.t", "vbn", None, None]


def test_devices_fail_on_a_wrong_port_count():
    with pytest.raises(netlist.NetlistError):
        netlist.devices((CASES / "netlist_two_levels.spice").read_text(), "Xs1 a b c d vbn 0 stage\n", "npn13g2")


def test_devices_fail_on_an_open_subcircuit():
    with pytest.raises(netlist.NetlistError):
        netlist.devices(".subckt pair a b\nXQ a b 0 0 npn13G2\n", "Xp a b pair\n", "npn13g2")


def test_vce_lines_read_ground_as_zero():
    lines = netlist.vce_lines([("xq1", ["c1", "b1", "e1", None]), ("xq2", ["c2", "b2", None, None])], 3e-8)
    assert lines[0] == "let vce0 = vecmax((v(c1) - v(e1)) * (time ge 3.0000e-08))"
    assert lines[2] == "let vce1 = vecmax(v(c2) * (time ge 3.0000e-08))"
    assert lines[3] == 'echo "vce xq2 $&vce1"'


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_vce_picks_the_worst_in_either_order(order):
    readings = ["vce xa.xq1 1.45", "vce xb.xq2 1.62"]
    log = "ngspice\n" + "\n".join(readings[n] for n in order) + "\ndone\n"
    assert netlist.largest_vce(log, 2) == (pytest.approx(1.62), "xb.xq2")


def test_largest_vce_fails_on_a_missing_reading():
    with pytest.raises(netlist.NetlistError):
        netlist.largest_vce("vce xa.xq1 1.45\n", 2)


def test_largest_vce_fails_on_a_garbled_reading():
    with pytest.raises(netlist.NetlistError):
        netlist.largest_vce("vce xa.xq1 1.45\nvce xb.xq2 nan\n", 2)
