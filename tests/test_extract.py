import numpy as np
import pytest

from obringdelay import extract


def line(supply, vta, k):
    vgs = np.linspace(supply / 2, supply, extract.SWEEP_STEPS // 2 + 1)
    return k * (vgs - vta)


def test_straight_line_gives_its_threshold_and_slope():
    point = extract.extract_point(0.7, line(0.7, 0.25, 1.0e-4), 3.5e-5, 3.0e-5, 2.0e-6)
    assert point["vta"] == pytest.approx(0.25, rel=1e-9, abs=0)
    assert point["k"] == pytest.approx(1.0e-4, rel=1e-9, abs=0)


def test_fit_uses_only_the_upper_half_of_the_sweep():
    supply = 0.7
    vgs = np.linspace(supply / 2, supply, extract.SWEEP_STEPS // 2 + 1)
    bent = 1.0e-4 * (vgs - 0.25) + np.where(vgs < 0.5, 1e-6, 0.0)
    point = extract.extract_point(supply, bent, 3.5e-5, 3.0e-5, 2.0e-6)
    assert point["vta"] != pytest.approx(0.25, rel=1e-6, abs=0)


def test_truncated_sweep_fails():
    with pytest.raises(extract.ExtractionError, match="expected 51"):
        extract.extract_point(0.7, line(0.7, 0.25, 1e-4)[:-3], 3.5e-5, 3.0e-5, 2.0e-6)


def test_falling_current_fails():
    with pytest.raises(extract.ExtractionError, match="does not rise"):
        extract.extract_point(0.7, line(0.7, 0.25, 1e-4)[::-1], 3.5e-5, 3.0e-5, 2.0e-6)


def test_quadratic_smoothing_passes_through_a_parabola():
    supplies = [0.63, 0.665, 0.7, 0.735, 0.77]
    values = [0.3 + 0.1 * v - 0.2 * v * v for v in supplies]
    coefficients = extract.smooth(supplies, values)
    assert extract.evaluate(coefficients, 0.6825) == pytest.approx(0.3 + 0.06825 - 0.2 * 0.6825**2, rel=1e-9, abs=0)


def test_smoothing_needs_three_supplies():
    with pytest.raises(extract.ExtractionError):
        extract.smooth([0.63, 0.7], [0.3, 0.31])
