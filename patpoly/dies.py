import argparse
import datetime
import itertools
import json
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import blocks, ideal, measure, model, trim
from .bands import BANDS, FIRST
from .benches import UNTRIMMED, characterised_die, megahertz, say
from .runlogs import FigureError, Run

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "yield"
SIGMAS = BUILD / "sigmas.json"
CONFIG = "yield/patpoly.toml"
CORNERS = ("tt", "slow_cold", "fast_hot", "slow_hot")
DIES = 1000
DIES_VARIABLE = "PATPOLY_DIES"  # fewer dies for a trial of the dies bench
SEED = 1
LIMIT_DB = 40  # the specification's band row, in either band


# BANDS

def suffix(band):
    """Figure name ending of a band, none in the first."""
    return "" if band == FIRST else f"_band{band.number}"


def centre_index(band):
    return int(np.argmin(abs(band.points - band.centre_hz)))


def at_centre(band, kind):
    """Record key of the rejection at the band's centre, as irr_60m_trimmed_db."""
    return f"irr_{megahertz(band.centre_hz)}_{kind}_db"


def span(band):
    return f"{band.low_hz / 1e6:.0f} to {band.high_hz / 1e6:.0f} MHz"


# BLOCK MISMATCH, ONE SAMPLE

def blocks_bench():
    """Each arm's R and C at code 4 and each pair's open-circuit gain in every band, for one mismatch draw."""
    with blocks.Blocks(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]) / "blocks") as parts:
        for band in BANDS.values():
            parts.conditions(float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), band)
            _, columns = parts.array_response(UNTRIMMED)
            pairs = parts.pair_response(UNTRIMMED)
            omega = 2 * np.pi * parts.frequency
            ending = suffix(band)
            for stage in model.STAGES:
                for leg in model.LEGS:
                    resistance, _, capacitance, _ = blocks.arm_parameters(columns["in", leg][f"out{stage}{leg}"],
                                                                          columns["in", model.LAG[leg]][f"out{stage}{leg}"], omega)
                    say(f"r_{stage}{leg}{ending}_ohm", resistance)
                    say(f"c_{stage}{leg}{ending}_ff", capacitance * 1e15)
            for (stage, side), (_, forward, _, drain) in pairs.items():
                gain = forward[0] / drain[0]
                say(f"gain_{stage}{side}{ending}", abs(gain))
                say(f"phase_{stage}{side}{ending}_mrad", 1e3 * np.angle(gain))


def pooled(deviations, size):
    """Standard deviation of deviations from each sample's own mean over size items."""
    deviations = np.asarray(deviations, dtype=float)
    return float(np.sqrt(np.mean(deviations ** 2) * size / (size - 1)))


def sigmas_from(samples, band=FIRST):
    """Relative sigmas of arm R, arm C by stage, and pair gain and phase in one band, from the block runs' figures."""
    ending = suffix(band)
    pairs = [(stage, side) for stage in model.STAGES for side in model.PAIRS]
    resistance, capacitance, gain = {stage: [] for stage in model.STAGES}, {stage: [] for stage in model.STAGES}, []
    for figures in samples:
        for stage in model.STAGES:
            values = np.array([figures[f"r_{stage}{leg}{ending}_ohm"] for leg in model.LEGS])
            resistance[stage].extend(values / values.mean() - 1)
            values = np.array([figures[f"c_{stage}{leg}{ending}_ff"] for leg in model.LEGS])
            capacitance[stage].extend(values / values.mean() - 1)
        values = np.array([figures[f"gain_{stage}{side}{ending}"] * np.exp(1e-3j * figures[f"phase_{stage}{side}{ending}_mrad"])
                           for stage, side in pairs])
        gain.extend(values / values.mean() - 1)
    gain = np.array(gain)
    return model.Sigmas(resistance={stage: pooled(values, len(model.LEGS)) for stage, values in resistance.items()},
                        capacitance={stage: pooled(values, len(model.LEGS)) for stage, values in capacitance.items()},
                        pair_gain=pooled(gain.real, len(pairs)), pair_phase=pooled(gain.imag, len(pairs)))


def sample_figures(run, names):
    figures = []
    for sample in run.samples("blocks", "tt"):
        log = run.log("blocks", sample)
        figures.append({name: log.figure(name) for name in names})
    return figures


def block_names(band=FIRST):
    ending = suffix(band)
    return ([f"{kind}_{stage}{leg}{ending}_{unit}" for stage in model.STAGES for leg in model.LEGS for kind, unit in (("r", "ohm"), ("c", "ff"))]
            + [name for stage in model.STAGES for side in model.PAIRS
               for name in (f"gain_{stage}{side}{ending}", f"phase_{stage}{side}{ending}_mrad")])


def write_sigmas(run_folder, path=SIGMAS):
    """Every band's sigmas from one blocks run, by band number."""
    run = Run(run_folder)
    sigmas = {number: sigmas_from(sample_figures(run, block_names(band)), band) for number, band in BANDS.items()}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"bands": {str(number): {"resistance": {str(stage): value for stage, value in one.resistance.items()},
                                                        "capacitance": {str(stage): value for stage, value in one.capacitance.items()},
                                                        "pair_gain": one.pair_gain, "pair_phase": one.pair_phase}
                                          for number, one in sigmas.items()}}, indent=1) + "\n")
    return sigmas


