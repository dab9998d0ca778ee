"""Stick file -> Magic layout (.mag), then GDS in the build folder.

Reads the stick file, the template (amstick.layout.template), the Tcl templates amstick/tools/tcl/gen_layout.tcl
and gen_gds.tcl, and (read only, to check the stick file against it) the cell's netlist. Writes into the output
folder: the filled scripts (gen.tcl, gds.tcl), Magic's logs (gen.log, gds.log), <cell>.mag and <cell>.gds.
The generator turns the stick file into box/paint/label commands, runs Magic in batch to save the .mag, then
streams GDS from that .mag in a second Magic run; both runs go through amstick.tools.magic, so under
amstick.tools.runner's rule (exit status, end marker AMSTICK_DONE, error lines). The cell's edges follow the
template's edge rules (docs/template.md, "Edges"): implant and npc edges are drawn as Magic mask hints
(MASKHINTS_* properties), which Magic adds to the layers it writes to GDS.
"""
from __future__ import annotations

import math
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from amstick.formats import stick as S
from amstick.layout import template as T
from amstick.tools import magic, runner
from amstick.util import BUILD, LABS, CheckError, require_file


# Lines of the generator's Magic runs that fail them: Magic's own errors and the scripts' Tcl errors. The
# drawing script loads a cell that does not exist yet, so Magic's "Creating new cell" is expected there.
GEN_ERRORS = tuple(e for e in magic.ERRORS if "Creating new cell" not in e) + (r"^AMSTICK_TCL_ERROR",)
GDS_ERRORS = magic.ERRORS + (r"^AMSTICK_TCL_ERROR",)


@dataclass
class LayoutViews:
    cell: str
    dir: Path
    mag: Path
    gds: Path


# Magic's standard-cell device types; sky130A extracts them as sky130_fd_pr__nfet_01v8, __pfet_01v8_hvt and
# __pfet_01v8. The svt pull-up exists so that a submission can draw the wrong device; the checks reject it.
DEVICE_LAYER = {("n", "svt"): "scnmos", ("p", "hvt"): "scpmoshvt", ("p", "svt"): "scpmos"}


def iu(x: float) -> int:
    """um -> Magic internal units (0.005 um); refuses a value off the grid."""
    v = x / T.UNIT
    r = round(v)
    if abs(v - r) > 1e-6:
        raise CheckError(f"{x} um is off the {T.UNIT} um grid")
    return int(r)


class Shapes:
    def __init__(self):
        self.items: list[tuple[str, tuple[float, float, float, float]]] = []

    def add(self, layer, x0, y0, x1, y1):
        self.items.append((layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))


def _strip_y(d: S.Diff):
    if d.kind == "n":
        return T.NDIFF_Y0, round(T.NDIFF_Y0 + d.w, 3)
    return round(T.PDIFF_Y1 - d.w, 3), T.PDIFF_Y1


def _contact_ys(y0: float, y1: float, enc: float) -> list[float]:
    """Centres of licon cuts stacked along a strip from y0 to y1, centred, at the template's pitch."""
    room = (y1 - y0) - 2 * enc - T.LICON
    if room < -1e-9:
        return []
    n = int(math.floor(room / T.LICON_PITCH + 1e-9)) + 1
    span = T.LICON + (n - 1) * T.LICON_PITCH
    first = y0 + ((y1 - y0) - span) / 2 + T.LICON / 2
    # keep every cut on the 0.005 grid
    first = round(round(first / T.UNIT) * T.UNIT, 3)
    return [round(first + k * T.LICON_PITCH, 3) for k in range(n)]


