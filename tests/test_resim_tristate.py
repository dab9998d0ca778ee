"""The independent re-simulation (amstick.verify.resim) on the three-state cell am_einvp_1 and on every Liberty entry
type it brought: the three_state_enable and three_state_disable groups (tables, related_pin, timing_sense,
timing_type), pin Z's `three_state` condition, the TE internal power per `when`, pin capacitance of A and TE, and
leakage per state (TE = 0: the larger of Z held at 0 and at 1).

The cell is built from its stick file and extracted (C-only, Magic) once per session into a folder of this module;
every entry type is simulated once (module fixture `meas`, tt) and judged against the committed
lib/amstick__tt_025C_1v80.lib and against damaged copies of it written to tmp_path by the functions below (each a
small deliberate change of the am_einvp_1 cell group). A damaged copy must fail items that the committed file
passes.
"""
from __future__ import annotations

import re

import pytest

from amstick import cells as registry
from amstick.block import spec as block_spec
from amstick.util import BUILD, ROOT, CheckError
from amstick.verify import resim
from tests.charz_garble import NGSPICE_OUTPUT, garbled_ngspice_output

CELL = "am_einvp_1"
CORNER = "tt"
LIB = ROOT / "lib" / "amstick__tt_025C_1v80.lib"
POINTS = [(0, 0), (0, 2), (1, 1), (2, 0), (2, 2)]       # the four corners of the 3 x 3 table and its middle
WORK = BUILD / "test" / "resim_tristate"


# ------------------------------------------------------------------------------------------
# fixtures
# ------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def pex(cells):
    from amstick.signoff import extract
    return extract.extract_pex(cells[CELL].dir, CELL, WORK / "pex")


@pytest.fixture(scope="module")
def block():
    """The routed block's points: every input transition and output load of the block specification."""
    return resim.block_points(block_spec.read_spec())


@pytest.fixture(scope="module")
def meas(pex, block):
    return resim.measure_cell(pex, LIB, CELL, CORNER, WORK / "meas", POINTS, block)


@pytest.fixture(scope="module")
def base(meas):
    return resim.compare_cell(meas, LIB)


def failing(results) -> set[str]:
    return {f"{r.check}: {it.name}" for r in results for it in r.failures}


def new_failures(meas, base, path) -> set[str]:
    return failing(resim.compare_cell(meas, path)) - failing(base)


def find(results, check, name):
    hits = [it for r in results if r.check == check for it in r.items if it.name == name]
    assert len(hits) == 1, (check, name, [it.name for r in results if r.check == check for it in r.items])
    return hits[0]


# ------------------------------------------------------------------------------------------
# damage helpers: small changes to the am_einvp_1 cell group of a copy of the committed Liberty
# ------------------------------------------------------------------------------------------

def _close(text: str, open_brace: int) -> int:
    depth = 0
    for k in range(open_brace, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return k + 1
    raise AssertionError("unbalanced braces")


def _groups(text: str, opener: str) -> list[tuple[int, int]]:
    """(start, end) of every group opened by `opener` (e.g. 'timing () {')."""
    out, i = [], 0
    while True:
        i = text.find(opener, i)
        if i < 0:
            return out
        j = _close(text, text.index("{", i))
        out.append((i, j))
        i = j


def edit_cell(fn):
    """A damage that applies fn to the text of the am_einvp_1 cell group only."""
    def damage(text):
        i = text.index(f'cell ("{CELL}")')
        j = _close(text, text.index("{", i))
        return text[:i] + fn(text[i:j]) + text[j:]
    return damage


def edit_timing(related: str, ttype: str, fn):
    """A damage that applies fn to the one timing group of the cell with that related_pin and timing_type."""
    def on_cell(cell):
        hits = [(a, b) for a, b in _groups(cell, "timing () {")
                if f'related_pin : "{related}";' in cell[a:b] and f'timing_type : "{ttype}";' in cell[a:b]]
        assert len(hits) == 1, (related, ttype)
        a, b = hits[0]
        return cell[:a] + fn(cell[a:b]) + cell[b:]
    return edit_cell(on_cell)


def edit_power(related: str, when: str | None, fn):
    def on_cell(cell):
        hits = [(a, b) for a, b in _groups(cell, "internal_power () {")
                if f'related_pin : "{related}";' in cell[a:b]
                and ((f'when : "{when}";' in cell[a:b]) if when else "when :" not in cell[a:b])]
        assert len(hits) == 1, (related, when)
        a, b = hits[0]
        return cell[:a] + fn(cell[a:b]) + cell[b:]
    return edit_cell(on_cell)


def _table(group: str, name: str) -> tuple[int, int]:
    m = re.search(rf'\b{name} \("\w+"\) \{{.*?values \((.*?)\);', group, re.S)
    assert m, name
    return m.start(1), m.end(1)


def get_rows(group: str, name: str) -> list[list[float]]:
    a, b = _table(group, name)
    return [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]+)"', group[a:b])]


