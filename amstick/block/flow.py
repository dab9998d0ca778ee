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

from amstick.layout import template
from amstick import cells as registry
from amstick import kit
from amstick.kit import FLOW_HOME
from amstick.util import BUILD, ROOT, CheckError, require_file, require_tool, run

FLOW_SRC = ROOT / "flow"
PLATFORM_SRC = FLOW_SRC / "platform"
BLOCK_SRC = FLOW_SRC / "block"
SPEC = ROOT / "docs" / "block-spec.md"
KIT_PLATFORM = kit.HS_PLATFORM

DESIGN = "am_chain"
PLATFORM = "amstick"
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


def fix_lyt(text: str) -> str:
    """The platform's KLayout technology file with the LEF/DEF suffix keys that KLayout 0.30 reads."""
    if text.count("</lefdef>") != 1:
        raise CheckError("KLayout technology file: expected one <lefdef> section")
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


def tap_distance(value: float | None = None) -> float:
    """The tap policy's distance (largest spacing of two neighbouring taps in a row, left edge to left
    edge): the value given, else template.TAP_MAX_DISTANCE; CheckError if neither is set."""
    return _policy_value(value, "TAP_MAX_DISTANCE", "distance")


def tap_end_gap(value: float | None = None) -> float:
    """The tap policy's end distance (row end to the nearest tap's edge): the value given, else
    template.TAP_END_DISTANCE; CheckError if neither is set."""
    return _policy_value(value, "TAP_END_DISTANCE", "end distance")


def _policy_value(value, name: str, words: str) -> float:
    if value is None:
        value = getattr(template, name, None)
    if value is None:
        raise CheckError(f"the tap policy's {words} is not set (template.{name} is None or missing and no "
                         f"value was given)")
    value = float(value)
    if not value > 0:
        raise CheckError(f"tap policy {words} must be positive, got {value}")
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


# ---------------------------------------------------------------------------------------------------
# The block specification and the SDC
# ---------------------------------------------------------------------------------------------------

Key = tuple[str, ...]


