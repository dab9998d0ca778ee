"""Simulation setup of the independent re-simulation: the corner it runs, its tolerances, its bench constants.

Reads the path of the kit's model library from amstick.kit and, for a corner, its model section, supply voltage
and temperature from amstick.corners (facts only: no method is taken from the characterization step or the
project's Liberty writer); writes nothing. docs/resim.md gives the reason for every tolerance and constant.
"""
from __future__ import annotations

from amstick import corners, kit
from amstick.util import CheckError

# --------------------------------------------------------------------------------------------
# Simulation setup
# --------------------------------------------------------------------------------------------

MODEL_LIB = kit.MODEL_LIB

# Tolerances (docs/resim.md gives the reasons)
TIMING_REL = 0.05              # 5 % of the re-simulated value ...
TIMING_ABS = 2e-12             # ... or 2 ps, whichever is larger
CAP_REL = 0.30                 # input capacitance by the AC method (one value for both edges): 30 %
CAP_RC_REL = 0.10              # input capacitance by the RC method (rise and fall apart): 10 %, so that a swap of
                               # rise_capacitance and fall_capacitance (14 % apart in lib/amstick__tt_025C_1v80.lib)
                               # is caught
ENERGY_REL = 0.15              # internal energy: 15 % of |re-simulated value| ...
ENERGY_ABS = 0.1e-15           # ... or 0.1 fJ, whichever is larger
LEAK_REL = 0.10                # leakage: 10 % of the re-simulated value ...
LEAK_ABS = 0.01e-12            # ... or 0.01 pW, whichever is larger
LEAK_WAYS_REL = 0.02           # the two leakage sums must agree within 2 % or the bench is broken

# Bench constants
T_START = 100e-12              # input edges start here (the circuit is at its DC state before)
CAP_R = 20e3                   # drive resistor of the RC capacitance bench
CAP_LOAD = 5e-15               # output load while the input capacitance is measured
CAP_REF = 2e-15                # linear reference capacitor driven by the same resistor
CAP_REF_TOL = 0.01             # the reference must come out within 1 % of R*C*ln(1/(1-x))
AC_FREQ = 1e6                  # small-signal frequency of the AC capacitance sweep
AC_STEPS = 180                 # DC bias steps across the swing (10 mV each at 1.8 V)
SETTLE_FIXED = 2e-9            # settling time after an input edge: 2 ns ...
SETTLE_PER_F = 1e5             # ... plus 100 kOhm x load
SETTLE_TOL = 0.001             # output within 0.1 % of VDD of its rail at the end of the window
STATE_TOL = 0.05               # DC output within 5 % of VDD of its logic value
TRAN_TMAX = 1e-12              # largest transient time step
LEAK_OPTIONS = ".option gmin=1e-18 abstol=1e-15"   # the leakage run's solver options (docs/resim.md)
# Three-state arcs (docs/resim.md, "Three-state arcs")
DIS_HOLD = 0.10                # disable bench: the output held by an ideal source 10 % of VDD off the rail it drives
DIS_FRAC = 0.10                # ... the disable delay ends where that source's current falls to 10 % of its value
DIS_MIN_I = 1e-6               # ... which must be at least 1 uA before the edge (else the output was not driven)
FLOAT_TOL = 0.25               # ... and after a disabling edge the floating output stays within 25 % of VDD of its
                               # level
                               # (the enable pin's edge couples onto it; docs/resim.md gives the figures)
DRIVE_ON_I = 1e-6              # drive table: an output that drives its net sources or sinks at least 1 uA into a
                               # source holding it at the opposite rail ...
DRIVE_OFF_I = 1e-9             # ... and a high-impedance output under 1 nA at either rail; between them is undecided


def conditions(corner) -> corners.Corner:
    """The corner a bench runs: a name known to amstick.corners (else CheckError), or a Corner as it is."""
    if isinstance(corner, corners.Corner):
        return corner
    if not isinstance(corner, str):
        raise CheckError(f"bad corner {corner!r}")
    return corners.get(corner)
