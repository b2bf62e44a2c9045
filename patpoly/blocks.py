import re
from pathlib import Path

import numpy as np

from . import model
from .bands import FIRST
from .model import CODES, LAG, LEGS, PAIRS, STAGES
from .spice import Ngspice

ROOT = Path(__file__).resolve().parent.parent
PAIR_STRIDE = 10  # every tenth band point, five across the band with the centre among them
SIMPLE_TOLERANCE = 2e-4  # pair fit residual, relative to the largest value, that one zero and one pole may leave
FIT_TOLERANCE = 0.01     # and that two of each may leave
UNTRIMMED = 4
BLOCK = 1.0  # farad, passes AC to a held node and leaves its DC free

ARRAY_PORTS = [f"{kind}{stage}{leg}" for stage in STAGES for kind in ("in", "out") for leg in LEGS]


# DECKS

TRIM_SOURCES = "".join(f"vtrim{bit} trim{bit} 0 dc 0\n" for bit in range(3)) + "vband band 0 dc 0\nvbandn bandn 0 dc {vdd}\n"


def code_command(code, supply):
    """Alter lines that put the code on the trim sources, each bit at 0 or the supply."""
    return "\n".join(f"alter vtrim{bit} dc = {supply * ((code >> bit) & 1)}" for bit in range(3))


def band_command(band, supply):
    return f"alter vband dc = {supply * band.pin}\nalter vbandn dc = {supply * (1 - band.pin)}"


def pair_hz(band):
    """The pair fit's frequencies, spanning the band."""
    return band.points[::PAIR_STRIDE]


def array_deck(header, netlist):
    """The array alone, every port held at the stage common mode by its own AC source."""
    sources = "".join(f"vport_{port} {port} common dc 0 ac 0\n" for port in ARRAY_PORTS)
    return f"""* ppf_array at the stage common mode
.include "{header}"
.include "{netlist}"
.param common=1

vsupply vdd 0 dc {{vdd}}
vcommon common 0 dc {{common}}
{TRIM_SOURCES}{sources}xarray vdd 0 trim2 trim1 trim0 band bandn {" ".join(ARRAY_PORTS)} ppf_array
.end
"""


def device_deck(header, netlist):
    """The gm stages and followers on the bias, gates and inputs at vcm, drains held through large capacitors."""
    gm = []
    for stage in STAGES:
        gates = " ".join(f"gate{stage}{leg}" for leg in LEGS)
        drains = " ".join(f"drain{stage}{leg}" for leg in LEGS)
        gm.append(f"xgm{stage} vdd 0 vbn trim2 trim1 trim0 band bandn {gates} {drains} ppf_gm\n")
        for leg in LEGS:
            gm.append(f"vgate_{stage}{leg} gate{stage}{leg} common dc 0 ac 0\n"
                      f"vdrain_{stage}{leg} held{stage}{leg} 0 dc 0 ac 0\n"
                      f"cblock_{stage}{leg} held{stage}{leg} drain{stage}{leg} {BLOCK}\n")
    follower = "".join(f"vfollow_{leg} follow{leg} common dc 0 ac 0\ncfollow_{leg} out{leg} 0 1p\n" for leg in LEGS)
    return f"""* ppf_gm and ppf_follower on ppf_bias
.include "{header}"
.include "{netlist}"

vsupply vdd 0 dc {{vdd}}
xbias vdd 0 vbn vcm ppf_bias
ecommon common 0 vcm 0 1
{TRIM_SOURCES}
* GM STAGES
{"".join(gm)}
* FOLLOWERS
{follower}xfollower vdd 0 vbn followip followqp followin followqn outip outqp outin outqn ppf_follower
.end
"""


