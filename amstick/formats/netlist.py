"""Netlist side of a lab: export the CDL from the Hdl21 module, read SPICE/CDL, check devices.

Reads SPICE/CDL files (a lab's exported CDL, Magic's extraction, the kit's netlists); writes only the CDL an
export is asked for (`export_cdl`, run in the Hdl21 venv by amstick.formats.cdl). Standard library only (main
venv).

    python -m amstick.formats.netlist am_inv_1 [OUT.cdl]     # default OUT: build/netlist/<cell>/<cell>.cdl

The device check (`check_devices`) holds the library's device rules and the leakage recipe's netlist rules
(docs/latch-design.md, "Netlist checks"):

- every device's `l` equals the cell's stated channel length, read from the CDL's comment line
  `* stated channel length: 0.225 um (...)` that amstick.formats.cdl writes for a lab defining STATED_L; a CDL
  exported by amstick.formats.cdl with devices and no such line, a device without `l`, or an `l` that is not a
  plain number in um is a problem, never a match. A netlist that is no export of ours (Magic's extraction, a kit
  netlist) carries no stated length; its L is compared only when the caller passes `stated_l`;
- no series chain between a rail (VPWR, VGND) and any node has more than MAX_STACK devices (`series_chains`);
- the count of VDD-GND paths (`vdd_gnd_paths`) is computed for the report, not judged here.
"""
from __future__ import annotations

import os
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from amstick.layout import template
from amstick.util import BUILD, LABS, ROOT, CheckError, require_file

# Cards this reader understands. Any other card is an error, never skipped.
TOP_LEVEL_DOT_CARDS = {".option", ".options", ".global", ".end"}
PARASITIC_CARDS = {"c", "r"}           # Magic's ext2spice: C name n1 n2 value, R name n1 n2 value
MOS_NETS = 4                           # d g s b


@dataclass
class Device:
    name: str
    model: str
    nets: list[str]
    params: dict[str, str]
    line: int = 0                      # line of the card's first physical line


@dataclass
class Parasitic:
    name: str
    nets: list[str]
    value: str
    line: int = 0


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    parasitics: list[Parasitic] = field(default_factory=list)
    path: str = ""
    line: int = 0
    exported: bool = False             # the file says it is a CDL written by amstick.formats.cdl
    stated_l: str | None = None        # the stated channel length in um, as written in its comment line
    stated_line: int = 0


# ---------------------------------------------------------------- export

def hdl21_python() -> Path:
    env = os.environ.get("AMSTICK_HDL21_PYTHON")
    return Path(env) if env else ROOT / ".venv-hdl21" / "bin" / "python"


def lab_source(lab: str) -> Path:
    """A lab name (am_inv_1 -> labs/am_inv_1/am_inv_1.py) or a path to an Hdl21 .py file."""
    if lab.endswith(".py"):
        return Path(lab).resolve()
    return LABS / lab / f"{lab}.py"


def export_cdl(lab: str, out: Path | None = None) -> Path:
    """Write the CDL of a lab's Hdl21 module (run in the Hdl21 venv); return its path."""
    src = require_file(lab_source(str(lab)), "Hdl21 source of the lab")
    out = Path(out) if out else BUILD / "netlist" / src.stem / f"{src.stem}.cdl"
    out = out.resolve()
    py = hdl21_python()
    if not (py.is_file() and os.access(py, os.X_OK)):
        raise CheckError(f"Hdl21 venv python not found or not executable: {py} "
                         "(set AMSTICK_HDL21_PYTHON or create .venv-hdl21)")
    import tempfile
    from amstick.tools import runner
    (BUILD / "cdl_export").mkdir(parents=True, exist_ok=True)
    run_dir = Path(tempfile.mkdtemp(prefix=f"{src.stem}_", dir=BUILD / "cdl_export"))   # a folder per run
    runner.run([str(py), "-m", "amstick.formats.cdl", str(src), str(out)], cwd=run_dir,
               log=run_dir / "export.log", env={"PYTHONPATH": str(ROOT)}, errors=(r"^amstick\.formats\.cdl: error",),
               what=f"CDL export of {src}")
    return require_file(out, "exported CDL")


# ---------------------------------------------------------------- reading SPICE / CDL

