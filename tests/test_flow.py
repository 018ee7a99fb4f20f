import os

import pytest

from sinew import flow

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name, file):
    return flow.read_text(os.path.join(CASES, name, file))


def reports(name):
    return {corner: case(name, f"sta_{corner}.rpt") for corner in ("slow", "fast")}


def test_chain_ratios_and_period():
    chain = flow.chain_ratios(case("flow_good", "gate_chain.log"))
    assert chain["chain_ratio_cold"] == pytest.approx(1.90065, abs=1e-5)
    assert chain["chain_ratio_hot"] == pytest.approx(1.6922, abs=1e-4)
    assert chain["cold_delay_0v9_ns"] == pytest.approx(1.18658, abs=1e-5)
    ratio, period = flow.clock_period(chain["chain_ratio_cold"], chain["chain_ratio_hot"])
    assert ratio == pytest.approx(1.90065, abs=1e-5)
    assert period == pytest.approx(10.5227, abs=1e-4)


@pytest.mark.parametrize("cold, hot", [(1.9, 1.7), (1.7, 1.9)])
def test_period_takes_the_larger_ratio(cold, hot):
    ratio, period = flow.clock_period(cold, hot)
    assert ratio == 1.9
    assert period == pytest.approx(20.0 / 1.9, abs=1e-4)


def test_slacks_of_one_corner():
    setup, hold = flow.worst_slacks(case("flow_good", "sta_slow.rpt"))
    assert setup == pytest.approx(3.7757, abs=1e-4)
    assert hold == pytest.approx(0.2998, abs=1e-4)


def test_negative_slack_keeps_its_sign():
    setup, hold = flow.worst_slacks(case("flow_dirty", "sta_slow.rpt"))
    assert setup == pytest.approx(-0.4210, abs=1e-4)
    assert hold == pytest.approx(0.2998, abs=1e-4)


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_both_corners_in_either_order(first, second):
    texts = reports("flow_good")
    swapped = {"slow": texts[first], "fast": texts[second]}
    result = flow.corner_slacks(swapped)
    assert result["setup_slack_ns"] == pytest.approx(3.7757, abs=1e-4)
    assert result["hold_slack_ns"] == pytest.approx(0.0951, abs=1e-4)


def test_worst_slacks_come_from_different_corners():
    result = flow.corner_slacks(reports("flow_dirty"))
    assert result["setup_slack_ns"] == pytest.approx(-0.4210, abs=1e-4)
    assert result["hold_slack_ns"] == pytest.approx(-0.0375, abs=1e-4)
    assert result["setup_slack_fast_ns"] == pytest.approx(4.6509, abs=1e-4)


def test_clean_route():
    result = flow.route_violations(case("flow_good", "5_2_route.log"))
    assert result == {"drc_violations": 0, "antenna_nets": 0, "antenna_pins": 0, "violations": 0}


def test_route_counts_the_last_iteration_and_the_final_antenna_check():
    result = flow.route_violations(case("flow_dirty", "5_2_route.log"))
    assert result["drc_violations"] == 2
    assert result["antenna_nets"] == 1
    assert result["antenna_pins"] == 2
    assert result["violations"] == 3


def test_every_figure_from_a_good_run():
    result = flow.figures(case("flow_good", "gate_chain.log"), case("flow_good", "5_2_route.log"),
                          reports("flow_good"))
    assert result["period_ns"] == pytest.approx(10.5227, abs=1e-4)
    assert result["chain_ratio"] == pytest.approx(1.90065, abs=1e-5)
    assert result["setup_slack_ns"] == pytest.approx(3.7757, abs=1e-4)
    assert result["hold_slack_ns"] == pytest.approx(0.0951, abs=1e-4)
    assert result["violations"] == 0


@pytest.mark.parametrize("name", ["flow_garbled", "flow_chain_error"])
def test_broken_chain_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.chain_ratios(case(name, "gate_chain.log"))


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_garbled_timing_report_fails(corner):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(case("flow_garbled", f"sta_{corner}.rpt"))


def test_route_log_without_the_antenna_check_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_garbled", "5_2_route.log"))


def test_empty_route_log_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("")


def test_missing_report_fails():
    with pytest.raises(flow.FlowError):
        case("flow_good", "sta_typical.rpt")
