"""Datasheet table of every row at every corner, from a CI run's values and the configuration."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from saldiv.sim import SENSITIVITY_FLOOR_MV

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_1v62_m40", "ss_1v62_85", "ff_1v98_m40")
SOURCE = {
    "divide": "extracted", "band": "extracted", "sensitivity": "extracted", "hold": "extracted",
    "tails": "extracted", "noise": "extracted, .noise estimate", "model": "model", "model_fit": "model",
    "model_clock": "model", "bias": "schematic", "buffer": "extracted buffer", "c2c": "extracted converter",
    "pushing": "extracted", "divide_off": "extracted",
}
# rows of the model bench that are not the model's alone
ROW_SOURCE = {
    "free_run": "extracted",
    "model_agreement": "model and extracted",
    "model_phase_sigma": "model, with extracted buffer and converter benches",
}
# figures whose search stops at a floor, so a value there is a bound
FLOORS = {"sensitivity.vin_mvpp": SENSITIVITY_FLOOR_MV}
WHERE = re.compile(r"^(?P<corner>\w+?)(?P<at>(?: \w+=[^ ]+)*)(?: sample (?P<sample>\d+))?$")


class TableError(Exception):
    pass


def read_rows(config):
    """Rows of a configuration by name, those of the files it includes first."""
    files, path = [], Path(config)
    while path is not None:
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"cannot read {path}: {error}") from None
        files.insert(0, data)
        path = ROOT / data["include"] if "include" in data else None
    return {row["name"]: row for data in files for row in data.get("spec", [])}


def own_rows(config):
    """Rows of one configuration file alone, by name."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {config}: {error}") from None
    return {row["name"]: row for row in data.get("spec", [])}


def _records(path):
    """Each record of a values file as (row, corner, at, sample or None, value)."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    if not records or set(records[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise TableError(f"{path} is not a values file with row, where, value, unit and netlist")
    for record in records:
        found = WHERE.match(record["where"].strip())
        if not found:
            raise TableError(f"{path}: cannot read where {record['where']!r}")
        try:
            value = float(record["value"])
        except ValueError:
            raise TableError(f"{path}: {record['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}: {record['row']} holds {value}")
        sample = found.group("sample")
        yield (record["row"], found.group("corner"), found.group("at").strip(),
               None if sample is None else int(sample), value)


def read_values(path):
    """Values by (row, corner, at), the worst over samples kept as the largest distance from the limit."""
    values = {}
    for row, corner, at, _, value in _records(path):
        values.setdefault((row, corner, at), []).append(value)
    return values


def worst(row, values):
    """The value furthest past or nearest to the row's limit."""
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    middle = (row["min"] + row["max"]) / 2
    return max(values, key=lambda value: abs(value - middle))


def read_samples(path):
    """Mismatch samples by (row, corner, at), each a list of (sample, value) in file order."""
    samples = {}
    for row, corner, at, sample, value in _records(path):
        if sample is not None:
            samples.setdefault((row, corner, at), []).append((sample, value))
    return samples


def sample_summary(samples):
    """Count, worst sample and its value, and the rms of each sampled row. The worst is the largest,
    since every sampled row is a phase error with a lone maximum."""
    summary = {}
    for key, pairs in samples.items():
        numbers = [number for number, _ in pairs]
        if len(set(numbers)) != len(numbers):
            raise TableError(f"{key[0]} at {key[1]} holds a sample twice")
        worst_sample, worst_value = max(pairs, key=lambda pair: pair[1])
        rms = math.sqrt(sum(value * value for _, value in pairs) / len(pairs))
        summary[key] = {"count": len(pairs), "worst_sample": worst_sample, "worst": worst_value, "rms": rms}
    return summary


def samples_table(summary):
    lines = ["| Row | Drive or frequency | Corner | Samples | Worst | Worst sample | rms |", "|---|---|---|---|---|---|---|"]
    for (name, corner, at), item in sorted(summary.items()):
        lines.append(f"| {name} | {at_text(at)} | {corner} | {item['count']} | {item['worst']:.3g} | "
                     f"{item['worst_sample']} | {item['rms']:.3g} |")
    return "\n".join(lines) + "\n"


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f"<= {row['max']:g}" if "max" in row else f">= {row['min']:g}"