def read_sigmas(path=SIGMAS, band=FIRST):
    if not path.is_file():
        raise SystemExit(f"no block sigmas at {path}: make yield writes them from its 30-sample block runs first")
    try:
        data = json.loads(path.read_text())["bands"][str(band.number)]
        sigmas = model.Sigmas(resistance={stage: float(data["resistance"][str(stage)]) for stage in model.STAGES},
                              capacitance={stage: float(data["capacitance"][str(stage)]) for stage in model.STAGES},
                              pair_gain=float(data["pair_gain"]), pair_phase=float(data["pair_phase"]))
    except (KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"{path}: band {band.number} sigmas not understood ({error!r})") from None
    values = [sigmas.pair_gain, sigmas.pair_phase, *sigmas.resistance.values(), *sigmas.capacitance.values()]
    if not all(np.isfinite(value) and 0 <= value < 0.1 for value in values):
        raise SystemExit(f"{path}: a band {band.number} sigma is not a small positive number")
    return sigmas


# DIES AT ONE CORNER

def die_figures(die):
    """The tester's trim on one die, then its band and band-centre figures trimmed and at code 4."""
    band = die.band
    result = die.trim()
    rejection = {code: measure.rejection(*die.both(band.points, code)).db for code in model.CODES}
    middle = centre_index(band)
    return {"code": result.code, "trials": result.trials,
            "loss_db": trim.loss_db({code: values.min() for code, values in rejection.items()}, result.code),
            "irr_band_trimmed_db": float(rejection[result.code].min()), "irr_band_untrimmed_db": float(rejection[UNTRIMMED].min()),
            at_centre(band, "trimmed"): float(rejection[result.code][middle]),
            at_centre(band, "untrimmed"): float(rejection[UNTRIMMED][middle])}


def stage_shares(mismatch, at_corner, code):
    """Image converted into the wanted sequence at the band's centre with the die's mismatch confined to one stage at a time."""
    shares = {}
    for stage in model.STAGES:
        confined = model.Mismatch({key: value for key, value in mismatch.resistance.items() if key[0] == stage},
                                  {key: value for key, value in mismatch.capacitance.items() if key[0] == stage},
                                  {key: value for key, value in mismatch.pair.items() if key[0] == stage})
        wanted, image = model.solve(confined.apply(at_corner), [at_corner.reference_hz], code)
        result = measure.rejection(wanted, image)
        shares[f"converted_stage{stage}_db"] = float(20 * np.log10(result.image_converted[0] / result.wanted_gain[0]))
    return shares


def die_count():
    text = os.environ.get(DIES_VARIABLE, str(DIES))
    if not text.isdigit() or int(text) < 1:
        raise SystemExit(f"{DIES_VARIABLE}={text!r} is not a count of dies")
    return int(text)


def band_dies(nominal, sigmas, draws):
    """The dies of one band, each from its unit deviations scaled by the band's own sigmas."""
    records = []
    for index, draw in enumerate(draws):
        mismatch = order_mismatch(draw, sigmas, TODAY, 1)
        die = model.Die(mismatch.apply(nominal.at_trim), mismatch.apply(nominal.at_corner))
        figures = die_figures(die)
        records.append({"die": index, **figures, **stage_shares(mismatch, nominal.at_corner, figures["code"]),
                        "mismatch": _mismatch_record(mismatch)})
    return records


def dies_bench():
    count = die_count()
    random = np.random.default_rng(SEED)
    # A die keeps its deviations in both bands: one resistor set, and the on half of each bank is part of the whole.
    draws = [standard_draw(random) for _ in range(count)]
    records = {number: band_dies(characterised_die(band), read_sigmas(SIGMAS, band), draws) for number, band in BANDS.items()}
    (Path(os.environ["SIGNOFF_DIR"]) / "dies.json").write_text(
        json.dumps({"dies": count, "bands": {str(number): values for number, values in records.items()}}) + "\n")

    say("dies", count)
    for number, values in records.items():
        ending = suffix(BANDS[number])
        for kind in ("trimmed", "untrimmed"):
            band = np.array([record[f"irr_band_{kind}_db"] for record in values])
            say(f"yield_{kind}{ending}_pct", 100 * np.mean(band >= LIMIT_DB))
            say(f"irr_band_{kind}{ending}_worst_db", band.min())
        for stage in model.STAGES:
            say(f"converted_stage{stage}{ending}_median_db", np.median([record[f"converted_stage{stage}_db"] for record in values]))
        say(f"trials{ending}_max", max(record["trials"] for record in values))
        say(f"loss{ending}_max_db", max(record["loss_db"] for record in values))


def _mismatch_record(mismatch):
    return {"resistance": {f"{stage}{leg}": value for (stage, leg), value in mismatch.resistance.items()},
            "capacitance": {f"{stage}{leg}": value for (stage, leg), value in mismatch.capacitance.items()},
            "pair": {f"{stage}{side}": [value.real, value.imag] for (stage, side), value in mismatch.pair.items()}}


# NOTCH ORDER

ORDER_BUILD = ROOT / "build" / "order"
ORDER_SIGMAS = ORDER_BUILD / "sigmas.json"
ORDER_RECORD = ROOT / "runs" / "notch_order.md"
ORDER_DIES = 1000
AREA_FACTORS = (1, 2, 4)
ORDERS = tuple(itertools.permutations(model.STAGES))


def order_name(order):
    """Notches from the input, as 34-16-22-45."""
    return "-".join(str(ideal.NOTCHES_MHZ[network - 1]) for network in checked_order(order))


