"""What characterization returns: the tables of each arc, the pin capacitances and the leakage states of a
cell at one corner (CellData), the summaries taken from them, and the physics checks on the tables.

Reads and writes nothing. Units of every figure are the Liberty units amstick.formats.liberty writes:
time ns, capacitance pF, energy pJ (pF x V^2), leakage power nW, voltage V.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from amstick.corners import Corner
from amstick.characterize.spec import Arc, CellSpec
from amstick.util import CheckError

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


@dataclass
class ArcData:
    arc: Arc
    tables: dict[str, list[list[float]]]      # TIMING_TABLES + POWER_TABLES, [slew][load]


@dataclass
class LeakState:
    vector: dict[str, int]
    when: str
    source_nw: float                 # sum over supply, body and input sources of V x I (delivered)
    device_nw: float                 # sum over devices and terminals of V x I (into the device)
    source_currents: dict[str, float] = field(default_factory=dict)   # A, into the source's + node


@dataclass
class CellData:
    spec: CellSpec
    corner: Corner
    netlist: Path
    model_lib: Path
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    arcs: list[ArcData]
    pin_caps: dict[str, tuple[float, float]]      # pin -> (rise, fall) pF
    leakage: list[LeakState]
    runtime_s: float = 0.0
    workdir: Path | None = None

    @property
    def name(self) -> str:
        return self.spec.name

    @property
    def area(self) -> float:
        return self.spec.area

    @property
    def cell_leakage_power(self) -> float:
        return cell_leakage_power(self.leakage)

    @property
    def max_leakage_state(self) -> LeakState:
        return max_leakage_state(self.leakage)


def cell_leakage_power(states: list[LeakState]) -> float:
    """cell_leakage_power is the MEAN over the input states (each state equally likely), nW."""
    if not states:
        raise CheckError("no leakage states")
    return sum(s.source_nw for s in states) / len(states)


def max_leakage_state(states: list[LeakState]) -> LeakState:
    """The state with the GREATEST leakage (source-side figure)."""
    if not states:
        raise CheckError("no leakage states")
    best = states[0]
    for s in states[1:]:
        if s.source_nw > best.source_nw:
            best = s
    return best


def check_monotone(cd: CellData) -> list[str]:
    """Physics checks on the tables: delay and transition grow with output load (strictly);
    output transition grows with input transition at the smallest load; pin capacitances positive.
    Returns a list of problems (empty when all hold)."""
    probs = []
    for ad in cd.arcs:
        tag = f"{cd.name} {ad.arc.related}->{ad.arc.pin}"
        for t in TIMING_TABLES:
            tab = ad.tables[t]
            for i, row in enumerate(tab):
                for j in range(1, len(row)):
                    if not row[j] > row[j - 1]:
                        probs.append(f"{tag} {t}: not increasing with load at slew index {i} "
                                     f"({row[j - 1]} -> {row[j]})")
        for t in ("rise_transition", "fall_transition"):
            tab = ad.tables[t]
            col = [tab[i][0] for i in range(len(tab))]
            for i in range(1, len(col)):
                if not col[i] > col[i - 1]:
                    probs.append(f"{tag} {t}: not increasing with input transition at load index 0 "
                                 f"({col[i - 1]} -> {col[i]})")
            for row in tab:
                for v in row:
                    if not v > 0:
                        probs.append(f"{tag} {t}: non-positive transition {v}")
    for pin, (r, f) in cd.pin_caps.items():
        if not (r > 0 and f > 0):
            probs.append(f"{cd.name} pin {pin}: non-positive capacitance ({r}, {f})")
    return probs
