from pathlib import Path

import numpy as np
import pytest

from saldiv import pushing
from saldiv.measure import MeasureError

CASES = Path(__file__).parent / "cases"
FIN = 4.96e9
INPUT = 1 / FIN                  # input period, 201.6 ps
STEP = 1e-12


def lo(time, delay, frequency=FIN / 2):
    """A differential LO that rises at delay and every output period after it."""
    return np.tanh(8 * np.sin(2 * np.pi * frequency * (time - delay)))


def write_run(folder, delay_first, delay_second, first=1.8, second=1.85, frequency_second=FIN / 2,
              stop=8e-9):
    time = np.arange(0, stop, STEP)
    vco = 0.3 * np.sin(2 * np.pi * FIN * time)
    table = np.column_stack([time, vco, lo(time, delay_first), lo(time, delay_second, frequency_second)])
    np.savetxt(folder / "pushing.txt", table, header="time vco lo_i_a lo_i_b", comments="")
    (folder / "supplies.txt").write_text(f"{FIN} {first} {second}\n")
    return folder


# EDGE DELAY

def test_edge_delay_is_folded_into_one_input_period():
    time = np.arange(0, 8e-9, STEP)
    vco = np.sin(2 * np.pi * FIN * time)
    assert pushing.edge_delay(time, vco, lo(time, 60e-12), FIN) == pytest.approx(60e-12, abs=0.1e-12)
    assert pushing.edge_delay(time, vco, lo(time, 60e-12 + 3 * INPUT), FIN) == pytest.approx(60e-12, abs=0.1e-12)


def test_edge_delay_counts_from_the_rising_vco_crossing():
    # a VCO of the opposite sign rises half an input period later, so the delay shrinks by that much
    time = np.arange(0, 8e-9, STEP)
    vco = -np.sin(2 * np.pi * FIN * time)
    assert pushing.edge_delay(time, vco, lo(time, 160e-12), FIN) == pytest.approx(160e-12 - INPUT / 2, abs=0.1e-12)


def test_edge_delay_fails_on_a_free_running_output():
    time = np.arange(0, 8e-9, STEP)
    vco = np.sin(2 * np.pi * FIN * time)
    with pytest.raises(MeasureError, match="not half"):
        pushing.edge_delay(time, vco, lo(time, 60e-12, FIN / 2 * 1.003), FIN)


def test_edge_delay_fails_without_enough_cycles():
    time = np.arange(0, 2e-9, STEP)
    vco = np.sin(2 * np.pi * FIN * time)
    with pytest.raises(MeasureError, match="fewer"):
        pushing.edge_delay(time, vco, lo(time, 60e-12), FIN)


# PUSHING

def test_known_shift(tmp_path):
    write_run(tmp_path, 60e-12, 65e-12)
    result = pushing.figures(tmp_path)
    assert result["pushing_ps_v"] == pytest.approx(100.0, abs=1.0)
    assert result["pushing_mag_ps_v"] == pytest.approx(100.0, abs=1.0)
    assert result["delay_ps"] == pytest.approx(60.0, abs=0.1)


def test_earlier_edge_reads_negative(tmp_path):
    write_run(tmp_path, 60e-12, 55e-12)
    result = pushing.figures(tmp_path)
    assert result["pushing_ps_v"] == pytest.approx(-100.0, abs=1.0)
    assert result["pushing_mag_ps_v"] == pytest.approx(100.0, abs=1.0)


def test_step_down_in_supply_swaps_the_sign(tmp_path):
    write_run(tmp_path, 60e-12, 65e-12, first=1.98, second=1.93)
    assert pushing.figures(tmp_path)["pushing_ps_v"] == pytest.approx(-100.0, abs=1.0)


def test_one_whole_input_period_reads_zero(tmp_path):
    write_run(tmp_path, 60e-12, 60e-12 + INPUT)
    assert pushing.figures(tmp_path)["pushing_ps_v"] == pytest.approx(0.0, abs=0.5)


def test_shift_across_the_fold(tmp_path):
    # 198 ps against 2 ps is a shift of 5.6 ps across the input period's end, not -196 ps
    write_run(tmp_path, 198e-12, 2e-12)
    assert pushing.figures(tmp_path)["pushing_ps_v"] == pytest.approx(1e12 * (2e-12 + INPUT - 198e-12) / 0.05,
                                                                      abs=1.0)


def test_sideband_of_the_budget():
    # 100 ps/V at a 2.48 GHz LO and 1 mV of ripple
    assert pushing.sideband_dbc(100.0, FIN) == pytest.approx(-62.2, abs=0.1)
    assert pushing.sideband_dbc(-100.0, FIN) == pytest.approx(-62.2, abs=0.1)


def test_main_prints_the_figures(tmp_path, capsys):
    write_run(tmp_path, 60e-12, 65e-12)
    assert pushing.main([str(tmp_path)]) == 0
    assert "pushing_mag_ps_v = " in capsys.readouterr().out


# BAD INPUT

def test_unlocked_second_divider_fails(tmp_path):
    write_run(tmp_path, 60e-12, 65e-12, frequency_second=FIN / 2 * 1.003)
    assert pushing.main([str(tmp_path)]) == 1


def test_garbled_waveforms_fail(tmp_path):
    write_run(tmp_path, 60e-12, 65e-12)
    (tmp_path / "pushing.txt").write_text((CASES / "garbled.txt").read_text())
    with pytest.raises(MeasureError):
        pushing.figures(tmp_path)


def test_missing_waveforms_fail(tmp_path):
    (tmp_path / "supplies.txt").write_text(f"{FIN} 1.8 1.85\n")
    assert pushing.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("text", ["", "4.96e9 1.8", "4.96e9 1.8 1.8", "4.96e9 1.8 x", "0 1.8 1.85"])
def test_bad_supplies_fail(tmp_path, text):
    write_run(tmp_path, 60e-12, 65e-12)
    (tmp_path / "supplies.txt").write_text(text)
    with pytest.raises(MeasureError):
        pushing.figures(tmp_path)


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pushing.main([]) == 1
