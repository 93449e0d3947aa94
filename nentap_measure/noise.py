import argparse
import math
import os
import sys

import numpy as np

from nentap_measure.thd import read_wrdata

# gaussian noise stays within 6.6 times its rms, peak to peak, 99.9 % of the time
PEAK_FACTOR = 6.6
BAND = (0.1, 10.0)


def fit_flicker(frequency, density, low, high):
    """White level S_white (V^2/Hz) and flicker coefficient K (V^2) of S(f) = S_white + K/f."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise ValueError("frequency and density must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("the density holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and increase monotonically")
    if np.any(density <= 0):
        raise ValueError("the density holds a value that is not positive")
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise ValueError(f"the fit band must run upward from above 0 Hz, got {low} to {high}")
    if frequency.size == 0 or low < frequency[0] * (1 - 1e-6) or high > frequency[-1] * (1 + 1e-6):
        raise ValueError(f"the fit band {low:g} to {high:g} Hz is not inside the record")

    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"fewer than three points from {low:g} to {high:g} Hz")
    frequency = frequency[inside]
    power = density[inside] ** 2

    # each point weighted by its own level, so that the low end does not swamp the floor
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
    if not white > 0:
        raise ValueError(f"the fit finds no white floor (S_white = {white:.3g} V^2/Hz)")
    if not flicker > 0:
        raise ValueError(f"the density does not fall as 1/f (K = {flicker:.3g} V^2)")
    return float(white), float(flicker)


def chopped_density(white, flicker, chop):
    """Flat density of the chopped stage: its flicker's value at fch, folded to low frequency."""
    if not (math.isfinite(chop) and chop > 0):
        raise ValueError(f"the chop frequency must be positive, got {chop}")
    return math.sqrt(white + flicker / chop)


def chopped_spectrum(total, stage, stage_density):
    """Density with the chopped stage's share replaced by its flat chopped density; the rest
    (the node's source resistor, the feedback string, the bias and the output stage) keeps its
    own spectrum."""
    total = np.asarray(total, dtype=float)
    stage = np.asarray(stage, dtype=float)
    if total.shape != stage.shape:
        raise ValueError("the total and the stage's share must have equal lengths")
    if np.any(stage > total * (1 + 1e-9)):
        raise ValueError("the stage's share exceeds the total density")
    rest = np.clip(total ** 2 - stage ** 2, 0, None)
    return np.sqrt(stage_density ** 2 + rest)


def band_peak_to_peak(frequency, density, low=BAND[0], high=BAND[1]):
    """6.6 times the rms of a density integrated from low to high, trapezoids in the power."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if low < frequency[0] * (1 - 1e-6) or high > frequency[-1] * (1 + 1e-6):
        raise ValueError(f"the band {low:g} to {high:g} Hz is not inside the record")
    grid = np.geomspace(low, high, 2001)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    return PEAK_FACTOR * math.sqrt(float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))))


def peak_to_peak(density, low=BAND[0], high=BAND[1]):
    return PEAK_FACTOR * density * math.sqrt(high - low)


def chop_label(chop):
    return f"chop_{chop / 1e3:.0f}khz"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m nentap_measure.noise",
                                     description="chopped-stage noise estimate from an ngspice .noise density")
    parser.add_argument("file", help="wrdata of inoise_spectrum")
    parser.add_argument("--stage", required=True,
                        help="wrdata of the chopped stage's share of the input-referred density")
    parser.add_argument("--fit", type=float, nargs=2, required=True, metavar=("LOW", "HIGH"),
                        help="band of the fit in Hz")
    parser.add_argument("--chop", type=float, action="append", required=True,
                        help="chop frequency in Hz, once for each")
    options = parser.parse_args(arguments)

    # expanded here as well for a caller that runs no shell
    path = os.path.expandvars(options.file)
    try:
        labels = [chop_label(chop) for chop in options.chop]
        if len(set(labels)) != len(labels):
            raise ValueError(f"chop frequencies {options.chop} give the same name twice")
        frequency, density = read_wrdata(path, scale="frequency")
        white, flicker = fit_flicker(frequency, density, *options.fit)
        stage_frequency, stage = read_wrdata(os.path.expandvars(options.stage), scale="frequency")
        if stage_frequency.shape != frequency.shape or not np.allclose(stage_frequency, frequency, rtol=1e-9):
            raise ValueError("the stage's share is not on the total's frequencies")
        stage_white, stage_flicker = fit_flicker(frequency, stage, *options.fit)
        chopped = [chopped_spectrum(density, stage, chopped_density(stage_white, stage_flicker, chop))
                   for chop in options.chop]
        low = [float(np.exp(np.interp(0.0, np.log(frequency), np.log(spectrum)))) for spectrum in chopped]
        spread = [band_peak_to_peak(frequency, spectrum) for spectrum in chopped]
    except (OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    # fit of the unchopped density
    print(f"white_nv = {1e9 * math.sqrt(white):.4g}")
    print(f"flicker_corner_khz = {flicker / white / 1e3:.4g}")

    print(f"stage_corner_khz = {stage_flicker / stage_white / 1e3:.4g}")

    # chopped estimate, density at 1 Hz
    for label, value, pp in zip(labels, low, spread):
        print(f"{label}_density_nv = {1e9 * value:.4g}")
        print(f"{label}_pp_uv = {1e6 * pp:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