def shapes_for(st: S.Stick) -> tuple[Shapes, list[tuple], float]:
    """Every box of the cell as (magic layer, um box), the labels, and the width."""
    W = round(st.sites * T.SITE_W, 3)
    sh = Shapes()
    labels = []
    h = T.LICON / 2
    strips = [(d, *_strip_y(d)) for d in st.diffs]

    def strip_at(kind, col):
        d = st.diff(kind, col)
        return next(s_ for s_ in strips if s_[0] is d)

    def gate_x(col):
        """x of the gates of a column (the parser holds them at one offset)."""
        return T.col_x(col) + next((g.dx for g in st.gates if g.col == col), 0.0)

    def yval(y, strap=None):
        if y == "vgnd":
            return T.VGND_Y
        if y == "vpwr":
            return T.VPWR_Y
        if y in ("n", "p"):
            d = st.strap_strip(strap, y)
            _, a, b = next(s_ for s_ in strips if s_[0] is d)
            return round((a + b) / 2, 3)
        return T.track_y(y)

    # wells
    sh.add("nwell", -T.NWELL_EXT, T.NWELL_Y0, W + T.NWELL_EXT, T.ROW_H + T.NWELL_EXT)
    has_devices = bool(st.gates)
    # rails: li1 and met1 straps on both edges, mcon every site
    for y in (T.VGND_Y, T.VPWR_Y):
        sh.add("locali", 0, y - T.RAIL_LI_HALF, W, y + T.RAIL_LI_HALF)
        sh.add("metal1", 0, y - T.RAIL_M1_HALF, W, y + T.RAIL_M1_HALF)
    # diffusion strips (painted before gates so that the gate paint wins)
    for d, y0, y1 in strips:
        x0 = T.col_x(d.c0) + d.dx0 - h - T.DIFF_ENC_LICON
        x1 = T.col_x(d.c1) + d.dx1 + h + T.DIFF_ENC_LICON
        sh.add("ndiff" if d.kind == "n" else "pdiff", x0, y0, x1, y1)
    # poly contacts and their straps to gate columns. On a column with one gate over n and another over p, a
    # poly contact joins the gate on its side of the n-well edge (below it: the n gate; above: the p gate).
    pc_span = {}
    for p in st.pcs:
        cx, cy = T.pc_x(p.col, W) + p.dx, T.track_y(p.track)
        ex, ey = T.PC_POLY_ENC
        sh.add("poly", cx - h - ex, cy - h - ey, cx + h + ex, cy + h + ey)
        side = "n" if cy < T.NWELL_Y0 else "p"
        own = p.to is not None and abs(cx - gate_x(p.to)) < 1e-9     # on its own gate column
        if p.to is not None and not own:
            gx = gate_x(p.to)
            gate_l = max((g.l for g in st.gates if g.col == p.to), default=T.L_MIN)
            gl, gr = T.gate_halves(gate_l)
            # a pad closer to its gate than poly.2 gets a strap as tall as the pad, so that no notch narrower
            # than poly.2 is left between pad, strap and gate
            gap = abs(cx - gx) - h - ex - (gr if cx > gx else gl)
            se = T.PC_STRAP_ENC if gap >= T.POLY_SPACE - 1e-9 else ey
            sh.add("poly", min(cx, gx), cy - h - se, max(cx, gx), cy + h + se)
            pc_span.setdefault((p.to, side), []).append((cy - h - se, cy + h + se))
        elif own:
            pc_span.setdefault((p.to, side), []).append((cy - h - ey, cy + h + ey))
        if p.pad == "column" or (own and p.pad != "track"):
            # on its own gate column: the li1 pad runs along the column (li.5 takes 0.08 on either pair of
            # opposite sides), leaving the columns either side free for li1
            sh.add("locali", cx - h, cy - h - T.LI_ENC_END, cx + h, cy + h + T.LI_ENC_END)
        else:
            sh.add("locali", cx - h - T.LI_ENC_END, cy - h, cx + h + T.LI_ENC_END, cy + h)

    def joined(g):
        """The poly contacts' spans that join gate g (a gate over both strips takes those of either side)."""
        split = sum(1 for o in st.gates if o.col == g.col) > 1
        sides = [g.over] if split else ["n", "p"]
        return [sp for k in sides for sp in pc_span.get((g.col, k), [])]

    # gates: poly column with end caps, and the transistor where it crosses a strip
    for g in st.gates:
        gx = T.col_x(g.col) + g.dx
        ys = []
        for k in g.over:
            _, y0, y1 = strip_at(k, g.col)
            ys += [y0 - T.POLY_ENDCAP, y1 + T.POLY_ENDCAP]
        for a, b in joined(g):
            ys += [a, b]
        gl, gr = T.gate_halves(g.l)
        sh.add("poly", gx - gl, min(ys), gx + gr, max(ys))
    for g in st.gates:
        gx = T.col_x(g.col) + g.dx
        for k in g.over:
            d, y0, y1 = strip_at(k, g.col)
            gl, gr = T.gate_halves(g.l)
            sh.add(DEVICE_LAYER[(k, d.vt)], gx - gl, y0, gx + gr, y1)
    # diffusion contacts with an li1 strap over them
    cuts = []
    for c in st.cts:
        _, y0, y1 = strip_at(c.kind, c.col)
        cx = T.col_x(c.col) + c.dx
        ys = _contact_ys(y0, y1, T.DIFF_ENC_LICON)
        if not ys:
            raise CheckError(f"{st.path}:{c.line}: strip too narrow for a contact")
        for y in ys:
            cuts.append(("ndiffc" if c.kind == "n" else "pdiffc", cx - h, y - h, cx + h, y + h))
        sh.add("locali", cx - h, ys[0] - h - T.LI_ENC_END, cx + h, ys[-1] + h + T.LI_ENC_END)
    # taps: diffusion one site wide centred on the column, contacts, li1 strap to the rail
    for t in st.taps:
        cx = T.col_x(t.col)
        y0, y1 = (T.PTAP_Y0, T.PTAP_Y1) if t.kind == "p" else (T.NTAP_Y0, T.NTAP_Y1)
        sh.add("psubdiff" if t.kind == "p" else "nsubdiff", cx - T.TAP_HALF_W, y0, cx + T.TAP_HALF_W, y1)
        ys = _contact_ys(y0, y1, T.TAP_ENC_LICON)
        for y in ys:
            cuts.append(("psubdiffcont" if t.kind == "p" else "nsubdiffcont", cx - h, y - h, cx + h, y + h))
        rail = T.VGND_Y if t.kind == "p" else T.VPWR_Y
        lo = min(rail, ys[0] - h - T.LI_ENC_END)
        hi = max(rail, ys[-1] + h + T.LI_ENC_END)
        sh.add("locali", cx - h, lo, cx + h, hi)
    # straps
    for s_ in st.straps:
        xa, xb = sorted((T.col_x(s_.c0) + s_.dx0, T.col_x(s_.c1) + s_.dx1))
        ya, yb = sorted((yval(s_.y0, s_), yval(s_.y1, s_)))
        if s_.layer == "li":
            sh.add("locali", xa - h, ya - h, xb + h, yb + h)
        else:
            e = min(T.M1_ENC_MCON)      # a met1 strap is 0.23 wide: an mcon's width and 0.03 either side
            sh.add("metal1", xa - h - e, ya - h - e, xb + h + e, yb + h + e)
    for v in st.vias:
        cx, cy = T.col_x(v.col) + v.dx, T.track_y(v.track)
        mx, my = T.M1_ENC_MCON
        sh.add("locali", cx - h, cy - h, cx + h, cy + h)
        sh.add("metal1", cx - h - mx, cy - h - my, cx + h + mx, cy + h + my)
        cuts.append(("viali", cx - h, cy - h, cx + h, cy + h))
    # rail mcons, one per site
    for k in range(st.sites):
        cx = T.RAIL_MCON_X0 + k * T.SITE_W
        for y in (T.VGND_Y, T.VPWR_Y):
            cuts.append(("viali", cx - h, y - h, cx + h, y + h))
    # poly contact cuts
    for p in st.pcs:
        cx, cy = T.pc_x(p.col, W) + p.dx, T.track_y(p.track)
        cuts.append(("polycont", cx - h, cy - h, cx + h, cy + h))
    for c in cuts:
        sh.add(*c)
    # labels: (name, magic layer, box, port class, port use)
    for p in st.pins:
        cx, cy = T.col_x(p.col), T.track_y(p.track)
        layer = "locali" if p.layer == "li" else "metal1"
        labels.append((p.name, layer, (cx - h, cy - h, cx + h, cy + h), p.direction, "signal"))
    labels.append(("VGND", "metal1", (0, -T.RAIL_M1_HALF, W, T.RAIL_M1_HALF), "bidirectional", "ground"))
    labels.append(("VPWR", "metal1", (0, T.ROW_H - T.RAIL_M1_HALF, W, T.ROW_H + T.RAIL_M1_HALF),
                   "bidirectional", "power"))
    if has_devices or not st.taps:
        labels.append(("VNB", "pwell", (0.155, 0.155 + 0.0, 0.325, 0.325), "bidirectional", "ground"))
        labels.append(("VPB", "nwell", (0.155, T.ROW_H - 0.325, 0.325, T.ROW_H - 0.155), "bidirectional",
                       "power"))
        sh.items.insert(1, ("pwell", (0, 0, W, T.NWELL_Y0)))
    return sh, labels, W


