"""OpenSTA read check: each Liberty reads with no error and no warning, a structural netlist links
with no black boxes, and a path through a chain of cells is reported with its slack; and the three-state
check: OpenSTA times through a tri-state cell.

  sta_check(lib, netlist, top, workdir, ...) -> StaResult      one Liberty
  check_libraries(libs, netlist, top, workdir, ...) -> results  every Liberty; fails if any fails
  three_state_check(lib, workdir, netlist=THREE_STATE_NETLIST, top=..., instance=...) -> ThreeStateResult
                                                                one Liberty, one tri-state instance

The three-state check reads the instance's cell definition (amstick.cells): for every input with an arc to
the output, OpenSTA's `report_edges` must list exactly the definition's arcs with their roles (combinational,
"tristate enable", "tristate disable") and edges (an enable arc ends in Z1 and Z0, a disable arc in 0Z and
1Z, from the input edge its timing sense gives: rise for positive_unate, fall for negative_unate); and for every
arc and both output transitions `report_checks` must report one path through the input pin and the output
pin with those edges, whose delay over the instance equals the Liberty table of that arc (enable: cell_rise for
Z1, cell_fall for Z0; disable: cell_rise for 0Z, cell_fall for 1Z; combinational: cell_rise / cell_fall)
interpolated, as OpenSTA does, at the input pin's slew and the output's load printed in the same report
(within STA_DELAY_TOL: the report's 6 digits). The netlist used by the main job is THREE_STATE_NETLIST, two
am_einvp_1 on one bus: measured with OpenSTA 3.1.0, a Liberty whose tri-state output lacks its `three_state`
attribute still links and times with no warning, but the two bus drivers are then timed as parallel drivers
(A -> Z fall 0.0219 ns against the table's 0.0278 ns on a stand-in Liberty), which the delay comparison
catches; a disable arc without rise_transition / fall_transition gives OpenSTA's Warning 1210.

OpenSTA accepts unknown attributes and some malformed numbers silently (see the toolchain notes), so
each Liberty also goes through amstick.formats.liberty's parse_liberty and lint_liberty first.

Reads the Liberty, the netlist, the script templates amstick/tools/tcl/sta_read_check.tcl and
sta_three_state.tcl (each opening with sta_setup.tcl), and (three-state check) the instance's cell definition; writes the filled script and
OpenSTA's log in the work folder. OpenSTA runs through amstick.tools.opensta (amstick.tools.runner):
a non-zero exit, a missing AMSTICK_DONE line or any line with "warning" or "error" in it is a CheckError.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from amstick import cells as registry
from amstick.formats import liberty
from amstick.formats.verilog import arc_timing
from amstick.tools import opensta, runner
from amstick.util import ROOT, CheckError, require_file, require_tool

CHAIN_NETLIST_TOP = "am_inv_1_chain4"
# the netlist of the three-state check (two am_einvp_1 drivers on one bus) and the instance it looks at
THREE_STATE_NETLIST = ROOT / "tests" / "cases" / "charz" / "am_einvp_1_bus.v"
THREE_STATE_TOP = "am_einvp_1_bus"
THREE_STATE_INSTANCE = "u2"
THREE_STATE_TEMPLATE = "sta_three_state.tcl"
STA_DELAY_TOL = 2e-5     # ns: 6 printed digits of slew (ns) and load (pF) times the tables' slopes
ROLES = {"combinational": "combinational", "three_state_enable": "tristate enable",
         "three_state_disable": "tristate disable"}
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


SETUP_TEMPLATE = "sta_setup.tcl"


def setup_script(lib: Path, netlist: Path, top: str, period: float, input_transition: float, load: float) -> str:
    """The opening both STA scripts share (amstick/tools/tcl/sta_setup.tcl), filled."""
    return runner.script(SETUP_TEMPLATE, LIB=lib, NETLIST=netlist, TOP=top, PERIOD=f"{period:g}",
                         INPUT_TRANSITION=f"{input_transition:g}", LOAD=f"{load:g}")


def sta_script(lib: Path, netlist: Path, top: str, period: float, input_transition: float,
               load: float) -> str:
    return runner.script(TEMPLATE, SETUP=setup_script(lib, netlist, top, period, input_transition, load))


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


# ---------------------------------------------------------------------------------------------
# Three-state check
# ---------------------------------------------------------------------------------------------

_EDGE_HEAD = re.compile(r"^(\S+) -> (\S+) (.+?)\s*$")
_EDGE_ARC = re.compile(r"^\s+([v^]) -> (\S+)\s+\S+\s*$")
_ROW = re.compile(r"^\s*((?:-?\d+\.\d+\s+){3,4})([v^])\s+(\S+)/(\S+)\s+\((\S+)\)\s*$")


@dataclass
class ArcPath:
    tag: str              # <related>_<pin>_<arc type>_<output transition>
    in_slew: float        # ns, at the instance's input pin
    load: float           # pF, at the instance's output pin
    delay: float          # ns, over the instance, as OpenSTA reported it
    liberty: float        # ns, the Liberty table at (in_slew, load)
    arrival: float        # ns, at the path's end


@dataclass
class ThreeStateResult:
    lib: Path
    edges: dict           # {related pin: {role: {(input edge, output transition)}}}
    paths: list[ArcPath]
    log: Path


def expected_edges(cell: str) -> dict[str, dict[str, set[tuple[str, str]]]]:
    """{related: {role: {(input edge '^'/'v', output transition)}}} that OpenSTA should make from the
    definition's arcs, in report_edges' spelling."""
    out: dict = {}
    for arc in registry.get(cell).arcs:
        e = "^" if arc.sense == "positive_unate" else "v"
        if arc.type == "combinational":
            if arc.sense not in ("positive_unate", "negative_unate"):
                raise CheckError(f"{cell}: arc {arc.related}->{arc.pin}: sense {arc.sense} not checked here")
            pairs = {("^", "^"), ("v", "v")} if e == "^" else {("^", "v"), ("v", "^")}
        elif arc.type == "three_state_enable":
            pairs = {(e, "Z1"), (e, "Z0")}
        else:
            pairs = {(e, "0Z"), (e, "1Z")}
        out.setdefault(arc.related, {}).setdefault(ROLES[arc.type], set()).update(pairs)
    return out


def _out_edge(transition: str) -> str:
    """rise / fall at the output for a transition of report_edges' spelling (0Z counts as a rise, as the
    Liberty's disable cell_rise)."""
    return "rise" if transition in ("^", "Z1", "0Z") else "fall"