def put_rows(group: str, name: str, rows) -> str:
    a, b = _table(group, name)
    return group[:a] + ", ".join('"' + ", ".join(f"{v:.9g}" for v in r) + '"' for r in rows) + group[b:]


def scale_table(name: str, k: float):
    return lambda g: put_rows(g, name, [[v * k for v in r] for r in get_rows(g, name)])


def set_entry(name: str, point, value: float):
    def fn(g):
        rows = get_rows(g, name)
        rows[point[0]][point[1]] = value
        return put_rows(g, name, rows)
    return fn


def rename_tables(a: str, b: str):
    """Swap two tables of a group by exchanging their names."""
    return lambda g: re.sub(rf"\b({a}|{b}) \(", lambda m: (b if m.group(1) == a else a) + " (", g)


def sub_once(old: str, new: str):
    def fn(g):
        assert g.count(old) == 1, old
        return g.replace(old, new)
    return fn


def leak_block(cell: str, when: str) -> tuple[int, int]:
    hits = [(a, b) for a, b in _groups(cell, "leakage_power () {") if f'when : "{when}";' in cell[a:b]]
    assert len(hits) == 1, when
    return hits[0]


def set_leak(when: str, value_fn):
    """A damage that sets the `value` of the leakage_power group of that `when` to value_fn(group text)."""
    def on_cell(cell):
        a, b = leak_block(cell, when)
        g = cell[a:b]
        return cell[:a] + re.sub(r"\bvalue : [-0-9.eE+]+;", f"value : {value_fn(g):.9g};", g) + cell[b:]
    return edit_cell(on_cell)


def held(group: str, lvl: int) -> float:
    return float(re.search(rf"amstick_leakage_held_{lvl} : ([-0-9.eE+]+);", group).group(1))


def write(tmp_path, damage) -> "object":
    p = tmp_path / "damaged.lib"
    new = damage(LIB.read_text())
    assert new != LIB.read_text()
    p.write_text(new)
    return p


# ------------------------------------------------------------------------------------------
# the committed Liberty passes, and covers every entry type
# ------------------------------------------------------------------------------------------

def test_committed_liberty_passes_every_entry_type(base):
    """Every item but those at the block's points, which miss (test_block_points_miss_on_the_3x3_grid)."""
    bad = [f"{r.check}: {it.line()}" for r in base if r.check != "block_point" for it in r.failures]
    assert not bad, "\n".join(bad)
    checks = [r.check for r in base]
    assert checks.count("capacitance") == 2                      # A and TE
    for c in ("coverage", "timing_groups", "three_state", "function", "arc", "internal_power", "three_state_arcs",
              "leakage", "leakage_more", "block_point"):
        assert c in checks, c


def test_every_three_state_item_is_compared(base):
    names = {it.name for r in base if r.check == "three_state_arcs" for it in r.items}
    for kind, tables in (("three_state_enable", ("cell_rise", "cell_fall", "rise_transition", "fall_transition")),
                         ("three_state_disable", ("cell_rise", "cell_fall"))):
        assert f"{kind} TE->Z: timing_sense" in names
        for t in tables:
            for pt in POINTS:
                assert f"{kind} TE->Z {t}{list(pt)}" in names, (kind, t, pt)
    for when, rise, fall in (("!A", "enable", "disable"), ("A", "disable", "enable")):
        for pt in POINTS:
            assert f"internal_power TE->Z when {when} rise_power ({rise}){list(pt)}" in names
            assert f"internal_power TE->Z when {when} fall_power ({fall}){list(pt)}" in names


def test_three_state_is_measured_not_read(meas):
    """The drive table comes from the simulation: Z lets go exactly when TE = 0 (states ordered A, TE)."""
    assert meas.drive.inputs == ["A", "TE"]
    assert {bits: hz for (p, bits), hz in meas.drive.table.items()} == \
        {(0, 0): True, (0, 1): False, (1, 0): True, (1, 1): False}


