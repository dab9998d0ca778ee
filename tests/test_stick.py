"""The stick parser and the layout generator.

Reads the labs' stick files and netlists, tests/cases/stick/ (garbled files, expected.json: the line each must fail
on, messages.json: a piece of its message), tests/cases/grade/am_inv_1.stick and docs/stick-format.md (its
am_latz_1 excerpt); writes generated layouts into the session's build folder and pytest's temporary folders."""
import json
import re
import shutil
from pathlib import Path

import pytest

from amstick.layout import gen
from amstick.formats import stick
from amstick.layout import template as T
from amstick.cells import MAX_SITES
from amstick.util import LABS, CheckError

CASES = Path(__file__).parent / "cases" / "stick"


def test_reference_parses():
    s = stick.parse(LABS / "am_inv_1" / "am_inv_1.stick")
    assert (s.name, s.sites) == ("am_inv_1", 3)
    assert [d.kind for d in s.diffs] == ["n", "p"] and s.diff("p").vt == "hvt"
    assert [p.name for p in s.pins] == ["A", "Y"]


EXPECTED = json.loads((CASES / "expected.json").read_text())
MESSAGES = json.loads((CASES / "messages.json").read_text())
# Listed misses: cases the parser fails today (tests/cases/stick/README.md). A digit such as U+00B2 passes
# str.isdigit but not int() or float(): the parser raises a bare ValueError instead of an error naming the file and
# line. Strict: when the parser is mended they pass, and this list must lose them.
PARSER_MISSES: dict[str, str] = {}     # case file -> reason, for a case the parser does not yet refuse


def _garbled_params():
    for name, line in sorted(EXPECTED.items()):
        marks = [pytest.mark.xfail(strict=True, raises=ValueError, reason=PARSER_MISSES[name])] \
            if name in PARSER_MISSES else []
        yield pytest.param(name, line, marks=marks, id=name)


@pytest.mark.parametrize("name,line", list(_garbled_params()))
def test_garbled_file_names_file_and_line(name, line, tmp_path):
    with pytest.raises(stick.StickError) as e:
        stick.parse(CASES / name)
    assert e.value.line == line
    assert str(e.value).startswith(f"{CASES / name}:{line}:")
    assert MESSAGES[name] in e.value.msg, e.value.msg


def test_every_garbled_file_has_its_line_and_message():
    files = {p.name for p in CASES.glob("*.stick")}
    assert files == set(EXPECTED) == set(MESSAGES), files ^ set(EXPECTED) | files ^ set(MESSAGES)


def test_garbled_file_writes_nothing(tmp_path):
    out = tmp_path / "out"
    with pytest.raises(stick.StickError):
        gen.build_layout("am_inv_1", CASES / "gate_outside.stick", out=out)
    assert not out.exists()


def test_missing_file_is_an_error():
    with pytest.raises(stick.StickError):
        stick.parse(CASES / "no_such_file.stick")


def test_n_strip_limit_each_side():
    """The n strip may reach the template's limit (0.96 um from 0.36 to 1.32) and not one device-grid step
    (0.01 um, the finest step a width may take) more; the same for the p strip."""
    base = "cell x sites 3\n"
    step = stick.DEVICE_GRID
    w_ok = round(T.NDIFF_Y1_MAX - T.NDIFF_Y0, 3)
    stick.parse("t", base + f"diff n 2 4 w {w_ok}\n")
    with pytest.raises(stick.StickError, match="n-well spacing"):
        stick.parse("t", base + f"diff n 2 4 w {w_ok + step:.3f}\n")
    w_ok = round(T.PDIFF_Y1 - T.PDIFF_Y0_MIN, 3)
    stick.parse("t", base + f"diff p 2 4 w {w_ok}\n")
    with pytest.raises(stick.StickError, match="n-well enclosure"):
        stick.parse("t", base + f"diff p 2 4 w {w_ok + step:.3f}\n")


REF = (LABS / "am_inv_1" / "am_inv_1.stick").read_text()


