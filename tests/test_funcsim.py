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


# ---------------------------------------------------------------------------------------------
# The sequential cell: the latch sequence (write, hold, long hold, read onto a bitline, let go)
# ---------------------------------------------------------------------------------------------

LATZ = "am_latz_1"
LATZ_CDL = LABS / LATZ / f"{LATZ}.cdl"
FAULTS_FILE = Path(__file__).parent / "cases" / "funcsim" / "am_latz_1_faults.json"


def _latz_cell():
    from amstick import cells as registry
    return registry.get(LATZ)


@pytest.fixture(scope="module")
def latz_v(tmp_path_factory):
    """am_latz_1's Verilog model as the writer makes it (the committed one is compared with it in
    tests/test_verilog.py)."""
    from amstick.formats import verilog
    return verilog.write_verilog(LATZ, None, tmp_path_factory.mktemp("latz_v") / f"{LATZ}.v")


def _latz(netlist, workdir, verilog, **kw):
    c = _latz_cell()
    return funcsim.check_function(netlist, verilog, LATZ, list(c.port_names), list(c.inputs), list(c.outputs),
                                  workdir, **kw)


def _planted(name: str, tmp_path: Path) -> tuple[Path, dict]:
    """A copy of the committed CDL with the fault `name` of tests/cases/funcsim/am_latz_1_faults.json applied."""
    import json
    f = json.loads(FAULTS_FILE.read_text())["faults"][name]
    text = LATZ_CDL.read_text()
    for old, new in f["edits"]:
        assert text.count(old) == 1, f"{name}: {old!r} occurs {text.count(old)} times in {LATZ_CDL}"
        text = text.replace(old, new)
    out = tmp_path / f"{LATZ}_{name}.cdl"
    out.write_text(text)
    return out, f


def test_sequence_covers_the_brief():
    """The steps write 0 and 1, hold across the enable's fall with D changing, hold long, read each stored value
    against the driver at both levels, and let go with the driver at both levels; D and GATE never change in
    one step."""
    vecs = funcsim.sequence_vectors(LATZ)
    want = funcsim.sequence_expected(LATZ)
    assert len(vecs) == len(funcsim.SEQUENCE) == len(want)
    seen = set()
    prev = None
    for (st, vals, drv), exp in zip(vecs, want):
        if prev and prev["GATE"] == 1 and vals["GATE"] == 0:
            seen.add(("closes", vals["D"]))
        if prev and prev["GATE"] == vals["GATE"] == 0 and prev["D"] != vals["D"]:
            seen.add(("D changes while closed", prev["D"]))
        if vals["RE"] == 1 and vals["GATE"] == 0:
            seen.add(("read held", exp["Z"], drv))
        if vals["RE"] == 0:
            assert exp["Z"] == "z"
            seen.add(("released", drv))
        if st.steps == funcsim.HOLD_STEPS:
            seen.add(("long hold",))
        prev = vals
    for s in [("closes", 0), ("closes", 1), ("D changes while closed", 0), ("D changes while closed", 1),
              ("read held", "0", 0), ("read held", "0", 1), ("read held", "1", 0), ("read held", "1", 1),
              ("released", 0), ("released", 1), ("long hold",)]:
        assert s in seen, s
    assert [s.steps for s in funcsim.SEQUENCE].count(funcsim.HOLD_STEPS) == 2
    assert funcsim.EDGE_NS > 5e-5 * funcsim.TMAX_NS      # ngspice merges breakpoints closer than that


def test_sequence_refuses_a_combinational_cell():
    with pytest.raises(CheckError, match="not a sequential cell"):
        funcsim.sequence_vectors("am_einvp_1")


def test_schematic_latch_passes_the_sequence_at_both_corners(latz_v, tmp_path):
    r = _latz(LATZ_CDL, tmp_path, latz_v)
    assert r.ok, r.problems
    assert sorted({row[0] for row in r.rows}) == ["ss", "tt"] and len(r.rows) == 2 * len(funcsim.SEQUENCE)


