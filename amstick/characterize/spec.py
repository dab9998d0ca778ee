"""What a cell is to characterization: its specification (ports, inputs, functions, three_state conditions,
arcs with the values of their side inputs, area) and its Boolean functions in Liberty syntax.

Side inputs are derived from the definition, never from the cell's name: a combinational arc is measured with
the other inputs at the first vector (inputs in port order, 0 before 1) that leaves the output enabled (its
three_state condition false) and makes the output follow the related pin; a three_state_enable or
three_state_disable arc is measured once for each output level, each with the first vector of the other
inputs that gives that level while the related pin toggles the three_state condition (`three_state_cases`).

Reads the cell definitions through amstick.cells (labs/<cell>/<cell>.json); writes nothing. Function syntax:
! (also postfix '), & or *, | or +, ^, parentheses. Anything not understood is a CheckError.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from itertools import product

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


def tree_to_verilog(n) -> str:
    """A parsed function tree (parse_function) as a Verilog expression."""
    k = n[0]
    if k == "var":
        return n[1]
    if k == "not":
        return f"~{tree_to_verilog(n[1])}" if n[1][0] == "var" else f"~({tree_to_verilog(n[1])})"
    op = {"and": "&", "or": "|", "xor": "^"}[k]
    return f"({tree_to_verilog(n[1])} {op} {tree_to_verilog(n[2])})"


def function_to_verilog(expr: str) -> str:
    return tree_to_verilog(parse_function(expr))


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

    def three_state(self, pin: str) -> str | None:
        """The output's Liberty three_state condition (the input state in which it lets go), or None."""
        return dict(self.three_states).get(pin)

    def enabled(self, pin: str, values: dict[str, int]) -> bool:
        """Whether output `pin` drives its net with the inputs at `values`."""
        cond = self.three_state(pin)
        return True if cond is None else not eval_function(cond, values)

    def disabled_outputs(self, values: dict[str, int]) -> tuple[str, ...]:
        return tuple(o for o in self.outputs if not self.enabled(o, values))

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


@dataclass(frozen=True)
class ThreeStateCase:
    """One measurement of a three_state_enable / three_state_disable arc: the other inputs held at `side`, the
    related pin enables the output at `on` (0 or 1) and the enabled output is at `out`."""
    side: tuple[tuple[str, int], ...]
    on: int
    out: int

    @property
    def when(self) -> str:
        return when_string(tuple(p for p, _ in self.side), tuple(v for _, v in self.side))


def _others(spec: CellSpec, pin: str) -> tuple[str, ...]:
    return tuple(p for p in spec.inputs if p != pin)


def derive_side(spec: CellSpec, arc: Arc) -> tuple[tuple[str, int], ...]:
    """The side inputs of a combinational arc: the first vector of the other inputs (port order, 0 before 1)
    with the output enabled at both values of the related pin and the output following the related pin with
    the arc's sense. CheckError when there is none, or when the first one gives the other sense."""
    if arc.related not in spec.inputs or arc.pin not in spec.outputs:
        raise CheckError(f"{spec.name}: arc {arc.related}->{arc.pin} names a pin that is not an input/output")
    others = _others(spec, arc.related)
    for vec in product((0, 1), repeat=len(others)):
        vals = dict(zip(others, vec))
        lo, hi = {**vals, arc.related: 0}, {**vals, arc.related: 1}
        if not (spec.enabled(arc.pin, lo) and spec.enabled(arc.pin, hi)):
            continue
        f0, f1 = eval_function(spec.function(arc.pin), lo), eval_function(spec.function(arc.pin), hi)
        if f0 == f1:
            continue
        sense = "positive_unate" if f1 > f0 else "negative_unate"
        if sense != arc.sense:
            raise CheckError(f"{spec.name}: arc {arc.related}->{arc.pin} is {arc.sense} in the definition but "
                             f"{sense} with {when_string(others, vec) or 'no side input'}")
        return tuple(zip(others, vec))
    raise CheckError(f"{spec.name}: no value of the other inputs makes {arc.pin} follow {arc.related}")