def _strip_comment(text: str) -> str:
    """Drop a trailing `$ ...` or `; ...` comment (ngspice and CDL inline comments)."""
    for mark in (" $", "\t$", ";"):
        i = text.find(mark)
        if i >= 0:
            text = text[:i]
    return text.strip()


def _logical_lines(path: Path):
    """Yield (line number of the first physical line, text) with `+` continuations joined."""
    cur, cur_no = None, 0
    for no, raw in enumerate(path.read_text().splitlines(), start=1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if cur is None:
                raise CheckError(f"{path}:{no}: continuation line with nothing to continue")
            cur += " " + _strip_comment(s[1:])
            continue
        if cur is not None:
            yield cur_no, cur
        cur, cur_no = _strip_comment(s), no
    if cur is not None:
        yield cur_no, cur


def _split_params(tokens: list[str], where: str) -> tuple[list[str], dict[str, str]]:
    """Positional tokens, then key=value tokens; `key = value` with spaces is joined."""
    text = " ".join(tokens)
    for sp in (" = ", " =", "= "):
        text = text.replace(sp, "=")
    pos, params = [], {}
    for tok in text.split():
        if "=" in tok:
            key, _, val = tok.partition("=")
            if not key or not val:
                raise CheckError(f"{where}: bad parameter {tok!r}")
            params[key.lower()] = val
        elif params:
            raise CheckError(f"{where}: {tok!r} after the parameters")
        else:
            pos.append(tok)
    return pos, params


# The comment lines amstick.formats.cdl writes before a .SUBCKT: its header and the stated channel length
EXPORT_HEADER = re.compile(r"^\*\s*\S+: CDL exported from the Hdl21 module ")
STATED_L_COMMENT = re.compile(r"^\*\s*stated channel length\b", re.IGNORECASE)
STATED_L_VALUE = re.compile(r"^\*\s*stated channel length: (\d+\.\d+|\d+) um(?: \(.*\))?\s*$")


def _header_comments(path: Path) -> dict[int, tuple[bool, str | None, int]]:
    """For each .subckt line: (exported, stated length, its line) from the comment lines since the last .ends.
    A stated-length line that is not read exactly, a second one, or one with no .subckt after it raises."""
    out = {}
    exported, stated, stated_no = False, None, 0
    for no, raw in enumerate(path.read_text().splitlines(), start=1):
        s = raw.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            out[no] = (exported, stated, stated_no)
            exported, stated, stated_no = False, None, 0
        elif low.startswith(".ends"):
            exported, stated, stated_no = False, None, 0
        elif EXPORT_HEADER.match(s):
            exported = True
        elif STATED_L_COMMENT.match(s):
            m = STATED_L_VALUE.match(s)
            if not m:
                raise CheckError(f"{path}:{no}: stated channel length not read (want '* stated channel length: "
                                 f"0.225 um (...)'): {s!r}")
            if stated is not None:
                raise CheckError(f"{path}:{no}: a second stated channel length (the first on line {stated_no})")
            stated, stated_no = m.group(1), no
    if stated is not None:
        raise CheckError(f"{path}:{stated_no}: stated channel length with no .subckt after it")
    return out


def parse_spice(path) -> dict[str, Subckt]:
    """Read every .subckt of a SPICE/CDL file; any card it can't place raises CheckError."""
    path = require_file(Path(path), "netlist")
    headers = _header_comments(path)
    subs: dict[str, Subckt] = {}
    cur: Subckt | None = None
    for no, text in _logical_lines(path):
        where = f"{path}:{no}"
        tokens = text.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if cur is not None:
                raise CheckError(f"{where}: .subckt inside .subckt {cur.name} (line {cur.line})")
            ports, params = _split_params(tokens[1:], where)
            if not ports:
                raise CheckError(f"{where}: .subckt without a name")
            if params:
                raise CheckError(f"{where}: .subckt parameters are not read: {params}")
            if ports[0] in subs:
                raise CheckError(f"{where}: .subckt {ports[0]} defined twice")
            exported, stated, stated_no = headers.get(no, (False, None, 0))
            cur = Subckt(ports[0], ports[1:], path=str(path), line=no, exported=exported, stated_l=stated,
                         stated_line=stated_no)
        elif head == ".ends":
            if cur is None:
                raise CheckError(f"{where}: .ends without .subckt")
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1].lower() != cur.name.lower()):
                raise CheckError(f"{where}: {text!r} does not close .subckt {cur.name}")
            subs[cur.name] = cur
            cur = None
        elif head.startswith("."):
            if cur is not None or head not in TOP_LEVEL_DOT_CARDS:
                raise CheckError(f"{where}: card {tokens[0]} is not read here")
            if head == ".end":
                break
        elif cur is None:
            raise CheckError(f"{where}: device card outside any .subckt: {text!r}")
        elif head[0] in ("x", "m"):
            cur.devices.append(_device(tokens, where, no))
        elif head[0] in PARASITIC_CARDS:
            pos, params = _split_params(tokens, where)
            if len(pos) != 4 or params:
                raise CheckError(f"{where}: expected '{tokens[0][0]}name n1 n2 value': {text!r}")
            cur.parasitics.append(Parasitic(pos[0], pos[1:3], pos[3], no))
        else:
            raise CheckError(f"{where}: card type {tokens[0][0]!r} is not read here: {text!r}")
    if cur is not None:
        raise CheckError(f"{path}:{cur.line}: .subckt {cur.name} has no .ends")
    if not subs:
        raise CheckError(f"{path}: no .subckt in the file")
    return subs


