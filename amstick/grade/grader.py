"""Grader: score a submitted stick file against a lab's reference netlist.

Every check is listed on the score sheet with its result and points; a check that did not run is listed with
the reason (the check it depends on failed or could not run). A check that cannot run for a reason of its own
(a tool missing, a report unreadable) scores zero and says so: never a pass.
"""
from __future__ import annotations

import json
import shutil
import traceback
from dataclasses import asdict, dataclass, field
from pathlib import Path

from amstick.layout import gen, netcheck
from amstick.formats import stick
from amstick import cells
from amstick.layout import template as T
from amstick.util import BUILD, LABS, CheckError


@dataclass
class CheckResult:
    name: str
    title: str
    points: int
    max_points: int
    status: str                      # pass | fail | error | not run
    details: list[str] = field(default_factory=list)


# name, title, points, depends on
CHECKS = [
    ("parse", "stick file parses (docs/stick-format.md)", 5, []),
    ("netlist", "pins, device counts and gate lengths agree with the lab's netlist", 10, ["parse"]),
    ("layout", "Magic writes the layout and streams its GDS", 5, ["parse"]),
    ("template", "pins on li1 track crossings, cell width in whole sites, areaid.standardc over the cell", 10,
     ["layout"]),
    ("drc", "DRC: Magic drc(full) and the kit's KLayout deck (feol, beol, offgrid) report zero on tap|cell|tap "
     "and on a 2 x 3 abutment array with the second row flipped", 25, ["layout"]),
    ("lvs", "LVS: extracted layout against the lab's CDL in netgen (unique match, no property errors), the same "
     "port order, and only nfet_01v8 pull-downs and pfet_01v8_hvt pull-ups", 30, ["layout"]),
    ("lef", "LEF from Magic: class, site, size and every pin on a shape of its net", 15, ["layout"]),
]


class Grader:
    def __init__(self, lab: str, submission: Path, workdir: Path):
        self.lab = lab
        self.sub = Path(submission)
        self.work = Path(workdir)
        self.cdl = LABS / lab / f"{lab}.cdl"
        self.st = None
        self.views = None
        self.results: dict[str, CheckResult] = {}

    # each check returns a list of problems (empty = pass) or raises CheckError (= error)
    def c_parse(self):
        self.st = stick.parse(self.sub)
        if self.st.name != self.lab:
            return [f"the stick file names cell {self.st.name}, the lab is {self.lab}"]
        return []

    def c_netlist(self):
        return netcheck.check_against_netlist(self.st, self.cdl)

    def c_layout(self):
        self.views = gen.build_layout(self.lab, self.sub, out=self.work / "cell", check_netlist=False)
        return []

    def c_template(self):
        probs = []
        for p in self.st.pins:
            x, y = T.col_x(p.col), T.track_y(p.track)
            k = (x - T.LI1_X_OFFSET) / T.LI1_X_PITCH
            if abs(k - round(k)) > 1e-6:
                probs.append(f"pin {p.name} at x {x} um is off the li1 tracks (0.24 + 0.48 k)")
        import klayout.db as db
        ly = db.Layout()
        ly.read(str(self.views.gds))
        top = ly.cell(self.lab)
        area = db.Region(top.begin_shapes_rec(ly.layer(81, 4))).merged()
        want = db.Box(0, 0, int(round(self.st.sites * T.SITE_W / ly.dbu)), int(round(T.ROW_H / ly.dbu)))
        if area.is_empty() or area.bbox() != want:
            probs.append(f"areaid.standardc is {area.bbox() if not area.is_empty() else 'missing'}, expected {want}")
        return probs

    def _support(self):
        """Reference tap cell for the DRC arrangements, built from its own stick file into this run folder."""
        tap = gen.build_layout(cells.tap().name, out=self.work / cells.tap().name)
        return tap

    def c_drc(self):
        from amstick.signoff import drc
        tap = self._support()
        mags = {self.lab: self.views.mag, cells.tap().name: tap.mag}
        gds = {self.lab: self.views.gds, cells.tap().name: tap.gds}
        probs = []
        for name, rows in drc.arrangements(self.lab, cells.tap().name).items():
            m, k = drc.rows_drc(rows, f"{self.lab}_{name}", mags, gds, self.work / "drc" / name)
            probs += drc.describe(m, f"{name}: Magic drc(full)") + drc.describe(k, f"{name}: KLayout deck")
        return probs

    def c_lvs(self):
        from amstick.signoff import lvs
        return lvs.check_cell(self.views.dir, self.lab, self.cdl, self.work / "lvs")

    def c_lef(self):
        from amstick.signoff import lef
        d = self.work / "lef"
        path = lef.write_lef(self.views.dir, self.lab, d)
        r = lef.check_lef(path, self.views.mag, self.lab)
        return list(r.reasons)

    def run(self) -> list[CheckResult]:
        for name, title, pts, deps in CHECKS:
            blocked = [d for d in deps if self.results[d].status != "pass"]
            if blocked:
                self.results[name] = CheckResult(name, title, 0, pts, "not run", [
                    f"not run: it needs {', '.join(blocked)}, which did not pass"])
                continue
            try:
                probs = getattr(self, f"c_{name}")()
                status = "pass" if not probs else "fail"
                self.results[name] = CheckResult(name, title, pts if not probs else 0, pts, status, probs)
            except (CheckError, stick.StickError) as e:
                self.results[name] = CheckResult(name, title, 0, pts, "fail" if name == "parse" else "error",
                                                 [str(e)])
            except Exception as e:  # a crash is a failure of the check, written down, never a pass
                tb = traceback.format_exc(limit=3)
                self.results[name] = CheckResult(name, title, 0, pts, "error", [f"crash: {e!r}", tb])
        return [self.results[n] for n, *_ in CHECKS]


