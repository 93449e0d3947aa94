#!/usr/bin/env python3
import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# where each bench's netlist comes from; every other bench holds the extracted output core
SOURCES = {
    "shifter": "schematic",
    "detect": "schematic",
    "string": "schematic",
    "protect": "schematic",
    "force_path": "schematic",
    "logic": "RTL and synthesised netlist",
    "flow": "routed layout",
    "model": "model against the extracted core",
}
EXTRACTED = "extracted core"


class DatasheetError(RuntimeError):
    pass


def load_config(path, seen=None):
    path = ROOT / path
    seen = set() if seen is None else seen
    if path in seen:
        raise DatasheetError(f"{path} is included twice")
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    rows = []
    # includes are named from the project's root, as signoff reads them
    if "include" in data:
        rows.extend(load_config(data["include"], seen))
    rows.extend(data.get("spec", []))
    return rows


def read_table(path):
    """signoff's spec table, keyed by the row's description."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing table {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_COLUMNS:
        raise DatasheetError(f"{path}: unexpected header")
    table = {}
    for line in lines[2:]:
        cells = split_cells(line)
        if len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}: cannot read the line {line!r}")
        entry = dict(zip(TABLE_COLUMNS, cells))
        table[entry["Row"]] = entry
    return table


def split_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        raise DatasheetError(f"not a table line: {line!r}")
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_values(path):
    """Each row's values by corner or sample, with the netlist that made them."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing values {path}")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected header {reader.fieldnames}")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError) as error:
                raise DatasheetError(f"{path}: bad value in {record}") from error
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def read_pending(path):
    reasons = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        key, _, reason = line.partition("  ")
        if not reason.strip():
            raise DatasheetError(f"pending row without a reason: {line!r}")
        reasons[key.strip()] = reason.strip()
    return reasons


def typical(entries):
    """The tt figure, or the range over the cases and samples run at tt."""
    found = [value for where, value in entries if where == "tt" or where.startswith(("tt ", "tt,"))]
    if not found:
        return "not run at tt"
    low, high = number(min(found)), number(max(found))
    return low if low == high else f"{low} to {high}"


def number(value):
    value = float(value)
    if value == 0:
        return "0"
    return f"{value:.4g}"


def limit_text(row):
    if row.get("stretch") and "min" not in row and "max" not in row:
        return "none (stretch)"
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if high is not None:
        return f"at most {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    raise DatasheetError(f"row {row['name']} has no limit")


def status_text(row, entry, pending, configuration):
    key = f"{configuration}:spec:{row['name']}"
    if key in pending:
        return f"unmet, {pending[key]}"
    if row.get("stretch"):
        return "stretch, printed"
    if entry["Status"].startswith("met"):
        return "met"
    raise DatasheetError(f"row {row['name']} is '{entry['Status']}' and not pending")


def build_rows(rows, table, values, pending, configuration):
    lines = []
    for row in rows:
        about = row.get("about", "")
        if about not in table:
            raise DatasheetError(f"row {row['name']} is missing from the spec table")
        entry = table[about]
        bench = row["figure"].split(".")[0]
        source = SOURCES.get(bench, EXTRACTED)
        if row["figure"].endswith("area_um2") or bench in ("drc", "lvs"):
            source = "extracted layout"
        worst = entry["Worst"]
        if entry["Where"]:
            worst = f"{worst} ({entry['Where']})"
        unit = row.get("unit", entry["Unit"])
        lines.append([row["name"], about, limit_text(row), typical(values.get(row["name"], [])),
                      worst, unit, source, status_text(row, entry, pending, configuration)])
    return lines


def render(lines, revision):
    header = ["Row", "Condition", "Limit", "Typical", "Worst (where)", "Unit", "Netlist", "Status"]
    out = [f".. generated by tools/datasheet_table.py from signoff run of revision {revision}; rerun it rather than edit",
           "",
           ".. list-table::",
           "   :header-rows: 1",
           "   :widths: 12 30 9 9 12 5 10 13",
           ""]
    for cells in [header] + lines:
        out.append(f"   * - {cells[0]}")
        out.extend(f"     - {cell}" for cell in cells[1:])
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="electrical characteristics table from signoff runs")
    parser.add_argument("--run", action="append", required=True,
                        help="NAME=FOLDER, the folder of a signoff run of signoff/NAME.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--revision", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        pending = read_pending(args.pending)
        lines = []
        for run in args.run:
            name, _, folder = run.partition("=")
            if not folder:
                raise DatasheetError(f"--run needs NAME=FOLDER, got {run!r}")
            rows = load_config(f"signoff/{name}.toml")
            table = read_table(Path(folder) / "spec" / "table.md")
            values = read_values(Path(folder) / "spec" / "values.csv")
            lines.extend(build_rows(rows, table, values, pending, name))
    except (DatasheetError, OSError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 2

    Path(args.out).write_text(render(lines, args.revision))
    return 0


if __name__ == "__main__":
    sys.exit(main())
