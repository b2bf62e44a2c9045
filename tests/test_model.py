from dataclasses import replace

import numpy as np
import pytest

from conftest import ideal_measure
from patpoly import blocks, ideal, measure, model, trim
from patpoly.bands import FIRST, SECOND

RESISTANCE = 6e3
FREQS = np.array([20e6, 22e6, 30e6, 38e6, 40e6])
ZERO_HZ, POLE_HZ = 45e6, 126e6
PAIR_HZ = blocks.pair_hz(FIRST)


def time_constant(frequency):
    return 1 / (2 * np.pi * frequency)


def ideal_pair(transconductance=1e-3, numerator=(0.0, 0.0), denominator=(1e-18, 0.0), **terms):
    """The same pair at every code, with no parasitics unless given."""
    values = {"load_conductance": 1 / 2.4e3, "output_capacitance": 0.0, "input_conductance": 0.0,
              "input_capacitance": 0.0, "miller_capacitance": 0.0, **terms}
    return model.Pair(transconductance=np.full(8, transconductance), numerator=np.tile(numerator, (8, 1)),
                      denominator=np.tile(denominator, (8, 1)), **{name: np.full(8, value) for name, value in values.items()})


def ideal_arm(notch_hz, rc=1.0):
    capacitance = np.array([ideal.rc_of_code(code, rc) for code in model.CODES]) / (2 * np.pi * notch_hz * RESISTANCE)
    return model.Arm(resistance=RESISTANCE, bridge=0.0, capacitance=capacitance,
                     switch_resistance=np.zeros(8), output_shunt=np.zeros(8))


def ideal_macro(rc=1.0, notches_mhz=ideal.NOTCHES_MHZ, band=FIRST):
    """Ideal pairs and follower, no parasitics, notches at the given first-band frequencies scaled to the band for RC at nominal."""
    networks = {stage: model.Network(arms={leg: ideal_arm(notch * 1e6 * band.scale, rc) for leg in model.LEGS},
                                     input_shunt={leg: np.zeros(8) for leg in model.LEGS})
                for stage, notch in zip(model.STAGES, notches_mhz)}
    pair = ideal_pair()
    return model.Macro(networks=networks, pairs={(stage, side): pair for stage in model.STAGES for side in model.PAIRS},
                       follower=model.Follower(gain=1.0, pole=1e30, input_conductance=0.0, input_capacitance=0.0),
                       wires={net: 0.0 for net in model.wire_nets()}, band=band)


def rejection_db(macro, freqs=FREQS, code=4):
    return measure.rejection(*model.Die(macro, macro).both(freqs, code)).db


def with_arm(macro, stage, leg, **changes):
    network = macro.networks[stage]
    arms = {**network.arms, leg: replace(network.arms[leg], **changes)}
    return replace(macro, networks={**macro.networks, stage: replace(network, arms=arms)})


# AGREEMENT WITH THE IDEAL CASCADE

@pytest.mark.parametrize("rc", [0.81, 1.0, 1.21])
def test_ideal_pairs_give_the_ideal_cascade(rc):
    # code 4 sits half an LSB below the capacitance midway between codes 3 and 4
    expected = ideal.rejection_db(FREQS, ideal.rc_of_code(4, rc))
    assert rejection_db(ideal_macro(rc)) == pytest.approx(expected, abs=1e-6)


def test_ideal_band_minimum_at_nominal_rc():
    macro = ideal_macro()
    rejection = model.Die(macro, macro).figures(4)[0]
    expected = measure.band_minimum(measure.BAND_HZ, ideal.rejection_db(measure.BAND_HZ, ideal.rc_of_code(4)))[0]
    assert measure.band_minimum(measure.BAND_HZ, rejection.db)[0] == pytest.approx(expected, abs=1e-6)


def test_single_stage_at_x_two_gives_three():
    # later networks with a vanishing capacitor pass both sequences alike
    notch = 15e6 * ideal.rc_of_code(4)
    macro = ideal_macro(notches_mhz=(notch / 1e6, 1e12, 1e12, 1e12))
    assert rejection_db(macro, [30e6])[0] == pytest.approx(20 * np.log10(3), abs=1e-6)


