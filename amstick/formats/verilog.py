"""Behavioural Verilog with specify path delays taken from the Liberty, and its check with iverilog.

  write_verilog(cell, lib, path, slew=None, load=None)   one module per cell (labs/<cell>/<cell>.v)
  check_verilog(v_path, lib, cell, workdir) -> problems    compile, every input vector, path delays
  read_specify(v_path) -> {(related, pin): delays}, point, Liberty name

The path delays are the Liberty cell_rise / cell_fall values at ONE table point, by default the
middle point of the tables (input transition SLEWS[1], output load LOADS[1] of amstick.corners); the file
states the point in a `// specify point:` line that check_verilog reads back.

A combinational path carries two delays, (rise, fall): cell_rise and cell_fall of its combinational arc. The
output of a tri-state cell (an output with a Liberty `three_state` condition in the cell's definition,
amstick.cells) is a `bufif1` whose data is the output's function and whose control is the negated three_state
condition, so the output is 'z' while the condition holds. A path from the pin of its three_state_enable and
three_state_disable arcs carries the six delays of IEEE 1364 (01, 10, 0z, z1, 1z, z0): z1 and z0 are the
enable arc's cell_rise and cell_fall, 0z and 1z the disable arc's cell_rise and cell_fall (the Liberty
convention: a disable arc's "rise" is the 0 -> Z transition, its "fall" 1 -> Z), and 01 and 10, which a change
of that pin alone never produces, repeat z1 and z0. A disable table may be a 3 x 3 table or a scalar.

A sequential cell (a latch in its definition, amstick.cells) gets a behavioural latch instead (sequential_text):
IQ follows the data pin while the enable is 1 and holds while it is 0, each output its function of IQ (IQ or IQN)
through a bufif1 where it has a three_state condition. It has no specify block: its delays and timing checks
come with its Liberty, not built yet (NO_SPECIFY; the main job lists it as a miss). check_sequential_verilog
compiles it and runs the latch sequence of amstick.verify.funcsim in Icarus against the definition.

check_verilog compares every number of the specify block with the Liberty's and simulates: every input vector
(the output must be the function, or 'z' where the three_state condition holds) and, for every arc, the delay
and the kind of each output transition it drives (01 / 10 for a combinational arc; z1 and z0 for an enable
arc; 0z and 1z for a disable arc), with the other inputs set so that the arc is the one that switches.

Reads the Liberty (amstick.formats.liberty's reader; none for a sequential cell) and the cell's specification or
definition; writes labs/<cell>/<cell>.v
(or the path given) and, when checking, a testbench, the compiled images and the logs in the work folder.
iverilog and vvp run through amstick.tools.runner (`compile_verilog`, `simulate`, also used by
amstick.verify.funcsim): iverilog must exit 0 and print nothing; vvp must exit 0, print no ERROR, WARNING or
FATAL line, and print the end marker AMSTICK_DONE that every testbench of ours displays last.
"""
from __future__ import annotations

import re
from itertools import product
from pathlib import Path

from amstick import corners
from amstick.characterize.spec import (CellSpec, eval_function, function_to_verilog, get_spec, parse_function,
                                       tree_to_verilog)
from amstick.formats import liberty
from amstick.tools import runner
from amstick.util import LABS, CheckError, require_file

TIMESCALE = "`timescale 1ns / 1fs"
POINT_RE = re.compile(r"^// specify point: input transition (\S+) ns, output load (\S+) pF, "
                      r"Liberty (\S+)$", re.M)
_NUM = r"[-+0-9.eE]+"
PATH_RE = re.compile(rf"\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*({_NUM}(?:\s*,\s*{_NUM})*)\s*\)\s*;")
DELAY_TOL = 0.5e-6       # ns: the Verilog carries 1 fs resolution

# names of the delays of a path, in the order Verilog lists them
EDGES2 = ("rise", "fall")
EDGES6 = ("01", "10", "0z", "z1", "1z", "z0")
# where each of the six delays comes from: (arc type, Liberty table)
SIX_FROM = {"01": ("three_state_enable", "cell_rise"), "10": ("three_state_enable", "cell_fall"),
            "0z": ("three_state_disable", "cell_rise"), "z1": ("three_state_enable", "cell_rise"),
            "1z": ("three_state_disable", "cell_fall"), "z0": ("three_state_enable", "cell_fall")}
