"""amstick.cells, the only list of cells: definition files read strictly, each fault in a copy of a definition
failing with the file named, and the committed cells as their folders define them."""
import json
import shutil

import pytest

from amstick import cells
from amstick.util import LABS, CheckError


def test_committed_cells():
    assert cells.names() == ["am_einvp_1", "am_inv_1", "am_latz_1", "am_fill_1", "am_tap_1"]     # logic cells first, then by name
    inv = cells.get("am_inv_1")
    assert inv.logic and inv.kind == "combinational" and inv.sites == 3
    assert inv.port_names == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert inv.inputs == ("A",) and inv.outputs == ("Y",) and inv.functions == (("Y", "(!A)"),)
    assert [(a.related, a.pin, a.sense) for a in inv.arcs] == [("A", "Y", "negative_unate")]
    assert inv.nearest_hd == "sky130_fd_sc_hd__inv_1"
    assert cells.tap().name == "am_tap_1" and cells.fill().name == "am_fill_1"
    assert cells.tap().pg_pins == ("VGND", "VPWR")
    assert inv.view(".stick") == LABS / "am_inv_1" / "am_inv_1.stick"


def test_unknown_name_fails_without_touching_the_disk():
    for bad in ("../../labs", "am_inv_2", "", "AM_INV_1"):
        with pytest.raises(CheckError, match="no cell named"):
            cells.get(bad)


def _labs(tmp_path, edit=None, cell="am_inv_1"):
    labs = tmp_path / "labs"
    for c in cells.names():
        shutil.copytree(LABS / c, labs / c)
    if edit:
        f = labs / cell / f"{cell}.json"
        d = json.loads(f.read_text())
        edit(d)
        f.write_text(json.dumps(d))
    return labs


def _set(key, value):
    return lambda d: d.__setitem__(key, value)


def _port(i, key, value):
    return lambda d: d["ports"][i].__setitem__(key, value)


FAULTS = {
    "unknown key": (_set("colour", "red"), "unknown key"),
    "missing key": (lambda d: d.pop("arcs"), "missing key 'arcs'"),
    "kind": (_set("kind", "analog"), "kind is 'analog'"),
    "sites zero": (_set("sites", 0), "sites must be"),
    "sites past the limit": (_set("sites", cells.MAX_SITES + 1), "sites must be"),
    "sites not whole": (_set("sites", 3.0), "sites must be"),
    "name other than folder": (_set("name", "am_inv_9"), "names cell"),
    "port kind": (_port(0, "kind", "clock"), "kind is 'clock'"),
    "port direction": (_port(0, "direction", "in"), "direction is 'in'"),
    "function on an input": (_port(0, "function", "A"), "only a signal output"),
    "output without function": (lambda d: d["ports"][5].pop("function"), "each with its function"),
    "port twice": (lambda d: d["ports"].append(dict(d["ports"][0])), "named twice"),
    "arc to no port": (lambda d: d["arcs"][0].__setitem__("pin", "Z"), "is not a port"),
    "arc sense": (lambda d: d["arcs"][0].__setitem__("sense", "rising"), "sense is 'rising'"),
    "no arcs": (_set("arcs", []), "needs its timing arcs"),
    "nearest cell not hd": (_set("nearest_hd", "sky130_fd_sc_hs__inv_1"), "nearest_hd"),
    "role on a logic cell": (_set("role", "tap"), "role is for physical-only"),
}


# faults of the tri-state keys, planted in am_einvp_1's definition (port 6 is Z, arcs 1 and 2 the TE arcs)
TRI_FAULTS = {
    "three_state on an input": (_port(0, "three_state", "(!TE)"), "only a signal output of a tri-state cell"),
    "three_state without tri-state kind": (_set("kind", "combinational"),
                                           "only a signal output of a tri-state cell"),
    "three_state empty": (_port(6, "three_state", " "), "only a signal output of a tri-state cell"),
    "latch on a tri-state cell": (_set("latch", {"enable": "TE", "data_in": "A"}), "latch is for sequential"),
    "edge arc on a tri-state cell": (lambda d: d["arcs"][1].__setitem__("type", "rising_edge"),
                                     "a rising_edge arc starts at the enable pin of a sequential"),
    "state function on a tri-state cell": (_port(6, "function", "(!IQ)"), "names a latch's state"),
    "tri-state cell without three_state": (lambda d: d["ports"][6].pop("three_state"),
                                           "a three_state_enable arc ends on an output with a three_state"),
    "arc type unknown": (lambda d: d["arcs"][1].__setitem__("type", "three_state"), "type is 'three_state'"),
    "arc given twice": (lambda d: d["arcs"].append(dict(d["arcs"][1])), "given twice"),
    "nearest_hs not hs": (_set("nearest_hs", "sky130_fd_sc_hd__einvp_1"), "nearest_hs must name"),
    "same_job_hs not hs": (_set("same_job_hs", ["sky130_fd_sc_hs__einvp_1", "sky130_fd_sc_hd__ebufn_1"]),
                           "same_job_hs must be a list"),
    "same_job_hs not a list": (_set("same_job_hs", "sky130_fd_sc_hs__einvp_1"), "same_job_hs must be a list"),
}