def mask_hints(st: S.Stick, sh: Shapes, W: float) -> dict[str, list[tuple[float, float, float, float]]]:
    """Implant and npc shapes Magic adds to what it writes itself (MASKHINTS_<layer>, um boxes): the template's
    implant bands across the whole width (logic cells: IMPLANT_BANDS_LOGIC; a cell with taps and no gates:
    IMPLANT_BANDS_TAP; a fill cell: none), and each poly contact's npc drawn out to a side edge it comes
    closer to than NPC_SPACE, over at least NPC_EDGE_Y there (docs/template.md, "Edges")."""
    out: dict[str, list] = {}
    bands = T.IMPLANT_BANDS_LOGIC if st.gates else T.IMPLANT_BANDS_TAP if st.taps else {}
    for layer, ys in bands.items():
        out[layer] = [(0.0, y0, W, y1) for y0, y1 in ys]
    h = T.LICON / 2 + T.NPC_ENC_LICON
    for p in st.pcs:
        cx, cy = T.pc_x(p.col, W) + p.dx, T.track_y(p.track)
        x0, x1 = round(cx - h, 3), round(cx + h, 3)
        if x0 < T.NPC_SPACE - 1e-9:
            x0 = 0.0
        if W - x1 < T.NPC_SPACE - 1e-9:
            x1 = W
        if (x0, x1) != (round(cx - h, 3), round(cx + h, 3)):
            y0, y1 = min(round(cy - h, 3), T.NPC_EDGE_Y[0]), max(round(cy + h, 3), T.NPC_EDGE_Y[1])
            out.setdefault("NPC", []).append((x0, y0, x1, y1))
    return out


