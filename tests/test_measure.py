from pathlib import Path

import numpy as np
import pytest

from saldiv import measure
from saldiv.measure import MeasureError, Waveforms

CASES = Path(__file__).parent / "cases"
FIN = 4.96e9
PERIOD = 2 / FIN                 # output period, 403 ps
STEP = 1e-12


def square(time, period, delay=0.0, duty=0.5, rise=20e-12):
    """A differential square wave of +-1 V with linear edges, high first from delay on."""
    phase = np.mod(time - delay, period) / period
    high = duty
    edge = rise / period
    value = np.where(phase < high, 1.0, -1.0)
    up = phase < edge / 2
    value = np.where(up, phase / (edge / 2), value)
    down = np.abs(phase - high) < edge / 2
    value = np.where(down, -(phase - high) / (edge / 2), value)
    tail = phase > 1 - edge / 2
    return np.where(tail, (phase - 1) / (edge / 2), value)


def waves(stop=12e-9, delay_q=PERIOD / 4, duty_i=0.5, duty_q=0.5, period_i=PERIOD, period_q=PERIOD,
          supply=0.005, start=0.0):
    time = np.arange(0, stop, STEP)
    lo_i = square(time, period_i, 0.3e-9, duty_i)
    lo_q = square(time, period_q, 0.3e-9 + delay_q, duty_q)
    quiet = time < start
    lo_i = np.where(quiet, -1.0, lo_i)
    lo_q = np.where(quiet, -1.0, lo_q)
    return Waveforms(time, lo_i, lo_q, np.full_like(time, supply))


# CROSSINGS

def test_crossings_interpolate_and_keep_the_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([-1.0, 3.0, 1.0, -1.0])
    assert measure.crossings(time, value, "rise") == pytest.approx([0.25])
    assert measure.crossings(time, value, "fall") == pytest.approx([2.5])


def test_crossings_reject_an_unknown_edge():
    with pytest.raises(ValueError):
        measure.crossings(np.arange(3.0), np.arange(3.0), "both")


# RATIO

def test_ratio_of_a_divide_by_two():
    assert measure.ratio(waves(), FIN) == pytest.approx(2.0, abs=1e-3)


def test_ratio_catches_a_divide_by_four():
    slow = waves(stop=20e-9, period_i=2 * PERIOD, period_q=2 * PERIOD, delay_q=PERIOD / 2)
    assert measure.ratio(slow, FIN) == pytest.approx(4.0, abs=2e-3)


@pytest.mark.parametrize("periods", [(PERIOD, 2 * PERIOD), (2 * PERIOD, PERIOD)])
def test_ratio_fails_when_i_and_q_differ_in_either_order(periods):
    with pytest.raises(MeasureError):
        measure.ratio(waves(stop=20e-9, period_i=periods[0], period_q=periods[1]), FIN)


def test_ratio_fails_on_a_stuck_output():
    stuck = waves()
    stuck.lo_i[:] = 0.4
    with pytest.raises(MeasureError):
        measure.ratio(stuck, FIN)


# PHASE

def test_phase_of_quadrature_is_ninety():
    assert measure.iq_phase_deg(waves()) == pytest.approx(90.0, abs=0.2)
    assert measure.phase_error_deg(waves()) < 0.2


def test_phase_error_of_a_late_q():
    late = waves(delay_q=PERIOD / 4 + 5e-12)
    assert measure.phase_error_deg(late) == pytest.approx(360 * 5e-12 / PERIOD, abs=0.2)


def test_phase_error_of_an_early_q_has_the_same_size():
    early = waves(delay_q=PERIOD / 4 - 5e-12)
    assert measure.iq_phase_deg(early) == pytest.approx(90 - 360 * 5e-12 / PERIOD, abs=0.2)
    assert measure.phase_error_deg(early) == pytest.approx(360 * 5e-12 / PERIOD, abs=0.2)


def test_swapped_i_and_q_is_a_large_error():
    swapped = waves()
    swapped.lo_i, swapped.lo_q = swapped.lo_q, swapped.lo_i
    assert measure.iq_phase_deg(swapped) == pytest.approx(270.0, abs=0.5)
    assert measure.phase_error_deg(swapped) == pytest.approx(180.0, abs=0.5)


def test_phase_ignores_a_duty_error_about_the_pulse_centre():
    narrow = waves(duty_q=0.46, delay_q=PERIOD / 4 + 0.02 * PERIOD)
    assert measure.phase_error_deg(narrow) < 0.2


def test_phase_moves_with_one_late_edge():
    late_fall = waves(duty_q=0.54)
    assert measure.iq_phase_deg(late_fall) == pytest.approx(90 + 360 * 0.02, abs=0.3)