def test_model_trim_matches_the_ideal_search():
    for rc in (0.85, 1.0, 1.2):
        macro = ideal_macro(rc)
        expected = trim.search(ideal_measure(rc))
        assert model.Die(macro, macro).trim().code == expected.code


def test_pair_gain_sets_the_wanted_gain():
    macro = ideal_macro()
    base = model.Die(macro, macro).figures(4, [30e6])[1][0]
    doubled = replace(macro, pairs={key: replace(pair, transconductance=2 * pair.transconductance) for key, pair in macro.pairs.items()})
    assert model.Die(doubled, doubled).figures(4, [30e6])[1][0] - base == pytest.approx(4 * 20 * np.log10(2), abs=1e-6)


# FAULTS THAT MUST MOVE THE ANSWER

def test_doubled_resistance_moves_the_notches():
    macro = ideal_macro()
    doubled = replace(macro, networks={stage: replace(network, arms={leg: replace(arm, resistance=2 * arm.resistance)
                                                                     for leg, arm in network.arms.items()})
                                       for stage, network in macro.networks.items()})
    assert rejection_db(macro, [30e6])[0] - rejection_db(doubled, [30e6])[0] > 20


def test_one_arm_mistyped_converts_the_image():
    macro = ideal_macro()
    wrong = with_arm(macro, 1, "qp", resistance=2 * RESISTANCE)
    assert rejection_db(wrong, [30e6])[0] < 30


def test_swapped_phase_passes_the_image(monkeypatch):
    monkeypatch.setattr(model, "LAG", {lag: leg for leg, lag in model.LAG.items()})
    assert rejection_db(ideal_macro(), [30e6])[0] < -40


def test_last_q_pair_crossed_swaps_the_sequences():
    macro = ideal_macro()
    # crossed drains invert that pair alone
    crossed = replace(macro, pairs={**macro.pairs, (4, "q"): replace(macro.pairs[4, "q"], transconductance=np.full(8, -1e-3))})
    assert rejection_db(crossed, [30e6])[0] < -40


def test_stage_coupling_enters_as_cross_terms_only():
    macro = ideal_macro()
    coupled = replace(macro, couplings={(2, "gip", "dqn"): 1.5e-15})
    difference = model.admittance_matrix(coupled, [30e6], 4) - model.admittance_matrix(macro, [30e6], 4)
    first, second = model.NODE["g2", "ip"], model.NODE["d2", "qn"]
    expected = np.zeros_like(difference)
    expected[0, first, second] = expected[0, second, first] = -1j * 2 * np.pi * 30e6 * 1.5e-15
    assert np.allclose(difference, expected, rtol=0, atol=1e-24)


def test_coupling_from_one_phase_only_converts_the_image():
    macro = ideal_macro()
    coupled = replace(macro, couplings={(1, "gip", "gqp"): 20e-15})
    assert rejection_db(coupled, [30e6])[0] < rejection_db(macro, [30e6])[0] - 3


# MISMATCH

def test_no_sigma_leaves_the_die_alone():
    macro = ideal_macro()
    sigmas = model.Sigmas(resistance={stage: 0.0 for stage in model.STAGES}, capacitance={stage: 0.0 for stage in model.STAGES}, pair_gain=0.0, pair_phase=0.0)
    die = model.Mismatch.draw(np.random.default_rng(1), sigmas).apply(macro)
    assert rejection_db(die) == pytest.approx(rejection_db(macro), abs=1e-9)


def test_mismatch_draw_is_repeatable_and_lowers_rejection():
    macro = ideal_macro()
    sigmas = model.Sigmas(resistance={stage: 0.01 for stage in model.STAGES}, capacitance={stage: 0.001 for stage in model.STAGES}, pair_gain=0.01, pair_phase=0.002)
    first = model.Mismatch.draw(np.random.default_rng(7), sigmas).apply(macro)
    second = model.Mismatch.draw(np.random.default_rng(7), sigmas).apply(macro)
    assert rejection_db(first) == pytest.approx(rejection_db(second), abs=1e-12)
    assert rejection_db(first, [30e6])[0] < rejection_db(macro, [30e6])[0] - 3


