"""The stick file against the lab's netlist, read-only: pins, device counts, gate lengths.

Reads a parsed stick file (amstick.formats.stick) and the lab's CDL; writes nothing. The layout generator runs it
before drawing (it never edits the netlist) and the grader scores it as its netlist check.
"""
from __future__ import annotations

from pathlib import Path

from amstick.formats import stick as S
from amstick.layout.gen import port_order, shapes_for
from amstick.util import require_file


def check_against_netlist(st: S.Stick, netlist: Path) -> list[str]:
    """Read-only comparison of the stick file with the cell's netlist: pin names, device counts, gate L."""
    from amstick.formats.netlist import parse_spice
    require_file(netlist, "netlist")
    subs = parse_spice(netlist)
    if st.name not in subs:
        return [f"no subckt {st.name} in {netlist}"]
    sub = subs[st.name]
    probs = []
    _, labels, _ = shapes_for(st)
    pins = set(port_order(st, labels))
    if set(sub.ports) != pins:
        probs.append(f"pins {sorted(pins)} vs netlist ports {sorted(sub.ports)}")
    want = {"n": 0, "p": 0}
    for g in st.gates:
        for k in g.over:
            want[k] += 1
    have = {"n": 0, "p": 0}
    ls = {"n": [], "p": []}
    for d in sub.devices:
        m = d.model.lower()
        k = "n" if "nfet" in m else "p" if "pfet" in m else None
        if k:
            have[k] += 1
            ls[k].append(float(d.params.get("l", "nan")))
    if want != have:
        probs.append(f"gates over n/p {want} vs netlist devices {have}")
    for g in st.gates:
        for k in g.over:
            if ls[k] and all(abs(g.l - l) > 1e-6 for l in ls[k]):
                probs.append(f"gate at column {g.col} has L {g.l}, no {k} device in the netlist has it")
    return probs
