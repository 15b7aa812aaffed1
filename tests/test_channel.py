import shutil
from pathlib import Path

import numpy as np
import pytest

from alster import channel, pwl

CASES = Path(__file__).parent / "cases"
PS = 1e-12


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return channel.check(tmp_path_factory.mktemp("channel"))


# CHANNEL MODEL

def test_loss_at_8ghz(result):
    assert 6.95 <= result.loss_8g_db <= 7.05


def test_dies_add_loss(result):
    assert result.loss_8g_db + 0.2 < result.loss_8g_with_dies_db < result.loss_8g_db + 1.5


def test_loss_rises_with_frequency(result):
    assert 0 < result.loss_dc_db < 0.5
    assert result.loss_dc_db < result.loss_4g_db < result.loss_8g_db < result.loss_16g_db


def test_pulse_matches_fft_of_sdd21(result):
    assert result.max_difference_pct < 1.0


def test_pulse_shape(result):
    # 400 mV outer level at a matched load, less the loss around 4 to 8 GHz
    assert 0.15 < result.main_volts < 0.4
    assert 1.2e-9 < result.arrival < 1.6e-9
    assert abs(result.pre1) < result.post1 < 0.5


def test_deck_pulse_is_the_transmitter_pulse():
    times, volts, ac = channel.source_pulse(channel.netlist())
    expected_t, expected_v = pwl.waveform([3, 0])
    assert ac == pytest.approx(1.0)
    grid = np.linspace(0, 400 * PS, 4001)
    assert np.allclose(np.interp(grid, times, volts), np.interp(grid, expected_t, expected_v), atol=1e-9)


# ANALYSIS ON KNOWN SIGNALS

def test_pwl_spectrum_of_trapezoid():
    times, volts = pwl.waveform([3, 0], t0=100 * PS)
    times, volts = np.array(times), np.array(volts)
    f = np.array([0.0, 1e9, 8e9, 16e9, 23e9])
    centre = 100 * PS + (pwl.UI + pwl.RAMP) / 2
    expected = (0.8 * pwl.UI * np.sinc(f * pwl.UI) * np.sinc(f * pwl.RAMP)
                * np.exp(-2j * np.pi * f * centre))
    assert np.allclose(channel.pwl_spectrum(f, times, volts), expected, rtol=1e-9, atol=1e-15)


def test_prediction_through_delay_and_pole():
    # matched delay behind a 10 GHz pole: half the open-circuit pulse reaches the load,
    # late and smoothed; the reference is a time-domain convolution
    delay, pole = 500 * PS, 10e9
    f = channel.F_STEP * np.arange(1, channel.F_POINTS + 1)
    sdd21 = np.exp(-2j * np.pi * f * delay) / (1 + 1j * f / pole)
    times, volts = pwl.waveform([3, 0], t0=100 * PS)
    t, v = channel.predict_pulse(f, sdd21, np.array(times), np.array(volts))

    step = 0.05 * PS
    fine = np.arange(0, 2e-9, step)
    source = np.interp(fine, times, volts)
    decay = np.exp(-2 * np.pi * pole * step)
    expected = np.zeros_like(fine)
    for n in range(1, len(fine)):
        expected[n] = decay * expected[n - 1] + (1 - decay) * (source[n] + source[n - 1]) / 4
    window = t < 2e-9 - delay
    reference = np.interp(t[window] - delay, fine, expected)
    assert np.max(np.abs(v[window] - reference)) < 0.01 * np.max(reference)
    assert 0.3 < np.max(reference) < 0.4
    assert t[np.argmax(v)] > 100 * PS + delay + 25 * PS


def test_loss_reading():
    f = np.array([10e6, 20e6, 30e6])
    sdd21 = np.array([1.0, 0.5, 0.1j])
    assert channel.loss_db(f, sdd21, 20e6) == pytest.approx(6.0206, abs=1e-4)
    assert channel.loss_db(f, sdd21, 30e6) == pytest.approx(20.0)
    with pytest.raises(channel.ChannelCheckError):
        channel.loss_db(f, sdd21, 25e6)


@pytest.mark.parametrize("sign", [1, -1])
def test_difference_takes_the_largest_either_way(sign):
    pulse = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    reference = pulse + sign * np.array([0.0, 0.02, -0.01, 0.05, -0.03])
    assert channel.difference_pct(pulse, reference) == pytest.approx(5.0)
    assert channel.difference_pct(-pulse, -reference) == pytest.approx(5.0)


def test_cursors_of_a_known_pulse():
    t = np.arange(0, 1000) * PS
    pulse = np.interp(t, [0, 400 * PS, 462.5 * PS, 525 * PS, 587.5 * PS, 700 * PS],
                      [0, 0.1, 1.0, 0.3, 0.05, 0])
    main_time, main_volts, pre1, post1, post2 = channel.cursors(t, pulse)
    assert main_time == pytest.approx(462.5 * PS, abs=0.6 * PS)
    assert main_volts == pytest.approx(1.0, abs=0.02)
    assert pre1 == pytest.approx(0.1, abs=0.02)
    assert post1 == pytest.approx(0.3, abs=0.02)
    assert post2 == pytest.approx(0.05, abs=0.02)


# MISSING OR GARBLED OUTPUT

@pytest.mark.parametrize("name", ["channel_ac_text.txt", "channel_ac_header.txt",
                                  "channel_ac_columns.txt", "channel_ac_nan.txt",
                                  "channel_ac_grid.txt", "channel_empty.txt", "no_such_file.txt"])
def test_garbled_ac_output_fails(name):
    with pytest.raises(channel.ChannelCheckError):
        channel.read_ac(CASES / name, 1.0)


def test_short_transient_fails():
    with pytest.raises(channel.ChannelCheckError):
        channel.read_tran(CASES / "channel_tran_short.txt")


@pytest.mark.parametrize("command", ["true", "false", str(CASES / "channel_fake_ngspice.sh")])
def test_check_fails_without_good_ngspice_output(command, tmp_path):
    with pytest.raises(channel.ChannelCheckError):
        channel.check(tmp_path, ngspice=command)
