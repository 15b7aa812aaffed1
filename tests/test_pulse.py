import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from alster import pulse, pwl

CASES = Path(__file__).parent / "cases"
UI = pwl.UI
PS = 1e-12


def known_pulse(main=0.14, at=1400 * PS, cursors=(0.05, 0.2, -0.08, 0.03, 0.01), base=0.012):
    """A response through given cursors (h-1, h1 .. h4) on either side of a peak, with an offset."""
    times = [0.0, at - 3 * UI] + [at + k * UI for k in (-1, 0, 1, 2, 3, 4)] + [at + 6 * UI, at + 20 * UI]
    values = [0.0, 0.0, cursors[0] * main, main] + [c * main for c in cursors[1:]] + [0.0, 0.0]
    axis = np.arange(0.0, at + 20 * UI, PS / 2)
    return axis, base + np.interp(axis, times, values)


# CURSORS

def test_cursors_of_a_known_pulse():
    axis, response = known_pulse()
    found = pulse.cursors(axis, pulse.remove_baseline(axis, response))
    assert found["main"] == pytest.approx(0.14, rel=1e-9)
    assert found["time"] == pytest.approx(1400 * PS, abs=0.01 * PS)
    expected = {-1: 0.05, 1: 0.2, 2: -0.08, 3: 0.03, 4: 0.01}
    for offset, value in expected.items():
        assert found[offset] == pytest.approx(value, abs=1e-9)


def test_cursors_keep_pre_and_post_apart():
    axis, response = known_pulse(cursors=(0.2, 0.05, 0.0, 0.0, 0.0))
    found = pulse.cursors(axis, pulse.remove_baseline(axis, response))
    assert found[-1] == pytest.approx(0.2, abs=1e-9)
    assert found[1] == pytest.approx(0.05, abs=1e-9)


def test_baseline_is_removed():
    axis, response = known_pulse(base=0.3)
    found = pulse.cursors(axis, pulse.remove_baseline(axis, response))
    assert found["main"] == pytest.approx(0.14, rel=1e-9)


def test_swapped_pair_fails():
    axis, response = known_pulse(base=0.0)
    with pytest.raises(pulse.PulseError, match="negative"):
        pulse.cursors(axis, -response)


def test_response_too_short_for_the_cursors_fails():
    axis, response = known_pulse(base=0.0)
    keep = axis < 1400 * PS + 3 * UI
    with pytest.raises(pulse.PulseError, match="cover"):
        pulse.cursors(axis[keep], response[keep])


def test_garbled_response_fails():
    axis, response = known_pulse()
    response[100] = np.nan
    with pytest.raises(pulse.PulseError):
        pulse.cursors(axis, response)


# RESAMPLING

def test_resample_starts_at_the_launch():
    time = np.array([0.0, 10e-9, 20e-9])
    volts = np.array([0.0, 1.0, 3.0])
    axis, values = pulse.resample(time, volts, 10e-9, 12e-9)
    assert axis[0] == 0.0 and axis[1] == pytest.approx(PS)
    assert axis[-1] == pytest.approx(2e-9)
    assert values[0] == pytest.approx(1.0) and values[-1] == pytest.approx(1.4)


def test_resample_of_a_stopped_run_fails():
    time = np.array([0.0, 10e-9, 11e-9])
    with pytest.raises(pulse.PulseError, match="covers"):
        pulse.resample(time, np.zeros(3), 10e-9, 12e-9)


def test_measure_takes_each_bank_from_its_own_pair():
    axis, response = known_pulse(base=0.0)
    launch = 5e-9
    time = np.concatenate(([0.0], launch + axis))
    a = np.concatenate(([0.0], response))
    raw = {"time": time, "v(oap)": 2.0 + a / 2, "v(oan)": 2.0 - a / 2, "v(obp)": 2.0 - a, "v(obn)": 2.0 + a}
    _, banks, found = pulse.measure(raw, launch, launch + axis[-1])
    assert found["main"] == pytest.approx(0.14, rel=1e-6)
    assert banks["b"].min() == pytest.approx(-0.28, rel=1e-6)


# CHOICE OF CODE

def cursor_row(hm1, h1, h2):
    return {"main": 0.1, "time": 1.4e-9, -1: hm1, 1: h1, 2: h2, 3: 0.0, 4: 0.0}


def test_choice_takes_the_smallest_largest_cursor():
    table = {4: cursor_row(0.01, 0.09, 0.02), 5: cursor_row(0.06, -0.03, 0.01), 6: cursor_row(0.0, -0.12, 0.0)}
    assert pulse.choose(table) == 5


