"""The command line: grade-all walks the labs' case folders (not other case folders) and compares each sheet
with expected.json; unmet prints the rendering; layout writes the views."""
import json

from amstick import cli
from amstick.grade import grader as grade
from amstick.pipeline import unmet
from amstick.util import ROOT


def fake_grade(lost_by_case):
    """A grader losing, for each case, the checks given by (lab, file name) or by file name alone."""
    def g(lab, path, out_dir=None, workdir=None):
        lost = lost_by_case.get((lab, path.name), lost_by_case.get(path.name, []))
        checks = [{"name": n, "points": 0 if n in lost else p, "max_points": p} for n, _, p, _ in grade.CHECKS]
        return {"score": sum(c["points"] for c in checks), "max_score": 100, "checks": checks}
    return g


def _lab_specs():
    from amstick import cells
    return {lab: json.loads((ROOT / "tests" / "cases" / lab / "expected.json").read_text())
            for lab in cells.names() if (ROOT / "tests" / "cases" / lab / "expected.json").is_file()}


def _rows_spec():
    return json.loads((ROOT / "tests" / "cases" / "rows" / "expected.json").read_text())


def fake_rows(monkeypatch, lost_by_case):
    from amstick.grade import rows

    def g(path, out_dir=None, workdir=None):
        lost = lost_by_case.get(path.name, [])
        checks = [{"name": n, "points": 0 if n in lost else 25, "max_points": 25}
                  for n in ("parse", "layout", "drc", "taps")]
        return {"score": sum(c["points"] for c in checks), "max_score": 100, "checks": checks}
    monkeypatch.setattr(rows, "grade_row", g)


def test_grade_all_reads_only_lab_case_folders(monkeypatch, capsys):
    specs = _lab_specs()
    assert set(specs) == {"am_inv_1", "am_einvp_1", "am_latz_1"}
    monkeypatch.setattr(grade, "grade", fake_grade({(lab, c): v["loses"] for lab, spec in specs.items()
                                                    for c, v in spec["cases"].items()}))
    rows = _rows_spec()
    fake_rows(monkeypatch, {c: v["loses"] for c, v in rows["cases"].items()})
    assert cli.grade_all() == 0
    out = capsys.readouterr().out
    n = sum(len(s["cases"]) for s in specs.values()) + len(rows["cases"])
    assert out.count("(as expected)") == n and "stick/" not in out


def test_grade_all_fails_on_an_unexpected_row_result(monkeypatch, capsys):
    specs = _lab_specs()
    monkeypatch.setattr(grade, "grade", fake_grade({(lab, c): v["loses"] for lab, spec in specs.items()
                                                    for c, v in spec["cases"].items()}))
    fake_rows(monkeypatch, {"missing_tap.row": []})          # the row missing its tap scoring full marks
    assert cli.grade_all() == 1
    assert "rows/missing_tap.row" in capsys.readouterr().out


def test_grade_all_fails_on_an_unexpected_result(monkeypatch, capsys):
    monkeypatch.setattr(grade, "grade", fake_grade({"reference.stick": ["drc"]}))
    fake_rows(monkeypatch, {c: v["loses"] for c, v in _rows_spec()["cases"].items()})
    assert cli.grade_all() == 1
    assert "UNEXPECTED" in capsys.readouterr().out


def test_grade_row_of_a_missing_file_is_exit_2_in_one_line(capsys, tmp_path):
    assert cli.main(["grade-row", str(tmp_path / "no.row")]) == 2
    assert len(capsys.readouterr().err.splitlines()) == 1


def test_unmet_command_prints_the_rendering(capsys):
    assert cli.main(["unmet"]) == 0
    assert capsys.readouterr().out == unmet.render()


def test_layout_command_of_unknown_cell_fails(capsys):
    assert cli.main(["layout", "nokit_inv_1"]) == 1
    assert "nokit_inv_1" in capsys.readouterr().err


# ---------------------------------------------------------------- grade: exit status and usage errors

def _one_line(text: str) -> str:
    lines = text.splitlines()
    assert len(lines) == 1, text
    return lines[0]


