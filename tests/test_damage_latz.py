"""Damage kinds on am_latz_1, each caught by LVS alone (amstick.signoff.lvs: netgen with the kit's setup, then the
port-order compare), and the unstretched drawing against the module at both lengths.

Reads labs/am_latz_1/am_latz_1.stick, labs/am_latz_1/am_latz_1.cdl, tests/cases/am_latz_1/unstretched.stick and
the kit's netgen setup; writes only into pytest's temporary folders: the layouts drawn from the two stick files
(amstick.layout.gen), their LVS netlists (Magic), the CDL of the module at l = 0.15 (exported by
`python -m amstick.formats.cdl ... --length 0.15` in the Hdl21 venv), the damaged copies and netgen's reports.

- One device's L off the CDL's 0.225 um: the kit's netgen setup (sky130A_setup.tcl, the foreach over the MOSFET
  devices) compares W and L with `tolerance {w 0.01} {l 0.01}`, 1 % of the difference relative to the mean of
  the two values. Just inside (0.995 %) passes, just past (1.005 %) fails with "Property errors were found" and
  nothing else; for the storage inverter's nfet and pfet (XMN4, XMP4) of the CDL, above and below, and for one
  nfet of the extracted netlist.
- Two ports swapped in the `.subckt` line (D and GATE, on the layout side and on the CDL side): netgen alone
  matches (it matches pins by name); the port-order compare is the only reason LVS fails.
- tests/cases/am_latz_1/unstretched.stick (every gate 0.15 um): LVS clean against the module at l = 0.15, and
  failing against the committed 0.225 um CDL by the L property alone.

Every damaged input is a copy (tests/damage.py's damaged_copy or the functions below); the product's files are
never changed."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from amstick.layout import gen
from amstick.signoff import extract, lvs
from amstick.util import LABS, ROOT
from tests import damage
from tests.damage import damaged_copy

LAB = "am_latz_1"
CDL = LABS / LAB / f"{LAB}.cdl"
LAB_PY = LABS / LAB / f"{LAB}.py"
CASES = Path(__file__).parent / "cases" / LAB
PORTS = ["D", "GATE", "RE", "VGND", "VNB", "VPB", "VPWR", "Z"]
STATED_L = 0.225
TOL = 0.01                      # the kit's netgen setup: tolerance {l 0.01}, relative to the mean
HDL21_PY = ROOT / ".venv-hdl21" / "bin" / "python"


def rel_delta(a: float, b: float) -> float:
    """Netgen's measure: the difference relative to the mean of the two values."""
    return abs(a - b) / ((a + b) / 2)


def value_at(ref: float, delta: float, side: str) -> float:
    """A value whose netgen delta to `ref` is `delta`, above or below it, on a 1e-6 um grid."""
    return round(ref * (2 + delta) / (2 - delta) if side == "above" else ref * (2 - delta) / (2 + delta), 6)


def set_l(netlist: Path, dst: Path, device: str, value: float) -> Path:
    """Deliberate test bug: a copy of `netlist` with the L of the one device named `device` set to `value`."""
    lines = netlist.read_text().splitlines()
    hits = [i for i, l in enumerate(lines) if l.split()[:1] == [device]]
    assert len(hits) == 1, f"damage target: device {device} not found once in {netlist}"
    new, n = re.subn(r"\bl=\S+", f"l={value:.6g}", lines[hits[0]])
    assert n == 1 and new != lines[hits[0]], f"damage target: l= of {device} not changed"
    lines[hits[0]] = new
    dst.write_text("\n".join(lines) + "\n")
    return dst


def swap_ports(netlist: Path, dst: Path, a: str, b: str) -> Path:
    """Deliberate test bug: ports `a` and `b` swapped in the `.subckt {LAB}` line (tests/damage.py)."""
    return damage.swap_ports(netlist, dst, LAB, a, b)


def lvs_netlist(stick: Path, work: Path) -> Path:
    v = gen.build_layout(LAB, stick, out=work / "cell", check_netlist=False)
    return extract.extract_lvs(v.dir, LAB, work / "ext")


@pytest.fixture(scope="module")
def layout_net(tmp_path_factory):
    """The LVS netlist of the reference layout (labs/am_latz_1/am_latz_1.stick), drawn and extracted once."""
    return lvs_netlist(LABS / LAB / f"{LAB}.stick", tmp_path_factory.mktemp("latz_ref"))


@pytest.fixture(scope="module")
def unstretched_net(tmp_path_factory):
    return lvs_netlist(CASES / "unstretched.stick", tmp_path_factory.mktemp("latz_unstretched"))


@pytest.fixture(scope="module")
def cdl_015(tmp_path_factory):
    """The module at l = 0.15 um, exported by the CDL writer's command line in the Hdl21 venv."""
    out = tmp_path_factory.mktemp("latz_cdl") / f"{LAB}_l015.cdl"
    r = subprocess.run([str(HDL21_PY), "-m", "amstick.formats.cdl", str(LAB_PY), str(out), "--length", "0.15"],
                       cwd=ROOT, env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin", "HOME": str(out.parent)},
                       text=True, capture_output=True, timeout=600)
    assert r.returncode == 0 and out.is_file(), r.stdout + r.stderr
    return out


def test_reference_passes_lvs(layout_net, tmp_path):
    r = lvs.lvs(layout_net, CDL, LAB, tmp_path)
    assert r.ok and r.reasons == [], r.reasons
    assert extract.subckt_ports(layout_net, LAB) == PORTS == extract.subckt_ports(CDL, LAB)


# ---------------------------------------------------------------- one device's L just inside / just past 1 %

