"""LEF views of our cells (built by gen.build_layout): written by Magic, judged against the .mag.

Every damaged LEF is a copy made by a function below in the test's own folder (each asserts that its edit
took place); the product files are never changed.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from amstick.signoff import extract
from amstick.layout import gen
from amstick.signoff import lef
from amstick.signoff import lvs
from amstick.layout import template
from amstick import cells as registry
from amstick import util
from amstick.util import CheckError
from tests.signoff_garble import MESSAGE, MODES, damaged_templates, garbling_path

CELL = "am_inv_1"
CELLS = registry.names()          # every cell of labs/ (amstick.cells)
STEP = template.UNIT     # 0.005 um, one grid step


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Each of our cells built by the generator, with its LEF written by write_lef."""
    root = tmp_path_factory.mktemp("lefcells")
    out = {}
    for c in CELLS:
        v = gen.build_layout(c, out=root / "cells" / c)
        out[c] = (v, lef.write_lef(v.dir, c, root / "lef" / c))
    return out


@pytest.fixture(scope="module")
def inv(built):
    return built[CELL]


# ---------------------------------------------------------------- damage functions (deliberate test bugs)

def pin_span(lines: list[str], pin: str) -> tuple[int, int]:
    start = [i for i, l in enumerate(lines) if l.strip() == f"PIN {pin}"]
    assert len(start) == 1, f"damage target: PIN {pin} not found once"
    end = next(i for i in range(start[0], len(lines)) if lines[i].strip() == f"END {pin}")
    return start[0], end


def edit_rect(src: Path, dst: Path, pin: str, fn, index: int | None = 0) -> Path:
    """Copy the LEF with the `index`-th RECT of PIN `pin` (every RECT of it when index is None) replaced
    by fn(x0, y0, x1, y1)."""
    lines = src.read_text().splitlines()
    a, b = pin_span(lines, pin)
    rects = [i for i in range(a, b) if lines[i].strip().startswith("RECT ")]
    assert rects and (index is None or len(rects) > index), f"damage target: PIN {pin} RECT {index}"
    for i in (rects if index is None else [rects[index]]):
        vals = [float(v) for v in lines[i].strip().rstrip(";").split()[1:5]]
        new = fn(*vals)
        lines[i] = re.sub(r"RECT .*;", "RECT " + " ".join(f"{v:.3f}" for v in new) + " ;", lines[i])
        assert lines[i] != src.read_text().splitlines()[i]
    dst.write_text("\n".join(lines) + "\n")
    return dst


def shift(dx: float, dy: float):
    return lambda x0, y0, x1, y1: (x0 + dx, y0 + dy, x1 + dx, y1 + dy)


def replace_once(src: Path, dst: Path, old: str, new: str) -> Path:
    text = src.read_text()
    assert text.count(old) == 1, f"damage target {old!r} not found once"
    dst.write_text(text.replace(old, new))
    return dst


def pin_rect(lef_path: Path, pin: str, index: int = 0):
    m = lef.parse_lef(lef_path.read_text(), lef_path.stem)
    return m.pins[pin].rects[index]


# ---------------------------------------------------------------- our cells pass

@pytest.mark.parametrize("c", CELLS)
def test_our_cells_pass(built, c):
    v, l = built[c]
    r = lef.check_lef(l, v.mag, c)
    assert r.ok, r.reasons
    m = lef.parse_lef(l.read_text(), c)
    assert m.site == template.SITE_NAME and m.cls == lef.expected_class(c)
    assert m.size == (round(float(re.search(r"FIXED_BBOX 0 0 (\d+)", v.mag.read_text()).group(1))
                            * template.UNIT, 3), template.ROW_H)
    assert sorted(m.pins) == sorted(extract.mag_ports(v.mag))


