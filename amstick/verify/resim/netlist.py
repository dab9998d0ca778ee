"""The independent re-simulation's netlist reader: the named subcircuit of a SPICE netlist, and nothing else.

Reads the netlist file given; writes nothing. Only X (kit MOSFET), C and R lines are read inside the .subckt;
anything else, a missing .subckt or .ends, raises CheckError.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from amstick import util
from amstick.util import CheckError

# --------------------------------------------------------------------------------------------
# Netlist reader (only the named subcircuit)
# --------------------------------------------------------------------------------------------

@dataclass
class Element:
    name: str
    nodes: list[str]
    model: str | None
    value: str | None


@dataclass
class Subckt:
    name: str
    ports: list[str]
    elements: list[Element]
    text: str                    # the .subckt ... .ends block as written


def read_subckt(path, cell: str) -> Subckt:
    path = util.require_file(Path(path), "SPICE netlist")
    raw = path.read_text(errors="replace").splitlines()
    # join continuation lines, keep the raw block for the deck
    logical = []
    for i, ln in enumerate(raw):
        s = ln.strip()
        if s.startswith("+"):
            if not logical:
                raise CheckError(f"{path}:{i + 1}: continuation line with nothing before it")
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + s[1:], i)
        else:
            logical.append((i, s, i))
    start = end = None
    for k, (i0, s, i1) in enumerate(logical):
        toks = s.split()
        if toks and toks[0].lower() == ".subckt" and len(toks) > 1 and toks[1].lower() == cell.lower():
            if start is not None:
                raise CheckError(f"{path}: subcircuit {cell} defined twice")
            start = k
        elif start is not None and end is None and toks and toks[0].lower() == ".ends":
            end = k
    if start is None:
        raise CheckError(f"{path}: no .subckt {cell}")
    if end is None:
        raise CheckError(f"{path}: .subckt {cell} has no .ends (truncated?)")
    head = logical[start][1].split()
    ports = [p for p in head[2:] if "=" not in p]
    elements = []
    for i0, s, i1 in logical[start + 1:end]:
        s = re.split(r"\s\$|;", s, maxsplit=1)[0].strip()
        if not s or s.startswith("*"):
            continue
        toks = s.split()
        kind = toks[0][0].lower()
        if toks[0].startswith("."):
            if toks[0].lower() in (".subckt", ".include", ".lib"):
                raise CheckError(f"{path}:{i0 + 1}: {toks[0]} inside .subckt {cell} is not supported")
            continue
        if kind == "x":
            body = [t for t in toks[1:] if "=" not in t]
            if len(body) < 2:
                raise CheckError(f"{path}:{i0 + 1}: cannot read instance line {s!r}")
            elements.append(Element(toks[0], body[:-1], body[-1], None))
        elif kind in ("c", "r"):
            if len(toks) < 4:
                raise CheckError(f"{path}:{i0 + 1}: cannot read line {s!r}")
            elements.append(Element(toks[0], toks[1:3], None, toks[3]))
        else:
            raise CheckError(f"{path}:{i0 + 1}: element {toks[0]} (kind {kind!r}) is not supported")
    text = "\n".join(raw[logical[start][0]:logical[end][2] + 1]) + "\n"
    return Subckt(head[1], ports, elements, text)

