"""Least drive at which the divider divides at 4.96 GHz, by bisection on the VCO amplitude."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from saldiv import sim  # noqa: E402

FIN = 4.96e9
START_MV = 600.0      # nominal drive, which must divide
TOP_MV = 1200.0       # the port's largest drive
STEPS = 6


def divides_at(corner, millivolts):
    params = {"vin": millivolts / 1000, "fin": FIN, "ten": "2n", "tstop": "25n"}
    waves, (fin, enable_at) = sim.run_divider(corner, f"vin_{millivolts:.1f}mv", params)
    miss = sim.lock_miss(waves, fin, enable_at)
    print(f"{millivolts:.1f} mVpp: {'divides' if miss is None else 'fails, ' + miss}", file=sys.stderr, flush=True)
    return miss is None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--steps", type=int, default=STEPS)
    args = parser.parse_args(argv)
    try:
        corner = sim.Corner.from_environment()
        figure = sim.least_drive(lambda millivolts: divides_at(corner, millivolts), START_MV, TOP_MV,
                                 sim.SENSITIVITY_FLOOR_MV, args.steps)
    except sim.SimulationError as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        return 1
    print(f"vin_mvpp = {figure:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
