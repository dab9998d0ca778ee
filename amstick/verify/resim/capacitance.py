"""Input pin capacitance, re-simulated: RC delay against a linear reference capacitor, and an AC sweep over bias.

Reads the cell's netlist and Liberty (this package's own readers) and the kit's models; writes the deck
<workdir>/cap_<corner>/capacitance.cir, its log and its run folder (amstick.verify.resim.bench). The AC sweep's
control lines are the template amstick/tools/tcl/resim_cap_ac.sp. measure_capacitance simulates,
compare_capacitance judges a Liberty against it, resim_capacitance does both. Methods and tolerances:
docs/resim.md.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from amstick.tools import runner
from amstick.util import CheckError
from amstick.verify.resim.bench import (_check_liberty_conditions, _header, _instance, _pin_roles, _setup, _values,
                                        control, run_ngspice)
from amstick.verify.resim.libreader import Liberty
from amstick.verify.resim.results import (Item, Result, cap_allowance, cap_rc_allowance, check_ac, check_level,
                                          check_reference)
from amstick.verify.resim.setup import AC_FREQ, AC_STEPS, CAP_LOAD, CAP_R, CAP_REF, SETTLE_TOL

# --------------------------------------------------------------------------------------------
# Input capacitance: RC delay against a linear reference capacitor, and an AC sweep over bias
# --------------------------------------------------------------------------------------------

@dataclass
class CapMeasurement:
    cell: str
    pin: str
    corner: str
    thresholds: dict
    values: dict                  # 'rise' / 'fall' (RC), 'quasi_static' (AC) -> F
    notes: list[str]
    vdd: float                    # V, the corner's supply the simulation ran at
    temp: float                   # C, its temperature


def measure_capacitance(netlist, liberty, cell, pin, corner, workdir, other_inputs=None,
                        r_drive: float = CAP_R, load: float = CAP_LOAD) -> CapMeasurement:
    """Two measurements in one run. RC: drive the pin with a voltage step through r_drive and time it
    to the Liberty's input threshold; a linear capacitor behind the same resistor gives the scale,
    C = C_ref * t_pin / t_ref (rise and fall). AC: the small-signal capacitance of the pin at DC biases
    stepped across the swing, averaged over the swing (the quasi-static charge per volt)."""
    lib, sub, workdir, sub_file, c = _setup(netlist, liberty, cell, corner, workdir, "cap")
    vdd = c.vdd
    pins, pg = _pin_roles(sub, lib, cell)
    if pins.get(pin) != "input":
        raise CheckError(f"{pin} is not an input of {cell}")
    others = dict(other_inputs or {})
    for p, d in pins.items():
        if d == "input" and p != pin and p not in others:
            raise CheckError(f"input {p} of {cell} needs a held value (other_inputs)")
    cap_lib = max(lib.pin_caps(cell, pin).values())
    t_end = 1e-9 + 20 * r_drive * max(4 * cap_lib, 10e-15)
    t_edge, t_rise = 50e-12, 1e-12
    lines = _header(f"resim input capacitance {cell} {pin} {c.name}", c, sub_file)
    meas, names = [], []
    for edge in ("rise", "fall"):
        k = edge[0]
        v0, v1 = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        vth = lib.thresholds[f"input_threshold_pct_{edge}"] * vdd     # a level, whichever the edge
        d = "RISE" if edge == "rise" else "FALL"
        step = (f"PWL(0 {v0:g} {t_edge - t_rise / 2:.6e} {v0:g} {t_edge + t_rise / 2:.6e} {v1:g})")
        nodes = _instance_nodes(k, pg, pins, vdd, lines)
        lines += [f"vstep_{k} s_{k} 0 {step}", f"rdrv_{k} s_{k} {nodes[pin]} {r_drive:g}",
                  _instance(sub, k, nodes)]
        for p, dd in pins.items():
            if dd == "output":
                lines.append(f"cload_{p.lower()}_{k} {nodes[p]} 0 {load:.6e}")
        for p, v in others.items():
            lines.append(f"vhold_{p.lower()}_{k} {nodes[p]} 0 {vdd if v else 0.0:g}")
        lines += [f"vref_{k} sr_{k} 0 {step}", f"rref_{k} sr_{k} ref_{k} {r_drive:g}",
                  f"cref_{k} ref_{k} 0 {CAP_REF:.6e}"]
        meas += [f"meas tran tpin_{k} WHEN v({nodes[pin]})={vth:.6g} {d}=1",
                 f"meas tran tref_{k} WHEN v(ref_{k})={vth:.6g} {d}=1",
                 f"meas tran vend_{k} FIND v({nodes[pin]}) AT={t_end:.6e}"]
        names += [f"tpin_{k}", f"tref_{k}", f"vend_{k}"]
    # AC instance: the pin biased by a DC source stepped across the swing, a small signal on top
    nodes = _instance_nodes("q", pg, pins, vdd, lines)
    lines += [f"vac_q {nodes[pin]} 0 DC 0 AC 1", _instance(sub, "q", nodes),
              "vacref_q refq 0 DC 0 AC 1", f"cref_q refq 0 {CAP_REF:.6e}"]
    for p, dd in pins.items():
        if dd == "output":
            lines.append(f"cload_{p.lower()}_q {nodes[p]} 0 {load:.6e}")
    for p, v in others.items():
        lines.append(f"vhold_{p.lower()}_q {nodes[p]} 0 {vdd if v else 0.0:g}")
    n = AC_STEPS
    w = 2 * math.pi * AC_FREQ
    ac = runner.script("resim_cap_ac.sp", SRC="vac_q", REFSRC="vacref_q", STEPS=n, POINTS=n + 1,
                       VSTEP=f"{vdd / n:.9g}", FREQ=f"{AC_FREQ:g}", OMEGA=f"{w:.9g}").splitlines()
    names += ["cqs", "cqmin", "crefq"]
    lines += control(["set numdgt=10", f"tran 0.1p {t_end * 1.01:.6e} 0 0.5p"] + meas + ac)
    out = run_ngspice("\n".join(lines) + "\n", workdir, "capacitance")
    got = _values(out, names, f"ngspice capacitance run in {workdir}")
    check_ac(got["crefq"], got["cqmin"], pin)
    values = {}
    for edge in ("rise", "fall"):
        k = edge[0]
        th = lib.thresholds[f"input_threshold_pct_{edge}"]
        swing = th if edge == "rise" else 1.0 - th          # fraction of the swing covered
        t_ref = got[f"tref_{k}"] - t_edge
        expect = r_drive * CAP_REF * math.log(1.0 / (1.0 - swing))
        check_reference(t_ref, expect)
        check_level(got[f"vend_{k}"], vdd if edge == "rise" else 0.0, SETTLE_TOL,
                    f"capacitance bench: pin {pin} at the end of the window ({edge})", vdd)
        values[edge] = CAP_REF * (got[f"tpin_{k}"] - t_edge) / t_ref
    values["quasi_static"] = got["cqs"]
    notes = [f"RC: step through {r_drive:g} Ohm, time to the input threshold scaled by a {CAP_REF:g} F "
             f"reference; AC: small-signal capacitance at {AC_FREQ:g} Hz averaged over {n + 1} DC biases "
             f"across the swing; outputs loaded with {load:g} F; deck {workdir / 'capacitance.cir'}"]
    return CapMeasurement(cell, pin, c.name, dict(lib.thresholds), values, notes, vdd, c.temp)


def compare_capacitance(meas: CapMeasurement, liberty) -> Result:
    lib = liberty if isinstance(liberty, Liberty) else Liberty(liberty)
    _check_liberty_conditions(lib, meas.vdd, meas.temp)
    for edge in ("rise", "fall"):
        k = f"input_threshold_pct_{edge}"
        if lib.thresholds[k] != meas.thresholds[k]:
            raise CheckError(f"Liberty {lib.path}: {k} differs from the one the simulation used")
    caps = lib.pin_caps(meas.cell, meas.pin)
    items = []
    for name, val in caps.items():
        if name == "rise_capacitance":
            m = meas.values["rise"]
        elif name == "fall_capacitance":
            m = meas.values["fall"]
        else:
            m = 0.5 * (meas.values["rise"] + meas.values["fall"])
        items.append(Item(f"{meas.pin}.{name} by RC", m, val, cap_rc_allowance(m), "F"))
        q = meas.values["quasi_static"]
        items.append(Item(f"{meas.pin}.{name} by AC", q, val, cap_allowance(q), "F"))
    return Result("capacitance", meas.cell, meas.corner, items, list(meas.notes))


def _instance_nodes(k: str, pg: dict, pins: dict, vdd: float, lines: list[str]) -> dict[str, str]:
    """Node names of one instance of the bench (suffix k), with a source on each power pin at its level
    (appended to lines)."""
    nodes = {}
    for p, lvl in pg.items():
        nodes[p] = f"{p.lower()}_{k}"
        lines.append(f"v{p.lower()}_{k} {nodes[p]} 0 {vdd if lvl == 'high' else 0.0:g}")
    for p in pins:
        nodes[p] = f"{p.lower()}_{k}"
    return nodes


def resim_capacitance(netlist, liberty, cell, pin, corner, workdir, other_inputs=None) -> Result:
    """Re-measure a pin's capacitance (rise, fall, and their mean for `capacitance`)."""
    m = measure_capacitance(netlist, liberty, cell, pin, corner, workdir, other_inputs)
    r = compare_capacitance(m, liberty)
    r.measurement = m
    return r
