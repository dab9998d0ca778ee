"""The independent re-simulation's own Liberty reader, and the boolean expressions of pin functions and 'when'.

Reads a Liberty file (the path given); writes nothing. Kept apart from amstick.formats.liberty on purpose: the
re-simulation must obtain every figure by means of its own (docs/resim.md, "The Liberty reader"). Anything the
reader cannot read raises CheckError.
"""
from __future__ import annotations

import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from amstick import util
from amstick.util import CheckError

TRANSITION_VARS = {"input_net_transition", "input_transition_time"}
LOAD_VARS = {"total_output_net_capacitance"}

# --------------------------------------------------------------------------------------------
# Liberty reader
# --------------------------------------------------------------------------------------------

_PUNCT = set("(){}:;,")


@dataclass
class Group:
    kind: str
    args: list[str]
    line: int
    simple: dict = field(default_factory=dict)     # name -> list of (value, line)
    complex: dict = field(default_factory=dict)    # name -> list of (args, line)
    groups: list = field(default_factory=list)

    def where(self) -> str:
        return f"{self.kind}({', '.join(self.args)}) at line {self.line}"

    def attr(self, name: str, required: bool = True, default=None):
        vals = self.simple.get(name, [])
        if len(vals) > 1:
            raise CheckError(f"Liberty: attribute {name} given {len(vals)} times in {self.where()}")
        if not vals:
            if required:
                raise CheckError(f"Liberty: missing attribute {name} in {self.where()}")
            return default
        return vals[0][0]

    def num(self, name: str, required: bool = True, default=None) -> float:
        v = self.attr(name, required, None)
        if v is None:
            return default
        try:
            x = float(v)
        except ValueError:
            raise CheckError(f"Liberty: attribute {name} is not a number: {v!r} in {self.where()}")
        if not math.isfinite(x):
            raise CheckError(f"Liberty: attribute {name} is not finite: {v!r} in {self.where()}")
        return x

    def cattr(self, name: str, required: bool = True):
        vals = self.complex.get(name, [])
        if len(vals) > 1:
            raise CheckError(f"Liberty: attribute {name} given {len(vals)} times in {self.where()}")
        if not vals:
            if required:
                raise CheckError(f"Liberty: missing attribute {name} in {self.where()}")
            return None
        return vals[0][0]

    def children(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]


def _tokenize(text: str, src: str):
    toks = []
    i, n, line = 0, len(text), 1
    while i < n:
        c = text[i]
        if c == "\n":
            line += 1
            i += 1
        elif c in " \t\r\f\v":
            i += 1
        elif c == "\\" and i + 1 < n and text[i + 1] in "\r\n":
            i += 1                                   # line continuation
        elif text.startswith("/*", i):
            j = text.find("*/", i + 2)
            if j < 0:
                raise CheckError(f"Liberty {src}: unterminated comment at line {line}")
            line += text.count("\n", i, j)
            i = j + 2
        elif c in _PUNCT:
            toks.append((c, None, line))
            i += 1
        elif c == '"':
            j = i + 1
            buf = []
            while j < n and text[j] != '"':
                if text[j] == "\\" and j + 1 < n and text[j + 1] in "\r\n":
                    j += 1
                elif text[j] == "\\" and j + 1 < n:
                    buf.append(text[j + 1])
                    j += 2
                    continue
                elif text[j] == "\n":
                    line += 1
                    buf.append(" ")
                else:
                    buf.append(text[j])
                j += 1
            if j >= n:
                raise CheckError(f"Liberty {src}: unterminated string at line {line}")
            toks.append(("str", "".join(buf), line))
            i = j + 1
        else:
            j = i
            while j < n and text[j] not in _PUNCT and text[j] not in ' \t\r\n\f\v"' and \
                    not text.startswith("/*", j):
                j += 1
            if j == i:
                raise CheckError(f"Liberty {src}: unexpected character {c!r} at line {line}")
            toks.append(("word", text[i:j], line))
            i = j
    return toks


