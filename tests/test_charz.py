"""Characterization of am_inv_1 with ngspice (amstick.characterize: charz and its modules).

The tables come from the stand-in netlist tests/cases/charz/am_inv_1_standin.spice, a fixed input for the
method's tests (the committed Liberty comes from the extracted layout; tests/test_liberty.py checks that).
Damaged inputs are copies made by the functions below; the product files are never changed.
"""
from __future__ import annotations

import copy
from pathlib import Path

import pytest

from amstick import corners
from amstick.characterize import charz, data as cdata, leakage, netlist_read, spec as cspec
from amstick.characterize.data import POWER_TABLES, TIMING_TABLES, LeakState
from amstick.util import CheckError
from tests.charz_garble import EXPECT, HOWS, garbled_path
from tests.pathfarm import path_without
from tests.damage import damaged_copy

CELL = "am_inv_1"
CASES = Path(__file__).parent / "cases" / "charz"
STANDIN = CASES / "am_inv_1_standin.spice"


@pytest.fixture(scope="module")
def data(tmp_path_factory):
    out = {}
    for corner in ("tt", "ss"):
        wd = tmp_path_factory.mktemp(f"charz_{corner}")
        out[corner] = charz.characterize(CELL, STANDIN, corner, wd)
    return out


# ---------------------------------------------------------------- tables

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_tables_complete_and_physical(data, corner):
    cd = data[corner]
    assert cd.slews == corners.SLEWS and cd.loads == corners.LOADS
    assert len(cd.arcs) == 1
    ad = cd.arcs[0]
    assert (ad.arc.related, ad.arc.pin, ad.arc.sense) == ("A", "Y", "negative_unate")
    for name in TIMING_TABLES + POWER_TABLES:
        tab = ad.tables[name]
        assert len(tab) == 3 and all(len(r) == 3 for r in tab)
    assert cdata.check_monotone(cd) == []
    for name in TIMING_TABLES:
        for row in ad.tables[name]:
            assert row[0] < row[1] < row[2], f"{name} does not grow with load: {row}"
    # every delay and transition positive and below 1 ns in this range
    for name in TIMING_TABLES:
        for row in ad.tables[name]:
            assert all(0 < v < 1.0 for v in row)
    # rise energy exceeds fall energy at every point (the rising edge charges the cell's own nodes)
    for i in range(3):
        for j in range(3):
            assert ad.tables["rise_power"][i][j] > ad.tables["fall_power"][i][j]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_internal_energy_split(data, corner):
    """0.5 x C x V^2 comes off both edges: at the largest load fall_power is close to -0.5 C V^2 and
    rise_power to +0.5 C V^2 (the cell's own share is a few fJ)."""
    cd = data[corner]
    half = 0.5 * corners.LOADS[2] * cd.corner.vdd ** 2          # pJ
    for i in range(3):
        assert abs(cd.arcs[0].tables["fall_power"][i][2] + half) < 0.003
        assert abs(cd.arcs[0].tables["rise_power"][i][2] - half) < 0.01
        for j in range(3):
            assert cd.arcs[0].tables["fall_power"][i][j] < 0


def test_ss_slower_than_tt(data):
    for name in ("cell_rise", "cell_fall"):
        for i in range(3):
            for j in range(3):
                assert data["ss"].arcs[0].tables[name][i][j] > data["tt"].arcs[0].tables[name][i][j]


def test_pin_capacitance_rise_and_fall_measured_separately(data):
    for corner in ("tt", "ss"):
        r, f = data[corner].pin_caps["A"]
        assert 0.001 < r < 0.004 and 0.001 < f < 0.004, (r, f)
        assert abs(r - f) > 0.01 * max(r, f), "rise and fall equal: a total-charge figure?"


def test_pin_capacitance_sees_an_added_capacitor(tmp_path):
    """10 fF more from A to VGND must show up as about 10 fF more pin capacitance, rise and fall."""
    base = charz.measure_pin_caps(CELL, STANDIN, "tt", tmp_path / "base")
    more = damaged_copy(STANDIN, tmp_path / "more.spice", "C3 A VGND 0.15f", "C3 A VGND 10.15f")
    plus = charz.measure_pin_caps(CELL, more, "tt", tmp_path / "plus")
    for k in range(2):
        added = plus["A"][k] - base["A"][k]
        assert abs(added - 0.010) < 0.0002, f"edge {k}: added {added} pF, expected 0.010"


