"""Originality: our cells against kit cells of the same size, on diffusion, poly and met1.

Copies of kit cells are made in temporary folders by the tests and never kept.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from amstick import cells as registry
from amstick import kit
from amstick.pipeline.main import ORIGINALITY_LISTED
from amstick.layout import gen
from amstick.signoff import originality as O
from amstick import util

HS_GDS = kit.HS_GDS
HS_INV = "sky130_fd_sc_hs__inv_1"            # 1.44 x 3.33 um, the size of our 3-site inverter


def kit_copy(tmp_path: Path, new_name: str, damage=None, mirror=False, src_cell: str = HS_INV) -> Path:
    """A flattened copy of a kit hs cell under a new name in a temporary GDS, optionally damaged."""
    src = db.Layout()
    src.read(str(HS_GDS))
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(new_name)
    c.copy_tree(src.cell(src_cell))
    c.flatten(True)
    if mirror:
        w = c.bbox_per_layer(ly.layer(236, 0)).width()
        c.transform(db.Trans(db.Trans.M90, w, 0))
    if damage:
        damage(ly, c)
    out = tmp_path / f"{new_name}.gds"
    ly.write(str(out))
    return out


def add_square(layer):
    """Damage: one extra 0.2 x 0.2 um square of `layer` (layer, datatype) inside the cell."""
    def f(ly, c):
        c.shapes(ly.layer(*layer)).insert(db.Box(620, 1500, 820, 1700))
    return f


@pytest.fixture(scope="module")
def hs_copy(tmp_path_factory):
    return kit_copy(tmp_path_factory.mktemp("copy"), "am_copy_1")


def test_renamed_kit_copy_is_caught(hs_copy):
    res = O.originality(hs_copy, "am_copy_1")
    assert [(m.kit_lib, m.kit_cell, m.orientation) for m in res.copies()] == [("sky130_fd_sc_hs", HS_INV, "R0")]
    with pytest.raises(util.CheckError, match=HS_INV):
        O.check_original(hs_copy, "am_copy_1")


def test_count_of_compared_cells_is_reported(hs_copy):
    res = O.originality(hs_copy, "am_copy_1")
    assert res.size_um == pytest.approx((1.44, 3.33))
    # every kit cell of 1.44 x 3.33 um: six in hs (inv_1, inv_2, clkinv_1, nand2_1, nor2_1, conb_1), none in hd
    assert res.compared == 6 and len(res) == 6
    assert {m.kit_lib for m in res} == {"sky130_fd_sc_hs"}
    assert res.kit_cells_total["sky130_fd_sc_hd"] > 400 and res.kit_cells_total["sky130_fd_sc_hs"] > 300
    assert "compared with 6 kit cells" in res.summary()


def test_mirrored_copy_is_caught(tmp_path):
    g = kit_copy(tmp_path, "am_mirror_1", mirror=True)
    res = O.originality(g, "am_mirror_1")
    assert [(m.kit_cell, m.orientation) for m in res.copies()] == [(HS_INV, "MY")]


@pytest.mark.parametrize("layer,gds_layer", [("diff", (65, 20)), ("poly", (66, 20)), ("met1", (68, 20))])
def test_single_layer_difference_is_not_equal(tmp_path, layer, gds_layer):
    """A copy changed on one layer only: that layer differs, the other two are still equal, no copy flagged."""
    g = kit_copy(tmp_path, "am_diff_1", damage=add_square(gds_layer))
    res = O.check_original(g, "am_diff_1")
    m = next(m for m in res if m.kit_cell == HS_INV)
    assert m.equal_layers == tuple(n for n in O.LAYERS if n != layer)
    assert res.copies() == []


def test_renamed_kit_tap_copy_is_caught_and_tap_diffusion_counts(tmp_path):
    """A tap cell's diffusion is on tap (65/44): a copy is caught, a change there alone is a difference."""
    g = kit_copy(tmp_path, "am_tapcopy_1", src_cell="sky130_fd_sc_hs__tap_1")
    res = O.originality(g, "am_tapcopy_1")
    assert "sky130_fd_sc_hs__tap_1" in [m.kit_cell for m in res.copies()]   # tapvpwrvgnd_1 is the same
    g2 = kit_copy(tmp_path, "am_tapdiff_1", src_cell="sky130_fd_sc_hs__tap_1", damage=add_square((65, 44)))
    res2 = O.originality(g2, "am_tapdiff_1")
    m = next(m for m in res2 if m.kit_cell == "sky130_fd_sc_hs__tap_1")
    assert m.equal_layers == ("poly", "met1") and res2.copies() == []


