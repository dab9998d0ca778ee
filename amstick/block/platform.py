"""The amstick platform for OpenROAD-flow-scripts and the am_chain block's design config.

Reads the flow's sky130hs platform (kit.HS_PLATFORM), flow/platform/ (the files that replace the kit's),
flow/block/config.mk.in, each cell's LEF, GDS and CDL (generated views or labs/<cell>/), the Liberty files and the
environment variable AMSTICK_FLOW_CORES (an upper bound on the flow's threads, when set); writes the platform copy
(lef/, lib/, gds/ and the kept kit files) and the design config into the run folder. The cells are amstick.cells'
list. SKIPS are the flow steps taken out for this library (each with the error the flow stopped with without it);
they are the design config's skip lines, the report's "Steps not run" and the unmet list's flow items.
"""
from __future__ import annotations

import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from amstick import cells as registry
from amstick import kit
from amstick.util import LABS, ROOT, CheckError, cores, require_file

FLOW_SRC = ROOT / "flow"
PLATFORM_SRC = FLOW_SRC / "platform"
BLOCK_SRC = FLOW_SRC / "block"
SPEC = ROOT / "docs" / "block-spec.md"
KIT_PLATFORM = kit.HS_PLATFORM

DESIGN = "am_chain"
PLATFORM = "amstick"
OR_SEED = 42
# The environment variable that lowers the flow's thread count (for a machine shared with other runs).
CORES_VARIABLE = "AMSTICK_FLOW_CORES"


def num_cores(env=None) -> int:
    """Threads of each flow step: the machine's cores, at most 4, and at most AMSTICK_FLOW_CORES when that
    environment variable is set (a whole number from 1). Any other value of it is a CheckError."""
    env = os.environ if env is None else env
    n = min(4, cores())
    given = env.get(CORES_VARIABLE)
    if given is None:
        return n
    if not re.fullmatch(r"[1-9][0-9]*", given.strip()):
        raise CheckError(f"{CORES_VARIABLE}={given!r}: not a whole number from 1")
    return min(n, int(given))


# Threads of each flow step (the block is 16 inverters and 2 tri-state inverters; the flow's place and route
# results do not depend on the thread count: see tests/test_flow.py, test_flow_result_independent_of_cores).
NUM_CORES = num_cores()

# Files of the kit's sky130hs platform that the amstick platform keeps unchanged.
KIT_FILES = ("lef/sky130_fd_sc_hs.tlef", "make_tracks.tcl", "setRC.tcl", "fastroute.tcl", "pdn.tcl",
             "rcx_patterns.rules", "sky130hs.lyt", "sky130hs.lyp", "fill.json")
# Files of flow/platform/ that replace the kit's.
OWN_PLATFORM_FILES = ("config.mk", "tapcell.tcl")


@dataclass(frozen=True)
class Skip:
    """A flow step that does not run because the library lacks a cell."""
    step: str        # what is not run
    how: str         # the variable or hook that takes it out
    reason: str      # why, in plain words
    error: str       # the flow's error (a regular expression) when this skip is left out
    marker: str = ""  # a line the flow prints when the hook runs ("" when a variable does it)

    def line(self) -> str:
        return f"OpenROAD-flow-scripts step not run on the am_chain block: {self.step} ({self.how}): {self.reason}"


