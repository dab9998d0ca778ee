"""The datasheets of am_inv_1 and am_einvp_1: each regenerated equal to the committed one, its figures equal to
the Liberty files they are read from (ours committed, the kit cell's written in this run), and the kit cell's
Liberty judged by the independent benches of amstick.verify.resim, at tt and ss. Damaged copies of the
datasheet fail."""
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
    text = SHEET.read_text()
    lines = []
    for l in text.splitlines():
        if l.startswith("| leakage"):
            c = l.split("|")
            c[2], c[3] = c[3], c[2]
            l = "|".join(c)
        lines.append(l)
    bad = tmp_path / "sheet.md"
    bad.write_text("\n".join(lines) + "\n")
    assert len(figures_agree(bad)) == 8       # 2 states x 2 corners x 2 columns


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
