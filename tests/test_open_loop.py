import numpy as np
import pytest

from wienfll.errors import MeasurementError
from wienfll.open_loop import error_current, read_waveform, rising_crossings, zero_frequency

PERIOD = 2e-6


def square(time, delay=0.3e-6):
    return np.where(((time - delay) % PERIOD) < PERIOD / 2, 1.2, 0.0)


def waveform(slope, ripple=0.02):
    time = np.linspace(0, 24e-6, 48001)
    vint = 0.5 + slope * time + ripple * np.sin(2 * np.pi * time / PERIOD * 2 + 0.4)
    return time, square(time), vint


def test_rising_crossings_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 0.5, 1.5])
    assert rising_crossings(time, signal, 0.6) == pytest.approx([0.6, 3.1])


@pytest.mark.parametrize("slope", [40.0, -40.0, 3.0])
def test_known_slope_gives_known_current(slope):
    time, drive, vint = waveform(slope)
    current, residue = error_current(time, drive, vint, 0.6, 50e-12, 6e-6, 8)
    assert current == pytest.approx(50e-12 * slope, rel=1e-3, abs=1e-14)
    assert residue < 1e-6


def test_ripple_at_the_bridge_frequency_drops_out():
    time, drive, vint = waveform(0.0, ripple=0.05)
    current, _ = error_current(time, drive, vint, 0.6, 50e-12, 6e-6, 8)
    assert abs(current) < 1e-14


def test_too_few_edges_fail():
    time, drive, vint = waveform(1.0)
    with pytest.raises(MeasurementError):
        error_current(time, drive, vint, 0.6, 50e-12, 20e-6, 8)


@pytest.mark.parametrize("order", [1, -1])
def test_zero_of_a_line_in_both_orders(order):
    f0, slope = 505e3, -3e-12
    points = [(504e3, slope * (504e3 - f0)), (506e3, slope * (506e3 - f0))][::order]
    (f1, i1), (f2, i2) = points
    assert zero_frequency(f1, i1, f2, i2) == pytest.approx(f0)


def test_zero_without_slope_fails():
    with pytest.raises(MeasurementError):
        zero_frequency(504e3, 1e-9, 506e3, 1e-9)
    with pytest.raises(MeasurementError):
        zero_frequency(504e3, float("nan"), 506e3, 1e-9)


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_waveform(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(drive_p) v(vint)\nnot numbers at all\n")
    with pytest.raises(MeasurementError):
        read_waveform(garbled)
    short = tmp_path / "short.txt"
    short.write_text("0 0 0.5\n1e-9 0 0.5\n")
    with pytest.raises(MeasurementError):
        read_waveform(short)
    infinite = tmp_path / "nan.txt"
    infinite.write_text("\n".join(f"{k}e-9 0 {'nan' if k == 5 else 0.5}" for k in range(20)))
    with pytest.raises(MeasurementError):
        read_waveform(infinite)
