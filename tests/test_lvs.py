"""LVS of our am_inv_1 (built by gen.build_layout) against the committed CDL, with damaged copies.

Every damaged input is a copy made by a function below in the test's own folder (each asserts that its edit
took place); the product files are never changed. Netgen's setup tolerance for MOSFET W and L is 1 %
relative to the mean of the two values (the kit's netgen setup, `tolerance {l 0.01} {w 0.01}`).
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from amstick.signoff import extract
from amstick.layout import gen
from amstick.signoff import lef
from amstick.signoff import lvs
from amstick import util
from amstick.util import CheckError
from tests.signoff_garble import MESSAGE, MODES, garbling_path
from tests import damage

CELL = "am_inv_1"
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
CDL = util.LABS / CELL / f"{CELL}.cdl"
CASES = Path(__file__).parent / "cases" / "lvs"
TOL = 0.01


# ---------------------------------------------------------------- fixtures

@pytest.fixture(scope="module")
def cell(cells):
    """Our cell, built once per session by the generator (tests/conftest.py)."""
    return cells[CELL]


@pytest.fixture(scope="module")
def layout_net(lvs_spice):
    return lvs_spice


@pytest.fixture(scope="module")
def cell_lef(cell, tmp_path_factory):
    return lef.write_lef(cell.dir, CELL, tmp_path_factory.mktemp("lef"))


# ---------------------------------------------------------------- damage functions (deliberate test bugs)

def mag_sections(text: str) -> list[tuple[str, list[str]]]:
    """(section name, lines) of a .mag; the header lines are section ''."""
    out: list[tuple[str, list[str]]] = [("", [])]
    for line in text.splitlines():
        m = re.fullmatch(r"<< (\S+) >>", line)
        if m:
            out.append((m.group(1), []))
        else:
            out[-1][1].append(line)
    return out


def mag_join(sections) -> str:
    lines = list(sections[0][1])
    for name, body in sections[1:]:
        lines.append(f"<< {name} >>")
        lines += body
    return "\n".join(lines) + "\n"


def label_box(text: str, name: str) -> tuple[int, int, int, int]:
    m = re.findall(rf"^[rf]label \S+ (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* {name}$", text, re.M)
    assert len(m) == 1, f"label {name} not found once"
    return tuple(int(v) for v in m[0])


def remove_contacts(mag: Path, contact: str, select) -> int:
    """Deliberate test bug: replace the `contact` cuts for which select(x0, y0, x1, y1) is true by their
    residue layers (e.g. ndiffc -> ndiff + locali), so the diffusion or poly and the li1 stay where they
    were and only the connection between them is gone. Returns how many cuts were replaced."""
    tech = lef.read_tech(lef.TECH)
    secs = mag_sections(mag.read_text())
    moved: list[str] = []
    for name, body in secs:
        if name != contact:
            continue
        keep = []
        for line in body:
            box = tuple(int(v) for v in line.split()[1:5])
            (moved if select(*box) else keep).append(line)
        body[:] = keep
    assert moved, f"damage target: no {contact} cut selected"
    at = [n for n, _ in secs].index("labels")
    for res in sorted(tech.residues[contact]):
        secs.insert(at, (res, list(moved)))
    mag.write_text(mag_join(secs))
    return len(moved)


def on_port_net(mag: Path, contact: str, port: str):
    """Selector: `contact` cuts on the net that carries the port label `port` (traced with the LEF check's
    reader of the technology file's connect rules)."""
    tech = lef.read_tech(lef.TECH)
    lay = lef.read_mag(mag, tech)
    nets = lef.mag_nets(lay, tech)
    pn, _ = lef.port_nets(lay, tech, nets)
    boxes = {r[1:] for r, n in zip(lay.rects, nets) if r[0] == contact and n in pn[port]}
    return lambda *box: box in boxes


def under_label(text: str, name: str):
    """Selector: cuts that overlap the label `name`'s box."""
    lx0, ly0, lx1, ly1 = label_box(text, name)
    return lambda x0, y0, x1, y1: min(x1, lx1) > max(x0, lx0) and min(y1, ly1) > max(y0, ly0)


def set_device_param(cdl: Path, dst: Path, model_part: str, param: str, value: float) -> Path:
    """Deliberate test bug: copy the CDL with `param` of the one device whose model contains
    `model_part` set to `value`."""
    lines = cdl.read_text().splitlines()
    hits = [i for i, l in enumerate(lines) if l[:1].upper() == "X" and model_part in l]
    assert len(hits) == 1, f"damage target: device {model_part} not found once"
    i = hits[0]
    new, n = re.subn(rf"\b{param}=\S+", f"{param}={value:.6g}", lines[i])
    assert n == 1, f"damage target: {param}= not found once"
    lines[i] = new
    dst.write_text("\n".join(lines) + "\n")
    return dst


def swap_ports(netlist: Path, dst: Path, a: str, b: str) -> Path:
    """Deliberate test bug: ports `a` and `b` swapped in the `.subckt {CELL}` line (tests/damage.py)."""
    return damage.swap_ports(netlist, dst, CELL, a, b)


def copy_cell(cell, dst: Path) -> Path:
    dst.mkdir(parents=True, exist_ok=True)
    shutil.copy(cell.mag, dst / f"{CELL}.mag")
    return dst


def rel_delta(a: float, b: float) -> float:
    """Netgen's measure: difference relative to the mean of the two values."""
    return abs(a - b) / ((a + b) / 2)


def value_at(ref: float, delta: float, side: str) -> float:
    """A value whose delta to `ref` (relative to the mean) is `delta`, above or below `ref`, on a 1e-6 grid
    rounded away from the limit side it is meant to be on."""
    if side == "above":
        v = ref * (2 + delta) / (2 - delta)
    else:
        v = ref * (2 - delta) / (2 + delta)
    return round(v, 6)


# ---------------------------------------------------------------- the undamaged cell passes

def test_cell_passes_lvs(layout_net, tmp_path):
    r = lvs.lvs(layout_net, CDL, CELL, tmp_path)
    assert r.ok, r.reasons
    assert r.reasons == []
    text = r.report.read_text()
    assert text.rsplit("Final result:", 1)[1].split()[:3] == ["Circuits", "match", "uniquely."]
    assert extract.subckt_ports(layout_net, CELL) == PORTS == extract.subckt_ports(CDL, CELL)


def test_cell_passes_lef_check(cell, cell_lef):
    r = lef.check_lef(cell_lef, cell.mag, CELL)
    assert r.ok, r.reasons


# ---------------------------------------------------------------- a node's only contacts removed

def test_input_poly_contact_removed_fails(cell, tmp_path):
    src = copy_cell(cell, tmp_path / "src")
    mag = src / f"{CELL}.mag"
    assert remove_contacts(mag, "polycont", under_label(mag.read_text(), "A")) == 1
    net = extract.extract_lvs(src, CELL, tmp_path / "ext")
    r = lvs.lvs(net, CDL, CELL, tmp_path / "lvs")
    assert not r.ok
    assert any("disconnected node: A" in s for s in r.reasons), r.reasons
    assert any("failed pin matching" in s for s in r.reasons), r.reasons


@pytest.mark.parametrize("contact,port", [("ndiffc", "Y"), ("pdiffc", "Y"), ("ndiffc", "VGND"),
                                          ("pdiffc", "VPWR")])
def test_diff_contacts_of_a_node_removed_fails(cell, tmp_path, contact, port):
    """Every licon joining one diffusion node to `port` removed (the pull-down's or pull-up's drain to Y,
    or its source to the rail): that node loses its only connection and LVS must fail."""
    src = copy_cell(cell, tmp_path / "src")
    mag = src / f"{CELL}.mag"
    assert remove_contacts(mag, contact, on_port_net(mag, contact, port)) >= 1
    net = extract.extract_lvs(src, CELL, tmp_path / "ext")
    r = lvs.lvs(net, CDL, CELL, tmp_path / "lvs")
    assert not r.ok, r.reasons
    assert r.reasons and all(s.startswith("netgen") for s in r.reasons), r.reasons


# ---------------------------------------------------------------- W and L just inside / just past 1 %

DEVICES = {"n": ("nfet_01v8 ", {"w": 0.65, "l": 0.15}), "p": ("pfet_01v8_hvt ", {"w": 1.0, "l": 0.15})}


@pytest.mark.parametrize("dev", ["n", "p"])
@pytest.mark.parametrize("param", ["w", "l"])
@pytest.mark.parametrize("side", ["above", "below"])
@pytest.mark.parametrize("delta,passes", [(0.00995, True), (0.0077, True), (0.01005, False),
                                          (0.0107, False)])
def test_size_tolerance(layout_net, cell, cell_lef, tmp_path, dev, param, side, delta, passes):
    model, sizes = DEVICES[dev]
    ref = sizes[param]
    v = value_at(ref, delta, side)
    d = rel_delta(ref, v)
    assert (d < TOL) == passes and (v > ref) == (side == "above"), (v, d)
    cdl = set_device_param(CDL, tmp_path / "damaged.cdl", model, param, v)
    r = lvs.lvs(layout_net, cdl, CELL, tmp_path / "lvs")
    assert r.ok == passes, r.reasons
    if not passes:
        # LVS alone fails: the reasons are netgen's property errors only ...
        assert any(lvs.PROPERTY_ERRORS in s for s in r.reasons)
        assert any(re.search(rf"netgen property: {param} circuit1: ", s) for s in r.reasons), r.reasons
        assert all(s.startswith("netgen") for s in r.reasons), r.reasons
        # ... the port-order compare and the LEF check pass on the same inputs
        assert lvs.port_order(layout_net, cdl, CELL) == []
        assert lef.check_lef(cell_lef, cell.mag, CELL).ok


# ---------------------------------------------------------------- ports swapped in the .subckt line

@pytest.mark.parametrize("side", ["layout", "cdl"])
def test_port_swap_netgen_alone_says_match(layout_net, tmp_path, side):
    """Why the port-order compare exists: netgen matches pins by name and passes a swapped header."""
    lay, cdl = layout_net, CDL
    if side == "layout":
        lay = swap_ports(layout_net, tmp_path / "swapped.spice", "A", "Y")
    else:
        cdl = swap_ports(CDL, tmp_path / "swapped.cdl", "A", "Y")
    _, text = lvs.run_netgen(lay, cdl, CELL, tmp_path / "netgen")
    ok, reasons = lvs.netgen_verdict(text)
    assert ok and reasons == []


@pytest.mark.parametrize("side", ["layout", "cdl"])
@pytest.mark.parametrize("a,b,idx", [("A", "Y", (1, 6)), ("VNB", "VPB", (3, 4))])
def test_port_swap_fails_lvs_alone(layout_net, cell, cell_lef, tmp_path, side, a, b, idx):
    lay, cdl = layout_net, CDL
    if side == "layout":
        lay = swap_ports(layout_net, tmp_path / "swapped.spice", a, b)
    else:
        cdl = swap_ports(CDL, tmp_path / "swapped.cdl", a, b)
    r = lvs.lvs(lay, cdl, CELL, tmp_path / "lvs")
    assert not r.ok
    # only the port-order compare speaks, and it names exactly the two swapped positions
    assert all(s.startswith("port") for s in r.reasons), r.reasons
    named = [s for s in r.reasons if re.match(r"port \d+:", s)]
    assert [int(s.split()[1][:-1]) for s in named] == list(idx), r.reasons
    assert a in named[0] and b in named[0]
    # the LEF check passes on the same cell
    assert lef.check_lef(cell_lef, cell.mag, CELL).ok


def test_port_order_extra_or_missing_port(layout_net, tmp_path):
    lines = CDL.read_text().replace(f".SUBCKT {CELL} A VGND VNB VPB VPWR Y",
                                    f".SUBCKT {CELL} A VGND VNB VPB VPWR")
    assert lines != CDL.read_text()
    short = tmp_path / "short.cdl"
    short.write_text(lines)
    reasons = lvs.port_order(layout_net, short, CELL)
    assert reasons and "port 6: layout Y, reference (none)" in reasons


# ---------------------------------------------------------------- the verdict read from the report

def case(name: str) -> str:
    return util.require_file(CASES / name, "LVS case").read_text()


def test_verdict_stored_reports():
    assert lvs.netgen_verdict(case("match.txt")) == (True, [])
    ok, reasons = lvs.netgen_verdict(case("property_w.txt"))
    assert not ok and any(lvs.PROPERTY_ERRORS in s for s in reasons)
    ok, reasons = lvs.netgen_verdict(case("pin_fail.txt"))
    assert not ok and any("failed pin matching" in s for s in reasons)


def test_verdict_last_final_result_counts_both_orders():
    good, bad = case("match.txt"), case("pin_fail.txt")
    assert lvs.netgen_verdict(bad + good)[0] is True
    assert lvs.netgen_verdict(good + bad)[0] is False
    prop = case("property_w.txt")
    assert lvs.netgen_verdict(prop + good)[0] is True
    assert lvs.netgen_verdict(good + prop)[0] is False


def test_verdict_property_errors_after_match_fails():
    text = "Final result: Circuits match uniquely.\nProperty errors were found.\n"
    ok, reasons = lvs.netgen_verdict(text)
    assert not ok and reasons == ["netgen: Property errors were found"]
    assert lvs.netgen_verdict("Final result: Circuits match uniquely.\n.\n") == (True, [])


@pytest.mark.parametrize("text", [
    "",                                                           # empty report
    "Subcircuit summary:\nCircuit 1: am_inv_1\n",                 # no Final result
    "Netlists match uniquely.\nFinal result: \n",                 # Final result with no verdict
])
def test_verdict_garbled_raises(text):
    with pytest.raises(CheckError):
        lvs.netgen_verdict(text)


def test_verdict_truncated_report_raises():
    text = case("match.txt")
    cut = text[:text.index("Final result:")]
    with pytest.raises(CheckError, match="no 'Final result:'"):
        lvs.netgen_verdict(cut)


def test_verdict_without_final_result_line_raises():
    text = "\n".join(l for l in case("match.txt").splitlines() if "Final result" not in l)
    with pytest.raises(CheckError):
        lvs.netgen_verdict(text)


def test_other_verdicts_fail():
    for v in ["Netlists do not match.", "Circuits match uniquely with port errors.",
              "Top level cell failed pin matching.", "Circuits match correctly."]:
        ok, reasons = lvs.netgen_verdict(f"Final result: {v}\n")
        assert not ok and reasons[0] == f"netgen: {v}"


# ---------------------------------------------------------------- garbled or missing inputs

def test_missing_layout_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match="missing or empty layout netlist"):
        lvs.lvs(tmp_path / "none.spice", CDL, CELL, tmp_path)


