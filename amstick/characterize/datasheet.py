"""One-page datasheet per cell, beside the nearest sky130_fd_sc_hd cell.

Our figures are read from the committed Liberty files (characterized from the C-only extraction of the layout).
The kit cell's figures come from its own SPICE netlist (the kit's sky130_fd_sc_hd.spice, no layout parasitics)
run through the same characterization bench (amstick.characterize.charz, same models, corners, thresholds, table
points), not from the kit's Liberty, whose leakage matches no definition (toolchain notes) and whose delays come from other
model files. The kit cell's figures are also written as a Liberty file in the run folder, so that the
independent benches of amstick.verify.resim can judge them (tests/test_datasheet.py).

Reads the committed Liberty files (amstick.formats.liberty's reader), the kit's SPICE and LEF (amstick.kit) and
the cell's definition (amstick.cells); writes labs/<cell>/<cell>_datasheet.md (or the path given) and, in the
run folder, the kit cell's subckt, decks, logs and bench Liberty files.
"""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

from amstick.characterize import charz
from amstick.characterize.spec import get_spec
from amstick.formats import liberty
from amstick.layout import template as T
from amstick import cells, corners, kit
from amstick.util import BUILD, LABS, CheckError, require_file

HD_SPICE = kit.HD_SPICE
HD_LEF = kit.HD_LEF
# the table point every datasheet quotes (index into amstick.corners.SLEWS / LOADS)
POINT = (1, 1)
CORNERS = tuple(corners.CORNERS)


def nearest_hd(cell: str) -> str:
    """The sky130_fd_sc_hd cell a datasheet compares with, from the cell's definition file."""
    return cells.get(cell).nearest_hd


def kit_subckt(kit_cell: str, out: Path) -> Path:
    """The kit cell's .subckt, cut from the kit's SPICE file into the run folder (the bench reads one cell)."""
    text = require_file(HD_SPICE, "kit SPICE netlist").read_text()
    m = re.search(rf"^\.subckt {re.escape(kit_cell)} .*?^\.ends\s*$", text, re.M | re.S | re.I)
    if not m:
        raise CheckError(f"{HD_SPICE}: no subckt {kit_cell}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {kit_cell}, cut from {HD_SPICE}\n{m.group(0)}\n")
    return out


