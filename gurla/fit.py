import copy
import itertools
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np
from scipy.optimize import lsq_linear, minimize_scalar

from gurla import coil, model, rawfile, rf
from gurla.model import Core, Device, LoadCoil, Mode, Parameters

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "benches" / "model"
TOP = ROOT / "cells" / "gurla.sp"
FIXTURE = ROOT / "benches" / "fixture.sp"
KIT_OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

CELL = "gurla_core"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
MOS_MODELS = {NMOS, PMOS}
KIT_MODELS = MOS_MODELS | {"cap_cmim", "rppd"}

# nets of the model, and wiring to any other net counts to vss
MODEL_NETS = frozenset({"ina", "inm", "c2return", "ing", "gate", "src", "x", "out", "rfout", "vcas",
                        "gstep", "iref", "vdd", "vss"})

MODES = ("hg", "lg")

# drain, gate and source of each finger group, whose fingers may be drawn either way round
GROUPS = {"m1": ("x", "gate", "src"), "m2": ("out", "vcas", "x"), "m3": ("vdd", "gstep", "x")}

# mode driver, input and output of each inverter, each device from its own rail
DRIVER_PORTS = ("gstep", "mode", "vdd", "vss")
DRIVER_STAGES = (("mode", "xstep_modeb"), ("xstep_modeb", "gstep"))
RAILS = {NMOS: "vss", PMOS: "vdd"}

# the reference and the replicas of m2 and m3 set dc levels only, so the model leaves them out.
# their gates add about 15 fF to nets held by 5 pF (iref, vcas) and 20 pF (gstep)
BIAS_DEVICES = {"mref": ("xbias_nref", "iref", "vss"), "mrep": ("iref", "vcas", "xbias_nref"),
                "mrep3": ("iref", "gstep", "xbias_nref")}

CAPACITORS = {
    "c1": ("ina", "inm"), "c2": ("inm", "c2return"), "cdc": ("ing", "gate"), "cex": ("gate", "src"),
    "ct": ("out", "vdd"), "cout": ("out", "rfout"), "ccas": ("vcas", "vdd"), "cg": ("gstep", "vdd"),
    "cref": ("iref", "vss"), "cdec": ("vdd", "vss"),
}
RESISTORS = {"rdq": ("out", "vdd"), "rb": ("gate", "iref"), "rcas": ("vdd", "vcas")}

# supply network as in cells/gurla_core.sp: undamped decoupling units, and damper units of an rppd
# from vdd to a net of their own and a cap_cmim from there to vss
DECOUPLING_UNITS = 15
DAMPER_UNITS = 10

# drawn load coil: the header includes its inductor2 model, and gurla.coil writes the coil's cell
# beside it. the bench's netlist holds the core alone
LOAD_COIL = "gurla_ld"
COIL_MODEL = "inductor2.sp"
INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE | re.MULTILINE)

# analyses of the block deck
AC_POINTS = 7
AC_BAND = (2.1e9, 2.7e9)
CAPACITOR_FREQUENCY = 2.4e9
GATE_NOISE_FREQUENCY = 1e9
DRAIN_NOISE_FREQUENCY = 2.4e9

# dc grid about each device's bias in vgs, vds and vbs, fitted to a full polynomial of total order 5.
# on these spans every order-3 term lies within 1 % of its value on spans a quarter smaller (the
# intercepts within 0.03 dB), where an order-3 fit would be 5 to 8 % off, and the condition number
# is near 60. vbs has five levels, because the bulk terms are small
TAYLOR_SPANS = (0.06, 0.1, 0.05)
TAYLOR_STEPS = (0.015, 0.025, 0.025)
TAYLOR_ORDER = 5
RESISTOR_DRIVE = 10e-3
DRIVER_STEP = 1e-3
TAU_BOUND = 20e-12

# the induced gate noise is about 3e-5 of the drain's at 1 GHz, so the drain's share of each sum is
# scaled down to keep the cross term near the size of both
NOISE_WEIGHT = 0.01
QUADRATURE_L = 1 / (2 * math.pi * GATE_NOISE_FREQUENCY)

# ngspice -b exits 0 after most failures, so its log is searched for them
LOG_FAILURES = re.compile(
    r"^\s*error|error during|checkvalid|not available|aborted|timestep too small|singular matrix"
    r"|no convergence|could not find|unknown (?:model|subckt|parameter)",
    re.IGNORECASE,
)


class FitError(ValueError):
    pass


# netlist

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?")


def spice_number(text: str) -> float:
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise FitError(f"{text!r} is not a number")
    value = float(match[1]) * SUFFIXES.get(match[2], 1.0)
    if not math.isfinite(value):
        raise FitError(f"{text!r} is not finite")
    return value


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    parameters: dict
    line: str

    def size(self):
        return tuple(sorted(self.parameters.items()))


@dataclass
class Netlist:
    path: Path
    ports: tuple
    instances: list
    capacitors: list


def read_netlist(path, cell: str = CELL) -> Netlist:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FitError(f"{path}: cannot read ({error.strerror})") from None

    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise FitError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
            continue
        lines.append((number, line))

    ports = None
    instances, capacitors = [], []
    inside = own = False
    for number, line in lines:
        tokens = line.split()
        head = tokens[0].lower()
        where = f"{path}:{number}"
        if head == ".subckt":
            if inside:
                raise FitError(f"{where}: nested .subckt")
            inside = True
            own = len(tokens) > 1 and tokens[1].lower() == cell
            if own:
                if ports is not None:
                    raise FitError(f"{where}: {cell} defined twice")
                ports = tuple(token.lower() for token in tokens[2:])
            continue
        if head == ".ends":
            if not inside:
                raise FitError(f"{where}: .ends outside a subcircuit")
            inside = own = False
            continue
        if head == ".end":
            continue
        if not inside:
            raise FitError(f"{where}: unparsed line outside a subcircuit: {line!r}")
        if not own:
            # another cell's body is not read
            continue
        if head.startswith("x"):
            instances.append(kit_instance(tokens, line, where))
        elif head.startswith("c") and len(tokens) == 4:
            capacitors.append((tokens[1].lower(), tokens[2].lower(), spice_number(tokens[3])))
        elif head.startswith("r") and len(tokens) == 4 and "0" in (tokens[1], tokens[2]) \
                and spice_number(tokens[3]) >= 1e12:
            # a floating net's tie to ground
            continue
        else:
            raise FitError(f"{where}: unparsed line {line!r}")
    if inside:
        raise FitError(f"{path}: subcircuit not closed by .ends")
    if ports is None:
        raise FitError(f"{path}: no subcircuit {cell}")
    return Netlist(path, ports, instances, capacitors)


