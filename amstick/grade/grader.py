"""Grader: score a submitted stick file against a lab's reference netlist.

Reads the lab's definition and views (amstick.cells: labs/<lab>/<lab>.json, .cdl, the tap cell's stick file),
the submitted stick file (read once, at most amstick.formats.stick.MAX_BYTES bytes) and the row template
(amstick.layout.template). Writes, into a run folder of its own (a new folder under BUILD/grade/<lab>/ for every
call, or the empty or new folder the caller gives): `submission.stick` (the submission's text under a safe name:
no name of the user's reaches Magic, Tcl or netgen), the generated layout, the tools' scripts and logs, and the
score sheet `<stem>.score.json` and `<stem>.score.md` (there, or in the `out_dir` given). It deletes nothing.
One thing may land outside the run folder: when the run folder's path holds white space, the copy of the extracted
netlist that the function check's ngspice deck includes goes into a new folder of the system's temporary folder
(shunted(): ngspice's `.include` stops at a blank), and the function record names it.

Checks (CHECKS): the stick file parses; it agrees with the lab's netlist (pins, directions, device counts, gate
lengths); Magic draws it; the template (pins on li1 track crossings, rails, areaid); DRC in rows (Magic drc(full)
and the kit's KLayout deck); LVS (netgen, port order, allowed devices); function (the extracted netlist against
the lab's Verilog model at tt, amstick.verify.funcsim, with a tri-state output judged against a weak outside
driver); LEF. docs/grading.md gives the points and how each wrong answer of tests/cases/ loses them.

Before anything is written the lab name is looked up in the list of cells (amstick.cells), the submission must
be an existing file of UTF-8 text (amstick.formats.stick.decode), the output folder must not be a file, and the
run folder's path must hold no bracket, brace or control character (Magic and Tcl act on them: UNSAFE_PATH):
any of these is a UsageError (the command line exits 2, prints one line and writes no sheet).

Every check is listed on the score sheet with its result and points, as an amstick.result.Record (gate = the
check's name, cell = the lab, status, details, log). A check that did not run is listed with the reason (the
check it depends on failed or could not run). A check that cannot run for a reason of its own (a tool missing, a
report unreadable, a crash) scores zero and says so in one line: never a pass, never a traceback on the sheet
(the traceback of a crash goes to crash_<check>.log in the run folder, named as the record's log).
"""
from __future__ import annotations

import json
import re
import tempfile
import traceback
from dataclasses import dataclass
from pathlib import Path

from amstick import cells, corners
from amstick.formats import stick
from amstick.grade import rails
from amstick.layout import gen, netcheck
from amstick.layout import template as T
from amstick.result import STATUSES, Record, md_cell
from amstick.util import BUILD, CheckError, require_file

SUBMISSION_NAME = "submission.stick"
# Characters a run folder's path must not hold. Measured (2026-12-18, Grader.run on labs/am_inv_1/am_inv_1.stick
# in work folders of these names): a path holding `]` (`q]r`, `b{c}[d]`) made Magic's DRC, extraction and LEF
# runs fail (amstick.signoff.drc, extract, lef), while a space, `$`, `;`, `:`, quotes, a backslash and a lone `{`
# graded full marks. Brackets and braces (Tcl's command substitution and list quoting) and control characters
# are refused.
UNSAFE_PATH = re.compile(r"[{}\[\]\x00-\x1f\x7f]")


class UsageError(CheckError):
    """The grader was asked something it cannot grade (no such lab, no such file, not text, an output path that
    is a file): no score sheet is written; the command line exits 2."""


@dataclass
class CheckResult:
    """One graded check: its title and points, and its Record (gate = check name, cell = lab)."""
    title: str
    points: int
    max_points: int
    record: Record

    @property
    def name(self) -> str:
        return self.record.gate

    @property
    def status(self) -> str:
        return self.record.status

    @property
    def details(self) -> list[str]:
        return self.record.details

    def as_dict(self) -> dict:
        r = self.record
        return {"name": r.gate, "title": self.title, "points": self.points, "max_points": self.max_points,
                "status": r.status, "details": list(r.details), "gate": r.gate, "cell": r.cell,
                "corner": r.corner, "log": r.log}


