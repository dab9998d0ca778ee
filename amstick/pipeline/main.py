"""The main job: build every lab from source into its views and run its sign-off gates.

Each stage is a function of a Build (the run folder and what earlier stages made). `build_all` runs them in
order, writes build/report/build.md (every gate, its result, what it read) and returns non-zero if any gate
failed or could not run. `--update` copies the regenerated views over the committed ones. `bench` runs the stages
of am_inv_1 one by one in child processes and prints wall time and peak memory per stage.
"""
from __future__ import annotations

import json
import resource
import shutil
import subprocess
import sys
import time
import traceback
from dataclasses import dataclass, field
from pathlib import Path

from amstick import cells
from amstick.layout import template as T
from amstick.util import BUILD, LABS, LIB, ROOT, CheckError

LOGIC = [c.name for c in cells.logic()]        # cells with devices (amstick.cells: labs/*/<cell>.json)
PHYSICAL = [c.name for c in cells.physical()]  # physical-only cells (tap, fill)
ALL = LOGIC + PHYSICAL
TAP, FILL = cells.tap().name, cells.fill().name


@dataclass
class Build:
    root: Path
    views: dict = field(default_factory=dict)       # cell -> gen.LayoutViews
    cdl: dict = field(default_factory=dict)         # cell -> regenerated CDL
    lef: dict = field(default_factory=dict)
    pex: dict = field(default_factory=dict)
    libs: dict = field(default_factory=dict)        # corner -> regenerated Liberty
    verilog: dict = field(default_factory=dict)
    datasheets: dict = field(default_factory=dict)
    results: list = field(default_factory=list)     # (gate, cell, ok, details)

    def record(self, gate, cell, problems):
        self.results.append((gate, cell, not problems, list(problems)))


def _same(a: Path, b: Path, what: str) -> list[str]:
    if not Path(a).is_file():
        return [f"committed {what} {a} is missing"]
    return [] if Path(a).read_text() == Path(b).read_text() else [f"committed {what} {a} differs from regenerated {b}"]


def s_netlist(b: Build):
    from amstick.formats import netlist
    for c in ALL:
        out = netlist.export_cdl(c, b.root / "cdl" / f"{c}.cdl")
        b.cdl[c] = out
        b.record("cdl equals the Hdl21 export", c, _same(LABS / c / f"{c}.cdl", out, "CDL"))
        if c in LOGIC:
            sub = netlist.parse_spice(out)[c]
            b.record("netlist devices", c, netlist.check_devices(sub))


def s_layout(b: Build):
    from amstick.layout import gen
    for c in ALL:
        v = gen.build_layout(c, out=b.root / "cells" / c, netlist=b.cdl.get(c))
        b.views[c] = v
        b.record("mag equals the stick file's", c, _same(LABS / c / f"{c}.mag", v.mag, ".mag"))


def s_drc(b: Build):
    from amstick.signoff import drc
    t = TAP
    mags = {c: v.mag for c, v in b.views.items()}
    gds = {c: v.gds for c, v in b.views.items()}
    for c in LOGIC:
        for name, rows in drc.arrangements(c, t).items():
            m, k = drc.rows_drc(rows, f"{c}_{name}", mags, gds, b.root / "drc" / c / name)
            b.record(f"Magic drc(full) {name}", c, drc.describe(m, "Magic"))
            b.record(f"KLayout deck {name}", c, drc.describe(k, "KLayout"))
    # the tap and fill cells in rows of their own, beside a logic cell
    rows = [[t, FILL, LOGIC[0], FILL, t], [t, LOGIC[0], FILL, LOGIC[0], t]]
    m, k = drc.rows_drc(rows, "physical_rows", mags, gds, b.root / "drc" / "physical")
    b.record("Magic drc(full) rows with tap and fill", "am_tap_1 am_fill_1", drc.describe(m, "Magic"))
    b.record("KLayout deck rows with tap and fill", "am_tap_1 am_fill_1", drc.describe(k, "KLayout"))


