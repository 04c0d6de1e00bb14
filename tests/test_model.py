import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from saldiv import fit, model, sim  # noqa: E402
import model as model_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"
THERMAL = model.BOLTZMANN_OVER_Q * (27 + 273.15)


def simple_latch(r_load=600.0, c_node=50e-15):
    tail = model.Tail(1e-4, 0.5, 1.3, THERMAL)
    return model.Latch(r_load, c_node, tail, tail, model.Pair(0.07, 0.01), model.Pair(0.07, 0.01))


# EQUATIONS
def test_tracking_step_follows_its_exponential():
    latch = simple_latch()
    tail, u = 400e-6, 2e-3          # small input, so tanh is linear
    final = latch.r_load * latch.track_pair.current(tail, u)
    tau = latch.tau_track
    grid, states = model.integrate(lambda t, v: latch.rate(v, u, tail, 0.0), 0.0, tau / 200, 600)
    expected = final * (1 - np.exp(-grid / tau))
    assert np.max(np.abs(states - expected)) < 1e-4 * abs(final)
    assert tau == pytest.approx(30e-12)


def test_regeneration_grows_by_tau_r_log_ratio():
    latch = simple_latch()
    tail = 800e-6
    tau = latch.tau_regen(tail)
    assert 0 < tau < math.inf
    start, end = 1e-6, 1e-4          # far below the pair's scale, so the growth is exponential
    grid, states = model.integrate(lambda t, v: latch.rate(v, 0.0, 0.0, tail), start, tau / 200, 2000)
    reached = grid[np.argmax(states >= end)]
    assert reached == pytest.approx(tau * math.log(end / start), rel=0.01)


def test_weak_latch_does_not_regenerate():
    latch = simple_latch()
    assert latch.tau_regen(1e-6) == math.inf


def test_tail_at_threshold():
    tail = model.Tail(2e-5, 0.6, 1.2, THERMAL)
    assert float(tail.current(0.6)) == pytest.approx(2e-5 * math.log(2) ** 2)
    assert float(tail.current(0.9)) > 10 * float(tail.current(0.6))


def test_clock_is_linear_small_and_limits_large():
    clock = model.Clock(0.9, 0.45, 4.96e9, 2.7e9, 0.24, 2.0)
    assert float(clock.amplitude(0.001, 4.96e9)) == pytest.approx(0.45e-3, rel=1e-3)
    assert float(clock.amplitude(100.0, 4.96e9)) == pytest.approx(0.24, rel=1e-3)
    assert float(clock.gain(2 * 4.96e9)) < float(clock.gain(4.96e9)) < float(clock.gain(3e9))


def test_hold_needs_latch_current_over_tracking_current():
    latch = simple_latch()
    strong = latch.held(800e-6, 50e-6)
    assert strong > 0.3
    assert latch.held(100e-6, 90e-6) == 0.0


def test_threshold_sigma_known_answer():
    geometry = (0.008 * 8 + 0.992) * (0.035 * 7 + 0.965) * (0.001 * 56 + 0.999)
    assert model.threshold_sigma(3.356e-3, 1.0, 1.0) == pytest.approx(3.356e-3 * geometry)
    assert model.threshold_sigma(3.356e-3, 4.0, 1.0) < model.threshold_sigma(3.356e-3, 1.0, 1.0) / 1.9


# LOCK AND PHASE
def square_cycles(cycles=64, steps=64, period=2.0, delay=0.0, swing=0.3):
    phase = np.arange(cycles * steps + 1) / steps
    return phase, swing * np.tanh(2 * np.sin(2 * np.pi * (phase - delay) / period))


def test_locked_at_half_the_input():
    phase, value = square_cycles()
    assert model.locked(phase, value)


def test_not_locked_off_frequency_or_small():
    phase, value = square_cycles(period=2.2)
    assert not model.locked(phase, value)
    phase, value = square_cycles(swing=0.005)
    assert not model.locked(phase, value)


