import argparse
import json
import math
import sys
from functools import partial
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D

from .bands import FIRST, SECOND
from .benches import UNTRIMMED
from .runlogs import FigureError, Run

CORNERS = ("tt", "slow_cold", "fast_hot", "slow_hot")
COLORS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red", "slow_hot": "tab:orange"}
MARKERS = {"tt": "o", "slow_cold": "s", "fast_hot": "^", "slow_hot": "v"}  # fast_hot and slow_hot share the bcs RC
IRR_BENCHES = {FIRST: "irr", SECOND: "irr_band2"}  # as signoff/patpoly.toml names them
SPECTRUM_MHZ = range(4, 65, 4)
TWO_TONE_CORNERS = ("tt", "slow_cold")
CODES = range(8)

# LIMITS
IRR_MIN_DB = 40
MISMATCH_MIN_DB = 34
GAIN_MIN_DB, GAIN_MAX_DB = 0, 6

SIZE = (6.4, 4.0)  # inches, at DPI
DPI = 100
LIMIT_STYLE = {"color": "0.35", "linestyle": ":", "linewidth": 1.2}


# MODEL DIES

def read_dies(path, corner, name, band=FIRST):
    path = Path(path)
    where = f"bands.{band.number}.corners.{corner}.{name}"
    if not path.is_file():
        raise FigureError(f"{path}: no such file, and the mismatch plot needs the model's dies from it")
    try:
        data = json.loads(path.read_text())
        values = data["bands"][str(band.number)]["corners"][corner][name]
    except json.JSONDecodeError as error:
        raise FigureError(f"{path}: not JSON ({error})") from None
    except (KeyError, TypeError):
        raise FigureError(f"{path}: no {where}") from None
    if not isinstance(values, list) or not values:
        raise FigureError(f"{path}: {where} is not a list of numbers")
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in values):
        raise FigureError(f"{path}: {where} holds a value that is not a finite number")
    return np.array(values, dtype=float)


def band_mhz(band):
    """The band's whole megahertz, where the irr benches print their curves."""
    return range(round(band.low_hz / 1e6), round(band.high_hz / 1e6) + 1)


def band_title(title, band):
    return f"{title}, {band.low_hz / 1e6:.0f} to {band.high_hz / 1e6:.0f} MHz"


# FIGURES

