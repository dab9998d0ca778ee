"""The held-state leakage bench (amstick.characterize.held_leakage) on one state of am_latz_1 and one of the kit's
dlxtp_1, the long transient against the operating point once, a wrong stored net, the candidates made from the lab
netlist, and ngspice output garbled on the bench's decks (tests/charz_garble.py).

The am_latz_1 netlist is the planted-case reference tests/cases/netlist/latz_ok.cdl (the lab module's CDL at
L 0.225, as written there); the kit's dlxtp_1 is cut from the kit's SPICE netlist. Every test runs ngspice a
fixed number of times (two runs a state)."""
from __future__ import annotations

import dataclasses
import json
import re
from pathlib import Path

import pytest

from amstick import corners
from amstick.characterize import held_leakage as hl
from amstick.formats import netlist
from amstick.util import LABS, CheckError
from tests.charz_garble import NGSPICE_OUTPUT, garbled_ngspice_output

CASES = Path(__file__).parent / "cases" / "netlist"
LATZ_NET = CASES / "latz_ok.cdl"
LP = hl.latch_ports("am_latz_1")
STATE = hl.HeldState(1, 0, "re0_z0")


def test_states_of_each_latch():
    assert len(hl.states(LP)) == 12 and len(hl.states(hl.KIT_PORTS)) == 4
    assert hl.state_from_tag("q1_d0_re0_z1") == hl.HeldState(1, 0, "re0_z1")
    with pytest.raises(CheckError, match="not a held state"):
        hl.state_from_tag("q2_d0_out")


def test_lab_ports_from_the_definition():
    lp = hl.lab_ports("am_latz_1")
    assert (lp.data, lp.enable, lp.read_enable, lp.output, lp.inverted) == ("D", "GATE", "RE", "Z", False)
    assert lp.ports == hl.LATZ_PORTS
    with pytest.raises(CheckError, match="not a latch"):
        hl.lab_ports("am_inv_1")


def test_one_state_of_am_latz_1(tmp_path):
    c = hl.read_circuit(LATZ_NET, LP)
    f = hl.measure_state(c, STATE, corners.get("tt"), tmp_path)
    # the figure and the two sums: every source counted, the device sum agreeing
    assert 0.05 < f.pw < 5.0, f
    assert abs(f.source_pw - f.device_pw) <= hl.AGREE_REL * f.pw
    assert set(f.per_source_pw) == {"VGND", "VNB", "VPB", "VPWR", "GATE", "D", "RE", "Z"}
    assert f.per_source_pw["Z"] == 0.0            # the bitline held at 0 V: |V x I| is 0 there
    deck = Path(f.deck).read_text()
    assert f".option gmin={hl.GMIN:g} abstol={hl.ABSTOL:g}" in deck
    # a .nodeset on every net of the latch and every probe node
    sets = re.findall(r"v\((x1\.[\w]+|t_\w+)\)=", deck)
    assert len([s for s in sets if s.startswith("x1.p_")]) == 4 * 18
    assert "v(x1.n" in deck


def test_one_state_of_dlxtp_1(tmp_path):
    """The kit latch in the state (stored 1, D = 0): 5.89 pW at tt in the latch leakage study's setup."""
    net = hl.kit_netlist(tmp_path)
    figs = hl.measure(net, hl.KIT_PORTS, ["tt"], tmp_path / "w", only=["q1_d0_out"], jobs=1)
    assert len(figs) == 1
    assert 5.6 < figs[0].pw < 6.2, figs[0]
    assert figs[0].per_source_pw["VPB"] > 0.8 * figs[0].pw      # most of it through the n-well (GIDL)


def test_long_transient_agrees_with_the_operating_point(tmp_path):
    got = hl.settle_check(hl.kit_netlist(tmp_path), hl.KIT_PORTS, "tt", "q0_d1_out", tmp_path / "s")
    assert abs(got["long_pw"] - got["op_pw"]) <= hl.LONG_AGREE_REL * got["op_pw"]
    assert got["hold_s"] == hl.LONG_HOLD


def test_wrong_stored_net_fails(tmp_path):
    """X holds the complement of the stored value: named as the stored net, the write check fails."""
    lp = hl.latch_ports("am_latz_1", stored="X")
    c = hl.read_circuit(LATZ_NET, lp)
    with pytest.raises(CheckError, match=r"after the write, X at .* expected 1\.8 V"):
        hl.measure_state(c, STATE, corners.get("tt"), tmp_path)


