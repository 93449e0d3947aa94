#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "control_cosim.sp"
MODEL = ROOT / "build" / "cosim" / "nentap_control.vvp"

# figure: (low, high)
EXPECTED = {
    "drive_on_us": (1.60, 1.70),
    "mux2_on_us": (1.60, 1.70),
    "drive_off_us": (4.40, 4.50),
    "ground_off_us": (5.20, 5.30),
    "force_on_us": (5.30, 5.40),
    "mux1_on_us": (5.30, 5.40),
    "gap_ns": (800.0, 1000.0),
    "final_code": (19.99, 20.01),
    "force_held_us": (1.05, 1.15),
    "chop_start_ns": (3050.0, 3150.0),
    "both_low_ns": (95.0, 105.0),
    "phase2_ns": (3095.0, 3105.0),
    "both_low_again_ns": (95.0, 105.0),
    "phases_overlap": (0.0, 0.0),
}


def main():
    if not MODEL.is_file():
        print(f"missing {MODEL.relative_to(ROOT)}, run make cosim first")
        return 1

    try:
        run = subprocess.run(["ngspice", "-b", str(DECK)], cwd=ROOT, capture_output=True,
                             text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        print(f"ngspice did not run: {error}")
        return 1

    log = run.stdout + run.stderr
    if run.returncode != 0 or re.search(r"error", log, re.IGNORECASE):
        print(log)
        print(f"ngspice failed with exit code {run.returncode}")
        return 1

    figures = {}
    for match in re.finditer(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE):
        figures[match.group(1)] = float(match.group(2))

    failures = 0
    for name, (low, high) in EXPECTED.items():
        value = figures.get(name)
        if value is None:
            print(f"{name} missing")
            failures += 1
            continue
        verdict = "ok" if low <= value <= high else "out of range"
        if verdict != "ok":
            failures += 1
        print(f"{name} = {value:g}  ({low:g} to {high:g}, {verdict})")

    print(f"failures = {failures}")
    return 1 if failures else 0


def test_control_cosim():
    assert main() == 0


if __name__ == "__main__":
    sys.exit(main())
