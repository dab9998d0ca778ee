"""LEF view of a cell: write it with Magic, check it against the layout, compare committed with regenerated.

Reads the cell's .mag, the kit's Magic technology file, the cell's definition (amstick.cells) or, for a cell
without one, a CDL's *.PININFO, and LEF files; writes (write_lef only) the filled script, Magic's log and
<workdir>/<cell>.lef.

- `write_lef`: Magic `lef write <file> -toplayer` (template amstick/tools/tcl/lef_write.tcl, run through
  amstick.tools.magic under amstick.tools.runner's rule: exit status, end marker, error lines; then the
  read-from check of amstick.signoff.extract), the kit's MACRO style (each pin's geometry on its top
  layer). Plain `lef write` folds the power straps into the pins; `-pinonly` and `-hide` give views unfit
  for placement, so neither is used.
- `check_lef`: reads the LEF and the cell's Magic .mag and judges: CLASS CORE (CORE WELLTAP for the
  template's tap cell, CORE SPACER for its fill cell); SITE the template's site; MACRO and FOREIGN name the
  cell; the .mag's FIXED_BBOX starts at 0 0, ORIGIN is 0 0 and SIZE equals FIXED_BBOX; the LEF pins are
  exactly the .mag's port labels; every pin has at least one RECT; every pin RECT lies wholly on layout
  shapes of the same layer that belong to the net carrying that pin's label. The net is traced in the .mag
  with the connectivity rules of the kit's Magic technology file (its `types`, `contact`, `aliases`,
  `connect` and `lef` sections), not with Magic's own extractor. Each pin's DIRECTION (INPUT, OUTPUT,
  INOUT) must be the direction of that port in the cell's definition (amstick.cells), or in the CDL's
  *.PININFO (I, O, B) for a cell without a definition; its USE must follow the port's kind (signal SIGNAL,
  power POWER, ground GROUND; a well port POWER on nwell, GROUND on pwell). A CDL gives no kind, so for a
  cell without a definition USE is not judged.
- `lef_equal`: normalised text compare (blank lines, comments and runs of blanks ignored).

Anything unreadable (a missing file, an unparsed LEF or .mag line, a subcell, a RECT off the 0.005 um
grid, a layer the technology file does not name, no definition and no CDL) is a CheckError, never a pass.
"""
from __future__ import annotations

import difflib
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from amstick.layout import template
from amstick.signoff.extract import mag_ports, run_magic
from amstick import kit
from amstick.util import CheckError, require_file

TECH = kit.MAGIC_TECH
TEMPLATE = "lef_write.tcl"     # amstick/tools/tcl/, filled by runner.script


# ----------------------------------------------------------------------------------------------------
# writing and comparing


def write_lef(mag_dir: Path, cell: str, workdir: Path) -> Path:
    """Magic `lef write -toplayer` of mag_dir/<cell>.mag into workdir/<cell>.lef (the runner's rule on the run,
    then the read-from check of amstick.signoff.extract; the LEF must parse)."""
    mag_dir = Path(mag_dir).resolve()
    workdir = Path(workdir).resolve()
    require_file(mag_dir / f"{cell}.mag", "Magic layout")
    if workdir == mag_dir:
        raise CheckError("the work folder must not be the layout's folder")
    workdir.mkdir(parents=True, exist_ok=True)
    out = workdir / f"{cell}.lef"
    out.unlink(missing_ok=True)
    run_magic(TEMPLATE, cell, mag_dir, workdir, workdir / "write_lef.log")
    require_file(out, "LEF written by Magic")
    parse_lef(out.read_text(), cell)  # must parse
    return out


def _normalise(text: str) -> list[str]:
    lines = []
    for line in text.splitlines():
        line = line.split("#", 1)[0]
        line = " ".join(line.split())
        if line:
            lines.append(line)
    return lines


