import math
import numbers
from dataclasses import dataclass, field, fields, is_dataclass

import numpy as np
import skrf
from scipy.constants import Boltzmann, zero_Celsius

from gurla import rawfile
from gurla.coil import Corner, Ladder, WrittenCoil, end_admittance
from gurla.noise import T0
from gurla.rf import BAND, STEP_FREQUENCY, db


@dataclass
class Device:
    # small signal of one finger group at its operating point, bulk on the chip's vss
    gm: float
    gds: float
    cgs: float
    cgd: float
    gmb: float = 0.0
    cgb: float = 0.0
    csb: float = 0.0
    cdb: float = 0.0
    # transconductance delay, gm becomes gm exp(-j w tau)
    tau: float = 0.0

    # noise currents, one-sided A^2/Hz: the drain's with gate and source shorted, the induced
    # gate current's at 1 GHz (it rises as f^2), and their correlation coefficient
    # <ig id*> / sqrt(<|ig|^2> <|id|^2>), both currents flowing from their terminal through the
    # device to the source
    drain_noise: float = 0.0
    gate_noise_1ghz: float = 0.0
    correlation: complex = 0.0

    # drain current about the bias in vgs alone, id = gm v + gm2 v^2 + gm3 v^3
    gm2: float = 0.0
    gm3: float = 0.0

    # every order-2 and order-3 term of the drain current in vgs, vds and vbs, keyed by their
    # exponents, A/V^n. a (2, 0, 0) or (3, 0, 0) entry must equal gm2 or gm3, which stand in for it
    # when it is left out
    taylor: dict[tuple[int, int, int], float] = field(default_factory=dict)


@dataclass
class Mode:
    m1: Device
    m2: Device
    m3: Device
    # the mode driver's output resistance holding m3's gate (nmos on in high gain, pmos in low)
    gstep_resistance: float


@dataclass
class Board:
    # board coils, q quoted at 2.4 GHz, each with its bonds as in cells/gurla_match.sp
    l1: float = 6.51e-9
    l2: float = 1.72e-9
    lg: float = 6.73e-9
    q: float = 30.0
    q_frequency: float = 2.4e9

    # bonds; k_corner couples ing to the first src bond and the last bond of the south ground row to
    # the first supply bond, across a corner of the die
    l_ing_bond: float = 0.8e-9
    l_c2_bond: float = 0.8e-9
    l_src: float = 0.49e-9
    k_src: float = 0.3
    l_return: float = 0.5e-9
    l_supply: float = 1.0e-9
    k_same_pad: float = 0.5
    k_neighbour: float = 0.3
    k_corner: float = 0.1
    r_bond: float = 0.1
    r_supply_bond: float = 0.12

    z0: float = 50.0


@dataclass
class LoadCoil:
    # the drawn coil as gurla/coil.py writes it, la on out, lb on vdd and its substrate on vss, taken
    # at the corner's sheet resistance of each top metal, ohm/sq
    drawn: WrittenCoil
    tm1_rs: float
    tm2_rs: float


@dataclass
class Core:
    # kit capacitors and resistors at the corner, the units of each group together. cdec is the
    # undamped supply decoupling, and rdamp in series with cdamp the damper's units in parallel
    c1: float
    c2: float
    cdc: float
    cex: float
    ct: float
    cout: float
    ccas: float
    cg: float
    cref: float
    cdec: float
    rdamp: float
    cdamp: float
    rdq: float
    rb: float
    rcas: float

    # extracted wiring and pad capacitance, farads, keyed by a sorted pair of the nets
    # ina inm c2return ing gate src x out rfout vcas gstep iref vdd vss
    wiring: dict[tuple[str, str], float]

    # gate of the mixer switch from rfout to vss, at 0.9 V
    c_mixer: float

    high_gain: Mode
    low_gain: Mode


@dataclass
class Parameters:
    core: Core
    load_coil: LoadCoil
    board: Board = field(default_factory=Board)
    # every resistor and device of the circuit is at this temperature, kelvin
    temperature: float = 300.15


class ParameterError(ValueError):
    pass


LADDER_NETS = ("ina", "inm", "c2return")
WIRING_NETS = ("ina", "inm", "c2return", "ing", "gate", "src", "x", "out", "rfout", "vcas", "gstep",
               "iref", "vdd", "vss")
NODES = ("ingboard", "ing", "gate", "src", "x", "out", "rfout", "vcas", "gstep", "iref", "vdd",
         "vss")
