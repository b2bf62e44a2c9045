from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from .bands import FIRST

BAND_HZ = FIRST.points
PERIOD_TOLERANCE = 1e-6
PURITY = 10  # least ratio of the driven sequence to the other at the pins


# PHASORS AND SEQUENCES

def differential(positive, negative):
    return np.subtract(positive, negative, dtype=complex)


def sequences(i, q):
    """Wanted W = (I + jQ)/2 and image M = (I - jQ)/2, with Q lagging I in the wanted sequence."""
    i = np.asarray(i, dtype=complex)
    q = np.asarray(q, dtype=complex)
    return (i + 1j * q) / 2, (i - 1j * q) / 2


@dataclass
class Drive:
    """Output and input-pin phasors of one AC drive, one value per frequency."""
    out_i: np.ndarray
    out_q: np.ndarray
    pin_i: np.ndarray
    pin_q: np.ndarray

    def __post_init__(self):
        for name in ("out_i", "out_q", "pin_i", "pin_q"):
            setattr(self, name, np.atleast_1d(np.asarray(getattr(self, name), dtype=complex)))


def _transfers(drive, driven, label):
    """Output sequences over the driven sequence at the pins, after checking the drive."""
    values = (drive.out_i, drive.out_q, drive.pin_i, drive.pin_q)
    if len({value.shape for value in values}) != 1:
        raise ValueError(f"{label} drive: phasor shapes disagree")
    if not all(np.all(np.isfinite(value)) for value in values):
        raise ValueError(f"{label} drive: nan or inf phasor")
    if np.any(drive.pin_i == 0) or np.any(drive.pin_q == 0):
        raise ValueError(f"{label} drive: zero pin amplitude")

    pin_wanted, pin_image = sequences(drive.pin_i, drive.pin_q)
    pin = pin_wanted if driven == "wanted" else pin_image
    other = pin_image if driven == "wanted" else pin_wanted
    if np.any(np.abs(pin) < PURITY * np.abs(other)):
        raise ValueError(f"{label} drive: pins are not mainly {driven} sequence (swapped sign or drive?)")

    out_wanted, out_image = sequences(drive.out_i, drive.out_q)
    return out_wanted / pin, out_image / pin


# REJECTION AND GAIN

class Rejection(NamedTuple):
    db: np.ndarray
    wanted_gain: np.ndarray      # |W_w| / |W_pins,w|
    image_leak: np.ndarray       # |M_i| / |M_pins,i|
    image_converted: np.ndarray  # |W_i| / |M_pins,i|


def rejection(wanted, image):
    """Image rejection |W_w| / (|M_i| + |W_i|), each term over its own pin sequence."""
    wanted_w, _ = _transfers(wanted, "wanted", "wanted")
    image_w, image_m = _transfers(image, "image", "image")
    if wanted_w.shape != image_w.shape:
        raise ValueError("wanted and image drives differ in length")

    gain = np.abs(wanted_w)
    leak = np.abs(image_m)
    converted = np.abs(image_w)
    with np.errstate(divide="ignore"):
        db = 20 * np.log10(gain / (leak + converted))
    return Rejection(db, gain, leak, converted)


def rho(wanted, image):
    """Trim ratio M_i / W_w, each normalized by its own pin phasor."""
    wanted_w, _ = _transfers(wanted, "wanted", "wanted")
    _, image_m = _transfers(image, "image", "image")
    if wanted_w.shape != image_m.shape:
        raise ValueError("wanted and image drives differ in length")
    return image_m / wanted_w


def gain_db(drive):
    wanted_w, _ = _transfers(drive, "wanted", "gain")
    return 20 * np.log10(np.abs(wanted_w))


def band_minimum(freqs, values):
    freqs = np.asarray(freqs, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.size == 0 or freqs.shape != values.shape:
        raise ValueError("band: empty input or shapes disagree")
    if np.any(np.isnan(values)) or np.any(np.isnan(freqs)):
        raise ValueError("band: nan value")
    index = int(np.argmin(values))
    return float(values[index]), float(freqs[index])


def flatness(freqs, gains_db):
    """Wanted gain's maximum minus minimum over the band's points."""
    freqs = np.asarray(freqs, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    if gains_db.size < 2 or freqs.shape != gains_db.shape:
        raise ValueError("flatness: fewer than two points or shapes disagree")
    if not (np.all(np.isfinite(gains_db)) and np.all(np.isfinite(freqs))):
        raise ValueError("flatness: nan or inf value")
    return float(gains_db.max() - gains_db.min())


# TRANSIENT SPECTRA

def dft(time, signal, frequency, start, stop):
    """Peak complex amplitude of one frequency over [start, stop], phase referred to time zero."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("dft: time and signal must be equal 1-d arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("dft: nan or inf sample")
    if np.any(np.diff(time) <= 0):
        raise ValueError("dft: time is not increasing")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"dft: window {start:g} to {stop:g} s lies outside the samples")

    periods = (stop - start) * frequency
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > PERIOD_TOLERANCE * periods:
        raise ValueError(f"dft: window holds {periods:.7g} periods of {frequency:g} Hz, not a whole number")

    # Resample well above the simulator's own step density so the uneven grid sets the accuracy.
    inside = np.count_nonzero((time >= start) & (time <= stop))
    count = max(4 * inside, 64 * whole)
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, signal)
    return 2 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * grid))


class Intermodulation(NamedTuple):
    dbc: float
    i_dbc: float
    q_dbc: float


def _im3_one(time, signal, start, stop, tones_hz):
    low, high = tones_hz
    tones = [abs(dft(time, signal, f, start, stop)) for f in tones_hz]
    products = [abs(dft(time, signal, f, start, stop)) for f in (2 * low - high, 2 * high - low)]
    if min(tones) == 0:
        raise ValueError("im3: a fundamental is missing")
    return float(20 * np.log10(max(products) / min(tones)))


def im3_dbc(time, i, q, start, stop, tones_hz=FIRST.tones_hz):
    """Two-tone IM3: larger product over smaller fundamental, worse of I and Q."""
    low, high = tones_hz
    if not 0 < low < high:
        raise ValueError(f"im3: tones {tones_hz} are not two rising frequencies")
    period = 1 / (high - low)
    periods = (stop - start) / period
    if round(periods) < 1 or abs(periods - round(periods)) > PERIOD_TOLERANCE * periods:
        raise ValueError(f"im3: window is {periods:.7g} periods of {period * 1e9:.4g} ns, not a whole number")
    i_dbc = _im3_one(time, i, start, stop, tones_hz)
    q_dbc = _im3_one(time, q, start, stop, tones_hz)
    return Intermodulation(max(i_dbc, q_dbc), i_dbc, q_dbc)


# NOISE

def input_noise_nv(output_density, gain):
    """Output density in V/rtHz over the linear gain magnitude, in nV/rtHz."""
    output_density = float(output_density)
    gain = abs(complex(gain))
    if not np.isfinite(output_density) or output_density < 0:
        raise ValueError(f"noise: bad output density {output_density}")
    if not np.isfinite(gain) or gain == 0:
        raise ValueError(f"noise: bad gain {gain}")
    return output_density / gain * 1e9
