import numpy as np
import pytest

from patpoly import ideal, measure
from patpoly.measure import Drive

PIN = 0.3 * np.exp(0.7j)  # pin phasor of neither unit amplitude nor zero phase


def one_stage(x, pin=PIN):
    """Drives of one ideal network at x, with the pins behind an arbitrary phasor."""
    wanted, image = ideal.stage(np.atleast_1d(x))
    wanted, image = wanted * pin, image * pin
    return (Drive(wanted, -1j * wanted, pin, -1j * pin),
            Drive(image, 1j * image, pin, 1j * pin))


# PHASORS AND SEQUENCES

def test_differential_is_positive_minus_negative():
    assert measure.differential(1 + 2j, 0.5) == 0.5 + 2j
    assert np.allclose(measure.differential([1, 2], [3, 1j]), [-2, 2 - 1j])


def test_sequences_of_pure_drives():
    assert np.allclose(measure.sequences(1, -1j), (1, 0))
    assert np.allclose(measure.sequences(1, 1j), (0, 1))
    wanted, image = measure.sequences([2, 1], [-2j, 1j])
    assert np.allclose(wanted, [2, 0]) and np.allclose(image, [0, 1])


# REJECTION

def test_one_stage_at_twice_its_notch():
    rejection = measure.rejection(*one_stage(2.0))
    assert rejection.db[0] == pytest.approx(20 * np.log10(3), abs=1e-9)
    assert rejection.db[0] == pytest.approx(9.54, abs=0.005)
    assert rejection.wanted_gain[0] == pytest.approx(3 / np.sqrt(5))
    assert rejection.image_leak[0] == pytest.approx(1 / np.sqrt(5))
    assert rejection.image_converted[0] == pytest.approx(0, abs=1e-15)


@pytest.mark.parametrize("rc, minimum, frequency", [(1.0, 62.506, 27.5e6), (0.596, 38.319, 20e6)])
def test_ideal_cascade_band(rc, minimum, frequency):
    rejection = measure.rejection(*ideal.drives(measure.BAND_HZ, rc))
    assert np.allclose(rejection.db, ideal.rejection_db(measure.BAND_HZ, rc))
    found, where = measure.band_minimum(measure.BAND_HZ, rejection.db)
    assert found == pytest.approx(minimum, abs=0.001)
    assert where == frequency


@pytest.mark.parametrize("leak, converted", [(0.01, 0.02), (0.02, 0.01)])
def test_converted_image_adds_to_leakage(leak, converted):
    wanted = Drive(2.0, -2j, 1, -1j)
    out_wanted, out_image = converted * 2, leak * 2  # image drive of amplitude 2
    image = Drive(out_wanted + out_image, -1j * (out_wanted - out_image), 2, 2j)
    rejection = measure.rejection(wanted, image)
    assert rejection.image_leak[0] == pytest.approx(leak)
    assert rejection.image_converted[0] == pytest.approx(converted)
    assert rejection.db[0] == pytest.approx(20 * np.log10(2 / 0.03))


def test_perfect_notch_is_infinite():
    rejection = measure.rejection(*one_stage(1.0))
    assert rejection.db[0] == np.inf


def garbled_drives():
    wanted, image = one_stage(2.0)
    yield "swapped drives", image, wanted
    yield "wanted drive with Q sign flipped", Drive(wanted.out_i, wanted.out_q, PIN, 1j * PIN), image
    yield "image drive with Q sign flipped", wanted, Drive(image.out_i, image.out_q, PIN, -1j * PIN)
    yield "nan output", Drive(np.nan, wanted.out_q, PIN, -1j * PIN), image
    yield "inf pin", wanted, Drive(image.out_i, image.out_q, np.inf, 1j * PIN)
    yield "missing output", Drive(None, wanted.out_q, PIN, -1j * PIN), image
    yield "zero pins", Drive(wanted.out_i, wanted.out_q, 0, 0), image
    yield "zero Q pin", wanted, Drive(image.out_i, image.out_q, PIN, 0)
    yield "shapes disagree", Drive([1, 2], [-1j, -2j], 1, -1j), image
    yield "lengths disagree", wanted, Drive([1, 1], [1j, 1j], [1, 1], [1j, 1j])


@pytest.mark.parametrize("case, wanted, image", list(garbled_drives()), ids=lambda value: value if isinstance(value, str) else "")
def test_garbled_drives_fail(case, wanted, image):
    with pytest.raises(ValueError):
        measure.rejection(wanted, image)
    with pytest.raises(ValueError):
        measure.rho(wanted, image)


# TRIM RATIO AND GAIN

def test_rho_of_ideal_cascade_is_real_product():
    freqs = np.array([22e6, 38e6])
    for rc in (0.8, 1.0, 1.2):
        rho = measure.rho(*ideal.drives(freqs, rc))
        assert np.allclose(rho, ideal.rho(freqs, rc), atol=1e-15)


def test_rho_ignores_pin_phase():
    rho = measure.rho(*one_stage(2.0, pin=0.5j))
    assert rho[0] == pytest.approx(-1 / 3)
    assert measure.rho(*one_stage(0.5))[0] == pytest.approx(1 / 3)


def test_gain_from_pins():
    wanted, image = one_stage(2.0)
    assert measure.gain_db(wanted)[0] == pytest.approx(20 * np.log10(3 / np.sqrt(5)))
    with pytest.raises(ValueError):
        measure.gain_db(image)


