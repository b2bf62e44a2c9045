import json

import pytest

from patpoly import plots
from patpoly.bands import FIRST, SECOND
from patpoly.runlogs import SAMPLES, FigureError, Log, Run

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


@pytest.fixture
def case(cases):
    return cases / "plots"


def is_png(path):
    return path.is_file() and path.read_bytes()[:8] == PNG_SIGNATURE


def sample_run(folder, count=SAMPLES):
    """Run folder holding only irr mismatch samples at tt, sample N at 40 + N dB."""
    for number in range(1, count + 1):
        log = folder / "spec" / "irr" / f"tt_sample_{number}" / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"code = 4\nirr_30m_db = {40 + number}\n")
    return folder


# PARSER

def test_reads_exactly_the_known_figures(case):
    log = Log.read(case / "run" / "spec" / "irr" / "tt" / "command.log")
    assert set(log.lines) == {"code", "irr_min_db", "irr_30m_db", "gain_30m_db", "irr_25m_db", "irr_25m_untrimmed_db"}
    assert log.figure("code") == 4
    assert log.figure("irr_min_db") == 61.6307
    assert log.figure("irr_30m_db") == 62.7256
    assert log.figure("gain_30m_db") == 3.60444
    assert log.figure("irr_25m_untrimmed_db") == 64.1305


def test_run_reads_curve_by_corner(case):
    run = Run(case / "run")
    assert list(run.curve("trim", "slow_cold", "irr_min_code{}_db", plots.CODES)) == \
        [41.2, 46.9, 52.3, 57.4, 61.5, 61.7, 61.6, 61.2]
    assert run.figure("trim", "tt", "code") == 4


def test_missing_figure_raises(case):
    log = Log.read(case / "run" / "spec" / "irr" / "tt" / "command.log")
    with pytest.raises(FigureError, match="irr_31m_db is missing"):
        log.figure("irr_31m_db")


def test_missing_log_raises(case):
    with pytest.raises(FigureError, match="no such log"):
        Run(case / "run").figure("irr", "fast_hot", "code")


def test_repeated_figure_raises(case):
    with pytest.raises(FigureError, match="printed 2 times"):
        Log.read(case / "repeated.log").figure("irr_30m_db")


@pytest.mark.parametrize("name, message", [("irr_25m_db", "'abc' is not a number"), ("irr_26m_db", "not finite")])
def test_garbled_value_raises(case, name, message):
    with pytest.raises(FigureError, match=message):
        Log.read(case / "garbled.log").figure(name)


def test_samples_must_be_complete(tmp_path):
    run = Run(sample_run(tmp_path, SAMPLES - 1))
    with pytest.raises(FigureError, match=rf"missing \[{SAMPLES}\]"):
        run.samples("irr", "tt")


# PLOTS

def test_codes_plot_is_a_png(case, tmp_path):
    path = tmp_path / "codes.png"
    plots.codes(Run(case / "run"), ["tt", "slow_cold"], "case run", path)
    assert is_png(path)


def test_mismatch_plot_is_a_png(case, tmp_path):
    path = tmp_path / "mismatch.png"
    plots.mismatch(Run(sample_run(tmp_path / "run")), case / "yield.json", "case run", path)
    assert is_png(path)


def test_mismatch_plot_needs_yield_file(tmp_path):
    with pytest.raises(FigureError, match="no such file"):
        plots.mismatch(Run(sample_run(tmp_path / "run")), tmp_path / "yield.json", "case run", tmp_path / "mismatch.png")
    assert not (tmp_path / "mismatch.png").exists()


def test_yield_file_with_a_bad_die_raises(case, tmp_path):
    data = json.loads((case / "yield.json").read_text())
    data["bands"]["1"]["corners"]["tt"]["irr_30m_trimmed_db"][3] = None
    broken = tmp_path / "yield.json"
    broken.write_text(json.dumps(data))
    with pytest.raises(FigureError, match="not a finite number"):
        plots.read_dies(broken, "tt", "irr_30m_trimmed_db")
    assert plots.read_dies(broken, "tt", "irr_60m_trimmed_db", SECOND)[3] == 53.8


