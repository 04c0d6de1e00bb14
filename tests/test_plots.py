import math
import shutil
from pathlib import Path

import pytest
from PIL import Image

from saldiv import plots

CASES = Path(__file__).parent / "cases"
VALUES = CASES / "plots_values.csv"
SWEEP = CASES / "plots_sweep.csv"
LO_RUN = CASES / "plots_lo_run"
NAMES = {"--values": "phase_mismatch.png", "--sweep": "sensitivity_sweep.png", "--lo-run": "lo_waveforms.png"}
RUNS = ["--run", "make test at 603c60e", "--sweep-run", "make sweep at f725cc4"]


def pngs(folder):
    return sorted(path.name for path in folder.glob("*.png")) if folder.exists() else []


# HAND-WRITTEN CASE

def test_hand_written_case_makes_every_plot(tmp_path):
    out = tmp_path / "doc"
    assert plots.main(["--values", str(VALUES), "--sweep", str(SWEEP), "--lo-run", str(LO_RUN),
                       "--out", str(out)] + RUNS) == 0
    assert pngs(out) == sorted(NAMES.values())
    for run, name in zip(("make test at 603c60e", "make sweep at f725cc4", "make test at 603c60e"), NAMES.values()):
        image = Image.open(out / name)
        assert image.size == (640, 400)
        assert (out / name).stat().st_size < 100_000
        assert image.info["Software"] == "saldiv/plots.py"
        assert run in image.info["Description"]
        assert str(CASES) not in image.info["Description"]


@pytest.mark.parametrize("option, source", [("--values", VALUES), ("--sweep", SWEEP), ("--lo-run", LO_RUN)])
def test_only_the_given_input_is_plotted(tmp_path, option, source):
    assert plots.main([option, str(source), "--out", str(tmp_path)] + RUNS) == 0
    assert pngs(tmp_path) == [NAMES[option]]


@pytest.mark.parametrize("option, source, runs", [
    ("--values", VALUES, []),
    ("--lo-run", LO_RUN, ["--sweep-run", "make sweep at f725cc4"]),
    ("--sweep", SWEEP, ["--run", "make test at 603c60e"]),
    ("--values", VALUES, ["--run", "build/signoff/saldiv"]),
    ("--values", VALUES, ["--run", "make test"]),
])
def test_a_plot_without_its_run_named_fails(tmp_path, option, source, runs):
    assert plots.main([option, str(source), "--out", str(tmp_path)] + runs) == 1
    assert pngs(tmp_path) == []


def test_no_input_fails(tmp_path):
    assert plots.main(["--out", str(tmp_path)] + RUNS) == 1
    assert pngs(tmp_path) == []


# WHAT THE PLOTS READ

def test_mismatch_samples_sigma_and_limit():
    data = plots.load_mismatch(VALUES, plots.spec_rows())
    samples, errors = data["series"]["phase_error_mismatch_300mv"]
    assert list(samples) == list(range(1, 21))
    assert errors[4] == pytest.approx(3.05)
    assert errors[19] == pytest.approx(0.76)
    assert data["series"]["phase_error_mismatch"][1][4] == pytest.approx(2.22)
    assert data["corner"] == "tt"
    assert data["sigma"] == pytest.approx(0.74)
    assert data["limit"] == pytest.approx(3.0)


def test_sweep_points_band_and_specification():
    data = plots.load_sweep(SWEEP, plots.spec_rows())
    assert len(data["points"]) == 28
    assert data["band_ghz"] == pytest.approx((4.80, 4.96))
    assert data["spec_mvpp"] == pytest.approx(300)
    last = [point for point in data["points"] if point["corner"] == "ss_1v62_85"][-1]
    assert last["fin_ghz"] == pytest.approx(6.0)
    assert last["transistor_fail_mvpp"] == pytest.approx(1200)
    assert last["status"] == "no division at 1200 mVpp"
    assert data["notes"][1] == "hand-written test case"
    above = [point for point in data["points"] if point["corner"] == "tt" and point["fin_ghz"] > 6.1]
    assert [point["status"] for point in above] == ["divides at 300 mVpp", "fails at 300 mVpp"]
    assert above[0]["transistor_mvpp"] == pytest.approx(300) and math.isnan(above[0]["model_mvpp"])
    assert above[1]["transistor_fail_mvpp"] == pytest.approx(300) and math.isnan(above[1]["transistor_mvpp"])


