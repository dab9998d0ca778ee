"""The list of cells: every folder labs/<cell>/ with a definition file labs/<cell>/<cell>.json.

Reads labs/*/<cell>.json (nothing else); writes nothing. This module is the only list of cells: the main job,
characterization, the Liberty writer, the datasheet, the block flow, the unmet list and the test fixtures all
take their cells from it. A definition file holds, in the spirit of the kit's per-cell definition.json:

- name: the folder's name;
- kind: combinational | sequential | tri-state | physical-only;
- role (physical-only cells): tap | fill;
- sites: width in 0.48 um sites of the 3.33 um row;
- ports, in the subcircuit's order: name, kind (signal | power | ground | well), direction (input | output |
  inout), for an output its Liberty function (a sequential cell's output names its latch's state, IQ or IQN,
  and nothing else), and for the output of a tri-state cell, or of a sequential cell whose output stage is a
  tri-state driver, its Liberty `three_state` condition (the input state in which the output lets go of its
  net);
- latch (sequential cells, and only they): {"enable": the pin that makes the latch transparent while 1,
  "data_in": the pin it stores}, both signal inputs and not the same pin, as Liberty's latch group names them;
- arcs: related pin, pin, timing sense and timing type (combinational when not given; a tri-state or
  sequential cell's output enable pin has a three_state_enable and a three_state_disable arc; a sequential
  cell's enable pin has a rising_edge or falling_edge arc, and only its enable pin) of each timing arc;
- nearest_hd: the sky130_fd_sc_hd cell the datasheet compares with (null for physical-only cells);
- nearest_hs (optional): the sky130_fd_sc_hs cell of the same function, whose width in sites of the same
  3.33 um row the main job reports beside the cell's;
- same_job_hs (optional): sky130_fd_sc_hs cells that together do the cell's job (am_latz_1: dlxtp_1 and
  ebufn_1), whose summed width the main job reports beside the cell's;
- description: one line.

Anything else in the file, a missing key, or a value out of its set is a CheckError naming the file.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

from amstick.util import LABS, CheckError

KINDS = ("combinational", "sequential", "tri-state", "physical-only")
ROLES = ("tap", "fill")
PORT_KINDS = ("signal", "power", "ground", "well")
DIRECTIONS = ("input", "output", "inout")
SENSES = ("negative_unate", "positive_unate", "non_unate")
ARC_TYPES = ("combinational", "three_state_enable", "three_state_disable", "rising_edge", "falling_edge")
EDGE_TYPES = ("rising_edge", "falling_edge")
STATE_FUNCTIONS = ("IQ", "IQN")       # a latch's output functions: its stored value and its complement
KEYS = {"name", "kind", "role", "sites", "ports", "arcs", "latch", "nearest_hd", "nearest_hs", "same_job_hs",
        "description"}
LATCH_KEYS = {"enable", "data_in"}
PORT_KEYS = {"name", "kind", "direction", "function", "three_state"}
ARC_KEYS = {"related", "pin", "sense", "type"}
MAX_SITES = 64
MAX_PORTS = 32


@dataclass(frozen=True)
class Port:
    name: str
    kind: str
    direction: str
    function: str | None = None
    three_state: str | None = None     # Liberty three_state condition of a tri-state output


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    sense: str
    type: str = "combinational"        # one of ARC_TYPES


@dataclass(frozen=True)
class Latch:
    enable: str                        # transparent while this pin is 1 (Liberty's latch enable)
    data_in: str                       # the pin stored


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    role: str | None
    sites: int
    ports: tuple[Port, ...]
    arcs: tuple[Arc, ...]
    nearest_hd: str | None
    description: str
    folder: Path
    nearest_hs: str | None = None
    latch: Latch | None = None         # a sequential cell's latch
    same_job_hs: tuple[str, ...] = ()  # hs cells that together do the cell's job (their widths reported)

    @property
    def sequential(self) -> bool:
        return self.kind == "sequential"

    @property
    def logic(self) -> bool:
        """A cell with devices (anything but a tap or a fill)."""
        return self.kind != "physical-only"

    @property
    def port_names(self) -> tuple[str, ...]:
        return tuple(p.name for p in self.ports)

    @property
    def inputs(self) -> tuple[str, ...]:
        return tuple(p.name for p in self.ports if p.kind == "signal" and p.direction == "input")

    @property
    def outputs(self) -> tuple[str, ...]:
        return tuple(p.name for p in self.ports if p.kind == "signal" and p.direction == "output")

    @property
    def functions(self) -> tuple[tuple[str, str], ...]:
        return tuple((p.name, p.function) for p in self.ports if p.function is not None)

    @property
    def three_states(self) -> tuple[tuple[str, str], ...]:
        """(output, Liberty three_state condition) of each tri-state output."""
        return tuple((p.name, p.three_state) for p in self.ports if p.three_state is not None)

    @property
    def pg_pins(self) -> tuple[str, ...]:
        return tuple(p.name for p in self.ports if p.kind != "signal")

    def view(self, ext: str) -> Path:
        """labs/<cell>/<cell><ext>: every view is named after the cell."""
        return self.folder / f"{self.name}{ext}"


def _fail(path: Path, msg: str):
    raise CheckError(f"{path}: {msg}")


def _only(d: dict, keys: set, path: Path, what: str):
    if not isinstance(d, dict):
        _fail(path, f"{what} must be an object")
    extra = sorted(set(d) - keys)
    if extra:
        _fail(path, f"{what}: unknown key(s) {', '.join(extra)} (known: {', '.join(sorted(keys))})")


def _one_of(value, allowed, path: Path, what: str):
    if value not in allowed:
        _fail(path, f"{what} is {value!r}, expected one of {', '.join(allowed)}")


def load(path: Path) -> Cell:
    """Read and check one definition file."""
    path = Path(path)
    try:
        d = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        _fail(path, f"not a readable JSON definition: {e}")
    _only(d, KEYS, path, "definition")
    for k in ("name", "kind", "sites", "ports", "arcs", "nearest_hd", "description"):
        if k not in d:
            _fail(path, f"missing key {k!r}")
    name = d["name"]
    if name != path.parent.name or path.name != f"{name}.json":
        _fail(path, f"names cell {name!r}; a definition is labs/<cell>/<cell>.json")
    _one_of(d["kind"], KINDS, path, "kind")
    role = d.get("role")
    if d["kind"] == "physical-only":
        _one_of(role, ROLES, path, "role of a physical-only cell")
    elif role is not None:
        _fail(path, "role is for physical-only cells")
    if not isinstance(d["sites"], int) or isinstance(d["sites"], bool) or not 1 <= d["sites"] <= MAX_SITES:
        _fail(path, f"sites must be a whole number from 1 to {MAX_SITES}")
    if not isinstance(d["ports"], list) or not 1 <= len(d["ports"]) <= MAX_PORTS:
        _fail(path, f"ports must be a list of 1 to {MAX_PORTS} ports")
    ports = []
    for i, p in enumerate(d["ports"]):
        _only(p, PORT_KEYS, path, f"port {i}")
        for k in ("name", "kind", "direction"):
            if k not in p:
                _fail(path, f"port {i}: missing key {k!r}")
        _one_of(p["kind"], PORT_KINDS, path, f"port {p['name']} kind")
        _one_of(p["direction"], DIRECTIONS, path, f"port {p['name']} direction")
        fn = p.get("function")
        if fn is not None and not (p["kind"] == "signal" and p["direction"] == "output"):
            _fail(path, f"port {p['name']}: only a signal output has a function")
        ts = p.get("three_state")
        if ts is not None and (fn is None or d["kind"] not in ("tri-state", "sequential") or not isinstance(ts, str)
                               or not ts.strip()):
            _fail(path, f"port {p['name']}: only a signal output of a tri-state cell (or of a sequential cell), "
                        f"with its function, has a three_state condition")
        ports.append(Port(p["name"], p["kind"], p["direction"], fn, ts))
    names = [p.name for p in ports]
    if len(set(names)) != len(names):
        _fail(path, f"a port is named twice: {names}")
    latch = _latch(d, ports, path)
    arcs = []
    for i, a in enumerate(d["arcs"]):
        _only(a, ARC_KEYS, path, f"arc {i}")
        if not {"related", "pin", "sense"} <= set(a):
            _fail(path, f"arc {i}: needs related, pin and sense")
        for k in ("related", "pin"):
            if a[k] not in names:
                _fail(path, f"arc {i}: {k} {a[k]!r} is not a port")
        _one_of(a["sense"], SENSES, path, f"arc {i} sense")
        typ = a.get("type", "combinational")
        _one_of(typ, ARC_TYPES, path, f"arc {i} type")
        if typ in EDGE_TYPES:
            if latch is None or a["related"] != latch.enable:
                _fail(path, f"arc {i}: a {typ} arc starts at the enable pin of a sequential cell's latch")
        elif typ != "combinational" and not any(p.name == a["pin"] and p.three_state for p in ports):
            _fail(path, f"arc {i}: a {typ} arc ends on an output with a three_state condition")
        arcs.append(Arc(a["related"], a["pin"], a["sense"], typ))
    keys = [(a.related, a.pin, a.type) for a in arcs]
    if len(set(keys)) != len(keys):
        _fail(path, "an arc (related, pin, type) is given twice")
    hs = d.get("nearest_hs")
    if hs is not None and (not isinstance(hs, str) or not hs.startswith("sky130_fd_sc_hs__")):
        _fail(path, "nearest_hs must name a sky130_fd_sc_hs cell")
    job = d.get("same_job_hs", [])
    if not isinstance(job, list) or len(job) > MAX_PORTS or \
            any(not isinstance(k, str) or not k.startswith("sky130_fd_sc_hs__") for k in job):
        _fail(path, "same_job_hs must be a list of sky130_fd_sc_hs cells")
    cell = Cell(name, d["kind"], role, d["sites"], tuple(ports), tuple(arcs), d["nearest_hd"],
                str(d["description"]), path.parent, hs, latch, tuple(job))
    if cell.logic:
        if not cell.outputs or any(f is None for o, f in ((p.name, p.function) for p in ports
                                                          if p.kind == "signal" and p.direction == "output")):
            _fail(path, "a logic cell needs signal outputs, each with its function")
        if not cell.arcs:
            _fail(path, "a logic cell needs its timing arcs")
        if cell.kind == "tri-state" and not cell.three_states:
            _fail(path, "a tri-state cell needs an output with a three_state condition")
        for o, fn in cell.functions:
            names_state = any(t in STATE_FUNCTIONS for t in _words(fn))
            if cell.sequential and fn not in STATE_FUNCTIONS:
                _fail(path, f"port {o}: a sequential cell's output function is one of {', '.join(STATE_FUNCTIONS)} "
                            f"(its latch's state), not {fn!r}")
            if not cell.sequential and names_state:
                _fail(path, f"port {o}: function {fn!r} names a latch's state; only a sequential cell's does")
        if cell.sequential and not any(a.type in EDGE_TYPES for a in cell.arcs):
            _fail(path, "a sequential cell needs a rising_edge or falling_edge arc from its latch's enable pin")
        if not isinstance(cell.nearest_hd, str) or not cell.nearest_hd.startswith("sky130_fd_sc_hd__"):
            _fail(path, "nearest_hd must name a sky130_fd_sc_hd cell")
    elif cell.arcs or cell.nearest_hd is not None or any(p.kind == "signal" for p in ports):
        _fail(path, "a physical-only cell has no signal ports, no arcs and no nearest_hd")
    return cell


def _words(expr: str) -> list[str]:
    return re.findall(r"[A-Za-z_][A-Za-z0-9_]*", expr)


def _latch(d: dict, ports: list[Port], path: Path) -> Latch | None:
    """The latch key: required on a sequential cell, refused on any other; enable and data_in are two different
    signal inputs of the cell."""
    lt = d.get("latch")
    if d["kind"] != "sequential":
        if lt is not None:
            _fail(path, "latch is for sequential cells")
        return None
    if lt is None:
        _fail(path, "a sequential cell needs its latch (enable and data_in); no other storage is supported")
    _only(lt, LATCH_KEYS, path, "latch")
    for k in sorted(LATCH_KEYS):
        if k not in lt:
            _fail(path, f"latch: missing key {k!r}")
        if not any(p.name == lt[k] and p.kind == "signal" and p.direction == "input" for p in ports):
            _fail(path, f"latch {k} {lt[k]!r} is not a signal input of the cell")
    if lt["enable"] == lt["data_in"]:
        _fail(path, "latch enable and data_in are the same pin")
    return Latch(lt["enable"], lt["data_in"])


def all_cells(labs: Path | None = None) -> list[Cell]:
    """Every cell with a definition file, logic cells first, each group by name. A folder of labs/ without its
    definition file is an error, not a cell left out."""
    labs = Path(labs or LABS)
    out = []
    for d in sorted(p for p in labs.iterdir() if p.is_dir() and not p.name.startswith((".", "_"))):
        f = d / f"{d.name}.json"
        if not f.is_file():
            raise CheckError(f"{d}: a lab folder without its definition file {f.name}")
        out.append(load(f))
    if not out:
        raise CheckError(f"{labs}: no cell folders")
    return sorted(out, key=lambda c: (not c.logic, c.name))


def names(labs: Path | None = None) -> list[str]:
    return [c.name for c in all_cells(labs)]


def get(name: str, labs: Path | None = None) -> Cell:
    """The cell of that name; a name that is not a folder of labs/ is a CheckError, and nothing is looked up on
    disk by that name before it is found in the list (so no path can be built from it)."""
    for c in all_cells(labs):
        if c.name == name:
            return c
    raise CheckError(f"no cell named {name!r} (cells: {', '.join(names(labs))})")


def logic(labs: Path | None = None) -> list[Cell]:
    return [c for c in all_cells(labs) if c.logic]


def physical(labs: Path | None = None) -> list[Cell]:
    return [c for c in all_cells(labs) if not c.logic]


def by_role(role: str, labs: Path | None = None) -> Cell:
    found = [c for c in all_cells(labs) if c.role == role]
    if len(found) != 1:
        raise CheckError(f"expected one {role} cell, found {[c.name for c in found]}")
    return found[0]


def tap(labs: Path | None = None) -> Cell:
    return by_role("tap", labs)


def fill(labs: Path | None = None) -> Cell:
    return by_role("fill", labs)


def check_against_cdl(cell: Cell, cdl: Path) -> list[str]:
    """The definition against the cell's CDL (exported from its Hdl21 module): the same ports in the same order,
    each with the definition's direction in the CDL's *.PININFO. Problems as text; an unreadable CDL raises."""
    from amstick.formats import netlist
    subs = netlist.parse_spice(cdl)
    if cell.name not in subs:
        raise CheckError(f"{cdl}: no .SUBCKT {cell.name}")
    probs = []
    ports = tuple(subs[cell.name].ports)
    if ports != cell.port_names:
        probs.append(f"ports of {cell.folder / (cell.name + '.json')} {list(cell.port_names)} differ from the "
                     f"CDL's .SUBCKT {list(ports)} ({cdl})")
    dirs = netlist.pininfo(cdl, cell.name)
    for p in cell.ports:
        if p.name in dirs and dirs[p.name] != p.direction:
            probs.append(f"port {p.name} is {p.direction} in the definition, {dirs[p.name]} in the CDL's "
                         f"*.PININFO ({cdl})")
    return probs
