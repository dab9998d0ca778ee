"""The grader: the reference scores full marks; each wrong submission loses the points of its matching check and
no others. A case whose result differs and that is listed in expected.json's listed_misses is reported, not
failed (none is listed today)."""
import json
from pathlib import Path

import pytest

from amstick.grade import grader as grade
from amstick.util import BUILD

CASES = Path(__file__).parent / "cases" / "am_inv_1"
SPEC = json.loads((CASES / "expected.json").read_text())
ALL = [c[0] for c in grade.CHECKS]


@pytest.fixture(scope="module")
def sheets():
    out = {}
    for case in SPEC["cases"]:
        out[case] = grade.grade("am_inv_1", CASES / case, workdir=BUILD / "test" / "grade" / Path(case).stem)
    return out


@pytest.mark.parametrize("case", sorted(SPEC["cases"]))
def test_case_loses_only_its_check(case, sheets):
    sheet = sheets[case]
    lost = sorted(c["name"] for c in sheet["checks"] if c["points"] < c["max_points"])
    if case in SPEC["listed_misses"]:
        print(f"listed miss: {case}: {SPEC['listed_misses'][case]}; lost {lost}")
        return
    assert lost == sorted(SPEC["cases"][case]["loses"]), sheet
    assert [c["name"] for c in sheet["checks"]] == ALL
    assert all(c["status"] in ("pass", "fail") for c in sheet["checks"])


def test_reference_full_marks(sheets):
    s = sheets["reference.stick"]
    assert s["score"] == s["max_score"] == 100


def test_score_sheets_written(sheets):
    for case in SPEC["cases"]:
        d = BUILD / "test" / "grade" / Path(case).stem
        md = (d / f"{Path(case).stem}.score.md").read_text()
        js = json.loads((d / f"{Path(case).stem}.score.json").read_text())
        assert js["score"] == sheets[case]["score"]
        for name in ALL:
            assert f"| {name} |" in md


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


@pytest.mark.parametrize("tool,check", [("klayout", "drc"), ("netgen", "lvs")])
def test_missing_tool_fails_its_check(tool, check, tmp_path, monkeypatch):
    """With a tool gone from PATH, the check that needs it is an error with no points, and the sheet says why."""
    from tests.pathfarm import path_without
    monkeypatch.setenv("PATH", path_without(tmp_path / "bin", {tool}))
    s = grade.grade("am_inv_1", CASES / "reference.stick", workdir=tmp_path / "w")
    st = {c["name"]: c for c in s["checks"]}
    assert st[check]["status"] == "error" and st[check]["points"] == 0
    assert tool in " ".join(st[check]["details"])
    assert s["score"] == s["max_score"] - st[check]["max_points"]


def test_wrong_lab_name_refused(tmp_path):
    from amstick.util import CheckError
    with pytest.raises(CheckError):
        grade.grade("nokit_cell", CASES / "reference.stick", workdir=tmp_path / "w")
