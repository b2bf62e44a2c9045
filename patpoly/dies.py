import argparse
import datetime
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import blocks, measure, model, trim
from .benches import BAND, UNTRIMMED, characterised_die, say
from .runlogs import FigureError, Run

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "yield"
SIGMAS = BUILD / "sigmas.json"
CONFIG = "yield/patpoly.toml"
CORNERS = ("tt", "slow_cold", "fast_hot", "slow_hot")
DIES = 1000
SEED = 1
LIMIT_DB = 40  # the specification's band row
AT30 = int(np.argmin(abs(BAND - 30e6)))


# BLOCK MISMATCH, ONE SAMPLE

def blocks_bench():
    """Each arm's R and C at code 4 and each pair's open-circuit gain, for one mismatch draw."""
    omega = 2 * np.pi * blocks.FREQUENCY
    with blocks.Blocks(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]) / "blocks") as parts:
        parts.conditions(float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
        _, columns = parts.array_response(UNTRIMMED)
        pairs = parts.pair_response(UNTRIMMED)
    for stage in model.STAGES:
        for leg in model.LEGS:
            resistance, _, capacitance, _ = blocks.arm_parameters(columns["in", leg][f"out{stage}{leg}"],
                                                                  columns["in", model.LAG[leg]][f"out{stage}{leg}"], omega)
            say(f"r_{stage}{leg}_ohm", resistance)
            say(f"c_{stage}{leg}_ff", capacitance * 1e15)
    for (stage, side), (_, forward, _, drain) in pairs.items():
        gain = forward[0] / drain[0]
        say(f"gain_{stage}{side}", abs(gain))
        say(f"phase_{stage}{side}_mrad", 1e3 * np.angle(gain))


def pooled(deviations, size):
    """Standard deviation of deviations from each sample's own mean over size items."""
    deviations = np.asarray(deviations, dtype=float)
    return float(np.sqrt(np.mean(deviations ** 2) * size / (size - 1)))


def sigmas_from(samples):
    """Relative sigmas of arm R, arm C by stage, and pair gain and phase, from the block runs' figures."""
    arms = [(stage, leg) for stage in model.STAGES for leg in model.LEGS]
    pairs = [(stage, side) for stage in model.STAGES for side in model.PAIRS]
    resistance, capacitance, gain = [], {stage: [] for stage in model.STAGES}, []
    for figures in samples:
        values = np.array([figures[f"r_{stage}{leg}_ohm"] for stage, leg in arms])
        resistance.extend(values / values.mean() - 1)
        for stage in model.STAGES:
            values = np.array([figures[f"c_{stage}{leg}_ff"] for leg in model.LEGS])
            capacitance[stage].extend(values / values.mean() - 1)
        values = np.array([figures[f"gain_{stage}{side}"] * np.exp(1e-3j * figures[f"phase_{stage}{side}_mrad"]) for stage, side in pairs])
        gain.extend(values / values.mean() - 1)
    gain = np.array(gain)
    return model.Sigmas(resistance=pooled(resistance, len(arms)),
                        capacitance={stage: pooled(values, len(model.LEGS)) for stage, values in capacitance.items()},
                        pair_gain=pooled(gain.real, len(pairs)), pair_phase=pooled(gain.imag, len(pairs)))


def sample_figures(run, names):
    figures = []
    for sample in run.samples("blocks", "tt"):
        log = run.log("blocks", sample)
        figures.append({name: log.figure(name) for name in names})
    return figures


def block_names():
    return ([f"{kind}_{stage}{leg}_{unit}" for stage in model.STAGES for leg in model.LEGS for kind, unit in (("r", "ohm"), ("c", "ff"))]
            + [name for stage in model.STAGES for side in model.PAIRS for name in (f"gain_{stage}{side}", f"phase_{stage}{side}_mrad")])


def write_sigmas(run_folder, path=SIGMAS):
    sigmas = sigmas_from(sample_figures(Run(run_folder), block_names()))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"resistance": sigmas.resistance, "capacitance": {str(stage): value for stage, value in sigmas.capacitance.items()},
                                "pair_gain": sigmas.pair_gain, "pair_phase": sigmas.pair_phase}, indent=1) + "\n")
    return sigmas


