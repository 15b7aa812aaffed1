import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
BENCHES = ["prbs7", "aligner", "mm_cdr", "thr_cal", "rx_logic"]


def run(*command, env=None):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env, timeout=900)


def figure(name, text):
    found = re.findall(rf"^{name} = (\d+)$", text, flags=re.MULTILINE)
    assert len(found) == 1, f"no single '{name} = N' line in:\n{text}"
    return int(found[0])


def without_tools(folder):
    """An environment whose PATH holds the shell tools that the scripts use and nothing else."""
    folder.mkdir()
    for tool in ("sh", "sed", "grep", "cat", "ls", "mkdir", "tr", "wc", "dirname", "sort"):
        (folder / tool).symlink_to(shutil.which(tool))
    env = dict(os.environ)
    env["PATH"] = str(folder)
    return env


# UNIT TESTBENCHES

@pytest.mark.parametrize("bench", BENCHES)
def test_unit_bench(bench):
    result = run("sh", "benches/logic/unit.sh", bench)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(f"{bench} failures", result.stdout) == 0


def test_unit_bench_unknown_name_fails():
    result = run("sh", "benches/logic/unit.sh", "nobench")
    assert result.returncode != 0


def test_unit_benches_fail_without_icarus(tmp_path):
    result = run("sh", "benches/logic/unit.sh", "prbs7", env=without_tools(tmp_path / "bin"))
    assert result.returncode != 0
    assert "not installed" in result.stderr


# RESET TEST

def test_reset_leaves_no_unknown_output(tmp_path):
    result = run("sh", "benches/logic/reset.sh", str(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure("output_bits", result.stdout) == 442
    assert figure("unknown_outputs", result.stdout) == 0


def test_reset_fails_without_icarus(tmp_path):
    result = run("sh", "benches/logic/reset.sh", str(tmp_path), env=without_tools(tmp_path / "bin"))
    assert result.returncode != 0


# SYNTHESIS

def test_synthesis_of_every_module(tmp_path):
    result = run("sh", "flow/synth.sh", "rtl", str(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    modules = figure("modules", result.stdout)
    assert modules == len(list((ROOT / "rtl").glob("*.sv"))) - 1  # less the package
    assert figure("synthesised", result.stdout) == modules
    assert figure("latches", result.stdout) == 0
    assert figure("loops", result.stdout) == 0
    assert figure("warnings", result.stdout) == 0


def test_synthesis_fails_on_a_latch(tmp_path):
    result = run("sh", "flow/synth.sh", str(CASES / "rtl_latch"), str(tmp_path))
    assert result.returncode != 0
    assert figure("latches", result.stdout) == 1


def test_synthesis_fails_without_yosys(tmp_path):
    result = run("sh", "flow/synth.sh", "rtl", str(tmp_path), env=without_tools(tmp_path / "bin"))
    assert result.returncode != 0
    assert "not installed" in result.stderr
