"""LVS of the physical-only cells (tap, fill): netgen says "Not checked" for a cell with no devices, so the
extracted netlist is compared with the CDL directly (no device, the same ports in the same order)."""
import pytest

from amstick import cells as registry
from amstick.signoff import extract
from amstick.signoff import lvs
from amstick.pipeline.main import physical_lvs
from amstick.util import BUILD, LABS, CheckError

CELLS = [c.name for c in registry.physical()]     # the physical-only cells of labs/ (amstick.cells)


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


# ---------------------------------------------------------------- edges of the physical cells (docs/template.md)

def _edge_bands(gds, cell, layer, x):
    """y ranges (um) of the merged shapes of `layer` that touch the vertical line at x um in `cell` of `gds`."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    r = db.Region(ly.cell(cell).begin_shapes_rec(ly.layer(*layer))).merged()
    strip = db.Region(db.Box(int(round(x / ly.dbu)) - 1, -10000, int(round(x / ly.dbu)) + 1, 10000))
    return sorted((round(p.bbox().bottom * ly.dbu, 3), round(p.bbox().top * ly.dbu, 3)) for p in (r & strip).each())


def test_tap_cell_edges_are_the_hs_taps(cells):
    """At both side edges am_tap_1 has the hs tap's nsdm and psdm bands, so it meets any neighbour the hs tap
    meets; its tap diffusion keeps EDGE_DIFF from both edges."""
    from amstick import cells as registry, kit
    from amstick.layout import template as T
    from amstick.signoff import drc
    tap = registry.tap().name
    g = cells[tap].gds
    w = registry.tap().sites * T.SITE_W
    for layer in ((93, 44), (94, 20)):
        hs = _edge_bands(kit.HS_GDS, drc.hs_tap(), layer, 0.0)
        assert _edge_bands(g, tap, layer, 0.0) == hs and _edge_bands(g, tap, layer, w) == hs, layer
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(g))
    b = db.Region(ly.cell(tap).begin_shapes_rec(ly.layer(65, 44))).bbox()
    assert (round(b.left * ly.dbu, 3), round(w - b.right * ly.dbu, 3)) == (T.EDGE_DIFF, T.EDGE_DIFF)


def test_fill_cell_draws_no_implant(cells):
    from amstick import cells as registry
    fill = registry.fill().name
    for layer in ((93, 44), (94, 20), (95, 20)):
        assert _edge_bands(cells[fill].gds, fill, layer, 0.0) == [], layer