INDEX = {node: number for number, node in enumerate(NODES)}
PORTS = ("ingboard", "rfout")
SECTION_PAIRS = (("ina", "inm"), ("c2return", "inm"))
MODES = {"hg": "high_gain", "lg": "low_gain"}
STEP_IDEAL_DB = 20 * math.log10(4)
TONE_SPACING = 10e6

# ground pads in each row that carries them, two bonds a pad: the south row between the src and
# supply pads, and the north row on its own
GROUND_ROWS = (3, 2)
SUPPLY_PADS = 2


# parameter checks

POSITIVE = {
    Device: (),
    Mode: ("gstep_resistance",),
    Board: ("l1", "l2", "lg", "q", "q_frequency", "l_ing_bond", "l_c2_bond", "l_src", "l_return",
            "l_supply", "z0"),
    LoadCoil: ("tm1_rs", "tm2_rs"),
    Core: ("c1", "c2", "cdc", "cex", "ct", "cout", "ccas", "cg", "cref", "cdec", "rdamp", "cdamp",
           "rdq", "rb", "rcas"),
    Parameters: ("temperature",),
}
NON_NEGATIVE = {
    Device: ("gm", "gds", "cgs", "cgd", "gmb", "cgb", "csb", "cdb", "drain_noise",
             "gate_noise_1ghz"),
    Mode: (),
    Board: ("r_bond", "r_supply_bond"),
    LoadCoil: (),
    Core: ("c_mixer", "wiring"),
    Parameters: (),
}
COUPLINGS = ("k_src", "k_same_pad", "k_neighbour", "k_corner")


def check(parameters, path="parameters"):
    kind = type(parameters)
    if kind not in POSITIVE:
        raise ParameterError(f"{path} is {kind.__name__}, not one of the model's dataclasses")
    for item in fields(kind):
        name = f"{path}.{item.name}"
        try:
            value = getattr(parameters, item.name)
        except AttributeError:
            raise ParameterError(f"{name} is missing") from None
        if value is None:
            raise ParameterError(f"{name} is missing")
        if item.name == "drawn":
            check_drawn(value, name)
        elif is_dataclass(value):
            check(value, name)
        elif item.name == "wiring":
            check_wiring(value, name)
        elif item.name == "taylor":
            check_taylor(parameters, name)
        else:
            check_number(kind, item.name, value, name)

    # m1 must conduct in both modes
    if kind is Core:
        for mode in MODES.values():
            gm = getattr(parameters, mode).m1.gm
            if not gm > 0:
                raise ParameterError(f"{path}.{mode}.m1.gm is {gm}, must be positive")


def check_number(kind, attribute, value, name):
    allowed = numbers.Number if attribute == "correlation" else numbers.Real
    if isinstance(value, bool) or not isinstance(value, allowed):
        raise ParameterError(f"{name} is {value!r}, not a number")
    if not np.isfinite(value):
        raise ParameterError(f"{name} is {value}")
    if attribute in POSITIVE[kind] and not value > 0:
        raise ParameterError(f"{name} is {value}, must be positive")
    if attribute in NON_NEGATIVE[kind] and value < 0:
        raise ParameterError(f"{name} is {value}, must not be negative")
    if attribute in COUPLINGS and not 0 <= value < 1:
        raise ParameterError(f"{name} is {value}, outside 0 to 1")
    if attribute == "correlation" and abs(value) > 1:
        raise ParameterError(f"{name} is {value}, larger than one in magnitude")


def check_taylor(device, name):
    if not isinstance(device.taylor, dict):
        raise ParameterError(f"{name} is {type(device.taylor).__name__}, not a dict")
    for exponents, value in device.taylor.items():
        if (not isinstance(exponents, tuple) or len(exponents) != 3
                or not all(isinstance(power, int) and not isinstance(power, bool) and power >= 0
                           for power in exponents)
                or sum(exponents) not in (2, 3)):
            raise ParameterError(f"{name} has the key {exponents!r}, not the exponents of an"
                                 " order-2 or order-3 term in vgs, vds and vbs")
        check_number(Device, "taylor", value, f"{name}[{exponents!r}]")
    for exponents, attribute in (((2, 0, 0), "gm2"), ((3, 0, 0), "gm3")):
        if exponents in device.taylor and device.taylor[exponents] != getattr(device, attribute):
            raise ParameterError(f"{name}[{exponents!r}] is {device.taylor[exponents]!r} but"
                                 f" {attribute} is {getattr(device, attribute)!r}")


