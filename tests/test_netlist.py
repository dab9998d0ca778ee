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


# ---------------------------------------------------------------- stated length, --length (amstick.formats.cdl)

LATZ = "am_latz_1"
LATZ_SRC = util.LABS / LATZ / f"{LATZ}.py"


def _cdl_export(tmp_path, src, *extra, check=True):
    """Run amstick.formats.cdl in the Hdl21 venv on `src` with `extra` arguments; (ToolRun, OUT path)."""
    from amstick.tools import runner
    out = tmp_path / "out.cdl"
    r = runner.run([str(netlist.hdl21_python()), "-m", "amstick.formats.cdl", str(src), str(out), *extra],
                   cwd=tmp_path / "run", log=tmp_path / "export.log", env={"PYTHONPATH": str(util.ROOT)},
                   errors=(r"^amstick\.formats\.cdl: error",), check=check, ok_codes=(0,))
    return r, out


def test_export_states_the_length(tmp_path):
    text = netlist.export_cdl(CELL, tmp_path / "inv.cdl").read_text()
    assert "* stated channel length: 0.15 um (STATED_L of am_inv_1.py)\n.SUBCKT am_inv_1 " in text
    sub = netlist.parse_spice(tmp_path / "inv.cdl")[CELL]
    assert sub.exported and sub.stated_l == "0.15"


@pytest.mark.parametrize("length, stated_words", [
    (None, "0.225 um (STATED_L of am_latz_1.py)"),
    ("0.225", "0.225 um (STATED_L of am_latz_1.py)"),
    ("0.15", "0.15 um (--length 0.15; STATED_L of am_latz_1.py is 0.225)"),
])
def test_export_length_option(tmp_path, length, stated_words):
    _run, out = _cdl_export(tmp_path, LATZ_SRC, *(["--length", length] if length else []))
    text = out.read_text()
    assert f"* stated channel length: {stated_words}\n" in text
    sub = netlist.parse_spice(out)[LATZ]
    want = length or "0.225"
    assert sub.devices and {d.params["l"] for d in sub.devices} == {want}
    assert netlist.check_devices(sub) == []
    # the same module at another length: the same devices, nets and widths as the lab's CELL
    _run, ref_out = _cdl_export(tmp_path / "ref", LATZ_SRC)
    ref = netlist.parse_spice(ref_out)[LATZ]
    assert [(d.name, d.nets, d.params["w"]) for d in sub.devices] == \
           [(d.name, d.nets, d.params["w"]) for d in ref.devices]


@pytest.mark.parametrize("src_edit, args, message", [
    (None, ["--length", "0.15"], "--length needs a function build(l=...)"),
    (None, ["--length", "abc"], "--length = 'abc': not a number"),
    (("STATED_L = 0.15 ", "STATED_L = 'short' "), [], "STATED_L = 'short': not a number"),
    (("STATED_L = 0.15 ", "STATED_L = 0.0 "), [], "not a length in microns"),
])
def test_export_refuses_length(tmp_path, src_edit, args, message):
    src = SRC if src_edit is None else damaged_copy(SRC, tmp_path / "lab" / f"{CELL}.py", *src_edit)
    r, out = _cdl_export(tmp_path, src, *args, check=False)
    assert r.returncode == 1 and message in r.output, r.output
    assert not out.exists()


@pytest.mark.parametrize("args", [["--length"], ["--length", "0.15", "--other"]])
def test_export_length_usage(tmp_path, args):
    r, out = _cdl_export(tmp_path, SRC, *args, check=False)
    assert r.returncode == 2 and "usage:" in r.output
    assert not out.exists()


def test_export_without_stated_length_fails_the_check(tmp_path):
    """A logic cell whose lab file does not define STATED_L: its CDL states no length, and the check fails."""
    src = damaged_copy(SRC, tmp_path / "lab" / f"{CELL}.py", "STATED_L = 0.15 ", "NOT_STATED = 0.15 ")
    out = netlist.export_cdl(str(src), tmp_path / "x.cdl")
    assert "stated channel length" not in out.read_text()
    problems = netlist.check_devices(netlist.parse_spice(out)[CELL])
    assert len(problems) == 1 and "states no channel length" in problems[0], problems


# ---------------------------------------------------------------- the recipe checks on planted cases

def _latz(name):
    return netlist.parse_spice(CASES / name)[LATZ]


def test_recipe_reference_passes():
    sub = _latz("latz_ok.cdl")
    assert sub.exported and sub.stated_l == "0.225" and sub.stated_line == 5
    assert netlist.check_devices(sub) == []
    assert max(len(c) for c in netlist.series_chains(sub)) == 2


