"""The stick file against the lab's netlist, read-only: pins and their directions, device counts, gate lengths.

Reads a parsed stick file (amstick.formats.stick) and the lab's CDL (its `.SUBCKT` and the `*.PININFO` comment
line that follows it, which gives each port's direction: I input, O output, B inout); writes nothing. The layout
generator runs it before drawing (it never edits the netlist) and the grader scores it as its netlist check. A
CDL with no `*.PININFO` line for the cell cannot be compared and raises CheckError (never a pass).
"""
from __future__ import annotations

import math
from pathlib import Path

from amstick.formats import stick as S
from amstick.layout import template as T
from amstick.layout.gen import port_order, shapes_for
from amstick.util import CheckError, require_file

# the stick file's pin directions in the CDL's *.PININFO letters; the template's power pins are inouts
PININFO_LETTER = {"input": "I", "output": "O", "inout": "B"}
PININFO_WORD = {v: k for k, v in PININFO_LETTER.items()}


def pininfo(netlist: Path, cell: str) -> dict[str, str]:
    """{port: direction letter I, O or B} from the CDL's *.PININFO (amstick.formats.netlist.pininfo reads it)."""
    from amstick.formats.netlist import pininfo as read
    return {n: PININFO_LETTER[d] for n, d in read(netlist, cell).items()}


def _length(text: str | None) -> float | None:
    """A device's l in um, or None where it is missing or not a finite positive number."""
    try:
        v = float(text)
    except (TypeError, ValueError):
        return None
    return v if math.isfinite(v) and v > 0 else None


def check_against_netlist(st: S.Stick, netlist: Path) -> list[str]:
    """Read-only comparison of the stick file with the cell's netlist: pin names and directions, device
    counts, gate L."""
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
    info = pininfo(netlist, st.name)
    dirs = {p.name: (PININFO_LETTER[p.direction], f"line {p.line}") for p in st.pins}
    dirs.update({n: ("B", "drawn by the template") for n in T.POWER_PINS if n in pins})
    for name in sub.ports:
        if name not in info:
            probs.append(f"netlist port {name} has no direction in *.PININFO of {netlist}")
        elif name in dirs and dirs[name][0] != info[name]:
            have, where = dirs[name]
            probs.append(f"pin {name} ({where}) is {PININFO_WORD[have]}, the netlist's *.PININFO gives "
                         f"{name}:{info[name]} ({PININFO_WORD[info[name]]})")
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
            length = _length(d.params.get("l"))
            if length is None:
                # a device whose L cannot be read matches no gate (it never stands for "any L")
                probs.append(f"netlist device {d.name} (line {d.line} of {netlist}) has "
                             + (f"an unreadable l={d.params['l']}" if "l" in d.params else "no l"))
            else:
                ls[k].append(length)
    if want != have:
        probs.append(f"gates over n/p {want} vs netlist devices {have}")
    for g in st.gates:
        for k in g.over:
            if ls[k] and all(abs(g.l - l) > 1e-6 for l in ls[k]):
                probs.append(f"gate at column {g.col} has L {g.l}, no {k} device in the netlist has it")
    return probs
