#!/usr/bin/env python3
"""The supply bench with the timing section on an ideal rail, or as built.

Diagnostics only. The ideal_rail variant puts the VCO, divider, zoh and
vctrl_mux of the top level on an ideal source, which no sign-off bench does.
The deck is then run as the supply bench runs and judged by its own post.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from settled import sensitivity  # noqa: E402
from wienfll.deck import bench_body, flat_deck, run_ngspice, set_param, signoff_inputs, subckt_names  # noqa: E402
from wienfll.errors import MeasurementError  # noqa: E402
from wienfll.figures import parse_figures  # noqa: E402
from wienfll.near_lock import DRIVE, SUPPLY_LIMIT, loop_figures, read_info  # noqa: E402
from wienfll.settle import MIN_PERIODS, read_columns, rising_edges, window_frequencies  # noqa: E402

RAIL = 0.95
RAIL_NODE = "vrail_ideal"
ON_RAIL = ("XVCO", "XDIV", "XZOH", "XMUX")
SUPPLIES = (1.08, 1.32)
ROW_FILE = "row.md"
TABLED = ("f_drive_khz_low", "f_drive_khz_high", "f_corr_pct_low", "f_corr_pct_high", "sens_c_per_v")


def ideal_rail(body):
    """The bench body with the four timing blocks of wien_fll on an ideal source.

    Each instance's first node is its supply, whatever net it is on now. The
    flop and ring presets go to the rail too, since a preset above the
    block's own supply starts it off its rail.
    """
    top = re.search(r"(?ims)^\.subckt\s+wien_fll\s+(\S+)\s+(\S+)[^\n]*\n.*?^\.ends\b[^\n]*", body)
    if not top:
        raise MeasurementError("the bench holds no wien_fll subcircuit")
    vss = top.group(2)
    text = top.group(0)
    for name in ON_RAIL:
        text, count = re.subn(rf"(?im)^({name}\s+)\S+", rf"\g<1>{RAIL_NODE}", text)
        if count != 1:
            raise MeasurementError(f"wien_fll must place {name} exactly once, found {count}")
    source = f"VRAIL_IDEAL {RAIL_NODE} {vss} {RAIL:g}"
    text = re.sub(r"^[^\n]*\n", lambda first: first.group(0) + source + "\n", text, count=1)
    body = body[:top.start()] + text + body[top.end():]

    body, count = re.subn(r"(?i)(v\(xh\.xdut\.xdiv\.\S+\)=)\{vrun\}", rf"\g<1>{RAIL:g}", body)
    if count != 4:
        raise MeasurementError(f"expected four divider presets at the supply, found {count}")
    body = set_param(body, "n20", RAIL)
    return set_param(body, "n30", RAIL / 2)


VARIANTS = {
    "as_built": ("the circuit as it is", lambda body: body),
    "ideal_rail": (f"VCO, divider, zoh and vctrl_mux on an ideal {RAIL:g} V source", ideal_rail),
}


def run_post(folder):
    """The supply bench's own post on the run's files: its figures, or its failure line."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "settled.py"), "supply"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, check=False)
    (Path(folder) / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        lines = result.stderr.strip().splitlines() or [f"exit {result.returncode}"]
        return None, lines[-1].removeprefix("settled: ")
    names = list(dict.fromkeys(re.findall(r"(?m)^(\w+) = ", result.stdout)))
    return parse_figures(result.stdout, list(dict.fromkeys(TABLED + tuple(names)))), None


def last_windows(folder, number):
    """Last-window frequency in kHz and settling state of run `number`, for a run the post rejected."""
    run, info = Path(folder) / f"loop_run{number}.txt", Path(folder) / f"loop_run{number}.info"
    if not run.is_file() or not info.is_file():
        return None, "not reached"
    try:
        figures = loop_figures(run, info, SUPPLY_LIMIT)
        return figures["f_drive_khz"], f"settled, correction {figures['f_corr_pct']:.5f}%"
    except MeasurementError as error:
        reason = str(error)
    try:
        state = read_info(info, ["supply", "windows_from"])
        columns = read_columns(run, [DRIVE])
        edges = rising_edges(columns["time"], columns[DRIVE], state["supply"] / 2)
        frequencies, _, _ = window_frequencies(edges[edges >= state["windows_from"]], MIN_PERIODS)
    except MeasurementError as error:
        return None, f"{reason}, and no windows ({error})"
    windows = ", ".join(f"{frequency:.1f}" for frequency in frequencies)
    return frequencies[-1] / 1e3, f"{reason.split(':')[0]} (windows {windows} Hz)"


def row(corner, variant, temperature, figures, failure, folder):
    """One line of the closed-loop table, settled or not."""
    if figures:
        return (f"| {corner} | {variant} | {figures['f_drive_khz_low']:.3f} | {figures['f_drive_khz_high']:.3f} "
                f"| {figures['sens_c_per_v']:.4f} | {figures['f_corr_pct_low']:.5f}, "
                f"{figures['f_corr_pct_high']:.5f} | yes |")
    low, low_state = last_windows(folder, 1)
    high, high_state = last_windows(folder, 2) if low else (None, "not reached")
    per_volt = f"{sensitivity(low, high, temperature):.4f} (last windows)" if low and high else "none"
    shown = [f"{value:.3f}" if state.startswith("settled") else f"{value:.3f} (last window)" if value else "none"
             for value, state in ((low, low_state), (high, high_state))]
    return (f"| {corner} | {variant} | {shown[0]} | {shown[1]} | {per_volt} | 1.08 V {low_state}, "
            f"1.32 V {high_state} | no: {failure} |")


def main(variant):
    if variant not in VARIANTS:
        raise MeasurementError(f"no variant {variant!r}: {', '.join(VARIANTS)}")
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    temperature = float(os.environ["SIGNOFF_TEMP"])
    header, netlist = signoff_inputs()
    provided = subckt_names(netlist)
    about, edit = VARIANTS[variant]
    body = edit(bench_body(ROOT / "benches" / "supply.sp", ROOT, provided))
    deck = flat_deck(f"supply bench, {variant}: {about}", header, netlist, body, provided)

    # A stopped run still leaves the supplies it finished, so the row is
    # written before the failure is passed on.
    stopped = None
    try:
        run_ngspice(folder, "supply", deck, [])
    except MeasurementError as error:
        stopped = f"run stopped ({error})"
    figures, failure = (None, stopped) if stopped else run_post(folder)
    (folder / ROW_FILE).write_text(row(corner, variant, temperature, figures, failure, folder) + "\n")
    if failure:
        raise MeasurementError(failure)
    for name, value in figures.items():
        print(f"{name}_{variant} = {value:.10g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "")
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"supply_closed_loop: {error}", file=sys.stderr)
        sys.exit(1)
