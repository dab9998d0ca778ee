"""Write the CDL view of a lab cell from its Hdl21 module.

Runs inside the Hdl21 venv, never in the main one:

    PYTHONPATH=/work/main .venv-hdl21/bin/python -m amstick.formats.cdl labs/am_inv_1/am_inv_1.py OUT.cdl
    ... -m amstick.formats.cdl labs/am_latz_1/am_latz_1.py OUT.cdl --length 0.15

Reads the lab file (an Hdl21 module); writes OUT.cdl, nothing else. It imports only hdl21,
sky130_hdl21 and the standard library. The lab file must define `CELL`, an Hdl21 module named
like the file. With `--length L` the module written is the lab file's `build(l=L)` instead (the
same module at another channel length: a lab that offers it defines `build`), named like the file.

When the lab file defines `STATED_L` (the channel length in um every device of the cell is meant
to have), the CDL carries one comment line before `.SUBCKT` stating the length the written module
was built for, which amstick.formats.netlist.check_devices compares every device's `l` with:

    * stated channel length: 0.225 um (STATED_L of am_latz_1.py)
    * stated channel length: 0.15 um (--length 0.15; STATED_L of am_latz_1.py is 0.225)

A lab file without STATED_L gets no such line (the check then fails for a logic cell). The module is elaborated and walked by this
program (vlsirtools has no CDL writer); the netlist holds one X-card per transistor with the
kit's full model name (netgen's sky130A setup keys its property rules on the sky130_fd_pr__
names) and W/L in microns without a suffix, since the kit models set scale=1e-6. Only W and L
are written: netgen's sky130A setup deletes mult, nf, as/ad/ps/pd, nrd/nrs and sa/sb/sd before
comparing, so every other parameter must keep sky130-hdl21's default or the export stops.

Anything the exporter does not know how to write exactly (a device other than the sky130
nfet_01v8 / pfet_01v8_hvt primitives, a port without a direction, a bus, a hierarchy) is an
error: a message on stderr, exit status 1, and no file written.
"""
from __future__ import annotations

import importlib.util
import os
import sys
import tempfile
from decimal import Decimal
from pathlib import Path

import hdl21 as h
import sky130_hdl21
import sky130_hdl21.primitives as sky130_prims

# The two devices a cell may use, with the sky130-hdl21 objects that stand for them.
# The Hdl21 MOS terminal order d g s b is also the kit model subcircuits' order.
ALLOWED_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
_ALLOWED_MODULES = {
    id(sky130_prims.NMOS_1p8V_STD): ALLOWED_MODELS[0],
    id(sky130_prims.PMOS_1p8V_HIGH): ALLOWED_MODELS[1],
}
for _mod in sky130_hdl21.xtors.values():          # the same devices as sky130_hdl21.compile picks them
    if _mod.name in ALLOWED_MODELS:
        _ALLOWED_MODULES[id(_mod)] = _mod.name
MOS_TERMINALS = ("d", "g", "s", "b")
PIN_DIR = {h.PortDir.INPUT: "I", h.PortDir.OUTPUT: "O", h.PortDir.INOUT: "B"}
# Below this a size reads as metres, not the microns sky130-hdl21 takes (0.65 * µ is 6.5e-7).
MIN_SIZE_UM = Decimal("0.01")


class ExportError(Exception):
    """The module can't be written as this project's CDL."""


STATED_L_LINE = "* stated channel length: {l} um ({why})"


def _length_um(value, what: str) -> Decimal:
    """A channel length in um given as a number (STATED_L, --length): a Decimal, or ExportError."""
    if isinstance(value, bool) or not isinstance(value, (int, float, str, Decimal)):
        raise ExportError(f"{what} = {value!r}: need a number in microns")
    try:
        num = Decimal(str(value))
    except ArithmeticError:
        raise ExportError(f"{what} = {value!r}: not a number")
    if not num.is_finite() or num < MIN_SIZE_UM:
        raise ExportError(f"{what} = {value!r}: not a length in microns")
    return num


