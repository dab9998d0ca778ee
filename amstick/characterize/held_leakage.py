"""Leakage of a latch in each held state: one latch a deck, a write transient, then an operating point.

Reads a SPICE netlist holding one `.subckt` of a latch (any devices the model library knows: a lab's CDL, the
kit's SPICE netlist, Magic's extraction) and the latch's ports (`LatchPorts`: data, enable, output, read enable,
the net that holds the stored value); writes into a work folder, per held state and corner, a write deck and an
operating-point deck with their logs, and returns the figures (`HeldFigure`); `table_md` renders them.
docs/latch-design.md describes the bench and the study it serves (`python -m amstick.characterize.held_leakage
study`, below).

A held state is: the stored value x D x, for a cell with a tri-state output, {RE = 1; RE = 0 with the output's
net (the bitline) held at 0 by an ideal source; RE = 0 with it held at the supply}; GATE = 0. Each state is
measured in two ngspice runs, following the measurement traps of the latch leakage study (docs/latch-design.md,
"Bench"):

1. the write: a transient from the operating point with GATE = 1 and D = the stored value, GATE falling at
   WRITE_GATE_FALL, D taking its held value at WRITE_D_CHANGE, the read enable and the bitline at their held
   levels throughout; it prints the level of every net of the latch at WRITE_STOP;
2. the operating point: every source at its held level, gmin GMIN and abstol ABSTOL, a `.nodeset` on every
   net of the latch (and every probe node) at the level the write left. Every device terminal has a 0 V probe
   source, so two sums are read: the source sum -V x I over every supply, body, input and bitline source and
   the device sum V x I over every device terminal; they must agree within AGREE_REL (both positive).

The figure is the sum of |V x I| over every supply, body, input and bitline source, in pW. The stored value is
checked at the end of the write and at the operating point (the stored net, and the output when it drives,
within SETTLE_TOL of its rail); a value lost, a run that fails (amstick.tools.runner's rule), a missing or
unreadable value, or sums that disagree is a CheckError, never a figure. `settle_check` compares one state's
operating point with a long transient (LONG_HOLD seconds of hold) once.

One process per deck, num_threads=1 (amstick.tools.ngspice), at most `jobs` at once; the model library is the
one amstick.kit names (amstick.characterize.bench's frame, corners from amstick.corners).
"""
from __future__ import annotations

import json
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from amstick import corners, kit
from amstick.characterize import bench
from amstick.corners import Corner
from amstick.formats import netlist as spice
from amstick.tools import ngspice
from amstick.util import BUILD, LABS, ROOT, CheckError, require_file, require_tool

GMIN = 1e-18                 # S: ngspice's default gmin shows ~1.8 pA of fake junction current
ABSTOL = 1e-15               # A
AGREE_REL = 0.01             # source sum and device sum within 1 % of the larger
SETTLE_TOL = 0.01            # a net within 1 % of the supply counts as at its rail
LONG_AGREE_REL = 0.02        # operating point against the long transient, once per cell
WRITE_GATE_FALL = 10e-9      # s
WRITE_D_CHANGE = 15e-9       # s
WRITE_STOP = 25e-9           # s
EDGE = 100e-12               # s
LONG_HOLD = 100.0            # s of hold in the long transient of settle_check
READS_TRISTATE = ("re1", "re0_z0", "re0_z1")
READ_TEXT = {"re1": "RE = 1", "re0_z0": "RE = 0, Z held at 0", "re0_z1": "RE = 0, Z held at 1",
             "out": "output driven"}


@dataclass(frozen=True)
class LatchPorts:
    """A latch as the bench sees it. `ports` in the subcircuit's order; the supplies are amstick.corners'
    (VGND, VNB, VPB, VPWR, by name). `stored` is a net of the subcircuit (or a port) at the stored value's level,
    `inverted` when the output is the stored value's complement. `read_enable`: the pin whose 1 makes a
    tri-state output drive (None: the output always drives)."""
    cell: str
    ports: tuple[str, ...]
    data: str
    enable: str
    output: str
    stored: str
    read_enable: str | None = None
    inverted: bool = False

    def check(self):
        need = [self.data, self.enable, self.output] + ([self.read_enable] if self.read_enable else [])
        missing = [p for p in need + list(corners.SUPPLIES) if p not in self.ports]
        if missing:
            raise CheckError(f"{self.cell}: ports {missing} not in the subcircuit's ports {list(self.ports)}")
        extra = [p for p in self.ports if p not in need and p not in corners.SUPPLIES]
        if extra:
            raise CheckError(f"{self.cell}: ports {extra} have no level in the held-state bench")


@dataclass(frozen=True)
class HeldState:
    stored: int
    d: int
    read: str                  # re1, re0_z0, re0_z1 (tri-state output) or out

    @property
    def tag(self) -> str:
        return f"q{self.stored}_d{self.d}_{self.read}"

    @property
    def text(self) -> str:
        return f"stored {self.stored}, D = {self.d}, {READ_TEXT[self.read]}"


@dataclass
class HeldFigure:
    cell: str
    corner: str
    state: str                 # HeldState.tag
    stored: int
    d: int
    read: str
    pw: float                  # sum of |V x I| over the sources, pW
    source_pw: float           # -V x I over the sources (signed), pW
    device_pw: float           # V x I over every device terminal, pW
    per_source_pw: dict = field(default_factory=dict)
    deck: str = ""


def states(lp: LatchPorts) -> list[HeldState]:
    reads = READS_TRISTATE if lp.read_enable else ("out",)
    return [HeldState(q, d, r) for q in (0, 1) for d in (0, 1) for r in reads]


def state_from_tag(tag: str) -> HeldState:
    m = re.fullmatch(r"q([01])_d([01])_(re1|re0_z0|re0_z1|out)", tag)
    if not m:
        raise CheckError(f"not a held state: {tag!r}")
    return HeldState(int(m.group(1)), int(m.group(2)), m.group(3))


# ------------------------------------------------------------------------------------------------ the subcircuit

def _safe(name: str) -> str:
    return re.sub(r"[^a-z0-9_]", "_", name.lower())


@dataclass
class Circuit:
    """The latch's subcircuit as the bench writes it: nets renamed to n<k> (node names ngspice's expressions
    read), a 0 V probe source on every device terminal. `nets`: original name -> bench name (internal nets and
    ports); `probes`: (device, terminal, probe node, probe source) in the devices' order."""
    lp: LatchPorts
    text: str
    nets: dict[str, str]
    probes: list[tuple[str, str, str, str]]
    source: Path


