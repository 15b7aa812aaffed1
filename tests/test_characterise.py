import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from alster import characterise as ch, pulse

CASES = Path(__file__).parent / "cases"
PS = 1e-12


# CODE PINS

def test_interpolator_pins_of_each_quadrant():
    pins = ch.pi_pins(0)
    assert sum(pins[f"w{unit}"] for unit in range(16)) == 0 and (pins["qi"], pins["qq"]) == (0, 0)
    pins = ch.pi_pins(16)
    assert sum(pins[f"w{unit}"] for unit in range(16)) == 16 and (pins["qi"], pins["qq"]) == (1, 0)
    pins = ch.pi_pins(37)
    assert [pins[f"w{unit}"] for unit in range(6)] == [1, 1, 1, 1, 1, 0] and (pins["qi"], pins["qq"]) == (1, 1)
    pins = ch.pi_pins(63)
    assert [pins[f"w{unit}"] for unit in range(3)] == [1, 0, 0] and (pins["qi"], pins["qq"]) == (0, 1)


def test_interpolator_code_out_of_range_fails():
    with pytest.raises(ch.CharacteriseError):
        ch.pi_pins(64)


def test_phase_delay_puts_the_crossing_on_the_grid():
    for phase in (0, 90, 180, 270):
        delay = ch.phase_delay(phase, 4e-9)
        crossing = delay + ch.CLOCK_EDGE / 2
        assert delay >= 4e-9 - 1e-18 and delay < 4e-9 + ch.PERIOD
        assert ch.wrap(crossing - phase / 360 * ch.PERIOD) == pytest.approx(0, abs=1e-16)


# SAMPLING INSTANT

def bisection(run, threshold, phase=74.2 * PS, lag=5.7 * PS, start=375 * PS):
    """The trials a deck prints when its decision flips at an arrival of `threshold`."""
    sign = 1 - 2 * run
    lo, hi = ch.WINDOW
    rows = []
    for n in range(ch.TRIALS):
        arrival = (lo + hi) / 2
        seen_new = arrival < threshold
        rows.append((run, n, arrival, start + 2 * n * ch.PERIOD, phase, 0.28 * sign * (1 if seen_new else -1), lag))
        if seen_new:
            lo = arrival
        else:
            hi = arrival
    return rows


def test_instant_of_known_bisections():
    rows = bisection(0, -22.2 * PS) + bisection(1, -20.3 * PS, start=2250 * PS)
    found = ch.instant(rows)
    # crossing plus arrival plus lag: 74.2 - 22.2 + 5.7 and 74.2 - 20.3 + 5.7
    assert found["rising"] == pytest.approx(57.7 * PS, abs=0.3 * PS)
    assert found["falling"] == pytest.approx(59.6 * PS, abs=0.3 * PS)
    assert found["instant"] == pytest.approx(58.65 * PS, abs=0.3 * PS)
    assert found["spread"] == pytest.approx(1.9 * PS, abs=0.5 * PS)
    assert found["lead"] == pytest.approx(15.55 * PS, abs=0.3 * PS)


def test_spread_keeps_its_sign_in_the_other_order():
    rows = bisection(0, -20.3 * PS) + bisection(1, -22.2 * PS, start=2250 * PS)
    found = ch.instant(rows)
    assert found["spread"] == pytest.approx(-1.9 * PS, abs=0.5 * PS)
    assert found["instant"] == pytest.approx(58.65 * PS, abs=0.3 * PS)


def test_instant_wraps_within_one_period():
    rows = bisection(0, -30 * PS, phase=124 * PS, lag=20 * PS) + bisection(1, -29 * PS, phase=124 * PS, lag=20 * PS, start=2250 * PS)
    found = ch.instant(rows)
    assert 0 <= found["instant"] < ch.PERIOD
    assert found["instant"] == pytest.approx(114.5 * PS, abs=0.3 * PS)
    rows = bisection(0, -2 * PS, phase=124 * PS, lag=6 * PS) + bisection(1, -1 * PS, phase=124 * PS, lag=6 * PS, start=2250 * PS)
    assert ch.instant(rows)["instant"] == pytest.approx(3.5 * PS, abs=0.3 * PS)


def test_a_swapped_decision_moves_the_instant():
    rows = bisection(0, -22.2 * PS) + bisection(1, -20.3 * PS, start=2250 * PS)
    flipped = [row[:5] + (-row[5],) + row[6:] for row in rows]
    with pytest.raises(ch.CharacteriseError, match="does not follow"):
        ch.instant(flipped)


