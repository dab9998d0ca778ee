"""Damage kinds on am_einvp_1's layout, each caught by LVS (amstick.signoff.lvs.check_cell: Magic extraction,
netgen against the lab's CDL, the port-order compare):

- A and TE swapped in the layout's pin labels (each label on the other's net): netgen fails pin matching;
- A and TE swapped in the port order (the labels in place, the ports numbered TE, A, ...): netgen matches pins
  by name, so only the port-order compare catches it;
- the pull-down stack's inner node cut by a diffusion break: netgen finds one net more than the CDL.

The damaged stick files are the grader's cases (tests/cases/am_einvp_1/, made from the reference with pin TE on
its li1 track); each damage's undamaged control passes the same LVS, so the damage is what fails."""
from pathlib import Path

import pytest

from amstick import cells
from amstick.layout import gen
from amstick.signoff import lvs

LAB = "am_einvp_1"
CASES = Path(__file__).parent / "cases" / LAB
CDL_PORTS = "A TE VGND VNB VPB VPWR Z"


def lvs_of(case: str, work: Path) -> list[str]:
    """LVS reasons (empty: pass) of the layout drawn from tests/cases/am_einvp_1/<case>."""
    v = gen.build_layout(LAB, CASES / case, out=work / "cell", check_netlist=False)
    return lvs.check_cell(v.dir, LAB, cells.get(LAB).view(".cdl"), work / "lvs")


@pytest.mark.parametrize("control", ["reference_te_on_track.stick", "inner_node_cut_control.stick"])
def test_damage_controls_pass_lvs(control, tmp_path):
    assert lvs_of(control, tmp_path) == []


def test_damage_a_te_labels_swapped_fails_lvs(tmp_path):
    """Pin A's label where TE's is and TE's where A's is: the same devices and nets, but netgen's pin matching
    fails (the port order is A TE ... as in the CDL, so the failure is netgen's own)."""
    r = lvs_of("a_te_swapped.stick", tmp_path)
    assert "netgen: Top level cell failed pin matching." in r, r
    assert not any(x.startswith("port order:") for x in r), r
    assert any(x.startswith("netgen counts: layout (circuit 1) 6 devices, 10 nets; reference (circuit 2) 6 devices, "
                            "10 nets") for x in r), r


def test_damage_a_te_port_order_swapped_fails_lvs_port_order(tmp_path):
    """A and TE at their places, the ports numbered TE, A: netgen matches (it compares pins by name); the
    port-order compare is the only reason."""
    r = lvs_of("a_te_port_order.stick", tmp_path)
    assert r == [f"port order: layout TE A VGND VNB VPB VPWR Z vs reference {CDL_PORTS}",
                 "port 1: layout TE, reference A", "port 2: layout A, reference TE"], r


def test_damage_inner_node_cut_fails_lvs(tmp_path):
    """The n strip broken between MN0 and MN1: the inner node NI becomes two nets, 11 against the CDL's 10."""
    r = lvs_of("inner_node_cut.stick", tmp_path)
    assert "netgen: Netlists do not match." in r, r
    assert any(x.startswith("netgen counts: layout (circuit 1) 6 devices, 11 nets; reference (circuit 2) 6 devices, "
                            "10 nets") for x in r), r
