"""I/Q phase sigma of the buffer and the converters from the kit's threshold and resistor mismatch."""

import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from saldiv import measure, model, sim

ROOT = Path(__file__).resolve().parent.parent
BUFFER_BENCH = ROOT / "benches" / "model_spread_buffer.inc"
C2C_BENCH = ROOT / "benches" / "model_spread_c2c.inc"

FIN = 4.96e9
DRIVE_V = 0.6
# 4 mV holds the converter tail's part within 3 % of its central difference at ss 1.62 V -40 C, where
# a 10 mV step read it 8 % high, and still moves the smallest parts well above the time step's noise.
VTH_STEP_V = 0.004
RES_STEP = 0.01          # of the whole resistance
# The first stage's part settles in about 6 ns and reads some 12 % high at 4 ns, which moves the
# buffer's sigma by 1 %.
BUFFER_STOP_S = 4e-9
BUFFER_CYCLES = 4        # input cycles at the end of each buffer run
TAIL_DRAIN_V = 0.6
C2C_STOP_S = 1.75e-9
C2C_CYCLES = 2           # output cycles at the end of each converter run
LATCH_SWING_V = 0.5      # about the latch's held difference at tt
LATCH_RESISTANCE = 400
LATCH_SHARPNESS = 2      # of tanh(sharpness sin), the latch output's shape
DEG_PER_DUTY = 180.0     # I/Q phase per unit of clock duty
STEADY_SHARE = 0.05      # of the period, the most that the delays of one run may spread

KIT = {
    "nfet": "sw_mm_vth0_sky130_fd_pr__nfet_01v8",
    "pfet": "sw_mm_vth0_sky130_fd_pr__pfet_01v8",
    "body": "sw_mm_sky130_fd_pr__res_high_po",
    "head": "sw_mm_sky130_fd_pr__res_generic_po_head",
}
MODELS = {
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__pfet_01v8": "pfet",
    "sky130_fd_pr__res_high_po": "res",
}


class SpreadError(sim.SimulationError):
    pass


@dataclass(frozen=True)
class Step:
    run: str             # the run's file name, without .txt
    moved: tuple         # devices moved together by one step
    counted: tuple       # devices that each carry the change of one moved device
    twin_sign: int = 1   # sign of the change for the mirrored device of counted


# The buffer's mirror swaps CKTM and CKTS, so a twin moves the duty the other way. The converter's
# mirror swaps rising and falling edges, so a twin moves the mean delay the same way.
BUFFER_STEPS = (
    Step("vth_m1", ("M1",), ("M1", "M2"), -1),
    Step("vth_m4", ("M4",), ("M4", "M5"), -1),
    Step("res_r1", ("R1",), ("R1", "R2"), -1),
    Step("res_r11", ("R11",), ("R11", "R12"), -1),
)
C2C_STEPS = (
    Step("vth_mt", ("MT",), ("MT",)),
    Step("vth_mtx", ("MTX",), ("MTX",)),
    Step("vth_mn1p", ("MN1P",), ("MN1P", "MN1N")),
    Step("vth_mep", ("MEP",), ("MEP", "MEN")),
    Step("vth_mndp", ("MNDP",), ("MNDP", "MNDN")),
    Step("vth_mh", ("MH",), ("MH",)),
    Step("vth_mp1p", ("MP1P",), ("MP1P", "MP1N")),
    Step("vth_mpdp", ("MPDP",), ("MPDP", "MPDN")),
    Step("vth_m1_m2", ("M1", "M2"), ("M1", "M2")),
    Step("vth_mx1_mx2", ("MX1", "MX2"), ("MX1", "MX2")),
    Step("res_rfp", ("RFP",), ("RFP", "RFN")),
    Step("res_rl1_rl2", ("RL1", "RL2"), ("RL1", "RL2")),
)


# KIT
def kit_mismatch(header):
    """The kit's mismatch coefficients named in KIT, from the models_global.spice that header includes."""
    try:
        lines = Path(header).read_text().splitlines()
    except OSError as error:
        raise SpreadError(f"cannot read {header}: {error}") from None
    for line in lines:
        if line.startswith(".include") and line.rstrip().endswith("models_global.spice"):
            path = Path(line.split(None, 1)[1].strip())
            try:
                text = path.read_text()
            except OSError as error:
                raise SpreadError(f"cannot read {path}: {error}") from None
            coefficients = {}
            for key, name in KIT.items():
                found = re.search(rf"(?<![\w]){name}\s*=\s*([-+0-9.eE]+)", text)
                if not found:
                    raise SpreadError(f"{path} gives no {name}")
                coefficients[key] = float(found.group(1))
            return coefficients
    raise SpreadError(f"{header} includes no models_global.spice")


