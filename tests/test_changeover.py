"""Clock changeover record tests"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "changeover")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import changeover  # noqa: E402


def read(name):
    with open(os.path.join(CASES, name)) as case:
        return case.read()


def test_parse_sweep():
    trials, checks = changeover.parse_log(read("sweep.log"))
    assert len(trials) == 6
    assert checks == {"reset": ("11111", False), "load": ("00000", True)}
    assert [trial["count"] for trial in trials if not trial["good"]] == [10455]


def test_runs_group_equal_counts():
    trials, _ = changeover.parse_log(read("sweep.log"))
    grouped = changeover.runs(trials)
    assert [(run["sweep"], run["first_ps"], run["last_ps"], run["count"]) for run in grouped] == [
        ("rise", -20, -20, 5), ("rise", 0, 0, 10455), ("rise", 20, 20, 6), ("fall", -20, 20, 6)]


def test_record_counts_misses():
    lines, misses = changeover.record({"slow": read("sweep.log")})
    assert misses == 2
    assert "6 trials at the slow corner, 1 missed." in lines
    assert any(line.startswith("rise     0 ") and line.endswith("miss") for line in lines)


@pytest.mark.parametrize("name", ["unfinished.log", "garbled.log", "miscounted.log", "one_sweep.log"])
def test_bad_log_fails(name):
    with pytest.raises(changeover.ChangeoverError):
        changeover.parse_log(read(name))


def test_main_fails_on_missing_log(tmp_path):
    output = tmp_path / "changeover.rst"
    assert changeover.main(["changeover.py", str(output), "slow", str(tmp_path / "none.log")]) == 1
    assert not output.exists()