def read_circuit(netlist: Path, lp: LatchPorts) -> Circuit:
    """The latch's subcircuit from `netlist` (amstick.formats.netlist's reader: any card it can't place
    raises), checked against `lp`, written with probes."""
    netlist = require_file(Path(netlist), "latch netlist")
    subs = spice.parse_spice(netlist)
    if lp.cell not in subs:
        raise CheckError(f"{netlist}: no .subckt {lp.cell}")
    sub = subs[lp.cell]
    if tuple(sub.ports) != tuple(lp.ports):
        raise CheckError(f"{netlist}: .subckt {lp.cell} ports {sub.ports} differ from {list(lp.ports)}")
    lp.check()
    if not sub.devices:
        raise CheckError(f"{netlist}: .subckt {lp.cell} has no devices")
    nets: dict[str, str] = {}
    for p in sub.ports:
        nets.setdefault(p, f"n{len(nets)}")
    for d in sub.devices:
        if len(d.nets) != 4:
            raise CheckError(f"{netlist}:{d.line}: {d.name} is not a transistor (d g s b)")
        for n in d.nets:
            nets.setdefault(n, f"n{len(nets)}")
    if lp.stored not in nets:
        raise CheckError(f"{netlist}: the stored net {lp.stored} is not a net of {lp.cell}")
    lines = [f".subckt {lp.cell}_held {' '.join(nets[p] for p in sub.ports)}"]
    probes = []
    used = set()
    for d in sub.devices:
        base = _safe(d.name)
        if base in used:
            raise CheckError(f"{netlist}:{d.line}: device name {d.name} twice (case-insensitive)")
        used.add(base)
        terms = []
        for term, n in zip("dgsb", d.nets):
            pn, ps = f"p_{base}_{term}", f"vp_{base}_{term}"
            lines.append(f"{ps} {nets[n]} {pn} 0")
            probes.append((d.name, term, pn, ps))
            terms.append(pn)
        params = " ".join(f"{k}={v}" for k, v in d.params.items())
        name = d.name if d.name[0].lower() == "x" else "x" + d.name
        lines.append(f"{name} {' '.join(terms)} {d.model} {params}".rstrip())
    lines.append(".ends")
    text = f"* {lp.cell} read from {netlist}; nets renamed: " + ", ".join(
        f"{k}={v}" for k, v in nets.items()) + "\n" + "\n".join(lines) + "\n"
    return Circuit(lp, text, nets, probes, netlist)


# ------------------------------------------------------------------------------------------------ the decks

def _levels(lp: LatchPorts, st: HeldState, v: float) -> dict[str, float]:
    """The held level of every driven pin (supplies, inputs, a held bitline)."""
    lv = {p: corners.supply_voltage(p, corners.Corner("x", "x", v, 25.0)) for p in corners.SUPPLIES}
    lv[lp.enable] = 0.0
    lv[lp.data] = v * st.d
    if lp.read_enable:
        lv[lp.read_enable] = v if st.read == "re1" else 0.0
        if st.read in ("re0_z0", "re0_z1"):
            lv[lp.output] = v if st.read == "re0_z1" else 0.0
    return lv


def _src(pin: str) -> str:
    return f"v{_safe(pin)}"


def _top(pin: str) -> str:
    return f"t_{_safe(pin)}"


def write_deck(c: Circuit, st: HeldState, corner: Corner, subckt_file: Path) -> tuple[str, list[str]]:
    """The write transient of one state and the names of the values it prints (the last level of every net)."""
    lp, v = c.lp, corner.vdd
    held = _levels(lp, st, v)
    circuit = []
    for p, lvl in held.items():
        if p == lp.enable:
            circuit.append(f"{_src(p)} {_top(p)} 0 PWL(0 {v:g} {WRITE_GATE_FALL:g} {v:g} "
                           f"{WRITE_GATE_FALL + EDGE:g} 0)")
        elif p == lp.data:
            circuit.append(f"{_src(p)} {_top(p)} 0 PWL(0 {v * st.stored:g} {WRITE_D_CHANGE:g} {v * st.stored:g} "
                           f"{WRITE_D_CHANGE + EDGE:g} {lvl:g})")
        else:
            circuit.append(f"{_src(p)} {_top(p)} 0 DC {lvl:g}")
    circuit.append(f"x1 {' '.join(_top(p) for p in lp.ports)} {lp.cell}_held")
    lines = [f"tran {EDGE / 10:g} {WRITE_STOP:g}", "let last = length(time) - 1"]
    names = []
    for orig, n in c.nets.items():
        if orig in lp.ports:
            lines.append(f"let w_{n} = v({_top(orig)})[last]")
        else:
            lines.append(f"let w_{n} = v(x1.{n})[last]")
        names.append(f"w_{n}")
    lines += [f"print {n}" for n in names]
    title = (f"{lp.cell} held-state write, {st.text}, corner {corner.name}, written by "
             f"amstick.characterize.held_leakage")
    return bench.deck_text(title, corner, subckt_file, circuit, lines), names


def op_deck(c: Circuit, st: HeldState, corner: Corner, subckt_file: Path,
            nodeset: dict[str, float]) -> tuple[str, list[str]]:
    """The operating point of one state with a .nodeset on every net (and probe node) at `nodeset`'s levels
    (bench net name -> V), and the names of the values it prints."""
    lp, v = c.lp, corner.vdd
    held = _levels(lp, st, v)
    circuit = [f".option gmin={GMIN:g} abstol={ABSTOL:g}"]
    circuit += [f"{_src(p)} {_top(p)} 0 DC {lvl:g}" for p, lvl in held.items()]
    circuit.append(f"x1 {' '.join(_top(p) for p in lp.ports)} {lp.cell}_held")
    inv = {n: orig for orig, n in c.nets.items()}
    sets = []
    for n, lvl in nodeset.items():
        orig = inv[n]
        if orig in lp.ports:
            if orig not in held:
                sets.append(f"v({_top(orig)})={lvl:.6g}")
        else:
            sets.append(f"v(x1.{n})={lvl:.6g}")
    by_dev_term = {(d, t): pn for d, t, pn, _ in c.probes}
    dev_nets = _device_nets(c)
    for (d, t), pn in by_dev_term.items():
        sets.append(f"v(x1.{pn})={nodeset[dev_nets[(d, t)]]:.6g}")
    for k in range(0, len(sets), 6):
        circuit.append(".nodeset " + " ".join(sets[k:k + 6]))
    lines = ["op"]
    names = []
    for p in held:
        lines += [f"let s_{_safe(p)}_v = v({_top(p)})", f"let s_{_safe(p)}_i = i({_src(p)})"]
        names += [f"s_{_safe(p)}_v", f"s_{_safe(p)}_i"]
    for d, t, pn, ps in c.probes:
        k = f"{_safe(d)}_{t}"
        lines += [f"let d_{k}_v = v(x1.{pn})", f"let d_{k}_i = i(v.x1.{ps})"]
        names += [f"d_{k}_v", f"d_{k}_i"]
    lines += [f"let o_stored = v({_top(lp.stored)})" if lp.stored in lp.ports else
              f"let o_stored = v(x1.{c.nets[lp.stored]})", f"let o_out = v({_top(lp.output)})"]
    names += ["o_stored", "o_out"]
    lines += [f"print {n}" for n in names]
    title = (f"{lp.cell} held-state leakage, {st.text}, corner {corner.name}, written by "
             f"amstick.characterize.held_leakage")
    return bench.deck_text(title, corner, subckt_file, circuit, lines), names


