"""One-page datasheet per cell, beside the nearest sky130_fd_sc_hd cell.

Our figures are read from the committed Liberty files (characterized from the C-only extraction of the layout).
The kit cell's figures come from the kit cell's layout, extracted the same way as ours: its cell is read from the
kit's GDS (amstick.kit.HD_GDS) by Magic into the run folder (amstick.signoff.extract.gds_to_mag, the Tcl
gds_to_mag.tcl that the routed block's sign-off reads its GDS with), extracted C-only by
amstick.signoff.extract.extract_pex (the extraction of our cells: same Tcl, `ext2spice cthresh 0`, no wire
resistance), its ports put in the order of the kit's SPICE subckt line by name, and run through the same
characterization bench (amstick.characterize.charz, same models, corners, thresholds, table points). Not from
the kit's Liberty, whose leakage matches no definition (toolchain notes) and
whose delays come from other model files; not from the kit's SPICE netlist, which carries no layout parasitics.
The kit's SPICE subckt gives the port order and the device count only. The kit cell's figures are also written as
a Liberty file in the run folder, so that the independent benches of amstick.verify.resim can judge them
(tests/test_datasheet.py).

The kit cell's netlist fails (CheckError) on: a missing GDS, a cell the GDS lacks, an extraction with no devices,
a device count (per model) other than the kit's SPICE subckt's, a port missing from or extra to the kit's SPICE
subckt line; and by the runner's rule on any Magic run that fails.

A sequential cell has no datasheet yet (its figures would come from its Liberty, not built): build() refuses it
and the main job lists it as a miss.

Reads the committed Liberty files (amstick.formats.liberty's reader), the kit's GDS, SPICE and LEF (amstick.kit)
and the cell's definition (amstick.cells); writes labs/<cell>/<cell>_datasheet.md (or the path given) and, in the
run folder: `gds/` (Magic's script and log, `gds/mag/` the .mag of every cell of the kit's GDS), `pex/` (the
extraction's script, log, .ext and netlist), `<kit cell>_spice.spice` (the kit's SPICE subckt, cut out),
`<kit cell>.spice` (the extracted netlist with the kit's port order, the bench's input), `charz/<corner>/` (decks
and logs) and the bench Liberty files `<kit cell>_<corner>.lib`. Nothing is written beside the kit's files.
"""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

from amstick.characterize import charz
from amstick.characterize.spec import eval_function, get_spec
from amstick.formats import liberty
from amstick.layout import template as T
from amstick import cells, corners, kit
from amstick.signoff import extract
from amstick.util import BUILD, LABS, CheckError, require_file

HD_SPICE = kit.HD_SPICE
HD_GDS = kit.HD_GDS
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


def _cards(netlist: Path, cell: str) -> list[list[str]]:
    """The cards of `.subckt cell` (continuation lines joined), each split into words, the .subckt line first
    and the .ends line left out."""
    lines: list[str] = []
    for line in require_file(netlist, "netlist").read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cards, inside = [], False
    for line in lines:
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == cell:
            inside = True
        if inside:
            if tok[0].lower() == ".ends":
                return cards
            cards.append(tok)
    raise CheckError(f"{netlist}: no .subckt {cell} ... .ends")


def device_models(netlist: Path, cell: str) -> dict[str, int]:
    """{device model: count} of the X and M cards of `.subckt cell` (the model is the card's last word without
    `=`)."""
    out: dict[str, int] = {}
    for tok in _cards(netlist, cell)[1:]:
        if tok[0][0] in "XxMm":
            model = [w for w in tok[1:] if "=" not in w][-1]
            out[model] = out.get(model, 0) + 1
    return dict(sorted(out.items()))


