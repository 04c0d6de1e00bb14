"""Sensitivity from 3 to 6 GHz, transistors and model, at the typical and the hot slow corner, and
division at 300 mVpp above that up to 8 GHz."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_1v62_85")
FREQUENCIES = [3e9 + 0.25e9 * step for step in range(13)]     # model bench, 3.00 to 6.00 GHz
ABOVE = [6.25e9 + 0.25e9 * step for step in range(8)]         # band bench at 300 mVpp, 6.25 to 8.00 GHz
CHECK_MV = 300.0                                              # the band bench's own drive
RATIO = (1.999, 2.001)
HEADER = "corner,fin_ghz,model_mvpp,transistor_mvpp,transistor_fail_mvpp,status"
MET = "met"
NO_DIVISION = "no division at 1200 mVpp"
FAILED = "simulation failed"
DIVIDES_AT_CHECK = "divides at 300 mVpp"
FAILS_AT_CHECK = "fails at 300 mVpp"
STATUSES = (MET, NO_DIVISION, FAILED, DIVIDES_AT_CHECK, FAILS_AT_CHECK)
FIGURE = re.compile(r"^(\w+) = (\S+)$")
PROBE = re.compile(r"^transistors at ([0-9.]+) mVpp: (divides|fails)$")


class SweepError(Exception):
    pass


# MODEL BENCH POINTS
def read_point(log):
    """One point of the sweep from the model bench's log: (model, lowest dividing, highest failing
    below it, status). Transistor drives come from the probe lines, so a run that stopped early
    still gives what it saw."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise SweepError(f"cannot read {log}: {error}") from None
    figures, divided, failed = {}, [], []
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise SweepError(f"{log}: {line!r} is not a number") from None
            continue
        found = PROBE.match(line.strip())
        if found:
            (divided if found.group(2) == "divides" else failed).append(float(found.group(1)))
    model = figures.get("vin_mvpp_model")
    lowest = min(divided) if divided else None
    below = [drive for drive in failed if lowest is None or drive < lowest]
    failing = max(below) if below else None
    if "vin_mvpp" in figures:
        status = MET
    elif "does not divide at" in text:
        status = NO_DIVISION
    else:
        status = FAILED
    return model, lowest, failing, status


# 300 MVPP POINTS
def read_check(values, folder, where):
    """One point above 6 GHz from the band bench: (None, 300 or None, None or 300, status).

    values maps the band row's where to its ratio, from the run's values.csv. A point with no value
    divides only if its post says nothing else went wrong: a post that ran and refused the run as
    unlocked is a failure to divide, and a missing post is a failed simulation.
    """
    if where in values:
        ratio = values[where]
        if RATIO[0] <= ratio <= RATIO[1]:
            return None, CHECK_MV, None, DIVIDES_AT_CHECK
        return None, None, CHECK_MV, FAILS_AT_CHECK
    try:
        post = (Path(folder) / "post.log").read_text()
    except OSError:
        return None, None, None, FAILED
    if post.startswith("measure:"):
        return None, None, CHECK_MV, FAILS_AT_CHECK
    return None, None, None, FAILED


def read_band_values(path):
    """Ratio of the band row by where, from a values.csv; a missing file is no values at all."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except FileNotFoundError:
        return {}
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error}") from None
    values = {}
    for record in records:
        if record.get("row") != "band":
            continue
        try:
            values[record["where"].strip()] = float(record["value"])
        except (KeyError, ValueError):
            raise SweepError(f"{path}: cannot read the band record {record}") from None
    return values


def top_frequency(points, corner):
    """Highest frequency of the corner up to which every point from the lowest divides at 300 mVpp,
    and whether the sweep's own top was reached with no failure."""
    top, ended = None, True
    for fin, (_, lowest, _, status) in sorted((p[1], p[2]) for p in points if p[0] == corner):
        divides = status == DIVIDES_AT_CHECK or (status == MET and lowest is not None and lowest <= CHECK_MV)
        if not divides:
            ended = False
            break
        top = fin
    return top, ended


def top_text(corner, fin, ended):
    if fin is None:
        return f"{corner} does not divide at {CHECK_MV:g} mVpp at the sweep's lowest frequency"
    limit = "the top of the sweep, with no failure" if ended else "the next point fails"
    return f"{corner} divides at {CHECK_MV:g} mVpp up to {fin / 1e9:.2f} GHz ({limit})"


def folder_name(corner, frequency):
    return f"{corner}_fin_{frequency:.1f}"


def where_name(corner, frequency):
    return f"{corner} fin={frequency:.1f}"


def write_csv(path, points, commands, tops=()):
    lines = [
        "# generated by saldiv/sweep.py (make sweep); do not edit",
        *(f"# run: {' '.join(command)}" for command in commands),
        "# transistors: the extracted core with schematic bias, buffer and converters; model: fitted in the same run",
        f"# above 6 GHz the transistors run at {CHECK_MV:g} mVpp only, with no model",
        *(f"# {top_text(corner, fin, ended)}" for corner, fin, ended in tops),
        HEADER,
    ]
    for corner, frequency, (model, lowest, failing, status) in points:
        cells = [corner, f"{frequency / 1e9:.2f}"] + ["" if value is None else f"{value:.2f}"
                                                       for value in (model, lowest, failing)] + [status]
        lines.append(",".join(cells))
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/sensitivity_sweep.csv")
    parser.add_argument("--runs", default="build/sweep", help="signoff's folder for the model bench's runs")
    parser.add_argument("--above-runs", default="build/sweep_above", help="signoff's folder for the 300 mVpp runs")
    parser.add_argument("--jobs", default="8")
    parser.add_argument("--read-only", action="store_true", help="read runs made before, run nothing")
    args = parser.parse_args(argv)
    common = ["--corner", ",".join(CORNERS), "--samples", "0", "-j", args.jobs]
    model = ["signoff", "sim", "signoff/saldiv.toml", "model", *common,
             "--at", "fin=" + ",".join(f"{frequency:.4g}" for frequency in FREQUENCIES), "--out", args.runs]
    above = ["signoff", "sim", "signoff/saldiv.toml", "band", *common,
             "--at", "fin=" + ",".join(f"{frequency:.4g}" for frequency in ABOVE), "--out", args.above_runs]
    if not args.read_only:
        # rows that miss are recorded below, so the command's own verdict is not the sweep's
        for command in (model, above):
            subprocess.run(command, cwd=ROOT)
    points = []
    try:
        for corner in CORNERS:
            for frequency in FREQUENCIES:
                log = ROOT / args.runs / "spec" / "model" / folder_name(corner, frequency) / "command.log"
                points.append((corner, frequency, read_point(log)))
        values = read_band_values(ROOT / args.above_runs / "spec" / "values.csv")
        for corner in CORNERS:
            for frequency in ABOVE:
                folder = ROOT / args.above_runs / "spec" / "band" / folder_name(corner, frequency)
                points.append((corner, frequency, read_check(values, folder, where_name(corner, frequency))))
        tops = [(corner, *top_frequency(points, corner)) for corner in CORNERS]
    except SweepError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    write_csv(ROOT / args.out, points, [model, above], tops)
    failed = [point for point in points if point[2][3] == FAILED]
    print(f"sweep: {len(points)} points, {len(failed)} failed simulations, written to {args.out}")
    for corner, fin, ended in tops:
        print(f"sweep: {top_text(corner, fin, ended)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
