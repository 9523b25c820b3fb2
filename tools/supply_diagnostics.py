#!/usr/bin/env python3
"""Supply shift of the open loop, with one mechanism at a time taken out.

Diagnostics only: the VCO is replaced by an ideal clock (tools/open_loop.sp)
and some variants use ideal parts, which no sign-off bench does. At each
supply the error current is measured at two bridge frequencies and the loop's
lock is taken where it would be zero.
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from settled import sensitivity  # noqa: E402
from wienfll.deck import bench_body, kit_cells, run_ngspice, set_param, signoff_inputs, subckt_names  # noqa: E402
from wienfll.errors import MeasurementError  # noqa: E402
from wienfll.lock_estimate import HARMONIC_FACTOR  # noqa: E402
from wienfll.open_loop import error_current, read_waveform, zero_frequency  # noqa: E402

SUPPLIES = (1.08, 1.32)
STEP = 0.998
C_INT = 50e-12
SKIP = 6e-6
PERIODS = 8
OPTIONS = ".options klu reltol=1e-4"
RETRY_OPTIONS = ".options klu reltol=5e-5"

IDEAL_CHOPPER = """.subckt chopper vss bridge_p bridge_n sum ref chop chop_b
.model ideal_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
S1 bridge_p sum chop vss ideal_switch
S2 bridge_n ref chop vss ideal_switch
S3 bridge_p ref chop_b vss ideal_switch
S4 bridge_n sum chop_b vss ideal_switch
.ends chopper"""


def own_rail(netlist, body):
    try:
        rail = (ROOT / "tools" / "chop_supply.spice").read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read the rail: {error}") from error
    netlist = _replace(netlist, r"^(XC1C chop cp2) vdd ", r"\1 vchop ")
    netlist = _replace(netlist, r"^(XC2C chop_b cn2) vdd ", r"\1 vchop ")
    netlist = _replace(netlist, r"^(\.subckt divider vdd vss) ", r"\1 vchop ")
    return netlist + "\n" + rail, _replace(body, r"^XDIV vdd 0 ", "XCHS vdd 0 vbp vchop chop_supply\nXDIV vdd 0 vchop ")


def ideal_switches(netlist, body):
    return _replace(netlist, r"(?ims)^\.subckt chopper\b.*?^\.ends\b[^\n]*", IDEAL_CHOPPER), body


def _replace(text, pattern, new):
    result, count = re.subn(pattern, new, text, count=1, flags=re.MULTILINE)
    if count != 1:
        raise MeasurementError(f"variant edit found nothing for {pattern!r}")
    return result


VARIANTS = {
    "as_built": ("the circuit as it is", lambda netlist, body: (netlist, body)),
    "own_rail": ("chop drivers' last stage on a shunt-regulated rail near 1.0 V (tools/chop_supply.spice)", own_rail),
    "ideal_switches": ("chopper switches ideal (10 Ohm, no charge, no gate current)", ideal_switches),
}


def bridge_frequency(folder, header, netlist, provided):
    body = bench_body(ROOT / "benches" / "lock_estimate.sp", ROOT, provided)
    text = "\n".join(["* lock estimate", header, netlist, kit_cells(body, provided), body])
    figures = run_ngspice(folder, "estimate", text, ["f0_khz"])
    return 1e3 * HARMONIC_FACTOR * figures["f0_khz"]


def tighter(deck):
    """The deck at the retry's tighter reltol."""
    if len(re.findall(re.escape(OPTIONS), deck)) != 1:
        raise MeasurementError(f"the open-loop deck must set '{OPTIONS}' once")
    return deck.replace(OPTIONS, RETRY_OPTIONS)


