"""Datasheet plots from a CI run's values, the sensitivity sweep and a divide run."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from saldiv import measure, sweep, tables  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "saldiv.toml"
SOFTWARE = "saldiv/plots.py"
SIZE_IN = (6.4, 4.0)       # 640 x 400 px at DPI
DPI = 100

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
MISMATCH_ROWS = {"phase_error_mismatch": "600 mVpp", "phase_error_mismatch_300mv": "300 mVpp"}
SIGMA_ROW = "model_phase_sigma"
SAMPLE = re.compile(r"\bsample (\d+)\b")
RUN = re.compile(r"^make [a-z][a-z-]* at [0-9a-f]{7,40}$")  # a run named by its make target and commit

SWEEP_HEADER = sweep.HEADER.split(",")
CORNER_COLOURS = ["tab:blue", "tab:red", "tab:green", "tab:purple"]

LO_PERIODS = 2
LINE_COLOURS = {"loip": "tab:blue", "loin": "tab:cyan", "loqp": "tab:red", "loqn": "tab:orange"}


class PlotError(Exception):
    pass


# SPECIFICATION LIMITS

def spec_rows(path=CONFIG):
    """Every [[spec]] row of the configuration and the files that it includes, by name."""
    try:
        return tables.read_rows(path)
    except (tables.TableError, KeyError) as error:
        raise PlotError(str(error)) from None


def spec_value(rows, name, key):
    try:
        return rows[name][key]
    except KeyError:
        raise PlotError(f"the specification has no {key} for the row {name}") from None


# VALUES OF A CI RUN

def read_values(path):
    """Rows of a signoff values.csv, each a list of (where, value, unit)."""
    try:
        with open(path, newline="") as handle:
            table = list(csv.reader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    if not table or table[0] != VALUES_HEADER:
        raise PlotError(f"{path} does not begin with the header {','.join(VALUES_HEADER)}")
    rows = {}
    for number, fields in enumerate(table[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise PlotError(f"{path}:{number} holds {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, _ = fields
        rows.setdefault(row, []).append((where, value, unit))
    return rows


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{what} is not finite: {text!r}")
    return value


def _corner(where):
    return where.replace(",", " ").split()[0] if where.strip() else ""


def mismatch_samples(rows, name):
    """Corner, sample numbers and phase errors of a sampled row, in sample order."""
    if name not in rows:
        raise PlotError(f"the values hold no row {name}")
    samples, corners = {}, set()
    for where, value, unit in rows[name]:
        found = SAMPLE.search(where)
        if not found:
            raise PlotError(f"{name} has a value at {where!r}, which names no sample")
        if unit != "deg":
            raise PlotError(f"{name} is in {unit!r}, not deg")
        index = int(found.group(1))
        if index in samples:
            raise PlotError(f"{name} holds sample {index} twice")
        samples[index] = _number(value, f"{name} at {where}")
        corners.add(_corner(where))
    if len(corners) != 1:
        raise PlotError(f"{name} holds samples at {len(corners)} corners, not one")
    indices = sorted(samples)
    if indices != list(range(1, len(indices) + 1)):
        raise PlotError(f"{name} does not hold samples 1 to {len(indices)}: {indices}")
    return corners.pop(), np.array(indices), np.array([samples[index] for index in indices])


def model_sigma(rows, corner):
    """The model's sigma of the phase error at the corner of the mismatch samples."""
    if SIGMA_ROW not in rows:
        raise PlotError(f"the values hold no row {SIGMA_ROW}")
    found = [(where, value, unit) for where, value, unit in rows[SIGMA_ROW] if _corner(where) == corner]
    if len(found) != 1:
        raise PlotError(f"{SIGMA_ROW} holds {len(found)} values at {corner}, not one")
    where, value, unit = found[0]
    if unit != "deg":
        raise PlotError(f"{SIGMA_ROW} is in {unit!r}, not deg")
    sigma = _number(value, SIGMA_ROW)
    if sigma <= 0:
        raise PlotError(f"{SIGMA_ROW} is {sigma}, not positive")
    return sigma


