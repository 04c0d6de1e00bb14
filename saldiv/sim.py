"""Runs of the divider bench from a command bench, with the corner's models and cells."""

import os
import subprocess
from pathlib import Path

from saldiv import measure

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "saldiv.spice"
BENCH = ROOT / "benches" / "saldiv_bench.inc"
SENSITIVITY_FLOOR_MV = 40.0   # the sensitivity search's lowest drive, printed when that divides
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SimulationError(Exception):
    pass


class Corner:
    """The models, temperature and supply (header) and the cells (netlist) that signoff gives a command."""

    def __init__(self, header, netlist, folder):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set; run this through signoff") from None


def deck(corner, params, bench=BENCH):
    lines = [
        "* saldiv divider run",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {TOP}",
        ".param " + " ".join(f"{name}={value}" for name, value in params.items()),
        f".include {bench}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, text, timeout=900):
    """Write the deck name.sp in folder and run it, failing unless ngspice ends cleanly in time."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder.name}/{name}: ngspice ran past {timeout} s") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in done.stderr.lower():
        raise SimulationError(f"{folder.name}/{name}: ngspice failed, see {folder / name}.log")


def run_deck(corner, name, params, bench=BENCH, timeout=900):
    """Run one deck of the whole divider in its own folder, and return the folder."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    run_ngspice(folder, "run", deck(corner, params, bench), timeout)
    return folder


def run_divider(corner, name, params, timeout=900):
    """Simulate the whole divider once and return its waveforms and stimulus."""
    folder = run_deck(corner, name, params, BENCH, timeout)
    try:
        return measure.read(folder / "lo.txt"), measure.read_stimulus(folder / "stimulus.txt")
    except measure.MeasureError as error:
        raise SimulationError(f"{name}: {error}") from None


def lock_miss(waves, fin, enable_at):
    """Why the run does not end locked at half the input frequency with I leading Q, or None when it does."""
    try:
        measure.lock(waves, fin, enable_at)
    except measure.MeasureError as error:
        return str(error)
    return None


def divides(waves, fin, enable_at):
    """True when the run ends locked at half the input frequency with I leading Q."""
    return lock_miss(waves, fin, enable_at) is None


def least_drive(divides_at, start, top, floor, steps):
    """Bisect for the least drive that divides, assuming that every larger drive divides too.

    Returns the lowest drive seen to divide, within (top - floor) / 2**steps above the threshold.
    The floor is tried first, because the divider divides there at most corners and one run then
    settles the search.
    """
    if divides_at(floor):
        return floor
    low = floor
    high = start
    if not divides_at(high):
        high = top
        if not divides_at(high):
            raise SimulationError(f"the divider does not divide at {top:g} mVpp")
    for _ in range(steps):
        middle = (low + high) / 2
        if divides_at(middle):
            high = middle
        else:
            low = middle
    return high