@pytest.mark.parametrize("fault", sorted(TRI_FAULTS))
def test_each_fault_of_a_tri_state_definition_fails(tmp_path, fault):
    edit, msg = TRI_FAULTS[fault]
    labs = _labs(tmp_path, edit, cell="am_einvp_1")
    with pytest.raises(CheckError, match=msg) as err:
        cells.all_cells(labs)
    assert "am_einvp_1.json" in str(err.value)


def test_tri_state_kind_without_a_three_state_output_fails(tmp_path):
    def edit(d):
        d["ports"][6].pop("three_state")
        d["arcs"] = d["arcs"][:1]
    labs = _labs(tmp_path, edit, cell="am_einvp_1")
    with pytest.raises(CheckError, match="a tri-state cell needs an output with a three_state condition"):
        cells.all_cells(labs)


def test_einvp_definition_reads_its_three_state_arcs():
    c = cells.get("am_einvp_1")
    assert c.three_states == (("Z", "(!TE)"),)
    assert [(a.related, a.type, a.sense) for a in c.arcs] == [
        ("A", "combinational", "negative_unate"), ("TE", "three_state_enable", "positive_unate"),
        ("TE", "three_state_disable", "negative_unate")]
    assert c.nearest_hs == "sky130_fd_sc_hs__einvp_1"


def _latch(key, value):
    return lambda d: d["latch"].__setitem__(key, value)


def _arc(i, key, value):
    return lambda d: d["arcs"][i].__setitem__(key, value)


# faults of the sequential keys, planted in am_latz_1's definition (ports 0 D, 1 GATE, 2 RE, 7 Z; arcs 0 D->Z,
# 1 GATE->Z rising_edge, 2 and 3 the RE arcs)
SEQ_FAULTS = {
    "sequential without latch": (lambda d: d.pop("latch"), "a sequential cell needs its latch"),
    "latch unknown key": (_latch("clear", "RE"), r"latch: unknown key\(s\) clear"),
    "latch missing enable": (lambda d: d["latch"].pop("enable"), "latch: missing key 'enable'"),
    "latch missing data_in": (lambda d: d["latch"].pop("data_in"), "latch: missing key 'data_in'"),
    "latch enable not a port": (_latch("enable", "CLK"), "latch enable 'CLK' is not a signal input"),
    "latch enable an output": (_latch("enable", "Z"), "latch enable 'Z' is not a signal input"),
    "latch data_in a power pin": (_latch("data_in", "VPWR"), "latch data_in 'VPWR' is not a signal input"),
    "latch enable is data_in": (_latch("enable", "D"), "latch enable and data_in are the same pin"),
    "latch not an object": (_set("latch", "GATE"), "latch must be an object"),
    "latch on a tri-state cell": (_set("kind", "tri-state"), "latch is for sequential cells"),
    "function not a state": (_port(7, "function", "(D)"), "output function is one of IQ, IQN"),
    "function a state expression": (_port(7, "function", "(!IQ)"), "output function is one of IQ, IQN"),
    "function IQ lowercase": (_port(7, "function", "iq"), "output function is one of IQ, IQN"),
    "edge arc from the data pin": (_arc(0, "type", "rising_edge"), "arc 0: a rising_edge arc starts at the enable"),
    "falling edge arc from RE": (_arc(2, "type", "falling_edge"), "arc 2: a falling_edge arc starts at the enable"),
    "no edge arc": (_arc(1, "type", "combinational"), "needs a rising_edge or falling_edge arc"),
    "edge type misspelt": (_arc(1, "type", "rising"), "type is 'rising'"),
    "three_state empty": (_port(7, "three_state", ""), "only a signal output of a tri-state cell"),
    "enable arc without three_state": (lambda d: d["ports"][7].pop("three_state"),
                                       "a three_state_enable arc ends on an output with a three_state"),
}


@pytest.mark.parametrize("fault", sorted(SEQ_FAULTS))
def test_each_fault_of_a_sequential_definition_fails(tmp_path, fault):
    edit, msg = SEQ_FAULTS[fault]
    labs = _labs(tmp_path, edit, cell="am_latz_1")
    with pytest.raises(CheckError, match=msg) as err:
        cells.all_cells(labs)
    assert "am_latz_1.json" in str(err.value)


