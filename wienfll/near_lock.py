"""Figures of a whole-loop run near lock, from the files its deck wrote."""

import math
from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .settle import read_columns, rising_edges, settle

DRIVE = "v(xh.xdut.drive_p)"
CHOP = "v(xh.xdut.chop)"
CONTROL = "v(xh.xdut.vctrl)"
INTEGRATOR = "v(xh.xdut.vint)"
SUPPLY_CURRENT = "i(vsup)"

# settling limits, as shares of the locked frequency
TRIM_LIMIT = 6e-5
SUPPLY_LIMIT = 3e-5


def read_info(path, keys):
    """`key value` lines that a deck echoed, as floats; every key must be there once."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    found = {}
    for line in lines:
        words = line.split()
        if len(words) != 2:
            raise MeasurementError(f"{path}: cannot read the line {line!r}")
        try:
            value = float(words[1])
        except ValueError as error:
            raise MeasurementError(f"{path}: {words[0]} is not a number") from error
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: {words[0]} is not finite")
        if words[0] in found:
            raise MeasurementError(f"{path}: {words[0]} is given twice")
        found[words[0]] = value
    missing = [key for key in keys if key not in found]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return found


def _mean(times, values, start, end):
    inside = (times >= start) & (times <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("a window holds fewer than two points")
    return np.trapezoid(values[inside], times[inside]) / (times[inside][-1] - times[inside][0])


def _span(times, values, start, end):
    inside = (times >= start) & (times <= end)
    return float(np.max(values[inside]) - np.min(values[inside]))


def held_levels(times, control, rises, falls, start, end):
    """Step between the two held control levels, and the largest glitch about them, in V.

    The zoh swaps its hold capacitors at every drive edge, so each half
    period holds one level. It is read over the middle half of the half
    period, away from the swap. The step is the difference between the mean
    level after rising and after falling drive edges; the glitch is the
    largest departure from its own half's level anywhere in a half.
    """
    times = np.asarray(times, dtype=float)
    control = np.asarray(control, dtype=float)
    bounds = sorted([(edge, 1) for edge in rises if start <= edge <= end] + [(edge, 0) for edge in falls if start <= edge <= end])
    if len(bounds) < 3:
        raise MeasurementError("fewer than two whole half periods for the held levels")
    after = {0: [], 1: []}
    glitch = 0.0
    for (begin, rising), (finish, _) in zip(bounds, bounds[1:]):
        width = finish - begin
        middle = (times >= begin + 0.25 * width) & (times <= begin + 0.75 * width)
        whole = (times >= begin) & (times < finish)
        if np.count_nonzero(middle) < 2:
            raise MeasurementError("a half period holds fewer than two points in its middle")
        level = np.trapezoid(control[middle], times[middle]) / (times[middle][-1] - times[middle][0])
        after[rising].append(level)
        glitch = max(glitch, float(np.max(np.abs(control[whole] - level))))
    if not after[0] or not after[1]:
        raise MeasurementError("the held levels need halves after both drive edges")
    return abs(float(np.mean(after[1]) - np.mean(after[0]))), glitch


def loop_figures(run_file, info_file, limit):
    """Settled frequency, power and the loop's other figures of one run near lock.

    The windows are the last whole periods after the run's settling time, as
    the deck wrote it. Fails where settle fails.
    """
    info = read_info(info_file, ["supply", "windows_from", "start_estimate", "start_estimate_hz"])
    columns = read_columns(run_file, [DRIVE, CHOP, CONTROL, INTEGRATOR, SUPPLY_CURRENT])
    times = columns["time"]
    # the drive swings to the rail, not to the supply
    top = float(np.max(columns[DRIVE]))
    if not top > 0:
        raise MeasurementError("the drive never rises")
    half = top / 2
    edges = rising_edges(times, columns[DRIVE], half)
    result = settle(edges[edges >= info["windows_from"]], limit)
    start, end = result.bounds[0], result.bounds[3]

    falls = rising_edges(times, top - columns[DRIVE], top - half)
    step, glitch = held_levels(times, columns[CONTROL], edges, falls, start, end)
    figures = {
        "f_drive_khz": result.final / 1e3,
        "f_corr_pct": 100 * result.correction,
        "f_window1_khz": result.frequencies[0] / 1e3,
        "f_window2_khz": result.frequencies[1] / 1e3,
        "f_window3_khz": result.frequencies[2] / 1e3,
        "window_periods": result.periods,
        "power_uw": -1e6 * info["supply"] * _mean(times, columns[SUPPLY_CURRENT], start, end),
        "vctrl_mean": _mean(times, columns[CONTROL], start, end),
        "hold_step_mv": 1e3 * step,
        "hold_glitch_mv": 1e3 * glitch,
        "ripple_vint_mv": 1e3 * _span(times, columns[INTEGRATOR], start, end),
        "vctrl_drift_mv": 1e3 * (_mean(times, columns[CONTROL], result.bounds[2], end)
                                 - _mean(times, columns[CONTROL], start, result.bounds[1])),
    }

    # drive-to-chop skew against a quarter period, over every period of the windows
    period = 1 / result.final
    drive = edges[(edges >= start) & (edges < end)]
    chop = rising_edges(times, columns[CHOP], half)
    delays = [chop[chop > edge][0] - edge for edge in drive if np.any(chop > edge)]
    if len(delays) != len(drive):
        raise MeasurementError("a drive edge in the windows has no chop edge after it")
    figures["skew_ps"] = 1e12 * (float(np.mean(delays)) - period / 4)

    # how far the start was from the lock it led to
    figures["est_err_mv"] = 1e3 * (info["start_estimate"] - figures["vctrl_mean"])
    if info["start_estimate_hz"] > 0:
        figures["est_err_pct"] = 100 * (info["start_estimate_hz"] - result.final) / result.final
    return figures
