import numpy as np
import pytest

from alster import lane, spice

VCC = 2.5
VDD = 1.2


def supplies(vcc_amps, vdd_amps, stop=10e-9, points=1001):
    time = np.linspace(0, stop, points)
    # ngspice reports the current into the source's positive node, negative while it delivers
    return {"time": time, "i(vcc)": -np.asarray(vcc_amps) * np.ones(points), "i(vdd)": -np.asarray(vdd_amps) * np.ones(points)}


# SUPPLY POWER

def test_power_of_steady_currents():
    data = supplies(0.1, 0.01)
    assert lane.power(data, VCC, VDD, start=2e-9) == pytest.approx(0.1 * VCC + 0.01 * VDD, rel=1e-9)


def test_power_counts_only_the_window():
    data = supplies(0.1, 0.0)
    data["i(vcc)"][data["time"] < 5e-9] = -1.0
    assert lane.power(data, VCC, VDD, start=5e-9) == pytest.approx(0.25, rel=1e-3)


def test_power_keeps_its_sign_for_each_supply():
    drawn = lane.power(supplies(0.1, 0.02), VCC, VDD, start=0.0)
    returned = lane.power(supplies(0.1, -0.02), VCC, VDD, start=0.0)
    assert drawn - returned == pytest.approx(2 * 0.02 * VDD, rel=1e-9)


def test_power_fails_without_samples_after_settling():
    with pytest.raises(lane.LaneError):
        lane.power(supplies(0.1, 0.01, stop=1e-9), VCC, VDD, start=2e-9)


def test_energy_per_bit_of_320_mw():
    assert 1e12 * 0.32 / lane.BIT_RATE == pytest.approx(10.0)


# INITIAL CONDITIONS

def test_initial_conditions_read_every_node(tmp_path):
    path = tmp_path / "start.txt"
    path.write_text("* Intermediate Transient Solution\n.ic v(vcc) = 2.5\n.ic v(xa1.pap) = 2.41\n")
    assert lane.initial_conditions(path) == [".ic v(vcc)=2.5", ".ic v(xa1.pap)=2.41"]


@pytest.mark.parametrize("text", [".ic v(vcc) = nan\n", ".ic v(vcc)\n", "* only a title\n"])
def test_initial_conditions_fail_on_garbled_files(tmp_path, text):
    path = tmp_path / "start.txt"
    path.write_text(text)
    with pytest.raises(lane.LaneError):
        lane.initial_conditions(path)


def test_initial_conditions_fail_on_a_missing_file(tmp_path):
    with pytest.raises(lane.LaneError):
        lane.initial_conditions(tmp_path / "start.txt")


# 1:8 POWER

def test_demultiplexer_power_in_watts():
    assert lane.demultiplexer_power("power_mw = 12.8\nwindow_ns = 8\n") == pytest.approx(12.8e-3)


def test_demultiplexer_power_fails_without_its_figure():
    with pytest.raises(lane.LaneError):
        lane.demultiplexer_power("window_ns = 8\n")


# LANE AT THE TOP LEVEL

def test_inline_lane_ties_code_pins_and_ground():
    pins = lane.code_pins(lane.codes("tt"))
    body = lane.inline_lane(pins)
    assert ".subckt" not in body.lower() and ".ends" not in body.lower()
    words = body.split()
    assert "vss" not in words
    assert not any(name in words for name in pins)
    assert "Xctle1" in words and "Xbe" in words
