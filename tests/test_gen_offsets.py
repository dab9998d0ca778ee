"""The generator's x arithmetic for offsets and stretched gates (docs/stick-format.md, "Offsets").

Every shape of am_latz_1 (and of its unstretched copy and every lab) lies on Magic's 0.005 um grid; every
diffusion contact keeps licon.11 from every gate on its strip, the rule read from the kit's Magic tech file (the
"Diffusion contact to standard cell gate" spacing); am_latz_1 sits exactly at that rule on both sides of a gate
(the rule's pitch, not a whole column); a planted copy one grid step too close fails both that check and Magic
drc(full) with licon.11 alone, and the kit's KLayout deck, which has no licon.11 check, passes it. The mcon's
met1 pad is 0.29 x 0.23 so that a met1 strap on the next track keeps met1.2.

Reads labs/*/<cell>.stick, tests/cases/am_latz_1/unstretched.stick, tests/cases/drc/latz_licon11.json (the
planted copies, one line replaced), $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech and the kit's KLayout deck.
Writes the planted copies, their layouts and the DRC runs into pytest's temporary folders.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from amstick import cells, kit
from amstick.formats import stick
from amstick.layout import gen
from amstick.layout import template as T
from amstick.signoff import drc
from amstick.util import LABS

HERE = Path(__file__).parent
LATZ = LABS / "am_latz_1" / "am_latz_1.stick"
UNSTRETCHED = HERE / "cases" / "am_latz_1" / "unstretched.stick"
PLANTED = json.loads((HERE / "cases" / "drc" / "latz_licon11.json").read_text())
MAGIC_TECH = kit.TECH_DIR / "magic" / f"{kit.PDK}.tech"
CONTACTS = {"ndiffc": "n", "pdiffc": "p"}
DEVICES = {layer: kind for (kind, _), layer in gen.DEVICE_LAYER.items()}
STRIPS = {"ndiff": "n", "pdiff": "p"}


def tech_rule(pattern: str) -> tuple[str, float]:
    """(types, value in um) of the one rule of the tech file's drc section whose message matches `pattern`.
    The drc section's distances are in nm (its met1.2 reads 140 for the 0.14 um rule; checked below)."""
    text = MAGIC_TECH.read_text()
    drc_sec = text[text.index("\ndrc\n"):]
    hits = re.findall(r"^\s*spacing\s+(\S+)\s+(\S+)\s+(\d+)\s+\S+\s*\\?\s*\n?\s*\"([^\"]*)\"", drc_sec, re.M)
    found = [(a, b, int(v)) for a, b, v, msg in hits if re.search(pattern, msg)]
    assert len(found) == 1, (pattern, found)
    a, b, v = found[0]
    return f"{a} {b}", v / 1000


def licon11() -> float:
    types, v = tech_rule(r"^Diffusion contact to standard cell gate .*\(licon\.11\)$")
    contacts, gates = types.split()
    # our gates are drawn as scnmos / scpmoshvt, the tech file's aliases of scnfet / scpfethvt
    assert {"ndc", "pdc"} <= set(contacts.split(",")) and {"scnfet", "scpfethvt"} <= set(gates.split(",")), types
    return v


def test_tech_rules_read_in_um():
    """The units assumption of tech_rule: met1.2 is 0.14 um in the kit's KLayout deck too."""
    assert tech_rule(r"\(met1\.2\)$")[1] == 0.14
    assert "m1.2 : min. m1 spacing : 0.14um" in kit.KLAYOUT_DRC_DECK.read_text()
    assert licon11() == 0.05


def on_grid(v: float) -> bool:
    return abs(round(v / T.UNIT) * T.UNIT - v) < 1e-9


def stick_files():
    yield pytest.param(LATZ, id="am_latz_1")
    yield pytest.param(UNSTRETCHED, id="am_latz_1-unstretched")
    for c in cells.names():
        if c != "am_latz_1":
            yield pytest.param(LABS / c / f"{c}.stick", id=c)


