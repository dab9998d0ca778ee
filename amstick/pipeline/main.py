"""The main job: build every lab from source into its views and run its sign-off gates.

Reads the labs (amstick.cells: labs/<cell>/<cell>.json, .py, .stick and the committed views), lib/*.lib and the
flow sources; writes a run folder build/main/ (one sub-folder per stage and cell), the report
build/report/build.md and its records as JSON, build/report/build.json (amstick.result.Record per gate, and a
verdict per cell: every gate of the cell ran in this run and passed). `python -m amstick unmet` reads that JSON:
a cell counts as built only when its gates ran and passed in the run that wrote it.

A sequential cell (a latch: amstick.cells) goes through netlist, layout, drc, lvs, lef, originality, pex, views
(its behavioural Verilog, compared with the committed one and run through the latch sequence in Icarus) and
function (the latch sequence on the extraction: amstick.verify.funcsim); the library's Liberty is characterized
without it, and its Liberty, re-simulation, datasheet and Verilog specify block are recorded as listed misses
naming their rows of the unmet list (SEQUENTIAL_LISTED); its verdict needs GATES_SEQUENTIAL.

Each stage is a function of a Build (the run folder and what earlier stages made) and the cells it works on.
A stage prints a line as it starts and ends for each cell; a tool that runs long prints a heartbeat
(amstick.tools.runner). `--cell X` limits the per-cell stages to X (stages over the whole library, such as the
Liberty, still take every logic cell); `--stage S` runs S and the stages it needs. `--update` copies the
regenerated views over the committed ones. `bench` runs the stages one by one in child processes and prints
wall time and peak memory per stage.
"""
from __future__ import annotations

import json
import shutil
import subprocess
import sys
import threading
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from amstick import cells as registry
from amstick import corners
from amstick.result import Record, md_cell
from amstick.util import BUILD, ROOT, CheckError, cores


def _names(logic: bool | None = None) -> list[str]:
    return [c.name for c in registry.all_cells() if logic is None or c.logic == logic]


def _characterized() -> list[str]:
    """The cells the library's Liberty characterizes: every logic cell but the sequential ones (their Liberty,
    with its latch and three-state arcs, is not built yet: SEQUENTIAL_LISTED)."""
    return [c.name for c in registry.all_cells() if c.logic and not c.sequential]


# What a sequential cell does not have yet, each with the row of the unmet list that says so (UNMET.md key): its
# Liberty (and so the Liberty-derived views: the independent re-simulation, the datasheet and the Verilog's
# specify block). Each is recorded as a listed miss while that row is open; a sequential cell missing from this
# table, or whose row is closed, fails instead.
SEQUENTIAL_LISTED = {
    "am_latz_1": {
        "liberty": ("latz:liberty", "its Liberty (latch group, latch and three-state arcs, setup, hold, pulse "
                                    "width) is not built: the library is characterized without it"),
        "resim": ("latz:resim", "no independent re-simulation: it checks a Liberty, and the cell has none"),
        "datasheet": ("latz:datasheet", "no datasheet: its figures come from the cell's Liberty, not built"),
        "specify": ("latz:specify", "its Verilog has no specify block: its specify block comes with its Liberty"),
    },
}


def sequential_miss(b: "Build", gate: str, c: str, what: str) -> None:
    """Record that sequential cell c lacks `what` (a key of SEQUENTIAL_LISTED): a listed miss naming its row of
    the unmet list while that row is open, else a failure (never a pass, never a silent skip)."""
    from amstick.pipeline import unmet
    key, text = SEQUENTIAL_LISTED.get(c, {}).get(what, (None, f"{what} is not built for the sequential cell {c}"))
    open_keys = {i.key for i in unmet.items(record=unmet.ALL_DEFINED_PASS) if not i.built()}
    if key in open_keys:
        b.listed_miss(gate, c, [f"listed miss {key}: {text}"])
    else:
        b.record(gate, c, [f"{text}; no open row of the unmet list names it" + (f" ({key} is closed)" if key else "")])


