"""Figures of the LO outputs from an ngspice waveform file."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LOCK_CYCLES = 8            # valid output cycles that end the settling
PERIOD_TOLERANCE = 0.02    # of the ideal output period
PHASE_TOLERANCE_DEG = 20.0 # I to Q delay around 90 degrees, settling and locked
LOCKED_CYCLES = 16         # output cycles at the end of a run that the lock test judges
# A locked divider ripples by about 2 ps (0.01 input period at 4.96 GHz), while one running 0.3 % off
# drifts 0.096 input period over 16 output cycles. The window sits a factor of three from both.
PHASE_WINDOW = 0.03        # input periods, peak to peak of the folded phase of I
MEASURED_CYCLES = 4        # whole output cycles at the end of the run
LINES = ("loip", "loin", "loqp", "loqn")
LEVEL_BINS = 100           # histogram of a line's voltage for its low and high levels
START_UP = 1e-9            # left out of the supply current before enable
EN_GUARD = 0.1e-9          # left out of it just before EN rises


class MeasureError(Exception):
    pass


@dataclass
class Waveforms:
    time: np.ndarray
    lo_i: np.ndarray     # LOIP - LOIN
    lo_q: np.ndarray     # LOQP - LOQN
    supply: np.ndarray   # current out of the VDD pin, positive


@dataclass
class Lines:
    time: np.ndarray
    voltage: dict        # single-ended voltage of each of LINES


def waveform_table(path, columns):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0]
    if not _is_number(header[0]):
        lines = lines[1:]
    try:
        table = np.array([[float(word) for word in line] for line in lines])
    except ValueError:
        raise MeasureError(f"{path} has a line that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != columns or len(table) < 3:
        raise MeasureError(f"{path} must hold {columns} columns and at least 3 rows, not {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return table


def read(path):
    """Read a wrdata file with one time column and the columns time, lo_i, lo_q, supply."""
    table = waveform_table(path, 4)
    return Waveforms(table[:, 0], table[:, 1], table[:, 2], table[:, 3])


def read_lines(path):
    """Read a wrdata file with the columns time, LOIP, LOIN, LOQP, LOQN."""
    table = waveform_table(path, 1 + len(LINES))
    return Lines(table[:, 0], {name: table[:, 1 + index] for index, name in enumerate(LINES)})


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def crossings(time, value, edge):
    """Interpolated times at which value crosses zero going up ("rise") or down ("fall")."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    sign = value >= 0
    if edge == "rise":
        index = np.nonzero(~sign[:-1] & sign[1:])[0]
    else:
        index = np.nonzero(sign[:-1] & ~sign[1:])[0]
    before, after = value[index], value[index + 1]
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def _last_cycles(rises, count, what):
    if len(rises) < count + 1:
        raise MeasureError(f"{what} has {len(rises)} rising crossings, fewer than the {count + 1} needed")
    return rises[-count - 1:]


def output_period(waves, cycles=MEASURED_CYCLES):
    """Mean period of I over its last whole cycles."""
    rises = _last_cycles(crossings(waves.time, waves.lo_i, "rise"), cycles, "LO I")
    return (rises[-1] - rises[0]) / cycles


@dataclass
class Lock:
    rises: np.ndarray    # rising crossings of I that bound the judged cycles
    spread: float        # peak to peak of their folded phase, input periods


def folded_spread(times, fin):
    """Peak to peak of the times modulo one input period, in input periods, taken about their circular mean."""
    angles = 2 * np.pi * fin * np.asarray(times)
    centre = np.angle(np.mean(np.exp(1j * angles)))
    deviation = np.angle(np.exp(1j * (angles - centre))) / (2 * np.pi)
    return float(deviation.max() - deviation.min())


