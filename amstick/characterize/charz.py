"""Characterization of combinational cells with ngspice: timing, power, pin capacitance, leakage.

`characterize(cell, netlist, corner, workdir)` reads a SPICE netlist holding `.subckt <cell>` (ports in
the kit's order, X-cards of the allowed devices with W/L in um, optional C cards as Magic's C-only
extraction writes them), writes ngspice decks into `workdir` and returns a `CellData` with every figure
the Liberty writer needs. The document "Characterization" describes each measurement.

Units of every figure kept in CellData are the Liberty units written by amstick.liberty:
time ns, capacitance pF, energy pJ (pF x V^2), leakage power nW, voltage V.
"""
from __future__ import annotations

import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from amstick.layout import template
from amstick import cells, corners, kit
from amstick.util import ROOT, BUILD, CheckError, require_file, require_tool, run

# ---------------------------------------------------------------------------------------------
# Setup: models, corners, table indices, thresholds
# ---------------------------------------------------------------------------------------------

MODEL_LIB = kit.MODEL_LIB
MODEL_LIB_TITLE = kit.MODEL_LIB_TITLE
Corner = corners.Corner
CORNERS = corners.CORNERS
SLEWS = corners.SLEWS
LOADS = corners.LOADS

# Measurement thresholds, in percent of the supply; written into the Liberty header
DELAY_PCT = 50.0
SLEW_LO_PCT = 20.0
SLEW_HI_PCT = 80.0

# Transient bench timing (ns)
T_FIRST_EDGE = 0.5          # first input edge starts here
T_SETTLE = 4.0              # time held after each input edge (output must have settled by then)
T_STEP = 0.001              # ngspice tran step (1 ps); also its maximum internal step
SETTLE_TOL = 0.01           # output within 1 % of the supply at the end of each window

# Pin capacitance bench (delay matching against an ideal capacitor through the same resistor)
CAP_R = 50e3                # ohm
CAP_REF = 2e-15             # F, reference capacitor
CAP_LOAD_INDEX = 1          # output load while measuring pin capacitance: LOADS[1]
CAP_REF_TOL = 0.01          # reference RC delay must equal R*C*ln2 within 1 %

# Leakage: simulator settings from the latch leakage study, and the agreement demanded between
# the source-side sum and the device-side sum
LEAK_GMIN = 1e-18
LEAK_ABSTOL = 1e-15
LEAK_AGREE_REL = 0.01

NGSPICE_WORKERS = 2         # at most two ngspice processes at once (shared machine)

SUPPLIES = corners.SUPPLIES
GROUNDS = corners.GROUNDS
supply_voltage = corners.supply_voltage


# ---------------------------------------------------------------------------------------------
# Boolean functions in Liberty syntax: ! (also postfix '), & or *, | or +, ^, parentheses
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


@dataclass(frozen=True)
class CellSpec:
    name: str
    ports: tuple[str, ...]             # subckt port order
    inputs: tuple[str, ...]
    functions: tuple[tuple[str, str], ...]   # (output pin, Liberty function)
    arcs: tuple[Arc, ...]
    sites: int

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
                    arcs=tuple(Arc(a.related, a.pin, a.sense) for a in cell.arcs), sites=cell.sites)


def physical_cells() -> list[PhysicalCell]:
    """The physical-only cells (tap, fill) of the library, from their definition files."""
    return [PhysicalCell(c.name, c.sites, c.pg_pins) for c in cells.physical()]


# The committed Liberty files are made from the C-only extraction of each cell's generated layout
# (amstick.pipeline passes those netlists); there is no default netlist.


def get_spec(cell: str) -> CellSpec:
    c = cells.get(cell)
    if not c.logic:
        raise CheckError(f"no characterization spec for cell {cell!r}: it is {c.kind}")
    spec = _spec_from(c)
    for arc in spec.arcs:
        if arc.sense not in ("negative_unate", "positive_unate"):
            raise CheckError(f"{cell}: arc {arc.related}->{arc.pin}: unknown sense {arc.sense!r}")
    return spec


# ---------------------------------------------------------------------------------------------
# Netlist reading (strict: any line not understood is an error)
# ---------------------------------------------------------------------------------------------

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?([a-zA-Z]*)$")

DEVICE_PARAMS = {"w", "l", "ad", "as", "pd", "ps", "nf", "m", "mult", "sa", "sb", "sd", "nrd", "nrs"}
W_RANGE = (0.1, 100.0)       # um: a W or L outside these is not a size in um (e.g. written "0.65u")
L_RANGE = (0.15, 100.0)


