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
# Magic writes the kit's fixed-width resistors, each a subcircuit around one res_high_po of that width (um).
RESISTOR_WIDTHS = {
    "sky130_fd_pr__res_high_po_0p35": 0.35,
    "sky130_fd_pr__res_high_po_0p69": 0.69,
    "sky130_fd_pr__res_high_po_1p41": 1.41,
    "sky130_fd_pr__res_high_po_2p85": 2.85,
    "sky130_fd_pr__res_high_po_5p73": 5.73,
}
TERMINALS = {"nfet": 4, "pfet": 4, "res": 3}
SCHEMATICS = ROOT / "build" / "netlist"
OTHER_ELEMENTS = "cdlkvibefgh"


class SpreadError(sim.SimulationError):
    pass


@dataclass(frozen=True)
class Step:
    run: str             # the run's file name, without .txt
    moved: tuple         # devices moved together by one step
    counted: tuple       # devices that each carry the change of one moved device
    twin_sign: int = 1   # sign of the change for the mirrored device of counted


# The buffer's mirror swaps CKTM and CKTS, so a twin moves the duty the other way. The converter's
# mirror swaps rising and falling edges, so a twin moves the mean delay the same way. One device of
# the converter's input pair, cross pair or loads alone unbalances DN against DP, which the coupling
# capacitors take several nanoseconds to block, so both are moved together and each carries half.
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


def threshold_sigma(kind, coefficient, width, length, mult=1):
    """Threshold sigma (V) of one instance of the kit's subcircuit, width the total of its fingers, in um.

    The nfet_01v8 subcircuit scales its mismatch term by the same geometry factors as its corner
    shift, while pfet_01v8 adds its mismatch term after them. The kit's mult enters the mismatch
    term alone, and never the size.
    """
    if kind == "nfet":
        return model.threshold_sigma(coefficient, width, length) / math.sqrt(mult)
    if kind == "pfet":
        return coefficient / math.sqrt(width * length * mult)
    raise ValueError(f"no threshold mismatch for {kind}")


def resistor_sigma(coefficients, width, length, body, head, mult=1):
    """Sigma of a res_high_po over its whole resistance, from its body's and its head's mismatch."""
    body_sigma = body * coefficients["body"] / math.sqrt(width * length * mult)
    head_sigma = head * coefficients["head"] / math.sqrt(width * mult)
    return math.hypot(body_sigma, head_sigma) / (body + head)


# CELL NETLISTS
@dataclass(frozen=True)
class Finger:
    name: str                 # instance name, upper case
    kind: str                 # nfet, pfet or res
    model: str                # the kit's subcircuit, lower case
    nets: tuple               # d g s b, or both ends and the body, upper case
    width: float              # um, of one copy
    length: float             # um
    copies: float = 1         # m
    mult: float = 1

    @property
    def key(self):
        """What tells this device apart: the gate and the drain and source, or both ends."""
        if self.kind == "res":
            return self.kind, frozenset(self.nets[:2])
        return self.kind, self.nets[1], frozenset((self.nets[0], self.nets[2]))

    @property
    def dummy(self):
        return len(set(self.nets)) == 1

    def parameter(self, instance):
        """ngspice's path to the threshold or the body of this finger, inside the bench's instance."""
        path = f"{instance}.{self.name.lower()}"
        if self.kind == "res":
            if self.model in RESISTOR_WIDTHS:
                path += ".x0"
            return f"@r.{path}.rbody[resistance]"
        return f"@m.{path}.m{self.model}[delvto]"

    def head(self, instance):
        return self.parameter(instance).replace(".rbody[", ".rhead[")


@dataclass(frozen=True)
class Device:
    name: str                 # schematic name without X, upper case
    kind: str
    branches: tuple           # parallel branches, each a tuple of fingers in series

    @property
    def fingers(self):
        return tuple(finger for branch in self.branches for finger in branch)

    @property
    def width(self):
        """Total width (um) of the parallel branches, each taken at its first finger."""
        return sum(branch[0].width * branch[0].copies for branch in self.branches)

    @property
    def length(self):
        lengths = {round(finger.length, 6) for finger in self.fingers}
        if self.kind != "res" and len(lengths) != 1:
            raise SpreadError(f"the fingers of {self.name} have different lengths: {sorted(lengths)}")
        return sum(finger.length for finger in self.branches[0])