# BAND MINIMUM

@pytest.mark.parametrize("values, minimum, frequency", [([40, 55, 60], 40, 20e6), ([60, 55, 40], 40, 40e6)])
def test_band_minimum_either_end(values, minimum, frequency):
    assert measure.band_minimum([20e6, 30e6, 40e6], values) == (minimum, frequency)


@pytest.mark.parametrize("freqs, values", [([], []), ([20e6, 30e6], [40, np.nan]), ([20e6], [40, 50])])
def test_band_minimum_bad_input(freqs, values):
    with pytest.raises(ValueError):
        measure.band_minimum(freqs, values)


# FLATNESS

@pytest.mark.parametrize("gains", [[6.0, 3.5, 1.0], [1.0, 3.5, 6.0], [3.0, 6.0, 1.0]])
def test_flatness_either_order(gains):
    assert measure.flatness([20e6, 30e6, 40e6], gains) == pytest.approx(5.0)


def test_flatness_of_the_ideal_cascade():
    """The four ideal networks alone ripple about 0.5 dB over the band."""
    wanted, _ = ideal.drives(measure.BAND_HZ, 1.0)
    assert measure.flatness(measure.BAND_HZ, measure.gain_db(wanted)) == pytest.approx(0.49, abs=0.01)


@pytest.mark.parametrize("freqs, gains", [([], []), ([20e6, 30e6], [3.0, np.nan]), ([20e6], [3.0, 4.0]), ([20e6, 30e6], [3.0, np.inf])])
def test_flatness_bad_input(freqs, gains):
    with pytest.raises(ValueError):
        measure.flatness(freqs, gains)


# DFT AND IM3

def uneven_time(stop=2e-6, seed=1):
    steps = np.random.default_rng(seed).uniform(0.02e-9, 0.18e-9, int(stop / 0.1e-9) + 2000)
    time = np.concatenate([[0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def test_dft_amplitude_and_phase():
    time = uneven_time()
    signal = 0.7 * np.cos(2 * np.pi * 30e6 * time + 0.4) + 0.2 * np.sin(2 * np.pi * 10e6 * time) + 0.1
    amplitude = measure.dft(time, signal, 30e6, 0.5e-6, 1.5e-6)
    assert abs(amplitude - 0.7 * np.exp(0.4j)) < 1e-4
    amplitude = measure.dft(time, signal, 10e6, 0.5e-6, 1.5e-6)
    assert abs(amplitude - (-0.2j)) < 1e-4


@pytest.mark.parametrize("start, stop", [(0.5e-6, 0.51e-6), (1.5e-6, 2.5e-6), (-0.1e-6, 0.9e-6), (1e-6, 1e-6)])
def test_dft_bad_window(start, stop):
    time = uneven_time()
    with pytest.raises(ValueError):
        measure.dft(time, np.cos(2 * np.pi * 30e6 * time), 30e6, start, stop)


def test_dft_time_not_increasing():
    time = uneven_time()
    time[100], time[101] = time[101], time[100]
    with pytest.raises(ValueError):
        measure.dft(time, np.cos(2 * np.pi * 30e6 * time), 30e6, 0.5e-6, 1.5e-6)


def two_tones(time, low_product, high_product, phase=0.0):
    tones = 0.03 * np.cos(2 * np.pi * 28e6 * time + phase) + 0.028 * np.cos(2 * np.pi * 32e6 * time + 2 * phase)
    products = low_product * np.cos(2 * np.pi * 24e6 * time + 1) + high_product * np.cos(2 * np.pi * 36e6 * time - 1)
    return tones + products + 0.6


@pytest.mark.parametrize("worse", ["i", "q"])
def test_im3_worse_of_i_and_q(worse):
    time = uneven_time()
    larger = two_tones(time, 0.3e-3, 0.42e-3)           # 36 MHz product sets it
    smaller = two_tones(time, 0.25e-3, 0.1e-3, phase=-np.pi / 2)  # 24 MHz product sets it
    i, q = (larger, smaller) if worse == "i" else (smaller, larger)
    result = measure.im3_dbc(time, i, q, 1e-6, 2e-6)
    expected_larger = 20 * np.log10(0.42e-3 / 0.028)
    expected_smaller = 20 * np.log10(0.25e-3 / 0.028)
    assert result.dbc == pytest.approx(expected_larger, abs=0.05)
    worse_dbc, better_dbc = (result.i_dbc, result.q_dbc) if worse == "i" else (result.q_dbc, result.i_dbc)
    assert worse_dbc == pytest.approx(expected_larger, abs=0.05)
    assert better_dbc == pytest.approx(expected_smaller, abs=0.05)


def test_im3_window_of_partial_period():
    time = uneven_time()
    signal = two_tones(time, 1e-4, 1e-4)
    with pytest.raises(ValueError):
        measure.im3_dbc(time, signal, signal, 1e-6, 1.9e-6)


# NOISE

def test_input_noise():
    assert measure.input_noise_nv(48e-9, 2.0) == pytest.approx(24.0)
    assert measure.input_noise_nv(48e-9, -1.2 + 1.6j) == pytest.approx(24.0)


@pytest.mark.parametrize("density, gain", [(48e-9, 0), (np.nan, 2.0), (48e-9, np.inf), (-1e-9, 2.0)])
def test_input_noise_bad_input(density, gain):
    with pytest.raises(ValueError):
        measure.input_noise_nv(density, gain)
