import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from saldiv import spread
from saldiv.spread import SpreadError

CASES = Path(__file__).parent / "cases"
FIN = 4.96e9
PERIOD_IN = 1 / FIN
PERIOD_OUT = 2 / FIN
EDGE = 20e-12
STEP = 1e-12
COEFFICIENTS = {"nfet": 3.356e-3, "pfet": 5.856e-3, "body": 2.06e-2, "head": 6.3e-2}
SIGMA_M4 = 2.41989e-3      # nfet_01v8, W 25.2 um, L 0.15 um, worked by hand from the kit's expression


def square(time, period, rise, fall):
    """+-1 V with linear edges, crossing zero upward at rise and downward at fall of every period."""
    points_time, points_value = [], []
    for start in np.arange(-period, time[-1] + period, period):
        for moment, before, after in ((start + rise, -1.0, 1.0), (start + fall, 1.0, -1.0)):
            points_time += [moment - EDGE / 2, moment + EDGE / 2]
            points_value += [before, after]
    order = np.argsort(points_time)
    return np.interp(time, np.array(points_time)[order], np.array(points_value)[order])


def write_columns(path, *columns):
    np.savetxt(path, np.column_stack(columns))


def write_clock(path, duty_track, duty_latch=None, stop=4e-9):
    time = np.arange(0, stop, STEP)
    duty_latch = duty_track if duty_latch is None else duty_latch
    write_columns(path, time, square(time, PERIOD_IN, 0.0, duty_track * PERIOD_IN),
                  square(time, PERIOD_IN, 0.0, duty_latch * PERIOD_IN))


def write_output(path, rise_delay, fall_delay, stop=1.75e-9):
    time = np.arange(0, stop, STEP)
    write_columns(path, time, square(time, PERIOD_OUT, rise_delay, PERIOD_OUT / 2 + fall_delay))


@pytest.fixture
def devices():
    return {"buffer": spread.cell_devices(CASES / "spread_cells.spice", "saldiv_buffer"),
            "c2c": spread.cell_devices(CASES / "spread_cells.spice", "saldiv_c2c")}


def buffer_folder(folder, moved=None, duty=0.502):
    folder.mkdir(exist_ok=True)
    write_clock(folder / "nominal.txt", 0.5)
    for step in spread.BUFFER_STEPS:
        write_clock(folder / f"{step.run}.txt", duty if step.run == moved else 0.5)
    shutil.copy(CASES / "spread_resistors.txt", folder / "resistors.txt")
    return folder


def c2c_folder(folder, moved=(), change=1e-12):
    folder.mkdir(exist_ok=True)
    write_output(folder / "nominal.txt", 100e-12, 140e-12)
    for step in spread.C2C_STEPS:
        extra = change if step.run in moved else 0.0
        write_output(folder / f"{step.run}.txt", 100e-12 + extra, 140e-12 + extra)
    (folder / "resistors.txt").write_text("rl1 1121.4 299.473\nrl2 1121.4 299.473\n"
                                          "rfp 6493.98 717.564\nrfn 6493.98 717.564\n")
    return folder


# MEASUREMENTS

def test_mean_delay_is_the_mean_of_both_edges():
    time = np.arange(0, 2e-9, STEP)
    value = square(time, PERIOD_OUT, 100e-12, PERIOD_OUT / 2 + 140e-12)
    assert spread.mean_delay_s(time, value, PERIOD_OUT, 2) == pytest.approx(120e-12, abs=0.01e-12)


def test_mean_delay_of_an_inverted_output_reads_half_a_period_later():
    time = np.arange(0, 2e-9, STEP)
    value = -square(time, PERIOD_OUT, 100e-12, PERIOD_OUT / 2 + 140e-12)
    assert spread.mean_delay_s(time, value, PERIOD_OUT, 2) == pytest.approx(120e-12 + PERIOD_OUT / 2, abs=0.01e-12)


def test_mean_delay_follows_a_later_edge():
    time = np.arange(0, 2e-9, STEP)
    early = spread.mean_delay_s(time, square(time, PERIOD_OUT, 100e-12, PERIOD_OUT / 2 + 100e-12), PERIOD_OUT, 2)
    late = spread.mean_delay_s(time, square(time, PERIOD_OUT, 102e-12, PERIOD_OUT / 2 + 100e-12), PERIOD_OUT, 2)
    assert late - early == pytest.approx(1e-12, abs=0.01e-12)


def test_mean_delay_rejects_a_drifting_output():
    time = np.arange(0, 2e-9, STEP)
    value = square(time, PERIOD_OUT * 1.1, 100e-12, PERIOD_OUT * 1.1 / 2 + 100e-12)
    with pytest.raises(SpreadError):
        spread.mean_delay_s(time, value, PERIOD_OUT, 2)


