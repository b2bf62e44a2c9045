from dataclasses import dataclass

import numpy as np

POINTS = 41


@dataclass(frozen=True)
class Band:
    number: int
    low_hz: float
    high_hz: float
    trim_hz: tuple       # direction trial first
    tones_hz: tuple      # two-tone IM3
    pin: int             # level of the band pin, its complement on bandn

    @property
    def points(self):
        return np.linspace(self.low_hz, self.high_hz, POINTS)

    @property
    def centre_hz(self):
        return (self.low_hz + self.high_hz) / 2

    @property
    def products_hz(self):
        low, high = self.tones_hz
        return (2 * low - high, 2 * high - low)

    @property
    def scale(self):
        """Every frequency of this band over the first band's."""
        return self.low_hz / FIRST.low_hz


FIRST = Band(1, 20e6, 40e6, (22e6, 38e6), (28e6, 32e6), pin=0)
SECOND = Band(2, 40e6, 80e6, (44e6, 76e6), (56e6, 64e6), pin=1)
BANDS = {1: FIRST, 2: SECOND}


def band(number):
    try:
        return BANDS[int(number)]
    except (KeyError, ValueError, TypeError):
        raise ValueError(f"no band {number!r}, only {sorted(BANDS)}") from None