def test_inv_lef_style(inv):
    v, l = inv
    text = l.read_text()
    m = lef.parse_lef(text, CELL)
    assert m.cls == "CORE" and m.foreign == CELL and m.origin == (0.0, 0.0)
    assert list(m.pins) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    layers = {p: {r[0] for r in m.pins[p].rects} for p in m.pins}
    assert layers == {"A": {"li1"}, "Y": {"li1"}, "VGND": {"met1"}, "VPWR": {"met1"},
                      "VNB": {"pwell"}, "VPB": {"nwell"}}
    assert m.pins["A"].direction == "INPUT" and m.pins["Y"].direction == "OUTPUT"
    # -toplayer: the power pins are their met1 straps alone (the li1 rails are obstructions)
    assert any(o[0] == "li1" for o in m.obs)


def test_port_nets_are_distinct(inv):
    """The LEF check's net tracer (the technology file's connect rules) finds each of the inverter's six
    port labels on one net, and no two ports on the same net."""
    v, _ = inv
    tech = lef.read_tech(lef.TECH)
    lay = lef.read_mag(v.mag, tech)
    pn, loose = lef.port_nets(lay, tech)
    assert loose == []
    assert sorted(pn) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert all(len(n) == 1 for n in pn.values()), pn
    assert len(set().union(*pn.values())) == 6


# ---------------------------------------------------------------- a pin RECT moved off its shape

PINS = [("am_inv_1", p) for p in ["A", "Y", "VGND", "VPWR", "VNB", "VPB"]] + \
    [("am_tap_1", p) for p in ["VGND", "VPWR"]] + [("am_fill_1", p) for p in ["VGND", "VNB", "VPB", "VPWR"]]


@pytest.mark.parametrize("c,pin", PINS)
@pytest.mark.parametrize("dx,dy", [(-STEP, 0), (STEP, 0), (0, -STEP), (0, STEP)])
def test_pin_rect_moved_one_step_fails(built, tmp_path, c, pin, dx, dy):
    """The whole pin (every RECT of it) moved by one grid step in each direction. Magic writes a pin as
    all of its net's shapes on the top layer, so a pin moved by any step leaves part of itself off the net.
    Only the moved pin is named; the rest of the LEF passes."""
    v, l = built[c]
    bad = edit_rect(l, tmp_path / f"{c}.lef", pin, shift(dx, dy), index=None)
    r = lef.check_lef(bad, v.mag, c)
    assert not r.ok
    assert all(s.startswith(f"pin {pin} RECT") for s in r.reasons), r.reasons


def test_pin_rect_rewritten_in_place_passes(inv, tmp_path):
    """The same edit with a zero move passes: the failures above come from the move alone."""
    v, l = inv
    lines = l.read_text().splitlines()
    bad = tmp_path / f"{CELL}.lef"
    bad.write_text("\n".join(lines) + "\n")
    assert lef.check_lef(bad, v.mag, CELL).ok


def test_pin_moved_onto_other_net_fails(inv, tmp_path):
    """A's RECT put on Y's li1 strap: it lies on li1, but not on net A."""
    v, l = inv
    _, yx0, yy0, yx1, yy1 = pin_rect(l, "Y")
    _, ax0, ay0, ax1, ay1 = pin_rect(l, "A")
    w = min(ax1 - ax0, yx1 - yx0)
    h = min(ay1 - ay0, yy1 - yy0)
    bad = edit_rect(l, tmp_path / f"{CELL}.lef", "A", lambda *b: (yx0, yy0, yx0 + w, yy0 + h))
    r = lef.check_lef(bad, v.mag, CELL)
    assert not r.ok
    assert len(r.reasons) == 1 and "not (all) of net A" in r.reasons[0], r.reasons


def test_pin_moved_into_empty_space_fails(inv, tmp_path):
    v, l = inv
    bad = edit_rect(l, tmp_path / f"{CELL}.lef", "A", shift(0, 0.6))
    r = lef.check_lef(bad, v.mag, CELL)
    assert not r.ok and "is not (wholly) on a li1 shape" in r.reasons[0], r.reasons