def test_choice_in_the_other_order():
    table = {4: cursor_row(0.06, -0.03, 0.01), 5: cursor_row(0.01, 0.09, 0.02), 6: cursor_row(0.0, -0.12, 0.0)}
    assert pulse.choose(table) == 4


def test_choice_counts_the_precursor_and_h2():
    assert pulse.choose({1: cursor_row(-0.08, 0.01, 0.0), 2: cursor_row(0.0, 0.05, 0.0)}) == 2
    assert pulse.choose({1: cursor_row(0.0, 0.01, -0.07), 2: cursor_row(0.0, 0.05, 0.0)}) == 2


def test_choice_of_nothing_fails():
    with pytest.raises(pulse.PulseError):
        pulse.choose({})


# FILES

def test_written_response_reads_back(tmp_path):
    axis, response = known_pulse()
    path = tmp_path / "pulse_c5.txt"
    pulse.write_response(path, axis, response, -response)
    data = pulse.read_response(path)
    assert np.allclose(data["bank_a_v"], response, atol=1e-8)
    assert np.allclose(data["bank_b_v"], -response, atol=1e-8)


@pytest.mark.parametrize("name", ["pulse_missing.txt", "pulse_garbled.txt", "pulse_columns.txt", "pulse_short_row.txt"])
def test_bad_response_file_fails(name):
    with pytest.raises((pulse.PulseError, pulse.spice.SpiceError)):
        pulse.read_response(CASES / name)


def test_launch_of_the_link_include():
    assert 5e-9 <= pulse.launch_time() <= 40e-9


def test_link_without_launch_fails(tmp_path):
    path = tmp_path / "link.spice"
    path.write_text("* no launch here\netap tapl 0 tapr 0 1\n")
    with pytest.raises(pulse.PulseError, match="launch"):
        pulse.launch_time(path)


# DECK

def corner(tmp_path):
    return {"name": "tt", "vdd": 1.2, "vcc": 2.5, "header": tmp_path / "header.spice"}


def test_deck_ties_the_code_pins(tmp_path):
    text = pulse.deck(corner(tmp_path), 6, 11, 30e-9, 34.5e-9)
    for line in ("veq0 eq0 0 0", "veq1 eq1 vdd 0", "veq2 eq2 vdd 0"):
        assert line in text
    for line in ("vt0 t0 vdd 0", "vt1 t1 vdd 0", "vt2 t2 0 0", "vt3 t3 vdd 0"):
        assert line in text


def test_deck_sends_one_outer_symbol_at_the_launch(tmp_path):
    text = pulse.deck(corner(tmp_path), 5, 5, 30e-9, 34.5e-9)
    sides = {}
    for name in ("vtxp", "vtxn"):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        numbers = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
        sides[name] = (np.array(numbers[0::2]), np.array(numbers[1::2]))
    grid = np.arange(0, 31e-9, 0.5 * PS)
    open_circuit = np.interp(grid, *sides["vtxp"]) - np.interp(grid, *sides["vtxn"])
    times, volts = pwl.waveform([3, 0], t0=30e-9)
    assert np.allclose(open_circuit, np.interp(grid, times, volts), atol=1e-9)
    assert open_circuit.max() == pytest.approx(0.8)
    assert "$ROOT" not in text and ".param launch" in text


# RUNS

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(CASES / "pulse_fake_ngspice.sh", folder / "ngspice")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def test_runs_report_each_deck_and_its_cpu(fake_ngspice):
    decks = {f"deck{n}": f"* deck {n}\n.end\n" for n in range(4)}
    done, failures = pulse.run_all(decks, fake_ngspice, jobs=2)
    assert failures == []
    assert sorted(done) == sorted(decks)
    assert all(cpu > 0 for _, cpu in done.values())


def test_a_failed_deck_is_reported(fake_ngspice):
    decks = {"good": "* good\n.end\n", "bad": "* fail\n.end\n"}
    done, failures = pulse.run_all(decks, fake_ngspice, jobs=2)
    assert "good" in done and "bad" not in done
    assert len(failures) == 1 and "bad" in failures[0]


def test_jobs_from_the_environment(monkeypatch):
    monkeypatch.setenv("PULSE_JOBS", "3")
    assert pulse.jobs_default(8) == 3
    monkeypatch.setenv("PULSE_JOBS", "three")
    with pytest.raises(pulse.PulseError):
        pulse.jobs_default(8)
    monkeypatch.delenv("PULSE_JOBS")
    assert pulse.jobs_default(8) == 8
