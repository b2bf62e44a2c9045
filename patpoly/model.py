from dataclasses import dataclass, field, replace

import numpy as np

from . import measure, trim
from .bands import Band

LEGS = ("ip", "qp", "in", "qn")
LAG = {"ip": "qp", "qp": "in", "in": "qn", "qn": "ip"}  # each output's capacitor comes from the input lagging it
PAIRS = {"i": ("ip", "in"), "q": ("qp", "qn")}  # positive and negative gate, the positive gate drives the negative drain
STAGES = (1, 2, 3, 4)
CODES = range(8)
WANTED = {"ip": 0, "qp": -90, "in": 180, "qn": 90}  # Q lags I
IMAGE = {"ip": 0, "qp": 90, "in": 180, "qn": -90}
SOURCE_OHMS = 800  # mixer output, each leg
SOURCE_VOLTS = 0.5  # each leg's phasor, as in the benches

BOUNDARIES = ("in", "g1", "d1", "g2", "d2", "g3", "d3", "g4", "d4")  # pins, then each network output and pair drain
NODE = {(boundary, leg): 4 * index + LEGS.index(leg) for index, boundary in enumerate(BOUNDARIES) for leg in LEGS}


# PARAMETERS

@dataclass(frozen=True)
class Arm:
    resistance: float             # own input to output
    bridge: float                 # capacitance across the resistor, negative for its own distributed capacitance
    capacitance: np.ndarray       # lag input to output, by code
    switch_resistance: np.ndarray # in series with the capacitor branch, by code
    output_shunt: np.ndarray      # output net to ground, by code


@dataclass(frozen=True)
class Network:
    arms: dict                    # by output leg
    input_shunt: dict             # input net to ground, by leg and code
    coupling: dict = field(default_factory=dict)  # capacitance between two nets, by (("in" or "out", leg), (kind, leg))


@dataclass(frozen=True)
class Pair:
    """Every field is a table by code, since the degeneration boost follows the trim code.

    The transconductance is G (1 + n1 s + n2 s^2) / (1 + d1 s + d2 s^2). The boost's zero and the pole
    above it need only n1 and d1. The second zero and pole appear where the boost switches' own
    resistance puts the bits' corner in the band, and the devices' poles far above fold into d1.
    """
    transconductance: np.ndarray    # G, differential drain current over differential gate voltage at low frequency
    numerator: np.ndarray           # n1 (s) and n2 (s^2) by code
    denominator: np.ndarray         # d1 (s) and d2 (s^2) by code
    load_conductance: np.ndarray    # R_L and the device output conductance, each drain
    output_capacitance: np.ndarray  # each drain to ground
    input_conductance: np.ndarray   # each gate to ground
    input_capacitance: np.ndarray
    miller_capacitance: np.ndarray  # each gate to the drain it drives

    def transfer(self, omega, code):
        s = 1j * np.asarray(omega)
        n1, n2 = self.numerator[code]
        d1, d2 = self.denominator[code]
        return self.transconductance[code] * (1 + n1 * s + n2 * s ** 2) / (1 + d1 * s + d2 * s ** 2)

    def scaled(self, factor):
        """The same pair with every time constant scaled by factor."""
        powers = np.array([factor, factor ** 2])
        return replace(self, numerator=self.numerator * powers, denominator=self.denominator * powers)


@dataclass(frozen=True)
class Follower:
    gain: complex                 # into 1 pF, at low frequency
    pole: float                   # Hz
    input_conductance: float      # at the macro's reference frequency, grows as f squared
    input_capacitance: float


@dataclass(frozen=True)
class Macro:
    networks: dict                # by stage
    pairs: dict                   # by (stage, "i" or "q")
    follower: Follower
    wires: dict                   # estimated wire load by net name (inip, g1ip, d1ip, ...)
    band: Band                    # pins set as in this band while the blocks were characterised
    couplings: dict = field(default_factory=dict)  # drawn capacitance between the I and Q pairs' ports, by (stage, port, port)

    @property
    def reference_hz(self):
        """Where the blocks were characterised, the band's centre."""
        return self.band.centre_hz

    def __post_init__(self):
        if not isinstance(self.band, Band):
            raise ValueError(f"model band {self.band!r} is not a Band")
        missing = ([f"network {stage}" for stage in STAGES if stage not in self.networks]
                   + [f"pair {key}" for key in ((stage, side) for stage in STAGES for side in PAIRS) if key not in self.pairs]
                   + [f"wire {net}" for net in wire_nets() if net not in self.wires])
        if missing:
            raise ValueError(f"model parameters missing: {', '.join(missing)}")
        for label, value in _numbers(self):
            if not np.all(np.isfinite(value)):
                raise ValueError(f"model parameter {label} is not finite")
        for stage, network in self.networks.items():
            for leg, arm in network.arms.items():
                if arm.resistance <= 0 or np.any(arm.capacitance <= 0) or len(arm.capacitance) != len(CODES):
                    raise ValueError(f"network {stage} arm {leg}: resistance or capacitance out of range")
        for key, pair in self.pairs.items():
            shapes = {name: (len(CODES), 2) if name in ("numerator", "denominator") else (len(CODES),) for name in vars(pair)}
            if any(np.shape(value) != shapes[name] for name, value in vars(pair).items()):
                raise ValueError(f"pair {key}: every parameter needs one value for each of the {len(CODES)} codes")
            if np.any(pair.denominator[:, 0] <= 0) or np.any(pair.denominator[:, 1] < 0):
                raise ValueError(f"pair {key}: the transconductance's poles must lie in the left half-plane")


