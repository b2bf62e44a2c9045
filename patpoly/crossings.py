import argparse
import concurrent.futures
import csv
import datetime
import itertools
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .bands import SECOND

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/patpoly.toml"
BUILD = Path("build/crossings")
RECORD = Path("runs/crossings")
CORES = 2  # simulations at once, unless --cores says otherwise

# BENCHES AND THEIR COLUMNS
# Each column is a row of CONFIG, judged by signoff, and optionally a second row holding its design target.


@dataclass(frozen=True)
class Column:
    heading: str
    row: str
    target: str = ""


BENCHES = {
    "irr": (Column("irr band (dB)", "irr_band"),
            Column("irr band untrimmed (dB)", "irr_band_untrimmed"),
            Column("irr 30 MHz (dB)", "irr_30m"),
            Column("irr 30 MHz untrimmed (dB)", "irr_30m_untrimmed"),
            Column("gain (dB)", "gain", target="gain_target"),
            Column("gain untrimmed (dB)", "gain_untrimmed"),
            Column("flatness (dB)", "flatness", target="flatness_target"),
            Column("flatness untrimmed (dB)", "flatness_untrimmed")),
    "irr_band2": (Column("band 2 irr band (dB)", "irr_band2"),
                  Column("band 2 irr band untrimmed (dB)", "irr_band2_untrimmed"),
                  Column("band 2 irr 60 MHz (dB)", "band2_irr_60m"),
                  Column("band 2 irr 60 MHz untrimmed (dB)", "irr_60m_untrimmed"),
                  Column("band 2 gain (dB)", "gain_band2", target="band2_gain_target"),
                  Column("band 2 gain untrimmed (dB)", "band2_gain_untrimmed"),
                  Column("band 2 flatness (dB)", "flatness_band2", target="flatness_band2_target"),
                  Column("band 2 flatness untrimmed (dB)", "flatness_band2_untrimmed")),
    "im3": (Column("im3 (dBc)", "im3"),),
    "im3_band2": (Column("band 2 im3 (dBc)", "im3_band2"),),
    "headroom": (Column("headroom (mV)", "headroom"),),
    "commonmode": (Column("vcm error (mV)", "vcm_tracking"),),
    "bias": (Column("core R_B drop (mV)", "bias_core"),
             Column("tail (uA)", "bias_tail"),
             Column("bias vcm error (mV)", "bias_vcm_tracking"),
             Column("core overshoot (%)", "bias_settling"),
             Column("core over supply (%)", "bias_core_supply"),
             Column("tail over supply (%)", "bias_tail_supply"),
             Column("tail overshoot (%)", "tail_loop_settling"),
             Column("tail start-up (us)", "tail_loop_startup")),
    "startup": (Column("start-up time (us)", "startup_time"),
                Column("start-up current (mA)", "startup_current")),
}

# Benches left out at the common-mode crossings, and why
NO_OFFSET = {
    "headroom": "the headroom deck sweeps cm_offset itself over 0 and +-50 mV, so a swept offset never reaches it",
    "commonmode": "the common-mode deck sweeps cm_offset itself over 0 and +-50 mV, so a swept offset never reaches it",
    "bias": "the bias deck has no mixer, and signoff refuses an offset that a deck never uses",
}

# Benches run on the schematic, and why
SCHEMATIC = {
    "headroom": "Vds - Vdsat is a device quantity, and signoff renumbers extracted devices",
}

# CROSSINGS

PROCESSES = ("tt", "ss", "ff")
PASSIVES = ("bcs", "wcs")
TEMPS = (-40, 85)
SUPPLIES = (1.08, 1.32)
CM_OFFSETS = (0.05, -0.05)


@dataclass(frozen=True)
class Crossing:
    name: str
    corner: str
    process: str
    passives: str
    temp: float
    vdd: float
    cm_offset: float = 0.0

    def benches(self, chosen):
        return [bench for bench in chosen if not (self.cm_offset and bench in NO_OFFSET)]

    def at(self):
        """The --at arguments, and the place signoff names in its output."""
        if self.cm_offset:
            return [f"cm_offset={self.cm_offset:g}"], f"{self.corner} cm_offset={self.cm_offset:g}"
        return [f"temp={self.temp:g}", f"vdd={self.vdd:g}"], f"{self.corner} temp={self.temp:.1f} vdd={self.vdd:g}"


