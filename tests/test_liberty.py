"""Liberty files of the library (amstick.formats.liberty): regeneration, content, parser, comparison, lint.

Damaged Liberty text is made by the functions below from copies of the committed files; the committed
files are never changed.
"""
from __future__ import annotations

import copy
import re
from pathlib import Path

import pytest

from amstick import corners
from amstick.characterize import bench
from amstick.characterize.data import POWER_TABLES, TIMING_TABLES
from amstick.characterize.spec import physical_cells
from amstick.formats import liberty
from amstick.util import CheckError
from tests.damage import damaged_copy

CORNERS = ("tt", "ss")


def damaged_text(src: Path, old: str, new: str, count: int = 1) -> str:
    """`src`'s text with `old` replaced by `new` (a deliberate test bug); `old` must occur `count` times."""
    text = src.read_text()
    assert text.count(old) == count, f"damage target {old!r} found {text.count(old)} times in {src}"
    return text.replace(old, new)


@pytest.fixture(scope="module")
def einvp_pex(cells):
    """C-only parasitic netlist of am_einvp_1, extracted by Magic from the layout built in this session."""
    from amstick.signoff import extract
    from tests.conftest import TEST_BUILD
    return extract.extract_pex(cells["am_einvp_1"].dir, "am_einvp_1", TEST_BUILD / "pex" / "am_einvp_1")


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory, pex, einvp_pex):
    """Both corners characterized afresh from the C-only extraction of each logic cell's layout built in this
    session."""
    out = tmp_path_factory.mktemp("lib_regen")
    paths = liberty.build_all(out, netlists={"am_inv_1": pex, "am_einvp_1": einvp_pex})
    return {c: p for c, p in zip(corners.CORNERS, paths)}


# ---------------------------------------------------------------- committed files

@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_matches_regeneration(regenerated, corner):
    committed = liberty.lib_path(corner)
    assert committed.is_file(), f"missing {committed}"
    assert liberty.compare_liberty(committed, regenerated[corner]) == []
    assert liberty.compare_liberty(regenerated[corner], committed) == []
    # the cells in the same order too (the comparison pairs groups by name, whatever their order)
    names = [[c.name for c in liberty.parse_liberty(p).sub("cell")] for p in (committed, regenerated[corner])]
    assert names[0] == names[1]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("factor,fails", [(1.012, True), (0.988, True), (1.008, False), (0.992, False)])
