# Sign-off checks

## LVS, extraction and the LEF view

Three modules: `amstick.extract` (netlists from the Magic layout), `amstick.lvs` (netgen with the kit's
setup, plus a port-order compare) and `amstick.lef` (the LEF view: written by Magic, judged against the
layout, committed copy compared with a fresh one). Every check that cannot run raises `CheckError`: a
missing tool, file or report section is a failure, never a pass.

### Extraction

- `extract_lvs(mag_dir, cell, workdir)` runs Magic in batch with the kit's magicrc:
  `extract path <workdir>; extract all; ext2spice lvs; ext2spice` and returns `<workdir>/<cell>_lvs.spice`:
  one `.subckt` with X-cards named `sky130_fd_pr__nfet_01v8` / `sky130_fd_pr__pfet_01v8_hvt`, W and L in
  um (the kit magicrc sets `ext2spice scale off`).
- `extract_pex(mag_dir, cell, workdir)` does the same extraction with `ext2spice cthresh 0` and
  `ext2spice subcircuit top on`, not in lvs mode: the same devices plus every coupling and substrate
  capacitance Magic extracts, for ngspice. **It is C-only: no wire resistance.** The R+C netlist from
  `extresist` lists each net's capacitance to substrate with its coupling capacitance already folded in
  while still listing the coupling capacitors (toolchain notes, section "Magic", item "Parasitics"), so it
  overstates C; a delay from `extract_pex` is a C-only figure and is to be labelled so.
- The cell's folder goes first on Magic's search path and `extract path` is the work folder, so no .ext
  lands beside the source .mag or beside a kit cell. The work folder may not be the layout's folder.
- A run fails when: the .mag is missing; Magic's log lacks the end-of-script sentinel; the log has an
  error line, "Creating new cell" or "couldn't be read"; any cell was read from a folder other than the one
  given (Magic silently loads a kit cell of the same name when a subcell is missing locally); the netlist
  is missing, has no `.subckt` for the cell, no `.ends` or no ports. An old netlist in the work folder is
  deleted before each run.
- Port order: Magic orders the `.subckt` ports by the labels' `port N` indices. `extract_*` read that order
  from the .mag (a name with two indices or an index used twice fails) and fail if the `.subckt` line
  differs from it.

### LVS

`lvs(layout_spice, cdl, cell, workdir) -> LvsResult(ok, reasons, report)` runs

    netgen -batch lvs "layout.spice cell" "ref.cdl cell" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl out.txt -json

Netgen's exit status is 0 whatever happens, and with a missing file or a wrong cell name it writes no
report. So:

- both `.subckt` headers are read before netgen runs (missing file or cell: `CheckError`); the report is
  deleted before the run and a run that leaves none is a `CheckError`;
- the verdict is the text after the **last** "Final result:". It passes only on exactly
  "Circuits match uniquely." with no "Property errors were found" after it. No "Final result:" or nothing
  after it: `CheckError`. Any other verdict fails, with netgen's lines on disconnected nodes, port errors
  and per-device property differences (e.g. `w circuit1: 0.65 circuit2: 0.6434 (delta=1.02%, cutoff=1%)`)
  as reasons;
- then the port order of the layout's `.subckt` line is compared with the CDL's. Netgen matches pins by
  name and does not flag two ports swapped in a `.subckt` line (the test suite runs netgen alone on such a
  swap and it reports a match, on the layout side and on the CDL side). Any difference fails and names the
  positions and ports.

The kit's netgen setup compares MOSFET W and L with `tolerance {l 0.01} {w 0.01}`: 1 % of the difference
relative to the mean of the two values. Measured on am_inv_1 by the tests (each value put in a copy of the
CDL, for the pull-down and the pull-up, W and L, above and below the drawn value): 0.77 % and 0.995 % pass;
1.005 % and 1.07 % fail with "Property errors were found". Those failing copies pass the port-order compare
and the LEF check.

### LEF