@pytest.mark.parametrize("old,ok,bad", [
    ("diff n 2 4 w 0.65", "diff n 2 4 w 0.33", "diff n 2 4 w 0.325"),
    ("diff p 2 4 w 1.00", "diff p 2 4 w 0.99", "diff p 2 4 w 0.995"),
])
def test_width_on_the_device_grid_each_side(old, ok, bad):
    """W is drawn centred, so it must be a multiple of 2 x 0.005 um; one 0.005 um step off is refused at
    parse with the rule in the message (not left to the layout step's off-grid error)."""
    assert old in REF
    stick.parse("t", REF.replace(old, ok))
    with pytest.raises(stick.StickError, match=r"not a multiple of 0\.01 um.*centred") as e:
        stick.parse("t", REF.replace(old, bad))
    assert e.value.line == next(i for i, l in enumerate(REF.splitlines(), 1) if l.startswith(old))


@pytest.mark.parametrize("ok", ["0.155", "0.225", "0.16"])
def test_length_on_magics_grid_is_drawn_from_x_minus_half_rounded_down(ok):
    """L need only be on Magic's 0.005 um grid (0.225, the stretched length, is not a multiple of 0.01): the gate
    is drawn from its x - L/2 rounded down to the grid to x + the rest."""
    st = stick.parse("t", REF.replace("gate 3 np l 0.15", f"gate 3 np l {ok}"))
    assert st.gates[0].l == float(ok)
    left, right = T.gate_halves(float(ok))
    assert round(left + right, 3) == float(ok) and 0 <= right - left <= T.UNIT + 1e-9
    assert T.gate_halves(0.15) == (0.075, 0.075) and T.gate_halves(0.225) == (0.11, 0.115)


def test_length_off_magics_grid_is_refused():
    with pytest.raises(stick.StickError, match=r"l 0\.1525 is off the 0\.005 um grid") as e:
        stick.parse("t", REF.replace("gate 3 np l 0.15", "gate 3 np l 0.1525"))
    assert e.value.line == next(i for i, l in enumerate(REF.splitlines(), 1) if l.startswith("gate 3 np"))


def test_width_fault_is_a_parse_error_not_a_layout_error(tmp_path):
    with pytest.raises(stick.StickError, match="multiple of 0.01"):
        gen.build_layout("am_inv_1", CASES / "n_width_off_device_grid.stick", out=tmp_path / "o",
                         check_netlist=False)
    assert not (tmp_path / "o").exists()


@pytest.mark.parametrize("tok", ["inf", "nan", "1e308", "-0.65", "0", "3.34"])
def test_width_out_of_range_is_a_parse_error(tok):
    with pytest.raises(stick.StickError) as e:
        stick.parse("t", f"cell x sites 3\ndiff n 2 4 w {tok}\n")
    assert e.value.line == 2


def test_sites_limit_each_side():
    stick.parse("t", f"cell x sites {MAX_SITES}\n")
    for n in (MAX_SITES + 1, 0, 99999999, 10 ** 40):
        with pytest.raises(stick.StickError, match="sites") as e:
            stick.parse("t", f"cell x sites {n}\n")
        assert e.value.line == 1


def test_the_30_byte_file_fails_on_line_1_without_drawing():
    """cell am_inv_1 sites 99999999 (issue 5: 20 GB of memory) fails on its first line, by count."""
    import tracemalloc
    tracemalloc.start()
    try:
        with pytest.raises(stick.StickError) as e:
            stick.parse(Path(__file__).parent / "cases" / "grade" / "am_inv_1.stick")
        peak = tracemalloc.get_traced_memory()[1]
    finally:
        tracemalloc.stop()
    assert e.value.line == 1 and f"1 to {MAX_SITES} sites" in str(e.value)
    assert peak < 1e6, peak


def test_column_limit_each_side():
    stick.parse("t", "cell x sites 3\nli 6 0 6 1\n")
    with pytest.raises(stick.StickError, match="column 7 outside 0..6") as e:
        stick.parse("t", "cell x sites 3\nli 7 0 7 1\n")
    assert e.value.line == 2
    with pytest.raises(stick.StickError, match="whole number"):
        stick.parse("t", "cell x sites 3\nli " + "9" * 50 + " 0 6 0\n")


