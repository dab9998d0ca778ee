"""What a cell is to characterization: its specification (ports, inputs, functions, arcs, area) and its
Boolean functions in Liberty syntax.

Reads the cell definitions through amstick.cells (labs/<cell>/<cell>.json); writes nothing. Function syntax:
! (also postfix '), & or *, | or +, ^, parentheses. Anything not understood is a CheckError.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from amstick import cells
from amstick.layout import template
from amstick.util import CheckError

# ---------------------------------------------------------------------------------------------
# Boolean functions in Liberty syntax
# ---------------------------------------------------------------------------------------------

_FTOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&*|+^()']))")


def parse_function(expr: str):
    """Parse a Liberty function string into a small tree: ('var', n) / ('not', x) / (op, a, b)."""
    toks = []
    pos = 0
    s = expr.strip()
    while pos < len(s):
        m = _FTOK.match(s, pos)
        if not m:
            raise CheckError(f"cannot parse function {expr!r} at {s[pos:]!r}")
        toks.append(m.group(1) or m.group(2))
        pos = m.end()
    if not toks:
        raise CheckError(f"empty function {expr!r}")
    i = 0

    def peek():
        return toks[i] if i < len(toks) else None

    def take():
        nonlocal i
        i += 1
        return toks[i - 1]

    def p_or():
        a = p_and()
        while peek() in ("|", "+"):
            take()
            a = ("or", a, p_and())
        return a

    def p_and():
        a = p_xor()
        while peek() in ("&", "*"):
            take()
            a = ("and", a, p_xor())
        return a

    def p_xor():
        a = p_not()
        while peek() == "^":
            take()
            a = ("xor", a, p_not())
        return a

    def p_not():
        if peek() == "!":
            take()
            return ("not", p_not())
        a = p_atom()
        while peek() == "'":
            take()
            a = ("not", a)
        return a

    def p_atom():
        t = take() if peek() is not None else None
        if t == "(":
            a = p_or()
            if peek() != ")":
                raise CheckError(f"unbalanced parentheses in function {expr!r}")
            take()
            return a
        if t is None or not re.match(r"[A-Za-z_]", t):
            raise CheckError(f"cannot parse function {expr!r}: unexpected {t!r}")
        return ("var", t)

    tree = p_or()
    if i != len(toks):
        raise CheckError(f"cannot parse function {expr!r}: trailing {toks[i:]!r}")
    return tree


def eval_function(expr: str, values: dict[str, int]) -> int:
    def ev(n):
        k = n[0]
        if k == "var":
            if n[1] not in values:
                raise CheckError(f"function {expr!r} uses pin {n[1]} with no value")
            return 1 if values[n[1]] else 0
        if k == "not":
            return 1 - ev(n[1])
        a, b = ev(n[1]), ev(n[2])
        return {"and": a & b, "or": a | b, "xor": a ^ b}[k]
    return ev(parse_function(expr))


def function_to_verilog(expr: str) -> str:
    def vv(n):
        k = n[0]
        if k == "var":
            return n[1]
        if k == "not":
            return f"~{vv(n[1])}" if n[1][0] == "var" else f"~({vv(n[1])})"
        op = {"and": "&", "or": "|", "xor": "^"}[k]
        return f"({vv(n[1])} {op} {vv(n[2])})"
    return vv(parse_function(expr))


def when_string(inputs: tuple[str, ...], vec: tuple[int, ...]) -> str:
    return "&".join(p if v else f"!{p}" for p, v in zip(inputs, vec))


# ---------------------------------------------------------------------------------------------
# Cell specifications
# ---------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    related: str                       # input pin
    pin: str                           # output pin
    sense: str                         # negative_unate | positive_unate
    side: tuple[tuple[str, int], ...] = ()   # other inputs held at these values
    type: str = "combinational"        # combinational | three_state_enable | three_state_disable


@dataclass(frozen=True)
class CellSpec:
    name: str
    ports: tuple[str, ...]             # subckt port order
    inputs: tuple[str, ...]
    functions: tuple[tuple[str, str], ...]   # (output pin, Liberty function)
    arcs: tuple[Arc, ...]
    sites: int
    three_states: tuple[tuple[str, str], ...] = ()   # (output pin, Liberty three_state condition)

    @property
    def outputs(self) -> tuple[str, ...]:
        return tuple(p for p, _ in self.functions)

    def function(self, pin: str) -> str:
        return dict(self.functions)[pin]

    @property
    def area(self) -> float:
        return round(self.sites * template.SITE_W * template.ROW_H, 6)


@dataclass(frozen=True)
class PhysicalCell:
    """A cell with area and power pins only (tap, fill): no simulation."""
    name: str
    sites: int
    pg_pins: tuple[str, ...]

    @property
    def area(self) -> float:
        return round(self.sites * template.SITE_W * template.ROW_H, 6)


def _spec_from(cell) -> CellSpec:
    """The characterization spec of a logic cell, from its definition file (amstick.cells)."""
    return CellSpec(name=cell.name, ports=cell.port_names, inputs=cell.inputs, functions=cell.functions,
                    arcs=tuple(Arc(a.related, a.pin, a.sense, type=a.type) for a in cell.arcs), sites=cell.sites,
                    three_states=cell.three_states)


def physical_cells() -> list[PhysicalCell]:
    """The physical-only cells of the library, from their definition files, in the order of amstick.cells.ROLES
    (tap, then fill) and by name within a role: the order the committed Liberty files list them in."""
    phys = sorted(cells.physical(), key=lambda c: (cells.ROLES.index(c.role), c.name))
    return [PhysicalCell(c.name, c.sites, c.pg_pins) for c in phys]


def get_spec(cell: str) -> CellSpec:
    c = cells.get(cell)
    if not c.logic:
        raise CheckError(f"no characterization spec for cell {cell!r}: it is {c.kind}")
    spec = _spec_from(c)
    for arc in spec.arcs:
        if arc.sense not in ("negative_unate", "positive_unate"):
            raise CheckError(f"{cell}: arc {arc.related}->{arc.pin}: unknown sense {arc.sense!r}")
    return spec