@dataclass
class Build:
    root: Path
    cells: list[str] = field(default_factory=list)      # the cells this run judges
    views: dict = field(default_factory=dict)           # cell -> gen.LayoutViews
    cdl: dict = field(default_factory=dict)             # cell -> regenerated CDL
    lef: dict = field(default_factory=dict)
    pex: dict = field(default_factory=dict)
    libs: dict = field(default_factory=dict)            # corner -> regenerated Liberty
    verilog: dict = field(default_factory=dict)
    datasheets: dict = field(default_factory=dict)
    records: list = field(default_factory=list)         # amstick.result.Record
    stages_run: list = field(default_factory=list)

    def record(self, gate, cell, problems, corner=None, log=None):
        self.records.append(Record.from_problems(gate, cell, problems, corner, log))

    def listed_miss(self, gate, cell, details):
        self.records.append(Record(gate, cell, "listed miss", list(details)))

    @property
    def logic(self) -> list[str]:
        return [c for c in self.cells if registry.get(c).logic]

    @property
    def results(self):
        """(gate, cell, ok, details) per record, for callers of the earlier tuple form."""
        return [(r.gate, r.cell, r.ok, r.details) for r in self.records]


_SAY = threading.Lock()


def say(msg: str) -> None:
    """One whole line on stdout (stages of several cells print at once)."""
    with _SAY:
        sys.stdout.write(f"amstick build: {msg}\n")
        sys.stdout.flush()


def per_cell(b: Build, stage: str, cells: list, fn, owner: str | None = None) -> None:
    """Run fn(cell) for each cell, several at once (each tool run in a folder of its own), with a line as each
    starts and ends. An exception in one cell is recorded as that cell's error; the others go on."""
    def one(c):
        # a job is a cell, or a (cell, corner) pair; a library stage's job is a corner
        label = c if isinstance(c, str) else " ".join(c)
        who = owner or (c if isinstance(c, str) else c[0])
        t0 = time.monotonic()
        say(f"[{stage}] {label}: start")
        try:
            fn(c)
            say(f"[{stage}] {label}: end ({time.monotonic() - t0:.1f} s)")
        except CheckError as e:
            b.records.append(Record(f"stage {stage}", who, "error", [str(e)]))
            say(f"[{stage}] {label}: could not run ({time.monotonic() - t0:.1f} s): {e}")
        except Exception as e:  # a crash is recorded as an error of that cell's stage, never a pass
            b.records.append(Record(f"stage {stage}", who, "error", [repr(e), traceback.format_exc(limit=4)]))
            say(f"[{stage}] {label}: crashed: {e!r}")
    workers = max(1, min(len(cells), cores()))
    with ThreadPoolExecutor(max_workers=workers) as ex:
        list(ex.map(one, cells))


def _same(a: Path, b: Path, what: str) -> list[str]:
    if not Path(a).is_file():
        return [f"committed {what} {a} is missing"]
    return [] if Path(a).read_text() == Path(b).read_text() else [f"committed {what} {a} differs from regenerated {b}"]


# ------------------------------------------------------------------------------------------------- stages

def s_netlist(b: Build, cells: list[str]):
    from amstick.formats import netlist

    def one(c):
        out = netlist.export_cdl(c, b.root / "cdl" / f"{c}.cdl")
        b.cdl[c] = out
        b.record("cdl equals the Hdl21 export", c, _same(registry.get(c).view(".cdl"), out, "CDL"))
        b.record("definition agrees with the CDL", c, registry.check_against_cdl(registry.get(c), out))
        if registry.get(c).logic:
            sub = netlist.parse_spice(out)[c]
            probs = netlist.check_devices(sub)
            # the leakage recipe's "fewest VDD-GND paths": counted (docs/latch-design.md), reported, not judged
            paths = f"VDD-GND paths: {netlist.vdd_gnd_paths(sub)} (reported, not judged)"
            b.records.append(Record("netlist devices", c, "fail" if probs else "pass", probs + [paths]))
    per_cell(b, "netlist", cells, one)


def s_layout(b: Build, cells: list[str]):
    from amstick.layout import gen

    def one(c):
        v = gen.build_layout(c, out=b.root / "cells" / c, netlist=b.cdl.get(c))
        b.views[c] = v
        b.record("mag equals the stick file's", c, _same(registry.get(c).view(".mag"), v.mag, ".mag"))
        width_beside_hs(b, c)
    per_cell(b, "layout", cells, one)