def test_track_limit_each_side():
    stick.parse("t", f"cell x sites 3\nli 1 0 1 {T.N_TRACKS - 1}\n")
    with pytest.raises(stick.StickError, match="track"):
        stick.parse("t", f"cell x sites 3\nli 1 0 1 {T.N_TRACKS}\n")


def test_statement_limit_each_side():
    ok = "cell x sites 3\n" + "li 0 0 0 0\n" * (stick.MAX_STATEMENTS - 1)
    stick.parse("t", ok)
    with pytest.raises(stick.StickError, match=f"more than {stick.MAX_STATEMENTS} statements") as e:
        stick.parse("t", ok + "li 0 0 0 0\n")
    assert e.value.line == stick.MAX_STATEMENTS + 1


def test_line_length_limit_each_side():
    stick.parse("t", "cell x sites 3 #" + "x" * (stick.MAX_LINE - 16) + "\n")
    with pytest.raises(stick.StickError, match=f"limit is {stick.MAX_LINE}") as e:
        stick.parse("t", "cell x sites 3\n#" + "x" * stick.MAX_LINE + "\n")
    assert e.value.line == 2


def test_file_size_limit_each_side(tmp_path):
    head = "cell x sites 3\n"
    line = "#" + "x" * 98 + "\n"                       # 100 bytes
    body = head + line * ((stick.MAX_BYTES - len(head)) // 100)
    body += "#" * (stick.MAX_BYTES - len(body) - 1) + "\n"
    f = tmp_path / "a.stick"
    f.write_text(body)
    assert f.stat().st_size == stick.MAX_BYTES
    stick.parse(f)
    f.write_text(body + "\n")
    with pytest.raises(stick.StickError, match=f"larger than {stick.MAX_BYTES} bytes") as e:
        stick.parse(f)
    assert str(e.value).startswith(f"{f}:0: ")


@pytest.mark.parametrize("data,msg,line", [
    (b"cell x sites 3\n\xff\xfe\n", "not UTF-8 text at byte 15", 2),
    (b"\x89PNG\r\n", "not UTF-8 text at byte 0", 1),
    (b"cell x sites 3\n# caf\xc3\xa9 ok\nli 0 0 0 0\x00\n", "not text: control character U+0000 at byte 36", 3),
])
def test_non_text_is_one_line_naming_the_byte(data, msg, line, tmp_path):
    f = tmp_path / "b.stick"
    f.write_bytes(data)
    with pytest.raises(stick.StickError) as e:
        stick.parse(f)
    assert str(e.value) == f"{f}:{line}: {msg}"


def test_exact_repeats_draw_once():
    """A statement repeated with the same values (even spelt differently) draws one shape and counts once; a
    second strip or pin with other values is still an error."""
    lines = REF.splitlines()
    g = lines.index("gate 3 np l 0.15         # one poly column over both strips")
    text = "\n".join(lines[:g + 1] + ["gate 3 np l 0.150"] + lines[g + 1:] + ["ct n 2", "pin Y 5 3 output",
                                                                             "diff n 2 4 w 0.650"]) + "\n"
    s = stick.parse("t", text)
    ref = stick.parse("r", REF)
    assert len(s.gates) == len(ref.gates) == 1 and len(s.cts) == len(ref.cts) and len(s.diffs) == 2
    at = {l.split("#")[0].strip(): i for i, l in reversed(list(enumerate(text.splitlines(), 1)))}   # first line
    n = len(lines) + 1                                                       # lines before the appended ones
    assert s.repeats == [(g + 2, g + 1), (n + 1, at["ct n 2"]), (n + 2, at["pin Y 5 3 output"]),
                         (n + 3, at["diff n 2 4 w 0.65"])], s.repeats
    assert gen.magic_script(s) == gen.magic_script(ref)
    with pytest.raises(stick.StickError, match="shares columns with the n strip of line"):
        stick.parse("t", REF + "diff n 2 4 w 0.66\n")
    with pytest.raises(stick.StickError, match="pin Y given twice"):
        stick.parse("t", REF + "pin Y 5 4 output\n")
    with pytest.raises(stick.StickError, match="second 'cell'"):
        stick.parse("t", REF + "cell am_inv_1 sites 3\n")


def test_generated_mag_has_no_gds_pointers_and_fixed_box(cells):
    for c, v in cells.items():
        txt = v.mag.read_text()
        assert not re.search(r"GDS_(FILE|START|END)", txt)
        sites = stick.parse(LABS / c / f"{c}.stick").sites
        assert f"string FIXED_BBOX 0 0 {gen.iu(sites * T.SITE_W)} {gen.iu(T.ROW_H)}" in txt


def test_committed_mag_equals_regenerated(cells):
    for c, v in cells.items():
        assert (LABS / c / f"{c}.mag").read_text() == v.mag.read_text(), f"{c}.mag differs from its stick file"


def test_every_cell_carries_areaid_standardc(cells):
    import klayout.db as db
    for c, v in cells.items():
        ly = db.Layout()
        ly.read(str(v.gds))
        r = db.Region(ly.cell(c).begin_shapes_rec(ly.layer(81, 4))).merged()
        sites = stick.parse(LABS / c / f"{c}.stick").sites
        assert r.bbox() == db.Box(0, 0, int(sites * 480), 3330), c


def test_devices_in_layout_are_the_allowed_kinds(cells):
    txt = cells["am_inv_1"].mag.read_text()
    kinds = set(re.findall(r"^<< (\w+) >>$", txt, re.M))
    assert {"scnmos", "scpmoshvt"} <= kinds
    assert not kinds & {"scpmos", "pmos", "nmos", "nmoslvt", "pmoslvt"}


def test_generator_refuses_stick_that_disagrees_with_netlist(tmp_path):
    src = (LABS / "am_inv_1" / "am_inv_1.stick").read_text()
    bad = tmp_path / "am_inv_1.stick"
    bad.write_text(src.replace("gate 3 np l 0.15", "gate 3 np l 0.18"))
    with pytest.raises(CheckError, match="L 0.18"):
        gen.build_layout("am_inv_1", bad, out=tmp_path / "o")
    bad.write_text(src.replace("pin Y 5 3 output", "pin Z 5 3 output"))
    with pytest.raises(CheckError, match="pins"):
        gen.build_layout("am_inv_1", bad, out=tmp_path / "o")


def test_generator_never_edits_netlist(tmp_path):
    cdl = LABS / "am_inv_1" / "am_inv_1.cdl"
    before = cdl.read_bytes()
    gen.build_layout("am_inv_1", out=tmp_path / "o")
    assert cdl.read_bytes() == before


def test_magic_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="magic"):
        gen.build_layout("am_inv_1", out=tmp_path / "o")