def kit_instance(tokens, line, where) -> Instance:
    first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    positional, named = tokens[:first], tokens[first:]
    if any("=" not in token for token in named) or len(positional) < 4:
        raise FitError(f"{where}: unparsed line {line!r}")
    model = positional[-1].lower()
    if model not in KIT_MODELS:
        raise FitError(f"{where}: model {model} is none of the kit's {', '.join(sorted(KIT_MODELS))}")
    nodes = tuple(token.lower() for token in positional[1:-1])
    expected = 4 if model in MOS_MODELS else 3 if model == "rppd" else 2
    if len(nodes) != expected:
        raise FitError(f"{where}: {model} with {len(nodes)} nodes, {expected} expected")
    parameters = {}
    for token in named:
        key, _, value = token.partition("=")
        if not key or not value:
            raise FitError(f"{where}: garbled parameter {token!r}")
        parameters[key.lower()] = value.lower()
    return Instance(tokens[0], nodes, model, parameters, line)


def model_net(net: str) -> str:
    return net if net in MODEL_NETS else "vss"


def wiring(netlist: Netlist) -> dict:
    folded = {}
    for first, second, value in netlist.capacitors:
        pair = tuple(sorted((model_net(first), model_net(second))))
        if pair[0] == pair[1]:
            continue
        folded[pair] = folded.get(pair, 0.0) + value
    return folded


# blocks of the netlist

def is_channel(item: Instance, model, drain, gate, source, bulk) -> bool:
    return (item.model == model and item.nodes[1] == gate and item.nodes[3] == bulk
            and sorted((item.nodes[0], item.nodes[2])) == sorted((drain, source)))


def fingers(netlist: Netlist, group: str) -> list:
    drain, gate, source = GROUPS[group]
    found = [item for item in netlist.instances if is_channel(item, NMOS, drain, gate, source, "vss")]
    if not found:
        raise FitError(f"{netlist.path}: no finger of {group.upper()} (gate on {gate}, channel"
                       f" between {drain} and {source})")
    return found


def driver(netlist: Netlist) -> list:
    found = [item for item in netlist.instances
             if any(is_channel(item, model, output, stage_input, rail, rail)
                    for stage_input, output in DRIVER_STAGES for model, rail in RAILS.items())]
    for stage_input, output in DRIVER_STAGES:
        for model, rail in RAILS.items():
            if not any(is_channel(item, model, output, stage_input, rail, rail) for item in found):
                raise FitError(f"{netlist.path}: no {model} of the mode driver from {stage_input}"
                               f" to {output}")
    return found


def bias_devices(netlist: Netlist) -> list:
    return [item for item in netlist.instances
            if any(is_channel(item, NMOS, *nets, "vss") for nets in BIAS_DEVICES.values())]


def dummies(netlist: Netlist) -> list:
    return [item for item in netlist.instances
            if item.model in MOS_MODELS and set(item.nodes) == {"vss"}]


def passives(netlist: Netlist) -> dict:
    found = {}
    for name, nets in CAPACITORS.items():
        found[name] = between(netlist, "cap_cmim", nets, name)
    for name, nets in RESISTORS.items():
        found[name] = between(netlist, "rppd", nets, name)
    found["rdamp"], found["cdamp"] = dampers(netlist)

    # the model stamps the units together, so a unit short or over is a netlist it was not made for
    for name, units, expected in (("undamped supply decoupling", found["cdec"], DECOUPLING_UNITS),
                                  ("damper", found["rdamp"], DAMPER_UNITS)):
        if len(units) != expected:
            raise FitError(f"{netlist.path}: {len(units)} {name} units, {expected} expected")
    return found


def dampers(netlist: Netlist) -> tuple:
    # each unit's own net holds its rppd from vdd and its cap_cmim to vss, and no other part
    inner_nets = []
    for item in netlist.instances:
        if item.model == "rppd" and item.nodes[2] == "vss" and "vdd" in item.nodes[:2]:
            inner = item.nodes[1] if item.nodes[0] == "vdd" else item.nodes[0]
            if inner not in MODEL_NETS and inner not in netlist.ports and inner not in inner_nets:
                inner_nets.append(inner)
    resistors, capacitors = [], []
    for inner in inner_nets:
        parts = [item for item in netlist.instances if inner in item.nodes]
        resistor = [item for item in parts if item.model == "rppd" and item.nodes[2] == "vss"
                    and set(item.nodes[:2]) == {"vdd", inner}]
        capacitor = [item for item in parts
                     if item.model == "cap_cmim" and set(item.nodes) == {inner, "vss"}]
        if len(resistor) != 1 or len(capacitor) != 1 or len(parts) != 2:
            raise FitError(f"{netlist.path}: damper net {inner} holds"
                           f" {', '.join(item.name for item in parts)}, where one rppd from vdd and"
                           " one cap_cmim to vss are expected")
        resistors += resistor
        capacitors += capacitor

    # the model stamps the units in parallel as one branch, which is exact for equal units only
    for kind, units in (("resistors", resistors), ("capacitors", capacitors)):
        if len({item.size() for item in units}) > 1:
            raise FitError(f"{netlist.path}: damper {kind} {', '.join(item.name for item in units)}"
                           " differ in size")
    return resistors, capacitors


