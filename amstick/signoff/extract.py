"""Netlists from a Magic layout: the LVS netlist and a C-only parasitic netlist for ngspice.

Reads <mag_dir>/<cell>.mag (and any subcell from the same folder) and the Tcl templates
amstick/tools/tcl/extract_lvs.tcl / extract_pex.tcl; writes into the work folder the filled script, Magic's
log, the .ext files and the netlist. Magic runs through amstick.tools.magic (the kit's magicrc) and so under
amstick.tools.runner's rule. The cell is loaded by its full path, the cell's folder goes first on Magic's
search path (when its name has no blank or colon, which that path cannot hold) and `extract path` is the work
folder, so no .ext file lands beside the source .mag or beside a kit cell.

- `extract_lvs`: `extract all; ext2spice lvs; ext2spice` -> a `.subckt` with X-cards named
  `sky130_fd_pr__...` and sizes in um (the kit magicrc sets `ext2spice scale off`).
- `extract_pex`: `extract all; ext2spice cthresh 0` (not lvs mode) -> the same devices plus every coupling
  and substrate capacitance Magic extracts. It is C-ONLY: no wire resistance. The R+C netlist that
  `extresist` gives lists each net's capacitance to substrate with its coupling capacitance already folded
  in while still listing the coupling capacitors, so it overstates C (see the toolchain notes, "Magic",
  "Parasitics"); a delay from this netlist is a C-only figure and must be labelled so.

A run fails (CheckError) when the .mag is missing; by the runner's rule, when Magic is not on PATH, exits
with a status other than 0, does not print the end marker (runner.DONE_MARKER) or prints an error line
(ERRORS: Magic's own errors, "Creating new cell" instead of reading one, a cell that "couldn't be read");
when the cell was read from any folder other than the one given (Magic's silent substitution of a kit cell
of the same name); and when the netlist is missing, has no `.subckt` for the cell, no `.ends`, or no ports.
Ports come out in the order of the labels' `port N` indices; that order is read from the .mag and compared
with the `.subckt` line.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from amstick.tools import magic, runner
from amstick.util import CheckError, require_file

# Tcl templates in amstick/tools/tcl/, filled by runner.script.
TEMPLATES = {"lvs": "extract_lvs.tcl", "pex": "extract_pex.tcl"}

# Magic messages that mean the layout was not what was asked for, on top of amstick.tools.magic.ERRORS:
# the word "error" anywhere outside a path (e.g. "File am_inv_1 contained format error", after which Magic
# goes on with a partial cell; a folder named "..._error_..." is not a message), a cell that could not be
# read, and the usage text Magic prints instead of running a command it was given wrong options for
# ('The "lef" options are:'). The runner applies them with the exit status and the end marker.
ERRORS = magic.ERRORS + (
    r"(?i)(?:^|\s)[^\s/]*\berror\b[^\s/]*(?=\s|$)",
    r"couldn't be read",
    r'^The "\S+" options are:',
)
_READ_FROM = re.compile(r"^Cell (\S+) read from (?:path (.+)|current working directory)\s*$")


def mag_ports(mag: Path) -> list[str]:
    """Port names of a .mag in the order of their `port N` indices (a name with two indices fails)."""
    text = require_file(mag, "Magic layout").read_text()
    lines = text.splitlines()
    index: dict[str, int] = {}
    for i, line in enumerate(lines):
        m = re.match(r"^\s*port\s+(\d+)\b", line)
        if not m:
            continue
        if i == 0 or not re.match(r"^\s*[fr]label\s", lines[i - 1]):
            raise CheckError(f"{mag}: line {i + 1}: 'port' line not after a label line")
        name = lines[i - 1].split()[-1]
        n = int(m.group(1))
        if index.setdefault(name, n) != n:
            raise CheckError(f"{mag}: port {name} has two indices: {index[name]} and {n}")
    by_n: dict[int, str] = {}
    for name, n in index.items():
        if by_n.setdefault(n, name) != name:
            raise CheckError(f"{mag}: port index {n} is used by {by_n[n]} and {name}")
    return [by_n[n] for n in sorted(by_n)]


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Ports of `.subckt cell` in a SPICE/CDL file (continuation lines followed). CheckError if absent."""
    text = require_file(netlist, "netlist").read_text()
    # join continuation lines
    joined: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found = None
    for line in joined:
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            if found is not None:
                raise CheckError(f"{netlist}: two .subckt lines for {cell}")
            found = [t for t in tok[2:] if "=" not in t]
    if found is None:
        raise CheckError(f"{netlist}: no .subckt line for cell {cell}")
    if not any(l.split()[:1] and l.split()[0].lower() == ".ends" for l in joined):
        raise CheckError(f"{netlist}: no .ends line")
    return found