def test_contact_stacking():
    # 0.65 um strip: two cuts at 0.34 pitch, centred; a strip too narrow for any cut gets none
    ys = gen._contact_ys(0.36, 1.01, T.DIFF_ENC_LICON)
    assert len(ys) == 2 and abs((ys[0] + ys[1]) / 2 - 0.685) < 0.005
    assert gen._contact_ys(0.36, 0.60, T.DIFF_ENC_LICON) == []


def test_missing_netlist_fails_the_generator(tmp_path):
    """The generator's read-only netlist check cannot run without the netlist: that is a failure, not a skip."""
    with pytest.raises(CheckError, match="netlist"):
        gen.build_layout("am_inv_1", out=tmp_path / "o", netlist=tmp_path / "none.cdl")


def _cdl(tmp_path, old=None, new=None):
    src = (LABS / "am_inv_1" / "am_inv_1.cdl").read_text()
    if old is not None:
        assert src.count(old) == 1
        src = src.replace(old, new)
    p = tmp_path / "am_inv_1.cdl"
    p.write_text(src)
    return p


def test_pin_directions_compared_with_pininfo_each_side(tmp_path):
    """The netlist check compares each pin's direction with the CDL's *.PININFO (I, O, B): equal passes, one
    letter off fails naming the pin; the template's power pins are inouts (B)."""
    from amstick.layout import netcheck
    inout = stick.parse("t", REF.replace("pin Y 5 3 output", "pin Y 5 3 inout"))
    ref = stick.parse("r", REF)
    assert netcheck.check_against_netlist(ref, _cdl(tmp_path)) == []
    probs = netcheck.check_against_netlist(inout, _cdl(tmp_path))
    assert len(probs) == 1 and "pin Y" in probs[0] and "Y:O" in probs[0], probs
    assert netcheck.check_against_netlist(inout, _cdl(tmp_path, "Y:O", "Y:B")) == []
    probs = netcheck.check_against_netlist(ref, _cdl(tmp_path, "VGND:B", "VGND:I"))
    assert len(probs) == 1 and "VGND" in probs[0], probs
    probs = netcheck.check_against_netlist(ref, _cdl(tmp_path, " A:I", ""))
    assert probs == [f"netlist port A has no direction in *.PININFO of {tmp_path / 'am_inv_1.cdl'}"]