def load_mismatch(path, limits):
    rows = read_values(path)
    series, corners = {}, set()
    for name in MISMATCH_ROWS:
        corner, samples, errors = mismatch_samples(rows, name)
        expected = spec_value(limits, name, "samples")
        if len(samples) != expected:
            raise PlotError(f"{name} holds {len(samples)} samples, not the row's {expected}")
        series[name] = (samples, errors)
        corners.add(corner)
    if len(corners) != 1:
        raise PlotError(f"the mismatch rows are at different corners: {sorted(corners)}")
    corner = corners.pop()
    limit = min(spec_value(limits, name, "max") for name in MISMATCH_ROWS)
    return {"series": series, "corner": corner, "sigma": model_sigma(rows, corner), "limit": limit}


# SENSITIVITY SWEEP

def _optional(text, what):
    return math.nan if text == "" else _number(text, what)


def read_sweep(path):
    """Points of the sweep, one dict each, with what the comment lines say."""
    try:
        with open(path, newline="") as handle:
            text = handle.read().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    notes = [line.lstrip("#").strip() for line in text if line.startswith("#")]
    table = list(csv.reader(line for line in text if line.strip() and not line.startswith("#")))
    if not table or table[0] != SWEEP_HEADER:
        raise PlotError(f"{path} has no header {','.join(SWEEP_HEADER)}")
    points, seen = [], set()
    for number, fields in enumerate(table[1:], start=2):
        if len(fields) != len(SWEEP_HEADER):
            raise PlotError(f"{path}: data line {number} holds {len(fields)} fields, not {len(SWEEP_HEADER)}")
        corner, fin, model, transistor, fail, status = fields
        where = f"{path}: {corner} at {fin} GHz"
        if not corner:
            raise PlotError(f"{path}: data line {number} names no corner")
        point = {
            "corner": corner,
            "fin_ghz": _number(fin, where),
            "model_mvpp": _optional(model, f"{where}, model"),
            "transistor_mvpp": _optional(transistor, f"{where}, transistors"),
            "transistor_fail_mvpp": _optional(fail, f"{where}, failing drive"),
            "status": status,
        }
        if status not in sweep.STATUSES:
            raise PlotError(f"{where}: unknown status {status!r}")
        checked = status in (sweep.DIVIDES_AT_CHECK, sweep.FAILS_AT_CHECK)
        if status != sweep.FAILED and not checked and math.isnan(point["model_mvpp"]):
            raise PlotError(f"{where}: no model figure, though the run did not fail")
        if status == "met" and math.isnan(point["transistor_mvpp"]):
            raise PlotError(f"{where}: met, but no dividing drive is given")
        if status == "no division at 1200 mVpp" and not math.isnan(point["transistor_mvpp"]):
            raise PlotError(f"{where}: no division, but a dividing drive is given")
        for key in ("fin_ghz", "model_mvpp", "transistor_mvpp", "transistor_fail_mvpp"):
            if point[key] <= 0:
                raise PlotError(f"{where}: {key} is {point[key]}, not positive")
        if (corner, point["fin_ghz"]) in seen:
            raise PlotError(f"{where} appears twice")
        seen.add((corner, point["fin_ghz"]))
        points.append(point)
    if not points:
        raise PlotError(f"{path} holds no points")
    return points, notes


def load_sweep(path, limits):
    points, notes = read_sweep(path)
    band = spec_value(limits, "band", "at").get("fin")
    if not band:
        raise PlotError("the band row gives no input frequencies")
    return {"points": points, "notes": notes, "spec_mvpp": spec_value(limits, "sensitivity", "max"),
            "band_ghz": (min(band) / 1e9, max(band) / 1e9)}


# LO WAVEFORMS