def wire_nets():
    return [f"in{leg}" for leg in LEGS] + [f"{kind}{stage}{leg}" for stage in STAGES for kind in "gd" for leg in LEGS]


def _numbers(macro):
    for stage, network in macro.networks.items():
        for leg, arm in network.arms.items():
            for name in ("resistance", "bridge", "capacitance", "switch_resistance", "output_shunt"):
                yield f"network {stage} arm {leg} {name}", np.asarray(getattr(arm, name), dtype=complex)
        for leg, shunt in network.input_shunt.items():
            yield f"network {stage} input {leg}", np.asarray(shunt, dtype=complex)
        for nets, capacitance in network.coupling.items():
            yield f"network {stage} coupling {nets}", np.asarray(capacitance, dtype=complex)
    for key, pair in macro.pairs.items():
        for name, value in vars(pair).items():
            yield f"pair {key} {name}", np.asarray(value, dtype=complex)
    for name, value in vars(macro.follower).items():
        yield f"follower {name}", np.asarray(value, dtype=complex)
    for net, value in macro.wires.items():
        yield f"wire {net}", np.asarray(value, dtype=complex)
    for key, value in macro.couplings.items():
        yield f"coupling {key}", np.asarray(value, dtype=complex)


# MISMATCH

@dataclass(frozen=True)
class Sigmas:
    resistance: dict              # relative, each arm, by stage
    capacitance: dict             # relative, each arm, by stage
    pair_gain: float              # relative, each pair
    pair_phase: float             # radians, each pair


@dataclass(frozen=True)
class Mismatch:
    resistance: dict = field(default_factory=dict)   # factor by (stage, leg)
    capacitance: dict = field(default_factory=dict)  # factor by (stage, leg)
    pair: dict = field(default_factory=dict)         # complex factor by (stage, side)

    @classmethod
    def draw(cls, random, sigmas):
        arms = [(stage, leg) for stage in STAGES for leg in LEGS]
        return cls({arm: 1 + sigmas.resistance[arm[0]] * random.standard_normal() for arm in arms},
                   {arm: 1 + sigmas.capacitance[arm[0]] * random.standard_normal() for arm in arms},
                   {(stage, side): (1 + sigmas.pair_gain * random.standard_normal()) * np.exp(1j * sigmas.pair_phase * random.standard_normal())
                    for stage in STAGES for side in PAIRS})

    def apply(self, macro):
        networks = {}
        for stage, network in macro.networks.items():
            arms = {leg: replace(arm, resistance=arm.resistance * self.resistance.get((stage, leg), 1),
                                 capacitance=arm.capacitance * self.capacitance.get((stage, leg), 1))
                    for leg, arm in network.arms.items()}
            networks[stage] = replace(network, arms=arms)
        pairs = {key: replace(pair, transconductance=pair.transconductance * self.pair.get(key, 1)) for key, pair in macro.pairs.items()}
        return replace(macro, networks=networks, pairs=pairs)


# NODAL ANALYSIS

def _connect(matrix, a, b, admittance):
    """An admittance between two nodes, or to ground when b is None, for every frequency."""
    matrix[:, a, a] += admittance
    if b is not None:
        matrix[:, b, b] += admittance
        matrix[:, a, b] -= admittance
        matrix[:, b, a] -= admittance


def network_stamp(matrix, omega, network, code, inputs, outputs):
    """Each output takes R from its own input and the capacitor branch from its lag input."""
    for leg, arm in network.arms.items():
        own, lag, out = NODE[inputs, leg], NODE[inputs, LAG[leg]], NODE[outputs, leg]
        _connect(matrix, own, out, 1 / arm.resistance + 1j * omega * arm.bridge)
        branch = 1 / (arm.switch_resistance[code] + 1 / (1j * omega * arm.capacitance[code]))
        _connect(matrix, lag, out, branch)
        _connect(matrix, out, None, 1j * omega * arm.output_shunt[code])
    for leg in LEGS:
        _connect(matrix, NODE[inputs, leg], None, 1j * omega * network.input_shunt[leg][code])
    boundary = {"in": inputs, "out": outputs}
    for (first, second), capacitance in network.coupling.items():
        _connect(matrix, NODE[boundary[first[0]], first[1]], NODE[boundary[second[0]], second[1]], 1j * omega * capacitance)


