"""Demodulated current of the open loop, from the integrator output's slope.

With the VCO replaced by a fixed clock, the integrator ramps at the mean
error current over C_int. Its output is sampled once a bridge period, at the
rising drive edge, so the ripple drops out, and a straight line through the
samples gives the slope. Two bridge frequencies give the zero, where the loop
would lock.
"""

import math

import numpy as np

from .errors import MeasurementError


def rising_crossings(time, signal, level):
    """Times at which `signal` rises through `level`, interpolated linearly."""
    above = signal >= level
    index = np.where(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def read_waveform(path):
    """time, drive and integrator output columns of an ngspice wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[1] < 3 or data.shape[0] < 10:
        raise MeasurementError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds values that are not finite")
    return data[:, 0], data[:, 1], data[:, 2]


def error_current(time, drive, vint, level, c_int, skip, periods):
    """Mean current into the summing node in A, and the fit's rms residue in V.

    Samples before `skip` seconds are dropped while the bridge settles; at
    least `periods` samples must follow.
    """
    edges = rising_crossings(time, drive, level)
    edges = edges[edges > skip]
    if len(edges) < periods:
        raise MeasurementError(f"{len(edges)} rising drive edges after {skip:g} s, {periods} needed")
    samples = np.interp(edges, time, vint)
    slope, offset = np.polyfit(edges, samples, 1)
    residue = samples - (slope * edges + offset)
    return c_int * slope, float(np.sqrt(np.mean(residue ** 2)))


def zero_frequency(f1, i1, f2, i2):
    """Frequency where the error current, linear between two runs, is zero."""
    if not all(math.isfinite(value) for value in (f1, i1, f2, i2)):
        raise MeasurementError("a frequency or current is not finite")
    if f1 == f2 or i1 == i2:
        raise MeasurementError("the two runs give no slope to interpolate on")
    return f1 - i1 * (f2 - f1) / (i2 - i1)