# MISSING OR GARBLED PARAMETERS

def test_missing_pair_fails():
    macro = ideal_macro()
    pairs = {key: pair for key, pair in macro.pairs.items() if key != (2, "q")}
    with pytest.raises(ValueError, match="pair"):
        replace(macro, pairs=pairs)


def test_missing_wire_fails():
    macro = ideal_macro()
    with pytest.raises(ValueError, match="wire d3qn"):
        replace(macro, wires={net: value for net, value in macro.wires.items() if net != "d3qn"})


def test_nan_capacitance_fails():
    capacitance = ideal_arm(16e6).capacitance.copy()
    capacitance[5] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        with_arm(ideal_macro(), 1, "in", capacitance=capacitance)


def test_short_code_table_fails():
    with pytest.raises(ValueError, match="out of range"):
        with_arm(ideal_macro(), 3, "ip", capacitance=np.ones(7) * 1e-12)


def test_code_outside_the_bank_fails():
    with pytest.raises(ValueError, match="code 8"):
        model.solve(ideal_macro(), [30e6], 8)


# BLOCK FITS

def test_arm_fit_recovers_the_elements():
    omega = 2 * np.pi * 30e6
    resistance, bridge, capacitance, series = 6e3, 2e-15, 1.6e-12, 7.0
    own = -(1 / resistance + 1j * omega * bridge)
    lag = -1 / (series + 1 / (1j * omega * capacitance))
    assert blocks.arm_parameters(own, lag, omega) == pytest.approx((resistance, bridge, capacitance, series), rel=1e-9)


def boosted(freqs, gain=5e-4, zero=ZERO_HZ, pole=POLE_HZ):
    freqs = np.asarray(freqs, dtype=float)
    return gain * (1 + 1j * freqs / zero) / (1 + 1j * freqs / pole)


def pair_runs(transconductance, miller=20e-15, gate=70e-15, drain=(4.5e-4, 30e-15), freqs=PAIR_HZ):
    """Synthetic block runs over freqs at every code, with the Miller current in the forward and reverse runs."""
    omega = 2 * np.pi * np.array(freqs)
    run = (1j * omega * gate, transconductance - 1j * omega * miller, -1j * omega * miller, drain[0] + 1j * omega * drain[1])
    return {code: run for code in model.CODES}


def test_pair_without_boost_is_the_one_pole_form():
    pole = 5e9
    pair = ideal_pair(5e-4, denominator=(time_constant(pole), 0.0))
    freqs = np.array([20e6, 60e6, 1e9])
    assert pair.transfer(2 * np.pi * freqs, 4) == pytest.approx(5e-4 / (1 + 1j * freqs / pole), rel=1e-12)

    gain, numerator, denominator = blocks.rational_fit(PAIR_HZ, 5e-4 / (1 + 1j * np.array(PAIR_HZ) / pole), "pair")
    assert gain == pytest.approx(5e-4, rel=1e-9)
    assert numerator == pytest.approx([0, 0], abs=1e-21)
    assert denominator == pytest.approx([time_constant(pole), 0], rel=1e-6, abs=1e-24)


def test_pair_fit_returns_the_known_zero_and_pole():
    pair = blocks.pair_parameters(PAIR_HZ, pair_runs(boosted(PAIR_HZ)), 30e6)
    assert pair.transconductance == pytest.approx(np.full(8, 5e-4), rel=1e-9)
    assert pair.numerator[:, 0] == pytest.approx(np.full(8, time_constant(ZERO_HZ)), rel=1e-9)
    assert pair.denominator[:, 0] == pytest.approx(np.full(8, time_constant(POLE_HZ)), rel=1e-9)
    assert pair.numerator[:, 1] == pytest.approx(np.zeros(8), abs=1e-24)
    assert pair.miller_capacitance == pytest.approx(np.full(8, 20e-15), rel=1e-9)
    assert pair.input_capacitance == pytest.approx(np.full(8, 50e-15), rel=1e-9)
    assert pair.output_capacitance == pytest.approx(np.full(8, 10e-15), rel=1e-9)
    assert pair.load_conductance == pytest.approx(np.full(8, 4.5e-4), rel=1e-9)

    # between and beyond the fitted points
    freqs = np.array([25e6, 45e6, 80e6])
    assert pair.transfer(2 * np.pi * freqs, 3) == pytest.approx(boosted(freqs), rel=1e-9)


