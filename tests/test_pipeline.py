"""The main job's plan (stages and what they need, cells from amstick.cells), its per-cell verdicts and the
unmet list's reading of a run's record."""
import json

import pytest

from amstick.pipeline import main as pipeline
from amstick.pipeline import unmet
from amstick.result import Record
from amstick.util import CheckError


def test_plan_closes_over_needs():
    assert [s.name for s in pipeline.plan(["drc"])] == ["netlist", "layout", "drc"]
    assert [s.name for s in pipeline.plan(["liberty"])] == ["netlist", "layout", "pex", "liberty"]
    assert [s.name for s in pipeline.plan(None)] == pipeline.STAGE_NAMES


@pytest.mark.parametrize("stages", [["nodrc"], ["drc", "lvs2"]])
def test_unknown_stage_fails(stages):
    with pytest.raises(CheckError, match="unknown stage"):
        pipeline.plan(stages)


def test_unknown_cell_fails_before_any_work(tmp_path, monkeypatch):
    monkeypatch.setattr(pipeline, "BUILD", tmp_path)
    with pytest.raises(CheckError, match="no cell named"):
        pipeline.build_all(cells=["../../labs"])
    assert not (tmp_path / "main").exists()


def _build(records, stages, cells=("am_inv_1", "am_tap_1")):
    b = pipeline.Build(root=None, cells=list(cells))
    b.records = records
    b.stages_run = list(stages)
    return b


def test_cell_passes_only_when_every_gate_ran_and_passed():
    recs = [Record("LVS", "am_inv_1", "pass"), Record("LVS", "am_tap_1", "pass")]
    v = pipeline.verdicts(_build(recs, pipeline.STAGE_NAMES))
    assert v["am_inv_1"]["passed"] and v["am_tap_1"]["passed"]
    # one gate of one cell failing fails that cell only
    recs2 = recs + [Record("Magic drc(full) tap_cell_tap", "am_inv_1", "fail", ["1 error"])]
    v = pipeline.verdicts(_build(recs2, pipeline.STAGE_NAMES))
    assert not v["am_inv_1"]["passed"] and v["am_tap_1"]["passed"]
    # an error (a gate that could not run) is never a pass
    recs3 = recs + [Record("stage lef", "am_tap_1", "error", ["magic missing"])]
    assert not pipeline.verdicts(_build(recs3, pipeline.STAGE_NAMES))["am_tap_1"]["passed"]
    # a library record failing fails every logic cell, not the physical ones
    recs4 = recs + [Record("Liberty tt", "library", "fail", ["off"])]
    v = pipeline.verdicts(_build(recs4, pipeline.STAGE_NAMES))
    assert not v["am_inv_1"]["passed"] and v["am_tap_1"]["passed"]
    # a stage not run: the cell is not built
    v = pipeline.verdicts(_build(recs, [s for s in pipeline.STAGE_NAMES if s != "resim"]))
    assert not v["am_inv_1"]["passed"] and "resim" not in v["am_inv_1"]["ran"]
    # a listed miss stands on the unmet list already and does not fail the cell
    recs5 = recs + [Record("originality", "am_tap_1", "listed miss", ["listed miss x"])]
    assert pipeline.verdicts(_build(recs5, pipeline.STAGE_NAMES))["am_tap_1"]["passed"]


def _record(tmp_path, verdicts):
    p = tmp_path / "build.json"
    p.write_text(json.dumps({"verdicts": {c: {"passed": ok} for c, ok in verdicts.items()}}))
    return p


def test_unmet_lists_a_cell_whose_gates_failed_in_this_run(tmp_path):
    rec = _record(tmp_path, {"am_inv_1": False, "am_tap_1": True, "am_fill_1": True})
    keys = {i.key for i in unmet.items(rec) if not i.built()}
    assert "cell:am_inv_1" in keys and "cell:am_tap_1" not in keys and "cell:am_fill_1" not in keys
    assert "did not all pass" in unmet.render(rec) or "not every gate" in unmet.render(rec)


def test_unmet_lists_every_defined_cell_when_no_run_recorded(tmp_path):
    keys = {i.key for i in unmet.items(tmp_path / "none.json") if not i.built()}
    assert {"cell:am_inv_1", "cell:am_tap_1", "cell:am_fill_1"} <= keys


def test_unmet_garbled_record_fails(tmp_path):
    p = tmp_path / "build.json"
    p.write_text("{\"verdicts\": 3}")
    with pytest.raises(CheckError):
        unmet.items(p)


def test_a_stage_that_could_not_run_fails_every_cell():
    recs = [Record("LVS", "am_inv_1", "pass"), Record("stage flow", "-", "error", ["magic crashed"])]
    v = pipeline.verdicts(_build(recs, pipeline.STAGE_NAMES))
    assert not v["am_inv_1"]["passed"] and not v["am_tap_1"]["passed"]


@pytest.mark.parametrize("sites,listed,status", [
    (5, False, "pass"),            # at the kit's width
    (6, False, "fail"),            # one site past it, not on the unmet list
    (6, True, "listed miss"),      # one site past it, on the unmet list
])
def test_width_beside_the_kit_hs_cell_each_side(monkeypatch, sites, listed, status):
    """am_einvp_1 against sky130_fd_sc_hs__einvp_1 (5 sites): no wider passes, wider fails unless the unmet list
    holds the row."""
    import dataclasses
    from amstick import cells as registry
    real = registry.get("am_einvp_1")
    monkeypatch.setattr(pipeline.registry, "get", lambda c, *a: dataclasses.replace(real, sites=sites))
    if not listed:
        monkeypatch.setattr(pipeline, "WIDTH_LISTED", {})
    b = _build([], [], cells=("am_einvp_1",))
    pipeline.width_beside_hs(b, "am_einvp_1")
    assert [r.status for r in b.records] == [status]
    assert "sky130_fd_sc_hs__einvp_1 5 sites" in b.records[0].details[-1]


def test_width_of_a_missing_kit_cell_fails(monkeypatch):
    import dataclasses
    from amstick import cells as registry
    real = registry.get("am_einvp_1")
    monkeypatch.setattr(pipeline.registry, "get", lambda c, *a: dataclasses.replace(real, nearest_hs="sky130_fd_sc_hs__nokit_1"))
    with pytest.raises(CheckError, match="no MACRO sky130_fd_sc_hs__nokit_1"):
        pipeline.width_beside_hs(_build([], [], cells=("am_einvp_1",)), "am_einvp_1")