def _device(tokens: list[str], where: str, no: int) -> Device:
    pos, params = _split_params(tokens, where)
    if len(pos) < 3:
        raise CheckError(f"{where}: device card needs a name, nets and a model: {' '.join(tokens)}")
    name, nets, model = pos[0], pos[1:-1], pos[-1]
    is_mos = pos[0][0].lower() == "m" or "fet" in model.lower()
    if is_mos and len(nets) != MOS_NETS:
        raise CheckError(f"{where}: transistor {name} has {len(nets)} nets, needs "
                         f"{MOS_NETS} (d g s b): {' '.join(tokens)}")
    return Device(name, model, nets, params, no)


def subckt_ports(path, cell: str) -> list[str]:
    """Port order of `cell` in a SPICE/CDL file."""
    subs = parse_spice(path)
    if cell not in subs:
        raise CheckError(f"{path}: no .subckt {cell} (found: {', '.join(sorted(subs))})")
    return list(subs[cell].ports)


# ---------------------------------------------------------------- device check

RAILS = ("VPWR", "VGND")           # the rails a series chain or a VDD-GND path starts from
MAX_STACK = 2                      # the leakage recipe's stacking factor: at most two devices in series
MAX_PATHS = 100000                 # a count above this is not a cell's: CheckError rather than a long walk
_PLAIN_UM = re.compile(r"^\d+(\.\d+)?$")


def _plain_um(text: str) -> Decimal | None:
    """A size written as a plain number in um (the CDL's and Magic's form), else None."""
    if not _PLAIN_UM.match(text.strip()):
        return None
    try:
        return Decimal(text.strip())
    except InvalidOperation:
        return None


def check_length(sub: Subckt, stated_l=None) -> list[str]:
    """Every device's `l` against the stated channel length: `stated_l` when given (um), else the CDL's own
    stated-length line. A CDL exported by amstick.formats.cdl with devices and no stated length is a problem;
    so is a device without `l` or with an `l` that is not a plain number in um. Problems as text."""
    where = f"{sub.path}:{sub.stated_line}" if sub.stated_line else sub.path
    stated = stated_l if stated_l is not None else sub.stated_l
    if stated is None:
        if sub.exported and sub.devices:
            return [f"{sub.name}: the CDL ({sub.path}) states no channel length (no '* stated channel length: "
                    f"... um' line; a lab defines STATED_L): the devices' L cannot be checked"]
        return []
    want = _plain_um(str(stated))
    if want is None or want <= 0:
        return [f"{sub.name}: stated channel length {stated!r} ({where}) is not a plain number in um"]
    problems = []
    for d in sub.devices:
        at = f"{sub.name}: {d.name} (line {d.line})"
        if "l" not in d.params:
            problems.append(f"{at}: no l: its channel length cannot be compared with the stated {want} um")
            continue
        got = _plain_um(d.params["l"])
        if got is None:
            problems.append(f"{at}: l={d.params['l']} is not a plain number in um")
        elif got != want:
            problems.append(f"{at}: l={d.params['l']} differs from the stated channel length {want} um")
    return problems