- `write_lef(mag_dir, cell, workdir)`: Magic `lef write <workdir>/<cell> -toplayer`, the kit's MACRO style
  (each pin's geometry on its top layer; the li1 rails go to OBS). Plain `lef write` folds the power
  straps into the pins; `-pinonly` and `-hide` give views unfit for placement; neither is used. The output
  must parse (below) or the call fails.
- `check_lef(lef, mag, cell, site=SITE_NAME, cls=None) -> LefResult(ok, reasons)` reads the LEF (only the
  statements Magic writes; any other line is a `CheckError`) and the cell's .mag, and judges:
  MACRO and FOREIGN name the cell; CLASS is CORE (CORE WELLTAP for the template's tap cell, CORE SPACER for
  its fill cell); SITE is the template's (`unit`); the .mag's FIXED_BBOX starts at 0 0, ORIGIN is 0 0 and
  SIZE equals FIXED_BBOX; the LEF pins are exactly the .mag's port labels; every pin has at least one RECT;
  every pin RECT lies wholly on layout shapes of the same layer that belong to the net carrying that pin's
  label. Nets are traced in the .mag with the connectivity of the kit's Magic technology file (its `types`,
  `contact`, `aliases`, `connect` and `lef` sections: contacts join their residue layers, wells join their
  taps), not with Magic's extractor. The .mag is read rather than the GDS because pwell, the layer of VNB,
  is not a drawn GDS layer. A RECT off the 0.005 um grid, a LEF layer the technology does not name, a
  subcell (`use`) in the .mag or a .mag without FIXED_BBOX is a `CheckError`.
- `lef_equal(committed, regenerated)`: the two texts compared after dropping comments, blank lines and
  runs of blanks; `lef_diff` gives the unified diff.

### Tests (tests/test_extract.py, tests/test_lvs.py, tests/test_lef.py)

All run on our cells built by `gen.build_layout` into pytest's temporary folders; every damaged input is a
copy made by a function in the test (a deliberate test bug), never a switch in the product.

- Extraction: devices, ports, sizes in um; the C-only netlist has capacitors and no resistors and the same
  devices; no .ext beside the layout; a subcell only the kit has is refused and its .ext stays in the work
  folder; port indices swapped in the .mag give a swapped `.subckt` line; missing .mag, Magic missing on
  PATH, a garbled .mag, a script stopped before its sentinel, no netlist written, a stale netlist, a layout
  without port labels: all fail.
- LVS: the undamaged cell passes. The poly contact of A replaced by poly + li1 fails ("disconnected node:
  A"); all diffusion contacts of one node replaced by diffusion + li1 (pull-down and pull-up drain to Y,
  pull-down source to VGND, pull-up source to VPWR) fail. W and L of each device just inside and just past
  the tolerance on each side, as above. Ports swapped (A/Y, VNB/VPB) on the layout side and on the CDL side
  fail by the port-order compare alone, and netgen alone passes them. Stored netgen reports in
  tests/cases/lvs/ (match, property error, pin-matching failure) are read as they are, truncated, stripped
  of "Final result", and concatenated in both orders (the last verdict counts). Missing layout netlist,
  missing or empty CDL, missing netgen setup, wrong cell name, netgen missing on PATH, a stale report, one
  device too many: all fail.
- LEF: the LEFs of am_inv_1, am_tap_1 and am_fill_1 pass. Each pin of each cell moved by one grid step
  (0.005 um) in each of the four directions fails, naming that pin alone; a pin put on another net's li1,
  into empty space, or declared on the wrong layer fails; a pin with no RECT, a missing pin, SIZE one step
  off in width or height (each way), width and height exchanged, a wrong SITE, CLASS, ORIGIN or FOREIGN
  fail. Truncated LEF, no END LIBRARY, an unknown statement, an off-grid RECT, an unknown layer, a wrong
  MACRO name, missing LEF/.mag, a GDS given instead of the .mag, a truncated .mag, no FIXED_BBOX, a missing
  technology file, Magic missing on PATH for `write_lef`: all raise. A moved pin leaves LVS passing.
- `test_committed_lef_equals_regenerated` compares labs/<cell>/<cell>.lef with a fresh `write_lef`; it
  fails while those files are not committed.

Run: `.venv/bin/python -m pytest -q tests/test_extract.py tests/test_lvs.py tests/test_lef.py`
(about 16 s on this machine).

### Not run here

- netgen LVS of am_tap_1 and am_fill_1: netgen reports "Not checked" for a cell with no devices, so the main
  job (amstick.pipeline.physical_lvs) compares their extracted netlist with their CDL directly: no device on
  either side, the same ports in the same order. Their connection to the rails is checked by the routed
  block's LVS.
- Hierarchical layouts: `check_lef` refuses a .mag with subcells; extraction reads them but the tests use
  flat cells only.