def test_extracted_latch_passes_the_sequence_at_both_corners(cells, latz_v, tmp_path):
    from amstick.signoff import extract
    pex = extract.extract_pex(cells[LATZ].dir, LATZ, tmp_path / "pex")
    r = _latz(pex, tmp_path / "w", latz_v)
    assert r.ok, r.problems


@pytest.mark.parametrize("fault", ["d_gate_swapped", "feedback_cut", "never_lets_go"])
def test_planted_latch_fault_fails(fault, latz_v, tmp_path):
    bad, f = _planted(fault, tmp_path)
    r = _latz(bad, tmp_path / "w", latz_v)
    assert not r.ok and r.problems
    failed = {(row[0], row[1]) for row in r.rows if row[2] != row[4]}
    for corner in ("tt", "ss"):
        steps = {k for c, k in failed if c == corner}
        assert steps, f"{fault}: no step fails at {corner}"
        if f["fails_only_at"] is not None:
            assert steps <= set(f["fails_only_at"]), (fault, corner, sorted(steps))


def test_feedback_cut_passes_a_short_hold(latz_v, tmp_path, monkeypatch):
    """Why the hold is long: with the retention holds at 1 ms (50,000 steps) instead of 100 ms, the latch with
    its feedback cut still reads both values right at tt (its storage node has not drifted far enough); the
    check is blind to it there, and HOLD_STEPS must stay past that."""
    bad, _f = _planted("feedback_cut", tmp_path)
    monkeypatch.setattr(funcsim, "SEQUENCE", tuple(
        funcsim.SeqStep(s.name, s.data, s.enable, s.read, s.driver, 50_000 if s.steps > 1 else 1)
        for s in funcsim.SEQUENCE))
    r = _latz(bad, tmp_path / "w", latz_v, corners=("tt",))
    assert r.ok, r.problems


@pytest.mark.parametrize("edit,match", [
    (("if (GATE === 1'b1) IQ = D;", "if (GATE === 1'b0) IQ = D;"), "Verilog model, step"),    # open while 0
    (("bufif1 (Z, IQ, RE);", "assign Z = IQ;"), "Verilog model, step"),                       # never z
    (("bufif1 (Z, IQ, RE);", "bufif1 (Z, D, RE);"), "Verilog model, step"),                   # no storage
])
def test_wrong_latch_model_fails(latz_v, tmp_path, edit, match):
    """A model that is not the definition's latch fails the check even on a sound netlist."""
    text = latz_v.read_text()
    assert text.count(edit[0]) == 1
    bad = tmp_path / "bad.v"
    bad.write_text(text.replace(*edit))
    r = _latz(LATZ_CDL, tmp_path / "w", bad, corners=("tt",))
    assert not r.ok and any(match in p for p in r.problems), r.problems


def test_latch_inputs_other_than_the_definition_fail(latz_v, tmp_path):
    c = _latz_cell()
    with pytest.raises(CheckError, match="not the definition's"):
        funcsim.check_function(LATZ_CDL, latz_v, LATZ, list(c.port_names), ["D", "GATE"], ["Z"], tmp_path)


@pytest.mark.parametrize("pattern,match", [
    ("^amstick_s9_z ", "no value of Z at the end of step 9"),        # one sample lost
    ("^STEP 3 ", "vvp gave 18 of 19 steps"),                          # one step of the model lost
])
def test_latch_output_missing_a_step_fails(latz_v, tmp_path, monkeypatch, pattern, match):
    tool = "vvp" if pattern.startswith("^STEP") else "ngspice"
    monkeypatch.setenv("PATH", _dropping(tmp_path, tool, pattern))
    with pytest.raises(CheckError, match=match):
        _latz(LATZ_CDL, tmp_path / "w", latz_v, corners=("tt",))


@pytest.mark.parametrize("tool,how", [("ngspice", h) for h in HOWS] + [("vvp", h) for h in HOWS])
def test_latch_garbled_tool_output_fails(latz_v, tmp_path, monkeypatch, tool, how):
    monkeypatch.setenv("PATH", garbled_path(tmp_path, tool, how))
    with pytest.raises(CheckError, match=EXPECT[how]):
        _latz(LATZ_CDL, tmp_path / "w", latz_v, corners=("tt",))


