"""Independent re-simulation of Liberty figures with ngspice.

This bench re-measures single points of a cell's Liberty (delay and transition tables, input pin
capacitance, internal energy tables, per-state leakage) from the cell's SPICE netlist, with decks,
measurement methods and a Liberty reader of its own. It shares no code with the characterization
step (amstick.characterize) or the project's Liberty reader and writer (amstick.formats.liberty) on purpose:
a figure that both agree on was obtained twice by different means. It takes from elsewhere only facts (the
kit's model library from amstick.kit; a corner's model section, voltage and temperature from amstick.corners), the
cell definitions (amstick.cells, data) and the process runner (amstick.tools.ngspice, amstick.tools.opensta,
amstick.tools.runner); the routed block's points are given by the caller (block_points of the block specification).

Reads the netlist, the Liberty file and the kit's models; writes, per check, decks, logs and run folders under
<workdir>/<check>_<corner>/. docs/resim.md states every method, definition and tolerance and the reasons for them.

The parts, by role:
    setup        the corner, tolerances and bench constants
    results      Item, Result, allowances and the bench's own sanity checks
    libreader    the Liberty reader and Liberty boolean expressions
    netlist      the .subckt reader
    bench        deck heads, the ngspice run, reading printed values
    transitions  delays, transitions, internal energy (measure, compare)
    capacitance  input pin capacitance (measure, compare)
    leakage      leakage per input state (measure, compare; a floating output held at 0 and at 1)
    threestate   the drive table (three_state, function), enable and disable arcs, the enable pin's energy
    blockpoint   each combinational arc at the routed block's points against OpenSTA's figures there
    cell         one cell, every entry type: resim_cell, measure_cell, compare_cell, the coverage check

Public calls (all raise util.CheckError when a figure cannot be obtained; a comparison that does not
agree is returned as a Result with passed == False). `corner` is a name in amstick.corners (tt, ss) or a
corners.Corner:

    resim_arc(netlist, liberty, cell, pin_in, pin_out, corner, workdir, point=(i, j))
    resim_internal_power(netlist, liberty, cell, pin_in, pin_out, corner, workdir, point=(i, j))
    resim_capacitance(netlist, liberty, cell, pin, corner, workdir)
    resim_leakage(netlist, liberty, cell, corner, workdir, floating=None)
    resim_three_state(netlist, liberty, cell, pin_en, pin_out, corner, workdir, points, sides, enable_edge)
    resim_block(netlist, liberty, cell, pin_in, pin_out, corner, workdir, block, other_inputs=None)
    resim_cell(netlist, lib, cell, corner, workdir, points, block) -> list[str]     (failure lines; [] = pass)

`block` is a list of (input transition s, output load F): block_points(spec) of the block specification as
amstick.block.spec.read_spec() returns it, passed in by the caller.

resim_cell reads the cell's definition through amstick.cells (which inputs to hold, and at what) and writes
<workdir>/resim_report.txt.

Each is measure_*() followed by compare_*(), so one simulation can be judged against several
Liberty files (the tests do this with damaged copies).
"""
from __future__ import annotations

from amstick.verify.resim.setup import (AC_FREQ, AC_STEPS, CAP_LOAD, CAP_R, CAP_RC_REL, CAP_REF, CAP_REF_TOL,  # noqa: F401
                                        CAP_REL, ENERGY_ABS, ENERGY_REL, LEAK_ABS, LEAK_OPTIONS, LEAK_REL,
                                        LEAK_WAYS_REL, MODEL_LIB, SETTLE_FIXED, SETTLE_PER_F, SETTLE_TOL, STATE_TOL,
                                        T_START, TIMING_ABS, TIMING_REL, TRAN_TMAX, conditions)
from amstick.verify.resim.results import (AttrItem, Item, Result, cap_allowance, cap_rc_allowance, check_ac,  # noqa: F401
                                          check_leak_ways, check_level, check_reference, energy_allowance,
                                          leak_allowance, timing_allowance, worst_item)
from amstick.verify.resim.libreader import (LOAD_VARS, TRANSITION_VARS, Group, Liberty, Table,  # noqa: F401
                                            eval_bool, parse_liberty, state_of)
from amstick.verify.resim.netlist import Element, Subckt, read_subckt  # noqa: F401
from amstick.verify.resim.bench import (_check_liberty_conditions, _header, _instance, _model_section,  # noqa: F401
                                        _pin_roles, _setup, _values, control, run_ngspice)
from amstick.verify.resim.transitions import (ArcMeasurement, Setup, _arc_setup, _check_setup,  # noqa: F401
                                              _ramp_time, compare_arc, compare_internal_power,
                                              measure_transitions, resim_arc, resim_internal_power)
from amstick.verify.resim.capacitance import (CapMeasurement, compare_capacitance,  # noqa: F401
                                              measure_capacitance, resim_capacitance)
from amstick.verify.resim.leakage import (_BSIM4_ASK, LeakMeasurement, _bsim4_terminals,  # noqa: F401
                                          _mos_type, compare_leakage, measure_leakage, resim_leakage)
from amstick.verify.resim.threestate import (DISABLE, ENABLE, DriveMeasurement, ThreeStateMeasurement,  # noqa: F401
                                             compare_function, compare_three_state, compare_three_state_attr,
                                             expected_sense,
                                             measure_drive, measure_three_state, resim_three_state)
from amstick.verify.resim.blockpoint import (BLOCK_CHECK, STA_ERRORS, block_points, block_positions,  # noqa: F401
                                             compare_block, measure_block, one_instance_netlist, parse_dcalc,
                                             resim_block, sta_figures)
from amstick.verify.resim.cell import (BETWEEN, KNOWN, CellMeasurement, compare_cell, compare_coverage,  # noqa: F401
                                       compare_leakage_more, compare_timing_groups, enable_setup, failures,
                                       measure_cell, report, resim_cell, side_states)