def spice_number(tok: str) -> float:
    m = _NUM.match(tok.strip().lower())
    if not m:
        raise CheckError(f"not a SPICE number: {tok!r}")
    v = float(m.group(1))
    if m.group(2):
        v *= _SUFFIX[m.group(2)]
    return v


@dataclass
class Device:
    name: str
    nodes: tuple[str, str, str, str]   # d g s b
    model: str
    params: dict[str, float]


@dataclass
class Netlist:
    path: Path
    cell: str
    ports: tuple[str, ...]
    devices: list[Device]
    caps: list[tuple[str, str, str, float]]   # name, n1, n2, farads

    def subckt_text(self, name: str | None = None, probe: bool = False) -> str:
        """The subckt as ngspice reads it; with probe=True every device terminal gets a 0 V source."""
        lines = [f".subckt {name or self.cell} {' '.join(self.ports)}"]
        for d in self.devices:
            nodes = list(d.nodes)
            if probe:
                for k, term in zip(range(4), "dgsb"):
                    pn = probe_node(d, term)
                    lines.append(f"{probe_source(d, term)} {nodes[k]} {pn} 0")
                    nodes[k] = pn
            ps = " ".join(f"{k}={_fmt_param(v)}" for k, v in d.params.items())
            lines.append(f"{d.name} {' '.join(nodes)} {d.model} {ps}")
        for cname, n1, n2, c in self.caps:
            lines.append(f"{cname} {n1} {n2} {c:.6e}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"


def _fmt_param(v: float) -> str:
    return repr(v) if v != int(v) else str(int(v))


def _san(name: str) -> str:
    return re.sub(r"[^a-z0-9]", "_", name.lower())


def probe_node(d: Device, term: str) -> str:
    return f"pr_{_san(d.name)}_{term}"


def probe_source(d: Device, term: str) -> str:
    return f"Vpr_{_san(d.name)}_{term}"


def read_netlist(path: Path, cell: str, ports: tuple[str, ...] | None = None) -> Netlist:
    """Read and check a netlist file. Raises CheckError on anything not understood."""
    path = require_file(Path(path), "netlist").resolve()
    try:
        text = path.read_text()
    except UnicodeDecodeError as e:
        raise CheckError(f"{path}: not a text netlist ({e})")
    # join continuation lines, keep line numbers of the first physical line
    logical: list[tuple[int, str]] = []
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not logical:
                raise CheckError(f"{path}:{no}: continuation line with nothing before it")
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + line[1:])
        else:
            logical.append((no, line))
    allowed_models = set(template.ALLOWED_DEVICES.values())
    found = None
    inside = False
    devices: list[Device] = []
    caps = []
    names = set()
    for no, line in logical:
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        low = s.lower()
        toks = s.split()
        if low.startswith(".subckt"):
            if inside:
                raise CheckError(f"{path}:{no}: nested .subckt")
            if len(toks) < 2:
                raise CheckError(f"{path}:{no}: .subckt without a name")
            if toks[1] != cell:
                raise CheckError(f"{path}:{no}: unexpected subckt {toks[1]!r} (expected only {cell})")
            if found is not None:
                raise CheckError(f"{path}:{no}: subckt {cell} defined twice")
            if any("=" in t for t in toks[2:]):
                raise CheckError(f"{path}:{no}: subckt parameters are not expected")
            found = tuple(toks[2:])
            inside = True
            continue
        if low.startswith(".ends"):
            if not inside:
                raise CheckError(f"{path}:{no}: .ends outside a subckt")
            inside = False
            continue
        if low == ".end":
            continue
        if not inside:
            raise CheckError(f"{path}:{no}: line outside the subckt not understood: {s!r}")
        kind = low[0]
        name = toks[0]
        if name.lower() in names:
            raise CheckError(f"{path}:{no}: element name {name} used twice")
        names.add(name.lower())
        if kind == "x":
            if len(toks) < 6:
                raise CheckError(f"{path}:{no}: device card too short: {s!r}")
            nodes, model, rest = toks[1:5], toks[5], toks[6:]
            if any("=" in n for n in nodes):
                raise CheckError(f"{path}:{no}: device needs 4 terminals: {s!r}")
            if model not in allowed_models:
                raise CheckError(f"{path}:{no}: device model {model!r} not allowed "
                                 f"(allowed: {sorted(allowed_models)})")
            params = {}
            for r in rest:
                if "=" not in r:
                    raise CheckError(f"{path}:{no}: unexpected token {r!r} in device card")
                k, v = r.split("=", 1)
                k = k.lower()
                if k not in DEVICE_PARAMS:
                    raise CheckError(f"{path}:{no}: unknown device parameter {k!r}")
                params[k] = spice_number(v)
            for k, (lo, hi) in (("w", W_RANGE), ("l", L_RANGE)):
                if k not in params:
                    raise CheckError(f"{path}:{no}: device {name} has no {k}")
                if not lo <= params[k] <= hi:
                    raise CheckError(f"{path}:{no}: device {name} {k}={params[k]} is not a size in um "
                                     f"({lo}..{hi}); the models set scale=1e-6")
            devices.append(Device(name, tuple(nodes), model, params))
        elif kind == "c":
            if len(toks) != 4:
                raise CheckError(f"{path}:{no}: capacitor card not understood: {s!r}")
            c = spice_number(toks[3])
            if not 0 <= c < 1e-12:
                raise CheckError(f"{path}:{no}: capacitor value {toks[3]} out of range for a cell")
            caps.append((name, toks[1], toks[2], c))
        else:
            raise CheckError(f"{path}:{no}: element not understood (only X devices and C allowed): {s!r}")
    if inside:
        raise CheckError(f"{path}: subckt {cell} not closed with .ends")
    if found is None:
        raise CheckError(f"{path}: no subckt {cell}")
    if ports is not None and found != tuple(ports):
        raise CheckError(f"{path}: subckt {cell} ports {' '.join(found)} differ from the expected "
                         f"order {' '.join(ports)}")
    if not devices:
        raise CheckError(f"{path}: subckt {cell} has no devices")
    dev_nodes = {n for d in devices for n in d.nodes}
    for cname, n1, n2, _ in caps:
        for n in (n1, n2):
            if n not in dev_nodes and n not in found and n != "0":
                raise CheckError(f"{path}: capacitor {cname} node {n} touches no device and no port")
    for p in found:
        if p not in dev_nodes:
            raise CheckError(f"{path}: port {p} connects to no device")
    return Netlist(path, cell, found, devices, caps)


