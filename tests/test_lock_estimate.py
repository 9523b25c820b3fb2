import pytest

from wienfll.errors import MeasurementError
from wienfll.lock_estimate import HARMONIC_FACTOR, lock_voltage, tuning_points


def test_linear_vco_gives_the_exact_voltage():
    # 4 MHz/V from 0 kHz at 0 V: f0 = 500 kHz needs 4 * 1.067 * 500 kHz = 2134 kHz, so 0.5335 V
    points = [(0.3, 1200.0), (0.6, 2400.0), (0.9, 3600.0)]
    assert lock_voltage(500.0, points) == pytest.approx(4 * HARMONIC_FACTOR * 500.0 / 4000.0)


def test_interpolates_in_the_bracketing_segment_only():
    # the upper segment is steeper: a voltage from the lower slope would be 0.8
    points = [(0.3, 1000.0), (0.6, 2000.0), (0.9, 4000.0)]
    f0 = 3000.0 / (4 * HARMONIC_FACTOR)
    assert lock_voltage(f0, points) == pytest.approx(0.75)


def test_target_outside_the_range_fails():
    points = [(0.3, 1000.0), (0.9, 3000.0)]
    with pytest.raises(MeasurementError):
        lock_voltage(100.0, points)
    with pytest.raises(MeasurementError):
        lock_voltage(1000.0, points)


def test_non_monotonic_tuning_fails():
    with pytest.raises(MeasurementError):
        lock_voltage(500.0, [(0.3, 1000.0), (0.6, 3000.0), (0.9, 2500.0)])


def test_tuning_lines_are_parsed_and_sorted():
    text = "tune 0.9 3974\nnoise\ntune 0.3 750.2\ntune 0.5 1973.8\n"
    assert tuning_points(text) == [(0.3, 750.2), (0.5, 1973.8), (0.9, 3974.0)]


def test_missing_or_garbled_tuning_fails():
    with pytest.raises(MeasurementError):
        tuning_points("tune 0.3 750\n")
    with pytest.raises(MeasurementError):
        tuning_points("tune 0.3 nan\ntune 0.6 2000\n")
    with pytest.raises(MeasurementError):
        tuning_points("tune 0.3\ntune 0.5 1973.8\n")
    with pytest.raises(MeasurementError):
        tuning_points("tune 0.3 abc\ntune 0.5 1973.8\ntune 0.9 3974\n")


def test_no_segment_is_drawn_across_an_unmeasured_point():
    points = tuning_points("tune 0.3 700\ntune 0.5\ntune 0.7 2800\ntune 0.9 4000\n")
    assert points[1] == (0.5, None)
    # 3000 kHz lies in the measured segment 0.7 to 0.9 V
    assert lock_voltage(3000.0 / (4 * HARMONIC_FACTOR), points) == pytest.approx(0.7 + 0.2 * 200 / 1200)
    # 1500 kHz would need the segment across 0.5 V
    with pytest.raises(MeasurementError):
        lock_voltage(1500.0 / (4 * HARMONIC_FACTOR), points)
    with pytest.raises(MeasurementError):
        lock_voltage(float("nan"), [(0.3, 1.0), (0.6, 2.0)])
