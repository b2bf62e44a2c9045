import json

import numpy as np
import pytest

from patpoly import dies, ideal, model
from patpoly.bands import FIRST, SECOND
from patpoly.runlogs import SAMPLES
from test_model import ideal_macro


def figures(resistance, capacitance, gain, band=FIRST):
    """Block figures of one sample in one band from per-arm and per-pair lists in the model's order."""
    ending = dies.suffix(band)
    arms = [(stage, leg) for stage in model.STAGES for leg in model.LEGS]
    pairs = [(stage, side) for stage in model.STAGES for side in model.PAIRS]
    values = {}
    for (stage, leg), r, c in zip(arms, resistance, capacitance):
        values[f"r_{stage}{leg}{ending}_ohm"] = r
        values[f"c_{stage}{leg}{ending}_ff"] = c
    for (stage, side), g in zip(pairs, gain):
        values[f"gain_{stage}{side}{ending}"] = abs(g)
        values[f"phase_{stage}{side}{ending}_mrad"] = 1e3 * np.angle(g)
    return values


def test_sigmas_of_known_spreads():
    random = np.random.default_rng(3)
    samples = []
    for _ in range(400):
        resistance = 6e3 * (1 + np.repeat([0.0025, 0.004, 0.004, 0.004], 4) * random.standard_normal(16)) * (1 + 0.05 * random.standard_normal())
        capacitance = np.repeat([1600.0, 1200.0, 770.0, 580.0], 4) * (1 + 0.001 * random.standard_normal(16))
        gain = 1.2 * (1 + 0.003 * random.standard_normal(8)) * np.exp(0.002j * random.standard_normal(8))
        samples.append(figures(resistance, capacitance, gain))
    sigmas = dies.sigmas_from(samples)
    # the common factor of each sample is process, not mismatch, so it must drop out
    assert sigmas.resistance[1] == pytest.approx(0.0025, rel=0.1)
    assert all(sigmas.resistance[stage] == pytest.approx(0.004, rel=0.1) for stage in (2, 3, 4))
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
    assert all(value == 0 for value in sigmas.resistance.values())


def test_missing_block_figure_fails():
    sample = figures(np.full(16, 6e3), np.full(16, 1e3), np.ones(8))
    del sample["c_3qn_ff"]
    with pytest.raises(KeyError):
        dies.sigmas_from([sample])


def test_sigmas_file_missing_or_garbled(tmp_path):
    with pytest.raises(SystemExit, match="no block sigmas"):
        dies.read_sigmas(tmp_path / "sigmas.json")
    whole = {"resistance": {str(stage): 0.004 for stage in model.STAGES}, "capacitance": {str(stage): 0.001 for stage in model.STAGES},
             "pair_gain": 0.003, "pair_phase": 0.002}
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps({"bands": {"1": {**whole, "capacitance": {"1": 0.001}}, "2": whole}}))
    with pytest.raises(SystemExit, match="band 1 sigmas not understood"):
        dies.read_sigmas(path)
    assert dies.read_sigmas(path, SECOND).capacitance[4] == 0.001
    path.write_text(json.dumps({"bands": {"1": whole, "2": {**whole, "resistance": {"1": "nan", "2": 0.004, "3": 0.004, "4": 0.004}}}}))
    assert dies.read_sigmas(path).resistance[1] == 0.004
    with pytest.raises(SystemExit, match="a band 2 sigma is not a small positive"):
        dies.read_sigmas(path, SECOND)
    # a file of the first band alone, as written before the second band
    path.write_text(json.dumps(whole))
    with pytest.raises(SystemExit, match="not understood"):
        dies.read_sigmas(path)


def blocks_run(folder, samples):
    """A blocks run folder at tt whose sample logs print the given figures."""
    for number, values in enumerate(samples, 1):
        log = folder / "spec" / "blocks" / f"tt_sample_{number}" / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text("".join(f"{name} = {float(value)!r}\n" for name, value in values.items()))
    return folder


@pytest.mark.parametrize("spread", [(2, 3), (3, 2)])
def test_each_band_keeps_its_own_sigmas(tmp_path, spread):
    capacitance = np.repeat([1600.0, 1200.0, 770.0, 580.0], 4)
    samples = []
    for number in range(SAMPLES):
        sign = 1 if number % 2 else -1
        values = {}
        for band, stage, size in ((FIRST, spread[0], 0.01), (SECOND, spread[1], 0.02)):
            bank = capacitance.copy() / band.scale
            bank[4 * (stage - 1):4 * stage] *= 1 + sign * size * np.array([1, -1, 1, -1])
            values |= figures(np.full(16, 6e3), bank, np.ones(8), band)
        samples.append(values)
    path = tmp_path / "sigmas.json"
    written = dies.write_sigmas(blocks_run(tmp_path / "run", samples), path)
    for band, stage, size in ((FIRST, spread[0], 0.01), (SECOND, spread[1], 0.02)):
        sigmas = dies.read_sigmas(path, band)
        assert sigmas == written[band.number]
        assert sigmas.capacitance[stage] == pytest.approx(size * np.sqrt(4 / 3), rel=1e-9)
        assert all(sigmas.capacitance[other] == pytest.approx(0, abs=1e-12) for other in model.STAGES if other != stage)


