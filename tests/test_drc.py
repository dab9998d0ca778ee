"""DRC gates: Magic drc(full) and the kit's KLayout deck, on our cells, arrays of them and rows mixed with the
kit's sky130_fd_sc_hs cells.

Kit hd cells are used only as stand-ins in temporary folders, for the cases that need a kit cell name
(the kit search path) or a kit .mag with GDS_FILE properties. Planted faults are drawn into copies
(tests/cases/drc/: planted_rules.json, edge_cases.json); the product has no switch for them.
"""
from __future__ import annotations

import json
import os
import re
import shutil
from pathlib import Path

import pytest

from amstick import cells, kit
from amstick.signoff import drc
from amstick.layout import gen
from amstick.layout import template
from amstick.tools import runner
from amstick import util

CASES = Path(__file__).parent / "cases" / "drc"
KIT_MAG = kit.HD / "mag"
# I: the inverter, whose drawn geometry (widths, edge distances, planted edge cases) the tests below state
T, I, F = cells.tap().name, cells.get("am_inv_1").name, cells.fill().name
ALL = cells.names()
KT, KI = "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__inv_1"
TAP_RULE_TAGS = ("(nwell.4)", "(LU.2)", "(LU.3)")


# ----------------------------------------------------------------------------- fixtures

@pytest.fixture(scope="module")
def ours(tmp_path_factory) -> dict[str, Path]:
    """Every cell of labs/ (amstick.cells), generated into a temporary folder: {cell: .mag}."""
    base = tmp_path_factory.mktemp("cells")
    return {c: gen.build_layout(c, out=base / c).mag for c in ALL}


@pytest.fixture(scope="module")
def arrays(ours, tmp_path_factory) -> Path:
    """tap|inv|tap, a 2 x 5 array (second row flipped, taps at row ends) and the same without taps."""
    d = tmp_path_factory.mktemp("arrays")
    drc.array_mag([[T, I, T]], "tit", d, sources=ours)
    drc.array_mag([[T, I, I, I, T], [T, I, I, I, T]], "arr2x3", d, sources=ours)
    drc.array_mag([[I, I, I], [I, I, I]], "arr2x3_notap", d, sources=ours)
    return d


@pytest.fixture(scope="module")
def standins(tmp_path_factory) -> Path:
    """Kit hd tap and inverter copied into a scratch folder, GDS_* properties removed."""
    d = tmp_path_factory.mktemp("standins")
    for c in (KT, KI):
        (d / f"{c}.mag").write_text(drc.strip_gds_copy_properties((KIT_MAG / f"{c}.mag").read_text()))
    drc.array_mag([[KT, KI, KT]], "kit_tit", d)
    return d


@pytest.fixture(scope="module")
def tit_run(arrays, tmp_path_factory):
    """Magic DRC, Magic GDS and KLayout DRC of tap|inv|tap (the logs and report are reused below)."""
    wd = tmp_path_factory.mktemp("tit_run")
    m = drc.magic_drc(arrays, "tit", wd)
    g = drc.magic_gds(arrays, "tit", wd / "tit.gds", wd)
    k = drc.klayout_drc(g, "tit", wd)
    return m, g, k, wd


def tap_rule_counts(res: drc.DrcResult) -> dict[str, int]:
    return {tag: sum(n for r, n in res.by_rule().items() if tag in r) for tag in TAP_RULE_TAGS}


# ----------------------------------------------------------------------------- arrays and tap rules

def test_array_mag_flips_second_row(arrays):
    text = (arrays / "arr2x3.mag").read_text()
    tr = re.findall(r"^use (\S+)\s+(\S+)\ntimestamp \d+\ntransform (.*)$", text, re.M)
    assert len(tr) == 10
    h = 666  # 3.33 um in Magic internal units
    rows = {}
    for cell, inst, t in tr:
        a, b, c, d, e, f = map(int, t.split())
        rows.setdefault(e, []).append((c, f, cell))
    assert sorted(rows) == [-1, 1]
    assert all(f == 0 for _, f, _ in rows[1])             # row 0 as drawn, VGND at y = 0
    assert all(f == 2 * h for _, f, _ in rows[-1])         # row 1 mirrored: VPWR shared at y = h
    xs = sorted(c for c, _, _ in rows[1])
    assert xs == [0, 96, 384, 672, 960]                    # abutted: tap 0.48 um, inverter 1.44 um


def test_array_mag_refuses_mixed_heights(ours, standins, tmp_path):
    with pytest.raises(util.CheckError, match="different heights"):
        drc.array_mag([[T, KI]], "mixed", tmp_path, sources={T: ours[T], KI: standins / f"{KI}.mag"})


def test_array_mag_refuses_cell_without_fixed_bbox(ours, tmp_path):
    src = tmp_path / "src"
    src.mkdir()
    (src / f"{I}.mag").write_text(re.sub(r"^string FIXED_BBOX .*\n", "", ours[I].read_text(), flags=re.M))
    with pytest.raises(util.CheckError, match="FIXED_BBOX"):
        drc.array_mag([[I]], "nobox", tmp_path / "out", sources=src)


def test_lone_inverter_fails_tap_rules(arrays, tmp_path):
    res = drc.magic_drc(arrays, I, tmp_path)
    counts = tap_rule_counts(res)
    assert all(counts[t] > 0 for t in TAP_RULE_TAGS), res.by_rule()
    assert res.count == sum(counts.values())


def test_tap_inv_tap_clean_in_magic_and_klayout(tit_run):
    m, g, k, _ = tit_run
    assert (m.count, m.errors) == (0, [])
    assert (k.count, k.errors) == (0, [])


def test_array_2x3_flipped_clean_in_magic_and_klayout(arrays, tmp_path):
    m = drc.magic_drc(arrays, "arr2x3", tmp_path)
    assert m.count == 0, m.by_rule()
    g = drc.magic_gds(arrays, "arr2x3", tmp_path / "arr2x3.gds", tmp_path)
    k = drc.klayout_drc(g, "arr2x3", tmp_path)
    assert k.count == 0, k.by_rule()


def test_array_2x3_from_cell_gds_clean_in_klayout(ours, tmp_path):
    """The same array built in KLayout from each cell's GDS (gen.array_gds), as the lead builds blocks."""
    gds = {c: p.with_suffix(".gds") for c, p in ours.items()}
    g = gen.array_gds([[T, I, I, I, T], [T, I, I, I, T]], gds, "arr2x3_kl", tmp_path / "arr2x3_kl.gds")
    k = drc.klayout_drc(g, "arr2x3_kl", tmp_path)
    assert k.count == 0, k.by_rule()


def test_array_without_taps_fails_every_tap_rule(arrays, tmp_path):
    res = drc.magic_drc(arrays, "arr2x3_notap", tmp_path)
    counts = tap_rule_counts(res)
    assert counts["(nwell.4)"] >= 1 and counts["(LU.2)"] >= 6 and counts["(LU.3)"] >= 6, res.by_rule()


def test_stale_use_box_still_checks_whole_array(standins, tmp_path):
    """A use line whose box is short of the child's paint (here: its FIXED_BBOX) once made the flattened
    check see only part of the array and report 40 false errors; every subcell is now read first."""
    d = tmp_path / "mag"
    shutil.copytree(standins, d)
    text = (d / "kit_tit.mag").read_text()
    fixed = {c: " ".join(map(str, drc.mag_fixed_bbox(d / f"{c}.mag"))) for c in (KT, KI)}
    text = re.sub(r"^(use (\S+) .*\ntimestamp \d+\ntransform .*\n)box .*$",
                  lambda m: m.group(1) + "box " + fixed[m.group(2)], text, flags=re.M)
    assert text.count("box 0 0 ") == 3
    (d / "kit_tit.mag").write_text(text)
    res = drc.magic_drc(d, "kit_tit", tmp_path / "wd")
    assert res.count == 0, res.by_rule()


