"""Additive phase-noise floor of the divider at 3 MHz offset, an estimate from .noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so the floor is an
estimate from .noise on the master latch frozen at the operating point of its output crossing.
The estimate leaves out:
- noise of the buffer, the bias block and the VCO source, because noiseless sources hold the tail gates
- noise of the slave, because noiseless sources hold the master inputs (QP, QN)
- the jitter that the converter adds between IP, IN and the LO outputs
- flicker noise at the 3 MHz offset itself, because the band from 3 MHz up is counted as white
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from saldiv import noise, sim  # noqa: E402

FIN = 4.96e9
VIN = 0.6                # nominal drive, open-circuit differential peak to peak
OFFSET = 3e6
BAND_TOP = 300e9         # five decades above the offset, so the sweep ends on a point
STOP = "8n"
CYCLES = 4               # output cycles at the end of the transient, each with one rising crossing
HALF_WIDTH = 2e-12       # each side of a crossing for its slope
HOLD_TOLERANCE = 1e-3    # V, frozen nodes against their crossing values
TOTAL_TOLERANCE = 0.05   # integrated spectrum against ngspice's own total

MIXER_LOAD = Path(__file__).resolve().parent / "mixer_load.inc"
HOLDS = ["cktm", "cklm", "ckts", "ckls", "qp", "qn"]

DIVIDER = """\
* SUPPLY, REFERENCE, ENABLE
vdd vdd 0 {vdd}
iref vdd iref 10u
ven en 0 {vdd}

* VCO THROUGH 100 OHM DIFFERENTIAL
vcm_vco vco_cm 0 0.9
vvco_p vco_p vco_cm sin(0 {vin / 4} {fin})
vvco_n vco_cm vco_n sin(0 {vin / 4} {fin})
rsource_p vco_p vinp 50
rsource_n vco_n vinn 50

xdut vdd 0 iref en vinp vinn loip loin loqp loqn saldiv

.include MIXER_LOAD
"""


# DECKS

def tail_nets(netlist):
    """The master's tail nets under xdut, as the extraction or the schematic names them."""
    text = Path(netlist).read_text().lower()
    if re.search(r"\bxmaster_tail_trk\b", text) and re.search(r"\bxmaster_tail_lat\b", text):
        return {"tail_trk": "xdut.xcore.xmaster_tail_trk", "tail_lat": "xdut.xcore.xmaster_tail_lat"}
    if re.search(r"\btail_trk\b", text) and re.search(r"\btail_lat\b", text) and "saldiv_latch" in text:
        return {"tail_trk": "xdut.xcore.xmaster.tail_trk", "tail_lat": "xdut.xcore.xmaster.tail_lat"}
    raise sim.SimulationError(f"no master tail nets (tail_trk, tail_lat) in {netlist}")


def head(corner, title):
    return "\n".join([
        f"* {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {sim.TOP}",
        f".param vin={VIN} fin={FIN}",
        ".options sparse",
        "",
        DIVIDER.replace("MIXER_LOAD", str(MIXER_LOAD)),
    ])


def transient_deck(corner, nets):
    vectors = " ".join(f"v({net})" for net in nets.values())
    return head(corner, "saldiv noise bench, transient to the master crossing") + f"""
* EN is high from the start, so one pulse across the master outputs picks the first state.
ikick xdut.ip xdut.in pulse(0 20u 0 10p 10p 50p 1)

.control
set num_threads=1
save {vectors}
tran 1p {STOP}
set wr_singlescale
set wr_vecnames
wrdata transient.txt {vectors}
.endc
.end
"""


def holds(nets, crossing):
    lines = ["* TAIL GATES AND MASTER INPUTS AT THE CROSSING"]
    for name in HOLDS:
        ac = " ac 1" if name == "cktm" else ""    # .noise needs an input source, whose gain is not used
        lines.append(f"vhold_{name} {nets[name]} 0 dc {crossing[name]:.9g}{ac}")
    return "\n".join(lines) + "\n"


def force_deck(corner, nets, crossing, forced):
    sources = "\n".join(f"vforce_{name} {nets[name]} 0 dc {crossing[name]:.9g}" for name in forced)
    currents = " ".join(f"i(vforce_{name})" for name in forced)
    return head(corner, "saldiv noise bench, master nodes forced to the crossing") + holds(nets, crossing) + f"""
* MASTER OUTPUTS AND TAILS FORCED
{sources}

.control
set num_threads=1
op
print {currents} > forced.txt
.endc
.end
"""


