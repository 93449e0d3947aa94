import numpy as np


class RecordError(ValueError):
    pass


def checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise RecordError("expected two one-dimensional records of equal length, three points at least")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise RecordError("the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise RecordError("the abscissa does not increase")
    return time, value


def endpoint_linearity(inputs, outputs, gain):
    """Gain error of the endpoint line against gain, and the output's largest deviation from it."""
    inputs, outputs = checked(inputs, outputs)
    if not np.isfinite(gain) or gain == 0:
        raise RecordError(f"nominal gain is {gain}")
    slope = (outputs[-1] - outputs[0]) / (inputs[-1] - inputs[0])
    deviation = outputs - (outputs[0] + slope * (inputs - inputs[0]))
    worst = int(np.argmax(np.abs(deviation)))
    return {"gain_error_pct": (slope / gain - 1) * 100,
            "max_deviation_v": float(deviation[worst]),
            "at_input_v": float(inputs[worst]),
            "deviation_v": deviation}


def settling_time(time, value, start, end, fraction=0.01, hold=0.2):
    """Time from start until value stays within fraction of the step of its value at end; it must
    then stay there for the last hold share of the window at least."""
    time, value = checked(time, value)
    if not time[0] <= start < end <= time[-1]:
        raise RecordError(f"the window {start:g} to {end:g} s is not inside the record")
    initial = float(np.interp(start, time, value))
    final = float(np.interp(end, time, value))
    band = fraction * abs(final - initial)
    if band == 0:
        raise RecordError("the record does not step")

    window = (time >= start) & (time <= end)
    inside = np.abs(value[window] - final) <= band
    times = time[window]
    if inside[0]:
        raise RecordError(f"the value is already settled at {start:g} s")
    last = int(np.nonzero(~inside)[0][-1])
    latest = end - hold * (end - start)
    if last == len(times) - 1 or times[last + 1] > latest:
        raise RecordError(f"not settled within {fraction:.3g} of the step by {latest:g} s")

    # crossing of the band edge between the last sample outside and the next
    errors = np.abs(value[window] - final)
    share = (errors[last] - band) / (errors[last] - errors[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]) - start)