def grade(lab: str, submission: Path, out_dir: Path | None = None, workdir: Path | None = None) -> dict:
    submission = Path(submission)
    tag = submission.stem
    workdir = Path(workdir or BUILD / "grade" / lab / tag)
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    if not (LABS / lab).is_dir():
        raise CheckError(f"no lab named {lab}")
    results = Grader(lab, submission, workdir).run()
    sheet = {
        "lab": lab,
        "submission": str(submission),
        "score": sum(r.points for r in results),
        "max_score": sum(r.max_points for r in results),
        "checks": [asdict(r) for r in results],
    }
    out_dir = Path(out_dir or workdir)
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / f"{tag}.score.json").write_text(json.dumps(sheet, indent=2) + "\n")
    (out_dir / f"{tag}.score.md").write_text(render_md(sheet))
    return sheet


def render_md(sheet: dict) -> str:
    lines = [f"# Score sheet: {sheet['lab']}", "", f"Submission: `{sheet['submission']}`", "",
             f"Score: {sheet['score']} / {sheet['max_score']}", "",
             "| check | result | points | what it checks |", "|---|---|---|---|"]
    for c in sheet["checks"]:
        lines.append(f"| {c['name']} | {c['status']} | {c['points']} / {c['max_points']} | {c['title']} |")
    lines += ["", "## Details", ""]
    for c in sheet["checks"]:
        lines.append(f"### {c['name']}: {c['status']}")
        if c["details"]:
            lines += [f"- {d.strip()}" for d in c["details"] if d.strip()]
        else:
            lines.append("- no problems found")
        lines.append("")
    ran = [c["name"] for c in sheet["checks"] if c["status"] != "not run"]
    notrun = [c for c in sheet["checks"] if c["status"] == "not run"]
    lines.append(f"Checks that ran: {', '.join(ran) or 'none'}.")
    if notrun:
        lines.append("Checks that did not run: " + "; ".join(f"{c['name']} ({c['details'][0]})" for c in notrun) + ".")
    else:
        lines.append("Every check ran.")
    return "\n".join(lines) + "\n"
