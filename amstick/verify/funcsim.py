"""Function of the extracted layout against the Verilog model.

Every input vector is applied to the extracted netlist (with its parasitic capacitances) in ngspice at each
corner, one operating point a vector, and the output level is compared with what the cell's Verilog model
gives for that vector in Icarus Verilog. An output between 10 % and 90 % of the supply is an X and fails.

A tri-state output (one with a Liberty `three_state` condition in the cell's definition, amstick.cells) is
also tied through WEAK_DRIVER_OHMS to a source that is set, for every vector, first to 0 V and then to the
supply. Where the cell drives, the output must stay at its function level against that driver at either
level (within 10 % / 90 % of the supply: the cell overpowers it); where the three_state condition holds, the
output must follow the driver to within 10 % of both levels (the cell lets go), and the Verilog model must
give 'z'. An output that does neither is an X.

The weak driver's value: the operating point is a resistive divider, so within the 10 % band the cell's
on-path must be below WEAK_DRIVER_OHMS / 9 and any path a released cell leaves to a rail above 9 x
WEAK_DRIVER_OHMS. Measured on am_einvp_1's C-only extraction (`python -m amstick build --cell am_einvp_1 --stage
pex`, 2026-12-18; ngspice-45, combined models, one operating point per driver resistance, the driver at the level
opposite the cell's): the pull-up stack (two pfet_01v8_hvt W 1.0 in series) holds Z above 90 % of 1.8 V only
from about 100 kohm (tt 1.651 V, ss 1.629 V at 100 kohm; 1.503 V / 1.455 V at 50 kohm), the pull-down (two
nfet_01v8 W 0.65) below 10 % from 30 kohm at tt (0.168 V) and 50 kohm at ss (0.119 V; 0.198 V at 30 kohm);
with TE = 0 the cell's leakage moves Z by less than 1 uV at 100 kohm. So "some tens of kohm" would fail a
sound cell. 200 kohm leaves the weaker stack twice the resistance it needs (tt 1.725 V, ss 1.714 V; pull-down
0.025 V / 0.030 V) and still fails a released cell that keeps any path to a rail below 1.8 Mohm, as any device
left on (some kohm to some tens of kohm) does.

Reads the extracted netlist, the Verilog model, the cell's definition (for its three_state conditions) and
the model library (amstick.kit); writes a testbench, a deck per corner and their logs in the work folder.
ngspice runs through amstick.tools.ngspice (a run folder of its own, num_threads=1, the AMSTICK_DONE end
marker), iverilog and vvp through amstick.formats.verilog's compile_verilog and simulate
(amstick.tools.runner): exit status, end marker and error lines are checked there.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from amstick import cells as registry
from amstick import corners as corner_list
from amstick import kit
from amstick.formats.verilog import compile_verilog, simulate
from amstick.tools import ngspice, runner
from amstick.util import CheckError, require_file

MODELS = kit.MODEL_LIB
CORNERS = tuple(corner_list.CORNERS)
WEAK_DRIVER_OHMS = 200e3
DRIVER_LEVELS = (0, 1)          # the weak driver's source at 0 V, then at the supply


@dataclass
class FuncResult:
    ok: bool
    # (corner, vector, spice level, volts, verilog level); volts of a tri-state output: (driver at 0 V, driver
    # at the supply)
    rows: list[tuple] = field(default_factory=list)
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
    compile_verilog(["iverilog", "-g2012", "-o", str(workdir / "tb.vvp"), str(tb), str(Path(verilog).resolve())],
                    workdir, workdir / "iverilog.log", f"iverilog on {verilog}")
    p = simulate(workdir / "tb.vvp", workdir, workdir / "vvp.log", f"simulation of {verilog}")
    out = {}
    for m in re.finditer(r"^VEC (\d+) (.*)$", p.output, re.M):
        vals = m.group(2).split()
        out[tuple(int(c) for c in m.group(1))] = dict(zip(outputs, (v.lower() for v in vals)))
    if len(out) != 2 ** len(inputs):
        raise CheckError(f"vvp gave {len(out)} of {2 ** len(inputs)} vectors (see {workdir / 'vvp.log'})")
    return out


def spice_levels(netlist: Path, cell: str, ports: list[str], inputs: list[str], outputs: list[str],
                 corner: str, workdir: Path, tristate: tuple[str, ...] = ()) -> dict:
    """{vector: {output: volts}}: one operating point per vector, one ngspice session per corner. An output
    named in `tristate` is tied to a weak driver (WEAK_DRIVER_OHMS to a source) and gets two operating points
    a vector, its value then being (volts with the driver at 0 V, volts with it at the supply)."""
    require_file(netlist, "extracted netlist")
    require_file(MODELS, "combined sky130 model library")
    unknown = sorted(set(tristate) - set(outputs))
    if unknown:
        raise CheckError(f"tri-state outputs {unknown} are not outputs of {cell} ({outputs})")
    workdir.mkdir(parents=True, exist_ok=True)
    vecs = list(itertools.product((0, 1), repeat=len(inputs)))
    cor = corner_list.get(corner)
    VDD = cor.vdd
    supplies = {s: corner_list.supply_voltage(s, cor) for s in corner_list.SUPPLIES}
    deck = [f"* {cell}: function of the extracted netlist, corner {corner}", f".lib \"{MODELS}\" {cor.section}",
            f".include \"{Path(netlist).resolve()}\"", f".option temp={cor.temp:g}"]
    for s, v in supplies.items():
        deck.append(f"V{s} {s} 0 {v}")
    for i in inputs:
        deck.append(f"V{i} {i} 0 0")
    for o in outputs:
        deck.append(f"C{o} {o} 0 1f")
    for o in tristate:
        deck.append(f"RWEAK{o} {o} amstick_weak_{o} {WEAK_DRIVER_OHMS:g}")
        deck.append(f"VWEAK{o} amstick_weak_{o} 0 0")
    nodes = " ".join(ports)
    deck.append(f"XDUT {nodes} {cell}")
    drives = DRIVER_LEVELS if tristate else ("-",)
    ctl = [".control", "set noaskquit"]
    for k, vec in enumerate(vecs):
        for i, v in zip(inputs, vec):
            ctl.append(f"alter V{i} dc = {v * VDD}")
        for d in drives:
            for o in tristate:
                ctl.append(f"alter VWEAK{o} dc = {d * VDD}")
            ctl.append("op")
            for o in outputs:
                ctl.append(f"print v({o})")
            ctl.append(f"echo AMSTICK_VEC {k} {d}")
            ctl.append("destroy all")
    ctl += [f"echo {runner.DONE_MARKER}", "quit", ".endc", ".end"]
    path = workdir / f"func_{corner}.sp"
    path.write_text("\n".join(deck + ctl) + "\n")
    p = ngspice.run(path, workdir, workdir / f"func_{corner}.log")
    got: dict = {}
    chunks = re.split(r"^AMSTICK_VEC (\d+) (\S+)$", p.output, flags=re.M)
    # chunks: [before0, k0, d0, after0(before1), k1, d1, ...]; the values of a point are in the text before its
    # marker
    for j in range(1, len(chunks), 3):
        k, d = int(chunks[j]), chunks[j + 1]
        text = chunks[j - 1]
        if k >= len(vecs) or d not in [str(x) for x in drives] or (k, d) in got:
            raise CheckError(f"{path}: marker 'AMSTICK_VEC {k} {d}' not written by this deck, or twice")
        vals = {}
        for o in outputs:
            m = re.findall(rf"^v\({o.lower()}\)\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)
            if not m:
                raise CheckError(f"{path}: no operating point for {o} at vector {vecs[k]}"
                                 + (f", weak driver at {d}" if tristate else ""))
            try:
                vals[o] = float(m[-1])
            except ValueError:
                raise CheckError(f"{path}: value of {o} at vector {vecs[k]} not a number: {m[-1]!r}")
        got[(k, d)] = vals
    want = len(vecs) * len(drives)
    if len(got) != want:
        raise CheckError(f"{path}: {len(got)} of {want} operating points simulated")
    out: dict = {}
    for k, vec in enumerate(vecs):
        out[vec] = {o: (tuple(got[(k, str(d))][o] for d in DRIVER_LEVELS) if o in tristate
                        else got[(k, drives[0])][o]) for o in outputs}
    return out


def level(v: float, vdd: float) -> str:
    if v >= 0.9 * vdd:
        return "1"
    if v <= 0.1 * vdd:
        return "0"
    return "x"


def tristate_level(v_low: float, v_high: float, vdd: float) -> str:
    """The level of a tri-state output from its volts with the weak driver at 0 V and at the supply: its own
    level where it holds it against both, 'z' where it follows the driver to both levels, else 'x'."""
    a, b = level(v_low, vdd), level(v_high, vdd)
    if a == b and a in ("0", "1"):
        return a
    if (a, b) == ("0", "1"):
        return "z"
    return "x"


def tristate_outputs(cell: str) -> tuple[str, ...]:
    """The outputs with a three_state condition in the cell's definition (amstick.cells)."""
    return tuple(o for o, _ in registry.get(cell).three_states)


