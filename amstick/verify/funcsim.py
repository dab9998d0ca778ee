"""Function of the extracted layout against the Verilog model.

For a combinational cell, every input vector is applied to the extracted netlist (with its parasitic
capacitances) in ngspice at each corner, and the output level is compared with what the cell's Verilog model
gives for that vector in Icarus Verilog. An output between 10 % and 90 % of the supply is an X and fails.

Reads the extracted netlist, the Verilog model and the model library (amstick.kit); writes a testbench, a deck
per corner and their logs in the work folder. ngspice runs through amstick.tools.ngspice (a run folder of its
own, num_threads=1, the AMSTICK_DONE end marker), iverilog and vvp through amstick.formats.verilog's
compile_verilog and simulate (amstick.tools.runner): exit status, end marker and error lines are checked there.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from amstick import corners as corner_list
from amstick import kit
from amstick.formats.verilog import compile_verilog, simulate
from amstick.tools import ngspice, runner
from amstick.util import CheckError, require_file

MODELS = kit.MODEL_LIB
CORNERS = tuple(corner_list.CORNERS)


@dataclass
class FuncResult:
    ok: bool
    rows: list[tuple] = field(default_factory=list)     # (corner, vector, spice level, volts, verilog level)
    problems: list[str] = field(default_factory=list)


def verilog_truth(verilog: Path, cell: str, inputs: list[str], outputs: list[str], workdir: Path) -> dict:
    """{vector: {output: '0'|'1'|'x'|'z'}} from Icarus Verilog running the cell's model over every vector."""
    require_file(verilog, "Verilog model")
    workdir.mkdir(parents=True, exist_ok=True)
    regs = "".join(f"  reg {i};\n" for i in inputs)
    wires = "".join(f"  wire {o};\n" for o in outputs)
    conn = ", ".join(f".{p}({p})" for p in inputs + outputs)
    lines = [f"`timescale 1ns/1ps", "module tb;", regs + wires, f"  {cell} dut ({conn});", "  initial begin"]
    for vec in itertools.product((0, 1), repeat=len(inputs)):
        lines += [f"    {i} = 1'b{v};" for i, v in zip(inputs, vec)]
        fmt = " ".join(["%b"] * len(outputs))
        lines += ["    #10;", f"    $display(\"VEC {''.join(map(str, vec))} {fmt}\", {', '.join(outputs)});"]
    lines += [f"    $display(\"{runner.DONE_MARKER}\");", "    $finish;", "  end", "endmodule", ""]
    tb = workdir / "tb.v"
    tb.write_text("\n".join(lines))
    compile_verilog(["iverilog", "-g2012", "-o", str(workdir / "tb.vvp"), str(tb), str(verilog)], workdir,
                    workdir / "iverilog.log", f"iverilog on {verilog}")
    p = simulate(workdir / "tb.vvp", workdir, workdir / "vvp.log", f"simulation of {verilog}")
    out = {}
    for m in re.finditer(r"^VEC (\d+) (.*)$", p.output, re.M):
        vals = m.group(2).split()
        out[tuple(int(c) for c in m.group(1))] = dict(zip(outputs, (v.lower() for v in vals)))
    if len(out) != 2 ** len(inputs):
        raise CheckError(f"vvp gave {len(out)} of {2 ** len(inputs)} vectors (see {workdir / 'vvp.log'})")
    return out


def spice_levels(netlist: Path, cell: str, ports: list[str], inputs: list[str], outputs: list[str],
                 corner: str, workdir: Path) -> dict:
    """{vector: {output: volts}}: one operating point per vector, one ngspice session per corner."""
    require_file(netlist, "extracted netlist")
    require_file(MODELS, "combined sky130 model library")
    workdir.mkdir(parents=True, exist_ok=True)
    vecs = list(itertools.product((0, 1), repeat=len(inputs)))
    cor = corner_list.get(corner)
    VDD = cor.vdd
    supplies = {s: corner_list.supply_voltage(s, cor) for s in corner_list.SUPPLIES}
    deck = [f"* {cell}: function of the extracted netlist, corner {corner}", f".lib {MODELS} {cor.section}",
            f".include {Path(netlist).resolve()}", f".option temp={cor.temp:g}"]
    for s, v in supplies.items():
        deck.append(f"V{s} {s} 0 {v}")
    for i in inputs:
        deck.append(f"V{i} {i} 0 0")
    for o in outputs:
        deck.append(f"C{o} {o} 0 1f")
    nodes = " ".join(ports)
    deck.append(f"XDUT {nodes} {cell}")
    ctl = [".control", "set noaskquit"]
    for k, vec in enumerate(vecs):
        for i, v in zip(inputs, vec):
            ctl.append(f"alter V{i} dc = {v * VDD}")
        ctl.append("op")
        for o in outputs:
            ctl.append(f"print v({o})")
        ctl.append(f"echo AMSTICK_VEC {k}")
        ctl.append("destroy all")
    ctl += [f"echo {runner.DONE_MARKER}", "quit", ".endc", ".end"]
    path = workdir / f"func_{corner}.sp"
    path.write_text("\n".join(deck + ctl) + "\n")
    p = ngspice.run(path, workdir, workdir / f"func_{corner}.log")
    out: dict = {}
    chunks = re.split(r"^AMSTICK_VEC (\d+)$", p.output, flags=re.M)
    # chunks: [before0, k0, after0(before1), k1, ...]; the values of vector k are in the text before its marker
    for j in range(1, len(chunks), 2):
        k = int(chunks[j])
        text = chunks[j - 1]
        vals = {}
        for o in outputs:
            m = re.findall(rf"^v\({o.lower()}\)\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)
            if not m:
                raise CheckError(f"{path}: no operating point for {o} at vector {vecs[k]}")
            vals[o] = float(m[-1])
        out[vecs[k]] = vals
    if len(out) != len(vecs):
        raise CheckError(f"{path}: {len(out)} of {len(vecs)} vectors simulated")
    return out


def level(v: float, vdd: float) -> str:
    if v >= 0.9 * vdd:
        return "1"
    if v <= 0.1 * vdd:
        return "0"
    return "x"


def check_function(netlist: Path, verilog: Path, cell: str, ports: list[str], inputs: list[str],
                   outputs: list[str], workdir: Path, corners=CORNERS) -> FuncResult:
    truth = verilog_truth(verilog, cell, inputs, outputs, workdir / "verilog")
    res = FuncResult(ok=True)
    for corner in corners:
        volts = spice_levels(netlist, cell, ports, inputs, outputs, corner, workdir / corner)
        for vec, outs in sorted(volts.items()):
            for o, v in outs.items():
                lv, want = level(v, corner_list.get(corner).vdd), truth[vec][o]
                res.rows.append((corner, vec, lv, v, want))
                if lv != want or want not in ("0", "1"):
                    res.ok = False
                    res.problems.append(f"{corner} {dict(zip(inputs, vec))}: {o} = {v:.3f} V ({lv}), "
                                        f"Verilog gives {want}")
    return res