def test_missing_cdl_fails(layout_net, tmp_path):
    with pytest.raises(CheckError, match=r"missing or empty reference netlist \(CDL\)"):
        lvs.lvs(layout_net, tmp_path / "none.cdl", CELL, tmp_path)


def test_empty_cdl_fails(layout_net, tmp_path):
    (tmp_path / "empty.cdl").write_text("")
    with pytest.raises(CheckError):
        lvs.lvs(layout_net, tmp_path / "empty.cdl", CELL, tmp_path)


def test_wrong_cell_name_fails(layout_net, tmp_path):
    with pytest.raises(CheckError, match="no .subckt line for cell am_inv_2"):
        lvs.lvs(layout_net, CDL, "am_inv_2", tmp_path)


def test_wrong_cell_name_netgen_writes_no_report(layout_net, tmp_path):
    """Netgen itself exits 0 and writes no report for an unknown cell; it says "Cannot find cell", which is one
    of the wrapper's error lines, so run_netgen raises."""
    with pytest.raises(CheckError, match="reported errors.*Cannot find cell am_inv_2"):
        lvs.run_netgen(layout_net, CDL, "am_inv_2", tmp_path)
    assert not (tmp_path / "am_inv_2_lvs.txt").exists()


def test_netgen_missing_on_path_fails(layout_net, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CheckError, match="tool not found on PATH: netgen"):
        lvs.lvs(layout_net, CDL, CELL, tmp_path)


