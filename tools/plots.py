#!/usr/bin/env python3
import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from nentap_measure.thd import thd_dbc  # noqa: E402

CONFIG = "signoff/nentap.toml"
CORNER = "tt"
OUT = Path("build/plots")
FIGURES = Path("doc/figures")
SIZE = (6, 4)
DPI = 100
LARGEST_PNG = 200_000

# bench timing, as in benches/settling.sp and the thd bench's post step
RISE_EDGE = 5e-6
FALL_EDGE = 20.01e-6
SETTLE_BAND = 0.02
THD_FREQUENCY = 10e3
THD_PERIODS = 4
THD_HARMONICS = 10


class PlotError(Exception):
    pass


# reading the runs

def read_wrdata(path, vectors):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror or error}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * vectors:
            raise PlotError(f"{path}:{number}: expected {2 * vectors} columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: a value is not finite")

        # wrdata repeats the scale before every vector
        if any(values[2 * index] != values[0] for index in range(1, vectors)):
            raise PlotError(f"{path}:{number}: the scale columns differ")
        rows.append(values)

    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two points")
    data = np.array(rows)
    scale = data[:, 0]
    steps = np.diff(scale)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise PlotError(f"{path}: the scale is not monotonic")
    order = np.argsort(scale)
    return scale[order], data[order][:, 1::2]


def read_figures(path, names):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror or error}") from None
    found = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no figure {', '.join(missing)}")
    return {name: found[name] for name in names}


def read_conditions(deck):
    deck = Path(deck)
    try:
        first = deck.read_text().splitlines()[0]
    except (OSError, IndexError):
        raise PlotError(f"{deck}: missing or empty") from None
    match = re.fullmatch(r"\* run at (\w+), ([-\d.]+) V, ([-\d.]+) C", first.strip())
    if not match:
        raise PlotError(f"{deck}: unexpected first line: {first}")
    return match.group(1), float(match.group(2)), float(match.group(3))


def parse_case(name, corner):
    if name == corner:
        return {}
    if not name.startswith(corner + "_"):
        raise PlotError(f"case {name} is not at corner {corner}")
    tokens = name[len(corner) + 1:].split("_")
    if len(tokens) % 2:
        raise PlotError(f"case {name}: cannot split into names and values")
    try:
        return {tokens[index]: float(tokens[index + 1]) for index in range(0, len(tokens), 2)}
    except ValueError:
        raise PlotError(f"case {name}: a value is not a number") from None


class Run:
    def __init__(self, bench, out):
        self.bench = bench
        self.out = ROOT / out
        self.command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", "0",
                        "--out", str(self.out), "-j", "2"]

    def execute(self):
        # never draw from an earlier run
        if self.out.exists():
            shutil.rmtree(self.out)
        try:
            result = subprocess.run(self.command, cwd=ROOT)
        except OSError as error:
            raise PlotError(f"cannot start signoff: {error}") from None
        if result.returncode != 0:
            raise PlotError(f"{' '.join(self.command)} exited with {result.returncode}")
        self.check_extracted()

    def check_extracted(self):
        netlist = self.out / "netlists" / "nentap_output.spice"
        try:
            first = netlist.read_text().splitlines()[0]
        except (OSError, IndexError):
            raise PlotError(f"{netlist}: missing or empty") from None
        if "extracted" not in first:
            raise PlotError(f"{netlist}: the output core was not simulated from its layout")

    def cases(self):
        folder = self.out / "spec" / self.bench
        if not folder.is_dir():
            raise PlotError(f"{folder}: no runs")
        cases = {}
        for path in sorted(folder.iterdir()):
            if path.is_dir():
                key = tuple(sorted(parse_case(path.name, CORNER).items()))
                cases[key] = path
        if not cases:
            raise PlotError(f"{folder}: no runs")
        return cases

    def case(self, **parameters):
        wanted = {name: float(value) for name, value in parameters.items()}
        matches = [path for key, path in self.cases().items()
                   if all(name in dict(key) and math.isclose(dict(key)[name], value, rel_tol=1e-9)
                          for name, value in wanted.items())]
        described = ", ".join(f"{name}={value:g}" for name, value in wanted.items()) or "no parameter"
        if not matches:
            raise PlotError(f"{self.bench}: no run for {described}")
        if len(matches) > 1:
            raise PlotError(f"{self.bench}: {len(matches)} runs for {described}")
        return matches[0]

    def title(self, what, folder):
        corner, vdd, temp = read_conditions(folder / "run.sp")
        return f"{what}\n{corner}, {vdd:.1f} V, {temp:g} C, output core extracted from its layout"

    def footer(self):
        return " ".join(self.command[:self.command.index("--out")])


