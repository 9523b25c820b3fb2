#!/usr/bin/env python3
"""Record of the lock and trim benches that `make lock-trim` runs outside CI, as markdown.

The runs are those that `signoff sim signoff/long/lock_trim.toml` leaves in
the target's folder: lock/spec/lock/<corner>_temp_<T>/command.log and
trim/spec/trim/<corner>_sample_<N>/command.log. Each row of the record is
one run, with its figures or the reason it gave none; a run that gave no
figure fails the record, which is still written in full.
"""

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
from wienfll.trim import CHECK_TEMPERATURES, TRIM_TEMPERATURES, label  # noqa: E402

LIMITS = ROOT / "signoff" / "wien_fll.limits.toml"
CORNERS = ("typ", "slow", "fast")
LOCK_FIGURES = ("f_150us_khz", "f_final_khz", "f_corr_pct", "err_pct", "vctrl_150us", "preset_v", "release_us")
TEST_MODE_FIGURES = ("err_test_mode_pct", "vctrl_150us_test_mode", "preset_v_test_mode")
TRIM_ERRORS = tuple(f"error_c_{label(t)}" for t in CHECK_TEMPERATURES)
TRIM_FIGURES = ("residual_c",)
_EXIT = re.compile(r"^signoff sim exit (\d+)\s*$")


@dataclass
class Run:
    corner: str
    point: str
    figures: dict
    failure: str = ""


