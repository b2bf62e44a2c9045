import numpy as np
import pytest
from conftest import band_by_code, ideal_measure

from patpoly import ideal, trim
from patpoly.trim import Trial


def counted(measure):
    calls = []

    def measure_code(code):
        calls.append(code)
        return measure(code)
    return measure_code, calls


def table_measure(direction_by_code, worse_by_code, sign=1, worse_at_38=()):
    """Trials from a table: direction +1 means the code must rise."""
    def measure_code(code):
        worse, other = worse_by_code[code], worse_by_code[code] + 3
        irr22, irr38 = (other, worse) if code in worse_at_38 else (worse, other)
        return Trial(code, complex(sign * direction_by_code[code], 0.3), irr22, irr38)
    return measure_code


# IDEAL NETWORK

@pytest.mark.parametrize("process_rc", [0.76, 0.81, 1.0, 1.21, 1.27])
def test_search_on_ideal_network(process_rc):
    measure, calls = counted(ideal_measure(process_rc))
    result = trim.search(measure)
    assert result.trials == len(calls) == len(set(calls)) <= 4
    assert all(code in ideal.CODES for code in calls)
    assert [trial.code for trial in result.history] == calls
    assert trim.loss_db(band_by_code(process_rc), result.code) <= 0.35


def test_search_range_ends_below_076():
    # At a process RC of 0.75, code 4 sits below 0.73 of nominal, where rho(22 MHz) has flipped back.
    assert ideal.rc_of_code(4, 0.75) < 0.7273
    assert np.sign(ideal.rho(22e6, ideal.rc_of_code(4, 0.75))) == trim.too_large_sign()
    assert np.sign(ideal.rho(22e6, ideal.rc_of_code(4, 0.76))) != trim.too_large_sign()


def test_too_large_rc_sign_from_ideal_network():
    assert trim.too_large_sign() == np.sign(ideal.rho(22e6, 1.1)) == np.sign(ideal.rho(22e6, 1.5))
    assert trim.too_large_sign() != np.sign(ideal.rho(22e6, 0.9))


# SEARCH PATHS

@pytest.mark.parametrize("sign, path, best", [(1, [4, 6, 7], 6), (-1, [4, 2, 1, 0], 0)])
def test_search_to_either_end(sign, path, best):
    directions = {code: 1 for code in ideal.CODES}
    worse = {code: 50.0 for code in ideal.CODES}
    worse[0] = worse[6] = 55.0
    result = trim.search(table_measure(directions, worse), predicted_sign=sign)
    assert [trial.code for trial in result.history] == path
    assert result.code == best


@pytest.mark.parametrize("best", [2, 3])
@pytest.mark.parametrize("worse_at_38", [(), (2, 3)])
def test_neighbour_choice_either_order(best, worse_at_38):
    directions = {0: 1, 1: 1, 2: 1, 3: -1, 4: -1, 5: -1, 6: -1, 7: -1}
    worse = {code: 45.0 for code in ideal.CODES}
    worse[best] = 58.0
    result = trim.search(table_measure(directions, worse, worse_at_38=worse_at_38))
    assert [trial.code for trial in result.history] == [4, 2, 3]
    assert result.code == best


@pytest.mark.parametrize("irr22, irr38", [(70.0, 44.0), (44.0, 70.0)])
def test_neighbour_choice_uses_worse_frequency(irr22, irr38):
    directions = {0: 1, 1: 1, 2: 1, 3: -1, 4: -1, 5: -1, 6: -1, 7: -1}
    measure = table_measure(directions, {code: 50.0 for code in ideal.CODES})

    def measure_code(code):
        trial = measure(code)
        if code == 2:
            return Trial(2, trial.rho22, irr22, irr38)
        return trial
    assert trim.search(measure_code).code == 3


def test_fourth_trial_for_unseen_neighbour():
    directions = {code: -1 for code in ideal.CODES}
    worse = {code: 50.0 for code in ideal.CODES}
    worse[0] = 60.0
    result = trim.search(table_measure(directions, worse))
    assert result.trials == 4 and result.code == 0


def test_predicted_sign_steers():
    directions = {code: 1 if code < 5 else -1 for code in ideal.CODES}
    worse = {code: 50.0 for code in ideal.CODES}
    up = trim.search(table_measure(directions, worse), predicted_sign=1)
    down = trim.search(table_measure(directions, worse, sign=-1), predicted_sign=-1)
    assert [trial.code for trial in up.history] == [trial.code for trial in down.history] == [4, 6, 5]


# GARBLED MEASUREMENTS

@pytest.mark.parametrize("garble", [
    lambda code: None,
    lambda code: Trial(code, complex(np.nan, 0), 50.0, 50.0),
    lambda code: Trial(code, None, 50.0, 50.0),
    lambda code: Trial(code, 0.2, np.nan, 50.0),
    lambda code: Trial(code, 0.2, 50.0, None),
    lambda code: Trial(code + 1, 0.2, 50.0, 50.0),
])
def test_garbled_measure_fails(garble):
    with pytest.raises(ValueError):
        trim.search(garble)


def test_predicted_sign_must_be_a_sign():
    with pytest.raises(ValueError):
        trim.search(ideal_measure(1.0), predicted_sign=0)


# LOSS

@pytest.mark.parametrize("bands, code, loss", [([60.0, 62.5], 0, 2.5), ([62.5, 60.0], 1, 2.5), ([62.5, 60.0], 0, 0.0)])
def test_loss_either_order(bands, code, loss):
    assert trim.loss_db(bands, code) == pytest.approx(loss)
    assert trim.loss_db(dict(enumerate(bands)), code) == pytest.approx(loss)


@pytest.mark.parametrize("bands, code", [([60.0, 62.5], 2), ([np.nan, 62.5], 1)])
def test_loss_bad_input(bands, code):
    with pytest.raises(ValueError):
        trim.loss_db(bands, code)