# name, title, points, depends on
CHECKS = [
    ("parse", "stick file parses (docs/stick-format.md)", 5, []),
    ("netlist", "pins and their directions (*.PININFO), device counts and gate lengths agree with the lab's "
     "netlist", 10, ["parse"]),
    ("layout", "Magic writes the layout and streams its GDS", 5, ["parse"]),
    ("template", "pins on li1 track crossings, cell width in whole sites, areaid.standardc over the cell, the "
     "VGND and VPWR rails (met1 and li1) as wide and where the template draws them", 10, ["layout"]),
    ("drc", "DRC: Magic drc(full) and the kit's KLayout deck (feol, beol, offgrid) report zero on tap|cell|tap, "
     "on a 2 x 3 abutment array with the second row flipped and on rows beside the kit's hs cells", 20,
     ["layout"]),
    ("lvs", "LVS: extracted layout against the lab's CDL in netgen (unique match, no property errors), the same "
     "port order, and only nfet_01v8 pull-downs and pfet_01v8_hvt pull-ups", 25, ["layout"]),
    ("function", "function: every input vector (a latch: the sequence of writes, holds, reads and releases) on the "
     "extracted netlist (C-only, Magic) in ngspice at tt against the lab's Verilog model in Icarus Verilog (a "
     "tri-state output against a weak outside driver)", 10, ["layout"]),
    ("lef", "LEF from Magic: class, site, size and every pin on a shape of its net", 15, ["layout"]),
]
# Every node of the netlist the function check simulates has this resistance to ground (ngspice's rshunt
# option), so that wiring connected to nothing has a DC path: without it a floating li1 spur (li_spacing_cut of
# am_inv_1) or a gate that no input reaches (no_input_contact) leaves ngspice a singular matrix and no operating
# point. A floating gate then sits at 0 V. Against the function check's weak driver (200 kohm) the shunt moves
# a released output by 200e3 / 1e12 x 1.8 V = 0.36 uV (arithmetic, not a measurement).
RSHUNT_OHMS = 1e12
# The function check's corner: the typical corner (amstick.corners.TYPICAL), one ngspice session.
FUNCTION_CORNERS = (corners.TYPICAL,)


def lab_cell(lab: str) -> cells.Cell:
    """The lab's cell from the list of cells; nothing is built from the name before it is found there."""
    try:
        return cells.get(str(lab))
    except CheckError:
        raise UsageError(f"no lab named {str(lab)[:80]!r} (labs: {', '.join(cells.names())})") from None


def read_submission(path: Path) -> tuple[str | None, str | None]:
    """(text, None) for a stick file within the size limit; (None, why) for a text file over the limit (the
    parse check fails with that); UsageError for a missing path, a folder, or bytes that are not UTF-8 text."""
    p = Path(path)
    if not p.exists():
        raise UsageError(f"{p}: no such submission file")
    if not p.is_file():
        raise UsageError(f"{p}: the submission is not a file")
    try:
        with open(p, "rb") as f:
            data = f.read(stick.MAX_BYTES + 1)
    except OSError as e:
        raise UsageError(f"{p}: cannot read the submission: {e.strerror}") from None
    big = len(data) > stick.MAX_BYTES
    try:
        text = stick.decode(p, data[:stick.MAX_BYTES] if big else data, final=not big)
    except stick.StickError as e:
        raise UsageError(str(e)) from None
    if big:
        return None, f"the file is larger than {stick.MAX_BYTES} bytes (the limit of a stick file)"
    return text, None


