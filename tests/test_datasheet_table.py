import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_table as sheet  # noqa: E402

CASES = ROOT / "tests" / "cases"
ROWS = [
    {"name": "gain", "figure": "transfer.gain_error_pct", "max": 0.3, "unit": "%",
     "about": "Gain error of a test row"},
    {"name": "swing", "figure": "swing.high_margin_v", "max": 0.25, "unit": "V",
     "about": "Swing of a test row"},
    {"name": "current", "figure": "quiescent.idd_ua", "max": 150, "unit": "uA",
     "about": "Current of a test row, every sample"},
]


def test_table_is_read_by_description():
    table = sheet.read_table(CASES / "datasheet_table.md")
    assert table["Gain error of a test row"]["Worst"] == "0.0734"
    assert table["Gain error of a test row"]["Where"] == "ff_hot"
    assert table["Swing of a test row"]["Status"].startswith("failed")


def test_typical_is_the_tt_figure():
    values = sheet.read_values(CASES / "datasheet_values.csv")
    assert sheet.typical(values["gain"]) == "0.028"
    assert sheet.typical(values["swing"]) == "0.406"


def test_cases_at_tt_give_their_range():
    entries = [("tt cload=1e-11", 78.3), ("ss_hot cload=1e-11", 60.0), ("tt cload=1e-10", 90.2)]
    assert sheet.typical(entries) == "78.3 to 90.2"
    assert sheet.typical([("tt vdd=3.0", -96.6), ("ff_hot vdd=3.0", -78.0)]) == "-96.6"
    assert sheet.typical([("ss_hot", 1.0)]) == "not run at tt"
    assert sheet.typical([("tt, 3sigma of 50 samples", 6.385), ("tt, 3sigma of 50 samples", -4.101)]) == "-4.101 to 6.385"
    assert sheet.typical([("tt rload=1e4", 0.1017), ("tt rload=1e12", 0.1017)]) == "0.1017"


def test_samples_give_their_range_in_either_order():
    entries = [("tt sample 1", 79.4), ("tt sample 2", 105.2), ("tt sample 3", 90.0)]
    assert sheet.typical(entries) == "79.4 to 105.2"
    assert sheet.typical(entries[::-1]) == "79.4 to 105.2"


def test_limits_are_worded_by_their_bounds():
    assert sheet.limit_text({"name": "a", "max": 0.3}) == "at most 0.3"
    assert sheet.limit_text({"name": "a", "min": 20}) == "at least 20"
    assert sheet.limit_text({"name": "a", "min": -12, "max": 12}) == "-12 to 12"
    assert sheet.limit_text({"name": "a", "stretch": True}) == "none (stretch)"
    with pytest.raises(sheet.DatasheetError):
        sheet.limit_text({"name": "a"})


def test_pending_row_is_unmet_and_failed_row_without_one_stops():
    table = sheet.read_table(CASES / "datasheet_table.md")
    values = sheet.read_values(CASES / "datasheet_values.csv")
    pending = {"nentap:spec:swing": "out of reach"}
    lines = sheet.build_rows(ROWS, table, values, pending, "nentap")
    assert [line[-1] for line in lines] == ["met", "unmet, out of reach", "met"]
    assert lines[1][4] == "0.765 (ff_hot)"
    assert lines[2][3] == "79.4 to 105.2"
    with pytest.raises(sheet.DatasheetError):
        sheet.build_rows(ROWS, table, values, {}, "nentap")


def test_source_follows_the_bench():
    table = sheet.read_table(CASES / "datasheet_table.md")
    rows = [dict(ROWS[0], figure="model.bw_error_pct"), dict(ROWS[2], figure="string.off_na")]
    lines = sheet.build_rows(rows, table, {}, {}, "nentap")
    assert lines[0][6] == "model against the extracted core"
    assert lines[1][6] == "schematic"


def test_row_missing_from_the_table_stops():
    table = sheet.read_table(CASES / "datasheet_table.md")
    row = dict(ROWS[0], about="A row that was not run")
    with pytest.raises(sheet.DatasheetError):
        sheet.build_rows([row], table, {}, {}, "nentap")


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(sheet.DatasheetError):
        sheet.read_table(tmp_path / "absent.md")
    with pytest.raises(sheet.DatasheetError):
        sheet.read_values(tmp_path / "absent.csv")

    garbled = tmp_path / "table.md"
    garbled.write_text((CASES / "datasheet_table.md").read_text() + "| only | three | cells |\n")
    with pytest.raises(sheet.DatasheetError):
        sheet.read_table(garbled)

    header = tmp_path / "header.md"
    header.write_text("| Row | Worst |\n|---|---|\n")
    with pytest.raises(sheet.DatasheetError):
        sheet.read_table(header)

    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ngain,tt,fast,%,schematic\n")
    with pytest.raises(sheet.DatasheetError):
        sheet.read_values(values)

    pending = tmp_path / "pending"
    pending.write_text("nentap:spec:swing\n")
    with pytest.raises(sheet.DatasheetError):
        sheet.read_pending(pending)


def test_main_exits_2_on_a_missing_run(tmp_path):
    assert sheet.main(["--run", f"nentap={tmp_path}", "--revision", "x", "--out", str(tmp_path / "t.rst")]) == 2
    assert sheet.main(["--run", "nentap", "--revision", "x", "--out", str(tmp_path / "t.rst")]) == 2
