import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from nentap_measure.netlist import cell_bounds, logical_lines, nested, tokens_of

MODULE = "nentap_buffer"
PINS = ("node0", "node1", "node2", "node3", "pad", "mux_in0", "mux_in1", "mux_in2", "mux_in3",
        "force_in", "drive_in", "ground_in", "sleep_in", "chop_in1", "chop_in2", "vddd", "vdd", "vss")
CORNER_KEYS = ("corner", "process", "vdd", "vddd", "temp")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
FIGURE = re.compile(r"^figure (\w+) = (.*)$", re.MULTILINE)


class FitError(ValueError):
    pass


def finite(values, what):
    values = np.asarray(values)
    if values.size == 0:
        raise FitError(f"{what}: no values")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{what}: a value is not finite")
    return values


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise FitError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


# ngspice output

def read_wrdata(path):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames; a complex vector
    fills two columns under one name."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise FitError(f"{path}: no data")
    names = lines[0]
    for row, line in enumerate(lines[1:], start=2):
        if len(line) != len(names):
            raise FitError(f"{path}: row {row} has {len(line)} columns, which do not match "
                           f"the {len(names)} of the title")
    try:
        rows = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise FitError(f"{path}: a row is not numeric") from None
    finite(rows, str(path))

    vectors = {}
    column = 0
    while column < len(names):
        name = names[column].lower()
        if name in vectors:
            raise FitError(f"{path}: {name} appears twice")
        if column + 1 < len(names) and names[column + 1].lower() == name:
            vectors[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            vectors[name] = rows[:, column]
            column += 1
    return vectors


def read_figures(log, names):
    """Values echoed as 'figure NAME = VALUE'; each name must appear once, as a number."""
    found = {}
    for match in FIGURE.finditer(log):
        name, text = match.groups()
        if name in found:
            raise FitError(f"figure {name} printed twice")
        try:
            value = float(text.split()[0])
        except (ValueError, IndexError):
            raise FitError(f"figure {name} is not a number: {text.strip()!r}") from None
        if not math.isfinite(value):
            raise FitError(f"figure {name} is {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"missing figures: {', '.join(missing)}")
    return found


# curves

def crossing(x, y, level=0.0):
    """x where y first passes level, interpolated linearly."""
    x = finite(x, "x")
    y = finite(y, "y") - level
    if x.shape != y.shape or x.size < 2:
        raise FitError("x and y must be of equal length, two points at least")
    if y[0] == 0:
        return float(x[0])
    sides = np.sign(y)
    changes = np.nonzero(sides[1:] != sides[0])[0]
    if changes.size == 0:
        raise FitError(f"the curve does not cross {level:g} between {x[0]:g} and {x[-1]:g}")
    index = changes[0]
    return float(x[index] + (x[index + 1] - x[index]) * y[index] / (y[index] - y[index + 1]))


def slope_at(x, y, centre, span):
    """Least-squares slope of y against x over centre +- span."""
    x = finite(x, "x")
    y = finite(y, "y")
    if x.shape != y.shape:
        raise FitError("x and y must be of equal length")
    window = np.abs(x - centre) <= span
    if np.count_nonzero(window) < 3:
        raise FitError(f"fewer than 3 points within {span:g} of {centre:g}")
    return float(np.polyfit(x[window], y[window], 1)[0])


def tanh_limit(low, current_low, high, current_high):
    """(limit, scale) of current = limit * tanh(headroom / scale) through two points."""
    values = finite([low, current_low, high, current_high], "headroom and current")
    if not (0 < low < high):
        raise FitError(f"headrooms must satisfy 0 < low < high, got {low:g} and {high:g}")
    if not (0 < current_low < current_high):
        raise FitError(f"currents must rise with headroom, got {current_low:g} and {current_high:g}")
    ratio = current_low / current_high
    if ratio <= low / high:
        raise FitError(f"current grows faster than headroom ({values}), so no tanh limit fits")

    # ratio tanh(low/s) / tanh(high/s) rises from low/high towards 1 as s falls
    small, large = 1e-6 * low, 1e6 * high
    for _ in range(200):
        scale = math.sqrt(small * large)
        if math.tanh(low / scale) / math.tanh(high / scale) > ratio:
            small = scale
        else:
            large = scale
    scale = math.sqrt(small * large)
    return current_high / math.tanh(high / scale), scale


def period_average(time, value, period, periods, end=None):
    """Mean of value over whole periods that end at end (the record's end by default), integrated
    by trapezoids on the record's own time steps, with the window's ends interpolated."""
    time = finite(time, "time")
    value = finite(value, "value")
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise FitError("time and value must be of equal length, two points at least")
    if np.any(np.diff(time) <= 0):
        raise FitError("time does not increase")
    if not (math.isfinite(period) and period > 0):
        raise FitError(f"period must be positive, got {period}")
    if not (isinstance(periods, int) and periods >= 1):
        raise FitError(f"periods must be a whole number of at least 1, got {periods}")
    end = time[-1] if end is None else end
    start = end - periods * period
    if not time[0] <= start < end <= time[-1]:
        raise FitError(f"{periods} periods of {period:g} s up to {end:g} s do not lie inside the "
                       f"record from {time[0]:g} to {time[-1]:g} s")

    inside = (time > start) & (time < end)
    window_time = np.concatenate([[start], time[inside], [end]])
    window_value = np.concatenate([[np.interp(start, time, value)], value[inside],
                                   [np.interp(end, time, value)]])
    area = np.sum(np.diff(window_time) * (window_value[1:] + window_value[:-1]) / 2)
    return float(area / (periods * period))


def capacitance(frequency, admittance):
    """Capacitance of an admittance at one frequency, from its imaginary part."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise FitError(f"frequency must be positive, got {frequency}")
    if not np.isfinite(admittance):
        raise FitError(f"admittance is {admittance}")
    return float(np.imag(admittance)) / (2 * math.pi * frequency)


def series_rc(frequency, impedance):
    """(R, C) of a series resistor and capacitor from its impedance at one frequency."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise FitError(f"frequency must be positive, got {frequency}")
    if not np.isfinite(impedance):
        raise FitError(f"impedance is {impedance}")
    if not np.imag(impedance) < 0:
        raise FitError(f"impedance {impedance} is not capacitive")
    return float(np.real(impedance)), -1 / (2 * math.pi * frequency * float(np.imag(impedance)))


def lag_pole(frequency, response):
    """Pole frequency of a one-pole response that lags by its phase at one frequency."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise FitError(f"frequency must be positive, got {frequency}")
    if not np.isfinite(response) or response == 0:
        raise FitError(f"response is {response}")
    phase = math.atan2(np.imag(response), np.real(response))
    if not -math.pi / 2 < phase < 0:
        raise FitError(f"the response does not lag by less than 90 degrees ({math.degrees(phase):.3g})")
    return frequency / math.tan(-phase)


def leak_conductance(low, current_low, high, current_high):
    """Conductance of a leaking pin through two points of the current into it."""
    finite([low, current_low, high, current_high], "voltage and current")
    if not low < high:
        raise FitError(f"voltages must rise, got {low:g} and {high:g}")
    conductance = (current_high - current_low) / (high - low)
    if not conductance > 0:
        raise FitError(f"the current into the pin falls from {current_low:g} to {current_high:g} A "
                       "as the pin rises, so no leakage conductance fits")
    return conductance


def bandwidth_3db(frequency, gain):
    """First frequency at which |gain| is 3 dB under its value at the lowest frequency."""
    frequency = finite(frequency, "frequency")
    magnitude = np.abs(finite(gain, "gain"))
    if frequency.shape != magnitude.shape or frequency.size < 2:
        raise FitError("frequency and gain must be of equal length, two points at least")
    if np.any(np.diff(frequency) <= 0):
        raise FitError("frequency does not increase")
    if magnitude[0] <= 0:
        raise FitError("the gain is zero at the lowest frequency")
    decibels = 20 * np.log10(np.maximum(magnitude, 1e-300) / magnitude[0])

    # interpolated on a log frequency axis
    below = np.nonzero(decibels <= -3)[0]
    if below.size == 0:
        raise FitError(f"the gain does not fall by 3 dB up to {frequency[-1]:g} Hz")
    index = below[0]
    if index == 0:
        raise FitError("the gain is already 3 dB down at the lowest frequency")
    upper, lower = decibels[index - 1], decibels[index]
    fraction = (upper + 3) / (upper - lower)
    logs = np.log10(frequency[index - 1:index + 1])
    return float(10 ** (logs[0] + fraction * (logs[1] - logs[0])))


def error_pct(reference, value):
    if not (math.isfinite(reference) and math.isfinite(value)) or reference <= 0:
        raise FitError(f"cannot compare {value} with {reference}")
    return abs(value - reference) / reference * 100


# netlists

def wire_loads(text, cell):
    """{net: farad} of the cparasitic instances directly inside cell."""
    groups = logical_lines(text)
    start, end = cell_bounds(groups, cell)
    loads = {}
    for group, tokens, keyword, depth in nested(groups[start + 1:end]):
        if depth or not tokens or keyword[0] != "x":
            continue
        names = [token for token in tokens if "=" not in token]
        if names[-1].lower() != "cparasitic":
            continue
        values = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
        if len(names) != 4 or "c" not in values:
            raise FitError(f"{tokens[0]}: expected two nets and c=")
        nets = [name.lower() for name in names[1:3]]
        if nets[1] not in ("vss", "0"):
            raise FitError(f"{tokens[0]}: a wire load must go to vss, not {nets[1]}")
        loads[nets[0]] = loads.get(nets[0], 0.0) + spice_number(values["c"])
    return loads


def control_block(control, preload=()):
    """Lines of a batch control block that writes plain columns, ahead of the deck's .end."""
    return [".control", *preload, "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            control.strip("\n"), ".endc", ".end", ""]


GUESS = re.compile(r"v\(\s*([^)\s]+)\s*\)\s*=\s*(\{[^}]*\}|[^\s{]+)", re.IGNORECASE)


def read_fixture(path):
    """The fixture's text with its own includes from benches/ written in place; the cells' includes
    stay as they are."""
    path = Path(path)
    root = path.resolve().parent.parent
    lines = []
    for line in path.read_text().splitlines():
        tokens = line.split()
        if len(tokens) == 2 and tokens[0].lower() == ".include" and tokens[1].startswith("benches/"):
            lines += (root / tokens[1]).read_text().splitlines()
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def model_fixture(fixture_text, instance):
    """The transistors' fixture with nentap_analog defined as one instance of the model. The
    parents' includes and the first guesses of their inner nodes are dropped, and the guesses of the
    fixture's own nodes (the pad) are kept. The options and control lines that turn off stepping and
    the transient fallback stay, so the model too reaches its operating point in the fixture's way."""
    lines = fixture_text.splitlines()
    kept = [line for line in lines if not line.lower().startswith(".include")]
    if len(kept) == len(lines):
        raise FitError("the fixture includes no parent cells")

    groups = logical_lines("\n".join(kept))
    kept = []
    for group in groups:
        if not group[0].lower().startswith(".nodeset"):
            kept += group
            continue
        joined = " ".join([group[0]] + [line[1:] for line in group[1:]])
        entries = [match[0] for match in GUESS.finditer(joined) if "." not in match[1]]
        if entries:
            kept.append(".nodeset " + " ".join(entries))

    calls = [group for group in logical_lines("\n".join(kept))
             if [token.lower() for token in tokens_of(group)[-1:]] == ["nentap_analog"]]
    if len(calls) != 1:
        raise FitError(f"the fixture has {len(calls)} nentap_analog instances, not one")
    subcircuit = [f".subckt nentap_analog {' '.join(PINS)}", instance, ".ends nentap_analog"]
    return "\n".join(subcircuit + kept) + "\n"


# the model

def instance_line(name, parameters, pins=PINS, model="nentap_model"):
    if not name.lower().startswith("n"):
        raise FitError(f"an OSDI instance name starts with n, not {name}")
    values = []
    for key, value in parameters.items():
        if not math.isfinite(value):
            raise FitError(f"parameter {key} is {value}")
        values.append(f"{key}={value:.9g}")
    lines = [f"{name} {' '.join(pins)} {model}"]
    lines += [f"+ {' '.join(values[index:index + 6])}" for index in range(0, len(values), 6)]
    return "\n".join(lines)


def parameter_names(source_text):
    names = re.findall(r"^\s*(?:\(\*.*?\*\)\s*)?parameter\s+real\s+(\w+)", source_text, re.MULTILINE)
    if not names:
        raise FitError("the model declares no real parameters")
    return set(names)


def compile_model(source, folder):
    source = Path(source)
    if not source.is_file():
        raise FitError(f"{source}: no such file")
    target = Path(folder) / (source.stem + ".osdi")
    target.unlink(missing_ok=True)
    try:
        run = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True,
                             text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FitError(f"openvaf did not run: {error}") from error
    (Path(folder) / "openvaf.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not target.is_file():
        raise FitError(f"openvaf failed on {source} with {run.returncode}, see {folder}/openvaf.log")
    return target


def write_parameters(path, corner, parameters):
    missing = [key for key in CORNER_KEYS if key not in corner]
    if missing:
        raise FitError(f"corner lacks {', '.join(missing)}")
    for key, value in parameters.items():
        if not (isinstance(value, float) and math.isfinite(value)):
            raise FitError(f"parameter {key} is {value}")
    Path(path).write_text(json.dumps({"corner": corner, "parameters": parameters}, indent=2) + "\n")


def read_parameters(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FitError(f"{path}: {error}") from error
    if not isinstance(data, dict) or set(data) != {"corner", "parameters"}:
        raise FitError(f"{path}: expected the keys corner and parameters")
    corner, parameters = data["corner"], data["parameters"]
    if not isinstance(corner, dict) or any(key not in corner for key in CORNER_KEYS):
        raise FitError(f"{path}: the corner lacks one of {', '.join(CORNER_KEYS)}")
    if not all(number(corner[key]) for key in ("vdd", "vddd", "temp")):
        raise FitError(f"{path}: the corner's vdd, vddd and temp must be numbers")
    if not isinstance(parameters, dict) or not parameters:
        raise FitError(f"{path}: no parameters")
    for key, value in parameters.items():
        if not number(value):
            raise FitError(f"{path}: parameter {key} is {value!r}")
    return corner, {key: float(value) for key, value in parameters.items()}


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
