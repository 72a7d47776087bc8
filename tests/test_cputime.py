"""Simulation time tests"""
import pytest

from tekwake import cputime


def write_log(path, *lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\nNote: No compatibility mode selected!\n\nCircuit: * bench\n" + "\n".join(lines) + "\n")


# Elapsed time counts where printed
def test_sum_of_runs(tmp_path):
    write_log(tmp_path / "dac/spec/step/tt/run.log", "Total analysis time (seconds) = 50",
              "Total elapsed time (seconds) = 60.5")
    write_log(tmp_path / "dac/spec/step/ss_cold/run.log", "Total analysis time (seconds) = 100",
              "Total elapsed time (seconds) = 119.5")
    write_log(tmp_path / "dac/spec/static/tt/cells.log", "Total analysis time (seconds) = 30")
    (tmp_path / "dac/spec/static/tt/command.log").write_text("static: running cells.sp\n")
    totals, missing, by_bench = cputime.summary(tmp_path)
    assert totals["elapsed"] == [180.0, 2]
    assert totals["analysis"] == [30.0, 1]
    assert not missing
    assert by_bench == {"dac/spec/step": 180.0, "dac/spec/static": 30.0}


def test_last_value_of_a_log_counts(tmp_path):
    write_log(tmp_path / "run.log", "Total elapsed time (seconds) = 10",
              "Total elapsed time (seconds) = 25")
    assert cputime.seconds(tmp_path / "run.log") == (25.0, "elapsed")


# A run without its time fails
def test_log_without_rusage_fails(tmp_path, capsys):
    write_log(tmp_path / "dac/spec/wake/tt/run.log", "Total iterations = 5")
    write_log(tmp_path / "dac/spec/step/tt/run.log", "Total elapsed time (seconds) = 3")
    assert cputime.main([str(tmp_path)]) == 1
    assert "print no rusage time" in capsys.readouterr().err


def test_no_logs_fail(tmp_path):
    (tmp_path / "other.log").write_text("nothing from ngspice\n")
    with pytest.raises(cputime.CpuTimeError, match="no ngspice log"):
        cputime.summary(tmp_path)
    with pytest.raises(cputime.CpuTimeError, match="missing"):
        cputime.summary(tmp_path / "absent")


def test_report_in_minutes(tmp_path, capsys):
    write_log(tmp_path / "dac/spec/step/tt/run.log", "Total elapsed time (seconds) = 120")
    assert cputime.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "1 ngspice runs, 2.0 core-minutes" in out
