"""Results of the independent re-simulation: compared figures, their allowances and the bench's own checks.

Reads and writes nothing. An Item is one figure (re-simulated value, Liberty value, allowed deviation, all SI); a
Result holds the items of one check and passes only with at least one item and every item within its allowance.
The check_* functions raise CheckError when the bench itself cannot give a number (an output off its rail, a
reference that reads wrong, two leakage sums that disagree).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from amstick.util import CheckError
from amstick.verify.resim.setup import (CAP_RC_REL, CAP_REF, CAP_REF_TOL, CAP_REL, ENERGY_ABS, ENERGY_REL, LEAK_ABS,
                                        LEAK_REL, LEAK_WAYS_REL, TIMING_ABS, TIMING_REL)

# --------------------------------------------------------------------------------------------
# Results
# --------------------------------------------------------------------------------------------


@dataclass
class Item:
    """One compared figure. Values are SI (s, F, J, W)."""
    name: str
    measured: float
    liberty: float
    allowed: float
    unit: str

    @property
    def diff(self) -> float:
        return self.liberty - self.measured

    @property
    def ratio(self) -> float:
        """|Liberty - re-simulation| in units of the allowed deviation (> 1 fails)."""
        return abs(self.diff) / self.allowed

    @property
    def passed(self) -> bool:
        return self.ratio <= 1.0

    def line(self) -> str:
        scale = {"s": (1e12, "ps"), "F": (1e15, "fF"), "J": (1e15, "fJ"), "W": (1e12, "pW")}
        k, u = scale[self.unit]
        rel = self.diff / self.measured if self.measured else float("inf")
        return (f"{'PASS' if self.passed else 'FAIL'} {self.name}: resim {self.measured * k:.4g} {u}, "
                f"liberty {self.liberty * k:.4g} {u}, diff {self.diff * k:+.4g} {u} ({rel:+.1%}), "
                f"allowed +-{self.allowed * k:.4g} {u}")


@dataclass
class AttrItem:
    """One compared Liberty attribute that must equal what the bench found (a timing sense, a timing type, a
    `three_state` condition's truth table, the presence of a group): `expected` is the bench's, `found` the
    Liberty's, both as text."""
    name: str
    expected: str
    found: str

    @property
    def passed(self) -> bool:
        return self.expected == self.found

    @property
    def ratio(self) -> float:
        return 0.0 if self.passed else float("inf")

    def line(self) -> str:
        return (f"{'PASS' if self.passed else 'FAIL'} {self.name}: bench {self.expected}, "
                f"liberty {self.found}")


def worst_item(items: list[Item]) -> Item:
    """The item furthest from agreement (greatest |diff| / allowed)."""
    if not items:
        raise CheckError("no compared items")
    best = items[0]
    for it in items[1:]:
        if it.ratio > best.ratio:
            best = it
    return best


@dataclass
class Result:
    check: str
    cell: str
    corner: str
    items: list[Item]
    notes: list[str] = field(default_factory=list)
    measurement: object = field(default=None, repr=False)   # what compare_*() was given

    @property
    def passed(self) -> bool:
        return bool(self.items) and all(it.passed for it in self.items)

    @property
    def worst(self) -> Item:
        return worst_item(self.items)

    @property
    def failures(self) -> list[Item]:
        return [it for it in self.items if not it.passed]

    def report(self) -> str:
        head = (f"resim {self.check} {self.cell} {self.corner}: "
                f"{'PASS' if self.passed else 'FAIL'} ({len(self.failures)} of {len(self.items)} "
                f"items fail; worst {self.worst.name} at {self.worst.ratio:.2f} x allowed)")
        return "\n".join([head] + ["  " + it.line() for it in self.items] +
                         ["  note: " + n for n in self.notes])


def timing_allowance(measured: float) -> float:
    return max(TIMING_REL * abs(measured), TIMING_ABS)


def cap_allowance(measured: float) -> float:
    return CAP_REL * abs(measured)


def cap_rc_allowance(measured: float) -> float:
    return CAP_RC_REL * abs(measured)


def energy_allowance(measured: float) -> float:
    return max(ENERGY_REL * abs(measured), ENERGY_ABS)


def leak_allowance(measured: float) -> float:
    return max(LEAK_REL * abs(measured), LEAK_ABS)


def check_level(value: float, expected: float, tol: float, what: str, vdd: float):
    """A node that must sit at a logic level (within tol x vdd, the corner's supply) does, or CheckError."""
    if not abs(value - expected) <= tol * vdd:
        raise CheckError(f"{what}: {value:.5g} V where {expected:g} V (within {tol * vdd:.3g} V) was needed")


def check_reference(t_ref: float, expect: float):
    """The linear reference of the capacitance bench came out as R*C*ln(1/(1-x)), or CheckError."""
    if not abs(t_ref - expect) <= CAP_REF_TOL * expect:
        raise CheckError(f"capacitance bench: reference RC time {t_ref:.5g} s, expected {expect:.5g} s")


def check_ac(c_ref: float, c_min: float, pin: str):
    """The AC sweep read its linear reference right and the pin's capacitance is positive at every
    bias, or CheckError."""
    if not abs(c_ref - CAP_REF) <= CAP_REF_TOL * CAP_REF:
        raise CheckError(f"capacitance bench: AC reference reads {c_ref:.5g} F, not {CAP_REF:g} F")
    if not c_min > 0:
        raise CheckError(f"capacitance bench: AC capacitance of pin {pin} is not positive at every bias")


def check_leak_ways(when: str, p_sources: float, p_devices: float):
    """The source sum is positive and the device sum agrees with it, or the bench is broken."""
    if not p_sources > 0:
        raise CheckError(f"leakage state {when!r}: source sum {p_sources:.4g} W is not positive")
    if not abs(p_devices - p_sources) <= LEAK_WAYS_REL * p_sources:
        raise CheckError(f"leakage state {when!r}: the two sums disagree (sources {p_sources:.5g} W, "
                         f"devices {p_devices:.5g} W)")
