#!/usr/bin/env python3
import argparse
import math
import re
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = "signoff/nentap.toml"
OUT = "build/crossings"
CONFIG_NAME = "nentap_crossings.toml"
JOBS = 2

SUPPLIES = {"3v0": (3.0, 1.08), "3v6": (3.6, 1.32)}
TEMPERATURES = {"cold": -40, "hot": 125}


class CrossingsError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    supply: str
    temperature: str
    passives: str | None

    @property
    def vdd(self):
        return SUPPLIES[self.supply][0]

    @property
    def vddd(self):
        return SUPPLIES[self.supply][1]

    @property
    def temp(self):
        return TEMPERATURES[self.temperature]


def crossing_corners():
    corners = [
        Corner("ss_cold_3v6", "ss", "3v6", "cold", "wcs"),
        Corner("ff_hot_3v0", "ff", "3v0", "hot", "bcs"),
    ]

    # transistors against passives, each supply
    for process, passives in (("ss", "bcs"), ("ff", "wcs")):
        for temperature in TEMPERATURES:
            for supply in SUPPLIES:
                name = f"{process}_{passives}_{temperature}_{supply}"
                corners.append(Corner(name, process, supply, temperature, passives))

    # skewed transistors, typical passives
    for process in ("sf", "fs"):
        for temperature in TEMPERATURES:
            for supply in SUPPLIES:
                name = f"{process}_{temperature}_{supply}"
                corners.append(Corner(name, process, supply, temperature, None))
    return corners


DIAGONAL = ["ss_cold_3v6", "ff_hot_3v0"]


def passive_crossings(ss_supply, ff_supply):
    return ([f"ss_bcs_{temperature}_{ss_supply}" for temperature in TEMPERATURES]
            + [f"ff_wcs_{temperature}_{ff_supply}" for temperature in TEMPERATURES])


def skew_crossings(supply):
    return [f"{process}_{temperature}_{supply}" for process in ("sf", "fs")
            for temperature in TEMPERATURES]


@dataclass(frozen=True)
class Run:
    bench: str
    block: str
    corners: tuple
    options: tuple = ()


# the supply of each passive and skew crossing is the one at which the bench's rows bind
LOW_SUPPLY = tuple(DIAGONAL + passive_crossings("3v0", "3v0") + skew_crossings("3v0"))
HIGH_SUPPLY = tuple(DIAGONAL + passive_crossings("3v6", "3v6") + skew_crossings("3v6"))
SPEED_AND_LEAKAGE = tuple(DIAGONAL + passive_crossings("3v0", "3v6"))

PLAN = [
    Run("shifter", "level shifter", SPEED_AND_LEAKAGE),
    Run("detect", "vddd detector",
        tuple(DIAGONAL + passive_crossings("3v0", "3v0") + passive_crossings("3v6", "3v6"))),
    Run("force_path", "transmission gate", SPEED_AND_LEAKAGE),
    Run("string", "feedback string", SPEED_AND_LEAKAGE),
    Run("protect", "pad protection", tuple(DIAGONAL + passive_crossings("3v6", "3v6"))),
    Run("startup", "bias", SPEED_AND_LEAKAGE, ("--at", "ramp=1e-6")),
    Run("transfer", "input stage and output", LOW_SUPPLY),
    Run("offset", "input stage and output", LOW_SUPPLY),
    Run("swing", "input stage and output", LOW_SUPPLY),
    Run("loop", "input stage and output", LOW_SUPPLY, ("--at", "cload=1e-10")),
    Run("servo", "input stage and output", LOW_SUPPLY),
    Run("quiescent", "input stage and output", HIGH_SUPPLY),
    Run("system", "whole circuit", tuple(DIAGONAL + passive_crossings("3v0", "3v0"))),
    Run("power_down", "power-down", tuple(DIAGONAL + skew_crossings("3v6")),
        ("--at", "vdd=3.0,3.1,3.2,3.3,3.4,3.5,3.6")),
]


# configuration

def corner_toml(corner):
    lines = [
        "[[corner]]",
        f'name = "{corner.name}"',
        f'process = "{corner.process}"',
        f"vdd = {corner.vdd}",
        f"temp = {corner.temp}",
    ]
    if corner.passives:
        lines += [f'res = "{corner.passives}"', f'cap = "{corner.passives}"',
                  f'hbt = "{corner.passives}"']
    lines.append(f"params = {{vddd = {corner.vddd}}}")
    return "\n".join(lines)


