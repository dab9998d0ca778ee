"""Three-state arcs: the enable and disable delays of a tri-state output, the enable transitions and the
internal energy of the enable pin (three_state_enable, three_state_disable; internal_power with `when`).

Reads the cell's subckt file (written by amstick.characterize.charz); writes the deck text of the two benches
(`enable_deck`, `disable_deck`) and reads back the values ngspice printed (`parse`). Each three-state arc is
measured once for each case of amstick.characterize.spec.three_state_cases (the other inputs held so that the
enabled output is at 1, then at 0). docs/characterization.md, "Three-state arcs", says why each bench is built
as it is.

Enable bench, one transient per case and table point: the output carries the load capacitor only. Until
PRESET_GAP before the enable edge an ideal switch (SWITCH_RON / SWITCH_ROFF) ties it to the rail opposite to
the level it will be driven to, then opens, and the output floats, held by the load. The related pin ramps to
its enabling value at T_FIRST_EDGE (0-100 % time = index transition / 0.6), is held T_SETTLE, ramps back
(the output lets go and floats again, held by the load), and the run ends T_SETTLE later. Measured: delay from
the related pin's 50 % to the output's 50 %, output transition 20-80 %, and the energy drawn from VPWR and VPB
over each window: the enable window minus 0.5 x C_load x V^2 (the output switched), the disable window as it is
(the output did not switch).

Disable bench, one transient per case and input transition: the output is held by an ideal voltage source
DIS_HOLD_PCT of the supply away from the level the cell drives it to (as another driver on the shared net
would hold it), so the cell drives a steady current I0 into that source. The related pin ramps to its
disabling value at T_FIRST_EDGE; the disable delay is the time from its 50 % to the cell's output current
falling to DIS_CURRENT_FRAC of I0. The load capacitor plays no part (the source holds the node), so one
transient serves every load index and the table repeats it along the load axis.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from amstick.corners import LOADS, SLEWS, Corner
from amstick.characterize.bench import (DELAY_PCT, SETTLE_TOL, SLEW_HI_PCT, SLEW_LO_PCT, deck_text, instance,
                                        need, node, supply_sources)
from amstick.characterize.data import ArcData, WhenPower
from amstick.characterize.spec import CellSpec, ThreeStateCase, three_state_cases
from amstick.characterize.timing import T_FIRST_EDGE, T_SETTLE, T_STEP
from amstick.util import CheckError

PRESET_GAP = 0.1            # ns: the preset switch opens this long before the enable ramp starts
SWITCH_RON = 1.0            # ohm
SWITCH_ROFF = 1e15          # ohm
DIS_HOLD_PCT = 10.0         # disable bench: output held this far (% of supply) from the level it is driven to
DIS_CURRENT_FRAC = 0.1      # disable delay: until the cell's output current falls to this fraction of I0
DIS_OFF_FRAC = 0.01         # at the end of a disable run the output current must be below this fraction of I0
FLOAT_HOLD_PCT = 80.0       # an output left floating after the disable edge must stay past this % of its swing

ENABLE, DISABLE = "three_state_enable", "three_state_disable"


@dataclass(frozen=True)
class Group:
    """All measurements of one related pin / output pair: the enable and disable arcs and their cases."""
    related: str
    pin: str
    enable: int          # index of the three_state_enable arc in spec.arcs
    disable: int         # index of the three_state_disable arc
    cases: tuple[ThreeStateCase, ...]


def groups(spec: CellSpec) -> list[Group]:
    """One group per (related pin, output) with three-state arcs; both arcs must be in the definition."""
    out = []
    pairs = []
    for arc in spec.arcs:
        if arc.type != "combinational" and (arc.related, arc.pin) not in pairs:
            pairs.append((arc.related, arc.pin))
    for rel, pin in pairs:
        idx = {}
        for k, arc in enumerate(spec.arcs):
            if (arc.related, arc.pin) == (rel, pin) and arc.type != "combinational":
                if arc.type in idx:
                    raise CheckError(f"{spec.name}: two {arc.type} arcs {rel}->{pin}")
                idx[arc.type] = k
        for t in (ENABLE, DISABLE):
            if t not in idx:
                raise CheckError(f"{spec.name}: {rel}->{pin} has a three-state arc but no {t} arc")
        cases = three_state_cases(spec, spec.arcs[idx[ENABLE]])
        if cases != three_state_cases(spec, spec.arcs[idx[DISABLE]]):
            raise CheckError(f"{spec.name}: enable and disable arcs {rel}->{pin} give different cases")
        out.append(Group(rel, pin, idx[ENABLE], idx[DISABLE], tuple(cases)))
    return out


def _ramp(s: float) -> float:
    return s / ((SLEW_HI_PCT - SLEW_LO_PCT) / 100.0)


def _enable_times(slew: float) -> tuple[float, float, float, float]:
    ramp = _ramp(slew)
    t1 = T_FIRST_EDGE
    t2 = t1 + ramp + T_SETTLE
    return ramp, t1, t2, t2 + ramp + T_SETTLE


def _disable_times(slew: float) -> tuple[float, float, float]:
    ramp = _ramp(slew)
    return ramp, T_FIRST_EDGE, T_FIRST_EDGE + ramp + T_SETTLE


def _inputs_lines(spec: CellSpec, g: Group, case: ThreeStateCase, v: float, rel_pulse: str, per: float) -> list[str]:
    side = dict(case.side)
    lines = []
    for p in spec.inputs:
        if p == g.related:
            lines.append(f"alter @v{p.lower()}[pulse] = [ {rel_pulse} ]")
        else:
            if p not in side:
                raise CheckError(f"{spec.name}: three-state case of {g.related}->{g.pin} gives no value for {p}")
            sv = v if side[p] else 0.0
            lines.append(f"alter @v{p.lower()}[pulse] = [ {sv:g} {sv:g} 0 1n 1n 1n {per:g}n ]")
    return lines


def _circuit(spec: CellSpec, corner: Corner, extra: list[str]) -> list[str]:
    circuit = supply_sources(corner)
    nodemap = {p: node(p) for p in spec.ports}
    for p in spec.inputs:
        circuit.append(f"V{p.lower()} {node(p)} 0 DC 0")
    circuit.append(instance(spec, "X1", spec.name, nodemap))
    return circuit + extra


def enable_key(gi: int, ci: int, i: int, j: int) -> str:
    return f"g{gi}c{ci}s{i}l{j}"


def disable_key(gi: int, ci: int, i: int) -> str:
    return f"g{gi}c{ci}s{i}"


ENABLE_NAMES = ("d", "t", "q1vpwr", "q1vpb", "q2vpwr", "q2vpb", "y0", "y1", "y2")
DISABLE_NAMES = ("i0", "d", "iend")


def _plain_output_loads(spec: CellSpec) -> list[str]:
    """A load capacitor on each output that has no three_state condition."""
    return [f"CL{o.lower()} {node(o)} 0 {LOADS[0]:g}p" for o in spec.outputs if spec.three_state(o) is None]


def enable_deck(spec: CellSpec, corner: Corner, subckt_file: Path) -> str:
    v = corner.vdd
    gs = groups(spec)
    extra = _plain_output_loads(spec)
    for g in gs:
        t = g.pin.lower()
        extra += [f"CL{t} {node(g.pin)} 0 {LOADS[0]:g}p",
                  f"VPRE{t} pre_{t} 0 DC 0",
                  f"VSW{t} sw_{t} 0 DC 0",
                  f"SPRE{t} {node(g.pin)} pre_{t} sw_{t} 0 amstick_preset"]
    extra.append(f".model amstick_preset sw vt={v / 2:g} vh=0 ron={SWITCH_RON:g} roff={SWITCH_ROFF:g}")
    lo, mid, hi = (v * SLEW_LO_PCT / 100, v * DELAY_PCT / 100, v * SLEW_HI_PCT / 100)
    lines = []
    for gi, g in enumerate(gs):
        rel, out = node(g.related), node(g.pin)
        t = g.pin.lower()
        for ci, case in enumerate(g.cases):
            for i, s in enumerate(SLEWS):
                ramp, t1, t2, tstop = _enable_times(s)
                per = 2 * tstop
                off = 1 - case.on
                a, b = (v * off, v * case.on)
                pulse = f"{a:g} {b:g} {t1:g}n {ramp:.9g}n {ramp:.9g}n {t2 - t1 - ramp:.9g}n {per:g}n"
                for j, c in enumerate(LOADS):
                    k = enable_key(gi, ci, i, j)
                    lines += _inputs_lines(spec, g, case, v, pulse, per)
                    # the preset: the output tied to the other rail until PRESET_GAP before the edge
                    lines.append(f"alter @vpre{t}[dc] = {v * (1 - case.out):g}")
                    lines.append(f"alter @vsw{t}[pulse] = [ {v:g} 0 {t1 - PRESET_GAP:.9g}n 1p 1p "
                                 f"{per:g}n {2 * per:g}n ]")
                    lines.append(f"alter cl{t} {c:g}p")
                    lines.append(f"tran {T_STEP:g}n {tstop:.9g}n 0 {T_STEP:g}n")
                    idir = "rise" if case.on else "fall"
                    odir = "rise" if case.out else "fall"
                    lines.append(f"meas tran {k}_d trig v({rel}) val={mid:.9g} {idir}=1 "
                                 f"targ v({out}) val={mid:.9g} {odir}=1")
                    x, y = (lo, hi) if odir == "rise" else (hi, lo)
                    lines.append(f"meas tran {k}_t trig v({out}) val={x:.9g} {odir}=1 "
                                 f"targ v({out}) val={y:.9g} {odir}=1")
                    for w, (w0, w1) in ((1, (0.0, t2)), (2, (t2, tstop))):
                        for sup in ("VPWR", "VPB"):
                            lines.append(f"meas tran {k}_q{w}{sup.lower()} integ i(v{sup.lower()}) "
                                         f"from={w0:.9g}n to={w1:.9g}n")
                    lines.append(f"meas tran {k}_y0 find v({out}) at={t1 * 0.9:.9g}n")
                    lines.append(f"meas tran {k}_y1 find v({out}) at={t2:.9g}n")
                    lines.append(f"meas tran {k}_y2 find v({out}) at={tstop:.9g}n")
                    lines.append("print " + " ".join(f"{k}_{n}" for n in ENABLE_NAMES))
                    lines.append("destroy all")
    return deck_text(f"{spec.name} three-state enable bench (delay, transition, internal energy), corner "
                     f"{corner.name}, written by amstick.characterize.threestate", corner, subckt_file,
                     _circuit(spec, corner, extra), lines)


def disable_deck(spec: CellSpec, corner: Corner, subckt_file: Path) -> str:
    v = corner.vdd
    gs = groups(spec)
    extra = _plain_output_loads(spec)
    for g in gs:
        extra.append(f"VZH{g.pin.lower()} {node(g.pin)} 0 DC 0")
    mid = v * DELAY_PCT / 100
    lines = []
    for gi, g in enumerate(gs):
        rel = node(g.related)
        t = g.pin.lower()
        for ci, case in enumerate(g.cases):
            hold = v * case.out + (-1 if case.out else 1) * v * DIS_HOLD_PCT / 100
            for i, s in enumerate(SLEWS):
                ramp, t1, tstop = _disable_times(s)
                per = 2 * tstop
                on = case.on
                pulse = f"{v * on:g} {v * (1 - on):g} {t1:g}n {ramp:.9g}n {ramp:.9g}n {per:g}n {2 * per:g}n"
                k = disable_key(gi, ci, i)
                lines += _inputs_lines(spec, g, case, v, pulse, per)
                lines.append(f"alter @vzh{t}[dc] = {hold:.9g}")
                lines.append(f"tran {T_STEP:g}n {tstop:.9g}n 0 {T_STEP:g}n")
                lines.append(f"meas tran {k}_i0 find i(vzh{t}) at={t1 * 0.9:.9g}n")
                lines.append(f"let {k}_thr = {k}_i0 * {DIS_CURRENT_FRAC:g}")
                idir = "fall" if on else "rise"
                # the cell drives current into the holding source (+) when it drives 1, out of it when 0
                cdir = "fall" if case.out else "rise"
                lines.append(f"meas tran {k}_d trig v({rel}) val={mid:.9g} {idir}=1 "
                             f"targ i(vzh{t}) val=$&{k}_thr {cdir}=1")
                lines.append(f"meas tran {k}_iend find i(vzh{t}) at={tstop:.9g}n")
                lines.append("print " + " ".join(f"{k}_{n}" for n in DISABLE_NAMES))
                lines.append("destroy all")
    return deck_text(f"{spec.name} three-state disable bench (output held by an ideal source, delay to "
                     f"{DIS_CURRENT_FRAC:.0%} of the output current), corner {corner.name}, written by "
                     f"amstick.characterize.threestate", corner, subckt_file, _circuit(spec, corner, extra), lines)


def _tab():
    return [[0.0] * len(LOADS) for _ in SLEWS]


def parse(spec: CellSpec, corner: Corner, en_vals: dict, en_deck: Path, dis_vals: dict,
          dis_deck: Path) -> tuple[dict[int, ArcData], list[WhenPower]]:
    """{arc index: ArcData} of every three-state arc and the internal energy of each case; CheckError on a
    missing or non-finite value, an output off its expected level (before the enable edge, after it, and left
    floating after the disable edge), or a disable run whose output current has the wrong sign or does not
    fall below DIS_OFF_FRAC of I0."""
    v = corner.vdd
    arcs: dict[int, ArcData] = {}
    powers: list[WhenPower] = []
    for gi, g in enumerate(groups(spec)):
        en = {t: _tab() for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        dis = {t: _tab() for t in ("cell_rise", "cell_fall")}
        for ci, case in enumerate(g.cases):
            pw = {"rise_power": _tab(), "fall_power": _tab()}
            edge = "rise" if case.out else "fall"          # the enable edge of the output: Z->1 or Z->0
            # the disable edge: 1->Z is a fall, 0->Z a rise (the Liberty convention; OpenSTA reads it so)
            dedge = "fall" if case.out else "rise"
            for i, _s in enumerate(SLEWS):
                for j, c in enumerate(LOADS):
                    k = enable_key(gi, ci, i, j)
                    r = {n: need(en_vals, f"{k}_{n}", en_deck) for n in ENABLE_NAMES}
                    for name, e in (("y0", v * (1 - case.out)), ("y1", v * case.out)):
                        if abs(r[name] - e) > SETTLE_TOL * v:
                            raise CheckError(f"{en_deck}: point {k}: output at {name} is {r[name]:.4g} V, "
                                             f"expected {e:g} V (not settled or wrong function)")
                    swing = r["y2"] / v if case.out else 1 - r["y2"] / v
                    if swing < FLOAT_HOLD_PCT / 100:
                        raise CheckError(f"{en_deck}: point {k}: the output left floating after the disable "
                                         f"edge is at {r['y2']:.4g} V, not past {FLOAT_HOLD_PCT:g} % of its "
                                         f"level {v * case.out:g} V")
                    en[f"cell_{edge}"][i][j] = r["d"] * 1e9
                    en[f"{edge}_transition"][i][j] = r["t"] * 1e9
                    e1 = -(v * r["q1vpwr"] + v * r["q1vpb"])
                    e2 = -(v * r["q2vpwr"] + v * r["q2vpb"])
                    half_cv2 = 0.5 * c * 1e-12 * v * v
                    pw[f"{edge}_power"][i][j] = (e1 - half_cv2) * 1e12
                    pw[f"{dedge}_power"][i][j] = e2 * 1e12
                k = disable_key(gi, ci, i)
                r = {n: need(dis_vals, f"{k}_{n}", dis_deck) for n in DISABLE_NAMES}
                if not (r["i0"] > 0 if case.out else r["i0"] < 0):
                    raise CheckError(f"{dis_deck}: point {k}: output current before the disable edge is "
                                     f"{r['i0']:.4g} A: the cell does not drive {g.pin} to {case.out}")
                if abs(r["iend"]) > DIS_OFF_FRAC * abs(r["i0"]):
                    raise CheckError(f"{dis_deck}: point {k}: output current {r['iend']:.4g} A at the end, more "
                                     f"than {DIS_OFF_FRAC:.0%} of {r['i0']:.4g} A: {g.pin} did not let go")
                for j, _c in enumerate(LOADS):
                    dis[f"cell_{dedge}"][i][j] = r["d"] * 1e9
            powers.append(WhenPower(g.related, g.pin, case.when, case.side, pw))
        arcs[g.enable] = ArcData(spec.arcs[g.enable], en)
        arcs[g.disable] = ArcData(spec.arcs[g.disable], dis)
    return arcs, powers
