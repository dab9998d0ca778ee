"""Characterization of combinational and tri-state cells with ngspice: timing, internal energy, pin capacitance,
leakage.

`characterize(cell, netlist, corner, workdir)` reads a SPICE netlist holding `.subckt <cell>` (ports in the
kit's order, X-cards of the allowed devices with W/L in um, optional C cards as Magic's C-only extraction
writes them), writes the cell's subckt (and its probed copy) and one ngspice deck per bench into `workdir`,
runs them (at most NGSPICE_WORKERS at once, each in a run folder of its own, through amstick.tools.ngspice)
and returns a `CellData` with every figure the Liberty writer needs. docs/characterization.md describes each
measurement. The committed Liberty files are made from the C-only extraction of each cell's generated layout
(amstick.pipeline passes those netlists); there is no default netlist.

One module per role, this one only puts them together:

  spec.py           the cell's specification (amstick.cells) and Boolean functions
  netlist_read.py   the strict netlist reader
  bench.py          thresholds, the deck frame (amstick/tools/tcl/charz_bench.sp), the ngspice run
  timing.py         delay, transition and internal energy tables of the combinational arcs
  threestate.py     enable and disable delays, enable transitions, enable-pin internal energy
  capacitance.py    input pin capacitance by delay matching
  leakage.py        leakage per input state, two sums that must agree
  data.py           CellData and the physics checks on its tables

Corners, table indices and supplies come from amstick.corners; the model library from amstick.kit.
"""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from itertools import product
from pathlib import Path

from amstick import cells, corners, kit
from amstick.characterize import capacitance, leakage, threestate, timing
from amstick.characterize.bench import run_ngspice
from amstick.characterize.data import (POWER_TABLES, TIMING_TABLES, ArcData, CellData, LeakState,  # noqa: F401
                                       cell_leakage_power, check_monotone, leakage_entries, max_leakage_state)
from amstick.characterize.leakage import leakage_agrees  # noqa: F401
from amstick.characterize.netlist_read import Netlist, read_netlist  # noqa: F401
from amstick.characterize.spec import (Arc, CellSpec, PhysicalCell, eval_function, function_to_verilog,  # noqa: F401
                                       get_spec, parse_function, physical_cells, when_string)
from amstick.util import BUILD, CheckError, require_file, require_tool

NGSPICE_WORKERS = 2         # at most two ngspice processes at once for one cell (shared machine)


def _prepare(cell: str, netlist: Path, corner: str, workdir: Path, spec: CellSpec | None = None):
    require_tool("ngspice")
    require_file(kit.MODEL_LIB, "ngspice model library")
    spec = spec or get_spec(cell)
    cor = corners.get(corner)
    nl = read_netlist(Path(netlist), cell, spec.ports)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    sub = workdir / f"{cell}.spice"
    sub.write_text(f"* {cell} as read from {nl.path}\n" + nl.subckt_text() +
                   "* the same with a 0 V source on every device terminal (leakage benches)\n" +
                   nl.subckt_text(f"{cell}_probed", probe=True))
    return spec, cor, nl, workdir, sub


def measure_pin_caps(cell: str, netlist: Path, corner: str, workdir: Path) -> dict[str, tuple[float, float]]:
    """Input pin capacitances only: {pin: (rise, fall)} in pF."""
    spec, cor, _nl, workdir, sub = _prepare(cell, netlist, corner, workdir)
    deck = workdir / f"{cell}_pincap.cir"
    deck.write_text(capacitance.deck(spec, cor, sub))
    return capacitance.parse(spec, run_ngspice(deck, workdir), deck)


def characterize(cell: str, netlist: Path, corner: str, workdir: Path, spec: CellSpec | None = None) -> CellData:
    """Characterize `cell` from `netlist` at `corner` (a name of amstick.corners.CORNERS); decks and logs go to
    `workdir`. `spec` describes a cell outside labs/ (a kit cell characterized in the same bench for a
    datasheet)."""
    t0 = time.monotonic()
    spec, cor, nl, workdir, sub = _prepare(cell, netlist, corner, workdir, spec)
    decks: dict[str, Path] = {}
    decks["timing"] = workdir / f"{cell}_timing.cir"
    decks["timing"].write_text(timing.deck(spec, cor, sub))
    tri = bool(threestate.groups(spec))
    if tri:
        decks["tsenable"] = workdir / f"{cell}_tsenable.cir"
        decks["tsenable"].write_text(threestate.enable_deck(spec, cor, sub))
        decks["tsdisable"] = workdir / f"{cell}_tsdisable.cir"
        decks["tsdisable"].write_text(threestate.disable_deck(spec, cor, sub))
    decks["cap"] = workdir / f"{cell}_pincap.cir"
    decks["cap"].write_text(capacitance.deck(spec, cor, sub))
    states = [(vec, held) for vec in product((0, 1), repeat=len(spec.inputs))
              for held in leakage.measurements(spec, vec)]
    for vec, held in states:
        tag = leakage.tag(vec, held)
        d = workdir / f"{cell}_leak_{tag}.cir"
        d.write_text(leakage.deck(spec, cor, sub, nl, vec, held)[0])
        decks[f"leak_{tag}"] = d
    with ThreadPoolExecutor(max_workers=NGSPICE_WORKERS) as ex:
        futs = {k: ex.submit(run_ngspice, d, workdir) for k, d in decks.items()}
        results = {k: f.result() for k, f in futs.items()}
    by_index = dict(zip((k for k, a in enumerate(spec.arcs) if a.type == "combinational"),
                        timing.parse(spec, cor, results["timing"], decks["timing"])))
    powers = []
    if tri:
        ts_arcs, powers = threestate.parse(spec, cor, results["tsenable"], decks["tsenable"],
                                           results["tsdisable"], decks["tsdisable"])
        by_index.update(ts_arcs)
    arcs = [by_index[k] for k in range(len(spec.arcs))]
    caps = capacitance.parse(spec, results["cap"], decks["cap"])
    leak = [leakage.parse(spec, cor, nl, vec, results[f"leak_{leakage.tag(vec, held)}"],
                          decks[f"leak_{leakage.tag(vec, held)}"], held) for vec, held in states]
    cd = CellData(spec, cor, nl.path, kit.MODEL_LIB, corners.SLEWS, corners.LOADS, arcs, caps, leak,
                  time.monotonic() - t0, workdir, powers)
    probs = check_monotone(cd)
    if probs:
        raise CheckError(f"{cell} {corner}: tables fail physics checks: " + "; ".join(probs))
    return cd
