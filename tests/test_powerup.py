import numpy as np
import pytest

from alster import lane, netlist, powerup


def helper_data(vcc=2.5, collector=2.0, vbn=1.0, probe=1.0, points=11):
    time = np.linspace(0, 10e-9, points)
    return {
        "time": time,
        "v(vcc)": np.full(points, vcc),
        "v(xbias.cbh)": np.full(points, collector),
        "v(vbn)": np.full(points, vbn),
        "v(probe)": np.full(points, probe),
    }


def test_helper_current_and_power_of_a_known_drop():
    peak, watts, final = powerup.helper(helper_data())
    # 0.5 V over the 1 kohm that the 1 mA probe reads, at 1 V Vce
    assert peak == pytest.approx(0.5e-3)
    assert watts == pytest.approx(0.5e-3)
    assert final == pytest.approx(0.5e-3)


def test_helper_peak_is_the_largest_current():
    data = helper_data()
    data["v(xbias.cbh)"][4] = 1.5
    peak, watts, final = powerup.helper(data)
    assert peak == pytest.approx(1.0e-3)
    assert watts == pytest.approx(0.5e-3)
    assert final == pytest.approx(0.5e-3)


def test_helper_current_keeps_its_sign():
    peak, _, _ = powerup.helper(helper_data(collector=2.6))
    assert peak == pytest.approx(-0.1e-3)


def test_helper_fails_without_a_probe_resistance():
    with pytest.raises(lane.LaneError):
        powerup.helper(helper_data(probe=0.0))


def block_data(currents, points=11):
    time = np.linspace(0, 10e-9, points)
    data = {"time": time}
    for name, amps in currents.items():
        data[f"i(vsup_{name})"] = np.asarray(amps, dtype=float) * np.ones(points)
    return data


@pytest.mark.parametrize("names", [["xa", "xb", "xc"], ["xc", "xb", "xa"]])
def test_block_currents_name_only_those_over_100_ua(names):
    data = block_data({"xa": 150e-6, "xb": 20e-6, "xc": -300e-6})
    found = powerup.block_currents(data, names, start=0.0)
    assert sorted(found) == ["xa", "xc"]
    assert found["xa"] == (pytest.approx(150e-6), pytest.approx(150e-6))
    assert found["xc"][0] == pytest.approx(-300e-6)


def test_block_currents_count_only_the_window():
    data = block_data({"xa": 20e-6})
    data["i(vsup_xa)"][:5] = 1e-3
    assert powerup.block_currents(data, ["xa"], start=6e-9) == {}
    assert powerup.block_currents(data, ["xa"], start=0.0)["xa"][0] == pytest.approx(1e-3)


def test_block_currents_fail_on_a_missing_block():
    with pytest.raises(lane.LaneError):
        powerup.block_currents(block_data({"xa": 0.0}), ["xa", "xb"], start=0.0)


def test_split_vdd_gives_each_block_its_own_source():
    body, names = powerup.split_vdd("* comment\nXa in out vdd 0 cell\n+ vdd vcc\nXb in vcc 0 other\nXc vdd x cell")
    assert names == ["xa", "xc"]
    assert "Xa in out vdd_xa 0 cell" in body
    assert "+ vdd_xa vcc" in body
    assert "Xb in vcc 0 other" in body
    assert "vsup_xa vdd vdd_xa 0" in body and "vsup_xc vdd vdd_xc 0" in body


# VCE READINGS

LOG = """ngspice banner
vce xa.xq1 1.2 1.1e-08
vce xb.xq2 1.75 9.5e-09
vce xq3 1.61 1.2e-08
done
"""


def test_readings_sort_the_largest_first_with_their_times():
    found = powerup.readings(LOG, 3)
    assert [name for _, _, name in found] == ["xb.xq2", "xq3", "xa.xq1"]
    assert found[0][:2] == (pytest.approx(1.75), pytest.approx(9.5e-9))


def test_readings_in_either_order_give_the_same_worst():
    lines = LOG.splitlines()
    flipped = "\n".join([lines[0]] + lines[1:4][::-1] + lines[4:]) + "\n"
    assert powerup.readings(flipped, 3)[0] == powerup.readings(LOG, 3)[0]


def test_over_names_only_those_above_the_limit():
    found = powerup.readings(LOG, 3)
    assert [name for _, _, name in powerup.over(found)] == ["xb.xq2", "xq3"]
    assert powerup.over(found, limit=1.8) == []


def test_readings_fail_on_a_missing_device():
    with pytest.raises(netlist.NetlistError):
        powerup.readings(LOG, 4)


@pytest.mark.parametrize("bad", ["vce xq4 nan 1e-9", "vce xq4 1.2 later"])
def test_readings_fail_on_a_garbled_value(bad):
    with pytest.raises(netlist.NetlistError):
        powerup.readings(LOG + bad + "\n", 4)


def test_vce_lines_read_a_grounded_emitter_and_skip_a_grounded_collector():
    lines = powerup.vce_lines([("xq1", ["c1", "b1", None]), ("xq2", [None, "b2", "e2"]), ("xq3", ["c3", "b3", "e3"])], 1e-9)
    text = "\n".join(lines)
    assert "let vce = v(c1) * (time ge 1.0000e-09)" in text
    assert "(v(c3) - v(e3))" in text
    assert "xq2" not in text
    assert text.count("echo") == 2


# CASES

def test_reference_off_case_keeps_the_source_at_zero():
    values = {"vcc": 2.5, "vdd": 1.2, "name": "tt"}
    on = "\n".join(powerup.supplies(values, 1.2))
    off = "\n".join(powerup.supplies(values, 1.2, reference=False))
    assert "0.0001" in on.splitlines()[2]
    assert off.splitlines()[2].endswith(" 0)")


def test_cases_take_the_corner_vdd_only_where_none_is_given():
    values = {"vcc": 2.625, "vdd": 1.26}
    assert powerup.case_supply(values, "vdd0") == (0.0, True)
    assert powerup.case_supply(values, "refoff") == (1.26, False)
