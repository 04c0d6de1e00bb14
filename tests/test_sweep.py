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
    sweep.write_csv(tmp_path / "sweep.csv", points, ["signoff", "sim"])
    lines = (tmp_path / "sweep.csv").read_text().splitlines()
    assert lines[3] == sweep.HEADER
    assert lines[4] == "tt,3.00,70.00,80.00,75.00,met"
    assert lines[5] == "ss_1v62_85,6.00,169.00,,1200.00,no division at 1200 mVpp"


def test_run_folders_follow_signoff_names():
    assert sweep.folder_name("tt", 3.25e9) == "tt_fin_3250000000.0"