def _num(text: str, where: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise CheckError(f"{where}: not a number: {text!r}") from None


def _md_tables(text: str) -> dict[str, list[list[list[str]]]]:
    """Markdown tables by section title (## heading): each table a list of rows of cells (header dropped)."""
    out: dict[str, list[list[list[str]]]] = {}
    section = ""
    table: list[list[str]] | None = None
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if s.startswith("## "):
            section = s[3:].strip()
            table = None
            continue
        if not s.startswith("|"):
            table = None
            continue
        if not s.endswith("|"):
            raise CheckError(f"block specification line {n}: table row does not end with '|'")
        cells = [c.strip() for c in s[1:-1].split("|")]
        if table is None:                       # header row
            table = []
            out.setdefault(section, []).append(table)
            continue
        if all(re.fullmatch(r":?-{3,}:?", c) for c in cells):
            continue
        table.append(cells + [f"line {n}"])
    return out


SPEC_CLOCK = {"design": ("design",), "clock name": ("clock", "name"), "clock kind": ("clock", "kind"),
              "period": ("clock", "period"), "setup uncertainty": ("clock", "uncertainty", "setup"),
              "hold uncertainty": ("clock", "uncertainty", "hold")}
SPEC_IO = {"input delay max": ("input delay", "max"), "input delay min": ("input delay", "min"),
           "output delay max": ("output delay", "max"), "output delay min": ("output delay", "min"),
           "input transition": ("input transition",), "output load": ("load",)}
SPEC_DERATE = {"early": ("derate", "early"), "late": ("derate", "late")}
SPEC_LIMIT = {"max transition": ("limit", "max_transition"), "max capacitance": ("limit", "max_capacitance"),
              "max fanout": ("limit", "max_fanout")}
TEXT_KEYS = {("design",), ("clock", "name"), ("clock", "kind")}


CORNER_USES = ("flow", "sign-off STA")


@dataclass(frozen=True)
class Corner:
    name: str
    use: str          # "flow" or "sign-off STA"
    liberty: str      # file name in lib/
    rc: str           # RC set name (a section "RC set <name>")
    rcx: str          # OpenRCX rules file name in the platform


@dataclass
class Spec:
    constraints: dict[Key, object]           # SDC-side values, keyed as parse_sdc keys them
    corners: dict[str, "Corner"]             # corner name -> Corner
    rc: dict[str, dict[Key, object]]         # RC set -> values keyed as parse_set_rc keys them


def _put(d: dict, key: Key, value, where: str):
    if key in d:
        raise CheckError(f"{where}: {' '.join(key)} given twice")
    d[key] = value


def read_spec(path: Path = SPEC) -> Spec:
    """The values of the block specification (the am_chain block: specification). CheckError on any unknown
    or missing row."""
    text = require_file(Path(path), "block specification").read_text()
    tables = _md_tables(text)
    cons: dict[Key, object] = {}

    def rows(section: str, ncols: int) -> list[list[str]]:
        if section not in tables:
            raise CheckError(f"block specification: no section '{section}'")
        out = []
        for t in tables[section]:
            for r in t:
                if len(r) != ncols + 1:
                    raise CheckError(f"block specification, {section}, {r[-1]}: expected {ncols} columns")
                out.append(r)
        if not out:
            raise CheckError(f"block specification: section '{section}' has no rows")
        return out

    for section, names in (("Clock", SPEC_CLOCK), ("Derates", SPEC_DERATE), ("Limits", SPEC_LIMIT)):
        for q, v, where in rows(section, 2):
            if q not in names:
                raise CheckError(f"block specification, {section}, {where}: unknown quantity {q!r}")
            key = names[q]
            _put(cons, key, v if key in TEXT_KEYS else _num(v, f"block specification {where}"), where)
        missing = [q for q in names if names[q] not in cons]
        if missing:
            raise CheckError(f"block specification, {section}: missing {missing}")
    for q, port, v, where in rows("Input and output", 3):
        if q not in SPEC_IO:
            raise CheckError(f"block specification, Input and output, {where}: unknown quantity {q!r}")
        _put(cons, SPEC_IO[q] + (port,), _num(v, f"block specification {where}"), where)
    corners = {}
    for corner, use, lib, rcset, rcx, where in rows("Corners and RC", 5):
        if corner in corners:
            raise CheckError(f"block specification, {where}: corner {corner} given twice")
        if use not in CORNER_USES:
            raise CheckError(f"block specification, {where}: use {use!r} is not one of {CORNER_USES}")
        corners[corner] = Corner(corner, use, lib, rcset, rcx)
    if [c.use for c in corners.values()].count("flow") != 1:
        raise CheckError("block specification: exactly one corner must have the use 'flow'")
    rc: dict[str, dict[Key, object]] = {}
    for rcset in sorted({c.rc for c in corners.values()}):
        section = f"RC set {rcset}"
        if section not in tables:
            raise CheckError(f"block specification: no section '{section}'")
        vals: dict[Key, object] = {}
        for t in tables[section]:
            for r in t:
                where = r[-1]
                if len(r) == 4:
                    _put(vals, ("layer", r[0], "resistance"), _num(r[1], where), where)
                    _put(vals, ("layer", r[0], "capacitance"), _num(r[2], where), where)
                elif len(r) == 3 and r[0] in ("signal", "clock"):
                    _put(vals, ("wire", r[0]), r[1], where)
                elif len(r) == 3:
                    _put(vals, ("via", r[0], "resistance"), _num(r[1], where), where)
                else:
                    raise CheckError(f"block specification, {section}, {where}: unreadable row")
        rc[rcset] = vals
    return Spec(cons, corners, rc)


def _tcl_words(line: str, where: str) -> list[str]:
    """Words of one Tcl command line; a [...] or {...} group is one word (no nesting of different kinds)."""
    words, cur, depth, close = [], "", 0, ""
    for ch in line:
        if depth:
            cur += ch
            if ch == close:
                depth -= 1
                if not depth:
                    words.append(cur)
                    cur = ""
            elif ch == cur[0]:
                depth += 1
        elif ch in "[{":
            if cur:
                raise CheckError(f"{where}: unreadable word before {ch!r}")
            cur, depth, close = ch, 1, "]" if ch == "[" else "}"
        elif ch.isspace():
            if cur:
                words.append(cur)
                cur = ""
        else:
            cur += ch
    if depth:
        raise CheckError(f"{where}: unbalanced brackets")
    if cur:
        words.append(cur)
    return words


def _object(word: str, kind: str, where: str) -> str:
    m = re.fullmatch(rf"\[{kind}\s+(\S+)\]", word)
    if not m:
        raise CheckError(f"{where}: expected [{kind} ...], got {word!r}")
    return m.group(1)


def _options(words: list[str], flags: set[str], valued: set[str], where: str):
    """Split SDC words into (flags set, valued options dict, positional words)."""
    f, v, pos = set(), {}, []
    i = 0
    while i < len(words):
        w = words[i]
        if w in flags:
            if w in f:
                raise CheckError(f"{where}: {w} given twice")
            f.add(w)
        elif w in valued:
            if i + 1 >= len(words) or w in v:
                raise CheckError(f"{where}: {w} without a value or given twice")
            v[w] = words[i + 1]
            i += 1
        elif w.startswith("-") and not re.fullmatch(r"-?[0-9.]+(e-?[0-9]+)?", w):
            raise CheckError(f"{where}: unknown option {w}")
        else:
            pos.append(w)
        i += 1
    return f, v, pos


def parse_sdc(path: Path) -> dict[Key, object]:
    """The block SDC's values, keyed like the specification's. Any command this reader does not know fails."""
    text = require_file(Path(path), "SDC").read_text()
    vals: dict[Key, object] = {}
    clock_ports: dict[str, list[str]] = {}
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        where = f"{path} line {n}"
        if line.endswith("\\") or ";" in line or "#" in line:
            raise CheckError(f"{where}: continued or compound line")
        w = _tcl_words(line, where)
        cmd, args = w[0], w[1:]
        if cmd == "current_design":
            if len(args) != 1:
                raise CheckError(f"{where}: current_design takes one name")
            _put(vals, ("design",), args[0], where)
        elif cmd == "create_clock":
            _, o, pos = _options(args, set(), {"-name", "-period", "-waveform"}, where)
            if "-name" not in o or "-period" not in o or "-waveform" in o or len(pos) > 1:
                raise CheckError(f"{where}: create_clock needs -name and -period (and at most one target)")
            _put(vals, ("clock", "name"), o["-name"], where)
            _put(vals, ("clock", "period"), _num(o["-period"], where), where)
            _put(vals, ("clock", "kind"), "virtual" if not pos else "port", where)
            clock_ports[o["-name"]] = pos
        elif cmd == "set_clock_uncertainty":
            f, _, pos = _options(args, {"-setup", "-hold"}, set(), where)
            if len(f) != 1 or len(pos) != 2:
                raise CheckError(f"{where}: set_clock_uncertainty needs one of -setup/-hold, a value, a clock")
            _object(pos[1], "get_clocks", where)
            _put(vals, ("clock", "uncertainty", f.pop()[1:]), _num(pos[0], where), where)
        elif cmd in ("set_input_delay", "set_output_delay"):
            f, o, pos = _options(args, {"-max", "-min"}, {"-clock"}, where)
            if len(f) != 1 or "-clock" not in o or len(pos) != 2:
                raise CheckError(f"{where}: {cmd} needs one of -max/-min, -clock, a value and a port")
            if o["-clock"] != vals.get(("clock", "name")):
                raise CheckError(f"{where}: {cmd} names clock {o['-clock']}, not the block's clock")
            port = _object(pos[1], "get_ports", where)
            kind = "input delay" if cmd == "set_input_delay" else "output delay"
            _put(vals, (kind, f.pop()[1:], port), _num(pos[0], where), where)
        elif cmd in ("set_input_transition", "set_load"):
            _, _, pos = _options(args, set(), set(), where)
            if len(pos) != 2:
                raise CheckError(f"{where}: {cmd} needs a value and a port")
            port = _object(pos[1], "get_ports", where)
            _put(vals, ("input transition" if cmd == "set_input_transition" else "load", port),
                 _num(pos[0], where), where)
        elif cmd == "set_timing_derate":
            f, _, pos = _options(args, {"-early", "-late"}, set(), where)
            if len(f) != 1 or len(pos) != 1:
                raise CheckError(f"{where}: set_timing_derate needs one of -early/-late and a value "
                                 "(applied to all cells and nets)")
            _put(vals, ("derate", f.pop()[1:]), _num(pos[0], where), where)
        elif cmd in ("set_max_transition", "set_max_capacitance", "set_max_fanout"):
            _, _, pos = _options(args, set(), set(), where)
            if len(pos) != 2 or pos[1] != "[current_design]":
                raise CheckError(f"{where}: {cmd} needs a value and [current_design]")
            _put(vals, ("limit", cmd[4:]), _num(pos[0], where), where)
        else:
            raise CheckError(f"{where}: SDC command not read by amstick.flow: {cmd}")
    return vals


def compare_values(got: dict[Key, object], want: dict[Key, object], got_name: str, want_name: str) -> list[str]:
    """Differences between two value tables (a missing key on either side is a difference)."""
    out = []
    for k in sorted(set(got) | set(want)):
        name = " ".join(k)
        if k not in got:
            out.append(f"{name}: {want_name} {want[k]}, not in {got_name}")
        elif k not in want:
            out.append(f"{name}: {got_name} {got[k]}, not in {want_name}")
        elif got[k] != want[k]:
            out.append(f"{name}: {got_name} {got[k]}, {want_name} {want[k]}")
    return out


def check_sdc_against_spec(sdc: Path = BLOCK_SRC / f"{DESIGN}.sdc", spec: Path = SPEC) -> list[str]:
    """Differences between the block's SDC and the block specification (empty list: they agree)."""
    return compare_values(parse_sdc(sdc), read_spec(spec).constraints, "SDC", "specification")


def parse_set_rc(path: Path) -> dict[Key, object]:
    """The platform's RC setup (setRC.tcl): set_layer_rc -layer/-via values and set_wire_rc layers."""
    text = require_file(Path(path), "RC setup").read_text()
    vals: dict[Key, object] = {}
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        where = f"{path} line {n}"
        w = line.split()
        if w[0] == "set_layer_rc":
            _, o, pos = _options(w[1:], set(), {"-layer", "-via", "-resistance", "-capacitance"}, where)
            if pos or ("-layer" in o) == ("-via" in o):
                raise CheckError(f"{where}: set_layer_rc needs one of -layer/-via")
            if "-layer" in o:
                for q in ("resistance", "capacitance"):
                    if f"-{q}" not in o:
                        raise CheckError(f"{where}: set_layer_rc -layer without -{q}")
                    _put(vals, ("layer", o["-layer"], q), _num(o[f"-{q}"], where), where)
            else:
                if "-capacitance" in o or "-resistance" not in o:
                    raise CheckError(f"{where}: set_layer_rc -via needs -resistance only")
                _put(vals, ("via", o["-via"], "resistance"), _num(o["-resistance"], where), where)
        elif w[0] == "set_wire_rc":
            f, o, pos = _options(w[1:], {"-signal", "-clock"}, {"-layer"}, where)
            if len(f) != 1 or "-layer" not in o or pos:
                raise CheckError(f"{where}: set_wire_rc needs one of -signal/-clock and -layer")
            _put(vals, ("wire", f.pop()[1:]), o["-layer"], where)
        else:
            raise CheckError(f"{where}: RC setup command not read by amstick.flow: {w[0]}")
    return vals


def config_value(config_text: str, name: str) -> str:
    """The value of `export NAME = value` in a make config (exactly one such line)."""
    hits = re.findall(rf"^\s*export\s+{re.escape(name)}\s*\??=\s*(.*?)\s*$", config_text, re.M)
    if len(hits) != 1:
        raise CheckError(f"config: {len(hits)} lines set {name}, expected 1")
    return hits[0]


def flow_corner(spec: Path = SPEC) -> Corner:
    """The specification's corner with the use 'flow'."""
    return next(c for c in read_spec(spec).corners.values() if c.use == "flow")


def check_corners_against_spec(platform_dir: Path, config: Path, spec: Path = SPEC) -> list[str]:
    """Differences between the flow's corner, RC set and extraction rules (design config Liberty, platform
    setRC.tcl and RCX_RULES) and the specification's flow corner."""
    sp = read_spec(spec)
    c = next(c for c in sp.corners.values() if c.use == "flow")
    platform_dir = Path(platform_dir)
    out = []
    got_lib = config_value(require_file(Path(config), "design config").read_text(), "AMSTICK_LIBERTY")
    if got_lib != c.liberty:
        out.append(f"corner {c.name}: config Liberty {got_lib}, specification {c.liberty}")
    if c.name not in got_lib:
        out.append(f"corner {c.name}: the config's Liberty {got_lib} is not of this corner")
    rcx = config_value(require_file(platform_dir / "config.mk", "platform config").read_text(), "RCX_RULES")
    if rcx != f"$(PLATFORM_DIR)/{c.rcx}":
        out.append(f"corner {c.name}: platform RCX_RULES {rcx}, specification $(PLATFORM_DIR)/{c.rcx}")
    out += compare_values(parse_set_rc(platform_dir / "setRC.tcl"), sp.rc[c.rc],
                          "platform RC setup", f"specification RC set {c.rc}")
    return out


# ---------------------------------------------------------------------------------------------------
# Taps
# ---------------------------------------------------------------------------------------------------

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
    """Units, rows and placed components of a DEF. CheckError on a missing or unreadable section."""
    text = require_file(Path(path), "DEF").read_text()
    m = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if not m:
        raise CheckError(f"{path}: no UNITS DISTANCE MICRONS line")
    units = int(m.group(1))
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


def _def_of(def_or_odb: Path, workdir: Path | None = None) -> Path:
    p = Path(def_or_odb)
    if p.suffix == ".def":
        return require_file(p, "DEF")
    if p.suffix != ".odb":
        raise CheckError(f"{p}: neither a .def nor an .odb")
    require_file(p, "OpenROAD database")
    workdir = Path(workdir or p.parent)
    out = workdir / f"{p.stem}.amstick.def"
    out.unlink(missing_ok=True)
    script = workdir / f"{p.stem}.write_def.tcl"
    script.write_text(f"read_db {{{p.resolve()}}}\nwrite_def {{{out.resolve()}}}\n")
    r = run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cwd=workdir,
            log=workdir / f"{p.stem}.write_def.log", stdin="")
    if r.returncode != 0:
        raise CheckError(f"openroad could not write a DEF from {p} (status {r.returncode})")
    return require_file(out, "DEF written from the OpenROAD database")


