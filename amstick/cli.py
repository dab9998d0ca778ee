"""Command line: `python -m amstick COMMAND ...` (see README).

Exit status: 0 when the command did its work (for `grade`: a score sheet was written, whatever the score); 1 when a
check could not run or, for `grade-all`, a case did not score as its expected.json says; 2 for a usage error
(argparse's own, and for `grade`: no lab of that name, a submission that does not exist or is not UTF-8 text, an
`--out` that names an existing file), with one line on stderr and no score sheet written.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from amstick.util import BUILD, ROOT, CheckError


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="amstick")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("layout", help="stick file -> .mag and GDS in build/cells/CELL")
    p.add_argument("cell")
    p.add_argument("--stick")
    p = sub.add_parser("grade", help="score a submission; writes CASE.score.md and .json")
    p.add_argument("lab")
    p.add_argument("submission")
    p.add_argument("--out")
    p = sub.add_parser("grade-row", help="score a row file (docs/grading.md); writes ROW.score.md and .json")
    p.add_argument("rowfile")
    p.add_argument("--out")
    sub.add_parser("grade-all", help="grade every case in tests/cases/<lab>/ and tests/cases/rows/")
    p = sub.add_parser("build", help="build every lab into its views and run its sign-off gates")
    p.add_argument("--update", action="store_true", help="copy the regenerated views over the committed ones")
    p.add_argument("--cell", action="append", help="only this cell (repeatable; default: every cell of labs/)")
    p.add_argument("--stage", action="append", help="only this stage and the stages it needs (repeatable)")
    sub.add_parser("bench", help="wall time and peak memory per stage of the main job")
    p = sub.add_parser("datasheet", help="write labs/CELL/CELL_datasheet.md beside the nearest hd cell")
    p.add_argument("cell")
    p = sub.add_parser("unmet", help="print (or --write) the list of unmet figures")
    p.add_argument("--write", action="store_true")
    sub.add_parser("latch-study", help="held-state leakage of the latch candidates against dlxtp_1 "
                                       "(docs/latch-design.md); writes BUILD/latch-study/report.md; further "
                                       "arguments go to `held_leakage study` (--out, --jobs, --quick, --reuse)")
    a, extra = ap.parse_known_args(argv)
    if extra and a.cmd != "latch-study":
        ap.error(f"unrecognized arguments: {' '.join(extra)}")
    try:
        if a.cmd == "layout":
            from amstick.layout import gen
            v = gen.build_layout(a.cell, a.stick)
            print(v.mag, v.gds)
        elif a.cmd == "grade":
            from amstick.grade import grader as grade
            try:
                sheet = grade.grade(a.lab, Path(a.submission), Path(a.out) if a.out else None)
            except grade.UsageError as e:
                print("amstick grade: " + " ".join(str(e).splitlines()), file=sys.stderr)   # one line
                return 2
            where = Path(a.out) if a.out else Path(sheet["run_folder"])
            print(f"{a.lab} {a.submission}: {sheet['score']} / {sheet['max_score']} "
                  f"(sheet {where / (Path(a.submission).stem + '.score.md')})")
        elif a.cmd == "grade-row":
            from amstick.grade import rows
            return rows.main([a.rowfile] + (["--out", a.out] if a.out else []))
        elif a.cmd == "grade-all":
            return grade_all()
        elif a.cmd == "build":
            from amstick.pipeline import main as pipeline
            return pipeline.build_all(update=a.update, cells=a.cell, stages=a.stage)
        elif a.cmd == "bench":
            from amstick.pipeline import main as pipeline
            return pipeline.bench()
        elif a.cmd == "datasheet":
            from amstick.characterize import datasheet
            print(datasheet.build(a.cell))
        elif a.cmd == "latch-study":
            from amstick.characterize import held_leakage
            return held_leakage.main(["study", *extra])
        elif a.cmd == "unmet":
            from amstick.pipeline import unmet
            if a.write:
                unmet.write()
            print(unmet.render(), end="")
    except CheckError as e:
        print(f"amstick: {e}", file=sys.stderr)
        return 1
    return 0


def grade_all() -> int:
    """Grade every case of every lab; each score sheet goes to build/grade/<lab>/; the summary compares each
    case with tests/cases/<lab>/expected.json. Its "planted" cases need a deliberately patched copy of the
    package (tests/patches/), so tests/test_grade.py grades them; here they are named, not graded."""
    from amstick import cells
    from amstick.grade import grader as grade
    bad = 0
    labs = [c for c in cells.names() if (ROOT / "tests" / "cases" / c / "expected.json").is_file()]
    if not labs:
        print("grade-all: no lab has tests/cases/<lab>/expected.json", file=sys.stderr)
        return 1
    for lab in labs:
        exp = ROOT / "tests" / "cases" / lab / "expected.json"
        spec = json.loads(exp.read_text())
        if spec.get("lab") != lab:
            raise CheckError(f"{exp}: names lab {spec.get('lab')!r}, expected {lab}")
        for case, want in spec["cases"].items():
            sheet = grade.grade(lab, exp.parent / case, out_dir=BUILD / "grade" / lab)
            lost = sorted(c["name"] for c in sheet["checks"] if c["points"] < c["max_points"])
            ok = lost == sorted(want["loses"])
            tag = "as expected" if ok else ("listed miss" if case in spec.get("listed_misses", {}) else "UNEXPECTED")
            sheet_md = BUILD / "grade" / lab / f"{Path(case).stem}.score.md"
            print(f"{lab}/{case}: {sheet['score']}/{sheet['max_score']}, lost {lost or 'nothing'} ({tag}); "
                  f"score sheet {sheet_md}")
            bad += tag == "UNEXPECTED"
        for case, want in spec.get("planted", {}).items():
            print(f"{lab}/{case}: planted ({want['patch']} on a copy of the package), graded by tests/test_grade.py")
    bad += grade_rows()
    return 1 if bad else 0


def grade_rows() -> int:
    """Grade every row file of tests/cases/rows/ against its expected.json; the number of unexpected results."""
    from amstick.grade import rows
    exp = ROOT / "tests" / "cases" / "rows" / "expected.json"
    spec = json.loads(exp.read_text())
    bad = 0
    for case, want in spec["cases"].items():
        sheet = rows.grade_row(exp.parent / case, out_dir=BUILD / "grade" / "rows")
        lost = sorted(c["name"] for c in sheet["checks"] if c["points"] < c["max_points"])
        ok = lost == sorted(want["loses"])
        tag = "as expected" if ok else ("listed miss" if case in spec.get("listed_misses", {}) else "UNEXPECTED")
        sheet_md = BUILD / "grade" / "rows" / f"{Path(case).stem}.score.md"
        print(f"rows/{case}: {sheet['score']}/{sheet['max_score']}, lost {lost or 'nothing'} ({tag}); "
              f"score sheet {sheet_md}")
        bad += tag == "UNEXPECTED"
    return bad