class Ports:
    """One ngspice process whose ports are held by AC sources, driven a few at a time."""

    def __init__(self, path, text, sources):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        self.sources = list(sources)
        self.spice = Ngspice(path, path.parent)
        self.amplitudes = {source: 0j for source in self.sources}

    def reload(self, **params):
        """Reload at these parameters, which returns every source to the deck's values."""
        self.spice.command("\n".join([*(f"alterparam {name}={value:.9g}" for name, value in params.items()), "reset"]))
        self.amplitudes = {source: 0j for source in self.sources}

    def drive(self, amplitudes, frequency, nodes=()):
        """One AC point with the named sources at the given complex amplitudes and every other source silent.

        Returns the current that each source pushes into its block, and the asked node voltages.
        """
        into, voltages = self.sweep(amplitudes, [frequency], nodes)
        return {source: complex(value[0]) for source, value in into.items()}, {node: complex(value[0]) for node, value in voltages.items()}

    def sweep(self, amplitudes, freqs, nodes=()):
        """As drive, at evenly spaced frequencies in one AC run, each result an array over freqs."""
        freqs = np.asarray(freqs, dtype=float)
        # ngspice-45 returns one point for 'ac lin 2'
        if len(freqs) == 2 or (len(freqs) > 2 and not np.allclose(np.diff(freqs), freqs[1] - freqs[0], rtol=1e-9)):
            raise ValueError("a sweep takes one frequency or three or more evenly spaced")
        lines = []
        for source in self.sources:
            value = complex(amplitudes.get(source, 0))
            if self.amplitudes[source] != value:
                lines.append(f"alter @{source}[acmag] = {abs(value):.12g}")
                lines.append(f"alter @{source}[acphase] = {np.degrees(np.angle(value)):.12g}")
                self.amplitudes[source] = value
        if lines:
            self.spice.command("\n".join(lines))
        self.spice.command(f"ac lin {len(freqs)} {freqs[0]:.9g} {freqs[-1]:.9g}")
        if not np.allclose(np.real(self.spice.scale()), freqs, rtol=1e-9):
            raise ValueError("the ac scale is not the block frequencies")
        currents = self.spice.vectors([f"i({source})" for source in self.sources])
        # A source's branch current flows in at its positive node, so the block gets its negative.
        into = {source: -np.asarray(currents[f"i({source})"], dtype=complex) for source in self.sources}
        voltages = {node: np.asarray(value, dtype=complex) for node, value in self.spice.vectors(list(nodes)).items()} if nodes else {}
        return into, voltages

    def close(self):
        self.spice.close()


