import re

import numpy as np
import pytest

from alster import pwl
from alster.prbs import prbs7, prbs7_symbols

PS = 1e-12


def parse(text):
    match = re.fullmatch(r"pwl\(([^)]*)\)", text)
    assert match, text
    numbers = [float(token) for token in match.group(1).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def at(text, t):
    times, values = parse(text)
    return float(np.interp(t, times, values))


def differential(p, n, t):
    return at(p, t) - at(n, t)


def test_edge_definition():
    assert pwl.UI == pytest.approx(62.5 * PS)
    assert pwl.RAMP == pytest.approx(25 * PS)
    times, values = pwl.waveform([-3, 3], t0=100 * PS)
    start = 100 * PS + pwl.UI
    t = np.linspace(start, start + pwl.UI, 62501)
    v = np.interp(t, times, values)
    low, high = values[2], values[-1]
    t20 = t[np.argmax(v >= low + 0.2 * (high - low))]
    t80 = t[np.argmax(v >= low + 0.8 * (high - low))]
    assert t80 - t20 == pytest.approx(15 * PS, abs=0.01 * PS)
    assert t20 - start == pytest.approx(5 * PS, abs=0.01 * PS)


def test_symbol_ramps_start_at_t0_plus_k_ui():
    levels = [3, -1, 1, -3, -3, 3]
    t0 = 200 * PS
    p, n = pwl.sources(levels, t0=t0)
    previous = 0.0
    for k, level in enumerate(levels):
        start = t0 + k * pwl.UI
        volts = 0.8 * level / 3
        middle = (previous + volts) / 2
        assert differential(p, n, start) == pytest.approx(previous, abs=1e-8)
        assert differential(p, n, start + 12.5 * PS) == pytest.approx(middle, abs=1e-8)
        assert differential(p, n, start + 25 * PS) == pytest.approx(volts, abs=1e-8)
        assert differential(p, n, start + pwl.UI - 0.1 * PS) == pytest.approx(volts, abs=1e-8)
        previous = volts
    assert at(p, t0 - 1 * PS) == 0 and at(n, t0 - 1 * PS) == 0


def test_levels_give_800_mvppd_into_matched_load():
    p, n = pwl.sources([3, 1, -1, -3], t0=100 * PS, vcm=0.6)
    middles = [100 * PS + (k + 0.75) * pwl.UI for k in range(4)]
    sides = [(at(p, t), at(n, t)) for t in middles]
    inner = 0.4 / 3
    assert [vp for vp, _ in sides] == pytest.approx([1.0, 0.6 + inner, 0.6 - inner, 0.2], abs=1e-8)
    assert [vn for _, vn in sides] == pytest.approx([0.2, 0.6 - inner, 0.6 + inner, 1.0], abs=1e-8)
    # 50 ohm a side into 100 ohm differential halves the open-circuit voltage
    load = [(vp - vn) / 2 for vp, vn in sides]
    assert max(load) - min(load) == pytest.approx(0.8)
    assert load[0] > load[1] > load[2] > load[3]


def test_pwl_text_round_trip():
    times, values = pwl.waveform([1, -3], t0=150 * PS)
    text = pwl.pwl_text(times, values)
    assert text.startswith("pwl(0 0 ")
    t, v = parse(text)
    assert np.allclose(t, times, rtol=0, atol=1e-18) and np.allclose(v, values, atol=1e-9)
    assert np.all(np.diff(t) > 0)


def test_prbs7_stimulus_is_deterministic():
    first = pwl.prbs7_stimulus(127)
    again = pwl.prbs7_stimulus(127)
    assert first == again
    assert list(first.symbols) == prbs7_symbols(127)
    assert list(first.bits) == prbs7(254)
    assert first.t0 == pwl.T0
    assert pwl.prbs7_stimulus(127, seed=0x35).pwl_p != first.pwl_p
    last = pwl.T0 + 126 * pwl.UI + pwl.RAMP
    expected = 0.8 * first.symbols[-1] / 3
    assert differential(first.pwl_p, first.pwl_n, last) == pytest.approx(expected)


@pytest.mark.parametrize("kwargs", [
    {"levels": [4]}, {"levels": []}, {"levels": [1], "t0": 0.0},
    {"levels": [1], "ramp": 62.5 * PS}, {"levels": [1], "ramp": 0.0},
])
def test_bad_arguments(kwargs):
    with pytest.raises(ValueError):
        pwl.waveform(**kwargs)
