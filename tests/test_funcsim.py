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


# ---------------------------------------------------------------------------------------------
# The tri-state cell against a weak outside driver
# ---------------------------------------------------------------------------------------------

TRI = "am_einvp_1"
TRI_PORTS = ["A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"]
TRI_V = LABS / TRI / f"{TRI}.v"


@pytest.fixture(scope="module")
def pex_tri(cells):
    """C-only parasitic netlist of am_einvp_1, extracted by Magic from the generated layout."""
    from amstick.signoff import extract
    from amstick.util import BUILD
    return extract.extract_pex(cells[TRI].dir, TRI, BUILD / "test" / "pex" / TRI)


def _tri(netlist, workdir, verilog=TRI_V, **kw):
    return funcsim.check_function(netlist, verilog, TRI, TRI_PORTS, ["A", "TE"], ["Z"], workdir, **kw)


def _devices(text: str):
    """(index, fields) of each device card (X... sky130_fd_pr__...) of an extracted netlist."""
    for i, line in enumerate(text.splitlines()):
        f = line.split()
        if f and f[0].startswith("X") and len(f) >= 6 and f[5].startswith("sky130_fd_pr__"):
            yield i, f


def _rewrite(src: Path, dst: Path, pick, change) -> Path:
    """A copy of the netlist `src` with `change(fields)` applied to each device `pick(fields)` selects (a
    deliberate test bug); at least one device must be changed."""
    lines = src.read_text().splitlines()
    n = 0
    for i, f in _devices(src.read_text()):
        if pick(f):
            lines[i] = " ".join(change(list(f)))
            n += 1
    assert n, "damage target not found"
    dst.write_text("\n".join(lines) + "\n")
    return dst


def test_tri_definition_names_z_as_tri_state():
    assert funcsim.tristate_outputs(TRI) == ("Z",)
    assert funcsim.tristate_outputs("am_inv_1") == ()


def test_extracted_tri_state_cell_matches_verilog_at_both_corners(pex_tri, tmp_path):
    r = _tri(pex_tri, tmp_path)
    assert r.ok, r.problems
    assert [(c, v, lv, want) for c, v, lv, _, want in r.rows] == [
        (c, v, lv, lv) for c in ("tt", "ss")
        for v, lv in (((0, 0), "z"), ((0, 1), "1"), ((1, 0), "z"), ((1, 1), "0"))]
    for corner, vec, lv, (v_low, v_high), _ in r.rows:
        if lv == "z":
            # let go: within a millivolt of the driver at both levels
            assert v_low < 1e-3 and v_high > 1.8 - 1e-3, (corner, vec)
        else:
            # overpowers the driver at the opposite level, inside the 10/90 % band
            assert (v_low if lv == "1" else 1.8 - v_high) > 0 and funcsim.level(v_low, 1.8) == lv
            assert funcsim.level(v_high, 1.8) == lv


def test_tri_cell_whose_pull_up_stays_on_does_not_let_go(pex_tri, tmp_path):
    """The pull-up's enable device (gate on the TE inverter's output, the one pfet whose gate is neither A nor TE)
    gets its gate tied to VGND, so the pull-up stack stays on whenever A = 0: fails at A = 0, TE = 0 only."""
    bad = _rewrite(pex_tri, tmp_path / "pullup_on.spice",
                   lambda f: "pfet" in f[5] and f[2] not in ("A", "TE"),
                   lambda f: f[:2] + ["VGND"] + f[3:])
    r = _tri(bad, tmp_path / "w")
    assert not r.ok
    assert len(r.problems) == 2 and all("{'A': 0, 'TE': 0}" in p and "holds 1" in p and "Verilog gives z" in p
                                        for p in r.problems), r.problems


def test_tri_cell_whose_pull_down_stays_on_does_not_let_go(pex_tri, tmp_path):
    """The pull-down's enable device (the nfet with gate TE not in the TE inverter, i.e. not on VPWR's side of
    the inverter output) gets its gate tied to VPWR: fails at A = 1, TE = 0 only."""
    text = pex_tri.read_text()
    te_b = {f[1] if f[3] in ("VGND", "VPWR") else f[3] for _, f in _devices(text)
            if "pfet" in f[5] and f[2] == "TE"}
    assert len(te_b) == 1
    bad = _rewrite(pex_tri, tmp_path / "pulldown_on.spice",
                   lambda f: "nfet" in f[5] and f[2] == "TE" and not te_b & {f[1], f[3]},
                   lambda f: f[:2] + ["VPWR"] + f[3:])
    r = _tri(bad, tmp_path / "w")
    assert len(r.problems) == 2 and all("{'A': 1, 'TE': 0}" in p and "holds 0" in p for p in r.problems), \
        r.problems