def at_text(at):
    """Sweep settings as read: input frequency in GHz, drive in mVpp, times in ns."""
    words = []
    for item in at.split():
        name, value = item.split("=", 1)
        number = float(value)
        if name == "fin":
            words.append(f"{number / 1e9:.2f} GHz")
        elif name == "vin":
            words.append(f"{1000 * number:g} mVpp")
        elif name in ("ten", "tstop"):
            words.append(f"{'EN at' if name == 'ten' else 'run'} {1e9 * number:g} ns")
        else:
            words.append(item)
    return ", ".join(words)


def value_text(row, value, digits=5, long=False):
    """A value as the tables print it, a figure at its search's floor as the bound that it is."""
    floor = FLOORS.get(row["figure"])
    if floor is not None and value <= floor:
        return f"{floor:g} or less (the search's floor)" if long else f"<= {floor:g} (floor)"
    return f"{value:.{digits}g}"


def table(rows, values):
    heading = "| Row | Drive or frequency | Limit | " + " | ".join(CORNERS) + " | Unit | From |"
    lines = [heading, "|" + "---|" * (len(CORNERS) + 5)]
    for name, row in rows.items():
        variants = sorted({at for (row_name, _, at) in values if row_name == name})
        for at in variants or [""]:
            cells = []
            for corner in CORNERS:
                found = values.get((name, corner, at))
                cells.append(value_text(row, worst(row, found)) if found else "")
            bench = row["figure"].split(".")[0]
            lines.append(f"| {name} | {at_text(at)} | {limit_text(row)} | " + " | ".join(cells)
                         + f" | {row.get('unit', '')} | {ROW_SOURCE.get(name, SOURCE.get(bench, bench))} |")
    return "\n".join(lines) + "\n"


# SPECIFICATION SUMMARY
def met(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def where_text(corner, at, sample):
    words = [corner] + ([at_text(at)] if at else []) + ([f"sample {sample}"] if sample is not None else [])
    return ", ".join(words)


def spec_summary(rows, path):
    """One line a row of rows: its worst value over corners, drives and samples, and where it lies."""
    found = {}
    for name, corner, at, sample, value in _records(path):
        if name in rows:
            found.setdefault(name, []).append((value, corner, at, sample))
    lines = ["| Row | Limit | Worst | Where | Status | From |", "|---|---|---|---|---|---|"]
    for name, row in rows.items():
        if name not in found:
            raise TableError(f"{path} holds no value of the row {name}")
        value = worst(row, [item[0] for item in found[name]])
        _, corner, at, sample = next(item for item in found[name] if item[0] == value)
        status = ("met" if met(row, value) else "missed") + (", stretch" if row.get("stretch") else "")
        bench = row["figure"].split(".")[0]
        limit = " ".join(filter(None, (limit_text(row), row.get("unit"))))
        lines.append(f"| {row.get('about', name)} | {limit} | {value_text(row, value, long=True)} | "
                     f"{where_text(corner, at, sample)} | {status} | {ROW_SOURCE.get(name, SOURCE.get(bench, bench))} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a CI run")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "saldiv.toml"))
    parser.add_argument("--samples", action="store_true", help="the worst sample and the rms of each sampled row")
    parser.add_argument("--summary", action="store_true",
                        help="one line a row of --config alone (not the files it includes): worst value and where")
    args = parser.parse_args(argv)
    try:
        if args.samples:
            summary = sample_summary(read_samples(args.values))
            if not summary:
                raise TableError(f"{args.values} holds no samples")
            print(samples_table(summary), end="")
        elif args.summary:
            print(spec_summary(own_rows(args.config), args.values), end="")
        else:
            print(table(read_rows(args.config), read_values(args.values)), end="")
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
