"""Tests of the independent re-simulation bench (amstick.verify.resim).

The stand-in netlist and Liberty live in tests/cases/resim/. Simulations run once per module
(fixtures below) and are judged against damaged copies of the stand-in Liberty written to tmp_path.
"""
from __future__ import annotations

import math
import random
import re
from pathlib import Path

import pytest

from amstick import corners, kit
from amstick.block import spec as block_spec
from amstick.tools import runner
from amstick.verify import resim
from amstick import util
from amstick.util import CheckError
from tests.charz_garble import NGSPICE_OUTPUT, garbled_ngspice_output

CASES = Path(__file__).resolve().parent / "cases" / "resim"
NETLIST = CASES / "am_inv_1_standin.spice"
LIB = CASES / "am_inv_1_standin_tt.lib"
CELL = "am_inv_1"
POINTS = [(0, 1), (1, 2), (2, 0)]      # off-diagonal, so a transposed table shows
WORK = util.BUILD / "resim" / "pytest"

UNIT = {"s": 1e-9, "J": 1e-12, "F": 1e-12, "W": 1e-9}   # SI per stand-in Liberty unit
VDD = corners.get("tt").vdd                              # the stand-in Liberty's corner


# ------------------------------------------------------------------------------------------
# fixtures: one ngspice session each
# ------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def arc():
    return resim.resim_arc(NETLIST, LIB, CELL, "A", "Y", "tt", WORK, points=POINTS)


@pytest.fixture(scope="module")
def power():
    return resim.resim_internal_power(NETLIST, LIB, CELL, "A", "Y", "tt", WORK, points=POINTS)


@pytest.fixture(scope="module")
def cap():
    return resim.resim_capacitance(NETLIST, LIB, CELL, "A", "tt", WORK)


@pytest.fixture(scope="module")
def leak():
    return resim.resim_leakage(NETLIST, LIB, CELL, "tt", WORK)


@pytest.fixture(scope="module")
def blk():
    """A->Y at the routed block's points (every input transition and output load of the block specification),
    against OpenSTA's figures from the stand-in Liberty."""
    return resim.resim_block(NETLIST, LIB, CELL, "A", "Y", "tt", WORK / "block",
                             resim.block_points(block_spec.read_spec()))


# ------------------------------------------------------------------------------------------
# helpers that damage copies of the stand-in Liberty
# ------------------------------------------------------------------------------------------

def text() -> str:
    return LIB.read_text()


def write(tmp_path, body: str, name="damaged.lib") -> Path:
    p = tmp_path / name
    p.write_text(body)
    return p


def _table_span(body: str, name: str):
    m = re.search(rf"\b{name} \(\w+\) \{{\s*values \((.*?)\);", body, re.S)
    assert m, name
    return m