def test_pair_fit_returns_a_second_zero_and_pole():
    freqs = np.array(PAIR_HZ)
    values = boosted(freqs) * (1 + 1j * freqs / 30e6) / (1 + 1j * freqs / 55e6)
    gain, numerator, denominator = blocks.rational_fit(freqs, values, "pair")
    zeros, poles = time_constant(np.array([ZERO_HZ, 30e6])), time_constant(np.array([POLE_HZ, 55e6]))
    assert gain == pytest.approx(5e-4, rel=1e-6)
    assert numerator == pytest.approx([zeros.sum(), zeros.prod()], rel=1e-6)
    assert denominator == pytest.approx([poles.sum(), poles.prod()], rel=1e-6)


def test_pair_fit_falls_back_to_one_pole_when_the_second_pole_is_unstable():
    freqs = np.array(PAIR_HZ)
    # a small right half-plane pole far above the band, which the one-pole fit explains within 1 %
    values = boosted(freqs) / (1 - 1j * freqs / 2e9)
    gain, numerator, denominator = blocks.rational_fit(freqs, values, "pair")
    assert denominator[1] == 0 and numerator[1] == 0
    assert denominator[0] > 0
    fitted = gain * (1 + numerator[0] * 2j * np.pi * freqs) / (1 + denominator[0] * 2j * np.pi * freqs)
    assert fitted == pytest.approx(values, rel=0.01)


def test_pair_transfer_known_answer_at_60mhz():
    pair = ideal_pair(5e-4, numerator=(time_constant(ZERO_HZ), 0.0), denominator=(time_constant(POLE_HZ), 0.0))
    expected = 5e-4 * (1 + 1j * 60 / 45) / (1 + 1j * 60 / 126)
    assert pair.transfer(2 * np.pi * 60e6, 0) == pytest.approx(expected, rel=1e-12)
    # halving the boost gives the same pair at half the frequency
    assert pair.scaled(0.5).transfer(2 * np.pi * 60e6, 0) == pytest.approx(pair.transfer(2 * np.pi * 30e6, 0), rel=1e-12)


def test_pair_fit_catches_a_swapped_sign_or_a_factor_of_two():
    freqs = np.array(PAIR_HZ)
    with pytest.raises(ValueError, match="left half-plane"):
        blocks.rational_fit(freqs, np.conj(boosted(freqs)), "pair")
    with pytest.raises(ValueError, match="no positive"):
        blocks.rational_fit(freqs, -boosted(freqs), "pair")

    # a Miller current added where it should be taken off moves the fitted zero
    omega = 2 * np.pi * freqs
    runs = pair_runs(boosted(freqs))
    runs = {code: (gate, forward + 2j * omega * 20e-15, reverse, drain) for code, (gate, forward, reverse, drain) in runs.items()}
    assert blocks.pair_parameters(freqs, runs, 30e6).numerator[0, 0] != pytest.approx(time_constant(ZERO_HZ), rel=1e-3)

    # a zero at twice the frequency comes back as such
    _, numerator, denominator = blocks.rational_fit(freqs, boosted(freqs, zero=2 * ZERO_HZ), "pair")
    assert numerator[0] == pytest.approx(time_constant(2 * ZERO_HZ), rel=1e-9)
    assert denominator[0] == pytest.approx(time_constant(POLE_HZ), rel=1e-9)