def test_pin_on_wrong_layer_fails(inv, tmp_path):
    """A's RECT unchanged but declared on met1: there is no met1 under it."""
    v, l = inv
    lines = l.read_text().splitlines()
    a, b = pin_span(lines, "A")
    i = next(k for k in range(a, b) if lines[k].strip() == "LAYER li1 ;")
    lines[i] = lines[i].replace("li1", "met1")
    bad = tmp_path / f"{CELL}.lef"
    bad.write_text("\n".join(lines) + "\n")
    r = lef.check_lef(bad, v.mag, CELL)
    assert not r.ok and all(s.startswith("pin A RECT met1") for s in r.reasons), r.reasons


def test_pin_without_rect_fails(inv, tmp_path):
    v, l = inv
    lines = l.read_text().splitlines()
    a, b = pin_span(lines, "Y")
    kept = lines[:a] + [x for x in lines[a:b] if not x.strip().startswith("RECT ")] + lines[b:]
    bad = tmp_path / f"{CELL}.lef"
    bad.write_text("\n".join(kept) + "\n")
    r = lef.check_lef(bad, v.mag, CELL)
    assert r.reasons == ["pin Y has no RECT"]


def test_pin_missing_fails(inv, tmp_path):
    v, l = inv
    lines = l.read_text().splitlines()
    a, b = pin_span(lines, "Y")
    bad = tmp_path / f"{CELL}.lef"
    bad.write_text("\n".join(lines[:a] + lines[b + 1:]) + "\n")
    r = lef.check_lef(bad, v.mag, CELL)
    assert not r.ok and "differ from the layout's ports" in r.reasons[0]


def test_moved_pin_passes_lvs_and_port_order(inv, tmp_path):
    """The LEF damage is seen by the LEF check alone: the layout's LVS and port order still pass."""
    v, _ = inv
    net = extract.extract_lvs(v.dir, CELL, tmp_path / "ext")
    r = lvs.lvs(net, util.LABS / CELL / f"{CELL}.cdl", CELL, tmp_path / "lvs")
    assert r.ok, r.reasons


# ---------------------------------------------------------------- SIZE, ORIGIN, SITE, CLASS, FOREIGN

@pytest.mark.parametrize("which,d", [("w", STEP), ("w", -STEP), ("h", STEP), ("h", -STEP)])
def test_size_one_step_off_fails(inv, tmp_path, which, d):
    v, l = inv
    m = lef.parse_lef(l.read_text(), CELL)
    w, h = m.size
    nw, nh = (w + d, h) if which == "w" else (w, h + d)
    bad = replace_once(l, tmp_path / f"{CELL}.lef", f"SIZE {w:.3f} BY {h:.3f} ;",
                       f"SIZE {nw:.3f} BY {nh:.3f} ;")
    r = lef.check_lef(bad, v.mag, CELL)
    assert not r.ok and len(r.reasons) == 1 and r.reasons[0].startswith("SIZE"), r.reasons


def test_size_width_and_height_exchanged_fails(built, tmp_path):
    v, l = built["am_tap_1"]
    m = lef.parse_lef(l.read_text(), "am_tap_1")
    w, h = m.size
    assert w != h
    bad = replace_once(l, tmp_path / "am_tap_1.lef", f"SIZE {w:.3f} BY {h:.3f} ;", f"SIZE {h:.3f} BY {w:.3f} ;")
    assert not lef.check_lef(bad, v.mag, "am_tap_1").ok


@pytest.mark.parametrize("old,new,msg", [
    ("SITE unit ;", "SITE unithd ;", "SITE"),
    ("CLASS CORE ;", "CLASS BLOCK ;", "CLASS"),
    ("CLASS CORE ;", "CLASS CORE SPACER ;", "CLASS"),
    ("ORIGIN 0.000 0.000 ;", "ORIGIN 0.005 0.000 ;", "ORIGIN"),
    (f"FOREIGN {CELL} ;", "FOREIGN am_inv_2 ;", "FOREIGN"),
])
def test_header_damage_fails(inv, tmp_path, old, new, msg):
    v, l = inv
    bad = replace_once(l, tmp_path / f"{CELL}.lef", old, new)
    r = lef.check_lef(bad, v.mag, CELL)
    assert not r.ok and any(s.startswith(msg) for s in r.reasons), r.reasons