def lock(waves, fin, enable_at, cycles=LOCKED_CYCLES):
    """Judge whether the last whole output cycles after enable are locked to the input.

    The VCO in the benches rises through zero at k / fin, so the rising crossings of I are folded
    modulo one input period against that grid. Each cycle must span exactly two input periods, the
    folded phase must stay within PHASE_WINDOW, and the rising crossing of Q must follow that of I
    by 90 degrees within PHASE_TOLERANCE_DEG in every cycle. Raises MeasureError on the first miss.
    """
    rises = crossings(waves.time, waves.lo_i, "rise")
    rises = rises[rises > enable_at]
    if len(rises) < cycles + 1:
        raise MeasureError(f"LO I has {len(rises)} rising crossings after enable, fewer than the "
                           f"{cycles + 1} that bound the {cycles} cycles of the lock test")
    rises = rises[-cycles - 1:]

    # cycle slips
    spans = fin * np.diff(rises)
    slipped = np.nonzero(np.round(spans) != 2)[0]
    if len(slipped):
        first = slipped[0]
        raise MeasureError(f"the output cycle from {1e9 * rises[first]:.4f} ns spans {spans[first]:.2f} input "
                           "periods, not 2, so the divider slipped or is not dividing by two")

    # phase against the VCO
    spread = folded_spread(rises, fin)
    if spread > PHASE_WINDOW:
        raise MeasureError(f"LO I wanders over {spread:.3f} input periods against the VCO in the last {cycles} "
                           f"output cycles, more than {PHASE_WINDOW}, so the divider is not locked")

    # I leading Q
    ideal = 2.0 / fin
    rises_q = crossings(waves.time, waves.lo_q, "rise")
    for start, end in zip(rises[:-1], rises[1:]):
        after = rises_q[(rises_q > start) & (rises_q <= end)]
        if len(after) != 1:
            raise MeasureError(f"the output cycle from {1e9 * start:.4f} ns holds {len(after)} rising "
                               "crossings of Q")
        delay_deg = 360.0 * (after[0] - start) / ideal
        if abs(delay_deg - 90.0) > PHASE_TOLERANCE_DEG:
            raise MeasureError(f"Q follows I by {delay_deg:.1f} degrees in the output cycle from "
                               f"{1e9 * start:.4f} ns, not 90 +-{PHASE_TOLERANCE_DEG:g}")
    return Lock(rises, spread)


def ratio(waves, fin, enable_at, cycles=LOCKED_CYCLES):
    """Input frequency over the output frequency, over the cycles of the lock test, which must pass."""
    rises = lock(waves, fin, enable_at, cycles).rises
    return fin * (rises[-1] - rises[0]) / cycles


def _delays(start, stop, period):
    """For each start, the delay to the next stop, as a share of the period."""
    shares = []
    for moment in start:
        later = stop[stop > moment]
        if len(later):
            shares.append((later[0] - moment) / period)
    return np.array(shares)


def iq_phase_deg(waves, cycles=MEASURED_CYCLES):
    """Delay from I to Q in degrees of the output period, the mean over rising and falling edges.

    I leading Q gives 90. Each edge's delay is taken to the next Q edge of the same sense, so a
    swapped pair reads 270.
    """
    period = output_period(waves, cycles)
    window = waves.time[-1] - (cycles + 1) * period
    shares = []
    for edge in ("rise", "fall"):
        starts = crossings(waves.time, waves.lo_i, edge)
        starts = starts[(starts >= window) & (starts < waves.time[-1] - period)]
        stops = crossings(waves.time, waves.lo_q, edge)
        delays = _delays(starts, stops, period)
        if len(delays) < cycles:
            raise MeasureError(f"only {len(delays)} {edge} edges of I with a Q edge after them")
        shares.append(delays[-cycles:].mean())
    return 360.0 * float(np.mean(shares))


def phase_error_deg(waves, cycles=MEASURED_CYCLES):
    return abs(iq_phase_deg(waves, cycles) - 90.0)


def duty_pct(time, value, cycles=MEASURED_CYCLES):
    """High time over period at the zero crossing, over the last whole cycles."""
    rises = _last_cycles(crossings(time, value, "rise"), cycles, "the output")
    falls = crossings(time, value, "fall")
    high = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if len(inside) != 1:
            raise MeasureError(f"a cycle from {start:.4g} s holds {len(inside)} falling crossings")
        high.append((inside[0] - start) / (end - start))
    return 100.0 * float(np.mean(high))


def mean_supply_ma(waves, cycles=MEASURED_CYCLES):
    """Mean supply current over the last whole output cycles."""
    rises = _last_cycles(crossings(waves.time, waves.lo_i, "rise"), cycles, "LO I")
    inside = (waves.time > rises[0]) & (waves.time < rises[-1])
    time = np.concatenate([[rises[0]], waves.time[inside], [rises[-1]]])
    current = np.interp(time, waves.time, waves.supply)
    return 1e3 * float(np.trapezoid(current, time) / (rises[-1] - rises[0]))


