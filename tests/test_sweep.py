import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from saldiv import sweep  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_point_takes_the_lowest_dividing_and_the_highest_failing_below_it():
    model, lowest, failing, status = sweep.read_point(CASES / "sweep_met.log")
    assert model == pytest.approx(6.213)
    assert lowest == pytest.approx(11.70)
    assert failing == pytest.approx(11.04)
    assert status == "met"


def test_point_without_division_keeps_the_model():
    model, lowest, failing, status = sweep.read_point(CASES / "sweep_no_division.log")
    assert model == pytest.approx(420.5)
    assert lowest is None
    assert failing == pytest.approx(1200.0)
    assert status == "no division at 1200 mVpp"


def test_point_that_crashed_is_a_failure_with_what_it_saw():
    model, lowest, failing, status = sweep.read_point(CASES / "sweep_crashed.log")
    assert lowest == pytest.approx(20.10)
    assert failing is None
    assert status == "simulation failed"


def test_garbled_or_missing_log_fails(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.read_point(CASES / "sweep_garbled.log")
    with pytest.raises(sweep.SweepError):
        sweep.read_point(tmp_path / "absent.log")


def test_csv_keeps_every_point(tmp_path):
    points = [("tt", 3e9, (70.0, 80.0, 75.0, "met")), ("ss_1v62_85", 6e9, (169.0, None, 1200.0, "no division at 1200 mVpp"))]
    sweep.write_csv(tmp_path / "sweep.csv", points, [["signoff", "sim"]])
    lines = (tmp_path / "sweep.csv").read_text().splitlines()
    assert lines[4] == sweep.HEADER
    assert lines[5] == "tt,3.00,70.00,80.00,75.00,met"
    assert lines[6] == "ss_1v62_85,6.00,169.00,,1200.00,no division at 1200 mVpp"


def test_run_folders_follow_signoff_names():
    assert sweep.folder_name("tt", 3.25e9) == "tt_fin_3250000000.0"


# 300 MVPP POINTS ABOVE 6 GHZ

def check(tmp_path, text):
    (tmp_path / "post.log").write_text(text)
    return sweep.read_check(tmp_path)


def test_check_point_with_a_ratio_divides(tmp_path):
    assert check(tmp_path, "ratio = 2.0002\n") == (None, 300.0, None, sweep.DIVIDES_AT_CHECK)


def test_check_point_refused_as_unlocked_fails_to_divide(tmp_path):
    text = "measure: the output cycle from 12.48 ns spans 2.90 input periods, not 2\n"
    assert check(tmp_path, text) == (None, None, 300.0, sweep.FAILS_AT_CHECK)


def test_check_point_without_a_figure_is_a_failed_simulation(tmp_path):
    assert sweep.read_check(tmp_path)[3] == sweep.FAILED
    assert check(tmp_path, "Traceback (most recent call last):\n")[3] == sweep.FAILED
    assert check(tmp_path, "ratio = lots\n")[3] == sweep.FAILED
    assert check(tmp_path, "ratio = 2.0\nratio = 2.0\n")[3] == sweep.FAILED
    assert check(tmp_path, "")[3] == sweep.FAILED


def point(corner, ghz, lowest, status):
    return corner, ghz * 1e9, (None, lowest, None, status)


@pytest.mark.parametrize("order", [1, -1])
def test_top_frequency_stops_at_the_first_failure_in_either_order(order):
    points = [point("tt", 5.75, 80.0, sweep.MET), point("tt", 6.0, 290.0, sweep.MET),
              point("tt", 6.25, 300.0, sweep.DIVIDES_AT_CHECK), point("tt", 6.5, None, sweep.FAILS_AT_CHECK),
              point("tt", 6.75, 300.0, sweep.DIVIDES_AT_CHECK), point("ss_1v62_85", 5.75, 260.0, sweep.MET),
              point("ss_1v62_85", 6.0, 310.0, sweep.MET)][::order]
    assert sweep.top_frequency(points, "tt") == (6.25e9, False)
    assert sweep.top_frequency(points, "ss_1v62_85") == (5.75e9, False)


def test_top_frequency_at_the_top_of_the_sweep():
    points = [point("tt", 7.75, 300.0, sweep.DIVIDES_AT_CHECK), point("tt", 8.0, 300.0, sweep.DIVIDES_AT_CHECK)]
    assert sweep.top_frequency(points, "tt") == (8e9, True)


def test_top_frequency_none_when_the_lowest_point_fails():
    points = [point("tt", 3.0, None, sweep.FAILED), point("tt", 3.25, 80.0, sweep.MET)]
    assert sweep.top_frequency(points, "tt") == (None, False)
    assert "does not divide" in sweep.top_text("tt", None, False)
