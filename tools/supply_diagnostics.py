#!/usr/bin/env python3
"""Supply shift of the open loop, with one mechanism at a time taken out.

Diagnostics only: the VCO is replaced by an ideal clock (tools/open_loop.sp)
and some variants use ideal parts, which no sign-off bench does. At each
supply the error current is measured at two bridge frequencies and the loop's
lock is taken where it would be zero.
"""

import argparse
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
RAIL = 0.95
RAIL_NODE = "vrail_ideal"
SHIFTS_FILE = "shifts.txt"
CLOSED_VARIANTS = ("as_built", "ideal_rail")

IDEAL_CHOPPER = """.subckt chopper vss bridge_p bridge_n sum ref chop chop_b
.model ideal_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
S1 bridge_p sum chop vss ideal_switch
S2 bridge_n ref chop vss ideal_switch
S3 bridge_p ref chop_b vss ideal_switch
S4 bridge_n sum chop_b vss ideal_switch
.ends chopper"""


def ideal_rail(netlist, body):
    """The divider on an ideal source and the clock at its level, as on the timing rail.

    XDIV's first node is its supply, whatever net it is on now. The flop
    presets go to the rail too.
    """
    body = _replace(body, r"^XDIV\s+\S+", f"VRAIL_IDEAL {RAIL_NODE} 0 {RAIL:g}\nXDIV {RAIL_NODE}")
    body = _replace(body, r"^(vclk\s+\S+\s+\S+\s+pulse\(\s*\S+\s+)\S+", rf"\g<1>{RAIL:g}")
    body, count = re.subn(r"(?i)(v\(xdiv\.\S+\)=)\{vsup\}", rf"\g<1>{RAIL:g}", body)
    if count != 4:
        raise MeasurementError(f"expected four divider presets at the supply, found {count}")
    return netlist, body


def ideal_switches(netlist, body):
    return _replace(netlist, r"(?ims)^\.subckt chopper\b.*?^\.ends\b[^\n]*", IDEAL_CHOPPER), body


def _replace(text, pattern, new):
    result, count = re.subn(pattern, new, text, count=1, flags=re.MULTILINE)
    if count != 1:
        raise MeasurementError(f"variant edit found nothing for {pattern!r}")
    return result