@pytest.mark.parametrize("old,new,words", [
    (" w=0.65 l=0.15", " w=0.65", "XMN0 (line 7 of {p}) has no l"),
    (" w=1.0 l=0.15", " w=1.0", "XMP0 (line 8 of {p}) has no l"),
    (" w=0.65 l=0.15", " w=0.65 l=abc", "XMN0 (line 7 of {p}) has an unreadable l=abc"),
    (" w=0.65 l=0.15", " w=0.65 l=nan", "XMN0 (line 7 of {p}) has an unreadable l=nan"),
])
def test_device_without_a_length_matches_no_gate(old, new, words, tmp_path):
    """A device with no l (or one that is not a number) once matched any gate length (`float(... "nan")`
    compares unequal to nothing); now it is a fault of its own, named with its line, and the gate check of the
    other devices still runs. With the length given, the same netlist passes."""
    from amstick.layout import netcheck
    ref = stick.parse("r", REF)
    assert netcheck.check_against_netlist(ref, _cdl(tmp_path)) == []
    p = _cdl(tmp_path, old, new)
    assert netcheck.check_against_netlist(ref, p) == [f"netlist device {words.format(p=p)}"]
    # the L check of the gates still runs beside it: the gate drawn at 0.18 is found as well
    assert REF.count("gate 3 np l 0.15") == 1
    long_gate = stick.parse("s", REF.replace("gate 3 np l 0.15", "gate 3 np l 0.18"))
    probs = netcheck.check_against_netlist(long_gate, p)
    assert probs[0] == f"netlist device {words.format(p=p)}" and any("L 0.18" in x for x in probs[1:]), probs


@pytest.mark.parametrize("old,new,match", [
    ("*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O\n", "", "no \\*.PININFO"),
    ("Y:O", "Y:X", "not NAME:I"),
    ("Y:O", "A:I", "twice"),
])
def test_unreadable_pininfo_is_an_error_never_a_pass(old, new, match, tmp_path):
    from amstick.layout import netcheck
    with pytest.raises(CheckError, match=match):
        netcheck.check_against_netlist(stick.parse("r", REF), _cdl(tmp_path, old, new))


def test_einvp_reference_uses_one_strip_gates_and_uncontacted_inner_nodes():
    s = stick.parse(LABS / "am_einvp_1" / "am_einvp_1.stick")
    assert (s.name, s.sites) == ("am_einvp_1", 7)
    assert sorted(g.over for g in s.gates) == ["n", "np", "np", "p"]
    contacted = {(c.kind, c.col) for c in s.cts}
    # the stacks' inner nodes (n and p, between the enable and the data gate) carry no contact
    assert not any(("n", c) in contacted for c in range(6, 9)) and not any(("p", c) in contacted for c in (8,))


def test_diffusion_break_draws_two_strips_and_straps_find_their_strip():
    """Two n strips of different widths with a break: each drawn on its own columns; a gate, a contact and a
    strap to `n` take the strip under their column."""
    text = ("cell x sites 6\ndiff n 2 4 w 0.42\ndiff n 7 11 w 0.65\ngate 3 n\ngate 9 n\nct n 2\nct n 8\n"
            "li 8 n 8 3\n")
    s = stick.parse("t", text)
    sh, _, _ = gen.shapes_for(s)
    nd = sorted(b for l, b in sh.items if l == "ndiff")
    assert len(nd) == 2
    assert nd[0][2] < nd[1][0]                                    # the break
    assert round(nd[0][3] - nd[0][1], 3) == 0.42 and round(nd[1][3] - nd[1][1], 3) == 0.65
    li = [b for l, b in sh.items if l == "locali" and abs((b[0] + b[2]) / 2 - T.col_x(8)) < 1e-9]
    centre = round(T.NDIFF_Y0 + 0.65 / 2, 3)
    assert any(abs(b[1] - (centre - T.LICON / 2)) < 1e-9 for b in li)     # the strap starts at its strip's centre


