"""The datasheets of am_inv_1 and am_einvp_1: each regenerated equal to the committed one, its figures equal to
the Liberty files they are read from (ours committed, the kit cell's written in this run), and the kit cell's
Liberty judged by the independent benches of amstick.verify.resim, at tt and ss. Damaged copies of the
datasheet fail. The kit column's netlist is the kit cell read from the kit's GDS and extracted C-only as ours
are, with the kit's port order and devices; a missing GDS, a GDS without the cell, planted layouts with no device
or one device short, and planted netlists with a port missing, extra, renamed or repeated or a device of another
model fail."""
import re
from pathlib import Path

import pytest

from amstick.characterize import datasheet
from amstick.formats import liberty
from amstick.verify import resim
from amstick.util import BUILD, LABS, CheckError

CELL = "am_inv_1"
KIT = datasheet.nearest_hd(CELL)
SHEET = LABS / CELL / f"{CELL}_datasheet.md"
EINVP = "am_einvp_1"
CELLS = (CELL, EINVP)
WORK = BUILD / "test" / "datasheet"


def sheet(cell):
    return LABS / cell / f"{cell}_datasheet.md"


def work(cell):
    return WORK / cell


@pytest.fixture(scope="module")
def regenerated():
    """Each cell's datasheet regenerated into the test build folder (the kit cell through the bench)."""
    return {c: datasheet.build(c, work(c) / "sheet.md", work(c) / "run") for c in CELLS}


def kit_lib(corner, cell=CELL):
    return work(cell) / "run" / f"{datasheet.nearest_hd(cell)}_{corner}.lib"


@pytest.mark.parametrize("cell", CELLS)
def test_committed_datasheet_equals_regenerated(regenerated, cell):
    assert regenerated[cell].read_text() == sheet(cell).read_text()


def figures_agree(path: Path, cell: str = CELL) -> list[str]:
    """Every figure of the sheet against the Liberty it was read from (4 significant digits), and no row more
    or fewer than the Liberty gives."""
    got = datasheet.read_figures(path)
    kit_cell = datasheet.nearest_hd(cell)
    probs = []
    for corner in datasheet.CORNERS:
        ours = datasheet.figures_from_liberty(liberty.lib_path(corner), cell)
        kit = datasheet.figures_from_liberty(kit_lib(corner, cell), kit_cell)
        rows = {t for (c, t) in got if c == corner}
        if rows != set(ours):
            probs.append(f"{corner}: rows {sorted(rows ^ set(ours))} in only one of sheet and Liberty")
        for title in ours:
            if (corner, title) not in got:
                continue
            o, k = got[(corner, title)]
            for name, sheet_v, lib_v in ((cell, o, ours[title]), (kit_cell, k, kit[title])):
                if abs(sheet_v - lib_v) > 6e-4 * abs(lib_v):
                    probs.append(f"{corner} {title} {name}: sheet {sheet_v}, Liberty {lib_v}")
    return probs


@pytest.mark.parametrize("cell", CELLS)
def test_datasheet_figures_are_the_liberty_figures(regenerated, cell):
    assert figures_agree(sheet(cell), cell) == []


@pytest.mark.parametrize("corner", datasheet.CORNERS)
def test_kit_cell_figures_agree_with_independent_benches(regenerated, corner):
    """The kit cell's bench Liberty (the source of its datasheet column) against amstick.verify.resim on the kit netlist:
    timing and internal energy at the datasheet's table point, capacitance and leakage per state."""
    lib = kit_lib(corner)
    net = work(CELL) / "run" / f"{KIT}.spice"
    w = work(CELL) / "resim" / corner
    m = resim.measure_transitions(net, lib, KIT, "A", "Y", corner, w / "arc", [datasheet.POINT])
    for r in (resim.compare_arc(m, lib), resim.compare_internal_power(m, lib),
              resim.resim_capacitance(net, lib, KIT, "A", corner, w / "cap"),
              resim.resim_leakage(net, lib, KIT, corner, w / "leak")):
        assert r.passed, r.report()


