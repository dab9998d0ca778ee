"""Place and route of a small block of amstick cells with OpenROAD-flow-scripts, and sign-off on it.

The platform is a copy of the flow's sky130hs platform (the kit's technology LEF, tracks, RC setup,
power grid) with the amstick cells' LEF, Liberty and GDS in place of the kit's cells, built under
build/flow/. The block (flow/block/) is a chain of am_inv_1 instantiated by name, with the tap and
fill cells placed by the flow. After the flow: tap cells counted per row against the tap policy,
Magic and KLayout DRC on the merged GDS, netgen LVS of the layout against the flow's netlist.
"""
from __future__ import annotations

import re
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import template
from .util import BUILD, FLOW_HOME, ROOT, CheckError, require_file, require_tool, run

FLOW_SRC = ROOT / "flow"
PLATFORM_SRC = FLOW_SRC / "platform"
BLOCK_SRC = FLOW_SRC / "block"
SPEC = ROOT / "docs" / "block-spec.md"
KIT_PLATFORM = FLOW_HOME / "platforms" / "sky130hs"

DESIGN = "am_chain"
PLATFORM = "amstick"
CELLS = ("am_inv_1", "am_tap_1", "am_fill_1")
OR_SEED = 42
NUM_CORES = 2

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
    marker: str = ""  # a line the flow prints when the hook runs ("" when a variable does it)

    def line(self) -> str:
        return f"OpenROAD-flow-scripts step not run on the am_chain block: {self.step} ({self.how}): {self.reason}"


# Every step of the flow that is taken out for the block. Each is written into the block's report and
# returned by unmet_lines(). The config lines are the design config's @SKIPS@.
SKIPS: tuple[tuple[Skip, str], ...] = (
    (Skip("synthesis (yosys, ABC, tie-cell mapping)", "SYNTH_NETLIST_FILES",
          "ABC stops on a library with one logic cell and hilomap needs a tie cell; the block is a "
          "gate-level netlist taken as the synthesised netlist"),
     ""),
    (Skip("repair_tie_fanout at floorplan (2_1)", "SKIP_REPAIR_TIE_FANOUT=1",
          "the library has no tie cell"),
     "export SKIP_REPAIR_TIE_FANOUT = 1"),
    (Skip("repair_timing at floorplan (2_1)", "REMOVE_ABC_BUFFERS=1",
          "the library has no buffer; remove_buffers runs instead"),
     "export REMOVE_ABC_BUFFERS = 1"),
    (Skip("port buffering at global placement (3_3)", "DONT_BUFFER_PORTS=1",
          "the library has no buffer"),
     "export DONT_BUFFER_PORTS = 1"),
    (Skip("timing-driven global placement (3_3)", "GPL_TIMING_DRIVEN=0",
          "it calls remove_buffers and the resizer, which need a buffer"),
     "export GPL_TIMING_DRIVEN = 0"),
    (Skip("repair_design at resize (3_4)", "PRE_RESIZE_TCL redefines repair_design_helper",
          "RSZ-0022 no buffers found: the library has no buffer", "AMSTICK-SKIPPED: repair_design"),
     "export PRE_RESIZE_TCL = @BLOCK_SRC@/skip_resize.tcl"),
    (Skip("clock_tree_synthesis (4_1)", "PRE_CTS_TCL redefines clock_tree_synthesis",
          "RSZ-0110: the library has no buffer (the block's clock is virtual)",
          "AMSTICK-SKIPPED: clock_tree_synthesis"),
     "export PRE_CTS_TCL = @BLOCK_SRC@/skip_cts.tcl"),
    (Skip("repair_timing after CTS (4_1)", "SKIP_CTS_REPAIR_TIMING=1", "the library has no buffer"),
     "export SKIP_CTS_REPAIR_TIMING = 1"),
    (Skip("repair_design and repair_timing after global route (5_1)", "SKIP_INCREMENTAL_REPAIR=1",
          "the library has no buffer"),
     "export SKIP_INCREMENTAL_REPAIR = 1"),
)


def unmet_lines() -> list[str]:
    """Lines for UNMET.md: every flow step the block does not run, with its reason."""
    return [s.line() for s, _ in SKIPS]


# ---------------------------------------------------------------------------------------------------
# Platform and config
# ---------------------------------------------------------------------------------------------------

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


def build_platform(platform_dir: Path, cells_dir, lib_dir, liberty: str = "amstick__tt_025C_1v80.lib",
                   cells=CELLS) -> Path:
    """Copy the sky130hs platform into platform_dir with our cells' LEF, Liberty and GDS in place."""
    platform_dir = Path(platform_dir)
    if platform_dir.exists():
        shutil.rmtree(platform_dir)
    for sub in ("lef", "lib", "gds"):
        (platform_dir / sub).mkdir(parents=True)
    for rel in KIT_FILES:
        shutil.copy2(require_file(KIT_PLATFORM / rel, "sky130hs platform file"), platform_dir / rel)
    for name in OWN_PLATFORM_FILES:
        shutil.copy2(require_file(PLATFORM_SRC / name, "amstick platform file"), platform_dir / name)
    lefs = {c: find_view(c, "lef", cells_dir) for c in cells}
    (platform_dir / "lef" / "amstick.lef").write_text(merge_lef(lefs))
    for c in cells:
        shutil.copy2(find_view(c, "gds", cells_dir), platform_dir / "gds" / f"{c}.gds")
    lib = require_file(Path(lib_dir) / liberty, "Liberty of the amstick library")
    shutil.copy2(lib, platform_dir / "lib" / liberty)
    return platform_dir


def tap_distance(value: float | None = None) -> float:
    """The tap policy's distance: the value given, else template.TAP_MAX_DISTANCE; CheckError if unset."""
    if value is None:
        value = template.TAP_MAX_DISTANCE
    if value is None:
        raise CheckError("the tap policy's distance is not set (template.TAP_MAX_DISTANCE is None and no "
                         "distance was given)")
    value = float(value)
    if not value > 0:
        raise CheckError(f"tap policy distance must be positive, got {value}")
    return value


def write_config(path: Path, platform_dir: Path, tap_max_distance: float,
                 liberty: str = "amstick__tt_025C_1v80.lib", verilog: Path | None = None,
                 sdc: Path | None = None, seed: int = OR_SEED) -> Path:
    """The block's design config from flow/block/config.mk.in."""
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
