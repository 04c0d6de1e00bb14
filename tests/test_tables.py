import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from saldiv import tables  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("values", [[1.2, 2.8, 0.4], [2.8, 0.4, 1.2]])
def test_worst_of_a_maximum_is_the_largest(values):
    assert tables.worst({"max": 3}, values) == 2.8


@pytest.mark.parametrize("values", [[454.0, 509.0], [509.0, 454.0]])
def test_worst_of_a_minimum_is_the_smallest(values):
    assert tables.worst({"min": 200}, values) == 454.0


@pytest.mark.parametrize("values", [[50.2, 49.1], [49.1, 50.2]])
def test_worst_of_a_window_is_furthest_from_its_middle(values):
    assert tables.worst({"min": 47, "max": 53}, values) == 49.1


def test_values_keep_corners_drives_and_samples_apart():
    values = tables.read_values(CASES / "tables_values.csv")
    assert values[("phase_error_mismatch", "tt", "")] == [1.2, 2.8, 0.4]
    assert values[("band", "tt", "fin=4800000000.0")] == [2.0001]
    assert values[("phase_error", "ss_1v62_85", "")] == [0.15]
    assert values[("phase_error_mismatch_300mv", "tt", "ten=2e-09 tstop=1.8e-08 vin=0.3")] == [3.37, 0.5]


def test_table_has_a_cell_per_corner():
    rows = {"phase_error_mismatch": {"name": "phase_error_mismatch", "figure": "divide.phase_error_deg", "max": 3,
                                     "unit": "deg"}}
    text = tables.table(rows, tables.read_values(CASES / "tables_values.csv"))
    assert "| phase_error_mismatch |  | <= 3 | 2.8 |  |  |  | deg | extracted |" in text


def test_sweep_settings_read_in_their_units():
    assert tables.at_text("ten=2e-09 tstop=1.8e-08 vin=0.3") == "EN at 2 ns, run 18 ns, 300 mVpp"
    assert tables.at_text("fin=4880000000.0") == "4.88 GHz"


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_values(CASES / "tables_bad_where.csv")
    with pytest.raises(tables.TableError):
        tables.read_values(CASES / "garbled.txt")
    with pytest.raises(tables.TableError):
        tables.read_values(tmp_path / "absent.csv")


# MISMATCH SAMPLES

def test_samples_keep_their_numbers():
    samples = tables.read_samples(CASES / "tables_values.csv")
    assert samples[("phase_error_mismatch", "tt", "")] == [(1, 1.2), (2, 2.8), (3, 0.4)]
    assert ("phase_error", "tt", "") not in samples


@pytest.mark.parametrize("pairs", [[(1, 1.2), (2, 2.8), (3, 0.4)], [(3, 0.4), (2, 2.8), (1, 1.2)]])
def test_summary_gives_the_worst_sample_and_the_rms(pairs):
    summary = tables.sample_summary({("phase_error_mismatch", "tt", ""): pairs})
    item = summary[("phase_error_mismatch", "tt", "")]
    assert (item["count"], item["worst_sample"], item["worst"]) == (3, 2, 2.8)
    # sqrt((1.44 + 7.84 + 0.16) / 3)
    assert item["rms"] == pytest.approx(1.7739, abs=1e-4)


def test_samples_table_prints_each_sampled_row(capsys):
    assert tables.main([str(CASES / "tables_values.csv"), "--samples"]) == 0
    text = capsys.readouterr().out
    assert "| phase_error_mismatch |  | tt | 3 | 2.8 | 2 | 1.77 |" in text
    assert "| phase_error_mismatch_300mv | EN at 2 ns, run 18 ns, 300 mVpp | tt | 2 | 3.37 | 1 | 2.41 |" in text


@pytest.mark.parametrize("name", ["tables_sample_twice.csv", "tables_no_samples.csv", "tables_bad_where.csv",
                                  "garbled.txt", "absent.csv"])
def test_bad_samples_fail(name):
    assert tables.main([str(CASES / name), "--samples"]) == 1


def test_free_run_is_marked_as_transistors():
    rows = {"free_run": {"name": "free_run", "figure": "model_fit.free_run_ghz", "min": 2.75, "unit": "GHz"},
            "model_sensitivity": {"name": "model_sensitivity", "figure": "model_fit.vin_mvpp_model", "max": 300}}
    text = tables.table(rows, {("free_run", "tt", ""): [2.97], ("model_sensitivity", "tt", ""): [24.4]})
    assert "| free_run |  | >= 2.75 | 2.97 |  |  |  | GHz | extracted |" in text
    assert text.rstrip().endswith("| model |")


# SPECIFICATION SUMMARY

SUMMARY_ROWS = {
    "phase_error_mismatch": {"name": "phase_error_mismatch", "figure": "divide.phase_error_deg", "max": 3,
                             "unit": "deg", "about": "worst of 20 samples"},
    "duty_i": {"name": "duty_i", "figure": "divide.duty_i_pct", "min": 47, "max": 53, "unit": "%"},
    "band": {"name": "band", "figure": "band.ratio", "min": 1.999, "max": 2.001},
    "phase_error": {"name": "phase_error", "figure": "divide.phase_error_deg", "max": 0.1, "unit": "deg",
                    "stretch": True},
}


def test_summary_gives_the_worst_and_where_it_lies():
    lines = tables.spec_summary(SUMMARY_ROWS, CASES / "tables_values.csv").splitlines()
    assert lines[2] == "| worst of 20 samples | <= 3 deg | 2.8 | tt, sample 2 | met | extracted |"
    assert lines[3] == "| duty_i | 47 to 53 % | 49.1 | ff_1v98_m40 | met | extracted |"
    assert lines[4].startswith("| band | 1.999 to 2.001 | 1.9998 | tt, 4.96 GHz | met |")
    assert lines[5] == "| phase_error | <= 0.1 deg | 0.15 | ss_1v62_85 | missed, stretch | extracted |"


def test_summary_fails_on_a_row_with_no_value():
    rows = dict(SUMMARY_ROWS, settle={"name": "settle", "figure": "divide.settle_ns", "max": 20})
    with pytest.raises(tables.TableError):
        tables.spec_summary(rows, CASES / "tables_values.csv")


def test_summary_reads_only_the_configuration_itself(tmp_path):
    (tmp_path / "inner.toml").write_text('[[spec]]\nname = "inner"\nfigure = "divide.ratio"\nmax = 1\n')
    (tmp_path / "outer.toml").write_text(f'include = "{tmp_path / "inner.toml"}"\n[[spec]]\nname = "outer"\n'
                                         'figure = "divide.ratio"\nmax = 2\n')
    assert list(tables.own_rows(tmp_path / "outer.toml")) == ["outer"]
    with pytest.raises(tables.TableError):
        tables.own_rows(tmp_path / "absent.toml")


def test_a_figure_at_the_search_floor_reads_as_a_bound():
    row = {"name": "sensitivity", "figure": "sensitivity.vin_mvpp", "max": 300}
    assert tables.value_text(row, 40.0) == "<= 40 (floor)"
    assert tables.value_text(row, 40.0, long=True) == "40 or less (the search's floor)"
    assert tables.value_text(row, 48.8) == "48.8"
    other = {"name": "model_sensitivity", "figure": "model.vin_mvpp_model", "max": 300}
    assert tables.value_text(other, 40.0) == "40"