THREE_STATE_TYPES = ("three_state_enable", "three_state_disable")

# iverilog prints nothing on a clean compile: any line it prints is a failure (a warning included)
IVERILOG_ERRORS = (r"\S",)
# vvp exits 0 after $error / $fatal; their lines start ERROR:, WARNING:, FATAL:
VVP_ERRORS = (r"(?i)^\s*(error|warning|fatal)\b",)


def compile_verilog(cmd: list[str], workdir: Path, log: Path, what: str) -> runner.ToolRun:
    """iverilog `cmd` in `workdir`: CheckError (amstick.tools.runner) on a non-zero exit or any line printed."""
    if Path(cmd[0]).name != "iverilog":
        raise CheckError(f"compile_verilog runs iverilog, not {cmd[0]}")
    return runner.run(cmd, cwd=workdir, log=log, marker=False, errors=IVERILOG_ERRORS, what=what)


def simulate(image: Path, workdir: Path, log: Path, what: str) -> runner.ToolRun:
    """vvp on a compiled testbench whose last line is AMSTICK_DONE: CheckError (amstick.tools.runner) on a
    non-zero exit, an ERROR/WARNING/FATAL line or a missing end marker."""
    return runner.run(["vvp", "-n", str(image)], cwd=workdir, log=log, marker=True, errors=VVP_ERRORS,
                      what=what)


def _index_of(vals: list[float], x: float, what: str) -> int:
    for k, v in enumerate(vals):
        if abs(v - x) <= 1e-9 * max(1.0, abs(x)):
            return k
    raise CheckError(f"{what} {x:g} is not a table index point (index: {vals})")


def arc_timing(c: liberty.Group, pin: str, related: str, typ: str) -> liberty.Group:
    """The one timing group of `pin` related to `related` with timing_type `typ` (combinational when the
    group names none)."""
    hits = [t for t in c.one("pin", pin).sub("timing")
            if t.attrs.get("related_pin") == related and t.attrs.get("timing_type", "combinational") == typ]
    if len(hits) != 1:
        raise CheckError(f"cell {c.name} pin {pin}: expected one {typ} timing group related to {related}, "
                         f"found {len(hits)}")
    return hits[0]


def point_value(tab: liberty.Group, slew: float, load: float) -> float:
    """The value of a delay table at (slew, load), which must be a point of its indices; a scalar table (no
    index, one value) gives its value."""
    has1 = any(n == "index_1" for n, _ in tab.complex)
    has2 = any(n == "index_2" for n, _ in tab.complex)
    if not has1 and not has2:
        rows = [liberty.floats(r) for r in tab.cplx("values")]
        if len(rows) != 1 or len(rows[0]) != 1:
            raise CheckError(f"{tab.type} line {tab.line}: a table without indices must hold one value")
        return rows[0][0]
    if not (has1 and has2):
        raise CheckError(f"{tab.type} line {tab.line}: a one-index delay table is not read here")
    i1, i2, rows = liberty.table_values(tab)
    return rows[_index_of(i1, slew, "input transition")][_index_of(i2, load, "output load")]


def arc_delays(lib, cell: str, slew: float, load: float) -> dict[tuple[str, str, str], tuple[float, float]]:
    """{(related, pin, arc type): (cell_rise, cell_fall)} of every arc of the cell's definition, at one table
    point of the Liberty (no interpolation)."""
    g = lib if isinstance(lib, liberty.Group) else liberty.parse_liberty(lib)
    c = liberty.find_cell(g, cell)
    out = {}
    for arc in get_spec(cell).arcs:
        t = arc_timing(c, arc.pin, arc.related, arc.type)
        out[(arc.related, arc.pin, arc.type)] = tuple(point_value(t.one(tab), slew, load)
                                                      for tab in ("cell_rise", "cell_fall"))
    return out


