import os

import numpy as np
import pytest

from sinew import model_bench
from sinew.waves import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read_case(case, name):
    with open(os.path.join(CASES, case, name)) as handle:
        return handle.read()


# straight-line fit of the delay line

def test_fit_returns_intercept_and_step():
    t0, step = model_bench.line_fit([0.9 + 0.2 * code for code in range(8)])
    assert t0 == pytest.approx(0.9)
    assert step == pytest.approx(0.2)


def test_fit_keeps_the_sign_of_a_falling_line():
    t0, step = model_bench.line_fit([2.3 - 0.15 * code for code in range(8)])
    assert t0 == pytest.approx(2.3)
    assert step == pytest.approx(-0.15)


@pytest.mark.parametrize("delays", [[0.9, float("nan"), 1.3], [0.9]])
def test_fit_refuses_a_missing_delay(delays):
    with pytest.raises(MeasurementError):
        model_bench.line_fit(delays)


# capacitance from a constant-current ramp

def test_ramp_gives_charge_over_swing():
    capacitance = model_bench.ramp_capacitance(10e-6, 2.0e-9, 2.5e-9, 0.88, 0.63)
    assert capacitance == pytest.approx(20e-15)


@pytest.mark.parametrize("args", [(10e-6, 2.5e-9, 2.0e-9, 0.88, 0.63),
                                  (10e-6, 2.0e-9, 2.5e-9, 0.63, 0.88),
                                  (-10e-6, 2.0e-9, 2.5e-9, 0.88, 0.63)])
def test_ramp_refuses_a_swapped_edge_or_sign(args):
    with pytest.raises(MeasurementError):
        model_bench.ramp_capacitance(*args)


# agreement in percent

@pytest.mark.parametrize("model, transistors", [(4.6, 4.0), (3.4, 4.0)])
def test_percent_error_is_symmetric(model, transistors):
    assert model_bench.percent_error(model, transistors) == pytest.approx(15.0)


def test_percent_error_needs_a_positive_reference():
    with pytest.raises(MeasurementError):
        model_bench.percent_error(1.0, 0.0)


# bisection of the enable delay

def edge_at(threshold):
    calls = []

    def trial(delay):
        calls.append(delay)
        return delay >= threshold, {"delay": delay}
    return trial, calls


def test_bisection_closes_on_the_edge():
    trial, calls = edge_at(1.234e-9)
    failing, passing = model_bench.bisect(trial, 0.5e-9, 2.5e-9, 5e-12)
    assert failing["delay"] < 1.234e-9 <= passing["delay"]
    assert passing["delay"] - failing["delay"] <= 5e-12
    assert len(calls) < 20


@pytest.mark.parametrize("low, high", [(1.3e-9, 2.5e-9), (0.5e-9, 1.2e-9)])
def test_bisection_stops_when_the_bracket_does_not_hold(low, high):
    trial, _ = edge_at(1.234e-9)
    with pytest.raises(MeasurementError, match="bracket"):
        model_bench.bisect(trial, low, high, 5e-12)


# parsing ngspice and vvp output

def test_ngspice_measures_are_read():
    figures = model_bench.parse_figures(read_case("model_wordline_log", "wordline.log"))
    t_wl, t_out = model_bench.require(figures, ["t_wl", "t_out"], "wordline")
    assert t_wl == pytest.approx(5.844379e-10)
    assert t_out == pytest.approx(1.5124e-9)


def test_failed_ngspice_measure_is_missing():
    figures = model_bench.parse_figures(read_case("model_wordline_log_failed", "wordline.log"))
    with pytest.raises(MeasurementError, match="t_out"):
        model_bench.require(figures, ["t_wl", "t_out"], "wordline")


def test_model_figures_are_read():
    figures = model_bench.model_figures(read_case("model_model_run", "model_run.log"), "case")
    assert figures["model_code"] == 2
    assert figures["model_first_pass"] == 1
    assert figures["access_model_ns"] == pytest.approx(3.352)
    assert figures["model_ratio"] == pytest.approx(2.6347)