def net_name(word):
    return word.replace("/", "_").upper()


def read_cell(netlist, cell):
    """The kit's transistors and resistors in cell, as fingers, and the nets that anything else touches.

    Those other nets are the ports and the nets of every other device line but a capacitor's.
    """
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise SpreadError(f"cannot read {netlist}: {error}") from None
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise SpreadError(f"{netlist} holds no subcircuit {cell}")
    lines = found.group(0).splitlines()
    others = {net_name(word) for word in lines[0].split()[2:] if "=" not in word}
    fingers = []
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        letter = words[0][0].lower()
        if len(words) < 3 or letter not in OTHER_ELEMENTS + "x":
            raise SpreadError(f"{netlist}: cannot read the line '{line.strip()}' of {cell}")
        if letter == "c":
            continue
        finger = read_finger(words, netlist) if letter == "x" else None
        if finger:
            fingers.append(finger)
        else:
            others.update(net_name(word) for word in words[1:] if "=" not in word)
    return fingers, others


def read_finger(words, netlist):
    """One subcircuit line as a Finger, or None where it holds no kit transistor or resistor."""
    count = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if any("=" not in word for word in words[count:]):
        raise SpreadError(f"{netlist}: a word after the parameters of {words[0]}")
    model_name = words[count - 1].lower()
    kind = "res" if model_name in RESISTOR_WIDTHS else MODELS.get(model_name)
    if kind is None:
        return None
    nets = tuple(net_name(word) for word in words[1:count - 1])
    if len(nets) != TERMINALS[kind]:
        raise SpreadError(f"{netlist}: {words[0]} has {len(nets)} nets, not the {TERMINALS[kind]} of {model_name}")
    values = dict(word.lower().split("=", 1) for word in words[count:])
    try:
        width = RESISTOR_WIDTHS.get(model_name) or float(values["w"])
        length = float(values["l"])
        copies = float(values.get("m", 1))
        mult = float(values.get("mult", 1))
    except (KeyError, ValueError):
        raise SpreadError(f"{netlist}: no W or L that reads as a number for {words[0]}") from None
    sizes = (width, length, copies, mult)
    if not all(math.isfinite(size) and size > 0 for size in sizes):
        raise SpreadError(f"{netlist}: {words[0]} has a size that is not a positive number")
    # ngspice ignores m on the kit's fixed-width resistors, so such a line would simulate one copy.
    if kind == "res" and copies != 1:
        raise SpreadError(f"{netlist}: {words[0]} is a resistor with m={values['m']}, which ngspice would not copy")
    return Finger(words[0].upper(), kind, model_name, nets, *sizes)


def resistor_branches(reference, fingers, fixed):
    """The chains of resistor fingers from one end of reference to the other.

    A chain passes only through nets outside fixed that join exactly two resistor ends.
    """
    touching = {}
    for finger in fingers:
        for index, net in enumerate(finger.nets):
            touching.setdefault(net, []).append((finger, index))
    start, stop = reference.nets[:2]
    branches = []
    for first, index in touching.get(start, ()):
        if first.kind != "res" or index > 1:
            continue
        branch = [first]
        net = first.nets[1 - index]
        while branch and net != stop:
            joined = [(finger, end) for finger, end in touching.get(net, ()) if finger is not branch[-1]]
            if net in fixed or len(joined) != 1 or len(branch) > len(fingers):
                branch = None
            elif joined[0][0].kind != "res" or joined[0][1] > 1 or len(touching[net]) != 2:
                branch = None
            else:
                finger, end = joined[0]
                branch.append(finger)
                net = finger.nets[1 - end]
        if branch:
            branches.append(tuple(branch))
    return branches


