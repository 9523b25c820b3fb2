#!/usr/bin/env python3
"""Markdown table of the time each bench run took in the last signoff run.

Each run is one ngspice thread, so its wall time is close to its CPU time on
a machine with a core for it. A run's time is that between its command file,
written when it starts, and its log's last write. A run whose log shows no
end (no figure printed and no end of the control section) was stopped at its
time limit or failed, and is marked so: its time is then only that of its
last output.
"""

import re
import sys
from pathlib import Path


def run_times(spec_folder):
    times = {}
    commands = list(Path(spec_folder).glob("*/*/run.log.cmd")) + list(Path(spec_folder).glob("*/*/command.log.cmd"))
    for command in sorted(commands):
        log = command.with_suffix("")
        if not log.is_file():
            continue
        bench, run = command.parent.parent.name, command.parent.name
        text = log.read_text(errors="replace")
        finished = "executed from .control section" in text or re.search(r"(?m)^\w+ = \S", text)
        times[(bench, run)] = (log.stat().st_mtime - command.stat().st_mtime, bool(finished))
    return times


def main(folder="build/signoff/wien_fll/spec"):
    times = run_times(folder)
    if not times:
        print(f"no runs under {folder}", file=sys.stderr)
        return 1
    print("| Bench | Run | Seconds | End |")
    print("|---|---|---|---|")
    for (bench, run), (seconds, finished) in sorted(times.items()):
        print(f"| {bench} | {run} | {seconds:.0f} | {'finished' if finished else 'stopped or failed'} |")
    print(f"| total | {len(times)} runs | {total_minutes(times):.1f} CPU minutes | |")
    return 0


def total_minutes(times):
    return sum(seconds for seconds, _ in times.values()) / 60.0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
