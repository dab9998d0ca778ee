"""The netlist a cell is characterized from, read strictly.

Reads a SPICE file holding one `.subckt <cell>` (ports in the kit's order), X-cards of the devices the template
allows (amstick.layout.template.ALLOWED_DEVICES) with W/L in um, and C cards as Magic's C-only extraction writes
them (a capacitor card may end with Magic's note `$ **FLOATING`, nothing else); writes nothing. Anything
else (another element, an `.option` line, a second subckt, a capacitor to a node no device or port touches, a
port that reaches no device, a size outside W_RANGE / L_RANGE) is a CheckError before any simulation runs.
`Netlist.subckt_text` writes the subckt back as ngspice reads it, with probe=True with a 0 V source in series
with every device terminal (the leakage benches' device sum).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from amstick.layout import template
from amstick.util import CheckError, require_file

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?([a-zA-Z]*)$")

DEVICE_PARAMS = {"w", "l", "ad", "as", "pd", "ps", "nf", "m", "mult", "sa", "sb", "sd", "nrd", "nrs"}
# the one trailing note a capacitor card may carry: Magic's ext2spice writes it after a capacitor to the
# substrate node from an internal node (ngspice reads `$` as the start of a comment)
MAGIC_FLOATING = ["$", "**FLOATING"]
W_RANGE = (0.1, 100.0)       # um: a W or L outside these is not a size in um (e.g. written "0.65u")
L_RANGE = (0.15, 100.0)


def spice_number(tok: str) -> float:
    m = _NUM.match(tok.strip().lower())
    if not m:
        raise CheckError(f"not a SPICE number: {tok!r}")
    v = float(m.group(1))
    if m.group(2):
        v *= _SUFFIX[m.group(2)]
    return v


@dataclass
class Device:
    name: str
    nodes: tuple[str, str, str, str]   # d g s b
    model: str
    params: dict[str, float]


@dataclass
class Netlist:
    path: Path
    cell: str
    ports: tuple[str, ...]
    devices: list[Device]
    caps: list[tuple[str, str, str, float]]   # name, n1, n2, farads

    def subckt_text(self, name: str | None = None, probe: bool = False) -> str:
        """The subckt as ngspice reads it; with probe=True every device terminal gets a 0 V source."""
        lines = [f".subckt {name or self.cell} {' '.join(self.ports)}"]
        for d in self.devices:
            nodes = list(d.nodes)
            if probe:
                for k, term in zip(range(4), "dgsb"):
                    pn = probe_node(d, term)
                    lines.append(f"{probe_source(d, term)} {nodes[k]} {pn} 0")
                    nodes[k] = pn
            ps = " ".join(f"{k}={_fmt_param(v)}" for k, v in d.params.items())
            lines.append(f"{d.name} {' '.join(nodes)} {d.model} {ps}")
        for cname, n1, n2, c in self.caps:
            lines.append(f"{cname} {n1} {n2} {c:.6e}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"


def _fmt_param(v: float) -> str:
    return repr(v) if v != int(v) else str(int(v))


def _san(name: str) -> str:
    return re.sub(r"[^a-z0-9]", "_", name.lower())


def probe_node(d: Device, term: str) -> str:
    return f"pr_{_san(d.name)}_{term}"


def probe_source(d: Device, term: str) -> str:
    return f"Vpr_{_san(d.name)}_{term}"


def read_netlist(path: Path, cell: str, ports: tuple[str, ...] | None = None) -> Netlist:
    """Read and check a netlist file. Raises CheckError on anything not understood."""
    path = require_file(Path(path), "netlist").resolve()
    try:
        text = path.read_text()
    except UnicodeDecodeError as e:
        raise CheckError(f"{path}: not a text netlist ({e})")
    # join continuation lines, keep line numbers of the first physical line
    logical: list[tuple[int, str]] = []
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not logical:
                raise CheckError(f"{path}:{no}: continuation line with nothing before it")
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + line[1:])
        else:
            logical.append((no, line))
    allowed_models = set(template.ALLOWED_DEVICES.values())
    found = None
    inside = False
    devices: list[Device] = []
    caps = []
    names = set()
    for no, line in logical:
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        low = s.lower()
        toks = s.split()
        if low.startswith(".subckt"):
            if inside:
                raise CheckError(f"{path}:{no}: nested .subckt")
            if len(toks) < 2:
                raise CheckError(f"{path}:{no}: .subckt without a name")
            if toks[1] != cell:
                raise CheckError(f"{path}:{no}: unexpected subckt {toks[1]!r} (expected only {cell})")
            if found is not None:
                raise CheckError(f"{path}:{no}: subckt {cell} defined twice")
            if any("=" in t for t in toks[2:]):
                raise CheckError(f"{path}:{no}: subckt parameters are not expected")
            found = tuple(toks[2:])
            inside = True
            continue
        if low.startswith(".ends"):
            if not inside:
                raise CheckError(f"{path}:{no}: .ends outside a subckt")
            inside = False
            continue
        if low == ".end":
            continue
        if not inside:
            raise CheckError(f"{path}:{no}: line outside the subckt not understood: {s!r}")
        kind = low[0]
        name = toks[0]
        if name.lower() in names:
            raise CheckError(f"{path}:{no}: element name {name} used twice")
        names.add(name.lower())
        if kind == "x":
            if len(toks) < 6:
                raise CheckError(f"{path}:{no}: device card too short: {s!r}")
            nodes, model, rest = toks[1:5], toks[5], toks[6:]
            if any("=" in n for n in nodes):
                raise CheckError(f"{path}:{no}: device needs 4 terminals: {s!r}")
            if model not in allowed_models:
                raise CheckError(f"{path}:{no}: device model {model!r} not allowed "
                                 f"(allowed: {sorted(allowed_models)})")
            params = {}
            for r in rest:
                if "=" not in r:
                    raise CheckError(f"{path}:{no}: unexpected token {r!r} in device card")
                k, v = r.split("=", 1)
                k = k.lower()
                if k not in DEVICE_PARAMS:
                    raise CheckError(f"{path}:{no}: unknown device parameter {k!r}")
                params[k] = spice_number(v)
            for k, (lo, hi) in (("w", W_RANGE), ("l", L_RANGE)):
                if k not in params:
                    raise CheckError(f"{path}:{no}: device {name} has no {k}")
                if not lo <= params[k] <= hi:
                    raise CheckError(f"{path}:{no}: device {name} {k}={params[k]} is not a size in um "
                                     f"({lo}..{hi}); the models set scale=1e-6")
            devices.append(Device(name, tuple(nodes), model, params))
        elif kind == "c":
            if toks[4:] == MAGIC_FLOATING:
                toks = toks[:4]          # Magic's note on a capacitor to a node with no port (an internal node)
            if len(toks) != 4:
                raise CheckError(f"{path}:{no}: capacitor card not understood: {s!r}")
            c = spice_number(toks[3])
            if not 0 <= c < 1e-12:
                raise CheckError(f"{path}:{no}: capacitor value {toks[3]} out of range for a cell")
            caps.append((name, toks[1], toks[2], c))
        else:
            raise CheckError(f"{path}:{no}: element not understood (only X devices and C allowed): {s!r}")
    if inside:
        raise CheckError(f"{path}: subckt {cell} not closed with .ends")
    if found is None:
        raise CheckError(f"{path}: no subckt {cell}")
    if ports is not None and found != tuple(ports):
        raise CheckError(f"{path}: subckt {cell} ports {' '.join(found)} differ from the expected "
                         f"order {' '.join(ports)}")
    if not devices:
        raise CheckError(f"{path}: subckt {cell} has no devices")
    dev_nodes = {n for d in devices for n in d.nodes}
    for cname, n1, n2, _ in caps:
        for n in (n1, n2):
            if n not in dev_nodes and n not in found and n != "0":
                raise CheckError(f"{path}: capacitor {cname} node {n} touches no device and no port")
    for p in found:
        if p not in dev_nodes:
            raise CheckError(f"{path}: port {p} connects to no device")
    return Netlist(path, cell, found, devices, caps)