def test_setup_tolerance_is_one_percent():
    """The limit planted below is read off the kit's setup: the block of MOSFET devices that lists both our models
    (nfet_01v8, pfet_01v8_hvt) gives each side `tolerance {w 0.01} {l 0.01}` and no other tolerance."""
    setup = Path(lvs.SETUP).read_text()
    blocks = [b for b in setup.split("set devices {}")
              if re.search(r"^lappend devices sky130_fd_pr__nfet_01v8$", b, re.M)
              and re.search(r"^lappend devices sky130_fd_pr__pfet_01v8_hvt$", b, re.M)]
    assert len(blocks) == 1, "the kit's netgen setup: no single device block with nfet_01v8 and pfet_01v8_hvt"
    tol = re.findall(r'property "[^"]*" tolerance (.*)$', blocks[0], re.M)
    assert tol == ["{w 0.01} {l 0.01}", "{w 0.01} {l 0.01}"], tol


@pytest.mark.parametrize("device", ["XMN4", "XMP4"])
@pytest.mark.parametrize("side", ["above", "below"])
@pytest.mark.parametrize("delta,passes", [(0.00995, True), (0.01005, False)])
def test_cdl_l_tolerance(layout_net, tmp_path, device, side, delta, passes):
    """The storage inverter's nfet or pfet in a copy of the CDL with L just inside or just past 1 % of 0.225."""
    v = value_at(STATED_L, delta, side)
    assert (rel_delta(STATED_L, v) < TOL) == passes and (v > STATED_L) == (side == "above"), v
    cdl = set_l(CDL, tmp_path / "damaged.cdl", device, v)
    r = lvs.lvs(layout_net, cdl, LAB, tmp_path / "lvs")
    assert r.ok == passes, (v, r.reasons)
    if not passes:
        assert any(lvs.PROPERTY_ERRORS in s for s in r.reasons), r.reasons
        assert any(re.search(r"netgen property: l circuit1: 0\.225\s+circuit2: " + re.escape(f"{v:g}"), s)
                   for s in r.reasons), r.reasons
        assert all(s.startswith("netgen") for s in r.reasons), r.reasons


@pytest.mark.parametrize("delta,passes", [(0.00995, True), (0.01005, False)])
def test_layout_l_tolerance(layout_net, tmp_path, delta, passes):
    """One nfet of the extracted netlist with L just inside or just past 1 % above 0.225."""
    dev = next(l.split()[0] for l in layout_net.read_text().splitlines()
               if l[:1] == "X" and "sky130_fd_pr__nfet_01v8 " in l)
    v = value_at(STATED_L, delta, "above")
    net = set_l(layout_net, tmp_path / "damaged.spice", dev, v)
    r = lvs.lvs(net, CDL, LAB, tmp_path / "lvs")
    assert r.ok == passes, (dev, v, r.reasons)
    if not passes:
        assert any(lvs.PROPERTY_ERRORS in s for s in r.reasons), r.reasons
        assert all(s.startswith("netgen") for s in r.reasons), r.reasons


# ---------------------------------------------------------------- two ports swapped in the .subckt line

@pytest.mark.parametrize("side", ["layout", "cdl"])
def test_d_gate_port_swap_fails_lvs_by_port_order_alone(layout_net, tmp_path, side):
    lay, cdl = layout_net, CDL
    if side == "layout":
        lay = swap_ports(layout_net, tmp_path / "swapped.spice", "D", "GATE")
    else:
        cdl = swap_ports(CDL, tmp_path / "swapped.cdl", "D", "GATE")
    # netgen alone matches pins by name: it passes the swap ...
    _, text = lvs.run_netgen(lay, cdl, LAB, tmp_path / "netgen")
    assert lvs.netgen_verdict(text) == (True, [])
    # ... and LVS fails by the port-order compare, naming both positions
    r = lvs.lvs(lay, cdl, LAB, tmp_path / "lvs")
    swapped = "GATE D RE VGND VNB VPB VPWR Z"
    want = (f"layout {swapped} vs reference {' '.join(PORTS)}" if side == "layout"
            else f"layout {' '.join(PORTS)} vs reference {swapped}")
    a, b = ("GATE", "D") if side == "layout" else ("D", "GATE")
    assert r.reasons == [f"port order: {want}", f"port 1: layout {a}, reference {b}",
                         f"port 2: layout {b}, reference {a}"], r.reasons


# ---------------------------------------------------------------- the unstretched drawing at both lengths

def test_exported_015_cdl_is_the_module_at_another_length(cdl_015):
    """The l = 0.15 export is the committed CDL with every l=0.225 made l=0.15 and its stated length line."""
    want = CDL.read_text().replace("l=0.225", "l=0.15").replace(
        "* stated channel length: 0.225 um (STATED_L of am_latz_1.py)",
        "* stated channel length: 0.15 um (--length 0.15; STATED_L of am_latz_1.py is 0.225)")
    assert CDL.read_text().count("l=0.225") == 18
    assert cdl_015.read_text() == want


def test_unstretched_drawing_is_lvs_clean_at_015(unstretched_net, cdl_015, tmp_path):
    r = lvs.lvs(unstretched_net, cdl_015, LAB, tmp_path)
    assert r.ok and r.reasons == [], r.reasons


def test_unstretched_drawing_fails_lvs_against_the_stated_length(unstretched_net, tmp_path):
    r = lvs.lvs(unstretched_net, CDL, LAB, tmp_path)
    assert not r.ok
    assert any(lvs.PROPERTY_ERRORS in s for s in r.reasons), r.reasons
    assert "netgen property: l circuit1: 0.15   circuit2: 0.225   (delta=40%, cutoff=1%)" in r.reasons, r.reasons
    assert all(s.startswith("netgen") for s in r.reasons), r.reasons
