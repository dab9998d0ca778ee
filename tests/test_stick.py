"""The stick parser and the layout generator."""
import json
import re
import shutil
from pathlib import Path

import pytest

from amstick.layout import gen
from amstick.formats import stick
from amstick.layout import template as T
from amstick.util import LABS, CheckError

CASES = Path(__file__).parent / "cases" / "stick"


def test_reference_parses():
    s = stick.parse(LABS / "am_inv_1" / "am_inv_1.stick")
    assert (s.name, s.sites) == ("am_inv_1", 3)
    assert [d.kind for d in s.diffs] == ["n", "p"] and s.diff("p").vt == "hvt"
    assert [p.name for p in s.pins] == ["A", "Y"]


@pytest.mark.parametrize("name,line", sorted(json.loads((CASES / "expected.json").read_text()).items()))
def test_garbled_file_names_file_and_line(name, line, tmp_path):
    with pytest.raises(stick.StickError) as e:
        stick.parse(CASES / name)
    assert e.value.line == line
    assert str(e.value).startswith(f"{CASES / name}:{line}:")


def test_garbled_file_writes_nothing(tmp_path):
    out = tmp_path / "out"
    with pytest.raises(stick.StickError):
        gen.build_layout("am_inv_1", CASES / "gate_outside.stick", out=out)
    assert not out.exists()


def test_missing_file_is_an_error():
    with pytest.raises(stick.StickError):
        stick.parse(CASES / "no_such_file.stick")


def test_n_strip_limit_each_side():
    """The n strip may reach the template's limit (0.96 um from 0.36 to 1.32) and not one grid step more."""
    base = "cell x sites 3\n"
    w_ok = round(T.NDIFF_Y1_MAX - T.NDIFF_Y0, 3)
    stick.parse("t", base + f"diff n 2 4 w {w_ok}\n")
    with pytest.raises(stick.StickError):
        stick.parse("t", base + f"diff n 2 4 w {w_ok + T.UNIT:.3f}\n")
    w_ok = round(T.PDIFF_Y1 - T.PDIFF_Y0_MIN, 3)
    stick.parse("t", base + f"diff p 2 4 w {w_ok}\n")
    with pytest.raises(stick.StickError):
        stick.parse("t", base + f"diff p 2 4 w {w_ok + T.UNIT:.3f}\n")


def test_generated_mag_has_no_gds_pointers_and_fixed_box(cells):
    for c, v in cells.items():
        txt = v.mag.read_text()
        assert not re.search(r"GDS_(FILE|START|END)", txt)
        sites = stick.parse(LABS / c / f"{c}.stick").sites
        assert f"string FIXED_BBOX 0 0 {gen.iu(sites * T.SITE_W)} {gen.iu(T.ROW_H)}" in txt


def test_committed_mag_equals_regenerated(cells):
    for c, v in cells.items():
        assert (LABS / c / f"{c}.mag").read_text() == v.mag.read_text(), f"{c}.mag differs from its stick file"


def test_every_cell_carries_areaid_standardc(cells):
    import klayout.db as db
    for c, v in cells.items():
        ly = db.Layout()
        ly.read(str(v.gds))
        r = db.Region(ly.cell(c).begin_shapes_rec(ly.layer(81, 4))).merged()
        sites = stick.parse(LABS / c / f"{c}.stick").sites
        assert r.bbox() == db.Box(0, 0, int(sites * 480), 3330), c


def test_devices_in_layout_are_the_allowed_kinds(cells):
    txt = cells["am_inv_1"].mag.read_text()
    kinds = set(re.findall(r"^<< (\w+) >>$", txt, re.M))
    assert {"scnmos", "scpmoshvt"} <= kinds
    assert not kinds & {"scpmos", "pmos", "nmos", "nmoslvt", "pmoslvt"}


def test_generator_refuses_stick_that_disagrees_with_netlist(tmp_path):
    src = (LABS / "am_inv_1" / "am_inv_1.stick").read_text()
    bad = tmp_path / "am_inv_1.stick"
    bad.write_text(src.replace("gate 3 np l 0.15", "gate 3 np l 0.18"))
    with pytest.raises(CheckError, match="L 0.18"):
        gen.build_layout("am_inv_1", bad, out=tmp_path / "o")
    bad.write_text(src.replace("pin Y 5 3 output", "pin Z 5 3 output"))
    with pytest.raises(CheckError, match="pins"):
        gen.build_layout("am_inv_1", bad, out=tmp_path / "o")


def test_generator_never_edits_netlist(tmp_path):
    cdl = LABS / "am_inv_1" / "am_inv_1.cdl"
    before = cdl.read_bytes()
    gen.build_layout("am_inv_1", out=tmp_path / "o")
    assert cdl.read_bytes() == before


def test_magic_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="magic"):
        gen.build_layout("am_inv_1", out=tmp_path / "o")


def test_contact_stacking():
    # 0.65 um strip: two cuts at 0.34 pitch, centred; a strip too narrow for any cut gets none
    ys = gen._contact_ys(0.36, 1.01, T.DIFF_ENC_LICON)
    assert len(ys) == 2 and abs((ys[0] + ys[1]) / 2 - 0.685) < 0.005
    assert gen._contact_ys(0.36, 0.60, T.DIFF_ENC_LICON) == []


def test_missing_netlist_fails_the_generator(tmp_path):
    """The generator's read-only netlist check cannot run without the netlist: that is a failure, not a skip."""
    with pytest.raises(CheckError, match="netlist"):
        gen.build_layout("am_inv_1", out=tmp_path / "o", netlist=tmp_path / "none.cdl")
