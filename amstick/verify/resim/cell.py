"""Every Liberty entry type of one cell against the independent benches: resim_cell.

Reads the cell's definition (labs/<cell>/<cell>.json through amstick.cells: its inputs, each output's function and
three_state condition, its arcs; data, which the bench uses to hold the other inputs of each measurement), the
netlist, the Liberty (this package's reader) and the kit's models; writes every deck and log under workdir (one
folder per check; OpenSTA's runs for the block's points under <workdir>/block_sta) and the report
<workdir>/resim_report.txt. Methods and tolerances: docs/resim.md.
"""
from __future__ import annotations

import itertools
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from amstick import cells as registry
from amstick.util import CheckError
from amstick.verify.resim.blockpoint import compare_block, measure_block
from amstick.verify.resim.capacitance import compare_capacitance, measure_capacitance
from amstick.verify.resim.leakage import LeakMeasurement, compare_leakage, measure_leakage
from amstick.verify.resim.libreader import Liberty, eval_bool
from amstick.verify.resim.results import AttrItem, Item, Result, leak_allowance
from amstick.verify.resim.threestate import (DISABLE, ENABLE, DriveMeasurement, compare_function,
                                             compare_three_state, compare_three_state_attr, measure_drive,
                                             measure_three_state)
from amstick.verify.resim.transitions import compare_arc, compare_internal_power, measure_transitions

# positions between grid points re-simulated on every combinational arc besides the caller's grid points, compared
# with the value the Liberty gives there by bilinear interpolation (as OpenSTA reads a table inside its grid): the
# middle transition with a load midway between the last two. The block's points (blockpoint) are compared with
# OpenSTA's own figures instead.
BETWEEN = [(1, 1.5)]


def _state_of_output(cell, out: str, st: dict) -> tuple:
    """(floats, value) of output `out` in full input state st, from the definition."""
    ts = dict(cell.three_states).get(out)
    floats = bool(ts) and eval_bool(ts, st)
    return floats, (None if floats else eval_bool(dict(cell.functions)[out], st))


def side_states(cell, pin: str, out: str, how: str) -> list[dict]:
    """States of the other inputs, in counting order, under which `pin` matters for `out`:
    how == "function": the output drives in both states of `pin` and its value follows `pin`;
    how == "any": the output's (high impedance, value) differs between the two states of `pin`."""
    others = [p for p in cell.inputs if p != pin]
    found = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        st = dict(zip(others, bits))
        a = _state_of_output(cell, out, {**st, pin: 0})
        b = _state_of_output(cell, out, {**st, pin: 1})
        if how == "function":
            if not a[0] and not b[0] and a[1] != b[1]:
                found.append(st)
        elif a != b:
            found.append(st)
    return found


def enable_setup(cell, pin: str, out: str) -> tuple[dict, str]:
    """({driven output value: held other inputs}, the edge of `pin` that enables `out`) of a tri-state output, from
    the definition: for each output value the first state of the other inputs under which one level of `pin`
    lets the output go and the other drives it to that value."""
    others = [p for p in cell.inputs if p != pin]
    sides, edges = {}, set()
    for bits in itertools.product((0, 1), repeat=len(others)):
        st = dict(zip(others, bits))
        a = _state_of_output(cell, out, {**st, pin: 0})
        b = _state_of_output(cell, out, {**st, pin: 1})
        if a[0] == b[0]:
            continue
        driven = b if a[0] else a
        v = int(driven[1])
        if v not in sides:
            sides[v] = st
            edges.add("rise" if a[0] else "fall")
    if set(sides) != {0, 1} or len(edges) != 1:
        raise CheckError(f"{cell.name}: {pin} does not enable {out} to both values on one edge (definition)")
    return sides, edges.pop()


def _timing_groups(lib: Liberty, cell, out: str) -> Counter:
    found = Counter()
    for g in lib.timing_groups(cell.name, out):
        for rel in g.attr("related_pin").split():
            found[(rel, lib.timing_type(g))] += 1
    return found


def compare_timing_groups(cell, liberty, corner: str) -> tuple[Result, dict]:
    """The timing groups each output holds in the Liberty against the definition's arcs: one group per arc (its
    related_pin and timing_type), none other. Returns the Result and {(related, pin, type): exactly one}."""
    lib = liberty if isinstance(liberty, Liberty) else Liberty(liberty)
    items, present = [], {}
    for out in cell.outputs:
        found = _timing_groups(lib, cell, out)
        want = Counter((a.related, a.type) for a in cell.arcs if a.pin == out)
        for (rel, typ) in sorted(set(found) | set(want)):
            items.append(AttrItem(f"timing groups {rel}->{out} {typ}", str(want[(rel, typ)]), str(found[(rel, typ)])))
            present[(rel, out, typ)] = found[(rel, typ)] == want[(rel, typ)] == 1
    return Result("timing_groups", cell.name, str(corner), items), present