def test_second_band_figures_missing_fail(tmp_path):
    samples = [figures(np.full(16, 6e3), np.full(16, 1e3), np.ones(8)) for _ in range(SAMPLES)]
    with pytest.raises(Exception, match="r_1ip_band2_ohm is missing"):
        dies.write_sigmas(blocks_run(tmp_path / "run", samples), tmp_path / "sigmas.json")
    assert not (tmp_path / "sigmas.json").exists()


@pytest.mark.parametrize("rc", [0.81, 1.0, 1.21])
@pytest.mark.parametrize("band", [FIRST, SECOND])
def test_ideal_die_figures(rc, band):
    macro = ideal_macro(rc, band=band)
    result = dies.die_figures(model.Die(macro, macro))
    # the second band's ideal networks are the first band's at twice the frequency
    band_minimum = {code: ideal.rejection_db(FIRST.points, ideal.rc_of_code(code, rc)).min() for code in model.CODES}
    assert result["irr_band_trimmed_db"] == pytest.approx(band_minimum[result["code"]], abs=1e-6)
    assert result["irr_band_untrimmed_db"] == pytest.approx(band_minimum[4], abs=1e-6)
    assert result["loss_db"] == pytest.approx(max(band_minimum.values()) - band_minimum[result["code"]], abs=1e-6)
    key = "irr_30m_untrimmed_db" if band is FIRST else "irr_60m_untrimmed_db"
    assert result[key] == pytest.approx(ideal.rejection_db([30e6], ideal.rc_of_code(4, rc))[0], abs=1e-6)
    assert result["trials"] <= 4


def test_stage_shares_point_at_the_mismatched_stage():
    macro = ideal_macro()
    mismatch = model.Mismatch(resistance={(2, "qp"): 1.01})
    shares = dies.stage_shares(mismatch, macro, 4)
    assert shares["converted_stage2_db"] > -90
    assert all(shares[f"converted_stage{stage}_db"] < -200 for stage in (1, 3, 4))


# NOTCH ORDER

SIGMAS = model.Sigmas(resistance={1: 0.0015, 2: 0.002, 3: 0.002, 4: 0.002}, capacitance={1: 0.0003, 2: 0.0004, 3: 0.0005, 4: 0.0006}, pair_gain=0.003, pair_phase=1e-4)


def test_identity_order_is_the_drawn_macro():
    macro = ideal_macro()
    same = dies.permuted(macro, dies.TODAY)
    assert all(same.networks[stage] is macro.networks[stage] for stage in model.STAGES)
    assert dies.trimmed_figures(model.Die(same, same)) == dies.trimmed_figures(model.Die(macro, macro))


def test_networks_move_and_the_rest_stays():
    macro = ideal_macro()
    moved = dies.permuted(macro, (3, 1, 2, 4))
    assert [moved.networks[position] is macro.networks[network] for position, network in zip(model.STAGES, (3, 1, 2, 4))] == [True] * 4
    assert moved.pairs is macro.pairs and moved.wires is macro.wires and moved.follower is macro.follower
    assert dies.order_name((3, 1, 2, 4)) == "16-34-22-45"
    assert dies.parse_order("16-34-22-45") == (3, 1, 2, 4)


def test_identity_order_draws_the_dies_bench_dies():
    draw = dies.standard_draw(np.random.default_rng(11))
    mismatch = dies.order_mismatch(draw, SIGMAS, dies.TODAY, 1)
    expected = model.Mismatch.draw(np.random.default_rng(11), model.Sigmas(SIGMAS.resistance, SIGMAS.capacitance, SIGMAS.pair_gain, SIGMAS.pair_phase))
    for name in ("resistance", "capacitance", "pair"):
        assert getattr(mismatch, name) == pytest.approx(getattr(expected, name), abs=1e-15)