def test_a_bisection_that_sees_one_decision_fails():
    rows = bisection(0, -100 * PS) + bisection(1, -20 * PS, start=2250 * PS)
    with pytest.raises(ch.CharacteriseError, match="both decisions"):
        ch.instant(rows)


def test_a_missing_direction_fails():
    with pytest.raises(ch.CharacteriseError, match="missing"):
        ch.instant(bisection(0, -22 * PS))


def test_a_short_bisection_fails():
    rows = bisection(0, -22 * PS)[:-1] + bisection(1, -20 * PS, start=2250 * PS)
    with pytest.raises(ch.CharacteriseError, match="trials"):
        ch.instant(rows)


def test_a_stale_clock_crossing_fails():
    rows = bisection(0, -22 * PS) + bisection(1, -20 * PS, start=2250 * PS)
    rows[3] = rows[3][:3] + (rows[2][3],) + rows[3][4:]
    with pytest.raises(ch.CharacteriseError, match="two periods"):
        ch.instant(rows)


def test_a_stale_pin_crossing_fails():
    rows = bisection(0, -22 * PS) + bisection(1, -20 * PS, start=2250 * PS)
    rows[4] = rows[4][:6] + (rows[4][6] - 250 * PS,)
    with pytest.raises(ch.CharacteriseError, match="pins"):
        ch.instant(rows)


def test_trial_lines_of_a_log():
    log = "tck = 1e-9\ntrial 0 3 -20 1125.01 74.18 -0.2799 5.676\nother\ntrial 1 0 -24 2250 74.2 0.3 5.7\n"
    rows = ch.trials_from(log)
    assert rows[0] == (0, 3, pytest.approx(-20 * PS), pytest.approx(1125.01 * PS), pytest.approx(74.18 * PS), -0.2799, pytest.approx(5.676 * PS))
    assert rows[1][:2] == (1, 0)


@pytest.mark.parametrize("line", ["trial 0 3 -20 nan 74.18 -0.2799 5.676", "trial 0 3 -20 x 74.18 -0.2799 5.676"])
def test_garbled_trial_lines_fail(line):
    with pytest.raises(ch.CharacteriseError):
        ch.trials_from(line + "\n")


# SLICER THRESHOLDS

def sweep(threshold, gain=1.5, swap=False):
    vin = np.arange(-0.3, 0.3001, 0.5e-3)
    vout = gain * (vin - threshold)
    pap, pan = 2.1 + vout / 2, 2.1 - vout / 2
    if swap:
        pap, pan = pan, pap
    return {"v(inp)": 2.15 + vin / 2, "v(inn)": 2.15 - vin / 2, "v(xs.pap)": pap, "v(xs.pan)": pan}


def test_threshold_of_a_known_sweep():
    assert ch.threshold(sweep(0.01234)) == pytest.approx(0.01234, abs=1e-7)
    assert ch.threshold(sweep(-0.2513)) == pytest.approx(-0.2513, abs=1e-7)


def test_threshold_of_a_swapped_output_fails():
    with pytest.raises(ch.CharacteriseError, match="crosses"):
        ch.threshold(sweep(0.01, swap=True))


def test_threshold_without_a_crossing_fails():
    with pytest.raises(ch.CharacteriseError, match="crosses"):
        ch.threshold(sweep(0.5))


def test_threshold_of_a_falling_sweep_fails():
    data = {name: values[::-1] for name, values in sweep(0.0).items()}
    with pytest.raises(ch.CharacteriseError, match="rise"):
        ch.threshold(data)


def test_threshold_with_a_missing_column_fails():
    data = sweep(0.0)
    del data["v(xs.pan)"]
    with pytest.raises(ch.CharacteriseError, match="lacks"):
        ch.threshold(data)


def whole_sweep(thresholds):
    """A sweep as the deck writes it, with the given threshold in each setting's rising part."""
    parts = {name: [] for name in ("v(s)", "v(inp)", "v(inn)", "v(xs.pap)", "v(xs.pan)")}
    for k, value in enumerate(thresholds):
        s = np.linspace(k, k + 1, 1501)[1:]
        vin = np.interp(s, [k, k + ch.RETURN, k + ch.MOVE, k + 1], [0.3, -0.3, -0.3, 0.3])
        data = sweep(0.0)
        vout = 1.5 * (vin - value)
        for name, column in (("v(s)", s), ("v(inp)", 2.15 + vin / 2), ("v(inn)", 2.15 - vin / 2),
                             ("v(xs.pap)", 2.1 + vout / 2), ("v(xs.pan)", 2.1 - vout / 2)):
            parts[name].append(column)
    return {name: np.concatenate(columns) for name, columns in parts.items()}


