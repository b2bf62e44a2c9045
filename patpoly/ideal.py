import numpy as np

from .measure import Drive

NOTCHES_MHZ = (34, 22, 16, 45)  # in signal order from the input
CODES = range(8)
CODE_STEP = 0.075  # trim LSB relative to the capacitance midway between codes 3 and 4
TOO_LARGE_RC = 1.2  # inside the 0.73 to 1.54 range where rho(22 MHz) keeps its sign


def _x(freqs, rc):
    freqs = np.asarray(freqs, dtype=float)
    if np.any((freqs > 0) & (freqs < 1e3)):
        raise ValueError("frequencies are in Hz, not MHz")
    return np.multiply.outer(freqs, 1 / (np.array(NOTCHES_MHZ) * 1e6)) * rc


def stage(x):
    """One ideal network: wanted (1 + x)/(1 + jx) and image (1 - x)/(1 + jx)."""
    return (1 + x) / (1 + 1j * x), (1 - x) / (1 + 1j * x)


def cascade(freqs, rc):
    wanted, image = stage(_x(freqs, rc))
    return np.prod(wanted, axis=-1), np.prod(image, axis=-1)


def rejection_db(freqs, rc):
    wanted, image = cascade(freqs, rc)
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(wanted) / np.abs(image))


def rho(freqs, rc):
    x = _x(freqs, rc)
    return np.prod((1 - x) / (1 + x), axis=-1)


def drives(freqs, rc):
    """Wanted and image drives of unit amplitude at the pins of the ideal cascade."""
    wanted, image = cascade(freqs, rc)
    one = np.ones_like(wanted)
    return (Drive(wanted, -1j * wanted, one, -1j * one),
            Drive(image, 1j * image, one, 1j * one))


# TRIM BANK

def rc_of_code(code, process_rc=1.0):
    if code not in CODES:
        raise ValueError(f"code {code} outside 0 to 7")
    return process_rc * (1 + (3.5 - code) * CODE_STEP)
