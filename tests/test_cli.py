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
