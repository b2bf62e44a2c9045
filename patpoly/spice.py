import itertools
import os
import queue
import re
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

COMMAND_TIMEOUT = 1800  # seconds, a guard against a hung process only, as long as a bench run may take
PROMPT = re.compile(r"^ngspice \d+ -> ")
FAILURES = re.compile(
    r"^(error|fatal)|error:|timestep too small|simulation\(s\) aborted|no such vector"
    r"|unable to open|is not a valid|undefined parameter|too (few|many) parameters for subcircuit"
    r"|is not available|no such file or directory|simulation interrupted|command '.*' failed",
    re.IGNORECASE,
)


class SpiceError(RuntimeError):
    pass


class Ngspice:
    """One ngspice process in pipe mode, so every trial of a sample shares one mismatch draw."""

    def __init__(self, deck_path, folder, timeout=COMMAND_TIMEOUT):
        self.folder = Path(folder).resolve()
        self.timeout = timeout
        self.log = self.folder / "ngspice.log"
        self._markers = itertools.count()
        deck = Path(deck_path).resolve()
        if not deck.is_file():
            raise SpiceError(f"no deck at {deck}")
        self.folder.mkdir(parents=True, exist_ok=True)

        environment = dict(os.environ)
        if "SPICE_USERINIT_DIR" not in environment:
            self._write_spiceinit()
            environment["SPICE_USERINIT_DIR"] = str(self.folder)

        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", str(deck)], cwd=self.folder, env=environment, encoding="utf-8", errors="replace",
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=1)
        except OSError as error:
            raise SpiceError(f"cannot start ngspice: {error}") from error
        self._lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()

        # The first marker also collects the deck's load messages.
        try:
            self.command("set num_threads=1\nset wr_singlescale\nset wr_vecnames")
        except SpiceError as error:
            self.close()
            raise SpiceError(f"ngspice could not load {deck}: {error}") from error

    def _write_spiceinit(self):
        kit = os.environ.get("PDK_ROOT")
        if not kit:
            raise SpiceError("PDK_ROOT is not set, so the kit's OSDI models cannot be loaded")
        models = sorted((Path(kit) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
        if not models:
            raise SpiceError(f"no OSDI models under {kit}")
        lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {model}" for model in models]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def _read(self):
        for line in self.process.stdout:
            self._lines.put(line.rstrip("\n"))
        self._lines.put(None)

    # COMMANDS

    def command(self, text, timeout=None):
        """Send lines, wait for an echoed marker, and raise on any output that spoils the results."""
        marker = f"patpoly_marker_{next(self._markers)}"
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError) as error:
            raise SpiceError(f"ngspice is not running: {error}") from error

        output = []
        deadline = time.monotonic() + (timeout or self.timeout)
        while True:
            try:
                line = self._lines.get(timeout=max(0.0, deadline - time.monotonic()))
            except queue.Empty:
                # A busy ngspice ignores stdin, so it is killed rather than asked to quit.
                self.process.kill()
                self._record(text, output + ["(timed out)"])
                raise SpiceError(f"ngspice timed out on: {text}") from None
            if line is None:
                self._record(text, output + ["(process ended)"])
                raise SpiceError(f"ngspice ended during: {text}")
            line = PROMPT.sub("", line)
            if line.strip() == marker:
                break
            if line.strip() != f"echo {marker}":
                output.append(line)

        self._record(text, output)
        failures = [line for line in output if FAILURES.search(line)]
        if failures:
            raise SpiceError(f"ngspice failed on: {text}\n" + "\n".join(failures))
        return "\n".join(output)

    def _record(self, text, output):
        with open(self.log, "a") as log:
            log.write(f"### {text}\n" + "".join(line + "\n" for line in output))

    def alter(self, line):
        return self.command(f"alter {line}")

    def run(self, analysis):
        return self.command(analysis)

    # VECTORS

    def vectors(self, names, plot=None):
        """Vectors of the current plot by name, complex for AC data."""
        return self._write_data(names, plot)[1]

    def scale(self, plot=None):
        if plot:
            self.command(f"setplot {plot}")
        listing = self.command("display")
        found = [line.split(":")[0].strip() for line in listing.splitlines() if "[default scale]" in line]
        if len(found) != 1:
            raise SpiceError("no scale vector in the current plot")
        return self._write_data(found)[0]

    def _write_data(self, names, plot=None):
        names = list(names)
        if not names or any(not name or re.search(r"\s", name) for name in names):
            raise ValueError(f"vector names must be given without spaces: {names}")
        if plot:
            self.command(f"setplot {plot}")
        path = self.folder / "vectors.txt"
        path.unlink(missing_ok=True)
        self.command(f"wrdata {path.name} " + " ".join(names))
        if not path.is_file():
            raise SpiceError(f"wrdata wrote no file for {names}")

        header, *lines = path.read_text().splitlines() or [""]
        columns = len(header.split())
        rows = []
        for line in lines:
            try:
                row = [float(word) for word in line.split()]
            except ValueError:
                row = []
            if len(row) != columns:
                raise SpiceError(f"unparsed wrdata line under {columns} headings: {line!r}")
            rows.append(row)
        if not rows:
            raise SpiceError(f"wrdata wrote no rows for {names}")
        rows = np.array(rows)

        scale, values = rows[:, 0], rows[:, 1:]
        if values.shape[1] == 2 * len(names):
            data = values[:, 0::2] + 1j * values[:, 1::2]
        elif values.shape[1] == len(names):
            data = values
        else:
            raise SpiceError(f"wrdata gave {values.shape[1]} value columns for {len(names)} vectors")
        return scale, {name: data[:, index] for index, name in enumerate(names)}

    # SHUTDOWN

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=10)
            except (BrokenPipeError, ValueError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
