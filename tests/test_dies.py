import json

import numpy as np
import pytest

from patpoly import dies, ideal, model
from test_model import ideal_macro


def figures(resistance, capacitance, gain):
    """Block figures of one sample from per-arm and per-pair lists in the model's order."""
    arms = [(stage, leg) for stage in model.STAGES for leg in model.LEGS]
    pairs = [(stage, side) for stage in model.STAGES for side in model.PAIRS]
    values = {}
    for (stage, leg), r, c in zip(arms, resistance, capacitance):
        values[f"r_{stage}{leg}_ohm"] = r
        values[f"c_{stage}{leg}_ff"] = c
    for (stage, side), g in zip(pairs, gain):
        values[f"gain_{stage}{side}"] = abs(g)
        values[f"phase_{stage}{side}_mrad"] = 1e3 * np.angle(g)
    return values


def test_sigmas_of_known_spreads():
    random = np.random.default_rng(3)
    samples = []
    for _ in range(400):
        resistance = 6e3 * (1 + 0.004 * random.standard_normal(16)) * (1 + 0.05 * random.standard_normal())
        capacitance = np.repeat([1600.0, 1200.0, 770.0, 580.0], 4) * (1 + 0.001 * random.standard_normal(16))
        gain = 1.2 * (1 + 0.003 * random.standard_normal(8)) * np.exp(0.002j * random.standard_normal(8))
        samples.append(figures(resistance, capacitance, gain))
    sigmas = dies.sigmas_from(samples)
    # the common factor of each sample is process, not mismatch, so it must drop out
    assert sigmas.resistance == pytest.approx(0.004, rel=0.05)
    assert all(value == pytest.approx(0.001, rel=0.1) for value in sigmas.capacitance.values())
    assert sigmas.pair_gain == pytest.approx(0.003, rel=0.1)
    assert sigmas.pair_phase == pytest.approx(0.002, rel=0.1)


def test_spread_in_one_stage_only():
    capacitance = np.repeat([1600.0, 1200.0, 770.0, 580.0], 4)
    first, second = capacitance.copy(), capacitance.copy()
    first[4:8] *= [1.01, 0.99, 1.01, 0.99]
    second[4:8] *= [0.99, 1.01, 0.99, 1.01]
    samples = [figures(np.full(16, 6e3), first, np.ones(8)), figures(np.full(16, 6e3), second, np.ones(8))]
    sigmas = dies.sigmas_from(samples)
    assert sigmas.capacitance[2] == pytest.approx(0.01 * np.sqrt(4 / 3), rel=1e-9)
    assert sigmas.capacitance[1] == sigmas.capacitance[3] == sigmas.capacitance[4] == 0
    assert sigmas.resistance == 0


def test_missing_block_figure_fails():
    sample = figures(np.full(16, 6e3), np.full(16, 1e3), np.ones(8))
    del sample["c_3qn_ff"]
    with pytest.raises(KeyError):
        dies.sigmas_from([sample])


def test_sigmas_file_missing_or_garbled(tmp_path):
    with pytest.raises(SystemExit, match="no block sigmas"):
        dies.read_sigmas(tmp_path / "sigmas.json")
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps({"resistance": 0.004, "capacitance": {"1": 0.001}, "pair_gain": 0.003, "pair_phase": 0.002}))
    with pytest.raises(SystemExit, match="not understood"):
        dies.read_sigmas(path)
    path.write_text(json.dumps({"resistance": "nan", "capacitance": {str(stage): 0.001 for stage in model.STAGES},
                                "pair_gain": 0.003, "pair_phase": 0.002}))
    with pytest.raises(SystemExit, match="not a small positive"):
        dies.read_sigmas(path)


@pytest.mark.parametrize("rc", [0.81, 1.0, 1.21])
def test_ideal_die_figures(rc):
    macro = ideal_macro(rc)
    result = dies.die_figures(model.Die(macro, macro))
    band = {code: ideal.rejection_db(dies.BAND, ideal.rc_of_code(code, rc)).min() for code in model.CODES}
    assert result["irr_band_trimmed_db"] == pytest.approx(band[result["code"]], abs=1e-6)
    assert result["irr_band_untrimmed_db"] == pytest.approx(band[4], abs=1e-6)
    assert result["loss_db"] == pytest.approx(max(band.values()) - band[result["code"]], abs=1e-6)
    assert result["trials"] <= 4


def test_stage_shares_point_at_the_mismatched_stage():
    macro = ideal_macro()
    mismatch = model.Mismatch(resistance={(2, "qp"): 1.01})
    shares = dies.stage_shares(mismatch, macro, 4)
    assert shares["converted_stage2_db"] > -90
    assert all(shares[f"converted_stage{stage}_db"] < -200 for stage in (1, 3, 4))