# (case file, device named in the one expected problem, words in it)
PLANTED = {
    "latz_l_0.23.cdl": ("XMN4", "l=0.23 differs from the stated channel length 0.225 um"),
    "latz_l_0.22.cdl": ("XMP4", "l=0.22 differs from the stated channel length 0.225 um"),
    "latz_no_l.cdl": ("XMN4", "no l: its channel length cannot be compared"),
    "latz_chain3.cdl": ("XMN2 - XMN9 - XMN3", "series chain of 3 devices from VGND"),
    "latz_no_stated.cdl": ("", "states no channel length"),
}


@pytest.mark.parametrize("case", sorted(PLANTED))
def test_recipe_planted_case_fails(case):
    device, words = PLANTED[case]
    problems = netlist.check_devices(_latz(case))
    assert len(problems) == 1, problems
    assert device in problems[0] and words in problems[0], problems


@pytest.mark.parametrize("case", ["latz_fingers.cdl", "latz_chain3_tapped.cdl"])
def test_recipe_not_a_chain_of_three(case):
    """Two fingers of one device are one device of a chain; a net that drives a gate ends a chain."""
    assert netlist.check_devices(_latz(case)) == []


def test_length_compared_with_callers_length():
    """A netlist that is no export of ours (here the reference with its header lines dropped) is compared only
    when the caller passes a stated length; against 0.15 every one of its 18 devices differs."""
    sub = _latz("latz_ok.cdl")
    sub.exported, sub.stated_l = False, None
    assert netlist.check_length(sub) == []
    assert len(netlist.check_length(sub, "0.15")) == 18
    assert netlist.check_length(sub, "0.225") == []


def test_length_not_a_plain_number(tmp_path):
    bad = damaged_copy(CASES / "latz_ok.cdl", tmp_path / "u.cdl", "XMN4 Q X VGND VNB sky130_fd_pr__nfet_01v8 "
                       "w=0.65 l=0.225", "XMN4 Q X VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.225u")
    problems = netlist.check_devices(netlist.parse_spice(bad)[LATZ])
    assert len(problems) == 1 and "l=0.225u is not a plain number in um" in problems[0], problems


@pytest.mark.parametrize("case, message", [
    ("latz_stated_garbled.cdl", ":5: stated channel length not read"),
    ("latz_stated_twice.cdl", ":6: a second stated channel length (the first on line 5)"),
])
def test_stated_length_garbled(case, message):
    with pytest.raises(CheckError, match=re.escape(message)):
        netlist.parse_spice(CASES / case)


def test_stated_length_without_subckt(tmp_path):
    bad = damaged_copy(CASES / "latz_ok.cdl", tmp_path / "end.cdl", ".ENDS am_latz_1\n",
                       ".ENDS am_latz_1\n* stated channel length: 0.15 um\n")
    with pytest.raises(CheckError, match="stated channel length with no .subckt after it"):
        netlist.parse_spice(bad)


def test_vdd_gnd_paths():
    """Simple paths VPWR -> VGND through channels (docs/latch-design.md): an inverter 1; am_einvp_1 2 (its TE
    inverter and its stack pair); am_latz_1 8 (four inverters, and at X two pull-ups times two pull-downs);
    the kit's dlxtp_1 9 (five inverters, and 2 x 2 at its storage node)."""
    assert netlist.vdd_gnd_paths(netlist.parse_spice(CDL)[CELL]) == 1
    assert netlist.vdd_gnd_paths(netlist.parse_spice(util.LABS / "am_einvp_1" / "am_einvp_1.cdl")["am_einvp_1"]) == 2
    assert netlist.vdd_gnd_paths(_latz("latz_ok.cdl")) == 8
    assert netlist.vdd_gnd_paths(_latz("latz_fingers.cdl")) == 8
    from amstick import kit
    kit_sub = netlist.parse_spice(kit.HD_SPICE)["sky130_fd_sc_hd__dlxtp_1"]
    assert netlist.vdd_gnd_paths(kit_sub) == 9


def test_vdd_gnd_paths_without_a_rail(tmp_path):
    bad = damaged_copy(CDL, tmp_path / "norail.cdl", "XMN0 Y A VGND VNB", "XMN0 Y A Y VNB")
    with pytest.raises(CheckError, match="no channel on VGND"):
        netlist.vdd_gnd_paths(netlist.parse_spice(bad)[CELL])
