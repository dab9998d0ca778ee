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

A sequential cell (one with a latch in its definition) is not a table of vectors: check_function runs the latch
sequence instead (check_sequence, SEQUENCE below): one transient per corner in which the latch is written with 0
and with 1, holds across its enable's fall while its data pin changes, holds for 100 ms with the output released,
reads each stored value onto the bitline (the output tied through WEAK_DRIVER_OHMS to a source that the
sequence sets to each level in turn: a read must overpower it) and lets go (the output follows the driver to
both levels). Each output is sampled at the end of every step and compared with the level that the cell's
Verilog model gives for the same steps in Icarus on a bitline with a weak driver; the model is itself compared
with the definition. The grader's function check calls check_function too, so it runs the same sequence.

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

Reads the extracted netlist, the Verilog model, the cell's definition (for its three_state conditions and
latch) and the model library (amstick.kit); writes a testbench, a deck per corner and their logs in the work
folder.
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
    if registry.get(cell).sequential:
        # a latch: the sequence, not a table of vectors (its inputs and outputs are the definition's)
        if (list(inputs), list(outputs)) != (list(registry.get(cell).inputs), list(registry.get(cell).outputs)):
            raise CheckError(f"{cell}: inputs {inputs} and outputs {outputs} are not the definition's")
        if tristate is not None and tuple(tristate) != tristate_outputs(cell):
            raise CheckError(f"{cell}: a latch's tri-state outputs are its definition's {tristate_outputs(cell)}")
        return check_sequence(netlist, verilog, cell, ports, workdir, corners)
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


# ---------------------------------------------------------------------------------------------------------------
# A sequential cell: the latch's sequence (write 0 and 1, hold across the enable's fall with the data changing,
# a long hold, read onto a bitline against the weak driver, let go of it)
# ---------------------------------------------------------------------------------------------------------------

# Time is counted in steps of the sequence. Every step lasts STEP_NS x its count; the inputs change at the start
# of a step with EDGE_NS ramps, and every output is sampled at the end of the step, just before the next edge.
STEP_NS = 20.0
EDGE_NS = 1.0
# ngspice's largest time step (the `tmax` of the `tran` line), and so the bound on the count of time points:
# at most (sequence length / TMAX_NS) + some tens a step for the edges (ngspice's own iteration limits, itl4,
# bound each point). ngspice merges breakpoints closer than 5e-5 x tmax (0.5 ns here), so EDGE_NS must stay
# above that: it is 1 ns.
TMAX_NS = 10_000.0
# The retention holds: 5,000,000 steps of 20 ns = 100 ms with the enable closed and the output released. A
# latch whose feedback is cut keeps its value only on the storage node's capacitance; measured on am_latz_1's
# CDL with the feedback stage's drains cut from X (ngspice-45, combined models, tt, default options; scratch
# run, 2026-12-18): X drifted from 1.93 V to 0.89 V within 10 ms (a read then gave Z = 0.11 V / 0.32 V instead
# of 1.8 V) and stayed there; after 1 ms it had only reached 0.24 V and every read was still right. With
# gmin = 1e-18 (no fake junction conductance) the cut latch lost a stored 0 within 100 ms instead (X 1.94 ->
# 0.60 V). So 100 ms, ten times the first figure, and both stored values are held through one.
HOLD_STEPS = 5_000_000
# ngspice's integration method for the sequence. With the default (trapezoidal) the output sampled in one and
# the same state scattered from 0.015 V to 0.051 V between decks whose steps differed only in length (am_latz_1's
# CDL, tt, Z read low against the driver at 1.8 V; scratch runs of 2026-12-18): the trapezoidal rule rings at a
# node of a few fF. With gear the same samples agree within 0.2 mV (0.0327 V).
INTEGRATION = "gear"
# What a step does: settle (the inputs change, the latch and the bitline settle, the output is sampled).
# The settling needed: the bitline through WEAK_DRIVER_OHMS has a time constant of 200 kohm x a few fF, about
# 1 ns; a write through the C2MOS input stage takes well under 1 ns at L 0.225 (docs/latch-design.md). One step
# (20 ns) is over ten times the slower of them.


@dataclass(frozen=True)
class SeqStep:
    """One step of the sequence: the latch's data and enable pins, whether the output drives (the other inputs
    set so that its three_state condition is false) or is released, the weak driver's level and the count of
    steps it lasts."""
    name: str
    data: int
    enable: int
    read: bool
    driver: int
    steps: int = 1


