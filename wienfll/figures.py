"""Figures printed by a bench as `name = value` lines."""

import math
import re

from .errors import MeasurementError

_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(.*)$")


def parse_figures(text, names):
    """The value of each name in `names`, from the last line that prints it alone.

    ngspice's `print` gives `name = value` lines, and `meas` echoes its result
    with the window after it (`name = value from= ... to= ...`). Only the
    plain lines count. A name that is missing, or printed with a value that
    is not a finite number, fails, so a failed `meas` never passes for a
    figure.
    """
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        if match.group(3).strip():
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasurementError(f"{match.group(1)}: not a number: {match.group(2)!r}") from error
        if not math.isfinite(value):
            raise MeasurementError(f"{match.group(1)}: not finite: {match.group(2)!r}")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"not printed: {', '.join(missing)}")
    return found
