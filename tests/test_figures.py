import pytest

from wienfll.figures import parse_figures
from wienfll.errors import MeasurementError

LOG = """Circuit: loop
Doing analysis at TEMP = 27.000000
tperiod = 1.987650e-06
power_uw = 4.213e+01
"""


def test_reads_named_figures():
    figures = parse_figures(LOG, ["tperiod", "power_uw"])
    assert figures["tperiod"] == pytest.approx(1.98765e-6)
    assert figures["power_uw"] == pytest.approx(42.13)


def test_missing_figure_fails():
    with pytest.raises(MeasurementError):
        parse_figures(LOG, ["tperiod", "vcm_v"])


def test_failed_meas_fails():
    with pytest.raises(MeasurementError):
        parse_figures("tperiod = failed\n", ["tperiod"])
    with pytest.raises(MeasurementError):
        parse_figures("tperiod = 2e-6 at 3e-5\n", ["tperiod"])
    with pytest.raises(MeasurementError):
        parse_figures("tperiod = \n", ["tperiod"])


def test_meas_echo_is_passed_over_for_the_print():
    text = "vctrl_mean = 6.000922e-01 from= 1.7e-06 to= 3.3e-06\nvctrl_mean = 6.000922e-01\n"
    assert parse_figures(text, ["vctrl_mean"])["vctrl_mean"] == pytest.approx(0.6000922)
    with pytest.raises(MeasurementError):
        parse_figures("tperiod = nan\n", ["tperiod"])


def test_last_print_wins():
    figures = parse_figures("tperiod = 1e-6\ntperiod = 2e-6\n", ["tperiod"])
    assert figures["tperiod"] == 2e-6
