"""Netlist side of am_inv_1: CDL export from the Hdl21 module, the SPICE reader, the device check.

Damaged inputs are made by functions below from copies of the committed files (each asserts
that its edit took place); the product files are never changed.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from amstick.formats import netlist
from amstick.layout import template
from amstick import util
from amstick.tools import magic
from amstick.util import CheckError
from tests.damage import damaged_copy

CELL = "am_inv_1"
LAB = util.LABS / CELL
CDL = LAB / f"{CELL}.cdl"
SRC = LAB / f"{CELL}.py"
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
CASES = Path(__file__).parent / "cases" / "netlist"


# ---------------------------------------------------------------- export

def test_committed_cdl_equals_fresh_export(tmp_path):
    out = netlist.export_cdl(CELL, tmp_path / "fresh.cdl")
    assert out.read_text() == CDL.read_text()
    text = out.read_text()
    assert "exported from the Hdl21 module am_inv_1" in text
    assert not re.search(r"\d{4}-\d{2}-\d{2}|\d{2}:\d{2}", text), "export must carry no date"
    assert "XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" in text
    assert "XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15" in text


def test_port_order():
    assert netlist.subckt_ports(CDL, CELL) == PORTS
    assert f".SUBCKT {CELL} {' '.join(PORTS)}\n" in CDL.read_text()


def test_port_swap_is_seen(tmp_path):
    bad = damaged_copy(CDL, tmp_path / "swap.cdl", "VGND VNB VPB VPWR Y\n", "VGND VPB VNB VPWR Y\n")
    assert netlist.subckt_ports(bad, CELL) != PORTS


def test_subckt_ports_unknown_cell():
    with pytest.raises(CheckError, match="no .subckt am_inv_2"):
        netlist.subckt_ports(CDL, "am_inv_2")


def test_hdl21_venv_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("AMSTICK_HDL21_PYTHON", str(tmp_path / "no-venv" / "bin" / "python"))
    out = tmp_path / "x.cdl"
    with pytest.raises(CheckError, match="Hdl21 venv python not found"):
        netlist.export_cdl(CELL, out)
    assert not out.exists()


def test_hdl21_python_without_hdl21(tmp_path, monkeypatch):
    """A python without hdl21 (the main venv's) must make the export fail, not pass."""
    monkeypatch.setenv("AMSTICK_HDL21_PYTHON", str(util.ROOT / ".venv" / "bin" / "python"))
    out = tmp_path / "x.cdl"
    with pytest.raises(CheckError, match="(?s)CDL export .* exited with status 1.*No module named 'hdl21'"):
        netlist.export_cdl(CELL, out)
    assert not out.exists()


def test_lab_source_missing(tmp_path):
    with pytest.raises(CheckError, match="missing or empty Hdl21 source"):
        netlist.export_cdl(str(tmp_path / CELL / f"{CELL}.py"), tmp_path / "x.cdl")


# Each edit makes the Hdl21 module something the exporter must refuse.
BAD_MODULES = {
    "svt_pfet": ("sky130_prims.PMOS_1p8V_HIGH(", "sky130_prims.PMOS_1p8V_STD(",
                 "sky130_fd_pr__pfet_01v8 is not allowed"),
    "nokit_device": ("# The name amstick.formats.cdl exports",
                     "nokit_nfet = h.ExternalModule(name='nokit_nfet', port_list=h.Mos.port_list,\n"
                     "    paramtype=MosParams, domain='nokit')\n"
                     "am_inv_1.MN1 = nokit_nfet(MosParams(w=0.65, l=0.15))(d=am_inv_1.Y, "
                     "g=am_inv_1.A, s=am_inv_1.VGND, b=am_inv_1.VNB)\n"
                     "# The name amstick.formats.cdl exports",
                     "nokit_nfet is not allowed"),
    "generic_mos": ("sky130_prims.NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))",
                    "h.Nmos(w=0.65, l=0.15)", "generic Hdl21 primitive"),
    "port_no_direction": ("VPB = h.Inout()", "VPB = h.Port()", "port VPB has no direction"),
    "size_in_metres": ("MosParams(w=1.0, l=0.15)", "MosParams(w=1.0 * h.prefix.µ, l=0.15)",
                       "sizes are microns"),
    "nf_not_written": ("MosParams(w=0.65, l=0.15)", "MosParams(w=0.65, l=0.15, nf=2)",
                       "parameter nf=2"),
}


@pytest.mark.parametrize("case", sorted(BAD_MODULES))
def test_exporter_refuses_module(tmp_path, case):
    old, new, message = BAD_MODULES[case]
    src = damaged_copy(SRC, tmp_path / "lab" / f"{CELL}.py", old, new)
    out = tmp_path / "out" / f"{CELL}.cdl"
    with pytest.raises(CheckError, match="CDL export .* (exited with status 1|reported errors)") as err:
        netlist.export_cdl(str(src), out)
    assert message in str(err.value)
    assert not out.exists()
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())