def count_taps(def_or_odb: Path, tap_cell: str | None = None) -> dict[str, list[float]]:
    """Row name -> sorted x (um, left edge) of every tap cell in that row; rows without taps map to []."""
    tap_cell = tap_cell or registry.tap().name
    d = read_def(_def_of(def_or_odb))
    by_y = {}
    for r in d.rows.values():
        by_y.setdefault(round(r.y * d.units), []).append(r)
    out: dict[str, list[float]] = {name: [] for name in d.rows}
    for name, master, status, x, y, _ in d.components:
        if master != tap_cell:
            continue
        if status == "UNPLACED":
            raise CheckError(f"tap cell {name} is not placed")
        rows = by_y.get(round(y * d.units), [])
        rows = [r for r in rows if r.x0 <= x < r.x1]
        if len(rows) != 1:
            raise CheckError(f"tap cell {name} at ({x}, {y}) lies in {len(rows)} rows")
        out[rows[0].name].append(x)
    return {k: sorted(v) for k, v in out.items()}


@dataclass
class TapCheck:
    max_distance: float
    end_distance: float
    tap_width: float
    taps: dict[str, list[float]]
    rows: dict[str, Row]
    worst_gap: dict[str, float]            # row -> widest spacing of two neighbouring taps, left edge to left
    #                                        edge (-1 when the row has fewer than two taps)
    worst_end: dict[str, float]            # row -> wider of the two row-end gaps (row end to the tap's edge)
    problems: list[str]

    @property
    def ok(self) -> bool:
        return not self.problems


def judge_taps(taps: dict[str, list[float]], rows: dict[str, Row], max_distance: float, tap_width: float,
               end_distance: float) -> TapCheck:
    """Judge tap positions per row against the tap policy: every row holds a tap; two neighbouring taps are at
    most max_distance apart, left edge to left edge; each row end is at most end_distance from the nearest
    tap's edge."""
    eps = 1e-6
    problems, worst_gap, worst_end = [], {}, {}
    if set(taps) != set(rows):
        raise CheckError(f"tap table rows {sorted(taps)} are not the DEF rows {sorted(rows)}")
    for name in rows:
        xs, r = sorted(taps[name]), rows[name]
        if not xs:
            problems.append(f"row {name}: no tap cell")
            worst_gap[name], worst_end[name] = -1.0, r.x1 - r.x0
            continue
        gaps = [round(b - a, 4) for a, b in zip(xs, xs[1:])]
        for a, g in zip(xs, gaps):
            if g < tap_width - eps:
                problems.append(f"row {name}: tap at {a:.3f} overlaps the next one")
            if g > max_distance + eps:
                problems.append(f"row {name}: taps at {a:.3f} and {a + g:.3f} are {g:.3f} um apart (left edge "
                                f"to left edge), more than the tap policy's {max_distance:g} um")
        ends = (round(xs[0] - r.x0, 4), round(r.x1 - (xs[-1] + tap_width), 4))
        for side, g in zip(("start", "end"), ends):
            if g > end_distance + eps:
                problems.append(f"row {name}: {g:.3f} um from the row's {side} to the nearest tap, more than "
                                f"the tap policy's {end_distance:g} um")
        worst_gap[name] = max(gaps) if gaps else -1.0
        worst_end[name] = max(ends)
    return TapCheck(max_distance, end_distance, tap_width, taps, rows, worst_gap, worst_end, problems)