def lef_diff(committed: Path, regenerated: Path) -> list[str]:
    """Unified diff of the normalised texts (empty when equal)."""
    a = _normalise(require_file(committed, "committed LEF").read_text())
    b = _normalise(require_file(regenerated, "regenerated LEF").read_text())
    return list(difflib.unified_diff(a, b, str(committed), str(regenerated), lineterm="", n=1))


def lef_equal(committed: Path, regenerated: Path) -> bool:
    """True when the committed LEF equals the regenerated one after normalising blanks and comments."""
    return not lef_diff(committed, regenerated)


# ----------------------------------------------------------------------------------------------------
# LEF reading (the subset Magic writes; anything else is an unparsed line)


@dataclass
class LefPin:
    name: str
    direction: str | None = None
    use: str | None = None
    shape: str | None = None
    rects: list[tuple[str, float, float, float, float]] = field(default_factory=list)


@dataclass
class LefMacro:
    name: str
    cls: str | None = None
    foreign: str | None = None
    origin: tuple[float, float] | None = None
    size: tuple[float, float] | None = None
    symmetry: str | None = None
    site: str | None = None
    pins: dict[str, LefPin] = field(default_factory=dict)
    obs: list[tuple[str, float, float, float, float]] = field(default_factory=list)


_HEADER_KEYS = {"VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS", "NAMESCASESENSITIVE",
                "UNITS", "DATABASE"}
_PIN_IGNORED = {"ANTENNAGATEAREA", "ANTENNADIFFAREA", "ANTENNAPARTIALMETALAREA",
                "ANTENNAPARTIALMETALSIDEAREA", "ANTENNAPARTIALCUTAREA", "ANTENNAMODEL", "CAPACITANCE"}