class Blocks:
    """The array in one ngspice process and the gm stages, followers and bias in another.

    The array's operating point is trivial, so its own process makes its many AC runs about ten times
    faster. Each process keeps its mismatch draw across reloads.
    """

    def __init__(self, header, netlist, folder):
        folder = Path(folder)
        self.array = Ports(folder / "array" / "array.sp", array_deck(header, netlist),
                           [f"vport_{port}" for port in ARRAY_PORTS])
        try:
            self.devices = Ports(folder / "devices" / "devices.sp", device_deck(header, netlist),
                                 [f"v{kind}_{stage}{leg}" for stage in STAGES for kind in ("gate", "drain") for leg in LEGS]
                                 + [f"vfollow_{leg}" for leg in LEGS])
        except Exception:
            self.array.close()
            raise
        self.supply = None
        self.band = None

    @property
    def frequency(self):
        """Reference frequency of the runs, the centre of the band that the pins are set for."""
        return self.band.centre_hz

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.array.close()
        self.devices.close()

    def conditions(self, vdd, temp, band=FIRST):
        """Both processes at this supply, temperature and band, the array's ports at the bias's vcm."""
        self.devices.reload(vdd=vdd)
        self.devices.spice.command(f"{band_command(band, vdd)}\noption temp={temp}\nop")
        common = float(np.real(self.devices.spice.vectors(["v(vcm)"])["v(vcm)"][0]))
        if not 0.5 * vdd < common < vdd:
            raise ValueError(f"vcm {common:.4g} V is not a stage common mode at {vdd} V")
        self.array.reload(vdd=vdd, common=common)
        self.array.spice.command(f"{band_command(band, vdd)}\noption temp={temp}")
        self.supply = vdd
        self.band = band

    def set_code(self, code):
        self.array.spice.command(code_command(code, self.supply))

    # ARRAY

    def array_response(self, code, kinds=("in",)):
        """Every port's admittance to ground, and the column of each leg driven in all four networks at once.

        Driving one leg in every network at once costs only the small coupling between networks, and it
        takes five runs a code instead of 33.
        """
        self.set_code(code)
        into, _ = self.array.drive({f"vport_{port}": 1 for port in ARRAY_PORTS}, self.frequency)
        ground = {port: into[f"vport_{port}"] for port in ARRAY_PORTS}
        columns = {}
        for kind in kinds:
            for leg in LEGS:
                into, _ = self.array.drive({f"vport_{kind}{stage}{leg}": 1 for stage in STAGES}, self.frequency)
                columns[kind, leg] = {port: into[f"vport_{port}"] for port in ARRAY_PORTS}
        return ground, columns

    # GM STAGES

    def set_boost(self, code):
        self.devices.spice.command(code_command(code, self.supply))

    def pair_response(self, code, freqs=None):
        """Gate, forward, reverse and drain admittances of every pair under differential drives, the other port held.

        Each admittance is an array over freqs, which are evenly spaced, or at the reference frequency alone.
        """
        if freqs is None:
            freqs = [self.frequency]
        self.set_boost(code)
        response = {}
        # One pair at a time, the other held at zero, so each port's admittance holds its whole
        # coupling to the other pair, whose cross terms stage_coupling adds.
        for side, (positive, negative) in PAIRS.items():
            gate_drive = {f"vgate_{stage}{leg}": 0.5 * sign for stage in STAGES for leg, sign in ((positive, 1), (negative, -1))}
            gates, _ = self.devices.sweep(gate_drive, freqs)
            drains, _ = self.devices.sweep({name.replace("vgate", "vdrain"): value for name, value in gate_drive.items()}, freqs)
            for stage in STAGES:
                response[stage, side] = (gates[f"vgate_{stage}{positive}"] / 0.5, gates[f"vdrain_{stage}{negative}"] / 0.5,
                                         drains[f"vgate_{stage}{negative}"] / 0.5, drains[f"vdrain_{stage}{positive}"] / 0.5)
        return response

    def stage_coupling(self):
        """Capacitance between each port of a stage's I pair and each port of its Q pair, by (stage, port, port).

        Each port is driven alone in all four stages at once, at mid-scale code. The pairs share no
        node, so what reaches the other pair's ports is the drawn wiring's coupling.
        """
        self.set_boost(UNTRIMMED)
        omega = 2 * np.pi * self.frequency
        ports = {side: [(kind, leg) for kind in ("gate", "drain") for leg in PAIRS[side]] for side in PAIRS}
        coupling = {}
        for kind, leg in ports["i"]:
            into, _ = self.devices.drive({f"v{kind}_{stage}{leg}": 1 for stage in STAGES}, self.frequency)
            for stage in STAGES:
                for other_kind, other_leg in ports["q"]:
                    admittance = into[f"v{other_kind}_{stage}{other_leg}"]
                    coupling[stage, f"{kind[0]}{leg}", f"{other_kind[0]}{other_leg}"] = -admittance.imag / omega
        return coupling

    # FOLLOWERS

    def follower_response(self):
        """Input admittance and gain into 1 pF of the I followers under a differential drive."""
        into, voltages = self.devices.drive({"vfollow_ip": 0.5, "vfollow_in": -0.5}, self.frequency, ["v(outip)", "v(outin)"])
        return into["vfollow_ip"] / 0.5, voltages["v(outip)"] - voltages["v(outin)"]


# PARAMETERS

def arm_parameters(column_own, column_lag, omega):
    """R with its bridging capacitance from the own input's column, C and its series resistance from the lag input's."""
    resistor = -column_own
    branch = 1 / -column_lag
    return 1 / resistor.real, resistor.imag / omega, -1 / (omega * branch.imag), branch.real