def get_table(body: str, name: str) -> list[list[float]]:
    m = _table_span(body, name)
    return [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', m.group(1))]


def set_table(body: str, name: str, rows) -> str:
    m = _table_span(body, name)
    new = ", \\\n                  ".join('"' + ", ".join(f"{v:.9g}" for v in r) + '"' for r in rows)
    return body[:m.start(1)] + new + body[m.end(1):]


def edit_table(body: str, name: str, fn) -> str:
    return set_table(body, name, [[fn(v) for v in r] for r in get_table(body, name)])


def set_entry(body: str, name: str, point, value: float) -> str:
    rows = get_table(body, name)
    rows[point[0]][point[1]] = value
    return set_table(body, name, rows)


def set_cap(body: str, attr: str, value: float) -> str:
    new, n = re.subn(rf"(\n\s*{attr} : )[-0-9.eE+]+;", lambda m: f"{m.group(1)}{value:.9g};", body)
    assert n == 1, attr
    return new


def get_leak(body: str, when: str) -> float:
    for blk in re.findall(r"leakage_power \(\) \{(.*?)\}", body, re.S):
        if re.search(rf'when : "{re.escape(when)}";', blk):
            return float(re.search(r"value : ([-0-9.eE+]+);", blk).group(1))
    raise AssertionError(when)


def set_leak(body: str, when: str, value: float) -> str:
    def sub(m):
        blk = m.group(1)
        if re.search(rf'when : "{re.escape(when)}";', blk):
            blk = re.sub(r"value : [-0-9.eE+]+;", f"value : {value:.9g};", blk)
        return f"leakage_power () {{{blk}}}"
    return re.sub(r"leakage_power \(\) \{(.*?)\}", sub, body, flags=re.S)


def drop_group(body: str, opener: str) -> str:
    """Remove the group that starts with `opener` (brace matched)."""
    i = body.index(opener)
    j = body.index("{", i)
    depth = 0
    for k in range(j, len(body)):
        depth += {"{": 1, "}": -1}.get(body[k], 0)
        if depth == 0:
            return body[:i] + body[k + 1:]
    raise AssertionError("unbalanced")


def item(result, name):
    hits = [it for it in result.items if it.name == name]
    assert len(hits) == 1, name
    return hits[0]


# ------------------------------------------------------------------------------------------
# the stand-in passes, end to end
# ------------------------------------------------------------------------------------------

def test_standin_arc_passes(arc):
    assert arc.passed, arc.report()
    assert len(arc.items) == 4 * len(POINTS)


def test_standin_internal_power_passes(power):
    assert power.passed, power.report()
    assert len(power.items) == 2 * len(POINTS)


def test_standin_capacitance_passes(cap):
    assert cap.passed, cap.report()
    assert {it.name for it in cap.items} == {f"A.{a} by {w}" for w in ("RC", "AC")
                                             for a in ("capacitance", "rise_capacitance", "fall_capacitance")}


def test_standin_leakage_passes(leak):
    assert leak.passed, leak.report()
    assert len(leak.items) == 4


def test_test_points_separate_rise_from_fall(arc, power):
    """The swap tests only mean something where rise and fall differ by more than twice the tolerance."""
    v = arc.measurement.values
    for pt in POINTS:
        for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
            r, f = v[(pt, a)], v[(pt, b)]
            assert abs(r - f) > 2 * max(resim.timing_allowance(r), resim.timing_allowance(f)), (pt, a)
        r, f = v[(pt, "rise_power")], v[(pt, "fall_power")]
        assert abs(r - f) > 2 * max(resim.energy_allowance(r), resim.energy_allowance(f))


def test_internal_energy_definition(power):
    """rise/fall_power = energy from the VDD-level pg sources over the edge - C_load*VDD^2/2; on an
    output rise those sources give at least the load's C*VDD^2."""
    v, pts = power.measurement.values, power.measurement.setup.points
    for pt, (tr, cl) in pts.items():
        for e in ("rise", "fall"):
            assert v[(pt, f"{e}_power")] == pytest.approx(v[(pt, f"{e}_supply_energy")] - 0.5 * cl * VDD ** 2)
        assert cl * VDD ** 2 < v[(pt, "rise_supply_energy")] < cl * VDD ** 2 + 20e-15
        assert abs(v[(pt, "fall_supply_energy")]) < 5e-15


def test_input_ramp_matches_the_liberty_transition(arc):
    """In the deck, the 20-80 % part of each input ramp lasts exactly the table's input transition."""
    deck = (WORK.resolve() / "arc_tt" / "transitions.cir").read_text()
    seen = 0
    for (i, j), (tr, cl) in arc.measurement.setup.points.items():
        for e in "rf":
            m = re.search(rf"^vin_{i}_{j}_{e} \S+ 0 PWL\(0 \S+ (\S+) \S+ (\S+) \S+\)$", deck, re.M)
            t0, t1 = float(m.group(1)), float(m.group(2))
            assert (t1 - t0) * (0.8 - 0.2) == pytest.approx(tr, rel=1e-6)
            seen += 1
    assert seen == 2 * len(POINTS)


def _odd_thresholds(tmp_path) -> Path:
    body = text()
    for k, v in (("slew_lower_threshold_pct_rise", 10), ("slew_upper_threshold_pct_rise", 90),
                 ("slew_lower_threshold_pct_fall", 30), ("slew_upper_threshold_pct_fall", 70),
                 ("input_threshold_pct_rise", 40), ("input_threshold_pct_fall", 60),
                 ("output_threshold_pct_rise", 45), ("output_threshold_pct_fall", 55),
                 ("slew_derate_from_library", 0.8)):
        body, n = re.subn(rf"{k} : [0-9.]+;", f"{k} : {v};", body)
        assert n == 1, k
    return write(tmp_path, body, "odd.lib")


def test_decks_follow_the_liberty_thresholds(tmp_path, monkeypatch):
    """Unequal thresholds and a slew derate: the decks are read back (ngspice is kept off PATH, and
    the call fails for that reason after writing them)."""
    lib = _odd_thresholds(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="ngspice"):
        resim.measure_transitions(NETLIST, lib, CELL, "A", "Y", "tt", tmp_path, [(1, 2)])
    deck = (tmp_path / "arc_tt" / "transitions.cir").read_text()
    # 0.1 ns table transition, derate 0.8: 10-90 % rise ramp 0.1 ns, 30-70 % fall ramp 0.2 ns
    assert re.search(r"^vin_1_2_r a_1_2_r 0 PWL\(0 0 1.000000e-10 0 2.000000e-10 1.8\)$", deck, re.M)
    assert re.search(r"^vin_1_2_f a_1_2_f 0 PWL\(0 1.8 1.000000e-10 1.8 3.000000e-10 0\)$", deck, re.M)
    assert "meas tran dly_1_2_r TRIG v(a_1_2_r) VAL=0.72 RISE=1 TARG v(y_1_2_r) VAL=0.99 FALL=1" in deck
    assert "meas tran dly_1_2_f TRIG v(a_1_2_f) VAL=1.08 FALL=1 TARG v(y_1_2_f) VAL=0.81 RISE=1" in deck
    assert "meas tran slw_1_2_r TRIG v(y_1_2_r) VAL=1.26 FALL=1 TARG v(y_1_2_r) VAL=0.54 FALL=1" in deck
    assert "meas tran slw_1_2_f TRIG v(y_1_2_f) VAL=0.18 RISE=1 TARG v(y_1_2_f) VAL=1.62 RISE=1" in deck
    with pytest.raises(CheckError, match="ngspice"):
        resim.measure_capacitance(NETLIST, lib, CELL, "A", "tt", tmp_path)
    deck = (tmp_path / "cap_tt" / "capacitance.cir").read_text()
    assert "meas tran tpin_r WHEN v(a_r)=0.72 RISE=1" in deck
    assert "meas tran tpin_f WHEN v(a_f)=1.08 FALL=1" in deck


def test_leakage_states_differ_and_two_ways_agree(leak):
    s = leak.measurement.states
    a, na = s["A"]["sources"], s["!A"]["sources"]
    assert abs(a - na) > 2 * max(resim.leak_allowance(a), resim.leak_allowance(na))
    for st in s.values():
        assert math.isclose(st["sources"], st["devices"], rel_tol=resim.LEAK_WAYS_REL)
    # the n-well source carries most of the A state's leakage: counting VPWR alone would be wrong
    assert s["A"]["by_source"]["vvpb_s0"] > 0.9 * a


# ------------------------------------------------------------------------------------------
# damaged copies fail
# ------------------------------------------------------------------------------------------

def test_cell_rise_halved_fails(arc, tmp_path):
    r = resim.compare_arc(arc.measurement, write(tmp_path, edit_table(text(), "cell_rise", lambda v: v / 2)))
    assert not r.passed
    assert {it.name for it in r.failures} == {f"cell_rise{list(p)}" for p in POINTS}


def test_cell_rise_doubled_fails(arc, tmp_path):
    r = resim.compare_arc(arc.measurement, write(tmp_path, edit_table(text(), "cell_rise", lambda v: v * 2)))
    assert not r.passed


def test_rise_and_fall_swapped_fails(arc, tmp_path):
    body = text()
    rise, fall = get_table(body, "cell_rise"), get_table(body, "cell_fall")
    body = set_table(set_table(body, "cell_rise", fall), "cell_fall", rise)
    r = resim.compare_arc(arc.measurement, write(tmp_path, body))
    assert not r.passed
    assert {it.name for it in r.failures} == {f"cell_{e}{list(p)}" for p in POINTS for e in ("rise", "fall")}


def test_transitions_swapped_fails(arc, tmp_path):
    body = text()
    rise, fall = get_table(body, "rise_transition"), get_table(body, "fall_transition")
    body = set_table(set_table(body, "rise_transition", fall), "fall_transition", rise)
    assert not resim.compare_arc(arc.measurement, write(tmp_path, body)).passed


def test_rise_transition_doubled_fails(arc, tmp_path):
    r = resim.compare_arc(arc.measurement,
                          write(tmp_path, edit_table(text(), "rise_transition", lambda v: v * 2)))
    assert not r.passed
    assert {it.name for it in r.failures} == {f"rise_transition{list(p)}" for p in POINTS}


@pytest.mark.parametrize("pick", [min, max])
def test_min_or_max_of_rise_and_fall_fails(arc, tmp_path, pick):
    """A writer that puts min (or max) of rise and fall into both tables is caught."""
    body = text()
    rise, fall = get_table(body, "cell_rise"), get_table(body, "cell_fall")
    both = [[pick(a, b) for a, b in zip(ra, rb)] for ra, rb in zip(rise, fall)]
    body = set_table(set_table(body, "cell_rise", both), "cell_fall", both)
    assert not resim.compare_arc(arc.measurement, write(tmp_path, body)).passed


def test_transposed_table_fails(arc, tmp_path):
    body = text()
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        rows = get_table(body, name)
        body = set_table(body, name, [list(c) for c in zip(*rows)])
    assert not resim.compare_arc(arc.measurement, write(tmp_path, body)).passed


def test_template_with_swapped_variables_is_read_transposed(arc, tmp_path):
    """Same numbers, written load-major under a template that says so: still passes."""
    body = text()
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        rows = get_table(body, name)
        body = set_table(body, name, [list(c) for c in zip(*rows)])
    body = body.replace("""    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.001, 0.005, 0.02");""", """    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.005, 0.02");
    index_2 ("0.02, 0.1, 0.4");""")
    assert resim.compare_arc(arc.measurement, write(tmp_path, body)).passed


def test_internal_power_halved_fails(power, tmp_path):
    body = edit_table(edit_table(text(), "rise_power", lambda v: v / 2), "fall_power", lambda v: v / 2)
    r = resim.compare_internal_power(power.measurement, write(tmp_path, body))
    assert not r.passed
    assert len(r.failures) == len(r.items)


def test_internal_power_swapped_fails(power, tmp_path):
    body = text()
    rise, fall = get_table(body, "rise_power"), get_table(body, "fall_power")
    body = set_table(set_table(body, "rise_power", fall), "fall_power", rise)
    r = resim.compare_internal_power(power.measurement, write(tmp_path, body))
    assert len(r.failures) == len(r.items)


def test_capacitance_doubled_fails(cap, tmp_path):
    body = text()
    for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
        body = set_cap(body, a, 2 * float(re.search(rf"\n\s*{a} : ([0-9.eE+-]+);", text()).group(1)))
    r = resim.compare_capacitance(cap.measurement, write(tmp_path, body))
    assert len(r.failures) == 6


def test_capacitance_rise_fall_swapped_fails(cap, tmp_path):
    """rise_capacitance and fall_capacitance exchanged: the RC items, which see each edge, must fail."""
    t = text()
    caps = {a: float(re.search(rf"\b{a} : ([0-9.eE+-]+)", t).group(1)) for a in ("rise_capacitance", "fall_capacitance")}
    assert caps["rise_capacitance"] != caps["fall_capacitance"]
    body = set_cap(set_cap(t, "rise_capacitance", caps["fall_capacitance"]), "fall_capacitance", caps["rise_capacitance"])
    r = resim.compare_capacitance(cap.measurement, write(tmp_path, body))
    assert "A.fall_capacitance by RC" in {x.name for x in r.failures}


def test_capacitance_halved_fails(cap, tmp_path):
    body = text()
    for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
        body = set_cap(body, a, 0.5 * float(re.search(rf"\n\s*{a} : ([0-9.eE+-]+);", text()).group(1)))
    r = resim.compare_capacitance(cap.measurement, write(tmp_path, body))
    assert len(r.failures) == 6


def test_leakage_states_swapped_fails(leak, tmp_path):
    body = text()
    a, na = get_leak(body, "A"), get_leak(body, "!A")
    body = set_leak(set_leak(body, "A", na), "!A", a)
    r = resim.compare_leakage(leak.measurement, write(tmp_path, body))
    assert len(r.failures) == 4


def test_leakage_doubled_fails(leak, tmp_path):
    body = text()
    for w in ("A", "!A"):
        body = set_leak(body, w, 2 * get_leak(body, w))
    assert len(resim.compare_leakage(leak.measurement, write(tmp_path, body)).failures) == 4


@pytest.mark.parametrize("pick", [min, max])
def test_leakage_min_or_max_for_every_state_fails(leak, tmp_path, pick):
    body = text()
    v = pick(get_leak(body, "A"), get_leak(body, "!A"))
    body = set_leak(set_leak(body, "A", v), "!A", v)
    r = resim.compare_leakage(leak.measurement, write(tmp_path, body))
    assert not r.passed and len(r.failures) == 2


# ------------------------------------------------------------------------------------------
# planted single items, just past the tolerance on each side (and just inside it)
# ------------------------------------------------------------------------------------------

def _planted(result, name, factor):
    it = item(result, name)
    return it.measured + factor * it.allowed


@pytest.mark.parametrize("name,table,point", [
    ("cell_fall[0, 1]", "cell_fall", (0, 1)),            # 2 ps floor governs here
    ("cell_rise[1, 2]", "cell_rise", (1, 2)),            # 5 % governs here
    ("fall_transition[2, 0]", "fall_transition", (2, 0)),
])
@pytest.mark.parametrize("factor,fails", [(1.02, True), (-1.02, True), (0.98, False), (-0.98, False)])
def test_arc_single_item_at_tolerance(arc, tmp_path, name, table, point, factor, fails):
    it = item(arc, name)
    assert it.allowed == (resim.TIMING_ABS if name.startswith("cell_fall[0") else resim.TIMING_REL * it.measured)
    body = set_entry(text(), table, point, _planted(arc, name, factor) / UNIT["s"])
    r = resim.compare_arc(arc.measurement, write(tmp_path, body))
    assert [x.name for x in r.failures] == ([name] if fails else [])


@pytest.mark.parametrize("name,table,point", [("fall_power[1, 2]", "fall_power", (1, 2)),
                                              ("rise_power[0, 1]", "rise_power", (0, 1))])
@pytest.mark.parametrize("factor,fails", [(1.02, True), (-1.02, True), (0.98, False), (-0.98, False)])
def test_power_single_item_at_tolerance(power, tmp_path, name, table, point, factor, fails):
    body = set_entry(text(), table, point, _planted(power, name, factor) / UNIT["J"])
    r = resim.compare_internal_power(power.measurement, write(tmp_path, body))
    assert [x.name for x in r.failures] == ([name] if fails else [])


@pytest.mark.parametrize("attr", ["rise_capacitance", "fall_capacitance", "capacitance"])
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("past", [True, False])
def test_capacitance_single_attribute_at_tolerance(cap, tmp_path, attr, side, past):
    """Each attribute is judged by two items (RC and AC); plant just past (or just inside) the
    tighter of their limits on one side: only that attribute's binding item fails."""
    its = [item(cap, f"A.{attr} by {w}") for w in ("RC", "AC")]
    if side > 0:
        bind = min(its, key=lambda it: it.measured + it.allowed)
        limit = bind.measured + bind.allowed
    else:
        bind = max(its, key=lambda it: it.measured - it.allowed)
        limit = bind.measured - bind.allowed
    value = limit + side * (0.02 if past else -0.02) * bind.allowed
    r = resim.compare_capacitance(cap.measurement, write(tmp_path, set_cap(text(), attr, value / UNIT["F"])))
    names = {x.name for x in r.failures}
    if past:
        assert bind.name in names and all(n.startswith(f"A.{attr} by") for n in names)
    else:
        assert names == set()


@pytest.mark.parametrize("when", ["A", "!A"])
@pytest.mark.parametrize("factor,fails", [(1.02, True), (-1.02, True), (0.98, False), (-0.98, False)])
def test_leakage_single_state_at_tolerance(leak, tmp_path, when, factor, fails):
    s = leak.measurement.states[when]
    lo, hi = sorted((s["sources"], s["devices"]))
    # plant relative to the side being tested so that both ways see it past (or inside) the limit
    if factor > 0:
        base = hi + factor * resim.leak_allowance(hi) if fails else lo + factor * resim.leak_allowance(lo)
    else:
        base = lo + factor * resim.leak_allowance(lo) if fails else hi + factor * resim.leak_allowance(hi)
    body = set_leak(text(), when, base / UNIT["W"])
    r = resim.compare_leakage(leak.measurement, write(tmp_path, body))
    want = {f"leakage[{when}] by sources", f"leakage[{when}] by devices"} if fails else set()
    assert {x.name for x in r.failures} == want


# ------------------------------------------------------------------------------------------
# the routed block's points, against OpenSTA's figures
# ------------------------------------------------------------------------------------------

def test_block_points_come_from_the_specification():
    """Every pair of an input transition and an output load the block specification gives, in SI units; among them
    the input transition on a with the load on y."""
    cons = block_spec.read_spec().constraints
    trs = {v for k, v in cons.items() if k[0] == "input transition"}
    loads = {v for k, v in cons.items() if k[0] == "load"}
    pts = resim.block_points(block_spec.read_spec())
    assert len(pts) == len(trs) * len(loads) == len(set(pts))
    assert (cons[("input transition", "a")] * 1e-9, cons[("load", "y")] * 1e-12) in pts


@pytest.mark.parametrize("cons", [{("input transition", "a"): 0.15}, {("load", "y"): 0.01}, {}])
def test_block_points_need_a_transition_and_a_load(cons):
    class Spec:
        constraints = cons
    with pytest.raises(CheckError, match="at least one of each"):
        resim.block_points(Spec())
    with pytest.raises(CheckError, match="not a block specification"):
        resim.block_points(object())


@pytest.mark.parametrize("point", [(0.6e-9, 0.01e-12), (0.15e-9, 0.0001e-12), (0.02e-9, 0.01e-12),
                                   (0.15e-9, 0.02e-12)])
def test_block_point_outside_or_on_the_grids_edge_fails(point):
    with pytest.raises(CheckError, match="not inside the table's grid"):
        resim.block_positions(resim.Liberty(LIB), CELL, "A", "Y", [point])


def test_block_point_figures_are_openstas_bilinear_reading(blk):
    """OpenSTA's figure at each block point is the stand-in table's bilinear value there (this package's own
    reading) within the report's 6 digits; the point is timed on both input edges."""
    lib = resim.Liberty(LIB)
    _, tables = lib.timing_tables(CELL, "A", "Y")
    pts = blk.measurement.setup.points
    assert len(blk.items) == 4 * len(pts)
    for tr, cl in pts.values():
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            it = item(blk, f"A->Y {name} at {tr * 1e9:g} ns, {cl * 1e12:g} pF (OpenSTA)")
            own = tables[name].interpolate(tr / lib.time_unit, cl / lib.cap_unit) * UNIT["s"]
            assert it.liberty == pytest.approx(own, abs=1e-6 * UNIT["s"])


def test_block_point_catches_a_grid_value_no_test_point_reads(arc, blk, tmp_path):
    """cell_rise[2][1] x 1.3 of the stand-in: no grid test point reads it (the arc check passes the copy); the
    block points do, and only cell_rise items fail there."""
    body = set_entry(text(), "cell_rise", (2, 1), get_table(text(), "cell_rise")[2][1] * 1.3)
    bad = write(tmp_path, body)
    assert resim.compare_arc(arc.measurement, bad).passed
    before = {it.name for it in blk.failures}
    new = {it.name for it in resim.compare_block(blk.measurement, bad, tmp_path / "sta").failures} - before
    assert new and all(n.startswith("A->Y cell_rise at ") for n in new), sorted(new)


def test_missing_opensta_fails(blk, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="sta"):
        resim.compare_block(blk.measurement, LIB, tmp_path / "sta")


# ------------------------------------------------------------------------------------------
# corner, conditions and inputs that cannot give a number
# ------------------------------------------------------------------------------------------

def test_ss_corner_does_not_match_tt_liberty():
    r = resim.resim_arc(NETLIST, LIB, CELL, "A", "Y", "ss", WORK, point=(1, 2))
    assert not r.passed
    assert all(it.measured > it.liberty for it in r.items if it.name.startswith("cell_"))


def test_unknown_corner_fails():
    with pytest.raises(CheckError, match="unknown corner"):
        resim.resim_arc(NETLIST, LIB, CELL, "A", "Y", "nokit", WORK, point=(0, 0))


def test_corner_whose_section_the_models_lack_fails():
    """A corner (as amstick.corners would give it) naming a model section the kit's library does not have."""
    with pytest.raises(CheckError, match="not a section"):
        resim.resim_arc(NETLIST, LIB, CELL, "A", "Y", corners.Corner("nokit", "nokit", VDD, 25.0), WORK,
                        point=(0, 0))


def test_corner_voltage_and_temperature_come_from_corners(tmp_path, monkeypatch):
    """The bench runs the corner's supply and temperature (amstick.corners), not numbers of its own: a corner at
    another voltage is refused against the 1.8 V stand-in Liberty, and one at the Liberty's conditions writes
    them into the deck (ngspice kept off PATH: the call fails after writing the deck)."""
    tt = corners.get("tt")
    with pytest.raises(CheckError, match="nom_voltage"):
        resim.measure_leakage(NETLIST, LIB, CELL, corners.Corner("tt", tt.section, 1.6, tt.temp), tmp_path)
    with pytest.raises(CheckError, match="nom_temperature"):
        resim.measure_leakage(NETLIST, LIB, CELL, corners.Corner("tt", tt.section, tt.vdd, 85.0), tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="ngspice"):
        resim.measure_leakage(NETLIST, LIB, CELL, "tt", tmp_path)
    deck = (tmp_path / "leak_tt" / "leakage.cir").read_text()
    assert f".temp {tt.temp:g}" in deck and f'{resim.MODEL_LIB}" {tt.section}' in deck
    assert re.search(rf"^vvpwr_s0 vpwr_s0 0 {tt.vdd:g}$", deck, re.M)


def test_liberty_at_other_voltage_fails(arc, tmp_path):
    body = text().replace("nom_voltage : 1.8;", "nom_voltage : 1.6;")
    with pytest.raises(CheckError, match="nom_voltage"):
        resim.compare_arc(arc.measurement, write(tmp_path, body))


def test_missing_timing_group_fails(arc, tmp_path):
    body = drop_group(text(), "timing () {")
    with pytest.raises(CheckError, match="no timing group"):
        resim.compare_arc(arc.measurement, write(tmp_path, body))
    with pytest.raises(CheckError, match="no timing group"):
        resim.resim_arc(NETLIST, write(tmp_path, body, "b.lib"), CELL, "A", "Y", "tt", WORK, point=(0, 0))


@pytest.mark.parametrize("table", ["cell_rise", "fall_transition"])
def test_missing_table_fails(arc, tmp_path, table):
    body = drop_group(text(), f"{table} (del_3x3) {{")
    with pytest.raises(CheckError, match=f"0 {table} tables"):
        resim.compare_arc(arc.measurement, write(tmp_path, body))


def test_missing_power_table_fails(power, tmp_path):
    body = drop_group(text(), "fall_power (pow_3x3) {")
    with pytest.raises(CheckError, match="0 fall_power"):
        resim.compare_internal_power(power.measurement, write(tmp_path, body))


def test_missing_internal_power_group_fails(power, tmp_path):
    body = drop_group(text(), "internal_power () {")
    with pytest.raises(CheckError, match="0 internal_power groups"):
        resim.compare_internal_power(power.measurement, write(tmp_path, body))


def test_missing_capacitance_fails(cap, tmp_path):
    body = text()
    for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
        body = re.sub(rf"\n\s*{a} : [0-9.eE+-]+;", "", body)
    with pytest.raises(CheckError, match="gives no capacitance"):
        resim.compare_capacitance(cap.measurement, write(tmp_path, body))


def test_missing_leakage_state_fails(leak, tmp_path):
    body = drop_group(text(), "leakage_power () {")
    with pytest.raises(CheckError, match="leakage states"):
        resim.compare_leakage(leak.measurement, write(tmp_path, body))


def test_truncated_liberty_fails(arc, tmp_path):
    body = text()
    for cut in (len(body) // 2, len(body) - 3, body.index("values") + 12):
        with pytest.raises(CheckError):
            resim.compare_arc(arc.measurement, write(tmp_path, body[:cut]))


def test_missing_liberty_file_fails(arc, tmp_path):
    with pytest.raises(CheckError, match="missing or empty Liberty"):
        resim.compare_arc(arc.measurement, tmp_path / "none.lib")
    with pytest.raises(CheckError, match="missing or empty Liberty"):
        resim.resim_leakage(NETLIST, tmp_path / "none.lib", CELL, "tt", WORK)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match="missing or empty SPICE netlist"):
        resim.resim_capacitance(tmp_path / "none.spice", LIB, CELL, "A", "tt", WORK)


def test_netlist_without_the_cell_or_truncated_fails(tmp_path):
    other = write(tmp_path, NETLIST.read_text().replace("am_inv_1", "am_inv_2"), "other.spice")
    with pytest.raises(CheckError, match="no .subckt am_inv_1"):
        resim.read_subckt(other, CELL)
    cut = write(tmp_path, NETLIST.read_text().replace(".ends", ""), "cut.spice")
    with pytest.raises(CheckError, match="no .ends"):
        resim.read_subckt(cut, CELL)


def test_netlist_port_unknown_to_liberty_fails(tmp_path):
    body = NETLIST.read_text().replace("VPWR Y\n", "VPWR Y VSUBS\n")
    with pytest.raises(CheckError, match="VSUBS"):
        resim.resim_leakage(write(tmp_path, body, "x.spice"), LIB, CELL, "tt", WORK)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="ngspice"):
        resim.resim_arc(NETLIST, LIB, CELL, "A", "Y", "tt", WORK, point=(0, 0))
    with pytest.raises(CheckError, match="ngspice"):
        resim.resim_leakage(NETLIST, LIB, CELL, "tt", WORK)


