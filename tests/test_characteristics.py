"""Datasheet characteristics table tests"""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from characteristics import TableError, table  # noqa: E402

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
