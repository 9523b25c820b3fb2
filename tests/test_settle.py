import math
from pathlib import Path

import numpy as np
import pytest

from wienfll.errors import MeasurementError
from wienfll.settle import read_columns, rising_edges, settle, window_frequencies

CASES = Path("tests/cases/settle")
TRIM = 6e-5
SUPPLY = 3e-5
DRIVE = "v(xh.xdut.drive_p)"


def exponential_edges(final, start_share, tau, count):
    """Rising-edge times of f(t) = final (1 + start_share exp(-t/tau)), by Newton on the phase."""
    def phase(t):
        return final * t + final * start_share * tau * (1 - math.exp(-t / tau))

    def rate(t):
        return final * (1 + start_share * math.exp(-t / tau))

    edges, t = [], 0.0
    for cycle in range(count):
        for _ in range(40):
            t -= (phase(t) - cycle) / rate(t)
        edges.append(t)
    return np.array(edges)


def test_known_exponential():
    # 0.01% off at the first edge, tau 8 us, four periods a window
    edges = exponential_edges(500e3, 1e-4, 8e-6, 13)
    result = settle(edges, TRIM)
    assert result.periods == 4
    assert 0.3 < result.ratio < 0.45
    assert result.final == pytest.approx(500e3, rel=1e-9)
    assert result.correction == pytest.approx(abs(result.final - result.frequencies[2]) / result.frequencies[2])
    assert 5e-6 < result.correction < 2e-5


def test_falling_exponential_has_the_right_sign():
    edges = exponential_edges(500e3, -1e-4, 8e-6, 13)
    result = settle(edges, TRIM)
    assert result.frequencies[0] < result.frequencies[1] < result.frequencies[2] < 500e3
    assert result.final == pytest.approx(500e3, rel=1e-9)


def test_exponential_too_far_off_fails():
    # the same tail started 0.1% off needs a correction of about 0.009%
    edges = exponential_edges(500e3, 1e-3, 8e-6, 13)
    with pytest.raises(MeasurementError, match="not settled"):
        settle(edges, TRIM)


def test_supply_limit_is_tighter():
    edges = exponential_edges(500e3, 5e-4, 8e-6, 13)
    assert SUPPLY < settle(edges, TRIM).correction < TRIM
    with pytest.raises(MeasurementError):
        settle(edges, SUPPLY)


def test_ramp_never_settles():
    # frequency rising by 0.01% each window: equal steps, ratio 1
    rate = 500e3 * 1e-4 / 8e-6
    t, edges = 0.0, [0.0]
    for _ in range(12):
        frequency = 500e3 + rate * t
        t += 1 / frequency
        edges.append(t)
    with pytest.raises(MeasurementError, match="not settling"):
        settle(np.array(edges), TRIM)


def test_ringing_tail_fails():
    # window frequencies 500.1, 499.95, 500.02 kHz: the steps change sign
    edges, t = [0.0], 0.0
    for frequency in (500.1e3, 499.95e3, 500.02e3):
        for _ in range(4):
            t += 1 / frequency
            edges.append(t)
    result_windows = window_frequencies(edges)[0]
    assert result_windows == pytest.approx((500.1e3, 499.95e3, 500.02e3))
    with pytest.raises(MeasurementError, match="ratio"):
        settle(np.array(edges), TRIM)


def test_flat_run_within_the_floor():
    # alternating noise of 2e-7 of the frequency, far below the floor
    edges, t = [0.0], 0.0
    for frequency in (500e3 * (1 + 1e-7), 500e3 * (1 - 1e-7), 500e3 * (1 + 1e-7)):
        for _ in range(4):
            t += 1 / frequency
            edges.append(t)
    result = settle(np.array(edges), TRIM)
    assert math.isnan(result.ratio)
    assert result.final == pytest.approx(500e3 * (1 + 1e-7), rel=1e-12)
    assert result.correction == pytest.approx(2e-7, rel=1e-3)


def steps(shares, periods=4):
    """Edges of three windows of `periods` periods each, at 500 kHz times (1 + share)."""
    edges, t = [0.0], 0.0
    for share in shares:
        for _ in range(periods):
            t += 1 / (500e3 * (1 + share))
            edges.append(t)
    return np.array(edges)


