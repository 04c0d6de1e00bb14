"""Model parameters fitted from the block benches' data files."""

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit, least_squares

from saldiv.model import BOLTZMANN_OVER_Q, Clock, Gate, Half, Latch, Network, Pair, Tail, zero_crossings

LEAST_TAIL = 20e-6       # A, tail current below which a pair's scale is not fitted
AC_DROP_DB = 12.0        # the single-pole fit uses the tracking gain down to this far below its DC value
HALF_ERROR = 0.08        # rms relative error of the pair devices' fit that still passes
FREE_RUN_MATCH = 0.002   # relative error of the model's free-running period that ends its capacitance fit
FREE_RUN_TRIES = 6


class FitError(Exception):
    pass


def read_table(path, columns, least_rows=3):
    """Numbers in columns, one row a line; anything else in the file fails."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from None
    try:
        table = np.array([[float(word) for word in line] for line in lines], dtype=float)
    except ValueError:
        raise FitError(f"{path} has a line that is not numbers") from None
    if table.ndim != 2 or table.shape[0] < least_rows or table.shape[1] != columns:
        raise FitError(f"{path} must hold {columns} columns and at least {least_rows} rows")
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path} holds a value that is not finite")
    return table


# TAIL AND PAIR
def pair_currents(table):
    """Per gate voltage: the sweep, the pair's differential current and its total current.

    Columns are sweep, sweep, gate, current into the P output and into the N output from their
    holding sources. The pair's own current is what the source supplies beyond the gate-0 run.
    """
    gates = np.unique(table[:, 2])
    if len(gates) < 4 or gates[0] != 0.0:
        raise FitError("the pair sweep needs a run with the tail off and at least three more")
    base = table[table[:, 2] == 0.0]
    result = {}
    for gate in gates[1:]:
        rows = table[table[:, 2] == gate]
        if rows.shape != base.shape or not np.allclose(rows[:, 0], base[:, 0]):
            raise FitError(f"the sweep at gate {gate} V does not match the tail-off sweep")
        pair_p = rows[:, 3] - base[:, 3]
        pair_n = rows[:, 4] - base[:, 4]
        result[float(gate)] = (rows[:, 0], pair_n - pair_p, pair_n + pair_p)
    return base, result


def load_resistance(latching_table):
    """Load resistor a side, from the tail-off run with the outputs swept apart."""
    base = latching_table[latching_table[:, 2] == 0.0]
    sweep, difference = base[:, 0], base[:, 3] - base[:, 4]
    slope = np.polyfit(sweep, difference, 1)[0]
    if not slope > 0:
        raise FitError("the load resistance is not positive")
    return 1.0 / slope


def fit_tail(gates, currents, temperature):
    thermal = BOLTZMANN_OVER_Q * (temperature + 273.15)
    if np.max(currents) <= 10 * LEAST_TAIL:
        raise FitError("the tail never conducts in its sweep")

    def ekv(gate, i_spec, vth, slope):
        return Tail(i_spec, vth, slope, thermal).current(gate)

    try:
        values, _ = curve_fit(ekv, gates, currents, p0=(1e-4, 0.5, 1.4),
                              bounds=([1e-7, 0.0, 1.0], [1e-1, 1.2, 3.0]),
                              sigma=np.maximum(currents, LEAST_TAIL), maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise FitError(f"the tail fit failed: {error}") from None
    return Tail(*values, thermal)


def fit_pair(sweeps):
    """tanh scale of each conducting gate step, then V(I) = sqrt(v_weak^2 + I / beta) through them."""
    tails, scales = [], []
    for gate, (sweep, difference, total) in sorted(sweeps.items()):
        tail = float(np.median(total))
        if tail < LEAST_TAIL:
            continue

        def shape(vd, scale):
            return np.tanh(vd / scale)

        try:
            (scale,), _ = curve_fit(shape, sweep, difference / tail, p0=(0.1,), bounds=(1e-3, 2.0))
        except (RuntimeError, ValueError) as error:
            raise FitError(f"the pair fit at gate {gate} V failed: {error}") from None
        tails.append(tail)
        scales.append(scale)
    if len(tails) < 3:
        raise FitError("fewer than three gate steps with the tail conducting")
    tails, scales = np.array(tails), np.array(scales)
    solution = least_squares(lambda p: np.sqrt(p[0] ** 2 + tails / p[1]) - scales, x0=(0.07, 0.01),
                             bounds=([1e-3, 1e-5], [1.0, 10.0]))
    if not solution.success:
        raise FitError("the pair's scale against current did not fit")
    return Pair(*solution.x), tails, scales


def fit_tracking_pole(table):
    """DC gain and time constant of the tracking latch from its AC run (frequency, dB, degrees)."""
    frequency, gain_db = table[:, 0], table[:, 1]
    low = gain_db[0]
    used = gain_db >= low - AC_DROP_DB
    if np.count_nonzero(used) < 5 or np.all(used):
        raise FitError("the tracking AC run does not show its pole")

    def pole(f, gain, corner):
        return 20 * np.log10(gain) - 10 * np.log10(1 + (f / corner) ** 2)

    try:
        (gain, corner), _ = curve_fit(pole, frequency[used], gain_db[used], p0=(10 ** (low / 20), 3e9),
                                      bounds=([1e-3, 1e7], [1e3, 1e12]))
    except (RuntimeError, ValueError) as error:
        raise FitError(f"the tracking pole fit failed: {error}") from None
    return gain, 1.0 / (2 * math.pi * corner)


def fit_latch(folder, temperature):
    tracking = read_table(Path(folder) / "tracking.txt", 5, 20)
    latching = read_table(Path(folder) / "latching.txt", 5, 20)
    ac = read_table(Path(folder) / "tracking_ac.txt", 3, 10)
    r_load = load_resistance(latching)
    _, track = pair_currents(tracking)
    _, hold = pair_currents(latching)
    track_gates = np.array([0.0] + list(track))
    track_currents = np.array([0.0] + [float(np.median(t)) for _, _, t in track.values()])
    hold_gates = np.array([0.0] + list(hold))
    hold_currents = np.array([0.0] + [float(np.median(t)) for _, _, t in hold.values()])
    track_pair, _, _ = fit_pair(track)
    latch_pair, _, _ = fit_pair(hold)
    ac_gain, tau = fit_tracking_pole(ac)
    latch = Latch(r_load, tau / r_load, fit_tail(track_gates, track_currents, temperature),
                  fit_tail(hold_gates, hold_currents, temperature), track_pair, latch_pair)
    return latch, ac_gain


def fit_half(currents, sources, temperature):
    """One device of a pair, from its sweeps' total current against its inputs and common source.

    currents is the sweep table of pair_currents, sources has the columns sweep, sweep, gate,
    input P, input N and common source for the same points.
    """
    thermal = BOLTZMANN_OVER_Q * (temperature + 273.15)
    _, sweeps = pair_currents(currents)
    rows = []
    for gate, (sweep, _, total) in sweeps.items():
        points = sources[sources[:, 2] == gate]
        if points.shape[0] != len(sweep) or not np.allclose(points[:, 0], sweep):
            raise FitError(f"the common-source sweep at gate {gate} V does not match the current sweep")
        rows.append(np.column_stack([total, points[:, 3:6]]))
    rows = np.vstack(rows)
    rows = rows[rows[:, 0] >= LEAST_TAIL]
    if len(rows) < 10:
        raise FitError("too few points with the pair conducting to fit its devices")
    total, input_p, input_n, source = rows.T

    def error(values):
        half = Half(*values, thermal)
        return (half.current(input_p, source) + half.current(input_n, source)) / total - 1

    solution = least_squares(error, x0=(1e-4, 0.5, 1.4, 0.2), bounds=([1e-7, 0.0, 1.0, 0.0], [1e-1, 1.2, 3.0, 1.0]))
    if not solution.success or np.sqrt(np.mean(solution.fun ** 2)) > HALF_ERROR:
        raise FitError("the pair's devices do not fit their common-source sweep")
    return Half(*solution.x, thermal)


def parallel(table, column):
    """Conductance and capacitance of the admittance in columns column (real) and column + 1
    (imaginary) against the frequency in column 0, by least squares over the run."""
    omega = 2 * np.pi * table[:, 0]
    real, imaginary = table[:, column], table[:, column + 1]
    return float(np.mean(real)), float(np.sum(omega * imaginary) / np.sum(omega ** 2))


def read_levels(path, names):
    """Named operating-point values, one "name value" a line."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from None
    values = {}
    for line in lines:
        try:
            name, value = line
            values[name] = float(value)
        except ValueError:
            raise FitError(f"{path} has a line that is not a name and a number") from None
    missing = set(names) - set(values)
    if missing:
        raise FitError(f"{path} lacks {', '.join(sorted(missing))}")
    if not all(math.isfinite(values[name]) for name in names):
        raise FitError(f"{path} holds a value that is not finite")
    return values