def network_parameters(responses, stage, frequency):
    """One network's arms, input shunts and the extracted coupling between its eight nets.

    responses holds the ground admittances and input-leg columns at every code, and at code 4 the
    output-leg columns too, since the coupling between nets does not follow the code.
    """
    omega = 2 * np.pi * frequency
    arms = {}
    for leg in LEGS:
        fits = [arm_parameters(columns["in", leg][f"out{stage}{leg}"], columns["in", LAG[leg]][f"out{stage}{leg}"], omega)
                for _, columns in responses]
        resistance, bridge, capacitance, series = (np.array(values) for values in zip(*fits))
        arms[leg] = model.Arm(resistance=float(resistance[UNTRIMMED]), bridge=float(bridge[UNTRIMMED]), capacitance=capacitance,
                              switch_resistance=series,
                              output_shunt=np.array([ground[f"out{stage}{leg}"].imag / omega for ground, _ in responses]))
    shunts = {leg: np.array([ground[f"in{stage}{leg}"].imag / omega for ground, _ in responses]) for leg in LEGS}

    # coupling between nets that no arm element joins, averaged over both directions
    _, columns = responses[UNTRIMMED]
    nets = [(kind, leg) for kind in ("in", "out") for leg in LEGS]
    elements = {frozenset({("out", leg), ("in", leg)}) for leg in LEGS} | {frozenset({("out", leg), ("in", LAG[leg])}) for leg in LEGS}
    coupling = {}
    for index, first in enumerate(nets):
        for second in nets[index + 1:]:
            if frozenset({first, second}) in elements:
                continue
            forward = columns[first][f"{second[0]}{stage}{second[1]}"]
            backward = columns[second][f"{first[0]}{stage}{first[1]}"]
            coupling[first, second] = -(forward + backward).imag / (2 * omega)
    return model.Network(arms=arms, input_shunt=shunts, coupling=coupling)


def one_pole(value, label, frequency):
    """The pole frequency that gives the measured phase lag at the reference frequency."""
    if not (value.real > 0 and value.imag < 0):
        raise ValueError(f"{label} {value:.4g} has no phase lag to fit a pole to")
    return frequency * value.real / -value.imag


def rational_fit(freqs, values, label):
    """G and the s and s^2 coefficients of G (1 + n1 s + n2 s^2) / (1 + d1 s + d2 s^2) through the values.

    Multiplied out, values (1 + d1 s + d2 s^2) = G (1 + n1 s + n2 s^2) is linear in G, G n and d, so a
    least-squares solve gives them. One zero and one pole are kept where they explain the values to
    SIMPLE_TOLERANCE, because a second zero and pole that the data do not need cancel each other and
    leave the solve without a unique answer.
    """
    freqs = np.asarray(freqs, dtype=float)
    values = np.asarray(values, dtype=complex)
    if freqs.ndim != 1 or freqs.shape != values.shape or len(np.unique(freqs)) < 3:
        raise ValueError(f"{label}: the fit needs values at three frequencies or more")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(values)) and np.all(freqs > 0)):
        raise ValueError(f"{label}: nan, inf or non-positive value")

    # s normalised to the top frequency, so the columns are of like size
    top = 2 * np.pi * freqs.max()
    s = 1j * freqs / freqs.max()
    fits = []
    for order in (1, 2):
        powers = np.stack([s ** power for power in range(1, order + 1)], axis=1)
        matrix = np.hstack([np.ones((len(s), 1)), powers, -values[:, None] * powers])
        rows = np.vstack([matrix.real, matrix.imag])
        right = np.concatenate([values.real, values.imag])
        solution, *_ = np.linalg.lstsq(rows, right, rcond=None)
        residual = np.linalg.norm(rows @ solution - right) / np.abs(values).max()
        gain = solution[0]
        scale = top ** -np.arange(1, order + 1)
        numerator = np.zeros(2)
        denominator = np.zeros(2)
        numerator[:order] = solution[1:order + 1] * scale / gain
        denominator[:order] = solution[order + 1:] * scale
        physical = gain > 0 and denominator[0] > 0 and denominator[1] >= 0
        fits.append((residual, physical, gain, numerator, denominator))
        if residual <= SIMPLE_TOLERANCE and physical:
            break

    # A second zero and pole can come out in the right half-plane where the data hardly need them
    # (the second band at slow_cold); the one-pole fit then stands if it explains the values.
    usable = [fit for fit in fits if fit[1]]
    if not usable:
        if not fits[-1][2] > 0:
            raise ValueError(f"{label} {values[0]:.4g} has no positive low-frequency value")
        raise ValueError(f"{label} {values[0]:.4g} gives poles outside the left half-plane")
    residual, _, gain, numerator, denominator = min(usable, key=lambda fit: fit[0])
    if residual > FIT_TOLERANCE:
        raise ValueError(f"{label} does not follow two zeros and two poles, the fit is {100 * residual:.2g} % off")
    return gain, numerator, denominator


