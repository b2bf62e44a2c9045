import json

import pytest

from patpoly import plots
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
    data["corners"]["tt"]["irr_30m_trimmed_db"][3] = None
    broken = tmp_path / "yield.json"
    broken.write_text(json.dumps(data))
    with pytest.raises(FigureError, match="not a finite number"):
        plots.read_dies(broken, "tt", "irr_30m_trimmed_db")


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
