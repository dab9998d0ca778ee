"""Liberty: write the library of one corner from characterization results, read it back, compare, lint.

Reads CellData from amstick.characterize and Liberty files (ours, and any other the caller names); writes
lib/<library_name>.lib (or the path given). The reader is our own, strict one: the maintained package
liberty-parser was tried on our files and on the kit's hd Liberty and not taken (docs/characterization.md,
"Reading back and comparing"). The independent re-simulation (amstick.verify.resim) keeps a reader of its own.

Units written: time 1ns, capacitance 1pf, voltage 1V, current 1mA, resistance 1kohm, leakage power 1nW;
internal_power tables are energies in pF x V^2 = pJ.

A tri-state output carries its `three_state` condition as the definition gives it, three_state_enable and
three_state_disable timing groups (the disable group: cell_rise = 0->Z and cell_fall = 1->Z tables and, as the
kit's Liberty writes them, scalar 0 transitions), and internal_power groups of the enable pin with `when`. The
leakage_power group of an input state with an output at high impedance has as its value the larger of the two
measurements (output held at 0 and at 1) and carries both as the user attributes LEAK_HELD (declared with
`define`), which the datasheet reads.

  write_liberty(library_name, corner, cells, path)   cells: CellData and PhysicalCell objects
  parse_liberty(path) -> Group                        strict: anything not understood raises CheckError
  compare_liberty(a, b, rel=0.01, abs_ns=0.5e-3)      -> list of mismatches
  build_library(corner, netlists=...) / build_all()   characterize and (re)write lib/*.lib
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from amstick import corners, kit
from amstick.characterize import bench, capacitance, charz
from amstick.characterize.data import POWER_TABLES, TIMING_TABLES, CellData
from amstick.characterize.spec import PhysicalCell, parse_function
from amstick.corners import Corner
from amstick.util import LIB, ROOT, BUILD, CheckError, require_file

DELAY_TEMPLATE = "delay_3x3"
ENERGY_TEMPLATE = "energy_3x3"
SCALAR_TEMPLATE = "scalar"          # Liberty's built-in one-value template

# user attributes of a leakage_power group whose state was measured with an output held at 0 and at 1 (nW)
LEAK_HELD = {0: "amstick_leakage_held_0", 1: "amstick_leakage_held_1"}

PG_TYPES = {"VGND": "primary_ground", "VPWR": "primary_power", "VNB": "pwell", "VPB": "nwell"}

# Tables whose numbers are times (ns): compare_liberty lets these match within abs_ns as well
TIME_TABLES = set(TIMING_TABLES)


def lib_path(corner: str) -> Path:
    return LIB / f"{corners.get(corner).library_name}.lib"


# ---------------------------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------------------------

def _t(x: float) -> str:          # times, ns: 1 fs resolution
    return f"{x:.6f}"


def _g(x: float) -> str:          # everything else: 6 significant digits
    s = f"{x:.6g}"
    return "0" if s in ("-0", "0") else s


def _rel(p: Path) -> str:
    p = Path(p).resolve()
    try:
        return str(p.relative_to(ROOT))
    except ValueError:
        return str(p)


def _netlist_title(p: Path) -> str:
    """Where a cell's figures come from, the same whichever run folder the netlist sits in."""
    p = Path(p)
    if p.name.endswith("_pex.spice"):
        cell = p.name[: -len("_pex.spice")]
        return f"{p.name} (C-only Magic extraction of the layout built from labs/{cell}/{cell}.stick)"
    return _rel(p)


def _index(vals, fmt) -> str:
    return '"' + ", ".join(fmt(v) for v in vals) + '"'


def _table(name: str, template: str, cd: CellData, tab, fmt, ind: str) -> list[str]:
    rows = [ind + f"{name} (\"{template}\") {{",
            ind + f"  index_1 ({_index(cd.slews, _g)});",
            ind + f"  index_2 ({_index(cd.loads, _g)});"]
    body = ", \\\n".join(ind + "    " + _index(r, fmt) for r in tab)
    rows.append(ind + "  values ( \\\n" + body + ");")
    rows.append(ind + "}")
    return rows