# ---------------------------------------------------------------- device check

def test_device_check_passes_on_reference():
    sub = netlist.parse_spice(CDL)[CELL]
    assert [d.model for d in sub.devices] == [template.ALLOWED_DEVICES["n"],
                                             template.ALLOWED_DEVICES["p"]]
    assert netlist.check_devices(sub) == []


# (old text, new text, device named in the one expected problem, words in it)
BAD_DEVICES = {
    "svt_pfet": ("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8", "XMP0",
                 "model sky130_fd_pr__pfet_01v8 is not allowed"),
    "nokit_model": ("sky130_fd_pr__nfet_01v8", "nokit__nfet_01v8", "XMN0",
                    "model nokit__nfet_01v8 is not allowed"),
    "kit_cdl_short_name": ("XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8",
                           "MMN0 Y A VGND VNB nfet_01v8", "MMN0", "model nfet_01v8 is not allowed"),
    "nfet_body_on_VPB": ("XMN0 Y A VGND VNB", "XMN0 Y A VGND VPB", "XMN0",
                         "nfet body on VPB, must be VNB"),
    "pfet_body_on_VNB": ("XMP0 Y A VPWR VPB", "XMP0 Y A VPWR VNB", "XMP0",
                         "pfet body on VNB, must be VPB"),
    "nfet_pull_up": ("XMN0 Y A VGND VNB", "XMN0 Y A VPWR VNB", "XMN0", "an nfet as pull-up"),
    "pfet_pull_down": ("XMP0 Y A VPWR VPB", "XMP0 VGND A Y VPB", "XMP0", "a pfet as pull-down"),
}


@pytest.mark.parametrize("case", sorted(BAD_DEVICES))
def test_device_check_fails_on_damaged_copy(tmp_path, case):
    old, new, device, words = BAD_DEVICES[case]
    bad = damaged_copy(CDL, tmp_path / f"{case}.cdl", old, new)
    problems = netlist.check_devices(netlist.parse_spice(bad)[CELL])
    # one device damaged: exactly one problem, naming that device; the other device passes
    assert len(problems) == 1, problems
    assert f": {device} " in problems[0] and words in problems[0], problems


def test_device_check_on_magic_extraction(tmp_path):
    """Real ext2spice output (X-cards with ad/pd/as/ps, C cards): a kit inverter extracted in a
    scratch folder as a stand-in for a layout of am_inv_1 (same devices, same port order)."""
    script = tmp_path / "ext.tcl"
    script.write_text("load sky130_fd_sc_hd__inv_1\n"
                      "extract path $env(EXT_DIR)\nextract all\n"
                      "ext2spice lvs\next2spice cthresh 0\n"
                      "ext2spice -o $env(EXT_DIR)/inv.spice\nquit -noprompt\n")
    magic.run(script, cwd=tmp_path, env={"EXT_DIR": str(tmp_path)}, log=tmp_path / "magic.log", marker=False)
    spice = tmp_path / "inv.spice"
    sub = netlist.parse_spice(spice)["sky130_fd_sc_hd__inv_1"]
    assert sub.ports == PORTS
    assert [(d.model, d.nets, d.params["w"], d.params["l"]) for d in sub.devices] == [
        ("sky130_fd_pr__nfet_01v8", ["Y", "A", "VGND", "VNB"], "0.65", "0.15"),
        ("sky130_fd_pr__pfet_01v8_hvt", ["Y", "A", "VPWR", "VPB"], "1", "0.15"),
    ]
    assert len(sub.parasitics) > 0
    assert netlist.check_devices(sub) == []


# ---------------------------------------------------------------- reader

