"""The list of unmet figures: every figure not yet met and every row, cell and fault of the issues that isn't
built yet, each with a plain reason. UNMET.md at the repository root is rendered from this module; a test checks
that the file equals the rendering and that every item's probe agrees with where it stands.

Reads the cells' definition files (amstick.cells), test cases in tests/cases/, and the record of the last main
job, build/report/build.json (written by amstick.pipeline.main); writes UNMET.md with --write. A cell counts as
built only when the record says that every gate the cell needs ran in that run and passed; a cell that has a
folder but no passing record is listed with the reason. CI renders the list after its run of the main job, so
the list it prints is that run's. Other items leave the list only when their probe finds them built, never
on a flag that says "done".
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from amstick import cells as registry
from amstick.util import BUILD, LABS, ROOT, CheckError

CORE = ["am_einvp_1", "am_latz_1", "am_dlclkp_1", "am_xnor2_1"]
MORE = ["am_xor2_1", "am_xnor2_2", "am_xor3_1", "am_eq2_1", "am_inv_lp_1", "am_buf_2"]
LOGIC_BUILT_OR_PLANNED = ["am_inv_1"] + CORE + MORE
RECORD = BUILD / "report" / "build.json"
# A record in which every defined cell passed: what the committed UNMET.md is rendered against (the list as it
# stands once the main job passes), and what the test of the committed file compares with.
ALL_DEFINED_PASS = "all-defined-pass"


def load_record(record=None) -> dict:
    """{cell: passed} from the main job's record (default build/report/build.json); {} when there is none (then
    no cell counts as built). ALL_DEFINED_PASS gives every cell of labs/ as passed."""
    if record == ALL_DEFINED_PASS:
        return {c: True for c in registry.names(LABS)}
    if isinstance(record, dict):
        return record
    path = Path(record or RECORD)
    if not path.is_file():
        return {}
    try:
        data = json.loads(path.read_text())
        return {c: bool(v["passed"]) for c, v in data["verdicts"].items()}
    except (ValueError, KeyError, TypeError, AttributeError) as e:
        raise CheckError(f"{path}: not a main-job record ({e!r})")


def defined(cell: str) -> bool:
    return (LABS / cell / f"{cell}.json").is_file()


def case_exists(lab: str, case: str) -> bool:
    return (ROOT / "tests" / "cases" / lab / f"{case}.stick").is_file()


def hs_sites(kit_cell: str) -> int:
    """Width in 0.48 um sites of a sky130_fd_sc_hs cell, from the sky130hs platform's LEF (SIZE)."""
    import re
    from amstick import kit
    from amstick.layout import template as T
    text = Path(kit.HS_LEF).read_text() if Path(kit.HS_LEF).is_file() else ""
    m = re.search(rf"^MACRO {re.escape(kit_cell)}\s*$.*?^\s*SIZE\s+([0-9.]+)\s+BY", text, re.M | re.S)
    if not m:
        raise CheckError(f"{kit.HS_LEF}: no MACRO {kit_cell} with a SIZE")
    return round(float(m.group(1)) / T.SITE_W)


def sites_met(cell: str, kit_cell: str) -> bool:
    return defined(cell) and registry.get(cell).sites <= hs_sites(kit_cell)


def rows_case_exists(case: str) -> bool:
    return (ROOT / "tests" / "cases" / "rows" / case).is_file()


def has_tests(test_file: str, *names: str) -> bool:
    """Each name occurs in tests/<test_file> (a test's name, or a damage it plants)."""
    p = ROOT / "tests" / test_file
    return p.is_file() and all(n in p.read_text() for n in names)


@dataclass
class Item:
    key: str
    what: str
    reason: str
    built: Callable[[], bool]


def _never(reason_kind: str) -> Callable[[], bool]:
    """Probe for work that has no artefact yet: it reports not built until the item's own probe is written."""
    def probe() -> bool:
        return False
    probe.__doc__ = reason_kind
    return probe


