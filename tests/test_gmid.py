import math

import numpy as np
import pytest

from tools.gmid import at_gm_id, characteristics


def square_law(threshold=0.7, beta=2e-4):
    vgs = np.linspace(0.8, 2.0, 241)
    current = 0.5 * beta * (vgs - threshold) ** 2
    return vgs, current


def test_square_law_gm_id():
    vgs, current = square_law()
    table = characteristics(vgs, current, current * 1.01, 0.1, 10.0)
    inner = slice(5, -5)
    expected = 2 / (vgs - 0.7)
    assert np.allclose(table["gm_id"][inner], expected[inner], rtol=1e-3)


def test_weak_inversion_gm_id():
    vgs = np.linspace(0.2, 0.5, 301)
    slope = 1.4 * 0.02585
    current = 1e-9 * np.exp(vgs / slope)
    table = characteristics(vgs, current, current * 1.02, 0.1, 10.0)
    assert np.allclose(table["gm_id"][5:-5], 1 / slope, rtol=1e-3)


def test_current_density_and_intrinsic_gain():
    vgs, current = square_law()
    table = characteristics(vgs, current, current * 1.01, 0.1, 4.0)
    assert table["id_w"][-1] == pytest.approx(current[-1] / 4e-6)
    gm = 2e-4 * (vgs[120] - 0.7)
    gds = current[120] * 0.01 / 0.1
    assert table["gm_gds"][120] == pytest.approx(gm / gds, rel=1e-3)


def test_lookup_picks_the_strong_inversion_side():
    vgs, current = square_law()
    table = characteristics(vgs, current, current * 1.01, 0.1, 10.0)
    gate, density, _ = at_gm_id(vgs, table, 4.0)
    assert gate == pytest.approx(0.7 + 2 / 4.0, abs=2e-3)
    assert density == pytest.approx(0.5 * 2e-4 * 0.5 ** 2 / 10e-6, rel=1e-2)
    assert at_gm_id(vgs, table, 100.0) is None


@pytest.mark.parametrize("bad", ["nan", "negative", "short", "unordered"])
def test_bad_sweeps_fail(bad):
    vgs, current = square_law()
    shifted = current * 1.01
    if bad == "nan":
        current = current.copy()
        current[10] = math.nan
    elif bad == "negative":
        current = -current
    elif bad == "short":
        shifted = shifted[:-1]
    else:
        vgs = vgs[::-1].copy()
    with pytest.raises(ValueError):
        characteristics(vgs, current, shifted, 0.1, 10.0)