def liberty_delays(lib, cell: str, slew: float, load: float) -> dict[tuple[str, str], tuple[float, ...]]:
    """{(related, pin): delays} of the specify block at one table point of the Liberty: (cell_rise, cell_fall)
    of a combinational arc, or the six delays (EDGES6, see the module text) of a pin's three-state arcs."""
    arcs = arc_delays(lib, cell, slew, load)
    keys = []
    for (rel, pin, _typ) in arcs:
        if (rel, pin) not in keys:
            keys.append((rel, pin))
    out = {}
    for rel, pin in keys:
        types = {t for (r, p, t) in arcs if (r, p) == (rel, pin)}
        if types == {"combinational"}:
            out[(rel, pin)] = arcs[(rel, pin, "combinational")]
        elif types == set(THREE_STATE_TYPES):
            out[(rel, pin)] = tuple(arcs[(rel, pin, typ)][0 if tab == "cell_rise" else 1]
                                    for typ, tab in (SIX_FROM[e] for e in EDGES6))
        else:
            raise CheckError(f"{cell}: arcs {rel}->{pin} of types {sorted(types)}: a path is one combinational "
                             f"arc, or one three_state_enable and one three_state_disable arc")
    return out


def enable_verilog(three_state: str) -> str:
    """The Verilog expression that is 1 where the output drives: the negated Liberty three_state condition."""
    tree = parse_function(three_state)
    if tree[0] == "not":
        return tree_to_verilog(tree[1])
    return tree_to_verilog(("not", tree))


def verilog_text(cell: str, lib: Path, slew: float | None = None, load: float | None = None) -> str:
    spec = get_spec(cell)
    slew = corners.SLEWS[1] if slew is None else slew
    load = corners.LOADS[1] if load is None else load
    g = liberty.parse_liberty(lib)
    delays = liberty_delays(g, cell, slew, load)
    three = dict(spec.three_states)
    i1 = list(corners.SLEWS).index(slew) if slew in corners.SLEWS else None
    i2 = list(corners.LOADS).index(load) if load in corners.LOADS else None
    pg = [p for p in spec.ports if p in corners.SUPPLIES]
    sig = [p for p in spec.ports if p not in corners.SUPPLIES]
    L = [f"// {cell}: behavioural model with path delays, written by amstick.formats.verilog.",
         f"// Path delays (input => output) = (rise, fall), in ns, are the Liberty {g.name} cell_rise and cell_fall",
         f"// values at one table point: input transition {slew:g} ns (index_1 entry {i1}), output load",
         f"// {load:g} pF (index_2 entry {i2}), counting entries from 0. Other loads and transitions are",
         "// not modelled here; use the Liberty for timing."]
    if any(len(d) == 6 for d in delays.values()):
        L += ["// A path from a three-state enable pin lists six delays (01, 10, 0z, z1, 1z, z0): z1 and z0 are",
              "// the three_state_enable arc's cell_rise and cell_fall, 0z and 1z the three_state_disable arc's",
              "// cell_rise and cell_fall (scalar tables taken as they are); 01 and 10 repeat z1 and z0."]
    L += [f"// specify point: input transition {slew:g} ns, output load {load:g} pF, Liberty {g.name}",
          TIMESCALE,
          "`celldefine",
          f"module {cell} ("]
    L.append("`ifdef USE_POWER_PINS")
    L += [f"    inout {p}," for p in pg]
    L.append("`endif")
    ports = [f"    input {p}" for p in sig if p in spec.inputs] + \
            [f"    output {p}" for p in sig if p in spec.outputs]
    if len(ports) != len(sig):
        raise CheckError(f"{cell}: ports {sig} are neither inputs nor outputs of the spec")
    L.append(",\n".join(ports))
    L.append(");")
    for o in spec.outputs:
        fn = function_to_verilog(spec.function(o))
        if o in three:
            L.append(f"    // {o} = {fn} where the Liberty three_state condition {three[o]} is false, else z")
            L.append(f"    bufif1 ({o}, {fn}, {enable_verilog(three[o])});")
        else:
            L.append(f"    assign {o} = {fn};")
    L.append("    specify")
    for (rel, pin), d in delays.items():
        L.append(f"        ({rel} => {pin}) = ({', '.join(f'{x:.6f}' for x in d)});")
    L.append("    endspecify")
    L.append("endmodule")
    L.append("`endcelldefine")
    return "\n".join(L) + "\n"


