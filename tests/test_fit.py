# ============================================================================
# test_fit.py  best-fit line and residual
# ============================================================================
import numpy as np
import pytest

from tsense import fit

TEMPERATURES = np.array([-40.0, -15.0, 5.0, 27.0, 55.0, 90.0, 125.0])


def test_line_of_a_line():
    slope, intercept = fit.line(TEMPERATURES, 40 + 1.1 * (TEMPERATURES + 40))
    assert slope == pytest.approx(1.1)
    assert intercept == pytest.approx(84.0)


def test_known_quadratic():
    # Residual of c T^2 from its least-squares line, worked out by hand
    quadratic = 0.001 * TEMPERATURES**2
    values = 10 + 0.5 * TEMPERATURES + quadratic
    design = np.vstack([TEMPERATURES, np.ones_like(TEMPERATURES)]).T
    coefficients = np.linalg.solve(design.T @ design, design.T @ values)
    expected = np.max(np.abs(values - design @ coefficients)) / (coefficients[0] * 165) * 100
    assert fit.residual_pct(TEMPERATURES, values) == pytest.approx(expected, rel=1e-9)
    assert 3.5 < expected < 4.5


def test_residual_scales_with_curvature():
    base = 5.0 * TEMPERATURES
    small = fit.residual_pct(TEMPERATURES, base + 0.0005 * TEMPERATURES**2)
    large = fit.residual_pct(TEMPERATURES, base + 0.001 * TEMPERATURES**2)
    assert large / small == pytest.approx(2.0, rel=0.05)


def test_residual_does_not_depend_on_sign_of_slope():
    values = 0.5 * TEMPERATURES + 0.001 * TEMPERATURES**2
    assert fit.residual_pct(TEMPERATURES, values) == pytest.approx(fit.residual_pct(TEMPERATURES, -values))


def test_straight_line_has_no_residual():
    assert fit.residual_pct(TEMPERATURES, 3 * TEMPERATURES + 1) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("values", [[1.0, 2.0], [1.0, float("nan"), 3.0]])
def test_bad_input_fails(values):
    with pytest.raises(ValueError):
        fit.residual_pct(list(range(len(values))), values)


def test_flat_line_fails():
    with pytest.raises(ValueError):
        fit.residual_pct(TEMPERATURES, np.ones_like(TEMPERATURES))
