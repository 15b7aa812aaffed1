import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from alster import plot_training
from test_logic import without_tools

ROOT = Path(__file__).parent.parent
PARAMS = "tests/cases/model"
HARNESS = ROOT / "build" / "logic" / "harness"


def run(*command, env=None):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env, timeout=900)


def figure(name, text):
    found = re.findall(rf"^{name} = (\d+)$", text, flags=re.MULTILINE)
    assert len(found) == 1, f"no single '{name} = N' line in:\n{text}"
    return int(found[0])


@pytest.fixture(scope="module")
def harness():
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    result = run("make", "-s", "logic-harness")
    assert result.returncode == 0, result.stdout + result.stderr
    return str(HARNESS)


# MEASUREMENT CODE

def test_measurements():
    result = run("make", "-s", "logic-measure-test")
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"^\d+ checks, 0 failed$", result.stdout, flags=re.MULTILINE), result.stdout


# SHORT BENCH

def test_two_cases_pass(harness):
    result = run(harness, "cases", "--params", PARAMS, "--only", "bring_up,offset_range")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure("cases", result.stdout) == 2
    assert figure("failures", result.stdout) == 0, result.stdout
    assert "case bring_up: pass" in result.stdout
    assert "case offset_range: pass" in result.stdout


def test_missing_parameters_fail(harness, tmp_path):
    result = run(harness, "cases", "--params", str(tmp_path / "none"))
    assert result.returncode != 0
    assert "failures = 0" not in result.stdout


def test_garbled_parameters_fail(harness):
    result = run(harness, "cases", "--params", "tests/cases/model_broken", "--only", "offset_range")
    assert result.returncode != 0


def test_unknown_case_fails(harness):
    result = run(harness, "cases", "--params", PARAMS, "--only", "nocase")
    assert result.returncode != 0
    assert "no case nocase" in result.stderr


# TRAINING MODE

def test_training_writes_a_codes_section(harness, tmp_path):
    out = tmp_path / "codes.toml"
    result = run(harness, "train", "--params", PARAMS, "--ctle", "4", "--out", str(out))
    assert result.returncode == 0, result.stdout + result.stderr
    codes = tomllib.loads(out.read_text())["analytic"]
    assert codes["trim"] == 5 and codes["ctle"] == 4
    assert 0 <= codes["pi"] <= 63
    names = ["a1", "a2", "a3", "ae", "b1", "b2", "b3", "be"]
    assert list(codes["threshold"]) == names and list(codes["offset"]) == names
    # the test set's outer level is about 128 mV, 64 steps, with data thresholds at 2/3
    assert 58 <= codes["threshold"]["ae"] <= 70
    assert codes["threshold"]["a1"] < 0 < codes["threshold"]["a3"]
    assert codes["threshold"]["a2"] == 0
    # a1's own offset of 3.1 mV needs a trim near +6 steps of 0.5 mV
    assert abs(codes["offset"]["a1"] - 6) <= 1
    assert out.read_text() in result.stdout


def test_training_refuses_an_uncharacterised_code(harness, tmp_path):
    result = run(harness, "train", "--params", PARAMS, "--ctle", "7", "--out", str(tmp_path / "codes.toml"))
    assert result.returncode != 0
    assert "CTLE code 7" in result.stderr


def test_training_refuses_another_corner(harness, tmp_path):
    result = run(harness, "train", "--params", PARAMS, "--ctle", "4", "--corner", "ss_hot",
                 "--out", str(tmp_path / "codes.toml"))
    assert result.returncode != 0


# BENCH SCRIPT

def test_bench_fails_without_verilator(tmp_path):
    result = run("sh", "benches/logic/run.sh", env=without_tools(tmp_path / "bin"))
    assert result.returncode != 0
    assert "not installed" in result.stderr


# TRACE

def test_trace_reader(tmp_path):
    trace = tmp_path / "trace.txt"
    trace.write_text("word pi error_level_a_mv threshold_a3_mv cal\n1 0 0 254 1\n2 63 96.0 64.0 0\n")
    data = plot_training.read_trace(trace)
    assert data["pi"] == [0.0, 63.0]
    assert data["threshold_a3_mv"] == [254.0, 64.0]
    assert data["cal"] == [1.0, 0.0]


@pytest.mark.parametrize("text", [
    "",
    "word pi error_level_a_mv threshold_a3_mv\n1 0 0 0\n2 0 0 0\n",
    "word pi error_level_a_mv threshold_a3_mv cal\n1 0 0 0 0\n2 0 x 0 0\n",
    "word pi error_level_a_mv threshold_a3_mv cal\n1 0 0 0 0\n2 0 0 0\n",
    "word pi error_level_a_mv threshold_a3_mv cal\n1 0 0 0 0\n1 0 0 0 0\n",
    "word pi error_level_a_mv threshold_a3_mv cal\n1 0 0 0 0\n2 64 0 0 0\n",
    "word pi error_level_a_mv threshold_a3_mv cal\n1 0 0 0 0\n2 0 nan 0 0\n",
    "word pi error_level_a_mv threshold_a3_mv cal\n1 0 0 0 0\n",
])
def test_trace_reader_refuses_garbled_input(tmp_path, text):
    trace = tmp_path / "trace.txt"
    trace.write_text(text)
    with pytest.raises(plot_training.TraceError):
        plot_training.read_trace(trace)


def test_trace_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(plot_training.TraceError):
        plot_training.read_trace(tmp_path / "none.txt")
    assert plot_training.main([str(tmp_path / "none.txt"), str(tmp_path / "out.png"), "--run", "test"]) == 1
