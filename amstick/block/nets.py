"""The block's nets and their drivers: the nets with more than one driver, and the flow's netlist against the
block's own.

Reads gate-level Verilog (flow/block/am_chain.v, the flow's 6_final.v) through amstick.block.reference.read_verilog,
each cell's ports (amstick.cells: signal inputs and outputs) and the floorplan log (the hook's lines); writes
nothing. A cell the list of cells does not
hold, or an instance pin that is not a port of its cell, is a CheckError.

The block's net z has two drivers (two am_einvp_1). The floorplan's eliminate_dead_logic keeps one driver of each
net only, unless the drivers are dont-touch (flow/block/keep_shared_drivers.tcl); so the sign-off compares the
flow's netlist with the block's (`compare_netlists`) and times every path through each driver of such a net
(`through_pairs`, read by amstick.block.sta).
"""
from __future__ import annotations

from pathlib import Path

from amstick import cells as registry
from amstick.block.reference import VModule, read_verilog
from amstick.util import CheckError, require_file

# The line the PRE_FLOORPLAN_TCL hook prints for each net whose drivers it keeps (flow/block/keep_shared_drivers.tcl)
KEPT_MARKER = "AMSTICK-KEPT:"


def _module(verilog) -> VModule:
    return verilog if isinstance(verilog, VModule) else read_verilog(Path(verilog))


def _cell(name: str, inst: str):
    if name not in registry.names():
        raise CheckError(f"instance {inst}: cell {name} is not in the list of cells (labs/<cell>/<cell>.json)")
    return registry.get(name)


def drivers(verilog) -> dict[str, list[str]]:
    """Net -> its driving instance pins ("inst/pin", sorted), from the cells' signal outputs."""
    out: dict[str, list[str]] = {}
    for cell, inst, conns in _module(verilog).instances:
        c = _cell(cell, inst)
        unknown = sorted(set(conns) - set(c.port_names))
        if unknown:
            raise CheckError(f"instance {inst}: pins {unknown} are not ports of {cell}")
        for pin in c.outputs:
            if pin in conns:
                out.setdefault(conns[pin], []).append(f"{inst}/{pin}")
    return {n: sorted(d) for n, d in out.items()}


def shared_nets(verilog) -> dict[str, list[str]]:
    """The nets with more than one driver: net -> its driving instance pins."""
    return {n: d for n, d in drivers(verilog).items() if len(d) > 1}


def kept_line(net: str, insts: list[str]) -> str:
    """The hook's line for a net whose drivers it marked dont-touch (instances sorted as Tcl's lsort does)."""
    return f"{KEPT_MARKER} net {net} drivers {' '.join(sorted(insts))}: dont_touch during eliminate_dead_logic"


def kept_lines(verilog) -> list[str]:
    """The lines the PRE_FLOORPLAN_TCL hook must print for the block's netlist: one a net with more than one
    driver."""
    return [kept_line(n, [d.split("/")[0] for d in ds]) for n, ds in sorted(shared_nets(verilog).items())]


def check_kept(floorplan_log: Path, verilog) -> list[str]:
    """The hook's lines in the floorplan log (2_1_floorplan.log); CheckError unless they are exactly the lines the
    block's netlist needs (kept_lines): the hook must have run and kept the drivers of every such net."""
    text = require_file(Path(floorplan_log), "floorplan log").read_text(errors="replace")
    kept = [l.strip() for l in text.splitlines() if l.startswith(KEPT_MARKER) and " net " in l]
    want = kept_lines(verilog)
    if kept != want:
        raise CheckError(f"{floorplan_log}: the floorplan hook kept the drivers of {kept}, expected {want}")
    return kept


def through_pairs(verilog) -> list[tuple[str, str]]:
    """(input pin, output pin) of each driver of a net with more than one driver, one pair per signal input of
    its cell: the timing arcs (A to Z, TE to Z) the sign-off STA must find a path through."""
    mod = _module(verilog)
    insts = {inst: (cell, conns) for cell, inst, conns in mod.instances}
    out = []
    for net, ds in sorted(shared_nets(mod).items()):
        for d in ds:
            inst, pin = d.split("/")
            cell, conns = insts[inst]
            for i in _cell(cell, inst).inputs:
                if i in conns:
                    out.append((f"{inst}/{i}", d))
    return out


def compare_netlists(source, final) -> list[str]:
    """Differences between the block's netlist and the flow's (6_final.v, which the flow writes without its tap
    and fill cells): the same ports, every instance of the block with its cell and every connection, no other
    instance, and the same drivers of each net with more than one driver."""
    src, fin = _module(source), _module(final)
    out = []
    if sorted(src.ports) != sorted(fin.ports):
        out.append(f"ports: block {sorted(src.ports)}, flow {sorted(fin.ports)}")
    got = {inst: (cell, conns) for cell, inst, conns in fin.instances}
    for cell, inst, conns in src.instances:
        if inst not in got:
            out.append(f"instance {inst} ({cell}) is not in the flow's netlist")
            continue
        gcell, gconns = got.pop(inst)
        if gcell != cell:
            out.append(f"instance {inst}: cell {cell} in the block, {gcell} in the flow's netlist")
        for pin in sorted(set(conns) | set(gconns)):
            a, b = conns.get(pin), gconns.get(pin)
            if a != b:
                out.append(f"instance {inst} pin {pin}: net {a or 'none'} in the block, {b or 'none'} in the flow's")
    for inst, (cell, _) in sorted(got.items()):
        out.append(f"instance {inst} ({cell}) of the flow's netlist is not in the block")
    want, have = shared_nets(src), shared_nets(fin)
    for net in sorted(set(want) | set(have)):
        if want.get(net) != have.get(net):
            out.append(f"net {net}: drivers {want.get(net, [])} in the block, {have.get(net, [])} in the flow's")
    return out