def _fmt_um(num: Decimal) -> str:
    text = format(num.normalize(), "f")
    return text if "." in text else text + ".0"


def load_cell(lab_py: Path, length=None) -> h.Module:
    """The lab file's CELL, or its build(l=length) when a length is given. The module gets the attribute
    `_amstick_stated_l`: the comment line stating its channel length (None when the lab has no STATED_L)."""
    lab_py = Path(lab_py)
    if not lab_py.is_file():
        raise ExportError(f"lab file not found: {lab_py}")
    spec = importlib.util.spec_from_file_location(f"_amstick_lab_{lab_py.stem}", lab_py)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    stated = getattr(mod, "STATED_L", None)
    stated = None if stated is None else _length_um(stated, f"{lab_py.name}: STATED_L")
    if length is None:
        cell = getattr(mod, "CELL", None)
        line = None if stated is None else STATED_L_LINE.format(l=_fmt_um(stated),
                                                                why=f"STATED_L of {lab_py.name}")
    else:
        length = _length_um(length, "--length")
        build = getattr(mod, "build", None)
        if not callable(build):
            raise ExportError(f"{lab_py}: --length needs a function build(l=...) in the lab file")
        cell = build(l=float(length))
        if stated is None:
            line = None
        else:
            why = (f"STATED_L of {lab_py.name}" if length == stated else
                   f"--length {_fmt_um(length)}; STATED_L of {lab_py.name} is {_fmt_um(stated)}")
            line = STATED_L_LINE.format(l=_fmt_um(length), why=why)
    if not isinstance(cell, h.Module):
        raise ExportError(f"{lab_py}: no module-level CELL naming an Hdl21 module" if length is None else
                          f"{lab_py}: build(l={length}) did not return an Hdl21 module")
    cell._amstick_stated_l = line
    if cell.name != lab_py.stem:
        raise ExportError(f"{lab_py}: CELL is module {cell.name!r}, expected {lab_py.stem!r}")
    # A physical-only cell (tap, fill) says so with PHYSICAL_ONLY = True; only then may it have no devices.
    cell._amstick_physical_only = bool(getattr(mod, "PHYSICAL_ONLY", False))
    return cell


def _um(value, what: str) -> str:
    """A size in microns as written in the CDL: plain decimal, no suffix."""
    if not isinstance(value, h.Prefixed):
        raise ExportError(f"{what} = {value!r}: need a number in microns")
    num = Decimal(value.number) * (Decimal(10) ** value.prefix.value)
    if num < MIN_SIZE_UM:
        raise ExportError(f"{what} = {value} ({num} um): sky130-hdl21 sizes are microns")
    text = format(num.normalize(), "f")
    return text if "." in text else text + ".0"


def _same(a, b) -> bool:
    if isinstance(a, h.Prefixed) and isinstance(b, h.Prefixed):
        return (Decimal(a.number) * Decimal(10) ** a.prefix.value
                == Decimal(b.number) * Decimal(10) ** b.prefix.value)
    return a == b


def _net(sig, where: str) -> str:
    if not isinstance(sig, h.Signal) or sig.width != 1:
        raise ExportError(f"{where}: connected to {sig!r}; only one-bit signals are written")
    return sig.name