def all_crossings():
    crossings = []
    for process, passives, temp, vdd in itertools.product(PROCESSES, PASSIVES, TEMPS, SUPPLIES):
        name = f"{process}_{passives}_{'m' if temp < 0 else ''}{abs(temp)}_{round(vdd * 100)}"
        crossings.append(Crossing(name, f"{process}_{passives}", process, passives, temp, vdd))
    for offset in CM_OFFSETS:
        name = f"tt_vcm_{'p' if offset > 0 else 'm'}{round(abs(offset) * 1000)}"
        crossings.append(Crossing(name, "tt", "tt", "typical", 27, 1.2, offset))
    return {crossing.name: crossing for crossing in crossings}


def bench_rows(benches):
    return [name for bench in benches for column in BENCHES[bench] for name in (column.row, column.target) if name]


# CONFIGURATION ROWS

def config_files(path):
    """A configuration and every file it includes, each as parsed TOML, included files first."""
    data = tomllib.loads((ROOT / path).read_text())
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        yield from config_files(included)
    yield data


def config_rows(path):
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    return {row["name"]: row for data in config_files(path) for row in data.get("spec", [])}


def drawn_cells(path):
    """Cells that a configuration, or a file it includes, simulates from their layout's extraction."""
    return {cell["name"] for data in config_files(path) for cell in data.get("cell", []) if cell.get("layout")}


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return "none"


# SIGNOFF OUTPUT

# signoff before 1.6c named the netlist in each verdict; since then only values.csv does
VERDICT = re.compile(r"row (?P<row>\w+), (?P<status>met|missed|measured)(?: on the (?P<netlist>\w+))?: "
                     r"(?P<value>\S+)(?: (?P<unit>\S+))? \((?P<limit>[^()]*)\) at (?P<where>.+)")
NOT_MEASURED = re.compile(r"row (?P<row>\w+), not measured: (?P<reason>.+)")


@dataclass
class Result:
    status: str  # met, missed, measured, failed or skipped
    value: float = float("nan")
    netlist: str = ""
    reason: str = ""


def parse(log, values, where, placed=()):
    """Results by row from one signoff sim run: its printed verdicts and its spec/values.csv. Anything unread raises.

    Rows in placed carry their own temperature or supply, so signoff also runs them there; those
    extra points are passed over, and only the crossing's own point is read.
    """
    results = {}
    for line in log.splitlines():
        if not line.startswith("row "):
            continue
        if match := NOT_MEASURED.fullmatch(line):
            results[match["row"]] = Result("failed", reason=match["reason"])
            continue
        match = VERDICT.fullmatch(line)
        if not match:
            raise ValueError(f"unread verdict line: {line!r}")
        if match["where"] != where:
            if match["row"] in placed:
                continue
            raise ValueError(f"row {match['row']} was run at {match['where']!r}, not at {where!r}")
        results[match["row"]] = Result(match["status"], float(match["value"]), match["netlist"] or "")

    reader = csv.DictReader(values.splitlines())
    if set(reader.fieldnames or ()) != {"row", "where", "value", "unit", "netlist"}:
        raise ValueError("values.csv has no row,where,value,unit,netlist table")
    table = list(reader)
    for entry in table:
        if entry["where"] != where:
            if entry["row"] in placed:
                continue
            raise ValueError(f"values.csv holds {entry['row']} at {entry['where']!r}, not at {where!r}")
        result = results.get(entry["row"])
        if result is None or result.status == "failed":
            raise ValueError(f"values.csv holds {entry['row']}, which has no printed verdict")
        value = float(entry["value"])
        if abs(value - result.value) > 1e-6 * max(abs(value), 1.0):
            raise ValueError(f"values.csv gives {entry['row']} = {value}, the verdict {result.value}")
        result.value = value
        if result.netlist and result.netlist != entry["netlist"]:
            raise ValueError(f"values.csv gives {entry['row']} on the {entry['netlist']}, the verdict on the {result.netlist}")
        result.netlist = entry["netlist"]
    measured = {entry["row"] for entry in table}
    for name, result in results.items():
        if result.status != "failed" and name not in measured:
            raise ValueError(f"row {name} has a verdict but no line in values.csv")
    return results


# RUNS

def groups(benches):
    """Benches split into one run on the extracted cells and one on the schematic, by run name suffix."""
    split = {"": [bench for bench in benches if bench not in SCHEMATIC],
             "_schematic": [bench for bench in benches if bench in SCHEMATIC]}
    return {suffix: chosen for suffix, chosen in split.items() if chosen}


