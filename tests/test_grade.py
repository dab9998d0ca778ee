"""The grader: each lab's reference scores full marks; each wrong submission loses the points of its matching checks
and no others. A case whose result differs and that is listed in its expected.json's listed_misses is reported,
not failed. The grader cannot harm its host (issue 5, section 3): a lab name is looked up in the list of cells
before anything is written, every run has a folder of its own, the parser's limits are by count, paths with
spaces grade like any other, non-text input is one line and no sheet.

Cases: tests/cases/am_inv_1/, tests/cases/am_einvp_1/ and tests/cases/am_latz_1/ (each with expected.json)."""
import json
import os
import re
import shutil
import subprocess
import sys
import threading
import tracemalloc
from pathlib import Path

import pytest

from amstick import cells as registry
from amstick.formats import stick
from amstick.grade import grader as grade
from amstick.grade import rails
from amstick.layout import template as T
from amstick.result import STATUSES
from amstick.util import BUILD, LABS, ROOT, CheckError

CASE_ROOT = Path(__file__).parent / "cases"
CASES = CASE_ROOT / "am_inv_1"
GRADE_CASES = CASE_ROOT / "grade"
GRADED_LABS = ("am_inv_1", "am_einvp_1", "am_latz_1")


def lab_spec(lab: str) -> dict:
    spec = json.loads((CASE_ROOT / lab / "expected.json").read_text())
    assert spec["lab"] == lab
    return spec


SPECS = {lab: lab_spec(lab) for lab in GRADED_LABS}
SPEC = SPECS["am_inv_1"]
LAB_CASES = [(lab, case) for lab in GRADED_LABS for case in sorted(SPECS[lab]["cases"])]
ALL = [c[0] for c in grade.CHECKS]
SHEETS = BUILD / "test" / "grade" / "sheets"
_graded: dict[tuple, dict] = {}


def sheet_of(case: str, lab: str = "am_inv_1") -> dict:
    """Each case graded once per test session (and worker), its sheet written to SHEETS/<lab>."""
    if (lab, case) not in _graded:
        _graded[(lab, case)] = grade.grade(lab, CASE_ROOT / lab / case, out_dir=SHEETS / lab)
    return _graded[(lab, case)]


def lost(sheet: dict) -> list[str]:
    return sorted(c["name"] for c in sheet["checks"] if c["points"] < c["max_points"])


@pytest.mark.parametrize("lab,case", LAB_CASES)
def test_case_loses_only_its_check(lab, case):
    spec = SPECS[lab]
    sheet = sheet_of(case, lab)
    if case in spec["listed_misses"]:
        print(f"listed miss: {lab}/{case}: {spec['listed_misses'][case]}; lost {lost(sheet)}")
        return
    assert lost(sheet) == sorted(spec["cases"][case]["loses"]), sheet
    assert [c["name"] for c in sheet["checks"]] == ALL
    assert all(c["status"] in ("pass", "fail") for c in sheet["checks"]), sheet


def test_reference_full_marks():
    s = sheet_of("reference.stick")
    assert s["score"] == s["max_score"] == 100
    assert sum(c[2] for c in grade.CHECKS) == 100


def test_einvp_reference_full_marks():
    """The am_einvp_1 reference (pin TE on the li1 track at column 5, an li1 spur from its contact) scores full
    marks, and so does the same drawing with its statements in another order."""
    for case in ("reference.stick", "reference_te_on_track.stick"):
        s = sheet_of(case, "am_einvp_1")
        assert s["score"] == s["max_score"] == 100, (case, s)


def test_latz_reference_full_marks():
    """The am_latz_1 reference (15 sites, every gate 0.225 um) scores full marks, the function check included."""
    s = sheet_of("reference.stick", "am_latz_1")
    assert s["score"] == s["max_score"] == 100, s