def test_parse_continuations_case_and_comments():
    sub = netlist.parse_spice(CASES / "continued.spice")[CELL]
    ref = netlist.parse_spice(CDL)[CELL]
    assert sub.ports == ref.ports == PORTS
    assert [(d.model, d.nets) for d in sub.devices] == [(d.model, d.nets) for d in ref.devices]
    assert [(float(d.params["w"]), float(d.params["l"])) for d in sub.devices] == \
           [(float(d.params["w"]), float(d.params["l"])) for d in ref.devices]
    assert [(c.name, c.nets, c.value) for c in sub.parasitics] == [("C0", ["Y", "VGND"], "0.1f")]
    assert netlist.check_devices(sub) == []


def test_parse_missing_file(tmp_path):
    with pytest.raises(CheckError, match="missing or empty netlist"):
        netlist.parse_spice(tmp_path / "none.cdl")


def test_parse_empty_file(tmp_path):
    (tmp_path / "empty.cdl").write_text("")
    with pytest.raises(CheckError, match="missing or empty netlist"):
        netlist.parse_spice(tmp_path / "empty.cdl")


def test_parse_truncated_subckt(tmp_path):
    bad = damaged_copy(CDL, tmp_path / "trunc.cdl", ".ENDS am_inv_1\n", "")
    line = CDL.read_text().splitlines().index(f".SUBCKT {CELL} {' '.join(PORTS)}") + 1
    with pytest.raises(CheckError, match=re.escape(f"{bad}:{line}: .subckt am_inv_1 has no .ends")):
        netlist.parse_spice(bad)


# (old text, new text, message) on a copy of the committed CDL; the error names file:line
GARBLED = {
    "too_few_nets": ("XMN0 Y A VGND VNB", "XMN0 Y A VGND", "XMN0 has 3 nets"),
    "too_many_nets": ("XMP0 Y A VPWR VPB", "XMP0 Y A VPWR VPB VPB", "XMP0 has 5 nets"),
    "no_model": ("XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", "XMN0 w=0.65 l=0.15",
                 "needs a name, nets and a model"),
    "unknown_card": ("XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
                     "D0 VGND Y diode", "card type 'D' is not read"),
    "net_after_params": ("w=0.65 l=0.15", "w=0.65 l=0.15 VNB", "after the parameters"),
    "bad_param": ("w=0.65 l=0.15", "w=0.65 l=", "bad parameter"),
    "wrong_ends_name": (".ENDS am_inv_1", ".ENDS am_inv_2", "does not close .subckt am_inv_1"),
    "nested_subckt": ("*.PININFO", ".SUBCKT inner a b\n*.PININFO", ".subckt inside .subckt"),
    "ends_without_subckt": (".ENDS am_inv_1\n", ".ENDS am_inv_1\n.ENDS am_inv_1\n",
                            ".ends without .subckt"),
    "dot_card_inside": ("*.PININFO", ".param x=1\n*.PININFO", "card .param is not read"),
    "stray_continuation": ("* Written", "+ w=1\n* Written", "continuation line with nothing"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_parse_garbled(tmp_path, case):
    old, new, message = GARBLED[case]
    bad = damaged_copy(CDL, tmp_path / f"{case}.cdl", old, new)
    with pytest.raises(CheckError, match=re.escape(message)) as err:
        netlist.parse_spice(bad)
    assert re.search(re.escape(str(bad)) + r":\d+: ", str(err.value)), str(err.value)


def test_parse_too_few_nets_line_number(tmp_path):
    bad = damaged_copy(CDL, tmp_path / "few.cdl", "XMN0 Y A VGND VNB", "XMN0 Y A VGND")
    line = next(i for i, t in enumerate(bad.read_text().splitlines(), 1) if t.startswith("XMN0"))
    with pytest.raises(CheckError, match=re.escape(f"{bad}:{line}: transistor XMN0 has 3 nets")):
        netlist.parse_spice(bad)


def test_parse_no_subckt(tmp_path):
    f = tmp_path / "none.spice"
    f.write_text("* nothing but a comment\n.end\n")
    with pytest.raises(CheckError, match="no .subckt in the file"):
        netlist.parse_spice(f)


def test_parse_card_outside_subckt(tmp_path):
    bad = damaged_copy(CDL, tmp_path / "outside.cdl", ".ENDS am_inv_1\n",
                       ".ENDS am_inv_1\nX9 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    with pytest.raises(CheckError, match="device card outside any .subckt"):
        netlist.parse_spice(bad)