def test_mean_delay_needs_enough_edges():
    time = np.arange(0, 0.5e-9, STEP)
    with pytest.raises(SpreadError):
        spread.mean_delay_s(time, square(time, PERIOD_OUT, 100e-12, 300e-12), PERIOD_OUT, 2)


def test_duty_above_half():
    time = np.arange(0, 2e-9, STEP)
    assert spread.duty(time, square(time, PERIOD_IN, 0.0, 0.505 * PERIOD_IN), 4) == pytest.approx(0.505, abs=1e-4)


def test_buffer_figure_is_the_mean_of_both_clocks(tmp_path):
    write_clock(tmp_path / "clock.txt", 0.504, 0.502)
    assert spread.buffer_figure(tmp_path / "clock.txt", FIN) == pytest.approx(0.503, abs=1e-4)


# KIT

def test_nfet_sigma_takes_the_geometry_factors():
    assert spread.threshold_sigma("nfet", 3.356e-3, 25.2, 0.15) == pytest.approx(SIGMA_M4, rel=1e-4)
    assert spread.threshold_sigma("nfet", 3.356e-3, 1, 1) == pytest.approx(4.52401e-3, rel=1e-4)


def test_pfet_sigma_has_no_geometry_factors():
    assert spread.threshold_sigma("pfet", 5.856e-3, 4, 1) == pytest.approx(2.928e-3, rel=1e-6)


def test_resistor_sigma_adds_body_and_head():
    assert spread.resistor_sigma(COEFFICIENTS, 2.85, 13, 1511.15, 115.093) == pytest.approx(4.10672e-3, rel=1e-4)
    assert spread.resistor_sigma(COEFFICIENTS, 4, 1, 1000, 0) == pytest.approx(1.03e-2, rel=1e-6)


