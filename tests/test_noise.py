import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nentap_measure.noise import (band_peak_to_peak, chopped_density, chopped_spectrum, fit_flicker, main,
                                   peak_to_peak)

ROOT = Path(__file__).resolve().parent.parent
WHITE = (30e-9) ** 2
FLICKER = 3.6e-11
FIT = ["--fit", "10", "100e3"]
CHOPS = ["--chop", "15.625e3", "--chop", "156.25e3"]

# outside the chopper: 10 nV/rtHz white and 200 nV/rtHz at 1 Hz of flicker
REST_WHITE = (10e-9) ** 2
REST_FLICKER = 4e-14


def spectrum(white=WHITE, flicker=FLICKER, rising=False):
    frequency = 0.01 * 10 ** (np.arange(181) / 20)
    power = white + flicker / frequency

    # the closed-loop gain falls above the fit band and lifts the density
    power = power * (1 + (frequency / 1e6) ** 4)
    if rising:
        power = white + flicker * frequency / (0.01 * 10e6)
    return frequency, np.sqrt(power)


def write_wrdata(path, frequency, density, title=False):
    with open(path, "w") as file:
        if title:
            file.write(" frequency         inoise_spectrum  \n")
        for point in zip(frequency, density):
            file.write(" " + "  ".join(f"{number:.10e}" for number in point) + " \n")


def test_fit_returns_white_and_flicker():
    frequency, density = spectrum()
    white, flicker = fit_flicker(frequency, density, 10, 100e3)
    assert white == pytest.approx(WHITE, rel=1e-3)
    assert flicker == pytest.approx(FLICKER, rel=1e-3)


def test_doubled_flicker_and_white_are_found():
    frequency, density = spectrum(white=2 * WHITE)
    assert fit_flicker(frequency, density, 10, 100e3)[0] == pytest.approx(2 * WHITE, rel=1e-3)
    frequency, density = spectrum(flicker=2 * FLICKER)
    assert fit_flicker(frequency, density, 10, 100e3)[1] == pytest.approx(2 * FLICKER, rel=1e-3)


def test_chopped_estimate_by_hand():
    # sqrt(9e-16 + 3.6e-11 / 15625) = 56.604 nV/rtHz, times 6.6 sqrt(9.9) = 1.17546 uV
    assert chopped_density(WHITE, FLICKER, 15625) == pytest.approx(56.604e-9, rel=1e-4)
    assert peak_to_peak(56.604e-9) == pytest.approx(1.17546e-6, rel=1e-4)
    assert chopped_density(WHITE, FLICKER, 156250) == pytest.approx(33.621e-9, rel=1e-4)


def write_pair(folder, title=False):
    frequency, stage = spectrum()
    _, rest = spectrum(white=REST_WHITE, flicker=REST_FLICKER)
    write_wrdata(folder / "noise.txt", frequency, np.sqrt(stage ** 2 + rest ** 2), title)
    write_wrdata(folder / "stage.txt", frequency, stage, title)
    return ["--stage", str(folder / "stage.txt")]


def test_the_rest_keeps_its_spectrum():
    frequency, stage = spectrum()
    _, rest = spectrum(white=REST_WHITE, flicker=REST_FLICKER)
    total = np.sqrt(stage ** 2 + rest ** 2)
    chopped = chopped_spectrum(total, stage, 50e-9)
    assert np.allclose(chopped, np.sqrt(50e-9 ** 2 + rest ** 2), rtol=1e-9)
    with pytest.raises(ValueError, match="exceeds"):
        chopped_spectrum(stage, total, 50e-9)


def test_band_peak_to_peak_by_hand():
    frequency = 0.01 * 10 ** (np.arange(181) / 20)
    assert band_peak_to_peak(frequency, np.full(181, 56.604e-9)) == pytest.approx(peak_to_peak(56.604e-9), rel=1e-6)
    # 1/f power from 0.1 to 10 Hz integrates to K ln(100)
    flicker = np.sqrt(4e-14 / frequency)
    assert band_peak_to_peak(frequency, flicker) == pytest.approx(6.6 * np.sqrt(4e-14 * np.log(100)), rel=1e-4)
    with pytest.raises(ValueError, match="not inside"):
        band_peak_to_peak(frequency[40:], flicker[40:])


