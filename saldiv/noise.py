"""Jitter and phase noise from a crossing slope and the output noise density of a frozen crossing."""

import math

import numpy as np

from saldiv import measure


class NoiseError(Exception):
    pass


# FILES

def read_columns(path):
    """Read a wrdata file written with wr_vecnames and wr_singlescale into named columns.

    The first column is the scale (time or frequency) and must increase.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise NoiseError(f"{path} must hold a line of names and at least 2 rows")
    names = lines[0]
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise NoiseError(f"{path} has a line that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(names) or len(names) < 2:
        raise NoiseError(f"{path} must hold {len(names)} columns on every row")
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise NoiseError(f"{path}: {names[0]} does not increase")
    return dict(zip(names, table.T))


def read_printed(path):
    """Read the "name = value" lines that ngspice's print writes."""
    values = {}
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from None
    for line in lines:
        name, equals, word = line.rpartition("=")
        try:
            value = float(word)
        except ValueError:
            value = math.nan
        if not equals or not name.strip() or not math.isfinite(value):
            raise NoiseError(f"{path} has a line that is not a name and a finite number: {line.strip()}")
        values[name.strip()] = value
    if not values:
        raise NoiseError(f"{path} is empty")
    return values


# CROSSINGS

def locked_rises(time, value, period, cycles, tolerance=0.005):
    """The last cycles + 1 rising zero crossings, which must lie one period apart."""
    rises = measure.crossings(time, value, "rise")
    if len(rises) < cycles + 1:
        raise NoiseError(f"{len(rises)} rising crossings, fewer than the {cycles + 1} needed")
    rises = rises[-cycles - 1:]
    if np.any(np.abs(np.diff(rises) - period) > tolerance * period):
        raise NoiseError(f"crossings {np.diff(rises)} s apart, not {period:.4g} s, so the divider is not locked")
    return rises


def slope_at(time, value, moment, half_width):
    """Central difference of value across moment, in units per second."""
    if moment - half_width < time[0] or moment + half_width > time[-1]:
        raise NoiseError(f"the crossing at {moment:.4g} s is too close to the end of the run")
    later, earlier = np.interp([moment + half_width, moment - half_width], time, value)
    return (later - earlier) / (2 * half_width)


# CONVERSION

def band_variance(frequency, density, low, high):
    """Variance in V^2 of a one-sided density in V/sqrt(Hz) from low to high, by the trapezoid rule."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or len(frequency) < 2:
        raise NoiseError("the noise spectrum needs at least two points, one density for each frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))) or np.any(density < 0):
        raise NoiseError("the noise spectrum holds a density that is negative or not finite")
    if not low < high:
        raise NoiseError(f"the band from {low:g} to {high:g} Hz is empty")
    margin = 1e-6 * high
    if frequency[0] > low + margin or frequency[-1] < high - margin:
        raise NoiseError(f"the spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover "
                         f"{low:g} to {high:g} Hz")
    inside = (frequency >= low - margin) & (frequency <= high + margin)
    return float(np.trapezoid(density[inside] ** 2, frequency[inside]))


def jitter_s(sigma_v, slope):
    """Rms crossing jitter in seconds, from the rms noise in V and the crossing slope in V/s of either sign."""
    if not (math.isfinite(sigma_v) and sigma_v >= 0):
        raise NoiseError(f"rms noise of {sigma_v} V")
    if not math.isfinite(slope) or slope == 0:
        raise NoiseError(f"a crossing slope of {slope} V/s gives no jitter")
    return sigma_v / abs(slope)


def floor_dbc_hz(jitter, f_out):
    """Phase-noise floor in dBc/Hz of an output at f_out whose crossings each carry this rms jitter."""
    if not (math.isfinite(jitter) and jitter > 0 and math.isfinite(f_out) and f_out > 0):
        raise NoiseError(f"no floor for a jitter of {jitter} s at {f_out} Hz")
    # Two crossings per period sample the phase at 2 f_out. Uncorrelated samples spread their
    # variance (2 pi f_out sigma_t)^2 evenly up to f_out, and L is half the one-sided density of
    # the phase, so L = (2 pi f_out sigma_t)^2 / (2 f_out).
    return 10 * math.log10((2 * math.pi * f_out * jitter) ** 2 / (2 * f_out))


def resistor_share_pct(totals, inside):
    """Share in percent of the integrated output noise power that comes from resistors under inside.

    totals holds ngspice's noise2 plot: onoise_total and, for a resistor, onoise_total_r.PATH with
    its parts onoise_total_r.PATH_thermal and _1overf, which are not counted again.
    """
    total = totals.get("onoise_total")
    if total is None or not total > 0:
        raise NoiseError(f"no positive onoise_total in the noise totals, but {total}")
    parts = [value for name, value in totals.items()
             if name.startswith("onoise_total_r") and inside in name
             and not name.endswith(("_thermal", "_1overf"))]
    if not parts:
        raise NoiseError(f"no resistor under {inside} in the noise totals")
    return 100 * sum(value ** 2 for value in parts) / total ** 2
