# Function-check cases (tests/test_funcsim.py)

`am_latz_1_faults.json`: faults planted in a copy of am_latz_1's CDL (its schematic netlist, whose node names
are the Hdl21 module's) for the latch sequence of `amstick.verify.funcsim`: D and GATE swapped at the ports,
the feedback cut from the storage node (the latch forgets in the long hold), and an output stage whose enable
devices are tied on (it never lets go). Each must fail the check; the test applies the edits to the CDL as it
is committed, so a change of the netlist that the edits no longer fit fails the test instead of passing it.
