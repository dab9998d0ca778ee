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


def patched_package(tmp_path: Path, patch: str, tag: str):
    """Copy amstick to tmp_path, apply the patch there, and import the copy as amstick_<tag>."""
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
        return importlib.import_module(f"{name}.signoff.lvs")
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