def load_lo_run(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}")
    try:
        lines = measure.read_lines(folder / "lines.txt")
        vdd = measure.read_vdd(folder / "vdd.txt")
        fin, _ = measure.read_stimulus(folder / "stimulus.txt")
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    span = LO_PERIODS * 2 / fin
    start = lines.time[-1] - span
    if start < lines.time[0]:
        raise PlotError(f"{folder} holds less than {LO_PERIODS} output periods")
    inside = lines.time >= start
    for name, voltage in lines.voltage.items():
        if len(measure.crossings(lines.time[inside], voltage[inside] - vdd / 2, "rise")) < 1:
            raise PlotError(f"{name.upper()} does not switch in the last {LO_PERIODS} output periods")
    return {"time": lines.time[inside] - start, "voltage": {name: voltage[inside] for name, voltage in
                                                            lines.voltage.items()}, "vdd": vdd, "fin": fin}


# DRAWING

def _figure():
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.grid(True, which="both", color="0.9", linewidth=0.6)
    return figure, axes


def _save(figure, path, sources, description):
    footnote = f"Generated by {SOFTWARE} from {', '.join(sources)}"
    figure.text(0.01, 0.01, footnote, fontsize=6, color="0.45", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    metadata = {"Software": SOFTWARE, "Description": f"{description}. {footnote}."}
    figure.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(figure)


def plot_mismatch(data, path, source):
    figure, axes = _figure()
    sigma = data["sigma"]
    for multiple, shade in ((3, 0.08), (2, 0.14), (1, 0.22)):
        axes.axhspan(0, multiple * sigma, color="tab:green", alpha=shade, linewidth=0,
                     label=f"model, {multiple} sigma ({multiple * sigma:.2g} deg)")
    for (name, label), marker in zip(MISMATCH_ROWS.items(), ("o", "s")):
        samples, errors = data["series"][name]
        axes.plot(samples, errors, marker=marker, linestyle="none", label=f"transistors, {label}")
    axes.axhline(data["limit"], color="black", linestyle="--", linewidth=1,
                 label=f"specification, {data['limit']:g} deg")

    every = np.concatenate([samples for samples, _ in data["series"].values()])
    axes.set_xticks(np.arange(every.min(), every.max() + 1))
    axes.tick_params(axis="x", labelsize=7)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("I/Q phase error (deg)")
    top = max(data["limit"], 3 * sigma, *(errors.max() for _, errors in data["series"].values()))
    axes.set_ylim(0, 1.4 * top)
    axes.set_title(f"I/Q phase error of the mismatch samples at {data['corner']}", fontsize=10)
    axes.legend(fontsize=7, loc="upper center", ncol=3)
    _save(figure, path, [source], "I/Q phase error of each mismatch sample against the model's sigma")


def plot_sweep(data, path, source):
    figure, axes = _figure()
    low, high = data["band_ghz"]
    axes.axvspan(low, high, color="0.85", linewidth=0, label=f"VCO band, {low:.2f} to {high:.2f} GHz")
    axes.axhline(data["spec_mvpp"], color="black", linestyle="--", linewidth=1,
                 label=f"specification, {data['spec_mvpp']:g} mVpp")

    corners = list(dict.fromkeys(point["corner"] for point in data["points"]))
    checks = (sweep.DIVIDES_AT_CHECK, sweep.FAILS_AT_CHECK)
    for index, (corner, colour) in enumerate(zip(corners, CORNER_COLOURS * len(corners))):
        points = sorted((point for point in data["points"] if point["corner"] == corner),
                        key=lambda point: point["fin_ghz"])
        fin = np.array([point["fin_ghz"] for point in points])
        model = np.array([point["model_mvpp"] for point in points])
        transistor = np.array([point["transistor_mvpp"] for point in points])
        fail = np.array([point["transistor_fail_mvpp"] for point in points])
        checked = np.array([point["status"] in checks for point in points])
        axes.plot(fin, model, color=colour, linewidth=1.2, label=f"{corner}, model")
        axes.plot(fin[~checked], transistor[~checked], color=colour, marker="o", markersize=4, linestyle="none",
                  label=f"{corner}, transistors divide")
        axes.plot(fin[~checked], fail[~checked], color=colour, marker="x", markersize=5, linestyle="none",
                  label=f"{corner}, transistors fail")
        # the checks at one drive of every corner fall on one line, so each corner's marks are their own size
        if checked.any():
            size = 6 + 4 * index
            for values, marker, verdict in ((transistor, "o", "divides"), (fail, "x", "fails")):
                if np.any(np.isfinite(values[checked])):
                    axes.plot(fin[checked], values[checked], color=colour, marker=marker, markersize=size,
                              fillstyle="none", linestyle="none", label=f"{corner}, {verdict} at the checked drive")
        lost = np.array([point["status"] == "simulation failed" for point in points])
        if lost.any():
            axes.plot(fin[lost], model[lost], color=colour, marker="$?$", markersize=7, linestyle="none",
                      label=f"{corner}, simulation failed")

    axes.set_yscale("log")
    axes.set_ylim(top=30 * data["spec_mvpp"])
    axes.set_xlabel("input frequency (GHz)")
    axes.set_ylabel("least dividing drive (mVpp)")
    axes.set_title("Sensitivity against input frequency", fontsize=10)
    axes.legend(fontsize=6, loc="upper left", ncol=2)
    description = "least dividing differential drive against input frequency, model and transistors"
    if data["notes"]:
        description += f" (the sweep says: {' / '.join(data['notes'])})"
    _save(figure, path, [source], description)


def plot_lo(data, path, source):
    figure, axes = _figure()
    for name, voltage in data["voltage"].items():
        axes.plot(1e12 * data["time"], voltage, color=LINE_COLOURS[name], linewidth=1.2, label=name.upper())
    axes.axhline(data["vdd"] / 2, color="0.4", linestyle="--", linewidth=1, label="VDD/2")
    axes.set_xlim(0, 1e12 * data["time"][-1])
    axes.set_xlabel("time over the last two output periods (ps)")
    axes.set_ylabel("LO line (V)")
    axes.set_title(f"LO lines into the switch quads, {data['fin'] / 1e9:.2f} GHz in, "
                   f"VDD = {data['vdd']:g} V", fontsize=10)
    axes.legend(fontsize=7, loc="center right")
    _save(figure, path, [source], "single-ended LO waveforms at the mixer switch quads")


# COMMAND

def run_name(text):
    """True for a run named by its make target and commit, such as 'make test at 603c60e'."""
    return bool(text and RUN.match(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", type=Path, help="spec/values.csv of a CI run")
    parser.add_argument("--sweep", type=Path, help="the sensitivity sweep CSV")
    parser.add_argument("--lo-run", type=Path, help="a divide run folder with lines.txt")
    parser.add_argument("--run", help="the run behind --values and --lo-run, as 'make TARGET at COMMIT'")
    parser.add_argument("--sweep-run", help="the run behind --sweep, as 'make sweep at COMMIT'")
    parser.add_argument("--out", type=Path, required=True, help="folder for the PNGs")
    args = parser.parse_args(argv)

    # every input is read before any plot is written, so a bad one leaves no plots behind
    try:
        if not (args.values or args.sweep or args.lo_run):
            raise PlotError("no input given")
        if (args.values or args.lo_run) and not run_name(args.run):
            raise PlotError("--values and --lo-run need --run 'make TARGET at COMMIT'")
        if args.sweep and not run_name(args.sweep_run):
            raise PlotError("--sweep needs --sweep-run 'make sweep at COMMIT'")
        limits = spec_rows() if (args.values or args.sweep) else {}
        jobs = []
        if args.values:
            jobs.append((plot_mismatch, load_mismatch(args.values, limits), "phase_mismatch.png",
                         f"the values of {args.run}"))
        if args.sweep:
            jobs.append((plot_sweep, load_sweep(args.sweep, limits), "sensitivity_sweep.png",
                         f"the sweep of {args.sweep_run}"))
        if args.lo_run:
            jobs.append((plot_lo, load_lo_run(args.lo_run), "lo_waveforms.png",
                         f"the divide run at {args.lo_run.name} of {args.run}"))
        args.out.mkdir(parents=True, exist_ok=True)
        for plot, data, name, source in jobs:
            plot(data, args.out / name, source)
            print(args.out / name)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