def test_tap_class_must_be_welltap(built, tmp_path):
    v, l = built["am_tap_1"]
    bad = replace_once(l, tmp_path / "am_tap_1.lef", "CLASS CORE WELLTAP ;", "CLASS CORE ;")
    r = lef.check_lef(bad, v.mag, "am_tap_1")
    assert r.reasons == ["CLASS is CORE, expected CORE WELLTAP"]


# ---------------------------------------------------------------- DIRECTION and USE against the cell's definition

def edit_pin_attr(src: Path, dst: Path, pin: str, key: str, old: str, new: str | None) -> Path:
    """Deliberate test bug: copy the LEF with PIN `pin`'s `key` line (DIRECTION or USE) changed from `old` to
    `new` (the line removed when new is None)."""
    lines = src.read_text().splitlines()
    a, b = pin_span(lines, pin)
    hits = [i for i in range(a, b) if lines[i].strip() == f"{key} {old} ;"]
    assert len(hits) == 1, f"damage target: PIN {pin} {key} {old} not found once"
    if new is None:
        del lines[hits[0]]
    else:
        lines[hits[0]] = lines[hits[0]].replace(f"{key} {old} ;", f"{key} {new} ;")
    dst.write_text("\n".join(lines) + "\n")
    return dst


DEFINITION = "the definition labs/am_inv_1/am_inv_1.json"


@pytest.mark.parametrize("pin,old,new,says", [
    ("A", "INPUT", "INOUT", "input (INPUT)"),          # input -> inout
    ("Y", "OUTPUT", "INOUT", "output (OUTPUT)"),       # output -> inout
    ("A", "INPUT", "OUTPUT", "input (INPUT)"),
    ("Y", "OUTPUT", "INPUT", "output (OUTPUT)"),
    ("VGND", "INOUT", "INPUT", "inout (INOUT)"),
])
def test_pin_direction_changed_fails(inv, tmp_path, pin, old, new, says):
    """A pin's DIRECTION changed in a copy of the LEF: the LEF check alone names that pin."""
    v, l = inv
    bad = edit_pin_attr(l, tmp_path / f"{CELL}.lef", pin, "DIRECTION", old, new)
    r = lef.check_lef(bad, v.mag, CELL)
    assert r.reasons == [f"pin {pin} DIRECTION {new}, but {DEFINITION} says {says}"], r.reasons


def test_pin_direction_missing_fails(inv, tmp_path):
    v, l = inv
    bad = edit_pin_attr(l, tmp_path / f"{CELL}.lef", "Y", "DIRECTION", "OUTPUT", None)
    r = lef.check_lef(bad, v.mag, CELL)
    assert r.reasons == [f"pin Y has no DIRECTION; {DEFINITION} says output (OUTPUT)"], r.reasons


@pytest.mark.parametrize("pin,old,new,kind", [
    ("A", "SIGNAL", "POWER", "signal"),
    ("VPWR", "POWER", "GROUND", "power"),
    ("VGND", "GROUND", "SIGNAL", "ground"),
    ("VNB", "GROUND", "POWER", "well"),       # pwell: GROUND
    ("VPB", "POWER", "GROUND", "well"),       # nwell: POWER
])
def test_pin_use_changed_fails(inv, tmp_path, pin, old, new, kind):
    v, l = inv
    bad = edit_pin_attr(l, tmp_path / f"{CELL}.lef", pin, "USE", old, new)
    r = lef.check_lef(bad, v.mag, CELL)
    assert r.reasons == [f"pin {pin} USE {new}, but {DEFINITION} says kind {kind} (USE {old})"], r.reasons


