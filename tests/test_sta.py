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


@pytest.mark.parametrize("name,old,new", STA_ONLY + LINT_ONLY + BOTH,
                         ids=[x[0] for x in STA_ONLY + LINT_ONLY + BOTH])
def test_bad_attribute_fails(tmp_path, name, old, new):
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
    bad = damaged_copy(LIBS[1], tmp_path / "bad" / LIBS[1].name, '"negative_unate"', '"negative_unite"')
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