def kit_port_order(extracted: Path, schematic: Path, cell: str, out: Path) -> Path:
    """`extracted` written to `out` with its .subckt line's ports in the order of `schematic`'s .subckt line,
    matched by name (Magic reading a GDS numbers the ports in the order it meets the labels), after checking that
    the extraction has devices and as many of each model as the schematic. CheckError otherwise, and for a port
    missing or extra."""
    want = extract.subckt_ports(schematic, cell)
    got = extract.subckt_ports(extracted, cell)
    ext_dev, kit_dev = device_models(extracted, cell), device_models(schematic, cell)
    if not ext_dev:
        raise CheckError(f"{extracted}: the extraction of {cell} has no devices")
    if ext_dev != kit_dev:
        raise CheckError(f"{extracted}: the extraction of {cell} has {sum(ext_dev.values())} devices {ext_dev}, "
                         f"the kit's SPICE subckt {sum(kit_dev.values())} {kit_dev}")
    if len(set(got)) != len(got):
        raise CheckError(f"{extracted}: a port of {cell} is named twice: {got}")
    missing, extra = [p for p in want if p not in got], [p for p in got if p not in want]
    if missing or extra:
        raise CheckError(f"{extracted}: ports of {cell} {got} against the kit's SPICE subckt {want}: "
                         f"missing {missing}, extra {extra}")
    text = require_file(extracted, "netlist").read_text().splitlines()
    head = next(i for i, l in enumerate(text) if l.split()[:2] and l.split()[0].lower() == ".subckt"
                and l.split()[1:2] == [cell])
    end = head + 1
    while end < len(text) and text[end].startswith("+"):
        end += 1
    text[head:end] = [f".subckt {cell} {' '.join(want)}"]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {cell}: read from the kit's GDS by Magic and extracted C-only (amstick.signoff.extract."
                   f"extract_pex, {extracted.name}); ports in the order of the kit's SPICE subckt\n"
                   + "\n".join(text) + "\n")
    return out


def kit_netlist(kit_cell: str, workdir: Path, gds: Path | None = None) -> Path:
    """The kit cell read from the kit's GDS (or `gds`) by Magic into workdir/gds/mag/, extracted C-only by
    amstick.signoff.extract.extract_pex into workdir/pex/ and written, ports in the kit's SPICE order, to
    workdir/<kit_cell>.spice (kit_port_order's checks)."""
    gds = require_file(Path(gds or HD_GDS), "kit GDS")
    workdir = Path(workdir).resolve()
    schematic = kit_subckt(kit_cell, workdir / f"{kit_cell}_spice.spice")
    out = workdir / f"{kit_cell}.spice"
    out.unlink(missing_ok=True)
    (workdir / "gds").mkdir(parents=True, exist_ok=True)
    mag_dir = extract.gds_to_mag(gds, kit_cell, workdir / "gds" / "mag", workdir / "gds")
    pex = extract.extract_pex(mag_dir, kit_cell, workdir / "pex")
    return kit_port_order(pex, schematic, kit_cell, out)


def characterize_kit(cell: str, workdir: Path) -> dict:
    """The nearest kit cell, extracted from the kit's GDS (kit_netlist), through our bench at each corner:
    {corner: (CellData, Liberty path)}."""
    kit = nearest_hd(cell)
    spec = dataclasses.replace(get_spec(cell), name=kit)
    net = kit_netlist(kit, workdir)
    out = {}
    for corner in CORNERS:
        cd = charz.characterize(kit, net, corner, workdir / "charz" / corner, spec=spec)
        cor = corners.get(corner)
        lib = liberty.write_liberty(f"kit_bench__{corner}", cor, [cd], workdir / f"{kit}_{corner}.lib")
        out[corner] = (cd, lib)
    return out


def _table(group, name: str) -> list[list[float]]:
    for t in group.groups:
        if t.type == name:
            return liberty.table_values(t)[2]
    raise CheckError(f"{group.type}({group.name}) line {group.line}: no {name} table")


def _when_values(when: str) -> dict[str, int]:
    """{pin: value} of a `when` string made of pins, `!pin` and `&` (as the Liberty writer writes them)."""
    out = {}
    for term in when.split("&"):
        term = term.strip()
        m = re.fullmatch(r"(!?)([A-Za-z_][A-Za-z0-9_]*)", term)
        if not m:
            raise CheckError(f"when {when!r}: term {term!r} not understood")
        out[m.group(2)] = 0 if m.group(1) else 1
    return out