def threshold_sigma(kind, coefficient, width, length):
    """Threshold sigma (V) of one device, width the total of its fingers and both in um.

    The nfet_01v8 subcircuit scales its mismatch term by the same geometry factors as its corner
    shift, while pfet_01v8 adds its mismatch term after them.
    """
    if kind == "nfet":
        return model.threshold_sigma(coefficient, width, length)
    if kind == "pfet":
        return coefficient / math.sqrt(width * length)
    raise ValueError(f"no threshold mismatch for {kind}")


def resistor_sigma(coefficients, width, length, body, head):
    """Sigma of a res_high_po over its whole resistance, from its body's and its head's mismatch."""
    body_sigma = body * coefficients["body"] / math.sqrt(width * length)
    head_sigma = head * coefficients["head"] / math.sqrt(width)
    return math.hypot(body_sigma, head_sigma) / (body + head)


def cell_devices(netlist, cell):
    """Kind, total width and length (um) of each transistor and resistor of cell, by name without X."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise SpreadError(f"cannot read {netlist}: {error}") from None
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise SpreadError(f"{netlist} holds no subcircuit {cell}")
    devices = {}
    for line in found.group(0).splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        kinds = [MODELS[word.lower()] for word in words if word.lower() in MODELS]
        if not kinds:
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            width = float(values["w"]) * float(values.get("m", 1)) * float(values.get("mult", 1))
            length = float(values["l"])
        except (KeyError, ValueError):
            raise SpreadError(f"{netlist}: no W or L that reads as a number for {words[0]}") from None
        devices[words[0][1:].upper()] = (kinds[0], width, length)
    return devices


# MEASUREMENTS
def duty(time, value, cycles):
    """Share of each period that value spends above zero, over its last whole cycles."""
    return measure.duty_pct(time, value, cycles) / 100.0


def mean_delay_s(time, value, period, cycles):
    """Mean of the rising and falling edge delays of value after an input that rises at 0.

    The input rises at whole periods and falls half a period later. Each of the last cycles edges
    of either sense is taken modulo the period, and their spread must stay within STEADY_SHARE.
    """
    means = []
    for edge, start in (("rise", 0.0), ("fall", period / 2)):
        found = measure.crossings(time, value, edge)
        if len(found) < cycles:
            raise SpreadError(f"{len(found)} {edge} edges, fewer than the {cycles} needed")
        delays = (found[-cycles:] - start) % period
        if delays.max() - delays.min() > STEADY_SHARE * period:
            raise SpreadError(f"the {edge} delays are not steady: {delays.min():.4g} to {delays.max():.4g} s")
        means.append(delays.mean())
    return (means[0] + means[1]) / 2


def buffer_figure(path, fin):
    table = measure.waveform_table(path, 3)
    time = table[:, 0]
    return (duty(time, table[:, 1], BUFFER_CYCLES) + duty(time, table[:, 2], BUFFER_CYCLES)) / 2


def c2c_figure(path, fin):
    table = measure.waveform_table(path, 2)
    return mean_delay_s(table[:, 0], table[:, 1], 2.0 / fin, C2C_CYCLES)


def read_resistors(path):
    """Body and head resistance (ohm) of each resistor line of the deck, by name."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise SpreadError(f"cannot read {path}: {error}") from None
    resistors = {}
    for words in lines:
        try:
            name, body, head = words[0].upper(), float(words[1]), float(words[2])
        except (IndexError, ValueError):
            raise SpreadError(f"{path} has a line that is not a name, a body and a head") from None
        if len(words) != 3 or not (math.isfinite(body) and math.isfinite(head)) or body <= 0 or head < 0:
            raise SpreadError(f"{path}: {' '.join(words)} is not a name, a body and a head")
        resistors[name] = (body, head)
    if not resistors:
        raise SpreadError(f"{path} is empty")
    return resistors


# SENSITIVITIES
def device_sigma(name, devices, coefficients, resistors):
    kind, width, length = devices[name]
    if kind == "res":
        if name not in resistors:
            raise SpreadError(f"the run gives no body and head for {name}")
        return resistor_sigma(coefficients, width, length, *resistors[name])
    return threshold_sigma(kind, coefficients[kind], width, length)


def parts(folder, steps, figure, fin, devices, coefficients):
    """Change of the figure for one sigma of each counted device, signed, from the runs in folder."""
    try:
        for step in steps:
            for name in step.counted:
                if name not in devices:
                    raise SpreadError(f"the netlist has no device {name}")
        counted = [name for step in steps for name in step.counted]
        resistors = {}
        if any(devices[name][0] == "res" for name in counted):
            resistors = read_resistors(folder / "resistors.txt")
        nominal = figure(folder / "nominal.txt", fin)
        result = {}
        for step in steps:
            kinds = {devices[name][0] == "res" for name in step.moved}
            if len(kinds) != 1:
                raise SpreadError(f"{step.run} moves a resistor and a transistor together")
            change = figure(folder / f"{step.run}.txt", fin) - nominal
            slope = change / ((RES_STEP if kinds.pop() else VTH_STEP_V) * len(step.moved))
            for name in step.counted:
                sign = 1 if name in step.moved else step.twin_sign
                result[name] = float(sign * slope * device_sigma(name, devices, coefficients, resistors))
    except measure.MeasureError as error:
        raise SpreadError(f"{folder.name}: {error}") from None
    for name, value in result.items():
        if not math.isfinite(value):
            raise SpreadError(f"{folder.name}: the part of {name} is not finite")
    return result


