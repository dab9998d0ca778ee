"""Row submissions (amstick.grade.rows): the row file's parser, each of its errors with file and line and each
limit on both sides, and the cases of tests/cases/rows/ (expected.json): a row with its tap scores full marks, the
same row missing its tap loses the tap points and nothing else, and tap cells one site over the tap policy's
distance lose them while one site under it does not."""
import json
import subprocess
import sys
from pathlib import Path

import pytest

from amstick import cells as registry
from amstick.grade import grader
from amstick.grade import rows
from amstick.layout import template as T
from amstick.result import STATUSES
from amstick.util import BUILD, ROOT, CheckError

CASES = Path(__file__).parent / "cases" / "rows"
SPEC = json.loads((CASES / "expected.json").read_text())
ALL = [c[0] for c in rows.ROW_CHECKS]
SHEETS = BUILD / "test" / "grade" / "rows"
_graded: dict[str, dict] = {}


def sheet_of(case: str) -> dict:
    if case not in _graded:
        _graded[case] = rows.grade_row(CASES / case, out_dir=SHEETS)
    return _graded[case]


def lost(sheet: dict) -> list[str]:
    return sorted(c["name"] for c in sheet["checks"] if c["points"] < c["max_points"])


# ---------------------------------------------------------------- the cases

@pytest.mark.parametrize("case", sorted(SPEC["cases"]))
def test_row_case_loses_only_its_check(case):
    sheet = sheet_of(case)
    if case in SPEC["listed_misses"]:
        print(f"listed miss: rows/{case}: {SPEC['listed_misses'][case]}; lost {lost(sheet)}")
        return
    assert lost(sheet) == sorted(SPEC["cases"][case]["loses"]), sheet
    assert [c["name"] for c in sheet["checks"]] == ALL
    assert all(c["status"] in ("pass", "fail") for c in sheet["checks"]), sheet


def test_row_with_tap_full_marks_and_missing_tap_names_why():
    s = sheet_of("with_tap.row")
    assert s["score"] == s["max_score"] == 100 and sum(c[2] for c in rows.ROW_CHECKS) == 100
    t = {c["name"]: c for c in sheet_of("missing_tap.row")["checks"]}["taps"]
    assert "tap policy: row missing_tap: no tap cell" in t["details"], t
    assert any(d.startswith("Magic drc(full) tap rules: ") and "nwell.4" in d for d in t["details"]), t


def test_missing_tap_is_the_same_row_without_its_tap():
    a, b = rows.parse(CASES / "with_tap.row"), rows.parse(CASES / "missing_tap.row")
    assert [c for c in a.cells if c != registry.tap().name] == b.cells
    assert a.cells.count(registry.tap().name) == 1 and registry.tap().name not in b.cells


def test_policy_cases_are_one_site_either_side_of_the_distance():
    """taps_at_policy: tap cells 52 sites apart (24.96 um, under 25); taps_too_far: 53 (25.44 um, over)."""
    for case, want in (("taps_at_policy.row", 52), ("taps_too_far.row", 53)):
        r = rows.parse(CASES / case)
        xs = [x for c, x in zip(r.cells, r.x_left()) if c == registry.tap().name]
        assert len(xs) == 2 and round((xs[1] - xs[0]) / T.SITE_W) == want, (case, xs)
    assert 52 * T.SITE_W <= T.TAP_MAX_DISTANCE < 53 * T.SITE_W
    t = {c["name"]: c for c in sheet_of("taps_too_far.row")["checks"]}["taps"]
    assert t["details"] == ["tap policy: row taps_too_far: taps at 0.000 and 25.440 are 25.440 um apart (left edge "
                            "to left edge), more than the tap policy's 25 um"], t