def parse_lef(text: str, cell: str) -> LefMacro:
    """The MACRO `cell` of a LEF text. CheckError on anything outside the subset Magic writes."""
    stmts: list[tuple[int, list[str]]] = []
    for no, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if not line.endswith(";") and not re.match(r"^(MACRO|PIN|PORT|OBS|END)\b", line):
            raise CheckError(f"LEF line {no}: unparsed: {line!r}")
        stmts.append((no, line.rstrip(";").split()))
    macro: LefMacro | None = None
    state = "top"          # top, macro, pin, port, obs, units
    pin: LefPin | None = None
    layer: str | None = None
    seen_end_library = False
    for no, tok in stmts:
        key = tok[0]
        where = f"LEF line {no}"
        if state == "top":
            if key in _HEADER_KEYS and key != "UNITS":
                continue
            if key == "UNITS":
                state = "units"
                continue
            if key == "MACRO":
                if len(tok) != 2:
                    raise CheckError(f"{where}: bad MACRO line")
                if macro is not None:
                    raise CheckError(f"{where}: more than one MACRO")
                macro = LefMacro(tok[1])
                state = "macro"
                continue
            if tok == ["END", "LIBRARY"]:
                seen_end_library = True
                continue
            if key == "SITE":
                raise CheckError(f"{where}: SITE definitions do not belong in a cell LEF")
            raise CheckError(f"{where}: unparsed: {' '.join(tok)}")
        if state == "units":
            if tok == ["END", "UNITS"]:
                state = "top"
            continue
        if state == "macro":
            assert macro is not None
            if key == "CLASS":
                macro.cls = " ".join(tok[1:])
            elif key == "FOREIGN":
                macro.foreign = tok[1] if len(tok) > 1 else None
                if len(tok) > 2 and [float(v) for v in tok[2:4]] != [0.0, 0.0]:
                    raise CheckError(f"{where}: FOREIGN with an offset")
            elif key == "ORIGIN":
                macro.origin = (_num(tok[1], where), _num(tok[2], where))
            elif key == "SIZE":
                if len(tok) != 4 or tok[2] != "BY":
                    raise CheckError(f"{where}: bad SIZE line")
                macro.size = (_num(tok[1], where), _num(tok[3], where))
            elif key == "SYMMETRY":
                macro.symmetry = " ".join(tok[1:])
            elif key == "SITE":
                macro.site = tok[1]
            elif key == "PROPERTY":
                pass
            elif key == "PIN":
                if tok[1] in macro.pins:
                    raise CheckError(f"{where}: PIN {tok[1]} twice")
                pin = LefPin(tok[1])
                macro.pins[pin.name] = pin
                state = "pin"
            elif key == "OBS":
                state, layer = "obs", None
            elif key == "END":
                if tok[1:] != [macro.name]:
                    raise CheckError(f"{where}: END {' '.join(tok[1:])} closes MACRO {macro.name}")
                state = "top"
            else:
                raise CheckError(f"{where}: unparsed in MACRO: {' '.join(tok)}")
            continue
        if state == "pin":
            assert pin is not None
            if key == "DIRECTION":
                if len(tok) < 2:
                    raise CheckError(f"{where}: DIRECTION without a value")
                pin.direction = " ".join(tok[1:])
            elif key == "USE":
                if len(tok) != 2:
                    raise CheckError(f"{where}: bad USE line")
                pin.use = tok[1]
            elif key == "SHAPE":
                pin.shape = tok[1]
            elif key in _PIN_IGNORED:
                pass
            elif key == "PORT":
                state, layer = "port", None
            elif key == "END":
                if tok[1:] != [pin.name]:
                    raise CheckError(f"{where}: END {' '.join(tok[1:])} closes PIN {pin.name}")
                state, pin = "macro", None
            else:
                raise CheckError(f"{where}: unparsed in PIN: {' '.join(tok)}")
            continue
        if state in ("port", "obs"):
            if key == "LAYER":
                layer = tok[1]
            elif key == "RECT":
                if layer is None:
                    raise CheckError(f"{where}: RECT before LAYER")
                if len(tok) != 5:
                    raise CheckError(f"{where}: RECT needs four numbers (MASK/ITERATE not read)")
                x0, y0, x1, y1 = (_num(v, where) for v in tok[1:5])
                r = (layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
                (pin.rects if state == "port" else macro.obs).append(r)   # type: ignore[union-attr]
            elif key == "END" and len(tok) == 1:
                state = "pin" if state == "port" else "macro"
            else:
                raise CheckError(f"{where}: unparsed in {state.upper()}: {' '.join(tok)}")
            continue
    if macro is None:
        raise CheckError("LEF has no MACRO")
    if state != "top":
        raise CheckError(f"LEF ends inside a {state} block (truncated)")
    if not seen_end_library:
        raise CheckError("LEF has no 'END LIBRARY' (truncated)")
    if macro.name != cell:
        raise CheckError(f"LEF MACRO is {macro.name}, expected {cell}")
    return macro


def _num(s: str, where: str) -> float:
    try:
        return float(s)
    except ValueError:
        raise CheckError(f"{where}: not a number: {s!r}") from None


# ----------------------------------------------------------------------------------------------------
# the technology file: type names, contact residues, aliases, connect rules, LEF layer names


@dataclass
class Tech:
    canon: dict[str, str]                 # any type name or alias -> canonical type name
    plane: dict[str, str]                 # canonical type -> plane
    residues: dict[str, set[str]]         # canonical contact type -> canonical residue types
    connects: set[frozenset[str]]         # pairs (or singletons) of canonical types that connect
    lef_layer: dict[str, str]             # LEF layer name (upper case) -> canonical Magic type

    def on_layer(self, t: str, base: str) -> bool:
        """Is type `t` (canonical) material of the layer whose own type is `base`?"""
        return t == base or base in self.residues.get(t, ())

    def connected(self, a: str, b: str) -> bool:
        return frozenset((a, b)) in self.connects

    def planes(self, t: str) -> set[str]:
        """Planes a type is present on: its own and, for a contact, each residue's plane."""
        return {self.plane[t]} | {self.plane[r] for r in self.residues.get(t, ())}


def _sections(text: str) -> dict[str, list[list[str]]]:
    out: dict[str, list[list[str]]] = {}
    cur = None
    for raw in text.splitlines():
        line = raw.split("#", 1)[0].rstrip()
        if not line.strip():
            continue
        if not raw[:1].isspace():
            word = line.split()[0]
            if cur is None:
                cur = word
                out.setdefault(cur, [])
            elif word == "end" and len(line.split()) == 1:
                cur = None
            elif cur is not None:
                out[cur].append(line.split())
            continue
        if cur is not None:
            out[cur].append(line.split())
    return out


@lru_cache(maxsize=4)
def read_tech(path: Path = TECH) -> Tech:
    sec = _sections(require_file(path, "Magic technology file").read_text())
    for need in ("types", "contact", "aliases", "connect", "lef"):
        if need not in sec:
            raise CheckError(f"{path}: no '{need}' section")
    canon: dict[str, str] = {}
    plane: dict[str, str] = {}
    for tok in sec["types"]:
        if len(tok) != 2:
            raise CheckError(f"{path}: unparsed types line {' '.join(tok)}")
        names = tok[1].split(",")
        plane[names[0]] = tok[0].lstrip("-")
        for n in names:
            canon[n] = names[0]
    residues: dict[str, set[str]] = {}
    for tok in sec["contact"]:
        if tok[0] == "stackable":
            continue
        if tok[0] not in canon or any(r not in canon for r in tok[1:]):
            raise CheckError(f"{path}: contact line names an unknown type: {' '.join(tok)}")
        residues[canon[tok[0]]] = {canon[r] for r in tok[1:]}
    aliases: dict[str, list[str]] = {tok[0]: tok[1].split(",") for tok in sec["aliases"] if len(tok) == 2}

    def expand(name: str, depth: int = 0) -> set[str]:
        if depth > 20:
            raise CheckError(f"{path}: alias loop at {name}")
        if name.startswith("*"):
            base = canon.get(name[1:])
            if base is None:
                raise CheckError(f"{path}: unknown type {name}")
            return {base} | {c for c, res in residues.items() if base in res}
        if name in aliases:
            return set().union(*(expand(n, depth + 1) for n in aliases[name]))
        if name in canon:
            return {canon[name]}
        raise CheckError(f"{path}: unknown type {name}")

    connects: set[frozenset[str]] = set()
    for tok in sec["connect"]:
        if len(tok) != 2:
            raise CheckError(f"{path}: unparsed connect line {' '.join(tok)}")
        a = set().union(*(expand(n) for n in tok[0].split(",")))
        b = set().union(*(expand(n) for n in tok[1].split(",")))
        for x in a:
            for y in b:
                connects.add(frozenset((x, y)))
    # a contact joins its residues' nets: it connects to whatever each residue connects to
    lef_layer: dict[str, str] = {}
    for tok in sec["lef"]:
        if tok[0] in ("routing", "masterslice", "cut") and len(tok) >= 3:
            t = canon.get(tok[1])
            if t is None:
                raise CheckError(f"{path}: lef section names an unknown type {tok[1]}")
            for n in tok[2:]:
                lef_layer[n.upper()] = t
    return Tech(canon, plane, residues, connects, lef_layer)


# ----------------------------------------------------------------------------------------------------
# the .mag: rectangles per type, labels, properties, and nets by connectivity


@dataclass
class MagLabel:
    type: str
    box: tuple[int, int, int, int]
    text: str
    port: int | None = None


@dataclass
class Mag:
    rects: list[tuple[str, int, int, int, int]]
    labels: list[MagLabel]
    props: dict[str, str]


_SKIP_SECTIONS = {"checkpaint", "error_p", "error_s", "error_ps"}


def read_mag(path: Path, tech: Tech) -> Mag:
    lines = require_file(path, "Magic layout").read_text().splitlines()
    if not lines or lines[0].strip() != "magic":
        raise CheckError(f"{path}: not a Magic layout (first line is not 'magic')")
    rects: list[tuple[str, int, int, int, int]] = []
    labels: list[MagLabel] = []
    props: dict[str, str] = {}
    section = None
    magscale = None
    for no, raw in enumerate(lines[1:], 2):
        tok = raw.split()
        where = f"{path}:{no}"
        if not tok:
            continue
        if tok[0] == "<<":
            if len(tok) != 3 or tok[2] != ">>":
                raise CheckError(f"{where}: unparsed section line {raw!r}")
            section = tok[1]
            if section not in ("labels", "properties", "end") and section not in _SKIP_SECTIONS \
                    and section not in tech.canon:
                raise CheckError(f"{where}: layer {section} is not a type of the technology file")
            continue
        if section is None:
            if tok[0] == "tech":
                if tok[1:] != [kit.PDK]:
                    raise CheckError(f"{where}: tech {' '.join(tok[1:])}, expected {kit.PDK}")
            elif tok[0] == "magscale":
                magscale = tok[1:]
            elif tok[0] == "timestamp":
                pass
            elif tok[0] == "use":
                raise CheckError(f"{where}: subcell 'use' lines are not read by the LEF check")
            else:
                raise CheckError(f"{where}: unparsed line {raw!r}")
            continue
        if section == "labels":
            if tok[0] in ("flabel", "rlabel"):
                t = tok[1]
                i = 3 if tok[2] in ("s", "-") else 2
                try:
                    box = tuple(int(v) for v in tok[i:i + 4])
                except ValueError:
                    raise CheckError(f"{where}: unparsed label {raw!r}") from None
                if t not in tech.canon and t not in ("space", "comment"):
                    raise CheckError(f"{where}: label on unknown layer {t}")
                labels.append(MagLabel(tech.canon.get(t, t), box, tok[-1]))  # type: ignore[arg-type]
            elif tok[0] == "port":
                if not labels:
                    raise CheckError(f"{where}: port line before any label")
                labels[-1].port = int(tok[1])
            else:
                raise CheckError(f"{where}: unparsed label line {raw!r}")
            continue
        if section == "properties":
            if tok[0] != "string" or len(tok) < 2:
                raise CheckError(f"{where}: unparsed property {raw!r}")
            props[tok[1]] = " ".join(tok[2:])
            continue
        if section == "end":
            raise CheckError(f"{where}: text after '<< end >>'")
        if tok[0] == "rect" and len(tok) == 5:
            try:
                x0, y0, x1, y1 = (int(v) for v in tok[1:])
            except ValueError:
                raise CheckError(f"{where}: unparsed rect {raw!r}") from None
            if section not in _SKIP_SECTIONS:
                rects.append((tech.canon[section], x0, y0, x1, y1))
            continue
        raise CheckError(f"{where}: unparsed geometry line {raw!r} (only 'rect' is read)")
    if section != "end":
        raise CheckError(f"{path}: no '<< end >>' (truncated)")
    if magscale != ["1", "2"]:
        raise CheckError(f"{path}: magscale {magscale}, expected 1 2 (0.005 um units)")
    return Mag(rects, labels, props)


def _touch(a, b, same_plane: bool) -> bool:
    """Rectangles (x0,y0,x1,y1) meet: share area, or (same plane) an edge of positive length."""
    ox = min(a[2], b[2]) - max(a[0], b[0])
    oy = min(a[3], b[3]) - max(a[1], b[1])
    if ox > 0 and oy > 0:
        return True
    return same_plane and ((ox == 0 and oy > 0) or (oy == 0 and ox > 0))


def mag_nets(mag: Mag, tech: Tech) -> list[int]:
    """Net number of each rect of `mag` by the technology's connect rules (union-find)."""
    n = len(mag.rects)
    parent = list(range(n))

    def find(i: int) -> int:
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i in range(n):
        ti, bi = mag.rects[i][0], mag.rects[i][1:]
        for j in range(i + 1, n):
            tj, bj = mag.rects[j][0], mag.rects[j][1:]
            if not tech.connected(ti, tj):
                continue
            if _touch(bi, bj, bool(tech.planes(ti) & tech.planes(tj))):
                parent[find(i)] = find(j)
    return [find(i) for i in range(n)]


def _label_hits(label: MagLabel, mag: Mag, tech: Tech) -> list[int]:
    """Indexes of the rects a label is attached to (its own type, or a type connecting to it)."""
    x0, y0, x1, y1 = label.box
    hits = []
    for i, (t, a, b, c, d) in enumerate(mag.rects):
        if t != label.type and not tech.connected(t, label.type):
            continue
        if x1 > x0 and y1 > y0:
            ok = min(x1, c) > max(x0, a) and min(y1, d) > max(y0, b)
        else:   # a point or line label: inside or on the edge of the rect
            ok = a <= x0 and x1 <= c and b <= y0 and y1 <= d
        if ok:
            hits.append(i)
    return hits


def port_nets(lay: Mag, tech: Tech, nets: list[int] | None = None) -> tuple[dict[str, set[int]], list[str]]:
    """Net numbers (as from mag_nets) carrying each port label, and a reason for each port label that
    touches no shape."""
    if nets is None:
        nets = mag_nets(lay, tech)
    out: dict[str, set[int]] = {}
    loose: list[str] = []
    for lab in lay.labels:
        if lab.port is None:
            continue
        hits = _label_hits(lab, lay, tech)
        if not hits:
            loose.append(f"port label {lab.text} on {lab.type} at {lab.box} touches no shape")
        out.setdefault(lab.text, set()).update(nets[i] for i in hits)
    return out, loose


def _covered(rect: tuple[int, int, int, int], boxes: list[tuple[int, int, int, int]]) -> bool:
    """Is `rect` wholly covered by the union of `boxes`? (coordinate compression)"""
    x0, y0, x1, y1 = rect
    if x1 <= x0 or y1 <= y0:
        return False
    near = [b for b in boxes if b[0] < x1 and b[2] > x0 and b[1] < y1 and b[3] > y0]
    xs = sorted({x0, x1} | {min(max(b[i], x0), x1) for b in near for i in (0, 2)})
    ys = sorted({y0, y1} | {min(max(b[i], y0), y1) for b in near for i in (1, 3)})
    for xa, xb in zip(xs, xs[1:]):
        for ya, yb in zip(ys, ys[1:]):
            if xb <= xa or yb <= ya:
                continue
            cx, cy = (xa + xb) / 2, (ya + yb) / 2
            if not any(b[0] <= cx <= b[2] and b[1] <= cy <= b[3] for b in near):
                return False
    return True


def _to_units(v: float, where: str) -> int:
    q = round(v / template.UNIT)
    if abs(q * template.UNIT - v) > 1e-6:
        raise CheckError(f"{where}: {v} is off the {template.UNIT} um grid")
    return q


# ----------------------------------------------------------------------------------------------------
# the check


@dataclass
class LefResult:
    ok: bool
    reasons: list[str] = field(default_factory=list)

    def __bool__(self) -> bool:
        return self.ok


def expected_class(cell: str) -> str:
    """LEF CLASS of a cell: CORE, with the WELLTAP / SPACER subclass for the tap and fill cells (their role in amstick.cells)."""
    from amstick import cells
    role = cells.get(cell).role
    return {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}.get(role, "CORE")


# LEF DIRECTION of each direction of amstick.cells, of each *.PININFO code, and LEF USE of each port kind.
LEF_DIRECTION = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
PININFO_DIRECTION = {"I": "input", "O": "output", "B": "inout"}
LEF_USE = {"signal": "SIGNAL", "power": "POWER", "ground": "GROUND"}
# A well port (kind "well") is the body of the devices: USE POWER on nwell (VPB), GROUND on pwell (VNB), as in
# the kit's LEFs; which one is read from the layer of the pin's RECTs.
WELL_USE = {"NWELL": "POWER", "PWELL": "GROUND"}


@dataclass(frozen=True)
class PinSpec:
    direction: str            # input | output | inout
    kind: str | None          # signal | power | ground | well; None when only a CDL's *.PININFO is known
    tristate: bool = False    # an output of a tri-state cell (LEF may say OUTPUT TRISTATE)


def cdl_pininfo(cdl: Path, cell: str) -> dict[str, str]:
    """Port name -> direction (input, output, inout) from the `*.PININFO` of `.SUBCKT cell` in a CDL
    (amstick.formats.netlist.pininfo, the one reader of it)."""
    from amstick.formats.netlist import pininfo
    return pininfo(cdl, cell)


def pin_specs(cell: str, cdl: Path | None = None) -> tuple[dict[str, PinSpec], str]:
    """What each pin of `cell` should be, and where that was read: the cell's definition (amstick.cells:
    direction and kind) when there is one, else the `*.PININFO` of `cdl` (direction only). Neither is a
    CheckError: the LEF's DIRECTION would be judged against nothing."""
    from amstick import cells
    defined = {c.name: c for c in cells.all_cells()}
    if cell in defined:
        c = defined[cell]
        specs = {p.name: PinSpec(p.direction, p.kind, c.kind == "tri-state" and p.direction == "output")
                 for p in c.ports}
        return specs, f"the definition {c.folder.parent.name}/{c.folder.name}/{cell}.json"
    if cdl is None:
        raise CheckError(f"{cell} has no cell definition (labs/{cell}/{cell}.json) and no CDL was given: "
                         f"the LEF's DIRECTION and USE cannot be judged")
    return ({n: PinSpec(d, None) for n, d in cdl_pininfo(cdl, cell).items()},
            f"the *.PININFO of {Path(cdl)}")


def pin_attribute_reasons(macro: LefMacro, specs: dict[str, PinSpec], source: str) -> list[str]:
    """Each LEF pin's DIRECTION against the wanted direction, and its USE against the port kind (when known)."""
    reasons: list[str] = []
    for name, pin in macro.pins.items():
        spec = specs.get(name)
        if spec is None:
            reasons.append(f"pin {name} is not a port in {source}")
            continue
        want = LEF_DIRECTION[spec.direction]
        allowed = {want} | ({"OUTPUT TRISTATE"} if spec.tristate else set())
        if pin.direction is None:
            reasons.append(f"pin {name} has no DIRECTION; {source} says {spec.direction} ({want})")
        elif pin.direction not in allowed:
            reasons.append(f"pin {name} DIRECTION {pin.direction}, but {source} says {spec.direction} ({want})")
        if spec.kind is None:
            continue
        if spec.kind == "well":
            layers = sorted({r[0].upper() for r in pin.rects})
            uses = {WELL_USE.get(l) for l in layers}
            if len(uses) != 1 or None in uses:
                reasons.append(f"well pin {name} has RECTs on {layers}: expected nwell (USE POWER) or pwell "
                               f"(USE GROUND) alone")
                continue
            want_use = uses.pop()
        else:
            want_use = LEF_USE[spec.kind]
        if pin.use != want_use:
            reasons.append(f"pin {name} USE {pin.use}, but {source} says kind {spec.kind} (USE {want_use})")
    missing = [n for n in specs if n not in macro.pins]
    if missing:
        reasons.append(f"ports {missing} of {source} have no LEF pin")
    return reasons


def check_lef(lef: Path, mag: Path, cell: str, site: str = template.SITE_NAME,
              cls: str | None = None, cdl: Path | None = None) -> LefResult:
    """Judge a cell LEF against the cell's .mag and the cell's pin directions and kinds (see the module
    text). Bad input raises CheckError.

    `cls` is the LEF CLASS wanted (default: expected_class(cell)); `site` the SITE (default the template's);
    `cdl` the netlist whose *.PININFO gives the pin directions of a cell that has no definition in
    amstick.cells (a cell with a definition is judged by its definition)."""
    lef, mag = Path(lef), Path(mag)
    if mag.suffix != ".mag":
        raise CheckError(f"check_lef reads the Magic .mag (pwell is not a drawn GDS layer), got {mag}")
    macro = parse_lef(require_file(lef, "LEF").read_text(), cell)
    specs, source = pin_specs(cell, cdl)
    tech = read_tech(TECH)
    lay = read_mag(mag, tech)
    reasons: list[str] = []
    want_cls = cls if cls is not None else expected_class(cell)
    if macro.cls != want_cls:
        reasons.append(f"CLASS is {macro.cls}, expected {want_cls}")
    if macro.site != site:
        reasons.append(f"SITE is {macro.site}, expected {site}")
    if macro.foreign != cell:
        reasons.append(f"FOREIGN is {macro.foreign}, expected {cell}")
    fb = lay.props.get("FIXED_BBOX")
    if fb is None:
        raise CheckError(f"{mag}: no FIXED_BBOX property")
    try:
        bx0, by0, bx1, by1 = (int(v) for v in fb.split())
    except ValueError:
        raise CheckError(f"{mag}: unparsed FIXED_BBOX {fb!r}") from None
    u = template.UNIT
    want_size = (round((bx1 - bx0) * u, 3), round((by1 - by0) * u, 3))
    want_origin = (0.0, 0.0)
    if (bx0, by0) != (0, 0):
        # pin RECTs are compared in the layout's own coordinates, which needs the cell at 0 0
        reasons.append(f"FIXED_BBOX starts at {bx0} {by0}, not at 0 0")
    if macro.size is None:
        reasons.append("no SIZE")
    elif any(abs(a - b) > 1e-6 for a, b in zip(macro.size, want_size)):
        reasons.append(f"SIZE {macro.size[0]:.3f} BY {macro.size[1]:.3f} differs from FIXED_BBOX "
                       f"{want_size[0]:.3f} BY {want_size[1]:.3f}")
    if macro.origin is None:
        reasons.append("no ORIGIN")
    elif any(abs(a - b) > 1e-6 for a, b in zip(macro.origin, want_origin)):
        reasons.append(f"ORIGIN {macro.origin[0]:.3f} {macro.origin[1]:.3f} is not 0 0")

    ports = mag_ports(mag)
    if sorted(macro.pins) != sorted(ports):
        reasons.append(f"LEF pins {sorted(macro.pins)} differ from the layout's ports {sorted(ports)}")

    nets = mag_nets(lay, tech)
    net_of_label, loose = port_nets(lay, tech, nets)
    reasons += loose

    for name, pin in macro.pins.items():
        if not pin.rects:
            reasons.append(f"pin {name} has no RECT")
            continue
        pin_nets = net_of_label.get(name, set())
        for layer, x0, y0, x1, y1 in pin.rects:
            where = f"pin {name} RECT {layer} {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}"
            base = tech.lef_layer.get(layer.upper())
            if base is None:
                raise CheckError(f"{where}: LEF layer {layer} is not in the technology's lef section")
            r = tuple(_to_units(v, where) for v in (x0, y0, x1, y1))
            on_net = [b[1:] for b, nn in zip(lay.rects, nets) if nn in pin_nets and tech.on_layer(b[0], base)]
            if _covered(r, on_net):   # type: ignore[arg-type]
                continue
            on_layer = [b[1:] for b in lay.rects if tech.on_layer(b[0], base)]
            if _covered(r, on_layer):   # type: ignore[arg-type]
                reasons.append(f"{where} lies on {layer} shapes not (all) of net {name}")
            else:
                reasons.append(f"{where} is not (wholly) on a {layer} shape of the layout")
    reasons += pin_attribute_reasons(macro, specs, source)
    return LefResult(ok=not reasons, reasons=reasons)