# Widths above the kit's hs cell that stand on the unmet list (UNMET.md key per cell)
WIDTH_LISTED = {"am_einvp_1": "cell:am_einvp_1-sites"}


def width_beside_hs(b: Build, c: str) -> None:
    """The cell's width in sites and its area beside its nearest sky130_fd_sc_hs cell's (definition key
    nearest_hs, the kit's width read from the sky130hs LEF): a pass when no wider, a listed miss when wider and
    on the unmet list, a failure otherwise. The summed width of the definition's same_job_hs cells (the kit's
    cells that together do the cell's job) is reported beside them and not judged."""
    from amstick.pipeline import unmet
    cell = registry.get(c)
    if not cell.nearest_hs:
        return
    kit_sites = unmet.hs_sites(cell.nearest_hs)
    from amstick.layout import template as T

    def area(sites):
        return f"{sites * T.SITE_W * T.ROW_H:.2f} um2"
    text = f"{c} {cell.sites} sites ({area(cell.sites)}), {cell.nearest_hs} {kit_sites} sites ({area(kit_sites)})"
    if cell.same_job_hs:
        job = sum(unmet.hs_sites(k) for k in cell.same_job_hs)
        text += (f"; the kit's cells doing the same job, {' + '.join(cell.same_job_hs)}: {job} sites "
                 f"({area(job)}), reported")
    gate = "width beside the kit's hs cell"
    open_keys = {i.key for i in unmet.items(record=unmet.ALL_DEFINED_PASS) if not i.built()}
    if cell.sites <= kit_sites:
        b.records.append(Record(gate, c, "pass", [text]))
    elif WIDTH_LISTED.get(c) in open_keys:
        b.listed_miss(gate, c, [f"listed miss {WIDTH_LISTED[c]}: {text}"])
    else:
        b.record(gate, c, [f"wider than the kit's hs cell: {text}"])


def ensure_views(b: Build, names: list[str]) -> None:
    """Layouts of cells that a stage needs beside the cells it judges (the tap and fill in the DRC rows, every
    cell of the block), built into this run's folder from their stick files."""
    from amstick.layout import gen
    for c in names:
        if c not in b.views:
            b.views[c] = gen.build_layout(c, out=b.root / "cells" / c)


def s_drc(b: Build, cells: list[str]):
    from amstick.signoff import drc
    tap, fill = registry.tap().name, registry.fill().name
    ensure_views(b, [tap, fill])

    def one(c):
        # every cell between taps, in the flipped 2 x 3 array and in the mixed rows with the kit's hs cells
        # (amstick.signoff.drc.arrangements, shared with the grader); a logic cell also with each other logic
        # cell on both sides; a physical-only cell also in rows of its own beside a logic cell
        others = tuple(n for n in _names(logic=True) if n != c) if registry.get(c).logic else ()
        ensure_views(b, list(others))
        arr = dict(drc.arrangements(c, tap, others))
        if not registry.get(c).logic:
            logic = _names(logic=True)[0]
            ensure_views(b, [logic])
            arr["physical_rows"] = [[tap, fill, logic, fill, tap], [tap, logic, fill, logic, tap]]
        mags = {k: v.mag for k, v in b.views.items()}
        gds = {k: v.gds for k, v in b.views.items()}
        for name, rows in arr.items():
            m, k = drc.rows_drc(rows, f"{c}_{name}", mags, gds, b.root / "drc" / c / name)
            b.record(f"Magic drc(full) {name}", c, drc.describe(m, "Magic"), log=m.log)
            b.record(f"KLayout deck {name}", c, drc.describe(k, "KLayout"), log=k.log)
    per_cell(b, "drc", cells, one)


def s_lvs(b: Build, cells: list[str]):
    from amstick.signoff import extract, lvs

    def one(c):
        d = b.root / "lvs" / c
        if registry.get(c).logic:
            probs = lvs.check_cell(b.views[c].dir, c, b.cdl[c], d)
        else:
            probs = physical_lvs(extract.extract_lvs(b.views[c].dir, c, d), b.cdl[c], c)
        b.record("LVS", c, probs, log=d)
    per_cell(b, "lvs", cells, one)