def test_tap_policy_row_passes_and_double_gap_fails(ours, tmp_path):
    """A row at the policy's tap pitch, logic cell in the middle of the gap, passes the tap rules; a row
    with twice that gap fails them."""
    site = 0.48
    gap_sites = int((drc.TAP_POLICY_UM - site) / site + 1e-9)     # inner gap, tap pitch <= policy
    n_fill = gap_sites - 3                                          # the inverter takes 3 sites
    a = n_fill // 2
    ok_row = [T] + [F] * a + [I] + [F] * (n_fill - a) + [T]
    n_fill2 = 2 * gap_sites - 3
    b = n_fill2 // 2
    bad_row = [T] + [F] * b + [I] + [F] * (n_fill2 - b) + [T]
    drc.array_mag([ok_row], "policy_ok", tmp_path, flip_rows=False, sources=ours)
    drc.array_mag([bad_row], "policy_bad", tmp_path, flip_rows=False, sources=ours)
    ok = drc.magic_drc(tmp_path, "policy_ok", tmp_path / "wd")
    bad = drc.magic_drc(tmp_path, "policy_bad", tmp_path / "wd")
    assert ok.count == 0, ok.by_rule()
    counts = tap_rule_counts(bad)
    assert counts["(LU.2)"] > 0 and counts["(LU.3)"] > 0 and bad.count == sum(counts.values())


# The tap distance measured in docs/tap-policy.md ("What was run", runs 2 and 3 on our cells; run 3: 2026-12-18,
# generator on top of commit acdaa62, measure_tap_distance(..., "two_taps_fill", max_count=80)): the largest
# two_taps_fill row that passed Magic drc(full) and the first that failed, as (fill cells, span between the tap
# cells' inner edges in um). The two rows below are real Magic runs on today's cells; if they disagree with these
# numbers, the measurement no longer holds and the document has to be rerun, not these numbers edited.
TAP_MEASURED_TWO_TAPS_FILL = {"largest_pass": (58, 29.28), "first_fail": (59, 29.76)}


@pytest.mark.parametrize("which", ["largest_pass", "first_fail"])
def test_tap_row_at_the_measured_distance_and_one_site_past(ours, tmp_path, which):
    """two_taps_fill (tap, fill, the inverter in the middle, fill, tap; k fill cells in all, k // 2 on the left)
    with the count the tap policy measured as the largest passing row: 0 errors in Magic drc(full); with one fill
    cell (one site, 0.48 um) more: fails LU.2 and LU.3, and nothing else."""
    count, span = TAP_MEASURED_TWO_TAPS_FILL[which]
    a = count // 2
    row = [T] + [F] * a + [I] + [F] * (count - a) + [T]
    width = {c: (drc.mag_fixed_bbox(ours[c])[2] - drc.mag_fixed_bbox(ours[c])[0]) * UNIT for c in (T, I, F)}
    assert round(sum(width[c] for c in row[1:-1]), 3) == span       # the span the document gives for the row
    name = f"taprow_two_taps_fill_{count}"
    drc.array_mag([row], name, tmp_path, flip_rows=False, sources=ours)
    res = drc.magic_drc(tmp_path, name, tmp_path / "wd")
    counts = tap_rule_counts(res)
    if which == "largest_pass":
        assert res.count == 0, drc.describe(res, "Magic")
    else:
        assert counts["(LU.2)"] > 0 and counts["(LU.3)"] > 0, drc.describe(res, "Magic")
        assert counts["(nwell.4)"] == 0 and res.count == counts["(LU.2)"] + counts["(LU.3)"], \
            drc.describe(res, "Magic")


@pytest.mark.parametrize("limit", [3, 11])
def test_tap_bisection_reports_largest_pass_and_first_fail(monkeypatch, ours, tmp_path, limit):
    """The bisection with a stand-in Magic that fails rows longer than `limit` cells: largest pass and first
    fail must be limit and limit + 1, not swapped, for a limit in the lower and the upper half."""
    def fake_magic_drc(mag_dir, name, workdir):
        k = int(name.rsplit("_", 1)[1])
        errs = [] if k <= limit else [("N-diff distance to P-tap must be < 15.0um (LU.2)", (0, 0, 1, 1))]
        return drc.DrcResult(len(errs), errs)
    monkeypatch.setattr(drc, "magic_drc", fake_magic_drc)
    m = drc.measure_tap_distance(T, I, F, ours, tmp_path, "two_taps_logic", max_count=16)
    assert (m.largest_pass.count, m.first_fail.count) == (limit, limit + 1)
    assert m.largest_pass.passed and not m.first_fail.passed
    assert m.largest_pass.span_um == pytest.approx(limit * 1.44)
    assert m.first_fail.span_um == pytest.approx((limit + 1) * 1.44)


def test_tap_bisection_refuses_undecided_ranges(monkeypatch, ours, tmp_path):
    monkeypatch.setattr(drc, "magic_drc", lambda *a: drc.DrcResult(0, []))
    with pytest.raises(util.CheckError, match="still passing"):
        drc.measure_tap_distance(T, I, F, ours, tmp_path, "two_taps_logic", max_count=8)
    monkeypatch.setattr(drc, "magic_drc", lambda *a: drc.DrcResult(1, [("x (LU.3)", (0, 0, 1, 1))]))
    with pytest.raises(util.CheckError, match="shortest row already fails"):
        drc.measure_tap_distance(T, I, F, ours, tmp_path, "two_taps_logic", max_count=8)
    monkeypatch.setattr(drc, "magic_drc", lambda *a: drc.DrcResult(1, [("Metal1 spacing (met1.2)", (0, 0, 1, 1))]))
    with pytest.raises(util.CheckError, match="other than tap rules"):
        drc.measure_tap_distance(T, I, F, ours, tmp_path, "two_taps_logic", max_count=8)


# ----------------------------------------------------------------------------- planted rule cuts

# The rules issue 8 asks to be drawn at their limit and one grid step past it (tests/cases/drc/planted_rules.json
# holds each rule's value, where it was read in the kit, and the place its shapes are drawn).
PLANTED_RULES = ("diffusion width", "diffusion spacing", "licon size", "licon spacing", "poly width", "poly spacing",
                 "li1 spacing", "met1 spacing", "met1 width", "met2 spacing", "met2 width", "n-well width",
                 "n-well spacing")
KINDS = ("space", "width", "contact_width", "contact_space", "well_width", "well_space")
WITH = {"contact_width": ("diffusion", "li1"), "contact_space": ("diffusion", "li1"),
        "well_width": ("tap", "tap_contact", "li1"), "well_space": ("tap", "tap_contact", "li1")}
LICON_GDS = (66, 44)
UNIT = 0.005


def _collapse(text: str) -> str:
    """Line continuations and runs of white space as one space (how planted_rules.json quotes the kit's lines)."""
    return re.sub(r"\s+", " ", text.replace("\\\n", " "))


def magic_type_names() -> set[str]:
    """Every layer name and alias in the types section of the kit's Magic technology."""
    text = util.require_file(kit.MAGIC_TECH, "Magic technology of the kit").read_text()
    m = re.search(r"^types\n(.*?)^end$", text, re.M | re.S)
    if not m:
        raise util.CheckError(f"{kit.MAGIC_TECH}: no types section")
    names = set()
    for line in m.group(1).splitlines():
        parts = line.split()
        if len(parts) == 2 and not parts[0].startswith("#"):
            names.update(parts[1].split(","))
    return names