def _pg_pins(names, ind: str) -> list[str]:
    out = []
    for n in names:
        if n not in PG_TYPES:
            raise CheckError(f"no pg_type known for power pin {n}")
        out += [ind + f"pg_pin (\"{n}\") {{",
                ind + f"  pg_type : \"{PG_TYPES[n]}\";",
                ind + f"  voltage_name : \"{n}\";",
                ind + "}"]
    return out


def pin_limits(cd: CellData) -> tuple[float, float]:
    """(max_transition of the cell's inputs, max_capacitance of its outputs): the greatest input transition and
    the greatest load the cell was characterized at, so that a timer never reads a table past its last point."""
    if not cd.slews or not cd.loads:
        raise CheckError(f"{cd.name}: no characterized input transitions or loads to set its limits from")
    return max(cd.slews), max(cd.loads)


def default_max_transition(data: list[CellData]) -> float:
    """The library's default_max_transition: the greatest input transition any of its cells was characterized
    at (each cell's own max_transition, pin_limits, stands on its pins)."""
    if not data:
        raise CheckError("write_liberty: no characterized cell to set default_max_transition from")
    return max(pin_limits(c)[0] for c in data)


def _cell_lines(cd: CellData) -> list[str]:
    spec = cd.spec
    i1, i2, i3 = "    ", "      ", "        "
    L = [f"  cell (\"{spec.name}\") {{",
         i1 + f"/* netlist {_netlist_title(cd.netlist)}; {kit.MODEL_LIB_TITLE} section {cd.corner.section} */",
         i1 + f"area : {_g(spec.area)};",
         i1 + "/* cell_leakage_power: mean over the input states below, each state equally likely */",
         i1 + f"cell_leakage_power : {_g(cd.cell_leakage_power)};"]
    for ent in cd.leakage_entries:
        L.append(i1 + "leakage_power () {")
        if len(ent.states) > 1:
            L.append(i2 + "/* value: the larger of the measurements below (the output at high impedance, held "
                          "by an ideal source) */")
        for st in ent.states:
            cur = ", ".join(f"{k} {v:.4g} A" for k, v in st.source_currents.items())
            held = "".join(f"{o} held at {h}: " for o, h in st.held.items())
            L.append(i2 + f"/* {held}source sum {st.source_nw:.6g} nW, device sum {st.device_nw:.6g} nW; "
                          f"source currents (into +): {cur} */")
        if len(ent.states) > 1:
            for level in (0, 1):
                x = ent.held_nw(level)
                if x is None:
                    raise CheckError(f"{cd.name}: leakage state {ent.when} has no measurement held at {level}")
                L.append(i2 + f"{LEAK_HELD[level]} : {_g(x)};")
        L += [i2 + f"value : {_g(ent.value_nw)};",
              i2 + f"when : \"{ent.when}\";",
              i1 + "}"]
    L += _pg_pins(corners.SUPPLIES, i1)
    max_tr, max_cap = pin_limits(cd)
    for p in spec.inputs:
        r, f = cd.pin_caps[p]
        L += [i1 + f"pin (\"{p}\") {{",
              i2 + "direction : \"input\";",
              i2 + f"capacitance : {_g((r + f) / 2)};",
              i2 + f"rise_capacitance : {_g(r)};",
              i2 + f"fall_capacitance : {_g(f)};",
              i2 + f"max_transition : {_g(max_tr)};",
              i2 + "related_power_pin : \"VPWR\";",
              i2 + "related_ground_pin : \"VGND\";",
              i1 + "}"]
    for o in spec.outputs:
        L += [i1 + f"pin (\"{o}\") {{",
              i2 + "direction : \"output\";",
              i2 + f"function : \"{spec.function(o)}\";"]
        if spec.three_state(o) is not None:
            L.append(i2 + f"three_state : \"{spec.three_state(o)}\";")
        L += [i2 + f"max_capacitance : {_g(max_cap)};",
              i2 + "power_down_function : \"(!VPWR + VGND)\";",
              i2 + "related_power_pin : \"VPWR\";",
              i2 + "related_ground_pin : \"VGND\";"]
        for ad in cd.arcs:
            if ad.arc.pin != o:
                continue
            L += [i2 + "timing () {",
                  i3 + f"related_pin : \"{ad.arc.related}\";",
                  i3 + f"timing_sense : \"{ad.arc.sense}\";",
                  i3 + f"timing_type : \"{ad.arc.type}\";"]
            if ad.arc.side:
                L.append(i3 + f"/* measured with {', '.join(f'{k}={v}' for k, v in ad.arc.side)} */")
            if ad.arc.type != "combinational":
                L.append(i3 + "/* " + _three_state_note(cd, ad.arc) + " */")
            for t in TIMING_TABLES:
                if t in ad.tables:
                    L += _table(t, DELAY_TEMPLATE, cd, ad.tables[t], _t, i3)
                elif ad.arc.type == "three_state_disable" and t.endswith("_transition"):
                    L += [i3 + f"{t} (\"{SCALAR_TEMPLATE}\") {{", i3 + "  values (\"0\");", i3 + "}"]
                else:
                    raise CheckError(f"{cd.name}: {ad.arc.type} arc {ad.arc.related}->{o} has no {t} table")
            L.append(i2 + "}")
        for ad in cd.arcs:
            if ad.arc.pin != o or ad.arc.type != "combinational":
                continue
            L += [i2 + "internal_power () {",
                  i3 + f"related_pin : \"{ad.arc.related}\";"]
            for t in POWER_TABLES:
                L += _table(t, ENERGY_TEMPLATE, cd, ad.tables[t], _g, i3)
            L.append(i2 + "}")
        for wp in cd.powers:
            if wp.pin != o:
                continue
            L += [i2 + "internal_power () {",
                  i3 + f"related_pin : \"{wp.related}\";",
                  i3 + f"when : \"{wp.when}\";"]
            for t in POWER_TABLES:
                L += _table(t, ENERGY_TEMPLATE, cd, wp.tables[t], _g, i3)
            L.append(i2 + "}")
        L.append(i1 + "}")
    L.append("  }")
    return L