# ---------------------------------------------------------------- leakage

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_leakage_both_sums_agree_and_body_carries_it(data, corner):
    cd = data[corner]
    assert [s.when for s in cd.leakage] == ["!A", "A"]
    for s in cd.leakage:
        assert s.source_nw > 0 and s.device_nw > 0
        assert leakage.leakage_agrees(s.source_nw, s.device_nw)
        assert set(s.source_currents) == {"VGND", "VNB", "VPB", "VPWR", "A"}
    hi = cd.leakage[1]        # A = 1: output at 0, the off PMOS drain at a hard 0
    vdd = cd.corner.vdd
    body_share = -hi.source_currents["VPB"] * vdd * 1e9 / hi.source_nw
    assert body_share > 0.9, f"VPB carries only {body_share:.0%} of the A=1 leakage"
    assert cd.max_leakage_state.when == "A"
    assert cd.cell_leakage_power == pytest.approx((cd.leakage[0].source_nw + cd.leakage[1].source_nw) / 2)


@pytest.mark.parametrize("damage", ["drop_vpb_source", "drop_pmos_body_probe"])
def test_leakage_gate_catches_an_uncounted_current(data, damage):
    """Re-run the A=1 leakage deck, then remove one current from the results: the two sums must part."""
    cd = data["tt"]
    deck = cd.workdir / f"{CELL}_leak_1.cir"
    vals = charz.run_ngspice(deck, cd.workdir)
    nl = netlist_read.read_netlist(STANDIN, CELL, cspec.get_spec(CELL).ports)
    spec, cor = cspec.get_spec(CELL), corners.get("tt")
    good = leakage.parse(spec, cor, nl, (1,), vals, deck)
    assert good.source_nw > 0
    bad = dict(vals)
    if damage == "drop_vpb_source":
        bad["ls_vpb_i"] = 0.0                  # the body source left out of the source sum
    else:
        k = [d.model for d in nl.devices].index("sky130_fd_pr__pfet_01v8_hvt")
        bad[f"ld_{k}b_i"] = 0.0                # the PMOS body terminal left out of the device sum
    with pytest.raises(CheckError, match="disagree"):
        leakage.parse(spec, cor, nl, (1,), bad, deck)


def _st(nw: float, when: str) -> LeakState:
    return LeakState({"A": 0}, when, nw, nw, {})


@pytest.mark.parametrize("order", [0, 1])
def test_cell_leakage_is_mean_and_max_state_is_greatest(order):
    states = [_st(1.0, "lo"), _st(3.0, "hi")]
    if order:
        states.reverse()
    assert cdata.cell_leakage_power(states) == pytest.approx(2.0)
    assert cdata.max_leakage_state(states).when == "hi"
    assert cdata.max_leakage_state(states).source_nw == 3.0


def test_leakage_summaries_refuse_empty():
    with pytest.raises(CheckError):
        cdata.cell_leakage_power([])
    with pytest.raises(CheckError):
        cdata.max_leakage_state([])


@pytest.mark.parametrize("a,b,ok", [
    (1.0, 1.0099, True), (1.0099, 1.0, True),        # just inside 1 %, both orders
    (1.0, 1.0102, False), (1.0102, 1.0, False),      # just outside, both orders
    (1.0, -1.0, False), (0.0, 0.0, False), (-1.0, -1.0, False),
])
def test_leakage_agreement_gate(a, b, ok):
    assert leakage.leakage_agrees(a, b) is ok


# ---------------------------------------------------------------- physics gate on planted tables

@pytest.mark.parametrize("table", TIMING_TABLES)
def test_monotone_gate_catches_one_planted_fault(data, table):
    cd = copy.deepcopy(data["tt"])
    row = cd.arcs[0].tables[table][1]
    row[2] = row[1] * 0.99                     # the largest load now gives less than the middle one
    probs = cdata.check_monotone(cd)
    assert len(probs) == 1 and table in probs[0] and "load" in probs[0], probs


