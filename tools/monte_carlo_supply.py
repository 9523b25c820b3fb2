#!/usr/bin/env python3
"""Supply sensitivity over mismatch samples at typ, as a markdown record from the supply bench's run folders."""

import argparse
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wienfll.errors import MeasurementError  # noqa: E402
from wienfll.figures import parse_figures  # noqa: E402

FIGURES = ("f_drive_khz_low", "f_drive_khz_high", "sens_c_per_v")
LIMITS = ROOT / "signoff" / "wien_fll.limits.toml"


@dataclass(frozen=True)
class Sample:
    seed: int
    low: float = None
    high: float = None
    sens: float = None
    failure: str = ""


def sample_folder(runs, seed):
    # signoff sim numbers a draw's samples 1 to N, gives each its number as
    # ngspice's seed, and names its folder after it
    return Path(runs) / f"typ_sample_{seed}"


def deck_fault(deck, seed):
    """Why the deck in a sample's folder is not that sample's, or ""."""
    try:
        text = deck.read_text(errors="replace")
    except OSError:
        return "no deck in the run folder"
    found = re.search(r"(?im)^\.option\s+seed=(\d+)\b", text)
    if seed is None:
        return "the deck draws mismatch" if re.search(r"(?im)^\.lib\s.*_mismatch\s*$", text) else ""
    if not found or int(found.group(1)) != seed:
        return f"the deck is not seeded with {seed}"
    if not re.search(r"(?im)^\.lib\s.*_mismatch\s*$", text):
        return "the deck has no mismatch models"
    return ""


def first_error(log):
    try:
        lines = log.read_text(errors="replace").splitlines()
    except OSError:
        return ""
    return next((line.strip()[:200] for line in lines if re.search(r"\berror\b", line, re.I)), "")


def read_sample(folder, seed):
    """One sample's figures from its post log, or the reason it has none."""
    folder = Path(folder)
    if not folder.is_dir():
        return Sample(seed, failure="no run folder")
    if fault := deck_fault(folder / "run.sp", seed):
        return Sample(seed, failure=fault)

    try:
        text = (folder / "post.log").read_text()
    except (OSError, UnicodeDecodeError):
        if not (folder / "run.log").is_file():
            return Sample(seed, failure="no post log, and no ngspice log")
        error = first_error(folder / "run.log")
        return Sample(seed, failure=f"no post log; ngspice: {error}" if error else "no post log, and the ngspice log names no error")

    # the post script's own reason, then a crash, then anything else that is not three figures
    if refused := re.findall(r"(?m)^settled: (.*)$", text):
        return Sample(seed, failure=refused[-1].strip())
    if "Traceback" in text:
        return Sample(seed, failure="post script crashed: " + text.strip().splitlines()[-1][:200])
    try:
        figures = parse_figures(text, FIGURES)
    except MeasurementError as error:
        return Sample(seed, failure=f"garbled post log: {error}")
    low, high, sens = (figures[name] for name in FIGURES)
    if low <= 0 or high <= 0 or sens < 0:
        return Sample(seed, failure="garbled post log: a frequency is not positive or the sensitivity is negative")
    return Sample(seed, low, high, sens)


def read_samples(runs, count):
    runs = Path(runs)
    expected = {sample_folder(runs, seed).name for seed in range(1, count + 1)}
    strays = sorted(path.name for path in runs.glob("typ_sample_*") if path.name not in expected)
    if strays:
        raise MeasurementError(f"{runs} holds samples that a draw of {count} does not: {', '.join(strays)}")
    return [read_sample(sample_folder(runs, seed), seed) for seed in range(1, count + 1)]


@dataclass(frozen=True)
class Summary:
    settled: int
    failed: int
    mean: tuple
    sigma: tuple
    worst: Sample


def summarize(samples):
    """Mean, sigma and the worst sensitivity over the settled samples; None when none settled."""
    settled = [sample for sample in samples if not sample.failure]
    failed = len(samples) - len(settled)
    if not settled:
        return Summary(0, failed, None, None, None)
    columns = [[sample.low for sample in settled], [sample.high for sample in settled], [sample.sens for sample in settled]]
    mean = tuple(statistics.fmean(column) for column in columns)
    sigma = tuple(statistics.stdev(column) for column in columns) if len(settled) > 1 else None
    return Summary(len(settled), failed, mean, sigma, max(settled, key=lambda sample: sample.sens))


