"""The independent re-simulation's benches: deck heads, one ngspice run per deck, and reading what it printed.

Reads the cell's netlist and Liberty (through this package's own readers) and the kit's model library
(amstick.kit.MODEL_LIB, the section amstick.corners names for the corner); writes, per check, a work folder
<workdir>/<check>_<corner>/ holding the cell's .subckt block, the deck <tag>.cir and its log <tag>.log. ngspice
runs through amstick.tools.ngspice (one run folder per process, one thread, the deck's control block ends with
`echo AMSTICK_DONE`); the exit status, the end marker and the error lines are judged in amstick.tools.runner. The
values the deck printed are read here, by this package's own parser.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from amstick import util
from amstick.tools import ngspice, runner
from amstick.util import CheckError
from amstick.verify.resim.libreader import Liberty
from amstick.verify.resim.netlist import Subckt, read_subckt
from amstick.verify.resim.setup import MODEL_LIB, conditions

# --------------------------------------------------------------------------------------------
# ngspice
# --------------------------------------------------------------------------------------------

# Lines of ngspice's output that mean the run gave no usable figure: ngspice's own error patterns
# (amstick.tools.ngspice.ERRORS) and this bench's, which are wider (any "error", "failed", "not found", ...).
_BAD = re.compile(r"error|failed|timestep too small|singular matrix|no convergence|"
                  r"unknown subckt|could not find|not found",
                  re.IGNORECASE)
ERRORS = tuple(ngspice.ERRORS) + (_BAD,)
# .spiceinit lines besides num_threads=1 (which amstick.tools.ngspice writes): as the kit's spinit sets them
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"


def _model_section(corner) -> str:
    """The `.lib` line of the corner's section of the kit's combined model library, or CheckError."""
    section = conditions(corner).section
    lib = util.require_file(MODEL_LIB, "ngspice model library of the kit")
    if not re.fullmatch(r"[a-z_]+", section):
        raise CheckError(f"bad corner name {section!r}")
    if not re.search(rf"^\.lib\s+{section}\s*$", lib.read_text(errors="replace"), re.M | re.I):
        raise CheckError(f"corner {section!r} is not a section of {lib}")
    return f'.lib "{lib}" {section}'


def _check_liberty_conditions(lib: Liberty, vdd: float, temp: float):
    """The Liberty's nom_voltage and nom_temperature are those the bench runs (vdd, temp), or CheckError."""
    if not abs(lib.nom_voltage - vdd) <= 1e-6:
        raise CheckError(f"Liberty {lib.path}: nom_voltage {lib.nom_voltage} V, the bench runs {vdd} V")
    if not abs(lib.nom_temperature - temp) <= 1e-6:
        raise CheckError(f"Liberty {lib.path}: nom_temperature {lib.nom_temperature} C, "
                         f"the bench runs {temp} C")


def control(lines: list[str]) -> list[str]:
    """The deck's control block around `lines`, ending with the end marker, and the deck's end."""
    return [".control"] + list(lines) + [f"echo {runner.DONE_MARKER}", ".endc", ".end"]


def run_ngspice(deck: str, workdir: Path, tag: str) -> str:
    """Run one batch ngspice session (one thread, a run folder of its own under workdir) on `deck`, written
    to <workdir>/<tag>.cir; return its output (also in <workdir>/<tag>.log). ngspice missing from PATH, an exit
    status other than 0, no end marker or an error line raises CheckError (amstick.tools.runner). The deck is
    written before ngspice is looked up, so it can be read even when ngspice is missing."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{tag}.cir"
    deck_path.write_text(deck)
    r = ngspice.run(deck_path, workdir, workdir / f"{tag}.log", spiceinit=SPICEINIT, errors=ERRORS)
    return r.output


def _values(out: str, names: list[str], where: str) -> dict:
    """Pull `name = number` lines for each wanted name out of ngspice output."""
    got = {}
    for ln in out.splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)", ln)
        if m and m.group(1).lower() in names:
            try:
                got[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                raise CheckError(f"{where}: cannot read {ln!r}")
    missing = [n for n in names if n not in got]
    if missing:
        raise CheckError(f"{where}: no value for {', '.join(missing[:6])}"
                         f"{' ...' if len(missing) > 6 else ''}")
    bad = [n for n in names if not math.isfinite(got[n])]
    if bad:
        raise CheckError(f"{where}: non-finite value for {', '.join(bad)}")
    return got


# --------------------------------------------------------------------------------------------
# Deck pieces shared by the benches
# --------------------------------------------------------------------------------------------

def _pin_roles(sub: Subckt, lib: Liberty, cell: str) -> tuple[dict, dict]:
    """(signal pins -> direction, pg pins -> 'high'/'low'); every subckt port must be one of them."""
    pins = lib.pins(cell)
    pg = lib.pg_levels(cell)
    for p in sub.ports:
        if p not in pins and p not in pg:
            raise CheckError(f"netlist port {p} of {cell} is neither a Liberty pin nor a pg pin")
    for p in list(pins) + list(pg):
        if p not in sub.ports:
            raise CheckError(f"Liberty pin {p} of {cell} is not a port of the netlist's .subckt")
    for p, d in pins.items():
        if d not in ("input", "output"):
            raise CheckError(f"pin {p} of {cell} has direction {d!r}; only input/output are supported")
    return pins, pg


def _instance(sub: Subckt, k: str, nodes: dict) -> str:
    return f"x{k} " + " ".join(nodes[p] for p in sub.ports) + f" {sub.name}"


def _header(title: str, corner, sub_file: Path) -> list[str]:
    c = conditions(corner)
    return [f"* {title}", _model_section(c), f'.include "{sub_file}"', f".temp {c.temp:g}"]


def _setup(netlist, liberty, cell, corner, workdir, tag):
    """(Liberty, Subckt, work folder, .subckt file, Corner) of one check; the Liberty's conditions must be the
    corner's."""
    c = conditions(corner)
    lib = liberty if isinstance(liberty, Liberty) else Liberty(liberty)
    _check_liberty_conditions(lib, c.vdd, c.temp)
    sub = read_subckt(netlist, cell)
    workdir = Path(workdir).resolve() / f"{tag}_{c.name}"
    workdir.mkdir(parents=True, exist_ok=True)
    sub_file = workdir / f"{cell}.subckt.spice"
    sub_file.write_text(sub.text)
    return lib, sub, workdir, sub_file, c