def pair_stamp(matrix, omega, pair, code, side, gates, drains):
    """Degenerated pair: drain current Gm (v+ - v-)/2 sunk at the opposite drain, R_L, input, Miller and output capacitance."""
    positive, negative = PAIRS[side]
    transconductance = pair.transfer(omega, code)
    for gate, drain, sign in ((positive, negative, 1), (negative, positive, -1)):
        g, d = NODE[gates, gate], NODE[drains, drain]
        matrix[:, d, NODE[gates, positive]] += sign * transconductance / 2
        matrix[:, d, NODE[gates, negative]] -= sign * transconductance / 2
        _connect(matrix, g, None, pair.input_conductance[code] + 1j * omega * pair.input_capacitance[code])
        _connect(matrix, g, d, 1j * omega * pair.miller_capacitance[code])
        _connect(matrix, d, None, pair.load_conductance[code] + 1j * omega * pair.output_capacitance[code])


def follower_gain(follower, freqs):
    return follower.gain / (1 + 1j * np.asarray(freqs) / follower.pole)


def follower_stamp(matrix, omega, follower, freqs, reference_hz):
    conductance = follower.input_conductance * (np.asarray(freqs) / reference_hz) ** 2
    for leg in LEGS:
        _connect(matrix, NODE["d4", leg], None, conductance + 1j * omega * follower.input_capacitance)


def admittance_matrix(macro, freqs, code):
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    omega = 2 * np.pi * freqs
    matrix = np.zeros((len(freqs), len(NODE), len(NODE)), dtype=complex)

    for leg in LEGS:
        _connect(matrix, NODE["in", leg], None, 1 / SOURCE_OHMS + 0j)
    for (boundary, leg), node in NODE.items():
        _connect(matrix, node, None, 1j * omega * macro.wires[f"{boundary}{leg}"])

    for stage in STAGES:
        inputs = "in" if stage == 1 else f"d{stage - 1}"
        network_stamp(matrix, omega, macro.networks[stage], code, inputs, f"g{stage}")
        for side in PAIRS:
            pair_stamp(matrix, omega, macro.pairs[stage, side], code, side, f"g{stage}", f"d{stage}")
    # Each port's own admittance already holds its coupling to the other pair, so only the cross terms go in.
    for (stage, first, second), capacitance in macro.couplings.items():
        a, b = NODE[f"{first[0]}{stage}", first[1:]], NODE[f"{second[0]}{stage}", second[1:]]
        matrix[:, a, b] -= 1j * omega * capacitance
        matrix[:, b, a] -= 1j * omega * capacitance
    follower_stamp(matrix, omega, macro.follower, freqs, macro.reference_hz)
    return matrix


def solve(macro, freqs, code, sequences=("wanted", "image")):
    """Pin and output phasors of each drive, as a bench would measure them, from one matrix."""
    if code not in CODES:
        raise ValueError(f"code {code} outside 0 to 7")
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    currents = np.zeros((len(freqs), len(NODE), len(sequences)), dtype=complex)
    for column, sequence in enumerate(sequences):
        phases = WANTED if sequence == "wanted" else IMAGE
        for leg in LEGS:
            currents[:, NODE["in", leg], column] = SOURCE_VOLTS * np.exp(1j * np.radians(phases[leg])) / SOURCE_OHMS
    voltages = np.linalg.solve(admittance_matrix(macro, freqs, code), currents)
    gain = follower_gain(macro.follower, freqs)

    drives = []
    for column in range(len(sequences)):
        def node(boundary, leg):
            return voltages[:, NODE[boundary, leg], column]
        drives.append(measure.Drive(gain * (node("d4", "ip") - node("d4", "in")), gain * (node("d4", "qp") - node("d4", "qn")),
                                    node("in", "ip") - node("in", "in"), node("in", "qp") - node("in", "qn")))
    return drives


# DIE

@dataclass(frozen=True)
class Die:
    """One die at the tester's conditions and at the corner's own, sharing its mismatch draw and its band."""
    at_trim: Macro
    at_corner: Macro

    def __post_init__(self):
        if self.at_trim.band != self.at_corner.band:
            raise ValueError(f"die characterised in band {self.at_trim.band.number} for the trim "
                             f"and band {self.at_corner.band.number} at the corner")

    @property
    def band(self):
        return self.at_corner.band

    def both(self, freqs, code, macro=None):
        return tuple(solve(macro or self.at_corner, freqs, code))

    def trial(self, code):
        wanted, image = self.both(self.band.trim_hz, code, self.at_trim)
        return trim.trial_from(code, wanted, image)

    def trim(self):
        return trim.search(self.trial, trim.too_large_sign(self.band))

    def figures(self, code, freqs=None):
        """Rejection and wanted gain, over the band's points unless freqs are given."""
        wanted, image = self.both(self.band.points if freqs is None else freqs, code)
        return measure.rejection(wanted, image), measure.gain_db(wanted)
