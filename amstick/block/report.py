"""The block's report: am_chain_report.md in the run folder, from the run's own files.

Reads the BlockResult of amstick.block.run (the flow's summary, the floorplan hook's lines, the sign-off's
findings) and the flow's logs (warnings that bear on the library); writes <run folder>/am_chain_report.md.
"""
from __future__ import annotations

from pathlib import Path
from typing import TYPE_CHECKING

from amstick.block.outputs import METRICS, log_warnings
from amstick.block.platform import DESIGN, NUM_CORES, OR_SEED, PLATFORM, SKIPS
from amstick.block.sta import STA_LIMITS

if TYPE_CHECKING:
    from amstick.block.run import BlockResult


def write_report(res: BlockResult) -> Path:
    """The block's report (markdown) in the run folder."""
    L = [f"# {DESIGN}: place and route with OpenROAD-flow-scripts, and sign-off", ""]
    L += ["Written by amstick.block.run.run_block from this run's files.", "",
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
          "new layers (3/0, 5/0, 7/2, ...) instead of li1..met5; and its cell outline layer is prBoundary.boundary "
          "(235/4, as in the flow's sky130hd file): the kit's file names OUTLINE, which its layer map lacks, and the "
          "die outline went to a new layer 14/0 that Magic reported as an error while reading the GDS",
          *[f"- {c} {k}: {v}" for c, views in sorted(res.views.items()) for k, v in sorted(views.items())],
          ""]
    if res.steps:
        L += ["## Steps run", "", "| step | elapsed s | peak memory MB |", "|---|---|---|"]
        L += [f"| {s} | {e:g} | {m:g} |" for s, e, m in res.steps]
        L.append("")
    L += ["## Steps not run", "",
          "The library (amstick.cells) has no buffer, no tie cell and no antenna diode. These steps of the flow "
          "were taken out, each for the reason given:", ""]
    L += [f"- {s.step}: taken out by {s.how}. Reason: {s.reason}." for s, _ in SKIPS]
    L += ["", f"Skip lines found in the flow's logs: {', '.join(res.skips_seen) or 'none'}.", "",
          "Kept: the floorplan's eliminate_dead_logic (2_1, no flow variable skips it) keeps one driver of each "
          "net only; the PRE_FLOORPLAN_TCL hook (flow/block/keep_shared_drivers.tcl) marks every driver of a net "
          "with more than one driver dont-touch while it runs, which it keeps. Its lines in the floorplan log:", "",
          *[f"- {k}" for k in res.kept or ["none"]], "",
          "Also not run: metal density fill (6_1_fill copies the routed design: the flow's default); the "
          "flow's `make drc` and `make lvs` (the sky130hs platform has no KLayout deck or CDL for them); the "
          "sign-off below replaces them.", ""]
    logs_dir = res.workdir / "logs" / PLATFORM / DESIGN / "base"
    warns = log_warnings(logs_dir) if logs_dir.is_dir() else {}
    if warns:
        L += ["## Flow warnings about the library", "", "| count | warning |", "|---|---|"]
        L += [f"| {n} | {k} |" for k, n in sorted(warns.items())]
        L.append("")
        if any(k.startswith("ODB") for k in warns):
            L.append("ODB-0176/ODB-0034: OpenROAD dropped pin shapes of the cells' LEF on layers the platform's "
                     "technology LEF does not define (the platform copy adds nwell and pwell; see "
                     "amstick.block.platform.add_well_layers), and listed the pins left without a shape.")
        if any(k.startswith("ODB-0383") for k in warns):
            L.append("ODB-0383: an instance left dont-touch was skipped in the flow's global connections (its "
                     "power pins); the floorplan hook makes the drivers of a shared net dont-touch only while "
                     "eliminate_dead_logic runs.")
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
              "## Nets with more than one driver", "",
              "The flow's 6_final.v against the block's netlist (flow/block/am_chain.v): "
              + ("the same ports, instances, cells and connections (6_final.v holds no tap or fill cell)."
                 if not so.netlist_diffs else f"{len(so.netlist_diffs)} differences (in the result below)."), "",
              "| net | drivers in 6_final.v |", "|---|---|",
              *[f"| {n} | {' '.join(d)} |" for n, d in sorted(so.shared_nets.items())], "",
              "Worst path through each driver's input and output at each sign-off STA corner (slack in ns):", "",
              "| corner | through | max slack | max path | min slack | min path |", "|---|---|---|---|---|---|",
              *[f"| {r.corner} | {a} {b} | " + " | ".join(
                  "none | -" if r.through[(a, b, k)] is None else
                  f"{r.through[(a, b, k)][0]:.3f} | {r.through[(a, b, k)][1]} to {r.through[(a, b, k)][2]}"
                  for k in ("max", "min")) + " |"
                for r in so.sta for a, b in dict.fromkeys((a, b) for a, b, _ in r.through)], "",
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
