import os

import numpy as np
import pytest

from patpoly.spice import Ngspice, SpiceError

SWEEP = "ac lin 3 0.5meg 1.5meg"


def test_rc_corner_phasor(cases, tmp_path):
    with Ngspice(cases / "rc_lowpass.cir", tmp_path) as spice:
        spice.run(SWEEP)
        assert np.allclose(spice.scale(), [0.5e6, 1e6, 1.5e6])
        out = spice.vectors(["v(out)", "v(in)"])
        assert abs(out["v(out)"][1] - (1 - 1j) / 2) < 1e-6
        assert np.allclose(out["v(in)"], 1)

        spice.alter("r1=2k")
        spice.run(SWEEP)
        out = spice.vectors(["v(out)"])["v(out)"]
        assert abs(out[0] - (1 - 1j) / 2) < 1e-6
        assert abs(out[1] - 1 / (1 + 2j)) < 1e-6

        first = spice.vectors(["v(out)"], plot="ac1")["v(out)"]
        assert abs(first[1] - (1 - 1j) / 2) < 1e-6
    assert (tmp_path / "ngspice.log").stat().st_size > 0


def test_transient_vectors_are_real(cases, tmp_path):
    with Ngspice(cases / "rc_lowpass.cir", tmp_path) as spice:
        spice.run("tran 1n 100n")
        time = spice.scale()
        out = spice.vectors(["v(out)"])["v(out)"]
        assert out.dtype == float and out.shape == time.shape
        assert np.all(np.diff(time) > 0) and time[-1] == pytest.approx(100e-9)


def test_kit_models_load(cases, tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    deck = tmp_path / "nmos_op.cir"
    deck.write_text((cases / "nmos_op.cir").read_text().replace("PDK_ROOT", os.environ["PDK_ROOT"]))
    with Ngspice(deck, tmp_path / "run") as spice:
        spice.run("op")
        assert "osdi" in (tmp_path / "run" / ".spiceinit").read_text()
        assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()
        current = spice.command("print @n.xm1.nsg13_lv_nmos[ids]")
        assert float(current.split("=")[-1]) > 1e-6


def test_own_spiceinit_is_kept(cases, tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with Ngspice(cases / "rc_lowpass.cir", tmp_path / "run") as spice:
        spice.run(SWEEP)
    assert not (tmp_path / "run" / ".spiceinit").exists()


def test_unknown_subcircuit_fails(cases, tmp_path):
    with pytest.raises(SpiceError):
        Ngspice(cases / "unknown_subckt.cir", tmp_path)


def test_missing_deck_fails(cases, tmp_path):
    with pytest.raises(SpiceError):
        Ngspice(cases / "no_such_deck.cir", tmp_path)


def test_missing_kit_fails(cases, tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SpiceError):
        Ngspice(cases / "rc_lowpass.cir", tmp_path)


@pytest.mark.parametrize("command", ["print nosuch", "let a = nosuch(1)", "alter r9=1", "source no_such_file.cir"])
def test_bad_command_fails(cases, tmp_path, command):
    with Ngspice(cases / "rc_lowpass.cir", tmp_path) as spice:
        spice.run(SWEEP)
        with pytest.raises(SpiceError):
            spice.command(command)


def test_missing_vector_fails(cases, tmp_path):
    with Ngspice(cases / "rc_lowpass.cir", tmp_path) as spice:
        spice.run(SWEEP)
        with pytest.raises(SpiceError):
            spice.vectors(["v(out)", "v(nosuch)"])
        with pytest.raises(ValueError):
            spice.vectors(["v(out) - v(in)"])


def test_timeout_fails_and_ends_process(cases, tmp_path):
    with Ngspice(cases / "rc_lowpass.cir", tmp_path) as spice:
        with pytest.raises(SpiceError):
            spice.command("tran 1p 1m", timeout=0.5)
        with pytest.raises(SpiceError):
            spice.run(SWEEP)