def _device_nets(c: Circuit) -> dict[tuple[str, str], str]:
    """(device, terminal) -> bench net name."""
    sub = spice.parse_spice(c.source)[c.lp.cell]
    return {(d.name, t): c.nets[n] for d in sub.devices for t, n in zip("dgsb", d.nets)}


def value(vals: dict[str, float], name: str, deck: Path) -> float:
    """A printed value, or CheckError (missing, not a number, not finite), in the words of the shared garbling
    table (tests/charz_garble.py: "no value for NAME")."""
    if name not in vals:
        raise CheckError(f"{deck}: no value for {name} in the ngspice output")
    x = vals[name]
    if not math.isfinite(x):
        raise CheckError(f"{deck}: value {name} = {x} is not finite")
    return x


def _values(text: str, names: list[str], deck: Path) -> dict[str, float]:
    """The values `names` as printed (`name = number`); a line naming one with anything else after `=` is a
    CheckError (ngspice.printed_values skips such a line)."""
    vals = ngspice.printed_values(text)
    for ln in text.splitlines():
        m = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*)$", ln)
        if m and m.group(1).lower() in names and m.group(1).lower() not in vals:
            raise CheckError(f"{deck}: value {m.group(1)} not a number: {m.group(2)!r}")
    return {n: value(vals, n, deck) for n in names}


def _check_level(what: str, got: float, want: float, v: float, deck: Path):
    if abs(got - want) > SETTLE_TOL * v:
        raise CheckError(f"{deck}: {what} at {got:.4g} V, expected {want:g} V (the latch lost its stored value "
                         f"or the output is off its level)")


def _run(deck: Path, text: str, wd: Path, reuse: bool):
    """Write `text` to `deck` and run it; with `reuse`, a deck already there with the same text and its log are
    taken instead of a new run, and the log is judged by the same rule (amstick.tools.runner.verdict)."""
    log = deck.with_suffix(".log")
    if reuse and deck.is_file() and deck.read_text() == text and log.is_file():
        from amstick.tools import runner
        r = runner.ToolRun("ngspice", ["ngspice", "-b", str(deck)], wd, log, 0, log.read_text())
        runner.verdict(r, errors=bench.ERRORS, what=f"ngspice {deck.name} (log of an earlier run)")
        return r
    deck.write_text(text)
    return ngspice.run(deck, wd, spiceinit=bench.SPICEINIT, errors=bench.ERRORS)


def measure_state(c: Circuit, st: HeldState, corner: Corner, workdir: Path, reuse: bool = False) -> HeldFigure:
    """One held state at one corner: the write, then the operating point. CheckError on any failure. With
    `reuse`, decks whose text is unchanged are not run again (their logs are judged again)."""
    lp, v = c.lp, corner.vdd
    wd = Path(workdir) / corner.name / st.tag
    wd.mkdir(parents=True, exist_ok=True)
    sub_file = wd / f"{lp.cell}_held.spice"
    reuse = reuse and sub_file.is_file() and sub_file.read_text() == c.text
    sub_file.write_text(c.text)
    text, names = write_deck(c, st, corner, sub_file)
    wdeck = wd / "write.sp"
    r = _run(wdeck, text, wd, reuse)
    wv = _values(r.output, names, wdeck)
    written = {k[2:]: x for k, x in wv.items()}
    stored_net = c.nets[lp.stored]
    _check_level(f"after the write, {lp.stored}", written[stored_net], v * st.stored, v, wdeck)
    text, names = op_deck(c, st, corner, sub_file, written)
    odeck = wd / "op.sp"
    r = _run(odeck, text, wd, reuse)
    ov = _values(r.output, names, odeck)
    _check_level(f"stored net {lp.stored}", ov["o_stored"], v * st.stored, v, odeck)
    if st.read in ("re1", "out"):
        _check_level(f"output {lp.output}", ov["o_out"], v * (st.stored ^ int(lp.inverted)), v, odeck)
    held = _levels(lp, st, v)
    per, p_abs, p_src = {}, 0.0, 0.0
    for p in held:
        vv, ii = ov[f"s_{_safe(p)}_v"], ov[f"s_{_safe(p)}_i"]
        per[p] = abs(vv * ii) * 1e12
        p_abs += abs(vv * ii)
        p_src += -vv * ii
    p_dev = sum(ov[f"d_{_safe(d)}_{t}_v"] * ov[f"d_{_safe(d)}_{t}_i"] for d, t, _pn, _ps in c.probes)
    fig = HeldFigure(lp.cell, corner.name, st.tag, st.stored, st.d, st.read, p_abs * 1e12, p_src * 1e12,
                     p_dev * 1e12, per, str(odeck))
    if not (fig.source_pw > 0 and fig.device_pw > 0 and fig.pw > 0) or \
            abs(fig.source_pw - fig.device_pw) > AGREE_REL * max(fig.source_pw, fig.device_pw):
        raise CheckError(f"{odeck}: {st.text}: source sum {fig.source_pw:.6g} pW and device sum "
                         f"{fig.device_pw:.6g} pW disagree by more than {AGREE_REL:.0%} (or one is not positive)")
    return fig


def measure(netlist: Path, lp: LatchPorts, corner_names, workdir: Path, only: list[str] | None = None,
            jobs: int = 3) -> list[HeldFigure]:
    """Every held state (or the tags in `only`) at each corner, at most `jobs` ngspice processes at once."""
    require_tool("ngspice")
    require_file(kit.MODEL_LIB, "ngspice model library")
    c = read_circuit(netlist, lp)
    sts = states(lp) if only is None else [state_from_tag(t) for t in only]
    bad = [s.tag for s in sts if s not in states(lp)]
    if bad:
        raise CheckError(f"{lp.cell}: states {bad} are not held states of this latch")
    work = [(st, corners.get(cn)) for cn in corner_names for st in sts]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = [ex.submit(measure_state, c, st, cor, workdir) for st, cor in work]
        return [f.result() for f in futs]


