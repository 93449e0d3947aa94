import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nentap_measure.thd import main, thd_dbc

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 10e3
SECOND = 10 ** (-40 / 20)
THIRD = 10 ** (-50 / 20)


def record(harmonics, periods=5.3, points=20000, seed=1):
    rng = np.random.default_rng(seed)
    time = np.sort(rng.uniform(0, periods / FREQUENCY, points))
    time[0] = 0
    phase = 2 * math.pi * FREQUENCY * time
    value = 1.5 + 1.2 * np.sin(phase + 0.3)
    for order, (amplitude, offset) in harmonics.items():
        value += 1.2 * amplitude * np.sin(order * phase + offset)
    return time, value


def write_wrdata(path, time, value, title=False):
    with open(path, "w") as file:
        if title:
            file.write(" time              v(pad)           \n")
        for point in zip(time, value):
            file.write(" " + "  ".join(f"{number:.10e}" for number in point) + " \n")


def test_second_and_third_harmonic():
    time, value = record({2: (SECOND, 1.0), 3: (THIRD, 2.0)})
    assert thd_dbc(time, value, FREQUENCY, 4) == pytest.approx(-39.586, abs=0.1)


def test_only_the_last_periods_count():
    time, value = record({2: (SECOND, 1.0), 3: (THIRD, 2.0)})
    early = time < 1.2 / FREQUENCY
    value[early] += 0.5 * np.sin(4 * math.pi * FREQUENCY * time[early])
    assert thd_dbc(time, value, FREQUENCY, 4) == pytest.approx(-39.586, abs=0.1)
    assert thd_dbc(time, value, FREQUENCY, 5) > -30


def test_pure_sine():
    time, value = record({})
    assert thd_dbc(time, value, FREQUENCY, 4) < -100


def test_doubled_harmonic_reads_6_db_higher():
    time, value = record({2: (SECOND, 1.0)})
    single = thd_dbc(time, value, FREQUENCY, 4)
    time, value = record({2: (2 * SECOND, 1.0)})
    double = thd_dbc(time, value, FREQUENCY, 4)
    assert single == pytest.approx(-40, abs=0.05)
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.05)


def test_harmonics_limit():
    time, value = record({11: (SECOND, 0.5)})
    assert thd_dbc(time, value, FREQUENCY, 4) < -100
    assert thd_dbc(time, value, FREQUENCY, 4, harmonics=11) == pytest.approx(-40, abs=0.1)


@pytest.mark.parametrize("frequency, periods", [(2 * FREQUENCY, 8), (FREQUENCY / 2, 2)])
def test_wrong_fundamental(frequency, periods):
    time, value = record({2: (SECOND, 1.0), 3: (THIRD, 2.0)})
    assert abs(thd_dbc(time, value, frequency, periods) + 39.586) > 10


def test_command_line(tmp_path):
    time, value = record({2: (SECOND, 1.0), 3: (THIRD, 2.0)})
    write_wrdata(tmp_path / "thd.txt", time, value)
    run = subprocess.run([sys.executable, "-m", "nentap_measure.thd", str(tmp_path / "thd.txt"),
                          "--frequency", "10e3", "--periods", "4"],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    name, value = run.stdout.strip().split(" = ")
    assert name == "thd_dbc"
    assert float(value) == pytest.approx(-39.586, abs=0.1)


def test_unexpanded_signoff_dir(tmp_path, monkeypatch, capsys):
    time, value = record({2: (SECOND, 1.0)})
    write_wrdata(tmp_path / "thd.txt", time, value, title=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["$SIGNOFF_DIR/thd.txt", "--frequency", "10e3", "--periods", "4"]) == 0
    assert capsys.readouterr().out == "thd_dbc = -40.000\n"


def bad_records(path):
    time, value = record({2: (SECOND, 1.0)})
    write_wrdata(path, time, value)
    good = path.read_text().splitlines()
    middle = len(good) // 2
    swapped = good[:middle] + [good[middle + 1], good[middle]] + good[middle + 2:]
    return {
        "missing": None,
        "empty": "",
        "blank": "\n\n",
        "garbled": "\n".join(good[:middle] + [" 1.0e-4  nan?"] + good[middle:]),
        "title_only": " time              v(pad)           \n",
        "three_columns": "\n".join(line + " 0.0" for line in good),
        "one_column": "\n".join(line.split()[0] for line in good),
        "not_monotonic": "\n".join(swapped),
        "repeated_time": "\n".join(good[:middle] + [good[middle - 1]] + good[middle:]),
        "short": "\n".join(good[:middle]),
        "zero_fundamental": "\n".join(f" {t:.10e}  1.5 " for t in time),
    }


@pytest.mark.parametrize("case", ["missing", "empty", "blank", "garbled", "title_only",
                                  "three_columns", "one_column", "not_monotonic",
                                  "repeated_time", "short", "zero_fundamental"])
def test_bad_input_fails(tmp_path, capsys, case):
    path = tmp_path / "thd.txt"
    text = bad_records(path)[case]
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    assert main([str(path), "--frequency", "10e3", "--periods", "4"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("thd: ")