def checked_order(order):
    """The network (numbered as drawn, 1 = 34 MHz) that sits at each stage position."""
    order = tuple(order)
    if not all(isinstance(network, int) for network in order) or sorted(order) != list(model.STAGES):
        raise ValueError(f"notch order {order!r} is not a permutation of networks {model.STAGES}")
    return order


def parse_order(text):
    notches = [str(notch) for notch in ideal.NOTCHES_MHZ]
    parts = str(text).split("-")
    if any(part not in notches for part in parts):
        raise ValueError(f"notch order {text!r} names a notch other than {', '.join(notches)} MHz")
    return checked_order(notches.index(part) + 1 for part in parts)


TODAY = checked_order(model.STAGES)  # the drawn order
NAMED_ORDERS = (TODAY,) + tuple(order for order in (parse_order(name) for name in ("16-22-34-45", "34-16-22-45", "34-22-16-45", "45-16-22-34",
                                                                                   "22-16-34-45", "34-45-16-22", "22-34-16-45"))
                                if order != TODAY)


def permuted(macro, order):
    """The networks moved to new stage positions, each with its own parameters. Pairs, wires and follower stay."""
    order = checked_order(order)
    return replace(macro, networks={position: macro.networks[network] for position, network in zip(model.STAGES, order)})


def standard_draw(random):
    """Unit normal deviations of one die, taken from random in the order that Mismatch.draw takes them."""
    arms = [(stage, leg) for stage in model.STAGES for leg in model.LEGS]
    resistance = {arm: random.standard_normal() for arm in arms}
    capacitance = {arm: random.standard_normal() for arm in arms}
    pair = {}
    for stage in model.STAGES:
        for side in model.PAIRS:
            gain = random.standard_normal()
            pair[stage, side] = (gain, random.standard_normal())
    return resistance, capacitance, pair


def order_mismatch(draw, sigmas, order, area_factor):
    """One die's mismatch with the networks in this order and network 1's resistors area_factor times larger.

    Both sigmas belong to the network, which keeps its own resistor and capacitor sizes wherever it
    sits, and the resistor sigma of the network in position 1 goes as one over the root of the factor.
    """
    order = checked_order(order)
    if not (np.isfinite(area_factor) and area_factor >= 1):
        raise ValueError(f"resistor area factor {area_factor!r} is not at least 1")
    resistance, capacitance, pair = draw
    scale = {stage: 1.0 for stage in model.STAGES} | {model.STAGES[0]: 1 / np.sqrt(area_factor)}
    return model.Mismatch(
        {arm: 1 + sigmas.resistance[order[arm[0] - 1]] * scale[arm[0]] * value for arm, value in resistance.items()},
        {arm: 1 + sigmas.capacitance[order[arm[0] - 1]] * value for arm, value in capacitance.items()},
        {key: (1 + sigmas.pair_gain * gain) * np.exp(1j * sigmas.pair_phase * phase) for key, (gain, phase) in pair.items()})


def trimmed_figures(die):
    """The tester's trim, then the chosen code's rejection and wanted gain over the band."""
    result = die.trim()
    rejection, gain = die.figures(result.code)
    middle = centre_index(die.band)
    return {"code": result.code, "irr_30m_db": float(rejection.db[middle]), "irr_band_db": float(rejection.db.min()),
            "gain_30m_db": float(gain[middle]), "flatness_db": float(gain.max() - gain.min())}


def order_study(nominal, sigmas, orders=ORDERS, factors=AREA_FACTORS, dies=ORDER_DIES, seed=SEED):
    """Every order and area factor on the same dies, each die keeping its unit deviations throughout."""
    random = np.random.default_rng(seed)
    draws = [standard_draw(random) for _ in range(dies)]
    results = []
    for order in orders:
        at_trim, at_corner = permuted(nominal.at_trim, order), permuted(nominal.at_corner, order)
        clean = trimmed_figures(model.Die(at_trim, at_corner))
        for factor in factors:
            figures = []
            for draw in draws:
                mismatch = order_mismatch(draw, sigmas, order, factor)
                figures.append(trimmed_figures(model.Die(mismatch.apply(at_trim), mismatch.apply(at_corner))))
            results.append({"order": order_name(order), "area_factor": factor, "nominal": clean,
                            "dies": {name: [die[name] for die in figures] for name in ("code", "irr_30m_db", "irr_band_db")}})
    return results


def order_summary(result):
    at30 = np.array(result["dies"]["irr_30m_db"])
    band = np.array(result["dies"]["irr_band_db"])
    return {"mean_30m": at30.mean(), "p1_30m": np.percentile(at30, 1), "worst_30m": at30.min(),
            "p1_band": np.percentile(band, 1), "worst_band": band.min()}


def order_bench():
    corner = os.environ["SIGNOFF_CORNER"]
    if corner == "tt":
        sigmas, factors, count = read_sigmas(ORDER_SIGMAS), AREA_FACTORS, ORDER_DIES
    else:
        # away from tt only the die without mismatch is wanted, for its gain and flatness
        sigmas, factors, count = None, (1,), 0
    results = order_study(characterised_die(), sigmas, factors=factors, dies=count)
    (Path(os.environ["SIGNOFF_DIR"]) / "order.json").write_text(
        json.dumps({"corner": corner, "seed": SEED, "dies": count, "results": results}) + "\n")
    for result in results:
        label = result["order"].replace("-", "_") + f"_x{result['area_factor']}"
        if result["area_factor"] == 1:
            say(f"gain_30m_{label}_db", result["nominal"]["gain_30m_db"])
        if count:
            summary = order_summary(result)
            say(f"irr_30m_p1_{label}_db", summary["p1_30m"])
            say(f"irr_band_p1_{label}_db", summary["p1_band"])


