"""The routed block's points of the tables: each combinational arc re-simulated at the input transitions and output
loads of the block's specification, and compared with the figure OpenSTA itself gives for that arc there.

The points lie between the tables' grid points, so what OpenSTA times the block with there is its own interpolation
of the Liberty's tables; this check puts the simulation beside that figure, at the arc's tolerance. The points come
from the caller: `block_points(spec)` takes the specification as amstick.block.spec reads it (the caller passes it
in; this package imports nothing of amstick.block) and gives every pair of an input transition and an output load it
names, in SI units.

Reads the Liberty (this package's own reader), the cell's netlist (through the arc bench, amstick.verify.resim.
transitions) and the OpenSTA script template amstick/tools/tcl/resim_sta_point.tcl; writes the arc bench's decks
under the caller's work folder and, per judged Liberty and arc, a run folder holding a netlist of one instance of the
cell, the filled script and OpenSTA's log. OpenSTA runs through amstick.tools.opensta (amstick.tools.runner: exit
status, the end marker, error and warning lines); its report is read line by line, and a point it did not time as
asked, a missing or unreadable number, another cell, arc type, sense or edge is a CheckError, never a pass.
Methods and tolerances: "Independent re-simulation of Liberty figures", section "Between grid points".
"""
from __future__ import annotations

import math
import re
import tempfile
from pathlib import Path

from amstick.tools import opensta, runner
from amstick.util import CheckError
from amstick.verify.resim.bench import _check_liberty_conditions
from amstick.verify.resim.libreader import Liberty
from amstick.verify.resim.results import Item, Result, timing_allowance
from amstick.verify.resim.transitions import ArcMeasurement, _check_setup, measure_transitions

SPEC_TIME = 1e-9              # s per ns: the block specification's time unit
SPEC_CAP = 1e-12              # F per pF: its capacitance unit
STA_TEMPLATE = "resim_sta_point.tcl"
STA_TOP = "resim_one"         # the one-instance netlist's module ...
STA_INSTANCE = "u"            # ... and its instance
STA_DIGITS = 1e-6             # the report's last printed digit (-digits 6): the point OpenSTA timed is the one asked
# OpenSTA's own error patterns and, wider, any line that says "warning" or "error"
STA_ERRORS = tuple(opensta.ERRORS) + (r"(?i)\b(warning|error)\b",)

_HEAD = re.compile(r"^(\S+) ([v^]) -> (\S+) ([v^])\s*$")
_NUMBERS = {"delay": re.compile(r"^Delay = (\S*)\s*$"), "slew": re.compile(r"^Slew = (\S*)\s*$"),
            "transition": re.compile(r"input_net_transition = (\S*)\s*$"),
            "load": re.compile(r"total_output_net_capacitance = (\S*)\s*$")}
_EDGE = {"rise": "^", "fall": "v"}

# the check name of the block-point comparison in a Result (and so the prefix of its failure lines, resim_cell)
BLOCK_CHECK = "block_point"


def block_points(spec) -> list[tuple[float, float]]:
    """(input transition s, output load F) of every pair of an input transition and an output load the block
    specification gives (its section "Input and output", as amstick.block.spec.read_spec returns it: keys
    ("input transition", port) in ns and ("load", port) in pF), in increasing order. CheckError when it gives
    none of either."""
    cons = getattr(spec, "constraints", None)
    if not isinstance(cons, dict):
        raise CheckError("block points: not a block specification (no constraints)")
    trs = sorted({float(v) for k, v in cons.items() if len(k) == 2 and k[0] == "input transition"})
    loads = sorted({float(v) for k, v in cons.items() if len(k) == 2 and k[0] == "load"})
    if not trs or not loads:
        raise CheckError(f"block points: the specification gives {len(trs)} input transitions and {len(loads)} "
                         f"output loads; at least one of each is needed")
    return [(t * SPEC_TIME, c * SPEC_CAP) for t in trs for c in loads]


def _position(idx: list[float], x: float, what: str):
    """The table position (amstick.verify.resim.libreader.Table.position) of the value x on an index: an int on a
    grid value, else the fraction between its two neighbours. CheckError outside the grid (no extrapolation)."""
    if len(idx) < 2 or any(b <= a for a, b in zip(idx, idx[1:])):
        raise CheckError(f"{what} index {idx} is not increasing with two or more values")
    if not idx[0] < x < idx[-1]:
        raise CheckError(f"{what} {x:g} is not inside the table's grid {idx[0]:g} .. {idx[-1]:g}")
    if x in idx:
        return idx.index(x)
    k = max(i for i in range(len(idx) - 1) if idx[i] < x)
    return k + (x - idx[k]) / (idx[k + 1] - idx[k])