def items(record=None) -> list[Item]:
    passed = load_record(record)

    def built(c):
        return bool(passed.get(c))

    def cell_reason(c, planned: str) -> str:
        if not defined(c):
            return planned
        if c not in passed:
            return f"labs/{c}/ is there but its gates did not run in this run (no record of it in {RECORD.name})"
        return f"labs/{c}/ is there but not every gate it needs ran and passed in this run ({RECORD.name})"

    out: list[Item] = []
    core_why = ("not drawn yet: the spine issue (am_inv_1 from stick file to routed block) builds only am_inv_1 "
                "and the physical-only cells")
    for c in CORE:
        out.append(Item(f"cell:{c}", f"cell {c} (core)", cell_reason(c, core_why), lambda c=c: built(c)))
    for c in MORE:
        out.append(Item(f"cell:{c}", f"cell {c}", cell_reason(c, "not drawn yet: comes after the core cells pass "
                                                                  "and route"), lambda c=c: built(c)))
    planned = set(CORE + MORE)
    for c in registry.names(LABS):
        if c not in planned:
            out.append(Item(f"cell:{c}", f"cell {c}", cell_reason(c, ""), lambda c=c: built(c)))
    out += [
        Item("cell:am_einvp_1-sites", "am_einvp_1 no wider than the kit's sky130_fd_sc_hs__einvp_1 (5 sites of the "
             "same 3.33 um row)", "am_einvp_1 is 7 sites: the stick format draws straight poly columns and only "
             "track 3 between the strips holds a poly contact, so TE, TE_B and A need columns 2 to 11; the kit's "
             "cell jogs its poly (docs/stick-format.md, the am_einvp_1 example)",
             lambda: sites_met("am_einvp_1", "sky130_fd_sc_hs__einvp_1")),
        Item("datasheet", "a one-page datasheet per cell with leakage per input state beside the nearest "
             "sky130_fd_sc_hd cell", "written for the cells built so far (labs/<cell>/<cell>_datasheet.md); the other "
             "cells are not built", lambda: all(built(c) for c in LOGIC_BUILT_OR_PLANNED)),
        Item("latz:spec", "am_latz_1: static latch with tri-state output, fewest VDD-GND paths, stacking at most "
             "2, L = 0.225 um (1.5 x minimum)", "am_latz_1 is not built", lambda: built("am_latz_1")),
        Item("wrong:latch-d-gate", "wrong answer losing its points: a latch with D and GATE swapped",
             "no latch lab yet", lambda: case_exists("am_latz_1", "d_gate_swapped")),
        Item("wrong:eq2-cut", "wrong answer losing its points: am_eq2_1 with an inner node cut",
             "no am_eq2_1 lab yet", lambda: case_exists("am_eq2_1", "inner_node_cut")),
        Item("wrong:latz-short-l", "wrong answer losing its points: am_latz_1 drawn at 0.15 um against a "
             "0.225 um netlist", "no am_latz_1 lab yet", lambda: case_exists("am_latz_1", "l_0p15")),
        Item("wrong:row-no-tap", "wrong answer losing its points: a row missing its tap",
             "no row case missing its tap in tests/cases/rows/", lambda: rows_case_exists("missing_tap.row")),
        Item("leak:held-states", "leakage per held input state in one ngspice session at tt and ss, 1.8 V, "
             "25 C, from supply current and from summed device currents, each Liberty leakage_power entry "
             "matching both, for the sequential cells' held states",
             "no sequential cell yet (am_inv_1's two input states are characterized this way)",
             lambda: built("am_latz_1")),
        Item("leak:stretched", "the stretched latch leaking less than an unstretched copy of itself in every "
             "held state", "am_latz_1 is not built", _never("needs am_latz_1 and its bench")),
        Item("leak:dlxtp-ratio", "the ratio against sky130_fd_sc_hd__dlxtp_1 and the documents' 50 % claim, "
             "reported", "am_latz_1 is not built", _never("needs am_latz_1 and its bench")),
        Item("snm:hold", "a hold-SNM sweep reporting am_latz_1's lowest retention supply",
             "am_latz_1 is not built", _never("needs am_latz_1")),
        Item("block:latch-array", "the routed block: a latch array with clock-gate write, tri-state read and a "
             "parity bit, using every core cell", "am_latz_1, am_dlclkp_1 and am_xnor2_1 are not built; the flow "
             "runs a chain of am_inv_1 with two am_einvp_1 driving one net (z)", _never("needs every core cell")),
        Item("damage:inputs-swapped", "damage kind: two inputs of an asymmetric cell swapped",
             "no test of it (tests/test_damage_einvp.py for the layout's pin labels, tests/test_resim_tristate.py "
             "for the Liberty's related_pin)",
             lambda: has_tests("test_damage_einvp.py", "test_damage_a_te_labels_swapped_fails_lvs",
                               "test_damage_a_te_port_order_swapped_fails_lvs_port_order")
             and has_tests("test_resim_tristate.py", "related_pin A and TE swapped")),
        Item("damage:inner-node-cut", "damage kind: an inner node cut",
             "no test of it in tests/test_damage_einvp.py",
             lambda: has_tests("test_damage_einvp.py", "test_damage_inner_node_cut_fails_lvs")),
        Item("swing", "reduced-swing cells reaching a stated swing, and cells with no logic passing a stated DC "
             "or transient test", "no reduced-swing cell yet; the tap and fill cells have no electrical test "
             "beyond DRC and abutment", _never("no such test yet")),
        Item("orig:am_fill_1", "originality of am_fill_1: no kit cell equal on diffusion, poly and met1",
             "listed miss: am_fill_1 holds only the template's rails and wells, as sky130_fd_sc_hs__fill_1 does, so "
             "the XOR finds them equal (no diffusion, no poly, the same met1 rails); the fill cell is to be "
             "redrawn or the project is to decide; tests/test_originality.py holds that the check still fails",
             _never("tests/test_originality.py::test_fill_cell_listed_miss fails once the fill is original")),
        Item("find:bracket-paths", "every gate running in a folder whose path holds [ ] { } or a control character",
             "Magic will not load a cell through a path holding ']' (\"Cell name contains illegal character\", "
             "measured), and the block's scripts refuse braces: the gates fail there, never pass, and the grader "
             "refuses a run folder with brackets, braces or control characters before it runs; loading the cell "
             "from its folder instead of by path is not built",
             _never("not built")),
        Item("find:toolchain-notes", "this issue's tool facts in the shared toolchain notes: Magic keeps mask-hint "
             "values only given as separate words; Magic reading the hs GDS rescales its grid and saves a FIXED_BBOX "
             "set after the read doubled; the kit's KLayout deck reports a sub-cell's errors once, in the sub-cell's "
             "coordinates (the DRC gates run it flat); the sky130hs KLayout technology names an OUTLINE layer its "
             "layer map lacks (the die outline landed on 14/0)",
             "the shared notes are not writable from here; the facts stand in docs/template.md (Toolchain facts) and "
             "docs/block-spec.md", _never("shared notes not writable")),
        Item("find:between-grid", "Liberty timing tables that interpolate within the re-simulation's tolerance "
             "between grid points", "at input transition 0.06 ns and load 2.75 fF the 3 x 3 tables interpolate "
             "bilinearly off the simulated value by more than the tolerance (am_inv_1 cell_fall -9.2 %, "
             "rise_transition +6.9 %; am_einvp_1 fall_transition +6.2 %; docs/resim.md): the grid "
             "(amstick/corners.py SLEWS, LOADS) is too coarse there; the gate re-simulates one point between grid "
             "points, (1, 1.5), which passes", _never("needs a finer table grid")),
        Item("find:antenna-diode", "an antenna diode cell in the library",
             "the library has none; the flow warns (GRT-0246) and its antenna check relies on wire ratios alone "
             "(0 violations on am_chain)", _never("no diode cell yet")),
        Item("find:ss-rc", "slow-corner parasitics for the block's ss timing",
             "the sky130hs platform has one RC set; the ss timing of am_chain uses the parasitics the flow "
             "extracted with it", _never("no second RC set")),
        Item("find:density-fill", "metal density fill on the routed block", "not run: the flow's fill step is "
             "off by default and no density rule is checked on am_chain", _never("not run")),
        Item("find:ff-corner", "a fast corner (ff) and other voltages or temperatures in the Liberty",
             "only tt and ss at 1.8 V, 25 C are characterized, as the spine issue asks", _never("not asked yet")),
        Item("later:segmented-rbl", "later release: a segmented read bitline", "planned for a later release",
             _never("later release")),
        Item("later:larger-arrays", "later release: larger arrays", "planned for a later release",
             _never("later release")),
        Item("later:wider-comparators", "later release: wider comparator labs", "planned for a later release",
             _never("later release")),
    ]
    return out