@pytest.mark.parametrize("corner", datasheet.CORNERS)
def test_kit_einvp_figures_agree_with_independent_benches(regenerated, corner):
    """sky130_fd_sc_hd__einvp_1's bench Liberty (its datasheet column) against amstick.verify.resim on the kit
    netlist: A to Z with TE = 1 (timing, internal energy), the capacitance of A (TE = 1) and of TE (A = 0), the
    enable and disable arcs of TE with A = 0 (Z to and from 1) and A = 1 (Z to and from 0), and the leakage of
    every state, Z held at 0 and at 1 where TE = 0."""
    from amstick.verify.resim import threestate as rts
    kit = datasheet.nearest_hd(EINVP)
    lib = kit_lib(corner, EINVP)
    net = work(EINVP) / "run" / f"{kit}.spice"
    w = work(EINVP) / "resim" / corner
    m = resim.measure_transitions(net, lib, kit, "A", "Z", corner, w / "arc", [datasheet.POINT],
                                  other_inputs={"TE": 1})
    for r in (resim.compare_arc(m, lib), resim.compare_internal_power(m, lib),
              resim.resim_capacitance(net, lib, kit, "A", corner, w / "cap_a", other_inputs={"TE": 1}),
              resim.resim_capacitance(net, lib, kit, "TE", corner, w / "cap_te", other_inputs={"A": 0}),
              rts.resim_three_state(net, lib, kit, "TE", "Z", corner, w / "ts", [datasheet.POINT],
                                    {1: {"A": 0}, 0: {"A": 1}}, "rise"),
              resim.resim_leakage(net, lib, kit, corner, w / "leak", floating={"Z": "!TE"})):
        assert r.passed, r.report()


@pytest.mark.parametrize("which", [1, 2])
def test_damaged_figure_fails(regenerated, tmp_path, which):
    """One figure of one column doubled in a copy: only that figure is reported."""
    text = SHEET.read_text()
    row = next(l for l in text.splitlines() if l.startswith("| delay A to Y, Y rising"))
    cols = row.split("|")
    cols[1 + which] = f" {float(cols[1 + which]) * 2:.4g} "
    bad = tmp_path / "sheet.md"
    bad.write_text(text.replace(row, "|".join(cols), 1))
    probs = figures_agree(bad)
    assert len(probs) == 1 and "delay A to Y, Y rising" in probs[0] and (CELL if which == 1 else KIT) in probs[0]


@pytest.mark.parametrize("which", [1, 2])
@pytest.mark.parametrize("row", ["| disable delay TE to Z, Z from 1 to high impedance",
                                 "| leakage, input state A&!TE, Z held at 1"])
def test_damaged_einvp_figure_fails(regenerated, tmp_path, which, row):
    """A three-state figure (a disable delay, a leakage with Z held) doubled in one column of a copy of the
    am_einvp_1 sheet, at tt: only that figure is reported."""
    text = sheet(EINVP).read_text()
    line = next(l for l in text.splitlines() if l.startswith(row))
    cols = line.split("|")
    cols[1 + which] = f" {float(cols[1 + which]) * 2:.4g} "
    bad = tmp_path / "sheet.md"
    bad.write_text(text.replace(line, "|".join(cols), 1))
    probs = figures_agree(bad, EINVP)
    assert len(probs) == 1 and row[2:] in probs[0], probs
    assert (EINVP if which == 1 else datasheet.nearest_hd(EINVP)) in probs[0]


def test_einvp_sheet_gives_both_held_leakage_figures():
    """Both TE = 0 figures of each state are on the sheet, and the Liberty's value is the larger of them."""
    got = datasheet.read_figures(sheet(EINVP))
    for corner in datasheet.CORNERS:
        lib = liberty.parse_liberty(liberty.lib_path(corner)).one("cell", EINVP)
        for when in ("!A&!TE", "A&!TE"):
            z0, _ = got[(corner, f"leakage, input state {when}, Z held at 0 (pW)")]
            z1, _ = got[(corner, f"leakage, input state {when}, Z held at 1 (pW)")]
            value = next(float(g.attr("value")) for g in lib.sub("leakage_power") if g.attr("when") == when)
            assert abs(value * 1e3 - max(z0, z1)) <= 6e-4 * value * 1e3


def test_missing_row_fails(regenerated, tmp_path):
    """A row taken out of a copy of the sheet is reported (the sheet holds every figure the Liberty gives)."""
    text = sheet(EINVP).read_text()
    line = next(l for l in text.splitlines() if l.startswith("| enable delay TE to Z"))
    bad = tmp_path / "sheet.md"
    bad.write_text(text.replace(line + "\n", "", 1))
    probs = figures_agree(bad, EINVP)
    assert len(probs) == 1 and "only one of" in probs[0], probs


def test_columns_swapped_fails(regenerated, tmp_path):
    """The two columns of the input capacitance rows swapped in a copy: each figure of both columns is reported.
    (Rows whose two columns are equal within the 0.06 % a swap cannot show: since the kit column is the kit cell's
    extracted layout, am_inv_1's leakage equals inv_1's within that in three of its four figures.)"""
    text = SHEET.read_text()
    lines = []
    for l in text.splitlines():
        if l.startswith("| input capacitance"):
            c = l.split("|")
            c[2], c[3] = c[3], c[2]
            l = "|".join(c)
        lines.append(l)
    bad = tmp_path / "sheet.md"
    bad.write_text("\n".join(lines) + "\n")
    assert len(figures_agree(bad)) == 8       # 2 edges x 2 corners x 2 columns