def fit_gate(folder, kind, column):
    """Network of one tail gate (kind trk or lat) from its AC runs; column picks the gate's probe in
    the buffer runs."""
    folder = Path(folder)
    couplings = []
    for output in ("clk", "clkb"):
        buffer = read_table(folder / f"buffer_{output}.txt", 7, 10)
        couplings.append(-parallel(buffer, column)[1])
    gate = read_table(folder / f"gate_{kind}.txt", 5, 10)
    source = read_table(folder / f"source_{kind}.txt", 5, 10)
    conductance, total = parallel(gate, 1)
    _, into_drain = parallel(gate, 3)
    _, at_source = parallel(source, 1)
    _, into_gate = parallel(source, 3)
    coupling, drain_gate, gate_drain = float(np.mean(couplings)), -into_drain, -into_gate
    values = Gate(coupling, 1 / conductance if conductance > 0 else -1.0, total - coupling - gate_drain,
                  gate_drain, drain_gate, at_source - drain_gate)
    if not all(value > 0 for value in vars(values).values()):
        raise FitError(f"the {kind} tail gate's network has a value that is not positive: {values}")
    return values


def fit_network(network_folder, pairs_folder, temperature):
    """Buffer outputs, tail-gate networks and pair devices of the kick model."""
    network_folder, pairs_folder = Path(network_folder), Path(pairs_folder)
    levels = read_levels(network_folder / "levels.txt", ["supply"])
    outputs = []
    for output in ("clk", "clkb"):
        buffer = read_table(network_folder / f"buffer_{output}.txt", 7, 10)
        # the output's own admittance is what the drive delivers less what the two shorted gates take
        own = buffer[:, 1:3] + buffer[:, 3:5] + buffer[:, 5:7]
        outputs.append(parallel(np.column_stack([buffer[:, 0], own]), 1))
    conductance, capacitance = np.mean(outputs, axis=0)
    if not (conductance > 0 and capacitance > 0):
        raise FitError("the buffer's output admittance is not a positive conductance and capacitance")
    halves = []
    for kind in ("tracking", "latching"):
        currents = read_table(pairs_folder / f"{kind}.txt", 5, 20)
        sources = read_table(pairs_folder / f"{kind}_source.txt", 6, 20)
        halves.append(fit_half(currents, sources, temperature))
    return Network(1 / conductance, capacitance, fit_gate(network_folder, "trk", 3),
                   fit_gate(network_folder, "lat", 5), halves[0], halves[1], levels["supply"])


