import importlib.util
import os

spec = importlib.util.spec_from_file_location("cpu_table", "tools/cpu_table.py")
cpu_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_table)


def make_run(folder, bench, run, name, seconds, text="f_drive_khz = 487.3\n"):
    path = folder / bench / run
    path.mkdir(parents=True)
    command = path / (name + ".log.cmd")
    log = path / (name + ".log")
    command.write_text("ngspice -b run.sp\n")
    log.write_text(text)
    os.utime(command, (1000.0, 1000.0))
    os.utime(log, (1000.0 + seconds, 1000.0 + seconds))


def test_times_of_deck_and_command_runs(tmp_path):
    make_run(tmp_path, "loop", "typ", "run", 510.0)
    make_run(tmp_path, "trim", "slow_sample_2", "command", 180.0, text="")
    times = cpu_table.run_times(tmp_path)
    assert times[("loop", "typ")] == (510.0, True)
    assert times[("trim", "slow_sample_2")] == (180.0, False)


def test_no_runs_fails(tmp_path, capsys):
    assert cpu_table.main(str(tmp_path)) == 1


def test_post_scripts_are_not_runs_and_the_total_adds_up(tmp_path, capsys):
    make_run(tmp_path, "loop", "typ", "run", 600.0)
    post = tmp_path / "loop" / "typ" / "post.log.cmd"
    post.write_text("python3 benches/settled.py loop\n")
    make_run(tmp_path, "supply", "fast", "run", 300.0)
    times = cpu_table.run_times(tmp_path)
    assert set(times) == {("loop", "typ"), ("supply", "fast")}
    assert cpu_table.total_minutes(times) == 15.0
    assert cpu_table.main(str(tmp_path)) == 0
    assert "| total | 2 runs | 15.0 CPU minutes | |" in capsys.readouterr().out

