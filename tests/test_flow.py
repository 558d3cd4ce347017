"""Flow report reader tests"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")
sys.path.insert(0, os.path.join(ROOT, "flow"))

from figures import FigureError, judge_figures, route_violations  # noqa: E402


def read(name):
    with open(os.path.join(CASES, name)) as case:
        return case.read()


def test_clean_route():
    assert route_violations(read("route_clean.log")) == 0


def test_final_count_wins():
    assert route_violations(read("route_dirty.log")) == 3


@pytest.mark.parametrize("text", [read("route_cut.log"), "", "Number of violations = 0."])
def test_unfinished_route_fails(text):
    with pytest.raises(FigureError):
        route_violations(text)


def test_judge_figures():
    figures = judge_figures(read("judge.log"))
    assert figures["setup_slack_ns"] == 0.0
    assert figures["hold_slack_ns"] == pytest.approx(0.2724)
    assert figures["die_area_um2"] == pytest.approx(9270.80)
    assert figures["cells"] == 91


@pytest.mark.parametrize("name", ["judge_garbled.log", "judge_short.log", "judge_unconstrained.log"])
def test_bad_judge_fails(name):
    with pytest.raises(FigureError):
        judge_figures(read(name))


def test_script_fails_without_flow():
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "flow.py"), "pixel_logic"],
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "route_violations =" not in result.stdout
