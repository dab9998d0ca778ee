# Netgen LVS reports used by tests/test_lvs.py

Reports written by Netgen 1.5.321 (`netgen -batch lvs ... sky130A_setup.tcl out.txt -json`) for am_inv_1
built by `gen.build_layout`, extracted by `extract.extract_lvs`, against labs/am_inv_1/am_inv_1.cdl:

- `match.txt`: the undamaged cell ("Final result: Circuits match uniquely.").
- `property_w.txt`: a copy of the CDL with the pull-down's w set to 0.6434 (1.02 % from 0.65):
  "Circuits match uniquely." followed by "Property errors were found."
- `pin_fail.txt`: a copy of the layout with the poly contact of input A replaced by poly and li1:
  "disconnected node: A", "Final result: Top level cell failed pin matching."

The tests read them as they are and also cut, strip and concatenate them to make garbled reports.