def check_taps(def_or_odb: Path, max_distance: float | None = None, end_distance: float | None = None,
               tap_cell: str | None = None, tap_width: float = template.SITE_W) -> TapCheck:
    """Count the taps in every row of a DEF/ODB and judge them against the tap policy (distances default to
    template.TAP_MAX_DISTANCE and TAP_END_DISTANCE; CheckError when one is set nowhere)."""
    dist, end = tap_distance(max_distance), tap_end_gap(end_distance)
    path = _def_of(def_or_odb)
    return judge_taps(count_taps(path, tap_cell), read_def(path).rows, dist, tap_width, end)


# ---------------------------------------------------------------------------------------------------
# Reference netlist for LVS: the flow's Verilog with the cells' CDL
# ---------------------------------------------------------------------------------------------------

def global_connections(pdn_tcl: Path) -> list[tuple[str, str, str]]:
    """(net, instance pattern, pin pattern) of every add_global_connection in the platform's pdn.tcl."""
    out = []
    for n, line in enumerate(require_file(Path(pdn_tcl), "power grid script").read_text().splitlines(), 1):
        if not line.strip().startswith("add_global_connection"):
            continue
        w = [x.strip("{}") for x in line.split()]
        _, o, pos = _options(w[1:], {"-power", "-ground", "-defer_connection"},
                             {"-net", "-inst_pattern", "-pin_pattern", "-region"}, f"{pdn_tcl} line {n}")
        if pos or not {"-net", "-inst_pattern", "-pin_pattern"} <= set(o) or "-region" in o:
            raise CheckError(f"{pdn_tcl} line {n}: unreadable add_global_connection")
        out.append((o["-net"], o["-inst_pattern"], o["-pin_pattern"]))
    if not out:
        raise CheckError(f"{pdn_tcl}: no add_global_connection")
    return out


@dataclass
class VModule:
    name: str
    ports: list[str]
    instances: list[tuple[str, str, dict[str, str]]]    # cell, instance, pin -> net


def read_verilog(path: Path) -> VModule:
    """A flat gate-level Verilog module (the flow's 6_final.v). Anything but declarations and
    instances with named connections fails."""
    text = require_file(Path(path), "Verilog netlist").read_text()
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    mods = re.findall(r"\bmodule\b", text)
    if len(mods) != 1:
        raise CheckError(f"{path}: {len(mods)} modules, expected 1")
    m = re.fullmatch(r"\s*module\s+(\S+)\s*\(([^)]*)\)\s*;(.*)\bendmodule\s*", text, re.S)
    if not m:
        raise CheckError(f"{path}: unreadable module")
    name, ports = m.group(1), [p.strip() for p in m.group(2).split(",") if p.strip()]
    insts = []
    for stmt in m.group(3).split(";"):
        s = " ".join(stmt.split())
        if not s:
            continue
        if re.fullmatch(r"(input|output|inout|wire)\s+[\w\s,]+", s):
            continue
        i = re.fullmatch(r"(\w+)\s+(\S+)\s*\((.*)\)", s)
        if not i:
            raise CheckError(f"{path}: statement not read: {s[:80]!r}")
        cell, inst, body = i.groups()
        conns = {}
        for c in [c.strip() for c in body.split(",")]:
            cm = re.fullmatch(r"\.(\w+)\s*\(\s*([\w\\\[\]./]*)\s*\)", c)
            if not cm:
                raise CheckError(f"{path}: connection not read in {inst}: {c!r}")
            if not cm.group(2):
                raise CheckError(f"{path}: pin {cm.group(1)} of {inst} left open")
            conns[cm.group(1)] = cm.group(2)
        insts.append((cell, inst, conns))
    return VModule(name, ports, insts)


def cdl_subckts(path: Path) -> dict[str, tuple[list[str], str]]:
    """Subcircuits of a CDL/SPICE file: name -> (ports, text from .SUBCKT to .ENDS)."""
    lines = require_file(Path(path), "CDL").read_text().splitlines()
    out, cur, body, ports = {}, None, [], []
    for line in lines:
        t = line.split()
        if t and t[0].lower() == ".subckt":
            if cur is not None:
                raise CheckError(f"{path}: .SUBCKT {t[1]} inside {cur}")
            cur, body, ports = t[1], [line], [x for x in t[2:] if "=" not in x]
        elif cur is not None:
            body.append(line)
            if line.startswith("+") and len(body) == 2:
                ports += [x for x in line[1:].split() if "=" not in x]
            if t and t[0].lower() == ".ends":
                out[cur] = (ports, "\n".join(body) + "\n")
                cur = None
    if cur is not None:
        raise CheckError(f"{path}: .SUBCKT {cur} has no .ENDS")
    return out


def reference_spice(verilog: Path, cdl: dict[str, Path], pdn_tcl: Path, out: Path) -> Path:
    """The block's LVS reference: the flow's Verilog as a SPICE subcircuit, each cell pin that the Verilog
    leaves out tied to the net of the platform's global connections (pdn.tcl), plus each cell's CDL."""
    mod = read_verilog(verilog)
    rules = global_connections(pdn_tcl)
    power_nets = sorted({r[0] for r in rules})
    subs: dict[str, tuple[list[str], str]] = {}
    lines = [f"* {mod.name}: LVS reference from {Path(verilog).name} and the cells' CDL (amstick.flow)", ""]
    body = []
    for cell, inst, conns in mod.instances:
        if cell not in subs:
            if cell not in cdl:
                raise CheckError(f"no CDL for cell {cell} (instance {inst})")
            got = cdl_subckts(cdl[cell])
            if cell not in got:
                raise CheckError(f"{cdl[cell]}: no .SUBCKT {cell}")
            subs[cell] = got[cell]
        ports = subs[cell][0]
        extra = set(conns) - set(ports)
        if extra:
            raise CheckError(f"instance {inst}: pins {sorted(extra)} are not ports of {cell}'s CDL")
        nets = []
        for p in ports:
            if p in conns:
                nets.append(conns[p])
                continue
            hit = {net for net, ipat, ppat in rules
                   if re.fullmatch(ipat, inst) and re.search(ppat, p)}
            if len(hit) != 1:
                raise CheckError(f"instance {inst} pin {p}: {len(hit)} global connections ({sorted(hit)})")
            nets.append(hit.pop())
        body.append(f"X{inst} {' '.join(nets)} {cell}")
    for cell in sorted(subs):
        lines.append(subs[cell][1])
    lines.append(f".SUBCKT {mod.name} {' '.join(mod.ports + power_nets)}")
    lines += body
    lines += [f".ENDS {mod.name}", ""]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out


# ---------------------------------------------------------------------------------------------------
# Sign-off on the merged GDS
# ---------------------------------------------------------------------------------------------------