def write_verilog(cell: str, lib: Path, path: Path | None = None, slew: float | None = None,
                  load: float | None = None) -> Path:
    """The cell's Verilog at `path` (default labs/<cell>/<cell>.v). A sequential cell's model reads no Liberty
    (sequential_text); `lib` is then not opened."""
    path = Path(path) if path else LABS / cell / f"{cell}.v"
    path.parent.mkdir(parents=True, exist_ok=True)
    from amstick import cells
    text = sequential_text(cell) if cells.get(cell).sequential else verilog_text(cell, lib, slew, load)
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------------------------------------------
# A sequential cell: a behavioural latch, no specify block yet
# ---------------------------------------------------------------------------------------------------------------

# Why a sequential cell's model has no specify block: its path delays and timing checks ($setup, $hold, $width)
# come from its Liberty, which is not built yet (UNMET.md: latz:specify). The main job lists it as a miss.
NO_SPECIFY = "no specify block: its path delays and timing checks come with its Liberty, not built yet"
STATE = "IQ"          # the latch's stored value in the model, as Liberty's latch group calls it


def sequential_text(cell: str) -> str:
    """The behavioural model of a sequential cell (amstick.cells: its latch, the output functions IQ / IQN and
    the three_state conditions): `IQ` follows the data pin while the enable pin is 1 and holds while it is 0;
    an enable that is neither 0 nor 1 makes IQ unknown unless the data pin already equals it. A tri-state output
    is a `bufif1` of its function, enabled by the negated three_state condition."""
    from amstick import cells
    c = cells.get(cell)
    if not c.sequential or c.latch is None:
        raise CheckError(f"{cell} is not a sequential cell with a latch")
    lt = c.latch
    three = dict(c.three_states)
    pg = [p for p in c.port_names if p in corners.SUPPLIES]
    sig = [p for p in c.port_names if p not in corners.SUPPLIES]
    L = [f"// {cell}: behavioural model of a latch, written by amstick.formats.verilog.",
         f"// The latch (Liberty's latch group: enable {lt.enable}, data_in {lt.data_in}): {STATE} follows "
         f"{lt.data_in} while {lt.enable} = 1",
         f"// and holds while {lt.enable} = 0; {lt.enable} neither 0 nor 1 makes {STATE} unknown unless "
         f"{lt.data_in} equals it."]
    for o, fn in c.functions:
        if o in three:
            L.append(f"// {o} = {fn} where the Liberty three_state condition {three[o]} is false, else z.")
        else:
            L.append(f"// {o} = {fn}.")
    L += [f"// {NO_SPECIFY[0].upper()}{NO_SPECIFY[1:]}.", TIMESCALE, "`celldefine", f"module {cell} ("]
    L.append("`ifdef USE_POWER_PINS")
    L += [f"    inout {p}," for p in pg]
    L.append("`endif")
    ports = [f"    input {p}" for p in sig if p in c.inputs] + [f"    output {p}" for p in sig if p in c.outputs]
    if len(ports) != len(sig):
        raise CheckError(f"{cell}: ports {sig} are neither inputs nor outputs of the definition")
    L.append(",\n".join(ports))
    L.append(");")
    L.append(f"    reg {STATE};")
    L.append(f"    always @({lt.data_in} or {lt.enable})")
    L.append(f"        if ({lt.enable} === 1'b1) {STATE} = {lt.data_in};")
    L.append(f"        else if ({lt.enable} !== 1'b0 && {STATE} !== {lt.data_in}) {STATE} = 1'bx;")
    for o, fn in c.functions:
        expr = STATE if fn == "IQ" else f"~{STATE}"
        if o in three:
            L.append(f"    bufif1 ({o}, {expr}, {enable_verilog(three[o])});")
        else:
            L.append(f"    assign {o} = {expr};")
    L.append("endmodule")
    L.append("`endcelldefine")
    return "\n".join(L) + "\n"


