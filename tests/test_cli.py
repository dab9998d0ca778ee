"""The command line: grade-all walks the labs' case folders (not other case folders) and compares each sheet
with expected.json; unmet prints the rendering; layout writes the views."""
import json

from amstick import cli
from amstick.grade import grader as grade
from amstick.pipeline import unmet
from amstick.util import ROOT


def fake_grade(lost_by_case):
    def g(lab, path, out_dir=None, workdir=None):
        lost = lost_by_case.get(path.name, [])
        checks = [{"name": n, "points": 0 if n in lost else p, "max_points": p} for n, _, p, _ in grade.CHECKS]
        return {"score": sum(c["points"] for c in checks), "max_score": 100, "checks": checks}
    return g


def test_grade_all_reads_only_lab_case_folders(monkeypatch, capsys):
    spec = json.loads((ROOT / "tests" / "cases" / "am_inv_1" / "expected.json").read_text())
    monkeypatch.setattr(grade, "grade", fake_grade({c: v["loses"] for c, v in spec["cases"].items()}))
    assert cli.grade_all() == 0
    out = capsys.readouterr().out
    assert out.count("(as expected)") == len(spec["cases"]) and "stick/" not in out


def test_grade_all_fails_on_an_unexpected_result(monkeypatch, capsys):
    monkeypatch.setattr(grade, "grade", fake_grade({"reference.stick": ["drc"]}))
    assert cli.grade_all() == 1
    assert "UNEXPECTED" in capsys.readouterr().out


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
    spec = json.loads((ROOT / "tests" / "cases" / "am_inv_1" / "expected.json").read_text())
    monkeypatch.setattr(grade, "grade", fake_grade({c: v["loses"] for c, v in spec["cases"].items()}))
    assert cli.grade_all() == 0
    out = capsys.readouterr().out
    for name in spec.get("planted", {}):
        assert f"am_inv_1/{name}: planted" in out