BENCHES = {"blocks": blocks_bench, "dies": dies_bench, "order": order_bench}


# THE YIELD TARGET

class StepFailed(Exception):
    pass


def signoff_sim(bench, corners, samples, out, commands, jobs=2):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", str(samples), "-j", str(jobs),
               "--out", str(out.relative_to(ROOT))]
    commands.append(" ".join(command))
    finished = subprocess.run(command, cwd=ROOT)
    if finished.returncode != 0:
        raise StepFailed(f"`{' '.join(command)}` ended with status {finished.returncode}")


def irr_bench(band):
    """The transistor bench of a band's rejection, as signoff/patpoly.toml names it."""
    return "irr" + suffix(band)


def transistor_samples(run_folder, band=FIRST):
    run = Run(run_folder)
    bench = irr_bench(band)
    name = f"irr_{megahertz(band.centre_hz)}_db"
    return [run.log(bench, sample).figure(name) for sample in run.samples(bench, "tt")]


def corner_records(run_folder, corner):
    """One corner's dies by band number."""
    path = Path(run_folder) / "spec" / "dies" / corner / "dies.json"
    if not path.is_file():
        raise StepFailed(f"{path} is missing")
    data = json.loads(path.read_text())
    bands = data.get("bands") if isinstance(data, dict) else None
    if not isinstance(bands, dict) or sorted(bands) != sorted(str(number) for number in BANDS):
        raise StepFailed(f"{path} holds no dies for bands {', '.join(str(number) for number in BANDS)}")
    records = {}
    for number in BANDS:
        records[number] = bands[str(number)]
        if len(records[number]) != DIES:
            raise StepFailed(f"{path} holds {len(records[number])} dies in band {number}, not {DIES}")
    return records


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return (head or "unknown") + ("-dirty" if dirty else "")


def run_yield():
    commands, failure = [], None
    sigmas = None
    samples, records = {}, {}
    try:
        signoff_sim("blocks", ["tt"], 30, BUILD / "blocks", commands)
        sigmas = write_sigmas(BUILD / "blocks")
        for number, band in BANDS.items():
            signoff_sim(irr_bench(band), ["tt"], 30, BUILD / irr_bench(band), commands)
            samples[number] = transistor_samples(BUILD / irr_bench(band), band)
        signoff_sim("dies", list(CORNERS), 0, BUILD / "dies", commands)
        records = {corner: corner_records(BUILD / "dies", corner) for corner in CORNERS}
    except (StepFailed, FigureError, SystemExit) as error:
        failure = str(error)
    write_report(commands, sigmas, samples, records, failure)
    return 1 if failure else 0


def statistics(values):
    values = np.asarray(values, dtype=float)
    return f"{values.mean():.1f} | {values.std(ddof=1):.1f} | {values.min():.1f}"


def sigma_lines(sigmas):
    """The sigma table, a column for each band in sigmas (by band number)."""
    numbers = sorted(sigmas)
    lines = ["", "## Mismatch sigmas", "",
             "From the 30 mismatch samples of the blocks bench at tt (the kit's mismatch libraries), each value "
             "taken against its own sample's mean over the like items. In the second band the capacitance is the "
             "half of each bank that stays on, and the pairs run with the reduced boost.", "",
             "| item | " + " | ".join(span(BANDS[number]) for number in numbers) + " |", "|---|" + "---|" * len(numbers)]

    def row(item, values):
        lines.append(f"| {item} | " + " | ".join(values) + " |")

    for stage in model.STAGES:
        row(f"arm resistance, network {stage}", [f"{100 * sigmas[number].resistance[stage]:.3f} %" for number in numbers])
    for stage in model.STAGES:
        row(f"arm capacitance at code 4, network {stage}", [f"{100 * sigmas[number].capacitance[stage]:.3f} %" for number in numbers])
    row("pair open-circuit gain, magnitude", [f"{100 * sigmas[number].pair_gain:.3f} %" for number in numbers])
    row("pair open-circuit gain, phase", [f"{1e3 * sigmas[number].pair_phase:.3f} mrad" for number in numbers])
    return lines


def record_head(title, origin, commands, failure):
    """A record's title, where it came from, the simulations it ran, and where it stopped if it did."""
    lines = [title, "", f"{origin} The simulations were:", ""]
    lines += [f"- `{command}`" for command in commands]
    if failure:
        lines += ["", "## Failure", "", f"The target stopped: {failure}", "",
                  "Every step before it is listed above, and nothing below was measured after it."]
    return lines


def band_records(records, number):
    """Every corner's dies in one band."""
    return {corner: by_band[number] for corner, by_band in records.items()}


