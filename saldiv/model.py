"""Behavioural model of the master-slave CML divider, with parameters fitted from block benches."""

import math
from dataclasses import dataclass, field, replace

import numpy as np

BOLTZMANN_OVER_Q = 8.617333e-5   # V/K
STEPS_PER_CYCLE = 64
CYCLES = 64
JUDGED_CYCLES = 24               # the last input cycles, where lock is judged
LOCK_SPREAD = 0.05               # of an input period, spread of the crossing phase when locked
LOCK_DRIFT = 5e-4                # input periods per input cycle, 0.016 over the transistors' 32-cycle lock window
LEAST_SWING = 0.02               # V, differential latch output that a converter still resolves
TOP_MV = 1200.0                  # the port's largest drive
CEILING_MV = 4800.0              # the model's own search stops here
FLOOR_MV = 1.0


# TAIL DEVICE
@dataclass
class Tail:
    """Saturated tail current against gate voltage, in the EKV form.

    I = i_spec * ln(1 + exp((vg - vth) / (2 n Ut)))^2
    """
    i_spec: float
    vth: float
    slope: float          # n
    thermal: float        # Ut = kT/q

    def current(self, gate):
        x = (np.asarray(gate, dtype=float) - self.vth) / (2 * self.slope * self.thermal)
        return self.i_spec * np.logaddexp(0.0, x) ** 2


# PAIR DEVICE
@dataclass
class Half:
    """Current of one device of a pair against its gate and its source (the pair's common source).

    I = i_spec * ln(1 + exp((vg - vs - vth - body vs) / (2 n Ut)))^2

    The body term carries the threshold's rise with the source above the bulk.
    """
    i_spec: float
    vth: float
    slope: float          # n
    body: float
    thermal: float        # Ut = kT/q

    def current(self, gate, source):
        x = (gate - (1 + self.body) * source - self.vth) / (2 * self.slope * self.thermal)
        return self.i_spec * np.logaddexp(0.0, x) ** 2

    def source(self, gate, current):
        """Source voltage at which the device carries current with its gate at gate."""
        root = np.sqrt(np.maximum(current, 1e-15) / self.i_spec)
        overdrive = 2 * self.slope * self.thermal * (root + np.log(-np.expm1(-root)))
        return (gate - self.vth - overdrive) / (1 + self.body)


# DIFFERENTIAL PAIR
@dataclass
class Pair:
    """Differential drain current of a pair against its input, for a tail current I.

    i = I tanh(vd / V(I)),   V(I) = sqrt(v_weak^2 + I / beta)

    v_weak is the weak-inversion scale (2 n Ut) and beta the pair's strong-inversion factor.
    """
    v_weak: float
    beta: float

    def scale(self, tail):
        return np.sqrt(self.v_weak ** 2 + np.maximum(tail, 0.0) / self.beta)

    def current(self, tail, differential):
        return tail * np.tanh(differential / self.scale(tail))

    def widened(self, factor):
        """The same pair drawn factor times wider: beta scales with width."""
        return replace(self, beta=self.beta * factor)