@pytest.mark.parametrize("path", list(stick_files()))
def test_every_shape_on_magics_grid(path):
    """Every box, label and mask hint the generator makes is on the 0.005 um grid (gen.iu refuses the rest:
    magic_commands must go through)."""
    st = stick.parse(path)
    sh, labels, W = gen.shapes_for(st)
    boxes = [b for _, b in sh.items] + [l[2] for l in labels]
    boxes += [b for bs in gen.mask_hints(st, sh, W).values() for b in bs]
    off = [b for b in boxes if not all(on_grid(v) for v in b)]
    assert not off, off[:5]
    assert gen.magic_commands(st)


def test_iu_refuses_off_grid():
    assert gen.iu(0.725) == 145
    with pytest.raises(gen.CheckError, match="off the 0.005 um grid"):
        gen.iu(0.7225)


def strip_pairs(st):
    """(kind, contact box, gate box, gap) for every diffusion contact cut and every gate device on one strip; gap
    is the distance between the boxes (negative where they overlap)."""
    sh, _, _ = gen.shapes_for(st)
    strips = [(STRIPS[l], b) for l, b in sh.items if l in STRIPS]

    def strip_of(kind, b):
        xc = (b[0] + b[2]) / 2
        s = [i for i, (k, sb) in enumerate(strips) if k == kind and sb[0] <= xc <= sb[2]]
        assert len(s) == 1, (kind, b, s)
        return s[0]

    cts = [(CONTACTS[l], b) for l, b in sh.items if l in CONTACTS]
    gates = [(DEVICES[l], b) for l, b in sh.items if l in DEVICES]
    out = []
    for k, c in cts:
        for kg, g in gates:
            if kg == k and strip_of(k, c) == strip_of(k, g):
                dx = max(g[0] - c[2], c[0] - g[2])
                dy = max(g[1] - c[3], c[1] - g[3])
                gap = dx if dy < 0 else (max(dx, 0) ** 2 + dy ** 2) ** 0.5
                out.append((k, c, g, round(gap, 4)))
    return out


def closest(pairs, side):
    """The smallest gap between a contact and a gate with the contact on `side` of the gate."""
    left = [p for p in pairs if (p[1][0] + p[1][2]) < (p[2][0] + p[2][2])]
    return min(p[3] for p in (left if side == "left" else [p for p in pairs if p not in left]))


def test_latz_contacts_keep_licon11_at_the_rules_pitch():
    """am_latz_1: no contact closer to a gate on its strip than licon.11, and the closest pair on either side
    of a gate exactly at it (the offsets place a stretched gate at the rule's pitch, not a column further)."""
    rule = licon11()
    pairs = strip_pairs(stick.parse(LATZ))
    assert len({(p[1], p[2]) for p in pairs}) == len(pairs) > 20
    bad = [p for p in pairs if p[3] < rule - 1e-9]
    assert not bad, bad
    assert closest(pairs, "left") == closest(pairs, "right") == rule


def test_unstretched_copy_keeps_licon11_too():
    """The same drawing at L 0.15 keeps licon.11 with room: 0.0875 at the closest pair (0.245 - 0.085 - 0.075
    is 0.085; 0.25 - 0.085 - 0.075 is 0.09)."""
    pairs = strip_pairs(stick.parse(UNSTRETCHED))
    assert min(p[3] for p in pairs) >= licon11()
    assert (closest(pairs, "left"), closest(pairs, "right")) == (0.085, 0.09)


def test_offsets_recipe_at_l_0225():
    """docs/stick-format.md, "Offsets": at L 0.225 a contact left of a gate needs 0.245 between centres, one
    right of it 0.25; at L 0.15, 0.21 (a column, 0.24, is enough)."""
    rule, h = licon11(), T.LICON / 2
    left, right = T.gate_halves(0.225)
    assert round(h + rule + left, 3) == 0.245 and round(h + rule + right, 3) == 0.25
    l15, r15 = T.gate_halves(T.L_MIN)
    assert round(h + rule + max(l15, r15), 3) == 0.21 <= T.COL_W


