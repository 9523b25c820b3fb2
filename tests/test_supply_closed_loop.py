import importlib.util
from pathlib import Path

import pytest

from wienfll.deck import bench_body
from wienfll.errors import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("supply_closed_loop", ROOT / "tools" / "supply_closed_loop.py")
closed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(closed)

BLOCKS = {"bias", "vcm_buffer", "ota", "chopper", "wien_bridge", "zoh", "vctrl_mux", "vco", "divider"}

TOP = """.subckt wien_fll vdd vss en test_mode vtest fout
XZOH vreg_vco vss vint drive_p drive_n vhold zoh
XMUX vreg_vco vss test_mode vhold vtest vctrl vctrl_mux
XVCO vreg_vco vss en vctrl clk vco
XDIV vreg vss clk en drive_p drive_n chop chop_b fout divider
XREG vdd vss vbp vreg vreg_vco timing_rail
.ends wien_fll
.param n20 = {vrun}
.param n30 = {vrun/2}
.ic v(xh.xdut.xdiv.xff1.net5)={vrun} v(xh.xdut.xdiv.xff1.net2)=0
+ v(xh.xdut.xdiv.xff1.net4)={vrun} v(xh.xdut.xdiv.xff1.net6)=0
+ v(xh.xdut.xdiv.xff2.net5)=0 v(xh.xdut.xdiv.xff2.net2)={vrun}
+ v(xh.xdut.xdiv.xff2.net4)=0 v(xh.xdut.xdiv.xff2.net6)={vrun}
+ v(xh.xdut.xint.xn.timer)={vrun}
"""


def test_ideal_rail_moves_the_four_blocks_wherever_they_are():
    body = closed.ideal_rail(TOP)
    assert body.startswith(".subckt wien_fll vdd vss en test_mode vtest fout\nVRAIL_IDEAL vrail_ideal vss 0.95\n")
    for line in ("XZOH vrail_ideal vss vint", "XMUX vrail_ideal vss test_mode", "XVCO vrail_ideal vss en vctrl",
                 "XDIV vrail_ideal vss clk en"):
        assert line in body
    # the rail's own instance keeps its nets, and the release timer stays at the supply
    assert "XREG vdd vss vbp vreg vreg_vco timing_rail" in body
    assert "v(xh.xdut.xint.xn.timer)={vrun}" in body
    assert body.count(")=0.95") == 4 and body.count("{vrun}") == 1
    assert ".param n20 = 0.95" in body and ".param n30 = 0.475" in body


def test_ideal_rail_of_the_supply_bench():
    body = bench_body(ROOT / "benches" / "supply.sp", ROOT, BLOCKS)
    edited = closed.ideal_rail(body)
    assert "XDIV vrail_ideal vss clk en drive_p" in edited and "XVCO vrail_ideal vss en vctrl clk vco" in edited
    assert "XBIAS vdd vss en" in edited and "vsup vdd 0 {vrun}" in edited
    assert len(edited.splitlines()) == len(body.splitlines()) + 1
    assert closed.VARIANTS["as_built"][1](body) == body


@pytest.mark.parametrize("body", [
    TOP.replace("XMUX vreg_vco", "* no mux"),
    TOP.replace(".subckt wien_fll", ".subckt other"),
    TOP.replace("XVCO vreg_vco vss en vctrl clk vco", "XVCO vreg_vco vss en vctrl clk vco\nXVCO a b c d e vco"),
    TOP.replace("v(xh.xdut.xdiv.xff1.net5)={vrun}", "v(xh.xdut.xdiv.xff1.net5)=1.2"),
    TOP.replace(".param n30 = {vrun/2}\n", ""),
])
def test_ideal_rail_edit_that_finds_nothing_fails(body):
    with pytest.raises(MeasurementError):
        closed.ideal_rail(body)


def write_run(folder, number, supply, periods, start=2e-6):
    """A drive square wave with the given periods, and its info, as the near-lock deck writes them."""
    lines = ["time v(xh.xdut.drive_p) v(xh.xdut.chop) v(xh.xdut.vctrl) v(xh.xdut.vint) i(vsup)"]
    time = start
    lines.append(f"0 0 0 0.5 0.55 -4e-05")
    for period in periods:
        for offset, drive, chop in ((0, 0, 0), (2e-10, supply, 0), (period / 4, supply, 0),
                                    (period / 4 + 2e-10, supply, supply), (period / 2, supply, supply),
                                    (period / 2 + 2e-10, 0, supply), (3 * period / 4, 0, supply),
                                    (3 * period / 4 + 2e-10, 0, 0)):
            lines.append(f"{time + offset:.12e} {drive} {chop} 0.5 0.55 -4e-05")
        time += period
    lines.append(f"{time:.12e} 0 0 0.5 0.55 -4e-05")
    lines.append(f"{time + 2e-10:.12e} {supply} 0 0.5 0.55 -4e-05")
    (folder / f"loop_run{number}.txt").write_text("\n".join(lines) + "\n")
    (folder / f"loop_run{number}.info").write_text(
        f"supply {supply}\nwindows_from {start}\nstart_estimate 0.5\nstart_estimate_hz 500000\n"
        f"simulated {time + 1e-6}\n")


def test_settled_row(tmp_path, monkeypatch):
    # 500 kHz at 1.08 V, 500.1 kHz at 1.32 V: 2e-4 over 0.24 V, near 0.27 C/V at 27 C
    write_run(tmp_path, 1, 1.08, [2e-6] * 24)
    write_run(tmp_path, 2, 1.32, [1 / 500.1e3] * 24)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    figures, failure = closed.run_post(tmp_path)
    assert failure is None
    assert figures["f_drive_khz_low"] == pytest.approx(500.0)
    assert figures["f_drive_khz_high"] == pytest.approx(500.1)
    assert 0.25 < figures["sens_c_per_v"] < 0.29
    line = closed.row("typ", "ideal_rail", 27.0, figures, failure, tmp_path)
    assert line.startswith("| typ | ideal_rail | 500.000 | 500.100 | 0.2")
    assert line.endswith("| yes |")


def test_unsettled_run_keeps_its_windows(tmp_path, monkeypatch):
    write_run(tmp_path, 1, 1.08, [2e-6] * 24)
    # still slowing down steadily at 1.32 V: equal steps never settle
    write_run(tmp_path, 2, 1.32, [2e-6 * (1 + 1e-4 * k) for k in range(24)])
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    figures, failure = closed.run_post(tmp_path)
    assert figures is None and failure.startswith("not settling")
    line = closed.row("typ", "ideal_rail", 27.0, figures, failure, tmp_path)
    assert "| 500.000 | 499.027 (last window) | 2.6" in line and "(last windows)" in line
    assert "1.32 V not settling (windows 499825.1, 499425.7, 499026.9 Hz)" in line and line.endswith(f"| no: {failure} |")


def test_stopped_run_says_so(tmp_path):
    write_run(tmp_path, 1, 1.08, [2e-6] * 24)
    line = closed.row("fast", "ideal_rail", 125.0, None, "run stopped (Timestep too small)", tmp_path)
    assert "| 500.000 | none | none |" in line and "1.32 V not reached" in line
    assert line.endswith("| no: run stopped (Timestep too small) |")


def test_garbled_run_gives_no_window(tmp_path):
    write_run(tmp_path, 1, 1.08, [2e-6] * 5)
    line = closed.row("typ", "ideal_rail", 27.0, None, "run stopped (x)", tmp_path)
    assert "| none | none | none |" in line and "no windows" in line


def test_unknown_variant_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(MeasurementError, match="no variant"):
        closed.main("own_rail")
