import math

import numpy as np
import pytest

from tools import plots
from tools.plots import (PlotError, Run, crossing, harmonic_dbc, parse_case, read_conditions,
                         read_figures, read_wrdata, transfer_deviation)

CASES = plots.ROOT / "tests" / "cases"


def test_transfer_file():
    node, values = read_wrdata(CASES / "plots_transfer.txt", 1)
    assert node.tolist() == [0.15, 0.75, 1.35]
    assert values[:, 0].tolist() == [0.3038, 1.5053, 2.7062]

    deviation, gain_error = transfer_deviation(node, values[:, 0])
    assert 1e3 * deviation == pytest.approx([-1.2, 0.3, 1.2], abs=1e-9)
    assert gain_error == pytest.approx(0.1, abs=1e-9)


def test_loop_file():
    frequency, values = read_wrdata(CASES / "plots_loop.txt", 2)
    assert frequency.tolist() == [1e3, 1e4, 1e5, 1e6, 1e7]
    assert values[:, 0].tolist() == [60, 40, 20, -20, -60]
    assert values[:, 1].tolist() == [-90, -95, -100, -120, -180]
    assert crossing(frequency, values[:, 0]) == pytest.approx(10 ** 5.5, rel=1e-9)


def test_crossing_needs_a_fall_through_zero():
    frequency = np.array([1e3, 1e4, 1e5])
    with pytest.raises(PlotError):
        crossing(frequency, np.array([40.0, 20.0, 5.0]))
    with pytest.raises(PlotError):
        crossing(frequency, np.array([-1.0, -20.0, -40.0]))


def test_wrong_vector_count():
    with pytest.raises(PlotError, match="expected 4 columns"):
        read_wrdata(CASES / "plots_transfer.txt", 2)
    with pytest.raises(PlotError, match="expected 2 columns"):
        read_wrdata(CASES / "plots_loop.txt", 1)


@pytest.mark.parametrize("name, vectors, message", [
    ("plots_short_row.txt", 1, "expected 2 columns"),
    ("plots_not_number.txt", 1, "not a number"),
    ("plots_not_finite.txt", 1, "not finite"),
    ("plots_scale_differs.txt", 2, "scale columns differ"),
    ("plots_not_monotonic.txt", 1, "not monotonic"),
    ("plots_missing.txt", 1, "plots_missing.txt"),
])
def test_garbled_or_missing_file(name, vectors, message):
    with pytest.raises(PlotError, match=message):
        read_wrdata(CASES / name, vectors)


def test_empty_file(tmp_path):
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(PlotError, match="fewer than two points"):
        read_wrdata(tmp_path / "empty.txt", 1)


def test_printed_figures():
    figures = read_figures(CASES / "plots_run.log", ["crossing_hz", "phase_margin_deg", "dc_gain_db"])
    assert figures == {"crossing_hz": 715108, "phase_margin_deg": 78.3129, "dc_gain_db": 66.1445}
    with pytest.raises(PlotError, match="no figure settle_us"):
        read_figures(CASES / "plots_run.log", ["crossing_hz", "settle_us"])
    with pytest.raises(PlotError):
        read_figures(CASES / "plots_missing.log", ["crossing_hz"])


def test_conditions(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at ss_cold, 3 V, -40 C\n.temp -40\n")
    assert read_conditions(deck) == ("ss_cold", 3.0, -40.0)
    deck.write_text("nentap loop\n")
    with pytest.raises(PlotError):
        read_conditions(deck)


def test_case_names():
    assert parse_case("tt", "tt") == {}
    assert parse_case("tt_vdd_3.0", "tt") == {"vdd": 3.0}
    assert parse_case("tt_cload_1e-11_rload_1000000000000.0", "tt") == {"cload": 1e-11, "rload": 1e12}
    for name in ("ff_hot", "tt_cload", "tt_cload_big"):
        with pytest.raises(PlotError):
            parse_case(name, "tt")


def test_case_choice(tmp_path):
    run = Run("loop", tmp_path)
    for cload in ("1e-11", "1e-10"):
        for rload in ("10000.0", "1000000000000.0"):
            (tmp_path / "spec" / "loop" / f"tt_cload_{cload}_rload_{rload}").mkdir(parents=True)
    assert run.case(cload=100e-12, rload=10e3).name == "tt_cload_1e-10_rload_10000.0"
    assert run.case(cload=10e-12, rload=1e12).name == "tt_cload_1e-11_rload_1000000000000.0"
    with pytest.raises(PlotError, match="no run"):
        run.case(cload=33e-12, rload=10e3)
    with pytest.raises(PlotError, match="2 runs"):
        run.case(cload=10e-12)


def test_failed_run_leaves_nothing_to_draw(tmp_path):
    stale = tmp_path / "spec" / "thd" / "tt_vdd_3.0" / "thd.txt"
    stale.parent.mkdir(parents=True)
    stale.write_text(" 0 1\n 1 1\n")
    run = Run("thd", tmp_path)
    run.command = ["false"]
    with pytest.raises(PlotError, match="exited with 1"):
        run.execute()
    assert not tmp_path.exists()


def test_harmonics_in_order():
    frequency = plots.THD_FREQUENCY
    time = np.linspace(0, 5 / frequency, 20001)
    phase = 2 * math.pi * frequency * time
    value = 1.5 + 1.2 * (np.sin(phase) + 10 ** (-40 / 20) * np.sin(2 * phase + 0.4)
                         + 10 ** (-60 / 20) * np.sin(3 * phase + 1.1))
    harmonics, total = harmonic_dbc(time, value)
    assert len(harmonics) == plots.THD_HARMONICS - 1
    assert harmonics[:2] == pytest.approx([-40, -60], abs=0.05)
    assert np.all(harmonics[2:] < -100)
    assert total == pytest.approx(10 * math.log10(1e-4 + 1e-6), abs=0.05)