def test_command_line(tmp_path):
    stage = write_pair(tmp_path)
    run = subprocess.run([sys.executable, "-m", "nentap_measure.noise", str(tmp_path / "noise.txt")] + stage + FIT + CHOPS,
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.strip().splitlines())
    # density at 1 Hz: sqrt(S_stage(fch) + 1e-16 + 4e-14); 0.1 to 10 Hz: 6.6 sqrt((S_stage(fch) + 1e-16) 9.9
    # + 4e-14 ln(100))
    expected = {"white_nv": 31.62, "flicker_corner_khz": 36.04, "stage_corner_khz": 40.0,
                "chop_16khz_density_nv": 208.10, "chop_16khz_pp_uv": 3.0739,
                "chop_156khz_density_nv": 203.05, "chop_156khz_pp_uv": 2.9248}
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert float(figures[name]) == pytest.approx(value, rel=2e-3), name


def test_unexpanded_signoff_dir(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path, title=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["$SIGNOFF_DIR/noise.txt", "--stage", "$SIGNOFF_DIR/stage.txt"] + FIT + ["--chop", "15.625e3"]) == 0
    assert capsys.readouterr().out.splitlines()[3] == "chop_16khz_density_nv = 208.1"


def bad_records(path):
    frequency, density = spectrum()
    write_wrdata(path, frequency, density)
    good = path.read_text().splitlines()
    middle = len(good) // 2
    swapped = good[:middle] + [good[middle + 1], good[middle]] + good[middle + 2:]
    return {
        "missing": None,
        "empty": "",
        "blank": "\n\n",
        "garbled": "\n".join(good[:middle] + [" 1.0e3  nan?"] + good[middle:]),
        "not_finite": "\n".join(good[:middle] + [" 1.0e3  nan"] + good[middle:]),
        "title_only": " frequency         inoise_spectrum  \n",
        "three_columns": "\n".join(line + " 0.0" for line in good),
        "one_column": "\n".join(line.split()[0] for line in good),
        "not_monotonic": "\n".join(swapped),
        "repeated_frequency": "\n".join(good[:middle] + [good[middle - 1]] + good[middle:]),
        "short": "\n".join(good[:middle]),
        "negative": "\n".join(f" {f:.10e}  {-d:.10e} " for f, d in zip(frequency, density)),
        "rising": "\n".join(f" {f:.10e}  {d:.10e} " for f, d in zip(*spectrum(rising=True))),
    }


@pytest.mark.parametrize("case", ["missing", "empty", "blank", "garbled", "not_finite", "title_only",
                                  "three_columns", "one_column", "not_monotonic", "repeated_frequency",
                                  "short", "negative", "rising"])
def test_bad_input_fails(tmp_path, capsys, case):
    stage = write_pair(tmp_path)
    path = tmp_path / "noise.txt"
    text = bad_records(path)[case]
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    assert main([str(path)] + stage + FIT + CHOPS) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("noise: ")


@pytest.mark.parametrize("options", [["--fit", "1e-3", "100e3"], ["--fit", "10", "1e9"], ["--fit", "1e3", "10"],
                                     ["--fit", "100e3", "110e3"], ["--chop", "15.6e3", "--chop", "15.625e3"],
                                     ["--chop", "0"]])
def test_bad_options_fail(tmp_path, capsys, options):
    stage = write_pair(tmp_path)
    fit = options if options[0] == "--fit" else FIT
    chops = options if options[0] == "--chop" else CHOPS
    assert main([str(tmp_path / "noise.txt")] + stage + fit + chops) == 1
    assert capsys.readouterr().err.startswith("noise: ")


@pytest.mark.parametrize("case", ["missing", "other_frequencies", "above_total"])
def test_a_bad_stage_share_fails(tmp_path, capsys, case):
    stage = write_pair(tmp_path)
    frequency, density = spectrum()
    if case == "missing":
        (tmp_path / "stage.txt").unlink()
    elif case == "other_frequencies":
        write_wrdata(tmp_path / "stage.txt", frequency * 1.01, density)
    else:
        write_wrdata(tmp_path / "stage.txt", frequency, 2 * density)
    assert main([str(tmp_path / "noise.txt")] + stage + FIT + CHOPS) == 1
    assert capsys.readouterr().err.startswith("noise: ")
