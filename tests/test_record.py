"""Crossing and mismatch record tests"""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import record  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "record"


def cells(lines):
    found = [re.match(r"^\s*(?:\* )?- ?(.*)$", line) for line in lines]
    return [match[1] for match in found if match]


def test_figures_and_rows_of_one_run():
    text = (CASES / "crossings" / "stability.slow.log").read_text()
    figures, rows = record.parse_sim_log(text, "stability")
    assert figures["phase_margin_deg"] == "85.689"
    assert figures["unity_gain_mhz"] == "17.601"
    assert rows == [("stability", "met on the schematic", "85.6888 deg (at least 60)")]


def test_missed_row_is_kept_in_either_order():
    for corners in (["slow", "fast"], ["fast", "slow"]):
        lines = record.crossings(CASES / "crossings", corners, ["stability"])
        text = "\n".join(lines)
        assert "stability missed on the schematic (48.5 deg (at least 60))" in text
        assert "stability met on the schematic (85.6888 deg (at least 60))" in text
        order = [cell for cell in cells(lines) if cell in ("slow", "fast")]
        assert order == corners


def test_failed_run_is_recorded_as_failed():
    text = "\n".join(record.crossings(CASES / "crossings", ["broken"], ["stability"]))
    assert "run failed: error stability broken: ngspice stopped: timestep too small" in text


def test_missing_crossing_log_fails():
    with pytest.raises(record.RecordError, match="no log"):
        record.crossings(CASES / "crossings", ["cold"], ["stability"])


def test_garbled_figure_line_fails():
    with pytest.raises(record.RecordError, match="cannot read"):
        record.parse_sim_log("stability slow: phase_margin_deg=85.7, unity_gain_mhz", "stability")


def test_figures_of_another_bench_are_not_taken():
    figures, _ = record.parse_sim_log("noise slow: enc_e=120.5", "stability")
    assert figures is None


def test_every_sample_is_a_row_with_failures_kept():
    lines = record.mismatch(CASES / "samples")
    text = "\n".join(lines)
    assert "210.5" in text and "58.2" in text and "7.02" in text
    assert "run failed: ngspice failed on uniformity.sp: Error: no convergence" in text
    assert cells(lines)[:7] == ["Corner", "Sample", *record.MISMATCH_FIGURES]


def test_samples_sorted_by_number():
    values = cells(record.mismatch(CASES / "samples"))
    first = values.index("210.5")
    second = values.index("190.0")
    assert first < second


def test_folder_without_samples_fails(tmp_path):
    with pytest.raises(record.RecordError, match="no sample folders"):
        record.mismatch(tmp_path)


def test_corner_without_samples_is_recorded():
    text = "\n".join(record.mismatch(CASES / "samples", ["tt", "ff_hot"]))
    assert "no sample ran" in text
    assert text.count("no sample ran") == 1