def test_side_inputs_come_from_the_definition():
    d = registry.get(CELL)
    assert resim.side_states(d, "A", "Z", "function") == [{"TE": 1}]
    assert resim.side_states(d, "TE", "Z", "any") == [{"A": 0}, {"A": 1}]
    assert resim.enable_setup(d, "TE", "Z") == ({1: {"A": 0}, 0: {"A": 1}}, "rise")
    assert resim.expected_sense(resim.ENABLE, "rise") == "positive_unate"
    assert resim.expected_sense(resim.DISABLE, "fall") == "negative_unate"


def test_test_points_separate_what_the_damages_swap(meas):
    """The swaps below are only visible where the two swapped figures differ by more than twice the allowance."""
    (m,) = meas.three_state
    v = m.values
    for pt in POINTS:
        for kind in (resim.DISABLE, resim.ENABLE):
            r, f = v[(kind, pt, "cell_rise")], v[(kind, pt, "cell_fall")]
            assert abs(r - f) > 2 * max(resim.timing_allowance(r), resim.timing_allowance(f)), (kind, pt)
    for when, st in meas.leak.states.items():
        if "held" in st:
            lo, hi = sorted(x["sources"] for x in st["held"].values())
            assert hi - lo > 2 * resim.leak_allowance(hi), when


def test_between_point_is_the_bilinear_value(base):
    """The A->Z point between grid points is compared with the Liberty's bilinear interpolation of its four
    neighbours (transition index 1; load midway between index 1 and 2)."""
    text = LIB.read_text()
    i = text.index(f'cell ("{CELL}")')
    cell = text[i:_close(text, text.index("{", i))]
    (g,) = [cell[a:b] for a, b in _groups(cell, "timing () {") if 'related_pin : "A";' in cell[a:b]]
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        rows = get_rows(g, name)
        want = 0.5 * (rows[1][1] + rows[1][2]) * 1e-9
        it = find(base, "arc", f"{name}[1, 1.5]")
        assert it.liberty == pytest.approx(want, rel=1e-12)


# ------------------------------------------------------------------------------------------
# the routed block's points: the simulation against OpenSTA's own figures
# ------------------------------------------------------------------------------------------

def _block_result(results):
    (r,) = [r for r in results if r.check == "block_point"]
    return r


def _az_tables():
    lib = resim.Liberty(LIB)
    return lib, lib.timing_tables(CELL, "A", "Z")[1]


def test_block_points_lie_between_grid_points(block):
    """Six points (3 input transitions x 2 output loads of the specification), each strictly between grid points
    on both indices of the A->Z tables."""
    assert len(block) == 6 and len(set(block)) == 6
    lib = resim.Liberty(LIB)
    for i, j in resim.block_positions(lib, CELL, "A", "Z", block):
        assert isinstance(i, float) and isinstance(j, float) and i != int(i) and j != int(j), (i, j)


def test_block_point_figures_are_openstas_reading_of_the_table(base, block):
    """Every quantity at every block point is compared once, and OpenSTA's figure is the table's bilinear value at
    that point (this package's own reading) within the report's 6 digits: the figure compared is the one OpenSTA
    times the block with."""
    r = _block_result(base)
    lib, tables = _az_tables()
    assert len(r.items) == 4 * len(block)
    for tr, cl in block:
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            it = find(base, "block_point", f"A->Z {name} at {tr * 1e9:g} ns, {cl * 1e12:g} pF (OpenSTA)")
            own = tables[name].interpolate(tr / lib.time_unit, cl / lib.cap_unit) * lib.time_unit
            assert it.liberty == pytest.approx(own, abs=1e-6 * lib.time_unit), (name, tr, cl)
            assert it.allowed == resim.timing_allowance(it.measured)


def test_block_points_miss_on_the_3x3_grid(base):
    """A finding, kept as a listed miss: on the committed 3 x 3 tables the value OpenSTA interpolates at the block's
    points misses the simulation by more than the arc's tolerance; at tt every A->Z cell_fall item fails (OpenSTA
    faster), while every cell_rise item passes (the damages below move those)."""
    r = _block_result(base)
    assert not r.passed
    for it in r.items:
        if " cell_fall " in it.name:
            assert not it.passed and it.liberty < it.measured, it.line()
        if " cell_rise " in it.name:
            assert it.passed, it.line()


