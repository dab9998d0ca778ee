"""LVS of the physical-only cells (tap, fill): netgen says "Not checked" for a cell with no devices, so the
extracted netlist is compared with the CDL directly (no device, the same ports in the same order)."""
import pytest

from amstick.signoff import extract
from amstick.signoff import lvs
from amstick.pipeline.main import physical_lvs
from amstick.util import BUILD, LABS, CheckError

CELLS = ("am_tap_1", "am_fill_1")


@pytest.fixture(scope="module")
def spice(cells):
    return {c: extract.extract_lvs(cells[c].dir, c, BUILD / "test" / "lvs" / c) for c in CELLS}


@pytest.mark.parametrize("cell", CELLS)
def test_physical_cells_match_their_cdl(spice, cell):
    assert physical_lvs(spice[cell], LABS / cell / f"{cell}.cdl", cell) == []


@pytest.mark.parametrize("cell", CELLS)
def test_netgen_does_not_decide_an_empty_cell(spice, cell, tmp_path):
    """Why the direct compare exists: netgen's verdict on these cells is not a match."""
    r = lvs.lvs(spice[cell], LABS / cell / f"{cell}.cdl", cell, tmp_path)
    assert not r.ok and any("Not checked" in x or "no elements" in x for x in r.reasons), r.reasons


def test_ports_reordered_fail(spice, tmp_path):
    cdl = tmp_path / "am_tap_1.cdl"
    cdl.write_text((LABS / "am_tap_1" / "am_tap_1.cdl").read_text().replace(
        ".SUBCKT am_tap_1 VGND VPWR", ".SUBCKT am_tap_1 VPWR VGND"))
    assert physical_lvs(spice["am_tap_1"], cdl, "am_tap_1") == ["ports: layout ['VGND', 'VPWR'], CDL ['VPWR', 'VGND']"]


def test_device_in_a_physical_cell_fails(spice, tmp_path):
    lay = tmp_path / "am_fill_1.spice"
    lay.write_text(spice["am_fill_1"].read_text().replace(
        ".ends", "X0 VGND VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends"))
    probs = physical_lvs(lay, LABS / "am_fill_1" / "am_fill_1.cdl", "am_fill_1")
    assert len(probs) == 1 and "devices" in probs[0]


def test_missing_subckt_fails(spice, tmp_path):
    with pytest.raises(CheckError):
        physical_lvs(spice["am_tap_1"], LABS / "am_fill_1" / "am_fill_1.cdl", "am_tap_1")
    with pytest.raises(CheckError):
        physical_lvs(tmp_path / "none.spice", LABS / "am_tap_1" / "am_tap_1.cdl", "am_tap_1")