def settle_ns(waves, fin, enable_at):
    """Time from enable to the start of the run of valid output cycles that lasts to the end.

    A cycle of I is valid when its period is within 2% of two input periods and the next rising
    edge of Q follows its rising edge by 90 +-20 degrees. The run must hold at least eight cycles.
    """
    ideal = 2.0 / fin
    rises_i = crossings(waves.time, waves.lo_i, "rise")
    rises_q = crossings(waves.time, waves.lo_q, "rise")
    rises_i = rises_i[rises_i > enable_at]
    if len(rises_i) < LOCK_CYCLES + 1:
        raise MeasureError(f"LO I has {len(rises_i)} rising crossings after enable, fewer than {LOCK_CYCLES + 1}")
    valid = []
    for start, end in zip(rises_i[:-1], rises_i[1:]):
        period_ok = abs((end - start) - ideal) <= PERIOD_TOLERANCE * ideal
        after = rises_q[(rises_q > start) & (rises_q <= end)]
        phase_ok = len(after) == 1 and abs(360.0 * (after[0] - start) / ideal - 90.0) <= PHASE_TOLERANCE_DEG
        valid.append(period_ok and phase_ok)
    if not valid[-1]:
        raise MeasureError("the last output cycle is not valid, so the divider has not settled")
    first = len(valid) - 1
    while first > 0 and valid[first - 1]:
        first -= 1
    if len(valid) - first < LOCK_CYCLES:
        raise MeasureError(f"only {len(valid) - first} valid cycles at the end, fewer than {LOCK_CYCLES}")
    return 1e9 * (rises_i[first] - enable_at)


def state_levels(time, value):
    """Low and high levels of a two-level waveform, the time-weighted mode of each half of its range.

    The extremes are not used because each LO line kicks about 0.1 V past its rail just before
    it switches, which would widen the swing by a tenth.
    """
    weights = np.gradient(time)
    counts, edges = np.histogram(value, bins=LEVEL_BINS, weights=weights)
    half = LEVEL_BINS // 2
    levels = []
    for start, stop in ((0, half), (half, LEVEL_BINS)):
        mode = start + int(np.argmax(counts[start:stop]))
        if not counts[mode] > 0:
            raise MeasureError("the waveform has no level in one half of its range")
        inside = (value >= edges[mode]) & (value <= edges[mode + 1])
        levels.append(float(np.average(value[inside], weights=weights[inside])))
    return levels


def edge_times(time, value, vdd, cycles=MEASURED_CYCLES):
    """Mean 10-90 % rise and fall times of one line over its last whole cycles at vdd/2.

    The 10 and 90 % points are taken from the line's own low and high levels over those cycles.
    """
    middle = value - vdd / 2
    all_rises = crossings(time, middle, "rise")
    all_falls = crossings(time, middle, "fall")
    rises = _last_cycles(all_rises, cycles, "the line")
    falls = all_falls[(all_falls > rises[0]) & (all_falls < rises[-1])]
    if len(falls) != cycles:
        raise MeasureError(f"the line falls {len(falls)} times in its last {cycles} cycles")

    inside = (time >= rises[0]) & (time <= rises[-1])
    low, high = state_levels(time[inside], value[inside])
    if not low < vdd / 2 < high:
        raise MeasureError(f"the line's levels {low:.3g} and {high:.3g} V do not straddle vdd/2")
    ten = low + 0.1 * (high - low)
    ninety = low + 0.9 * (high - low)

    # each edge's 10 and 90 % points must lie between the mid crossings on either side of it
    low_up, low_down = crossings(time, value - ten, "rise"), crossings(time, value - ten, "fall")
    high_up, high_down = crossings(time, value - ninety, "rise"), crossings(time, value - ninety, "fall")
    rise_times = [_span(low_up, high_up, moment, all_falls) for moment in rises[:-1]]
    fall_times = [_span(high_down, low_down, moment, all_rises) for moment in falls]
    return float(np.mean(rise_times)), float(np.mean(fall_times))