# Every step of the flow that is taken out for the block. Each is written into the block's report and
# returned by unmet_lines(). The config lines are the design config's @SKIPS@. Each reason is the error the
# flow stopped with when that one line was left out of the design config (measured on this library, with
# the others in place).
SKIPS: tuple[tuple[Skip, str], ...] = (
    (Skip("synthesis (yosys, ABC, tie-cell mapping)", "SYNTH_NETLIST_FILES",
          "the library has no buffer and no tie cell: yosys stops at can't read ::env(ABC_DRIVER_CELL); "
          "the block is a gate-level netlist, taken as the synthesised netlist",
          r"can't read \"::env\(ABC_DRIVER_CELL\)\""),
     ""),
    (Skip("repair_tie_fanout at floorplan (2_1)", "SKIP_REPAIR_TIE_FANOUT=1",
          "the library has no tie cell: floorplan.tcl stops at can't read ::env(TIELO_CELL_AND_PORT)",
          r"can't read \"::env\(TIELO_CELL_AND_PORT\)\""),
     "export SKIP_REPAIR_TIE_FANOUT = 1"),
    (Skip("repair_timing at floorplan (2_1)", "REMOVE_ABC_BUFFERS=1",
          "the library has no buffer: RSZ-0022 no buffers found (remove_buffers runs instead)",
          r"Error: floorplan.tcl, \d+ RSZ-0022"),
     "export REMOVE_ABC_BUFFERS = 1"),
    (Skip("port buffering at global placement (3_3)", "DONT_BUFFER_PORTS=1",
          "the library has no buffer: RSZ-0022 no buffers found", r"Error: global_place.tcl, \d+ RSZ-0022"),
     "export DONT_BUFFER_PORTS = 1"),
    (Skip("timing-driven global placement (3_3)", "GPL_TIMING_DRIVEN=0",
          "the library has no buffer: RSZ-0022 no buffers found", r"Error: global_place.tcl, \d+ RSZ-0022"),
     "export GPL_TIMING_DRIVEN = 0"),
    (Skip("repair_design at resize (3_4)", "PRE_RESIZE_TCL redefines repair_design_helper",
          "the library has no buffer: RSZ-0022 no buffers found; no flow variable skips it",
          r"Error: resize.tcl, \d+ RSZ-0022", "AMSTICK-SKIPPED: repair_design"),
     "export PRE_RESIZE_TCL = @BLOCK_SRC@/skip_resize.tcl"),
    (Skip("clock_tree_synthesis (4_1)", "PRE_CTS_TCL redefines clock_tree_synthesis",
          "the library has no buffer: RSZ-0110 no clock buffer candidates (the block's clock is virtual); "
          "no flow variable skips it", r"Error: cts.tcl, \d+ RSZ-0110", "AMSTICK-SKIPPED: clock_tree_synthesis"),
     "export PRE_CTS_TCL = @BLOCK_SRC@/skip_cts.tcl"),
    (Skip("repair_timing after CTS (4_1)", "SKIP_CTS_REPAIR_TIMING=1",
          "the library has no buffer: RSZ-0022 no buffers found", r"Error: cts.tcl, \d+ RSZ-0022"),
     "export SKIP_CTS_REPAIR_TIMING = 1"),
    (Skip("repair_design and repair_timing after global route (5_1)", "SKIP_INCREMENTAL_REPAIR=1",
          "the library has no buffer: RSZ-0022 no buffers found", r"Error: global_route.tcl, \d+ RSZ-0022"),
     "export SKIP_INCREMENTAL_REPAIR = 1"),
)


def unmet_lines() -> list[str]:
    """Lines for the unmet list: every flow step the block does not run, with its reason."""
    return [s.line() for s, _ in SKIPS]


def _as_dirs(dirs) -> list[Path]:
    if isinstance(dirs, (str, Path)):
        return [Path(dirs)]
    return [Path(d) for d in dirs]


def find_view(cell: str, ext: str, dirs) -> Path:
    """The first <dir>/<cell>/<cell>.<ext> (or <dir>/<cell>.<ext>) in dirs; CheckError if none."""
    tried = []
    for d in _as_dirs(dirs):
        for p in (d / cell / f"{cell}.{ext}", d / f"{cell}.{ext}"):
            tried.append(str(p))
            if p.is_file() and p.stat().st_size > 0:
                return p
    raise CheckError(f"no {ext} view of {cell}; looked for: " + ", ".join(tried))


def lef_macros(text: str) -> dict[str, str]:
    """MACRO sections of a LEF text, by name."""
    out = {}
    for m in re.finditer(r"^\s*MACRO\s+(\S+)\s*\n(.*?)^\s*END\s+\1\s*$", text, re.S | re.M):
        out[m.group(1)] = m.group(0).strip() + "\n"
    return out