def between(netlist, model, nets, name) -> list:
    found = [item for item in netlist.instances
             if item.model == model and set(item.nodes[:2]) == set(nets)
             and (model != "rppd" or item.nodes[2] == "vss")]
    if not found:
        raise FitError(f"{netlist.path}: no {model} between {nets[0]} and {nets[1]} ({name})")
    return found


def classify(netlist: Netlist) -> dict:
    # every part of the netlist must be one the model knows, whether it stamps it or leaves it out
    roles = {group: fingers(netlist, group) for group in GROUPS}
    roles["driver"] = driver(netlist)
    roles["bias"] = bias_devices(netlist)
    roles["dummies"] = dummies(netlist)
    roles |= passives(netlist)

    claimed = {}
    for role, items in roles.items():
        for item in items:
            if item.name in claimed:
                raise FitError(f"{netlist.path}: {item.name} is taken both as {claimed[item.name]}"
                               f" and as {role}")
            claimed[item.name] = role
    unknown = [item for item in netlist.instances if item.name not in claimed]
    if unknown:
        listed = "; ".join(f"{item.name} {item.model} on {' '.join(item.nodes)}" for item in unknown[:3])
        more = f" (and {len(unknown) - 3} more)" if len(unknown) > 3 else ""
        raise FitError(f"{netlist.path}: no part of the model: {listed}{more}")
    return roles


# decks

def subcircuit(name, ports, instances) -> str:
    return "\n".join([f".subckt {name} {' '.join(ports)}", *(item.line for item in instances),
                      f".ends {name}"])


def literal(value: float) -> str:
    return repr(float(value))


def bias(op: dict) -> dict:
    reference = op["vss"]
    return {
        "gate": op["gate"] - reference, "x": op["x"] - reference, "src": op["src"] - reference,
        "out": op["out"] - reference, "vcas": op["vcas"] - reference, "vdd": op["vdd"] - reference,
        "gstep": op["gstep"] - reference, "iref": op["iref"] - reference,
        "mode": op["mode"] - reference, "vss": 0.0,
    }


@dataclass
class Probes:
    capacitor_sizes: list
    resistors: list


def blocks_deck(netlist: Netlist, header: Path, operating_points: dict):
    parts = classify(netlist)
    subcircuits = [subcircuit(f"fit_{group}", [*GROUPS[group], "vss"], parts[group]) for group in GROUPS]
    subcircuits.append(subcircuit("fit_driver", DRIVER_PORTS, parts["driver"]))

    circuits = ["vtaylors taylors 0 dc 0\nvtaylorg taylorg taylors dc 0\nvtaylord taylord taylors dc 0"]
    for mode in MODES:
        voltages = bias(operating_points[mode])
        for group, (drain, gate, source) in GROUPS.items():
            circuits.append(device_circuit(group + mode, group, voltages[drain], voltages[gate],
                                           voltages[source]))
        circuits.append(driver_circuit(mode, voltages))

    # every distinct capacitor size once, every resistor at its own bias
    voltages = bias(operating_points["hg"])
    sizes = sorted({item.size() for name in (*CAPACITORS, "cdamp") for item in parts[name]})
    for index, size in enumerate(sizes):
        text = " ".join(f"{key}={value}" for key, value in size)
        circuits.append(f"xcap{index} cap{index} 0 cap_cmim {text}\nvcap{index} cap{index} 0 dc 0 ac 1")

    # the dampers' own nets sit at vdd in dc, and rdq carries the coil's drop beside the drive
    for item in parts["rdamp"]:
        voltages |= {net: voltages["vdd"] for net in item.nodes[:2]}
    resistors = []
    for name in (*RESISTORS, "rdamp"):
        for item in parts[name]:
            first, second = (voltages[net] for net in item.nodes[:2])
            first, second = first + RESISTOR_DRIVE / 2, second - RESISTOR_DRIVE / 2
            index = len(resistors)
            resistors.append((name, first - second))
            text = " ".join(f"{key}={value}" for key, value in item.parameters.items())
            circuits.append(
                f"xres{index} res{index}a res{index}b 0 rppd {text}\n"
                f"vres{index}a res{index}a 0 dc {literal(first)}\n"
                f"vres{index}b res{index}b 0 dc {literal(second)}"
            )

    text = Template((TEMPLATES / "blocks.sp").read_text()).substitute(
        header=header, subcircuits="\n\n".join(subcircuits), circuits="\n\n".join(circuits),
        analyses=analyses(len(sizes), len(resistors)),
    )
    return text, Probes(sizes, resistors)


def device_circuit(prefix, group, drain, gate, source) -> str:
    # every terminal rides on the dc grid's sources, which stay at 0 V outside the grid
    lines = [
        f"* {group}, {prefix[2:]}",
        f"x{prefix} {prefix}d {prefix}g {prefix}s 0 fit_{group}",
        f"v{prefix}d {prefix}d taylord dc {literal(drain)} ac 0",
        f"v{prefix}g {prefix}g taylorg dc {literal(gate)} ac 0",
        f"v{prefix}s {prefix}s taylors dc {literal(source)} ac 0",
        f"h{prefix}d {prefix}nd 0 v{prefix}d 1",
    ]
    if group == "m1":
        # gate current, and two sums of gate and drain currents in phase and in quadrature
        lines += [
            f"h{prefix}g {prefix}ng 0 v{prefix}g 1",
            f"e{prefix}sum {prefix}sum {prefix}sumd {prefix}ng 0 1",
            f"e{prefix}sumd {prefix}sumd 0 {prefix}nd 0 {NOISE_WEIGHT}",
            f"g{prefix}q 0 {prefix}q {prefix}nd 0 {NOISE_WEIGHT}",
            f"l{prefix}q {prefix}q 0 {literal(QUADRATURE_L)}",
            f"e{prefix}quad {prefix}quad {prefix}quadd {prefix}ng 0 1",
            f"e{prefix}quadd {prefix}quadd 0 {prefix}q 0 1",
        ]
    return "\n".join(lines)