SEQUENCE: tuple[SeqStep, ...] = (
    SeqStep("write 0, output released (follows the driver at 1)", 0, 1, False, 1),
    SeqStep("transparent, read 0 against the driver at 1", 0, 1, True, 1),
    SeqStep("transparent, D rises: read 1 against the driver at 0", 1, 1, True, 0),
    SeqStep("transparent, D falls: read 0 against the driver at 1", 0, 1, True, 1),
    SeqStep("enable falls with D at 0: hold 0, read against the driver at 1", 0, 0, True, 1),
    SeqStep("D rises while closed: hold 0, read against the driver at 1", 1, 0, True, 1),
    SeqStep("let go: released, the driver at 1", 1, 0, False, 1),
    SeqStep("released, the driver at 0", 1, 0, False, 0),
    SeqStep("long hold of 0: closed, D at 1, released, the driver at 0", 1, 0, False, 0, HOLD_STEPS),
    SeqStep("read the held 0 against the driver at 1", 1, 0, True, 1),
    SeqStep("read the held 0 against the driver at 0", 1, 0, True, 0),
    SeqStep("write 1, output released (follows the driver at 0)", 1, 1, False, 0),
    SeqStep("enable falls with D at 1: hold 1, released, the driver at 0", 1, 0, False, 0),
    SeqStep("D falls while closed: hold 1, released, the driver at 1", 0, 0, False, 1),
    SeqStep("long hold of 1: closed, D at 0, released, the driver at 1", 0, 0, False, 1, HOLD_STEPS),
    SeqStep("read the held 1 against the driver at 0", 0, 0, True, 0),
    SeqStep("read the held 1 against the driver at 1", 0, 0, True, 1),
    SeqStep("let go: released, the driver at 0", 0, 0, False, 0),
    SeqStep("released, the driver at 1", 0, 0, False, 1),
)


def _side_inputs(cell) -> tuple[list[str], dict[bool, dict[str, int]]]:
    """The inputs other than the latch's data and enable, and their values that make every tri-state output
    drive (True) and release (False): the first vector (port order, 0 before 1) that does. A cell without a
    tri-state output drives in both."""
    from amstick.characterize.spec import eval_function
    lt = cell.latch
    others = [i for i in cell.inputs if i not in (lt.data_in, lt.enable)]
    conds = [c for _, c in cell.three_states]
    out: dict[bool, dict[str, int]] = {}
    for read in (True, False):
        for vec in itertools.product((0, 1), repeat=len(others)):
            vals = dict(zip(others, vec))
            full = {**vals, lt.data_in: 0, lt.enable: 0}
            offs = [bool(eval_function(c, full)) for c in conds]
            if all(o == (not read) for o in offs) or not conds:
                out[read] = vals
                break
        else:
            raise CheckError(f"{cell.name}: no value of {others} makes every tri-state output "
                             + ("drive" if read else "let go"))
    return others, out


def sequence_vectors(cell_name: str) -> list[tuple[SeqStep, dict[str, int], int | None]]:
    """(step, value of every signal input, weak driver level or None) of each step of SEQUENCE for a sequential
    cell (amstick.cells: its latch and three_state conditions). CheckError for a cell that is not sequential, and
    for a sequence in which the data and enable pins change in the same step (a race the sequence never asks
    the latch to settle)."""
    cell = registry.get(cell_name)
    if not cell.sequential or cell.latch is None:
        raise CheckError(f"{cell_name} is not a sequential cell: the latch sequence does not apply")
    _others, side = _side_inputs(cell)
    lt = cell.latch
    out = []
    prev = None
    for st in SEQUENCE:
        vals = {lt.data_in: st.data, lt.enable: st.enable, **side[st.read]}
        vals = {i: vals[i] for i in cell.inputs}
        if prev is not None and prev[lt.data_in] != vals[lt.data_in] and prev[lt.enable] != vals[lt.enable]:
            raise CheckError(f"sequence step {st.name!r}: {lt.data_in} and {lt.enable} change together")
        out.append((st, vals, st.driver if cell.three_states else None))
        prev = vals
    return out


def sequence_expected(cell_name: str) -> list[dict[str, str]]:
    """{output: '0'|'1'|'z'} per step, from the definition alone (a reference for the Verilog model): the latch
    stores its data pin while its enable is 1; an output is its function of the stored value (IQ or IQN), or z
    where its three_state condition holds."""
    from amstick.characterize.spec import eval_function
    cell = registry.get(cell_name)
    q = None
    out = []
    for st, vals, _drv in sequence_vectors(cell_name):
        if vals[cell.latch.enable] == 1:
            q = vals[cell.latch.data_in]
        if q is None:
            raise CheckError(f"{cell_name}: the sequence reads before it writes")
        row = {}
        ts = dict(cell.three_states)
        for o, fn in cell.functions:
            if o in ts and eval_function(ts[o], vals):
                row[o] = "z"
            else:
                row[o] = str(q if fn == "IQ" else 1 - q)
        out.append(row)
    return out


