"""Simulation time tests"""
import pytest

from tekwake import cputime


def write_log(path, *lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\nNote: No compatibility mode selected!\n\nCircuit: * bench\n" + "\n".join(lines) + "\n")


# Elapsed time counts where printed
def test_sum_of_runs(tmp_path):
    write_log(tmp_path / "dac/spec/step/tt/run.log", "Total analysis time (seconds) = 50",
              "Total elapsed time (seconds) = 60.5", "Total iterations = 4000")
    write_log(tmp_path / "dac/spec/step/ss_cold/run.log", "Total analysis time (seconds) = 100",
              "Total elapsed time (seconds) = 119.5", "Total iterations = 7000")
    write_log(tmp_path / "dac/spec/static/tt/cells.log", "Total analysis time (seconds) = 30",
              "Total iterations = 450")
    (tmp_path / "dac/spec/static/tt/command.log").write_text("static: running cells.sp\n")
    totals, missing, by_bench = cputime.summary(tmp_path)
    assert totals["elapsed"] == [180.0, 2]
    assert totals["analysis"] == [30.0, 1]
    assert not missing
    assert by_bench == {"dac/spec/step": [180.0, 11000, 2], "dac/spec/static": [30.0, 450, 1]}


def test_last_value_of_a_log_counts(tmp_path):
    write_log(tmp_path / "run.log", "Total elapsed time (seconds) = 10",
              "Total elapsed time (seconds) = 25", "Total iterations = 300",
              "Total iterations = 1200")
    assert cputime.seconds(tmp_path / "run.log") == (25.0, "elapsed")
    assert cputime.iterations(tmp_path / "run.log") == 1200


# A reset loads the circuit again and starts a new count
def test_counts_of_each_loaded_circuit_add(tmp_path):
    write_log(tmp_path / "run.log", "Total iterations = 300", "Total iterations = 2800",
              "Circuit: * bench", "Total iterations = 900", "Total iterations = 12100",
              "Total elapsed time (seconds) = 25")
    assert cputime.iterations(tmp_path / "run.log") == 14900


def test_circuit_without_its_count_fails(tmp_path):
    write_log(tmp_path / "run.log", "Total iterations = 2800", "Circuit: * bench",
              "Total elapsed time (seconds) = 25")
    with pytest.raises(cputime.CpuTimeError, match="circuit 2"):
        cputime.iterations(tmp_path / "run.log")


# A run without its time or its count fails
def test_log_without_rusage_fails(tmp_path, capsys):
    write_log(tmp_path / "dac/spec/wake/tt/run.log", "Total iterations = 5")
    write_log(tmp_path / "dac/spec/step/tt/run.log", "Total elapsed time (seconds) = 3",
              "Total iterations = 5")
    assert cputime.main([str(tmp_path)]) == 1
    assert "print no rusage time" in capsys.readouterr().err


def test_log_without_iterations_fails(tmp_path, capsys):
    write_log(tmp_path / "dac/spec/step/tt/run.log", "Total elapsed time (seconds) = 3")
    assert cputime.main([str(tmp_path)]) == 1
    assert "no iteration count" in capsys.readouterr().err


def test_garbled_iteration_count_fails(tmp_path):
    write_log(tmp_path / "run.log", "Total elapsed time (seconds) = 3", "Total iterations = many")
    with pytest.raises(cputime.CpuTimeError, match="no iteration count"):
        cputime.iterations(tmp_path / "run.log")


def test_no_logs_fail(tmp_path):
    (tmp_path / "other.log").write_text("nothing from ngspice\n")
    with pytest.raises(cputime.CpuTimeError, match="no ngspice log"):
        cputime.summary(tmp_path)
    with pytest.raises(cputime.CpuTimeError, match="missing"):
        cputime.summary(tmp_path / "absent")


def test_report_in_minutes_and_iterations(tmp_path, capsys):
    write_log(tmp_path / "dac/spec/step/tt/run.log", "Total elapsed time (seconds) = 120",
              "Total iterations = 12000")
    write_log(tmp_path / "dac/spec/wake/tt/run.log", "Total elapsed time (seconds) = 60",
              "Total iterations = 3000")
    assert cputime.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "2 ngspice runs, 3.0 core-minutes" in out
    assert "dac/spec/step: 1 runs, 12000 iterations, 2.00 core-minutes" in out
    assert "15000 Newton iterations" in out
    assert "12.00 ms an iteration" in out
    assert "over the budget" not in out


def test_over_budget_is_reported(tmp_path, capsys):
    write_log(tmp_path / "dac/spec/agree/tt/run.log", "Total elapsed time (seconds) = 6000",
              "Total iterations = 600000")
    assert cputime.main([str(tmp_path)]) == 0
    assert "over the budget by 100000 iterations" in capsys.readouterr().out