def free_run_period(folder, settle=2e-9):
    """Period of the core's free run (time, master output), from its crossings after settle."""
    table = read_table(Path(folder) / "free_run.txt", 2, 100)
    time, master = table[:, 0], table[:, 1]
    if np.any(np.diff(time) <= 0):
        raise FitError("the free run's time does not increase")
    where, _ = zero_crossings(time, master)
    where = where[where >= settle]
    if len(where) < 5:
        raise FitError("the core does not run free, so its period is not known")
    return 2 * float(np.mean(np.diff(where)))


def match_free_run(divider, period, tolerance=FREE_RUN_MATCH, tries=FREE_RUN_TRIES):
    """The divider with its node capacitance scaled until the model runs free at period.

    Without the gate networks the period scales exactly with the node capacitance and one step
    does. The networks' own capacitances do not scale, so the step is repeated.
    """
    for _ in range(tries):
        free = divider.free_period_s()
        if free is None:
            raise FitError("the model does not run free, so its capacitance cannot be fitted")
        if abs(free / period - 1) <= tolerance:
            return divider
        divider = replace(divider, latch=replace(divider.latch, c_node=divider.latch.c_node * period / free))
    raise FitError(f"the model's free run is not within {100 * tolerance:g} % of the core's after {tries} steps")


