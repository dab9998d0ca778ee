"""What every characterization bench shares: the measurement thresholds, the deck frame, the ngspice settings
and the one way a deck is run and its printed values read.

Reads the deck frame amstick/tools/tcl/charz_bench.sp (filled by amstick.tools.runner.script) and the model
library named by amstick.kit; writes nothing itself. `run_ngspice` runs a deck through amstick.tools.ngspice
(one run folder per process, num_threads=1, the AMSTICK_DONE end marker, exit status and error lines checked
in amstick.tools.runner) and returns every `name = value` the deck printed. Corners, supplies and table
indices come from amstick.corners only.
"""
from __future__ import annotations

import math
from pathlib import Path

from amstick import corners, kit
from amstick.corners import Corner
from amstick.characterize.spec import CellSpec
from amstick.tools import ngspice, runner
from amstick.util import CheckError

# Measurement thresholds, in percent of the supply; written into the Liberty header
DELAY_PCT = 50.0
SLEW_LO_PCT = 20.0
SLEW_HI_PCT = 80.0

SETTLE_TOL = 0.01           # an output within 1 % of the supply counts as at its rail

# The kit's recommended ngspice settings; amstick.tools.ngspice adds num_threads=1 to every run's .spiceinit
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"

# Error lines: the ngspice wrapper's, and wider ones of this bench (any line starting "error" or "fatal", any
# "failed", in any case), as the characterization has checked them since it was written
ERRORS = tuple(ngspice.ERRORS) + (r"(?i)^\s*(error|fatal)\b", r"(?i)failed")

TEMPLATE = "charz_bench.sp"


def deck_text(title: str, corner: Corner, subckt_file: Path, circuit: list[str], analyses: list[str]) -> str:
    """A whole deck: the frame of amstick/tools/tcl/charz_bench.sp around the circuit and control lines."""
    return runner.script(TEMPLATE, TITLE=title, MODEL_LIB=kit.MODEL_LIB, SECTION=corner.section,
                         SUBCKT=subckt_file, TEMP=f"{corner.temp:g}", CIRCUIT="\n".join(circuit),
                         ANALYSES="\n".join(analyses))


def node(pin: str) -> str:
    return pin.lower() if pin in corners.SUPPLIES else f"n_{pin.lower()}"


def supply_sources(corner: Corner, prefix: str = "") -> list[str]:
    return [f"V{prefix}{p} {prefix.lower()}{p.lower()} 0 {corners.supply_voltage(p, corner):g}"
            for p in corners.SUPPLIES]


def instance(spec: CellSpec, name: str, subckt: str, nodemap: dict[str, str]) -> str:
    return f"{name} {' '.join(nodemap[p] for p in spec.ports)} {subckt}"


def run_ngspice(deck: Path, cwd: Path) -> dict[str, float]:
    """Run one deck in batch mode in its own run folder under `cwd`; return every `name = value` it printed.
    A non-zero exit, an error line or a missing end marker raises CheckError (amstick.tools.runner)."""
    r = ngspice.run(deck, cwd, spiceinit=SPICEINIT, errors=ERRORS)
    return ngspice.printed_values(r.output)


def need(vals: dict[str, float], name: str, deck: Path) -> float:
    if name not in vals:
        raise CheckError(f"{deck}: result {name} missing (measurement failed?)")
    x = vals[name]
    if not math.isfinite(x):
        raise CheckError(f"{deck}: result {name} is not finite")
    return x