def check_sequential_verilog(v_path: Path, cell: str, workdir: Path) -> list[str]:
    """Problems found in a sequential cell's Verilog (empty: none): it must compile with and without its power
    pins, hold no specify block (NO_SPECIFY: a block here would carry figures from no Liberty), and give, in
    Icarus, the output of every step of the latch sequence (amstick.verify.funcsim.SEQUENCE: write 0 and 1,
    hold across the enable's fall with the data changing, read, release to z) that the definition gives
    (funcsim.sequence_expected), alone and on a bitline with a weak driver. CheckError when it cannot run."""
    from amstick.verify import funcsim
    v_path = require_file(Path(v_path), "Verilog file")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    probs = []
    text = v_path.read_text()
    if re.search(r"^\s*specify\b", text, re.M):
        probs.append(f"{v_path}: a specify block, but the cell has no Liberty to take its figures from")
    compile_verilog(["iverilog", "-g2012", "-DUSE_POWER_PINS", "-o", str(workdir / f"{cell}_pg.vvp"),
                     str(v_path.resolve())], workdir, workdir / f"{cell}_iverilog_power_pins.log",
                    f"iverilog (power pins) on {v_path}")
    got = funcsim.sequence_verilog_levels(v_path, cell, workdir / "sequence")
    want = funcsim.sequence_expected(cell)
    steps = funcsim.sequence_vectors(cell)
    for k, (st, vals, drv) in enumerate(steps):
        for o, exp in want[k].items():
            alone, bl = got[k][o]
            exp_bl = funcsim.drv_level(drv) if exp == "z" else exp
            if (alone, bl) != (exp, exp_bl):
                probs.append(f"step {k} ({st.name}; {vals}): {o} = {alone}, on the bitline {bl}; expected {exp}, "
                             f"on the bitline {exp_bl}")
    return probs


def read_specify(v_path: Path) -> tuple[dict[tuple[str, str], tuple[float, ...]], tuple[float, float], str]:
    """Path delays of the specify block (two or six a path), the stated table point (slew ns, load pF) and the
    Liberty name."""
    text = require_file(Path(v_path), "Verilog file").read_text()
    m = POINT_RE.search(text)
    if not m:
        raise CheckError(f"{v_path}: no '// specify point:' line")
    point = (float(m.group(1)), float(m.group(2)))
    lib_name = m.group(3)
    blocks = re.findall(r"^\s*specify\s*$(.*?)^\s*endspecify\s*$", text, re.S | re.M)
    if len(blocks) != 1:
        raise CheckError(f"{v_path}: expected one specify block, found {len(blocks)}")
    paths = {}
    for line in blocks[0].splitlines():
        s = line.strip()
        if not s or s.startswith("//"):
            continue
        pm = PATH_RE.fullmatch(s)
        if not pm:
            raise CheckError(f"{v_path}: specify line not understood: {s!r}")
        key = (pm.group(1), pm.group(2))
        if key in paths:
            raise CheckError(f"{v_path}: path {key} given twice")
        try:
            vals = tuple(float(x) for x in pm.group(3).split(","))
        except ValueError:
            raise CheckError(f"{v_path}: specify line not understood: {s!r}")
        if len(vals) not in (2, 6):
            raise CheckError(f"{v_path}: path {key[0]} => {key[1]} lists {len(vals)} delays; two (rise, fall) "
                             f"or six (01, 10, 0z, z1, 1z, z0) are written here")
        paths[key] = vals
    return paths, point, lib_name


def _driven(spec: CellSpec, out: str, values: dict[str, int]) -> bool:
    ts = dict(spec.three_states).get(out)
    return ts is None or not eval_function(ts, values)


def expected_level(spec: CellSpec, out: str, values: dict[str, int]) -> str:
    """'0', '1' or 'z': what the output is for one input vector."""
    return str(eval_function(spec.function(out), values)) if _driven(spec, out, values) else "z"