def pair_parameters(freqs, runs, reference):
    """One pair from its runs by code, each the (gate, forward, reverse, drain) admittances over freqs.

    The transconductance is fitted over freqs. The other terms are taken at the reference frequency at
    each code. The drain capacitance follows the code most, because the boost sets the source
    impedance that the drain sees through the device's output conductance.
    """
    freqs = np.asarray(freqs, dtype=float)
    at_reference = np.flatnonzero(np.isclose(freqs, reference, rtol=1e-9))
    if len(at_reference) != 1:
        raise ValueError(f"pair runs hold no point at {reference / 1e6:g} MHz")
    if sorted(runs) != list(CODES):
        raise ValueError(f"pair runs for codes {sorted(runs)}, not 0 to 7")
    omega = 2 * np.pi * reference

    fields = {name: [] for name in ("transconductance", "numerator", "denominator", "load_conductance", "output_capacitance",
                                    "input_conductance", "input_capacitance", "miller_capacitance")}
    for code in CODES:
        gate, forward, reverse, drain = (np.asarray(values, dtype=complex) for values in runs[code])
        # the forward admittance less the Miller current, each frequency with its own reverse run
        gain, numerator, denominator = rational_fit(freqs, forward - 1j * reverse.imag, f"code {code} pair transconductance")
        gate, reverse, drain = (values[at_reference[0]] for values in (gate, reverse, drain))
        miller = -reverse.imag / omega
        for name, value in (("transconductance", gain), ("numerator", numerator), ("denominator", denominator),
                            ("load_conductance", drain.real), ("output_capacitance", drain.imag / omega - miller),
                            ("input_conductance", gate.real), ("input_capacitance", gate.imag / omega - miller),
                            ("miller_capacitance", miller)):
            fields[name].append(value)
    return model.Pair(**{name: np.array(values) for name, values in fields.items()})


def follower_parameters(admittance, gain, frequency):
    omega = 2 * np.pi * frequency
    pole = one_pole(gain, "follower gain", frequency)
    return model.Follower(gain=abs(gain) * np.sqrt(1 + (frequency / pole) ** 2), pole=pole,
                          input_conductance=admittance.real, input_capacitance=admittance.imag / omega)


def characterise(blocks, vdd, temp, band=FIRST):
    """The model's parameters at one supply and temperature with the band pins set, from the blocks' own runs.

    The array is taken at the band's centre, so its arms hold the switched half of every bank as the
    band leaves it, with the band switch and the off half's inner node. The pairs are fitted across the
    band with their boost as bandn sets it.
    """
    blocks.conditions(vdd, temp, band)
    reference, freqs = band.centre_hz, pair_hz(band)
    responses = [blocks.array_response(code, ("in", "out") if code == UNTRIMMED else ("in",)) for code in CODES]
    pairs = {code: blocks.pair_response(code, freqs) for code in CODES}
    keys = [(stage, side) for stage in STAGES for side in PAIRS]
    return model.Macro(networks={stage: network_parameters(responses, stage, reference) for stage in STAGES},
                       pairs={key: pair_parameters(freqs, {code: runs[key] for code, runs in pairs.items()}, reference) for key in keys},
                       follower=follower_parameters(*blocks.follower_response(), reference),
                       wires=wire_loads(), band=band, couplings=blocks.stage_coupling())


# WIRE LOADS

ROUTE = re.compile(r"^croute_(\w+)\s+(\w+)\s+vss\s+(\d+(?:\.\d*)?(?:e[-+]?\d+)?)$", re.IGNORECASE)


def wire_loads(path=ROOT / "build/route_loads.spice"):
    """Route capacitance of the nets between the blocks, from the drawn macro's extraction (layout/route_loads.py)."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run python3 layout/route_loads.py on the macro's extraction")
    loads = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith(("*", "+")) or line.lower().startswith((".subckt", ".ends")):
            continue
        match = ROUTE.match(line)
        if not match or match[1] != match[2] or match[2] in loads:
            raise ValueError(f"route load line not understood: {line!r}")
        loads[match[2]] = float(match[3])
    wanted = model.wire_nets()
    missing = [net for net in wanted if net not in loads]
    if missing:
        raise ValueError(f"no route load for {', '.join(missing)} in {path}")
    return {net: loads[net] for net in wanted}