def _reports(cell: str) -> list[tuple[str, str, str, str, str, str]]:
    """(tag, input edge, related pin, output edge, arc type, Liberty table) of each path the check asks for."""
    out = []
    c = registry.get(cell)
    for arc in c.arcs:
        pairs = expected_edges(cell)[arc.related][ROLES[arc.type]]
        for ein, tr in sorted(pairs):
            oe = _out_edge(tr)
            name = {"^": "01", "v": "10"}.get(tr, tr)
            out.append((f"{arc.related}_{arc.pin}_{arc.type}_{name}", "rise" if ein == "^" else "fall",
                        arc.related, oe, arc.type, "cell_rise" if oe == "rise" else "cell_fall"))
    return out


def parse_edges(text: str) -> dict[str, set[tuple[str, str]]]:
    """{role: {(input edge, output transition)}} from report_edges output for one pin pair."""
    out: dict = {}
    role = None
    for ln in text.splitlines():
        if not ln.strip():
            continue
        m = _EDGE_HEAD.match(ln)
        if m and not ln.startswith(" "):
            role = m.group(3)
            out.setdefault(role, set())
            continue
        m = _EDGE_ARC.match(ln)
        if m and role is not None:
            out[role].add((m.group(1), m.group(2)))
            continue
        raise CheckError(f"OpenSTA report_edges line not understood: {ln!r}")
    return out


def interpolate(tab: liberty.Group, slew: float, load: float) -> float:
    """A delay table at (slew, load) by bilinear interpolation (extrapolation past the ends), as OpenSTA's
    table model; a scalar table gives its value."""
    has1 = any(n == "index_1" for n, _ in tab.complex)
    if not has1:
        rows = [liberty.floats(r) for r in tab.cplx("values")]
        if len(rows) != 1 or len(rows[0]) != 1:
            raise CheckError(f"{tab.type} line {tab.line}: a table without indices must hold one value")
        return rows[0][0]
    i1, i2, rows = liberty.table_values(tab)
    if len(i1) < 2 or len(i2) < 2:
        raise CheckError(f"{tab.type} line {tab.line}: fewer than two points on an index")

    def seg(xs, x):
        k = 0
        while k < len(xs) - 2 and x > xs[k + 1]:
            k += 1
        return k, (x - xs[k]) / (xs[k + 1] - xs[k])
    i, a = seg(i1, slew)
    j, b = seg(i2, load)
    return (rows[i][j] * (1 - a) * (1 - b) + rows[i + 1][j] * a * (1 - b) + rows[i][j + 1] * (1 - a) * b
            + rows[i + 1][j + 1] * a * b)


def _split_marked(text: str, marker: str) -> dict[str, list[str]]:
    """{tag: lines} of each 'marker tag' section (up to the next AMSTICK_ line)."""
    out: dict = {}
    cur = None
    for ln in text.splitlines():
        if ln.startswith("AMSTICK_"):
            parts = ln.split()
            cur = parts[1] if parts[0] == marker and len(parts) == 2 else None
            if cur is not None:
                if cur in out:
                    raise CheckError(f"OpenSTA output: section {marker} {cur} printed twice")
                out[cur] = []
            continue
        if cur is not None:
            out[cur].append(ln)
    return out