def _three_state_note(cd: CellData, arc) -> str:
    """Which case each table of a three-state arc holds (amstick.characterize.threestate)."""
    from amstick.characterize.spec import three_state_cases
    parts = []
    for c in three_state_cases(cd.spec, arc):
        side = ", ".join(f"{k}={v}" for k, v in c.side)
        if arc.type == "three_state_enable":
            t = "cell_rise, rise_transition: Z->1" if c.out else "cell_fall, fall_transition: Z->0"
        else:
            t = "cell_fall: 1->Z" if c.out else "cell_rise: 0->Z"
        parts.append(f"{t.replace('Z', arc.pin)} with {side}")
    return "; ".join(parts)


def _physical_lines(pc: PhysicalCell) -> list[str]:
    return ([f"  cell (\"{pc.name}\") {{",
             f"    area : {_g(pc.area)};"] + _pg_pins(pc.pg_pins, "    ") + ["  }"])


def liberty_text(library_name: str, corner: Corner, cells: list) -> str:
    data = [c for c in cells if isinstance(c, CellData)]
    for c in cells:
        if not isinstance(c, (CellData, PhysicalCell)):
            raise CheckError(f"write_liberty: not a cell: {c!r}")
    for c in data:
        if c.corner != corner:
            raise CheckError(f"{c.name} was characterized at {c.corner.name}, not {corner.name}")
        if (tuple(c.slews), tuple(c.loads)) != (corners.SLEWS, corners.LOADS):
            raise CheckError(f"{c.name}: table indices differ from the library template")
    names = [c.name for c in cells]
    if len(set(names)) != len(names):
        raise CheckError(f"write_liberty: cell listed twice in {names}")
    v = corner.vdd
    ct = bench.SLEW_HI_PCT - bench.SLEW_LO_PCT
    hdr = [
        "/*",
        f" * {library_name}: Liberty of the amstick cells, written by amstick.formats.liberty from ngspice runs",
        f" * made by amstick.characterize. Models: {kit.MODEL_LIB_TITLE}, section {corner.section},",
        f" * {v:g} V, {corner.temp:g} C. Netlists: "
        + "; ".join(f"{c.name} {_netlist_title(c.netlist)}" for c in data) + ".",
        f" * Delays {bench.DELAY_PCT:g} % input to {bench.DELAY_PCT:g} % output; transitions "
        f"{bench.SLEW_LO_PCT:g}-{bench.SLEW_HI_PCT:g} % of the supply",
        f" * (input ramps applied linearly, 0-100 % time = transition / {ct / 100:g}).",
        " * internal_power: energy drawn from VPWR and VPB during the edge minus 0.5 x C_load x V^2,",
        " * on both output edges. Pin capacitance: delay matching against an ideal capacitor driven",
        f" * through {capacitance.CAP_R / 1e3:g} kohm, output loaded with "
        f"{corners.LOADS[capacitance.CAP_LOAD_INDEX]:g} pF.",
        " * Leakage: DC operating point, sum of V x I over every supply, body and input source.",
    ]
    if any(c.spec.three_states for c in data):
        from amstick.characterize import threestate as ts
        hdr += [
            " * Three-state: enable delay and transition with the output preset to the other rail by an ideal",
            f" * switch that opens {ts.PRESET_GAP:g} ns before the edge, load capacitor only; disable delay from the",
            f" * enable pin's 50 % until the output current falls to {ts.DIS_CURRENT_FRAC * 100:g} % of its value, "
            "the output",
            f" * held {ts.DIS_HOLD_PCT:g} % of the supply from its driven level by an ideal source (no load: repeated",
            " * along index_2). A state with an output at high impedance: output held at 0 and at 1 by an ideal",
            " * source (counted in the sum); value = the larger, both in " + " and ".join(LEAK_HELD.values()) + ".",
        ]
    hdr.append(" */")
    L = hdr + [
        f"library (\"{library_name}\") {{",
        "  technology (\"cmos\");",
        "  delay_model : \"table_lookup\";",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1mA\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  leakage_power_unit : \"1nW\";",
        "  capacitive_load_unit (1, \"pf\");",
        "  nom_process : 1;",
        f"  nom_voltage : {_g(v)};",
        f"  nom_temperature : {_g(corner.temp)};",
        f"  operating_conditions (\"{corner.op_cond_name}\") {{",
        "    process : 1;",
        f"    voltage : {_g(v)};",
        f"    temperature : {_g(corner.temp)};",
        "  }",
        f"  default_operating_conditions : \"{corner.op_cond_name}\";",
    ]
    for edge in ("rise", "fall"):
        L.append(f"  input_threshold_pct_{edge} : {_g(bench.DELAY_PCT)};")
        L.append(f"  output_threshold_pct_{edge} : {_g(bench.DELAY_PCT)};")
        L.append(f"  slew_lower_threshold_pct_{edge} : {_g(bench.SLEW_LO_PCT)};")
        L.append(f"  slew_upper_threshold_pct_{edge} : {_g(bench.SLEW_HI_PCT)};")
    L += [
        "  slew_derate_from_library : 1;",
        f"  default_max_transition : {_g(default_max_transition(data))};",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_leakage_power_density : 0;",
    ]
    for p in ("VPWR", "VGND", "VPB", "VNB"):
        L.append(f"  voltage_map (\"{p}\", {_g(corners.supply_voltage(p, corner))});")
    if any(len(e.states) > 1 for c in data for e in c.leakage_entries):
        for a in LEAK_HELD.values():
            L.append(f"  define (\"{a}\", \"leakage_power\", \"float\");")
    for kind, name in (("lu_table_template", DELAY_TEMPLATE), ("power_lut_template", ENERGY_TEMPLATE)):
        L += [f"  {kind} (\"{name}\") {{",
              "    variable_1 : \"input_net_transition\";" if kind == "lu_table_template"
              else "    variable_1 : \"input_transition_time\";",
              "    variable_2 : \"total_output_net_capacitance\";",
              f"    index_1 ({_index(corners.SLEWS, _g)});",
              f"    index_2 ({_index(corners.LOADS, _g)});",
              "  }"]
    for c in cells:
        L += _cell_lines(c) if isinstance(c, CellData) else _physical_lines(c)
    L.append("}")
    return "\n".join(L) + "\n"