@pytest.mark.parametrize("edit", [
    None,
    _port(7, "function", "IQN"),                               # the complement is a latch's output too
    _arc(1, "type", "falling_edge"),                           # a latch's closing-edge arc
    "no read enable",                                          # a latch without a tri-state output
])
def test_sequential_definitions_that_hold(tmp_path, edit):
    """The other side of each new rule: what the rules allow loads."""
    if edit == "no read enable":
        def edit(d):
            d["ports"][7].pop("three_state")
            d["arcs"] = d["arcs"][:2]
    labs = _labs(tmp_path, edit, cell="am_latz_1")
    c = next(c for c in cells.all_cells(labs) if c.name == "am_latz_1")
    assert c.sequential and c.logic and c.latch == cells.Latch("GATE", "D")


def test_latz_definition_reads_its_latch():
    c = cells.get("am_latz_1")
    assert c.kind == "sequential" and c.sequential and c.latch == cells.Latch(enable="GATE", data_in="D")
    assert c.inputs == ("D", "GATE", "RE") and c.outputs == ("Z",)
    assert c.functions == (("Z", "IQ"),) and c.three_states == (("Z", "(!RE)"),)
    assert [(a.related, a.type, a.sense) for a in c.arcs] == [
        ("D", "combinational", "positive_unate"), ("GATE", "rising_edge", "non_unate"),
        ("RE", "three_state_enable", "positive_unate"), ("RE", "three_state_disable", "negative_unate")]
    assert c.nearest_hd == "sky130_fd_sc_hd__dlxtp_1" and c.nearest_hs == "sky130_fd_sc_hs__dlxtp_1"
    assert c.same_job_hs == ("sky130_fd_sc_hs__dlxtp_1", "sky130_fd_sc_hs__ebufn_1")
    assert not cells.get("am_inv_1").sequential and cells.get("am_inv_1").latch is None


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_each_fault_of_a_definition_fails(tmp_path, fault):
    edit, msg = FAULTS[fault]
    labs = _labs(tmp_path, edit)
    with pytest.raises(CheckError, match=msg) as err:
        cells.all_cells(labs)
    assert "am_inv_1.json" in str(err.value)


def test_physical_cell_faults(tmp_path):
    labs = _labs(tmp_path, _set("role", None), cell="am_tap_1")
    with pytest.raises(CheckError, match="role of a physical-only cell"):
        cells.all_cells(labs)
    labs = _labs(tmp_path / "b", _set("nearest_hd", "sky130_fd_sc_hd__tapvpwrvgnd_1"), cell="am_tap_1")
    with pytest.raises(CheckError, match="no signal ports, no arcs and no nearest_hd"):
        cells.all_cells(labs)


def test_garbled_or_missing_definition_fails(tmp_path):
    labs = _labs(tmp_path)
    (labs / "am_inv_1" / "am_inv_1.json").write_text('{"name": "am_inv_1", ')
    with pytest.raises(CheckError, match="not a readable JSON"):
        cells.all_cells(labs)
    (labs / "am_inv_1" / "am_inv_1.json").unlink()
    with pytest.raises(CheckError, match="without its definition file"):
        cells.all_cells(labs)
    with pytest.raises(CheckError, match="no cell folders"):
        cells.all_cells(tmp_path / "empty" if (tmp_path / "empty").mkdir() is None else None)


def test_two_taps_or_none_fail(tmp_path):
    labs = _labs(tmp_path, _set("role", "tap"), cell="am_fill_1")
    with pytest.raises(CheckError, match="expected one tap cell"):
        cells.tap(labs)
    with pytest.raises(CheckError, match="expected one fill cell"):
        cells.fill(labs)


@pytest.mark.parametrize("cell", cells.names())
def test_definition_agrees_with_the_committed_cdl(cell):
    c = cells.get(cell)
    assert cells.check_against_cdl(c, c.view(".cdl")) == []


@pytest.mark.parametrize("old,new,msg", [
    (".SUBCKT am_inv_1 A VGND VNB VPB VPWR Y", ".SUBCKT am_inv_1 Y VGND VNB VPB VPWR A", "differ from the CDL"),
    ("A:I", "A:B", "port A is input in the definition, inout"),
    ("Y:O", "Y:I", "port Y is output in the definition, input"),
])
def test_definition_against_a_damaged_cdl_fails(tmp_path, old, new, msg):
    c = cells.get("am_inv_1")
    text = c.view(".cdl").read_text()
    assert text.count(old) == 1
    bad = tmp_path / "am_inv_1.cdl"
    bad.write_text(text.replace(old, new))
    probs = cells.check_against_cdl(c, bad)
    assert len(probs) == 1 and msg in probs[0], probs


def test_definition_against_a_cdl_without_the_cell_raises(tmp_path):
    bad = tmp_path / "x.cdl"
    bad.write_text(cells.get("am_inv_1").view(".cdl").read_text().replace("am_inv_1", "am_other_1"))
    with pytest.raises(CheckError):
        cells.check_against_cdl(cells.get("am_inv_1"), bad)