def test_phase_fails_when_q_never_moves():
    flat = waves()
    flat.lo_q[:] = -1.0
    with pytest.raises(MeasureError):
        measure.phase_error_deg(flat)


# DUTY

def test_duty_known_answer_and_inverted_signal():
    run = waves(duty_i=0.45)
    assert measure.duty_pct(run.time, run.lo_i) == pytest.approx(45.0, abs=0.3)
    assert measure.duty_pct(run.time, -run.lo_i) == pytest.approx(55.0, abs=0.3)


def test_duty_fails_on_a_stuck_output():
    time = np.arange(0, 5e-9, STEP)
    with pytest.raises(MeasureError):
        measure.duty_pct(time, np.full_like(time, -0.2))


# SUPPLY

def test_supply_current_in_milliamps():
    assert measure.mean_supply_ma(waves(supply=0.0093)) == pytest.approx(9.3, rel=1e-6)


# SETTLE

def test_settle_from_enable_to_lock():
    late = waves(stop=20e-9, start=9e-9)
    settle = measure.settle_ns(late, FIN, enable_at=5e-9)
    first_rise = 0.3e-9 + PERIOD * np.ceil((9e-9 - 0.3e-9) / PERIOD)
    assert settle == pytest.approx((first_rise - 5e-9) * 1e9, abs=0.05)


def test_settle_fails_when_the_lock_is_too_short():
    with pytest.raises(MeasureError):
        measure.settle_ns(waves(stop=12e-9, start=10.5e-9), FIN, enable_at=5e-9)


def test_settle_fails_with_swapped_outputs():
    swapped = waves(stop=20e-9)
    swapped.lo_i, swapped.lo_q = swapped.lo_q, swapped.lo_i
    with pytest.raises(MeasureError):
        measure.settle_ns(swapped, FIN, enable_at=5e-9)


def test_settle_fails_at_the_wrong_ratio():
    slow = waves(stop=30e-9, period_i=2 * PERIOD, period_q=2 * PERIOD, delay_q=PERIOD / 2)
    with pytest.raises(MeasureError):
        measure.settle_ns(slow, FIN, enable_at=5e-9)


# FILES

def write(path, run):
    table = np.column_stack([run.time, run.lo_i, run.lo_q, run.supply])
    np.savetxt(path, table, header="time lo_i lo_q supply", comments="")


def test_command_prints_every_figure(tmp_path, capsys):
    write(tmp_path / "lo.txt", waves(stop=20e-9, start=6e-9, supply=0.004))
    (tmp_path / "stimulus.txt").write_text(f"{FIN} 5e-9\n")
    assert measure.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"ratio", "settle_ns", "phase_error_deg", "duty_i_pct", "duty_q_pct", "idd_ma"}
    assert float(printed["ratio"]) == pytest.approx(2.0, abs=1e-3)
    assert float(printed["idd_ma"]) == pytest.approx(4.0, rel=1e-3)
    assert 1.0 < float(printed["settle_ns"]) < 1.5


def test_command_takes_the_frequency_from_the_bench(tmp_path, capsys):
    write(tmp_path / "lo.txt", waves(stop=20e-9))
    (tmp_path / "stimulus.txt").write_text(f"{FIN / 2} 5e-9\n")
    assert measure.main([str(tmp_path), "--only", "ratio"]) == 0
    assert capsys.readouterr().out.strip() == "ratio = 1"


def test_command_reads_the_signoff_folder(tmp_path, capsys, monkeypatch):
    write(tmp_path / "lo.txt", waves(stop=20e-9))
    (tmp_path / "stimulus.txt").write_text(f"{FIN} 5e-9\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["--only", "ratio"]) == 0
    monkeypatch.delenv("SIGNOFF_DIR")
    assert measure.main(["--only", "ratio"]) == 1


@pytest.mark.parametrize("text", ["", "4.96e9\n", "4.96e9 five\n", "-4.96e9 5e-9\n"])
def test_command_fails_on_a_bad_stimulus(tmp_path, text):
    write(tmp_path / "lo.txt", waves(stop=20e-9))
    (tmp_path / "stimulus.txt").write_text(text)
    assert measure.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("name", ["garbled.txt", "three_columns.txt", "empty.txt", "not_finite.txt",
                                  "time_backwards.txt", "missing.txt"])
def test_bad_files_fail(name, tmp_path):
    with pytest.raises(MeasureError):
        measure.read(CASES / name)
    if (CASES / name).exists():
        (tmp_path / "lo.txt").write_text((CASES / name).read_text())
    (tmp_path / "stimulus.txt").write_text(f"{FIN} 5e-9\n")
    assert measure.main([str(tmp_path)]) == 1