def load_rules(path: Path, expected: tuple[str, ...] = PLANTED_RULES) -> dict:
    """planted_rules.json, read and checked: a missing or unreadable file, a rule missing or not asked for, a
    rule without a value (or one off the 0.005 um grid, or unlike the kit's line it quotes), a layer the kit's
    Magic technology does not name, an unknown kind, or a rule no deck checks is a CheckError, never a case
    drawn with a default."""
    path = Path(path)
    if not path.is_file():
        raise util.CheckError(f"{path}: planted rules missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise util.CheckError(f"{path}: unreadable: {e}") from e
    if not isinstance(data, dict) or data.get("grid_um") != UNIT:
        raise util.CheckError(f"{path}: grid_um must be {UNIT} (Magic's grid for sky130A)")
    clear = data.get("clearance_um")
    if not isinstance(clear, (int, float)) or isinstance(clear, bool) or clear <= 0:
        raise util.CheckError(f"{path}: no clearance_um")
    rules = data.get("rules")
    if not isinstance(rules, list) or not rules:
        raise util.CheckError(f"{path}: no rules")
    known = magic_type_names()
    tech = _collapse(util.require_file(kit.MAGIC_TECH, "Magic technology of the kit").read_text())
    deck = _collapse(util.require_file(drc.KLAYOUT_DECK, "KLayout DRC deck of the kit").read_text())

    def on_grid(v) -> bool:
        return (isinstance(v, (int, float)) and not isinstance(v, bool)
                and abs(v / UNIT - round(v / UNIT)) < 1e-6)

    names = []
    for r in rules:
        where = f"{path}: rule {r.get('name')!r}" if isinstance(r, dict) else f"{path}: rule {r!r}"
        if not isinstance(r, dict):
            raise util.CheckError(f"{where}: not an object")
        missing = [k for k in ("name", "kind", "magic_layer", "value_um", "at_um", "magic_rule", "klayout_rule")
                   if k not in r]
        if missing:
            raise util.CheckError(f"{where}: no {missing}")
        names.append(r["name"])
        v = r["value_um"]
        if not on_grid(v) or v <= UNIT:
            raise util.CheckError(f"{where}: value_um {v!r} is not a length on the {UNIT} um grid")
        if r["kind"] not in KINDS:
            raise util.CheckError(f"{where}: unknown kind {r['kind']!r}")
        at = r["at_um"]
        if not (isinstance(at, list) and len(at) == 2 and all(on_grid(t) for t in at)):
            raise util.CheckError(f"{where}: at_um {at!r} is not an x, y on the grid")
        w = r.get("with", {})
        if not isinstance(w, dict) or set(w) != set(WITH.get(r["kind"], ())):
            raise util.CheckError(f"{where}: 'with' must name {WITH.get(r['kind'], ())} for kind {r['kind']}")
        layers = [r["magic_layer"]] + [w[k] for k in WITH.get(r["kind"], ())]
        unknown = [l for l in layers if not isinstance(l, str) or l not in known]
        if unknown:
            raise util.CheckError(f"{where}: layers {unknown} are not in the kit's Magic technology")
        if r["magic_rule"] is None and r["klayout_rule"] is None:
            raise util.CheckError(f"{where}: checked by neither deck")
        for tool, text, num in (("magic", tech, r"(?<![\w.])(\d+)(?![\w.])"), ("klayout", deck, r"\((\d+\.\d+),")):
            rule = r[f"{tool}_rule"]
            if rule is None:
                if not r.get(f"{tool}_why_not"):
                    raise util.CheckError(f"{where}: {tool}_rule null without {tool}_why_not")
                continue
            read = r.get(f"{tool}_read")
            if not (isinstance(rule, str) and rule and isinstance(read, dict) and isinstance(read.get("line"), str)
                    and read.get("section")):
                raise util.CheckError(f"{where}: {tool}_rule without {tool}_read section and line")
            line = _collapse(read["line"]).strip()
            if line not in text:
                raise util.CheckError(f"{where}: {tool} line {line!r} is not in the kit's file")
            if (rule not in line) if tool == "magic" else (f'output("{rule}"' not in line):
                raise util.CheckError(f"{where}: {tool} line does not name {rule!r}")
            found = re.findall(num, line.split('"')[0] if tool == "magic" else line)
            want = round(v * 1000) if tool == "magic" else v
            if len(found) != 1 or (int(found[0]) if tool == "magic" else float(found[0])) != want:
                raise util.CheckError(f"{where}: {tool} line gives {found}, not {want}")
    if len(set(names)) != len(names):
        raise util.CheckError(f"{path}: rule names repeated")
    if sorted(names) != sorted(expected):
        raise util.CheckError(f"{path}: rules {sorted(names)}, expected {sorted(expected)}")
    return data


RULES = load_rules(CASES / "planted_rules.json")
RULE = {r["name"]: r for r in RULES["rules"]}
GRID = RULES["grid_um"]


def plant(mag: Path, shapes: list[tuple[str, tuple[float, float, float, float]]]):
    """Draw extra paint (Magic layer, um box) into the top cell of a copied .mag."""
    lines = mag.read_text().splitlines()
    at = next(k for k, l in enumerate(lines)
              if l.startswith("use ") or l in ("<< labels >>", "<< properties >>", "<< end >>"))
    new = []
    for layer, box in shapes:
        new += [f"<< {layer} >>", "rect " + " ".join(str(int(round(v / UNIT))) for v in box)]
    mag.write_text("\n".join(lines[:at] + new + lines[at:]) + "\n")


def rule_shapes(rule: dict, value: float, x0: float, y0: float):
    """The shapes of one rule's group, lower left corner at x0, y0 (planted_rules.json, _about, says what each
    kind draws)."""
    L, kind, v, w = rule["magic_layer"], rule["kind"], value, rule.get("with", {})

    def b(layer, *xy):
        return (layer, tuple(round(t, 3) for t in xy))

    def well(xw, ww):       # an n-well holding an N-tap (drc(full) fails a well without one: nwell.4)
        return [b(L, xw, y0, xw + ww, y0 + 2.0), b(w["tap"], xw + 0.2, y0 + 0.795, xw + 0.61, y0 + 1.205),
                b(w["tap_contact"], xw + 0.32, y0 + 0.915, xw + 0.49, y0 + 1.085),
                b(w["li1"], xw + 0.32, y0 + 0.75, xw + 0.49, y0 + 1.25)]

    if kind == "space":
        return [b(L, x0, y0, x0 + 0.5, y0 + 1.0), b(L, x0 + 0.5 + v, y0, x0 + 1.0 + v, y0 + 1.0)]
    if kind == "width":
        return [b(L, x0, y0, x0 + v, y0 + 1.0)]
    if kind == "contact_width":
        return [b(w["diffusion"], x0, y0, x0 + 0.5, y0 + 1.0),
                b(L, x0 + 0.165, y0 + 0.415, x0 + 0.165 + v, y0 + 0.585),
                b(w["li1"], x0 + 0.165, y0 + 0.25, x0 + 0.335, y0 + 0.75)]
    if kind == "contact_space":
        a, c = x0 + 0.12, x0 + 0.29 + v
        return [b(w["diffusion"], x0, y0, c + 0.29, y0 + 1.0),
                b(L, a, y0 + 0.415, a + 0.17, y0 + 0.585), b(L, c, y0 + 0.415, c + 0.17, y0 + 0.585),
                b(w["li1"], a, y0 + 0.25, c + 0.17, y0 + 0.75)]
    if kind == "well_width":
        return well(x0, v)
    if kind == "well_space":
        return well(x0, 1.0) + well(x0 + 1.0 + v, 1.0)
    raise ValueError(kind)


def planted_groups(cut: str | None) -> dict[str, list]:
    """Each rule's shapes at its place, at the rule, except `cut`, drawn one grid step under it (every rule
    here is a minimum, so under is past)."""
    out = {}
    for r in RULES["rules"]:
        v = round(r["value_um"] - (GRID if r["name"] == cut else 0.0), 3)
        out[r["name"]] = rule_shapes(r, v, *r["at_um"])
    return out


def group_box(shapes) -> tuple[float, float, float, float]:
    bs = [b for _, b in shapes]
    return (min(b[0] for b in bs), min(b[1] for b in bs), max(b[2] for b in bs), max(b[3] for b in bs))


def box_distance(a, b) -> float:
    dx = max(b[0] - a[2], a[0] - b[2], 0.0)
    dy = max(b[1] - a[3], a[1] - b[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def planted_copy(arrays: Path, dst: Path, cut: str | None) -> Path:
    """Copy of the array folder whose tap|inv|tap gets every rule's group (planted_groups) in its top cell."""
    shutil.copytree(arrays, dst)
    plant(dst / "tit.mag", [s for shapes in planted_groups(cut).values() for s in shapes])
    return dst


def gds_boxes(gds: Path, top: str, layer: tuple[int, int], within) -> list[tuple[float, float, float, float]]:
    """The merged shapes of one GDS layer inside a box (um), each as its bounding box."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    r = db.Region(ly.cell(top).begin_shapes_rec(ly.layer(*layer))).merged()
    r &= db.Region(db.DBox(*within).to_itype(ly.dbu))
    out = []
    for p in r.each():
        bb = p.bbox().to_dtype(ly.dbu)
        out.append((round(bb.left, 3), round(bb.bottom, 3), round(bb.right, 3), round(bb.top, 3)))
    return sorted(out)


def contact_cuts_as_drawn(gds: Path, groups: dict[str, list], cut: str | None) -> Path:
    """The licons of Magic's GDS in each contact group must be the contacts as drawn. Where planted_rules.json
    says Magic writes none (gds_cut_drawn_by_test: a contact narrower than a licon), there must be none, and
    the drawn contact is written into the GDS as licon so that the KLayout deck judges the same shape."""
    import klayout.db as db
    add = []
    for name, shapes in groups.items():
        rule = RULE[name]
        if rule["kind"] not in ("contact_width", "contact_space"):
            continue
        drawn = sorted(b for l, b in shapes if l == rule["magic_layer"])
        got = gds_boxes(gds, "tit", LICON_GDS, group_box(shapes))
        if name == cut and rule.get("gds_cut_drawn_by_test"):
            assert got == [], (name, got)
            add += drawn
        else:
            assert got == drawn, (name, got, drawn)
    if add:
        ly = db.Layout()
        ly.read(str(gds))
        top = ly.cell("tit")
        for bx in add:
            top.shapes(ly.layer(*LICON_GDS)).insert(db.DBox(*bx))
        ly.write(str(gds))
    return gds


def both_tools(d: Path, wd: Path, cut: str | None = None):
    m = drc.magic_drc(d, "tit", wd)
    g = drc.magic_gds(d, "tit", wd / "tit.gds", wd)
    contact_cuts_as_drawn(g, planted_groups(cut), cut)
    return m, drc.klayout_drc(g, "tit", wd)


def row_paint_box(mag: Path) -> tuple[float, float, float, float]:
    """The paint extent (um) of an unflipped single row written by array_mag, from its use boxes."""
    text = mag.read_text()
    boxes = []
    for t, bx in re.findall(r"^transform (.*)\nbox (.*)$", text, re.M):
        a, b, c, d, e, f = map(int, t.split())
        assert (a, b, d, e) == (1, 0, 0, 1), t
        x0, y0, x1, y1 = map(int, bx.split())
        boxes.append(((c + x0) * UNIT, (f + y0) * UNIT, (c + x1) * UNIT, (f + y1) * UNIT))
    assert boxes, mag
    return group_box([(None, b) for b in boxes])


def test_planted_groups_stand_clear_of_each_other_and_the_row(arrays):
    """Every group, at the rule and one step past it, at least clearance_um from every other group and from
    the row's paint: no rule between groups (the largest spacing drawn is nwell.2a, 1.27 um) can fire."""
    clear = RULES["clearance_um"]
    row = row_paint_box(arrays / "tit.mag")
    for cut in (None, *PLANTED_RULES):
        boxes = {n: group_box(s) for n, s in planted_groups(cut).items()}
        for n, bx in boxes.items():
            assert box_distance(bx, row) >= clear - 1e-9, (cut, n, bx, row)
            for n2, bx2 in boxes.items():
                if n2 != n:
                    assert box_distance(bx, bx2) >= clear - 1e-9, (cut, n, n2)


def test_all_rules_exactly_at_limit_pass_both(arrays, tmp_path):
    m, k = both_tools(planted_copy(arrays, tmp_path / "mag", None), tmp_path / "wd")
    assert m.count == 0, drc.describe(m, "Magic")
    assert k.count == 0, drc.describe(k, "KLayout")


@pytest.mark.parametrize("cut", PLANTED_RULES)
def test_one_rule_one_step_under_fails_both_and_only_it(arrays, tmp_path, cut):
    """One group one grid step past its rule, the others at theirs: each deck that checks the rule (both, for
    every rule here; planted_rules.json names the rule in each) reports it and nothing else, and only at the
    group; a deck that does not check it (klayout_rule or magic_rule null) must report nothing."""
    rule = RULE[cut]
    m, k = both_tools(planted_copy(arrays, tmp_path / "mag", cut), tmp_path / "wd", cut)
    if rule["magic_rule"] is None:
        assert m.count == 0, drc.describe(m, "Magic")
    else:
        assert m.count > 0 and all(rule["magic_rule"] in r for r, _ in m.errors), drc.describe(m, "Magic")
    if rule["klayout_rule"] is None:
        assert k.count == 0, drc.describe(k, "KLayout")
    else:
        assert k.count > 0 and set(k.by_rule()) == {rule["klayout_rule"]}, drc.describe(k, "KLayout")
    # every error is at the cut group (a width marker of Magic's lies just outside the shape)
    x0, y0, x1, y1 = group_box(planted_groups(cut)[cut])
    for r, b in m.errors + k.errors:
        assert x0 - 0.05 <= b[0] <= b[2] <= x1 + 0.05 and y0 - 0.05 <= b[1] <= b[3] <= y1 + 0.05, (r, b)


def test_planted_rules_input_damaged_fails(tmp_path):
    """planted_rules.json missing, unreadable, or with a rule garbled: reading it fails; nothing is drawn with
    a default, and a rule the cuts above do not cover fails too."""
    import copy
    src = CASES / "planted_rules.json"
    good = json.loads(src.read_text())
    assert load_rules(src)["rules"]

    def variant(change):
        d = copy.deepcopy(good)
        change(d)
        return d

    def rule(d, name):
        return next(r for r in d["rules"] if r["name"] == name)

    cases = {
        "missing": None,
        "truncated": src.read_text()[: len(src.read_text()) // 2],
        "not_utf8": b"\xff\xfe{",
        "no_value": variant(lambda d: rule(d, "poly width").pop("value_um")),
        "value_null": variant(lambda d: rule(d, "poly width").update(value_um=None)),
        "value_text": variant(lambda d: rule(d, "poly width").update(value_um="0.15")),
        "value_off_grid": variant(lambda d: rule(d, "poly width").update(value_um=0.1525)),
        "value_unlike_kit": variant(lambda d: rule(d, "poly width").update(value_um=0.145)),
        "value_zero": variant(lambda d: rule(d, "met2 width").update(value_um=0)),
        "unknown_layer": variant(lambda d: rule(d, "met2 width").update(magic_layer="metal9")),
        "unknown_with_layer": variant(lambda d: rule(d, "n-well width")["with"].update(tap_contact="ntapcont9")),
        "with_missing": variant(lambda d: rule(d, "licon size").pop("with")),
        "unknown_kind": variant(lambda d: rule(d, "poly width").update(kind="area")),
        "no_place": variant(lambda d: rule(d, "poly width").pop("at_um")),
        "no_deck": variant(lambda d: rule(d, "poly width").update(magic_rule=None, klayout_rule=None)),
        "line_not_in_kit": variant(lambda d: rule(d, "met1 width")["klayout_read"].update(
            line='m1.width(0.13, euclidian).output("m1.1"')),
        "no_read": variant(lambda d: rule(d, "met1 width").pop("magic_read")),
        "rule_removed": variant(lambda d: d["rules"].remove(rule(d, "n-well spacing"))),
        "rule_repeated": variant(lambda d: d["rules"].append(copy.deepcopy(rule(d, "poly width")))),
        "no_rules": variant(lambda d: d.update(rules=[])),
        "grid_changed": variant(lambda d: d.update(grid_um=0.001)),
    }
    for name, data in cases.items():
        p = tmp_path / f"{name}.json"
        if isinstance(data, bytes):
            p.write_bytes(data)
        elif isinstance(data, str):
            p.write_text(data)
        elif data is not None:
            p.write_text(json.dumps(data))
        with pytest.raises(util.CheckError):
            load_rules(p)
            pytest.fail(f"damaged planted rules {name} were read as good")


def test_unknown_layer_in_a_mag_fails_the_magic_gates(arrays, tmp_path):
    """A layer the kit's Magic technology does not name (here from a garbled rule): Magic drops that paint with
    'Unrecognized layer' and goes on, so the copy checked clean; the gates now refuse the run."""
    d = tmp_path / "mag"
    shutil.copytree(arrays, d)
    plant(d / "tit.mag", [("metal9", (0.5, 5.0, 0.6, 6.0))])
    with pytest.raises(util.CheckError, match="Unrecognized layer"):
        drc.magic_drc(d, "tit", tmp_path / "wd")
    with pytest.raises(util.CheckError, match="Unrecognized layer"):
        drc.magic_gds(d, "tit", tmp_path / "x.gds", tmp_path / "wd")


# ----------------------------------------------------------------------------- missing and damaged inputs

def test_missing_mag_fails(arrays, tmp_path):
    with pytest.raises(util.CheckError, match="missing or empty"):
        drc.magic_drc(arrays, "am_nosuch_1", tmp_path)
    with pytest.raises(util.CheckError):
        drc.magic_gds(arrays, "am_nosuch_1", tmp_path / "x.gds", tmp_path)


def test_missing_mag_fails_inside_magic_too(arrays, tmp_path):
    """The Tcl script checks the file itself (Magic would create an empty cell and report 0)."""
    with pytest.raises(util.CheckError, match="no file am_nosuch_1.mag"):
        drc.run_magic_drc_script(arrays, "am_nosuch_1", [], tmp_path)


def test_missing_subcell_with_kit_name_is_not_taken_from_kit(standins, tmp_path):
    """Without the inverter's .mag in the folder, Magic must not load the kit's cell of that name."""
    d = tmp_path / "mag"
    shutil.copytree(standins, d)
    (d / f"{KI}.mag").unlink()
    with pytest.raises(util.CheckError, match=KI):
        drc.magic_drc(d, "kit_tit", tmp_path / "wd")
    with pytest.raises(util.CheckError):   # and inside Magic, with the Python pre-check bypassed
        drc.run_magic_drc_script(d, "kit_tit", [KT], tmp_path / "wd2")


def test_empty_mag_fails(tmp_path):
    d = tmp_path / "mag"
    d.mkdir()
    (d / "am_empty_1.mag").write_text("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< end >>\n")
    with pytest.raises(util.CheckError, match="empty"):
        drc.magic_drc(d, "am_empty_1", tmp_path / "wd")


def test_gds_copied_from_kit_file_fails(tmp_path):
    """A kit .mag that still has GDS_FILE makes Magic copy the old GDS ('Copying output')."""
    d = tmp_path / "mag"
    d.mkdir()
    shutil.copyfile(KIT_MAG / f"{KI}.mag", d / f"{KI}.mag")
    with pytest.raises(util.CheckError, match="copied old GDS"):
        drc.magic_gds(d, KI, tmp_path / "x.gds", tmp_path / "wd")


def test_magic_log_damage_fails(tit_run):
    _, _, _, wd = tit_run
    text = (wd / "magic_drc_tit.log").read_text()
    assert drc.parse_magic_drc_log(text).count == 0
    with pytest.raises(util.CheckError, match=f"no '{runner.DONE_MARKER}'"):
        drc.parse_magic_drc_log(text.split(drc.SENTINEL)[0])                  # truncated
    with pytest.raises(util.CheckError, match=f"no '{drc.SENTINEL}'"):       # finished, but no count
        drc.parse_magic_drc_log(re.sub(rf"^{drc.SENTINEL} .*\n", "", text, flags=re.M))
    with pytest.raises(util.CheckError, match="status 139"):
        drc.parse_magic_drc_log(text, returncode=139)                          # crash
    with pytest.raises(util.CheckError, match="reported errors.*invalid command name"):
        drc.parse_magic_drc_log(drc.TCL_ERROR_TAG + " invalid command name\n" + text)
    with pytest.raises(util.CheckError, match="Creating new cell"):
        drc.parse_magic_drc_log("Creating new cell\n" + text)
    with pytest.raises(util.CheckError, match="count 0 but 1 error lines"):
        drc.parse_magic_drc_log(f"{drc.ERROR_TAG}\tx (met1.2)\t0 0 1 1\n" + text)
    with pytest.raises(util.CheckError, match="unreadable Magic DRC box"):
        drc.parse_magic_drc_log(f"{drc.ERROR_TAG}\tx (met1.2)\t0 0 1\n" + text.replace(
            f"{drc.SENTINEL} 0", f"{drc.SENTINEL} 1"))


def test_lyrdb_damage_fails(tit_run, tmp_path):
    m, g, k, wd = tit_run
    good = (wd / "tit.lyrdb").read_text()
    assert drc.parse_lyrdb(wd / "tit.lyrdb", "tit").count == 0
    cases = {
        "truncated": good[: len(good) // 2],
        "garbled": good.replace("<items>", "<items", 1),
        "empty": "",
        "no_items": re.sub(r"<items>.*</items>", "", good, flags=re.S),
        "no_m1": good.replace("<name>m1.1</name>", "<name>x</name>"),
        "item_unknown_category": good.replace(
            "<items>", "<items><item><category>'zz.9'</category><values><value>polygon: (0,0;1,0;1,1)"
                       "</value></values></item>", 1),
        "item_no_shape": good.replace(
            "<items>", "<items><item><category>'m1.2'</category><values></values></item>", 1),
    }
    for name, text in cases.items():
        p = tmp_path / f"{name}.lyrdb"
        p.write_text(text)
        with pytest.raises(util.CheckError):
            drc.parse_lyrdb(p, "tit")
            pytest.fail(f"damaged report {name} was read as a pass")
    with pytest.raises(util.CheckError, match="top cell"):
        drc.parse_lyrdb(wd / "tit.lyrdb", "am_other")
    with pytest.raises(util.CheckError, match="missing"):
        drc.parse_lyrdb(tmp_path / "absent.lyrdb", "tit")
    with pytest.raises(util.CheckError, match="no rule categories"):
        drc.parse_lyrdb(CASES / "no_categories.lyrdb", "tit")


def test_klayout_run_without_feol_beol_is_refused(tit_run, tmp_path):
    """The deck run without feol/beol writes a report with no categories; it must not read as clean."""
    _, g, _, _ = tit_run
    report = tmp_path / "bare.lyrdb"
    from amstick.tools import klayout as klayout_tool
    klayout_tool.run(drc.KLAYOUT_DECK, {"input": g, "report": report, "top_cell": "tit", "thr": 1}, tmp_path)
    with pytest.raises(util.CheckError, match="no rule categories"):
        drc.parse_lyrdb(report, "tit")


def test_klayout_wrong_top_cell_fails(tit_run, tmp_path):
    _, g, _, _ = tit_run
    with pytest.raises(util.CheckError):
        drc.klayout_drc(g, "am_nosuch_1", tmp_path)


def test_tools_missing_on_path_fail(tit_run, arrays, monkeypatch, tmp_path):
    _, g, _, _ = tit_run
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(util.CheckError, match="magic"):
        drc.magic_drc(arrays, "tit", tmp_path / "a")
    with pytest.raises(util.CheckError, match="magic"):
        drc.magic_gds(arrays, "tit", tmp_path / "a.gds", tmp_path / "a")
    with pytest.raises(util.CheckError, match="klayout"):
        drc.klayout_drc(g, "tit", tmp_path / "b")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(util.CheckError, match="missing or empty"):
        drc.klayout_drc(tmp_path / "absent.gds", "tit", tmp_path)


def test_empty_mag_fails_inside_magic_too(tmp_path):
    d = tmp_path / "mag"
    d.mkdir()
    (d / "am_empty_1.mag").write_text("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< end >>\n")
    with pytest.raises(util.CheckError, match="no paint after flattening"):
        drc.run_magic_drc_script(d, "am_empty_1", [], tmp_path / "wd")


def test_error_boxes_are_ordered_whatever_the_point_order(tmp_path):
    """KLayout values list points in any order; the box must be (min x, min y, max x, max y) either way."""
    assert drc._value_bbox("edge-pair: (3.135,4;3.135,5)/(3,5;3,4)") == (3.0, 4.0, 3.135, 5.0)
    assert drc._value_bbox("edge-pair: (3,5;3,4)/(3.135,4;3.135,5)") == (3.0, 4.0, 3.135, 5.0)
    assert drc._value_bbox("polygon: (1,2;0,2;0,-1;1,-1)") == (0.0, -1.0, 1.0, 2.0)
    assert drc._value_bbox("polygon: ") is None
    text = drc.parse_magic_drc_log(f"{drc.ERROR_TAG}\tx (met1.2)\t2.5 0.5 3.0 1.0\n{drc.SENTINEL} 1\n"
                                   f"{runner.DONE_MARKER}\n")
    assert text.errors == [("x (met1.2)", (2.5, 0.5, 3.0, 1.0))]


def test_by_rule_counts_each_rule_separately():
    r = drc.DrcResult(3, [("a (li.3)", (0, 0, 1, 1)), ("b (met1.2)", (0, 0, 1, 1)), ("a (li.3)", (1, 1, 2, 2))])
    assert r.by_rule() == {"a (li.3)": 2, "b (met1.2)": 1}
    assert not r.clean and drc.DrcResult(0, []).clean


# ----------------------------------------------------------------------------- rows with the kit's hs cells

def test_mixed_rows_put_every_hs_neighbour_between_our_cells():
    """arrangements()['hs_mixed'] (shared by the grader and the main job): two rows, the second flipped by
    rows_drc; every hs neighbour has the cell on both sides, the hs tap stands on both sides of our tap and of
    the cell."""
    htap = drc.hs_tap()
    for c in ALL:
        rows = drc.arrangements(c, T)["hs_mixed"]
        assert len(rows) == 2 and rows[0] == rows[1]
        row = rows[0]
        pairs = set(zip(row, row[1:]))
        for h in drc.HS_NEIGHBOURS:
            assert (c, h) in pairs and (h, c) in pairs, (c, h, row)
        for ours_ in (T, c):
            assert (htap, ours_) in pairs and (ours_, htap) in pairs, (ours_, row)


# mixed_row with made-up widths (um): the tap policy (template.TAP_MAX_DISTANCE, left edge to left edge) in rows
# of a wide cell, a narrow cell, and cells whose row meets the limit exactly or one grid step (0.005) past it.
HS_MADE_UP = ("h_inv", "h_latch", "h_einv", "h_tap")
MADE_UP_W = {"our_tap": 0.48, "h_tap": 0.48, "h_inv": 1.44, "h_latch": 7.68, "h_einv": 2.4, "wide": 7.2,
             "narrow": 1.44}
TAPS = ("our_tap", "h_tap")


def made_up_row(cell, widths=None):
    w = dict(MADE_UP_W, **(widths or {}))
    return drc.mixed_row(cell, "our_tap", HS_MADE_UP, width=w.__getitem__), w


def tap_gaps(row, width) -> list[float]:
    """Distances between the left edges of successive tap cells of a row (ours or hs)."""
    xs, x = [], 0.0
    for c in row:
        xs.append(x)
        x += width[c]
    tx = [x for c, x in zip(row, xs) if c in TAPS]
    return [b - a for a, b in zip(tx, tx[1:])]


def check_mixed(row, cell, width):
    """The rules mixed_row keeps: taps at most TAP_MAX_DISTANCE apart; each hs neighbour and each hs tap put in
    between two copies of the cell; our tap between two hs taps at both ends."""
    assert max(tap_gaps(row, width)) <= template.TAP_MAX_DISTANCE + 1e-9, (tap_gaps(row, width), row)
    assert row[:4] == ["h_tap", "our_tap", "h_tap", cell] and row[-4:] == [cell, "h_tap", "our_tap", "h_tap"]
    inner = row[3:-3]
    for i, c in enumerate(inner):
        if c != cell:
            assert c in HS_MADE_UP and inner[i - 1] == cell and inner[i + 1] == cell, (i, row)
    assert [c for c in inner if c not in (cell, "h_tap")] == list(HS_MADE_UP[:-1])


def test_mixed_row_of_a_narrow_cell_is_unchanged():
    row, w = made_up_row("narrow")
    assert row == ["h_tap", "our_tap", "h_tap", "narrow", "h_inv", "narrow", "h_latch", "narrow", "h_einv", "narrow",
                   "h_tap", "our_tap", "h_tap"]
    check_mixed(row, "narrow", w)


def test_mixed_row_of_a_wide_cell_gets_hs_taps_with_new_copies():
    """A 7.2 um cell (am_latz_1's width): tap, cell, h_inv, cell, h_latch, cell would end 31.2 um past the
    last tap; an hs tap and a new copy of the cell go in before h_latch, and again before h_einv."""
    row, w = made_up_row("wide")
    assert row == ["h_tap", "our_tap", "h_tap", "wide", "h_inv", "wide", "h_tap", "wide", "h_latch", "wide",
                   "h_tap", "wide", "h_einv", "wide", "h_tap", "our_tap", "h_tap"]
    check_mixed(row, "wide", w)


@pytest.mark.parametrize("h_latch, tap_before_latch", [(10.2, False), (10.205, True)])
def test_mixed_row_tap_limit_each_side(h_latch, tap_before_latch):
    """Cell 1.44, h_inv 10.0: the row from the tap's left edge to the end of cell, h_inv, cell, h_latch, cell
    is 14.8 + h_latch um. At 10.2 it meets TAP_MAX_DISTANCE (25) exactly and no tap goes in before h_latch (the
    next tap stands exactly 25 um from the first); at 10.205, one grid step more, an hs tap goes in first."""
    row, w = made_up_row("narrow", {"h_inv": 10.0, "h_latch": h_latch})
    check_mixed(row, "narrow", w)
    i = row.index("h_latch")
    assert (row[i - 3:i] == ["narrow", "h_tap", "narrow"]) == tap_before_latch, row
    assert row[i - 2:i] == (["h_tap", "narrow"] if tap_before_latch else ["h_inv", "narrow"]), row
    gaps = tap_gaps(row, w)
    if not tap_before_latch:
        assert max(gaps) == pytest.approx(template.TAP_MAX_DISTANCE, abs=1e-9), gaps


def test_mixed_row_that_cannot_keep_the_tap_policy_is_an_error():
    """h_tap, cell, h_latch, cell is 0.48 + 7.2 + 12.0 + 7.2 = 26.88 um: no tap put in keeps the policy."""
    with pytest.raises(util.CheckError, match="TAP_MAX_DISTANCE"):
        made_up_row("wide", {"h_latch": 12.0})


def test_mixed_row_default_widths_keep_the_tap_policy_for_every_cell():
    """The rows the sign-off runs (widths from the definitions and the sky130hs LEF) keep the policy."""
    for c in ALL:
        row = drc.mixed_row(c, T)
        w = {n: drc.cell_width(n) for n in set(row)}
        xs, x = [], 0.0
        for n in row:
            xs.append(x)
            x += w[n]
        tx = [x for n, x in zip(row, xs) if n in (T, drc.hs_tap())]
        assert max(b - a for a, b in zip(tx, tx[1:])) <= template.TAP_MAX_DISTANCE + 1e-9, (c, row)


def test_hs_tap_is_the_platforms_welltap():
    assert drc.hs_tap() == "sky130_fd_sc_hs__tapvpwrvgnd_1"
    with pytest.raises(util.CheckError, match="not sky130_fd_sc_hs"):
        drc.hs_views(["sky130_fd_sc_hd__inv_1"], Path("/nonexistent/never/written"))


@pytest.mark.parametrize("cell", ALL)
def test_every_cell_abuts_the_hs_cells_clean(ours, tmp_path, cell):
    """Each of our cells between hs inv_1, dlxtp_1 and einvp_1 and beside the hs tap, in both orders and both
    row orientations: clean in Magic drc(full) and in the kit's KLayout deck."""
    gds = {c: p.with_suffix(".gds") for c, p in ours.items()}
    m, k = drc.rows_drc(drc.arrangements(cell, T)["hs_mixed"], f"mixed_{cell}", ours, gds, tmp_path)
    assert m.count == 0, drc.describe(m, "Magic")
    assert k.count == 0, drc.describe(k, "KLayout")


def test_rows_of_our_cells_alone_stay_clean(ours, tmp_path):
    """Our cells beside each other in every pairing (tap, fill, logic), two rows, the second flipped."""
    row = [T, F, I, F, F, T, I, I, T, T, F, T]
    gds = {c: p.with_suffix(".gds") for c, p in ours.items()}
    m, k = drc.rows_drc([row, row], "own_rows", ours, gds, tmp_path)
    assert m.count == 0, drc.describe(m, "Magic")
    assert k.count == 0, drc.describe(k, "KLayout")


EDGE = json.loads((CASES / "edge_cases.json").read_text())
_FIELD = {"x0": 0, "y0": 1, "x1": 2, "y1": 3}


def set_hint(mag: Path, layer: str, box: int, edge: str, um: float):
    """Move one edge of one box of the MASKHINTS_<layer> property of a copied .mag."""
    text = mag.read_text()
    m = re.search(rf"^string MASKHINTS_{layer} (.*)$", text, re.M)
    assert m, f"{mag}: no MASKHINTS_{layer}"
    v = m.group(1).split()
    v[4 * box + _FIELD[edge]] = str(int(round(um / UNIT)))
    mag.write_text(text[:m.start(1)] + " ".join(v) + text[m.end(1):])


def damaged_cell(src_mag: Path, cell: str, change: dict | None, dst: Path) -> tuple[Path, Path]:
    """A copy of a generated cell with one change drawn in (or none), and its GDS written by Magic."""
    d = dst / "mag"
    d.mkdir(parents=True)
    mag = d / f"{cell}.mag"
    shutil.copyfile(src_mag, mag)
    if change and "paint" in change:
        layer, box = change["paint"]
        plant(mag, [(layer, tuple(box))])
    if change and "hint" in change:
        set_hint(mag, *change["hint"])
    g = drc.magic_gds(d, cell, dst / f"{cell}.gds", dst / "wd")
    w = drc.mag_fixed_bbox(mag)
    gen.add_areaid(g, cell, (w[2] - w[0]) * UNIT)
    return mag, g


def _edge_params():
    for c in EDGE["cases"]:
        yield pytest.param(c, "past", id=f"{c['name']}-past")
        if "limit" in c:
            yield pytest.param(c, "limit", id=f"{c['name']}-limit")


@pytest.mark.parametrize("case, which", list(_edge_params()))
def test_edge_rule_planted_just_past_fails(ours, tmp_path, case, which):
    """Each edge rule of the template, drawn one grid step past the rule in a copy of the cell beside an hs cell
    that reaches the same rule on its facing edge: the rule's own check fails, and nothing else; drawn at the
    rule (where the generated cell is not already at it), the row is clean."""
    cell = {"logic": I, "tap": T}[case["cell"]]
    h = case["neighbour"]
    mag, g = damaged_cell(ours[cell], cell, case[which], tmp_path / "cell")
    mags = {c: p for c, p in ours.items()}
    gds = {c: p.with_suffix(".gds") for c, p in ours.items()}
    mags[cell], gds[cell] = mag, g
    row = [h, cell] if cell == T else [T, h, cell, T]
    m, k = drc.rows_drc([row], f"edge_{case['name']}", mags, gds, tmp_path / "rows")
    if which == "limit":
        assert (m.count, k.count) == (0, 0), drc.describe(m, "Magic") + drc.describe(k, "KLayout")
        return
    assert {drc.short_rule(r) for r, _ in m.errors} == set(case["magic"]), drc.describe(m, "Magic")
    assert set(k.by_rule()) == set(case["klayout"]), drc.describe(k, "KLayout")
    # every error is at the edge between the neighbour and the cell
    hw = drc.mag_fixed_bbox(tmp_path / "rows" / "hs" / f"{h}.mag")
    tw = drc.mag_fixed_bbox(ours[T])
    edge_x = ((hw[2] - hw[0]) + (0 if cell == T else tw[2] - tw[0])) * UNIT
    for rule, b in m.errors + k.errors:
        assert abs((b[0] + b[2]) / 2 - edge_x) < 0.5, (rule, b, edge_x)


def test_generated_cells_sit_at_the_edge_rules(ours):
    """The generated cells against the numbers the planted cases above start from: the logic cell's li1 pad
    at EDGE_LI, its poly EDGE_POLY + 0.01 (PC_EDGE_X), the tap's diffusion at EDGE_DIFF, implant hints from
    x = 0 to the cell's width."""
    import klayout.db as db
    got = {}
    for c in (I, T):
        ly = db.Layout()
        ly.read(str(ours[c].with_suffix(".gds")))
        top = ly.cell(c)
        w = (drc.mag_fixed_bbox(ours[c])[2]) * UNIT
        for name, (l, d) in {"poly": (66, 20), "li1": (67, 20), "tap": (65, 44), "nsdm": (93, 44)}.items():
            r = db.Region(top.begin_shapes_rec(ly.layer(l, d))).merged()
            if name == "li1":       # leave the rails out
                r = r - db.Region(db.Box(-1000, -85, 100000, 85)) - db.Region(db.Box(-1000, 3245, 100000, 3415))
            if not r.is_empty():
                got[(c, name)] = (round(r.bbox().left * ly.dbu, 3), round(w - r.bbox().right * ly.dbu, 3))
    assert got[(I, "li1")][0] == template.EDGE_LI
    assert got[(I, "poly")][0] == round(template.PC_EDGE_X - template.LICON / 2 - template.PC_POLY_ENC[0], 3)
    assert got[(I, "poly")][0] >= template.EDGE_POLY
    assert got[(T, "tap")] == (template.EDGE_DIFF, template.EDGE_DIFF)
    assert got[(I, "nsdm")] == (0.0, 0.0) and got[(T, "nsdm")] == (0.0, 0.0)


# ----------------------------------------------------------------------------- KLayout: sub-cell errors

def hierarchical_gds(path: Path) -> tuple[Path, list[tuple[float, float]]]:
    """A top cell with three placements (one mirrored) of a sub-cell holding two met1 bars 0.13 um apart
    (m1.2 is 0.14): three errors, whose centres in top-level coordinates are returned."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    child = ly.create_cell("am_hchild")
    top = ly.create_cell("am_htop")
    m1 = ly.layer(68, 20)
    child.shapes(m1).insert(db.Box(0, 0, 500, 1000))
    child.shapes(m1).insert(db.Box(630, 0, 1130, 1000))
    centre = db.DPoint(0.565, 0.5)
    places = [db.Trans(db.Trans.R0, 0, 0), db.Trans(db.Trans.R0, 5000, 0), db.Trans(db.Trans.M0, 2000, 9000)]
    out = []
    for t in places:
        top.insert(db.CellInstArray(child.cell_index(), t))
        p = t.to_dtype(ly.dbu) * centre
        out.append((round(p.x, 3), round(p.y, 3)))
    ly.write(str(path))
    return path, out


def test_klayout_places_sub_cell_errors_at_top_level(tmp_path):
    """The deck (deep mode) reports an error inside a sub-cell once, in the sub-cell's coordinates; the gate
    runs it on a flat copy: one error per placement, each where it is in the top cell."""
    g, centres = hierarchical_gds(tmp_path / "h.gds")
    k = drc.klayout_drc(g, "am_htop", tmp_path / "flat")
    assert k.by_rule() == {"m1.2": 3}, k.by_rule()
    got = sorted((round((b[0] + b[2]) / 2, 3), round((b[1] + b[3]) / 2, 3)) for _, b in k.errors)
    assert got == sorted(centres)
    # the same GDS checked as it is (hierarchically): its item sits in the sub-cell, which the reader refuses
    report = tmp_path / "hier" / "h.lyrdb"
    from amstick.tools import klayout as klayout_tool
    klayout_tool.run(drc.KLAYOUT_DECK, {"input": g, "report": report, "top_cell": "am_htop", "feol": 1,
                                        "beol": 1, "offgrid": 1, "thr": 1}, tmp_path / "hier")
    with pytest.raises(util.CheckError, match="sub-cell 'am_hchild'"):
        drc.parse_lyrdb(report, "am_htop")


def test_describe_gives_rule_and_place():
    r = drc.DrcResult(3, [("Poly spacing < 0.21um (poly.2)", (1.0, 2.0, 1.2, 2.4)),
                          ("li.3", (5.0, 0.0, 5.2, 0.2)), ("li.3", (7.0, 0.0, 7.2, 0.2))])
    line, = drc.describe(r, "Magic")
    assert line.startswith("Magic: 3 errors (li.3 x2, poly.2 x1)")
    assert "li.3 at (5.100, 0.100) um; li.3 at (7.100, 0.100) um; poly.2 at (1.100, 2.200) um" in line
    many = drc.DrcResult(9, [("li.3", (float(i), 0.0, i + 0.2, 0.2)) for i in range(9)])
    assert drc.describe(many, "K")[0].count(" at (") == drc.SHOW_LOCATIONS
    assert drc.describe(drc.DrcResult(0, []), "K") == []


# ----------------------------------------------------------------------------- garbled tool output

WRAPPER = '''#!{py}
import os, subprocess, sys
p = subprocess.run([{real!r}] + sys.argv[1:], stdin=sys.stdin, stdout=subprocess.PIPE,
                   stderr=subprocess.STDOUT, text=True, errors="replace")
out, rc = p.stdout, p.returncode
mode, only = os.environ.get("AMSTICK_GARBLE", ""), os.environ.get("AMSTICK_GARBLE_ONLY", "")
if mode and any(a.endswith(only) for a in sys.argv[1:]):
    if mode == "marker":
        out = "".join(l for l in out.splitlines(True) if l.strip() != "AMSTICK_DONE")
    elif mode == "error":
        out += {line!r} + "\\n"
    elif mode == "exit":
        rc = 3
sys.stdout.write(out)
sys.exit(rc)
'''


@pytest.fixture
def garble(tmp_path, monkeypatch):
    """magic and klayout on PATH replaced by wrappers that run the real program and then, for the script named
    by AMSTICK_GARBLE_ONLY, drop the end marker, add an error line, or exit 3 (AMSTICK_GARBLE)."""
    import sys
    b = tmp_path / "garble_bin"
    b.mkdir()
    for tool, line in (("magic", "AMSTICK_TCL_ERROR garbled"), ("klayout", "ERROR: garbled")):
        real = shutil.which(tool)
        assert real, tool
        (b / tool).write_text(WRAPPER.format(py=sys.executable, real=real, line=line))
        (b / tool).chmod(0o755)
    monkeypatch.setenv("PATH", f"{b}:{os.environ['PATH']}")

    def set_(mode, only):
        monkeypatch.setenv("AMSTICK_GARBLE", mode)
        monkeypatch.setenv("AMSTICK_GARBLE_ONLY", only)
    return set_


MODES = {"marker": "did not finish", "error": "reported errors", "exit": "exited with status 3"}


@pytest.mark.parametrize("script", ["gen.tcl", "gds.tcl"])
def test_generator_fails_on_garbled_magic_output(garble, tmp_path, script):
    garble("", "")
    gen.build_layout(F, out=tmp_path / "ok")                # the wrapper alone changes nothing
    for mode, why in MODES.items():
        garble(mode, script)
        with pytest.raises(util.CheckError, match=why):
            gen.build_layout(F, out=tmp_path / mode)
            pytest.fail(f"{script} {mode}: passed")


@pytest.mark.parametrize("script", ["magic_drc", "magic_gds", "hs_mag"])
def test_drc_fails_on_garbled_magic_output(garble, ours, tmp_path, script):
    d = ours[I].parent
    run = {"magic_drc": lambda w: drc.magic_drc(d, I, w),
           "magic_gds": lambda w: drc.magic_gds(d, I, w / "x.gds", w),
           "hs_mag": lambda w: drc.hs_views([drc.hs_tap()], w)}[script]
    garble("", "")
    run(tmp_path / "ok")
    for mode, why in MODES.items():
        garble(mode, f"{script}.tcl" if script == "hs_mag" else ".tcl")
        with pytest.raises(util.CheckError, match=why):
            run(tmp_path / mode)
            pytest.fail(f"{script} {mode}: passed")


def test_klayout_fails_on_garbled_output(garble, ours, tmp_path):
    g = ours[I].with_suffix(".gds")
    garble("", "")
    assert drc.klayout_drc(g, I, tmp_path / "ok").count == 0
    for mode in ("error", "exit"):       # the deck prints no end marker: its report stands for it
        garble(mode, ".drc")
        with pytest.raises(util.CheckError, match=MODES[mode]):
            drc.klayout_drc(g, I, tmp_path / mode)
            pytest.fail(f"klayout {mode}: passed")