def s_lvs(b: Build):
    from amstick.signoff import extract
    from amstick.signoff import lvs
    for c in ALL:
        d = b.root / "lvs" / c
        if c in LOGIC:
            probs = lvs.check_cell(b.views[c].dir, c, b.cdl[c], d)
        else:
            probs = physical_lvs(extract.extract_lvs(b.views[c].dir, c, d), b.cdl[c], c)
        b.record("LVS", c, probs)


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


def s_lef(b: Build):
    from amstick.signoff import lef
    for c in ALL:
        path = lef.write_lef(b.views[c].dir, c, b.root / "lef" / c)
        b.lef[c] = path
        probs = list(lef.check_lef(path, b.views[c].mag, c).reasons)
        probs += lef.lef_diff(LABS / c / f"{c}.lef", path) if (LABS / c / f"{c}.lef").is_file() else \
            [f"committed LEF labs/{c}/{c}.lef is missing"]
        b.record("LEF", c, probs)


# Listed misses of the originality check (UNMET.md keys), each with the only kit cell it may equal.
ORIGINALITY_LISTED = {"am_fill_1": ("orig:am_fill_1", ("sky130_fd_sc_hs", "sky130_fd_sc_hs__fill_1"))}


def s_originality(b: Build):
    from amstick.signoff import originality
    from amstick.pipeline import unmet
    open_keys = {i.key for i in unmet.items() if not i.built()}
    for c in ALL:
        res = originality.originality(b.views[c].gds, c)
        copies = [(m.kit_lib, m.kit_cell) for m in res.copies()]
        if res.compared == 0:
            b.record("originality", c, [f"no kit cell of the size of {c} was compared: nothing decided"])
        elif not copies:
            b.record("originality", c, [])
        elif c in ORIGINALITY_LISTED and ORIGINALITY_LISTED[c][0] in open_keys \
                and copies == [ORIGINALITY_LISTED[c][1]]:
            b.results.append(("originality (listed miss, on UNMET.md)", c, False,
                              [f"listed miss {ORIGINALITY_LISTED[c][0]}: {res.summary()}"]))
        else:
            b.record("originality", c, [res.summary()])


def s_pex(b: Build):
    from amstick.signoff import extract
    for c in LOGIC:
        b.pex[c] = extract.extract_pex(b.views[c].dir, c, b.root / "pex" / c)


def s_liberty(b: Build):
    from amstick.characterize import charz
    from amstick.formats import liberty
    for corner in charz.CORNERS:
        out = b.root / "lib" / f"{charz.CORNERS[corner].library_name}.lib"
        b.libs[corner] = liberty.build_library(corner, out, netlists=dict(b.pex), workdir=b.root / "charz" / corner)
        committed = liberty.lib_path(corner)
        probs = liberty.compare_liberty(committed, out) if committed.is_file() else [f"{committed} is missing"]
        b.record(f"Liberty {corner} within 1 % / 0.5 ps of regenerated", "library", probs)


def s_views(b: Build):
    from amstick.verify import sta
    from amstick.formats import verilog
    tt = b.libs["tt"]
    for c in LOGIC:
        v = verilog.write_verilog(c, tt, b.root / "verilog" / f"{c}.v")
        b.verilog[c] = v
        probs = _same(LABS / c / f"{c}.v", v, "Verilog")
        probs += verilog.check_verilog(LABS / c / f"{c}.v", liberty_committed("tt"), c, b.root / "verilog" / c)
        b.record("Verilog", c, probs)
    chain = ROOT / "tests" / "cases" / "charz" / "am_inv_1_chain4.v"
    for corner in b.libs:
        try:
            sta.sta_check(liberty_committed(corner), chain, "am_inv_1_chain4", b.root / "sta" / corner)
            b.record(f"OpenSTA reads Liberty {corner}", "library", [])
        except CheckError as e:
            b.record(f"OpenSTA reads Liberty {corner}", "library", [str(e)])