def test_wanted_gain_follows_the_boost():
    macro = ideal_macro()
    lead = replace(macro, pairs={key: ideal_pair(numerator=(time_constant(ZERO_HZ), 0.0), denominator=(time_constant(POLE_HZ), 0.0))
                                 for key in macro.pairs})
    base = model.Die(macro, macro).figures(4, [20e6, 40e6])[1]
    gain = model.Die(lead, lead).figures(4, [20e6, 40e6])[1]
    expected = 4 * 20 * np.log10(np.abs(boosted([20e6, 40e6]) / 5e-4))
    assert gain - base == pytest.approx(expected, abs=1e-9)


def test_pair_fit_refuses_garbled_or_missing_input():
    freqs = np.array(PAIR_HZ)
    with pytest.raises(ValueError, match="three frequencies"):
        blocks.rational_fit(freqs[:2], boosted(freqs[:2]), "pair")
    with pytest.raises(ValueError, match="three frequencies"):
        blocks.rational_fit(freqs, boosted(freqs)[:4], "pair")
    garbled = boosted(freqs)
    garbled[2] = np.nan
    with pytest.raises(ValueError, match="nan"):
        blocks.rational_fit(freqs, garbled, "pair")
    with pytest.raises(ValueError, match="does not follow"):
        blocks.rational_fit(freqs, boosted(freqs) * np.array([1, -1, 1, -1, 1]), "pair")

    runs = pair_runs(boosted(freqs))
    with pytest.raises(ValueError, match="not 0 to 7"):
        blocks.pair_parameters(freqs, {code: run for code, run in runs.items() if code != 5}, 30e6)
    with pytest.raises(ValueError, match="no point at 30 MHz"):
        blocks.pair_parameters(freqs + 1e6, runs, 30e6)


def test_pair_tables_must_cover_every_code():
    macro = ideal_macro()
    short = replace(macro.pairs[1, "i"], input_capacitance=np.zeros(7))
    with pytest.raises(ValueError, match="each of the 8 codes"):
        replace(macro, pairs={**macro.pairs, (1, "i"): short})
    unstable = replace(macro.pairs[2, "q"], denominator=np.tile([-1e-9, 0.0], (8, 1)))
    with pytest.raises(ValueError, match="left half-plane"):
        replace(macro, pairs={**macro.pairs, (2, "q"): unstable})


# SECOND BAND

def test_pair_fit_spans_each_band_with_its_centre():
    assert PAIR_HZ == pytest.approx([20e6, 25e6, 30e6, 35e6, 40e6])
    assert blocks.pair_hz(SECOND) == pytest.approx([40e6, 50e6, 60e6, 70e6, 80e6])


def test_second_band_pair_taken_at_its_own_centre():
    freqs = blocks.pair_hz(SECOND)
    pair = blocks.pair_parameters(freqs, pair_runs(boosted(freqs), freqs=freqs), SECOND.centre_hz)
    assert pair.numerator[:, 0] == pytest.approx(np.full(8, time_constant(ZERO_HZ)), rel=1e-9)
    assert pair.denominator[:, 0] == pytest.approx(np.full(8, time_constant(POLE_HZ)), rel=1e-9)
    assert pair.miller_capacitance == pytest.approx(np.full(8, 20e-15), rel=1e-9)
    assert pair.input_capacitance == pytest.approx(np.full(8, 50e-15), rel=1e-9)
    # the first band's reference is not among the second band's points
    with pytest.raises(ValueError, match="no point at 30 MHz"):
        blocks.pair_parameters(freqs, pair_runs(boosted(freqs), freqs=freqs), FIRST.centre_hz)


def test_follower_taken_at_either_band_centre():
    pole, gain, capacitance = 400e6, 0.85, 30e-15
    for frequency in (FIRST.centre_hz, SECOND.centre_hz):
        measured = gain / (1 + 1j * frequency / pole)
        follower = blocks.follower_parameters(2e-6 + 2j * np.pi * frequency * capacitance, measured, frequency)
        assert follower.pole == pytest.approx(pole, rel=1e-9)
        assert follower.gain == pytest.approx(gain, rel=1e-9)
        assert follower.input_capacitance == pytest.approx(capacitance, rel=1e-9)


