import tomllib
from pathlib import Path

import pytest

from tools import crossings
from tools.crossings import Run

CASES = Path(__file__).parent / "cases"

# name: process, vdd, vddd, temperature, passives
EXPECTED = {
    "ss_cold_3v6": ("ss", 3.6, 1.32, -40, "wcs"),
    "ff_hot_3v0": ("ff", 3.0, 1.08, 125, "bcs"),
    "ss_bcs_cold_3v0": ("ss", 3.0, 1.08, -40, "bcs"),
    "ss_bcs_cold_3v6": ("ss", 3.6, 1.32, -40, "bcs"),
    "ss_bcs_hot_3v0": ("ss", 3.0, 1.08, 125, "bcs"),
    "ss_bcs_hot_3v6": ("ss", 3.6, 1.32, 125, "bcs"),
    "ff_wcs_cold_3v0": ("ff", 3.0, 1.08, -40, "wcs"),
    "ff_wcs_cold_3v6": ("ff", 3.6, 1.32, -40, "wcs"),
    "ff_wcs_hot_3v0": ("ff", 3.0, 1.08, 125, "wcs"),
    "ff_wcs_hot_3v6": ("ff", 3.6, 1.32, 125, "wcs"),
    "sf_cold_3v0": ("sf", 3.0, 1.08, -40, None),
    "sf_cold_3v6": ("sf", 3.6, 1.32, -40, None),
    "sf_hot_3v0": ("sf", 3.0, 1.08, 125, None),
    "sf_hot_3v6": ("sf", 3.6, 1.32, 125, None),
    "fs_cold_3v0": ("fs", 3.0, 1.08, -40, None),
    "fs_cold_3v6": ("fs", 3.6, 1.32, -40, None),
    "fs_hot_3v0": ("fs", 3.0, 1.08, 125, None),
    "fs_hot_3v6": ("fs", 3.6, 1.32, 125, None),
}


def generated(tmp_path):
    source = tmp_path / "signoff" / "nentap.toml"
    source.parent.mkdir()
    source.write_text('include = "signoff/nentap.limits.toml"\n')
    path = crossings.write_config(tmp_path, "signoff/nentap.toml", "build/crossings")
    return tomllib.loads(path.read_text())


def test_configuration_holds_exactly_the_crossings(tmp_path):
    config = generated(tmp_path)
    assert config["include"] == "signoff/nentap.toml"
    found = {}
    for corner in config["corner"]:
        passives = {corner.get(key) for key in ("res", "cap", "hbt")}
        assert len(passives) == 1
        found[corner["name"]] = (corner["process"], corner["vdd"], corner["params"]["vddd"],
                                 corner["temp"], passives.pop())
    assert found == EXPECTED
    assert len(config["corner"]) == len(EXPECTED)


def test_every_planned_corner_is_configured(tmp_path):
    names = {corner["name"] for corner in generated(tmp_path)["corner"]}
    for run in crossings.PLAN:
        assert set(run.corners) <= names, run.bench


def test_power_down_runs_at_the_skewed_hot_crossing():
    runs = {run.bench: run for run in crossings.PLAN}
    assert set(runs["power_down"].corners) == {"ss_cold_3v6", "ff_hot_3v0", "sf_cold_3v6", "sf_hot_3v6",
                                                "fs_cold_3v6", "fs_hot_3v6"}
    assert runs["power_down"].options == ("--at", "vdd=3.0,3.1,3.2,3.3,3.4,3.5,3.6")


def test_missing_source_fails(tmp_path):
    with pytest.raises(crossings.CrossingsError):
        crossings.write_config(tmp_path, "signoff/nentap.toml", "build/crossings")
    assert not (tmp_path / "build").exists()
    assert crossings.main(["--source", "signoff/no_such.toml", "--generate-only"]) == 1


def case(bench, corner, code=1):
    text = CASES / f"crossings_{bench}_{corner}.txt"
    return {"text": text.read_text() if text.is_file() else "", "code": code}