# ---------------------------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------------------------

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


@dataclass
class ArcData:
    arc: Arc
    tables: dict[str, list[list[float]]]      # TIMING_TABLES + POWER_TABLES, [slew][load]


@dataclass
class LeakState:
    vector: dict[str, int]
    when: str
    source_nw: float                 # sum over supply, body and input sources of V x I (delivered)
    device_nw: float                 # sum over devices and terminals of V x I (into the device)
    source_currents: dict[str, float] = field(default_factory=dict)   # A, into the source's + node


@dataclass
class CellData:
    spec: CellSpec
    corner: Corner
    netlist: Path
    model_lib: Path
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    arcs: list[ArcData]
    pin_caps: dict[str, tuple[float, float]]      # pin -> (rise, fall) pF
    leakage: list[LeakState]
    runtime_s: float = 0.0
    workdir: Path | None = None

    @property
    def name(self) -> str:
        return self.spec.name

    @property
    def area(self) -> float:
        return self.spec.area

    @property
    def cell_leakage_power(self) -> float:
        return cell_leakage_power(self.leakage)

    @property
    def max_leakage_state(self) -> LeakState:
        return max_leakage_state(self.leakage)


def cell_leakage_power(states: list[LeakState]) -> float:
    """cell_leakage_power is the MEAN over the input states (each state equally likely), nW."""
    if not states:
        raise CheckError("no leakage states")
    return sum(s.source_nw for s in states) / len(states)


def max_leakage_state(states: list[LeakState]) -> LeakState:
    """The state with the GREATEST leakage (source-side figure)."""
    if not states:
        raise CheckError("no leakage states")
    best = states[0]
    for s in states[1:]:
        if s.source_nw > best.source_nw:
            best = s
    return best


def leakage_agrees(source_nw: float, device_nw: float, rel: float = LEAK_AGREE_REL) -> bool:
    """Both positive and within `rel` of the larger one."""
    if not (source_nw > 0 and device_nw > 0):
        return False
    return abs(source_nw - device_nw) <= rel * max(source_nw, device_nw)