def test_yield_file_read_by_band(case, tmp_path):
    assert plots.read_dies(case / "yield.json", "tt", "irr_band_trimmed_db")[0] == 46.7
    assert plots.read_dies(case / "yield.json", "tt", "irr_band_trimmed_db", SECOND)[0] == 45.5
    with pytest.raises(FigureError, match="no bands.2.corners.tt.irr_30m_trimmed_db"):
        plots.read_dies(case / "yield.json", "tt", "irr_30m_trimmed_db", SECOND)
    # a record of the first band alone, as written before the second band
    data = json.loads((case / "yield.json").read_text())
    old = tmp_path / "yield.json"
    old.write_text(json.dumps({"corners": data["bands"]["1"]["corners"]}))
    with pytest.raises(FigureError, match="no bands.1.corners.tt"):
        plots.read_dies(old, "tt", "irr_30m_trimmed_db")


def test_main_writes_what_it_can_and_fails(case, tmp_path):
    out = tmp_path / "plots"
    status = plots.main(["--run", str(case / "run"), "--label", "case run", "--yield", str(tmp_path / "yield.json"),
                         "--out", str(out), "--plots", "codes,mismatch", "--corners", "tt,slow_cold"])
    assert status == 1
    assert is_png(out / "codes.png")
    assert not (out / "mismatch.png").exists()


def test_main_fails_on_a_corner_without_logs(case, tmp_path):
    status = plots.main(["--run", str(case / "run"), "--label", "case run", "--out", str(tmp_path), "--plots", "codes"])
    assert status == 1
    assert not (tmp_path / "codes.png").exists()


# BOTH BANDS

def band_run(folder, bands=(FIRST, SECOND), corners=("tt", "slow_cold"), left_out=None):
    """Run folder with the irr bench of each band at the corners: rejection 50 dB + MHz / 10, gain 3 dB - MHz / 100."""
    for band in bands:
        for corner in corners:
            lines = ["code = 4"]
            for megahertz in plots.band_mhz(band):
                lines += [f"irr_{megahertz}m_db = {50 + megahertz / 10}", f"irr_{megahertz}m_untrimmed_db = {48 + megahertz / 10}",
                          f"gain_{megahertz}m_db = {3 - megahertz / 100}"]
            log = folder / "spec" / plots.IRR_BENCHES[band] / corner / "command.log"
            log.parent.mkdir(parents=True)
            log.write_text("\n".join(line for line in lines if not (left_out and line.startswith(left_out))) + "\n")
    return folder


def test_band_points_are_whole_megahertz():
    assert list(plots.band_mhz(FIRST)) == list(range(20, 41))
    assert list(plots.band_mhz(SECOND)) == list(range(40, 81))


def test_second_band_curves_come_from_its_own_bench(tmp_path):
    run = Run(band_run(tmp_path / "run"))
    points = plots.band_mhz(SECOND)
    assert run.curve("irr_band2", "tt", "irr_{}m_db", points)[[0, 20, 40]] == pytest.approx([54.0, 56.0, 58.0])
    for name in ("rejection_band2", "gain_band2", "rejection", "gain"):
        path = plots.make(name, run, ["tt", "slow_cold"], None, "case run", tmp_path)
        assert is_png(path)


def test_second_band_point_missing_fails(tmp_path):
    run = Run(band_run(tmp_path / "run", left_out="irr_57m_untrimmed_db"))
    with pytest.raises(FigureError, match="irr_57m_untrimmed_db is missing"):
        plots.rejection(run, ["tt"], "case run", tmp_path / "rejection_band2.png", SECOND)
    assert not (tmp_path / "rejection_band2.png").exists()
    assert is_png(plots.make("gain_band2", run, ["tt"], None, "case run", tmp_path))


def test_main_needs_both_bands(tmp_path):
    out = tmp_path / "plots"
    status = plots.main(["--run", str(band_run(tmp_path / "run", bands=(FIRST,))), "--label", "case run", "--out", str(out),
                         "--plots", "rejection,gain,rejection_band2,gain_band2", "--corners", "tt,slow_cold"])
    assert status == 1
    assert is_png(out / "rejection.png") and is_png(out / "gain.png")
    assert not (out / "rejection_band2.png").exists() and not (out / "gain_band2.png").exists()