def physical_lvs(layout_spice: Path, cdl: Path, cell: str) -> list[str]:
    """netgen reports 'Not checked' for a cell with no devices, so a physical-only cell is compared directly:
    no device on either side and the same ports in the same order. Its connections to the rails are checked
    in the routed block's LVS."""
    from amstick.formats import netlist
    a = netlist.parse_spice(layout_spice).get(cell)
    r = netlist.parse_spice(cdl).get(cell)
    if a is None or r is None:
        raise CheckError(f"no subckt {cell} in {layout_spice if a is None else cdl}")
    probs = []
    if a.devices or r.devices:
        probs.append(f"a physical-only cell has devices: layout {len(a.devices)}, CDL {len(r.devices)}")
    if a.ports != r.ports:
        probs.append(f"ports: layout {a.ports}, CDL {r.ports}")
    return probs


def s_lef(b: Build, cells: list[str]):
    from amstick.signoff import lef

    def one(c):
        path = lef.write_lef(b.views[c].dir, c, b.root / "lef" / c)
        b.lef[c] = path
        probs = list(lef.check_lef(path, b.views[c].mag, c).reasons)
        committed = registry.get(c).view(".lef")
        probs += lef.lef_diff(committed, path) if committed.is_file() else [f"committed LEF {committed} is missing"]
        b.record("LEF", c, probs)
    per_cell(b, "lef", cells, one)


# Listed misses of the originality check (UNMET.md keys), each with the only kit cell it may equal.
ORIGINALITY_LISTED = {"am_fill_1": ("orig:am_fill_1", ("sky130_fd_sc_hs", "sky130_fd_sc_hs__fill_1"))}


def s_originality(b: Build, cells: list[str]):
    from amstick.pipeline import unmet
    from amstick.signoff import originality
    open_keys = {i.key for i in unmet.items(record=unmet.ALL_DEFINED_PASS) if not i.built()}

    def one(c):
        res = originality.originality(b.views[c].gds, c)
        copies = [(m.kit_lib, m.kit_cell) for m in res.copies()]
        if res.compared == 0:
            b.record("originality", c, [f"no kit cell of the size of {c} was compared: nothing decided"])
        elif not copies:
            b.record("originality", c, [])
        elif c in ORIGINALITY_LISTED and ORIGINALITY_LISTED[c][0] in open_keys \
                and copies == [ORIGINALITY_LISTED[c][1]]:
            b.listed_miss("originality", c, [f"listed miss {ORIGINALITY_LISTED[c][0]}: {res.summary()}"])
        else:
            b.record("originality", c, [res.summary()])
    per_cell(b, "originality", cells, one)


def s_pex(b: Build, cells: list[str]):
    from amstick.signoff import extract

    def one(c):
        b.pex[c] = extract.extract_pex(b.views[c].dir, c, b.root / "pex" / c)
    per_cell(b, "pex", [c for c in cells if registry.get(c).logic], one)


def s_liberty(b: Build, cells: list[str]):
    """The library's Liberty at every corner (amstick.corners), from the extraction of every logic cell it
    characterizes (_characterized: not the sequential cells, each of which gets a listed miss): a library stage,
    so the cells outside --cell are extracted too."""
    from amstick.formats import liberty
    for c in cells:
        if registry.get(c).sequential:
            sequential_miss(b, "Liberty", c, "liberty")
    missing = [c for c in _characterized() if c not in b.pex]
    if missing:
        ensure_views(b, missing)
        s_pex(b, missing)

    def one(corner):
        cor = corners.get(corner)
        out = b.root / "lib" / f"{cor.library_name}.lib"
        b.libs[corner] = liberty.build_library(corner, out, netlists={c: b.pex[c] for c in _characterized()},
                                               workdir=b.root / "charz" / corner)
        committed = liberty.lib_path(corner)
        probs = liberty.compare_liberty(committed, out) if committed.is_file() else [f"{committed} is missing"]
        b.record(f"Liberty {corner} within 1 % / 0.5 ps of regenerated", "library", probs, corner=corner)
    per_cell(b, "liberty", list(corners.CORNERS), one, owner="library")