def write_config(root, source, out):
    root = Path(root)
    if not (root / source).is_file():
        raise CrossingsError(f"source configuration {source} not found under {root}")
    used = {name for run in PLAN for name in run.corners}
    corners = [corner for corner in crossing_corners() if corner.name in used]
    unknown = used - {corner.name for corner in corners}
    if unknown:
        raise CrossingsError(f"the plan names unknown corners: {', '.join(sorted(unknown))}")

    # the include brings the locked corners too, so every run names its corners
    text = f'# written by tools/crossings.py\ninclude = "{source}"\n\n'
    text += "\n\n".join(corner_toml(corner) for corner in corners) + "\n"
    path = root / out / CONFIG_NAME
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def load_config(root, path, seen=None):
    root = Path(root)
    seen = set() if seen is None else seen
    if path in seen:
        raise CrossingsError(f"{path} includes itself")
    seen.add(path)
    try:
        data = tomllib.loads((root / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"cannot read {path}: {error}") from error
    included = data.pop("include", [])
    included = [included] if isinstance(included, str) else included
    merged = {"spec": list(data.get("spec", []))}
    for other in included:
        merged["spec"] += load_config(root, other, seen)["spec"]
    return merged


def bench_rows(config, bench):
    rows = []
    for row in config["spec"]:
        name, _, figure = row.get("figure", "").partition(".")
        if name == bench:
            rows.append({"name": row["name"], "figure": figure, "min": row.get("min"),
                         "max": row.get("max"), "unit": row.get("unit", ""),
                         "samples": row.get("samples", 0)})

    # a mismatch row is left out of a nominal run, so it only repeats its figure's plain row
    plain = {row["figure"] for row in rows if not row["samples"]}
    return [row for row in rows if not row["samples"] or row["figure"] not in plain]


# output of signoff sim

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+)=({NUMBER})(?:\.\.({NUMBER}))?$")
ROW_LINE = re.compile(rf"^row (\w+), (met|missed|not measured)\b[^:]*: (.*)$")
VERDICT_VALUE = re.compile(rf"^({NUMBER})\b")


@dataclass
class Output:
    figures: dict = field(default_factory=dict)
    errors: dict = field(default_factory=dict)
    verdicts: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    unparsed: list = field(default_factory=list)


def parse_figures(body):
    body = re.sub(r" and \d+ more$", "", body.strip())
    figures = {}
    for item in body.split(", "):
        match = FIGURE.match(item.strip())
        if not match:
            return None
        values = [float(match.group(2))]
        if match.group(3) is not None:
            values.append(float(match.group(3)))
        figures[match.group(1)] = values
    return figures


def parse_output(text, bench):
    output = Output()
    for line in text.splitlines():
        line = line.rstrip()
        if not line:
            continue
        row = ROW_LINE.match(line)
        if row:
            output.verdicts[row.group(1)] = (row.group(2), row.group(3))
            continue
        if line.startswith("Not a sign-off."):
            output.notes.append(line)
            continue
        head, colon, body = line.partition(": ")
        words = head.split()
        if colon and len(words) >= 2 and words[0] == bench:
            corner = words[1]
            figures = parse_figures(body)
            if figures is None:
                output.errors.setdefault(corner, []).append(body.strip())
            else:
                for name, values in figures.items():
                    output.figures.setdefault(corner, {}).setdefault(name, []).extend(values)
            continue
        output.unparsed.append(line)
    return output


# one cell of the table, as signoff judged it

@dataclass
class Cell:
    status: str
    value: float | None = None
    note: str = ""


def judge_cell(values, verdict):
    """The row's verdict and worst value as signoff printed them, or the bench's own figure
    where signoff judged nothing (a mismatch row in a nominal run)."""
    if verdict is None:
        if not values or any(math.isnan(value) for value in values):
            return Cell("failed", note="no verdict and no value printed")
        return Cell("unjudged", max(values, key=abs), "left out of the run, nominal sample only")
    if verdict[0] == "not measured":
        return Cell("failed", note=verdict[1])
    value = VERDICT_VALUE.match(verdict[1])
    if not value or math.isnan(float(value.group(1))):
        return Cell("failed", note=f"unreadable verdict: {verdict[1]}")
    return Cell(verdict[0], float(value.group(1)))


