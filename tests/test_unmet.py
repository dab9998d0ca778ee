"""UNMET.md: the rendering of amstick/unmet.py, each item's probe agreeing with where it stands."""
import shutil
from pathlib import Path

import pytest

from amstick.pipeline import unmet
from amstick.util import ROOT


def test_committed_list_is_current():
    assert unmet.check_file() == []


def test_missing_list_fails(tmp_path):
    assert unmet.check_file(tmp_path / "UNMET.md") == [f"{tmp_path / 'UNMET.md'} is missing"]


def test_row_removed_directly_fails(tmp_path):
    text = (ROOT / "UNMET.md").read_text().splitlines()
    row = next(i for i, l in enumerate(text) if l.startswith("| cell:am_dlclkp_1 "))
    bad = tmp_path / "UNMET.md"
    bad.write_text("\n".join(text[:row] + text[row + 1:]) + "\n")
    assert unmet.check_file(bad) == ["unmet but not listed: cell:am_dlclkp_1"]


def test_row_claimed_but_built_fails(tmp_path):
    bad = tmp_path / "UNMET.md"
    bad.write_text((ROOT / "UNMET.md").read_text().replace(
        "| cell:am_dlclkp_1 |", "| cell:am_inv_1 | cell am_inv_1 | x |\n| cell:am_dlclkp_1 |"))
    assert unmet.check_file(bad) == ["listed but built or unknown: cell:am_inv_1"]


def test_reason_edited_directly_fails(tmp_path):
    bad = tmp_path / "UNMET.md"
    bad.write_text((ROOT / "UNMET.md").read_text().replace("planned for a later release", "done", 1))
    assert len(unmet.check_file(bad)) == 1


def test_built_cell_leaves_the_list_only_on_a_passing_record(tmp_path):
    """Files alone build nothing: a cell leaves the list when the run's record says its gates ran and passed,
    and only its row leaves."""
    everything = {i.key for i in unmet.items(tmp_path / "no_record.json") if not i.built()}
    assert "cell:am_einvp_1" in everything and "cell:am_inv_1" in everything
    keys = {i.key for i in unmet.items({"am_einvp_1": True}) if not i.built()}
    assert keys == everything - {"cell:am_einvp_1"}
    keys = {i.key for i in unmet.items({"am_einvp_1": False}) if not i.built()}
    assert keys == everything


def test_every_issue_item_is_on_the_list():
    """The unmet-list section of the spine issue (am_inv_1 from stick file to routed block): every cell, the datasheet, the latch rows, the wrong answers, the leakage rows, the
    SNM sweep, the block, the damage kinds, the swing and no-logic tests and the later releases."""
    keys = {i.key for i in unmet.items()}
    for c in unmet.CORE + unmet.MORE:
        assert f"cell:{c}" in keys
    for k in ("datasheet", "latz:spec", "wrong:latch-d-gate", "wrong:eq2-cut", "wrong:latz-short-l",
              "wrong:row-no-tap", "leak:held-states", "leak:stretched", "leak:dlxtp-ratio", "snm:hold",
              "block:latch-array", "damage:inputs-swapped", "damage:inner-node-cut", "swing",
              "later:segmented-rbl", "later:larger-arrays", "later:wider-comparators"):
        assert k in keys, k


SEQ_ROWS = ("latz:liberty", "latz:setup-hold", "latz:resim", "latz:specify", "latz:datasheet", "tables:7x7",
            "leak:held-states", "leak:stretched", "leak:dlxtp-ratio", "snm:hold", "block:latz", "datasheet")


def test_sequential_views_are_rows_of_their_own():
    """The issues that follow am_latz_1's drawing (its sequential views; its leakage proofs): every row is on the
    committed list, which assumes every defined cell passes its gates (am_latz_1's row itself is off it)."""
    keys = {i.key for i in unmet.items(unmet.ALL_DEFINED_PASS) if not i.built()}
    for k in SEQ_ROWS:
        assert k in keys, k
    assert "cell:am_latz_1" not in keys