def write_liberty(library_name: str, corner, cells: list, path: Path) -> Path:
    """Write one corner's library. `corner` is an amstick.corners.Corner or its name."""
    if isinstance(corner, str):
        corner = corners.get(corner)
    text = liberty_text(library_name, corner, cells)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    parse_liberty(path)      # what we write must read back
    return path


def build_library(corner: str, out: Path | None = None, netlists: dict | None = None,
                  workdir: Path | None = None) -> Path:
    """Characterize every logic cell (amstick.cells) but the sequential ones at `corner` and write the library
    (default lib/). A sequential cell's Liberty (latch group, latch and three-state arcs, setup and hold) is not
    built yet: the library is written without it, and the main job lists it as a miss (amstick.pipeline.main
    SEQUENTIAL_LISTED)."""
    from amstick import cells as registry
    cor = corners.get(corner)
    if netlists is None:
        raise CheckError("build_library needs the cells' netlists (the C-only extraction of each layout)")
    workdir = Path(workdir or BUILD / "charz" / corner)
    data = []
    for c in registry.logic():
        if c.sequential:
            continue
        if c.name not in netlists:
            raise CheckError(f"no netlist given for {c.name}")
        data.append(charz.characterize(c.name, netlists[c.name], corner, workdir))
    cells = data + charz.physical_cells()
    return write_liberty(cor.library_name, cor, cells, out or lib_path(corner))