def test_tri_cell_too_weak_to_overpower_the_driver_fails(pex_tri, tmp_path):
    """Every device drawn 100 x longer (L 15 um): the cell no longer holds its level against the weak driver
    where TE = 1 (it is taken for released, or for neither level)."""
    bad = _rewrite(pex_tri, tmp_path / "weak.spice", lambda f: "l=0.15" in f,
                   lambda f: [x if x != "l=0.15" else "l=15" for x in f])
    r = _tri(bad, tmp_path / "w")
    assert not r.ok
    assert {p.split("}:")[0] + "}" for p in r.problems} == {f"{c} {{'A': {a}, 'TE': 1}}" for c in ("tt", "ss")
                                                            for a in (0, 1)}, r.problems
    assert len(r.problems) == 4


def test_tri_verilog_without_z_fails(pex_tri, tmp_path):
    bad = tmp_path / "noz.v"
    bad.write_text(f"module {TRI} (A, TE, Z);\n  input A, TE; output Z;\n  assign Z = ~A;\nendmodule\n")
    r = _tri(pex_tri, tmp_path / "w", verilog=bad)
    assert len(r.problems) == 4 and all("'TE': 0" in p and "follows the driver" in p for p in r.problems)


def test_tri_output_checked_without_the_weak_driver_is_not_a_level(pex_tri, tmp_path):
    """Without the weak driver (tristate=()) the released output has no level of its own: the check fails rather
    than take whatever the operating point gives for 'z'."""
    r = _tri(pex_tri, tmp_path / "w", tristate=(), corners=("tt",))
    assert not r.ok and all("'TE': 0" in p for p in r.problems) and len(r.problems) == 2


def test_tri_unknown_tristate_output_fails(pex_tri, tmp_path):
    with pytest.raises(CheckError, match="not outputs"):
        _tri(pex_tri, tmp_path / "w", tristate=("Q",), corners=("tt",))


@pytest.mark.parametrize("lo,hi,lv", [(0.0, 1.8, "z"), (0.18, 1.62, "z"), (0.181, 1.62, "x"), (0.18, 1.619, "x"),
                                      (1.62, 1.8, "1"), (1.619, 1.8, "x"), (0.0, 0.18, "0"), (0.0, 0.181, "x"),
                                      (1.8, 0.0, "x"), (0.9, 0.9, "x")])
def test_tristate_level_each_side_of_the_bands(lo, hi, lv):
    assert funcsim.tristate_level(lo, hi, 1.8) == lv


def _ngspice_dropping(tmp_path: Path, pattern: str) -> str:
    """A PATH whose ngspice runs the real one and drops the output lines matching `pattern` (grep -E) (a
    deliberate test bug around a copy of the run, never in the product)."""
    import os
    real = shutil.which("ngspice")
    d = tmp_path / "drop_ngspice"
    d.mkdir(parents=True, exist_ok=True)
    s = d / "ngspice"
    s.write_text(f"#!/bin/sh\n# deliberate test bug: ngspice output lines dropped\nout=$({real} \"$@\" 2>&1); "
                 f"rc=$?\nprintf '%s\\n' \"$out\" | grep -v -E '{pattern}'\nexit $rc\n")
    s.chmod(0o755)
    return str(d) + os.pathsep + os.environ.get("PATH", "")


@pytest.mark.parametrize("pattern,match", [
    ("^AMSTICK_VEC 2 1$", "7 of 8 operating points"),           # one operating point's marker lost
    ("^v\\(z\\) = ", "no operating point for Z"),                 # the printed values lost
])
def test_tri_ngspice_output_missing_a_point_fails(pex_tri, tmp_path, monkeypatch, pattern, match):
    monkeypatch.setenv("PATH", _ngspice_dropping(tmp_path, pattern))
    with pytest.raises(CheckError, match=match):
        _tri(pex_tri, tmp_path / "w", corners=("tt",))


@pytest.mark.parametrize("how", HOWS)
def test_tri_garbled_ngspice_output_fails(pex_tri, tmp_path, monkeypatch, how):
    monkeypatch.setenv("PATH", garbled_path(tmp_path, "ngspice", how))
    with pytest.raises(CheckError, match=EXPECT[how]):
        _tri(pex_tri, tmp_path / "w", corners=("tt",))


def test_tri_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckError):
        _tri(tmp_path / "none.spice", tmp_path / "w")


def test_relative_verilog_path_is_the_callers(pex, tmp_path, monkeypatch):
    """A Verilog path relative to the caller's folder reaches iverilog, which runs in the work folder."""
    monkeypatch.chdir(LABS.parent)
    r = funcsim.check_function(pex, Path("labs") / "am_inv_1" / "am_inv_1.v", "am_inv_1", PORTS, ["A"], ["Y"],
                               tmp_path / "w", corners=("tt",))
    assert r.ok, r.problems


def test_netlist_and_run_folder_with_a_blank_in_the_path(pex, tmp_path):
    """ngspice's .include stops at a blank unless the path is quoted: a netlist in a folder named with a blank
    (and a run folder so named) must grade like any other."""
    d = tmp_path / "run 1 with blank"
    d.mkdir()
    net = d / pex.name
    net.write_text(pex.read_text())
    r = funcsim.check_function(net, V, "am_inv_1", PORTS, ["A"], ["Y"], d / "work dir", corners=("tt",))
    assert r.ok, r.problems
