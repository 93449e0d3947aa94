#!/usr/bin/env python3
import hashlib
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "nentap_control"
CORNERS = ("slow", "fast")

# make flow's run, with the hashes of the files it was started from
RUN = Path("build/flow/run")
INPUTS = "inputs.sha256"
RTL = "rtl/nentap_control.sv"
REPORTS = Path("build/flow/bench")

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
LIBERTY = re.compile(r"read_liberty -corner (\S+) (\S+)\s*$")
SLACK = re.compile(r"worst slack (max|min) (\S+)\s*$")


class ReportError(Exception):
    pass


def route_violations(text):
    counts = []
    for line in text.splitlines():
        if "Number of violations" not in line:
            continue
        match = VIOLATIONS.search(line)
        if not match:
            raise ReportError(f"unreadable violation count: {line.strip()}")
        counts.append(int(match.group(1)))
    if not counts:
        raise ReportError("the detailed router's log gives no violation count")
    return counts[-1]


def liberty_files(text):
    files = {}
    for line in text.splitlines():
        if "read_liberty" not in line:
            continue
        match = LIBERTY.search(line)
        if not match:
            raise ReportError(f"unreadable Liberty line: {line.strip()}")
        corner, path = match.groups()
        files.setdefault(corner, []).append(path)
    missing = [corner for corner in CORNERS if corner not in files]
    if missing:
        raise ReportError(f"the flow read no Liberty for corner {', '.join(missing)}")
    return files


def worst_slacks(text):
    found = {"max": [], "min": []}
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = SLACK.fullmatch(line.strip())
        if not match:
            raise ReportError(f"unreadable slack line: {line.strip()}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ReportError(f"unreadable slack line: {line.strip()}") from None
        if not math.isfinite(value):
            raise ReportError(f"no constrained path behind: {line.strip()}")
        found[match.group(1)].append(value)
    for kind, values in found.items():
        if len(values) != 1:
            raise ReportError(f"expected one {kind} slack, found {len(values)}")
    return {"setup": found["max"][0], "hold": found["min"][0]}


def worst_over_corners(slacks):
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise ReportError(f"no timing report for corner {', '.join(missing)}")
    return {kind: min(slacks[corner][kind] for corner in CORNERS) for kind in ("setup", "hold")}


def read_report(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def check_inputs(run, root):
    manifest = run / INPUTS
    if not manifest.is_file():
        raise ReportError(f"no finished flow in {run}, run make flow first")
    listed = set()
    for line in manifest.read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise ReportError(f"unreadable line in {manifest}: {line.strip()}")
        digest, name = words
        path = root / name
        if not path.is_file():
            raise ReportError(f"{name}, an input of the flow in {run}, is missing")
        if hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            raise ReportError(f"{name} changed after the flow in {run} started, run make flow again")
        listed.add(name)
    if RTL not in listed:
        raise ReportError(f"{manifest} does not list {RTL}")


def time_corner(run, reports, corner, libraries):
    results = run / "results" / "ihp-sg13g2" / DESIGN / "base"
    netlist = results / "6_final.v"
    parasitics = results / "6_final.spef"
    for path in (netlist, parasitics):
        if not path.is_file():
            raise ReportError(f"the flow left no {path}")
    environment = dict(os.environ,
                       NENTAP_LIBERTY=" ".join(libraries),
                       NENTAP_NETLIST=str(netlist),
                       NENTAP_SPEF=str(parasitics),
                       NENTAP_SDC=str(FLOW / "constraint.sdc"))
    report = reports / f"timing_{corner}.rpt"
    with open(report, "w") as output:
        result = subprocess.run(["sta", "-exit", "-no_init", "-no_splash", str(FLOW / "timing.tcl")],
                                stdout=output, stderr=subprocess.STDOUT, env=environment, cwd=ROOT)
    text = read_report(report)
    # a warning here is most often a constraint that matched nothing
    if result.returncode != 0 or re.search(r"^(Error|Warning)", text, re.MULTILINE):
        raise ReportError(f"OpenSTA failed or warned at the {corner} corner, report in {report}")
    return worst_slacks(text)


def main():
    run = ROOT / RUN
    reports = Path(os.environ.get("SIGNOFF_DIR", ROOT / REPORTS))
    try:
        check_inputs(run, ROOT)
        reports.mkdir(parents=True, exist_ok=True)
        logs = run / "logs" / "ihp-sg13g2" / DESIGN / "base"
        violations = route_violations(read_report(logs / "5_2_route.log"))
        libraries = liberty_files(read_report(logs / "6_report.log"))
        slacks = {corner: time_corner(run, reports, corner, libraries[corner]) for corner in CORNERS}
        worst = worst_over_corners(slacks)
    except (ReportError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold']:.4f}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