def check_monotone(cd: CellData) -> list[str]:
    """Physics checks on the tables: delay and transition grow with output load (strictly);
    output transition grows with input transition at the smallest load; pin capacitances positive.
    Returns a list of problems (empty when all hold)."""
    probs = []
    for ad in cd.arcs:
        tag = f"{cd.name} {ad.arc.related}->{ad.arc.pin}"
        for t in TIMING_TABLES:
            tab = ad.tables[t]
            for i, row in enumerate(tab):
                for j in range(1, len(row)):
                    if not row[j] > row[j - 1]:
                        probs.append(f"{tag} {t}: not increasing with load at slew index {i} "
                                     f"({row[j - 1]} -> {row[j]})")
        for t in ("rise_transition", "fall_transition"):
            tab = ad.tables[t]
            col = [tab[i][0] for i in range(len(tab))]
            for i in range(1, len(col)):
                if not col[i] > col[i - 1]:
                    probs.append(f"{tag} {t}: not increasing with input transition at load index 0 "
                                 f"({col[i - 1]} -> {col[i]})")
            for row in tab:
                for v in row:
                    if not v > 0:
                        probs.append(f"{tag} {t}: non-positive transition {v}")
    for pin, (r, f) in cd.pin_caps.items():
        if not (r > 0 and f > 0):
            probs.append(f"{cd.name} pin {pin}: non-positive capacitance ({r}, {f})")
    return probs


# ---------------------------------------------------------------------------------------------
# ngspice decks
# ---------------------------------------------------------------------------------------------

