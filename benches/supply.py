#!/usr/bin/env python3
"""Supply bench: the loop settled at 1.08 and 1.32 V, started from its own lock estimate."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import settled  # noqa: E402
from wienfll.deck import bench_body, bench_with, flat_deck, run_ngspice, signoff_inputs, subckt_names  # noqa: E402
from wienfll.errors import MeasurementError  # noqa: E402
from wienfll.lock_estimate import HARMONIC_FACTOR, lock_voltage, tuning_points  # noqa: E402

# From the estimate the loop starts a few mV from its lock, so the coarse
# run only lets the generic preset of the bridge and ring settle and gives
# the first estimate stage its periods.
COARSE_PERIODS = 6


def start(folder, header, netlist, provided):
    """The supply bench's body, started from the lock estimate, and the estimate's control voltage and frequency."""
    body = bench_body(ROOT / "benches" / "lock_estimate.sp", ROOT, provided)
    estimate = run_ngspice(folder, "estimate", flat_deck("lock estimate", header, netlist, body, provided), ["f0_khz"])
    try:
        log = (folder / "estimate.log").read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read the estimate's log: {error}") from error
    vlock = lock_voltage(estimate["f0_khz"], tuning_points(log))
    f_drive = 1e3 * HARMONIC_FACTOR * estimate["f0_khz"]
    body = bench_with(ROOT / "benches" / "supply.sp", ROOT, provided, vstart=round(vlock, 5),
                      tcoarse=COARSE_PERIODS / f_drive)
    return body, vlock, f_drive


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = signoff_inputs()
    provided = subckt_names(netlist)
    body, vlock, f_drive = start(folder, header, netlist, provided)
    print(f"vlock_estimate_v = {vlock:.4f}")
    print(f"f_estimate_khz = {f_drive / 1e3:.3f}")
    run_ngspice(folder, "supply", flat_deck("supply: loop at 1.08 and 1.32 V from its lock estimate", header, netlist,
                                            body, provided), [])
    settled.main("supply")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"supply: {error}", file=sys.stderr)
        sys.exit(1)
