import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SAMPLES = 30


class FigureError(Exception):
    pass


# BENCH LOGS

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


@dataclass
class Log:
    path: Path
    lines: dict  # name -> [(line number, value text)]

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise FigureError(f"{path}: no such log")
        lines = {}
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            match = FIGURE_LINE.match(line)
            if match:
                lines.setdefault(match[1], []).append((number, match[2]))
        return cls(path, lines)

    def figure(self, name):
        found = self.lines.get(name, [])
        if not found:
            raise FigureError(f"{self.path}: {name} is missing")
        if len(found) > 1:
            numbers = ", ".join(str(number) for number, _ in found)
            raise FigureError(f"{self.path}: {name} is printed {len(found)} times (lines {numbers})")
        number, text = found[0]
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"{self.path}:{number}: {name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise FigureError(f"{self.path}:{number}: {name} = {text} is not finite")
        return value


class Run:
    """A signoff run folder, read one bench log at a time."""

    def __init__(self, folder):
        self.folder = Path(folder)
        if not (self.folder / "spec").is_dir():
            raise FigureError(f"{self.folder}: not a signoff run folder (no spec/)")
        self.logs = {}

    def log(self, bench, corner):
        if (bench, corner) not in self.logs:
            self.logs[bench, corner] = Log.read(self.folder / "spec" / bench / corner / "command.log")
        return self.logs[bench, corner]

    def figure(self, bench, corner, name):
        return self.log(bench, corner).figure(name)

    def curve(self, bench, corner, pattern, points):
        return np.array([self.figure(bench, corner, pattern.format(point)) for point in points])

    def samples(self, bench, corner):
        """Mismatch sample folders of a bench, which must be numbered 1 to SAMPLES."""
        found = {}
        for folder in (self.folder / "spec" / bench).glob(f"{corner}_sample_*"):
            suffix = folder.name.removeprefix(f"{corner}_sample_")
            if not suffix.isdigit():
                raise FigureError(f"{folder}: sample folder without a number")
            found[int(suffix)] = folder.name
        expected = set(range(1, SAMPLES + 1))
        if not found:
            raise FigureError(f"{self.folder / 'spec' / bench}: no {corner}_sample_N folders (a run with --samples 0?)")
        if set(found) != expected:
            missing = sorted(expected - set(found))
            extra = sorted(set(found) - expected)
            raise FigureError(f"{self.folder / 'spec' / bench}: {corner} samples should be 1 to {SAMPLES}"
                              f" (missing {missing or 'none'}, unexpected {extra or 'none'})")
        return [found[number] for number in sorted(found)]
