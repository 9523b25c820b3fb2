#!/usr/bin/env python3
"""Markdown table of the crossed-corner runs that `make crossed` leaves in build/crossed."""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wienfll.errors import MeasurementError  # noqa: E402
from wienfll.figures import parse_figures  # noqa: E402
from wienfll.lock_estimate import HARMONIC_FACTOR, lock_voltage  # noqa: E402

CONFIG = "signoff/crossed/crossed_corners.toml"
CAUSES = "signoff/crossed/causes.toml"
COMMAND = "make crossed"

BLOCKS = {
    "startup": "bias",
    "vcm_out": "vcm buffer",
    "ota_ac": "OTA",
    "chopper_ron": "chopper",
    "zterm": "termination",
    "vco": "VCO",
    "loop": "whole loop",
}

# figures shown beside the rows, with no limit at a crossing
SHOWN = {
    "ota_ac": (("vlock_v", "V"), ("gain_min_db", "dB"), ("pm_min_deg", "deg"), ("ugf_khz", "kHz")),
    "zterm": (("fb_khz", "kHz"),),
    "loop": (("vctrl_mean", "V"), ("power_uw", "uW"), ("f_corr_pct", "%")),
}

# The VCO must reach four times the bridge frequency between 0.3 and 0.9 V of
# control, the range over which the lock estimate tunes it. The bridge
# frequency is zterm's (its phase zero times 1.067) at the same crossing.
VCO_POINTS = (("f_0_mhz", 0.0), ("f_0p3_mhz", 0.3), ("f_0p45_mhz", 0.45), ("f_0p6_mhz", 0.6),
              ("f_0p75_mhz", 0.75), ("f_0p9_mhz", 0.9), ("f_vdd_mhz", 1.2))
VCO_RANGE = (0.3, 0.9)

_EXIT = re.compile(r"^signoff sim exit (\d+)\s*$")
_SEE = re.compile(r";\s*see \S+\s*$")


class NotRun(MeasurementError):
    """A run that left no log."""


@dataclass
class Check:
    bench: str
    figure: str
    unit: str = ""
    low: float | None = None
    high: float | None = None
    row: str = ""

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"at least {self.low:g}{unit}"
        if self.high is not None:
            return f"at most {self.high:g}{unit}"
        return ""

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error


def spec_checks(configs, benches):
    """The rows of the sign-off configurations whose bench runs here and that hold at every corner.

    A row limited to named corners (power and f_lock_typ at typ) speaks of
    no crossing, so it is left out.
    """
    checks = []
    for path in configs:
        for row in read_toml(path).get("spec", []):
            bench, _, figure = row["figure"].partition(".")
            if bench not in benches or "corners" in row or row.get("stretch"):
                continue
            checks.append(Check(bench, figure, row.get("unit", ""), row.get("min"), row.get("max"), row["name"]))
    return checks


def all_checks(configs, benches):
    checks = spec_checks(configs, benches)
    if "vco" in benches:
        checks.append(Check("vco", "monotonic", "", 1, None, "VCO tuning rises at every point"))
        checks.append(Check("vco", "lock_v", "V", *VCO_RANGE, "VCO reaches 4 f_b"))
    order = list(benches)
    return sorted(checks, key=lambda check: order.index(check.bench))


def shown_figures(benches):
    return [Check(bench, figure, unit) for bench in benches for figure, unit in SHOWN.get(bench, ())]


def run_figures(results, bench, corner, names):
    """The named figures of one run, from the logs that signoff sim left.

    The console log of `signoff sim` must end with its exit status, and a run
    that exited non-zero fails with signoff's own line about it. The figures
    come from the bench's ngspice, post and command logs.
    """
    console = Path(results) / bench / f"{corner}.log"
    if not console.is_file():
        raise NotRun(f"no log {console.name} of signoff sim")
    lines = console.read_text(errors="replace").splitlines()
    status = _EXIT.match(lines[-1]) if lines else None
    if not status:
        raise MeasurementError(f"{bench}/{console.name} has no exit status: the run was cut off")
    if int(status.group(1)) != 0:
        said = [line for line in lines if line.startswith(f"{bench} {corner}:")]
        reason = said[-1].split(":", 1)[1] if said else (lines[-2] if len(lines) > 1 else "no message")
        raise MeasurementError(_SEE.sub("", reason).strip() or f"signoff sim exit {status.group(1)}")
    folder = Path(results) / bench / corner / "spec" / bench / corner
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise MeasurementError(f"no bench log in {folder}")
    return parse_figures("\n".join(path.read_text(errors="replace") for path in logs), names)


def vco_lock_voltage(results, corner):
    """Control voltage at which the VCO bench's tuning reaches 4 f_b of zterm."""
    fb_khz = run_figures(results, "zterm", corner, ["fb_khz"])["fb_khz"]
    tuning = run_figures(results, "vco", corner, [name for name, _ in VCO_POINTS])
    points = [(volts, 1e3 * tuning[name]) for name, volts in VCO_POINTS]
    return lock_voltage(fb_khz / HARMONIC_FACTOR, points)


def judge(results, check, corner):
    """Value (or None) and result of one check at one crossing."""
    try:
        if check.bench == "vco" and check.figure == "lock_v":
            value = vco_lock_voltage(results, corner)
        else:
            value = run_figures(results, check.bench, corner, [check.figure])[check.figure]
    except NotRun as error:
        return None, f"did not run: {error}"
    except MeasurementError as error:
        return None, f"fail: {error}"
    return value, "pass" if check.holds(value) else "fail"


