"""Design-rule gates: Magic's full DRC style, the kit's KLayout deck, and rows of cells for both.

Magic (sky130A tech, `drc style drc(full)`) is the only tool here that checks the well-tap rules
(nwell.4) and the latch-up rules (LU.2, LU.3); the KLayout deck checks widths, spacings and
enclosures of the front and back end but has no tap rules. Each gate raises util.CheckError when it
could not run or its output cannot be read: a missing tool, file or report section is never a pass.

Reads: .mag and GDS files of the cells and rows given; the kit's KLayout deck (amstick.kit) and, for the
mixed rows, the sky130_fd_sc_hs cells' GDS and LEF and the platform's config.mk (amstick.kit.HS_*).
Writes, into the work folder given: the filled Tcl scripts (amstick/tools/tcl/drc_*.tcl), Magic's and
KLayout's logs, a flattened copy of each GDS the deck checks, the deck's report (.lyrdb), the rows (.mag,
.gds) and Magic views of the hs cells. Magic and KLayout run through amstick.tools.magic / klayout, so under
amstick.tools.runner's rule (exit status, end marker AMSTICK_DONE, error lines).
"""
from __future__ import annotations

import re
import shutil
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from amstick import kit, util
from amstick.layout import template
from amstick.layout.template import UNIT
from amstick.tools import klayout as klayout_tool
from amstick.tools import magic as magic_tool
from amstick.tools import runner

SENTINEL = "AMSTICK_DRC_COUNT"          # data line: the number of error lines before it
ERROR_TAG = "AMSTICK_DRC_ERROR"         # data line: one Magic error box
TCL_ERROR_TAG = "AMSTICK_TCL_ERROR"     # what the scripts print when their Tcl fails (an error line)
MAGIC_STYLE = "drc(full)"
MAGIC_MARGIN_UM = 20                    # the box checked is the cell's grown by this (docs/template.md)
KLAYOUT_DECK = kit.KLAYOUT_DRC_DECK
# Categories that must be in a KLayout report: one front-end and one back-end rule, so that a
# run without feol=1 or beol=1 (which writes a report with fewer or no categories) is caught.
KLAYOUT_REQUIRED_CATEGORIES = ("poly.1a", "m1.1")
# Magic properties that make `gds write` copy an old file instead of writing the drawn layout.
GDS_COPY_PROPERTIES = ("GDS_FILE", "GDS_START", "GDS_END")
# Lines of a Magic DRC or GDS run that fail it, on top of amstick.tools.magic.ERRORS. "Unrecognized layer": Magic
# reading a .mag with a layer its technology does not name drops that paint and goes on (a .mag with only such a
# layer added checked clean in drc(full) and was written to GDS without it).
MAGIC_ERRORS = magic_tool.ERRORS + (rf"^{TCL_ERROR_TAG}", r"couldn't be read", r"Segmentation", r"Fatal",
                                    r"Unrecognized layer")
# How many error locations a report line gives (describe).
SHOW_LOCATIONS = 5

Box = tuple[float, float, float, float]


@dataclass
class DrcResult:
    """Result of one DRC run: number of error shapes and (rule text, bbox in um, top-level coordinates)."""
    count: int
    errors: list[tuple[str, Box]] = field(default_factory=list)
    tool: str = ""
    log: Path | None = None

    def by_rule(self) -> dict[str, int]:
        out: dict[str, int] = {}
        for rule, _ in self.errors:
            out[rule] = out.get(rule, 0) + 1
        return out

    @property
    def clean(self) -> bool:
        return self.count == 0

    def locations(self, n: int = SHOW_LOCATIONS) -> list[str]:
        """The first n errors as 'rule at (x, y) um' (x, y: the centre of the error box), sorted by y, x."""
        out = []
        for rule, b in sorted(self.errors, key=lambda e: (e[1][1], e[1][0], e[0]))[:n]:
            out.append(f"{short_rule(rule)} at ({(b[0] + b[2]) / 2:.3f}, {(b[1] + b[3]) / 2:.3f}) um")
        return out


def short_rule(rule: str) -> str:
    """Magic's rule text ends in the rule's name in parentheses ('... (poly.2)'); KLayout's is the name."""
    m = re.search(r"\(([^()]+)\)\s*$", rule)
    return m.group(1) if m else rule


# --------------------------------------------------------------------------- .mag reading helpers

def mag_uses(mag: Path) -> list[str]:
    """Names of the cells instantiated (`use` lines) in a .mag file."""
    out = []
    for line in util.require_file(mag, "Magic cell").read_text().splitlines():
        if line.startswith("use "):
            parts = line.split()
            if len(parts) < 3:
                raise util.CheckError(f"unreadable use line in {mag}: {line!r}")
            out.append(parts[1])
    return out


