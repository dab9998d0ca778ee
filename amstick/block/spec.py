"""The block specification (docs/block-spec.md), the block's SDC and the platform's RC setup, and their comparison.

Reads the specification's Markdown tables, the SDC (flow/block/am_chain.sdc or one given), the block's netlist
(its ports and their directions), the platform's setRC.tcl and RCX_RULES (platform config.mk) and the design
config's Liberty; writes nothing. Any row, command or
line these readers do not know is a CheckError; every value differing on either side is one difference line.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from amstick.block.platform import BLOCK_SRC, DESIGN, SPEC
from amstick.util import CheckError, require_file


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
            raise CheckError(f"{where}: SDC command not read by amstick.block.spec: {cmd}")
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


# The rows of the section "Input and output" that every input port and every output port of the block has.
INPUT_ROWS: tuple[Key, ...] = (("input delay", "max"), ("input delay", "min"), ("input transition",))
OUTPUT_ROWS: tuple[Key, ...] = (("output delay", "max"), ("output delay", "min"), ("load",))


def netlist_ports(verilog: Path) -> dict[str, str]:
    """Port -> "input" or "output" of the block's gate-level netlist (the one module's port list and its
    input/output declarations; any other direction, a port without one or a declaration of no port fails)."""
    from amstick.block.reference import read_verilog
    mod = read_verilog(Path(verilog))
    text = re.sub(r"//[^\n]*", "", Path(verilog).read_text())
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    dirs: dict[str, str] = {}
    for kind, names in re.findall(r"\b(input|output|inout)\b([^;]*);", text):
        for n in (x.strip() for x in names.split(",")):
            if not re.fullmatch(r"\w+", n):
                raise CheckError(f"{verilog}: {kind} declaration not read: {n!r} (bus or range)")
            if kind == "inout":
                raise CheckError(f"{verilog}: port {n} is inout; the block specification times inputs and outputs")
            if n in dirs or n not in mod.ports:
                raise CheckError(f"{verilog}: {kind} {n} declared twice or not in the port list")
            dirs[n] = kind
    missing = [p for p in mod.ports if p not in dirs]
    if missing:
        raise CheckError(f"{verilog}: ports {missing} have no input/output declaration")
    return dirs


def check_ports_against_spec(verilog: Path = BLOCK_SRC / f"{DESIGN}.v", spec: Path = SPEC) -> list[str]:
    """Differences between the block's ports and the specification's section Input and output: each input port
    has an input delay max and min and an input transition row, each output port an output delay max and min
    and an output load row, and no row names another port or a port of the other direction."""
    ports = netlist_ports(verilog)
    cons = read_spec(spec).constraints
    want = {k + (p,) for p, d in ports.items() for k in (INPUT_ROWS if d == "input" else OUTPUT_ROWS)}
    have = {k for k in cons if k[:-1] in INPUT_ROWS + OUTPUT_ROWS}
    out = []
    for k in sorted(want - have):
        out.append(f"{ports[k[-1]]} port {k[-1]}: no row '{' '.join(k[:-1])}' in the specification")
    for k in sorted(have - want):
        what = f"an {ports[k[-1]]} port" if k[-1] in ports else "not a port of the block"
        out.append(f"specification row '{' '.join(k[:-1])}' names {k[-1]}, {what}")
    return out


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
            raise CheckError(f"{where}: RC setup command not read by amstick.block.spec: {w[0]}")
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
