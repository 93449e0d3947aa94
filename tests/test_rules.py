#!/usr/bin/env python3
import math
import subprocess
import sys
from pathlib import Path

import pytest

from layout.rules import LayoutError, load_shapes, measure
from tests.cases.rule_cases import write_cases

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

# case: figures, None where no gap beside a wide line qualifies
EXPECTED = {
    "lub_pass": {"lub_nplus_areas": 1, "lub_worst_um": 7.0, "lub_violations": 0},
    "lub_fail": {"lub_worst_um": 25.0, "lub_violations": 1},
    "lub_below": {"lub_worst_um": 19.9, "lub_violations": 0},
    "lub_above": {"lub_worst_um": 20.1, "lub_violations": 1},
    "lub_near_far": {"lub_nplus_areas": 2, "lub_worst_um": 14.0, "lub_violations": 0},
    "lub_far_near": {"lub_nplus_areas": 2, "lub_worst_um": 14.0, "lub_violations": 0},
    "lub_diagonal": {"lub_worst_um": math.hypot(3.5, 4.5), "lub_violations": 0},
    "lub_wells": {"lub_nplus_areas": 1, "lub_worst_um": 12.0, "lub_violations": 0},
    "lub_no_tie": {"lub_nplus_areas": 1, "lub_worst_um": math.inf, "lub_violations": 1},
    "metal1_pass": {"lub_nplus_areas": 0, "lub_worst_um": 0.0, "metal1_wide_violations": 0, "metal1_wide_min_space_um": 0.25},
    "metal1_fail": {"metal1_wide_violations": 1, "metal1_wide_min_space_um": 0.2},
    "metal1_below": {"metal1_wide_violations": 1, "metal1_wide_min_space_um": 0.215},
    "metal1_above": {"metal1_wide_violations": 0, "metal1_wide_min_space_um": 0.225},
    "metal1_narrow": {"metal1_wide_violations": 0, "metal1_wide_min_space_um": None},
    "metal1_exact": {"metal1_wide_violations": 0, "metal1_wide_min_space_um": None},
    "threshold": {
        "metal1_wide_violations": 1, "metal1_wide_min_space_um": 0.2,
        "metal2_wide_violations": 0, "metal2_wide_min_space_um": None,
    },
    "metal1_short_run": {"metal1_wide_violations": 1, "metal1_wide_min_space_um": 0.2},
    "metal2_short_run": {"metal2_wide_violations": 0, "metal2_wide_min_space_um": 0.3},
    "metal2_long_run": {"metal2_wide_violations": 1, "metal2_wide_min_space_um": 0.22},
    "metal2_near_far": {"metal2_wide_violations": 1, "metal2_wide_min_space_um": 0.22},
    "metal2_far_near": {"metal2_wide_violations": 1, "metal2_wide_min_space_um": 0.22},
    "metal2_pair": {"metal2_wide_violations": 1, "metal2_wide_min_space_um": 0.2},
    "metal2_very_wide": {"metal2_wide_violations": 1, "metal2_wide_min_space_um": 0.4},
    "metal2_very_wide_short": {"metal2_wide_violations": 0, "metal2_wide_min_space_um": 0.4},
    "metal2_very_wide_pass": {"metal2_wide_violations": 0, "metal2_wide_min_space_um": 0.65},
    "stack": {
        "metal1_wide_violations": 0, "metal2_wide_violations": 0,
        "metal3_wide_violations": 1, "metal3_wide_min_space_um": 0.23,
        "metal4_wide_violations": 1, "metal4_wide_min_space_um": 0.22,
        "metal5_wide_violations": 1, "metal5_wide_min_space_um": 0.2,
        "topmetal2_wide_violations": 0,
    },
    "topmetal2_fail": {"topmetal2_wide_violations": 1, "topmetal2_wide_min_space_um": 4.0},
    "topmetal2_pass": {"topmetal2_wide_violations": 0, "topmetal2_wide_min_space_um": 5.5},
    "topmetal2_short_run": {"topmetal2_wide_violations": 0, "topmetal2_wide_min_space_um": None},
    "topmetal2_narrow": {"topmetal2_wide_violations": 0, "topmetal2_wide_min_space_um": None},
}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return write_cases(tmp_path_factory.mktemp("rule_cases"))


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("name", EXPECTED)
def test_figures(cases, name):
    figures = measure(load_shapes(cases[name]))
    for figure, expected in EXPECTED[name].items():
        if expected is None or isinstance(expected, int) or math.isinf(expected):
            assert figures[figure] == expected, figure
        else:
            assert figures[figure] == pytest.approx(expected, abs=0.002), figure


@pytest.mark.parametrize("name, code", [("lub_pass", 0), ("lub_above", 1), ("metal1_above", 0), ("metal1_below", 1), ("topmetal2_fail", 1)])
def test_command(cases, name, code):
    result = run(cases[name])
    assert result.returncode == code, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert len(lines) == 15
    assert float(lines["lub_worst_um"]) == pytest.approx(measure(load_shapes(cases[name]))["lub_worst_um"], abs=1e-3)


def test_named_cell(cases):
    assert run(cases["lub_fail"], "--cell", "lub_fail").returncode == 1
    assert run(cases["lub_fail"], "--cell", "nentap_output").returncode == 2


@pytest.mark.parametrize("name", ["missing", "garbled", "no_layers"])
def test_bad_input(cases, name, tmp_path):
    path = cases.get(name, tmp_path / "missing.gds")
    result = run(path)
    assert result.returncode == 2
    assert result.stderr and not result.stdout
    with pytest.raises(LayoutError):
        measure(load_shapes(path))