def mag_hierarchy(mag_dir: Path, cell: str) -> list[str]:
    """The cell and every cell below it; each must have its own .mag in mag_dir."""
    seen: list[str] = []
    todo = [cell]
    for _ in range(10000):          # bounded walk; a deeper hierarchy is an error
        if not todo:
            return seen
        c = todo.pop()
        if c in seen:
            continue
        path = Path(mag_dir) / f"{c}.mag"
        if not path.is_file():
            raise util.CheckError(
                f"cell {c} (under {cell}) has no .mag in {mag_dir}; Magic would create an empty cell "
                f"or take a kit cell of that name from its search path")
        seen.append(c)
        todo.extend(mag_uses(path))
    raise util.CheckError(f"hierarchy of {cell} has more than 10000 cells")


def mag_property(mag: Path, name: str) -> str | None:
    for line in util.require_file(mag, "Magic cell").read_text().splitlines():
        parts = line.split(None, 2)
        if len(parts) == 3 and parts[0] == "string" and parts[1] == name:
            return parts[2].strip()
    return None


def mag_fixed_bbox(mag: Path) -> tuple[int, int, int, int]:
    """FIXED_BBOX of a .mag in Magic internal units (0.005 um with magscale 1 2)."""
    text = util.require_file(mag, "Magic cell").read_text()
    if not re.search(r"^magscale 1 2$", text, re.M):
        raise util.CheckError(f"{mag}: not written with 'magscale 1 2'; its units are not 0.005 um")
    v = mag_property(mag, "FIXED_BBOX")
    if v is None:
        raise util.CheckError(f"{mag}: no FIXED_BBOX property; cell width unknown")
    try:
        llx, lly, urx, ury = (int(t) for t in v.split())
    except ValueError as e:
        raise util.CheckError(f"{mag}: unreadable FIXED_BBOX {v!r}") from e
    if urx <= llx or ury <= lly:
        raise util.CheckError(f"{mag}: empty FIXED_BBOX {v!r}")
    return llx, lly, urx, ury


def mag_paint_bbox(mag: Path) -> tuple[int, int, int, int]:
    """Bounding box of the paint of a flat .mag (internal units), as Magic computes it."""
    xs: list[int] = []
    ys: list[int] = []
    section = None
    for line in util.require_file(mag, "Magic cell").read_text().splitlines():
        m = re.match(r"^<< (.+) >>$", line)
        if m:
            section = m.group(1)
            continue
        if line.startswith("rect ") and section not in (None, "labels", "properties", "checkpaint"):
            try:
                x1, y1, x2, y2 = (int(t) for t in line.split()[1:5])
            except ValueError as e:
                raise util.CheckError(f"{mag}: unreadable line {line!r}") from e
            xs += [x1, x2]
            ys += [y1, y2]
    if not xs:
        raise util.CheckError(f"{mag}: no paint")
    return min(xs), min(ys), max(xs), max(ys)


def _has_paint(mag: Path) -> bool:
    try:
        mag_paint_bbox(mag)
    except util.CheckError as e:
        if "no paint" in str(e):
            return False
        raise
    return True


def mag_timestamp(mag: Path) -> int:
    m = re.search(r"^timestamp (\d+)$", util.require_file(mag, "Magic cell").read_text(), re.M)
    return int(m.group(1)) if m else 0


def strip_gds_copy_properties(text: str) -> str:
    """A .mag text without GDS_FILE/GDS_START/GDS_END (for scratch copies of kit stand-ins)."""
    return "".join(line for line in text.splitlines(keepends=True)
                   if not any(line.startswith(f"string {p} ") for p in GDS_COPY_PROPERTIES))


# --------------------------------------------------------------------------- Magic DRC

def _magic_env(mag_dir: Path, cell: str, subcells: list[str], **more) -> dict:
    env = {"AMSTICK_CELL": cell, "AMSTICK_MAG_DIR": str(mag_dir), "AMSTICK_SUBCELLS": " ".join(subcells)}
    env.update(more)
    return env


def magic_drc(mag_dir: Path, cell: str, workdir: Path) -> DrcResult:
    """Run Magic's drc(full) style on a flattened copy of `cell` (from mag_dir/<cell>.mag)."""
    util.require_tool("magic")
    mag_dir = Path(mag_dir).resolve()
    workdir = Path(workdir).resolve()
    util.require_file(mag_dir / f"{cell}.mag", f"Magic layout of {cell}")
    cells = mag_hierarchy(mag_dir, cell)
    if not any(_has_paint(mag_dir / f"{c}.mag") for c in cells):
        raise util.CheckError(f"cell {cell} is empty: no paint in it or below it")
    return run_magic_drc_script(mag_dir, cell, list(reversed(cells[1:])), workdir)


def magic_drc_script() -> str:
    """The Tcl of the Magic DRC run (amstick/tools/tcl/drc_magic.tcl, filled)."""
    return runner.script("drc_magic.tcl", STYLE=MAGIC_STYLE, MARGIN_UM=MAGIC_MARGIN_UM,
                         OPEN=runner.script("drc_open.tcl"), LOAD=runner.script("drc_load.tcl"))