def _span(starts, ends, moment, others):
    """From the last start before moment to the first end after it, within the opposite mid crossings."""
    earlier, later = others[others < moment], others[others > moment]
    floor = earlier[-1] if len(earlier) else -np.inf
    ceiling = later[0] if len(later) else np.inf
    starts = starts[(starts > floor) & (starts <= moment)]
    ends = ends[(ends >= moment) & (ends < ceiling)]
    if not len(starts) or not len(ends):
        raise MeasureError(f"the edge at {moment:.4g} s does not reach both its 10 and 90 % levels")
    return ends[0] - starts[-1]


def line_figures(lines, vdd, cycles=MEASURED_CYCLES):
    """Worst edges and the spread of single-ended duty at vdd/2 over the four LO lines."""
    rise, fall, duty = [], [], []
    for name in LINES:
        try:
            edges = edge_times(lines.time, lines.voltage[name], vdd, cycles)
            duty.append(duty_pct(lines.time, lines.voltage[name] - vdd / 2, cycles))
        except MeasureError as error:
            raise MeasureError(f"{name.upper()}: {error}") from None
        rise.append(edges[0])
        fall.append(edges[1])
    return {
        "rise_ps": 1e12 * max(rise),
        "fall_ps": 1e12 * max(fall),
        "duty_se_min_pct": min(duty),
        "duty_se_max_pct": max(duty),
    }


def idd_en_low_na(waves, enable_at):
    """Mean supply current from the end of the start-up to just before EN rises."""
    end = enable_at - EN_GUARD
    if end <= START_UP:
        raise MeasureError(f"enable at {enable_at:.3g} s leaves no time with EN low after the start-up")
    if waves.time[0] > START_UP or waves.time[-1] < end:
        raise MeasureError("the waveforms do not cover the time with EN low")
    inside = (waves.time > START_UP) & (waves.time < end)
    time = np.concatenate([[START_UP], waves.time[inside], [end]])
    current = np.interp(time, waves.time, waves.supply)
    return 1e9 * float(np.trapezoid(current, time) / (end - START_UP))


def divide_figures(waves, fin, enable_at, lines, vdd):
    figures = {
        "ratio": ratio(waves, fin, enable_at),
        "settle_ns": settle_ns(waves, fin, enable_at),
        "phase_error_deg": phase_error_deg(waves),
        "duty_i_pct": duty_pct(waves.time, waves.lo_i),
        "duty_q_pct": duty_pct(waves.time, waves.lo_q),
        "idd_ma": mean_supply_ma(waves),
    }
    figures.update(line_figures(lines, vdd))
    figures["idd_en_low_na"] = idd_en_low_na(waves, enable_at)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return figures


def read_stimulus(path):
    """The input frequency and the enable time that the bench wrote, as two numbers on one line."""
    try:
        words = open(path).read().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    try:
        fin, enable_at = (float(word) for word in words)
    except ValueError:
        raise MeasureError(f"{path} must hold two numbers, the input frequency and the enable time") from None
    if not (fin > 0 and enable_at >= 0):
        raise MeasureError(f"{path} holds a frequency of {fin} and an enable time of {enable_at}")
    return fin, enable_at


def read_vdd(path):
    """The supply voltage that the bench used, one number."""
    try:
        words = open(path).read().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    try:
        (vdd,) = (float(word) for word in words)
    except ValueError:
        raise MeasureError(f"{path} must hold one number, the supply voltage") from None
    if not 0 < vdd < 10:
        raise MeasureError(f"{path} holds a supply of {vdd} V")
    return vdd


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding the bench's files (default: $SIGNOFF_DIR)")
    parser.add_argument("--only", choices=["ratio", "en_low", "divide"], default="divide")
    args = parser.parse_args(argv)
    try:
        if not args.folder:
            raise MeasureError("no run folder given and SIGNOFF_DIR is not set")
        folder = Path(args.folder)
        fin, enable_at = read_stimulus(folder / "stimulus.txt")
        waves = read(folder / "lo.txt")
        if args.only == "ratio":
            figures = {"ratio": ratio(waves, fin, enable_at)}
        elif args.only == "en_low":
            figures = {"idd_en_low_na": idd_en_low_na(waves, enable_at)}
        else:
            lines = read_lines(folder / "lines.txt")
            vdd = read_vdd(folder / "vdd.txt")
            figures = divide_figures(waves, fin, enable_at, lines, vdd)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