def test_garbled_sheet_fails(tmp_path):
    bad = tmp_path / "sheet.md"
    bad.write_text(SHEET.read_text().replace("| 99.87 |", "| 99.8x7 |", 1))
    with pytest.raises(CheckError, match="unparsed"):
        datasheet.read_figures(bad)
    with pytest.raises(CheckError):
        datasheet.read_figures(tmp_path / "missing.md")
    (tmp_path / "empty.md").write_text("# nothing\n")
    with pytest.raises(CheckError, match="no figure rows"):
        datasheet.read_figures(tmp_path / "empty.md")


def test_unknown_kit_cell_fails(tmp_path):
    with pytest.raises(CheckError):
        datasheet.kit_subckt("sky130_fd_sc_hd__nokit_1", tmp_path / "x.spice")
    with pytest.raises(CheckError):
        datasheet.build("nokit_inv_1", tmp_path / "x.md", tmp_path / "w")


@pytest.mark.parametrize("delta,fails", [(0.10, True), (-0.10, True), (0.03, False), (-0.03, False)])
def test_figure_tolerance_each_side(regenerated, tmp_path, delta, fails):
    """The sheet is written to 4 significant digits and judged within 0.06 %: the delay 99.87 ps moved by 0.10 ps
    (0.1 %) either way fails, by 0.03 ps (0.03 %) passes."""
    text = SHEET.read_text()
    assert "| delay A to Y, Y rising (ps) | 99.87 |" in text
    bad = tmp_path / "sheet.md"
    bad.write_text(text.replace("| delay A to Y, Y rising (ps) | 99.87 |",
                                f"| delay A to Y, Y rising (ps) | {99.87 + delta:.2f} |", 1))
    assert bool(figures_agree(bad)) == fails


# ------------------------------------------------------------------------------------------------ the kit column's
# netlist: the kit cell read from the kit's GDS and extracted C-only as ours are (amstick.characterize.datasheet.
# kit_netlist). Planted GDS files (a kit cell with its diffusion cut away, a GDS without the cell) are written into the
# test build folder, never into the repository.

PLANT = WORK / "planted"
DIFF = (65, 20)      # diffusion: without it a gate is no device, and the nets stay apart (poly cut
                     # away instead would short each source to its drain and merge VGND, VPWR and Y)


@pytest.fixture(scope="module")
def kit_inv():
    """sky130_fd_sc_hd__inv_1 through kit_netlist alone (Magic reading the kit's GDS, then the C-only extraction)."""
    return datasheet.kit_netlist(KIT, WORK / "kit_netlist" / KIT)


def planted_gds(name: str, keep: str, diff_below_um: float | None = None) -> Path:
    """A GDS holding only the kit cell `keep` from the kit's GDS; with diff_below_um, its diffusion (65/20) cut
    to the part below that height (None: all kept; 0: none left)."""
    import klayout.db as kdb
    from amstick import kit
    ly = kdb.Layout()
    ly.read(str(kit.HD_GDS))
    cell = ly.cell(keep)
    assert cell is not None, f"{keep} not in {kit.HD_GDS}"
    if diff_below_um is not None:
        li = ly.find_layer(*DIFF)
        assert li is not None and not cell.shapes(li).is_empty()
        box = kdb.Region(kdb.Box(-10000, -10000, 10000, int(round(diff_below_um / ly.dbu))))
        kept = kdb.Region(cell.shapes(li)) & box
        cell.shapes(li).clear()
        cell.shapes(li).insert(kept)
    PLANT.mkdir(parents=True, exist_ok=True)
    out = PLANT / f"{name}.gds"
    opt = kdb.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    ly.write(str(out), opt)
    return out


def test_kit_netlist_is_the_extracted_layout(kit_inv):
    """The kit column's netlist: the kit's ports in the kit's SPICE order (Magic numbered them otherwise), the kit's
    devices, and the extracted capacitors (the kit's SPICE netlist has none)."""
    from amstick.signoff.extract import subckt_ports
    run = kit_inv.parent
    schematic = run / f"{KIT}_spice.spice"
    assert subckt_ports(kit_inv, KIT) == subckt_ports(schematic, KIT) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert subckt_ports(run / "pex" / f"{KIT}_pex.spice", KIT) != subckt_ports(schematic, KIT)
    assert datasheet.device_models(kit_inv, KIT) == datasheet.device_models(schematic, KIT) == {
        "sky130_fd_pr__nfet_01v8": 1, "sky130_fd_pr__pfet_01v8_hvt": 1}
    caps = [l for l in kit_inv.read_text().splitlines() if l.startswith("C")]
    assert len(caps) >= 5 and not [l for l in schematic.read_text().splitlines() if l.startswith("C")]
    assert (run / "gds" / "mag" / f"{KIT}.mag").is_file() and (run / "pex" / f"{KIT}.ext").is_file()