_GDS_TO_MAG_TCL = r"""# Read a GDS into Magic and write a .mag per cell (written by amstick.flow).
if {[catch {
    set gds $env(AMSTICK_GDS)
    set top $env(AMSTICK_TOP)
    cd $env(AMSTICK_MAG_DIR)
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $top] < 0} { error "no cell $top in $gds" }
    load $top
    writeall force
    puts "AMSTICK_MAG_DONE"
} msg]} {
    puts "AMSTICK_TCL_ERROR $msg"
}
quit -noprompt
"""


def gds_to_mag(gds: Path, top: str, mag_dir: Path, workdir: Path) -> Path:
    """Magic .mag files of every cell of `gds` (read with the kit's tech) in a fresh mag_dir; returns mag_dir."""
    from amstick.util import magic
    gds = require_file(Path(gds).resolve(), "GDS")
    mag_dir, workdir = Path(mag_dir).resolve(), Path(workdir).resolve()
    if mag_dir.exists():
        shutil.rmtree(mag_dir)
    mag_dir.mkdir(parents=True)
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / "gds_to_mag.tcl"
    script.write_text(_GDS_TO_MAG_TCL)
    log = workdir / "gds_to_mag.log"
    p = magic(script, cwd=workdir, env={"AMSTICK_GDS": str(gds), "AMSTICK_TOP": top,
                                        "AMSTICK_MAG_DIR": str(mag_dir)}, log=log)
    for line in p.stdout.splitlines():
        if line.startswith("AMSTICK_TCL_ERROR"):
            raise CheckError(f"Magic could not read {gds}: {line[18:]} (log {log})")
    if p.returncode != 0 or "AMSTICK_MAG_DONE" not in p.stdout:
        raise CheckError(f"Magic did not finish reading {gds} (log {log})")
    require_file(mag_dir / f"{top}.mag", "Magic view of the block")
    return mag_dir


ROUTING_GDS_LAYERS = (67, 68, 69, 70, 71, 72)     # li1, met1 .. met5
PIN_DATATYPE, DRAWING_DATATYPE = 16, 20


def gds_pins_to_drawing(src: Path, dst: Path) -> Path:
    """A copy of src where each li1..met5 pin shape (datatype 16) is also drawn on datatype 20: the flow
    writes the block's pins on the pin datatype only, which the KLayout deck does not read as metal."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(require_file(Path(src), "GDS")))
    for layer in ROUTING_GDS_LAYERS:
        li = ly.find_layer(layer, PIN_DATATYPE)
        if li is None:
            continue
        lo = ly.layer(layer, DRAWING_DATATYPE)
        for c in ly.each_cell():
            c.shapes(lo).insert(c.shapes(li))
    ly.write(str(dst))
    return Path(dst)


_STA_TCL = r"""# Sign-off STA of the block at one corner (written by amstick.flow).
read_liberty $env(AMSTICK_LIB)
read_verilog $env(AMSTICK_VERILOG)
link_design -no_black_boxes $env(AMSTICK_TOP)
read_spef $env(AMSTICK_SPEF)
read_sdc $env(AMSTICK_SDC)
puts "AMSTICK_WS max [worst_slack -max]"
puts "AMSTICK_WS min [worst_slack -min]"
report_check_types -max_slew -max_capacitance -max_fanout
puts "AMSTICK_STA_DONE"
"""
STA_LIMITS = ("max slew", "max capacitance", "max fanout")


@dataclass
class StaResult:
    corner: str
    setup_ws: float
    hold_ws: float
    limits: dict[str, tuple[str, float, bool]]     # check -> (worst pin, slack, met)
    log: Path

    @property
    def problems(self) -> list[str]:
        out = []
        if self.setup_ws < 0:
            out.append(f"STA {self.corner}: worst setup slack {self.setup_ws:.3f} ns")
        if self.hold_ws < 0:
            out.append(f"STA {self.corner}: worst hold slack {self.hold_ws:.3f} ns")
        out += [f"STA {self.corner}: {k} violated at {pin} (slack {sl:g})"
                for k, (pin, sl, met) in self.limits.items() if not met]
        return out


def parse_sta_log(text: str, corner: str, log: Path) -> StaResult:
    """Worst slacks and the worst pin of each limit check from the sign-off STA script's output."""
    if "AMSTICK_STA_DONE" not in text:
        raise CheckError(f"STA at {corner} did not finish (log {log})")
    for line in text.splitlines():
        if re.match(r"^(Error|\[ERROR)", line):
            raise CheckError(f"STA at {corner}: {line.strip()} (log {log})")
    ws = dict(re.findall(r"^AMSTICK_WS (max|min) (\S+)$", text, re.M))
    if set(ws) != {"max", "min"}:
        raise CheckError(f"STA at {corner}: no worst slack lines (log {log})")
    limits = {}
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if line.strip() in STA_LIMITS:
            rows = [l for l in lines[i + 1:i + 8] if re.search(r"\((MET|VIOLATED)\)\s*$", l)]
            if not rows:
                raise CheckError(f"STA at {corner}: section '{line.strip()}' has no pin row (log {log})")
            t = rows[0].split()
            limits[line.strip()] = (t[0], _num(t[-2], str(log)), t[-1] == "(MET)")
    missing = [k for k in STA_LIMITS if k not in limits]
    if missing:
        raise CheckError(f"STA at {corner}: no {missing} section (log {log})")
    return StaResult(corner, _num(ws["max"], str(log)), _num(ws["min"], str(log)), limits, log)


def sta_corner(corner: str, liberty: Path, verilog: Path, spef: Path, sdc: Path, workdir: Path) -> StaResult:
    """OpenSTA on the final netlist and SPEF with the block's SDC at one corner's Liberty."""
    require_tool("sta")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    env = {"AMSTICK_LIB": str(require_file(Path(liberty), f"Liberty of {corner}").resolve()),
           "AMSTICK_VERILOG": str(require_file(Path(verilog), "final Verilog").resolve()),
           "AMSTICK_SPEF": str(require_file(Path(spef), "final SPEF").resolve()),
           "AMSTICK_SDC": str(require_file(Path(sdc), "block SDC").resolve()), "AMSTICK_TOP": DESIGN}
    script = workdir / f"sta_{corner}.tcl"
    script.write_text(_STA_TCL)
    log = workdir / f"sta_{corner}.log"
    p = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=workdir, env=env, log=log, stdin="")
    if p.returncode != 0:
        raise CheckError(f"STA at {corner} exited with status {p.returncode} (log {log})")
    return parse_sta_log(p.stdout, corner, log)


@dataclass
class SignOff:
    taps: TapCheck | None = None
    magic_drc: object = None
    klayout_drc: object = None
    lvs_ok: bool | None = None
    lvs_reasons: list[str] = field(default_factory=list)
    lvs_report: Path | None = None
    sta: list[StaResult] = field(default_factory=list)
    metrics: dict[str, float] = field(default_factory=dict)
    problems: list[str] = field(default_factory=list)