def test_ports_that_do_not_match(tmp_path):
    lp = hl.LatchPorts("am_latz_1", hl.LATZ_PORTS, data="D", enable="GATE", output="Z", stored="NOPE",
                       read_enable="RE")
    with pytest.raises(CheckError, match="stored net NOPE is not a net"):
        hl.read_circuit(LATZ_NET, lp)
    with pytest.raises(CheckError, match="ports .* differ"):
        hl.read_circuit(LATZ_NET, dataclasses.replace(hl.KIT_PORTS, cell="am_latz_1"))


def test_candidates_from_the_lab_netlist(tmp_path):
    """The stack orders swap the gates of two-device chains only; the widths change only W."""
    ref = netlist.parse_spice(LATZ_NET)["am_latz_1"]
    gates = {d.name: d.nets[1] for d in ref.devices}
    oe = netlist.parse_spice(hl.derive(LATZ_NET, tmp_path / "oe.spice", "oe_rail"))["am_latz_1"]
    changed = {d.name: d.nets[1] for d in oe.devices if d.nets[1] != gates[d.name]}
    assert changed == {"XMN7": "RE", "XMN8": "X", "XMP7": "RE_B", "XMP8": "X"}
    en = netlist.parse_spice(hl.derive(LATZ_NET, tmp_path / "en.spice", "en_rail"))["am_latz_1"]
    for chain in netlist.series_chains(en):
        if len(chain) == 2:
            rail_dev = next(d for d in en.devices if d.name == chain[0])
            assert rail_dev.nets[1] in hl.CLOCK_NETS, chain
    w = netlist.parse_spice(hl.derive(LATZ_NET, tmp_path / "w.spice", wn=0.42))["am_latz_1"]
    assert {d.params["w"] for d in w.devices if "nfet" in d.model} == {"0.42"}
    assert [(d.name, d.nets, d.params["l"]) for d in w.devices] == [(d.name, d.nets, d.params["l"])
                                                                     for d in ref.devices]
    for sub in (oe, en, w):
        assert netlist.check_stacks(sub) == [] and netlist.vdd_gnd_paths(sub) == 8
    stk = netlist.parse_spice(hl.derive(LATZ_NET, tmp_path / "stk.spice", stack=hl.STACKED["stk_all"]))["am_latz_1"]
    assert len(stk.devices) == 24 and netlist.check_stacks(stk) == [] and netlist.vdd_gnd_paths(stk) == 8
    assert {d.name for d in stk.devices} >= {"XMN0A", "XMN0B", "XMP1A", "XMP1B", "XMN4A", "XMN4B"}
    tg = netlist.parse_spice(hl.tg_netlist(0.225, 0.65, 1.0, tmp_path / "tg.spice"))["am_latz_1"]
    assert len(tg.devices) == 16 and netlist.check_stacks(tg) == [] and netlist.vdd_gnd_paths(tg) == 5


@pytest.mark.parametrize("garble", sorted(NGSPICE_OUTPUT))
def test_garbled_ngspice_output(tmp_path, monkeypatch, garble):
    """The operating point's VPWR current garbled (or the whole output): never a figure."""
    path, error = garbled_ngspice_output(tmp_path, garble, "s_vpwr_i")
    monkeypatch.setenv("PATH", path)
    c = hl.read_circuit(LATZ_NET, LP)
    if error is None:
        assert hl.measure_state(c, STATE, corners.get("tt"), tmp_path / "w").pw > 0
        return
    with pytest.raises(CheckError, match=re.escape(error)):
        hl.measure_state(c, STATE, corners.get("tt"), tmp_path / "w")


def test_value_printed_but_not_a_number(tmp_path):
    with pytest.raises(CheckError, match="value s_vpb_i not a number"):
        hl._values("s_vpb_v = 1.8\ns_vpb_i = garbled\n", ["s_vpb_v", "s_vpb_i"], tmp_path / "deck.sp")
    with pytest.raises(CheckError, match="no value for s_vpb_i"):
        hl._values("s_vpb_v = 1.8\n", ["s_vpb_v", "s_vpb_i"], tmp_path / "deck.sp")


def _fake(cell, corner, st, pw):
    return dataclasses.asdict(hl.HeldFigure(cell, corner, st.tag, st.stored, st.d, st.read, pw, pw, pw))