def _plant_block(meas, base, k_table: str, grid, factor: float):
    """(item name, damage): the grid value `grid` of A->Z `k_table` set so that OpenSTA's bilinear value at the
    block point that weighs that grid value most lies factor x the allowance from the re-simulated value."""
    lib, tables = _az_tables()
    t = tables[k_table]
    unit = resim.Table(t.index_1, t.index_2, [[1.0 if (i, j) == grid else 0.0 for j in range(len(t.index_2))]
                                              for i in range(len(t.index_1))])
    (m,) = meas.block
    weights = {p: unit.interpolate(tr / lib.time_unit, cl / lib.cap_unit) for p, (tr, cl) in m.setup.points.items()}
    pt = max(weights, key=weights.get)
    tr, cl = m.setup.points[pt]
    name = f"A->Z {k_table} at {tr * 1e9:g} ns, {cl * 1e12:g} pF (OpenSTA)"
    it = find(base, "block_point", name)
    now = t.interpolate(tr / lib.time_unit, cl / lib.cap_unit)
    want = (it.measured + factor * it.allowed) / lib.time_unit
    value = t.values[grid[0]][grid[1]] + (want - now) / weights[pt]
    return name, edit_timing("A", "combinational", set_entry(k_table, grid, value))


@pytest.mark.parametrize("factor,fails", [(1.02, True), (-1.02, True), (0.98, False), (-0.98, False)])
def test_block_point_at_tolerance(meas, base, tmp_path, factor, fails):
    """A->Z cell_rise at grid point (2, 1), which no grid test point and no point of BETWEEN reads, planted so that
    OpenSTA's value at the block point weighing it most lies 1.02 x the allowance above and below the simulation
    (fails, alone) and 0.98 x (passes)."""
    name, damage = _plant_block(meas, base, "cell_rise", (2, 1), factor)
    new = new_failures(meas, base, write(tmp_path, damage))
    assert sorted(new) == ([f"block_point: {name}"] if fails else []), sorted(new)


def test_grid_value_only_the_block_points_read_fails_there_alone(meas, base, tmp_path):
    """A->Z cell_rise[2][1] x 1.3 (a grid value neither the grid test points nor BETWEEN read): new failures, every
    one of them at a block point."""
    new = new_failures(meas, base, write(tmp_path, DAMAGE["A->Z grid value only the block points read "
                                                          "(cell_rise[2][1] x 1.3)"][0]))
    assert new and all(n.startswith("block_point: A->Z cell_rise at ") for n in new), sorted(new)


def test_no_block_point_cannot_pass(pex, tmp_path):
    with pytest.raises(CheckError, match="no block point"):
        resim.measure_cell(pex, LIB, CELL, CORNER, tmp_path, POINTS, [])


# OpenSTA's output changed by a stand-in program on PATH that runs the real OpenSTA into out.txt (rc: its exit
# status): (shell tail, the CheckError it must give; None: the run gives the figures it gave before)
STA_OUTPUT = {
    "unchanged": ("cat out.txt; exit $rc", None),
    "no end marker": ("grep -v '^AMSTICK_DONE$' out.txt; exit $rc", "did not finish"),
    "an error line": ("sed 's/^AMSTICK_DONE$/Error: garbled by the test\\nAMSTICK_DONE/' out.txt; exit $rc",
                      "reported errors"),
    "a warning line": ("sed 's/^AMSTICK_POINT p1$/Warning: garbled by the test\\nAMSTICK_POINT p1/' out.txt; "
                       "exit $rc", "reported errors"),
    "non-zero exit": ("cat out.txt; exit 3", "exited with status 3"),
    "a delay missing": ("sed '0,/^Delay = /{//d}' out.txt; exit $rc", "0 delay figures"),
    "a slew not a number": ("sed '0,/^Slew = /s/^Slew = .*/Slew = 0.1x/' out.txt; exit $rc", "not a number"),
    "a delay nan": ("sed '0,/^Delay = /s/^Delay = .*/Delay = nan/' out.txt; exit $rc", "not a finite number"),
    "a slew with no number": ("sed '0,/^Slew = /s/^Slew = .*/Slew = /' out.txt; exit $rc", "not a number"),
    "another transition timed": ("sed '0,/input_net_transition = /s/input_net_transition = [0-9.]*/"
                                 "input_net_transition = 0.123456/' out.txt; exit $rc", "OpenSTA timed transition"),
    "another load timed": ("sed '0,/total_output_net_capacitance = /s/total_output_net_capacitance = [0-9.]*/"
                           "total_output_net_capacitance = 0.123456/' out.txt; exit $rc", "OpenSTA timed load"),
    "a point missing": ("sed '/^AMSTICK_POINT p0$/d' out.txt; exit $rc", "no section for point p0"),
    "another cell": ("sed 's/^Cell: am_einvp_1$/Cell: am_inv_1/' out.txt; exit $rc", "report names cell"),
    "an arc missing": ("sed 's/^A v -> Z ^$/A v -> Q ^/' out.txt; exit $rc", "expected"),
}