def arc_stimuli(spec: CellSpec, arc) -> list[tuple[dict[str, int], int, int, str, str]]:
    """How an arc is made to switch: [(side input values, related value before, after, output transition
    expected ('01', '10', 'z1', 'z0', '0z' or '1z'), the Liberty table whose delay it is)].
    A combinational arc: the first side vector where the output drives at both values of the related pin and
    follows it; both input edges. A three-state arc: for each output level, the first side vector where the
    related pin switches the output between that level and z; the enabling edge for an enable arc, the
    disabling edge for a disable arc. CheckError when no side vector does it."""
    others = [p for p in spec.inputs if p != arc.related]
    out = []
    if arc.type == "combinational":
        for vec in product((0, 1), repeat=len(others)):
            side = dict(zip(others, vec))
            lv = [expected_level(spec, arc.pin, {**side, arc.related: r}) for r in (0, 1)]
            if "z" not in lv and lv[0] != lv[1]:
                for a, b in ((0, 1), (1, 0)):
                    tr = lv[a] + lv[b]
                    out.append((side, a, b, tr, "cell_rise" if tr == "01" else "cell_fall"))
                return out
        raise CheckError(f"{spec.name}: no input vector lets {arc.related} switch {arc.pin}")
    if arc.type not in THREE_STATE_TYPES:
        raise CheckError(f"{spec.name}: arc {arc.related}->{arc.pin}: unknown type {arc.type!r}")
    for level in ("0", "1"):
        for vec in product((0, 1), repeat=len(others)):
            side = dict(zip(others, vec))
            lv = [expected_level(spec, arc.pin, {**side, arc.related: r}) for r in (0, 1)]
            if sorted(lv) == sorted([level, "z"]):
                on = lv.index(level)
                if arc.type == "three_state_enable":
                    out.append((side, 1 - on, on, "z" + level, "cell_rise" if level == "1" else "cell_fall"))
                else:
                    out.append((side, on, 1 - on, level + "z", "cell_rise" if level == "0" else "cell_fall"))
                break
        else:
            raise CheckError(f"{spec.name}: no input vector lets {arc.related} switch {arc.pin} between "
                             f"{level} and z")
    return out