# Final-report figures judged after the flow: key in 6_report.json -> (words, judge)
METRICS = (
    ("finish__timing__setup__ws", "worst setup slack (ns)", lambda v: v >= 0),
    ("finish__timing__hold__ws", "worst hold slack (ns)", lambda v: v >= 0),
    ("finish__timing__drv__max_slew", "max transition violations", lambda v: v == 0),
    ("finish__timing__drv__max_cap", "max capacitance violations", lambda v: v == 0),
    ("finish__timing__drv__max_fanout", "max fanout violations", lambda v: v == 0),
    ("finish__design__instance__count__class:inverter", "inverters", None),
    ("finish__design__instance__count__class:tap_cell", "tap cells", None),
    ("finish__design__instance__count__class:fill_cell", "fill cells", None),
    ("finish__design_powergrid__drop__worst__net:VDD__corner:default", "worst IR drop on VDD (V)", None),
    ("finish__design_powergrid__drop__worst__net:VSS__corner:default", "worst IR drop on VSS (V)", None),
)


def read_metrics(report_json: Path) -> dict[str, float]:
    import json
    try:
        d = json.loads(require_file(Path(report_json), "final report metrics").read_text())
    except json.JSONDecodeError as e:
        raise CheckError(f"{report_json}: unreadable JSON: {e}") from e
    out = {}
    for key, words, _ in METRICS:
        if key not in d or not isinstance(d[key], (int, float)):
            raise CheckError(f"{report_json}: no {words} ({key})")
        out[key] = float(d[key])
    return out


def route_log_counts(route_log: Path) -> tuple[int, int]:
    """(detailed-route violations, antenna net violations) from the last counts in the 5_2_route log."""
    text = require_file(Path(route_log), "detailed-route log").read_text(errors="replace")
    drc = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    ant = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not drc:
        raise CheckError(f"{route_log}: no final detailed-route violation count (DRT-0199)")
    if not ant:
        raise CheckError(f"{route_log}: no antenna check count (ANT-0002)")
    return int(drc[-1]), int(ant[-1])


def signoff(results_dir: Path, logs_dir: Path, platform_dir: Path, cdl: dict[str, Path],
            workdir: Path, tap_max_distance: float, tap_end_distance: float,
            sta_libs: dict[str, Path] | None = None, sdc: Path = BLOCK_SRC / f"{DESIGN}.sdc",
            tap_width: float = template.SITE_W) -> SignOff:
    """Taps, final-report figures, sign-off STA, Magic drc(full), the KLayout deck and netgen LVS on the
    flow's result."""
    from amstick.signoff import drc
    from amstick.signoff import extract
    from amstick.signoff import lvs
    results_dir, workdir = Path(results_dir), Path(workdir)
    so = SignOff()
    final_def = require_file(results_dir / "6_final.def", "final DEF")
    final_gds = require_file(results_dir / "6_final.gds", "final merged GDS")
    final_v = require_file(results_dir / "6_final.v", "final Verilog")

    so.taps = judge_taps(count_taps(final_def), read_def(final_def).rows, tap_max_distance, tap_width,
                         tap_end_distance)
    so.problems += [f"taps: {p}" for p in so.taps.problems]

    so.metrics = read_metrics(Path(logs_dir) / "6_report.json")
    for key, words, judge in METRICS:
        if judge is not None and not judge(so.metrics[key]):
            so.problems.append(f"final report: {words} = {so.metrics[key]:g}")
    n, a = route_log_counts(Path(logs_dir) / "5_2_route.log")
    so.metrics["route_drc"] = n
    if n:
        so.problems.append(f"detailed route: {n} DRC violations")
    so.metrics["antenna_nets"] = a
    if a:
        so.problems.append(f"antenna check: {a} net violations (the library has no antenna diode)")

    for corner, lib in (sta_libs or {}).items():
        r = sta_corner(corner, lib, final_v, results_dir / "6_final.spef", sdc, workdir / "sta")
        so.sta.append(r)
        so.problems += r.problems

    mag_dir = gds_to_mag(final_gds, DESIGN, workdir / "mag", workdir / "magic")
    so.magic_drc = drc.magic_drc(mag_dir, DESIGN, workdir / "magic_drc")
    if so.magic_drc.count:
        so.problems.append(f"Magic drc(full): {so.magic_drc.count} errors {so.magic_drc.by_rule()}")
    kgds = gds_pins_to_drawing(final_gds, workdir / f"{DESIGN}_pins_drawn.gds")
    so.klayout_drc = drc.klayout_drc(kgds, DESIGN, workdir / "klayout_drc")
    if so.klayout_drc.count:
        so.problems.append(f"KLayout deck: {so.klayout_drc.count} items {so.klayout_drc.by_rule()}")

    layout = extract.extract_lvs(mag_dir, DESIGN, workdir / "extract")
    ref = reference_spice(final_v, cdl, Path(platform_dir) / "pdn.tcl", workdir / "lvs" / f"{DESIGN}_ref.spice")
    lay_ports, ref_ports = extract.subckt_ports(layout, DESIGN), extract.subckt_ports(ref, DESIGN)
    report, text = lvs.run_netgen(layout, ref, DESIGN, workdir / "lvs")
    ok, reasons = lvs.netgen_verdict(text)
    if sorted(lay_ports) != sorted(ref_ports):
        reasons.append(f"ports: layout {lay_ports}, reference {ref_ports}")
    so.lvs_ok, so.lvs_reasons, so.lvs_report = ok and not reasons, reasons, report
    so.problems += [f"LVS: {r}" for r in reasons]
    return so


# ---------------------------------------------------------------------------------------------------
# The flow
# ---------------------------------------------------------------------------------------------------

@dataclass
class BlockResult:
    workdir: Path
    platform_dir: Path
    config: Path
    results_dir: Path
    returncode: int
    wall_s: float
    steps: list[tuple[str, float, float]]        # (step, elapsed s, peak memory MB) from the flow's summary
    peak_mem_mb: float
    skips_seen: list[str]
    tap_max_distance: float
    tap_end_distance: float
    liberty: Path
    views: dict[str, dict[str, Path]] = field(default_factory=dict)
    signoff: SignOff | None = None
    report: Path | None = None
    problems: list[str] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return self.returncode == 0 and self.signoff is not None and not self.problems

    @property
    def final_gds(self) -> Path:
        return self.results_dir / "6_final.gds"

    @property
    def final_def(self) -> Path:
        return self.results_dir / "6_final.def"


def flow_summary(make_output: str) -> list[tuple[str, float, float]]:
    """The flow's closing table 'Log  Elapsed/s  Peak Memory/MB': (step, seconds, MB) per step."""
    lines = make_output.splitlines()
    starts = [i for i, l in enumerate(lines) if re.match(r"^Log\s+Elapsed/s\s+Peak Memory/MB", l)]
    if not starts:
        raise CheckError("the flow's output has no step summary (Log / Elapsed/s / Peak Memory/MB)")
    out = []
    for l in lines[starts[-1] + 1:]:
        m = re.match(r"^(\w+)\s+(\d+(?:\.\d+)?)\s+(\d+(?:\.\d+)?)\b", l)
        if not m:
            break
        out.append((m.group(1), float(m.group(2)), float(m.group(3))))
    if not out or out[-1][0] != "Total":
        raise CheckError("the flow's step summary has no Total line")
    return out


def peak_memory(steps: list[tuple[str, float, float]]) -> float:
    """The largest peak memory (MB) of the flow's steps; it must equal the summary's Total figure."""
    rows = [s for s in steps if s[0] != "Total"]
    total = [s for s in steps if s[0] == "Total"]
    if not rows or len(total) != 1:
        raise CheckError("the flow's step summary needs step rows and one Total row")
    peak = max(s[2] for s in rows)
    if peak != total[0][2]:
        raise CheckError(f"largest step peak memory {peak} MB differs from the summary's Total {total[0][2]} MB")
    return peak