def test_stale_report_is_not_reused(layout_net, tmp_path):
    """A passing report left from an earlier run in the same folder must not be read when netgen writes
    none (here: a layout netlist that has no subcircuit of that name)."""
    r = lvs.lvs(layout_net, CDL, CELL, tmp_path)
    assert r.ok and r.report.is_file()
    other = tmp_path / "other.spice"
    other.write_text(layout_net.read_text().replace(f".subckt {CELL} ", ".subckt am_other "))
    with pytest.raises(CheckError, match="Cannot find cell am_inv_1"):
        lvs.run_netgen(other, CDL, CELL, tmp_path)
    assert not r.report.exists() and not r.report.with_suffix(".json").exists()


# ---------------------------------------------------------------- the runner's rule on the netgen run

@pytest.mark.parametrize("mode", MODES)
def test_garbled_netgen_run_fails(layout_net, tmp_path, monkeypatch, mode):
    """The real netgen run with its output garbled (end marker taken out, an error line added, exit status 3)
    fails, although netgen wrote a matching report."""
    monkeypatch.setenv("PATH", garbling_path(tmp_path / "bin", "netgen", mode))
    with pytest.raises(CheckError, match=MESSAGE[mode]):
        lvs.lvs(layout_net, CDL, CELL, tmp_path / "lvs")
    assert "Circuits match uniquely." in (tmp_path / "lvs" / f"{CELL}_lvs.txt").read_text()