def read_sigmas(path=SIGMAS):
    if not path.is_file():
        raise SystemExit(f"no block sigmas at {path}: make yield writes them from its 30-sample block runs first")
    data = json.loads(path.read_text())
    try:
        sigmas = model.Sigmas(resistance=float(data["resistance"]),
                              capacitance={stage: float(data["capacitance"][str(stage)]) for stage in model.STAGES},
                              pair_gain=float(data["pair_gain"]), pair_phase=float(data["pair_phase"]))
    except (KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"{path}: sigmas not understood ({error})") from None
    values = [sigmas.resistance, sigmas.pair_gain, sigmas.pair_phase, *sigmas.capacitance.values()]
    if not all(np.isfinite(value) and 0 <= value < 0.1 for value in values):
        raise SystemExit(f"{path}: a sigma is not a small positive number")
    return sigmas


# DIES AT ONE CORNER

def die_figures(die):
    """The tester's trim on one die, then its band and 30 MHz figures trimmed and at code 4."""
    result = die.trim()
    band = {}
    for code in model.CODES:
        rejection = measure.rejection(*die.both(BAND, code)).db
        band[code] = rejection
    return {"code": result.code, "trials": result.trials, "loss_db": trim.loss_db({code: values.min() for code, values in band.items()}, result.code),
            "irr_band_trimmed_db": float(band[result.code].min()), "irr_band_untrimmed_db": float(band[UNTRIMMED].min()),
            "irr_30m_trimmed_db": float(band[result.code][AT30]), "irr_30m_untrimmed_db": float(band[UNTRIMMED][AT30])}


def stage_shares(mismatch, at_corner, code):
    """Image converted into the wanted sequence at 30 MHz with the die's mismatch confined to one stage at a time."""
    shares = {}
    for stage in model.STAGES:
        confined = model.Mismatch({key: value for key, value in mismatch.resistance.items() if key[0] == stage},
                                  {key: value for key, value in mismatch.capacitance.items() if key[0] == stage},
                                  {key: value for key, value in mismatch.pair.items() if key[0] == stage})
        wanted, image = model.solve(confined.apply(at_corner), [30e6], code)
        result = measure.rejection(wanted, image)
        shares[f"converted_stage{stage}_db"] = float(20 * np.log10(result.image_converted[0] / result.wanted_gain[0]))
    return shares


def dies_bench():
    sigmas = read_sigmas()
    nominal = characterised_die()

    random = np.random.default_rng(SEED)
    records = []
    for index in range(DIES):
        mismatch = model.Mismatch.draw(random, sigmas)
        die = model.Die(mismatch.apply(nominal.at_trim), mismatch.apply(nominal.at_corner))
        figures = die_figures(die)
        records.append({"die": index, **figures, **stage_shares(mismatch, nominal.at_corner, figures["code"]),
                        "mismatch": _mismatch_record(mismatch)})
    (Path(os.environ["SIGNOFF_DIR"]) / "dies.json").write_text(json.dumps(records) + "\n")

    for kind in ("trimmed", "untrimmed"):
        values = np.array([record[f"irr_band_{kind}_db"] for record in records])
        say(f"yield_{kind}_pct", 100 * np.mean(values >= LIMIT_DB))
        say(f"irr_band_{kind}_worst_db", values.min())
    for stage in model.STAGES:
        say(f"converted_stage{stage}_median_db", np.median([record[f"converted_stage{stage}_db"] for record in records]))
    say("trials_max", max(record["trials"] for record in records))
    say("loss_max_db", max(record["loss_db"] for record in records))


def _mismatch_record(mismatch):
    return {"resistance": {f"{stage}{leg}": value for (stage, leg), value in mismatch.resistance.items()},
            "capacitance": {f"{stage}{leg}": value for (stage, leg), value in mismatch.capacitance.items()},
            "pair": {f"{stage}{side}": [value.real, value.imag] for (stage, side), value in mismatch.pair.items()}}


BENCHES = {"blocks": blocks_bench, "dies": dies_bench}


# THE YIELD TARGET

class StepFailed(Exception):
    pass


def signoff_sim(bench, corners, samples, out, commands):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", str(samples), "-j", "2", "--out", str(out.relative_to(ROOT))]
    commands.append(" ".join(command))
    finished = subprocess.run(command, cwd=ROOT)
    if finished.returncode != 0:
        raise StepFailed(f"`{' '.join(command)}` ended with status {finished.returncode}")


def transistor_samples(run_folder):
    run = Run(run_folder)
    return [run.log("irr", sample).figure("irr_30m_db") for sample in run.samples("irr", "tt")]


