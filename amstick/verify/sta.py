"""OpenSTA read check: each Liberty reads with no error and no warning, a structural netlist links
with no black boxes, and a path through a chain of cells is reported with its slack.

  sta_check(lib, netlist, top, workdir, ...) -> StaResult      one Liberty
  check_libraries(libs, netlist, top, workdir, ...) -> results  every Liberty; fails if any fails

OpenSTA accepts unknown attributes and some malformed numbers silently (see the toolchain notes), so
each Liberty also goes through amstick.formats.liberty's parse_liberty and lint_liberty first.

Reads the Liberty, the netlist and the script template amstick/tools/tcl/sta_read_check.tcl; writes the filled
script and OpenSTA's log in the work folder. OpenSTA runs through amstick.tools.opensta (amstick.tools.runner):
a non-zero exit, a missing AMSTICK_DONE line or any line with "warning" or "error" in it is a CheckError.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from amstick.formats import liberty
from amstick.tools import opensta, runner
from amstick.util import CheckError, require_file, require_tool

CHAIN_NETLIST_TOP = "am_inv_1_chain4"
# OpenSTA's own error lines and, wider, any line that says "warning" or "error" anywhere
ERRORS = tuple(opensta.ERRORS) + (r"(?i)\b(warning|error)\b",)
TEMPLATE = "sta_read_check.tcl"
_ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
_SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
_STAGE = re.compile(r"^\s.*\s[v^]\s+(\S+)/(\S+)\s+\((\S+)\)\s*$")


@dataclass
class StaResult:
    lib: Path
    arrival_max: float
    slack_max: float
    arrival_min: float
    slack_min: float
    stages_max: list[tuple[str, str, str]]     # (instance, pin, cell) of each cell output on the max path
    log: Path


def sta_script(lib: Path, netlist: Path, top: str, period: float, input_transition: float,
               load: float) -> str:
    return runner.script(TEMPLATE, LIB=lib, NETLIST=netlist, TOP=top, PERIOD=f"{period:g}",
                         INPUT_TRANSITION=f"{input_transition:g}", LOAD=f"{load:g}")


def _section(text: str, start: str, end: str) -> list[str]:
    lines = text.splitlines()
    try:
        a = lines.index(start)
        b = lines.index(end, a + 1)
    except ValueError:
        raise CheckError(f"OpenSTA output lacks section {start}..{end}")
    return lines[a + 1:b]


def _path(lines: list[str], what: str) -> tuple[float, float, list]:
    arr = [float(m.group(1)) for ln in lines if (m := _ARRIVAL.match(ln))]
    slk = [(float(m.group(1)), m.group(2)) for ln in lines if (m := _SLACK.match(ln))]
    # the arrival time is printed twice: in the path, then negated in the slack sum
    if len(arr) != 2 or len(slk) != 1 or abs(arr[0] + arr[1]) > 1e-9:
        raise CheckError(f"OpenSTA {what} report: expected one path (arrival printed twice, one "
                         f"slack), found arrival lines {arr} and {len(slk)} slack lines")
    stages = [(m.group(1), m.group(2), m.group(3)) for ln in lines if (m := _STAGE.match(ln))]
    return arr[0], slk[0][0], stages


def sta_check(lib: Path, netlist: Path, top: str, workdir: Path, period: float = 10.0,
              input_transition: float = 0.1, load: float = 0.005,
              expect_cells: dict[str, int] | None = None) -> StaResult:
    """Run OpenSTA on one Liberty and netlist; raise CheckError on any warning, error, non-zero
    exit, missing report, Liberty lint problem, or (with expect_cells) a max path whose cell outputs
    differ in number from expect_cells ({cell: count})."""
    require_tool("sta")
    lib = require_file(Path(lib), "Liberty file").resolve()
    netlist = require_file(Path(netlist), "netlist").resolve()
    probs = liberty.lint_liberty(liberty.parse_liberty(lib))
    if probs:
        raise CheckError(f"{lib}: Liberty problems: " + "; ".join(probs[:10]))
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / f"sta_{lib.stem}.tcl"
    script.write_text(sta_script(lib, netlist, top, period, input_transition, load))
    log = workdir / f"sta_{lib.stem}.log"
    p = opensta.run(script, workdir, log, errors=ERRORS)
    amax, smax, stages = _path(_section(p.output, "AMSTICK_MAX", "AMSTICK_MIN"), "max")
    amin, smin, _ = _path(_section(p.output, "AMSTICK_MIN", runner.DONE_MARKER), "min")
    if not amax > 0:
        raise CheckError(f"OpenSTA on {lib}: max path arrival {amax} is not positive")
    if expect_cells is not None:
        got: dict[str, int] = {}
        for _inst, _pin, cell in stages:
            got[cell] = got.get(cell, 0) + 1
        if got != expect_cells:
            raise CheckError(f"OpenSTA on {lib}: max path passes cells {got}, expected {expect_cells}")
    return StaResult(lib, amax, smax, amin, smin, stages, log)


def check_libraries(libs: list[Path], netlist: Path, top: str, workdir: Path,
                    **kw) -> list[StaResult]:
    """sta_check on every Liberty; all are run, then CheckError names every one that failed."""
    if not libs:
        raise CheckError("no Liberty files given")
    results, fails = [], []
    for lib in libs:
        try:
            results.append(sta_check(lib, netlist, top, Path(workdir) / Path(lib).stem, **kw))
        except CheckError as e:
            fails.append(f"{Path(lib).name}: {e}")
    if fails:
        raise CheckError("OpenSTA check failed for " + " | ".join(fails))
    return results