def driver_circuit(mode, voltages) -> str:
    level = voltages["gstep"]
    step = DRIVER_STEP if level < voltages["vdd"] / 2 else -DRIVER_STEP
    prefix = f"drv{mode}"
    return "\n".join([
        f"* mode driver, {mode}",
        f"x{prefix}a {prefix}a {prefix}in {prefix}vdd 0 fit_driver",
        f"x{prefix}b {prefix}b {prefix}in {prefix}vdd 0 fit_driver",
        f"v{prefix}in {prefix}in 0 dc {literal(voltages['mode'])}",
        f"v{prefix}vdd {prefix}vdd 0 dc {literal(voltages['vdd'])}",
        f"v{prefix}a {prefix}a 0 dc {literal(level)}",
        f"v{prefix}b {prefix}b 0 dc {literal(level + step)}",
    ])


def device_prefixes():
    return [group + mode for mode in MODES for group in GROUPS]


def noise_runs():
    runs = []
    for mode in MODES:
        for group in GROUPS:
            runs.append((group + mode, "drain", "nd"))
        runs += [(f"m1{mode}", "gate", "ng"), (f"m1{mode}", "sum", "sum"),
                 (f"m1{mode}", "quadrature", "quad")]
    return runs


def analyses(capacitors: int, resistors: int) -> str:
    prefixes = device_prefixes()
    currents = [f"i(v{prefix}{terminal})" for prefix in prefixes for terminal in "gds"]
    drivers = [f"i(vdrv{mode}{copy})" for mode in MODES for copy in "ab"]
    lines = [
        "op",
        "write blocks_op.raw " + " ".join(
            [f"i(v{prefix}d)" for prefix in prefixes] + drivers
            + [f"i(vres{index}a)" for index in range(resistors)]),
    ]

    # admittance columns: gate, drain and source driven in turn
    measured = currents + [f"i(vcap{index})" for index in range(capacitors)] + ["i(vmixer)"]
    for terminal, name in zip("gds", ("gate", "drain", "source")):
        lines += [f"alter @v{prefix}{terminal}[acmag]=1" for prefix in prefixes]
        lines.append(f"ac lin {AC_POINTS} {AC_BAND[0]:g} {AC_BAND[1]:g}")
        lines.append(f"write blocks_{name}.raw " + " ".join(measured))
        lines += [f"alter @v{prefix}{terminal}[acmag]=0" for prefix in prefixes]

    lines += [f"alter @v{prefix}g[acmag]=1" for prefix in prefixes]
    for prefix, kind, node in noise_runs():
        lines.append(f"noise v({prefix}{node}) v{prefix}g lin 2 {GATE_NOISE_FREQUENCY:g}"
                     f" {DRAIN_NOISE_FREQUENCY:g}")
        # noise leaves its integrated plot current, and the spectrum is the one before it
        lines.append("setplot previous")
        lines.append(f"write noise_{prefix}_{kind}.raw onoise_spectrum")

    # dc grid, vgs and vds nested at each level of vbs. the grid's source node carries every gate,
    # drain and source, so stepping it below the bulk moves vbs alone
    gate, drain, _ = TAYLOR_SPANS
    gate_step, drain_step, _ = TAYLOR_STEPS
    terminals = [f"v({prefix}{terminal})" for prefix in prefixes for terminal in "gds"]
    drains = [f"i(v{prefix}d)" for prefix in prefixes]
    for index, level in enumerate(bulk_levels()):
        lines.append(f"alter vtaylors dc = {literal(0.0 - level)}")
        lines.append(f"dc vtaylorg {-gate:g} {gate:g} {gate_step:g} vtaylord {-drain:g} {drain:g}"
                     f" {drain_step:g}")
        lines.append(f"write blocks_taylor_{index}.raw " + " ".join(terminals + drains))
    lines.append("alter vtaylors dc = 0")
    return "\n".join(lines)


def grid_levels():
    return [round(2 * span / step) + 1 for span, step in zip(TAYLOR_SPANS, TAYLOR_STEPS)]


def bulk_levels():
    count = grid_levels()[2]
    return TAYLOR_STEPS[2] * (np.arange(count) - (count - 1) / 2)


def lna_deck(header: Path, netlist: Path, coil_cell: Path) -> str:
    # the bonds at the model's own values, so both sides see one board
    board = model.Board()
    return Template((TEMPLATES / "lna.sp").read_text()).substitute(
        header=header, netlist=netlist, coil=coil_cell, top=TOP, fixture=FIXTURE, lsrc=literal(board.l_src),
        lreturn=literal(board.l_return), lsupply=literal(board.l_supply))


# simulation

def write_spiceinit(folder: Path):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FitError("PDK_ROOT is not set, so the kit's osdi models can't be found")
    osdi = Path(root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    paths = [osdi / f"{name}.osdi" for name in KIT_OSDI]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise FitError(f"kit osdi models missing: {', '.join(missing)}")
    (folder / ".spiceinit").write_text(
        "\n".join(["set num_threads=1", *(f"osdi {path}" for path in paths)]) + "\n")


def simulate(folder: Path, name: str, text: str):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder)}
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise FitError("ngspice is not on the PATH") from None
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise FitError(f"{deck}: ngspice exited with {done.returncode}, see {log}")
    check_log(log)