def _record_with_needs(tmp_path, needs):
    import json
    from amstick import cells as registry
    from amstick.pipeline import main
    v = {c: {"passed": True, "needs": list(main.gates_for(c))} for c in registry.names()}
    v["am_latz_1"]["needs"] = list(needs)
    p = tmp_path / "build.json"
    p.write_text(json.dumps({"verdicts": v}))
    return p


@pytest.mark.parametrize("extra,off", [
    ((), set()),                                                      # the gates of this issue: every row stays
    (("liberty",), {"latz:liberty"}),                                 # a Liberty gate passed: that row leaves
    (("liberty", "resim"), {"latz:liberty", "latz:resim", "latz:setup-hold"}),
    (("datasheet",), {"latz:datasheet", "leak:dlxtp-ratio"}),
    (("held-leakage",), {"leak:held-states"}),
    (("leakage-stretched",), {"leak:stretched"}),
])
def test_sequential_rows_leave_only_with_their_gate(tmp_path, extra, off):
    """A row of the sequential cell's later views leaves only when the record shows the cell passing with that
    gate among its needs; files alone take no row off."""
    from amstick.pipeline import main
    rec = _record_with_needs(tmp_path, main.GATES_SEQUENTIAL + extra)
    keys = {i.key for i in unmet.items(rec) if not i.built()}
    assert {k for k in SEQ_ROWS if k not in keys} == off, sorted(keys)
    assert "cell:am_latz_1" not in keys


def test_sequential_rows_stay_when_the_cell_failed(tmp_path):
    import json
    rec = _record_with_needs(tmp_path, ("liberty", "resim", "datasheet", "held-leakage"))
    data = json.loads(rec.read_text())
    data["verdicts"]["am_latz_1"]["passed"] = False
    rec.write_text(json.dumps(data))
    keys = {i.key for i in unmet.items(rec) if not i.built()}
    assert "cell:am_latz_1" in keys and set(SEQ_ROWS) - {"tables:7x7"} <= keys


def test_specify_row_needs_a_specify_block(tmp_path, monkeypatch):
    """latz:specify leaves only with the Liberty gate passed and a specify block in the committed Verilog."""
    from amstick.pipeline import main
    rec = _record_with_needs(tmp_path, main.GATES_SEQUENTIAL + ("liberty",))
    assert not unmet.has_specify("am_latz_1")
    assert "latz:specify" in {i.key for i in unmet.items(rec) if not i.built()}
    monkeypatch.setattr(unmet, "has_specify", lambda c: True)
    assert "latz:specify" not in {i.key for i in unmet.items(rec) if not i.built()}


@pytest.mark.parametrize("case,checks,ok", [
    ("d_gate_swapped", ("function", "lvs"), True),
    ("d_gate_swapped", ("function", "lvs", "drc"), False),          # a check it is not expected to lose
    ("unstretched", ("netlist", "lvs"), True),
    ("l_0p15", ("netlist", "lvs"), False),                          # no such case
])
def test_case_loses_reads_expected_json(case, checks, ok):
    assert unmet.case_loses("am_latz_1", case, *checks) == ok


def test_flow_skips_are_listed():
    from amstick.block import flow
    text = unmet.render()
    for s, _ in flow.SKIPS:
        assert s.step in text


def test_case_kept_as_a_listed_miss_leaves_its_row(tmp_path, monkeypatch):
    """A case that expected.json keeps in as a listed miss does not take its row off the list, even where its
    'loses' names the checks."""
    import json
    import shutil
    lab = tmp_path / "tests" / "cases" / "am_latz_1"
    shutil.copytree(unmet.ROOT / "tests" / "cases" / "am_latz_1", lab)
    monkeypatch.setattr(unmet, "ROOT", tmp_path)
    assert unmet.case_loses("am_latz_1", "d_gate_swapped", "function", "lvs")
    spec = json.loads((lab / "expected.json").read_text())
    spec["listed_misses"] = {"d_gate_swapped.stick": "planted: keeps its function points"}
    (lab / "expected.json").write_text(json.dumps(spec))
    assert not unmet.case_loses("am_latz_1", "d_gate_swapped", "function", "lvs")
