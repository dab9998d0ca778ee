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


# ---------------------------------------------------------------------------------------------
# A sequential cell (am_latz_1): the gates of its verdict, and its Liberty-derived views as listed misses
# ---------------------------------------------------------------------------------------------

def test_gates_of_each_kind():
    assert pipeline.gates_for("am_latz_1") == pipeline.GATES_SEQUENTIAL
    assert pipeline.gates_for("am_einvp_1") == pipeline.GATES_LOGIC
    assert pipeline.gates_for("am_tap_1") == pipeline.GATES_PHYSICAL
    for g in ("liberty", "resim", "datasheet"):
        assert g not in pipeline.GATES_SEQUENTIAL
    for g in ("netlist", "layout", "drc", "lvs", "lef", "originality", "pex", "views", "function"):
        assert g in pipeline.GATES_SEQUENTIAL
    assert set(pipeline.GATES_SEQUENTIAL) <= set(pipeline.STAGE_NAMES)


def test_the_library_characterizes_no_sequential_cell():
    assert "am_latz_1" not in pipeline._characterized()
    assert {"am_inv_1", "am_einvp_1"} <= set(pipeline._characterized())
    assert "am_tap_1" not in pipeline._characterized()


def test_sequential_verdict_needs_its_gates_only():
    cells = ("am_latz_1", "am_inv_1")
    seq = list(pipeline.GATES_SEQUENTIAL)
    misses = [Record(g, "am_latz_1", "listed miss", ["listed miss latz:x"]) for g in ("Liberty", "datasheet")]
    # its gates ran and passed, the Liberty-derived ones are listed misses: built
    v = pipeline.verdicts(_build(misses, seq, cells))
    assert v["am_latz_1"]["passed"] and v["am_latz_1"]["needs"] == seq
    # the logic cell needs the Liberty stage, which did not run
    assert not v["am_inv_1"]["passed"]
    # a gate of its own not run, or failing: not built
    v = pipeline.verdicts(_build(misses, [g for g in seq if g != "function"], cells))
    assert not v["am_latz_1"]["passed"]
    bad = misses + [Record("function of the extracted netlist at every corner", "am_latz_1", "fail", ["step 9"])]
    assert not pipeline.verdicts(_build(bad, seq, cells))["am_latz_1"]["passed"]
    # the library's Liberty, which it is not in, failing fails the characterized cells, not the latch
    lib = misses + [Record("Liberty tt", "library", "fail", ["off"])]
    v = pipeline.verdicts(_build(lib, pipeline.STAGE_NAMES, cells))
    assert v["am_latz_1"]["passed"] and not v["am_inv_1"]["passed"]


@pytest.mark.parametrize("what", ["liberty", "resim", "datasheet", "specify"])
def test_sequential_miss_is_listed_while_its_row_is_open(what):
    b = _build([], [], cells=("am_latz_1",))
    pipeline.sequential_miss(b, "gate", "am_latz_1", what)
    key = pipeline.SEQUENTIAL_LISTED["am_latz_1"][what][0]
    assert [r.status for r in b.records] == ["listed miss"]
    assert b.records[0].details[0].startswith(f"listed miss {key}: ")


def test_sequential_miss_fails_without_an_open_row(monkeypatch):
    """A sequential cell whose missing view no row lists, or whose row is closed, fails: never a silent skip."""
    b = _build([], [], cells=("am_latz_1",))
    monkeypatch.setattr(pipeline, "SEQUENTIAL_LISTED", {})
    pipeline.sequential_miss(b, "Liberty", "am_latz_1", "liberty")
    assert [r.status for r in b.records] == ["fail"] and "no open row" in b.records[0].details[0]
    monkeypatch.setattr(pipeline, "SEQUENTIAL_LISTED", {"am_latz_1": {"liberty": ("latz:closed-row", "x")}})
    pipeline.sequential_miss(b, "Liberty", "am_latz_1", "liberty")
    assert b.records[1].status == "fail" and "latz:closed-row is closed" in b.records[1].details[0]


def test_liberty_resim_and_datasheet_stages_list_the_latch(monkeypatch, tmp_path):
    """The stages made from the Liberty record the sequential cell as listed misses and never hand it to the
    characterization, the re-simulation or the datasheet (stubs here stand for those runs)."""
    from amstick.characterize import charz
    from amstick.formats import liberty
    called = []
    monkeypatch.setattr(charz, "characterize", lambda c, *a, **k: called.append(("charz", c)) or None)
    monkeypatch.setattr(liberty, "write_liberty", lambda name, cor, cells, out: out)
    monkeypatch.setattr(liberty, "compare_liberty", lambda a, b: [])
    b = pipeline.Build(root=tmp_path, cells=["am_latz_1"])
    b.pex = {c: tmp_path / f"{c}.spice" for c in ("am_inv_1", "am_einvp_1", "am_latz_1")}
    pipeline.s_liberty(b, ["am_latz_1"])
    assert ("charz", "am_latz_1") not in called and ("charz", "am_inv_1") in called
    pipeline.s_resim(b, ["am_latz_1"])
    pipeline.s_datasheet(b, ["am_latz_1"])
    mine = [(r.gate, r.status) for r in b.records if r.cell == "am_latz_1"]
    assert mine == [("Liberty", "listed miss"), ("independent re-simulation", "listed miss"),
                    ("datasheet", "listed miss")], b.records


def test_datasheet_of_a_sequential_cell_refused():
    from amstick.characterize import datasheet
    with pytest.raises(CheckError, match="not built"):
        datasheet.build("am_latz_1")