def test_area_scales_the_first_position_and_capacitors_follow_their_network():
    draw = dies.standard_draw(np.random.default_rng(5))
    one = dies.order_mismatch(draw, SIGMAS, (3, 1, 2, 4), 1)
    four = dies.order_mismatch(draw, SIGMAS, (3, 1, 2, 4), 4)
    resistance, capacitance, _ = draw
    for (stage, leg), value in resistance.items():
        expected = 0.5 if stage == 1 else 1.0
        assert four.resistance[stage, leg] - 1 == pytest.approx(expected * (one.resistance[stage, leg] - 1), rel=1e-12)
        assert one.capacitance[stage, leg] - 1 == pytest.approx(SIGMAS.capacitance[(3, 1, 2, 4)[stage - 1]] * capacitance[stage, leg], rel=1e-12)
    assert four.capacitance == one.capacitance and four.pair == one.pair


@pytest.mark.parametrize("order", [(1, 1, 3, 4), (1, 2, 3), (0, 1, 2, 3), ("1", 2, 3, 4)])
def test_garbled_order_fails(order):
    with pytest.raises(ValueError, match="not a permutation"):
        dies.permuted(ideal_macro(), order)


@pytest.mark.parametrize("text", ["16-22-35-45", "16-22-34", "16-16-34-45", "", "34,16,22,45"])
def test_garbled_order_name_fails(text):
    with pytest.raises(ValueError):
        dies.parse_order(text)


@pytest.mark.parametrize("factor", [0.5, 0, float("nan")])
def test_area_factor_below_one_fails(factor):
    with pytest.raises(ValueError, match="area factor"):
        dies.order_mismatch(dies.standard_draw(np.random.default_rng(1)), SIGMAS, dies.TODAY, factor)


def test_trimmed_figures_agree_with_the_dies_bench():
    macro = ideal_macro(1.1)
    die = model.Die(macro, macro)
    figures, expected = dies.trimmed_figures(die), dies.die_figures(die)
    assert figures["code"] == expected["code"]
    assert figures["irr_band_db"] == pytest.approx(expected["irr_band_trimmed_db"], abs=1e-9)
    assert figures["irr_30m_db"] == pytest.approx(expected["irr_30m_trimmed_db"], abs=1e-9)


def test_no_mismatch_study_repeats_the_clean_die():
    macro = ideal_macro()
    zero = model.Sigmas(resistance={stage: 0.0 for stage in model.STAGES}, capacitance={stage: 0.0 for stage in model.STAGES}, pair_gain=0.0, pair_phase=0.0)
    results = dies.order_study(model.Die(macro, macro), zero, orders=[dies.TODAY, (3, 1, 2, 4)], factors=(1, 4), dies=3)
    assert [(result["order"], result["area_factor"]) for result in results] == [("34-22-16-45", 1), ("34-22-16-45", 4),
                                                                                 ("16-34-22-45", 1), ("16-34-22-45", 4)]
    for result in results:
        assert result["dies"]["irr_band_db"] == pytest.approx([result["nominal"]["irr_band_db"]] * 3, abs=1e-9)


def test_order_records_missing_or_short(tmp_path):
    with pytest.raises(dies.StepFailed, match="missing"):
        dies.order_records(tmp_path, "tt")
    folder = tmp_path / "spec" / "order" / "tt"
    folder.mkdir(parents=True)
    result = {"order": "16-22-34-45", "area_factor": 1, "nominal": {}, "dies": {"irr_30m_db": [60.0]}}
    (folder / "order.json").write_text(json.dumps({"results": [result]}))
    with pytest.raises(dies.StepFailed, match="1 of the 72"):
        dies.order_records(tmp_path, "tt")
    results = [{**result, "order": dies.order_name(order), "area_factor": factor} for order in dies.ORDERS for factor in dies.AREA_FACTORS]
    (folder / "order.json").write_text(json.dumps({"results": results}))
    with pytest.raises(dies.StepFailed, match="other than 1000 dies"):
        dies.order_records(tmp_path, "tt")


def test_order_record_names_the_recommendation(tmp_path, monkeypatch):
    monkeypatch.setattr(dies, "ORDER_DIES", 3)
    macro = ideal_macro()
    results = dies.order_study(model.Die(macro, macro), SIGMAS, dies=3)
    records = {(result["order"], result["area_factor"]): result for result in results}
    path = tmp_path / "notch_order.md"
    dies.write_order_report(["signoff sim"], {1: SIGMAS}, records, {}, None, path)
    text = path.read_text()
    assert "Order 22-34-16-45 with 4 times" in text and "## Failure" not in text
    dies.write_order_report(["signoff sim"], None, None, {}, "the blocks bench failed", path)
    assert "The target stopped: the blocks bench failed" in path.read_text()


# BOTH BANDS

