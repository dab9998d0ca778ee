"""Independent re-simulation of Liberty figures with ngspice.

This bench re-measures single points of a cell's Liberty (delay and transition tables, input pin
capacitance, internal energy tables, per-state leakage) from the cell's SPICE netlist, with decks,
measurement methods and a Liberty reader of its own. It shares no code with the characterization
step on purpose: a figure that both agree on was obtained twice by different means.

docs/resim.md states every method, definition and tolerance and the reasons for them.

Public calls (all raise util.CheckError when a figure cannot be obtained; a comparison that does not
agree is returned as a Result with passed == False):

    resim_arc(netlist, liberty, cell, pin_in, pin_out, corner, workdir, point=(i, j))
    resim_internal_power(netlist, liberty, cell, pin_in, pin_out, corner, workdir, point=(i, j))
    resim_capacitance(netlist, liberty, cell, pin, corner, workdir)
    resim_leakage(netlist, liberty, cell, corner, workdir)

Each is measure_*() followed by compare_*(), so one simulation can be judged against several
Liberty files (the tests do this with damaged copies).
"""
from __future__ import annotations

import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from amstick import kit, util
from amstick.util import CheckError

# --------------------------------------------------------------------------------------------
# Simulation setup
# --------------------------------------------------------------------------------------------

MODEL_LIB = kit.MODEL_LIB
VDD = 1.8                      # V, the corner voltage of both Liberty files
TEMP = 25.0                    # C

# Tolerances (docs/resim.md gives the reasons)
TIMING_REL = 0.05              # 5 % of the re-simulated value ...
TIMING_ABS = 2e-12             # ... or 2 ps, whichever is larger
CAP_REL = 0.30                 # input capacitance by the AC method (one value for both edges): 30 %
CAP_RC_REL = 0.10              # input capacitance by the RC method (rise and fall apart): 10 %, so that a swap of
                               # rise_capacitance and fall_capacitance (13 % apart on am_inv_1) is caught
ENERGY_REL = 0.15              # internal energy: 15 % of |re-simulated value| ...
ENERGY_ABS = 0.1e-15           # ... or 0.1 fJ, whichever is larger
LEAK_REL = 0.10                # leakage: 10 % of the re-simulated value ...
LEAK_ABS = 0.01e-12            # ... or 0.01 pW, whichever is larger
LEAK_WAYS_REL = 0.02           # the two leakage sums must agree within 2 % or the bench is broken

# Bench constants
T_START = 100e-12              # input edges start here (the circuit is at its DC state before)
CAP_R = 20e3                   # drive resistor of the RC capacitance bench
CAP_LOAD = 5e-15               # output load while the input capacitance is measured
CAP_REF = 2e-15                # linear reference capacitor driven by the same resistor
CAP_REF_TOL = 0.01             # the reference must come out within 1 % of R*C*ln(1/(1-x))
AC_FREQ = 1e6                  # small-signal frequency of the AC capacitance sweep
AC_STEPS = 180                 # DC bias steps across the swing (10 mV each at 1.8 V)
SETTLE_FIXED = 2e-9            # settling time after an input edge: 2 ns ...
SETTLE_PER_F = 1e5             # ... plus 100 kOhm x load
SETTLE_TOL = 0.001             # output within 0.1 % of VDD of its rail at the end of the window
STATE_TOL = 0.05               # DC output within 5 % of VDD of its logic value
TRAN_TMAX = 1e-12              # largest transient time step

TRANSITION_VARS = {"input_net_transition", "input_transition_time"}
LOAD_VARS = {"total_output_net_capacitance"}

# --------------------------------------------------------------------------------------------
# Results
# --------------------------------------------------------------------------------------------


@dataclass
class Item:
    """One compared figure. Values are SI (s, F, J, W)."""
    name: str
    measured: float
    liberty: float
    allowed: float
    unit: str

    @property
    def diff(self) -> float:
        return self.liberty - self.measured

    @property
    def ratio(self) -> float:
        """|Liberty - re-simulation| in units of the allowed deviation (> 1 fails)."""
        return abs(self.diff) / self.allowed

    @property
    def passed(self) -> bool:
        return self.ratio <= 1.0

    def line(self) -> str:
        scale = {"s": (1e12, "ps"), "F": (1e15, "fF"), "J": (1e15, "fJ"), "W": (1e12, "pW")}
        k, u = scale[self.unit]
        rel = self.diff / self.measured if self.measured else float("inf")
        return (f"{'PASS' if self.passed else 'FAIL'} {self.name}: resim {self.measured * k:.4g} {u}, "
                f"liberty {self.liberty * k:.4g} {u}, diff {self.diff * k:+.4g} {u} ({rel:+.1%}), "
                f"allowed +-{self.allowed * k:.4g} {u}")