@pytest.mark.parametrize("case", ["model_model_run_missing", "model_model_run_garbled"])
def test_model_output_with_a_missing_figure_fails(case):
    with pytest.raises(MeasurementError):
        model_bench.model_figures(read_case(case, "model_run.log"), case)


def test_model_fatal_fails():
    output = read_case("model_model_run", "model_run.log") + "FATAL: model: no +params=FILE given\n"
    with pytest.raises(MeasurementError):
        model_bench.model_figures(output, "case")


# read path waves

def read_path_waves(mid_access=2.5e-9, kept_access=3.0e-9, first_pass=3, dout_rises=True):
    """Waves of the read-path deck with known access times and calibration."""
    supply = 0.9
    time = np.arange(0, 479e-9, 0.05e-9)
    edges = np.arange(20e-9, 479e-9, 20e-9)

    def level(start, stop):
        return np.where((time >= start) & (time < stop), supply, 0.0)

    clk = sum(level(edge, edge + 10e-9) for edge in edges)
    rst_n = level(30e-9, 175e-9) + level(190e-9, 1)
    ready = level(80.1e-9, 175e-9) + level(edges[3 + 9 + first_pass] + 0.1e-9, 1)
    codes = np.zeros((3, time.size))
    rrd = np.zeros(time.size)
    rq = np.zeros(time.size)
    for code in range(first_pass + 1):
        issue = 260e-9 + 20e-9 * code
        window = (time >= issue + 0.1e-9) & (time < issue + 20.1e-9)
        rrd[window] = supply
        for bit in range(3):
            codes[bit][window] = supply * (code >> bit & 1)
        if code == first_pass:
            rq[time >= issue + 20e-9 + 5e-9] = supply
    kept = first_pass + 1
    for bit in range(3):
        codes[bit][(time >= 80.1e-9) & (time < 180.1e-9)] = supply * (4 >> bit & 1)
        codes[bit][time >= 260e-9 + 20e-9 * kept + 0.1e-9] = supply * (kept >> bit & 1)
    dout = np.zeros(time.size)
    if dout_rises:
        dout += level(160e-9 + mid_access, 440e-9 + 1.0e-9)
        dout += level(460e-9 + kept_access, 1)
    waves = {"time": time, "v(clk)": clk, "v(rst_n)": rst_n, "v(ready)": ready, "v(cal_fail)": 0 * time,
             "v(rrd)": rrd, "v(rq)": rq, "v(dout0)": dout}
    for bit in range(3):
        waves[f"v(code{bit})"] = codes[bit]
    return waves, supply


def test_read_path_gives_both_access_times_and_codes():
    result = model_bench.analyse_read_path(*read_path_waves())
    assert result["access_mid_ns"] == pytest.approx(2.5, abs=0.06)
    assert result["access_ns"] == pytest.approx(3.0, abs=0.06)
    assert result["cal_first_pass"] == 3
    assert result["cal_code"] == 4
    assert result["reads_correct"] == 4


def test_read_path_orders_the_two_reads():
    result = model_bench.analyse_read_path(*read_path_waves(mid_access=4.0e-9, kept_access=2.0e-9, first_pass=1))
    assert result["access_mid_ns"] == pytest.approx(4.0, abs=0.06)
    assert result["access_ns"] == pytest.approx(2.0, abs=0.06)
    assert result["cal_first_pass"] == 1
    assert result["cal_code"] == 2


def test_read_path_without_a_dout_edge_fails():
    with pytest.raises(MeasurementError, match="DOUT0"):
        model_bench.analyse_read_path(*read_path_waves(dout_rises=False))


# start of a bitline's steady ramp

def ramp_waves(kick=0.0, rate=1e9, start=1.3e-9, edges=1):
    time = np.linspace(0, 4e-9, 4001)
    wordline = np.where(time > 1.0e-9, 0.9, 0.0) if edges == 1 else np.where(
        (time > 1.0e-9) & (time < 2.0e-9) | (time > 3.0e-9), 0.9, 0.0)
    bump = kick * np.clip(1 - np.abs(time - 1.15e-9) / 0.15e-9, 0, None)
    bitline = 1.0 + bump - rate * np.clip(time - start, 0, None)
    return time, wordline, bitline


