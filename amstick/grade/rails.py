"""The power rails of a graded cell's GDS against the row template.

Reads the cell's GDS (KLayout) and the template's numbers (amstick.layout.template: ROW_H, SITE_W, VGND_Y,
VPWR_Y, RAIL_M1_HALF, RAIL_LI_HALF); writes nothing. For each rail (VGND at the bottom edge, VPWR at the top) and
each of its layers (met1 68/20, li1 67/20) the rail is the band of that layer that runs across the whole cell
width: it must run from the cell's left edge to its right edge, centred on the rail's y, exactly as wide as the
template's rail (a rail one grid step narrower or wider fails), and nothing of that layer may stand past the cell's
left or right edge inside the rail's band. Straps that join a rail (an li1 strap from a contact to VGND) are not
part of the band, because they do not run across the whole cell.
"""
from __future__ import annotations

from pathlib import Path

from amstick.layout import template as T
from amstick.util import CheckError, require_file

# GDS layer/datatype of each rail layer (sky130 drawing layers) and the template's half width
RAIL_LAYERS = {"met1": ((68, 20), "RAIL_M1_HALF"), "li1": ((67, 20), "RAIL_LI_HALF")}
RAILS = {"VGND": "VGND_Y", "VPWR": "VPWR_Y"}


def rail_problems(gds: Path, cell: str, sites: int) -> list[str]:
    """Problems (empty: the rails are the template's) of the rails of `cell` in `gds`, a cell `sites` wide."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(require_file(gds, "GDS of the graded cell")))
    top = ly.cell(cell)
    if top is None:
        raise CheckError(f"{gds}: no cell {cell}")
    dbu = ly.dbu

    def d(um: float) -> int:
        return int(round(um / dbu))

    W = d(sites * T.SITE_W)
    probs = []
    for lname, ((layer, dtype), half_name) in RAIL_LAYERS.items():
        half = getattr(T, half_name)
        region = db.Region(top.begin_shapes_rec(ly.layer(layer, dtype))).merged()
        # points whose horizontal line across the whole cell lies inside the layer: erode by half the width less
        # one database unit, so that only a band from x = 0 to x = W survives (two units wide, at mid-cell)
        inside = region & db.Region(db.Box(0, -d(T.ROW_H), W, 2 * d(T.ROW_H)))
        across = inside.sized(-(W // 2 - 1), 0, 2).merged()
        for rail, y_name in RAILS.items():
            y = d(getattr(T, y_name))
            want = (y - d(half), y + d(half))
            what = f"{rail} {lname} rail"
            tmpl = f"template: {2 * half:g} um wide, centred on y = {getattr(T, y_name)} um"
            band = [p.bbox() for p in across.each() if p.bbox().bottom <= y <= p.bbox().top]
            if not band:
                probs.append(f"{what}: no {lname} runs across the cell at y = {getattr(T, y_name)} um "
                             f"({tmpl})")
                continue
            lo, hi = band[0].bottom, band[0].top
            if (lo, hi) != want:
                probs.append(f"{what}: runs across the cell from y = {lo * dbu:.3f} to {hi * dbu:.3f} um, "
                             f"{(hi - lo) * dbu:.3f} um wide ({tmpl}: {want[0] * dbu:.3f} to {want[1] * dbu:.3f})")
            outside = region & db.Region(db.Box(-d(T.ROW_H), want[0], 0, want[1]))
            outside += region & db.Region(db.Box(W, want[0], W + d(T.ROW_H), want[1]))
            if not outside.is_empty():
                b = outside.bbox()
                probs.append(f"{what}: {lname} past the cell's left or right edge, x {b.left * dbu:.3f} to "
                             f"{b.right * dbu:.3f} um (the cell is 0 to {W * dbu:.3f} um)")
    return probs