def test_kit_netlist_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="kit GDS"):
        datasheet.kit_netlist(KIT, tmp_path / "w", gds=tmp_path / "no_such.gds")


def test_kit_netlist_cell_missing_from_gds_fails():
    """A GDS that holds another kit cell (einvp_1) but not inv_1: Magic finds no such cell and the run fails."""
    gds = planted_gds("einvp_only", "sky130_fd_sc_hd__einvp_1")
    with pytest.raises(CheckError, match=f"no cell {KIT}"):
        datasheet.kit_netlist(KIT, WORK / "planted_runs" / "missing_cell", gds=gds)


def test_kit_netlist_planted_gds_control():
    """The planting itself changes nothing: inv_1 alone in a GDS of its own, nothing cut, gives its two devices
    and the kit's ports."""
    gds = planted_gds("inv_only", KIT)
    net = datasheet.kit_netlist(KIT, WORK / "planted_runs" / "control", gds=gds)
    assert sum(datasheet.device_models(net, KIT).values()) == 2
    assert net.read_text().count(f".subckt {KIT} A VGND VNB VPB VPWR Y\n") == 1


def test_kit_netlist_without_devices_fails():
    """inv_1 with all its diffusion cut away: the labels still make the six ports, the extraction has no device."""
    gds = planted_gds("inv_no_diff", KIT, diff_below_um=0)
    with pytest.raises(CheckError, match="has no devices"):
        datasheet.kit_netlist(KIT, WORK / "planted_runs" / "no_devices", gds=gds)


def test_kit_netlist_device_count_differs_fails():
    """inv_1 with the diffusion above 1.3 um cut away (the PMOS's, in the n-well): one device against the kit's
    SPICE netlist's two."""
    gds = planted_gds("inv_no_pmos", KIT, diff_below_um=1.3)
    with pytest.raises(CheckError, match=r"has 1 devices .* the kit's SPICE subckt 2 "):
        datasheet.kit_netlist(KIT, WORK / "planted_runs" / "one_device", gds=gds)


def _planted_netlist(kit_inv, tmp_path, old: str, new: str) -> Path:
    src = kit_inv.parent / "pex" / f"{KIT}_pex.spice"
    text = src.read_text()
    assert old in text
    bad = tmp_path / "planted_pex.spice"
    bad.write_text(text.replace(old, new, 1))
    return bad


@pytest.mark.parametrize("old,new,match", [
    (f".subckt {KIT} VPB VNB VGND VPWR A Y", f".subckt {KIT} VPB VGND VPWR A Y", r"missing \['VNB'\], extra \[\]"),
    (f".subckt {KIT} VPB VNB VGND VPWR A Y", f".subckt {KIT} VPB VNB VGND VPWR A Y B",
     r"missing \[\], extra \['B'\]"),
    (f".subckt {KIT} VPB VNB VGND VPWR A Y", f".subckt {KIT} VPB VNX VGND VPWR A Y",
     r"missing \['VNB'\], extra \['VNX'\]"),
    (f".subckt {KIT} VPB VNB VGND VPWR A Y", f".subckt {KIT} VPB VNB VGND VPWR A Y Y", "named twice"),
    ("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_01v8", r"has 2 devices .* the kit's SPICE subckt 2 "),
])
def test_kit_port_order_planted_netlist_fails(kit_inv, tmp_path, old, new, match):
    """A copy of the extracted netlist with a port dropped, added, renamed or repeated on its .subckt line, or a
    device of the other model (the count per model differs, the total does not): CheckError."""
    bad = _planted_netlist(kit_inv, tmp_path, old, new)
    with pytest.raises(CheckError, match=match):
        datasheet.kit_port_order(bad, kit_inv.parent / f"{KIT}_spice.spice", KIT, tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


def test_kit_port_order_follows_the_kit_spice_line(kit_inv, tmp_path):
    """Whatever order Magic gives (here the reverse, split over a continuation line), the written .subckt line
    is the kit's; the rest of the netlist is unchanged."""
    src = kit_inv.parent / "pex" / f"{KIT}_pex.spice"
    bad = _planted_netlist(kit_inv, tmp_path, f".subckt {KIT} VPB VNB VGND VPWR A Y",
                           f".subckt {KIT} Y A VPWR\n+ VGND VNB VPB")
    out = datasheet.kit_port_order(bad, kit_inv.parent / f"{KIT}_spice.spice", KIT, tmp_path / "out.spice")
    lines = out.read_text().splitlines()
    assert f".subckt {KIT} A VGND VNB VPB VPWR Y" in lines
    body = [l for l in lines if not l.startswith(("*", ".subckt"))]
    assert body == [l for l in src.read_text().splitlines() if not l.startswith(("*", ".subckt"))]