def test_ramp_start_finds_where_the_line_meets_the_peak():
    time, wordline, bitline = ramp_waves()
    # the wordline's mid-point lies half a sample after 1.0 ns
    assert model_bench.ramp_start(time, wordline, bitline, 0.5) == pytest.approx(0.2995, abs=2e-3)


def test_ramp_start_moves_with_a_later_ramp_and_ignores_the_slope():
    time, wordline, bitline = ramp_waves(rate=0.5e9, start=1.6e-9)
    assert model_bench.ramp_start(time, wordline, bitline, 0.5) == pytest.approx(0.5995, abs=2e-3)


def test_ramp_start_runs_from_a_kicked_peak():
    time, wordline, bitline = ramp_waves(kick=0.01)
    # a 10 mV kick moves the peak up, so the ramp meets it 10 ps earlier
    assert model_bench.ramp_start(time, wordline, bitline, 0.5) == pytest.approx(0.2895, abs=2e-3)


def test_ramp_start_refuses_a_bitline_that_stays_up_or_two_edges():
    time, wordline, bitline = ramp_waves()
    with pytest.raises(MeasurementError):
        model_bench.ramp_start(time, wordline, np.full_like(time, 1.0), 0.5)
    with pytest.raises(MeasurementError):
        model_bench.ramp_start(time, wordline, bitline, 1.2)
    time, wordline, bitline = ramp_waves(edges=2)
    with pytest.raises(MeasurementError):
        model_bench.ramp_start(time, wordline, bitline, 0.5)


# read current over a discharge

def current_waves(settle=0.0):
    time = np.linspace(0, 8e-9, 8001)
    wordline = np.where(time > 2.0e-9, 0.9, 0.0)
    # the held source sinks the cell's current as a negative branch current
    drawn = 20e-6 * np.clip((time - 2.0e-9) / settle, 0, 1) if settle else np.where(time > 2.0e-9, 20e-6, 0.0)
    return time, wordline, -drawn


def test_window_current_is_the_mean_drawn_current():
    time, wordline, current = current_waves(settle=1e-9)
    # 0 to 1 ns after the edge the current ramps from 0 to 20 uA, so its mean is 10 uA
    assert model_bench.window_current(time, wordline, current, 0.0, 1.0) == pytest.approx(10e-6, rel=1e-2)
    assert model_bench.window_current(time, wordline, current, 1.0, 2.0) == pytest.approx(20e-6, rel=1e-3)


def test_window_current_refuses_a_wrong_sign_or_a_window_outside_the_run():
    time, wordline, current = current_waves()
    with pytest.raises(MeasurementError):
        model_bench.window_current(time, wordline, -current, 0.5, 1.0)
    with pytest.raises(MeasurementError):
        model_bench.window_current(time, wordline, current, 1.0, 0.5)
    with pytest.raises(MeasurementError):
        model_bench.window_current(time, wordline, current, 1.0, 9.0)


def test_discharge_current_agrees_with_its_own_window():
    port = current_waves(settle=1e-9)
    # 10 fC at 20 uA settled takes 0.5 ns; over a ramping current the discharge is longer
    current = model_bench.discharge_current(port, 0.0, 10e-15, 20e-6)
    fall = 10e-15 / current * 1e9
    assert model_bench.window_current(*port, 0.0, fall) == pytest.approx(current, rel=1e-3)
    # the charge of a current ramping to 20 uA over 1 ns reaches 10 fC after 1 ns, a mean of 10 uA
    assert current == pytest.approx(10e-6, rel=1e-3)
    assert model_bench.discharge_current(current_waves(), 0.5, 10e-15, 20e-6) == pytest.approx(20e-6, rel=1e-3)


def test_spice_ns_writes_nanoseconds():
    assert model_bench.spice_ns(4e-9) == "4.0000n"
    assert model_bench.spice_ns(3.9e-9) == "3.9000n"
    assert model_bench.spice_ns(1.23456e-9) == "1.2346n"
