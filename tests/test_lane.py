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


# FOLLOWED LEVELS

def test_follow_samples_on_its_grid_and_holds():
    time = np.linspace(0, 4e-9, 401)
    points = lane.follow(time, 0.5 * time / 1e-9, until=2e-9, grid=0.5e-9)
    assert [t for t, _ in points] == pytest.approx([0, 0.5e-9, 1e-9, 1.5e-9, 2e-9])
    assert [v for _, v in points] == pytest.approx([0, 0.25, 0.5, 0.75, 1.0])


def test_follow_fails_short_of_its_window():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(lane.LaneError):
        lane.follow(time, time, until=2e-9)


@pytest.mark.parametrize("time, volts", [([0.0, 1e-9, 2e-9], [0.0, np.nan, 1.0]), ([0.0, 2e-9, 1e-9], [0.0, 1.0, 2.0])])
def test_follow_fails_on_a_garbled_waveform(time, volts):
    with pytest.raises(lane.LaneError):
        lane.follow(np.array(time), np.array(volts), until=1e-9, grid=0.5e-9)


def test_clock_mean_follows_the_tap():
    tap = [(t * 1e-9, 1.5 * min(t / 4, 1)) for t in range(0, 11)]
    text = lane.clock_sources(tap, start=6e-9)
    level, toggle = [line for line in text.splitlines() if line.startswith("vck0")]
    values = [float(word) for word in level.split("(")[1].rstrip(")").split()]
    times, volts = values[0::2], values[1::2]
    low, high = [float(word) for word in toggle.split("(")[1].split()[:2]]
    # before the first edge the source rests on its low level, which must sit on the tap
    assert np.interp(2e-9, times, volts) + low == pytest.approx(0.75)
    # once toggling, the mean of the two levels sits on the tap
    assert np.interp(9e-9, times, volts) + (low + high) / 2 == pytest.approx(1.5)
    assert high - low == pytest.approx(lane.CLOCK_SWING)


def test_ramp_holds_before_it_rises():
    assert lane.ramp("vcc", "vcc", "0", (0.5e-9, 1.5e-9), 2.5) == "vvcc vcc 0 pwl(0 0 5.0000e-10 0 1.5000e-09 2.5)"
    assert lane.ramp("vdd", "vdd", "0", (0.0, 0.5e-9), 1.2) == "vvdd vdd 0 pwl(0 0 5.0000e-10 1.2)"


# CLOCK AND DECISIONS

def test_swing_of_a_sine_in_its_window():
    time = np.linspace(0, 2e-9, 2001)
    volts = 0.3 * np.sin(2 * np.pi * 8e9 * time) * (time > 1e-9)
    assert lane.swing(time, volts, 1e-9, 2e-9) == pytest.approx(0.6, rel=1e-2)
    assert lane.swing(time, volts, 0, 0.9e-9) == pytest.approx(0.0)


def test_swing_fails_without_samples():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(lane.LaneError):
        lane.swing(time, time, 2e-9, 3e-9)


def test_ones_share_of_a_duty_cycle():
    time = np.linspace(0, 10e-9, 10001)
    volts = np.where((time % 1e-9) < 0.25e-9, 0.2, -0.2)
    assert lane.ones_share(time, volts, 0, 10e-9) == pytest.approx(0.25, abs=0.01)
    assert lane.ones_share(time, -volts, 0, 10e-9) == pytest.approx(0.75, abs=0.01)


def test_ones_share_fails_on_a_garbled_waveform():
    time = np.linspace(0, 1e-9, 11)
    volts = np.full(11, np.nan)
    with pytest.raises(lane.LaneError):
        lane.ones_share(time, volts, 0, 1e-9)


def test_dead_slicers_are_named():
    good = {"a1": 0.74, "a2": 0.5, "a3": 0.26, "ae": 0.13, "b1": 0.8, "b2": 0.55, "b3": 0.3, "be": 0.1}
    assert lane.dead_slicers(good) == []
    # every threshold of bank A at zero: its slicers decide alike
    dead = good | {"a1": 0.5, "a3": 0.5, "ae": 0.5}
    assert lane.dead_slicers(dead) == ["a1", "a3", "ae"]
    # a negative threshold that came out positive puts t1 on t3's share
    signed = good | {"b1": 0.3}
    assert lane.dead_slicers(signed) == ["b1"]


def test_error_slicer_near_t3_is_not_dead():
    # ff_cold, tt codes: the error slicer on the outer level fires almost as often as t3
    shares = {"a1": 0.82, "a2": 0.63, "a3": 0.17, "ae": 0.12, "b1": 0.80, "b2": 0.58, "b3": 0.24, "be": 0.21}
    assert lane.dead_slicers(shares) == []
    # a wrongly signed error threshold puts it above t2, a dead one on t2
    assert lane.dead_slicers(shares | {"ae": 0.9}) == ["ae"]
    assert lane.dead_slicers(shares | {"be": 0.55}) == ["be"]


def test_dead_slicers_see_swapped_outer_slicers():
    good = {"a1": 0.74, "a2": 0.5, "a3": 0.26, "ae": 0.13, "b1": 0.8, "b2": 0.55, "b3": 0.3, "be": 0.1}
    swapped = good | {"a1": 0.26, "a3": 0.74}
    assert lane.dead_slicers(swapped) == ["a1", "a3"]


def test_phase_delay_puts_each_crossing_on_its_phase():
    assert lane.phase_delay(0) == pytest.approx(lane.CLOCK_PERIOD - lane.CLOCK_EDGE / 2)
    assert lane.phase_delay(90) == pytest.approx(lane.CLOCK_PERIOD / 4 - lane.CLOCK_EDGE / 2)
    assert lane.phase_delay(270) - lane.phase_delay(90) == pytest.approx(lane.CLOCK_PERIOD / 2)