def _safe_for_tools(path: Path, what: str) -> Path:
    bad = sorted(set(UNSAFE_PATH.findall(str(path))))
    if bad:
        raise UsageError(f"{what} {str(path)!r} holds {' '.join(repr(c) for c in bad)}, which Magic and Tcl "
                         "would act on: set AMSTICK_BUILD (or the work folder) to a path without them")
    return path


def new_run_folder(lab: str, workdir: Path | None = None) -> Path:
    """A run folder of this call's own: `workdir` if it is new or empty (never emptied by us), else a new
    folder BUILD/grade/<lab>/run-XXXXXXXX."""
    if workdir is not None:
        w = _safe_for_tools(Path(workdir).resolve(), "the work folder")
        if w.exists() and (not w.is_dir() or any(w.iterdir())):
            raise UsageError(f"{w}: the work folder exists and is not empty (the grader empties nothing)")
        w.mkdir(parents=True, exist_ok=True)
        return w
    parent = _safe_for_tools((BUILD / "grade" / lab).resolve(), "the build folder")
    parent.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix="run-", dir=parent))


class Grader:
    def __init__(self, lab: str, submission: Path, workdir: Path, text: str | None = None,
                 too_big: str | None = None):
        self.cell = lab_cell(lab)
        self.lab = self.cell.name
        self.sub = Path(submission)          # the user's path: named in messages only
        self.work = Path(workdir)
        self.cdl = self.cell.view(".cdl")
        self.text, self.too_big = text, too_big
        self.copy = self.work / SUBMISSION_NAME
        self.st = None
        self.views = None
        self.results: dict[str, CheckResult] = {}
        self.logs: dict[str, Path] = {}
        self.notes: list[str] = []           # details of a check that passed (the parse check's repeats)

    # each check returns a list of problems (empty = pass) or raises CheckError (= error); notes are details of a
    # check that passed
    def c_parse(self):
        if self.too_big:
            raise stick.StickError(self.sub, 0, self.too_big)
        self.st = stick.parse(self.sub, text=self.text)
        if self.st.name != self.lab:
            return [f"the stick file names cell {self.st.name}, the lab is {self.lab}"]
        self.copy.write_text(self.text)
        self.notes = [f"line {a} repeats line {b} exactly: drawn once, counted once" for a, b in self.st.repeats]
        return []

    def c_netlist(self):
        return netcheck.check_against_netlist(self.st, self.cdl)

    def c_layout(self):
        self.logs["layout"] = self.work / "cell" / "gen.log"
        self.views = gen.build_layout(self.lab, self.copy, out=self.work / "cell", check_netlist=False)
        return []

    def c_template(self):
        probs = []
        for p in self.st.pins:
            x, y = T.col_x(p.col), T.track_y(p.track)
            k = (x - T.LI1_X_OFFSET) / T.LI1_X_PITCH
            if abs(k - round(k)) > 1e-6:
                probs.append(f"pin {p.name} (line {p.line}) at x {x} um is off the li1 tracks "
                             f"({T.LI1_X_OFFSET} + {T.LI1_X_PITCH} k)")
        import klayout.db as db
        ly = db.Layout()
        ly.read(str(self.views.gds))
        top = ly.cell(self.lab)
        area = db.Region(top.begin_shapes_rec(ly.layer(81, 4))).merged()
        want = db.Box(0, 0, int(round(self.st.sites * T.SITE_W / ly.dbu)), int(round(T.ROW_H / ly.dbu)))
        if area.is_empty() or area.bbox() != want:
            probs.append(f"areaid.standardc is {area.bbox() if not area.is_empty() else 'missing'}, expected {want}")
        probs += rails.rail_problems(self.views.gds, self.lab, self.st.sites)
        return probs

    def _support(self):
        """Reference tap cell for the DRC arrangements, built from its own stick file into this run folder."""
        return gen.build_layout(cells.tap().name, out=self.work / cells.tap().name)

    def c_drc(self):
        from amstick.signoff import drc
        self.logs["drc"] = self.work / "drc"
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
        d = self.work / "lvs"
        self.logs["lvs"] = d
        probs = lvs.check_cell(self.views.dir, self.lab, self.cdl, d)
        report = d / f"{self.lab}_lvs.txt"
        if report.is_file():
            self.logs["lvs"] = report
        return lvs_messages(probs, d / f"{self.lab}_lvs.spice", self.cdl, report)

    def c_function(self):
        """The extracted netlist against the lab's Verilog at FUNCTION_CORNERS. The cell is instantiated by port
        name (the layout's `.subckt` order, whatever it is: the LVS check judges the order), so this check
        judges what the drawing does; a port of the lab missing from the layout is a failure. A sequential lab
        (a latch) runs the main job's latch sequence (amstick.verify.funcsim.check_sequence, through
        check_function) instead of the table of input vectors."""
        from amstick.signoff import extract
        from amstick.signoff.extract import subckt_ports
        from amstick.verify import funcsim
        d = self.work / "function"
        self.logs["function"] = d
        verilog = require_file(self.cell.view(".v"), f"Verilog model of {self.lab} (the reference of the function "
                               "check)")
        pex = extract.extract_pex(self.views.dir, self.lab, d / "pex")
        ports = subckt_ports(pex, self.lab)
        missing = [p for p in self.cell.port_names if p not in ports]
        extra = [p for p in ports if p not in self.cell.port_names]
        if missing or extra:
            return [f"the extracted netlist's ports {' '.join(ports)} are not the lab's "
                    f"{' '.join(self.cell.port_names)} (missing: {' '.join(missing) or 'none'}; not the lab's: "
                    f"{' '.join(extra) or 'none'}): the vectors cannot be applied"]
        net = shunted(pex)
        r = funcsim.check_function(net, verilog, self.lab, ports, list(self.cell.inputs),
                                   list(self.cell.outputs), d, corners=FUNCTION_CORNERS)
        if not r.ok and not r.problems:
            raise CheckError("the function check failed without saying why")
        if r.ok and not r.rows:
            raise CheckError("the function check compared no vector")
        what = (f"output samples of the latch sequence (amstick.verify.funcsim.SEQUENCE, {len(funcsim.SEQUENCE)} "
                f"steps)" if self.cell.sequential else "output values")
        self.notes = [f"{len(r.rows)} {what} compared at {', '.join(FUNCTION_CORNERS)} (netlist {net})"]
        return r.problems

    def c_lef(self):
        from amstick.signoff import lef
        d = self.work / "lef"
        self.logs["lef"] = d
        path = lef.write_lef(self.views.dir, self.lab, d)
        r = lef.check_lef(path, self.views.mag, self.lab)
        return list(r.reasons)

    def _record(self, name, status, details) -> Record:
        log = self.logs.get(name)
        return Record(name, self.lab, status, [one_line(d) for d in details],
                      corner=", ".join(FUNCTION_CORNERS) if name == "function" else None,
                      log=str(log) if log and Path(log).exists() else None)

    def run(self) -> list[CheckResult]:
        return run_checks(self, CHECKS, (CheckError, stick.StickError))