def parse_liberty(text: str, src: str = "<text>") -> Group:
    """Parse Liberty text into a tree of Groups. Anything unexpected raises CheckError."""
    toks = _tokenize(text, src)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else ("eof", None, toks[-1][2] if toks else 0)

    def take(kind=None):
        nonlocal pos
        t = peek()
        if t[0] == "eof":
            raise CheckError(f"Liberty {src}: file ends inside a statement or group (truncated?)")
        if kind and t[0] != kind:
            raise CheckError(f"Liberty {src}: expected {kind!r}, found {t[1] or t[0]!r} at line {t[2]}")
        pos += 1
        return t

    def value_token(t):
        if t[0] not in ("word", "str"):
            raise CheckError(f"Liberty {src}: unexpected {t[0]!r} at line {t[2]}")
        return t[1]

    def statement(parent: Group | None):
        t = take()
        if t[0] != "word":
            raise CheckError(f"Liberty {src}: expected a name, found {t[1] or t[0]!r} at line {t[2]}")
        name, line = t[1], t[2]
        nxt = take()
        if nxt[0] == ":":
            vals = []
            while peek()[0] != ";":
                p = peek()
                if p[0] in ("eof", "}", "{"):
                    raise CheckError(f"Liberty {src}: attribute {name} at line {line} has no ';'")
                vals.append(value_token(take()))
            take(";")
            if not vals:
                raise CheckError(f"Liberty {src}: attribute {name} at line {line} has no value")
            if parent is None:
                raise CheckError(f"Liberty {src}: attribute outside any group at line {line}")
            parent.simple.setdefault(name, []).append((" ".join(vals), line))
            return None
        if nxt[0] != "(":
            raise CheckError(f"Liberty {src}: expected ':' or '(' after {name} at line {line}")
        args = []
        expect_value = True
        while True:
            p = take()
            if p[0] == ")":
                break
            if p[0] == ",":
                if expect_value:
                    raise CheckError(f"Liberty {src}: empty argument in {name}(...) at line {line}")
                expect_value = True
                continue
            if not expect_value:
                args[-1] = args[-1] + " " + value_token(p)   # e.g. (1, pf) written as (1 pf)
                continue
            args.append(value_token(p))
            expect_value = False
        p = take()
        if p[0] == ";":
            if parent is None:
                raise CheckError(f"Liberty {src}: attribute outside any group at line {line}")
            parent.complex.setdefault(name, []).append((args, line))
            return None
        if p[0] != "{":
            raise CheckError(f"Liberty {src}: expected ';' or '{{' after {name}(...) at line {line}")
        g = Group(name, args, line)
        while peek()[0] != "}":
            if peek()[0] == "eof":
                raise CheckError(f"Liberty {src}: group {name} opened at line {line} is not closed "
                                 f"(truncated?)")
            child = statement(g)
            if child is not None:
                g.groups.append(child)
        take("}")
        return g

    if not toks:
        raise CheckError(f"Liberty {src}: empty")
    top = statement(None)
    if top is None or top.kind != "library":
        raise CheckError(f"Liberty {src}: the file does not start with a library group")
    if pos != len(toks):
        raise CheckError(f"Liberty {src}: text after the library group at line {toks[pos][2]}")
    return top


_TIME = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
_CAP = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9, "uf": 1e-6}
_VOLT = {"mv": 1e-3, "v": 1.0}
_POWER = {"fw": 1e-15, "pw": 1e-12, "nw": 1e-9, "uw": 1e-6, "mw": 1e-3, "w": 1.0}


def _unit(text: str, table: dict, what: str) -> float:
    m = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?\d+)?)\s*([A-Za-z]+)\s*", text)
    if not m or m.group(2).lower() not in table:
        raise CheckError(f"Liberty: cannot read {what} {text!r}")
    return float(m.group(1)) * table[m.group(2).lower()]


