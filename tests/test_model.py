from dataclasses import replace

import numpy as np
import pytest

from conftest import ideal_measure
from patpoly import blocks, ideal, measure, model, trim

RESISTANCE = 6e3
FREQS = np.array([20e6, 22e6, 30e6, 38e6, 40e6])


def ideal_arm(notch_hz, rc=1.0):
    capacitance = np.array([ideal.rc_of_code(code, rc) for code in model.CODES]) / (2 * np.pi * notch_hz * RESISTANCE)
    return model.Arm(resistance=RESISTANCE, bridge=0.0, capacitance=capacitance,
                     switch_resistance=np.zeros(8), output_shunt=np.zeros(8))


def ideal_macro(rc=1.0, notches_mhz=ideal.NOTCHES_MHZ):
    """Ideal pairs and follower, no parasitics, notches at the given frequencies for RC at nominal."""
    networks = {stage: model.Network(arms={leg: ideal_arm(notch * 1e6, rc) for leg in model.LEGS},
                                     input_shunt={leg: np.zeros(8) for leg in model.LEGS})
                for stage, notch in zip(model.STAGES, notches_mhz)}
    pair = model.Pair(transconductance=1e-3, pole=1e30, load_conductance=1 / 2.4e3, output_capacitance=0.0,
                      input_conductance=0.0, input_capacitance=0.0, miller_capacitance=0.0)
    return model.Macro(networks=networks, pairs={(stage, side): pair for stage in model.STAGES for side in model.PAIRS},
                       follower=model.Follower(gain=1.0, pole=1e30, input_conductance=0.0, input_capacitance=0.0),
                       wires={net: 0.0 for net in model.wire_nets()})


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
    crossed = replace(macro, pairs={**macro.pairs, (4, "q"): replace(macro.pairs[4, "q"], transconductance=-1e-3)})
    assert rejection_db(crossed, [30e6])[0] < -40


# MISMATCH

def test_no_sigma_leaves_the_die_alone():
    macro = ideal_macro()
    sigmas = model.Sigmas(resistance=0.0, capacitance={stage: 0.0 for stage in model.STAGES}, pair_gain=0.0, pair_phase=0.0)
    die = model.Mismatch.draw(np.random.default_rng(1), sigmas).apply(macro)
    assert rejection_db(die) == pytest.approx(rejection_db(macro), abs=1e-9)


def test_mismatch_draw_is_repeatable_and_lowers_rejection():
    macro = ideal_macro()
    sigmas = model.Sigmas(resistance=0.002, capacitance={stage: 0.001 for stage in model.STAGES}, pair_gain=0.002, pair_phase=0.002)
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
    omega = 2 * np.pi * blocks.FREQUENCY
    resistance, bridge, capacitance, series = 6e3, 2e-15, 1.6e-12, 7.0
    own = -(1 / resistance + 1j * omega * bridge)
    lag = -1 / (series + 1 / (1j * omega * capacitance))
    assert blocks.arm_parameters(own, lag, omega) == pytest.approx((resistance, bridge, capacitance, series), rel=1e-9)


def test_pair_fit_recovers_the_pole():
    omega = 2 * np.pi * blocks.FREQUENCY
    transconductance = 5e-4 / (1 + 1j * blocks.FREQUENCY / 5e9)
    miller = 20e-15
    pair = blocks.pair_parameters(gate=1j * omega * 70e-15, forward=transconductance - 1j * omega * miller,
                                  reverse=-1j * omega * miller, drain=4.5e-4 + 1j * omega * 30e-15)
    assert pair.pole == pytest.approx(5e9, rel=1e-6)
    assert pair.transconductance == pytest.approx(5e-4, rel=1e-9)
    assert pair.input_capacitance == pytest.approx(50e-15, rel=1e-9)
    assert pair.output_capacitance == pytest.approx(10e-15, rel=1e-9)


def test_phase_lead_cannot_be_fitted_to_a_pole():
    with pytest.raises(ValueError, match="no phase lag"):
        blocks.follower_parameters(1j * 1e-6, 0.84 + 0.01j)


def test_wire_loads_from_the_top_level(cases):
    loads = blocks.wire_loads()
    assert loads["inip"] == pytest.approx(8e-15)
    assert loads["d1qn"] == pytest.approx(20e-15)
    assert loads["d4in"] == pytest.approx(12e-15)
    with pytest.raises(ValueError, match="no wire load for g2qp"):
        blocks.wire_loads(cases / "model" / "wire_missing.spice")
    with pytest.raises(ValueError, match="not understood"):
        blocks.wire_loads(cases / "model" / "wire_garbled.spice")