def test_report_tables(tmp_path):
    """The study's report from a record: ratio to dlxtp_1 by (stored value, D), stretched against unstretched per
    state, and a state where the stretched copy leaks more is named."""
    kit = [_fake(hl.KIT_LATCH, c, st, 10.0) for c in hl.STUDY_CORNERS for st in hl.states(hl.KIT_PORTS)]
    lab = lambda l, pw: [_fake("am_latz_1", c, st, pw(st)) for c in hl.STUDY_CORNERS for st in hl.states(LP)]
    res = {"figures": [], "paths": 8, "longest_chain": 2, "devices": 18, "topology": "lab", "order": None, "wn": 0.65,
           "wp": 1.0}
    data = {"run": {"command": "cmd", "date": "d", "commit": "c", "ngspice": "n", "models": "m"},
            "results": {hl.KIT_LATCH: {"figures": kit, "paths": 9, "longest_chain": 2, "devices": 18},
                        "lab_l0.225": dict(res, l=0.225, figures=lab(0.225, lambda st: 2.0 if st.stored else 0.5)),
                        "lab_l0.15": dict(res, l=0.15, figures=lab(0.15, lambda st: 1.0))},
            "settle": [{"corner": "tt", "state": "s", "op_pw": 1.0, "long_pw": 1.0, "hold_s": 100.0}] * 2}
    text = hl.report_md(data)
    assert "| lab_l0.225 | 18 | 8 | 2 | 0.500-2.000 | 0.200 | 0.500-2.000 | 0.200 | 12: tt q1_d0_re1" in text
    assert "| stored 1, D = 0, RE = 1 | 2.000 | 0.200 | 1.000 | 2.000 |" in text
    assert "## lab_l0.15" not in text
    (tmp_path / "report.json").write_text(json.dumps(data))
    assert hl.main(["report", str(tmp_path / "report.json")]) == 0
    assert (tmp_path / "report.md").read_text() == text
    (tmp_path / "bad.json").write_text("{garbled")
    assert hl.main(["report", str(tmp_path / "bad.json")]) == 1


def test_committed_summary_is_the_current_netlists(tmp_path):
    """The study's committed figures (labs/am_latz_1/am_latz_1_leakage_study.json, which UNMET.md's design
    target rows read) are those of the lab's current netlist: one held state measured again on the committed CDL
    agrees within 1 %."""
    d = hl.read_summary()
    row = next(r for r in d["states"] if r["corner"] == "tt" and r["state"] == STATE.tag)
    c = hl.read_circuit(LABS / "am_latz_1" / "am_latz_1.cdl", LP)
    f = hl.measure_state(c, STATE, corners.get("tt"), tmp_path)
    assert abs(f.pw - row["pw"]) <= 0.01 * row["pw"], (f.pw, row)


def _summary_with(tmp_path, change):
    import json
    d = hl.read_summary()
    change(d["states"])
    p = tmp_path / "s.json"
    p.write_text(json.dumps(d))
    return p


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_design_targets_planted_one_state_each_side(tmp_path, monkeypatch, corner):
    """UNMET.md's target rows on planted summaries: every state of every corner at the limit (ratio 0.10, and
    stretched 0.0001 pW below unstretched) meets every target; one state of one corner just past (0.1001, and
    stretched equal to unstretched) leaves that row alone on the list."""
    from amstick.pipeline import unmet

    def at_limit(rows):
        for r in rows:
            r["ratio"] = 0.10
            r["pw_l0.15"] = r["pw"] + 0.0001

    def past(rows):
        at_limit(rows)
        r = next(r for r in rows if r["corner"] == corner)
        r["ratio"] = 0.1001
        r["pw_l0.15"] = r["pw"]

    for change, open_keys in ((at_limit, set()), (past, {f"latz:leak-ratio-{corner}", "latz:stretched-schematic"})):
        monkeypatch.setattr(hl, "SUMMARY", _summary_with(tmp_path, change))
        items = unmet.latch_targets()
        assert {i.key for i in items if not i.built()} == open_keys


@pytest.mark.parametrize("garble", ["missing", "no states", "ratio not a number", "not json"])
def test_garbled_summary_fails_the_unmet_list(tmp_path, monkeypatch, garble):
    from amstick.pipeline import unmet
    p = tmp_path / "s.json"
    if garble == "no states":
        p.write_text('{"run": {}, "target_ratio": 0.1, "states": []}')
    elif garble == "ratio not a number":
        p.write_text('{"run": {}, "target_ratio": 0.1, "states": [{"corner": "tt", "state": "x", "pw": 1, '
                     '"pw_l0.15": 2, "ratio": "low"}]}')
    elif garble == "not json":
        p.write_text("{")
    monkeypatch.setattr(hl, "SUMMARY", p)
    with pytest.raises(CheckError):
        unmet.latch_targets()
