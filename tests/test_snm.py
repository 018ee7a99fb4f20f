import os

import numpy as np
import pytest

from sinew import snm

CASES = os.path.join(os.path.dirname(__file__), "cases")
SUPPLY = 0.9


def load(name):
    q_forced, qb_response = snm.read_sweep(os.path.join(CASES, name, "snm_force_q.txt"))
    qb_forced, q_response = snm.read_sweep(os.path.join(CASES, name, "snm_force_qb.txt"))
    return q_forced, qb_response, qb_forced, q_response


def test_symmetric_butterfly_gives_half_the_supply():
    upper, lower = snm.lobe_squares(*load("snm_symmetric"))
    assert upper == pytest.approx(0.45, abs=0.005)
    assert lower == pytest.approx(0.45, abs=0.005)


def test_skewed_lobes_take_the_smaller_in_both_orders():
    # Curve A trips at 0.5 V and curve B at 0.3 V: lobes of 0.5 V (Q low) and 0.3 V (Q high)
    upper, lower = snm.lobe_squares(*load("snm_skew_low"))
    assert upper == pytest.approx(0.5, abs=0.005)
    assert lower == pytest.approx(0.3, abs=0.005)
    assert snm.hold_snm(*load("snm_skew_low")) == pytest.approx(0.3, abs=0.005)

    # Swapped trips swap the lobes, and the margin is still the smaller one
    upper, lower = snm.lobe_squares(*load("snm_skew_high"))
    assert upper == pytest.approx(0.3, abs=0.005)
    assert lower == pytest.approx(0.5, abs=0.005)
    assert snm.hold_snm(*load("snm_skew_high")) == pytest.approx(0.3, abs=0.005)


def test_monostable_cell_has_no_margin():
    sweep = np.linspace(0, SUPPLY, 101)
    # Inverters with a gain of one half cross once only
    curve = SUPPLY / 2 - 0.5 * (sweep - SUPPLY / 2)
    assert snm.crossings(sweep, curve, sweep, curve) == 1
    assert snm.hold_snm(sweep, curve, sweep, curve) == 0.0
    assert snm.crossings(*load("snm_symmetric")) == 3


def test_main_prints_the_margin(capsys):
    assert snm.main(["snm", os.path.join(CASES, "snm_skew_high")]) == 0
    out = capsys.readouterr().out
    value = float(out.split("snm_mv =")[1].split()[0])
    assert value == pytest.approx(300.0, abs=5.0)


@pytest.mark.parametrize("case", ["snm_garbled", "snm_missing", "no_such_case"])
def test_broken_input_fails(case, capsys):
    assert snm.main(["snm", os.path.join(CASES, case)]) == 1
    assert "snm_mv" not in capsys.readouterr().out
