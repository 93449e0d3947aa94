import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "flow" / "bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def case(name):
    return (CASES / name).read_text()


def test_violations_are_the_last_iteration():
    assert bench.route_violations(case("flow_route.log")) == 2


def test_garbled_violation_count_fails():
    with pytest.raises(bench.ReportError, match="unreadable"):
        bench.route_violations(case("flow_route_garbled.log"))


def test_log_without_violation_count_fails():
    with pytest.raises(bench.ReportError, match="no violation count"):
        bench.route_violations(case("flow_report.log"))


def test_slacks_of_a_report():
    assert bench.worst_slacks(case("flow_timing_slow.rpt")) == {"setup": 8.7111, "hold": 0.2679}


def test_garbled_slack_fails():
    with pytest.raises(bench.ReportError, match="unreadable"):
        bench.worst_slacks(case("flow_timing_garbled.rpt"))


def test_unconstrained_slack_fails():
    with pytest.raises(bench.ReportError, match="no constrained path"):
        bench.worst_slacks(case("flow_timing_unconstrained.rpt"))


def test_report_without_hold_slack_fails():
    text = case("flow_timing_slow.rpt").replace("worst slack min 0.2679\n", "")
    with pytest.raises(bench.ReportError, match="one min slack"):
        bench.worst_slacks(text)


def test_report_with_two_setup_slacks_fails():
    text = case("flow_timing_slow.rpt") + "worst slack max 1.0\n"
    with pytest.raises(bench.ReportError, match="one max slack"):
        bench.worst_slacks(text)


@pytest.mark.parametrize("slow, fast, worst", [
    ({"setup": -0.5, "hold": 0.30}, {"setup": 2.0, "hold": 0.12}, {"setup": -0.5, "hold": 0.12}),
    ({"setup": 2.0, "hold": 0.12}, {"setup": -0.5, "hold": 0.30}, {"setup": -0.5, "hold": 0.12}),
    ({"setup": 1.0, "hold": -0.2}, {"setup": 0.4, "hold": 0.1}, {"setup": 0.4, "hold": -0.2}),
    ({"setup": 0.4, "hold": 0.1}, {"setup": 1.0, "hold": -0.2}, {"setup": 0.4, "hold": -0.2}),
])
def test_worst_over_corners_in_both_orders(slow, fast, worst):
    assert bench.worst_over_corners({"slow": slow, "fast": fast}) == worst


def test_missing_corner_fails():
    with pytest.raises(bench.ReportError, match="fast"):
        bench.worst_over_corners({"slow": {"setup": 1.0, "hold": 0.1}})


def test_missing_report_fails(tmp_path):
    with pytest.raises(bench.ReportError, match="missing report"):
        bench.read_report(tmp_path / "timing_fast.rpt")


def test_liberty_of_each_corner():
    files = bench.liberty_files(case("flow_report.log"))
    assert files["slow"] == ["/opt/orfs/flow/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib"]
    assert files["fast"] == ["/opt/orfs/flow/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"]


def test_missing_liberty_corner_fails():
    text = "\n".join(line for line in case("flow_report.log").splitlines() if "-corner fast" not in line)
    with pytest.raises(bench.ReportError, match="corner fast"):
        bench.liberty_files(text)
