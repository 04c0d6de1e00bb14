from pathlib import Path

import numpy as np
import pytest

from saldiv import measure
from saldiv.measure import MeasureError, Waveforms

CASES = Path(__file__).parent / "cases"
FIN = 4.96e9
PERIOD = 2 / FIN                 # output period, 403 ps
STEP = 1e-12
VDD = 1.8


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


# LOCK

ENABLE = 2e-9


def run(offset=lambda time: 0.3 + 0 * time, q_extra=lambda time: 0 * time, stop=12e-9, fin=FIN, divide=2,
        start=2.5e-9):
    """I and Q as sines whose rising crossings lie at fin * t = divide * k + offset(t), Q a quarter cycle later.

    offset is in input periods and q_extra in output cycles. Both outputs sit at -1 before start.
    """
    time = np.arange(0, stop, STEP)
    cycles = (fin * time - offset(time)) / divide
    lo_i = np.sin(2 * np.pi * cycles)
    lo_q = np.sin(2 * np.pi * (cycles - 0.25 - q_extra(time)))
    quiet = time < start
    return Waveforms(time, np.where(quiet, -1.0, lo_i), np.where(quiet, -1.0, lo_q), np.full_like(time, 0.005))


def ripple(peak_to_peak, cycles=8, centre=0.3):
    """A ripple of peak_to_peak input periods on the folded phase, with a period of cycles output cycles."""
    return lambda time: centre + peak_to_peak / 2 * np.cos(np.pi * (FIN * time - centre) / cycles)


def edge_near(at, share=0.0):
    """The rising crossing of I nearest at, or the point share of an output cycle after it."""
    return (2 * np.round((FIN * at - 0.3) / 2) + 0.3) / FIN + share * PERIOD


def bump(size, at, width=40e-12):
    """One edge moved by size input periods, the rising crossing of I nearest at."""
    edge = edge_near(at)
    return lambda time: 0.3 + size * np.exp(-0.5 * ((time - edge) / width) ** 2)


def slip(step, at):
    """The output shifted by step input periods over 100 ps, just after the rising crossing of I nearest at."""
    begin = edge_near(at) + 20e-12
    return lambda time: 0.3 + step * np.clip((time - begin) / 100e-12, 0, 1)


def test_lock_passes_a_locked_run_with_ripple():
    locked = run(offset=ripple(0.01))
    found = measure.lock(locked, FIN, ENABLE)
    assert len(found.rises) == measure.LOCKED_CYCLES + 1
    assert found.spread == pytest.approx(0.01, abs=5e-4)
    assert measure.ratio(locked, FIN, ENABLE) == pytest.approx(2.0, abs=7e-4)


def test_lock_passes_where_four_cycles_read_outside_the_ratio_limits():
    locked = run(offset=ripple(0.01))
    four = FIN * measure.output_period(locked, 4)
    assert not 1.999 <= four <= 2.001
    assert 1.999 <= measure.ratio(locked, FIN, ENABLE) <= 2.001


def test_lock_folds_a_phase_that_wraps_round_the_input_period():
    wrapped = run(offset=ripple(0.01, centre=0.998))
    assert measure.lock(wrapped, FIN, ENABLE).spread == pytest.approx(0.01, abs=5e-4)


@pytest.mark.parametrize("error", [0.003, -0.003])
def test_lock_fails_a_divider_running_free_either_side(error):
    free = run(offset=lambda time: 0.3 - error * FIN * time)
    assert measure.folded_spread(measure.crossings(free.time, free.lo_i, "rise")[-17:], FIN) == pytest.approx(
        0.096, abs=2e-3)
    with pytest.raises(MeasureError, match="not locked"):
        measure.lock(free, FIN, ENABLE)


@pytest.mark.parametrize("drift", [0.016, -0.016])
def test_ratio_over_the_lock_window_in_either_direction(drift):
    slow = run(offset=lambda time: 0.3 + drift * time / (16 * PERIOD))
    assert measure.ratio(slow, FIN, ENABLE) == pytest.approx(2 + drift / 16, abs=2e-5)


@pytest.mark.parametrize("step", [1.0, -1.0])
def test_lock_counts_a_slip_near_the_end(step):
    slipped = run(offset=slip(step, 10.5e-9))
    assert measure.folded_spread(measure.crossings(slipped.time, slipped.lo_i, "rise")[-17:], FIN) < 1e-3
    with pytest.raises(MeasureError, match="slipped"):
        measure.lock(slipped, FIN, ENABLE)