def check_drawn(drawn, name):
    if not isinstance(drawn, WrittenCoil) or not isinstance(drawn.ladder, Ladder):
        raise ParameterError(f"{name} is {type(drawn).__name__}, not a coil read from gurla.coil's netlists")
    # a section of no resistance is 0/0 in the ladder, so sections must be positive
    ladder = drawn.ladder
    positive = {"ladder.inductance": ladder.inductance, "oxide": drawn.oxide}
    positive |= {f"ladder.poles[{index}]": pole for index, pole in enumerate(ladder.poles)}
    rest = {"ladder.across": ladder.across}
    for metal in ("tm2", "tm1"):
        rest[f"ladder.dc[{metal!r}]"] = ladder.dc.get(metal)
        sections = ladder.sections.get(metal)
        if sections is None or len(sections) != len(ladder.poles):
            raise ParameterError(f"{name}.ladder has no section of {metal} for each pole")
        positive |= {f"ladder.sections[{metal!r}][{index}]": value for index, value in enumerate(sections)}
    if not drawn.shield:
        positive["substrate_resistance"] = drawn.substrate_resistance
        rest["substrate_capacitance"] = drawn.substrate_capacitance
    for label, value in (positive | rest).items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not np.isfinite(value):
            raise ParameterError(f"{name}.{label} is {value!r}, not a finite number")
        if label in positive and not value > 0:
            raise ParameterError(f"{name}.{label} is {value}, must be positive")
        if value < 0:
            raise ParameterError(f"{name}.{label} is {value}, must not be negative")


def check_wiring(wiring, name):
    if not isinstance(wiring, dict):
        raise ParameterError(f"{name} is {type(wiring).__name__}, not a dict")
    seen = set()
    for pair, capacitance in wiring.items():
        if not isinstance(pair, tuple) or len(pair) != 2 or pair[0] == pair[1]:
            raise ParameterError(f"{name} has the key {pair!r}, not a pair of two nets")
        for net in pair:
            if net not in WIRING_NETS:
                raise ParameterError(f"{name} has the unknown net {net!r} in {pair!r}")
        key = tuple(sorted(pair))
        if key in seen:
            raise ParameterError(f"{name} holds {key!r} twice")
        seen.add(key)
        check_number(Core, "wiring", capacitance, f"{name}[{pair!r}]")


def mode_of(parameters, mode):
    if mode not in MODES:
        raise ValueError(f"mode {mode!r} is neither 'hg' nor 'lg'")
    return getattr(parameters.core, MODES[mode])


def grid(frequency):
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if frequency.ndim != 1 or not np.all(np.isfinite(frequency)) or not np.all(frequency > 0):
        raise ValueError("frequency must be a vector of positive values in Hz")
    return frequency


def wiring_pairs(core):
    return {tuple(sorted(pair)): capacitance for pair, capacitance in core.wiring.items()}


# elements

def coil(inductance, q, q_frequency, omega):
    # series loss fixed at its value for the quoted q, as in gurla_coil_board
    return 2 * np.pi * q_frequency * inductance / q + 1j * omega * inductance


def bond(inductance, resistance, omega):
    return resistance + 1j * omega * inductance


def capacitor(capacitance, omega):
    return 1j * omega * capacitance


def from_chain(frequency, abcd, z0=50.0):
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                        s=skrf.network.a2s(abcd, z0), z0=z0)