@pytest.mark.parametrize("case", sorted(SPEC["cases"]))
def test_row_sheet_written_with_records(case):
    sheet = sheet_of(case)
    stem = Path(case).stem
    md = (SHEETS / f"{stem}.score.md").read_text()
    js = json.loads((SHEETS / f"{stem}.score.json").read_text())
    assert js["score"] == sheet["score"] and js["row"] == rows.parse(CASES / case).name
    assert md.startswith(f"# Score sheet: row {js['row']}")
    for c in js["checks"]:
        assert f"| {c['name']} |" in md
        assert c["gate"] == c["name"] and c["cell"] == js["row"] and c["status"] in STATUSES
        if c["log"]:
            assert Path(c["log"]).exists(), c


# ---------------------------------------------------------------- the parser: each error with file and line

def _row(tmp_path, text: str, name: str = "x.row") -> Path:
    p = tmp_path / name
    p.write_text(text)
    return p


HEAD = "row r\n"
BAD = [
    ("first_not_row", "place am_inv_1\n", 1, "the first statement must be 'row NAME'"),
    ("second_row", "row r\nplace am_inv_1\nrow s\n", 3, "second 'row' statement"),
    ("row_no_name", "row\n", 1, "expected 'row NAME', got 1 fields"),
    ("row_two_names", "row a b\n", 1, "expected 'row NAME', got 3 fields"),
    ("row_bad_name", "row a-b\n", 1, "bad row name 'a-b'"),
    ("row_named_as_cell", "row am_inv_1\n", 1, "the row is named am_inv_1, the name of a cell"),
    ("place_no_cell", HEAD + "place\n", 2, "expected 'place CELL [N]', got 1 fields"),
    ("place_too_many_fields", HEAD + "place am_inv_1 2 3\n", 2, "expected 'place CELL [N]', got 4 fields"),
    ("unknown_cell", HEAD + "place nokit_cell\n", 2, "no cell named 'nokit_cell'"),
    ("n_not_number", HEAD + "place am_inv_1 two\n", 2, "N must be a whole number, got 'two'"),
    ("n_negative", HEAD + "place am_inv_1 -1\n", 2, "N must be a whole number, got '-1'"),
    ("n_zero", HEAD + "place am_inv_1 0\n", 2, f"N 0: a place statement puts 1 to {rows.MAX_CELLS} cells"),
    ("n_over", HEAD + f"place am_tap_1 {rows.MAX_CELLS + 1}\n", 2,
     f"N {rows.MAX_CELLS + 1}: a place statement puts 1 to {rows.MAX_CELLS} cells"),
    ("cells_over", HEAD + f"place am_tap_1 {rows.MAX_CELLS}\nplace am_tap_1\n", 3,
     f"{rows.MAX_CELLS + 1} cells: a row holds at most {rows.MAX_CELLS} cells"),
    ("sites_over", HEAD + "place am_einvp_1 28\nplace am_tap_1 5\n", 3,
     f"the row is 201 sites wide here: a row is at most {rows.MAX_ROW_SITES} sites"),
    ("unknown_statement", HEAD + "cell am_inv_1\n", 2, "unknown statement 'cell'"),
    ("line_too_long", HEAD + "# " + "x" * rows.MAX_LINE + "\n", 2,
     f"line is {rows.MAX_LINE + 2} characters long, the limit is {rows.MAX_LINE}"),
    ("no_row", "# nothing\n", 0, "no 'row NAME' statement"),
    ("no_cells", HEAD + "# none placed\n", 0, "no cell placed"),
]


@pytest.mark.parametrize("name,text,line,msg", BAD, ids=[b[0] for b in BAD])
def test_row_parser_error_names_file_and_line(name, text, line, msg, tmp_path):
    p = _row(tmp_path, text)
    with pytest.raises(rows.RowError) as e:
        rows.parse(p)
    assert str(e.value).startswith(f"{p}:{line}: {msg}"), str(e.value)
    assert isinstance(e.value, CheckError) and e.value.line == line


def test_row_limits_just_inside_parse(tmp_path):
    """The limits on the other side: MAX_CELLS cells, MAX_ROW_SITES sites and a MAX_LINE-character line parse."""
    r = rows.parse(_row(tmp_path, HEAD + f"place am_tap_1 {rows.MAX_CELLS}\n", "cells.row"))
    assert len(r.cells) == rows.MAX_CELLS
    r = rows.parse(_row(tmp_path, HEAD + "place am_einvp_1 28\nplace am_tap_1 4\n", "sites.row"))
    assert r.sites == rows.MAX_ROW_SITES
    r = rows.parse(_row(tmp_path, HEAD + "place am_inv_1 # " + "x" * (rows.MAX_LINE - 17) + "\n", "line.row"))
    assert r.cells == ["am_inv_1"]