def _numbers(text: str, what: str) -> list[float]:
    parts = [p for p in re.split(r"[,\s]+", text.strip()) if p]
    try:
        vals = [float(p) for p in parts]
    except ValueError:
        raise CheckError(f"Liberty: non-numeric entry in {what}: {text!r}")
    if not vals or not all(math.isfinite(v) for v in vals):
        raise CheckError(f"Liberty: empty or non-finite {what}: {text!r}")
    return vals


@dataclass
class Table:
    """A 2-D table normalised to [input transition][output load], in Liberty units."""
    index_1: list[float]         # input transitions (time unit)
    index_2: list[float]         # output loads (capacitance unit)
    values: list[list[float]]

    def at(self, point) -> float:
        i, j = point
        if not (0 <= i < len(self.index_1) and 0 <= j < len(self.index_2)):
            raise CheckError(f"table point {point} outside a {len(self.index_1)}x{len(self.index_2)} table")
        return self.values[i][j]

    def position(self, x, axis: int) -> float:
        """The index value (axis 1: transition, 2: load) at table position x: an int is a grid point, a fraction
        lies that far between two grid points (1.5: midway between the second and the third)."""
        idx = self.index_1 if axis == 1 else self.index_2
        if isinstance(x, int):
            if not 0 <= x < len(idx):
                raise CheckError(f"table point {x} outside an index of {len(idx)} values")
            return idx[x]
        k = int(math.floor(x))
        if not (isinstance(x, float) and 0 <= k < len(idx) - 1):
            raise CheckError(f"table position {x!r} outside an index of {len(idx)} values")
        return idx[k] + (x - k) * (idx[k + 1] - idx[k])

    def value(self, point) -> float:
        """The value at a grid point, or at a position between grid points as a reader interpolates it."""
        i, j = point
        if isinstance(i, int) and isinstance(j, int):
            return self.at(point)
        return self.interpolate(self.position(i, 1), self.position(j, 2))

    def interpolate(self, x1: float, x2: float) -> float:
        """The table's value at (x1, x2), in its own units, inside its index ranges: linear in each index between the
        two neighbouring grid values (bilinear, as OpenSTA reads a 2-D table inside its grid). Outside the grid, or
        in a table with fewer than two values along an index, CheckError."""
        def cell(idx, x, what):
            if len(idx) < 2 or any(b <= a for a, b in zip(idx, idx[1:])):
                raise CheckError(f"table {what} index {idx} is not increasing with two or more values")
            if not idx[0] <= x <= idx[-1]:
                raise CheckError(f"{what} {x} outside the table's index {idx[0]} .. {idx[-1]}")
            k = min(max(i for i in range(len(idx) - 1) if idx[i] <= x), len(idx) - 2)
            return k, (x - idx[k]) / (idx[k + 1] - idx[k])
        i, u = cell(self.index_1, x1, "transition")
        j, w = cell(self.index_2, x2, "load")
        v = self.values
        return ((1 - u) * (1 - w) * v[i][j] + u * (1 - w) * v[i + 1][j] + (1 - u) * w * v[i][j + 1] +
                u * w * v[i + 1][j + 1])