def test_lock_fails_a_divide_by_four():
    with pytest.raises(MeasureError, match="not 2"):
        measure.lock(run(divide=4, stop=20e-9), FIN, ENABLE)


def test_lock_fails_with_i_and_q_swapped():
    swapped = run()
    swapped.lo_i, swapped.lo_q = swapped.lo_q, swapped.lo_i
    with pytest.raises(MeasureError, match="Q follows I by 270"):
        measure.lock(swapped, FIN, ENABLE)


@pytest.mark.parametrize("size", [0.035, -0.035])
@pytest.mark.parametrize("at", [5.8e-9, 11.5e-9])
def test_lock_catches_one_stray_edge_early_or_late_either_way(size, at):
    with pytest.raises(MeasureError, match="not locked"):
        measure.lock(run(offset=bump(size, at)), FIN, ENABLE)


@pytest.mark.parametrize("size", [0.02, -0.02])
def test_lock_spread_of_one_stray_edge(size):
    assert measure.lock(run(offset=bump(size, 8e-9)), FIN, ENABLE).spread == pytest.approx(0.02, abs=5e-4)


@pytest.mark.parametrize("at", [5.8e-9, 11.5e-9])
@pytest.mark.parametrize("extra_deg", [25.0, -25.0])
def test_lock_catches_one_late_or_early_q_edge(at, extra_deg):
    edge = edge_near(at, 0.25)
    shifted = lambda time: extra_deg / 360 * np.exp(-0.5 * ((time - edge) / 60e-12) ** 2)  # noqa: E731
    with pytest.raises(MeasureError, match="Q follows I"):
        measure.lock(run(q_extra=shifted), FIN, ENABLE)


def test_lock_allows_q_within_its_tolerance():
    assert measure.lock(run(q_extra=lambda time: 15.0 / 360 + 0 * time), FIN, ENABLE)


def test_lock_fails_a_run_too_short_for_its_cycles():
    with pytest.raises(MeasureError, match="fewer than the 17"):
        measure.lock(run(stop=8.5e-9), FIN, ENABLE)


def test_lock_leaves_out_the_edges_before_enable():
    early = run(stop=8.5e-9, start=0.0)
    assert measure.lock(early, FIN, 0.0)
    with pytest.raises(MeasureError):
        measure.lock(early, FIN, ENABLE)


def test_lock_judges_the_end_of_the_run():
    late_drift = run(offset=lambda time: 0.3 + 0.003 * FIN * np.clip(time - 7e-9, 0, None))
    with pytest.raises(MeasureError, match="not locked"):
        measure.lock(late_drift, FIN, ENABLE)


def test_lock_fails_a_stuck_output():
    stuck = run()
    stuck.lo_i[:] = 0.4
    with pytest.raises(MeasureError):
        measure.lock(stuck, FIN, ENABLE)


def test_lock_fails_when_q_never_moves():
    flat = run()
    flat.lo_q[:] = -1.0
    with pytest.raises(MeasureError, match="0 rising crossings of Q"):
        measure.lock(flat, FIN, ENABLE)


@pytest.mark.parametrize("periods", [(PERIOD, 2 * PERIOD), (2 * PERIOD, PERIOD)])
def test_ratio_fails_when_i_and_q_differ_in_either_order(periods):
    with pytest.raises(MeasureError):
        measure.ratio(waves(stop=20e-9, period_i=periods[0], period_q=periods[1]), FIN, 0.0)


def test_ratio_of_square_outputs():
    assert measure.ratio(waves(), FIN, 0.0) == pytest.approx(2.0, abs=1e-6)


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


# SINGLE-ENDED LINES

def trapezoid(time, period=PERIOD, delay=0.3e-9, duty=0.5, rise=40e-12, fall=30e-12, low=0.0, high=VDD):
    """A line with linear edges of the given 10-90 % times, crossing its mid level duty apart."""
    ramp_up, ramp_down = rise / 0.8, fall / 0.8
    times, levels = [], []
    for cycle in range(-1, int(time[-1] / period) + 2):
        up = delay + cycle * period
        down = up + duty * period
        times += [up - ramp_up / 2, up + ramp_up / 2, down - ramp_down / 2, down + ramp_down / 2]
        levels += [low, high, high, low]
    return np.interp(time, times, levels)


def lines(stop=4e-9, duties=(0.5,) * 4, rises=(40e-12,) * 4, falls=(30e-12,) * 4, **shape):
    time = np.arange(0, stop, STEP)
    delays = [0.3e-9 + share * PERIOD for share in (0, 0.5, 0.25, 0.75)]
    voltage = {name: trapezoid(time, delay=delay, duty=duty, rise=rise, fall=fall, **shape)
               for name, delay, duty, rise, fall in zip(measure.LINES, delays, duties, rises, falls)}
    return measure.Lines(time, voltage)


