"""Timing and internal energy of every combinational arc: cell_rise, cell_fall, rise_transition,
fall_transition, rise_power, fall_power, one table point per transient (the three-state arcs:
amstick.characterize.threestate).

Reads the cell's subckt file (written by amstick.characterize.charz); writes the deck text (`deck`) and reads
back the values ngspice printed (`parse`). All points of all arcs run in one ngspice session: `alter` of the
input source and the load between `tran` runs, `meas` after each. For each point the input rises at
T_FIRST_EDGE, is held T_SETTLE, falls, and the run ends T_SETTLE later; the input ramp's 0-100 % time is the
index transition / 0.6 (its 20-80 % time is the index value). Energy drawn from VPWR and VPB over each edge's
window, minus 0.5 x C_load x V^2 on both output edges (docs/characterization.md, "Internal power"). The other
inputs sit at the arc's side values (amstick.characterize.spec.derive_side).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from amstick.corners import LOADS, SLEWS, Corner
from amstick.characterize.bench import (DELAY_PCT, SETTLE_TOL, SLEW_HI_PCT, SLEW_LO_PCT, deck_text, instance,
                                        need, node, supply_sources)
from amstick.characterize.data import POWER_TABLES, TIMING_TABLES, ArcData
from amstick.characterize.spec import CellSpec
from amstick.util import CheckError

# Transient bench timing (ns)
T_FIRST_EDGE = 0.5          # first input edge starts here
T_SETTLE = 4.0              # time held after each input edge (output must have settled by then)
T_STEP = 0.001              # ngspice tran step (1 ps); also its maximum internal step


@dataclass
class Point:
    key: str
    arc_index: int
    i: int
    j: int
    slew: float
    load: float
    ramp: float
    t1: float          # first edge start
    t2: float          # second edge start
    tstop: float


def points(spec: CellSpec) -> list[Point]:
    pts = []
    span = (SLEW_HI_PCT - SLEW_LO_PCT) / 100.0
    for a, arc in enumerate(spec.arcs):
        if arc.type != "combinational":
            continue
        for i, s in enumerate(SLEWS):
            for j, c in enumerate(LOADS):
                ramp = s / span
                t1 = T_FIRST_EDGE
                t2 = t1 + ramp + T_SETTLE
                tstop = t2 + ramp + T_SETTLE
                pts.append(Point(f"a{a}s{i}l{j}", a, i, j, s, c, ramp, t1, t2, tstop))
    return pts


def deck(spec: CellSpec, corner: Corner, subckt_file: Path) -> str:
    v = corner.vdd
    circuit = supply_sources(corner)
    nodemap = {p: node(p) for p in spec.ports}
    for p in spec.inputs:
        circuit.append(f"V{p.lower()} {node(p)} 0 DC 0")
    circuit.append(instance(spec, "X1", spec.name, nodemap))
    for o in spec.outputs:
        circuit.append(f"CL{o.lower()} {node(o)} 0 {LOADS[0]:g}p")
    lines = []
    lo, mid, hi = (v * SLEW_LO_PCT / 100, v * DELAY_PCT / 100, v * SLEW_HI_PCT / 100)
    for pt in points(spec):
        arc = spec.arcs[pt.arc_index]
        side = dict(arc.side)
        out = node(arc.pin)
        inn = node(arc.related)
        per = 2 * pt.tstop
        for p in spec.inputs:
            if p == arc.related:
                lines.append(f"alter @v{p.lower()}[pulse] = [ 0 {v:g} {pt.t1:g}n {pt.ramp:.9g}n "
                             f"{pt.ramp:.9g}n {pt.t2 - pt.t1 - pt.ramp:.9g}n {per:g}n ]")
            else:
                if p not in side:
                    raise CheckError(f"{spec.name}: arc {arc.related}->{arc.pin} gives no value for {p}")
                sv = v if side[p] else 0.0
                lines.append(f"alter @v{p.lower()}[pulse] = [ {sv:g} {sv:g} 0 1n 1n 1n {per:g}n ]")
        for o in spec.outputs:
            lines.append(f"alter cl{o.lower()} {pt.load:g}p")
        lines.append(f"tran {T_STEP:g}n {pt.tstop:.9g}n 0 {T_STEP:g}n")
        k = pt.key
        # first edge: input rises; second edge: input falls
        out1 = "fall" if arc.sense == "negative_unate" else "rise"
        out2 = "rise" if out1 == "fall" else "fall"
        for edge, (idir, odir) in ((1, ("rise", out1)), (2, ("fall", out2))):
            lines.append(f"meas tran {k}_d{edge} trig v({inn}) val={mid:.9g} {idir}=1 "
                         f"targ v({out}) val={mid:.9g} {odir}=1")
            a, b = (lo, hi) if odir == "rise" else (hi, lo)
            lines.append(f"meas tran {k}_t{edge} trig v({out}) val={a:.9g} {odir}=1 "
                         f"targ v({out}) val={b:.9g} {odir}=1")
        windows = ((1, 0.0, pt.t2), (2, pt.t2, pt.tstop))
        for edge, t0, t1 in windows:
            for s in ("VPWR", "VPB"):
                lines.append(f"meas tran {k}_q{edge}{s.lower()} integ i(v{s.lower()}) "
                             f"from={t0:.9g}n to={t1:.9g}n")
        lines.append(f"meas tran {k}_y0 find v({out}) at={pt.t1 * 0.9:.9g}n")
        lines.append(f"meas tran {k}_y1 find v({out}) at={pt.t2:.9g}n")
        lines.append(f"meas tran {k}_y2 find v({out}) at={pt.tstop:.9g}n")
        names = [f"{k}_d1", f"{k}_t1", f"{k}_d2", f"{k}_t2", f"{k}_q1vpwr", f"{k}_q1vpb",
                 f"{k}_q2vpwr", f"{k}_q2vpb", f"{k}_y0", f"{k}_y1", f"{k}_y2"]
        lines.append("print " + " ".join(names))
        lines.append("destroy all")
    return deck_text(f"{spec.name} timing and internal energy bench, corner {corner.name}, "
                     f"written by amstick.characterize.timing", corner, subckt_file, circuit, lines)


def parse(spec: CellSpec, corner: Corner, vals: dict, deck_path: Path) -> list[ArcData]:
    """The tables of every combinational arc from the values the timing deck printed; CheckError on a missing or
    non-finite value, or an output not at its expected rail before the first edge and at the end of each
    window."""
    v = corner.vdd
    arcs = {}
    n_s, n_l = len(SLEWS), len(LOADS)
    for a, arc in enumerate(spec.arcs):
        if arc.type == "combinational":
            tabs = {t: [[0.0] * n_l for _ in range(n_s)] for t in TIMING_TABLES + POWER_TABLES}
            arcs[a] = ArcData(arc, tabs)
    for pt in points(spec):
        arc = spec.arcs[pt.arc_index]
        k = pt.key
        g = {n: need(vals, f"{k}_{n}", deck_path) for n in
             ("d1", "t1", "d2", "t2", "q1vpwr", "q1vpb", "q2vpwr", "q2vpb", "y0", "y1", "y2")}
        neg = arc.sense == "negative_unate"
        # expected output levels: before edge 1, after edge 1, after edge 2
        exp = (v, 0.0, v) if neg else (0.0, v, 0.0)
        for name, e in zip(("y0", "y1", "y2"), exp):
            if abs(g[name] - e) > SETTLE_TOL * v:
                raise CheckError(f"{deck_path}: point {k}: output at {name} is {g[name]:.4g} V, expected "
                                 f"{e:g} V (not settled or wrong function)")
        # energies drawn from the supplies (ngspice source current is positive into the + node)
        e1 = -(v * g["q1vpwr"] + v * g["q1vpb"])
        e2 = -(v * g["q2vpwr"] + v * g["q2vpb"])
        # the tool adds 0.5 x C_load x V^2 per output edge as switching energy: take it off both edges
        half_cv2 = 0.5 * pt.load * 1e-12 * v * v
        tabs = arcs[pt.arc_index].tables
        # the input's first edge (1) makes the output fall for a negative-unate arc, rise for a positive one
        first, second = ("fall", "rise") if neg else ("rise", "fall")
        for n, out, e in ((1, first, e1), (2, second, e2)):
            tabs[f"cell_{out}"][pt.i][pt.j] = g[f"d{n}"] * 1e9
            tabs[f"{out}_transition"][pt.i][pt.j] = g[f"t{n}"] * 1e9
            tabs[f"{out}_power"][pt.i][pt.j] = (e - half_cv2) * 1e12
    return [arcs[a] for a in sorted(arcs)]