VARIANTS = {
    "as_built": ("the circuit as it is", lambda netlist, body: (netlist, body)),
    "ideal_switches": ("chopper switches ideal (10 Ohm, no charge, no gate current)", ideal_switches),
    "ideal_rail": (f"divider on an ideal {RAIL:g} V source, clock at {RAIL:g} V", ideal_rail),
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
    jobs = int(os.environ.get("DIAGNOSTICS_JOBS", "3"))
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
    shifts = []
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
        shifts.append(f"{name} {shift:.6f} {per_volt:.6f}")
    worst = max(residue for _, residue, _ in results)
    print(f"fit_residue_max_uv = {1e6 * worst:.3f}")
    (folder / "table.md").write_text("\n".join(lines) + "\n")
    (folder / SHIFTS_FILE).write_text("\n".join(shifts) + "\n")


def read_shifts(path):
    """Shift in % and C/V of each open-loop variant, from the shifts file that main wrote."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    shifts = {}
    for line in lines:
        words = line.split()
        if len(words) != 3 or words[0] in shifts:
            raise MeasurementError(f"{path}: cannot read the line {line!r}")
        try:
            shifts[words[0]] = (float(words[1]), float(words[2]))
        except ValueError as error:
            raise MeasurementError(f"{path}: {line!r} is not two numbers") from error
    missing = [name for name in VARIANTS if name not in shifts]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return shifts


def share_row(corner, shifts):
    """How much of the as-built shift each ideal part takes out, at one corner."""
    built = shifts["as_built"][0]
    if built == 0:
        raise MeasurementError(f"the as-built shift at {corner} is zero, so no share can be given")
    cells = [f"{built:+.4f} ({shifts['as_built'][1]:.3f} C/V)"]
    for name in ("ideal_switches", "ideal_rail"):
        left, per_volt = shifts[name]
        cells.append(f"{left:+.4f} ({per_volt:.3f} C/V)")
        cells.append(f"{100 * (built - left) / built:.0f} %")
    return f"| {corner} | " + " | ".join(cells) + " |"


def read_commit(path):
    if not Path(path).is_file():
        raise MeasurementError(f"no {path}: the target writes it before the runs")
    return Path(path).read_text().strip()


def closed_row(folder, variant, corner):
    """The closed-loop table's line of one run, or an empty line for the as-built bench that CI runs."""
    row = Path(folder) / "closed" / variant / corner / "spec" / f"supply_{variant}" / corner / "row.md"
    if row.is_file():
        return row.read_text().strip()
    log = Path(folder) / "closed" / variant / f"{corner}.log"
    if variant == "as_built" and not log.exists():
        return f"| {corner} | as_built | not run here (the supply bench in CI) | | | | |"
    raise MeasurementError(f"no closed-loop result for {variant} at {corner} in {folder}")


def collect(folder, corners, closed=()):
    """doc/supply_diagnostics.md from the runs at `corners`, open loop and closed loop."""
    folder = Path(folder)
    unknown = [name for name in closed if name not in CLOSED_VARIANTS]
    if unknown:
        raise MeasurementError(f"no closed-loop variant {', '.join(unknown)}")
    open_commit = read_commit(folder / "open" / "commit")
    closed_commit = read_commit(folder / "closed" / "commit") if closed else None
    command = (f"make supply-diagnostics DIAGNOSTIC_CORNERS=\"{' '.join(corners)}\" "
               f"CLOSED_VARIANTS=\"{' '.join(closed)}\"")
    if closed_commit in (None, open_commit):
        made = f"Generated by `{command}` at commit {open_commit}."
    else:
        made = (f"Generated by `{command}`, which runs both parts. The open loop ran at commit {open_commit} and "
                f"the closed loop at commit {closed_commit}.")

    lines = ["# Supply diagnostics", "",
             "The supply row fails because every block that the divider drives follows vdd. The timing section "
             f"will move onto a regulated rail near {RAIL:g} V, and these runs record what an ideal rail would give "
             "before that rail is built. Two benches are run. The open loop (tools/open_loop.sp, schematic) "
             "replaces the VCO by an ideal clock, and its lock is where the demodulated current would be zero, "
             "from the integrator's slope at two bridge frequencies. The closed loop is the supply bench itself "
             "(benches/supply.sp, extracted core as in CI), settled near lock at 1.08 and 1.32 V and judged by "
             "its own post (benches/settled.py).", "",
             "The ideal_switches and ideal_rail variants use ideal parts. They are diagnostics only, and no "
             "sign-off bench runs them.", "",
             made, "",
             "## Variants", "",
             "| Variant | Bench | What is changed |",
             "|---|---|---|",
             "| as_built | open and closed loop | nothing |",
             "| ideal_switches | open loop | the chopper's four switches ideal (10 Ohm, no charge, no gate current) |",
             f"| ideal_rail | open loop | the divider (its flops and all four driver chains) on an ideal {RAIL:g} V "
             f"source, and the ideal clock at {RAIL:g} V, as the VCO will be on the rail |",
             f"| ideal_rail | closed loop | the VCO, divider, zoh and vctrl_mux of the top level on an ideal {RAIL:g} V "
             "source |", "",
             "Each variant moves the supply pin (the first node) of its instances to the ideal source, whichever "
             "net they are on in the deck, and starts the flops and the ring at the rail. The earlier own_rail "
             "variant, with the chop drivers' last stage on the shunt regulator that was tried and taken out "
             "(doc/failures.rst), is no longer run, and its netlist tools/chop_supply.spice was removed with it.", "",
             "## Share of each mechanism", "",
             "The open-loop shift of the locked frequency from 1.08 to 1.32 V, as built and with each ideal part, "
             "and the share of the as-built shift that each part takes out. The two shares are not independent. "
             "The chopper switches' gates are driven by the divider's chop chains, so ideal switches and a fixed "
             "rail for their drivers both remove the part that follows the gate drive.", "",
             "| Corner | as built (%) | ideal switches (%) | share | ideal rail (%) | share |",
             "|---|---|---|---|---|---|"]
    tables = []
    for corner in corners:
        run = folder / "open" / corner / "spec" / "supply_diagnostics" / corner
        if not (run / "table.md").is_file():
            raise MeasurementError(f"no open-loop table for corner {corner} in {folder}")
        lines.append(share_row(corner, read_shifts(run / SHIFTS_FILE)))
        tables += [(run / "table.md").read_text().rstrip("\n"), ""]

    lines += ["", "## Open loop", "",
              "A run that ended in 'timestep too small' was run once more at reltol 5e-5 in place of 1e-4, and "
              "the table counts those.", "", *tables]
    if closed:
        lines += ["## Closed loop", "",
                  "The supply bench's own figures: the settled drive frequency at each supply, C/V from the two, "
                  "the settling correction of each run and whether the post's settling check passed. A run that "
                  "did not settle or stopped shows the frequency of its last window and the reason. The as-built "
                  "figure is the supply bench's own in CI, and its line is filled by a run with "
                  "CLOSED_VARIANTS=\"as_built ideal_rail\". The power that the post prints leaves out the ideal "
                  "source's current, so it is not shown.", "",
                  "| Corner | Variant | lock at 1.08 V (kHz) | lock at 1.32 V (kHz) | C/V "
                  "| settling correction at 1.08 and 1.32 V (%) | settled |",
                  "|---|---|---|---|---|---|---|"]
        for corner in corners:
            lines += [closed_row(folder, variant, corner) for variant in CLOSED_VARIANTS]
        lines.append("")
    return "\n".join(lines)


def arguments():
    parser = argparse.ArgumentParser(description="the supply diagnostics' runs, or their document")
    parser.add_argument("--collect", metavar="FOLDER", help="write the document from the runs in FOLDER")
    parser.add_argument("--corners", nargs="+", default=["typ", "slow", "fast"])
    parser.add_argument("--closed", nargs="*", default=[], help="closed-loop variants that were run")
    return parser.parse_args()


if __name__ == "__main__":
    options = arguments()
    try:
        if options.collect:
            print(collect(options.collect, options.corners, options.closed))
        else:
            main()
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"supply_diagnostics: {error}", file=sys.stderr)
        sys.exit(1)
