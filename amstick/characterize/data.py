"""What characterization returns: the tables of each arc, the internal energy of each three-state case, the
pin capacitances and the leakage states of a cell at one corner (CellData), the summaries taken from them (the
Liberty leakage entry of each input state, the mean, the greatest state), and the physics checks on the tables.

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
# the tables of each arc type (a disable arc has no output transition: the output goes to high impedance)
ARC_TABLES = {"combinational": TIMING_TABLES + POWER_TABLES, "three_state_enable": TIMING_TABLES,
              "three_state_disable": ("cell_rise", "cell_fall")}


@dataclass
class ArcData:
    arc: Arc
    tables: dict[str, list[list[float]]]      # ARC_TABLES[arc.type], [slew][load]


@dataclass
class WhenPower:
    """Internal energy of a related pin with the other inputs at `side` (Liberty internal_power with `when`):
    a three-state case, rise_power and fall_power named by the output's edge (Z->1 and 0->Z rise)."""
    related: str
    pin: str
    when: str
    side: tuple[tuple[str, int], ...]
    tables: dict[str, list[list[float]]]      # POWER_TABLES, [slew][load]


@dataclass
class LeakState:
    vector: dict[str, int]
    when: str
    source_nw: float                 # sum over supply, body, input (and output-holding) sources of V x I
    device_nw: float                 # sum over devices and terminals of V x I (into the device)
    source_currents: dict[str, float] = field(default_factory=dict)   # A, into the source's + node
    held: dict[str, int] = field(default_factory=dict)   # outputs at high impedance, held by an ideal source


@dataclass
class LeakEntry:
    """The Liberty leakage_power entry of one input state: its figure is the LARGER over the state's
    measurements (a high-impedance output held at 0 and at 1), and both stay with it."""
    when: str
    states: list[LeakState]

    @property
    def value_nw(self) -> float:
        return max(s.source_nw for s in self.states)

    def held_nw(self, level: int) -> float | None:
        hits = [s.source_nw for s in self.states if s.held and set(s.held.values()) == {level}]
        return hits[0] if hits else None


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
    powers: list[WhenPower] = field(default_factory=list)    # internal energy of the three-state cases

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
    def leakage_entries(self) -> list[LeakEntry]:
        return leakage_entries(self.leakage)

    @property
    def max_leakage_state(self) -> LeakState:
        return max_leakage_state(self.leakage)


def leakage_entries(states: list[LeakState]) -> list[LeakEntry]:
    """One entry per input state, in the order the states come: a state measured more than once (a
    high-impedance output held at 0 and at 1) gives one entry whose figure is the larger of them."""
    if not states:
        raise CheckError("no leakage states")
    out: dict[str, LeakEntry] = {}
    for s in states:
        out.setdefault(s.when, LeakEntry(s.when, [])).states.append(s)
    return list(out.values())


def cell_leakage_power(states: list[LeakState]) -> float:
    """cell_leakage_power is the MEAN over the input states (each state equally likely) of each state's
    Liberty figure (leakage_entries: the larger where an output was held at 0 and at 1), nW."""
    entries = leakage_entries(states)
    return sum(e.value_nw for e in entries) / len(entries)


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
    """Physics checks on the tables. Combinational and three_state_enable arcs: delay and transition grow with
    output load (strictly); output transition grows with input transition at the smallest load; transitions
    positive. three_state_disable arcs (measured with the output held by an ideal source, so the load plays no
    part): every delay positive and each row equal along the load axis. Every arc has exactly the tables of
    its type, each slews x loads. Pin capacitances positive. Returns a list of problems (empty when all hold)."""
    probs = []
    for ad in cd.arcs:
        tag = f"{cd.name} {ad.arc.related}->{ad.arc.pin}"
        want = ARC_TABLES.get(ad.arc.type)
        if want is None or set(ad.tables) != set(want):
            probs.append(f"{tag} {ad.arc.type}: tables {sorted(ad.tables)}, expected {sorted(want or ())}")
            continue
        if any(len(tab) != len(cd.slews) or any(len(r) != len(cd.loads) for r in tab) for tab in ad.tables.values()):
            probs.append(f"{tag} {ad.arc.type}: a table is not {len(cd.slews)} x {len(cd.loads)}")
            continue
        if ad.arc.type == "three_state_disable":
            tag += " (disable)"
            for t in ("cell_rise", "cell_fall"):
                for i, row in enumerate(ad.tables[t]):
                    if not all(v > 0 for v in row):
                        probs.append(f"{tag} {t}: non-positive delay at slew index {i} ({row})")
                    if any(v != row[0] for v in row):
                        probs.append(f"{tag} {t}: differs along the load axis at slew index {i} ({row})")
            continue
        if ad.arc.type == "three_state_enable":
            tag += " (enable)"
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