def corner_cells(bench, corner, rows, result):
    output = parse_output(result["text"], bench)
    problem = None
    if corner in output.errors:
        problem = "; ".join(output.errors[corner])
    elif corner not in output.figures:
        problem = "no figure printed"
    elif output.unparsed:
        problem = f"unparsed line: {output.unparsed[0]}"
    elif set(output.figures) != {corner}:
        problem = f"figures of other corners: {', '.join(sorted(set(output.figures) - {corner}))}"
    elif result["code"] not in (0, 1):
        problem = f"signoff exited with {result['code']}"
    if problem is not None:
        return {row["name"]: Cell("failed", note=problem) for row in rows}, output.notes

    cells = {}
    for row in rows:
        cells[row["name"]] = judge_cell(output.figures[corner].get(row["figure"]),
                                        output.verdicts.get(row["name"]))
    return cells, output.notes


# runs

def sim_command(run, corner, config_path, folder, schematic):
    command = ["signoff", "sim", str(config_path.relative_to(ROOT)), run.bench,
               "--corner", corner, "--out", str(folder.relative_to(ROOT)), "-j", "1",
               "--samples", "0", *run.options]
    if schematic:
        command.append("--schematic")
    return command


def run_corner(run, corner, config_path, out, schematic):
    folder = out / run.bench / corner
    command = sim_command(run, corner, config_path, folder, schematic)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        text, code = result.stdout + result.stderr, result.returncode
    except OSError as error:
        text, code = f"signoff did not start: {error}", None
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stdout.txt").write_text(text)
    return {"command": command, "text": text, "code": code}


def run_bench(run, config_path, out, schematic):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {corner: pool.submit(run_corner, run, corner, config_path, out, schematic)
                   for corner in run.corners}
        results = {corner: future.result() for corner, future in futures.items()}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return results, time.monotonic() - start, cpu


def collect(run, rows, results):
    table = {row["name"]: {} for row in rows}
    notes = set()
    for corner in run.corners:
        cells, printed = corner_cells(run.bench, corner, rows, results[corner])
        for name, cell in cells.items():
            table[name][corner] = cell
        notes |= {re.sub(r"^Not a sign-off\. |; runs in .*$", "", note) for note in printed}
    return {"table": table, "notes": sorted(notes)}


# summary

def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f"at least {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) or "none"


def cell_text(cell):
    if cell.status == "failed":
        return "**failed**"
    text = f"{cell.value:.4g}"
    if cell.status == "missed":
        return f"**{text} miss**"
    if cell.status == "unjudged":
        return f"{text} (not judged)"
    return text


def pending_rows(root):
    rows = set()
    path = Path(root) / "signoff" / "pending"
    if path.is_file():
        for line in path.read_text().splitlines():
            key = line.split(maxsplit=1)[0] if line.strip() else ""
            parts = key.split(":")
            if len(parts) == 3 and parts[1] == "spec":
                rows.add(parts[2])
    return rows