def test_regeneration_compare_one_entry_each_side(regenerated, tmp_path, corner, factor, fails):
    """One pin capacitance of the committed file moved just past (or just inside) the 1 % limit, up or down:
    it alone is reported."""
    t = liberty.lib_path(corner).read_text()
    v = float(re.search(r"\n\s*rise_capacitance : ([0-9.eE+-]+);", t).group(1))
    bad = tmp_path / "bad.lib"
    bad.write_text(re.sub(r"(\n\s*rise_capacitance : )[0-9.eE+-]+;", lambda m: f"{m.group(1)}{v * factor:.9g};", t, 1))
    probs = liberty.compare_liberty(bad, regenerated[corner])
    assert (len(probs) == 1 and "rise_capacitance" in probs[0]) if fails else probs == []


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_content(corner):
    cor = corners.get(corner)
    lib = liberty.parse_liberty(liberty.lib_path(corner))
    assert lib.type == "library" and lib.name == cor.library_name
    a = lib.attrs
    assert (a["time_unit"], a["voltage_unit"], a["current_unit"], a["leakage_power_unit"]) == \
        ("1ns", "1V", "1mA", "1nW")
    assert ("capacitive_load_unit", ["1", "pf"]) in lib.complex
    for e in ("rise", "fall"):
        assert float(a[f"input_threshold_pct_{e}"]) == bench.DELAY_PCT
        assert float(a[f"output_threshold_pct_{e}"]) == bench.DELAY_PCT
        assert float(a[f"slew_lower_threshold_pct_{e}"]) == bench.SLEW_LO_PCT
        assert float(a[f"slew_upper_threshold_pct_{e}"]) == bench.SLEW_HI_PCT
    oc = lib.one("operating_conditions", cor.op_cond_name)
    assert float(oc.attr("voltage")) == 1.8 and float(oc.attr("temperature")) == 25
    assert a["default_operating_conditions"] == cor.op_cond_name
    vmap = {args[0]: float(args[1]) for n, args in lib.complex if n == "voltage_map"}
    assert vmap == {"VPWR": 1.8, "VGND": 0.0, "VPB": 1.8, "VNB": 0.0}
    for kind, tname in (("lu_table_template", "delay_3x3"), ("power_lut_template", "energy_3x3")):
        t = lib.one(kind, tname)
        assert liberty.floats(t.cplx("index_1")[0]) == list(corners.SLEWS)
        assert liberty.floats(t.cplx("index_2")[0]) == list(corners.LOADS)
    # cells and areas: sites x 0.48 x 3.33
    names = [c.name for c in lib.sub("cell")]
    assert names == ["am_einvp_1", "am_inv_1", "am_tap_1", "am_fill_1"]
    assert float(lib.one("cell", "am_einvp_1").attr("area")) == pytest.approx(7 * 0.48 * 3.33)
    assert float(lib.one("cell", "am_inv_1").attr("area")) == pytest.approx(3 * 0.48 * 3.33)
    for phys, pg in (("am_tap_1", {"VGND", "VPWR"}), ("am_fill_1", {"VGND", "VNB", "VPB", "VPWR"})):
        c = lib.one("cell", phys)
        assert float(c.attr("area")) == pytest.approx(0.48 * 3.33)
        assert set(c.attrs) == {"area"} and not c.complex
        assert {g.type for g in c.groups} == {"pg_pin"}
        assert {g.name for g in c.groups} == pg
    inv = lib.one("cell", "am_inv_1")
    pg = {g.name: g.attr("pg_type") for g in inv.sub("pg_pin")}
    assert pg == {"VGND": "primary_ground", "VPWR": "primary_power", "VNB": "pwell", "VPB": "nwell"}
    for p in inv.sub("pin"):
        assert p.attr("related_power_pin") == "VPWR" and p.attr("related_ground_pin") == "VGND"
    y = inv.one("pin", "Y")
    assert y.attr("function") == "(!A)"
    # the limits written are the GREATEST table indices
    assert float(y.attr("max_capacitance")) == max(corners.LOADS) == 0.02
    assert float(inv.one("pin", "A").attr("max_transition")) == max(corners.SLEWS) == 0.5
    assert float(a["default_max_transition"]) == 0.5
    t = liberty.timing_group(inv, "Y", "A")
    assert t.attr("timing_sense") == "negative_unate"
    for tab in TIMING_TABLES:
        i1, i2, rows = liberty.table_values(t.one(tab))
        assert (i1, i2) == (list(corners.SLEWS), list(corners.LOADS))
        for r in rows:
            assert r[0] < r[1] < r[2]
    pw = y.one("internal_power")
    for tab in POWER_TABLES:
        liberty.table_values(pw.one(tab))
    # leakage: one group per input state, cell_leakage_power is their mean
    leaks = {g.attr("when"): float(g.attr("value")) for g in inv.sub("leakage_power")}
    assert set(leaks) == {"A", "!A"}
    assert float(inv.attr("cell_leakage_power")) == pytest.approx(sum(leaks.values()) / 2, rel=1e-5)
    # pin capacitance: rise and fall given separately, capacitance their mean
    a_pin = inv.one("pin", "A")
    r, f = float(a_pin.attr("rise_capacitance")), float(a_pin.attr("fall_capacitance"))
    assert r != f
    assert float(a_pin.attr("capacitance")) == pytest.approx((r + f) / 2, rel=1e-5)
    assert liberty.lint_liberty(lib) == []


def test_committed_liberty_names_its_sources():
    text = liberty.lib_path("tt").read_text()
    assert "libs.tech/combined/sky130.lib.spice" in text and "section tt" in text
    assert "am_inv_1_pex.spice (C-only Magic extraction of the layout built from labs/am_inv_1/am_inv_1.stick)" in text
    assert ("am_einvp_1_pex.spice (C-only Magic extraction of the layout built from "
            "labs/am_einvp_1/am_einvp_1.stick)") in text
    assert not re.search(r"\d{4}-\d{2}-\d{2}", text), "Liberty must carry no date"