def sequence_verilog_levels(verilog: Path, cell_name: str, workdir: Path) -> list[dict[str, tuple[str, str]]]:
    """{output: (the output alone, the output on a bitline with a weak driver at the step's level)} per step, as
    Icarus Verilog gives them for the cell's model: two instances on the same inputs, one with its outputs on
    nets of their own, one with each tri-state output on a net that `assign (weak0, weak1)` also drives."""
    require_file(verilog, "Verilog model")
    cell = registry.get(cell_name)
    steps = sequence_vectors(cell_name)
    workdir.mkdir(parents=True, exist_ok=True)
    ins, outs = list(cell.inputs), list(cell.outputs)
    tri = [o for o, _ in cell.three_states]
    L = ["`timescale 1ns/1ps", "module tb;"]
    L += [f"  reg {i};" for i in ins] + ["  reg amstick_w;"]
    L += [f"  wire {o};" for o in outs] + [f"  wire amstick_bl_{o};" for o in outs]
    conn = ", ".join(f".{p}({p})" for p in ins + outs)
    conn_bl = ", ".join([f".{p}({p})" for p in ins] + [f".{o}(amstick_bl_{o})" for o in outs])
    L += [f"  {cell_name} dut ({conn});", f"  {cell_name} dut_bl ({conn_bl});"]
    L += [f"  assign (weak0, weak1) amstick_bl_{o} = amstick_w;" for o in tri]
    L.append("  initial begin")
    fmt = " ".join(["%b %b"] * len(outs))
    args = ", ".join(f"{o}, amstick_bl_{o}" for o in outs)
    for k, (st, vals, drv) in enumerate(steps):
        L += [f"    {i} = 1'b{v};" for i, v in vals.items()]
        L += [f"    amstick_w = 1'b{drv or 0};", "    #10;", f"    $display(\"STEP {k} {fmt}\", {args});"]
    L += [f"    $display(\"{runner.DONE_MARKER}\");", "    $finish;", "  end", "endmodule", ""]
    tb = workdir / "tb_sequence.v"
    tb.write_text("\n".join(L))
    compile_verilog(["iverilog", "-g2012", "-o", str(workdir / "tb_sequence.vvp"), str(tb),
                     str(Path(verilog).resolve())], workdir, workdir / "iverilog_sequence.log",
                    f"iverilog on {verilog} (latch sequence)")
    p = simulate(workdir / "tb_sequence.vvp", workdir, workdir / "vvp_sequence.log",
                 f"simulation of {verilog} (latch sequence)")
    got: dict[int, dict] = {}
    for m in re.finditer(r"^STEP (\d+) (.*)$", p.output, re.M):
        k, vals = int(m.group(1)), m.group(2).split()
        if k >= len(steps) or k in got or len(vals) != 2 * len(outs):
            raise CheckError(f"vvp line not written by this testbench: {m.group(0)!r} (see {workdir})")
        got[k] = {o: (vals[2 * j].lower(), vals[2 * j + 1].lower()) for j, o in enumerate(outs)}
    if len(got) != len(steps):
        raise CheckError(f"vvp gave {len(got)} of {len(steps)} steps of the latch sequence (see "
                         f"{workdir / 'vvp_sequence.log'})")
    return [got[k] for k in range(len(steps))]


def _ns(x: float) -> str:
    return f"{x:.6f}n"


def _pwl(levels: list[float], ends: list[float]) -> str:
    """A PWL source holding levels[k] until ends[k], then ramping to levels[k+1] over EDGE_NS."""
    pts = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        t = ends[k - 1]
        if levels[k] != levels[k - 1]:
            pts += [(t, levels[k - 1]), (t + EDGE_NS, levels[k])]
    pts.append((ends[-1] + STEP_NS, levels[-1]))
    return "PWL(" + " ".join(f"{_ns(t)} {v:g}" for t, v in pts) + ")"