def run_magic_drc_script(mag_dir: Path, cell: str, subcells: list[str], workdir: Path) -> DrcResult:
    """The Magic part of magic_drc alone (no checks in Python first); subcells are read before cell."""
    mag_dir = Path(mag_dir).resolve()
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / f"magic_drc_{cell}.tcl"
    script.write_text(magic_drc_script())
    log = workdir / f"magic_drc_{cell}.log"
    r = magic_tool.run(script, workdir, log, env=_magic_env(mag_dir, cell, subcells), errors=MAGIC_ERRORS,
                       check=False, what=f"Magic DRC of {cell}")
    return parse_magic_drc_log(r.output, r.returncode, log)


def parse_magic_drc_log(text: str, returncode: int = 0, log: Path | None = None) -> DrcResult:
    """Read the error lines and the count written by the Magic DRC script, after the runner's rule (exit
    status, AMSTICK_DONE, error lines) has passed on the whole output."""
    where = f" (log {log})" if log else ""
    runner.verdict(runner.ToolRun("magic", [], Path("."), log, returncode, text), errors=MAGIC_ERRORS,
                   what="Magic DRC")
    errors: list[tuple[str, Box]] = []
    count = None
    for line in text.splitlines():
        if line.startswith(ERROR_TAG + "\t"):
            parts = line.split("\t")
            if len(parts) != 3:
                raise util.CheckError(f"unreadable Magic DRC line {line!r}{where}")
            try:
                bx = tuple(float(t) for t in parts[2].split())
            except ValueError as e:
                raise util.CheckError(f"unreadable Magic DRC box {line!r}{where}") from e
            if len(bx) != 4:
                raise util.CheckError(f"unreadable Magic DRC box {line!r}{where}")
            errors.append((parts[1], bx))
        elif line.startswith(SENTINEL):
            parts = line.split()
            if len(parts) != 2 or not parts[1].isdigit() or count is not None:
                raise util.CheckError(f"unreadable or repeated count line {line!r}{where}")
            count = int(parts[1])
        elif line.startswith(ERROR_TAG):
            raise util.CheckError(f"unreadable Magic DRC line {line!r}{where}")
    if count is None:
        raise util.CheckError(f"Magic DRC printed no '{SENTINEL}' line{where}")
    if count != len(errors):
        raise util.CheckError(f"Magic DRC count {count} but {len(errors)} error lines{where}")
    return DrcResult(count=count, errors=errors, tool="magic drc(full)", log=log)


# --------------------------------------------------------------------------- GDS from Magic

def magic_gds(mag_dir: Path, cell: str, gds: Path, workdir: Path) -> Path:
    """Write `gds` from mag_dir/<cell>.mag with Magic; every cell must be generated, none copied."""
    util.require_tool("magic")
    mag_dir = Path(mag_dir).resolve()
    workdir = Path(workdir).resolve()
    gds = Path(gds).resolve()
    util.require_file(mag_dir / f"{cell}.mag", f"Magic layout of {cell}")
    cells = mag_hierarchy(mag_dir, cell)
    workdir.mkdir(parents=True, exist_ok=True)
    if gds.exists():
        gds.unlink()
    script = runner.write_script("drc_gds.tcl", workdir / f"magic_gds_{cell}.tcl",
                                 OPEN=runner.script("drc_open.tcl"), LOAD=runner.script("drc_load.tcl"))
    log = workdir / f"magic_gds_{cell}.log"
    r = magic_tool.run(script, workdir, log, env=_magic_env(mag_dir, cell, list(reversed(cells[1:])),
                                                            AMSTICK_GDS=str(gds)),
                       errors=MAGIC_ERRORS, what=f"Magic GDS of {cell}")
    check_gds_log(r.output, cells, log)
    util.require_file(gds, "GDS written by Magic")
    return gds


def check_gds_log(text: str, cells: list[str], log: Path | None = None):
    """Every cell generated from its drawn layout, none copied from an old stream (GDS_FILE property)."""
    where = f" (log {log})" if log else ""
    if "Copying output" in text:
        raise util.CheckError(f"Magic copied old GDS for a cell instead of writing its layout "
                              f"(GDS_FILE property?){where}")
    for c in cells:
        if f"Generating output for cell {c}" not in text:
            raise util.CheckError(f"Magic did not generate output for cell {c}{where}")


# --------------------------------------------------------------------------- arrays

