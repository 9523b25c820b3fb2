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


def test_first_run_uses_the_deck_start():
    assert trim_bench.start_voltage({}, 15.0) is None


def test_start_is_extrapolated_from_the_nearest_runs():
    # control falls 2 mV/K: from 15 and 42.5 C, -12.5 C starts at 0.655 V
    done = {15.0: 0.60, 42.5: 0.545}
    assert trim_bench.start_voltage(done, -12.5) == pytest.approx(0.655)
    assert trim_bench.start_voltage(done, 70.0) == pytest.approx(0.49)
    assert trim_bench.start_voltage({15.0: 0.6}, 42.5) == pytest.approx(0.6)


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(trim_bench.MeasurementError):
        trim_bench.main()


lock_spec = importlib.util.spec_from_file_location("lock_bench", "benches/lock.py")
lock_bench = importlib.util.module_from_spec(lock_spec)
lock_spec.loader.exec_module(lock_bench)


def test_lock_error_is_relative_to_the_final_frequency():
    assert lock_bench.error_pct(505.0, 500.0) == pytest.approx(1.0)
    assert lock_bench.error_pct(495.0, 500.0) == pytest.approx(1.0)
    assert lock_bench.error_pct(500.0, 250.0) == pytest.approx(100.0)
    with pytest.raises(lock_bench.MeasurementError):
        lock_bench.error_pct(500.0, 0.0)
