"""Shared fixtures: each lab is built from source once per test session, into build/test/."""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from amstick import gen  # noqa: E402
from amstick.util import BUILD  # noqa: E402

TEST_BUILD = BUILD / "test"


@pytest.fixture(scope="session")
def cells():
    """am_inv_1, am_tap_1 and am_fill_1 generated from their stick files (netlist checked read-only)."""
    out = {}
    for c in ("am_inv_1", "am_tap_1", "am_fill_1"):
        out[c] = gen.build_layout(c, out=TEST_BUILD / "cells" / c)
    return out


@pytest.fixture(scope="session")
def pex(cells):
    """C-only parasitic netlist of am_inv_1, extracted by Magic from the generated layout."""
    from amstick import extract
    return extract.extract_pex(cells["am_inv_1"].dir, "am_inv_1", TEST_BUILD / "pex" / "am_inv_1")


@pytest.fixture(scope="session")
def lvs_spice(cells):
    """LVS netlist of am_inv_1 (Magic `ext2spice lvs`) from the generated layout; tests damage copies only."""
    from amstick import extract
    return extract.extract_lvs(cells["am_inv_1"].dir, "am_inv_1", TEST_BUILD / "lvs" / "am_inv_1")
