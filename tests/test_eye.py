import numpy as np
import pytest

from alster import eye

UI = 62.5e-12
STEP = UI / 128


def pam4_wave(symbols, scale=0.05, ramp=0.3, post=0.0, delay_ui=0, levels=None):
    """Piecewise-linear PAM4 with linear ramps of `ramp` UI and a first post-cursor."""
    symbols = np.asarray(symbols)
    if levels is None:
        levels = {-3: -3.0, -1: -1.0, 1: 1.0, 3: 3.0}
    values = np.array([levels[s] for s in symbols]) * scale
    settled = values.copy()
    settled[1:] += post * values[:-1]
    padded = np.concatenate([np.zeros(delay_ui + 2), settled, [settled[-1]] * 4])
    time = np.arange(0, padded.size * UI, STEP)
    index = np.minimum((time // UI).astype(int), padded.size - 1)
    into = (time - index * UI) / UI
    previous = np.concatenate([[0.0], padded])[index]
    frac = np.clip(into / ramp, 0, 1)
    return time, previous + (padded[index] - previous) * frac


def random_symbols(count=200, seed=3):
    rng = np.random.default_rng(seed)
    return rng.choice(eye.LEVELS, size=count)


def test_clean_eye_height_and_width():
    symbols = random_symbols()
    time, volts = pam4_wave(symbols, ramp=0.3)
    result = eye.measure(time, volts, symbols, 0.0, UI, range(0, 5))
    assert result["lag"] == 2
    assert result["height"] == pytest.approx(0.1, abs=2e-3)
    # outer eyes close over 2/3 of the ramp and the middle one over half of it
    assert result["widths"][1] == pytest.approx(1 - 0.3 / 2, abs=0.04)
    assert result["widths"][0] == pytest.approx(1 - 0.3 * 2 / 3, abs=0.04)
    assert result["width"] == pytest.approx(1 - 0.3 * 2 / 3, abs=0.04)


def test_post_cursor_closes_every_eye_by_its_share():
    symbols = random_symbols()
    time, volts = pam4_wave(symbols, ramp=0.2, post=0.1)
    result = eye.measure(time, volts, symbols, 0.0, UI, range(0, 5))
    for height in result["heights"]:
        assert height == pytest.approx(0.07, abs=3e-3)


def test_delay_is_found_as_a_lag():
    symbols = random_symbols()
    time, volts = pam4_wave(symbols, delay_ui=5)
    result = eye.measure(time, volts, symbols, 0.0, UI, range(0, 9))
    assert result["lag"] == 7
    assert result["height"] == pytest.approx(0.1, abs=2e-3)


def test_wrong_lag_gives_a_closed_eye():
    symbols = random_symbols()
    time, volts = pam4_wave(symbols, delay_ui=5)
    result = eye.measure(time, volts, symbols, 0.0, UI, [6])
    assert result["height"] < 0


def test_sign_swap_closes_the_eye():
    symbols = random_symbols()
    time, volts = pam4_wave(symbols)
    result = eye.measure(time, -volts, symbols, 0.0, UI, range(0, 5))
    assert result["height"] < 0
    assert result["width"] == 0.0


@pytest.mark.parametrize("squeezed, smallest", [(3, 2), (-3, 0)])
def test_smallest_eye_in_both_orders(squeezed, smallest):
    levels = {-3: -3.0, -1: -1.0, 1: 1.0, 3: 3.0}
    levels[squeezed] = 2.2 if squeezed > 0 else -2.2
    symbols = random_symbols()
    time, volts = pam4_wave(symbols, levels=levels)
    result = eye.measure(time, volts, symbols, 0.0, UI, range(0, 5))
    assert int(np.argmin(result["heights"])) == smallest
    assert result["height"] == pytest.approx(0.06, abs=2e-3)


def test_garbled_inputs_fail():
    symbols = random_symbols()
    time, volts = pam4_wave(symbols)
    bad = volts.copy()
    bad[100] = np.nan
    with pytest.raises(eye.EyeError):
        eye.measure(time, bad, symbols, 0.0, UI, [0])
    with pytest.raises(eye.EyeError):
        eye.measure(time[:-1], volts, symbols, 0.0, UI, [0])
    with pytest.raises(eye.EyeError):
        eye.measure(time, volts, np.full(symbols.size, 2), 0.0, UI, [0])
    with pytest.raises(eye.EyeError):
        eye.measure(time, volts, symbols, 0.0, UI, [500])


def test_levels_at_the_centre_keep_their_order_and_sign():
    symbols = random_symbols()
    levels = {-3: -2.8, -1: -1.1, 1: 0.9, 3: 3.2}
    time, volts = pam4_wave(symbols, ramp=0.2, levels=levels)
    result = eye.measure(time, volts, symbols, 0.0, UI, range(0, 5))
    for level, value in levels.items():
        assert result["levels"][level] == pytest.approx(0.05 * value, abs=1e-3)


def test_fold_centres_every_trace_on_the_eye():
    time = np.linspace(0, 20 * UI, 20 * 128 + 1)
    # a triangle that peaks at 0.3 UI into every unit interval
    volts = 1 - np.abs(((time / UI) % 1) - 0.3)
    phase, traces = eye.fold(time, volts, 2 * UI, 18 * UI, 0.3 * UI, UI)
    centre = phase.size // 2
    assert phase[centre] == pytest.approx(0.0)
    assert traces.shape[0] >= 14
    assert np.allclose(traces[:, centre], 1.0, atol=5e-3)
    assert np.all(traces[:, centre] >= traces.max(axis=1) - 5e-3)


def test_fold_fails_past_the_waveform():
    time = np.linspace(0, 4 * UI, 513)
    with pytest.raises(eye.EyeError):
        eye.fold(time, time, 0, 8 * UI, 0, UI)