def test_thresholds_of_each_setting_of_a_sweep():
    values = [-0.0001, 0.2511, -0.2509, 0.0321, -0.0323]
    found = ch.segment_thresholds(whole_sweep(values))
    assert list(found) == list(ch.SETTINGS)
    for name, value in zip(ch.SETTINGS, values):
        assert found[name] == pytest.approx(value, abs=1e-6)


def test_a_sweep_that_stops_early_fails():
    data = whole_sweep([0.0, 0.25, -0.25, 0.03, -0.03])
    keep = data["v(s)"] < 4.05
    with pytest.raises(ch.CharacteriseError, match="trim_low"):
        ch.segment_thresholds({name: values[keep] for name, values in data.items()})


def test_slicer_steps_and_offset():
    found = ch.slicer_figures({
        "zero": -0.0001, "threshold_high": 0.2511, "threshold_low": -0.2509,
        "trim_high": 0.0321, "trim_low": -0.0323,
    })
    assert found["threshold_step"] == pytest.approx(0.502 / 254)
    assert found["trim_step"] == pytest.approx(0.0644 / 126)
    # the slicer reads 1 above its threshold, which is minus its own offset
    assert found["offset"] == pytest.approx(0.0001)


def test_swapped_dac_ends_fail():
    with pytest.raises(ch.CharacteriseError, match="not positive"):
        ch.slicer_figures({"zero": 0.0, "threshold_high": -0.25, "threshold_low": 0.25, "trim_high": 0.03, "trim_low": -0.03})


def test_a_missing_setting_fails():
    with pytest.raises(ch.CharacteriseError, match="trim_low"):
        ch.slicer_figures({"zero": 0.0, "threshold_high": 0.25, "threshold_low": -0.25, "trim_high": 0.03})


# PARAMETER FILES

def test_parameter_files_read_back(tmp_path):
    instants = {0: 56.9 * PS, 16: 87.0 * PS, 32: 118.0 * PS, 48: 24.0 * PS}
    ch.write_sampling(tmp_path / "sampling.txt", instants)
    assert ch.read_sampling(tmp_path / "sampling.txt") == pytest.approx(instants)
    ch.write_slicers(tmp_path / "slicers.txt", {"offset": 1e-4, "threshold_step": 1.98e-3, "trim_step": 5.1e-4})
    slicers = ch.read_slicers(tmp_path / "slicers.txt")
    assert sorted(slicers) == sorted(ch.SLICERS) and slicers["be"] == pytest.approx([1e-4, 1.98e-3, 5.1e-4])
    ch.write_corner(tmp_path / "corner.txt", {"corner": "tt", "trim": 5, "vdd_v": 1.2})
    assert ch.read_corner(tmp_path / "corner.txt")["trim"] == "5"
    assert (tmp_path / "sampling.txt").read_text().splitlines()[0] == "code instant_s"


def test_sampling_outside_one_period_is_not_written(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="period"):
        ch.write_sampling(tmp_path / "sampling.txt", {0: 130 * PS, 16: 1e-11, 32: 2e-11, 48: 3e-11})
    with pytest.raises(ch.CharacteriseError, match="codes"):
        ch.write_sampling(tmp_path / "sampling.txt", {0: 1e-11, 16: 1e-11, 32: 2e-11})


@pytest.mark.parametrize("text", [
    "code instant\n0 1e-11\n16 2e-11\n32 3e-11\n48 4e-11\n",
    "code instant_s\n0 1e-11\n16 2e-11\n32 3e-11\n",
    "code instant_s\n0 1e-11\n16 nan\n32 3e-11\n48 4e-11\n",
    "code instant_s\n0 1e-11\n16 two\n32 3e-11\n48 4e-11\n",
    "code instant_s\n0 1e-11 5\n16 2e-11\n32 3e-11\n48 4e-11\n",
    "",
])
def test_garbled_sampling_file_fails(tmp_path, text):
    path = tmp_path / "sampling.txt"
    path.write_text(text)
    with pytest.raises(ch.CharacteriseError):
        ch.read_sampling(path)