def test_quadrature_sign_and_size():
    phase, master = square_cycles(delay=0.1)
    _, late = square_cycles(delay=0.1 + 0.5 + 0.02)   # Q 0.02 input cycles late: +3.6 degrees
    assert model.signed_delay_deg(phase, master, late) == pytest.approx(3.6, abs=0.05)
    _, early = square_cycles(delay=0.1 + 0.5 - 0.02)
    assert model.signed_delay_deg(phase, master, early) == pytest.approx(-3.6, abs=0.05)
    assert model.quadrature_error_deg(phase, master, early) == pytest.approx(3.6, abs=0.05)


# FITS
def test_read_table_rejects_missing_empty_and_garbled(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_table(tmp_path / "absent.txt", 5)
    with pytest.raises(fit.FitError):
        fit.read_table(CASES / "empty.txt", 5)
    with pytest.raises(fit.FitError):
        fit.read_table(CASES / "garbled.txt", 5)
    with pytest.raises(fit.FitError):
        fit.read_table(CASES / "not_finite.txt", 4)
    with pytest.raises(fit.FitError):
        fit.read_table(CASES / "three_columns.txt", 5)


def pair_table(tail, pair, gates, r_load=650.0):
    rows = []
    sweep = np.linspace(-0.4, 0.4, 41)
    for gate in [0.0] + list(gates):
        current = float(tail.current(gate)) if gate else 0.0
        difference = pair.current(current, sweep) if current else 0 * sweep
        base_p = -(0.15 - sweep / 2) / r_load
        base_n = -(0.15 + sweep / 2) / r_load
        for s, d, bp, bn in zip(sweep, difference, base_p, base_n):
            rows.append([s, s, gate, bp + (current - d) / 2, bn + (current + d) / 2])
    return np.array(rows)


def test_pair_and_tail_fit_recover_known_values():
    tail = model.Tail(2e-5, 0.62, 1.2, THERMAL)
    pair = model.Pair(0.075, 0.012)
    table = pair_table(tail, pair, [0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2])
    assert fit.load_resistance(table) == pytest.approx(650.0, rel=1e-6)
    _, sweeps = fit.pair_currents(table)
    fitted, _, _ = fit.fit_pair(sweeps)
    assert fitted.v_weak == pytest.approx(0.075, rel=0.02)
    assert fitted.beta == pytest.approx(0.012, rel=0.02)
    gates = np.array([0.0] + list(sweeps))
    currents = np.array([0.0] + [float(np.median(total)) for _, _, total in sweeps.values()])
    fitted_tail = fit.fit_tail(gates, currents, 27)
    assert float(fitted_tail.current(0.9)) == pytest.approx(float(tail.current(0.9)), rel=0.02)


def test_pair_fit_needs_the_tail_off_run():
    tail = model.Tail(2e-5, 0.62, 1.2, THERMAL)
    table = pair_table(tail, model.Pair(0.075, 0.012), [0.6, 0.8, 1.0])
    with pytest.raises(fit.FitError):
        fit.pair_currents(table[table[:, 2] != 0.0])


def test_tracking_pole_recovers_gain_and_tau():
    frequency = np.geomspace(1e7, 2e11, 87)
    gain, corner = 1.2, 3.6e9
    db = 20 * np.log10(gain) - 10 * np.log10(1 + (frequency / corner) ** 2)
    table = np.column_stack([frequency, db, np.zeros_like(db)])
    fitted_gain, tau = fit.fit_tracking_pole(table)
    assert fitted_gain == pytest.approx(gain, rel=1e-3)
    assert tau == pytest.approx(1 / (2 * math.pi * corner), rel=1e-3)


def test_tracking_pole_needs_a_roll_off():
    frequency = np.geomspace(1e7, 1e8, 20)
    table = np.column_stack([frequency, np.full(20, 1.3), np.zeros(20)])
    with pytest.raises(fit.FitError):
        fit.fit_tracking_pole(table)


# TRANSISTOR SEARCH
def edge_at(threshold, seen):
    def divides_at(millivolts):
        seen.append(millivolts)
        return millivolts >= threshold
    return divides_at


@pytest.mark.parametrize("start", [20.0, 100.0])
def test_search_brackets_the_edge_from_either_side(start):
    seen = []
    high, low = model_bench.transistor_sensitivity(edge_at(37.0, seen), start)
    assert low < 37.0 <= high
    assert 20 * math.log10(high / low) <= model_bench.FINE_DB + 1e-9
    assert len(seen) <= 9


def test_search_stops_by_count():
    with pytest.raises(sim.SimulationError):
        model_bench.transistor_sensitivity(edge_at(37.0, []), 1000.0, most_runs=3)


def test_search_fails_when_nothing_divides():
    with pytest.raises(sim.SimulationError):
        model_bench.transistor_sensitivity(edge_at(5000.0, []), 600.0)


def test_fundamental_ignores_a_harmonic_and_the_mean():
    frequency = 4.96e9
    time = np.linspace(1e-9, 2e-9, 1001)
    value = 0.9 + 0.05 * np.sin(2 * np.pi * frequency * time + 0.3) + 0.02 * np.sin(2 * np.pi * 1.5 * frequency * time)
    mean, amplitude = fit.fundamental(time, value, frequency)
    assert mean == pytest.approx(0.9, abs=2e-3)
    assert amplitude == pytest.approx(0.05, rel=0.05)


def clock_files(folder, frequency=4.96e9, gain=0.45, saturation=0.24, sharpness=2.0, level=0.91):
    drives = [0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.2]
    time = np.linspace(1e-9, 2e-9, 2001)
    rows = []
    for drive in drives:
        amplitude = fit.limiting(drive, gain, saturation, sharpness)
        track = level + amplitude * np.sin(2 * np.pi * frequency * time)
        latch = level - 0.95 * amplitude * np.sin(2 * np.pi * frequency * time)
        rows.append(np.column_stack([time, track, latch, np.full_like(time, drive)]))
    np.savetxt(folder / "clock_tran.txt", np.vstack(rows))
    f = np.geomspace(1e9, 2e10, 27)
    response = gain / np.sqrt(1 + (f / 3e9) ** 2) * np.sqrt(1 + (frequency / 3e9) ** 2)
    np.savetxt(folder / "clock_ac.txt", np.column_stack([f, response, f, 0.95 * response]))


def test_clock_fit_recovers_gain_limit_and_level(tmp_path):
    clock_files(tmp_path)
    track, latch = fit.fit_clock(tmp_path, 4.96e9)
    assert track.level == pytest.approx(0.91, abs=1e-3)
    assert float(track.amplitude(0.03, 4.96e9)) == pytest.approx(fit.limiting(0.03, 0.45, 0.24, 2.0), rel=0.01)
    assert float(track.amplitude(1.0, 4.96e9)) == pytest.approx(fit.limiting(1.0, 0.45, 0.24, 2.0), rel=0.01)
    assert track.f_corner == pytest.approx(3e9, rel=0.01)
    assert float(latch.amplitude(0.03, 4.96e9)) == pytest.approx(0.95 * float(track.amplitude(0.03, 4.96e9)), rel=0.01)


def test_clock_fit_fails_on_a_shrinking_clock(tmp_path):
    clock_files(tmp_path)
    table = np.loadtxt(tmp_path / "clock_tran.txt")
    last = table[:, 3] == 1.2
    table[last, 1] = 0.91 + 0.1 * (table[last, 1] - 0.91)
    np.savetxt(tmp_path / "clock_tran.txt", table)
    with pytest.raises(fit.FitError):
        fit.fit_clock(tmp_path, 4.96e9)


def test_free_run_period_known_answer(tmp_path):
    time = np.linspace(0, 6e-9, 6001)
    np.savetxt(tmp_path / "free_run.txt", np.column_stack([time, 0.3 * np.sin(2 * np.pi * 2.5e9 * time)]))
    assert fit.free_run_period(tmp_path) == pytest.approx(0.4e-9, rel=1e-3)
    np.savetxt(tmp_path / "free_run.txt", np.column_stack([time, 0.3 + 0 * time]))
    with pytest.raises(fit.FitError):
        fit.free_run_period(tmp_path)


def test_model_free_period_scales_with_capacitance():
    latch = simple_latch()
    clock = model.Clock(0.9, 0.45, 4.96e9, 2.7e9, 0.24, 2.0)
    base = model.Divider(latch, clock, clock).free_period_s()
    assert base is not None
    doubled = model.Divider(replace(latch, c_node=2 * latch.c_node), clock, clock).free_period_s()
    assert doubled == pytest.approx(2 * base, rel=0.01)


# TAIL-GATE NETWORKS
def known_network(r_out=640.0, c_out=24e-15):
    track = model.Gate(133e-15, 1980.0, 34e-15, 4.7e-15, 12e-15, 33e-15)
    latch = model.Gate(131e-15, 2010.0, 30e-15, 4.3e-15, 10.7e-15, 32e-15)
    half = model.Half(2.8e-5, 0.61, 1.2, 0.16, THERMAL)
    return model.Network(r_out, c_out, track, latch, half, replace(half, vth=0.53, body=0.25), 1.8)


def test_half_source_inverts_its_current():
    half = model.Half(2.8e-5, 0.61, 1.2, 0.16, THERMAL)
    source = float(half.source(1.43, 200e-6))
    assert float(half.current(1.43, source)) == pytest.approx(200e-6, rel=1e-9)
    assert float(half.source(1.43, 400e-6)) < source < float(half.source(1.53, 200e-6))


def half_tables(half, gates=(0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2), common=1.65):
    """Pair sweeps of a known device, with a common source that moves with gate and input."""
    currents, sources = [], []
    sweep = np.linspace(-0.4, 0.4, 41)
    for gate in (0.0,) + tuple(gates):
        source = 0.9 - 0.3 * gate + 0.2 * np.abs(sweep)
        input_p, input_n = common + sweep / 2, common - sweep / 2
        if gate:
            into_p, into_n = half.current(input_p, source), half.current(input_n, source)
        else:
            into_p = into_n = 0 * sweep
        for row in zip(sweep, sweep, 0 * sweep + gate, into_p, into_n, input_p, input_n, source):
            currents.append(row[:5])
            sources.append(row[:3] + row[5:])
    return np.array(currents), np.array(sources)


def test_half_fit_recovers_a_known_device():
    half = model.Half(2.8e-5, 0.61, 1.2, 0.16, THERMAL)
    currents, sources = half_tables(half)
    fitted = fit.fit_half(currents, sources, 27)
    assert fitted.vth == pytest.approx(0.61, abs=0.01)
    assert fitted.body == pytest.approx(0.16, abs=0.02)
    assert float(fitted.current(1.6, 0.7)) == pytest.approx(float(half.current(1.6, 0.7)), rel=0.02)


def test_half_fit_fails_on_a_mismatched_sweep():
    currents, sources = half_tables(model.Half(2.8e-5, 0.61, 1.2, 0.16, THERMAL))
    with pytest.raises(fit.FitError):
        fit.fit_half(currents, sources[sources[:, 2] != 0.9], 27)


def test_parallel_known_answer():
    frequency = np.geomspace(1e9, 2e10, 14)
    omega = 2 * np.pi * frequency
    table = np.column_stack([frequency, np.full(14, 1.5e-3), omega * 300e-15])
    conductance, capacitance = fit.parallel(table, 1)
    assert conductance == pytest.approx(1.5e-3)
    assert capacitance == pytest.approx(300e-15)


def test_read_levels_rejects_missing_and_garbled(tmp_path):
    (tmp_path / "levels.txt").write_text("supply 1.62\nlevel_trk 0.85\n")
    assert fit.read_levels(tmp_path / "levels.txt", ["supply"])["supply"] == pytest.approx(1.62)
    with pytest.raises(fit.FitError):
        fit.read_levels(tmp_path / "absent.txt", ["supply"])
    with pytest.raises(fit.FitError):
        fit.read_levels(CASES / "model_levels_garbled.txt", ["supply"])
    with pytest.raises(fit.FitError):
        fit.read_levels(CASES / "model_levels_no_supply.txt", ["supply"])


def network_files(folder, network, gm=(3.2e-3, 2.8e-3), conductance=(5.8e-3, 4.9e-3)):
    """The AC runs of model_network.inc for a known network."""
    frequency = np.geomspace(1e9, 2e10, 14)
    omega = 2 * np.pi * frequency
    track, latch = network.track, network.latch
    own = 1 / network.r_out + 1j * omega * network.c_out
    for name in ("clk", "clkb"):
        into_track, into_latch = -1j * omega * track.c_coupling, -1j * omega * latch.c_coupling
        drive = own - into_track - into_latch
        np.savetxt(folder / f"buffer_{name}.txt", np.column_stack(
            [frequency, drive.real, drive.imag, into_track.real, into_track.imag, into_latch.real, into_latch.imag]))
    for kind, gate, transconductance, at_source in (("trk", track, gm[0], conductance[0]),
                                                    ("lat", latch, gm[1], conductance[1])):
        drive = 1 / gate.r_bias + 1j * omega * (gate.c_coupling + gate.c_gate + gate.c_gate_drain)
        drain = transconductance - 1j * omega * gate.c_drain_gate
        np.savetxt(folder / f"gate_{kind}.txt",
                   np.column_stack([frequency, drive.real, drive.imag, drain.real, drain.imag]))
        source = at_source + 1j * omega * (gate.c_source + gate.c_drain_gate)
        into_gate = -1j * omega * gate.c_gate_drain
        np.savetxt(folder / f"source_{kind}.txt",
                   np.column_stack([frequency, source.real, source.imag, into_gate.real, into_gate.imag]))
    (folder / "levels.txt").write_text(f"supply {network.supply}\n")
    for kind, half in (("tracking", network.track_half), ("latching", network.latch_half)):
        currents, sources = half_tables(half)
        np.savetxt(folder / f"{kind}.txt", currents)
        np.savetxt(folder / f"{kind}_source.txt", sources)


def test_network_fit_recovers_known_values(tmp_path):
    known = known_network()
    network_files(tmp_path, known)
    fitted = fit.fit_network(tmp_path, tmp_path, 27)
    assert fitted.r_out == pytest.approx(640.0, rel=1e-6)
    assert fitted.c_out == pytest.approx(24e-15, rel=1e-6)
    assert fitted.supply == pytest.approx(1.8)
    for name in ("c_coupling", "r_bias", "c_gate", "c_gate_drain", "c_drain_gate", "c_source"):
        assert getattr(fitted.track, name) == pytest.approx(getattr(known.track, name), rel=1e-6)
        assert getattr(fitted.latch, name) == pytest.approx(getattr(known.latch, name), rel=1e-6)
    assert fitted.latch_half.vth == pytest.approx(0.53, abs=0.01)


def test_network_fit_fails_on_a_negative_capacitance_or_a_missing_run(tmp_path):
    known = known_network()
    network_files(tmp_path, replace(known, track=replace(known.track, c_gate=-30e-15)))
    with pytest.raises(fit.FitError):
        fit.fit_network(tmp_path, tmp_path, 27)
    network_files(tmp_path, known)
    (tmp_path / "source_lat.txt").unlink()
    with pytest.raises(fit.FitError):
        fit.fit_network(tmp_path, tmp_path, 27)


def test_network_mass_ties_each_buffer_output_to_its_two_gates():
    mass = known_network().mass()
    # CLK feeds the master's tracking gate and the slave's latch gate, CLKB the other two
    assert mass[8, 4] < 0 and mass[8, 7] < 0 and mass[8, 5] == 0 and mass[8, 6] == 0
    assert mass[9, 5] < 0 and mass[9, 6] < 0 and mass[9, 4] == 0 and mass[9, 7] == 0
    # the drain answers the gate with c_drain_gate, the gate the drain with the smaller c_gate_drain
    assert mass[0, 4] == pytest.approx(-12e-15) and mass[4, 0] == pytest.approx(-4.7e-15)
    assert mass[1, 5] == pytest.approx(-10.7e-15) and mass[5, 1] == pytest.approx(-4.3e-15)


def test_network_response_known_answer():
    network = known_network()
    frequency = 4.96e9
    omega = 2 * np.pi * frequency
    # common sources shorted and no transconductance, so each gate is a divider behind its coupling cap
    gates = network.response(frequency, [0.0] * 4, [1e6] * 4)
    branch = {}
    for name, gate in (("track", network.track), ("latch", network.latch)):
        own = 1 / gate.r_bias + 1j * omega * (gate.c_gate + gate.c_gate_drain)
        coupling = 1j * omega * gate.c_coupling
        branch[name] = (coupling * own / (coupling + own), coupling / (coupling + own))
    output = 1 / (1 / network.r_out + 1j * omega * network.c_out + branch["track"][0] + branch["latch"][0])
    assert gates[0] == pytest.approx(output * branch["track"][1], rel=1e-6)
    assert gates[3] == pytest.approx(output * branch["latch"][1], rel=1e-6)
    assert gates[2] == pytest.approx(-gates[0], rel=1e-6)
    assert gates[1] == pytest.approx(-gates[3], rel=1e-6)


def network_divider(kick_factor=1.0):
    tail = model.Tail(2.5e-5, 0.62, 1.25, THERMAL)
    latch = model.Latch(1000.0, 60e-15, tail, tail, model.Pair(0.07, 0.01), model.Pair(0.07, 0.01))
    network = known_network()
    network = replace(network, track=replace(network.track, c_gate_drain=network.track.c_gate_drain * kick_factor),
                      latch=replace(network.latch, c_gate_drain=network.latch.c_gate_drain * kick_factor))
    clock = model.Clock(0.9, 0.45, 4.96e9, 2.7e9, 0.24, 2.0)
    return model.Divider(latch, clock, clock, network=network)


def gate_swing(divider, cycles=24):
    zero = {name: np.zeros(1) for name in model.OFFSETS}
    slope, start = divider.network_loop(np.zeros(1), np.array([4.96e9]), zero)
    phase, states = model.integrate(slope, start, 1 / 64, cycles * 64)
    late = phase >= cycles / 2
    return float(np.ptp(states[late, 8, 0])), float(np.ptp(states[late, 0, 0]))


def test_core_kicks_its_gates_only_through_the_gate_drain_charge():
    kicked, swing = gate_swing(network_divider())
    assert swing > 0.2
    assert kicked > 2e-3
    quiet, swing = gate_swing(network_divider(1e-6))
    assert swing > 0.2
    assert quiet < 1e-3 * kicked


def test_network_divider_starts_balanced():
    divider = network_divider()
    levels, tails, common, sources = divider.balanced({name: 0.0 for name in model.OFFSETS})
    assert common[0] == pytest.approx(1.8 - 1000.0 * (tails[0] + tails[1]) / 2)
    half = divider.network.track_half
    assert 2 * float(half.current(common[1], sources[0])) == pytest.approx(tails[0], rel=1e-9)


def test_matching_the_free_run_scales_the_capacitance():
    latch = simple_latch()
    clock = model.Clock(0.9, 0.45, 4.96e9, 2.7e9, 0.24, 2.0)
    divider = model.Divider(latch, clock, clock)
    period = 1.2 * divider.free_period_s()
    matched = fit.match_free_run(divider, period)
    assert matched.latch.c_node == pytest.approx(1.2 * latch.c_node, rel=0.01)
    assert matched.free_period_s() == pytest.approx(period, rel=fit.FREE_RUN_MATCH)


def test_matching_the_free_run_fails_without_oscillation():
    weak = model.Tail(1e-9, 1.0, 1.3, THERMAL)
    latch = replace(simple_latch(), track_tail=weak, latch_tail=weak)
    clock = model.Clock(0.9, 0.45, 4.96e9, 2.7e9, 0.24, 2.0)
    with pytest.raises(fit.FitError):
        fit.match_free_run(model.Divider(latch, clock, clock), 4e-10)


def test_slow_slip_is_not_lock():
    phase, value = square_cycles(period=2.004)     # spread 0.014 of a cycle over the judged cycles
    assert not model.locked(phase, value)
    phase, value = square_cycles(period=2.0005)
    assert model.locked(phase, value)