def planted(case, tmp_path) -> Path:
    text = LATZ.read_text()
    lines = text.splitlines()
    hit = [i for i, l in enumerate(lines) if l.split("#")[0].strip() == case["old"]]
    assert len(hit) == 1, case["old"]
    lines[hit[0]] = case["new"] + "    # planted: " + case["name"]
    p = tmp_path / "am_latz_1.stick"
    p.write_text("\n".join(lines) + "\n")
    return p


@pytest.mark.parametrize("case", PLANTED["cases"], ids=lambda c: c["name"])
def test_planted_gate_too_close_fails_the_spacing_check(case, tmp_path):
    rule = licon11()
    pairs = strip_pairs(stick.parse(planted(case, tmp_path)))
    bad = [p for p in pairs if p[3] < rule - 1e-9]
    assert bad and {p[3] for p in bad} == {case["gap"]}, bad
    for _, c, g, _ in bad:
        assert abs((c[0] + c[2]) / 2 - case["contact_x"]) < 1e-9 and abs((g[0] + g[2]) / 2 - case["gate_x"]) < 0.005


@pytest.fixture(scope="module")
def tap_views(tmp_path_factory):
    d = tmp_path_factory.mktemp("tap")
    return gen.build_layout(cells.tap().name, out=d / "tap").mag


def tap_cell_tap(stick_path, tap_mag, wd: Path):
    """Magic drc(full) and the kit's KLayout deck on tap | am_latz_1 (from stick_path) | tap."""
    v = gen.build_layout("am_latz_1", stick_path, out=wd / "cell")
    tap = cells.tap().name
    mags, gds = {"am_latz_1": v.mag, tap: tap_mag}, {"am_latz_1": v.gds, tap: tap_mag.with_suffix(".gds")}
    return drc.rows_drc([[tap, "am_latz_1", tap]], "latz_tct", mags, gds, wd / "rows")


def test_reference_between_taps_is_clean(tap_views, tmp_path):
    m, k = tap_cell_tap(LATZ, tap_views, tmp_path)
    assert m.count == 0, drc.describe(m, "Magic")
    assert k.count == 0, drc.describe(k, "KLayout")


@pytest.mark.parametrize("case", PLANTED["cases"], ids=lambda c: c["name"])
def test_planted_gate_too_close_fails_magic_licon11_only(case, tap_views, tmp_path):
    """One grid step past licon.11: Magic drc(full) reports licon.11 and nothing else, at the planted pair (the
    tap cell is 0.48 um wide, so the cell's x is shifted by it); the kit's KLayout deck has no licon.11 check
    and reports nothing."""
    m, k = tap_cell_tap(planted(case, tmp_path), tap_views, tmp_path)
    assert m.count > 0 and {drc.short_rule(r) for r, _ in m.errors} == {"licon.11"}, drc.describe(m, "Magic")
    shift = T.SITE_W
    for _, b in m.errors:
        assert case["contact_x"] - 0.2 < (b[0] + b[2]) / 2 - shift < case["gate_x"] + 0.2 or \
            case["gate_x"] - 0.2 < (b[0] + b[2]) / 2 - shift < case["contact_x"] + 0.2, b
    assert k.count == 0, drc.describe(k, "KLayout")


def test_klayout_deck_has_no_licon11():
    """The deck the gates run (kit.KLAYOUT_DRC_DECK) names no licon.11 rule; Magic's tech file does."""
    deck = kit.KLAYOUT_DRC_DECK.read_text()
    assert "licon.11" not in deck and '"licon.1"' in deck
    assert "(licon.11)" in MAGIC_TECH.read_text()


def test_mcon_pad_and_strap_on_the_next_track_keep_met1_2():
    """The met1 pad of an mcon is 0.29 wide and 0.23 tall, a met1 strap 0.23 wide: a pad on track t and a strap
    along track t + 1 are 0.37 - 0.115 - 0.115 = 0.14 apart, met1.2 (read from the tech file)."""
    st = stick.parse("t", "cell x sites 4\nmcon 3 2\nm1 1 3 7 3\n")
    sh, _, _ = gen.shapes_for(st)
    m1 = [b for l, b in sh.items if l == "metal1" and b[1] > 0.3 and b[3] < 3.0]
    pad = next(b for b in m1 if abs((b[0] + b[2]) / 2 - T.col_x(3)) < 1e-9 and abs(b[2] - b[0] - 0.29) < 1e-9)
    strap = next(b for b in m1 if b is not pad)
    assert (round(pad[2] - pad[0], 3), round(pad[3] - pad[1], 3)) == (0.29, 0.23)
    assert round(strap[3] - strap[1], 3) == 0.23
    assert round(strap[1] - pad[3], 3) == tech_rule(r"\(met1\.2\)$")[1] == 0.14