# BUFFER
@dataclass
class Clock:
    """Single-ended clock at a tail gate, against drive and frequency.

    a(vin, f) = g(f) vin / (1 + (g(f) vin / a_sat)^p)^(1/p)
    g(f) = g_ref sqrt((1 + (f_ref/f_c)^2) / (1 + (f/f_c)^2))

    vin is the open-circuit differential peak-to-peak drive in volts, a the amplitude of the
    fundamental, and the gate sits at level on average. p sets how sharply the buffer limits.
    """
    level: float
    g_ref: float
    f_ref: float
    f_corner: float
    a_sat: float
    sharpness: float

    def gain(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return self.g_ref * np.sqrt((1 + (self.f_ref / self.f_corner) ** 2) / (1 + (frequency / self.f_corner) ** 2))

    def amplitude(self, drive, frequency):
        linear = self.gain(frequency) * np.asarray(drive, dtype=float)
        return linear / (1 + (linear / self.a_sat) ** self.sharpness) ** (1 / self.sharpness)


# LATCH
@dataclass
class Latch:
    """One CML latch: a load R and node capacitance C a side, a tracking and a latch pair with
    their own tails.

    C dv/dt = -v/R + I_T tanh(u / V_T) + I_L tanh(v / V_L)

    u is the latch's input. While the tracking tail conducts the latch is an amplifier of gain
    A = R I_T / V_T and time constant tau_t = R C; while the latch tail conducts it regenerates
    with tau_r = C / (I_L / V_L - 1/R).
    """
    r_load: float
    c_node: float
    track_tail: Tail
    latch_tail: Tail
    track_pair: Pair
    latch_pair: Pair

    def rate(self, v, u, track_tail, latch_tail, track_offset=0.0, latch_offset=0.0):
        """dv/dt of the differential output v for input u and the two tail currents."""
        return (-v / self.r_load + self.track_pair.current(track_tail, u + track_offset)
                + self.latch_pair.current(latch_tail, v + latch_offset)) / self.c_node

    @property
    def tau_track(self):
        return self.r_load * self.c_node

    def tracking_gain(self, tail):
        return self.r_load * tail / self.track_pair.scale(tail)

    def tau_regen(self, tail):
        """Regeneration time constant; infinite or negative when the latch loop gain is below one."""
        excess = tail / self.latch_pair.scale(tail) - 1.0 / self.r_load
        return self.c_node / excess if excess > 0 else math.inf

    def held(self, latch_tail, track_tail):
        """Largest held difference with the tracking pair steered fully against it, 0 if none.

        Solves v = R (I_L tanh(v / V_L) - I_T) for its largest root.
        """
        scale = float(self.latch_pair.scale(latch_tail))
        v = np.linspace(0.0, self.r_load * latch_tail, 4001)[1:]
        balance = self.r_load * (latch_tail * np.tanh(v / scale) - track_tail) - v
        above = np.nonzero(balance >= 0)[0]
        return float(v[above[-1]]) if len(above) else 0.0


# TAIL-GATE NETWORKS
@dataclass
class Gate:
    """A tail gate's network and its tail's common-source node, all capacitances in farads.

    The gate hangs on a buffer output through c_coupling, on its bias line through r_bias and on
    ground through c_gate. The tail couples its gate and drain (the common source) through charges
    that are not reciprocal in saturation: the gate takes c_gate_drain dVd/dt from the drain, and
    the drain c_drain_gate dVg/dt from the gate. The common-source node has c_source to ground.
    """
    c_coupling: float
    r_bias: float
    c_gate: float
    c_gate_drain: float
    c_drain_gate: float
    c_source: float


@dataclass
class Network:
    """The buffer's outputs, the four tail-gate networks and the pairs' devices, for the kick of the
    core's own switching on its tail gates.

    Each buffer output is a current source into r_out and c_out. CLK feeds the master's tracking
    gate and the slave's latch gate, CLKB the other two. The output common mode of each latch
    follows supply - R (I_T + I_L) / 2.
    """
    r_out: float
    c_out: float
    track: Gate
    latch: Gate
    track_half: Half
    latch_half: Half
    supply: float

    # node order of the capacitive block: the four common sources, the four gates, CLK, CLKB;
    # tails in the order master tracking, master latch, slave tracking, slave latch
    def gates(self):
        return (self.track, self.latch, self.track, self.latch)

    def mass(self):
        """Capacitance matrix of the block, from its nodes' charge balance."""
        matrix = np.zeros((10, 10))
        feeds = (0, 1, 1, 0)        # CLK, CLKB, CLKB, CLK
        for index, gate in enumerate(self.gates()):
            source, node, output = index, 4 + index, 8 + feeds[index]
            matrix[source, source] += gate.c_source + gate.c_drain_gate
            matrix[source, node] -= gate.c_drain_gate
            matrix[node, source] -= gate.c_gate_drain
            matrix[node, node] += gate.c_gate + gate.c_gate_drain + gate.c_coupling
            matrix[node, output] -= gate.c_coupling
            matrix[output, node] -= gate.c_coupling
            matrix[output, output] += gate.c_coupling
        matrix[8, 8] += self.c_out
        matrix[9, 9] += self.c_out
        return matrix

    def response(self, frequency, transconductance, conductance):
        """Small-signal gate voltages per ampere of one buffer output's source current.

        transconductance and conductance hold, per tail of the ordering above, the tail's gm and the
        pair's conductance out of its common source at the balanced point. Returns the complex
        voltage of each of the four gates with CLK driven by +1 A and CLKB by -1 A.
        """
        omega = 2 * np.pi * frequency
        admittance = 1j * omega * self.mass().astype(complex)
        for index, gate in enumerate(self.gates()):
            admittance[index, index] += conductance[index]
            admittance[index, 4 + index] += transconductance[index]
            admittance[4 + index, 4 + index] += 1 / gate.r_bias
        admittance[8, 8] += 1 / self.r_out
        admittance[9, 9] += 1 / self.r_out
        drive = np.zeros(10, dtype=complex)
        drive[8], drive[9] = 1.0, -1.0
        return np.linalg.solve(admittance, drive)[4:8]


# MISMATCH
# offsets of one sample, in volts: threshold shifts of the four tails and input offsets of the four pairs
OFFSETS = ("track_tail_master", "latch_tail_master", "track_tail_slave", "latch_tail_slave",
           "track_pair_master", "latch_pair_master", "track_pair_slave", "latch_pair_slave")


@dataclass
class Divider:
    latch: Latch
    clock_track: Clock
    clock_latch: Clock
    offsets: dict = field(default_factory=dict)
    network: Network = None     # None drives the tail gates from ideal sources

    def simulate(self, drive, frequency, offsets=None, cycles=CYCLES, steps=STEPS_PER_CYCLE):
        """Integrate the master-slave loop, by fourth-order Runge-Kutta in input cycles.

        drive (Vpp) and frequency (Hz) are arrays of cases run side by side; offsets maps names of
        OFFSETS to arrays of the same length. Returns the phase grid (input cycles) and the master
        and slave differential outputs, one row a case.
        """
        drive, frequency = np.broadcast_arrays(np.atleast_1d(np.asarray(drive, float)),
                                               np.atleast_1d(np.asarray(frequency, float)))
        cases = drive.shape[0]
        offset = {name: np.zeros(cases) for name in OFFSETS}
        for name, value in (offsets or {}).items():
            if name not in offset:
                raise KeyError(f"unknown offset {name}")
            offset[name] = np.broadcast_to(np.asarray(value, float), (cases,))
        amp_track = self.clock_track.amplitude(drive, frequency)
        amp_latch = self.clock_latch.amplitude(drive, frequency)
        period = 1.0 / frequency

        if self.network is not None:
            slope, start = self.network_loop(amp_track, frequency, offset)
        else:
            slope, start = self.ideal_loop(amp_track, amp_latch, period, offset)
        phase, states = integrate(slope, start, 1.0 / steps, cycles * steps)
        return phase, states[:, 0, :].T, states[:, 1, :].T

    def ideal_loop(self, amp_track, amp_latch, period, offset):
        """The latches' outputs alone, with the tail gates driven by ideal sine sources."""
        latch = self.latch

        def tails(phase):
            swing = np.sin(2 * np.pi * phase)
            track = self.clock_track.level + amp_track * swing
            hold = self.clock_latch.level - amp_latch * swing
            anti_track = self.clock_track.level - amp_track * swing
            anti_hold = self.clock_latch.level + amp_latch * swing
            return (latch.track_tail.current(track - offset["track_tail_master"]),
                    latch.latch_tail.current(hold - offset["latch_tail_master"]),
                    latch.track_tail.current(anti_track - offset["track_tail_slave"]),
                    latch.latch_tail.current(anti_hold - offset["latch_tail_slave"]))

        def slope(phase, state):
            master, slave = state
            track_m, hold_m, track_s, hold_s = tails(phase)
            # the master's inputs are the slave's outputs crossed over
            return np.array([
                period * latch.rate(master, -slave, track_m, hold_m,
                                    offset["track_pair_master"], offset["latch_pair_master"]),
                period * latch.rate(slave, master, track_s, hold_s,
                                    offset["track_pair_slave"], offset["latch_pair_slave"]),
            ])

        start = np.zeros((2, amp_track.shape[0]))
        # a small start away from the balanced point, which ngspice leaves through its seeded noise
        start[0] = 1e-3
        return slope, start

    def balanced(self, offset):
        """Tail currents, output common modes and common sources at the balanced point with the
        gates at their levels, per tail in the network's order."""
        latch, network = self.latch, self.network
        levels = (self.clock_track.level, self.clock_latch.level) * 2
        names = ("track_tail_master", "latch_tail_master", "track_tail_slave", "latch_tail_slave")
        tails = [device.current(level - offset[name]) for device, level, name
                 in zip((latch.track_tail, latch.latch_tail) * 2, levels, names)]
        common = [network.supply - latch.r_load * (tails[0] + tails[1]) / 2,
                  network.supply - latch.r_load * (tails[2] + tails[3]) / 2]
        # the master's tracking pair sees the slave's outputs, every latch pair its own
        inputs = (common[1], common[0], common[0], common[1])
        halves = (network.track_half, network.latch_half) * 2
        sources = [half.source(gate, tail / 2) for half, gate, tail in zip(halves, inputs, tails)]
        return levels, tails, common, sources

    def network_loop(self, amp_track, frequency, offset):
        """Outputs, output common modes, common sources, tail gates and buffer outputs, with the
        buffer's source current scaled so that the master's tracking gate carries the fitted clock."""
        latch, network = self.latch, self.network
        cases = amp_track.shape[0]
        levels, tails, common, sources = self.balanced({name: 0.0 for name in OFFSETS})
        gates = network.gates()
        step = 1e-4
        transconductance = [(device.current(level + step) - device.current(level - step)) / (2 * step)
                            for device, level in zip((latch.track_tail, latch.latch_tail) * 2, levels)]
        halves = (network.track_half, network.latch_half) * 2
        inputs = (common[1], common[0], common[0], common[1])
        conductance = [2 * (half.current(gate, source - step) - half.current(gate, source + step)) / (2 * step)
                       for half, gate, source in zip(halves, inputs, sources)]
        response = np.array([network.response(f, transconductance, conductance)
                             for f in np.unique(frequency)])
        where = np.searchsorted(np.unique(frequency), frequency)
        reach = response[where, 0]
        # the source's phase is turned so that the master's tracking gate follows sin as before
        current = amp_track / np.abs(reach)
        turn = -np.angle(reach)
        inverse = np.linalg.inv(network.mass())
        period = 1.0 / frequency
        r_bias = np.array([gate.r_bias for gate in gates])[:, None]
        level = np.array(levels)[:, None]
        tail_offsets = np.array([offset[name] for name in
                                 ("track_tail_master", "latch_tail_master", "track_tail_slave", "latch_tail_slave")])
        track_tail, latch_tail = latch.track_tail, latch.latch_tail
        track_half, latch_half = network.track_half, network.latch_half

        def slope(phase, state):
            master, slave, common_m, common_s = state[:4]
            source, gate, clock = state[4:8], state[8:12], state[12:14]
            tail = np.array([track_tail.current(gate[0] - tail_offsets[0]),
                             latch_tail.current(gate[1] - tail_offsets[1]),
                             track_tail.current(gate[2] - tail_offsets[2]),
                             latch_tail.current(gate[3] - tail_offsets[3])])
            # the master's inputs are the slave's outputs crossed over
            pair = np.array([track_half.current(common_s - slave / 2, source[0])
                             + track_half.current(common_s + slave / 2, source[0]),
                             latch_half.current(common_m + master / 2, source[1])
                             + latch_half.current(common_m - master / 2, source[1]),
                             track_half.current(common_m + master / 2, source[2])
                             + track_half.current(common_m - master / 2, source[2]),
                             latch_half.current(common_s + slave / 2, source[3])
                             + latch_half.current(common_s - slave / 2, source[3])])
            drive = current * np.sin(2 * np.pi * phase + turn)
            flows = np.concatenate([pair - tail, (level - gate) / r_bias,
                                    [drive - clock[0] / network.r_out, -drive - clock[1] / network.r_out]])
            rates = inverse @ flows
            outputs = np.array([
                latch.rate(master, -slave, pair[0], pair[1], offset["track_pair_master"], offset["latch_pair_master"]),
                latch.rate(slave, master, pair[2], pair[3], offset["track_pair_slave"], offset["latch_pair_slave"]),
                ((network.supply - common_m) / latch.r_load - (pair[0] + pair[1]) / 2) / latch.c_node,
                ((network.supply - common_s) / latch.r_load - (pair[2] + pair[3]) / 2) / latch.c_node,
            ])
            return period * np.concatenate([outputs, rates])

        levels, tails, common, sources = self.balanced(offset)
        start = np.zeros((14, cases))
        # a small start away from the balanced point, which ngspice leaves through its seeded noise
        start[0] = 1e-3
        start[2], start[3] = common
        start[4:8] = np.broadcast_to(np.array(sources), (4, cases))
        start[8:12] = np.array(levels)[:, None]
        return slope, start

    def free_period_s(self, cycles=CYCLES):
        """Period of the master's own oscillation with no clock, None if it does not oscillate.

        With no clock and no gate networks the loop is autonomous, and its period scales exactly with
        the node capacitance.
        """
        reference = 5e9
        phase, master, _ = self.simulate(0.0, reference, cycles=cycles)
        where, _ = zero_crossings(phase, master[0])
        where = where[where >= phase[-1] / 2]
        if len(where) < 5:
            return None
        return 2 * float(np.mean(np.diff(where))) / reference

    def divides(self, drive, frequency, offsets=None):
        """True for each case that ends locked at half the input frequency."""
        phase, master, slave = self.simulate(drive, frequency, offsets)
        return np.array([locked(phase, row) for row in master])

    def sensitivity_mv(self, frequency):
        """Least drive in mVpp at which the model divides, with every larger drive up to the
        ceiling dividing too. None when it does not divide even at the ceiling."""
        grid = np.geomspace(FLOOR_MV, CEILING_MV, 97)
        passing = self.divides(grid / 1000, frequency)
        if not passing[-1]:
            return None
        lowest = len(grid) - 1
        while lowest > 0 and passing[lowest - 1]:
            lowest -= 1
        if lowest == 0:
            return float(grid[0])
        fine = np.geomspace(grid[lowest - 1], grid[lowest], 17)[1:-1]
        passing = self.divides(fine / 1000, frequency)
        above = fine[passing]
        # the fine grid holds the edge between a failing and a passing coarse point
        return float(above[0]) if len(above) else float(grid[lowest])

    def fmax_hz(self, drive, start=4.96e9, stop=20e9):
        """Highest input frequency of the run of dividing frequencies that starts at start."""
        grid = np.arange(start, stop + 1, 0.1e9)
        passing = self.divides(drive, grid)
        if not passing[0]:
            return None
        last = 0
        while last + 1 < len(grid) and passing[last + 1]:
            last += 1
        if last + 1 == len(grid):
            return float(grid[-1])
        fine = np.arange(grid[last], grid[last + 1], 0.01e9)
        passing = self.divides(drive, fine)
        top = 0
        while top + 1 < len(fine) and passing[top + 1]:
            top += 1
        return float(fine[top])

    def iq_phase_error_deg(self, drive, frequency, offsets=None):
        """I/Q phase error of each case, from the master and slave crossings over the judged cycles."""
        phase, master, slave = self.simulate(drive, frequency, offsets)
        return np.array([quadrature_error_deg(phase, m, s) for m, s in zip(master, slave)])


def integrate(slope, start, step, count):
    """Fourth-order Runge-Kutta from start over count steps; returns the grid and every state."""
    grid = np.arange(count + 1) * step
    states = np.empty((count + 1,) + np.shape(start))
    state = states[0] = np.asarray(start, dtype=float)
    for index in range(count):
        x = grid[index]
        k1 = slope(x, state)
        k2 = slope(x + step / 2, state + step / 2 * k1)
        k3 = slope(x + step / 2, state + step / 2 * k2)
        k4 = slope(x + step, state + step * k3)
        state = states[index + 1] = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return grid, states


# LOCK AND PHASE
def zero_crossings(phase, value):
    """Interpolated phases where value changes sign, and the direction (+1 up, -1 down)."""
    sign = np.signbit(value)
    index = np.nonzero(sign[:-1] != sign[1:])[0]
    before, after = value[index], value[index + 1]
    where = phase[index] + (phase[index + 1] - phase[index]) * before / (before - after)
    return where, np.where(after > before, 1, -1)


def locked(phase, value, judged=JUDGED_CYCLES):
    """One crossing per input cycle at a steady phase, with enough swing, over the judged cycles."""
    start = phase[-1] - judged
    window = phase >= start
    if np.max(np.abs(value[window])) < LEAST_SWING:
        return False
    where, direction = zero_crossings(phase, value)
    inside = where >= start
    where, direction = where[inside], direction[inside]
    if len(where) != judged or np.any(direction[1:] == direction[:-1]):
        return False
    fraction = np.exp(2j * np.pi * where)
    spread = math.sqrt(max(0.0, -2 * math.log(max(abs(np.mean(fraction)), 1e-12)))) / (2 * np.pi)
    if spread > LOCK_SPREAD:
        return False
    # A slow slip near the free-running frequency keeps the spread small over the judged cycles, so
    # the crossings' drift is held to about half of the transistor lock test's 0.03 input period.
    cycle = np.arange(judged)
    drift = np.polyfit(cycle, where - cycle, 1)[0]
    return abs(drift) <= LOCK_DRIFT


def signed_delay_deg(phase, master, slave, judged=JUDGED_CYCLES):
    """Delay from I (master) to Q (slave) less 90 degrees, on the mean of the rising and falling
    edges, in degrees of the output period (two input cycles)."""
    start = phase[-1] - judged
    delays = []
    for edge in (1, -1):
        m_where, m_dir = zero_crossings(phase, master)
        s_where, s_dir = zero_crossings(phase, slave)
        m_edges = m_where[(m_dir == edge) & (m_where >= start)]
        s_edges = s_where[(s_dir == edge) & (s_where >= start)]
        for time in m_edges[:-1]:
            later = s_edges[s_edges > time]
            if len(later):
                delays.append(later[0] - time)
    if not delays:
        raise ValueError("no I and Q edges to compare")
    return 360.0 * float(np.mean(delays)) / 2.0 - 90.0


def quadrature_error_deg(phase, master, slave, judged=JUDGED_CYCLES):
    return abs(signed_delay_deg(phase, master, slave, judged))


# KIT MISMATCH
def threshold_sigma(mismatch, width, length):
    """Threshold sigma of one nfet_01v8 (V), from the kit's mismatch coefficient and its geometry terms.

    width is the total width of all fingers, in um, as the kit's subcircuit takes it.
    """
    geometry = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return mismatch * geometry / math.sqrt(width * length)


def phase_sigma_deg(divider, drive, frequency, sigmas):
    """I/Q phase sigma from independent offsets, each moved by its own sigma in both directions.

    sigmas maps names of OFFSETS to volts. The sensitivity of each is taken by a central difference,
    so the sum of squares assumes offsets small enough to act linearly.
    """
    names = list(sigmas)
    cases = 2 * len(names)
    offsets = {name: np.zeros(cases) for name in names}
    for index, name in enumerate(names):
        offsets[name][2 * index] = sigmas[name]
        offsets[name][2 * index + 1] = -sigmas[name]
    phase, master, slave = divider.simulate(np.full(cases, drive), frequency, offsets)
    signed = []
    for m, s in zip(master, slave):
        if not locked(phase, m):
            raise ValueError("a mismatch case did not divide")
        signed.append(signed_delay_deg(phase, m, s))
    parts = {name: (signed[2 * i] - signed[2 * i + 1]) / 2 for i, name in enumerate(names)}
    return math.sqrt(sum(value ** 2 for value in parts.values())), parts


# LATCH WIDTH FOR HOLD
def least_latch_width(latch, clock_track, clock_latch, depth, drawn_width, hold_v=0.2):
    """Least latch-pair width that holds hold_v with the tail gates depth past their levels toward hold.

    At the hold extreme the latch tail is at level + depth and the tracking tail at level - depth,
    its pair steered fully against the held state. Returns the width in um, or None above 8x drawn.
    """
    latch_tail = float(latch.latch_tail.current(clock_latch.level + depth))
    track_tail = float(latch.track_tail.current(clock_track.level - depth))
    for factor in np.geomspace(0.05, 8.0, 400):
        wider = replace(latch, latch_pair=latch.latch_pair.widened(factor))
        if wider.held(latch_tail, track_tail) >= hold_v:
            return float(drawn_width * factor)
    return None