def settle_check(netlist: Path, lp: LatchPorts, corner_name: str, tag: str, workdir: Path,
                 hold: float = LONG_HOLD) -> dict:
    """One state's operating point against a transient that holds it `hold` seconds after the write (gmin and
    abstol as the operating point's): the |V x I| sums at the transient's end and at the operating point must
    agree within LONG_AGREE_REL. Returns both figures; CheckError when they do not agree."""
    c = read_circuit(netlist, lp)
    st, cor = state_from_tag(tag), corners.get(corner_name)
    fig = measure_state(c, st, cor, Path(workdir) / "op")
    wd = Path(workdir) / "long" / corner_name / tag
    wd.mkdir(parents=True, exist_ok=True)
    sub_file = wd / f"{lp.cell}_held.spice"
    sub_file.write_text(c.text)
    text, _names = write_deck(c, st, cor, sub_file)
    held = _levels(lp, st, cor.vdd)
    # ngspice's largest step is the print step unless told: a step of hold/1000, at most hold/100 (the PWL
    # edges of the write are breakpoints, stepped through finely)
    text = text.replace(f"tran {EDGE / 10:g} {WRITE_STOP:g}", f"tran {hold / 1000:g} {hold:g} 0 {hold / 100:g}")
    # gear: the trapezoidal rule rings at steps of a second (+-4.6 uA on the kit latch's VPB, measured)
    text = text.replace(".control", f".option gmin={GMIN:g} abstol={ABSTOL:g} method=gear\n.control", 1)
    extra = [f"let l_{_safe(p)} = abs(v({_top(p)})[last] * i({_src(p)})[last])" for p in held]
    extra += [f"print l_{_safe(p)}" for p in held]
    text = text.replace("echo AMSTICK_DONE", "\n".join(extra) + "\necho AMSTICK_DONE")
    deck = wd / "long.sp"
    deck.write_text(text)
    r = ngspice.run(deck, wd, spiceinit=bench.SPICEINIT, errors=bench.ERRORS)
    vals = _values(r.output, [f"l_{_safe(p)}" for p in held], deck)
    long_pw = sum(vals.values()) * 1e12
    out = {"state": tag, "corner": corner_name, "op_pw": fig.pw, "long_pw": long_pw, "hold_s": hold,
           "deck": str(deck)}
    if abs(long_pw - fig.pw) > LONG_AGREE_REL * max(long_pw, fig.pw):
        raise CheckError(f"{deck}: {lp.cell} {tag}: {hold:g} s transient {long_pw:.4g} pW against the operating "
                         f"point {fig.pw:.4g} pW: more than {LONG_AGREE_REL:.0%} apart")
    return out


def table_md(figs: list[HeldFigure], ref: dict[tuple[str, int, int], float] | None = None) -> str:
    """A Markdown table: one row a state, one column a corner (pW, and the ratio to `ref`, keyed (corner,
    stored, d), when given)."""
    cns = sorted({f.corner for f in figs}, key=lambda c: list(corners.CORNERS).index(c))
    head = "| state | " + " | ".join(f"{c} pW" + (f" | {c} ratio" if ref else "") for c in cns) + " |"
    rows = [head, "|" + "---|" * (1 + len(cns) * (2 if ref else 1))]
    by = {(f.corner, f.state): f for f in figs}
    for tag in sorted({f.state for f in figs}, key=lambda t: [s.tag for s in
                                                                 states_all()].index(t)):
        st = state_from_tag(tag)
        cells_ = []
        for c in cns:
            f = by.get((c, tag))
            cells_.append("-" if f is None else f"{f.pw:.3f}")
            if ref:
                k = (c, st.stored, st.d)
                cells_.append("-" if f is None or k not in ref else f"{f.pw / ref[k]:.3f}")
        rows.append(f"| {st.text} | " + " | ".join(cells_) + " |")
    return "\n".join(rows) + "\n"


def states_all() -> list[HeldState]:
    return [HeldState(q, d, r) for q in (0, 1) for d in (0, 1) for r in READS_TRISTATE + ("out",)]


# ------------------------------------------------------------------------------------------------ the cells

KIT_LATCH = "sky130_fd_sc_hd__dlxtp_1"
KIT_PORTS = LatchPorts(KIT_LATCH, ("D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"), data="D", enable="GATE",
                       output="Q", stored="Q")
LATZ_PORTS = ("D", "GATE", "RE", "VGND", "VNB", "VPB", "VPWR", "Z")


def latch_ports(cell: str, stored: str = "Q", ports: tuple[str, ...] = LATZ_PORTS) -> LatchPorts:
    """A latch with a tri-state output in am_latz_1's port order (D GATE RE VGND VNB VPB VPWR Z, Z = the stored
    value while RE = 1), whose stored value sits on net `stored`."""
    return LatchPorts(cell, ports, data="D", enable="GATE", output="Z", stored=stored, read_enable="RE")


def lab_ports(cell: str, stored: str = "Q") -> LatchPorts:
    """The LatchPorts of a lab cell from its definition (amstick.cells): the latch's enable and data pins, its
    output and that output's three_state condition (!PIN: the read enable)."""
    from amstick import cells
    c = cells.get(cell)
    if c.latch is None:
        raise CheckError(f"{cell}: not a latch (no 'latch' in its definition)")
    outs = [p for p in c.ports if p.direction == "output"]
    if len(outs) != 1:
        raise CheckError(f"{cell}: {len(outs)} outputs; the held-state bench takes one")
    o = outs[0]
    re_pin = None
    if o.three_state:
        m = re.fullmatch(r"\(?\s*!\s*(\w+)\s*\)?", o.three_state)
        if not m:
            raise CheckError(f"{cell}: three_state {o.three_state!r} is not '!PIN'")
        re_pin = m.group(1)
    if o.function not in ("IQ", "IQN"):
        raise CheckError(f"{cell}: output function {o.function!r} is not IQ or IQN")
    return LatchPorts(cell, tuple(p.name for p in c.ports), data=c.latch.data_in, enable=c.latch.enable,
                      output=o.name, stored=stored, read_enable=re_pin, inverted=o.function == "IQN")


