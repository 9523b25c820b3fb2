#!/usr/bin/env python3
"""Lock bench: frequency 150 us after release against a separate near-lock run."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wienfll.deck import bench_body, kit_cells, run_ngspice, set_param, signoff_inputs, subckt_names  # noqa: E402
from wienfll.errors import MeasurementError  # noqa: E402


def error_pct(frequency, final):
    if final <= 0:
        raise MeasurementError("the near-lock run gave no positive frequency")
    return 100.0 * abs(frequency - final) / final


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = signoff_inputs()
    provided = subckt_names(netlist)
    if "SIGNOFF_VDD" not in os.environ:
        raise MeasurementError("SIGNOFF_VDD is not set")
    supply = float(os.environ["SIGNOFF_VDD"])

    loop = bench_body(ROOT / "benches" / "loop.sp", ROOT, provided)
    release = bench_body(ROOT / "benches" / "release.sp", ROOT, provided)
    decks = {
        "near_lock": (loop, ["f_drive_khz"]),
        "enable": (release, ["f_release_khz", "vcm_excursion_mv"]),
        "test_mode": (set_param(set_param(release, "en0", supply), "tm0", supply),
                      ["f_release_khz", "vcm_excursion_mv"]),
    }
    results = {}
    for name, (body, figures) in decks.items():
        results[name] = run_ngspice(folder, name, "\n".join(["* lock bench, " + name, header, netlist, kit_cells(body, provided), body]),
                            figures)

    final = results["near_lock"]["f_drive_khz"]
    print("f_final_khz = %.4f" % final)
    print("f_150us_khz = %.4f" % results["enable"]["f_release_khz"])
    print("err_pct = %.4f" % error_pct(results["enable"]["f_release_khz"], final))
    print("err_test_mode_pct = %.4f" % error_pct(results["test_mode"]["f_release_khz"], final))
    print("vcm_excursion_mv = %.2f" % results["enable"]["vcm_excursion_mv"])
    print("vcm_excursion_test_mode_mv = %.2f" % results["test_mode"]["vcm_excursion_mv"])


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"lock: {error}", file=sys.stderr)
        sys.exit(1)