class Liberty:
    """A Liberty file read with this module's own parser, plus the look-ups the bench needs."""

    def __init__(self, path):
        self.path = Path(path)
        util.require_file(self.path, "Liberty file")
        self.root = parse_liberty(self.path.read_text(errors="replace"), str(self.path))
        lib = self.root
        self.time_unit = _unit(lib.attr("time_unit"), _TIME, "time_unit")
        self.voltage_unit = _unit(lib.attr("voltage_unit"), _VOLT, "voltage_unit")
        self.leakage_unit = _unit(lib.attr("leakage_power_unit"), _POWER, "leakage_power_unit")
        cl = lib.cattr("capacitive_load_unit")
        if len(cl) == 1:
            cl = cl[0].replace(",", " ").split()
        if len(cl) != 2:
            raise CheckError(f"Liberty: cannot read capacitive_load_unit {cl!r}")
        self.cap_unit = _unit(cl[0] + cl[1], _CAP, "capacitive_load_unit")
        self.energy_unit = self.cap_unit * self.voltage_unit ** 2
        self.thresholds = {}
        for key in ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
                    "input_threshold_pct_rise", "input_threshold_pct_fall",
                    "output_threshold_pct_rise", "output_threshold_pct_fall"):
            v = lib.num(key)
            if not 0.0 < v < 100.0:
                raise CheckError(f"Liberty: {key} = {v} is not a percentage between 0 and 100")
            self.thresholds[key] = v / 100.0
        for edge in ("rise", "fall"):
            if self.thresholds[f"slew_lower_threshold_pct_{edge}"] >= \
                    self.thresholds[f"slew_upper_threshold_pct_{edge}"]:
                raise CheckError(f"Liberty: slew thresholds for {edge} are not lower < upper")
        self.slew_derate = lib.num("slew_derate_from_library", required=False, default=1.0)
        if not 0.0 < self.slew_derate <= 1.0:
            raise CheckError(f"Liberty: slew_derate_from_library = {self.slew_derate}")
        self.nom_voltage = lib.num("nom_voltage") * self.voltage_unit
        self.nom_temperature = lib.num("nom_temperature")

    # ---- look-ups
    def cell(self, name: str) -> Group:
        cells = [g for g in self.root.children("cell") if g.args == [name]]
        if len(cells) != 1:
            raise CheckError(f"Liberty {self.path}: {len(cells)} cell groups named {name}")
        return cells[0]

    def pin(self, cell: str, name: str) -> Group:
        pins = [g for g in self.cell(cell).children("pin") if name in g.args]
        if len(pins) != 1:
            raise CheckError(f"Liberty {self.path}: {len(pins)} pin groups {name} in cell {cell}")
        return pins[0]

    def pins(self, cell: str) -> dict:
        """pin name -> direction for every signal pin of the cell."""
        out = {}
        for g in self.cell(cell).children("pin"):
            d = g.attr("direction")
            for n in g.args:
                if n in out:
                    raise CheckError(f"Liberty {self.path}: pin {n} twice in cell {cell}")
                out[n] = d
        if not out:
            raise CheckError(f"Liberty {self.path}: cell {cell} has no pin groups")
        return out

    def pg_levels(self, cell: str) -> dict:
        """pg pin name -> 'high' or 'low' from the pg_pin groups (or the kit's names if there are none)."""
        groups = self.cell(cell).children("pg_pin")
        if not groups:
            return {"VPWR": "high", "VPB": "high", "VGND": "low", "VNB": "low"}
        out = {}
        kinds = {"primary_power": "high", "backup_power": "high", "internal_power": "high", "nwell": "high",
                 "deepnwell": "high", "primary_ground": "low", "backup_ground": "low",
                 "internal_ground": "low", "pwell": "low", "deeppwell": "low"}
        for g in groups:
            t = g.attr("pg_type")
            if t not in kinds:
                raise CheckError(f"Liberty {self.path}: unknown pg_type {t!r} in {g.where()}")
            for n in g.args:
                out[n] = kinds[t]
        return out

    def _template(self, name: str) -> Group | None:
        found = [g for g in self.root.groups
                 if g.kind in ("lu_table_template", "power_lut_template") and g.args == [name]]
        if len(found) > 1:
            raise CheckError(f"Liberty {self.path}: template {name} defined {len(found)} times")
        return found[0] if found else None

    def table(self, g: Group) -> Table:
        tname = g.args[0] if g.args else None
        tmpl = self._template(tname) if tname else None
        if tname is None or (tmpl is None and tname != "scalar"):
            raise CheckError(f"Liberty {self.path}: table {g.where()} names no defined template")
        if tname == "scalar":
            raise CheckError(f"Liberty {self.path}: scalar table {g.where()} has no transition/load index")
        vals = g.cattr("values")
        var1 = tmpl.attr("variable_1")
        var2 = tmpl.attr("variable_2")
        idx = []
        for k in ("index_1", "index_2"):
            a = g.cattr(k, required=False)
            if a is None:
                a = tmpl.cattr(k, required=False)
            if a is None:
                raise CheckError(f"Liberty {self.path}: no {k} for {g.where()}")
            idx.append(_numbers(",".join(a), f"{k} of {g.where()}"))
        rows = [_numbers(r, f"values of {g.where()}") for r in vals]
        if len(rows) != len(idx[0]) or any(len(r) != len(idx[1]) for r in rows):
            raise CheckError(f"Liberty {self.path}: values of {g.where()} do not fit "
                             f"{len(idx[0])}x{len(idx[1])} indices")
        if var1 in TRANSITION_VARS and var2 in LOAD_VARS:
            return Table(idx[0], idx[1], rows)
        if var1 in LOAD_VARS and var2 in TRANSITION_VARS:
            return Table(idx[1], idx[0], [list(c) for c in zip(*rows)])
        raise CheckError(f"Liberty {self.path}: template {tname} has variables {var1}, {var2}")

    def timing_tables(self, cell: str, pin_in: str, pin_out: str) -> tuple[str, dict]:
        """(timing_sense, {table name: Table}) of the combinational arc pin_in -> pin_out."""
        arcs = []
        for g in self.pin(cell, pin_out).children("timing"):
            if pin_in in g.attr("related_pin").split():
                tt = g.attr("timing_type", required=False, default="combinational")
                if tt != "combinational":
                    continue
                arcs.append(g)
        if not arcs:
            raise CheckError(f"Liberty {self.path}: no timing group {pin_in} -> {pin_out} in cell {cell}")
        senses = {g.attr("timing_sense") for g in arcs}
        if len(senses) != 1:
            raise CheckError(f"Liberty {self.path}: timing_sense of {pin_in} -> {pin_out} is {senses}")
        tables = {}
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            found = [t for g in arcs for t in g.children(name)]
            if len(found) != 1:
                raise CheckError(f"Liberty {self.path}: {len(found)} {name} tables for {pin_in} -> {pin_out}")
            tables[name] = self.table(found[0])
        return senses.pop(), tables

    def timing_groups(self, cell: str, pin_out: str) -> list[Group]:
        """Every timing group of output pin_out."""
        return self.pin(cell, pin_out).children("timing")

    @staticmethod
    def timing_type(g: Group) -> str:
        return g.attr("timing_type", required=False, default="combinational")

    def arc_groups(self, cell: str, pin_in: str, pin_out: str, timing_type: str) -> list[Group]:
        """The timing groups pin_in -> pin_out of that timing_type (combinational where none is written)."""
        return [g for g in self.timing_groups(cell, pin_out)
                if pin_in in g.attr("related_pin").split() and self.timing_type(g) == timing_type]

    def is_scalar(self, g: Group) -> bool:
        return bool(g.args) and g.args[0] == "scalar"

    def scalar(self, g: Group) -> float:
        """The one value of a table written under the `scalar` template."""
        if not self.is_scalar(g):
            raise CheckError(f"Liberty {self.path}: {g.where()} is not a scalar table")
        vals = _numbers(",".join(g.cattr("values")), f"values of {g.where()}")
        if len(vals) != 1:
            raise CheckError(f"Liberty {self.path}: scalar table {g.where()} holds {len(vals)} values")
        return vals[0]

    def group_tables(self, g: Group, names) -> dict:
        """{name: Table} for each table of `names` the group holds once (scalar tables left out); a table given
        twice raises CheckError."""
        out = {}
        for name in names:
            found = g.children(name)
            if len(found) > 1:
                raise CheckError(f"Liberty {self.path}: {len(found)} {name} tables in {g.where()}")
            if found and not self.is_scalar(found[0]):
                out[name] = self.table(found[0])
        return out

    def power_groups(self, cell: str, pin_in: str, pin_out: str) -> list[tuple[str | None, Group]]:
        """(when or None, group) of every internal_power group of pin_out related to pin_in."""
        return [(g.attr("when", required=False), g) for g in self.pin(cell, pin_out).children("internal_power")
                if pin_in in g.attr("related_pin").split()]

    def three_state(self, cell: str, pin: str) -> str | None:
        """The pin's `three_state` condition, or None where it has none."""
        return self.pin(cell, pin).attr("three_state", required=False)

    def power_tables(self, cell: str, pin_in: str, pin_out: str) -> dict:
        groups = [g for g in self.pin(cell, pin_out).children("internal_power")
                  if pin_in in g.attr("related_pin").split()]
        if len(groups) != 1:
            raise CheckError(f"Liberty {self.path}: {len(groups)} internal_power groups "
                             f"{pin_in} -> {pin_out} (one without 'when' expected)")
        if groups[0].attr("when", required=False) is not None:
            raise CheckError(f"Liberty {self.path}: internal_power {pin_in} -> {pin_out} has a 'when'")
        tables = {}
        for name in ("rise_power", "fall_power"):
            found = groups[0].children(name)
            if len(found) != 1:
                raise CheckError(f"Liberty {self.path}: {len(found)} {name} tables for {pin_in} -> {pin_out}")
            tables[name] = self.table(found[0])
        return tables

    def pin_caps(self, cell: str, pin: str) -> dict:
        g = self.pin(cell, pin)
        out = {}
        for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
            v = g.num(k, required=False)
            if v is not None:
                out[k] = v * self.cap_unit
        if not out:
            raise CheckError(f"Liberty {self.path}: pin {pin} of {cell} gives no capacitance")
        return out

    def leakage(self, cell: str) -> list[tuple[str, float]]:
        out = []
        for g in self.cell(cell).children("leakage_power"):
            if g.attr("related_pg_pin", required=False) is not None:
                raise CheckError(f"Liberty {self.path}: leakage_power per pg pin is not supported")
            out.append((g.attr("when"), g.num("value") * self.leakage_unit))
        if not out:
            raise CheckError(f"Liberty {self.path}: cell {cell} has no leakage_power groups")
        return out


