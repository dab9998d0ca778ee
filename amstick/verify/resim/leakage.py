"""Leakage per input state, re-simulated: a DC operating point per state, summed two independent ways.

Reads the cell's netlist and Liberty (this package's own readers) and the kit's models; writes the deck
<workdir>/leak_<corner>/leakage.cir, its log and its run folder (amstick.verify.resim.bench). measure_leakage
simulates, compare_leakage judges a Liberty against it, resim_leakage does both. Methods and tolerances:
docs/resim.md.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from amstick.util import CheckError
from amstick.verify.resim.bench import (_check_liberty_conditions, _header, _instance, _pin_roles, _setup, _values,
                                        control, run_ngspice)
from amstick.verify.resim.libreader import Liberty, eval_bool, state_of
from amstick.verify.resim.results import Item, Result, check_leak_ways, check_level, leak_allowance
from amstick.verify.resim.setup import LEAK_OPTIONS, STATE_TOL

# --------------------------------------------------------------------------------------------
# Leakage: DC operating point per state, two independent sums
# --------------------------------------------------------------------------------------------

@dataclass
class LeakMeasurement:
    cell: str
    corner: str
    states: dict                  # when -> {'sources': W, 'devices': W, 'by_source': {...}}
    notes: list[str]
    vdd: float                    # V, the corner's supply the simulation ran at
    temp: float                   # C, its temperature


# BSIM4 terminal currents into the device from the quantities ngspice reports for an instance
# (id = channel current cd, ibd/ibs = junction currents cbd/cbs, isub, igidl, igisl, igs, igd, igcs,
# igcd, igb), internal polarity; multiply by the type (+1 n, -1 p) for real currents. mode is +1
# when type*(Vd-Vs) >= 0. Built from the right-hand-side loading in the BSIM4 load routine of
# ngspice (docs/resim.md).
_BSIM4_ASK = ("id", "ibd", "ibs", "isub", "igidl", "igisl", "igs", "igd", "igcs", "igcd", "igb")


def _bsim4_terminals(q: dict, mode: int) -> dict:
    cd, cbd, cbs, csub = q["id"], q["ibd"], q["ibs"], q["isub"]
    gidl, gisl, igs, igd, igcs, igcd, igb = (q[k] for k in ("igidl", "igisl", "igs", "igd", "igcs",
                                                           "igcd", "igb"))
    g = igs + igd + igcs + igcd + igb
    b = cbd + cbs - csub - gidl - gisl - igb
    if mode >= 0:
        d = cd + csub + gidl - igd - igcd - cbd
        s = -cd + gisl - cbs - igs - igcs
    else:
        d = -cd + gidl - cbd - igd - igcs
        s = cd + csub + gisl - cbs - igs - igcd
    return {"d": d, "g": g, "s": s, "b": b}


def _mos_type(model: str) -> int:
    m = model.lower()
    if m.startswith("sky130_fd_pr__nfet"):
        return 1
    if m.startswith("sky130_fd_pr__pfet"):
        return -1
    raise CheckError(f"device model {model} is not a kit MOSFET; the device-current sum cannot use it")


def measure_leakage(netlist, liberty, cell, corner, workdir, floating: dict | None = None) -> LeakMeasurement:
    """Leakage of each Liberty `when` state. `floating` maps an output to the condition (a Liberty boolean
    expression over the inputs, given by the caller from the cell's definition) under which the output lets go
    of its net: in a state where it holds, the output is measured twice, held at 0 V and at the supply by an
    ideal source (counted among the sources), and the larger of the two is the state's figure."""
    lib, sub, workdir, sub_file, c = _setup(netlist, liberty, cell, corner, workdir, "leak")
    floating = dict(floating or {})
    vdd = c.vdd
    pins, pg = _pin_roles(sub, lib, cell)
    inputs = sorted(p for p, d in pins.items() if d == "input")
    outputs = sorted(p for p, d in pins.items() if d == "output")
    whens = [w for w, _ in lib.leakage(cell)]
    if len(set(whens)) != len(whens):
        raise CheckError(f"Liberty {lib.path}: a leakage 'when' is repeated")
    lines = _header(f"resim leakage {cell} {c.name}", c, sub_file)
    lines.append(LEAK_OPTIONS)
    prints, names = [], []
    plan = []
    for p in floating:
        if p not in outputs:
            raise CheckError(f"{p} is not an output of {cell}; only an output can float")
    runs = []
    for s, when in enumerate(whens):
        st = state_of(when, inputs)
        free = sorted(p for p, cond in floating.items() if eval_bool(cond, st))
        if len(free) > 1:
            raise CheckError(f"leakage state {when!r}: more than one floating output ({free}) is not supported")
        if free:
            runs += [(when, st, f"s{s}h{lvl}", {free[0]: lvl}) for lvl in (0, 1)]
        else:
            runs.append((when, st, f"s{s}", {}))
    for when, st, k, held in runs:
        nodes = {p: f"{p.lower()}_{k}" for p in list(pg) + list(pins)}
        sources = {}                                   # source name -> (node, volts)
        for p, lvl in pg.items():
            sources[f"v{p.lower()}_{k}"] = (nodes[p], vdd if lvl == "high" else 0.0)
        for p in inputs:
            sources[f"vin_{p.lower()}_{k}"] = (nodes[p], vdd if st[p] else 0.0)
        for p, lvl in held.items():
            sources[f"vhold_{p.lower()}_{k}"] = (nodes[p], vdd if lvl else 0.0)
        for src, (node, v) in sources.items():
            lines.append(f"{src} {node} 0 {v:g}")
        lines.append(_instance(sub, k, nodes))
        expect = {p: (vdd if (held[p] if p in held else eval_bool(lib.pin(cell, p).attr("function"), st)) else 0.0)
                  for p in outputs}
        ns = [f"v({nodes[p]})={vdd if st[p] else 0.0:g}" for p in inputs] + \
             [f"v({nodes[p]})={expect[p]:g}" for p in outputs if p not in held]
        if ns:
            lines.append(".nodeset " + " ".join(ns))
        for src in sources:
            prints.append(f"let i_{src} = {src}#branch")
            names.append(f"i_{src}")
        for p in outputs:
            prints.append(f"let vo_{p.lower()}_{k} = v({nodes[p]})")
            names.append(f"vo_{p.lower()}_{k}")
        devs = []
        for e in sub.elements:
            def top(n):
                if n in nodes:
                    return nodes[n]
                return f"x{k}.{n.lower()}"
            if e.name[0].lower() == "x":
                if len(e.nodes) != 4:
                    raise CheckError(f"instance {e.name} of {cell} has {len(e.nodes)} nodes; a kit MOSFET has 4")
                typ = _mos_type(e.model)
                dev = f"m.x{k}.{e.name.lower()}.m{e.model.lower()}"
                tag = f"{k}_{e.name.lower()}"
                for q in _BSIM4_ASK:
                    prints.append(f"let d_{q}_{tag} = @{dev}[{q}]")
                    names.append(f"d_{q}_{tag}")
                devs.append(("m", e.name, tag, typ, [top(n) for n in e.nodes]))
            elif e.name[0].lower() == "r":
                tag = f"{k}_{e.name.lower()}"
                prints.append(f"let d_i_{tag} = @r.x{k}.{e.name.lower()}[i]")
                names.append(f"d_i_{tag}")
                devs.append(("r", e.name, tag, 0, [top(n) for n in e.nodes]))
        term_nodes = sorted({n for d in devs for n in d[4]})
        for n in term_nodes:
            vn = "vn_" + re.sub(r"\W", "_", n)
            prints.append(f"let {vn} = v({n})")
            names.append(vn)
        plan.append((when, st, k, sources, expect, devs, held))
    lines += control(["set numdgt=12", "op"] + prints + [f"print {n}" for n in names])
    out = run_ngspice("\n".join(lines) + "\n", workdir, "leakage")
    got = _values(out, [n.lower() for n in names], f"ngspice leakage run in {workdir}")
    states = {}
    for when, st, k, sources, expect, devs, held in plan:
        for p, v in expect.items():
            check_level(got[f"vo_{p.lower()}_{k}"], v, STATE_TOL, f"leakage state {when!r}: output {p}", vdd)
        by_source = {src: -v * got[f"i_{src}"] for src, (node, v) in sources.items()}
        p_sources = sum(by_source.values())
        p_devices = 0.0
        for kind, name, tag, typ, tnodes in devs:
            volts = [got["vn_" + re.sub(r"\W", "_", n)] for n in tnodes]
            if kind == "m":
                q = {a: got[f"d_{a}_{tag}"] for a in _BSIM4_ASK}
                mode = 1 if typ * (volts[0] - volts[2]) >= 0 else -1
                cur = _bsim4_terminals(q, mode)
                p_devices += sum(typ * cur[t] * v for t, v in zip("dgsb", volts))
            else:
                p_devices += got[f"d_i_{tag}"] * (volts[0] - volts[1])
        check_leak_ways(when + "".join(f" ({p} held at {v})" for p, v in held.items()), p_sources, p_devices)
        one = {"sources": p_sources, "devices": p_devices, "by_source": by_source, "state": st}
        if not held:
            states[when] = one
            continue
        # a floating output: both holds kept; the state's figure is the larger (by the source sum)
        ent = states.setdefault(when, {"held": {}, "state": st})
        (p, lvl), = held.items()
        ent["held"][lvl] = one
        ent["floating"] = p
        if len(ent["held"]) == 2:
            big = max(ent["held"].values(), key=lambda d: d["sources"])
            ent.update(sources=big["sources"], devices=big["devices"], by_source=big["by_source"])
    notes = [f"DC operating point, {LEAK_OPTIONS}, .nodeset on every port not held; ngspice, combined "
             f"models section {c.section}, {vdd:g} V, {c.temp:g} C; deck {workdir / 'leakage.cir'}"]
    for when, ent in states.items():
        if "held" in ent:
            notes.append(f"state {when!r}: {ent['floating']} floats; held at 0 V {ent['held'][0]['sources']:.5g} W, "
                         f"at {vdd:g} V {ent['held'][1]['sources']:.5g} W (source sums); the larger is compared")
    return LeakMeasurement(cell, c.name, states, notes, vdd, c.temp)


def compare_leakage(meas: LeakMeasurement, liberty) -> Result:
    lib = liberty if isinstance(liberty, Liberty) else Liberty(liberty)
    _check_liberty_conditions(lib, meas.vdd, meas.temp)
    entries = lib.leakage(meas.cell)
    if sorted(w for w, _ in entries) != sorted(meas.states):
        raise CheckError(f"Liberty {lib.path}: leakage states {[w for w, _ in entries]} differ from the "
                         f"simulated ones {sorted(meas.states)}")
    items = []
    for when, val in entries:
        s = meas.states[when]
        tag = " (larger of the output held at 0 and at 1)" if "held" in s else ""
        for way in ("sources", "devices"):
            m = s[way]
            items.append(Item(f"leakage[{when}] by {way}{tag}", m, val, leak_allowance(m), "W"))
    return Result("leakage", meas.cell, meas.corner, items, list(meas.notes))


def resim_leakage(netlist, liberty, cell, corner, workdir, floating: dict | None = None) -> Result:
    """Re-measure each `when` state's leakage two ways and compare both with the Liberty."""
    m = measure_leakage(netlist, liberty, cell, corner, workdir, floating)
    r = compare_leakage(m, liberty)
    r.measurement = m
    return r
