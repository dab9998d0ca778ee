# Netgen LVS reports used by tests/test_lvs.py

Reports written by Netgen 1.5.321 (`netgen -batch lvs ... sky130A_setup.tcl out.txt -json`) for am_inv_1
built by `gen.build_layout`, extracted by `extract.extract_lvs`, against labs/am_inv_1/am_inv_1.cdl:

- `match.txt`: the undamaged cell ("Final result: Circuits match uniquely.").
- `property_w.txt`: a copy of the CDL with the pull-down's w set to 0.6434 (1.02 % from 0.65):
  "Circuits match uniquely." followed by "Property errors were found."
- `pin_fail.txt`: a copy of the layout with the poly contact of input A replaced by poly and li1:
  "disconnected node: A", "Final result: Top level cell failed pin matching."

The tests read them as they are and also cut, strip and concatenate them to make garbled reports.

Written on 2026-12-18 by `amstick.signoff.lvs.lvs` (netgen 1.5.321 through amstick.tools.netgen, script
amstick/tools/tcl/netgen_lvs.tcl), the layout netlists from `extract.extract_lvs` of the cells built by the
test session:

- `device_extra.txt` (report): am_inv_1 against a copy of its CDL with one more device on a new net
  (`XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15`): "Number of devices: 2 **Mismatch** |
  Number of devices: 3 **Mismatch**", nets 6 against 7, "Final result: Top level cell failed pin matching."
- `tap_not_checked_log.txt` (netgen's log, not its report): am_tap_1 against labs/am_tap_1/am_tap_1.cdl: the
  report has no "Subcircuit summary"; the log's "Contents of circuit 1/2" blocks give 0 devices and 0 nets
  on each side.

The tests read the counts from them (`lvs.netgen_counts`).
