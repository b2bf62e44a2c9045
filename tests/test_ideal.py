import numpy as np
import pytest

from patpoly import ideal, measure


def zero_crossings(freq, rcs):
    rho = np.array([ideal.rho(freq, rc) for rc in rcs])
    return rcs[1:][np.sign(rho[1:]) != np.sign(rho[:-1])]


def test_stage_ratio_at_twice_the_notch():
    wanted, image = ideal.stage(2.0)
    assert abs(wanted) / abs(image) == pytest.approx(3.0, rel=1e-12)


def test_cascade_matches_product_of_stages():
    freqs = np.array([20e6, 30e6, 40e6])
    wanted, image = ideal.cascade(freqs, 1.05)
    x = np.outer(freqs, 1.05 / (np.array(ideal.NOTCHES_MHZ) * 1e6))
    expected = np.prod((1 + x) / np.abs(1 - x), axis=1)
    assert np.allclose(np.abs(wanted / image), expected)
    assert np.allclose(ideal.rho(freqs, 1.05), image / wanted)


@pytest.mark.parametrize("rc, minimum", [(1.0, 62.506), (0.596, 38.319), (0.81 * ideal.rc_of_code(7), 38.445)])
def test_band_minimum(rc, minimum):
    found, _ = measure.band_minimum(measure.BAND_HZ, ideal.rejection_db(measure.BAND_HZ, rc))
    assert found == pytest.approx(minimum, abs=0.001)


def test_plateau():
    def band(rc):
        return measure.band_minimum(measure.BAND_HZ, ideal.rejection_db(measure.BAND_HZ, rc))[0]
    assert all(band(rc) >= 62 for rc in np.linspace(0.79, 1.15, 37))
    assert band(0.74) < 62 and band(1.21) < 62


def test_rho22_keeps_its_sign_on_each_side_of_nominal():
    crossings = zero_crossings(22e6, np.linspace(0.70005, 1.60005, 9001))
    assert crossings == pytest.approx([0.7273, 1.0, 1.5455], abs=2e-4)
    assert ideal.rho(22e6, 0.75) * ideal.rho(22e6, 1.5) < 0


def test_rho38_crossings():
    crossings = zero_crossings(38e6, np.linspace(0.70005, 1.50005, 8001))
    assert crossings == pytest.approx([0.8947, 1.1842], abs=2e-4)


def test_trim_bank():
    codes = np.array([ideal.rc_of_code(code) for code in ideal.CODES])
    assert codes[0] == pytest.approx(1.2625) and codes[7] == pytest.approx(0.7375)
    assert np.allclose(np.diff(codes), -0.075)
    assert (codes[3] + codes[4]) / 2 == pytest.approx(1.0)
    assert ideal.rc_of_code(7, 0.81) == pytest.approx(0.597375)


@pytest.mark.parametrize("code", [-1, 8, 3.5])
def test_code_outside_bank(code):
    with pytest.raises(ValueError):
        ideal.rc_of_code(code)


def test_frequency_in_mhz_is_refused():
    with pytest.raises(ValueError):
        ideal.cascade([22, 38], 1.0)
