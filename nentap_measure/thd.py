import argparse
import math
import os
import sys

import numpy as np

POINTS_PER_PERIOD = 4096


def thd_dbc(time, value, frequency, periods, harmonics=10):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be one-dimensional and of equal length")
    if time.size < 2:
        raise ValueError("the record has fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase monotonically")
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency must be positive, got {frequency}")
    if int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a whole number of at least 1, got {periods}")
    if int(harmonics) != harmonics or not 2 <= harmonics < POINTS_PER_PERIOD // 2:
        raise ValueError(f"harmonics must be a whole number from 2, got {harmonics}")
    periods = int(periods)
    harmonics = int(harmonics)

    # last whole periods
    duration = periods / frequency
    start = time[-1] - duration
    if start < time[0] - 1e-9 * duration:
        raise ValueError(f"the record spans {time[-1] - time[0]:.6g} s, "
                         f"shorter than {periods} periods ({duration:.6g} s)")
    count = periods * POINTS_PER_PERIOD
    grid = start + duration * np.arange(count) / count
    samples = np.interp(grid, time, value)

    # harmonic h of the fundamental falls exactly on bin h * periods
    spectrum = np.fft.rfft(samples)
    amplitudes = np.abs(spectrum[periods * np.arange(1, harmonics + 1)])
    scale = np.max(np.abs(samples))
    if amplitudes[0] == 0 or amplitudes[0] <= 1e-12 * scale * count:
        raise ValueError("the fundamental is zero")
    return 10 * math.log10(np.sum(amplitudes[1:] ** 2) / amplitudes[0] ** 2)


def read_wrdata(path, scale="time"):
    rows = []
    with open(path) as file:
        for number, line in enumerate(file, start=1):
            fields = line.split()
            if not fields:
                continue

            # set wr_vecnames adds a title row
            if number == 1 and len(fields) == 2 and fields[0] == scale:
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected two columns ({scale}, value), "
                                 f"found {len(fields)}")
            try:
                rows.append((float(fields[0]), float(fields[1])))
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()}") from None
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m nentap_measure.thd",
                                     description="THD of the last whole periods of an ngspice wrdata record")
    parser.add_argument("file")
    parser.add_argument("--frequency", type=float, required=True, help="fundamental in Hz")
    parser.add_argument("--periods", type=int, required=True)
    parser.add_argument("--harmonics", type=int, default=10)
    options = parser.parse_args(arguments)

    # expanded here as well for a caller that runs no shell
    path = os.path.expandvars(options.file)
    try:
        time, value = read_wrdata(path)
        result = thd_dbc(time, value, options.frequency, options.periods, options.harmonics)
    except (OSError, ValueError) as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1

    print(f"thd_dbc = {result:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