def run_checks(g, checks, catch: tuple) -> list[CheckResult]:
    """Run a grader's checks in order (g: a grader with results, notes, logs, work, _record and c_<name>
    methods; checks: (name, title, points, needs) rows). A check whose needs did not pass is not run, with why;
    a check raising one of `catch` fails (parse) or errs; any other exception is a crash, its traceback in
    crash_<name>.log, never a pass."""
    for name, title, pts, deps in checks:
        blocked = [d for d in deps if g.results[d].status != "pass"]
        if blocked:
            g.results[name] = CheckResult(title, 0, pts, g._record(name, "not run", [
                f"not run: it needs {', '.join(blocked)}, which did not pass"]))
            continue
        g.notes = []
        try:
            probs = getattr(g, f"c_{name}")()
            rec = g._record(name, "fail" if probs else "pass", probs or g.notes)
        except catch as e:
            rec = g._record(name, "fail" if name == "parse" else "error", [str(e)])
        except Exception as e:  # a crash is a failure of the check, written down, never a pass
            log = g.work / f"crash_{name}.log"
            log.write_text(traceback.format_exc())
            g.logs[name] = log
            rec = g._record(name, "error", [f"crash: {type(e).__name__}: {e}"])
        g.results[name] = CheckResult(title, pts if rec.status == "pass" else 0, pts, rec)
    return [g.results[n] for n, *_ in checks]


