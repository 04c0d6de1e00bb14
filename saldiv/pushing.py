"""Supply pushing of the LO edge from two dividers on one VCO at two supplies."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from saldiv.measure import MeasureError, crossings, waveform_table

MEASURED_CYCLES = 12       # whole output cycles at the end of the run
PERIOD_TOLERANCE = 1e-3    # of two input periods, over those cycles
EDGE_SPREAD = 0.05         # of the input period, the most an edge may stray from the mean phase
RIPPLE_V = 1e-3            # peak supply ripple for the sideband figure


def read(path):
    """Read a wrdata file with the columns time, VCO, LO I at the first supply, LO I at the second."""
    table = waveform_table(path, 4)
    return table[:, 0], table[:, 1], table[:, 2], table[:, 3]


def read_supplies(path):
    """The input frequency and the two supplies, as three numbers on one line."""
    try:
        words = open(path).read().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    try:
        fin, first, second = (float(word) for word in words)
    except ValueError:
        raise MeasureError(f"{path} must hold three numbers, the input frequency and two supplies") from None
    if not fin > 0 or not (0 < first < 10 and 0 < second < 10) or abs(second - first) < 1e-3:
        raise MeasureError(f"{path} holds {fin} Hz and supplies of {first} and {second} V")
    return fin, first, second


def _phase(times, fin):
    """Circular mean of the times modulo one input period, as a share of it in [0, 1), and the spread."""
    angles = 2 * np.pi * fin * times
    mean = np.angle(np.mean(np.exp(1j * angles)))
    deviation = np.angle(np.exp(1j * (angles - mean)))
    return (mean / (2 * np.pi)) % 1.0, float(np.max(np.abs(deviation)) / (2 * np.pi))


def edge_delay(time, vco, lo, fin, cycles=MEASURED_CYCLES):
    """Delay of the LO edges, rising and falling, after the VCO's rising zero crossing, folded modulo one
    input period, over the last whole output cycles. Fails unless the output runs locked at fin / 2."""
    rises = crossings(time, lo, "rise")
    if len(rises) < cycles + 1:
        raise MeasureError(f"LO I has {len(rises)} rising crossings, fewer than the {cycles + 1} needed")
    rises = rises[-cycles - 1:]
    period = (rises[-1] - rises[0]) / cycles
    if abs(period * fin / 2 - 1) > PERIOD_TOLERANCE:
        raise MeasureError(f"LO I runs at {1e-9 / period:.5g} GHz, not half of {fin / 1e9:.5g} GHz")
    falls = crossings(time, lo, "fall")
    edges = np.concatenate([rises, falls[(falls > rises[0]) & (falls < rises[-1])]])

    references = crossings(time, vco, "rise")
    references = references[references >= rises[0] - 1 / fin]
    if len(references) < 2 * cycles:
        raise MeasureError(f"the VCO has {len(references)} rising crossings over the measured cycles")
    reference, reference_spread = _phase(references, fin)
    if reference_spread > EDGE_SPREAD:
        raise MeasureError("the VCO's zero crossings are not one input period apart")
    phase, spread = _phase(edges, fin)
    if spread > EDGE_SPREAD:
        raise MeasureError(f"an LO edge strays {100 * spread:.1f} % of an input period from the mean, "
                           "so the divider is not locked")
    return ((phase - reference) % 1.0) / fin


def pushing_ps_per_v(delay_first, delay_second, first, second, fin):
    """Change of the folded edge delay over the change of supply. Two runs can settle one input period
    apart, so the difference is folded into half a period either side of zero."""
    period = 1 / fin
    shift = (delay_second - delay_first + period / 2) % period - period / 2
    return 1e12 * shift / (second - first)


def sideband_dbc(pushing, fin, ripple=RIPPLE_V):
    """Sideband on the LO from a sinusoidal supply ripple of the given peak, by narrowband phase
    modulation, 20 log10(pi f_LO t_V V_r)."""
    return 20 * math.log10(math.pi * (fin / 2) * abs(pushing) * 1e-12 * ripple)


def figures(folder):
    folder = Path(folder)
    fin, first, second = read_supplies(folder / "supplies.txt")
    time, vco, lo_first, lo_second = read(folder / "pushing.txt")
    delay_first = edge_delay(time, vco, lo_first, fin)
    delay_second = edge_delay(time, vco, lo_second, fin)
    pushing = pushing_ps_per_v(delay_first, delay_second, first, second, fin)
    result = {
        "delay_ps": 1e12 * delay_first,
        "pushing_ps_v": pushing,
        "pushing_mag_ps_v": abs(pushing),
    }
    if pushing != 0:
        result["sideband_1mv_dbc"] = sideband_dbc(pushing, fin)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding pushing.txt and supplies.txt (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        if not args.folder:
            raise MeasureError("no run folder given and SIGNOFF_DIR is not set")
        result = figures(args.folder)
    except MeasureError as error:
        print(f"pushing: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
