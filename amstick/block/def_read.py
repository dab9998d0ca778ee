"""Readers of the flow's DEF, and a DEF written from an OpenROAD database.

Reads a DEF (units, rows, placed components) or an .odb (through openroad and
amstick/tools/tcl/flow_write_def.tcl); writes <stem>.amstick.def, the script and its log beside the .odb (or in
the folder given). Any section missing or a line not read is a CheckError.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from amstick.block import scripts
from amstick.tools import orfs
from amstick.util import CheckError, require_file


@dataclass
class Row:
    name: str
    x0: float      # um
    x1: float      # um (x0 + sites x step)
    y: float       # um


@dataclass
class DefData:
    units: int
    rows: dict[str, Row]
    components: list[tuple[str, str, str, float, float, str]]   # name, master, status, x, y (um), orient


def read_def(path: Path) -> DefData:
    """Units, rows and placed components of a DEF. CheckError on a missing or unreadable section, or a DEF without
    its END DESIGN line."""
    text = require_file(Path(path), "DEF").read_text()
    m = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if not m:
        raise CheckError(f"{path}: no UNITS DISTANCE MICRONS line")
    units = int(m.group(1))
    if not re.search(r"^END DESIGN\s*$", text, re.M):
        raise CheckError(f"{path}: no END DESIGN line (a DEF cut short)")
    rows: dict[str, Row] = {}
    for line in text.splitlines():
        if not line.startswith("ROW "):
            continue
        r = re.fullmatch(r"ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+(\d+)\s+BY\s+(\d+)"
                         r"\s+STEP\s+(\d+)\s+(\d+)\s*;\s*", line)
        if not r:
            raise CheckError(f"{path}: unreadable ROW line {line!r}")
        name, _, x, y, _, nx, ny, sx, _ = r.groups()
        if int(ny) != 1:
            raise CheckError(f"{path}: row {name} is not a horizontal row")
        if name in rows:
            raise CheckError(f"{path}: row {name} twice")
        rows[name] = Row(name, int(x) / units, (int(x) + int(nx) * int(sx)) / units, int(y) / units)
    if not rows:
        raise CheckError(f"{path}: no ROW lines")
    m = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not m:
        raise CheckError(f"{path}: no COMPONENTS section")
    want = int(m.group(1))
    comps = []
    for entry in m.group(2).split(";"):
        e = " ".join(entry.split())
        if not e:
            continue
        c = re.fullmatch(r"- (\S+) (\S+)(?: \+ SOURCE \S+)?(?: \+ (PLACED|FIXED|COVER) \( (-?\d+) (-?\d+) \) "
                         r"(N|S|E|W|FN|FS|FE|FW))?(?: \+ \S+(?: \S+)?)*", e)
        if not c:
            raise CheckError(f"{path}: unreadable component {e[:80]!r}")
        name, master, status, x, y, orient = c.groups()
        comps.append((name, master, status or "UNPLACED", int(x) / units if x else float("nan"),
                      int(y) / units if y else float("nan"), orient or ""))
    if len(comps) != want:
        raise CheckError(f"{path}: COMPONENTS says {want}, {len(comps)} read")
    return DefData(units, rows, comps)


def def_of(def_or_odb: Path, workdir: Path | None = None) -> Path:
    """The DEF itself, or a DEF written by openroad from an .odb (CheckError when openroad fails)."""
    p = Path(def_or_odb)
    if p.suffix == ".def":
        return require_file(p, "DEF")
    if p.suffix != ".odb":
        raise CheckError(f"{p}: neither a .def nor an .odb")
    require_file(p, "OpenROAD database")
    workdir = Path(workdir or p.parent)
    out = workdir / f"{p.stem}.amstick.def"
    out.unlink(missing_ok=True)
    script = scripts.write("flow_write_def.tcl", workdir / f"{p.stem}.write_def.tcl", ODB=p.resolve(),
                           DEF=out.resolve())
    orfs.openroad(script, cwd=workdir, log=workdir / f"{p.stem}.write_def.log")
    return require_file(out, "DEF written from the OpenROAD database")