@pytest.mark.parametrize("rise, fall", [(40e-12, 24e-12), (24e-12, 40e-12)])
def test_edge_times_known_answer_in_either_order(rise, fall):
    time = np.arange(0, 4e-9, STEP)
    found = measure.edge_times(time, trapezoid(time, rise=rise, fall=fall), VDD)
    assert found == pytest.approx((rise, fall), abs=0.3e-12)


def test_edge_times_take_the_line_own_levels():
    time = np.arange(0, 4e-9, STEP)
    narrow = trapezoid(time, rise=40e-12, fall=24e-12, low=0.1, high=1.7)
    assert measure.edge_times(time, narrow, VDD) == pytest.approx((40e-12, 24e-12), abs=0.3e-12)


def test_edge_times_ignore_a_kick_past_the_rail():
    time = np.arange(0, 4e-9, STEP)
    line = trapezoid(time, rise=40e-12, fall=24e-12)
    phase = np.mod(time - 0.3e-9, PERIOD)
    before_fall = PERIOD / 2 - 15e-12 - 20e-12
    kick = 0.1 * np.clip(1 - np.abs(phase - before_fall) / 10e-12, 0, None)
    assert measure.edge_times(time, line + kick, VDD) == pytest.approx((40e-12, 24e-12), abs=0.3e-12)


def test_levels_weigh_each_sample_by_its_time_step():
    coarse = np.arange(0, 4e-9, 10e-12)
    centres = 0.3e-9 + np.arange(-1, 11)[:, None] * PERIOD
    rises = centres + np.linspace(-25e-12, 25e-12, 5001)
    falls = centres + PERIOD / 2 + np.linspace(-18.75e-12, 18.75e-12, 3751)
    time = np.union1d(coarse, np.concatenate([rises.ravel(), falls.ravel()]))
    time = time[(time >= 0) & (time < 4e-9)]
    line = trapezoid(time)
    assert measure.state_levels(time, line) == pytest.approx((0.0, VDD), abs=1e-3)
    assert measure.edge_times(time, line, VDD) == pytest.approx((40e-12, 30e-12), abs=0.3e-12)


def test_edge_times_fail_on_an_edge_that_stops_short():
    time = np.arange(0, 4e-9, STEP)
    line = trapezoid(time)
    runt = (time > 3.05e-9) & (time < 3.4e-9)
    with pytest.raises(MeasureError):
        measure.edge_times(time, np.where(runt, np.minimum(line, 0.85 * VDD), line), VDD)


def test_single_ended_duty_is_taken_at_half_the_supply():
    ramp = 100e-12
    low_swing = lines(rises=(0.8 * ramp,) * 4, falls=(0.8 * ramp,) * 4, high=1.2)
    expected = 100 * (0.5 - 0.25 * 2 * ramp / PERIOD)
    figures = measure.line_figures(low_swing, VDD)
    assert figures["duty_se_min_pct"] == pytest.approx(expected, abs=0.2)
    assert figures["duty_se_max_pct"] == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("order", [1, -1])
def test_line_figures_pick_the_worst_of_four_in_either_order(order):
    rises = (40e-12, 44e-12, 48e-12, 56e-12)[::order]
    falls = (30e-12, 26e-12, 22e-12, 20e-12)[::order]
    duties = (0.46, 0.49, 0.51, 0.53)[::order]
    figures = measure.line_figures(lines(duties=duties, rises=rises, falls=falls), VDD)
    assert figures["rise_ps"] == pytest.approx(56.0, abs=0.3)
    assert figures["fall_ps"] == pytest.approx(30.0, abs=0.3)
    assert figures["duty_se_min_pct"] == pytest.approx(46.0, abs=0.2)
    assert figures["duty_se_max_pct"] == pytest.approx(53.0, abs=0.2)


def test_line_figures_fail_on_too_few_cycles():
    with pytest.raises(MeasureError):
        measure.line_figures(lines(stop=1.8e-9), VDD)


def test_line_figures_fail_when_a_line_stays_below_half_the_supply():
    stuck = lines()
    stuck.voltage["loqn"] = 0.8 * np.clip(stuck.voltage["loqn"] / VDD, 0, 1)
    with pytest.raises(MeasureError, match="LOQN"):
        measure.line_figures(stuck, VDD)


# SUPPLY WITH EN LOW