def write_summary(path, header, corners, benches):
    lines = ["# Crossings run", ""]
    lines += [f"- {key}: {value}" for key, value in header.items()]
    lines += ["", "## Corners", "",
              "| Corner | Process | vdd (V) | vddd (V) | Temperature (C) | Passives |",
              "|---|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner.name} | {corner.process} | {corner.vdd} | {corner.vddd} | "
                     f"{corner.temp} | {corner.passives or 'typical'} |")

    misses, failures = [], []
    pending = pending_rows(ROOT)
    for bench in benches:
        run, rows, collected = bench["run"], bench["rows"], bench["collected"]
        lines += ["", f"## {run.bench} ({run.block})", "",
                  f"`{' '.join(bench['command'])}` at each corner, {bench['wall']:.0f} s wall, "
                  f"{bench['cpu']:.0f} s CPU.", ""]
        lines += [f"signoff: {note}" for note in collected["notes"]] + [""]
        if not rows:
            lines.append("No row of the configuration reads this bench.")
            failures.append(f"{run.bench}: no row of the configuration reads this bench")
            continue
        headings = [f"{row['name']} ({limit_text(row)} {row['unit']})".replace(" )", ")")
                    for row in rows]
        lines.append("| Corner | " + " | ".join(headings) + " |")
        lines.append("|---|" + "---|" * len(rows))
        for corner in run.corners:
            cells = [collected["table"][row["name"]][corner] for row in rows]
            lines.append(f"| {corner} | " + " | ".join(cell_text(cell) for cell in cells) + " |")
            for row, cell in zip(rows, cells):
                mark = " (on the pending list)" if row["name"] in pending else ""
                note = f", {cell.note}" if cell.note else ""
                if cell.status == "missed":
                    misses.append(f"{run.bench} {corner} {row['name']}: {cell.value:.4g} "
                                  f"{row['unit']} against {limit_text(row)}{note}{mark}")
                elif cell.status == "failed":
                    failures.append(f"{run.bench} {corner} {row['name']}: {cell.note}")

    lines += ["", "## Misses", ""] + ([f"- {miss}" for miss in misses] or ["None."])
    lines += ["", "## Failures", ""] + ([f"- {failure}" for failure in failures] or ["None."])
    lines += ["", "## Time", "", "| Bench | Corners | Wall (s) | CPU (s) |", "|---|---|---|---|"]
    for bench in benches:
        lines.append(f"| {bench['run'].bench} | {len(bench['run'].corners)} | "
                     f"{bench['wall']:.0f} | {bench['cpu']:.0f} |")
    lines.append(f"| total | {sum(len(bench['run'].corners) for bench in benches)} | "
                 f"{sum(bench['wall'] for bench in benches):.0f} | "
                 f"{sum(bench['cpu'] for bench in benches):.0f} |")
    path.write_text("\n".join(lines) + "\n")
    return misses, failures


def git_revision():
    try:
        top = subprocess.run(["git", "rev-parse", "--show-toplevel"], cwd=ROOT,
                             capture_output=True, text=True)
        if top.returncode != 0 or Path(top.stdout.strip()).resolve() != ROOT:
            return "not a git checkout"
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                                capture_output=True, text=True)
    except OSError:
        return "unknown"
    return result.stdout.strip() or "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--source", default=SOURCE)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--bench", action="append", help="run only these benches")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate schematics even where a layout exists")
    parser.add_argument("--generate-only", action="store_true")
    args = parser.parse_args(argv)

    unknown = set(args.bench or []) - {run.bench for run in PLAN}
    if unknown:
        print(f"crossings: no such bench in the plan: {', '.join(sorted(unknown))}",
              file=sys.stderr)
        return 1
    plan = [run for run in PLAN if not args.bench or run.bench in args.bench]

    try:
        config_path = write_config(ROOT, args.source, args.out)
        print(f"crossings: wrote {config_path.relative_to(ROOT)}")
        if args.generate_only:
            return 0
        check = subprocess.run(["signoff", "validate", str(config_path.relative_to(ROOT))],
                               cwd=ROOT, capture_output=True, text=True)
        if check.returncode != 0:
            raise CrossingsError("signoff validate refused the configuration:\n"
                                 + check.stdout + check.stderr)
        config = load_config(ROOT, str(config_path.relative_to(ROOT)))
    except (OSError, CrossingsError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    out = ROOT / args.out
    started = datetime.now(timezone.utc)
    benches = []
    for run in plan:
        print(f"crossings: {run.bench} at {len(run.corners)} corners", flush=True)
        rows = bench_rows(config, run.bench)
        results, wall, cpu = run_bench(run, config_path, out, args.schematic)
        benches.append({"run": run, "rows": rows, "collected": collect(run, rows, results),
                        "wall": wall, "cpu": cpu,
                        "command": sim_command(run, "CORNER", config_path,
                                               out / run.bench / "CORNER", args.schematic)})

    used = {name for run in plan for name in run.corners}
    header = {
        "Command": " ".join(["python3 tools/crossings.py",
                             *(argv if argv is not None else sys.argv[1:])]),
        "Started": started.strftime("%Y-%m-%d %H:%M:%S UTC"),
        "Revision": git_revision(),
        "Configuration": f"{config_path.relative_to(ROOT)}, including {args.source}",
        "Netlists": "schematics forced" if args.schematic else "as the configuration gives them",
    }
    summary = out / "summary.md"
    corners = [corner for corner in crossing_corners() if corner.name in used]
    misses, failures = write_summary(summary, header, corners, benches)
    print(f"crossings: {len(misses)} misses, {len(failures)} failures, "
          f"see {summary.relative_to(ROOT)}")
    return 1 if misses or failures else 0


if __name__ == "__main__":
    sys.exit(main())
