import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import blocks, measure, model, trim
from .bands import FIRST, SECOND, band as band_numbered
from .spice import Ngspice

ROOT = Path(__file__).resolve().parent.parent
LEGS = ("ip", "qp", "in", "qn")
WANTED = {"ip": 0, "qp": -90, "in": 180, "qn": 90}  # Q lags I
IMAGE = {"ip": 0, "qp": 90, "in": 180, "qn": -90}
TRIM_VDD, TRIM_TEMP = 1.2, 27
UNTRIMMED = 4
CONTROL_PINS = ("trim2", "trim1", "trim0", "band", "bandn")

OUTPUTS = [f"v(out{leg})" for leg in LEGS]
PINS = [f"v(in{leg})" for leg in LEGS]
MACRO_PINS = "inip inin inqp inqn outip outin outqp outqn trim2 trim1 trim0 vcm band bandn".split()
ROUTES = ROOT / "build" / "route_loads.spice"


# DECK

def top_level(netlist):
    """Includes and route instance for xdut, none when the netlist is the macro's own extraction, which holds its routes."""
    if re.search(r"^\s*\.subckt\s+patpoly\s", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE):
        return "", ""
    if not ROUTES.exists():
        raise FileNotFoundError(f"{ROUTES} is missing: run python3 layout/route_loads.py on the macro's extraction")
    declaration = re.search(r"^\.subckt\s+patpoly_routes\s+(.*(?:\n\+.*)*)", ROUTES.read_text(), re.IGNORECASE | re.MULTILINE)
    if not declaration:
        raise ValueError(f"no .subckt patpoly_routes in {ROUTES}")
    nets = declaration[1].replace("\n+", " ").split()
    nodes = ["0" if net == "vss" else net if net in MACRO_PINS else f"xdut.{net}" for net in nets]
    return f'.include "{ROOT}/cells/patpoly.spice"\n.include "{ROUTES}"\n', f'xroutes {" ".join(nodes)} patpoly_routes\n'


def deck_text(header, netlist, tones, cm_offset=0.0, band=FIRST):
    """The macro as the tester and the receiver see it. tones gives each leg's transient source, silent in AC."""
    legs = "".join(f"vac{leg} ac{leg} mixer dc 0 ac 0.5 {WANTED[leg]}\n"
                   f"btone{leg} src{leg} ac{leg} v = {tones.get(leg, '0')}\n"
                   f"rmixer{leg} src{leg} in{leg} 800\n" for leg in LEGS)
    loads = "".join(f"cload{leg} out{leg} 0 1p\n" for leg in LEGS)
    pins = "".join(f"vtrim{bit} pin{bit} 0 dc 0\nrtrim{bit} pin{bit} trim{bit} 1k\n" for bit in range(3))
    pins += (f"vband pinband 0 dc {{vdd*{band.pin}}}\nrband pinband band 1k\n"
             f"vbandn pinbandn 0 dc {{vdd*{1 - band.pin}}}\nrbandn pinbandn bandn 1k\n")
    includes, routes = top_level(netlist)
    return f"""* patpoly bench
.include "{header}"
.include "{netlist}"
{includes}.param cm_offset={cm_offset:.9g} tone_a=0 tone_b=0

xdut vdd 0 {" ".join(MACRO_PINS)} patpoly
{routes}vsupply vdd 0 dc {{vdd}}

* MIXER
ecm mixer_cm 0 vcm 0 1
voffset mixer mixer_cm dc {{cm_offset}}
{legs}
* LOADS
{loads}
* CONTROL PINS
{pins}
.end
"""


