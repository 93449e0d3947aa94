import importlib.util
import re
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


def flow_run(tmp_path, rtl_text="module nentap_control; endmodule\n"):
    root = tmp_path / "project"
    (root / "rtl").mkdir(parents=True)
    (root / "rtl" / "nentap_control.sv").write_text(rtl_text)
    run = root / "build" / "flow" / "run"
    run.mkdir(parents=True)
    digest = bench.hashlib.sha256(rtl_text.encode()).hexdigest()
    (run / "inputs.sha256").write_text(f"{digest}  rtl/nentap_control.sv\n")
    return root, run


def test_inputs_of_a_finished_flow(tmp_path):
    root, run = flow_run(tmp_path)
    bench.check_inputs(run, root)


def test_unfinished_flow_fails(tmp_path):
    root, run = flow_run(tmp_path)
    (run / "inputs.sha256").unlink()
    with pytest.raises(bench.ReportError, match="run make flow first"):
        bench.check_inputs(run, root)


def test_changed_rtl_fails(tmp_path):
    root, run = flow_run(tmp_path)
    (root / "rtl" / "nentap_control.sv").write_text("module nentap_control(input chop); endmodule\n")
    with pytest.raises(bench.ReportError, match="rtl/nentap_control.sv changed"):
        bench.check_inputs(run, root)


def test_missing_input_fails(tmp_path):
    root, run = flow_run(tmp_path)
    (root / "rtl" / "nentap_control.sv").unlink()
    with pytest.raises(bench.ReportError, match="is missing"):
        bench.check_inputs(run, root)


def test_inputs_without_rtl_fail(tmp_path):
    root, run = flow_run(tmp_path)
    (root / "flow").mkdir()
    (root / "flow" / "config.mk").write_text("export PLATFORM = ihp-sg13g2\n")
    digest = bench.hashlib.sha256(b"export PLATFORM = ihp-sg13g2\n").hexdigest()
    (run / "inputs.sha256").write_text(f"{digest}  flow/config.mk\n")
    with pytest.raises(bench.ReportError, match="does not list rtl/nentap_control.sv"):
        bench.check_inputs(run, root)


def test_garbled_inputs_fail(tmp_path):
    root, run = flow_run(tmp_path)
    (run / "inputs.sha256").write_text("rtl/nentap_control.sv\n")
    with pytest.raises(bench.ReportError, match="unreadable line"):
        bench.check_inputs(run, root)


def rtl_inputs():
    text = (ROOT / "rtl" / "nentap_control.sv").read_text()
    names = []
    for high, low, name in re.findall(r"input\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", text):
        if high:
            names += [f"{name}[{index}]" for index in range(int(low), int(high) + 1)]
        else:
            names.append(name)
    return set(names)


def sdc_ports(pattern):
    match = re.search(pattern, (ROOT / "flow" / "constraint.sdc").read_text())
    assert match, pattern
    return set(match.group(1).split())


def test_constraints_name_every_asynchronous_input():
    inputs = rtl_inputs()
    assert {"clk", "rst_n", "en", "chop", "sel[1]"} <= inputs
    assert sdc_ports(r"set asynchronous_inputs \[get_ports \{([^}]*)\}\]") == inputs - {"clk"}
    assert sdc_ports(r"set_max_delay -ignore_clock_latency \S+ -from \[get_ports \{([^}]*)\}\]") == \
        inputs - {"clk", "rst_n"}
