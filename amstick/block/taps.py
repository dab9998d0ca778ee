"""The tap policy's distances and the tap check of the routed block.

Reads the tap policy's distances (amstick.layout.template, or values given) and the tap cells of each row of a
DEF (or of an .odb, through amstick.block.def_read); writes nothing. The tap cell is amstick.cells' tap.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from amstick import cells as registry
from amstick.block.def_read import Row, def_of, read_def
from amstick.layout import template
from amstick.util import CheckError


def tap_distance(value: float | None = None) -> float:
    """The tap policy's distance (largest spacing of two neighbouring taps in a row, left edge to left
    edge): the value given, else template.TAP_MAX_DISTANCE; CheckError if neither is set."""
    return _policy_value(value, "TAP_MAX_DISTANCE", "distance")


def tap_end_gap(value: float | None = None) -> float:
    """The tap policy's end distance (row end to the nearest tap's edge): the value given, else
    template.TAP_END_DISTANCE; CheckError if neither is set."""
    return _policy_value(value, "TAP_END_DISTANCE", "end distance")


def _policy_value(value, name: str, words: str) -> float:
    if value is None:
        value = getattr(template, name, None)
    if value is None:
        raise CheckError(f"the tap policy's {words} is not set (template.{name} is None or missing and no "
                         f"value was given)")
    value = float(value)
    if not value > 0:
        raise CheckError(f"tap policy {words} must be positive, got {value}")
    return value


def count_taps(def_or_odb: Path, tap_cell: str | None = None) -> dict[str, list[float]]:
    """Row name -> sorted x (um, left edge) of every tap cell in that row; rows without taps map to []."""
    tap_cell = tap_cell or registry.tap().name
    d = read_def(def_of(def_or_odb))
    by_y = {}
    for r in d.rows.values():
        by_y.setdefault(round(r.y * d.units), []).append(r)
    out: dict[str, list[float]] = {name: [] for name in d.rows}
    for name, master, status, x, y, _ in d.components:
        if master != tap_cell:
            continue
        if status == "UNPLACED":
            raise CheckError(f"tap cell {name} is not placed")
        rows = by_y.get(round(y * d.units), [])
        rows = [r for r in rows if r.x0 <= x < r.x1]
        if len(rows) != 1:
            raise CheckError(f"tap cell {name} at ({x}, {y}) lies in {len(rows)} rows")
        out[rows[0].name].append(x)
    return {k: sorted(v) for k, v in out.items()}


@dataclass
class TapCheck:
    max_distance: float
    end_distance: float
    tap_width: float
    taps: dict[str, list[float]]
    rows: dict[str, Row]
    worst_gap: dict[str, float]            # row -> widest spacing of two neighbouring taps, left edge to left
    #                                        edge (-1 when the row has fewer than two taps)
    worst_end: dict[str, float]            # row -> wider of the two row-end gaps (row end to the tap's edge)
    problems: list[str]

    @property
    def ok(self) -> bool:
        return not self.problems


def judge_taps(taps: dict[str, list[float]], rows: dict[str, Row], max_distance: float, tap_width: float,
               end_distance: float) -> TapCheck:
    """Judge tap positions per row against the tap policy: every row holds a tap; two neighbouring taps are at
    most max_distance apart, left edge to left edge; each row end is at most end_distance from the nearest
    tap's edge."""
    eps = 1e-6
    problems, worst_gap, worst_end = [], {}, {}
    if set(taps) != set(rows):
        raise CheckError(f"tap table rows {sorted(taps)} are not the DEF rows {sorted(rows)}")
    for name in rows:
        xs, r = sorted(taps[name]), rows[name]
        if not xs:
            problems.append(f"row {name}: no tap cell")
            worst_gap[name], worst_end[name] = -1.0, r.x1 - r.x0
            continue
        gaps = [round(b - a, 4) for a, b in zip(xs, xs[1:])]
        for a, g in zip(xs, gaps):
            if g < tap_width - eps:
                problems.append(f"row {name}: tap at {a:.3f} overlaps the next one")
            if g > max_distance + eps:
                problems.append(f"row {name}: taps at {a:.3f} and {a + g:.3f} are {g:.3f} um apart (left edge "
                                f"to left edge), more than the tap policy's {max_distance:g} um")
        ends = (round(xs[0] - r.x0, 4), round(r.x1 - (xs[-1] + tap_width), 4))
        for side, g in zip(("start", "end"), ends):
            if g > end_distance + eps:
                problems.append(f"row {name}: {g:.3f} um from the row's {side} to the nearest tap, more than "
                                f"the tap policy's {end_distance:g} um")
        worst_gap[name] = max(gaps) if gaps else -1.0
        worst_end[name] = max(ends)
    return TapCheck(max_distance, end_distance, tap_width, taps, rows, worst_gap, worst_end, problems)


def check_taps(def_or_odb: Path, max_distance: float | None = None, end_distance: float | None = None,
               tap_cell: str | None = None, tap_width: float = template.SITE_W) -> TapCheck:
    """Count the taps in every row of a DEF/ODB and judge them against the tap policy (distances default to
    template.TAP_MAX_DISTANCE and TAP_END_DISTANCE; CheckError when one is set nowhere)."""
    dist, end = tap_distance(max_distance), tap_end_gap(end_distance)
    path = def_of(def_or_odb)
    return judge_taps(count_taps(path, tap_cell), read_def(path).rows, dist, tap_width, end)