def block_positions(lib: Liberty, cell: str, pin_in: str, pin_out: str, block) -> list[tuple]:
    """The table positions of the points `block` ((transition s, load F) pairs) in the arc's tables."""
    _, tables = lib.timing_tables(cell, pin_in, pin_out)
    ref = tables["cell_rise"]
    return [(_position(ref.index_1, tr / lib.time_unit, "input transition"),
             _position(ref.index_2, cl / lib.cap_unit, "load")) for tr, cl in block]


def measure_block(netlist, liberty, cell, pin_in, pin_out, corner, workdir, block,
                  other_inputs: dict | None = None) -> ArcMeasurement:
    """The arc bench (measure_transitions) at the block's points (`block`: (transition s, load F) pairs)."""
    block = [tuple(p) for p in block]
    if not block:
        raise CheckError(f"{cell} {pin_in}->{pin_out}: no block point given")
    lib = liberty if isinstance(liberty, Liberty) else Liberty(liberty)
    return measure_transitions(netlist, lib, cell, pin_in, pin_out, corner, workdir,
                               block_positions(lib, cell, pin_in, pin_out, block), other_inputs)


def one_instance_netlist(lib: Liberty, cell: str) -> str:
    """Verilog of module STA_TOP: one instance STA_INSTANCE of `cell`, each signal pin on a port of its own name."""
    pins = lib.pins(cell)
    for p, d in pins.items():
        if d not in ("input", "output") or not re.fullmatch(r"[A-Za-z_]\w*", p):
            raise CheckError(f"pin {p} of {cell} (direction {d}) cannot be a port of the one-instance netlist")
    return "\n".join([f"module {STA_TOP} ({', '.join(pins)});"] + [f"  {d} {p};" for p, d in pins.items()] +
                     [f"  {cell} {STA_INSTANCE} ({', '.join(f'.{p}({p})' for p in pins)});", "endmodule", ""])


def _number(text: str, what: str) -> float:
    try:
        v = float(text)
    except ValueError:
        raise CheckError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(v):
        raise CheckError(f"{what}: not a finite number: {text!r}")
    return v


def parse_dcalc(lines: list[str], cell: str, pin_in: str, pin_out: str, sense: str, transition: float,
                load: float, where: str) -> dict:
    """{input edge: (delay, slew)} in the Liberty's time unit from OpenSTA's report_dcalc of one point, which must
    name `cell`, a combinational arc of `sense`, exactly the two edges that sense gives, each with one delay and one
    slew, timed at `transition` and `load` (within the printed digits). CheckError otherwise."""
    cells = [ln.split(":", 1)[1].strip() for ln in lines if ln.startswith("Cell:")]
    types = [ln.split(":", 1)[1].strip() for ln in lines if ln.startswith("Arc type:")]
    senses = [ln.split(":", 1)[1].strip() for ln in lines if ln.startswith("Arc sense:")]
    if not cells or set(cells) != {cell}:
        raise CheckError(f"{where}: report names cell(s) {cells}, not {cell}")
    if not types or set(types) != {"combinational"}:
        raise CheckError(f"{where}: arc type(s) {types}, not combinational")
    if not senses or set(senses) != {sense}:
        raise CheckError(f"{where}: arc sense(s) {senses}, the Liberty's is {sense}")
    arcs: dict = {}
    cur = None
    for ln in lines:
        m = _HEAD.match(ln)
        if m:
            cur = m.groups()
            if cur in arcs:
                raise CheckError(f"{where}: arc {' '.join(cur)} printed twice")
            arcs[cur] = {k: [] for k in _NUMBERS}
            continue
        for k, pat in _NUMBERS.items():
            n = pat.search(ln) if k in ("transition", "load") else pat.match(ln)
            if n:
                if cur is None:
                    raise CheckError(f"{where}: {ln.strip()!r} before any arc")
                arcs[cur][k].append(_number(n.group(1), f"{where}: {ln.strip()!r}"))
    out_of = {"rise": "rise" if sense == "positive_unate" else "fall"}
    out_of["fall"] = "fall" if sense == "positive_unate" else "rise"
    want = {(pin_in, _EDGE[e], pin_out, _EDGE[out_of[e]]): e for e in ("rise", "fall")}
    if set(arcs) != set(want):
        raise CheckError(f"{where}: arcs {sorted(' '.join(a) for a in arcs)}, expected "
                         f"{sorted(' '.join(a) for a in want)}")
    out = {}
    for head, e in want.items():
        got = arcs[head]
        name = " ".join(head)
        for k in ("delay", "slew"):
            if len(got[k]) != 1:
                raise CheckError(f"{where}: arc {name}: {len(got[k])} {k} figures, expected one")
        for k, asked in (("transition", transition), ("load", load)):
            if not got[k] or any(abs(v - asked) > STA_DIGITS for v in got[k]):
                raise CheckError(f"{where}: arc {name}: OpenSTA timed {k} {got[k]}, asked {asked:.6f}")
        out[e] = (got["delay"][0], got["slew"][0])
    return out


