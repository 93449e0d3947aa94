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
    """Flat density of the chopped stage: the flicker's value at fch, folded to low frequency.

    K holds every flicker source of the fitted density, so the flicker of parts outside the
    chopper (the feedback string's rppd and the bias) is moved to fch as well, which the
    circuit does not do.
    """
    if not (math.isfinite(chop) and chop > 0):
        raise ValueError(f"the chop frequency must be positive, got {chop}")
    return math.sqrt(white + flicker / chop)


def peak_to_peak(density, low=BAND[0], high=BAND[1]):
    return PEAK_FACTOR * density * math.sqrt(high - low)


def chop_label(chop):
    return f"chop_{chop / 1e3:.0f}khz"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m nentap_measure.noise",
                                     description="chopped-stage noise estimate from an ngspice .noise density")
    parser.add_argument("file", help="wrdata of inoise_spectrum")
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
        chopped = [chopped_density(white, flicker, chop) for chop in options.chop]
    except (OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    # fit of the unchopped density
    print(f"white_nv = {1e9 * math.sqrt(white):.4g}")
    print(f"flicker_corner_khz = {flicker / white / 1e3:.4g}")

    # chopped estimate
    for label, value in zip(labels, chopped):
        print(f"{label}_density_nv = {1e9 * value:.4g}")
        print(f"{label}_pp_uv = {1e6 * peak_to_peak(value):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
