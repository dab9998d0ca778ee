"""Function of the extracted am_inv_1 (C-only parasitics) at tt and ss against its Verilog model."""
import shutil
from pathlib import Path

import pytest

from amstick.verify import funcsim
from amstick.util import LABS, CheckError
from tests.charz_garble import EXPECT, HOWS, garbled_path

PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
V = LABS / "am_inv_1" / "am_inv_1.v"


def test_extracted_inverter_matches_verilog_at_both_corners(pex, tmp_path):
    r = funcsim.check_function(pex, V, "am_inv_1", PORTS, ["A"], ["Y"], tmp_path)
    assert r.ok, r.problems
    assert sorted({row[0] for row in r.rows}) == ["ss", "tt"] and len(r.rows) == 4


def test_wrong_verilog_model_fails(pex, tmp_path):
    bad = tmp_path / "bad.v"
    bad.write_text("module am_inv_1 (A, Y);\n  input A; output Y;\n  assign Y = A;\nendmodule\n")
    r = funcsim.check_function(pex, bad, "am_inv_1", PORTS, ["A"], ["Y"], tmp_path / "w")
    assert not r.ok and len(r.problems) == 4


def test_one_vector_one_corner_failing_is_caught(pex, tmp_path):
    """A netlist whose pull-up gate is tied off (output stuck high) fails only where A = 1, at each corner."""
    text = pex.read_text()
    lines = text.splitlines()
    for i, l in enumerate(lines):
        if "pfet_01v8_hvt" in l:
            f = l.split()
            f[2] = "VGND"   # deliberate test damage: the pull-up's gate tied to VGND (always on)
            lines[i] = " ".join(f)
    bad = tmp_path / "stuck.spice"
    bad.write_text("\n".join(lines) + "\n")
    r = funcsim.check_function(bad, V, "am_inv_1", PORTS, ["A"], ["Y"], tmp_path / "w", corners=("tt",))
    assert not r.ok
    assert len(r.problems) == 1 and "'A': 1" in r.problems[0]


def test_level_thresholds_each_side():
    vdd = 1.8
    assert funcsim.level(0.9 * vdd, vdd) == "1" and funcsim.level(0.9 * vdd - 1e-3, vdd) == "x"
    assert funcsim.level(0.1 * vdd, vdd) == "0" and funcsim.level(0.1 * vdd + 1e-3, vdd) == "x"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckError):
        funcsim.check_function(tmp_path / "none.spice", V, "am_inv_1", PORTS, ["A"], ["Y"], tmp_path)


def test_garbled_netlist_fails(pex, tmp_path):
    bad = tmp_path / "garbled.spice"
    bad.write_text(pex.read_text().replace(".ends", ""))
    with pytest.raises(CheckError):
        funcsim.check_function(bad, V, "am_inv_1", PORTS, ["A"], ["Y"], tmp_path / "w")


@pytest.mark.parametrize("tool", ["ngspice", "iverilog"])
def test_missing_tool_fails(tool, pex, tmp_path, monkeypatch):
    from tests.pathfarm import path_without
    monkeypatch.setenv("PATH", path_without(tmp_path / "bin", {tool}))
    with pytest.raises(CheckError, match=tool):
        funcsim.check_function(pex, V, "am_inv_1", PORTS, ["A"], ["Y"], tmp_path / "w")


GARBLES = ([("ngspice", h) for h in HOWS] + [("vvp", h) for h in HOWS] +
           [("iverilog", "error_line"), ("iverilog", "exit_code")])


@pytest.mark.parametrize("tool,how", GARBLES, ids=[f"{t}-{h}" for t, h in GARBLES])
def test_garbled_tool_output_fails(pex, tmp_path, monkeypatch, tool, how):
    """Each tool run of the check with its output garbled (end marker dropped, an error line added, exit status
    3; iverilog prints no end marker of its own) on inputs that pass as they are."""
    monkeypatch.setenv("PATH", garbled_path(tmp_path, tool, how))
    with pytest.raises(CheckError, match=EXPECT[how]):
        funcsim.check_function(pex, V, "am_inv_1", PORTS, ["A"], ["Y"], tmp_path / "w", corners=("tt",))
