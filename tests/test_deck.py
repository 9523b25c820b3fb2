from pathlib import Path

import pytest

from wienfll.deck import expand, expand_file, set_param, set_temperature
from wienfll.errors import MeasurementError

CASES = Path("tests/cases/deck")


def test_includes_are_inlined_and_provided_cells_dropped():
    text = expand_file(CASES / "top.sp", ".", provided={"leaf"})
    assert ".subckt level" in text
    assert ".subckt leaf" not in text
    assert ".include" not in text


def test_cells_not_provided_are_kept():
    text = expand_file(CASES / "top.sp", ".", provided=set())
    assert text.count(".subckt leaf") == 2


def test_missing_include_fails():
    with pytest.raises(MeasurementError):
        expand(".include nothing_here.spice\n", CASES, ".", set())
    with pytest.raises(MeasurementError):
        expand_file(CASES / "absent.sp", ".", set())


def test_temperature_is_replaced_once():
    header = ".lib x mos_tt\n.temp 27\n.param vdd=1.2\n"
    assert ".temp -40" in set_temperature(header, -40.0)
    assert ".temp 27" not in set_temperature(header, -40.0)
    with pytest.raises(MeasurementError):
        set_temperature(".lib x mos_tt\n", 27.0)
    with pytest.raises(MeasurementError):
        set_temperature(".temp 27\n.temp 30\n", 27.0)


def test_param_is_replaced_and_must_exist():
    deck = ".param vstart = 0.55\n.param tstop = 52u\n"
    assert ".param vstart = 0.61" in set_param(deck, "vstart", 0.61)
    assert "tstop = 52u" in set_param(deck, "vstart", 0.61)
    with pytest.raises(MeasurementError):
        set_param(deck, "vhold", 0.5)


def test_kit_cells_copies_only_what_is_missing():
    from wienfll.deck import kit_cells
    text = "xb en en_src vio 0 sg13g2_buf_1\nxi a b vdd 0 sg13g2_inv_1\n"
    cells = kit_cells(text, provided={"sg13g2_inv_1"})
    assert ".subckt sg13g2_buf_1" in cells
    assert "sg13g2_inv_1 " not in cells.split("\n")[0]
    assert kit_cells("r1 a b 1k\n", provided=set()) == ""
    with pytest.raises(MeasurementError):
        kit_cells("xq a b sg13g2_nokit_9\n", provided=set())