def test_kit_coefficients_by_their_exact_names(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {CASES / 'spread_models_global.spice'}\n")
    assert spread.kit_mismatch(header) == pytest.approx(COEFFICIENTS)


def test_kit_without_a_coefficient_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {CASES / 'spread_models_global_no_pfet.spice'}\n")
    with pytest.raises(SpreadError):
        spread.kit_mismatch(header)


def test_header_without_the_kit_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(SpreadError):
        spread.kit_mismatch(header)
    with pytest.raises(SpreadError):
        spread.kit_mismatch(tmp_path / "missing.spice")


def test_cell_devices_read_the_netlist(devices):
    assert devices["buffer"]["M4"] == ("nfet", 25.2, 0.15)
    assert devices["buffer"]["R11"] == ("res", 2.85, 7.2)
    assert devices["c2c"]["MP1P"] == ("pfet", 24, 0.15)
    assert "CW1" not in devices["c2c"]


def test_cell_devices_fail_on_a_garbled_width_or_a_missing_cell():
    with pytest.raises(SpreadError):
        spread.cell_devices(CASES / "spread_cells_garbled.spice", "saldiv_buffer")
    with pytest.raises(SpreadError):
        spread.cell_devices(CASES / "spread_cells.spice", "saldiv_bias")
    with pytest.raises(SpreadError):
        spread.cell_devices(CASES / "missing.spice", "saldiv_buffer")


def test_resistors_read_and_fail():
    assert spread.read_resistors(CASES / "spread_resistors.txt")["R11"] == (849.517, 115.093)
    for name in ("spread_resistors_garbled.txt", "spread_resistors_short.txt", "empty.txt", "missing.txt"):
        with pytest.raises(SpreadError):
            spread.read_resistors(CASES / name)


# BLOCKS

def test_buffer_duty_step_gives_its_part_and_the_mirrored_twin(tmp_path, devices):
    folder = buffer_folder(tmp_path / "buffer", "vth_m4", 0.502)
    result = spread.buffer_sigmas(folder, FIN, devices["buffer"], COEFFICIENTS)
    part = 180 * 0.002 / spread.VTH_STEP_V * SIGMA_M4
    assert result["parts_deg"]["M4"] == pytest.approx(part, rel=1e-2)
    assert result["parts_deg"]["M5"] == pytest.approx(-part, rel=1e-2)
    assert abs(result["parts_deg"]["M1"]) < 1e-3 * part
    assert result["phase_sigma_deg"] == pytest.approx(math.sqrt(2) * part, rel=1e-2)
    assert result["duty_sigma_pct"] == pytest.approx(100 * math.sqrt(2) * part / 180, rel=1e-2)


def test_buffer_duty_step_down_turns_the_sign(tmp_path, devices):
    folder = buffer_folder(tmp_path / "buffer", "vth_m4", 0.498)
    result = spread.buffer_sigmas(folder, FIN, devices["buffer"], COEFFICIENTS)
    assert result["parts_deg"]["M4"] == pytest.approx(-180 * 0.002 / spread.VTH_STEP_V * SIGMA_M4, rel=1e-2)


def test_converter_delay_step_gives_degrees_of_the_output(tmp_path, devices):
    folder = c2c_folder(tmp_path / "c2c", ("vth_mt",), 1e-12)
    result = spread.c2c_sigmas(folder, FIN, devices["c2c"], COEFFICIENTS)
    sigma_mt = spread.threshold_sigma("nfet", 3.356e-3, 24, 0.25)
    delay = 1e-12 / spread.VTH_STEP_V * sigma_mt
    assert result["delay_sigma_ps"] == pytest.approx(1e12 * delay, rel=1e-2)
    assert result["parts_deg"]["MT"] == pytest.approx(math.sqrt(2) * 360 * FIN / 2 * delay, rel=1e-2)
    assert result["phase_sigma_deg"] == pytest.approx(result["parts_deg"]["MT"], rel=1e-6)


def test_converter_pair_step_is_shared_by_both_devices(tmp_path, devices):
    folder = c2c_folder(tmp_path / "c2c", ("vth_m1_m2",), 2e-12)
    result = spread.c2c_sigmas(folder, FIN, devices["c2c"], COEFFICIENTS)
    sigma_m1 = spread.threshold_sigma("nfet", 3.356e-3, 6, 0.15)
    part = math.sqrt(2) * 360 * FIN / 2 * 1e-12 / spread.VTH_STEP_V * sigma_m1
    assert result["parts_deg"]["M1"] == pytest.approx(part, rel=1e-2)
    assert result["parts_deg"]["M2"] == pytest.approx(part, rel=1e-2)


def test_converter_twin_moves_the_same_way(tmp_path, devices):
    folder = c2c_folder(tmp_path / "c2c", ("vth_mn1p",), -1e-12)
    result = spread.c2c_sigmas(folder, FIN, devices["c2c"], COEFFICIENTS)
    assert result["parts_deg"]["MN1P"] < 0
    assert result["parts_deg"]["MN1N"] == pytest.approx(result["parts_deg"]["MN1P"], rel=1e-9)


def test_resistor_step_uses_the_resistor_sigma(tmp_path, devices):
    folder = c2c_folder(tmp_path / "c2c", ("res_rfp",), 1e-12)
    result = spread.c2c_sigmas(folder, FIN, devices["c2c"], COEFFICIENTS)
    sigma = spread.resistor_sigma(COEFFICIENTS, 0.35, 6.27, 6493.98, 717.564)
    part = math.sqrt(2) * 360 * FIN / 2 * 1e-12 / spread.RES_STEP * sigma
    assert result["parts_deg"]["RFN"] == pytest.approx(part, rel=1e-2)


def test_missing_run_fails(tmp_path, devices):
    folder = buffer_folder(tmp_path / "buffer")
    (folder / "vth_m4.txt").unlink()
    with pytest.raises(SpreadError):
        spread.buffer_sigmas(folder, FIN, devices["buffer"], COEFFICIENTS)


def test_garbled_run_fails(tmp_path, devices):
    folder = buffer_folder(tmp_path / "buffer")
    shutil.copy(CASES / "spread_wave_garbled.txt", folder / "nominal.txt")
    with pytest.raises(SpreadError):
        spread.buffer_sigmas(folder, FIN, devices["buffer"], COEFFICIENTS)


def test_missing_resistors_fail(tmp_path, devices):
    folder = c2c_folder(tmp_path / "c2c")
    (folder / "resistors.txt").unlink()
    with pytest.raises(SpreadError):
        spread.c2c_sigmas(folder, FIN, devices["c2c"], COEFFICIENTS)


def test_resistor_without_its_values_fails(tmp_path, devices):
    folder = c2c_folder(tmp_path / "c2c")
    (folder / "resistors.txt").write_text("rl1 1121.4 299.473\nrl2 1121.4 299.473\nrfp 6493.98 717.564\n")
    with pytest.raises(SpreadError):
        spread.c2c_sigmas(folder, FIN, devices["c2c"], COEFFICIENTS)


def test_device_missing_from_the_netlist_fails(tmp_path, devices):
    folder = c2c_folder(tmp_path / "c2c")
    del devices["c2c"]["MTX"]
    with pytest.raises(SpreadError):
        spread.c2c_sigmas(folder, FIN, devices["c2c"], COEFFICIENTS)


def test_deck_writes_every_run():
    texts = {"buffer": (spread.BUFFER_BENCH.read_text(), spread.BUFFER_STEPS),
             "c2c": (spread.C2C_BENCH.read_text(), spread.C2C_STEPS)}
    for text, steps in texts.values():
        loops = [line.split()[2:] for line in text.splitlines() if line.startswith("foreach name")]
        words = {word for loop in loops for word in loop}
        for step in steps:
            if len(step.moved) == 1:
                assert step.moved[0].lower() in words, step.run
            else:
                stem = step.moved[0].lower()[:-1]
                assert stem in words and step.moved[1].lower() == stem + "2", step.run