def figures_from_liberty(lib: Path, cell: str) -> dict[str, float]:
    """The datasheet's figures of one cell at one corner, {row title with unit: value} in the order of the page:
    input capacitances, then for each output its timing groups (combinational delay and transition; enable
    delay and transition; disable delay), its internal energies and the leakage of every input state (a state
    with the output at high impedance gives both figures, output held at 0 and at 1). ps, fF, fJ and pW."""
    g = liberty.parse_liberty(lib)
    c = g.one("cell", cell)
    i, j = POINT
    f: dict[str, float] = {}
    pins = c.sub("pin")
    for p in pins:
        if p.attr("direction") == "input":
            f[f"input capacitance {p.name}, rise (fF)"] = float(p.attr("rise_capacitance")) * 1e3
            f[f"input capacitance {p.name}, fall (fF)"] = float(p.attr("fall_capacitance")) * 1e3
    for p in pins:
        if p.attr("direction") != "output":
            continue
        o = p.name
        timings = p.sub("timing")
        comb = [t for t in timings if t.attr("timing_type") == "combinational"]
        for t in timings:
            rel, typ = t.attr("related_pin"), t.attr("timing_type")
            if typ == "combinational":
                of = "" if len(comb) == 1 else f" from {rel}"
                f[f"delay {rel} to {o}, {o} rising (ps)"] = _table(t, "cell_rise")[i][j] * 1e3
                f[f"delay {rel} to {o}, {o} falling (ps)"] = _table(t, "cell_fall")[i][j] * 1e3
                f[f"transition of {o}{of}, rising (ps)"] = _table(t, "rise_transition")[i][j] * 1e3
                f[f"transition of {o}{of}, falling (ps)"] = _table(t, "fall_transition")[i][j] * 1e3
            elif typ == "three_state_enable":
                f[f"enable delay {rel} to {o}, {o} from high impedance to 1 (ps)"] = _table(t, "cell_rise")[i][j] * 1e3
                f[f"enable delay {rel} to {o}, {o} from high impedance to 0 (ps)"] = _table(t, "cell_fall")[i][j] * 1e3
                f[f"transition of {o} on enable by {rel}, rising (ps)"] = _table(t, "rise_transition")[i][j] * 1e3
                f[f"transition of {o} on enable by {rel}, falling (ps)"] = _table(t, "fall_transition")[i][j] * 1e3
            elif typ == "three_state_disable":
                f[f"disable delay {rel} to {o}, {o} from 1 to high impedance (ps)"] = _table(t, "cell_fall")[i][j] * 1e3
                f[f"disable delay {rel} to {o}, {o} from 0 to high impedance (ps)"] = _table(t, "cell_rise")[i][j] * 1e3
            else:
                raise CheckError(f"{lib}: {cell} pin {o}: timing_type {typ!r} not on the datasheet")
        powers = p.sub("internal_power")
        for pw in powers:
            rel = pw.attr("related_pin")
            if "when" not in pw.attrs:
                tag = f"internal energy, {o}" if len(powers) == 1 else f"internal energy {rel} to {o}, {o}"
                f[f"{tag} rising (fJ)"] = _table(pw, "rise_power")[i][j] * 1e3
                f[f"{tag} falling (fJ)"] = _table(pw, "fall_power")[i][j] * 1e3
                continue
            when = pw.attr("when")
            if "three_state" not in p.attrs:
                raise CheckError(f"{lib}: {cell} pin {o}: internal_power with when {when!r} on a pin that is "
                                 "not three-state")
            # the enabled output's level in this state names the tables: to 1 on enable is rise_power and
            # 1 to Z on disable fall_power; to 0 on enable is fall_power and 0 to Z rise_power
            level = eval_function(p.attr("function"), _when_values(when))
            en, dis = ("rise_power", "fall_power") if level else ("fall_power", "rise_power")
            tag = f"internal energy {rel} to {o} when {when}"
            f[f"{tag}, enable, {o} from high impedance to {level} (fJ)"] = _table(pw, en)[i][j] * 1e3
            f[f"{tag}, disable, {o} from {level} to high impedance (fJ)"] = _table(pw, dis)[i][j] * 1e3
    for lp in c.sub("leakage_power"):
        when = lp.attr("when")
        if any(a in lp.attrs for a in liberty.LEAK_HELD.values()):
            outs = "/".join(p.name for p in pins if "three_state" in p.attrs)
            for level, a in liberty.LEAK_HELD.items():
                f[f"leakage, input state {when}, {outs} held at {level} (pW)"] = float(lp.attr(a)) * 1e3
        else:
            f[f"leakage, input state {when} (pW)"] = float(lp.attr("value")) * 1e3
    return f


def _ratio(o: float, k: float) -> str:
    return f"{o / k:.2f}" if k != 0 else "-"


