"""OpenSTA read check of the Liberty files (amstick.verify.sta).

Damaged Liberty text is made by functions below from copies of the committed files; the committed
files are never changed.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from amstick.formats import liberty
from amstick.verify import sta
from amstick.util import CheckError
from tests.charz_garble import EXPECT, HOWS, garbled_path
from tests.pathfarm import path_without
from tests.damage import damaged_copy

CASES = Path(__file__).parent / "cases" / "charz"
CHAIN = CASES / "am_inv_1_chain4.v"
ABSENT = CASES / "chain_with_absent_cell.v"
TOP = "am_inv_1_chain4"
LIBS = [liberty.lib_path("tt"), liberty.lib_path("ss")]
FOUR = {"am_inv_1": 4}


def test_committed_libraries_read_clean_and_time_the_chain(tmp_path):
    res = sta.check_libraries(LIBS, CHAIN, TOP, tmp_path, expect_cells=FOUR)
    assert [r.lib for r in res] == [p.resolve() for p in LIBS]
    for r in res:
        assert [s[2] for s in r.stages_max] == ["am_inv_1"] * 4
        assert [s[0] for s in r.stages_max] == ["u1", "u2", "u3", "u4"]
        assert 0 < r.arrival_max < 2.0 and r.slack_max == pytest.approx(10.0 - r.arrival_max, abs=2e-6)
        assert 0 < r.arrival_min <= r.arrival_max
    tt, ss = res
    assert ss.arrival_max > tt.arrival_max, "ss must be slower than tt"


# damages OpenSTA itself reports (lint does not look at units)
STA_ONLY = [("load_unit", 'capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "pF7");')]
# damages the Liberty lint reports although OpenSTA reads them without a word
LINT_ONLY = [("area", "area : 4.7952;", "area : 4.79x52;")]
# damages both report
BOTH = [
    ("timing_sense", '"negative_unate"', '"negative_unite"'),
    # the tap cell's ground pin (only there is VGND followed directly by VPWR)
    ("pg_type", '"primary_ground";\n      voltage_name : "VGND";\n    }\n    pg_pin ("VPWR")',
     '"primary_gnd";\n      voltage_name : "VGND";\n    }\n    pg_pin ("VPWR")'),
    ("direction", 'direction : "input";', 'direction : "sideways";'),
]


def damaged_in_cell(src: Path, dst: Path, cell: str, old: str, new: str) -> Path:
    """A copy of the Liberty `src` with `old` replaced by `new` where it occurs once inside cell `cell`'s group
    (the library has several cells with the same attributes)."""
    text = src.read_text()
    a = text.index(f'  cell ("{cell}")')
    b = text.find("\n  cell (", a + 1)
    b = len(text) if b < 0 else b
    part = text[a:b]
    assert part.count(old) == 1, f"damage target {old!r} not found once in cell {cell} of {src}"
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(text[:a] + part.replace(old, new) + text[b:])
    return dst


@pytest.mark.parametrize("name,old,new", STA_ONLY + LINT_ONLY + BOTH,
                         ids=[x[0] for x in STA_ONLY + LINT_ONLY + BOTH])
def test_bad_attribute_fails(tmp_path, name, old, new):
    if name in ("timing_sense", "direction"):
        bad = damaged_in_cell(LIBS[0], tmp_path / "amstick__tt_025C_1v80.lib", "am_inv_1", old, new)
    else:
        bad = damaged_copy(LIBS[0], tmp_path / "amstick__tt_025C_1v80.lib", old, new)
    with pytest.raises(CheckError):
        sta.sta_check(bad, CHAIN, TOP, tmp_path / "w", expect_cells=FOUR)


@pytest.mark.parametrize("name,old,new", STA_ONLY, ids=[x[0] for x in STA_ONLY])
def test_opensta_warning_alone_fails(tmp_path, name, old, new):
    """The lint passes this damage, so the failure comes from OpenSTA's own warning."""
    bad = damaged_copy(LIBS[0], tmp_path / "amstick__tt_025C_1v80.lib", old, new)
    assert liberty.lint_liberty(liberty.parse_liberty(bad)) == []
    with pytest.raises(CheckError, match="Warning"):
        sta.sta_check(bad, CHAIN, TOP, tmp_path / "w", expect_cells=FOUR)


def test_absent_cell_in_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match="nokit_buf_1|rc 1"):
        sta.sta_check(LIBS[0], ABSENT, TOP, tmp_path, expect_cells=FOUR)


