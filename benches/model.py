"""Divider model fitted at this corner, and its sensitivity checked against the transistors.

The fit benches and the transistor runs simulate the cells that signoff gives, so the core is
its extraction wherever it has a layout key.
"""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from saldiv import fit, model, sim, spread  # noqa: E402

FIN = 4.96e9
NOMINAL_V = 0.6
LOWEST_V = 0.3
HOLD_DEPTH_V = 0.1      # tail gates past their levels toward hold, as in the hold bench
COARSE_DB = 1.0
FINE_DB = 0.5
MOST_RUNS = 10
LATCH = ROOT / "xschem" / "saldiv_latch.sch"
CLOCK_BENCH = ROOT / "benches" / "model_clock.inc"
PAIRS_BENCH = ROOT / "benches" / "model_pairs.inc"
NETWORK_BENCH = ROOT / "benches" / "model_network.inc"


# TRANSISTOR CHECK
def transistor_sensitivity(divides_at, start, top=model.TOP_MV, floor=model.FLOOR_MV,
                           coarse_db=COARSE_DB, fine_db=FINE_DB, most_runs=MOST_RUNS):
    """Least dividing drive, by a search in dB from start.

    Steps start at coarse_db and double until the edge is crossed, then the bracket is halved down to
    fine_db. Returns the lowest drive seen to divide and the highest seen to fail below it. Every
    drive above the edge is assumed to divide.
    """
    runs = 0

    def probe(millivolts):
        nonlocal runs
        runs += 1
        if runs > most_runs:
            raise sim.SimulationError(f"no bracket of {fine_db} dB within {most_runs} transistor runs")
        return divides_at(millivolts)

    start = min(max(start, floor), top)
    high = low = None
    step_db = coarse_db
    if probe(start):
        high = start
        while low is None:
            trial = high / 10 ** (step_db / 20)
            if trial < floor:
                return high, None
            if probe(trial):
                high = trial
            else:
                low = trial
            step_db *= 2
    else:
        low = start
        while high is None:
            if low >= top:
                raise sim.SimulationError(f"the divider does not divide at {top:g} mVpp")
            trial = min(low * 10 ** (step_db / 20), top)
            if probe(trial):
                high = trial
            else:
                low = trial
            step_db *= 2
    while 20 * math.log10(high / low) > fine_db + 1e-9:
        middle = math.sqrt(high * low)
        if probe(middle):
            high = middle
        else:
            low = middle
    return high, low


# KIT AND DRAWN SIZES
def latch_sizes(path=LATCH):
    """W and L of each device of the latch schematic, by name."""
    sizes = {}
    for line in Path(path).read_text().splitlines():
        found = re.search(r"name=(M\d+)\s+L=([0-9.]+)\s+W=([0-9.]+)", line)
        if found:
            sizes[found.group(1)] = (float(found.group(3)), float(found.group(2)))
    if not {"M1", "M3", "M5", "M6"} <= set(sizes):
        raise fit.FitError(f"{path} lacks one of the pair or tail devices")
    return sizes


def offset_sigmas(mismatch, sizes):
    def vth(device):
        return model.threshold_sigma(mismatch, *sizes[device])

    pair_track = math.sqrt(2) * vth("M1")
    pair_latch = math.sqrt(2) * vth("M3")
    return {
        "track_tail_master": vth("M5"), "track_tail_slave": vth("M5"),
        "latch_tail_master": vth("M6"), "latch_tail_slave": vth("M6"),
        "track_pair_master": pair_track, "track_pair_slave": pair_track,
        "latch_pair_master": pair_latch, "latch_pair_slave": pair_latch,
    }