LOOP_ROWS = [{"name": "phase_margin", "figure": "phase_margin_deg", "min": 55, "max": None,
              "unit": "deg"}]
STRING_ROWS = [{"name": "string_ratio", "figure": "ratio_error_pct", "min": -0.1, "max": 0.1,
                "unit": "%"}]


def test_miss_is_marked_at_its_corner():
    corners = ("ss_cold_3v6", "ff_hot_3v0")
    run = Run("loop", "amplifier", corners)
    results = {corner: case("loop", corner) for corner in corners}
    table = crossings.collect(run, LOOP_ROWS, results)["table"]["phase_margin"]
    assert (table["ss_cold_3v6"].status, table["ss_cold_3v6"].value) == ("met", 79.03)
    assert (table["ff_hot_3v0"].status, table["ff_hot_3v0"].value) == ("missed", 54.2)


def test_failed_and_silent_corners_fail():
    corners = ("ss_cold_3v6", "ss_bcs_hot_3v0", "ff_wcs_hot_3v6")
    run = Run("string", "string", corners)
    results = {corner: case("string", corner) for corner in corners}
    table = crossings.collect(run, STRING_ROWS, results)["table"]["string_ratio"]
    assert (table["ss_cold_3v6"].status, table["ss_cold_3v6"].value) == ("met", 0.00972595)
    assert table["ss_bcs_hot_3v0"].status == "failed"
    assert "Timestep too small" in table["ss_bcs_hot_3v0"].note
    assert table["ff_wcs_hot_3v6"].status == "failed"


def test_the_verdict_is_signoff_own():
    assert crossings.judge_cell([0.05], ("missed", "0.2 % (at least -0.1, at most 0.1) at x")).status \
        == "missed"
    met = crossings.judge_cell(None, ("met", "0.05 % (at least -0.1, at most 0.1) at x"))
    assert (met.status, met.value) == ("met", 0.05)
    assert crossings.judge_cell([0.05, -0.2], None).value == -0.2
    assert crossings.judge_cell([-0.2, 0.05], None).value == -0.2
    assert crossings.judge_cell([0.05], None).status == "unjudged"
    assert crossings.judge_cell(None, None).status == "failed"
    assert crossings.judge_cell(None, ("not measured", "no value")).status == "failed"


def test_garbled_output_fails():
    run = Run("string", "string", ("ss_cold_3v6",))
    printed = ("string ss_cold_3v6: ratio_error_pct=0.01\n"
               "row string_ratio, met on the schematic: 0.01 % (at least -0.1, at most 0.1) at ss_cold_3v6\n")

    def status(text, code=0):
        result = {"ss_cold_3v6": {"text": text, "code": code}}
        return crossings.collect(run, STRING_ROWS, result)["table"]["string_ratio"]["ss_cold_3v6"]

    assert status(printed).status == "met"
    assert status("string ss_cold_3v6: ratio_error_pct=nan\n").status == "failed"
    assert status(printed + "segmentation fault\n").status == "failed"
    assert status(printed, code=2).status == "failed"
    assert status(printed.replace(": 0.01 %", ": x %")).status == "failed"
    assert status(printed.splitlines()[1] + "\n").status == "failed"


def test_mismatch_rows_give_way_to_their_plain_row():
    config = {"spec": [
        {"name": "offset", "figure": "offset.offset_mv", "min": -12, "max": 12, "samples": 50},
        {"name": "quiescent_current", "figure": "quiescent.idd_ua", "max": 150},
        {"name": "quiescent_current_mismatch", "figure": "quiescent.idd_ua", "max": 150,
         "samples": 50},
    ]}
    assert [row["name"] for row in crossings.bench_rows(config, "offset")] == ["offset"]
    assert [row["name"] for row in crossings.bench_rows(config, "quiescent")] \
        == ["quiescent_current"]