# BLOCKS
def quadrature(values):
    return math.sqrt(sum(value ** 2 for value in values))


def buffer_sigmas(folder, fin, devices, coefficients):
    """The buffer's I/Q phase sigma from its clock duty at the tail gates, from the runs in folder."""
    duty_parts = parts(folder, BUFFER_STEPS, buffer_figure, fin, devices, coefficients)
    phase_parts = {name: DEG_PER_DUTY * value for name, value in duty_parts.items()}
    return {"phase_sigma_deg": quadrature(phase_parts.values()),
            "duty_sigma_pct": 100 * quadrature(duty_parts.values()),
            "parts_deg": phase_parts}


def c2c_sigmas(folder, fin, devices, coefficients):
    """The converters' I/Q phase sigma, sqrt(2) times one copy's sigma of its mean delay at fin / 2."""
    delay_parts = parts(folder, C2C_STEPS, c2c_figure, fin, devices, coefficients)
    phase_parts = {name: math.sqrt(2) * 360.0 * fin / 2 * value for name, value in delay_parts.items()}
    return {"phase_sigma_deg": quadrature(phase_parts.values()),
            "delay_sigma_ps": 1e12 * quadrature(delay_parts.values()),
            "parts_deg": phase_parts}


# ENTRY POINTS
def buffer_block(corner, fin=FIN, drive=DRIVE_V, coefficients=None):
    """The buffer's I/Q phase sigma (deg) at drive (Vpp) and fin, with its parts by device."""
    coefficients = coefficients or kit_mismatch(corner.header)
    params = {"vin": drive, "fin": fin, "tstop": BUFFER_STOP_S, "vth_step": VTH_STEP_V,
              "res_step": RES_STEP, "tail_drain": TAIL_DRAIN_V}
    folder = sim.run_deck(corner, f"spread_buffer_{1000 * drive:g}mv", params, BUFFER_BENCH)
    return buffer_sigmas(folder, fin, cell_devices(corner.netlist, "saldiv_buffer"), coefficients)


def c2c_block(corner, fin=FIN, coefficients=None):
    """The two converters' I/Q phase sigma (deg) at fin / 2, with their parts by device."""
    coefficients = coefficients or kit_mismatch(corner.header)
    params = {"fout": fin / 2, "vsw": LATCH_SWING_V, "sharpness": LATCH_SHARPNESS,
              "rsource": LATCH_RESISTANCE, "tstop": C2C_STOP_S, "vth_step": VTH_STEP_V, "res_step": RES_STEP}
    folder = sim.run_deck(corner, "spread_c2c", params, C2C_BENCH)
    return c2c_sigmas(folder, fin, cell_devices(corner.netlist, "saldiv_c2c"), coefficients)


def block_sigmas(corner, fin=FIN, drive=DRIVE_V):
    """I/Q phase sigma (deg) of the buffer and of the two converters, with their parts by device.

    The buffer runs at drive (Vpp) and fin, the converters at fin / 2. Each part is the signed
    change for one sigma of that device, so the parts of a block add in quadrature to its sigma.
    """
    coefficients = kit_mismatch(corner.header)
    return {"buffer": buffer_block(corner, fin, drive, coefficients), "c2c": c2c_block(corner, fin, coefficients)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drive", type=float, default=DRIVE_V, help="differential drive, Vpp")
    args = parser.parse_args(argv)
    try:
        corner = sim.Corner.from_environment()
        fin = float(os.environ.get("SIGNOFF_FIN", FIN))
        sigmas = block_sigmas(corner, fin, args.drive)
    except sim.SimulationError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    Path(corner.folder / "spread.json").write_text(json.dumps(sigmas, indent=1))
    figures = {
        "buffer_phase_sigma_deg": sigmas["buffer"]["phase_sigma_deg"],
        "buffer_duty_sigma_pct": sigmas["buffer"]["duty_sigma_pct"],
        "c2c_phase_sigma_deg": sigmas["c2c"]["phase_sigma_deg"],
        "c2c_delay_sigma_ps": sigmas["c2c"]["delay_sigma_ps"],
    }
    for block in ("buffer", "c2c"):
        ranked = sorted(sigmas[block]["parts_deg"].items(), key=lambda item: -abs(item[1]))
        print(f"{block}: " + ", ".join(f"{name} {value:+.3g}" for name, value in ranked), file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
