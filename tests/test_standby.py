import os

import pytest

from sinew import standby
from sinew.waves import read_waves

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run(case):
    return standby.analyse(read_waves(os.path.join(CASES, case, "standby_waves.txt")), 0.9)


def test_flat_leakage_per_bit_after_the_spike():
    result = run("standby_good")
    assert result["array_na_per_bit"] == pytest.approx(1.0, rel=0.01)
    assert result["bits_ok"] == 256


def test_flipped_cell_is_counted():
    result = run("standby_flipped")
    assert result["array_na_per_bit"] == pytest.approx(1.5, rel=0.01)
    assert result["bits_ok"] == 255


@pytest.mark.parametrize("case", ["standby_garbled", "no_such_case"])
def test_broken_input_fails(case, capsys):
    assert standby.main(["standby", os.path.join(CASES, case), "0.9"]) == 1
    assert "array_na_per_bit" not in capsys.readouterr().out