def match_devices(schematic, netlist, cell, names):
    """The named devices of cell's schematic, found in the netlist by kind and nets.

    A transistor takes every finger with its gate and its drain and source in either order, and
    a resistor every chain of fingers between its two ends. Dummies, with every terminal on one
    net, are never taken.
    """
    reference, named = read_cell(schematic, cell)
    by_name = {finger.name[1:]: finger for finger in reference}
    named |= {net for finger in reference for net in finger.nets}
    fingers, fixed = read_cell(netlist, cell)
    fingers = [finger for finger in fingers if not finger.dummy]
    fixed |= {net for finger in fingers if finger.kind != "res" for net in finger.nets}
    fixed |= {finger.nets[2] for finger in fingers if finger.kind == "res"}
    devices = {}
    for name in names:
        if name not in by_name:
            raise SpreadError(f"{schematic} has no device X{name} in {cell}")
        wanted = by_name[name]
        twins = [finger.name for finger in reference if finger.key == wanted.key and finger is not wanted]
        if twins:
            raise SpreadError(f"X{name} of {cell} has the same nets as {', '.join(twins)}, so its fingers "
                              "cannot be told apart")
        if wanted.kind == "res":
            branches = resistor_branches(wanted, fingers, fixed | named)
        else:
            branches = [(finger,) for finger in fingers if finger.key == wanted.key]
        if not branches:
            raise SpreadError(f"X{name} of {cell} maps to no device of {netlist}")
        devices[name] = Device(name, wanted.kind, tuple(branches))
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
def transistor_sigma(coefficient, device):
    """Threshold sigma of a transistor's fingers in parallel, each weighted by its width.

    The kit draws each instance on its own and sizes its mismatch by that instance's width, so
    fingers drawn apart spread more than one instance of the same total width.
    """
    length = device.length
    weights = [finger.width * finger.copies for finger in device.fingers]
    sigmas = [threshold_sigma(device.kind, coefficient, finger.width, length, finger.mult) for finger in device.fingers]
    return quadrature(weight * sigma for weight, sigma in zip(weights, sigmas)) / sum(weights)


def network_sigma(coefficients, device, resistors):
    """Sigma of a resistor's chains in parallel over its whole resistance, each finger drawn on its own."""
    conductance = 0.0
    variance = 0.0
    for branch in device.branches:
        resistance = 0.0
        spread = []
        for finger in branch:
            if finger.name not in resistors:
                raise SpreadError(f"the run gives no body and head for {finger.name} of {device.name}")
            body, head = resistors[finger.name]
            resistance += body + head
            spread.append((body + head) * resistor_sigma(coefficients, finger.width, finger.length, body, head,
                                                         finger.mult))
        conductance += 1 / resistance
        variance += quadrature(spread) ** 2 / resistance ** 4
    return math.sqrt(variance) / conductance


def device_sigma(device, coefficients, resistors):
    if device.kind == "res":
        return network_sigma(coefficients, device, resistors)
    return transistor_sigma(coefficients[device.kind], device)


def parts(folder, steps, figure, fin, devices, coefficients):
    """Change of the figure for one sigma of each counted device, signed, from the runs in folder."""
    try:
        for step in steps:
            for name in step.moved + step.counted:
                if name not in devices:
                    raise SpreadError(f"the netlist has no device {name}")
        counted = [name for step in steps for name in step.counted]
        resistors = {}
        if any(devices[name].kind == "res" for name in counted):
            resistors = read_resistors(folder / "resistors.txt")
        nominal = figure(folder / "nominal.txt", fin)
        result = {}
        for step in steps:
            kinds = {devices[name].kind == "res" for name in step.moved}
            if len(kinds) != 1:
                raise SpreadError(f"{step.run} moves a resistor and a transistor together")
            change = figure(folder / f"{step.run}.txt", fin) - nominal
            slope = change / ((RES_STEP if kinds.pop() else VTH_STEP_V) * len(step.moved))
            for name in step.counted:
                sign = 1 if name in step.moved else step.twin_sign
                result[name] = float(sign * slope * device_sigma(devices[name], coefficients, resistors))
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


# RUNS
@dataclass(frozen=True)
class Block:
    cell: str
    instance: str             # of the cell in its deck
    bench: Path
    steps: tuple
    probe: tuple              # control lines that write one run's waveforms to {file}

    @property
    def names(self):
        return tuple(dict.fromkeys(name for step in self.steps for name in step.moved + step.counted))

    def devices(self, netlist, schematics=SCHEMATICS):
        return match_devices(Path(schematics) / f"{self.cell}.spice", netlist, self.cell, self.names)