# 1:8 POWER

def test_demultiplexer_power_in_watts():
    assert lane.demultiplexer_power("power_mw = 12.8\nwindow_ns = 8\n") == pytest.approx(12.8e-3)


def test_demultiplexer_power_fails_without_its_figure():
    with pytest.raises(lane.LaneError):
        lane.demultiplexer_power("window_ns = 8\n")


# CODE PINS

def test_code_pins_raise_the_threshold_with_the_sign_pin_high():
    found = lane.codes("tt")
    found = dict(found, threshold=dict(found["threshold"], a1=43, b1=-43, a2=0),
                 offset=dict(found["offset"], a1=10, b1=-10, a2=0))
    pins = lane.code_pins(found)
    assert (pins["a1_ths"], pins["a1_ofs"], pins["b1_ths"], pins["b1_ofs"]) == (1, 1, 0, 0)
    assert [pins[f"a1_th{n}"] for n in range(7)] == [1, 1, 0, 1, 0, 1, 0]
    assert [pins[f"b1_of{n}"] for n in range(6)] == [0, 1, 0, 1, 0, 0]
    assert pins["a2_ths"] == 0 and not any(pins[f"a2_th{n}"] for n in range(7))


def test_code_pins_fail_beyond_the_dac_range():
    found = lane.codes("tt")
    with pytest.raises(lane.LaneError):
        lane.code_pins(dict(found, threshold=dict(found["threshold"], a3=128)))
    with pytest.raises(lane.LaneError):
        lane.code_pins(dict(found, offset=dict(found["offset"], be=-64)))


# LANE AT THE TOP LEVEL

def test_inline_lane_ties_code_pins_and_ground():
    pins = lane.code_pins(lane.codes("tt"))
    body = lane.inline_lane(pins)
    assert ".subckt" not in body.lower() and ".ends" not in body.lower()
    words = body.split()
    assert "vss" not in words
    assert not any(name in words for name in pins)
    assert "Xctle1" in words and "Xbe" in words


def test_inline_lane_keeps_only_the_named_blocks():
    body = lane.inline_lane(lane.code_pins(lane.codes("tt")), keep=("Xbias", "Xqbuf"))
    heads = {line.split()[0] for line in body.splitlines() if not line.startswith("+")}
    assert heads == {"Xbias", "Xqbuf"}
    with pytest.raises(lane.LaneError):
        lane.inline_lane(lane.code_pins(lane.codes("tt")), keep=("Xbias", "Xnothing"))


def test_dead_slicers_fail_on_a_missing_slicer():
    with pytest.raises(KeyError):
        lane.dead_slicers({"a1": 0.75, "a2": 0.5, "a3": 0.25})


def phase_figures(e0=None, e1=None, hits=3):
    figures = {}
    for name, phase in (("e0", e0), ("e1", e1)):
        figures[f"{name}_designed_phase"] = lane.ERROR_PHASE["transistor"][name]
        figures[f"{name}_ones_on_top"] = hits
        figures[f"{name}_stray_ones"] = 0
        if phase is not None:
            figures[f"{name}_symbol_phase"] = phase
    return figures


def test_error_streams_on_their_designed_phases_pass():
    assert lane.phase_failures(phase_figures(5, 4)) == []


def test_error_streams_on_swapped_phases_fail():
    failures = lane.phase_failures(phase_figures(4, 5))
    assert len(failures) == 2
    assert "e0 lands on symbol phase 4, designed 5" in failures[0]


def test_error_stream_without_a_phase_fails():
    failures = lane.phase_failures(phase_figures(5, None, hits=0))
    assert failures == ["e1's symbol phase is not found: no one on a +3 symbol at any phase (0 ones elsewhere)"]


def test_codes_of_a_missing_corner_fail():
    with pytest.raises(lane.LaneError):
        lane.codes("nokit_corner")


# THRESHOLD CURRENTS

def settling_current(final, error, settle_at, time):
    """A current that sits at final * (1 + error) until settle_at and at final after it."""
    return np.where(time < settle_at, final * (1 + error), final)


def test_threshold_errors_of_known_currents():
    time = np.linspace(0, 20e-9, 20001)
    currents = {
        "a1": settling_current(-200e-6, 0.05, 14e-9, time),
        "a2": np.zeros_like(time),
        "a3": settling_current(300e-6, -0.02, 14e-9, time),
    }
    codes = {"a1": -38, "a2": 0, "a3": 38}
    errors = lane.threshold_errors(time, currents, codes, 12e-9, 20e-9)
    assert set(errors) == {"a1", "a3"}
    assert errors["a1"] == pytest.approx(5.0, abs=0.01)
    assert errors["a3"] == pytest.approx(-2.0, abs=0.01)
    later = lane.threshold_errors(time, currents, codes, 14e-9, 20e-9)
    assert later["a1"] == pytest.approx(0.0, abs=1e-9)
    halfway = lane.threshold_errors(time, currents, codes, 13.5e-9, 20e-9)
    assert halfway["a3"] == pytest.approx(-1.0, abs=0.01)


def test_threshold_errors_fail_on_a_dead_or_garbled_current():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(lane.LaneError):
        lane.threshold_errors(time, {"a1": np.zeros_like(time)}, {"a1": 38}, 12e-9, 20e-9)
    garbled = np.full_like(time, 1e-4)
    garbled[1950] = np.nan
    with pytest.raises(lane.LaneError):
        lane.threshold_errors(time, {"a1": garbled}, {"a1": 38}, 12e-9, 20e-9)
    with pytest.raises(lane.LaneError):
        lane.threshold_errors(time, {"a1": garbled}, {"a1": 0}, 12e-9, 20e-9)