def _testbench(spec: CellSpec) -> str:
    sig_in = list(spec.inputs)
    outs = list(spec.outputs)
    L = [TIMESCALE, "module amstick_tb;"]
    L += [f"    reg {p};" for p in sig_in]
    L += [f"    wire {o};" for o in outs]
    L += [f"    realtime t_{o};" for o in outs]
    L.append("    realtime t0;")
    L.append("    reg v0;")
    conns = ", ".join(f".{p}({p})" for p in sig_in + outs)
    L.append(f"    {spec.name} dut ({conns});")
    for o in outs:
        L.append(f"    always @({o}) t_{o} = $realtime;")
    L.append("    initial begin")
    for vec in product((0, 1), repeat=len(sig_in)):
        for p, v in zip(sig_in, vec):
            L.append(f"        {p} = 1'b{v};")
        L.append("        #5;")
        fmt = " ".join(f"{o}=%b" for o in outs)
        L.append(f"        $display(\"VEC {''.join(map(str, vec))} {fmt}\", {', '.join(outs)});")
    for arc in spec.arcs:
        for side, a, b, tr, _tab in arc_stimuli(spec, arc):
            for p, v in side.items():
                L.append(f"        {p} = 1'b{v};")
            L.append(f"        {arc.related} = 1'b{a}; #5;")
            tag = f"{arc.related} {arc.pin} {arc.type} {tr}"
            L.append(f"        v0 = {arc.pin}; t0 = $realtime; {arc.related} = 1'b{b}; #5;")
            L.append(f"        if (t_{arc.pin} > t0) $display(\"DELAY {tag} %b%b %0.6f\", v0, {arc.pin}, "
                     f"t_{arc.pin} - t0); else $display(\"DELAY {tag} %b%b none\", v0, {arc.pin});")
    L.append(f"        $display(\"{runner.DONE_MARKER}\");")
    L.append("        $finish;")
    L.append("    end")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def check_verilog(v_path: Path, lib: Path, cell: str, workdir: Path) -> list[str]:
    """Problems found in a cell's Verilog (empty list: none found). Raises CheckError when the check
    cannot run (missing tool or file, compile error, unreadable simulation output). A sequential cell's model
    has no Liberty figures: it is checked by check_sequential_verilog (`lib` is not read)."""
    from amstick import cells
    if cells.get(cell).sequential:
        return check_sequential_verilog(v_path, cell, workdir)
    spec = get_spec(cell)
    v_path = require_file(Path(v_path), "Verilog file")
    paths, (slew, load), lib_name = read_specify(v_path)
    g = liberty.parse_liberty(lib)
    want = liberty_delays(g, cell, slew, load)
    arcs = arc_delays(g, cell, slew, load)
    probs = []
    if lib_name != g.name:
        probs.append(f"the Verilog names Liberty {lib_name}, the Liberty given is {g.name}")
    for key in sorted(set(paths) | set(want)):
        if key not in paths:
            probs.append(f"specify: no path {key[0]} => {key[1]}")
            continue
        if key not in want:
            probs.append(f"specify: path {key[0]} => {key[1]} is not an arc of the Liberty")
            continue
        if len(paths[key]) != len(want[key]):
            probs.append(f"specify {key[0]} => {key[1]}: {len(paths[key])} delays, the Liberty's arcs give "
                         f"{len(want[key])}")
            continue
        six = len(want[key]) == 6
        for k, edge in enumerate(EDGES6 if six else EDGES2):
            if abs(paths[key][k] - want[key][k]) > DELAY_TOL:
                src = " ".join(SIX_FROM[edge]) if six else f"cell_{edge}"
                probs.append(f"specify {key[0]} => {key[1]} {edge}: {paths[key][k]:.6f} ns, Liberty "
                             f"{src} at ({slew:g} ns, {load:g} pF) is {want[key][k]:.6f} ns")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    tb = workdir / f"{cell}_tb.v"
    tb.write_text(_testbench(spec))
    compiles = (
        ("sim", ["iverilog", "-g2012", "-gspecify", "-o", str(workdir / f"{cell}.vvp"), str(tb),
                 str(v_path.resolve())]),
        ("power pins", ["iverilog", "-g2012", "-DUSE_POWER_PINS", "-o", str(workdir / f"{cell}_pg.vvp"),
                        str(v_path.resolve())]),
    )
    for tag, cmd in compiles:
        compile_verilog(cmd, workdir, workdir / f"{cell}_iverilog_{tag.replace(' ', '_')}.log",
                        f"iverilog ({tag}) on {v_path}")
    s = simulate(workdir / f"{cell}.vvp", workdir, workdir / f"{cell}_vvp.log", f"simulation of {v_path}")
    vecs = {}
    delays = {}
    for ln in s.output.splitlines():
        toks = ln.split()
        if not toks:
            continue
        if toks[0] == "VEC":
            try:
                vecs[toks[1]] = dict(t.split("=") for t in toks[2:])
            except ValueError:
                raise CheckError(f"simulation output line not understood: {ln!r}")
        elif toks[0] == "DELAY":
            if len(toks) != 7:
                raise CheckError(f"simulation output line not understood: {ln!r}")
            try:
                delays[tuple(toks[1:5])] = (toks[5], None if toks[6] == "none" else float(toks[6]))
            except ValueError:
                raise CheckError(f"simulation output line not understood: {ln!r}")
    for vec in product((0, 1), repeat=len(spec.inputs)):
        tag = "".join(map(str, vec))
        if tag not in vecs:
            raise CheckError(f"simulation output lacks input vector {tag}")
        values = dict(zip(spec.inputs, vec))
        for o in spec.outputs:
            exp = expected_level(spec, o, values)
            if vecs[tag].get(o) != exp:
                probs.append(f"function: inputs {tag}: {o}={vecs[tag].get(o)}, expected {exp}")
    for arc in spec.arcs:
        rise, fall = arcs[(arc.related, arc.pin, arc.type)]
        for side, a, b, tr, tab in arc_stimuli(spec, arc):
            key = (arc.related, arc.pin, arc.type, tr)
            if key not in delays:
                raise CheckError(f"simulation output lacks the delay of {key}")
            seen, got = delays[key]
            exp = rise if tab == "cell_rise" else fall
            edge = "rise" if b == 1 else "fall"
            where = (f"{arc.related} {edge} -> {arc.pin} {tr[0]}->{tr[1]} ({arc.type}, "
                     f"{side or 'no other input'})")
            if seen != tr:
                probs.append(f"simulated {where}: {arc.pin} went {seen[0]}->{seen[1]}")
            elif got is None or abs(got - exp) > DELAY_TOL:
                probs.append(f"simulated delay {where}: {got} ns, Liberty {arc.type} {tab} {exp:.6f} ns")
    return probs
