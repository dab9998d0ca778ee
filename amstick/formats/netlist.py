"""Netlist side of a lab: export the CDL from the Hdl21 module, read SPICE/CDL, check devices.

Standard library only (main venv). The export itself runs in the Hdl21 venv (amstick.formats.cdl).

    python -m amstick.formats.netlist am_inv_1 [OUT.cdl]     # default OUT: build/netlist/<cell>/<cell>.cdl
"""
from __future__ import annotations

import os
import sys
from dataclasses import dataclass, field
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


def parse_spice(path) -> dict[str, Subckt]:
    """Read every .subckt of a SPICE/CDL file; any card it can't place raises CheckError."""
    path = require_file(Path(path), "netlist")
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
            cur = Subckt(ports[0], ports[1:], path=str(path), line=no)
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

def check_devices(sub: Subckt) -> list[str]:
    """Problems with the devices of one subcircuit (empty list: none found)."""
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