def agree(what, computed, printed, tolerance):
    if not abs(computed - printed) <= tolerance:
        raise PlotError(f"{what}: {computed:.6g} from the waveform, {printed:.6g} printed by the bench")


# figures

def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "lines.linewidth": 1.2})
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, run, name):
    figure.text(0.01, 0.01, run.footer(), fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = ROOT / FIGURES / name
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    import matplotlib.pyplot as plt
    plt.close(figure)
    size = path.stat().st_size
    if size > LARGEST_PNG:
        raise PlotError(f"{path}: {size} bytes, over {LARGEST_PNG}")
    print(f"{path.relative_to(ROOT)}: {size} bytes")
    return path


def transfer_deviation(node, pad):
    """Pad less twice the node less the offset set by the endpoints (V), and the gain error (%)."""
    error = pad - 2 * node
    deviation = error - (error[0] + error[-1]) / 2
    gain_error = abs(deviation[-1] - deviation[0]) / (2 * (node[-1] - node[0])) * 100
    return deviation, gain_error


def plot_transfer(run):
    folder = run.case()
    node, values = read_wrdata(folder / "transfer.txt", 1)
    pad = values[:, 0]
    printed = read_figures(folder / "run.log", ["gain_error_pct", "pad_low_v", "pad_high_v"])
    deviation, gain_error = transfer_deviation(node, pad)
    agree("gain error (%)", gain_error, printed["gain_error_pct"], 1e-3)

    figure, (top, bottom) = new_figure(2)
    top.plot(node, pad, "-")
    top.set_ylabel("pad (V)")
    top.set_title(run.title("Transfer, 10 kohm to mid-supply", folder))
    top.grid(True, alpha=0.3)
    bottom.plot(node, 1e3 * deviation, "-", color="C3")
    bottom.set_xlabel("node (V)")
    bottom.set_ylabel("pad - 2 node - offset (mV)")
    bottom.grid(True, alpha=0.3)
    bottom.text(0.02, 0.9, f"gain error {printed['gain_error_pct']:.3f} % "
                f"({len(node)} sweep points)", transform=bottom.transAxes, va="top")
    return save(figure, run, "transfer.png")


def crossing(frequency, gain_db):
    below = np.nonzero(gain_db <= 0)[0]
    if below.size == 0 or below[0] == 0:
        raise PlotError("the loop gain does not fall through 0 dB")
    index = below[0]
    fraction = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
    logs = np.log10(frequency[index - 1:index + 1])
    return 10 ** (logs[0] + fraction * (logs[1] - logs[0]))


def plot_loop(run):
    figure, (gain_axis, phase_axis) = new_figure(2)
    folder = None
    for color, cload in (("C0", 10e-12), ("C1", 100e-12)):
        folder = run.case(cload=cload, rload=10e3)
        frequency, values = read_wrdata(folder / "loop.txt", 2)
        gain_db, phase_deg = values[:, 0], values[:, 1]
        printed = read_figures(folder / "run.log", ["crossing_hz", "phase_margin_deg"])
        found = crossing(frequency, gain_db)
        agree(f"crossing at {cload:g} F (Hz)", found, printed["crossing_hz"], 0.02 * printed["crossing_hz"])
        margin = 180 + np.interp(np.log10(found), np.log10(frequency), phase_deg)
        agree(f"phase margin at {cload:g} F (deg)", margin, printed["phase_margin_deg"], 1.0)

        label = (f"{cload * 1e12:g} pF: {printed['crossing_hz'] / 1e3:.0f} kHz, "
                 f"{printed['phase_margin_deg']:.1f} deg margin")
        gain_axis.semilogx(frequency, gain_db, color=color, label=label)
        phase_axis.semilogx(frequency, phase_deg, color=color)
        phase_axis.plot(printed["crossing_hz"], printed["phase_margin_deg"] - 180, "o", color=color)

    gain_axis.axhline(0, color="0.5", linewidth=0.8)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.set_title(run.title("Loop gain, 10 kohm to mid-supply", folder))
    gain_axis.legend(loc="lower left")
    gain_axis.grid(True, which="both", alpha=0.3)
    phase_axis.axhline(-180, color="0.5", linewidth=0.8)
    phase_axis.set_ylim(-360, 20)
    phase_axis.set_yticks(range(-360, 1, 90))
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.grid(True, which="both", alpha=0.3)
    return save(figure, run, "loop.png")


def plot_step(run):
    folder = run.case()
    time, values = read_wrdata(folder / "settling.txt", 1)
    pad = values[:, 0]
    printed = read_figures(folder / "run.log", ["rise_us", "fall_us", "rise_final", "fall_final"])
    agree("pad before the fall (V)", np.interp(19.9e-6, time, pad), printed["rise_final"], 1e-3)
    agree("pad at the end (V)", np.interp(34.9e-6, time, pad), printed["fall_final"], 1e-3)

    figure, (axis,) = new_figure(1)
    for color, edge, final, settle, name in (
            ("C0", RISE_EDGE, printed["rise_final"], printed["rise_us"], "rise"),
            ("C3", FALL_EDGE, printed["fall_final"], printed["fall_us"], "fall")):
        window = (time >= edge - 0.5e-6) & (time <= edge + 6e-6)
        axis.plot(1e6 * (time[window] - edge), pad[window], color=color,
                  label=f"{name}, 1 % in {settle:.2f} us")
        for level in (final - SETTLE_BAND, final + SETTLE_BAND):
            axis.axhline(level, color=color, linewidth=0.6, linestyle=":")
        axis.axvline(settle, color=color, linewidth=0.6, linestyle="--")
    axis.set_xlabel("time from the input edge (us)")
    axis.set_ylabel("pad (V)")
    axis.set_title(run.title("2 V step into 50 pF", folder))
    axis.legend(loc="center right")
    axis.grid(True, alpha=0.3)
    return save(figure, run, "step.png")


def harmonic_dbc(time, value):
    """Each harmonic from the second, in dBc, as the increments of thd_dbc over its harmonic count."""
    totals = [thd_dbc(time, value, THD_FREQUENCY, THD_PERIODS, harmonics=count)
              for count in range(2, THD_HARMONICS + 1)]
    powers = np.diff(np.concatenate([[0.0], 10 ** (np.array(totals) / 10)]))

    # a harmonic far below the sum can round to a small negative share
    if np.any(powers < -1e-9 * 10 ** (totals[-1] / 10)):
        raise PlotError("the harmonic shares of the THD do not add up")
    return 10 * np.log10(np.maximum(powers, 1e-30)), totals[-1]


def plot_thd(run):
    folder = run.case(vdd=3.0)
    time, values = read_wrdata(folder / "thd.txt", 1)
    printed = read_figures(folder / "post.log", ["thd_dbc"])
    harmonics, total = harmonic_dbc(time, values[:, 0])
    agree("THD (dBc)", total, printed["thd_dbc"], 0.01)

    frequency = THD_FREQUENCY * np.arange(2, THD_HARMONICS + 1) / 1e3
    floor = 20 * math.floor(min(harmonics.min(), -100) / 20) - 20
    figure, (axis,) = new_figure(1)
    axis.vlines(frequency, floor, harmonics, color="C0")
    axis.plot(frequency, harmonics, "o", color="C0", label=f"THD {printed['thd_dbc']:.1f} dBc (to the 10th)")
    axis.set_ylim(floor, 0)
    axis.set_xticks(frequency)
    axis.set_xlabel("harmonic frequency (kHz), fundamental 10 kHz")
    axis.set_ylabel("harmonic (dBc)")
    axis.set_title(run.title("Harmonics at 10 kHz, 0.3 to 2.7 V, 10 kohm with 50 pF", folder))
    axis.legend(loc="upper right")
    axis.grid(True, alpha=0.3)
    return save(figure, run, "thd_spectrum.png")


PLOTS = {"transfer": plot_transfer, "loop": plot_loop, "settling": plot_step, "thd": plot_thd}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from typical runs of the benches")
    parser.add_argument("benches", nargs="*", metavar="BENCH",
                        help=f"some of {', '.join(PLOTS)} (default: all)")
    options = parser.parse_args(arguments)
    unknown = [bench for bench in options.benches if bench not in PLOTS]
    if unknown:
        parser.error(f"no plot for {', '.join(unknown)}")
    benches = options.benches or list(PLOTS)
    try:
        for bench in benches:
            run = Run(bench, OUT / bench)
            run.execute()
            PLOTS[bench](run)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