# --------------------------------------------------------------------------------------------
# Boolean expressions (pin functions and 'when' conditions)
# --------------------------------------------------------------------------------------------

def eval_bool(expr: str, values: dict) -> bool:
    """Evaluate a Liberty boolean expression (! ' & * | + ^ parentheses, juxtaposition = AND)."""
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]\.]*|[01]|[!'&*|+^()]|\S", expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def p_or():
        v = p_xor()
        while peek() in ("|", "+"):
            take()
            v = p_xor() or v
        return v

    def p_xor():
        v = p_and()
        while peek() == "^":
            take()
            v = v ^ p_and()
        return v

    def p_and():
        v = p_unary()
        while peek() is not None and peek() not in ("|", "+", "^", ")"):
            if peek() in ("&", "*"):
                take()
            v = p_unary() and v
        return v

    def p_unary():
        t = peek()
        if t is None:
            raise CheckError(f"boolean expression ends early: {expr!r}")
        if t == "!":
            take()
            return not p_unary()
        if t == "(":
            take()
            v = p_or()
            if peek() != ")":
                raise CheckError(f"unbalanced parentheses in {expr!r}")
            take()
        elif t in ("0", "1"):
            take()
            v = t == "1"
        elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_\[\]\.]*", t):
            take()
            if t not in values:
                raise CheckError(f"unknown pin {t!r} in {expr!r}")
            v = bool(values[t])
        else:
            raise CheckError(f"cannot read {t!r} in boolean expression {expr!r}")
        while peek() == "'":
            take()
            v = not v
        return v

    v = p_or()
    if pos != len(toks):
        raise CheckError(f"cannot read boolean expression {expr!r}")
    return bool(v)


def state_of(when: str, inputs: list[str]) -> dict:
    """The single input assignment that satisfies `when` (a full state), else CheckError."""
    hits = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        vals = dict(zip(inputs, bits))
        if eval_bool(when, vals):
            hits.append(vals)
    if len(hits) != 1:
        raise CheckError(f"'when' {when!r} selects {len(hits)} input states; one full state expected")
    return hits[0]
