"""The list of unmet figures: every figure not yet met and every row, cell and fault of the issues that isn't
built yet, each with a plain reason. UNMET.md at the repository root is rendered from this module; a test checks
that the file equals the rendering and that every item's probe agrees with where it stands.

Reads the cells' definition files (amstick.cells), test cases in tests/cases/, and the record of the last main
job, build/report/build.json (written by amstick.pipeline.main); writes UNMET.md with --write. A cell counts as
built only when the record says that every gate the cell needs ran in that run and passed; a cell that has a
folder but no passing record is listed with the reason. CI renders the list after its run of the main job, so
the list it prints is that run's. Other items leave the list only when their probe finds them built, never
on a flag that says "done".

A sequential cell passes on GATES_SEQUENTIAL of amstick.pipeline.main: the gates built for it so far. What is
built later (its Liberty, the re-simulation, the datasheet, the Verilog's specify block, the leakage proofs) has
rows of its own whose probes ask for a gate of that name among the cell's gates in the record and the cell
passing (`gated`): such a row leaves only when the main job has that gate for the cell and the run passed it.
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from amstick import cells as registry
from amstick import corners
from amstick.util import BUILD, LABS, ROOT, CheckError

CORE = ["am_einvp_1", "am_latz_1", "am_dlclkp_1", "am_xnor2_1"]
MORE = ["am_xor2_1", "am_xnor2_2", "am_xor3_1", "am_eq2_1", "am_inv_lp_1", "am_buf_2"]
LOGIC_BUILT_OR_PLANNED = ["am_inv_1"] + CORE + MORE
RECORD = BUILD / "report" / "build.json"
# A record in which every defined cell passed: what the committed UNMET.md is rendered against (the list as it
# stands once the main job passes), and what the test of the committed file compares with.
ALL_DEFINED_PASS = "all-defined-pass"


def latch_targets() -> list["Item"]:
    """The design's own targets for am_latz_1 (issue "am_latz_1 drawn", section 1; reported, not gating CI), from
    the latch study's committed figures (amstick.characterize.held_leakage.SUMMARY, schematic level; docs/
    latch-design.md, "Targets"): at most 10 % of dlxtp_1's leakage in every held state at tt and at ss, and the
    stretched latch leaking less than its unstretched copy in every held state. A missing or garbled summary is a
    CheckError (the list cannot be rendered), never a met target."""
    from amstick.characterize import held_leakage as hl
    d = hl.read_summary()
    run = f"{d['run']['command']}, {d['run']['date']}, commit {d['run']['commit']}"
    out = []
    for corner in ("tt", "ss"):
        rows = [r for r in d["states"] if r["corner"] == corner]
        if not rows:
            raise CheckError(f"{hl.SUMMARY}: no {corner} states")
        over = [r for r in rows if r["ratio"] > d["target_ratio"]]
        worst = max(rows, key=lambda r: r["ratio"])
        why = (f"worst ratio {worst['ratio']:.3f} ({worst['state']}: {worst['pw']:.3f} pW against dlxtp_1's "
               f"{worst['dlxtp_1_pw']:.3f} pW); {len(over)} of {len(rows)} held states over {d['target_ratio']:g}"
               + (f" ({', '.join(r['state'] for r in over)})" if over else "") +
               f"; schematic level, run {run} (docs/latch-design.md, \"Targets\": the single off nfets of the "
               "GATE, RE and storage inverters dominate; those inverters stacked, 24 devices, measured 0.099)")
        out.append(Item(f"latz:leak-ratio-{corner}", f"am_latz_1 at most {d['target_ratio']:.0%} of "
                        f"sky130_fd_sc_hd__dlxtp_1's leakage in every held state at {corner} (the design's own "
                        "target)", why, lambda over=over: not over))
    worse = [f"{r['corner']} {r['state']}" for r in d["states"] if r["pw"] >= r["pw_l0.15"]]
    out.append(Item("latz:stretched-schematic", "am_latz_1 at L 0.225 leaking less than its unstretched copy (L 0.15) "
                    "in every held state at tt and ss, at schematic level (the design's own target; the extracted "
                    "layouts are leak:stretched)", f"not met in {len(worse)} states: {', '.join(worse)}; run {run}",
                    lambda worse=worse: not worse))
    return out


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


def load_needs(record=None) -> dict:
    """{cell: the gates it needs} from the main job's record (each verdict's "needs"); for ALL_DEFINED_PASS, a
    dict record or a record without them, amstick.pipeline.main.gates_for of each defined cell."""
    from amstick.pipeline import main
    fallback = {c: list(main.gates_for(c)) for c in registry.names(LABS)}
    if record == ALL_DEFINED_PASS or isinstance(record, dict):
        return fallback
    path = Path(record or RECORD)
    if not path.is_file():
        return fallback
    try:
        data = json.loads(path.read_text())
        return {c: list(v["needs"]) if "needs" in v else fallback.get(c, []) for c, v in data["verdicts"].items()}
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


def case_loses(lab: str, case: str, *checks: str) -> bool:
    """The graded case tests/cases/<lab>/<case>.stick exists, its expected.json says it loses `checks` (grade-all
    holds every case to its expected.json) and does not name it among its listed misses (a case kept in because
    it does not lose what it should leaves its row on the list)."""
    exp = ROOT / "tests" / "cases" / lab / "expected.json"
    if not case_exists(lab, case) or not exp.is_file():
        return False
    try:
        spec = json.loads(exp.read_text())
        loses = spec["cases"][f"{case}.stick"]["loses"]
        misses = spec.get("listed_misses", {})
    except (ValueError, KeyError, TypeError, AttributeError):
        return False
    if f"{case}.stick" in misses or case in misses:
        return False
    return set(checks) <= set(loses)


def has_specify(cell: str) -> bool:
    """The committed Verilog of the cell holds a specify block."""
    import re
    v = LABS / cell / f"{cell}.v"
    return v.is_file() and bool(re.search(r"^\s*specify\b", v.read_text(), re.M))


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
    needs = load_needs(record)

    def built(c):
        return bool(passed.get(c))

    def gated(c, *gates):
        """Cell c passed in the record with every one of `gates` among the gates it needs."""
        return built(c) and set(gates) <= set(needs.get(c, ()))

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
        what = f"cell {c} (core)"
        if defined(c) and registry.get(c).sequential:
            what += (": a sequential cell's gates so far (netlist with the recipe checks, layout, DRC, LVS, LEF, "
                     "originality, extraction, Verilog, the latch sequence at tt and ss); its Liberty and the views "
                     "made from it are rows of their own (latz:*)")
        out.append(Item(f"cell:{c}", what, cell_reason(c, core_why), lambda c=c: built(c)))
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
             "sky130_fd_sc_hd cell", "written for the combinational and tri-state cells built so far "
             "(labs/<cell>/<cell>_datasheet.md); am_latz_1 has none (latz:datasheet), the other cells are not built",
             lambda: all(gated(c, "datasheet") for c in LOGIC_BUILT_OR_PLANNED)),
        Item("latz:spec", "am_latz_1: static latch with tri-state output, fewest VDD-GND paths, stacking at most "
             "2, L = 0.225 um (1.5 x minimum)", "am_latz_1 did not pass its gates in this run (its netlist gate "
             "checks every L against the stated 0.225 um, series chains of at most two and counts the VDD-GND "
             "paths)", lambda: gated("am_latz_1", "netlist")),
    ] + latch_targets() + [
        Item("latz:liberty", "am_latz_1's Liberty at tt and ss: a latch group (enable GATE, data_in D), Z with its "
             "function and three_state, the D -> Z and GATE -> Z arcs, RE -> Z three_state_enable and "
             "three_state_disable on both edges, GATE's minimum pulse width, pin capacitances, internal power and "
             "leakage_power per held state with a when naming the stored value, read by OpenSTA with no warning",
             "not built: the library's Liberty is characterized without am_latz_1 and the main job records its "
             "Liberty as a listed miss", lambda: gated("am_latz_1", "liberty")),
        Item("latz:setup-hold", "am_latz_1's setup and hold of D against GATE's closing edge (both D edges), from a "
             "search with a fixed number of steps and a stated pass criterion, each checked by an independent "
             "bench with another criterion or search (tight enough to catch a factor of 2, setup written as hold, "
             "rising for falling, min for max)", "not built: am_latz_1 has no Liberty",
             lambda: gated("am_latz_1", "liberty", "resim")),
        Item("latz:resim", "the independent re-simulation of am_latz_1's Liberty entries (latch arcs, three-state "
             "arcs, setup and hold, pulse width) with damaged copies that must fail (each halved, edges swapped, "
             "enable written as disable, sense swapped, setup and hold swapped)", "not built: am_latz_1 has no "
             "Liberty to re-simulate; the main job records the re-simulation as a listed miss",
             lambda: gated("am_latz_1", "resim")),
        Item("latz:specify", "am_latz_1's Verilog specify block: path delays and timing checks ($setup, $hold, "
             "$width) whose values come from its Liberty, driven in Icarus through write, hold, read and release",
             "not built: labs/am_latz_1/am_latz_1.v is a behavioural latch with its tri-state output and no specify "
             "block (no Liberty to take its figures from); the main job records it as a listed miss",
             lambda: gated("am_latz_1", "liberty") and has_specify("am_latz_1")),
        Item("latz:datasheet", "am_latz_1's one-page datasheet beside sky130_fd_sc_hd__dlxtp_1: area, arcs, setup and "
             "hold, leakage per held state at tt and ss, stretched against unstretched, the ratio, the retention "
             "supply", "not built: its figures come from its Liberty and the leakage proofs; the main job records "
             "it as a listed miss", lambda: gated("am_latz_1", "datasheet")),
        Item("tables:7x7", "every cell's delay, transition and power tables 7 x 7 on the index ranges of the kit's "
             "sky130_fd_sc_hd Liberty for the matching drive, with max_capacitance and max_transition set from what "
             "was characterized; the characterization time per cell before and after", "the tables are 3 x 3 "
             "(amstick/corners.py SLEWS and LOADS)", lambda: len(corners.SLEWS) == 7 and len(corners.LOADS) == 7),
        Item("wrong:latch-d-gate", "wrong answer losing its points: a latch with D and GATE swapped",
             "no case tests/cases/am_latz_1/d_gate_swapped.stick expected to lose the function and LVS points",
             lambda: case_loses("am_latz_1", "d_gate_swapped", "function", "lvs")),
        Item("wrong:eq2-cut", "wrong answer losing its points: am_eq2_1 with an inner node cut",
             "no am_eq2_1 lab yet", lambda: case_exists("am_eq2_1", "inner_node_cut")),
        Item("wrong:latz-short-l", "wrong answer losing its points: am_latz_1 drawn at 0.15 um against a "
             "0.225 um netlist", "no case tests/cases/am_latz_1/unstretched.stick expected to lose the netlist and "
             "LVS points", lambda: case_loses("am_latz_1", "unstretched", "netlist", "lvs")),
        Item("wrong:row-no-tap", "wrong answer losing its points: a row missing its tap",
             "no row case missing its tap in tests/cases/rows/", lambda: rows_case_exists("missing_tap.row")),
        Item("leak:held-states", "leakage per held input state in one ngspice session at tt and ss, 1.8 V, "
             "25 C, from supply current and from summed device currents, each Liberty leakage_power entry "
             "matching both, for the sequential cells' held states (am_latz_1: stored value x D x RE, the "
             "bitline held at 0 and at 1 while RE = 0), on the extracted layout, with a planted entry just past "
             "the tolerance failing high and low", "not built: am_latz_1 has no Liberty and the main job has no "
             "held-state leakage gate (held-leakage) for it", lambda: gated("am_latz_1", "held-leakage")),
        Item("leak:stretched", "the stretched latch leaking less than an unstretched copy of itself in every "
             "held state, at tt and ss, on the extracted layouts (am_latz_1 against the unstretched drawing "
             "tests/cases/am_latz_1/unstretched.stick)", "not built: the main job has no stretched-against-"
             "unstretched gate (leakage-stretched) for am_latz_1", lambda: gated("am_latz_1", "leakage-stretched")),
        Item("leak:dlxtp-ratio", "the ratio against sky130_fd_sc_hd__dlxtp_1 per held state and the documents' "
             "50 % claim, reported in am_latz_1's datasheet", "not built: am_latz_1 has no datasheet",
             lambda: gated("am_latz_1", "datasheet")),
        Item("snm:hold", "a hold-SNM sweep reporting am_latz_1's lowest retention supply at tt and ss beside the "
             "documents' 220 mV and the same sweep on dlxtp_1", "not built: no retention sweep yet",
             _never("needs the retention sweep")),
        Item("block:latz", "the routed block placing am_latz_1 cells with their read outputs on one shared net, "
             "OpenSTA timing the latch paths at tt and ss, sign-off on the merged GDS",
             "not built: am_latz_1 has no Liberty to time it with; the block (am_chain) holds am_inv_1 and "
             "am_einvp_1", _never("needs am_latz_1's Liberty and the block")),
        Item("block:latch-array", "the routed block: a latch array with clock-gate write, tri-state read and a "
             "parity bit, using every core cell", "am_dlclkp_1 and am_xnor2_1 are not drawn and am_latz_1 has no "
             "Liberty; the flow runs a chain of am_inv_1 with two am_einvp_1 driving one net (z)", _never("needs every core cell")),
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
        Item("find:toolchain-notes", "the gate-repair issue's tool facts in the shared toolchain notes: Magic reading "
             "a .mag with a layer its technology does not name prints \"Unrecognized layer (type) name\", drops that "
             "paint and goes on (such a copy checked clean in drc(full) and in the KLayout deck on the GDS Magic "
             "wrote); Magic writes a licon only where a whole 0.17 um square fits in a contact, so a contact drawn "
             "0.165 wide fails licon.1 in Magic and leaves no licon in the GDS for the KLayout deck to check",
             "the shared notes are not writable from here; the facts stand in docs/tap-policy.md (Things the DRC "
             "gates guard against), and the Magic gates fail on the message", _never("shared notes not writable")),
        Item("find:between-grid", "Liberty timing tables that interpolate within the re-simulation's tolerance "
             "between grid points, at the routed block's input transitions and loads (OpenSTA's figures against the "
             "simulation) and elsewhere", "at the block's points (input transition 0.15 to 0.2 ns, load 8 to 10 fF) "
             "OpenSTA's figures from the 3 x 3 tables miss the simulation by up to 2.59 x the arc's tolerance "
             "(am_inv_1 tt cell_fall -10.2 to -12.9 %, rise_transition +5.7 to +7.1 %; am_einvp_1 tt cell_fall "
             "-6.4 to -10.3 %; docs/resim.md, \"Between grid points\", run B), and at 0.06 ns / 2.75 fF the bilinear "
             "value misses by up to -9.2 % (am_inv_1 cell_fall): the grid (amstick/corners.py SLEWS, LOADS) is too "
             "coarse; the main job records the block-point comparison as a listed miss (re-simulation at the "
             "block's points), every other re-simulated point passes", _never("needs a finer table grid")),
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