def test_latz_unstretched_loses_on_length_alone():
    """am_latz_1 drawn at 0.15 um against the 0.225 um netlist: every gate is named by the netlist check for its
    L, and LVS fails on netgen's L property alone (devices and nets agree)."""
    st = {c["name"]: c for c in sheet_of("unstretched.stick", "am_latz_1")["checks"]}
    net = st["netlist"]["details"]
    assert net and all(re.fullmatch(r"gate at column \d+ has L 0\.15, no [np] device in the netlist has it", d)
                       for d in net), net
    assert len(net) == 18, net          # 7 gates over both strips, 2 n-only, 2 p-only
    lvs_d = st["lvs"]["details"]
    assert "netgen: Property errors were found" in lvs_d, lvs_d
    assert "netgen property: l circuit1: 0.15   circuit2: 0.225   (delta=40%, cutoff=1%)" in lvs_d, lvs_d
    assert any(d.startswith("netgen counts: layout (circuit 1) 18 devices, 18 nets; reference (circuit 2) 18 "
                            "devices, 18 nets") for d in lvs_d), lvs_d


def test_latz_d_gate_swap_named_on_the_sheet():
    """D and GATE swapped in place: netgen's pin mismatches both ways, the same device and net counts."""
    c = {c["name"]: c for c in sheet_of("d_gate_swapped.stick", "am_latz_1")["checks"]}["lvs"]
    assert "netgen: Top level cell failed pin matching." in c["details"], c
    assert "netgen pin mismatch: layout D, reference GATE (the pin labelled D in the layout is on the net that the " \
           "reference gives GATE)" in c["details"], c
    assert any(d.startswith("netgen pin mismatch: layout GATE, reference D") for d in c["details"]), c


@pytest.mark.parametrize("case", ["storage_contact_removed.stick", "x_not_joined.stick"])
def test_latz_storage_node_split_is_one_net_more(case):
    """A storage node cut in two (Q's n contact removed; X's met1 stopped short): 19 nets against the CDL's 18."""
    c = {c["name"]: c for c in sheet_of(case, "am_latz_1")["checks"]}["lvs"]
    assert any(d.startswith("netgen counts: layout (circuit 1) 18 devices, 19 nets; reference (circuit 2) 18 "
                            "devices, 18 nets") for d in c["details"]), c


def test_case_copy_of_the_reference_is_the_lab_reference():
    """tests/cases/<lab>/reference.stick has the statements of labs/<lab>/<lab>.stick (only comments differ)."""
    for lab in GRADED_LABS:
        a = stick.parse(CASE_ROOT / lab / "reference.stick")
        b = stick.parse(LABS / lab / f"{lab}.stick")
        assert _statements(a) == _statements(b), lab


@pytest.mark.parametrize("lab,case", LAB_CASES)
def test_score_sheet_written_with_records(lab, case):
    sheet = sheet_of(case, lab)
    stem = Path(case).stem
    md = (SHEETS / lab / f"{stem}.score.md").read_text()
    js = json.loads((SHEETS / lab / f"{stem}.score.json").read_text())
    assert {"lab", "submission", "score", "max_score", "checks"} <= set(js)
    assert js["score"] == sheet["score"]
    for name in ALL:
        assert f"| {name} |" in md
    for c in js["checks"]:
        # each check is an amstick.result.Record: gate = check name, cell = lab, status in STATUSES
        assert c["gate"] == c["name"] and c["cell"] == lab and c["status"] in STATUSES
        if c["log"]:
            assert Path(c["log"]).exists(), c
    by = {c["name"]: c for c in js["checks"]}
    assert by["lvs"]["log"], "the LVS record names netgen's report"
    assert by["function"]["corner"] == "tt", by["function"]
    if by["function"]["status"] in ("pass", "fail"):
        assert "Checks that ran:" in md and "function" in md.split("Checks that ran:")[1].split("\n")[0]


def test_duplicated_gate_is_noted_on_the_sheet():
    parse = sheet_of("duplicated_gate.stick")["checks"][0]
    assert parse["status"] == "pass" and any("repeats line" in d for d in parse["details"]), parse


def test_function_check_names_the_vector():
    """A wrong answer's function failure names the inputs, the volts and what the Verilog gives."""
    c = {c["name"]: c for c in sheet_of("pullup_one_device.stick", "am_einvp_1")["checks"]}["function"]
    assert c["status"] == "fail" and any("{'A': 0, 'TE': 0}" in d and "Verilog gives z" in d
                                         for d in c["details"]), c


