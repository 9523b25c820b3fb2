from pathlib import Path

import pytest

from wienfll.deck import run_and_keep, run_ngspice
from wienfll.errors import MeasurementError

CASES = Path("tests/cases/decks")


def test_known_answer(tmp_path):
    figures = run_ngspice(tmp_path, "op", (CASES / "divider_op.sp").read_text(), ["x", "i_ma"])
    assert figures["x"] == pytest.approx(2.0)
    assert figures["i_ma"] == pytest.approx(1.0)


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(MeasurementError):
        run_ngspice(tmp_path, "garbled", (CASES / "garbled.sp").read_text(), ["x"])


def test_figure_not_printed_fails(tmp_path):
    with pytest.raises(MeasurementError):
        run_ngspice(tmp_path, "op", (CASES / "divider_op.sp").read_text(), ["y"])


def test_warning_that_drops_an_initial_condition_fails(tmp_path):
    with pytest.raises(MeasurementError, match="non-existent"):
        run_ngspice(tmp_path, "bad_ic", (CASES / "bad_ic.sp").read_text(), ["x"])


def test_written_files_are_kept_under_the_run_name(tmp_path):
    text = (CASES / "writes_run.sp").read_text()
    txt, info = run_and_keep(tmp_path, "enable", text, "release_run")
    assert txt == tmp_path / "enable.txt" and info == tmp_path / "enable.info"
    assert info.read_text().split() == ["period", "1e-6"]
    assert not (tmp_path / "release_run.txt").exists()


def test_a_run_that_writes_nothing_fails(tmp_path):
    with pytest.raises(MeasurementError, match="wrote no loop_run1.txt"):
        run_and_keep(tmp_path, "loop_15", (CASES / "divider_op.sp").read_text(), "loop_run1")


def test_lost_measure_fails_with_ngspice_own_line(tmp_path):
    with pytest.raises(MeasurementError, match=r"ngspice in lost: Error: measure +t_cross"):
        run_ngspice(tmp_path, "lost", (CASES / "lost_measure.sp").read_text(), ["x"])