def test_ngspice_error_fails(tmp_path):
    body = NETLIST.read_text().replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_nokit ")
    with pytest.raises(CheckError, match="ngspice"):
        resim.resim_arc(write(tmp_path, body, "bad.spice"), LIB, CELL, "A", "Y", "tt", WORK / "bad",
                        point=(0, 0))


@pytest.mark.parametrize("garble", sorted(NGSPICE_OUTPUT))
def test_garbled_ngspice_output_fails(tmp_path, monkeypatch, garble):
    path, error = garbled_ngspice_output(tmp_path, garble, "i_vvpb_s0")
    monkeypatch.setenv("PATH", path)
    if error is None:                 # the stand-in program itself changes nothing: the run passes
        r = resim.resim_leakage(NETLIST, LIB, CELL, "tt", tmp_path / "w")
        assert r.passed, r.report()
        return
    with pytest.raises(CheckError, match=error):
        resim.resim_leakage(NETLIST, LIB, CELL, "tt", tmp_path / "w")


def test_decks_end_with_the_marker_and_run_in_folders_of_their_own(arc, cap, leak):
    """Every deck's control block echoes the end marker last; each run has its own folder with one thread."""
    for folder, tag in (("arc_tt", "transitions"), ("cap_tt", "capacitance"), ("leak_tt", "leakage")):
        work = WORK.resolve() / folder
        lines = (work / f"{tag}.cir").read_text().splitlines()
        assert lines[-3:] == [f"echo {runner.DONE_MARKER}", ".endc", ".end"], tag
        assert lines.count(".control") == 1 and lines.count(".endc") == 1
        init = (work / f"run_{tag}" / ".spiceinit").read_text().splitlines()
        assert "set num_threads=1" in init and "set ngbehavior=hsa" in init, tag
        assert runner.has_marker((work / f"{tag}.log").read_text()), tag