def test_floating_gate_fails_the_function_check():
    """am_inv_1 with no input contact: the gate that A does not reach sits at 0 V through the grader's shunt
    (RSHUNT_OHMS), so Y stays high when A = 1: a failure naming the vector."""
    c = {c["name"]: c for c in sheet_of("no_input_contact.stick")["checks"]}["function"]
    assert c["status"] == "fail" and c["details"] == ["tt {'A': 1}: Y = 1.800 V (1), Verilog gives 0"], c


def test_floating_wire_does_not_stop_the_function_check():
    """am_inv_1 with a floating li1 spur (li_spacing_cut): without the shunt ngspice found the spur's node
    singular and gave no operating point; with it the function check runs and passes (the case loses DRC only)."""
    c = {c["name"]: c for c in sheet_of("li_spacing_cut.stick")["checks"]}["function"]
    assert c["status"] == "pass" and "_rshunt.spice" in c["details"][0], c


def test_shunted_copy_adds_the_option_and_leaves_the_netlist(tmp_path):
    net = tmp_path / "x_pex.spice"
    net.write_text(".subckt x A Y\nR1 A Y 1k\n.ends\n")
    out = grade.shunted(net)
    assert out == tmp_path / "x_pex_rshunt.spice" and net.read_text() == ".subckt x A Y\nR1 A Y 1k\n.ends\n"
    assert out.read_text().startswith(net.read_text()) and out.read_text().endswith(".option rshunt=1e+12\n")
    with pytest.raises(CheckError):
        grade.shunted(tmp_path / "none.spice")
    spaced = tmp_path / "run 1" / "x_pex.spice"
    spaced.parent.mkdir()
    spaced.write_text(net.read_text())
    out = grade.shunted(spaced)
    assert not re.search(r"\s", str(out)) and out.name == "x_pex_rshunt.spice", out


def doc_points(section: str) -> list[tuple[str, int, list[str]]]:
    """(check, points, needs) from the table of docs/grading.md under the heading that starts with `section`."""
    text = (ROOT / "docs" / "grading.md").read_text()
    body = text.split(section, 1)[1].split("\n## ", 1)[0]
    out = []
    for line in body.splitlines():
        m = re.match(r"^\| (\w+) \| (\d+) \|\s*([\w, ]*?)\s*\|", line)
        if m:
            out.append((m.group(1), int(m.group(2)), [d for d in m.group(3).replace(" ", "").split(",") if d]))
    return out


def test_grading_doc_lists_the_checks():
    """docs/grading.md's table of a lab's checks is grader.CHECKS: names, points and what each needs."""
    assert doc_points("## A lab's cell") == [(n, p, d) for n, _, p, d in grade.CHECKS]


def test_pin_mismatch_named_on_the_sheet():
    """A and TE swapped in place: the LVS details give netgen's pin mismatches both ways."""
    c = {c["name"]: c for c in sheet_of("a_te_swapped.stick", "am_einvp_1")["checks"]}["lvs"]
    assert "netgen pin mismatch: layout A, reference TE (the pin labelled A in the layout is on the net that the " \
           "reference gives TE)" in c["details"], c
    assert any(d.startswith("netgen pin mismatch: layout TE, reference A") for d in c["details"]), c


def test_pin_mismatches_read_from_the_last_pin_table():
    text = (GRADE_CASES / "einvp_pin_mismatch_lvs.txt").read_text()
    assert grade.pin_mismatches(text) == [
        "netgen pin mismatch: layout A, reference TE (the pin labelled A in the layout is on the net that the "
        "reference gives TE)",
        "netgen pin mismatch: layout TE, reference A (the pin labelled TE in the layout is on the net that the "
        "reference gives A)"]
    assert grade.pin_mismatches("Final result: Circuits match uniquely.\n") == []
    matched = text.replace(" **Mismatch**", "")
    assert grade.pin_mismatches(matched) == []


def test_pin_direction_names_pininfo():
    c = {c["name"]: c for c in sheet_of("pin_direction_inout.stick")["checks"]}["netlist"]
    assert any("PININFO" in d and "Y" in d for d in c["details"]), c


