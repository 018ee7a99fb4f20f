import os

import pytest

from sinew import macro

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run(case):
    waves = macro.read_waves(os.path.join(CASES, case, "macro_waves.txt"))
    return macro.analyse(waves, "macro", 0.9)


def test_clean_run_reads_every_word_at_the_set_access():
    result = run("macro_good")
    assert result["reads_correct"] == 32
    assert result["access_ns"] == pytest.approx(3.0, abs=0.02)
    assert result["ready_cycles"] == 7
    assert result["cal_first_pass"] == 2
    assert result["cal_code"] == 3
    assert result["cal_ok"] == 1


@pytest.mark.parametrize("case", ["macro_slow_bit_low", "macro_slow_bit_high"])
def test_slowest_bit_sets_access_whichever_it_is(case):
    assert run(case)["access_ns"] == pytest.approx(4.5, abs=0.02)


def test_one_wrong_bit_loses_one_read():
    assert run("macro_wrong_read")["reads_correct"] == 31


def test_failed_calibration_counts_no_read():
    result = run("macro_cal_fail")
    assert result["cal_fail"] == 1
    assert result["reads_seen"] == 32
    assert result["reads_correct"] == 0
    assert result["ready_cycles"] == 12


def test_code_without_guard_step_counts_no_read():
    result = run("macro_no_guard")
    assert result["cal_first_pass"] == 2
    assert result["cal_code"] == 2
    assert result["reads_correct"] == 0


@pytest.mark.parametrize("case", ["macro_garbled", "macro_missing"])
def test_broken_input_fails(case, capsys):
    assert macro.main(["macro", "macro", os.path.join(CASES, case), "0.9"]) == 1
    assert "reads_correct" not in capsys.readouterr().out