def sequence_levels(netlist: Path, cell_name: str, ports: list[str], corner: str, workdir: Path) -> list[dict]:
    """{output: volts} at the end of each step of the sequence, one transient in one ngspice session."""
    require_file(netlist, "extracted netlist")
    require_file(MODELS, "combined sky130 model library")
    cell = registry.get(cell_name)
    steps = sequence_vectors(cell_name)
    missing = sorted((set(cell.inputs) | set(cell.outputs)) - set(ports))
    if missing:
        raise CheckError(f"ports {ports} lack {missing} of {cell_name}")
    workdir.mkdir(parents=True, exist_ok=True)
    cor = corner_list.get(corner)
    VDD = cor.vdd
    ends, t = [], 0.0
    for st, _v, _d in steps:
        t += st.steps * STEP_NS
        ends.append(t)
    deck = [f"* {cell_name}: the latch sequence on the extracted netlist, corner {corner}",
            f".lib \"{MODELS}\" {cor.section}", f".include \"{Path(netlist).resolve()}\"",
            f".option temp={cor.temp:g} method={INTEGRATION}"]
    for s in corner_list.SUPPLIES:
        deck.append(f"V{s} {s} 0 {corner_list.supply_voltage(s, cor)}")
    for i in cell.inputs:
        deck.append(f"V{i} {i} 0 {_pwl([v[i] * VDD for _s, v, _d in steps], ends)}")
    for o in cell.outputs:
        deck.append(f"C{o} {o} 0 1f")
    tri = [o for o, _ in cell.three_states]
    for o in tri:
        deck.append(f"RWEAK{o} {o} amstick_weak_{o} {WEAK_DRIVER_OHMS:g}")
        deck.append(f"VWEAK{o} amstick_weak_{o} 0 {_pwl([d * VDD for _s, _v, d in steps], ends)}")
    deck.append(f"XDUT {' '.join(ports)} {cell_name}")
    ctl = [".control", "set noaskquit", f"tran {_ns(EDGE_NS / 10)} {_ns(ends[-1] + STEP_NS)} 0 {_ns(TMAX_NS)}"]
    for k, t in enumerate(ends):
        for o in cell.outputs:
            ctl.append(f"meas tran amstick_s{k}_{o.lower()} find v({o}) at={_ns(t)}")
    ctl += [f"echo {runner.DONE_MARKER}", "quit", ".endc", ".end"]
    path = workdir / f"sequence_{corner}.sp"
    path.write_text("\n".join(deck + ctl) + "\n")
    p = ngspice.run(path, workdir, workdir / f"sequence_{corner}.log")
    vals = ngspice.printed_values(p.output)
    out = []
    for k in range(len(steps)):
        row = {}
        for o in cell.outputs:
            key = f"amstick_s{k}_{o.lower()}"
            if key not in vals:
                raise CheckError(f"{path}: no value of {o} at the end of step {k} ({steps[k][0].name})")
            row[o] = vals[key]
        out.append(row)
    return out


def check_sequence(netlist: Path, verilog: Path, cell: str, ports: list[str], workdir: Path,
                   corners=CORNERS) -> FuncResult:
    """The sequence (SEQUENCE) on the netlist at every corner against the Verilog model step by step. At each
    step the output's level (10 % / 90 % of the supply) must be the level of the model's bitline: where the model
    drives, the cell's own level against the weak driver at the step's level (the sequence reads each stored
    value with the driver at both levels); where the model gives z, the driver's level (the cell lets go). The
    model itself must agree with the definition (sequence_expected): a model that does not is a problem too."""
    workdir = Path(workdir)
    steps = sequence_vectors(cell)
    model = sequence_verilog_levels(verilog, cell, workdir / "verilog")
    want_def = sequence_expected(cell)
    res = FuncResult(ok=True)
    tri = set(tristate_outputs(cell))
    for k, (st, vals, drv) in enumerate(steps):
        for o, (alone, bl) in model[k].items():
            if alone != want_def[k][o] or bl != (drv_level(drv) if alone == "z" else alone):
                res.ok = False
                res.problems.append(f"Verilog model, step {k} ({st.name}): {o} = {alone}, on the bitline {bl}; "
                                    f"the definition gives {want_def[k][o]}")
    for corner in corners:
        vdd = corner_list.get(corner).vdd
        volts = sequence_levels(netlist, cell, ports, corner, workdir / corner)
        for k, (st, vals, drv) in enumerate(steps):
            for o, v in volts[k].items():
                alone, bl = model[k][o]
                lv = level(v, vdd)
                res.rows.append((corner, k, lv, v, bl))
                if lv != bl or bl not in ("0", "1"):
                    res.ok = False
                    what = ("the cell lets go, the bitline follows the driver" if alone == "z"
                            else "the cell drives")
                    drv_txt = f", the {WEAK_DRIVER_OHMS / 1e3:g} kohm driver at {drv * vdd:g} V" if o in tri else ""
                    res.problems.append(f"{corner} step {k} ({st.name}; {dict(vals)}{drv_txt}): {o} = {v:.3f} V "
                                        f"({lv}); the Verilog model gives {bl} ({what})")
    return res


def drv_level(drv: int | None) -> str:
    return "z" if drv is None else str(drv)
