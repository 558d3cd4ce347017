"""Datasheet characteristics table tests"""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from characteristics import TableError, model_table, table  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "characteristics"


def test_rows_keep_order_corners_and_samples():
    text = table(CASE / "signoff" / "config.toml", CASE / "spec")
    assert text.index("amplifier gain") < text.index("model against transistors")
    gain = text.split("amplifier gain")[1].split("* -")[0].split("\n")
    assert [line.strip() for line in gain[1:5]] == ["- at least 50", "- 61.2", "- 55", "- 58.5"]
    agreement = text.split("model against transistors")[1].split("\n")
    assert agreement[2].strip() == "- 12, 31.5"
    assert "- model against the extracted pixel" in text
    assert "- met on the schematic" in text


def test_missing_table_fails(tmp_path):
    shutil.copy(CASE / "spec" / "values.csv", tmp_path / "values.csv")
    with pytest.raises(TableError):
        table(CASE / "signoff" / "config.toml", tmp_path)


def test_garbled_table_fails(tmp_path):
    shutil.copy(CASE / "spec" / "values.csv", tmp_path / "values.csv")
    (tmp_path / "table.md").write_text("| Row | Limit |\n|---|---|\n| amplifier gain | at least 50 |\n")
    with pytest.raises(TableError):
        table(CASE / "signoff" / "config.toml", tmp_path)


def test_row_missing_from_table_fails(tmp_path):
    shutil.copy(CASE / "spec" / "values.csv", tmp_path / "values.csv")
    lines = (CASE / "spec" / "table.md").read_text().splitlines()
    (tmp_path / "table.md").write_text("\n".join(lines[:3]) + "\n")
    with pytest.raises(TableError):
        table(CASE / "signoff" / "config.toml", tmp_path)


def write_model_logs(folder, gain_by_corner, garble=None):
    names = ["gain_uv_per_e", "baseline_mv", "rise_ns", "return_half_ns", "discharge_v_per_us", "enc_e",
             "offset_mv", *[f"trim_shift_mv_c{code}" for code in range(1, 8)], "delay_ns", "pulse_offset_mv"]
    for corner, gain in gain_by_corner.items():
        run = folder / "model" / corner
        run.mkdir(parents=True)
        lines = ["running the extracted pixel"] + [f"{name} = {index + 1.5}" for index, name in enumerate(names)]
        lines[1] = f"gain_uv_per_e = {gain}"
        if garble and corner == garble:
            lines[3] = "rise_ns = fast"
        (run / "command.log").write_text("\n".join(lines) + "\n")


def test_model_parameters_by_corner(tmp_path):
    write_model_logs(tmp_path, {"tt": 20.243, "ss_cold": 18.827, "ff_hot": 21.61})
    text = model_table(tmp_path)
    gain = text.split("   * - Gain\n")[1].split("\n")
    assert [line.strip() for line in gain[:5]] == ["- 20.24", "- 18.83", "- 21.61", "- uV/e", "- extracted pixel"]
    assert "Trim shift of code 7" in text


def test_model_log_missing_fails(tmp_path):
    write_model_logs(tmp_path, {"tt": 20.2, "ss_cold": 18.8})
    with pytest.raises(TableError):
        model_table(tmp_path)


def test_model_log_garbled_fails(tmp_path):
    write_model_logs(tmp_path, {"tt": 20.2, "ss_cold": 18.8, "ff_hot": 21.6}, garble="ss_cold")
    with pytest.raises(TableError):
        model_table(tmp_path)
