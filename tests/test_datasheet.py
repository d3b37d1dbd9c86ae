"""Tests of the datasheet table writer."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
EXTRACTED = {"gm_cell", "ref_ladder"}
ROWS = [
    {"name": "cutoff", "figure": "ac.f3db_mhz", "about": "cutoff after calibration"},
    {"name": "thd", "figure": "thd.thd_db", "about": "THD at 4 MHz"},
]


def write_table(tmp_path, body):
    path = tmp_path / "table.md"
    path.write_text(HEADER + body)
    return path


def test_rows_keep_the_configuration_order_and_get_their_bench(tmp_path):
    path = write_table(tmp_path, "| THD at 4 MHz | at most -40 | -51 | dB | typ | -60 | -51 | met on the schematic |\n"
                                 "| cutoff after calibration | at least 37.6 | 38.1 | MHz | typ | 38.1 | 41 | missed on the schematic |\n")
    lines = datasheet.table(ROWS, datasheet.load_table(path), EXTRACTED).splitlines()
    assert lines[2].startswith("| cutoff |")
    assert lines[2].endswith("| missed | ac | extracted gm_cell and ref_ladder, other blocks schematic |")
    assert lines[3].startswith("| thd |") and "| -51 |" in lines[3] and "| met | thd |" in lines[3]
    assert "on the schematic" not in "\n".join(lines)


def test_missing_row_fails(tmp_path):
    path = write_table(tmp_path, "| THD at 4 MHz | at most -40 | -51 | dB | typ | -60 | -51 | met |\n")
    with pytest.raises(ValueError):
        datasheet.table(ROWS, datasheet.load_table(path), EXTRACTED)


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


# specification table of the datasheet

CORNERS = ["typ", "slow_hot"]
SPEC_ROWS = [
    {"name": "cutoff", "figure": "ac.f3db_mhz", "min": 37.6, "max": 42.4, "unit": "MHz",
     "about": "-3 dB cutoff after calibration"},
    {"name": "cutoff_mismatch", "figure": "ac.f3db_mhz", "min": 37.6, "max": 42.4, "samples": 3, "unit": "MHz",
     "about": "-3 dB cutoff after calibration, mismatch samples"},
    {"name": "thd", "figure": "thd.thd_db", "max": -40, "unit": "dB", "about": "THD at 4 MHz"},
    {"name": "model_fit", "figure": "model.fit_error_pct", "max": 1, "unit": "%", "about": "fit error"},
]
SPEC_TABLE = (
    "| -3 dB cutoff after calibration | at least 37.6, at most 42.4 | 41.9 | MHz | slow_hot | 39.1 | 41.9 | met |\n"
    "| -3 dB cutoff after calibration, mismatch samples | at least 37.6, at most 42.4 | 38.6 | MHz | typ sample 2 "
    "| 38.6 | 40.2 | met |\n"
    "| THD at 4 MHz | at most -40 | -43.3 | dB | slow_hot | -51.4 | -43.3 | met |\n"
    "| fit error | at most 1 |  | % |  |  |  | not measured |\n"
)
VALUES = """row,where,value,unit,netlist
cutoff,typ,39.1,MHz,schematic
cutoff,slow_hot,41.9,MHz,schematic
cutoff_mismatch,typ sample 1,39.5,MHz,schematic
cutoff_mismatch,typ sample 2,38.6,MHz,schematic
cutoff_mismatch,typ sample 3,40.2,MHz,schematic
thd,typ,-51.4,dB,schematic
thd,slow_hot,-43.3,dB,schematic
"""


def spec_lines(tmp_path, values=VALUES, table_text=SPEC_TABLE):
    (tmp_path / "values.csv").write_text(values)
    results = datasheet.load_table(write_table(tmp_path, table_text))
    text = datasheet.spec_table(SPEC_ROWS, results, datasheet.load_values(tmp_path / "values.csv"),
                                CORNERS, {"gm_cell"})
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in text.splitlines()[2:]]


def test_margin_of_a_min_row_has_the_sign_of_the_miss():
    row = {"min": 34.0}
    assert datasheet.margin(row, 35.85) == pytest.approx(1.85)
    assert datasheet.margin(row, 29.71) == pytest.approx(-4.29)


def test_margin_of_a_max_row_has_the_sign_of_the_miss():
    row = {"max": 5.0}
    assert datasheet.margin(row, 4.557) == pytest.approx(0.443)
    assert datasheet.margin(row, 5.53) == pytest.approx(-0.53)


def test_margin_takes_the_nearer_limit_from_either_side():
    row = {"min": 39.2, "max": 40.8}
    assert datasheet.margin(row, 39.3) == pytest.approx(0.1)
    assert datasheet.margin(row, 40.7) == pytest.approx(0.1)
    assert datasheet.margin(row, 41.96) == pytest.approx(-1.16)
    assert datasheet.margin(row, 39.11) == pytest.approx(-0.09)
    assert datasheet.margin({}, 1.0) is None


def test_spec_table_lines_and_sources(tmp_path):
    lines = spec_lines(tmp_path)
    cutoff = [line for line in lines if line[0] == "cutoff"]
    assert [line[2] for line in cutoff] == ["typ", "slow_hot"]
    assert cutoff[0][1] == "-3 dB cutoff after calibration" and cutoff[1][1] == ""
    assert cutoff[1][5] == "+0.5" and cutoff[1][7] == "met"
    assert cutoff[0][8] == "extracted gm_cell, other blocks schematic"
    thd = [line for line in lines if line[0] == "thd"]
    assert thd[1][5] == "+3.3" and thd[1][6] == "dB"
    model = [line for line in lines if line[0] == "model_fit"]
    assert len(model) == 1 and model[0][7] == "not measured in this run" and model[0][8] == "Verilog-A model"


def test_missed_line_is_negative(tmp_path):
    lines = spec_lines(tmp_path, VALUES.replace("thd,slow_hot,-43.3", "thd,slow_hot,-38.5"))
    line = [line for line in lines if line[0] == "thd"][1]
    assert line[5] == "-1.5" and line[7] == "missed"


def test_samples_give_least_and_greatest_in_either_order(tmp_path):
    shuffled = VALUES.replace("typ sample 1,39.5", "typ sample 1,40.2").replace("typ sample 3,40.2",
                                                                                "typ sample 3,39.5")
    for values, greatest in ((VALUES, 3), (shuffled, 1)):
        lines = [line for line in spec_lines(tmp_path, values) if line[0] == "cutoff_mismatch"]
        assert lines[0][2] == "typ, least of 3 samples (sample 2)" and lines[0][4] == "38.6"
        assert lines[1][2] == f"typ, greatest of 3 samples (sample {greatest})" and lines[1][4] == "40.2"
        assert lines[2][4] == "39.433" and lines[3][5] == "" and lines[3][7] == "reported"
    reversed_values = "\n".join([VALUES.splitlines()[0]] + VALUES.splitlines()[1:][::-1]) + "\n"
    lines = [line for line in spec_lines(tmp_path, reversed_values) if line[0] == "cutoff_mismatch"]
    assert lines[0][2].endswith("(sample 2)") and lines[1][2].endswith("(sample 3)")


def test_value_missing_from_values_fails(tmp_path):
    with pytest.raises(ValueError, match="no value at slow_hot"):
        spec_lines(tmp_path, VALUES.replace("thd,slow_hot,-43.3,dB,schematic\n", ""))
    with pytest.raises(ValueError, match="no value in values.csv"):
        spec_lines(tmp_path, "\n".join(line for line in VALUES.splitlines() if not line.startswith("thd,")))
    with pytest.raises(ValueError, match="2 samples, expected 3"):
        spec_lines(tmp_path, VALUES.replace("cutoff_mismatch,typ sample 3,40.2,MHz,schematic\n", ""))


def test_values_of_a_row_not_measured_fail(tmp_path):
    with pytest.raises(ValueError, match="not measured"):
        spec_lines(tmp_path, VALUES + "model_fit,typ,0.4,%,model\n")


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    for text in (VALUES + "thd,fast_cold,-44\n",
                 VALUES + "thd,fast_cold,about -44,dB,schematic\n",
                 VALUES + "thd,fast_cold,,dB,schematic\n",
                 VALUES + "thd,fast_cold,nan,dB,schematic\n",
                 VALUES.replace("row,where", "name,where"),
                 ""):
        path.write_text(text)
        with pytest.raises(ValueError):
            datasheet.load_values(path)


def test_unknown_bench_has_no_source():
    with pytest.raises(ValueError):
        datasheet.source("scope", {"gm_cell"})
    assert datasheet.source("cell", set()) == "schematic gm_cell"
    assert datasheet.source("comparator", {"gm_cell"}) == "schematic"


def test_sources_name_every_extracted_cell():
    print("the drawn ladder and latch show in the sources of the benches that hold them")
    drawn = {"gm_cell", "ref_ladder", "strongarm"}
    assert datasheet.source("ac", drawn) == "extracted gm_cell, ref_ladder and strongarm, other blocks schematic"
    assert datasheet.source("comparator", drawn) == "extracted ref_ladder and strongarm, other blocks schematic"
    assert datasheet.source("bias_startup", drawn) == "schematic"
    assert datasheet.source("reset_residue", {"gm_cell"}) == "extracted gm_cell, other blocks schematic"
    assert datasheet.source("ref_buffer_loop", drawn) == "extracted ref_ladder, other blocks schematic"


def test_sources_with_every_block_drawn_name_no_schematic():
    print("a bench whose blocks are all drawn names no schematic block")
    drawn = set(datasheet.CELLS)
    assert datasheet.source("ac", drawn) == ("extracted gm_cell, ref_ladder, strongarm, cmp_front, tail_dac, cgm_bias "
                                             "and ref_buffer")
    assert datasheet.source("comparator", drawn) == "extracted ref_ladder, cmp_front, strongarm and ref_buffer"
    assert datasheet.source("ref_buffer_loop", drawn - {"ref_buffer"}) == "extracted ref_ladder, other blocks schematic"



def test_drawn_cells_count_as_extracted(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "gm_cell"\nschematic = "a.sp"\nextracted = "x.spice"\n\n'
                      '[[cell]]\nname = "strongarm"\nschematic = "b.sp"\nlayout = "b.gds"\n\n'
                      '[[cell]]\nname = "tail_dac"\nschematic = "c.sp"\n')
    assert datasheet.extracted_cells(config) == {"gm_cell", "strongarm"}


def write_run(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n\n'
                      '[[corner]]\nname = "slow_hot"\nprocess = "ss"\nvdd = 1.14\ntemp = 85\nres = "wcs"\n\n'
                      '[[cell]]\nname = "gm_cell"\nschematic = "cells/gm_cell.sp"\nextracted = "x.spice"\n\n'
                      + "".join(f"[[spec]]\n" + "".join(f"{key} = {value!r}\n".replace("'", '"')
                                                        for key, value in row.items()) + "\n"
                                for row in SPEC_ROWS))
    spec = tmp_path / "out" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(VALUES)
    (spec / "table.md").write_text(HEADER + SPEC_TABLE)
    return config, tmp_path / "out"


def test_main_writes_readme_and_datasheet_from_one_run(tmp_path):
    config, out = write_run(tmp_path)
    readme = tmp_path / "README.md"
    readme.write_text(f"intro\n{datasheet.BEGIN}\nold\n{datasheet.END}\n")
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"{datasheet.CORNERS_BEGIN}\n{datasheet.CORNERS_END}\n"
                     f"{datasheet.SPEC_BEGIN}\nold\n{datasheet.SPEC_END}\n")
    code = datasheet.main(["--config", str(config), "--out-dir", str(out), "--run", "run 7",
                           str(readme), str(sheet)])
    assert code == 0
    assert "Figures from run 7." in readme.read_text() and "| thd | at most -40 |" in readme.read_text()
    text = sheet.read_text()
    assert "| slow_hot | ss | 1.14 V | 85 C | wcs | typical | typical |" in text
    assert "Figures from run 7." in text and "| cutoff | | slow_hot |" in text and "\nold\n" not in text


def test_main_writes_nothing_when_a_document_lacks_markers(tmp_path):
    config, out = write_run(tmp_path)
    readme = tmp_path / "README.md"
    readme.write_text(f"{datasheet.BEGIN}\nold\n{datasheet.END}\n")
    other = tmp_path / "other.md"
    other.write_text("no markers\n")
    code = datasheet.main(["--config", str(config), "--out-dir", str(out), "--run", "run 7",
                           str(readme), str(other)])
    assert code == 1 and "\nold\n" in readme.read_text()


def test_main_fails_without_values(tmp_path):
    config, out = write_run(tmp_path)
    (out / "spec" / "values.csv").unlink()
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"{datasheet.SPEC_BEGIN}\nold\n{datasheet.SPEC_END}\n")
    assert datasheet.main(["--config", str(config), "--out-dir", str(out), "--run", "run 7", str(sheet)]) == 1
    assert "\nold\n" in sheet.read_text()
