"""Three-state outputs, re-simulated: which input states let the output go (a DC drive table), and the enable and
disable arcs of an enable pin (delays, enable transitions, internal energy of the enable pin's edges).

Reads the cell's netlist and Liberty (this package's own readers) and the kit's models; writes the decks
<workdir>/drive_<corner>/drive.cir and <workdir>/tristate_<corner>/tristate.cir, their logs and run folders
(amstick.verify.resim.bench). The caller gives what the bench cannot know from the Liberty under test: the held
values of the other inputs and which edge of the enable pin enables (resim_cell takes both from the cell's
definition). measure_drive and measure_three_state simulate; compare_three_state_attr and compare_three_state judge
a Liberty against them. Methods and tolerances: docs/resim.md, "Three-state outputs".
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass

from amstick.util import CheckError
from amstick.verify.resim.bench import (_check_liberty_conditions, _header, _instance, _pin_roles, _setup, _values,
                                        control, run_ngspice)
from amstick.verify.resim.capacitance import _instance_nodes
from amstick.verify.resim.libreader import Liberty, eval_bool, state_of
from amstick.verify.resim.results import (AttrItem, Item, Result, check_level, energy_allowance,
                                          timing_allowance)
from amstick.verify.resim.setup import (DIS_FRAC, DIS_HOLD, DIS_MIN_I, DRIVE_OFF_I, DRIVE_ON_I, FLOAT_TOL, SETTLE_FIXED,
                                        SETTLE_PER_F, SETTLE_TOL, STATE_TOL, T_START, TRAN_TMAX)
from amstick.verify.resim.transitions import _ramp_time

ENABLE, DISABLE = "three_state_enable", "three_state_disable"


def _other(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def expected_sense(kind: str, edge: str) -> str:
    """The timing_sense a Liberty gives a three-state arc whose related pin enables (kind ENABLE) or disables
    (DISABLE) the output on `edge`: the sense of the output's being driven (enable) or of the `three_state`
    condition (disable) in that pin, as the kit's sky130_fd_sc_hd__einvp_1 writes them (enable positive_unate,
    disable negative_unate for TE, which enables on its rise)."""
    if kind not in (ENABLE, DISABLE):
        raise CheckError(f"not a three-state timing type: {kind!r}")
    return "positive_unate" if edge == "rise" else "negative_unate"


# --------------------------------------------------------------------------------------------
# Drive table: in which input states does each output drive its net (DC, output held at each rail)
# --------------------------------------------------------------------------------------------

@dataclass
class DriveMeasurement:
    cell: str
    corner: str
    inputs: list[str]
    table: dict                   # (output, bits tuple over inputs) -> True (high impedance) / False (drives)
    currents: dict                # (output, bits, held level) -> A into the holding source
    vdd: float
    temp: float
    levels: dict = None           # (output, bits) -> the level it drives (0 / 1), None at high impedance


def measure_drive(netlist, liberty, cell, corner, workdir) -> DriveMeasurement:
    """For every full input state, each output held at 0 V and at the supply by an ideal source: an output that
    passes at least DRIVE_ON_I into one of the two drives its net; one under DRIVE_OFF_I at both is high impedance;
    anything between is undecided (CheckError)."""
    lib, sub, workdir, sub_file, c = _setup(netlist, liberty, cell, corner, workdir, "drive")
    vdd = c.vdd
    pins, pg = _pin_roles(sub, lib, cell)
    inputs = sorted(p for p, d in pins.items() if d == "input")
    outputs = sorted(p for p, d in pins.items() if d == "output")
    lines = _header(f"resim drive table {cell} {c.name}", c, sub_file)
    lines.append(".option gmin=1e-18 abstol=1e-15")
    names, plan = [], []
    for n, bits in enumerate(itertools.product((0, 1), repeat=len(inputs))):
        for lvl in (0, 1):
            k = f"d{n}h{lvl}"
            nodes = _instance_nodes(k, pg, pins, vdd, lines)
            for p, b in zip(inputs, bits):
                lines.append(f"vin_{p.lower()}_{k} {nodes[p]} 0 {vdd if b else 0.0:g}")
            for p in outputs:
                lines.append(f"vhold_{p.lower()}_{k} {nodes[p]} 0 {vdd if lvl else 0.0:g}")
                names.append(f"i_{p.lower()}_{k}")
                plan.append((p, bits, lvl, f"i_{p.lower()}_{k}", f"vhold_{p.lower()}_{k}"))
            lines.append(_instance(sub, k, nodes))
    lets = [f"let {n} = {src}#branch" for *_, n, src in plan]
    lines += control(["set numdgt=12", "op"] + lets + [f"print {n}" for n in names])
    out = run_ngspice("\n".join(lines) + "\n", workdir, "drive")
    got = _values(out, names, f"ngspice drive run in {workdir}")
    currents = {(p, bits, lvl): got[n] for p, bits, lvl, n, _ in plan}
    table, levels = {}, {}
    for p in outputs:
        for bits in itertools.product((0, 1), repeat=len(inputs)):
            i0, i1 = abs(currents[(p, bits, 0)]), abs(currents[(p, bits, 1)])
            big, small = max(i0, i1), min(i0, i1)
            where = f"drive table of {cell} {p} at {dict(zip(inputs, bits))}"
            if big >= DRIVE_ON_I and small < DRIVE_OFF_I:
                table[(p, bits)] = False
                levels[(p, bits)] = 1 if i0 > i1 else 0     # a source at 0 V draws the current of a high output
            elif big < DRIVE_OFF_I:
                table[(p, bits)] = True
                levels[(p, bits)] = None
            else:
                raise CheckError(f"{where}: {i0:.3g} A held at 0 V, {i1:.3g} A held at the supply; a driven output "
                                 f"passes at least {DRIVE_ON_I:g} A one way and under {DRIVE_OFF_I:g} A the other, a "
                                 f"high-impedance one under {DRIVE_OFF_I:g} A both ways: undecided")
    return DriveMeasurement(cell, c.name, inputs, table, currents, vdd, c.temp, levels)


def compare_three_state_attr(meas: DriveMeasurement, liberty) -> Result:
    """Each output's `three_state` condition in the Liberty against the drive table: true exactly in the states
    where the output was measured at high impedance; an output that never lets go must have none."""
    lib = liberty if isinstance(liberty, Liberty) else Liberty(liberty)
    _check_liberty_conditions(lib, meas.vdd, meas.temp)
    items = []
    for p in sorted({p for p, _ in meas.table}):
        free = [bits for (q, bits), hz in sorted(meas.table.items()) if q == p and hz]
        cond = lib.three_state(meas.cell, p)

        def show(states):
            return "{" + ", ".join("&".join(f"{n}={b}" for n, b in zip(meas.inputs, s)) for s in states) + "}" \
                if states else "never"
        if cond is None:
            items.append(AttrItem(f"{p} three_state (high impedance in)", show(free), "no three_state attribute"
                                  if free else "never"))
            continue
        lib_free = [bits for bits in itertools.product((0, 1), repeat=len(meas.inputs))
                    if eval_bool(cond, dict(zip(meas.inputs, bits)))]
        items.append(AttrItem(f"{p} three_state {cond!r} (high impedance in)", show(free), show(lib_free)))
    return Result("three_state", meas.cell, meas.corner, items)


def compare_function(meas: DriveMeasurement, liberty) -> Result:
    """Each output's Liberty `function` against the levels the drive table measured, in every state where the
    output drives its net."""
    lib = liberty if isinstance(liberty, Liberty) else Liberty(liberty)
    _check_liberty_conditions(lib, meas.vdd, meas.temp)
    items = []
    for p in sorted({p for p, _ in meas.levels}):
        fn = lib.pin(meas.cell, p).attr("function", required=False)
        got, want = [], []
        for bits in itertools.product((0, 1), repeat=len(meas.inputs)):
            lvl = meas.levels[(p, bits)]
            if lvl is None:
                continue
            st = "&".join(f"{n}={b}" for n, b in zip(meas.inputs, bits))
            want.append(f"{st}:{lvl}")
            got.append(f"{st}:{int(eval_bool(fn, dict(zip(meas.inputs, bits))))}" if fn is not None else f"{st}:-")
        items.append(AttrItem(f"{p} function {fn!r} where driven", " ".join(want), " ".join(got)))
    return Result("function", meas.cell, meas.corner, items)


# --------------------------------------------------------------------------------------------
# Enable and disable arcs of one enable pin
# --------------------------------------------------------------------------------------------

@dataclass
class ThreeStateMeasurement:
    cell: str
    pin_en: str
    pin_out: str
    corner: str
    enable_edge: str              # the enable pin's edge that makes the output drive
    sides: dict                   # output value when driven (0 / 1) -> held values of the other inputs
    thresholds: dict
    slew_derate: float
    points: dict                  # point -> (input transition s, load F)
    values: dict                  # (kind, point, quantity) -> SI value; kind ENABLE / DISABLE
    notes: list
    vdd: float
    temp: float


def _reference_table(lib: Liberty, cell, pin_en, pin_out):
    """The table whose indices give the simulated points: the cell_rise of the first timing group pin_en ->
    pin_out that has one as a table."""
    for g in lib.timing_groups(cell, pin_out):
        if pin_en in g.attr("related_pin").split():
            t = lib.group_tables(g, ("cell_rise",))
            if "cell_rise" in t:
                return t["cell_rise"]
    raise CheckError(f"Liberty {lib.path}: no timing group {pin_en} -> {pin_out} with a cell_rise table")


def measure_three_state(netlist, liberty, cell, pin_en, pin_out, corner, workdir, points, sides: dict,
                        enable_edge: str) -> ThreeStateMeasurement:
    """One transient; per table point and per driven output value v (0, 1), with the other inputs at sides[v]:

    - enable: the enable pin ramps on `enable_edge` (slew thresholds scaled as for any arc); the output, on the
      table's load, starts at the opposite rail (an initial condition of the operating point, then released);
      delay from the pin's input threshold to the output's output threshold, transition between the slew
      thresholds, and the energy from the high pg sources over the window minus C_load*VDD^2/2;
    - disable: the pin ramps the other way; the output is held by an ideal source DIS_HOLD x VDD off the rail it
      drives; the delay ends where that source's current has fallen to DIS_FRAC of its value before the edge;
    - disable energy: the same edge with the output on the table's load and nothing else; the energy from the high
      pg sources over the window (the output does not move, so nothing is taken off).
    """
    lib, sub, workdir, sub_file, c = _setup(netlist, liberty, cell, corner, workdir, "tristate")
    vdd = c.vdd
    if enable_edge not in ("rise", "fall"):
        raise CheckError(f"enable edge {enable_edge!r}")
    pins, pg = _pin_roles(sub, lib, cell)
    if pins.get(pin_en) != "input" or pins.get(pin_out) != "output":
        raise CheckError(f"{pin_en} must be an input and {pin_out} an output of {cell}")
    if set(sides) != {0, 1}:
        raise CheckError("the held inputs for both driven output values (0 and 1) are needed")
    for v, held in sides.items():
        for p, d in pins.items():
            if d == "input" and p != pin_en and p not in held:
                raise CheckError(f"input {p} of {cell} needs a held value for output {v}")
    points = [tuple(p) for p in points]
    if not points:
        raise CheckError("no table points given")
    ref = _reference_table(lib, cell, pin_en, pin_out)
    pts = {pt: (ref.position(pt[0], 1) * lib.time_unit, ref.position(pt[1], 2) * lib.cap_unit) for pt in points}
    thr, derate = dict(lib.thresholds), lib.slew_derate
    dis_edge = _other(enable_edge)
    lines = _header(f"resim three-state arcs {cell} {pin_en}->{pin_out} {c.name}", c, sub_file)
    meas, names, ics, plan = [], [], [], []
    t_end = 0.0
    for (i, j), (tr, cl) in pts.items():
        t_end = max(t_end, T_START + max(_ramp_time(thr, e, tr, derate) for e in ("rise", "fall"))
                    + SETTLE_FIXED + SETTLE_PER_F * cl)
    pid = {pt: n for n, pt in enumerate(pts)}
    for pt, (tr, cl) in pts.items():
        for v in (0, 1):
            for kind in ("e", "d", "q"):
                k = f"p{pid[pt]}_{v}_{kind}"
                edge = enable_edge if kind == "e" else dis_edge
                ramp = _ramp_time(thr, edge, tr, derate)
                nodes = _instance_nodes(k, pg, pins, vdd, lines)
                u0, u1 = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
                lines.append(f"vin_{k} {nodes[pin_en]} 0 PWL(0 {u0:g} {T_START:.6e} {u0:g} "
                             f"{T_START + ramp:.6e} {u1:g})")
                for p, b in sides[v].items():
                    lines.append(f"vhold_{p.lower()}_{k} {nodes[p]} 0 {vdd if b else 0.0:g}")
                lines.append(_instance(sub, k, nodes))
                o, n_in = f"v({nodes[pin_out]})", f"v({nodes[pin_en]})"
                vin_th = thr[f"input_threshold_pct_{edge}"] * vdd
                d_in = edge.upper()
                meas.append(f"meas tran tin_{k} WHEN {n_in}={vin_th:.6g} {d_in}=1")
                names.append(f"tin_{k}")
                if kind == "d":
                    level = (1.0 - DIS_HOLD) * vdd if v else DIS_HOLD * vdd
                    lines.append(f"vz_{k} {nodes[pin_out]} 0 {level:.6g}")
                    meas += [f"meas tran iz0_{k} FIND i(vz_{k}) AT={T_START * 0.5:.6e}",
                             f"let izn_{k} = i(vz_{k}) / iz0_{k}",
                             f"meas tran tdis_{k} WHEN izn_{k}={DIS_FRAC:g} CROSS=1 TD={T_START:.6e}",
                             f"meas tran izend_{k} FIND izn_{k} AT={t_end:.6e}"]
                    names += [f"iz0_{k}", f"tdis_{k}", f"izend_{k}"]
                else:
                    lines.append(f"cload_{k} {nodes[pin_out]} 0 {cl:.6e}")
                    meas += [f"meas tran vbeg_{k} FIND {o} AT={T_START * 0.5:.6e}",
                             f"meas tran vend_{k} FIND {o} AT={t_end:.6e}"]
                    names += [f"vbeg_{k}", f"vend_{k}"]
                    for p, lvl in pg.items():
                        if lvl == "high":
                            meas.append(f"meas tran q{p.lower()}_{k} INTEG i(v{p.lower()}_{k}) FROM=0 "
                                        f"TO={t_end:.6e}")
                            names.append(f"q{p.lower()}_{k}")
                if kind == "e":
                    out_edge = "rise" if v else "fall"
                    ics.append(f"v({nodes[pin_out]})={0.0 if v else vdd:g}")
                    lo = thr[f"slew_lower_threshold_pct_{out_edge}"] * vdd
                    hi = thr[f"slew_upper_threshold_pct_{out_edge}"] * vdd
                    first, second = (lo, hi) if out_edge == "rise" else (hi, lo)
                    d_out = out_edge.upper()
                    vout_th = thr[f"output_threshold_pct_{out_edge}"] * vdd
                    meas += [f"meas tran tout_{k} WHEN {o}={vout_th:.6g} {d_out}=1",
                             f"meas tran slw_{k} TRIG {o} VAL={first:.6g} {d_out}=1 TARG {o} VAL={second:.6g} "
                             f"{d_out}=1"]
                    names += [f"tout_{k}", f"slw_{k}"]
                plan.append((pt, v, kind, k, cl, ramp))
    if ics:
        lines.append(".ic " + " ".join(ics))
    tmax = min(TRAN_TMAX, min(r for *_, r in plan) / 50)
    lines += control(["set numdgt=10", f"tran {tmax:.3e} {t_end * 1.01:.6e} 0 {tmax:.3e}"] + meas)
    out = run_ngspice("\n".join(lines) + "\n", workdir, "tristate")
    got = _values(out, [n.lower() for n in names], f"ngspice three-state run in {workdir}")
    values = {}
    for pt, v, kind, k, cl, ramp in plan:
        rail = vdd if v else 0.0
        if kind == "d":
            if not abs(got[f"iz0_{k}"]) >= DIS_MIN_I:
                raise CheckError(f"{cell} {pin_out} before the disabling edge at {pt}, output {v}: "
                                 f"{got[f'iz0_{k}']:.3g} A into the holding source; the output does not drive")
            if not abs(got[f"izend_{k}"]) < DIS_FRAC / 2:
                raise CheckError(f"{cell} {pin_out} at the end of the window at {pt}, output {v}: the holding "
                                 f"source's current is {got[f'izend_{k}']:.3g} of its value before the edge; "
                                 f"the output was not disabled")
            # 0 -> Z is the Liberty's cell_rise of a disable arc, 1 -> Z its cell_fall
            values[(DISABLE, pt, "cell_fall" if v else "cell_rise")] = got[f"tdis_{k}"] - got[f"tin_{k}"]
            continue
        e_supply = -sum(vdd * got[f"q{p.lower()}_{k}"] for p, lvl in pg.items() if lvl == "high")
        if kind == "e":
            out_edge = "rise" if v else "fall"
            check_level(got[f"vbeg_{k}"], vdd - rail, STATE_TOL,
                        f"{cell} output {pin_out} before the enabling edge at {pt} (output {v})", vdd)
            check_level(got[f"vend_{k}"], rail, SETTLE_TOL,
                        f"{cell} output {pin_out} at the end of the window (not settled?) at {pt}, enable to {v}",
                        vdd)
            values[(ENABLE, pt, f"cell_{out_edge}")] = got[f"tout_{k}"] - got[f"tin_{k}"]
            values[(ENABLE, pt, f"{out_edge}_transition")] = got[f"slw_{k}"] / derate
            values[(ENABLE, pt, f"energy_{v}")] = e_supply - 0.5 * cl * vdd ** 2
        else:
            check_level(got[f"vbeg_{k}"], rail, STATE_TOL,
                        f"{cell} output {pin_out} before the disabling edge at {pt} (output {v})", vdd)
            check_level(got[f"vend_{k}"], rail, FLOAT_TOL,
                        f"{cell} output {pin_out} after the disabling edge at {pt} (output {v}): it should float "
                        f"near its level", vdd)
            values[(DISABLE, pt, f"energy_{v}")] = e_supply
            values[(DISABLE, pt, f"float_{v}")] = got[f"vend_{k}"] - rail      # V: where the floating output ended
    notes = [f"ngspice, combined sky130 models section {c.section}, {vdd:g} V, {c.temp:g} C; {pin_en} enables on "
             f"its {enable_edge}; held inputs {sides}; disable: output held {DIS_HOLD:.0%} of VDD off its rail, "
             f"delay to {DIS_FRAC:.0%} of the holding current; max step {tmax:.2e} s; deck "
             f"{workdir / 'tristate.cir'}"]
    return ThreeStateMeasurement(cell, pin_en, pin_out, c.name, enable_edge, {v: dict(s) for v, s in sides.items()},
                                 thr, derate, pts, values, notes, vdd, c.temp)


def _table_at(t, pt, tr, cl, lib: Liberty, what: str) -> float:
    """A table's value at a simulated point, its indices checked against the point's transition and load."""
    if not (math.isclose(t.position(pt[0], 1) * lib.time_unit, tr, rel_tol=1e-9) and
            math.isclose(t.position(pt[1], 2) * lib.cap_unit, cl, rel_tol=1e-9)):
        raise CheckError(f"Liberty {lib.path}: {what} indices at {pt} differ from those simulated")
    return t.value(pt)


def compare_three_state(meas: ThreeStateMeasurement, liberty, power: bool = True) -> Result:
    """The Liberty's three_state_enable and three_state_disable groups pin_en -> pin_out (one of each, with the
    timing_sense of expected_sense), their delay tables and the enable group's transition tables, and the
    internal energy of pin_en's edges (internal_power groups related to pin_en, one per `when`), against the
    measurement."""
    lib = liberty if isinstance(liberty, Liberty) else Liberty(liberty)
    _check_liberty_conditions(lib, meas.vdd, meas.temp)
    if lib.thresholds != meas.thresholds or lib.slew_derate != meas.slew_derate:
        raise CheckError(f"Liberty {lib.path}: thresholds differ from those the simulation used")
    cell, pe, po = meas.cell, meas.pin_en, meas.pin_out
    items, notes = [], list(meas.notes)
    edges = {ENABLE: meas.enable_edge, DISABLE: _other(meas.enable_edge)}
    for kind in (ENABLE, DISABLE):
        groups = lib.arc_groups(cell, pe, po, kind)
        items.append(AttrItem(f"{kind} {pe}->{po}: timing groups", "1", str(len(groups))))
        if len(groups) != 1:
            continue
        g = groups[0]
        items.append(AttrItem(f"{kind} {pe}->{po}: timing_sense", expected_sense(kind, edges[kind]),
                              str(g.attr("timing_sense", required=False))))
        names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition") if kind == ENABLE else \
            ("cell_rise", "cell_fall")
        tables = lib.group_tables(g, names)
        for name in names:
            if name not in tables:
                items.append(AttrItem(f"{kind} {pe}->{po}: {name} table", "present", "missing or scalar"))
                continue
            for pt, (tr, cl) in meas.points.items():
                m = meas.values[(kind, pt, name)]
                lv = _table_at(tables[name], pt, tr, cl, lib, f"{kind} {name}") * lib.time_unit
                items.append(Item(f"{kind} {pe}->{po} {name}{list(pt)}", m, lv, timing_allowance(m), "s"))
        if kind == DISABLE:
            # the output does not move on a disable edge: a transition, where written, can only be the kit's scalar 0
            for name in ("rise_transition", "fall_transition"):
                for t in g.children(name):
                    found = f"scalar {lib.scalar(t):g}" if lib.is_scalar(t) else "a table"
                    items.append(AttrItem(f"{kind} {pe}->{po}: {name}", "scalar 0 (the output does not move)",
                                          "scalar 0 (the output does not move)" if found == "scalar 0" else found))
    # internal energy of the enable pin's edges, one group per held state of the other inputs
    groups = lib.power_groups(cell, pe, po) if power else []
    others = sorted(set(meas.sides[0]) | set(meas.sides[1]))
    seen = {0: 0, 1: 0}
    for when, g in groups:
        if when is None:
            items.append(AttrItem(f"internal_power {pe}->{po}: when", "a 'when' per output value", "none"))
            continue
        st = state_of(when, others) if others else {}
        vs = [v for v in (0, 1) if meas.sides[v] == st]
        if len(vs) != 1:
            raise CheckError(f"Liberty {lib.path}: internal_power {pe}->{po} when {when!r} selects {st}, a state "
                             f"not simulated (held inputs {meas.sides})")
        v = vs[0]
        seen[v] += 1
        # output value 1 when driven: its rise is the enable (Z -> 1), its fall the disable (1 -> Z); value 0:
        # rise is the disable (0 -> Z), fall the enable (Z -> 0)
        which = {"rise_power": ENABLE if v else DISABLE, "fall_power": DISABLE if v else ENABLE}
        tables = lib.group_tables(g, tuple(which))
        for name, kind in which.items():
            if name not in tables:
                items.append(AttrItem(f"internal_power {pe}->{po} when {when}: {name}", "table", "missing or "
                                      f"scalar"))
                continue
            for pt, (tr, cl) in meas.points.items():
                m = meas.values[(kind, pt, f"energy_{v}")]
                lv = _table_at(tables[name], pt, tr, cl, lib, f"internal_power {name}") * lib.energy_unit
                items.append(Item(f"internal_power {pe}->{po} when {when} {name} ({kind.split('_')[-1]})"
                                  f"{list(pt)}", m, lv, energy_allowance(m), "J"))
    for v in (0, 1) if power else ():
        items.append(AttrItem(f"internal_power {pe}->{po}: groups for held inputs {meas.sides[v]}", "1",
                              str(seen[v])))
    notes.append("internal energy: enable edges minus C_load*VDD^2/2, disable edges as drawn (the output does not "
                 "move)")
    return Result("three_state_arcs", cell, meas.corner, items, notes)


def resim_three_state(netlist, liberty, cell, pin_en, pin_out, corner, workdir, points, sides, enable_edge) -> Result:
    m = measure_three_state(netlist, liberty, cell, pin_en, pin_out, corner, workdir, points, sides, enable_edge)
    r = compare_three_state(m, liberty)
    r.measurement = m
    return r
