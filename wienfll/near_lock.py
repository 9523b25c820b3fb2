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


def loop_figures(run_file, info_file, limit):
    """Settled frequency, power and the loop's other figures of one run near lock.

    The windows are the last whole periods after the run's settling time, as
    the deck wrote it. Fails where settle fails.
    """
    info = read_info(info_file, ["supply", "windows_from", "start_estimate", "start_estimate_hz"])
    columns = read_columns(run_file, [DRIVE, CHOP, CONTROL, INTEGRATOR, SUPPLY_CURRENT])
    times = columns["time"]
    half = info["supply"] / 2
    edges = rising_edges(times, columns[DRIVE], half)
    result = settle(edges[edges >= info["windows_from"]], limit)
    start, end = result.bounds[0], result.bounds[3]

    figures = {
        "f_drive_khz": result.final / 1e3,
        "f_corr_pct": 100 * result.correction,
        "f_window1_khz": result.frequencies[0] / 1e3,
        "f_window2_khz": result.frequencies[1] / 1e3,
        "f_window3_khz": result.frequencies[2] / 1e3,
        "window_periods": result.periods,
        "power_uw": -1e6 * info["supply"] * _mean(times, columns[SUPPLY_CURRENT], start, end),
        "vctrl_mean": _mean(times, columns[CONTROL], start, end),
        "ripple_vctrl_mv": 1e3 * _span(times, columns[CONTROL], start, end),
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