def build_all(out_dir: Path | None = None, netlists: dict | None = None) -> list[Path]:
    out = []
    for c in corners.CORNERS:
        dest = (Path(out_dir) / f"{corners.get(c).library_name}.lib") if out_dir else None
        out.append(build_library(c, dest, netlists))
    return out


# ---------------------------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------------------------

@dataclass
class Group:
    type: str
    args: list[str]
    line: int
    attrs: dict[str, str] = field(default_factory=dict)
    complex: list[tuple[str, list[str]]] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def sub(self, type_: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.type == type_ and (name is None or g.name == name)]

    def one(self, type_: str, name: str | None = None) -> "Group":
        gs = self.sub(type_, name)
        if len(gs) != 1:
            raise CheckError(f"{self.type}({self.name}): expected one {type_}"
                             f"{'(' + name + ')' if name else ''}, found {len(gs)}")
        return gs[0]

    def attr(self, name: str) -> str:
        if name not in self.attrs:
            raise CheckError(f"{self.type}({self.name}) line {self.line}: no attribute {name}")
        return self.attrs[name]

    def cplx(self, name: str) -> list[str]:
        hits = [a for n, a in self.complex if n == name]
        if len(hits) != 1:
            raise CheckError(f"{self.type}({self.name}) line {self.line}: expected one {name}, "
                             f"found {len(hits)}")
        return hits[0]


_TOKEN = re.compile(r"""
    (?P<comment>/\*.*?\*/)
  | (?P<cont>\\[ \t]*\r?\n)
  | (?P<ws>\s+)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<punct>[{}():;,])
  | (?P<word>[A-Za-z0-9_.+\-!]+)
""", re.S | re.X)


def _tokenize(text: str, src: str):
    toks = []
    pos, line = 0, 1
    n = len(text)
    while pos < n:
        m = _TOKEN.match(text, pos)
        if not m:
            snippet = text[pos:pos + 30].split("\n")[0]
            raise CheckError(f"{src}:{line}: cannot read Liberty text at {snippet!r}")
        kind = m.lastgroup
        val = m.group(kind)
        if kind == "string":
            toks.append(("str", val[1:-1], line))
        elif kind in ("punct", "word"):
            toks.append((kind, val, line))
        line += val.count("\n")
        pos = m.end()
    return toks


