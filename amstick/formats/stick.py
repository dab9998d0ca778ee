"""Parser for the stick format (docs/stick-format.md).

A stick file places diffusion strips, gate columns, contacts, li1 and met1 straps and pins on the template's
grid: x in columns (half sites, 0.24 um), y in tracks (0.185 + 0.37 t um) or named places. Every error names the
file and line; nothing is written for a file that does not parse.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from amstick.layout import template as T
from amstick.util import CheckError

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


@dataclass
class Gate:
    col: int
    over: str        # n | p | np
    l: float
    line: int


@dataclass
class PolyContact:
    col: int
    track: int
    to: int | None   # gate column joined by a poly strap on the same track
    line: int


@dataclass
class DiffContact:
    kind: str        # n | p
    col: int
    line: int


@dataclass
class Strap:
    layer: str       # li | m1
    c0: int
    y0: object       # int track or a name in Y_NAMES
    c1: int
    y1: object
    line: int


@dataclass
class Via:            # mcon between li1 and met1
    col: int
    track: int
    line: int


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

    @property
    def ncols(self) -> int:
        return 2 * self.sites

    def diff(self, kind):
        return next((d for d in self.diffs if d.kind == kind), None)


def _int(tok, path, ln, what):
    try:
        return int(tok)
    except ValueError:
        raise StickError(path, ln, f"{what} must be a whole number, got {tok!r}") from None


def _float(tok, path, ln, what):
    try:
        v = float(tok)
    except ValueError:
        raise StickError(path, ln, f"{what} must be a number in um, got {tok!r}") from None
    if v <= 0:
        raise StickError(path, ln, f"{what} must be positive, got {tok!r}")
    if abs(round(v / T.UNIT) * T.UNIT - v) > 1e-9:
        raise StickError(path, ln, f"{what} {tok} is off the {T.UNIT} um grid")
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


def parse(path: Path | str, text: str | None = None) -> Stick:
    path = str(path)
    if text is None:
        try:
            text = Path(path).read_text()
        except OSError as e:
            raise StickError(path, 0, f"cannot read stick file: {e.strerror}") from None
    s = Stick(path=path)
    seen_cell = False
    for ln, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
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
            if not toks[1].replace("_", "").isalnum():
                raise StickError(path, ln, f"bad cell name {toks[1]!r}")
            s.name, s.sites = toks[1], _int(toks[3], path, ln, "sites")
            if s.sites < 1:
                raise StickError(path, ln, "a cell is at least one site wide")
            seen_cell = True
        elif kw == "diff":
            if len(toks) not in (6, 8):
                raise StickError(path, ln, "expected 'diff n|p C0 C1 w W [vt hvt|svt]'")
            if toks[1] not in ("n", "p") or toks[4] != "w" or (len(toks) == 8 and toks[6] != "vt"):
                raise StickError(path, ln, "expected 'diff n|p C0 C1 w W [vt hvt|svt]'")
            vt = toks[7] if len(toks) == 8 else ("hvt" if toks[1] == "p" else "svt")
            if vt not in VTS[toks[1]]:
                raise StickError(path, ln, f"{toks[1]} strip vt {vt!r}: use one of {', '.join(VTS[toks[1]])}")
            if s.diff(toks[1]):
                raise StickError(path, ln, f"second {toks[1]} diffusion strip (one per kind)")
            d = Diff(toks[1], _int(toks[2], path, ln, "C0"), _int(toks[3], path, ln, "C1"),
                     _float(toks[5], path, ln, "w"), ln, vt)
            if d.c1 <= d.c0:
                raise StickError(path, ln, "a strip runs from a lower to a higher column")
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
                l = _float(toks[4], path, ln, "l")
            s.gates.append(Gate(_int(toks[1], path, ln, "C"), toks[2], l, ln))
        elif kw == "pc":
            if len(toks) not in (3, 5):
                raise StickError(path, ln, "expected 'pc C T [to GATECOL]'")
            to = None
            if len(toks) == 5:
                if toks[3] != "to":
                    raise StickError(path, ln, "expected 'pc C T [to GATECOL]'")
                to = _int(toks[4], path, ln, "GATECOL")
            t = _y(toks[2], path, ln)
            if not isinstance(t, int):
                raise StickError(path, ln, "a poly contact sits on a numbered track")
            s.pcs.append(PolyContact(_int(toks[1], path, ln, "C"), t, to, ln))
        elif kw == "ct":
            _expect(toks, 3, path, ln, "ct n|p C")
            if toks[1] not in ("n", "p"):
                raise StickError(path, ln, "expected 'ct n|p C'")
            s.cts.append(DiffContact(toks[1], _int(toks[2], path, ln, "C"), ln))
        elif kw in ("li", "m1"):
            _expect(toks, 5, path, ln, f"{kw} C0 Y0 C1 Y1")
            st = Strap(kw, _int(toks[1], path, ln, "C0"), _y(toks[2], path, ln),
                       _int(toks[3], path, ln, "C1"), _y(toks[4], path, ln), ln)
            if st.c0 != st.c1 and st.y0 != st.y1:
                raise StickError(path, ln, "a strap runs along one column or one track")
            if kw == "m1" and not all(isinstance(y, int) for y in (st.y0, st.y1)):
                raise StickError(path, ln, "met1 straps sit on numbered tracks")
            s.straps.append(st)
        elif kw == "mcon":
            _expect(toks, 3, path, ln, "mcon C T")
            t = _y(toks[2], path, ln)
            if not isinstance(t, int):
                raise StickError(path, ln, "an mcon sits on a numbered track")
            s.vias.append(Via(_int(toks[1], path, ln, "C"), t, ln))
        elif kw == "tap":
            _expect(toks, 3, path, ln, "tap n|p C")
            if toks[1] not in ("n", "p"):
                raise StickError(path, ln, "expected 'tap n|p C'")
            s.taps.append(Tap(toks[1], _int(toks[2], path, ln, "C"), ln))
        elif kw == "pin":
            if len(toks) not in (5, 6):
                raise StickError(path, ln, "expected 'pin NAME C T input|output|inout [li|m1]'")
            if toks[4] not in PIN_DIRS:
                raise StickError(path, ln, f"pin direction {toks[4]!r}: use input, output or inout")
            layer = toks[5] if len(toks) == 6 else "li"
            if layer not in ("li", "m1"):
                raise StickError(path, ln, f"pin layer {layer!r}: use li or m1")
            if toks[1] in T.POWER_PINS:
                raise StickError(path, ln, f"{toks[1]} is a power pin; the template draws it")
            if any(p.name == toks[1] for p in s.pins):
                raise StickError(path, ln, f"pin {toks[1]} given twice")
            t = _y(toks[3], path, ln)
            if not isinstance(t, int):
                raise StickError(path, ln, "a pin sits on a numbered track")
            s.pins.append(Pin(toks[1], _int(toks[2], path, ln, "C"), t, toks[4], layer, ln))
        else:
            raise StickError(path, ln, f"unknown statement {kw!r}")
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
                d = s.diff(k)
                if d is None:
                    raise StickError(s.path, g.line, f"gate over {k} but no {k} strip")
                if not d.c0 < g.col < d.c1:
                    raise StickError(s.path, g.line, f"gate column {g.col} is not inside the {k} strip")
    gate_cols = {g.col for g in s.gates}
    for p in s.pcs:
        col_ok(p.col, p.line, "poly contact")
        if p.to is not None and p.to not in gate_cols:
            raise StickError(s.path, p.line, f"pc joins column {p.to}, which has no gate")
    for c in s.cts:
        col_ok(c.col, c.line, "contact")
        d = s.diff(c.kind)
        if d is None or not d.c0 <= c.col <= d.c1:
            raise StickError(s.path, c.line, f"contact column {c.col} is not on the {c.kind} strip")
        if c.col in gate_cols and any(c.kind in g.over for g in s.gates if g.col == c.col):
            raise StickError(s.path, c.line, f"contact column {c.col} is a gate column")
    for st in s.straps:
        col_ok(st.c0, st.line, "strap")
        col_ok(st.c1, st.line, "strap")
        for y in (st.y0, st.y1):
            if y in ("n", "p") and s.diff(y) is None:
                raise StickError(s.path, st.line, f"strap names the {y} strip, which is not drawn")
    for v in s.vias:
        col_ok(v.col, v.line, "mcon")
    for t in s.taps:
        col_ok(t.col, t.line, "tap")
    for p in s.pins:
        col_ok(p.col, p.line, "pin")