# Every entry of a cell group this bench knows: compared (C) or, with the reason, not compared here (docs/resim.md).
# Anything else in the cell's group fails the coverage check, so a new entry type cannot pass unseen.
KNOWN = {
    "cell": {"area": "area (not a simulated figure)", "cell_leakage_power": "C (mean of the states, recomputed)",
             "cell_footprint": "a name", "dont_use": "a flag", "dont_touch": "a flag"},
    "leakage_power": {"value": "C", "when": "C", "amstick_leakage_held_0": "C", "amstick_leakage_held_1": "C"},
    "pg_pin": {"pg_type": "C (sets the source levels)", "voltage_name": "a name", "related_bias_pin": "a name",
               "physical_connection": "a name"},
    "pin": {"direction": "C", "capacitance": "C", "rise_capacitance": "C", "fall_capacitance": "C",
            "function": "C (drive table)", "three_state": "C (drive table)",
            "max_transition": "a design limit (no figure to measure)", "max_capacitance": "a design limit",
            "related_power_pin": "a name", "related_ground_pin": "a name",
            "power_down_function": "a power-intent expression"},
    "timing": {"related_pin": "C", "timing_sense": "C", "timing_type": "C", "cell_rise": "C", "cell_fall": "C",
               "rise_transition": "C (a disable arc's: scalar 0 only)", "fall_transition": "C"},
    "internal_power": {"related_pin": "C", "when": "C", "rise_power": "C", "fall_power": "C"},
}
GROUPS = {"cell": ("leakage_power", "pg_pin", "pin"), "pin": ("timing", "internal_power")}


def compare_coverage(cell: str, liberty, corner: str) -> Result:
    """Every attribute and group of the cell's Liberty group is one this bench knows (KNOWN, GROUPS); an input pin's
    internal_power, or anything else, fails as not compared."""
    lib = liberty if isinstance(liberty, Liberty) else Liberty(liberty)
    unknown = []

    def walk(g, kind, path):
        for name in list(g.simple) + list(g.complex):
            if name not in KNOWN[kind]:
                unknown.append(f"{path}.{name}")
        for child in g.groups:
            if child.kind in GROUPS.get(kind, ()):
                if kind == "pin" and child.kind == "internal_power" and g.attr("direction") != "output":
                    unknown.append(f"{path}.internal_power (input pin)")
                    continue
                walk(child, child.kind, f"{path}.{child.kind}({','.join(child.args)})")
            elif kind == "timing" and child.kind in KNOWN["timing"]:
                continue
            elif kind == "internal_power" and child.kind in KNOWN["internal_power"]:
                continue
            else:
                unknown.append(f"{path}.{child.kind}")
    walk(lib.cell(cell), "cell", cell)
    items = [AttrItem(f"entry {u}", "an entry type the bench compares or lists", "not known to the bench")
             for u in unknown]
    items = items or [AttrItem("every entry of the cell group", "known", "known")]
    return Result("coverage", cell, str(corner), items)


def compare_leakage_more(meas: LeakMeasurement, liberty) -> Result:
    """The cell's cell_leakage_power against the mean of the measured states (each state equally likely, as the
    Liberty's writer states), and, where a state's group records them (amstick_leakage_held_0/1), the figures of a
    floating output held at 0 and at 1 against the bench's own two holds."""
    lib = liberty if isinstance(liberty, Liberty) else Liberty(liberty)
    items = []
    total = lib.cell(meas.cell).num("cell_leakage_power", required=False)
    if total is not None:
        m = sum(st["sources"] for st in meas.states.values()) / len(meas.states)
        items.append(Item("cell_leakage_power (mean of the states)", m, total * lib.leakage_unit, leak_allowance(m),
                          "W"))
    for g in lib.cell(meas.cell).children("leakage_power"):
        when = g.attr("when")
        for lvl in (0, 1):
            v = g.num(f"amstick_leakage_held_{lvl}", required=False)
            if v is None:
                continue
            st = meas.states.get(when, {})
            if "held" not in st:
                items.append(AttrItem(f"leakage[{when}] held at {lvl}", "no floating output in this state",
                                      "a held figure"))
                continue
            m = st["held"][lvl]["sources"]
            items.append(Item(f"leakage[{when}] with the output held at {lvl}", m, v * lib.leakage_unit,
                              leak_allowance(m), "W"))
    items = items or [AttrItem("cell_leakage_power or held figures", "none given", "none given")]
    return Result("leakage_more", meas.cell, meas.corner, items)


@dataclass
class CellMeasurement:
    """Every simulation of one cell at one corner, to be judged against one or more Liberty files."""
    cell: str
    corner: str
    drive: DriveMeasurement
    arcs: list                    # ArcMeasurement of each combinational arc measured
    three_state: list             # ThreeStateMeasurement of each enable pin measured
    caps: list                    # CapMeasurement of each input
    leak: LeakMeasurement
    block: list                   # ArcMeasurement of each combinational arc at the block's points
    workdir: Path                 # OpenSTA's run folders of compare_cell go under <workdir>/block_sta


