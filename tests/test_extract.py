"""Extraction of our am_inv_1 (built by gen.build_layout): the LVS netlist and the C-only parasitic netlist.

Damaged inputs are copies made in the test's own folder; the product files are never changed.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from amstick import kit
from amstick.signoff import extract
from amstick.layout import gen
from amstick.layout import template
from amstick import util
from amstick.tools import runner
from amstick.util import CheckError
from tests.signoff_garble import MESSAGE, MODES, damaged_templates, garbling_path

CELL = "am_inv_1"
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


@pytest.fixture(scope="module")
def cell(cells):
    """Our cell, built once per session by the generator (tests/conftest.py)."""
    return cells[CELL]


@pytest.fixture(scope="module")
def lvs_net(lvs_spice):
    return lvs_spice


@pytest.fixture(scope="module")
def pex_net(pex):
    return pex


def copy_cell(cell, dst: Path) -> Path:
    dst.mkdir(parents=True, exist_ok=True)
    shutil.copy(cell.mag, dst / f"{CELL}.mag")
    return dst


def cards(netlist: Path, letter: str) -> list[list[str]]:
    return [l.split() for l in netlist.read_text().splitlines() if l[:1].upper() == letter]


# ---------------------------------------------------------------- the LVS netlist

def test_lvs_netlist_devices_ports_and_units(lvs_net):
    assert extract.subckt_ports(lvs_net, CELL) == PORTS
    x = sorted(cards(lvs_net, "X"), key=lambda t: t[5])
    assert len(x) == 2 and not cards(lvs_net, "M")
    models = [t[5] for t in x]
    assert models == [template.ALLOWED_DEVICES["n"], template.ALLOWED_DEVICES["p"]]
    sizes = [dict(kv.split("=") for kv in t[6:]) for t in x]
    # sizes in um (ext2spice scale off in the kit magicrc): W 0.65 / 1, L 0.15
    assert [(float(s["w"]), float(s["l"])) for s in sizes] == [(0.65, 0.15), (1.0, 0.15)]
    assert x[0][1:5] == ["Y", "A", "VGND", "VNB"] and x[1][1:5] == ["Y", "A", "VPWR", "VPB"]
    assert not cards(lvs_net, "C") and not cards(lvs_net, "R")


def test_no_ext_beside_the_layout(cell, tmp_path):
    src = copy_cell(cell, tmp_path / "src")
    before = sorted(p.name for p in src.iterdir())
    work = tmp_path / "work"
    extract.extract_lvs(src, CELL, work)
    extract.extract_pex(src, CELL, work)
    assert sorted(p.name for p in src.iterdir()) == before
    assert (work / f"{CELL}.ext").is_file()
    assert (work / f"{CELL}_lvs.spice").is_file() and (work / f"{CELL}_pex.spice").is_file()


def set_port_index(text: str, name: str, old: int, new: int) -> str:
    """Deliberate test damage: give the port label `name` the index `new` instead of `old`."""
    pat = re.compile(rf"(label [^\n]* {name}\nport ){old} ")
    assert len(pat.findall(text)) == 1, f"damage target: port {old} of {name} not found once"
    return pat.sub(rf"\g<1>{new} ", text)


def test_port_order_follows_port_indices(cell, tmp_path):
    """Swap the `port N` indices of A (1) and Y (6) in a copy: the .subckt line follows the indices."""
    src = copy_cell(cell, tmp_path / "src")
    mag = src / f"{CELL}.mag"
    mag.write_text(set_port_index(set_port_index(mag.read_text(), "A", 1, 6), "Y", 6, 1))
    swapped = ["Y", "VGND", "VNB", "VPB", "VPWR", "A"]
    assert extract.mag_ports(mag) == swapped
    out = extract.extract_lvs(src, CELL, tmp_path / "work")
    assert extract.subckt_ports(out, CELL) == swapped


# ---------------------------------------------------------------- the C-only parasitic netlist

def test_pex_netlist_is_c_only(pex_net, lvs_net):
    assert extract.subckt_ports(pex_net, CELL) == PORTS
    caps = cards(pex_net, "C")
    assert len(caps) >= 10, "coupling and substrate capacitors expected with cthresh 0"
    assert not cards(pex_net, "R"), "the parasitic netlist is C-only"
    for c in caps:
        assert len(c) == 4 and re.fullmatch(r"[0-9.]+f", c[3]), c
        assert float(c[3][:-1]) > 0
    # the same devices as the LVS netlist
    strip = lambda rows: sorted(" ".join(r[1:]) for r in rows)
    assert strip(cards(pex_net, "X")) == strip(cards(lvs_net, "X"))
    # the output sees substrate capacitance to VNB
    assert any(set(c[1:3]) == {"Y", "VNB"} for c in caps)


# ---------------------------------------------------------------- inputs that must fail

@pytest.mark.parametrize("fn", [extract.extract_lvs, extract.extract_pex])
def test_missing_mag_fails(fn, tmp_path):
    (tmp_path / "src").mkdir()
    with pytest.raises(CheckError, match="missing or empty Magic layout"):
        fn(tmp_path / "src", CELL, tmp_path / "work")


@pytest.mark.parametrize("fn", [extract.extract_lvs, extract.extract_pex])
def test_magic_missing_on_path_fails(fn, cell, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CheckError, match="tool not found on PATH: magic"):
        fn(cell.dir, CELL, tmp_path / "work")


def test_workdir_equal_to_layout_folder_fails(cell, tmp_path):
    src = copy_cell(cell, tmp_path / "src")
    with pytest.raises(CheckError, match="must not be the layout's folder"):
        extract.extract_lvs(src, CELL, src)


def test_garbled_mag_fails(cell, tmp_path):
    """A rect line with a non-number: Magic says 'format error' and goes on with a partial cell."""
    src = copy_cell(cell, tmp_path / "src")
    mag = src / f"{CELL}.mag"
    text = mag.read_text()
    assert "<< locali >>\nrect " in text
    mag.write_text(text.replace("<< locali >>\nrect ", "<< locali >>\nrect zz ", 1))
    with pytest.raises(CheckError, match="error"):
        extract.extract_lvs(src, CELL, tmp_path / "work")


def test_script_error_fails(cell, tmp_path, monkeypatch):
    """A script with an unknown command (a damaged copy of the template): Magic's Tcl error is an error line
    and the script stops before the end marker."""
    damaged_templates(tmp_path / "tcl", monkeypatch, "extract_lvs.tcl", "ext2spice lvs\n",
                      "ext2spice lvs\nno_such_command_am\n")
    with pytest.raises(CheckError, match="reported errors.*invalid command name"):
        extract.extract_lvs(cell.dir, CELL, tmp_path / "work")


@pytest.mark.parametrize("kind,fn", [("lvs", extract.extract_lvs), ("pex", extract.extract_pex)])
def test_script_stopped_before_marker_fails(cell, tmp_path, monkeypatch, kind, fn):
    """A script that quits before its last line prints no end marker: not finished, whatever it wrote."""
    marker = f'puts "@DONE_MARKER@"\n'
    damaged_templates(tmp_path / "tcl", monkeypatch, f"extract_{kind}.tcl", marker, "quit -noprompt\n" + marker)
    with pytest.raises(CheckError, match=f"did not finish: no '{runner.DONE_MARKER}' line"):
        fn(cell.dir, CELL, tmp_path / "work")


def test_no_netlist_written_fails(cell, tmp_path, monkeypatch):
    """ext2spice never asked to write: Magic prints nothing wrong and writes nothing; the missing file fails."""
    damaged_templates(tmp_path / "tcl", monkeypatch, "extract_lvs.tcl",
                      "ext2spice -o [file join $wd $env(AMSTICK_OUT)]\n", "")
    with pytest.raises(CheckError, match="missing or empty lvs netlist"):
        extract.extract_lvs(cell.dir, CELL, tmp_path / "work")


@pytest.mark.parametrize("kind,fn", [("lvs", extract.extract_lvs), ("pex", extract.extract_pex)])
@pytest.mark.parametrize("mode", MODES)
def test_garbled_magic_run_fails(cell, tmp_path, monkeypatch, kind, fn, mode):
    """The runner's rule on each extraction: the real Magic run with its output garbled (end marker taken
    out, an error line added, exit status 3) fails, although the netlist was written."""
    monkeypatch.setenv("PATH", garbling_path(tmp_path / "bin", "magic", mode))
    with pytest.raises(CheckError, match=MESSAGE[mode]):
        fn(cell.dir, CELL, tmp_path / "work")
    assert (tmp_path / "work" / f"{CELL}_{kind}.spice").is_file()


def test_read_from_check_alone():
    log = f"Cell {CELL} read from path /x\nexttospice finished.\n"
    extract.check_read_from(log, CELL, Path("/x"))
    with pytest.raises(CheckError, match="not from /y"):
        extract.check_read_from(log, CELL, Path("/y"))
    with pytest.raises(CheckError, match="does not say where cell am_inv_1 was read from"):
        extract.check_read_from("exttospice finished.\n", CELL, Path("/x"))
    with pytest.raises(CheckError, match="read from the work folder"):
        extract.check_read_from(f"Cell {CELL} read from current working directory\n", CELL, Path("/x"))


def test_folder_with_blank_in_its_name(cell, tmp_path):
    """Magic's search path splits on blanks: the cell is loaded by its full path, and the read-from check
    still sees the right folder."""
    src = copy_cell(cell, tmp_path / "lab folder" / "src")
    out = extract.extract_lvs(src, CELL, tmp_path / "work folder")
    assert extract.subckt_ports(out, CELL) == PORTS
    assert len(cards(out, "X")) == 2
    assert sorted(p.name for p in src.iterdir()) == [f"{CELL}.mag"]


def test_layout_without_ports_fails(cell, tmp_path):
    """Labels removed: ext2spice writes the devices without a .subckt for the cell."""
    src = copy_cell(cell, tmp_path / "src")
    mag = src / f"{CELL}.mag"
    text = mag.read_text()
    head, tail = text.split("<< labels >>\n")
    tail = tail[tail.index("<< properties >>"):]
    mag.write_text(head + tail)
    with pytest.raises(CheckError, match="no .subckt line|no ports"):
        extract.extract_lvs(src, CELL, tmp_path / "work")


def test_kit_cell_substitution_fails(tmp_path):
    """A wrapper using a subcell that is not in the folder: Magic loads the kit's cell of that name
    without a word; the read-from check must refuse it. (The kit cell is only named, never copied.)"""
    src = tmp_path / "src"
    src.mkdir()
    (src / "wrap.mag").write_text(
        "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
        "use sky130_fd_sc_hd__inv_1 x1\ntimestamp 0\ntransform 1 0 0 0 1 0\nbox 0 0 276 544\n"
        "<< end >>\n")
    with pytest.raises(CheckError, match="read from /.*sky130_fd_sc_hd/mag, not from"):
        extract.extract_lvs(src, "wrap", tmp_path / "work")
    # `extract path` kept the kit cell's .ext in the work folder, not beside the kit's .mag
    assert (tmp_path / "work" / "sky130_fd_sc_hd__inv_1.ext").is_file()
    assert not (kit.HD / "mag"
                / "sky130_fd_sc_hd__inv_1.ext").exists()


def test_stale_netlist_is_not_reused(cell, tmp_path, monkeypatch):
    """A netlist left in the work folder by an earlier run must not be read as this run's."""
    work = tmp_path / "work"
    good = extract.extract_lvs(cell.dir, CELL, work)
    assert good.is_file()
    damaged_templates(tmp_path / "tcl", monkeypatch, "extract_lvs.tcl",
                      "ext2spice -o [file join $wd $env(AMSTICK_OUT)]\n", "")
    with pytest.raises(CheckError, match="missing or empty lvs netlist"):
        extract.extract_lvs(cell.dir, CELL, work)


def test_mag_ports_duplicate_index_fails(tmp_path):
    mag = tmp_path / "x.mag"
    mag.write_text("magic\n<< labels >>\nrlabel locali 0 0 1 1 0 A\nport 1 nsew\n"
                   "rlabel locali 2 2 3 3 0 B\nport 1 nsew\n<< end >>\n")
    with pytest.raises(CheckError, match="port index 1 is used by A and B"):
        extract.mag_ports(mag)
    mag.write_text("magic\n<< labels >>\nrlabel locali 0 0 1 1 0 A\nport 1 nsew\n"
                   "rlabel locali 2 2 3 3 0 A\nport 2 nsew\n<< end >>\n")
    with pytest.raises(CheckError, match="two indices"):
        extract.mag_ports(mag)
