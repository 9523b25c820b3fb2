#!/usr/bin/env python3
"""Trim bench: the loop near lock at seven temperatures, then a three-point trim."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wienfll.deck import bench_body, kit_cells, run_ngspice, set_param, set_temperature, signoff_inputs, subckt_names  # noqa: E402
from wienfll.trim import CHECK_TEMPERATURES, residuals  # noqa: E402
from wienfll.errors import MeasurementError  # noqa: E402

LOOP_DECK = ROOT / "benches" / "loop.sp"

# Runs go outward from room temperature, each starting from the control
# voltage extrapolated from the runs already done, so every run starts near lock.
ORDER = (15.0, 42.5, -12.5, 70.0, -40.0, 97.5, 125.0)


def label(temperature):
    """A figure-name suffix for a temperature: m40, 42p5, 125."""
    text = ("m%g" % -temperature) if temperature < 0 else ("%g" % temperature)
    return text.replace(".", "p")


def start_voltage(done, temperature):
    """Control voltage to start from, or None for the loop deck's own."""
    if not done:
        return None
    nearest = sorted(done, key=lambda t: abs(t - temperature))[:2]
    if len(nearest) == 1:
        return done[nearest[0]]
    (t1, t2) = nearest
    slope = (done[t2] - done[t1]) / (t2 - t1)
    return done[t1] + slope * (temperature - t1)


def run_loop(header, netlist, body, temperature, vstart, folder):
    deck = "\n".join([
        "* trim run at %g C" % temperature,
        set_temperature(header, temperature),
        netlist,
        kit_cells(body, subckt_names(netlist)),
        body if vstart is None else set_param(body, "vstart", vstart),
    ])
    return run_ngspice(folder, "loop_" + label(temperature), deck, ["f_drive_khz", "vctrl_mean"])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = signoff_inputs()
    body = bench_body(LOOP_DECK, ROOT, subckt_names(netlist))

    periods = {}
    controls = {}
    for temperature in ORDER:
        vstart = start_voltage(controls, temperature)
        figures = run_loop(header, netlist, body, temperature, vstart, folder)
        periods[temperature] = 1e-3 / figures["f_drive_khz"]
        controls[temperature] = figures["vctrl_mean"]
        print("f_khz_%s = %.6f" % (label(temperature), figures["f_drive_khz"]), flush=True)

    errors = residuals(periods)
    for temperature in CHECK_TEMPERATURES:
        print("error_c_%s = %.4f" % (label(temperature), errors[temperature]))
    print("residual_c = %.4f" % max(abs(error) for error in errors.values()))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
