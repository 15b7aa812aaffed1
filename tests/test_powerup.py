import numpy as np
import pytest

from alster import lane, powerup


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