def parse_liberty_text(text: str, src: str = "<text>") -> Group:
    toks = _tokenize(text, src)
    i = 0

    def err(msg, k=None):
        k = i if k is None else k
        ln = toks[k][2] if k < len(toks) else (toks[-1][2] if toks else 0)
        return CheckError(f"{src}:{ln}: {msg}")

    def peek(k=0):
        return toks[i + k] if i + k < len(toks) else (None, None, None)

    def expect(val):
        nonlocal i
        t = peek()
        if t[1] != val or t[0] != "punct":
            raise err(f"expected {val!r}, found {t[1]!r}")
        i += 1

    def value():
        nonlocal i
        t = peek()
        if t[0] not in ("word", "str"):
            raise err(f"expected a value, found {t[1]!r}")
        i += 1
        return t[1]

    def statements(group: Group):
        nonlocal i
        while True:
            t = peek()
            if t[0] is None:
                raise err(f"end of file inside {group.type}({group.name}) opened at line {group.line}")
            if t == ("punct", "}", t[2]):
                i += 1
                return
            if t[0] != "word":
                raise err(f"expected an attribute or group name, found {t[1]!r}")
            name, line = t[1], t[2]
            i += 1
            nt = peek()
            if nt[1] == ":" and nt[0] == "punct":
                i += 1
                val = value()
                expect(";")
                if name in group.attrs:
                    raise err(f"attribute {name} given twice in {group.type}({group.name})", i - 1)
                group.attrs[name] = val
            elif nt[1] == "(" and nt[0] == "punct":
                i += 1
                args = []
                if peek()[1] != ")":
                    args.append(value())
                    while peek()[1] == ",":
                        i += 1
                        args.append(value())
                expect(")")
                nt = peek()
                if nt[1] == "{" and nt[0] == "punct":
                    i += 1
                    g = Group(name, args, line)
                    statements(g)
                    group.groups.append(g)
                elif nt[1] == ";" and nt[0] == "punct":
                    i += 1
                    group.complex.append((name, args))
                else:
                    raise err(f"expected ';' or '{{' after {name}(...), found {nt[1]!r}")
            else:
                raise err(f"expected ':' or '(' after {name!r}, found {nt[1]!r}")

    if not toks:
        raise CheckError(f"{src}:1: no Liberty text")
    if toks[0][1] != "library":
        raise CheckError(f"{src}:{toks[0][2]}: expected the library group, found {toks[0][1]!r}")
    root = Group("<file>", [], 0)
    i = 0
    # the file holds exactly one library group
    t = peek()
    name = t[1]
    i += 1
    expect("(")
    args = [value()]
    expect(")")
    expect("{")
    lib = Group(name, args, t[2])
    statements(lib)
    root.groups.append(lib)
    if i != len(toks):
        raise err("text after the end of the library group")
    return lib


def parse_liberty(path: Path) -> Group:
    """Read a Liberty file; raises CheckError on any text it does not understand."""
    path = require_file(Path(path), "Liberty file")
    return parse_liberty_text(path.read_text(), str(path))


def floats(s: str, what: str = "number list") -> list[float]:
    try:
        return [float(x) for x in s.replace("\\", " ").split(",") if x.strip()]
    except ValueError:
        raise CheckError(f"not a {what}: {s!r}")


def table_values(g: Group) -> tuple[list[float], list[float], list[list[float]]]:
    """index_1, index_2 and the value rows of a table group (rise_power, cell_rise, ...); a table on the
    built-in "scalar" template has no indices and one value: ([], [], [[v]])."""
    if g.args == [SCALAR_TEMPLATE]:
        rows = [floats(r) for r in g.cplx("values")]
        if any(n for n, _ in g.complex if n != "values") or len(rows) != 1 or len(rows[0]) != 1:
            raise CheckError(f"{g.type} line {g.line}: a scalar table holds one value and nothing else")
        return [], [], rows
    i1 = floats(g.cplx("index_1")[0])
    i2 = floats(g.cplx("index_2")[0])
    rows = [floats(r) for r in g.cplx("values")]
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise CheckError(f"{g.type} line {g.line}: table is not {len(i1)} x {len(i2)}")
    return i1, i2, rows


def find_cell(lib: Group, cell: str) -> Group:
    return lib.one("cell", cell)