def cdl_text(cell: h.Module, source_name: str) -> str:
    h.elaborate(cell)
    name = cell.name
    if cell.instarrays or cell.instbundles or cell.bundles:
        raise ExportError(f"{name}: instance arrays, bundles and bundle instances are not written")

    ports, pininfo = [], []
    for port in cell.ports.values():
        if port.width != 1:
            raise ExportError(f"{name}: port {port.name} is {port.width} bits wide; only one-bit ports")
        if port.direction not in PIN_DIR:
            raise ExportError(f"{name}: port {port.name} has no direction (h.Port()); declare "
                              "it h.Input(), h.Output() or h.Inout()")
        ports.append(port.name)
        pininfo.append(f"{port.name}:{PIN_DIR[port.direction]}")
    if not ports:
        raise ExportError(f"{name}: no ports")

    cards = []
    for iname, inst in cell.instances.items():
        of = inst.of
        if isinstance(of, h.PrimitiveCall):
            raise ExportError(f"{name}.{iname}: generic Hdl21 primitive {of.prim.name}; use "
                              "sky130_hdl21.primitives NMOS_1p8V_STD or PMOS_1p8V_HIGH")
        if not isinstance(of, h.ExternalModuleCall) or id(of.module) not in _ALLOWED_MODULES:
            what = getattr(getattr(of, "module", of), "name", repr(of))
            raise ExportError(f"{name}.{iname}: device {what} is not allowed; a cell uses only "
                              f"the sky130 primitives {' and '.join(ALLOWED_MODELS)}")
        model = _ALLOWED_MODULES[id(of.module)]
        missing = [t for t in MOS_TERMINALS if t not in inst.conns]
        if missing or len(inst.conns) != len(MOS_TERMINALS):
            raise ExportError(f"{name}.{iname}: terminals {sorted(inst.conns)}; need d g s b")
        nets = [_net(inst.conns[t], f"{name}.{iname}.{t}") for t in MOS_TERMINALS]
        params = of.params
        default = type(params)(w=params.w, l=params.l)
        for field in type(params).__dataclass_fields__:
            if not _same(getattr(params, field), getattr(default, field)):
                raise ExportError(f"{name}.{iname}: parameter {field}={getattr(params, field)} "
                                  "is not written to the CDL; keep sky130-hdl21's default")
        w = _um(params.w, f"{name}.{iname}.w")
        l = _um(params.l, f"{name}.{iname}.l")
        cards.append(f"X{iname} {' '.join(nets)} {model} w={w} l={l}")
    physical = getattr(cell, "_amstick_physical_only", False)
    stated = getattr(cell, "_amstick_stated_l", None)
    if not cards and not physical:
        raise ExportError(f"{name}: no devices")
    if cards and physical:
        raise ExportError(f"{name}: PHYSICAL_ONLY is set but the module has devices")

    return "\n".join([
        f"* {name}: CDL exported from the Hdl21 module {name} ({source_name}) by amstick.formats.cdl.",
        "* Written from the schematic source, never from layout. W and L in microns",
        "* (the kit models set scale=1e-6).",
        *([stated] if stated else []),
        f".SUBCKT {name} {' '.join(ports)}",
        f"*.PININFO {' '.join(pininfo)}",
        *cards,
        f".ENDS {name}",
        "",
    ])


def export(lab_py: Path, out: Path, length=None) -> Path:
    lab_py, out = Path(lab_py), Path(out)
    text = cdl_text(load_cell(lab_py, length), lab_py.name)
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=out.parent, prefix=f".{out.name}.", suffix=".tmp")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.chmod(tmp, 0o644)
    os.replace(tmp, out)
    return out


USAGE = "usage: python -m amstick.formats.cdl LAB_PY OUT.cdl [--length L]"


def main(argv: list[str]) -> int:
    argv = list(argv)
    length = None
    if "--length" in argv:
        i = argv.index("--length")
        if i + 1 >= len(argv):
            print(USAGE, file=sys.stderr)
            return 2
        length = argv[i + 1]
        del argv[i:i + 2]
    if len(argv) != 2 or any(a.startswith("--") for a in argv):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        export(Path(argv[0]), Path(argv[1]), length)
    except ExportError as e:
        print(f"amstick.formats.cdl: error: {e}", file=sys.stderr)
        return 1
    print("AMSTICK_DONE")     # the end marker of amstick.tools.runner (this module runs in the Hdl21 venv)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