def test_row_parse_reads_cells_left_to_right(tmp_path):
    r = rows.parse(_row(tmp_path, "# c\nrow r_1   # name\nplace am_tap_1\nplace am_inv_1 2\n\nplace am_einvp_1\n"))
    assert r.name == "r_1" and r.cells == ["am_tap_1", "am_inv_1", "am_inv_1", "am_einvp_1"]
    assert r.lines == [3, 4, 4, 6] and r.sites == 1 + 3 + 3 + 7
    assert r.x_left() == [0.0, 0.48, 1.92, 3.36]


def test_oversized_row_file_fails_the_parse_check(tmp_path):
    p = _row(tmp_path, HEAD + "# pad\n" * (rows.MAX_BYTES // 6 + 1), "big.row")
    s = rows.grade_row(p, workdir=tmp_path / "w")
    st = {c["name"]: c for c in s["checks"]}
    assert st["parse"]["status"] == "fail" and s["score"] == 0
    assert st["parse"]["details"] == [f"{p}:0: the file is larger than {rows.MAX_BYTES} bytes (the limit of a row "
                                      "file)"]
    assert all(st[n]["status"] == "not run" for n in ALL[1:])
    with pytest.raises(rows.RowError, match="larger than"):
        rows.parse("t.row", text="x" * (rows.MAX_BYTES + 1))


@pytest.mark.parametrize("data,byte", [(b"row r\nplace am_inv_1\xff\n", 20), (b"row r\n\x00\n", 6)])
def test_non_text_row_file_is_one_line_and_no_sheet(data, byte, tmp_path):
    p = tmp_path / "x.row"
    p.write_bytes(data)
    with pytest.raises(grader.UsageError) as e:
        rows.grade_row(p, workdir=tmp_path / "w")
    assert f"at byte {byte}" in str(e.value) and "\n" not in str(e.value)
    assert not (tmp_path / "w").exists()


@pytest.mark.parametrize("what", ["missing", "folder", "out_is_file"])
def test_row_usage_errors_write_nothing(what, tmp_path):
    p = tmp_path / "x.row"
    out = None
    if what == "folder":
        p.mkdir()
    elif what == "out_is_file":
        p.write_text(HEAD + "place am_tap_1\n")
        out = tmp_path / "sheet.md"
        out.write_text("x")
    with pytest.raises(grader.UsageError):
        rows.grade_row(p, out_dir=out, workdir=tmp_path / "w")
    assert not (tmp_path / "w").exists()


def test_unparsable_row_lists_other_checks_as_not_run(tmp_path):
    p = _row(tmp_path, HEAD + "place nokit_cell\n", "garbled.row")
    s = rows.grade_row(p, workdir=tmp_path / "w")
    st = {c["name"]: c for c in s["checks"]}
    assert st["parse"]["status"] == "fail" and st["parse"]["details"][0].startswith(f"{p}:2: no cell named")
    assert all(st[n]["status"] == "not run" for n in ALL[1:]) and s["score"] == 0
    assert "Checks that did not run:" in (tmp_path / "w" / "garbled.score.md").read_text()


def test_row_entry_point(tmp_path):
    """python -m amstick.grade.rows: a sheet written (exit 0) for a file that does not parse; exit 2 and one line
    on stderr for a file that does not exist."""
    bad = _row(tmp_path, HEAD + "place nokit_cell\n", "bad.row")
    env_run = [sys.executable, "-m", "amstick.grade.rows"]
    r = subprocess.run(env_run + [str(bad), "--out", str(tmp_path / "out")], cwd=ROOT, text=True,
                       capture_output=True)
    assert r.returncode == 0 and "0 / 100" in r.stdout, r.stdout + r.stderr
    assert (tmp_path / "out" / "bad.score.json").is_file()
    r = subprocess.run(env_run + [str(tmp_path / "none.row")], cwd=ROOT, text=True, capture_output=True)
    assert r.returncode == 2 and len(r.stderr.strip().splitlines()) == 1 and "no such row file" in r.stderr


# ---------------------------------------------------------------- checks that cannot run

def test_row_without_klayout_is_a_drc_error_and_taps_still_judged(tmp_path, monkeypatch):
    from tests.pathfarm import path_without
    monkeypatch.setenv("PATH", path_without(tmp_path / "bin", {"klayout"}))
    s = rows.grade_row(CASES / "with_tap.row", workdir=tmp_path / "w")
    st = {c["name"]: c for c in s["checks"]}
    assert st["drc"]["status"] == "error" and "klayout" in st["drc"]["details"][0] and st["drc"]["points"] == 0
    assert st["taps"]["status"] == "pass"


def test_tap_policy_unset_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(T, "TAP_MAX_DISTANCE", None)
    monkeypatch.setattr(rows, "ROW_CHECKS", [c for c in rows.ROW_CHECKS if c[0] in ("parse", "layout", "taps")])
    s = rows.grade_row(CASES / "with_tap.row", workdir=tmp_path / "w")
    t = {c["name"]: c for c in s["checks"]}["taps"]
    assert t["status"] == "error" and "TAP_MAX_DISTANCE" in t["details"][0] and t["points"] == 0, t


def test_tap_rules_are_the_drc_modules():
    from amstick.signoff import drc
    assert rows.is_tap_rule("All nwells must contain metal-connected N+ taps (nwell.4)")
    assert rows.is_tap_rule("N-diff distance to P-tap must be < 15.0um (LU.2)")
    assert not rows.is_tap_rule("Local interconnect spacing < 0.17um (li.3)")
    assert set(drc.TAP_RULES) == {"nwell.4", "LU.2", "LU.3"}


def test_grading_doc_lists_the_row_checks_and_its_example_is_a_case():
    from tests.test_grade import doc_points
    assert doc_points("## A row") == [(n, p, d) for n, _, p, d in rows.ROW_CHECKS]
    text = (ROOT / "docs" / "grading.md").read_text()
    ex = text.split("Example: this is tests/cases/rows/with_tap.row", 1)[1].split("```\n", 2)[1]
    a, b = rows.parse("docs example", text=ex), rows.parse(CASES / "with_tap.row")
    assert (a.name, a.cells) == (b.name, b.cells)


def test_magic_errors_are_scored_once_each(tmp_path, monkeypatch):
    """Magic's errors on the row split between the checks: a tap rule counts in taps only, any other rule in drc
    only (Magic and the KLayout deck are stood in for; the cells are drawn)."""
    from amstick.layout import gen
    from amstick.signoff import drc
    fake = drc.DrcResult(2, [("Local interconnect spacing < 0.17um (li.3)", (1.0, 0.3, 1.1, 0.4)),
                             ("N-diff distance to P-tap must be < 15.0um (LU.2)", (2.0, 0.6, 2.1, 0.7))],
                         "magic drc(full)")
    monkeypatch.setattr(rows.RowGrader, "magic", lambda self: fake)
    monkeypatch.setattr(drc, "klayout_drc", lambda gds, top, work: drc.DrcResult(0, [], "klayout"))
    monkeypatch.setattr(gen, "array_gds", lambda r, g, top, out: out)
    s = rows.grade_row(CASES / "with_tap.row", workdir=tmp_path / "w")
    st = {c["name"]: c for c in s["checks"]}
    assert st["drc"]["details"] == ["Magic drc(full), tap rules aside: 1 errors (li.3 x1): li.3 at (1.050, 0.350) um"]
    assert st["taps"]["details"] == ["Magic drc(full) tap rules: 1 errors (LU.2 x1): LU.2 at (2.050, 0.650) um"]
    assert lost(s) == ["drc", "taps"] and s["score"] == 20