def port_order(st: S.Stick, labels) -> list[str]:
    """Kit order: inputs as listed, then VGND VNB VPB VPWR, then outputs and inouts as listed."""
    names = [l[0] for l in labels]
    ins = [p.name for p in st.pins if p.direction == "input"]
    outs = [p.name for p in st.pins if p.direction != "input"]
    return ins + [n for n in T.POWER_PINS if n in names] + outs


def lef_class(st: S.Stick) -> str:
    if st.gates:
        return "CORE"
    return "CORE WELLTAP" if st.taps else "CORE SPACER"


def magic_commands(st: S.Stick) -> list[str]:
    """The box/paint/label/property commands that draw the cell (the body of gen_layout.tcl)."""
    sh, labels, W = shapes_for(st)
    out = []
    for layer, (x0, y0, x1, y1) in sh.items:
        out.append(f"box values {iu(x0)} {iu(y0)} {iu(x1)} {iu(y1)}")
        out.append(f"paint {layer}")
    order = port_order(st, labels)
    for name, layer, (x0, y0, x1, y1), pclass, use in labels:
        out.append(f"box values {iu(x0)} {iu(y0)} {iu(x1)} {iu(y1)}")
        out.append(f"label {name} c {layer}")
        out.append("select area label")
        out.append(f"port make {order.index(name) + 1}")
        out.append(f"port class {pclass}")
        out.append(f"port use {use}")
        if layer == "metal1" and use in ("power", "ground"):
            out.append("port shape abutment")
        out.append("select clear")
    out.append(f"property FIXED_BBOX \"0 0 {iu(W)} {iu(T.ROW_H)}\"")
    for layer, boxes in mask_hints(st, sh, W).items():
        # the values as separate words: one quoted word was stored empty by Magic 8.3.629 (measured)
        out.append(f"property MASKHINTS_{layer} " + " ".join(str(iu(v)) for b in boxes for v in b))
    out.append(f"property LEFclass \"{lef_class(st)}\"")
    out.append(f"property LEFsite {T.SITE_NAME}")
    out.append("property LEFsymmetry \"X Y\"")
    return out


def magic_script(st: S.Stick) -> str:
    """gen_layout.tcl filled with the cell's commands."""
    return runner.script("gen_layout.tcl", COMMANDS="\n".join("    " + c for c in magic_commands(st)))


def gds_script() -> str:
    return runner.script("gen_gds.tcl")


def _normalise_mag(path: Path):
    """A fixed timestamp so that a regenerated .mag compares equal to the committed one."""
    txt = path.read_text()
    txt = re.sub(r"^timestamp \d+$", "timestamp 0", txt, count=1, flags=re.M)
    if re.search(r"GDS_(FILE|START|END)", txt):
        raise CheckError(f"{path}: generated .mag carries GDS_FILE/GDS_START/GDS_END")
    path.write_text(txt)


