"""Bench surroundings tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pixelbench  # noqa: E402


def sources(lines):
    return {line.split()[0]: line.split()[3] for line in lines if line[:1] in "vi" and len(line.split()) == 4}


def test_levels_follow_the_code_and_threshold():
    levels = sources(pixelbench.surroundings(1.08, vthr=0.41, code=6))
    assert levels["vthrs"] == "0.41"
    assert [levels["vt0"], levels["vt1"], levels["vt2"]] == ["0.0", "1.08", "1.08"]
    assert levels["vdd"] == "1.08"
    assert levels["vddb"] == "1.08"


def test_code_one_sets_bit_zero_only():
    levels = sources(pixelbench.surroundings(1.2, code=1))
    assert [levels["vt0"], levels["vt1"], levels["vt2"]] == ["1.2", "0.0", "0.0"]


def test_no_parameter_left_for_ngspice():
    assert not any("{" in line for line in pixelbench.surroundings(1.32))


def test_missing_include_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(pixelbench, "SURROUNDINGS", tmp_path / "surroundings.inc")
    with pytest.raises(pixelbench.BenchError):
        pixelbench.surroundings(1.2)


def test_include_without_a_code_source_fails(monkeypatch, tmp_path):
    include = tmp_path / "surroundings.inc"
    include.write_text("vdd vdd 0 {vdd}\nvthrs vthr_src 0 0.6\nvt0 t0_src 0 0\nvt1 t1_src 0 0\n")
    monkeypatch.setattr(pixelbench, "SURROUNDINGS", include)
    with pytest.raises(pixelbench.BenchError, match="vt2"):
        pixelbench.surroundings(1.2)


def test_garbled_source_line_fails(monkeypatch, tmp_path):
    include = tmp_path / "surroundings.inc"
    include.write_text("vthrs vthr_src 0 dc 0.6 ac 1\nvt0 t0_src 0 0\nvt1 t1_src 0 0\nvt2 t2_src 0 0\n")
    monkeypatch.setattr(pixelbench, "SURROUNDINGS", include)
    with pytest.raises(pixelbench.BenchError, match="vthrs"):
        pixelbench.surroundings(1.2)
