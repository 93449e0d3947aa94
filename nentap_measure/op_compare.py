import argparse
import math
import sys

import numpy as np


class CompareError(Exception):
    pass


def read_print(path):
    """Node voltages from ngspice's `print all` after an operating point, internal device nodes and
    branch currents left out."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error.strerror}")
    voltages = {}
    for line in lines:
        if " = " not in line:
            continue
        name, _, text = line.partition(" = ")
        name = name.strip()
        try:
            value = float(text)
        except ValueError:
            raise CompareError(f"{path}: cannot read the value in {line.strip()!r}")
        if not math.isfinite(value):
            raise CompareError(f"{path}: {name} is {value}")
        if "#" not in name:
            voltages[name] = value
    if not voltages:
        raise CompareError(f"{path} holds no node voltage")
    return voltages


def read_table(path):
    """Vectors written by ngspice's wrdata with wr_vecnames set, each as (time, values)."""
    try:
        lines = [line.split() for line in open(path).read().splitlines() if line.strip()]
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise CompareError(f"{path} holds fewer than two rows")
    header, rows = lines[0], lines[1:]
    if len(header) % 2 or any(len(row) != len(header) for row in rows):
        raise CompareError(f"{path}: the rows do not match the header's {len(header)} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise CompareError(f"{path}: a value cannot be read")
    if not np.all(np.isfinite(data)):
        raise CompareError(f"{path} holds a value that is not finite")
    vectors = {}
    for column in range(0, len(header), 2):
        name = header[column + 1]
        if name != "time":
            vectors[name] = (data[:, column], data[:, column + 1])
    if not vectors:
        raise CompareError(f"{path} holds no vector")
    return vectors


def period_average(time, values, period):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not (math.isfinite(period) and period > 0):
        raise CompareError(f"the period must be positive, got {period}")
    if np.any(np.diff(time) <= 0):
        raise CompareError("time does not increase monotonically")
    start = time[-1] - period
    if start < time[0] - 1e-9 * period:
        raise CompareError(f"the record spans {time[-1] - time[0]:.6g} s, shorter than one period")
    grid = np.concatenate(([start], time[time > start]))
    samples = np.interp(grid, time, values)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / period)


def largest_difference(first, second):
    if set(first) != set(second):
        missing = sorted(set(first) ^ set(second))
        raise CompareError(f"the two solutions name different nodes: {', '.join(missing[:5])}")
    name = max(sorted(first), key=lambda node: abs(first[node] - second[node]))
    return abs(first[name] - second[name]), name


def main(arguments=None):
    parser = argparse.ArgumentParser(description="the largest node voltage difference between two solutions")
    parser.add_argument("kind", choices=["op", "chop"])
    parser.add_argument("first")
    parser.add_argument("second")
    parser.add_argument("--period", type=float, help="chop period in s, for kind chop")
    parser.add_argument("--label", required=True)
    options = parser.parse_args(arguments)
    try:
        if options.kind == "op":
            first, second = read_print(options.first), read_print(options.second)
        else:
            if options.period is None:
                raise CompareError("kind chop needs --period")
            first, second = [{name: period_average(*vector, options.period)
                              for name, vector in read_table(path).items()}
                             for path in (options.first, options.second)]
        difference, node = largest_difference(first, second)
    except CompareError as error:
        print(f"op_compare: {error}", file=sys.stderr)
        return 1
    print(f"largest difference at {node}")
    print(f"{options.label}_mv = {1000 * difference:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