def check_log(path: Path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FitError(f"{path}: cannot read ({error.strerror})") from None
    failures = [line.strip() for line in text.splitlines() if LOG_FAILURES.search(line)]
    if failures:
        raise FitError(f"{path}: {failures[0]}" + (f" (and {len(failures) - 1} more)"
                                                     if len(failures) > 1 else ""))
    if "simulation executed from .control section" not in text.lower():
        raise FitError(f"{path}: the control section did not finish")


# results

def single_values(path) -> dict:
    plot = rawfile.read(path)
    values = {}
    for name in plot.names:
        vector = plot[name]
        if vector.size != 1:
            raise FitError(f"{path}: {name} holds {vector.size} points, one expected")
        values[name] = float(np.real(vector[0]))
    return values


def read_operating_point(path) -> dict:
    # ngspice writes a let vector of the op plot as a voltage, v(op_x)
    values = {re.sub(r"^v\((.*)\)$", r"\1", name): value for name, value in single_values(path).items()}
    names = ("vss", "vdd", "gate", "x", "vcas", "out", "src", "gstep", "iref", "mode")
    missing = [f"op_{name}" for name in names if f"op_{name}" not in values]
    if missing:
        raise FitError(f"{path}: no {', '.join(missing)}")
    return {name: values[f"op_{name}"] for name in names}


def read_columns(folder: Path):
    # column j drives terminal j with 1 V, and ngspice's branch current flows into the source
    plots = [rawfile.read(folder / f"blocks_{name}.raw") for name in ("gate", "drain", "source")]
    frequency = plots[0]["frequency"]
    for plot in plots[1:]:
        if not np.array_equal(frequency, plot["frequency"]):
            raise FitError(f"{plot.path}: frequency grid differs from {plots[0].path.name}")
    admittance = {}
    for prefix in device_prefixes():
        columns = [[-plot[f"i(v{prefix}{terminal})"] for terminal in "gds"] for plot in plots]
        admittance[prefix] = np.transpose(np.array(columns), (2, 1, 0))
    return frequency, admittance, plots[0]


def capacitance(plot, source: str, frequency: float) -> float:
    index = rawfile.at(plot["frequency"], frequency, plot.path.name)
    impedance = 1 / -plot[f"i({source})"][index]
    value = -1 / (2 * np.pi * frequency * impedance.imag)
    if not value > 0:
        raise FitError(f"{plot.path}: {source} gives a capacitance of {value}")
    return float(value)


def noise_power(path, frequency: float) -> float:
    plot = rawfile.read(path)
    index = rawfile.at(plot["frequency"], frequency, plot.path.name)
    density = plot["onoise_spectrum"][index]
    if np.iscomplexobj(density) or not density >= 0:
        raise FitError(f"{path}: onoise_spectrum is not a density")
    return float(density) ** 2


# fits

def device_admittance(device: Device, frequency) -> np.ndarray:
    # terminal order gate, drain, source, currents into the device, bulk at ac ground
    frequency = np.asarray(frequency, dtype=float)
    omega = 2j * np.pi * frequency
    gm = device.gm * np.exp(-omega * device.tau)
    y = np.empty((frequency.size, 3, 3), dtype=complex)
    y[:, 0, 0] = omega * (device.cgs + device.cgd + device.cgb)
    y[:, 0, 1] = -omega * device.cgd
    y[:, 0, 2] = -omega * device.cgs
    y[:, 1, 0] = gm - omega * device.cgd
    y[:, 1, 1] = device.gds + omega * (device.cgd + device.cdb)
    y[:, 1, 2] = -gm - device.gds - device.gmb
    y[:, 2, 0] = -gm - omega * device.cgs
    y[:, 2, 1] = -device.gds
    y[:, 2, 2] = gm + device.gds + device.gmb + omega * (device.cgs + device.csb)
    return y


SMALL_SIGNAL = ("gm", "gds", "cgs", "cgd", "gmb", "cgb", "csb", "cdb")


def fit_device(frequency, y) -> Device:
    frequency = np.asarray(frequency, dtype=float)
    y = np.asarray(y, dtype=complex)
    if y.shape != (frequency.size, 3, 3) or frequency.size < 2:
        raise FitError(f"admittance of shape {y.shape} for {frequency.size} frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(y))):
        raise FitError("admittance holds NaN or infinite values")
    if not np.all(frequency > 0):
        raise FitError("frequencies must be positive")

    # each entry weighted by its own size, so the small ones (cgd, gds) count as much as gm
    scale = np.sqrt(np.mean(np.abs(y) ** 2, axis=0))
    scale = np.maximum(scale, 1e-9 * scale.max())
    target = (y / scale).ravel()

    def basis(tau):
        columns = []
        for name in SMALL_SIGNAL:
            unit = Device(gm=0.0, gds=0.0, cgs=0.0, cgd=0.0, tau=tau)
            setattr(unit, name, 1.0)
            columns.append((device_admittance(unit, frequency) / scale).ravel())
        matrix = np.array(columns).T
        return np.vstack([matrix.real, matrix.imag])

    stacked = np.concatenate([target.real, target.imag])

    # linear once tau is fixed, with every value held non-negative as the model requires
    def solve(tau):
        result = lsq_linear(basis(tau), stacked, bounds=(0, np.inf), method="bvls")
        return result.x, 2 * result.cost

    found = minimize_scalar(lambda picoseconds: solve(picoseconds * 1e-12)[1],
                            bounds=(-TAU_BOUND * 1e12, TAU_BOUND * 1e12), method="bounded",
                            options={"xatol": 1e-7})
    tau = float(found.x) * 1e-12
    values, _ = solve(tau)
    fitted = dict(zip(SMALL_SIGNAL, values))

    # an off device (m3 in high gain) has no gm to delay, so its tau is left at zero
    susceptance = 2 * np.pi * frequency.max() * (fitted["cgs"] + fitted["cgd"] + fitted["cgb"])
    if fitted["gm"] < 0.01 * susceptance:
        tau = 0.0
        values, _ = solve(0.0)
        fitted = dict(zip(SMALL_SIGNAL, values))
    if abs(tau) > 0.99 * TAU_BOUND:
        raise FitError(f"transconductance delay ran to the bound ({tau * 1e12:.3g} ps)")
    return Device(tau=tau, **{name: float(value) for name, value in fitted.items()})


def monomials(order, levels):
    # exponents of vgs, vds and vbs up to the total order, each below its own number of grid levels
    return [exponents for exponents in itertools.product(range(order + 1), repeat=3)
            if sum(exponents) <= order and all(power < count for power, count in zip(exponents, levels))]


def fit_taylor(voltages, current, order: int = TAYLOR_ORDER) -> tuple:
    # drain current over a grid about the bias in (vgs, vds, vbs), returns the first-order slopes
    # (gm, gds, gmb) and every order-2 and order-3 coefficient keyed by its exponents, A/V^n
    voltages = np.asarray(voltages, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltages.ndim != 2 or voltages.shape[1] != 3 or current.shape != voltages.shape[:1]:
        raise FitError(f"grid of shape {voltages.shape} with currents of shape {current.shape}")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(current))):
        raise FitError("grid holds NaN or infinite values")

    # bias at the centre of the grid
    low, high = voltages.min(axis=0), voltages.max(axis=0)
    centre, half = (low + high) / 2, (high - low) / 2
    levels = [int(np.sum(np.diff(np.sort(column)) > 1e-6)) + 1 for column in voltages.T]
    for name, count, span in zip(("vgs", "vds", "vbs"), levels, half):
        if count < 5 or span < 0.02:
            raise FitError(f"grid holds {count} levels of {name} over +/-{span * 1e3:.3g} mV,"
                           " at least 5 over +/-20 mV needed")

    # scaled to the grid's half spans, so the condition number measures the grid alone
    terms = monomials(order, levels)
    scaled = (voltages - centre) / half
    matrix = np.stack([np.prod(scaled ** np.array(exponents), axis=1) for exponents in terms], axis=1)
    solution, _, rank, singular = np.linalg.lstsq(matrix, current, rcond=None)
    if rank < len(terms) or singular[0] > 1e4 * singular[-1]:
        raise FitError(f"grid of {current.size} points does not determine {len(terms)} terms"
                       f" (rank {rank}, condition {singular[0] / singular[-1]:.3g})")

    coefficients = {exponents: float(value / np.prod(half ** np.array(exponents)))
                    for exponents, value in zip(terms, solution)}
    slopes = tuple(coefficients[exponents] for exponents in ((1, 0, 0), (0, 1, 0), (0, 0, 1)))
    return slopes, {exponents: value for exponents, value in coefficients.items()
                    if sum(exponents) in (2, 3)}


def correlation(gate, drain, sums) -> complex:
    # each sum is (a, S) with S = |ig + a id|^2 = Sg + |a|^2 Sd + 2 Re(conj(a) <ig id*>),
    # both currents taken into their terminals as in the model
    if gate <= 0 or drain <= 0:
        raise FitError(f"noise powers {gate:g} and {drain:g} must be positive")
    matrix = np.array([[np.real(a), np.imag(a)] for a, _ in sums])
    right = np.array([(power - gate - abs(a) ** 2 * drain) / 2 for a, power in sums])
    if not (np.all(np.isfinite(matrix)) and np.all(np.isfinite(right))):
        raise FitError("noise sums hold NaN or infinite values")
    if abs(np.linalg.det(matrix)) < 1e-12 * np.max(np.abs(matrix)) ** 2:
        raise FitError("noise sums are not independent")
    real, imaginary = np.linalg.solve(matrix, right)
    coefficient = complex(real, imaginary) / math.sqrt(gate * drain)
    if abs(coefficient) > 1:
        raise FitError(f"correlation coefficient {coefficient:.3g} is larger than one")
    return coefficient


# corner

@dataclass
class Measured:
    devices: dict
    dc_slopes: dict
    drain_current: dict
    gstep_resistance: dict
    capacitors: dict
    resistors: dict
    c_mixer: float


def read_blocks(folder: Path, parts: dict, probes: Probes) -> Measured:
    frequency, admittance, first = read_columns(folder)
    devices = {prefix: fit_device(frequency, y) for prefix, y in admittance.items()}

    # m1's induced gate noise and correlation are measured, since the kit runs PSP with SWIGN=1.
    # m2 and m3 keep none, because their gates sit on 5 pF and 20 pF to vdd, which short it out
    for prefix, device in devices.items():
        device.drain_noise = noise_power(folder / f"noise_{prefix}_drain.raw", DRAIN_NOISE_FREQUENCY)
        if not prefix.startswith("m1"):
            continue
        gate = noise_power(folder / f"noise_{prefix}_gate.raw", GATE_NOISE_FREQUENCY)
        drain = noise_power(folder / f"noise_{prefix}_drain.raw", GATE_NOISE_FREQUENCY)
        quadrature = 2j * math.pi * GATE_NOISE_FREQUENCY * QUADRATURE_L * NOISE_WEIGHT
        sums = [
            (NOISE_WEIGHT, noise_power(folder / f"noise_{prefix}_sum.raw", GATE_NOISE_FREQUENCY)),
            (quadrature, noise_power(folder / f"noise_{prefix}_quadrature.raw", GATE_NOISE_FREQUENCY)),
        ]
        device.gate_noise_1ghz = gate
        device.correlation = correlation(gate, drain, sums)

    # dc grid, one file a level of vbs
    plots = [rawfile.read(folder / f"blocks_taylor_{index}.raw") for index in range(grid_levels()[2])]
    expected = grid_levels()[0] * grid_levels()[1]
    for plot in plots:
        points = plot[plot.names[0]].size
        if points != expected:
            raise FitError(f"{plot.path}: {points} points of the dc grid, {expected} expected")
    dc_slopes = {}
    for prefix, device in devices.items():
        gate, drain, source = (np.concatenate([plot[f"v({prefix}{terminal})"] for plot in plots])
                               for terminal in "gds")
        current = -np.concatenate([plot[f"i(v{prefix}d)"] for plot in plots])
        voltages = np.column_stack([gate - source, drain - source, -source])
        dc_slopes[prefix], device.taylor = fit_taylor(voltages, current)
        device.gm2, device.gm3 = device.taylor[(2, 0, 0)], device.taylor[(3, 0, 0)]

    op_path = folder / "blocks_op.raw"
    op = single_values(op_path)

    def current(source):
        if f"i({source})" not in op:
            raise FitError(f"{op_path}: no i({source})")
        return op[f"i({source})"]

    drain_current = {prefix: -current(f"v{prefix}d") for prefix in device_prefixes()}
    gstep_resistance = {}
    for mode in MODES:
        change = current(f"vdrv{mode}b") - current(f"vdrv{mode}a")
        if change == 0:
            raise FitError(f"{op_path}: the mode driver holds no current in {mode}")
        gstep_resistance[mode] = abs(DRIVER_STEP / change)

    sizes = {size: capacitance(first, f"vcap{index}", CAPACITOR_FREQUENCY)
             for index, size in enumerate(probes.capacitor_sizes)}
    capacitors = {name: [sizes[item.size()] for item in parts[name]] for name in (*CAPACITORS, "cdamp")}
    resistors = {}
    for index, (name, across) in enumerate(probes.resistors):
        flowing = -current(f"vres{index}a")
        if not flowing * across > 0:
            raise FitError(f"{op_path}: resistor {name} carries {flowing:g} A with {across:g} V across")
        resistors.setdefault(name, []).append(across / flowing)

    index = rawfile.at(first["frequency"], CAPACITOR_FREQUENCY, first.path.name)
    c_mixer = float(-first["i(vmixer)"][index].imag / (2 * math.pi * CAPACITOR_FREQUENCY))
    if not c_mixer > 0:
        raise FitError(f"{first.path}: mixer switch gate capacitance {c_mixer:g} F")

    return Measured(devices, dc_slopes, drain_current, gstep_resistance, capacitors, resistors, c_mixer)


def parameters(measured: Measured, folded: dict, load_coil: LoadCoil, temperature: float) -> Parameters:
    capacitors, resistors = measured.capacitors, measured.resistors
    modes = {
        mode: Mode(m1=measured.devices[f"m1{mode}"], m2=measured.devices[f"m2{mode}"],
                   m3=measured.devices[f"m3{mode}"], gstep_resistance=measured.gstep_resistance[mode])
        for mode in MODES
    }
    single = {name: sum(capacitors[name]) for name in CAPACITORS}

    # equal damper units in parallel are one branch of their parallel resistance and summed capacitance
    core = Core(
        **single,
        rdamp=1 / sum(1 / value for value in resistors["rdamp"]), cdamp=sum(capacitors["cdamp"]),
        rdq=sum(resistors["rdq"]), rb=sum(resistors["rb"]), rcas=sum(resistors["rcas"]),
        wiring=folded, c_mixer=measured.c_mixer,
        high_gain=modes["hg"], low_gain=modes["lg"],
    )
    return Parameters(core=core, load_coil=load_coil, temperature=temperature)


@dataclass
class Transistors:
    s21_hg_db: float
    s21_lg_db: float
    step_db: float
    s21_hg_min_db: float
    s11_hg_max_db: float
    s11_lg_max_db: float


def read_transistors(folder: Path) -> Transistors:
    high = rf.load(folder / "sp_hg.raw")
    low = rf.load(folder / "sp_lg.raw")
    s21 = []
    for network in (high, low):
        index = rawfile.at(network.f, rf.STEP_FREQUENCY, network.name)
        s21.append(float(rf.db(network.s[index, 1, 0])))
    return Transistors(
        s21_hg_db=s21[0], s21_lg_db=s21[1], step_db=s21[0] - s21[1],
        s21_hg_min_db=rawfile.least(high.f, rf.db(high.s[:, 1, 0]), *rf.BAND, high.name)[0],
        s11_hg_max_db=rawfile.greatest(high.f, rf.db(high.s[:, 0, 0]), *rf.BAND, high.name)[0],
        s11_lg_max_db=rawfile.greatest(low.f, rf.db(low.s[:, 0, 0]), *rf.BAND, low.name)[0],
    )


MODEL_FIGURES = ("s21_hg_db", "s21_lg_db", "step_db", "step_error_db", "s21_hg_min_db", "s11_hg_max_db",
                 "s11_lg_max_db", "nf_hg_max_db", "nf_hg_2p4_db")


def vgs_only(parameters: Parameters) -> Parameters:
    trimmed = copy.deepcopy(parameters)
    for mode in MODES:
        for name in model.CHANNELS:
            device = getattr(model.mode_of(trimmed, mode), name)
            device.taylor = {exponents: value for exponents, value in device.taylor.items()
                             if exponents[1:] == (0, 0)}
    return trimmed


def report(fitted: Parameters, measured: Measured, transistors: Transistors) -> dict:
    predicted = model.figures(fitted)
    missing = [name for name in (*MODEL_FIGURES, "iip3_hg_dbm", "iip3_lg_dbm") if name not in predicted]
    if missing:
        raise FitError(f"the model gives no {', '.join(missing)}")

    # the locked comparison first, then the model's figures and the transistors' beside them
    figures = {
        "s21_error_db": abs(predicted["s21_hg_db"] - transistors.s21_hg_db),
        "iip3_lg_dbm": predicted["iip3_lg_dbm"],
        "iip3_hg_dbm": predicted["iip3_hg_dbm"],
    }

    # m1 alone, with every term and with its vgs terms alone
    for mode in MODES:
        figures[f"iip3_{mode}_m1_dbm"] = model.iip3_dbm(fitted, mode, ("m1",))
        figures[f"iip3_{mode}_m1_vgs_dbm"] = model.iip3_dbm(vgs_only(fitted), mode, ("m1",))

    for name in MODEL_FIGURES:
        figures[f"model_{name}"] = predicted[name]
    figures["transistor_s21_hg_db"] = transistors.s21_hg_db
    figures["transistor_s21_lg_db"] = transistors.s21_lg_db
    figures["transistor_step_db"] = transistors.step_db
    figures["transistor_s21_hg_min_db"] = transistors.s21_hg_min_db
    figures["transistor_s11_hg_max_db"] = transistors.s11_hg_max_db
    figures["transistor_s11_lg_max_db"] = transistors.s11_lg_max_db
    figures["s21_lg_error_db"] = abs(predicted["s21_lg_db"] - transistors.s21_lg_db)
    figures["step_model_error_db"] = abs(predicted["step_db"] - transistors.step_db)

    # fitted parameters
    for prefix, device in measured.devices.items():
        figures[f"{prefix}_id_ma"] = measured.drain_current[prefix] * 1e3
        for name in ("gm", "gds", "gmb"):
            figures[f"{prefix}_{name}_ms"] = getattr(device, name) * 1e3
        for name in ("cgs", "cgd", "cgb", "csb", "cdb"):
            figures[f"{prefix}_{name}_ff"] = getattr(device, name) * 1e15
        figures[f"{prefix}_tau_ps"] = device.tau * 1e12
        figures[f"{prefix}_drain_noise_pa"] = math.sqrt(device.drain_noise) * 1e12
        for exponents, value in device.taylor.items():
            figures[f"{prefix}_taylor_{''.join(map(str, exponents))}_ma_vn"] = value * 1e3
    for mode in MODES:
        device = measured.devices[f"m1{mode}"]
        figures[f"m1{mode}_gate_noise_1ghz_pa"] = math.sqrt(device.gate_noise_1ghz) * 1e12
        figures[f"m1{mode}_correlation_real"] = device.correlation.real
        figures[f"m1{mode}_correlation_imag"] = device.correlation.imag
        figures[f"m1{mode}_gm_dc_ms"] = measured.dc_slopes[f"m1{mode}"][0] * 1e3
        figures[f"m1{mode}_gm2_ma_v2"] = device.gm2 * 1e3
        figures[f"m1{mode}_gm3_ma_v3"] = device.gm3 * 1e3
        figures[f"gstep_resistance_{mode}_ohm"] = measured.gstep_resistance[mode]
    core = fitted.core
    for name in (*CAPACITORS, "cdamp"):
        figures[f"{name}_ff"] = getattr(core, name) * 1e15
    for name in (*RESISTORS, "rdamp"):
        figures[f"{name}_ohm"] = getattr(core, name)
    figures["c_mixer_ff"] = core.c_mixer * 1e15
    figures["wiring_ff"] = sum(core.wiring.values()) * 1e15

    # load coil at the corner, one port from la with lb and the substrate grounded
    impedance = model.load_coil_impedance(fitted.load_coil, fitted.temperature, rf.STEP_FREQUENCY)[0]
    figures["ld_2p4_nh"] = float(impedance.imag / (2 * math.pi * rf.STEP_FREQUENCY) * 1e9)
    figures["q_ld_2p4"] = float(impedance.imag / impedance.real)

    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise FitError(f"not finite: {', '.join(bad)}")
    return figures


def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise FitError(f"{name} is not set")
    return value


def corner_value(name: str, positive: bool = False) -> float:
    text = environment(name)
    try:
        value = float(text)
    except ValueError:
        raise FitError(f"{name} {text!r} is not a number") from None
    if not math.isfinite(value) or (positive and not value > 0):
        kind = "positive finite" if positive else "finite"
        raise FitError(f"{name} is {text}, where a {kind} number is expected")
    return value


def coil_files(header: Path) -> tuple:
    # the inductor2 model that the header includes, and the coil's cell beside it
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise FitError(f"{header}: cannot read ({error.strerror})") from None
    models = [Path(header).parent / path for path in INCLUDE.findall(text) if Path(path).name == COIL_MODEL]
    if len(models) != 1:
        raise FitError(f"{header}: {len(models)} includes of {COIL_MODEL}, one expected")
    return models[0], models[0].parent / f"{LOAD_COIL}.spice"


def load_coil(header: Path, tm1_rs: float, tm2_rs: float) -> LoadCoil:
    try:
        drawn = coil.read_written(*coil_files(header), LOAD_COIL)
    except coil.CoilError as error:
        raise FitError(str(error)) from None
    return LoadCoil(drawn, tm1_rs, tm2_rs)


def collect(folder: Path, netlist: Netlist, probes: Probes, load: LoadCoil, temperature: float) -> dict:
    for name in ("lna", "blocks"):
        check_log(folder / f"{name}.log")
    measured = read_blocks(folder, classify(netlist), probes)
    fitted = parameters(measured, wiring(netlist), load, temperature)
    return report(fitted, measured, read_transistors(folder))


def run_corner() -> dict:
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist_path = Path(environment("SIGNOFF_NETLIST"))
    temperature = corner_value("SIGNOFF_TEMP") + 273.15
    sheets = [corner_value(f"SIGNOFF_{name}", positive=True) for name in ("TM1_RS", "TM2_RS")]
    for path in (folder, header, netlist_path):
        if not path.exists():
            raise FitError(f"{path} does not exist")

    # the netlists are read first, so a netlist the fit can't use stops the bench before ngspice
    netlist = read_netlist(netlist_path)
    classify(netlist)
    load = load_coil(header, *sheets)

    write_spiceinit(folder)
    simulate(folder, "lna", lna_deck(header, netlist_path, coil_files(header)[1]))
    operating_points = {mode: read_operating_point(folder / f"op_{mode}.raw") for mode in MODES}
    text, probes = blocks_deck(netlist, header, operating_points)
    simulate(folder, "blocks", text)
    return collect(folder, netlist, probes, load, temperature)


def main() -> int:
    try:
        figures = run_corner()
    except (OSError, ValueError) as error:
        print(f"gurla.fit: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