class Macro:
    """One ngspice process holding the whole macro, so every trial of a sample shares one mismatch draw."""

    def __init__(self, tones=None, band=FIRST):
        self.band = band
        self.folder = Path(os.environ["SIGNOFF_DIR"]) / "bench"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        path = self.folder / "bench.sp"
        # The deck's own .param comes after the header's, so a swept cm_offset is passed on here.
        self.cm_offset = float(os.environ.get("SIGNOFF_CM_OFFSET", 0))
        path.write_text(deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], tones or {}, self.cm_offset, band))
        self.spice = Ngspice(path, self.folder)
        self.supply = self.vdd

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.spice.close()

    def conditions(self, vdd, temp, **params):
        """Reload the circuit at this supply and temperature. The mismatch draw survives reset."""
        lines = [f"alterparam {name}={value:.9g}" for name, value in {"vdd": vdd, **params}.items()]
        self.spice.command("\n".join([*lines, "reset", f"option temp={temp}"]))
        self.supply = vdd
        self.set_band(self.band)

    def at_trim(self):
        self.conditions(TRIM_VDD, TRIM_TEMP, cm_offset=0)

    def at_corner(self, **params):
        self.conditions(self.vdd, self.temp, cm_offset=self.cm_offset, **params)

    def set_code(self, code):
        self.spice.command(blocks.code_command(code, self.supply))

    def set_band(self, band):
        """Band pin and its complement, each at a rail. A band change takes effect with the next analysis."""
        self.band = band
        self.spice.command(blocks.band_command(band, self.supply))

    def ac(self, freqs, sequence):
        phases = WANTED if sequence == "wanted" else IMAGE
        self.spice.command("\n".join(f"alter @vac{leg}[acphase] = {phases[leg]}" for leg in LEGS))
        freqs = np.atleast_1d(freqs)
        # ngspice-45 returns one point for 'ac lin 2', so a pair is swept with its midpoint and the midpoint dropped.
        points = len(freqs) + (len(freqs) == 2)
        keep = [0, 2] if len(freqs) == 2 else slice(None)
        self.spice.command(f"ac lin {points} {freqs[0]:.9g} {freqs[-1]:.9g}")
        if not np.allclose(np.real(self.spice.scale())[keep], freqs, rtol=1e-9):
            raise ValueError("the ac scale is not the frequencies asked for")
        data = {name: values[keep] for name, values in self.spice.vectors(OUTPUTS + PINS).items()}
        return measure.Drive(*(measure.differential(data[f"v({end}{phase}p)"], data[f"v({end}{phase}n)"])
                               for end in ("out", "in") for phase in "iq"))

    def both(self, freqs):
        return self.ac(freqs, "wanted"), self.ac(freqs, "image")

    def trial(self, code):
        self.set_code(code)
        return trim.trial_from(code, *self.both(self.band.trim_hz))

    def trim(self):
        """The tester's search at the corner's process, 27 C, 1.2 V and the nominal common mode. The code is then held at the corner."""
        self.at_trim()
        result = trim.search(self.trial, trim.too_large_sign(self.band))
        self.at_corner()
        self.set_code(result.code)
        return result

    def pin_scale(self, frequency):
        """Source amplitude that puts 1 V peak differential on the I pins."""
        return 1.0 / abs(self.ac([frequency], "wanted").pin_i[0])

    def transient(self, stop, nodes, step=0.1e-9):
        self.spice.command("save " + " ".join(nodes))
        self.spice.command(f"tran {step:.9g} {stop:.9g} 0 {step:.9g}")
        data = self.spice.vectors(nodes)
        return np.real(self.spice.scale()), {name: np.real(values) for name, values in data.items()}


def say(name, value):
    if value is None or not np.isfinite(value):
        raise SystemExit(f"{name} has no finite value")
    print(f"{name} = {value:.6g}")


def cosine(amplitude, frequency, phase, gate="1"):
    return f"{amplitude}*({gate})*cos(2*pi*{frequency:.9g}*time+{np.radians(phase):.9f})"


# IMAGE REJECTION AND GAIN

def megahertz(frequency):
    return f"{frequency / 1e6:.0f}m"