def liberty_committed(corner: str) -> Path:
    from amstick.formats import liberty
    return liberty.lib_path(corner)


def s_views(b: Build, cells: list[str]):
    from amstick.formats import verilog
    from amstick.verify import sta

    def one(c):
        v = verilog.write_verilog(c, liberty_committed(corners.TYPICAL), b.root / "verilog" / f"{c}.v")
        b.verilog[c] = v
        committed = registry.get(c).view(".v")
        probs = _same(committed, v, "Verilog")
        if registry.get(c).sequential:
            # a behavioural latch, no Liberty: the latch sequence in Icarus against the definition
            probs += verilog.check_sequential_verilog(committed, c, b.root / "verilog" / c)
            sequential_miss(b, "Verilog specify block", c, "specify")
        else:
            probs += verilog.check_verilog(committed, liberty_committed(corners.TYPICAL), c, b.root / "verilog" / c)
        b.record("Verilog", c, probs)
    per_cell(b, "views", [c for c in cells if registry.get(c).logic], one)
    chain = ROOT / "tests" / "cases" / "charz" / "am_inv_1_chain4.v"
    for corner in corners.CORNERS:
        try:
            sta.sta_check(liberty_committed(corner), chain, "am_inv_1_chain4", b.root / "sta" / corner)
            b.record(f"OpenSTA reads Liberty {corner}", "library", [], corner=corner)
        except CheckError as e:
            b.record(f"OpenSTA reads Liberty {corner}", "library", [str(e)], corner=corner)
        # two am_einvp_1 on one bus: OpenSTA finds the definition's three-state arcs and times through each
        name = f"OpenSTA times through the tri-state cell, Liberty {corner}"
        try:
            sta.three_state_check(liberty_committed(corner), b.root / "sta3" / corner)
            b.record(name, "library", [], corner=corner)
        except CheckError as e:
            b.record(name, "library", [str(e)], corner=corner)


def s_function(b: Build, cells: list[str]):
    from amstick.verify import funcsim

    def one(c):
        cell = registry.get(c)
        # a sequential cell runs the latch sequence (amstick.verify.funcsim.check_sequence) instead of the vectors
        r = funcsim.check_function(b.pex[c], cell.view(".v"), c, list(cell.port_names), list(cell.inputs),
                                   list(cell.outputs), b.root / "func" / c)
        if r.ok and not r.rows:
            raise CheckError(f"{c}: the function check compared nothing")
        b.record("function of the extracted netlist at every corner", c, r.problems)
    per_cell(b, "function", [c for c in cells if registry.get(c).logic], one)


# table points re-simulated for every arc: the four corners of the 3 x 3 table and its middle
RESIM_POINTS = [(0, 0), (0, 2), (1, 1), (2, 0), (2, 2)]


# The row of the unmet list under which the comparison at the block's points (input transition and load of the block
# specification, against OpenSTA's interpolation) is a listed miss while it fails; with that row closed it fails.
BLOCK_POINT_LISTED = "find:between-grid"


def s_resim(b: Build, cells: list[str]):
    for c in cells:
        if registry.get(c).sequential:
            sequential_miss(b, "independent re-simulation", c, "resim")
    jobs = [(c, corner) for c in cells if c in _characterized() for corner in corners.CORNERS]

    from amstick.block import spec as block_spec
    from amstick.pipeline import unmet
    from amstick.verify import resim
    block = resim.block_points(block_spec.read_spec())
    open_keys = {i.key for i in unmet.items(record=unmet.ALL_DEFINED_PASS) if not i.built()}

    def one(job):
        c, corner = job
        w = b.root / "resim" / c / corner
        # every Liberty entry type of the cell against amstick.verify.resim's independent benches, and each
        # combinational arc at the routed block's points against OpenSTA's figures from the Liberty
        probs = resim.resim_cell(b.pex[c], liberty_committed(corner), c, corner, w, RESIM_POINTS, block)
        at_block = [p for p in probs if p.startswith(f"{resim.BLOCK_CHECK}:")]
        b.record(f"independent re-simulation {corner}", c, [p for p in probs if p not in at_block], corner=corner,
                 log=w / "resim_report.txt")
        gate = f"re-simulation at the block's points {corner}"
        if at_block and BLOCK_POINT_LISTED in open_keys:
            b.listed_miss(gate, c, [f"listed miss {BLOCK_POINT_LISTED}: the table grid interpolates off the "
                                    "simulation there"] + at_block)
        else:
            b.record(gate, c, at_block, corner=corner, log=w / "resim_report.txt")
    per_cell(b, "resim", jobs, one)