@pytest.mark.parametrize("garble", sorted(STA_OUTPUT))
def test_garbled_opensta_output_fails(meas, base, tmp_path, monkeypatch, garble):
    import os
    import shutil
    real = shutil.which("sta")
    assert real, "sta not on PATH"
    tail, error = STA_OUTPUT[garble]
    bindir = tmp_path / "bin"
    bindir.mkdir()
    fake = bindir / "sta"
    fake.write_text(f'#!/bin/sh\n# deliberate test bug: OpenSTA output garbled ({garble})\n"{real}" "$@" > out.txt '
                    f'2>&1\nrc=$?\n{tail}\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    (m,) = meas.block
    if error is None:                 # the stand-in program itself changes nothing: the run gives its figures
        r = resim.compare_block(m, LIB, tmp_path / "w")
        assert [(it.name, it.liberty) for it in r.items] == [(it.name, it.liberty) for it in _block_result(base).items]
        return
    with pytest.raises(CheckError, match=re.escape(error)):
        resim.compare_block(m, LIB, tmp_path / "w")


# ------------------------------------------------------------------------------------------
# damaged copies must fail
# ------------------------------------------------------------------------------------------

DAMAGE = {
    "enable cell_rise doubled": (edit_timing("TE", "three_state_enable", scale_table("cell_rise", 2.0)),
                                 "three_state_arcs: three_state_enable TE->Z cell_rise"),
    "enable fall_transition halved": (edit_timing("TE", "three_state_enable", scale_table("fall_transition", 0.5)),
                                      "three_state_arcs: three_state_enable TE->Z fall_transition"),
    "disable cell_rise and cell_fall swapped": (edit_timing("TE", "three_state_disable",
                                                            rename_tables("cell_rise", "cell_fall")),
                                                "three_state_arcs: three_state_disable TE->Z cell_fall"),
    "enable cell_rise and cell_fall swapped": (edit_timing("TE", "three_state_enable",
                                                           rename_tables("cell_rise", "cell_fall")),
                                               "three_state_arcs: three_state_enable TE->Z cell_rise"),
    "enable timing_sense swapped": (edit_timing("TE", "three_state_enable",
                                                sub_once('timing_sense : "positive_unate"',
                                                         'timing_sense : "negative_unate"')),
                                    "three_state_arcs: three_state_enable TE->Z: timing_sense"),
    "disable timing_sense swapped": (edit_timing("TE", "three_state_disable",
                                                 sub_once('timing_sense : "negative_unate"',
                                                          'timing_sense : "positive_unate"')),
                                     "three_state_arcs: three_state_disable TE->Z: timing_sense"),
    "enable written as disable": (edit_timing("TE", "three_state_enable",
                                              sub_once('timing_type : "three_state_enable"',
                                                       'timing_type : "three_state_disable"')),
                                  "timing_groups: timing groups TE->Z three_state_enable"),
    "enable and disable types exchanged": (
        lambda t: edit_timing("TE", "three_state_disable", sub_once('"three_state_disable"', '"three_state_enable"'))(
            edit_timing("TE", "three_state_enable", sub_once('"three_state_enable"', '"three_state_X"'))(t)
        ).replace('"three_state_X"', '"three_state_disable"'),
        "three_state_arcs: three_state_enable TE->Z: timing_sense"),
    "leakage !A&!TE written as the smaller": (set_leak("!A&!TE", lambda g: min(held(g, 0), held(g, 1))),
                                              "leakage: leakage[!A&!TE] by sources"),
    "leakage A&!TE written as the smaller": (set_leak("A&!TE", lambda g: min(held(g, 0), held(g, 1))),
                                             "leakage: leakage[A&!TE] by sources"),
    "A->Z related_pin written TE": (edit_timing("A", "combinational", sub_once('related_pin : "A"',
                                                                               'related_pin : "TE"')),
                                    "timing_groups: timing groups A->Z combinational"),
    "related_pin A and TE swapped between A->Z and the enable arc": (
        lambda t: edit_timing("TE", "three_state_enable", sub_once('related_pin : "TE"', 'related_pin : "A"'))(
            edit_timing("A", "combinational", sub_once('related_pin : "A"', 'related_pin : "TE"'))(t)),
        "timing_groups: timing groups TE->Z combinational"),
    "three_state missing": (edit_cell(sub_once('      three_state : "(!TE)";\n', "")),
                            "three_state: Z three_state"),
    "three_state TE instead of !TE": (edit_cell(sub_once('three_state : "(!TE)"', 'three_state : "(TE)"')),
                                      "three_state: Z three_state"),
    "TE power when !A and A exchanged": (
        lambda t: edit_power("TE", "!A", sub_once('when : "!A";', 'when : "A";'))(
            edit_power("TE", "A", sub_once('when : "A";', 'when : "X";'))(t)).replace('when : "X";', 'when : "!A";'),
        "three_state_arcs: internal_power TE->Z when"),
    "TE power doubled (when !A)": (edit_power("TE", "!A", scale_table("rise_power", 2.0)),
                                   "three_state_arcs: internal_power TE->Z when !A rise_power"),
    "TE capacitance doubled": (edit_cell(lambda c: re.sub(r'(pin \("TE"\) \{.*?\n\s*capacitance : )([0-9.eE+-]+)',
                                                          lambda m: m.group(1) + f"{2 * float(m.group(2)):.9g}", c,
                                                          count=1, flags=re.S)),
                               "capacitance: TE.capacitance"),
    "disable rise_transition written as a value": (
        edit_timing("TE", "three_state_disable",
                    lambda g: re.sub(r'(rise_transition \("scalar"\) \{\s*values \(")0("\))', r"\g<1>0.02\g<2>", g)),
        "three_state_arcs: three_state_disable TE->Z: rise_transition"),
    "function written (A)": (edit_cell(sub_once('function : "(!A)"', 'function : "(A)"')), "function: Z function"),
    "internal_power on input pin TE": (edit_cell(sub_once('    pin ("TE") {\n', '    pin ("TE") {\n'
                                                          '      internal_power () {\n        rise_power ("scalar") '
                                                          '{ values ("0.001"); }\n      }\n')),
                                       "coverage: entry am_einvp_1.pin(TE).internal_power"),
    "A->Z arc made conditional (when)": (edit_timing("A", "combinational", sub_once('timing_type : "combinational";',
                                                                                   'timing_type : "combinational";\n'
                                                                                   '        when : "TE";')),
                                         "coverage: entry am_einvp_1.pin(Z).timing().when"),
    "cell_leakage_power doubled": (edit_cell(lambda c: re.sub(
        r"(cell_leakage_power : )([0-9.eE+-]+)", lambda m: m.group(1) + f"{2 * float(m.group(2)):.9g}", c)),
                                   "leakage_more: cell_leakage_power"),
    "held-at-0 figure of !A&!TE halved": (edit_cell(lambda c: re.sub(
        r"(amstick_leakage_held_0 : )([0-9.eE+-]+)", lambda m: m.group(1) + f"{0.5 * float(m.group(2)):.9g}", c,
        count=1)), "leakage_more: leakage[!A&!TE] with the output held at 0"),
    "A->Z grid value off the test points (cell_fall[1][2] x 1.3)": (
        edit_timing("A", "combinational", lambda g: put_rows(g, "cell_fall", [
            [v * 1.3 if (i, j) == (1, 2) else v for j, v in enumerate(r)]
            for i, r in enumerate(get_rows(g, "cell_fall"))])),
        "arc: cell_fall[1, 1.5]"),
    "A->Z grid value only the block points read (cell_rise[2][1] x 1.3)": (
        edit_timing("A", "combinational", lambda g: put_rows(g, "cell_rise", [
            [v * 1.3 if (i, j) == (2, 1) else v for j, v in enumerate(r)]
            for i, r in enumerate(get_rows(g, "cell_rise"))])),
        "block_point: A->Z cell_rise at "),
}


@pytest.mark.parametrize("name", sorted(DAMAGE))
def test_damaged_copy_fails(meas, base, tmp_path, name):
    damage, expect = DAMAGE[name]
    new = new_failures(meas, base, write(tmp_path, damage))
    assert any(n.startswith(expect) for n in new), (name, sorted(new))


# ------------------------------------------------------------------------------------------
# each new entry type at its tolerance, on both sides
# ------------------------------------------------------------------------------------------

PLANTS = [
    # (check, item name, damage building fn(value in Liberty units), Liberty unit)
    ("three_state_arcs", "three_state_enable TE->Z cell_fall[0, 0]",
     lambda v: edit_timing("TE", "three_state_enable", set_entry("cell_fall", (0, 0), v)), 1e-9),
    ("three_state_arcs", "three_state_enable TE->Z rise_transition[1, 1]",
     lambda v: edit_timing("TE", "three_state_enable", set_entry("rise_transition", (1, 1), v)), 1e-9),
    ("three_state_arcs", "three_state_disable TE->Z cell_fall[1, 1]",
     lambda v: edit_timing("TE", "three_state_disable", set_entry("cell_fall", (1, 1), v)), 1e-9),
    ("three_state_arcs", "three_state_disable TE->Z cell_rise[2, 0]",
     lambda v: edit_timing("TE", "three_state_disable", set_entry("cell_rise", (2, 0), v)), 1e-9),
    ("three_state_arcs", "internal_power TE->Z when A fall_power (enable)[0, 2]",
     lambda v: edit_power("TE", "A", set_entry("fall_power", (0, 2), v)), 1e-12),
    ("three_state_arcs", "internal_power TE->Z when !A fall_power (disable)[1, 1]",
     lambda v: edit_power("TE", "!A", set_entry("fall_power", (1, 1), v)), 1e-12),
    ("leakage", "leakage[A&!TE] by sources (larger of the output held at 0 and at 1)",
     lambda v: set_leak("A&!TE", lambda g: v), 1e-9),
]


@pytest.mark.parametrize("check,name,build,unit", PLANTS)
@pytest.mark.parametrize("factor,fails", [(1.02, True), (-1.02, True), (0.98, False), (-0.98, False)])
def test_entry_at_tolerance(meas, base, tmp_path, check, name, build, unit, factor, fails):
    it = find(base, check, name)
    value = (it.measured + factor * it.allowed) / unit
    new = new_failures(meas, base, write(tmp_path, build(value)))
    if check == "leakage":          # the source and the device sum are both compared with the one value
        assert bool(new) == fails, sorted(new)
    else:
        assert sorted(new) == ([f"{check}: {name}"] if fails else []), sorted(new)


# ------------------------------------------------------------------------------------------
# the cell call the main job makes, and benches that cannot give a number
# ------------------------------------------------------------------------------------------

def test_resim_cell_fails_only_at_the_block_points_and_writes_its_report(pex, block, tmp_path):
    """On the committed file the call the main job makes returns failure lines of the block's points alone (the
    listed miss, test_block_points_miss_on_the_3x3_grid): the gate fails."""
    probs = resim.resim_cell(pex, LIB, CELL, CORNER, tmp_path / "cell", POINTS, block)
    assert probs and all(p.startswith("block_point: FAIL A->Z ") for p in probs), probs
    rep = (tmp_path / "cell" / "resim_report.txt").read_text()
    for c in ("three_state_arcs", "three_state", "timing_groups", "leakage", "capacitance", "arc", "internal_power"):
        assert f"resim {c} {CELL} {CORNER}: PASS" in rep, c
    assert f"resim block_point {CELL} {CORNER}: FAIL" in rep


def test_resim_cell_reports_a_damaged_copy_as_failure_lines(pex, block, tmp_path):
    bad = write(tmp_path, DAMAGE["related_pin A and TE swapped between A->Z and the enable arc"][0])
    probs = resim.resim_cell(pex, bad, CELL, CORNER, tmp_path / "cell", POINTS, block)
    assert any(p.startswith("timing_groups: FAIL timing groups A->Z combinational") for p in probs), probs


def test_wrong_enable_edge_cannot_give_a_number(pex, tmp_path):
    """A bench told that TE enables on its fall sees no output move: CheckError, never a figure."""
    with pytest.raises(CheckError):
        resim.measure_three_state(pex, LIB, CELL, "TE", "Z", CORNER, tmp_path, [(0, 0)],
                                  {1: {"A": 0}, 0: {"A": 1}}, "fall")


def test_missing_held_input_fails(pex, tmp_path):
    with pytest.raises(CheckError, match="needs a held value"):
        resim.measure_three_state(pex, LIB, CELL, "TE", "Z", CORNER, tmp_path, [(0, 0)], {1: {}, 0: {"A": 1}}, "rise")


def test_floating_output_leakage_needs_an_output(pex, tmp_path):
    with pytest.raises(CheckError, match="only an output can float"):
        resim.measure_leakage(pex, LIB, CELL, CORNER, tmp_path, {"A": "!TE"})


def test_undecided_drive_fails(monkeypatch, pex, tmp_path):
    """A current between the on and off limits is no verdict."""
    from amstick.verify.resim import threestate
    monkeypatch.setattr(threestate, "DRIVE_ON_I", 1.0)          # every driven state now falls between the limits
    with pytest.raises(CheckError, match="undecided"):
        threestate.measure_drive(pex, LIB, CELL, CORNER, tmp_path)


# ------------------------------------------------------------------------------------------
# the reader's new look-ups
# ------------------------------------------------------------------------------------------

def test_interpolation_is_bilinear_inside_the_grid():
    t = resim.Table([0.0, 1.0, 3.0], [0.0, 2.0], [[0.0, 2.0], [10.0, 14.0], [30.0, 50.0]])
    assert t.interpolate(0.5, 1.0) == pytest.approx(0.25 * (0 + 2 + 10 + 14))
    assert t.interpolate(2.0, 2.0) == pytest.approx(0.5 * (14 + 50))
    assert t.value((1, 0.5)) == pytest.approx(12.0)
    assert t.value((2, 1)) == 50.0
    for x1, x2 in ((-0.1, 0.0), (3.1, 0.0), (0.0, 2.5)):
        with pytest.raises(CheckError):
            t.interpolate(x1, x2)
    with pytest.raises(CheckError):
        t.position(2.5, 1)


def test_reader_reads_the_new_entry_types():
    lib = resim.Liberty(LIB)
    assert lib.three_state(CELL, "Z") == "(!TE)"
    assert lib.three_state(CELL, "A") is None
    assert len(lib.arc_groups(CELL, "TE", "Z", "three_state_enable")) == 1
    (g,) = lib.arc_groups(CELL, "TE", "Z", "three_state_disable")
    assert lib.scalar(g.children("rise_transition")[0]) == 0.0
    assert set(lib.group_tables(g, ("cell_rise", "cell_fall", "rise_transition"))) == {"cell_rise", "cell_fall"}
    assert sorted(w for w, _ in lib.power_groups(CELL, "TE", "Z")) == ["!A", "A"]


def test_attribute_item():
    ok, bad = resim.AttrItem("x", "1", "1"), resim.AttrItem("y", "1", "2")
    assert ok.passed and not bad.passed and bad.ratio == float("inf")
    assert bad.line().startswith("FAIL y")
    assert resim.worst_item([ok, bad]) is bad


@pytest.mark.parametrize("cell", [c.name for c in registry.logic() if not c.sequential])
def test_every_entry_of_each_committed_cell_is_known(cell):
    """The coverage check passes on every cell of the committed Liberty (every logic cell but the sequential
    ones, whose Liberty is not built: UNMET.md latz:liberty): nothing in it goes unseen."""
    r = resim.compare_coverage(cell, LIB, CORNER)
    assert r.passed, r.report()


# ngspice's output garbled (tests/charz_garble.py) on both new decks
BENCHES = {
    "drive": ("i_z_d1h0", lambda w: resim.measure_drive(CDL, LIB, CELL, CORNER, w)),
    "three-state": ("tdis_p0_0_d", lambda w: resim.measure_three_state(CDL, LIB, CELL, "TE", "Z", CORNER, w, [(0, 0)],
                                                                         {1: {"A": 0}, 0: {"A": 1}}, "rise")),
}
CDL = ROOT / "labs" / CELL / f"{CELL}.cdl"        # the schematic netlist: enough to run the decks


@pytest.mark.parametrize("bench", sorted(BENCHES))
@pytest.mark.parametrize("garble", sorted(NGSPICE_OUTPUT))
def test_garbled_ngspice_output_fails(tmp_path, monkeypatch, bench, garble):
    name, run = BENCHES[bench]
    path, error = garbled_ngspice_output(tmp_path, garble, name)
    monkeypatch.setenv("PATH", path)
    if error is None:                 # the stand-in program itself changes nothing: the run gives its figures
        run(tmp_path / "w")
        return
    with pytest.raises(CheckError, match=re.escape(error)):
        run(tmp_path / "w")
