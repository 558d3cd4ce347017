"""HIT-to-IN coupling measure tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
from coupling import NetlistError, coupling, spice_value  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "coupling.py"), *map(str, args)],
                          capture_output=True, text=True)


def figure(stdout, name="hit_in_ff"):
    for line in stdout.splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name:
            return float(value)
    raise AssertionError(f"no {name} in {stdout!r}")


def test_known_answer_sums_both_orders():
    result = run(CASES / "coupled.spice")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(0.15, rel=1e-6)


def test_nets_in_either_order_give_the_same_sum():
    text = (CASES / "coupled.spice").read_text()
    assert coupling(text, "pixel", "IN", "HIT") == pytest.approx(coupling(text, "pixel", "HIT", "IN"))


def test_other_pairs_and_subcircuits_are_left_out():
    text = (CASES / "coupled.spice").read_text()
    assert coupling(text, "pixel", "IN", "VSS") == pytest.approx(5.7e-15)
    assert coupling(text, "other", "HIT", "IN") == pytest.approx(5e-15)


def test_extracted_netlist_without_coupling_gives_zero():
    result = run(CASES / "uncoupled.spice")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == 0.0


def test_netlist_without_capacitance_fails():
    result = run(CASES / "schematic.spice")
    assert result.returncode != 0
    assert "not an extracted netlist" in result.stderr


def test_garbled_value_fails():
    result = run(CASES / "garbled.spice")
    assert result.returncode != 0
    assert "hit_in_ff" not in result.stdout


def test_missing_netlist_fails():
    result = run(CASES / "absent.spice")
    assert result.returncode != 0
    assert "hit_in_ff" not in result.stdout


def test_missing_subcircuit_or_port_fails():
    text = (CASES / "uncoupled.spice").read_text()
    with pytest.raises(NetlistError, match="no subcircuit"):
        coupling(text, "disc", "HIT", "IN")
    with pytest.raises(NetlistError, match="not a port"):
        coupling(text, "pixel", "HIT", "OUT")


def test_spice_scales():
    assert spice_value("0.5f") == pytest.approx(0.5e-15)
    assert spice_value("2.5E-16") == pytest.approx(2.5e-16)
    assert spice_value("1p") == pytest.approx(1e-12)
    assert spice_value("1meg") == pytest.approx(1e6)
    assert spice_value("3fF") == pytest.approx(3e-15)
    with pytest.raises(NetlistError):
        spice_value("{cwire}")