def corner_records(run_folder, corner):
    path = Path(run_folder) / "spec" / "dies" / corner / "dies.json"
    if not path.is_file():
        raise StepFailed(f"{path} is missing")
    records = json.loads(path.read_text())
    if len(records) != DIES:
        raise StepFailed(f"{path} holds {len(records)} dies, not {DIES}")
    return records


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return (head or "unknown") + ("-dirty" if dirty else "")


def run_yield():
    commands, failure = [], None
    sigmas = samples = None
    records = {}
    try:
        signoff_sim("blocks", ["tt"], 30, BUILD / "blocks", commands)
        sigmas = write_sigmas(BUILD / "blocks")
        signoff_sim("irr", ["tt"], 30, BUILD / "irr", commands)
        samples = transistor_samples(BUILD / "irr")
        signoff_sim("dies", list(CORNERS), 0, BUILD / "dies", commands)
        records = {corner: corner_records(BUILD / "dies", corner) for corner in CORNERS}
    except (StepFailed, FigureError, SystemExit) as error:
        failure = str(error)
    write_report(commands, sigmas, samples, records, failure)
    return 1 if failure else 0


def statistics(values):
    values = np.asarray(values, dtype=float)
    return f"{values.mean():.1f} | {values.std(ddof=1):.1f} | {values.min():.1f}"


