"""Joins the fingers of each transistor of an extracted cell into one multi-finger device.

Magic gives every finger its own instance, which triples the transistor count of a drawn block and
the time of every run of the divider. Fingers with the same model, length, finger width and
terminal nets become one instance with the summed width, diffusion areas and perimeters and nf set
to the finger count, as the schematic draws them. Capacitors, resistors and MIMs pass unchanged,
and a transistor with all four terminals on one net (a tied dummy) is dropped, because it can
carry no current and its junctions and gate sit on that one net.

    python3 -m saldiv.merge EXTRACTED MERGED
"""

import argparse
import re
import sys
from pathlib import Path

TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
SUMMED = ("w", "ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MergeError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def transistor(words):
    """Name, nets (d, g, s, b), model and numeric parameters of one instance line."""
    if len(words) < 6:
        raise MergeError(f"too few fields: {' '.join(words)}")
    name, nets, model = words[0], words[1:5], words[5]
    params = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise MergeError(f"{name}: {word} is not a parameter")
        try:
            params[key.lower()] = float(value)
        except ValueError:
            raise MergeError(f"{name}: {word} is not a number") from None
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"{name} has no {key}")
    return name, nets, model, params


def merge_lines(lines):
    """The netlist lines with each transistor's fingers joined, in the order of their first finger."""
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt")
    out = []
    groups = {}
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "xX" or not any(TRANSISTOR.match(word) for word in words):
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = transistor(words)
        if drain == gate == source == bulk:
            continue
        nf = params.get("nf", 1.0)
        finger = params["w"] / nf
        key = (model.lower(), params["l"], round(finger, 6), gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                           "l": params["l"], "nf": 0.0, **{field: 0.0 for field in SUMMED}}
            out.append(key)
        group = groups[key]
        # a finger drawn the other way round brings its source areas to the group's drain
        flipped = drain != group["nets"][0]
        for field in SUMMED:
            other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(field, field) if flipped else field
            group[field] += params.get(other, 0.0)
        group["nf"] += nf
    return [item if isinstance(item, str) else device_line(groups[item]) for item in out]


def device_line(group):
    values = " ".join(f"{field}={group[field]:.6g}" for field in ("ad", "pd", "as", "ps", "w"))
    return (f"{group['name']} {' '.join(group['nets'])} {group['model']} {values} "
            f"l={group['l']:.6g} nf={group['nf']:.0f}")


def merge_file(source, target):
    try:
        text = Path(source).read_text()
    except OSError as error:
        raise MergeError(f"cannot read {source}: {error}") from None
    lines = merge_lines(logical_lines(text))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args(argv)
    try:
        merge_file(args.extracted, args.merged)
    except MergeError as error:
        print(f"error: {args.extracted}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
