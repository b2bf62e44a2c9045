from collections.abc import Mapping
from dataclasses import dataclass, field

import numpy as np

from . import ideal, measure
from .bands import FIRST

TRIM_HZ = FIRST.trim_hz
START_CODE = 4


@dataclass
class Trial:
    code: int
    rho22: complex
    irr22_db: float
    irr38_db: float

    @property
    def worse_db(self):
        return min(self.irr22_db, self.irr38_db)


@dataclass
class TrimResult:
    code: int
    trials: int
    history: list = field(default_factory=list)


def trial_from(code, wanted, image):
    """A trial from the wanted and image drives at the two trim frequencies."""
    db = measure.rejection(wanted, image).db
    return Trial(code=code, rho22=complex(measure.rho(wanted, image)[0]), irr22_db=float(db[0]), irr38_db=float(db[1]))


def too_large_sign(band=FIRST):
    """Sign of rho at the direction trial that the ideal network shows when RC is above nominal.

    Both bands share one network shape at scaled frequencies, so the first band's notches serve.
    """
    return int(np.sign(ideal.rho(band.trim_hz[0] / band.scale, ideal.TOO_LARGE_RC)))


def _checked(trial, code):
    if not isinstance(trial, Trial) or trial.code != code:
        raise ValueError(f"trim: code {code} gave {trial!r}")
    try:
        values = (complex(trial.rho22), float(trial.irr22_db), float(trial.irr38_db))
    except (TypeError, ValueError):
        raise ValueError(f"trim: code {code} gave {trial!r}") from None
    if any(np.isnan(value) for value in values) or np.isinf(values[0]):
        raise ValueError(f"trim: code {code} gave a garbled measurement {trial!r}")
    return trial


def search(measure, predicted_sign=None):
    """Tester search: binary steps from code 4 steered by rho(22 MHz), then the better of two neighbours."""
    if predicted_sign is None:
        predicted_sign = too_large_sign()
    if predicted_sign not in (1, -1):
        raise ValueError(f"trim: predicted sign {predicted_sign} is not +1 or -1")

    seen = {}
    history = []

    def trial(code):
        if code not in seen:
            seen[code] = _checked(measure(code), code)
            history.append(seen[code])
        return seen[code]

    def step(code):
        # A too-large RC needs a higher code, because a set bit removes capacitance.
        return 1 if np.sign(trial(code).rho22.real) == predicted_sign else -1

    # BINARY STEPS
    code = START_CODE
    for size in (2, 1):
        code += size * step(code)
    direction = step(code)
    if code + direction not in ideal.CODES:
        direction = -direction
    neighbour = code + direction

    # BETTER NEIGHBOUR
    best = max((trial(code), trial(neighbour)), key=lambda item: item.worse_db)
    return TrimResult(best.code, len(history), history)


def loss_db(band_by_code, code):
    """Best band minimum over every code less the chosen code's."""
    if not isinstance(band_by_code, Mapping):
        band_by_code = dict(enumerate(band_by_code))
    values = {key: float(value) for key, value in band_by_code.items()}
    if code not in values:
        raise ValueError(f"trim: no band figure for code {code}")
    if any(np.isnan(value) for value in values.values()):
        raise ValueError("trim: nan band figure")
    return max(values.values()) - values[code]
