import subprocess
from pathlib import Path

import pytest

from alster import model_eye, prbs

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BENCH_FIGURES = ("ser_log10", "timing_margin_ui", "jitter_rms_ui", "noise_rms_mv", "sj_tolerance_ui",
                 "cdr_pp_codes", "residual_isi", "ctle_code", "lock_code")


def make(target):
    run = subprocess.run(["make", "-s", target], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


@pytest.fixture(scope="module")
def binary():
    make("model")
    return model_eye.BINARY


def figures(binary, *arguments):
    run = subprocess.run([str(binary), "figures", *arguments], cwd=ROOT, capture_output=True, text=True)
    values = {}
    for line in run.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return run, values


# C++ TESTS

def test_model_program():
    output = make("model-test")
    assert "0 failed" in output


# BENCH COMMAND

def test_figures_of_the_analytic_corner(binary):
    run, values = figures(binary, "--params", str(CASES / "model"), "--corner", "analytic")
    assert run.returncode == 0, run.stderr
    for name in BENCH_FIGURES:
        assert name in values, name
    assert values["ctle_code"] == 4
    assert values["noise_rms_mv"] == 1.5 and values["jitter_rms_ui"] == 0.01
    assert values["ser_log10"] < -12 and values["timing_margin_ui"] > 0
    assert values["symbol_errors"] == 0 and values["symbols_simulated"] >= 500000


@pytest.mark.parametrize("arguments, words", [
    (("--params", str(CASES / "no_such_folder")), "no such parameter folder"),
    (("--params", str(CASES / "model"), "--corner", "nokit_corner"), "not of nokit_corner"),
    (("--params", str(CASES / "model_broken")), "corner.txt: missing or unreadable"),
])
def test_figures_fail_without_their_parameters(binary, arguments, words):
    run, values = figures(binary, *arguments)
    assert run.returncode != 0
    assert words in run.stderr
    assert values == {}


# EYE ON GIVEN SYMBOLS

def test_eye_of_a_known_h1(binary):
    symbols = prbs.prbs7_symbols(127)
    found = model_eye.measure(CASES / "model_eye", 0, symbols, 8, 120)
    assert found["eye_height_a_mv"] == pytest.approx(2 / 3 * 150 - 2 * 15, abs=0.3)
    assert found["eye_height_b_mv"] == pytest.approx(2 / 3 * 150 - 2 * 15, abs=0.3)
    assert 0.3 < found["eye_width_ui"] < 1.0


def test_waveform_of_one_symbol_is_the_pulse(binary):
    time, bank_a, bank_b = model_eye.waveform(CASES / "model_eye", 0, [-1])
    peak = abs(time - 400e-12).argmin()
    assert bank_a[peak] == pytest.approx(-0.05, abs=1e-9)
    assert bank_b[peak] == pytest.approx(-0.05, abs=1e-9)


def test_eye_without_parameters_fails(binary):
    with pytest.raises(model_eye.ModelEyeError, match="no such parameter folder"):
        model_eye.measure(CASES / "no_such_folder", 0, prbs.prbs7_symbols(40), 8, 32)


def test_eye_of_an_uncharacterised_code_fails(binary):
    with pytest.raises(model_eye.ModelEyeError, match="CTLE code 3"):
        model_eye.measure(CASES / "model_eye", 3, prbs.prbs7_symbols(40), 8, 32)


def test_eye_of_garbled_symbols_fails(binary):
    with pytest.raises(model_eye.ModelEyeError, match="PAM4 levels"):
        model_eye.measure(CASES / "model_eye", 0, [3, 2, 1, -1] * 10, 8, 32)


def test_eye_without_the_binary_fails(tmp_path):
    with pytest.raises(model_eye.ModelEyeError, match="make model"):
        model_eye.waveform(CASES / "model_eye", 0, [3, 1], binary=tmp_path / "model")
