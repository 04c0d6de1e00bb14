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


PAIR_NAMES = ("M1", "M2", "M3", "MP", "R1", "R2", "R3")


def schematic_devices(block):
    return spread.match_devices(CASES / "spread_cells.spice", CASES / "spread_cells.spice", block.cell, block.names)


def pair_devices(extracted="spread_match_extracted.spice", schematic="spread_match_schematic.spice",
                 names=PAIR_NAMES):
    return spread.match_devices(CASES / schematic, CASES / extracted, "spread_pair", names)


@pytest.fixture
def devices():
    return {"buffer": schematic_devices(spread.BUFFER), "c2c": schematic_devices(spread.C2C)}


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
    (folder / "resistors.txt").write_text("xrl1 1121.4 299.473\nxrl2 1121.4 299.473\n"
                                          "xrfp 6493.98 717.564\nxrfn 6493.98 717.564\n")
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


def test_schematic_devices_map_to_themselves(devices):
    assert devices["buffer"]["M4"].kind == "nfet"
    assert [finger.name for finger in devices["buffer"]["M4"].fingers] == ["XM4"]
    assert (devices["buffer"]["M4"].width, devices["buffer"]["M4"].length) == (25.2, 0.15)
    assert (devices["buffer"]["R11"].width, devices["buffer"]["R11"].length) == (2.85, 7.2)
    assert (devices["c2c"]["MP1P"].kind, devices["c2c"]["MP1P"].width) == ("pfet", 24)
    assert set(devices["c2c"]) == set(spread.C2C.names)


def test_extracted_fingers_map_to_their_devices():
    devices = pair_devices()
    names = {name: [finger.name for finger in device.fingers] for name, device in devices.items()}
    assert names == {"M1": ["X0", "X1"], "M2": ["X2", "X3"], "M3": ["X5"], "MP": ["X6"],
                     "R1": ["X7"], "R2": ["X8"], "R3": ["X9", "X10"]}
    assert (devices["M1"].width, devices["M1"].length) == (4, 0.15)
    assert (devices["MP"].width, devices["MP"].length) == (8, 0.15)
    assert (devices["R3"].width, devices["R3"].length) == (0.35, 30)
    assert devices["R1"].fingers[0].width == 2.85


def test_swapped_drain_and_source_still_match():
    first, second = pair_devices()["M1"].fingers
    assert (first.nets[0], first.nets[2]) == (second.nets[2], second.nets[0])


def test_dummies_are_never_taken():
    fingers = [finger for device in pair_devices().values() for finger in device.fingers]
    assert "X4" not in {finger.name for finger in fingers}
    assert "X11" not in {finger.name for finger in fingers}


def test_schematic_pair_maps_to_itself():
    devices = pair_devices("spread_match_schematic.spice")
    assert {name: [finger.name for finger in device.fingers] for name, device in devices.items()} == {
        name: ["X" + name] for name in PAIR_NAMES}
    assert devices["MP"].fingers[0].nets == ("X1_CS", "VB", "VDD", "VDD")


def test_device_that_maps_to_nothing_fails():
    with pytest.raises(SpreadError, match="M2"):
        pair_devices("spread_match_unmatched.spice")
    assert [finger.name for finger in pair_devices("spread_match_unmatched.spice", names=("M1",))["M1"].fingers] == [
        "X0", "X1"]
    with pytest.raises(SpreadError, match="no device XM9"):
        pair_devices(names=("M9",))


def test_devices_on_the_same_nets_fail():
    with pytest.raises(SpreadError, match="cannot be told apart"):
        pair_devices(schematic="spread_match_twins.spice")
    assert pair_devices(schematic="spread_match_twins.spice", names=("M2", "R1"))["M2"].width == 4


def test_garbled_extracted_line_fails():
    with pytest.raises(SpreadError, match="X5"):
        pair_devices("spread_match_garbled.spice")


@pytest.mark.parametrize("good, bad", [
    ("X5 VSS NB TAIL VSS", "X5 VSS NB TAIL"),
    ("w=6 l=0.25", "w=6"),
    ("w=6 l=0.25", "w= l=0.25"),
    ("w=6 l=0.25", "w=6 l=0.25 TAIL"),
    ("w=6 l=0.25", "w=6 l=-0.25"),
    ("_0p35 l=15\nX10", "_0p35 l=15 m=2\nX10"),
    ("Cw0 OUTN VSS 1.2e-15", "= OUTN VSS 1.2e-15"),
    ("Cw0 OUTN VSS 1.2e-15", "Cw0"),
])
def test_each_garbled_line_fails(tmp_path, good, bad):
    text = (CASES / "spread_match_extracted.spice").read_text()
    assert good in text
    (tmp_path / "extracted.spice").write_text(text.replace(good, bad, 1))
    with pytest.raises(SpreadError):
        pair_devices(tmp_path / "extracted.spice")


def test_resistor_chain_must_stay_on_inner_nets(tmp_path):
    text = (CASES / "spread_match_extracted.spice").read_text()
    (tmp_path / "tapped.spice").write_text(text.replace("X12 INP VSS", "X12 a_120_340# VSS"))
    with pytest.raises(SpreadError, match="R3"):
        pair_devices(tmp_path / "tapped.spice")
    (tmp_path / "labelled.spice").write_text(text.replace("a_120_340#", "OUTN"))
    with pytest.raises(SpreadError, match="R3"):
        pair_devices(tmp_path / "labelled.spice")


def test_missing_netlist_or_cell_fails():
    with pytest.raises(SpreadError):
        pair_devices("missing.spice")
    with pytest.raises(SpreadError):
        spread.match_devices(CASES / "spread_cells.spice", CASES / "spread_cells.spice", "saldiv_bias", ("M1",))


