"""Input pin capacitance by delay matching: rise_capacitance and fall_capacitance of every input.

Reads the cell's subckt file (written by amstick.characterize.charz); writes the deck text (`deck`) and reads
back the values ngspice printed (`parse`). An ideal step to the supply (1 ps edge) drives each input through
CAP_R while the cell's outputs carry LOADS[CAP_LOAD_INDEX]; the same source drives an ideal CAP_REF through
another CAP_R. The pin capacitance is CAP_REF x t_pin / t_ref, t from the step's 50 % to the node's 50 %, on the
rising step (rise) and on the falling step (fall). The reference delay must equal R x C x ln 2 within
CAP_REF_TOL. The other inputs sit at amstick.characterize.spec.cap_side (those of the pin's first
combinational arc, else of its first three-state case).
"""
from __future__ import annotations

import math
from pathlib import Path

from amstick.corners import LOADS, SUPPLIES, Corner
from amstick.characterize.bench import deck_text, instance, need, supply_sources
from amstick.characterize.spec import CellSpec, cap_side
from amstick.util import CheckError

CAP_R = 50e3                # ohm
CAP_REF = 2e-15             # F, reference capacitor
CAP_LOAD_INDEX = 1          # output load while measuring pin capacitance: LOADS[1]
CAP_REF_TOL = 0.01          # reference RC delay must equal R*C*ln2 within 1 %


def deck(spec: CellSpec, corner: Corner, subckt_file: Path) -> str:
    v = corner.vdd
    circuit = supply_sources(corner)
    t_on, t_off, t_end = 1.0, 6.0, 11.0
    edge = 0.001
    pwl = f"PWL(0 0 {t_on}n 0 {t_on + edge:g}n {v:g} {t_off}n {v:g} {t_off + edge:g}n 0)"
    circuit.append(f"VSREF sref 0 {pwl}")
    circuit.append(f"RSREF sref pref {CAP_R:g}")
    circuit.append(f"CREF pref 0 {CAP_REF:g}")
    meas = [f"meas tran ref_r trig v(sref) val={v / 2:.9g} rise=1 targ v(pref) val={v / 2:.9g} rise=1",
            f"meas tran ref_f trig v(sref) val={v / 2:.9g} fall=1 targ v(pref) val={v / 2:.9g} fall=1"]
    names = ["ref_r", "ref_f"]
    for p in spec.inputs:
        tag = p.lower()
        side = dict(cap_side(spec, p))
        nodemap = {}
        for q in spec.ports:
            if q in SUPPLIES:
                nodemap[q] = q.lower()
            elif q == p:
                nodemap[q] = f"p{tag}"
            elif q in spec.inputs:
                if q not in side:
                    raise CheckError(f"{spec.name}: arc of {p} gives no value for {q}")
                nodemap[q] = f"side_{tag}_{q.lower()}"
                circuit.append(f"Vside_{tag}_{q.lower()} {nodemap[q]} 0 {v if side[q] else 0:g}")
            else:
                nodemap[q] = f"o_{tag}_{q.lower()}"
                circuit.append(f"CL_{tag}_{q.lower()} {nodemap[q]} 0 {LOADS[CAP_LOAD_INDEX]:g}p")
        circuit.append(f"VS{tag} s{tag} 0 {pwl}")
        circuit.append(f"RS{tag} s{tag} p{tag} {CAP_R:g}")
        circuit.append(instance(spec, f"X{tag}", spec.name, nodemap))
        meas.append(f"meas tran c{tag}_r trig v(s{tag}) val={v / 2:.9g} rise=1 targ v(p{tag}) "
                    f"val={v / 2:.9g} rise=1")
        meas.append(f"meas tran c{tag}_f trig v(s{tag}) val={v / 2:.9g} fall=1 targ v(p{tag}) "
                    f"val={v / 2:.9g} fall=1")
        names += [f"c{tag}_r", f"c{tag}_f"]
    analyses = [f"tran 0.5p {t_end}n 0 0.5p"] + meas + ["print " + " ".join(names)]
    return deck_text(f"{spec.name} input pin capacitance bench (delay matching), corner {corner.name}, "
                     f"written by amstick.characterize.capacitance", corner, subckt_file, circuit, analyses)


def parse(spec: CellSpec, vals: dict, deck_path: Path) -> dict[str, tuple[float, float]]:
    """{pin: (rise, fall)} in pF; CheckError when the reference RC delay is off or a value is missing."""
    ideal = CAP_R * CAP_REF * math.log(2)
    ref_r, ref_f = need(vals, "ref_r", deck_path), need(vals, "ref_f", deck_path)
    for name, t in (("rise", ref_r), ("fall", ref_f)):
        if abs(t - ideal) > CAP_REF_TOL * ideal:
            raise CheckError(f"{deck_path}: reference RC {name} delay {t:.4g} s differs from R*C*ln2 "
                             f"{ideal:.4g} s by more than {CAP_REF_TOL:.0%}")
    caps = {}
    for p in spec.inputs:
        tr = need(vals, f"c{p.lower()}_r", deck_path)
        tf = need(vals, f"c{p.lower()}_f", deck_path)
        caps[p] = (CAP_REF * tr / ref_r * 1e12, CAP_REF * tf / ref_f * 1e12)
    return caps