def test_failed_measurement_fails(tmp_path):
    """A Liberty that calls the inverter positive_unate makes the bench wait for an edge that never
    comes: the measurement fails and so does the check."""
    body = text().replace("timing_sense : negative_unate;", "timing_sense : positive_unate;")
    with pytest.raises(CheckError):
        resim.resim_arc(NETLIST, write(tmp_path, body), CELL, "A", "Y", "tt", WORK / "unate", point=(0, 0))


def test_leakage_with_drain_and_source_swapped(tmp_path):
    """Both devices written source-first: the off devices run in BSIM4's reverse mode, where the
    device-current sum uses the other branch of the terminal-current formulas."""
    body = NETLIST.read_text().replace("X0 Y A VGND VNB", "X0 VGND A Y VNB").replace(
        "X1 Y A VPWR VPB", "X1 VPWR A Y VPB")
    assert body != NETLIST.read_text()
    r = resim.resim_leakage(write(tmp_path, body, "sd.spice"), LIB, CELL, "tt", WORK / "sd")
    assert r.passed, r.report()


def test_foreign_device_fails_the_device_sum(tmp_path):
    body = NETLIST.read_text().replace("C1 A VGND 0.12f", "D1 VGND A diode_nokit")
    with pytest.raises(CheckError, match="not supported"):
        resim.resim_leakage(write(tmp_path, body, "d.spice"), LIB, CELL, "tt", WORK)


