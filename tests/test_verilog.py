"""Behavioural Verilog of am_inv_1 (amstick.formats.verilog), checked with iverilog against the Liberty.

Damaged Verilog is made by functions below from copies of the committed file; the committed file is
never changed.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from amstick import corners
from amstick.formats import liberty
from amstick.formats import verilog
from amstick.util import CheckError
from amstick.util import LABS
from tests.charz_garble import EXPECT, garbled_path
from tests.pathfarm import path_without
from tests.damage import damaged_copy

CELL = "am_inv_1"
V = LABS / CELL / f"{CELL}.v"
LIB = liberty.lib_path("tt")


def specify_line() -> tuple[str, str, str]:
    m = re.search(r"\(A => Y\) = \((\S+), (\S+)\);", V.read_text())
    assert m, "no (A => Y) path in the committed Verilog"
    return m.group(0), m.group(1), m.group(2)


def test_committed_verilog_equals_regeneration():
    assert verilog.verilog_text(CELL, LIB) == V.read_text()


def test_committed_verilog_passes(tmp_path):
    assert verilog.check_verilog(V, LIB, CELL, tmp_path) == []


def test_specify_numbers_are_the_liberty_middle_point():
    paths, point, name = verilog.read_specify(V)
    assert point == (corners.SLEWS[1], corners.LOADS[1])
    assert name == liberty.parse_liberty(LIB).name
    inv = liberty.find_cell(liberty.parse_liberty(LIB), CELL)
    t = liberty.timing_group(inv, "Y", "A")
    rise = liberty.table_values(t.one("cell_rise"))[2][1][1]
    fall = liberty.table_values(t.one("cell_fall"))[2][1][1]
    assert paths == {("A", "Y"): (rise, fall)}
    assert rise != fall


def test_swapped_rise_fall_fails(tmp_path):
    line, r, f = specify_line()
    bad = damaged_copy(V, tmp_path / "swap.v", line, f"(A => Y) = ({f}, {r});")
    probs = verilog.check_verilog(bad, LIB, CELL, tmp_path / "w")
    assert any("specify A => Y rise" in p for p in probs)
    assert any("specify A => Y fall" in p for p in probs)
    assert any("simulated delay" in p for p in probs)


@pytest.mark.parametrize("edge", [0, 1])
@pytest.mark.parametrize("delta,ok", [(0.4e-6, True), (-0.4e-6, True), (1e-6, False), (-1e-6, False)])
def test_specify_tolerance_is_half_a_femtosecond(tmp_path, edge, delta, ok):
    line, r, f = specify_line()
    vals = [float(r), float(f)]
    vals[edge] += delta
    bad = damaged_copy(V, tmp_path / "off.v", line, f"(A => Y) = ({vals[0]:.7f}, {vals[1]:.7f});")
    probs = verilog.check_verilog(bad, LIB, CELL, tmp_path / "w")
    assert (probs == []) is ok, probs


def test_wrong_function_fails(tmp_path):
    bad = damaged_copy(V, tmp_path / "buf.v", "assign Y = ~A;", "assign Y = A;")
    probs = verilog.check_verilog(bad, LIB, CELL, tmp_path / "w")
    assert any(p.startswith("function: inputs 0") for p in probs)
    assert any(p.startswith("function: inputs 1") for p in probs)


def test_stated_point_must_be_a_table_point(tmp_path):
    bad = damaged_copy(V, tmp_path / "pt.v", "// specify point: input transition 0.1 ns",
                       "// specify point: input transition 0.2 ns")
    with pytest.raises(CheckError, match="not a table index point"):
        verilog.check_verilog(bad, LIB, CELL, tmp_path / "w")


def test_verilog_checked_against_other_liberty_names_it(tmp_path):
    probs = verilog.check_verilog(V, liberty.lib_path("ss"), CELL, tmp_path)
    assert any("names Liberty" in p for p in probs)
    assert any("specify A => Y" in p for p in probs)


@pytest.mark.parametrize("old,new", [
    ("// specify point:", "// point:"),
    ("endmodule", "endmodul"),
    ("    specify\n", "    specfy\n"),
    ("(A => Y) =", "(A =>> Y) ="),
])
def test_garbled_verilog_fails(tmp_path, old, new):
    bad = damaged_copy(V, tmp_path / "g.v", old, new)
    with pytest.raises(CheckError):
        verilog.check_verilog(bad, LIB, CELL, tmp_path / "w")


def test_missing_verilog_or_liberty(tmp_path):
    with pytest.raises(CheckError):
        verilog.check_verilog(tmp_path / "absent.v", LIB, CELL, tmp_path)
    with pytest.raises(CheckError):
        verilog.check_verilog(V, tmp_path / "absent.lib", CELL, tmp_path)


@pytest.mark.parametrize("tool", ["iverilog", "vvp"])
def test_simulator_missing_on_path(tmp_path, monkeypatch, tool):
    monkeypatch.setenv("PATH", path_without(tmp_path / "bin", {tool}))
    with pytest.raises(CheckError, match=tool):
        verilog.check_verilog(V, LIB, CELL, tmp_path / "w")


GARBLES = [("iverilog", "error_line"), ("iverilog", "exit_code"),
           ("vvp", "no_marker"), ("vvp", "error_line"), ("vvp", "exit_code")]


@pytest.mark.parametrize("tool,how", GARBLES, ids=[f"{t}-{h}" for t, h in GARBLES])
def test_garbled_simulator_output_fails(tmp_path, monkeypatch, tool, how):
    """iverilog or vvp with its output garbled (an error line added, exit status 3, vvp's end marker dropped)
    on the committed Verilog, which passes as it is. iverilog prints no end marker of its own."""
    monkeypatch.setenv("PATH", garbled_path(tmp_path, tool, how))
    with pytest.raises(CheckError, match=f"{tool} {EXPECT[how]}"):
        verilog.check_verilog(V, LIB, CELL, tmp_path / "w")