# BUFFER
def fundamental(time, value, frequency):
    """Mean and amplitude at frequency, by least squares over the whole cycles at the end."""
    cycles = math.floor((time[-1] - time[0]) * frequency)
    if cycles < 2:
        raise FitError("a clock run holds fewer than two whole cycles")
    start = time[-1] - cycles / frequency
    grid = np.linspace(start, time[-1], 40 * cycles + 1)
    sample = np.interp(grid, time, value)
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.ones_like(grid), np.cos(phase), np.sin(phase)])
    (mean, cosine, sine), *_ = np.linalg.lstsq(basis, sample, rcond=None)
    return float(mean), float(math.hypot(cosine, sine))


def limiting(drive, gain, saturation, sharpness):
    linear = gain * drive
    return linear / (1 + (linear / saturation) ** sharpness) ** (1 / sharpness)


def fit_clock(folder, frequency):
    """Tracking and latch tail-gate clocks: level and limiting fundamental from the runs at
    frequency (time, tracking gate, latch gate, drive), the frequency shape from the AC run."""
    ac = read_table(Path(folder) / "clock_ac.txt", 4, 10)
    runs = read_table(Path(folder) / "clock_tran.txt", 4, 100)
    drives = np.unique(runs[:, 3])
    if len(drives) < 4 or np.any(drives <= 0):
        raise FitError("the clock fit needs at least four runs with drive")
    clocks = []
    for column in (1, 2):
        means, amplitudes = [], []
        for drive in drives:
            rows = runs[runs[:, 3] == drive]
            if np.any(np.diff(rows[:, 0]) <= 0):
                raise FitError(f"the clock run at {drive} Vpp does not move forward in time")
            mean, amplitude = fundamental(rows[:, 0], rows[:, column], frequency)
            means.append(mean)
            amplitudes.append(amplitude)
        amplitudes = np.array(amplitudes)
        if np.any(amplitudes <= 0) or np.any(np.diff(amplitudes) <= 0):
            raise FitError("the clock amplitude does not grow with drive")
        f, response = ac[:, 0], ac[:, 2 * column - 1]

        def shape(f, gain, corner):
            return gain / np.sqrt(1 + (f / corner) ** 2)

        try:
            (_, corner), _ = curve_fit(shape, f, response, p0=(response[0], 5e9), bounds=([1e-3, 1e8], [1e2, 1e12]))
            (gain, saturation, sharpness), _ = curve_fit(
                limiting, drives, amplitudes, p0=(amplitudes[0] / drives[0], amplitudes[-1], 2.0),
                sigma=amplitudes, bounds=([1e-3, 1e-3, 0.5], [1e2, 2.0, 10.0]))
        except (RuntimeError, ValueError) as error:
            raise FitError(f"the clock fit failed: {error}") from None
        clocks.append(Clock(float(np.mean(means)), gain, frequency, corner, saturation, sharpness))
    return clocks