def _channels(sub: Subckt) -> list[tuple[str, str, str, str]]:
    """(name, one channel end, other end, gate) per transistor, parallel devices (same model, gate and channel
    ends, as a layout's fingers) merged into one, and devices with both channel ends on one net left out (they
    join nothing)."""
    seen, out = set(), []
    for d in sub.devices:
        if len(d.nets) != MOS_NETS:
            raise CheckError(f"{sub.name}: {d.name} (line {d.line}) has {len(d.nets)} nets, not d g s b")
        drain, gate, source, _b = d.nets
        if drain == source:
            continue
        key = (d.model.lower(), gate, frozenset((drain, source)))
        if key in seen:
            continue
        seen.add(key)
        out.append((d.name, drain, source, gate))
    return out


def series_chains(sub: Subckt) -> list[list[str]]:
    """Every series chain that starts at a rail (VPWR or VGND), as its devices' names from the rail.

    A series chain is a run of transistors joined channel to channel through inner nodes; an inner node is a net
    that touches exactly two channel terminals (drain or source, after merging parallel devices) and nothing
    else: no gate, no port. A chain ends at the first net that is not inner (a rail, a port, a gate's net, a net
    with three or more channel terminals)."""
    ch = _channels(sub)
    ports = set(sub.ports)
    gates = {d.nets[1] for d in sub.devices}
    ends: dict[str, list[int]] = {}
    for k, (_n, a, b, _g) in enumerate(ch):
        ends.setdefault(a, []).append(k)
        ends.setdefault(b, []).append(k)

    def inner(net: str) -> bool:
        return net not in ports and net not in RAILS and net not in gates and len(ends[net]) == 2

    chains = []
    for rail in RAILS:
        for k in ends.get(rail, []):
            chain, used, at = [ch[k][0]], {k}, rail
            nxt = ch[k][2] if ch[k][1] == rail else ch[k][1]
            while inner(nxt):
                k2 = next((j for j in ends[nxt] if j not in used), None)
                if k2 is None:
                    break
                used.add(k2)
                chain.append(ch[k2][0])
                nxt = ch[k2][2] if ch[k2][1] == nxt else ch[k2][1]
            chains.append(chain)
    return chains


def check_stacks(sub: Subckt, limit: int = MAX_STACK) -> list[str]:
    """A problem for each series chain from a rail with more than `limit` devices."""
    return [f"{sub.name}: series chain of {len(c)} devices from {rail_of(sub, c)} ({' - '.join(c)}): more than "
            f"{limit} in series" for c in series_chains(sub) if len(c) > limit]


def rail_of(sub: Subckt, chain: list[str]) -> str:
    first = next(d for d in sub.devices if d.name == chain[0])
    return next(n for n in (first.nets[0], first.nets[2]) if n in RAILS)


def vdd_gnd_paths(sub: Subckt) -> int:
    """The count of VDD-GND paths: simple paths from VPWR to VGND through transistor channels (each device
    entered at one channel end and left at the other, no net and no device twice, no rail in between), parallel
    devices merged as in `series_chains`. A gate is never part of a path. CheckError when a rail is missing or
    the count passes MAX_PATHS."""
    ch = _channels(sub)
    nets = {n for _k, a, b, _g in ch for n in (a, b)}
    for rail in RAILS:
        if rail not in nets:
            raise CheckError(f"{sub.name}: no channel on {rail}: VDD-GND paths cannot be counted")
    adj: dict[str, list[tuple[int, str]]] = {}
    for k, (_n, a, b, _g) in enumerate(ch):
        adj.setdefault(a, []).append((k, b))
        adj.setdefault(b, []).append((k, a))
    count = 0
    stack = [("VPWR", frozenset(["VPWR"]), frozenset())]
    while stack:
        net, seen_nets, seen_dev = stack.pop()
        for k, other in adj.get(net, []):
            if k in seen_dev or other in seen_nets:
                continue
            if other == "VGND":
                count += 1
                if count > MAX_PATHS:
                    raise CheckError(f"{sub.name}: more than {MAX_PATHS} VDD-GND paths: not counted")
                continue
            if other in RAILS:
                continue
            stack.append((other, seen_nets | {other}, seen_dev | {k}))
    return count