def array_mag(cells_rows: list[list[str]], name: str, out_dir: Path, flip_rows: bool = True,
              sources: Path | dict[str, Path] | None = None) -> Path:
    """Write out_dir/<name>.mag placing cells by abutment, row 0 at the bottom.

    Each row is a list of cell names placed left to right; widths come from each cell's
    FIXED_BBOX. With flip_rows, every odd row is mirrored about x so that it shares its bottom
    rail with the row below (VPWR to VPWR, VGND to VGND), as in a placed block. The cells' .mag
    files are copied into out_dir from `sources` (a folder, or a {cell: .mag path} map; default
    out_dir itself), so that out_dir holds the whole hierarchy for magic_drc and magic_gds.
    """
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    if not cells_rows or any(not row for row in cells_rows):
        raise util.CheckError(f"array {name}: empty row list or empty row")
    names = sorted({c for row in cells_rows for c in row})
    if name in names:
        raise util.CheckError(f"array {name}: the array has the name of one of its cells")
    src: dict[str, Path] = {}
    for c in names:
        if sources is None:
            p = out_dir / f"{c}.mag"
        elif isinstance(sources, dict):
            if c not in sources:
                raise util.CheckError(f"array {name}: no source .mag given for {c}")
            p = Path(sources[c])
        else:
            p = Path(sources) / f"{c}.mag"
        util.require_file(p, f"Magic layout of {c}")
        if p.stem != c:
            raise util.CheckError(f"array {name}: {p} does not hold a cell named {c}")
        src[c] = p.resolve()
    for c, p in src.items():
        dst = out_dir / f"{c}.mag"
        if p != dst:
            shutil.copyfile(p, dst)
        subs = mag_uses(dst)
        if subs:
            raise util.CheckError(f"array {name}: cell {c} has subcells {subs}; only flat cells are arrayed")
    bbox = {c: mag_fixed_bbox(out_dir / f"{c}.mag") for c in names}
    heights = {bbox[c][3] - bbox[c][1] for c in names}
    if len(heights) != 1:
        raise util.CheckError(f"array {name}: cells of different heights {sorted(heights)} (internal units)")
    h = heights.pop()
    paint = {c: mag_paint_bbox(out_dir / f"{c}.mag") for c in names}
    stamps = {c: mag_timestamp(out_dir / f"{c}.mag") for c in names}
    # The `box` of a use line must be the child's real extent: Magic trusts it until the child is
    # read; use boxes set to FIXED_BBOX gave 40 false errors along the row edges of a flattened
    # tap|inv|tap of kit stand-ins (measured; magic_drc also reads every subcell first).
    lines = ["magic", f"tech {kit.PDK}", "magscale 1 2", f"timestamp {max(stamps.values()) or 1}"]
    width = None
    for r, row in enumerate(cells_rows):
        y0 = r * h
        flip = flip_rows and r % 2 == 1
        x0 = 0
        for k, c in enumerate(row):
            llx, lly, urx, ury = bbox[c]
            if flip:
                tr = (1, 0, x0 - llx, 0, -1, y0 + ury)
            else:
                tr = (1, 0, x0 - llx, 0, 1, y0 - lly)
            lines += [f"use {c}  {c}_r{r}c{k}",
                      f"timestamp {stamps[c]}",
                      "transform " + " ".join(str(t) for t in tr),
                      "box " + " ".join(str(t) for t in paint[c])]
            x0 += urx - llx
        width = x0 if width is None else max(width, x0)
    lines += ["<< properties >>", f"string FIXED_BBOX 0 0 {width} {h * len(cells_rows)}", "<< end >>", ""]
    out = out_dir / f"{name}.mag"
    out.write_text("\n".join(lines))
    return out


# --------------------------------------------------------------------------- KLayout DRC

def flat_copy(gds: Path, top: str, out: Path) -> Path:
    """`top` of `gds` flattened (every shape of every sub-cell in top-level coordinates), as `out`.

    The kit's deck runs in deep (hierarchical) mode: an error inside a sub-cell is reported once, in the
    sub-cell's coordinates, whatever the number of its placements, and the report names only the cell. The
    deck is therefore run on this flat copy, so that every item is at its place in the top cell and each
    placement counts (see docs/template.md, "Toolchain facts")."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(util.require_file(Path(gds), "GDS")))
    cell = ly.cell(top)
    if cell is None:
        raise util.CheckError(f"{gds}: no cell {top}")
    cell.flatten(-1, True)
    for c in [c for c in ly.each_cell() if c.cell_index() != cell.cell_index()]:
        ly.delete_cell(c.cell_index())
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def klayout_drc(gds: Path, top: str, workdir: Path) -> DrcResult:
    """Run the kit's KLayout deck (front end, back end, off-grid) on a flattened copy of `top` in `gds`."""
    util.require_tool("klayout")
    gds = util.require_file(Path(gds).resolve(), "GDS")
    util.require_file(KLAYOUT_DECK, "KLayout DRC deck of the kit")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    flat = flat_copy(gds, top, workdir / f"{top}.flat.gds")
    report = workdir / f"{top}.lyrdb"
    if report.exists():
        report.unlink()       # a report left from an earlier run must not be read as this one
    log = workdir / f"klayout_drc_{top}.log"
    klayout_tool.run(KLAYOUT_DECK, {"input": flat, "report": report, "top_cell": top, "feol": 1, "beol": 1,
                                    "offgrid": 1, "thr": 1}, workdir, log)
    return parse_lyrdb(report, top)


_NUM = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


