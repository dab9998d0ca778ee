"""The routed block's LVS reference: the flow's Verilog written as SPICE with the cells' CDL.

Reads the flow's 6_final.v (a flat gate-level module), each cell's CDL and the platform's pdn.tcl (its
add_global_connection lines tie the cell pins the Verilog leaves out); writes the reference SPICE file. Any
statement, connection or pin these readers cannot place is a CheckError.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from amstick.block.spec import _options
from amstick.util import CheckError, require_file


def global_connections(pdn_tcl: Path) -> list[tuple[str, str, str]]:
    """(net, instance pattern, pin pattern) of every add_global_connection in the platform's pdn.tcl."""
    out = []
    for n, line in enumerate(require_file(Path(pdn_tcl), "power grid script").read_text().splitlines(), 1):
        if not line.strip().startswith("add_global_connection"):
            continue
        w = [x.strip("{}") for x in line.split()]
        _, o, pos = _options(w[1:], {"-power", "-ground", "-defer_connection"},
                             {"-net", "-inst_pattern", "-pin_pattern", "-region"}, f"{pdn_tcl} line {n}")
        if pos or not {"-net", "-inst_pattern", "-pin_pattern"} <= set(o) or "-region" in o:
            raise CheckError(f"{pdn_tcl} line {n}: unreadable add_global_connection")
        out.append((o["-net"], o["-inst_pattern"], o["-pin_pattern"]))
    if not out:
        raise CheckError(f"{pdn_tcl}: no add_global_connection")
    return out


@dataclass
class VModule:
    name: str
    ports: list[str]
    instances: list[tuple[str, str, dict[str, str]]]    # cell, instance, pin -> net


def read_verilog(path: Path) -> VModule:
    """A flat gate-level Verilog module (the flow's 6_final.v). Anything but declarations and
    instances with named connections fails."""
    text = require_file(Path(path), "Verilog netlist").read_text()
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    mods = re.findall(r"\bmodule\b", text)
    if len(mods) != 1:
        raise CheckError(f"{path}: {len(mods)} modules, expected 1")
    m = re.fullmatch(r"\s*module\s+(\S+)\s*\(([^)]*)\)\s*;(.*)\bendmodule\s*", text, re.S)
    if not m:
        raise CheckError(f"{path}: unreadable module")
    name, ports = m.group(1), [p.strip() for p in m.group(2).split(",") if p.strip()]
    insts = []
    for stmt in m.group(3).split(";"):
        s = " ".join(stmt.split())
        if not s:
            continue
        if re.fullmatch(r"(input|output|inout|wire)\s+[\w\s,]+", s):
            continue
        i = re.fullmatch(r"(\w+)\s+(\S+)\s*\((.*)\)", s)
        if not i:
            raise CheckError(f"{path}: statement not read: {s[:80]!r}")
        cell, inst, body = i.groups()
        conns = {}
        for c in [c.strip() for c in body.split(",")]:
            cm = re.fullmatch(r"\.(\w+)\s*\(\s*([\w\\\[\]./]*)\s*\)", c)
            if not cm:
                raise CheckError(f"{path}: connection not read in {inst}: {c!r}")
            if not cm.group(2):
                raise CheckError(f"{path}: pin {cm.group(1)} of {inst} left open")
            conns[cm.group(1)] = cm.group(2)
        insts.append((cell, inst, conns))
    return VModule(name, ports, insts)


def cdl_subckts(path: Path) -> dict[str, tuple[list[str], str]]:
    """Subcircuits of a CDL/SPICE file: name -> (ports, text from .SUBCKT to .ENDS)."""
    lines = require_file(Path(path), "CDL").read_text().splitlines()
    out, cur, body, ports = {}, None, [], []
    for line in lines:
        t = line.split()
        if t and t[0].lower() == ".subckt":
            if cur is not None:
                raise CheckError(f"{path}: .SUBCKT {t[1]} inside {cur}")
            cur, body, ports = t[1], [line], [x for x in t[2:] if "=" not in x]
        elif cur is not None:
            body.append(line)
            if line.startswith("+") and len(body) == 2:
                ports += [x for x in line[1:].split() if "=" not in x]
            if t and t[0].lower() == ".ends":
                out[cur] = (ports, "\n".join(body) + "\n")
                cur = None
    if cur is not None:
        raise CheckError(f"{path}: .SUBCKT {cur} has no .ENDS")
    return out


def reference_spice(verilog: Path, cdl: dict[str, Path], pdn_tcl: Path, out: Path) -> Path:
    """The block's LVS reference: the flow's Verilog as a SPICE subcircuit, each cell pin that the Verilog
    leaves out tied to the net of the platform's global connections (pdn.tcl), plus each cell's CDL."""
    mod = read_verilog(verilog)
    rules = global_connections(pdn_tcl)
    power_nets = sorted({r[0] for r in rules})
    subs: dict[str, tuple[list[str], str]] = {}
    lines = [f"* {mod.name}: LVS reference from {Path(verilog).name} and the cells' CDL (amstick.block.reference)", ""]
    body = []
    for cell, inst, conns in mod.instances:
        if cell not in subs:
            if cell not in cdl:
                raise CheckError(f"no CDL for cell {cell} (instance {inst})")
            got = cdl_subckts(cdl[cell])
            if cell not in got:
                raise CheckError(f"{cdl[cell]}: no .SUBCKT {cell}")
            subs[cell] = got[cell]
        ports = subs[cell][0]
        extra = set(conns) - set(ports)
        if extra:
            raise CheckError(f"instance {inst}: pins {sorted(extra)} are not ports of {cell}'s CDL")
        nets = []
        for p in ports:
            if p in conns:
                nets.append(conns[p])
                continue
            hit = {net for net, ipat, ppat in rules
                   if re.fullmatch(ipat, inst) and re.search(ppat, p)}
            if len(hit) != 1:
                raise CheckError(f"instance {inst} pin {p}: {len(hit)} global connections ({sorted(hit)})")
            nets.append(hit.pop())
        body.append(f"X{inst} {' '.join(nets)} {cell}")
    for cell in sorted(subs):
        lines.append(subs[cell][1])
    lines.append(f".SUBCKT {mod.name} {' '.join(mod.ports + power_nets)}")
    lines += body
    lines += [f".ENDS {mod.name}", ""]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out