def worst_item(items: list[Item]) -> Item:
    """The item furthest from agreement (greatest |diff| / allowed)."""
    if not items:
        raise CheckError("no compared items")
    best = items[0]
    for it in items[1:]:
        if it.ratio > best.ratio:
            best = it
    return best


@dataclass
class Result:
    check: str
    cell: str
    corner: str
    items: list[Item]
    notes: list[str] = field(default_factory=list)
    measurement: object = field(default=None, repr=False)   # what compare_*() was given

    @property
    def passed(self) -> bool:
        return bool(self.items) and all(it.passed for it in self.items)

    @property
    def worst(self) -> Item:
        return worst_item(self.items)

    @property
    def failures(self) -> list[Item]:
        return [it for it in self.items if not it.passed]

    def report(self) -> str:
        head = (f"resim {self.check} {self.cell} {self.corner}: "
                f"{'PASS' if self.passed else 'FAIL'} ({len(self.failures)} of {len(self.items)} "
                f"items fail; worst {self.worst.name} at {self.worst.ratio:.2f} x allowed)")
        return "\n".join([head] + ["  " + it.line() for it in self.items] +
                         ["  note: " + n for n in self.notes])


def timing_allowance(measured: float) -> float:
    return max(TIMING_REL * abs(measured), TIMING_ABS)


def cap_allowance(measured: float) -> float:
    return CAP_REL * abs(measured)


def cap_rc_allowance(measured: float) -> float:
    return CAP_RC_REL * abs(measured)


def energy_allowance(measured: float) -> float:
    return max(ENERGY_REL * abs(measured), ENERGY_ABS)


def leak_allowance(measured: float) -> float:
    return max(LEAK_REL * abs(measured), LEAK_ABS)


def check_level(value: float, expected: float, tol: float, what: str):
    """A node that must sit at a logic level (within tol x VDD) does, or CheckError."""
    if not abs(value - expected) <= tol * VDD:
        raise CheckError(f"{what}: {value:.5g} V where {expected:g} V (within {tol * VDD:.3g} V) was needed")


def check_reference(t_ref: float, expect: float):
    """The linear reference of the capacitance bench came out as R*C*ln(1/(1-x)), or CheckError."""
    if not abs(t_ref - expect) <= CAP_REF_TOL * expect:
        raise CheckError(f"capacitance bench: reference RC time {t_ref:.5g} s, expected {expect:.5g} s")


def check_ac(c_ref: float, c_min: float, pin: str):
    """The AC sweep read its linear reference right and the pin's capacitance is positive at every
    bias, or CheckError."""
    if not abs(c_ref - CAP_REF) <= CAP_REF_TOL * CAP_REF:
        raise CheckError(f"capacitance bench: AC reference reads {c_ref:.5g} F, not {CAP_REF:g} F")
    if not c_min > 0:
        raise CheckError(f"capacitance bench: AC capacitance of pin {pin} is not positive at every bias")


def check_leak_ways(when: str, p_sources: float, p_devices: float):
    """The source sum is positive and the device sum agrees with it, or the bench is broken."""
    if not p_sources > 0:
        raise CheckError(f"leakage state {when!r}: source sum {p_sources:.4g} W is not positive")
    if not abs(p_devices - p_sources) <= LEAK_WAYS_REL * p_sources:
        raise CheckError(f"leakage state {when!r}: the two sums disagree (sources {p_sources:.5g} W, "
                         f"devices {p_devices:.5g} W)")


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


# --------------------------------------------------------------------------------------------
# ngspice
# --------------------------------------------------------------------------------------------

_BAD = re.compile(r"error|failed|timestep too small|singular matrix|no convergence|"
                  r"unknown subckt|could not find|not found",
                  re.IGNORECASE)


def _model_section(corner: str) -> str:
    lib = util.require_file(MODEL_LIB, "ngspice model library of the kit")
    if not re.fullmatch(r"[a-z_]+", corner):
        raise CheckError(f"bad corner name {corner!r}")
    if not re.search(rf"^\.lib\s+{corner}\s*$", lib.read_text(errors="replace"), re.M | re.I):
        raise CheckError(f"corner {corner!r} is not a section of {lib}")
    return f'.lib "{lib}" {corner}'