def test_monotone_gate_flat_is_a_fault(data):
    cd = copy.deepcopy(data["tt"])
    row = cd.arcs[0].tables["cell_fall"][0]
    row[1] = row[0]
    assert len(cdata.check_monotone(cd)) == 1


def test_monotone_gate_transition_against_input_transition(data):
    cd = copy.deepcopy(data["tt"])
    tab = cd.arcs[0].tables["fall_transition"]
    tab[2][0] = tab[1][0] * 0.5               # smaller than the 0.1 ns point, still below the 2nd load
    probs = cdata.check_monotone(cd)
    assert len(probs) == 1 and "input transition" in probs[0], probs


def test_monotone_gate_pin_cap(data):
    cd = copy.deepcopy(data["tt"])
    cd.pin_caps["A"] = (cd.pin_caps["A"][0], 0.0)
    probs = cdata.check_monotone(cd)
    assert len(probs) == 1 and "capacitance" in probs[0]


# ---------------------------------------------------------------- bad inputs

GARBLE = [
    ("no_ends", ".ends\n", "\n"),
    ("port_order", ".subckt am_inv_1 A VGND VNB VPB VPWR Y", ".subckt am_inv_1 A VGND VNB VPWR VPB Y"),
    ("other_name", ".subckt am_inv_1 A", ".subckt nokit_inv_1 A"),
    ("w_with_unit", "w=0.65 l=0.15", "w=0.65u l=0.15"),
    ("l_too_small", "w=1 l=0.15", "w=1 l=0.015"),
    ("wrong_model", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8"),
    ("resistor", "C2 A Y 0.05f", "R2 A Y 100"),
    ("short_card", "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8", "X0 Y A VGND"),
    ("bad_number", "C1 Y VPWR 0.12f", "C1 Y VPWR 0.1.2f"),
    ("unknown_param", "ps=1.85 w=0.65", "ps=1.85 zz=3 w=0.65"),
    ("option_line", ".subckt am_inv_1", ".option scale=0.005u\n.subckt am_inv_1"),
    ("floating_cap", "C3 A VGND 0.15f", "C3 A nowhere 0.15f"),
    ("no_nmos", "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.85 as=0.18 ps=1.85 w=0.65 l=0.15\n", ""),
]


@pytest.mark.parametrize("name,old,new", GARBLE, ids=[g[0] for g in GARBLE])
def test_garbled_netlist_fails(tmp_path, name, old, new):
    bad = damaged_copy(STANDIN, tmp_path / f"{name}.spice", old, new)
    with pytest.raises(CheckError):
        charz.characterize(CELL, bad, "tt", tmp_path / "run")
    assert not (tmp_path / "run" / f"{CELL}_timing.log").exists(), "ngspice ran on a bad netlist"


def test_standin_reads_clean():
    nl = netlist_read.read_netlist(STANDIN, CELL, cspec.get_spec(CELL).ports)
    assert [d.model for d in nl.devices] == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
    assert [(d.params["w"], d.params["l"]) for d in nl.devices] == [(0.65, 0.15), (1.0, 0.15)]
    assert len(nl.caps) == 4


def test_missing_and_empty_netlist(tmp_path):
    with pytest.raises(CheckError):
        charz.characterize(CELL, tmp_path / "absent.spice", "tt", tmp_path / "run")
    (tmp_path / "empty.spice").write_text("")
    with pytest.raises(CheckError):
        charz.characterize(CELL, tmp_path / "empty.spice", "tt", tmp_path / "run")
    trunc = tmp_path / "trunc.spice"
    trunc.write_text(STANDIN.read_text()[: len(STANDIN.read_text()) // 2])
    with pytest.raises(CheckError):
        charz.characterize(CELL, trunc, "tt", tmp_path / "run")


def test_unknown_cell_and_corner(tmp_path):
    with pytest.raises(CheckError):
        charz.characterize("nokit_inv_1", STANDIN, "tt", tmp_path)
    with pytest.raises(CheckError):
        charz.characterize(CELL, STANDIN, "nokit", tmp_path)


def test_ngspice_missing_on_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", path_without(tmp_path / "bin", {"ngspice"}))
    with pytest.raises(CheckError, match="ngspice"):
        charz.characterize(CELL, STANDIN, "tt", tmp_path / "run")


def test_stuck_output_fails(tmp_path):
    """The NMOS gate tied to VGND: Y never falls; the measurements fail and so must characterization."""
    bad = damaged_copy(STANDIN, tmp_path / "stuck.spice", "X0 Y A VGND VNB", "X0 Y VGND VGND VNB")
    with pytest.raises(CheckError):
        charz.characterize(CELL, bad, "tt", tmp_path / "run")


SMALL_DECK = "* small deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\necho AMSTICK_DONE\n.endc\n.end\n"


def test_small_deck_runs_and_prints(tmp_path):
    deck = tmp_path / "small.cir"
    deck.write_text(SMALL_DECK)
    assert charz.run_ngspice(deck, tmp_path) == {"v(a)": 1.0}
    assert (tmp_path / "run_small" / ".spiceinit").read_text().startswith("set num_threads=1\n")


def test_ngspice_error_in_deck_fails(tmp_path):
    deck = tmp_path / "bad.cir"
    deck.write_text("* deck with a missing include\n.include \"/nonexistent/nokit.spice\"\nV1 a 0 1\n"
                    "R1 a 0 1k\n.control\nop\nprint v(a)\necho AMSTICK_DONE\n.endc\n.end\n")
    with pytest.raises(CheckError):
        charz.run_ngspice(deck, tmp_path)


def test_ngspice_without_end_marker_fails(tmp_path):
    deck = tmp_path / "noend.cir"
    deck.write_text("* deck that never prints the end marker\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n"
                    "print v(a)\n.endc\n.end\n")
    with pytest.raises(CheckError, match="AMSTICK_DONE"):
        charz.run_ngspice(deck, tmp_path)


@pytest.mark.parametrize("how", HOWS)
def test_garbled_ngspice_output_fails(tmp_path, monkeypatch, how):
    """The bench's ngspice run with ngspice's output garbled (end marker dropped, an error line added, exit
    status 3) on a deck that passes as it is."""
    deck = tmp_path / "small.cir"
    deck.write_text(SMALL_DECK)
    monkeypatch.setenv("PATH", garbled_path(tmp_path, "ngspice", how))
    with pytest.raises(CheckError, match=EXPECT[how]):
        charz.run_ngspice(deck, tmp_path / "run")


def test_garbled_ngspice_fails_characterization(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", garbled_path(tmp_path, "ngspice", "exit_code"))
    with pytest.raises(CheckError, match="status 3"):
        charz.characterize(CELL, STANDIN, "tt", tmp_path / "run")


# ---------------------------------------------------------------- functions

@pytest.mark.parametrize("expr,vals,want", [
    ("(!A)", {"A": 0}, 1), ("(!A)", {"A": 1}, 0),
    ("A&B|!C", {"A": 1, "B": 0, "C": 1}, 0), ("A&B|!C", {"A": 1, "B": 1, "C": 1}, 1),
    ("A^B", {"A": 1, "B": 1}, 0), ("(A+B)*C'", {"A": 0, "B": 1, "C": 0}, 1),
])
def test_function_eval(expr, vals, want):
    assert cspec.eval_function(expr, vals) == want


@pytest.mark.parametrize("expr", ["A &", "(A", "A B", "", "A & 3"])
def test_function_garbage(expr):
    with pytest.raises(CheckError):
        cspec.parse_function(expr)


def test_function_to_verilog():
    assert cspec.function_to_verilog("(!A)") == "~A"
    assert cspec.function_to_verilog("!(A&B)") == "~((A & B))"


# ---------------------------------------------------------------- decks

def test_every_deck_takes_its_corner_and_the_frame(tmp_path):
    """A corner that is not on the list (section ss, 1.62 V, 100 C): every deck carries its section, temperature and
    supply, the kit's model library, no unfilled placeholder, and ends with the end marker of the frame."""
    from amstick import kit
    from amstick.characterize import capacitance, timing
    hot = corners.Corner("nokit", "ss", 1.62, 100.0)
    spec = cspec.get_spec(CELL)
    nl = netlist_read.read_netlist(STANDIN, CELL, spec.ports)
    sub = tmp_path / "sub.spice"
    decks = [timing.deck(spec, hot, sub), capacitance.deck(spec, hot, sub),
             leakage.deck(spec, hot, sub, nl, (0,))[0], leakage.deck(spec, hot, sub, nl, (1,))[0]]
    for text in decks:
        assert f'.lib "{kit.MODEL_LIB}" ss\n' in text and f'.include "{sub}"\n' in text
        assert ".temp 100\n" in text and "VVPWR vpwr 0 1.62\n" in text and "VVPB vpb 0 1.62\n" in text
        assert "@" not in text.replace("@v", "")          # `alter @va[pulse]` is ngspice's own syntax
        assert text.endswith("echo AMSTICK_DONE\n.endc\n.end\n")
    assert "alter @va[pulse] = [ 0 1.62 " in decks[0]
    assert "PWL(0 0 1.0n 0 1.001n 1.62 " in decks[1]
    assert "VA n_a 0 DC 1.62" in decks[3].replace("Va ", "VA ")


# ================================================================ am_einvp_1: side inputs, three-state arcs, leakage

from amstick.characterize import threestate  # noqa: E402
from amstick.characterize.data import LeakEntry, WhenPower  # noqa: E402

EINVP = "am_einvp_1"
ESTANDIN = CASES / "am_einvp_1_standin.spice"


@pytest.fixture(scope="module")
def edata(tmp_path_factory):
    """am_einvp_1 characterized at tt from its stand-in netlist (a fixed input for the method's tests)."""
    return charz.characterize(EINVP, ESTANDIN, "tt", tmp_path_factory.mktemp("charz_einvp_tt"))


def test_side_inputs_derived_from_the_definition():
    s = cspec.get_spec(EINVP)
    by_type = {a.type: a for a in s.arcs}
    assert by_type["combinational"].side == (("TE", 1),)          # A->Z measured with the output enabled
    for t in ("three_state_enable", "three_state_disable"):
        cases = cspec.three_state_cases(s, by_type[t])
        assert [(c.side, c.on, c.out, c.when) for c in cases] == [((("A", 0),), 1, 1, "!A"), ((("A", 1),), 1, 0, "A")]
    assert cspec.cap_side(s, "A") == (("TE", 1),) and cspec.cap_side(s, "TE") == (("A", 0),)
    assert cspec.get_spec(CELL).arcs[0].side == ()


def _tri_spec(name="nokit_tri", cond="(TE)", senses=("negative_unate", "negative_unate", "positive_unate")):
    """A made-up tri-state inverter whose output lets go when TE = 1 (the other polarity from am_einvp_1)."""
    arcs = (cspec.Arc("A", "Z", senses[0]), cspec.Arc("TE", "Z", senses[1], type="three_state_enable"),
            cspec.Arc("TE", "Z", senses[2], type="three_state_disable"))
    return cspec.CellSpec(name, ("A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"), ("A", "TE"), (("Z", "(!A)"),),
                          arcs, 7, (("Z", cond),))


def test_side_inputs_follow_the_condition_not_the_name():
    s = _tri_spec()
    assert cspec.derive_side(s, s.arcs[0]) == (("TE", 0),)
    cases = cspec.three_state_cases(s, s.arcs[1])
    assert [(c.on, c.out) for c in cases] == [(0, 1), (0, 0)]
    assert cspec.cap_side(s, "TE") == (("A", 0),)


@pytest.mark.parametrize("senses", [("positive_unate", "negative_unate", "positive_unate"),
                                    ("negative_unate", "positive_unate", "positive_unate"),
                                    ("negative_unate", "negative_unate", "negative_unate")])
def test_side_input_sense_disagreeing_with_the_definition_fails(senses):
    s = _tri_spec(senses=senses)
    with pytest.raises(CheckError, match="unate"):
        for a in s.arcs:
            if a.type == "combinational":
                cspec.derive_side(s, a)
            else:
                cspec.three_state_cases(s, a)


def test_three_state_arc_without_condition_fails():
    s = _tri_spec()
    s = cspec.CellSpec(s.name, s.ports, s.inputs, s.functions, s.arcs, s.sites, ())
    with pytest.raises(CheckError, match="no three_state condition"):
        cspec.three_state_cases(s, s.arcs[1])
    with pytest.raises(CheckError, match="has a three-state arc but no"):
        threestate.groups(cspec.CellSpec(s.name, s.ports, s.inputs, s.functions, s.arcs[:2], s.sites,
                                         (("Z", "(TE)"),)))


def test_einvp_tables_complete_and_physical(edata):
    cd = edata
    assert [(a.arc.related, a.arc.type) for a in cd.arcs] == [
        ("A", "combinational"), ("TE", "three_state_enable"), ("TE", "three_state_disable")]
    assert cdata.check_monotone(cd) == []
    comb, en, dis = cd.arcs
    assert set(comb.tables) == set(TIMING_TABLES + POWER_TABLES)
    assert set(en.tables) == set(TIMING_TABLES)
    assert set(dis.tables) == {"cell_rise", "cell_fall"}
    for name in TIMING_TABLES:
        for row in en.tables[name]:
            assert row[0] < row[1] < row[2] and all(0 < v < 1.0 for v in row)
    for name in ("cell_rise", "cell_fall"):
        for row in dis.tables[name]:
            assert row[0] == row[1] == row[2] and 0 < row[0] < 1.0
    # 1->Z waits for TE's inverter to turn the PMOS stack off; 0->Z turns the NMOS stack off directly
    for i in range(3):
        assert dis.tables["cell_fall"][i][0] > dis.tables["cell_rise"][i][0]
    assert [(p.related, p.when) for p in cd.powers] == [("TE", "!A"), ("TE", "A")]
    hi, lo = cd.powers
    half = [0.5 * c * cd.corner.vdd ** 2 for c in corners.LOADS]
    for i in range(3):
        # enable to 1 draws the load's charge (minus the half taken off); enable to 0 gives -0.5 C V^2 back
        assert hi.tables["rise_power"][i][2] > 0 and abs(lo.tables["fall_power"][i][2] + half[2]) < 0.01
        for j in range(3):
            assert 0 < hi.tables["fall_power"][i][j] < 0.05 and 0 < lo.tables["rise_power"][i][j] < 0.05


def test_einvp_leakage_states_and_entries(edata):
    cd = edata
    assert [(s.when, s.held) for s in cd.leakage] == [
        ("!A&!TE", {"Z": 0}), ("!A&!TE", {"Z": 1}), ("!A&TE", {}), ("A&!TE", {"Z": 0}), ("A&!TE", {"Z": 1}),
        ("A&TE", {})]
    for s in cd.leakage:
        assert leakage.leakage_agrees(s.source_nw, s.device_nw)
        assert ("Z" in s.source_currents) == bool(s.held)
    ents = cd.leakage_entries
    assert [e.when for e in ents] == ["!A&!TE", "!A&TE", "A&!TE", "A&TE"]
    for e in ents:
        assert e.value_nw == max(s.source_nw for s in e.states)
    assert cd.cell_leakage_power == pytest.approx(sum(e.value_nw for e in ents) / 4)


def _held(nw: float, level: int, when: str = "!A&!TE") -> LeakState:
    return LeakState({"A": 0, "TE": 0}, when, nw, nw, {}, {"Z": level})


@pytest.mark.parametrize("order", [0, 1])
def test_leakage_entry_takes_the_larger_held_figure(order):
    """Z held at 0 and at 1 give unequal figures: the entry (and so the Liberty value) is the larger, in either
    order; the mean over input states uses it too."""
    states = [_held(1.0, 0), _held(3.0, 1)]
    if order:
        states.reverse()
    states.append(LeakState({"A": 0, "TE": 1}, "!A&TE", 5.0, 5.0, {}))
    ents = cdata.leakage_entries(states)
    assert [e.when for e in ents] == ["!A&!TE", "!A&TE"]
    assert ents[0].value_nw == 3.0 and ents[0].held_nw(0) == 1.0 and ents[0].held_nw(1) == 3.0
    assert cdata.cell_leakage_power(states) == pytest.approx((3.0 + 5.0) / 2)
    assert isinstance(ents[0], LeakEntry)


def _tables_copy(cd):
    return copy.deepcopy(cd)


@pytest.mark.parametrize("table", TIMING_TABLES)
def test_monotone_gate_covers_enable_tables(edata, table):
    cd = _tables_copy(edata)
    row = cd.arcs[1].tables[table][1]
    row[2] = row[1] * 0.99
    probs = cdata.check_monotone(cd)
    assert len(probs) == 1 and "(enable)" in probs[0] and table in probs[0] and "load" in probs[0], probs


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall"])
def test_monotone_gate_covers_disable_tables(edata, table):
    cd = _tables_copy(edata)
    cd.arcs[2].tables[table][1][2] *= 1.01               # differs along the load axis
    probs = cdata.check_monotone(cd)
    assert len(probs) == 1 and "(disable)" in probs[0] and "load axis" in probs[0], probs
    cd = _tables_copy(edata)
    cd.arcs[2].tables[table][0] = [-x for x in cd.arcs[2].tables[table][0]]
    probs = cdata.check_monotone(cd)
    assert len(probs) == 1 and "non-positive" in probs[0], probs


def test_monotone_gate_missing_three_state_table(edata):
    cd = _tables_copy(edata)
    del cd.arcs[2].tables["cell_fall"]
    assert len(cdata.check_monotone(cd)) == 1
    cd = _tables_copy(edata)
    cd.arcs[1].tables["cell_rise"].pop()
    assert len(cdata.check_monotone(cd)) == 1


# ---------------------------------------------------------------- three-state benches: values missing or wrong

def _ts_vals(edata):
    wd = edata.workdir
    en_deck, dis_deck = wd / f"{EINVP}_tsenable.cir", wd / f"{EINVP}_tsdisable.cir"
    return charz.run_ngspice(en_deck, wd), en_deck, charz.run_ngspice(dis_deck, wd), dis_deck


@pytest.fixture(scope="module")
def ts_vals(edata):
    return _ts_vals(edata)


def _ts_parse(ts, en=None, dis=None):
    ev, ed, dv, dd = ts
    return threestate.parse(cspec.get_spec(EINVP), corners.get("tt"), en if en is not None else ev, ed,
                            dis if dis is not None else dv, dd)


def test_three_state_parse_of_real_values(ts_vals, edata):
    arcs, powers = _ts_parse(ts_vals)
    assert arcs[1].tables == edata.arcs[1].tables and arcs[2].tables == edata.arcs[2].tables
    assert [p.tables for p in powers] == [p.tables for p in edata.powers]


@pytest.mark.parametrize("which,key,value,match", [
    ("en", "g0c0s1l1_d", None, "missing"),
    ("en", "g0c1s0l2_t", float("nan"), "not finite"),
    ("en", "g0c0s2l0_q2vpb", None, "missing"),
    ("dis", "g0c1s1_d", None, "missing"),
    ("dis", "g0c0s0_i0", float("inf"), "not finite"),
    ("en", "g0c0s1l1_y0", 1.8, "expected 0 V"),           # not preset to the other rail
    ("en", "g0c1s1l1_y1", 1.8, "expected 0 V"),           # not driven after the enable edge
    ("en", "g0c0s0l0_y2", 0.9, "left floating"),          # did not hold its level after the disable edge
    ("dis", "g0c0s1_i0", -1e-5, "does not drive"),        # current of the wrong sign
    ("dis", "g0c1s2_iend", -5e-6, "did not let go"),
])
def test_three_state_values_missing_or_wrong_fail(ts_vals, which, key, value, match):
    ev, ed, dv, dd = ts_vals
    bad = dict(ev if which == "en" else dv)
    assert key in bad
    if value is None:
        del bad[key]
    else:
        bad[key] = value
    with pytest.raises(CheckError, match=match):
        _ts_parse(ts_vals, **{which: bad})


def test_held_leakage_values_missing_fail(edata):
    spec, cor = cspec.get_spec(EINVP), corners.get("tt")
    nl = netlist_read.read_netlist(ESTANDIN, EINVP, spec.ports)
    deck = edata.workdir / f"{EINVP}_leak_00_z1.cir"
    vals = charz.run_ngspice(deck, edata.workdir)
    good = leakage.parse(spec, cor, nl, (0, 0), vals, deck, 1)
    assert good.held == {"Z": 1} and "Z" in good.source_currents
    bad = dict(vals)
    del bad["ls_z_i"]
    with pytest.raises(CheckError, match="missing"):
        leakage.parse(spec, cor, nl, (0, 0), bad, deck, 1)
    bad = dict(vals)
    bad["ls_z_i"] = 0.0                     # the holding source left out of the source sum
    with pytest.raises(CheckError, match="disagree"):
        leakage.parse(spec, cor, nl, (0, 0), bad, deck, 1)
    with pytest.raises(CheckError, match="held at 0 or 1"):
        leakage.deck(spec, cor, deck, nl, (0, 0), None)
    with pytest.raises(CheckError, match="nothing to hold"):
        leakage.deck(spec, cor, deck, nl, (0, 1), 0)


@pytest.mark.parametrize("bench", ["tsenable", "tsdisable", "leak_10_z0"])
@pytest.mark.parametrize("how", HOWS)
def test_garbled_ngspice_output_fails_new_benches(edata, tmp_path, monkeypatch, bench, how):
    """Each new bench's deck (three-state enable, disable, leakage with the output held) with ngspice's output
    garbled: the run fails for that reason."""
    deck = tmp_path / f"{EINVP}_{bench}.cir"
    deck.write_text((edata.workdir / f"{EINVP}_{bench}.cir").read_text())
    monkeypatch.setenv("PATH", garbled_path(tmp_path, "ngspice", how))
    with pytest.raises(CheckError, match=EXPECT[how]):
        charz.run_ngspice(deck, tmp_path / "run")


def test_three_state_decks_take_the_corner(tmp_path):
    hot = corners.Corner("nokit", "ss", 1.62, 100.0)
    spec = cspec.get_spec(EINVP)
    en = threestate.enable_deck(spec, hot, tmp_path / "sub.spice")
    dis = threestate.disable_deck(spec, hot, tmp_path / "sub.spice")
    for text in (en, dis):
        assert ".temp 100\n" in text and "VVPWR vpwr 0 1.62\n" in text
        assert text.endswith("echo AMSTICK_DONE\n.endc\n.end\n")
    # preset to the other rail (A=0: Z will go to 1, preset at 0; A=1: preset at 1.62), switch opens 0.1 ns early
    assert "alter @vprez[dc] = 0\n" in en and "alter @vprez[dc] = 1.62\n" in en
    assert "alter @vswz[pulse] = [ 1.62 0 0.4n " in en
    # held 10 % of the supply from the driven level: 1.458 V for Z=1, 0.162 V for Z=0
    assert "alter @vzhz[dc] = 1.458\n" in dis and "alter @vzhz[dc] = 0.162\n" in dis
    assert "alter @va[pulse] = [ 1.62 1.62 " in en and "alter @va[pulse] = [ 0 0 " in dis
    assert en.count("\ntran ") == 2 * 9 and dis.count("\ntran ") == 2 * 3


@pytest.mark.parametrize("note,ok", [("$ **FLOATING", True), ("$ **floating", False), ("$ **FLOATING x", False),
                                     ("$ nothing", False)])
def test_magic_floating_note_only(tmp_path, note, ok):
    bad = damaged_copy(ESTANDIN, tmp_path / "n.spice", "C5 TE_B VGND 0.2f $ **FLOATING", f"C5 TE_B VGND 0.2f {note}")
    if ok:
        assert len(netlist_read.read_netlist(bad, EINVP).caps) == 6
    else:
        with pytest.raises(CheckError, match="capacitor card"):
            netlist_read.read_netlist(bad, EINVP)