def liberty_committed(corner: str) -> Path:
    from amstick.formats import liberty
    return liberty.lib_path(corner)


def s_function(b: Build):
    from amstick.characterize import charz
    from amstick.verify import funcsim
    for c in LOGIC:
        spec = charz.get_spec(c)
        r = funcsim.check_function(b.pex[c], LABS / c / f"{c}.v", c, list(spec.ports), list(spec.inputs),
                                   list(spec.outputs), b.root / "func" / c)
        b.record("function of the extracted netlist at tt and ss", c, r.problems)


# table points re-simulated for every arc: the four corners of the 3 x 3 table and its middle
RESIM_POINTS = [(0, 0), (0, 2), (1, 1), (2, 0), (2, 2)]


def resim_cell(netlist: Path, lib: Path, cell: str, corner: str, workdir: Path) -> list[str]:
    """Every Liberty entry type of a cell against amstick.resim's independent benches: each arc's timing and
    internal energy, each input's capacitance, and leakage per input state."""
    from amstick.characterize import charz
    from amstick.verify import resim
    spec = charz.get_spec(cell)
    if len(spec.inputs) != 1:
        raise CheckError(f"{cell}: the re-simulation stage handles one-input cells (side inputs not set yet)")
    results = []
    for arc in spec.arcs:
        w = workdir / f"arc_{arc.related}_{arc.pin}"
        m = resim.measure_transitions(netlist, lib, cell, arc.related, arc.pin, corner, w, RESIM_POINTS)
        results += [resim.compare_arc(m, lib), resim.compare_internal_power(m, lib)]
    for pin in spec.inputs:
        results.append(resim.resim_capacitance(netlist, lib, cell, pin, corner, workdir / f"cap_{pin}"))
    results.append(resim.resim_leakage(netlist, lib, cell, corner, workdir / "leak"))
    (workdir / "resim_report.txt").write_text("\n\n".join(r.report() for r in results) + "\n")
    return [f"{r.check}: {it.line()}" for r in results for it in r.failures]


def s_resim(b: Build):
    for c in LOGIC:
        for corner in ("tt", "ss"):
            probs = resim_cell(b.pex[c], liberty_committed(corner), c, corner, b.root / "resim" / c / corner)
            b.record(f"independent re-simulation {corner}", c, probs)


def s_datasheet(b: Build):
    from amstick.characterize import datasheet
    for c in LOGIC:
        out = datasheet.build(c, b.root / "datasheet" / f"{c}_datasheet.md", b.root / "datasheet" / c)
        b.record("datasheet equals the committed one", c, _same(LABS / c / f"{c}_datasheet.md", out, "datasheet"))
        b.datasheets[c] = out


def s_flow(b: Build):
    from amstick.block import flow
    r = flow.run_block(b.root / "flow", cells={c: b.views[c] for c in ALL}, lefs=b.lef,
                       libs=[liberty_committed("tt")])
    b.record("routed block (am_chain)", "block", r.problems)


STAGES = [("netlist", s_netlist), ("layout", s_layout), ("drc", s_drc), ("lvs", s_lvs), ("lef", s_lef),
          ("originality", s_originality), ("pex", s_pex), ("liberty", s_liberty), ("views", s_views),
          ("function", s_function), ("resim", s_resim), ("datasheet", s_datasheet), ("flow", s_flow)]


def run_stages(b: Build, names=None) -> None:
    for name, fn in STAGES:
        if names and name not in names:
            continue
        try:
            fn(b)
        except CheckError as e:
            b.record(f"stage {name} could not run", "-", [str(e)])
            raise
        except Exception as e:
            b.record(f"stage {name} crashed", "-", [repr(e), traceback.format_exc(limit=4)])
            raise