# ---------------------------------------------------------------- parser

from tests.cases.charz.liberty_garbled import GARBLED  # noqa: E402


@pytest.mark.parametrize("name,old,new", GARBLED, ids=[g[0] for g in GARBLED])
def test_garbled_line_is_a_parse_error(tmp_path, name, old, new):
    src = liberty.lib_path("tt")
    bad = damaged_copy(src, tmp_path / f"{name}.lib", old, new)
    with pytest.raises(CheckError, match=r":\d+:"):
        liberty.parse_liberty(bad)


def test_truncated_and_missing_liberty(tmp_path):
    src = liberty.lib_path("tt")
    text = src.read_text()
    (tmp_path / "t.lib").write_text(text[: len(text) * 2 // 3])
    with pytest.raises(CheckError):
        liberty.parse_liberty(tmp_path / "t.lib")
    with pytest.raises(CheckError):
        liberty.parse_liberty(tmp_path / "absent.lib")
    (tmp_path / "e.lib").write_text("")
    with pytest.raises(CheckError):
        liberty.parse_liberty(tmp_path / "e.lib")
    (tmp_path / "x.lib").write_text(text + "cell (\"extra\") { }\n")
    with pytest.raises(CheckError):
        liberty.parse_liberty(tmp_path / "x.lib")


# ---------------------------------------------------------------- compare_liberty gate

def _edit_value(lib: liberty.Group, table: str, row: int, col: int, new: float) -> float:
    """Set one value of am_inv_1's A->Y table (timing or power) in a parsed copy; return the old."""
    inv = lib.one("cell", "am_inv_1")
    if table in TIMING_TABLES:
        g = liberty.timing_group(inv, "Y", "A").one(table)
    else:
        g = inv.one("pin", "Y").one("internal_power").one(table)
    k = next(k for k, (n, _a) in enumerate(g.complex) if n == "values")
    rows = list(g.complex[k][1])
    nums = liberty.floats(rows[row])
    old = nums[col]
    nums[col] = new
    rows[row] = ", ".join(repr(x) for x in nums)
    g.complex[k] = ("values", rows)
    return old


@pytest.fixture
def parsed():
    return liberty.parse_liberty(liberty.lib_path("tt"))


def _both_orders(a, b):
    return liberty.compare_liberty(a, b), liberty.compare_liberty(b, a)


def test_compare_identical(parsed):
    assert liberty.compare_liberty(parsed, copy.deepcopy(parsed)) == []


@pytest.mark.parametrize("delta_ps,ok", [(0.45, True), (-0.45, True), (0.55, False), (-0.55, False)])
def test_compare_small_time_abs_limit(parsed, delta_ps, ok):
    """Smallest fall_transition (about 8.6 ps): 1 % is under 0.1 ps, so only the 0.5 ps limit counts."""
    b = copy.deepcopy(parsed)
    old = _edit_value(b, "fall_transition", 0, 0, 0.0)
    assert old < 0.02
    _edit_value(b, "fall_transition", 0, 0, old + delta_ps * 1e-3)
    for res in _both_orders(parsed, b):
        assert (res == []) is ok, res
        if not ok:
            assert len(res) == 1 and "fall_transition" in res[0]


@pytest.mark.parametrize("rel,ok", [(0.009, True), (-0.009, True), (0.0115, False), (-0.0115, False)])
def test_compare_large_time_rel_limit(parsed, rel, ok):
    """Largest cell_rise (about 0.4 ns): 1 % is 4 ps, far above the 0.5 ps floor."""
    b = copy.deepcopy(parsed)
    old = _edit_value(b, "cell_rise", 2, 2, 0.0)
    assert old > 0.1
    _edit_value(b, "cell_rise", 2, 2, old * (1 + rel))
    for res in _both_orders(parsed, b):
        assert (res == []) is ok, res
        if not ok:
            assert len(res) == 1 and "cell_rise" in res[0]


@pytest.mark.parametrize("rel,ok", [(0.009, True), (0.0115, False), (-0.0115, False)])
def test_compare_non_time_values_relative_only(parsed, rel, ok):
    """An energy (pJ) has no absolute floor: 1.15 % off fails even though it is far below 0.5e-3."""
    b = copy.deepcopy(parsed)
    old = _edit_value(b, "rise_power", 1, 1, 0.0)
    _edit_value(b, "rise_power", 1, 1, old * (1 + rel))
    for res in _both_orders(parsed, b):
        assert (res == []) is ok, res


@pytest.mark.parametrize("attr", ["rise_capacitance", "fall_capacitance"])
def test_compare_pin_cap(parsed, attr):
    for rel, ok in ((0.009, True), (0.0115, False)):
        b = copy.deepcopy(parsed)
        pin = b.one("cell", "am_inv_1").one("pin", "A")
        pin.attrs[attr] = repr(float(pin.attrs[attr]) * (1 + rel))
        res = liberty.compare_liberty(parsed, b)
        assert (res == []) is ok and all(attr in r for r in res)


def test_compare_leakage_and_structure(parsed):
    b = copy.deepcopy(parsed)
    inv = b.one("cell", "am_inv_1")
    g = next(g for g in inv.sub("leakage_power") if g.attrs["when"] == "A")
    g.attrs["value"] = repr(float(g.attrs["value"]) * 1.02)
    res = liberty.compare_liberty(parsed, b)
    assert len(res) == 1 and "leakage_power" in res[0] and "[A]" in res[0]
    c = copy.deepcopy(parsed)
    c.groups = [x for x in c.groups if x.name != "am_fill_1"]
    for res in _both_orders(parsed, c):
        assert len(res) == 1 and "am_fill_1" in res[0]
    d = copy.deepcopy(parsed)
    d.one("cell", "am_inv_1").one("pin", "Y").attrs["function"] = "(A)"
    assert len(liberty.compare_liberty(parsed, d)) == 1


# ---------------------------------------------------------------- lint

LINT = [
    ("area_not_number", r"area : 4\.7952;", "area : 4.79x52;"),
    ("cap_not_number", r"rise_capacitance : [0-9.e-]+;", "rise_capacitance : abc;"),
    ("timing_sense", r'"negative_unate"', '"negative_unite"'),
    ("direction", r'direction : "input";', 'direction : "sideways";'),
    ("related_pin", r'related_pin : "A";(\s+timing_sense)', r'related_pin : "B";\1'),
    ("function_pin", r'function : "\(!A\)";', 'function : "(!B)";'),
    ("short_row", r'(cell_fall \("delay_3x3"\) \{(?:.|\n)*?values \( \\\n\s+")[0-9.]+, ', r"\1"),
]


@pytest.mark.parametrize("name,pattern,repl", LINT, ids=[x[0] for x in LINT])
def test_lint_catches_one_planted_fault(tmp_path, name, pattern, repl):
    text = liberty.lib_path("tt").read_text()
    bad_text, n = re.subn(pattern, repl, text, count=1)
    assert n == 1, f"damage {name} did not apply"
    bad = tmp_path / f"{name}.lib"
    bad.write_text(bad_text)
    probs = liberty.lint_liberty(liberty.parse_liberty(bad))
    assert len(probs) >= 1, name
    # the undamaged file is clean, so every problem comes from the planted fault
    assert liberty.lint_liberty(liberty.parse_liberty(liberty.lib_path("tt"))) == []


# ---------------------------------------------------------------- writer refusals

def test_writer_refusals(tmp_path):
    cd_like = next(p for p in physical_cells() if p.name == "am_tap_1")
    with pytest.raises(CheckError):
        liberty.write_liberty("x", "tt", [cd_like, cd_like], tmp_path / "x.lib")
    with pytest.raises(CheckError):
        liberty.write_liberty("x", "nokit", [cd_like], tmp_path / "x.lib")
    with pytest.raises(CheckError):
        liberty.write_liberty("x", "tt", ["am_inv_1"], tmp_path / "x.lib")


# ---------------------------------------------------------------- am_einvp_1: the three-state views

def _when(g):
    return g.attrs.get("when")


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_three_state_content(corner):
    lib = liberty.parse_liberty(liberty.lib_path(corner))
    c = lib.one("cell", "am_einvp_1")
    z = c.one("pin", "Z")
    assert z.attr("function") == "(!A)" and z.attr("three_state") == "(!TE)"
    assert [p.name for p in c.sub("pin")] == ["A", "TE", "Z"]
    for p in ("A", "TE"):
        pin = c.one("pin", p)
        r, f = float(pin.attr("rise_capacitance")), float(pin.attr("fall_capacitance"))
        assert 0.001 < r < 0.005 and 0.001 < f < 0.005
    tim = {(t.attr("related_pin"), t.attr("timing_type")): t for t in z.sub("timing")}
    assert set(tim) == {("A", "combinational"), ("TE", "three_state_enable"), ("TE", "three_state_disable")}
    assert tim[("A", "combinational")].attr("timing_sense") == "negative_unate"
    assert tim[("TE", "three_state_enable")].attr("timing_sense") == "positive_unate"
    assert tim[("TE", "three_state_disable")].attr("timing_sense") == "negative_unate"
    for key in (("A", "combinational"), ("TE", "three_state_enable")):
        for tab in TIMING_TABLES:
            i1, i2, rows = liberty.table_values(tim[key].one(tab))
            assert (i1, i2) == (list(corners.SLEWS), list(corners.LOADS))
            for r in rows:
                assert 0 < r[0] < r[1] < r[2]
    dis = tim[("TE", "three_state_disable")]
    for tab in ("cell_rise", "cell_fall"):
        i1, i2, rows = liberty.table_values(dis.one(tab))
        assert (i1, i2) == (list(corners.SLEWS), list(corners.LOADS))
        for r in rows:
            assert 0 < r[0] == r[1] == r[2]
    for tab in ("rise_transition", "fall_transition"):          # scalar 0, as the kit writes them
        g = dis.one(tab)
        assert g.args == ["scalar"] and liberty.table_values(g) == ([], [], [[0.0]])
    pw = {(g.attr("related_pin"), _when(g)): g for g in z.sub("internal_power")}
    assert list(pw) == [("A", None), ("TE", "!A"), ("TE", "A")]
    for g in pw.values():
        for tab in POWER_TABLES:
            liberty.table_values(g.one(tab))
    leaks = c.sub("leakage_power")
    assert [g.attr("when") for g in leaks] == ["!A&!TE", "!A&TE", "A&!TE", "A&TE"]
    for g in leaks:
        held = [g.attrs.get(a) for a in liberty.LEAK_HELD.values()]
        if g.attr("when").endswith("!TE"):
            # the written value is the larger of the two held figures
            assert float(g.attr("value")) == max(float(h) for h in held)
        else:
            assert held == [None, None]
    vals = [float(g.attr("value")) for g in leaks]
    assert float(c.attr("cell_leakage_power")) == pytest.approx(sum(vals) / 4, rel=1e-5)
    defs = [a for n, a in lib.complex if n == "define"]
    assert defs == [[a, "leakage_power", "float"] for a in liberty.LEAK_HELD.values()]
    assert liberty.lint_liberty(lib) == []


THREE_STATE_LINT = [
    ("three_state_pin", r'three_state : "\(!TE\)";', 'three_state : "(!OE)";'),
    ("three_state_syntax", r'three_state : "\(!TE\)";', 'three_state : "(!TE";'),
    ("timing_type", r'"three_state_disable"', '"three_state_disabled"'),
    ("held_not_number", r"amstick_leakage_held_1 : [0-9.e-]+;", "amstick_leakage_held_1 : 0.2x;"),
    ("scalar_two_values", r'(rise_transition \("scalar"\) \{\s+values \(")0"', r'\g<1>0, 0"'),
]


@pytest.mark.parametrize("name,pattern,repl", THREE_STATE_LINT, ids=[x[0] for x in THREE_STATE_LINT])
def test_lint_catches_three_state_faults(tmp_path, name, pattern, repl):
    test_lint_catches_one_planted_fault(tmp_path, name, pattern, repl)


def test_compare_three_state_entries(parsed):
    c = copy.deepcopy(parsed)
    g = next(g for g in c.one("cell", "am_einvp_1").sub("leakage_power") if g.attrs["when"] == "A&!TE")
    a = liberty.LEAK_HELD[1]
    g.attrs[a] = repr(float(g.attrs[a]) * 1.02)
    res = liberty.compare_liberty(parsed, c)
    assert len(res) == 1 and a in res[0] and "[A&!TE]" in res[0], res
    d = copy.deepcopy(parsed)
    dis = next(t for t in d.one("cell", "am_einvp_1").one("pin", "Z").sub("timing")
               if t.attrs["timing_type"] == "three_state_disable")
    k = next(k for k, (n, _a) in enumerate(dis.one("cell_fall").complex) if n == "values")
    rows = [liberty.floats(r) for r in dis.one("cell_fall").complex[k][1]]
    rows[1] = [x * 1.02 for x in rows[1]]
    dis.one("cell_fall").complex[k] = ("values", [", ".join(repr(x) for x in r) for r in rows])
    res = liberty.compare_liberty(parsed, d)
    assert len(res) == 3 and all("cell_fall" in r for r in res), res
    e = copy.deepcopy(parsed)
    e.one("cell", "am_einvp_1").one("pin", "Z").attrs["three_state"] = "(TE)"
    assert len(liberty.compare_liberty(parsed, e)) == 1


def test_writer_refuses_a_held_state_without_both_levels(tmp_path):
    from amstick.characterize.data import CellData, LeakState
    from amstick.characterize.spec import get_spec
    spec = get_spec("am_einvp_1")
    st = [LeakState({"A": 0, "TE": 0}, "!A&!TE", 1.0, 1.0, {}, {"Z": 0}),
          LeakState({"A": 0, "TE": 0}, "!A&!TE", 2.0, 2.0, {}, {"Z": 0})]
    cd = CellData(spec, corners.get("tt"), tmp_path / "x.spice", tmp_path, corners.SLEWS, corners.LOADS, [], {}, st)
    with pytest.raises(CheckError, match="held at 1"):
        liberty.liberty_text("x", corners.get("tt"), [cd])


def _cd(tmp_path, slews, loads, name="am_inv_1"):
    from amstick.characterize.data import CellData
    from amstick.characterize.spec import get_spec
    return CellData(get_spec(name), corners.get("tt"), tmp_path / "x.spice", tmp_path, tuple(slews), tuple(loads),
                    [], {}, [])


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_pin_limits_are_the_greatest_characterized_point_in_either_order(tmp_path, order):
    """max_transition and max_capacitance are the greatest input transition and load characterized, whichever
    order the points come in (unequal values; min, the first or the last point would each be wrong once)."""
    slews, loads = (0.01, 0.9, 0.3)[::order], (0.0005, 0.2, 0.04)[::order]
    assert liberty.pin_limits(_cd(tmp_path, slews, loads)) == (0.9, 0.2)
    with pytest.raises(CheckError, match="no characterized"):
        liberty.pin_limits(_cd(tmp_path, (), loads))


@pytest.mark.parametrize("order", [1, -1], ids=["small-first", "large-first"])
def test_default_max_transition_is_the_greatest_of_the_cells_in_either_order(tmp_path, order):
    """default_max_transition over two cells characterized to unequal greatest transitions (0.5 and 1.5 ns), given
    in both orders: the greater one, 1.5."""
    cells = [_cd(tmp_path, (0.02, 0.1, 0.5), corners.LOADS), _cd(tmp_path, (0.01, 1.5, 0.2), corners.LOADS,
                                                                    "am_einvp_1")][::order]
    assert liberty.default_max_transition(cells) == 1.5
    with pytest.raises(CheckError, match="no characterized cell"):
        liberty.default_max_transition([])