def timing_group(cell: Group, pin: str, related: str) -> Group:
    hits = [t for t in cell.one("pin", pin).sub("timing") if t.attrs.get("related_pin") == related]
    if len(hits) != 1:
        raise CheckError(f"cell {cell.name} pin {pin}: expected one timing group related to {related}, "
                         f"found {len(hits)}")
    return hits[0]


# ---------------------------------------------------------------------------------------------
# Comparing
# ---------------------------------------------------------------------------------------------

def _num(s: str):
    try:
        return float(s)
    except ValueError:
        return None


def _close(a: float, b: float, rel: float, abs_tol: float) -> bool:
    d = abs(a - b)
    return d <= abs_tol or d <= rel * max(abs(a), abs(b))


def _group_key(g: Group) -> tuple:
    disc = tuple(g.attrs.get(k, "") for k in ("related_pin", "when", "related_pg_pin"))
    return (g.type, tuple(g.args), disc)


def _cmp_args(path, xa, xb, rel, abs_tol, out):
    if len(xa) != len(xb):
        out.append(f"{path}: {len(xa)} vs {len(xb)} arguments")
        return
    for k, (u, w) in enumerate(zip(xa, xb)):
        if "," in u or "," in w:
            fu, fw = floats(u), floats(w)
            if len(fu) != len(fw):
                out.append(f"{path}[{k}]: {len(fu)} vs {len(fw)} numbers")
                continue
            for j, (p, q) in enumerate(zip(fu, fw)):
                if not _close(p, q, rel, abs_tol):
                    out.append(f"{path}[{k}][{j}]: {p:g} vs {q:g}")
        else:
            nu, nw = _num(u), _num(w)
            if nu is not None and nw is not None:
                if not _close(nu, nw, rel, abs_tol):
                    out.append(f"{path}[{k}]: {u} vs {w}")
            elif u != w:
                out.append(f"{path}[{k}]: {u!r} vs {w!r}")


def _cmp_group(ga: Group, gb: Group, path: str, rel: float, abs_ns: float, out: list[str]):
    abs_tol = abs_ns if ga.type in TIME_TABLES else 0.0
    for k in sorted(set(ga.attrs) | set(gb.attrs)):
        if k not in ga.attrs or k not in gb.attrs:
            out.append(f"{path}/{k}: only in {'first' if k in ga.attrs else 'second'}")
            continue
        a, b = ga.attrs[k], gb.attrs[k]
        na, nb = _num(a), _num(b)
        if na is not None and nb is not None:
            if not _close(na, nb, rel, 0.0):
                out.append(f"{path}/{k}: {a} vs {b}")
        elif a != b:
            out.append(f"{path}/{k}: {a!r} vs {b!r}")

    def ckeys(g):
        seen, keyed = {}, {}
        for n, args in g.complex:
            if n in ("voltage_map", "define"):
                key = (n, args[0] if args else "")
            else:
                seen[n] = seen.get(n, -1) + 1
                key = (n, seen[n])
            keyed[key] = args
        return keyed
    ca, cb = ckeys(ga), ckeys(gb)
    for key in sorted(set(ca) | set(cb), key=str):
        p = f"{path}/{key[0]}({key[1]})"
        if key not in ca or key not in cb:
            out.append(f"{p}: only in {'first' if key in ca else 'second'}")
            continue
        _cmp_args(p, ca[key], cb[key], rel, abs_tol if key[0] == "values" else 0.0, out)

    def gkeys(g):
        seen, keyed = {}, {}
        for s in g.groups:
            base = _group_key(s)
            seen[base] = seen.get(base, -1) + 1
            keyed[base + (seen[base],)] = s
        return keyed
    sa, sb = gkeys(ga), gkeys(gb)
    for key in sorted(set(sa) | set(sb), key=str):
        disc = ",".join(x for x in key[2] if x)
        p = f"{path}/{key[0]}({','.join(key[1])}){'[' + disc + ']' if disc else ''}"
        if key not in sa or key not in sb:
            out.append(f"{p}: only in {'first' if key in sa else 'second'}")
            continue
        _cmp_group(sa[key], sb[key], p, rel, abs_ns, out)


