import pytest

from saldiv import sim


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


def test_least_drive_reports_the_floor():
    assert sim.least_drive(threshold(10.0, []), 600, 1200, 40, 6) == 40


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