def s_datasheet(b: Build, cells: list[str]):
    from amstick.characterize import datasheet

    def one(c):
        out = datasheet.build(c, b.root / "datasheet" / f"{c}_datasheet.md", b.root / "datasheet" / c)
        b.record("datasheet equals the committed one", c, _same(registry.get(c).view("_datasheet.md"), out,
                                                                 "datasheet"))
        b.datasheets[c] = out
    for c in cells:
        if registry.get(c).sequential:
            sequential_miss(b, "datasheet", c, "datasheet")
    per_cell(b, "datasheet", [c for c in cells if c in _characterized()], one)


def s_flow(b: Build, cells: list[str]):
    from amstick.block import flow
    from amstick.signoff import lef
    names = _names()
    ensure_views(b, names)
    for c in names:
        if c not in b.lef:
            b.lef[c] = lef.write_lef(b.views[c].dir, c, b.root / "lef" / c)
    say("[flow] block: start")
    t0 = time.monotonic()
    r = flow.run_block(b.root / "flow", cells={c: b.views[c] for c in names}, lefs=b.lef,
                       libs=[liberty_committed(corners.TYPICAL)])
    b.record("routed block (am_chain)", "block", r.problems, log=b.root / "flow")
    say(f"[flow] block: end ({time.monotonic() - t0:.1f} s)")


@dataclass(frozen=True)
class Stage:
    name: str
    fn: object
    needs: tuple[str, ...]
    per_cell: bool = True       # False: a stage of the block (runs only when asked for or with every cell)


STAGES = [
    Stage("netlist", s_netlist, ()),
    Stage("layout", s_layout, ("netlist",)),
    Stage("drc", s_drc, ("layout",)),
    Stage("lvs", s_lvs, ("layout",)),
    Stage("lef", s_lef, ("layout",)),
    Stage("originality", s_originality, ("layout",)),
    Stage("pex", s_pex, ("layout",)),
    Stage("liberty", s_liberty, ("pex",)),
    Stage("views", s_views, ()),
    Stage("function", s_function, ("pex",)),
    Stage("resim", s_resim, ("pex",)),
    Stage("datasheet", s_datasheet, ()),
    Stage("flow", s_flow, (), per_cell=False),
]
STAGE_NAMES = [s.name for s in STAGES]

# the gates a cell must pass in one run to count as built (amstick.pipeline.unmet)
GATES_LOGIC = ("netlist", "layout", "drc", "lvs", "lef", "originality", "pex", "liberty", "views", "function",
               "resim", "datasheet")
# a sequential cell: the gates built for it so far; its Liberty and the views made from it (the re-simulation,
# the datasheet, the Verilog's specify block) are listed misses (SEQUENTIAL_LISTED) on the unmet list
GATES_SEQUENTIAL = ("netlist", "layout", "drc", "lvs", "lef", "originality", "pex", "views", "function")
GATES_PHYSICAL = ("netlist", "layout", "drc", "lvs", "lef", "originality")


def gates_for(cell: str) -> tuple[str, ...]:
    c = registry.get(cell)
    return GATES_SEQUENTIAL if c.sequential else GATES_LOGIC if c.logic else GATES_PHYSICAL