def one_run(folder, header, netlist, body, provided, supply, frequency):
    """Error current and fit residue of one run, and whether it needed the retry.

    A run that ends in 'timestep too small' is run once more at a tighter
    reltol, which moves the model's evaluation off the point where it failed.
    """
    folder.mkdir(parents=True, exist_ok=True)
    deck = set_param(set_param(body, "vsup", supply), "fb", round(frequency, 1))
    deck = set_param(deck, "tstop", SKIP + (PERIODS + 2) / frequency)
    title = f"* open loop, {supply} V, {frequency:.1f} Hz"
    retried = False
    try:
        run_ngspice(folder, "open_loop", "\n".join([title, header, netlist, kit_cells(deck, provided), deck]), [])
    except MeasurementError as error:
        log = folder / "open_loop.log"
        said = str(error) + (log.read_text(errors="replace") if log.is_file() else "")
        if "timestep too small" not in said.lower():
            raise
        deck, retried = tighter(deck), True
        run_ngspice(folder, "open_loop_retry", "\n".join([title, header, netlist, kit_cells(deck, provided), deck]), [])
    time, drive, vint = read_waveform(folder / "waveform.txt")
    return (*error_current(time, drive, vint, supply / 2, C_INT, SKIP, PERIODS), retried)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header, netlist = signoff_inputs()
    provided = subckt_names(netlist)
    temperature = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    jobs = int(os.environ.get("DIAGNOSTICS_JOBS", "4"))
    body = bench_body(ROOT / "tools" / "open_loop.sp", ROOT, provided)
    guess = bridge_frequency(folder, header, netlist, provided)

    runs = []
    for name, (_, edit) in VARIANTS.items():
        variant_netlist, variant_body = edit(netlist, body)
        for supply in SUPPLIES:
            for frequency in (guess, guess * STEP):
                runs.append((name, supply, frequency, variant_netlist, variant_body))

    def work(run):
        name, supply, frequency, variant_netlist, variant_body = run
        where = folder / f"{name}_{supply:g}_{frequency:.0f}"
        return one_run(where, header, variant_netlist, variant_body, provided, supply, frequency)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(work, runs))

    currents = {(run[0], run[1], run[2]): result for run, result in zip(runs, results)}
    lines = ["| Corner | Variant | What is changed | lock at 1.08 V (kHz) | lock at 1.32 V (kHz) | shift (%) | C/V "
             "| runs retried |",
             "|---|---|---|---|---|---|---|---|"]
    for name, (about, _) in VARIANTS.items():
        locks, retried = [], 0
        for supply in SUPPLIES:
            (i1, _, r1), (i2, _, r2) = currents[(name, supply, guess)], currents[(name, supply, guess * STEP)]
            locks.append(zero_frequency(guess, i1, guess * STEP, i2))
            retried += r1 + r2
        shift = 100 * (locks[1] / locks[0] - 1)
        per_volt = sensitivity(locks[0] / 1e3, locks[1] / 1e3, temperature)
        print(f"shift_pct_{name} = {shift:.5f}")
        print(f"sens_c_per_v_{name} = {per_volt:.4f}")
        lines.append(f"| {corner} | {name} | {about} | {locks[0] / 1e3:.3f} | {locks[1] / 1e3:.3f} | {shift:+.4f} "
                     f"| {per_volt:.3f} | {retried} of 4 |")
    worst = max(residue for _, residue, _ in results)
    print(f"fit_residue_max_uv = {1e6 * worst:.3f}")
    (folder / "table.md").write_text("\n".join(lines) + "\n")


def collect(folder, corners):
    """doc/supply_diagnostics.md from the tables of the runs at `corners`."""
    made = Path(folder) / "commit"
    if not made.is_file():
        raise MeasurementError(f"no {made}: the target writes it before the runs")
    commit = made.read_text().strip()
    lines = ["# Supply diagnostics", "",
             f"Generated by `make supply-diagnostics DIAGNOSTIC_CORNERS=\"{' '.join(corners)}\"` at commit {commit} "
             "(tools/supply_diagnostics.py, schematic, open loop with an ideal clock in place of the VCO). "
             "Diagnostics only: some variants use ideal parts.", "",
             "The lock is where the demodulated current would be zero, from the integrator's slope at two bridge "
             "frequencies. The variant own_rail runs the chop drivers' last stage from the regulated rail that was "
             "tried and taken out again (doc/failures.rst). A run that ended in 'timestep too small' was run once "
             "more at reltol 5e-5 in place of 1e-4, and the table counts those.", ""]
    for corner in corners:
        table = Path(folder) / corner / "spec" / "supply_diagnostics" / corner / "table.md"
        if not table.is_file():
            raise MeasurementError(f"no table for corner {corner} in {folder}")
        lines += [table.read_text().rstrip("\n"), ""]
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) > 2 and sys.argv[1] == "--collect":
        try:
            print(collect(sys.argv[2], sys.argv[3:]))
        except MeasurementError as error:
            print(f"supply_diagnostics: {error}", file=sys.stderr)
            sys.exit(1)
        sys.exit(0)
    try:
        main()
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"supply_diagnostics: {error}", file=sys.stderr)
        sys.exit(1)
