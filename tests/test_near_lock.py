import importlib.util
from pathlib import Path

import numpy as np
import pytest

from wienfll.errors import MeasurementError
from wienfll.near_lock import TRIM_LIMIT, held_levels, loop_figures, read_info

CASES = Path("tests/cases/near_lock")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


settled = load("settled_bench", "benches/settled.py")
lock = load("lock_bench", "benches/lock.py")


def test_known_loop_run():
    # 500 kHz, chop 100 ps late on its quarter, 40 uA from 1.2 V, vctrl 0.505 V
    figures = loop_figures(CASES / "loop_run1.txt", CASES / "loop_run1.info", TRIM_LIMIT)
    assert figures["f_drive_khz"] == pytest.approx(500.0)
    assert figures["window_periods"] == 4
    assert figures["f_corr_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["power_uw"] == pytest.approx(48.0)
    assert figures["skew_ps"] == pytest.approx(100.0, abs=0.01)
    assert figures["vctrl_mean"] == pytest.approx(0.505)
    assert figures["est_err_mv"] == pytest.approx(2.0)
    assert figures["est_err_pct"] == pytest.approx(0.2)


def held_waveform(after_rise, after_fall, glitch, periods=6, period=2e-6):
    # levels held in turn, with a decaying glitch of `glitch` V at each swap
    times = np.linspace(0, periods * period, periods * 2000 + 1)
    phase = (times % period) / period
    level = np.where(phase < 0.5, after_rise, after_fall)
    since = np.minimum(phase % 0.5, 0.5) * period
    control = level + glitch * np.exp(-since / 20e-9)
    rises = np.arange(periods) * period
    falls = rises + period / 2
    return times, control, rises, falls


def test_held_levels_known_answer():
    times, control, rises, falls = held_waveform(0.55179, 0.55189, 6e-3)
    step, glitch = held_levels(times, control, rises, falls, 0, 12e-6)
    assert step == pytest.approx(0.1e-3, rel=0.01)
    assert glitch == pytest.approx(6e-3, rel=0.01)


def test_held_levels_either_order():
    times, control, rises, falls = held_waveform(0.55189, 0.55179, 3e-3)
    step, glitch = held_levels(times, control, rises, falls, 0, 12e-6)
    assert step == pytest.approx(0.1e-3, rel=0.01)
    assert glitch == pytest.approx(3e-3, rel=0.01)


def test_held_levels_need_both_halves():
    times, control, rises, falls = held_waveform(0.5, 0.6, 0)
    with pytest.raises(MeasurementError):
        held_levels(times, control, rises[:1], falls[:0], 0, 12e-6)


def test_windows_start_where_the_deck_says(tmp_path):
    # from 17 us on only seven periods are left, too few for three windows
    info = (CASES / "loop_run1.info").read_text().replace("windows_from 3e-06", "windows_from 17e-06")
    (tmp_path / "late.info").write_text(info)
    with pytest.raises(MeasurementError, match="too few"):
        loop_figures(CASES / "loop_run1.txt", tmp_path / "late.info", TRIM_LIMIT)


def test_info_is_read_and_checked(tmp_path):
    info = read_info(CASES / "loop_run1.info", ["supply", "windows_from"])
    assert info["supply"] == 1.2
    assert info["windows_from"] == 3e-6
    with pytest.raises(MeasurementError, match="lacks"):
        read_info(CASES / "loop_run1.info", ["period"])
    with pytest.raises(MeasurementError, match="not a number"):
        read_info(CASES / "garbled.info", ["supply"])
    with pytest.raises(MeasurementError, match="cannot read"):
        read_info(tmp_path / "none.info", ["supply"])
    (tmp_path / "twice.info").write_text("supply 1.2\nsupply 1.3\n")
    with pytest.raises(MeasurementError, match="twice"):
        read_info(tmp_path / "twice.info", ["supply"])


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        loop_figures(tmp_path / "loop_run1.txt", CASES / "loop_run1.info", TRIM_LIMIT)


def test_supply_sensitivity_known_answer():
    # 0.1% over 0.24 V at 27 C is 0.001/3100e-6/0.24 = 1.344 C/V, either sign
    assert settled.sensitivity(500.0, 500.5, 27.0) == pytest.approx(1.3434, rel=1e-3)
    assert settled.sensitivity(500.5, 500.0, 27.0) == pytest.approx(1.3434, rel=1e-3)
    # rsil's slope is smaller when hot, so the same change reads larger
    assert settled.sensitivity(500.0, 500.5, 125.0) > settled.sensitivity(500.0, 500.5, -40.0)
    with pytest.raises(MeasurementError):
        settled.sensitivity(0.0, 500.0, 27.0)


def test_unknown_post_fails():
    with pytest.raises(MeasurementError):
        settled.main("trim")


def test_moved_check():
    lock.check_moved(0.45, 0.55, 1.2)
    lock.check_moved(0.65, 0.55, 1.2)
    with pytest.raises(MeasurementError, match="did not move"):
        lock.check_moved(0.535, 0.55, 1.2)
    with pytest.raises(MeasurementError, match="did not move"):
        lock.check_moved(0.565, 0.55, 1.2)
    with pytest.raises(MeasurementError, match="rail"):
        lock.check_moved(0.015, 0.55, 1.2)
    with pytest.raises(MeasurementError, match="rail"):
        lock.check_moved(1.19, 0.55, 1.32 - 0.12)


def test_frequency_from_a_start():
    edges = np.arange(20) * 2e-6 + 1e-7
    frequency, start, end = lock.frequency_from(edges, 10e-6)
    assert frequency == pytest.approx(500e3)
    assert start == pytest.approx(10.1e-6)
    assert end == pytest.approx(16.1e-6)
    with pytest.raises(MeasurementError):
        lock.frequency_from(edges, 35e-6)


def test_lock_error_is_relative_to_the_final_frequency():
    assert lock.error_pct(505.0, 500.0) == pytest.approx(1.0)
    assert lock.error_pct(495.0, 500.0) == pytest.approx(1.0)
    assert lock.error_pct(500.0, 250.0) == pytest.approx(100.0)
    with pytest.raises(MeasurementError):
        lock.error_pct(500.0, 0.0)


def test_known_release_run():
    # 500 kHz from 2 to 40 us, reset ends at 2.95 us with vint at 0.56 V, vctrl at 0.45 V
    figures, final = lock.release_figures(CASES.parent / "lock" / "moved.txt", CASES.parent / "lock" / "moved.info",
                                          TRIM_LIMIT, measure_after=30e-6, windows_after=4e-6)
    assert final == pytest.approx(500e3)
    assert figures["f_150us_khz"] == pytest.approx(500.0)
    assert figures["err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["preset_v"] == pytest.approx(0.56)
    assert figures["release_us"] == pytest.approx(1.95)
    assert figures["vctrl_150us"] == pytest.approx(0.45, abs=1e-4)
    assert figures["vcm_excursion_mv"] == pytest.approx(5.0, abs=0.1)


def test_release_held_at_its_preset_fails():
    with pytest.raises(MeasurementError, match="did not move"):
        lock.release_figures(CASES.parent / "lock" / "held.txt", CASES.parent / "lock" / "held.info",
                             TRIM_LIMIT, measure_after=30e-6, windows_after=4e-6)


def test_release_run_cut_short_fails(tmp_path):
    info = (CASES.parent / "lock" / "moved.info").read_text().replace("tstop 4e-05", "tstop 5e-05")
    (tmp_path / "long.info").write_text(info)
    with pytest.raises(MeasurementError, match="stopped"):
        lock.release_figures(CASES.parent / "lock" / "moved.txt", tmp_path / "long.info", TRIM_LIMIT)


def test_test_mode_case_starts_from_its_operating_point():
    release = Path("benches/release.sp").read_text()
    body = lock.from_operating_point(release)
    assert ".tran 5n {tstop}\n" in body and " uic" not in body
    with pytest.raises(MeasurementError, match="ending in uic"):
        lock.from_operating_point(body)
    with pytest.raises(MeasurementError, match="one .tran line"):
        lock.from_operating_point(release + "\n.tran 5n 1u uic\n")


def test_test_mode_case_judges_movement_from_vtest():
    moved = (CASES.parent / "lock" / "moved.txt", CASES.parent / "lock" / "moved.info", TRIM_LIMIT)
    # vctrl ends at 0.45 V: 0.6 V is far from it, 0.46 V is not, whatever the preset
    figures, _ = lock.release_figures(*moved, measure_after=30e-6, windows_after=4e-6, held=0.6)
    assert figures["preset_v"] == pytest.approx(0.56)
    with pytest.raises(MeasurementError, match="within 20 mV of vtest 0.4600 V"):
        lock.release_figures(*moved, measure_after=30e-6, windows_after=4e-6, held=0.46)
    # the en case still judges movement from the preset
    held = (CASES.parent / "lock" / "held.txt", CASES.parent / "lock" / "held.info", TRIM_LIMIT)
    with pytest.raises(MeasurementError, match="did not move"):
        lock.release_figures(*held, measure_after=30e-6, windows_after=4e-6)


def test_vtest_is_read_from_the_release_deck():
    release = Path("benches/release.sp").read_text()
    assert lock.test_voltage(release) == pytest.approx(0.6)
    with pytest.raises(MeasurementError, match="vvt"):
        lock.test_voltage(release.replace("vvt vt_src 0 0.6", "vvt vt_src 0 pwl(0 0.6)"))
    with pytest.raises(MeasurementError, match="vvt"):
        lock.test_voltage(release + "\nvvt vt_src 0 0.7\n")