def measure_cell(netlist, lib, cell: str, corner: str, workdir, points, block) -> CellMeasurement:
    """Simulate every entry type of `cell` (see resim_cell); an arc whose timing group the Liberty does not hold
    exactly once is not simulated (compare_cell reports it)."""
    block = [tuple(p) for p in block]
    if not block:
        raise CheckError(f"{cell}: no block point given (blockpoint.block_points of the block specification)")
    d = registry.get(cell)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    liberty = lib if isinstance(lib, Liberty) else Liberty(lib)
    points = [tuple(p) for p in points]
    _, present = compare_timing_groups(d, liberty, corner)
    drive = measure_drive(netlist, liberty, cell, corner, workdir / "drive")
    arcs, tri, blk, done = [], [], [], set()
    for a in d.arcs:
        if not present.get((a.related, a.pin, a.type)):
            continue
        if a.type == "combinational":
            sides = side_states(d, a.related, a.pin, "function")
            if not sides:
                raise CheckError(f"{cell}: {a.related} never changes {a.pin} (definition)")
            w = workdir / f"arc_{a.related}_{a.pin}"
            arcs.append(measure_transitions(netlist, liberty, cell, a.related, a.pin, corner, w, points + BETWEEN,
                                            sides[0]))
            blk.append(measure_block(netlist, liberty, cell, a.related, a.pin, corner,
                                     workdir / f"block_{a.related}_{a.pin}", block, sides[0]))
        elif (a.related, a.pin) not in done and all(present.get((a.related, a.pin, t)) for t in (ENABLE, DISABLE)):
            done.add((a.related, a.pin))
            sides, edge = enable_setup(d, a.related, a.pin)
            w = workdir / f"tristate_{a.related}_{a.pin}"
            tri.append(measure_three_state(netlist, liberty, cell, a.related, a.pin, corner, w, points, sides, edge))
    caps = []
    for pin in d.inputs:
        sides = [s for out in d.outputs for s in side_states(d, pin, out, "any")]
        if not sides:
            raise CheckError(f"{cell}: input {pin} changes no output (definition)")
        caps.append(measure_capacitance(netlist, liberty, cell, pin, corner, workdir / f"cap_{pin}", sides[0]))
    leak = measure_leakage(netlist, liberty, cell, corner, workdir / "leak", dict(d.three_states))
    return CellMeasurement(cell, str(corner), drive, arcs, tri, caps, leak, blk, workdir)


def compare_cell(meas: CellMeasurement, lib) -> list[Result]:
    """Judge a Liberty against a cell's measurements: the timing groups, the three_state conditions, each measured
    arc whose group the Liberty holds exactly once (and each at the block's points against OpenSTA's figures from
    this Liberty: one OpenSTA run per arc), each capacitance and the leakage."""
    d = registry.get(meas.cell)
    liberty = lib if isinstance(lib, Liberty) else Liberty(lib)
    groups, present = compare_timing_groups(d, liberty, meas.corner)
    results = [compare_coverage(meas.cell, liberty, meas.corner), groups,
               compare_three_state_attr(meas.drive, liberty), compare_function(meas.drive, liberty)]
    for m in meas.arcs:
        if present.get((m.pin_in, m.pin_out, "combinational")):
            results += [compare_arc(m, liberty), compare_internal_power(m, liberty)]
    for m in meas.block:
        if present.get((m.pin_in, m.pin_out, "combinational")):
            results.append(compare_block(m, liberty, meas.workdir / "block_sta"))
    for m in meas.three_state:
        results.append(compare_three_state(m, liberty))
    results += [compare_capacitance(m, liberty) for m in meas.caps]
    results += [compare_leakage(meas.leak, liberty), compare_leakage_more(meas.leak, liberty)]
    return results


def report(results: list[Result]) -> str:
    return "\n\n".join(r.report() for r in results) + "\n"


def failures(results: list[Result]) -> list[str]:
    return [f"{r.check}: {it.line()}" for r in results for it in r.failures]


def resim_cell(netlist, lib, cell: str, corner: str, workdir, points, block) -> list[str]:
    """Every Liberty entry type of `cell` against the independent benches at `corner`: the timing groups each output
    holds (one per arc of the definition, none other, each with its related_pin and timing_type), each
    combinational arc's delays, transitions and internal energy at `points` (and at BETWEEN, interpolated), its
    delays and transitions at the block's points `block` ((input transition s, output load F) pairs,
    blockpoint.block_points of the block specification) against OpenSTA's figures for the arc there, each
    enable pin's three_state_enable and three_state_disable arcs and the internal energy of its edges (per `when`),
    each output's `three_state` condition against a measured drive table, each input's capacitance, and leakage
    per state (a floating output: the larger of it held at 0 and at 1). Other inputs are held from the definition.
    Returns the failure lines (empty: every item passed); writes <workdir>/resim_report.txt; CheckError when a
    figure cannot be obtained."""
    workdir = Path(workdir)
    liberty = Liberty(lib)
    results = compare_cell(measure_cell(netlist, liberty, cell, corner, workdir, points, block), liberty)
    (workdir / "resim_report.txt").write_text(report(results))
    return failures(results)