def check_read_from(log_text: str, cell: str, mag_dir: Path, log: Path | None = None) -> None:
    """CheckError unless Magic's log says `cell` was read, and every cell it read came from `mag_dir` (Magic
    silently loads a kit cell of the same name when a subcell is missing locally). The exit status, the end
    marker and the error lines are the runner's to check, before this."""
    where = f" (log {log})" if log else ""
    reads = [m for m in map(_READ_FROM.match, log_text.splitlines()) if m]
    if not any(m.group(1) == cell for m in reads):
        raise CheckError(f"Magic's log does not say where cell {cell} was read from{where}")
    for m in reads:
        src = m.group(2)
        if src is None or Path(src.strip()).resolve() != Path(mag_dir).resolve():
            raise CheckError(f"cell {m.group(1)} was read from {src or 'the work folder'}, "
                             f"not from {mag_dir}{where}")


def run_magic(template: str, cell: str, mag_dir: Path, workdir: Path, log: Path,
              **env) -> runner.ToolRun:
    """Magic in batch on the template `template` (amstick/tools/tcl/) written into `workdir`, with
    AMSTICK_CELL, AMSTICK_MAGDIR, AMSTICK_WORKDIR and `env` in its environment; the runner's rule (exit
    status, end marker, ERRORS), then check_read_from. Shared with amstick.signoff.lef."""
    mag_dir, workdir = Path(mag_dir).resolve(), Path(workdir).resolve()
    script = runner.write_script(template, workdir / template, DONE_MARKER=runner.DONE_MARKER,
                                 LOAD=runner.script("magic_load_cell.tcl"))
    r = magic.run(script, cwd=workdir, log=log, errors=ERRORS, what=f"Magic {template} of {cell}",
                  env={"AMSTICK_CELL": cell, "AMSTICK_MAGDIR": mag_dir, "AMSTICK_WORKDIR": workdir, **env})
    check_read_from(r.output, cell, mag_dir, r.log)
    return r


def _extract(mag_dir: Path, cell: str, workdir: Path, kind: str) -> Path:
    mag_dir = Path(mag_dir).resolve()
    workdir = Path(workdir).resolve()
    require_file(mag_dir / f"{cell}.mag", "Magic layout")
    workdir.mkdir(parents=True, exist_ok=True)
    if workdir == mag_dir:
        raise CheckError("the work folder must not be the layout's folder (.ext files would land there)")
    out = workdir / f"{cell}_{kind}.spice"
    for stale in (out, workdir / f"{cell}.ext"):
        stale.unlink(missing_ok=True)
    run_magic(TEMPLATES[kind], cell, mag_dir, workdir, workdir / f"extract_{kind}.log", AMSTICK_OUT=out.name)
    require_file(out, f"{kind} netlist")
    ports = subckt_ports(out, cell)
    if not ports:
        raise CheckError(f"{out}: .subckt {cell} has no ports")
    want = mag_ports(mag_dir / f"{cell}.mag")
    if ports != want:
        raise CheckError(f"{out}: port order {ports} differs from the labels' port indices {want}")
    return out


def extract_lvs(mag_dir: Path, cell: str, workdir: Path) -> Path:
    """LVS netlist of `cell` (X-cards, sizes in um) written to workdir/<cell>_lvs.spice."""
    return _extract(mag_dir, cell, workdir, "lvs")


def extract_pex(mag_dir: Path, cell: str, workdir: Path) -> Path:
    """C-only parasitic netlist (devices + all extracted C, no R) in workdir/<cell>_pex.spice."""
    return _extract(mag_dir, cell, workdir, "pex")


# Reading a GDS: Magic's error lines (amstick.tools.magic.ERRORS) and the template's own line for a Tcl error it caught
GDS_READ_ERRORS = magic.ERRORS + (r"^AMSTICK_TCL_ERROR",)


def gds_to_mag(gds: Path, top: str, mag_dir: Path, workdir: Path) -> Path:
    """Magic .mag files of every cell of `gds` (read with the kit's tech, amstick/tools/tcl/gds_to_mag.tcl) in a fresh
    mag_dir; returns mag_dir. The routed block's sign-off reads the flow's merged GDS with it, the datasheet a kit
    cell from the kit's GDS. A top cell missing from the GDS is a CheckError."""
    gds = require_file(Path(gds).resolve(), "GDS")
    mag_dir, workdir = Path(mag_dir).resolve(), Path(workdir).resolve()
    if mag_dir.exists():
        shutil.rmtree(mag_dir)
    mag_dir.mkdir(parents=True)
    script = runner.write_script("gds_to_mag.tcl", workdir / "gds_to_mag.tcl")
    magic.run(script, cwd=workdir, log=workdir / "gds_to_mag.log", errors=GDS_READ_ERRORS,
              env={"AMSTICK_GDS": str(gds), "AMSTICK_TOP": top, "AMSTICK_MAG_DIR": str(mag_dir)},
              what=f"Magic reading {gds.name}")
    require_file(mag_dir / f"{top}.mag", f"Magic view of {top} read from {gds.name}")
    return mag_dir
