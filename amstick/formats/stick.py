"""Parser for the stick format (docs/stick-format.md).

A stick file places diffusion strips, gate columns, contacts, li1 and met1 straps and pins on the template's
grid: x in columns (half sites, 0.24 um), y in tracks (0.185 + 0.37 t um) or named places. Every error names the
file and line; nothing is written for a file that does not parse.

Reads the stick file (or the text given); writes nothing. Limits are by count, checked as the file is read, so no
input can make the parser (or the generator after it) hold more than a few statements' worth of memory: the file's
size (MAX_BYTES), a line's length (MAX_LINE), the number of statements (MAX_STATEMENTS), the cell's width in sites
(amstick.cells.MAX_SITES), columns (0 .. 2 x sites), tracks (0 .. N_TRACKS - 1) and widths and lengths (at most
the row height). The file must be UTF-8 text without control characters. A drawing statement given twice with the
same values draws one shape and counts once (Stick.repeats records where).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from amstick.cells import MAX_SITES
from amstick.layout import template as T
from amstick.util import CheckError

MAX_BYTES = 64 * 1024          # a stick file's size; the reference is about 1 kB
MAX_LINE = 400                 # characters in one line, comment included
MAX_STATEMENTS = 2000          # statements in one file
MAX_UM = T.ROW_H               # no width or length is larger than the row
# W and L are drawn centred (a strip's centre is where `n` and `p` straps land, a gate's poly is its column
# +- L/2), so W/2 and L/2 must be on Magic's grid: W and L are multiples of twice the grid.
DEVICE_GRID = 2 * T.UNIT
CONTROL_OK = "\t\n\r\f"

Y_NAMES = ("vgnd", "vpwr", "n", "p")
PIN_DIRS = ("input", "output", "inout")
VTS = {"n": ("svt",), "p": ("hvt", "svt")}   # the format can draw these; the checks decide what is allowed


class StickError(CheckError):
    """A stick file that does not parse (a CheckError: it fails whatever asked for the file)."""

    def __init__(self, path, line, msg):
        super().__init__(f"{path}:{line}: {msg}")
        self.path, self.line, self.msg = path, line, msg


@dataclass
class Diff:
    kind: str        # n | p
    c0: int
    c1: int
    w: float
    line: int
    vt: str = ""     # threshold flavour: p strips hvt (default) or svt; n strips svt
    dx0: float = 0.0  # offsets of the ends from their columns, um (docs/stick-format.md, "Offsets")
    dx1: float = 0.0


@dataclass
class Gate:
    col: int
    over: str        # n | p | np
    l: float
    line: int
    dx: float = 0.0  # offset from the column, um


@dataclass
class PolyContact:
    col: int
    track: int
    to: int | None   # gate column joined by a poly strap on the same track
    line: int
    dx: float = 0.0  # offset of the contact from its column, um
    pad: str = ""    # li1 pad along the 'track' or the 'column'; '' for the default (docs/stick-format.md)


@dataclass
class DiffContact:
    kind: str        # n | p
    col: int
    line: int
    dx: float = 0.0  # offset from the column, um


@dataclass
class Strap:
    layer: str       # li | m1
    c0: int
    y0: object       # int track or a name in Y_NAMES
    c1: int
    y1: object
    line: int
    dx0: float = 0.0  # offsets of the ends from their columns, um
    dx1: float = 0.0


@dataclass
class Via:            # mcon between li1 and met1
    col: int
    track: int
    line: int
    dx: float = 0.0  # offset from the column, um


@dataclass
class Tap:
    kind: str        # n (in the n-well, to VPWR) | p (in the p-region, to VGND)
    col: int
    line: int


@dataclass
class Pin:
    name: str
    col: int
    track: int
    direction: str
    layer: str
    line: int


@dataclass
class Stick:
    path: str
    name: str = ""
    sites: int = 0
    diffs: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    pcs: list = field(default_factory=list)
    cts: list = field(default_factory=list)
    straps: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    taps: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    repeats: list = field(default_factory=list)   # (line, line it repeats): exact repeats, drawn once

    @property
    def ncols(self) -> int:
        return 2 * self.sites

    def diff(self, kind, col=None):
        """The strip of that kind holding column col (its ends included); with no column, the first strip of
        that kind. None if there is none."""
        return next((d for d in self.diffs if d.kind == kind and (col is None or d.c0 <= col <= d.c1)), None)

    def strap_strip(self, st: "Strap", y) -> "Diff":
        """The strip a strap's y name n or p stands for: the strip of that kind under the strap's column (a
        strap along a track at n or p: the one strip under all its columns)."""
        found = {id(d): d for c in {st.c0, st.c1} for d in [self.diff(y, c)] if d is not None}
        if len(found) != 1 or (st.c0 != st.c1 and any(self.diff(y, c) is None for c in range(min(st.c0, st.c1),
                                                                                        max(st.c0, st.c1) + 1))):
            raise StickError(self.path, st.line, f"strap names {y}, but no one {y} strip lies under columns "
                             f"{st.c0}..{st.c1}")
        return next(iter(found.values()))


def _int(tok, path, ln, what):
    if not tok.isascii() or not (tok.isdigit() or (tok[:1] in "+-" and tok[1:].isdigit())) or len(tok) > 12:
        raise StickError(path, ln, f"{what} must be a whole number, got {tok[:20]!r}")
    return int(tok)


def _col(tok, s, path, ln, what):
    c = _int(tok, path, ln, what)
    if not 0 <= c <= s.ncols:
        raise StickError(path, ln, f"{what} column {c} outside 0..{s.ncols}")
    return c


def _xcol(tok, s, path, ln, what):
    """A column with an optional offset in um: C, C+F or C-F (docs/stick-format.md, "Offsets"). Returns the
    column and the offset (um, on Magic's grid, less than a column)."""
    i = max(tok.rfind("+"), tok.rfind("-"))
    if i <= 0:
        return _col(tok, s, path, ln, what), 0.0
    c = _col(tok[:i], s, path, ln, what)
    f = tok[i + 1:]
    if not f.isascii() or not f.replace(".", "", 1).isdigit() or len(f) > 8:
        raise StickError(path, ln, f"{what} offset must be a number in um, got {tok[:20]!r}")
    v = float(f)
    if not 0 < v < T.COL_W:
        raise StickError(path, ln, f"{what} offset {f} um: an offset is more than 0 and less than a column "
                         f"({T.COL_W} um)")
    if abs(round(v / T.UNIT) * T.UNIT - v) > 1e-9:
        raise StickError(path, ln, f"{what} offset {f} is off the {T.UNIT} um grid")
    dx = round(v if tok[i] == "+" else -v, 3)
    x = T.col_x(c) + dx
    if not -1e-9 <= x <= s.ncols * T.COL_W + 1e-9:
        raise StickError(path, ln, f"{what} at {tok} lies outside the cell (x {x:.3f} um)")
    return c, dx


def _float(tok, path, ln, what, centred=True):
    """A positive length in um on Magic's grid; with centred (W), a multiple of DEVICE_GRID."""
    try:
        v = float(tok)
    except ValueError:
        raise StickError(path, ln, f"{what} must be a number in um, got {tok[:20]!r}") from None
    if not math.isfinite(v) or v <= 0:
        raise StickError(path, ln, f"{what} must be positive, got {tok[:20]!r}")
    if v > MAX_UM:
        raise StickError(path, ln, f"{what} {tok} um is larger than the row ({MAX_UM} um)")
    if abs(round(v / T.UNIT) * T.UNIT - v) > 1e-9:
        raise StickError(path, ln, f"{what} {tok} is off the {T.UNIT} um grid")
    if centred and abs(round(v / DEVICE_GRID) * DEVICE_GRID - v) > 1e-9:
        raise StickError(path, ln, f"{what} {tok} is not a multiple of {DEVICE_GRID:g} um: the template draws "
                         f"{what} centred, so {what}/2 must be on the {T.UNIT} um grid")
    return v


def _y(tok, path, ln):
    if tok in Y_NAMES:
        return tok
    t = _int(tok, path, ln, "y (track or one of vgnd, vpwr, n, p)")
    if not 0 <= t < T.N_TRACKS:
        raise StickError(path, ln, f"track {t} outside 0..{T.N_TRACKS - 1}")
    return t


def _expect(toks, n, path, ln, form):
    if len(toks) != n:
        raise StickError(path, ln, f"expected '{form}', got {len(toks)} fields")


def _line_of(data: bytes, i: int) -> int:
    return data.count(b"\n", 0, i) + 1


def decode(path, data: bytes, final: bool = True) -> str:
    """The bytes of a stick file as text: StickError unless they are UTF-8 without control characters (tab, line
    breaks and form feed excepted), naming the byte (counted from 0) and its line. With final=False the bytes are
    a file's first part (a character cut at the end is not an error)."""
    import codecs
    try:
        text = codecs.getincrementaldecoder("utf-8")().decode(data, final=final)
    except UnicodeDecodeError as e:
        raise StickError(path, _line_of(data, e.start), f"not UTF-8 text at byte {e.start}") from None
    for i, ch in enumerate(text):
        if (ord(ch) < 32 and ch not in CONTROL_OK) or ord(ch) == 127:
            b = len(text[:i].encode())
            raise StickError(path, _line_of(data, b), f"not text: control character U+{ord(ch):04X} at byte {b}")
    return text


def read(path) -> str:
    """The text of a stick file, within MAX_BYTES; StickError (line 0) for a missing, unreadable, too large or
    non-text file."""
    p = Path(path)
    try:
        with open(p, "rb") as f:
            data = f.read(MAX_BYTES + 1)
    except OSError as e:
        raise StickError(path, 0, f"cannot read stick file: {e.strerror}") from None
    if len(data) > MAX_BYTES:
        raise StickError(path, 0, f"the file is larger than {MAX_BYTES} bytes (the limit of a stick file)")
    return decode(path, data)


def _same(a, b) -> bool:
    """Two statements with the same values (the line they are on aside)."""
    return type(a) is type(b) and {k: v for k, v in vars(a).items() if k != "line"} == \
        {k: v for k, v in vars(b).items() if k != "line"}


def _add(s: Stick, items: list, new) -> None:
    """Append a drawing statement, or note an exact repeat of one already given (drawn once)."""
    for old in items:
        if _same(old, new):
            s.repeats.append((new.line, old.line))
            return
    items.append(new)


def parse(path: Path | str, text: str | None = None) -> Stick:
    path = str(path)
    if text is None:
        text = read(path)
    elif len(text.encode("utf-8", "replace")) > MAX_BYTES:
        raise StickError(path, 0, f"the text is larger than {MAX_BYTES} bytes (the limit of a stick file)")
    else:
        text = decode(path, text.encode("utf-8", "surrogatepass"))
    s = Stick(path=path)
    seen_cell = False
    statements = 0
    for ln, raw in enumerate(text.splitlines(), 1):
        if len(raw) > MAX_LINE:
            raise StickError(path, ln, f"line is {len(raw)} characters long, the limit is {MAX_LINE}")
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        statements += 1
        if statements > MAX_STATEMENTS:
            raise StickError(path, ln, f"more than {MAX_STATEMENTS} statements (the limit of a stick file)")
        toks = line.split()
        kw = toks[0]
        if kw != "cell" and not seen_cell:
            raise StickError(path, ln, "the first statement must be 'cell NAME sites N'")
        if kw == "cell":
            _expect(toks, 4, path, ln, "cell NAME sites N")
            if seen_cell:
                raise StickError(path, ln, "second 'cell' statement")
            if toks[2] != "sites":
                raise StickError(path, ln, "expected 'cell NAME sites N'")
            if not toks[1].replace("_", "").isalnum() or not toks[1].isascii() or len(toks[1]) > 64:
                raise StickError(path, ln, f"bad cell name {toks[1][:40]!r}")
            s.name, s.sites = toks[1], _int(toks[3], path, ln, "sites")
            if not 1 <= s.sites <= MAX_SITES:
                raise StickError(path, ln, f"sites {s.sites}: a cell is 1 to {MAX_SITES} sites wide")
            seen_cell = True
        elif kw == "diff":
            if len(toks) not in (6, 8):
                raise StickError(path, ln, "expected 'diff n|p C0 C1 w W [vt hvt|svt]'")
            if toks[1] not in ("n", "p") or toks[4] != "w" or (len(toks) == 8 and toks[6] != "vt"):
                raise StickError(path, ln, "expected 'diff n|p C0 C1 w W [vt hvt|svt]'")
            vt = toks[7] if len(toks) == 8 else ("hvt" if toks[1] == "p" else "svt")
            if vt not in VTS[toks[1]]:
                raise StickError(path, ln, f"{toks[1]} strip vt {vt!r}: use one of {', '.join(VTS[toks[1]])}")
            (c0, dx0), (c1, dx1) = _xcol(toks[2], s, path, ln, "strip"), _xcol(toks[3], s, path, ln, "strip")
            d = Diff(toks[1], c0, c1, _float(toks[5], path, ln, "w"), ln, vt, dx0, dx1)
            if d.c1 <= d.c0:
                raise StickError(path, ln, "a strip runs from a lower to a higher column")
            old = next((o for o in s.diffs if _same(o, d)), None)
            if old:
                s.repeats.append((ln, old.line))
                continue
            for o in s.diffs:
                if o.kind == d.kind and o.c0 <= d.c1 and d.c0 <= o.c1:
                    raise StickError(path, ln, f"{d.kind} strip {d.c0}..{d.c1} shares columns with the {d.kind} "
                                     f"strip of line {o.line} ({o.c0}..{o.c1}): strips of a kind are separate, "
                                     f"with a diffusion break between them")
            s.diffs.append(d)
        elif kw == "gate":
            if len(toks) not in (3, 5):
                raise StickError(path, ln, "expected 'gate C n|p|np [l L]'")
            if toks[2] not in ("n", "p", "np"):
                raise StickError(path, ln, f"gate over {toks[2]!r}: use n, p or np")
            l = T.L_MIN
            if len(toks) == 5:
                if toks[3] != "l":
                    raise StickError(path, ln, "expected 'gate C n|p|np [l L]'")
                # a gate is drawn from its x - L/2 rounded down to the grid (amstick.layout.template.gate_halves),
                # so L need only be on the grid: 0.225 is drawn 0.11 left and 0.115 right of its x
                l = _float(toks[4], path, ln, "l", centred=False)
            c, dx = _xcol(toks[1], s, path, ln, "gate")
            _add(s, s.gates, Gate(c, toks[2], l, ln, dx))
        elif kw == "pc":
            form = "expected 'pc C T [to GATECOL] [pad track|column]'"
            pad = ""
            if len(toks) in (5, 7) and toks[-2] == "pad":
                pad = toks[-1]
                if pad not in ("track", "column"):
                    raise StickError(path, ln, f"pad {pad[:20]!r}: use track or column")
                toks = toks[:-2]
            if len(toks) not in (3, 5):
                raise StickError(path, ln, form)
            to = None
            if len(toks) == 5:
                if toks[3] != "to":
                    raise StickError(path, ln, form)
                to = _col(toks[4], s, path, ln, "GATECOL")
            t = _y(toks[2], path, ln)
            if not isinstance(t, int):
                raise StickError(path, ln, "a poly contact sits on a numbered track")
            c, dx = _xcol(toks[1], s, path, ln, "poly contact")
            _add(s, s.pcs, PolyContact(c, t, to, ln, dx, pad))
        elif kw == "ct":
            _expect(toks, 3, path, ln, "ct n|p C")
            if toks[1] not in ("n", "p"):
                raise StickError(path, ln, "expected 'ct n|p C'")
            c, dx = _xcol(toks[2], s, path, ln, "contact")
            _add(s, s.cts, DiffContact(toks[1], c, ln, dx))
        elif kw in ("li", "m1"):
            _expect(toks, 5, path, ln, f"{kw} C0 Y0 C1 Y1")
            (c0, dx0), (c1, dx1) = _xcol(toks[1], s, path, ln, "strap"), _xcol(toks[3], s, path, ln, "strap")
            st = Strap(kw, c0, _y(toks[2], path, ln), c1, _y(toks[4], path, ln), ln, dx0, dx1)
            if (st.c0, st.dx0) != (st.c1, st.dx1) and st.y0 != st.y1:
                raise StickError(path, ln, "a strap runs along one column or one track")
            if kw == "m1" and not all(isinstance(y, int) for y in (st.y0, st.y1)):
                raise StickError(path, ln, "met1 straps sit on numbered tracks")
            _add(s, s.straps, st)
        elif kw == "mcon":
            _expect(toks, 3, path, ln, "mcon C T")
            t = _y(toks[2], path, ln)
            if not isinstance(t, int):
                raise StickError(path, ln, "an mcon sits on a numbered track")
            c, dx = _xcol(toks[1], s, path, ln, "mcon")
            _add(s, s.vias, Via(c, t, ln, dx))
        elif kw == "tap":
            _expect(toks, 3, path, ln, "tap n|p C")
            if toks[1] not in ("n", "p"):
                raise StickError(path, ln, "expected 'tap n|p C'")
            _add(s, s.taps, Tap(toks[1], _col(toks[2], s, path, ln, "tap"), ln))
        elif kw == "pin":
            if len(toks) not in (5, 6):
                raise StickError(path, ln, "expected 'pin NAME C T input|output|inout [li|m1]'")
            if toks[4] not in PIN_DIRS:
                raise StickError(path, ln, f"pin direction {toks[4][:20]!r}: use input, output or inout")
            layer = toks[5] if len(toks) == 6 else "li"
            if layer not in ("li", "m1"):
                raise StickError(path, ln, f"pin layer {layer[:20]!r}: use li or m1")
            if not toks[1].replace("_", "").isalnum() or not toks[1].isascii() or len(toks[1]) > 64:
                raise StickError(path, ln, f"bad pin name {toks[1][:40]!r}")
            if toks[1] in T.POWER_PINS:
                raise StickError(path, ln, f"{toks[1]} is a power pin; the template draws it")
            t = _y(toks[3], path, ln)
            if not isinstance(t, int):
                raise StickError(path, ln, "a pin sits on a numbered track")
            pin = Pin(toks[1], _col(toks[2], s, path, ln, "pin"), t, toks[4], layer, ln)
            old = next((p for p in s.pins if p.name == pin.name), None)
            if old and _same(old, pin):
                s.repeats.append((ln, old.line))
                continue
            if old:
                raise StickError(path, ln, f"pin {toks[1]} given twice")
            s.pins.append(pin)
        else:
            raise StickError(path, ln, f"unknown statement {kw[:40]!r}")
    if not seen_cell:
        raise StickError(path, 0, "no 'cell NAME sites N' statement")
    _check_ranges(s)
    return s


def _check_ranges(s: Stick):
    def col_ok(c, ln, what):
        if not 0 <= c <= s.ncols:
            raise StickError(s.path, ln, f"{what} column {c} outside 0..{s.ncols}")

    for d in s.diffs:
        col_ok(d.c0, d.line, "strip")
        col_ok(d.c1, d.line, "strip")
        if d.kind == "n" and T.NDIFF_Y0 + d.w > T.NDIFF_Y1_MAX + 1e-9:
            raise StickError(s.path, d.line, f"n strip w {d.w} runs past {T.NDIFF_Y1_MAX} um (n-well spacing)")
        if d.kind == "p" and T.PDIFF_Y1 - d.w < T.PDIFF_Y0_MIN - 1e-9:
            raise StickError(s.path, d.line, f"p strip w {d.w} runs below {T.PDIFF_Y0_MIN} um (n-well enclosure)")
    for g in s.gates:
        col_ok(g.col, g.line, "gate")
        for k in ("n", "p"):
            if k in g.over:
                if not any(d.kind == k for d in s.diffs):
                    raise StickError(s.path, g.line, f"gate over {k} but no {k} strip")
                d = s.diff(k, g.col)
                if d is None or not d.c0 < g.col < d.c1:
                    raise StickError(s.path, g.line, f"gate column {g.col} is not inside an {k} strip")
    for i, g in enumerate(s.gates):
        for h in s.gates[:i]:
            if h.col == g.col and set(h.over) & set(g.over):
                raise StickError(s.path, g.line, f"gate column {g.col} over {g.over} overlaps the gate of line "
                                 f"{h.line} (over {h.over}); a column holds one gate over n, p or both, or one "
                                 f"over n and one over p")
    for i, g in enumerate(s.gates):
        for h in s.gates[:i]:
            if h.col == g.col and h.dx != g.dx:
                raise StickError(s.path, g.line, f"gate column {g.col} is drawn at offset {g.dx:+g} here and "
                                 f"{h.dx:+g} on line {h.line}: the gates of a column share one x")
    gate_cols = {g.col for g in s.gates}
    for i, p in enumerate(s.pcs):
        col_ok(p.col, p.line, "poly contact")
        if p.to is not None and p.to not in gate_cols:
            raise StickError(s.path, p.line, f"pc joins column {p.to}, which has no gate")
        for q in s.pcs[:i]:
            if (q.col, q.dx, q.track) == (p.col, p.dx, p.track) and q.pad != p.pad:
                raise StickError(s.path, p.line, f"poly contact at the place of line {q.line} with pad "
                                 f"{p.pad or '(default)'} there {q.pad or '(default)'}: one contact has one pad")
    for c in s.cts:
        col_ok(c.col, c.line, "contact")
        d = s.diff(c.kind, c.col)
        if d is None:
            raise StickError(s.path, c.line, f"contact column {c.col} is not on an {c.kind} strip")
        if c.col in gate_cols and any(c.kind in g.over for g in s.gates if g.col == c.col):
            raise StickError(s.path, c.line, f"contact column {c.col} is a gate column")
    for st in s.straps:
        col_ok(st.c0, st.line, "strap")
        col_ok(st.c1, st.line, "strap")
        for y in (st.y0, st.y1):
            if y in ("n", "p"):
                if not any(d.kind == y for d in s.diffs):
                    raise StickError(s.path, st.line, f"strap names the {y} strip, which is not drawn")
                s.strap_strip(st, y)
    for v in s.vias:
        col_ok(v.col, v.line, "mcon")
    for t in s.taps:
        col_ok(t.col, t.line, "tap")
    for p in s.pins:
        col_ok(p.col, p.line, "pin")
