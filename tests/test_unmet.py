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
    row = next(i for i, l in enumerate(text) if l.startswith("| cell:am_latz_1 "))
    bad = tmp_path / "UNMET.md"
    bad.write_text("\n".join(text[:row] + text[row + 1:]) + "\n")
    assert unmet.check_file(bad) == ["unmet but not listed: cell:am_latz_1"]


def test_row_claimed_but_built_fails(tmp_path):
    bad = tmp_path / "UNMET.md"
    bad.write_text((ROOT / "UNMET.md").read_text().replace(
        "| cell:am_latz_1 |", "| cell:am_inv_1 | cell am_inv_1 | x |\n| cell:am_latz_1 |"))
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


def test_flow_skips_are_listed():
    from amstick.block import flow
    text = unmet.render()
    for s, _ in flow.SKIPS:
        assert s.step in text