def test_follower_conductance_grows_from_the_macro_reference():
    follower = model.Follower(gain=1.0, pole=1e30, input_conductance=4e-6, input_capacitance=0.0)
    node = model.NODE["d4", "qn"]
    for band, expected in ((FIRST, [4e-6, 16e-6]), (SECOND, [1e-6, 4e-6])):
        macro = replace(ideal_macro(band=band), follower=follower)
        assert macro.reference_hz == band.centre_hz
        matrix = np.zeros((2, len(model.NODE), len(model.NODE)), dtype=complex)
        model.follower_stamp(matrix, 2 * np.pi * np.array([30e6, 60e6]), follower, [30e6, 60e6], macro.reference_hz)
        assert matrix[:, node, node].real == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("rc", [0.85, 1.0, 1.2])
def test_second_band_die_is_the_first_at_twice_the_frequency(rc):
    first, second = ideal_macro(rc), ideal_macro(rc, band=SECOND)
    first_die, second_die = model.Die(first, first), model.Die(second, second)
    assert second_die.band is SECOND
    # trimmed at 44 and 76 MHz, the same code as the first band at 22 and 38 MHz
    assert second_die.trim().code == first_die.trim().code == trim.search(ideal_measure(rc)).code
    for code in (1, 4):
        rejection, gain = second_die.figures(code)
        expected, expected_gain = first_die.figures(code)
        assert rejection.db == pytest.approx(ideal.rejection_db(FIRST.points, ideal.rc_of_code(code, rc)), abs=1e-6)
        assert rejection.db == pytest.approx(expected.db, abs=1e-6)
        assert gain == pytest.approx(expected_gain, abs=1e-9)


def test_second_band_trial_uses_its_own_frequencies():
    macro = ideal_macro(band=SECOND)
    trial = model.Die(macro, macro).trial(4)
    assert [trial.irr22_db, trial.irr38_db] == pytest.approx(ideal.rejection_db(trim.TRIM_HZ, ideal.rc_of_code(4)), abs=1e-6)
    # at the first band's frequencies the second band's networks are an octave off their notches
    assert trial.irr22_db - rejection_db(macro, [22e6])[0] > 10


def test_die_of_two_bands_fails():
    with pytest.raises(ValueError, match="band 1 for the trim and band 2"):
        model.Die(ideal_macro(), ideal_macro(band=SECOND))
    with pytest.raises(ValueError, match="band 2 for the trim and band 1"):
        model.Die(ideal_macro(band=SECOND), ideal_macro())


def test_macro_without_a_band_fails():
    with pytest.raises(ValueError, match="not a Band"):
        replace(ideal_macro(), band=2)


def test_phase_lead_cannot_be_fitted_to_a_pole():
    with pytest.raises(ValueError, match="no phase lag"):
        blocks.follower_parameters(1j * 1e-6, 0.84 + 0.01j, 30e6)


def test_wire_loads_from_the_route_loads(cases, tmp_path):
    loads = blocks.wire_loads(cases / "model" / "routes.spice")
    assert list(loads) == model.wire_nets()
    assert loads["inip"] == pytest.approx(5.25e-15)
    assert loads["d1qn"] == pytest.approx(10.5e-15)
    assert loads["d3ip"] == pytest.approx(13.75e-15)
    assert loads["d4in"] == pytest.approx(16.5e-15)
    with pytest.raises(ValueError, match="no route load for g2qp"):
        blocks.wire_loads(cases / "model" / "wire_missing.spice")
    with pytest.raises(ValueError, match="not understood: 'croute_d2in d2qn"):
        blocks.wire_loads(cases / "model" / "wire_garbled.spice")
    with pytest.raises(ValueError, match="not understood: 'croute_d3ip d3ip vss 1.375e-l4'"):
        blocks.wire_loads(cases / "model" / "wire_garbled_value.spice")
    with pytest.raises(FileNotFoundError, match="absent.spice"):
        blocks.wire_loads(tmp_path / "absent.spice")