def supply_limit():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "supply_sensitivity")


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def render(samples, nominal, command, sim, commit):
    summary = summarize(samples)
    count = len(samples)
    lines = [
        "# Supply sensitivity over mismatch",
        "",
        "The supply bench (benches/supply.sp) settles the whole loop near lock at 1.08 V and then at 1.32 V, and reads "
        "the change of the locked frequency as temperature per volt through rsil's slope at the die temperature. "
        f"The specification allows at most {supply_limit():g} C/V. Here the bench runs at the typical corner over "
        f"{count} mismatch samples, each drawn with its own fixed seed.",
        "",
        f"This file is generated by tools/monte_carlo_supply.py from the schematic, on commit {commit}, by "
        f"`{command}`, which runs `{sim}`. Every sample is listed, and one that did not settle gives the reason "
        "from its post log.",
        "",
        "| Seed | f at 1.08 V (kHz) | f at 1.32 V (kHz) | Sensitivity (C/V) | Result |",
        "|---|---|---|---|---|",
    ]
    for sample in samples:
        if sample.failure:
            lines.append(f"| {sample.seed} | | | | failed: {cell(sample.failure)} |")
        else:
            lines.append(f"| {sample.seed} | {sample.low:.3f} | {sample.high:.3f} | {sample.sens:.3f} | settled |")

    lines += ["", "## Statistics", ""]
    if not summary.settled:
        lines.append(f"No sample settled ({summary.failed} of {count} failed), so there are no statistics.")
    else:
        lines += [
            f"Over the {summary.settled} samples that settled. {summary.failed} of {count} samples failed."
            + " A sigma needs two settled samples." * (summary.sigma is None),
            "",
            "| | f at 1.08 V (kHz) | f at 1.32 V (kHz) | Sensitivity (C/V) |",
            "|---|---|---|---|",
            "| Mean | " + " | ".join(f"{value:.3f}" for value in summary.mean) + " |",
        ]
        if summary.sigma is not None:
            lines.append("| Sigma | " + " | ".join(f"{value:.3f}" for value in summary.sigma) + " |")
        lines.append(f"| Worst | | | {summary.worst.sens:.3f} (seed {summary.worst.seed}) |")

    if nominal is not None:
        lines.append("")
        if nominal.failure:
            lines.append(f"The same command also ran the corner without mismatch, which failed: {nominal.failure}.")
        else:
            lines.append(f"The same command also ran the corner without mismatch, which gave {nominal.low:.3f} and "
                         f"{nominal.high:.3f} kHz, or {nominal.sens:.3f} C/V.")
    return "\n".join(lines) + "\n"


def current_commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        changed = subprocess.run(["git", "status", "--porcelain", "--", "circuits", "benches", "signoff"], cwd=ROOT,
                                 capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return head.stdout.strip() + " with uncommitted changes" * bool(changed.stdout.strip())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the supply bench's run folders, OUT/spec/supply")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--command", required=True, help="the command that made the runs, for the record")
    parser.add_argument("--sim", required=True, help="the signoff command that it ran")
    parser.add_argument("--commit", default=None)
    parser.add_argument("--out", default="doc/monte_carlo_supply.md")
    args = parser.parse_args(argv)
    if args.samples < 1:
        parser.error("--samples must be 1 or more")

    try:
        samples = read_samples(args.runs, args.samples)
    except MeasurementError as error:
        print(f"monte_carlo_supply: {error}", file=sys.stderr)
        return 2
    nominal_folder = Path(args.runs) / "typ"
    nominal = read_sample(nominal_folder, None) if nominal_folder.is_dir() else None

    Path(args.out).write_text(render(samples, nominal, args.command, args.sim, args.commit or current_commit()))
    failed = [sample for sample in samples if sample.failure]
    for sample in failed:
        print(f"sample {sample.seed} failed: {sample.failure}", file=sys.stderr)
    print(f"{args.out}: {len(samples) - len(failed)} of {len(samples)} samples settled")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
