import numpy as np
import pytest

from saldiv import measure, sim


def threshold(level, seen):
    def divides_at(millivolts):
        seen.append(millivolts)
        return millivolts >= level
    return divides_at


@pytest.mark.parametrize("level", [61.0, 237.0, 455.0, 599.0])
def test_least_drive_brackets_the_threshold(level):
    seen = []
    found = sim.least_drive(threshold(level, seen), 600, 1200, 40, 6)
    assert level <= found <= level + (600 - 40) / 2**6
    assert len(seen) == 8


def test_least_drive_climbs_to_the_top_drive():
    found = sim.least_drive(threshold(800.0, []), 600, 1200, 40, 6)
    assert 800 <= found <= 800 + (1200 - 40) / 2**6


def test_least_drive_reports_the_floor_after_one_run():
    seen = []
    assert sim.least_drive(threshold(10.0, seen), 600, 1200, 40, 6) == 40
    assert seen == [40]


def test_least_drive_fails_when_nothing_divides():
    with pytest.raises(sim.SimulationError):
        sim.least_drive(lambda millivolts: False, 600, 1200, 40, 6)


def test_corner_needs_its_files(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.Corner(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_corner_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(sim.SimulationError):
        sim.Corner.from_environment()


# LOCK

FIN = 4.96e9


def outputs(offset, stop=12e-9, swap=False):
    """I and Q as sines rising through zero at fin * t = 2 k + offset(t), Q a quarter cycle later."""
    time = np.arange(0, stop, 1e-12)
    cycles = (FIN * time - offset(time)) / 2
    lo_i, lo_q = np.sin(2 * np.pi * cycles), np.sin(2 * np.pi * (cycles - 0.25))
    if swap:
        lo_i, lo_q = lo_q, lo_i
    return measure.Waveforms(time, lo_i, lo_q, np.full_like(time, 0.005))


def test_divides_with_a_ripple_of_two_picoseconds():
    rippled = outputs(lambda time: 0.3 + 0.005 * np.sin(2 * np.pi * time / 1.6e-9))
    assert sim.divides(rippled, FIN, 2e-9)
    assert sim.lock_miss(rippled, FIN, 2e-9) is None


@pytest.mark.parametrize("error", [0.003, -0.003])
def test_a_divider_running_free_does_not_divide(error):
    free = outputs(lambda time: 0.3 + error * FIN * time)
    assert not sim.divides(free, FIN, 2e-9)
    assert "not locked" in sim.lock_miss(free, FIN, 2e-9)


def test_a_slip_near_the_end_does_not_divide():
    slipped = outputs(lambda time: 0.3 + np.clip((time - (52 + 0.3) / FIN - 20e-12) / 100e-12, 0, 1))
    assert "slipped" in sim.lock_miss(slipped, FIN, 2e-9)


def test_swapped_outputs_do_not_divide():
    assert not sim.divides(outputs(lambda time: 0.3 + 0 * time, swap=True), FIN, 2e-9)


def test_a_run_that_ends_before_sixteen_cycles_does_not_divide():
    assert not sim.divides(outputs(lambda time: 0.3 + 0 * time, stop=8e-9), FIN, 2e-9)