def write_report(commands, sigmas, samples, records, failure, folder=ROOT / "runs"):
    lines = record_head("# Trim yield on the model", f"Made by `make yield` (patpoly/dies.py) on commit {commit()}, "
                        f"{datetime.date.today().isoformat()}, model die seed {SEED}, {DIES} dies at each corner in each band.",
                        commands, failure)
    lines += ["", "Every die keeps its unit deviations in both bands, each scaled by the band's own sigmas, because the "
              "resistors and pairs are the same devices and the second band's capacitors are half of the first band's."]

    if sigmas:
        lines += sigma_lines(sigmas)

    shown = [number for number in BANDS if samples.get(number) and "tt" in records]
    if shown:
        lines += ["", "## Model spread against the transistors", "",
                  "Image rejection at the band's centre at tt after trim, the transistors' 30 mismatch samples (irr and "
                  "irr_band2 benches) beside the model's dies. The two are different draws, so their spreads are "
                  "compared, not their samples.", "",
                  "| band | at (MHz) | source | samples | mean (dB) | sigma (dB) | worst (dB) |", "|---|---|---|---|---|---|---|"]
        notes = []
        for number in shown:
            band = BANDS[number]
            values = [record[at_centre(band, "trimmed")] for record in records["tt"][number]]
            centre = f"{band.centre_hz / 1e6:.0f}"
            lines += [f"| {span(band)} | {centre} | transistors | {len(samples[number])} | {statistics(samples[number])} |",
                      f"| {span(band)} | {centre} | model | {len(values)} | {statistics(values)} |"]
            below = 100 * np.mean(np.array(values) <= min(samples[number]))
            notes.append(f"In {span(band)}, {below:.1f} % of the model's dies fall at or below the transistors' worst sample "
                         f"({min(samples[number]):.1f} dB), where 1 of {len(samples[number])} "
                         f"({100 / len(samples[number]):.1f} %) would match the transistors' own share.")
        lines += ["", " ".join(notes)]

    if records:
        lines += yield_lines(records)

    folder.mkdir(exist_ok=True)
    (folder / "yield.md").write_text("\n".join(lines) + "\n")
    bands = {}
    for number, band in BANDS.items():
        names = (at_centre(band, "trimmed"), at_centre(band, "untrimmed"), "irr_band_trimmed_db", "irr_band_untrimmed_db", "code")
        bands[str(number)] = {"low_mhz": band.low_hz / 1e6, "high_mhz": band.high_hz / 1e6,
                              "trim_mhz": [frequency / 1e6 for frequency in band.trim_hz],
                              f"transistor_irr_{megahertz(band.centre_hz)}_db": samples.get(number),
                              "corners": {corner: {name: [die[name] for die in dies] for name in names}
                                          for corner, dies in band_records(records, number).items()}}
    data = {"generator": "make yield (patpoly/dies.py), do not edit", "commit": commit(), "seed": SEED, "dies": DIES,
            "failure": failure, "bands": bands}
    (folder / "yield.json").write_text(json.dumps(data) + "\n")


def yield_lines(records):
    """The yield, conversion and worst-die sections, a band column in each table."""
    trims = ", ".join(" and ".join(f"{frequency / 1e6:.0f}" for frequency in band.trim_hz) + " MHz" for band in BANDS.values())
    lines = ["", "## Yield of the 40 dB band row", "",
             "Each die is trimmed by the tester procedure at the corner's process, 27 C and 1.2 V in its band, and the code "
             "is held at the corner's supply and temperature. Untrimmed means code 4.", "",
             "| band | corner | yield trimmed | yield untrimmed | worst band, trimmed (dB) | worst band, untrimmed (dB) | "
             "most trials | largest trim loss (dB) | trim loss over 1 dB | codes chosen (0 to 7) |", "|---|---|---|---|---|---|---|---|---|---|"]
    short = 0
    for number, band in BANDS.items():
        for corner, dies in band_records(records, number).items():
            trimmed = np.array([die["irr_band_trimmed_db"] for die in dies])
            untrimmed = np.array([die["irr_band_untrimmed_db"] for die in dies])
            codes = np.bincount([die["code"] for die in dies], minlength=8)
            short += int(np.sum(trimmed < LIMIT_DB))
            lines.append(f"| {span(band)} | {corner} | {100 * np.mean(trimmed >= LIMIT_DB):.1f} % | "
                         f"{100 * np.mean(untrimmed >= LIMIT_DB):.1f} % | {trimmed.min():.1f} | {untrimmed.min():.1f} | "
                         f"{max(die['trials'] for die in dies)} | {max(die['loss_db'] for die in dies):.2f} | "
                         f"{100 * np.mean([die['loss_db'] > 1 for die in dies]):.1f} % | {' '.join(str(count) for count in codes)} |")
    verdict = ("The chosen code still meets the band row on every die above." if not short else
               f"The chosen code misses the band row on {short} dies above, counted over every band and corner.")
    lines += ["", "The trim loss is the best band minimum over the eight codes less the chosen code's. The tester measures "
              f"at two frequencies of the band only ({trims}), so on a mismatched die it does not see where the converted image sets the band "
              f"minimum, and a neighbouring code can be a few dB better. {verdict}"]

    lines += ["", "## Where the image converts", "",
              "Image converted into the wanted sequence at the band's centre after trim, relative to the wanted, with each "
              "die's mismatch confined to one stage (its network's arms and its two pairs). Median over the dies, and the "
              "share of dies in which that stage converts the most.", "",
              "| band | corner | " + " | ".join(f"stage {stage}" for stage in model.STAGES) + " |",
              "|---|---|" + "---|" * len(model.STAGES)]
    for number, band in BANDS.items():
        for corner, dies in band_records(records, number).items():
            shares = np.array([[die[f"converted_stage{stage}_db"] for stage in model.STAGES] for die in dies])
            most = np.bincount(np.argmax(shares, axis=1), minlength=len(model.STAGES)) / len(dies)
            lines.append(f"| {span(band)} | {corner} | " + " | ".join(f"{median:.1f} dB, {100 * share:.0f} %"
                                                                     for median, share in zip(np.median(shares, axis=0), most)) + " |")

    lines += ["", "## Worst dies", "",
              f"Every corner and band draws the same {DIES} dies from the same seed. For the worst die of each corner, the "
              "stage that converts the most is named with its own deviations (R and C of each arm, then each pair's gain).", ""]
    for number, band in BANDS.items():
        for corner, dies in band_records(records, number).items():
            worst = min(dies, key=lambda die: die["irr_band_trimmed_db"])
            mismatch = worst["mismatch"]
            stage = max(model.STAGES, key=lambda index: worst[f"converted_stage{index}_db"])
            arms = ", ".join(f"{leg} R {100 * (mismatch['resistance'][f'{stage}{leg}'] - 1):+.2f} % C "
                             f"{100 * (mismatch['capacitance'][f'{stage}{leg}'] - 1):+.3f} %" for leg in model.LEGS)
            pairs = ", ".join(f"{side.upper()} {100 * (abs(complex(*mismatch['pair'][f'{stage}{side}'])) - 1):+.2f} % "
                              f"{1e3 * np.angle(complex(*mismatch['pair'][f'{stage}{side}'])):+.2f} mrad" for side in model.PAIRS)
            lines.append(f"- {span(band)}, {corner}: die {worst['die']}, code {worst['code']}, band {worst['irr_band_trimmed_db']:.1f} dB "
                         f"trimmed and {worst['irr_band_untrimmed_db']:.1f} dB untrimmed, {band.centre_hz / 1e6:.0f} MHz "
                         f"{worst[at_centre(band, 'trimmed')]:.1f} dB. Converted image by stage "
                         + ", ".join(f"{worst[f'converted_stage{index}_db']:.1f}" for index in model.STAGES)
                         + f" dB. Stage {stage}: {arms}, pairs {pairs}.")
    return lines