def test_current_with_en_low_leaves_out_start_up_and_enable():
    time = np.arange(0, 8e-9, STEP)
    supply = np.select([time < 0.6e-9, time < 5e-9], [2e-3, 12e-6], 7e-3)
    run = Waveforms(time, time * 0, time * 0, supply)
    assert measure.idd_en_low_na(run, 5e-9) == pytest.approx(12000.0, rel=1e-3)


def test_current_with_en_low_is_weighted_by_time():
    coarse = np.arange(0, 2.95e-9, 50e-12)
    fine = np.arange(2.95e-9, 6e-9, STEP)
    time = np.concatenate([coarse, [2.95e-9 - 1e-15], fine])
    supply = np.where(time < 2.95e-9, 10e-6, 30e-6)
    run = Waveforms(time, time * 0, time * 0, supply)
    assert measure.idd_en_low_na(run, 5e-9) == pytest.approx(20000.0, abs=50)


@pytest.mark.parametrize("enable_at, start", [(0.8e-9, 0.0), (5e-9, 1.5e-9), (9e-9, 0.0)])
def test_current_with_en_low_fails_without_its_window(enable_at, start):
    time = np.arange(start, 8e-9, STEP)
    run = Waveforms(time, time * 0, time * 0, np.full_like(time, 10e-6))
    with pytest.raises(MeasureError):
        measure.idd_en_low_na(run, enable_at)


# FILES

def write(path, run):
    table = np.column_stack([run.time, run.lo_i, run.lo_q, run.supply])
    np.savetxt(path, table, header="time lo_i lo_q supply", comments="")


def write_lines(folder, run, vdd=VDD):
    table = np.column_stack([run.time] + [run.voltage[name] for name in measure.LINES])
    np.savetxt(folder / "lines.txt", table, header="time v(loip) v(loin) v(loqp) v(loqn)", comments="")
    (folder / "vdd.txt").write_text(f"{vdd}\n")


def test_command_prints_every_figure(tmp_path, capsys):
    run = waves(stop=20e-9, start=6e-9)
    run.supply = np.where(run.time < 5e-9, 15e-6, 0.004)
    write(tmp_path / "lo.txt", run)
    write_lines(tmp_path, lines(stop=20e-9, rises=(40e-12, 50e-12, 40e-12, 40e-12)))
    (tmp_path / "stimulus.txt").write_text(f"{FIN} 5e-9\n")
    assert measure.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"ratio", "settle_ns", "phase_error_deg", "duty_i_pct", "duty_q_pct", "idd_ma",
                            "rise_ps", "fall_ps", "duty_se_min_pct", "duty_se_max_pct", "idd_en_low_na"}
    assert float(printed["ratio"]) == pytest.approx(2.0, abs=1e-3)
    assert float(printed["idd_ma"]) == pytest.approx(4.0, rel=1e-3)
    assert 1.0 < float(printed["settle_ns"]) < 1.5
    assert float(printed["rise_ps"]) == pytest.approx(50.0, abs=0.3)
    assert float(printed["fall_ps"]) == pytest.approx(30.0, abs=0.3)
    assert float(printed["idd_en_low_na"]) == pytest.approx(15000.0, rel=1e-3)


def test_command_measures_duty_at_the_bench_supply(tmp_path, capsys):
    write(tmp_path / "lo.txt", waves(stop=20e-9))
    ramp = 100e-12
    write_lines(tmp_path, lines(stop=20e-9, rises=(0.8 * ramp,) * 4, falls=(0.8 * ramp,) * 4, high=1.62),
                vdd=1.62)
    (tmp_path / "stimulus.txt").write_text(f"{FIN} 5e-9\n")
    assert measure.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["duty_se_min_pct"]) == pytest.approx(50.0, abs=0.2)


@pytest.mark.parametrize("missing", ["lines.txt", "vdd.txt"])
def test_command_fails_without_a_line_file(tmp_path, missing):
    write(tmp_path / "lo.txt", waves(stop=20e-9))
    write_lines(tmp_path, lines(stop=20e-9))
    (tmp_path / "stimulus.txt").write_text(f"{FIN} 5e-9\n")
    (tmp_path / missing).unlink()
    assert measure.main([str(tmp_path)]) == 1


def test_ratio_needs_no_line_files(tmp_path, capsys):
    write(tmp_path / "lo.txt", waves(stop=20e-9))
    (tmp_path / "stimulus.txt").write_text(f"{FIN} 2e-9\n")
    assert measure.main([str(tmp_path), "--only", "ratio"]) == 0