def shunted(netlist: Path) -> Path:
    """A copy of an extracted netlist (<stem>_rshunt.spice) that adds `.option rshunt` (RSHUNT_OHMS) at its end,
    outside the subcircuit; the function check's deck includes it, so the option holds there. The copy is written
    beside the netlist, unless that folder's path holds white space: ngspice's `.include` of such a path stops at
    the blank (measured: "Could not find include file .../run" for a run folder named "run 1 ..."), so the copy
    then goes into a new folder of the system's temporary folder (CheckError if that path holds white space
    too)."""
    folder = Path(netlist).parent.resolve()
    if re.search(r"\s", str(folder)):
        folder = Path(tempfile.mkdtemp(prefix="amstick-grade-function-"))
        if re.search(r"\s", str(folder)):
            raise CheckError(f"no folder without white space for the netlist ngspice includes (tried {folder})")
    out = folder / f"{Path(netlist).stem}_rshunt.spice"
    out.write_text(require_file(netlist, "extracted netlist").read_text().rstrip("\n")
                   + f"\n* added by the grader (amstick.grade.grader.RSHUNT_OHMS): every node {RSHUNT_OHMS:g} ohm to "
                   f"ground\n.option rshunt={RSHUNT_OHMS:g}\n")
    return out


def one_line(text, limit: int = 2000) -> str:
    """A detail as one line of printable text (line breaks folded, other control characters shown as \\xNN)."""
    s = " ".join(str(text).split("\n"))
    s = "".join(c if c.isprintable() else f"\\x{ord(c):02x}" for c in s)
    return s if len(s) <= limit else s[:limit] + " ..."


def lvs_messages(probs: list[str], spice: Path, cdl: Path, report: Path) -> list[str]:
    """LVS messages with every line number tied to its file (a line of the extracted netlist or of the CDL,
    never of the stick file) and, for a failed run, netgen's device and net counts and the report's path."""
    out = []
    for p in probs:
        p = re.sub(r"\(line (\d+)\)", lambda m: f"(line {m.group(1)} of the extracted netlist {spice})", p)
        if re.search(r"\bline \d+", p) and str(spice) not in p and str(cdl) not in p and not p.startswith("/"):
            p += f" (line numbers are of netgen's inputs: the extracted netlist {spice} and the CDL {cdl})"
        out.append(p)
    if out and report.is_file():
        out += pin_mismatches(report.read_text(errors="replace"))
    if out and report.is_file() and not any(p.startswith("netgen counts") for p in out):
        devs = re.findall(r"^Number of devices:\s*(\d+)\s*\|\s*Number of devices:\s*(\d+)", report.read_text(
            errors="replace"), re.M)
        nets = re.findall(r"^Number of nets:\s*(\d+)\s*\|\s*Number of nets:\s*(\d+)", report.read_text(
            errors="replace"), re.M)
        if devs and nets:
            out.append(f"netgen counts: layout {devs[-1][0]} devices and {nets[-1][0]} nets, reference "
                       f"{devs[-1][1]} devices and {nets[-1][1]} nets (report {report})")
        else:
            out.append(f"netgen report {report}")
    return out