def series(frequency, impedance, z0=50.0):
    abcd = np.zeros((frequency.size, 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 0, 1] = impedance
    return from_chain(frequency, abcd, z0)


def shunt(frequency, admittance, z0=50.0):
    abcd = np.zeros((frequency.size, 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 1, 0] = admittance
    return from_chain(frequency, abcd, z0)


# input ladder

def ladder_ground_capacitance(core):
    # the pads' capacitance goes to the board ground rather than through the ground bonds. with the
    # output taken from the chip's ground this moves S21 by 0.05 dB at 2.4 GHz and by less than
    # 0.06 dB across the band (tests/cases/model_linear.sp with board_pads 0 and 1)
    ground = dict.fromkeys(LADDER_NETS, 0.0)
    for pair, capacitance in wiring_pairs(core).items():
        if pair in SECTION_PAIRS:
            continue
        for net in pair:
            if net in LADDER_NETS:
                ground[net] += capacitance
    return ground


def ladder(parameters, frequency):
    # ends at the board side of the ing bond, which is placed with the other bonds in the
    # amplifier because it couples to the first src bond
    check(parameters)
    frequency = grid(frequency)
    omega = 2 * np.pi * frequency
    board, core = parameters.board, parameters.core
    wiring = wiring_pairs(core)
    ground = ladder_ground_capacitance(core)

    def board_coil(inductance):
        return coil(inductance, board.q, board.q_frequency, omega)

    # first section
    l1 = series(frequency, board_coil(board.l1), board.z0)
    ina = shunt(frequency, capacitor(ground["ina"], omega), board.z0)
    c1 = series(frequency, 1 / capacitor(core.c1 + wiring.get(("ina", "inm"), 0.0), omega),
                board.z0)

    # shunt section at inm, c2 returned by its own bond
    c2_return = 1 / (capacitor(ground["c2return"], omega)
                     + 1 / bond(board.l_c2_bond, board.r_bond, omega))
    c2_branch = 1 / capacitor(core.c2 + wiring.get(("c2return", "inm"), 0.0), omega) + c2_return
    inm = shunt(frequency, 1 / board_coil(board.l2) + 1 / c2_branch
                + capacitor(ground["inm"], omega), board.z0)

    # gate coil
    lg = series(frequency, board_coil(board.lg), board.z0)

    return l1 ** ina ** c1 ** inm ** lg


# amplifier nodal equations, board ground as reference

def stamp(y, first, second, admittance):
    # second is None for the board ground
    i = INDEX[first]
    y[:, i, i] += admittance
    if second is not None:
        j = INDEX[second]
        y[:, j, j] += admittance
        y[:, i, j] -= admittance
        y[:, j, i] -= admittance


def stamp_transconductance(y, drain, source, control, reference, transconductance):
    # current from drain to source through the device, driven by v(control) - v(reference)
    for node, sign in ((drain, 1), (source, -1)):
        y[:, INDEX[node], INDEX[control]] += sign * transconductance
        y[:, INDEX[node], INDEX[reference]] -= sign * transconductance


def transistor(y, device, drain, gate, source, bulk, omega):
    stamp_transconductance(y, drain, source, gate, source, device.gm * np.exp(-1j * omega * device.tau))
    stamp_transconductance(y, drain, source, bulk, source, device.gmb)
    stamp(y, drain, source, device.gds)
    stamp(y, gate, source, capacitor(device.cgs, omega))
    stamp(y, gate, drain, capacitor(device.cgd, omega))
    stamp(y, gate, bulk, capacitor(device.cgb, omega))
    stamp(y, source, bulk, capacitor(device.csb, omega))
    stamp(y, drain, bulk, capacitor(device.cdb, omega))


@dataclass
class Bonds:
    # names as in cells/gurla_match.sp, the node each bond leaves and the one it reaches (None for
    # the board ground), the inductance matrix and each bond's loss
    names: list
    ends: list
    inductance: np.ndarray
    resistance: np.ndarray


def pad_row(names, board):
    # couplings along a row of pads with two bonds each
    return [(first, second, board.k_same_pad if number % 2 == 0 else board.k_neighbour)
            for number, (first, second) in enumerate(zip(names, names[1:]))]


def bond_set(board):
    # every bond of the core: ing, the src pair, the ground rows and the supply row. bonds couple to
    # their neighbours along the die's edge only: ing across a corner to the first src bond, the
    # second src bond to the south ground row, whose last bond reaches across a corner to the first
    # supply bond. the north ground row has no other bonds beside it. the supply bonds end on the
    # board ground because the board supply is decoupled
    src = 2 * board.l_src / (1 + board.k_src)
    bonds = [("lbing", ("ingboard", "ing"), board.l_ing_bond, board.r_bond),
             ("lbsrc1", ("src", None), src, board.r_bond),
             ("lbsrc2", ("src", None), src, board.r_bond)]
    couplings = [("lbing", "lbsrc1", board.k_corner), ("lbsrc1", "lbsrc2", board.k_src)]

    count = 0
    rows = []
    for pads in GROUND_ROWS:
        row = [f"lbgnd{count + number + 1}" for number in range(2 * pads)]
        count += 2 * pads
        bonds += [(name, ("vss", None), board.l_return, board.r_bond) for name in row]
        couplings += pad_row(row, board)
        rows.append(row)
    supply = [f"lbvdd{number + 1}" for number in range(2 * SUPPLY_PADS)]
    bonds += [(name, ("vdd", None), board.l_supply, board.r_supply_bond) for name in supply]
    couplings += pad_row(supply, board)
    couplings += [("lbsrc2", rows[0][0], board.k_neighbour), (rows[0][-1], supply[0], board.k_corner)]

    names = [name for name, _, _, _ in bonds]
    inductance = np.array([value for _, _, value, _ in bonds])
    coupling = np.eye(len(bonds))
    for first, second, k in couplings:
        i, j = names.index(first), names.index(second)
        coupling[i, j] = coupling[j, i] = k
    return Bonds(names, [ends for _, ends, _, _ in bonds],
                 coupling * np.sqrt(np.outer(inductance, inductance)),
                 np.array([value for _, _, _, value in bonds]))


def stamp_bonds(y, board, omega):
    bonds = bond_set(board)
    ends, inductance, resistance = bonds.ends, bonds.inductance, bonds.resistance
    incidence = np.zeros((len(NODES), len(ends)))
    for number, (first, second) in enumerate(ends):
        incidence[INDEX[first], number] = 1
        if second is not None:
            incidence[INDEX[second], number] = -1
    impedance = np.diag(resistance) + 1j * omega[:, None, None] * inductance
    y += incidence @ np.linalg.inv(impedance) @ incidence.T


def amplifier_nodes(parameters, mode, omega):
    # passive and device parts apart, because only the passive part makes thermal noise
    board, core = parameters.board, parameters.core
    devices = mode_of(parameters, mode)
    shape = (omega.size, len(NODES), len(NODES))
    passive = np.zeros(shape, dtype=complex)
    active = np.zeros(shape, dtype=complex)

    # input and degeneration
    stamp(passive, "ing", "gate", capacitor(core.cdc, omega))
    stamp(passive, "gate", "src", capacitor(core.cex, omega))
    stamp_bonds(passive, board, omega)

    # cascode and steering
    transistor(active, devices.m1, "x", "gate", "src", "vss", omega)
    transistor(active, devices.m2, "out", "vcas", "x", "vss", omega)
    transistor(active, devices.m3, "vdd", "gstep", "x", "vss", omega)

    # bias
    stamp(passive, "gate", "iref", 1 / core.rb)
    stamp(passive, "iref", "vss", capacitor(core.cref, omega))
    stamp(passive, "vdd", "vcas", 1 / core.rcas)
    stamp(passive, "vcas", "vdd", capacitor(core.ccas, omega))

    # steering gate and its driver
    stamp(passive, "gstep", "vdd", capacitor(core.cg, omega))
    driver_rail = "vss" if mode == "hg" else "vdd"
    stamp(passive, "gstep", driver_rail, 1 / devices.gstep_resistance)

    # load, the drawn coil beside the tank's own parts
    branch, end = load_coil_admittances(parameters.load_coil, parameters.temperature, omega / (2 * np.pi))
    stamp(passive, "out", "vdd", branch)
    stamp(passive, "out", "vss", end)
    stamp(passive, "vdd", "vss", end)
    stamp(passive, "out", "vdd", 1 / core.rdq)
    stamp(passive, "out", "vdd", capacitor(core.ct, omega))
    stamp(passive, "out", "rfout", capacitor(core.cout, omega))
    stamp(passive, "rfout", "vss", capacitor(core.c_mixer, omega))

    # supply decoupling and its damper
    stamp(passive, "vdd", "vss", supply_admittance(core, omega))

    # wiring
    for (first, second), capacitance in wiring_pairs(core).items():
        if first in INDEX and second in INDEX:
            stamp(passive, first, second, capacitor(capacitance, omega))

    return passive, active


def supply_admittance(core, omega):
    return capacitor(core.cdec, omega) + 1 / (core.rdamp + 1 / capacitor(core.cdamp, omega))


def load_coil_corner(load_coil, temperature):
    return Corner("model", load_coil.tm1_rs, load_coil.tm2_rs, temperature - zero_Celsius)


def load_coil_admittances(load_coil, temperature, frequency):
    # the branch from la to lb, and the oxide and substrate of one end to vss
    drawn = load_coil.drawn
    series = drawn.series(frequency, load_coil_corner(load_coil, temperature))
    branch = 1 / series + capacitor(drawn.across, 2 * np.pi * frequency)
    return branch, end_admittance(drawn, frequency)


def load_coil_impedance(load_coil, temperature, frequency):
    # from la, with lb and the substrate on one ground as in the coil bench
    check(load_coil, "load_coil")
    if isinstance(temperature, bool) or not isinstance(temperature, numbers.Real) or not temperature > 0:
        raise ParameterError(f"temperature is {temperature!r}, not a positive number of kelvin")
    branch, end = load_coil_admittances(load_coil, temperature, grid(frequency))
    return 1 / (branch + end)


def referral():
    # rfout's voltage taken from vss, v = T u, so that port 2 lies across rfout and vss as the
    # mixer's input does. nodal and correlation matrices become T' M T, and node currents T' i
    transform = np.eye(len(NODES))
    transform[INDEX["rfout"], INDEX["vss"]] = 1
    return transform


def chip_referred(matrix):
    transform = referral()
    return transform.T @ matrix @ transform


def port_reduction(y):
    # returns the port admittance and the map from node currents to port short-circuit currents
    ports = [INDEX[node] for node in PORTS]
    inner = [INDEX[node] for node in NODES if node not in PORTS]
    y_pp = y[:, ports][:, :, ports]
    y_pi = y[:, ports][:, :, inner]
    y_ip = y[:, inner][:, :, ports]
    y_ii = y[:, inner][:, :, inner]
    carried = np.linalg.solve(np.swapaxes(y_ii, 1, 2), np.swapaxes(y_pi, 1, 2))
    carried = np.swapaxes(carried, 1, 2)
    mapping = np.zeros((y.shape[0], 2, len(NODES)), dtype=complex)
    mapping[:, :, ports] = -np.eye(2)
    mapping[:, :, inner] = carried
    return y_pp - carried @ y_ip, mapping


def amplifier_admittance(parameters, mode, frequency):
    omega = 2 * np.pi * frequency
    passive, active = amplifier_nodes(parameters, mode, omega)
    return port_reduction(chip_referred(passive + active))[0]


def amplifier(parameters, mode, frequency):
    check(parameters)
    frequency = grid(frequency)
    y = amplifier_admittance(parameters, mode, frequency)
    z0 = parameters.board.z0
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                        s=skrf.network.y2s(y, z0), z0=z0)


def lna(parameters, mode, frequency):
    check(parameters)
    mode_of(parameters, mode)
    network = ladder(parameters, frequency) ** amplifier(parameters, mode, frequency)
    network.name = f"gurla_model_{mode}"
    return network


# noise, correlation matrices after Hillbrand and Russer, "An efficient method for computer aided
# noise analysis of linear amplifier networks" (IEEE Trans. Circuits and Systems, 1976)
# one-sided densities throughout, so a passive network at T has 4kT Re Y where the paper writes 2kT

def thermal_correlation(y, temperature):
    return 2 * Boltzmann * temperature * (y + np.conj(np.swapaxes(y, 1, 2)))


def chain_correlation(abcd, c_y):
    transform = np.zeros_like(abcd)
    transform[:, 0, 1] = abcd[:, 0, 1]
    transform[:, 1, 0] = 1
    transform[:, 1, 1] = abcd[:, 1, 1]
    return transform @ c_y @ np.conj(np.swapaxes(transform, 1, 2))


def cascade_correlation(abcd_first, c_first, c_second):
    return c_first + abcd_first @ c_second @ np.conj(np.swapaxes(abcd_first, 1, 2))


def noise_factor(c_a, source_impedance=50.0):
    weights = np.array([1, source_impedance], dtype=complex)
    excess = np.einsum("i,fij,j->f", weights, c_a, np.conj(weights)).real
    return 1 + excess / (4 * Boltzmann * T0 * np.real(source_impedance))


def passive_noise(network, temperature):
    return chain_correlation(network.a, thermal_correlation(network.y, temperature))


def device_sources(device, drain, gate, source, frequency):
    # node injections of the induced gate current and the drain current, with their correlation
    injections = np.zeros((len(NODES), 2))
    for column, terminal in enumerate((gate, drain)):
        injections[INDEX[terminal], column] = -1
        injections[INDEX[source], column] = 1
    gate_noise = device.gate_noise_1ghz * (frequency / 1e9) ** 2
    cross = device.correlation * np.sqrt(gate_noise * device.drain_noise)
    sources = np.zeros((frequency.size, 2, 2), dtype=complex)
    sources[:, 0, 0] = gate_noise
    sources[:, 0, 1] = cross
    sources[:, 1, 0] = np.conj(cross)
    sources[:, 1, 1] = device.drain_noise
    return injections @ sources @ injections.T


def amplifier_noise(parameters, mode, frequency):
    # returns the amplifier's chain matrix and chain-form correlation matrix
    omega = 2 * np.pi * frequency
    devices = mode_of(parameters, mode)
    passive, active = amplifier_nodes(parameters, mode, omega)
    y, mapping = port_reduction(chip_referred(passive + active))

    nodes = thermal_correlation(passive, parameters.temperature)
    nodes = nodes + device_sources(devices.m1, "x", "gate", "src", frequency)
    nodes = nodes + device_sources(devices.m2, "out", "vcas", "x", frequency)
    nodes = nodes + device_sources(devices.m3, "vdd", "gstep", "x", frequency)
    nodes = chip_referred(nodes)
    c_y = mapping @ nodes @ np.conj(np.swapaxes(mapping, 1, 2))

    abcd = admittance_to_chain(y)
    return abcd, chain_correlation(abcd, c_y)


def admittance_to_chain(y):
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    abcd = np.empty_like(y)
    abcd[:, 0, 0] = -y22 / y21
    abcd[:, 0, 1] = -1 / y21
    abcd[:, 1, 0] = -(y11 * y22 - y12 * y21) / y21
    abcd[:, 1, 1] = -y11 / y21
    return abcd


def noise_figure_db(parameters, frequency, mode="hg"):
    check(parameters)
    frequency = grid(frequency)
    network = ladder(parameters, frequency)
    c_ladder = passive_noise(network, parameters.temperature)
    c_amplifier = amplifier_noise(parameters, mode, frequency)[1]
    c_total = cascade_correlation(network.a, c_ladder, c_amplifier)
    return 10 * np.log10(noise_factor(c_total, parameters.board.z0))


# third-order intercept by nonlinear currents. every device's channel current is expanded to third
# order in its own vgs, vds and vbs, and the products are injected into the linear network at the
# tone spacing, at twice the tone and at 2 f1 - f2, which is taken at the tone itself

# drain, gate and source of each device, bulk on the chip's vss
CHANNELS = {"m1": ("x", "gate", "src"), "m2": ("out", "vcas", "x"), "m3": ("vdd", "gstep", "x")}


@dataclass
class Channel:
    # node numbers of one device and its order-2 and order-3 terms
    drain: int
    gate: int
    source: int
    bulk: int
    terms: dict


@dataclass
class Intermodulation:
    # output per volt of source at the tone, and output at 2 f1 - f2 per cubed volt of two equal tones
    fundamental: complex
    product: complex


def taylor_terms(device):
    terms = {(2, 0, 0): device.gm2, (3, 0, 0): device.gm3} | device.taylor
    return {exponents: value for exponents, value in terms.items() if value != 0}


def controls(voltage, channel):
    return np.array([voltage[channel.gate] - voltage[channel.source],
                     voltage[channel.drain] - voltage[channel.source],
                     voltage[channel.bulk] - voltage[channel.source]])


def mixing(terms, order, first, last):
    # every term of this order with each of its factors in turn taken from last and the others from
    # first. for a tone u, mixing(terms, 2, u, u) / 2 is the current at twice the tone,
    # mixing(terms, 2, u, conj(u)) the current at the spacing and mixing(terms, 3, u, conj(u)) the
    # cubic terms' current at 2 f1 - f2
    total = 0j
    for exponents, value in terms.items():
        if sum(exponents) != order:
            continue
        factors = [control for control, power in enumerate(exponents) for _ in range(power)]
        for position, control in enumerate(factors):
            others = factors[:position] + factors[position + 1:]
            total += value * last[control] * np.prod([first[other] for other in others])
    return total


def intermodulation(admittance, drive, output, channels):
    # admittance holds the nodal matrices at the spacing, the tone and twice the tone, and drive the
    # node currents of one volt of source at the tone
    spacing, tone, double = admittance
    units = np.zeros((drive.size, len(channels)))
    for column, channel in enumerate(channels):
        units[channel.drain, column] = -1
        units[channel.source, column] = 1
    responses = np.linalg.solve(tone, np.column_stack([drive, units]))
    signal, through_tone = responses[:, 0], responses[:, 1:]
    through_spacing = np.linalg.solve(spacing, units)
    through_double = np.linalg.solve(double, units)

    # controlling voltages at the tone
    voltages = [controls(signal, channel) for channel in channels]

    # second-order currents
    doubled = np.array([mixing(channel.terms, 2, voltage, voltage) / 2
                        for channel, voltage in zip(channels, voltages)])
    beat = np.array([mixing(channel.terms, 2, voltage, np.conj(voltage))
                     for channel, voltage in zip(channels, voltages)])

    # the voltages they make
    doubled_voltage = through_double @ doubled
    beat_voltage = through_spacing @ beat

    # third-order current
    third = np.array([mixing(channel.terms, 3, voltage, np.conj(voltage))
                      + mixing(channel.terms, 2, np.conj(voltage), controls(doubled_voltage, channel))
                      + mixing(channel.terms, 2, voltage, controls(beat_voltage, channel))
                      for channel, voltage in zip(channels, voltages)])

    return Intermodulation(complex(signal[output]), complex(through_tone[output] @ third))


def intercept_dbm(result, source_resistance):
    # tones of emf amplitude A, phasor A / 2, from source_resistance: the product equals the
    # fundamental at (A / 2)^2 = |fundamental / product|, and each tone's available power is A^2 / 8 R
    if result.product == 0:
        raise ParameterError("no third-order product, so there is no third-order intercept")
    amplitude_squared = 4 * abs(result.fundamental / result.product)
    return 10 * math.log10(amplitude_squared / (8 * source_resistance) / 1e-3)


def terminated(parameters, mode, frequency):
    # nodal matrices with the source and ladder as their thevenin equivalent on ingboard and the
    # port's 50 ohm across rfout and vss, and the node currents of one volt of source. both are chip
    # referred, so the voltage at rfout is the port's. no channel has a terminal on rfout, so the
    # channels' currents and controls are the same in either set of voltages
    frequency = grid(frequency)
    omega = 2 * np.pi * frequency
    z0 = parameters.board.z0
    a = ladder(parameters, frequency).a
    thevenin_voltage = 1 / (a[:, 0, 0] + z0 * a[:, 1, 0])
    thevenin_impedance = (a[:, 0, 1] + z0 * a[:, 1, 1]) / (a[:, 0, 0] + z0 * a[:, 1, 0])

    passive, active = amplifier_nodes(parameters, mode, omega)
    y = passive + active
    stamp(y, "ingboard", None, 1 / thevenin_impedance)
    stamp(y, "rfout", "vss", 1 / z0)
    drive = np.zeros((frequency.size, len(NODES)), dtype=complex)
    drive[:, INDEX["ingboard"]] = thevenin_voltage / thevenin_impedance
    return chip_referred(y), drive @ referral()


def channels(parameters, mode, devices=tuple(CHANNELS)):
    found = []
    for name in devices:
        drain, gate, source = CHANNELS[name]
        terms = taylor_terms(getattr(mode_of(parameters, mode), name))
        if terms:
            found.append(Channel(INDEX[drain], INDEX[gate], INDEX[source], INDEX["vss"], terms))
    return found


def iip3_dbm(parameters, mode, devices=tuple(CHANNELS)):
    # capacitances and the transconductance delay stay linear
    check(parameters)
    y, drive = terminated(parameters, mode, [TONE_SPACING, STEP_FREQUENCY, 2 * STEP_FREQUENCY])
    result = intermodulation(y, drive[1], INDEX["rfout"], channels(parameters, mode, devices))
    return intercept_dbm(result, parameters.board.z0)


# figures

def band_grid(points=61):
    return np.linspace(BAND[0], BAND[1], points)


def summary(high, low, nf_frequency, nf_db):
    frequency = high.f
    if not np.array_equal(frequency, low.f):
        raise ValueError("high and low gain networks are on different grids")
    s21_high = db(high.s[:, 1, 0])
    s21_low = db(low.s[:, 1, 0])
    step_index = rawfile.at(frequency, STEP_FREQUENCY, "model")
    figures = {
        "s21_hg_db": float(s21_high[step_index]),
        "s21_lg_db": float(s21_low[step_index]),
        "s11_hg_max_db": rawfile.greatest(frequency, db(high.s[:, 0, 0]), *BAND, "model")[0],
        "s11_lg_max_db": rawfile.greatest(frequency, db(low.s[:, 0, 0]), *BAND, "model")[0],
        "s21_hg_min_db": rawfile.least(frequency, s21_high, *BAND, "model")[0],
        "nf_hg_max_db": rawfile.greatest(nf_frequency, nf_db, *BAND, "model")[0],
        "nf_hg_2p4_db": float(nf_db[rawfile.at(nf_frequency, STEP_FREQUENCY, "model")]),
    }
    figures["step_db"] = figures["s21_hg_db"] - figures["s21_lg_db"]
    figures["step_error_db"] = figures["step_db"] - STEP_IDEAL_DB
    return figures


def figures(parameters):
    check(parameters)
    frequency = band_grid()
    results = summary(lna(parameters, "hg", frequency), lna(parameters, "lg", frequency),
                      frequency, noise_figure_db(parameters, frequency))
    results["iip3_hg_dbm"] = iip3_dbm(parameters, "hg")
    results["iip3_lg_dbm"] = iip3_dbm(parameters, "lg")
    for name, value in results.items():
        if not math.isfinite(value):
            raise ValueError(f"model figure {name} is {value}")
    return results