@pytest.mark.parametrize("c,pin", [("am_tap_1", "VPWR"), ("am_fill_1", "VGND")])
def test_physical_cell_pin_direction_changed_fails(built, tmp_path, c, pin):
    v, l = built[c]
    bad = edit_pin_attr(l, tmp_path / f"{c}.lef", pin, "DIRECTION", "INOUT", "INPUT")
    r = lef.check_lef(bad, v.mag, c)
    assert not r.ok and len(r.reasons) == 1 and r.reasons[0].startswith(f"pin {pin} DIRECTION INPUT"), r.reasons


def test_direction_change_passes_lvs_alone(inv, tmp_path):
    """Why the LEF compares DIRECTION: the layout's LVS knows no pin directions."""
    v, l = inv
    bad = edit_pin_attr(l, tmp_path / f"{CELL}.lef", "Y", "DIRECTION", "OUTPUT", "INOUT")
    assert not lef.check_lef(bad, v.mag, CELL).ok
    net = extract.extract_lvs(v.dir, CELL, tmp_path / "ext")
    assert lvs.lvs(net, util.LABS / CELL / f"{CELL}.cdl", CELL, tmp_path / "lvs").ok


NODEF = "am_nodef_1"     # a name with no folder in labs/: judged by a CDL's *.PININFO


@pytest.fixture
def nodef(inv, tmp_path):
    """Copies of am_inv_1's .mag, LEF and CDL under a name that has no cell definition."""
    v, l = inv
    assert NODEF not in __import__("amstick.cells", fromlist=["names"]).names()
    d = tmp_path / "nodef"
    d.mkdir()
    (d / f"{NODEF}.mag").write_text(v.mag.read_text())
    text = l.read_text()
    assert text.count(CELL) == 3          # MACRO, FOREIGN, END
    (d / f"{NODEF}.lef").write_text(text.replace(CELL, NODEF))
    cdl = (util.LABS / CELL / f"{CELL}.cdl").read_text()
    assert "*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O" in cdl
    (d / f"{NODEF}.cdl").write_text(cdl.replace(CELL, NODEF))
    return d


def test_cell_without_definition_judged_by_pininfo(nodef):
    r = lef.check_lef(nodef / f"{NODEF}.lef", nodef / f"{NODEF}.mag", NODEF, cls="CORE",
                      cdl=nodef / f"{NODEF}.cdl")
    assert r.ok, r.reasons


@pytest.mark.parametrize("old,new,pin", [("Y:O", "Y:B", "Y"), ("A:I", "A:B", "A")])
def test_pininfo_direction_differs_fails(nodef, old, new, pin):
    cdl = nodef / f"{NODEF}.cdl"
    cdl.write_text(cdl.read_text().replace(old, new))
    r = lef.check_lef(nodef / f"{NODEF}.lef", nodef / f"{NODEF}.mag", NODEF, cls="CORE", cdl=cdl)
    assert len(r.reasons) == 1 and r.reasons[0].startswith(f"pin {pin} DIRECTION "), r.reasons
    assert f"the *.PININFO of {cdl}" in r.reasons[0]


def test_no_definition_and_no_cdl_raises(nodef):
    with pytest.raises(CheckError, match="no cell definition .* and no CDL"):
        lef.check_lef(nodef / f"{NODEF}.lef", nodef / f"{NODEF}.mag", NODEF, cls="CORE")


@pytest.mark.parametrize("old,new,msg", [
    ("*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O\n", "", "no \\*.PININFO line"),
    ("Y:O", "Y:Q", "unreadable \\*.PININFO item 'Y:Q'"),
    ("Y:O", "Y:O Y:I", "two directions"),
    (f".SUBCKT {NODEF} ", ".SUBCKT am_other_1 ", f"no .SUBCKT {NODEF}"),
])
def test_unreadable_pininfo_raises(nodef, old, new, msg):
    cdl = nodef / f"{NODEF}.cdl"
    text = cdl.read_text()
    assert text.count(old) == 1
    cdl.write_text(text.replace(old, new))
    with pytest.raises(CheckError, match=msg):
        lef.check_lef(nodef / f"{NODEF}.lef", nodef / f"{NODEF}.mag", NODEF, cls="CORE", cdl=cdl)