def failed_step(logs_dir: Path, make_output: str = "") -> str:
    logs = sorted(Path(logs_dir).glob("*.log"), key=lambda p: p.stat().st_mtime) if Path(logs_dir).is_dir() else []
    if not logs:
        errs = [l.strip() for l in make_output.splitlines() if "***" in l or "Error" in l][-2:]
        return "before the first step (no log written): " + (" | ".join(errs) or "see make output")
    last = logs[-1]
    tail = [l for l in last.read_text(errors="replace").splitlines() if "ERROR" in l or "Error" in l][-3:]
    return f"{last.stem} ({last}): " + (" | ".join(tail) if tail else "see log")


def cell_views(cells_dir=None, cells: dict | None = None, lefs: dict | None = None,
               names=None) -> dict[str, dict[str, Path]]:
    """LEF and GDS of every cell, and the CDL of each cell that has one, as cell -> {"lef", "gds", "cdl"}.

    Looked up in this order: `lefs[cell]` for the LEF; `cells[cell]` (a gen.LayoutViews, or a folder) for the
    GDS and, in its folder, the LEF and CDL; then <dir>/<cell>/<cell>.<ext> or <dir>/<cell>.<ext> in cells_dir
    (a folder or a list of folders); the CDL also in labs/<cell>/."""
    from amstick.util import LABS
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
        try:
            v["cdl"] = find_view(c, "cdl", dirs + [LABS])
        except CheckError:
            pass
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


def run_block(workdir: Path, cells_dir=None, lib_dir=None, tap_max_distance: float | None = None,
              verilog: Path | None = None, sdc: Path | None = None, spec: Path = SPEC,
              tap_end_distance: float | None = None, *, cells: dict | None = None, lefs: dict | None = None,
              libs: list | None = None) -> BlockResult:
    """Build the platform, run the whole flow on the block (NUM_CORES=2, fixed OR_SEED), then sign off.

    Cell views come from cells_dir and/or cells/lefs (see cell_views); Liberty files (the flow corner's and
    each sign-off STA corner's, named by the block specification) from libs and/or lib_dir (find_liberty).
    Tap distances default to the template's.

    CheckError when the flow cannot run or a flow step fails, or when the SDC or the corner disagree with the
    block specification. Sign-off findings are in result.problems (result.ok is False when any)."""
    require_tool("make")
    require_tool("openroad")
    require_tool("yosys")
    dist, end = tap_distance(tap_max_distance), tap_end_gap(tap_end_distance)
    workdir = Path(workdir).resolve()
    sdc = Path(sdc or BLOCK_SRC / f"{DESIGN}.sdc").resolve()
    verilog = Path(verilog or BLOCK_SRC / f"{DESIGN}.v").resolve()
    require_file(verilog, "block netlist")
    diffs = check_sdc_against_spec(sdc, spec)
    if diffs:
        raise CheckError("block SDC differs from the block specification: " + "; ".join(diffs))
    corners = read_spec(spec).corners
    flow_lib = find_liberty(next(c for c in corners.values() if c.use == "flow").liberty, lib_dir, libs)
    liberty = flow_lib.name
    sta_libs = {c.name: find_liberty(c.liberty, lib_dir, libs)
                for c in corners.values() if c.use == "sign-off STA"}
    views = cell_views(cells_dir, cells, lefs)
    if workdir.exists():
        for sub in ("logs", "objects", "reports", "results", "signoff", "platform"):
            shutil.rmtree(workdir / sub, ignore_errors=True)
    workdir.mkdir(parents=True, exist_ok=True)
    platform_dir = build_platform(workdir / "platform", views, flow_lib)
    config = write_config(workdir / "config.mk", platform_dir, dist, liberty, verilog, sdc)
    diffs = check_corners_against_spec(platform_dir, config, spec)
    if diffs:
        raise CheckError("flow corner or RC set differs from the block specification: " + "; ".join(diffs))

    cmd = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={config}", f"NUM_CORES={NUM_CORES}"]
    t0 = time.monotonic()
    p = run(cmd, cwd=workdir, log=workdir / "make.log", stdin="")
    wall = time.monotonic() - t0
    sub = Path(PLATFORM) / DESIGN / "base"
    logs_dir, results_dir = workdir / "logs" / sub, workdir / "results" / sub
    if p.returncode != 0:
        res = BlockResult(workdir, platform_dir, config, results_dir, p.returncode, wall, [], 0.0, [], dist, end,
                          platform_dir / "lib" / liberty, views)
        step = failed_step(logs_dir, p.stdout)
        res.problems.append(f"flow failed in step {step}")
        res.report = write_report(res)
        raise CheckError(f"OpenROAD-flow-scripts failed (status {p.returncode}) in step {step}; "
                         f"make output in {workdir / 'make.log'}")
    steps = flow_summary(p.stdout)
    peak = peak_memory(steps)
    logtext = "\n".join(l.read_text(errors="replace") for l in sorted(logs_dir.glob("*.log")))
    seen = [s.marker for s, _ in SKIPS if s.marker and s.marker in logtext]
    res = BlockResult(workdir, platform_dir, config, results_dir, 0, wall, steps, peak, seen, dist, end,
                      platform_dir / "lib" / liberty, views)
    missing = [s.marker for s, _ in SKIPS if s.marker and s.marker not in logtext]
    if missing:
        raise CheckError(f"the flow's logs lack the skip lines {missing}: the hooks did not run as written")
    cdl = {c: v["cdl"] for c, v in views.items() if "cdl" in v}
    res.signoff = signoff(results_dir, logs_dir, platform_dir, cdl, workdir / "signoff", dist, end, sta_libs,
                          sdc)
    res.problems += res.signoff.problems
    res.report = write_report(res)
    return res


# ---------------------------------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------------------------------