def test_netgen_claiming_done_without_report_fails(layout_net, tmp_path, monkeypatch):
    """A netgen that prints the end marker and writes nothing: no report is a CheckError."""
    monkeypatch.setenv("PATH", garbling_path(tmp_path / "bin", "netgen", "marker_only"))
    with pytest.raises(CheckError, match="wrote no report"):
        lvs.lvs(layout_net, CDL, CELL, tmp_path / "lvs")


def test_netgen_report_without_final_result_fails(layout_net, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", garbling_path(tmp_path / "bin", "netgen", "no_final_result"))
    with pytest.raises(CheckError, match="no 'Final result:' line"):
        lvs.lvs(layout_net, CDL, CELL, tmp_path / "lvs")


def test_folder_with_blank_in_its_name(layout_net, tmp_path):
    """Each "file cell" pair reaches netgen as a Tcl list: a path with a blank stays one file name."""
    d = tmp_path / "lab folder"
    d.mkdir()
    lay = d / "layout net.spice"
    lay.write_text(layout_net.read_text())
    r = lvs.lvs(lay, CDL, CELL, tmp_path / "work folder")
    assert r.ok, r.reasons


# ---------------------------------------------------------------- what a failed LVS says

def test_failure_gives_counts_and_paths(layout_net, tmp_path):
    """One device (and net) more in the reference: the reasons give both sides' device and net counts as
    netgen counted them, and the report and log paths."""
    text = CDL.read_text()
    extra = tmp_path / "extra.cdl"
    extra.write_text(text.replace(".ENDS", "XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ENDS"))
    assert extra.read_text().count("XMN1") == 1
    r = lvs.lvs(layout_net, extra, CELL, tmp_path / "lvs")
    assert not r.ok
    assert "netgen: Netlists do not match." in r.reasons
    assert ("netgen counts: layout (circuit 1) 2 devices, 6 nets; reference (circuit 2) 3 devices, 7 nets"
            in r.reasons), r.reasons
    assert f"netgen report {r.report}, log {r.log}" in r.reasons
    assert r.report.is_file() and r.log.is_file()


@pytest.mark.parametrize("side", ["layout", "cdl"])
def test_line_number_names_its_file(layout_net, tmp_path, side):
    """netgen's "line number N" is a line of one of the two netlists: the reason says which. A token netgen
    does not read ("junk") on the pull-down's line of one side, and the CDL's pull-down W past the tolerance
    so that the LVS fails."""
    cdl = set_device_param(CDL, tmp_path / "w.cdl", "nfet_01v8 ", "w", 0.66)
    lay = layout_net
    if side == "layout":
        lines = layout_net.read_text().splitlines()
        i = next(k for k, l in enumerate(lines) if "nfet_01v8 " in l)
        lines[i] += " junk"
        lay = tmp_path / "junk.spice"
        lay.write_text("\n".join(lines) + "\n")
        where = f"line {i + 1} of the extracted layout netlist {lay.resolve()}"
    else:
        lines = cdl.read_text().splitlines()
        i = next(k for k, l in enumerate(lines) if "nfet_01v8 " in l)
        lines[i] += " junk"
        cdl.write_text("\n".join(lines) + "\n")
        where = f"line {i + 1} of the CDL (reference netlist) {cdl.resolve()}"
    r = lvs.lvs(lay, cdl, CELL, tmp_path / "lvs")
    assert not r.ok
    named = [s for s in r.reasons if "line number" in s]
    assert len(named) == 1 and named[0].endswith(f"({where})"), r.reasons
    assert 'Token "junk" is not a parameter!' in named[0]


def test_counts_from_stored_reports():
    assert lvs.netgen_counts(case("pin_fail.txt"), "", CELL) == \
        "netgen counts: layout (circuit 1) 2 devices, 6 nets; reference (circuit 2) 2 devices, 6 nets"
    assert lvs.netgen_counts(case("pin_fail.txt"), "", "am_other") is None
    assert lvs.netgen_counts(case("device_extra.txt"), "", CELL) == \
        "netgen counts: layout (circuit 1) 2 devices, 6 nets; reference (circuit 2) 3 devices, 7 nets"
    # a cell with no devices: no summary in the report, the log's "Contents of circuit" blocks
    tap_report = "Final result: Verify:  cell am_tap_1.cdl has no elements and/or nodes.  Not checked.\n"
    assert lvs.netgen_counts(tap_report, case("tap_not_checked_log.txt"), "am_tap_1") == \
        "netgen counts: layout (circuit 1) 0 devices, 0 nets; reference (circuit 2) 0 devices, 0 nets"
    assert lvs.netgen_counts(tap_report, case("tap_not_checked_log.txt"), CELL) is None
    # cut before the second side's block: no counts
    cut = case("tap_not_checked_log.txt").split("Contents of circuit 2")[0]
    assert lvs.netgen_counts(tap_report, cut, "am_tap_1") is None
    log = "Circuit 1 contains 1 devices, Circuit 2 contains 2 devices. *** MISMATCH ***\n" \
          "Circuit 1 contains 4 nets,    Circuit 2 contains 6 nets. *** MISMATCH ***\n"
    assert lvs.netgen_counts("Final result: Netlists do not match.\n", log) == \
        "netgen counts: layout (circuit 1) 1 devices, 4 nets; reference (circuit 2) 2 devices, 6 nets"
    assert lvs.netgen_counts("Final result: Netlists do not match.\n", "") is None


def test_missing_netgen_setup_fails(layout_net, tmp_path, monkeypatch):
    monkeypatch.setattr(lvs, "SETUP", tmp_path / "nokit_setup.tcl")
    with pytest.raises(CheckError, match="netgen setup"):
        lvs.lvs(layout_net, CDL, CELL, tmp_path)


def test_device_count_mismatch_fails(layout_net, tmp_path):
    """A reference with one device too many (a second pull-down) must fail."""
    text = CDL.read_text()
    line = next(l for l in text.splitlines() if "nfet_01v8 " in l)
    extra = tmp_path / "extra.cdl"
    extra.write_text(text.replace(line, line + "\n" + line.replace("XMN0", "XMN1", 1)))
    assert extra.read_text().count("nfet_01v8 ") == 2
    r = lvs.lvs(layout_net, extra, CELL, tmp_path / "lvs")
    assert not r.ok, r.reasons