def pin_mismatches(report_text: str) -> list[str]:
    """netgen's "**Mismatch**" rows of the top cell's pin table (the last one in the report), as messages
    "netgen pin mismatch: layout A, reference TE" (a pin label on the net the reference gives another pin)."""
    tables = re.split(r"^Subcircuit pins:\s*$", report_text, flags=re.M)
    if len(tables) < 2:
        return []
    out = []
    lines = tables[-1].splitlines()
    start = next((i for i, l in enumerate(lines) if l.startswith("---")), len(lines))
    for line in lines[start + 1:]:
        if line.startswith("---"):
            break
        parts = line.split("|")
        if len(parts) == 2 and "**Mismatch**" in line:
            a, b = (x.replace("**Mismatch**", "").strip() or "(none)" for x in parts)
            out.append(f"netgen pin mismatch: layout {a}, reference {b} (the pin labelled {a} in the layout is "
                       f"on the net that the reference gives {b})")
    return out


def grade(lab: str, submission: Path, out_dir: Path | None = None, workdir: Path | None = None) -> dict:
    """Grade one submission; returns the score sheet (also written as JSON and Markdown). UsageError, before
    anything is written, for an unknown lab, a missing or non-text submission, or an out_dir that is a file."""
    cell = lab_cell(lab)
    submission = Path(submission)
    text, too_big = read_submission(submission)
    if out_dir is not None and Path(out_dir).exists() and not Path(out_dir).is_dir():
        raise UsageError(f"{out_dir}: --out names an existing file; give a folder")
    work = new_run_folder(cell.name, workdir)
    results = Grader(cell.name, submission, work, text, too_big).run()
    assert all(r.status in STATUSES for r in results)
    sheet = {
        "lab": cell.name,
        "submission": str(submission),
        "score": sum(r.points for r in results),
        "max_score": sum(r.max_points for r in results),
        "checks": [r.as_dict() for r in results],
        "run_folder": str(work),
    }
    tag = submission.stem
    out = Path(out_dir) if out_dir is not None else work
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{tag}.score.json").write_text(json.dumps(sheet, indent=2) + "\n")
    (out / f"{tag}.score.md").write_text(render_md(sheet))
    return sheet


def render_md(sheet: dict) -> str:
    lines = [f"# Score sheet: {md_cell(sheet['lab'])}", "", f"Submission: {md_cell(sheet['submission'])}", "",
             f"Score: {sheet['score']} / {sheet['max_score']}", "",
             "| check | result | points | what it checks |", "|---|---|---|---|"]
    for c in sheet["checks"]:
        lines.append(f"| {md_cell(c['name'])} | {md_cell(c['status'])} | {c['points']} / {c['max_points']} | "
                     f"{md_cell(c['title'], 1000)} |")
    lines += ["", "## Details", ""]
    for c in sheet["checks"]:
        lines.append(f"### {c['name']}: {c['status']}")
        if c["details"]:
            lines += [f"- {md_cell(d, 2000)}" for d in c["details"] if d.strip()]
        else:
            lines.append("- no problems found")
        if c.get("log"):
            lines.append(f"- log: {md_cell(c['log'], 1000)}")
        lines.append("")
    ran = [c["name"] for c in sheet["checks"] if c["status"] not in ("not run", "error")]
    failed_to_run = [c for c in sheet["checks"] if c["status"] == "error"]
    notrun = [c for c in sheet["checks"] if c["status"] == "not run"]
    lines.append(f"Checks that ran: {', '.join(ran) or 'none'}.")
    if failed_to_run:
        lines.append("Checks that could not run (no points): " + "; ".join(
            f"{c['name']} ({md_cell(c['details'][0] if c['details'] else 'no reason given', 500)})"
            for c in failed_to_run) + ".")
    if notrun:
        lines.append("Checks that did not run: " + "; ".join(f"{c['name']} ({c['details'][0]})" for c in notrun) + ".")
    elif not failed_to_run:
        lines.append("Every check ran.")
    return "\n".join(lines) + "\n"