@pytest.mark.parametrize("name", ["lines_garbled.txt", "lines_four_columns.txt", "empty.txt", "missing.txt"])
def test_bad_line_files_fail(name, tmp_path):
    with pytest.raises(MeasureError):
        measure.read_lines(CASES / name)
    write(tmp_path / "lo.txt", waves(stop=20e-9))
    write_lines(tmp_path, lines(stop=20e-9))
    (tmp_path / "lines.txt").unlink()
    if (CASES / name).exists():
        (tmp_path / "lines.txt").write_text((CASES / name).read_text())
    (tmp_path / "stimulus.txt").write_text(f"{FIN} 5e-9\n")
    assert measure.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("text", ["", "1.8 1.8\n", "1,8\n", "-1.8\n", "nan\n"])
def test_bad_supply_fails(tmp_path, text):
    (tmp_path / "vdd.txt").write_text(text)
    with pytest.raises(MeasureError):
        measure.read_vdd(tmp_path / "vdd.txt")


def test_command_takes_the_frequency_from_the_bench(tmp_path, capsys):
    write(tmp_path / "lo.txt", run(fin=FIN / 2, stop=20e-9))
    (tmp_path / "stimulus.txt").write_text(f"{FIN / 2} 2e-9\n")
    assert measure.main([str(tmp_path), "--only", "ratio"]) == 0
    assert capsys.readouterr().out.strip() == "ratio = 2"
    (tmp_path / "stimulus.txt").write_text(f"{FIN} 2e-9\n")
    assert measure.main([str(tmp_path), "--only", "ratio"]) == 1


def test_command_prints_no_ratio_for_a_run_that_is_not_locked(tmp_path, capsys):
    write(tmp_path / "lo.txt", run(offset=lambda time: 0.3 + 0.003 * FIN * time))
    (tmp_path / "stimulus.txt").write_text(f"{FIN} 2e-9\n")
    assert measure.main([str(tmp_path), "--only", "ratio"]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "not locked" in printed.err


def test_whole_command_fails_for_a_run_that_slips(tmp_path, capsys):
    write(tmp_path / "lo.txt", run(offset=slip(1.0, 17e-9), stop=20e-9))
    write_lines(tmp_path, lines(stop=20e-9))
    (tmp_path / "stimulus.txt").write_text(f"{FIN} 2e-9\n")
    assert measure.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("missing", ["lo.txt", "stimulus.txt"])
def test_ratio_fails_without_its_input(tmp_path, missing):
    write(tmp_path / "lo.txt", run())
    (tmp_path / "stimulus.txt").write_text(f"{FIN} 2e-9\n")
    (tmp_path / missing).unlink()
    assert measure.main([str(tmp_path), "--only", "ratio"]) == 1


@pytest.mark.parametrize("name", ["lock_truncated.txt", "garbled.txt"])
def test_ratio_fails_on_a_garbled_file(tmp_path, name):
    (tmp_path / "lo.txt").write_text((CASES / name).read_text())
    (tmp_path / "stimulus.txt").write_text(f"{FIN} 2e-9\n")
    assert measure.main([str(tmp_path), "--only", "ratio"]) == 1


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
    write_lines(tmp_path, lines(stop=20e-9))
    (tmp_path / "stimulus.txt").write_text(f"{FIN} 5e-9\n")
    assert measure.main([str(tmp_path)]) == 1


# EN-LOW RUN

def short_off_run(stop=5.2e-9, current=400e-9):
    time = np.arange(0, stop, STEP)
    flat = np.full_like(time, -1.0)
    return Waveforms(time, flat, flat, np.full_like(time, current))


def test_en_low_run_prints_its_current_alone(tmp_path, capsys):
    write(tmp_path / "lo.txt", short_off_run())
    (tmp_path / "stimulus.txt").write_text(f"{FIN} 5e-9\n")
    assert measure.main([str(tmp_path), "--only", "en_low"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"idd_en_low_na"}
    assert float(printed["idd_en_low_na"]) == pytest.approx(400.0, rel=1e-3)


def test_en_low_run_fails_when_it_stops_before_enable(tmp_path):
    write(tmp_path / "lo.txt", short_off_run(stop=3e-9))
    (tmp_path / "stimulus.txt").write_text(f"{FIN} 5e-9\n")
    assert measure.main([str(tmp_path), "--only", "en_low"]) == 1


def test_en_low_run_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "lo.txt").write_text((CASES / "garbled.txt").read_text())
    (tmp_path / "stimulus.txt").write_text(f"{FIN} 5e-9\n")
    assert measure.main([str(tmp_path), "--only", "en_low"]) == 1
