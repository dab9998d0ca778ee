"""Delays, output transitions and internal energy of one arc, re-simulated (one transient, one instance per edge).

Reads the cell's netlist and Liberty (this package's own readers) and the kit's models; writes the deck
<workdir>/arc_<corner>/transitions.cir, its log and its run folder (amstick.verify.resim.bench). measure_transitions
simulates; compare_arc and compare_internal_power judge a Liberty against that simulation; resim_arc and
resim_internal_power do both. Methods and tolerances: docs/resim.md.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from amstick.util import CheckError
from amstick.verify.resim.bench import (_check_liberty_conditions, _header, _instance, _pin_roles, _setup, _values,
                                        control, run_ngspice)
from amstick.verify.resim.libreader import Liberty
from amstick.verify.resim.results import Item, Result, check_level, energy_allowance, timing_allowance
from amstick.verify.resim.setup import (SETTLE_FIXED, SETTLE_PER_F, SETTLE_TOL, STATE_TOL, T_START, TRAN_TMAX)

# --------------------------------------------------------------------------------------------
# Transitions: delays, output transitions, internal energy (one transient, one instance per edge)
# --------------------------------------------------------------------------------------------

@dataclass
class Setup:
    """The Liberty-derived conditions a measurement was made under (checked again on compare)."""
    thresholds: dict
    slew_derate: float
    points: dict                  # point -> (input transition s, load F)
    sense: str


@dataclass
class ArcMeasurement:
    cell: str
    pin_in: str
    pin_out: str
    corner: str
    setup: Setup
    values: dict                  # (point, quantity) -> SI value
    notes: list[str]
    vdd: float                    # V, the corner's supply the simulation ran at
    temp: float                   # C, its temperature


def _ramp_time(thr: dict, edge: str, transition: float, derate: float) -> float:
    """Length of a rail-to-rail linear ramp whose part between the slew thresholds lasts
    transition * derate."""
    lo = thr[f"slew_lower_threshold_pct_{edge}"]
    hi = thr[f"slew_upper_threshold_pct_{edge}"]
    return transition * derate / (hi - lo)


def _arc_setup(lib: Liberty, cell, pin_in, pin_out, points) -> tuple[Setup, dict]:
    sense, tables = lib.timing_tables(cell, pin_in, pin_out)
    if sense not in ("negative_unate", "positive_unate"):
        raise CheckError(f"timing_sense {sense!r} of {pin_in} -> {pin_out} is not supported")
    ref = tables["cell_rise"]
    for name, t in tables.items():
        if t.index_1 != ref.index_1 or t.index_2 != ref.index_2:
            raise CheckError(f"Liberty {lib.path}: {name} has other indices than cell_rise")
    pts = {}
    for pt in points:
        i, j = pt
        pts[(i, j)] = (ref.position(i, 1) * lib.time_unit, ref.position(j, 2) * lib.cap_unit)
    return Setup(dict(lib.thresholds), lib.slew_derate, pts, sense), tables


def measure_transitions(netlist, liberty, cell, pin_in, pin_out, corner, workdir,
                        points, other_inputs: dict | None = None) -> ArcMeasurement:
    """Simulate each table point with an input rise and an input fall (linear ramps scaled from the
    Liberty's slew thresholds) and measure delays, output transitions and supply energy."""
    lib, sub, workdir, sub_file, c = _setup(netlist, liberty, cell, corner, workdir, "arc")
    vdd = c.vdd
    points = [tuple(p) for p in points]
    if not points:
        raise CheckError("no table points given")
    setup, _ = _arc_setup(lib, cell, pin_in, pin_out, points)
    pins, pg = _pin_roles(sub, lib, cell)
    if pins.get(pin_in) != "input" or pins.get(pin_out) != "output":
        raise CheckError(f"{pin_in} must be an input and {pin_out} an output of {cell}")
    others = {p: v for p, v in (other_inputs or {}).items()}
    for p, d in pins.items():
        if d == "input" and p != pin_in and p not in others:
            raise CheckError(f"input {p} of {cell} needs a held value (other_inputs)")
    thr = setup.thresholds
    lines = _header(f"resim transitions {cell} {pin_in}->{pin_out} {c.name}", c, sub_file)
    meas, names, insts = [], [], []
    t_end = 0.0
    for (i, j), (tr, cl) in setup.points.items():
        for in_edge in ("rise", "fall"):
            out_edge = in_edge if setup.sense == "positive_unate" else ("fall" if in_edge == "rise" else "rise")
            k = f"{i}_{j}_{in_edge[0]}".replace(".", "p")
            ramp = _ramp_time(thr, in_edge, tr, setup.slew_derate)
            t_end = max(t_end, T_START + ramp + SETTLE_FIXED + SETTLE_PER_F * cl)
            insts.append((k, i, j, in_edge, out_edge, ramp, cl))
    for k, i, j, in_edge, out_edge, ramp, cl in insts:
        nodes = {}
        for p, lvl in pg.items():
            nodes[p] = f"{p.lower()}_{k}"
            lines.append(f"v{p.lower()}_{k} {nodes[p]} 0 {vdd if lvl == 'high' else 0.0:g}")
        for p, d in pins.items():
            nodes[p] = f"{p.lower()}_{k}"
        v0, v1 = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
        lines.append(f"vin_{k} {nodes[pin_in]} 0 PWL(0 {v0:g} {T_START:.6e} {v0:g} "
                     f"{T_START + ramp:.6e} {v1:g})")
        for p, v in others.items():
            lines.append(f"vhold_{p.lower()}_{k} {nodes[p]} 0 {vdd if v else 0.0:g}")
        lines.append(_instance(sub, k, nodes))
        lines.append(f"cload_{k} {nodes[pin_out]} 0 {cl:.6e}")
        vin_th = thr[f"input_threshold_pct_{in_edge}"] * vdd
        vout_th = thr[f"output_threshold_pct_{out_edge}"] * vdd
        lo = thr[f"slew_lower_threshold_pct_{out_edge}"] * vdd
        hi = thr[f"slew_upper_threshold_pct_{out_edge}"] * vdd
        o, n_in = f"v({nodes[pin_out]})", f"v({nodes[pin_in]})"
        d_in = "RISE" if in_edge == "rise" else "FALL"
        d_out = "RISE" if out_edge == "rise" else "FALL"
        first, second = (lo, hi) if out_edge == "rise" else (hi, lo)
        meas += [f"meas tran dly_{k} TRIG {n_in} VAL={vin_th:.6g} {d_in}=1 TARG {o} VAL={vout_th:.6g} {d_out}=1",
                 f"meas tran slw_{k} TRIG {o} VAL={first:.6g} {d_out}=1 TARG {o} VAL={second:.6g} {d_out}=1",
                 f"meas tran vbeg_{k} FIND {o} AT={T_START * 0.5:.6e}",
                 f"meas tran vend_{k} FIND {o} AT={t_end:.6e}"]
        names += [f"dly_{k}", f"slw_{k}", f"vbeg_{k}", f"vend_{k}"]
        for p, lvl in pg.items():
            if lvl == "high":
                meas.append(f"meas tran q{p.lower()}_{k} INTEG i(v{p.lower()}_{k}) FROM=0 TO={t_end:.6e}")
                names.append(f"q{p.lower()}_{k}")
    tmax = min(TRAN_TMAX, min(r for *_, r, _ in insts) / 50)
    lines += control(["set numdgt=10", f"tran {tmax:.3e} {t_end * 1.01:.6e} 0 {tmax:.3e}"] + meas)
    out = run_ngspice("\n".join(lines) + "\n", workdir, "transitions")
    got = _values(out, [n.lower() for n in names], f"ngspice transitions run in {workdir}")
    values, notes = {}, []
    for k, i, j, in_edge, out_edge, ramp, cl in insts:
        v_start = 0.0 if out_edge == "rise" else vdd
        v_final = vdd - v_start
        check_level(got[f"vbeg_{k}"], v_start, STATE_TOL,
                    f"{cell} output {pin_out} before the {in_edge} input edge at point {(i, j)}", vdd)
        check_level(got[f"vend_{k}"], v_final, SETTLE_TOL,
                    f"{cell} output {pin_out} at the end of the window (not settled?), point {(i, j)}, "
                    f"input {in_edge}", vdd)
        pt = (i, j)
        values[(pt, f"cell_{out_edge}")] = got[f"dly_{k}"]
        values[(pt, f"{out_edge}_transition")] = got[f"slw_{k}"] / setup.slew_derate
        e_supply = -sum(vdd * got[f"q{p.lower()}_{k}"] for p, lvl in pg.items() if lvl == "high")
        values[(pt, f"{out_edge}_power")] = e_supply - 0.5 * cl * vdd ** 2
        values[(pt, f"{out_edge}_supply_energy")] = e_supply
    notes.append(f"ngspice, combined sky130 models section {c.section}, {vdd:g} V, {c.temp:g} C, "
                 f"linear input ramps, max step {tmax:.2e} s, deck {workdir / 'transitions.cir'}")
    return ArcMeasurement(cell, pin_in, pin_out, c.name, setup, values, notes, vdd, c.temp)


def _check_setup(meas_setup: Setup, lib: Liberty, cell, pin_in, pin_out):
    setup, _ = _arc_setup(lib, cell, pin_in, pin_out, list(meas_setup.points))
    if setup.thresholds != meas_setup.thresholds or setup.slew_derate != meas_setup.slew_derate:
        raise CheckError(f"Liberty {lib.path}: thresholds differ from those the simulation used")
    if setup.sense != meas_setup.sense:
        raise CheckError(f"Liberty {lib.path}: timing_sense differs from the one the simulation used")
    for pt, (tr, cl) in setup.points.items():
        mtr, mcl = meas_setup.points[pt]
        if not (math.isclose(tr, mtr, rel_tol=1e-9) and math.isclose(cl, mcl, rel_tol=1e-9)):
            raise CheckError(f"Liberty {lib.path}: indices at {pt} differ from those simulated")


def compare_arc(meas: ArcMeasurement, liberty) -> Result:
    lib = liberty if isinstance(liberty, Liberty) else Liberty(liberty)
    _check_liberty_conditions(lib, meas.vdd, meas.temp)
    _check_setup(meas.setup, lib, meas.cell, meas.pin_in, meas.pin_out)
    _, tables = lib.timing_tables(meas.cell, meas.pin_in, meas.pin_out)
    items = []
    for pt in meas.setup.points:
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            m = meas.values[(pt, name)]
            items.append(Item(f"{name}{list(pt)}", m, tables[name].value(pt) * lib.time_unit,
                              timing_allowance(m), "s"))
    return Result("arc", meas.cell, meas.corner, items, list(meas.notes))


def compare_internal_power(meas: ArcMeasurement, liberty) -> Result:
    lib = liberty if isinstance(liberty, Liberty) else Liberty(liberty)
    _check_liberty_conditions(lib, meas.vdd, meas.temp)
    _check_setup(meas.setup, lib, meas.cell, meas.pin_in, meas.pin_out)
    tables = lib.power_tables(meas.cell, meas.pin_in, meas.pin_out)
    items = []
    for pt, (tr, cl) in meas.setup.points.items():
        for name in ("rise_power", "fall_power"):
            t = tables[name]
            if not (math.isclose(t.position(pt[0], 1) * lib.time_unit, tr, rel_tol=1e-9) and
                    math.isclose(t.position(pt[1], 2) * lib.cap_unit, cl, rel_tol=1e-9)):
                raise CheckError(f"Liberty {lib.path}: {name} indices at {pt} differ from the timing "
                                 f"table's, which the simulation used")
            m = meas.values[(pt, name)]
            items.append(Item(f"{name}{list(pt)}", m, t.value(pt) * lib.energy_unit, energy_allowance(m), "J"))
    notes = list(meas.notes) + ["internal energy = energy from the high pg sources (power and n-well) "
                                "over the edge minus C_load*VDD^2/2"]
    return Result("internal_power", meas.cell, meas.corner, items, notes)


def resim_arc(netlist, liberty, cell, pin_in, pin_out, corner, workdir, point=(0, 0), points=None,
              other_inputs=None) -> Result:
    """Re-simulate cell_rise, cell_fall, rise_transition, fall_transition at table point(s)."""
    pts = [tuple(p) for p in points] if points else [tuple(point)]
    m = measure_transitions(netlist, liberty, cell, pin_in, pin_out, corner, workdir, pts, other_inputs)
    r = compare_arc(m, liberty)
    r.measurement = m
    return r


def resim_internal_power(netlist, liberty, cell, pin_in, pin_out, corner, workdir, point=(0, 0),
                         points=None, other_inputs=None) -> Result:
    """Re-simulate rise_power and fall_power (internal energy of one output edge) at table point(s)."""
    pts = [tuple(p) for p in points] if points else [tuple(point)]
    m = measure_transitions(netlist, liberty, cell, pin_in, pin_out, corner, workdir, pts, other_inputs)
    r = compare_internal_power(m, liberty)
    r.measurement = m
    return r