def band_figures(macro, code, suffix):
    band = macro.band
    points, centre = band.points, band.centre_hz
    macro.set_code(code)
    wanted, image = macro.both(points)
    result = measure.rejection(wanted, image)
    gain = measure.gain_db(wanted)
    middle = int(np.argmin(abs(points - centre)))
    minimum, where = measure.band_minimum(points, result.db)
    say(f"irr_min{suffix}_db", minimum)
    say(f"irr_min_freq{suffix}_mhz", where / 1e6)
    say(f"irr_{megahertz(centre)}{suffix}_db", result.db[middle])
    say(f"gain_{megahertz(centre)}{suffix}_db", gain[middle])
    say(f"flatness{suffix}_db", measure.flatness(points, gain))
    say(f"image_leak_{megahertz(centre)}{suffix}_db", 20 * np.log10(result.image_leak[middle] / result.wanted_gain[middle]))
    say(f"image_converted_{megahertz(centre)}{suffix}_db", 20 * np.log10(result.image_converted[middle] / result.wanted_gain[middle]))

    # curves for the datasheet, every 1 MHz
    for index in np.flatnonzero(np.isclose(points % 1e6, 0) & ~np.isclose(points, centre)):
        say(f"irr_{megahertz(points[index])}{suffix}_db", result.db[index])
        say(f"gain_{megahertz(points[index])}{suffix}_db", gain[index])


STAGE_NODES = [f"{kind}{stage}" for stage in range(1, 5) for kind in ("g", "d")]  # network outputs and pair drains
FLOOR = 1e-15  # keeps the exact zero of a symmetric netlist finite, -300 dB


def conversion_by_stage(macro, frequency):
    """Image converted into the wanted sequence at each network output and pair drain, relative to the wanted there.

    The step from one node to the next shows which block's mismatch converts the image.
    """
    nodes = [f"v(xdut.{node}{leg})" for node in STAGE_NODES for leg in LEGS]
    wanted = {}
    for sequence in ("wanted", "image"):
        macro.ac([frequency], sequence)
        data = macro.spice.vectors(nodes)
        wanted[sequence] = {node: measure.sequences(measure.differential(data[f"v(xdut.{node}ip)"], data[f"v(xdut.{node}in)"]),
                                                    measure.differential(data[f"v(xdut.{node}qp)"], data[f"v(xdut.{node}qn)"]))[0][0]
                            for node in STAGE_NODES}
    for node in STAGE_NODES:
        ratio = abs(wanted["image"][node]) / abs(wanted["wanted"][node])
        say(f"converted_{node}_db", 20 * np.log10(max(ratio, FLOOR)))


def irr(band):
    with Macro(band=band) as macro:
        code = macro.trim().code
        say("code", code)
        band_figures(macro, code, "")
        conversion_by_stage(macro, band.centre_hz)
        band_figures(macro, UNTRIMMED, "_untrimmed")


# NOISE

def noise(band):
    centre = band.centre_hz
    with Macro(band=band) as macro:
        code = macro.trim().code
        wanted = macro.ac([centre], "wanted")
        gain = wanted.out_i[0] / wanted.pin_i[0]
        macro.spice.command(f"noise v(outip,outin) vacip lin 1 {centre:.9g} {centre:.9g}")
        density = macro.spice.vectors(["onoise_spectrum"])["onoise_spectrum"]
    say("code", code)
    say(f"vn_{megahertz(centre)}_nv", measure.input_noise_nv(abs(density[0]), gain))
    say(f"onoise_{megahertz(centre)}_nv", abs(density[0]) * 1e9)
    say(f"gain_i_{megahertz(centre)}_db", 20 * np.log10(abs(gain)))


# TWO-TONE IM3

IM3_TONE = 0.03  # peak differential at the pins, each tone
IM3_START, IM3_STOP = 1.0e-6, 1.5e-6
IM3_STEP = 0.2e-9
IM3_NODES = [f"v(xdut.g{stage}{leg})" for stage in range(1, 5) for leg in ("ip", "in")] + ["v(xdut.d4ip)", "v(xdut.d4in)"]


