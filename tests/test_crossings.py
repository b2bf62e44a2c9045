import pytest

from patpoly import crossings

WHERE = "ff_bcs temp=-40.0 vdd=1.32"


@pytest.fixture
def run(cases):
    folder = cases / "crossings"
    return (folder / "sim.log").read_text(), (folder / "values.csv").read_text()


def test_verdicts_and_values(run):
    results = crossings.parse(*run, WHERE)
    assert set(results) == {"irr_band", "gain", "irr_30m_untrimmed", "headroom", "im3"}
    assert results["irr_band"].status == "met" and results["irr_band"].value == pytest.approx(62.458034)
    assert results["gain"].status == "missed" and results["gain"].value == pytest.approx(7.3662881)
    assert results["irr_30m_untrimmed"].status == "measured"
    assert results["headroom"].netlist == "schematic"
    assert results["im3"].status == "failed" and "python3 exited with 1" in results["im3"].reason


def test_verdicts_without_their_netlist(cases):
    """signoff 1.6c prints no netlist in its verdicts, so it comes from values.csv."""
    folder = cases / "crossings"
    log, values = (folder / "sim_plain.log").read_text(), (folder / "values.csv").read_text()
    results = crossings.parse(log, values, WHERE)
    assert results["gain"].status == "missed" and results["gain"].value == pytest.approx(7.3662881)
    assert results["headroom"].netlist == "schematic"
    with pytest.raises(ValueError, match="not at"):
        crossings.parse(log, values.replace("gain,ff_bcs temp=-40.0", "gain,ff_bcs temp=85.0"), WHERE)


def test_verdict_and_values_must_name_one_netlist(run):
    log, values = run
    with pytest.raises(ValueError, match="on the layout"):
        crossings.parse(log, values.replace("62.458034,dB,schematic", "62.458034,dB,layout"), WHERE)


def test_crossing_names_and_places():
    known = crossings.all_crossings()
    assert len(known) == 26
    assert known["ff_bcs_m40_132"].at() == (["temp=-40", "vdd=1.32"], WHERE)
    assert known["ss_wcs_85_108"].at()[1] == "ss_wcs temp=85.0 vdd=1.08"
    assert known["tt_vcm_m50"].at() == (["cm_offset=-0.05"], "tt cm_offset=-0.05")


@pytest.mark.parametrize("log_edit, values_edit", [
    (("row gain, missed on", "row gain, failed on"), None),
    (("7.366288 dB", "7.366288dB"), None),
    (("row headroom, met", "row headroom met"), None),
    (None, ("7.3662881", "7.5")),
    (None, ("62.458034", "sixty")),
    (None, ("row,where,value,unit,netlist", "row;where;value")),
    (None, ("irr_band,ff_bcs temp=-40.0", "irr_band,ff_bcs temp=85.0")),
    (None, ("headroom,", "headroom_min,")),
    (("at ff_bcs temp=-40.0 vdd=1.32\nrow headroom", "at ff_bcs temp=85.0 vdd=1.32\nrow headroom"), None),
])
def test_garbled_output_fails(run, log_edit, values_edit):
    log, values = run
    if log_edit:
        assert log_edit[0] in log
        log = log.replace(*log_edit)
    if values_edit:
        assert values_edit[0] in values
        values = values.replace(*values_edit)
    with pytest.raises(ValueError):
        crossings.parse(log, values, WHERE)


# BOTH BANDS

def test_every_band_two_bench_runs_beside_its_first_band_bench():
    benches = {bench["name"] for data in crossings.config_files(crossings.CONFIG) for bench in data.get("bench", [])}
    for bench in [name for name in crossings.BENCHES if not name.endswith("_band2")]:
        if f"{bench}_band2" in benches:
            assert f"{bench}_band2" in crossings.BENCHES
            assert len(crossings.BENCHES[f"{bench}_band2"]) == len(crossings.BENCHES[bench])
    assert list(crossings.BENCHES).index("irr_band2") == list(crossings.BENCHES).index("irr") + 1


def test_every_column_names_a_row_of_its_own_bench():
    rows = crossings.config_rows(crossings.CONFIG)
    for bench, columns in crossings.BENCHES.items():
        for name in crossings.bench_rows([bench]):
            assert rows[name]["figure"].split(".")[0] == bench, name
    assert rows["band2_irr_60m"]["figure"] == "irr_band2.irr_60m_db"
    assert rows["gain_band2"]["figure"] == "irr_band2.gain_60m_db"