def test_no_kit_cell_of_that_size_fails(tmp_path):
    """Zero cells compared decides nothing: check_original fails, originality reports 0."""
    def resize(ly, c):
        li = ly.layer(236, 0)
        c.shapes(li).clear()
        c.shapes(li).insert(db.Box(0, 0, 1440, 3000))
    g = kit_copy(tmp_path, "am_odd_1", damage=resize)
    assert O.originality(g, "am_odd_1").compared == 0
    with pytest.raises(util.CheckError, match="no kit cell of size 1.440 x 3.000"):
        O.check_original(g, "am_odd_1")


def test_magic_boundary_layer_is_read(tmp_path):
    """A cell whose outline is Magic's 235/4 (not the kit's 236/0) is sized from it."""
    def swap(ly, c):
        li = ly.layer(236, 0)
        boxes = [s.box for s in c.shapes(li).each()]
        c.shapes(li).clear()
        for b in boxes:
            c.shapes(ly.layer(235, 4)).insert(b)
    g = kit_copy(tmp_path, "am_magicbnd_1", damage=swap)
    res = O.originality(g, "am_magicbnd_1")
    assert res.compared == 6 and len(res.copies()) == 1


def test_missing_inputs_fail(hs_copy, tmp_path):
    with pytest.raises(util.CheckError, match="missing or empty"):
        O.originality(tmp_path / "absent.gds", "am_copy_1")
    with pytest.raises(util.CheckError, match="not in"):
        O.originality(hs_copy, "am_nosuch_1")
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(hs_copy.read_bytes()[:200])
    with pytest.raises(util.CheckError):
        O.originality(bad, "am_copy_1")
    nokit = [("nokit", tmp_path / "nokit.gds", [tmp_path / "nokit.lef"])]
    with pytest.raises(util.CheckError, match="missing or empty"):
        O.originality(hs_copy, "am_copy_1", libraries=nokit)


def test_cell_without_boundary_fails(tmp_path):
    def strip(ly, c):
        c.shapes(ly.layer(236, 0)).clear()
    g = kit_copy(tmp_path, "am_nobnd_1", damage=strip)
    with pytest.raises(util.CheckError, match="no boundary"):
        O.originality(g, "am_nobnd_1")


@pytest.mark.parametrize("cell", [c for c in registry.names() if c not in ORIGINALITY_LISTED])
def test_our_cells_are_original(tmp_path, cell):
    v = gen.build_layout(cell, out=tmp_path / cell)
    res = O.check_original(v.gds, cell)
    assert res.compared >= 1
    print(res.summary())


def test_fill_cell_listed_miss(tmp_path):
    """Listed miss (UNMET.md, key orig:am_fill_1): am_fill_1 is only the template's rails and wells, and so is
    sky130_fd_sc_hs__fill_1, so the two are equal on diffusion (none), poly (none) and met1 (the rails). The
    check runs and fails; this test holds that it still fails in exactly that way, so that the unmet row is
    removed when the fill cell is redrawn (then this test fails and must be turned into the plain check)."""
    from amstick.pipeline import unmet
    v = gen.build_layout("am_fill_1", out=tmp_path / "am_fill_1")
    with pytest.raises(util.CheckError) as e:
        O.check_original(v.gds, "am_fill_1")
    res = O.originality(v.gds, "am_fill_1")
    assert [(m.kit_lib, m.kit_cell) for m in res.copies()] == [("sky130_fd_sc_hs", "sky130_fd_sc_hs__fill_1")], \
        res.summary()
    assert "orig:am_fill_1" in {i.key for i in unmet.items() if not i.built()}
    print("listed miss:", e.value)