def im3(band):
    low, high = band.tones_hz
    tones = {leg: cosine("{tone_a}", low, WANTED[leg]) + " + " + cosine("{tone_b}", high, WANTED[leg]) for leg in LEGS}
    with Macro(tones, band) as macro:
        code = macro.trim().code
        amplitudes = {name: IM3_TONE / 2 * macro.pin_scale(frequency) for name, frequency in (("tone_a", low), ("tone_b", high))}
        macro.at_corner(**amplitudes)
        macro.set_code(code)
        time, data = macro.transient(IM3_STOP, OUTPUTS + PINS + IM3_NODES, IM3_STEP)

    def dbc(i, q):
        return measure.im3_dbc(time, i, q, IM3_START, IM3_STOP, band.tones_hz)

    result = dbc(data["v(outip)"] - data["v(outin)"], data["v(outqp)"] - data["v(outqn)"])
    say("code", code)
    say("im3_dbc", result.dbc)
    say("im3_i_dbc", result.i_dbc)
    say("im3_q_dbc", result.q_dbc)
    pins = data["v(inip)"] - data["v(inin)"]
    for frequency in band.tones_hz:
        say(f"pin_{megahertz(frequency)}_mv", abs(measure.dft(time, pins, frequency, IM3_START, IM3_STOP)) * 1e3)
    output_i = data["v(outip)"] - data["v(outin)"]
    spacing = high - low
    for frequency in np.arange(spacing, 17 * spacing, spacing):
        amplitude = abs(measure.dft(time, output_i, frequency, IM3_START, IM3_STOP))
        say(f"spectrum_{megahertz(frequency)}_dbv", 20 * np.log10(max(amplitude, FLOOR)))
    for label, node in [(f"gate{stage}", f"g{stage}") for stage in range(1, 5)] + [("drain4", "d4")]:
        signal = data[f"v(xdut.{node}ip)"] - data[f"v(xdut.{node}in)"]
        say(f"im3_{label}_dbc", dbc(signal, signal).dbc)


# FUNCTION FROM POWER-UP

RAMP = 1e-6
FUNC_FREQ = 30e6
FUNC_TONE = 0.03  # peak differential at the pins
WINDOW = 15 / FUNC_FREQ
SETTLE = 0.4e-6
SWITCH = 4.45e-6  # the code drops to mid-scale here
WINDOWS = (("wanted", "trimmed", 3.0e-6), ("image", "trimmed", 3.9e-6), ("wanted", "untrimmed", 5.0e-6), ("image", "untrimmed", 5.9e-6))
FUNC_STEP = 0.2e-9


def gate(start, stop):
    return f"pwl(time, 0, 0, {start - 10e-9:.9g}, 0, {start:.9g}, 1, {stop:.9g}, 1, {stop + 10e-9:.9g}, 0, 1, 0)"


def phasors(time, data, frequency, begin, stop):
    phasor = {name: measure.dft(time, values, frequency, begin, stop) for name, values in data.items()}
    return measure.Drive(*(np.array([phasor[f"v({end}{phase}p)"] - phasor[f"v({end}{phase}n)"]])
                           for end in ("out", "in") for phase in "iq"))


def power_up(macro):
    macro.spice.command(f"alter vsupply dc = 0\nalter @vsupply[pwl] = [ 0 0 {RAMP:.9g} {macro.vdd} ]")


def pin_steps(macro, source, levels):
    """A control pin's driver as steps: levels is a list of (time, volts), the first at time zero."""
    points = [f"0 {levels[0][1]:.9g}"]
    for (_, before), (when, after) in zip(levels, levels[1:]):
        points.append(f"{when:.9g} {before:.9g} {when + 1e-9:.9g} {after:.9g}")
    macro.spice.command(f"alter {source} dc = 0\nalter @{source}[pwl] = [ {' '.join(points)} ]")


def code_steps(macro, codes):
    """The trim pins through a list of (time, code)."""
    for bit in range(3):
        pin_steps(macro, f"vtrim{bit}", [(when, macro.vdd * ((code >> bit) & 1)) for when, code in codes])