def render(cell: str, ours: dict, kit: dict, areas: tuple[float, float]) -> str:
    kit_cell = nearest_hd(cell)
    spec = get_spec(cell)
    slew, load = corners.SLEWS[POINT[0]], corners.LOADS[POINT[1]]
    func = f"Function {', '.join(f'{p} = {fn}' for p, fn in spec.functions)}."
    for p, cond in spec.three_states:
        func += f" {p} is at high impedance when {cond}."
    L = [f"# {cell} datasheet", "",
         f"{func} Nearest kit cell: {kit_cell}.", "",
         f"| | {cell} | {kit_cell} | ratio |", "|---|---|---|---|",
         f"| area (um2) | {areas[0]:.4g} | {areas[1]:.4g} | {areas[0] / areas[1]:.2f} |", ""]
    for corner in CORNERS:
        o, k = ours[corner], kit[corner]
        cor = corners.get(corner)
        L += [f"## {corner}, {cor.vdd:g} V, {cor.temp:g} C; input transition {slew:g} ns, load {load * 1e3:g} fF", "",
              f"| figure | {cell} | {kit_cell} | ratio |", "|---|---|---|---|"]
        for title in o:
            L.append(f"| {title} | {o[title]:.4g} | {k[title]:.4g} | {_ratio(o[title], k[title])} |")
        L.append("")
    libs = " and ".join(f"lib/{corners.get(c).library_name}.lib" for c in CORNERS)
    L += ["## Sources", "",
          f"- {cell}: {libs}, characterized by amstick.characterize "
          f"from the C-only Magic extraction of the layout built from labs/{cell}/{cell}.stick. Area: "
          f"{get_spec(cell).sites} sites of {T.SITE_W} x {T.ROW_H} um.",
          f"- {kit_cell}: its layout, read from the kit's GDS (sky130_fd_sc_hd.gds) by Magic and extracted the same "
          "way as ours (C-only: devices and every coupling and substrate capacitance, no wire resistance), its "
          "ports in the order of its .subckt in the kit's sky130_fd_sc_hd.spice, through the same bench (combined "
          "sky130 models, same corners, thresholds and table point); area from the kit's LEF (SIZE). The kit's SPICE "
          "netlist (no layout parasitics) gives only the port order and the device count the extraction must match; "
          "the kit's own Liberty figures are not used.",
          "- Leakage: sum over every supply, body and input source of V x I, one input state per deck, DC operating "
          "point with gmin 1e-18 and abstol 1e-15; internal energy: energy from VPWR and VPB over the edge minus "
          "0.5 x C_load x V^2 (docs/characterization.md)."]
    if spec.three_states:
        L += ["- Three-state (docs/characterization.md, \"Three-state arcs\"): side inputs from the definition "
              "(A to Z with the output enabled); enable delay from the enable pin's 50 % to the output's 50 %, the "
              "output preset to the other rail and loaded as above; disable delay from the enable pin's 50 % until "
              "the output current falls to 10 % of its value, the output held 10 % of the supply from its level by "
              "an ideal source (no load). Internal energy of the enable pin per state of the other inputs: the "
              "enable edge minus 0.5 x C_load x V^2, the disable edge as drawn. A state with the output at high "
              "impedance is measured with the output held at 0 and at 1 by an ideal source (another cell driving "
              "the net), the source counted in the sum; the Liberty holds the larger."]
    L += ["- Written by `python -m amstick datasheet CELL` (the main job runs it); tests/test_datasheet.py "
          "regenerates it and judges every figure of both cells against the independent benches of "
          "amstick.verify.resim.",
          ""]
    return "\n".join(L)


def build(cell: str, out: Path | None = None, workdir: Path | None = None) -> Path:
    if not cells.get(cell).logic:
        raise CheckError(f"no nearest sky130_fd_sc_hd cell named for {cell}")
    if cells.get(cell).sequential:
        raise CheckError(f"the datasheet of the sequential cell {cell} is not built: its figures come from its "
                         "Liberty, which is not built yet (UNMET.md)")
    workdir = Path(workdir or BUILD / "datasheet" / cell)
    kit = characterize_kit(cell, workdir)
    ours = {c: figures_from_liberty(liberty.lib_path(c), cell) for c in CORNERS}
    kits = {c: figures_from_liberty(kit[c][1], nearest_hd(cell)) for c in CORNERS}
    for c in CORNERS:
        if list(ours[c]) != list(kits[c]):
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
