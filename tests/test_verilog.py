"""Behavioural Verilog (amstick.formats.verilog): am_inv_1 and am_einvp_1 checked with iverilog against the Liberty,
am_latz_1 (a latch, no specify block yet) through the latch sequence in Icarus.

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


# ---------------------------------------------------------------------------------------------
# The tri-state cell: bufif1 output, six-delay specify path from TE
# ---------------------------------------------------------------------------------------------

TRI = "am_einvp_1"
TRI_V = LABS / TRI / f"{TRI}.v"


def tri_line(v: Path = TRI_V) -> tuple[str, list[str]]:
    m = re.search(r"\(TE => Z\) = \(([^)]*)\);", v.read_text())
    assert m, "no (TE => Z) path in the Verilog"
    return m.group(0), [x.strip() for x in m.group(1).split(",")]


def tri_copy(tmp_path: Path, name: str, vals: list[str]) -> Path:
    line, _ = tri_line()
    return damaged_copy(TRI_V, tmp_path / name, line, f"(TE => Z) = ({', '.join(vals)});")


def test_tri_committed_verilog_equals_regeneration():
    assert verilog.verilog_text(TRI, LIB) == TRI_V.read_text()


def test_tri_committed_verilog_passes(tmp_path):
    assert verilog.check_verilog(TRI_V, LIB, TRI, tmp_path) == []


def test_tri_output_is_bufif1_and_z_when_te_is_0(tmp_path):
    text = TRI_V.read_text()
    assert "    bufif1 (Z, ~A, TE);\n" in text
    assert verilog.check_verilog(TRI_V, LIB, TRI, tmp_path) == []
    vvp = (tmp_path / f"{TRI}_vvp.log").read_text()
    assert re.findall(r"^VEC (\d\d) Z=(\S)$", vvp, re.M) == [("00", "z"), ("01", "1"), ("10", "z"), ("11", "0")]
    # every arc's output transitions were seen, with their kind
    seen = re.findall(r"^DELAY (\S+) Z (\S+) (\S+) (\S+) \S+$", vvp, re.M)
    assert {(r, t, want) for r, t, want, got in seen if want == got} == {
        ("A", "combinational", "01"), ("A", "combinational", "10"),
        ("TE", "three_state_enable", "z1"), ("TE", "three_state_enable", "z0"),
        ("TE", "three_state_disable", "0z"), ("TE", "three_state_disable", "1z")}


def test_tri_specify_numbers_are_the_liberty_middle_point():
    paths, point, name = verilog.read_specify(TRI_V)
    assert point == (corners.SLEWS[1], corners.LOADS[1])
    c = liberty.find_cell(liberty.parse_liberty(LIB), TRI)

    def at(typ, tab, related="TE"):
        t = verilog.arc_timing(c, "Z", related, typ)
        return verilog.point_value(t.one(tab), *point)
    en_r, en_f = at("three_state_enable", "cell_rise"), at("three_state_enable", "cell_fall")
    dis_r, dis_f = at("three_state_disable", "cell_rise"), at("three_state_disable", "cell_fall")
    # (01, 10, 0z, z1, 1z, z0): enable z1/z0, disable 0z (cell_rise) and 1z (cell_fall); 01/10 repeat z1/z0
    assert paths[("TE", "Z")] == (en_r, en_f, dis_r, en_r, dis_f, en_f)
    assert paths[("A", "Z")] == (at("combinational", "cell_rise", "A"), at("combinational", "cell_fall", "A"))
    assert len({en_r, en_f, dis_r, dis_f}) == 4, "the damage tests below need four different delays"


def _problems(tmp_path, bad):
    return verilog.check_verilog(bad, LIB, TRI, tmp_path / "w")


def test_tri_enable_delays_swapped_fails(tmp_path):
    _, d = tri_line()
    probs = _problems(tmp_path, tri_copy(tmp_path, "zswap.v", [d[1], d[0], d[2], d[5], d[4], d[3]]))
    assert any("specify TE => Z z1" in p for p in probs) and any("specify TE => Z z0" in p for p in probs)
    assert sum("simulated delay TE rise" in p for p in probs) == 2, probs


def test_tri_disable_delays_swapped_fails(tmp_path):
    _, d = tri_line()
    probs = _problems(tmp_path, tri_copy(tmp_path, "dswap.v", [d[0], d[1], d[4], d[3], d[2], d[5]]))
    assert any("specify TE => Z 0z" in p for p in probs) and any("specify TE => Z 1z" in p for p in probs)
    assert sum("simulated delay TE fall" in p for p in probs) == 2, probs


def test_tri_enable_and_disable_swapped_fails(tmp_path):
    _, d = tri_line()
    probs = _problems(tmp_path, tri_copy(tmp_path, "endis.v", [d[2], d[4], d[3], d[2], d[5], d[4]]))
    for e in ("0z", "z1", "1z", "z0"):
        assert any(f"specify TE => Z {e}:" in p for p in probs), e
    assert sum(p.startswith("simulated delay TE") for p in probs) == 4, probs


def test_tri_combinational_delays_swapped_fails(tmp_path):
    m = re.search(r"\(A => Z\) = \((\S+), (\S+)\);", TRI_V.read_text())
    bad = damaged_copy(TRI_V, tmp_path / "aswap.v", m.group(0), f"(A => Z) = ({m.group(2)}, {m.group(1)});")
    probs = _problems(tmp_path, bad)
    assert any("specify A => Z rise" in p for p in probs) and any("specify A => Z fall" in p for p in probs)
    assert sum("simulated delay A" in p for p in probs) == 2, probs


@pytest.mark.parametrize("new", ["bufif1 (Z, ~A, ~TE);", "bufif0 (Z, ~A, TE);"])
def test_tri_te_polarity_inverted_fails(tmp_path, new):
    probs = _problems(tmp_path, damaged_copy(TRI_V, tmp_path / "pol.v", "bufif1 (Z, ~A, TE);", new))
    assert sorted(p for p in probs if p.startswith("function")) == [
        "function: inputs 00: Z=1, expected z", "function: inputs 01: Z=z, expected 1",
        "function: inputs 10: Z=0, expected z", "function: inputs 11: Z=z, expected 0"]
    assert any("TE rise -> Z z->1" in p and "went 1->z" in p for p in probs), probs


def test_tri_output_that_never_lets_go_fails(tmp_path):
    probs = _problems(tmp_path, damaged_copy(TRI_V, tmp_path / "nz.v", "bufif1 (Z, ~A, TE);", "assign Z = ~A;"))
    assert "function: inputs 00: Z=1, expected z" in probs and "function: inputs 10: Z=0, expected z" in probs
    assert sum(p.startswith("simulated TE") for p in probs) == 4, probs


@pytest.mark.parametrize("pos", [2, 3])
@pytest.mark.parametrize("delta,ok", [(0.4e-6, True), (-0.4e-6, True), (1e-6, False), (-1e-6, False)])
def test_tri_specify_tolerance_is_half_a_femtosecond(tmp_path, pos, delta, ok):
    _, d = tri_line()
    vals = [float(x) for x in d]
    vals[pos] += delta
    probs = _problems(tmp_path, tri_copy(tmp_path, "off.v", [f"{x:.7f}" for x in vals]))
    assert (probs == []) is ok, probs


def test_tri_path_with_two_delays_where_six_are_due_fails(tmp_path):
    _, d = tri_line()
    probs = _problems(tmp_path, tri_copy(tmp_path, "two.v", [d[3], d[5]]))
    assert any("TE => Z: 2 delays, the Liberty's arcs give 6" in p for p in probs), probs


@pytest.mark.parametrize("n", [1, 3, 4, 12])
def test_tri_path_with_other_delay_counts_cannot_be_read(tmp_path, n):
    _, d = tri_line()
    bad = tri_copy(tmp_path, "n.v", (d * 2)[:n])
    with pytest.raises(CheckError, match=f"lists {n} delays"):
        verilog.check_verilog(bad, LIB, TRI, tmp_path / "w")


def _liberty_without(tmp_path: Path, arc_type: str) -> Path:
    """A copy of the Liberty whose am_einvp_1 has no timing group of `arc_type` (it becomes combinational)."""
    text = LIB.read_text()
    old = f'timing_type : "{arc_type}";'
    assert text.count(old) == 1
    bad = tmp_path / LIB.name
    bad.write_text(text.replace(old, 'timing_type : "combinational";'))
    return bad


@pytest.mark.parametrize("arc_type", ["three_state_enable", "three_state_disable"])
def test_tri_liberty_missing_a_three_state_arc_cannot_be_written_or_checked(tmp_path, arc_type):
    bad = _liberty_without(tmp_path, arc_type)
    with pytest.raises(CheckError, match=f"expected one {arc_type} timing group related to TE, found 0"):
        verilog.verilog_text(TRI, bad)
    with pytest.raises(CheckError, match=arc_type):
        verilog.check_verilog(TRI_V, bad, TRI, tmp_path / "w")


def test_tri_scalar_disable_tables_are_taken_as_they_are(tmp_path):
    """The kit writes its disable delays as tables; a disable cell_rise / cell_fall given as a scalar (no index)
    is read as its one value."""
    g = liberty.parse_liberty(LIB)
    t = verilog.arc_timing(liberty.find_cell(g, TRI), "Z", "TE", "three_state_disable")
    text = LIB.read_text()
    lines = text.splitlines(keepends=True)
    scal = {}
    for tab, value in (("cell_rise", "0.0123"), ("cell_fall", "0.0456")):
        grp = t.one(tab)
        start = grp.line - 1                     # 1-based line of "cell_rise (...) {"
        end = next(k for k in range(start, len(lines)) if lines[k].strip() == "}")
        indent = lines[start][: len(lines[start]) - len(lines[start].lstrip())]
        scal[(start, end)] = [f'{indent}{tab} ("scalar") {{\n', f'{indent}  values ("{value}");\n', f"{indent}}}\n"]
    out = []
    k = 0
    while k < len(lines):
        hit = next(((s, e) for (s, e) in scal if s == k), None)
        if hit:
            out += scal[hit]
            k = hit[1] + 1
        else:
            out.append(lines[k])
            k += 1
    lib2 = tmp_path / LIB.name
    lib2.write_text("".join(out))
    v = verilog.write_verilog(TRI, lib2, tmp_path / f"{TRI}.v")
    paths, _, _ = verilog.read_specify(v)
    te = paths[("TE", "Z")]
    assert (te[2], te[4]) == (0.0123, 0.0456)
    assert verilog.check_verilog(v, lib2, TRI, tmp_path / "w") == []


@pytest.mark.parametrize("cond,enable", [("(!TE)", "TE"), ("TE", "~TE"), ("TE_B'", "TE_B"), ("!(A&B)", "(A & B)"),
                                         ("A|B", "~((A | B))")])
def test_bufif1_control_is_the_negated_three_state_condition(cond, enable):
    assert verilog.enable_verilog(cond) == enable


# ---------------------------------------------------------------------------------------------
# The sequential cell: a behavioural latch with its tri-state output, no specify block yet
# ---------------------------------------------------------------------------------------------

LATZ = "am_latz_1"
LATZ_V = LABS / LATZ / f"{LATZ}.v"


def latz_copy(tmp_path: Path, old: str, new: str) -> Path:
    """A copy of the committed model with one deliberate test bug."""
    text = LATZ_V.read_text()
    assert text.count(old) == 1, old
    out = tmp_path / f"{LATZ}.v"
    out.write_text(text.replace(old, new))
    return out


def test_latz_committed_verilog_equals_regeneration():
    assert verilog.sequential_text(LATZ) == LATZ_V.read_text()


def test_latz_writer_reads_no_liberty(tmp_path):
    """A sequential cell's model carries no figure from a Liberty: the writer opens none (a path that does not
    exist is never read)."""
    out = verilog.write_verilog(LATZ, tmp_path / "absent.lib", tmp_path / f"{LATZ}.v")
    assert out.read_text() == LATZ_V.read_text()
    assert "specify" not in re.sub(r"^//.*$", "", out.read_text(), flags=re.M)


def test_latz_committed_verilog_passes_the_sequence_in_icarus(tmp_path):
    """Write 0 and 1, hold across GATE falling with D changing, read, release to z: every step as the definition
    gives it, alone and on a bitline with a weak driver (amstick.verify.funcsim.SEQUENCE)."""
    assert verilog.check_sequential_verilog(LATZ_V, LATZ, tmp_path) == []


@pytest.mark.parametrize("old,new,step", [
    ("if (GATE === 1'b1) IQ = D;", "if (GATE === 1'b0) IQ = D;", "step 1 "),       # transparent while GATE = 0
    ("bufif1 (Z, IQ, RE);", "assign Z = IQ;", "step 0 "),                          # never lets go
    ("bufif1 (Z, IQ, RE);", "bufif1 (Z, ~IQ, RE);", "step 1 "),                    # the complement read
    ("bufif1 (Z, IQ, RE);", "bufif0 (Z, IQ, RE);", "step 0 "),                     # RE inverted
    ("bufif1 (Z, IQ, RE);", "bufif1 (Z, D, RE);", "step 5 "),                      # no storage: Z follows D
    ("else if (GATE !== 1'b0 && IQ !== D) IQ = 1'bx;", "else IQ = D;", "step 5 "),          # never holds
])
def test_latz_wrong_model_fails(tmp_path, old, new, step):
    probs = verilog.check_sequential_verilog(latz_copy(tmp_path, old, new), LATZ, tmp_path / "w")
    assert probs and probs[0].startswith(step), probs


def test_latz_model_with_a_specify_block_fails(tmp_path):
    bad = latz_copy(tmp_path, "endmodule", "    specify\n        (D => Z) = (0.1, 0.1);\n    endspecify\nendmodule")
    probs = verilog.check_sequential_verilog(bad, LATZ, tmp_path / "w")
    assert probs == [f"{bad}: a specify block, but the cell has no Liberty to take its figures from"]


def test_latz_unknown_enable_makes_the_state_unknown(tmp_path):
    """GATE = x with D differing from the stored value: IQ (and Z, read) is x; with D equal to it, it stays."""
    from amstick.formats.verilog import compile_verilog, simulate
    tb = tmp_path / "tb.v"
    tb.write_text("`timescale 1ns/1ps\nmodule tb; reg D, GATE, RE; wire Z;\n"
                  f"  {LATZ} dut (.D(D), .GATE(GATE), .RE(RE), .Z(Z));\n"
                  "  initial begin RE = 1; D = 1; GATE = 1; #5 GATE = 1'bx; #5 $display(\"A %b\", Z);\n"
                  "    D = 0; #5 $display(\"B %b\", Z); $display(\"AMSTICK_DONE\"); $finish; end\nendmodule\n")
    compile_verilog(["iverilog", "-g2012", "-o", str(tmp_path / "tb.vvp"), str(tb), str(LATZ_V)], tmp_path,
                    tmp_path / "iv.log", "iverilog")
    out = simulate(tmp_path / "tb.vvp", tmp_path, tmp_path / "vvp.log", "vvp").output
    assert "A 1" in out and "B x" in out


@pytest.mark.parametrize("tool,how", GARBLES, ids=[f"{t}-{h}" for t, h in GARBLES])
def test_latz_garbled_simulator_output_fails(tmp_path, monkeypatch, tool, how):
    monkeypatch.setenv("PATH", garbled_path(tmp_path, tool, how))
    with pytest.raises(CheckError, match=f"{tool} {EXPECT[how]}"):
        verilog.check_sequential_verilog(LATZ_V, LATZ, tmp_path / "w")


def test_latz_check_verilog_runs_the_sequence_check(tmp_path):
    """check_verilog on a sequential cell is the sequence check (no Liberty read: a missing one is no matter),
    and a wrong model fails it the same way."""
    assert verilog.check_verilog(LATZ_V, tmp_path / "absent.lib", LATZ, tmp_path / "a") == []
    bad = latz_copy(tmp_path, "bufif1 (Z, IQ, RE);", "assign Z = IQ;")
    assert verilog.check_verilog(bad, tmp_path / "absent.lib", LATZ, tmp_path / "b")


def test_latz_missing_verilog_fails(tmp_path):
    with pytest.raises(CheckError):
        verilog.check_sequential_verilog(tmp_path / "absent.v", LATZ, tmp_path)