# THE ORDER TARGET

# first percentiles of 400 ideal-cascade dies, from the architecture's Mismatch margin paragraph (section Budgets)
ESTIMATES = {"today_30m": 51.1, "today_band": 48.9, "first34_30m": 54.7, "first34_band": 52.2, "area4_30m": 2.3}
RECOMMENDED = ("22-34-16-45", 4)
GAIN_FLOOR_DB = 2.5  # bottom of the gain design target at 30 MHz


def order_records(run_folder, corner):
    path = Path(run_folder) / "spec" / "order" / corner / "order.json"
    if not path.is_file():
        raise StepFailed(f"{path} is missing")
    factors, count = (AREA_FACTORS, ORDER_DIES) if corner == "tt" else ((1,), 0)
    results = json.loads(path.read_text()).get("results", [])
    found = {(result["order"], result["area_factor"]) for result in results}
    wanted = {(order_name(order), factor) for order in ORDERS for factor in factors}
    if found != wanted or len(results) != len(wanted):
        raise StepFailed(f"{path} holds {len(found)} of the {len(wanted)} orders and area factors")
    for result in results:
        if any(len(values) != count for values in result["dies"].values()):
            raise StepFailed(f"{path}: {result['order']} at area {result['area_factor']} holds other than {count} dies")
    return {(result["order"], result["area_factor"]): result for result in results}


def run_order():
    commands, failure = [], None
    sigmas = records = None
    corners = {}
    try:
        signoff_sim("blocks", ["tt"], 30, ORDER_BUILD / "blocks", commands, jobs=1)
        sigmas = write_sigmas(ORDER_BUILD / "blocks", ORDER_SIGMAS)
        signoff_sim("order", ["tt"], 0, ORDER_BUILD / "dies", commands, jobs=1)
        records = order_records(ORDER_BUILD / "dies", "tt")
        signoff_sim("order", list(CORNERS[1:]), 0, ORDER_BUILD / "corners", commands, jobs=1)
        corners = {corner: order_records(ORDER_BUILD / "corners", corner) for corner in CORNERS[1:]}
    except (StepFailed, FigureError, SystemExit) as error:
        failure = str(error)
    write_order_report(commands, sigmas, records, corners, failure)
    return 1 if failure else 0


def first_percentile_ranks(count):
    low = int(np.floor(0.01 * (count - 1)))
    return low + 1, low + 2


def yield_agreement(today, path=ROOT / "runs" / "yield.json"):
    """Largest difference at 30 MHz between today's order and the trim yield record's tt dies, when both drew alike."""
    if not path.is_file():
        return None
    data = json.loads(path.read_text())
    recorded = data.get("bands", {}).get("1", {}).get("corners", {}).get("tt", {}).get("irr_30m_trimmed_db", [])
    if data.get("seed") != SEED or len(recorded) != len(today["dies"]["irr_30m_db"]):
        return None
    return data.get("commit"), float(np.max(np.abs(np.subtract(recorded, today["dies"]["irr_30m_db"]))))


def order_row(result, summary):
    return (f"| {result['order']} | {result['area_factor']} | {summary['mean_30m']:.1f} | {summary['p1_30m']:.1f} | "
            f"{summary['worst_30m']:.1f} | {summary['p1_band']:.1f} | {summary['worst_band']:.1f} |")