def noise_deck(corner, nets, crossing, currents):
    # Noiseless DC currents take the place of the capacitor currents at the crossing, so the op
    # holds IP = IN with the master's tails as they were at that instant. With the outputs alone
    # held, the tails sat up to 36 mV off at tt and the output noise read 1.5 dB higher.
    sources = "\n".join(f"iforce_{name} {nets[name]} 0 dc {current:.9g}"
                        for name, current in currents.items())
    voltages = " ".join(f"v({nets[name]})" for name in currents)
    return head(corner, "saldiv noise bench, .noise at the frozen master crossing") + holds(nets, crossing) + f"""
* CAPACITOR CURRENTS AT THE CROSSING
{sources}

.control
set num_threads=1
op
print {voltages} > frozen.txt
noise v(xdut.ip, xdut.in) vhold_cktm dec 20 {OFFSET:g} {BAND_TOP:g} 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata spectrum.txt onoise_spectrum
setplot noise2
print all > totals.txt
.endc
.end
"""


def run(folder, name, text, outputs):
    """Run one deck in folder and fail unless ngspice ends cleanly and writes every output."""
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    sim.run_ngspice(folder, name, text)
    for output in outputs:
        if not (folder / output).is_file():
            raise sim.SimulationError(f"{name}: ngspice wrote no {output}, see {folder / name}.log")


# CROSSING

def crossing_point(columns, nets):
    """Slope of IP - IN at its last rising crossings and the mean of every node at those instants."""
    def column(name):
        key = f"v({nets[name]})"
        if key not in columns:
            raise noise.NoiseError(f"the transient holds no {key}")
        return columns[key]

    if "time" not in columns:
        raise noise.NoiseError("the transient holds no time")
    time = columns["time"]
    master = column("ip") - column("in")
    noise.locked_rises(time, column("loip") - column("loin"), 2 / FIN, CYCLES)
    rises = noise.locked_rises(time, master, 2 / FIN, CYCLES)[1:]
    slope = float(np.mean([noise.slope_at(time, master, moment, HALF_WIDTH) for moment in rises]))
    crossing = {name: float(np.mean(np.interp(rises, time, column(name)))) for name in nets}
    middle = (crossing["ip"] + crossing["in"]) / 2
    crossing["ip"] = crossing["in"] = middle
    return slope, crossing


# FIGURES

def main():
    try:
        corner = sim.Corner.from_environment()
        folder = corner.folder
        nets = {name: f"xdut.{name}" for name in ["ip", "in", *HOLDS]}
        nets.update(loip="loip", loin="loin", **tail_nets(corner.netlist))

        run(folder, "transient", transient_deck(corner, nets), ["transient.txt"])
        slope, crossing = crossing_point(noise.read_columns(folder / "transient.txt"), nets)

        forced = ["ip", "in", "tail_trk", "tail_lat"]
        run(folder, "force", force_deck(corner, nets, crossing, forced), ["forced.txt"])
        printed = noise.read_printed(folder / "forced.txt")
        currents = {}
        for name in forced:
            key = f"i(vforce_{name})"
            if key not in printed:
                raise noise.NoiseError(f"forced.txt holds no {key}")
            currents[name] = printed[key]

        run(folder, "noise", noise_deck(corner, nets, crossing, currents),
            ["frozen.txt", "spectrum.txt", "totals.txt"])
        frozen = noise.read_printed(folder / "frozen.txt")
        for name in forced:
            key = f"v({nets[name]})"
            if key not in frozen:
                raise noise.NoiseError(f"frozen.txt holds no {key}")
            if abs(frozen[key] - crossing[name]) > HOLD_TOLERANCE:
                raise noise.NoiseError(f"the frozen op has {key} = {frozen[key]:.4f} V, not the crossing's "
                                       f"{crossing[name]:.4f} V, so it found another solution")

        spectrum = noise.read_columns(folder / "spectrum.txt")
        if "onoise_spectrum" not in spectrum:
            raise noise.NoiseError("spectrum.txt holds no onoise_spectrum")
        variance = noise.band_variance(spectrum["frequency"], spectrum["onoise_spectrum"], OFFSET, BAND_TOP)
        totals = noise.read_printed(folder / "totals.txt")
        total = totals.get("onoise_total", math.nan)
        if not abs(math.sqrt(variance) - total) <= TOTAL_TOLERANCE * total:
            raise noise.NoiseError(f"the spectrum integrates to {math.sqrt(variance):.4g} V rms and ngspice "
                                   f"gives {total:.4g} V")

        jitter = noise.jitter_s(math.sqrt(variance), slope)
        figures = {
            "floor_dbc_hz": noise.floor_dbc_hz(jitter, FIN / 2),
            "jitter_fs": 1e15 * jitter,
            "slope_mv_per_ps": 1e-9 * slope,
            "load_noise_pct": noise.resistor_share_pct(totals, "xdut.xcore."),
        }
        for name, value in figures.items():
            if not math.isfinite(value):
                raise noise.NoiseError(f"{name} is not finite")
    except (sim.SimulationError, noise.NoiseError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print("noise: the floor is an estimate from .noise at the frozen master crossing, because ngspice "
          "has no periodic noise analysis", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