# ---------------------------------------------------------------- garbled or missing inputs

def test_truncated_lef_raises(inv, tmp_path):
    v, l = inv
    text = l.read_text()
    bad = tmp_path / f"{CELL}.lef"
    bad.write_text(text[:text.index("PIN Y")])
    with pytest.raises(CheckError, match="truncated"):
        lef.check_lef(bad, v.mag, CELL)


def test_lef_without_end_library_raises(inv, tmp_path):
    v, l = inv
    bad = replace_once(l, tmp_path / f"{CELL}.lef", "END LIBRARY", "")
    with pytest.raises(CheckError, match="END LIBRARY"):
        lef.check_lef(bad, v.mag, CELL)


def test_unparsed_lef_statement_raises(inv, tmp_path):
    v, l = inv
    bad = replace_once(l, tmp_path / f"{CELL}.lef", "    USE SIGNAL ;\n    ANTENNAGATEAREA",
                       "    USE SIGNAL ;\n    POLYGON 0 0 1 1 0 1 ;\n    ANTENNAGATEAREA")
    with pytest.raises(CheckError, match="unparsed"):
        lef.check_lef(bad, v.mag, CELL)


def test_off_grid_rect_raises(inv, tmp_path):
    v, l = inv
    bad = edit_rect(l, tmp_path / f"{CELL}.lef", "A", lambda x0, y0, x1, y1: (x0 + 0.002, y0, x1, y1))
    with pytest.raises(CheckError, match="off the 0.005 um grid"):
        lef.check_lef(bad, v.mag, CELL)


def test_unknown_layer_raises(inv, tmp_path):
    v, l = inv
    lines = l.read_text().splitlines()
    a, b = pin_span(lines, "A")
    i = next(k for k in range(a, b) if lines[k].strip() == "LAYER li1 ;")
    lines[i] = lines[i].replace("li1", "nokit_li")
    bad = tmp_path / f"{CELL}.lef"
    bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(CheckError, match="not in the technology's lef section"):
        lef.check_lef(bad, v.mag, CELL)


def test_wrong_macro_name_raises(inv):
    v, l = inv
    with pytest.raises(CheckError, match="MACRO is am_inv_1, expected am_tap_1"):
        lef.check_lef(l, v.mag, "am_tap_1")


def test_missing_files_raise(inv, tmp_path):
    v, l = inv
    with pytest.raises(CheckError, match="missing or empty LEF"):
        lef.check_lef(tmp_path / "none.lef", v.mag, CELL)
    with pytest.raises(CheckError, match="missing or empty Magic layout"):
        lef.check_lef(l, tmp_path / "none.mag", CELL)
    with pytest.raises(CheckError, match="reads the Magic .mag"):
        lef.check_lef(l, v.gds, CELL)


def test_truncated_mag_raises(inv, tmp_path):
    v, l = inv
    text = v.mag.read_text()
    bad = tmp_path / f"{CELL}.mag"
    bad.write_text(text[:text.index("<< labels >>")])
    with pytest.raises(CheckError, match="truncated"):
        lef.check_lef(l, bad, CELL)


def test_mag_without_fixed_bbox_raises(inv, tmp_path):
    v, l = inv
    text = v.mag.read_text()
    bad = tmp_path / f"{CELL}.mag"
    bad.write_text(re.sub(r"string FIXED_BBOX .*\n", "", text))
    assert "FIXED_BBOX" not in bad.read_text()
    with pytest.raises(CheckError, match="no FIXED_BBOX"):
        lef.check_lef(l, bad, CELL)


def test_mag_fixed_bbox_off_origin_fails(inv, tmp_path):
    v, l = inv
    text = v.mag.read_text()
    m = re.search(r"string FIXED_BBOX 0 0 (\d+) (\d+)", text)
    assert m
    bad = tmp_path / f"{CELL}.mag"
    bad.write_text(text.replace(m.group(0), f"string FIXED_BBOX 1 0 {int(m.group(1)) + 1} {m.group(2)}"))
    r = lef.check_lef(l, bad, CELL)
    assert r.reasons == ["FIXED_BBOX starts at 1 0, not at 0 0"], r.reasons


