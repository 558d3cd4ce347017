"""Logic bench runner tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT / "scripts"))

import logic  # noqa: E402


def read(name):
    return (CASES / name).read_text()


def run_runner(tmp_path, iverilog, vvp):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), IVERILOG=iverilog, VVP=vvp)
    print(f"running the logic bench with {iverilog} and {vvp}")
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "logic.py")], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


# Known answers
def test_count_of_a_stored_log():
    assert logic.printed_count(read("trim_engine_tb.log"), "bench_failures") == 2
    assert logic.printed_count(read("reset_tb.log"), "reset_unknown_outputs") == 1


def test_runner_prints_the_stored_figures(tmp_path):
    result = run_runner(tmp_path, "true", str(CASES / "fake_vvp.py"))
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "bench_failures = 2" in result.stdout.splitlines()
    assert "reset_unknown_outputs = 1" in result.stdout.splitlines()


# Broken input
@pytest.mark.parametrize("name", ["garbled.log", "missing.log", "twice.log"])
def test_bad_figure_is_refused(name):
    with pytest.raises(logic.BenchError):
        logic.printed_count(read(name), "bench_failures")


def test_failed_compile_gives_no_figure(tmp_path):
    result = run_runner(tmp_path, "false", str(CASES / "fake_vvp.py"))
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "bench_failures" not in result.stdout
    assert "reset_unknown_outputs" not in result.stdout


def test_missing_simulator_gives_no_figure(tmp_path):
    result = run_runner(tmp_path, "true", str(tmp_path / "no_such_vvp"))
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert "=" not in result.stdout