def three_state_cases(spec: CellSpec, arc: Arc) -> list[ThreeStateCase]:
    """The measurements of a three_state_enable / three_state_disable arc, one for each level of the enabled
    output (in the order the first vector giving it is found). CheckError when the output has no three_state
    condition, the related pin never toggles it, the arc's sense disagrees with the condition (an enable arc is
    positive_unate when the related pin enables at 1; a disable arc the opposite), or a level is never reached."""
    if arc.type not in ("three_state_enable", "three_state_disable"):
        raise CheckError(f"{spec.name}: arc {arc.related}->{arc.pin} is {arc.type}, not a three-state arc")
    cond = spec.three_state(arc.pin)
    if cond is None:
        raise CheckError(f"{spec.name}: {arc.type} arc to {arc.pin}, which has no three_state condition")
    others = _others(spec, arc.related)
    found: dict[int, ThreeStateCase] = {}
    for vec in product((0, 1), repeat=len(others)):
        vals = dict(zip(others, vec))
        off = [eval_function(cond, {**vals, arc.related: r}) for r in (0, 1)]
        if off[0] == off[1]:
            continue
        on = 0 if off[1] else 1
        want = "positive_unate" if on == 1 else "negative_unate"
        if arc.type == "three_state_disable":
            want = "negative_unate" if want == "positive_unate" else "positive_unate"
        if arc.sense != want:
            raise CheckError(f"{spec.name}: {arc.type} arc {arc.related}->{arc.pin} is {arc.sense} in the "
                             f"definition, but {arc.related} = {on} enables {arc.pin} (three_state {cond!r}): "
                             f"expected {want}")
        out = eval_function(spec.function(arc.pin), {**vals, arc.related: on})
        found.setdefault(out, ThreeStateCase(tuple(zip(others, vec)), on, out))
    if set(found) != {0, 1}:
        raise CheckError(f"{spec.name}: {arc.type} arc {arc.related}->{arc.pin}: the enabled output never "
                         f"reaches {sorted({0, 1} - set(found))} while {arc.related} toggles it")
    return sorted(found.values(), key=lambda c: tuple(v for _, v in c.side))


def cap_side(spec: CellSpec, pin: str) -> tuple[tuple[str, int], ...]:
    """The other inputs' values while the capacitance of input `pin` is measured: those of its first
    combinational arc, else of the first case of its first three-state arc."""
    for arc in spec.arcs:
        if arc.related == pin and arc.type == "combinational":
            return arc.side
    for arc in spec.arcs:
        if arc.related == pin:
            return three_state_cases(spec, arc)[0].side
    raise CheckError(f"{spec.name}: input {pin} has no timing arc")


def _spec_from(cell) -> CellSpec:
    """The characterization spec of a logic cell, from its definition file (amstick.cells), with the side
    inputs of each combinational arc derived from the functions and three_state conditions."""
    base = CellSpec(name=cell.name, ports=cell.port_names, inputs=cell.inputs, functions=cell.functions,
                    arcs=tuple(Arc(a.related, a.pin, a.sense, type=a.type) for a in cell.arcs), sites=cell.sites,
                    three_states=cell.three_states)
    arcs = []
    for a in base.arcs:
        if a.sense not in ("negative_unate", "positive_unate"):
            raise CheckError(f"{cell.name}: arc {a.related}->{a.pin}: unknown sense {a.sense!r}")
        if a.type == "combinational":
            a = Arc(a.related, a.pin, a.sense, derive_side(base, a), a.type)
        else:
            three_state_cases(base, a)          # checked here, measured per case by the three-state bench
        arcs.append(a)
    return CellSpec(base.name, base.ports, base.inputs, base.functions, tuple(arcs), base.sites,
                    base.three_states)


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
