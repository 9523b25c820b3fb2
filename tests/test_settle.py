import math
from pathlib import Path

import numpy as np
import pytest

from wienfll.errors import MeasurementError
from wienfll.settle import read_columns, rising_edges, settle, step_noise, window_frequencies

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


def period_edges(shares):
    """Edges of periods at 500 kHz times (1 + share), one share a period."""
    return np.concatenate([[0.0], np.cumsum(1 / (500e3 * (1 + np.asarray(shares))))])


def test_ringing_tail_fails():
    # a ringing of eight periods: the four-period windows alternate about the
    # final value, so the steps change sign
    k = np.arange(12)
    edges = period_edges(1e-4 * np.cos(np.pi * k / 4) * np.exp(-k / 20))
    frequencies = window_frequencies(edges)[0]
    assert (frequencies[1] - frequencies[0]) * (frequencies[2] - frequencies[1]) < 0
    with pytest.raises(MeasurementError, match="ratio"):
        settle(edges, TRIM)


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


def test_noise_of_independent_periods():
    # periods spread by 2e-5 each: a step between 40-period windows spreads by 2e-5 sqrt(2/40)
    shares = np.random.default_rng(1).normal(0.0, 2e-5, 120)
    assert step_noise(period_edges(shares), 40) == pytest.approx(2e-5 * np.sqrt(2 / 40), rel=0.2)


def test_smooth_tail_is_not_noise():
    assert step_noise(exponential_edges(500e3, 1e-4, 8e-6, 13), 4) < 2e-6


def test_noisy_settled_run_passes_under_its_floor():
    # periods spread by 1e-5, as at typical and 15 C, six to a window: the
    # steps are noise
    for seed in range(10):
        shares = np.random.default_rng(seed).normal(0.0, 1e-5, 18)
        result = settle(period_edges(shares), TRIM)
        assert result.periods == 6
        assert 0.4 < result.noise / (1e-5 * np.sqrt(2 / 6)) < 2
        assert math.isnan(result.ratio)
        assert result.final == pytest.approx(500e3, rel=2e-5)


def test_too_noisy_to_judge_fails():
    shares = np.random.default_rng(3).normal(0.0, 5e-5, 18)
    with pytest.raises(MeasurementError, match="too noisy"):
        settle(period_edges(shares), TRIM)
    shares = np.random.default_rng(3).normal(0.0, 2.8e-5, 18)
    with pytest.raises(MeasurementError, match="too noisy"):
        settle(period_edges(shares), SUPPLY)


def test_floor_is_at_least_a_tenth_of_the_limit():
    # no noise: steps of 4e-6 and 3e-6 on a smooth tail are under 6e-6 for
    # trim, and judged by their ratio for a limit ten times tighter
    k = np.arange(12)
    edges = period_edges(-1e-5 * 0.93 ** k)
    result = settle(edges, TRIM)
    assert math.isnan(result.ratio)
    assert settle(edges, 6e-6).ratio == pytest.approx(0.93 ** 4, rel=0.02)


def test_floor_never_exceeds_the_limit():
    # the jumps between these windows read as noise of 3.3e-6, and four
    # times that is over a limit of 1e-5
    with pytest.raises(MeasurementError, match="too noisy"):
        settle(steps((0.0, 2e-5, 3.6e-5)), 1e-5)


def test_steps_over_the_floor_are_extrapolated():
    # steps of 5e-5 then 1e-5 over a floor of 5e-6: ratio 0.2, the last
    # window is 2.5e-6 short
    result = settle(steps((0.0, 5e-5, 6e-5)), TRIM, floor=5e-6)
    assert result.ratio == pytest.approx(0.2, rel=1e-3)
    assert result.correction == pytest.approx(2.5e-6, rel=1e-2)
    assert result.final == pytest.approx(500e3 * (1 + 6.25e-5), rel=1e-9)


def test_edge_jitter_of_a_settled_loop_passes():
    # 15 ps of edge jitter on 2 us periods passes the trim limit, 40 ps is
    # too much for the supply limit
    for seed in range(10):
        jitter = np.random.default_rng(seed).normal(0.0, 15e-12, 19)
        assert settle(np.arange(19) * 2e-6 + jitter, TRIM).final == pytest.approx(500e3, rel=3e-5)
    jitter = np.random.default_rng(0).normal(0.0, 40e-12, 19)
    with pytest.raises(MeasurementError, match="too noisy"):
        settle(np.arange(19) * 2e-6 + jitter, SUPPLY)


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


def test_step_into_the_noise_counts_as_settled():
    # a first step of 1.3e-5 over a floor of 6e-6, then one of -2e-6 within
    # it: the tail has settled, though the ratio is negative
    result = settle(steps((0.0, 1.3e-5, 1.1e-5)), TRIM, floor=6e-6)
    assert result.ratio == pytest.approx(-2 / 13, rel=1e-2)
    assert result.correction == pytest.approx(2e-6, rel=1e-2)
    assert result.final == pytest.approx(500e3 * (1 + 1.1e-5), rel=1e-9)