def test_steps_under_the_floor_count_as_settled():
    # steps of 2e-5 and 1.6e-5 (ratio 0.8) are under the floor of 3e-5
    result = settle(steps((0.0, 2e-5, 3.6e-5)), TRIM)
    assert math.isnan(result.ratio)
    assert result.correction == pytest.approx(1.6e-5, rel=1e-3)
    assert settle(steps((0.0, 2e-5, 3.6e-5)), SUPPLY).correction == pytest.approx(1.6e-5, rel=1e-3)


def test_floor_never_exceeds_the_limit():
    # with a limit of 1e-5 the same steps are judged by their ratio, and the
    # extrapolation (4 times the last step) fails
    with pytest.raises(MeasurementError, match="not settled"):
        settle(steps((0.0, 2e-5, 3.6e-5)), 1e-5)


def test_one_step_over_the_floor_is_extrapolated():
    # steps of 5e-5 then 1e-5: ratio 0.2, the last window is 2.5e-6 short
    result = settle(steps((0.0, 5e-5, 6e-5)), TRIM)
    assert result.ratio == pytest.approx(0.2, rel=1e-3)
    assert result.correction == pytest.approx(2.5e-6, rel=1e-2)
    assert result.final == pytest.approx(500e3 * (1 + 6.25e-5), rel=1e-9)


def test_jitter_of_a_settled_loop_passes():
    # 40 ps of edge jitter on 2 us periods, as the loop shows at typical
    for seed in range(10):
        jitter = np.random.default_rng(seed).normal(0.0, 40e-12, 13)
        result = settle(np.arange(13) * 2e-6 + jitter, SUPPLY)
        assert result.final == pytest.approx(500e3, rel=2e-5)


def test_windows_need_four_periods():
    with pytest.raises(MeasurementError, match="too few"):
        settle(steps((0.0, 0.0, 0.0), periods=3), TRIM)
    assert settle(steps((0.0, 0.0, 0.0), periods=4), TRIM).periods == 4


def test_too_few_edges_fail():
    with pytest.raises(MeasurementError, match="too few"):
        settle(np.array([0.0, 2e-6, 4e-6]), TRIM)
    with pytest.raises(MeasurementError, match="too few"):
        settle(np.arange(12) * 2e-6, TRIM)
    with pytest.raises(MeasurementError):
        settle(np.array([]), TRIM)


def test_windows_take_the_last_edges():
    # fourteen edges make four periods a window; the long first period is left out
    edges = [0.0, 5e-6] + [5e-6 + 2e-6 * k for k in range(1, 13)]
    frequencies, periods, bounds = window_frequencies(edges)
    assert periods == 4
    assert bounds == pytest.approx((5e-6, 13e-6, 21e-6, 29e-6))
    assert frequencies == pytest.approx((500e3, 500e3, 500e3))


def test_edges_of_a_square_wave():
    columns = read_columns(CASES / "square.txt", [DRIVE])
    edges = rising_edges(columns["time"], columns[DRIVE], 0.6)
    assert len(edges) == 13
    assert edges[0] == pytest.approx(0.25e-6 + 0.2e-9)
    assert np.diff(edges) == pytest.approx([2e-6] * 12)
    result = settle(edges, TRIM)
    assert result.final == pytest.approx(500e3)


def test_falling_edges_are_not_counted():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([1.2, 0.0, 1.2, 0.0, 1.2])
    assert rising_edges(times, values, 0.6) == pytest.approx([1.5, 3.5])


def test_wobble_at_the_threshold_is_one_edge():
    times = np.arange(7.0)
    values = np.array([0.0, 0.7, 0.55, 0.65, 1.2, 0.0, 1.2])
    assert rising_edges(times, values, 0.6) == pytest.approx([6 / 7, 5.5])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_columns(tmp_path / "none.txt", [DRIVE])


def test_garbled_file_fails():
    with pytest.raises(MeasurementError, match="line 4"):
        read_columns(CASES / "garbled.txt", [DRIVE])


def test_missing_column_fails():
    with pytest.raises(MeasurementError, match="no column"):
        read_columns(CASES / "no_column.txt", [DRIVE])


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasurementError):
        read_columns(tmp_path / "empty.txt", [DRIVE])