BUFFER = Block("saldiv_buffer", "xbuffer", BUFFER_BENCH, BUFFER_STEPS,
               ("let track = v(cktm) - v(ckts)", "let latch = v(ckls) - v(cklm)", "wrdata {file} track latch"))
C2C = Block("saldiv_c2c", "xc2c", C2C_BENCH, C2C_STEPS,
            ("let output = v(loip) - v(loin)", "wrdata {file} output"))


def control(block, devices):
    """The deck's control block: the nominal run, the resistors' parts and one run for each step.

    Every finger of a moved device is moved by the same step and put back after its run. A
    resistor's body is moved by res_step of its whole resistance, head included.
    """
    def run(file):
        return ["tran 1p $&stop_s 0 1p", *(line.format(file=file) for line in block.probe), "destroy all"]

    lines = [".control", "set num_threads=1", "set wr_singlescale", "", "* NOMINAL", *run("nominal.txt")]
    names = dict.fromkeys(name for step in block.steps for name in step.counted)
    resistors = [finger for name in names if devices[name].kind == "res" for finger in devices[name].fingers]
    if resistors:
        lines += ["", "* RESISTOR BODIES AND HEADS"]
    for finger in resistors:
        lines += [f"let body = {finger.parameter(block.instance)}", f"let head = {finger.head(block.instance)}",
                  f'echo "{finger.name} $&body $&head" >> resistors.txt']
    for step in block.steps:
        lines += ["", f"* {step.run.upper()}"]
        moved = [finger for name in step.moved for finger in devices[name].fingers]
        for index, finger in enumerate(moved):
            parameter = finger.parameter(block.instance)
            lines += [f"let value = {parameter}", f'set saved{index} = "$&value"']
            if finger.kind == "res":
                lines += [f"let head = {finger.head(block.instance)}", "let value = value + res_step * (value + head)"]
            else:
                lines += ["let value = value + vth_step_v"]
            lines += [f"alter {parameter} = $&value"]
        lines += run(f"{step.run}.txt")
        lines += [f"alter {finger.parameter(block.instance)} = $saved{index}" for index, finger in enumerate(moved)]
    return "\n".join(lines + [".endc", ""])


def run_block(corner, block, name, params, schematics=SCHEMATICS):
    """Run block's deck on the cells that signoff gives, and return the folder and the devices moved."""
    devices = block.devices(corner.netlist, schematics)
    found = (f"{name} {'+'.join(finger.name for finger in device.fingers)}" for name, device in devices.items())
    print(f"spread: {block.cell} in {corner.netlist.name}: " + ", ".join(found), file=sys.stderr, flush=True)
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    runs = folder / "runs.inc"
    runs.write_text(f".include {block.bench}\n" + control(block, devices))
    return sim.run_deck(corner, name, params, runs), devices


# ENTRY POINTS
def buffer_block(corner, fin=FIN, drive=DRIVE_V, coefficients=None):
    """The buffer's I/Q phase sigma (deg) at drive (Vpp) and fin, with its parts by device."""
    coefficients = coefficients or kit_mismatch(corner.header)
    params = {"vin": drive, "fin": fin, "tstop": BUFFER_STOP_S, "vth_step": VTH_STEP_V,
              "res_step": RES_STEP, "tail_drain": TAIL_DRAIN_V}
    folder, devices = run_block(corner, BUFFER, f"spread_buffer_{1000 * drive:g}mv", params)
    return buffer_sigmas(folder, fin, devices, coefficients)


def c2c_block(corner, fin=FIN, coefficients=None):
    """The two converters' I/Q phase sigma (deg) at fin / 2, with their parts by device."""
    coefficients = coefficients or kit_mismatch(corner.header)
    params = {"fout": fin / 2, "vsw": LATCH_SWING_V, "sharpness": LATCH_SHARPNESS,
              "rsource": LATCH_RESISTANCE, "tstop": C2C_STOP_S, "vth_step": VTH_STEP_V, "res_step": RES_STEP}
    folder, devices = run_block(corner, C2C, "spread_c2c", params)
    return c2c_sigmas(folder, fin, devices, coefficients)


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