def kit_area(kit_cell: str) -> tuple[float, float]:
    text = require_file(HD_LEF, "kit LEF").read_text()
    m = re.search(rf"^MACRO {re.escape(kit_cell)}\s*$.*?^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M | re.S)
    if not m:
        raise CheckError(f"{HD_LEF}: no SIZE for {kit_cell}")
    return float(m.group(1)), float(m.group(2))


def characterize_kit(cell: str, workdir: Path) -> dict:
    """The nearest kit cell through our bench at each corner: {corner: (CellData, Liberty path)}."""
    kit = nearest_hd(cell)
    spec = dataclasses.replace(get_spec(cell), name=kit)
    net = kit_subckt(kit, workdir / f"{kit}.spice")
    out = {}
    for corner in CORNERS:
        cd = charz.characterize(kit, net, corner, workdir / "charz" / corner, spec=spec)
        cor = corners.get(corner)
        lib = liberty.write_liberty(f"kit_bench__{corner}", cor, [cd], workdir / f"{kit}_{corner}.lib")
        out[corner] = (cd, lib)
    return out


def _table(cell_group, pin: str, group: str, name: str) -> list[list[float]]:
    g = cell_group.one("pin", pin)
    for sub in g.groups:
        if sub.type == group:
            for t in sub.groups:
                if t.type == name:
                    return liberty.table_values(t)[2]
    raise CheckError(f"no {group}/{name} on pin {pin}")


def figures_from_liberty(lib: Path, cell: str) -> dict[str, float]:
    """The datasheet's figures of one cell at one corner, in ps, fF, fJ and pW."""
    g = liberty.parse_liberty(lib)
    c = g.one("cell", cell)
    i, j = POINT
    a = c.one("pin", "A")
    f = {"cap_rise_fF": float(a.attr("rise_capacitance")) * 1e3,
         "cap_fall_fF": float(a.attr("fall_capacitance")) * 1e3}
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        f[f"{name}_ps"] = _table(c, "Y", "timing", name)[i][j] * 1e3
    for name in ("rise_power", "fall_power"):
        f[f"{name}_fJ"] = _table(c, "Y", "internal_power", name)[i][j] * 1e3
    for lp in c.groups:
        if lp.type == "leakage_power":
            f[f"leak[{lp.attr('when').strip(chr(34))}]_pW"] = float(lp.attr("value")) * 1e3
    return f


ROWS = [("cap_rise_fF", "input capacitance A, rise", "fF"), ("cap_fall_fF", "input capacitance A, fall", "fF"),
        ("cell_rise_ps", "delay A to Y, Y rising", "ps"), ("cell_fall_ps", "delay A to Y, Y falling", "ps"),
        ("rise_transition_ps", "transition of Y, rising", "ps"), ("fall_transition_ps", "transition of Y, falling", "ps"),
        ("rise_power_fJ", "internal energy, Y rising", "fJ"), ("fall_power_fJ", "internal energy, Y falling", "fJ")]


def render(cell: str, ours: dict, kit: dict, areas: tuple[float, float]) -> str:
    kit_cell = nearest_hd(cell)
    spec = get_spec(cell)
    slew, load = corners.SLEWS[POINT[0]], corners.LOADS[POINT[1]]
    L = [f"# {cell} datasheet", "",
         f"Function {', '.join(f'{p} = {fn}' for p, fn in spec.functions)}. Nearest kit cell: {kit_cell}.", "",
         f"| | {cell} | {kit_cell} | ratio |", "|---|---|---|---|",
         f"| area (um2) | {areas[0]:.4g} | {areas[1]:.4g} | {areas[0] / areas[1]:.2f} |", ""]
    for corner in CORNERS:
        o, k = ours[corner], kit[corner]
        cor = corners.get(corner)
        L += [f"## {corner}, {cor.vdd:g} V, {cor.temp:g} C; input transition {slew:g} ns, load {load * 1e3:g} fF", "",
              f"| figure | {cell} | {kit_cell} | ratio |", "|---|---|---|---|"]
        for key, title, unit in ROWS:
            L.append(f"| {title} ({unit}) | {o[key]:.4g} | {k[key]:.4g} | {o[key] / k[key]:.2f} |")
        for key in sorted(x for x in o if x.startswith("leak[")):
            when = key[5:key.index("]")]
            L.append(f"| leakage, input state {when} (pW) | {o[key]:.4g} | {k[key]:.4g} | {o[key] / k[key]:.2f} |")
        L.append("")
    libs = " and ".join(f"lib/{corners.get(c).library_name}.lib" for c in CORNERS)
    L += ["## Sources", "",
          f"- {cell}: {libs}, characterized by amstick.characterize "
          f"from the C-only Magic extraction of the layout built from labs/{cell}/{cell}.stick. Area: "
          f"{get_spec(cell).sites} sites of {T.SITE_W} x {T.ROW_H} um.",
          f"- {kit_cell}: its .subckt in the kit's sky130_fd_sc_hd.spice (no layout parasitics) through the same "
          "bench (combined sky130 models, same corners, thresholds and table point); area from the kit's LEF "
          "(SIZE). The kit's own Liberty figures are not used.",
          "- Leakage: sum over every supply, body and input source of V x I, one input state per deck, DC operating "
          "point with gmin 1e-18 and abstol 1e-15; internal energy: energy from VPWR and VPB over the edge minus "
          "0.5 x C_load x V^2 (docs/characterization.md).",
          "- Written by `python -m amstick datasheet CELL` (the main job runs it); tests/test_datasheet.py "
          "regenerates it and judges every figure of both cells against the independent benches of amstick.verify.resim.",
          ""]
    return "\n".join(L)


def build(cell: str, out: Path | None = None, workdir: Path | None = None) -> Path:
    if not cells.get(cell).logic:
        raise CheckError(f"no nearest sky130_fd_sc_hd cell named for {cell}")
    workdir = Path(workdir or BUILD / "datasheet" / cell)
    kit = characterize_kit(cell, workdir)
    ours = {c: figures_from_liberty(liberty.lib_path(c), cell) for c in CORNERS}
    kits = {c: figures_from_liberty(kit[c][1], nearest_hd(cell)) for c in CORNERS}
    for c in CORNERS:
        if set(ours[c]) != set(kits[c]):
            raise CheckError(f"{cell} and {nearest_hd(cell)} have different figures: {set(ours[c]) ^ set(kits[c])}")
    w, h = kit_area(nearest_hd(cell))
    areas = (get_spec(cell).area, round(w * h, 6))
    out = Path(out or LABS / cell / f"{cell}_datasheet.md")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(cell, ours, kits, areas))
    return out


def read_figures(path: Path) -> dict[tuple[str, str], tuple[float, float]]:
    """{(corner, figure title): (ours, kit)} from a datasheet file; an unparsed table row raises CheckError."""
    corner = None
    out = {}
    for no, line in enumerate(require_file(path, "datasheet").read_text().splitlines(), 1):
        m = re.match(rf"^## ({'|'.join(map(re.escape, CORNERS))}),", line)
        if m:
            corner = m.group(1)
            continue
        if corner and line.startswith("| ") and not line.startswith("| figure") :
            cols = [c.strip() for c in line.strip("|").split("|")]
            if len(cols) != 4:
                raise CheckError(f"{path}:{no}: table row with {len(cols)} columns")
            try:
                out[(corner, cols[0])] = (float(cols[1]), float(cols[2]))
            except ValueError:
                raise CheckError(f"{path}:{no}: unparsed figure row: {line}") from None
    if not out:
        raise CheckError(f"{path}: no figure rows")
    return out
