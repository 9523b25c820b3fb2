import pytest

from wienfll.trim import CHECK_TEMPERATURES, fit_temperature, residuals, worst_residual
from wienfll.errors import MeasurementError

# rsil-like period: p = p0 (1 + a dT + b dT^2), TC1 3100 ppm/K, TC2 0.3 ppm/K^2
P0, TC1, TC2 = 2e-6, 3100e-6, 0.3e-6


def period(temperature, cubic=0.0):
    dt = temperature - 27.0
    return P0 * (1 + TC1 * dt + TC2 * dt ** 2 + cubic * dt ** 3)


def test_quadratic_law_is_trimmed_to_zero():
    periods = {t: period(t) for t in CHECK_TEMPERATURES}
    assert worst_residual(periods) < 0.02


def test_fit_has_the_right_sign():
    periods = {t: period(t) for t in CHECK_TEMPERATURES}
    c2, c1, c0 = fit_temperature(periods)
    # a longer period is a hotter die
    assert c1 + 2 * c2 * P0 > 0


def test_known_residual_of_a_bowed_law():
    # An error of +1 C at 15 C alone, on an exact quadratic elsewhere, reads
    # as +1 C there: the reading at 15 C is that of a die 1 C hotter.
    periods = {t: period(t) for t in CHECK_TEMPERATURES}
    periods[15.0] = period(16.0)
    errors = residuals(periods)
    assert errors[15.0] == pytest.approx(1.0, abs=0.02)
    assert worst_residual(periods) == pytest.approx(1.0, abs=0.02)


def test_worst_is_largest_magnitude_in_either_order():
    base = {t: period(t) for t in CHECK_TEMPERATURES}
    first = {**base, -12.5: period(-12.5 + 0.3), 97.5: period(97.5 - 0.7)}
    second = {**base, -12.5: period(-12.5 - 0.7), 97.5: period(97.5 + 0.3)}
    assert worst_residual(first) == pytest.approx(0.7, abs=0.02)
    assert worst_residual(second) == pytest.approx(0.7, abs=0.02)


def test_scale_error_is_not_hidden():
    # Doubling every period changes nothing after a trim, but a period taken
    # at the wrong temperature does.
    periods = {t: 2 * period(t) for t in CHECK_TEMPERATURES}
    assert worst_residual(periods) < 0.02
    periods[70.0] = 2 * period(35.0)
    assert worst_residual(periods) == pytest.approx(35.0, abs=0.5)


def test_missing_or_bad_period_fails():
    periods = {t: period(t) for t in CHECK_TEMPERATURES}
    for temperature in (-40.0, 70.0):
        broken = dict(periods)
        del broken[temperature]
        with pytest.raises(MeasurementError):
            worst_residual(broken)
    with pytest.raises(MeasurementError):
        worst_residual({**periods, 15.0: float("nan")})
    with pytest.raises(MeasurementError):
        worst_residual({**periods, 42.5: -1e-6})
    with pytest.raises(MeasurementError):
        worst_residual({**periods, 125.0: periods[-40.0]})