def test_lvs_line_numbers_name_their_file():
    """'line 4' of an LVS message is a line of the extracted netlist: the sheet says so, and a failed LVS gives
    netgen's device and net counts and the report's path."""
    c = {c["name"]: c for c in sheet_of("wrong_pullup_device.stick")["checks"]}["lvs"]
    lines = [d for d in c["details"] if re.search(r"\bline \d+", d)]
    assert lines and all("extracted netlist" in d and ".spice" in d for d in lines), c["details"]
    assert any(d.startswith("netgen counts:") for d in c["details"]), c["details"]
    assert any("_lvs.txt" in d for d in c["details"]) and c["log"].endswith("_lvs.txt"), c


def test_lvs_messages_tie_lines_to_files(tmp_path):
    out = grade.lvs_messages(["device: am_inv_1: X0 (line 4): model m", "netgen: Netlists do not match."],
                             tmp_path / "a_lvs.spice", tmp_path / "a.cdl", tmp_path / "none.txt")
    assert out[0] == f"device: am_inv_1: X0 (line 4 of the extracted netlist {tmp_path / 'a_lvs.spice'}): model m"
    assert out[1] == "netgen: Netlists do not match."
    assert grade.lvs_messages([], tmp_path / "a", tmp_path / "b", tmp_path / "c") == []


def test_markdown_escapes_pipes_in_table_cells():
    sheet_of("reference.stick")
    text = (SHEETS / "am_inv_1" / "reference.score.md").read_text()
    rows = [l for l in text.splitlines() if l.startswith("| ")]
    assert rows and "tap\\|cell\\|tap" in text
    for row in rows:
        assert len(re.findall(r"(?<!\\)\|", row)) == 5, row     # four cells: five unescaped pipes
    s = {"lab": "a|b", "submission": "x|y", "score": 0, "max_score": 5, "checks": [
        {"name": "parse", "status": "fail", "points": 0, "max_points": 5, "title": "t|u",
         "details": ["d|e\nf"], "log": None}]}
    out = grade.render_md(s)
    assert "| parse | fail | 0 / 5 | t\\|u |" in out and "- d\\|e f" in out


# ---------------------------------------------------------------- planted: a rail one grid step narrower