# ------------------------------------------------------------------------------------------
# pieces without ngspice
# ------------------------------------------------------------------------------------------

FOREIGN = ("amstick.characterize", "amstick.formats")      # the bench must not use their methods


def test_bench_imports_nothing_of_characterization_or_the_project_liberty():
    """Read every module of the package for its imports, and import the package alone in a fresh process."""
    import ast
    import subprocess
    import sys
    pkg = Path(resim.__file__).parent
    files = sorted(pkg.glob("*.py"))
    assert len(files) >= 8
    for f in files:
        for node in ast.walk(ast.parse(f.read_text())):
            if isinstance(node, ast.Import):
                names = [a.name for a in node.names]
            elif isinstance(node, ast.ImportFrom):
                names = [f"{node.module}.{a.name}" for a in node.names] + [node.module or ""]
            else:
                continue
            bad = [n for n in names if n.startswith(FOREIGN)]
            assert not bad, (f.name, bad)
    out = subprocess.run([sys.executable, "-c", "import sys, amstick.verify.resim; "
                          "print(sorted(m for m in sys.modules if m.startswith(%r)))" % (FOREIGN,)],
                         cwd=util.ROOT, capture_output=True, text=True, check=True).stdout.strip()
    assert out == "[]", out


# what the bench may share: facts (corners, kit), the process runner (tools), util's CheckError and file checks, and
# the cell definitions (amstick.cells: data that says which inputs to hold)
ALLOWED = ("amstick.corners", "amstick.kit", "amstick.tools", "amstick.util", "amstick.cells", "amstick.verify.resim")