def func(band):
    if band is not FIRST:
        raise SystemExit("func runs in the first band; the second band's transient is the modechange bench")
    terms = {sequence: [gate(begin - SETTLE, begin + WINDOW) for kind, _, begin in WINDOWS if kind == sequence] for sequence in ("wanted", "image")}
    tones = {leg: " + ".join(cosine("{tone_a}", FUNC_FREQ, phases[leg], " + ".join(terms[sequence]))
                             for sequence, phases in (("wanted", WANTED), ("image", IMAGE))) for leg in LEGS}
    stop = WINDOWS[-1][2] + WINDOW + 10e-9  # the last window's end, rounded up, stays inside the samples
    with Macro(tones) as macro:
        code = macro.trim().code
        macro.at_corner(tone_a=FUNC_TONE / 2 * macro.pin_scale(FUNC_FREQ))
        power_up(macro)
        code_steps(macro, [(0, code), (SWITCH, UNTRIMMED)])
        time, data = macro.transient(stop, OUTPUTS + PINS, FUNC_STEP)
    drives = {(sequence, setting): phasors(time, data, FUNC_FREQ, begin, begin + WINDOW) for sequence, setting, begin in WINDOWS}
    trimmed = measure.rejection(drives["wanted", "trimmed"], drives["image", "trimmed"])
    untrimmed = measure.rejection(drives["wanted", "untrimmed"], drives["image", "untrimmed"])
    say("code", code)
    say("irr_db", trimmed.db[0])
    say("gain_db", measure.gain_db(drives["wanted", "trimmed"])[0])
    say("irr_untrimmed_db", untrimmed.db[0])
    say("gain_untrimmed_db", measure.gain_db(drives["wanted", "untrimmed"])[0])


# MODE CHANGE

# Powers up in the first band with its code, shows one first-band window, then moves band and code
# to the second band's while running. The second band's windows start at least 1 us after the change.
MODE_SETTLE = 0.4e-6
MODE_SWITCH = 3.2e-6
MODE_WINDOWS = ((FIRST, "wanted", 2.6e-6), (SECOND, "wanted", 4.2e-6), (SECOND, "image", 5.1e-6))
MODE_WINDOW = 0.5e-6  # 15 periods at 30 MHz, 30 at 60 MHz
MODE_STEP = 0.2e-9


def modechange(band):
    if band is not SECOND:
        raise SystemExit("modechange ends in the second band")
    tones = {}
    for leg in LEGS:
        terms = []
        for window_band, sequence, begin in MODE_WINDOWS:
            phases = WANTED if sequence == "wanted" else IMAGE
            terms.append(cosine("{tone_a}", window_band.centre_hz, phases[leg], gate(begin - MODE_SETTLE, begin + MODE_WINDOW)))
        tones[leg] = " + ".join(terms)
    stop = MODE_WINDOWS[-1][2] + MODE_WINDOW + 10e-9  # the last window's end, rounded up, stays inside the samples
    with Macro(tones, FIRST) as macro:
        first_code = macro.trim().code
        macro.set_band(SECOND)
        second_code = macro.trim().code
        # Both tones share one amplitude; the pins' divider is nearly flat, and each window is taken
        # against its own pin phasors.
        macro.at_corner(tone_a=FUNC_TONE / 2 * macro.pin_scale(SECOND.centre_hz))
        power_up(macro)
        code_steps(macro, [(0, first_code), (MODE_SWITCH, second_code)])
        pin_steps(macro, "vband", [(0, 0), (MODE_SWITCH, macro.vdd)])
        pin_steps(macro, "vbandn", [(0, macro.vdd), (MODE_SWITCH, 0)])
        time, data = macro.transient(stop, OUTPUTS + PINS, MODE_STEP)
    drives = {(window_band.number, sequence): phasors(time, data, window_band.centre_hz, begin, begin + MODE_WINDOW)
              for window_band, sequence, begin in MODE_WINDOWS}
    second = measure.rejection(drives[2, "wanted"], drives[2, "image"])
    say("code_first_band", first_code)
    say("code", second_code)
    say("gain_first_band_db", measure.gain_db(drives[1, "wanted"])[0])
    say("irr_db", second.db[0])
    say("gain_db", measure.gain_db(drives[2, "wanted"])[0])
    say("after_change_us", (MODE_WINDOWS[1][2] - MODE_SWITCH) * 1e6)