def _no_grading(monkeypatch):
    """A usage error is found before any check runs: a Grader made here fails the test."""
    def refuse(*a, **k):
        raise AssertionError("the grader ran although the command line was a usage error")
    monkeypatch.setattr(grade, "Grader", refuse)


def test_grade_unknown_lab_is_exit_2_and_touches_nothing(monkeypatch, capsys, tmp_path):
    _no_grading(monkeypatch)
    before = sorted(p.name for p in (ROOT / "labs" / "am_inv_1").iterdir())
    assert cli.main(["grade", "../../labs", str(ROOT / "labs" / "am_inv_1" / "am_inv_1.stick"),
                     "--out", str(tmp_path / "o")]) == 2
    err = capsys.readouterr()
    assert "no lab named '../../labs'" in _one_line(err.err) and err.out == ""
    assert sorted(p.name for p in (ROOT / "labs" / "am_inv_1").iterdir()) == before
    assert not (tmp_path / "o").exists()


def test_grade_missing_submission_is_exit_2(monkeypatch, capsys, tmp_path):
    _no_grading(monkeypatch)
    assert cli.main(["grade", "am_inv_1", str(tmp_path / "none.stick"), "--out", str(tmp_path / "o")]) == 2
    assert "no such submission file" in _one_line(capsys.readouterr().err)
    assert not (tmp_path / "o").exists()


def test_grade_binary_submission_is_exit_2_one_line(monkeypatch, capsys, tmp_path):
    _no_grading(monkeypatch)
    sub = tmp_path / "am_inv_1.stick"
    sub.write_bytes(b"cell am_inv_1 sites 3\n\x80\x81binary\x00")
    assert cli.main(["grade", "am_inv_1", str(sub), "--out", str(tmp_path / "o")]) == 2
    assert _one_line(capsys.readouterr().err) == f"amstick grade: {sub}:2: not UTF-8 text at byte 22"
    assert not (tmp_path / "o").exists()


def test_grade_out_naming_a_file_is_exit_2_before_grading(monkeypatch, capsys, tmp_path):
    _no_grading(monkeypatch)
    out = tmp_path / "taken"
    out.write_text("keep")
    assert cli.main(["grade", "am_inv_1", str(ROOT / "labs" / "am_inv_1" / "am_inv_1.stick"),
                     "--out", str(out)]) == 2
    assert "existing file" in _one_line(capsys.readouterr().err)
    assert out.read_text() == "keep"


def test_grade_exit_0_whenever_a_sheet_is_written(capsys, tmp_path):
    """A sheet with score 0 is still exit 0 (the 30-byte file fails its parse check on line 1)."""
    sub = ROOT / "tests" / "cases" / "grade" / "am_inv_1.stick"
    assert cli.main(["grade", "am_inv_1", str(sub), "--out", str(tmp_path / "o")]) == 0
    assert "0 / 100" in _one_line(capsys.readouterr().out)
    sheet = json.loads((tmp_path / "o" / "am_inv_1.score.json").read_text())
    assert sheet["score"] == 0 and sheet["checks"][0]["status"] == "fail"


def test_grade_all_names_planted_cases(monkeypatch, capsys):
    specs = _lab_specs()
    spec = specs["am_inv_1"]
    monkeypatch.setattr(grade, "grade", fake_grade({(lab, c): v["loses"] for lab, sp in specs.items()
                                                    for c, v in sp["cases"].items()}))
    fake_rows(monkeypatch, {c: v["loses"] for c, v in _rows_spec()["cases"].items()})
    assert cli.grade_all() == 0
    out = capsys.readouterr().out
    for name in spec.get("planted", {}):
        assert f"am_inv_1/{name}: planted" in out


def test_latch_study_passes_its_arguments_to_the_study(monkeypatch):
    """`python -m amstick latch-study ARGS` runs `held_leakage study ARGS` and returns its status."""
    from amstick.characterize import held_leakage
    seen = []
    monkeypatch.setattr(held_leakage, "main", lambda argv: seen.append(argv) or 7)
    assert cli.main(["latch-study", "--quick", "--jobs", "2"]) == 7
    assert seen == [["study", "--quick", "--jobs", "2"]]