def _allowed(name: str) -> bool:
    return any(name == a or name.startswith(a + ".") for a in ALLOWED)


def test_bench_imports_only_what_it_may_share():
    """Every amstick module the package names, and every one loaded when it is imported alone, is on ALLOWED."""
    import ast
    import subprocess
    import sys
    for f in sorted(Path(resim.__file__).parent.glob("*.py")):
        for node in ast.walk(ast.parse(f.read_text())):
            if isinstance(node, ast.Import):
                names = [a.name for a in node.names]
            elif isinstance(node, ast.ImportFrom):
                names = [f"{node.module}.{a.name}" if node.module == "amstick" else node.module for a in node.names]
            else:
                continue
            bad = [n for n in names if n and n.startswith("amstick") and not _allowed(n)]
            assert not bad, (f.name, bad)
    out = subprocess.run([sys.executable, "-c", "import sys, amstick.verify.resim; "
                          "print(' '.join(sorted(m for m in sys.modules if m.startswith('amstick.'))))"],
                         cwd=util.ROOT, capture_output=True, text=True, check=True).stdout.split()
    assert out and all(_allowed(m) or m == "amstick.verify" for m in out), out


def _it(name, measured, liberty, allowed):
    return resim.Item(name, measured, liberty, allowed, "s")


def test_worst_item_is_the_greatest_in_both_orders():
    small = _it("small", 100e-12, 101e-12, 5e-12)     # 0.2 x allowed
    large = _it("large", 50e-12, 58e-12, 2.5e-12)     # 3.2 x allowed
    assert resim.worst_item([small, large]) is large
    assert resim.worst_item([large, small]) is large
    assert resim.Result("arc", CELL, "tt", [small, large]).worst is large
    assert resim.Result("arc", CELL, "tt", [large, small]).worst is large


