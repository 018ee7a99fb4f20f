import os
import sys

import pytest

from sinew import logic, reset

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def output(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_clean_run_gives_its_figures():
    text = output("logic_output_good.txt")
    assert logic.read_figure(text, "failures") == 0
    assert logic.read_figure(text, "ready_cycles_max") == 9


def test_failed_checks_are_counted():
    text = output("logic_output_failing.txt")
    assert logic.read_figure(text, "failures") == 7
    assert logic.read_figure(text, "ready_cycles_max") == 6


def test_reset_output_gives_its_figures():
    text = output("logic_reset_output_good.txt")
    assert logic.read_figure(text, "unknown_outputs") == 0
    assert logic.read_figure(text, "reset_edges") == 1
    assert logic.read_figure(text, "ready_cycles") == 9


@pytest.mark.parametrize("case", ["logic_output_garbled.txt", "logic_output_missing.txt"])
def test_broken_failures_line_fails(case):
    with pytest.raises(logic.BenchError):
        logic.read_figure(output(case), "failures")


def test_repeated_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.read_figure("failures = 0\nfailures = 3\n", "failures")


def test_nonzero_exit_fails_even_with_a_count(tmp_path):
    command = [sys.executable, "-c", "print('failures = 0'); raise SystemExit(3)"]
    with pytest.raises(logic.BenchError, match="exited with 3"):
        logic.simulate(command, str(tmp_path / "run.log"))


def test_missing_parameter_set_fails_before_compiling(tmp_path, capsys):
    with pytest.raises(logic.BenchError, match="no such parameter set"):
        logic.run(str(tmp_path / "run"), case_folder=str(tmp_path))
    with pytest.raises(logic.BenchError, match="no such parameter set"):
        reset.run(str(tmp_path / "run"), case_folder=str(tmp_path))
    assert "compiling" not in capsys.readouterr().out


def test_garbled_parameter_set_stops_the_model(tmp_path, monkeypatch):
    with open(os.path.join(CASES, "logic_first_pass_3.params")) as handle:
        text = handle.read().replace("t0_ns 1.30", "t0_ns 1.3O")
    (tmp_path / "logic_first_pass_3.params").write_text(text)
    monkeypatch.chdir(ROOT)
    with pytest.raises(logic.BenchError, match="exited with"):
        logic.run(str(tmp_path / "run"), case_folder=str(tmp_path), cases=[("logic_first_pass_3", 3)])