def write_order_report(commands, sigmas, records, corners, failure, path=ORDER_RECORD):
    lines = record_head("# Notch order and first-network resistor area on the model",
                        f"Generated by `make order` (patpoly/dies.py) on commit {commit()}, {datetime.date.today().isoformat()}, "
                        f"model die seed {SEED}, {ORDER_DIES} dies for each order and area factor. Do not edit.", commands, failure)

    low, high = first_percentile_ranks(ORDER_DIES)
    lines += ["", "The blocks are characterised once at tt, as in the dies bench. An order moves the characterised networks "
              "among the four stage positions, each with its own arms, shunts and coupling, while the pairs, wires and "
              "follower stay where they are. Orders are named by their notches from the input, so today's is "
              f"{order_name(TODAY)}. "
              "The area factor multiplies the resistor area of the network in stage position 1, so its arms' R sigma falls "
              "as one over the factor's root. A network's capacitor sigma goes with it to its new position.", "",
              "Every order and area factor sees the same dies, drawn from one seed in the dies bench's order, so the "
              "differences between them are not those of separate draws. Each die is trimmed by the tester procedure at tt "
              f"and judged at the code it chose. The first percentile is interpolated between the {low}th and {high}th worst die."]
    if sigmas:
        lines += sigma_lines(sigmas)
    if not records:
        path.parent.mkdir(exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
        return

    summaries = {key: order_summary(result) for key, result in records.items()}
    today = records[order_name(TODAY), 1]
    agreement = yield_agreement(today)
    if agreement:
        closeness = "die for die" if agreement[1] < 1e-6 else f"to within {agreement[1]:.2g} dB"
        lines += ["", f"Today's order at area factor 1 repeats the tt dies of the trim yield record (commit {agreement[0]}, "
                  f"the same seed) {closeness} at 30 MHz."]

    # EVERY ORDER
    ranked = sorted((key for key in records if key[1] == 1), key=lambda key: -summaries[key]["p1_band"])
    lines += ["", "## Every order at today's resistor area", "",
              "Rejection of the mismatched dies after trim, at 30 MHz and as the band minimum over 20 to 40 MHz, and the "
              "figures of the die without mismatch at the code that the trim chose for it. Flatness is the wanted gain's "
              "maximum less its minimum over the 41 band points. Ordered by the first percentile of the band minimum.", "",
              "| order (MHz) | mean at 30 MHz (dB) | 1st percentile at 30 MHz (dB) | worst at 30 MHz (dB) | "
              "1st percentile of band (dB) | worst band (dB) | code without mismatch | rejection at 30 MHz without mismatch (dB) | "
              "band without mismatch (dB) | wanted gain at 30 MHz (dB) | flatness (dB) |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for key in ranked:
        summary, nominal = summaries[key], records[key]["nominal"]
        lines.append(f"| {key[0]} | {summary['mean_30m']:.1f} | {summary['p1_30m']:.1f} | {summary['worst_30m']:.1f} | "
                     f"{summary['p1_band']:.1f} | {summary['worst_band']:.1f} | {nominal['code']} | {nominal['irr_30m_db']:.2f} | "
                     f"{nominal['irr_band_db']:.2f} | {nominal['gain_30m_db']:.2f} | {nominal['flatness_db']:.2f} |")

    # RESISTOR AREA
    shown = []
    for name in [order_name(order) for order in NAMED_ORDERS] + [RECOMMENDED[0]] + [key[0] for key in ranked[:3]]:
        if name not in shown:
            shown.append(name)
    lines += ["", "## Resistor area of the first network", "",
              "The orders named for the study, the recommended one and the three best of the table above. The die without "
              "mismatch does not change with the area factor.", "",
              "| order (MHz) | area factor | mean at 30 MHz (dB) | 1st percentile at 30 MHz (dB) | worst at 30 MHz (dB) | "
              "1st percentile of band (dB) | worst band (dB) |", "|---|---|---|---|---|---|---|"]
    lines += [order_row(records[name, factor], summaries[name, factor]) for name in shown for factor in AREA_FACTORS]

    # CORNERS
    def lowest_gain(name):
        return min(table[name, 1]["nominal"]["gain_30m_db"] for table in [records, *corners.values()])

    if corners:
        lines += ["", "## Gain of the die without mismatch at the corners", "",
                  "Wanted gain at 30 MHz and flatness over the band, each die trimmed by the tester procedure at the corner's "
                  "process, 27 C and 1.2 V with the code held at the corner, as in the model bench. The design target for the "
                  f"gain is {GAIN_FLOOR_DB} to 4.5 dB at every corner.", "",
                  "| order (MHz) | " + " | ".join(f"{corner}, gain / flatness (dB)" for corner in CORNERS) + " |",
                  "|---|" + "---|" * len(CORNERS)]
        for name in shown:
            cells = [(table[name, 1]["nominal"]["gain_30m_db"], table[name, 1]["nominal"]["flatness_db"])
                     for table in [records, *(corners[corner] for corner in CORNERS[1:])]]
            lines.append(f"| {name} | " + " | ".join(f"{gain:.2f} / {flatness:.2f}" for gain, flatness in cells) + " |")

    # AGAINST THE IDEAL CASCADE
    first34 = [key for key in records if key[0].startswith("34-")]

    def span(values, form):
        low, high = format(min(values), form), format(max(values), form)
        return low if low == high else f"{low} to {high}"

    def spread(keys, figure):
        return span([summaries[key][figure] for key in keys], ".1f")

    def area_gain(keys):
        return span([summaries[name, 4]["p1_30m"] - summaries[name, 1]["p1_30m"] for name, _ in keys], "+.1f")

    today_keys = [(order_name(TODAY), 1)]
    first34_x1 = [key for key in first34 if key[1] == 1]
    lines += ["", "## Against the ideal-cascade estimates", "",
              "The architecture (section Budgets) estimated the margin on 400 dies of an ideal cascade. The model's figures "
              "below are first percentiles, and a range covers every order with the 34 MHz network first.", "",
              "| figure | ideal cascade (dB) | model (dB) |", "|---|---|---|",
              f"| 1st percentile at 30 MHz, today's order | {ESTIMATES['today_30m']} | {spread(today_keys, 'p1_30m')} |",
              f"| 1st percentile of band, today's order | {ESTIMATES['today_band']} | {spread(today_keys, 'p1_band')} |",
              f"| 1st percentile at 30 MHz, 34 MHz network first | {ESTIMATES['first34_30m']} | {spread(first34_x1, 'p1_30m')} |",
              f"| 1st percentile of band, 34 MHz network first | {ESTIMATES['first34_band']} | {spread(first34_x1, 'p1_band')} |",
              f"| four times the area, change at 30 MHz, today's order | +{ESTIMATES['area4_30m']} | {area_gain(today_keys)} |",
              f"| four times the area, change at 30 MHz, 34 MHz network first | +{ESTIMATES['area4_30m']} | {area_gain(first34_x1)} |"]

    # RECOMMENDATION
    chosen, base = records[RECOMMENDED], records[order_name(TODAY), 1]
    best34 = (next(key[0] for key in ranked if key[0].startswith("34-")), RECOMMENDED[1])
    rival = records[best34]
    corner_words = " at any corner" if corners else " at tt"

    def gain_words(name):
        gain = lowest_gain(name)
        if gain < GAIN_FLOOR_DB:
            return f"{gain:.2f} dB, below the design target"
        return f"{gain:.2f} dB, {'on the floor of' if gain < GAIN_FLOOR_DB + 0.1 else 'within'} the design target"

    lines += ["", "## Recommendation", "",
              f"- Order {RECOMMENDED[0]} with {RECOMMENDED[1]} times the resistor area in its first network. Against today's order "
              f"and area, the first percentile rises from {summaries[order_name(TODAY), 1]['p1_30m']:.1f} to "
              f"{summaries[RECOMMENDED]['p1_30m']:.1f} dB at 30 MHz and from {summaries[order_name(TODAY), 1]['p1_band']:.1f} to "
              f"{summaries[RECOMMENDED]['p1_band']:.1f} dB over the band. At tt the die without mismatch keeps "
              f"{chosen['nominal']['gain_30m_db']:.2f} dB of wanted gain at 30 MHz (today {base['nominal']['gain_30m_db']:.2f} dB) "
              f"and {chosen['nominal']['irr_band_db']:.1f} dB of band rejection (today {base['nominal']['irr_band_db']:.1f} dB), "
              f"and its flatness is {chosen['nominal']['flatness_db']:.2f} dB (today {base['nominal']['flatness_db']:.2f} dB). "
              f"Its lowest gain{corner_words} is {gain_words(RECOMMENDED[0])}.",
              "- The network in stage position 1 sets most of the margin, and the order of the other three moves the first "
              "percentiles by a few tenths of a dB. The wanted gain depends almost only on the network in position 1. It is "
              "highest with the 16 MHz network there, whose low input impedance is then driven by the 800 ohm mixer and not "
              "by a pair's 2.4 kohm load.",
              f"- With the 34 MHz network first ({best34[0]} at area factor {best34[1]}) the first percentile is "
              f"{summaries[best34]['p1_30m'] - summaries[RECOMMENDED]['p1_30m']:+.1f} dB at 30 MHz and "
              f"{summaries[best34]['p1_band'] - summaries[RECOMMENDED]['p1_band']:+.1f} dB over the band against the recommended "
              f"order. But at tt the die without mismatch has {rival['nominal']['gain_30m_db']:.2f} dB of wanted gain at 30 MHz "
              f"and {rival['nominal']['irr_band_db']:.1f} dB of band rejection, and its lowest gain{corner_words} is "
              f"{gain_words(best34[0])}. It is the better choice only if the passband rework returns that gain.",
              f"- In today's order four times the area adds only {area_gain(today_keys)} dB at 30 MHz, so there pair 1's "
              "mismatch sets the converted image, not network 1's resistors. Behind a higher first notch pair 1 converts "
              "less, and the first network's resistors become a larger share.", "",
              "## Not covered", "",
              "- The mismatched dies are at tt only, and the other corners hold the die without mismatch. The crossings, "
              "noise and IM3 were not run on a reordered macro." if corners else
              "- Every figure is at tt. The other corners, the crossings, noise and IM3 were not run on a reordered macro.",
              "- The area factor changes only the resistors' sigma. The larger resistors' own capacitance is not in the model.",
              "- The transistors' 30 mismatch samples need the reordered array drawn and extracted, and were not run."]
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m patpoly.dies")
    parser.add_argument("step", choices=[*sorted(BENCHES), "yield", "notch_order"])
    arguments = parser.parse_args(argv)
    if arguments.step in BENCHES:
        return BENCHES[arguments.step]()
    return run_order() if arguments.step == "notch_order" else run_yield()


if __name__ == "__main__":
    sys.exit(main())