def test_worst_item_judges_ratio_not_absolute_difference():
    a = _it("a", 1000e-12, 1040e-12, 50e-12)          # 40 ps off, 0.8 x allowed
    b = _it("b", 30e-12, 33e-12, 2e-12)               # 3 ps off, 1.5 x allowed
    assert resim.worst_item([a, b]) is b
    assert resim.worst_item([b, a]) is b


def test_result_with_no_items_does_not_pass():
    assert not resim.Result("arc", CELL, "tt", []).passed
    with pytest.raises(CheckError):
        resim.worst_item([])


def test_allowances():
    assert resim.timing_allowance(10e-12) == 2e-12
    assert resim.timing_allowance(100e-12) == pytest.approx(5e-12)
    assert resim.timing_allowance(-100e-12) == pytest.approx(5e-12)
    assert resim.energy_allowance(-10e-15) == pytest.approx(1.5e-15)
    assert resim.energy_allowance(0.1e-15) == pytest.approx(0.1e-15)
    assert resim.cap_allowance(2e-15) == pytest.approx(0.6e-15)
    assert resim.cap_rc_allowance(2e-15) == pytest.approx(0.2e-15)
    for f in (resim.timing_allowance, resim.energy_allowance, resim.cap_allowance, resim.leak_allowance):
        m = 1.0
        assert 1.0 - f(m) > 0.5 and 1.0 + f(m) < 2.0        # a factor of 2 either way is outside


@pytest.mark.parametrize("src,dev", [(1.00e-12, 1.03e-12), (1.03e-12, 1.00e-12)])
def test_leakage_ways_must_agree_in_both_orders(src, dev):
    with pytest.raises(CheckError, match="disagree"):
        resim.check_leak_ways("A", src, dev)


@pytest.mark.parametrize("src,dev", [(1.00e-12, 1.01e-12), (1.01e-12, 1.00e-12)])
def test_leakage_ways_within_limit_pass(src, dev):
    resim.check_leak_ways("A", src, dev)


def test_leakage_source_sum_must_be_positive():
    with pytest.raises(CheckError, match="not positive"):
        resim.check_leak_ways("A", -1e-12, -1e-12)


@pytest.mark.parametrize("t_ref,ok", [(27.72e-12, True), (27.72e-12 * 1.02, False), (27.72e-12 * 0.98, False)])
def test_capacitance_reference_check(t_ref, ok):
    expect = 20e3 * 2e-15 * math.log(2)
    if ok:
        resim.check_reference(t_ref, expect)
    else:
        with pytest.raises(CheckError, match="reference"):
            resim.check_reference(t_ref, expect)


@pytest.mark.parametrize("c_ref,c_min,ok", [(2e-15, 1e-15, True), (2.03e-15, 1e-15, False),
                                            (1.97e-15, 1e-15, False), (2e-15, 0.0, False),
                                            (2e-15, -1e-16, False)])
def test_ac_checks(c_ref, c_min, ok):
    if ok:
        resim.check_ac(c_ref, c_min, "A")
    else:
        with pytest.raises(CheckError, match="AC"):
            resim.check_ac(c_ref, c_min, "A")


@pytest.mark.parametrize("value,expected,ok", [(1.8, 1.8, True), (1.799, 1.8, True), (1.79, 1.8, False),
                                                (1.81, 1.8, False), (0.0, 1.8, False), (0.001, 0.0, True),
                                                (0.01, 0.0, False), (-0.01, 0.0, False),
                                                (float("nan"), 0.0, False)])
def test_level_check(value, expected, ok):
    if ok:
        resim.check_level(value, expected, resim.SETTLE_TOL, "Y", VDD)
    else:
        with pytest.raises(CheckError, match="Y"):
            resim.check_level(value, expected, resim.SETTLE_TOL, "Y", VDD)