def _value_bbox(text: str) -> Box | None:
    # values look like "edge-pair: (x,y;x,y)|(x,y;x,y)" or "polygon: (x,y;x,y;...)"
    body = text.split(":", 1)[1] if ":" in text else text
    nums = [float(t) for t in _NUM.findall(body)]
    if len(nums) < 2 or len(nums) % 2:
        return None
    xs, ys = nums[0::2], nums[1::2]
    return (min(xs), min(ys), max(xs), max(ys))


def parse_lyrdb(report: Path, top: str | None = None) -> DrcResult:
    """Read the items of a KLayout report database; refuse reports that cannot be a full run, and items
    placed in a cell other than the top cell (their coordinates would be the sub-cell's: klayout_drc runs
    the deck on a flat copy, so a flat run has none)."""
    report = util.require_file(Path(report), "KLayout DRC report")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as e:
        raise util.CheckError(f"unreadable KLayout report {report}: {e}") from e
    if root.tag != "report-database":
        raise util.CheckError(f"{report}: not a KLayout report database (root <{root.tag}>)")
    t = root.findtext("top-cell")
    if top is not None and t != top:
        raise util.CheckError(f"{report}: report is for top cell {t!r}, not {top!r}")
    cats = root.find("categories")
    names = set()
    if cats is not None:
        for c in cats.iter("category"):
            n = (c.findtext("name") or "").strip().strip("'")
            if n:
                names.add(n)
    if not names:
        raise util.CheckError(f"{report}: no rule categories: the deck ran no checks")
    missing = [c for c in KLAYOUT_REQUIRED_CATEGORIES if c not in names]
    if missing:
        raise util.CheckError(f"{report}: rule categories {missing} missing (front or back end not run?)")
    items = root.find("items")
    if items is None:
        raise util.CheckError(f"{report}: no <items> section")
    errors: list[tuple[str, Box]] = []
    for it in items.findall("item"):
        cat = (it.findtext("category") or "").strip().strip("'")
        if not cat:
            raise util.CheckError(f"{report}: item without category")
        if cat not in names:
            raise util.CheckError(f"{report}: item in unknown category {cat!r}")
        cell = (it.findtext("cell") or "").strip()
        if cell and t and cell != t:
            raise util.CheckError(f"{report}: item of {cat!r} in sub-cell {cell!r}, in that cell's coordinates "
                                  f"(a hierarchical run; klayout_drc checks a flat copy)")
        bx = None
        vals = it.find("values")
        if vals is not None:
            for v in vals.findall("value"):
                b = _value_bbox(v.text or "")
                if b is not None:
                    bx = b if bx is None else (min(bx[0], b[0]), min(bx[1], b[1]),
                                               max(bx[2], b[2]), max(bx[3], b[3]))
        if bx is None:
            raise util.CheckError(f"{report}: item of {cat!r} with no readable shape")
        errors.append((cat, bx))
    return DrcResult(count=len(errors), errors=errors, tool="klayout sky130A_mr.drc", log=report)


# --------------------------------------------------------------------------- tap distance

TAP_RULES = ("LU.2", "LU.3", "nwell.4")
# Tap policy (docs/tap-policy.md): logic cells carry no taps; along every row a tap cell at least every
# TAP_POLICY_UM um (left edge to left edge), and the first and last tap cell of a row no more than
# TAP_POLICY_UM / 2 from the row's ends. Measured limits on our cells: 29.28 um between taps, 14.88 um
# from a tap to the far edge of a logic cell (Magic drc(full), LU.2 / LU.3).
TAP_POLICY_UM = 25.0


def _tap_rule(rule_text: str) -> bool:
    return any(f"({r})" in rule_text for r in TAP_RULES)


@dataclass
class TapRun:
    """One row tried by measure_tap_distance."""
    arrangement: str
    count: int                 # cells between the taps (or after the one tap)
    row: list[str]
    span_um: float             # see measure_tap_distance
    tap_errors: dict[str, int]

    @property
    def passed(self) -> bool:
        return not self.tap_errors


@dataclass
class TapMeasure:
    arrangement: str
    largest_pass: TapRun
    first_fail: TapRun
    runs: list[TapRun]


def _tap_row(arrangement: str, tap: str, logic: str, fill: str | None, k: int) -> list[str]:
    if arrangement == "one_tap_fill":        # tap, k fill cells, one logic cell
        return [tap] + [fill] * k + [logic]
    if arrangement == "two_taps_fill":       # tap, fill, one logic cell, fill, tap (k fill in all)
        a = k // 2
        return [tap] + [fill] * a + [logic] + [fill] * (k - a) + [tap]
    if arrangement == "two_taps_logic":      # tap, k logic cells, tap
        return [tap] + [logic] * k + [tap]
    raise ValueError(arrangement)