def three_state_check(lib: Path, workdir: Path, netlist: Path = THREE_STATE_NETLIST, top: str = THREE_STATE_TOP,
                      instance: str = THREE_STATE_INSTANCE, period: float = 10.0, input_transition: float = 0.1,
                      load: float = 0.005) -> ThreeStateResult:
    """OpenSTA times through the tri-state instance `instance` of `netlist`: every arc of its cell's
    definition found with its role and edges, and a path through each arc and output transition whose delay
    over the instance is the Liberty's. CheckError on any problem (and on anything sta_check fails on)."""
    require_tool("sta")
    lib = require_file(Path(lib), "Liberty file").resolve()
    netlist = require_file(Path(netlist), "netlist").resolve()
    g = liberty.parse_liberty(lib)
    probs = liberty.lint_liberty(g)
    if probs:
        raise CheckError(f"{lib}: Liberty problems: " + "; ".join(probs[:10]))
    m = re.search(rf"^\s*(\w+)\s+{re.escape(instance)}\s*\(", netlist.read_text(), re.M)
    if not m:
        raise CheckError(f"{netlist}: no instance {instance}")
    cell = m.group(1)
    c = registry.get(cell)
    if len(c.three_states) != 1:
        raise CheckError(f"{netlist}: instance {instance} is a {cell}, which has "
                         f"{len(c.three_states) or 'no'} tri-state output(s); the check takes a cell with one")
    out_pin = c.three_states[0][0]
    want_edges = expected_edges(cell)
    reports = _reports(cell)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / f"sta3_{lib.stem}.tcl"
    script.write_text(runner.script(
        THREE_STATE_TEMPLATE, SETUP=setup_script(lib, netlist, top, period, input_transition, load),
        INSTANCE=instance, OUTPUT=out_pin,
        RELATED=" ".join(want_edges), REPORTS=" ".join(f"{t} {ie} {rel} {oe}" for t, ie, rel, oe, _, _ in reports)))
    log = workdir / f"sta3_{lib.stem}.log"
    p = opensta.run(script, workdir, log, errors=ERRORS)
    where = f"OpenSTA on {lib} ({netlist.name}, {instance} {cell})"
    probs = []
    edge_text = _split_marked(p.output, "AMSTICK_EDGES")
    edges = {}
    for rel, want in want_edges.items():
        if rel not in edge_text:
            raise CheckError(f"{where}: no report_edges section for {rel}")
        edges[rel] = got = parse_edges("\n".join(edge_text[rel]))
        if got != want:
            probs.append(f"arcs {rel} -> {out_pin}: OpenSTA has {_fmt_edges(got)}, the definition gives "
                         f"{_fmt_edges(want)}")
    path_text = _split_marked(p.output, "AMSTICK_PATH")
    c_lib = liberty.find_cell(g, cell)
    paths = []
    for tag, ie, rel, oe, typ, tab in reports:
        if tag not in path_text:
            raise CheckError(f"{where}: no path section {tag}")
        lines = path_text[tag]
        if not any(ln.strip() for ln in lines) or any("No paths found" in ln for ln in lines):
            probs.append(f"{tag}: OpenSTA reports no path through {instance}/{rel} ({ie}) and "
                         f"{instance}/{out_pin} ({oe})")
            continue
        arrival, _slack, _stages = _path(lines, tag)
        rows = [(m.group(2), m.group(3), m.group(4), [float(x) for x in m.group(1).split()])
                for ln in lines if (m := _ROW.match(ln))]
        k_in = [k for k, r in enumerate(rows) if r[1] == instance and r[2] == rel]
        if len(k_in) != 1 or k_in[0] + 1 >= len(rows) or rows[k_in[0] + 1][1:3] != (instance, out_pin):
            probs.append(f"{tag}: the path does not pass {instance}/{rel} then {instance}/{out_pin}")
            continue
        r_in, r_out = rows[k_in[0]], rows[k_in[0] + 1]
        sym = {"rise": "^", "fall": "v"}
        if r_in[0] != sym[ie] or r_out[0] != sym[oe]:
            probs.append(f"{tag}: the path passes {instance}/{rel} {r_in[0]} and {instance}/{out_pin} "
                         f"{r_out[0]}, expected {sym[ie]} and {sym[oe]}")
            continue
        if len(r_in[3]) != 3 or len(r_out[3]) != 4:
            raise CheckError(f"{where}: {tag}: stage lines not understood (slew/cap columns)")
        slew_in = r_in[3][0]
        cap, delay = r_out[3][0], r_out[3][2]
        exp = interpolate(arc_timing(c_lib, out_pin, rel, typ).one(tab), slew_in, cap)
        paths.append(ArcPath(tag, slew_in, cap, delay, exp, arrival))
        if abs(delay - exp) > STA_DELAY_TOL:
            probs.append(f"{tag}: OpenSTA delay over {instance} {delay:.6f} ns, the Liberty's {typ} {tab} at "
                         f"({slew_in:g} ns, {cap:g} pF) is {exp:.6f} ns")
    if probs:
        raise CheckError(f"{where}: " + " | ".join(probs))
    return ThreeStateResult(lib, edges, paths, log)


def _fmt_edges(e: dict) -> str:
    return "; ".join(f"{role}: " + ", ".join(f"{a}->{b}" for a, b in sorted(pairs))
                     for role, pairs in sorted(e.items())) or "no arcs"