def test_die_count_from_the_environment(monkeypatch):
    monkeypatch.delenv(dies.DIES_VARIABLE, raising=False)
    assert dies.die_count() == dies.DIES
    monkeypatch.setenv(dies.DIES_VARIABLE, "12")
    assert dies.die_count() == 12
    for text in ("0", "-3", "ten", "", "2.5"):
        monkeypatch.setenv(dies.DIES_VARIABLE, text)
        with pytest.raises(SystemExit, match="not a count of dies"):
            dies.die_count()


def test_a_die_keeps_its_deviations_in_both_bands():
    draws = [dies.standard_draw(np.random.default_rng(seed)) for seed in (3, 4)]
    doubled = model.Sigmas({stage: 2 * value for stage, value in SIGMAS.resistance.items()},
                           {stage: 2 * value for stage, value in SIGMAS.capacitance.items()}, SIGMAS.pair_gain, SIGMAS.pair_phase)
    first = dies.band_dies(model.Die(ideal_macro(), ideal_macro()), SIGMAS, draws)
    second = dies.band_dies(model.Die(ideal_macro(band=SECOND), ideal_macro(band=SECOND)), doubled, draws)
    for one, two in zip(first, second):
        for arm, value in one["mismatch"]["resistance"].items():
            assert two["mismatch"]["resistance"][arm] - 1 == pytest.approx(2 * (value - 1), rel=1e-12)
        assert two["mismatch"]["pair"] == one["mismatch"]["pair"]
        assert "irr_30m_trimmed_db" in one and "irr_60m_trimmed_db" in two


def band_records(count=2):
    """Each band's dies on the ideal macro, count of them."""
    draws = [dies.standard_draw(np.random.default_rng(seed)) for seed in range(count)]
    return {band.number: dies.band_dies(model.Die(ideal_macro(band=band), ideal_macro(band=band)), SIGMAS, draws)
            for band in (FIRST, SECOND)}


@pytest.mark.parametrize("worst", [(0, 1), (1, 0)])
def test_yield_record_has_a_band_column(tmp_path, monkeypatch, worst):
    monkeypatch.setattr(dies, "DIES", 2)
    records = band_records()
    for number, index in zip((1, 2), worst):
        records[number][index]["irr_band_trimmed_db"] = 37.5 + number
        records[number][1 - index]["irr_band_trimmed_db"] = 45.0
    dies.write_report(["signoff sim"], {1: SIGMAS, 2: SIGMAS}, {1: [60.0, 58.0], 2: [55.0, 57.0]}, {"tt": records}, None, tmp_path)
    text = (tmp_path / "yield.md").read_text()
    assert "| 20 to 40 MHz | tt | 50.0 % |" in text and "| 40 to 80 MHz | tt | 50.0 % |" in text
    assert f"- 20 to 40 MHz, tt: die {worst[0]}, " in text and f"- 40 to 80 MHz, tt: die {worst[1]}, " in text
    assert "misses the band row on 2 dies" in text
    assert "| 40 to 80 MHz | 60 | transistors | 2 | 56.0 | 1.4 | 55.0 |" in text
    data = json.loads((tmp_path / "yield.json").read_text())
    assert data["bands"]["1"]["transistor_irr_30m_db"] == [60.0, 58.0]
    assert data["bands"]["2"]["trim_mhz"] == [44.0, 76.0]
    assert data["bands"]["2"]["corners"]["tt"]["irr_band_trimmed_db"][worst[1]] == 39.5
    assert len(data["bands"]["2"]["corners"]["tt"]["irr_60m_trimmed_db"]) == 2


def test_corner_records_need_both_bands(tmp_path, monkeypatch):
    monkeypatch.setattr(dies, "DIES", 2)
    folder = tmp_path / "spec" / "dies" / "tt"
    folder.mkdir(parents=True)
    records = band_records()
    (folder / "dies.json").write_text(json.dumps({"dies": 2, "bands": {"1": records[1], "2": records[2]}}))
    assert [len(values) for values in dies.corner_records(tmp_path, "tt").values()] == [2, 2]
    (folder / "dies.json").write_text(json.dumps({"dies": 2, "bands": {"1": records[1]}}))
    with pytest.raises(dies.StepFailed, match="no dies for bands 1, 2"):
        dies.corner_records(tmp_path, "tt")
    (folder / "dies.json").write_text(json.dumps(records[1]))
    with pytest.raises(dies.StepFailed, match="no dies for bands"):
        dies.corner_records(tmp_path, "tt")
    (folder / "dies.json").write_text(json.dumps({"dies": 2, "bands": {"1": records[1], "2": records[2][:1]}}))
    with pytest.raises(dies.StepFailed, match="1 dies in band 2, not 2"):
        dies.corner_records(tmp_path, "tt")
