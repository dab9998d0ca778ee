"""Leakage of every input state: leakage_power per state, two sums that must agree.

Reads the cell's subckt file with its probed copy (every device terminal through a 0 V source, written by
amstick.characterize.charz); writes the deck text of one state (`deck`) and reads back the values ngspice
printed (`parse`). One deck per input state: DC operating point with gmin LEAK_GMIN and abstol LEAK_ABSTOL, a
`.nodeset` of each driven output at its function value, inputs held by DC sources. An output at high impedance
in the state (its three_state condition true) is what else drives the shared net decides: the state is
measured twice, the output held at 0 and at 1 by an ideal source (`held`, as when another cell drives the net),
and that source is counted with the others. Source sum (the figure written): -V x I over every supply, body,
input and output-holding source. Device sum: V x I over every terminal of every device. They must agree within
LEAK_AGREE_REL of the larger one, both positive, or the state fails. The Liberty figure of a state measured
twice is the larger (amstick.characterize.data.leakage_entries).
"""
from __future__ import annotations

from pathlib import Path

from amstick.corners import SUPPLIES, Corner
from amstick.characterize.bench import SETTLE_TOL, deck_text, instance, need, node, supply_sources
from amstick.characterize.data import LeakState
from amstick.characterize.netlist_read import Netlist, probe_node, probe_source
from amstick.characterize.spec import CellSpec, eval_function, when_string
from amstick.util import CheckError

# Simulator settings from the latch leakage study, and the agreement demanded between the two sums
LEAK_GMIN = 1e-18
LEAK_ABSTOL = 1e-15
LEAK_AGREE_REL = 0.01


def leakage_agrees(source_nw: float, device_nw: float, rel: float = LEAK_AGREE_REL) -> bool:
    """Both positive and within `rel` of the larger one."""
    if not (source_nw > 0 and device_nw > 0):
        return False
    return abs(source_nw - device_nw) <= rel * max(source_nw, device_nw)


def measurements(spec: CellSpec, vec: tuple[int, ...]) -> list[int | None]:
    """The measurements of one input state: [None] when every output is driven, [0, 1] (held at 0, at 1)
    when an output is at high impedance."""
    return [0, 1] if spec.disabled_outputs(dict(zip(spec.inputs, vec))) else [None]


def tag(vec: tuple[int, ...], held: int | None) -> str:
    """The file tag of a measurement: the input bits, and _z0 / _z1 when an output is held."""
    return "".join(map(str, vec)) + ("" if held is None else f"_z{held}")


def _held_sources(spec: CellSpec, values: dict[str, int], held: int | None) -> list[str]:
    off = spec.disabled_outputs(values)
    if off and held not in (0, 1):
        state = when_string(spec.inputs, tuple(values.values()))
        raise CheckError(f"{spec.name}: {', '.join(off)} at high impedance with {state}: "
                         f"the state needs the output held at 0 or 1")
    if not off and held is not None:
        raise CheckError(f"{spec.name}: no output at high impedance with "
                         f"{when_string(spec.inputs, tuple(values.values()))}: nothing to hold")
    return list(off)


def deck(spec: CellSpec, corner: Corner, subckt_file: Path, nl: Netlist,
         vec: tuple[int, ...], held: int | None = None) -> tuple[str, list[str]]:
    """The deck of one input state (with its high-impedance outputs held at `held`) and the names of the
    values it prints."""
    v = corner.vdd
    values = dict(zip(spec.inputs, vec))
    off = _held_sources(spec, values, held)
    circuit = [f".option gmin={LEAK_GMIN:g} abstol={LEAK_ABSTOL:g}"]
    circuit += supply_sources(corner)
    for p in spec.inputs:
        circuit.append(f"V{p.lower()} {node(p)} 0 DC {v if values[p] else 0:g}")
    for o in off:
        circuit.append(f"V{o.lower()} {node(o)} 0 DC {v if held else 0:g}")
    nodemap = {p: node(p) for p in spec.ports}
    circuit.append(instance(spec, "X1", f"{spec.name}_probed", nodemap))
    for o in spec.outputs:
        if o not in off:
            circuit.append(f".nodeset v({node(o)})={v if eval_function(spec.function(o), values) else 0:g}")
    lines = ["op"]
    names = []
    for src in list(SUPPLIES) + list(spec.inputs) + off:
        lines.append(f"let ls_{src.lower()}_v = v({node(src)})")
        lines.append(f"let ls_{src.lower()}_i = i(v{src.lower()})")
        names += [f"ls_{src.lower()}_v", f"ls_{src.lower()}_i"]
    for k, d in enumerate(nl.devices):
        for term in "dgsb":
            pn = probe_node(d, term)
            lines.append(f"let ld_{k}{term}_v = v(x1.{pn})")
            lines.append(f"let ld_{k}{term}_i = i(v.x1.{probe_source(d, term).lower()})")
            names += [f"ld_{k}{term}_v", f"ld_{k}{term}_i"]
    for o in spec.outputs:
        lines.append(f"let lo_{o.lower()} = v({node(o)})")
        names.append(f"lo_{o.lower()}")
    for n in names:
        lines.append(f"print {n}")
    hold = "" if held is None else f", {', '.join(off)} held at {held}"
    text = deck_text(f"{spec.name} leakage bench, inputs {when_string(spec.inputs, vec)}{hold}, corner "
                     f"{corner.name}, written by amstick.characterize.leakage", corner, subckt_file, circuit,
                     lines)
    return text, names


def parse(spec: CellSpec, corner: Corner, nl: Netlist, vec, vals: dict, deck_path: Path,
          held: int | None = None) -> LeakState:
    """The state's two sums; CheckError on an output off its function value (or its held level), a missing
    value, or sums that disagree."""
    v = corner.vdd
    values = dict(zip(spec.inputs, vec))
    off = _held_sources(spec, values, held)
    for o in spec.outputs:
        e = v if (held if o in off else eval_function(spec.function(o), values)) else 0.0
        got = need(vals, f"lo_{o.lower()}", deck_path)
        if abs(got - e) > SETTLE_TOL * v:
            raise CheckError(f"{deck_path}: output {o} at {got:.4g} V, expected {e:g} V")
    p_src = 0.0
    currents = {}
    for src in list(SUPPLIES) + list(spec.inputs) + off:
        vv = need(vals, f"ls_{src.lower()}_v", deck_path)
        ii = need(vals, f"ls_{src.lower()}_i", deck_path)
        currents[src] = ii
        p_src += -vv * ii
    p_dev = 0.0
    for k, _d in enumerate(nl.devices):
        for term in "dgsb":
            p_dev += need(vals, f"ld_{k}{term}_v", deck_path) * need(vals, f"ld_{k}{term}_i", deck_path)
    st = LeakState(values, when_string(spec.inputs, vec), p_src * 1e9, p_dev * 1e9, currents,
                   {o: held for o in off})
    if not leakage_agrees(st.source_nw, st.device_nw):
        how = "" if held is None else f" (held at {held})"
        raise CheckError(f"{deck_path}: leakage {st.when}{how}: source sum {st.source_nw:.6g} nW and device sum "
                         f"{st.device_nw:.6g} nW disagree by more than {LEAK_AGREE_REL:.0%} "
                         f"(or one is not positive)")
    return st