def test_missing_tech_file_raises(inv, tmp_path, monkeypatch):
    v, l = inv
    monkeypatch.setattr(lef, "TECH", tmp_path / "nokit.tech")
    with pytest.raises(CheckError, match="Magic technology file"):
        lef.check_lef(l, v.mag, CELL)


def test_write_lef_magic_missing_raises(inv, tmp_path, monkeypatch):
    v, _ = inv
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CheckError, match="tool not found on PATH: magic"):
        lef.write_lef(v.dir, CELL, tmp_path / "lef")


def test_write_lef_missing_mag_raises(tmp_path):
    (tmp_path / "src").mkdir()
    with pytest.raises(CheckError, match="missing or empty Magic layout"):
        lef.write_lef(tmp_path / "src", CELL, tmp_path / "lef")


@pytest.mark.parametrize("mode", MODES)
def test_write_lef_garbled_magic_run_fails(inv, tmp_path, monkeypatch, mode):
    """The runner's rule on write_lef: the real Magic run with its output garbled (end marker taken out, an
    error line added, exit status 3) fails, although the LEF was written."""
    v, _ = inv
    monkeypatch.setenv("PATH", garbling_path(tmp_path / "bin", "magic", mode))
    with pytest.raises(CheckError, match=MESSAGE[mode]):
        lef.write_lef(v.dir, CELL, tmp_path / "lef")
    assert (tmp_path / "lef" / f"{CELL}.lef").is_file()


def test_write_lef_script_error_fails(inv, tmp_path, monkeypatch):
    """A damaged copy of the template (an unknown option to `lef write`): Magic prints the command's usage
    text instead of writing, and that is an error line."""
    v, _ = inv
    damaged_templates(tmp_path / "tcl", monkeypatch, "lef_write.tcl", "$cell] -toplayer", "$cell] -nokit_option")
    with pytest.raises(CheckError, match='reported errors.*The "lef" options are:'):
        lef.write_lef(v.dir, CELL, tmp_path / "lef")


def test_write_lef_folder_with_blank_in_its_name(inv, tmp_path):
    v, l = inv
    src = tmp_path / "lab folder"
    src.mkdir()
    (src / f"{CELL}.mag").write_text(v.mag.read_text())
    out = lef.write_lef(src, CELL, tmp_path / "work folder")
    assert lef.lef_equal(l, out)


# ---------------------------------------------------------------- committed equals regenerated

def test_regenerated_lef_is_stable(inv, tmp_path):
    v, l = inv
    again = lef.write_lef(v.dir, CELL, tmp_path / "again")
    assert lef.lef_equal(l, again)


def test_lef_equal_ignores_blanks_and_sees_numbers(inv, tmp_path):
    v, l = inv
    spaced = tmp_path / "spaced.lef"
    spaced.write_text("\n\n".join("   " + x.replace(" ", "  ") + "  " for x in l.read_text().splitlines()))
    assert lef.lef_equal(l, spaced) and lef.lef_equal(spaced, l)
    moved = edit_rect(l, tmp_path / "moved.lef", "A", shift(STEP, 0))
    assert not lef.lef_equal(l, moved) and not lef.lef_equal(moved, l)
    assert any(x.startswith("-") and "RECT" in x for x in lef.lef_diff(l, moved))
    with pytest.raises(CheckError, match="missing or empty committed LEF"):
        lef.lef_equal(tmp_path / "none.lef", l)


@pytest.mark.parametrize("c", CELLS)
def test_committed_lef_equals_regenerated(built, c):
    """labs/<cell>/<cell>.lef must equal the LEF written now from the generated layout."""
    _, l = built[c]
    committed = util.LABS / c / f"{c}.lef"
    assert lef.lef_equal(committed, l), "\n".join(lef.lef_diff(committed, l))