def read_limit(row):
    """The max of a row of the locked limits."""
    try:
        with open(LIMITS, "rb") as stream:
            rows = tomllib.load(stream)["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise MeasurementError(f"cannot read the rows of {LIMITS}: {error}") from error
    for spec in rows:
        if spec.get("name") == row:
            return float(spec["max"])
    raise MeasurementError(f"no row {row} in {LIMITS}")


def bench_line(text, bench):
    """The bench's own last line about why it stopped, or ""."""
    said = [line for line in text.splitlines() if line.startswith(f"{bench}: ")]
    return said[-1][len(bench) + 2:].strip()[:240] if said else ""


def bench_reason(text, bench):
    """The bench's own line about why it stopped, or ngspice's first error."""
    if bench_line(text, bench):
        return bench_line(text, bench)
    errors = [line.strip() for line in text.splitlines() if re.search(r"\berror\b|traceback", line, re.I)]
    return errors[0][:240] if errors else "stopped before its figure, with no error in its log"


def read_run(folder, bench, names, optional=()):
    """Figures of one run folder, with `optional` ones where printed; a failure carries its reason."""
    corner, _, point = folder.name.partition("_")
    log = folder / "command.log"
    if not log.is_file():
        return Run(corner, point, {}, "no command log: the run did not start")
    text = log.read_text(errors="replace")
    try:
        figures = parse_figures(text, list(names))
    except MeasurementError as error:
        reason = str(error)
        if reason.startswith("not printed"):
            reason = bench_reason(text, bench)
        return Run(corner, point, {}, reason)
    for name in optional:
        try:
            figures.update(parse_figures(text, [name]))
        except MeasurementError:
            pass
    # a bench that printed its figures and then failed a later case
    return Run(corner, point, figures, bench_line(text, bench))


def console_status(path):
    """The exit status that the target wrote at the end of a signoff sim console log."""
    if not path.is_file():
        raise MeasurementError(f"no console log {path.name}")
    lines = path.read_text(errors="replace").splitlines()
    status = _EXIT.match(lines[-1]) if lines else None
    if not status:
        raise MeasurementError(f"{path.name} has no exit status: the run was cut off")
    return int(status.group(1))


def expected_folders(results, bench, points):
    return [Path(results) / bench / "spec" / bench / f"{corner}_{point}" for corner in CORNERS for point in points]


def lock_runs(results, temperatures=("temp_-40", "temp_27", "temp_125")):
    return [read_run(folder, "lock", LOCK_FIGURES, TEST_MODE_FIGURES)
            for folder in expected_folders(results, "lock", temperatures)]


def trim_runs(results, samples=3):
    points = [f"sample_{n}" for n in range(1, samples + 1)]
    return [read_run(folder, "trim", TRIM_FIGURES, TRIM_ERRORS) for folder in expected_folders(results, "trim", points)]


def verdict(value, limit):
    return "met" if value <= limit else "unmet"


def lock_table(runs, limit):
    lines = [
        "| Corner | Temperature | f at 150 us (kHz) | Final (kHz) | Correction (%) | Error (%) | Limit | vctrl at 150 us (V) "
        "| Preset (V) | Release after en (us) | Result |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for run in runs:
        temperature = run.point.replace("temp_", "") + " C"
        f = run.figures
        if not f:
            lines.append(f"| {run.corner} | {temperature} | | | | | {limit:g} % | | | | failed: {run.failure} |")
            continue
        result = f"failed: {run.failure}" if run.failure else verdict(f["err_pct"], limit)
        lines.append(f"| {run.corner} | {temperature} | {f['f_150us_khz']:.3f} | {f['f_final_khz']:.3f} | "
                     f"{f['f_corr_pct']:.5f} | {f['err_pct']:.2e} | {limit:g} % | {f['vctrl_150us']:.4f} | "
                     f"{f['preset_v']:.4f} | {f['release_us']:.1f} | {result} |")
    return lines


def trim_table(runs, limit):
    lines = [
        "| Corner | Sample (seed) | Residual (C) | Limit | " + " | ".join(f"{t:g} C" for t in CHECK_TEMPERATURES)
        + " | Result |",
        "|---|---|---|---|" + "---|" * len(TRIM_ERRORS) + "---|",
    ]
    for run in runs:
        seed = run.point.replace("sample_", "")
        if run.failure:
            lines.append(f"| {run.corner} | {seed} | | {limit:g} C |" + " |" * len(TRIM_ERRORS) + f" failed: {run.failure} |")
            continue
        errors = " | ".join(f"{run.figures[name]:+.4f}" if name in run.figures else "" for name in TRIM_ERRORS)
        residual = run.figures["residual_c"]
        lines.append(f"| {run.corner} | {seed} | {residual:.4f} | {limit:g} C | {errors} | {verdict(residual, limit)} |")
    return lines


def worst(runs, name):
    """The run with the largest figure `name` among those that gave one, or None."""
    done = [run for run in runs if not run.failure]
    return max(done, key=lambda run: run.figures[name]) if done else None


def read_commit(results, bench):
    path = Path(results) / f"{bench}.commit"
    if not path.is_file():
        raise MeasurementError(f"no {path}: the target writes it before the {bench} runs")
    return path.read_text().strip()


def record(results, command):
    results = Path(results)
    commits = {bench: read_commit(results, bench) for bench in ("lock", "trim")}
    if commits["lock"] == commits["trim"]:
        made = f"at commit {commits['lock']}"
    else:
        made = f"with the lock runs at commit {commits['lock']} and the trim runs at commit {commits['trim']}"
    lock_limit, trim_limit = read_limit("lock_time"), read_limit("residual_error")
    locks, trims = lock_runs(results), trim_runs(results)
    lines = [
        "# Lock and trim over corners, temperatures and mismatch samples",
        "",
        f"Command: `{command}`, {made}. This file is generated by tools/lock_trim_table.py from the "
        "runs that the target leaves in build/lock_trim; do not edit it by hand. The runs simulate the loop "
        "with the chopper, OTA, vcm buffer and bias from their extracted layouts (signoff/long/lock_trim.toml).",
        "",
    ]
    for name, path in (("lock", results / "lock.log"), ("trim", results / "trim.log")):
        try:
            lines.append(f"signoff sim of the {name} bench exited with status {console_status(path)}.")
        except MeasurementError as error:
            lines.append(f"signoff sim of the {name} bench: {error}.")
    lines += ["", "## Lock time", "",
              "Frequency over three whole periods from 144 us after release against the same run's settled final "
              "frequency (benches/lock.py), row lock_time.", ""]
    lines += lock_table(locks, lock_limit)
    test_mode = [run for run in locks if "err_test_mode_pct" in run.figures]
    for run in test_mode:
        lines += ["", f"Test-mode exit at {run.corner}, {run.point.replace('temp_', '')} C: error "
                  f"{run.figures['err_test_mode_pct']:.2e} % against the same final frequency, vctrl "
                  f"{run.figures['vctrl_150us_test_mode']:.4f} V at 150 us from a preset of "
                  f"{run.figures['preset_v_test_mode']:.4f} V."]
    lines += ["", "## Residual error after trim", "",
              "Three-point second-order trim of temperature against the locked period, through "
              + ", ".join(f"{t:g}" for t in TRIM_TEMPERATURES) + " C (benches/trim.py, wienfll/trim.py), and its "
              "error in C at each check temperature, each temperature its own settled near-lock run, with three "
              "fixed-seed mismatch samples at each corner (signoff seeds sample N with N), row residual_error.", ""]
    lines += trim_table(trims, trim_limit)
    failed = [run for run in locks + trims if run.failure]
    lines += ["", "## Summary", ""]
    for label, runs, name, unit in (("lock", locks, "err_pct", "%"), ("trim", trims, "residual_c", "C")):
        top = worst(runs, name)
        if top:
            lines.append(f"- Worst {label} figure: {top.figures[name]:.4g} {unit} at {top.corner}, {top.point}.")
    lines.append(f"- {len(failed)} of {len(locks) + len(trims)} runs failed or gave no figure.")
    return "\n".join(lines) + "\n", len(failed)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results")
    parser.add_argument("out")
    parser.add_argument("--command", default="make lock-trim")
    args = parser.parse_args(argv)
    try:
        text, failed = record(args.results, args.command)
    except MeasurementError as error:
        print(f"lock_trim_table: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out}; {failed} runs failed or gave no figure")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