def check_devices(sub: Subckt, stated_l=None) -> list[str]:
    """Problems with the devices of one subcircuit (empty list: none found): the library's devices and their
    bodies, every L against the stated channel length (`check_length`), and no series chain from a rail longer
    than MAX_STACK (`check_stacks`)."""
    nfet, pfet = template.ALLOWED_DEVICES["n"], template.ALLOWED_DEVICES["p"]
    vgnd, vnb, vpb, vpwr = template.POWER_PINS
    problems = []
    for d in sub.devices:
        at = f"{sub.name}: {d.name} (line {d.line})"
        model = d.model.lower()
        if model not in (nfet, pfet):
            problems.append(f"{at}: model {d.model} is not allowed (allowed: {nfet}, {pfet})")
            continue
        if len(d.nets) != MOS_NETS:
            problems.append(f"{at}: {len(d.nets)} nets, a transistor has {MOS_NETS}")
            continue
        drain, _gate, source, body = d.nets
        if model == nfet:
            if body != vnb:
                problems.append(f"{at}: nfet body on {body}, must be {vnb}")
            if vpwr in (drain, source):
                problems.append(f"{at}: nfet with a terminal on {vpwr} (an nfet as pull-up)")
        else:
            if body != vpb:
                problems.append(f"{at}: pfet body on {body}, must be {vpb}")
            if vgnd in (drain, source):
                problems.append(f"{at}: pfet with a terminal on {vgnd} (a pfet as pull-down)")
    problems += check_length(sub, stated_l)
    problems += check_stacks(sub)
    return problems


def main(argv: list[str]) -> int:
    if len(argv) not in (1, 2):
        print("usage: python -m amstick.formats.netlist LAB [OUT.cdl]", file=sys.stderr)
        return 2
    out = export_cdl(argv[0], Path(argv[1]) if len(argv) == 2 else None)
    sub = parse_spice(out)
    cell = lab_source(argv[0]).stem
    problems = check_devices(sub[cell])
    for p in problems:
        print(p, file=sys.stderr)
    print(out)
    if sub[cell].devices:
        print(f"VDD-GND paths: {vdd_gnd_paths(sub[cell])}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))


# ---------------------------------------------------------------- *.PININFO (pin directions of a CDL)

PININFO_DIRECTION = {"I": "input", "O": "output", "B": "inout"}


def pininfo(path, cell: str) -> dict[str, str]:
    """Port -> direction (input, output, inout) from the `*.PININFO` line(s) of `.SUBCKT cell` (continuation `*+`
    lines too), the CDL convention I, O, B. The one reader of PININFO: the netlist check (amstick.layout.netcheck)
    and the LEF check (amstick.signoff.lef) both call it. CheckError when the subcircuit or its PININFO is
    missing, or an item is unreadable or names a port twice: never a pass."""
    path = Path(path)
    text = require_file(path, "netlist").read_text(errors="replace")
    inside = found_cell = found = False
    out: dict[str, str] = {}
    for no, raw in enumerate(text.splitlines(), 1):
        tok = raw.split()
        if not tok:
            continue
        head = tok[0].lower()
        if head == ".subckt":
            inside = len(tok) > 1 and tok[1] == cell
            found_cell = found_cell or inside
            continue
        if not inside:
            continue
        if head == ".ends":
            break
        if head == "*.pininfo" or (found and head == "*+"):
            found = True
            for item in tok[1:]:
                name, sep, code = item.rpartition(":")
                if not sep or not name or code.upper() not in PININFO_DIRECTION:
                    raise CheckError(f"{path}:{no}: unreadable *.PININFO item {item!r} (not NAME:I, NAME:O or NAME:B)")
                if name in out:
                    raise CheckError(f"{path}:{no}: *.PININFO gives port {name} twice (two directions)")
                out[name] = PININFO_DIRECTION[code.upper()]
        elif found and not raw.lstrip().startswith("*"):
            break
    if not found_cell:
        raise CheckError(f"{path}: no .SUBCKT {cell}")
    if not found:
        raise CheckError(f"{path}: .SUBCKT {cell} has no *.PININFO line: pin directions cannot be compared")
    return out