def mismatch_sigma(divider, drive, fin, sigmas):
    """The model's I/Q phase sigma, or None with a note where the model does not divide at drive."""
    try:
        return model.phase_sigma_deg(divider, drive, fin, sigmas)
    except ValueError as error:
        print(f"model: no phase sigma at {1000 * drive:g} mVpp: {error}", file=sys.stderr)
        return None, {}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model-only", action="store_true",
                        help="fit and print the model's own figures, with no transistor check")
    parser.add_argument("--clock-only", action="store_true", help="fit and print the tail-gate clocks alone")
    args = parser.parse_args(argv)
    try:
        corner = sim.Corner.from_environment()
        temperature = float(os.environ["SIGNOFF_TEMP"])
        fin = float(os.environ.get("SIGNOFF_FIN", FIN))

        # FIT
        clock_folder = sim.run_deck(corner, "fit_clock", {"vin": NOMINAL_V, "fin": fin}, CLOCK_BENCH)
        clock_track, clock_latch = fit.fit_clock(clock_folder, fin)
        if args.clock_only:
            return 0 if report(clock_figures(clock_track, clock_latch, fin)) else 1
        pairs_folder = sim.run_deck(corner, "fit_pairs", {"vb_trk": clock_track.level}, PAIRS_BENCH)
        tracking, ac_gain = fit.fit_latch(pairs_folder, temperature)
        network_folder = sim.run_deck(corner, "fit_network", {"vin": 0}, NETWORK_BENCH)
        network = fit.fit_network(network_folder, pairs_folder, temperature)
        # The AC run sees the latch pair off. Its capacitance while it conducts is taken from the
        # divider's free run.
        free_core = fit.free_run_period(clock_folder)
        divider = fit.match_free_run(model.Divider(tracking, clock_track, clock_latch, network=network), free_core)
        latch = divider.latch

        # MODEL FIGURES
        predicted = divider.sensitivity_mv(fin)
        fmax = divider.fmax_hz(NOMINAL_V)
        sizes = latch_sizes()
        coefficients = spread.kit_mismatch(corner.header)
        sigmas = offset_sigmas(coefficients["nfet"], sizes)
        core_nominal, parts = mismatch_sigma(divider, NOMINAL_V, fin, sigmas)
        core_lowest, _ = mismatch_sigma(divider, LOWEST_V, fin, sigmas)
        converters = spread.c2c_block(corner, fin, coefficients)
        buffers = {drive: spread.buffer_block(corner, fin, drive, coefficients) for drive in (NOMINAL_V, LOWEST_V)}
        drawn_width = sizes["M3"][0]
        depths = np.linspace(0.05, 0.3, 11)
        widths = [model.least_latch_width(latch, clock_track, clock_latch, depth, drawn_width) for depth in depths]
        least_width = model.least_latch_width(latch, clock_track, clock_latch, HOLD_DEPTH_V, drawn_width)
    except (sim.SimulationError, fit.FitError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    if predicted is None:
        print(f"model: no division up to {model.CEILING_MV:g} mVpp, printed as that ceiling", file=sys.stderr)
        predicted = model.CEILING_MV
    if fmax is None:
        print("model: no division at nominal drive at the first frequency, fmax printed as 0", file=sys.stderr)
        fmax = 0.0
    if least_width is None:
        print(f"model: no latch width up to {8 * drawn_width:g} um holds, printed as that bound", file=sys.stderr)
        least_width = 8 * drawn_width
    record = {
        "fin_hz": fin,
        "r_load_ohm": latch.r_load, "c_node_f": latch.c_node, "c_node_ac_f": tracking.c_node,
        "free_period_s": free_core, "tau_track_s": latch.tau_track,
        "tracking_gain_ac": ac_gain,
        "track_tail": vars(latch.track_tail), "latch_tail": vars(latch.latch_tail),
        "track_pair": vars(latch.track_pair), "latch_pair": vars(latch.latch_pair),
        "clock_track": vars(clock_track), "clock_latch": vars(clock_latch),
        "buffer_output": {"r_out": network.r_out, "c_out": network.c_out},
        "track_gate": vars(network.track), "latch_gate": vars(network.latch),
        "track_half": vars(network.track_half), "latch_half": vars(network.latch_half),
        "supply_v": network.supply,
        "phase_parts_deg": parts,
        "buffer_phase_parts_deg": buffers[NOMINAL_V]["parts_deg"], "c2c_phase_parts_deg": converters["parts_deg"],
        "hold_depth_v": list(depths), "least_latch_width_um": widths,
    }
    Path(corner.folder / "model.json").write_text(json.dumps(record, indent=1, default=float))

    bias_track = float(latch.track_tail.current(clock_track.level))
    bias_latch = float(latch.latch_tail.current(clock_latch.level))
    figures = {
        "vin_mvpp_model": predicted,
        "fmax_ghz": fmax / 1e9,
        **clock_figures(clock_track, clock_latch, fin),
        "latch_width_min_um": least_width,
        "tracking_gain": latch.tracking_gain(bias_track),
        "tau_track_ps": latch.tau_track * 1e12,
        "free_run_ghz": 1e-9 / free_core,
    }
    # the whole divider's sigma, left out where the model does not divide at that drive
    for name, core, drive in (("phase_sigma_deg", core_nominal, NOMINAL_V),
                              ("phase_sigma_300mv_deg", core_lowest, LOWEST_V)):
        if core is not None:
            figures[name] = math.hypot(core, buffers[drive]["phase_sigma_deg"], converters["phase_sigma_deg"])
    if core_nominal is not None:
        figures["phase_sigma_core_deg"] = core_nominal
    figures["phase_sigma_buffer_deg"] = buffers[NOMINAL_V]["phase_sigma_deg"]
    figures["phase_sigma_c2c_deg"] = converters["phase_sigma_deg"]
    regeneration = latch.tau_regen(bias_latch)
    if math.isfinite(regeneration):
        figures["tau_regen_ps"] = regeneration * 1e12
    else:
        print("model: the latch pair does not regenerate at its bias level, so tau_regen_ps is left out",
              file=sys.stderr)
    if not report(figures):
        return 1
    if args.model_only:
        return 0

    # TRANSISTORS
    def divides_at(millivolts):
        params = {"vin": millivolts / 1000, "fin": fin, "ten": "2n", "tstop": "25n"}
        waves, (frequency, enable_at) = sim.run_divider(corner, f"vin_{millivolts:.2f}mv", params)
        verdict = sim.divides(waves, frequency, enable_at)
        print(f"transistors at {millivolts:.2f} mVpp: {'divides' if verdict else 'fails'}", file=sys.stderr,
              flush=True)
        return verdict

    try:
        lowest, failing = transistor_sensitivity(divides_at, predicted)
    except sim.SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    figures = {"vin_mvpp": lowest, "sens_error_db": abs(20 * math.log10(predicted / lowest))}
    if failing is not None:
        figures["vin_fail_mvpp"] = failing
    return 0 if report(figures) else 1


def clock_figures(clock_track, clock_latch, fin):
    return {"clock_trk_300mv_mv": 1000 * float(clock_track.amplitude(LOWEST_V, fin)),
            "clock_lat_300mv_mv": 1000 * float(clock_latch.amplitude(LOWEST_V, fin))}


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return False
    for name, value in figures.items():
        print(f"{name} = {value:.4g}", flush=True)
    return True


if __name__ == "__main__":
    sys.exit(main())