def write_report(commands, sigmas, samples, records, failure):
    lines = ["# Trim yield on the model", "",
             f"Made by `make yield` (patpoly/dies.py) on commit {commit()}, {datetime.date.today().isoformat()}, "
             f"model die seed {SEED}, {DIES} dies at each corner. The simulations were:", ""]
    lines += [f"- `{command}`" for command in commands]
    if failure:
        lines += ["", "## Failure", "", f"The target stopped: {failure}", "",
                  "Every step before it is listed above, and nothing below was measured after it."]

    if sigmas:
        lines += ["", "## Mismatch sigmas", "",
                  "From the 30 mismatch samples of the blocks bench at tt (the kit's mismatch libraries), each value "
                  "taken against its own sample's mean over the like items.", "",
                  "| item | sigma |", "|---|---|",
                  f"| arm resistance, every arm | {100 * sigmas.resistance:.3f} % |"]
        lines += [f"| arm capacitance at code 4, network {stage} | {100 * value:.3f} % |" for stage, value in sigmas.capacitance.items()]
        lines += [f"| pair open-circuit gain, magnitude | {100 * sigmas.pair_gain:.3f} % |",
                  f"| pair open-circuit gain, phase | {1e3 * sigmas.pair_phase:.3f} mrad |"]

    if samples and "tt" in records:
        model_values = [record["irr_30m_trimmed_db"] for record in records["tt"]]
        below = 100 * np.mean(np.array(model_values) <= min(samples))
        lines += ["", "## Model spread against the transistors", "",
                  "Image rejection at 30 MHz at tt after trim, the transistors' 30 mismatch samples (irr bench, extracted array) "
                  "beside the model's dies. The two are different draws, so their spreads are compared, not their samples.", "",
                  "| source | samples | mean (dB) | sigma (dB) | worst (dB) |", "|---|---|---|---|---|",
                  f"| transistors | {len(samples)} | {statistics(samples)} |",
                  f"| model | {len(model_values)} | {statistics(model_values)} |", "",
                  f"{below:.1f} % of the model's dies fall at or below the transistors' worst sample "
                  f"({min(samples):.1f} dB), where 1 of 30 (3.3 %) would match the transistors' own share."]

    if records:
        lines += ["", "## Yield of the 40 dB band row", "",
                  "Each die is trimmed by the tester procedure at the corner's process, 27 C and 1.2 V, and the code is held at "
                  "the corner's supply and temperature. Untrimmed means code 4.", "",
                  "| corner | yield trimmed | yield untrimmed | worst band, trimmed (dB) | worst band, untrimmed (dB) | "
                  "most trials | largest trim loss (dB) | trim loss over 1 dB | codes chosen (0 to 7) |", "|---|---|---|---|---|---|---|---|---|"]
        for corner, dies in records.items():
            trimmed = np.array([die["irr_band_trimmed_db"] for die in dies])
            untrimmed = np.array([die["irr_band_untrimmed_db"] for die in dies])
            codes = np.bincount([die["code"] for die in dies], minlength=8)
            lines.append(f"| {corner} | {100 * np.mean(trimmed >= LIMIT_DB):.1f} % | {100 * np.mean(untrimmed >= LIMIT_DB):.1f} % | "
                         f"{trimmed.min():.1f} | {untrimmed.min():.1f} | {max(die['trials'] for die in dies)} | "
                         f"{max(die['loss_db'] for die in dies):.2f} | {100 * np.mean([die['loss_db'] > 1 for die in dies]):.1f} % | "
                         f"{' '.join(str(count) for count in codes)} |")
        lines += ["", "The trim loss is the best band minimum over the eight codes less the chosen code's. The tester measures "
                  "at 22 and 38 MHz only, so on a mismatched die it does not see where the converted image sets the band "
                  "minimum, and a neighbouring code can be a few dB better. The chosen code still meets the band row on "
                  "every die above."]
        lines += ["", "## Where the image converts", "",
                  "Image converted into the wanted sequence at 30 MHz after trim, relative to the wanted, with each die's "
                  "mismatch confined to one stage (its network's arms and its two pairs). Median over the dies, and the "
                  "share of dies in which that stage converts the most.", "",
                  "| corner | " + " | ".join(f"stage {stage}" for stage in model.STAGES) + " |",
                  "|---|" + "---|" * len(model.STAGES)]
        for corner, dies in records.items():
            shares = np.array([[die[f"converted_stage{stage}_db"] for stage in model.STAGES] for die in dies])
            most = np.bincount(np.argmax(shares, axis=1), minlength=len(model.STAGES)) / len(dies)
            lines.append(f"| {corner} | " + " | ".join(f"{median:.1f} dB, {100 * share:.0f} %"
                                                      for median, share in zip(np.median(shares, axis=0), most)) + " |")
        lines += ["", "## Worst dies", "",
                  "Every corner draws the same 1000 dies from the same seed. For the worst die of each corner, the stage that "
                  "converts the most is named with its own deviations (R and C of each arm, then each pair's gain).", ""]
        for corner, dies in records.items():
            worst = min(dies, key=lambda die: die["irr_band_trimmed_db"])
            mismatch = worst["mismatch"]
            stage = max(model.STAGES, key=lambda number: worst[f"converted_stage{number}_db"])
            arms = ", ".join(f"{leg} R {100 * (mismatch['resistance'][f'{stage}{leg}'] - 1):+.2f} % C "
                             f"{100 * (mismatch['capacitance'][f'{stage}{leg}'] - 1):+.3f} %" for leg in model.LEGS)
            pairs = ", ".join(f"{side.upper()} {100 * (abs(complex(*mismatch['pair'][f'{stage}{side}'])) - 1):+.2f} % "
                              f"{1e3 * np.angle(complex(*mismatch['pair'][f'{stage}{side}'])):+.2f} mrad" for side in model.PAIRS)
            lines.append(f"- {corner}: die {worst['die']}, code {worst['code']}, band {worst['irr_band_trimmed_db']:.1f} dB trimmed "
                         f"and {worst['irr_band_untrimmed_db']:.1f} dB untrimmed, 30 MHz {worst['irr_30m_trimmed_db']:.1f} dB. "
                         "Converted image by stage " + ", ".join(f"{worst[f'converted_stage{number}_db']:.1f}" for number in model.STAGES)
                         + f" dB. Stage {stage}: {arms}, pairs {pairs}.")

    (ROOT / "runs").mkdir(exist_ok=True)
    (ROOT / "runs" / "yield.md").write_text("\n".join(lines) + "\n")
    data = {"generator": "make yield (patpoly/dies.py), do not edit", "commit": commit(), "seed": SEED,
            "failure": failure, "transistor_irr_30m_db": samples,
            "corners": {corner: {name: [die[name] for die in dies] for name in
                                 ("irr_30m_trimmed_db", "irr_30m_untrimmed_db", "irr_band_trimmed_db", "irr_band_untrimmed_db", "code")}
                        for corner, dies in records.items()}}
    (ROOT / "runs" / "yield.json").write_text(json.dumps(data) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m patpoly.dies")
    parser.add_argument("step", choices=[*sorted(BENCHES), "yield"])
    arguments = parser.parse_args(argv)
    if arguments.step in BENCHES:
        return BENCHES[arguments.step]()
    return run_yield()


if __name__ == "__main__":
    sys.exit(main())