def measure_tap_distance(tap: str, logic: str, fill: str | None, sources: Path | dict[str, Path],
                         workdir: Path, arrangement: str, max_count: int = 64) -> TapMeasure:
    """Largest row that passes Magic's LU.2, LU.3 and nwell.4 (drc(full)), by bisection on count.

    Arrangements: "one_tap_fill" (tap, k fill, logic: span = distance from the tap cell's inner edge
    to the far edge of the logic cell), "two_taps_fill" (tap, k fill with one logic cell in the
    middle, tap) and "two_taps_logic" (tap, k logic cells, tap); for both two-tap rows span = the
    distance between the inner edges of the two tap cells. Any other DRC error in a trial row makes
    the measurement invalid (CheckError). count 0 must pass and max_count must fail.
    """
    workdir = Path(workdir).resolve()
    mag_dir = workdir / "mag"
    names = [c for c in (tap, logic, fill) if c]
    if isinstance(sources, dict):
        srcs = {c: Path(sources[c]) for c in names}
    else:
        srcs = {c: Path(sources) / f"{c}.mag" for c in names}
    width = {c: (lambda b: (b[2] - b[0]) * UNIT)(mag_fixed_bbox(srcs[c])) for c in names}
    runs: dict[int, TapRun] = {}

    def trial(k: int) -> TapRun:
        if k in runs:
            return runs[k]
        row = _tap_row(arrangement, tap, logic, fill, k)
        name = f"taprow_{arrangement}_{k}"
        array_mag([row], name, mag_dir, flip_rows=False, sources=srcs)
        res = magic_drc(mag_dir, name, workdir / "runs")
        other = {r: n for r, n in res.by_rule().items() if not _tap_rule(r)}
        if other:
            raise util.CheckError(f"tap trial {name}: errors other than tap rules {other}")
        inner = row[1:-1] if row[-1] == tap else row[1:]   # cells after the first tap (and before the last)
        span = sum(width[c] for c in inner)
        runs[k] = TapRun(arrangement, k, row, round(span, 3),
                         {r: n for r, n in res.by_rule().items() if _tap_rule(r)})
        return runs[k]

    lo, hi = 0, max_count
    if not trial(lo).passed:
        raise util.CheckError(f"tap trial {arrangement}: the shortest row already fails {runs[lo].tap_errors}")
    if trial(hi).passed:
        raise util.CheckError(f"tap trial {arrangement}: still passing at {hi} cells; raise max_count")
    for _ in range(64):                        # bisection, bounded by count
        if hi - lo <= 1:
            break
        mid = (lo + hi) // 2
        if trial(mid).passed:
            lo = mid
        else:
            hi = mid
    else:
        raise util.CheckError("tap bisection did not converge")
    return TapMeasure(arrangement, runs[lo], runs[hi], [runs[k] for k in sorted(runs)])


# --------------------------------------------------------------------------- the kit's hs cells beside ours

HS_PREFIX = "sky130_fd_sc_hs__"
# hs logic cells our cells are judged beside (the list: an inverter, a latch, a tri-state inverter).
HS_NEIGHBOURS = ("sky130_fd_sc_hs__inv_1", "sky130_fd_sc_hs__dlxtp_1", "sky130_fd_sc_hs__einvp_1")


def hs_tap() -> str:
    """The sky130hs platform's tap cell: TAP_CELL_NAME of its config.mk, which the LEF must hold as a CORE
    WELLTAP macro."""
    cfg = util.require_file(kit.HS_PLATFORM / "config.mk", "sky130hs platform config")
    m = re.search(r"^export\s+TAP_CELL_NAME\s*\??=\s*(\S+)\s*$", cfg.read_text(), re.M)
    if not m:
        raise util.CheckError(f"{cfg}: no TAP_CELL_NAME")
    name = m.group(1)
    lef = util.require_file(kit.HS_LEF, "sky130hs LEF").read_text()
    mac = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", lef, re.M | re.S)
    if not mac or not re.search(r"^\s*CLASS CORE WELLTAP\s*;", mac.group(1), re.M):
        raise util.CheckError(f"{kit.HS_LEF}: no MACRO {name} of CLASS CORE WELLTAP")
    return name


def hs_cells() -> tuple[str, ...]:
    """The hs cells of the mixed rows: HS_NEIGHBOURS and the platform's tap."""
    return HS_NEIGHBOURS + (hs_tap(),)


