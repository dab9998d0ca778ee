"""Row submissions: a row file naming the library's cells left to right, graded as one abutted row.

The row file (docs/grading.md, "Row submissions") is UTF-8 text, one statement a line, `#` starts a comment:

    row NAME            first statement: the row's name (ASCII letters, digits and _, at most 64 characters,
                        not the name of a cell)
    place CELL [N]      CELL (a cell of the list of cells, amstick.cells), or N of them side by side, appended
                        at the right end of the row

Limits, by count, each checked on the line that breaks it: MAX_BYTES bytes in the file, MAX_LINE characters in a
line, MAX_CELLS cells and MAX_ROW_SITES sites in the row (every statement but the one `row` places at least one
cell, so the cell limit bounds the statements too). Errors name the file and
line (`rows/x.row:3: no cell named 'am_nand9' ...`), as the stick parser's do (line 0: the file as a whole).

Reads the row file (at most MAX_BYTES + 1 bytes), the list of cells (amstick.cells) and each placed cell's
stick file (labs/<cell>/<cell>.stick), the tap policy (amstick.layout.template TAP_MAX_DISTANCE and
TAP_END_DISTANCE through amstick.block.taps). Writes, into a run folder of its own (a new folder under
BUILD/grade/rows/ for every call, or the empty or new folder the caller gives): each placed cell's layout
(cells/<cell>/), the abutted row as a Magic array and as GDS with the DRC tools' scripts, logs and reports
(drc/), and the score sheet `<stem>.score.json` and `<stem>.score.md` (there, or in the `out_dir` given). It
deletes nothing.

Checks (ROW_CHECKS): the file parses; every placed cell's layout is built from its lab's stick file; `drc`:
Magic drc(full) on the abutted row and the kit's KLayout deck (feol, beol, offgrid) on the same row report zero,
the tap rules aside; `taps`: the tap policy (docs/tap-policy.md: a tap cell in the row, neighbouring tap cells at
most TAP_MAX_DISTANCE apart left edge to left edge, each row end at most TAP_END_DISTANCE from the nearest tap
cell's edge) and Magic drc(full)'s tap rules (nwell.4, LU.2, LU.3, amstick.signoff.drc.TAP_RULES) report zero on
the row. Magic runs once; each of its errors is scored in exactly one of the two checks. A check that cannot run
is an error with no points, as in the cell grader (amstick.grade.grader).

Command line (a separate entry point until `python -m amstick grade` takes row files):
`python -m amstick.grade.rows ROWFILE [--out DIR]`; exit 0 with a sheet written, 1 when a check could not run
before any sheet, 2 for a usage error (no such file, not text, an --out that is a file), with one line on stderr.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from amstick import cells as registry
from amstick.formats import stick
from amstick.grade.grader import (CheckResult, UsageError, new_run_folder, one_line, render_md, run_checks)
from amstick.layout import template as T
from amstick.result import STATUSES, Record
from amstick.util import CheckError

MAX_BYTES = 16 * 1024         # a row file's size
MAX_LINE = 400                # characters in a line, comment included
MAX_CELLS = 64                # cells in the row (a `place` of N counts N)
MAX_ROW_SITES = 200           # the row's width in sites (96 um): room for three tap cells at the policy's pitch
NAME = re.compile(r"^[A-Za-z0-9_]{1,64}$")
RUN_LAB = "rows"              # the run folders' parent: BUILD/grade/rows/

# name, title, points, depends on
ROW_CHECKS = [
    ("parse", "row file parses (docs/grading.md, \"Row submissions\")", 10, []),
    ("layout", "every placed cell's layout built from its lab's stick file by Magic", 10, ["parse"]),
    ("drc", "DRC of the abutted row: Magic drc(full) and the kit's KLayout deck (feol, beol, offgrid) report "
     "zero, Magic's tap rules (nwell.4, LU.2, LU.3) aside", 40, ["layout"]),
    ("taps", "taps: the tap policy (docs/tap-policy.md: a tap cell in the row, tap cells at most "
     f"{T.TAP_MAX_DISTANCE:g} um apart left edge to left edge, each row end at most {T.TAP_END_DISTANCE:g} um "
     "from the nearest tap cell) and Magic drc(full)'s tap rules (nwell.4, LU.2, LU.3) report zero on the row",
     40, ["layout"]),
]


class RowError(CheckError):
    """A row file that does not parse: `path:line: message` (line 0: the file as a whole)."""

    def __init__(self, path, line, msg):
        super().__init__(f"{path}:{line}: {msg}")
        self.path, self.line, self.msg = path, line, msg


@dataclass
class Row:
    path: str
    name: str = ""
    cells: list[str] = field(default_factory=list)      # left to right
    lines: list[int] = field(default_factory=list)      # the line that placed each cell

    @property
    def sites(self) -> int:
        return sum(registry.get(c).sites for c in self.cells)

    def x_left(self) -> list[float]:
        """The left edge of every cell, um (cells abut: each starts where the one before ends)."""
        out, x = [], 0
        for c in self.cells:
            out.append(round(x * T.SITE_W, 4))
            x += registry.get(c).sites
        return out


def read_row_file(path: Path) -> str:
    """The text of a row file; UsageError for a missing path, a folder, or bytes that are not UTF-8 text, and
    RowError (line 0) for a file over MAX_BYTES."""
    p = Path(path)
    if not p.exists():
        raise UsageError(f"{p}: no such row file")
    if not p.is_file():
        raise UsageError(f"{p}: the row file is not a file")
    try:
        with open(p, "rb") as f:
            data = f.read(MAX_BYTES + 1)
    except OSError as e:
        raise UsageError(f"{p}: cannot read the row file: {e.strerror}") from None
    try:
        text = stick.decode(p, data[:MAX_BYTES], final=len(data) <= MAX_BYTES)
    except stick.StickError as e:
        raise UsageError(str(e)) from None
    if len(data) > MAX_BYTES:
        raise RowError(p, 0, f"the file is larger than {MAX_BYTES} bytes (the limit of a row file)")
    return text


def parse(path: Path | str, text: str | None = None) -> Row:
    """Parse a row file (or the text given for it); RowError with the file and line for anything wrong."""
    path = str(path)
    if text is None:
        text = read_row_file(Path(path))
    elif len(text.encode("utf-8", "replace")) > MAX_BYTES:
        raise RowError(path, 0, f"the text is larger than {MAX_BYTES} bytes (the limit of a row file)")
    known = registry.names()
    r = Row(path)
    sites = 0
    for ln, raw in enumerate(text.splitlines(), 1):
        if len(raw) > MAX_LINE:
            raise RowError(path, ln, f"line is {len(raw)} characters long, the limit is {MAX_LINE}")
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        toks = line.split()
        kw = toks[0]
        if kw != "row" and not r.name:
            raise RowError(path, ln, "the first statement must be 'row NAME'")
        if kw == "row":
            if r.name:
                raise RowError(path, ln, "second 'row' statement")
            if len(toks) != 2:
                raise RowError(path, ln, f"expected 'row NAME', got {len(toks)} fields")
            if not NAME.match(toks[1]):
                raise RowError(path, ln, f"bad row name {toks[1][:40]!r}: ASCII letters, digits and _, at most 64")
            if toks[1] in known:
                raise RowError(path, ln, f"the row is named {toks[1]}, the name of a cell; name it otherwise")
            r.name = toks[1]
        elif kw == "place":
            if len(toks) not in (2, 3):
                raise RowError(path, ln, f"expected 'place CELL [N]', got {len(toks)} fields")
            cell = toks[1]
            if cell not in known:
                raise RowError(path, ln, f"no cell named {cell[:64]!r} (cells: {', '.join(known)})")
            n = 1
            if len(toks) == 3:
                if not toks[2].isdigit() or len(toks[2]) > 6:
                    raise RowError(path, ln, f"N must be a whole number, got {toks[2][:20]!r}")
                n = int(toks[2])
                if not 1 <= n <= MAX_CELLS:
                    raise RowError(path, ln, f"N {n}: a place statement puts 1 to {MAX_CELLS} cells")
            if len(r.cells) + n > MAX_CELLS:
                raise RowError(path, ln, f"{len(r.cells) + n} cells: a row holds at most {MAX_CELLS} cells")
            sites += n * registry.get(cell).sites
            if sites > MAX_ROW_SITES:
                raise RowError(path, ln, f"the row is {sites} sites wide here: a row is at most {MAX_ROW_SITES} "
                                         f"sites ({MAX_ROW_SITES * T.SITE_W:g} um)")
            r.cells += [cell] * n
            r.lines += [ln] * n
        else:
            raise RowError(path, ln, f"unknown statement {kw[:40]!r} (a row file has 'row NAME' and "
                                     "'place CELL [N]')")
    if not r.name:
        raise RowError(path, 0, "no 'row NAME' statement")
    if not r.cells:
        raise RowError(path, 0, "no cell placed (a row needs at least one 'place CELL' statement)")
    return r


def is_tap_rule(rule: str) -> bool:
    """A Magic drc(full) rule text of a tap rule (amstick.signoff.drc.TAP_RULES: nwell.4, LU.2, LU.3)."""
    from amstick.signoff import drc
    return any(f"({r})" in rule for r in drc.TAP_RULES)


class RowGrader:
    def __init__(self, submission: Path, workdir: Path, text: str | None, too_big: str | None = None):
        self.sub = Path(submission)
        self.work = Path(workdir)
        self.text, self.too_big = text, too_big
        self.row: Row | None = None
        self.views: dict = {}
        self._magic = None
        self.results: dict[str, CheckResult] = {}
        self.logs: dict[str, Path] = {}
        self.notes: list[str] = []

    @property
    def name(self) -> str:
        return self.row.name if self.row else "row"

    def c_parse(self):
        if self.too_big:
            raise RowError(self.sub, 0, self.too_big)
        self.row = parse(self.sub, self.text)
        self.notes = [f"{len(self.row.cells)} cells, {self.row.sites} sites ({self.row.sites * T.SITE_W:g} um): "
                      + " ".join(self.row.cells)]
        return []

    def c_layout(self):
        from amstick.layout import gen
        self.logs["layout"] = self.work / "cells"
        for c in dict.fromkeys(self.row.cells):
            self.views[c] = gen.build_layout(c, out=self.work / "cells" / c)
        self.notes = [f"built from labs/<cell>/<cell>.stick: {', '.join(self.views)}"]
        return []

    def _top(self) -> str:
        return f"{self.row.name}_row"

    def magic(self):
        """Magic drc(full) on the abutted row, run once for the drc and taps checks."""
        if self._magic is None:
            from amstick.signoff import drc
            d = self.work / "drc"
            drc.array_mag([self.row.cells], self._top(), d, flip_rows=False,
                          sources={c: v.mag for c, v in self.views.items()})
            self._magic = drc.magic_drc(d, self._top(), d)
        return self._magic

    def c_drc(self):
        from amstick.layout import gen
        from amstick.signoff import drc
        d = self.work / "drc"
        self.logs["drc"] = d
        m = self.magic()
        other = [(rule, b) for rule, b in m.errors if not is_tap_rule(rule)]
        k = drc.klayout_drc(gen.array_gds([self.row.cells], {c: v.gds for c, v in self.views.items()},
                                          self._top(), d / f"{self._top()}.gds"), self._top(), d)
        probs = drc.describe(drc.DrcResult(len(other), other, m.tool, m.log),
                             "Magic drc(full), tap rules aside") + drc.describe(k, "KLayout deck")
        if not probs:
            self.notes = [f"Magic drc(full): {m.count - len(other)} tap-rule errors (scored by the taps check), no "
                          "other; KLayout deck: 0"]
        return probs

    def c_taps(self):
        from amstick.block import taps
        from amstick.block.def_read import Row as DefRow
        from amstick.signoff import drc
        self.logs["taps"] = self.work / "drc"
        tap = registry.tap()
        width = self.row.sites * T.SITE_W
        xs = [x for c, x in zip(self.row.cells, self.row.x_left()) if c == tap.name]
        judged = taps.judge_taps({self.row.name: xs}, {self.row.name: DefRow(self.row.name, 0.0, width, 0.0)},
                                 taps.tap_distance(), tap.sites * T.SITE_W, taps.tap_end_gap())
        probs = [f"tap policy: {p}" for p in judged.problems]
        m = self.magic()
        tap_errs = [(rule, b) for rule, b in m.errors if is_tap_rule(rule)]
        probs += drc.describe(drc.DrcResult(len(tap_errs), tap_errs, m.tool, m.log), "Magic drc(full) tap rules")
        if not probs:
            self.notes = [f"{len(xs)} tap cell(s) ({tap.name}) at x = {', '.join(f'{x:g}' for x in xs)} um in a row "
                          f"{width:g} um wide; Magic drc(full): no nwell.4, LU.2 or LU.3 error"]
        return probs

    def _record(self, name, status, details) -> Record:
        log = self.logs.get(name)
        return Record(name, self.name, status, [one_line(d) for d in details],
                      log=str(log) if log and Path(log).exists() else None)

    def run(self) -> list[CheckResult]:
        return run_checks(self, ROW_CHECKS, (CheckError,))


def grade_row(submission: Path, out_dir: Path | None = None, workdir: Path | None = None) -> dict:
    """Grade one row file; returns the score sheet (also written as JSON and Markdown). UsageError, before
    anything is written, for a missing or non-text file or an out_dir that is a file."""
    submission = Path(submission)
    try:
        text, too_big = read_row_file(submission), None
    except RowError as e:
        text, too_big = None, e.msg
    if out_dir is not None and Path(out_dir).exists() and not Path(out_dir).is_dir():
        raise UsageError(f"{out_dir}: --out names an existing file; give a folder")
    work = new_run_folder(RUN_LAB, workdir)
    g = RowGrader(submission, work, text, too_big)
    results = g.run()
    assert all(r.status in STATUSES for r in results)
    sheet = {
        "lab": f"row {g.name}",
        "row": g.row.name if g.row else None,
        "cells": list(g.row.cells) if g.row else [],
        "submission": str(submission),
        "score": sum(r.points for r in results),
        "max_score": sum(r.max_points for r in results),
        "checks": [r.as_dict() for r in results],
        "run_folder": str(work),
    }
    out = Path(out_dir) if out_dir is not None else work
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{submission.stem}.score.json").write_text(json.dumps(sheet, indent=2) + "\n")
    (out / f"{submission.stem}.score.md").write_text(render_md(sheet))
    return sheet


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m amstick.grade.rows",
                                 description="grade a row file (docs/grading.md); writes ROW.score.md and .json")
    ap.add_argument("rowfile")
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    try:
        sheet = grade_row(Path(a.rowfile), Path(a.out) if a.out else None)
    except UsageError as e:
        print("amstick grade: " + " ".join(str(e).splitlines()), file=sys.stderr)
        return 2
    except CheckError as e:
        print(f"amstick: {e}", file=sys.stderr)
        return 1
    where = Path(a.out) if a.out else Path(sheet["run_folder"])
    print(f"row {a.rowfile}: {sheet['score']} / {sheet['max_score']} "
          f"(sheet {where / (Path(a.rowfile).stem + '.score.md')})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