def merge_lef(lefs: dict[str, Path]) -> str:
    """One cell LEF holding the MACRO of each cell (each file must define its cell)."""
    parts = ['VERSION 5.7 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    for cell, path in lefs.items():
        macros = lef_macros(require_file(path, f"LEF of {cell}").read_text())
        if cell not in macros:
            raise CheckError(f"{path} has no MACRO {cell}")
        parts.append(macros[cell])
    parts.append("END LIBRARY")
    return "\n".join(parts) + "\n"


# KLayout 0.30 reads the LEF/DEF suffixes of a technology file from keys named *-suffix-string and
# *-datatype-string; the sky130hs .lyt has only the older keys (routing-suffix, pins-suffix, ...), so
# with KLayout 0.30.8 the flow's merged GDS put every routed and special-routed shape and every DEF
# pin on new layers (3/0, 5/0, 7/2, ...) instead of 68/20, 69/20, 70/16 (measured on the am_chain
# block). These keys are added to the platform's copy; the kit's values are unchanged.
LYT_KEYS = (
    ("routing-suffix-string", ".drawing"), ("routing-datatype-string", "0"),
    ("special-routing-suffix-string", ".drawing"), ("special-routing-datatype-string", "0"),
    ("via_geometry-suffix-string", ".drawing"), ("via_geometry-datatype-string", "0"),
    ("pins-suffix-string", ".pin"), ("pins-datatype-string", "2"),
    ("lef_pins-suffix-string", ".pin"), ("lef_pins-datatype-string", "2"),
)


# The sky130hs .lyt names the cell outline layer OUTLINE, which its layer map does not hold: KLayout then put
# the block's die outline on a new GDS layer (14/0), and Magic reading 6_final.gds printed 'Error while reading
# cell "am_chain" ... Unknown layer/datatype in boundary, layer=14 type=0' (KLayout 0.30.8, Magic 8.3.629, the
# am_chain block). The flow's sky130hd .lyt names prBoundary.boundary (235/4, Magic's cell boundary); the
# platform's copy does the same.
CELL_OUTLINE_LAYER = "prBoundary.boundary"


def fix_lyt(text: str) -> str:
    """The platform's KLayout technology file with the LEF/DEF suffix keys that KLayout 0.30 reads and the cell
    outline on prBoundary.boundary."""
    if text.count("</lefdef>") != 1:
        raise CheckError("KLayout technology file: expected one <lefdef> section")
    text, n = re.subn(r"<cell-outline-layer>[^<]*</cell-outline-layer>",
                      f"<cell-outline-layer>{CELL_OUTLINE_LAYER}</cell-outline-layer>", text)
    if n != 1:
        raise CheckError(f"KLayout technology file: expected one <cell-outline-layer>, found {n}")
    if f"'{CELL_OUTLINE_LAYER} : " not in text:
        raise CheckError(f"KLayout technology file: the layer map has no {CELL_OUTLINE_LAYER}")
    add = "".join(f" <{k}>{v}</{k}>\n  " for k, v in LYT_KEYS if f"<{k}>" not in text)
    i = text.index("</lefdef>")
    return text[:i] + add + text[i:]


def build_platform(platform_dir: Path, views: dict[str, dict[str, Path]], liberty: Path) -> Path:
    """Copy the sky130hs platform into platform_dir with our cells' LEF (merged), Liberty and GDS in place.
    views: cell -> {"lef": path, "gds": path, ...} (see cell_views)."""
    platform_dir = Path(platform_dir)
    if platform_dir.exists():
        shutil.rmtree(platform_dir)
    for sub in ("lef", "lib", "gds"):
        (platform_dir / sub).mkdir(parents=True)
    for rel in KIT_FILES:
        shutil.copy2(require_file(KIT_PLATFORM / rel, "sky130hs platform file"), platform_dir / rel)
    lyt = platform_dir / "sky130hs.lyt"
    lyt.write_text(fix_lyt(lyt.read_text()))
    tlef = platform_dir / "lef" / "sky130_fd_sc_hs.tlef"
    tlef.write_text(add_well_layers(tlef.read_text()))
    for name in OWN_PLATFORM_FILES:
        shutil.copy2(require_file(PLATFORM_SRC / name, "amstick platform file"), platform_dir / name)
    (platform_dir / "lef" / "amstick.lef").write_text(merge_lef({c: v["lef"] for c, v in views.items()}))
    for c, v in views.items():
        shutil.copy2(require_file(v["gds"], f"GDS of {c}"), platform_dir / "gds" / f"{c}.gds")
    liberty = require_file(Path(liberty), "Liberty of the amstick library")
    shutil.copy2(liberty, platform_dir / "lib" / liberty.name)
    return platform_dir


WELL_LAYERS = """LAYER nwell
  TYPE MASTERSLICE ;
  PROPERTY LEF58_TYPE "TYPE NWELL ;" ;
END nwell

LAYER pwell
  TYPE MASTERSLICE ;
  PROPERTY LEF58_TYPE "TYPE PWELL ;" ;
END pwell

"""


def add_well_layers(tlef: str) -> str:
    """The sky130hs technology LEF defines no nwell/pwell layers, but our cells' LEF (Magic, kit style as in the
    kit's hd LEF) puts VPB and VNB on them: the copy gets the two masterslice layers, as the kit's hd
    technology LEF has them, before the first routing layer."""
    if re.search(r"^LAYER nwell\b", tlef, re.M):
        return tlef
    m = re.search(r"^LAYER li1\b", tlef, re.M)
    if not m:
        raise CheckError("technology LEF has no LAYER li1 to put the well layers before")
    return tlef[:m.start()] + WELL_LAYERS + tlef[m.start():]


def write_config(path: Path, platform_dir: Path, tap_max_distance: float,
                 liberty: str = "amstick__tt_025C_1v80.lib", verilog: Path | None = None,
                 sdc: Path | None = None, seed: int = OR_SEED) -> Path:
    """The block's design config from flow/block/config.mk.in (the tap and fill cells are amstick.cells')."""
    text = require_file(BLOCK_SRC / "config.mk.in", "design config template").read_text()
    skips = "\n".join(cfg for _, cfg in SKIPS if cfg)
    values = {
        "SKIPS": skips,  # first: it holds @BLOCK_SRC@
        "BLOCK_SRC": str(BLOCK_SRC),
        "PLATFORM_DIR": str(platform_dir),
        "LIBERTY": liberty,
        "TAP_MAX_DISTANCE": f"{tap_max_distance:g}",
        "VERILOG": str(verilog or BLOCK_SRC / f"{DESIGN}.v"),
        "SDC": str(sdc or BLOCK_SRC / f"{DESIGN}.sdc"),
        "OR_SEED": str(seed),
        "TAP_CELL": registry.tap().name,
        "FILL_CELLS": registry.fill().name,
    }
    for k, v in values.items():
        text = text.replace(f"@{k}@", v)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise CheckError(f"design config template has unfilled fields: {left}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def cell_views(cells_dir=None, cells: dict | None = None, lefs: dict | None = None,
               names=None) -> dict[str, dict[str, Path]]:
    """LEF, GDS and CDL of every cell, as cell -> {"lef", "gds", "cdl"}; a view not found is a CheckError.

    Looked up in this order: `lefs[cell]` for the LEF; `cells[cell]` (a gen.LayoutViews, or a folder) for the
    GDS and, in its folder, the LEF and CDL; then <dir>/<cell>/<cell>.<ext> or <dir>/<cell>.<ext> in cells_dir
    (a folder or a list of folders); the CDL also in labs/<cell>/."""
    out = {}
    for c in (names or registry.names()):
        dirs = []
        v: dict[str, Path] = {}
        if cells is not None:
            if c not in cells:
                raise CheckError(f"no views given for {c}")
            given = cells[c]
            if isinstance(given, (str, Path)):
                dirs.append(Path(given))
            else:
                v["gds"] = Path(given.gds)
                dirs.append(Path(given.dir))
        if cells_dir is not None:
            dirs += _as_dirs(cells_dir)
        if lefs is not None and c in lefs:
            v["lef"] = Path(lefs[c])
        for ext in ("lef", "gds"):
            if ext not in v:
                v[ext] = find_view(c, ext, dirs)
            require_file(v[ext], f"{ext} view of {c}")
        # every cell of the library has its CDL (the block's LVS reference is built from them): a cell without
        # one fails here, before the flow runs, never later as a cell the LVS reference silently lacks
        v["cdl"] = find_view(c, "cdl", dirs + [LABS])
        out[c] = v
    return out


def find_liberty(name: str, lib_dir=None, libs=None) -> Path:
    """The Liberty file `name`: from the list libs (by file name), else lib_dir, else the folder of libs[0]."""
    cands = [Path(p) for p in (libs or []) if Path(p).name == name]
    if lib_dir is not None:
        cands.append(Path(lib_dir) / name)
    if libs:
        cands.append(Path(libs[0]).parent / name)
    for p in cands:
        if p.is_file() and p.stat().st_size > 0:
            return p
    raise CheckError(f"Liberty {name} not found; looked for: {', '.join(map(str, cands)) or 'nothing given'}")


def prepare_cell_views(out_dir: Path, names=None) -> Path:
    """Generate each cell's layout (amstick.layout.gen) and LEF (Magic lef write -toplayer) into out_dir/<cell>/,
    with the cell's committed CDL copied beside them when there is one."""
    from amstick.layout import gen
    from amstick.signoff import lef
    out_dir = Path(out_dir)
    for c in (names or registry.names()):
        v = gen.build_layout(c, out=out_dir / c)
        l = lef.write_lef(v.dir, c, out_dir / c / "lef")
        shutil.copy2(l, out_dir / c / f"{c}.lef")
        cdl = LABS / c / f"{c}.cdl"
        if cdl.is_file():
            shutil.copy2(cdl, out_dir / c / f"{c}.cdl")
    return out_dir