def hs_views(names, workdir: Path) -> tuple[dict[str, Path], dict[str, Path]]:
    """GDS and Magic views of the named hs cells from the platform's GDS, into workdir: ({cell: .mag},
    {cell: .gds}). The GDS of each cell is its tree copied with KLayout (so it keeps the kit's implants
    and areaid.standardc); the .mag is Magic's reading of that GDS with FIXED_BBOX set from the cell's
    boundary (236/0) and no GDS_FILE property (so `gds write` regenerates it)."""
    import klayout.db as db
    names = sorted(set(names))
    bad = [n for n in names if not n.startswith(HS_PREFIX)]
    if bad or not names:
        raise util.CheckError(f"hs_views: not sky130_fd_sc_hs cells: {bad or 'none named'}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    src = db.Layout()
    src.read(str(util.require_file(kit.HS_GDS, "sky130hs GDS")))
    gds, boxes = {}, {}
    both = db.Layout()
    both.dbu = src.dbu
    for n in names:
        c = src.cell(n)
        if c is None:
            raise util.CheckError(f"{kit.HS_GDS}: no cell {n}")
        b = db.Region(c.begin_shapes_rec(src.layer(236, 0))).bbox()
        if b.empty():
            raise util.CheckError(f"{kit.HS_GDS}: cell {n} has no boundary (236/0)")
        one = db.Layout()
        one.dbu = src.dbu
        one.create_cell(n).copy_tree(c)
        gds[n] = workdir / f"{n}.gds"
        one.write(str(gds[n]))
        both.create_cell(n).copy_tree(c)
        # GDS database units (0.001 um) -> Magic internal units (0.005 um)
        boxes[n] = " ".join(str(int(round(v * src.dbu / UNIT))) for v in (b.left, b.bottom, b.right, b.top))
    all_gds = workdir / "hs_cells.gds"
    both.write(str(all_gds))
    for n in names:
        (workdir / f"{n}.mag").unlink(missing_ok=True)
    script = runner.write_script("drc_hs_mag.tcl", workdir / "hs_mag.tcl")
    magic_tool.run(script, workdir, workdir / "hs_mag.log", env={"AMSTICK_GDS": str(all_gds),
                                                                "AMSTICK_CELLS": " ".join(names)},
                   errors=MAGIC_ERRORS, what="Magic reading the hs cells")
    mags = {}
    for n in names:
        mags[n] = util.require_file(workdir / f"{n}.mag", f"Magic view of {n}")
        if any(mag_property(mags[n], p) for p in GDS_COPY_PROPERTIES):
            raise util.CheckError(f"{mags[n]}: carries GDS_FILE/GDS_START/GDS_END")
        text = mags[n].read_text()
        if not re.search(r"^magscale 1 2$", text, re.M) or text.count("<< end >>") != 1:
            raise util.CheckError(f"{mags[n]}: not a Magic view at magscale 1 2")
        text = re.sub(r"^string FIXED_BBOX .*\n", "", text, flags=re.M)
        if "<< properties >>" not in text:
            text = text.replace("<< end >>", "<< properties >>\n<< end >>")
        text = text.replace("<< properties >>", f"<< properties >>\nstring FIXED_BBOX {boxes[n]}", 1)
        mags[n].write_text(text)
    return mags, gds


# --------------------------------------------------------------------------- sign-off arrangements

def cell_width(name: str) -> float:
    """Width in um of one of our cells (its definition's sites) or of an hs cell (the sky130hs LEF's SIZE)."""
    from amstick import cells as registry
    if name.startswith(HS_PREFIX):
        from amstick.pipeline.unmet import hs_sites
        return hs_sites(name) * template.SITE_W
    return registry.get(name).sites * template.SITE_W


def mixed_row(cell: str, tap: str, hs: tuple[str, ...] | None = None, width=None) -> list[str]:
    """One row of `cell` with the kit's hs cells: each hs neighbour has `cell` on both sides, the hs tap
    stands on both sides of our tap and of `cell`:
    hs_tap tap hs_tap cell H1 cell H2 cell H3 cell hs_tap tap hs_tap.
    The row keeps the tap policy (docs/template.md, "Tap policy"): where the next cell would end farther than
    TAP_MAX_DISTANCE from the last tap's left edge, an hs tap is put in first (width: a function of a cell's
    name, cell_width by default), so a wide cell is judged in rows a placer may build."""
    hs = hs or hs_cells()
    width = width or cell_width
    *logic, htap = hs
    row = [htap, tap, htap, cell]
    last_tap = width(htap) + width(tap)
    x = last_tap + width(htap) + width(cell)
    for h in logic:
        unit = [h, cell]
        w = sum(width(c) for c in unit)
        if x + w - last_tap > template.TAP_MAX_DISTANCE + 1e-9:
            # a tap and a new copy of the cell, so that h still has the cell on both sides
            row += [htap, cell]
            last_tap = x
            x += width(htap) + width(cell)
        if x + w - last_tap > template.TAP_MAX_DISTANCE + 1e-9:
            raise util.CheckError(f"mixed row of {cell}: {cell} {h} {cell} after a tap runs "
                                  f"{x + w - last_tap:.3f} um, past the tap policy's TAP_MAX_DISTANCE {template.TAP_MAX_DISTANCE} um")
        row += unit
        x += w
    return row + [htap, tap, htap]


def arrangements(cell: str, tap: str, neighbours: tuple[str, ...] = ()) -> dict[str, list[list[str]]]:
    """The rows a cell is judged in: between two taps; a 2 x 3 abutment array (second row flipped, taps at
    the row ends); `hs_mixed`, two rows of mixed_row (the second flipped), so that every hs neighbour meets the
    cell on both sides in both row orientations; and for each of `neighbours` (the library's other logic cells,
    given by the main job) `beside_<neighbour>`: the cell with that neighbour on both sides, in two rows (the
    second flipped)."""
    mixed = mixed_row(cell, tap)
    out = {"tap_cell_tap": [[tap, cell, tap]],
           "array_2x3": [[tap, cell, cell, cell, tap], [tap, cell, cell, cell, tap]],
           "hs_mixed": [mixed, list(mixed)]}
    for n in neighbours:
        if n != cell:
            out[f"beside_{n}"] = [[tap, n, cell, n, tap], [tap, n, cell, n, tap]]
    return out


def rows_drc(rows: list[list[str]], top: str, mags: dict[str, Path], gds: dict[str, Path],
             workdir: Path) -> tuple[DrcResult, DrcResult]:
    """Magic drc(full) on the rows built as a Magic array, and the KLayout deck on the same rows placed in
    KLayout from the cells' GDS (which carry areaid.standardc). hs cells named in the rows and not given in
    mags/gds are taken from the platform (hs_views, into workdir/hs)."""
    from amstick.layout import gen
    workdir = Path(workdir)
    names = {c for r in rows for c in r}
    want_hs = sorted(c for c in names if c.startswith(HS_PREFIX) and (c not in mags or c not in gds))
    mags, gds = dict(mags), dict(gds)
    if want_hs:
        hm, hg = hs_views(want_hs, workdir / "hs")
        mags.update(hm)
        gds.update(hg)
    missing = sorted(c for c in names if c not in mags or c not in gds)
    if missing:
        raise util.CheckError(f"rows {top}: no .mag or GDS given for {missing}")
    array_mag(rows, top, workdir, flip_rows=True, sources=mags)
    m = magic_drc(workdir, top, workdir)
    k = klayout_drc(gen.array_gds(rows, gds, top, workdir / f"{top}.gds"), top, workdir)
    return m, k


def describe(r: DrcResult, what: str) -> list[str]:
    """Problems of one result for a report: empty when it is clean; else the count by rule and the first
    SHOW_LOCATIONS errors with rule and x, y in um (top-level coordinates of the rows checked)."""
    if not r.count:
        return []
    by: dict[str, int] = {}
    for rule, n in r.by_rule().items():
        by[short_rule(rule)] = by.get(short_rule(rule), 0) + n
    rules = ", ".join(f"{rule} x{n}" for rule, n in sorted(by.items()))
    more = f", first {SHOW_LOCATIONS}" if r.count > SHOW_LOCATIONS else ""
    return [f"{what}: {r.count} errors ({rules}){more}: " + "; ".join(r.locations())]


# --------------------------------------------------------------------------- every hs cell beside one of ours

def hs_library_cells() -> list[str]:
    """Every cell of the platform's sky130_fd_sc_hs GDS that is a top cell one row high (boundary 236/0)."""
    import klayout.db as db
    from amstick.layout.template import ROW_H
    src = db.Layout()
    src.read(str(util.require_file(kit.HS_GDS, "sky130hs GDS")))
    out = []
    for c in src.each_cell():
        if not c.name.startswith(HS_PREFIX) or not c.is_top():
            continue
        b = db.Region(c.begin_shapes_rec(src.layer(236, 0))).bbox()
        if not b.empty() and abs(b.height() * src.dbu - ROW_H) < 1e-6:
            out.append(c.name)
    return sorted(out)


def sweep_hs_library(cell: str, gds: Path, workdir: Path) -> tuple[DrcResult, dict[str, dict[str, int]]]:
    """The KLayout deck on rows `cell | H | cell`, each twice (the second flipped), for every hs cell H of
    hs_library_cells(), in one flat run: the result and {H: {rule: count}} for the H whose rows have errors
    (an error is given to the row pair it lies in). A measurement for docs/template.md, not a gate."""
    import klayout.db as db
    from amstick.layout import gen
    from amstick.layout.template import ROW_H
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    hs = hs_library_cells()
    src = db.Layout()
    src.read(str(kit.HS_GDS))
    one = db.Layout()
    one.dbu = src.dbu
    for n in hs:
        one.create_cell(n).copy_tree(src.cell(n))
    lib = workdir / "hs_library.gds"
    one.write(str(lib))
    rows = [r for h in hs for r in ([cell, h, cell], [cell, h, cell])]
    top = f"sweep_{cell}"
    k = klayout_drc(gen.array_gds(rows, {cell: Path(gds), **{h: lib for h in hs}}, top, workdir / f"{top}.gds"),
                    top, workdir)
    bad: dict[str, dict[str, int]] = {}
    for rule, b in k.errors:
        pair = min(int(((b[1] + b[3]) / 2) // ROW_H) // 2, len(hs) - 1)
        bad.setdefault(hs[pair], {})
        bad[hs[pair]][rule] = bad[hs[pair]].get(rule, 0) + 1
    return k, bad