def test_latch_missing_netlist_fails(latz_v, tmp_path):
    with pytest.raises(CheckError):
        _latz(tmp_path / "none.cdl", tmp_path / "w", latz_v)


def _dropping(tmp_path: Path, tool: str, pattern: str) -> str:
    """A PATH whose `tool` runs the real one and drops the output lines matching `pattern` (grep -E) (a
    deliberate test bug around a copy of the run, never in the product)."""
    import os
    real = shutil.which(tool)
    d = tmp_path / f"drop_{tool}"
    d.mkdir(parents=True, exist_ok=True)
    s = d / tool
    s.write_text(f"#!/bin/sh\n# deliberate test bug: {tool} output lines dropped\nout=$({real} \"$@\" 2>&1); "
                 f"rc=$?\nprintf '%s\\n' \"$out\" | grep -v -E '{pattern}'\nexit $rc\n")
    s.chmod(0o755)
    return str(d) + os.pathsep + os.environ.get("PATH", "")


@pytest.mark.parametrize("case,ok", [("reference", True), ("d_gate_swapped", False)])
def test_grader_function_check_runs_the_latch_sequence(case, ok, tmp_path):
    """The grader's function check of a sequential lab is the same sequence: its note counts the sequence's
    steps, and the lab's D/GATE-swapped wrong answer fails it at a step of the sequence."""
    from amstick.grade import grader
    from amstick.layout import gen
    sub = Path(__file__).parent / "cases" / LATZ / f"{case}.stick"
    g = grader.Grader(LATZ, sub, tmp_path / "g")
    g.views = gen.build_layout(LATZ, sub, out=tmp_path / "g" / "cell", check_netlist=False)
    probs = g.c_function()
    if ok:
        assert probs == [] and f"of the latch sequence (amstick.verify.funcsim.SEQUENCE, {len(funcsim.SEQUENCE)} steps)" in g.notes[0], probs
    else:
        assert probs and all(p.startswith("tt step ") for p in probs), probs


@pytest.fixture(scope="module")
def latz_volts(tmp_path_factory):
    """The latch sequence's output volts on the committed CDL at each corner (one transient each)."""
    c = _latz_cell()
    w = tmp_path_factory.mktemp("latz_volts")
    return {k: funcsim.sequence_levels(LATZ_CDL, LATZ, list(c.port_names), k, w / k) for k in funcsim.CORNERS}


@pytest.mark.parametrize("corner", funcsim.CORNERS)
@pytest.mark.parametrize("want", ["0", "1"])
def test_latch_sequence_one_step_one_corner_each_side_of_the_limit(latz_volts, latz_v, tmp_path, monkeypatch,
                                                                   corner, want):
    """Planted: at one corner only, one read step's output moved to the level's limit (10 % / 90 % of the
    supply: passes) and 1 mV past it (fails, naming that corner and step alone); the other corner as simulated."""
    from amstick import corners as corner_list
    vdd = corner_list.get(corner).vdd
    k = next(i for i, s in enumerate(funcsim.SEQUENCE) if s.read and
             funcsim.level(latz_volts[corner][i]["Z"], vdd) == want)
    for v, ok in (((0.1 if want == "0" else 0.9) * vdd, True),
                  ((0.1 * vdd + 0.001) if want == "0" else (0.9 * vdd - 0.001), False)):
        planted = {c: [dict(s) for s in vs] for c, vs in latz_volts.items()}
        planted[corner][k]["Z"] = v
        monkeypatch.setattr(funcsim, "sequence_levels",
                            lambda netlist, cell, ports, cor, workdir: planted[cor])
        r = funcsim.check_sequence(LATZ_CDL, latz_v, LATZ, list(_latz_cell().port_names), tmp_path / f"{ok}")
        assert r.ok == ok, r.problems
        if not ok:
            assert len(r.problems) == 1 and r.problems[0].startswith(f"{corner} step {k} "), r.problems