# The hvtp window. Magic writes hvtp as each pull-up gate grown by 0.18, then closes gaps of up to 0.37 (grow
# 0.185, shrink 0.185: the tech file's cifoutput for HVTP); hvtp.2 asks for 0.38. A gap of exactly 0.375, the one
# grid value between, stays open and fails hvtp.2 in the kit's KLayout deck (Magic does not check implants). On
# the 0.24 column grid with L a multiple of 0.01 the gap is a multiple of 0.01 and never 0.375; offsets and L on
# the 0.005 grid can reach it: two pull-up gates of L 0.225 0.96 apart (four columns, no offset between them),
# or of L 0.15 0.885 apart. Found when a planted copy of am_latz_1 moved its gate 3 or 7 by 0.005 (the reference
# has them 0.955 apart: gap 0.37).
HVTP_WINDOW = [("0.225", "-0.005", 0.37, False), ("0.225", "", 0.375, True), ("0.225", "+0.005", 0.38, False),
               ("0.15", "-0.08", 0.37, False), ("0.15", "-0.075", 0.375, True), ("0.15", "-0.07", 0.38, False)]


@pytest.mark.parametrize("l, dx, gap, fails", HVTP_WINDOW, ids=[f"l{a}-gap{c}" for a, _, c, _ in HVTP_WINDOW])
def test_hvtp_window_between_pull_up_gates(l, dx, gap, fails, tap_views, tmp_path):
    """Two pull-up gates (columns 3 and 7, the second offset by dx) between taps: Magic drc(full) clean at every
    step; the KLayout deck reports hvtp.2 at an hvtp gap of 0.375 alone, and is clean at 0.37 and 0.38."""
    left, right = T.gate_halves(float(l))
    x3, x7 = T.col_x(3), round(T.col_x(7) + float(dx or 0), 3)
    assert round(x7 - left - (x3 + right) - 2 * 0.18, 3) == gap
    p = tmp_path / "am_hvtp_probe.stick"
    # contacts at the licon.11 pitch left of gate 3, and between and right of the gates
    p.write_text(f"cell am_hvtp_probe sites 6\ndiff p 2 10 w 1.00\ngate 3 p l {l}\ngate 7{dx} p l {l}\n"
                 "ct p 2-0.005\nct p 5\nct p 10\n")
    v = gen.build_layout("am_hvtp_probe", p, out=tmp_path / "cell", check_netlist=False)
    tap = cells.tap().name
    m, k = drc.rows_drc([[tap, "am_hvtp_probe", tap]], "hvtp_probe", {"am_hvtp_probe": v.mag, tap: tap_views},
                        {"am_hvtp_probe": v.gds, tap: tap_views.with_suffix(".gds")}, tmp_path / "rows")
    assert m.count == 0, drc.describe(m, "Magic")
    assert k.by_rule() == ({"hvtp.2": 1} if fails else {}), drc.describe(k, "KLayout")


def test_hvtp_window_numbers_from_the_tech_file():
    """The numbers behind HVTP_WINDOW, read from the tech file's GDS output of hvtp, and hvtp.2 from the deck."""
    text = MAGIC_TECH.read_text()
    m = re.search(r"^\s*layer HVTP scpfethvt\S*\n((?:[ \t]+\S.*\n)+)", text, re.M)
    assert m, "no HVTP output layer in the tech file"
    ops = [tuple(l.split()) for l in m.group(1).splitlines()]
    assert ops[:4] == [("grow", "180"), ("bridge", "380", "380"), ("grow", "185"), ("shrink", "185")], ops
    assert 'hvtp.space(0.38, euclidian).output("hvtp.2"' in kit.KLAYOUT_DRC_DECK.read_text()