# PRODUCTION TRIM

def trim_bench(band):
    points = band.points
    with Macro(band=band) as macro:
        if band is not FIRST:
            # the first band's code, which one trim for both bands would keep
            macro.set_band(FIRST)
            first_code = macro.trim().code
            macro.set_band(band)
        result = macro.trim()
        minimum = {}
        for code in range(8):
            macro.set_code(code)
            minimum[code] = measure.band_minimum(points, measure.rejection(*macro.both(points)).db)[0]
    say("trials", result.trials)
    say("code", result.code)
    say("loss_db", trim.loss_db(minimum, result.code))
    for code in range(8):
        say(f"irr_min_code{code}_db", minimum[code])
    if band is not FIRST:
        say("code_first_band", first_code)
        say("irr_min_first_code_db", minimum[first_code])


# MODEL AGAINST TRANSISTORS

def characterised_die(band=FIRST):
    """The model in this band at this bench's corner and at the tester's conditions, from the blocks' own runs."""
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    with blocks.Blocks(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]) / "blocks") as parts:
        at_corner = blocks.characterise(parts, vdd, temp, band)
        at_trim = at_corner if (vdd, temp) == (TRIM_VDD, TRIM_TEMP) else blocks.characterise(parts, TRIM_VDD, TRIM_TEMP, band)
    return model.Die(at_trim, at_corner)


def model_bench(band):
    points, centre = band.points, band.centre_hz
    die = characterised_die(band)
    model_code = die.trim().code

    with Macro(band=band) as macro:
        code = macro.trim().code
        transistors = {}
        for suffix, chosen in (("", code), ("_untrimmed", UNTRIMMED)):
            macro.set_code(chosen)
            wanted, image = macro.both(points)
            transistors[suffix] = measure.rejection(wanted, image), measure.gain_db(wanted)

    middle = int(np.argmin(abs(points - centre)))
    say("code", code)
    say("code_model", model_code)
    for suffix, chosen in (("", model_code), ("_untrimmed", UNTRIMMED)):
        rejection, gain = transistors[suffix]
        rejection_model, gain_model = die.figures(chosen, points)
        say(f"irr_{megahertz(centre)}{suffix}_db", rejection.db[middle])
        say(f"irr_{megahertz(centre)}{suffix}_model_db", rejection_model.db[middle])
        say(f"error{suffix}_db", abs(rejection_model.db[middle] - rejection.db[middle]))
        say(f"irr_min{suffix}_db", measure.band_minimum(points, rejection.db)[0])
        say(f"irr_min{suffix}_model_db", measure.band_minimum(points, rejection_model.db)[0])
        for index in (0, middle, len(points) - 1):
            say(f"gain_{megahertz(points[index])}{suffix}_db", gain[index])
            say(f"gain_{megahertz(points[index])}{suffix}_model_db", gain_model[index])
        say(f"flatness{suffix}_db", np.ptp(gain))
        say(f"flatness{suffix}_model_db", np.ptp(gain_model))
        say(f"gain_band_error{suffix}_db", np.max(np.abs(gain_model - gain)))


BENCHES = {"irr": irr, "noise": noise, "im3": im3, "func": func, "modechange": modechange, "trim": trim_bench, "model": model_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m patpoly.benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--band", type=int, default=1, help="1 for 20 to 40 MHz, 2 for 40 to 80 MHz")
    arguments = parser.parse_args(argv)
    BENCHES[arguments.bench](band_numbered(arguments.band))


if __name__ == "__main__":
    sys.exit(main())