def flow_items() -> list[tuple[str, str, str]]:
    """Steps of the place-and-route flow that the block skips, from amstick.block (each with its reason)."""
    from amstick.block import flow
    return [(f"flow:{i}", f"flow step not run on the am_chain block: {s.step} ({s.how})", s.reason)
            for i, (s, _) in enumerate(flow.SKIPS, 1)]


def extra_items() -> list[tuple[str, str, str]]:
    """Finds recorded by the gates themselves: each module that knows of an unmet figure lists it here."""
    return list(flow_items())


def render(record=None) -> str:
    lines = ["# Unmet figures and unbuilt items", "",
             "Generated by `python -m amstick unmet --write` from amstick/pipeline/unmet.py, as the list stands when",
             "every cell of labs/ passes its gates in the main job. CI prints the list rendered from its own run's",
             "record (build/report/build.json) and fails when that differs from this file.",
             "Every item here is not built or not met, with its reason. The list is empty only when all are built;",
             "no release is cut while it holds a row.", "",
             "| key | item | reason |", "|---|---|---|"]
    rows = [(i.key, i.what, i.reason) for i in items(record) if not i.built()]
    rows += extra_items()
    for k, w, r in rows:
        lines.append(f"| {k} | {w} | {r} |")
    lines += ["", f"{len(rows)} unmet."]
    return "\n".join(lines) + "\n"


def write(path: Path | None = None, record=ALL_DEFINED_PASS) -> Path:
    path = Path(path or ROOT / "UNMET.md")
    path.write_text(render(record))
    return path


def check_file(path: Path | None = None, record=ALL_DEFINED_PASS) -> list[str]:
    """Problems with the committed list: missing, or not the rendering of this module (a row added, lost or
    edited directly, or an item built since and still listed)."""
    path = Path(path or ROOT / "UNMET.md")
    if not path.is_file():
        return [f"{path} is missing"]
    have = path.read_text()
    want = render(record)
    if have == want:
        return []
    hk = {l.split("|")[1].strip() for l in have.splitlines() if l.startswith("| ") and not l.startswith("| key")}
    wk = {l.split("|")[1].strip() for l in want.splitlines() if l.startswith("| ") and not l.startswith("| key")}
    probs = [f"listed but built or unknown: {k}" for k in sorted(hk - wk)]
    probs += [f"unmet but not listed: {k}" for k in sorted(wk - hk)]
    return probs or [f"{path} differs from the rendering of amstick/pipeline/unmet.py (reasons or wording)"]