def test_slicer_file_without_a_slicer_fails(tmp_path):
    path = tmp_path / "slicers.txt"
    path.write_text("slicer offset_v threshold_step_v trim_step_v\n" + "".join(f"{name} 0 2e-3 5e-4\n" for name in ch.SLICERS[:-1]))
    with pytest.raises(ch.CharacteriseError, match="be"):
        ch.read_slicers(path)


def test_corner_file_with_a_wrong_trim_fails(tmp_path):
    path = tmp_path / "corner.txt"
    path.write_text("name value\ncorner tt\ntrim 16\n")
    with pytest.raises(ch.CharacteriseError, match="trim"):
        ch.read_corner(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="missing"):
        ch.read_corner(tmp_path / "corner.txt")


# DECKS

def values(tmp_path):
    return {"name": "tt", "vdd": 1.2, "vcc": 2.5, "header": tmp_path / "header.spice"}


def test_pulse_deck_is_the_pulse_benchs_power_up(tmp_path):
    text = ch.pulse_deck(values(tmp_path), 5, 5)
    launch = pulse.launch_time()
    assert launch == pytest.approx(12e-9, abs=1e-15)
    assert text == pulse.deck(values(tmp_path), 5, 5, launch, launch + pulse.AFTER, ch.STEP_MAX)
    assert " uic" in text and ".options klu" in text and "vlinkp lkp rxp 0" in text
    assert "vvcc" not in text and "vcc vcc 0 pwl(0 0 0.5n 0 1.5n 2.5)" in text
    assert "vthv thv vdd 0" in text and ".nodeset" not in text
    for line in ("veq0 eq0 vdd 0", "veq1 eq1 0 0", "veq2 eq2 vdd 0", "vt0 t0 vdd 0", "vt1 t1 0 0"):
        assert line in text


def test_sampling_deck_sets_its_code(tmp_path):
    text = ch.sampling_deck(values(tmp_path), 16)
    for unit in range(16):
        assert f"vw{unit} w{unit} 0 1.2" in text
    assert "vqi qi 0 1.2" in text and "vqq qq 0 0" in text
    assert "xs inp inn ckp ckn sp sn" in text and " uic" in text


def test_slicer_deck_sweeps_once(tmp_path):
    text = ch.slicer_deck(values(tmp_path))
    assert text.count("\ndc ") == 1 and "wrdata slicer_sweep.txt v(s)" in text
    assert "thm thm thm thm thm thm thm ths ofm ofm ofm ofm ofm ofm ofs" in text


def test_sweep_plan_reaches_each_setting_with_the_input_low():
    input_points, groups = ch.sweep_plan()
    for k, levels in enumerate(ch.SETTINGS.values()):
        at = k + ch.MOVE
        assert np.interp(at, *zip(*input_points)) == pytest.approx(-ch.SWEEP)
        assert np.interp(k + 1.0, *zip(*input_points)) == pytest.approx(ch.SWEEP)
        for group, level in zip(ch.GROUPS, levels):
            assert np.interp(at, *zip(*groups[group])) == level
            assert np.interp(k + 0.5, *zip(*groups[group])) == level


# RUNS

def test_outside_signoff_fails(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert ch.main(["--out", str(tmp_path / "model")]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_decks_that_write_nothing_fail(monkeypatch, tmp_path, capsys):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(CASES / "pulse_fake_ngspice.sh", folder / "ngspice")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    kit = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    kit.mkdir(parents=True)
    (kit / "model.osdi").write_text("")
    (tmp_path / "cells.spice").write_text(".subckt a x\n.ends a\n")
    run = tmp_path / "run"
    run.mkdir()
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_VCC": "2.5", "SIGNOFF_DIR": str(run),
                        "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                        "PDK_ROOT": str(tmp_path / "kit")}.items():
        monkeypatch.setenv(name, value)
    assert ch.main(["--out", str(tmp_path / "model"), "--jobs", "4"]) == 1
    assert "was not written" in capsys.readouterr().err
    assert not (tmp_path / "model" / "sampling.txt").exists()


def test_jobs_from_the_environment(monkeypatch):
    monkeypatch.setenv("CHARACTERISE_JOBS", "2")
    assert ch.jobs_default(9) == 2
    monkeypatch.setenv("CHARACTERISE_JOBS", "0")
    with pytest.raises(ch.CharacteriseError):
        ch.jobs_default(9)
    monkeypatch.delenv("CHARACTERISE_JOBS")
    assert ch.jobs_default(9) == 9
