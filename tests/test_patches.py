"""Deliberate test bugs (tests/patches/*.patch) applied to a copy of the package: each shows that the test it
names depends on the code the patch takes out. The product is never patched."""
import importlib
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from amstick.signoff import extract
from amstick.signoff import lvs
from amstick.util import LABS, ROOT

PATCHES = ROOT / "tests" / "patches"


def patched_package(tmp_path: Path, patch: str, tag: str, module: str = "signoff.lvs"):
    """Copy amstick to tmp_path, apply the patch there, and import the copy's `module` as amstick_<tag>.<module>."""
    text = (PATCHES / patch).read_text()
    assert text.startswith("Deliberate test bug"), f"{patch}: the first line must say it is a deliberate test bug"
    root = tmp_path / "copy"
    shutil.copytree(ROOT / "amstick", root / "amstick")
    p = subprocess.run(["patch", "-p1", "-d", str(root)], input=text, text=True, capture_output=True)
    assert p.returncode == 0, p.stdout + p.stderr
    name = f"amstick_{tag}"
    (root / "amstick").rename(root / name)
    sys.path.insert(0, str(root))
    try:
        return importlib.import_module(f"{name}.{module}")
    finally:
        sys.path.remove(str(root))


def test_property_error_branch_is_what_fails_a_wl_change(tmp_path):
    report = (ROOT / "tests" / "cases" / "lvs" / "property_w.txt").read_text()
    ok, reasons = lvs.netgen_verdict(report)
    assert not ok and any("Property errors" in r for r in reasons)
    bugged = patched_package(tmp_path, "lvs_ignores_property_errors.patch", "noprop")
    ok, reasons = bugged.netgen_verdict(report)
    assert ok, reasons


def test_port_order_compare_is_what_fails_a_port_swap(lvs_spice, tmp_path):
    spice = lvs_spice
    cdl = tmp_path / "am_inv_1.cdl"
    src = (LABS / "am_inv_1" / "am_inv_1.cdl").read_text()
    assert ".SUBCKT am_inv_1 A VGND VNB VPB VPWR Y" in src
    cdl.write_text(src.replace(".SUBCKT am_inv_1 A VGND VNB VPB VPWR Y", ".SUBCKT am_inv_1 Y VGND VNB VPB VPWR A"))
    real = lvs.lvs(spice, cdl, "am_inv_1", tmp_path / "real")
    assert not real.ok and all("port" in r for r in real.reasons), real.reasons
    bugged = patched_package(tmp_path, "lvs_no_port_order.patch", "noport")
    assert bugged.lvs(spice, cdl, "am_inv_1", tmp_path / "bugged").ok


def test_missing_l_check_is_what_fails_a_device_without_l(tmp_path):
    """A device with no l: the real netlist check names it; the copy with the old NaN reading passes the stick."""
    from amstick.formats import stick
    from amstick.layout import netcheck
    src = (LABS / "am_inv_1" / "am_inv_1.cdl").read_text()
    assert src.count(" w=0.65 l=0.15") == 1
    cdl = tmp_path / "am_inv_1.cdl"
    cdl.write_text(src.replace(" w=0.65 l=0.15", " w=0.65"))
    st = stick.parse(LABS / "am_inv_1" / "am_inv_1.stick")
    assert any("XMN0" in p and "no l" in p for p in netcheck.check_against_netlist(st, cdl))
    bugged = patched_package(tmp_path, "netcheck_missing_l_matches_any.patch", "nanl", "layout.netcheck")
    assert bugged.check_against_netlist(bugged.S.parse(LABS / "am_inv_1" / "am_inv_1.stick"), cdl) == []


def test_missing_cdl_check_is_what_fails_a_cell_without_cdl(tmp_path, monkeypatch):
    """A cell whose CDL is found nowhere: the real cell_views fails; the copy with `except CheckError: pass`
    returns its views without a CDL."""
    from types import SimpleNamespace
    from amstick import cells as registry
    from amstick.block import platform
    from amstick.util import CheckError
    labs = tmp_path / "labs"
    for c in registry.names():
        (labs / c).mkdir(parents=True)
        if c != "am_inv_1":
            shutil.copy(LABS / c / f"{c}.cdl", labs / c / f"{c}.cdl")
    cells, lefs = {}, {}
    for c in registry.names():
        d = tmp_path / "gen" / c
        d.mkdir(parents=True)
        (d / f"{c}.gds").write_bytes(b"gds")
        lefs[c] = d / f"{c}.lef"
        lefs[c].write_text(f"MACRO {c}\nEND {c}\n")
        cells[c] = SimpleNamespace(gds=d / f"{c}.gds", dir=d)
    monkeypatch.setattr(platform, "LABS", labs)
    with pytest.raises(CheckError, match="no cdl view of am_inv_1"):
        platform.cell_views(cells=cells, lefs=lefs)
    bugged = patched_package(tmp_path, "flow_missing_cdl_passes.patch", "nocdl", "block.platform")
    monkeypatch.setattr(bugged, "LABS", labs)
    views = bugged.cell_views(cells=cells, lefs=lefs)
    assert "cdl" not in views["am_inv_1"] and "cdl" in views["am_tap_1"]