def _log_warnings(logs_dir: Path) -> dict[str, int]:
    """Counts of the flow's warnings that bear on the library (by message id and text)."""
    out: dict[str, int] = {}
    for log in sorted(Path(logs_dir).glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            m = re.match(r"\[WARNING (ODB-0176|GRT-0246|ODB-0034)\] (.*)", line)
            if m:
                text = m.group(2)
                if m.group(1) == "ODB-0034":
                    text = re.sub(r"iterm \S+/(\w+)$", r"iterm */\1", text)     # counted per pin name
                k = f"{m.group(1)} {text}"
                out[k] = out.get(k, 0) + 1
    return out


def write_report(res: BlockResult) -> Path:
    """The block's report (markdown) in the run folder."""
    L = [f"# {DESIGN}: place and route with OpenROAD-flow-scripts, and sign-off", ""]
    L += ["Written by amstick.flow.run_block from this run's files.", "",
          "## Run", "",
          f"- platform: {res.platform_dir} (a copy of the flow's sky130hs platform with the amstick cells)",
          f"- design config: {res.config}",
          f"- Liberty: {res.liberty.name}",
          f"- tap policy: {res.tap_max_distance:g} um between taps, {res.tap_end_distance:g} um at the row ends",
          f"- OR_SEED {OR_SEED}, NUM_CORES {NUM_CORES}",
          f"- wall time of the flow (make): {res.wall_s:.1f} s",
          f"- peak memory of the flow's steps (largest step, from the flow's summary): {res.peak_mem_mb:g} MB",
          f"- flow exit status: {res.returncode}",
          "- the platform's KLayout technology file (sky130hs.lyt) has the LEF/DEF suffix keys that KLayout "
          "0.30 reads added: with the kit's file alone the merged GDS put all routing and the block's pins on "
          "new layers (3/0, 5/0, 7/2, ...) instead of li1..met5",
          *[f"- {c} {k}: {v}" for c, views in sorted(res.views.items()) for k, v in sorted(views.items())],
          ""]
    if res.steps:
        L += ["## Steps run", "", "| step | elapsed s | peak memory MB |", "|---|---|---|"]
        L += [f"| {s} | {e:g} | {m:g} |" for s, e, m in res.steps]
        L.append("")
    L += ["## Steps not run", "",
          "The library has one inverter, one tap cell and one fill cell: no buffer, no tie cell, no antenna "
          "diode. These steps of the flow were taken out, each for the reason given:", ""]
    L += [f"- {s.step}: taken out by {s.how}. Reason: {s.reason}." for s, _ in SKIPS]
    L += ["", f"Skip lines found in the flow's logs: {', '.join(res.skips_seen) or 'none'}.", "",
          "Also not run: metal density fill (6_1_fill copies the routed design: the flow's default); the "
          "flow's `make drc` and `make lvs` (the sky130hs platform has no KLayout deck or CDL for them); the "
          "sign-off below replaces them.", ""]
    logs_dir = res.workdir / "logs" / PLATFORM / DESIGN / "base"
    warns = _log_warnings(logs_dir) if logs_dir.is_dir() else {}
    if warns:
        L += ["## Flow warnings about the library", "", "| count | warning |", "|---|---|"]
        L += [f"| {n} | {k} |" for k, n in sorted(warns.items())]
        L.append("")
        if any(k.startswith("ODB") for k in warns):
            L.append("ODB-0176/ODB-0034: OpenROAD dropped pin shapes of the cells' LEF on layers the platform's "
                     "technology LEF does not define (the platform copy adds nwell and pwell; see "
                     "amstick.flow.add_well_layers), and listed the pins left without a shape.")
        if any(k.startswith("GRT-0246") for k in warns):
            L.append("GRT-0246: there is no antenna diode cell; the antenna count below is the check's.")
        L.append("")
    so = res.signoff
    if so is not None:
        t = so.taps
        L += ["## Taps", "",
              f"Tap cells per row of 6_final.def against the tap policy: neighbouring taps at most "
              f"{t.max_distance:g} um apart (left edge to left edge), each row end at most {t.end_distance:g} um "
              f"from the nearest tap's edge (tap width {t.tap_width:g} um).", "",
              "| row | taps | x of taps (um) | widest spacing (um) | wider end gap (um) |", "|---|---|---|---|---|"]
        for name in t.rows:
            xs = t.taps[name]
            g = t.worst_gap[name]
            L.append(f"| {name} | {len(xs)} | {' '.join(f'{x:.2f}' for x in xs)} | "
                     f"{'-' if g < 0 else f'{g:.2f}'} | {t.worst_end[name]:.2f} |")
        L += ["", "## Final report", "", "| figure | value |", "|---|---|"]
        for key, words, _ in METRICS:
            L.append(f"| {words} | {so.metrics[key]:g} |")
        L += [f"| detailed-route DRC violations | {so.metrics['route_drc']:g} |",
              f"| antenna net violations | {so.metrics['antenna_nets']:g} |", "",
              f"Timing is from the Liberty {res.liberty.name} at the flow's one corner, with the flow's SPEF.", "",
              "## Sign-off STA", "",
              "OpenSTA on 6_final.v with 6_final.spef (OpenRCX, the platform's rules) and the block's SDC.", "",
              "| corner | worst setup slack (ns) | worst hold slack (ns) | max slew slack | max capacitance slack "
              "| max fanout slack |", "|---|---|---|---|---|---|",
              *[f"| {r.corner} | {r.setup_ws:.3f} | {r.hold_ws:.3f} | "
                + " | ".join(f"{r.limits[k][1]:g} ({r.limits[k][0]})" for k in STA_LIMITS) + " |"
                for r in so.sta], "",
              "## Magic DRC", "",
              f"drc(full) on a flattened copy of 6_final.gds read into Magic: {so.magic_drc.count} errors "
              f"{so.magic_drc.by_rule() or ''}", "",
              "## KLayout DRC", "",
              f"The kit's deck (feol, beol, offgrid) on 6_final.gds with its li1..met5 pin shapes copied to the "
              f"drawing datatype: {so.klayout_drc.count} items {so.klayout_drc.by_rule() or ''}", "",
              "## LVS", "",
              "netgen with the kit's setup: the layout netlist extracted by Magic from 6_final.gds against "
              "6_final.v written as SPICE with the cells' CDL (power pins tied as the platform's pdn.tcl "
              f"connects them): {'match' if so.lvs_ok else 'NO MATCH'}.",
              *[f"- {r}" for r in so.lvs_reasons], ""]
    L += ["## Result", ""]
    if res.problems:
        L += [f"- {p}" for p in res.problems]
    elif so is None:
        L.append("- no sign-off: the flow did not finish")
    else:
        L.append("No problem found by the checks above.")
    out = res.workdir / f"{DESIGN}_report.md"
    out.write_text("\n".join(L) + "\n")
    return out


def prepare_cell_views(out_dir: Path, names=None) -> Path:
    """Generate each cell's layout (amstick.gen) and LEF (Magic lef write -toplayer) into out_dir/<cell>/,
    with the cell's committed CDL copied beside them when there is one."""
    from amstick.layout import gen
    from amstick.signoff import lef
    from amstick.util import LABS
    out_dir = Path(out_dir)
    for c in (names or registry.names()):
        v = gen.build_layout(c, out=out_dir / c)
        l = lef.write_lef(v.dir, c, out_dir / c / "lef")
        shutil.copy2(l, out_dir / c / f"{c}.lef")
        cdl = LABS / c / f"{c}.cdl"
        if cdl.is_file():
            shutil.copy2(cdl, out_dir / c / f"{c}.cdl")
    return out_dir


def main(argv: list[str] | None = None) -> int:
    import argparse
    from amstick.util import LIB
    ap = argparse.ArgumentParser(prog="python -m amstick.flow", description=__doc__.splitlines()[0])
    ap.add_argument("--workdir", type=Path, default=BUILD / "flow" / "run")
    ap.add_argument("--tap-distance", type=float, default=None,
                    help="tap policy distance in um (default: amstick.template.TAP_MAX_DISTANCE)")
    ap.add_argument("--tap-end-distance", type=float, default=None,
                    help="tap policy end distance in um (default: amstick.template.TAP_END_DISTANCE)")
    ap.add_argument("--lib-dir", type=Path, default=LIB)
    a = ap.parse_args(argv)
    cells = prepare_cell_views(BUILD / "flow" / "cells")
    res = run_block(a.workdir, cells, a.lib_dir, a.tap_distance, tap_end_distance=a.tap_end_distance)
    print(res.report.read_text())
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())