def test_sweep_keeps_a_failed_point_without_figures():
    points, _ = plots.read_sweep(CASES / "plots_sweep_failed_point.csv")
    assert [point["status"] for point in points] == ["met", "simulation failed"]
    assert points[0]["model_mvpp"] == pytest.approx(66.6)


def test_lo_run_keeps_the_last_two_output_periods():
    data = plots.load_lo_run(LO_RUN)
    assert data["time"][-1] == pytest.approx(2 * 2 / 4.96e9, rel=1e-6)
    assert data["vdd"] == pytest.approx(1.8)


# MISSING AND GARBLED INPUTS

@pytest.mark.parametrize("name", ["plots_values_header.csv", "plots_values_text.csv", "plots_values_gap.csv",
                                  "plots_values_twice.csv", "plots_values_short.csv", "plots_values_no_sigma.csv",
                                  "plots_values_fields.csv", "empty.txt", "missing.csv"])
def test_bad_values_fail(tmp_path, name):
    assert plots.main(["--values", str(CASES / name), "--out", str(tmp_path)] + RUNS) == 1
    assert pngs(tmp_path) == []


@pytest.mark.parametrize("name", ["plots_sweep_status.csv", "plots_sweep_text.csv", "plots_sweep_header.csv",
                                  "plots_sweep_empty.csv", "plots_sweep_twice.csv",
                                  "plots_sweep_met_without_drive.csv", "plots_sweep_met_without_model.csv",
                                  "empty.txt", "missing.csv"])
def test_bad_sweep_fails(tmp_path, name):
    assert plots.main(["--sweep", str(CASES / name), "--out", str(tmp_path)] + RUNS) == 1
    assert pngs(tmp_path) == []


def lo_copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(LO_RUN, folder)
    return folder


@pytest.mark.parametrize("missing", ["lines.txt", "vdd.txt", "stimulus.txt"])
def test_lo_run_without_a_file_fails(tmp_path, missing):
    folder = lo_copy(tmp_path)
    (folder / missing).unlink()
    assert plots.main(["--lo-run", str(folder), "--out", str(tmp_path / "doc")] + RUNS) == 1
    assert pngs(tmp_path / "doc") == []


@pytest.mark.parametrize("name", ["lines_garbled.txt", "lines_four_columns.txt", "empty.txt"])
def test_lo_run_with_garbled_lines_fails(tmp_path, name):
    folder = lo_copy(tmp_path)
    shutil.copy(CASES / name, folder / "lines.txt")
    assert plots.main(["--lo-run", str(folder), "--out", str(tmp_path / "doc")] + RUNS) == 1


def test_lo_run_that_is_missing_fails(tmp_path):
    assert plots.main(["--lo-run", str(tmp_path / "nowhere"), "--out", str(tmp_path / "doc")] + RUNS) == 1


def test_lo_run_that_does_not_switch_fails(tmp_path):
    folder = lo_copy(tmp_path)
    (folder / "vdd.txt").write_text("3.9\n")
    assert plots.main(["--lo-run", str(folder), "--out", str(tmp_path / "doc")] + RUNS) == 1


def test_one_bad_input_leaves_no_plots(tmp_path):
    assert plots.main(["--values", str(VALUES), "--sweep", str(CASES / "plots_sweep_text.csv"),
                       "--out", str(tmp_path)] + RUNS) == 1
    assert pngs(tmp_path) == []
