import math
from pathlib import Path

import numpy as np
import pytest

from saldiv import noise
from saldiv.noise import NoiseError

CASES = Path(__file__).parent / "cases"


# CONVERSION

def test_floor_known_answer():
    # 1 mV rms over a 10 mV/ps crossing is 100 fs, and 2 pi^2 * 2.5 GHz * (100 fs)^2 is 4.9348e-16
    jitter = noise.jitter_s(1e-3, 1e10)
    assert jitter == pytest.approx(1e-13, rel=1e-9)
    assert noise.floor_dbc_hz(jitter, 2.5e9) == pytest.approx(-153.067, abs=0.01)


def test_floor_moves_6_db_with_twice_the_jitter_and_3_db_with_twice_the_frequency():
    base = noise.floor_dbc_hz(1e-13, 2.5e9)
    assert noise.floor_dbc_hz(2e-13, 2.5e9) - base == pytest.approx(6.0206, abs=1e-3)
    assert noise.floor_dbc_hz(1e-13, 5e9) - base == pytest.approx(3.0103, abs=1e-3)


@pytest.mark.parametrize("jitter", [0.0, -1e-13, math.nan, math.inf])
def test_floor_fails_without_a_positive_jitter(jitter):
    with pytest.raises(NoiseError):
        noise.floor_dbc_hz(jitter, 2.48e9)


def test_jitter_takes_the_slope_of_either_sign():
    assert noise.jitter_s(1e-3, -1e10) == noise.jitter_s(1e-3, 1e10) == pytest.approx(1e-13, rel=1e-9)


@pytest.mark.parametrize("slope", [0.0, -0.0, math.nan, math.inf])
def test_jitter_fails_on_a_flat_or_unknown_slope(slope):
    with pytest.raises(NoiseError):
        noise.jitter_s(1e-3, slope)


@pytest.mark.parametrize("sigma", [-1e-3, math.nan])
def test_jitter_fails_on_a_bad_noise(sigma):
    with pytest.raises(NoiseError):
        noise.jitter_s(sigma, 1e10)


# BAND

def test_band_variance_of_the_case_file():
    spectrum = noise.read_columns(CASES / "noise_spectrum.txt")
    variance = noise.band_variance(spectrum["frequency"], spectrum["onoise_spectrum"], 1e9, 11e9)
    assert variance == pytest.approx(1e-6, rel=1e-9)
    jitter = noise.jitter_s(math.sqrt(variance), 1e10)
    assert noise.floor_dbc_hz(jitter, 2.5e9) == pytest.approx(-153.067, abs=0.01)


def test_band_variance_keeps_to_the_band():
    frequency = np.array([1e6, 1e9, 2e9, 3e9, 1e12])
    density = np.array([1.0, 1e-8, 2e-8, 3e-8, 1.0])
    expected = 1e9 * ((1e-16 + 4e-16) / 2 + (4e-16 + 9e-16) / 2)
    assert noise.band_variance(frequency, density, 1e9, 3e9) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("band", [(0.5e9, 11e9), (1e9, 12e9), (5e9, 5e9)])
def test_band_variance_fails_outside_the_spectrum(band):
    spectrum = noise.read_columns(CASES / "noise_spectrum.txt")
    with pytest.raises(NoiseError):
        noise.band_variance(spectrum["frequency"], spectrum["onoise_spectrum"], *band)


def test_band_variance_fails_on_a_negative_density():
    with pytest.raises(NoiseError):
        noise.band_variance([1e9, 2e9], [1e-8, -1e-8], 1e9, 2e9)


# CROSSINGS

FOUT = 2.48e9
AMPLITUDE = 0.4


def sine(stop=4e-9, period=1 / FOUT):
    time = np.arange(0, stop, 1e-12)
    return time, AMPLITUDE * np.sin(2 * np.pi * time / period)


def test_slope_of_a_sine_at_both_edges():
    time, value = sine()
    peak = 2 * np.pi * FOUT * AMPLITUDE
    assert noise.slope_at(time, value, 2 / FOUT, 2e-12) == pytest.approx(peak, rel=1e-3)
    assert noise.slope_at(time, value, 2.5 / FOUT, 2e-12) == pytest.approx(-peak, rel=1e-3)


def test_slope_fails_at_the_end_of_the_run():
    time, value = sine()
    with pytest.raises(NoiseError):
        noise.slope_at(time, value, time[-1] - 1e-12, 2e-12)


def test_locked_rises_are_the_last_ones():
    time, value = sine()
    rises = noise.locked_rises(time, value, 1 / FOUT, 4)
    assert rises == pytest.approx([5 / FOUT, 6 / FOUT, 7 / FOUT, 8 / FOUT, 9 / FOUT], abs=1e-14)


def test_locked_rises_fail_at_the_wrong_period():
    time, value = sine(period=2 / FOUT)
    with pytest.raises(NoiseError):
        noise.locked_rises(time, value, 1 / FOUT, 2)


def test_locked_rises_fail_on_too_few_crossings():
    time, value = sine(stop=1.5e-9)
    with pytest.raises(NoiseError):
        noise.locked_rises(time, value, 1 / FOUT, 4)


# LOAD RESISTORS

def test_resistor_share_counts_each_core_resistor_once():
    totals = noise.read_printed(CASES / "noise_totals.txt")
    assert noise.resistor_share_pct(totals, "xdut.xcore.") == pytest.approx(25.0, rel=1e-6)


def test_silent_resistors_read_zero():
    totals = {"onoise_total": 1e-4, "onoise_total_r.xdut.xcore.x18.x0.rbody": 0.0}
    assert noise.resistor_share_pct(totals, "xdut.xcore.") == 0.0


@pytest.mark.parametrize("totals", [
    {"onoise_total": 1e-4, "onoise_total.m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8": 1e-4},
    {"onoise_total": 0.0, "onoise_total_r.xdut.xcore.x18.x0.rbody": 1e-4},
    {"onoise_total_r.xdut.xcore.x18.x0.rbody": 1e-4},
])
def test_resistor_share_fails_without_resistors_or_total(totals):
    with pytest.raises(NoiseError):
        noise.resistor_share_pct(totals, "xdut.xcore.")


# FILES

@pytest.mark.parametrize("name", ["noise_empty.txt", "noise_garbled.txt", "noise_not_finite.txt",
                                  "noise_names_only.txt", "noise_missing.txt"])
def test_bad_spectrum_files_fail(name):
    with pytest.raises(NoiseError):
        noise.read_columns(CASES / name)


def test_spectrum_whose_frequency_falls_fails(tmp_path):
    lines = (CASES / "noise_spectrum.txt").read_text().splitlines()
    (tmp_path / "spectrum.txt").write_text("\n".join([lines[0], lines[2], lines[1]]) + "\n")
    with pytest.raises(NoiseError):
        noise.read_columns(tmp_path / "spectrum.txt")


@pytest.mark.parametrize("name", ["noise_empty.txt", "noise_totals_garbled.txt", "noise_spectrum.txt",
                                  "noise_not_finite.txt", "noise_missing.txt"])
def test_bad_totals_files_fail(name):
    with pytest.raises(NoiseError):
        noise.read_printed(CASES / name)