def test_one_bad_corner_among_good_fails_and_is_named(tmp_path):
    bad = damaged_in_cell(LIBS[1], tmp_path / "bad" / LIBS[1].name, "am_inv_1", '"negative_unate"',
                          '"negative_unite"')
    with pytest.raises(CheckError) as e:
        sta.check_libraries([LIBS[0], bad], CHAIN, TOP, tmp_path / "w", expect_cells=FOUR)
    msg = str(e.value)
    assert LIBS[1].name in msg and LIBS[0].name not in msg


def test_wrong_stage_count_fails(tmp_path):
    with pytest.raises(CheckError, match="expected"):
        sta.sta_check(LIBS[0], CHAIN, TOP, tmp_path, expect_cells={"am_inv_1": 3})


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(CheckError):
        sta.sta_check(tmp_path / "absent.lib", CHAIN, TOP, tmp_path)
    with pytest.raises(CheckError):
        sta.sta_check(LIBS[0], tmp_path / "absent.v", TOP, tmp_path)
    with pytest.raises(CheckError):
        sta.check_libraries([], CHAIN, TOP, tmp_path)
    trunc = tmp_path / "trunc.lib"
    text = LIBS[0].read_text()
    trunc.write_text(text[: len(text) // 2])
    with pytest.raises(CheckError):
        sta.sta_check(trunc, CHAIN, TOP, tmp_path)


def test_wrong_top_fails(tmp_path):
    with pytest.raises(CheckError):
        sta.sta_check(LIBS[0], CHAIN, "nokit_top", tmp_path)


def test_sta_missing_on_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", path_without(tmp_path / "bin", {"sta"}))
    with pytest.raises(CheckError, match="sta"):
        sta.sta_check(LIBS[0], CHAIN, TOP, tmp_path / "w")


def test_report_parsing_needs_both_sections():
    with pytest.raises(CheckError):
        sta._section("AMSTICK_MAX\nsomething\n", "AMSTICK_MAX", "AMSTICK_MIN")
    with pytest.raises(CheckError):
        sta._path(["   0.1   data arrival time"], "max")


@pytest.mark.parametrize("how", HOWS)
def test_garbled_opensta_output_fails(tmp_path, monkeypatch, how):
    """OpenSTA with its output garbled (end marker dropped, an error line added, exit status 3) on the committed
    tt Liberty and the chain, which pass as they are."""
    monkeypatch.setenv("PATH", garbled_path(tmp_path, "sta", how))
    with pytest.raises(CheckError, match=EXPECT[how]):
        sta.sta_check(LIBS[0], CHAIN, TOP, tmp_path / "w", expect_cells=FOUR)


# ---------------------------------------------------------------------------------------------
# Three-state check: OpenSTA times through am_einvp_1 (two drivers on one bus)
# ---------------------------------------------------------------------------------------------

BUS = sta.THREE_STATE_NETLIST
TRI_LIBS = LIBS
EDGES = {"A": {"combinational": {("^", "v"), ("v", "^")}},
         "TE": {"tristate enable": {("^", "Z1"), ("^", "Z0")}, "tristate disable": {("v", "0Z"), ("v", "1Z")}}}
TAGS = {"A_Z_combinational_01", "A_Z_combinational_10", "TE_Z_three_state_enable_Z1",
        "TE_Z_three_state_enable_Z0", "TE_Z_three_state_disable_0Z", "TE_Z_three_state_disable_1Z"}


def test_bus_netlist_is_committed_with_two_tri_state_drivers():
    text = BUS.read_text()
    assert BUS.parent == CASES and text.count("am_einvp_1 u") == 2
    assert sta.expected_edges("am_einvp_1") == EDGES


@pytest.mark.parametrize("k", [0, 1], ids=["tt", "ss"])
def test_opensta_times_through_the_tri_state_cell(tmp_path, k):
    r = sta.three_state_check(TRI_LIBS[k], workdir=tmp_path)
    assert r.edges == EDGES
    assert {p.tag for p in r.paths} == TAGS
    for p in r.paths:
        assert p.delay > 0 and abs(p.delay - p.liberty) <= sta.STA_DELAY_TOL and p.arrival >= p.delay
    by = {p.tag: p.delay for p in r.paths}
    # the four three-state delays are four different table entries
    assert len({round(by[t], 6) for t in TAGS if t.startswith("TE")}) == 4


def test_the_three_state_check_needs_the_cell_in_the_liberty(tmp_path):
    """The chain's Liberty check passes a Liberty with no am_einvp_1; the bus netlist links against it only as
    a black box, which link_design -no_black_boxes refuses (OpenSTA's silent pass otherwise)."""
    text = TRI_LIBS[0].read_text()
    a = text.index('  cell ("am_einvp_1")')
    b = text.index("  cell (", a + 1)
    bad = tmp_path / TRI_LIBS[0].name
    bad.write_text(text[:a] + text[b:])
    sta.sta_check(bad, CHAIN, TOP, tmp_path / "chain", expect_cells=FOUR)
    with pytest.raises(CheckError, match="am_einvp_1"):
        sta.three_state_check(bad, workdir=tmp_path / "w")


TRI_DAMAGES = [
    # without three_state the two bus drivers are timed as parallel drivers: other delays, and no warning
    ("no_three_state", ['      three_state : "(!TE)";\n'], [""], "OpenSTA delay over u2"),
    # the enable arc's sense flipped: OpenSTA makes it from TE falling
    ("enable_sense", ['timing_sense : "positive_unate";\n        timing_type : "three_state_enable"'],
     ['timing_sense : "negative_unate";\n        timing_type : "three_state_enable"'], "arcs TE -> Z"),
    # the enable and disable groups' types exchanged
    ("enable_disable_types", ['timing_type : "three_state_enable"', 'timing_type : "three_state_disable"'],
     ['timing_type : "three_state_disableX"', 'timing_type : "three_state_enable"'], "arcs TE -> Z"),
    # the disable arc made combinational: no three_state_disable arc left
    ("no_disable", ['timing_type : "three_state_disable"'], ['timing_type : "combinational"'],
     "three_state_disable"),
]


@pytest.mark.parametrize("name,olds,news,match", TRI_DAMAGES, ids=[d[0] for d in TRI_DAMAGES])
def test_damaged_three_state_liberty_fails(tmp_path, name, olds, news, match):
    text = TRI_LIBS[0].read_text()
    for old, new in zip(olds, news):
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    text = text.replace("three_state_disableX", "three_state_disable")
    bad = tmp_path / TRI_LIBS[0].name
    bad.write_text(text)
    with pytest.raises(CheckError, match=match):
        sta.three_state_check(bad, workdir=tmp_path / "w")


@pytest.mark.parametrize("delta,ok", [(1e-5, True), (-1e-5, True), (3e-5, False), (-3e-5, False)])
def test_three_state_delay_tolerance_each_side(tmp_path, monkeypatch, delta, ok):
    """The Liberty figure the OpenSTA delay is held to, moved by delta (the printed figures round to about 5e-6
    ns, the tolerance is 2e-5 ns)."""
    real = sta.interpolate
    monkeypatch.setattr(sta, "interpolate", lambda tab, s, l: real(tab, s, l) + delta)
    if ok:
        sta.three_state_check(TRI_LIBS[0], workdir=tmp_path)
    else:
        with pytest.raises(CheckError, match="OpenSTA delay over u2"):
            sta.three_state_check(TRI_LIBS[0], workdir=tmp_path)


@pytest.mark.parametrize("instance,match", [("u1", "no tri-state output"), ("u9", "no instance u9")])
def test_three_state_check_on_a_wrong_instance_fails(tmp_path, instance, match):
    with pytest.raises(CheckError, match=match):
        sta.three_state_check(TRI_LIBS[0], instance=instance, workdir=tmp_path)


def test_three_state_check_inputs_missing(tmp_path):
    with pytest.raises(CheckError):
        sta.three_state_check(tmp_path / "absent.lib", workdir=tmp_path)
    with pytest.raises(CheckError):
        sta.three_state_check(TRI_LIBS[0], netlist=tmp_path / "absent.v", workdir=tmp_path)
    with pytest.raises(CheckError):
        sta.three_state_check(TRI_LIBS[0], top="nokit_top", workdir=tmp_path)


def test_report_edges_parsing():
    text = "TE -> Z tristate disable\n  v -> 0Z 0.02:0.02\n  v -> 1Z 0.14:0.14\nTE -> Z tristate enable\n" \
           "  ^ -> Z1 0.11:0.11\n  ^ -> Z0 0.04:0.04\n"
    assert sta.parse_edges(text) == EDGES["TE"]
    with pytest.raises(CheckError, match="not understood"):
        sta.parse_edges(text + "  ^ => Z0 0.04:0.04\n")
    assert sta.parse_edges("") == {}


@pytest.mark.parametrize("how", HOWS)
def test_garbled_opensta_output_fails_three_state(tmp_path, monkeypatch, how):
    monkeypatch.setenv("PATH", garbled_path(tmp_path, "sta", how))
    with pytest.raises(CheckError, match=EXPECT[how]):
        sta.three_state_check(TRI_LIBS[0], workdir=tmp_path / "w")