def test_poly_contact_on_a_split_column_joins_its_own_half():
    """A column with a gate over n and another over p: a poly contact below the n-well edge joins the n gate
    only; the p gate's poly does not reach down to it (that would short the two gates)."""
    text = ("cell x sites 6\ndiff n 2 9 w 0.65\ndiff p 2 9 w 1.00\ngate 5 n\ngate 5 p\npc 5 3 to 5\n"
            "pc 7 3 to 7\ngate 7 np\n")
    s = stick.parse("t", text)
    sh, _, _ = gen.shapes_for(s)
    x5 = T.col_x(5)
    cols = [b for l, b in sh.items if l == "poly" and abs(b[0] - (x5 - T.L_MIN / 2)) < 1e-9
            and abs(b[2] - (x5 + T.L_MIN / 2)) < 1e-9]
    n_top = max(b[3] for b in cols if b[1] < T.NWELL_Y0)
    p_bottom = min(b[1] for b in cols if b[3] > T.NWELL_Y0 + 0.5)
    assert n_top >= T.track_y(3) + T.LICON / 2                # the n gate reaches its contact
    assert p_bottom > n_top                                   # the p gate stays apart


# ----------------------------------------------------------------------------- offsets and poly contact pads

LATZ = (LABS / "am_latz_1" / "am_latz_1.stick").read_text()

# docs/stick-format.md, "Offsets": statements of am_latz_1, the x they stand for and a box the generator draws
# for them (Magic layer, x0 y0 x1 y1 in um)
OFFSET_XS = [
    ("gate 3+0.005 np l 0.225", [0.725], ("scnmos", (0.615, 0.36, 0.84, 0.78))),
    ("ct n 4+0.015", [0.975], ("ndiffc", (0.89, 0.485, 1.06, 0.655))),
    ("gate 23-0.115 n l 0.225", [5.405], ("scnmos", (5.295, 0.36, 5.52, 0.78))),
    ("diff n 19+0.1 28+0.105 w 0.42", [4.66, 6.825], ("ndiff", (4.515, 0.36, 6.97, 0.78))),
    ("mcon 19+0.1 1", [4.66], ("metal1", (4.515, 0.44, 4.805, 0.67))),
    ("m1 2 6 9+0.02 6", [0.48, 2.18], ("metal1", (0.365, 2.29, 2.295, 2.52))),
    ("li 13+0.06 4 17+0.02 4", [3.18, 4.1], ("locali", (3.095, 1.58, 4.185, 1.75))),
    ("pc 20+0.105 3 to 20 pad track", [4.905], ("locali", (4.74, 1.21, 5.07, 1.38))),
]


def _boxes(st, layer=None):
    sh, _, _ = gen.shapes_for(st)
    return [(l, tuple(round(v, 3) for v in b)) for l, b in sh.items if layer is None or l == layer]


@pytest.mark.parametrize("line, xs, box", OFFSET_XS, ids=[o[0] for o in OFFSET_XS])
def test_offsets_parse_into_the_x_the_docs_give(line, xs, box):
    """Each statement of the docs' table, read in am_latz_1: the x of its column plus its offset, and a box drawn
    there."""
    st = stick.parse(LABS / "am_latz_1" / "am_latz_1.stick")
    ln = [i for i, l in enumerate(LATZ.splitlines(), 1) if l.split("#")[0].strip() == line]
    assert len(ln) == 1, line
    items = [o for group in (st.diffs, st.gates, st.pcs, st.cts, st.straps, st.vias) for o in group
             if o.line == ln[0]]
    assert len(items) == 1, items
    o = items[0]
    if hasattr(o, "dx0"):
        got = [round(T.col_x(o.c0) + o.dx0, 3), round(T.col_x(o.c1) + o.dx1, 3)]
    else:
        got = [round(T.col_x(o.col) + o.dx, 3)]
    assert got == xs
    assert box in _boxes(st), box