def test_garbled_schematic_width_fails():
    with pytest.raises(SpreadError):
        spread.match_devices(CASES / "spread_cells_garbled.spice", CASES / "spread_cells.spice", "saldiv_buffer",
                             spread.BUFFER.names)


# SIGMAS OF FINGERS

def test_fingers_spread_by_their_own_width():
    device = pair_devices()["M1"]
    finger = spread.threshold_sigma("nfet", 3.356e-3, 2, 0.15)
    assert spread.transistor_sigma(3.356e-3, device) == pytest.approx(finger / math.sqrt(2), rel=1e-9)
    whole = pair_devices("spread_match_schematic.spice")["M1"]
    assert spread.transistor_sigma(3.356e-3, whole) == pytest.approx(
        spread.threshold_sigma("nfet", 3.356e-3, 4, 0.15), rel=1e-9)


def test_copies_share_one_draw():
    device = pair_devices()["MP"]
    assert spread.transistor_sigma(5.856e-3, device) == pytest.approx(5.856e-3 / math.sqrt(2 * 0.15), rel=1e-9)


def test_resistor_chain_adds_its_fingers():
    device = pair_devices()["R3"]
    resistors = {"X9": (5000.0, 400.0), "X10": (5000.0, 400.0)}
    one = spread.resistor_sigma(COEFFICIENTS, 0.35, 15, 5000, 400)
    assert spread.network_sigma(COEFFICIENTS, device, resistors) == pytest.approx(one / math.sqrt(2), rel=1e-9)
    del resistors["X10"]
    with pytest.raises(SpreadError):
        spread.network_sigma(COEFFICIENTS, device, resistors)


def test_parallel_resistors_take_their_conductance_shares(tmp_path):
    text = (CASES / "spread_match_extracted.spice").read_text()
    text = text.replace("X11 VSS VSS VSS", "X11 OUTN VDD VSS")
    (tmp_path / "parallel.spice").write_text(text)
    device = pair_devices(tmp_path / "parallel.spice", names=("R1",))["R1"]
    assert [finger.name for finger in device.fingers] == ["X7", "X11"]
    resistors = {"X7": (1500.0, 100.0), "X11": (800.0, 100.0)}
    first = 1600 * spread.resistor_sigma(COEFFICIENTS, 2.85, 13, 1500, 100)
    second = 900 * spread.resistor_sigma(COEFFICIENTS, 2.85, 7.25, 800, 100)
    total = 1 / (1 / 1600 + 1 / 900)
    expected = total * math.hypot(first / 1600 ** 2, second / 900 ** 2)
    assert spread.network_sigma(COEFFICIENTS, device, resistors) == pytest.approx(expected, rel=1e-9)


def test_fingers_of_different_lengths_fail(tmp_path):
    text = (CASES / "spread_match_extracted.spice").read_text()
    (tmp_path / "lengths.spice").write_text(text.replace("as=0.58 ps=4.58 w=2 l=0.15", "as=0.58 ps=4.58 w=2 l=0.18"))
    device = pair_devices(tmp_path / "lengths.spice")["M1"]
    with pytest.raises(SpreadError):
        spread.transistor_sigma(3.356e-3, device)


# CONTROL BLOCK

def test_control_moves_every_finger_and_puts_it_back():
    block = spread.Block("spread_pair", "xpair", CASES / "none.inc",
                         (spread.Step("vth_m1", ("M1",), ("M1", "M2"), -1),
                          spread.Step("res_r3", ("R3",), ("R3",))),
                         ("wrdata {file} v(outp)",))
    text = spread.control(block, pair_devices())
    run = text[text.index("* VTH_M1"):text.index("* RES_R3")]
    for finger in ("x0", "x1"):
        path = f"@m.xpair.{finger}.msky130_fd_pr__nfet_01v8[delvto]"
        assert f"alter {path} = $&value" in run
        assert run.count(f"alter {path} = $saved") == 1
    assert "x2." not in run and "x4." not in run
    assert run.index("tran ") < run.index("alter @m.xpair.x0.msky130_fd_pr__nfet_01v8[delvto] = $saved")
    assert "wrdata vth_m1.txt v(outp)" in run
    resistors = text[text.index("* RES_R3"):]
    for finger in ("x9", "x10"):
        assert f"alter @r.xpair.{finger}.x0.rbody[resistance] = $&value" in resistors
    assert 'echo "X9 $&body $&head" >> resistors.txt' in text
    assert "let head = @r.xpair.x10.x0.rhead[resistance]" in text
    assert text.startswith(".control\nset num_threads=1") and text.rstrip().endswith(".endc")


def test_control_names_schematic_devices_as_before(devices):
    text = spread.control(spread.BUFFER, devices["buffer"])
    assert "alter @m.xbuffer.xm4.msky130_fd_pr__nfet_01v8[delvto] = $&value" in text
    assert "alter @r.xbuffer.xr11.rbody[resistance] = $&value" in text
    assert 'echo "XR12 $&body $&head" >> resistors.txt' in text
    runs = [line.split()[1] for line in text.splitlines() if line.startswith("wrdata")]
    assert runs == ["nominal.txt"] + [f"{step.run}.txt" for step in spread.BUFFER_STEPS]


def test_resistors_read_and_fail():
    assert spread.read_resistors(CASES / "spread_resistors.txt")["XR11"] == (849.517, 115.093)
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


def test_benches_leave_the_control_block_to_the_runs():
    for block in (spread.BUFFER, spread.C2C):
        text = block.bench.read_text().lower()
        assert ".control" not in text and ".csparam vth_step_v" in text and f" {block.cell}" in text
