"""Tests of the datasheet table writer."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
ROWS = [
    {"name": "cutoff", "figure": "ac.f3db_mhz", "about": "cutoff after calibration"},
    {"name": "thd", "figure": "thd.thd_db", "about": "THD at 4 MHz"},
]


def write_table(tmp_path, body):
    path = tmp_path / "table.md"
    path.write_text(HEADER + body)
    return path


def test_rows_keep_the_configuration_order_and_get_their_bench(tmp_path):
    path = write_table(tmp_path, "| THD at 4 MHz | at most -40 | -51 | dB | typ | -60 | -51 | met |\n"
                                 "| cutoff after calibration | at least 37.6 | 38.1 | MHz | typ | 38.1 | 41 | met |\n")
    lines = datasheet.table(ROWS, datasheet.load_table(path)).splitlines()
    assert lines[2].startswith("| cutoff |") and lines[2].endswith("| ac |")
    assert lines[3].startswith("| thd |") and "| -51 |" in lines[3]


def test_missing_row_fails(tmp_path):
    path = write_table(tmp_path, "| THD at 4 MHz | at most -40 | -51 | dB | typ | -60 | -51 | met |\n")
    with pytest.raises(ValueError):
        datasheet.table(ROWS, datasheet.load_table(path))


def test_garbled_table_fails(tmp_path):
    path = write_table(tmp_path, "| THD at 4 MHz | at most -40 |\n")
    with pytest.raises(ValueError):
        datasheet.load_table(path)
    (tmp_path / "other.md").write_text("no table here\n")
    with pytest.raises(ValueError):
        datasheet.load_table(tmp_path / "other.md")


def test_document_without_markers_fails():
    with pytest.raises(ValueError):
        datasheet.replace_between("no markers", "table")


def test_block_is_replaced_between_markers():
    text = f"intro\n{datasheet.BEGIN}\nold\n{datasheet.END}\noutro\n"
    result = datasheet.replace_between(text, "new")
    assert "old" not in result and "new" in result and result.endswith("outro\n")
