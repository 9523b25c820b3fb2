from pathlib import Path

import pytest

from wienfll.deck import run_ngspice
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
