"""The am_inv_1 datasheet: regenerated equal to the committed one, its figures equal to the Liberty files they
are read from (ours committed, the kit cell's written in this run), and those Liberty files judged by the
independent benches of amstick.verify.resim, for both cells at tt and ss. Damaged copies of the datasheet fail."""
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
WORK = BUILD / "test" / "datasheet"


@pytest.fixture(scope="module")
def regenerated():
    return datasheet.build(CELL, WORK / "sheet.md", WORK / "run")


def kit_lib(corner):
    return WORK / "run" / f"{KIT}_{corner}.lib"


def test_committed_datasheet_equals_regenerated(regenerated):
    assert regenerated.read_text() == SHEET.read_text()


def figures_agree(sheet: Path) -> list[str]:
    """Every figure of the sheet against the Liberty it was read from (4 significant digits)."""
    got = datasheet.read_figures(sheet)
    probs = []
    for corner in datasheet.CORNERS:
        ours = datasheet.figures_from_liberty(liberty.lib_path(corner), CELL)
        kit = datasheet.figures_from_liberty(kit_lib(corner), KIT)
        titles = {k: t for k, t, _ in datasheet.ROWS}
        for key in ours:
            if key.startswith("leak["):
                title = f"leakage, input state {key[5:key.index(']')]} (pW)"
            else:
                unit = next(u for k, _, u in datasheet.ROWS if k == key)
                title = f"{titles[key]} ({unit})"
            o, k = got[(corner, title)]
            for name, sheet_v, lib_v in ((CELL, o, ours[key]), (KIT, k, kit[key])):
                if abs(sheet_v - lib_v) > 6e-4 * abs(lib_v):
                    probs.append(f"{corner} {title} {name}: sheet {sheet_v}, Liberty {lib_v}")
    return probs


def test_datasheet_figures_are_the_liberty_figures(regenerated):
    assert figures_agree(SHEET) == []


@pytest.mark.parametrize("corner", datasheet.CORNERS)
def test_kit_cell_figures_agree_with_independent_benches(regenerated, corner):
    """The kit cell's bench Liberty (the source of its datasheet column) against amstick.verify.resim on the kit netlist:
    timing and internal energy at the datasheet's table point, capacitance and leakage per state."""
    lib = kit_lib(corner)
    net = WORK / "run" / f"{KIT}.spice"
    w = WORK / "resim" / corner
    m = resim.measure_transitions(net, lib, KIT, "A", "Y", corner, w / "arc", [datasheet.POINT])
    for r in (resim.compare_arc(m, lib), resim.compare_internal_power(m, lib),
              resim.resim_capacitance(net, lib, KIT, "A", corner, w / "cap"),
              resim.resim_leakage(net, lib, KIT, corner, w / "leak")):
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