def plan(stages: list[str] | None) -> list[Stage]:
    """The stages to run, in order: the ones asked for and every stage they need (all when none is named)."""
    if not stages:
        return list(STAGES)
    unknown = [s for s in stages if s not in STAGE_NAMES]
    if unknown:
        raise CheckError(f"unknown stage(s) {unknown} (stages: {', '.join(STAGE_NAMES)})")
    want = set()

    def add(n):
        if n not in want:
            want.add(n)
            for d in next(s for s in STAGES if s.name == n).needs:
                add(d)
    for s in stages:
        add(s)
    return [s for s in STAGES if s.name in want]


def run_stages(b: Build, names=None) -> None:
    """Run the planned stages on b.cells. A stage that cannot run at all is recorded and stops the run."""
    for st in plan(names):
        if not st.per_cell and names is None and set(b.cells) != set(_names()):
            b.records.append(Record(f"stage {st.name}", "block", "not run",
                                    ["not run: the block is built only when every cell is, or with --stage"]))
            continue
        try:
            st.fn(b, list(b.cells))
            b.stages_run.append(st.name)
        except CheckError as e:
            b.records.append(Record(f"stage {st.name}", "-", "error", [str(e)]))
            raise
        except Exception as e:
            b.records.append(Record(f"stage {st.name}", "-", "error", [repr(e), traceback.format_exc(limit=4)]))
            raise


def verdicts(b: Build) -> dict:
    """Per cell: the gates it needs (gates_for), which ran, which failed, and `passed` (every needed gate ran in
    this run and no record of the cell, of the library (for a logic cell the library characterizes; a
    sequential cell is not in it) or of the run as a whole ("-": a stage that could not run) failed; a listed
    miss is on UNMET.md already). The block's own records fail the run, not a cell."""
    lib_bad = [r.gate for r in b.records if r.cell == "library" and r.status in ("fail", "error")]
    run_bad = [r.gate for r in b.records if r.cell == "-" and r.status in ("fail", "error")]
    out = {}
    for c in b.cells:
        need = gates_for(c)
        ran = [s for s in need if s in b.stages_run]
        bad = [r.gate for r in b.records if r.cell == c and r.status in ("fail", "error")] + run_bad
        if c in _characterized():
            bad += lib_bad
        out[c] = {"needs": list(need), "ran": ran, "failed": bad,
                  "passed": not bad and len(ran) == len(need)}
    return out


def report(b: Build) -> str:
    lines = ["# Build report", "", f"Run folder: `{b.root}`", "", f"Cells: {', '.join(b.cells)}.", "",
             "| gate | cell | corner | result | details |", "|---|---|---|---|---|"]
    for r in b.records:
        res = "pass" if r.ok else r.status.upper() if r.status in ("fail", "error") else r.status
        d = "; ".join(md_cell(x) for x in r.details)
        lines.append(f"| {md_cell(r.gate)} | {r.cell} | {r.corner or ''} | {res} | {d} |")
    v = verdicts(b)
    lines += ["", "| cell | every gate ran and passed in this run | not run | failed |", "|---|---|---|---|"]
    for c, x in v.items():
        notrun = [g for g in x["needs"] if g not in x["ran"]]
        lines.append(f"| {c} | {'yes' if x['passed'] else 'no'} | {', '.join(notrun) or '-'} | "
                     f"{md_cell(', '.join(x['failed'])) or '-'} |")
    lines += ["", f"Stages run: {', '.join(b.stages_run) or 'none'}.",
              f"Stages not run: {', '.join(s for s in STAGE_NAMES if s not in b.stages_run) or 'none'}."]
    return "\n".join(lines) + "\n"


def report_json(b: Build) -> dict:
    return {"run_folder": str(b.root), "cells": b.cells, "stages_run": b.stages_run,
            "records": [r.as_dict() for r in b.records], "verdicts": verdicts(b)}