def add_areaid(gds: Path, cell: str, width: float):
    """Every cell carries areaid.standardc (81/4) over its whole box; Magic writes it only for cells with
    standard-cell transistors, so it is added here where it is missing."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise CheckError(f"{gds}: no cell {cell}")
    li = ly.layer(81, 4)
    box = db.Box(0, 0, int(round(width / ly.dbu)), int(round(T.ROW_H / ly.dbu)))
    reg = db.Region(top.begin_shapes_rec(li))
    if not (db.Region(box) - reg).is_empty():
        top.shapes(li).insert(box)
    ly.write(str(gds))


def build_layout(cell: str, stick_path: Path | None = None, out: Path | None = None,
                 netlist: Path | None = None, check_netlist: bool = True) -> LayoutViews:
    """Generate cell's .mag and GDS into `out` (default build/cells/<cell>/). With check_netlist, the stick file
    is first compared with the lab's netlist (read only); the grader runs that comparison as its own check."""
    stick_path = Path(stick_path or LABS / cell / f"{cell}.stick")
    st = S.parse(stick_path)
    if st.name != cell:
        raise CheckError(f"{stick_path}: stick file names cell {st.name}, expected {cell}")
    if check_netlist:
        netlist = netlist or LABS / cell / f"{cell}.cdl"
        from amstick.layout.netcheck import check_against_netlist
        problems = check_against_netlist(st, netlist)      # a missing netlist raises CheckError
        if problems:
            raise CheckError(f"{stick_path}: does not match netlist {netlist}: " + "; ".join(problems))
    out = Path(out or BUILD / "cells" / cell).resolve()
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    (out / "gen.tcl").write_text(magic_script(st))
    magic.run(out / "gen.tcl", out, out / "gen.log", env={"AMSTICK_CELL": cell}, errors=GEN_ERRORS,
              what=f"Magic drawing {cell}")
    mag = out / f"{cell}.mag"
    if not mag.exists():
        raise CheckError(f"Magic did not write {mag}; see {out / 'gen.log'}")
    _normalise_mag(mag)
    (out / "gds.tcl").write_text(gds_script())
    r = magic.run(out / "gds.tcl", out, out / "gds.log", env={"AMSTICK_CELL": cell}, errors=GDS_ERRORS,
                  what=f"Magic GDS of {cell}")
    gds = out / f"{cell}.gds"
    if f"Generating output for cell {cell}" not in r.output or not gds.exists():
        raise CheckError(f"Magic did not generate {gds} from the edited layout; see {out / 'gds.log'}")
    add_areaid(gds, cell, st.sites * T.SITE_W)
    return LayoutViews(cell, out, mag, gds)


def array_gds(rows: list[list[str]], gds: dict[str, Path], name: str, out: Path) -> Path:
    """Place cells by abutment in KLayout from their GDS files (so each keeps its areaid.standardc): row 0 at
    the bottom, every odd row mirrored about x so that abutting rows share a rail, as in a placed block."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    idx = {}
    read: dict[Path, object] = {}           # each GDS file read once (many cells may come from one library)
    for c in sorted({c for r in rows for c in r}):
        path = Path(require_file(gds[c], f"GDS of {c}")).resolve()
        if path not in read:
            read[path] = db.Layout()
            read[path].read(str(path))
        src = read[path]
        if src.cell(c) is None:
            raise CheckError(f"{gds[c]}: no cell {c}")
        new = ly.create_cell(c)
        new.copy_tree(src.cell(c))
        idx[c] = new
    h = int(round(T.ROW_H / ly.dbu))
    for i, row in enumerate(rows):
        x = 0
        for c in row:
            bb = _cell_width(idx[c], ly)
            t = db.Trans(db.Trans.R0, x, i * h) if i % 2 == 0 else db.Trans(db.Trans.M0, x, (i + 1) * h)
            top.insert(db.CellInstArray(idx[c].cell_index(), t))
            x += bb
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def _cell_width(cell, ly) -> int:
    """Width of a cell from its areaid.standardc box (the cell box; n-well overhangs past it)."""
    import klayout.db as db
    r = db.Region(cell.begin_shapes_rec(ly.layer(81, 4))).merged()
    if r.is_empty():
        raise CheckError(f"cell {cell.name} has no areaid.standardc box to take its width from")
    return r.bbox().width()