def command(crossing, benches, cores, suffix=""):
    at, _ = crossing.at()
    return (["signoff", "sim", CONFIG, *benches, "--corner", crossing.corner]
            + [argument for value in at for argument in ("--at", value)]
            + ["--samples", "0", "-j", str(cores), "--out", str(BUILD / f"{crossing.name}{suffix}")]
            + (["--schematic"] if suffix else []))


def run(crossing, benches, cores):
    for suffix, chosen in groups(benches).items():
        line = command(crossing, chosen, cores, suffix)
        print(f"{crossing.name}: {' '.join(line)}", flush=True)
        done = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
        log = ROOT / BUILD / f"{crossing.name}{suffix}.log"
        log.write_text(done.stdout + done.stderr + f"exit status {done.returncode}\n")


def run_all(crossings, benches, cores=CORES):
    """Crossings side by side with one core each, or a lone crossing on all the cores."""
    jobs = [(crossing, crossing.benches(benches)) for crossing in crossings if crossing.benches(benches)]
    if not jobs:
        return
    (ROOT / BUILD).mkdir(parents=True, exist_ok=True)
    workers = min(cores, len(jobs))
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        for future in [pool.submit(run, crossing, chosen, cores // workers) for crossing, chosen in jobs]:
            future.result()


def collect(crossing, benches):
    """Results of one crossing's runs. A run that left no readable output gives a failure on each of its rows."""
    results = {}
    for suffix, chosen in groups(benches).items():
        results.update(collect_run(f"{crossing.name}{suffix}", crossing, bench_rows(chosen)))
    return results


def collect_run(name, crossing, rows):
    log_path = ROOT / BUILD / f"{name}.log"
    values_path = ROOT / BUILD / name / "spec" / "values.csv"
    if not log_path.exists():
        return {row: Result("failed", reason="never run") for row in rows}
    log = log_path.read_text()
    status = re.search(r"exit status (-?\d+)\n\Z", log)
    if status is None or status[1] not in ("0", "1"):
        return {row: Result("failed", reason=f"signoff stopped, see {log_path.relative_to(ROOT)}") for row in rows}
    if not values_path.exists():
        return {row: Result("failed", reason=f"no values.csv, see {log_path.relative_to(ROOT)}") for row in rows}
    placed = {name for name, row in config_rows(CONFIG).items() if "at" in row}
    results = parse(log, values_path.read_text(), crossing.at()[1], placed)
    for row in rows:
        results.setdefault(row, Result("failed", reason=f"signoff printed no verdict, see {log_path.relative_to(ROOT)}"))
    return results


# RECORD

def cell(result, target=None):
    if result.status == "failed":
        return "FAILED"
    if result.status == "skipped":
        return "not run"
    text = f"{result.value:.4g}"
    if result.status == "missed":
        text += " MISS"
    if target is not None and target.status == "missed":
        text += " (off target)"
    return text


def describe():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True, check=True)
    return done.stdout.strip()


def record(crossings, benches, results, rows, invocation, commit):
    columns = [column for bench in benches for column in BENCHES[bench]]
    netlists = sorted({result.netlist for found in results.values() for result in found.values() if result.netlist})
    lines = ["# Crossings", "",
             "Written by `patpoly/crossings.py`.", "",
             f"Command: `{invocation}`", "",
             f"Commit: {commit}", "",
             f"Date: {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC", "",
             f"Netlists: {', '.join(netlists) or 'none'}, as signoff labels a run that holds any schematic cell. "
             f"Simulated from their layout's extraction: {', '.join(sorted(drawn_cells(CONFIG))) or 'no cell'}.", "",
             f"Each crossing is one run of `signoff sim {CONFIG} {' '.join(groups(benches).get('', []))} "
             "--corner CORNER --at ... --samples 0`"
             + "".join(f", and {bench} runs apart with --schematic, because {reason}"
                       for bench, reason in SCHEMATIC.items() if bench in benches)
             + ". The code is chosen at the crossing's process "
             "and passives, 27 C, 1.2 V and the nominal common mode, in each band at its own trim frequencies, then held. "
             f"Band 2 columns come from the {SECOND.low_hz / 1e6:.0f} to {SECOND.high_hz / 1e6:.0f} MHz benches. "
             "Every figure is judged by signoff "
             "against the row below it. MISS marks a missed row, and FAILED a bench that gave no figure.", ""]

    lines += ["| crossing | process | passives | temp (C) | vdd (V) | vcm offset (mV) | "
              + " | ".join(column.heading for column in columns) + " |",
              "|---" * (6 + len(columns)) + "|"]
    for crossing in crossings:
        found = results[crossing.name]
        cells = [cell(found[column.row], found[column.target] if column.target else None) for column in columns]
        offset = f"{crossing.cm_offset * 1000:+g}" if crossing.cm_offset else "0"
        lines.append(f"| {crossing.name} | {crossing.process} | {crossing.passives} | {crossing.temp:g} | {crossing.vdd:g} | "
                     f"{offset} | " + " | ".join(cells) + " |")

    lines += ["", "## Rows", "", "| column | row | figure | limit | design target |", "|---|---|---|---|---|"]
    for column in columns:
        row = rows[column.row]
        target = limit_text(rows[column.target]) if column.target else ""
        lines.append(f"| {column.heading} | {column.row} | {row['figure']} | {limit_text(row)} | {target} |")

    misses, off_target, failures = [], [], []
    for crossing in crossings:
        for column in columns:
            result = results[crossing.name][column.row]
            if result.status == "missed":
                misses.append(f"- {crossing.name} {column.row} {result.value:.4g} {rows[column.row].get('unit', '')}, "
                              f"limit {limit_text(rows[column.row])}")
            elif result.status == "failed":
                failures.append(f"- {crossing.name} {column.row}, {result.reason}")
            if column.target and results[crossing.name][column.target].status == "missed":
                off_target.append(f"- {crossing.name} {column.row} {result.value:.4g} {rows[column.row].get('unit', '')}, "
                                  f"target {limit_text(rows[column.target])}")
    lines += ["", "## Misses", ""] + (misses or ["None."])
    lines += ["", "## Off the design target", ""] + (off_target or ["None."])
    lines += ["", "## Failures", ""] + (failures or ["None."])
    skipped = sorted({bench for crossing in crossings for bench in set(benches) - set(crossing.benches(benches))})
    if skipped:
        lines += ["", "## Not run", "", "At the common-mode crossings some benches are not run:", ""]
        lines += [f"- {bench}, because {NO_OFFSET[bench]}." for bench in skipped]
    return "\n".join(lines) + "\n", len(failures)


# MAIN

def names(text, known, what):
    chosen = [name for name in text.split(",") if name] if text else list(known)
    unknown = [name for name in chosen if name not in known]
    if unknown:
        raise SystemExit(f"unknown {what}: {', '.join(unknown)} (known: {', '.join(known)})")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m patpoly.crossings")
    parser.add_argument("--crossings", default="", help="names with commas between them, default every crossing")
    parser.add_argument("--benches", default="", help="names with commas between them, default every bench")
    parser.add_argument("--name", default="", help="record name, default the commit")
    parser.add_argument("--cores", type=int, default=CORES, help="simulations at once, each on one thread")
    parser.add_argument("--collect", action="store_true", help="tabulate the runs that the last run left in build/crossings")
    parser.add_argument("--invocation", default="", help="the command to write at the top of the record")
    args = parser.parse_args(argv)

    known = all_crossings()
    crossings = [known[name] for name in names(args.crossings, known, "crossing")]
    benches = names(args.benches, BENCHES, "bench")
    rows = config_rows(CONFIG)
    missing = [name for name in bench_rows(benches) if name not in rows]
    if missing:
        raise SystemExit(f"{CONFIG} has no row {', '.join(missing)}")

    if not args.collect:
        run_all(crossings, benches, args.cores)
    results = {}
    for crossing in crossings:
        ran = crossing.benches(benches)
        try:
            results[crossing.name] = collect(crossing, ran) if ran else {}
        except ValueError as error:
            raise SystemExit(f"signoff output of {crossing.name} not understood: {error}")
        for bench in set(benches) - set(ran):
            results[crossing.name].update({name: Result("skipped", reason=NO_OFFSET[bench]) for name in bench_rows([bench])})

    commit = describe()
    invocation = args.invocation or " ".join(["python3 -m patpoly.crossings", *(argv if argv is not None else sys.argv[1:])])
    text, failures = record(crossings, benches, results, rows, invocation, commit)
    path = ROOT / RECORD / f"{args.name or commit}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"{path.relative_to(ROOT)}: {len(crossings)} crossings, {failures} failed figures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
