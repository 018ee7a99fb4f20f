import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import make_datasheet  # noqa: E402
from sinew.waves import MeasurementError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def test_figures_take_the_number_and_its_last_value():
    figures = make_datasheet.read_figures(os.path.join(CASES, "datasheet_good", "run.log"))
    assert figures["t0"] == pytest.approx(1.295775e-9)
    assert figures["access_ns"] == 3.5
    assert "rising" not in figures


def test_table_rows_keep_worst_and_where():
    table = make_datasheet.read_table(os.path.join(CASES, "datasheet_good", "table.md"))
    assert table["Read access"]["Worst"] == "6.043"
    assert table["Hold static noise margin"]["Where"] == "ff_hot va=0.9 sample 13"
    assert table["Model agreement"]["Worst"] == ""


def test_garbled_or_missing_table_fails():
    with pytest.raises(MeasurementError):
        make_datasheet.read_table(os.path.join(CASES, "datasheet_garbled", "table.md"))
    with pytest.raises(MeasurementError):
        make_datasheet.read_table(os.path.join(CASES, "datasheet_missing", "table.md"))


def test_margin_sign_follows_the_limit_side():
    assert make_datasheet.margin({"max": 8}, 6.043) == pytest.approx(1.957)
    assert make_datasheet.margin({"max": 5}, 6.043) == pytest.approx(-1.043)
    assert make_datasheet.margin({"min": 120}, 307.88) == pytest.approx(187.88)
    assert make_datasheet.margin({"min": 4, "max": 4}, 5) == pytest.approx(-1)
    assert make_datasheet.margin({"min": 4, "max": 4}, 3) == pytest.approx(-1)


def test_point_folder_of_a_sample():
    folder = make_datasheet.point_folder("spec/hold_snm", "ff_hot va=0.9 sample 13")
    assert folder == os.path.join("spec/hold_snm", "ff_hot_va_0.9_sample_13")


SAMPLE_ROWS = [{"name": "read_slack", "min": 0},
               {"name": "read_slack_mismatch", "min": 0, "samples": 3},
               {"name": "read_slack_spread", "min": 0, "samples": 3, "statistic": "3sigma"},
               {"name": "first_pass_mismatch", "max": 4, "samples": 3}]


def test_sample_statistics_move_toward_the_limit():
    values = make_datasheet.read_values(os.path.join(CASES, "datasheet_samples", "values.csv"))
    statistics = {(row["name"], point): (mean, sigma, edge)
                  for row, point, mean, sigma, edge in make_datasheet.sample_statistics(SAMPLE_ROWS, values)}
    assert set(statistics) == {("read_slack_mismatch", "ss_cold va=0.9"), ("read_slack_mismatch", "sf_cold va=0.9"),
                               ("first_pass_mismatch", "ss_cold va=0.9")}
    assert statistics[("read_slack_mismatch", "ss_cold va=0.9")] == pytest.approx((2.0, 1.0, -2.5))
    mean, sigma, edge = statistics[("read_slack_mismatch", "sf_cold va=0.9")]
    assert mean == pytest.approx(0.6) and sigma == pytest.approx(0.1 * 3 ** 0.5)
    assert edge == pytest.approx(0.6 - 4.5 * sigma)
    assert statistics[("first_pass_mismatch", "ss_cold va=0.9")] == pytest.approx((3.0, 1.0, 7.5))


def test_sample_statistics_need_every_sample():
    values = make_datasheet.read_values(os.path.join(CASES, "datasheet_samples", "values.csv"))
    with pytest.raises(MeasurementError):
        make_datasheet.sample_statistics([{"name": "read_slack_mismatch", "min": 0, "samples": 30}], values)
    with pytest.raises(MeasurementError):
        make_datasheet.sample_statistics([{"name": "wwl_margin", "min": 150, "samples": 3}], values)
    with pytest.raises(MeasurementError):
        make_datasheet.sample_statistics([{"name": "read_slack", "min": 0, "samples": 1}], values)


NOTE_ROWS = [{"name": "standby", "figure": "standby.array_na_per_bit", "max": 2, "unit": "nA",
              "about": "Standby current", "source": "extracted column"},
             {"name": "current", "figure": "active.supply_ua", "max": 120, "unit": "uA",
              "about": "Active current", "source": "extracted read path"},
             {"name": "low_va", "figure": "active.reads_correct", "min": 8,
              "about": "Reads at low Va", "source": "extracted read path"}]
NOTE_TABLE = {"Standby current": {"Worst": "1.5", "Where": "ff_hot", "Status": "met"},
              "Active current": {"Worst": "90", "Where": "tt", "Status": "met"},
              "Reads at low Va": {"Worst": "8", "Where": "tt", "Status": "met"}}


def test_row_notes_follow_their_own_figure():
    standby, current, low_va = make_datasheet.row_lines(NOTE_ROWS, NOTE_TABLE)[2:]
    assert standby.startswith("| Standby current. *Measured with the checkerboard")
    assert "cal_ctrl" not in standby
    assert current.startswith("| Active current. *Leaves out cal_ctrl's own current")
    assert "checkerboard" not in current
    # Another figure of the same bench gets no note
    assert low_va.startswith("| Reads at low Va | at least 8 | 8 |")
    # The note changes no figure
    assert current.endswith("| 90 | uA | tt | 30 | extracted read path | met |")


def test_row_missing_from_the_table_fails():
    with pytest.raises(MeasurementError):
        make_datasheet.row_lines(NOTE_ROWS, {"Standby current": NOTE_TABLE["Standby current"]})
