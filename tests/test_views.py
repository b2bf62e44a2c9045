import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VERILOG = ROOT / "cells" / "patpoly.v"


def parse(path, tmp_path):
    icarus = shutil.which("iverilog")
    assert icarus, "Icarus Verilog (iverilog) is not installed"
    return subprocess.run([icarus, "-g2012", "-o", str(tmp_path / "view.vvp"), str(path)], capture_output=True, text=True)


def verilog_ports(text):
    header = re.search(r"module\s+patpoly\s*\((.*?)\);", text, re.S)
    if not header:
        raise ValueError("no module patpoly with a closed port list")
    ports = []
    for entry in header.group(1).split(","):
        words = entry.split()
        if len(words) != 3 or words[0] not in ("input", "output", "inout") or words[1] != "wire":
            raise ValueError(f"port declaration not understood: {entry.strip()!r}")
        ports.append(words[2])
    return ports


def spice_ports(text):
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "patpoly"]:
            return words[2:]
    raise ValueError("no .subckt patpoly")


def test_icarus_parses_the_port_view(tmp_path):
    result = parse(VERILOG, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr


def test_icarus_refuses_a_broken_view(cases, tmp_path):
    result = parse(cases / "views" / "unclosed.v", tmp_path)
    assert result.returncode != 0
    assert "syntax error" in result.stdout + result.stderr


def test_port_view_follows_the_schematic():
    assert verilog_ports(VERILOG.read_text()) == spice_ports((ROOT / "cells" / "patpoly.spice").read_text())


def test_port_order_matters():
    ports = spice_ports((ROOT / "cells" / "patpoly.spice").read_text())
    swapped = VERILOG.read_text().replace("input  wire inip,\n  input  wire inin,", "input  wire inin,\n  input  wire inip,")
    assert verilog_ports(swapped) != ports


def test_garbled_port_list_fails(cases):
    with pytest.raises(ValueError, match="no module patpoly"):
        verilog_ports((cases / "views" / "unclosed.v").read_text())
    with pytest.raises(ValueError, match="not understood"):
        verilog_ports("module patpoly (\n  inout wire vdd,\n  wire vss\n);\nendmodule\n")