def kit_netlist(workdir: Path) -> Path:
    """The kit's dlxtp_1 cut from the kit's SPICE netlist into `workdir`."""
    from amstick.characterize.datasheet import kit_subckt
    return kit_subckt(KIT_LATCH, Path(workdir) / f"{KIT_LATCH}.spice")


# ------------------------------------------------------------------------------------------------ candidates

CLOCK_NETS = ("GATE", "GATE_B", "RE", "RE_B")     # the clock and enable nets of am_latz_1 and the candidates
ORDERS = ("oe_rail", "en_rail", "data_rail")
ORDER_TEXT = {"oe_rail": "the output stage's stacks with the enable device at the rail",
              "en_rail": "every stack with the clock or enable device at the rail",
              "data_rail": "every stack with the data device at the rail"}
MODEL = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8_hvt"}


def _um(x: float) -> str:
    t = f"{x:.4f}".rstrip("0")
    return t + "0" if t.endswith(".") else t


def derive(lab_cdl: Path, out: Path, order: str | None = None, wn: float | None = None,
           wp: float | None = None, cell: str = "am_latz_1", stack: tuple[str, ...] = ()) -> Path:
    """A candidate made from the lab module's CDL: the same devices and nets, with the two devices of some
    two-device chains from a rail swapped (their gates exchanged) and the nfet (pfet) widths set to wn (wp).
    order: oe_rail, the chains ending at the output with the enable device (gate RE or RE_B) at the rail;
    en_rail, every chain with a clock or enable device at the rail; data_rail, every chain with its data
    device at the rail; None: the lab's order. stack: the output nets of inverters whose two devices are each
    drawn as two devices in series with the same gate (<name>A at the rail, <name>B at the output, joined by
    the inner net S_<name>): a topology change the study measures for the record, not the lab's."""
    sub = spice.parse_spice(lab_cdl)[cell]
    if order is not None and order not in ORDERS:
        raise CheckError(f"unknown stack order {order!r} (known: {', '.join(ORDERS)})")
    nets = {d.name: list(d.nets) for d in sub.devices}
    for chain in spice.series_chains(sub):
        if len(chain) != 2:
            continue
        a, b = chain                       # a at the rail
        ga, gb = nets[a][1], nets[b][1]
        far = next(n for n in (nets[b][0], nets[b][2]) if n not in (nets[a][0], nets[a][2]))
        swap = {"oe_rail": far in sub.ports and gb in CLOCK_NETS and ga not in CLOCK_NETS,
                "en_rail": gb in CLOCK_NETS and ga not in CLOCK_NETS,
                "data_rail": ga in CLOCK_NETS and gb not in CLOCK_NETS}.get(order, False)
        if swap:
            nets[a][1], nets[b][1] = gb, ga
    lines = [f"* candidate from {lab_cdl.name}: order {order or 'as the lab'}, Wn {wn or 'as the lab'}, "
             f"Wp {wp or 'as the lab'}, stacked inverters {', '.join(stack) or 'none'}; written by "
             "amstick.characterize.held_leakage",
             f".subckt {cell} {' '.join(sub.ports)}"]
    for d in sub.devices:
        params = dict(d.params)
        kind = "n" if d.model == MODEL["n"] else "p" if d.model == MODEL["p"] else None
        if kind is None:
            raise CheckError(f"{lab_cdl}: {d.name} model {d.model} is not one of {sorted(MODEL.values())}")
        neww = wn if kind == "n" else wp
        if neww is not None:
            params["w"] = _um(neww)
        ps = " ".join(f"{k}={v}" for k, v in params.items())
        dn, dg, ds, db = nets[d.name]
        rail_out = (ds in spice.RAILS and dn in stack) or (dn in spice.RAILS and ds in stack)
        if rail_out and [d.name] in spice.series_chains(sub):
            rail, outn = (ds, dn) if ds in spice.RAILS else (dn, ds)
            lines.append(f"{d.name}A S_{d.name} {dg} {rail} {db} {d.model} {ps}")
            lines.append(f"{d.name}B {outn} {dg} S_{d.name} {db} {d.model} {ps}")
        else:
            lines.append(f"{d.name} {' '.join(nets[d.name])} {d.model} {ps}")
    lines.append(f".ends {cell}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def tg_netlist(l: float, wn: float, wp: float, out: Path, cell: str = "am_latz_1") -> Path:
    """The transmission-gate-input candidate (16 devices): GATE and RE inverters, a transmission gate D - Q
    (nfet gate GATE, pfet gate GATE_B), storage inverter Q -> X, clocked feedback X -> Q on while GATE = 0
    and clocked tri-state output X -> Z on while RE = 1 (Z = Q, the stored value), each with its data device
    at the rail."""
    devs = [("MN0", "GATE_B", "GATE", "VGND", "n"), ("MP0", "GATE_B", "GATE", "VPWR", "p"),
            ("MN1", "RE_B", "RE", "VGND", "n"), ("MP1", "RE_B", "RE", "VPWR", "p"),
            ("MN2", "Q", "GATE", "D", "n"), ("MP2", "Q", "GATE_B", "D", "p"),
            ("MN4", "X", "Q", "VGND", "n"), ("MP4", "X", "Q", "VPWR", "p"),
            ("MN5", "NI2", "X", "VGND", "n"), ("MN6", "Q", "GATE_B", "NI2", "n"),
            ("MP5", "PI2", "X", "VPWR", "p"), ("MP6", "Q", "GATE", "PI2", "p"),
            ("MN7", "NI3", "X", "VGND", "n"), ("MN8", "Z", "RE", "NI3", "n"),
            ("MP7", "PI3", "X", "VPWR", "p"), ("MP8", "Z", "RE_B", "PI3", "p")]
    lines = [f"* candidate tg, L {_um(l)}, Wn {_um(wn)}, Wp {_um(wp)}; written by amstick.characterize.held_leakage",
             f".subckt {cell} {' '.join(LATZ_PORTS)}"]
    for n, d, g, s, k in devs:
        lines.append(f"X{n} {d} {g} {s} {'VNB' if k == 'n' else 'VPB'} {MODEL[k]} w={_um(wn if k == 'n' else wp)} "
                     f"l={_um(l)}")
    lines.append(f".ends {cell}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


# ------------------------------------------------------------------------------------------------ the study

STUDY_CORNERS = ("tt", "ss")
STUDY_LENGTHS = (0.225, 0.15)
STUDY_WN = (0.42, 0.5, 0.55, 0.6, 0.65)
# inverters drawn as two-device stacks (a topology change, measured for the record): name -> their output nets
STACKED = {"stk_clk": ("GATE_B", "RE_B"), "stk_all": ("GATE_B", "RE_B", "Q")}
# the candidates whose n width the study sweeps: name -> (stack order, stacked inverters)
SWEPT = {"lab": (None, ()), "oe_rail": ("oe_rail", ()), "stk_all": (None, STACKED["stk_all"])}
LAB = "am_latz_1"


def _git(*args) -> str:
    try:
        return subprocess.run(["git", *args], cwd=ROOT, text=True, capture_output=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as e:
        raise CheckError(f"git {' '.join(args)} failed: {e}")


def run_id(command: str) -> dict:
    head = _git("rev-parse", "--short", "HEAD")
    dirty = _git("status", "--porcelain", "--", "amstick/characterize/held_leakage.py", "amstick/formats",
                 f"labs/{LAB}/{LAB}.py")
    ver = subprocess.run(["ngspice", "-v"], text=True, capture_output=True).stdout
    m = re.search(r"ngspice-(\S+)", ver)
    return {"command": command, "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()),
            "commit": head + (f" (uncommitted: {'; '.join(dirty.splitlines())})" if dirty else ""),
            "ngspice": f"ngspice-{m.group(1)}" if m else "ngspice (version not read)",
            "models": f"{kit.MODEL_LIB} (sections {', '.join(corners.get(c).section for c in STUDY_CORNERS)})"}


def lab_cdl(l: float, out: Path) -> Path:
    """The lab module's CDL at length l (amstick.formats.cdl --length, in the Hdl21 venv)."""
    from amstick.tools import runner
    py = spice.hdl21_python()
    out.parent.mkdir(parents=True, exist_ok=True)
    runner.run([str(py), "-m", "amstick.formats.cdl", str(spice.lab_source(LAB)), str(out), "--length", str(l)],
               cwd=out.parent / f"export_{l:g}", log=out.parent / f"export_{l:g}.log", env={"PYTHONPATH": str(ROOT)},
               errors=(r"^amstick\.formats\.cdl: error",), what=f"CDL export of {LAB} at L {l:g}")
    return require_file(out, "exported CDL")


def lab_widths(cdl: Path) -> tuple[float, float]:
    sub = spice.parse_spice(cdl)[LAB]
    ws = {k: {float(d.params["w"]) for d in sub.devices if d.model == MODEL[k]} for k in "np"}
    if len(ws["n"]) != 1 or len(ws["p"]) != 1:
        raise CheckError(f"{cdl}: not one nfet width and one pfet width: {ws}")
    return ws["n"].pop(), ws["p"].pop()


def make_configs(nets: Path, quick: bool = False) -> list[dict]:
    """Write the study's netlists into `nets` and list them: the lab module (build(l)) at each length; the lab
    with each other stack order; the transmission-gate candidate; the lab's order and oe_rail at each n width.
    A derived netlist equal to one already listed is left out."""
    out, seen = [], {}
    labs = {l: lab_cdl(l, nets / f"lab_l{l:g}.spice") for l in STUDY_LENGTHS}
    wn_lab, wp_lab = lab_widths(labs[STUDY_LENGTHS[0]])

    def add(key, path, **kw):
        sub = spice.parse_spice(path)[LAB]
        sig = tuple(sorted((tuple(d.nets), d.model, d.params.get("w"), d.params.get("l")) for d in sub.devices))
        if sig in seen:
            path.unlink()
            return
        seen[sig] = key
        out.append(dict(key=key, netlist=str(path), **kw))

    for l in STUDY_LENGTHS:
        add(f"lab_l{l:g}", labs[l], topology="lab", order=None, l=l, wn=wn_lab, wp=wp_lab)
    if quick:
        return out
    for order in ORDERS:
        for l in STUDY_LENGTHS:
            add(f"{order}_l{l:g}", derive(labs[l], nets / f"{order}_l{l:g}.spice", order), topology="lab",
                order=order, l=l, wn=wn_lab, wp=wp_lab)
    for name, stk in STACKED.items():
        for l in STUDY_LENGTHS:
            add(f"{name}_l{l:g}", derive(labs[l], nets / f"{name}_l{l:g}.spice", stack=stk), topology="lab",
                order=None, stacked=list(stk), l=l, wn=wn_lab, wp=wp_lab)
    for l in STUDY_LENGTHS:
        add(f"tg_l{l:g}", tg_netlist(l, wn_lab, wp_lab, nets / f"tg_l{l:g}.spice"), topology="tg", order=None,
            l=l, wn=wn_lab, wp=wp_lab)
    for name, (order, stk) in SWEPT.items():
        for wn in STUDY_WN:
            for l in STUDY_LENGTHS:
                key = f"{name}_wn{wn:g}_l{l:g}"
                add(key, derive(labs[l], nets / f"{key}.spice", order, wn=wn, stack=stk), topology="lab",
                    order=order, stacked=list(stk), l=l, wn=wn, wp=wp_lab)
    return out


def study(out: Path | None = None, jobs: int = 3, quick: bool = False, command: str = "",
          reuse: bool = False) -> tuple[Path, list[str]]:
    """Run the latch study and write out/report.md and out/report.json. Returns the report's path and the
    netlists whose states failed (each listed in the report with its error, never with figures)."""
    out = Path(out) if out else BUILD / "latch-study"
    out.mkdir(parents=True, exist_ok=True)
    rid = run_id(command or "python -m amstick.characterize.held_leakage study" + (" --quick" if quick else ""))
    results: dict[str, dict] = {}
    kit_net = kit_netlist(out / "netlists")
    kit_sub = spice.parse_spice(kit_net)[KIT_LATCH]
    lp = latch_ports(LAB)
    cfgs = make_configs(out / "netlists", quick)
    todo = [(KIT_LATCH, kit_net, KIT_PORTS)] + [(cf["key"], Path(cf["netlist"]), lp) for cf in cfgs]
    # every state of every netlist in one pool (one ngspice process a deck, at most `jobs` at once)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {}
        for key, net, ports in todo:
            c = read_circuit(net, ports)
            futs[key] = [ex.submit(measure_state, c, st, corners.get(cn), out / "decks" / key, reuse)
                         for cn in STUDY_CORNERS for st in states(ports)]
        figs, errors = {}, {}
        for key, fl in futs.items():
            errs = [str(f.exception()) for f in fl if f.exception() is not None]
            if errs:
                errors[key] = errs
            else:
                figs[key] = [f.result() for f in fl]
    if KIT_LATCH in errors:
        raise CheckError(f"{KIT_LATCH}: {len(errors[KIT_LATCH])} states failed: {errors[KIT_LATCH][0]}")
    results[KIT_LATCH] = {"figures": [asdict(f) for f in figs[KIT_LATCH]], "paths": spice.vdd_gnd_paths(kit_sub),
                          "longest_chain": max(len(c) for c in spice.series_chains(kit_sub)),
                          "devices": len(kit_sub.devices),
                          "netlist": str(kit_net)}
    for cf in cfgs:
        sub = spice.parse_spice(Path(cf["netlist"]))[LAB]
        if cf["key"] in errors:
            results[cf["key"]] = dict(cf, errors=errors[cf["key"]])
            continue
        results[cf["key"]] = dict(cf, figures=[asdict(f) for f in figs[cf["key"]]], paths=spice.vdd_gnd_paths(sub),
                                  longest_chain=max(len(c) for c in spice.series_chains(sub)),
                                  devices=len(sub.devices),
                                  length_problems=spice.check_length(sub, f"{cf['l']:g}"))
    settle = [settle_check(Path(cfgs[0]["netlist"]), lp, "tt", "q1_d0_re0_z0", out / "settle" / LAB),
              settle_check(kit_net, KIT_PORTS, "tt", "q1_d0_out", out / "settle" / KIT_LATCH)]
    data = {"run": rid, "results": results, "settle": settle}
    (out / "report.json").write_text(json.dumps(data, indent=1))
    (out / "report.md").write_text(report_md(data))
    return out / "report.md", sorted(errors)


def _figs(res: dict) -> list[HeldFigure]:
    return [HeldFigure(**f) for f in res["figures"]]


def kit_ref(data: dict) -> dict[tuple[str, int, int], float]:
    return {(f.corner, f.stored, f.d): f.pw for f in _figs(data["results"][KIT_LATCH])}


def summary(data: dict, key: str) -> dict:
    """Worst ratio to dlxtp_1 per corner, min/max pW per corner, and stretched-against-unstretched per state
    (for a key ending _l0.225 with its _l0.15 twin)."""
    ref = kit_ref(data)
    figs = _figs(data["results"][key])
    out = {}
    for c in STUDY_CORNERS:
        fc = [f for f in figs if f.corner == c]
        out[c] = {"min": min(f.pw for f in fc), "max": max(f.pw for f in fc),
                  "ratio": max(f.pw / ref[(c, f.stored, f.d)] for f in fc)}
    twin = key.replace("_l0.225", "_l0.15")
    if twin != key and twin in data["results"] and not data["results"][twin].get("errors"):
        short = {(f.corner, f.state): f.pw for f in _figs(data["results"][twin])}
        worse = [(f.corner, f.state, f.pw, short[(f.corner, f.state)]) for f in figs
                 if f.pw >= short[(f.corner, f.state)]]
        out["stretched_worse"] = worse
    return out


# The study's figures for the lab's latch, committed beside its views (a short report): what UNMET.md's design
# target rows read (amstick.pipeline.unmet) and what tests/test_held_leakage.py measures one state of again.
SUMMARY = LABS / "am_latz_1" / "am_latz_1_leakage_study.json"
TARGET_RATIO = 0.10      # the design's own target: at most 10 % of dlxtp_1's leakage in every held state


def committed_summary(data: dict, key: str = "lab_l0.225") -> dict:
    """The chosen netlist's figures per corner and held state (pW at L 0.225 and at L 0.15, dlxtp_1's pW in the
    state with the same stored value and D, the ratio), with the run that made them."""
    ref = kit_ref(data)
    twin = key.replace("_l0.225", "_l0.15")
    short = {(f.corner, f.state): f.pw for f in _figs(data["results"][twin])}
    rows = []
    for f in _figs(data["results"][key]):
        k = ref[(f.corner, f.stored, f.d)]
        rows.append({"corner": f.corner, "state": f.state, "pw": round(f.pw, 4),
                     "pw_l0.15": round(short[(f.corner, f.state)], 4), "dlxtp_1_pw": round(k, 4),
                     "ratio": round(f.pw / k, 4)})
    return {"run": data["run"], "netlist": key, "target_ratio": TARGET_RATIO, "states": rows}


def read_summary(path: Path | None = None) -> dict:
    """The committed summary; CheckError when missing or not in its form."""
    path = Path(path or SUMMARY)
    try:
        d = json.loads(require_file(path, "latch study summary").read_text())
        for r in d["states"]:
            float(r["pw"]), float(r["pw_l0.15"]), float(r["ratio"]), str(r["corner"]), str(r["state"])
        if not d["states"]:
            raise ValueError("no states")
        return d
    except (ValueError, KeyError, TypeError) as e:
        raise CheckError(f"{path}: not a latch study summary ({e!r})")


def report_md(data: dict) -> str:
    rid = data["run"]
    ref = kit_ref(data)
    lines = ["# Latch study: held-state leakage at schematic level", "",
             f"Run: `{rid['command']}`, {rid['date']}, commit {rid['commit']}; {rid['ngspice']}; models "
             f"{rid['models']}; 1.8 V, 25 C. Figures in pW: the sum of |V x I| over every supply, body, input and "
             "bitline source (amstick.characterize.held_leakage). Ratio: to sky130_fd_sc_hd__dlxtp_1 (kit SPICE "
             "netlist, same bench) in the state with the same stored value and D.", "",
             "## Summary", "",
             "| netlist | devices | VDD-GND paths | longest chain | tt pW min-max | tt worst ratio | ss pW min-max "
             "| ss worst ratio | states where L 0.225 leaks >= L 0.15 |", "|---|---|---|---|---|---|---|---|---|"]
    for key, res in data["results"].items():
        if res.get("errors"):
            lines.append(f"| {key} | FAILED: {len(res['errors'])} states; first: {res['errors'][0]} |")
            continue
        s = summary(data, key)
        worse = s.get("stretched_worse")
        w = "-" if worse is None else (str(len(worse)) + (": " + ", ".join(f"{c} {t}" for c, t, _a, _b in worse[:4])
                                                           + (" ..." if len(worse) > 4 else "") if worse else ""))
        lines.append(f"| {key} | {res['devices']} | {res['paths']} | {_longest(res)} | {s['tt']['min']:.3f}-"
                     f"{s['tt']['max']:.3f} | {s['tt']['ratio']:.3f} | {s['ss']['min']:.3f}-{s['ss']['max']:.3f} | "
                     f"{s['ss']['ratio']:.3f} | {w} |")
    lines += ["", "## Long transient against the operating point (once per cell)", "",
              "| cell | corner | state | operating point pW | transient pW | hold s |", "|---|---|---|---|---|---|"]
    for sc, cell in zip(data["settle"], (LAB, KIT_LATCH)):
        lines.append(f"| {cell} | {sc['corner']} | {sc['state']} | {sc['op_pw']:.4f} | {sc['long_pw']:.4f} | "
                     f"{sc['hold_s']:g} |")
    for key, res in data["results"].items():
        if res.get("errors"):
            continue
        twin = key.replace("_l0.225", "_l0.15")
        long_twin = data["results"].get(key.replace("_l0.15", "_l0.225"))
        if key.endswith("_l0.15") and long_twin is not None and not long_twin.get("errors"):
            continue                   # in its stretched twin's table
        desc = "" if key == KIT_LATCH else (
            f" ({'the lab module' if res['topology'] == 'lab' else 'transmission-gate input'}"
            + (f", {ORDER_TEXT[res['order']]}" if res.get("order") else "")
            + (f", the inverters to {', '.join(_stacked(key, res))} as two-device stacks" if _stacked(key, res)
               else "")
            + f", L {res['l']:g}, Wn {res['wn']:g}, Wp {res['wp']:g})")
        if twin != key and twin in data["results"] and not data["results"][twin].get("errors"):
            desc = desc.replace(", L 0.225,", ", L 0.225 (and its copy at L 0.15),")
            body = pair_table(_figs(res), _figs(data["results"][twin]), ref)
        else:
            body = table_md(_figs(res), None if key == KIT_LATCH else ref)
        lines += ["", f"## {key}{desc}", "", body.rstrip()]
    return "\n".join(lines) + "\n"


def _longest(res: dict) -> int:
    """The longest chain from a rail (records of runs before b525487's successor called it "stack")."""
    v = res.get("longest_chain", res.get("stack"))
    if not isinstance(v, int):
        raise CheckError(f"study record: no longest chain in {sorted(res)}")
    return v


def _stacked(key: str, res: dict) -> list[str]:
    """The inverters drawn as stacks in a candidate: its record's "stacked", else its name's (STACKED)."""
    if res.get("stacked"):
        return list(res["stacked"])
    name = next((n for n in STACKED if key.startswith(n + "_")), None)
    return list(STACKED[name]) if name else []


def pair_table(long: list[HeldFigure], short: list[HeldFigure], ref: dict) -> str:
    """Per state and corner: the stretched figure, its ratio to dlxtp_1, the unstretched figure and
    stretched / unstretched."""
    cns = [c for c in corners.CORNERS if any(f.corner == c for f in long)]
    by_l = {(f.corner, f.state): f for f in long}
    by_s = {(f.corner, f.state): f for f in short}
    head = "| state | " + " | ".join(f"{c} pW | {c} / dlxtp_1 | {c} pW at L 0.15 | {c} 0.225 / 0.15" for c in cns) + " |"
    rows = [head, "|" + "---|" * (1 + 4 * len(cns))]
    for st in states_all():
        if not any((c, st.tag) in by_l for c in cns):
            continue
        cells_ = []
        for c in cns:
            fl, fs = by_l.get((c, st.tag)), by_s.get((c, st.tag))
            k = (c, st.stored, st.d)
            cells_ += ["-" if fl is None else f"{fl.pw:.3f}",
                       "-" if fl is None or k not in ref else f"{fl.pw / ref[k]:.3f}",
                       "-" if fs is None else f"{fs.pw:.3f}",
                       "-" if fl is None or fs is None else f"{fl.pw / fs.pw:.3f}"]
        rows.append(f"| {st.text} | " + " | ".join(cells_) + " |")
    return "\n".join(rows) + "\n"


def _study_record(path: Path) -> dict:
    """A study's report.json; CheckError when missing or not JSON."""
    src = require_file(path, "study record")
    try:
        return json.loads(src.read_text())
    except json.JSONDecodeError as e:
        raise CheckError(f"{src}: not JSON ({e})")


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m amstick.characterize.held_leakage")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("study", help="the latch study: candidates against dlxtp_1; writes BUILD/latch-study/report.md")
    p.add_argument("--out")
    p.add_argument("--jobs", type=int, default=3)
    p.add_argument("--quick", action="store_true", help="the lab module at both lengths and dlxtp_1 only")
    p.add_argument("--reuse", action="store_true", help="take the logs of decks already run with the same text")
    p = sub.add_parser("report", help="render report.md again from a study's report.json")
    p.add_argument("json")
    p = sub.add_parser("summary", help="write the chosen netlist's figures from a study's report.json to "
                                       "labs/am_latz_1/am_latz_1_leakage_study.json (committed)")
    p.add_argument("json")
    p.add_argument("--out")
    p = sub.add_parser("measure", help="every held state of one latch netlist")
    p.add_argument("netlist")
    p.add_argument("cell", help="a lab latch (ports from its definition) or sky130_fd_sc_hd__dlxtp_1")
    p.add_argument("--stored", default="Q", help="the net holding the stored value (default Q)")
    p.add_argument("--corner", action="append")
    p.add_argument("--out")
    p.add_argument("--jobs", type=int, default=3)
    a = ap.parse_args(argv)
    try:
        if a.cmd == "study":
            report, failed = study(Path(a.out) if a.out else None, a.jobs, a.quick,
                                   "python -m amstick.characterize.held_leakage " + " ".join(
                                       sys.argv[1:] if argv is None else argv), a.reuse)
            print(report)
            if failed:
                print(f"amstick held_leakage: states failed in {', '.join(failed)} (listed in {report})",
                      file=sys.stderr)
                return 1
        elif a.cmd == "summary":
            data = _study_record(Path(a.json))
            out = Path(a.out) if a.out else SUMMARY
            out.write_text(json.dumps(committed_summary(data), indent=1) + "\n")
            read_summary(out)
            print(out)
        elif a.cmd == "report":
            src = Path(a.json)
            data = _study_record(src)
            out = src.with_suffix(".md")
            out.write_text(report_md(data))
            print(out)
        else:
            lp = KIT_PORTS if a.cell == KIT_LATCH else lab_ports(a.cell, a.stored)
            out = Path(a.out) if a.out else BUILD / "held-leakage" / a.cell
            figs = measure(Path(a.netlist), lp, a.corner or STUDY_CORNERS, out, jobs=a.jobs)
            (out / "figures.json").write_text(json.dumps([asdict(f) for f in figs], indent=1))
            (out / "figures.md").write_text(table_md(figs))
            print(out / "figures.md")
    except CheckError as e:
        print(f"amstick held_leakage: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
