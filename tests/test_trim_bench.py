import importlib.util

import pytest

spec = importlib.util.spec_from_file_location("trim_bench", "benches/trim.py")
trim_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_bench)


def test_labels():
    assert trim_bench.label(-40.0) == "m40"
    assert trim_bench.label(42.5) == "42p5"
    assert trim_bench.label(-12.5) == "m12p5"
    assert trim_bench.label(125.0) == "125"


def test_control_is_extrapolated_from_the_nearest_runs():
    # control falls 2 mV/K: from 15 and 42.5 C, -12.5 C starts at 0.655 V
    done = {15.0: 0.60, 42.5: 0.545}
    assert trim_bench.control_estimate(done, -12.5) == pytest.approx(0.655)
    assert trim_bench.control_estimate(done, 70.0) == pytest.approx(0.49)
    assert trim_bench.control_estimate({15.0: 0.6}, 42.5) == pytest.approx(0.6)
    with pytest.raises(trim_bench.MeasurementError):
        trim_bench.control_estimate({}, 42.5)


def test_three_runs_give_a_quadratic():
    # v = 0.6 - 2e-3 (T - 15) + 1e-5 (T - 15)^2, exact through any three points
    law = lambda t: 0.6 - 2e-3 * (t - 15) + 1e-5 * (t - 15) ** 2
    done = {t: law(t) for t in (15.0, 42.5, -12.5, 70.0)}
    assert trim_bench.control_estimate(done, -40.0) == pytest.approx(law(-40.0))
    assert trim_bench.control_estimate(done, 97.5) == pytest.approx(law(97.5))


def test_start_is_the_copy_moved_onto_the_estimate():
    info = {key: 0.1 * number for number, (_, key) in enumerate(trim_bench.STATE, start=1)}
    info.update(end_vctrl=0.5, period=2e-6)
    body = "\n".join(f".param {parameter} = 0" for parameter, _ in trim_bench.STATE)
    body += "\n.param tcoarse = 20u\n.param stages = 1\n"
    deck = trim_bench.start_from(body, info, 0.52)
    assert ".param vint0 = 0.12" in deck
    assert ".param ha0 = 0.22" in deck
    assert ".param sum0 = 0.4" in deck
    assert ".param n30 = 1.4" in deck
    assert ".param tcoarse = 1e-05" in deck
    assert ".param stages = 3" in deck


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(trim_bench.MeasurementError):
        trim_bench.main()
