"""Place and route of a small block of amstick cells with OpenROAD-flow-scripts, and sign-off on it.

A facade: every name of the block flow, as other modules and the tests use them (`from amstick.block import
flow; flow.run_block(...)`), taken from the modules that hold them. Reads and writes nothing itself; see each
module's docstring:

- amstick.block.platform: the platform copy of the flow's sky130hs platform with the amstick cells, the design
  config, the skipped flow steps (SKIPS), the cells' views and the Liberty files;
- amstick.block.spec: the block specification (docs/block-spec.md), the SDC and the RC setup, and their comparison;
- amstick.block.def_read: the DEF reader (and a DEF written from an .odb by openroad);
- amstick.block.taps: the tap policy's distances and the tap check per row;
- amstick.block.reference: the LVS reference (the flow's Verilog with the cells' CDL);
- amstick.block.nets: the nets' drivers, the nets with more than one driver, the flow's netlist against the block's;
- amstick.block.outputs: the flow's step summary, final-report figures, route counts and warnings;
- amstick.block.sta: sign-off STA (OpenSTA) at each sign-off corner;
- amstick.block.signoff: the sign-off on the flow's result (taps, figures, STA, Magic and KLayout DRC, LVS);
- amstick.block.report: the block's report;
- amstick.block.run: the whole run (run_block) and the command line.

Every program runs through amstick.tools (orfs, magic, netgen, opensta, and amstick.signoff's DRC and
extraction), with the Tcl it runs kept in amstick/tools/tcl/flow_*.tcl.
"""
from __future__ import annotations

import sys

from amstick.block.def_read import DefData, Row, def_of, read_def
from amstick.block.nets import (KEPT_MARKER, check_kept, compare_netlists, drivers, kept_line, kept_lines,
                                shared_nets, through_pairs)
from amstick.block.outputs import (METRICS, failed_step, flow_summary, log_warnings, peak_memory, read_metrics,
                                   route_log_counts, step_digests)
from amstick.block.platform import (BLOCK_SRC, CELL_OUTLINE_LAYER, CORES_VARIABLE, DESIGN, FLOW_SRC, KIT_FILES,
                                    KIT_PLATFORM, LYT_KEYS, NUM_CORES, OR_SEED, OWN_PLATFORM_FILES, PLATFORM,
                                    PLATFORM_SRC, SKIPS, SPEC, WELL_LAYERS, Skip, add_well_layers, build_platform,
                                    cell_views, find_liberty, find_view, fix_lyt, lef_macros, merge_lef, num_cores,
                                    prepare_cell_views, unmet_lines, write_config)
from amstick.block.reference import VModule, cdl_subckts, global_connections, read_verilog, reference_spice
from amstick.block.report import write_report
from amstick.block.run import BlockResult, main, run_block
from amstick.block.signoff import (DRAWING_DATATYPE, PIN_DATATYPE, ROUTING_GDS_LAYERS, SignOff, gds_pins_to_drawing,
                                   gds_to_mag, judge_final_report, run_lvs, signoff)
from amstick.block.spec import (CORNER_USES, INPUT_ROWS, OUTPUT_ROWS, SPEC_CLOCK, SPEC_DERATE, SPEC_IO, SPEC_LIMIT,
                                TEXT_KEYS, Corner, Key, Spec, check_corners_against_spec, check_ports_against_spec,
                                check_sdc_against_spec, compare_values, config_value, flow_corner, netlist_ports,
                                parse_sdc, parse_set_rc, read_spec)
from amstick.block.sta import STA_LIMITS, StaResult, parse_sta_log, sta_corner
from amstick.block.taps import TapCheck, check_taps, count_taps, judge_taps, tap_distance, tap_end_gap

__all__ = [
    "DefData", "Row", "def_of", "read_def",
    "METRICS", "failed_step", "flow_summary", "log_warnings", "peak_memory", "read_metrics", "route_log_counts",
    "step_digests",
    "KEPT_MARKER", "check_kept", "compare_netlists", "drivers", "kept_line", "kept_lines", "shared_nets",
    "through_pairs",
    "BLOCK_SRC", "CELL_OUTLINE_LAYER", "CORES_VARIABLE", "DESIGN", "FLOW_SRC", "KIT_FILES", "KIT_PLATFORM", "LYT_KEYS",
    "NUM_CORES", "OR_SEED",
    "OWN_PLATFORM_FILES", "PLATFORM", "PLATFORM_SRC", "SKIPS", "SPEC", "WELL_LAYERS", "Skip", "add_well_layers",
    "build_platform", "cell_views", "find_liberty", "find_view", "fix_lyt", "lef_macros", "merge_lef", "num_cores",
    "prepare_cell_views", "unmet_lines", "write_config",
    "VModule", "cdl_subckts", "global_connections", "read_verilog", "reference_spice",
    "write_report",
    "BlockResult", "main", "run_block",
    "DRAWING_DATATYPE", "PIN_DATATYPE", "ROUTING_GDS_LAYERS", "SignOff", "gds_pins_to_drawing", "gds_to_mag",
    "judge_final_report", "run_lvs", "signoff",
    "CORNER_USES", "INPUT_ROWS", "OUTPUT_ROWS", "SPEC_CLOCK", "SPEC_DERATE", "SPEC_IO", "SPEC_LIMIT", "TEXT_KEYS",
    "Corner", "Key", "Spec", "check_corners_against_spec", "check_ports_against_spec", "check_sdc_against_spec",
    "compare_values", "config_value", "flow_corner", "netlist_ports", "parse_sdc", "parse_set_rc", "read_spec",
    "STA_LIMITS", "StaResult", "parse_sta_log", "sta_corner",
    "TapCheck", "check_taps", "count_taps", "judge_taps", "tap_distance", "tap_end_gap",
]

if __name__ == "__main__":
    sys.exit(main())