def _pc_pad(st, x, y=None):
    """The li1 pad box of the poly contact at x (track 3 unless y is given)."""
    y = T.track_y(3) if y is None else y
    h = T.LICON / 2 + T.LI_ENC_END
    pads = [b for l, b in _boxes(st, "locali") if abs((b[0] + b[2]) / 2 - x) < 1e-9 and
            abs((b[1] + b[3]) / 2 - y) < 1e-9 and round(max(b[2] - b[0], b[3] - b[1]), 3) == round(2 * h, 3)]
    assert len(set(pads)) == 1, pads          # two pc lines at one place (to two gates) draw the pad twice
    b = pads[0]
    return "track" if b[2] - b[0] > b[3] - b[1] else "column"


@pytest.mark.parametrize("old, new, x, pad", [
    ("pc 7 3 to 7 pad track", "pc 7 3 to 7 pad track", 1.68, "track"),       # own gate, pad along the track
    ("pc 7 3 to 7 pad track", "pc 7 3 to 7", 1.68, "column"),                 # own gate: default along the column
    ("pc 7 3 to 7 pad track", "pc 7 3 to 7 pad column", 1.68, "column"),
    ("pc 20+0.105 3 to 20 pad track", "pc 20+0.105 3 to 20", 4.905, "column"),
    ("pc 4+0.015 3 to 3", "pc 4+0.015 3 to 3", 0.975, "track"),              # not on its gate: default along the track
    # on its gate's column but not at its x (gate 9+0.02): not on its own gate, so along the track
    ("pc 9+0.02 3 to 9 pad track", "pc 9 3 to 9", 2.16, "track"),
])
def test_pad_track_draws_the_li1_pad_along_the_track(old, new, x, pad):
    """`pad track|column` turns the poly contact's li1 pad (0.33 x 0.17, licon + 0.08 at the ends); the default
    runs along the column only for a contact at its own gate's x. Nothing else changes with the pad word."""
    ref = stick.parse("r", LATZ)
    st = stick.parse("t", LATZ.replace(old, new))
    assert _pc_pad(st, x) == pad
    if old.rsplit(" pad", 1)[0] == new.rsplit(" pad", 1)[0]:      # only the pad word differs
        long_side = round(T.LICON + 2 * T.LI_ENC_END, 3)

        def is_pad(item):
            layer, (x0, y0, x1, y1) = item
            return layer == "locali" and abs((x0 + x1) / 2 - x) < 1e-9 and abs((y0 + y1) / 2 - T.track_y(3)) < 1e-9 \
                and round(max(x1 - x0, y1 - y0), 3) == long_side

        assert sorted(b for b in _boxes(st) if not is_pad(b)) == sorted(b for b in _boxes(ref) if not is_pad(b))


def test_contact_beside_its_gate_x_gets_a_poly_strap():
    """pc 9 3 to 9 with gate 9+0.02: the contact is 0.02 from its gate, so a poly strap joins them (as tall as
    the pad: closer than poly.2)."""
    st = stick.parse("t", LATZ.replace("pc 9+0.02 3 to 9 pad track", "pc 9 3 to 9"))
    cy, h, ey = T.track_y(3), T.LICON / 2, T.PC_POLY_ENC[1]
    assert ("poly", (2.16, round(cy - h - ey, 3), 2.18, round(cy + h + ey, 3))) in _boxes(st, "poly")


def test_docs_latz_example_lines_are_statements_of_the_reference():
    """docs/stick-format.md quotes some statements of labs/am_latz_1/am_latz_1.stick: each is one of its lines."""
    text = (Path(__file__).parent.parent / "docs" / "stick-format.md").read_text()
    m = re.search(r"^A third example, labs/am_latz_1/am_latz_1\.stick[^`]*```\n(.*?)```", text, re.M | re.S)
    assert m, "docs/stick-format.md: no am_latz_1 example block"
    ref = {l.split("#")[0].strip() for l in LATZ.splitlines()}
    quoted = [l.split("#")[0].strip() for l in m.group(1).splitlines() if l.split("#")[0].strip()]
    assert len(quoted) >= 8 and [q for q in quoted if q not in ref] == []
