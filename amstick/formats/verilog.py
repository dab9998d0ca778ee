"""Behavioural Verilog with specify path delays taken from the Liberty, and its check with iverilog.

  write_verilog(cell, lib, path, slew=None, load=None)   one module per cell (labs/<cell>/<cell>.v)
  check_verilog(v_path, lib, cell, workdir) -> problems    compile, every input vector, path delays
  read_specify(v_path) -> {(related, pin): (rise, fall)}, point

The path delays are the Liberty cell_rise / cell_fall values at ONE table point, by default the
middle point of the tables (input transition SLEWS[1], output load LOADS[1] of amstick.corners); the file
states the point in a `// specify point:` line that check_verilog reads back.

Reads the Liberty (amstick.formats.liberty's reader) and the cell's specification; writes labs/<cell>/<cell>.v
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
from amstick.characterize.spec import CellSpec, eval_function, function_to_verilog, get_spec
from amstick.formats import liberty
from amstick.tools import runner
from amstick.util import LABS, CheckError, require_file

TIMESCALE = "`timescale 1ns / 1fs"
POINT_RE = re.compile(r"^// specify point: input transition (\S+) ns, output load (\S+) pF, "
                      r"Liberty (\S+)$", re.M)
PATH_RE = re.compile(r"\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*([-+0-9.eE]+)\s*,\s*([-+0-9.eE]+)\s*\)\s*;")
DELAY_TOL = 0.5e-6       # ns: the Verilog carries 1 fs resolution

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


def liberty_delays(lib, cell: str, slew: float, load: float) -> dict[tuple[str, str], tuple[float, float]]:
    """{(related, pin): (cell_rise, cell_fall)} at one table point of the Liberty (no interpolation)."""
    g = lib if isinstance(lib, liberty.Group) else liberty.parse_liberty(lib)
    c = liberty.find_cell(g, cell)
    spec = get_spec(cell)
    out = {}
    for arc in spec.arcs:
        key = (arc.related, arc.pin)
        if key in out:
            raise CheckError(f"{cell}: two arcs {arc.related}->{arc.pin} (conditional specify paths "
                             f"are not written yet)")
        t = liberty.timing_group(c, arc.pin, arc.related)
        vals = []
        for tab in ("cell_rise", "cell_fall"):
            i1, i2, rows = liberty.table_values(t.one(tab))
            vals.append(rows[_index_of(i1, slew, "input transition")][_index_of(i2, load, "output load")])
        out[key] = (vals[0], vals[1])
    return out


def verilog_text(cell: str, lib: Path, slew: float | None = None, load: float | None = None) -> str:
    spec = get_spec(cell)
    slew = corners.SLEWS[1] if slew is None else slew
    load = corners.LOADS[1] if load is None else load
    g = liberty.parse_liberty(lib)
    delays = liberty_delays(g, cell, slew, load)
    i1 = list(corners.SLEWS).index(slew) if slew in corners.SLEWS else None
    i2 = list(corners.LOADS).index(load) if load in corners.LOADS else None
    pg = [p for p in spec.ports if p in corners.SUPPLIES]
    sig = [p for p in spec.ports if p not in corners.SUPPLIES]
    L = [f"// {cell}: behavioural model with path delays, written by amstick.formats.verilog.",
         f"// Path delays (input => output) = (rise, fall), in ns, are the Liberty {g.name} cell_rise and cell_fall",
         f"// values at one table point: input transition {slew:g} ns (index_1 entry {i1}), output load",
         f"// {load:g} pF (index_2 entry {i2}), counting entries from 0. Other loads and transitions are",
         "// not modelled here; use the Liberty for timing.",
         f"// specify point: input transition {slew:g} ns, output load {load:g} pF, Liberty {g.name}",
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
        L.append(f"    assign {o} = {function_to_verilog(spec.function(o))};")
    L.append("    specify")
    for (rel, pin), (r, f) in delays.items():
        L.append(f"        ({rel} => {pin}) = ({r:.6f}, {f:.6f});")
    L.append("    endspecify")
    L.append("endmodule")
    L.append("`endcelldefine")
    return "\n".join(L) + "\n"


def write_verilog(cell: str, lib: Path, path: Path | None = None, slew: float | None = None,
                  load: float | None = None) -> Path:
    path = Path(path) if path else LABS / cell / f"{cell}.v"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(verilog_text(cell, lib, slew, load))
    return path


def read_specify(v_path: Path) -> tuple[dict[tuple[str, str], tuple[float, float]], tuple[float, float], str]:
    """Path delays of the specify block, the stated table point (slew ns, load pF) and Liberty name."""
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
        paths[key] = (float(pm.group(3)), float(pm.group(4)))
    return paths, point, lib_name


def _testbench(spec: CellSpec) -> str:
    sig_in = list(spec.inputs)
    outs = list(spec.outputs)
    L = [TIMESCALE, "module amstick_tb;"]
    L += [f"    reg {p};" for p in sig_in]
    L += [f"    wire {o};" for o in outs]
    L += [f"    realtime t_{o};" for o in outs]
    L.append("    realtime t0;")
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
        side = dict(arc.side)
        for p in sig_in:
            if p != arc.related:
                L.append(f"        {p} = 1'b{side[p]};")
        L.append(f"        {arc.related} = 1'b0; #5;")
        for edge, val in (("rise", 1), ("fall", 0)):
            L.append(f"        t0 = $realtime; {arc.related} = 1'b{val}; #5;")
            L.append(f"        if (t_{arc.pin} > t0) $display(\"DELAY {arc.related} {arc.pin} {edge} "
                     f"%0.6f\", t_{arc.pin} - t0); else $display(\"DELAY {arc.related} {arc.pin} "
                     f"{edge} none\");")
    L.append(f"        $display(\"{runner.DONE_MARKER}\");")
    L.append("        $finish;")
    L.append("    end")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def check_verilog(v_path: Path, lib: Path, cell: str, workdir: Path) -> list[str]:
    """Problems found in a cell's Verilog (empty list: none found). Raises CheckError when the check
    cannot run (missing tool or file, compile error, unreadable simulation output)."""
    spec = get_spec(cell)
    v_path = require_file(Path(v_path), "Verilog file")
    paths, (slew, load), lib_name = read_specify(v_path)
    g = liberty.parse_liberty(lib)
    want = liberty_delays(g, cell, slew, load)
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
        for k, edge in enumerate(("rise", "fall")):
            if abs(paths[key][k] - want[key][k]) > DELAY_TOL:
                probs.append(f"specify {key[0]} => {key[1]} {edge}: {paths[key][k]:.6f} ns, Liberty "
                             f"cell_{edge} at ({slew:g} ns, {load:g} pF) is {want[key][k]:.6f} ns")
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
            vecs[toks[1]] = dict(t.split("=") for t in toks[2:])
        elif toks[0] == "DELAY":
            delays[(toks[1], toks[2], toks[3])] = None if toks[4] == "none" else float(toks[4])
    for vec in product((0, 1), repeat=len(spec.inputs)):
        tag = "".join(map(str, vec))
        if tag not in vecs:
            raise CheckError(f"simulation output lacks input vector {tag}")
        values = dict(zip(spec.inputs, vec))
        for o in spec.outputs:
            exp = str(eval_function(spec.function(o), values))
            if vecs[tag].get(o) != exp:
                probs.append(f"function: inputs {tag}: {o}={vecs[tag].get(o)}, expected {exp}")
    for arc in spec.arcs:
        r, f = want[(arc.related, arc.pin)]
        for edge in ("rise", "fall"):
            key = (arc.related, arc.pin, edge)
            if key not in delays:
                raise CheckError(f"simulation output lacks the delay of {key}")
            out_rises = (edge == "rise") == (arc.sense == "positive_unate")
            exp = r if out_rises else f
            got = delays[key]
            if got is None or abs(got - exp) > DELAY_TOL:
                probs.append(f"simulated delay {arc.related} {edge} -> {arc.pin}: {got} ns, Liberty "
                             f"{'cell_rise' if out_rises else 'cell_fall'} {exp:.6f} ns")
    return probs