def build_all(update: bool = False, cells: list[str] | None = None, stages: list[str] | None = None) -> int:
    names = [registry.get(c).name for c in cells] if cells else _names()   # unknown names fail here
    plan(stages)                                                           # unknown stages fail here
    b = Build(BUILD / "main", cells=names)
    if b.root.exists():
        shutil.rmtree(b.root)
    b.root.mkdir(parents=True)
    rc = 0
    t0 = time.monotonic()
    say(f"cells {', '.join(names)}; stages {', '.join(s.name for s in plan(stages))}")
    try:
        run_stages(b, stages)
    except Exception as e:
        say(f"stopped: {e}")
        rc = 1
    out = BUILD / "report" / "build.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(b))
    js = out.with_suffix(".json")
    js.write_text(json.dumps(report_json(b), indent=1) + "\n")
    print(report(b))
    bad = [r for r in b.records if r.status in ("fail", "error")]
    if update:
        update_views(b)
    say(f"done in {time.monotonic() - t0:.0f} s: {len(bad)} gate(s) failed or could not run")
    say(f"report {out} and {js}")
    for c, v in b.views.items():
        say(f"GDS {v.gds}")
    for corner, p in b.libs.items():
        say(f"Liberty ({corner}, regenerated) {p}; committed {liberty_committed(corner)}")
    for c, p in b.datasheets.items():
        say(f"datasheet {p}; committed {registry.get(c).view('_datasheet.md')}")
    return 1 if (bad or rc) else 0


def update_views(b: Build) -> None:
    """Copy the regenerated views over the committed ones (CDL, .mag, LEF, Liberty, Verilog, datasheet)."""
    for c in b.cells:
        cell = registry.get(c)
        if c in b.cdl:
            shutil.copy(b.cdl[c], cell.view(".cdl"))
        if c in b.views:
            shutil.copy(b.views[c].mag, cell.view(".mag"))
        if c in b.lef:
            shutil.copy(b.lef[c], cell.view(".lef"))
    for corner, p in b.libs.items():
        shutil.copy(p, liberty_committed(corner))
    # Verilog and the datasheet read the committed Liberty, so they are written after it is copied
    from amstick.characterize import datasheet
    from amstick.formats import verilog
    for c in b.logic:
        if corners.TYPICAL in b.libs or "views" in b.stages_run:
            verilog.write_verilog(c, liberty_committed(corners.TYPICAL), registry.get(c).view(".v"))
        if "datasheet" in b.stages_run and c in _characterized():
            datasheet.build(c, registry.get(c).view("_datasheet.md"), b.root / "datasheet" / c)


def bench() -> int:
    """Wall time and peak memory of each stage of the main job, each stage in a child process of its own that
    takes the earlier stages' results from a pickle in the run folder (build/bench/)."""
    root = BUILD / "bench"
    if root.exists():
        shutil.rmtree(root)
    root.mkdir(parents=True)
    state = root / "state.pickle"
    rows = []
    for i, st in enumerate(STAGES):
        code = ("import time, resource, json, pickle\n"
                "from amstick.pipeline import main as P\n"
                f"st = {str(state)!r}\n"
                f"b = pickle.load(open(st, 'rb')) if {i} else P.Build(P.BUILD / 'bench' / 'run', cells=P._names())\n"
                "t = time.time()\n"
                f"next(s for s in P.STAGES if s.name == {st.name!r}).fn(b, list(b.cells))\n"
                f"b.stages_run.append({st.name!r})\n"
                "w = time.time() - t\n"
                "pickle.dump(b, open(st, 'wb'))\n"
                "m = max(resource.getrusage(resource.RUSAGE_SELF).ru_maxrss,"
                " resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss)\n"
                "print('BENCH', json.dumps([w, m]))\n")
        p = subprocess.run([sys.executable, "-c", code], cwd=ROOT, text=True, capture_output=True)
        got = [l for l in p.stdout.splitlines() if l.startswith("BENCH ")]
        if p.returncode or not got:
            print(f"bench: stage {st.name} failed:\n{p.stdout[-2000:]}\n{p.stderr[-2000:]}", file=sys.stderr)
            return 1
        w, m = json.loads(got[0][6:])
        rows.append((st.name, w, m))
        print(f"bench: {st.name}: {w:.1f} s, {m / 1024:.0f} MB", flush=True)
    print("| stage | wall s | peak memory MB (largest single process) |")
    print("|---|---|---|")
    for name, w, m in rows:
        print(f"| {name} | {w:.1f} | {m / 1024:.0f} |")
    print(f"| all stages | {sum(r[1] for r in rows):.1f} | {max(r[2] for r in rows) / 1024:.0f} |")
    return 0
