"""Sign-off on the flow's result: the flow's netlist against the block's, taps, the final report's figures,
sign-off STA (with the paths through each driver of a net with more than one driver), Magic drc(full), the kit's
KLayout deck and netgen LVS on the merged GDS.

Reads the flow's results (6_final.def, .gds, .v, .spef), its logs (6_report.json, 5_2_route.log), the block's
netlist (flow/block/am_chain.v), the platform's pdn.tcl and the cells' CDL; writes, under the sign-off folder: mag/
(the GDS read into Magic by amstick.signoff.extract.gds_to_mag), magic/, magic_drc/, klayout_drc/ and the
GDS with its pin shapes drawn, extract/, lvs/ (reference SPICE, netgen report and log) and sta/. Magic and netgen
run through amstick.tools.magic and amstick.tools.netgen here; the DRC runs and the extraction are amstick.signoff's
(drc, extract). Findings are in SignOff.problems; a step that cannot run is a CheckError.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from amstick.block.def_read import read_def
from amstick.block.nets import compare_netlists, shared_nets, through_pairs
from amstick.block.outputs import METRICS, read_metrics, route_log_counts
from amstick.block.platform import BLOCK_SRC, DESIGN
from amstick.block.reference import reference_spice
from amstick.block.sta import StaResult, sta_corner
from amstick.block.taps import TapCheck, count_taps, judge_taps
from amstick.layout import template
from amstick.signoff.extract import gds_to_mag
from amstick.tools import netgen
from amstick.util import require_file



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


@dataclass
class SignOff:
    taps: TapCheck | None = None
    magic_drc: object = None
    klayout_drc: object = None
    lvs_ok: bool | None = None
    lvs_reasons: list[str] = field(default_factory=list)
    lvs_report: Path | None = None
    sta: list[StaResult] = field(default_factory=list)
    netlist_diffs: list[str] = field(default_factory=list)       # the flow's netlist against the block's
    shared_nets: dict[str, list[str]] = field(default_factory=dict)   # net -> drivers, in the flow's netlist
    metrics: dict[str, float] = field(default_factory=dict)
    problems: list[str] = field(default_factory=list)


def run_lvs(layout: Path, ref: Path, workdir: Path) -> tuple[Path, str]:
    """netgen LVS (the kit's setup) of the block's layout netlist against the reference: (report, its text).
    The verdict is amstick.signoff.lvs.netgen_verdict's to read."""
    workdir = Path(workdir).resolve()
    got = netgen.lvs(require_file(Path(layout), "layout netlist of the block"), DESIGN,
                     require_file(Path(ref), "LVS reference of the block"), DESIGN,
                     workdir / f"{DESIGN}_lvs.txt", cwd=workdir, log=workdir / f"{DESIGN}_netgen.log")
    return got[0], got[1]


def judge_final_report(logs_dir: Path) -> tuple[dict[str, float], list[str]]:
    """The flow's final-report figures (6_report.json: worst setup and hold slack, max transition, capacitance and
    fanout violations) and its detailed-route and antenna counts (5_2_route.log), each judged against its limit
    (amstick.block.outputs.METRICS: a slack >= 0, a violation count 0): (figures, one problem per figure past
    its limit). A missing file, key or count is a CheckError (the readers')."""
    metrics = read_metrics(Path(logs_dir) / "6_report.json")
    problems = [f"final report: {words} = {metrics[key]:g}"
                for key, words, judge in METRICS if judge is not None and not judge(metrics[key])]
    n, a = route_log_counts(Path(logs_dir) / "5_2_route.log")
    metrics["route_drc"] = n
    if n:
        problems.append(f"detailed route: {n} DRC violations")
    metrics["antenna_nets"] = a
    if a:
        problems.append(f"antenna check: {a} net violations (the library has no antenna diode)")
    return metrics, problems


def signoff(results_dir: Path, logs_dir: Path, platform_dir: Path, cdl: dict[str, Path],
            workdir: Path, tap_max_distance: float, tap_end_distance: float,
            sta_libs: dict[str, Path] | None = None, sdc: Path = BLOCK_SRC / f"{DESIGN}.sdc",
            tap_width: float = template.SITE_W, verilog: Path = BLOCK_SRC / f"{DESIGN}.v") -> SignOff:
    """The flow's netlist against the block's (`verilog`), taps, final-report figures, sign-off STA, Magic
    drc(full), the KLayout deck and netgen LVS on the flow's result."""
    from amstick.signoff import drc
    from amstick.signoff import extract
    from amstick.signoff import lvs
    results_dir, workdir = Path(results_dir), Path(workdir)
    so = SignOff()
    final_def = require_file(results_dir / "6_final.def", "final DEF")
    final_gds = require_file(results_dir / "6_final.gds", "final merged GDS")
    final_v = require_file(results_dir / "6_final.v", "final Verilog")

    so.netlist_diffs = compare_netlists(require_file(Path(verilog), "block netlist"), final_v)
    so.problems += [f"flow netlist: {d}" for d in so.netlist_diffs]
    so.shared_nets = shared_nets(final_v)

    so.taps = judge_taps(count_taps(final_def), read_def(final_def).rows, tap_max_distance, tap_width,
                         tap_end_distance)
    so.problems += [f"taps: {p}" for p in so.taps.problems]

    so.metrics, found = judge_final_report(logs_dir)
    so.problems += found

    for corner, lib in (sta_libs or {}).items():
        r = sta_corner(corner, lib, final_v, results_dir / "6_final.spef", sdc, workdir / "sta",
                       through_pairs(final_v))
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
    report, text = run_lvs(layout, ref, workdir / "lvs")
    ok, reasons = lvs.netgen_verdict(text)
    if sorted(lay_ports) != sorted(ref_ports):
        reasons.append(f"ports: layout {lay_ports}, reference {ref_ports}")
    so.lvs_ok, so.lvs_reasons, so.lvs_report = ok and not reasons, reasons, report
    so.problems += [f"LVS: {r}" for r in reasons]
    return so