SPICEINIT = """* written by amstick.charz: the kit's recommended ngspice settings, one thread
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


def _header(title: str, corner: Corner, subckt_file: Path) -> list[str]:
    return [f"* {title}",
            f".lib \"{MODEL_LIB}\" {corner.section}",
            f".include \"{subckt_file}\"",
            f".temp {corner.temp:g}"]


def _node(pin: str) -> str:
    return pin.lower() if pin in SUPPLIES else f"n_{pin.lower()}"


def _supply_sources(corner: Corner, prefix: str = "") -> list[str]:
    return [f"V{prefix}{p} {prefix.lower()}{p.lower()} 0 {supply_voltage(p, corner):g}" for p in SUPPLIES]


def _instance(spec: CellSpec, name: str, subckt: str, nodemap: dict[str, str]) -> str:
    return f"{name} {' '.join(nodemap[p] for p in spec.ports)} {subckt}"


@dataclass
class _Point:
    key: str
    arc_index: int
    i: int
    j: int
    slew: float
    load: float
    ramp: float
    t1: float          # first edge start
    t2: float          # second edge start
    tstop: float


def _timing_points(spec: CellSpec) -> list[_Point]:
    pts = []
    span = (SLEW_HI_PCT - SLEW_LO_PCT) / 100.0
    for a, _arc in enumerate(spec.arcs):
        for i, s in enumerate(SLEWS):
            for j, c in enumerate(LOADS):
                ramp = s / span
                t1 = T_FIRST_EDGE
                t2 = t1 + ramp + T_SETTLE
                tstop = t2 + ramp + T_SETTLE
                pts.append(_Point(f"a{a}s{i}l{j}", a, i, j, s, c, ramp, t1, t2, tstop))
    return pts


def _timing_deck(spec: CellSpec, corner: Corner, subckt_file: Path) -> str:
    v = corner.vdd
    lines = _header(f"{spec.name} timing and internal energy bench, corner {corner.name}, "
                    f"written by amstick.charz", corner, subckt_file)
    lines += _supply_sources(corner)
    nodemap = {p: _node(p) for p in spec.ports}
    for p in spec.inputs:
        lines.append(f"V{p.lower()} {_node(p)} 0 DC 0")
    lines.append(_instance(spec, "X1", spec.name, nodemap))
    for o in spec.outputs:
        lines.append(f"CL{o.lower()} {_node(o)} 0 {LOADS[0]:g}p")
    lines.append(".control")
    lines.append("set numdgt=12")
    lo, mid, hi = (v * SLEW_LO_PCT / 100, v * DELAY_PCT / 100, v * SLEW_HI_PCT / 100)
    for pt in _timing_points(spec):
        arc = spec.arcs[pt.arc_index]
        side = dict(arc.side)
        out = _node(arc.pin)
        inn = _node(arc.related)
        per = 2 * pt.tstop
        for p in spec.inputs:
            if p == arc.related:
                lines.append(f"alter @v{p.lower()}[pulse] = [ 0 {v:g} {pt.t1:g}n {pt.ramp:.9g}n "
                             f"{pt.ramp:.9g}n {pt.t2 - pt.t1 - pt.ramp:.9g}n {per:g}n ]")
            else:
                if p not in side:
                    raise CheckError(f"{spec.name}: arc {arc.related}->{arc.pin} gives no value for {p}")
                sv = v if side[p] else 0.0
                lines.append(f"alter @v{p.lower()}[pulse] = [ {sv:g} {sv:g} 0 1n 1n 1n {per:g}n ]")
        for o in spec.outputs:
            lines.append(f"alter cl{o.lower()} {pt.load:g}p")
        lines.append(f"tran {T_STEP:g}n {pt.tstop:.9g}n 0 {T_STEP:g}n")
        k = pt.key
        # first edge: input rises; second edge: input falls
        out1 = "fall" if arc.sense == "negative_unate" else "rise"
        out2 = "rise" if out1 == "fall" else "fall"
        for edge, (idir, odir) in ((1, ("rise", out1)), (2, ("fall", out2))):
            lines.append(f"meas tran {k}_d{edge} trig v({inn}) val={mid:.9g} {idir}=1 "
                         f"targ v({out}) val={mid:.9g} {odir}=1")
            a, b = (lo, hi) if odir == "rise" else (hi, lo)
            lines.append(f"meas tran {k}_t{edge} trig v({out}) val={a:.9g} {odir}=1 "
                         f"targ v({out}) val={b:.9g} {odir}=1")
        windows = ((1, 0.0, pt.t2), (2, pt.t2, pt.tstop))
        for edge, t0, t1 in windows:
            for s in ("VPWR", "VPB"):
                lines.append(f"meas tran {k}_q{edge}{s.lower()} integ i(v{s.lower()}) "
                             f"from={t0:.9g}n to={t1:.9g}n")
        lines.append(f"meas tran {k}_y0 find v({out}) at={pt.t1 * 0.9:.9g}n")
        lines.append(f"meas tran {k}_y1 find v({out}) at={pt.t2:.9g}n")
        lines.append(f"meas tran {k}_y2 find v({out}) at={pt.tstop:.9g}n")
        names = [f"{k}_d1", f"{k}_t1", f"{k}_d2", f"{k}_t2", f"{k}_q1vpwr", f"{k}_q1vpb",
                 f"{k}_q2vpwr", f"{k}_q2vpb", f"{k}_y0", f"{k}_y1", f"{k}_y2"]
        lines.append("print " + " ".join(names))
        lines.append("destroy all")
    lines += ["echo AMSTICK_END", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _cap_deck(spec: CellSpec, corner: Corner, subckt_file: Path) -> str:
    v = corner.vdd
    lines = _header(f"{spec.name} input pin capacitance bench (delay matching), corner {corner.name}, "
                    f"written by amstick.charz", corner, subckt_file)
    lines += _supply_sources(corner)
    t_on, t_off, t_end = 1.0, 6.0, 11.0
    edge = 0.001
    pwl = f"PWL(0 0 {t_on}n 0 {t_on + edge:g}n {v:g} {t_off}n {v:g} {t_off + edge:g}n 0)"
    lines.append(f"VSREF sref 0 {pwl}")
    lines.append(f"RSREF sref pref {CAP_R:g}")
    lines.append(f"CREF pref 0 {CAP_REF:g}")
    meas = [f"meas tran ref_r trig v(sref) val={v / 2:.9g} rise=1 targ v(pref) val={v / 2:.9g} rise=1",
            f"meas tran ref_f trig v(sref) val={v / 2:.9g} fall=1 targ v(pref) val={v / 2:.9g} fall=1"]
    names = ["ref_r", "ref_f"]
    for p in spec.inputs:
        tag = p.lower()
        arc = next((a for a in spec.arcs if a.related == p), None)
        if arc is None:
            raise CheckError(f"{spec.name}: input {p} has no timing arc")
        side = dict(arc.side)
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
                lines.append(f"Vside_{tag}_{q.lower()} {nodemap[q]} 0 {v if side[q] else 0:g}")
            else:
                nodemap[q] = f"o_{tag}_{q.lower()}"
                lines.append(f"CL_{tag}_{q.lower()} {nodemap[q]} 0 {LOADS[CAP_LOAD_INDEX]:g}p")
        lines.append(f"VS{tag} s{tag} 0 {pwl}")
        lines.append(f"RS{tag} s{tag} p{tag} {CAP_R:g}")
        lines.append(_instance(spec, f"X{tag}", spec.name, nodemap))
        meas.append(f"meas tran c{tag}_r trig v(s{tag}) val={v / 2:.9g} rise=1 targ v(p{tag}) "
                    f"val={v / 2:.9g} rise=1")
        meas.append(f"meas tran c{tag}_f trig v(s{tag}) val={v / 2:.9g} fall=1 targ v(p{tag}) "
                    f"val={v / 2:.9g} fall=1")
        names += [f"c{tag}_r", f"c{tag}_f"]
    lines.append(".control")
    lines.append("set numdgt=12")
    lines.append(f"tran 0.5p {t_end}n 0 0.5p")
    lines += meas
    lines.append("print " + " ".join(names))
    lines += ["echo AMSTICK_END", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _leak_deck(spec: CellSpec, corner: Corner, subckt_file: Path, nl: Netlist,
               vec: tuple[int, ...]) -> tuple[str, list[str]]:
    v = corner.vdd
    values = dict(zip(spec.inputs, vec))
    lines = _header(f"{spec.name} leakage bench, inputs {when_string(spec.inputs, vec)}, corner "
                    f"{corner.name}, written by amstick.charz", corner, subckt_file)
    lines.append(f".option gmin={LEAK_GMIN:g} abstol={LEAK_ABSTOL:g}")
    lines += _supply_sources(corner)
    for p in spec.inputs:
        lines.append(f"V{p.lower()} {_node(p)} 0 DC {v if values[p] else 0:g}")
    nodemap = {p: _node(p) for p in spec.ports}
    lines.append(_instance(spec, "X1", f"{spec.name}_probed", nodemap))
    for o in spec.outputs:
        lines.append(f".nodeset v({_node(o)})={v if eval_function(spec.function(o), values) else 0:g}")
    lines.append(".control")
    lines.append("set numdgt=12")
    lines.append("op")
    names = []
    for src in list(SUPPLIES) + list(spec.inputs):
        node = _node(src)
        lines.append(f"let ls_{src.lower()}_v = v({node})")
        lines.append(f"let ls_{src.lower()}_i = i(v{src.lower()})")
        names += [f"ls_{src.lower()}_v", f"ls_{src.lower()}_i"]
    for k, d in enumerate(nl.devices):
        for term in "dgsb":
            pn = probe_node(d, term)
            lines.append(f"let ld_{k}{term}_v = v(x1.{pn})")
            lines.append(f"let ld_{k}{term}_i = i(v.x1.{probe_source(d, term).lower()})")
            names += [f"ld_{k}{term}_v", f"ld_{k}{term}_i"]
    for o in spec.outputs:
        lines.append(f"let lo_{o.lower()} = v({_node(o)})")
        names.append(f"lo_{o.lower()}")
    for n in names:
        lines.append(f"print {n}")
    lines += ["echo AMSTICK_END", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


_PRINT = re.compile(r"^(\S+) = (\S+)$")
_ERRLINE = re.compile(r"^\s*(error|fatal)\b", re.I)


def run_ngspice(deck: Path, cwd: Path) -> dict[str, float]:
    """Run one deck in batch mode; return every `name = value` that `print` wrote.
    A non-zero exit, an error line or a missing end marker raises CheckError."""
    # one run folder per ngspice process (two run at once): the deck's own folder, with the .spiceinit
    deck = Path(deck).resolve()
    own = Path(cwd) / f"run_{deck.stem}"
    own.mkdir(parents=True, exist_ok=True)
    init = Path(cwd) / ".spiceinit"
    if init.is_file():
        (own / ".spiceinit").write_text(init.read_text())
    p = run(["ngspice", "-b", str(deck)], cwd=own, log=deck.with_suffix(".log"), stdin="")
    out = p.stdout
    errs = [ln for ln in out.splitlines() if _ERRLINE.match(ln) or "failed" in ln.lower()]
    if p.returncode != 0:
        raise CheckError(f"ngspice exit {p.returncode} on {deck} (log {deck.with_suffix('.log')})")
    if errs:
        raise CheckError(f"ngspice reported errors on {deck}: {errs[:5]}")
    if "AMSTICK_END" not in out:
        raise CheckError(f"ngspice did not finish {deck} (no end marker)")
    vals = {}
    for ln in out.splitlines():
        m = _PRINT.match(ln.strip())
        if m:
            try:
                vals[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                continue
    return vals


def _need(vals: dict[str, float], name: str, deck: Path) -> float:
    if name not in vals:
        raise CheckError(f"{deck}: result {name} missing (measurement failed?)")
    x = vals[name]
    if not math.isfinite(x):
        raise CheckError(f"{deck}: result {name} is not finite")
    return x


# ---------------------------------------------------------------------------------------------
# Characterization
# ---------------------------------------------------------------------------------------------

def _parse_timing(spec: CellSpec, corner: Corner, vals: dict, deck: Path) -> list[ArcData]:
    v = corner.vdd
    arcs = []
    n_s, n_l = len(SLEWS), len(LOADS)
    for a, arc in enumerate(spec.arcs):
        tabs = {t: [[0.0] * n_l for _ in range(n_s)] for t in TIMING_TABLES + POWER_TABLES}
        arcs.append(ArcData(arc, tabs))
    for pt in _timing_points(spec):
        arc = spec.arcs[pt.arc_index]
        k = pt.key
        g = {n: _need(vals, f"{k}_{n}", deck) for n in
             ("d1", "t1", "d2", "t2", "q1vpwr", "q1vpb", "q2vpwr", "q2vpb", "y0", "y1", "y2")}
        neg = arc.sense == "negative_unate"
        # expected output levels: before edge 1, after edge 1, after edge 2
        exp = (v, 0.0, v) if neg else (0.0, v, 0.0)
        for name, e in zip(("y0", "y1", "y2"), exp):
            if abs(g[name] - e) > SETTLE_TOL * v:
                raise CheckError(f"{deck}: point {k}: output at {name} is {g[name]:.4g} V, expected "
                                 f"{e:g} V (not settled or wrong function)")
        # energies drawn from the supplies (ngspice source current is positive into the + node)
        e1 = -(v * g["q1vpwr"] + v * g["q1vpb"])
        e2 = -(v * g["q2vpwr"] + v * g["q2vpb"])
        # the tool adds 0.5 x C_load x V^2 per output edge as switching energy: take it off both edges
        half_cv2 = 0.5 * pt.load * 1e-12 * v * v
        tabs = arcs[pt.arc_index].tables
        if neg:
            tabs["cell_fall"][pt.i][pt.j] = g["d1"] * 1e9
            tabs["fall_transition"][pt.i][pt.j] = g["t1"] * 1e9
            tabs["cell_rise"][pt.i][pt.j] = g["d2"] * 1e9
            tabs["rise_transition"][pt.i][pt.j] = g["t2"] * 1e9
            tabs["fall_power"][pt.i][pt.j] = (e1 - half_cv2) * 1e12
            tabs["rise_power"][pt.i][pt.j] = (e2 - half_cv2) * 1e12
        else:
            tabs["cell_rise"][pt.i][pt.j] = g["d1"] * 1e9
            tabs["rise_transition"][pt.i][pt.j] = g["t1"] * 1e9
            tabs["cell_fall"][pt.i][pt.j] = g["d2"] * 1e9
            tabs["fall_transition"][pt.i][pt.j] = g["t2"] * 1e9
            tabs["rise_power"][pt.i][pt.j] = (e1 - half_cv2) * 1e12
            tabs["fall_power"][pt.i][pt.j] = (e2 - half_cv2) * 1e12
    return arcs


def _parse_caps(spec: CellSpec, vals: dict, deck: Path) -> dict[str, tuple[float, float]]:
    ideal = CAP_R * CAP_REF * math.log(2)
    ref_r, ref_f = _need(vals, "ref_r", deck), _need(vals, "ref_f", deck)
    for name, t in (("rise", ref_r), ("fall", ref_f)):
        if abs(t - ideal) > CAP_REF_TOL * ideal:
            raise CheckError(f"{deck}: reference RC {name} delay {t:.4g} s differs from R*C*ln2 "
                             f"{ideal:.4g} s by more than {CAP_REF_TOL:.0%}")
    caps = {}
    for p in spec.inputs:
        tr = _need(vals, f"c{p.lower()}_r", deck)
        tf = _need(vals, f"c{p.lower()}_f", deck)
        caps[p] = (CAP_REF * tr / ref_r * 1e12, CAP_REF * tf / ref_f * 1e12)
    return caps


def _parse_leak(spec: CellSpec, corner: Corner, nl: Netlist, vec, vals: dict, deck: Path) -> LeakState:
    v = corner.vdd
    values = dict(zip(spec.inputs, vec))
    for o in spec.outputs:
        e = v if eval_function(spec.function(o), values) else 0.0
        got = _need(vals, f"lo_{o.lower()}", deck)
        if abs(got - e) > SETTLE_TOL * v:
            raise CheckError(f"{deck}: output {o} at {got:.4g} V, expected {e:g} V")
    p_src = 0.0
    currents = {}
    for src in list(SUPPLIES) + list(spec.inputs):
        vv = _need(vals, f"ls_{src.lower()}_v", deck)
        ii = _need(vals, f"ls_{src.lower()}_i", deck)
        currents[src] = ii
        p_src += -vv * ii
    p_dev = 0.0
    for k, _d in enumerate(nl.devices):
        for term in "dgsb":
            p_dev += _need(vals, f"ld_{k}{term}_v", deck) * _need(vals, f"ld_{k}{term}_i", deck)
    st = LeakState(values, when_string(spec.inputs, vec), p_src * 1e9, p_dev * 1e9, currents)
    if not leakage_agrees(st.source_nw, st.device_nw):
        raise CheckError(f"{deck}: leakage {st.when}: source sum {st.source_nw:.6g} nW and device sum "
                         f"{st.device_nw:.6g} nW disagree by more than {LEAK_AGREE_REL:.0%} "
                         f"(or one is not positive)")
    return st


def _prepare(cell: str, netlist: Path, corner: str, workdir: Path, spec: CellSpec | None = None):
    require_tool("ngspice")
    require_file(MODEL_LIB, "ngspice model library")
    spec = spec or get_spec(cell)
    if corner not in CORNERS:
        raise CheckError(f"unknown corner {corner!r} (known: {sorted(CORNERS)})")
    cor = CORNERS[corner]
    nl = read_netlist(Path(netlist), cell, spec.ports)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    sub = workdir / f"{cell}.spice"
    sub.write_text(f"* {cell} as read from {nl.path}\n" + nl.subckt_text() +
                   "* the same with a 0 V source on every device terminal (leakage benches)\n" +
                   nl.subckt_text(f"{cell}_probed", probe=True))
    return spec, cor, nl, workdir, sub


def measure_pin_caps(cell: str, netlist: Path, corner: str, workdir: Path) -> dict[str, tuple[float, float]]:
    """Input pin capacitances only: {pin: (rise, fall)} in pF."""
    spec, cor, _nl, workdir, sub = _prepare(cell, netlist, corner, workdir)
    deck = workdir / f"{cell}_pincap.cir"
    deck.write_text(_cap_deck(spec, cor, sub))
    return _parse_caps(spec, run_ngspice(deck, workdir), deck)


def characterize(cell: str, netlist: Path, corner: str, workdir: Path, spec: CellSpec | None = None) -> CellData:
    """Characterize `cell` from `netlist` at `corner` ("tt" or "ss"); decks and logs go to `workdir`. `spec`
    describes a cell outside labs/ (a kit cell characterized in the same bench for a datasheet)."""
    t0 = time.monotonic()
    spec, cor, nl, workdir, sub = _prepare(cell, netlist, corner, workdir, spec)
    decks: dict[str, Path] = {}
    decks["timing"] = workdir / f"{cell}_timing.cir"
    decks["timing"].write_text(_timing_deck(spec, cor, sub))
    decks["cap"] = workdir / f"{cell}_pincap.cir"
    decks["cap"].write_text(_cap_deck(spec, cor, sub))
    vectors = list(product((0, 1), repeat=len(spec.inputs)))
    for vec in vectors:
        tag = "".join(map(str, vec))
        d = workdir / f"{cell}_leak_{tag}.cir"
        d.write_text(_leak_deck(spec, cor, sub, nl, vec)[0])
        decks[f"leak_{tag}"] = d
    with ThreadPoolExecutor(max_workers=NGSPICE_WORKERS) as ex:
        futs = {k: ex.submit(run_ngspice, d, workdir) for k, d in decks.items()}
        results = {k: f.result() for k, f in futs.items()}
    arcs = _parse_timing(spec, cor, results["timing"], decks["timing"])
    caps = _parse_caps(spec, results["cap"], decks["cap"])
    leak = [_parse_leak(spec, cor, nl, vec, results[f"leak_{''.join(map(str, vec))}"],
                        decks[f"leak_{''.join(map(str, vec))}"]) for vec in vectors]
    cd = CellData(spec, cor, nl.path, MODEL_LIB, SLEWS, LOADS, arcs, caps, leak,
                  time.monotonic() - t0, workdir)
    probs = check_monotone(cd)
    if probs:
        raise CheckError(f"{cell} {corner}: tables fail physics checks: " + "; ".join(probs))
    return cd


def characterize_library(corner: str, netlists: dict[str, Path] | None = None,
                         workdir: Path | None = None) -> list[CellData]:
    """Characterize every logic cell (amstick.cells) at one corner; one run folder per corner."""
    if netlists is None:
        raise CheckError("characterize_library needs the cells' netlists (the C-only extraction of each layout)")
    netlists = dict(netlists)
    workdir = Path(workdir) if workdir else BUILD / "charz" / corner
    out = []
    for cell in (c.name for c in cells.logic()):
        if cell not in netlists:
            raise CheckError(f"no netlist given for {cell}")
        out.append(characterize(cell, netlists[cell], corner, workdir))
    return out
