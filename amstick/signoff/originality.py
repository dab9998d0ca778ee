"""Originality: is a cell of ours a copy of a kit standard cell?

Our cell is compared, with KLayout's Python module, against every kit cell of the same placement size
(width x height) in the kit's sky130_fd_sc_hd library and the flow's sky130_fd_sc_hs library, on three
layers: diffusion (diff 65/20 with tap 65/44), poly (66/20) and met1 (68/20). Both cells are flattened and moved so that the
lower-left corners of their boundaries meet; a layer is "equal" when the XOR of the two is empty. Each
kit cell is tried as drawn (R0) and mirrored left to right (MY), since a mirrored copy is still a copy;
the orientation with more equal layers is reported.

A cell equal to a kit cell on all three layers fails check_original. Comparing against zero kit cells
decides nothing, so check_original fails then too (docs/tap-policy.md, section "Originality check").
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from amstick import kit, util

# Diffusion is the kit's diff (65/20) together with tap (65/44), the diffusion of tap cells: with 65/20
# alone a tap cell and a fill cell both have empty diffusion and compare "equal" on it.
LAYERS = {"diff": ((65, 20), (65, 44)), "poly": ((66, 20),), "met1": ((68, 20),)}
# Cell outline: the kit's GDS carries prBoundary 236/0; Magic writes a cell's FIXED_BBOX as 235/4.
BOUNDARY_LAYERS = ((236, 0), (235, 4))
REF_DBU = 0.001   # um; both kit GDS files use 1 nm (the hs file stores it as 0.0009999999999999998)


def kit_libraries() -> list[tuple[str, Path, list[Path]]]:
    """(library name, GDS, LEF files) of the kit libraries we compare against.

    The LEF SIZE is used for kit cells whose GDS has no boundary layer (the hd taps and fills)."""
    return [
        ("sky130_fd_sc_hd", kit.HD_GDS, [kit.HD_LEF, kit.HD_EF_LEF]),
        ("sky130_fd_sc_hs", kit.HS_GDS, [kit.HS_LEF]),
    ]


class Match(NamedTuple):
    kit_lib: str
    kit_cell: str
    equal_layers: tuple[str, ...]     # layer names (diff, poly, met1) with an empty XOR
    orientation: str                  # "R0" or "MY" (the one with more equal layers)


@dataclass
class Comparisons:
    """Every kit cell of our cell's size that was compared, and what was not comparable."""
    cell: str
    size_um: tuple[float, float]
    matches: list[Match] = field(default_factory=list)
    kit_cells_total: dict[str, int] = field(default_factory=dict)    # per library, all cells read
    unknown_size: list[tuple[str, str]] = field(default_factory=list)  # kit cells with no size found

    @property
    def compared(self) -> int:
        return len(self.matches)

    def copies(self) -> list[Match]:
        return [m for m in self.matches if len(m.equal_layers) == len(LAYERS)]

    def __iter__(self):
        return iter(self.matches)

    def __len__(self):
        return len(self.matches)

    def summary(self) -> str:
        per = {}
        for m in self.matches:
            per[m.kit_lib] = per.get(m.kit_lib, 0) + 1
        return (f"{self.cell} ({self.size_um[0]:.3f} x {self.size_um[1]:.3f} um): compared with "
                f"{self.compared} kit cells of that size {per or ''}; "
                f"equal on all layers: {[(m.kit_lib, m.kit_cell, m.orientation) for m in self.copies()]}; "
                f"kit cells with no size found: {len(self.unknown_size)}")


def _db():
    try:
        import klayout.db as db
    except ImportError as e:
        raise util.CheckError("the klayout Python module is not importable") from e
    return db


def _read(path: Path):
    db = _db()
    util.require_file(path, "GDS")
    ly = db.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        raise util.CheckError(f"unreadable GDS {path}: {e}") from e
    if abs(ly.dbu / REF_DBU - 1) > 1e-6:
        raise util.CheckError(f"{path}: database unit {ly.dbu} um, expected {REF_DBU}")
    return ly


def _lef_sizes(lef: Path) -> dict[str, tuple[int, int]]:
    """MACRO name -> SIZE in database units (nm) from a LEF file."""
    sizes: dict[str, tuple[int, int]] = {}
    macro = None
    for line in util.require_file(lef, "kit LEF").read_text().splitlines():
        t = line.split()
        if len(t) >= 2 and t[0] == "MACRO":
            macro = t[1]
        elif macro and len(t) >= 4 and t[0] == "SIZE" and t[2] == "BY":
            sizes[macro] = (round(float(t[1]) / REF_DBU), round(float(t[3].rstrip(";")) / REF_DBU))
    return sizes