def shown(results, check, corner):
    try:
        value = run_figures(results, check.bench, corner, [check.figure])[check.figure]
    except MeasurementError:
        return ""
    return f"{value:.5g}"


def read_causes(path):
    """Known causes of failed checks, keyed by (row, crossing), from the causes file.

    Each [[cause]] names a row, a crossing and a text. A missing file, a
    missing key or an entry given twice fails.
    """
    causes = {}
    for number, entry in enumerate(read_toml(path).get("cause", []), start=1):
        try:
            key = (str(entry["row"]), str(entry["crossing"]))
            text = " ".join(str(entry["text"]).split())
        except (KeyError, TypeError) as error:
            raise MeasurementError(f"{path}: cause {number} lacks {error}") from error
        if not text:
            raise MeasurementError(f"{path}: cause {number} has no text")
        if key in causes:
            raise MeasurementError(f"{path}: the cause of {key[0]} at {key[1]} is given twice")
        causes[key] = text
    return causes


def crossings(config):
    return read_toml(config).get("corner", [])


def benches_of(config):
    return [bench["name"] for bench in read_toml(config).get("bench", [])]


def source(config):
    """Which netlist each block was simulated from, as the configuration's [[cell]] entries say."""
    drawn = [entry["name"] for entry in read_toml(config).get("cell", []) if entry.get("extracted")]
    if not drawn:
        return "Every figure is from the schematic with estimated wire loads."
    names = drawn[0] if len(drawn) == 1 else ", ".join(drawn[:-1]) + " and " + drawn[-1]
    return (f"The {names} are simulated from their extracted layouts (capacitance only, parallel fingers "
            "merged, `make netlists`), the other blocks from their schematics.")


def cell(text):
    return " ".join(str(text).split()).replace("|", r"\|")


def table(results, config, configs, commit="", causes=None):
    corners = crossings(config)
    benches = benches_of(config)
    name = Path(config).resolve()
    name = name.relative_to(ROOT) if name.is_relative_to(ROOT) else config
    made = f" at commit {commit}" if commit else ""
    lines = [
        "# Crossed corners",
        "",
        f"Command: `{COMMAND}`{made}. This file is generated by tools/crossed_table.py from the logs that the "
        "command leaves in build/crossed, so edit the script, not the file.",
        "",
        f"Each bench ran once at each crossing of {name} through `signoff sim CONFIG BENCH --corner CROSSING`. "
        f"{source(config)} Limits are those of the rows in signoff/*.toml "
        "that hold at every corner. The two VCO checks are this table's own: the tuning must rise at every point, "
        "and lock_v, the control voltage at which the vco bench's tuning reaches four times zterm's fb_khz at the same "
        "crossing, must lie in 0.3 to 0.9 V. The ota_ac minima are over -40, 125 C and the crossing's own temperature. "
        f"A failed row's known cause comes from {CAUSES}.",
        "",
        "| Crossing | Process | Supply | Temperature | res | cap | hbt |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | "
                     f"{corner.get('res', 'typ')} | {corner.get('cap', 'typ')} | {corner.get('hbt', 'typ')} |")

    # judged figures
    lines += ["", "## Checks", "", "| Block | Bench | Crossing | Figure | Value | Limit | Result |",
              "|---|---|---|---|---|---|---|"]
    failures = 0
    for check in all_checks(configs, benches):
        for corner in corners:
            value, result = judge(results, check, corner["name"])
            failures += result != "pass"
            if result == "fail" and (check.row, corner["name"]) in (causes or {}):
                result = f"fail: {causes[(check.row, corner['name'])]}"
            value_text = "" if value is None else f"{value:.5g}" + (f" {check.unit}" if check.unit else "")
            lines.append(f"| {BLOCKS.get(check.bench, check.bench)} | {check.bench} | {corner['name']} | "
                         f"{cell(f'{check.figure} ({check.row})')} | {value_text} | {check.limit()} | {cell(result)} |")

    # figures with no limit at a crossing, blank where the run gave none
    names = [corner["name"] for corner in corners]
    lines += ["", "## Other figures", "", "| Bench | Figure | Unit | " + " | ".join(names) + " |",
              "|---" * (3 + len(names)) + "|"]
    for check in shown_figures(benches):
        values = [shown(results, check, name) for name in names]
        lines.append(f"| {check.bench} | {check.figure} | {check.unit} | " + " | ".join(values) + " |")
    return "\n".join(lines) + "\n", failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results", help="folder of the runs, build/crossed")
    parser.add_argument("output", help="markdown file to write")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--causes", default=CAUSES)
    args = parser.parse_args(argv)

    configs = sorted((ROOT / "signoff").glob("*.toml"))
    commit_file = Path(args.results) / "commit"
    commit = commit_file.read_text().strip() if commit_file.is_file() else ""
    try:
        causes = read_causes(ROOT / args.causes)
        text, failures = table(args.results, ROOT / args.config, configs, commit, causes)
    except MeasurementError as error:
        print(f"crossed_table: {error}", file=sys.stderr)
        return 2
    Path(args.output).write_text(text)
    print(f"crossed_table: wrote {args.output}, {failures} checks failed or did not run")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
