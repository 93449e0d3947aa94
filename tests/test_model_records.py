import math

import numpy as np
import pytest

from nentap_measure.model_records import RecordError, endpoint_linearity, settling_time
from tools import model_records

TAU = 0.2e-6


# linearity

def bumped(first, second):
    inputs = np.linspace(0.15, 1.35, 1000)
    pad = 2.002 * inputs + 0.01
    pad += first * np.exp(-((inputs - 0.5) / 0.05) ** 2)
    pad += second * np.exp(-((inputs - 1.0) / 0.05) ** 2)
    return inputs, pad


def test_gain_error_of_a_straight_line():
    inputs = np.linspace(0.15, 1.35, 1000)
    result = endpoint_linearity(inputs, 2.002 * inputs + 0.01, 2.0)
    assert result["gain_error_pct"] == pytest.approx(0.1, rel=1e-6)
    assert abs(result["max_deviation_v"]) < 1e-12
    assert endpoint_linearity(inputs, 1.996 * inputs, 2.0)["gain_error_pct"] == pytest.approx(-0.2)


def test_largest_deviation_in_both_orders_and_signs():
    inputs, pad = bumped(1e-3, -3e-3)
    result = endpoint_linearity(inputs, pad, 2.0)
    assert result["max_deviation_v"] == pytest.approx(-3e-3, rel=1e-3)
    assert result["at_input_v"] == pytest.approx(1.0, abs=2e-3)

    inputs, pad = bumped(-3e-3, 1e-3)
    result = endpoint_linearity(inputs, pad, 2.0)
    assert result["max_deviation_v"] == pytest.approx(-3e-3, rel=1e-3)
    assert result["at_input_v"] == pytest.approx(0.5, abs=2e-3)

    inputs, pad = bumped(3e-3, -1e-3)
    assert endpoint_linearity(inputs, pad, 2.0)["max_deviation_v"] == pytest.approx(3e-3, rel=1e-3)


def test_linearity_refuses_bad_records():
    inputs = np.linspace(0.15, 1.35, 10)
    pad = 2 * inputs
    pad[3] = np.nan
    with pytest.raises(RecordError, match="not finite"):
        endpoint_linearity(inputs, pad, 2.0)
    with pytest.raises(RecordError, match="does not increase"):
        endpoint_linearity(inputs[::-1], 2 * inputs, 2.0)
    with pytest.raises(RecordError, match="equal length"):
        endpoint_linearity(inputs, 2 * inputs[:-1], 2.0)


# settling

def step(rising=True, ringing=False):
    time = np.linspace(0, 10e-6, 20001)
    start = 1e-6
    late = np.clip(time - start, 0, None)
    envelope = np.exp(-late / TAU)
    if ringing:
        envelope *= np.cos(2 * math.pi * late / 1e-6)
    response = 1 - envelope
    return time, 0.5 + 2 * (response if rising else -response), start


def test_exponential_settles_in_4_6_time_constants():
    time, value, start = step()
    assert settling_time(time, value, start, 9e-6) == pytest.approx(TAU * math.log(100), rel=2e-3)
    time, value, start = step(rising=False)
    assert settling_time(time, value, start, 9e-6) == pytest.approx(TAU * math.log(100), rel=2e-3)
    assert settling_time(time, value, start, 9e-6, fraction=0.001) == pytest.approx(
        TAU * math.log(1000), rel=2e-3)


def test_ringing_counts_its_last_excursion():
    time, value, start = step(ringing=True)
    settled = settling_time(time, value, start, 9e-6)
    late = time[time > start + settled + 1e-9] - start
    assert np.all(np.abs(np.exp(-late / TAU) * np.cos(2 * math.pi * late / 1e-6)) <= 0.01 + 1e-9)
    assert settled > TAU * math.log(100) * 0.7


def test_unsettled_and_bad_records_fail():
    time = np.linspace(0, 10e-6, 1001)
    ramp = np.where(time > 1e-6, time - 1e-6, 0.0)
    with pytest.raises(RecordError, match="not settled"):
        settling_time(time, ramp, 1e-6, 9e-6)
    with pytest.raises(RecordError, match="does not step"):
        settling_time(time, np.ones_like(time), 1e-6, 9e-6)
    with pytest.raises(RecordError, match="not inside"):
        settling_time(time, ramp, 1e-6, 11e-6)
    value = ramp.copy()
    value[500] = np.inf
    with pytest.raises(RecordError, match="not finite"):
        settling_time(time, value, 1e-6, 9e-6)


# the records tool

def test_records_fail_without_parameters(tmp_path, capsys):
    assert model_records.main(["linearity", "--parameters", str(tmp_path / "absent.json")]) != 0
    assert "failed" in capsys.readouterr().err
