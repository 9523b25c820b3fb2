"""Control voltage at lock, estimated from the bridge and the VCO apart.

The loop locks where the demodulated bridge current is zero. With a square
drive and a square chop the odd harmonics move that zero to 1.067 times the
bridge's own phase zero f0, and the VCO runs at four times the bridge
frequency. The lock voltage is then read off the VCO's measured tuning by
linear interpolation between the two points around it.
"""

import math
import re

from .errors import MeasurementError

HARMONIC_FACTOR = 1.067

_TUNE = re.compile(r"^tune\s+(\S+)(?:\s+(\S+))?\s*$")


def tuning_points(text):
    """(control voltage, VCO frequency in kHz) pairs from `tune V F` lines.

    A line with no frequency (the VCO gave no period there, as at 0.3 V when
    cold) is kept as (V, None), so that no segment is drawn across it.
    """
    points = []
    for line in text.splitlines():
        if not line.startswith("tune"):
            continue
        match = _TUNE.match(line)
        if not match:
            raise MeasurementError(f"unreadable tuning line: {line!r}")
        voltage, frequency = match.groups()
        try:
            point = (float(voltage), None if frequency is None else float(frequency))
        except ValueError as error:
            raise MeasurementError(f"unreadable tuning line: {line!r}") from error
        if not all(math.isfinite(value) for value in point if value is not None):
            raise MeasurementError(f"tuning point not finite: {line!r}")
        points.append(point)
    if sum(frequency is not None for _, frequency in points) < 2:
        raise MeasurementError("fewer than two measured VCO tuning points")
    return sorted(points)


def lock_voltage(f0_khz, points):
    """The control voltage at which the VCO runs at 4 x 1.067 x f0."""
    if not math.isfinite(f0_khz) or f0_khz <= 0:
        raise MeasurementError(f"bridge phase zero must be positive, got {f0_khz}")
    measured = [frequency for _, frequency in points if frequency is not None]
    if any(later <= earlier for earlier, later in zip(measured, measured[1:])):
        raise MeasurementError("the VCO's tuning is not monotonic")
    target = 4 * HARMONIC_FACTOR * f0_khz
    for (v1, f1), (v2, f2) in zip(points, points[1:]):
        if f1 is not None and f2 is not None and f1 <= target <= f2:
            return v1 + (v2 - v1) * (target - f1) / (f2 - f1)
    missing = [voltage for voltage, frequency in points if frequency is None]
    raise MeasurementError(f"{target:.1f} kHz lies in no measured segment of the VCO's tuning "
                           f"({measured[0]:.1f} to {measured[-1]:.1f} kHz, no period at {missing} V)")