def report(b: Build) -> str:
    lines = ["# Build report", "", f"Run folder: `{b.root}`", "", "| gate | cell | result | details |",
             "|---|---|---|---|"]
    for gate, cell, ok, det in b.results:
        res = "pass" if ok else ("listed miss" if det and det[0].startswith("listed miss") else "FAIL")
        d = "; ".join(x.replace("|", "/").replace("\n", " ")[:300] for x in det)
        lines.append(f"| {gate} | {cell} | {res} | {d} |")
    lines += ["", f"Stages run: {', '.join(n for n, _ in STAGES)}."]
    return "\n".join(lines) + "\n"


def build_all(update: bool = False) -> int:
    b = Build(BUILD / "main")
    if b.root.exists():
        shutil.rmtree(b.root)
    b.root.mkdir(parents=True)
    rc = 0
    try:
        run_stages(b)
    except Exception as e:
        print(f"amstick build: stopped: {e}", file=sys.stderr)
        rc = 1
    text = report(b)
    out = BUILD / "report" / "build.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text)
    bad = [r for r in b.results if not r[2] and not (r[3] and r[3][0].startswith("listed miss"))]
    if update:
        update_views(b)
    return 1 if (bad or rc) else 0


def update_views(b: Build) -> None:
    """Copy the regenerated views over the committed ones (CDL, .mag, LEF, Liberty, Verilog)."""
    for c in ALL:
        if c in b.cdl:
            shutil.copy(b.cdl[c], LABS / c / f"{c}.cdl")
        if c in b.views:
            shutil.copy(b.views[c].mag, LABS / c / f"{c}.mag")
        if c in b.lef:
            shutil.copy(b.lef[c], LABS / c / f"{c}.lef")
    for corner, p in b.libs.items():
        shutil.copy(p, liberty_committed(corner))
    # Verilog and the datasheet read the committed Liberty, so they are written after it is copied
    from amstick.characterize import datasheet
    from amstick.formats import verilog
    for c in LOGIC:
        if "tt" in b.libs:
            verilog.write_verilog(c, liberty_committed("tt"), LABS / c / f"{c}.v")
            datasheet.build(c, LABS / c / f"{c}_datasheet.md", b.root / "datasheet" / c)


def bench() -> int:
    """Wall time and peak memory of each stage of the main job, each stage in a child process of its own that
    takes the earlier stages' results from a pickle in the run folder (build/bench/)."""
    root = BUILD / "bench"
    if root.exists():
        shutil.rmtree(root)
    root.mkdir(parents=True)
    state = root / "state.pickle"
    rows = []
    for i, (name, _) in enumerate(STAGES):
        code = ("import time, resource, json, pickle\n"
                "from amstick.pipeline import main as P\n"
                f"st = {str(state)!r}\n"
                f"b = pickle.load(open(st, 'rb')) if {i} else P.Build(P.BUILD / 'bench' / 'run')\n"
                "t = time.time()\n"
                f"P.run_stages(b, [{name!r}])\n"
                "w = time.time() - t\n"
                "pickle.dump(b, open(st, 'wb'))\n"
                "m = max(resource.getrusage(resource.RUSAGE_SELF).ru_maxrss,"
                " resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss)\n"
                "print('BENCH', json.dumps([w, m]))\n")
        p = subprocess.run([sys.executable, "-c", code], cwd=ROOT, text=True, capture_output=True)
        got = [l for l in p.stdout.splitlines() if l.startswith("BENCH ")]
        if p.returncode or not got:
            print(f"bench: stage {name} failed:\n{p.stdout[-2000:]}\n{p.stderr[-2000:]}", file=sys.stderr)
            return 1
        w, m = json.loads(got[0][6:])
        rows.append((name, w, m))
        print(f"bench: {name}: {w:.1f} s, {m / 1024:.0f} MB", flush=True)
    print("| stage | wall s | peak memory MB (largest single process) |")
    print("|---|---|---|")
    for name, w, m in rows:
        print(f"| {name} | {w:.1f} | {m / 1024:.0f} |")
    print(f"| all stages | {sum(r[1] for r in rows):.1f} | {max(r[2] for r in rows) / 1024:.0f} |")
    return 0