def new_figure(title, label):
    figure = Figure(figsize=SIZE, dpi=DPI, layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    axes.set_title(title, loc="left", fontsize=10)
    axes.set_title(label, loc="right", fontsize=8, color="0.35")
    axes.grid(True, color="0.9", linewidth=0.6)
    return figure, axes


def save(figure, path):
    figure.savefig(path, dpi=DPI)


def rejection(run, corners, label, path, band=FIRST):
    bench, points = IRR_BENCHES[band], band_mhz(band)
    curves = {corner: (int(run.figure(bench, corner, "code")),
                       run.curve(bench, corner, "irr_{}m_db", points),
                       run.curve(bench, corner, "irr_{}m_untrimmed_db", points)) for corner in corners}
    figure, axes = new_figure(band_title("Image rejection", band), label)
    for corner, (code, trimmed, untrimmed) in curves.items():
        axes.plot(points, trimmed, color=COLORS[corner], label=f"{corner}, code {code}")
        axes.plot(points, untrimmed, color=COLORS[corner], linestyle="--")
    axes.axhline(IRR_MIN_DB, **LIMIT_STYLE)
    handles = axes.get_legend_handles_labels()[0]
    handles += [Line2D([], [], color="0.5", linestyle="--", label=f"untrimmed, code {UNTRIMMED}"),
                Line2D([], [], **LIMIT_STYLE, label=f"limit, {IRR_MIN_DB} dB")]
    finish_band(figure, axes, handles, "image rejection (dB)", path, points, loc="best", ncols=2)


def finish_band(figure, axes, handles, ylabel, path, points, **legend):
    axes.legend(handles=handles, fontsize=7, **legend)
    axes.set_xlabel("wanted frequency (MHz)")
    axes.set_ylabel(ylabel)
    axes.set_xlim(points[0], points[-1])
    axes.set_xticks(points[::2] if len(points) < 30 else points[::4])
    save(figure, path)


def gain(run, corners, label, path, band=FIRST):
    bench, points = IRR_BENCHES[band], band_mhz(band)
    curves = {corner: (int(run.figure(bench, corner, "code")), run.curve(bench, corner, "gain_{}m_db", points))
              for corner in corners}
    figure, axes = new_figure(band_title("Wanted gain after trim", band), label)
    for corner, (code, values) in curves.items():
        axes.plot(points, values, color=COLORS[corner], label=f"{corner}, code {code}")
    handles = axes.get_legend_handles_labels()[0]
    # the limit rows hold the first band's gain at 30 MHz, and the second band has none yet
    if band == FIRST:
        for limit in (GAIN_MIN_DB, GAIN_MAX_DB):
            axes.axhline(limit, **LIMIT_STYLE)
        handles.append(Line2D([], [], **LIMIT_STYLE, label=f"limits at 30 MHz, {GAIN_MIN_DB} and {GAIN_MAX_DB} dB"))
    finish_band(figure, axes, handles, "gain, pins to outputs (dB)", path, points, loc="upper right")


def mismatch(run, dies_path, label, path):
    samples = np.array([run.figure("irr", folder, "irr_30m_db") for folder in run.samples("irr", "tt")])
    dies = read_dies(dies_path, "tt", "irr_30m_trimmed_db", FIRST)
    figure, axes = new_figure("Rejection at 30 MHz with mismatch, tt", label)
    edges = np.histogram_bin_edges(np.concatenate([samples, dies, [MISMATCH_MIN_DB]]), bins=30)
    axes.hist(dies, bins=edges, weights=np.full(len(dies), 1 / len(dies)), color="tab:blue", alpha=0.45,
              label=f"model, {len(dies)} dies")
    axes.hist(samples, bins=edges, weights=np.full(len(samples), 1 / len(samples)), histtype="step",
              color="black", linewidth=1.4, label=f"transistors, {len(samples)} samples")
    axes.axvline(MISMATCH_MIN_DB, **LIMIT_STYLE, label=f"limit, {MISMATCH_MIN_DB} dB")
    axes.legend(fontsize=7, loc="upper left")
    axes.set_xlabel("image rejection at 30 MHz (dB)")
    axes.set_ylabel("fraction of its own count")
    save(figure, path)


def two_tone(run, corners, label, path):
    shown = [corner for corner in TWO_TONE_CORNERS if corner in corners]
    if not shown:
        raise FigureError(f"the two-tone plot needs {' or '.join(TWO_TONE_CORNERS)} among the corners")
    spectra = {corner: (int(run.figure("im3", corner, "code")), run.figure("im3", corner, "im3_dbc"),
                        run.curve("im3", corner, "spectrum_{}m_dbv", SPECTRUM_MHZ)) for corner in shown}
    baseline = 20 * math.floor(min(min(values) for _, _, values in spectra.values()) / 20 - 0.5)
    figure, axes = new_figure("Two-tone output spectrum, I output", label)

    # offset the corners sideways so that their stems stay apart
    width = 0.5
    for index, (corner, (code, im3, values)) in enumerate(spectra.items()):
        offset = (index - (len(shown) - 1) / 2) * width
        stems = axes.stem(np.array(SPECTRUM_MHZ) + offset, values, bottom=baseline,
                          label=f"{corner}, code {code}, IM3 {im3:.1f} dBc")
        stems.markerline.set(color=COLORS[corner], markersize=4)
        stems.stemlines.set(color=COLORS[corner], linewidth=1.2)
        stems.baseline.set_visible(False)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_xticks(list(SPECTRUM_MHZ))
    axes.set_xlabel("frequency (MHz), tones at 28 and 32 MHz")
    axes.set_ylabel("amplitude (dBV peak)")
    axes.set_ylim(bottom=baseline)
    save(figure, path)


def codes(run, corners, label, path):
    rows = {}
    for corner in corners:
        chosen = int(run.figure("trim", corner, "code"))
        if chosen not in CODES:
            raise FigureError(f"{run.log('trim', corner).path}: code {chosen} is not a trim code")
        rows[corner] = chosen, run.curve("trim", corner, "irr_min_code{}_db", CODES)
    figure, axes = new_figure("Band rejection of each trim code", label)
    for corner, (chosen, band) in rows.items():
        axes.plot(CODES, band, color=COLORS[corner], marker=MARKERS[corner], markersize=4, label=corner)
        axes.plot(chosen, band[chosen], linestyle="none", marker="o", markersize=10, markerfacecolor="none",
                  markeredgecolor=COLORS[corner], markeredgewidth=1.4)
    axes.axhline(IRR_MIN_DB, **LIMIT_STYLE)
    handles = axes.get_legend_handles_labels()[0]
    handles += [Line2D([], [], linestyle="none", marker="o", markersize=8, markerfacecolor="none",
                       markeredgecolor="0.3", label="chosen by trim"),
                Line2D([], [], **LIMIT_STYLE, label=f"limit, {IRR_MIN_DB} dB")]
    axes.legend(handles=handles, fontsize=7, loc="best", ncols=2)
    axes.set_xticks(list(CODES))
    axes.set_xlabel("trim code")
    axes.set_ylabel("image rejection, 20 to 40 MHz minimum (dB)")
    save(figure, path)


PLOTS = ("rejection", "gain", "rejection_band2", "gain_band2", "mismatch", "two_tone", "codes")
CORNER_PLOTS = {"rejection": rejection, "gain": gain, "rejection_band2": partial(rejection, band=SECOND),
                "gain_band2": partial(gain, band=SECOND), "two_tone": two_tone, "codes": codes}


def make(name, run, corners, dies_path, label, out):
    path = Path(out) / f"{name}.png"
    if name == "mismatch":
        mismatch(run, dies_path, label, path)
    else:
        CORNER_PLOTS[name](run, corners, label, path)
    return path


def names(text, allowed, what):
    chosen = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in chosen if name not in allowed]
    if unknown or not chosen:
        raise SystemExit(f"unknown or no {what}: {text!r}, choose from {', '.join(allowed)}")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m patpoly.plots")
    parser.add_argument("--run", required=True, help="signoff run folder, the one holding spec/")
    parser.add_argument("--label", required=True, help="run name printed on every plot")
    parser.add_argument("--yield", dest="dies", default="runs/yield.json", help="the model's dies")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--plots", default=",".join(PLOTS), help="names with commas between them, default all")
    parser.add_argument("--corners", default=",".join(CORNERS), help="names with commas between them, default all")
    args = parser.parse_args(argv)
    plots = names(args.plots, PLOTS, "plots")
    corners = names(args.corners, CORNERS, "corners")

    try:
        run = Run(args.run)
    except FigureError as error:
        raise SystemExit(f"plots: {error}") from None
    Path(args.out).mkdir(parents=True, exist_ok=True)

    # make every plot that can be made, then fail if any could not
    failures = []
    for name in plots:
        try:
            print(f"wrote {make(name, run, corners, args.dies, args.label, args.out)}")
        except FigureError as error:
            failures.append(f"{name}.png not written: {error}")
    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