def grade_with_patch(tmp_path: Path, patch: str, case: str) -> dict:
    """Grade `case` with a copy of the package to which tests/patches/<patch> is applied (the product is never
    patched): the copy runs as its own process with its own build folder."""
    text = (ROOT / "tests" / "patches" / patch).read_text()
    assert text.startswith("Deliberate test bug"), f"{patch}: the first line must say it is a deliberate test bug"
    root = tmp_path / "copy"
    shutil.copytree(ROOT / "amstick", root / "amstick", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(LABS, root / "labs")
    p = subprocess.run(["patch", "-p1", "-d", str(root)], input=text, text=True, capture_output=True)
    assert p.returncode == 0, p.stdout + p.stderr
    env = dict(os.environ, PYTHONPATH=str(root), AMSTICK_BUILD=str(tmp_path / "build"))
    r = subprocess.run([sys.executable, "-m", "amstick", "grade", "am_inv_1", str(CASES / case), "--out",
                        str(tmp_path / "out")], cwd=root, env=env, text=True, capture_output=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return json.loads((tmp_path / "out" / f"{Path(case).stem}.score.json").read_text())


@pytest.mark.parametrize("name", sorted(SPEC.get("planted", {})))
def test_planted_case_loses_only_its_check(name, tmp_path):
    want = SPEC["planted"][name]
    sheet = grade_with_patch(tmp_path, want["patch"], want["submission"])
    assert lost(sheet) == sorted(want["loses"]), sheet
    if name == "rail_narrowed":
        c = {c["name"]: c for c in sheet["checks"]}["template"]
        assert any("met1 rail" in d and "0.485 um wide" in d for d in c["details"]), c


def _gds_with_rail(src: Path, dst: Path, cell: str, layer: tuple, box_um: tuple, op: str):
    """A copy of a GDS with one box of `layer` added to or cut out of the cell (a damaged copy)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell(cell)
    li = ly.layer(*layer)
    box = db.Region(db.Box(*[int(round(v / ly.dbu)) for v in box_um]))
    reg = db.Region(top.shapes(li))
    top.shapes(li).clear()
    top.shapes(li).insert((reg - box) if op == "cut" else (reg + box))
    ly.write(str(dst))
    return dst


def test_rail_compare_each_side(cells, tmp_path):
    """The template's rails pass; one grid step narrower or wider on either layer fails; a rail drawn past the
    cell's edge fails; a GDS without the cell is an error, never a pass."""
    gds = cells["am_inv_1"].gds
    W = 3 * T.SITE_W
    assert rails.rail_problems(gds, "am_inv_1", 3) == []
    u = T.UNIT
    m1, li = (68, 20), (67, 20)
    damaged = {
        "m1_narrow": (m1, (0, T.RAIL_M1_HALF - u, W, T.RAIL_M1_HALF), "cut", "VGND met1"),
        "m1_wide": (m1, (0, T.ROW_H + T.RAIL_M1_HALF, W, T.ROW_H + T.RAIL_M1_HALF + u), "add", "VPWR met1"),
        "li_narrow": (li, (0, T.ROW_H - T.RAIL_LI_HALF, W, T.ROW_H - T.RAIL_LI_HALF + u), "cut", "VPWR li1"),
        "li_wide": (li, (0, -T.RAIL_LI_HALF - u, W, -T.RAIL_LI_HALF), "add", "VGND li1"),
        "m1_past_edge": (m1, (W, -0.1, W + 0.1, 0.1), "add", "VGND met1"),
        "m1_gap": (m1, (0.5, -0.3, 0.6, 0.3), "cut", "VGND met1"),
    }
    for name, (layer, box, op, what) in damaged.items():
        d = _gds_with_rail(gds, tmp_path / f"{name}.gds", "am_inv_1", layer, box, op)
        probs = rails.rail_problems(d, "am_inv_1", 3)
        assert probs and all(p.startswith(what) for p in probs), (name, probs)
    with pytest.raises(CheckError):
        rails.rail_problems(gds, "nokit_cell", 3)
    with pytest.raises(CheckError):
        rails.rail_problems(tmp_path / "none.gds", "am_inv_1", 3)


# ---------------------------------------------------------------- the grader cannot harm its host

def _tree(path: Path) -> dict:
    return {str(p.relative_to(path)): p.stat().st_mtime_ns for p in sorted(path.rglob("*"))}


def test_lab_name_is_looked_up_before_anything_is_written(tmp_path):
    """Case 1 of issue 5: the lab name `../../labs` deleted labs/am_inv_1 before saying "no lab named"."""
    before = _tree(LABS)
    grade_dir = BUILD / "grade"
    built = _tree(grade_dir) if grade_dir.exists() else {}
    for bad in ("../../labs", "../am_inv_1", "/", "nokit_cell", "am_inv_1/../am_inv_1", ""):
        with pytest.raises(grade.UsageError, match="no lab named"):
            grade.grade(bad, CASES / "reference.stick", workdir=tmp_path / "w")
        with pytest.raises(grade.UsageError, match="no lab named"):
            grade.grade(bad, CASES / "reference.stick")
    assert _tree(LABS) == before
    assert (_tree(grade_dir) if grade_dir.exists() else {}) == built
    assert not (tmp_path / "w").exists()


def test_wrong_lab_name_refused(tmp_path):
    with pytest.raises(CheckError):
        grade.grade("nokit_cell", CASES / "reference.stick", workdir=tmp_path / "w")


def test_grader_empties_no_folder(tmp_path):
    """A work folder that holds anything is refused, never emptied."""
    w = tmp_path / "w"
    w.mkdir()
    (w / "keep.txt").write_text("mine")
    with pytest.raises(grade.UsageError, match="not empty"):
        grade.grade("am_inv_1", CASES / "reference.stick", workdir=w)
    assert (w / "keep.txt").read_text() == "mine"


def test_huge_sites_fails_fast_and_small(tmp_path):
    """Case 2 of issue 5: `cell am_inv_1 sites 99999999` (30 bytes with its CR LF) took 20 GB. Now the parse
    check fails on line 1 with the limit, nothing else runs, and the grading allocates under 20 MB."""
    sub = GRADE_CASES / "am_inv_1.stick"
    assert sub.read_bytes() == b"cell am_inv_1 sites 99999999\r\n"
    tracemalloc.start()
    try:
        s = grade.grade("am_inv_1", sub, workdir=tmp_path / "w")
        peak = tracemalloc.get_traced_memory()[1]
    finally:
        tracemalloc.stop()
    assert peak < 20e6, peak
    st = {c["name"]: c for c in s["checks"]}
    assert st["parse"]["status"] == "fail" and s["score"] == 0
    assert st["parse"]["details"] == [f"{sub}:1: sites 99999999: a cell is 1 to {registry.MAX_SITES} sites wide"]
    assert all(st[n]["status"] == "not run" for n in ALL[1:])


def _grade_in_thread(results, key, *args):
    results[key] = grade.grade(*args)


def test_two_gradings_at_once_of_files_with_one_name(tmp_path):
    """Case 3 of issue 5: two different files both named am_inv_1.stick graded at once shared one work folder
    and the reference scored 15. Each grading now has a run folder of its own and its own right score."""
    a, b = tmp_path / "a" / "am_inv_1.stick", tmp_path / "b" / "am_inv_1.stick"
    for dst, src in ((a, "reference.stick"), (b, "wrong_pullup_device.stick")):
        dst.parent.mkdir()
        shutil.copy(CASES / src, dst)
    results: dict = {}
    threads = [threading.Thread(target=_grade_in_thread, args=(results, k, "am_inv_1", p))
               for k, p in (("a", a), ("b", b))]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert results["a"]["run_folder"] != results["b"]["run_folder"]
    assert results["a"]["score"] == 100, results["a"]
    assert lost(results["b"]) == ["lvs"], results["b"]
    for r in results.values():
        assert (Path(r["run_folder"]) / "am_inv_1.score.json").is_file()


def test_space_in_file_name_full_marks(tmp_path):
    """Case 4 of issue 5: a correct answer whose file name has a space scored 55/100 (Magic could not read the
    cell). The submission's name never reaches Magic, Tcl or netgen: the run folder holds submission.stick."""
    sub = tmp_path / "my answers" / "am inv 1 (final).stick"
    sub.parent.mkdir()
    shutil.copy(LABS / "am_inv_1" / "am_inv_1.stick", sub)
    s = grade.grade("am_inv_1", sub)
    assert s["score"] == s["max_score"] == 100, s
    assert (Path(s["run_folder"]) / "submission.stick").read_text() == sub.read_text()
    assert (Path(s["run_folder"]) / "am inv 1 (final).score.md").is_file()


@pytest.mark.parametrize("name", ["q]r", "b{c}[d]", "tab\there"])
def test_unsafe_work_folder_refused_before_anything_runs(name, tmp_path):
    """A run folder whose path holds a bracket made Magic's DRC, extraction and LEF runs fail: refused first."""
    w = tmp_path / name
    with pytest.raises(grade.UsageError, match="Magic and Tcl"):
        grade.grade("am_inv_1", CASES / "reference.stick", workdir=w)
    assert not w.exists()


def test_work_folder_with_space_and_quotes_full_marks(tmp_path):
    s = grade.grade("am_inv_1", CASES / "reference.stick", workdir=tmp_path / "run 1 $x;y 'z'")
    assert s["score"] == s["max_score"] == 100, s


@pytest.mark.parametrize("data,byte,line", [
    (b"\x89PNG\r\n\x1a\n\x00\x00\x00\rIHDR", 0, 1),
    (b"cell am_inv_1 sites 3\ndiff n 2 4 w 0.65\xff\n", 39, 2),
    (b"cell am_inv_1 sites 3\n\x00\n", 22, 2),
])
def test_non_text_submission_is_one_line_and_no_sheet(data, byte, line, tmp_path):
    """Case 5 of issue 5: a binary file put a traceback and its raw bytes into the sheet. Now it is a usage
    error of one line naming the byte, and nothing is written."""
    sub = tmp_path / "x.stick"
    sub.write_bytes(data)
    with pytest.raises(grade.UsageError) as e:
        grade.grade("am_inv_1", sub, workdir=tmp_path / "w")
    msg = str(e.value)
    assert msg.startswith(f"{sub}:{line}: ") and f"at byte {byte}" in msg and "\n" not in msg
    assert ("not UTF-8 text" in msg) == (b"\x00" not in data[byte:byte + 1])
    assert not (tmp_path / "w").exists() and not list(tmp_path.glob("*.score.*"))


@pytest.mark.parametrize("what", ["missing", "folder"])
def test_submission_that_is_no_file_is_a_usage_error(what, tmp_path):
    """Case 7 of issue 5: a submission path that does not exist returned exit 0."""
    sub = tmp_path / "none.stick"
    if what == "folder":
        sub.mkdir()
    with pytest.raises(grade.UsageError, match="submission"):
        grade.grade("am_inv_1", sub, workdir=tmp_path / "w")
    assert not (tmp_path / "w").exists()


def test_out_naming_a_file_is_refused_before_grading(tmp_path):
    """Case 6 of issue 5: --out naming an existing file crashed after grading."""
    out = tmp_path / "sheet.md"
    out.write_text("x")
    with pytest.raises(grade.UsageError, match="existing file"):
        grade.grade("am_inv_1", CASES / "reference.stick", out_dir=out, workdir=tmp_path / "w")
    assert out.read_text() == "x" and not (tmp_path / "w").exists()


def test_oversized_text_fails_the_parse_check(tmp_path):
    sub = tmp_path / "big.stick"
    sub.write_text("cell am_inv_1 sites 3\n" + "# padding\n" * (stick.MAX_BYTES // 10 + 1))
    s = grade.grade("am_inv_1", sub, workdir=tmp_path / "w")
    st = {c["name"]: c for c in s["checks"]}
    assert st["parse"]["status"] == "fail" and f"larger than {stick.MAX_BYTES} bytes" in st["parse"]["details"][0]


def test_crash_is_one_line_with_its_log(tmp_path, monkeypatch):
    """A crash inside a check is an error of one line; the traceback goes to a log named by the record."""
    def boom(*a, **k):
        raise ZeroDivisionError("planted")
    monkeypatch.setattr(grade.netcheck, "check_against_netlist", boom)
    monkeypatch.setattr(grade, "CHECKS", [c for c in grade.CHECKS if c[0] in ("parse", "netlist")])
    s = grade.grade("am_inv_1", CASES / "reference.stick", workdir=tmp_path / "w")
    c = s["checks"][1]
    assert c["status"] == "error" and c["details"] == ["crash: ZeroDivisionError: planted"]
    assert "Traceback" in Path(c["log"]).read_text()
    assert "Traceback" not in (tmp_path / "w" / "reference.score.md").read_text()


def test_unparsable_submission_lists_every_other_check_as_not_run(tmp_path):
    bad = tmp_path / "garbled.stick"
    bad.write_text("cell am_inv_1 sites 3\ndiff n 2 4 w\n")
    s = grade.grade("am_inv_1", bad, workdir=tmp_path / "w")
    st = {c["name"]: c for c in s["checks"]}
    assert st["parse"]["status"] == "fail" and s["score"] == 0
    for name in ALL[1:]:
        assert st[name]["status"] == "not run" and "did not pass" in st[name]["details"][0]
    md = (tmp_path / "w" / "garbled.score.md").read_text()
    assert "Checks that did not run:" in md


def test_off_grid_width_rejected_at_parse_with_the_rule(tmp_path):
    """An n strip 0.325 um wide made the layout step report an off-grid error that hid the width fault; it is
    now a parse failure that states the rule."""
    sub = tmp_path / "am_inv_1.stick"
    ref = (LABS / "am_inv_1" / "am_inv_1.stick").read_text()
    sub.write_text(ref.replace("diff n 2 4 w 0.65", "diff n 2 4 w 0.325"))
    s = grade.grade("am_inv_1", sub, workdir=tmp_path / "w")
    parse = s["checks"][0]
    assert parse["status"] == "fail" and "multiple of 0.01 um" in parse["details"][0], parse
    assert all(c["status"] == "not run" for c in s["checks"][1:])


@pytest.mark.parametrize("tool,check", [("klayout", "drc"), ("netgen", "lvs"), ("ngspice", "function")])
def test_missing_tool_fails_its_check(tool, check, tmp_path, monkeypatch):
    """With a tool gone from PATH, the check that needs it is an error with no points, and the sheet says why."""
    from tests.pathfarm import path_without
    monkeypatch.setenv("PATH", path_without(tmp_path / "bin", {tool}))
    s = grade.grade("am_inv_1", CASES / "reference.stick", workdir=tmp_path / "w")
    st = {c["name"]: c for c in s["checks"]}
    assert st[check]["status"] == "error" and st[check]["points"] == 0
    assert tool in " ".join(st[check]["details"])
    assert s["score"] == s["max_score"] - st[check]["max_points"]
    md = (tmp_path / "w" / "reference.score.md").read_text()
    assert f"Checks that could not run (no points): {check} (" in md and "Every check ran." not in md


def _function_only(monkeypatch, verilog: Path | None):
    """The grader with parse, layout and function only, and am_inv_1's Verilog view taken from `verilog`."""
    monkeypatch.setattr(grade, "CHECKS", [c for c in grade.CHECKS if c[0] in ("parse", "layout", "function")])
    real = registry.Cell.view

    def view(self, ext):
        return verilog if (self.name == "am_inv_1" and ext == ".v") else real(self, ext)
    monkeypatch.setattr(registry.Cell, "view", view)


def test_function_check_without_verilog_is_an_error(tmp_path, monkeypatch):
    """No Verilog model: the function check could not run; no points, one line naming the file."""
    _function_only(monkeypatch, tmp_path / "none.v")
    s = grade.grade("am_inv_1", CASES / "reference.stick", workdir=tmp_path / "w")
    c = {c["name"]: c for c in s["checks"]}["function"]
    assert c["status"] == "error" and c["points"] == 0 and str(tmp_path / "none.v") in c["details"][0], c


def test_function_check_with_a_port_the_lab_lacks_fails(tmp_path, monkeypatch):
    """The output drawn as pin Q instead of Y: the vectors cannot be applied by name; a failure naming both."""
    _function_only(monkeypatch, LABS / "am_inv_1" / "am_inv_1.v")
    sub = tmp_path / "am_inv_1.stick"
    sub.write_text((LABS / "am_inv_1" / "am_inv_1.stick").read_text().replace("pin Y 5 3 output", "pin Q 5 3 output"))
    s = grade.grade("am_inv_1", sub, workdir=tmp_path / "w")
    c = {c["name"]: c for c in s["checks"]}["function"]
    assert c["status"] == "fail" and c["details"] == [
        "the extracted netlist's ports A VGND VNB VPB VPWR Q are not the lab's A VGND VNB VPB VPWR Y (missing: Y; not "
        "the lab's: Q): the vectors cannot be applied"], c


def test_function_check_against_a_wrong_model_fails(tmp_path, monkeypatch):
    """A Verilog model that says Y = A: both vectors fail, each named."""
    v = tmp_path / "am_inv_1.v"
    v.write_text("module am_inv_1 (input A, output Y);\n    assign Y = A;\nendmodule\n")
    _function_only(monkeypatch, v)
    s = grade.grade("am_inv_1", CASES / "reference.stick", workdir=tmp_path / "w")
    c = {c["name"]: c for c in s["checks"]}["function"]
    assert c["status"] == "fail" and c["points"] == 0 and len(c["details"]) == 2, c
    assert all("Verilog gives" in d for d in c["details"]), c


# ---------------------------------------------------------------- the docs' example

def docs_example() -> str:
    text = (ROOT / "docs" / "stick-format.md").read_text()
    m = re.search(r"^Example: this is labs/am_inv_1/am_inv_1\.stick[^`]*```\n(.*?)```", text, re.M | re.S)
    assert m, "docs/stick-format.md: no example block after 'Example: this is labs/am_inv_1/am_inv_1.stick'"
    return m.group(1)


def _statements(st: stick.Stick) -> dict:
    return {k: [{f: v for f, v in vars(o).items() if f != "line"} for o in getattr(st, k)]
            for k in ("diffs", "gates", "pcs", "cts", "straps", "vias", "taps", "pins")} | \
        {"name": st.name, "sites": st.sites}


def test_docs_example_is_the_reference_and_scores_full_marks(tmp_path):
    """docs/stick-format.md says its example is labs/am_inv_1/am_inv_1.stick: the same statements, and graded
    it scores full marks."""
    ex = docs_example()
    ref = LABS / "am_inv_1" / "am_inv_1.stick"
    assert _statements(stick.parse("docs example", ex)) == _statements(stick.parse(ref))
    sub = tmp_path / "docs_example.stick"
    sub.write_text(ex)
    s = grade.grade("am_inv_1", sub)
    assert s["score"] == s["max_score"] == 100, s
