"""Three-point, second-order trim of the locked period against temperature.

The bridge resistance, and so the locked period, follows rsil's TC1 and TC2,
so temperature is close to a quadratic of the period. We fit that quadratic
exactly through the three trim temperatures and read the error at the
others.
"""

import math

import numpy as np

from .errors import MeasurementError

TRIM_TEMPERATURES = (-40.0, 42.5, 125.0)
CHECK_TEMPERATURES = (-40.0, -12.5, 15.0, 42.5, 70.0, 97.5, 125.0)


def label(temperature):
    """A figure-name suffix for a temperature: m40, 42p5, 125."""
    text = ("m%g" % -temperature) if temperature < 0 else ("%g" % temperature)
    return text.replace(".", "p")


def fit_temperature(periods):
    """Coefficients (c2, c1, c0) of T = c2 p^2 + c1 p + c0 through the trim points.

    `periods` maps temperature in C to the locked period in s.
    """
    for temperature in TRIM_TEMPERATURES:
        if temperature not in periods:
            raise MeasurementError(f"no locked period at the trim temperature {temperature:g} C")
    trim_periods = np.array([periods[t] for t in TRIM_TEMPERATURES], dtype=float)
    if not np.all(np.isfinite(trim_periods)) or np.any(trim_periods <= 0):
        raise MeasurementError("trim periods must be positive and finite")
    if np.min(np.abs(np.diff(np.sort(trim_periods)))) <= 1e-9 * np.max(trim_periods):
        raise MeasurementError("two trim periods are equal, so temperature is not a function of period")

    # Periods are scaled to about 1 so the 3x3 solve is well conditioned.
    scale = trim_periods.mean()
    x = trim_periods / scale
    matrix = np.vstack([x ** 2, x, np.ones(3)]).T
    a2, a1, a0 = np.linalg.solve(matrix, np.array(TRIM_TEMPERATURES))
    return a2 / scale ** 2, a1 / scale, a0


def residuals(periods):
    """Error of the trimmed reading, in C, at every check temperature."""
    c2, c1, c0 = fit_temperature(periods)
    errors = {}
    for temperature in CHECK_TEMPERATURES:
        if temperature not in periods:
            raise MeasurementError(f"no locked period at {temperature:g} C")
        period = periods[temperature]
        if not math.isfinite(period) or period <= 0:
            raise MeasurementError(f"period at {temperature:g} C must be positive and finite")
        errors[temperature] = c2 * period ** 2 + c1 * period + c0 - temperature
    return errors


def worst_residual(periods):
    """The largest error magnitude over the check temperatures, in C."""
    return max(abs(error) for error in residuals(periods).values())