def test_bsim4_terminal_currents_obey_kcl_in_both_modes():
    rnd = random.Random(7)
    for _ in range(50):
        q = {k: rnd.uniform(-1e-12, 1e-12) for k in resim._BSIM4_ASK}
        for mode in (1, -1):
            c = resim._bsim4_terminals(q, mode)
            assert abs(sum(c.values())) < 1e-24
        a, b = resim._bsim4_terminals(q, 1), resim._bsim4_terminals(q, -1)
        assert a["g"] == b["g"] and a["b"] == b["b"] and a["d"] != b["d"]


def test_ramp_is_scaled_from_slew_thresholds():
    thr = {"slew_lower_threshold_pct_rise": 0.2, "slew_upper_threshold_pct_rise": 0.8,
           "slew_lower_threshold_pct_fall": 0.1, "slew_upper_threshold_pct_fall": 0.9}
    assert resim._ramp_time(thr, "rise", 60e-12, 1.0) == pytest.approx(100e-12)
    assert resim._ramp_time(thr, "fall", 80e-12, 1.0) == pytest.approx(100e-12)
    assert resim._ramp_time(thr, "rise", 100e-12, 0.6) == pytest.approx(100e-12)


def test_boolean_expressions():
    assert resim.eval_bool("!A", {"A": 0}) and not resim.eval_bool("!A", {"A": 1})
    assert resim.eval_bool("(!A)", {"A": 0})
    assert resim.eval_bool("A'", {"A": 0})
    assert resim.eval_bool("A & !B", {"A": 1, "B": 0})
    assert resim.eval_bool("A B", {"A": 1, "B": 1}) and not resim.eval_bool("A B", {"A": 1, "B": 0})
    assert resim.eval_bool("A | B", {"A": 0, "B": 1}) and resim.eval_bool("A + B", {"A": 1, "B": 0})
    assert resim.eval_bool("A ^ B", {"A": 1, "B": 0}) and not resim.eval_bool("A ^ B", {"A": 1, "B": 1})
    assert resim.state_of("!A", ["A"]) == {"A": 0}
    with pytest.raises(CheckError):
        resim.state_of("A", ["A", "B"])           # not a full state
    with pytest.raises(CheckError):
        resim.eval_bool("A &", {"A": 1})
    with pytest.raises(CheckError):
        resim.eval_bool("C", {"A": 1})


# ------------------------------------------------------------------------------------------
# the Liberty reader
# ------------------------------------------------------------------------------------------

def test_reader_reads_the_standin():
    lib = resim.Liberty(LIB)
    assert lib.time_unit == 1e-9 and lib.cap_unit == 1e-12 and lib.leakage_unit == 1e-9
    assert lib.energy_unit == pytest.approx(1e-12)
    assert lib.thresholds["slew_upper_threshold_pct_fall"] == 0.8
    sense, t = lib.timing_tables(CELL, "A", "Y")
    assert sense == "negative_unate"
    assert t["cell_rise"].at((2, 0)) == 0.143445 and t["cell_rise"].at((0, 2)) == 0.174692
    assert dict(lib.leakage(CELL))["!A"] == pytest.approx(0.00020493e-9)
    assert lib.pg_levels(CELL) == {"VGND": "low", "VNB": "low", "VPB": "high", "VPWR": "high"}


def test_reader_tolerates_order_comments_and_continuations(tmp_path):
    body = text()
    # move the templates after the cell and put a comment and a continuation inside a group
    tmpl = body[body.index("  lu_table_template"):body.index("  cell (am_inv_1)")]
    body = body.replace(tmpl, "")
    body = body.rstrip()[:-1] + tmpl + "/* templates last */\n}\n"
    body = body.replace("time_unit : \"1ns\";", "time_unit : \\\n   \"1ns\"; /* a comment */")
    lib = resim.Liberty(write(tmp_path, body))
    assert lib.timing_tables(CELL, "A", "Y")[1]["cell_fall"].at((1, 1)) == 0.0583909


@pytest.mark.parametrize("garble", [
    lambda b: b.replace('time_unit : "1ns";', 'time_unit : "1ns"'),           # missing ';'
    lambda b: b.replace("cell (am_inv_1) {", "cell (am_inv_1) {{"),            # unbalanced
    lambda b: b + "}\n",                                                       # text after library
    lambda b: b.replace('"0.0325567, 0.0632654, 0.174692"', '"0.0325567, x, 0.174692"'),
    lambda b: b.replace('"0.0325567, 0.0632654, 0.174692"', '"0.0325567, 0.0632654"'),
    lambda b: b.replace('time_unit : "1ns";', 'time_unit : "1 fortnight";'),
    lambda b: b.replace("slew_upper_threshold_pct_rise : 80;", ""),
    lambda b: b.replace("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, parsec);"),
    lambda b: b.replace("/* Stand-in", "/* Stand-in /* unterminated").replace("*/", "", 1),
    lambda b: b.replace('when : "!A";', 'when : "!A & B";'),
    lambda b: "",
])
def test_reader_rejects_garbled_liberty(tmp_path, garble):
    with pytest.raises(CheckError):
        lib = resim.Liberty(write(tmp_path, garble(text())))
        lib.timing_tables(CELL, "A", "Y")
        lib.power_tables(CELL, "A", "Y")
        [resim.state_of(w, ["A"]) for w, _ in lib.leakage(CELL)]


def test_reader_reads_the_kits_liberty():
    """A real, large Liberty file from the kit (read in place, not copied)."""
    path = kit.HD / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    lib = resim.Liberty(util.require_file(path, "kit Liberty"))
    sense, t = lib.timing_tables("sky130_fd_sc_hd__inv_1", "A", "Y")
    assert sense == "negative_unate" and len(t["cell_rise"].index_1) == 7
    assert lib.power_tables("sky130_fd_sc_hd__inv_1", "A", "Y")["fall_power"].at((0, 0)) == -0.0020153
    assert lib.pin_caps("sky130_fd_sc_hd__inv_1", "A")["rise_capacitance"] == pytest.approx(2.39e-15)