def _boundary(ly, cell):
    """Bounding box of the cell's boundary layer (236/0 or 235/4), or None."""
    for ln, dt in BOUNDARY_LAYERS:
        li = ly.find_layer(ln, dt)
        if li is not None:
            bb = cell.bbox_per_layer(li)
            if not bb.empty():
                return bb
    return None


def _regions(ly, cell, origin, mirror_width=None):
    db = _db()
    out = {}
    t = db.Trans(-origin.x, -origin.y)
    if mirror_width is not None:
        # mirror about the vertical axis x = 0, then shift right by the width: x -> w - x
        t = db.Trans(db.Trans.M90, mirror_width, 0) * t
    for name, layers in LAYERS.items():
        r = db.Region()
        for ln, dt in layers:
            li = ly.find_layer(ln, dt)
            if li is not None:
                r += db.Region(cell.begin_shapes_rec(li))
        out[name] = r.merged().transformed(t)
    return out


def _equal_layers(a: dict, b: dict) -> tuple[str, ...]:
    return tuple(n for n in LAYERS if (a[n] ^ b[n]).is_empty())


def originality(gds: Path, cell: str, libraries: list[tuple[str, Path, list[Path]]] | None = None) -> Comparisons:
    """Compare `cell` in `gds` with every kit cell of the same width x height, layer by layer."""
    db = _db()
    ly = _read(Path(gds))
    c = ly.cell(cell)
    if c is None:
        raise util.CheckError(f"cell {cell} not in {gds}")
    bb = _boundary(ly, c)
    if bb is None:
        raise util.CheckError(f"{cell} in {gds} has no boundary (236/0 or 235/4): size unknown")
    ours = _regions(ly, c, bb.p1)
    if all(r.is_empty() for r in ours.values()):
        raise util.CheckError(f"{cell} in {gds} has no diffusion, poly or met1 at all")
    size = (bb.width(), bb.height())
    res = Comparisons(cell=cell, size_um=(size[0] * REF_DBU, size[1] * REF_DBU))
    for lib, kgds, klefs in libraries if libraries is not None else kit_libraries():
        kly = _read(kgds)
        lef: dict[str, tuple[int, int]] = {}
        for klef in klefs:
            lef.update(_lef_sizes(klef))
        n = 0
        for kc in kly.each_cell():
            n += 1
            kb = _boundary(kly, kc)
            if kb is not None:
                ksize, korigin = (kb.width(), kb.height()), kb.p1
            elif kc.name in lef:
                ksize, korigin = lef[kc.name], db.Point(0, 0)   # the kit LEFs have ORIGIN 0 0
            else:
                res.unknown_size.append((lib, kc.name))
                continue
            if ksize != size:
                continue
            theirs = _regions(kly, kc, korigin)
            eq0 = _equal_layers(ours, theirs)
            mirrored = _regions(kly, kc, korigin, mirror_width=ksize[0])
            eq1 = _equal_layers(ours, mirrored)
            if len(eq1) > len(eq0):
                res.matches.append(Match(lib, kc.name, eq1, "MY"))
            else:
                res.matches.append(Match(lib, kc.name, eq0, "R0"))
        res.kit_cells_total[lib] = n
        if n == 0:
            raise util.CheckError(f"kit library {lib} ({kgds}) has no cells")
    return res


def check_original(gds: Path, cell: str, libraries: list[tuple[str, Path, list[Path]]] | None = None) -> Comparisons:
    """Fail (CheckError) if `cell` equals a kit cell on diff, poly and met1, or if nothing was compared."""
    res = originality(gds, cell, libraries)
    if res.compared == 0:
        raise util.CheckError(f"originality of {cell}: no kit cell of size {res.size_um[0]:.3f} x "
                              f"{res.size_um[1]:.3f} um to compare with; nothing was decided. {res.summary()}")
    copies = res.copies()
    if copies:
        raise util.CheckError(f"{cell} is equal on {', '.join(LAYERS)} to "
                              f"{[(m.kit_lib, m.kit_cell, m.orientation) for m in copies]}. {res.summary()}")
    return res