def compare_liberty(a, b, rel: float = 0.01, abs_ns: float = 0.5e-3) -> list[str]:
    """Every figure of `a` against `b`: numbers equal within `rel` (relative); the values of timing
    tables (ns) also pass within `abs_ns` (0.5e-3 ns = 0.5 ps). Structure and strings must match.
    `a`, `b`: paths or parsed Groups. Returns the mismatches (empty when they agree)."""
    ga = a if isinstance(a, Group) else parse_liberty(a)
    gb = b if isinstance(b, Group) else parse_liberty(b)
    out: list[str] = []
    if (ga.type, ga.args) != (gb.type, gb.args):
        out.append(f"library names differ: {ga.args} vs {gb.args}")
    _cmp_group(ga, gb, f"library({ga.name})", rel, abs_ns, out)
    return out


# ---------------------------------------------------------------------------------------------
# Lint: values OpenSTA accepts without a word (a number that is not a number, an unknown keyword)
# ---------------------------------------------------------------------------------------------

NUMERIC_ATTRS = {
    "area", "capacitance", "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance",
    "cell_leakage_power", "value", "nom_process", "nom_voltage", "nom_temperature", "process",
    "voltage", "temperature", "slew_derate_from_library", "default_max_transition",
    "default_cell_leakage_power", "default_fanout_load", "default_inout_pin_cap",
    "default_input_pin_cap", "default_output_pin_cap", "default_leakage_power_density",
    "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
    "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
} | set(LEAK_HELD.values())
ENUM_ATTRS = {
    "direction": {"input", "output", "inout", "internal"},
    "timing_sense": {"positive_unate", "negative_unate", "non_unate"},
    "timing_type": {"combinational", "combinational_rise", "combinational_fall", "three_state_enable",
                    "three_state_disable", "rising_edge", "falling_edge", "setup_rising",
                    "setup_falling", "hold_rising", "hold_falling"},
    "pg_type": {"primary_power", "primary_ground", "backup_power", "backup_ground", "internal_power",
                "internal_ground", "pwell", "nwell", "deepnwell", "deeppwell"},
    "delay_model": {"table_lookup"},
}
TABLE_GROUPS = set(TIMING_TABLES) | set(POWER_TABLES)


def lint_liberty(lib: Group) -> list[str]:
    """Problems in values: numeric attributes that are not numbers, unknown keywords, tables whose
    shape differs from their indices, timing/power groups whose related_pin or function names a pin
    the cell does not have."""
    probs = []

    def walk(g: Group, path: str, cell: Group | None):
        if g.type == "cell":
            cell = g
        for k, v in g.attrs.items():
            if k in NUMERIC_ATTRS and _num(v) is None:
                probs.append(f"{path}/{k}: not a number: {v!r}")
            if k in ENUM_ATTRS and v not in ENUM_ATTRS[k]:
                probs.append(f"{path}/{k}: unknown value {v!r}")
            if k == "related_pin" and cell is not None:
                pins = {p.name for p in cell.sub("pin")}
                if v not in pins:
                    probs.append(f"{path}/related_pin: no pin {v!r} in cell {cell.name}")
            if k in ("function", "three_state") and cell is not None:
                pins = {p.name for p in cell.sub("pin")}
                try:
                    tree_pins = _function_pins(v)
                except CheckError as e:
                    probs.append(f"{path}/{k}: {e}")
                    tree_pins = set()
                for p in sorted(tree_pins - pins):
                    probs.append(f"{path}/{k}: no pin {p!r} in cell {cell.name}")
        if g.type in TABLE_GROUPS:
            try:
                table_values(g)
            except CheckError as e:
                probs.append(f"{path}: {e}")
        for s in g.groups:
            walk(s, f"{path}/{s.type}({','.join(s.args)})", cell)

    walk(lib, f"library({lib.name})", None)
    return probs


def _function_pins(expr: str) -> set[str]:
    out = set()

    def w(n):
        if n[0] == "var":
            out.add(n[1])
        else:
            for c in n[1:]:
                w(c)
    w(parse_function(expr))
    return out