def check_function(netlist: Path, verilog: Path, cell: str, ports: list[str], inputs: list[str],
                   outputs: list[str], workdir: Path, corners=CORNERS,
                   tristate: tuple[str, ...] | None = None) -> FuncResult:
    """Every vector of the extracted netlist at every corner against the Verilog model. `tristate`: the
    outputs checked against the weak driver; by default those with a three_state condition in the cell's
    definition (amstick.cells)."""
    tristate = tristate_outputs(cell) if tristate is None else tuple(tristate)
    truth = verilog_truth(verilog, cell, inputs, outputs, workdir / "verilog")
    res = FuncResult(ok=True)
    for corner in corners:
        vdd = corner_list.get(corner).vdd
        volts = spice_levels(netlist, cell, ports, inputs, outputs, corner, workdir / corner, tristate)
        for vec, outs in sorted(volts.items()):
            for o, v in outs.items():
                want = truth[vec][o]
                if o in tristate:
                    lv = tristate_level(v[0], v[1], vdd)
                    ok = lv == want and want in ("0", "1", "z")
                    said = (f"{o} = {v[0]:.3f} V with the {WEAK_DRIVER_OHMS / 1e3:g} kohm driver at 0 V and "
                            f"{v[1]:.3f} V with it at {vdd:g} V ({lv}: "
                            + {"z": "follows the driver", "x": "neither holds a level nor follows the driver"}
                            .get(lv, f"holds {lv} against it") + ")")
                else:
                    lv = level(v, vdd)
                    ok = lv == want and want in ("0", "1")
                    said = f"{o} = {v:.3f} V ({lv})"
                res.rows.append((corner, vec, lv, v, want))
                if not ok:
                    res.ok = False
                    res.problems.append(f"{corner} {dict(zip(inputs, vec))}: {said}, Verilog gives {want}")
    return res