def _sections(text: str) -> dict[str, list[str]]:
    """{tag: lines} of each 'AMSTICK_POINT tag' section (up to the next AMSTICK_ line)."""
    out: dict = {}
    cur = None
    for ln in text.splitlines():
        if ln.startswith("AMSTICK_"):
            parts = ln.split()
            cur = parts[1] if parts[0] == "AMSTICK_POINT" and len(parts) == 2 else None
            if cur is not None:
                if cur in out:
                    raise CheckError(f"OpenSTA output: point {cur} printed twice")
                out[cur] = []
            continue
        if cur is not None:
            out[cur].append(ln)
    return out


def sta_figures(lib: Liberty, cell: str, pin_in: str, pin_out: str, sense: str, points: list[tuple[float, float]],
                workdir) -> tuple[list[dict], Path]:
    """OpenSTA's delay and slew of the arc at each (transition, load) of `points` (the Liberty's units), for both
    input edges: ([{input edge: (delay, slew)} per point], the log). One OpenSTA run in a new folder under
    workdir."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    run = Path(tempfile.mkdtemp(prefix=f"sta_{cell}_{pin_in}_{pin_out}_", dir=workdir))
    netlist = run / f"{STA_TOP}.v"
    netlist.write_text(one_instance_netlist(lib, cell))
    tags = [f"p{k}" for k in range(len(points))]
    script = runner.write_script(
        STA_TEMPLATE, run / "resim_sta_point.tcl", LIB=Path(lib.path).resolve(), NETLIST=netlist, TOP=STA_TOP,
        INSTANCE=STA_INSTANCE, PIN_IN=pin_in, PIN_OUT=pin_out, PORT_IN=pin_in, PORT_OUT=pin_out,
        POINTS=" ".join(f"{t} {tr:.9g} {cl:.9g}" for t, (tr, cl) in zip(tags, points)))
    log = run / "sta.log"
    r = opensta.run(script, run, log, errors=STA_ERRORS)
    sections = _sections(r.output)
    out = []
    for t, (tr, cl) in zip(tags, points):
        where = f"OpenSTA report_dcalc {cell} {pin_in}->{pin_out} at ({tr:g}, {cl:g}) (log {log})"
        if t not in sections:
            raise CheckError(f"{where}: no section for point {t}")
        out.append(parse_dcalc(sections[t], cell, pin_in, pin_out, sense, tr, cl, where))
    return out, log


def compare_block(meas: ArcMeasurement, liberty, workdir) -> Result:
    """The arc's delays and transitions simulated at the block's points against OpenSTA's figures for the same arc,
    transition and load from this Liberty, at the arc's tolerance (timing_allowance)."""
    lib = liberty if isinstance(liberty, Liberty) else Liberty(liberty)
    _check_liberty_conditions(lib, meas.vdd, meas.temp)
    _check_setup(meas.setup, lib, meas.cell, meas.pin_in, meas.pin_out)
    pts = list(meas.setup.points)
    phys = [meas.setup.points[p] for p in pts]
    figs, log = sta_figures(lib, meas.cell, meas.pin_in, meas.pin_out, meas.setup.sense,
                            [(tr / lib.time_unit, cl / lib.cap_unit) for tr, cl in phys], workdir)
    items = []
    for pt, (tr, cl), fig in zip(pts, phys, figs):
        for in_edge in ("rise", "fall"):
            out_edge = in_edge if meas.setup.sense == "positive_unate" else ("fall" if in_edge == "rise" else "rise")
            delay, slew = fig[in_edge]
            for name, v in ((f"cell_{out_edge}", delay), (f"{out_edge}_transition", slew)):
                m = meas.values[(pt, name)]
                items.append(Item(f"{meas.pin_in}->{meas.pin_out} {name} at {tr * 1e9:g} ns, {cl * 1e12:g} pF "
                                  f"(OpenSTA)", m, v * lib.time_unit, timing_allowance(m), "s"))
    notes = list(meas.notes) + [f"OpenSTA report_dcalc of one {meas.cell} instance, {log}"]
    return Result(BLOCK_CHECK, meas.cell, meas.corner, items, notes)


def resim_block(netlist, liberty, cell, pin_in, pin_out, corner, workdir, block, other_inputs=None) -> Result:
    """measure_block then compare_block (OpenSTA's run folders under <workdir>/block_sta)."""
    m = measure_block(netlist, liberty, cell, pin_in, pin_out, corner, workdir, block, other_inputs)
    r = compare_block(m, liberty, Path(workdir) / "block_sta")
    r.measurement = m
    return r