def _check_liberty_conditions(lib: Liberty):
    if not abs(lib.nom_voltage - VDD) <= 1e-6:
        raise CheckError(f"Liberty {lib.path}: nom_voltage {lib.nom_voltage} V, the bench runs {VDD} V")
    if not abs(lib.nom_temperature - TEMP) <= 1e-6:
        raise CheckError(f"Liberty {lib.path}: nom_temperature {lib.nom_temperature} C, "
                         f"the bench runs {TEMP} C")


def run_ngspice(deck: str, workdir: Path, tag: str) -> str:
    """Run one batch ngspice session (one thread); return its output. Any error raises CheckError.
    The deck is written before ngspice is looked up, so it can be read even when ngspice is missing."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck_path = workdir / f"{tag}.cir"
    deck_path.write_text(deck)
    util.require_tool("ngspice")
    p = util.run(["ngspice", "-b", deck_path.name], cwd=workdir, log=workdir / f"{tag}.log")
    out = p.stdout
    bad = [ln.strip() for ln in out.splitlines() if _BAD.search(ln)]
    if p.returncode != 0:
        raise CheckError(f"ngspice exited with {p.returncode} ({workdir / (tag + '.log')}): "
                         + " | ".join(bad[:3]))
    if bad:
        raise CheckError(f"ngspice reported problems ({workdir / (tag + '.log')}): " + " | ".join(bad[:5]))
    return out


def _values(out: str, names: list[str], where: str) -> dict:
    """Pull `name = number` lines for each wanted name out of ngspice output."""
    got = {}
    for ln in out.splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)", ln)
        if m and m.group(1).lower() in names:
            try:
                got[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                raise CheckError(f"{where}: cannot read {ln!r}")
    missing = [n for n in names if n not in got]
    if missing:
        raise CheckError(f"{where}: no value for {', '.join(missing[:6])}"
                         f"{' ...' if len(missing) > 6 else ''}")
    bad = [n for n in names if not math.isfinite(got[n])]
    if bad:
        raise CheckError(f"{where}: non-finite value for {', '.join(bad)}")
    return got


def _pin_roles(sub: Subckt, lib: Liberty, cell: str) -> tuple[dict, dict]:
    """(signal pins -> direction, pg pins -> 'high'/'low'); every subckt port must be one of them."""
    pins = lib.pins(cell)
    pg = lib.pg_levels(cell)
    for p in sub.ports:
        if p not in pins and p not in pg:
            raise CheckError(f"netlist port {p} of {cell} is neither a Liberty pin nor a pg pin")
    for p in list(pins) + list(pg):
        if p not in sub.ports:
            raise CheckError(f"Liberty pin {p} of {cell} is not a port of the netlist's .subckt")
    for p, d in pins.items():
        if d not in ("input", "output"):
            raise CheckError(f"pin {p} of {cell} has direction {d!r}; only input/output are supported")
    return pins, pg


def _instance(sub: Subckt, k: str, nodes: dict) -> str:
    return f"x{k} " + " ".join(nodes[p] for p in sub.ports) + f" {sub.name}"


def _header(title: str, corner: str, sub_file: Path) -> list[str]:
    return [f"* {title}", _model_section(corner), f'.include "{sub_file}"', f".temp {TEMP:g}"]


def _setup(netlist, liberty, cell, corner, workdir, tag):
    lib = liberty if isinstance(liberty, Liberty) else Liberty(liberty)
    _check_liberty_conditions(lib)
    sub = read_subckt(netlist, cell)
    workdir = Path(workdir).resolve() / f"{tag}_{corner}"
    workdir.mkdir(parents=True, exist_ok=True)
    sub_file = workdir / f"{cell}.subckt.spice"
    sub_file.write_text(sub.text)
    return lib, sub, workdir, sub_file


# --------------------------------------------------------------------------------------------
# Transitions: delays, output transitions, internal energy (one transient, one instance per edge)
# --------------------------------------------------------------------------------------------

@dataclass
class Setup:
    """The Liberty-derived conditions a measurement was made under (checked again on compare)."""
    thresholds: dict
    slew_derate: float
    points: dict                  # point -> (input transition s, load F)
    sense: str


@dataclass
class ArcMeasurement:
    cell: str
    pin_in: str
    pin_out: str
    corner: str
    setup: Setup
    values: dict                  # (point, quantity) -> SI value
    notes: list[str]


def _ramp_time(thr: dict, edge: str, transition: float, derate: float) -> float:
    """Length of a rail-to-rail linear ramp whose part between the slew thresholds lasts
    transition * derate."""
    lo = thr[f"slew_lower_threshold_pct_{edge}"]
    hi = thr[f"slew_upper_threshold_pct_{edge}"]
    return transition * derate / (hi - lo)


def _arc_setup(lib: Liberty, cell, pin_in, pin_out, points) -> tuple[Setup, dict]:
    sense, tables = lib.timing_tables(cell, pin_in, pin_out)
    if sense not in ("negative_unate", "positive_unate"):
        raise CheckError(f"timing_sense {sense!r} of {pin_in} -> {pin_out} is not supported")
    ref = tables["cell_rise"]
    for name, t in tables.items():
        if t.index_1 != ref.index_1 or t.index_2 != ref.index_2:
            raise CheckError(f"Liberty {lib.path}: {name} has other indices than cell_rise")
    pts = {}
    for pt in points:
        i, j = pt
        ref.at(pt)
        pts[(i, j)] = (ref.index_1[i] * lib.time_unit, ref.index_2[j] * lib.cap_unit)
    return Setup(dict(lib.thresholds), lib.slew_derate, pts, sense), tables


def measure_transitions(netlist, liberty, cell, pin_in, pin_out, corner, workdir,
                        points, other_inputs: dict | None = None) -> ArcMeasurement:
    """Simulate each table point with an input rise and an input fall (linear ramps scaled from the
    Liberty's slew thresholds) and measure delays, output transitions and supply energy."""
    lib, sub, workdir, sub_file = _setup(netlist, liberty, cell, corner, workdir, "arc")
    points = [tuple(p) for p in points]
    if not points:
        raise CheckError("no table points given")
    setup, _ = _arc_setup(lib, cell, pin_in, pin_out, points)
    pins, pg = _pin_roles(sub, lib, cell)
    if pins.get(pin_in) != "input" or pins.get(pin_out) != "output":
        raise CheckError(f"{pin_in} must be an input and {pin_out} an output of {cell}")
    others = {p: v for p, v in (other_inputs or {}).items()}
    for p, d in pins.items():
        if d == "input" and p != pin_in and p not in others:
            raise CheckError(f"input {p} of {cell} needs a held value (other_inputs)")
    thr = setup.thresholds
    lines = _header(f"resim transitions {cell} {pin_in}->{pin_out} {corner}", corner, sub_file)
    meas, names, insts = [], [], []
    t_end = 0.0
    for (i, j), (tr, cl) in setup.points.items():
        for in_edge in ("rise", "fall"):
            out_edge = in_edge if setup.sense == "positive_unate" else ("fall" if in_edge == "rise" else "rise")
            k = f"{i}_{j}_{in_edge[0]}"
            ramp = _ramp_time(thr, in_edge, tr, setup.slew_derate)
            t_end = max(t_end, T_START + ramp + SETTLE_FIXED + SETTLE_PER_F * cl)
            insts.append((k, i, j, in_edge, out_edge, ramp, cl))
    for k, i, j, in_edge, out_edge, ramp, cl in insts:
        nodes = {}
        for p, lvl in pg.items():
            nodes[p] = f"{p.lower()}_{k}"
            lines.append(f"v{p.lower()}_{k} {nodes[p]} 0 {VDD if lvl == 'high' else 0.0:g}")
        for p, d in pins.items():
            nodes[p] = f"{p.lower()}_{k}"
        v0, v1 = (0.0, VDD) if in_edge == "rise" else (VDD, 0.0)
        lines.append(f"vin_{k} {nodes[pin_in]} 0 PWL(0 {v0:g} {T_START:.6e} {v0:g} "
                     f"{T_START + ramp:.6e} {v1:g})")
        for p, v in others.items():
            lines.append(f"vhold_{p.lower()}_{k} {nodes[p]} 0 {VDD if v else 0.0:g}")
        lines.append(_instance(sub, k, nodes))
        lines.append(f"cload_{k} {nodes[pin_out]} 0 {cl:.6e}")
        vin_th = thr[f"input_threshold_pct_{in_edge}"] * VDD
        vout_th = thr[f"output_threshold_pct_{out_edge}"] * VDD
        lo = thr[f"slew_lower_threshold_pct_{out_edge}"] * VDD
        hi = thr[f"slew_upper_threshold_pct_{out_edge}"] * VDD
        o, n_in = f"v({nodes[pin_out]})", f"v({nodes[pin_in]})"
        d_in = "RISE" if in_edge == "rise" else "FALL"
        d_out = "RISE" if out_edge == "rise" else "FALL"
        first, second = (lo, hi) if out_edge == "rise" else (hi, lo)
        meas += [f"meas tran dly_{k} TRIG {n_in} VAL={vin_th:.6g} {d_in}=1 TARG {o} VAL={vout_th:.6g} {d_out}=1",
                 f"meas tran slw_{k} TRIG {o} VAL={first:.6g} {d_out}=1 TARG {o} VAL={second:.6g} {d_out}=1",
                 f"meas tran vbeg_{k} FIND {o} AT={T_START * 0.5:.6e}",
                 f"meas tran vend_{k} FIND {o} AT={t_end:.6e}"]
        names += [f"dly_{k}", f"slw_{k}", f"vbeg_{k}", f"vend_{k}"]
        for p, lvl in pg.items():
            if lvl == "high":
                meas.append(f"meas tran q{p.lower()}_{k} INTEG i(v{p.lower()}_{k}) FROM=0 TO={t_end:.6e}")
                names.append(f"q{p.lower()}_{k}")
    tmax = min(TRAN_TMAX, min(r for *_, r, _ in insts) / 50)
    lines += [".control", "set numdgt=10", f"tran {tmax:.3e} {t_end * 1.01:.6e} 0 {tmax:.3e}"] + meas + \
             [".endc", ".end"]
    out = run_ngspice("\n".join(lines) + "\n", workdir, "transitions")
    got = _values(out, [n.lower() for n in names], f"ngspice transitions run in {workdir}")
    values, notes = {}, []
    for k, i, j, in_edge, out_edge, ramp, cl in insts:
        v_start = 0.0 if out_edge == "rise" else VDD
        v_final = VDD - v_start
        check_level(got[f"vbeg_{k}"], v_start, STATE_TOL,
                    f"{cell} output {pin_out} before the {in_edge} input edge at point {(i, j)}")
        check_level(got[f"vend_{k}"], v_final, SETTLE_TOL,
                    f"{cell} output {pin_out} at the end of the window (not settled?), point {(i, j)}, "
                    f"input {in_edge}")
        pt = (i, j)
        values[(pt, f"cell_{out_edge}")] = got[f"dly_{k}"]
        values[(pt, f"{out_edge}_transition")] = got[f"slw_{k}"] / setup.slew_derate
        e_supply = -sum(VDD * got[f"q{p.lower()}_{k}"] for p, lvl in pg.items() if lvl == "high")
        values[(pt, f"{out_edge}_power")] = e_supply - 0.5 * cl * VDD ** 2
        values[(pt, f"{out_edge}_supply_energy")] = e_supply
    notes.append(f"ngspice, combined sky130 models section {corner}, {VDD:g} V, {TEMP:g} C, "
                 f"linear input ramps, max step {tmax:.2e} s, deck {workdir / 'transitions.cir'}")
    return ArcMeasurement(cell, pin_in, pin_out, corner, setup, values, notes)


def _check_setup(meas_setup: Setup, lib: Liberty, cell, pin_in, pin_out):
    setup, _ = _arc_setup(lib, cell, pin_in, pin_out, list(meas_setup.points))
    if setup.thresholds != meas_setup.thresholds or setup.slew_derate != meas_setup.slew_derate:
        raise CheckError(f"Liberty {lib.path}: thresholds differ from those the simulation used")
    if setup.sense != meas_setup.sense:
        raise CheckError(f"Liberty {lib.path}: timing_sense differs from the one the simulation used")
    for pt, (tr, cl) in setup.points.items():
        mtr, mcl = meas_setup.points[pt]
        if not (math.isclose(tr, mtr, rel_tol=1e-9) and math.isclose(cl, mcl, rel_tol=1e-9)):
            raise CheckError(f"Liberty {lib.path}: indices at {pt} differ from those simulated")


def compare_arc(meas: ArcMeasurement, liberty) -> Result:
    lib = liberty if isinstance(liberty, Liberty) else Liberty(liberty)
    _check_liberty_conditions(lib)
    _check_setup(meas.setup, lib, meas.cell, meas.pin_in, meas.pin_out)
    _, tables = lib.timing_tables(meas.cell, meas.pin_in, meas.pin_out)
    items = []
    for pt in meas.setup.points:
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            m = meas.values[(pt, name)]
            items.append(Item(f"{name}{list(pt)}", m, tables[name].at(pt) * lib.time_unit,
                              timing_allowance(m), "s"))
    return Result("arc", meas.cell, meas.corner, items, list(meas.notes))


def compare_internal_power(meas: ArcMeasurement, liberty) -> Result:
    lib = liberty if isinstance(liberty, Liberty) else Liberty(liberty)
    _check_liberty_conditions(lib)
    _check_setup(meas.setup, lib, meas.cell, meas.pin_in, meas.pin_out)
    tables = lib.power_tables(meas.cell, meas.pin_in, meas.pin_out)
    items = []
    for pt, (tr, cl) in meas.setup.points.items():
        for name in ("rise_power", "fall_power"):
            t = tables[name]
            if not (math.isclose(t.index_1[pt[0]] * lib.time_unit, tr, rel_tol=1e-9) and
                    math.isclose(t.index_2[pt[1]] * lib.cap_unit, cl, rel_tol=1e-9)):
                raise CheckError(f"Liberty {lib.path}: {name} indices at {pt} differ from the timing "
                                 f"table's, which the simulation used")
            m = meas.values[(pt, name)]
            items.append(Item(f"{name}{list(pt)}", m, t.at(pt) * lib.energy_unit, energy_allowance(m), "J"))
    notes = list(meas.notes) + ["internal energy = energy from the high pg sources (power and n-well) "
                                "over the edge minus C_load*VDD^2/2"]
    return Result("internal_power", meas.cell, meas.corner, items, notes)


def resim_arc(netlist, liberty, cell, pin_in, pin_out, corner, workdir, point=(0, 0), points=None,
              other_inputs=None) -> Result:
    """Re-simulate cell_rise, cell_fall, rise_transition, fall_transition at table point(s)."""
    pts = [tuple(p) for p in points] if points else [tuple(point)]
    m = measure_transitions(netlist, liberty, cell, pin_in, pin_out, corner, workdir, pts, other_inputs)
    r = compare_arc(m, liberty)
    r.measurement = m
    return r


def resim_internal_power(netlist, liberty, cell, pin_in, pin_out, corner, workdir, point=(0, 0),
                         points=None, other_inputs=None) -> Result:
    """Re-simulate rise_power and fall_power (internal energy of one output edge) at table point(s)."""
    pts = [tuple(p) for p in points] if points else [tuple(point)]
    m = measure_transitions(netlist, liberty, cell, pin_in, pin_out, corner, workdir, pts, other_inputs)
    r = compare_internal_power(m, liberty)
    r.measurement = m
    return r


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


def measure_capacitance(netlist, liberty, cell, pin, corner, workdir, other_inputs=None,
                        r_drive: float = CAP_R, load: float = CAP_LOAD) -> CapMeasurement:
    """Two measurements in one run. RC: drive the pin with a voltage step through r_drive and time it
    to the Liberty's input threshold; a linear capacitor behind the same resistor gives the scale,
    C = C_ref * t_pin / t_ref (rise and fall). AC: the small-signal capacitance of the pin at DC biases
    stepped across the swing, averaged over the swing (the quasi-static charge per volt)."""
    lib, sub, workdir, sub_file = _setup(netlist, liberty, cell, corner, workdir, "cap")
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
    lines = _header(f"resim input capacitance {cell} {pin} {corner}", corner, sub_file)
    meas, names = [], []
    for edge in ("rise", "fall"):
        k = edge[0]
        v0, v1 = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
        vth = lib.thresholds[f"input_threshold_pct_{edge}"] * VDD     # a level, whichever the edge
        d = "RISE" if edge == "rise" else "FALL"
        step = (f"PWL(0 {v0:g} {t_edge - t_rise / 2:.6e} {v0:g} {t_edge + t_rise / 2:.6e} {v1:g})")
        nodes = {}
        for p, lvl in pg.items():
            nodes[p] = f"{p.lower()}_{k}"
            lines.append(f"v{p.lower()}_{k} {nodes[p]} 0 {VDD if lvl == 'high' else 0.0:g}")
        for p in pins:
            nodes[p] = f"{p.lower()}_{k}"
        lines += [f"vstep_{k} s_{k} 0 {step}", f"rdrv_{k} s_{k} {nodes[pin]} {r_drive:g}",
                  _instance(sub, k, nodes)]
        for p, dd in pins.items():
            if dd == "output":
                lines.append(f"cload_{p.lower()}_{k} {nodes[p]} 0 {load:.6e}")
        for p, v in others.items():
            lines.append(f"vhold_{p.lower()}_{k} {nodes[p]} 0 {VDD if v else 0.0:g}")
        lines += [f"vref_{k} sr_{k} 0 {step}", f"rref_{k} sr_{k} ref_{k} {r_drive:g}",
                  f"cref_{k} ref_{k} 0 {CAP_REF:.6e}"]
        meas += [f"meas tran tpin_{k} WHEN v({nodes[pin]})={vth:.6g} {d}=1",
                 f"meas tran tref_{k} WHEN v(ref_{k})={vth:.6g} {d}=1",
                 f"meas tran vend_{k} FIND v({nodes[pin]}) AT={t_end:.6e}"]
        names += [f"tpin_{k}", f"tref_{k}", f"vend_{k}"]
    # AC instance: the pin biased by a DC source stepped across the swing, a small signal on top
    nodes = {}
    for p, lvl in pg.items():
        nodes[p] = f"{p.lower()}_q"
        lines.append(f"v{p.lower()}_q {nodes[p]} 0 {VDD if lvl == 'high' else 0.0:g}")
    for p in pins:
        nodes[p] = f"{p.lower()}_q"
    lines += [f"vac_q {nodes[pin]} 0 DC 0 AC 1", _instance(sub, "q", nodes),
              "vacref_q refq 0 DC 0 AC 1", f"cref_q refq 0 {CAP_REF:.6e}"]
    for p, dd in pins.items():
        if dd == "output":
            lines.append(f"cload_{p.lower()}_q {nodes[p]} 0 {load:.6e}")
    for p, v in others.items():
        lines.append(f"vhold_{p.lower()}_q {nodes[p]} 0 {VDD if v else 0.0:g}")
    n = AC_STEPS
    w = 2 * math.pi * AC_FREQ
    ac = ["setplot const", f"let cq = vector({n + 1})", f"let crq = vector({n + 1})", "let k = 0",
          f"while k <= {n}",
          f"  alter vac_q dc = k * {VDD / n:.9g}",
          f"  ac lin 1 {AC_FREQ:g} {AC_FREQ:g}",
          f"  let cq[k] = -imag(vac_q#branch) / {w:.9g}",
          f"  let crq[k] = -imag(vacref_q#branch) / {w:.9g}",
          "  let k = k + 1", "end",
          "let qsum = 0", "let k = 0", f"while k < {n}",
          "  let qsum = qsum + 0.5 * (cq[k] + cq[k + 1])", "  let k = k + 1", "end",
          f"let cqs = qsum / {n}", "let cqmin = vecmin(cq)", "let crefq = mean(crq)",
          "print cqs", "print cqmin", "print crefq"]
    names += ["cqs", "cqmin", "crefq"]
    lines += [".control", "set numdgt=10", f"tran 0.1p {t_end * 1.01:.6e} 0 0.5p"] + meas + ac + \
             [".endc", ".end"]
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
        check_level(got[f"vend_{k}"], VDD if edge == "rise" else 0.0, SETTLE_TOL,
                    f"capacitance bench: pin {pin} at the end of the window ({edge})")
        values[edge] = CAP_REF * (got[f"tpin_{k}"] - t_edge) / t_ref
    values["quasi_static"] = got["cqs"]
    notes = [f"RC: step through {r_drive:g} Ohm, time to the input threshold scaled by a {CAP_REF:g} F "
             f"reference; AC: small-signal capacitance at {AC_FREQ:g} Hz averaged over {n + 1} DC biases "
             f"across the swing; outputs loaded with {load:g} F; deck {workdir / 'capacitance.cir'}"]
    return CapMeasurement(cell, pin, corner, dict(lib.thresholds), values, notes)


def compare_capacitance(meas: CapMeasurement, liberty) -> Result:
    lib = liberty if isinstance(liberty, Liberty) else Liberty(liberty)
    _check_liberty_conditions(lib)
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


def resim_capacitance(netlist, liberty, cell, pin, corner, workdir, other_inputs=None) -> Result:
    """Re-measure a pin's capacitance (rise, fall, and their mean for `capacitance`)."""
    m = measure_capacitance(netlist, liberty, cell, pin, corner, workdir, other_inputs)
    r = compare_capacitance(m, liberty)
    r.measurement = m
    return r


# --------------------------------------------------------------------------------------------
# Leakage: DC operating point per state, two independent sums
# --------------------------------------------------------------------------------------------

@dataclass
class LeakMeasurement:
    cell: str
    corner: str
    states: dict                  # when -> {'sources': W, 'devices': W, 'by_source': {...}}
    notes: list[str]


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


def measure_leakage(netlist, liberty, cell, corner, workdir) -> LeakMeasurement:
    lib, sub, workdir, sub_file = _setup(netlist, liberty, cell, corner, workdir, "leak")
    pins, pg = _pin_roles(sub, lib, cell)
    inputs = sorted(p for p, d in pins.items() if d == "input")
    outputs = sorted(p for p, d in pins.items() if d == "output")
    whens = [w for w, _ in lib.leakage(cell)]
    if len(set(whens)) != len(whens):
        raise CheckError(f"Liberty {lib.path}: a leakage 'when' is repeated")
    lines = _header(f"resim leakage {cell} {corner}", corner, sub_file)
    lines.append(".option gmin=1e-18 abstol=1e-15")
    prints, names = [], []
    plan = []
    for s, when in enumerate(whens):
        st = state_of(when, inputs)
        k = f"s{s}"
        nodes = {p: f"{p.lower()}_{k}" for p in list(pg) + list(pins)}
        sources = {}                                   # source name -> (node, volts)
        for p, lvl in pg.items():
            sources[f"v{p.lower()}_{k}"] = (nodes[p], VDD if lvl == "high" else 0.0)
        for p in inputs:
            sources[f"vin_{p.lower()}_{k}"] = (nodes[p], VDD if st[p] else 0.0)
        for src, (node, v) in sources.items():
            lines.append(f"{src} {node} 0 {v:g}")
        lines.append(_instance(sub, k, nodes))
        expect = {p: (VDD if eval_bool(lib.pin(cell, p).attr("function"), st) else 0.0) for p in outputs}
        ns = [f"v({nodes[p]})={VDD if st[p] else 0.0:g}" for p in inputs] + \
             [f"v({nodes[p]})={expect[p]:g}" for p in outputs]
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
        plan.append((when, st, k, sources, expect, devs))
    lines += [".control", "set numdgt=12", "op"] + prints + [f"print {n}" for n in names] + [".endc", ".end"]
    out = run_ngspice("\n".join(lines) + "\n", workdir, "leakage")
    got = _values(out, [n.lower() for n in names], f"ngspice leakage run in {workdir}")
    states = {}
    for when, st, k, sources, expect, devs in plan:
        for p, v in expect.items():
            check_level(got[f"vo_{p.lower()}_{k}"], v, STATE_TOL, f"leakage state {when!r}: output {p}")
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
        check_leak_ways(when, p_sources, p_devices)
        states[when] = {"sources": p_sources, "devices": p_devices, "by_source": by_source, "state": st}
    notes = [f"DC operating point, gmin=1e-18, abstol=1e-15, .nodeset on every port; ngspice, combined "
             f"models section {corner}, {VDD:g} V, {TEMP:g} C; deck {workdir / 'leakage.cir'}"]
    return LeakMeasurement(cell, corner, states, notes)


def compare_leakage(meas: LeakMeasurement, liberty) -> Result:
    lib = liberty if isinstance(liberty, Liberty) else Liberty(liberty)
    _check_liberty_conditions(lib)
    entries = lib.leakage(meas.cell)
    if sorted(w for w, _ in entries) != sorted(meas.states):
        raise CheckError(f"Liberty {lib.path}: leakage states {[w for w, _ in entries]} differ from the "
                         f"simulated ones {sorted(meas.states)}")
    items = []
    for when, val in entries:
        s = meas.states[when]
        for way in ("sources", "devices"):
            m = s[way]
            items.append(Item(f"leakage[{when}] by {way}", m, val, leak_allowance(m), "W"))
    return Result("leakage", meas.cell, meas.corner, items, list(meas.notes))


def resim_leakage(netlist, liberty, cell, corner, workdir) -> Result:
    """Re-measure each `when` state's leakage two ways and compare both with the Liberty."""
    m = measure_leakage(netlist, liberty, cell, corner, workdir)
    r = compare_leakage(m, liberty)
    r.measurement = m
    return r
